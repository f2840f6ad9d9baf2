# Tests for the readers and verdicts of scripts/crossings.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings.tcl]
set cases [file join $here cases]

proc case {name} {
    crossings::slurp [file join $::cases $name]
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set rows [crossings::rows [case crossings_limits.toml]]

# a case folder as signoff and the runner leave it
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossings_test[pid]]
set crossings::out $scratch
proc lay {bench case {runs 1}} {
    set base [crossings::folder $bench $case]
    spill $base.run "command {signoff sim}\nexit 1\ncpu_s 150.2\nstarted {2026-12-21 03:14}\ncommit 0123456789abcdef\nchanged {}\n"
    spill $base.log [case crossings_signoff_good.log]
    spill [file join $base spec table.md] [case crossings_table.md]
    for {set index 0} {$index < $runs} {incr index} {
        spill [file join $base spec $bench point$index command.log] [case crossings_osc.log]
    }
}

test command-1.1 {the prescaler keeps its doubled wire load at the slow and cold crossing} -body {
    set line [crossings::command prescaler ss-cold]
    list [lrange $line 0 5] [lsearch -all -inline -glob $line *=*] [lrange $line end-3 end]
} -result {{signoff sim signoff/pucrel.toml prescaler --corner ss} {vdd=0.665 temp=0 rscale=1.2 cscale=1.2 cwire=0.3e-15} {-j 1 --out build/crossings/prescaler-ss-cold}}

test command-1.2 {fast and hot at low supply, single wire load} -body {
    lsearch -all -inline -glob [crossings::command osc ff-hot-low] *=*
} -result {vdd=0.665 temp=105 rscale=0.8 cscale=0.8 cwire=0.15e-15}

test command-1.3 {passives against transistors go the opposite ways} -body {
    list [lsearch -all -inline -glob [crossings::command divider ff-rc-high] *scale=*] \
        [lsearch -all -inline -glob [crossings::command divider ss-rc-low] *scale=*]
} -result {{rscale=1.2 cscale=1.2} {rscale=0.8 cscale=0.8}}

test command-2.1 {an unknown case} -body {
    crossings::command osc tt-warm
} -returnCodes error -result {no case 'tt-warm'}

test figures-1.1 {every printed figure} -body {
    set found [crossings::figures [case crossings_osc.log]]
    list [dict get $found f_min_ghz] [dict get $found bench_cpu_s] [dict size $found]
} -result {5.2133 140.9 7}

test figures-1.2 {the bench's failure line is no figure} -body {
    dict keys [crossings::figures [case crossings_vwin.log]]
} -result {offset_max_mv vlo_v vhi_v bench_cpu_s}

test figures-2.1 {nan} -body {
    crossings::figures [case crossings_osc_nan.log]
} -returnCodes error -result {figure f_min_ghz reads 'nan'}

test figures-2.2 {a figure printed twice} -body {
    crossings::figures [case crossings_osc_twice.log]
} -returnCodes error -result {figure f_min_ghz is printed twice}

test rows-1.1 {names, figures and words from the limits} -body {
    list [dict keys $rows] [dict get $rows range_high figure] [dict get $rows spe_mismatch about]
} -result {{range_low range_high band_overlap divider_power spe_mismatch} osc.f_max_ghz {worst static phase error over ten fixed-seed threshold draws}}

test rows-2.1 {a row without a name} -body {
    crossings::rows [case crossings_limits_noname.toml]
} -returnCodes error -result {a [[spec]] row has no name}

test rows-2.2 {no rows} -body {
    crossings::rows [case empty.txt]
} -returnCodes error -result {no [[spec]] rows}

test table-1.1 {met, missed, not measured and stretch} -body {
    set table [crossings::table [case crossings_table.md]]
    lmap about [dict keys $table] { dict get $table $about verdict }
} -result {missed met {not measured} met}

test table-1.2 {limit, worst and where of a missed row} -body {
    set row [dict get [crossings::table [case crossings_table.md]] "lowest frequency reached, slowest band, transistors"]
    list [dict get $row limit] [dict get $row worst] [dict get $row where]
} -result {{at most 5} 5.2133 {ff cscale=1.2 cwire=1.5e-16 rscale=1.2 temp=0.0 vdd=0.735}}

test table-2.1 {an unknown status} -body {
    crossings::table [case crossings_table_status.md]
} -returnCodes error -match glob -result {*has the status 'passed'}

test table-2.2 {a short line} -body {
    crossings::table [case crossings_table_short.md]
} -returnCodes error -match glob -result {*has 5 cells, not 8}

