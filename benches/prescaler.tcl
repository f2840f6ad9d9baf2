# prescaler: highest input frequency at which presc45 divides exactly by 4 and by 5

proc fail {message} {
    puts stderr "prescaler: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set root [pwd]
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)

# sweep
# Steps of 0.2 GHz from 4 GHz. A modulus stops at its first failing step, so every step below
# the reported figure has passed.
set f_start 4.0
set f_step 0.2
set f_stop 30.0
set settle_cycles 4
set counted_cycles 20
set power_ghz 8.0

# One input period in ps, and the steps of the edges and of the time axis
proc timing {ghz} {
    set period [expr {1000.0 / $ghz}]
    dict create period $period edge [expr {0.15 * $period}] high [expr {0.35 * $period}] \
        step [expr {min(0.97, $period / 50.0)}]
}

# The clock comes from a pulse with 15 % edges through two inverters sized like obuf, with the
# 10 fF of clk_out on the same node. Three 2-fin inverters stand for the counters' clock inputs.
proc deck {ghz modulus step} {
    global root vdd settle_cycles counted_cycles
    set t [timing $ghz]
    set period [dict get $t period]
    set stop [expr {($settle_cycles + $counted_cycles + 2) * $modulus * $period}]
    set level [expr {0.5 * $vdd}]
    set mod [expr {$modulus == 5 ? $vdd : 0}]
    set last [expr {$settle_cycles + $counted_cycles}]
    return [join [list \
        "* presc45 at $ghz GHz, modulus $modulus" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $root circuits presc45.sp]" \
        "Vdut vdd 0 {vdd}" \
        "Vbench vbench 0 {vdd}" \
        "Vmod mod 0 $mod" \
        [format "Vin in 0 pulse(0 {vdd} 1.3p %.4fp %.4fp %.4fp %.4fp)" \
            [dict get $t edge] [dict get $t edge] [dict get $t high] $period] \
        "Nd1p mid in vbench vbench pmos_rvt l=20n nfin=4" \
        "Nd1n mid in 0 0 nmos_rvt l=20n nfin=4" \
        "Nd2p clk mid vbench vbench pmos_rvt l=20n nfin=14" \
        "Nd2n clk mid 0 0 nmos_rvt l=20n nfin=12" \
        "Cclkout clk 0 10f" \
        "xdut clk mod out vdd 0 presc45" \
        "Nl1p l1 out vbench vbench pmos_rvt l=20n nfin=2" \
        "Nl1n l1 out 0 0 nmos_rvt l=20n nfin=2" \
        "Nl2p l2 out vbench vbench pmos_rvt l=20n nfin=2" \
        "Nl2n l2 out 0 0 nmos_rvt l=20n nfin=2" \
        "Nl3p l3 out vbench vbench pmos_rvt l=20n nfin=2" \
        "Nl3n l3 out 0 0 nmos_rvt l=20n nfin=2" \
        ".options method=trap" \
        [format ".tran %.4fp %.4fp 0 %.4fp uic" $step $stop $step] \
        ".meas tran t_first when v(out)=$level rise=$settle_cycles" \
        ".meas tran t_last when v(out)=$level rise=$last" \
        [format ".meas tran i_dut avg i(Vdut) from=%.4fp to=%.4fp" \
            [expr {$settle_cycles * $modulus * $period}] [expr {$last * $modulus * $period}]] \
        ".end"] \n]
}

# Start one run in the background; the log and exit code land beside the deck.
proc start {name text} {
    global dir
    set path [file join $dir $name]
    set handle [open $path.sp w]
    puts $handle $text
    close $handle
    file delete -force $path.rc
    exec sh -c "ngspice -b '$path.sp' > '$path.log' 2>&1; echo \$? > '$path.rc'" &
    return $path
}

proc finished {path} {
    file exists $path.rc
}

proc measured {log name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] && [string is double -strict $value]} {
        return $value
    }
    return {}
}

# Verdict of one finished run: pass, fail (it ran and did not divide exactly) or broken.
proc verdict {path ghz modulus} {
    global counted_cycles
    set handle [open $path.log]
    set log [read $handle]
    close $handle
    # A measure that finds no edge is a divider that stopped, not a broken run.
    regsub -all -line -nocase {^\s*error: measure .*$} $log {} checked
    if {[regexp -line -nocase {^\s*error|timestep too small|aborted|fatal} $checked]} {
        return [list broken {}]
    }
    set first [measured $log t_first]
    set last [measured $log t_last]
    set current [measured $log i_dut]
    if {$first eq {} || $last eq {}} {
        # the output stopped toggling: the prescaler has failed
        return [list fail {}]
    }
    set period [expr {1e-9 / $ghz}]
    set error [expr {($last - $first) - $counted_cycles * $modulus * $period}]
    if {abs($error) < 0.25 * $period} {
        set power {}
        if {$current ne {}} { set power [expr {-$current * $::vdd * 1e6}] }
        return [list pass $power]
    }
    return [list fail {}]
}

# Both moduli step side by side, two ngspice runs at a time. A run that breaks is tried once
# more with a slightly shorter time step before the bench gives up.
set fmax [dict create 4 0.0 5 0.0]
set power [dict create 4 {} 5 {}]
set active [dict create 4 $f_start 5 $f_start]
set retried [dict create 4 0 5 0]
while {[dict size $active]} {
    set running {}
    dict for {modulus ghz} $active {
        set step [dict get [timing $ghz] step]
        if {[dict get $retried $modulus]} { set step [expr {0.93 * $step}] }
        set name [format "presc_div%d_%05.2fghz" $modulus $ghz]
        lappend running $modulus $ghz [start $name [deck $ghz $modulus $step]]
    }
    foreach {modulus ghz path} $running {
        while {![finished $path]} { after 200 }
    }
    foreach {modulus ghz path} $running {
        lassign [verdict $path $ghz $modulus] result watts
        switch $result {
            pass {
                dict set fmax $modulus $ghz
                dict set retried $modulus 0
                if {abs($ghz - $power_ghz) < 1e-6} { dict set power $modulus $watts }
                set next [expr {round(($ghz + $f_step) * 100) / 100.0}]
                if {$next > $f_stop} { dict unset active $modulus } else { dict set active $modulus $next }
            }
            fail {
                if {$ghz == $f_start} { fail "divide-by-$modulus fails already at $f_start GHz, see $path.log" }
                dict unset active $modulus
            }
            broken {
                if {[dict get $retried $modulus]} { fail "simulation failed twice at $ghz GHz, see $path.log" }
                dict set retried $modulus 1
            }
        }
    }
}

foreach modulus {4 5} {
    if {[dict get $fmax $modulus] >= $f_stop} {
        puts stderr "prescaler: divide-by-$modulus still works at the sweep's ceiling of $f_stop GHz"
    }
}
puts [format "fmax_div4_ghz = %.2f" [dict get $fmax 4]]
puts [format "fmax_div5_ghz = %.2f" [dict get $fmax 5]]
foreach modulus {4 5} {
    set watts [dict get $power $modulus]
    if {$watts ne {}} { puts [format "power_div%d_8ghz_uw = %.2f" $modulus $watts] }
}
