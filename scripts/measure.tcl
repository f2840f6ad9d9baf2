# Waveform measurements on ngspice wrdata files for the benches

package require Tcl 8.6
package provide pucrel::measure 1.0

namespace eval measure {}

# Checks

# Accept plain decimal numbers only. Tcl itself would also take nan, inf, hex and octal.
proc measure::number {text} {
    if {[string is double -strict $text] && ![regexp {[^-+.0-9eE]} $text]
            && [scan $text %g value] == 1 && abs($value) <= 1.7976931348623157e308} {
        return $value
    }
    error "\"$text\" is not a finite number"
}

proc measure::check_numbers {caller name values} {
    if {![llength $values]} {
        error "$caller: $name is empty"
    }
    foreach value $values {
        if {[catch {number $value} message]} {
            error "$caller: $name: $message"
        }
    }
}

proc measure::check_increasing {caller name values} {
    check_numbers $caller $name $values
    set previous {}
    foreach value $values {
        if {$previous ne {} && !($value > $previous)} {
            error "$caller: $name not strictly increasing ($previous then $value)"
        }
        set previous $value
    }
}

proc measure::check_window {caller t_from t_to} {
    check_numbers $caller window [list $t_from $t_to]
    if {!($t_from < $t_to)} {
        error "$caller: empty window \[$t_from, $t_to\]"
    }
}

proc measure::inside {values t_from t_to} {
    lmap value $values {
        if {$value < $t_from || $value > $t_to} continue
        set value
    }
}

# Reading

proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        error "read_wrdata: $path: no such file"
    }
    set channel [open $path r]
    try {
        set number 0
        set rows 0
        set previous {}
        while {[gets $channel line] >= 0} {
            incr number
            set fields [regexp -all -inline {\S+} $line]

            # header
            if {$number == 1} {
                set names $fields
                if {![llength $names]} {
                    error "read_wrdata: $path:1: header line has no vector names"
                }
                foreach name $names {
                    if {[string is double -strict $name]} {
                        error "read_wrdata: $path:1: header holds the number $name (was wr_vecnames set?)"
                    }
                }
                if {[llength [lsort -unique $names]] != [llength $names]} {
                    error "read_wrdata: $path:1: repeated vector name in header"
                }
                continue
            }

            # data row
            if {![llength $fields]} {
                continue
            }
            if {[llength $fields] != [llength $names]} {
                error "read_wrdata: $path:$number: [llength $fields] fields, expected [llength $names]"
            }
            set column 0
            foreach field $fields {
                if {[catch {number $field} value]} {
                    error "read_wrdata: $path:$number: $value"
                }
                lappend data($column) $value
                incr column
            }
            set time [lindex $data(0) end]
            if {$previous ne {} && !($time > $previous)} {
                error "read_wrdata: $path:$number: time $time does not follow $previous"
            }
            set previous $time
            incr rows
        }
    } finally {
        close $channel
    }

    if {$number == 0} {
        error "read_wrdata: $path: file is empty"
    }
    if {$rows == 0} {
        error "read_wrdata: $path: no data rows after the header"
    }
    set result [dict create]
    set column 0
    foreach name $names {
        dict set result $name $data($column)
        incr column
    }
    return $result
}

# Edges

# A sample exactly at the level is passed through, so it gives one crossing, and a
# touch that returns to the same side gives none. Rise and fall always alternate.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "crossings: edge must be rise or fall, not \"$edge\""
    }
    if {[llength $times] != [llength $values]} {
        error "crossings: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "crossings: need at least two samples"
    }
    check_increasing crossings times $times
    check_numbers crossings values $values
    check_numbers crossings level [list $level]
    set wanted [expr {$edge eq "rise" ? 1 : -1}]

    set result {}
    set from 0
    set pending 0
    foreach time $times value $values {
        # first sample after the last one off the level
        if {$pending} {
            set next_time $time
            set next_value $value
            set pending 0
        }
        set side [expr {$value > $level ? 1 : ($value < $level ? -1 : 0)}]
        if {$side == 0} {
            continue
        }
        if {$side == $wanted && $from == -$side} {
            set fraction [expr {($level - $start_value) / double($next_value - $start_value)}]
            lappend result [expr {$start_time + $fraction * ($next_time - $start_time)}]
        }
        set from $side
        set start_time $time
        set start_value $value
        set pending 1
    }
    return $result
}

proc measure::frequency {edges t_from t_to} {
    check_increasing frequency edges $edges
    check_window frequency $t_from $t_to
    set edges [inside $edges $t_from $t_to]
    if {[llength $edges] < 2} {
        error "frequency: [llength $edges] edge(s) in \[$t_from, $t_to\], need two"
    }
    expr {([llength $edges] - 1) / double([lindex $edges end] - [lindex $edges 0])}
}

proc measure::ppm_error {f f_target} {
    check_numbers ppm_error frequency [list $f $f_target]
    if {!($f_target > 0)} {
        error "ppm_error: target frequency $f_target is not positive"
    }
    expr {($f - $f_target) / double($f_target) * 1e6}
}

