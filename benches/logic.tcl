# logic: RTL lint, the closed-loop cases at the tt, ss and ff fits with the output stage's, and the reset test

set root [pwd]
source [file join $root scripts bench.tcl]

set settings [bench::start logic {DIR}]
set dir [dict get $settings dir]

foreach tool {make yosys iverilog vvp python3} {
    if {[auto_execok $tool] eq {}} { bench::fail "$tool is not on the PATH" }
}

set failures 0
set failed {}

# A make target that is not there is a broken bench, not a failed check.
proc make_target {target log} {
    set status [catch {exec make -s $target >& $log} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp {No rule to make target} $text]} { bench::fail "the Makefile has no target $target" }
    return [list $status $text]
}

# lint
lassign [make_target lint-rtl [file join $dir lint.log]] status text
if {$status} {
    incr failures
    lappend failed lint-rtl
    puts "lint-rtl failed: [string range [string trim $text] end-300 end]"
}

# closed-loop cases, one build for the three fits
set result [file join $dir cases.json]
set log [file join $dir cases.log]
if {[catch {exec python3 tb/run_cases.py --suite logic --fit tt --fit ss --fit ff --out $result >& $log}]} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    bench::fail "the cases did not run to the end: [string range [string trim $text] end-400 end]"
}
set handle [open $log]
set text [read $handle]
close $handle
if {[catch {bench::required $text failed_checks} checks]} { bench::fail "cases: $checks" }
if {![string is integer -strict $checks] || $checks < 0} { bench::fail "cases: failed_checks is '$checks'" }
if {![regexp -line {^failed_cases =(.*)$} $text -> names]} { bench::fail "cases: no failed_cases line in $log" }
if {$checks > 0 && [llength $names] == 0} { bench::fail "cases: $checks failed checks but no failed case" }
incr failures $checks
lappend failed {*}$names
foreach line [split $text \n] {
    if {[string match "FAIL *" $line]} { puts $line }
}

# Output stage: the worst excess with gate or safe on, and in a loss of lock. A case without a number prints
# none, which counts as a failure and leaves the figure out, so that its row fails as well.
set output {}
foreach name {out_overspeed_pct loss_excursion_pct} {
    set value [bench::value $text $name]
    if {$value eq {}} {
        incr failures
        lappend failed $name
        puts "$name: no number in $log"
        continue
    }
    dict set output $name $value
    if {[regexp -line "^[string map {_pct {}} $name]_case: (.*)$" $text -> case]} { puts "$name case: $case" }
}

# reset test; its target exits non-zero when an output is unknown, so the printed count decides
lassign [make_target reset-test [file join $dir reset.log]] status text
set unknowns [bench::value $text reset_unknowns]
if {$unknowns eq {}} { bench::fail "the reset test printed no reset_unknowns (exit $status)" }

puts "failed: $failed"
bench::figure failures %d $failures
bench::figure reset_unknowns %d $unknowns
dict for {name value} $output {
    bench::figure $name %.3f $value
}
bench::figure bench_cpu_s %.1f [bench::cpu]
