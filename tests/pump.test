# Tests for the measurements and mismatch draws of benches/pump.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches pump.tcl]

set cells [join {
    ".subckt refbuf in out vdd vss"
    "Nin_p mid in vdd vdd pmos_rvt l=20n nfin=1"
    "Nin_n mid in vss vss nmos_rvt l=20n nfin=1"
    ".ends refbuf"
    ".subckt lpf cp vctrl preset vmid vdd vss"
    "Nsw vctrl preset vmid vss nmos_slvt l=20n nfin=2"
    "R1 cp n1 {16k*rscale}"
    ".ends lpf"
} \n]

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

test icp_from-1.1 {+-10 fC at +-200 ps is 50 uA} -body {
    expr {abs([pump::icp_from 10e-15 -10e-15 200e-12] - 50e-6) < 1e-12}
} -result 1

test icp_from-2.1 {charges in the wrong order mean a pump the wrong way round} -body {
    pump::icp_from -10e-15 10e-15 200e-12
} -returnCodes error -match glob -result {pump current * is not positive*}

test worst_abs-1.1 {unequal values in both orders} -body {
    list [pump::worst_abs {3 -5}] [pump::worst_abs {-5 3}]
} -result {5 5}

test worst_abs-2.1 {empty list} -body {
    pump::worst_abs {}
} -returnCodes error -result {worst_abs of an empty list}

test worst_abs-2.2 {word in the list} -body {
    pump::worst_abs {1 x}
} -returnCodes error -match glob -result {worst_abs: 'x' is not a number}

test device_sigma-1.1 {minimum device keeps the full sigma, 4 fins at 40 nm an eighth of the area} -body {
    list [pump::device_sigma "N1 d g s b nmos_rvt l=20n nfin=1" 0.015] \
        [expr {abs([pump::device_sigma "N1 d g s b nmos_rvt l=40n nfin=4" 0.015] - 0.015 / sqrt(8)) < 1e-12}]
} -result {0.015 1}

test device_sigma-2.1 {no fins} -body {
    pump::device_sigma "N1 d g s b nmos_rvt l=20n" 0.015
} -returnCodes error -match glob -result {no nfin on device line*}

test add_mismatch-1.1 {only devices of the named cells get a draw, and refbuf gets a feedback copy} -body {
    set text [pump::add_mismatch $cells 1101 {refbuf} 0.015]
    list [regexp -all -line {^N.*delvtrand=} $text] [regexp {Nsw [^\n]*delvtrand} $text] \
        [regexp -all -line {^\.subckt refbuf_fb } $text]
} -result {4 0 1}

test add_mismatch-1.2 {a seed repeats its draws and another seed does not} -body {
    list [expr {[pump::add_mismatch $cells 1101 {refbuf} 0.015] eq [pump::add_mismatch $cells 1101 {refbuf} 0.015]}] \
        [expr {[pump::add_mismatch $cells 1101 {refbuf} 0.015] eq [pump::add_mismatch $cells 1102 {refbuf} 0.015]}]
} -result {1 0}

test add_mismatch-2.1 {cells without refbuf} -body {
    pump::add_mismatch ".subckt lpf a b\nR1 a b 1k\n.ends lpf" 1101 {lpf} 0.015
} -returnCodes error -match glob -result {the cells hold no refbuf*}

cleanupTests
