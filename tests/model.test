# Tests for the pump spread step of benches/model.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]
set cases [file join $here cases]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test seeds-1.1 {the pump bench's seeds and cells, so the draws are the same} -body {
    list $model::seeds $model::mismatch_cells
} -result {{1101 1102 1103 1104 1105 1106 1107 1108 1109 1110} {refbuf pfd cpump bias}}

test rows-1.1 {one CSV row a point, up before down, fraction of vdd} -body {
    model::current_rows 1101 10 [slurp [file join $cases pump_dc.log]] {20 50}
} -result {{1101 10 0.20 4.735000e-05 4.700000e-05} {1101 10 0.50 4.785000e-05 4.810000e-05}}

test rows-2.1 {a point missing from the log fails} -body {
    model::current_rows nominal 10 [slurp [file join $cases pump_dc.log]] {20 80}
} -returnCodes error -result {the log has no number for 'iup_80'}

test rows-2.2 {a garbled current fails} -body {
    model::current_rows nominal 10 [slurp [file join $cases pump_dc_garbled.log]] {20 50}
} -returnCodes error -result {the log has no number for 'idn_50'}

test rows-2.3 {an empty log fails} -body {
    model::current_rows nominal 10 {} {20}
} -returnCodes error -result {the log has no number for 'iup_20'}

cleanupTests
