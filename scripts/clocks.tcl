# clocks: periods, phases, duty cycle and droop latency of the output stage's clock from ngspice wrdata

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval clocks {
    # Every time comparison allows 1 ps. Edge times are interpolated between time points at most
    # 2.5 ps apart on edges of 10 to 20 ps, which is good to a small part of a ps, and 1 ps is under
    # 1 % of the shortest programmed period (125 ps), so it cannot pass a runt.
    variable tolerance 1e-12

    # the contract's shortest phase, as a share of the rule's period
    variable phase_share 0.45

    # a control level is read only when it is clearly on one side
    variable low_fraction 0.3
    variable high_fraction 0.7
}

# Reading

# Rising and falling crossings at vdd/2 of one column, as {rises falls}
proc clocks::edges {wave name vdd} {
    if {![dict exists $wave $name]} { error "edges: the waveform has no column $name" }
    if {![dict exists $wave time]} { error "edges: the waveform has no time column" }
    measure::check_numbers edges vdd [list $vdd]
    if {!($vdd > 0)} { error "edges: vdd $vdd is not positive" }
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set level [expr {$vdd / 2.0}]
    list [measure::crossings $times $values $level rise] [measure::crossings $times $values $level fall]
}

# Logic level of a control column at one time
# Mean 10 to 90 % rise and fall times of one column over the edges whose vdd/2 crossing is in a window,
# as {rise fall}
proc clocks::slews {wave name vdd t_from t_to} {
    measure::check_window slews $t_from $t_to
    lassign [edges $wave $name $vdd] mid_rises mid_falls
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set result {}
    foreach edge {rise fall} mids [list $mid_rises $mid_falls] first 0.1 last 0.9 {
        if {$edge eq "fall"} { lassign {0.9 0.1} first last }
        set starts [measure::crossings $times $values [expr {$first * $vdd}] $edge]
        set ends [measure::crossings $times $values [expr {$last * $vdd}] $edge]
        set spans {}
        foreach mid [measure::inside $mids $t_from $t_to] {
            set before [lindex [lmap start $starts { if {$start > $mid} continue; set start }] end]
            set after [lindex [lmap end $ends { if {$end < $mid} continue; set end }] 0]
            if {$before eq {} || $after eq {}} { error "slews: the $edge at $mid does not cross 10 and 90 %" }
            lappend spans [expr {$after - $before}]
        }
        if {![llength $spans]} { error "slews: no $edge of $name in \[$t_from, $t_to\]" }
        lappend result [measure::mean $spans]
    }
    return $result
}

proc clocks::level {wave name time vdd} {
    variable low_fraction
    variable high_fraction
    if {![dict exists $wave $name]} { error "level: the waveform has no column $name" }
    set value [measure::value_at [dict get $wave time] [dict get $wave $name] $time]
    if {$value > $high_fraction * $vdd} { return 1 }
    if {$value < $low_fraction * $vdd} { return 0 }
    error "level: $name is [format %.3f $value] V at [format %.4g $time] s, neither low nor high"
}

# Programmed ratio from div2, div1, div0 and droop levels: the base ratio doubled once if div2 or droop
proc clocks::ratio {div2 div1 div0 droop} {
    foreach bit [list $div2 $div1 $div0 $droop] {
        if {$bit ni {0 1}} { error "ratio: level '$bit' is not 0 or 1" }
    }
    expr {(1 << (2 * $div1 + $div0)) * (($div2 || $droop) ? 2 : 1)}
}

# Phases and periods

# Every whole period (rise to rise), high phase (rise to fall) and low phase (fall to rise) between the
# edges, as a list of {kind start end}, ordered by end time
proc clocks::items {rises falls} {
    foreach {name edges} [list rises $rises falls $falls] {
        if {[llength $edges]} { measure::check_increasing items $name $edges }
    }
    set result {}
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        lappend result [list period $earlier $later]
    }
    set all {}
    foreach time $rises { lappend all [list $time rise] }
    foreach time $falls { lappend all [list $time fall] }
    set all [lsort -real -index 0 $all]
    foreach earlier [lrange $all 0 end-1] later [lrange $all 1 end] {
        lassign $earlier start from
        lassign $later end to
        if {$from eq $to} { error "items: two ${from}s in a row at $start and $end" }
        lappend result [list [expr {$from eq "rise" ? "high" : "low"}] $start $end]
    }
    lsort -real -index 2 $result
}

