# Tests for the measurements of benches/pump.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches pump.tcl]
set cases [file join $here cases]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# header, cells and a run folder for the deck tests
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pump_test[pid]]
file mkdir $scratch
set ::env(SIGNOFF_HEADER) [spill [file join $scratch header.spice] "* test header\n.param vdd=1\n"]
set ::env(SIGNOFF_NETLIST) [spill [file join $scratch cells.spice] \
    ".subckt refbuf in out vdd vss\nNin_p mid in vdd vdd pmos_rvt l=20n nfin=1\n.ends refbuf\n"]

test bits-1.1 {code 37 is 100101, icp5 the MSB} -body {
    set bits [pump::bits 37]
    lmap bit {5 4 3 2 1 0} { dict get $bits icp$bit }
} -result {1 0 0 1 0 1}

test bits-2.1 {code 64 does not fit six bits} -body {
    pump::bits 64
} -returnCodes error -result {pump code '64' is not 1 to 63}

test bits-2.2 {code zero leaves the pump off} -body {
    pump::bits 0
} -returnCodes error -result {pump code '0' is not 1 to 63}

test phase_ps-1.1 {0.5 fC at 50 uA is +10 ps} -body {
    expr {abs([pump::phase_ps 0.5e-15 50e-6] - 10.0) < 1e-9}
} -result 1

test phase_ps-1.2 {net charge out of the filter is a negative error} -body {
    expr {[pump::phase_ps -0.5e-15 50e-6] < 0}
} -result 1

test phase_ps-2.1 {garbled charge} -body {
    pump::phase_ps nan 50e-6
} -returnCodes error -match glob -result {phase_ps needs numbers*}

test phase_ps-2.2 {no pump current} -body {
    pump::phase_ps 1e-15 0
} -returnCodes error -match glob -result {phase_ps needs a positive pump current*}

test mismatch_pct-1.1 {51 against 49 uA is +4 %, and swapped -4 %} -body {
    list [format %.3f [pump::mismatch_pct 51e-6 49e-6]] [format %.3f [pump::mismatch_pct 49e-6 51e-6]]
} -result {4.000 -4.000}

test mismatch_pct-2.1 {a down current read with the wrong sign} -body {
    pump::mismatch_pct 50e-6 -50e-6
} -returnCodes error -match glob -result {up 50e-6 A and down -50e-6 A must both be positive}

test mismatch_pct-2.2 {garbled current} -body {
    pump::mismatch_pct 50e-6 x
} -returnCodes error -match glob -result {mismatch_pct needs numbers*}

test worst_abs-1.1 {unequal values in both orders, sign kept} -body {
    list [pump::worst_abs {3 -5}] [pump::worst_abs {-5 3}] [pump::worst_abs {-3 5}]
} -result {-5 -5 5}

test worst_abs-2.1 {empty list} -body {
    pump::worst_abs {}
} -returnCodes error -result {worst_abs of an empty list}

test worst_abs-2.2 {word in the list} -body {
    pump::worst_abs {1 x}
} -returnCodes error -match glob -result {worst_abs: 'x' is not a number}

test charge-1.1 {net charge of the last cycle} -body {
    pump::charge [slurp [file join $cases pump_charge.log]] lo
} -result 2.46899e-16

test charge-2.1 {cycles 100 aC apart have not settled} -body {
    pump::charge [slurp [file join $cases pump_unsettled.log]] lo
} -returnCodes error -match glob -result {lo has not settled*}

test charge-2.2 {failed measure} -body {
    pump::charge [slurp [file join $cases pump_nocharge.log]] lo
} -returnCodes error -result {the log has no number for 'qnet'}

test currents-1.1 {up and down at each point, in that order} -body {
    pump::currents [slurp [file join $cases pump_dc.log]] {20 lo}
} -result {20 {4.735000e-05 4.700000e-05} lo {4.555000e-05 4.555000e-05}}

test currents-2.1 {a point the log does not hold} -body {
    pump::currents [slurp [file join $cases pump_dc.log]] {20 hi}
} -returnCodes error -result {the log has no number for 'iup_hi'}

