# Tests for the margins and readers of scripts/wireloads.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts wireloads.tcl]
set cases [file join $here cases]

proc case {name} {
    crossings::slurp [file join $::cases $name]
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set limits [case wireloads_limits.toml]
set rows [wireloads::rows $limits]
set corners [wireloads::corners $limits]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] wireloads_test[pid]]

# an osc run folder as signoff leaves it, one point a temperature
proc lay {run corner cwire logs} {
    foreach {temp log} $logs {
        set point [expr {$cwire eq "" ? "${corner}_temp_$temp" : "${corner}_cwire_${cwire}_temp_$temp"}]
        spill [file join $::scratch $run spec osc $point command.log] [case $log]
    }
}

set osc {title "Ring oscillator" bench osc corners ss temps {0 105} figures {f_min_ghz f_max_ghz}
         0.15 ci 0.30 osc-%s-0.30}
set slow {title "Whole loop" bench loop corners ss temps {} figures {lock_ppm spe_ps settle_ns power_mw}
          0.15 slow 0.30 slow}
proc sources {args} {
    dict merge [dict create runs $::scratch ci [file join $::scratch ci] slow [file join $::cases wireloads_slow] \
        slow_file ""] $args
}

test margin-1.1 {under a max limit the margin is positive} -body {
    wireloads::number [wireloads::margin 30.313 max 40]
} -result 9.687

test margin-1.2 {over a max limit the margin is negative} -body {
    wireloads::margin 41.25 max 40
} -result -1.25

test margin-1.3 {over a min limit the margin is positive} -body {
    wireloads::number [wireloads::margin 9.48 min 8]
} -result 1.48

test margin-1.4 {under a min limit the margin is negative} -body {
    wireloads::margin 7.75 min 8
} -result -0.25

test margin-1.5 {a count at its limit of zero has no margin left} -body {
    list [wireloads::margin 0 max 0] [wireloads::margin 2 max 0]
} -result {0.0 -2.0}

test margin-2.1 {a garbled value} -body {
    wireloads::margin 9.48.02 min 8
} -returnCodes error -match glob -result {*not a number}

test margin-2.2 {an unknown limit kind} -body {
    wireloads::margin 1 least 8
} -returnCodes error -result {limit kind 'least' is neither min nor max}

test rows-1.1 {both kinds of limit and the corners a row is stated at} -body {
    list [dict get $rows range_low kind] [dict get $rows range_high kind] [dict get $rows power corners] \
        [dict get $rows lock_corners corners]
} -result {max min tt {}}

test rows-1.2 {a row stated at every corner wins over one stated at tt} -body {
    list [wireloads::row $rows loop.lock_ppm ss] [wireloads::row $rows loop.power_mw ss] \
        [wireloads::row $rows loop.settle_ns ss]
} -result {lock_corners power {}}

test rows-2.1 {a row with no limit} -body {
    wireloads::rows "\[\[spec\]\]\nname = \"bare\"\nfigure = \"osc.f_min_ghz\"\nunit = \"GHz\"\n"
} -returnCodes error -result {row bare has neither min nor max}

test corners-1.1 {temperature and wire load of each corner} -body {
    set corners
} -result {tt {temp 25 cwire 0.15e-15} ss {temp 105 cwire 0.15e-15}}

test number-1.1 {figures keep their integer zeros} -body {
    lmap value {100 86.834 -0.0 0.98730} {wireloads::number $value}
} -result {100 86.83 0 0.9873}

test point-1.1 {a point folder's corner and conditions} -body {
    wireloads::point ss_cwire_3e-16_temp_105
} -result {corner ss cwire 3e-16 temp 105}

test gather-1.1 {each load from its own folder, both temperatures} -setup {
    lay ci ss "" {0 wireloads_osc.log 105 wireloads_osc.log}
    lay osc-ss-0.30 ss 3e-16 {0 wireloads_osc.log 105 wireloads_osc.log}
} -body {
    set low [wireloads::gather $osc 0.15 [sources] $corners]
    set high [wireloads::gather $osc 0.30 [sources] $corners]
    list [dict keys $low] [dict get $low {ss 105} label] [dict get $high {ss 0} label] \
        [dict get $high {ss 0} figures f_max_ghz]
} -cleanup {
    file delete -force $scratch
} -result {{{ss 0} {ss 105}} {CI ss_temp_105} {osc-ss-0.30 ss_cwire_3e-16_temp_0} 9.4802}

test gather-2.1 {a missing figure fails} -setup {
    lay osc-ss-0.30 ss 3e-16 {0 wireloads_osc.log 105 wireloads_osc_missing.log}
} -body {
    wireloads::gather $osc 0.30 [sources] $corners
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*ss_cwire_3e-16_temp_105/command.log has no figure f_max_ghz}

test gather-2.2 {a garbled line fails} -setup {
    lay osc-ss-0.30 ss 3e-16 {0 wireloads_osc_garbled.log 105 wireloads_osc.log}
} -body {
    wireloads::gather $osc 0.30 [sources] $corners
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*temp_0/command.log: figure f_max_ghz reads '9.48.02'}

test gather-2.3 {a run left at the single load is not taken for the doubled one} -setup {
    lay osc-ss-0.30 ss 1.5e-16 {0 wireloads_osc.log 105 wireloads_osc.log}
} -body {
    wireloads::gather $osc 0.30 [sources] $corners
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*ss_cwire_1.5e-16_temp_0 is at cwire 1.5e-16, not 0.3e-15}

