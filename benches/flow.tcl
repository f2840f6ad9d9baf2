# flow: the control logic through the stock ORFS asap7 flow, then its route violations, slack per corner, cells, area and power,
# or only the setup slack where the flow stopped after cts
#
# Usage: tclsh benches/flow.tcl ?CORES?, with SIGNOFF_DIR naming the run folder (make flow)

set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts flowreport.tcl]

set settings [bench::start flow {DIR}]
set dir [dict get $settings dir]

foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq {}} { bench::fail "$tool is not on the PATH" }
}

# One core unless told otherwise, so that other runs can go beside it
set cores [expr {$argc > 0 ? [lindex $argv 0] : 1}]
if {![string is integer -strict $cores] || $cores < 1} { bench::fail "'$cores' is not a number of cores" }
set out [file join $dir orfs]
set log [file join $dir run.log]
if {[catch {exec [info nameofexecutable] [file join $root flow run.tcl] $out $cores >& $log}]} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    bench::fail "the flow did not finish: [string range [string trim $text] end-1500 end]"
}

set design asap7/pucrel_ctrl/base
set reports [file join $out reports $design]
set logs [file join $out logs $design]
set corners {slow fast}

if {[catch {flowreport::stage [file join $out stage]} stage]} { bench::fail $stage }

# Stopped after the tree: only its setup slack was measured, so the route and hold rows stay unmeasured.
if {$stage eq "cts"} {
    if {[catch {flowreport::corners [file join $reports 4_cts_corners.rpt] $corners} slacks]} { bench::fail $slacks }
    set setup [flowreport::worst $slacks setup_]
    if {$setup >= 0} { bench::fail "the flow stopped after cts with a setup slack of $setup ns" }
    puts "flow stopped after cts (clock tree and its timing repair): setup slack below zero, not routed"
    bench::figure setup_slack_ns %.4f $setup
    foreach corner $corners {
        bench::figure setup_slack_ns_$corner %.4f [dict get $slacks setup_$corner]
    }
    bench::figure bench_cpu_s %.1f [bench::cpu]
    exit 0
}

if {[catch {
    set slacks [flowreport::corners [file join $reports 6_corners.rpt] $corners]
    set violations [flowreport::route_violations [file join $logs 5_2_route.log]]
    set cells [flowreport::cells [file join $logs 6_report.log]]
    set finish [flowreport::slurp [file join $reports 6_finish.rpt]]
    set power [dict create]
    foreach corner $corners {
        dict set power $corner [flowreport::power_mw [flowreport::section $finish "finish report_power"] $corner]
    }
} message]} {
    bench::fail $message
}

puts "flow ran to the end: routed, filled and reported"
bench::figure route_violations %d $violations
bench::figure setup_slack_ns %.4f [flowreport::worst $slacks setup_]
bench::figure hold_slack_ns %.4f [flowreport::worst $slacks hold_]
foreach corner $corners {
    bench::figure setup_slack_ns_$corner %.4f [dict get $slacks setup_$corner]
    bench::figure hold_slack_ns_$corner %.4f [dict get $slacks hold_$corner]
}
bench::figure cells %d $cells
bench::figure core_area_um2 %.1f [dict get $slacks core_area_um2]
foreach corner $corners {
    bench::figure power_uw_$corner %.1f [expr {[dict get $power $corner] * 1e3}]
}
bench::figure bench_cpu_s %.1f [bench::cpu]
