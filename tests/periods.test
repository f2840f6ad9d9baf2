# Tests for scripts/periods.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts periods.tcl]
set cases [file join $here cases]

# Helpers

# A case file: lines of a name and its values, # for comments, times in ns
proc edge_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} { continue }
        set values [lassign $line key]
        if {$key in {clk pclk out}} { set values [lmap value $values {expr {$value * 1e-9}}] }
        dict set result $key $values
    }
    return $result
}

proc judged {trains {n {}} {wanted 3}} {
    if {$n eq {}} { set n [dict get $trains n] }
    periods::judge $trains $n $wanted [dict get $trains vdd]
}

# A wave with a linear 10 ps ramp at each edge, sampled every 5 ps: rises at the given times, each
# held high for `high` seconds
proc square {times rises high} {
    lmap time $times {
        set level 0.0
        foreach rise $rises {
            set since [expr {$time - $rise}]
            if {$since < -5e-12 || $since > $high + 5e-12} { continue }
            set level [expr {$since < 5e-12 ? ($since + 5e-12) / 10e-12 : ($since > $high - 5e-12 ? ($high + 5e-12 - $since) / 10e-12 : 1.0)}]
            set level [expr {min(1.0, $level)}]
        }
        expr {0.7 * $level}
    }
}

# The wrdata columns of the N = 13 case: pclk high for two input periods, mod moving 20 ps after the
# prescaler edge that starts the period before the one it asks for
proc case_wave {} {
    set trains [edge_case periods_n13.txt]
    set times {}
    for {set index 0} {$index <= 900} {incr index} { lappend times [expr {$index * 5e-12}] }
    set mod_rises {}
    set mod_highs {}
    foreach edge [lrange [dict get $trains pclk] 0 end-1] level [lrange [dict get $trains mod] 1 end] {
        if {$level > 0.35} { lappend mod_rises [expr {$edge + 20e-12}] }
    }
    dict create time $times \
        v(clk) [square $times [dict get $trains clk] 50e-12] \
        v(xdut.pclk) [square $times [dict get $trains pclk] 200e-12] \
        v(xdut.mod) [square $times $mod_rises [expr {[lindex [dict get $trains pclk] 3] - [lindex [dict get $trains pclk] 2]}]] \
        v(out) [square $times [dict get $trains out] 400e-12]
}

# Returns ok when every value is within tolerance, else the values themselves.
proc near {actual expected tolerance} {
    if {[llength $actual] == [llength $expected]} {
        set matched 1
        foreach value $actual wanted $expected {
            if {!(abs($value - $wanted) <= $tolerance)} { set matched 0 }
        }
        if {$matched} { return ok }
    }
    return $actual
}

# asked

test asked-1.1 {high is 5, low is 4, between is undecided} -body {
    periods::asked {0.69 0.01 0.35 0.0 0.7} 0.7
} -result {5 4 ? 4 5}

test asked-1.2 {a garbled level or vdd fails} -body {
    list [catch {periods::asked {0.1 abc} 0.7}] [catch {periods::asked {0.1} 0}] [catch {periods::asked {} 0.7}]
} -result {1 1 1}

# prescaler and divider on the known train

test judge-1.1 {the known train: three periods of 13 and every prescaler period its modulus} -body {
    set verdict [judged [edge_case periods_n13.txt]]
    list [dict get $verdict divider] [dict get $verdict prescaler]
} -result {{counts {13 13 13} missing 0 wrong 0} {periods {{4 4} {4 4} {5 5} {4 4} {4 4} {5 5} {4 4} {4 4} {5 5} {4 4}} judged4 7 judged5 3 wrong4 0 wrong5 0}}

test judge-1.2 {half the input edges: every period wrong} -body {
    set trains [edge_case periods_n13.txt]
    set clk [dict get $trains clk]
    dict set trains clk [lmap edge $clk index [lsearch -all $clk *] {if {$index % 2} continue; set edge}]
    set verdict [judged $trains]
    list [dict get $verdict divider wrong] [dict get $verdict prescaler wrong4] [dict get $verdict prescaler wrong5]
} -result {3 7 3}

test judge-1.3 {twice N, or N one short, fails every output period} -body {
    set trains [edge_case periods_n13.txt]
    list [dict get [judged $trains 26] divider wrong] [dict get [judged $trains 12] divider wrong]
} -result {3 3}

test judge-1.4 {one input edge swallowed: one output period of 12 and one prescaler period of 4 for 5} -body {
    set trains [edge_case periods_n13.txt]
    # the input edge at 2.32 ns lies in the prescaler's third period by 5
    dict set trains clk [lreplace [dict get $trains clk] 23 23]
    set verdict [judged $trains]
    list [dict get $verdict divider counts] [dict get $verdict prescaler periods] [dict get $verdict prescaler wrong5]
} -result {{13 12 13} {{4 4} {4 4} {5 5} {4 4} {4 4} {4 5} {4 4} {4 4} {5 5} {4 4}} 1}

