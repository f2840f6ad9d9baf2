# loop: the Pucrel loop at one channel, in the two-run form or as one whole transistor run
#
# Usage: tclsh benches/loop.tcl ?--full? ?--n N?
# Without options this is the signoff bench, at N = 32 (8 GHz). --n N, or PUCREL_CHANNEL=N in the
# environment, runs the channel N (20 to 32, N x 250 MHz; make loop-channels). --full, or PUCREL_LOOP=full,
# runs the whole transistor loop from preset codes and the initial error until it has settled (make
# full-loop and make slow-loop, outside CI).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts loopdeck.tcl]
source [file join $root scripts fitsims.tcl]
source [file join $root scripts pumptable.tcl]
source [file join $root scripts looprun.tcl]

set settings [bench::start loop]
set full [expr {[info exists ::env(PUCREL_LOOP)] && $::env(PUCREL_LOOP) eq "full"}]
set channel [expr {[info exists ::env(PUCREL_CHANNEL)] ? $::env(PUCREL_CHANNEL) : 32}]
for {set index 0} {$index < [llength $argv]} {incr index} {
    switch -- [lindex $argv $index] {
        --full { set full 1 }
        --n { set channel [lindex $argv [incr index]] }
        default { bench::fail "unknown option [lindex $argv $index]" }
    }
}
if {[catch {looprun::channel $channel} message]} { bench::fail $message }
set dir [file normalize [dict get $settings dir]]
set vdd [dict get $settings vdd]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "this corner"}]

# fit: the lock band, the pump at its code, the PFD, the divider's delay and the filter at this corner
set cpu [bench::cpu]
if {[catch {fitsims::run [file join $dir fit] loop $looprun::ftarget [list looprun::fit_codes $vdd]} fit_path]} {
    bench::fail "the model fit failed: $fit_path"
}
set fit_cpu [expr {[bench::cpu] - $cpu}]
if {[catch {loopdeck::read_fit $fit_path} fit]} { bench::fail $fit }

# preset: the band whose lock point lies nearest mid-rail, its vctrl, and the chip's pump code for it
if {[catch {loopdeck::preset $fit $looprun::ftarget $vdd} preset]} { bench::fail $preset }
set band [dict get $preset band]
set vlock [dict get $preset vctrl]
set kvco [dict get $preset kvco]
if {[catch {looprun::table_code $band} code]} { bench::fail $code }
if {$code ni [dict get $fit pump codes]} { bench::fail "the fit measured the pump at code(s) [dict get $fit pump codes], not at $code" }
set tpath [dict get $fit divider feedback_delay_s]
set filter [dict get $fit filter]
set capacitors [dict create c1 [dict get $filter c1] c2 [dict get $filter c2] \
    c3 [expr {[dict get $filter c3] + [dict get $filter c_load]}]]
looprun::configure $dir $vdd $band $code [dict get $preset law] $tpath $kvco $capacitors

# The model's settling of the nominal error sizes the first segment of the settling run, and of the whole
# loop, so that it seldom needs an extension.
if {[catch {looprun::first_segment [looprun::model_offsets $fit_path $looprun::initial_error]} first]} {
    bench::fail $first
}

if {$full} {
    if {[catch {looprun::full $vlock $first} result]} { bench::fail $result }
    if {[catch {looprun::model_settle $fit_path [dict get $result initial]} model]} { bench::fail $model }
    looprun::report_full $result $model $corner $fit_cpu
    exit 0
}

# settling run: fitted oscillator and divider, transistor pump and filter
if {[catch {looprun::settle $vlock $first} settle]} { bench::fail $settle }

# ten cycles on transistors, started in lock from the settled state
if {[catch {looprun::cycles $settle} cycles]} { bench::fail $cycles }

# the model's settling from the same start
if {[catch {looprun::model_settle $fit_path [dict get $settle initial]} model]} { bench::fail $model }

looprun::report $settle $cycles $model $corner $fit_cpu
