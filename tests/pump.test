# Tests for the measurements of benches/pump.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches pump.tcl]
set cases [file join $here cases]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# header, cells and a run folder for the deck tests
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pump_test[pid]]
file mkdir $scratch
set ::env(SIGNOFF_HEADER) [spill [file join $scratch header.spice] "* test header\n.param vdd=1\n"]
set ::env(SIGNOFF_NETLIST) [spill [file join $scratch cells.spice] \
    ".subckt refbuf in out vdd vss\nNin_p mid in vdd vdd pmos_rvt l=20n nfin=1\n.ends refbuf\n"]

test bits-1.1 {code 37 is 100101, icp5 the MSB} -body {
    set bits [pump::bits 37]
    lmap bit {5 4 3 2 1 0} { dict get $bits icp$bit }
} -result {1 0 0 1 0 1}

test bits-2.1 {code 64 does not fit six bits} -body {
    pump::bits 64
} -returnCodes error -result {pump code '64' is not 1 to 63}

test bits-2.2 {code zero leaves the pump off} -body {
    pump::bits 0
} -returnCodes error -result {pump code '0' is not 1 to 63}

test phase_ps-1.1 {charge into the filter is converted with the down current} -body {
    format %.6f [pump::phase_ps 0.5e-15 50e-6 25e-6]
} -result 20.000000

test phase_ps-1.2 {charge out of the filter is converted with the up current, sign kept} -body {
    format %.6f [pump::phase_ps -0.5e-15 50e-6 25e-6]
} -result -10.000000

test phase_ps-2.1 {garbled charge} -body {
    pump::phase_ps nan 50e-6 50e-6
} -returnCodes error -match glob -result {phase_ps needs numbers*}

test phase_ps-2.2 {no down current} -body {
    pump::phase_ps 1e-15 50e-6 0
} -returnCodes error -match glob -result {phase_ps needs positive pump currents*}

test mismatch_pct-1.1 {51 against 49 uA is +4 %, and swapped -4 %} -body {
    list [format %.3f [pump::mismatch_pct 51e-6 49e-6]] [format %.3f [pump::mismatch_pct 49e-6 51e-6]]
} -result {4.000 -4.000}

test mismatch_pct-2.1 {a down current read with the wrong sign} -body {
    pump::mismatch_pct 50e-6 -50e-6
} -returnCodes error -match glob -result {up 50e-6 A and down -50e-6 A must both be positive}

test mismatch_pct-2.2 {garbled current} -body {
    pump::mismatch_pct 50e-6 x
} -returnCodes error -match glob -result {mismatch_pct needs numbers*}

test worst_abs-1.1 {unequal values in both orders, sign kept} -body {
    list [pump::worst_abs {3 -5}] [pump::worst_abs {-5 3}] [pump::worst_abs {-3 5}]
} -result {-5 -5 5}

test worst_abs-2.1 {empty list} -body {
    pump::worst_abs {}
} -returnCodes error -result {worst_abs of an empty list}

test worst_abs-2.2 {word in the list} -body {
    pump::worst_abs {1 x}
} -returnCodes error -match glob -result {worst_abs: 'x' is not a number}

test worst-1.1 {the largest magnitude over seeds and points, in both orders} -body {
    set rows {{1101 lo_in 10 12.5} {1107 hi_out 10 -26.9} {1102 lo_out 10 20.1}}
    list [pump::worst $rows] [pump::worst [lreverse $rows]]
} -result {{1107 hi_out 10 -26.9} {1107 hi_out 10 -26.9}}

test worst-1.2 {a positive worst after a negative one} -body {
    list [pump::worst {{1101 hi_in 10 -3.0} {1101 lo_out 10 4.0}}] [pump::worst {{1101 lo_out 10 4.0} {1101 hi_in 10 -3.0}}]
} -result {{1101 lo_out 10 4.0} {1101 lo_out 10 4.0}}

test worst-1.3 {of equal magnitudes the first is kept} -body {
    pump::worst {{1103 lo_in 10 -7.0} {1104 hi_in 10 7.0}}
} -result {1103 lo_in 10 -7.0}

