# Tests for the whole-loop segments in scripts/looprun.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loopdeck.tcl]
source [file join $here .. scripts pumptable.tcl]
source [file join $here .. scripts looprun.tcl]

set cases [file join $here cases]
set deck [bench::read_text [file join $cases looprun_cycles.sp]]
looprun::configure $cases 0.7 31 9 {} 65e-12 4.7e9 {}

# nets an .ic line may hold

test source_nets-1.1 {both ends of every top-level source, ground left out, resistors and subcircuits not} -body {
    looprun::source_nets $deck
} -result {vdd ref_src ref_sb ref_sc}

test listed_nets-1.1 {voltages only, without inner nodes and the skipped nets} -body {
    looprun::listed_nets [bench::read_text [file join $cases looprun_vectors.log]] {ref_sb arm}
} -result {fb_out xpll.xring.xstage1.out vctrl}

test listed_nets-2.1 {a log without a vector list fails} -body {
    looprun::listed_nets [bench::read_text [file join $cases bench_values.log]] {}
} -returnCodes error -result {the vector list holds no nets}

# first segment's end

test first_lines-1.1 {the end is the last edge that leaves resume_after before the stop, and each net is read there} -body {
    looprun::first_lines {vctrl xpll.cp}
} -result [list {let run_end = time[length(time) - 1]} {let train_period = v(period)[0]} \
    {let state_time = train_time + floor((run_end - 3.210000e-09 - train_time) / train_period) * train_period + 3.200000e-09} \
    {print state_time} {meas tran state0 find v(vctrl) at=$&state_time} {meas tran state1 find v(xpll.cp) at=$&state_time}]

# a later segment's deck

set state [dict create vctrl 0.3158 xpll.cp 0.29 ref_a 0 a1 0.1 a2 0.2 a3 0.3 a4 -0.0001]
set nodes {vctrl xpll.cp ref_a a1 a2 a3 a4}
set resumed [looprun::resume_text $deck $state $nodes 0.8e-9 80e-9]

test resume_text-1.1 {every net held, six a line, in place of the deck's own start} -body {
    regexp -all -inline -line {^(?:\.ic|\+) .*$} $resumed
} -result [list {.ic v(vctrl)=0.315800 v(xpll.cp)=0.290000 v(ref_a)=0.000000 v(a1)=0.100000 v(a2)=0.200000 v(a3)=0.300000} \
    {+ v(a4)=-0.000100}]

test resume_text-1.2 {an operating point with the nets held, no uic} -body {
    regexp -inline -line {^\.tran .*$} $resumed
} -result {{.tran 0.5p {tstop} 0 2.5p}}

test resume_text-1.3 {the feedback no longer followed, the train from the next edge at the period, the deck's wrdata} -body {
    regexp -inline {\n\.control\n.*\n\.endc} $resumed
} -result [list [join [list {} .control {set wr_singlescale} {set wr_vecnames} \
    {alter @vfollow[pulse] = [ 0 0 1 1e-12 1e-12 1 2 ]} \
    {alter @vref_c[pulse] = [ 0 0.7 8.000000e-10 2.000000e-11 2.000000e-11 1.980000e-09 4.000000e-09 ]} \
    run {wrdata loop_cycles.dat v(xpll.ref_pfd) v(fb_out)} quit .endc] \n]]

test resume_text-1.4 {every net read at the segment's stop, before the control block} -body {
    set lines [regexp -all -inline -line {^\.meas .*$} $resumed]
    list [llength $lines] [lindex $lines 0] [lindex $lines end] [expr {[string first .meas $resumed] < [string first .control $resumed]}]
} -result {7 {.meas tran state0 find v(vctrl) at=8.000000e-08} {.meas tran state6 find v(a4) at=8.000000e-08} 1}

test resume_text-2.1 {a net missing from the state fails} -body {
    looprun::resume_text $deck [dict remove $state a3] $nodes 0.8e-9 80e-9
} -returnCodes error -match glob -result {*key "a3" not known in dictionary}

test resume_text-2.2 {a deck without its uic start, its .ic line or its wrdata line fails} -body {
    list [catch {looprun::resume_text [string map {" uic" ""} $deck] $state $nodes 0.8e-9 80e-9} one] $one \
        [catch {looprun::resume_text [string map {.ic *ic} $deck] $state $nodes 0.8e-9 80e-9} two] $two \
        [catch {looprun::resume_text [string map {wrdata print} $deck] $state $nodes 0.8e-9 80e-9} three] $three
} -result {1 {loop_cycles.sp has no .tran line with uic} 1 {loop_cycles.sp has no .ic line} 1 {loop_cycles.sp has no wrdata line}}

