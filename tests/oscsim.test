# Tests for the measurement procs of scripts/oscsim.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts oscsim.tcl]
set cases [file join $here cases]

set ::env(SIGNOFF_VDD) 0.7

# Control voltages for the curve tests, apart from the vwin window so that its allowance may move
set volts {0.2 0.3 0.4 0.5 0.6}

# Helpers

# Returns ok when every value is within tolerance, else the values themselves.
proc near {actual expected tolerance} {
    if {[llength $actual] == [llength $expected]} {
        set matched 1
        foreach value $actual wanted $expected {
            if {!(abs($value - $wanted) <= $tolerance)} {
                set matched 0
            }
        }
        if {$matched} {
            return ok
        }
    }
    return $actual
}

# Frequencies in GHz of a band that rises by slope GHz/V from offset at vctrl = 0, at the points
proc band {offset {slope 2.0}} {
    lmap volt $::volts {expr {$offset + $slope * $volt}}
}

# Each point as ok when it is within tolerance of the expected {GHz mW}, short kept as short
proc points {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        return $actual
    }
    lmap point $actual wanted $expected {
        expr {$wanted eq "short" ? $point : [near $point $wanted $tolerance]}
    }
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# window

test window-1.1 {five points evenly from the lower to the upper vwin edge, then the rail} -body {
    lassign [window::edges 0.7] low high
    set points [oscsim::window 0.7]
    set steps [lmap a [lrange $points 0 end-1] b [lrange $points 1 end] {expr {$b - $a}}]
    list [llength $points] [near [list [lindex $points 0] [lindex $points end]] [list $low $high] 1e-12] \
        [near $steps [lrepeat 4 [expr {($high - $low) / 4}]] 1e-12] [lindex [oscsim::controls 0.7] end]
} -result {5 ok ok 0.7}

test window-1.2 {the offset allowance moves both edges inward} -body {
    lassign [window::edges 0.7] low high
    list [expr {$low > 0.25 * 0.7 || $window::offset_allowance == 0}] [expr {$high < 0.75 * 0.7 || $window::offset_allowance == 0}] \
        [near [expr {$low + $high}] 0.7 1e-12]
} -result {1 1 ok}

test window-2.1 {a window closed by its allowance fails} -setup {
    set saved $window::offset_allowance
    set window::offset_allowance 0.2
} -body {
    oscsim::window 0.7
} -cleanup {
    set window::offset_allowance $saved
} -returnCodes error -result {the window 0.3750 to 0.3250 V is empty}

# crossing

test crossing-1.1 {rising band, target between window points} -body {
    near [oscsim::crossing $volts [band 7.0] 7.6] 0.3 1e-12
} -result ok

test crossing-1.2 {falling band gives the same vctrl} -body {
    near [oscsim::crossing $volts [band 8.2 -2.0] 7.6] 0.3 1e-12
} -result ok

test crossing-1.3 {target on a window point} -body {
    near [oscsim::crossing $volts [band 7.0] 7.7] 0.35 1e-12
} -result ok

test crossing-1.4 {target above and below the band} -body {
    list [oscsim::crossing $volts [band 7.0] 8.3] [oscsim::crossing $volts [band 7.0] 7.3]
} -result {{} {}}

test crossing-2.1 {empty lists} -body {
    oscsim::crossing {} {} 7.6
} -returnCodes error -result {crossing: 0 control voltages, need two or more}

test crossing-2.2 {band with too few window points} -body {
    oscsim::crossing $volts [lrange [band 7.0] 0 2] 7.4
} -returnCodes error -result {crossing: 3 frequencies for 5 control voltages}

test crossing-2.3 {word after the crossing} -body {
    oscsim::crossing $volts [lreplace [band 7.0] 4 4 short] 7.4
} -returnCodes error -result {crossing: "short" is not a number}

test crossing-2.4 {nan frequency} -body {
    oscsim::crossing $volts [lreplace [band 7.0] 1 1 nan] 7.4
} -returnCodes error -result {crossing: "nan" is not a number}

# span

test span-1.1 {rising band, the point at vdd left out} -body {
    oscsim::span {7.0 7.3 7.6 7.9 8.2 9.0}
} -result {7.0 8.2}

test span-1.2 {falling band} -body {
    oscsim::span {8.2 7.9 7.6 7.3 7.0 6.1}
} -result {7.0 8.2}

