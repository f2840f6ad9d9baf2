# flowreport: figures from the reports and logs of an ORFS run (slack per corner, route violations, cells, power)

namespace eval flowreport {}

# Whole text of a file; a missing or empty file is an error
proc flowreport::slurp {path} {
    if {![file isfile $path]} { error "no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} { error "$path is empty" }
    return $text
}

# The body of a section as the ORFS reports write it: a rule of '=', the title line, a rule of '-', then
# everything up to the next rule of '='. A title found twice is an error, because the two could disagree.
proc flowreport::section {text title} {
    set lines [split $text \n]
    set found {}
    for {set i 1} {$i < [llength $lines] - 1} {incr i} {
        if {[string trim [lindex $lines $i]] eq $title
                && [regexp {^=+$} [string trim [lindex $lines [expr {$i - 1}]]]]
                && [regexp {^-+$} [string trim [lindex $lines [expr {$i + 1}]]]]} {
            lappend found [expr {$i + 2}]
        }
    }
    if {[llength $found] == 0} { error "no section '$title'" }
    if {[llength $found] > 1} { error "section '$title' appears [llength $found] times" }
    set body {}
    foreach line [lrange $lines [lindex $found 0] end] {
        if {[regexp {^=+$} [string trim $line]]} { break }
        lappend body $line
    }
    return [join $body \n]
}

# ns per unit of a time unit written as OpenSTA prints it (1ps, 1ns, 10ps)
proc flowreport::unit_ns {unit} {
    if {![regexp {^([0-9.]+)(fs|ps|ns|us)$} $unit -> count prefix]} { error "'$unit' is not a time unit" }
    set scale [dict get {fs 1e-6 ps 1e-3 ns 1.0 us 1e3} $prefix]
    expr {$count * $scale}
}

# Worst slack of a 'report_checks -format slack_only' table, in the report's unit. Every line under the
# header must be a group and a number; a table without a group is an error.
proc flowreport::slack_table {body} {
    set lines [lmap line [split $body \n] {
        if {[string trim $line] eq ""} continue
        string trim $line
    }]
    if {[llength $lines] < 2 || ![regexp {^Group\s+Slack$} [lindex $lines 0]] || ![regexp {^-+$} [lindex $lines 1]]} {
        error "no slack table"
    }
    set worst {}
    foreach line [lrange $lines 2 end] {
        if {![regexp {^(.+?)\s+(\S+)$} $line -> group slack] || ![string is double -strict $slack]
                || [regexp -nocase {nan|inf} $slack]} {
            error "slack table line '$line' is not a group and a slack"
        }
        if {$worst eq {} || $slack < $worst} { set worst $slack }
    }
    if {$worst eq {}} { error "slack table has no group" }
    return $worst
}

# Setup and hold slack of each corner, in ns, from the hook's report 6_corners.rpt:
# a dict {setup_slow ... hold_slow ... setup_fast ... hold_fast ...}, plus core_area_um2
proc flowreport::corners {path corners} {
    set text [slurp $path]
    set body [section $text units]
    if {![regexp -line {^\s*time\s+(\S+)\s*$} $body -> unit]} { error "$path gives no time unit" }
    set scale [unit_ns $unit]

    set figures [dict create]
    foreach corner $corners {
        foreach {check delay} {setup max hold min} {
            set title "corner $corner $check report_checks -path_delay $delay"
            if {[catch {slack_table [section $text $title]} slack]} { error "$path: $title: $slack" }
            dict set figures ${check}_$corner [expr {$slack * $scale}]
        }
    }

    set body [section $text "core area"]
    if {![regexp -line {^core area ([0-9.eE+-]+) um\^2$} [string trim $body] -> area]
            || ![string is double -strict $area] || $area <= 0} {
        error "$path: no core area in '[string trim $body]'"
    }
    dict set figures core_area_um2 $area
    return $figures
}

# Worst of the values under names that start with a prefix (setup_ or hold_)
proc flowreport::worst {figures prefix} {
    set worst {}
    dict for {name value} $figures {
        if {[string match ${prefix}* $name] && ($worst eq {} || $value < $worst)} { set worst $value }
    }
    if {$worst eq {}} { error "no figure $prefix*" }
    return $worst
}

# The stage where flow/run.tcl ended, from its file OUT/stage: cts (stopped on a negative setup slack) or
# finish (routed and reported)
proc flowreport::stage {path} {
    set stage [string trim [slurp $path]]
    if {$stage ni {cts finish}} { error "$path: '$stage' is not a stage where the flow ends" }
    return $stage
}

# Violations left by the detailed router: its last 'Number of violations' line in the route log.
# A log that never reached the end of routing is an error.
proc flowreport::route_violations {path} {
    set text [slurp $path]
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $text]
    if {[llength $counts] == 0} { error "$path: no violation count" }
    if {![regexp {\[INFO DRT-0198\] Complete detail routing\.} $text]} { error "$path: detailed routing did not complete" }
    return [lindex $counts end]
}

# Cell count and area of report_cell_usage in a log: every row but tap and fill cells
proc flowreport::cells {path} {
    set text [slurp $path]
    set start [string last "Cell type report:" $text]
    if {$start < 0} { error "$path: no cell type report" }
    set count 0
    set total {}
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        if {![regexp {^\s+(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$} $line -> kind number area]} { break }
        if {$kind eq "Total"} {
            set total $number
            break
        }
        if {![regexp -nocase {^(tap|fill) cell$} $kind]} { incr count $number }
    }
    if {$total eq {}} { error "$path: the cell type report has no total" }
    if {$count == 0} { error "$path: the cell type report has no logic cells" }
    return $count
}

# Total power of one corner in report_power's table under 'Corner: NAME', in mW
proc flowreport::power_mw {text corner} {
    set start [string first "Corner: $corner\n" $text]
    if {$start < 0} { error "no power report for corner $corner" }
    set watts 0
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        if {[string match "Corner: *" $line]} { break }
        if {[regexp {Power \(Watts\)\s*$} $line]} { set watts 1 }
        if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$} $line -> internal switching leakage total]} {
            if {!$watts} { error "the power report of corner $corner gives no unit" }
            if {![string is double -strict $total] || $total < 0} { error "power total '$total' is no number" }
            return [expr {$total * 1e3}]
        }
    }
    error "the power report of corner $corner has no total line"
}
