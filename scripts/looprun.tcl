# looprun: the runs of the loop bench (settling, probe, transistor cycles, whole loop) and their figures

namespace eval looprun {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # channel (set by looprun::channel) and start
    variable ndiv 32
    variable prescaler_counter 8
    variable swallow_counter 0
    variable tref 4e-9
    variable ftarget 8e9
    variable initial_error 300e-12
    variable edge 20e-12

    # The settling run's first segment lasts as long as the model takes to pass the settling rule with the
    # same error, plus a margin. While it has not settled it goes on by the extension, a bounded number of
    # times. An extension is longer than the final window, so that any step left at a segment boundary
    # falls before the window.
    variable settle_margin 4
    variable extension_cycles 20
    variable extensions 4

    # The transistor cycles are armed on the first feedback edge after arm, and the reference copies that
    # edge before it is released. The ring starts from rest, and for some 11 ns every compare reads 1 to
    # 2 fC more charge than its pulses give (at ss), most likely while the plates of the open bank switches
    # settle as in fitring.sp: armed at 6.8 ns, the first cycle at N = 20 and ss read +0.06 fC where its
    # offset asked for -2 fC. Armed after 9 ns (at N = 32 on the edge at 9.8 ns) the first cycle falls after
    # 13 ns. The train is placed from the same edge, and the run ends margin after the edge that closes the
    # last cycle.
    variable arm 9e-9
    variable release 0.4e-9
    variable margin 0.3e-9

    # The transistor cycles start with the feedback lead ps early against the settled offset; after
    # first_cycles the reference steps earlier by step, so the rest start late. The loop's own correction
    # shrinks the error by some 60 % over four cycles. The pump gives less charge than its current would
    # in the first cycle (some 0.4 fC less at ss), so they start early, where that only adds to the
    # correction.
    variable cycles 10
    variable lead 60e-12
    variable first_cycles 4
    variable step 100e-12

    # ring tuning: points either side of the guess, and the error allowed at the chosen vctrl
    variable tune_step 0.01
    variable tunes 3
    variable ring_ppm 200

    # Whole transistor loop: every segment ends this long after a reference edge at the source, where the
    # reference path and the PFD are idle, and the next segment carries every net from there.
    variable resume_after 3.2e-9
    variable full_pulses 1000

    variable pump_table [file join $root rtl pump_table.sv]

    variable settings [dict create]
}

# The channel N: the counters as the chip sets them (P = N >> 2, S = N & 3) and the output frequency
proc looprun::channel {n} {
    variable ndiv
    variable prescaler_counter
    variable swallow_counter
    variable ftarget
    variable tref
    if {![string is integer -strict $n] || $n < 20 || $n > 32} { error "channel N '$n' is not 20 to 32" }
    set ndiv [expr {$n + 0}]
    set prescaler_counter [expr {$ndiv >> 2}]
    set swallow_counter [expr {$ndiv & 3}]
    set ftarget [expr {double(round($ndiv / $tref))}]
    return $ndiv
}

# The channel's frequency in words, for the bench's text
proc looprun::channel_text {} {
    variable ndiv
    variable ftarget
    format "N = %d (%g GHz)" $ndiv [expr {$ftarget / 1e9}]
}

# The chip's pump code for a band at the channel, from its table
proc looprun::table_code {band} {
    variable pump_table
    variable ndiv
    pump::table_code $pump_table $band $ndiv
}

# Pump codes for the fit to measure, given the laws of the bands it ran (as the fit's oscillator member):
# the table's code for the band whose lock point lies nearest mid-rail, as the bench picks it from the
# finished fit
proc looprun::fit_codes {vdd laws} {
    variable ftarget
    set preset [loopdeck::preset $laws $ftarget $vdd]
    list [table_code [dict get $preset band]]
}

