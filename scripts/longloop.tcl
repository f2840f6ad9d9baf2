# longloop: the whole transistor loop at tt with the control logic co-simulated, from reset until lock
#
# Usage: tclsh scripts/longloop.tcl ?--fit PATH? ?--segment-cycles N? ?--max-cycles N?
# (make long-loop sets the SIGNOFF_* settings)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts loopdeck.tcl]
source [file join $root scripts pumptable.tcl]
source [file join $root scripts clocks.tcl]

namespace eval longloop {
    variable root $::root
    variable tref 4e-9
    variable ftarget 8e9
    variable ndiv 32

    # The first segment releases rst_n at 3 ns, before the second reference edge. A later segment
    # releases it at once, because the logic takes the deck's inputs only after its replay (100 ps).
    variable release 3e-9
    variable release_later 1e-12
    variable first_edge 1e-9

    # Each segment ends 3 ns after a reference edge, where the reference path is idle, and holds a
    # whole number of cycles (25 take some 15 minutes of one core). The run stops 17 cycles after
    # locked rises, so that the last 16 cycles are all in lock, or at the cycle limit, which lies past
    # the end of a manual trial (preset opens on edge 23, the trial times out 512 cycles later).
    variable segment_cycles 25
    variable max_cycles 560
    variable after_lock 17
    variable window 16
}

proc longloop::path {name} {
    variable dir
    file join $dir $name
}

