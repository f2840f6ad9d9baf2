# fitsims: block simulations at the bench's corner and the model fit made from them

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] window.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval fitsims {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Bands and control points of the oscillator law, at the corner's temperature and at both ends of the
    # range. The check band is left out of the fit and only judged.
    variable fit_bands {0 10 21 31}
    variable check_bands {26}
    variable fractions {0.25 0.375 0.5 0.625 0.75}
    variable drift_temperatures {0 105}
    variable periods 4
    variable attempts 3

    # Log lines that a run may hold: a measure that found too few edges (the plateau is retried longer), and
    # the operating point's singular-matrix warning on a ring node, which gmin stepping resolves.
    variable allowed {{^\s*error:? +measure.*} {.*measure.*failed.*} {^\s*Warning: singular matrix: +check node .*}}

    # pump codes measured on their own; every other code is the sum of its bits
    variable pump_codes {1 2 4 8 16 32 63}

    # Prescaler search: the bracket (GHz) and the ratio to which the limit is found, that of five halvings of
    # 4 to 32 GHz in log frequency. The search starts from the fit's fastest oscillator point and drops to
    # presc_low only where the prescaler fails there.
    variable presc_low 4.0
    variable presc_high 32.0
    variable presc_ratio 1.0671
    variable presc_settle 2
    variable presc_counted 6

    # The loop bench's band search holds vctrl at mid-rail, as the chip's search does.
    variable search_fraction 0.5

    # ring load on vctrl from each oscillator run, farads
    variable loads {}

    # the corner's settings, from bench::start
    variable settings [dict create]
}

# A setting of the corner, read by bench::start in run; the numeric ones must be numbers
proc fitsims::setting {name} {
    variable settings
    return [dict get $settings $name]
}

proc fitsims::number {name} {
    set value [setting $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { error "SIGNOFF_[string toupper $name] '$value' is not a number" }
    return $value
}

proc fitsims::bits {value width} {
    set bits [dict create]
    for {set index 0} {$index < $width} {incr index} {
        dict set bits $index [expr {($value >> $index) & 1}]
    }
    return $bits
}

# One band at one temperature: frequency (Hz) at each control fraction, or "short" where a plateau held too
# few edges. The plateaus are sized from an estimate of the longest period, the time step from the shortest.
proc fitsims::osc_run {dir band temperature period} {
    variable root
    variable allowed
    variable loads
    variable fractions
    variable periods
    set name [format "osc_b%02d_t%s" $band $temperature]
    set parameters [dict create temperature $temperature]
    dict for {index bit} [bits $band 5] { dict set parameters b$index $bit }
    set index 0
    foreach fraction $fractions { dict set parameters x[incr index] $fraction }
    dict set parameters tplateau [format %.4e [expr {($periods + 1.5) * $period * 1.1}]]
    set step [expr {min(2.5e-12, $period / 70.0)}]
    dict set parameters tmax [format %.3e $step]
    set deck [bench::deck [file join $root benches fitosc.sp] [file join $dir $name.sp] $parameters]
    set log [bench::ngspice $deck $allowed]
    # The charge on the step from the third plateau to the fourth, less the bench's own capacitor, is the ring's.
    set step [expr {([lindex $fractions 3] - [lindex $fractions 2]) * [number vdd]}]
    lappend loads [ring_load [bench::required $log qstep] $step [expr {20e-15 * [number cscale]}]]

    set frequencies {}
    for {set index 1} {$index <= [llength $fractions]} {incr index} {
        lappend frequencies [frequency [bench::value $log ta$index] [bench::value $log tb$index] $periods]
    }
    return $frequencies
}

# Frequency from the first and last rising edge of a count of periods; "short" when either edge is missing
# or they are out of order
proc fitsims::frequency {first last periods} {
    if {$first eq {} || $last eq {}} { return short }
    if {![string is double -strict $first] || ![string is double -strict $last]} { error "edge times '$first' '$last' are not numbers" }
    if {$last <= $first} { return short }
    return [expr {$periods / ($last - $first)}]
}

# Capacitance behind the control input from the charge that a voltage step drew through its source (which
# ngspice gives as negative), less the bench's own capacitor
proc fitsims::ring_load {charge step bench} {
    if {$step == 0} { error "ring_load: no voltage step" }
    set load [expr {-$charge / $step - $bench}]
    if {$load < 0} { error "ring_load: the step drew less charge than the bench capacitor alone ($charge C)" }
    return $load
}

# A band with retries: the period estimate grows while any point came out short
proc fitsims::osc_band {dir band temperature period} {
    variable attempts
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        set frequencies [osc_run $dir $band $temperature $period]
        if {"short" ni $frequencies} { return $frequencies }
        set period [expr {$period * 2.5}]
    }
    error "band $band at $temperature degC gave too few edges in $attempts attempts"
}

