# Tests for scripts/bench.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
set cases [file join $here cases]

# Helpers

# A scratch folder with a header of vdd = 1 V and an empty cell netlist, named in the environment
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bench_test[pid]]
file mkdir $scratch
set header [file join $scratch header.spice]
set cells [file join $scratch cells.spice]
set handle [open $header w]
puts $handle "* test header\n.param vdd=1"
close $handle
set handle [open $cells w]
puts $handle "* no cells"
close $handle
set ::env(SIGNOFF_HEADER) $header
set ::env(SIGNOFF_NETLIST) $cells

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The lines of a file that start with a word
proc lines {path word} {
    lmap line [split [slurp $path] \n] {
        if {![string match "$word*" $line]} continue
        set line
    }
}

# A stand-in ngspice on PATH that prints a log and exits 0, as ngspice does after some aborts
proc fake_ngspice {log} {
    set folder [file join $::scratch fake]
    file mkdir $folder
    spill [file join $folder ngspice] "#!/bin/sh\ncat '$log'\nexit 0\n"
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

set has_ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint ngspice $has_ngspice

# deck

test deck-1.1 {include lines point at the header and the netlist, parameters replaced} -body {
    set run [bench::deck [file join $cases bench_divider.sp] [file join $scratch run divider.sp] {rtop 1k rbottom 3k}]
    list [lines $run .include] [lines $run .param]
} -result [list [list ".include $header" ".include $cells"] {{.param rtop=1k} {.param rbottom=3k}}]

test deck-1.2 {defaults stay where no parameter is given, the source is untouched} -body {
    set run [bench::deck [file join $cases bench_divider.sp] [file join $scratch run divider.sp]]
    list [lines $run .param] [lines [file join $cases bench_divider.sp] .include]
} -result {{{.param rtop=3k} {.param rbottom=1k}} {{.include header.sp} {.include cells.sp}}}

test deck-1.3 {a relative include is made absolute from the source deck's folder} -body {
    set source [spill [file join $scratch src parent.sp] \
        "* parent\n.include header.sp\n.include cells.sp\n.include ../circuits/ring.sp\n.param band=3\n.end\n"]
    lines [bench::deck $source [file join $scratch run parent.sp] {band 7}] .include
} -result [list ".include $header" ".include $cells" ".include [file join $scratch src .. circuits ring.sp]"]

test deck-1.4 {ampersand and backslash in a value and a path go in as they stand} -setup {
    set saved $::env(SIGNOFF_NETLIST)
    set ::env(SIGNOFF_NETLIST) [file join $scratch a&b cells.spice]
} -body {
    set run [bench::deck [file join $cases bench_divider.sp] [file join $scratch run divider.sp] {rtop {{2k&\1}}}]
    list [lindex [lines $run .include] 1] [lindex [lines $run .param] 0]
} -cleanup {
    set ::env(SIGNOFF_NETLIST) $saved
} -result [list ".include [file join $scratch a&b cells.spice]" {.param rtop={2k&\1}}]

test deck-2.1 {a misspelt parameter fails} -body {
    bench::deck [file join $cases bench_divider.sp] [file join $scratch run divider.sp] {rtpo 1k}
} -returnCodes error -match glob -result {*bench_divider.sp declares no parameter 'rtpo'}

test deck-2.2 {a deck without the header include fails} -body {
    set source [spill [file join $scratch src noheader.sp] "* no header\n.include cells.sp\n.param band=3\n.end\n"]
    bench::deck $source [file join $scratch run noheader.sp]
} -returnCodes error -match glob -result {*noheader.sp has no '.include header.sp' line}

test deck-2.3 {a deck without the cells include fails} -body {
    set source [spill [file join $scratch src nocells.sp] "* no cells\n.include header.sp\n.include cellsXsp\n.end\n"]
    bench::deck $source [file join $scratch run nocells.sp]
} -returnCodes error -match glob -result {*nocells.sp has no '.include cells.sp' line}

test deck-2.4 {a parameter declared twice fails} -body {
    set source [spill [file join $scratch src twice.sp] \
        "* twice\n.include header.sp\n.include cells.sp\n.param band=3\n.param band=4\n.end\n"]
    bench::deck $source [file join $scratch run twice.sp] {band 5}
} -returnCodes error -match glob -result {*twice.sp declares parameter 'band' 2 times}

test deck-2.5 {a value of two words fails} -body {
    bench::deck [file join $cases bench_divider.sp] [file join $scratch run divider.sp] {rtop {1k 2k}}
} -returnCodes error -result {parameter 'rtop' gets '1k 2k', not one word}

test deck-2.6 {an unset header variable fails} -setup {
    set saved $::env(SIGNOFF_HEADER)
    unset ::env(SIGNOFF_HEADER)
} -body {
    bench::deck [file join $cases bench_divider.sp] [file join $scratch run divider.sp]
} -cleanup {
    set ::env(SIGNOFF_HEADER) $saved
} -returnCodes error -result {SIGNOFF_HEADER is not set}

# value and required

set values [slurp [file join $cases bench_values.log]]

test value-1.1 {a number, with and without a window after it} -body {
    list [bench::value $values vout] [bench::value $values period]
} -result {2.500000e-01 1.25000e-10}

test value-2.1 {missing, nan, inf, garbled and failed values are empty} -body {
    lmap name {absent nanvalue infvalue garbled failed} {bench::value $values $name}
} -result {{} {} {} {} {}}

test value-2.2 {a name is not matched inside a longer one} -body {
    bench::value "xvout = 1.0\n" vout
} -result {}

test required-1.1 {a number comes back} -body {
    bench::required $values period
} -result 1.25000e-10

test required-2.1 {missing value} -body {
    bench::required $values absent
} -returnCodes error -result {the log has no number for 'absent'}

test required-2.2 {nan value} -body {
    bench::required $values nanvalue
} -returnCodes error -result {the log has no number for 'nanvalue'}

test required-2.3 {garbled value} -body {
    bench::required $values garbled
} -returnCodes error -result {the log has no number for 'garbled'}

# ngspice

test ngspice-1.1 {a resistor divider runs and its measure is read} -constraints ngspice -body {
    set run [bench::deck [file join $cases bench_divider.sp] [file join $scratch run divider.sp] {rtop 3k rbottom 1k}]
    set log [bench::ngspice $run]
    list [format %.4f [bench::required $log vout]] [file exists [file join $scratch run divider.log]]
} -result {0.2500 1}

test ngspice-1.2 {a parameter moves the result, so the deck is the one that ran} -constraints ngspice -body {
    set run [bench::deck [file join $cases bench_divider.sp] [file join $scratch run divider.sp] {rtop 1k rbottom 3k}]
    format %.4f [bench::required [bench::ngspice $run] vout]
} -result 0.7500

test ngspice-1.3 {an expected failed measure is allowed, the other values stand} -constraints ngspice -body {
    set run [bench::deck [file join $cases bench_measure.sp] [file join $scratch run measure.sp]]
    set log [bench::ngspice $run {{^Error: measure .*}}]
    list [bench::value $log tedge] [format %.4f [bench::required $log iload]]
} -result {{} -0.0010}

test ngspice-2.1 {a failed measure not allowed is an error} -constraints ngspice -body {
    bench::ngspice [bench::deck [file join $cases bench_measure.sp] [file join $scratch run measure.sp]]
} -returnCodes error -match glob -result {ngspice reported 'Error: measure*tedge*' in *measure.log}

test ngspice-2.2 {a deck with an error fails} -constraints ngspice -body {
    bench::ngspice [bench::deck [file join $cases bench_error.sp] [file join $scratch run error.sp]]
} -returnCodes error -match regexp -result {^(ngspice failed on .*error\.sp|ngspice reported '.*' in .*error\.log)}

test ngspice-2.3 {timestep too small fails though ngspice exits 0} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [fake_ngspice [file join $cases bench_timestep.log]]:$saved
} -body {
    bench::ngspice [bench::deck [file join $cases bench_divider.sp] [file join $scratch run fake.sp]]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {ngspice reported 'doAnalyses: TRAN:  Timestep too small*' in *fake.log}

test ngspice-2.4 {an error line fails though ngspice exits 0} -setup {
    set saved $::env(PATH)
    set log [spill [file join $scratch error.log] "Circuit: * test\nError: unknown subckt: xmissing vdd out 0 nosuch_cell\nvout = 0.25\n"]
    set ::env(PATH) [fake_ngspice $log]:$saved
} -body {
    bench::ngspice [bench::deck [file join $cases bench_divider.sp] [file join $scratch run fake.sp]]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {ngspice reported 'Error: unknown subckt*' in *fake.log}

test ngspice-1.4 {a singular matrix at the operating point, cured by gmin stepping, passes} -setup {
    set saved $::env(PATH)
    set log [spill [file join $scratch gmin.log] \
        "Warning: singular matrix:  check node n.xring.xstage3.ng#di\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nvout = 0.25\n"]
    set ::env(PATH) [fake_ngspice $log]:$saved
} -body {
    bench::required [bench::ngspice [bench::deck [file join $cases bench_divider.sp] [file join $scratch run fake.sp]]] vout
} -cleanup {
    set ::env(PATH) $saved
} -result 0.25

test ngspice-2.5 {a missing deck fails} -constraints ngspice -body {
    bench::ngspice [file join $scratch run absent.sp]
} -returnCodes error -match glob -result {*}

# cpu

test cpu-1.1 {child CPU time is a number that does not fall} -body {
    set before [bench::cpu]
    exec sh -c {i=0; while [ $i -lt 20000 ]; do i=$((i+1)); done}
    set after [bench::cpu]
    list [string is double -strict $before] [expr {$after >= $before && $before >= 0}]
} -result {1 1}

test cpu-1.2 {a busy child adds its CPU time} -body {
    set before [bench::cpu]
    exec [info nameofexecutable] << {set x 0; for {set i 0} {$i < 3000000} {incr i} {incr x}}
    set after [bench::cpu]
    list [expr {$before >= 0}] [expr {$after - $before > 0.05}]
} -result {1 1}

file delete -force $scratch
cleanupTests