proc longloop::write_text {path text} {
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# Nets of the whole deck, from a run of one picosecond that lists its vectors. Nets that a source or a
# bridge sets (the supplies, the reference source, the logic's own top-level nets) are left out, and so
# are the transistors' inner nodes (named with #), which .ic cannot reach.
proc longloop::nets {deck} {
    set text [bench::read_text $deck]
    regsub {(?n)^\.tran .*$} $text {.tran 0.5p 1p 0 0.5p uic} text
    regsub {\n\.control\n.*?\n\.endc} $text "\n.control\nset xtrtol=7\nrun\ndisplay\nquit\n.endc" text
    set names_deck [path nets.sp]
    write_text $names_deck $text
    set log [run $names_deck]
    set nets {}
    foreach line [split $log \n] {
        if {![regexp {^\s*(\S+)\s*:\s*voltage,} $line -> name]} { continue }
        set name [string tolower $name]
        if {[regexp {^v\((.*)\)$} $name -> inner]} { set name $inner }
        if {[string first # $name] >= 0 || [string match ctrl_* $name]} { continue }
        if {$name in {vdd vdrive ref_src}} { continue }
        lappend nets $name
    }
    if {[llength $nets] < 100} { error "the vector list of $names_deck gave only [llength $nets] nets" }
    return $nets
}

# One ngspice run in the run folder; a cosim error printed by the logic fails it
proc longloop::run {deck} {
    variable dir
    set here [pwd]
    cd $dir
    set failed [catch {bench::ngspice $deck} log]
    cd $here
    if {$failed} { error $log }
    foreach line [split $log \n] {
        if {[string match "cosim error*" $line]} { error "[file tail $deck]: $line" }
    }
    return $log
}

# The logic's log of one segment: its input lines up to the segment's end, and its last output value
proc longloop::cosim_log {path end} {
    set inputs {}
    set output {}
    foreach line [split [bench::read_text $path] \n] {
        if {![regexp {^([io]) (\S+) ([0-9a-fA-F]+)$} $line -> kind time value]} {
            if {[string trim $line] ne ""} { error "$path: unreadable line '$line'" }
            continue
        }
        if {$time * 1e-12 > $end} { continue }
        if {$kind eq "i"} { lappend inputs $line } else { set output $value }
    }
    list $inputs $output
}

# Rising crossings of a signal, seeded with its value at the end of the last segment so that an edge
# across the boundary is kept
proc longloop::rising {times values level shift {seed {}}} {
    if {$seed ne {}} {
        set times [linsert $times 0 [expr {[lindex $times 0] - 1e-15}]]
        set values [linsert $values 0 $seed]
    }
    lmap edge [measure::crossings $times $values $level rise] { expr {$edge + $shift} }
}

# One segment from the given state; returns the state after it
proc longloop::segment {index state nets settings} {
    variable root
    variable tref
    variable first_edge
    variable release
    variable release_later
    set vdd [dict get $settings vdd]
    set start [dict get $state end]
    set cycles [dict get $state next_cycles]
    set end [expr {$cycles * $tref}]
    set name seg$index

    # the fragment with this segment's logic log, and the replay of all before it
    set arguments [list pucrel_cosim.vvp +log:$name.cosim]
    if {$index > 0} {
        write_text [path $name.replay] [join [dict get $state inputs] \n]\n
        lappend arguments +replay:$name.replay +hold:[dict get $state hold]
    }
    set fragment [bench::read_text [file join $root benches ctrl_cosim.inc]]
    set quoted [join [lmap argument $arguments {format {"%s"} $argument}]]
    if {![regsub {sim_args=\[[^\]]*\]} $fragment "sim_args=\[$quoted\]" fragment]} {
        error "ctrl_cosim.inc has no sim_args"
    }
    write_text [path $name.inc] $fragment

    set parameters [dict create ctrl_band [dict get $settings band] ctrl_code [dict get $settings code] \
        ctrl_manual 1 ta [format %.6e $first_edge] tstop [format %.6e [expr {$end + 10e-12}]] \
        ctrl_release [format %.6e [expr {$index == 0 ? $release : $release_later}]] \
        vinit [dict get $settings vmid] cpinit [dict get $settings vmid] n1init [dict get $settings vmid]]
    set deck [bench::deck [file join $root benches loop_long.sp] [path $name.sp] $parameters]
    set text [bench::read_text $deck]
    if {![regsub {(?n)^\.include \S*ctrl_cosim\.inc$} $text ".include $name.inc" text]} {
        error "loop_long.sp does not include ctrl_cosim.inc"
    }
    regsub {loop_long\.dat} $text $name.dat text
    if {$index > 0} {
        # Every net as the last segment left it, in place of the deck's start. The transistors' inner
        # nodes are not among them, so the segment starts from an operating point with those nets held
        # (no uic), which solves the inner nodes to match.
        if {![regsub {(?n)^(\.tran .*) uic$} $text {\1} text]} { error "loop_long.sp has no .tran line with uic" }
        if {![regsub {(?n)^\.ic .*(\n\+.*)*} $text {} text]} { error "loop_long.sp has no .ic line" }
        set pairs {}
        foreach net $nets { lappend pairs [format "v(%s)=%.6f" $net [dict get $state nets $net]] }
        set lines {}
        for {set at 0} {$at < [llength $pairs]} {incr at 6} {
            lappend lines "[expr {$at ? {+} : {.ic}}] [join [lrange $pairs $at $at+5]]"
        }
        set ic [join $lines \n]
    } else {
        set ic {}
    }
    set measures [loopdeck::state_measures $nets $end]
    set at [string first "\n.control" $text]
    set text "[string range $text 0 $at]$ic\n[join $measures \n]\n[string range $text $at+1 end]"
    write_text $deck $text

    set cpu [bench::cpu]
    set log [run $deck]
    set cpu [expr {[bench::cpu] - $cpu}]
    if {$index > 0 && ![regexp {cosim: replayed (\d+) events} $log -> replayed]} {
        error "$name: the logic did not report its replay"
    }

    # edges, lock and the end state
    set wave [measure::read_wrdata [path $name.dat]]
    set time [dict get $wave time]
    set half [expr {$vdd / 2.0}]
    set seed_ref [expr {$index ? [dict get $state nets xpll.xloop.ref_pfd] : {}}]
    set seed_fb [expr {$index ? [dict get $state nets fb_out] : {}}]
    set refs [measure::inside [rising $time [dict get $wave v(xpll.xloop.ref_pfd)] $half $start $seed_ref] $start [expr {$start + $end}]]
    set fbs [measure::inside [rising $time [dict get $wave v(fb_out)] $half $start $seed_fb] $start [expr {$start + $end}]]
    set locks [measure::inside [rising $time [dict get $wave v(ctrl_locked)] $half $start] $start [expr {$start + $end}]]
    set releases [measure::crossings $time [dict get $wave v(preset)] $half fall]

    lassign [cosim_log [path $name.cosim] $end] inputs output
    set values [loopdeck::state_values $log $nets]
    set next [dict create end [expr {$start + $end}] cycles [expr {[dict get $state cycles] + $cycles}] \
        segments [expr {$index + 1}] starts [concat [dict get $state starts] $start] nets $values \
        inputs [concat [dict get $state inputs] $inputs] \
        hold [expr {$output ne {} ? $output : [dict get $state hold]}] \
        refs [concat [dict get $state refs] $refs] fbs [concat [dict get $state fbs] $fbs] \
        cpu [expr {[dict get $state cpu] + $cpu}] locked [dict get $state locked] \
        released [dict get $state released] settings $settings]
    if {[dict get $next locked] eq {} && [llength $locks]} { dict set next locked [lindex $locks 0] }
    if {[dict get $next released] eq {} && [llength $releases]} {
        dict set next released [expr {$start + [lindex $releases 0]}]
    }
    puts [format "longloop: segment %d to %.1f ns, %d cycles, %.0f s CPU%s" $index [expr {($start + $end) * 1e9}] \
        [dict get $next cycles] $cpu [expr {[dict get $next locked] ne {} ? ", locked" : ""}]]
    return $next
}

# Cycles for the next segment, or 0 when the run is over
proc longloop::next_cycles {state} {
    variable segment_cycles
    variable max_cycles
    variable after_lock
    variable tref
    set left [expr {$max_cycles - [dict get $state cycles]}]
    if {[dict get $state locked] ne {}} {
        set goal [expr {[dict get $state locked] + $after_lock * $tref}]
        set left [expr {min($left, int(ceil(($goal - [dict get $state end]) / $tref)))}]
    }
    expr {max(0, min($segment_cycles, $left))}
}

# Figures over the last cycles of the run
proc longloop::figures {state} {
    variable tref
    variable window
    set settings [dict get $state settings]
    set vdd [dict get $settings vdd]
    set refs [dict get $state refs]
    set fbs [dict get $state fbs]
    set end [dict get $state end]
    if {[llength $refs] < $window + 1} { error "only [llength $refs] reference edges in the run" }

    set from [expr {[lindex $refs end-[expr {$window - 1}]] - $tref / 2}]
    set lock_ppm [measure::ppm_error [measure::frequency $fbs $from $end] [expr {1.0 / $tref}]]
    set offsets [measure::phase_offsets $refs $fbs $from $end]
    set spe [measure::mean [lrange $offsets end-[expr {$window - 1}] end]]

    # supply current over the same cycles, from the segments that hold them
    lassign [stitched $state i(vsupply) $from] times currents
    set power [expr {-$vdd * [measure::average $times $currents $from $end]}]

    # first compare after the preset opens
    set initial {}
    if {[dict get $state released] ne {}} {
        set after [measure::inside $refs [dict get $state released] $end]
        set compare [lindex $after 0]
        if {[llength $after] && ![catch {measure::phase_offsets $refs $fbs $compare [expr {$compare + $tref / 2}]} first]} {
            set initial [lindex $first 0]
        }
    }
    dict create lock_ppm $lock_ppm spe $spe power $power vctrl [dict get $state nets vctrl] initial $initial \
        output [output_figures $state]
}

# clk_out under gate on lock, from its rising and falling edges: the rising edges before lock is
# declared, and after it every period and phase against the programmed period (the first rise after
# lock starts the judged train) and the mean frequency. Without lock only the first figure is known.
proc longloop::output_judgement {rises falls locked period} {
    measure::check_numbers output_judgement period [list $period]
    if {!($period > 0)} { error "output_judgement: period $period is not positive" }
    if {$locked eq {}} {
        return [dict create before [llength $rises] judged {} short {} ghz {}]
    }
    measure::check_numbers output_judgement locked [list $locked]
    set before [llength [lmap rise $rises {if {$rise >= $locked} continue; set rise}]]
    set after [lmap rise $rises {if {$rise < $locked} continue; set rise}]
    if {[llength $after] < 3} { error "output_judgement: [llength $after] rising edge(s) of clk_out after lock" }
    set first [lindex $after 0]
    set last [lindex $after end]
    set items [clocks::items $after [lmap fall $falls {if {$fall <= $first || $fall > $last} continue; set fall}]]
    set judged [clocks::judge $items [list [list $first [expr {$last + $period}] $period]]]
    dict create before $before judged [llength [lsearch -all -index 0 $judged period]] \
        short [llength [clocks::broken $judged]] ghz [expr {([llength $after] - 1) / ($last - $first) / 1e9}]
}

# clk_out over the whole run, from every segment
proc longloop::output_figures {state} {
    variable tref
    variable ndiv
    set half [expr {[dict get $state settings vdd] / 2.0}]
    lassign [stitched $state v(clk_out)] times values
    output_judgement [measure::crossings $times $values $half rise] [measure::crossings $times $values $half fall] \
        [dict get $state locked] [expr {$tref / $ndiv}]
}

# One column over the segments that end after `from`, in the run's time, as {times values}. An earlier
# segment's 10 ps past its end are run again by the next one, so they are left out.
proc longloop::stitched {state column {from -Inf}} {
    variable dir
    set starts [dict get $state starts]
    set times {}
    set values {}
    set index 0
    foreach start $starts {
        set last [expr {$index == [llength $starts] - 1}]
        set stop [expr {$last ? [dict get $state end] : [lindex $starts $index+1]}]
        if {$stop > $from} {
            set wave [measure::read_wrdata [file join $dir seg$index.dat]]
            if {![dict exists $wave $column]} { error "seg$index.dat has no $column" }
            foreach time [dict get $wave time] value [dict get $wave $column] {
                if {!$last && $time >= $stop - $start} { break }
                lappend times [expr {$time + $start}]
                lappend values $value
            }
        }
        incr index
    }
    list $times $values
}

proc longloop::report {state figures} {
    variable tref
    variable release
    set settings [dict get $state settings]
    set lines [list "# whole transistor loop at tt, N = 32, control logic co-simulated (manual start on band\
[dict get $settings band], pump code [dict get $settings code]), from reset; times from the release of rst_n"]
    set refs [dict get $state refs]
    set first [lindex [measure::inside $refs $release [dict get $state end]] 0]
    if {[dict get $state locked] ne {}} {
        set locked [dict get $state locked]
        lappend lines [format "locked_us = %.4f" [expr {($locked - $release) * 1e6}]]
        lappend lines [format "locked_edge = %d" [expr {int(floor(($locked - $first) / $tref + 0.5)) + 1}]]
    } else {
        lappend lines "# locked never rose within the run"
        lappend lines "locked_us = none"
    }
    if {[dict get $state released] ne {}} {
        set released [dict get $state released]
        lappend lines [format "preset_release_edge = %d" [expr {int(floor(($released - $first) / $tref + 0.5)) + 1}]]
    }
    if {[dict get $figures initial] ne {}} {
        lappend lines [format "initial_error_ps = %.1f" [expr {[dict get $figures initial] * 1e12}]]
    }
    lappend lines "# over the last 16 cycles of the run"
    lappend lines [format "lock_ppm = %.3f" [expr {abs([dict get $figures lock_ppm])}]]
    lappend lines [format "spe_ps = %.3f" [expr {abs([dict get $figures spe]) * 1e12}]]
    lappend lines [format "power_mw = %.4f" [expr {[dict get $figures power] * 1e3}]]
    lappend lines [format "vctrl_end = %.5f" [dict get $figures vctrl]]
    lappend lines "# clk_out, gate on lock: rising edges before lock, then periods and phases against 125 ps"
    set output [dict get $figures output]
    lappend lines "clk_out_edges_before_lock = [dict get $output before]"
    foreach {key name format} {judged clk_out_periods_after_lock %d short clk_out_short_after_lock %d
            ghz clk_out_ghz %.5f} {
        set value [dict get $output $key]
        lappend lines "$name = [expr {$value eq {} ? "none" : [format $format $value]}]"
    }
    lappend lines [format "run_ns = %.1f" [expr {[dict get $state end] * 1e9}]]
    lappend lines [format "cycles = %d" [dict get $state cycles]]
    lappend lines [format "segments = %d" [dict get $state segments]]
    lappend lines [format "loop_cpu_s = %.0f" [dict get $state cpu]]
    return [join $lines \n]
}

proc longloop::main {argv} {
    variable dir
    variable root
    variable ftarget
    variable ndiv
    variable segment_cycles
    variable max_cycles

    set fit_path [file join $root tests cases fit_tt.json]
    foreach {option value} $argv {
        switch -- $option {
            --fit { set fit_path $value }
            --segment-cycles { set segment_cycles $value }
            --max-cycles { set max_cycles $value }
            default { bench::fail "unknown option $option" }
        }
    }
    set env [bench::start longloop {HEADER NETLIST DIR}]
    set dir [file normalize [dict get $env dir]]
    file mkdir $dir
    if {![regexp -line {^\.param vdd=(\S+)} [bench::read_text [dict get $env header]] -> vdd]} {
        bench::fail "the header sets no vdd"
    }

    # band as the loop bench picks it, from the fit at tt, and the chip's pump-table code for it
    set fit [loopdeck::read_fit $fit_path]
    set preset [loopdeck::preset $fit $ftarget $vdd]
    set band [dict get $preset band]
    if {[catch {pump::table_code [file join $root rtl pump_table.sv] $band $ndiv} code]} { bench::fail $code }
    set settings [dict create vdd $vdd band $band code $code vmid [dict get $fit window vmid]]

    set vvp [file join $root build cosim pucrel_cosim.vvp]
    if {![file isfile $vvp]} { bench::fail "no $vvp (make cosim)" }
    file copy -force $vvp [path pucrel_cosim.vvp]

    # resume from the last finished segment
    set index 0
    while {[file isfile [path seg$index.state]]} { incr index }
    if {$index > 0} {
        set state [bench::read_text [path seg[expr {$index - 1}].state]]
        if {[dict get $state settings] ne $settings} {
            bench::fail "$dir holds a run with other settings ([dict get $state settings]); remove it to start again"
        }
        set nets [bench::read_text [path nets.list]]
        puts "longloop: resuming after segment [expr {$index - 1}] at [format %.1f [expr {[dict get $state end] * 1e9}]] ns"
    } else {
        set state [dict create end 0.0 cycles 0 segments 0 starts {} nets {} inputs {} hold {} refs {} fbs {} cpu 0.0 \
            locked {} released {} settings $settings]
        dict set state next_cycles [next_cycles $state]
        if {[catch {segment_deck_nets $state $settings} nets]} { bench::fail $nets }
        write_text [path nets.list] $nets
    }

    while {[set cycles [next_cycles $state]] > 0} {
        dict set state next_cycles $cycles
        if {[catch {segment $index $state $nets $settings} next]} { bench::fail $next }
        set state $next
        write_text [path seg$index.state] $state
        incr index
    }

    if {[catch {figures $state} figures]} { bench::fail $figures }
    set text [report $state $figures]
    write_text [path result.txt] $text\n
    puts $text
    puts [format "bench_cpu_s = %.1f" [bench::cpu]]
}

# The net list from the first segment's deck
proc longloop::segment_deck_nets {state settings} {
    variable root
    set deck [bench::deck [file join $root benches loop_long.sp] [path nets.sp] \
        [dict create ctrl_band [dict get $settings band] ctrl_code [dict get $settings code]]]
    set text [bench::read_text $deck]
    regsub {(?n)^\.include \S*ctrl_cosim\.inc$} $text ".include [file join $root benches ctrl_cosim.inc]" text
    write_text $deck $text
    nets $deck
}

if {[file normalize [info script]] eq [file normalize $::argv0]} { longloop::main $argv }
