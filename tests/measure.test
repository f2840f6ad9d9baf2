# Tests for scripts/measure.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

# Helpers

# Returns ok when every value is within tolerance, else the values themselves.
proc near {actual expected tolerance} {
    if {[llength $actual] == [llength $expected]} {
        set matched 1
        foreach value $actual wanted $expected {
            if {!(abs($value - $wanted) <= $tolerance)} {
                set matched 0
            }
        }
        if {$matched} {
            return ok
        }
    }
    return $actual
}

proc series {first spacing count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {$first + $k * $spacing}]
    }
    return $values
}

# 0 to 0.7 V, crossing 0.35 V going up at delay + k / frequency
proc sine_clock {frequency delay step count} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        lappend values [expr {0.35 + 0.35 * sin(2 * $pi * $frequency * ($time - $delay))}]
    }
    list $times $values
}

# 0 to 0.7 V with linear ramps, high for half the period from delay + k * period
proc trapezoid_clock {period delay ramp step count} {
    set half [expr {$period / 2.0}]
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$i * $step}]
        set phase [expr {fmod($time - $delay, $period)}]
        if {$phase < 0} {
            set phase [expr {$phase + $period}]
        }
        if {$phase < $ramp} {
            set value [expr {0.7 * $phase / $ramp}]
        } elseif {$phase < $half} {
            set value 0.7
        } elseif {$phase < $half + $ramp} {
            set value [expr {0.7 * (1 - ($phase - $half) / $ramp)}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

# Shared signals

# 250 MHz sine, 7 ps steps over 20 ns
lassign [sine_clock 250e6 123.4e-12 7e-12 2858] sine_times sine_values

# 250 MHz trapezoids with 30 ps ramps, 1 ps steps over 40 ns
lassign [trapezoid_clock 4e-9 100e-12 30e-12 1e-12 40001] ref_times ref_values
lassign [trapezoid_clock 4e-9 137e-12 30e-12 1e-12 40001] late_times late_values
lassign [trapezoid_clock 4e-9 79e-12 30e-12 1e-12 40001] early_times early_values
lassign [trapezoid_clock 4e-9 4.0e-9 30e-12 1e-12 40001] wrapped_times wrapped_values
set ref_edges [measure::crossings $ref_times $ref_values 0.35 rise]
set late_edges [measure::crossings $late_times $late_values 0.35 rise]
set early_edges [measure::crossings $early_times $early_values 0.35 rise]
set wrapped_edges [measure::crossings $wrapped_times $wrapped_values 0.35 rise]

# 8.0008 GHz sine, 1.1 ps steps over 10 ns
lassign [sine_clock 8.0008e9 0.0 1.1e-12 9091] fast_times fast_values
set fast_edges [measure::crossings $fast_times $fast_values 0.35 rise]

# Package

test package-1.1 {package version} -body {
    package require pucrel::measure
} -result 1.0

# read_wrdata

test read_wrdata-1.1 {column names in header order} -body {
    dict keys [measure::read_wrdata [file join $cases good.txt]]
} -result {time v(ref) v(fb) v(vctrl)}

test read_wrdata-1.2 {columns hold the rows} -body {
    set data [measure::read_wrdata [file join $cases good.txt]]
    list [near [dict get $data time] [series 0 1e-11 9] 1e-20] \
        [dict get $data v(ref)] [lindex [dict get $data v(vctrl)] end]
} -result {ok {0.0 0.0 0.35 0.7 0.7 0.7 0.35 0.0 0.0} 0.38}

test read_wrdata-1.3 {edges from a file, fb 10 ps late} -body {
    set data [measure::read_wrdata [file join $cases good.txt]]
    set time [dict get $data time]
    list [measure::crossings $time [dict get $data v(ref)] 0.35 rise] \
        [measure::crossings $time [dict get $data v(fb)] 0.35 rise] \
        [measure::crossings $time [dict get $data v(ref)] 0.35 fall] \
        [measure::crossings $time [dict get $data v(fb)] 0.35 fall]
} -result {2e-11 3e-11 6e-11 7e-11}

test read_wrdata-2.1 {missing file} -body {
    measure::read_wrdata [file join $cases missing.txt]
} -returnCodes error -match glob -result {*missing.txt: no such file}

test read_wrdata-2.2 {empty file} -body {
    measure::read_wrdata [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt: file is empty}

test read_wrdata-2.3 {blank header line} -body {
    measure::read_wrdata [file join $cases blank_header.txt]
} -returnCodes error -match glob -result {*blank_header.txt:1: header line has no vector names}

test read_wrdata-2.4 {numbers where the header should be} -body {
    measure::read_wrdata [file join $cases number_header.txt]
} -returnCodes error -match glob -result {*number_header.txt:1: header holds the number*}

test read_wrdata-2.5 {header without rows} -body {
    measure::read_wrdata [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*header_only.txt: no data rows*}

test read_wrdata-2.6 {truncated row} -body {
    measure::read_wrdata [file join $cases truncated.txt]
} -returnCodes error -match glob -result {*truncated.txt:6: 3 fields, expected 4}

test read_wrdata-2.7 {nan field} -body {
    measure::read_wrdata [file join $cases nan.txt]
} -returnCodes error -match glob -result {*nan.txt:5: "nan" is not a finite number}

test read_wrdata-2.8 {inf field} -body {
    measure::read_wrdata [file join $cases inf.txt]
} -returnCodes error -match glob -result {*inf.txt:4: "inf" is not a finite number}

test read_wrdata-2.9 {time repeats} -body {
    measure::read_wrdata [file join $cases repeated_time.txt]
} -returnCodes error -match glob -result {*repeated_time.txt:6: time 3e-11 does not follow 3e-11}

test read_wrdata-2.10 {repeated vector name} -body {
    measure::read_wrdata [file join $cases duplicate_name.txt]
} -returnCodes error -match glob -result {*duplicate_name.txt:1: repeated vector name*}

# crossings

test crossings-1.1 {sine rising edges to 0.1 ps} -body {
    near [measure::crossings $sine_times $sine_values 0.35 rise] [series 123.4e-12 4e-9 5] 0.1e-12
} -result ok

test crossings-1.2 {sine falling edges half a period later} -body {
    near [measure::crossings $sine_times $sine_values 0.35 fall] [series 2.1234e-9 4e-9 5] 0.1e-12
} -result ok

test crossings-1.3 {level above the middle, rise at 30 degrees} -body {
    near [measure::crossings $sine_times $sine_values 0.525 rise] \
        [series [expr {123.4e-12 + 4e-9 / 12}] 4e-9 5] 0.1e-12
} -result ok

test crossings-1.4 {level above the middle, fall at 150 degrees} -body {
    near [measure::crossings $sine_times $sine_values 0.525 fall] \
        [series [expr {123.4e-12 + 5 * 4e-9 / 12}] 4e-9 5] 0.1e-12
} -result ok

test crossings-1.5 {trapezoid rising edges mid ramp} -body {
    near $ref_edges [series 115e-12 4e-9 10] 0.1e-12
} -result ok

test crossings-1.6 {trapezoid falling edges} -body {
    near [measure::crossings $ref_times $ref_values 0.35 fall] [series 2.115e-9 4e-9 10] 0.1e-12
} -result ok

test crossings-1.7 {interpolation between samples} -body {
    list [measure::crossings {0 1 2 3} {0.0 0.2 0.6 1.0} 0.3 rise] \
        [measure::crossings {0 1 2 3} {1.0 0.6 0.2 0.0} 0.3 fall]
} -result {1.25 1.75}

test crossings-1.8 {sample exactly at the level counts once} -body {
    list [measure::crossings {0 1 2} {0.0 0.5 1.0} 0.5 rise] \
        [measure::crossings {0 1 2 3} {0.0 0.5 0.5 1.0} 0.5 rise] \
        [measure::crossings {0 1 2} {1.0 0.5 0.0} 0.5 fall]
} -result {1.0 1.0 1.0}

test crossings-1.9 {touching the level is no crossing} -body {
    list [measure::crossings {0 1 2} {0.0 0.5 0.0} 0.5 rise] \
        [measure::crossings {0 1 2} {1.0 0.5 1.0} 0.5 fall]
} -result {{} {}}

test crossings-2.1 {edge word up} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -result {crossings: edge must be rise or fall, not "up"}

test crossings-2.2 {unequal lengths} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -result {crossings: 3 times but 2 values}

test crossings-2.3 {one sample} -body {
    measure::crossings {0} {0} 0.5 rise
} -returnCodes error -result {crossings: need at least two samples}

test crossings-2.4 {nan value} -body {
    measure::crossings {0 1 2} {0 nan 1} 0.5 rise
} -returnCodes error -match glob -result {crossings: values: "nan" is not*}

test crossings-2.5 {time going back} -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {crossings: times not strictly increasing*}

# frequency

test frequency-1.1 {250 MHz from rising edges} -body {
    near [measure::frequency [measure::crossings $sine_times $sine_values 0.35 rise] 0 20e-9] 250e6 1e3
} -result ok

test frequency-1.2 {8.0008 GHz clock} -body {
    near [measure::frequency $fast_edges 0 10e-9] 8.0008e9 2e3
} -result ok

test frequency-1.3 {window bounds are inclusive} -body {
    list [measure::frequency {0 1 2 3 4 6 10} 1 6] [measure::frequency {0 1 2 3 4 6 10} 0 10]
} -result {0.8 0.6}

test frequency-2.1 {one edge in the window} -body {
    measure::frequency {0 1 2 3} 0.5 1.5
} -returnCodes error -result {frequency: 1 edge(s) in [0.5, 1.5], need two}

test frequency-2.2 {empty window} -body {
    measure::frequency {0 1 2 3} 2 1
} -returnCodes error -match glob -result {frequency: empty window*}

test frequency-2.3 {edges out of order} -body {
    measure::frequency {0 2 1 3} 0 3
} -returnCodes error -match glob -result {frequency: edges not strictly increasing*}

# ppm_error

test ppm_error-1.1 {8.0008 GHz is +100 ppm at 8 GHz} -body {
    near [measure::ppm_error [measure::frequency $fast_edges 0 10e-9] 8e9] 100.0 0.5
} -result ok

test ppm_error-1.2 {slow clock is negative} -body {
    near [measure::ppm_error 7.9992e9 8e9] -100.0 1e-6
} -result ok

test ppm_error-2.1 {zero target} -body {
    measure::ppm_error 8e9 0
} -returnCodes error -result {ppm_error: target frequency 0 is not positive}

test ppm_error-2.2 {negative target} -body {
    measure::ppm_error 8e9 -8e9
} -returnCodes error -result {ppm_error: target frequency -8e9 is not positive}

# phase_offsets

test phase_offsets-1.1 {fb 37 ps late gives +37 ps} -body {
    near [measure::phase_offsets $ref_edges $late_edges 0 40e-9] [lrepeat 10 37e-12] 0.1e-12
} -result ok

test phase_offsets-1.2 {fb 21 ps early gives -21 ps} -body {
    near [measure::phase_offsets $ref_edges $early_edges 0 40e-9] [lrepeat 10 -21e-12] 0.1e-12
} -result ok

test phase_offsets-1.3 {nearest fb edge, not the next one} -body {
    near [measure::phase_offsets $ref_edges $wrapped_edges 1e-9 40e-9] [lrepeat 9 -100e-12] 0.1e-12
} -result ok

test phase_offsets-1.4 {only ref edges inside the window} -body {
    near [measure::phase_offsets {0 1 2 3 4} {0.1 1.1 2.1 3.2 4.3} 2.5 4.5] {0.2 0.3} 1e-12
} -result ok

test phase_offsets-2.1 {no fb edge within half a period} -body {
    measure::phase_offsets {0 1 2 3 4} {0.1 1.1 2.1} 0 4
} -returnCodes error -match glob -result {phase_offsets: no fb edge within half a period * at 3}

test phase_offsets-2.2 {no ref edge in the window} -body {
    measure::phase_offsets {0 1 2 3 4} {0.1 1.1 2.1} 1.2 1.8
} -returnCodes error -result {phase_offsets: no ref edge in [1.2, 1.8]}

test phase_offsets-2.3 {no fb edges} -body {
    measure::phase_offsets {0 1 2} {} 0 2
} -returnCodes error -result {phase_offsets: fb_edges is empty}

# mean and max_abs

test mean-1.1 {mean} -body {
    measure::mean {1 2 3 6}
} -result 3.0

test mean-1.2 {mean phase offset keeps the sign} -body {
    near [measure::mean [measure::phase_offsets $ref_edges $early_edges 0 40e-9]] -21e-12 0.1e-12
} -result ok

test mean-2.1 {empty list} -body {
    measure::mean {}
} -returnCodes error -result {mean: values is empty}

test mean-2.2 {word in the list} -body {
    measure::mean {1 two 3}
} -returnCodes error -result {mean: values: "two" is not a finite number}

test mean-2.3 {hex number} -body {
    measure::mean {0x10 1}
} -returnCodes error -result {mean: values: "0x10" is not a finite number}

test max_abs-1.1 {negative worst in both orders} -body {
    list [measure::max_abs {3 -5}] [measure::max_abs {-5 3}]
} -result {-5 -5}

test max_abs-1.2 {positive worst in both orders} -body {
    list [measure::max_abs {5 -3}] [measure::max_abs {-3 5}]
} -result {5 5}

test max_abs-1.3 {equal magnitudes in both orders} -body {
    list [measure::max_abs {4 -4}] [measure::max_abs {-4 4}]
} -result {4 4}

test max_abs-2.1 {empty list} -body {
    measure::max_abs {}
} -returnCodes error -result {max_abs: values is empty}

# settling_time

test settling_time-1.1 {last excursion, not the first dip} -body {
    measure::settling_time {0 1 2 3 4 5 6 7 8 9} {10 0.5 4 -2.5 -1.2 -0.8 0.5 0.3 -0.2 0.1} 1.0
} -result 5

test settling_time-1.2 {settled from the start} -body {
    measure::settling_time {2 3 4} {0.5 -0.5 1.0} 1.0
} -result 2

test settling_time-2.1 {never settles} -body {
    measure::settling_time {0 1 2} {0.5 0.2 -3} 1.0
} -returnCodes error -result {settling_time: error -3 at the end is outside 1.0}

test settling_time-2.2 {empty lists} -body {
    measure::settling_time {} {} 1.0
} -returnCodes error -result {settling_time: times is empty}

test settling_time-2.3 {unequal lengths} -body {
    measure::settling_time {0 1 2} {0 1} 1.0
} -returnCodes error -result {settling_time: 3 times but 2 errors}

# counts_between

test counts_between-1.1 {divide by 32 at 8 GHz} -body {
    measure::counts_between [series 0 125e-12 161] [series 20e-12 4e-9 5]
} -result {32 32 32 32}

test counts_between-1.2 {half-open intervals} -body {
    measure::counts_between {0 1 2 3 4 5 6 7 8} {2 5 7.5}
} -result {3 3}

test counts_between-1.3 {cycle slip shows} -body {
    measure::counts_between [series 0 1 100] {0.5 32.5 65.5 96.5}
} -result {32 33 31}

test counts_between-2.1 {one slow edge} -body {
    measure::counts_between {0 1 2} {1}
} -returnCodes error -result {counts_between: need two slow edges}

test counts_between-2.2 {no fast edges} -body {
    measure::counts_between {} {0 1}
} -returnCodes error -result {counts_between: fast_edges is empty}

# Sampled signals

test value_at-1.1 {interpolates between samples} -body {
    near [measure::value_at {0 1e-9 3e-9} {0.0 0.7 0.1} 2e-9] 0.4 1e-12
} -result ok

test value_at-1.2 {a rising ramp is not read as falling} -body {
    expr {[measure::value_at {0 1e-9} {0.0 0.7} 0.25e-9] < [measure::value_at {0 1e-9} {0.0 0.7} 0.75e-9]}
} -result 1

test value_at-2.1 {time after the run} -body {
    measure::value_at {0 1e-9} {0 1} 2e-9
} -returnCodes error -match glob -result {value_at: * is outside the run}

test value_at-2.2 {garbled value} -body {
    measure::value_at {0 1e-9} {0 nan} 0.5e-9
} -returnCodes error -match glob -result {value_at: values: *}

test average-1.1 {mean of a 25 % duty square current is a quarter} -body {
    # 1 mA for 1.001 ns (ramps of 1 ps included) in every 4 ns, over 4 periods
    set times {}
    set values {}
    foreach period {0 1 2 3} {
        set start [expr {$period * 4e-9}]
        lappend times $start [expr {$start + 1e-12}] [expr {$start + 1e-9 + 1e-12}] [expr {$start + 1e-9 + 2e-12}]
        lappend values 0 1e-3 1e-3 0
    }
    lappend times 16e-9
    lappend values 0
    near [measure::average $times $values 0 16e-9] 0.25025e-3 1e-9
} -result ok

test average-1.2 {uneven steps weigh by time, not by sample} -body {
    near [measure::average {0 1e-12 2e-12 10e-9} {1 1 0 0} 0 10e-9] 1.5e-4 1e-9
} -result ok

test average-1.3 {window cut inside a step} -body {
    near [measure::average {0 2e-9} {0 2} 0.5e-9 1.5e-9] 1.0 1e-12
} -result ok

test average-2.1 {window past the run} -body {
    measure::average {0 1e-9} {1 1} 0 2e-9
} -returnCodes error -match glob -result {average: * is not inside the run}

test average-2.2 {empty window} -body {
    measure::average {0 1e-9} {1 1} 0.5e-9 0.5e-9
} -returnCodes error -match glob -result {average: empty window*}

test average-2.3 {unequal lengths} -body {
    measure::average {0 1e-9 2e-9} {1 1} 0 1e-9
} -returnCodes error -match glob -result {average: 3 times but 2 values}

# chain_delay

# 8 GHz input; the stages take 20, 19 and 34 ps, and their first edges after the tap time fall one
# input period, no o23 period and one pclk period after the edges that launched them.
set clock [expr {1.0 / 8e9}]
set taps [list 9.0e-9 [expr {9.0e-9 + 20e-12 + $clock}] [expr {9.0e-9 + 39e-12 + $clock}] \
    [expr {9.0e-9 + 73e-12 + 5 * $clock}]]

test chain_delay-1.1 {stage delays add up, each modulo its own period} -body {
    near [measure::chain_delay $taps {1 2 4} $clock] 73e-12 1e-16
} -result ok

test chain_delay-1.2 {a stage edge before the one that launched it wraps round} -body {
    near [measure::chain_delay [list 9.0e-9 [expr {9.0e-9 + 20e-12 - $clock}]] {1} $clock] 20e-12 1e-16
} -result ok

test chain_delay-1.3 {swapping two stages changes the answer} -body {
    set swapped [list [lindex $taps 0] [lindex $taps 2] [lindex $taps 1] [lindex $taps 3]]
    expr {abs([measure::chain_delay $swapped {1 2 4} $clock] - 73e-12) > 100e-12}
} -result 1

test chain_delay-2.1 {spans that do not fit the edges} -body {
    measure::chain_delay $taps {1 2} $clock
} -returnCodes error -result {chain_delay: 2 spans for 4 edges}

test chain_delay-2.2 {a missing edge} -body {
    measure::chain_delay [lreplace $taps 2 2 {}] {1 2 4} $clock
} -returnCodes error -result {chain_delay: times: "" is not a finite number}

cleanupTests