test judge-1.5 {mod read one period late (at the falling edge) is caught} -body {
    set trains [edge_case periods_n13.txt]
    dict set trains mod [concat [lrange [dict get $trains mod] 1 end] 0.01]
    set verdict [judged $trains]
    list [dict get $verdict prescaler wrong4] [dict get $verdict prescaler wrong5]
} -result {3 3}

test judge-1.6 {an undecided mod counts against both moduli} -body {
    set trains [edge_case periods_n13.txt]
    dict set trains mod [lreplace [dict get $trains mod] 2 2 0.35]
    set prescaler [dict get [judged $trains] prescaler]
    list [dict get $prescaler judged4] [dict get $prescaler judged5] [dict get $prescaler wrong4] [dict get $prescaler wrong5]
} -result {8 3 1 0}

test judge-1.7 {an output edge before the first input edge starts no period} -body {
    set trains [edge_case periods_n13.txt]
    dict set trains out [linsert [dict get $trains out] 0 0.01e-9]
    dict set trains pclk [linsert [dict get $trains pclk] 0 0.01e-9]
    dict set trains mod [linsert [dict get $trains mod] 0 0.0]
    set verdict [judged $trains]
    list [dict get $verdict divider counts] [dict get $verdict prescaler judged4]
} -result {{13 13 13} 7}

test judge-1.8 {output periods short of those wanted count as wrong} -body {
    set trains [edge_case periods_n13.txt]
    dict set trains out [lrange [dict get $trains out] 0 1]
    set stopped $trains
    dict set stopped out {}
    list [dict get [judged $trains] divider] [dict get [judged $stopped] divider]
} -result {{counts 13 missing 2 wrong 2} {counts {} missing 3 wrong 3}}

test judge-2.1 {a missing train fails} -body {
    judged [edge_case periods_noout.txt]
} -returnCodes error -result {judge: no out train}

test judge-2.2 {a garbled mod sample fails} -body {
    judged [edge_case periods_garbled.txt]
} -returnCodes error -match glob -result {*is not a finite number*}

test judge-2.3 {edges out of order or a sample count off fail} -body {
    set trains [edge_case periods_n13.txt]
    set swapped $trains
    dict set swapped clk [lreplace [dict get $trains clk] 3 4 0.42e-9 0.32e-9]
    set short $trains
    dict set short mod [lrange [dict get $trains mod] 1 end]
    list [catch {judged $swapped}] [catch {judged $short} message] $message
} -result {1 1 {prescaler: 10 mod samples for 11 output edges}}

# trains from a wave

test trains-1.1 {rising edges at vdd/2 and mod at each prescaler rise} -body {
    set trains [periods::trains [case_wave] 0.7]
    set known [edge_case periods_n13.txt]
    list [near [dict get $trains pclk] [dict get $known pclk] 1e-13] \
        [near [dict get $trains out] [dict get $known out] 1e-13] \
        [near [dict get $trains clk] [dict get $known clk] 1e-13] \
        [periods::asked [dict get $trains mod] 0.7]
} -result {ok ok ok {4 4 5 4 4 5 4 4 5 4 4}}

test trains-1.2 {the wave judged: three periods of 13} -body {
    dict get [periods::judge [periods::trains [case_wave] 0.7] 13 3 0.7] divider
} -result {counts {13 13 13} missing 0 wrong 0}

test trains-2.1 {a wave without mod fails} -body {
    periods::trains [dict remove [case_wave] v(xdut.mod)] 0.7
} -returnCodes error -result {trains: the run wrote no v(xdut.mod)}

# bracket and search

test bracket-1.1 {the lowest failure and the highest pass below it, in either order} -body {
    list [periods::bracket {8.8 pass 11 pass 13.75 fail 12.4 pass 17.2 fail 15 pass}] \
        [periods::bracket {15 pass 17.2 fail 12.4 pass 13.75 fail 11 pass 8.8 pass}]
} -result {{12.4 13.75} {12.4 13.75}}

test bracket-1.2 {nothing failed, or nothing passes below the failure} -body {
    list [periods::bracket {8.8 pass 11 pass}] [periods::bracket {8.8 fail 11 pass}]
} -result {{11 {}} {{} 8.8}}

test bracket-1.3 {a verdict other than pass or fail, a garbled frequency or no verdict fails} -body {
    list [catch {periods::bracket {8.8 pass 11 broken}}] [catch {periods::bracket {8.8 pass 1x1 fail}}] \
        [catch {periods::bracket {}}]
} -result {1 1 1}

proc threshold {limit ghz} {
    lappend ::asked $ghz
    expr {$ghz <= $limit ? "pass" : "fail"}
}

