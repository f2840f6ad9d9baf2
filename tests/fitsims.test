# Tests for the measurements of scripts/fitsims.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts fitsims.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test frequency-1.1 {four periods in 500 ps are 8 GHz} -body {
    near [fitsims::frequency 1.0e-9 1.5e-9 4] 8e9
} -result 1

test frequency-1.2 {a missing or swapped edge is a short plateau} -body {
    list [fitsims::frequency {} 1.5e-9 4] [fitsims::frequency 1.5e-9 1.0e-9 4] [fitsims::frequency 1e-9 {} 4]
} -result {short short short}

test frequency-1.3 {garbled edge time} -body {
    fitsims::frequency 1e-9 abc 4
} -returnCodes error -match glob -result {edge times*}

test delay-1.1 {an fb edge 65 ps after the 13th clock edge} -body {
    near [fitsims::delay [expr {30e-12 + 12 * 125e-12 + 65e-12}] 30e-12 125e-12] 65e-12 1e-6
} -result 1

test delay-1.2 {an output edge before the clock's first edge fails} -body {
    fitsims::delay 10e-12 30e-12 125e-12
} -returnCodes error -match glob -result {delay: the output edge*}

# prescaler periods: a 6.25 GHz clock with 20 ps edges at ss's 0.665 V, sampled every 2 ps, and an output that
# rises 50 ps after every modulus-th clock edge and stays high for two clock periods
set presc_vdd 0.665
proc presc_wave {modulus stop {startup {}} {extra {}}} {
    set vdd $::presc_vdd
    set clk {}
    for {set start 0.0} {$start < $stop} {set start [expr {$start + 160e-12}]} {
        lappend clk [expr {$start + 20e-12}] 0 [expr {$start + 40e-12}] $vdd [expr {$start + 100e-12}] $vdd [expr {$start + 120e-12}] 0
    }
    set out $startup
    if {![llength $out]} { set out {0 0} }
    set from [lindex $out end-1]
    for {set edge 0} {1} {incr edge $modulus} {
        set rise [expr {$edge * 160e-12 + 30e-12 + 50e-12}]
        if {$rise + 340e-12 > $stop} break
        if {$rise <= $from} continue
        lappend out $rise 0 [expr {$rise + 20e-12}] $vdd [expr {$rise + 320e-12}] $vdd [expr {$rise + 340e-12}] 0
    }
    set out [lsort -stride 2 -real -index 0 [concat $out $extra]]
    set times {}
    for {set step 0} {$step * 2e-12 <= $stop} {incr step} { lappend times [expr {$step * 2e-12}] }
    list $times [presc_sample $clk $times] [presc_sample $out $times]
}
proc presc_sample {points times} {
    set index 0
    lmap time $times {
        while {$index + 2 < [llength $points] - 1 && [lindex $points $index+2] <= $time} { incr index 2 }
        lassign [lrange $points $index $index+3] t0 v0 t1 v1
        if {$t1 eq {} || $time <= $t0} { set v0 } elseif {$time >= $t1} { set v1 } else {
            expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
        }
    }
}
proc presc_counts {wave} {
    fitsims::presc_counts {*}$wave $::presc_vdd
}

# Under uic the divide-by-2 came up near vdd/2 at ss and 0 degC and crossed it three times in its first
# 420 ps, so the fit counted from a start-up crossing and found 25 input periods where 30 were.
set presc_startup {0 0 2e-12 0.35 200e-12 0.33 390e-12 0.34 418e-12 0.27 438e-12 0.665 720e-12 0.665 740e-12 0}

test presc_counts-1.1 {divide by five and by four from a clean start, every period counted} -body {
    list [presc_counts [presc_wave 5 9e-9]] [presc_counts [presc_wave 4 7e-9]]
} -result {{5 5 5 5 5 5 5 5 5 5} {4 4 4 4 4 4 4 4 4 4}}

