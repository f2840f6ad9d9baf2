# pump: net pump charge per reference cycle at zero phase offset, with out held by a source
#
# The static phase error is net charge over the measured pump current, positive when the loop would push
# vctrl up. Mismatch is delvtrand on every device of refbuf, pfd, cpump and bias, Gaussian with sigma 15 mV
# on a minimum device (one fin, 20 nm), scaled by 1/sqrt(nfin x L/20 nm), over ten fixed seeds.

namespace eval pump {
    variable tref 4e-9
    variable edge 20e-12
    variable first_edge 1e-9
    variable cycles 12
    variable settled_charge 0.05e-15
    variable offset 200e-12
    variable code 8
    variable sigma_min 0.015
    variable seeds {1101 1102 1103 1104 1105 1106 1107 1108 1109 1110}
    variable mismatch_cells {refbuf pfd cpump bias}
    variable jobs 2
}

proc pump::fail {message} {
    puts stderr "pump: $message"
    exit 1
}

# phase error in ps from the net charge of one cycle and the pump current
proc pump::phase_ps {charge icp} {
    if {![string is double -strict $charge] || ![string is double -strict $icp]
            || [regexp -nocase {nan|inf} "$charge $icp"]} {
        error "phase_ps needs numbers, got '$charge' and '$icp'"
    }
    if {$icp <= 0} { error "phase_ps needs a positive pump current, got $icp" }
    return [expr {$charge / $icp * 1e12}]
}

# pump current from the charges at a positive and a negative phase offset of the same size
proc pump::icp_from {charge_plus charge_minus offset} {
    set icp [expr {($charge_plus - $charge_minus) / (2.0 * $offset)}]
    if {$icp <= 0} { error "pump current $icp is not positive: the pump works the wrong way round" }
    return $icp
}

# value of largest magnitude, sign kept out
proc pump::worst_abs {values} {
    if {[llength $values] == 0} { error "worst_abs of an empty list" }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value]} { error "worst_abs: '$value' is not a number" }
        if {abs($value) > $worst} { set worst [expr {abs($value)}] }
    }
    return $worst
}