test table-2.3 {another header} -body {
    crossings::table [case crossings_table_header.md]
} -returnCodes error -result {the table does not start with signoff's header}

test table-2.4 {empty} -body {
    crossings::table [case empty.txt]
} -returnCodes error -result {the table does not start with signoff's header}

test verdicts-1.1 {only the rows of the bench} -body {
    set found [crossings::verdicts osc $rows [crossings::table [case crossings_table.md]]]
    lmap name [dict keys $found] { list $name [dict get $found $name verdict] }
} -result {{range_low missed} {range_high met} {band_overlap {not measured}}}

test verdicts-2.1 {a row the table lacks} -body {
    crossings::verdicts pump $rows [crossings::table [case crossings_table.md]]
} -returnCodes error -result {signoff's table has no row spe_mismatch}

test verdicts-2.2 {two rows with the same words} -body {
    set text [case crossings_table.md]
    append text "| lowest frequency reached, slowest band, transistors | at most 5 | 1.2 | GHz | ss | 1.2 | 1.2 | met on the schematic |\n"
    crossings::verdicts osc $rows [crossings::table $text]
} -returnCodes error -result {signoff's table holds the words of row range_low twice}

test allowance-1.1 {an offset inside and one outside the allowance} -body {
    list [crossings::allowance 17.9 20] [crossings::allowance 23.41 20] [crossings::allowance 20.0 20]
} -result {within over within}

test allowance-1.2 {offset and allowance the other way round} -body {
    crossings::allowance 20 17.9
} -result over

test allowance-2.1 {a missing offset} -body {
    crossings::allowance {} 20
} -returnCodes error -match glob -result {offset and allowance must be numbers*}

test allowance-2.2 {a signed offset} -body {
    crossings::allowance -23.4 20
} -returnCodes error -result {offset -23.4 mV is a magnitude and cannot be negative}

test fault-1.1 {a run that printed figures} -body {
    crossings::fault osc [case crossings_signoff_good.log]
} -result {}

test fault-1.2 {a run that failed} -body {
    crossings::fault vwin [case crossings_signoff_fault.log]
} -match glob -result {the command of bench vwin exited with 1*}

test fault-1.3 {no summary of the bench} -body {
    crossings::fault vwin [case crossings_signoff_good.log]
} -result {signoff printed no summary of the run}

test collect-1.1 {a case that ran} -body {
    lay osc ss-cold
    set result [crossings::collect osc ss-cold $rows]
    list [dict get $result state] [dict get $result figures f_min_ghz] [dict get $result rows range_low verdict] \
        [dict exists $result failure]
} -result {ran 5.2133 missed 0}

test collect-1.2 {a case not run yet} -body {
    dict get [crossings::collect osc ff-hot-low $rows] state
} -result missing

test collect-2.1 {two run folders for one case} -body {
    lay osc ss-rc-low 2
    set result [crossings::collect osc ss-rc-low $rows]
    list [dict get $result state] [dict get $result why]
} -match glob -result {broken {2 run folders in *}}

test collect-2.2 {a run folder without the bench's output} -body {
    lay osc ff-rc-high
    file delete [file join [crossings::folder osc ff-rc-high] spec osc point0 command.log]
    dict get [crossings::collect osc ff-rc-high $rows] why
} -match glob -result {no command.log; signoff: Not a sign-off*}

test collect-2.3 {a table without a row that the bench feeds} -body {
    lay pump ss-cold
    set result [crossings::collect pump ss-cold $rows]
    list [dict get $result state] [dict get $result why] [dict get $result figures f_min_ghz]
} -result {broken {signoff's table has no row spe_mismatch} 5.2133}

test collect-2.4 {no table} -body {
    lay vwin ss-cold
    file delete [file join [crossings::folder vwin ss-cold] spec table.md]
    dict get [crossings::collect vwin ss-cold $rows] why
} -match glob -result {no spec/table.md; signoff: Not a sign-off*}

test markdown-1.1 {every case has a line, missed rows and cases not run included} -body {
    lay osc ss-cold
    file delete -force [crossings::folder osc ff-rc-high] [crossings::folder osc ff-rc-high].run
    file delete -force [crossings::folder osc ss-rc-low] [crossings::folder osc ss-rc-low].run
    set results [dict create]
    foreach bench [dict keys $crossings::blocks] {
        foreach case [dict keys $crossings::cases] {
            dict set results $bench $case [crossings::collect $bench $case $rows]
        }
    }
    set text [crossings::markdown $results $rows 20]
    list [regexp {(?n)^\| ss-cold \| 5\.2133 \| 10\.6781 \| 33\.76 \| 9\.1603 \| 7\.6848 \| missed \| met \| not measured \| 140\.9 \| 150\.2 \|$} $text] \
        [regexp -all {(?n)^\| ff-hot-low \| not run} $text] \
        [regexp {Limits: range_low at most 5 GHz, range_high at least 8 GHz, band_overlap at least 20 %\.} $text]
} -result {1 6 1}

test uses-1.1 {a bench's own deck and script, not another's} -body {
    set globs {benches/osc.* scripts/bench.tcl circuits/ring.sp}
    lmap path {benches/osc.sp benches/oscx.tcl benches/divider.sp scripts/bench.tcl scripts/benchx.tcl circuits/ring.sp} {
        crossings::uses $globs $path
    }
} -result {1 0 0 1 0 1}

file delete -force $scratch
cleanupTests
