# pump: static phase error of the PFD and pump at the smallest code in use, and up/down current match
#
# The static phase error is the net charge of one cycle at zero phase offset over the pump current,
# positive when the loop would push vctrl up. Mismatch is delvtrand on every device of refbuf,
# pfd, cpump and bias, Gaussian with sigma 15 mV on a minimum device (one fin, 20 nm), scaled by
# 1/sqrt(nfin x L/20 nm), over ten fixed seeds; the feedback side's refbuf gets draws of its own.

foreach script {bench window mismatch} {
    source [file join [file dirname [file normalize [info script]]] .. scripts $script.tcl]
}

namespace eval pump {
    variable benches [file dirname [file normalize [info script]]]

    # Smallest and largest pump code in use at each process: code = round(84.3 N / (32 Kvco)) at the
    # lock points of N = 20 to 32, at 0 and 105 degC, with Kvco from the osc bench.
    variable codes {tt {15 28} ss {10 18} ff {21 43}}

    # output voltages of the charge runs, fractions of vdd; lo and hi are the window edges
    variable fractions {20 0.2 50 0.5 80 0.8}

    # points of the current runs (tenths of vdd) over which up and down must match
    variable match_points {20 30 40 50 60 70 80}

    variable seeds {1101 1102 1103 1104 1105 1106 1107 1108 1109 1110}
    variable mismatch_cells {refbuf pfd cpump bias}

    # charge of the two measured cycles may differ by this much before a run counts as unsettled
    variable settled_charge 0.05e-15

    # starts of the up-source gate (fractions of vdd) tried in turn when an operating point fails
    variable pctl_starts {0.55 0.45 0.65}
}

# code bits as deck parameters, icp5 the MSB
proc pump::bits {code} {
    if {![string is integer -strict $code] || $code < 1 || $code > 63} { error "pump code '$code' is not 1 to 63" }
    set parameters [dict create]
    foreach bit {5 4 3 2 1 0} { dict set parameters icp$bit [expr {($code >> $bit) & 1}] }
    return $parameters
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

# up minus down current in % of their mean
proc pump::mismatch_pct {up down} {
    if {![string is double -strict $up] || ![string is double -strict $down]} {
        error "mismatch_pct needs numbers, got '$up' and '$down'"
    }
    if {$up <= 0 || $down <= 0} { error "up $up A and down $down A must both be positive" }
    return [expr {200.0 * ($up - $down) / ($up + $down)}]
}

# value of largest magnitude, sign kept
proc pump::worst_abs {values} {
    if {[llength $values] == 0} { error "worst_abs of an empty list" }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value]} { error "worst_abs: '$value' is not a number" }
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# net charge of the last cycle from a charge run's log, after checking that it repeats the cycle before
proc pump::charge {log name} {
    variable settled_charge
    set last [bench::required $log qnet]
    set before [bench::required $log qprev]
    if {abs($last - $before) > $settled_charge} {
        error "$name has not settled: net charge $before then $last C"
    }
    return $last
}

# up and down current at each point of a current run's log, as a dict point -> {up down}
proc pump::currents {log points} {
    set result [dict create]
    foreach point $points {
        dict set result $point [list [bench::required $log iup_$point] [bench::required $log idn_$point]]
    }
    return $result
}

# Writes a run deck from a plain deck (on seeded cells when cells is given), runs it and returns its log.
# An operating point that fails is tried again from the next start of the up-source gate; any other
# failure ends the run. Singular-matrix warnings are accepted only inside a gmin or source stepping
# that completes: the operating point meets them on the PFD's dynamic nodes on its way and then converges.
proc pump::simulate {source path parameters {cells {}}} {
    variable pctl_starts
    foreach start $pctl_starts {
        set settings [dict merge $parameters [dict create pctl_start $start]]
        if {$cells eq {}} {
            set deck [bench::deck $source $path $settings]
        } else {
            set deck [seeded_deck $source $path $settings $cells]
        }
        if {![catch {bench::ngspice $deck {{^Warning: singular matrix:.*$}}} log]} {
            op_warnings $log
            return $log
        }
        set failure $log
        if {![op_failed [file rootname $deck].log]} { break }
    }
    error $failure
}

# whether a run's log shows that its operating point failed
proc pump::op_failed {path} {
    if {![file exists $path]} { return 0 }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regexp {operating point could not be simulated} $text
}

proc pump::op_warnings {log} {
    set inside 0
    foreach line [split $log \n] {
        if {[regexp -nocase {^Note: Starting .*stepping} $line]} { set inside 1 }
        if {[regexp -nocase {stepping completed} $line]} { set inside 0 }
        if {[regexp {^Warning: singular matrix} $line] && !$inside} {
            error "ngspice reported '$line' outside a completed stepping"
        }
    }
    if {$inside} { error "the log ends inside a stepping that did not complete" }
}

