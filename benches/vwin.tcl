# vwin: trip points of both window comparators against the specification's 0.25 and 0.75 vdd, nominal
# and over ten fixed-seed threshold draws, then decision delay, kickback and supply current

set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts bench.tcl]
source [file join $scripts window.tcl]
source [file join $scripts mismatch.tcl]

namespace eval vwin {
    variable benches [file dirname [file normalize [info script]]]
    variable decisions 6
    # Draws: delvtrand on every transistor of vwin and bias, sigma 15 mV on a minimum device (one fin,
    # 20 nm) scaled by 1/sqrt(nfin x nf x L / 20 nm), both signs.
    variable seeds {2101 2102 2103 2104 2105 2106 2107 2108 2109 2110}
    variable mismatch_cells {vwin bias}
    variable fractions {lo 0.25 hi 0.75}
    variable overdrive 0.010
    variable small_overdrive 0.002
    variable c3 4e-15

    # At some draws and crossings ngspice's first direct Newton attempt at the bias's operating point
    # meets a singular matrix and gmin stepping then converges. That warning alone is let through; a
    # point that does not converge still fails on its own error lines.
    variable op_warning {^Warning: singular matrix:\s+check node \S+\s*$}
}

# One latched output read as a decision: 1 above 0.8 vdd, 0 below 0.2 vdd, anything else an error
proc vwin::decision {value vdd} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "decision '$value' is not a number"
    }
    if {$value > 0.8 * $vdd} { return 1 }
    if {$value < 0.2 * $vdd} { return 0 }
    error "output at $value V is neither high nor low"
}

# Trip point from levels and the decisions taken at them, in any order (a staircase or a bisection).
# With sense "below" a decision of 1 means the level is under the trip point (vlow), with "above" it
# means the level is over it (vhigh). The trip point is the middle of the narrowest bracket; decisions
# that contradict each other, or that all fall on one side, are errors.
proc vwin::trip {levels decisions sense} {
    if {[llength $levels] != [llength $decisions] || [llength $levels] == 0} {
        error "trip needs as many decisions as levels, got [llength $levels] and [llength $decisions]"
    }
    if {$sense ni {below above}} { error "sense '$sense' is neither below nor above" }
    set under {}
    set over {}
    foreach level $levels decided $decisions {
        if {![string is double -strict $level]} { error "level '$level' is not a number" }
        if {$decided ni {0 1}} { error "decision '$decided' is neither 0 nor 1" }
        if {($sense eq "below") == ($decided == 1)} { lappend under $level } else { lappend over $level }
    }
    if {![llength $under] || ![llength $over]} {
        error "every decision falls on one side: the trip point is outside the levels tried"
    }
    set top [tcl::mathfunc::max {*}$under]
    set bottom [tcl::mathfunc::min {*}$over]
    if {$top >= $bottom} {
        error "decisions contradict each other: $top V reads under the trip point and $bottom V over it"
    }
    return [expr {($top + $bottom) / 2.0}]
}

# Trip point of one comparator from a bisection log: PREFIX_levelK and PREFIX_outK for K = 0 .. count-1
proc vwin::log_trip {log prefix count sense vdd} {
    set levels {}
    set decisions {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [bench::required $log ${prefix}_level$index]
        lappend decisions [decision [bench::required $log ${prefix}_out$index] $vdd]
    }
    return [trip $levels $decisions $sense]
}

# Both outputs of an edge run must follow vctrl across the trip point: vlow and vhigh high on cycle 1,
# low on cycle 2
proc vwin::check_toggle {log vdd} {
    foreach prefix {lo hi} name {vlow vhigh} {
        set decided [list [decision [bench::required $log ${prefix}_out1] $vdd] \
            [decision [bench::required $log ${prefix}_out2] $vdd]]
        if {$decided ne {1 0}} { error "$name reads $decided on cycles 1 and 2, not 1 0" }
    }
}

# Offset of a trip point from its nominal threshold, a fraction of vdd
proc vwin::offset {tripped fraction vdd} {
    return [expr {$tripped - $fraction * $vdd}]
}