# One band at one control fraction of vdd: the frequency (Hz), with the plateau grown while it is short
proc fitsims::osc_point {dir band temperature fraction period} {
    variable root
    variable allowed
    variable periods
    variable attempts
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        set parameters [dict create temperature $temperature x $fraction]
        dict for {index bit} [bits $band 5] { dict set parameters b$index $bit }
        dict set parameters tplateau [format %.4e [expr {($periods + 1.5) * $period * 1.1}]]
        dict set parameters tmax [format %.3e [expr {min(2.5e-12, $period / 70.0)}]]
        set name [format "point_b%02d_t%s_%d" $band $temperature $attempt]
        set deck [bench::deck [file join $root benches fitoscpoint.sp] [file join $dir $name.sp] $parameters]
        set log [bench::ngspice $deck $allowed]
        set frequency [frequency [bench::value $log ta] [bench::value $log tb] $periods]
        if {$frequency ne "short"} { return $frequency }
        set period [expr {$period * 2.5}]
    }
    error "band $band at $temperature degC gave too few edges at $fraction vdd in $attempts attempts"
}

# The bands either side of a target frequency: bisection for the slowest band whose frequency (from the
# command prefix measure, called with the band) reaches the target, then that band and the one below it.
# Frequency rises with the band at any vctrl, so the lock point of every other band lies farther from the
# point measured. One band is returned at either end of the range. Returns the bands and a dict of the
# frequencies measured.
proc fitsims::search_bands {measure target} {
    set below -1
    set above 32
    set measured [dict create]
    while {$above - $below > 1} {
        set band [expr {($below + $above) / 2}]
        set frequency [{*}$measure $band]
        if {![string is double -strict $frequency] || !($frequency > 0)} { error "band $band: '$frequency' is no frequency" }
        dict set measured $band $frequency
        if {$frequency >= $target} { set above $band } else { set below $band }
    }
    list [lmap band [list $below $above] { if {$band < 0 || $band > 31} continue; set band }] $measured
}

# A search point: the band at mid-rail, its plateau sized as in osc_points
proc fitsims::search_point {dir temperature band} {
    variable search_fraction
    osc_point $dir $band $temperature $search_fraction [expr {150e-12 * (1.0 + 5.0 * (31 - $band) / 31.0)}]
}

# The loop bench's oscillator points: single points at mid-rail from the search, marked search, and the
# bands around the target at the five control points, marked fit, all at the corner's temperature
proc fitsims::lock_band_points {dir target} {
    variable fractions
    variable search_fraction
    set vdd [number vdd]
    set temperature [number temp]
    lassign [search_bands [list fitsims::search_point $dir $temperature] $target] bands measured
    set rows {}
    dict for {band frequency} $measured {
        lappend rows [list $temperature $band [format %.6f [expr {$search_fraction * $vdd}]] [format %.6e $frequency] search]
    }
    foreach band $bands {
        # plateaus sized from the band's period at mid-rail with a fifth to spare
        set frequencies [osc_band $dir $band $temperature [expr {1.2 / [dict get $measured $band]}]]
        foreach fraction $fractions frequency $frequencies {
            lappend rows [list $temperature $band [format %.6f [expr {$fraction * $vdd}]] [format %.6e $frequency] fit]
        }
    }
    return $rows
}

