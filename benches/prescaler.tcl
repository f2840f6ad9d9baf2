# prescaler: highest input frequency at which the whole divider divides exactly, with presc45 in each modulus

source [file join [pwd] scripts bench.tcl]
source [file join [pwd] scripts periods.tcl]

set settings [bench::start prescaler]
set dir [dict get $settings dir]
set vdd [dict get $settings vdd]

# search in GHz
# N = 32 keeps the prescaler at 4, N = 31 (P = 7, S = 3) asks for 5 three times an output period. From
# the row's own limit the search climbs by a quarter until a run fails, then halves the bracket twice.
set start 8.8
set ratio 1.25
set climbs 3
set halvings 2
set resolution 0.05

# one whole output period a run
# The first output edge comes later in input periods as the frequency rises (8.3 at 13.75 GHz, 7.3 at
# most at the channels' own frequencies), so the lead is longer than the divider bench's.
set counted 1
set lead 12

# One run of the whole divider, kept for both searches
set runs [dict create]
proc run {n ghz} {
    global dir vdd runs counted lead
    if {[dict exists $runs $n,$ghz]} { return [dict get $runs $n,$ghz] }
    set name [format "n%d_%06.3fghz" $n $ghz]
    if {[catch {
        set wave [periods::simulate $dir $name [dict create n $n fin ${ghz}g periods $counted lead $lead]]
        set verdict [periods::judge [periods::trains $wave $vdd] $n $counted $vdd]
    } message]} {
        bench::fail "N = $n at $ghz GHz: $message"
    }
    set prescaler [dict get $verdict prescaler]
    set output [dict get $verdict divider]
    puts stderr [format "prescaler: N = %d at %s GHz: output {%s}, %d missing; by 4 %d of %d wrong, by 5 %d of %d wrong" \
        $n $ghz [dict get $output counts] [dict get $output missing] [dict get $prescaler wrong4] \
        [dict get $prescaler judged4] [dict get $prescaler wrong5] [dict get $prescaler judged5]]
    dict set runs $n,$ghz $verdict
    return $verdict
}

# divide-by-4: every period by 4 at N = 32 and every output period 32, and the periods by 4 at N = 31
# where that run exists
proc by4 {ghz} {
    global runs
    if {[dict exists $runs 31,$ghz] && [dict get $runs 31,$ghz prescaler wrong4]} { return fail }
    set verdict [run 32 $ghz]
    if {[dict get $verdict prescaler wrong4] || [dict get $verdict prescaler wrong5]
            || [dict get $verdict divider wrong]} {
        return fail
    }
    return pass
}

# divide-by-5: every period by 5 at N = 31 and every output period 31
# A wrong output period fails this modulus even when a period by 4 caused it, since the swallow path
# is what N = 31 adds.
proc by5 {ghz} {
    set verdict [run 31 $ghz]
    if {![dict get $verdict prescaler judged5] || [dict get $verdict prescaler wrong5]
            || [dict get $verdict divider wrong]} {
        return fail
    }
    return pass
}

set div5 [periods::search by5 $start $ratio $climbs $halvings $resolution]
set div4 [periods::search by4 $start $ratio $climbs $halvings $resolution]

# Periods by 4 that failed at N = 31 at a frequency the divide-by-4 search never ran also bound it.
set verdicts4 [dict get $div4 verdicts]
dict for {key verdict} $runs {
    lassign [split $key ,] n ghz
    if {$n == 31 && [dict get $verdict prescaler wrong4]} { dict set verdicts4 $ghz fail }
}
lassign [periods::bracket $verdicts4] pass4 fail4
lassign [periods::bracket [dict get $div5 verdicts]] pass5 fail5

# A modulus that fails at every frequency tried gets 0, below any limit, with the lowest failure.
foreach modulus {4 5} {
    set pass [set pass$modulus]
    set fail [set fail$modulus]
    if {$fail eq {}} {
        puts stderr "prescaler: divide-by-$modulus still divides at the search's top, $pass GHz"
    }
    if {$pass eq {}} {
        puts stderr "prescaler: divide-by-$modulus fails at every frequency tried, down to $fail GHz"
        set pass 0
    }
    bench::figure fmax_div${modulus}_ghz %.2f $pass
    if {$fail ne {}} { bench::figure fail_div${modulus}_ghz %.2f $fail }
}
bench::figure runs %d [dict size $runs]
bench::figure bench_cpu_s %.1f [bench::cpu]
