# noisesims: the noise runs of the model bench at its corner, written as noise.json for `python3 -m model jitter`

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] loopdeck.tcl]
source [file join [file dirname [info script]] fitsims.tcl]
source [file join [file dirname [info script]] window.tcl]

namespace eval noisesims {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable ndiv 32
    variable tref 4e-9
    variable nodes 3

    # Kick run. Each kick is 0.2 fC, about 1.5 % of a ring node's swing (some 20 fF over 0.7 V), and moves
    # the edges by a few tenths of a ps. The four kicks of twice the charge must land on the single kicks'
    # curve.
    variable kicks 20
    variable spacing 4
    variable charge 0.2e-15
    variable points_per_cycle 200
    variable settle 3e-9
    variable lead 4
    variable linearity_limit 10.0

    # The kicked edge moves the next ring_clk edge only in part, so the first edge after a kick and the one
    # after it are left out of the fit.
    variable skip 2.0

    # period run: no charge, 50 steps a cycle, this many periods measured after the settling
    variable period_points 50
    variable period_cycles 8

    # stage noise: bias points over the cycle and the frequencies of the white and flicker split
    variable bias_points 16
    variable ring_low 1e5
    variable ring_high 1e9

    # pump flicker from these two frequencies, below the pump's own high-frequency peak
    variable pump_low 1e4
    variable pump_high 1e6

    # the operating points must sit this close to where they were put
    variable bias_tolerance 0.01
    variable hold_runs 4

    # Starts of the pump's up-source gate (fractions of vdd) for the spur run, tried in turn while its
    # operating point fails. Convergence does not follow the start smoothly: at ss, 0 degC and vctrl 0.186 V
    # the first three fail and 0.4 converges.
    variable pctl_starts {0.55 0.45 0.65 0.4 0.3}

    variable settings [dict create]
}

proc noisesims::setting {name} {
    variable settings
    dict get $settings $name
}

# A plain deck run in the bench's folder, where its wrdata file lands as NAME.dat. Returns the log.
proc noisesims::simulate {deck name {parameters {}}} {
    variable root
    set dir [setting dir]
    set path [bench::deck [file join $root benches $deck] [file join $dir $name.sp] $parameters]
    set here [pwd]
    cd $dir
    set failed [catch {bench::ngspice $path} log]
    cd $here
    if {$failed} { error $log }
    set data [file join $dir [file rootname $deck].dat]
    if {[file exists $data]} { file rename -force $data [file join $dir $name.dat] }
    return $log
}

# A run with the pump in it, from each start of the up-source gate in turn until its operating point converges;
# any other failure ends it
proc noisesims::simulate_starts {deck name parameters} {
    variable pctl_starts
    foreach start $pctl_starts {
        if {![catch {simulate $deck $name [dict merge $parameters [dict create pctl_start $start]]} log]} { return $log }
        if {![op_failed [file join [setting dir] $name.log]]} { break }
    }
    error $log
}

proc noisesims::op_failed {path} {
    if {![file exists $path]} { return 0 }
    regexp {Transient op failed|operating point could not be simulated} [bench::read_text $path]
}

# The code as the noise decks' bit parameters icp5 .. icp0
proc noisesims::code_parameters {code} {
    set parameters [dict create]
    foreach bit [loopdeck::bits $code 6] index {5 4 3 2 1 0} { dict set parameters icp$index $bit }
    return $parameters
}

proc noisesims::number {text caller} {
    if {[catch {measure::number $text} value]} { error "$caller: $value" }
    return $value
}

# Measurements

# Edge shift of each kick: a line with one slope through the edges before the kick (from `skip` periods
# after the kick before) and after it (from `skip` periods after, up to the next kick), with a step at the
# kick. The first and last kicks get `window` periods on their open side, as long as the others, because the
# ring's period still drifts a little while the bank's floating plates settle. Edges are numbered by their
# place in the train, so left-out edges leave gaps. Returns the steps in seconds, later edges positive.
proc noisesims::kick_shifts {edges kicks period skip window} {
    measure::check_increasing kick_shifts edges $edges
    measure::check_increasing kick_shifts kicks $kicks
    if {!($period > 0)} { error "kick_shifts: period $period is not positive" }
    set shifts {}
    set count [llength $kicks]
    for {set j 0} {$j < $count} {incr j} {
        set kick [lindex $kicks $j]
        set from [expr {$j > 0 ? [lindex $kicks $j-1] + $skip * $period : $kick - $window * $period}]
        set to [expr {$j < $count - 1 ? [lindex $kicks $j+1] : $kick + ($skip + $window) * $period}]
        set rows {}
        set before 0
        set after 0
        set index 0
        foreach edge $edges {
            if {$edge > $from && $edge < $kick} {
                lappend rows [list $index $edge 0]
                incr before
            } elseif {$edge > $kick + $skip * $period && $edge < $to} {
                lappend rows [list $index $edge 1]
                incr after
            }
            incr index
        }
        if {$before < 2 || $after < 2} {
            error "kick_shifts: kick at $kick s has $before edge(s) before and $after after it, need two each"
        }
        lappend shifts [step_fit $rows]
    }
    return $shifts
}