test insert_before-1.1 {lines go in just before the marked line, and a missing mark fails} -body {
    list [looprun::insert_before "a\n.control\nb" .control {x y}] \
        [catch {looprun::insert_before "a\nb" .control {x}} message] $message
} -result [list "a\nx\ny\n.control\nb" 1 {the deck has no line starting '.control'}]

# settling of edges joined across segments: reference edges every 4 ns from 10 ns, the feedback 300 ps
# late, falling by a fifth a cycle, so within 5 ps from cycle 19 (76 ns)

proc joined_edges {count} {
    set refs {}
    set fbs {}
    set offset 300e-12
    for {set index 0} {$index < $count} {incr index} {
        set ref [expr {10e-9 + $index * 4e-9}]
        lappend refs $ref
        lappend fbs [expr {$ref + $offset}]
        set offset [expr {$offset * 0.8}]
    }
    list $refs $fbs
}

test full_figures-1.1 {initial error, cycles and settling from the first compare} -body {
    lassign [joined_edges 60] refs fbs
    set figures [looprun::full_figures $refs $fbs [expr {[lindex $refs end] + 3.2e-9}]]
    list [format %.1f [expr {[dict get $figures initial] * 1e12}]] [dict get $figures cycles] [dict get $figures settled] \
        [format %.1f [expr {[dict get $figures settle] * 1e9}]]
} -result {300.0 60 1 76.0}

test full_figures-1.2 {too few cycles to judge fails} -body {
    lassign [joined_edges 20] refs fbs
    looprun::full_figures $refs $fbs [expr {[lindex $refs end] + 3.2e-9}]
} -returnCodes error -result {settling: 20 cycles, need at least 32}

# the fit's pump code: the table's entry for the lock band at the channel. A band-26 law with its mid-rail
# period at the channel's runs there, and the committed table holds 23 for it at N = 32 and 22 at N = 20.

proc band26 {period} {
    dict create oscillator [dict create bands [dict create 26 [dict create tbase $period gate {-20e-12 0 0}]]]
}

test fit_codes-1.1 {the table's code for the lock band at N = 32 and at N = 20} -body {
    set codes [list [looprun::fit_codes 0.7 [band26 125e-12]]]
    looprun::channel 20
    lappend codes [looprun::fit_codes 0.7 [band26 200e-12]]
} -cleanup { looprun::channel 32 } -result {23 22}

test fit_codes-2.1 {laws that reach no band at 8 GHz fail} -body {
    looprun::fit_codes 0.7 [dict create oscillator [dict create bands [dict create 16 [dict create tbase 25e-12 gate {-20e-12 0 0}]]]]
} -returnCodes error -match glob -result {no band of the fit reaches 8.0 GHz*}

# the channel

test channel-1.1 {counters and frequency at N = 20, 23 and 32, the ring's modulus high only at N = 23} -body {
    lmap n {20 23 32} {
        looprun::channel $n
        list $looprun::prescaler_counter $looprun::swallow_counter [format %.4g $looprun::ftarget] \
            [looprun::ring_modulus] [looprun::channel_text]
    }
} -cleanup { looprun::channel 32 } -result {{5 0 5e+09 0 {N = 20 (5 GHz)}} {5 3 5.75e+09 1 {N = 23 (5.75 GHz)}} {8 0 8e+09 0 {N = 32 (8 GHz)}}}

test channel-1.2 {the whole-loop deck gets the band and both counters} -body {
    looprun::channel 23
    looprun::channel_parameters
} -cleanup { looprun::channel 32 } -result {b4 1 b3 1 b2 1 b1 1 b0 1 p 5 s 3}

test channel-2.1 {a channel outside 20 to 32, or no number, fails and leaves N as it was} -body {
    list [catch {looprun::channel 19} one] $one [catch {looprun::channel 33} two] $two \
        [catch {looprun::channel 2x} three] $three $looprun::ndiv
} -result {1 {channel N '19' is not 20 to 32} 1 {channel N '33' is not 20 to 32} 1 {channel N '2x' is not 20 to 32} 32}

# arming on the divider's own edges