test worst-2.1 {no rows} -body {
    pump::worst {}
} -returnCodes error -result {worst of no rows}

test worst-2.2 {a row without a number} -body {
    pump::worst {{1101 lo_in 10 4.0} {1102 lo_in 10 nan}}
} -returnCodes error -match glob -result {worst: row '1102 lo_in 10 nan' ends in no number}

test points-1.1 {thresholds moved 20 mV in and out at 0.7 V} -body {
    lmap {point fraction} [pump::points 0.7] { list $point [format %.4f $fraction] }
} -result {{lo_in 0.2786} {lo_out 0.2214} {hi_in 0.7214} {hi_out 0.7786}}

test table-1.1 {smallest and largest code of a known table} -body {
    pump::table_range [file join $cases pump_table_good.sv]
} -result {7 58}

test table-2.3 {no table file} -body {
    pump::table_range [file join $cases pump_table_none.sv]
} -returnCodes error -match glob -result {pump table * cannot be read}

test zero_crossing-1.1 {charge 0.4 fC at zero offset and -0.1 fC at 10 ps cross at 8 ps, in both orders} -body {
    list [format %.4f [expr {[pump::zero_crossing 0 0.4e-15 10e-12 -0.1e-15] * 1e12}]] \
        [format %.4f [expr {[pump::zero_crossing 10e-12 -0.1e-15 0 0.4e-15] * 1e12}]]
} -result {8.0000 8.0000}

test zero_crossing-2.1 {equal charges give no slope} -body {
    pump::zero_crossing 0 1e-16 5e-12 1e-16
} -returnCodes error -result {charges 1e-16 and 1e-16 C at two offsets give no slope}

test largest-1.1 {the two largest magnitudes, largest first, in both orders} -body {
    set rows {{1101 lo_in 10 12.5} {1107 hi_out 10 -26.9} {1102 lo_out 10 20.1} {1103 hi_in 10 -3.0}}
    list [pump::largest $rows 2] [pump::largest [lreverse $rows] 2]
} -result {{{1107 hi_out 10 -26.9} {1102 lo_out 10 20.1}} {{1107 hi_out 10 -26.9} {1102 lo_out 10 20.1}}}

test largest-1.2 {fewer rows than asked for} -body {
    pump::largest {{1101 lo_in 10 -1.0}} 3
} -result {{1101 lo_in 10 -1.0}}

test largest-2.1 {a row without a number} -body {
    pump::largest {{1101 lo_in 10 x}} 1
} -returnCodes error -result {largest: row '1101 lo_in 10 x' ends in no number}

test cycle-1.1 {phase of the last cycle and its change from the one before} -body {
    lmap value [pump::cycle [slurp [file join $cases pump_charge.log]] lo 50e-6 40e-6] { format %.4f $value }
} -result {6.1725 0.0212}

test cycle-2.1 {cycles 2.5 ps apart have not settled} -body {
    pump::cycle [slurp [file join $cases pump_unsettled.log]] lo 50e-6 40e-6
} -returnCodes error -match glob -result {lo has not settled: 8.672 ps, then 6.172 ps}

test cycle-2.2 {failed measure} -body {
    pump::cycle [slurp [file join $cases pump_nocharge.log]] lo 50e-6 50e-6
} -returnCodes error -result {the log has no number for 'qnet'}

test currents-1.1 {up and down at each point, in that order} -body {
    pump::currents [slurp [file join $cases pump_dc.log]] {20 lo_out}
} -result {20 {4.735000e-05 4.700000e-05} lo_out {4.612000e-05 4.498000e-05}}

test currents-2.1 {a point the log does not hold} -body {
    pump::currents [slurp [file join $cases pump_dc.log]] {20 hi_out}
} -returnCodes error -result {the log has no number for 'iup_hi_out'}

