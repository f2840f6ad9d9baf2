# output: outdiv and clkmux behind obuf, every switch around its synchroniser's edge, duty cycle, droop latency and power

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts clocks.tcl]

# synchronisers' sampling edges
# outdiv samples the logic's levels on this edge of in; clkmux samples sel and en on these edges of pll
# and of ref (circuits/outdiv.sp and circuits/clkmux.sp state them at the top).
set in_edge rise
set pll_edge fall
set ref_edge fall

set settings [bench::start output]
set dir [file normalize [dict get $settings dir]]
set vdd [dict get $settings vdd]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
set load_deck [file join [pwd] benches output_load.sp]
set div_deck [file join [pwd] benches output_div.sp]
set mux_deck [file join [pwd] benches output_mux.sp]
set demo_deck [file join [pwd] benches output.sp]

# clocks and steps
# Trap places its own points on every edge, so the largest step bounds the flat parts and the first
# point after each control edge. clkmux needs 2.5 ps: at 5 ps a period through bypass on came out
# 1.5 ps short, past the 1 ps tolerance, where 2.5 ps lands within 0.2 ps of a 1.25 ps run. outdiv's
# decks run at 5 ps (doc/output.md compares them with 2.5 ps). ngspice sometimes stops with a time step
# too small on obuf's first stage, whose edges are fast into the stage's light load; a run that breaks
# is repeated at the next step of its list.
set fin 8e9
set fref 250e6
set t_in [expr {1.0 / $fin}]
set t_ref [expr {1.0 / $fref}]
set steps {2.5e-12 1.25e-12 1e-12}
set div_steps {5e-12 2.5e-12 1.25e-12}
if {[info exists ::env(PUCREL_OUTPUT_DIV_STEP)] && $::env(PUCREL_OUTPUT_DIV_STEP) ne ""} {
    set div_steps [list $::env(PUCREL_OUTPUT_DIV_STEP) 1.25e-12 1e-12]
}
set tedge 20e-12
set slots 32

# phases
# By default each switch runs with its control crossing 3 ps before and 3 ps after the sampling edge.
# PUCREL_OUTPUT_PHASES=8 runs it instead at eight phases drawn uniformly over one period of the
# synchroniser's clock, from a fixed seed.
set bracket 3e-12
set seed 20261221
set phase_count {}
if {[info exists ::env(PUCREL_OUTPUT_PHASES)] && $::env(PUCREL_OUTPUT_PHASES) ne ""} {
    set phase_count $::env(PUCREL_OUTPUT_PHASES)
    if {$phase_count ne "8"} { bench::fail "PUCREL_OUTPUT_PHASES is '$phase_count'; only 8 is known" }
}

# timing allowances
# Start-up from uic, then the time a switch may take before the new clock runs, which covers the
# synchroniser (outdiv's three flops, clkmux's two) and a wait for a low phase of the slower clock.
# After it the run holds 1.1 new periods, so the last whole period before the next switch is new.
set settle 1.2e-9
set sync_allowance [expr {5 * $t_in}]
set ref_lead 0.6e-9
set settled_periods 1.1

