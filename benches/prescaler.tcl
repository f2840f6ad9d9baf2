# prescaler: highest input frequency at which presc45 divides exactly by 4 and by 5

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts measure.tcl]

set settings [bench::start prescaler]
set dir [dict get $settings dir]
set deck [file join [pwd] benches prescaler.sp]

# bracket and resolution in GHz
# Bisection keeps the highest frequency seen to pass and the lowest seen to fail; it stops when they
# are one resolution apart. The bracket's top is run only if every frequency below it passed.
set lowest 4.0
set highest 30.0
set resolution 0.05
set points_per_cycle 50
set retry_points_per_cycle 100

# One run: pass when each of the eight counted output periods is the modulus, fail when one is not or
# the output stopped, broken when ngspice did not finish cleanly twice.
proc run {ghz modulus} {
    global dir deck points_per_cycle retry_points_per_cycle
    set name [format "div%d_%05.2fghz" $modulus $ghz]
    foreach points [list $points_per_cycle $retry_points_per_cycle] {
        set parameters [dict create fin [format %.3fg $ghz] modulus $modulus points_per_cycle $points]
        set path [bench::deck $deck [file join $dir $name.sp] $parameters]
        if {![catch {bench::ngspice $path {{^Error: measure .*}}} log]} { break }
        # The message stays off the output, which signoff reads for ngspice's complaints.
        puts stderr "prescaler: $name broke at $points points a cycle, see [file rootname $path].log"
        set log {}
    }
    if {$log eq {}} { return broken }
    set edges [lmap index {0 1 2 3 4 5 6 7 8} {bench::value $log edge$index}]
    if {{} in $edges} { return fail }
    if {[llength [measure::wrong_periods $edges [expr {1e-9 / $ghz}] $modulus]]} { return fail }
    return pass
}

proc fmax {modulus} {
    global lowest highest resolution
    set verdict [run $lowest $modulus]
    if {$verdict eq "broken"} { bench::fail "divide-by-$modulus: the run at $lowest GHz broke twice" }
    if {$verdict eq "fail"} { bench::fail "divide-by-$modulus fails already at $lowest GHz, the bracket's bottom" }
    set pass $lowest
    set failing $highest
    set top_run 0
    for {set count 0} {$count < 40 && $failing - $pass > $resolution + 1e-9} {incr count} {
        set ghz [expr {round(($pass + $failing) / 2.0 / $resolution) * $resolution}]
        set verdict [run $ghz $modulus]
        if {$verdict eq "broken"} { bench::fail "divide-by-$modulus: the run at $ghz GHz broke twice" }
        if {$verdict eq "pass"} { set pass $ghz } else { set failing $ghz }
    }
    if {$failing == $highest} {
        set verdict [run $highest $modulus]
        if {$verdict eq "broken"} { bench::fail "divide-by-$modulus: the run at $highest GHz broke twice" }
        if {$verdict eq "pass"} {
            puts stderr "prescaler: divide-by-$modulus still divides at the bracket's top, $highest GHz"
            set pass $highest
        }
    }
    return $pass
}

set div4 [fmax 4]
set div5 [fmax 5]
bench::figure fmax_div4_ghz %.2f $div4
bench::figure fmax_div5_ghz %.2f $div5
bench::figure bench_cpu_s %.1f [bench::cpu]
