# oscsim: ring sweeps and the 8 GHz preset, shared by the osc and loop benches

namespace eval oscsim {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # lock window at the comparators' nominal thresholds, as fractions of vdd
    variable window {0.25 0.375 0.5 0.625 0.75}

    # measurement
    variable periods 6
    variable jobs 2
    variable attempts 3

    # The floating plates of open bank switches settle over some 10 ns (0.4 % at 2 ns, under 0.1 % at 6 ns),
    # so the first control step is held this long. Later steps only wait for the gated loads and vctrl.
    variable settle_first 6e-9
    variable settle_step 0.8e-9
    variable ramp 20e-12
    variable step_max 1e-12

    # last results: band -> supply power in mW at each point, and the preset's operating point
    variable power [dict create]
    variable last [dict create]

    variable estimates [dict create]
    variable running 0
    variable outputs
}

proc oscsim::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc oscsim::vdd {} {
    set value [setting SIGNOFF_VDD]
    if {![string is double -strict $value] || $value <= 0} { error "SIGNOFF_VDD '$value' is not a voltage" }
    return $value
}

# Deck for one band: vctrl steps through volts in one transient, one plateau a point. Returns the
# plateaus as {start end} pairs in seconds, the start being where the measurement may begin.
proc oscsim::deck {path band volts period} {
    variable root
    variable periods
    variable settle_first
    variable settle_step
    variable ramp
    variable step_max
    set vdd [vdd]
    set half [expr {$vdd / 2.0}]

    # plateaus
    set plateaus {}
    set pwl {}
    set time 0.0
    foreach volt $volts {
        set settle [expr {$time == 0.0 ? $settle_first : $settle_step}]
        # Low control voltages run up to a third slower than the estimate, high ones faster.
        set length [expr {$settle + ($periods + 2) * $period * 1.4}]
        if {$time > 0.0} { lappend pwl [format %.6e [expr {$time + $ramp}]] $volt } else { lappend pwl 0 $volt }
        set end [expr {$time + $length}]
        lappend pwl [format %.6e $end] $volt
        lappend plateaus [list [expr {$time + $settle}] $end]
        set time $end
    }
    set step [expr {min($step_max, $period / 1.6 / 50.0)}]

    # band code
    set code {}
    foreach index {4 3 2 1 0} {
        lappend code $index [expr {($band >> $index) & 1 ? $vdd : 0}]
    }

    set lines [list "* oscsim: ring band $band" \
        ".include [setting SIGNOFF_HEADER]" \
        ".include [setting SIGNOFF_NETLIST]" \
        ".include [file join $root circuits ring.sp]" \
        "" \
        "* supply and control" \
        "Vsupply vdd 0 {vdd}" \
        "Vcontrol drive 0 pwl([join $pwl { }])"]
    # The control voltage comes through about the impedance of the filter's last section.
    lappend lines "Rcontrol drive vctrl {5k*rscale}" "Ccontrol vctrl 0 {20f*cscale}" "" "* band code"
    # The bits are static, so a resistor stands for the logic's output stage.
    foreach {index level} $code {
        lappend lines "Vb$index drive_b$index 0 $level" "Rb$index drive_b$index b$index 2k"
    }
    lappend lines "" "* ring and buffer, loaded as in the loop" \
        "Xring vctrl b4 b3 b2 b1 b0 ring_out vdd 0 ring" \
        "Cw_ring_out ring_out 0 {cwire}" \
        "Xobuf ring_out clk_out vdd 0 obuf" \
        "Cprescaler clk_out 0 1f" \
        "Cclk_out clk_out 0 {10f*cscale}" \
        "Cw_clk_out clk_out 0 {cwire}" \
        "" "* start-up kick" \
        "Ikick ring_out 0 pulse(0 100u 10p 5p 5p 20p 1)" \
        "" ".options method=trap" ".control" \
        [format "tran %.3e %.6e 0 %.3e" $step $time $step]
    set index 0
    foreach plateau $plateaus {
        incr index
        lassign $plateau start end
        lappend lines [format "meas tran ta%d when v(clk_out)=%g rise=1 td=%.6e" $index $half $start]
        lappend lines [format "meas tran tb%d when v(clk_out)=%g rise=%d td=%.6e" $index $half [expr {$periods + 1}] $start]
        lappend lines [format "meas tran ia%d avg i(Vsupply) from=\$&ta%d to=\$&tb%d" $index $index $index]
    }
    lappend lines ".endc" ".end"

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $plateaus
}

# Runs ngspice on every deck, at most $jobs at a time; each log is written beside its deck.
proc oscsim::simulate {decks} {
    variable jobs
    variable running
    variable outputs
    set queue $decks
    set running 0
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open |[list ngspice -b $deck 2>@1] r]
            fconfigure $channel -blocking 0 -translation binary
            set outputs($channel) [list [file rootname $deck].log ""]
            fileevent $channel readable [list oscsim::collect $channel]
            incr running
        }
        vwait oscsim::running
    }
}