test arm_edge-1.1 {the first edge at or after the arming time} -body {
    list [looprun::arm_edge {1.8e-9 5.8e-9 9.8e-9} 5e-9] [looprun::arm_edge {2.6e-9 6.6e-9 10.6e-9} 5e-9] \
        [looprun::arm_edge {1.8e-9 5.8e-9 9.8e-9} 5.8e-9] [looprun::arm_edge {1.8e-9 5.8e-9 9.8e-9} 5.81e-9]
} -result {5.8e-9 6.6e-9 5.8e-9 9.8e-9}

test arm_edge-2.1 {no edge after the arming time, no edges, edges out of order or garbled fail} -body {
    list [catch {looprun::arm_edge {1.8e-9 4.2e-9} 5e-9} one] $one [catch {looprun::arm_edge {} 5e-9} two] $two \
        [catch {looprun::arm_edge {5.8e-9 1.8e-9} 5e-9} three] $three [catch {looprun::arm_edge {1.8e-9 nan} 5e-9} four]
} -match glob -result {1 {no feedback edge after the arming time 5.000 ns (2 edges before it)} 1 {arm_edge: edges is empty} 1 {arm_edge: edges not strictly increasing*} 1}

# A feedback wave at 0.7 V rising through mid-rail at the given times, 20 ps ramps, high for 1 ns
proc fb_wave {rises stop} {
    set time {0.0}
    set values {0.0}
    foreach rise $rises {
        foreach at [list [expr {$rise - 10e-12}] [expr {$rise + 10e-12}] [expr {$rise + 1e-9}] [expr {$rise + 1.02e-9}]] \
            level {0.0 0.7 0.7 0.0} {
            lappend time $at
            lappend values $level
        }
    }
    lappend time $stop
    lappend values 0.0
    dict create time $time v(fb_out) $values
}

# the bench arms after 9 ns: at N = 32 on the third regular edge

set armed_log "fb_arm = 9.800000e-09\ntrain_time = 1.372000e-08\nend_time = 5.410000e-08\n"

test check_arming-1.1 {the deck's arming edge found on the wave, its placement returned} -body {
    looprun::check_arming $armed_log [fb_wave {1.8e-9 5.8e-9 9.8e-9 13.8e-9} 54.11e-9]
} -result {9.800000e-09 1.372000e-08 5.410000e-08}

test check_arming-2.1 {the deck armed on another edge than the wave's first after arm} -body {
    looprun::check_arming "fb_arm = 5.800000e-09\ntrain_time = 9.720000e-09\nend_time = 5.010000e-08\n" \
        [fb_wave {1.8e-9 5.8e-9 9.8e-9 13.8e-9} 54.11e-9]
} -returnCodes error -result {the deck armed on the feedback edge at 5.8000 ns, the wave's first after 9.00 ns is at 9.8000 ns}

test check_arming-2.2 {a run that stopped before its end, or a log without the placement, fails} -body {
    list [catch {looprun::check_arming $armed_log [fb_wave {1.8e-9 5.8e-9 9.8e-9 13.8e-9} 40e-9]} one] $one \
        [catch {looprun::check_arming "fb_arm = 9.800000e-09\n" [fb_wave {1.8e-9 5.8e-9 9.8e-9} 54.11e-9]} two] $two
} -result {1 {the transistor run ended at 40.000 ns, before its end at 54.100 ns} 1 {the log has no number for 'train_time'}}

# model against transistors

test report_model-1.1 {agreement as a percentage of the transistor run's settling, either side} -body {
    looprun::report_model [dict create settle_ns 172.0 overshoot_ps 52.92] 176e-9 "the settling run"
    looprun::report_model [dict create settle_ns 180.0 overshoot_ps 52.92] 176e-9 "the whole loop"
} -output [join [list {# settle_agree_pct: model settle against the settling run, same band, code, N, fit and initial error} \
    {settle_ns_model = 172.00} {overshoot_ps_model = 52.92} {settle_agree_pct = 2.27} \
    {# settle_agree_pct: model settle against the whole loop, same band, code, N, fit and initial error} \
    {settle_ns_model = 180.00} {overshoot_ps_model = 52.92} {settle_agree_pct = 2.27} {}] \n]

test report_model-2.1 {a model without its settling time fails} -body {
    looprun::report_model [dict create overshoot_ps 52.92] 176e-9 "the whole loop"
} -returnCodes error -match glob -output {*against the whole loop*} -result {*key "settle_ns" not known in dictionary}

cleanupTests