test solution-1.1 {node voltages of the initial solution, without device nodes and branches} -body {
    set nodes [pump::solution [slurp [file join $cases pump_solution.log]]]
    list [dict size $nodes] [dict get $nodes xcpump.nx] [dict get $nodes out] [dict get $nodes vdd] \
        [dict exists $nodes pa_00] [dict exists $nodes vout#branch]
} -result {113 0.151285 0.15498 0.7 0 0}

test solution-2.1 {a value that is no number} -body {
    pump::solution [slurp [file join $cases pump_solution_garbled.log]]
} -returnCodes error -result {initial solution line not read: xcpump.nx                             -nan}

test solution-2.2 {a log without the solution} -body {
    pump::solution [slurp [file join $cases pump_charge.log]]
} -returnCodes error -result {the log has no initial transient solution}

test dc_nodes-1.1 {bias and pump nodes kept, the pump's copied to the down pump, the rest dropped} -body {
    set nodes [pump::dc_nodes {ref 0.7 up 0 xbias.pg 0.31 nbias 0.29 xcpump.nx 0.15 xpfd.rq 0.7 out 0.16}]
    lsort -stride 2 $nodes
} -result {nbias 0.29 out 0.16 out_dn 0.16 xbias.pg 0.31 xcpump.nx 0.15 xdn.nx 0.15}

test dc_nodes-2.1 {no output node} -body {
    pump::dc_nodes {xcpump.nx 0.15}
} -returnCodes error -result {no out node among the nodes}

test nodeset-1.1 {ten nodes a line} -body {
    set nodes {}
    for {set index 1} {$index <= 12} {incr index} { lappend nodes n$index 0.$index }
    set lines [pump::nodeset $nodes]
    list [llength $lines] [lindex $lines 1]
} -result {2 {.nodeset v(n11)=0.11 v(n12)=0.12}}

test insert-1.1 {lines go in just before .end} -body {
    set deck [spill [file join $scratch insert.sp] "* deck\nV1 a 0 1\n.end\n"]
    pump::insert $deck {{.nodeset v(a)=1}}
    slurp $deck
} -result "* deck\nV1 a 0 1\n.nodeset v(a)=1\n.end\n"

test insert-2.1 {a deck without .end} -body {
    pump::insert [spill [file join $scratch noend.sp] "* deck\nV1 a 0 1\n"] {{.nodeset v(a)=1}}
} -returnCodes error -match glob -result {*noend.sp has no .end line}

test op_warnings-1.1 {singular matrix inside a completed gmin stepping passes} -body {
    pump::op_warnings [slurp [file join $cases pump_gmin.log]]
} -result {}

test op_warnings-2.1 {singular matrix after the operating point} -body {
    pump::op_warnings [slurp [file join $cases pump_singular.log]]
} -returnCodes error -match glob -result {ngspice reported 'Warning: singular matrix:  check node xcpump.nx' outside*}

test op_warnings-2.2 {gmin stepping that never completes} -body {
    pump::op_warnings [slurp [file join $cases pump_gmin_open.log]]
} -returnCodes error -result {the log ends inside a stepping that did not complete}

test seeded_deck-1.1 {seeded cells replace signoff's, the feedback side takes refbuf_fb} -body {
    set copy [spill [file join $scratch seeded.sp] "* seeded cells\n"]
    set deck [pump::seeded_deck [file join $here .. benches pump.sp] [file join $scratch run.sp] \
        [dict create fraction 0.3 icp0 1] $copy]
    set text [slurp $deck]
    list [regexp -line "^\\.include [file normalize $copy]$" $text] \
        [regexp -line "^\\.include [file normalize $::env(SIGNOFF_NETLIST)]$" $text] \
        [regexp -line {^Xfbbuf fb_c fb vdrive 0 refbuf_fb$} $text] \
        [regexp -line {^Xrefbuf ref_c ref vdd 0 refbuf$} $text] \
        [regexp -line {^\.param fraction=0\.3$} $text]
} -result {1 0 1 1 1}

test seeded_deck-1.2 {the current deck, which has no reference buffer, takes the seeded cells} -body {
    set copy [spill [file join $scratch seeded.sp] "* seeded cells\n"]
    set deck [pump::seeded_deck [file join $here .. benches pump_dc.sp] [file join $scratch run3.sp] \
        [dict create icp0 1] $copy]
    regexp -line "^\\.include [file normalize $copy]$" [slurp $deck]
} -result 1

test seeded_deck-2.1 {a deck with a reference buffer but no feedback buffer} -body {
    set source [spill [file join $scratch nofb.sp] \
        "* no feedback buffer\n.include header.sp\n.include cells.sp\nXrefbuf ref_c ref vdd 0 refbuf\n"]
    pump::seeded_deck $source [file join $scratch run2.sp] {} [file join $scratch seeded.sp]
} -returnCodes error -match glob -result {*has no Xfbbuf line on refbuf}

# A stand-in ngspice on PATH that counts its runs. It prints the charge log when the deck passes every
# grep test (a pattern, or ! and a pattern that must not match), else the given log with the status.
proc fake_ngspice {tests failure {status 1}} {
    set folder [file join $::scratch fake]
    file mkdir $folder
    set count [file join $::scratch runs]
    spill $count ""
    set conditions {true}
    foreach test $tests {
        if {[string index $test 0] eq "!"} {
            lappend conditions "! grep -q '[string range $test 1 end]' \"\$2\""
        } else {
            lappend conditions "grep -q '$test' \"\$2\""
        }
    }
    spill [file join $folder ngspice] [join [list "#!/bin/sh" \
        "echo run >> '$count'" \
        "if [join $conditions { && }]; then cat '[file join $::cases pump_charge.log]'; exit 0; fi" \
        "cat '[file join $::cases $failure]'" "exit $status"] \n]
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

proc runs {} {
    llength [split [string trim [slurp [file join $::scratch runs]]] \n]
}

proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) "$folder:$saved"
    set failed [catch {uplevel 1 $script} result options]
    set ::env(PATH) $saved
    return -options $options $result
}

