# Tests for scripts/flowreport.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flowreport.tcl]
set cases [file join $here cases]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flowreport_test[pid]]
file mkdir $scratch

proc case {name} {
    flowreport::slurp [file join $::cases $name]
}

# A case file changed by a string map, written to the scratch folder
proc variant {name map} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle [string map $map [case $name]]
    close $handle
    return $path
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

set good [file join $cases flow_corners_good.rpt]

# slack per corner

test corners-1.1 {each corner's setup and hold in ns, ps in the report} -body {
    set figures [flowreport::corners $good {slow fast}]
    lmap name {setup_slow hold_slow setup_fast hold_fast} { format %.5f [dict get $figures $name] }
} -result {0.45071 0.02744 0.62400 0.02047}

test corners-1.2 {the worst setup is the slow corner's, the worst hold the fast one's} -body {
    set figures [flowreport::corners $good {slow fast}]
    list [near [flowreport::worst $figures setup_] 0.45071] [near [flowreport::worst $figures hold_] 0.02047]
} -result {1 1}

test corners-1.3 {the core area} -body {
    dict get [flowreport::corners $good {slow fast}] core_area_um2
} -result 1279.84

test corners-1.4 {a report in ns is not scaled again} -body {
    set path [variant flow_corners_good.rpt {"time 1ps" "time 1ns" 450.71 0.45071 20.47 0.02047}]
    set figures [flowreport::corners $path {slow fast}]
    list [near [dict get $figures setup_slow] 0.45071] [near [dict get $figures hold_fast] 0.02047]
} -result {1 1}

test corners-2.1 {a missing corner section fails} -body {
    set path [variant flow_corners_good.rpt {"corner fast hold" "corner fast check"}]
    flowreport::corners $path {slow fast}
} -returnCodes error -match glob -result {*corner fast hold report_checks -path_delay min: no section*}

test corners-2.2 {a garbled slack fails} -body {
    set path [variant flow_corners_good.rpt {27.44 27.4.4}]
    flowreport::corners $path {slow fast}
} -returnCodes error -match glob -result {*is not a group and a slack*}

test corners-2.3 {an empty table fails} -body {
    set path [variant flow_corners_good.rpt {"asynchronous                          917.82\npath delay                            812.40\nfb                                    645.35\nref_clk                               450.71" ""}]
    flowreport::corners $path {slow fast}
} -returnCodes error -match glob -result {*slack table has no group*}

test corners-2.4 {no time unit fails} -body {
    set path [variant flow_corners_good.rpt {" time 1ps" ""}]
    flowreport::corners $path {slow fast}
} -returnCodes error -match glob -result {*gives no time unit}

test corners-2.5 {a missing report fails} -body {
    flowreport::corners [file join $scratch none.rpt] {slow fast}
} -returnCodes error -match glob -result {no report *none.rpt}

test corners-2.6 {an empty report fails} -body {
    set path [file join $scratch empty.rpt]
    close [open $path w]
    flowreport::corners $path {slow fast}
} -returnCodes error -match glob -result {*is empty}

# the stage report after cts, from the layout fault's run

set stopped [file join $cases flow_cts_corners_fault.rpt]

test cts-1.1 {each corner's setup in ns, the bound's group the worst of each} -body {
    set figures [flowreport::corners $stopped {slow fast}]
    lmap name {setup_slow hold_slow setup_fast hold_fast} { format %.5f [dict get $figures $name] }
} -result {-0.13185 0.02138 -0.05866 0.02011}

test cts-1.2 {the worst setup is the slow corner's whichever corner the report gives first} -body {
    set swapped [variant flow_cts_corners_fault.rpt {"corner slow" "corner fast" "corner fast" "corner slow"}]
    set first [flowreport::corners $stopped {slow fast}]
    set second [flowreport::corners $swapped {slow fast}]
    list [format %.5f [flowreport::worst $first setup_]] [format %.5f [flowreport::worst $second setup_]] \
        [format %.5f [dict get $second setup_fast]]
} -result {-0.13185 -0.13185 -0.13185}

test cts-1.3 {the corners asked in the other order give the same figures} -body {
    set figures [flowreport::corners $stopped {fast slow}]
    list [format %.5f [dict get $figures setup_slow]] [format %.5f [flowreport::worst $figures setup_]]
} -result {-0.13185 -0.13185}

test cts-2.1 {a garbled negative slack fails} -body {
    set path [variant flow_cts_corners_fault.rpt {-131.85 -131..85}]
    flowreport::corners $path {slow fast}
} -returnCodes error -match glob -result {*corner slow setup report_checks -path_delay max: slack table line*}

test cts-2.2 {a report cut short after the slow corner fails} -body {
    set text [case flow_cts_corners_fault.rpt]
    set path [file join $scratch cut.rpt]
    set handle [open $path w]
    puts -nonewline $handle [string range $text 0 [string first "corner fast setup" $text]-1]
    close $handle
    flowreport::corners $path {slow fast}
} -returnCodes error -match glob -result {*corner fast setup report_checks -path_delay max: no section*}

