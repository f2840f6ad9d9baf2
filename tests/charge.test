# Tests for the charge reading of the benches: a trapezoid sum over the written points (integ in a control
# block), never .meas integ

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
set cases [file join $here cases]
set benches [file join $here .. benches]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] charge_test[pid]]
file mkdir $scratch
foreach {name text} {header.spice "* test header\n.param vdd=1" cells.spice "* no cells"} {
    set handle [open [file join $scratch $name] w]
    puts $handle $text
    close $handle
}
set ::env(SIGNOFF_HEADER) [file join $scratch header.spice]
set ::env(SIGNOFF_NETLIST) [file join $scratch cells.spice]

# The ringing deck's log for some parameters
proc ring {{parameters {}}} {
    set deck [bench::deck [file join $::cases charge_ring.sp] [file join $::scratch ring.sp] $parameters]
    bench::ngspice $deck
}

# Whether a charge reads within 0.01 % of the expected one
proc close_to {charge expected} {
    expr {abs($charge - $expected) <= 1e-4 * abs($expected)}
}

# Known charge under ringing

test ring-1.1 {a pulse under ringing reads its charge} -body {
    set log [ring]
    list [close_to [bench::required $log q] 0.5e-12] \
        [expr {[bench::required $log ring_max] > 0.01 && [bench::required $log ring_min] < -0.01}]
} -result {1 1}

test ring-1.2 {a negative pulse reads negative} -body {
    close_to [bench::required [ring {amplitude -0.5}] q] -0.5e-12
} -result 1

test ring-1.3 {twice the pulse reads twice the charge} -body {
    close_to [bench::required [ring {amplitude 1.0}] q] 1.0e-12
} -result 1

test ring-1.4 {the window's start is taken off, so the charge before it does not count} -body {
    set log [ring]
    list [close_to [bench::value $log charge_from] -0.2e-12] [close_to [bench::value $log charge_to] 0.3e-12]
} -result {1 1}

test ring-2.1 {a factor of 2 or a swapped sign fails the check} -body {
    set charge [bench::required [ring] q]
    list [close_to [expr {2 * $charge}] 0.5e-12] [close_to [expr {-$charge}] 0.5e-12] [close_to [expr {$charge / 2}] 0.5e-12]
} -result {0 0 0}

test ring-2.2 {Simpson's rules (.meas integ) misread the same ringing, either sign} -body {
    list [close_to [bench::required [ring] q_simpson] 0.5e-12] \
        [close_to [bench::required [ring {amplitude -0.5}] q_simpson] -0.5e-12]
} -result {0 0}

# Missing and garbled readings

test ring-3.1 {a window past the end of the run fails} -body {
    ring {to 3.2n}
} -returnCodes error -match glob -result {ngspice reported 'Error: measure*charge_to*'*}

test ring-3.2 {a garbled window bound fails} -body {
    ring {from bogus}
} -returnCodes error -match glob -result {ngspice failed on *ring.sp*}

test ring-3.3 {a charge printed as nan fails} -body {
    set handle [open [file join $cases charge_nan.log]]
    set log [read $handle]
    close $handle
    bench::required $log q
} -returnCodes error -result {the log has no number for 'q'}

# The benches

test decks-1.1 {no bench deck integrates with .meas integ} -body {
    set found {}
    foreach path [lsort [glob -directory $benches *.sp *.inc *.tcl]] {
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.?meas(ure)?\s+\w+\s+\w+\s+integ(ral)?\s} $line]} {
                lappend found "[file tail $path]: [string trim $line]"
            }
        }
    }
    set found
} -result {}

test decks-1.2 {every deck that reads a charge sums it with integ} -body {
    set missing {}
    foreach name {pump.sp fitosc.sp noise_spur.sp vwin_edge.sp} {
        set handle [open [file join $benches $name]]
        set text [read $handle]
        close $handle
        if {![regexp -nocase {\mlet\s+\w+\s*=\s*integ\(i\(} $text]} { lappend missing $name }
    }
    set missing
} -result {}

file delete -force $scratch
cleanupTests