# switches
# outdiv and clkmux take their switches in decks of their own. The ratio and droop switches run in
# outdiv's deck (obuf, outdiv and clkmux's input as a capacitance) and are judged at outdiv's out (pll).
# The gate and bypass switches run in clkmux's deck, whose pll is an ideal clock with outdiv's measured
# edges at divide by 1, and are judged at clkmux's out. clkmux is a fifth of the stage's devices, and
# neither block's switches depend on the other's state, so the stage need not be simulated whole.
# An entry is the switch's name, the synchroniser that takes it (in for outdiv, pll or ref for clkmux)
# and the levels it sets; a droop arriving during a ratio change adds the delay in input periods and
# the levels of its second step. Droop is set and cleared at each base ratio on the way, so the ratio
# changes lead into the droop cases.
set initial [dict create div2 0 div1 0 div0 0 droop 0 sel 0 en 1]
set mux_program {
    {"gate off" pll {en 0}}
    {"gate on" pll {en 1}}
    {"bypass on" pll {sel 1}}
    {"bypass off" ref {sel 0}}
}
set div_program {
    {"div 1 to 2" in {div0 1}}
    {"droop set at div 2" in {droop 1}}
    {"droop clear at div 2" in {droop 0}}
    {"div 2 to 1" in {div0 0}}
    {"droop set at div 1" in {droop 1}}
    {"droop clear at div 1" in {droop 0}}
    {"div 1 to 8" in {div1 1 div0 1}}
    {"droop set at div 8" in {droop 1}}
    {"droop clear at div 8" in {droop 0}}
    {"div 8 to 16" in {div2 1}}
    {"div 16 to 8" in {div2 0}}
    {"div 8 to 4" in {div0 0}}
    {"droop set at div 4" in {droop 1}}
    {"droop clear at div 4" in {droop 0}}
    {"div 4 to 2" in {div1 0 div0 1}}
    {"droop during div 2 to 4" in {div1 1 div0 0} 2 {droop 1}}
    {"droop clear after div 2 to 4" in {droop 0}}
    {"div 4 to 2" in {div1 0 div0 1}}
    {"div 2 to 4" in {div1 1 div0 0}}
    {"div 4 to 8" in {div0 1}}
    {"div 8 to 1" in {div1 0 div0 0}}
}

# The datasheet's picture at tt: clkmux's out through a ratio change, a droop and bypass on, the stage
# whole. Droop stays set, so bypass on can take the reference's second fall. At divide by 4 the pll side
# lets go after two pll falls, later than the reference fall `ref_lead` after sel, so the ref side takes
# the next two falls and out follows the reference about 10.6 ns after sel. The run stops once out has
# followed one whole reference period. Its outdiv switches are judged at pll like the others. At out the
# run has no rule of its own, because the ratio changes reach out too, and clkmux's deck judges bypass on.
set demo_program {
    {"div 1 to 2" in {div0 1}}
    {"droop set at div 2" in {droop 1}}
    {"bypass on" pll {sel 1}}
}
set demo_tail [expr {$ref_lead + 3.25 * $t_ref}]

# Programmed period at clkmux's out (0 while gated off) or at outdiv's out
proc programmed {levels {node out}} {
    global t_in t_ref
    if {$node eq "out" && ![dict get $levels en]} { return 0 }
    if {$node eq "out" && [dict get $levels sel]} { return $t_ref }
    expr {[ratio_of $levels] * $t_in}
}

proc ratio_of {levels} {
    clocks::ratio {*}[lmap name {div2 div1 div0 droop} { dict get $levels $name }]
}

# Time a switch may take before the new clock runs. A hand-over to ref is placed so that a ref edge
# comes `ref_lead` after the pll side has been told, and takes two more ref edges and a low half; one
# back from ref takes two ref edges and then the pll side's flops. A doubling holds the output low over
# the next rising edge, so its stretched period may last three old periods.
proc allowance {old new} {
    global sync_allowance ref_lead t_ref
    if {$new == $t_ref && $old != $t_ref} { return [expr {$ref_lead + 1.75 * $t_ref}] }
    if {$old == $t_ref && $new != $t_ref} { return [expr {2 * $t_ref + $sync_allowance}] }
    if {abs($new - 2 * $old) < 1e-15} { return [expr {$sync_allowance + 3 * $old}] }
    expr {$sync_allowance + max($old, $new)}
}

# One deck in the run folder at each step until ngspice runs through, and its waveform
proc simulate {deck name data parameters {steps {}}} {
    global dir
    if {$steps eq {}} { set steps $::steps }
    set here [pwd]
    foreach step $steps suffix {{} _retry _fine} {
        set path [bench::deck $deck [file join $dir $name$suffix.sp] \
            [dict merge $parameters [dict create step [format %.4e $step]]]]
        cd $dir
        set failed [catch {bench::ngspice $path} message]
        cd $here
        if {!$failed} {
            file rename -force [file join $dir $data.dat] [file join $dir $name.dat]
            return [measure::read_wrdata [file join $dir $name.dat]]
        }
        # ngspice's own words stay out of the bench's output, which signoff reads for its complaints.
        puts stderr "output: $name broke at a [format %g [expr {$step * 1e12}]] ps step, see [file rootname $path].log"
    }
    error "$name broke at every step"
}

