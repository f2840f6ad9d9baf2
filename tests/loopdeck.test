# Tests for the loop bench's measurements in scripts/loopdeck.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loopdeck.tcl]

# Ten 4 ns reference cycles with the feedback offset by lag, an 8 GHz clock, and a pump node that steps by
# step volts 50 ps after each compare. The clock is divided by 32 except in period extra, which gets one more edge.
proc cycles {lag step {extra -1}} {
    set ref {}
    set fb {}
    set clk {}
    for {set k 0} {$k < 12} {incr k} {
        lappend ref [expr {1e-9 + $k * 4e-9}]
        lappend fb [expr {1e-9 + $k * 4e-9 + $lag}]
    }
    for {set k 0} {$k < 12} {incr k} {
        set count [expr {$k == $extra ? 33 : 32}]
        for {set i 0} {$i < $count} {incr i} {
            lappend clk [expr {[lindex $fb $k] + 1e-12 + $i * 4e-9 / $count}]
        }
    }
    set times {0}
    set cp {0.35}
    set level 0.35
    foreach edge $ref {
        set done [expr {$edge + max(0, $lag) + 50e-12}]
        lappend times [expr {$done - 10e-12}] $done
        lappend cp $level [expr {$level + $step}]
        set level [expr {$level + $step}]
    }
    lappend times 60e-9
    lappend cp $level
    list $times $cp $ref $fb $clk
}