# Largest magnitude of a list of offsets
proc vwin::worst {values} {
    if {![llength $values]} { error "worst of an empty list" }
    set largest 0.0
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "offset '$value' is not a number"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# A run deck whose cells are the given netlist instead of signoff's, for the seeds' copies
proc vwin::deck_with {source path netlist {parameters {}}} {
    set saved $::env(SIGNOFF_NETLIST)
    set ::env(SIGNOFF_NETLIST) $netlist
    set failed [catch {bench::deck $source $path $parameters} result options]
    set ::env(SIGNOFF_NETLIST) $saved
    return -options $options $result
}

proc vwin::main {} {
    variable benches
    variable decisions
    variable seeds
    variable mismatch_cells
    variable fractions
    variable overdrive
    variable small_overdrive
    variable c3
    variable op_warning
    set settings [bench::start vwin {HEADER NETLIST DIR VDD CSCALE}]
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    set cpu_start [bench::cpu]

    set handle [open [dict get $settings netlist]]
    set cells [read $handle]
    close $handle

    # thresholds from the bias, then the bisection, for each draw in turn
    set offsets {}
    set report {}
    foreach seed [concat nominal $seeds] {
        set netlist [dict get $settings netlist]
        if {$seed ne "nominal"} {
            set netlist [file join $dir cells_seed$seed.sp]
            if {[catch {mismatch::draw $cells $seed $mismatch_cells} text]} { bench::fail $text }
            set handle [open $netlist w]
            puts $handle $text
            close $handle
        }
        if {[catch {
            set deck [deck_with [file join $benches vwin_bias.sp] [file join $dir bias_$seed.sp] $netlist]
            set log [bench::ngspice $deck [list $op_warning]]
            set thresholds [list vlo_v [bench::required $log vlo_v] vhi_v [bench::required $log vhi_v]]
            if {$seed eq "nominal"} { set nominal $thresholds }

            set deck [deck_with [file join $benches vwin.sp] [file join $dir bisect_$seed.sp] $netlist \
                [concat $thresholds [list c3 $c3]]]
            set log [bench::ngspice $deck]
            set line $seed
            foreach {prefix fraction} $fractions sense {below above} {
                set tripped [log_trip $log $prefix $decisions $sense $vdd]
                if {$seed eq "nominal"} {
                    dict set shifts ${prefix}_shift [expr {$tripped - [dict get $thresholds v${prefix}_v]}]
                }
                set offset [offset $tripped $fraction $vdd]
                lappend offsets $offset
                append line [format " %s_trip_v %.5f %s_offset_mv %+.2f" $prefix $tripped $prefix [expr {$offset * 1e3}]]
            }
        } message]} { bench::fail "seed $seed: $message" }
        lappend report $line
    }
    set offset_max [worst $offsets]

    # Hysteresis: the nominal cell must follow a small step either way about its own trip points. The
    # bisection alone cannot see a decision that depends on the one before.
    if {[catch {
        set deck [bench::deck [file join $benches vwin_edge.sp] [file join $dir toggle.sp] \
            [concat $shifts [list overdrive $small_overdrive c3 $c3]]]
        set log [bench::ngspice $deck [list $op_warning]]
        check_toggle $log $vdd
        set small_delays {}
        foreach name {lo_rise_s lo_fall_s hi_rise_s hi_fall_s} { lappend small_delays [bench::required $log $name] }
    } message]} {
        bench::fail [format "%.0f mV about the nominal trip points: %s" [expr {$small_overdrive * 1e3}] $message]
    }

    # delay, kickback, input capacitance and power, nominal
    if {[catch {
        set deck [bench::deck [file join $benches vwin_edge.sp] [file join $dir edge.sp] \
            [list overdrive $overdrive c3 $c3]]
        set log [bench::ngspice $deck [list $op_warning]]
        check_toggle $log $vdd
        set delays {}
        foreach name {lo_rise_s lo_fall_s hi_rise_s hi_fall_s} { lappend delays [bench::required $log $name] }
        set kicks {}
        foreach name {lo_kick_max lo_kick_min hi_kick_max hi_kick_min} { lappend kicks [bench::required $log $name] }
        set charges {}
        foreach name {lo_q_rise lo_q_fall hi_q_rise hi_q_fall} { lappend charges [bench::required $log $name] }
        set capacitances {}
        foreach prefix {lo hi} sign {1 -1} {
            set total [expr {$sign * [bench::required $log ${prefix}_q_step] / (2.0 * $overdrive)}]
            lappend capacitances [expr {$total - $c3 * [dict get $settings cscale]}]
        }
        set currents {}
        foreach name {lo_isupply hi_isupply} { lappend currents [expr {-[bench::required $log $name]}] }
    } message]} { bench::fail "edge run: $message" }

    set cpu [expr {[bench::cpu] - $cpu_start}]
    set handle [open [file join $dir seeds.txt] w]
    puts $handle [join $report \n]
    close $handle

    bench::figure offset_max_mv %.2f [expr {$offset_max * 1e3}]
    set vlo [dict get $nominal vlo_v]
    set vhi [dict get $nominal vhi_v]
    bench::figure vlo_v %.4f $vlo
    bench::figure vhi_v %.4f $vhi
    bench::figure vlo_error_mv %+.2f [expr {[offset $vlo 0.25 $vdd] * 1e3}]
    bench::figure vhi_error_mv %+.2f [expr {[offset $vhi 0.75 $vdd] * 1e3}]
    bench::figure delay_ps %.1f [expr {[tcl::mathfunc::max {*}$delays] * 1e12}]
    bench::figure delay_near_trip_ps %.1f [expr {[tcl::mathfunc::max {*}$small_delays] * 1e12}]
    bench::figure kick_mv %.3f [expr {[worst $kicks] * 1e3}]
    bench::figure kick_ac %.2f [expr {[worst $charges] * 1e18}]
    bench::figure cin_ff %.3f [expr {[tcl::mathfunc::max {*}$capacitances] * 1e15}]
    bench::figure power_uw %.2f [expr {[tcl::mathfunc::max {*}$currents] * $vdd * 1e6}]
    bench::figure bench_cpu_s %.1f $cpu

    if {$offset_max > $window::offset_allowance} {
        bench::fail [format "worst offset %.2f mV exceeds the window allowance of %.1f mV" \
            [expr {$offset_max * 1e3}] [expr {$window::offset_allowance * 1e3}]]
    }
}

# sourced by a test, only the procedures are defined
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    vwin::main
}
