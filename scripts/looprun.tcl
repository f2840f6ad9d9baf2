# looprun: the runs of the loop bench (settling, probe, transistor cycles, whole loop) and their figures

namespace eval looprun {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # channel and start
    variable ndiv 32
    variable tref 4e-9
    variable ftarget 8e9
    variable initial_error 300e-12
    variable edge 20e-12

    # The settling run first lasts this many cycles from the first compare, then goes on by the extension
    # while it has not settled, a bounded number of times. An extension is longer than the final window, so
    # that any step left at a segment boundary falls before the window.
    variable settle_cycles 56
    variable extension_cycles 24
    variable extensions 4

    # transistor cycles and the probe that finds the feedback edges
    variable cycles 10
    variable probe_stop 22e-9
    variable probes 3
    variable probe_ppm 200

    # whole transistor loop
    variable full_cycles 72

    variable settings [dict create]
}

proc looprun::configure {dir vdd band code law tpath kvco} {
    variable settings
    set settings [dict create dir $dir vdd $vdd band $band code $code law $law tpath $tpath kvco $kvco]
}

proc looprun::setting {name} {
    variable settings
    dict get $settings $name
}

# One plain deck from benches/ run in the bench's folder, where its wrdata file lands. Extra lines (the
# carried state) go in before the control block. Returns the log and the run's CPU seconds.
proc looprun::simulate {deck name parameters {extra {}}} {
    variable root
    set dir [setting dir]
    set path [bench::deck [file join $root benches $deck] [file join $dir $name.sp] $parameters]
    if {[llength $extra]} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set at [string first "\n.control" $text]
        if {$at < 0} { error "$deck has no control block" }
        set text "[string range $text 0 $at][join $extra \n]\n[string range $text $at+1 end]"
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    set here [pwd]
    cd $dir
    set cpu [bench::cpu]
    set failed [catch {bench::ngspice $path} log]
    set cpu [expr {[bench::cpu] - $cpu}]
    cd $here
    if {$failed} { error $log }
    set data [file join $dir [file rootname $deck].dat]
    set named [file join $dir $name.dat]
    file rename -force $data $named
    list $log $cpu
}

proc looprun::edges {wave name} {
    set half [expr {[setting vdd] / 2.0}]
    measure::crossings [dict get $wave time] [dict get $wave $name] $half rise
}