# Least squares of t = a + b i + s h over rows {i t h}; returns s
proc noisesims::step_fit {rows} {
    set i0 [lindex $rows 0 0]
    set t0 [lindex $rows 0 1]
    foreach name {n si sh sii sih shh st sit sht} { set $name 0.0 }
    foreach row $rows {
        lassign $row i t h
        set i [expr {$i - $i0}]
        set t [expr {$t - $t0}]
        set n [expr {$n + 1}]
        set si [expr {$si + $i}]
        set sh [expr {$sh + $h}]
        set sii [expr {$sii + $i * $i}]
        set sih [expr {$sih + $i * $h}]
        set shh [expr {$shh + $h * $h}]
        set st [expr {$st + $t}]
        set sit [expr {$sit + $i * $t}]
        set sht [expr {$sht + $h * $t}]
    }
    # Cramer's rule on the 3 x 3 normal equations
    set det [determinant $n $si $sh $si $sii $sih $sh $sih $shh]
    if {abs($det) < 1e-12} { error "step_fit: the edges do not fix a line and a step" }
    expr {[determinant $n $si $st $si $sii $sit $sh $sih $sht] / $det}
}

proc noisesims::determinant {a b c d e f g h i} {
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# Point of the cycle of each kick, 0 to 1, from the last rising edge of the kicked node before it
proc noisesims::kick_phases {node_edges kicks period} {
    measure::check_increasing kick_phases node_edges $node_edges
    measure::check_numbers kick_phases kicks $kicks
    set phases {}
    foreach kick $kicks {
        set last {}
        foreach edge $node_edges {
            if {$edge > $kick} { break }
            set last $edge
        }
        if {$last eq {}} { error "kick_phases: no edge of the node before the kick at $kick s" }
        set phase [expr {($kick - $last) / $period}]
        if {$phase >= 1.0} { error "kick_phases: the kick at $kick s comes [format %.2f $phase] periods after an edge" }
        lappend phases $phase
    }
    return $phases
}

# Impulse sensitivity in rad/C, positive when the charge advances the output: pairs {phase rad_per_c} in
# order of phase
proc noisesims::isf {phases shifts charge period} {
    if {[llength $phases] != [llength $shifts]} { error "isf: [llength $phases] phases but [llength $shifts] shifts" }
    if {$charge == 0 || !($period > 0)} { error "isf: charge $charge C and period $period s" }
    set pairs {}
    foreach phase $phases shift $shifts {
        lappend pairs [list $phase [expr {-2.0 * acos(-1) * $shift / ($period * $charge)}]]
    }
    lsort -real -index 0 $pairs
}

# Value of a periodic curve given as pairs {phase value}, sorted, at one phase
proc noisesims::periodic {pairs phase} {
    set count [llength $pairs]
    if {$count < 2} { error "periodic: [llength $pairs] point(s), need two" }
    set phase [expr {$phase - floor($phase)}]
    set previous [lindex $pairs end]
    set previous [list [expr {[lindex $previous 0] - 1.0}] [lindex $previous 1]]
    foreach pair [concat $pairs [list [list [expr {[lindex $pairs 0 0] + 1.0}] [lindex $pairs 0 1]]]] {
        if {[lindex $pair 0] >= $phase} {
            lassign $previous x0 y0
            lassign $pair x1 y1
            if {$x1 == $x0} { return $y1 }
            return [expr {$y0 + ($y1 - $y0) * ($phase - $x0) / ($x1 - $x0)}]
        }
        set previous $pair
    }
    error "periodic: phase $phase is past the curve"
}

# Worst departure, in percent of the curve's largest magnitude, of the sensitivities measured with other
# kicks (pairs {phase rad_per_c}) from the curve
proc noisesims::linearity {curve checks} {
    set largest 0.0
    foreach pair $curve { set largest [expr {max($largest, abs([lindex $pair 1]))}] }
    if {$largest == 0} { error "linearity: the sensitivity is zero everywhere" }
    if {![llength $checks]} { error "linearity: no check kicks" }
    set worst 0.0
    foreach pair $checks {
        lassign $pair phase value
        set worst [expr {max($worst, abs($value - [periodic $curve $phase]))}]
    }
    expr {100.0 * $worst / $largest}
}

# White and flicker parts of S(f) = white + flicker / f from two points; a spectrum that rises with
# frequency has no flicker part and its higher value is taken as white
proc noisesims::white_flicker {low s_low high s_high} {
    foreach value [list $low $s_low $high $s_high] { number $value white_flicker }
    if {!($low > 0) || !($high > $low)} { error "white_flicker: frequencies $low and $high Hz" }
    if {$s_low < 0 || $s_high < 0} { error "white_flicker: negative noise $s_low, $s_high" }
    if {$s_low <= $s_high} { return [list $s_high 0.0] }
    set flicker [expr {($s_low - $s_high) * $low * $high / ($high - $low)}]
    set white [expr {($s_high * $high - $s_low * $low) / ($high - $low)}]
    return [list [expr {max($white, 0.0)}] $flicker]
}

# White level that a noise current has for the loop when only a window of width tau in each period passes
# it: 2 tau times the integral of sinc^2(f tau) S(f) over the one-sided spectrum, the flicker part taken out.
# For a flat spectrum it is that level, and a peak above the reference rate counts as it folds down.
proc noisesims::gated_white {freqs psd flicker tau} {
    measure::check_increasing gated_white freqs $freqs
    measure::check_numbers gated_white psd $psd
    if {[llength $freqs] != [llength $psd] || [llength $freqs] < 2} { error "gated_white: [llength $freqs] frequencies, [llength $psd] values" }
    if {!($tau > 0)} { error "gated_white: window $tau s" }
    set pi [expr {acos(-1)}]
    set area 0.0
    set previous {}
    foreach f $freqs s $psd {
        if {$s < 0} { error "gated_white: negative noise $s at $f Hz" }
        set x [expr {$pi * $f * $tau}]
        set weight [expr {$x == 0 ? 1.0 : (sin($x) / $x) ** 2}]
        set value [expr {max($s - $flicker / $f, 0.0) * $weight}]
        if {$previous ne {}} {
            lassign $previous f0 v0
            set area [expr {$area + 0.5 * ($value + $v0) * ($f - $f0)}]
        }
        set previous [list $f $value]
    }
    expr {2.0 * $tau * $area}
}

# Slope in V/s of an edge from its times at 45 and 55 % of vdd
proc noisesims::slew {t45 t55 vdd} {
    number $t45 slew
    number $t55 slew
    if {!($t55 > $t45)} { error "slew: the edge reaches 55 % at $t55 s, not after 45 % at $t45 s" }
    expr {0.1 * $vdd / ($t55 - $t45)}
}

# One period of a signal from start, resampled at `points` even steps (the end included) with the straight
# line from its first to its last value taken out; time from zero
proc noisesims::ripple {times values start period points} {
    set stop [expr {$start + $period}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} { error "ripple: the period from $start s is not inside the run" }
    if {$points < 3} { error "ripple: $points points" }
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $start - $period / $points && $time <= $stop + $period / $points} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        lappend samples [measure::value_at $kept_times $kept_values [expr {$start + $period * $k / ($points - 1.0)}]]
    }
    set first [lindex $samples 0]
    set drift [expr {[lindex $samples end] - $first}]
    set out_times {}
    set out_values {}
    set k 0
    foreach sample $samples {
        set fraction [expr {$k / ($points - 1.0)}]
        lappend out_times [expr {$period * $fraction}]
        lappend out_values [expr {$sample - $drift * $fraction}]
        incr k
    }
    list $out_times $out_values
}

