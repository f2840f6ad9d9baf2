# loopdeck: the closed-loop deck of the loop bench, its run and its cycle checks

namespace eval loopdeck {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Loop gain Icp * Kvco that the filter is sized for: code 8 (50 uA) at this Kvco.
    variable kvco_design 2.6
    variable code_design 8

    # Parents that the deck includes after the cells, in order
    variable parents {ring presc45 pcounter scounter divider pll}

    # Bench-side reference edge
    variable ref_edge 20e-12
}

# Pump code that holds Icp * Kvco at the filter's design value
proc loopdeck::pump_code {kvco} {
    variable kvco_design
    variable code_design
    if {![string is double -strict $kvco] || $kvco <= 0} { error "Kvco '$kvco' is not a positive number" }
    set code [expr {int(round($code_design * $kvco_design / $kvco))}]
    return [expr {max(1, min(15, $code))}]
}

proc loopdeck::bits {value width} {
    set bits {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend bits [expr {($value >> $i) & 1}]
    }
    return $bits
}

# The cells that signoff supplies, less the subcircuits that a stand-in replaces
proc loopdeck::cells_text {standin} {
    set handle [open $::env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    foreach name $standin {
        regsub -all -line -nocase "^\\.subckt\\s+$name\\s.*?^\\.ends\[^\\n\]*" $text "" text
    }
    return $text
}

proc loopdeck::write {dir name settings} {
    variable root
    variable parents
    variable ref_edge
    file mkdir $dir
    set vdd $::env(SIGNOFF_VDD)
    set standin [dict get $settings standin]
    set tref [dict get $settings tref]
    set stop [dict get $settings stop]

    set cells [file join $dir $name.cells.sp]
    set handle [open $cells w]
    puts $handle [cells_text $standin]
    close $handle

    set lines [list "* Pucrel loop bench: $name" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $cells"]
    foreach parent $parents {
        if {"divider" in $standin && $parent in {presc45 pcounter scounter}} { continue }
        set path [file join $root circuits $parent.sp]
        if {$parent in $standin} { set path [file join $root benches standin $parent.sp] }
        lappend lines ".include $path"
    }
    foreach leaf $standin {
        if {$leaf ni $parents} { lappend lines ".include [file join $root benches standin $leaf.sp]" }
    }

    # supplies and static codes
    lappend lines "Vsupply vdd 0 {vdd}" "Vdrive vdrive 0 {vdd}"
    set high [format %g $vdd]
    foreach bit [bits [dict get $settings band] 5] index {4 3 2 1 0} {
        lappend lines "Vb$index b$index 0 [expr {$bit ? $high : 0}]"
    }
    # The pump code is written at code_time, as the control logic does when it opens the loop; before that the
    # pump is off while the bias, the pump's buffer and the PFD settle.
    set code_time [dict get $settings code_time]
    foreach bit [bits [dict get $settings code] 4] index {3 2 1 0} {
        if {$bit && $code_time > 0} {
            lappend lines [format "Vicp$index icp$index 0 PWL(0 0 %g 0 %g {vdd})" $code_time [expr {$code_time + 20e-12}]]
        } else {
            lappend lines "Vicp$index icp$index 0 [expr {$bit ? $high : 0}]"
        }
    }
    foreach bit [bits [dict get $settings pcount] 4] index {3 2 1 0} {
        lappend lines "Vp$index p$index 0 [expr {$bit ? $high : 0}]"
    }
    foreach bit [bits [dict get $settings scount] 2] index {1 0} {
        lappend lines "Vs$index s$index 0 [expr {$bit ? $high : 0}]"
    }
    lappend lines "Vpreset preset 0 0" "Ven en 0 {vdd}"

    # Reference: edges of 20 ps at the listed times, each high for half a period or until shortly before the next
    # edge, through 100 ohm into two inverters, so the PLL sees a real driver.
    set points {0 0}
    set rises [dict get $settings ref_edges]
    foreach rise $rises next [concat [lrange $rises 1 end] [expr {[lindex $rises end] + $tref}]] {
        set high [expr {min($tref / 2, ($next - $rise) / 2)}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + $ref_edge}]] {{vdd}} \
            [format %.6e [expr {$rise + $high}]] {{vdd}} [format %.6e [expr {$rise + $high + $ref_edge}]] 0
    }
    lappend lines "Vref ref_src 0 PWL([join $points])"
    lappend lines "Rref ref_src ref_a 100" \
        "Nref1p ref_b ref_a vdrive vdrive pmos_rvt l=20n nfin=4" \
        "Nref1n ref_b ref_a 0 0 nmos_rvt l=20n nfin=4" \
        "Nref2p ref_in ref_b vdrive vdrive pmos_rvt l=20n nfin=4" \
        "Nref2n ref_in ref_b 0 0 nmos_rvt l=20n nfin=4" \
        "Cw_ref_b ref_b 0 {cwire}"

    # the loop and its loads
    lappend lines "Xpll ref_in clk_out fb_out vctrl b4 b3 b2 b1 b0 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s1 s0 preset en vdd 0 pll" \
        "Cload clk_out 0 10f" \
        "Cw_ref_in ref_in 0 {cwire}" "Cw_clk_out clk_out 0 {cwire}" "Cw_fb_out fb_out 0 {cwire}" "Cw_vctrl vctrl 0 {cwire}"
    set vctrl [dict get $settings vctrl]
    # The run starts from these node voltages (uic), because the dynamic flops give the operating point no
    # unique solution. The reference path and the preset switches start in their idle state, so no false
    # edge or preset reaches the filter.
    set ics [list "v(vctrl)=$vctrl" "v(xpll.cp)=$vctrl" "v(xpll.ring_out)=0" "v(ref_b)=$vdd" \
        "v(xpll.xrefbuf.mid)=$vdd" "v(xpll.xlpf.presetb)=$vdd"]
    foreach node [filter_nodes $standin] { lappend ics "v(xpll.xlpf.$node)=$vctrl" }
    lappend lines ".ic [join $ics]"

    set vectors "v(xpll.ref_pfd) v(fb_out) v(clk_out) v(vctrl) v(xpll.cp) v(xpll.up) v(xpll.dn) i(vsupply)"
    lappend lines ".options method=trap" ".control" "set wr_singlescale" "set wr_vecnames" \
        "save $vectors" [format "tran 0.5p %g 0 2.5p uic" $stop] "wrdata [file join $dir $name.dat] $vectors" \
        "quit" ".endc" ".end"
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    return $deck
}