# Oscillator points as rows {temperature band vctrl hz use}, use being fit or check. Every temperature gets
# the same bands, the fastest first.
proc fitsims::osc_points {dir} {
    variable fit_bands
    variable check_bands
    variable fractions
    variable drift_temperatures
    set vdd [number vdd]
    set corner_temperature [number temp]
    set temperatures [list $corner_temperature]
    foreach temperature $drift_temperatures {
        if {$temperature != $corner_temperature} { lappend temperatures $temperature }
    }

    # Period estimates: the same band at the corner's temperature with a fifth to spare, else the fastest
    # band at this temperature scaled by six for the slowest.
    set rows {}
    set slowest [dict create]
    foreach temperature $temperatures {
        foreach band [lsort -integer -decreasing [concat $fit_bands $check_bands]] {
            if {[dict exists $slowest $corner_temperature $band]} {
                set period [expr {1.2 * [dict get $slowest $corner_temperature $band]}]
            } elseif {[dict exists $slowest $temperature 31]} {
                set period [expr {[dict get $slowest $temperature 31] * (1.0 + 5.0 * (31 - $band) / 31.0)}]
            } else {
                set period [expr {150e-12 * (1.0 + 5.0 * (31 - $band) / 31.0)}]
            }
            set frequencies [osc_band $dir $band $temperature $period]
            dict set slowest $temperature $band [expr {1.0 / [tcl::mathfunc::min {*}$frequencies]}]
            set use [expr {$band in $fit_bands ? "fit" : "check"}]
            foreach fraction $fractions frequency $frequencies {
                lappend rows [list $temperature $band [format %.6f [expr {$fraction * $vdd}]] [format %.6e $frequency] $use]
            }
        }
    }
    return $rows
}

proc fitsims::write_csv {path header rows} {
    set handle [open $path w]
    puts $handle [join $header ,]
    foreach row $rows { puts $handle [join $row ,] }
    close $handle
    return $path
}

# Pump: output current of each code bit and of code 63 (or of the codes given) against the output voltage,
# up and down, at tenths of vdd and next to each rail
proc fitsims::pump_points {dir {codes {}}} {
    variable root
    variable allowed
    variable pump_codes
    if {![llength $codes]} { set codes $pump_codes }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 1 || $code > 63} { error "pump code '$code' is not 1 to 63" }
    }
    set rows {}
    foreach code $codes {
        set parameters [dict create]
        dict for {index bit} [bits $code 6] { dict set parameters icp$index $bit }
        set deck [bench::deck [file join $root benches fitpump.sp] [file join $dir pump_$code.sp] $parameters]
        set log [bench::ngspice $deck $allowed]
        for {set tenth 0} {$tenth <= 10} {incr tenth} {
            # the up pump's current flows into Vout, the down pump's out of Eout
            set up [bench::required $log iup$tenth]
            set down [expr {-[bench::required $log idn$tenth]}]
            set fraction [expr {$tenth == 0 ? 0.01 : $tenth == 10 ? 0.99 : $tenth / 10.0}]
            lappend rows [list $code [format %.2f $fraction] [format %.6e $up] [format %.6e $down]]
        }
        set window [dict create vlo [bench::required $log vlo] vhi [bench::required $log vhi] vmid [bench::required $log vmid]]
    }
    return [list $rows $window]
}

# Divider clock edge to fb, modulo the clock period
proc fitsims::feedback_delay {dir} {
    variable root
    variable allowed
    set deck [bench::deck [file join $root benches fitfb.sp] [file join $dir fb.sp]]
    set log [bench::ngspice $deck $allowed]
    return [delay [bench::required $log tfb2] [bench::required $log tclk] [expr {1.0 / 8e9}]]
}

# Delay of an output edge after the clock edge before it, the clock running with the given period from its
# first edge at the divider
proc fitsims::delay {edge clock period} {
    if {$period <= 0} { error "delay: period $period" }
    if {$edge < $clock} { error "delay: the output edge at $edge s comes before the first clock edge at $clock s" }
    return [expr {fmod($edge - $clock, $period)}]
}