test presc_counts-1.2 {the start-up hover about vdd/2 is no period} -body {
    set wave [presc_wave 5 9e-9 $presc_startup]
    set early [measure::inside [measure::crossings [lindex $wave 0] [lindex $wave 2] [expr {$presc_vdd / 2}] rise] 0 440e-12]
    list [llength $early] [presc_counts $wave]
} -result {3 {5 5 5 5 5 5 5 5 5}}

test presc_counts-1.3 {a runt across vdd/2 after the start is an edge} -body {
    presc_counts [presc_wave 5 9e-9 {} {3.05e-9 0 3.07e-9 0.4 3.09e-9 0}]
} -result {5 5 5 3 2 5 5 5 5 5 5}

test presc_counts-1.4 {an output that never goes low gives no period, a still clock fails} -body {
    lassign [presc_wave 5 3e-9] times clk out
    list [fitsims::presc_counts $times $clk [lmap value $out {expr {$::presc_vdd}}] $::presc_vdd] \
        [catch {fitsims::presc_counts $times [lmap value $clk {expr 0.0}] $out $::presc_vdd} message] $message
} -result {{} 1 {presc_counts: the clock never rises}}

test presc_counts-1.5 {a garbled sample or vdd fails} -body {
    lassign [presc_wave 5 3e-9] times clk out
    list [catch {fitsims::presc_counts $times $clk [lreplace $out 40 40 abc] $::presc_vdd}] \
        [catch {fitsims::presc_counts $times $clk $out 0}]
} -result {1 1}

test divides-1.1 {every period after the settling ones takes the modulus} -body {
    list [fitsims::divides {3 0 5 5 5 5 5 5} 2 6 5] [fitsims::divides {5 5 5 5 5 5 5 5 5} 2 6 5] \
        [fitsims::divides {4 4 4 4 4 4 4 4} 2 6 4]
} -result {1 1 1}

test divides-1.2 {one wrong period fails, even where the six add up to 30} -body {
    list [fitsims::divides {5 5 5 5 5 4 5 5} 2 6 5] [fitsims::divides {5 5 4 6 5 5 5 5} 2 6 5] \
        [fitsims::divides {5 5 6 4 5 5 5 5} 2 6 5] [fitsims::divides {5 5 5 5 5 5 5 5 5 10} 2 6 5]
} -result {0 0 0 0}

test divides-1.3 {divide by four is not divide by five, nor the reverse} -body {
    list [fitsims::divides {4 4 4 4 4 4 4 4} 2 6 5] [fitsims::divides {5 5 5 5 5 5 5 5} 2 6 4]
} -result {0 0}

test divides-1.4 {too few periods after settling is an output that stopped} -body {
    list [fitsims::divides {5 5 5 5 5 5 5} 2 6 5] [fitsims::divides {} 2 6 5]
} -result {0 0}

test ring_load-1.1 {2 fC on a 87.5 mV step is 22.86 fF, 20 fF of it the bench's} -body {
    near [fitsims::ring_load -2e-15 0.0875 20e-15] [expr {2e-15 / 0.0875 - 20e-15}] 1e-9
} -result 1

test ring_load-1.2 {a charge of the wrong sign fails} -body {
    fitsims::ring_load 2e-15 0.0875 20e-15
} -returnCodes error -match glob -result {ring_load: the step drew less*}

test overlap-1.1 {up from 10 to 70 ps, dn from 15 to 68 ps: both on for 53 ps} -body {
    list [near [fitsims::overlap 10e-12 70e-12 15e-12 68e-12] 53e-12] [near [fitsims::overlap 15e-12 68e-12 10e-12 70e-12] 53e-12]
} -result {1 1}

test overlap-1.2 {pulses that do not meet fail} -body {
    fitsims::overlap 10e-12 20e-12 30e-12 40e-12
} -returnCodes error -match glob -result {overlap: the two pulses do not overlap}

test overlap-1.3 {a pulse that ends before it starts fails} -body {
    fitsims::overlap 70e-12 10e-12 15e-12 68e-12
} -returnCodes error -match glob -result {overlap: a pulse ends*}

