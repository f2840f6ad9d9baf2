# Tests for the whole-loop segments in scripts/looprun.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loopdeck.tcl]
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

# the fit's pump code: band 16 of the whole test fit runs 8 GHz at mid-rail with Kvco 1.829 GHz/V, which
# takes 2.56 times the design code's current

test fit_codes-1.1 {the code for the lock band's Kvco} -body {
    looprun::fit_codes 0.7 [dict create oscillator [dict create bands [dict create 16 [dict create tbase 125e-12 gate {-20e-12 0 0}]]]]
} -result 46

test fit_codes-2.1 {laws that reach no band at 8 GHz fail} -body {
    looprun::fit_codes 0.7 [dict create oscillator [dict create bands [dict create 16 [dict create tbase 25e-12 gate {-20e-12 0 0}]]]]
} -returnCodes error -match glob -result {no band of the fit reaches 8.0 GHz*}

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
