# Tests for the long loop's measurements in scripts/longloop.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts longloop.tcl]

set cases [file join $here cases]

# logic log

test cosim_log-1.1 {inputs up to the end, and the last output before it} -body {
    longloop::cosim_log [file join $cases longloop_cosim.log] 40e-9
} -result {{{i 0.000 00000} {i 1.006 00e93} {i 3012.249 19e93} {i 39999.000 09e93}} 180080}

test cosim_log-1.2 {a later end takes the later lines} -body {
    lindex [longloop::cosim_log [file join $cases longloop_cosim.log] 41e-9] 1
} -result 1e8080

test cosim_log-1.3 {no output line before the end gives none} -body {
    lindex [longloop::cosim_log [file join $cases longloop_cosim.log] 0.5e-15] 1
} -result {}

test cosim_log-2.1 {a garbled line fails} -body {
    longloop::cosim_log [file join $cases longloop_cosim_garbled.log] 40e-9
} -returnCodes error -match glob -result {*unreadable line 'i 1.006 00e9;'}

test cosim_log-2.2 {a missing log fails} -body {
    longloop::cosim_log [file join $cases longloop_no_such.log] 40e-9
} -returnCodes error -match glob -result {couldn't open *}

# edges across a segment boundary

test rising-1.1 {an edge in the segment, shifted to the run's time} -body {
    lmap edge [longloop::rising {0 1e-9 2e-9} {0.0 0.0 0.7} 0.35 10e-9] { format %.3f [expr {$edge * 1e9}] }
} -result 11.500

test rising-1.2 {a start above the level after an end below it is an edge at the boundary} -body {
    lmap edge [longloop::rising {0 1e-9} {0.7 0.7} 0.35 10e-9 0.0] { format %.3f [expr {$edge * 1e9}] }
} -result 10.000

test rising-1.3 {without the last segment's value there is none} -body {
    longloop::rising {0 1e-9} {0.7 0.7} 0.35 10e-9
} -result {}

# stop rule

proc stop_state {end cycles locked} {
    dict create end $end cycles $cycles locked $locked
}

test next_cycles-1.1 {a whole segment before lock} -body {
    longloop::next_cycles [stop_state 100e-9 25 {}]
} -result 25

test next_cycles-1.2 {the cycle limit cuts the last segment} -body {
    longloop::next_cycles [stop_state 2200e-9 550 {}]
} -result 10

test next_cycles-1.3 {after lock, up to 17 cycles past it} -body {
    longloop::next_cycles [stop_state 1200e-9 300 1150e-9]
} -result 5

test next_cycles-1.4 {done once 17 cycles past lock} -body {
    longloop::next_cycles [stop_state 1220e-9 305 1150e-9]
} -result 0

# figures over the last 16 cycles: reference edges at 1, 5, .. 77 ns, two segments of 40 ns

proc figure_state {fb_offset fb_period} {
    set refs {}
    set fbs {}
    for {set k 0} {$k < 20} {incr k} {
        lappend refs [expr {1e-9 + $k * 4e-9}]
        lappend fbs [expr {1e-9 + $fb_offset + $k * $fb_period}]
    }
    dict create settings [dict create vdd 0.7] refs $refs fbs $fbs end 80e-9 segments 2 starts {0 40e-9} \
        nets [dict create vctrl 0.4012] released {} locked {}
}

proc run_figures {state} {
    set longloop::dir [file join $::cases longloop_segments]
    longloop::figures $state
}

test figures-1.1 {feedback 10 ps late: static phase error +10 ps, no frequency error} -body {
    set figures [run_figures [figure_state 10e-12 4e-9]]
    list [format %.2f [expr {[dict get $figures spe] * 1e12}]] [format %.3f [dict get $figures lock_ppm]] \
        [format %.4f [dict get $figures vctrl]] [dict get $figures initial]
} -result {10.00 0.000 0.4012 {}}

test figures-1.5 {initial error at the first compare after the preset opens} -body {
    set state [figure_state 0 4e-9]
    dict set state fbs [lreplace [dict get $state fbs] 9 9 [expr {37e-9 + 300e-12}]]
    dict set state released 33.03e-9
    format %.1f [expr {[dict get [run_figures $state] initial] * 1e12}]
} -result 300.0

test figures-1.2 {feedback early gives a negative error} -body {
    format %.2f [expr {[dict get [run_figures [figure_state -7e-12 4e-9]] spe] * 1e12}]
} -result -7.00

test figures-1.3 {feedback period 100 ppm long reads -100 ppm} -body {
    format %.1f [dict get [run_figures [figure_state 0 4.0004e-9]] lock_ppm]
} -result -100.0

test figures-1.4 {power over both segments, without the first one's run-on} -body {
    # 25 ns at 1 mA and 40 ns at 2 mA from 15 ns on, at 0.7 V
    format %.4f [expr {[dict get [run_figures [figure_state 0 4e-9]] power] * 1e3}]
} -result 1.1308

test figures-2.1 {too few reference edges fail} -body {
    set state [figure_state 0 4e-9]
    dict set state refs [lrange [dict get $state refs] 0 9]
    run_figures $state
} -returnCodes error -result {only 10 reference edges in the run}

test figures-2.2 {a missing segment fails} -body {
    set longloop::dir [file join $cases longloop_none]
    longloop::figures [figure_state 0 4e-9]
} -returnCodes error -match glob -result {read_wrdata: *no such file}

# clk_out under gate on lock

# rises every 125 ps from `from` for `count` edges, each high for 62 ps
proc train {from count {high 62e-12}} {
    set rises {}
    set falls {}
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {$from + $index * 125e-12}]
        lappend rises $rise
        lappend falls [expr {$rise + $high}]
    }
    list $rises $falls
}

test output-1.1 {no edge before lock, every period after it judged and whole} -body {
    lassign [train 10e-9 9] rises falls
    set result [longloop::output_judgement $rises $falls 9.5e-9 125e-12]
    list [dict get $result before] [dict get $result judged] [dict get $result short] [format %.3f [dict get $result ghz]]
} -result {0 8 0 8.000}

test output-1.2 {edges before lock are counted, a runt after it is short} -body {
    lassign [train 10e-9 9] rises falls
    set falls [lreplace $falls 4 4 [expr {[lindex $rises 4] + 20e-12}]]
    set rises [concat 2e-9 3e-9 $rises]
    set falls [concat 2.06e-9 3.06e-9 $falls]
    set result [longloop::output_judgement $rises $falls 9.5e-9 125e-12]
    list [dict get $result before] [expr {[dict get $result short] > 0}]
} -result {2 1}

test output-1.3 {a clock at twice the period is not taken for the programmed one} -body {
    set result [longloop::output_judgement {10e-9 10.25e-9 10.5e-9 10.75e-9} {10.125e-9 10.375e-9 10.625e-9} 9e-9 125e-12]
    format %.3f [dict get $result ghz]
} -result 4.000

test output-1.4 {without lock only the edges are counted} -body {
    lassign [train 10e-9 4] rises falls
    longloop::output_judgement $rises $falls {} 125e-12
} -result {before 4 judged {} short {} ghz {}}

test output-2.1 {too few edges after lock, or a garbled period, fail} -body {
    list [catch {longloop::output_judgement {10e-9 10.125e-9} {10.06e-9} 9e-9 125e-12} one] $one \
        [catch {longloop::output_judgement {10e-9} {} 9e-9 x} two] $two
} -match glob -result {1 {output_judgement: 2 rising edge(s) of clk_out after lock} 1 {output_judgement: period*}}

cleanupTests