# The carried blocks' nets, read from the cells that signoff supplies
proc looprun::state_nodes {} {
    set handle [open $::env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    loopdeck::state_nodes $text
}

# Settling run from the lock vctrl, every filter node there, fb late by the initial error. It runs in
# segments: the first, then one more at a time while it has not settled, each started from the state the
# last one left (filter, oscillator phase and every net of the transistor blocks, 3 ns after a reference
# edge where the reference, fb and the PFD are idle). Returns a dict of its figures, the settled state and
# the run's CPU.
proc looprun::settle {vlock} {
    variable ndiv
    variable tref
    variable edge
    variable initial_error
    variable settle_cycles
    variable extension_cycles
    variable extensions
    set vdd [setting vdd]
    set law [setting law]
    set tpath [setting tpath]

    # Phase at t = 0 that puts the first fb edge at the PFD the initial error after the first reference edge;
    # the reference path's own latency is left out and the first offset is measured.
    set tfirst 1e-9
    set fstart [loopdeck::frequency $law $vlock $vdd]
    set crossing [expr {$tfirst + $edge / 2 + $initial_error}]
    set phase0 [expr {$tpath / $tref - $crossing * $fstart / $ndiv}]

    set nodes [concat [state_nodes] phase]
    set fixed [dict merge [dict create tfirst $tfirst tpath $tpath ndiv $ndiv tref $tref] \
        [dict map {key value} $law {format %.6e $value}] [loopdeck::code_parameters [setting code]]]
    set start [dict create vinit $vlock cpinit $vlock n1init $vlock phase0 $phase0]
    set skip [deck_ics [file join $looprun::root benches loop_settle.sp]]
    set extra {}

    set cpu 0.0
    set shift 0.0
    set refs {}
    set fbs {}
    set cycles $settle_cycles
    for {set segment 0} {$segment <= $extensions} {incr segment} {
        # The state is read 3 ns after a reference edge, a whole period before the next segment's first one.
        set end [expr {$tfirst + $cycles * $tref + $tref - $tfirst}]
        set stop [expr {$end + 10e-12}]
        set parameters [dict merge $fixed $start [dict create tstop [format %.6e $stop]]]
        lassign [simulate loop_settle.sp settle$segment $parameters \
            [concat $extra [loopdeck::state_measures $nodes $end]]] log run_cpu
        set cpu [expr {$cpu + $run_cpu}]
        if {$segment == 0} {
            foreach name {up_start dn_start} {
                if {[bench::required $log $name] > $vdd / 2} { error "the PFD was not idle before the first compare ($name high)" }
            }
        }

        set wave [measure::read_wrdata [file join [setting dir] settle$segment.dat]]
        foreach edge_time [measure::inside [edges $wave v(ref_pfd)] [expr {$tfirst - 0.1e-9}] $end] { lappend refs [expr {$edge_time + $shift}] }
        foreach edge_time [measure::inside [edges $wave v(fb_out)] 0 $end] { lappend fbs [expr {$edge_time + $shift}] }
        if {$segment == 0} { set latency [expr {[lindex $refs 0] - $tfirst - $edge / 2}] }
        set offsets [measure::phase_offsets $refs $fbs [lindex $refs 0] [expr {$shift + $end}]]
        set figures [loopdeck::settling $refs $offsets]

        # next segment from this one's end
        set state [loopdeck::state_values $log $nodes]
        # The replica node sits on 2 pF and trims the up current, so it is carried too: started at vctrl
        # again, it unbalanced the pump for some eight cycles after every segment boundary.
        set start [dict create vinit [dict get $state vctrl] cpinit [dict get $state cp] \
            n1init [dict get $state xlpf.n1] phase0 [dict get $state phase] \
            repinit [dict get $state xcpump.rep] dumpinit [dict get $state xcpump.dump]]
        set extra [list [loopdeck::state_ics [dict remove $state vctrl cp xlpf.n1 phase] $skip {}]]
        set shift [expr {$shift + $end}]
        if {[dict get $figures settled]} { break }
        set cycles $extension_cycles
    }
    if {![dict get $figures settled]} {
        error [format "the settling run had not settled after %d cycles: drift %.2f ps over the final window, settled from cycle %d" \
            [llength $offsets] [expr {[dict get $figures drift] * 1e12}] [dict get $figures settled_index]]
    }

    # lock: divider frequency over the last 16 cycles
    set from [expr {[lindex $refs end-16] - $tref / 2}]
    set ffb [measure::frequency $fbs $from $shift]
    set lock_ppm [expr {abs([measure::ppm_error $ffb [expr {1.0 / $tref}]])}]

    dict merge $figures [dict create lock_ppm $lock_ppm initial [lindex $offsets 0] cycles [llength $offsets] \
        state [dict remove $state phase] latency $latency vctrl_end [dict get $state vctrl] cpu $cpu \
        segments [expr {min($segment, $extensions) + 1}]]
}

# Transistor loop with no reference and the pump off: the feedback edges and oscillator edges from the
# given start, and the oscillator frequency over the last whole feedback periods
proc looprun::probe {parameters extra} {
    variable probe_stop
    variable ndiv
    set parameters [dict merge $parameters [dict create ta 1 tb 2 tc 3 tstop [format %.6e $probe_stop]] \
        [loopdeck::code_parameters 0]]
    lassign [simulate loop_cycles.sp probe $parameters $extra] log cpu
    set wave [measure::read_wrdata [file join [setting dir] probe.dat]]
    set fbs [edges $wave v(fb_out)]
    set clks [edges $wave v(clk_out)]
    if {[llength $fbs] < 5} { error "the probe gave [llength $fbs] feedback edges in [expr {$probe_stop * 1e9}] ns" }
    # The counters start anywhere and the ring's start from rest moves vctrl, so the first three periods may
    # be off (33 counts in the third at ss); the reference train starts at the fourth edge, and from there
    # every period must be whole.
    set counts [measure::counts_between $clks [lrange $fbs 3 end]]
    foreach count $counts {
        if {$count != $ndiv} { error "the probe's divider counted $counts from its fourth edge" }
    }
    set fosc [expr {$ndiv * 2 / ([lindex $fbs end] - [lindex $fbs end-2])}]
    dict create fb $fbs fosc $fosc cpu $cpu
}

# Band and channel parameters of the transistor deck
proc looprun::channel_parameters {} {
    set parameters [dict create]
    foreach bit [loopdeck::bits [setting band] 5] index {4 3 2 1 0} { dict set parameters b$index $bit }
    return $parameters
}

# Filter state moved to vctrl, with the settled differences of cp and the R1-C1 node kept; the probe moves
# vctrl until the transistor ring gives 8 GHz there.
proc looprun::start_in_lock {settle} {
    variable probes
    variable probe_ppm
    variable ftarget
    set state [dict get $settle state]
    set settled [dict get $state vctrl]
    set cp_step [expr {[dict get $state cp] - $settled}]
    set n1_step [expr {[dict get $state xlpf.n1] - $settled}]
    set kvco [setting kvco]

    set deck [file join $looprun::root benches loop_cycles.sp]
    set skip [deck_ics $deck]
    set vctrl $settled
    set cpu 0.0
    for {set attempt 1} {$attempt <= $probes} {incr attempt} {
        set parameters [dict merge [channel_parameters] [dict create vinit [format %.6f $vctrl] \
            cpinit [format %.6f [expr {$vctrl + $cp_step}]] n1init [format %.6f [expr {$vctrl + $n1_step}]]]]
        set shifted [dict map {node value} $state {
            if {$node in {vctrl cp xlpf.n1}} { expr {$value - $settled + $vctrl} } else { set value }
        }]
        set extra [list [loopdeck::state_ics $shifted $skip]]
        set probe [probe $parameters $extra]
        set cpu [expr {$cpu + [dict get $probe cpu]}]
        set error_ppm [expr {([dict get $probe fosc] - $ftarget) / $ftarget * 1e6}]
        if {abs($error_ppm) <= $probe_ppm} { break }
        set vctrl [expr {$vctrl - ([dict get $probe fosc] - $ftarget) / $kvco}]
    }
    if {abs($error_ppm) > $probe_ppm} {
        error [format "the transistor ring was %.0f ppm off 8 GHz after %d probes" $error_ppm $probes]
    }
    dict create parameters $parameters extra $extra probe $probe cpu $cpu probes $attempt \
        vctrl $vctrl error_ppm $error_ppm
}

# Nets that the transistor deck's own .ic line sets
proc looprun::deck_ics {deck} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(\.ic|\+)\s} $line]} {
            foreach {- name} [regexp -all -inline {v\(([^)]+)\)=} $line] { lappend names $name }
        }
    }
    return $names
}

