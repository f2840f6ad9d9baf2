# loop: the closed Pucrel loop on transistors at N = 32 (8 GHz), from preset codes with a phase error
#
# Usage: tclsh benches/loop.tcl ?--standin block,block? ?--preset band,vctrl,kvco? ?--stop ns?
# Without options this is the signoff bench. --standin swaps named blocks for the behavioural models in
# benches/standin/ and --preset skips the oscillator search; both are for bring-up runs by hand.

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts loopdeck.tcl]

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

# options
set standin {}
set forced_preset {}
set stop_ns 420.0
foreach {option value} $argv {
    switch -- $option {
        --standin { set standin [split $value ,] }
        --preset  { set forced_preset [split $value ,] }
        --stop    { set stop_ns $value }
        default   { fail "unknown option $option" }
    }
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set started [clock milliseconds]

# channel and reference
set pcount 8
set scount 0
set ndiv [expr {4 * $pcount + $scount}]
set fref 250e6
set tref [expr {1.0 / $fref}]
set initial_error 300e-12

# presets: the band whose window holds 8 GHz nearest mid-rail, and its control voltage
if {[llength $forced_preset] == 3} {
    lassign $forced_preset band vctrl0 kvco
} else {
    source [file join $root scripts oscsim.tcl]
    if {[catch {oscsim::preset [file join $dir osc] [expr {$ndiv * $fref / 1e9}]} preset]} {
        fail "oscillator preset search failed: $preset"
    }
    set band [dict get $preset band]
    set vctrl0 [dict get $preset vctrl]
    set kvco [dict get $preset kvco]
}
set code [loopdeck::pump_code $kvco]

# open-loop run with the pump off: where the feedback edges fall, and the reference path's latency
set probe_delay 0.5e-9
set probe [dict create standin $standin band $band vctrl $vctrl0 code 0 pcount $pcount scount $scount \
    tref $tref ref_edges [list $probe_delay] code_time 0 stop 18e-9]
loopdeck::write $dir probe $probe
if {[catch {loopdeck::run $dir probe} message]} { fail $message }
set wave [measure::read_wrdata [file join $dir probe.dat]]
set half [expr {$vdd / 2}]
set fb_edges [measure::crossings [dict get $wave time] [dict get $wave v(fb_out)] $half rise]
set ref_edges [measure::crossings [dict get $wave time] [dict get $wave v(xpll.ref_pfd)] $half rise]
if {[llength $fb_edges] < 4} { fail "the open-loop divider gave [llength $fb_edges] feedback edges in 18 ns" }
set latency [expr {[lindex $ref_edges 0] - $probe_delay - $loopdeck::ref_edge / 2}]

# The reference at the PFD leads the fourth feedback edge by the initial error, so the loop starts with fb
# lagging, and earlier reference edges fall whole periods before. The pump code is written just after the
# first feedback edge, which leaves the pump's sources about 10 ns to settle before the first compare.
set source_edges {}
set fb_aligned [lindex $fb_edges 3]
set edge [expr {$fb_aligned - $initial_error - $latency}]
while {$edge > 0.1e-9} {
    set source_edges [linsert $source_edges 0 $edge]
    set edge [expr {$edge - $tref}]
}
set fb_first [lindex $fb_edges 0]
set code_time [expr {$fb_first + 0.4e-9}]

# The divider's first edge and the PFD's power-up state come at any phase, so the PFD may hold an unpaired
# edge when the pump is turned on. The start is rerun with the pump off until the PFD is idle then: a stored
# feedback edge gets a reference edge of its own 100 ps after the first feedback edge, and a stored reference
# edge loses the reference edge before it.
set settled 0
for {set attempt 1} {$attempt <= 3 && !$settled} {incr attempt} {
    dict set probe ref_edges $source_edges
    dict set probe stop [expr {$code_time + 0.1e-9}]
    loopdeck::write $dir start $probe
    if {[catch {loopdeck::run $dir start} message]} { fail $message }
    set wave [measure::read_wrdata [file join $dir start.dat]]
    set time [dict get $wave time]
    set up [expr {[measure::value_at $time [dict get $wave v(xpll.up)] $code_time] > $half}]
    set dn [expr {[measure::value_at $time [dict get $wave v(xpll.dn)] $code_time] > $half}]
    if {$dn && !$up} {
        set extra [expr {$fb_first + 0.1e-9 - $latency}]
        set source_edges [lsort -real [concat $source_edges $extra]]
    } elseif {$up && !$dn} {
        set before [lindex [measure::inside $source_edges 0 [expr {$fb_first - $latency}]] end]
        set source_edges [lsearch -all -inline -not -exact $source_edges $before]
    } else {
        set settled 1
    }
}
if {!$settled} { fail "the PFD still held an unpaired edge when the pump was turned on" }
set edge [lindex $source_edges end]
while {$edge < $stop_ns * 1e-9} {
    set edge [expr {$edge + $tref}]
    lappend source_edges $edge
}

# closed run
loopdeck::write $dir loop [dict create standin $standin band $band vctrl $vctrl0 code $code \
    pcount $pcount scount $scount tref $tref ref_edges $source_edges code_time $code_time stop [expr {$stop_ns * 1e-9}]]
set cpu_start [clock milliseconds]
if {[catch {loopdeck::run $dir loop} message]} { fail $message }
set cpu_s [expr {([clock milliseconds] - $cpu_start) / 1000.0}]

# measurements
set wave [measure::read_wrdata [file join $dir loop.dat]]
set time [dict get $wave time]
set stop [lindex $time end]
set half [expr {$vdd / 2}]
set ref_edges [measure::crossings $time [dict get $wave v(xpll.ref_pfd)] $half rise]
set fb_edges [measure::crossings $time [dict get $wave v(fb_out)] $half rise]
set clk_edges [measure::crossings $time [dict get $wave v(clk_out)] $half rise]

# lock: divider frequency over the last 16 reference cycles
set window_start [expr {$stop - 16.5 * $tref}]
set ffb [measure::frequency $fb_edges $window_start $stop]
set lock_ppm [expr {abs([measure::ppm_error $ffb $fref])}]

# static phase error: mean feedback-minus-reference offset at the PFD over the same window
set offsets [measure::phase_offsets $ref_edges $fb_edges $window_start $stop]
set spe_ps [expr {abs([measure::mean $offsets]) * 1e12}]

# settling of the initial error to within 5 ps of its final value, from the first aligned compare
set first_compare [expr {$fb_aligned - $initial_error - 0.5e-9}]
set active_refs [measure::inside $ref_edges $first_compare $stop]
set active_offsets [measure::phase_offsets $ref_edges $fb_edges $first_compare $stop]
set final [measure::mean $offsets]
set deviations [lmap offset $active_offsets {expr {$offset - $final}}]
set settle_ns [expr {([measure::settling_time $active_refs $deviations 5e-12] - [lindex $active_refs 0]) * 1e9}]

# power in lock
set supply [dict get $wave i(vsupply)]
set power_mw [expr {-$vdd * [measure::average $time $supply $window_start $stop] * 1e3}]

# transistor check over the first ten cycles with the pump on: divider count, and the correction's sign
set check_errors [loopdeck::check_cycles $time [dict get $wave v(xpll.cp)] $active_refs \
    [measure::inside $fb_edges $first_compare $stop] $clk_edges $ndiv 10]

puts [format "lock_ppm = %.3f" $lock_ppm]
puts [format "spe_ps = %.3f" $spe_ps]
puts [format "power_mw = %.4f" $power_mw]
puts [format "transistor_check_errors = %d" $check_errors]
puts [format "settle_ns = %.2f" $settle_ns]
puts [format "initial_error_ps = %.1f" [expr {[lindex $active_offsets 0] * 1e12}]]
puts [format "preset_band = %d" $band]
puts [format "preset_vctrl = %.4f" $vctrl0]
puts [format "pump_code = %d" $code]
puts [format "loop_cpu_s = %.1f" $cpu_s]
puts [format "bench_cpu_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