# standard normal draw from Tcl's seeded generator (Box-Muller)
proc pump::gauss {} {
    set u1 [expr {rand()}]
    while {$u1 <= 0.0} { set u1 [expr {rand()}] }
    set u2 [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
}

# threshold sigma of one device line, from its fins and length
proc pump::device_sigma {line sigma_min} {
    if {![regexp -nocase {\mnfin\s*=\s*([0-9]+)} $line -> fins]} { error "no nfin on device line: $line" }
    if {![regexp -nocase {\ml\s*=\s*([0-9.]+)n\M} $line -> length]} { error "no length in nm on device line: $line" }
    return [expr {$sigma_min / sqrt($fins * $length / 20.0)}]
}

# Copy of the cells with delvtrand on every device of the named cells, drawn from one seed. refbuf is
# also copied as refbuf_fb with draws of its own, for the feedback path.
proc pump::add_mismatch {text seed cells sigma_min} {
    expr {srand($seed)}
    set out {}
    set refbuf {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { set current [string tolower $name] }
        if {$current eq "refbuf"} { lappend refbuf $line }
        if {$current in $cells && [regexp -nocase {^\s*N} $line]} {
            set delta [expr {[gauss] * [device_sigma $line $sigma_min]}]
            set line [format "%s delvtrand=%.6g" $line $delta]
        }
        lappend out $line
        if {[regexp -nocase {^\s*\.ends} $line]} { set current {} }
    }
    if {[llength $refbuf] == 0} { error "the cells hold no refbuf to copy for the feedback path" }
    foreach line $refbuf {
        if {[regexp -nocase {^\s*\.(subckt|ends)\s+refbuf\M} $line]} {
            regsub -nocase {^(\s*\.(subckt|ends)\s+)refbuf} $line {\1refbuf_fb} line
        } elseif {[regexp -nocase {^\s*N} $line]} {
            set line [format "%s delvtrand=%.6g" $line [expr {[gauss] * [device_sigma $line $sigma_min]}]]
        }
        lappend out $line
    }
    return [join $out \n]
}

# one bench deck: reference and feedback through real drivers, out held at a fraction of vdd
proc pump::write_deck {dir name netlist fraction offset feedback_buffer} {
    variable tref
    variable edge
    variable first_edge
    variable cycles
    variable code
    set vdd $::env(SIGNOFF_VDD)
    set last [expr {$first_edge + ($cycles - 1) * $tref - 0.5e-9}]
    set stop [expr {$last + $tref}]
    set high [format %g $vdd]
    set lines [list "* pump bench: $name" ".include $::env(SIGNOFF_HEADER)" ".include $netlist" \
        "Vsupply vdd 0 {vdd}" "Vdrive vdrive 0 {vdd}"]

    # drivers: pulse, 100 ohm, two inverters, then a refbuf on each side
    foreach side {ref fb} delay [list $first_edge [expr {$first_edge + $offset}]] {
        set buffer [expr {$side eq "fb" ? $feedback_buffer : "refbuf"}]
        set supply [expr {$side eq "fb" ? "vdrive" : "vdd"}]
        lappend lines \
            [format "V${side}_src ${side}_src 0 PULSE(0 {vdd} %g %g %g %g %g)" \
                $delay $edge $edge [expr {$tref / 2 - $edge}] $tref] \
            "R${side} ${side}_src ${side}_a 100" \
            "N${side}1p ${side}_b ${side}_a vdrive vdrive pmos_rvt l=20n nfin=4" \
            "N${side}1n ${side}_b ${side}_a 0 0 nmos_rvt l=20n nfin=4" \
            "N${side}2p ${side}_c ${side}_b vdrive vdrive pmos_rvt l=20n nfin=4" \
            "N${side}2n ${side}_c ${side}_b 0 0 nmos_rvt l=20n nfin=4" \
            "X${side}buf ${side}_c $side $supply 0 $buffer" \
            "Cw_${side}_b ${side}_b 0 {cwire}" "Cw_${side}_c ${side}_c 0 {cwire}" "Cw_${side} $side 0 {cwire}"
    }

    # blocks under test
    lappend lines \
        "Xpfd ref fb up upb dn dnb vdd 0 pfd" \
        "Xcpump up upb dn dnb icp3 icp2 icp1 icp0 nbias pbias out vdd 0 cpump" \
        "Xlpf out vctrl preset vmid vdd 0 lpf" \
        "Xbias en preset nbias pbias vmid vlo vhi vdd 0 bias" \
        "Ven en 0 {vdd}" "Vpreset preset 0 0"
    foreach index {3 2 1 0} {
        set bit [expr {($code >> $index) & 1}]
        lappend lines "Vicp$index icp$index 0 [expr {$bit ? $high : 0}]"
    }
    foreach node {up upb dn dnb nbias pbias vmid vlo vhi vctrl} { lappend lines "Cw_$node $node 0 {cwire}" }
    lappend lines [format "Vout out 0 %g" [expr {$fraction * $vdd}]]

    # The run starts from zero (uic), as the loop bench does, so every run also shows that the bias
    # starts by itself. The idle PFD has no reliable operating point under mismatch. The filter and the
    # pump's two large capacitors (replica and dump nodes) start at out, so the rest settles within ten
    # cycles. The last cycle is measured from half a nanosecond before its reference edge.
    set start [expr {$fraction * $vdd}]
    lappend lines [format ".ic v(xlpf.n1)=%g v(vctrl)=%g v(xcpump.rep)=%g v(xcpump.dump)=%g" \
            $start $start $start $start] \
        ".options method=trap" \
        [format ".meas tran qnet integ i(vout) from=%g to=%g" $last [expr {$last + $tref}]] \
        [format ".meas tran qprev integ i(vout) from=%g to=%g" [expr {$last - $tref}] $last] \
        [format ".meas tran isupply avg i(vsupply) from=%g to=%g" $last [expr {$last + $tref}]] \
        [format ".meas tran pulse_up trig v(up) val={vdd/2} rise=1 td=%g targ v(up) val={vdd/2} fall=1 td=%g" $last $last] \
        [format ".meas tran pulse_dn trig v(dn) val={vdd/2} rise=1 td=%g targ v(dn) val={vdd/2} fall=1 td=%g" $last $last] \
        ".control" [format "tran 0.5p %g 0 0.5p uic" $stop] "quit" ".endc" ".end"
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    return $deck
}

# run decks, at most jobs at a time, each into its own log
proc pump::run_all {dir names} {
    variable jobs
    set pending $names
    set running {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $pending] > 0} {
            set name [lindex $pending 0]
            set pending [lrange $pending 1 end]
            file delete [file join $dir $name.rc]
            set deck [file join $dir $name.sp]
            set log [file join $dir $name.log]
            exec sh -c "ngspice -b '$deck' > '$log' 2>&1; echo \$? > '[file join $dir $name.rc]'" &
            lappend running $name
        }
        after 500
        set still {}
        foreach name $running {
            if {![file exists [file join $dir $name.rc]]} { lappend still $name }
        }
        set running $still
    }
}

