# Tests for the seeded threshold draws of scripts/mismatch.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts mismatch.tcl]

set handle [open [file join $here cases mismatch_cells.sp]]
set cells [read $handle]
close $handle

# delvtrand values of the devices of a text, in order
proc draws {text} {
    set values {}
    foreach {- value} [regexp -all -inline -line {delvtrand=(\S+)$} $text] { lappend values $value }
    return $values
}

# a cell of many identical devices, for the spread of the draws
proc many {count device} {
    set lines [list ".subckt many a vss"]
    for {set index 0} {$index < $count} {incr index} { lappend lines "N$index d$index a vss vss $device" }
    lappend lines ".ends many"
    join $lines \n
}

proc spread {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    list $mean [expr {sqrt($squares / ([llength $values] - 1))}]
}

test sigma-1.1 {a minimum device keeps 15 mV} -body {
    mismatch::sigma "N1 d g s b nmos_rvt l=20n nfin=1"
} -result 0.015

test sigma-1.2 {four fins at 40 nm have an eighth of the variance} -body {
    expr {abs([mismatch::sigma "N1 d g s b nmos_rvt l=40n nfin=4"] - 0.015 / sqrt(8)) < 1e-12}
} -result 1

test sigma-1.3 {fingers count like fins, and a length in metres reads the same} -body {
    list [expr {abs([mismatch::sigma "N1 d g s b nmos_rvt l=20n nfin=2 nf=2"] - 0.0075) < 1e-12}] \
        [expr {abs([mismatch::sigma "N1 d g s b nmos_rvt l=2e-08 nfin=1"] - 0.015) < 1e-12}] \
        [expr {abs([mismatch::sigma "N1 d g s b nmos_rvt l=0.04u nfin=1"] - 0.015 / sqrt(2)) < 1e-12}]
} -result {1 1 1}

test sigma-1.4 {another minimum sigma scales with it} -body {
    mismatch::sigma "N1 d g s b nmos_rvt l=20n nfin=1" 0.03
} -result 0.03

test sigma-2.1 {no fins} -body {
    mismatch::sigma "N1 d g s b nmos_rvt l=20n"
} -returnCodes error -match glob -result {no whole nfin on device line*}

test sigma-2.2 {fractional fins} -body {
    mismatch::sigma "N1 d g s b nmos_rvt l=20n nfin=1.5"
} -returnCodes error -match glob -result {no whole nfin on device line*}

test sigma-2.3 {length given as a parameter} -body {
    mismatch::sigma "N1 d g s b nmos_rvt l={lg} nfin=1"
} -returnCodes error -match glob -result {length '{lg}' unreadable*}

test sigma-2.4 {no length} -body {
    mismatch::sigma "N1 d g s b nmos_rvt nfin=1"
} -returnCodes error -match glob -result {no length on device line*}

test sigma-2.5 {a second draw on one device} -body {
    mismatch::sigma "N1 d g s b nmos_rvt l=20n nfin=1 delvtrand=0.01"
} -returnCodes error -match glob -result {device already has a delvtrand*}

test number-1.1 {suffixes and exponents} -body {
    list [mismatch::number 20n] [mismatch::number 1.5meg] [mismatch::number 2e-08] [mismatch::number 3K]
} -result {2e-8 1500000.0 2e-8 3000.0}

test number-2.1 {a word} -body {
    mismatch::number 20nm
} -returnCodes error -result {'20nm' is not a number}

test draw-1.1 {every transistor of the named cells gets one draw, and nothing else does} -body {
    set text [mismatch::draw $cells 7 {inv pair}]
    list [llength [draws $text]] [regexp {Nk [^\n]*delvtrand} $text] [regexp {Rload[^\n]*delvtrand} $text] \
        [regexp {Cw_out[^\n]*delvtrand} $text]
} -result {4 0 0 0}

test draw-1.2 {the first draw is the Box-Muller value of the seeded generator times the device sigma} -body {
    set value [lindex [draws [mismatch::draw $cells 7 {inv}]] 0]
    expr {srand(7)}
    set u1 [expr {rand()}]
    set u2 [expr {rand()}]
    set expected [expr {0.015 * sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
    expr {abs($value - $expected) < 1e-5 * abs($expected)}
} -result 1

test draw-1.3 {a seed repeats its text and another seed does not} -body {
    list [expr {[mismatch::draw $cells 1101 {inv pair}] eq [mismatch::draw $cells 1101 {inv pair}]}] \
        [expr {[mismatch::draw $cells 1101 {inv pair}] eq [mismatch::draw $cells 1102 {inv pair}]}]
} -result {1 0}

test draw-1.4 {cell names match whatever their case} -body {
    llength [draws [mismatch::draw $cells 3 {INV}]]
} -result 2

test draw-1.5 {minimum devices spread by 15 mV about zero, with both signs} -body {
    set values [draws [mismatch::draw [many 4000 "nmos_rvt l=20n nfin=1"] 11 {many}]]
    lassign [spread $values] mean sigma
    set negative [llength [lsearch -all -regexp $values {^-}]]
    list [expr {abs($mean) < 0.001}] [expr {abs($sigma - 0.015) < 0.001}] [expr {$negative > 1800 && $negative < 2200}]
} -result {1 1 1}

test draw-1.6 {four fins at 40 nm spread by 15 mV over the square root of eight} -body {
    set values [draws [mismatch::draw [many 4000 "nmos_rvt l=40n nfin=4"] 12 {many}]]
    lassign [spread $values] mean sigma
    expr {abs($sigma - 0.015 / sqrt(8)) < 0.0004}
} -result 1

test draw-2.1 {a subcircuit the text does not hold} -body {
    mismatch::draw $cells 1 {inv vwin}
} -returnCodes error -result {no subcircuit 'vwin' in the netlist}

test draw-2.2 {an unparsable device in a named cell} -body {
    mismatch::draw ".subckt bad a b\nN1 a b b b nmos_rvt l=20n\n.ends bad" 1 {bad}
} -returnCodes error -match glob -result {no whole nfin on device line*}

test draw-2.3 {a seed that is no integer} -body {
    mismatch::draw $cells x {inv}
} -returnCodes error -result {seed 'x' is not an integer}

test apply-1.1 {apply continues the generator, so a copy drawn after the cells gets draws of its own} -body {
    set text [mismatch::draw $cells 5 {inv}]
    set copy [mismatch::apply [mismatch::copy $cells inv inv_fb] {inv_fb}]
    expr {[draws $text] ne [draws $copy]}
} -result 1

test copy-1.1 {a copy carries the new name on both ends and no draws} -body {
    set copy [mismatch::copy $cells pair pair_fb]
    list [lindex [split $copy \n] 0] [lindex [split $copy \n] end] [llength [draws $copy]]
} -result {{.subckt pair_fb a b t vss} {.ends pair_fb} 0}

test copy-2.1 {a copy of a subcircuit the text does not hold} -body {
    mismatch::copy $cells vwin vwin_fb
} -returnCodes error -result {no subcircuit 'vwin' in the netlist}

cleanupTests
