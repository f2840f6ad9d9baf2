# rail: the whole divider at N = 32 driven at the highest frequency a band usable for 8 GHz reaches with vctrl at vdd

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

# the whole divider at the rail frequency
# Two whole output periods, and every prescaler period judged.
set counted 2
set ghz [format %.4f $rail]
if {[catch {
    set wave [periods::simulate $dir divider_rail [dict create n 32 fin ${ghz}g periods $counted lead 12]]
    set verdict [periods::judge [periods::trains $wave $vdd] 32 $counted $vdd]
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

bench::figure errors %d $errors
bench::figure f_rail_ghz %.4f $rail
bench::figure band %d $band
bench::figure bench_cpu_s %.1f [bench::cpu]