# measures of one run, after checking its log
proc pump::results {dir name} {
    set handle [open [file join $dir $name.rc]]
    set code [string trim [read $handle]]
    close $handle
    set log [file join $dir $name.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$code ne "0"} { error "ngspice exited with $code on $name (see $log)" }
    foreach pattern {{(?i)^\s*error} {aborted} {Timestep too small} {(?i)singular matrix}} {
        if {[regexp -line $pattern $text line]} { error "ngspice reported '$line' in $log" }
    }
    set values [dict create]
    foreach measure {qnet qprev isupply pulse_up pulse_dn} {
        if {![regexp -line "^$measure\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "measure $measure missing or failed in $log"
        }
        dict set values $measure $value
    }
    variable settled_charge
    if {abs([dict get $values qnet] - [dict get $values qprev]) > $settled_charge} {
        error "$name has not settled: net charge [dict get $values qprev] then [dict get $values qnet] C (see $log)"
    }
    return $values
}

proc pump::main {} {
    variable offset
    variable seeds
    variable mismatch_cells
    variable sigma_min
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set started [clock milliseconds]
    set netlist $::env(SIGNOFF_NETLIST)

    # nominal runs: three window points, and the mid point at plus and minus the offset for the gain
    set names {}
    foreach label {lo mid hi} fraction {0.2 0.5 0.8} {
        write_deck $dir $label $netlist $fraction 0 refbuf
        lappend names $label
    }
    write_deck $dir plus $netlist 0.5 $offset refbuf
    write_deck $dir minus $netlist 0.5 [expr {-$offset}] refbuf
    lappend names plus minus

    # mismatch runs at the mid point
    set handle [open $netlist]
    set cells [read $handle]
    close $handle
    foreach seed $seeds {
        set copy [file join $dir cells_seed$seed.sp]
        if {[catch {add_mismatch $cells $seed $mismatch_cells $sigma_min} text]} { fail $text }
        set handle [open $copy w]
        puts $handle $text
        close $handle
        write_deck $dir seed$seed $copy 0.5 0 refbuf_fb
        lappend names seed$seed
    }

    run_all $dir $names
    foreach name $names {
        if {[catch {results $dir $name} values]} { fail $values }
        set result($name) $values
    }

    if {[catch {
        set icp [icp_from [dict get $result(plus) qnet] [dict get $result(minus) qnet] $offset]
        foreach label {lo mid hi} {
            set qnet_ps($label) [phase_ps [dict get $result($label) qnet] $icp]
        }
        set spe {}
        foreach seed $seeds { lappend spe [phase_ps [dict get $result(seed$seed) qnet] $icp] }
        set spe_worst [worst_abs $spe]
    } message]} { fail $message }

    puts [format "qnet_ps_lo = %.3f" $qnet_ps(lo)]
    puts [format "qnet_ps_mid = %.3f" $qnet_ps(mid)]
    puts [format "qnet_ps_hi = %.3f" $qnet_ps(hi)]
    puts [format "spe_mismatch_ps = %.3f" $spe_worst]
    puts [format "icp_ua = %.3f" [expr {$icp * 1e6}]]
    puts [format "pulse_up_ps = %.2f" [expr {[dict get $result(mid) pulse_up] * 1e12}]]
    puts [format "pulse_dn_ps = %.2f" [expr {[dict get $result(mid) pulse_dn] * 1e12}]]
    puts [format "power_uw = %.2f" [expr {-$vdd * [dict get $result(mid) isupply] * 1e6}]]
    puts [format "bench_wall_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # each seed's figure goes to the run folder, not to the judged output
    set handle [open [file join $dir seeds.txt] w]
    foreach seed $seeds value $spe { puts $handle [format "%d %.4f" $seed $value] }
    close $handle
}

# sourced by a test, only the procedures are defined
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    pump::main
}
