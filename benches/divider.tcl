# divider: every channel N = 20 to 32 at N x 250 MHz, power and feedback delay at 8 GHz

set root [pwd]
source [file join $root scripts measure.tcl]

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
    set stop [expr {($skipped + $counted + 2.5) * $n * $period}]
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
            [expr {($skipped + 1) * $n * $period}] $stop] \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata [file join $::dir wave_n$n.txt] v(clk) v(out) v(xdut.xp.o23) v(xdut.pclk)" \
        ".endc" \
        ".end"
    join $lines \n
}

proc start {n step} {
    global dir
    set path [file join $dir divider_n$n]
    set handle [open $path.sp w]
    puts $handle [deck $n $step]
    close $handle
    file delete -force $path.rc [file join $dir wave_n$n.txt]
    exec sh -c "ngspice -b '$path.sp' > '$path.log' 2>&1; echo \$? > '$path.rc'" &
    return $path
}

proc broken {path} {
    set handle [open $path.log]
    set log [read $handle]
    close $handle
    regexp -line -nocase {^\s*error|timestep too small|aborted|fatal} $log
}

proc last_before {edges time} {
    set found {}
    foreach edge $edges {
        if {$edge >= $time} break
        set found $edge
    }
    if {$found eq {}} { error "no edge before $time" }
    return $found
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
        if {[broken $path]} {
            if {$n in $retried} { fail "simulation of N = $n failed twice, see $path.log" }
            lappend retried $n
            lappend pending $n
            continue
        }

        # input edges in each counted output period
        set wave [measure::read_wrdata [file join $dir wave_n$n.txt]]
        set times [dict get $wave time]
        set level [expr {0.5 * $vdd}]
        set clk_edges [measure::crossings $times [dict get $wave v(clk)] $level rise]
        set out_edges [measure::crossings $times [dict get $wave v(out)] $level rise]
        set window [lrange $out_edges $skipped [expr {$skipped + $counted}]]
        set counts {}
        if {[llength $window] == $counted + 1} {
            set counts [measure::counts_between $clk_edges $window]
        }
        set wrong [expr {[llength $counts] != $counted}]
        foreach count $counts {
            if {$count != $n} { set wrong 1 }
        }
        if {$wrong} {
            incr errors
            puts stderr "divider: N = $n counts {$counts} over [llength $out_edges] output edges"
        }

        # power and clk-to-out delay at 8 GHz
        if {$n == $power_channel && !$wrong} {
            set handle [open $path.log]
            set log [read $handle]
            close $handle
            if {![regexp -line {^i_dut\s*=\s*(\S+)} $log -> current] || ![string is double -strict $current]} {
                fail "no supply current in $path.log"
            }
            set power_mw [expr {-$current * $vdd * 1e3}]
            set pclk_edges [measure::crossings $times [dict get $wave v(xdut.pclk)] $level rise]
            set o23_edges [measure::crossings $times [dict get $wave v(xdut.xp.o23)] $level rise]
            set delays {}
            foreach edge [lrange $window 1 end] {
                set source [last_before $clk_edges [last_before $o23_edges [last_before $pclk_edges $edge]]]
                lappend delays [expr {($edge - $source) * 1e12}]
            }
            set delay_ps [measure::mean $delays]
        }
    }
}

puts "count_errors = $errors"
if {$power_mw eq {}} { fail "no power figure: the N = $power_channel channel did not count" }
puts [format "power_mw = %.4f" $power_mw]
puts [format "fb_delay_ps = %.1f" $delay_ps]