proc ps {time} { format %.1f [expr {$time * 1e12}] }
proc ns {time} { format %.3f [expr {$time * 1e9}] }

# steady run
# Divide by 1 into 10 fF with the prescaler's clock input and outdiv's in on sense sources: the
# stage's power, outdiv's input load, the prescaler's load for the switch runs, the duty cycle at
# divide by 1, and the edges that place every switch.
set window_periods 8
set stop [expr {$settle + ($window_periods + 2) * $t_in}]
# the reference's first rise, 2 ns after its first fall, must be in the run
if {$ref_edge eq "rise"} { set stop [expr {max($stop, 3.6e-9)}] }
if {[catch {
    set wave [simulate $load_deck output_load output_load [dict create stop [format %.6e $stop]]]
    set times [dict get $wave time]

    lassign [clocks::edges $wave v(out) $vdd] rises falls
    set inside [measure::inside $rises $settle $stop]
    if {[llength $inside] < $window_periods} {
        error "[llength $inside] output rises after [format %.2f [expr {$settle * 1e9}]] ns at divide by 1"
    }
    set first [lindex $inside 0]
    set last [lindex $inside end]
    set steady [clocks::settled $rises $first $last $t_in]
    if {[llength [dict get $steady off]]} {
        error "the output at divide by 1 is not at 125 ps: [dict get $steady off]"
    }
    set charge [expr {[measure::value_at $times [dict get $wave v(charge)] $last]
        - [measure::value_at $times [dict get $wave v(charge)] $first]}]
    set power_mw [expr {$charge * 1e-15 * $vdd / ($last - $first) * 1e3}]
    set duty_div1 [clocks::duty $rises $falls $first $last]

    # Each input load is the charge into it while clk rises, from a quarter period before the
    # crossing to a quarter after, over vdd.
    lassign [clocks::edges $wave v(clk) $vdd] clk_rises clk_falls
    set loads {}
    lassign [clocks::edges $wave v(pll) $vdd] pll_rises pll_falls
    foreach column {v(q_stage) v(q_presc) v(q_mux)} {
        set charges {}
        set edges [expr {$column eq "v(q_mux)" ? $pll_rises : $clk_rises}]
        foreach rise [measure::inside $edges $first $last] {
            lappend charges [expr {[measure::value_at $times [dict get $wave $column] [expr {$rise + $t_in / 4}]]
                - [measure::value_at $times [dict get $wave $column] [expr {$rise - $t_in / 4}]]}]
        }
        lappend loads [expr {[measure::mean $charges] / $vdd}]
    }
    lassign $loads in_load_ff presc_load_ff mux_load_ff

    # outdiv's output at divide by 1 for clkmux's deck
    lassign [clocks::slews $wave v(pll) $vdd $first $last] pll_slew_rise pll_slew_fall
    set pll_duty [clocks::duty $pll_rises $pll_falls $first $last]

    # sampling edges, one of each near the window's end
    set clk_edges [expr {$in_edge eq "rise" ? $clk_rises : $clk_falls}]
    set edge_in [lindex [measure::inside $clk_edges $first $last] end]
    set edge_pll [lindex [measure::inside [expr {$pll_edge eq "rise" ? $pll_rises : $pll_falls}] $first $last] end]
    lassign [clocks::edges $wave v(ref) $vdd] ref_rises ref_falls
    set edge_ref [lindex [measure::inside [expr {$ref_edge eq "rise" ? $ref_rises : $ref_falls}] $settle $stop] 0]
    foreach name {edge_in edge_pll edge_ref} {
        if {[set $name] eq {}} { error "no [string range $name 5 end] edge in the steady run" }
    }
} message]} {
    bench::fail "steady run: $message"
}
puts stderr "output: steady run, in load [format %.3f $in_load_ff] fF, prescaler load [format %.3f $presc_load_ff] fF,\
    clkmux load [format %.3f $mux_load_ff] fF, duty [format %.2f [expr {100 * $duty_div1}]] % at divide by 1,\
    outdiv's slews [ps $pll_slew_rise] and [ps $pll_slew_fall] ps, duty [format %.2f [expr {100 * $pll_duty}]] %"

