# Tests for the trip-point measurement of benches/vwin.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches vwin.tcl]

proc case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Levels and decisions of a bisection around an ideal comparator
proc bisect {trip start step count sense} {
    set level $start
    set levels {}
    set decisions {}
    for {set index 0} {$index < $count} {incr index} {
        set decided [expr {$sense eq "below" ? $level < $trip : $level > $trip}]
        lappend levels $level
        lappend decisions $decided
        set up [expr {$sense eq "below" ? $decided : !$decided}]
        set level [expr {$level + ($up ? $step : -$step)}]
        set step [expr {$step / 2.0}]
    }
    list $levels $decisions
}

test decision-1.1 {high and low outputs} -body {
    list [vwin::decision 0.6999 0.7] [vwin::decision 1.05e-07 0.7]
} -result {1 0}

test decision-2.1 {an output at mid-rail is no decision} -body {
    vwin::decision 0.35 0.7
} -returnCodes error -result {output at 0.35 V is neither high nor low}

test decision-2.2 {nan} -body {
    vwin::decision nan 0.7
} -returnCodes error -result {decision 'nan' is not a number}

test trip-1.1 {a staircase of the low comparator gives the middle of the bracket} -body {
    format %.6f [vwin::trip {0.170 0.171 0.172 0.173 0.174 0.175 0.176 0.177} {1 1 1 1 1 1 0 0} below]
} -result 0.175500

test trip-1.2 {the same staircase in the other order} -body {
    format %.6f [vwin::trip {0.177 0.176 0.175 0.174 0.173 0.172 0.171 0.170} {0 0 1 1 1 1 1 1} below]
} -result 0.175500

test trip-1.3 {a high comparator's staircase} -body {
    format %.6f [vwin::trip {0.520 0.521 0.522 0.523} {0 0 1 1} above]
} -result 0.521500

test trip-1.4 {bisections of both senses land within their last step of the trip point} -body {
    lassign [bisect 0.1862 0.1800 0.024 7 below] levels decisions
    set low [vwin::trip $levels $decisions below]
    lassign [bisect 0.5401 0.5200 0.024 7 above] levels decisions
    set high [vwin::trip $levels $decisions above]
    list [expr {abs($low - 0.1862) <= 0.000375}] [expr {abs($high - 0.5401) <= 0.000375}]
} -result {1 1}

test trip-1.5 {a trip point below the start, where a sign slip would walk away from it} -body {
    lassign [bisect 0.1650 0.1750 0.024 7 below] levels decisions
    expr {abs([vwin::trip $levels $decisions below] - 0.1650) <= 0.000375}
} -result 1

test trip-2.1 {the wrong sense reads as contradicting decisions} -body {
    vwin::trip {0.170 0.171 0.172 0.173} {1 1 0 0} above
} -returnCodes error -match glob -result {decisions contradict each other*}

test trip-2.2 {a decision against the others} -body {
    vwin::trip {0.170 0.171 0.172 0.173 0.174} {1 0 1 0 0} below
} -returnCodes error -match glob -result {decisions contradict each other*}

test trip-2.3 {every decision on one side} -body {
    vwin::trip {0.170 0.171 0.172} {1 1 1} below
} -returnCodes error -match glob -result {every decision falls on one side*}

test trip-2.4 {fewer decisions than levels} -body {
    vwin::trip {0.170 0.171 0.172} {1 0} below
} -returnCodes error -match glob -result {trip needs as many decisions as levels*}

test trip-2.5 {a garbled level} -body {
    vwin::trip {0.170 x} {1 0} below
} -returnCodes error -result {level 'x' is not a number}

test log_trip-1.1 {a bisection log of both comparators} -body {
    set log [case vwin_bisect.log]
    list [format %.6f [vwin::log_trip $log lo 7 below 0.7]] [format %.6f [vwin::log_trip $log hi 7 above 0.7]]
} -result {0.186375 0.539875}

test log_trip-2.1 {an output left at mid-rail} -body {
    vwin::log_trip [case vwin_midrail.log] lo 7 below 0.7
} -returnCodes error -match glob -result {output at 3.412000e-01 V is neither high nor low}

