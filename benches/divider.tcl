# divider: every channel N = 20 to 32 at N x 250 MHz, power and feedback delay at 8 GHz

set root [pwd]

proc fail {message} {
    puts stderr "divider: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)

set fref 0.25
set power_channel 32

# Output periods: the first two are start-up, the next eight are counted.
set skipped 2
set counted 8

# The clk-to-out delay is taken on edges after this time, when N = 32 runs steadily.
set delay_from 20e-9

proc channel {n} {
    list [expr {$n / 4}] [expr {$n % 4}]
}

proc bit {value index} {
    expr {($value >> $index) & 1}
}

# The clock comes from a pulse with 15 % edges through two inverters sized like obuf, with the
# 10 fF of clk_out on the same node. out drives a 2-fin inverter and 2 fF, about a PFD flop's
# clock input and its wire.
proc deck {n step} {
    global root vdd fref skipped counted
    lassign [channel $n] p s
    set period [expr {1000.0 / ($n * $fref)}]
    set stop [expr {($skipped + $counted + 1.8) * $n * $period}]
    set lines [list "* divider, N = $n (P = $p, S = $s)" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)"]
    foreach parent {presc45 pcounter scounter divider} {
        lappend lines ".include [file join $root circuits $parent.sp]"
    }
    lappend lines "Vdut vdd 0 {vdd}" "Vbench vbench 0 {vdd}"
    foreach name {p3 p2 p1 p0} index {3 2 1 0} {
        lappend lines "V$name $name 0 [expr {[bit $p $index] ? $vdd : 0}]"
    }
    foreach name {s1 s0} index {1 0} {
        lappend lines "V$name $name 0 [expr {[bit $s $index] ? $vdd : 0}]"
    }
    lappend lines \
        [format "Vin in 0 pulse(0 {vdd} 1.3p %.4fp %.4fp %.4fp %.4fp)" \
            [expr {0.15 * $period}] [expr {0.15 * $period}] [expr {0.35 * $period}] $period] \
        "Nd1p mid in vbench vbench pmos_rvt l=20n nfin=4" \
        "Nd1n mid in 0 0 nmos_rvt l=20n nfin=4" \
        "Nd2p clk mid vbench vbench pmos_rvt l=20n nfin=14" \
        "Nd2n clk mid 0 0 nmos_rvt l=20n nfin=12" \
        "Cclkout clk 0 10f" \
        "xdut clk p3 p2 p1 p0 s1 s0 out vdd 0 divider" \
        "Nlp load out vbench vbench pmos_rvt l=20n nfin=2" \
        "Nln load out 0 0 nmos_rvt l=20n nfin=2" \
        "Cload out 0 2f" \
        ".options method=trap" \
        [format ".tran %.4fp %.4fp 0 %.4fp uic" $step $stop $step] \
        [format ".meas tran i_dut avg i(Vdut) from=%.4fp to=%.4fp" \
            [expr {($skipped + 1) * $n * $period}] $stop]
    set level [expr {0.5 * $vdd}]
    for {set edge [expr {$skipped + 1}]} {$edge <= $skipped + $counted + 1} {incr edge} {
        lappend lines ".meas tran out_$edge when v(out)=$level rise=$edge"
    }
    foreach name {clk xdut.xp.o23 xdut.pclk out} label {clk o23 pclk out} {
        lappend lines ".meas tran after_$label when v($name)=$level rise=1 td=$::delay_from"
    }
    lappend lines ".end"
    join $lines \n
}

proc start {n step} {
    global dir
    set path [file join $dir divider_n$n]
    set handle [open $path.sp w]
    puts $handle [deck $n $step]
    close $handle
    file delete -force $path.rc
    exec sh -c "ngspice -b '$path.sp' > '$path.log' 2>&1; echo \$? > '$path.rc'" &
    return $path
}

proc read_log {path} {
    set handle [open $path.log]
    set log [read $handle]
    close $handle
    return $log
}

# A measure that finds no edge is a divider that stopped, not a broken run.
proc broken {log} {
    regsub -all -line -nocase {^\s*error: measure .*$} $log {} checked
    regexp -line -nocase {^\s*error|timestep too small|aborted|fatal} $checked
}

proc measured {log name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] && [string is double -strict $value]} {
        return $value
    }
    return {}
}

# Channels run two at a time. A run that breaks is tried once more with a shorter time step.
set pending {}
for {set n 20} {$n <= 32} {incr n} { lappend pending $n }
set errors 0
set power_mw {}
set delay_ps {}
set retried {}
while {[llength $pending]} {
    set running {}
    foreach n [lrange $pending 0 1] {
        set period [expr {1000.0 / ($n * $fref)}]
        set step [expr {min(0.97, $period / 50.0)}]
        if {$n in $retried} { set step [expr {0.93 * $step}] }
        lappend running $n [start $n $step]
    }
    set pending [lrange $pending 2 end]
    foreach {n path} $running {
        while {![file exists $path.rc]} { after 200 }
    }
    foreach {n path} $running {
        set log [read_log $path]
        if {[broken $log]} {
            if {$n in $retried} { fail "simulation of N = $n failed twice, see $path.log" }
            lappend retried $n
            lappend pending $n
            continue
        }

        # each counted output period must be N input periods; one cycle more or less is 1/N of it
        set period [expr {1e-9 / ($n * $fref)}]
        set edges {}
        for {set edge [expr {$skipped + 1}]} {$edge <= $skipped + $counted + 1} {incr edge} {
            lappend edges [measured $log out_$edge]
        }
        set periods {}
        set wrong 0
        foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
            if {$earlier eq {} || $later eq {}} {
                set wrong 1
                break
            }
            set cycles [expr {($later - $earlier) / $period}]
            lappend periods [format %.2f $cycles]
            if {abs($cycles - $n) > 0.25} { set wrong 1 }
        }
        if {$wrong} {
            incr errors
            puts stderr "divider: N = $n gives output periods of {$periods} input periods"
        }

        # power and clk-to-out delay at 8 GHz
        # At N = 32 the prescaler divides by 4 throughout, so o23 and pclk have periods of
        # exactly 2 and 4 input periods. Each step of the chain is shorter than its own period,
        # so it is the edge time difference modulo that period.
        if {$n == $power_channel && !$wrong} {
            set current [measured $log i_dut]
            if {$current eq {}} { fail "no supply current in $path.log" }
            set power_mw [expr {-$current * $vdd * 1e3}]
            set times {}
            foreach label {clk o23 pclk out} {
                set time [measured $log after_$label]
                if {$time eq {}} { fail "no $label edge after [expr {$delay_from * 1e9}] ns in $path.log" }
                lappend times $time
            }
            set delay 0.0
            foreach from [lrange $times 0 end-1] to [lrange $times 1 end] span {1 2 4} {
                set wrap [expr {$span * $period}]
                set step [expr {fmod($to - $from, $wrap)}]
                if {$step < 0} { set step [expr {$step + $wrap}] }
                set delay [expr {$delay + $step}]
            }
            set delay_ps [expr {$delay * 1e12}]
        }
    }
}

puts "count_errors = $errors"
if {$power_mw eq {}} { fail "no power figure: the N = $power_channel channel did not count" }
puts [format "power_mw = %.4f" $power_mw]
puts [format "fb_delay_ps = %.1f" $delay_ps]