test span-1.3 {extremes inside the window, in both orders} -body {
    list [oscsim::span {7.3 8.4 7.9 7.0 7.6}] [oscsim::span {7.6 7.0 7.9 8.4 7.3}]
} -result {{7.0 8.4} {7.0 8.4}}

test span-2.1 {band with four window points} -body {
    oscsim::span {7.0 7.3 7.6 7.9}
} -returnCodes error -result {a band has 4 window points, not 5}

test span-2.2 {empty list} -body {
    oscsim::span {}
} -returnCodes error -result {a band has 0 window points, not 5}

test span-2.3 {word in the window} -body {
    oscsim::span {7.0 7.3 short 7.9 8.2}
} -returnCodes error -result {expected floating-point number but got "short"}

# overlap

# Bands of 2 and 1 GHz range sharing 0.25 GHz: 12.5 % of the wider, not 25 % of the narrower
test overlap-1.1 {share of the wider band, in both orders} -body {
    list [oscsim::overlap {6.0 8.0} {7.75 8.75}] [oscsim::overlap {7.75 8.75} {6.0 8.0}]
} -result {12.5 12.5}

test overlap-1.2 {a gap is negative, in both orders} -body {
    list [oscsim::overlap {6.0 7.0} {7.125 7.625}] [oscsim::overlap {7.125 7.625} {6.0 7.0}]
} -result {-12.5 -12.5}

test overlap-1.3 {spans from bands} -body {
    near [oscsim::overlap [oscsim::span [band 7.0 4.0]] [oscsim::span [band 8.4]]] [expr {100.0 * 0.6 / 1.6}] 1e-9
} -result ok

test overlap-2.1 {band that does not tune} -body {
    oscsim::overlap {7.5 7.5} {7.0 8.0}
} -returnCodes error -result {a band does not tune over the window}

