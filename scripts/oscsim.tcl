# oscsim: ring band sweeps and the 8 GHz preset, shared by the osc and loop benches

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] window.tcl]

namespace eval oscsim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable deck [file join $root benches osc.sp]

    # counted periods a plateau, and the deck's plateaus: five window points, then the rail
    variable periods 6
    variable window_points 5

    # A band is faster than the one below it at every point, so that band's periods bound the next
    # band's. Without a measured neighbour the period is taken linear in the band between bands 0 and
    # 31, which is up to a third off at low control voltages. Without either, any lower band bounds it,
    # and failing that a guess; a band whose plateaus were too short runs again with longer ones.
    variable points_per_cycle 50
    variable neighbour_margin 1.05
    variable model_margin 1.4
    variable guess 0.8e-9
    variable attempts 3
    variable stretch 2.5

    # Time step where a band's frequency is not known: band 31 runs some five times faster than band 0.
    variable blind_step_slow 3e-12
    variable blind_step_fast 1e-12

    # Band 0 has every bank switch closed, so no plate floats and the first plateau needs no long wait.
    variable settle_band0 1n

    # band -> supply power in mW at each point, and the last preset's operating point
    variable power [dict create]
    variable last [dict create]
}

proc oscsim::vdd {} {
    if {![info exists ::env(SIGNOFF_VDD)] || $::env(SIGNOFF_VDD) eq ""} { error "SIGNOFF_VDD is not set" }
    set value $::env(SIGNOFF_VDD)
    if {![string is double -strict $value] || $value <= 0} { error "SIGNOFF_VDD '$value' is not a voltage" }
    return $value
}

# The window points in volts: evenly from the lower to the upper edge of the vwin window
proc oscsim::window {vdd} {
    variable window_points
    lassign [window::edges $vdd] low high
    if {!($high > $low)} { error "the window [format {%.4f to %.4f} $low $high] V is empty" }
    set last [expr {$window_points - 1}]
    lmap index [lrange {0 1 2 3 4 5 6 7 8} 0 $last] {expr {$low + ($high - $low) * $index / double($last)}}
}

# The control voltages of a band run: the window points, then vdd
proc oscsim::controls {vdd} {
    concat [window $vdd] [list $vdd]
}

# Frequencies (GHz) and supply power (mW) of each plateau from a log, in plateau order. A plateau whose
# edges were not all found inside it comes back as "short"; a log without the plateau ends is garbled.
proc oscsim::results {log count vdd} {
    variable periods
    set points {}
    for {set index 1} {$index <= $count} {incr index} {
        set end [bench::value $log end$index]
        if {$end eq {}} { error "the log has no end of plateau $index" }
        set values [lmap name {ta tb qa qb} {bench::value $log $name$index}]
        if {{} in $values} {
            lappend points short
            continue
        }
        lassign $values first last charge_first charge_last
        if {$last > $end || $last <= $first} {
            lappend points short
            continue
        }
        set milliwatts [expr {($charge_last - $charge_first) * 1e-12 / ($last - $first) * $vdd * 1e3}]
        if {$milliwatts <= 0} { error "plateau $index draws no supply power ($milliwatts mW)" }
        lappend points [list [expr {$periods / ($last - $first) / 1e9}] $milliwatts]
    }
    return $points
}

# Longest period to expect at each control voltage of a band, in seconds, and the time step
proc oscsim::expected {band table count} {
    variable points_per_cycle
    variable neighbour_margin
    variable model_margin
    variable guess
    variable blind_step_slow
    variable blind_step_fast
    set below [expr {$band - 1}]
    if {[dict exists $table $below]} {
        set periods [lmap frequency [dict get $table $below] {expr {1.0 / ($frequency * 1e9)}}]
        return [dict create periods [lmap period $periods {expr {$neighbour_margin * $period}}] \
            step [expr {[tcl::mathfunc::min {*}$periods] / $points_per_cycle}]]
    }
    if {[dict exists $table 0] && [dict exists $table 31]} {
        set periods [lmap slow [dict get $table 0] fast [dict get $table 31] {
            expr {(1.0 / $fast + (1.0 / $slow - 1.0 / $fast) * (31 - $band) / 31.0) / 1e9}
        }]
        return [dict create periods [lmap period $periods {expr {$model_margin * $period}}] \
            step [expr {[tcl::mathfunc::min {*}$periods] / $points_per_cycle}]]
    }
    set step [expr {$blind_step_slow + ($blind_step_fast - $blind_step_slow) * $band / 31.0}]
    set lower [lmap known [lsort -integer [dict keys $table]] {if {$known >= $band} continue; set known}]
    if {[llength $lower]} {
        set frequencies [dict get $table [lindex $lower end]]
        return [dict create periods [lmap frequency $frequencies {expr {1.0 / ($frequency * 1e9)}}] step $step]
    }
    return [dict create periods [lrepeat $count $guess] step $step]
}

