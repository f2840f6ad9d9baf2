# Tests for the loop bench's measurements in scripts/loopdeck.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loopdeck.tcl]
source [file join $here .. scripts pumptable.tcl]
source [file join $here .. scripts looprun.tcl]

set cases [file join $here cases]

# Net charge a cycle: the first cycle takes 2.12 fC in, the second only moves charge from C2 and C3 onto C1.
# At 7 ns vctrl carries 20 mV of ripple, which the average over two oscillator periods takes out.
proc charge_signals {name} {
    set wave [measure::read_wrdata [file join $::cases $name]]
    list [dict get $wave time] [dict get $wave v(xpll.xlpf.n1)] [dict get $wave v(xpll.cp)] [dict get $wave v(vctrl)]
}
set capacitors [dict create c1 8e-12 c2 0.5e-12 c3 0.02e-12]
proc fc {values} { lmap value $values {format %.3f [expr {abs($value) < 5e-19 ? 0.0 : $value * 1e15}]} }

test cycle_charges-1.1 {charge in, then charge moved between the capacitors only} -body {
    lassign [charge_signals loop_charges.txt] times n1 cp vctrl
    fc [loopdeck::cycle_charges $times $n1 $cp $vctrl $capacitors {4e-9 8e-9}]
} -result {2.120 0.000}

test cycle_charges-1.2 {C1 and C2 swapped give another charge} -body {
    lassign [charge_signals loop_charges.txt] times n1 cp vctrl
    fc [loopdeck::cycle_charges $times $n1 $cp $vctrl [dict create c1 0.5e-12 c2 8e-12 c3 0.02e-12] {4e-9 8e-9}]
} -result {8.120 -5.991}

test cycle_charges-2.1 {a garbled sample fails} -body {
    lassign [charge_signals loop_charges_garbled.txt] times n1 cp vctrl
    loopdeck::cycle_charges $times $n1 $cp $vctrl $capacitors {4e-9 8e-9}
} -returnCodes error -match glob -result {read_wrdata: *}

test cycle_charges-2.2 {a missing capacitor fails} -body {
    lassign [charge_signals loop_charges.txt] times n1 cp vctrl
    loopdeck::cycle_charges $times $n1 $cp $vctrl [dict create c1 8e-12 c2 0.5e-12] {4e-9 8e-9}
} -returnCodes error -result {cycle_charges: no c3}

test cycle_charges-2.3 {a window past the run fails} -body {
    lassign [charge_signals loop_charges.txt] times n1 cp vctrl
    loopdeck::cycle_charges $times $n1 $cp $vctrl $capacitors {4e-9 10e-9}
} -returnCodes error -match glob -result {average: * is not inside the run}

