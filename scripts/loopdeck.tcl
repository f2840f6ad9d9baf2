# loopdeck: pump code, fitted oscillator, carried state and the settling and cycle checks of the loop bench

package require json

namespace eval loopdeck {
    # Loop gain that the filter is sized for: Icp * Kvco = 269 uA * GHz/V at N = 32, which is code 18 of the
    # 3.19 uA unit at 4.683 GHz/V.
    variable kvco_design 4.683
    variable code_design 18
    variable code_bits 6

    # The blocks whose state the settling run hands to the transistor cycles, by instance
    variable carried {xrefbuf refbuf xpfd pfd xcpump cpump xlpf lpf xbias bias xvwin vwin}

    # nets of the pll between those blocks
    variable nets {ref_pfd up upb dn dnb cp nbias pbias vmid vlo vhi}

    # settling rule
    variable window 16
    variable tolerance 5e-12
    variable drift_limit 1e-12
}

# Pump code that holds Icp * Kvco at the design value for a Kvco in GHz/V, at N = 32
proc loopdeck::pump_code {kvco {ndiv 32}} {
    variable kvco_design
    variable code_design
    variable code_bits
    if {![string is double -strict $kvco] || $kvco <= 0} { error "Kvco '$kvco' is not a positive number" }
    set code [expr {int(round($code_design * $kvco_design * $ndiv / (32.0 * $kvco)))}]
    return [expr {max(1, min((1 << $code_bits) - 1, $code))}]
}

proc loopdeck::bits {value width} {
    set bits {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend bits [expr {($value >> $i) & 1}]
    }
    return $bits
}

# The code as the decks' bit parameters c5 .. c0
proc loopdeck::code_parameters {code} {
    variable code_bits
    set parameters [dict create]
    set index [expr {$code_bits - 1}]
    foreach bit [bits $code $code_bits] {
        dict set parameters c$index $bit
        incr index -1
    }
    return $parameters
}

# Fitted oscillator

# Bands whose law the fit holds: every band in a whole fit, the measured ones in a loop fit
proc loopdeck::bands {fit} {
    if {[dict exists $fit oscillator bands]} { return [lsort -integer [dict keys [dict get $fit oscillator bands]]] }
    for {set band 0} {$band < 32} {incr band} { lappend bands $band }
    return $bands
}

# The fit's oscillator law at its corner: the period's parameters for one band, in the decks' names. A loop
# fit's band law is a cubic in u alone.
proc loopdeck::law {fit band} {
    if {[dict exists $fit oscillator bands]} {
        if {![dict exists $fit oscillator bands $band]} { error "the fit holds no law for band $band, only for [bands $fit]" }
        set entry [dict get $fit oscillator bands $band]
        lassign [dict get $entry gate] g1 g2 g3
        return [dict create tbase [dict get $entry tbase] g1 $g1 g2 $g2 g3 $g3 s0 0.0 s1 0.0 s2 0.0]
    }
    set corner [dict get $fit oscillator corner]
    set ones 0
    for {set value $band} {$value} {set value [expr {$value >> 1}]} { incr ones [expr {$value & 1}] }
    set base [expr {[dict get $corner tau0] + [dict get $corner tau_unit] * (31 - $band) + [dict get $corner tau_wire] * $ones}]
    lassign [dict get $corner gate] g1 g2 g3
    lassign [dict get $corner shield] s0 s1 s2
    dict create tbase $base g1 $g1 g2 $g2 g3 $g3 s0 $s0 s1 $s1 s2 $s2
}

# Frequency in Hz at a control voltage, the law continued straight beyond a quarter of vdd from mid-rail
proc loopdeck::frequency {law vctrl vdd} {
    set u [expr {$vctrl / $vdd - 0.5}]
    set inside [expr {max(-0.25, min(0.25, $u))}]
    set period [period $law $inside]
    if {$u != $inside} {
        set slope [expr {([period $law $inside] - [period $law [expr {$inside - 1e-4 * ($u > 0 ? 1 : -1)}]]) / 1e-4}]
        set period [expr {$period + $slope * abs($u - $inside)}]
    }
    if {!($period > 0)} { error "the oscillator law gives a period of $period s at $vctrl V" }
    return [expr {1.0 / $period}]
}