# Bias of the kicked stage at `count` even points of one cycle from a rising edge of its output: rows
# {phase input output}
proc noisesims::bias_points {times input output edge period count} {
    set kept {}
    foreach name {times input output} { set kept_$name {} }
    foreach time $times in $input out $output {
        if {$time >= $edge - $period && $time <= $edge + 2 * $period} {
            lappend kept_times $time
            lappend kept_input $in
            lappend kept_output $out
        }
    }
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$edge + $period * $k / double($count)}]
        lappend rows [list [expr {$k / double($count)}] [measure::value_at $kept_times $kept_input $time] \
            [measure::value_at $kept_times $kept_output $time]]
    }
    return $rows
}

# A spectrum written by wrdata: {frequencies values}
proc noisesims::spectrum {path column} {
    set data [measure::read_wrdata $path]
    if {![dict exists $data frequency] || ![dict exists $data $column]} { error "$path holds no frequency and $column" }
    set values [dict get $data $column]
    foreach value $values {
        if {$value < 0} { error "$path: negative noise $value" }
    }
    list [dict get $data frequency] $values
}

# JSON

proc noisesims::json_list {values} {
    return "\[[join [lmap value $values {format %.6e $value}] {, }]\]"
}

proc noisesims::json_value {value} {
    if {[string is double -strict $value] && ![string is integer -strict $value]} { return [format %.6e $value] }
    if {[string is integer -strict $value]} { return $value }
    return "\"$value\""
}

# An object from pairs of key and value; a value that is a list of pairs (tagged object) nests, one tagged
# list becomes a JSON list
proc noisesims::json_object {pairs indent} {
    set lines {}
    set pad [string repeat "  " [expr {$indent + 1}]]
    foreach {key value} $pairs {
        switch -- [lindex $value 0] {
            object { set text [json_object [lindex $value 1] [expr {$indent + 1}]] }
            list { set text [json_list [lindex $value 1]] }
            default { set text [json_value $value] }
        }
        lappend lines "$pad\"$key\": $text"
    }
    return "\{\n[join $lines ",\n"]\n[string repeat "  " $indent]\}"
}

# Runs

