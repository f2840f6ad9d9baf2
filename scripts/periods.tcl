# periods: per-period verdicts on the feedback divider and the search for the prescaler's highest frequency

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval periods {
    variable deck [file join [file dirname [file dirname [file normalize [info script]]]] benches divider.sp]

    # mod is read as a logic level only when it is clearly on one side
    variable low_fraction 0.3
    variable high_fraction 0.7
}

# Input edges in each period between consecutive marks, from rising-edge lists.
# The count does not depend on the delay from input to output as long as that delay stays within one
# input period from mark to mark.
proc periods::counts {clk marks} {
    measure::check_increasing counts clk $clk
    measure::check_increasing counts marks $marks
    if {[llength $marks] < 2} { error "counts: [llength $marks] mark(s), need two" }
    measure::counts_between $clk $marks
}

# The modulus that mod asks for at each sample: 5 when high, 4 when low, ? when between
proc periods::asked {levels vdd} {
    variable low_fraction
    variable high_fraction
    measure::check_numbers asked levels $levels
    measure::check_numbers asked vdd [list $vdd]
    if {!($vdd > 0)} { error "asked: vdd $vdd is not positive" }
    lmap level $levels {
        expr {$level > $high_fraction * $vdd ? 5 : ($level < $low_fraction * $vdd ? 4 : "?")}
    }
}

# Index of the first mark after the first input edge. Under uic an output can rise while the supply
# comes up, before any clock edge, and such an edge starts no real period.
proc periods::woken {clk marks} {
    measure::check_increasing woken clk $clk
    measure::check_increasing woken marks $marks
    set first 0
    while {$first < [llength $marks] && [lindex $marks $first] <= [lindex $clk 0]} { incr first }
    return $first
}

# Every prescaler output period against the modulus mod asked for when it began.
# The cell takes the modulus at the input edge that raises its output, and the swallow counter moves
# mod only after that edge, so mod sampled at the output's rising crossing is the value the period used.
# Output edges before the first input edge are not judged (see woken). An undecided
# mod counts against both moduli. Returns a dict: periods (list of {count asked}), and for 4 and 5 the
# number judged and the number wrong.
proc periods::prescaler {clk pclk levels vdd} {
    if {[llength $levels] != [llength $pclk]} {
        error "prescaler: [llength $levels] mod samples for [llength $pclk] output edges"
    }
    set asked [asked $levels $vdd]
    set first [woken $clk $pclk]
    set marks [lrange $pclk $first end]
    if {[llength $marks] < 2} { error "prescaler: [llength $marks] output edge(s) after the first input edge" }

    set result [dict create periods {} judged4 0 judged5 0 wrong4 0 wrong5 0]
    foreach count [counts $clk $marks] modulus [lrange $asked $first end-1] {
        dict lappend result periods [list $count $modulus]
        foreach candidate {4 5} {
            if {$modulus ne "?" && $modulus != $candidate} { continue }
            dict incr result judged$candidate
            if {$count != $candidate} { dict incr result wrong$candidate }
        }
    }
    return $result
}

# Every divider output period against N. Periods short of `wanted` (the output stopped or came late)
# count as wrong, and so does each period of another length. Returns a dict: counts, missing, wrong.
proc periods::divider {clk out n wanted} {
    if {![string is integer -strict $n] || $n < 1} { error "divider: N '$n' is not a positive integer" }
    if {![string is integer -strict $wanted] || $wanted < 1} { error "divider: '$wanted' periods wanted" }
    measure::check_increasing divider clk $clk
    if {[llength $out]} { set out [lrange $out [woken $clk $out] end] }
    set counts {}
    if {[llength $out] >= 2} { set counts [counts $clk $out] }
    set missing [expr {max(0, $wanted - [llength $counts])}]
    set wrong [expr {$missing + [llength [lmap count $counts {if {$count == $n} continue; set count}]]}]
    dict create counts $counts missing $missing wrong $wrong
}