proc loopdeck::period {law u} {
    dict with law {}
    expr {$tbase + $g1 * $u + $g2 * $u * $u + $g3 * $u * $u * $u + ($s0 + $s1 * $u + $s2 * $u * $u) / $tbase}
}

# Control voltage inside the window where the band gives ftarget, by bisection; empty when it does not
proc loopdeck::lock_vctrl {law ftarget vdd} {
    set low [expr {0.25 * $vdd}]
    set high [expr {0.75 * $vdd}]
    set flow [frequency $law $low $vdd]
    set fhigh [frequency $law $high $vdd]
    if {($flow - $ftarget) * ($fhigh - $ftarget) > 0} { return {} }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set fmiddle [frequency $law $middle $vdd]
        if {($flow - $ftarget) * ($fmiddle - $ftarget) <= 0} {
            set high $middle
        } else {
            set low $middle
            set flow $fmiddle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The band whose lock point lies nearest mid-rail, its vctrl and Kvco (Hz/V) there
proc loopdeck::preset {fit ftarget vdd} {
    set best {}
    foreach band [bands $fit] {
        set law [law $fit $band]
        set vctrl [lock_vctrl $law $ftarget $vdd]
        if {$vctrl eq {}} { continue }
        if {$best eq {} || abs($vctrl - $vdd / 2.0) < abs([lindex $best 1] - $vdd / 2.0)} {
            set best [list $band $vctrl]
        }
    }
    if {$best eq {}} { error "no band of the fit reaches [expr {$ftarget / 1e9}] GHz inside the window" }
    lassign $best band vctrl
    set law [law $fit $band]
    set kvco [expr {([frequency $law [expr {$vctrl + 0.005}] $vdd] - [frequency $law [expr {$vctrl - 0.005}] $vdd]) / 0.01}]
    dict create band $band vctrl $vctrl kvco $kvco law $law
}

proc loopdeck::read_fit {path} {
    if {![file isfile $path]} { error "no fit file at $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![::json::validate $text] || [catch {::json::json2dict $text} fit]} { error "$path is no JSON fit" }
    if {![dict exists $fit oscillator corner] && ![dict exists $fit oscillator bands]} {
        error "$path has no oscillator.corner or oscillator.bands"
    }
    foreach key {{divider feedback_delay_s} {window vmid}} {
        if {![dict exists $fit {*}$key]} { error "$path has no [join $key .]" }
    }
    return $fit
}

# Carried state

# Nets inside one subcircuit of a netlist, ports and rails left out
proc loopdeck::internal_nodes {text cell} {
    set body {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} { continue }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$inside && $first eq ".ends"} { break }
        if {$inside} { lappend body $words }
    }
    if {!$inside} { error "the netlist has no subcircuit $cell" }

    set nodes {}
    foreach words $body {
        set words [lmap word $words {if {[string match *=* $word]} continue; set word}]
        switch -- [string tolower [string index [lindex $words 0] 0]] {
            n { set terminals [lrange $words 1 4] }
            r - c - v - e - b - l { set terminals [lrange $words 1 2] }
            x { set terminals [lrange $words 1 end-1] }
            default { error "$cell: cannot read the line '[join $words]'" }
        }
        foreach node $terminals {
            set node [string tolower $node]
            if {$node in $ports || $node in {0 vdd vss gnd} || $node in $nodes} { continue }
            lappend nodes $node
        }
    }
    return $nodes
}

# Every net of the carried blocks, named as in the settling deck (the pll's nets at the top)
proc loopdeck::state_nodes {text} {
    variable carried
    variable nets
    set nodes [concat $nets {vctrl vlow vhigh}]
    foreach {instance cell} $carried {
        foreach node [internal_nodes $text $cell] { lappend nodes $instance.$node }
    }
    return $nodes
}

# Measure lines that read those nets at one time
proc loopdeck::state_measures {nodes time} {
    set lines {}
    set index 0
    foreach node $nodes {
        lappend lines [format ".meas tran state%d find v(%s) at=%.6e" $index $node $time]
        incr index
    }
    return $lines
}

# The values those lines gave, as node -> volts
proc loopdeck::state_values {log nodes} {
    set state [dict create]
    set index 0
    foreach node $nodes {
        dict set state $node [bench::required $log state$index]
        incr index
    }
    return $state
}

# An .ic line from a carried state: the pll's own nets under the prefix (xpll. in the transistor loop), its
# ports at the top. Nets that the deck sets itself are left to it.
proc loopdeck::state_ics {state skip {prefix xpll.}} {
    set pairs {}
    dict for {node value} $state {
        if {$node in {vctrl vlow vhigh}} {
            set name $node
        } else {
            set name $prefix$node
        }
        if {$name in $skip} { continue }
        lappend pairs [format "v(%s)=%.6f" $name $value]
    }
    return ".ic [join $pairs]"
}

# Settling and cycle checks

# Settling time, overshoot and the final window's figures from one offset per reference cycle (fb minus
# reference at the PFD, seconds) and the times of those reference edges. The first offset is the first
# compare. `settled` is 0 while the drift over the final window is over its limit or the offsets settle
# within one window of the end.
proc loopdeck::settling {times offsets} {
    variable window
    variable tolerance
    variable drift_limit
    measure::check_increasing settling times $times
    measure::check_numbers settling offsets $offsets
    if {[llength $times] != [llength $offsets]} {
        error "settling: [llength $times] times but [llength $offsets] offsets"
    }
    set count [llength $offsets]
    if {$count < 2 * $window} { error "settling: $count cycles, need at least [expr {2 * $window}]" }

    set tail [lrange $offsets end-[expr {$window - 1}] end]
    set final [measure::mean $tail]
    set spread [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
    set drift [drift $tail]

    set last -1
    set index 0
    foreach offset $offsets {
        if {abs($offset - $final) > $tolerance} { set last $index }
        incr index
    }
    set settled_index [expr {$last + 1}]
    set settle [expr {[lindex $times [expr {min($settled_index, $count - 1)}]] - [lindex $times 0]}]

    set initial [expr {[lindex $offsets 0] - $final}]
    set overshoot 0.0
    foreach offset $offsets {
        set excursion [expr {$offset - $final}]
        if {$excursion * $initial < 0 && abs($excursion) > $overshoot} { set overshoot [expr {abs($excursion)}] }
    }

    set settled [expr {abs($drift) <= $drift_limit && $settled_index <= $count - $window}]
    dict create settle $settle overshoot $overshoot final $final spread $spread drift $drift \
        settled $settled settled_index $settled_index
}

# Change of a straight line fitted through equally spaced offsets, from the first to the last
proc loopdeck::drift {offsets} {
    measure::check_numbers drift offsets $offsets
    set count [llength $offsets]
    if {$count < 2} { error "drift: $count offset(s), need two" }
    set middle [expr {($count - 1) / 2.0}]
    set mean [measure::mean $offsets]
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach offset $offsets {
        set numerator [expr {$numerator + ($index - $middle) * ($offset - $mean)}]
        set denominator [expr {$denominator + ($index - $middle) ** 2}]
        incr index
    }
    expr {$numerator / $denominator * ($count - 1)}
}

# Net charge into the filter in each cycle, from the charge on its capacitors (C1 on the R1-C1 node, C2 on
# cp, C3 with the ring's load on vctrl) before and after each reference edge. The sum is untouched by the
# charge that R1 and R3 move between the capacitors, so it holds the pump's charge alone. Each voltage is
# averaged over span, two oscillator periods, because the ring puts some 20 mV of ripple on vctrl.
proc loopdeck::cycle_charges {times n1 cp vctrl capacitors ref_edges {before 1e-9} {after 3e-9} {span 0.25e-9}} {
    foreach name {c1 c2 c3} {
        if {![dict exists $capacitors $name]} { error "cycle_charges: no $name" }
    }
    dict with capacitors {}
    set charges {}
    foreach ref $ref_edges {
        set total {}
        foreach at [list [expr {$ref - $before}] [expr {$ref + $after}]] {
            set from [expr {$at - $span / 2}]
            set to [expr {$at + $span / 2}]
            lappend total [expr {$c1 * [measure::average $times $n1 $from $to] + $c2 * [measure::average $times $cp $from $to] \
                + $c3 * [measure::average $times $vctrl $from $to]}]
        }
        lappend charges [expr {[lindex $total 1] - [lindex $total 0]}]
    }
    return $charges
}

# The checks of the transistor cycles: each feedback period must hold exactly ndiv oscillator edges, and each
# cycle's net charge must move the offset toward the settled one (feedback late: charge in, so the ring
# speeds up). A cycle within the threshold of the settled offset is not judged for sign, because the settling
# run's equilibrium and the transistor loop's may differ by a few ps. Returns the errors and the number of
# cycles judged for sign.
proc loopdeck::check_cycles {offsets charges counts ndiv settled {threshold 10e-12}} {
    measure::check_numbers check_cycles offsets $offsets
    measure::check_numbers check_cycles charges $charges
    measure::check_numbers check_cycles settled [list $settled]
    if {![llength $offsets] || [llength $offsets] != [llength $charges] || [llength $offsets] != [llength $counts]} {
        error "check_cycles: [llength $offsets] offsets, [llength $charges] charges and [llength $counts] counts"
    }
    set errors 0
    set judged 0
    foreach offset $offsets charge $charges count $counts {
        if {$count != $ndiv} { incr errors }
        set error [expr {$offset - $settled}]
        if {abs($error) < $threshold} { continue }
        incr judged
        if {$charge * $error <= 0} { incr errors }
    }
    return [list $errors $judged]
}

# Straight line through points by least squares: the means of x and y and the slope, empty when every x is
# the same
proc loopdeck::line {xs ys} {
    set mean_x [measure::mean $xs]
    set mean_y [measure::mean $ys]
    set numerator 0.0
    set denominator 0.0
    foreach x $xs y $ys {
        set numerator [expr {$numerator + ($x - $mean_x) * ($y - $mean_y)}]
        set denominator [expr {$denominator + ($x - $mean_x) ** 2}]
    }
    if {$denominator == 0} { return [list $mean_x $mean_y {}] }
    list $mean_x $mean_y [expr {$numerator / $denominator}]
}

# Offset at which the net charge per cycle is zero, from a straight line through the cycles' (offset, charge)
# pairs, and the line's slope (the pump current). This is the offset that the loop holds in lock.
proc loopdeck::zero_charge {offsets charges} {
    measure::check_numbers zero_charge offsets $offsets
    measure::check_numbers zero_charge charges $charges
    set count [llength $offsets]
    if {$count != [llength $charges]} { error "zero_charge: $count offsets but [llength $charges] charges" }
    if {$count < 3} { error "zero_charge: $count cycles, need three" }
    if {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets] < 10e-12} {
        error "zero_charge: the offsets span less than 10 ps"
    }
    lassign [line $offsets $charges] mean_offset mean_charge slope
    if {$slope <= 0} { error [format "zero_charge: the net charge falls as the feedback lags (%.3g A)" $slope] }
    dict create offset [expr {$mean_offset - $mean_charge / $slope}] slope $slope
}

# Control voltage at which a ring gives the target frequency, from a straight line through points near it
proc loopdeck::ring_vctrl {volts frequencies target} {
    measure::check_numbers ring_vctrl volts $volts
    measure::check_numbers ring_vctrl frequencies $frequencies
    if {[llength $volts] != [llength $frequencies] || [llength $volts] < 2} {
        error "ring_vctrl: [llength $volts] voltages and [llength $frequencies] frequencies"
    }
    lassign [line $volts $frequencies] mean_volts mean_frequency slope
    if {$slope eq {}} { error "ring_vctrl: every point at one voltage" }
    if {$slope <= 0} { error "ring_vctrl: the ring does not speed up with vctrl" }
    expr {$mean_volts + ($target - $mean_frequency) / $slope}
}
