# Tests for the measurement procs of scripts/oscsim.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts oscsim.tcl]
set cases [file join $here cases]

set ::env(SIGNOFF_VDD) 0.7
set volts [lmap fraction $oscsim::window {expr {$fraction * 0.7}}]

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

# Frequencies in GHz of a band that rises by slope GHz/V from offset at vctrl = 0, at the window points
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

# Sends a case log to oscsim::collect through a pipe in two pieces, set up as simulate does, and
# ends the writer with code. Returns the run count once collect is done, or timeout.
proc pipe_log {case log code} {
    set handle [open $case]
    set text [read $handle]
    close $handle
    set script [list apply {{text code} {
        puts -nonewline [string range $text 0 199]
        flush stdout
        after 100
        puts -nonewline [string range $text 200 end]
        exit $code
    }} $text $code]
    set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
    fconfigure $channel -blocking 0 -translation binary
    set oscsim::outputs($channel) [list $log ""]
    set oscsim::running 1
    fileevent $channel readable [list oscsim::collect $channel]
    set guard [after 5000 {set oscsim::running timeout}]
    vwait oscsim::running
    after cancel $guard
    return $oscsim::running
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set plateaus {{6e-9 9e-9} {9.8e-9 13e-9}}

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
    list [oscsim::crossing $volts [band 7.0] 8.1] [oscsim::crossing $volts [band 7.0] 7.3]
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

test overlap-1.1 {25 % of the narrower band, in both orders} -body {
    list [oscsim::overlap {6.0 8.0} {7.75 8.75}] [oscsim::overlap {7.75 8.75} {6.0 8.0}]
} -result {25.0 25.0}

test overlap-1.2 {a gap is negative, in both orders} -body {
    list [oscsim::overlap {6.0 7.0} {7.125 7.625}] [oscsim::overlap {7.125 7.625} {6.0 7.0}]
} -result {-25.0 -25.0}

test overlap-1.3 {spans from bands} -body {
    near [oscsim::overlap [oscsim::span [band 7.0 4.0]] [oscsim::span [band 8.4]]] 50.0 1e-9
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

# results

test results-1.1 {frequency and power of each plateau in order} -body {
    points [oscsim::results [file join $cases oscsim_good.txt] $plateaus] {{8.0 0.875} {4.0 0.35}} 1e-9
} -result {ok ok}

test results-1.2 {last edge past its plateau is short} -body {
    points [oscsim::results [file join $cases oscsim_good.txt] {{6e-9 6.8e-9} {9.8e-9 13e-9}}] \
        {short {4.0 0.35}} 1e-9
} -result {short ok}

test results-2.1 {failed measure is short, its Error line no ngspice failure} -body {
    points [oscsim::results [file join $cases oscsim_failed.txt] $plateaus] {{8.0 0.875} short} 1e-9
} -result {ok short}

test results-2.2 {missing measure is short} -body {
    points [oscsim::results [file join $cases oscsim_missing.txt] $plateaus] {short {4.0 0.35}} 1e-9
} -result {short ok}

test results-2.3 {timestep too small} -body {
    oscsim::results [file join $cases oscsim_timestep.txt] $plateaus
} -returnCodes error -match glob -result {ngspice failed in *oscsim_timestep.txt: doAnalyses: TRAN:  Timestep too small*}

test results-2.4 {no transient run} -body {
    oscsim::results [file join $cases oscsim_notran.txt] $plateaus
} -returnCodes error -match glob -result {ngspice ran no transient in *oscsim_notran.txt}

test results-2.5 {missing log} -body {
    oscsim::results [file join $cases oscsim_none.txt] $plateaus
} -returnCodes error -match glob -result {couldn't open "*oscsim_none.txt": no such file*}

# collect

test collect-1.1 {output arriving in pieces lands whole in the log} -setup {
    close [file tempfile log oscsim.log]
} -body {
    set count [pipe_log [file join $cases oscsim_good.txt] $log 0]
    list $count [expr {[slurp $log] eq [slurp [file join $cases oscsim_good.txt]]}] \
        [array size oscsim::outputs] [points [oscsim::results $log $plateaus] {{8.0 0.875} {4.0 0.35}} 1e-9]
} -cleanup {
    file delete $log
} -result {0 1 0 {ok ok}}

test collect-2.1 {abnormal end is marked in the log and results refuses it} -setup {
    close [file tempfile log oscsim.log]
} -body {
    set count [pipe_log [file join $cases oscsim_good.txt] $log 1]
    list $count [catch {oscsim::results $log $plateaus} message] $message
} -cleanup {
    file delete $log
} -match glob -result {0 1 {ngspice failed in *: oscsim: ngspice ended abnormally: child process exited abnormally}}

cleanupTests