test log_trip-2.2 {a missing level} -body {
    vwin::log_trip [case vwin_missing.log] lo 7 below 0.7
} -returnCodes error -result {the log has no number for 'lo_level5'}

test log_trip-2.3 {a nan output} -body {
    vwin::log_trip [case vwin_nan.log] hi 7 above 0.7
} -returnCodes error -result {the log has no number for 'hi_out2'}

test log_trip-2.4 {more decisions asked for than the log holds} -body {
    vwin::log_trip [case vwin_bisect.log] lo 8 below 0.7
} -returnCodes error -result {the log has no number for 'lo_level7'}

test check_toggle-1.1 {both outputs follow the step} -body {
    vwin::check_toggle [case vwin_toggle.log] 0.7
} -result {}

test check_toggle-2.1 {an output that holds its decision through the step down} -body {
    vwin::check_toggle [case vwin_stuck.log] 0.7
} -returnCodes error -result {vhigh reads 1 1 on cycles 1 and 2, not 1 0}

test check_toggle-2.2 {outputs swapped} -body {
    vwin::check_toggle [string map {lo_out1 lo_out2 lo_out2 lo_out1} [case vwin_toggle.log]] 0.7
} -returnCodes error -result {vlow reads 0 1 on cycles 1 and 2, not 1 0}

test check_toggle-2.3 {a missing output} -body {
    vwin::check_toggle [join [lrange [split [case vwin_toggle.log] \n] 0 0] \n] 0.7
} -returnCodes error -result {the log has no number for 'lo_out1'}

test op_warning-1.1 {the operating-point warning is dropped, an error beside it is not} -body {
    set text "Warning: singular matrix:  check node n.xbias.nvb_ps#t \nError: Transient op failed, timestep too small"
    regsub -all -line -nocase $vwin::op_warning $text {} text
    list [regexp -nocase {singular} $text] [regexp -nocase {^Error} [string trim $text]]
} -result {0 1}

test offset-1.1 {trip point against the fraction of vdd, with its sign} -body {
    list [format %.4f [vwin::offset 0.1862 0.25 0.7]] [format %.4f [vwin::offset 0.5130 0.75 0.7]]
} -result {0.0112 -0.0120}

test worst-1.1 {unequal offsets in both orders} -body {
    list [vwin::worst {0.003 -0.012}] [vwin::worst {-0.012 0.003}]
} -result {0.012 0.012}

test worst-2.1 {no offsets} -body {
    vwin::worst {}
} -returnCodes error -result {worst of an empty list}

test worst-2.2 {a garbled offset} -body {
    vwin::worst {0.001 nan}
} -returnCodes error -result {offset 'nan' is not a number}

test deck_with-1.1 {the seed's netlist goes into the deck and signoff's is kept} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /models/header.sp
    set ::env(SIGNOFF_NETLIST) /run/cells.sp
    set folder [makeDirectory vwin_deck]
} -body {
    set deck [vwin::deck_with [file join $here .. benches vwin.sp] [file join $folder seed.sp] /run/seed.sp {c3 5e-15}]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    list [regexp -line {^\.include /run/seed\.sp$} $text] [regexp -line {^\.param c3=5e-15$} $text] \
        $::env(SIGNOFF_NETLIST)
} -cleanup {
    removeDirectory vwin_deck
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {1 1 /run/cells.sp}

test deck_with-2.1 {signoff's netlist is kept after an error too} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /models/header.sp
    set ::env(SIGNOFF_NETLIST) /run/cells.sp
    set folder [makeDirectory vwin_deck]
} -body {
    list [catch {vwin::deck_with [file join $here .. benches vwin.sp] [file join $folder seed.sp] /run/seed.sp {nosuch 1}} message] \
        $message $::env(SIGNOFF_NETLIST)
} -cleanup {
    removeDirectory vwin_deck
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -match glob -result {1 {*declares no parameter 'nosuch'} /run/cells.sp}

cleanupTests