# Whether presc45 divides exactly at fin (Hz) by the modulus
proc fitsims::presc_divides {dir fin modulus} {
    variable root
    variable presc_settle
    variable presc_counted
    set period [expr {1.0 / $fin}]
    set name [format "presc_div%d_%.2fghz" $modulus [expr {$fin / 1e9}]]
    set parameters [dict create fin [format %.6e $fin] modulus $modulus settle $presc_settle counted $presc_counted \
        tmax [format %.3e [expr {min(2.5e-12, $period / 30.0)}]]]
    set deck [bench::deck [file join $root benches fitpresc.sp] [file join $dir $name.sp] $parameters]

    # wrdata writes into the working directory
    set here [pwd]
    cd $dir
    set failed [catch {bench::ngspice $deck} message]
    cd $here
    if {$failed} { error $message }
    set wave [file join $dir $name.dat]
    if {![file isfile [file join $dir fitpresc.dat]]} { error "$name wrote no wave, see [file rootname $deck].log" }
    file rename -force [file join $dir fitpresc.dat] $wave
    set wave [measure::read_wrdata $wave]
    foreach column {time v(clk) v(out)} {
        if {![dict exists $wave $column]} { error "$name wrote no $column" }
    }

    set counts [presc_counts [dict get $wave time] [dict get $wave v(clk)] [dict get $wave v(out)] [number vdd]]
    return [divides $counts $presc_settle $presc_counted $modulus]
}

# Input edges in each output period of the prescaler, from its clock and output samples.
# The count starts at the first rising edge of out after out has been below a third of vdd with the
# clock running. Under uic the divide-by-2 can come up near vdd/2 and cross it several times before it
# takes a state (ss, 0 degC), and those crossings are no periods. From there on every crossing of vdd/2
# counts, a runt included.
proc fitsims::presc_counts {times clk out vdd} {
    if {!($vdd > 0)} { error "presc_counts: vdd '$vdd'" }
    set half [expr {$vdd / 2.0}]
    set clk_edges [measure::crossings $times $clk $half rise]
    if {![llength $clk_edges]} { error "presc_counts: the clock never rises" }
    set armed {}
    foreach time $times level $out {
        if {$time > [lindex $clk_edges 0] && $level < $vdd / 3.0} {
            set armed $time
            break
        }
    }
    if {$armed eq {}} { return {} }
    set out_edges [measure::inside [measure::crossings $times $out $half rise] $armed [lindex $times end]]
    if {[llength $out_edges] < 2} { return {} }
    measure::counts_between $clk_edges $out_edges
}

# Whether every output period after the first settle ones takes exactly modulus input periods, with at
# least counted periods judged; fewer is a divider that stopped
proc fitsims::divides {counts settle counted modulus} {
    set judged [lrange $counts $settle end]
    if {[llength $judged] < $counted} { return 0 }
    foreach count $judged {
        if {$count != $modulus} { return 0 }
    }
    return 1
}

# Highest input frequency at which both moduli divide exactly. Divide-by-5 is bisected in log frequency from
# the fastest point of the oscillator file in dir up to presc_high; divide-by-4, normally the faster, is then
# tried there and bisected below it if it fails. We start from the fastest point because the model only
# needs the limit above the ring's reach (1.5 to 1.7 times it in the fits so far), and that bracket of about
# 2 to 3 takes a step less than 4 to 32 GHz with no runs at 4 GHz, the dearest. Where the prescaler fails at
# the fastest point, the search runs from presc_low up to it.
proc fitsims::prescaler_limit {dir} {
    variable presc_low
    variable presc_high
    set low [fastest_point [file join $dir osc.csv]]
    set high [expr {$presc_high * 1e9}]
    if {$low >= $high} { error [format "the oscillator's fastest point %.3f GHz lies above the bracket" [expr {$low / 1e9}]] }
    if {![presc_divides $dir $low 5] || ![presc_divides $dir $low 4]} {
        set high $low
        set low [prescaler_bound $dir [expr {$presc_low * 1e9}]]
    }
    set limit [bisect $dir 5 $low $high]
    if {$limit > $low && ![presc_divides $dir $limit 4]} { set limit [bisect $dir 4 $low $limit] }
    return $limit
}

