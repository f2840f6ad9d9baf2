# Tests for scripts/clocks.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts clocks.tcl]
set cases [file join $here cases]

# Helpers

proc near {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} { return $actual }
    foreach value $actual wanted $expected {
        if {!(abs($value - $wanted) <= $tolerance)} { return $actual }
    }
    return ok
}

# Rises and falls of a case file's out column
proc case_edges {name} {
    set wave [measure::read_wrdata [file join $::cases $name]]
    clocks::edges $wave v(out) 0.7
}

# The case's items judged against one rule over the whole file
proc case_judged {name period} {
    lassign [case_edges $name] rises falls
    clocks::judge [clocks::items $rises $falls] [list [list 0 2e-9 $period]]
}

# kind and rounded length in ps of each broken item
proc breaks {judged} {
    lmap item [clocks::broken $judged] {
        list [lindex $item 0] [format %.0f [expr {[lindex $item 3] * 1e12}]]
    }
}

# The good clock: 4 GHz (the ring's 8 GHz over 2), rises at 105 + 250k ps, high 120 ps, low 130 ps

# edges

test edges-1.1 {rises and falls of the good clock} -body {
    lassign [case_edges clock_good.txt] rises falls
    list [near $rises {105e-12 355e-12 605e-12 855e-12 1105e-12} 1e-15] \
        [near $falls {225e-12 475e-12 725e-12 975e-12 1225e-12} 1e-15]
} -result {ok ok}

test edges-2.1 {missing column} -body {
    clocks::edges [measure::read_wrdata [file join $cases clock_good.txt]] v(clk) 0.7
} -returnCodes error -result {edges: the waveform has no column v(clk)}

test edges-2.2 {missing file} -body {
    clocks::edges [measure::read_wrdata [file join $cases clock_missing.txt]] v(out) 0.7
} -returnCodes error -match glob -result {*clock_missing.txt: no such file}

test edges-2.3 {garbled file} -body {
    clocks::edges [measure::read_wrdata [file join $cases clock_garbled.txt]] v(out) 0.7
} -returnCodes error -match glob -result {*clock_garbled.txt:3: "zero" is not a finite number}

test edges-2.4 {no vdd} -body {
    clocks::edges [measure::read_wrdata [file join $cases clock_good.txt]] v(out) 0
} -returnCodes error -result {edges: vdd 0 is not positive}

# level and ratio

test level-1.1 {control levels of the good clock's file: divide by 2} -body {
    set wave [measure::read_wrdata [file join $cases clock_good.txt]]
    set bits [lmap name {v(div2) v(div1) v(div0) v(droop)} { clocks::level $wave $name 500e-12 0.7 }]
    list $bits [clocks::ratio {*}$bits]
} -result {{0 0 1 0} 2}

test level-1.2 {droop level before and after its edge} -body {
    set wave [measure::read_wrdata [file join $cases clock_droop.txt]]
    list [clocks::level $wave v(droop) 380e-12 0.7] [clocks::level $wave v(droop) 420e-12 0.7]
} -result {0 1}

test level-2.1 {a level between the thresholds} -body {
    set wave [measure::read_wrdata [file join $cases clock_droop.txt]]
    clocks::level $wave v(droop) 400e-12 0.7
} -returnCodes error -match glob -result {level: v(droop) is 0.350 V at 4e-10 s, neither low nor high}

test ratio-1.1 {every base ratio, doubled by div2 or droop once} -body {
    list [clocks::ratio 0 0 0 0] [clocks::ratio 0 0 1 0] [clocks::ratio 0 1 0 0] [clocks::ratio 0 1 1 0] \
        [clocks::ratio 1 0 0 0] [clocks::ratio 0 0 0 1] [clocks::ratio 1 1 1 1] [clocks::ratio 0 1 1 1]
} -result {1 2 4 8 2 2 16 16}

test ratio-2.1 {a level that is not a bit} -body {
    clocks::ratio 0 0 2 0
} -returnCodes error -result {ratio: level '2' is not 0 or 1}

# items and judge

test items-1.1 {periods, highs and lows of the good clock in ps} -body {
    lassign [case_edges clock_good.txt] rises falls
    lmap item [lrange [clocks::items $rises $falls] 0 3] {
        lassign $item kind start end
        list $kind [format %.0f [expr {$start * 1e12}]] [format %.0f [expr {($end - $start) * 1e12}]]
    }
} -result {{high 105 120} {period 105 250} {low 225 130} {high 355 120}}

