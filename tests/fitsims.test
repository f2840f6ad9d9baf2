# Tests for the measurements of scripts/fitsims.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts fitsims.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test frequency-1.1 {four periods in 500 ps are 8 GHz} -body {
    near [fitsims::frequency 1.0e-9 1.5e-9 4] 8e9
} -result 1

test frequency-1.2 {a missing or swapped edge is a short plateau} -body {
    list [fitsims::frequency {} 1.5e-9 4] [fitsims::frequency 1.5e-9 1.0e-9 4] [fitsims::frequency 1e-9 {} 4]
} -result {short short short}

test frequency-1.3 {garbled edge time} -body {
    fitsims::frequency 1e-9 abc 4
} -returnCodes error -match glob -result {edge times*}

test delay-1.1 {an fb edge 65 ps after the 13th clock edge} -body {
    near [fitsims::delay [expr {30e-12 + 12 * 125e-12 + 65e-12}] 30e-12 125e-12] 65e-12 1e-6
} -result 1

test delay-1.2 {an output edge before the clock's first edge fails} -body {
    fitsims::delay 10e-12 30e-12 125e-12
} -returnCodes error -match glob -result {delay: the output edge*}

test divides-1.1 {six periods of five input periods divide exactly} -body {
    fitsims::divides 100e-12 [expr {100e-12 + 6 * 5 * 50e-12}] 6 5 50e-12
} -result 1

test divides-1.2 {one input period short in six output periods is a failure} -body {
    fitsims::divides 100e-12 [expr {100e-12 + 6 * 5 * 50e-12 - 50e-12}] 6 5 50e-12
} -result 0

test divides-1.3 {divide by four is not divide by five} -body {
    list [fitsims::divides 0 [expr {6 * 4 * 50e-12}] 6 5 50e-12] [fitsims::divides 0 [expr {6 * 4 * 50e-12}] 6 4 50e-12]
} -result {0 1}

test divides-1.4 {a stopped output fails} -body {
    fitsims::divides 100e-12 {} 6 5 50e-12
} -result 0

test ring_load-1.1 {2 fC on a 87.5 mV step is 22.86 fF, 20 fF of it the bench's} -body {
    near [fitsims::ring_load -2e-15 0.0875 20e-15] [expr {2e-15 / 0.0875 - 20e-15}] 1e-9
} -result 1

test ring_load-1.2 {a charge of the wrong sign fails} -body {
    fitsims::ring_load 2e-15 0.0875 20e-15
} -returnCodes error -match glob -result {ring_load: the step drew less*}

test overlap-1.1 {up from 10 to 70 ps, dn from 15 to 68 ps: both on for 53 ps} -body {
    list [near [fitsims::overlap 10e-12 70e-12 15e-12 68e-12] 53e-12] [near [fitsims::overlap 15e-12 68e-12 10e-12 70e-12] 53e-12]
} -result {1 1}

test overlap-1.2 {pulses that do not meet fail} -body {
    fitsims::overlap 10e-12 20e-12 30e-12 40e-12
} -returnCodes error -match glob -result {overlap: the two pulses do not overlap}

test overlap-1.3 {a pulse that ends before it starts fails} -body {
    fitsims::overlap 70e-12 10e-12 15e-12 68e-12
} -returnCodes error -match glob -result {overlap: a pulse ends*}

set filter [join {
    "R1 cp n1 {16k*rscale}"
    "C1 n1 vss {4.1p*cscale}"
    "C2 cp vss {260f*cscale}"
    "R3 cp vctrl {53k*rscale}"
    "C3 vctrl vss {12f*cscale}"
} \n]

test filter-1.1 {values at the slow corner's scales} -body {
    set values [fitsims::filter_values $filter 1.2 0.8]
    list [near [dict get $values r1] 19.2e3] [near [dict get $values c1] 3.28e-12] [near [dict get $values c2] 208e-15] \
        [near [dict get $values r3] 63.6e3] [near [dict get $values c3] 9.6e-15]
} -result {1 1 1 1 1}

test filter-1.2 {a missing element fails} -body {
    fitsims::filter_values [string map {R3 Rx} $filter] 1 1
} -returnCodes error -match glob -result {the filter has no R3*}

test filter-1.3 {a resistor scaled as a capacitor fails} -body {
    fitsims::filter_values [string map {16k*rscale 16k*cscale} $filter] 1 1
} -returnCodes error -match glob -result {the filter's R1 is scaled by cscale}

test run-1.1 {a purpose other than model or loop fails before any run} -body {
    fitsims::run [file join [temporaryDirectory] fit] probe
} -returnCodes error -result {fitsims::run: purpose 'probe' is neither model nor loop}

cleanupTests