test op_warnings-1.1 {singular matrix inside a completed gmin stepping passes} -body {
    pump::op_warnings [slurp [file join $cases pump_gmin.log]]
} -result {}

test op_warnings-2.1 {singular matrix after the operating point} -body {
    pump::op_warnings [slurp [file join $cases pump_singular.log]]
} -returnCodes error -match glob -result {ngspice reported 'Warning: singular matrix:  check node xcpump.nx' outside*}

test op_warnings-2.2 {gmin stepping that never completes} -body {
    pump::op_warnings [slurp [file join $cases pump_gmin_open.log]]
} -returnCodes error -result {the log ends inside a stepping that did not complete}

test seeded_deck-1.1 {seeded cells replace signoff's, the feedback side takes refbuf_fb} -body {
    set copy [spill [file join $scratch seeded.sp] "* seeded cells\n"]
    set deck [pump::seeded_deck [file join $here .. benches pump.sp] [file join $scratch run.sp] \
        [dict create fraction 0.3 icp0 1] $copy]
    set text [slurp $deck]
    list [regexp -line "^\\.include [file normalize $copy]$" $text] \
        [regexp -line "^\\.include [file normalize $::env(SIGNOFF_NETLIST)]$" $text] \
        [regexp -line {^Xfbbuf fb_c fb vdrive 0 refbuf_fb$} $text] \
        [regexp -line {^Xrefbuf ref_c ref vdd 0 refbuf$} $text] \
        [regexp -line {^\.param fraction=0\.3$} $text]
} -result {1 0 1 1 1}

test seeded_deck-2.1 {a deck without the feedback buffer} -body {
    set source [spill [file join $scratch nofb.sp] "* no feedback buffer\n.include header.sp\n.include cells.sp\n"]
    pump::seeded_deck $source [file join $scratch run2.sp] {} [file join $scratch seeded.sp]
} -returnCodes error -match glob -result {*has no Xfbbuf line on refbuf}

# A stand-in ngspice on PATH. It prints the charge log when the deck starts the up-source gate at the
# given fraction, else the log of a failed operating point (or of a parse error), and counts its runs.
proc fake_ngspice {converges failure} {
    set folder [file join $::scratch fake]
    file mkdir $folder
    set count [file join $::scratch runs]
    spill $count ""
    spill [file join $folder ngspice] [join [list "#!/bin/sh" \
        "echo run >> '$count'" \
        "if grep -q '^.param pctl_start=$converges\$' \"\$2\"; then cat '[file join $::cases pump_charge.log]'; exit 0; fi" \
        "cat '[file join $::cases $failure]'" "exit 1"] \n]
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

proc runs {} {
    llength [split [string trim [slurp [file join $::scratch runs]]] \n]
}

proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) "$folder:$saved"
    set failed [catch {uplevel 1 $script} result options]
    set ::env(PATH) $saved
    return -options $options $result
}

test simulate-1.1 {an operating point that fails from the first start converges from the second} -body {
    with_path [fake_ngspice 0.45 pump_opfail.log] {
        set log [pump::simulate [file join $here .. benches pump.sp] [file join $scratch sim.sp] {fraction 0.3}]
    }
    list [pump::charge $log lo] [runs]
} -result {2.46899e-16 2}

test simulate-2.1 {every start fails} -body {
    with_path [fake_ngspice 0.99 pump_opfail.log] {
        catch {pump::simulate [file join $here .. benches pump.sp] [file join $scratch sim.sp] {fraction 0.3}} message
    }
    list [string match {ngspice failed on *} $message] [runs]
} -result {1 3}

test simulate-2.2 {a failure that is not the operating point is not tried again} -body {
    with_path [fake_ngspice 0.99 pump_singular.log] {
        catch {pump::simulate [file join $here .. benches pump.sp] [file join $scratch sim.sp] {fraction 0.3}} message
    }
    list [string match {ngspice failed on *} $message] [runs]
} -result {1 1}

test op_failed-1.1 {failed and good operating points} -body {
    list [pump::op_failed [file join $cases pump_opfail.log]] [pump::op_failed [file join $cases pump_charge.log]] \
        [pump::op_failed [file join $cases no_such.log]]
} -result {1 0 0}

file delete -force $scratch
cleanupTests