test overlap-2.2 {empty span} -body {
    oscsim::overlap {} {7.0 8.0}
} -returnCodes error -match glob -result {can't use empty string as operand*}

test overlap-2.3 {word in a span} -body {
    oscsim::overlap {7.0 8.0} {7.5 short}
} -returnCodes error -match glob -result {can't use non-numeric string as operand*}

# nearest

# Crossings of 7.5 GHz: band 9 at 0.5 V, band 10 at 0.37 V, band 11 at 0.28 V; band 4 stays below.
set reaching [dict create 4 [band 5.0] 9 [band 6.5] 10 [band 6.76] 11 [band 6.94]]

test nearest-1.1 {closest to mid-rail wins over a lower and a higher crossing} -body {
    lassign [oscsim::nearest $reaching $volts 7.5 0.7] chosen volt
    list $chosen [near $volt 0.37 1e-9]
} -result {10 ok}

test nearest-1.2 {same band with the table reversed} -body {
    set reversed [dict create]
    foreach key [lreverse [dict keys $reaching]] {
        dict set reversed $key [dict get $reaching $key]
    }
    lassign [oscsim::nearest $reversed $volts 7.5 0.7] chosen volt
    list $chosen [near $volt 0.37 1e-9]
} -result {10 ok}

test nearest-1.3 {the point at vdd does not count} -body {
    oscsim::nearest [dict create 4 [concat [band 5.0] 7.6]] $volts 7.5 0.7
} -result {{} {}}

test nearest-2.1 {band with too few window points} -body {
    oscsim::nearest [dict create 9 [band 6.5] 10 [lrange [band 6.76] 0 2]] $volts 7.5 0.7
} -returnCodes error -result {crossing: 3 frequencies for 5 control voltages}

test nearest-2.2 {empty table} -body {
    oscsim::nearest {} $volts 7.5 0.7
} -returnCodes error -result {nearest: the table holds no bands}

test nearest-2.3 {word in a band} -body {
    oscsim::nearest [dict create 9 [band 6.5] 10 [lreplace [band 6.76] 3 3 short]] $volts 7.5 0.7
} -returnCodes error -result {crossing: "short" is not a number}

# local

# f = 6 + 4 v + 3 v^2 passes 8 GHz at v = (sqrt(40) - 4) / 6 with slope sqrt(40)
set curve [lmap volt $volts {expr {6 + 4 * $volt + 3 * $volt * $volt}}]
set root [expr {(sqrt(40) - 4) / 6.0}]

test local-1.1 {a parabola is followed exactly, vctrl and slope} -body {
    near [oscsim::local $volts $curve 8.0] [list $root [expr {sqrt(40)}]] 1e-9
} -result ok

test local-1.2 {a falling band gives a negative slope at the mirrored vctrl} -body {
    set falling [lmap volt $volts {expr {6 + 4 * (0.8 - $volt) + 3 * (0.8 - $volt) ** 2}}]
    near [oscsim::local $volts $falling 8.0] [list [expr {0.8 - $root}] [expr {-sqrt(40)}]] 1e-9
} -result ok

test local-1.3 {target on a point and in the last segment} -body {
    list [near [oscsim::local $volts $curve 8.08] {0.4 6.4} 1e-9] \
        [near [oscsim::local $volts $curve 9.0] [list [expr {(sqrt(52) - 4) / 6.0}] [expr {sqrt(52)}]] 1e-9]
} -result {ok ok}

test local-2.1 {target outside the curve} -body {
    oscsim::local $volts $curve 9.6
} -returnCodes error -result {local: the curve does not reach 9.6 GHz}

test local-2.2 {word in the curve} -body {
    oscsim::local $volts [lreplace $curve 2 2 short] 8.0
} -returnCodes error -result {local: "short" is not a number}

test local-2.3 {two points only} -body {
    oscsim::local {0.2 0.3} {7.9 8.1} 8.0
} -returnCodes error -result {local: 2 control voltages, need three or more}

# expected

# Periods and step as ok when within 1e-21 s of the expected ones
proc timing {expected periods step} {
    list [near [dict get $expected periods] $periods 1e-21] [near [dict get $expected step] $step 1e-21]
}

test expected-1.1 {the band below bounds the next, with its margin, and sets the step} -body {
    timing [oscsim::expected 5 [dict create 4 {8.0 4.0}] 2] [list [expr {1.05 / 8e9}] [expr {1.05 / 4e9}]] \
        [expr {1.0 / 8e9 / 50}]
} -result {ok ok}

test expected-1.2 {without it, linear in the band between 0 and 31, with the wider margin} -body {
    set slow [expr {(0.1 + 0.4 * 21 / 31.0) * 1e-9}]
    timing [oscsim::expected 10 [dict create 0 {2.0 1.0} 31 {10.0 5.0}] 2] \
        [list [expr {1.4 * $slow}] [expr {1.4 * (0.2 + 0.8 * 21 / 31.0) * 1e-9}]] [expr {$slow / 50}]
} -result {ok ok}

test expected-1.3 {a lower band bounds a higher one, the step from the band number} -body {
    timing [oscsim::expected 31 [dict create 0 {2.0 1.0} 4 {8.0 4.0}] 2] {1.25e-10 2.5e-10} 1e-12
} -result {ok ok}

test expected-1.4 {nothing known below: the guess, and the slow step at band 0} -body {
    timing [oscsim::expected 0 [dict create 4 {8.0 4.0}] 2] {0.8e-9 0.8e-9} 3e-12
} -result {ok ok}

# results

test results-1.1 {frequency and power of each plateau in order} -body {
    points [oscsim::results [slurp [file join $cases osc_good.log]] 2 0.7] {{8.0 0.875} {4.0 0.35}} 1e-9
} -result {ok ok}

test results-1.2 {last edge past its plateau is short} -body {
    points [oscsim::results [slurp [file join $cases osc_late.log]] 2 0.7] {short {4.0 0.35}} 1e-9
} -result {short ok}

test results-2.1 {failed measures make the plateau short} -body {
    points [oscsim::results [slurp [file join $cases osc_failed.log]] 2 0.7] {{8.0 0.875} short} 1e-9
} -result {ok short}

test results-2.2 {nan edge makes the plateau short} -body {
    points [oscsim::results [slurp [file join $cases osc_nan.log]] 2 0.7] {short {4.0 0.35}} 1e-9
} -result {short ok}

test results-2.3 {a log without a plateau end is garbled} -body {
    oscsim::results [slurp [file join $cases osc_noend.log]] 2 0.7
} -returnCodes error -result {the log has no end of plateau 2}

test results-2.4 {charge that falls is no power} -body {
    oscsim::results [slurp [file join $cases osc_negative.log]] 2 0.7
} -returnCodes error -match glob -result {plateau 2 draws no supply power (-*}

test results-2.5 {more plateaus than the log holds} -body {
    oscsim::results [slurp [file join $cases osc_good.log]] 3 0.7
} -returnCodes error -result {the log has no end of plateau 3}

cleanupTests