# The ideal divided clock: linear ramps over 1.25 times the 10 to 90 % times, the high time at mid-rail
# as measured, and the falls' mid-rail crossings on the measured ones.
set pll_ramp_rise [expr {$pll_slew_rise / 0.8}]
set pll_ramp_fall [expr {$pll_slew_fall / 0.8}]
set pll_width [expr {$pll_duty * $t_in - ($pll_ramp_rise + $pll_ramp_fall) / 2}]
set pll_fall_at [expr {$pll_ramp_rise + $pll_width + $pll_ramp_fall / 2}]
set pll_delay [expr {fmod($edge_pll - $pll_fall_at, $t_in)}]
if {$pll_delay < 0} { set pll_delay [expr {$pll_delay + $t_in}] }
set mux_clock [dict create pll_delay [format %.6e $pll_delay] pll_rise [format %.4e $pll_ramp_rise] \
    pll_fall [format %.4e $pll_ramp_fall] pll_width [format %.4e $pll_width]]

# Next sampling edge of a domain at or after a time
proc next_edge {domain time} {
    global edge_in edge_pll edge_ref t_in t_ref
    switch $domain {
        in { set origin $edge_in; set period $t_in }
        pll { set origin $edge_pll; set period $t_in }
        ref { set origin $edge_ref; set period $t_ref }
    }
    expr {$origin + ceil(($time - $origin) / $period) * $period}
}

proc domain_period {domain} {
    global t_in t_ref
    expr {$domain eq "ref" ? $t_ref : $t_in}
}

# Event times of the program, each control crossing placed at its offset from its sampling edge
# (offsets in seconds, one for each entry). A switch waits until its own node has settled from the one
# before, and a ratio switch also waits until clkmux has let go of pll; a switch at out waits for both
# nodes, so the pll clock is steady when clkmux hands over to it. Returns the events, each a dict of
# name, domain, node, times (one or two steps) and the levels before, between and after, and the time
# the run may stop.
proc schedule {program offsets} {
    global initial settle tedge t_ref settled_periods t_in ref_lead sync_allowance
    set levels $initial
    set ready [dict create out [expr {$settle + 2 * $t_in}] pll [expr {$settle + 2 * $t_in}]]
    set events {}
    foreach entry $program offset $offsets {
        lassign $entry name domain changes delay later
        set node [expr {$domain eq "in" ? "pll" : "out"}]
        set earliest [dict get $ready $node]
        if {$node eq "out"} { set earliest [expr {max($earliest, [dict get $ready pll])}] }
        set new [programmed [dict merge $levels $changes] $node]
        if {$new == $t_ref && [programmed $levels $node] != $t_ref} {
            set earliest [expr {[next_edge ref [expr {$earliest + $ref_lead}]] - $ref_lead}]
        }
        set edge [next_edge $domain [expr {$earliest - $offset + $tedge / 2}]]
        set time [expr {$edge + $offset - $tedge / 2}]
        set before $levels
        set levels [dict merge $levels $changes]
        set times [list $time]
        set between $levels
        if {$delay ne {}} {
            lappend times [expr {$time + $delay * $t_in}]
            set levels [dict merge $levels $later]
        }
        lappend events [dict create name $name domain $domain node $node times $times \
            before $before between $between after $levels]

        # Each node is ready again once this switch has settled; pll is free for ratio switches
        # once clkmux has let go of it, a few pll periods after bypass on.
        set old [programmed $before $node]
        set new [programmed $levels $node]
        set hold [expr {$new > 0 ? $new : $old}]
        set settled [expr {[lindex $times end] + [allowance $old $hold] + $settled_periods * $hold}]
        if {$new == 0} { set settled [expr {[lindex $times end] + [allowance $old $old] + 2 * $old}] }
        dict set ready $node $settled
        if {$node eq "out"} {
            set free [expr {$new == $t_ref ? $time + $ref_lead + $sync_allowance : $settled}]
            dict set ready pll [expr {max([dict get $ready pll], $free)}]
        }
    }
    list $events [expr {max([dict get $ready out], [dict get $ready pll])}]
}