test cts-2.3 {a missing stage report fails} -body {
    flowreport::corners [file join $scratch 4_cts_corners.rpt] {slow fast}
} -returnCodes error -match glob -result {no report *4_cts_corners.rpt}

# worst of a table and of the corners, in both orders

test worst-1.1 {the worst group is found first or last in a table} -body {
    set table "Group   Slack\n--------\nfb   12.5\nref_clk   30.0\n"
    set reversed "Group   Slack\n--------\nref_clk   30.0\nfb   12.5\n"
    list [flowreport::slack_table $table] [flowreport::slack_table $reversed]
} -result {12.5 12.5}

test worst-1.2 {a negative slack wins} -body {
    flowreport::slack_table "Group   Slack\n--------\nfb   12.5\npath delay   -60.25\n"
} -result -60.25

test worst-1.3 {the worst corner in both orders} -body {
    list [flowreport::worst {setup_slow 0.4 setup_fast 0.6 hold_slow 0.05 hold_fast 0.02} setup_] \
        [flowreport::worst {setup_slow 0.6 setup_fast 0.4 hold_slow 0.02 hold_fast 0.05} setup_] \
        [flowreport::worst {setup_slow 0.4 setup_fast 0.6 hold_slow 0.05 hold_fast 0.02} hold_] \
        [flowreport::worst {setup_slow 0.6 setup_fast 0.4 hold_slow 0.02 hold_fast 0.05} hold_]
} -result {0.4 0.4 0.02 0.02}

test worst-2.1 {no figure of that kind fails} -body {
    flowreport::worst {setup_slow 0.4} hold_
} -returnCodes error -result {no figure hold_*}

test section-1.1 {a title found twice fails} -body {
    set path [variant flow_corners_good.rpt {"corner fast setup" "corner slow setup"}]
    flowreport::corners $path {slow fast}
} -returnCodes error -match glob -result {*appears 2 times*}

# the stage where the flow ended

test stage-1.1 {a run stopped after cts and a routed run} -body {
    set stopped [file join $scratch stage_cts]
    set routed [file join $scratch stage_finish]
    foreach {path word} [list $stopped cts $routed finish] {
        set handle [open $path w]
        puts $handle $word
        close $handle
    }
    list [flowreport::stage $stopped] [flowreport::stage $routed]
} -result {cts finish}

test stage-2.1 {another word fails} -body {
    set path [file join $scratch stage_other]
    set handle [open $path w]
    puts $handle "route"
    close $handle
    flowreport::stage $path
} -returnCodes error -match glob -result {*'route' is not a stage where the flow ends}

test stage-2.2 {a missing stage file fails} -body {
    flowreport::stage [file join $scratch no_stage]
} -returnCodes error -match glob -result {no report *no_stage}

# route violations

test route-1.1 {the last iteration's count} -body {
    flowreport::route_violations [file join $cases flow_route_good.log]
} -result 0

test route-1.2 {violations left at the end} -body {
    set path [variant flow_route_good.log {"Number of violations = 0." "Number of violations = 3."}]
    flowreport::route_violations $path
} -result 3

test route-2.1 {a router that did not finish fails} -body {
    set path [variant flow_route_good.log {"Complete detail routing" "Stopped"}]
    flowreport::route_violations $path
} -returnCodes error -match glob -result {*detailed routing did not complete}

test route-2.2 {a log without a count fails} -body {
    set path [variant flow_route_good.log {"Number of violations" "Violations"}]
    flowreport::route_violations $path
} -returnCodes error -match glob -result {*no violation count}

# cells and power

test cells-1.1 {logic, tie and clock cells, not tap or fill} -body {
    flowreport::cells [file join $cases flow_report_cells.log]
} -result 3766

test cells-2.1 {a report without its total fails} -body {
    set path [variant flow_report_cells.log {"  Total" "  Sum"}]
    flowreport::cells $path
} -returnCodes error -match glob -result {*has no total}

test cells-2.2 {a log without the report fails} -body {
    set path [variant flow_report_cells.log {"Cell type report:" "Cells:"}]
    flowreport::cells $path
} -returnCodes error -match glob -result {*no cell type report}

test power-1.1 {each corner's total in mW} -body {
    set text [flowreport::section [case flow_finish_power.rpt] "finish report_power"]
    list [flowreport::power_mw $text slow] [flowreport::power_mw $text fast]
} -result {0.324 0.512}

test power-2.1 {a corner without a report fails} -body {
    flowreport::power_mw [case flow_finish_power.rpt] typical
} -returnCodes error -result {no power report for corner typical}

test power-2.2 {a garbled total fails} -body {
    set path [variant flow_finish_power.rpt {"5.12e-04 100.0%" "5.12e-0x 100.0%"}]
    flowreport::power_mw [flowreport::slurp $path] fast
} -returnCodes error -result {power total '5.12e-0x' is no number}

test power-2.3 {a table without its unit fails} -body {
    set path [variant flow_finish_power.rpt {"Power (Watts)" "Power"}]
    flowreport::power_mw [flowreport::slurp $path] slow
} -returnCodes error -result {the power report of corner slow gives no unit}

file delete -force $scratch
cleanupTests
