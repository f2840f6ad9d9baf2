# osc: every band of the ring over the lock window, the buffer loaded as in the loop

set root [pwd]
source [file join $root scripts oscsim.tcl]

proc fail {message} {
    puts stderr "osc: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set started [clock milliseconds]
set ftarget 8.0

# The window is taken at the comparators' nominal thresholds, 0.25 and 0.75 vdd, because their
# offset is not known yet. vctrl = vdd is run too, for the prescaler's highest input frequency.
set fractions [concat $oscsim::window 1.0]
set bands {}
for {set band 0} {$band < 32} {incr band} { lappend bands $band }
if {[catch {oscsim::sweep [file join $dir osc] $bands $fractions} table]} { fail $table }
set count [llength $oscsim::window]
set volts [lmap fraction $oscsim::window {expr {$fraction * $vdd}}]

# range and overlap
set spans [dict map {band frequencies} $table {oscsim::span $frequencies}]
set f_min [tcl::mathfunc::min {*}[lmap span [dict values $spans] {lindex $span 0}]]
set f_max [tcl::mathfunc::max {*}[lmap span [dict values $spans] {lindex $span 1}]]
set overlaps [dict create]
for {set band 0} {$band < 31} {incr band} {
    if {[catch {oscsim::overlap [dict get $spans $band] [dict get $spans [expr {$band + 1}]]} share]} {
        fail "bands $band and [expr {$band + 1}]: $share"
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
if {$f_rail eq ""} { fail "no band holds $ftarget GHz inside the window" }

# band, vctrl, Kvco and power at the target
if {[catch {oscsim::preset [file join $dir osc] $ftarget $table} preset]} { fail $preset }
set power_mw [dict get $oscsim::last power_mw]

# per-band table
set middle [expr {($count - 1) / 2}]
set handle [open [file join $dir osc_bands.csv] w]
puts $handle [join [concat band [lmap fraction $fractions {format f_%s_ghz $fraction}] \
    kvco_ghz_per_v kvco_min_ghz_per_v kvco_max_ghz_per_v reach_down_pct reach_up_pct \
    need_down_pct need_up_pct overlap_next_pct power_mid_mw] ,]
dict for {band frequencies} $table {
    set inside [lrange $frequencies 0 [expr {$count - 1}]]
    set slopes [lmap v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] \
        f0 [lrange $inside 0 end-1] f1 [lrange $inside 1 end] {expr {($f1 - $f0) / ($v1 - $v0)}}]
    set mid [lindex $inside $middle]
    set kvco [expr {([lindex $inside $middle+1] - [lindex $inside $middle-1]) / ([lindex $volts $middle+1] - [lindex $volts $middle-1])}]
    set down [expr {100.0 * ($mid - [lindex $inside 0]) / $mid}]
    set up [expr {100.0 * ([lindex $inside end] - $mid) / $mid}]

    # reach needed: half a step to the neighbour plus the search's 1/128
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
    lappend row [format %.3f $kvco] [format %.3f [tcl::mathfunc::min {*}$slopes]] \
        [format %.3f [tcl::mathfunc::max {*}$slopes]] [format %.2f $down] [format %.2f $up] \
        $need_down $need_up $overlap [format %.4f [lindex [dict get $oscsim::power $band] $middle]]
    puts $handle [join $row ,]
}
close $handle

# operating point at the target, for the loop's designers
set handle [open [file join $dir osc_summary.txt] w]
puts $handle [format "target %.3f GHz: band %d, vctrl %.4f V (%.3f vdd), Kvco %.3f GHz/V, ring and obuf %.4f mW" \
    $ftarget [dict get $preset band] [dict get $preset vctrl] [expr {[dict get $preset vctrl] / $vdd}] \
    [dict get $preset kvco] $power_mw]
puts $handle [format "bench time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
close $handle

puts [format "f_min_ghz = %.4f" $f_min]
puts [format "f_max_ghz = %.4f" $f_max]
puts [format "overlap_min_pct = %.2f" $overlap_min]
puts [format "f_n32_rail_ghz = %.4f" $f_rail]
puts [format "kvco_8g_ghz_per_v = %.4f" [dict get $preset kvco]]
puts [format "power_ring_mw = %.4f" $power_mw]