# Ten reference cycles on transistors from the settled state, the reference at the settled offset
proc looprun::cycles {settle} {
    variable cycles
    variable tref
    variable ndiv
    set start [start_in_lock $settle]
    set fbs [dict get $start probe fb]
    variable edge
    lassign [loopdeck::reference_edges [lrange $fbs 1 end] [dict get $settle final] [expr {[dict get $settle latency] + $edge / 2}]] ta tb tc
    set first [lindex $fbs 3]
    set stop [expr {$first + $cycles * $tref + 1e-9}]
    # The ring's start from rest kicks vctrl by some 0.1 V for about 2 ns and the divider's first edges come
    # at any phase, so the pump code is written just after the third feedback edge and the cycles are
    # judged from the fourth.
    set tcode [expr {[lindex $fbs 2] + 0.4e-9}]
    set parameters [dict merge [dict get $start parameters] [loopdeck::code_parameters [setting code]] \
        [dict create ta [format %.6e $ta] tb [format %.6e $tb] tc [format %.6e $tc] tstop [format %.6e $stop] \
        tcode [format %.6e $tcode]]]
    lassign [simulate loop_cycles.sp cycles $parameters [dict get $start extra]] log cpu

    set wave [measure::read_wrdata [file join [setting dir] cycles.dat]]
    set time [dict get $wave time]
    set refs [measure::inside [edges $wave v(xpll.ref_pfd)] [expr {$first - $tref / 2}] $stop]
    set fbs [measure::inside [edges $wave v(fb_out)] [expr {$first - $tref / 2}] $stop]
    set clks [edges $wave v(clk_out)]
    lassign [loopdeck::check_cycles $time [dict get $wave v(xpll.cp)] $refs $fbs $clks $ndiv $cycles] errors judged

    set offsets [lrange [measure::phase_offsets $refs $fbs [lindex $refs 0] $stop] 0 [expr {$cycles - 1}]]
    set spe [expr {abs([measure::mean $offsets])}]
    set until [lindex $fbs $cycles]
    set power [expr {-[setting vdd] * [measure::average $time [dict get $wave i(vsupply)] [lindex $fbs 0] $until]}]
    dict create errors $errors judged $judged spe $spe power $power offsets $offsets cpu $cpu \
        probe_cpu [dict get $start cpu] probes [dict get $start probes] vctrl [dict get $start vctrl] \
        error_ppm [dict get $start error_ppm]
}