# Edge trains from a divider run's wrdata: rising edges of the clock, the prescaler output and the
# divider output at vdd/2, and mod at each prescaler edge
proc periods::trains {wave vdd} {
    foreach column {time v(clk) v(xdut.pclk) v(xdut.mod) v(out)} {
        if {![dict exists $wave $column]} { error "trains: the run wrote no $column" }
    }
    set times [dict get $wave time]
    set half [expr {$vdd / 2.0}]
    set trains [dict create]
    foreach name {clk pclk out} column {v(clk) v(xdut.pclk) v(out)} {
        dict set trains $name [measure::crossings $times [dict get $wave $column] $half rise]
    }
    set mod [dict get $wave v(xdut.mod)]
    dict set trains mod [lmap edge [dict get $trains pclk] {measure::value_at $times $mod $edge}]
    return $trains
}

# The verdicts of one run from its trains: the prescaler's periods and the divider's, with `wanted`
# whole output periods at least
proc periods::judge {trains n wanted vdd} {
    foreach name {clk pclk mod out} {
        if {![dict exists $trains $name]} { error "judge: no $name train" }
    }
    dict create \
        prescaler [prescaler [dict get $trains clk] [dict get $trains pclk] [dict get $trains mod] $vdd] \
        divider [divider [dict get $trains clk] [dict get $trains out] $n $wanted]
}

# Passing and failing frequencies from verdicts (frequency -> pass or fail): the lowest failing one and
# the highest passing one below it. fail is empty when nothing failed, pass when nothing below it passed.
proc periods::bracket {verdicts} {
    set pass {}
    set fail {}
    dict for {ghz verdict} $verdicts {
        measure::check_numbers bracket frequency [list $ghz]
        if {$verdict ni {pass fail}} { error "bracket: verdict '$verdict' at $ghz GHz" }
        if {$verdict eq "fail" && ($fail eq {} || $ghz < $fail)} { set fail $ghz }
    }
    dict for {ghz verdict} $verdicts {
        if {$verdict eq "pass" && ($fail eq {} || $ghz < $fail) && ($pass eq {} || $ghz > $pass)} { set pass $ghz }
    }
    if {![dict size $verdicts]} { error "bracket: no verdicts" }
    list $pass $fail
}

# Highest frequency at which `command` (called with the frequency in GHz, returning pass or fail) passes.
# From `start` it climbs by `ratio` until a run fails, at most `climbs` times (or descends the same way
# when `start` fails), then halves the bracket `halvings` times on a grid of `resolution`. Every verdict
# goes through `bracket`, so the result's pass and fail were both run. Returns a dict: pass, fail and
# verdicts, pass empty when nothing passed down to the last descent.
proc periods::search {command start ratio climbs halvings resolution} {
    foreach {name value} [list start $start ratio $ratio resolution $resolution] {
        measure::check_numbers search $name [list $value]
    }
    if {!($start > 0) || !($ratio > 1) || !($resolution > 0)} {
        error "search: start $start, ratio $ratio and resolution $resolution must be positive, the ratio above 1"
    }
    set grid [list apply {{ghz resolution} {format %.3f [expr {round($ghz / $resolution) * $resolution}]}}]
    set try [list apply {{command verdicts ghz} {
        if {![dict exists $verdicts $ghz]} {
            set verdict [{*}$command $ghz]
            if {$verdict ni {pass fail}} { error "search: '$verdict' at $ghz GHz is neither pass nor fail" }
            dict set verdicts $ghz $verdict
        }
        return $verdicts
    }}]

    set ghz [{*}$grid $start $resolution]
    set verdicts [{*}$try $command {} $ghz]
    set direction [expr {[dict get $verdicts $ghz] eq "pass" ? 1 : -1}]
    for {set step 0} {$step < $climbs} {incr step} {
        set ghz [{*}$grid [expr {$ghz * $ratio ** $direction}] $resolution]
        set verdicts [{*}$try $command $verdicts $ghz]
        if {[dict get $verdicts $ghz] eq [expr {$direction > 0 ? "fail" : "pass"}]} { break }
    }

    lassign [bracket $verdicts] pass fail
    for {set step 0} {$step < $halvings && $pass ne {} && $fail ne {}} {incr step} {
        set ghz [{*}$grid [expr {($pass + $fail) / 2.0}] $resolution]
        if {$ghz <= $pass || $ghz >= $fail} { break }
        set verdicts [{*}$try $command $verdicts $ghz]
        lassign [bracket $verdicts] pass fail
    }
    dict create pass $pass fail $fail verdicts $verdicts
}