# Ring period at the lock point, from a short run without kicks
proc noisesims::ring_period {band vctrl estimate} {
    variable settle
    variable lead
    variable period_points
    variable period_cycles
    set stop [expr {$settle + ($lead + $period_cycles + 1) * $estimate}]
    simulate noise_ring.sp ring_period [dict create band $band vlock [format %.6f $vctrl] period [format %.6e $estimate] \
        charge 0 settle [format %.4e $settle] points_per_cycle $period_points tstop [format %.6e $stop]]
    set wave [measure::read_wrdata [file join [setting dir] ring_period.dat]]
    set edges [measure::crossings [dict get $wave time] [dict get $wave v(ring_clk)] [expr {[setting vdd] / 2.0}] rise]
    set edges [measure::inside $edges [expr {$settle + $lead * $estimate}] $stop]
    if {[llength $edges] < 4} { error "the ring gave [llength $edges] ring_clk edges after settling" }
    expr {1.0 / [measure::frequency $edges [lindex $edges 0] [lindex $edges end]]}
}

# Kick run: the sensitivity curve, the linearity check and the bias points. Returns a dict.
proc noisesims::ring_kicks {band vctrl period} {
    variable kicks
    variable spacing
    variable charge
    variable points_per_cycle
    variable settle
    variable lead
    variable skip
    variable bias_points
    set parameters [dict create band $band vlock [format %.6f $vctrl] period [format %.6e $period] kicks $kicks \
        spacing $spacing charge [format %.4e $charge] settle [format %.4e $settle] lead $lead points_per_cycle $points_per_cycle]
    set log [simulate noise_ring.sp ring_kicks $parameters]
    set first [bench::required $log kick_start]
    set step [bench::required $log kick_step]
    set double_first [bench::required $log double_start]
    set double_step [bench::required $log double_step]

    set wave [measure::read_wrdata [file join [setting dir] ring_kicks.dat]]
    set times [dict get $wave time]
    set half [expr {[setting vdd] / 2.0}]
    set clk [measure::crossings $times [dict get $wave v(ring_clk)] $half rise]
    set node [measure::crossings $times [dict get $wave v(ring_out)] $half rise]

    # the period of the unkicked stretch before the first kick
    set unkicked [measure::inside $clk [expr {$first - $lead * $period}] $first]
    if {[llength $unkicked] < 3} { error "the kick run has [llength $unkicked] edges before the first kick" }
    set measured [expr {1.0 / [measure::frequency $unkicked [lindex $unkicked 0] [lindex $unkicked end]]}]

    set single {}
    for {set k 0} {$k < $kicks} {incr k} { lappend single [expr {$first + $k * $step}] }
    set double {}
    for {set k 0} {$k < 4} {incr k} { lappend double [expr {$double_first + $k * $double_step}] }
    set shifts [kick_shifts $clk [concat $single $double] $measured $skip [expr {$spacing - $skip}]]
    set phases [kick_phases $node [concat $single $double] $measured]
    set curve [isf [lrange $phases 0 $kicks-1] [lrange $shifts 0 $kicks-1] $charge $measured]
    set checks [isf [lrange $phases $kicks end] [lrange $shifts $kicks end] [expr {2 * $charge}] $measured]
    set error [linearity $curve $checks]
    check_linearity $error

    # bias over the last whole cycle before the first kick
    set edge {}
    foreach candidate $node {
        if {$candidate + $measured < $first - 0.5 * $measured} { set edge $candidate }
    }
    if {$edge eq {}} { error "the kick run has no whole cycle before the first kick" }
    set bias [bias_points $times [dict get $wave v(xring.n3)] [dict get $wave v(ring_out)] $edge $measured $bias_points]
    dict create period $measured curve $curve linearity $error bias $bias max_shift [measure::max_abs $shifts]
}

# Stage noise at the bias points: rows {phase white flicker}
proc noisesims::stage_noise {band vctrl bias} {
    variable ring_low
    variable ring_high
    variable bias_points
    if {[llength $bias] != $bias_points} { error "stage_noise: [llength $bias] bias points, the deck has $bias_points" }
    set parameters [dict create band $band vlock [format %.6f $vctrl] flow $ring_low fhigh $ring_high]
    set index 1
    foreach row $bias {
        lassign $row phase input output
        dict set parameters vin$index [format %.6f $input]
        dict set parameters vout$index [format %.6f $output]
        incr index
    }
    set log [simulate noise_stage.sp stage $parameters]
    set rows {}
    set index 1
    set silent 1
    foreach row $bias {
        lassign [white_flicker $ring_low [bench::required $log low$index] $ring_high [bench::required $log high$index]] white flicker
        if {$white > 0 && $flicker > 0} { set silent 0 }
        lappend rows [list [lindex $row 0] $white $flicker]
        incr index
    }
    if {$silent} { error "the stage's devices gave no thermal and flicker noise at any bias point" }
    return $rows
}