proc looprun::configure {dir vdd band code law tpath kvco capacitors} {
    variable settings
    set settings [dict create dir $dir vdd $vdd band $band code $code law $law tpath $tpath kvco $kvco \
        capacitors $capacitors]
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
    set text [bench::read_text [bench::deck [file join $root benches $deck] [file join $dir $name.sp] $parameters]]
    if {[llength $extra]} { set text [insert_before $text .control $extra] }
    lassign [run_text $name $text] log cpu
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
# segments: the first of the given length, then one more at a time while it has not settled, each started
# from the state the last one left (filter, oscillator phase and every net of the transistor blocks, 3 ns
# after a reference edge where the reference, fb and the PFD are idle). Returns a dict of its figures, the
# settled state and the run's CPU.
proc looprun::settle {vlock settle_cycles} {
    variable ndiv
    variable tref
    variable edge
    variable initial_error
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

    set cpu_start [bench::cpu]
    set retries 0
    set shift 0.0
    set refs {}
    set fbs {}
    set cycles $settle_cycles
    for {set segment 0} {$segment <= $extensions} {incr segment} {
        # The state is read 3 ns after a reference edge, a whole period before the next segment's first one.
        set end [expr {$tfirst + $cycles * $tref + $tref - $tfirst}]
        set stop [expr {$end + 10e-12}]
        set parameters [dict merge $fixed $start [dict create tstop [format %.6e $stop]]]
        set lines [concat $extra [loopdeck::state_measures $nodes $end]]
        # A step can still span a switching edge at the deck's charge tolerance on some corner; the segment is
        # then run again at a tenth of it, which costs twice the time.
        if {[catch {simulate loop_settle.sp settle$segment $parameters $lines} result]} {
            if {![string match "*imestep too small*" $result]} { error $result }
            set result [simulate loop_settle.sp settle$segment $parameters [concat $lines [list ".options chgtol=1e-18"]]]
            incr retries
        }
        set log [lindex $result 0]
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
        state [dict remove $state phase] latency $latency vctrl_end [dict get $state vctrl] cpu [expr {[bench::cpu] - $cpu_start}] \
        segments [expr {min($segment, $extensions) + 1}] retries $retries first_cycles $settle_cycles]
}

# The ring of the lock band alone, at vctrl and a step either side, after its start has settled: the
# frequency at each point
proc looprun::ring_points {vctrl name} {
    variable tune_step
    set volts [list [expr {$vctrl - $tune_step}] $vctrl [expr {$vctrl + $tune_step}]]
    set first 12e-9
    set plateau 2e-9
    set settle 0.5e-9
    set parameters [dict merge [band_parameters] [dict create mod5 [ring_modulus] tfirst $first tplateau $plateau tsettle $settle]]
    foreach key {v1 v2 v3} volt $volts { dict set parameters $key [format %.6f $volt] }
    lassign [simulate fitring.sp $name $parameters] log cpu
    set wave [measure::read_wrdata [file join [setting dir] $name.dat]]
    set clks [edges $wave v(ring_clk)]

    # each plateau measured after its control source has settled
    set frequencies {}
    foreach index {0 1 2} {
        set from [expr {$first + $index * ($plateau + $settle)}]
        set to [expr {$first + ($index + 1) * $plateau + $index * $settle}]
        lappend frequencies [measure::frequency $clks $from $to]
    }
    dict create volts $volts frequencies $frequencies cpu $cpu
}

# Control voltage that gives the channel's frequency on the transistor ring: three points around the guess, a straight line
# through them, then again around its answer until the middle point is within ring_ppm
proc looprun::tune_ring {guess} {
    variable tunes
    variable ring_ppm
    variable ftarget
    set vctrl $guess
    set cpu 0.0
    for {set attempt 1} {$attempt <= $tunes} {incr attempt} {
        set points [ring_points $vctrl ring$attempt]
        set cpu [expr {$cpu + [dict get $points cpu]}]
        set error_ppm [measure::ppm_error [lindex [dict get $points frequencies] 1] $ftarget]
        if {abs($error_ppm) <= $ring_ppm} { break }
        set vctrl [loopdeck::ring_vctrl [dict get $points volts] [dict get $points frequencies] $ftarget]
    }
    if {abs($error_ppm) > $ring_ppm} {
        error [format "the transistor ring was %.0f ppm off %g GHz after %d tunings" $error_ppm [expr {$ftarget / 1e9}] $tunes]
    }
    dict create vctrl $vctrl error_ppm $error_ppm cpu $cpu tunes $attempt
}

# Band of the transistor decks
proc looprun::band_parameters {} {
    set parameters [dict create]
    foreach bit [loopdeck::bits [setting band] 5] index {4 3 2 1 0} { dict set parameters b$index $bit }
    return $parameters
}

# Band and counters of the whole-loop deck
proc looprun::channel_parameters {} {
    variable prescaler_counter
    variable swallow_counter
    dict merge [band_parameters] [dict create p $prescaler_counter s $swallow_counter]
}

# The prescaler's modulus level in the ring deck (1 for divide-by-5), which leaves out the counters: the one the channel's
# divider holds longer, 5S input periods at 5 against 4(P - S) at 4
proc looprun::ring_modulus {} {
    variable prescaler_counter
    variable swallow_counter
    expr {5 * $swallow_counter > 4 * ($prescaler_counter - $swallow_counter) ? 1 : 0}
}

# Filter state moved to the vctrl that gives the channel's frequency on the transistor ring, with the settled differences of
# cp, the R1-C1 node and the pump's replica and dump nodes kept, and every other carried net as it settled
proc looprun::start_in_lock {state} {
    set settled [dict get $state vctrl]
    set tune [tune_ring $settled]
    set vctrl [dict get $tune vctrl]
    set parameters [channel_parameters]
    set moved {vctrl cp xlpf.n1 xcpump.rep xcpump.dump}
    foreach name {vinit cpinit n1init repinit dumpinit} node $moved {
        dict set parameters $name [format %.6f [expr {[dict get $state $node] - $settled + $vctrl}]]
    }
    set shifted [dict map {node value} $state {
        if {$node in $moved} { expr {$value - $settled + $vctrl} } else { set value }
    }]
    set extra [list [loopdeck::state_ics $shifted [deck_ics [file join $looprun::root benches loop_cycles.sp]]]]
    dict merge $tune [dict create parameters $parameters extra $extra]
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

# The deck's arming parameters for a run of the given cycles. The .tran stop is only a bound: the deck
# ends the run itself, and the arming edge comes within a period of arm once the divider runs.
proc looprun::arm_parameters {lead first_cycles step count} {
    variable arm
    variable release
    variable margin
    variable tref
    dict create tarm [format %.6e $arm] trelease [format %.6e $release] tmargin [format %.6e $margin] \
        tlead [format %.6e $lead] nfirst $first_cycles tstep [format %.6e $step] ncycles $count \
        tstop [format %.6e [expr {$arm + ($count + 2) * $tref + $margin}]]
}

# The first feedback edge at or after the arming time
proc looprun::arm_edge {fbs tarm} {
    measure::check_numbers arm_edge edges $fbs
    measure::check_numbers arm_edge time [list $tarm]
    measure::check_increasing arm_edge edges $fbs
    foreach fb $fbs {
        if {$fb >= $tarm} { return $fb }
    }
    error [format "no feedback edge after the arming time %.3f ns (%d edges before it)" [expr {$tarm * 1e9}] [llength $fbs]]
}

# The deck's arming and placement against the wave: its arming edge the first after arm, to a picosecond,
# and the run as long as the deck meant
proc looprun::check_arming {log wave} {
    variable arm
    foreach name {fb_arm train_time end_time} { set $name [bench::required $log $name] }
    set edge [arm_edge [edges $wave v(fb_out)] $arm]
    if {abs($edge - $fb_arm) > 1e-12} {
        error [format "the deck armed on the feedback edge at %.4f ns, the wave's first after %.2f ns is at %.4f ns" \
            [expr {$fb_arm * 1e9}] [expr {$arm * 1e9}] [expr {$edge * 1e9}]]
    }
    set last [lindex [dict get $wave time] end]
    if {$last < $end_time - 1e-12} {
        error [format "the transistor run ended at %.3f ns, before its end at %.3f ns" [expr {$last * 1e9}] [expr {$end_time * 1e9}]]
    }
    list $fb_arm $train_time $end_time
}

# One run of the whole transistor loop from a start: the reference follows the feedback until the deck
# arms on a feedback edge, then the train placed by the deck from it, reaching the PFD lead before the next
# one, until the edge that closes count cycles. Returns the wave, the reference edges at the PFD from the
# first of the train on, and the run's CPU.
proc looprun::transistor_run {name start lead first_cycles step count} {
    set parameters [dict merge [dict get $start parameters] [loopdeck::code_parameters [setting code]] \
        [arm_parameters $lead $first_cycles $step $count]]
    lassign [simulate loop_cycles.sp $name $parameters [dict get $start extra]] log cpu
    set wave [measure::read_wrdata [file join [setting dir] $name.dat]]
    lassign [check_arming $log $wave] fb_arm train stop
    set refs [measure::inside [edges $wave v(xpll.ref_pfd)] $train $stop]
    dict create wave $wave refs $refs cpu $cpu train $train armed $fb_arm
}

# Offsets, net charges and feedback counts of the given number of cycles from the first reference edge
proc looprun::judge {run count} {
    variable ndiv
    variable tref
    set wave [dict get $run wave]
    set refs [lrange [dict get $run refs] 0 $count-1]
    if {[llength $refs] < $count} { error "the transistor run holds [llength $refs] reference edges of the train, not $count" }
    set time [dict get $wave time]
    set fbs [edges $wave v(fb_out)]
    set offsets [measure::phase_offsets [dict get $run refs] $fbs [lindex $refs 0] [lindex $refs end]]
    set judged_fbs [measure::inside $fbs [expr {[lindex $refs 0] - $tref / 2}] [lindex $time end]]
    set counts [lrange [measure::counts_between [edges $wave v(ring_clk)] [lrange $judged_fbs 0 $count]] 0 $count-1]
    if {[llength $counts] < $count} { error "only [llength $counts] feedback periods to count" }
    set charges [loopdeck::cycle_charges $time [dict get $wave v(xpll.xlpf.n1)] [dict get $wave v(xpll.cp)] \
        [dict get $wave v(vctrl)] [setting capacitors] $refs]
    dict create offsets $offsets charges $charges counts $counts fbs $judged_fbs
}

# Ten reference cycles on transistors, started in lock from the settled state, with the feedback set lead
# early against the settled offset and then, after the reference's step, late. Every cycle is judged for
# the sign of its net charge. The offset at which a line through the cycles' net charges crosses zero is
# kept as a cross-check of the settled offset.
proc looprun::cycles {settle} {
    variable cycles
    variable tref
    variable ndiv
    variable edge
    variable lead
    variable first_cycles
    variable step
    set start [start_in_lock [dict get $settle state]]
    set final [dict get $settle final]
    set run [transistor_run cycles $start [expr {$final - $lead + [dict get $settle latency] + $edge / 2}] \
        $first_cycles [expr {-$step}] $cycles]
    set judged [judge $run $cycles]
    dict with judged {}
    lassign [loopdeck::check_cycles $offsets $charges $counts $ndiv $final] errors sign_judged
    set zero [loopdeck::zero_charge $offsets $charges]

    set wave [dict get $run wave]
    set power [expr {-[setting vdd] * [measure::average [dict get $wave time] [dict get $wave i(vsupply)] \
        [lindex $fbs 0] [lindex $fbs $cycles]]}]
    dict create errors $errors judged $sign_judged \
        zero_offset [dict get $zero offset] icp [dict get $zero slope] power $power offsets $offsets \
        charges $charges cpu [dict get $run cpu] tune_cpu [dict get $start cpu] tunes [dict get $start tunes] \
        vctrl [dict get $start vctrl] error_ppm [dict get $start error_ppm]
}

# The model's settling of an error from the same band, code and fit
proc looprun::model_settle {fit_path initial} {
    variable ndiv
    set cpu [bench::cpu]
    set command [list python3 -m model settle --fit $fit_path --band [setting band] --code [setting code] \
        --n $ndiv --initial-error [format %.4e $initial]]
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

# The model's offsets, one a cycle from the first compare, for the same band, code, fit and error
proc looprun::model_offsets {fit_path initial} {
    variable ndiv
    set script {import sys
from model.fit import load_fit
from model.settle import settle
result = settle(load_fit(sys.argv[1]), int(sys.argv[2]), int(sys.argv[3]), int(sys.argv[4]), float(sys.argv[5]))
print(" ".join("%.6e" % offset for offset in result["offsets"]))}
    set here [pwd]
    cd $looprun::root
    set failed [catch {exec python3 -c $script $fit_path [setting band] [setting code] $ndiv [format %.4e $initial] 2>@1} output]
    cd $here
    if {$failed} { error "the model's offsets could not be had: $output" }
    return $output
}

# Cycles of the settling run's first segment: the fewest after which the model's offsets pass the settling
# rule (settled, and the drift over the final window within its limit), plus a margin
proc looprun::first_segment {offsets} {
    variable tref
    variable settle_margin
    measure::check_numbers first_segment offsets $offsets
    set times {}
    for {set index 0} {$index < [llength $offsets]} {incr index} { lappend times [expr {$index * $tref}] }
    for {set count [expr {2 * $loopdeck::window}]} {$count <= [llength $offsets]} {incr count} {
        if {[dict get [loopdeck::settling [lrange $times 0 $count-1] [lrange $offsets 0 $count-1]] settled]} {
            return [expr {$count + $settle_margin}]
        }
    }
    error "the model's offsets do not settle in [llength $offsets] cycles"
}

# Whole transistor loop

# Lines put in a deck's text just before the line that starts with marker
proc looprun::insert_before {text marker lines} {
    set at [string first "\n$marker" $text]
    if {$at < 0} { error "the deck has no line starting '$marker'" }
    string cat [string range $text 0 $at] [join $lines \n] \n [string range $text $at+1 end]
}

# Nets that a top-level source sets, and the other end of a source in series, which an .ic line must not hold
proc looprun::source_nets {text} {
    set nets {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^[vb]\S*\s+(\S+)\s+(\S+)} $line -> plus minus]} { continue }
        foreach net [list $plus $minus] {
            set net [string tolower $net]
            if {$net ne "0" && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Nets of ngspice's vector list, without the devices' inner nodes (named with #) and the given nets
proc looprun::listed_nets {log skip} {
    set nets {}
    foreach line [split $log \n] {
        if {![regexp {^\s*(\S+)\s*:\s*voltage,} $line -> name]} { continue }
        set name [string tolower $name]
        regexp {^v\((.*)\)$} $name -> name
        if {[string first # $name] >= 0 || $name in $skip || $name in $nets} { continue }
        lappend nets $name
    }
    if {![llength $nets]} { error "the vector list holds no nets" }
    return $nets
}

# A deck's text run as name in the bench's folder; returns the log and the run's CPU seconds
proc looprun::run_text {name text} {
    set path [file join [setting dir] $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set here [pwd]
    cd [setting dir]
    set cpu [bench::cpu]
    set failed [catch {bench::ngspice $path} log]
    set cpu [expr {[bench::cpu] - $cpu}]
    cd $here
    if {$failed} { error $log }
    list $log $cpu
}

# Every net of the whole-loop deck that a later segment carries, from a run of one picosecond that lists
# its vectors
proc looprun::loop_nets {text} {
    if {![regsub {(?n)^\.tran .*$} $text {.tran 0.5p 1p 0 0.5p uic} text]} { error "loop_cycles.sp has no .tran line" }
    if {![regsub {\n\.control\n.*\n\.endc} $text "\n.control\nrun\ndisplay\nquit\n.endc" text]} {
        error "loop_cycles.sp has no control block"
    }
    listed_nets [lindex [run_text nets $text] 0] [source_nets $text]
}

# Control lines of the first segment, after its reference train is placed: the end is the last reference
# edge before the stop plus resume_after, and every net is read there. The period is read from its node
# again, because the run's own node vector named period takes the place of the deck's scalar on resume.
proc looprun::first_lines {nodes} {
    variable resume_after
    set lines [list "let run_end = time\[length(time) - 1\]" "let train_period = v(period)\[0\]" \
        [format "let state_time = train_time + floor((run_end - %.6e - train_time) / train_period) * train_period + %.6e" \
            [expr {$resume_after + 10e-12}] $resume_after] \
        "print state_time"]
    set index 0
    foreach node $nodes {
        lappend lines [format {meas tran state%d find v(%s) at=$&state_time} $index $node]
        incr index
    }
    return $lines
}

# A later segment's deck: every net as the last segment left it, solved for the devices' inner nodes with
# those held (no uic), the feedback no longer followed, and the reference train from its next edge
proc looprun::resume_text {text state nodes next stop} {
    variable edge
    variable tref
    if {![regsub {(?n)^(\.tran .*) uic$} $text {\1} text]} { error "loop_cycles.sp has no .tran line with uic" }
    if {![regsub {(?n)^\.ic .*(\n\+.*)*} $text {} text]} { error "loop_cycles.sp has no .ic line" }
    if {![regexp -line {^wrdata .*$} $text wrdata]} { error "loop_cycles.sp has no wrdata line" }
    set pairs [lmap node $nodes {format "v(%s)=%.6f" $node [dict get $state $node]}]
    set lines {}
    for {set at 0} {$at < [llength $pairs]} {incr at 6} {
        lappend lines "[expr {$at ? {+} : {.ic}}] [join [lrange $pairs $at $at+5]]"
    }
    lappend lines {*}[loopdeck::state_measures $nodes $stop]
    set train [format {alter @vref_c[pulse] = [ 0 %s %.6e %.6e %.6e %.6e %.6e ]} [setting vdd] $next $edge $edge \
        [expr {$tref / 2 - $edge}] $tref]
    set control [list .control "set wr_singlescale" "set wr_vecnames" \
        {alter @vfollow[pulse] = [ 0 0 1 1e-12 1e-12 1 2 ]} $train run $wrdata quit .endc]
    if {![regsub {\n\.control\n.*\n\.endc} $text [bench::literal \n[join $control \n]] text]} {
        error "loop_cycles.sp has no control block"
    }
    insert_before $text .control $lines
}

# One segment run as name; returns its log, wave and CPU
proc looprun::full_run {name text} {
    set dir [setting dir]
    lassign [run_text $name $text] log cpu
    file rename -force [file join $dir loop_cycles.dat] [file join $dir $name.dat]
    dict create log $log cpu $cpu wave [measure::read_wrdata [file join $dir $name.dat]]
}

# Start of the whole loop. A short run of the settling deck from the fit's lock vctrl, with the settling
# run's first compare, gives the carried blocks' nets with the bias settled, and the latency of the
# reference path. The ring is tuned from the fit's lock vctrl, and every filter node and the pump's replica
# and dump nodes start at the tuned vctrl, as the settling run starts them at the fit's.
proc looprun::full_start {vlock} {
    variable ndiv
    variable tref
    variable edge
    variable initial_error
    set vdd [setting vdd]
    set tpath [setting tpath]
    set tfirst 1e-9
    set fstart [loopdeck::frequency [setting law] $vlock $vdd]
    set phase0 [expr {$tpath / $tref - ($tfirst + $edge / 2 + $initial_error) * $fstart / $ndiv}]
    set nodes [state_nodes]
    set parameters [dict merge [dict create vinit $vlock cpinit $vlock n1init $vlock phase0 [format %.6e $phase0] \
        tfirst $tfirst tstop 3e-9 tpath $tpath] [dict map {key value} [setting law] {format %.6e $value}] \
        [loopdeck::code_parameters [setting code]]]
    lassign [simulate loop_settle.sp start $parameters [loopdeck::state_measures $nodes 2.99e-9]] log cpu
    set refs [edges [measure::read_wrdata [file join [setting dir] start.dat]] v(ref_pfd)]
    if {![llength $refs]} { error "the start run's reference never reached the PFD" }
    set latency [expr {[lindex $refs 0] - $tfirst - $edge / 2}]

    set tune [tune_ring $vlock]
    set vctrl [format %.6f [dict get $tune vctrl]]
    set parameters [channel_parameters]
    foreach name {vinit cpinit n1init repinit dumpinit} { dict set parameters $name $vctrl }
    set state [dict remove [loopdeck::state_values $log $nodes] vctrl cp xlpf.n1 xcpump.rep xcpump.dump]
    set extra [loopdeck::state_ics $state [deck_ics [file join $looprun::root benches loop_cycles.sp]]]
    dict merge $tune [dict create parameters $parameters extra $extra latency $latency \
        cpu [expr {$cpu + [dict get $tune cpu]}] tune_cpu [dict get $tune cpu]]
}

# First segment: the deck's own start, the feedback followed until the deck arms, then the reference train
# placed so that the feedback reaches the PFD the initial error late
proc looprun::first_text {start cycles} {
    variable root
    variable edge
    variable initial_error
    variable full_pulses
    set lead [expr {$initial_error + [dict get $start latency] + $edge / 2}]
    set parameters [dict merge [dict get $start parameters] [loopdeck::code_parameters [setting code]] \
        [arm_parameters $lead $full_pulses 0 $cycles]]
    bench::read_text [bench::deck [file join $root benches loop_cycles.sp] [file join [setting dir] full0.sp] $parameters]
}

# Offsets and settling figures of the edges so far, up to the end of the last segment
proc looprun::full_figures {refs fbs end} {
    set offsets [measure::phase_offsets $refs $fbs [lindex $refs 0] $end]
    dict merge [loopdeck::settling [lrange $refs 0 [llength $offsets]-1] $offsets] \
        [dict create initial [lindex $offsets 0] cycles [llength $offsets]]
}

# Whole transistor loop from the start, in segments: the first of the given cycles, then one more at a
# time while it has not settled, each carrying every net (the ring's phase with them) from the last one's
# end. The transistor checks are made on the first ten cycles, and power and lock over the last 16.
proc looprun::full {vlock first_cycles} {
    variable root
    variable tref
    variable ndiv
    variable resume_after
    variable extension_cycles
    variable extensions
    set start [full_start $vlock]
    set cpu [dict get $start cpu]

    set text [first_text $start $first_cycles]
    set nodes [loop_nets $text]
    set text [insert_before [insert_before $text .control [list [dict get $start extra]]] wrdata [first_lines $nodes]]
    set run [full_run full0 $text]
    set cpu [expr {$cpu + [dict get $run cpu]}]
    set log [dict get $run log]
    set wave [dict get $run wave]
    set train [lindex [check_arming $log $wave] 1]
    set end [bench::required $log state_time]
    set first_run [dict create wave $wave refs [measure::inside [edges $wave v(xpll.ref_pfd)] $train [lindex [dict get $wave time] end]]]
    set refs [measure::inside [dict get $first_run refs] $train $end]
    set fbs [measure::inside [edges $wave v(fb_out)] 0 $end]
    set state [loopdeck::state_values $log $nodes]
    set segment_start 0.0
    set figures [full_figures $refs $fbs $end]

    # later segments
    set segments 1
    set stop [expr {$extension_cycles * $tref}]
    while {![dict get $figures settled] && $segments <= $extensions} {
        set parameters [dict create tstop [format %.6e [expr {$stop + 10e-12}]]]
        set raw [bench::read_text [bench::deck [file join $root benches loop_cycles.sp] [file join [setting dir] full$segments.sp] \
            [dict merge [dict get $start parameters] [loopdeck::code_parameters [setting code]] $parameters]]]
        set run [full_run full$segments [resume_text $raw $state $nodes [expr {$tref - $resume_after}] $stop]]
        set cpu [expr {$cpu + [dict get $run cpu]}]
        set wave [dict get $run wave]
        set segment_start $end
        foreach edge_time [measure::inside [edges $wave v(xpll.ref_pfd)] 0 $stop] { lappend refs [expr {$edge_time + $end}] }
        foreach edge_time [measure::inside [edges $wave v(fb_out)] 0 $stop] { lappend fbs [expr {$edge_time + $end}] }
        set state [loopdeck::state_values [dict get $run log] $nodes]
        set end [expr {$end + $stop}]
        incr segments
        set figures [full_figures $refs $fbs $end]
    }

    # lock and power over the last 16 cycles, which the last segment holds
    set from [expr {[lindex $refs end-16] - $tref / 2}]
    if {$from < $segment_start} { error "the last segment holds fewer than 17 reference edges" }
    set lock_ppm [expr {abs([measure::ppm_error [measure::frequency $fbs $from $end] [expr {1.0 / $tref}]])}]
    set power [expr {-[setting vdd] * [measure::average [dict get $wave time] [dict get $wave i(vsupply)] \
        [expr {$from - $segment_start}] [expr {$end - $segment_start}]]}]
    set judged [judge $first_run 10]
    lassign [loopdeck::check_cycles [dict get $judged offsets] [dict get $judged charges] [dict get $judged counts] \
        $ndiv [dict get $figures final]] errors sign_judged
    dict merge $figures [dict create lock_ppm $lock_ppm power $power errors $errors judged $sign_judged \
        segments $segments first_cycles $first_cycles nets [llength $nodes] vctrl [dict get $start vctrl] \
        error_ppm [dict get $start error_ppm] vctrl_end [dict get $state vctrl] latency [dict get $start latency] \
        tune_cpu [dict get $start tune_cpu] cpu $cpu]
}

# The model's settling against a transistor run's, same band, code, N, fit and initial error
proc looprun::report_model {model settle run} {
    puts "# settle_agree_pct: model settle against $run, same band, code, N, fit and initial error"
    set transistor [expr {$settle * 1e9}]
    bench::figure settle_ns_model %.2f [dict get $model settle_ns]
    bench::figure overshoot_ps_model %.2f [dict get $model overshoot_ps]
    bench::figure settle_agree_pct %.2f [expr {100.0 * abs([dict get $model settle_ns] - $transistor) / $transistor}]
}

proc looprun::report {settle cycles model corner fit_cpu} {
    set band [setting band]
    set code [setting code]
    puts "# channel [channel_text], P = $looprun::prescaler_counter, S = $looprun::swallow_counter"
    set settling "settling run, behavioural oscillator and divider fitted at $corner, transistor pump and filter"
    set transistors "ten reference cycles on the whole transistor loop at $corner, started in lock"
    set ring "the transistor ring of the lock band with its buffer and prescaler at $corner, tuned to\
        [format %g [expr {$looprun::ftarget / 1e9}]] GHz"

    puts "# lock_ppm, settle_ns, overshoot_ps, settle_spread_ps, settle_drift_ps: $settling"
    bench::figure lock_ppm %.3f [dict get $settle lock_ppm]
    bench::figure settle_ns %.2f [expr {[dict get $settle settle] * 1e9}]
    bench::figure overshoot_ps %.2f [expr {[dict get $settle overshoot] * 1e12}]
    bench::figure settle_spread_ps %.3f [expr {[dict get $settle spread] * 1e12}]
    bench::figure settle_drift_ps %.3f [expr {[dict get $settle drift] * 1e12}]
    bench::figure settle_final_offset_ps %.2f [expr {[dict get $settle final] * 1e12}]
    bench::figure initial_error_ps %.1f [expr {[dict get $settle initial] * 1e12}]
    bench::figure settle_cycles %d [dict get $settle cycles]
    bench::figure settle_segments %d [dict get $settle segments]

    puts "# spe_ps: static phase error, the settling run's final offset (mean over its last 16 cycles, drift\
        under 1 ps), with its sign and counts checked on transistors below"
    bench::figure spe_ps %.3f [expr {abs([dict get $settle final]) * 1e12}]
    puts "# power_mw, transistor_check_errors, sign_judged_cycles: $transistors, the feedback\
        [format %.0f [expr {$looprun::lead * 1e12}]] ps early against the settled offset, then the reference\
        [format %.0f [expr {$looprun::step * 1e12}]] ps earlier after $looprun::first_cycles cycles;\
        cycles_zero_charge_offset_ps is the offset of zero net charge a cycle over them"
    bench::figure power_mw %.4f [expr {[dict get $cycles power] * 1e3}]
    bench::figure transistor_check_errors %d [dict get $cycles errors]
    bench::figure sign_judged_cycles %d [dict get $cycles judged]
    bench::figure cycles_zero_charge_offset_ps %.3f [expr {[dict get $cycles zero_offset] * 1e12}]
    bench::figure cycles_icp_ua %.2f [expr {[dict get $cycles icp] * 1e6}]
    puts "# offsets of the ten cycles (ps): [lmap value [dict get $cycles offsets] {format %.1f [expr {$value * 1e12}]}]"
    puts "# net charges of the ten cycles (fC): [lmap value [dict get $cycles charges] {format %.3f [expr {$value * 1e15}]}]"
    puts "# lock_vctrl, ring_error_ppm: $ring"
    bench::figure lock_vctrl %.5f [dict get $cycles vctrl]
    bench::figure ring_error_ppm %.1f [dict get $cycles error_ppm]

    report_model $model [dict get $settle settle] "the settling run"

    puts "# preset band from the model's fit at $corner, pump code the chip's table entry for it at N = $looprun::ndiv"
    bench::figure preset_band %d $band
    bench::figure pump_code %d $code

    puts "# fit_cpu_s: fit; loop_cpu_s_settle: settling run; loop_cpu_s_ring: ring tuning; loop_cpu_s: transistor cycles"
    bench::figure fit_cpu_s %.1f $fit_cpu
    bench::figure loop_cpu_s_settle %.1f [dict get $settle cpu]
    bench::figure loop_cpu_s_ring %.1f [dict get $cycles tune_cpu]
    bench::figure loop_cpu_s %.1f [dict get $cycles cpu]
    bench::figure model_cpu_s %.1f [dict get $model cpu]
    puts "# bench_cpu_s: user and system CPU of every ngspice and Python child, from /proc/self/stat"
    bench::figure bench_cpu_s %.1f [bench::cpu]
}

proc looprun::report_full {full model corner fit_cpu} {
    puts "# channel [channel_text], P = $looprun::prescaler_counter, S = $looprun::swallow_counter"
    puts "# every figure: whole transistor loop at $corner from preset codes, the tuned lock vctrl and the initial\
        error, run in [dict get $full segments] segment(s) that carry every net ([dict get $full nets])"
    bench::figure lock_ppm %.3f [dict get $full lock_ppm]
    bench::figure spe_ps %.3f [expr {abs([dict get $full final]) * 1e12}]
    bench::figure power_mw %.4f [expr {[dict get $full power] * 1e3}]
    bench::figure transistor_check_errors %d [dict get $full errors]
    bench::figure sign_judged_cycles %d [dict get $full judged]
    bench::figure settle_ns %.2f [expr {[dict get $full settle] * 1e9}]
    bench::figure overshoot_ps %.2f [expr {[dict get $full overshoot] * 1e12}]
    bench::figure settle_drift_ps %.3f [expr {[dict get $full drift] * 1e12}]
    bench::figure settle_final_offset_ps %.2f [expr {[dict get $full final] * 1e12}]
    bench::figure initial_error_ps %.1f [expr {[dict get $full initial] * 1e12}]
    bench::figure settled %d [dict get $full settled]
    bench::figure cycles %d [dict get $full cycles]
    bench::figure first_cycles %d [dict get $full first_cycles]
    bench::figure segments %d [dict get $full segments]
    bench::figure lock_vctrl %.5f [dict get $full vctrl]
    bench::figure ring_error_ppm %.1f [dict get $full error_ppm]
    bench::figure vctrl_end %.5f [dict get $full vctrl_end]
    report_model $model [dict get $full settle] "the whole loop"
    bench::figure preset_band %d [setting band]
    bench::figure pump_code %d [setting code]
    bench::figure fit_cpu_s %.1f $fit_cpu
    bench::figure model_cpu_s %.1f [dict get $model cpu]
    bench::figure loop_cpu_s_ring %.1f [dict get $full tune_cpu]
    bench::figure loop_cpu_s %.1f [dict get $full cpu]
    bench::figure bench_cpu_s %.1f [bench::cpu]
}
