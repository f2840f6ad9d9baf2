# RTL lint: elaborate with slang, map, fail on latches, multiple drivers or undriven outputs
# Run as: yosys -c scripts/lint_rtl.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $sources] == 0} {
    error "lint_rtl: no rtl/*.sv"
}
set build [file join $root build lint-rtl]
file mkdir $build

yosys read_slang {*}$sources --top pucrel_ctrl
yosys hierarchy -check -top pucrel_ctrl
yosys proc
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr

yosys synth -top pucrel_ctrl -flatten
yosys select -assert-none t:\$_DLATCH* t:\$_SR_* t:\$_DLATCHSR_*

# Conflicting drivers, undriven nets and logic loops. read_slang turns an
# incomplete assignment in always_comb into a loop rather than a latch cell,
# so a loop reported here is usually a latch.
yosys check -assert -noinit

# read_slang ties an output that nothing drives to x, which check does not see
set netlist [file join $build pucrel_ctrl.il]
yosys write_rtlil $netlist
set file [open $netlist]
set outputs {}
set undriven {}
while {[gets $file line] >= 0} {
    if {[regexp {^  wire .*\moutput \d+ \\(\S+)$} $line -> name]} {
        lappend outputs $name
    } elseif {[regexp {^  connect \\(\S+)(.*)$} $line -> name signal]
              && [lsearch -exact $outputs $name] >= 0
              && [regexp {\d+'[01]*[xz]} $signal]} {
        lappend undriven $name
    }
}
close $file
if {[llength $outputs] == 0} {
    error "lint_rtl: no output ports found in $netlist"
}
if {[llength $undriven] > 0} {
    error "lint_rtl: outputs not driven: [lsort -unique $undriven]"
}

yosys tee -q -o [file join $build stat.txt] stat
puts "lint_rtl: clean, [llength $outputs] outputs driven"