# The deck's parameters for a list of events ending at stop
proc deck_parameters {initial events stop controls slots} {
    set times {}
    set states [list $initial]
    foreach event $events {
        foreach time [dict get $event times] index {0 1} {
            if {$time eq {}} break
            lappend times $time
            lappend states [expr {$index == 0 ? [dict get $event between] : [dict get $event after]}]
        }
    }
    if {[llength $times] > $slots} { error "[llength $times] control steps for $slots slots" }
    set parameters [dict create stop [format %.6e $stop]]
    for {set k 1} {$k <= $slots} {incr k} {
        set time [expr {$k <= [llength $times] ? [lindex $times $k-1] : $stop + $k * 1e-9}]
        dict set parameters t$k [format %.6e $time]
    }
    foreach name $controls {
        set bits 0
        for {set k 0} {$k <= $slots} {incr k} {
            set state [lindex $states [expr {min($k, [llength $states] - 1)}]]
            if {[dict get $state $name]} { set bits [expr {$bits | (1 << $k)}] }
        }
        dict set parameters ${name}_bits $bits
    }
    return $parameters
}

# judging
set short_phases 0
set duty_div1_pct [expr {abs(100 * $duty_div1 - 50)}]
set duty_divn_pct {}
set latency_periods {}
set table {}

proc report {run event message} {
    global short_phases
    incr short_phases
    puts stderr "output: $run, [dict get $event name] at [ns [lindex [dict get $event times] 0]] ns: $message"
}

# One run's waveform against its events, node by node: each case from its event to the next one at
# the same node, the first from the end of start-up
proc judge_run {run wave events stop controls nodes} {
    global vdd settle t_in duty_div1_pct duty_divn_pct latency_periods table
    set last_time [lindex [dict get $wave time] end]
    foreach node $nodes {
        if {![llength [lmap event $events { if {[dict get $event node] ne $node} continue; set event }]]} continue
        lassign [clocks::edges $wave v($node) $vdd] rises falls
        set items [clocks::items $rises $falls]
        set cases [lmap event $events {
            if {[dict get $event node] ne $node} continue
            set event
        }]
        set starts [lmap event $cases { lindex [dict get $event times] 0 }]
        set ends [concat [lrange $starts 1 end] [list $stop]]
        set start [dict get [lindex $cases 0] before]
        set start_case [dict create name "start at $node" domain in node $node times [list $settle] \
            before $start between $start after $start start 1]
        foreach event [concat [list $start_case] $cases] from [concat [list $settle] $starts] \
                to [concat [list [lindex $starts 0]] $ends] {
            judge_case $run $wave $node $rises $falls $items $event $from $to [expr {min($to, $last_time)}] \
                $controls
        }
    }
}