# Ten cycles as offset (ps), net charge (fC) and feedback count, from a case file
proc cycle_case {name} {
    set handle [open [file join $::cases $name]]
    set offsets {}
    set charges {}
    set counts {}
    foreach line [split [read $handle] \n] {
        if {[string match #* $line] || ![llength $line]} continue
        lassign $line offset charge count
        lappend offsets [expr {$offset * 1e-12}]
        lappend charges [expr {[string is double -strict $charge] ? $charge * 1e-15 : $charge}]
        lappend counts $count
    }
    close $handle
    list $offsets $charges $counts
}

test check_cycles-1.1 {corrections of the right sign on both sides of the settled offset} -body {
    lassign [cycle_case loop_cycles_good.txt] offsets charges counts
    loopdeck::check_cycles $offsets $charges $counts 32 -4e-12
} -result {0 10}

test check_cycles-1.2 {every charge of the wrong sign is an error} -body {
    lassign [cycle_case loop_cycles_swapped.txt] offsets charges counts
    loopdeck::check_cycles $offsets $charges $counts 32 -4e-12
} -result {10 10}

test check_cycles-1.3 {one period of 33 edges is one error, and a divider of 16 miscounts all} -body {
    lassign [cycle_case loop_cycles_count.txt] offsets charges counts
    list [loopdeck::check_cycles $offsets $charges $counts 32 -4e-12] [loopdeck::check_cycles $offsets $charges $counts 16 -4e-12]
} -result {{1 10} {10 10}}

test check_cycles-1.4 {the sign is judged against the settled offset, not against zero} -body {
    # Against a settled offset of 30 ps, the cycles at 20 and 13 ps took charge in while early, and those at
    # 28 and 37 ps fall inside the 10 ps margin.
    lassign [cycle_case loop_cycles_good.txt] offsets charges counts
    loopdeck::check_cycles $offsets $charges $counts 32 30e-12
} -result {2 8}

test check_cycles-1.5 {cycles within the margin of the settled offset are not judged} -body {
    loopdeck::check_cycles {-2e-12 3e-12 -15e-12} {-1e-15 1e-15 -1e-15} {32 32 32} 32 -4e-12
} -result {0 1}

test check_cycles-2.1 {a garbled charge fails} -body {
    lassign [cycle_case loop_cycles_garbled.txt] offsets charges counts
    loopdeck::check_cycles $offsets $charges $counts 32 -4e-12
} -returnCodes error -match glob -result {check_cycles: charges: *}

test check_cycles-2.2 {fewer charges than offsets fail} -body {
    lassign [cycle_case loop_cycles_good.txt] offsets charges counts
    loopdeck::check_cycles $offsets [lrange $charges 1 end] $counts 32 -4e-12
} -returnCodes error -result {check_cycles: 10 offsets, 9 charges and 10 counts}

test check_cycles-2.3 {no cycles fail} -body {
    loopdeck::check_cycles {} {} {} 32 0
} -returnCodes error -result {check_cycles: offsets is empty}

test zero_charge-1.1 {zero charge at -4 ps, 60 uA, in either order} -body {
    lassign [cycle_case loop_cycles_good.txt] offsets charges counts
    set one [loopdeck::zero_charge $offsets $charges]
    set two [loopdeck::zero_charge [lreverse $offsets] [lreverse $charges]]
    lmap zero [list $one $two] {
        format "%.3f %.2f" [expr {[dict get $zero offset] * 1e12}] [expr {[dict get $zero slope] * 1e6}]
    }
} -result {{-4.000 60.00} {-4.000 60.00}}

test zero_charge-1.2 {half the charge halves the current but keeps the offset} -body {
    lassign [cycle_case loop_cycles_good.txt] offsets charges counts
    set zero [loopdeck::zero_charge $offsets [lmap charge $charges {expr {$charge / 2}}]]
    format "%.3f %.2f" [expr {[dict get $zero offset] * 1e12}] [expr {[dict get $zero slope] * 1e6}]
} -result {-4.000 30.00}

test zero_charge-2.1 {charges of the wrong sign fail} -body {
    lassign [cycle_case loop_cycles_swapped.txt] offsets charges counts
    loopdeck::zero_charge $offsets $charges
} -returnCodes error -match glob -result {zero_charge: the net charge falls as the feedback lags*}

test zero_charge-2.2 {offsets bunched within a few ps fail} -body {
    loopdeck::zero_charge {10e-12 10.5e-12 11e-12} {1e-15 1.1e-15 1.2e-15}
} -returnCodes error -result {zero_charge: the offsets span less than 10 ps}

test zero_charge-2.3 {a garbled charge or too few cycles fail} -body {
    list [catch {loopdeck::zero_charge {10e-12 20e-12 30e-12} {1e-15 nan 2e-15}} one] $one \
        [catch {loopdeck::zero_charge {10e-12 20e-12} {1e-15 2e-15}} two] $two
} -match glob -result {1 {zero_charge: charges: *} 1 {zero_charge: 2 cycles, need three}}

test ring_vctrl-1.1 {4.7 GHz/V through 8 GHz at 0.4 V, in either order} -body {
    set volts {0.39 0.40 0.41}
    set frequencies [lmap volt $volts {expr {8e9 + 4.7e9 * ($volt - 0.40) + 2.0e6}}]
    list [format %.6f [loopdeck::ring_vctrl $volts $frequencies 8e9]] \
        [format %.6f [loopdeck::ring_vctrl [lreverse $volts] [lreverse $frequencies] 8e9]]
} -result {0.399574 0.399574}

test ring_vctrl-2.1 {a ring that slows with vctrl fails} -body {
    loopdeck::ring_vctrl {0.39 0.40 0.41} {8.05e9 8.0e9 7.95e9} 8e9
} -returnCodes error -result {ring_vctrl: the ring does not speed up with vctrl}

test ring_vctrl-2.2 {a missing frequency fails} -body {
    list [catch {loopdeck::ring_vctrl {0.39 0.40 0.41} {7.95e9 {} 8.05e9} 8e9} one] $one \
        [catch {loopdeck::ring_vctrl {0.39 0.40} {7.95e9} 8e9} two] $two
} -match glob -result {1 {ring_vctrl: frequencies: *} 1 {ring_vctrl: 2 voltages and 1 frequencies}}

# offsets that hold 300 ps for the given cycles and then 0, for the settling run's first segment
proc step_offsets {held count} {
    lmap index [lsearch -all [lrepeat $count x] x] {expr {$index < $held ? 300e-12 : 0.0}}
}

test first_segment-1.1 {settled after the step and a final window, and never under two windows, plus the margin} -body {
    list [looprun::first_segment [step_offsets 30 250]] [looprun::first_segment [step_offsets 10 250]]
} -result {50 36}

test first_segment-2.1 {a drift that never ends fails} -body {
    looprun::first_segment [lmap index [lsearch -all [lrepeat 120 x] x] {expr {$index * 2e-12}}]
} -returnCodes error -result {the model's offsets do not settle in 120 cycles}

test first_segment-2.2 {a garbled offset fails} -body {
    looprun::first_segment [lreplace [step_offsets 10 60] 3 3 None]
} -returnCodes error -match glob -result {first_segment: offsets: *}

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

# A loop fit's bands 25 and 26, each with its own cubic: 8 GHz lies lock mV above mid-rail in band 25 and
# 140 mV - lock below it in band 26 (Kvco 1.83 GHz/V in both)
proc loop_fit {lock} {
    set u [expr {$lock / 0.7}]
    set bands [dict create 25 [dict create tbase [expr {125e-12 + 20e-12 * $u}] gate {-20e-12 0 0}] \
        26 [dict create tbase [expr {125e-12 - 20e-12 * (0.2 - $u)}] gate {-20e-12 0 0}]]
    dict create oscillator [dict create bands $bands] divider [dict create feedback_delay_s 65e-12] window [dict create vmid 0.35]
}

test bands-1.1 {every band of a whole fit, the measured ones of a loop fit in order} -body {
    list [llength [loopdeck::bands [test_fit]]] [lindex [loopdeck::bands [test_fit]] end] \
        [loopdeck::bands [dict create oscillator [dict create bands [dict create 27 {} 5 {} 26 {}]]]]
} -result {32 31 {5 26 27}}

test law-1.1 {a loop fit's band law has no shielding term, and a band it did not run fails} -body {
    list [dict get [loopdeck::law [loop_fit 0.05] 26] g1] [dict get [loopdeck::law [loop_fit 0.05] 26] s0] \
        [catch {loopdeck::law [loop_fit 0.05] 24} message] $message
} -result {-20e-12 0.0 1 {the fit holds no law for band 24, only for 25 26}}

test preset-2.1 {of a loop fit's two bands, the one whose 8 GHz point lies nearer mid-rail, either way} -body {
    set near25 [loopdeck::preset [loop_fit 0.05] 8e9 0.7]
    set near26 [loopdeck::preset [loop_fit 0.09] 8e9 0.7]
    list [dict get $near25 band] [format %.4f [dict get $near25 vctrl]] [format %.3f [expr {[dict get $near25 kvco] / 1e9}]] \
        [dict get $near26 band] [format %.4f [dict get $near26 vctrl]]
} -result {25 0.4000 1.829 26 0.3000}

test read_fit-1.3 {a loop fit with its bands reads, a fit with neither laws fails} -body {
    set good [makeFile {{"scope": "loop", "oscillator": {"bands": {"26": {"tbase": 1.2e-10, "gate": [0, 0, 0]}}}, "divider": {"feedback_delay_s": 6.5e-11}, "window": {"vmid": 0.35}}} fit_loop.json]
    set bad [makeFile {{"oscillator": {"law": "x"}, "divider": {"feedback_delay_s": 6.5e-11}, "window": {"vmid": 0.35}}} fit_nolaw.json]
    list [loopdeck::bands [loopdeck::read_fit $good]] [catch {loopdeck::read_fit $bad} message] $message
} -match glob -result {26 1 {* has no oscillator.corner or oscillator.bands}}

test preset-2.2 {the tt loop bench's fit: band 26 of 26 and 27, at 0.3987 V, the design rule's code 18 and the table's 23} -body {
    set preset [loopdeck::preset [loopdeck::read_fit [file join $cases fit_loop_tt.json]] 8e9 0.7]
    list [dict get $preset band] [format %.4f [dict get $preset vctrl]] [format %.3f [expr {[dict get $preset kvco] / 1e9}]] \
        [loopdeck::pump_code [expr {[dict get $preset kvco] / 1e9}]] [looprun::table_code [dict get $preset band]]
} -result {26 0.3987 4.603 18 23}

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
