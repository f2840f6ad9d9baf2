# rail: the whole divider at N = 32 and the output stage's divider at every ratio, driven at the highest frequency a
# band usable for 8 GHz reaches with vctrl at vdd

source [file join [pwd] scripts oscsim.tcl]
source [file join [pwd] scripts periods.tcl]

set settings [bench::start rail]
set dir [dict get $settings dir]
set vdd [dict get $settings vdd]
set ftarget 8.0
set ring_deck [file join [pwd] benches rail_ring.sp]

# ring runs
# Every run has the same plateaus: long enough for 5.5 GHz and fine enough for 50 points a cycle at
# 12 GHz. A band slower than that at a window edge leaves its plateau short, which is enough to know it
# is below the target there, and no usable band's rail point reaches 12 GHz (the tuning ratio from vlo
# to vdd is under 1.4 at every corner).
set longest_period 185e-12
set step 1.667e-12
lassign [window::edges $vdd] vlo vhi
set controls [list $vlo $vhi $vdd]

# band -> frequencies in GHz at vlo, vhi and vdd, "short" where a plateau held too few edges
set table [dict create]
proc ring {band} {
    global dir ring_deck controls table longest_period step vdd
    if {[dict exists $table $band]} { return [dict get $table $band] }
    set parameters [dict create band $band periods $oscsim::periods step [format %.4e $step]]
    foreach volt $controls index {1 2 3} {
        dict set parameters v$index [format %.5f $volt]
        dict set parameters period$index [format %.4e $longest_period]
    }
    if {[catch {
        set path [bench::deck $ring_deck [file join $dir ring_band$band.sp] $parameters]
        set log [bench::ngspice $path {{^Error: measure .*}}]
        set points [oscsim::results $log 3 $vdd]
    } message]} {
        bench::fail "band $band: $message"
    }
    set frequencies [lmap point $points {expr {$point eq "short" ? "short" : [lindex $point 0]}}]
    puts stderr "rail: band $band at vlo, vhi and vdd: $frequencies GHz"
    dict set table $band $frequencies
    return $frequencies
}

# At or below the target at vlo; a short plateau there is far below it
proc slow_enough {band} {
    global ftarget
    set low [lindex [ring $band] 0]
    expr {$low eq "short" || $low <= $ftarget}
}

# the fastest usable band
# The ring's frequency rises with the band at every vctrl, so the usable bands (vlo point at or below
# the target, vhi point at or above it) end at the highest band that is slow enough at vlo, and that
# band's rail point is the highest of them all.
if {[catch {periods::last_true slow_enough 0 31} band]} { bench::fail $band }
if {$band eq {}} { bench::fail "every band is above $ftarget GHz at vlo = [format %.4f $vlo] V" }
lassign [ring $band] low high rail
if {$high eq "short" || $high < $ftarget} {
    bench::fail "no band holds $ftarget GHz inside the window: band $band reaches $high GHz at vhi, band [expr {$band + 1}] starts above it"
}
if {$rail eq "short"} { bench::fail "band $band gave too few edges at vctrl = vdd" }
dict for {other frequencies} $table {
    lassign $frequencies other_low other_high other_rail
    if {"short" ni $frequencies && $other_low <= $ftarget && $other_high >= $ftarget && $other_rail > $rail} {
        bench::fail "band $other reaches $other_rail GHz at vdd, above band $band's $rail: the bands are not monotonic"
    }
}

# the whole divider and the output stage's divider at the rail frequency
# Seven whole output periods, and every prescaler period judged. The stage's divider steps through its five
# ratios on the way (starts in input periods); each segment is judged after four input periods of its
# synchroniser and three periods of the old ratio (a doubling holds the output over one rising edge), and
# must hold two whole periods.
set counted 7
set ghz [format %.4f $rail]
set period [expr {1e-9 / $rail}]
set segments {}
set stage_starts {}
foreach start {0 20 36 62 110} settle {8 7 10 16 28} ratio {1 2 4 8 16} step {0 1 2 3 4} {
    lappend segments [list [expr {$start * $period}] $settle $ratio]
    if {$step} { dict set stage_starts stage$step [format %.5e [expr {$start * $period}]] }
}
if {[catch {
    set wave [periods::simulate $dir divider_rail [dict merge [dict create n 32 fin ${ghz}g periods $counted lead 12 stage 1] $stage_starts]]
    set trains [periods::trains $wave $vdd]
    set verdict [periods::judge $trains 32 $counted $vdd]
    if {![dict exists $wave v(divided)]} { error "the run wrote no v(divided)" }
    set divided [measure::crossings [dict get $wave time] [dict get $wave v(divided)] [expr {$vdd / 2.0}] rise]
    set stage [periods::stage [dict get $trains clk] $divided $segments 2]
} message]} {
    bench::fail "N = 32 at $ghz GHz: $message"
}
set output [dict get $verdict divider]
set prescaler [dict get $verdict prescaler]
set errors [expr {[dict get $output wrong] + [dict get $prescaler wrong4] + [dict get $prescaler wrong5]}]
if {$errors} {
    puts stderr "rail: at $ghz GHz the output counts {[dict get $output counts]}, [dict get $output missing] missing,\
        and the prescaler {[dict get $prescaler periods]}"
}
set stage_errors [dict get $stage wrong]
foreach segment [dict get $stage segments] {
    if {[dict get $segment wrong]} {
        puts stderr "rail: the output stage dividing by [dict get $segment ratio] at $ghz GHz counts {[dict get $segment counts]},\
            [dict get $segment missing] missing"
    }
}

bench::figure errors %d $errors
bench::figure stage_errors %d $stage_errors
bench::figure f_rail_ghz %.4f $rail
bench::figure band %d $band
bench::figure bench_cpu_s %.1f [bench::cpu]