# Runs each band, lowest first and one at a time, over the window points and the rail.
# Returns band -> frequencies in GHz; oscsim::power gets the milliwatts.
proc oscsim::sweep {dir bands} {
    variable deck
    variable periods
    variable attempts
    variable stretch
    variable settle_band0
    variable power
    set vdd [vdd]
    foreach band $bands {
        if {![string is integer -strict $band] || $band < 0 || $band > 31} { error "band '$band' is not 0 to 31" }
    }
    set controls [controls $vdd]
    set count [llength $controls]
    file mkdir $dir

    set table [dict create]
    foreach band [lsort -integer -unique $bands] {
        set expected [expected $band $table $count]
        set lengths [dict get $expected periods]
        set parameters [dict create band $band periods $periods step [format %.4e [dict get $expected step]]]
        if {$band == 0} { dict set parameters settle_first $settle_band0 }
        foreach volt $controls index {1 2 3 4 5 6} {
            dict set parameters v$index [format %.5f $volt]
        }
        for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
            foreach length $lengths index {1 2 3 4 5 6} {
                dict set parameters period$index [format %.4e $length]
            }
            set run [bench::deck $deck [file join $dir band$band.sp] $parameters]
            set log [bench::ngspice $run {{^Error: measure .*}}]
            set points [results $log $count $vdd]
            if {"short" ni $points} { break }
            set lengths [lmap length $lengths {expr {$length * $stretch}}]
        }
        if {"short" in $points} {
            error "band $band gave too few edges in $attempts attempts; see [file rootname $run].log"
        }
        dict set table $band [lmap point $points {lindex $point 0}]
        dict set power $band [lmap point $points {lindex $point 1}]
    }
    return $table
}

# The band of a table whose vctrl at ftarget lies nearest vdd/2, and that vctrl; empty if none reaches it
proc oscsim::nearest {table volts ftarget vdd} {
    if {![dict size $table]} { error "nearest: the table holds no bands" }
    set best [list "" ""]
    dict for {band frequencies} $table {
        set volt [crossing $volts [lrange $frequencies 0 [expr {[llength $volts] - 1}]] $ftarget]
        if {$volt eq ""} { continue }
        if {[lindex $best 0] eq "" || abs($volt - $vdd / 2.0) < abs([lindex $best 1] - $vdd / 2.0)} {
            set best [list $band $volt]
        }
    }
    return $best
}

# Lowest and highest frequency of a band over the window points, which lead its list
proc oscsim::span {frequencies} {
    variable window_points
    set inside [lrange $frequencies 0 [expr {$window_points - 1}]]
    if {[llength $inside] < $window_points} { error "a band has [llength $inside] window points, not $window_points" }
    return [list [tcl::mathfunc::min {*}$inside] [tcl::mathfunc::max {*}$inside]]
}

# Overlap of two bands' spans in percent of the wider range, the smaller of the two shares.
# A gap comes out negative.
proc oscsim::overlap {span other} {
    lassign $span low high
    lassign $other other_low other_high
    if {min($high - $low, $other_high - $other_low) <= 0} { error "a band does not tune over the window" }
    set range [expr {max($high - $low, $other_high - $other_low)}]
    return [expr {100.0 * (min($high, $other_high) - max($low, $other_low)) / $range}]
}

proc oscsim::check_curve {caller volts frequencies} {
    if {[llength $volts] < 2} { error "$caller: [llength $volts] control voltages, need two or more" }
    if {[llength $frequencies] != [llength $volts]} {
        error "$caller: [llength $frequencies] frequencies for [llength $volts] control voltages"
    }
    foreach value [concat $volts $frequencies] {
        if {![string is double -strict $value] || [regexp {[^-+.0-9eE]} $value]} { error "$caller: \"$value\" is not a number" }
    }
}

# Control voltage at which a band's curve passes ftarget, by linear interpolation between the points
# that bracket it; empty when the curve does not reach it.
proc oscsim::crossing {volts frequencies ftarget} {
    check_curve crossing $volts $frequencies
    check_curve crossing {0 1} [list $ftarget $ftarget]
    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] \
            f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {($f0 - $ftarget) * ($f1 - $ftarget) <= 0 && $f0 != $f1} {
            return [expr {$v0 + ($v1 - $v0) * ($ftarget - $f0) / ($f1 - $f0)}]
        }
    }
    return ""
}