test gather-2.4 {a temperature with no point fails} -setup {
    lay osc-ss-0.30 ss 3e-16 {0 wireloads_osc.log}
} -body {
    wireloads::gather $osc 0.30 [sources] $corners
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {0 points at ss 105 degC in *, not 1}

test slow-1.1 {the whole loop's short case: margins at both loads and the rows missed at 0.30 fF} -body {
    set low [wireloads::gather $slow 0.15 [sources] $corners]
    set high [wireloads::gather $slow 0.30 [sources] $corners]
    lassign [wireloads::markdown $slow $low $high $rows $corners] text missed
    list [lsearch -all -inline [split $text \n] {| spe_ps *}] $missed
} -result {{{| spe_ps | ss | 105 | ≤ 40 ps (static_phase_error) | 36.500 | 41.250 | 3.5 | -1.25 | -4.75 | slow-loop cwire-0.15 ss, slow-loop cwire-0.30 ss_cwire_3e-16 |}} {{loop.lock_ppm at ss 105 °C: 120.5 against ≤ 100 ppm} {loop.spe_ps at ss 105 °C: 41.25 against ≤ 40 ps}}}

test slow-1.2 {a figure with no row has no margin, and a row stated at tt says so} -body {
    set low [wireloads::gather $slow 0.15 [sources] $corners]
    set high [wireloads::gather $slow 0.30 [sources] $corners]
    lassign [wireloads::markdown $slow $low $high $rows $corners] text
    lmap line [split $text \n] {
        if {[regexp {^\| (settle_ns|power_mw) } $line]} { lmap cell [lrange [split $line |] 4 9] {string trim $cell} } else continue
    }
} -result {{{no row} 224.00 236.00 – – –} {{≤ 12 mW (power, stated at tt)} 0.3900 0.4100 11.61 11.59 -0.02}}

test slow-2.1 {a named slow-loop folder without its figures fails} -body {
    wireloads::gather $slow 0.15 [sources slow [file join $scratch nowhere]] $corners
} -returnCodes error -match glob -result {no folder */nowhere/cwire-0.15/spec/loop}

test slow-2.2 {a named figures file that is missing fails} -body {
    wireloads::gather $slow 0.30 [sources slow_file figures.log] $corners
} -returnCodes error -match glob -result {no */wireloads_slow/cwire-0.30/figures.log}

test slow-2.3 {a garbled slow-loop figure fails} -setup {
    spill [file join $scratch slow cwire-0.15 spec loop ss command.log] "lock_ppm = 14.2\nspe_ps = nan\n"
} -body {
    wireloads::gather $slow 0.15 [sources slow [file join $scratch slow]] $corners
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*command.log: figure spe_ps reads 'nan'}

test top-1.1 {a search that never failed is shown as its top} -setup {
    spill [file join $scratch low spec prescaler ss_cwire_1.5e-16_temp_105 command.log] [case wireloads_prescaler.log]
    spill [file join $scratch ci spec prescaler ss_cwire_3e-16_temp_105 command.log] [case wireloads_prescaler.log]
} -body {
    set table {title "Prescaler" bench prescaler corners ss temps 105 figures {fmax_div4_ghz fmax_div5_ghz}
        bounds {fmax_div4_ghz fail_div4_ghz fmax_div5_ghz fail_div5_ghz} 0.15 low 0.30 ci}
    set low [wireloads::gather $table 0.15 [sources] $corners]
    set high [wireloads::gather $table 0.30 [sources] $corners]
    lassign [wireloads::markdown $table $low $high $rows $corners] text
    lmap line [split $text \n] { if {[string match {| fmax*} $line]} { string trim [lindex [split $line |] 5] } else continue }
} -cleanup {
    file delete -force $scratch
} -result {16.35 {17.20 (search top)}}

test top-1.2 {a margin from the top of a search is a bound, and so is its move} -body {
    list [wireloads::bounds min 1 0] [wireloads::bounds min 0 1] [wireloads::bounds min 1 1] [wireloads::bounds min 0 0]
} -result {{≥ {} ≤} {{} ≥ ≥} {≥ ≥ ?} {{} {} {}}}

test doc-1.1 {a doc without the markers is not written} -setup {
    spill [file join $scratch doc.md] "# Doubled wire loads\n"
} -body {
    wireloads::update_doc [file join $scratch doc.md] {tables "table\n"}
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*doc.md has no generated tables block}

lassign [dict get $wireloads::markers header] header_begin header_end
lassign [dict get $wireloads::markers tables] tables_begin tables_end
test doc-1.2 {each block goes between its markers and the text around them stays} -setup {
    spill [file join $scratch doc.md] \
        "# Title\n$header_begin\nold\n$header_end\n\nText.\n\n$tables_begin\nold\n$tables_end\n\nAfter.\n"
} -body {
    wireloads::update_doc [file join $scratch doc.md] {header "From here.\n" tables "new\n\nlines\n"}
    crossings::slurp [file join $scratch doc.md]
} -cleanup {
    file delete -force $scratch
} -result "# Title\n$header_begin\nFrom here.\n$header_end\n\nText.\n\n$tables_begin\nnew\n\nlines\n$tables_end\n\nAfter.\n"

test doc-1.3 {a block whose end marker is missing is not written} -setup {
    spill [file join $scratch doc.md] "# Title\n$tables_begin\nold\n"
} -body {
    wireloads::update_doc [file join $scratch doc.md] {tables "new\n"}
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*doc.md has no generated tables block}

test command-1.1 {the doubled load and the run's own folder} -body {
    wireloads::command loop-ss-0.30
} -result {signoff sim signoff/pucrel.toml loop --corner ss --at cwire=0.3e-15 -j 1 --out build/wire-loads/loop-ss-0.30}

test command-1.2 {the prescaler's own run is at the single load} -body {
    lsearch -inline [wireloads::command prescaler-ss-0.15] cwire=*
} -result {cwire=0.15e-15}

cleanupTests
