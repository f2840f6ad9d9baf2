# osc: every band of the ring over the vwin window and at the rail, the buffer loaded as in the loop

source [file join [pwd] scripts oscsim.tcl]

set settings [bench::start osc]
set dir [dict get $settings dir]
set vdd [dict get $settings vdd]
set ftarget 8.0

# sweep
set bands {}
for {set band 0} {$band < 32} {incr band} { lappend bands $band }
if {[catch {oscsim::sweep [file join $dir osc] $bands} table]} { bench::fail $table }
set volts [oscsim::window $vdd]
set count [llength $volts]

# range and overlap
set spans [dict map {band frequencies} $table {oscsim::span $frequencies}]
set f_min [tcl::mathfunc::min {*}[lmap span [dict values $spans] {lindex $span 0}]]
set f_max [tcl::mathfunc::max {*}[lmap span [dict values $spans] {lindex $span 1}]]
set overlaps [dict create]
for {set band 0} {$band < 31} {incr band} {
    if {[catch {oscsim::overlap [dict get $spans $band] [dict get $spans [expr {$band + 1}]]} share]} {
        bench::fail "bands $band and [expr {$band + 1}]: $share"
    }
    dict set overlaps $band $share
}
set overlap_min [tcl::mathfunc::min {*}[dict values $overlaps]]

# highest frequency at vctrl = vdd of the bands whose window holds the target
set f_rail ""
dict for {band frequencies} $table {
    lassign [dict get $spans $band] low high
    if {$low <= $ftarget && $high >= $ftarget} {
        set rail [lindex $frequencies end]
        if {$f_rail eq "" || $rail > $f_rail} { set f_rail $rail }
    }
}
if {$f_rail eq ""} { bench::fail "no band holds $ftarget GHz inside the window" }

# band, vctrl, Kvco and power at the target, from the same table
if {[catch {oscsim::preset [file join $dir osc] $ftarget $table} preset]} { bench::fail $preset }
set power_mw [dict get $oscsim::last power_mw]
if {$power_mw eq ""} { bench::fail "no supply power at the preset" }

# per-band table
# Kvco at vmid is the slope across the middle point; reach is how far each side of vmid the band tunes,
# need is half a step to the neighbour plus the band search's 1/128.
set middle [expr {($count - 1) / 2}]
set handle [open [file join $dir osc_bands.csv] w]
# Columns are named by the control voltage as a fraction of vdd.
puts $handle [join [concat band [lmap volt [concat $volts $vdd] {format f_%.4f_ghz [expr {$volt / $vdd}]}] \
    [lmap volt $volts {format kvco_%.4f_ghz_per_v [expr {$volt / $vdd}]}] \
    reach_down_pct reach_up_pct need_down_pct need_up_pct overlap_next_pct power_mid_mw] ,]
dict for {band frequencies} $table {
    set inside [lrange $frequencies 0 [expr {$count - 1}]]
    set slopes {}
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {max(0, $index - 1)}]
        set right [expr {min($count - 1, $index + 1)}]
        lappend slopes [expr {([lindex $inside $right] - [lindex $inside $left]) / ([lindex $volts $right] - [lindex $volts $left])}]
    }
    set mid [lindex $inside $middle]
    set down [expr {100.0 * ($mid - [lindex $inside 0]) / $mid}]
    set up [expr {100.0 * ([lindex $inside end] - $mid) / $mid}]
    set need_down ""
    set need_up ""
    if {$band > 0} {
        set below [lindex [dict get $table [expr {$band - 1}]] $middle]
        set need_down [format %.2f [expr {50.0 * ($mid - $below) / $mid + 100.0 / 128}]]
    }
    if {$band < 31} {
        set above [lindex [dict get $table [expr {$band + 1}]] $middle]
        set need_up [format %.2f [expr {50.0 * ($above - $mid) / $mid + 100.0 / 128}]]
    }
    set overlap [expr {$band < 31 ? [format %.1f [dict get $overlaps $band]] : ""}]
    set row [list $band]
    foreach frequency $frequencies { lappend row [format %.4f $frequency] }
    foreach slope $slopes { lappend row [format %.3f $slope] }
    lappend row [format %.2f $down] [format %.2f $up] $need_down $need_up $overlap \
        [format %.4f [lindex [dict get $oscsim::power $band] $middle]]
    puts $handle [join $row ,]
}
close $handle

# operating point at the target, for the loop's designers
set handle [open [file join $dir osc_summary.txt] w]
puts $handle [format "window %.4f to %.4f V, offset allowance %.3f V" [lindex $volts 0] [lindex $volts end] \
    $window::offset_allowance]
puts $handle [format "target %.3f GHz: band %d, vctrl %.4f V (%.3f vdd), Kvco %.3f GHz/V, ring and obuf %.4f mW" \
    $ftarget [dict get $preset band] [dict get $preset vctrl] [expr {[dict get $preset vctrl] / $vdd}] \
    [dict get $preset kvco] $power_mw]
close $handle

bench::figure f_min_ghz %.4f $f_min
bench::figure f_max_ghz %.4f $f_max
bench::figure overlap_min_pct %.2f $overlap_min
bench::figure f_n32_rail_ghz %.4f $f_rail
bench::figure kvco_8g_ghz_per_v %.4f [dict get $preset kvco]
bench::figure power_ring_mw %.4f $power_mw
bench::figure bench_cpu_s %.1f [bench::cpu]