# Spur run: vctrl over one reference period, the net charge and the up and dn overlap
proc noisesims::spur {vctrl code cload} {
    variable tref
    set parameters [dict merge [code_parameters $code] [dict create vlock [format %.6f $vctrl] cload [format %.4e $cload]]]
    set log [simulate_starts noise_spur.sp spur $parameters]
    set start [bench::required $log period_start]
    set overlap [fitsims::overlap [bench::required $log up_rise] [bench::required $log up_fall] \
        [bench::required $log dn_rise] [bench::required $log dn_fall]]
    set wave [measure::read_wrdata [file join [setting dir] spur.dat]]
    lassign [ripple [dict get $wave time] [dict get $wave v(vctrl)] $start $tref 201] times volts
    dict create times $times volts $volts charge [bench::required $log qnet] overlap $overlap
}

# Pump: up current at the lock voltage, and the noise with both switches on as white and flicker
proc noisesims::pump {vctrl code overlap} {
    variable pump_low
    variable pump_high
    set log [simulate noise_pump.sp pump [dict merge [code_parameters $code] [dict create vlock [format %.6f $vctrl]]]]
    set up [bench::required $log icp_up]
    if {!($up > 0)} { error "the pump's up current at code $code is $up A" }
    lassign [spectrum [file join [setting dir] pump.dat] a2_hz] freqs psd
    lassign [white_flicker $pump_low [spectrum_at $freqs $psd $pump_low] $pump_high [spectrum_at $freqs $psd $pump_high]] white flicker
    dict create icp $up white [gated_white $freqs $psd $flicker $overlap] flicker $flicker
}

# Value of a spectrum at one of its frequencies, to a part in a thousand
proc noisesims::spectrum_at {freqs psd frequency} {
    foreach f $freqs value $psd {
        if {abs($f / $frequency - 1.0) < 1e-3} { return $value }
    }
    error "the spectrum has no point at $frequency Hz"
}

# A run whose hold sets vctrl through the parameter vlock. The idle pump's leakage pulls vctrl off the set
# point (17 mV at ss, 105 degC and 0.479 V). A first run within the tolerance stands; otherwise the set point is
# moved by the secant through the runs so far, aiming at a tenth of the tolerance, for up to `hold_runs` runs.
# Returns the last log.
proc noisesims::held {deck name parameters vctrl} {
    variable bias_tolerance
    variable hold_runs
    set point $vctrl
    set slope 1.0
    for {set run 1} {1} {incr run} {
        set log [simulate $deck $name [dict merge $parameters [dict create vlock [format %.6f $point]]]]
        set bias [bench::required $log bias]
        set miss [expr {abs($bias - $vctrl)}]
        if {$miss <= ($run == 1 ? $bias_tolerance : 0.1 * $bias_tolerance) || $run >= $hold_runs} { return $log }
        if {$run > 1 && $point != $last_point && $bias != $last_bias} {
            set slope [expr {($bias - $last_bias) / ($point - $last_point)}]
        }
        set last_point $point
        set last_bias $bias
        set point [expr {$point + ($vctrl - $bias) / $slope}]
    }
}

proc noisesims::check_bias {log name expected} {
    variable bias_tolerance
    set bias [bench::required $log bias]
    if {abs($bias - $expected) > $bias_tolerance} {
        error "the $name operating point sits at $bias V, not at $expected V"
    }
}

proc noisesims::filter {vctrl code cload} {
    set log [held noise_filter.sp filter [dict merge [code_parameters $code] [dict create cload [format %.4e $cload]]] $vctrl]
    check_bias $log filter $vctrl
    spectrum [file join [setting dir] filter.dat] v2_hz
}

proc noisesims::reference {} {
    set vdd [setting vdd]
    set log [simulate noise_ref.sp reference]
    check_bias $log reference [expr {$vdd / 2.0}]
    lassign [spectrum [file join [setting dir] reference.dat] v2_hz] freqs psd
    dict create freqs $freqs psd $psd slew [slew [bench::required $log t45] [bench::required $log t55] $vdd]
}

proc noisesims::divider {} {
    set vdd [setting vdd]
    set log [simulate noise_fb.sp divider]
    check_bias $log divider [expr {$vdd / 2.0}]
    lassign [spectrum [file join [setting dir] divider.dat] v2_hz] freqs psd
    set edge [simulate noise_fbedge.sp divider_edge]
    dict create freqs $freqs psd $psd slew [slew [bench::required $edge t45] [bench::required $edge t55] $vdd]
}

# The pump table's code for a band at N, from the generated table through the model's reader
proc noisesims::table_code {table band n} {
    variable root
    set script {import sys; from model.loop import read_pump_table, table_code; print(table_code(read_pump_table(sys.argv[1]), int(sys.argv[2]), int(sys.argv[3])))}
    if {[catch {exec env PYTHONPATH=$root python3 -c $script $table $band $n 2>@1} code]} { error "the pump table: $code" }
    if {![string is integer -strict $code] || $code < 1 || $code > 63} { error "the pump table gives '$code' for band $band at N = $n" }
    return $code
}