set charge_deck [file join $here .. benches pump.sp]
set current_deck [file join $here .. benches pump_dc.sp]
set probe {{.nodeset v(probe)=1}}

test simulate-1.1 {an operating point that fails from the first start converges from the second} -body {
    with_path [fake_ngspice {{^.param pctl_start=0.45$}} pump_opfail.log] {
        set log [pump::simulate $charge_deck [file join $scratch sim.sp] {fraction 0.3}]
    }
    list [bench::required $log qnet] [runs]
} -result {2.46899e-16 2}

test simulate-1.2 {the nodeset's operating point converges, one run} -body {
    with_path [fake_ngspice {{^.nodeset v(probe)=1$}} pump_opfail.log] {
        set log [pump::simulate $charge_deck [file join $scratch sim.sp] {fraction 0.3} {} $probe]
    }
    list [bench::required $log qnet] [runs]
} -result {2.46899e-16 1}

test simulate-1.3 {the nodeset's operating point fails, the plain deck converges} -body {
    with_path [fake_ngspice {{^.param pctl_start=0.55$} {!^.nodeset v(probe)}} pump_opfail.log] {
        set log [pump::simulate $charge_deck [file join $scratch sim.sp] {fraction 0.3} {} $probe]
    }
    list [bench::required $log qnet] [runs]
} -result {2.46899e-16 2}

test simulate-2.1 {every start fails} -body {
    with_path [fake_ngspice {{^.param pctl_start=0.99$}} pump_opfail.log] {
        catch {pump::simulate $charge_deck [file join $scratch sim.sp] {fraction 0.3} {} $probe} message
    }
    list [string match {ngspice failed on *} $message] [runs]
} -result {1 4}

test simulate-2.2 {a failure that is not the operating point is not tried again} -body {
    with_path [fake_ngspice {{^.param pctl_start=0.99$}} pump_singular.log] {
        catch {pump::simulate $charge_deck [file join $scratch sim.sp] {fraction 0.3} {} $probe} message
    }
    list [string match {ngspice failed on *} $message] [runs]
} -result {1 1}

test sweep-1.1 {the nodeset's operating point fails, the plain deck converges} -body {
    with_path [fake_ngspice {{!^.nodeset v(probe)}} pump_opfail.log] {
        set log [pump::sweep $current_deck [file join $scratch dc.sp] {icp0 1} {} $probe]
    }
    list [bench::required $log qnet] [runs]
} -result {2.46899e-16 2}