# The model's settling of the same error from the same band, code and fit
proc looprun::model_settle {fit_path settle} {
    variable ndiv
    set cpu [bench::cpu]
    set command [list python3 -m model settle --fit $fit_path --band [setting band] --code [setting code] \
        --n $ndiv --initial-error [format %.4e [dict get $settle initial]]]
    set here [pwd]
    cd $looprun::root
    set failed [catch {exec {*}$command 2>@1} output]
    cd $here
    if {$failed} { error "the model's settle command failed: $output" }
    set figures [dict create cpu [expr {[bench::cpu] - $cpu}]]
    foreach name {settle_ns overshoot_ps} {
        dict set figures $name [bench::required $output $name]
    }
    return $figures
}

# Whole transistor loop from the preset: the state of the carried blocks comes from a short settling-deck
# run with no edges (its operating point holds the bias settled), then the probe, then the run itself.
proc looprun::full {vlock} {
    variable full_cycles
    variable extension_cycles
    variable extensions
    variable initial_error
    variable tref
    variable ndiv
    set nodes [state_nodes]
    set parameters [dict merge [dict create vinit $vlock cpinit $vlock n1init $vlock phase0 -0.95 \
        tfirst 3.1e-9 tstop 3e-9 tpath [setting tpath]] [dict map {key value} [setting law] {format %.6e $value}] \
        [loopdeck::code_parameters [setting code]]]
    lassign [simulate loop_settle.sp start $parameters [loopdeck::state_measures $nodes 2.99e-9]] log cpu
    set state [loopdeck::state_values $log $nodes]
    set start [start_in_lock [dict create state $state]]
    set cpu [expr {$cpu + [dict get $start cpu]}]
    set fbs [dict get $start probe fb]
    # The reference path's latency is not known before this run, so the first offset falls short of the
    # initial error by it; the run prints the offset it measured.
    lassign [loopdeck::reference_edges $fbs $initial_error $looprun::edge] ta tb tc

    set cycles $full_cycles
    for {set attempt 0} {$attempt <= $extensions} {incr attempt} {
        set stop [expr {[lindex $fbs 2] + $cycles * $tref + 1e-9}]
        set parameters [dict merge [dict get $start parameters] [loopdeck::code_parameters [setting code]] \
            [dict create ta [format %.6e $ta] tb [format %.6e $tb] tc [format %.6e $tc] tstop [format %.6e $stop] \
            tcode [format %.6e [expr {[lindex $fbs 1] + 0.4e-9}]]]]
        lassign [simulate loop_cycles.sp full $parameters [dict get $start extra]] log run_cpu
        set cpu [expr {$cpu + $run_cpu}]
        set wave [measure::read_wrdata [file join [setting dir] full.dat]]
        set refs [measure::inside [edges $wave v(xpll.ref_pfd)] [expr {[lindex $fbs 2] - $tref / 2}] $stop]
        set fb_run [edges $wave v(fb_out)]
        set offsets [measure::phase_offsets $refs $fb_run [lindex $refs 0] $stop]
        set figures [loopdeck::settling $refs $offsets]
        if {[dict get $figures settled]} { break }
        incr cycles $extension_cycles
    }
    set time [dict get $wave time]
    set from [expr {[lindex $refs end-16] - $tref / 2}]
    set lock_ppm [expr {abs([measure::ppm_error [measure::frequency $fb_run $from $stop] [expr {1.0 / $tref}]])}]
    set power [expr {-[setting vdd] * [measure::average $time [dict get $wave i(vsupply)] $from $stop]}]
    lassign [loopdeck::check_cycles $time [dict get $wave v(xpll.cp)] $refs \
        [measure::inside $fb_run [expr {[lindex $refs 0] - $tref / 2}] $stop] [edges $wave v(clk_out)] $ndiv 10] errors judged
    dict merge $figures [dict create lock_ppm $lock_ppm power $power errors $errors judged $judged \
        initial [lindex $offsets 0] cycles [llength $offsets] cpu $cpu]
}