proc judge_case {run wave node rises falls items event from to probe controls} {
    global vdd t_in settled_periods duty_div1_pct duty_divn_pct latency_periods table
    set old [programmed [dict get $event before] $node]
    set new [programmed [dict get $event after] $node]
    set periods [lmap period [list $old $new [programmed [dict get $event between] $node]] {
        if {$period == 0} continue
        set period
    }]
    set rule [tcl::mathfunc::min {*}$periods]

    # the controls as the waveform has them
    set check_at [expr {[lindex [dict get $event times] end] + 30e-12}]
    if {![dict exists $event start] && $check_at < $to} {
        foreach name $controls {
            set level [clocks::level $wave v($name) $check_at $vdd]
            if {$level != [dict get $event after $name]} {
                error "[dict get $event name]: $name is $level in the waveform, not [dict get $event after $name]"
            }
        }
    }

    # periods and phases
    set judged [clocks::judge $items [list [list $from $to $rule]]]
    foreach item [clocks::broken $judged] {
        lassign $item kind start end length period limit
        report $run $event "$kind of [ps $length] ps at $node from [ns $start] ns, rule [ps $period] ps,\
            short by [ps [expr {$limit - $length}]] ps"
    }

    # The last whole period before the next switch must be the new one.
    if {$new > 0} {
        set last [lrange [measure::inside $rises $from $to] end-1 end]
        if {[llength $last] < 2} {
            report $run $event "no whole period at $node before [ns $to] ns"
        } else {
            lassign $last earlier later
            set steady [clocks::settled $last $earlier $later $new]
            foreach off [dict get $steady off] {
                lassign $off start length
                report $run $event "last period of [ps $length] ps at $node from [ns $start] ns,\
                    programmed [ps $new] ps"
            }
            # At out the ratio cases run in bypass, whose duty cycle is the reference's own.
            if {![llength [dict get $steady off]] && $new != $::t_ref} {
                set duty [expr {abs(100 * [clocks::duty $rises $falls $earlier $later] - 50)}]
                if {[ratio_of [dict get $event after]] == 1} {
                    set duty_div1_pct [expr {max($duty_div1_pct, $duty)}]
                } else {
                    lappend duty_divn_pct $duty
                }
            }
        }
    } else {
        set late [measure::inside $rises [expr {$to - 2 * $old}] $to]
        if {[llength $late]} {
            report $run $event "gated off but rising at [ns [lindex $late 0]] ns"
        }
        if {[clocks::level $wave v(out) $probe $vdd] != 0} {
            report $run $event "gated off but high at [ns $to] ns"
        }
    }

    # ack, high while the doubled ratio is in force
    if {$node eq "pll"} {
        set doubled [expr {[dict get $event after div2] || [dict get $event after droop]}]
        if {[clocks::level $wave v(ack) $probe $vdd] != $doubled} {
            report $run $event "ack is [expr {!$doubled}] at [ns $to] ns with the ratio\
                [expr {$doubled ? "doubled" : "at its base"}]"
        }
    }

    # Droop's latency is taken where droop alone doubles the ratio.
    if {![dict get $event before droop] && [dict get $event after droop] && ![dict get $event before div2]
            && [llength [dict get $event times]] == 1} {
        lassign [clocks::edges $wave v(droop) $vdd] droop_rises
        set t_droop [lindex [measure::inside $droop_rises $from $to] 0]
        set base [measure::inside $rises [expr {$from - 3 * $old}] $to]
        if {[catch {clocks::droop_latency $base $t_droop $old} result]} {
            report $run $event "no droop latency: $result"
        } else {
            set periods_late [expr {max(0.0, [lindex $result 0] - $t_droop) / $t_in}]
            lappend latency_periods $periods_late
            puts stderr "output: $run, [dict get $event name]: droop latency [format %.2f $periods_late] input periods"
        }
    }

    # worst period and phase of the case, as shares of the rule
    set shares [lmap worst [list [clocks::worst $judged period] [clocks::worst $judged {high low}]] {
        expr {$worst eq {} ? "-" : [format %.3f [expr {[lindex $worst 3] / [lindex $worst 4]}]]}
    }]
    lappend table [list [dict get $event name] $run {*}$shares]
}

# switch runs
# Each phase set runs clkmux's deck and outdiv's deck: the bracketing pair, or the eight drawn phases.
if {$phase_count eq {}} {
    set phase_sets [list [list "before" [expr {-$bracket}]] [list "after" $bracket]]
} else {
    expr {srand($seed)}
    set phase_sets {}
    for {set k 1} {$k <= $phase_count} {incr k} { lappend phase_sets [list "phase $k" random] }
}

set div_parameters [dict create cprescaler [format %.4e [expr {$presc_load_ff * 1e-15}]] \
    cmux [format %.4e [expr {$mux_load_ff * 1e-15}]]]