test sweep-2.1 {a failure that is not the operating point is not tried again} -body {
    with_path [fake_ngspice {{!^.nodeset v(probe)}} pump_singular.log] {
        catch {pump::sweep $current_deck [file join $scratch dc.sp] {icp0 1} {} $probe} message
    }
    list [string match {ngspice failed on *} $message] [runs]
} -result {1 1}

test settle-1.1 {two cycles apart, the run is repeated with three} -body {
    with_path [fake_ngspice {{^.param cycles=3$}} pump_unsettled.log 0] {
        set result [pump::settle $charge_deck [file join $scratch settle.sp] {fraction 0.3} {} {} 50e-6 40e-6]
    }
    list [format %.4f [lindex $result 0]] [lindex $result 2] [runs] [file exists [file join $scratch settle_3.sp]]
} -result {6.1725 3 2 1}

test settle-2.1 {a run that never settles fails after the last count} -body {
    with_path [fake_ngspice {{^.param cycles=9$}} pump_unsettled.log 0] {
        catch {pump::settle $charge_deck [file join $scratch settle.sp] {fraction 0.3} {} {} 50e-6 40e-6} message
    }
    list $message [runs]
} -result {{settle_4 has not settled: 8.672 ps, then 6.172 ps} 3}

test settle-2.2 {a missing measure is not tried with more cycles} -body {
    with_path [fake_ngspice {{^.param cycles=9$}} pump_nocharge.log 0] {
        catch {pump::settle $charge_deck [file join $scratch settle.sp] {fraction 0.3} {} {} 50e-6 40e-6} message
    }
    list $message [runs]
} -result {{the log has no number for 'qnet'} 1}

test search-1.1 {zero charge at the first estimate ends the search after one run} -body {
    with_path [fake_ngspice {{^.param offset=0$}} pump_zero.log 0] {
        set result [pump::search $charge_deck [file join $scratch row.sp] {fraction 0.3} {} {} 50e-6 40e-6 \
            2.46899e-16 6.1725]
    }
    list [format %.3f [lindex $result 0]] [lindex $result 1] [runs] \
        [regexp -line {^\.param offset=-6\.1725e-12$} [slurp [file join $scratch row_search1.sp]]]
} -result {6.176 1 1 1}

test search-2.1 {a charge that does not move with the offset fails the search} -body {
    with_path [fake_ngspice {} pump_zero.log 0] {
        catch {pump::search $charge_deck [file join $scratch row.sp] {fraction 0.3} {} {} 50e-6 40e-6 \
            2.46899e-16 6.1725} message
    }
    set message
} -result {charges 2.46899e-16 and 2.46899e-16 C at two offsets give no slope}

test op_failed-1.1 {failed and good operating points} -body {
    list [pump::op_failed [file join $cases pump_opfail.log]] [pump::op_failed [file join $cases pump_charge.log]] \
        [pump::op_failed [file join $cases no_such.log]]
} -result {1 0 0}

test spread_pct-1.1 {33 and 31 uA against 30 uA is +6.667 %, 27 and 29 uA -6.667 %} -body {
    list [format %.3f [pump::spread_pct 33e-6 31e-6 30e-6]] [format %.3f [pump::spread_pct 27e-6 29e-6 30e-6]]
} -result {6.667 -6.667}

test spread_pct-2.1 {garbled current} -body {
    pump::spread_pct 31e-6 x 30e-6
} -returnCodes error -match glob -result {spread_pct needs numbers*}

test spread_pct-2.2 {a down current read with the wrong sign} -body {
    pump::spread_pct 31e-6 -31e-6 30e-6
} -returnCodes error -match glob -result {spread_pct needs positive currents*}

test hot-1.1 {only the fast corner below 105 C gets the hot pass} -body {
    list [pump::hot ff 0] [pump::hot ff 105] [pump::hot tt 25] [pump::hot ss 105] [pump::hot ss 0]
} -result {1 0 0 0 0}

test hot-2.1 {a temperature that is no number} -body {
    pump::hot ff cold
} -returnCodes error -result {temperature 'cold' is not a number}