test items-2.1 {two rises without a fall} -body {
    clocks::items {1e-10 2e-10} {}
} -returnCodes error -match glob -result {items: two rises in a row*}

test judge-1.1 {the good clock passes its own period} -body {
    set judged [case_judged clock_good.txt 250e-12]
    list [llength $judged] [breaks $judged]
} -result {13 {}}

test judge-1.2 {the good clock fails a rule of twice its period} -body {
    breaks [case_judged clock_good.txt 500e-12]
} -result {{high 120} {period 250} {low 130} {high 120} {period 250} {low 130} {high 120} {period 250} {low 130} {high 120} {period 250} {low 130} {high 120}}

test judge-1.3 {the planted runt fails as one high phase} -body {
    breaks [case_judged clock_runt.txt 250e-12]
} -result {{high 40}}

test judge-1.4 {the short period fails as a period only} -body {
    breaks [case_judged clock_short_period.txt 250e-12]
} -result {{period 240}}

test judge-1.5 {a phase at 45 % of the rule less the tolerance passes, 1.5 ps less fails} -body {
    set rules {{0 1 250e-12}}
    list [breaks [clocks::judge {{high 0 111.6e-12}} $rules]] [breaks [clocks::judge {{low 0 111.0e-12}} $rules]]
} -result {{} {{low 111}}}

test judge-1.6 {each item takes the rule of the segment holding its end} -body {
    set rules {{0 300e-12 125e-12} {300e-12 1 250e-12}}
    breaks [clocks::judge {{high 0 100e-12} {high 200e-12 320e-12} {low 320e-12 420e-12}} $rules]
} -result {{low 100}}

test judge-1.7 {items ending outside every rule are not judged} -body {
    llength [clocks::judge {{high 0 10e-12} {low 10e-12 20e-12}} {{15e-12 1 250e-12}}]
} -result 1

test judge-2.1 {a rule without its period} -body {
    clocks::judge {} {{0 1}}
} -returnCodes error -result {judge: rule '0 1' is not {t_from t_to period}}

test judge-2.2 {a garbled rule} -body {
    clocks::judge {} {{0 1 x}}
} -returnCodes error -match glob -result {judge: rule: "x" is not a finite number}

# worst

test worst-1.1 {the shorter of two phases in either order} -body {
    set a {high 0 100e-12 100e-12 250e-12 0 0}
    set b {low 200e-12 310e-12 110e-12 250e-12 0 0}
    list [lindex [clocks::worst [list $a $b] {high low}] 0] [lindex [clocks::worst [list $b $a] {high low}] 0]
} -result {high high}

test worst-1.2 {judged against unequal rules, the smaller share wins in either order} -body {
    set a {period 0 260e-12 260e-12 250e-12 0 0}
    set b {period 300e-12 570e-12 270e-12 300e-12 0 0}
    list [lindex [clocks::worst [list $a $b] period] 1] [lindex [clocks::worst [list $b $a] period] 1]
} -result {300e-12 300e-12}

test worst-1.3 {the runt is the worst phase of its clock} -body {
    lassign [clocks::worst [case_judged clock_runt.txt 250e-12] {high low}] kind start end length
    list $kind [format %.0f [expr {$start * 1e12}]] [format %.0f [expr {$length * 1e12}]]
} -result {high 605 40}

test worst-1.4 {no item of that kind} -body {
    clocks::worst {{high 0 1e-10 1e-10 2.5e-10 0 0}} period
} -result {}

# settled

test settled-1.1 {the good clock settles at 250 ps} -body {
    lassign [case_edges clock_good.txt] rises
    clocks::settled $rises 0 2e-9 250e-12
} -result {count 4 off {}}

test settled-1.2 {and is off at twice that} -body {
    lassign [case_edges clock_good.txt] rises
    dict get [clocks::settled $rises 0 2e-9 500e-12] count
} -result 4

test settled-1.3 {the short period is off} -body {
    lassign [case_edges clock_short_period.txt] rises
    lmap item [dict get [clocks::settled $rises 0 2e-9 250e-12] off] {
        format %.0f [expr {[lindex $item 1] * 1e12}]
    }
} -result 240