# Judges each item against the rule of the segment holding its end: a period at least the rule's period
# and a phase at least 45 % of it, both less the tolerance. A runt ends after the switch that makes it,
# so the segment of its end holds the right rule. Rules are {t_from t_to period} with t_to excluded;
# items ending outside every rule are not judged. Returns the judged items as
# {kind start end length rule_period limit broken}.
proc clocks::judge {items rules} {
    variable tolerance
    variable phase_share
    foreach rule $rules {
        if {[llength $rule] != 3} { error "judge: rule '$rule' is not {t_from t_to period}" }
        measure::check_numbers judge rule $rule
        lassign $rule from to period
        measure::check_window judge $from $to
        if {!($period > 0)} { error "judge: rule period $period is not positive" }
    }
    set result {}
    foreach item $items {
        lassign $item kind start end
        if {$kind ni {period high low}} { error "judge: unknown item kind '$kind'" }
        measure::check_numbers judge item [list $start $end]
        set period {}
        foreach rule $rules {
            lassign $rule from to rule_period
            if {$end >= $from && $end < $to} {
                set period $rule_period
                break
            }
        }
        if {$period eq {}} { continue }
        set length [expr {$end - $start}]
        set share [expr {$kind eq "period" ? 1.0 : $phase_share}]
        set limit [expr {$share * $period - $tolerance}]
        lappend result [list $kind $start $end $length $period $limit [expr {$length < $limit}]]
    }
    return $result
}

proc clocks::broken {judged} {
    lmap item $judged {
        if {![lindex $item 6]} continue
        set item
    }
}

# The judged item of the given kinds with the least length over its rule's period; on a tie the earlier
# one, so the order of the list does not matter. Empty when none is of those kinds.
proc clocks::worst {judged kinds} {
    set best {}
    foreach item $judged {
        lassign $item kind start end length period
        if {$kind ni $kinds} { continue }
        set share [expr {$length / $period}]
        if {$best eq {} || $share < $best_share || ($share == $best_share && $end < [lindex $best 2])} {
            set best $item
            set best_share $share
        }
    }
    return $best
}

# Whole periods (rise to rise) inside [t_from, t_to] that differ from the programmed period by more than
# the tolerance, as a dict: count (whole periods found) and off (list of {start length})
proc clocks::settled {rises t_from t_to period} {
    variable tolerance
    measure::check_window settled $t_from $t_to
    measure::check_numbers settled period [list $period]
    if {!($period > 0)} { error "settled: period $period is not positive" }
    set inside {}
    if {[llength $rises]} {
        measure::check_increasing settled rises $rises
        set inside [measure::inside $rises $t_from $t_to]
    }
    set off {}
    set count 0
    foreach earlier [lrange $inside 0 end-1] later [lrange $inside 1 end] {
        incr count
        set length [expr {$later - $earlier}]
        if {abs($length - $period) > $tolerance} { lappend off [list $earlier $length] }
    }
    dict create count $count off $off
}

# Duty cycle over the whole periods whose rises lie in [t_from, t_to], as a fraction
proc clocks::duty {rises falls t_from t_to} {
    measure::check_window duty $t_from $t_to
    measure::check_increasing duty rises $rises
    measure::check_increasing duty falls $falls
    set inside [measure::inside $rises $t_from $t_to]
    if {[llength $inside] < 2} {
        error "duty: [llength $inside] rising edge(s) in \[$t_from, $t_to\], need two"
    }
    set high 0.0
    foreach earlier [lrange $inside 0 end-1] later [lrange $inside 1 end] {
        set between [measure::inside $falls $earlier $later]
        if {[llength $between] != 1} {
            error "duty: [llength $between] falling edges in the period from $earlier to $later"
        }
        set high [expr {$high + [lindex $between 0] - $earlier}]
    }
    expr {$high / ([lindex $inside end] - [lindex $inside 0])}
}

# Droop latency: from droop's rising crossing to the start of the first stretched period, the rise
# before the first late one. A rise is late when it comes more than the tolerance after the rise
# before it plus the programmed period. A stretched period may start before droop (droop came in
# it), so the caller takes the latency as zero there. Returns {start late}.
proc clocks::droop_latency {rises t_droop period} {
    variable tolerance
    measure::check_numbers droop_latency droop [list $t_droop $period]
    if {!($period > 0)} { error "droop_latency: period $period is not positive" }
    measure::check_increasing droop_latency rises $rises
    set previous {}
    foreach rise $rises {
        if {$previous ne {} && $rise > $t_droop && $rise - $previous > $period + $tolerance} {
            set due [expr {$previous + $period}]
            if {$due < $t_droop} {
                error "droop_latency: the output was already late before droop (rise at $previous, next at $rise)"
            }
            return [list $previous $rise]
        }
        set previous $rise
    }
    error "droop_latency: no late rise after droop at $t_droop"
}