set runs {}
foreach set $phase_sets {
    lassign $set label offset
    foreach block {mux div} {
        set program [set ${block}_program]
        set offsets [lmap entry $program {
            expr {$offset eq "random" ? -rand() * [domain_period [lindex $entry 1]] : $offset}
        }]
        if {$block eq "mux"} {
            lappend runs [dict create name output_mux_[string map {" " _} $label] run "clkmux, phases $label" \
                deck $mux_deck data output_mux program $program offsets $offsets controls {sel en} slots 8 \
                parameters $mux_clock steps $steps nodes {out}]
        } else {
            lappend runs [dict create name output_div_[string map {" " _} $label] run "outdiv, phases $label" \
                deck $div_deck data output_div program $program offsets $offsets \
                controls {div2 div1 div0 droop} slots 32 parameters $div_parameters steps $div_steps nodes {pll}]
        }
    }
}

# The demo runs at tt only, and not with the drawn phases; its controls cross 3 ps before their edges.
if {$corner eq "tt" && $phase_count eq {}} {
    lappend runs [dict create name output_demo run "stage, demo" deck $demo_deck data output \
        program $demo_program offsets [lmap entry $demo_program { expr {-$bracket} }] \
        controls {div2 div1 div0 droop sel en} slots 32 parameters [dict create \
        cprescaler [format %.4e [expr {$presc_load_ff * 1e-15}]]] steps $div_steps nodes {pll}]
}

set events_file [open [file join $dir events.tsv] w]
foreach item $runs {
    dict with item {
        if {[catch {
            set cpu_before [bench::cpu]
            lassign [schedule $program $offsets] events stop
            if {$name eq "output_demo"} { set stop [expr {[lindex [dict get [lindex $events end] times] 0] + $demo_tail}] }
            set wave [simulate $deck $name $data [dict merge [deck_parameters $initial $events $stop $controls $slots] \
                $parameters] $steps]
            foreach event $events {
                puts $events_file [join [list $name [dict get $event name] {*}[dict get $event times]] \t]
            }
            puts stderr "output: $name, [ns $stop] ns, [format %.1f [expr {[bench::cpu] - $cpu_before}]] CPU s"
            judge_run $run $wave $events $stop $controls $nodes
        } message]} {
            close $events_file
            bench::fail "$run: $message"
        }
    }
    # Only the demo's waveform is kept, for the plot.
    if {$name ne "output_demo"} { file delete [file join $dir $name.dat] }
}
close $events_file

# worst of each switch over its phases
set handle [open [file join $dir switches.tsv] w]
puts $handle "switch\tworst_period\tworst_phase"
foreach name [lsort -unique [lmap row $table { lindex $row 0 }]] {
    if {[string match "start at *" $name]} continue
    set period_shares {}
    set phase_shares {}
    foreach row $table {
        lassign $row switch run period phase
        if {$switch ne $name} continue
        if {$period ne "-"} { lappend period_shares $period }
        if {$phase ne "-"} { lappend phase_shares $phase }
    }
    set worst [lmap shares [list $period_shares $phase_shares] {
        expr {[llength $shares] ? [tcl::mathfunc::min {*}$shares] : "-"}
    }]
    puts $handle [join [concat [list $name] $worst] \t]
}
close $handle

if {![llength $duty_divn_pct]} { bench::fail "no settled window at divide by 2 or more gave a duty cycle" }
if {![llength $latency_periods]} { bench::fail "no droop latency was measured" }

bench::figure short_phases %d $short_phases
bench::figure duty_div1_pct %.3f $duty_div1_pct
bench::figure duty_div2_pct %.3f [tcl::mathfunc::max {*}$duty_divn_pct]
bench::figure droop_latency_periods %.2f [tcl::mathfunc::max {*}$latency_periods]
bench::figure power_mw %.4f $power_mw
bench::figure in_load_ff %.3f $in_load_ff
bench::figure bench_cpu_s %.1f [bench::cpu]