test settled-1.4 {a stopped clock has no whole period} -body {
    clocks::settled {} 0 2e-9 250e-12
} -result {count 0 off {}}

# duty

test duty-1.1 {48 % for the good clock, not 52 % (swapped edges)} -body {
    lassign [case_edges clock_good.txt] rises falls
    near [clocks::duty $rises $falls 0 2e-9] 0.48 1e-9
} -result ok

test duty-1.2 {swapped edges give 52 %} -body {
    lassign [case_edges clock_good.txt] rises falls
    near [clocks::duty $falls $rises 0 2e-9] 0.52 1e-9
} -result ok

test duty-1.3 {whole periods only: the runt's clock from its second rise to its fourth} -body {
    lassign [case_edges clock_runt.txt] rises falls
    near [clocks::duty $rises $falls 300e-12 900e-12] [expr {160.0 / 500}] 1e-9
} -result ok

test duty-2.1 {one rise in the window} -body {
    lassign [case_edges clock_good.txt] rises falls
    clocks::duty $rises $falls 0 200e-12
} -returnCodes error -match glob -result {duty: 1 rising edge(s) in*}

test duty-2.2 {a period without a fall} -body {
    clocks::duty {1e-10 2e-10 3e-10} {1.5e-10} 0 1e-9
} -returnCodes error -match glob -result {duty: 0 falling edges in the period from 2e-10 to 3e-10}

# droop latency

test droop-1.1 {the stretched period starts at the rise at 355 ps, 45 ps before droop} -body {
    set wave [measure::read_wrdata [file join $cases clock_droop.txt]]
    lassign [clocks::edges $wave v(out) 0.7] rises
    lassign [clocks::edges $wave v(droop) 0.7] droops
    lassign [clocks::droop_latency $rises [lindex $droops 0] 250e-12] start late
    list [near $droops 400e-12 1e-15] [near [list [expr {$start - [lindex $droops 0]}] $late] {-45e-12 855e-12} 1e-15]
} -result {ok ok}

test droop-1.2 {a clock that is never late} -body {
    lassign [case_edges clock_good.txt] rises
    clocks::droop_latency $rises 400e-12 250e-12
} -returnCodes error -result {droop_latency: no late rise after droop at 400e-12}

test droop-1.3 {at half the period every rise is late, and the first one after droop counts} -body {
    lassign [case_edges clock_good.txt] rises
    near [clocks::droop_latency $rises 400e-12 125e-12] {355e-12 605e-12} 1e-15
} -result ok

test droop-1.4 {a late rise whose due time is before droop} -body {
    clocks::droop_latency {100e-12 225e-12 600e-12} 400e-12 125e-12
} -returnCodes error -match glob -result {droop_latency: the output was already late before droop*}

test droop-2.1 {garbled droop time} -body {
    clocks::droop_latency {1e-10 2e-10} x 250e-12
} -returnCodes error -match glob -result {droop_latency: droop: "x" is not a finite number}


# slews
# clock_slew.txt: 4 GHz, 10 ps rises and 20 ps falls from rail to rail

test slews-1.1 {10 to 90 % times of 8 ps rising and 16 ps falling, not swapped} -body {
    set wave [measure::read_wrdata [file join $cases clock_slew.txt]]
    near [clocks::slews $wave v(out) 0.7 0 1.2e-9] {8e-12 16e-12} 1e-15
} -result ok

test slews-1.2 {only the edges in the window} -body {
    set wave [measure::read_wrdata [file join $cases clock_slew.txt]]
    near [clocks::slews $wave v(out) 0.7 0 0.25e-9] {8e-12 16e-12} 1e-15
} -result ok

test slews-2.1 {a window without a fall} -body {
    set wave [measure::read_wrdata [file join $cases clock_slew.txt]]
    clocks::slews $wave v(out) 0.7 0 0.15e-9
} -returnCodes error -match glob -result {slews: no fall of v(out)*}

test slews-2.2 {garbled file} -body {
    clocks::slews [measure::read_wrdata [file join $cases clock_garbled.txt]] v(out) 0.7 0 1e-9
} -returnCodes error -match glob -result *

test slews-2.3 {missing column} -body {
    clocks::slews [measure::read_wrdata [file join $cases clock_slew.txt]] v(pll) 0.7 0 1e-9
} -returnCodes error -match glob -result {edges: the waveform has no column v(pll)}

cleanupTests