# Highest frequency (Hz) of an oscillator file's rows, fit and check points alike
proc fitsims::fastest_point {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [split [lindex $lines 0] ,]
    set column [lsearch -exact $header hz]
    if {$column < 0} { error "$path has no hz column" }
    set fastest {}
    foreach line [lrange $lines 1 end] {
        set value [lindex [split $line ,] $column]
        if {![string is double -strict $value] || !($value > 0)} { error "$path: '$value' is no frequency" }
        if {$fastest eq {} || $value > $fastest} { set fastest $value }
    }
    if {$fastest eq {}} { error "$path holds no oscillator point" }
    return $fastest
}

# A frequency at which both moduli divide exactly, which bounds the prescaler's limit from below; an error
# when either fails there
proc fitsims::prescaler_bound {dir frequency} {
    foreach modulus {5 4} {
        if {![presc_divides $dir $frequency $modulus]} {
            error [format "the prescaler does not divide by %d at %.3f GHz" $modulus [expr {$frequency / 1e9}]]
        }
    }
    return $frequency
}

# Highest frequency found to divide by the modulus, halving the bracket in log frequency until it spans no
# more than presc_ratio; low is taken to divide and high is not tried
proc fitsims::bisect {dir modulus low high} {
    variable presc_ratio
    if {!($low > 0) || !($high > $low)} { error "bisect: bracket $low to $high Hz" }
    while {$high / $low > $presc_ratio} {
        set middle [expr {sqrt($low * $high)}]
        if {[presc_divides $dir $middle $modulus]} { set low $middle } else { set high $middle }
    }
    return $low
}

# The filter's elements from the text of circuits/lpf.sp, each as {value*rscale} or {value*cscale}, at the
# given scales
proc fitsims::filter_values {text rscale cscale} {
    set units {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 k 1e3 meg 1e6}
    set values [dict create]
    foreach name {R1 C1 C2 R3 C3} {
        if {![regexp -line -nocase "^$name\\s+\\S+\\s+\\S+\\s+\\{(\[0-9.eE+-\]+)(\[a-z\]*)\\*(\[rc\])scale\\}" $text -> value unit scale]} {
            error "the filter has no $name with a {value*rscale} or {value*cscale}"
        }
        set unit [string tolower $unit]
        if {![dict exists $units $unit]} { error "the filter's $name has the unit '$unit'" }
        if {[string index $name 0] ne [string toupper $scale]} { error "the filter's $name is scaled by ${scale}scale" }
        dict set values [string tolower $name] [expr {$value * [dict get $units $unit] * ($scale eq "r" ? $rscale : $cscale)}]
    }
    return $values
}

# Preset from the low window edge: times to 1 - 1/e of the way on the C1 node and on vctrl, and vmid
proc fitsims::preset_times {dir} {
    variable root
    variable allowed
    set start 0.2
    set deck [bench::deck [file join $root benches fitpreset.sp] [file join $dir preset.sp] [dict create start $start]]
    set log [bench::ngspice $deck $allowed]
    # the preset edge is at 1 ns
    return [dict create start [expr {$start * [number vdd]}] vmid [bench::required $log vmid_end] \
        c1 [expr {[bench::required $log t_c1] - 1.01e-9}] vctrl [expr {[bench::required $log t_vctrl] - 1.01e-9}]]
}

# Time both pump currents are on when the reference and fb edges arrive together: from the later rising edge
# of up and dn to the earlier falling one
proc fitsims::pfd_reset {dir} {
    variable root
    variable allowed
    set deck [bench::deck [file join $root benches fitpfd.sp] [file join $dir pfd.sp]]
    set log [bench::ngspice $deck $allowed]
    return [overlap [bench::required $log up_rise] [bench::required $log up_fall] \
        [bench::required $log dn_rise] [bench::required $log dn_fall]]
}

proc fitsims::overlap {first_on first_off second_on second_off} {
    if {$first_off <= $first_on || $second_off <= $second_on} { error "overlap: a pulse ends before it starts" }
    set overlap [expr {min($first_off, $second_off) - max($first_on, $second_on)}]
    if {$overlap <= 0} { error "overlap: the two pulses do not overlap" }
    return $overlap
}