proc oscsim::collect {channel} {
    variable running
    variable outputs
    lassign $outputs($channel) log text
    append text [read $channel]
    if {![eof $channel]} {
        set outputs($channel) [list $log $text]
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { append text "\noscsim: ngspice ended abnormally: $message\n" }
    unset outputs($channel)
    set handle [open $log w]
    puts -nonewline $handle $text
    close $handle
    incr running -1
}

# Frequencies (GHz) and supply power (mW) of each plateau from a log. A point whose edges were not
# all found inside its plateau comes back as "short"; any other ngspice complaint is an error.
proc oscsim::results {log plateaus} {
    variable periods
    set handle [open $log]
    set text [read $handle]
    close $handle

    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(t[ab]\d+|ia\d+)\s*=\s*(\S+)} $text] {
        dict set values $name $value
    }
    set failed [regexp -all -inline -line {^\s*\.?meas\S*\s+tran\s+(\S+).*failed!} $text]

    # ngspice can stop with exit code 0, so the log is what counts.
    if {![llength $failed]} {
        foreach line [split $text \n] {
            if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|^\s*error:|aborted|Timestep too small|Unable to open|Undefined parameter|oscsim: ngspice ended} $line]} {
                error "ngspice failed in $log: [string trim $line]"
            }
        }
    }
    if {![regexp {Transient Analysis|No\. of Data Rows} $text] && ![llength $failed]} {
        error "ngspice ran no transient in $log"
    }

    set points {}
    set vdd [vdd]
    set index 0
    foreach plateau $plateaus {
        incr index
        lassign $plateau start end
        set names [list ta$index tb$index ia$index]
        set found 1
        foreach name $names {
            if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} { set found 0 }
        }
        if {!$found} {
            lappend points short
            continue
        }
        lassign [lmap name $names {dict get $values $name}] first last current
        if {$last > $end || $last <= $first} {
            lappend points short
            continue
        }
        set frequency [expr {$periods / ($last - $first) / 1e9}]
        set milliwatts [expr {-$current * $vdd * 1e3}]
        lappend points [list $frequency $milliwatts]
    }
    return $points
}

# Simulates each band at the control voltages, retrying a band with longer plateaus while any of its
# points was short. Returns band -> list of {GHz mW}.
proc oscsim::measure {dir bands volts estimate} {
    variable attempts
    file mkdir $dir
    set todo $bands
    set found [dict create]
    set stretch 1.0
    for {set attempt 1} {$attempt <= $attempts && [llength $todo]} {incr attempt} {
        set decks {}
        set layout [dict create]
        foreach band $todo {
            set deck [file join $dir band$band.sp]
            dict set layout $band [deck $deck $band $volts [expr {[period $estimate $band] * $stretch}]]
            lappend decks $deck
        }
        simulate $decks
        set again {}
        foreach band $todo {
            set points [results [file join $dir band$band.log] [dict get $layout $band]]
            if {"short" in $points} {
                lappend again $band
            } else {
                dict set found $band $points
            }
        }
        set todo $again
        set stretch [expr {$stretch * 2.5}]
    }
    if {[llength $todo]} {
        error "bands [join $todo {, }] gave too few edges in [expr {$attempts}] attempts; see [file join $dir band[lindex $todo 0].log]"
    }
    return $found
}

# Period estimates of bands 0 and 31 at vdd/2, from one short plateau each
proc oscsim::probe {dir} {
    variable attempts
    variable estimates
    if {[dict exists $estimates $dir]} { return [dict get $estimates $dir] }
    file mkdir $dir
    set vdd [vdd]
    set guess 0.5e-9
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        set decks {}
        set layout [dict create]
        foreach band {0 31} {
            set deck [file join $dir probe$band.sp]
            dict set layout $band [deck $deck $band [expr {$vdd / 2.0}] $guess]
            lappend decks $deck
        }
        simulate $decks
        set estimate [dict create]
        foreach band {0 31} {
            set point [lindex [results [file join $dir probe$band.log] [dict get $layout $band]] 0]
            if {$point ne "short"} { dict set estimate $band [expr {1e-9 / [lindex $point 0]}] }
        }
        if {[dict size $estimate] == 2} {
            dict set estimates $dir $estimate
            return $estimate
        }
        set guess [expr {$guess * 4}]
    }
    error "the ring gave too few edges at vdd/2; see [file join $dir probe0.log]"
}

# The period of a band at vdd/2, taking the period linear in the capacitance switched in
proc oscsim::period {estimate band} {
    set slow [dict get $estimate 0]
    set fast [dict get $estimate 31]
    return [expr {$fast + ($slow - $fast) * (31 - $band) / 31.0}]
}