# Highest integer from low to high at which `command` is true, for a command true up to some point and
# false above it; empty when it is false at low. Each integer is asked once at most.
proc periods::last_true {command low high} {
    foreach {name value} [list low $low high $high] {
        if {![string is integer -strict $value]} { error "last_true: $name '$value' is not an integer" }
    }
    if {$high < $low} { error "last_true: empty range $low to $high" }
    if {[truth [{*}$command $high]]} { return $high }
    set true [expr {$low - 1}]
    set false $high
    while {$false - $true > 1} {
        set middle [expr {($true + $false) / 2}]
        if {[truth [{*}$command $middle]]} { set true $middle } else { set false $middle }
    }
    expr {$true < $low ? {} : $true}
}

proc periods::truth {value} {
    if {![string is boolean -strict $value]} { error "last_true: '$value' is not true or false" }
    expr {!!$value}
}

# One run of benches/divider.sp in `dir`, where its wrdata file lands, renamed after the run. A run that
# breaks is run again at 61 and then at 100 points a cycle, since where the steps fall decides whether
# ngspice stops with a time step too small. Returns the wave.
proc periods::simulate {dir name parameters} {
    variable deck
    set here [pwd]
    foreach suffix {{} _retry _fine} points {50 61 100} {
        set path [bench::deck $deck [file join $dir $name$suffix.sp] \
            [dict merge $parameters [dict create points_per_cycle $points]]]
        cd $dir
        set failed [catch {bench::ngspice $path} message]
        cd $here
        if {!$failed} {
            file rename -force [file join $dir divider.dat] [file join $dir $name.dat]
            return [measure::read_wrdata [file join $dir $name.dat]]
        }
        # ngspice's own words stay out of the bench's output, which signoff reads for its complaints.
        puts stderr "$name broke at $points points a cycle, see [file rootname $path].log"
    }
    error "the runs of $name broke three times"
}

# The output stage's divider stepped through its ratios in one run. Each segment is a list of its start
# time, the clock edges let pass after the start before periods are judged (the synchroniser and the last
# period of the old ratio) and its ratio; it ends where the next one starts, the last at the end of the
# clock train. Every output period that starts after the settling edges and ends inside the segment must
# hold exactly `ratio` clock edges, and each segment needs `wanted` such periods; a short one counts its
# missing periods as wrong. Returns a dict: segments (a list of dicts: ratio, counts, missing, wrong) and
# wrong, the sum.
proc periods::stage {clk out segments wanted} {
    measure::check_increasing stage clk $clk
    measure::check_increasing stage out $out
    if {![string is integer -strict $wanted] || $wanted < 1} { error "stage: '$wanted' periods wanted" }
    if {![llength $segments]} { error "stage: no segments" }
    set starts {}
    foreach segment $segments {
        if {[llength $segment] != 3} { error "stage: segment '$segment' is not {start settle ratio}" }
        lassign $segment start settle ratio
        measure::check_numbers stage start [list $start]
        foreach {name value} [list settle $settle ratio $ratio] {
            if {![string is integer -strict $value] || $value < ($name eq "ratio" ? 1 : 0)} {
                error "stage: $name '$value' in segment '$segment'"
            }
        }
        lappend starts $start
    }
    measure::check_increasing stage starts $starts
    if {[llength $clk] < 2} { error "stage: [llength $clk] clock edge(s)" }

    set result [dict create segments {} wrong 0]
    foreach segment $segments next [lrange $starts 1 end] {
        lassign $segment start settle ratio
        if {$next eq {}} { set next [lindex $clk end] }
        set edges [measure::inside $clk $start $next]
        if {[llength $edges] <= $settle} {
            set from $next
        } else {
            set from [lindex $edges $settle]
        }
        set marks [measure::inside $out $from $next]
        set counts {}
        if {[llength $marks] >= 2} { set counts [counts $clk $marks] }
        set missing [expr {max(0, $wanted - [llength $counts])}]
        set wrong [expr {$missing + [llength [lmap count $counts {if {$count == $ratio} continue; set count}]]}]
        dict lappend result segments [dict create ratio $ratio counts $counts missing $missing wrong $wrong]
        dict incr result wrong $wrong
    }
    return $result
}