# A run deck from a plain deck on a copy of the cells with threshold draws. The feedback buffer is
# switched to refbuf_fb, the copy of refbuf with draws of its own.
proc pump::seeded_deck {source path parameters cells} {
    bench::deck $source $path $parameters
    set handle [open $path]
    set text [read $handle]
    close $handle
    set netlist ".include [file normalize $::env(SIGNOFF_NETLIST)]"
    set included 0
    set switched 0
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] eq $netlist} {
            set line ".include [file normalize $cells]"
            incr included
        }
        if {[regsub {^(Xfbbuf\s.*\s)refbuf\s*$} $line {\1refbuf_fb} line]} { incr switched }
        lappend lines $line
    }
    if {!$included} { error "$path does not include $::env(SIGNOFF_NETLIST)" }
    if {!$switched} { error "$source has no Xfbbuf line on refbuf" }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

proc pump::main {} {
    variable benches
    variable codes
    variable fractions
    variable seeds
    variable mismatch_cells
    variable match_points
    set settings [bench::start pump {HEADER NETLIST DIR VDD PROCESS}]
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    set process [dict get $settings process]
    if {![dict exists $codes $process]} { bench::fail "no codes in use known for process '$process'" }
    lassign [dict get $codes $process] smallest largest
    lassign [window::edges $vdd] low high
    set edges [list lo [expr {$low / $vdd}] hi [expr {$high / $vdd}]]
    set points [concat $match_points [dict keys $edges]]
    set charge_deck [file join $benches pump.sp]

    if {[catch {
        # up and down currents at the smallest and largest code
        set edge_parameters [dict create edge_lo [format %.4f [dict get $edges lo]] \
            edge_hi [format %.4f [dict get $edges hi]]]
        foreach code [list $smallest $largest] {
            set log [bench::ngspice [bench::deck [file join $benches pump_dc.sp] [file join $dir dc_$code.sp] \
                [dict merge [bits $code] $edge_parameters]]]
            set current($code) [currents $log $points]
        }

        # net charge at zero offset and the dump node's offset from out, smallest code, at each point
        set offsets {}
        foreach {point fraction} [concat $fractions $edges] {
            set log [simulate $charge_deck [file join $dir charge_$point.sp] \
                [dict merge [bits $smallest] [dict create fraction [format %.4f $fraction]]]]
            lassign [dict get $current($smallest) $point] up down
            set phase($point) [phase_ps [charge $log $point] [expr {($up + $down) / 2.0}]]
            lappend offsets [bench::required $log dump_offset]
            if {$point eq "50"} { set middle $log }
        }

        # threshold draws at both window edges
        set handle [open $::env(SIGNOFF_NETLIST)]
        set cells [read $handle]
        close $handle
        set spe {}
        foreach seed $seeds {
            set text [mismatch::draw $cells $seed $mismatch_cells]
            append text \n [mismatch::apply [mismatch::copy $cells refbuf refbuf_fb] refbuf_fb]
            set copy [file join $dir cells_seed$seed.sp]
            set handle [open $copy w]
            puts $handle $text
            close $handle
            foreach point [dict keys $edges] {
                set name seed${seed}_$point
                set log [simulate $charge_deck [file join $dir $name.sp] \
                    [dict merge [bits $smallest] [dict create fraction [format %.4f [dict get $edges $point]]]] $copy]
                lassign [dict get $current($smallest) $point] up down
                lappend spe [list $seed $point [phase_ps [charge $log $name] [expr {($up + $down) / 2.0}]]]
            }
        }

        # up/down match over 0.2 to 0.8 vdd at both codes
        set matches {}
        foreach code [list $smallest $largest] {
            foreach point $match_points {
                lappend matches [mismatch_pct {*}[dict get $current($code) $point]]
            }
        }
    } message]} { bench::fail $message }

    bench::figure code_min %d $smallest
    bench::figure qnet_ps_lo %.3f $phase(20)
    bench::figure qnet_ps_mid %.3f $phase(50)
    bench::figure qnet_ps_hi %.3f $phase(80)
    bench::figure spe_edge_ps %.3f [expr {abs([worst_abs [list $phase(lo) $phase(hi)]])}]
    bench::figure spe_mismatch_ps %.3f [expr {abs([worst_abs [lmap row $spe {lindex $row 2}]])}]
    bench::figure updn_mismatch_pct %.3f [expr {abs([worst_abs $matches])}]
    bench::figure dump_offset_mv %.2f [expr {1e3 * [worst_abs $offsets]}]
    lassign [dict get $current($smallest) 50] up down
    bench::figure icp_ua %.3f [expr {($up + $down) / 2.0 * 1e6}]
    bench::figure unit_ua %.4f [expr {($up + $down) / 2.0 / $smallest * 1e6}]
    bench::figure pulse_up_ps %.2f [expr {[bench::required $middle pulse_up] * 1e12}]
    bench::figure pulse_dn_ps %.2f [expr {[bench::required $middle pulse_dn] * 1e12}]
    bench::figure power_uw %.2f [expr {-$vdd * [bench::required $middle isupply] * 1e6}]
    bench::figure bench_cpu_s %.1f [bench::cpu]

    # each figure behind the worst goes to the run folder
    set handle [open [file join $dir points.txt] w]
    foreach point [array names phase] { puts $handle [format "%s %.4f" $point $phase($point)] }
    foreach row $spe { puts $handle [format "seed %d %s %.4f" {*}$row] }
    close $handle
}

# sourced by a test, only the procedures are defined
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    pump::main
}