proc looprun::report {settle cycles model corner fit_cpu} {
    set band [setting band]
    set code [setting code]
    set settling "settling run, behavioural oscillator and divider fitted at $corner, transistor pump and filter"
    set transistors "ten reference cycles on the whole transistor loop at $corner, started in lock"

    puts "# lock_ppm, settle_ns, overshoot_ps, settle_spread_ps, settle_drift_ps: $settling"
    bench::figure lock_ppm %.3f [dict get $settle lock_ppm]
    bench::figure settle_ns %.2f [expr {[dict get $settle settle] * 1e9}]
    bench::figure overshoot_ps %.2f [expr {[dict get $settle overshoot] * 1e12}]
    bench::figure settle_spread_ps %.3f [expr {[dict get $settle spread] * 1e12}]
    bench::figure settle_drift_ps %.3f [expr {[dict get $settle drift] * 1e12}]
    bench::figure settle_final_offset_ps %.2f [expr {[dict get $settle final] * 1e12}]
    bench::figure initial_error_ps %.1f [expr {[dict get $settle initial] * 1e12}]
    bench::figure settle_cycles %d [dict get $settle cycles]

    puts "# spe_ps, power_mw, transistor_check_errors: $transistors"
    bench::figure spe_ps %.3f [expr {[dict get $cycles spe] * 1e12}]
    bench::figure power_mw %.4f [expr {[dict get $cycles power] * 1e3}]
    bench::figure transistor_check_errors %d [dict get $cycles errors]
    bench::figure sign_judged_cycles %d [dict get $cycles judged]
    bench::figure lock_vctrl %.5f [dict get $cycles vctrl]
    bench::figure ring_error_ppm %.1f [dict get $cycles error_ppm]

    puts "# settle_agree_pct: model settle against the settling run, same band, code, N, fit and initial error"
    set transistor [expr {[dict get $settle settle] * 1e9}]
    bench::figure settle_ns_model %.2f [dict get $model settle_ns]
    bench::figure overshoot_ps_model %.2f [dict get $model overshoot_ps]
    bench::figure settle_agree_pct %.2f [expr {100.0 * abs([dict get $model settle_ns] - $transistor) / $transistor}]

    puts "# preset from the model's fit at $corner"
    bench::figure preset_band %d $band
    bench::figure pump_code %d $code

    puts "# loop_cpu_s_settle: settling run; loop_cpu_s_probe: probes; loop_cpu_s: transistor cycles; fit_cpu_s: fit"
    bench::figure fit_cpu_s %.1f $fit_cpu
    bench::figure loop_cpu_s_settle %.1f [dict get $settle cpu]
    bench::figure loop_cpu_s_probe %.1f [dict get $cycles probe_cpu]
    bench::figure loop_cpu_s %.1f [dict get $cycles cpu]
    bench::figure model_cpu_s %.1f [dict get $model cpu]
    puts "# bench_cpu_s: user and system CPU of every ngspice and Python child, from /proc/self/stat"
    bench::figure bench_cpu_s %.1f [bench::cpu]
}

proc looprun::report_full {full corner fit_cpu} {
    puts "# every figure: whole transistor loop at $corner from preset codes and the initial error"
    bench::figure lock_ppm %.3f [dict get $full lock_ppm]
    bench::figure spe_ps %.3f [expr {abs([dict get $full final]) * 1e12}]
    bench::figure power_mw %.4f [expr {[dict get $full power] * 1e3}]
    bench::figure transistor_check_errors %d [dict get $full errors]
    bench::figure sign_judged_cycles %d [dict get $full judged]
    bench::figure settle_ns %.2f [expr {[dict get $full settle] * 1e9}]
    bench::figure overshoot_ps %.2f [expr {[dict get $full overshoot] * 1e12}]
    bench::figure settle_drift_ps %.3f [expr {[dict get $full drift] * 1e12}]
    bench::figure initial_error_ps %.1f [expr {[dict get $full initial] * 1e12}]
    bench::figure settled %d [dict get $full settled]
    bench::figure preset_band %d [setting band]
    bench::figure pump_code %d [setting code]
    bench::figure fit_cpu_s %.1f $fit_cpu
    bench::figure loop_cpu_s %.1f [dict get $full cpu]
    bench::figure bench_cpu_s %.1f [bench::cpu]
}