test search-1.1 {climbs by the ratio, then halves once; both ends were run} -body {
    set ::asked {}
    set result [periods::search {threshold 12.3} 8.8 1.25 3 1 0.05]
    list [dict get $result pass] [dict get $result fail] $::asked
} -result {11.000 12.400 {8.800 11.000 13.750 12.400}}

test search-1.2 {descends when the start fails} -body {
    set ::asked {}
    set result [periods::search {threshold 7.3} 8.8 1.25 3 1 0.05]
    list [dict get $result pass] [dict get $result fail] $::asked
} -result {7.050 7.950 {8.800 7.050 7.950}}

test search-1.3 {still passing at the top of the climb: no failing end} -body {
    set result [periods::search {threshold 99} 8.8 1.25 2 1 0.05]
    list [dict get $result pass] [dict get $result fail]
} -result {13.750 {}}

test search-1.4 {nothing passes on the way down: no passing end, the lowest failure} -body {
    set ::asked {}
    set result [periods::search {threshold 1} 8.8 1.25 2 1 0.05]
    list [dict get $result pass] [dict get $result fail] $::asked
} -result {{} 5.650 {8.800 7.050 5.650}}

test search-1.5 {a command that answers neither pass nor fail stops the search} -body {
    periods::search {apply {{ghz} {return broken}}} 8.8 1.25 2 1 0.05
} -returnCodes error -result {search: 'broken' at 8.800 GHz is neither pass nor fail}

# last_true

proc below {limit band} {
    lappend ::asked $band
    expr {$band <= $limit}
}

test last_true-1.1 {the highest band that is true, each band asked once} -body {
    set ::asked {}
    list [periods::last_true {below 17} 0 31] $::asked
} -result {17 {31 15 23 19 17 18}}

test last_true-1.2 {true at the top, false at the bottom} -body {
    list [periods::last_true {below 40} 0 31] [periods::last_true {below -1} 0 31] [periods::last_true {below 0} 0 31]
} -result {31 {} 0}

test last_true-1.3 {an answer that is no truth value fails} -body {
    periods::last_true {apply {{band} {return maybe}}} 0 31
} -returnCodes error -result {last_true: 'maybe' is not true or false}

# stage

proc series {from to step} {
    set values {}
    for {set value $from} {$value <= $to} {incr value $step} { lappend values $value }
    return $values
}

# A clock every ns from 0 to 50 and an output at ÷1 to 20, ÷2 to 32, then ÷4
set stage_clk [series 0 50 1]
set stage_out [concat [series 0 20 1] [series 22 32 2] [series 36 48 4]]
set stage_segments {{0 2 1} {20 5 2} {32 6 4}}

test stage-1.1 {each segment's periods judged after its settling edges} -body {
    set result [periods::stage $stage_clk $stage_out $stage_segments 2]
    list [dict get $result wrong] [lmap segment [dict get $result segments] {lsort -unique [dict get $segment counts]}] \
        [llength [dict get [lindex [dict get $result segments] 1] counts]] [dict get [lindex [dict get $result segments] 2] counts]
} -result {0 {1 2 4} 3 {4 4}}

test stage-1.2 {a segment dividing by twice its ratio is wrong in every period} -body {
    set result [periods::stage $stage_clk $stage_out {{0 2 1} {20 5 2} {32 6 2}} 2]
    list [dict get $result wrong] [dict get [lindex [dict get $result segments] 2] wrong]
} -result {2 2}

test stage-1.3 {an output that stops leaves its segment short} -body {
    set result [periods::stage $stage_clk [concat [series 0 20 1] [series 22 32 2] 36] $stage_segments 2]
    list [dict get $result wrong] [dict get [lindex [dict get $result segments] 2] missing]
} -result {2 2}

test stage-1.4 {a segment that settles past its end judges nothing} -body {
    set result [periods::stage $stage_clk $stage_out {{0 2 1} {20 15 2} {32 6 4}} 1]
    dict get [lindex [dict get $result segments] 1] missing
} -result 1

test stage-1.5 {garbled segments and clocks fail} -body {
    list [catch {periods::stage $stage_clk $stage_out {{0 2}} 2} one] $one \
        [catch {periods::stage $stage_clk $stage_out {{20 5 2} {0 2 1}} 2} two] $two \
        [catch {periods::stage $stage_clk $stage_out {{0 2 0}} 2} three] $three \
        [catch {periods::stage {} $stage_out {{0 2 1}} 2} four] $four \
        [catch {periods::stage $stage_clk $stage_out {} 2} five] $five
} -match glob -result {1 {stage: segment '0 2' is not {start settle ratio}} 1 {*starts*} 1 {stage: ratio '0' in segment '0 2 0'} 1 {stage: clk is empty} 1 {stage: no segments}}

cleanupTests