test check_cycles-1.1 {late feedback and a rising pump node pass, every cycle judged} -body {
    lassign [cycles 100e-12 0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 32 10
} -result {0 10}

test check_cycles-1.2 {late feedback with a falling pump node is a wrong sign every cycle} -body {
    lassign [cycles 100e-12 -0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 32 10
} -result {10 10}

test check_cycles-1.3 {early feedback needs a falling pump node} -body {
    lassign [cycles -100e-12 -0.01] times cp ref fb clk
    list [loopdeck::check_cycles $times $cp $ref $fb $clk 32 10] [loopdeck::check_cycles $times $cp $ref $fb $clk 32 10]
} -result {{0 10} {0 10}}

test check_cycles-1.4 {early feedback with a rising pump node is a wrong sign} -body {
    lassign [cycles -100e-12 0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 32 10
} -result {10 10}

test check_cycles-1.5 {one period of 33 edges is one count error} -body {
    lassign [cycles 100e-12 0.01 3] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 32 10
} -result {1 10}

test check_cycles-1.6 {a divider of 16 miscounts every period} -body {
    lassign [cycles 100e-12 0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 16 10
} -result {10 10}

test check_cycles-1.7 {errors under 20 ps are counted but not judged for sign} -body {
    lassign [cycles 10e-12 -0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 32 10
} -result {0 0}

test check_cycles-2.1 {too few feedback periods} -body {
    lassign [cycles 100e-12 0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref [lrange $fb 0 4] $clk 32 10
} -returnCodes error -match glob -result {only * feedback periods to check}

test check_cycles-2.2 {garbled pump node} -body {
    lassign [cycles 100e-12 0.01] times cp ref fb clk
    loopdeck::check_cycles $times [lreplace $cp 3 3 nan] $ref $fb $clk 32 10
} -returnCodes error -match glob -result {value_at: values: *}

test check_cycles-2.3 {too few reference edges} -body {
    lassign [cycles 100e-12 0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp [lrange $ref 0 5] $fb $clk 32 10
} -returnCodes error -match glob -result {only 6 reference edges to compare}

# Offsets of a settling run: 40 cycles of 4 ns from 1 ns, the given offsets (ps) first, then final (ps)
# plus a ramp that climbs by ramp ps over the last 16 cycles.
proc settling_case {head final {ramp 0.0} {count 40}} {
    set times {}
    set offsets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {1e-9 + $k * 4e-9}]
        if {$k < [llength $head]} {
            lappend offsets [expr {[lindex $head $k] * 1e-12}]
        } else {
            set share [expr {max(0, $k - ($count - 16)) / 15.0}]
            lappend offsets [expr {($final + $ramp * $share) * 1e-12}]
        }
    }
    list $times $offsets
}

proc ps {dict key} { format %.3f [expr {[dict get $dict $key] * 1e12}] }
proc ns {dict key} { format %.3f [expr {[dict get $dict $key] * 1e9}] }

test settling-1.1 {decay with one overshoot: time, overshoot, final offset} -body {
    lassign [settling_case {300 200 120 60 20 -30 -42 -20 -6 4} 2.0] times offsets
    set figures [loopdeck::settling $times $offsets]
    list [ns $figures settle] [ps $figures overshoot] [ps $figures final] [ps $figures drift] \
        [ps $figures spread] [dict get $figures settled]
} -result {36.000 44.000 2.000 0.000 0.000 1}

test settling-1.2 {the overshoot is the largest excursion past the final offset, in either order} -body {
    lassign [settling_case {300 100 -44 -10 -20} 2.0] times first
    lassign [settling_case {300 100 -20 -10 -44} 2.0] times second
    list [ps [loopdeck::settling $times $first] overshoot] [ps [loopdeck::settling $times $second] overshoot]
} -result {46.000 46.000}

test settling-1.3 {fb early at the start: overshoot counts on the late side only} -body {
    lassign [settling_case {-300 -100 30 -60 10} 0.0] times offsets
    list [ps [loopdeck::settling $times $offsets] overshoot] [ns [loopdeck::settling $times $offsets] settle]
} -result {30.000 20.000}

test settling-1.4 {no overshoot gives zero} -body {
    lassign [settling_case {300 150 60 20} 1.0] times offsets
    ps [loopdeck::settling $times $offsets] overshoot
} -result 0.000

test settling-2.1 {a drift of 1.5 ps over the final window is not settled, 0.5 ps is} -body {
    lassign [settling_case {300 100 20} 2.0 1.5] times drifting
    lassign [settling_case {300 100 20} 2.0 0.5] times steady
    set one [loopdeck::settling $times $drifting]
    set two [loopdeck::settling $times $steady]
    list [ps $one drift] [dict get $one settled] [ps $two drift] [dict get $two settled] [ps $one spread]
} -result {1.500 0 0.500 1 1.500}

test settling-2.2 {settling within 16 cycles of the stop is not settled} -body {
    set head {300 150 80 40 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 8}
    lassign [settling_case $head 0.0] times offsets
    set figures [loopdeck::settling $times $offsets]
    list [dict get $figures settled_index] [dict get $figures settled]
} -result {27 0}

test settling-3.1 {a garbled offset fails} -body {
    lassign [settling_case {300 100 20} 2.0] times offsets
    loopdeck::settling $times [lreplace $offsets 5 5 nan]
} -returnCodes error -match glob -result {settling: offsets: *}

test settling-3.2 {unequal lists fail} -body {
    lassign [settling_case {300 100 20} 2.0] times offsets
    loopdeck::settling $times [lrange $offsets 1 end]
} -returnCodes error -match glob -result {settling: 40 times but 39 offsets}

test settling-3.3 {fewer than two windows of cycles fail} -body {
    lassign [settling_case {300 100 20} 2.0 0.0 20] times offsets
    loopdeck::settling $times $offsets
} -returnCodes error -match glob -result {settling: 20 cycles, need at least 32}

test drift-1.1 {a straight rise of 3 ps over 16 points, and its fall} -body {
    set rise [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$k * 0.2e-12}}]
    list [format %.3f [expr {[loopdeck::drift $rise] * 1e12}]] [format %.3f [expr {[loopdeck::drift [lreverse $rise]] * 1e12}]]
} -result {3.000 -3.000}

test drift-2.1 {one point is no drift} -body {
    loopdeck::drift {1e-12}
} -returnCodes error -result {drift: 1 offset(s), need two}

test pump_code-1.1 {design Kvco gives the design code} -body {
    loopdeck::pump_code $loopdeck::kvco_design
} -result 18

test pump_code-1.2 {twice the Kvco gives half the current, two thirds gives 1.5 times} -body {
    list [loopdeck::pump_code [expr {$loopdeck::kvco_design * 2}]] [loopdeck::pump_code [expr {$loopdeck::kvco_design / 1.5}]]
} -result {9 27}

test pump_code-1.3 {the code is held to 1 to 63} -body {
    list [loopdeck::pump_code 1000.0] [loopdeck::pump_code 0.01]
} -result {1 63}

test pump_code-2.1 {no Kvco} -body {
    loopdeck::pump_code {}
} -returnCodes error -match glob -result {Kvco * is not a positive number}

# A fit with the period 125 ps - 20 ps u in band 16 and 5 ps more a band below it
proc test_fit {} {
    dict create oscillator [dict create corner [dict create tau0 50e-12 tau_unit 5e-12 tau_wire 0.0 \
        gate {-20e-12 0 0} shield {0 0 0}]] divider [dict create feedback_delay_s 65e-12] window [dict create vmid 0.35]
}

test preset-1.1 {8 GHz at mid-rail in band 16, Kvco from the period's slope} -body {
    set preset [loopdeck::preset [test_fit] 8e9 0.7]
    list [dict get $preset band] [format %.4f [dict get $preset vctrl]] [format %.3f [expr {[dict get $preset kvco] / 1e9}]]
} -result {16 0.3500 1.829}

test preset-1.2 {a target no band reaches inside the window} -body {
    loopdeck::preset [test_fit] 40e9 0.7
} -returnCodes error -match glob -result {no band of the fit reaches 40.0 GHz*}

test read_fit-1.1 {a fit without the divider's delay fails} -body {
    set path [makeFile {{"oscillator": {"corner": {}}, "window": {"vmid": 0.35}}} fit_nodelay.json]
    loopdeck::read_fit $path
} -returnCodes error -match glob -result {* has no divider.feedback_delay_s}

test read_fit-1.2 {a file that is no JSON fails} -body {
    loopdeck::read_fit [makeFile {oscillator = 1} fit_garbled.json]
} -returnCodes error -match glob -result {* is no JSON fit*}

test internal_nodes-1.1 {nets inside a cell, ports and rails left out} -body {
    set text ".subckt cell a b vdd vss\nN1 x a vdd vdd pmos_rvt l=20n nfin=1\n+ \nN2 x a vss vss nmos_rvt l=20n nfin=1\nR1 x y 1k\nC1 y vss 1f\n.ends cell\n"
    loopdeck::internal_nodes $text cell
} -result {x y}

test internal_nodes-2.1 {a cell that is not there} -body {
    loopdeck::internal_nodes ".subckt other a vdd vss\n.ends other\n" cell
} -returnCodes error -result {the netlist has no subcircuit cell}

test internal_nodes-2.2 {an element the reader does not know} -body {
    loopdeck::internal_nodes ".subckt cell a vdd vss\nQ1 a b c npn\n.ends cell\n" cell
} -returnCodes error -match glob -result {cell: cannot read the line *}

test state_ics-1.1 {the pll's nets go under xpll, its ports stay at the top, set nets are skipped} -body {
    loopdeck::state_ics [dict create vctrl 0.4 cp 0.41 xcpump.rep 0.39 vlow 0.0] {xpll.xcpump.rep}
} -result {.ic v(vctrl)=0.400000 v(xpll.cp)=0.410000 v(vlow)=0.000000}

test state_values-1.1 {a state value that ngspice did not print fails} -body {
    loopdeck::state_values "state0 = 4.0e-01\n" {vctrl cp}
} -returnCodes error -result {the log has no number for 'state1'}

cleanupTests