# Control voltage at ftarget and the slope there (GHz/V), from the parabola through the bracketing
# pair and the next point on the side nearer the crossing. The curve bends enough between window
# points that a straight line puts vctrl a few millivolts off.
proc oscsim::local {volts frequencies ftarget} {
    check_curve local $volts $frequencies
    set guess [crossing $volts $frequencies $ftarget]
    if {$guess eq ""} { error "local: the curve does not reach $ftarget GHz" }
    if {[llength $volts] < 3} { error "local: [llength $volts] control voltages, need three or more" }

    # three points around the crossing
    set index 0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {($f0 - $ftarget) * ($f1 - $ftarget) <= 0 && $f0 != $f1} { break }
        incr index
    }
    set nearer_left [expr {$guess - [lindex $volts $index] < [lindex $volts $index+1] - $guess}]
    set first [expr {$nearer_left ? $index - 1 : $index}]
    set first [expr {max(0, min($first, [llength $volts] - 3))}]
    lassign [lrange $volts $first $first+2] x0 x1 x2
    lassign [lrange $frequencies $first $first+2] y0 y1 y2

    # f = y0 + a (v - x0) + b (v - x0)(v - x1), solved by Newton from the straight-line guess
    set a [expr {($y1 - $y0) / ($x1 - $x0)}]
    set b [expr {(($y2 - $y1) / ($x2 - $x1) - $a) / ($x2 - $x0)}]
    set volt $guess
    for {set step 0} {$step < 20} {incr step} {
        set value [expr {$y0 + $a * ($volt - $x0) + $b * ($volt - $x0) * ($volt - $x1) - $ftarget}]
        set slope [expr {$a + $b * (2 * $volt - $x0 - $x1)}]
        if {$slope == 0} { error "local: the curve is flat at $volt V" }
        set volt [expr {$volt - $value / $slope}]
        if {abs($value) < 1e-9} { break }
    }
    set slope [expr {$a + $b * (2 * $volt - $x0 - $x1)}]
    if {$volt < $x0 || $volt > $x2} { error "local: the parabola leaves the points at $volt V" }
    return [list $volt $slope]
}

# The band whose vctrl at ftarget lies nearest vdd/2, that vctrl and the Kvco there. The osc bench
# gives its table; the loop bench gives none, and then bands 0 and 31 are run for the period model
# and the bands around its guess after them, more on the side where the best band sits at the edge.
proc oscsim::preset {dir ftarget {table {}}} {
    variable power
    variable last
    variable window_points
    set vdd [vdd]
    set volts [window $vdd]

    if {![dict size $table]} {
        set table [sweep $dir {0 31}]
        set slow [expr {1.0 / [lindex [dict get $table 0] 2]}]
        set fast [expr {1.0 / [lindex [dict get $table 31] 2]}]
        set guess [expr {int(round(31 - 31.0 * (1.0 / $ftarget - $fast) / ($slow - $fast)))}]
        set guess [expr {max(3, min(28, $guess))}]
        set bands [list [expr {$guess - 2}] [expr {$guess - 1}] $guess [expr {$guess + 1}] [expr {$guess + 2}]]
        for {set round 1} {$round <= 4} {incr round} {
            set table [dict merge $table [sweep $dir $bands]]
            set band [lindex [nearest $table $volts $ftarget $vdd] 0]
            set known [lsort -integer [dict keys $table]]
            set lowest [lindex $bands 0]
            set highest [lindex $bands end]
            if {$band ne "" && $band > $lowest && $band < $highest} { break }
            if {$band eq "" || $band >= $highest} {
                set bands [list [expr {$highest + 1}] [expr {$highest + 2}]]
            } else {
                set bands [list [expr {$lowest - 2}] [expr {$lowest - 1}]]
            }
            set bands [lmap band $bands {if {$band < 0 || $band > 31 || $band in $known} continue; set band}]
            if {![llength $bands]} { break }
        }
    }

    lassign [nearest $table $volts $ftarget $vdd] band
    if {$band eq ""} { error "no band reaches $ftarget GHz inside the window" }
    set frequencies [lrange [dict get $table $band] 0 [expr {$window_points - 1}]]
    lassign [local $volts $frequencies $ftarget] volt kvco

    # power at the preset, interpolated between the window points around it
    set milliwatts ""
    if {[dict exists $power $band]} {
        set watts [lrange [dict get $power $band] 0 [expr {$window_points - 1}]]
        foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] p0 [lrange $watts 0 end-1] p1 [lrange $watts 1 end] {
            if {$volt >= $v0 && $volt <= $v1} {
                set milliwatts [expr {$p0 + ($p1 - $p0) * ($volt - $v0) / ($v1 - $v0)}]
                break
            }
        }
    }
    set last [dict create band $band vctrl $volt kvco $kvco power_mw $milliwatts]
    return [dict create band $band vctrl $volt kvco $kvco]
}