set filter [join {
    "R1 cp n1 {16k*rscale}"
    "C1 n1 vss {4.1p*cscale}"
    "C2 cp vss {260f*cscale}"
    "R3 cp vctrl {53k*rscale}"
    "C3 vctrl vss {12f*cscale}"
} \n]

test filter-1.1 {values at the slow corner's scales} -body {
    set values [fitsims::filter_values $filter 1.2 0.8]
    list [near [dict get $values r1] 19.2e3] [near [dict get $values c1] 3.28e-12] [near [dict get $values c2] 208e-15] \
        [near [dict get $values r3] 63.6e3] [near [dict get $values c3] 9.6e-15]
} -result {1 1 1 1 1}

test filter-1.2 {a missing element fails} -body {
    fitsims::filter_values [string map {R3 Rx} $filter] 1 1
} -returnCodes error -match glob -result {the filter has no R3*}

test filter-1.3 {a resistor scaled as a capacitor fails} -body {
    fitsims::filter_values [string map {16k*rscale 16k*cscale} $filter] 1 1
} -returnCodes error -match glob -result {the filter's R1 is scaled by cscale}

test run-1.1 {a purpose other than model or loop fails before any run} -body {
    fitsims::run [file join [temporaryDirectory] fit] probe
} -returnCodes error -result {fitsims::run: purpose 'probe' is neither model nor loop}

test run-1.2 {a loop fit without its target or its code command fails before any run} -body {
    list [catch {fitsims::run [file join [temporaryDirectory] fit] loop} one] $one \
        [catch {fitsims::run [file join [temporaryDirectory] fit] loop 8e9} two] $two
} -result {1 {fitsims::run: the loop fit needs a target frequency, not ''} 1 {fitsims::run: the loop fit needs the command that gives its pump codes}}

# band search: a ring whose period at mid-rail is 70 ps plus 10 ps a band below band 31, so band 26 runs at
# 8.33 GHz and band 25 at 7.69 GHz
proc ring_point {band} {
    lappend ::searched $band
    expr {1.0 / (70e-12 + 10e-12 * (31 - $band))}
}

test search_bands-1.1 {8 GHz lies between bands 25 and 26, found in five points} -body {
    set ::searched {}
    lassign [fitsims::search_bands ring_point 8e9] bands measured
    list $bands [lsort -integer [dict keys $measured]] [llength $::searched] [format %.4g [dict get $measured 26]]
} -result {{25 26} {15 23 25 26 27} 5 8.333e+09}

test search_bands-1.2 {a band exactly at the target reaches it} -body {
    lindex [fitsims::search_bands ring_point [expr {1.0 / 120e-12}]] 0
} -result {25 26}

test search_bands-1.3 {a target above every band or below every band leaves one band} -body {
    list [lindex [fitsims::search_bands ring_point 20e9] 0] [lindex [fitsims::search_bands ring_point 2e9] 0]
} -result {31 0}

test search_bands-2.1 {a short plateau or garbled frequency fails} -body {
    list [catch {fitsims::search_bands {apply {{band} { return short }}} 8e9} one] $one \
        [catch {fitsims::search_bands {apply {{band} { return -1.0 }}} 8e9} two] $two
} -result {1 {band 15: 'short' is no frequency} 1 {band 15: '-1.0' is no frequency}}

# prescaler bound: the runs stood in for by a table of which modulus divides
proc presc_table {table} {
    proc ::fitsims::presc_divides {dir fin modulus} "dict get [list $table] \$modulus"
}
set real_divides [list [info args fitsims::presc_divides] [info body fitsims::presc_divides]]

test prescaler_bound-1.1 {both moduli divide: the frequency tried is the bound} -body {
    presc_table {5 1 4 1}
    fitsims::prescaler_bound dir 9.2451e9
} -result 9.2451e9

test prescaler_bound-1.2 {either modulus failing fails, naming it} -body {
    presc_table {5 1 4 0}
    list [catch {fitsims::prescaler_bound dir 9.2451e9} one] $one [catch {presc_table {5 0 4 1}; fitsims::prescaler_bound dir 9.2451e9} two] $two
} -result {1 {the prescaler does not divide by 4 at 9.245 GHz} 1 {the prescaler does not divide by 5 at 9.245 GHz}}

# prescaler limit: the runs stood in for by a prescaler that divides by each modulus up to its own limit
set cases [file join $here cases]
proc presc_limits {div5 div4} {
    set ::presc_tried {}
    proc ::fitsims::presc_divides {dir fin modulus} "lappend ::presc_tried \[list \$modulus \$fin\]
        expr {\$fin <= (\$modulus == 5 ? $div5 : $div4)}"
}
proc osc_dir {name} {
    set dir [makeDirectory presc_$name]
    file copy -force [file join $::cases fit_osc_points.csv] [file join $dir osc.csv]
    return $dir
}
proc tried_at {modulus frequency} {
    llength [lmap trial $::presc_tried {
        lassign $trial tried fin
        if {$tried != $modulus || abs($fin - $frequency) > 1.0} continue
        set fin
    }]
}
proc within {value limit} {
    expr {$value <= $limit && $value > $limit / $fitsims::presc_ratio}
}

test fastest_point-1.1 {the fastest row wherever it stands, in either order} -body {
    set lines [split [string trim [bench::read_text [file join $cases fit_osc_points.csv]]] \n]
    set reversed [makeFile [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n] osc_reversed.csv]
    list [fitsims::fastest_point [file join $cases fit_osc_points.csv]] [fitsims::fastest_point $reversed]
} -result {1.492092e+10 1.492092e+10}

test fastest_point-1.2 {a garbled, headless, empty or missing file fails} -body {
    list [catch {fitsims::fastest_point [file join $cases fit_osc_garbled.csv]} one] $one \
        [catch {fitsims::fastest_point [file join $cases fit_osc_nohz.csv]} two] \
        [catch {fitsims::fastest_point [file join $cases empty.txt]} three] \
        [catch {fitsims::fastest_point [file join $cases absent.csv]} four]
} -match glob -result {1 {*fit_osc_garbled.csv: 'abc' is no frequency} 1 1 1}

test prescaler_limit-1.1 {from the fastest point up, to the ratio, never at 4 GHz} -body {
    presc_limits 23.0e9 25.0e9
    set limit [fitsims::prescaler_limit [osc_dir one]]
    list [within $limit 23.0e9] [lindex $::presc_tried 0] [lindex $::presc_tried 1] \
        [expr {[tried_at 5 4e9] + [tried_at 4 4e9]}] [llength $::presc_tried]
} -result {1 {5 1.492092e+10} {4 1.492092e+10} 0 7}

test prescaler_limit-1.2 {divide-by-4 below divide-by-5 is bisected below the divide-by-5 limit} -body {
    presc_limits 23.0e9 20.0e9
    within [fitsims::prescaler_limit [osc_dir two]] 20.0e9
} -result 1

test prescaler_limit-1.3 {a prescaler that fails at the fastest point is searched from 4 GHz up to it} -body {
    presc_limits 12.0e9 25.0e9
    set limit [fitsims::prescaler_limit [osc_dir three]]
    list [within $limit 12.0e9] [tried_at 5 4e9] [tried_at 4 4e9]
} -result {1 1 1}

test prescaler_limit-1.4 {a prescaler that fails at 4 GHz fails the fit} -body {
    presc_limits 3.0e9 25.0e9
    fitsims::prescaler_limit [osc_dir four]
} -returnCodes error -result {the prescaler does not divide by 5 at 4.000 GHz}

test prescaler_limit-1.5 {a missing oscillator file fails before any run} -body {
    presc_limits 23.0e9 25.0e9
    set dir [makeDirectory presc_none]
    list [catch {fitsims::prescaler_limit $dir}] $::presc_tried
} -result {1 {}}
proc ::fitsims::presc_divides [lindex $real_divides 0] [lindex $real_divides 1]

# one prescaler run through a stand-in ngspice that leaves a prepared wave where the deck's wrdata would
proc presc_run {wave modulus} {
    set folder [makeDirectory presc_run]
    set path [file join $folder wave.dat]
    set handle [open $path w]
    puts $handle "time v(clk) v(out)"
    foreach time [lindex $wave 0] clk [lindex $wave 1] out [lindex $wave 2] { puts $handle "$time $clk $out" }
    close $handle
    set bin [makeDirectory presc_bin]
    set handle [open [file join $bin ngspice] w]
    puts $handle "#!/bin/sh\n[expr {[llength $wave] ? "cp '$path' fitpresc.dat\n" : ""}]echo 'ngspice-45 done'"
    close $handle
    file attributes [file join $bin ngspice] -permissions 0755
    set saved [array get ::env]
    set ::env(PATH) $bin:$::env(PATH)
    set ::env(SIGNOFF_HEADER) [makeFile {} header.spice]
    set ::env(SIGNOFF_NETLIST) [makeFile {} cells.spice]
    set fitsims::settings [dict create vdd $::presc_vdd]
    try {
        fitsims::presc_divides [file join $folder runs] 6.25e9 $modulus
    } finally {
        array unset ::env
        array set ::env $saved
    }
}

test presc_divides-1.1 {the run's wave is read from the run folder and judged against the modulus} -body {
    set wave [presc_wave 5 9e-9 $presc_startup]
    list [presc_run $wave 5] [presc_run $wave 4] [file exists [file join [temporaryDirectory] presc_run runs presc_div4_6.25ghz.dat]]
} -result {1 0 1}

test presc_divides-1.2 {a run that leaves no wave fails} -body {
    presc_run {} 5
} -returnCodes error -match glob -result {presc_div5_6.25ghz wrote no wave*}

# band laws through the model: band 26 with the period 120 ps - 40 ps u + 30 ps u^3 at five points
set fitsims::settings [dict create vdd 0.7 temp 25]
set lines {temperature,band,vctrl,hz,use 25,15,0.35,4.06e9,search}
foreach fraction {0.25 0.375 0.5 0.625 0.75} {
    set u [expr {$fraction - 0.5}]
    lappend lines [format "25,26,%.6f,%.9e,fit" [expr {$fraction * 0.7}] [expr {1.0 / (120e-12 - 40e-12 * $u + 30e-12 * $u ** 3)}]]
}
set osc_case [makeFile [join $lines \n] osc_band26.csv]

test band_laws-1.1 {the law of the band with fit points, the search point left out} -body {
    set laws [fitsims::band_laws $osc_case]
    set law [dict get $laws oscillator bands 26]
    lassign [dict get $law gate] g1 g2 g3
    list [dict keys [dict get $laws oscillator bands]] [format %.4g [dict get $law tbase]] [format %.4g $g1] \
        [expr {abs($g2) < 1e-16}] [format %.4g $g3]
} -result {26 1.2e-10 -4e-11 1 3e-11}

test band_laws-2.1 {a missing or garbled oscillator file fails} -body {
    set garbled [makeFile "temperature,band,vctrl,hz,use\n25,26,0.35,abc,fit\n" osc_garbled.csv]
    list [catch {fitsims::band_laws [file join [temporaryDirectory] absent.csv]} one] \
        [catch {fitsims::band_laws $garbled} two] $two
} -match glob -result {1 1 {the band laws failed: model: frequency 'abc' is not a number*}}

test pump_points-1.1 {a code outside 1 to 63 fails before any run} -body {
    list [catch {fitsims::pump_points dir {18 64}} one] $one [catch {fitsims::pump_points dir {x}} two] $two
} -result {1 {pump code '64' is not 1 to 63} 1 {pump code 'x' is not 1 to 63}}

cleanupTests
