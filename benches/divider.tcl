# divider: every channel N = 20 to 32 at N x 250 MHz, power and feedback delay at 8 GHz

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts measure.tcl]

set settings [bench::start divider]
set dir [dict get $settings dir]
set vdd [dict get $settings vdd]
set deck [file join [pwd] benches divider.sp]
set fref 250e6
set power_channel 32

# A run that breaks is run once more at half the time step.
set retry {points_per_cycle 100 max_step 1.25p}

# The first edge comes within 0.7 of an output period of the start and the next period is a
# start-up one, so the two periods after it are the ones counted.
proc channel {n} {
    global dir deck retry
    foreach name [list divider_n$n divider_n${n}_retry] parameters [list [dict create n $n] [dict merge [dict create n $n] $retry]] {
        set path [bench::deck $deck [file join $dir $name.sp] $parameters]
        if {![catch {bench::ngspice $path {{^Error: measure .*}}} log]} { return $log }
        # The message stays off the output, which signoff reads for ngspice's complaints.
        puts stderr "divider: N = $n broke, see [file join $dir $name.log]"
    }
    bench::fail "the runs of N = $n broke twice"
}

set errors 0
set power_mw {}
set delay_ps {}
for {set n 20} {$n <= 32} {incr n} {
    set log [channel $n]
    set input_period [expr {1.0 / ($n * $fref)}]

    # each counted output period must be N input periods
    set edges [lmap index {2 3 4} {bench::value $log edge$index}]
    if {{} in $edges} {
        incr errors
        puts stderr "divider: N = $n gives fewer than four output edges"
        continue
    }
    set wrong [measure::wrong_periods $edges $input_period $n]
    if {[llength $wrong]} {
        incr errors
        set cycles [lmap earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
            format %.2f [expr {($later - $earlier) / $input_period}]
        }]
        puts stderr "divider: N = $n gives output periods of {$cycles} input periods"
        continue
    }

    # power and clk-to-out delay at 8 GHz
    # At N = 32 the prescaler divides by 4 throughout, so o23 and pclk have periods of exactly 2 and 4
    # input periods.
    if {$n == $power_channel && [catch {
        set charge [expr {[bench::required $log charge4] - [bench::required $log charge2]}]
        set power_mw [expr {$charge * 1e-12 / ([lindex $edges end] - [lindex $edges 0]) * $vdd * 1e3}]
        set taps [lmap label {clk o23 pclk out} {bench::required $log tap_$label}]
        set delay_ps [expr {[measure::chain_delay $taps {1 2 4} $input_period] * 1e12}]
    } message]} {
        bench::fail "N = $n: $message"
    }
}

bench::figure count_errors %d $errors
if {$power_mw eq {}} { bench::fail "no power figure: the N = $power_channel channel did not count" }
bench::figure power_mw %.4f $power_mw
bench::figure fb_delay_ps %.1f $delay_ps
bench::figure bench_cpu_s %.1f [bench::cpu]