test hot_name-1.1 {the hot mark goes before a unit, or at the end} -body {
    list [pump::hot_name spe_mismatch_ps] [pump::hot_name icp_seed_min_pct] [pump::hot_name qnet_ps_lo_in] \
        [pump::hot_name cycles_max]
} -result {spe_mismatch_hot_ps icp_seed_min_hot_pct qnet_ps_lo_in_hot cycles_max_hot}

test header_at-1.1 {the .temp line is replaced, the rest kept} -body {
    pump::header_at "* ff\n.include models.pm\n.temp 0\n.param vdd=0.735\n" 105
} -result "* ff\n.include models.pm\n.temp 105\n.param vdd=0.735\n"

test header_at-2.1 {a header without .temp} -body {
    pump::header_at "* ff\n.param vdd=0.735\n" 105
} -returnCodes error -result {the header holds 0 .temp lines, not one}

test header_at-2.2 {a header with two .temp lines} -body {
    pump::header_at ".temp 0\n.temp 25\n" 105
} -returnCodes error -result {the header holds 2 .temp lines, not one}

test header_at-2.3 {a temperature that is no number} -body {
    pump::header_at ".temp 0\n" hot
} -returnCodes error -result {temperature 'hot' is not a number}

test header_copy-1.1 {a copy over the header it reads from keeps its text} -body {
    set saved $::env(SIGNOFF_HEADER)
    set ::env(SIGNOFF_HEADER) [spill [file join $scratch header_105C.spice] "* ff\n.temp 105\n"]
    set copy [pump::header_copy $scratch 105]
    set ::env(SIGNOFF_HEADER) $saved
    list [file tail $copy] [slurp $copy]
} -result [list header_105C.spice "* ff\n.temp 105\n"]

test header_copy-1.2 {a copy at another temperature} -body {
    set saved $::env(SIGNOFF_HEADER)
    set ::env(SIGNOFF_HEADER) [spill [file join $scratch header_ff.spice] "* ff\n.temp 0\n"]
    set copy [pump::header_copy $scratch 105]
    set ::env(SIGNOFF_HEADER) $saved
    slurp $copy
} -result "* ff\n.temp 105\n"

test temperature-1.1 {the header's temperature} -body {
    pump::temperature "* ss\n.temp 105\n.param vdd=0.665\n"
} -result 105

test temperature-2.1 {no temperature line} -body {
    pump::temperature "* ss\n.param vdd=0.665\n"
} -returnCodes error -result {the header holds no single numeric .temp line}

test temperature-2.2 {a garbled temperature} -body {
    pump::temperature ".temp hot\n"
} -returnCodes error -result {the header holds no single numeric .temp line}

test started-1.1 {the later of the two currents sets the time: up at 40 ns, down at 30 ns} -body {
    pump::started [slurp [file join $cases pump_start.log]] 31.6e-6 31.5e-6
} -result 40

test started-1.2 {the same with up and down swapped} -body {
    pump::started [slurp [file join $cases pump_start_swapped.log]] 31.6e-6 31.5e-6
} -result 40

test started-1.3 {a ring out of the band at 25 ns restarts the count: down settles at 30 ns, not 20} -body {
    pump::started [slurp [file join $cases pump_start_ring.log]] 31.6e-6 31.5e-6
} -result 30

test started-2.1 {a start that ends at half the operating point's current is stuck} -body {
    pump::started [slurp [file join $cases pump_start.log]] 63.2e-6 31.5e-6
} -returnCodes error -match glob -result {start-up ends with up current 31.600 uA, 63.200 uA at the operating point}

test started-2.2 {a current still outside the band at the last sample} -body {
    pump::started [slurp [file join $cases pump_start_slow.log]] 31.6e-6 31.5e-6
} -returnCodes error -result {start-up: the up current is still outside its final value at 80 ns}

test started-2.3 {a missing sample} -body {
    pump::started [slurp [file join $cases pump_start_garbled.log]] 31.6e-6 31.5e-6
} -returnCodes error -result {the log has no number for 'iup_30'}

file delete -force $scratch
cleanupTests
