# divider: every channel N = 20 to 32 at N x 250 MHz, every period counted, power and feedback delay at 8 GHz

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts periods.tcl]

set settings [bench::start divider]
set dir [dict get $settings dir]
set vdd [dict get $settings vdd]
set power_channel 32

# two whole output periods a channel
# The S counter starts idle and the P counter's first end of count reloads it, so the first output
# period is already a whole one and is counted. Every prescaler period is judged as well.
set counted 2

set errors 0
set power_mw {}
set delay_ps {}
for {set n 20} {$n <= 32} {incr n} {
    if {[catch {periods::simulate $dir divider_n$n [dict create n $n periods $counted]} wave]} {
        bench::fail "N = $n: $wave"
    }
    if {[catch {
        set trains [periods::trains $wave $vdd]
        set verdict [periods::judge $trains $n $counted $vdd]
    } message]} {
        bench::fail "N = $n: $message"
    }

    set output [dict get $verdict divider]
    set prescaler [dict get $verdict prescaler]
    set wrong_prescaler [expr {[dict get $prescaler wrong4] + [dict get $prescaler wrong5]}]
    if {[dict get $output wrong] || $wrong_prescaler} {
        incr errors
        puts stderr "divider: N = $n counts {[dict get $output counts]} input periods an output period,\
            [dict get $output missing] missing, $wrong_prescaler wrong prescaler periods of\
            {[dict get $prescaler periods]}"
        continue
    }

    # power and clk-to-out delay at 8 GHz
    # At N = 32 the prescaler divides by 4 throughout, so o23 and pclk have periods of exactly 2 and 4
    # input periods. The tap sits half an output period before the last output edge.
    if {$n == $power_channel && [catch {
        set times [dict get $wave time]
        set out [dict get $trains out]
        set first [lindex $out end-$counted]
        set last [lindex $out end]
        set charge [expr {[measure::value_at $times [dict get $wave v(charge)] $last]
            - [measure::value_at $times [dict get $wave v(charge)] $first]}]
        set power_mw [expr {$charge * 1e-12 / ($last - $first) * $vdd * 1e3}]
        set input_period [expr {1.0 / ($n * 250e6)}]
        set tap [expr {$last - $n * $input_period / 2.0}]
        set o23 [measure::crossings $times [dict get $wave v(xdut.xp.o23)] [expr {$vdd / 2.0}] rise]
        set taps [lmap train [list [dict get $trains clk] $o23 [dict get $trains pclk] $out] {
            lindex [measure::inside $train $tap $last] 0
        }]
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