# A band and vctrl asked for in place of the lock point, as a dict like loopdeck::preset's. The vctrl must lie
# within the window thresholds, where band tracking keeps it in lock.
proc noisesims::operating_point {fit point vdd} {
    if {[catch {dict size $point}]} { error "operating_point: '$point' is no list of keys and values" }
    foreach key {band vctrl} {
        if {![dict exists $point $key]} { error "operating_point: no $key in '$point'" }
    }
    set band [dict get $point band]
    set vctrl [dict get $point vctrl]
    if {![string is integer -strict $band] || $band ni [loopdeck::bands $fit]} {
        error "operating_point: the fit holds no band '$band'"
    }
    if {![string is double -strict $vctrl] || [regexp -nocase {nan|inf} $vctrl]} {
        error "operating_point: vctrl '$vctrl' is no number"
    }
    set low [expr {$window::low_fraction * $vdd}]
    set high [expr {$window::high_fraction * $vdd}]
    if {$vctrl < $low || $vctrl > $high} {
        error "operating_point: vctrl $vctrl V lies outside the window, [format %.4f $low] to [format %.4f $high] V"
    }
    dict create band $band vctrl $vctrl law [loopdeck::law $fit $band]
}

# Every noise run at the corner, one ngspice at a time, then noise.json in dir. Returns its path. The runs sit at
# the loop bench's lock point, or at the point {band B vctrl V} when one is given.
proc noisesims::run {dir fit_path {point {}}} {
    variable root
    variable settings
    variable ndiv
    variable tref
    variable nodes
    set settings [bench::start $bench::name {HEADER NETLIST VDD TEMP CORNER}]
    dict set settings dir [file normalize $dir]
    file mkdir $dir
    set vdd [setting vdd]
    set cpu [bench::cpu]

    # the loop bench's choice (the band whose 8 GHz point lies nearest mid-rail) unless a point is given
    set fit [loopdeck::read_fit $fit_path]
    set ftarget [expr {$ndiv / $tref}]
    if {[llength $point]} {
        set preset [operating_point $fit $point $vdd]
    } else {
        set preset [loopdeck::preset $fit $ftarget $vdd]
    }
    set band [dict get $preset band]
    set vctrl [dict get $preset vctrl]
    set code [table_code [file join $root rtl pump_table.sv] $band $ndiv]
    if {![dict exists $fit filter c_load]} { error "$fit_path has no filter.c_load" }
    set cload [dict get $fit filter c_load]

    # ring
    set period [ring_period $band $vctrl [expr {1.0 / [loopdeck::frequency [dict get $preset law] $vctrl $vdd]}]]
    set ring [ring_kicks $band $vctrl $period]
    set stage [stage_noise $band $vctrl [dict get $ring bias]]

    # loop blocks
    set spur [spur $vctrl $code $cload]
    set on_fraction [expr {[dict get $spur overlap] / $tref}]
    set pump [pump $vctrl $code [dict get $spur overlap]]
    lassign [filter $vctrl $code $cload] filter_freqs filter_psd
    set reference [reference]
    set divider [divider]
    set cpu [expr {[bench::cpu] - $cpu}]

    set curve [dict get $ring curve]
    set data [list \
        corner [setting corner] vdd $vdd temp [setting temp] n $ndiv band $band \
        ring [list object [list \
            f_osc_hz [expr {1.0 / [dict get $ring period]}] vctrl $vctrl nodes $nodes \
            isf [list object [list phase [list list [lmap pair $curve {lindex $pair 0}]] \
                rad_per_c [list list [lmap pair $curve {lindex $pair 1}]]]] \
            noise [list object [list phase [list list [lmap row $stage {lindex $row 0}]] \
                white_a2_hz [list list [lmap row $stage {lindex $row 1}]] \
                flicker_a2 [list list [lmap row $stage {lindex $row 2}]]]]]] \
        pump [list object [list icp_a [dict get $pump icp] code $code on_fraction $on_fraction \
            white_a2_hz [dict get $pump white] flicker_a2 [dict get $pump flicker]]] \
        filter [list object [list freq_hz [list list $filter_freqs] vctrl_v2_hz [list list $filter_psd]]] \
        reference [list object [list freq_hz [list list [dict get $reference freqs]] \
            v2_hz [list list [dict get $reference psd]] slew_v_per_s [dict get $reference slew]]] \
        divider [list object [list freq_hz [list list [dict get $divider freqs]] \
            v2_hz [list list [dict get $divider psd]] slew_v_per_s [dict get $divider slew]]] \
        spur [list object [list period_s $tref time_s [list list [dict get $spur times]] \
            vctrl_v [list list [dict get $spur volts]] net_charge_c [dict get $spur charge]]]]

    set path [file join $dir noise.json]
    set handle [open $path w]
    puts $handle [json_object $data 0]
    close $handle

    bench::figure kick_f_osc_ghz %.4f [expr {1e-9 / [dict get $ring period]}]
    bench::figure isf_max_shift_ps %.4f [expr {1e12 * [dict get $ring max_shift]}]
    bench::figure isf_linearity_error_pct %.2f [dict get $ring linearity]
    bench::figure pump_on_fraction %.4f $on_fraction
    bench::figure reference_slew_v_per_ns %.1f [expr {1e-9 * [dict get $reference slew]}]
    bench::figure divider_slew_v_per_ns %.1f [expr {1e-9 * [dict get $divider slew]}]
    bench::figure noise_cpu_s %.1f $cpu
    return $path
}

