# CTS hook: each corner's slack once the tree is built and repaired, in 4_cts_corners.rpt, which flow/run.tcl
# reads to decide whether the design is worth routing
source [file join [file dirname [info script]] corners.tcl]

# Later stages time with the tree's own latency, so this report does too. The clocks are put back as they were,
# so that the stage's odb and SDC stay as the stock flow writes them.
set ideal {}
foreach clock [all_clocks] {
    if {![$clock is_propagated]} { lappend ideal $clock }
}
if {[llength $ideal] > 0} { set_propagated_clock $ideal }
estimate_parasitics -placement
write_corners 4_cts_corners.rpt
if {[llength $ideal] > 0} { unset_propagated_clock $ideal }