# Internal filter nodes that the preset sets: the R1-C1 node of the transistor filter
proc loopdeck::filter_nodes {standin} {
    variable root
    if {"lpf" in $standin} { return {n1} }
    set handle [open [file join $root circuits lpf.sp]]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase {^R1\s+\S+\s+(\S+)} $text -> node]} { error "circuits/lpf.sp has no R1 to find the C1 node by" }
    return [list $node]
}

proc loopdeck::run {dir name} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: [string range $message 0 200]"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{(?i)^\s*error} {aborted} {Timestep too small} {(?i)singular matrix}} {
        if {[regexp -line $pattern $text line]} { error "ngspice reported '$line' in $log" }
    }
    if {![file exists [file join $dir $name.dat]]} { error "ngspice wrote no waveform for $name (see $log)" }
}

# Over the first cycles from the given edges on: each feedback period must hold exactly ndiv oscillator edges,
# and the pump must move the filter node in the direction of the phase error (feedback late: up). Cycles with
# less than 20 ps of error are not judged for sign, because the filter's own relaxation is of that size.
proc loopdeck::check_cycles {times cp ref_edges fb_edges clk_edges ndiv cycles} {
    set errors 0
    set counts [measure::counts_between $clk_edges [lrange $fb_edges 0 $cycles]]
    if {[llength $counts] < $cycles} { error "only [llength $counts] feedback periods to check" }
    foreach count $counts {
        if {$count != $ndiv} { incr errors }
    }
    set tref [expr {[lindex $ref_edges end] - [lindex $ref_edges end-1]}]
    set judged 0
    foreach ref $ref_edges {
        if {$judged == $cycles} { break }
        set fb {}
        foreach edge $fb_edges {
            if {abs($edge - $ref) < $tref / 2} { set fb $edge }
        }
        if {$fb eq {}} { error "no feedback edge within half a period of the reference edge at $ref" }
        set error [expr {$fb - $ref}]
        incr judged
        if {abs($error) < 20e-12} { continue }
        set before [measure::value_at $times $cp [expr {min($ref, $fb) - 20e-12}]]
        set after [measure::value_at $times $cp [expr {max($ref, $fb) + 150e-12}]]
        if {($after - $before) * $error <= 0} { incr errors }
    }
    return $errors
}