# The kicks must stay linear: twice the charge must give twice the shift.
proc noisesims::check_linearity {error} {
    variable linearity_limit
    if {$error > $linearity_limit} {
        error "the kicks are not small: twice the charge departs from the single kicks' curve by [format %.1f $error] %"
    }
}

# Window edges (make noise-edges, outside CI)

# The band that locks ftarget nearest vctrl: of the bands whose lock point lies within the window thresholds,
# the one whose lock point is closest. Returns {band lock offset}, the offset being f / ftarget - 1 of the band
# at vctrl itself.
proc noisesims::edge_band {fit vctrl vdd ftarget} {
    set best {}
    foreach band [loopdeck::bands $fit] {
        set law [loopdeck::law $fit $band]
        set lock [loopdeck::lock_vctrl $law $ftarget $vdd]
        if {$lock eq {}} { continue }
        if {$best eq {} || abs($lock - $vctrl) < abs([lindex $best 1] - $vctrl)} {
            set best [list $band $lock [expr {[loopdeck::frequency $law $vctrl $vdd] / $ftarget - 1.0}]]
        }
    }
    if {$best eq {}} { error "edge_band: no band of the fit locks [expr {$ftarget / 1e9}] GHz inside the window" }
    return $best
}

# Where each edge is run: of the model bench's runs (one a temperature) and their bands, the band and run whose
# lock point lies nearest the edge. Runs are dicts holding their fit as `data`. Returns {edge vctrl run band lock
# offset} for the low and the high edge.
proc noisesims::edge_points {runs edges vdd ftarget} {
    if {![llength $runs]} { error "edge_points: no model run" }
    set points {}
    foreach name {low high} vctrl $edges {
        set best {}
        foreach run $runs {
            lassign [edge_band [dict get $run data] $vctrl $vdd $ftarget] band lock offset
            if {$best eq {} || abs($lock - $vctrl) < abs([lindex $best 2] - $vctrl)} {
                set best [list $run $band $lock $offset]
            }
        }
        lappend points [list $name $vctrl {*}$best]
    }
    return $points
}

# One model bench run by signoff: its case folder with the fit, the lock point's noise data, the header and the
# netlist
proc noisesims::model_run {folder} {
    set cases {}
    foreach case [glob -nocomplain -type d -directory [file join $folder spec model] *] {
        if {[file isfile [file join $case fit fit.json]]} { lappend cases $case }
    }
    if {[llength $cases] != 1} { error "$folder holds [llength $cases] model bench cases with a fit, not one" }
    set case [file normalize [lindex $cases 0]]
    set folder [file normalize $folder]
    set run [dict create folder $folder fit [file join $case fit fit.json] \
        noise [file join $case noise noise.json] header [file join $case header.spice] \
        netlist [file join $case cells.spice] init [file join $folder spice]]
    dict set run log [file join $case command.log]
    foreach key {noise header netlist log} {
        if {![file isfile [dict get $run $key]]} { error "$folder has no [file tail [dict get $run $key]] beside its fit" }
    }
    if {![file isfile [file join $folder spice .spiceinit]]} { error "$folder has no spice/.spiceinit" }
    set fit [loopdeck::read_fit [dict get $run fit]]
    foreach key {corner vdd temperature} {
        if {![dict exists $fit $key]} { error "[dict get $run fit] has no $key" }
        dict set run $key [dict get $fit $key]
    }
    foreach key {vdd temperature} {
        if {![string is double -strict [dict get $run $key]]} { error "[dict get $run fit] gives $key '[dict get $run $key]'" }
    }
    dict set run data $fit
    return $run
}

# The environment that signoff gave the model bench of a run, for noisesims::run and its ngspice runs
proc noisesims::use_run {run} {
    set ::env(SIGNOFF_HEADER) [file normalize [dict get $run header]]
    set ::env(SIGNOFF_NETLIST) [file normalize [dict get $run netlist]]
    set ::env(SPICE_USERINIT_DIR) [file normalize [dict get $run init]]
    set ::env(SIGNOFF_VDD) [dict get $run vdd]
    set ::env(SIGNOFF_TEMP) [dict get $run temperature]
    set ::env(SIGNOFF_CORNER) [dict get $run corner]
}

# The jitter estimate of one noise.json against its fit: the figures of `python3 -m model jitter` as a dict
proc noisesims::jitter {fit_path noise_path} {
    variable root
    if {[catch {exec env PYTHONPATH=$root python3 -m model jitter --fit $fit_path --noise $noise_path \
            --table [file join $root rtl pump_table.sv] 2>@1} log]} {
        error "jitter of $noise_path: $log"
    }
    set figures [dict create]
    foreach name {jitter_rms_ps jitter_ring_pct jitter_pump_pct jitter_filter_pct jitter_reference_pct
            jitter_divider_pct pn_1mhz_dbc pn_10mhz_dbc spur_dbc noise_band noise_code noise_vctrl
            noise_kvco_ghz_per_v noise_icp_ua} {
        dict set figures $name [bench::required $log $name]
    }
    return $figures
}