proc measure::phase_offsets {ref_edges fb_edges t_from t_to} {
    check_increasing phase_offsets ref_edges $ref_edges
    check_increasing phase_offsets fb_edges $fb_edges
    check_window phase_offsets $t_from $t_to
    if {[llength $ref_edges] < 2} {
        error "phase_offsets: need two ref edges for the reference period"
    }

    # median reference period
    set periods {}
    foreach earlier [lrange $ref_edges 0 end-1] later [lrange $ref_edges 1 end] {
        lappend periods [expr {$later - $earlier}]
    }
    set periods [lsort -real $periods]
    set middle [expr {[llength $periods] / 2}]
    if {[llength $periods] % 2} {
        set period [lindex $periods $middle]
    } else {
        set period [expr {([lindex $periods $middle-1] + [lindex $periods $middle]) / 2.0}]
    }

    set refs [inside $ref_edges $t_from $t_to]
    if {![llength $refs]} {
        error "phase_offsets: no ref edge in \[$t_from, $t_to\]"
    }

    # nearest fb edge
    set last [expr {[llength $fb_edges] - 1}]
    set index 0
    set offsets {}
    foreach ref $refs {
        while {$index < $last && [lindex $fb_edges $index+1] <= $ref} {
            incr index
        }
        set offset [expr {[lindex $fb_edges $index] - $ref}]
        if {$index < $last} {
            set later [expr {[lindex $fb_edges $index+1] - $ref}]
            if {abs($later) < abs($offset)} {
                set offset $later
            }
        }
        if {abs($offset) >= $period / 2.0} {
            error "phase_offsets: no fb edge within half a period ($period) of the ref edge at $ref"
        }
        lappend offsets $offset
    }
    return $offsets
}

# Statistics

proc measure::mean {values} {
    check_numbers mean values $values
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# On equal magnitudes the positive value wins, so the order of the list does not matter.
proc measure::max_abs {values} {
    check_numbers max_abs values $values
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst) || (abs($value) == abs($worst) && $value > $worst)} {
            set worst $value
        }
    }
    return $worst
}

proc measure::settling_time {times errors tolerance} {
    check_increasing settling_time times $times
    check_numbers settling_time errors $errors
    if {[llength $times] != [llength $errors]} {
        error "settling_time: [llength $times] times but [llength $errors] errors"
    }
    check_numbers settling_time tolerance [list $tolerance]
    if {!($tolerance > 0)} {
        error "settling_time: tolerance $tolerance is not positive"
    }

    # last sample outside the tolerance
    set index [expr {[llength $errors] - 1}]
    while {$index >= 0 && abs([lindex $errors $index]) <= $tolerance} {
        incr index -1
    }
    if {$index == [llength $errors] - 1} {
        error "settling_time: error [lindex $errors end] at the end is outside $tolerance"
    }
    lindex $times $index+1
}

# Sampled signals

proc measure::check_signal {caller times values} {
    check_increasing $caller times $times
    check_numbers $caller values $values
    if {[llength $times] != [llength $values]} {
        error "$caller: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "$caller: fewer than two samples"
    }
}

# Linear interpolation at one time inside the run
proc measure::value_at {times values t} {
    check_signal value_at $times $values
    check_numbers value_at time [list $t]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "value_at: $t is outside the run"
    }
    set index 1
    while {[lindex $times $index] < $t} {
        incr index
    }
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# Time average between two times by the trapezoid rule, for samples at uneven steps
proc measure::average {times values t_from t_to} {
    check_signal average $times $values
    check_window average $t_from $t_to
    if {$t_from < [lindex $times 0] || $t_to > [lindex $times end]} {
        error "average: \[$t_from, $t_to\] is not inside the run"
    }
    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 > $t_from && $t0 < $t_to} {
            set a [expr {max($t0, $t_from)}]
            set b [expr {min($t1, $t_to)}]
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set va [expr {$v0 + $slope * ($a - $t0)}]
            set vb [expr {$v0 + $slope * ($b - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    expr {$area / ($t_to - $t_from)}
}

# Dividers

proc measure::counts_between {fast_edges slow_edges} {
    check_increasing counts_between fast_edges $fast_edges
    check_increasing counts_between slow_edges $slow_edges
    if {[llength $slow_edges] < 2} {
        error "counts_between: need two slow edges"
    }

    set index 0
    set total [llength $fast_edges]
    while {$index < $total && [lindex $fast_edges $index] < [lindex $slow_edges 0]} {
        incr index
    }
    set counts {}
    foreach stop [lrange $slow_edges 1 end] {
        set count 0
        while {$index < $total && [lindex $fast_edges $index] < $stop} {
            incr count
            incr index
        }
        lappend counts $count
    }
    return $counts
}

# Delay through a chain of divider stages from the first edge of each stage after one common time.
# Each stage's step is shorter than the period of its own output (spans, in input periods), so it is
# the edge time difference modulo that period.
proc measure::chain_delay {times spans input_period} {
    check_numbers chain_delay times $times
    check_numbers chain_delay spans $spans
    check_numbers chain_delay input_period [list $input_period]
    if {[llength $spans] != [llength $times] - 1} {
        error "chain_delay: [llength $spans] spans for [llength $times] edges"
    }
    if {!($input_period > 0)} {
        error "chain_delay: input period $input_period is not positive"
    }
    set delay 0.0
    foreach from [lrange $times 0 end-1] to [lrange $times 1 end] span $spans {
        set wrap [expr {$span * $input_period}]
        if {!($wrap > 0)} {
            error "chain_delay: span $span is not positive"
        }
        set step [expr {fmod($to - $from, $wrap)}]
        if {$step < 0} {
            set step [expr {$step + $wrap}]
        }
        set delay [expr {$delay + $step}]
    }
    return $delay
}
