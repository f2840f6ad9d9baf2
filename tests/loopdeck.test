# Tests for the cycle checks and pump code of scripts/loopdeck.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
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

test check_cycles-1.1 {late feedback and a rising pump node pass} -body {
    lassign [cycles 100e-12 0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 32 10
} -result 0

test check_cycles-1.2 {late feedback with a falling pump node is a wrong sign every cycle} -body {
    lassign [cycles 100e-12 -0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 32 10
} -result 10

test check_cycles-1.3 {early feedback needs a falling pump node} -body {
    lassign [cycles -100e-12 -0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 32 10
} -result 0

test check_cycles-1.4 {one period of 33 edges is one count error} -body {
    lassign [cycles 100e-12 0.01 3] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 32 10
} -result 1

test check_cycles-1.5 {errors under 20 ps are not judged for sign} -body {
    lassign [cycles 10e-12 -0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref $fb $clk 32 10
} -result 0

test check_cycles-2.1 {too few feedback periods} -body {
    lassign [cycles 100e-12 0.01] times cp ref fb clk
    loopdeck::check_cycles $times $cp $ref [lrange $fb 0 4] $clk 32 10
} -returnCodes error -match glob -result {only * feedback periods to check}

test check_cycles-2.2 {garbled pump node} -body {
    lassign [cycles 100e-12 0.01] times cp ref fb clk
    loopdeck::check_cycles $times [lreplace $cp 3 3 nan] $ref $fb $clk 32 10
} -returnCodes error -match glob -result {value_at: values: *}

test pump_code-1.1 {design Kvco gives the design code} -body {
    loopdeck::pump_code $loopdeck::kvco_design
} -result 8

test pump_code-1.2 {twice the Kvco gives half the current, two thirds gives 1.5 times} -body {
    list [loopdeck::pump_code [expr {$loopdeck::kvco_design * 2}]] [loopdeck::pump_code [expr {$loopdeck::kvco_design / 1.5}]]
} -result {4 12}

test pump_code-1.3 {the code is held to 1 to 15} -body {
    list [loopdeck::pump_code 100.0] [loopdeck::pump_code 0.01]
} -result {1 15}

test pump_code-2.1 {no Kvco} -body {
    loopdeck::pump_code {}
} -returnCodes error -match glob -result {Kvco * is not a positive number}

cleanupTests