# The ring's frequency in a noise.json, from its kick run
proc noisesims::ring_frequency {noise_path} {
    set handle [open $noise_path]
    set text [read $handle]
    close $handle
    if {[catch {::json::json2dict $text} data] || ![dict exists $data ring f_osc_hz]} { error "$noise_path holds no ring.f_osc_hz" }
    set value [dict get $data ring f_osc_hz]
    if {![string is double -strict $value] || !($value > 0)} { error "$noise_path gives ring.f_osc_hz '$value'" }
    return $value
}

# The kicks and bias points (and the other noise runs, which follow vctrl) at both window edges, each with the
# band that runs at 8 GHz there, beside the lock points of the model bench's runs. Writes the table and the
# figures to out/noise_edges.log and prints them.
proc noisesims::edges {out folders} {
    variable ndiv
    variable tref
    set bench::name noise-edges
    if {![llength $folders]} { error "no model bench run given" }
    set runs [lmap folder $folders {model_run $folder}]
    set first [lindex $runs 0]
    foreach run [lrange $runs 1 end] {
        foreach key {corner vdd} {
            if {[dict get $run $key] != [dict get $first $key]} {
                error "the model runs differ in $key: [dict get $first $key] and [dict get $run $key]"
            }
        }
    }
    set vdd [dict get $first vdd]
    set ftarget [expr {$ndiv / $tref}]
    file mkdir $out

    set rows {}
    foreach run $runs {
        set cpu [bench::required [bench::read_text [dict get $run log]] noise_cpu_s]
        lappend rows [list lock [dict get $run temperature] [dict get $run fit] [dict get $run noise] $cpu]
    }
    foreach point [edge_points $runs [window::edges $vdd] $vdd $ftarget] {
        lassign $point name vctrl run band lock offset
        puts "noise-edges: $name edge at [format %.4f $vctrl] V, band $band at [dict get $run temperature] degC, which\
            locks at [format %.4f $lock] V and runs [format %+.2f [expr {100 * $offset}]] % from\
            [format %g [expr {$ftarget / 1e9}]] GHz at the edge by the fit"
        use_run $run
        set cpu [bench::cpu]
        set noise [run [file join $out $name] [dict get $run fit] [dict create band $band vctrl [format %.6f $vctrl]]]
        lappend rows [list $name [dict get $run temperature] [dict get $run fit] $noise [expr {[bench::cpu] - $cpu}]]
    }

    set lines [list "# noise-edges: [dict get $first corner], vdd [dict get $first vdd] V; model estimates from schematic kicks and .noise" \
        [format "%-6s %6s %5s %5s %8s %8s %9s %8s %6s %6s %6s %6s %6s %9s %7s" point temp_c band code vctrl_v f_ring_ghz \
            kvco_ghz_v jitter_ps ring% pump% filt% ref% div% pn1m_dbc cpu_s]]
    set figures {}
    set jitters {}
    foreach row $rows {
        lassign $row name temp fit_path noise_path cpu
        set result [jitter $fit_path $noise_path]
        set label [expr {$name eq "lock" ? "lock_[format %g $temp]c" : "${name}_edge"}]
        lappend lines [format "%-6s %6g %5d %5d %8.4f %8.4f %9.4f %8.3f %6.2f %6.2f %6.2f %6.2f %6.2f %9.2f %7.1f" \
            $name $temp [dict get $result noise_band] [dict get $result noise_code] [dict get $result noise_vctrl] \
            [expr {1e-9 * [ring_frequency $noise_path]}] [dict get $result noise_kvco_ghz_per_v] \
            [dict get $result jitter_rms_ps] [dict get $result jitter_ring_pct] [dict get $result jitter_pump_pct] \
            [dict get $result jitter_filter_pct] [dict get $result jitter_reference_pct] \
            [dict get $result jitter_divider_pct] [dict get $result pn_1mhz_dbc] $cpu]
        lappend figures "${label}_jitter_rms_ps = [dict get $result jitter_rms_ps]"
        lappend figures "${label}_noise_cpu_s = [format %.1f $cpu]"
        lappend jitters [dict get $result jitter_rms_ps]
    }
    set spread [expr {[tcl::mathfunc::max {*}$jitters] - [tcl::mathfunc::min {*}$jitters]}]
    lappend figures "jitter_spread_ps = [format %.3f $spread]"

    set text [join [concat $lines $figures] \n]
    set handle [open [file join $out noise_edges.log] w]
    puts $handle $text
    close $handle
    puts $text
}

proc noisesims::main {arguments} {
    set arguments [lassign $arguments command out]
    if {$command ne "edges" || $out eq "" || ![llength $arguments]} {
        puts stderr "usage: tclsh scripts/noisesims.tcl edges OUT MODEL_RUN ?MODEL_RUN ...?"
        exit 2
    }
    if {[catch {edges $out $arguments} message]} {
        puts stderr "noise-edges: $message"
        exit 1
    }
}

# sourced by the model bench or a test, only the procedures are defined
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    noisesims::main $::argv
}