proc oscsim::sweep {dir bands vfractions} {
    variable power
    set vdd [vdd]
    foreach band $bands {
        if {![string is integer -strict $band] || $band < 0 || $band > 31} { error "band '$band' is not 0 to 31" }
    }
    set volts [lmap fraction $vfractions {format %.5f [expr {$fraction * $vdd}]}]
    set points [measure $dir $bands $volts [probe $dir]]
    set table [dict create]
    foreach band $bands {
        dict set table $band [lmap point [dict get $points $band] {lindex $point 0}]
        dict set power $band [lmap point [dict get $points $band] {lindex $point 1}]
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
    variable window
    set inside [lrange $frequencies 0 [expr {[llength $window] - 1}]]
    if {[llength $inside] < [llength $window]} { error "a band has [llength $inside] window points, not [llength $window]" }
    return [list [tcl::mathfunc::min {*}$inside] [tcl::mathfunc::max {*}$inside]]
}

# Overlap of two bands' spans in percent of the narrower range, so that neither band's own share is
# overstated. A gap comes out negative.
proc oscsim::overlap {span other} {
    lassign $span low high
    lassign $other other_low other_high
    set range [expr {min($high - $low, $other_high - $other_low)}]
    if {$range <= 0} { error "a band does not tune over the window" }
    return [expr {100.0 * (min($high, $other_high) - max($low, $other_low)) / $range}]
}

# Control voltage at which a band's curve passes ftarget, by linear interpolation between the points
# that bracket it; empty when the curve does not reach it.
proc oscsim::crossing {volts frequencies ftarget} {
    if {[llength $volts] < 2} { error "crossing: [llength $volts] control voltages, need two or more" }
    if {[llength $frequencies] != [llength $volts]} {
        error "crossing: [llength $frequencies] frequencies for [llength $volts] control voltages"
    }
    foreach value [concat $volts $frequencies [list $ftarget]] {
        if {![string is double -strict $value] || [regexp {[^-+.0-9eE]} $value]} { error "crossing: \"$value\" is not a number" }
    }

    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] \
            f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {($f0 - $ftarget) * ($f1 - $ftarget) <= 0 && $f0 != $f1} {
            return [expr {$v0 + ($v1 - $v0) * ($ftarget - $f0) / ($f1 - $f0)}]
        }
    }
    return ""
}

# The band whose vctrl at ftarget lies nearest vdd/2, that vctrl and the Kvco there. A table from
# sweep over the window may be given; otherwise the bands near the target are swept here.
proc oscsim::preset {dir ftarget {table {}}} {
    variable window
    variable last
    set vdd [vdd]
    set volts [lmap fraction $window {expr {$fraction * $vdd}}]

    # Without a table, the bands around a guess from the period model are swept, and more on the side
    # where the best band sits at the edge of those swept.
    set swept [dict size $table]
    if {!$swept} {
        set estimate [probe $dir]
        set slow [dict get $estimate 0]
        set fast [dict get $estimate 31]
        set guess [expr {int(round(31 - 31.0 * (1e-9 / $ftarget - $fast) / ($slow - $fast)))}]
        set guess [expr {max(2, min(29, $guess))}]
        set bands [list [expr {$guess - 2}] [expr {$guess - 1}] $guess [expr {$guess + 1}] [expr {$guess + 2}]]
    }
    for {set round 1} {$round <= 4} {incr round} {
        if {!$swept} { set table [dict merge $table [sweep $dir $bands $window]] }
        set best [nearest $table $volts $ftarget $vdd]
        if {$swept} { break }
        set band [lindex $best 0]
        set known [lsort -integer [dict keys $table]]
        if {$band ne "" && $band != [lindex $known 0] && $band != [lindex $known end]} { break }
        if {$band eq "" || $band == [lindex $known end]} {
            set bands [list [expr {[lindex $known end] + 1}] [expr {[lindex $known end] + 2}]]
        } else {
            set bands [list [expr {[lindex $known 0] - 2}] [expr {[lindex $known 0] - 1}]]
        }
        set bands [lmap band $bands {if {$band < 0 || $band > 31} continue; set band}]
        if {![llength $bands]} { break }
    }
    if {[lindex $best 0] eq ""} { error "no band reaches $ftarget GHz inside the window" }
    lassign $best band volt

    # secant refinement with Kvco from a 20 mV pair
    set estimate [probe $dir]
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        set pair [list [format %.5f [expr {$volt - 0.01}]] [format %.5f [expr {$volt + 0.01}]]]
        set points [dict get [measure [file join $dir preset] [list $band] $pair $estimate] $band]
        lassign [lindex $points 0] f_low p_low
        lassign [lindex $points 1] f_high p_high
        set kvco [expr {($f_high - $f_low) / 0.02}]
        if {$kvco <= 0} { error "Kvco of band $band at $volt V is not positive" }
        set next [expr {[lindex $pair 0] + ($ftarget - $f_low) / $kvco}]
        set share [expr {($next - [lindex $pair 0]) / 0.02}]
        set milliwatts [expr {$p_low + ($p_high - $p_low) * $share}]
        set moved [expr {abs($next - $volt)}]
        set volt $next
        if {$moved < 0.005} { break }
    }
    set last [dict create band $band vctrl $volt kvco $kvco power_mw $milliwatts]
    return [dict create band $band vctrl $volt kvco $kvco]
}