# Every block simulation at the corner, one ngspice at a time, then the fit. Returns the fit file's path.
# For the loop bench (purpose loop) the fit holds only what its settling reads: the bands around target
# at the corner's temperature, the pump at the codes that the command prefix codes returns when called with
# those bands' laws (as a loop fit's oscillator member), the PFD, the feedback delay, the filter and a
# frequency at which the prescaler divides.
proc fitsims::run {dir {purpose model} {target {}} {codes {}}} {
    variable root
    variable loads
    variable settings
    switch -- $purpose {
        model {}
        loop {
            if {![string is double -strict $target] || $target <= 0} { error "fitsims::run: the loop fit needs a target frequency, not '$target'" }
            if {![llength $codes]} { error "fitsims::run: the loop fit needs the command that gives its pump codes" }
        }
        default { error "fitsims::run: purpose '$purpose' is neither model nor loop" }
    }
    set settings [bench::start $bench::name {HEADER NETLIST VDD TEMP CORNER PROCESS RSCALE CSCALE}]
    file mkdir $dir
    set loads {}

    if {$purpose eq "model"} {
        set osc [write_csv [file join $dir osc.csv] {temperature band vctrl hz use} [osc_points $dir]]
        lassign [pump_points $dir] pump_rows window
        set preset [preset_times $dir]
    } else {
        set rows [lock_band_points $dir $target]
        set osc [write_csv [file join $dir osc.csv] {temperature band vctrl hz use} $rows]
        lassign [pump_points $dir [{*}$codes [band_laws $osc]]] pump_rows window
        # The prescaler is tried at the fastest point fitted, above any frequency the loop's settling reaches.
        set fastest [tcl::mathfunc::max {*}[lmap row $rows {if {[lindex $row 4] ne "fit"} continue; lindex $row 3}]]
        set bound [prescaler_bound $dir $fastest]
    }
    set pump [write_csv [file join $dir pump.csv] {code vfraction up down} $pump_rows]
    set reset [pfd_reset $dir]
    set delay [feedback_delay $dir]
    if {$purpose eq "model"} { set limit [prescaler_limit $dir] }
    set handle [open [file join $root circuits lpf.sp]]
    set filter [filter_values [read $handle] [number rscale] [number cscale]]
    close $handle
    if {![llength $loads]} { error "no oscillator run gave the ring's load on vctrl" }
    set load [expr {[::tcl::mathop::+ {*}$loads] / [llength $loads]}]

    set path [file join $dir fit.json]
    set source [file normalize $dir]
    if {[string first $root/ $source] == 0} { set source [string range $source [string length $root/] end] }
    set command [list python3 -m model fit --out $path --corner [setting corner] \
        --process [setting process] --vdd [number vdd] --temperature [number temp] \
        --rscale [number rscale] --cscale [number cscale] --osc $osc --pump $pump \
        --filter [join [lmap {key value} $filter {format %s=%.6e $key $value}] ,] --c-load [format %.4e $load] \
        --window [format %.6f,%.6f,%.6f [dict get $window vlo] [dict get $window vhi] [dict get $window vmid]] \
        --pfd-reset [format %.4e $reset] --feedback-delay [format %.4e $delay] --run $source]
    if {$purpose eq "model"} {
        lappend command --preset [format %.6f,%.6f,%.4e,%.4e [dict get $preset start] [dict get $preset vmid] \
            [dict get $preset c1] [dict get $preset vctrl]] --prescaler-limit [format %.4e $limit]
    } else {
        lappend command --scope loop --prescaler-divides [format %.4e $bound]
    }
    if {[catch {exec {*}$command 2>@1} message]} { error "the model fit failed: $message" }
    return $path
}

# The laws of the bands with fit points in an oscillator file, as a loop fit's oscillator member
proc fitsims::band_laws {osc} {
    variable root
    package require json
    set here [pwd]
    cd $root
    set failed [catch {exec python3 -m model bands --osc [file normalize [file join $here $osc]] --vdd [number vdd] \
        --temperature [number temp] 2>@1} text]
    cd $here
    if {$failed} { error "the band laws failed: $text" }
    if {![::json::validate $text]} { error "the band laws are no JSON: [string range $text 0 200]" }
    return [::json::json2dict $text]
}
