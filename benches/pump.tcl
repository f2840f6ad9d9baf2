# pump: static phase error of the PFD and pump at the pump table's smallest code, up/down current match,
# the pump current under threshold draws and the bias's start from en
#
# The static phase error is the feedback delay at which a cycle's net charge is zero, signed positive
# when the loop must lead with the feedback (net charge into the filter at zero offset). It is first
# estimated as that charge over the current of the pulse that cancels it, and the rows with the largest
# estimates are then searched. Mismatch is delvtrand on every device of refbuf, pfd, cpump and bias,
# Gaussian with sigma 15 mV on a minimum device (one fin, 20 nm), scaled by 1/sqrt(nfin x L/20 nm), over
# ten fixed seeds; the feedback side's refbuf gets draws of its own.

foreach script {bench window mismatch pumptable} {
    source [file join [file dirname [file normalize [info script]]] .. scripts $script.tcl]
}

namespace eval pump {
    variable benches [file dirname [file normalize [info script]]]

    # The chip holds this one table at every corner. The bench cannot tell which bands a corner locks
    # in, so it takes the table's smallest code (the smallest any corner can select) for the phase
    # error and its largest for the up/down match.
    variable table [file join $benches .. rtl pump_table.sv]

    # points of the current runs (hundredths of vdd) over which up and down must match
    variable match_points {20 30 40 50 60 70 80}

    variable seeds {1101 1102 1103 1104 1105 1106 1107 1108 1109 1110}
    variable mismatch_cells {refbuf pfd cpump bias}

    # The last two cycles of a run may differ by this much phase before it counts as unsettled. The
    # time steps alone move a cycle's charge by up to 4 aC, 0.16 ps at the smallest current.
    variable settled_ps 0.5

    # Cycles a charge run is tried with, in turn, until its last two agree. The first cycle after the
    # operating point can differ from the rest by 0.6 ps (ss), the second and third agree.
    variable cycle_counts {2 3 4}

    # starts of the up-source gate (fractions of vdd) tried in turn when an operating point fails
    variable pctl_starts {0.55 0.45 0.65}

    # The charge is not linear in the offset at every draw (at ff one draw's charge jumps by 0.5 fC
    # between 2 ps of feedback lead and zero offset), so the rows with the largest first estimates are
    # searched for the offset of zero charge: secant steps until a step is under search_ps, at most
    # search_steps runs a row.
    variable search_rows 3
    variable search_ps 0.5
    variable search_steps 4

    # No corner runs the fast models hot, so the fast corner repeats every measurement at 105 C.
    variable hot_processes {ff}
    variable hot_temp 105

    # A start from en must end within start_tolerance of the operating point's currents. It has
    # settled at the first sample (ns after en, as bias_start.sp names them) from which both currents
    # stay within start_band of their final values.
    variable start_tolerance 0.01
    variable start_band 0.02
    variable start_samples {5 10 15 20 25 30 40 50 60 80}
}

# code bits as deck parameters, icp5 the MSB
proc pump::bits {code} {
    if {![string is integer -strict $code] || $code < 1 || $code > 63} { error "pump code '$code' is not 1 to 63" }
    set parameters [dict create]
    foreach bit {5 4 3 2 1 0} { dict set parameters icp$bit [expr {($code >> $bit) & 1}] }
    return $parameters
}

# Smallest and largest code of the table file
proc pump::table_range {path} {
    if {![file readable $path]} { error "pump table $path cannot be read" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set codes [table_codes $text]
    list [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]
}

# The four window points as fractions of vdd. Each threshold moved inward by the comparator offset
# allowance is where the bands are judged; moved outward by it is where the loop may still sit before
# a comparator with that offset acts.
proc pump::points {vdd} {
    set allowance $window::offset_allowance
    set low [expr {$window::low_fraction * $vdd}]
    set high [expr {$window::high_fraction * $vdd}]
    dict create \
        lo_in [expr {($low + $allowance) / $vdd}] lo_out [expr {($low - $allowance) / $vdd}] \
        hi_in [expr {($high - $allowance) / $vdd}] hi_out [expr {($high + $allowance) / $vdd}]
}

# First estimate of the static phase error in ps from a cycle's net charge at zero offset. The loop
# cancels charge into the filter with a longer down pulse and charge out of it with a longer up pulse,
# so the current of that direction converts it.
proc pump::phase_ps {charge up down} {
    foreach value [list $charge $up $down] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "phase_ps needs numbers, got '$charge', '$up' and '$down'"
        }
    }
    if {$up <= 0 || $down <= 0} { error "phase_ps needs positive pump currents, got $up and $down" }
    set current [expr {$charge > 0 ? $down : $up}]
    return [expr {$charge / $current * 1e12}]
}

# up minus down current in % of their mean
proc pump::mismatch_pct {up down} {
    if {![string is double -strict $up] || ![string is double -strict $down]} {
        error "mismatch_pct needs numbers, got '$up' and '$down'"
    }
    if {$up <= 0 || $down <= 0} { error "up $up A and down $down A must both be positive" }
    return [expr {200.0 * ($up - $down) / ($up + $down)}]
}

# A draw's pump current (mean of up and down) against the nominal one, in %
proc pump::spread_pct {up down nominal} {
    foreach value [list $up $down $nominal] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "spread_pct needs numbers, got '$up', '$down' and '$nominal'"
        }
    }
    if {$up <= 0 || $down <= 0 || $nominal <= 0} { error "spread_pct needs positive currents, got $up, $down and $nominal" }
    expr {100.0 * (($up + $down) / 2.0 / $nominal - 1.0)}
}

# value of largest magnitude, sign kept
proc pump::worst_abs {values} {
    if {[llength $values] == 0} { error "worst_abs of an empty list" }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value]} { error "worst_abs: '$value' is not a number" }
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# The row whose last element is largest in magnitude; of equal ones the first is kept
proc pump::worst {rows} {
    if {[llength $rows] == 0} { error "worst of no rows" }
    set found {}
    foreach row $rows {
        set value [lindex $row end]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "worst: row '$row' ends in no number"
        }
        if {$found eq {} || abs($value) > abs([lindex $found end])} { set found $row }
    }
    return $found
}

# The count rows whose last element is largest in magnitude, largest first; of equal ones the first
proc pump::largest {rows count} {
    set keyed {}
    foreach row $rows {
        set value [lindex $row end]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "largest: row '$row' ends in no number"
        }
        lappend keyed [list [expr {abs($value)}] $row]
    }
    lrange [lmap pair [lsort -real -decreasing -index 0 $keyed] { lindex $pair 1 }] 0 [expr {$count - 1}]
}

# Phase error of a charge run's last cycle and its change from the cycle before, both in ps.
# A run whose cycles differ by more than settled_ps has not settled and fails.
proc pump::cycle {log name up down} {
    variable settled_ps
    set last [bench::required $log qnet]
    set before [bench::required $log qprev]
    set phase [phase_ps $last $up $down]
    set change [expr {abs($phase - [phase_ps $before $up $down])}]
    if {$change > $settled_ps} {
        return -code error -errorcode {PUMP UNSETTLED} \
            "$name has not settled: [format %.3f [phase_ps $before $up $down]] ps, then [format %.3f $phase] ps"
    }
    list $phase $change
}

# A charge run with as many cycles as it takes, in turn, for its last two to agree. Returns the phase
# error, its change over the last cycle, the cycles run and the log.
proc pump::settle {source path parameters cells lines up down} {
    variable cycle_counts
    foreach cycles $cycle_counts {
        set run $path
        if {$cycles != [lindex $cycle_counts 0]} { set run [file rootname $path]_$cycles[file extension $path] }
        set name [file rootname [file tail $run]]
        set log [simulate $source $run [dict merge $parameters [dict create cycles $cycles]] $cells $lines]
        if {![catch {cycle $log $name $up $down} result options]} { return [list {*}$result $cycles $log] }
        if {[dict get $options -errorcode] ne {PUMP UNSETTLED}} { return -options $options $result }
    }
    error $result
}

# Offset at which the line through two (offset, charge) points crosses zero charge
proc pump::zero_crossing {offset_a charge_a offset_b charge_b} {
    if {$charge_a == $charge_b} { error "charges $charge_a and $charge_b C at two offsets give no slope" }
    expr {$offset_b - $charge_b * ($offset_b - $offset_a) / ($charge_b - $charge_a)}
}

# Static offset search on one row: secant steps from the charge at zero offset and the first estimate
# (ps) until a step is under search_ps. Returns the static phase error in ps (the sign of the estimate,
# so minus the feedback delay) and the runs it took; a search that does not converge fails.
proc pump::search {source path parameters cells lines up down charge estimate} {
    variable search_ps
    variable search_steps
    set previous 0.0
    set previous_charge $charge
    set offset [expr {-$estimate * 1e-12}]
    for {set step 1} {$step <= $search_steps} {incr step} {
        set run [file rootname $path]_search$step[file extension $path]
        set log [lindex [settle $source $run [dict merge $parameters [dict create offset [format %.5g $offset]]] \
            $cells $lines $up $down] 3]
        set charge [bench::required $log qnet]
        set next [zero_crossing $previous $previous_charge $offset $charge]
        if {abs($next - $offset) * 1e12 <= $search_ps} { return [list [expr {-$next * 1e12}] $step] }
        set previous $offset
        set previous_charge $charge
        set offset $next
    }
    error "static offset search of [file tail [file rootname $path]] did not converge in $search_steps runs:\
        last step [format %.3f [expr {abs($next - $previous) * 1e12}]] ps"
}

# up and down current at each point of a current run's log, as a dict point -> {up down}
proc pump::currents {log points} {
    set result [dict create]
    foreach point $points {
        dict set result $point [list [bench::required $log iup_$point] [bench::required $log idn_$point]]
    }
    return $result
}

# Node voltages of a charge run's initial transient solution, as a dict. Internal device nodes (#) and
# the nodes that .meas adds for its expressions (pa_N) are left out.
proc pump::solution {log} {
    set start [string first "Initial Transient Solution" $log]
    if {$start < 0} { error "the log has no initial transient solution" }
    set nodes [dict create]
    set inside 0
    foreach line [lrange [split [string range $log $start end] \n] 1 end] {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp {^Node\s+Voltage$} $line]} { set inside 1 }
            continue
        }
        if {[regexp {^-+(\s+-+)?$} $line]} { continue }
        if {$line eq ""} { break }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> name value]
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "initial solution line not read: $line"
        }
        if {[string first # $name] < 0 && ![regexp {^pa_\d+$} $name]} { dict set nodes $name $value }
    }
    if {![dict size $nodes]} { error "the log's initial solution holds no node" }
    return $nodes
}

# The charge run's nodes that the current deck shares: the bias, and the pump on out for both of its
# pumps (Xcpump holds up on, Xdn down)
proc pump::dc_nodes {nodes} {
    set result [dict create]
    dict for {name value} $nodes {
        if {[regexp {^(xbias\.\w+|nbias|pbias|vmid|vlo|vhi|out)$} $name]} { dict set result $name $value }
        if {[regexp {^xcpump\.(\w+)$} $name -> inner]} {
            dict set result $name $value
            dict set result xdn.$inner $value
        }
    }
    if {![dict exists $result out]} { error "no out node among the nodes" }
    dict set result out_dn [dict get $result out]
    return $result
}

# .nodeset lines, ten nodes a line
proc pump::nodeset {nodes} {
    set lines {}
    set line {}
    dict for {name value} $nodes {
        lappend line "v($name)=$value"
        if {[llength $line] == 10} {
            lappend lines ".nodeset [join $line]"
            set line {}
        }
    }
    if {[llength $line]} { lappend lines ".nodeset [join $line]" }
    return $lines
}

# Lines put into a run deck just before its .end
proc pump::insert {path lines} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set deck [split [string trimright $text \n] \n]
    set end [lsearch -regexp -nocase $deck {^\s*\.end\s*$}]
    if {$end < 0} { error "$path has no .end line" }
    set handle [open $path w]
    puts $handle [join [linsert $deck $end {*}$lines] \n]
    close $handle
    return $path
}

# A run deck from a plain deck (on seeded cells when cells is given, with extra lines before .end),
# run, with its log returned. Singular-matrix warnings are accepted only inside a gmin or source
# stepping that completes: the operating point meets them on the PFD's dynamic nodes on its way and
# then converges.
proc pump::run {source path parameters cells lines} {
    if {$cells eq {}} {
        set deck [bench::deck $source $path $parameters]
    } else {
        set deck [seeded_deck $source $path $parameters $cells]
    }
    if {[llength $lines]} { insert $deck $lines }
    set log [bench::ngspice $deck {{^Warning: singular matrix:.*$}}]
    op_warnings $log
    return $log
}

# A charge run. The nodeset (a nominal run's solution, at the same point or the one before) is tried
# first, because from it the operating point converges in a few iterations where gmin stepping takes
# hundreds. An operating point that fails is tried again without it, from each start of the up-source
# gate in turn; any other failure ends the run.
proc pump::simulate {source path parameters {cells {}} {lines {}}} {
    variable pctl_starts
    set attempts {}
    if {[llength $lines]} { lappend attempts [list [lindex $pctl_starts 0] $lines] }
    foreach start $pctl_starts { lappend attempts [list $start {}] }
    foreach attempt $attempts {
        lassign $attempt start extra
        set settings [dict merge $parameters [dict create pctl_start $start]]
        if {![catch {run $source $path $settings $cells $extra} log]} { return $log }
        set failure $log
        if {![op_failed [file rootname $path].log]} { break }
    }
    error $failure
}

# A current run, first from the nodeset and, if its operating point fails, without it
proc pump::sweep {source path parameters cells lines} {
    if {[llength $lines] && ![catch {run $source $path $parameters $cells $lines} log]} { return $log }
    if {[llength $lines] && ![op_failed [file rootname $path].log]} { error $log }
    run $source $path $parameters $cells {}
}

# whether a run's log shows that its operating point failed
proc pump::op_failed {path} {
    if {![file exists $path]} { return 0 }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regexp {operating point could not be simulated} $text
}

proc pump::op_warnings {log} {
    set inside 0
    foreach line [split $log \n] {
        if {[regexp -nocase {^Note: Starting .*stepping} $line]} { set inside 1 }
        if {[regexp -nocase {stepping completed} $line]} { set inside 0 }
        if {[regexp {^Warning: singular matrix} $line] && !$inside} {
            error "ngspice reported '$line' outside a completed stepping"
        }
    }
    if {$inside} { error "the log ends inside a stepping that did not complete" }
}

# A run deck from a plain deck on a copy of the cells with threshold draws. In a deck with a reference
# buffer the feedback buffer is switched to refbuf_fb, the copy of refbuf with draws of its own.
proc pump::seeded_deck {source path parameters cells} {
    bench::deck $source $path $parameters
    set handle [open $path]
    set text [read $handle]
    close $handle
    set netlist ".include [file normalize $::env(SIGNOFF_NETLIST)]"
    set included 0
    set switched 0
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] eq $netlist} {
            set line ".include [file normalize $cells]"
            incr included
        }
        if {[regsub {^(Xfbbuf\s.*\s)refbuf\s*$} $line {\1refbuf_fb} line]} { incr switched }
        lappend lines $line
    }
    if {!$included} { error "$path does not include $::env(SIGNOFF_NETLIST)" }
    if {!$switched && [regexp -line {^Xrefbuf\s} $text]} { error "$source has no Xfbbuf line on refbuf" }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# The header's text with its temperature replaced
proc pump::header_at {text temp} {
    if {![string is double -strict $temp]} { error "temperature '$temp' is not a number" }
    set count [regsub -all -line {^\.temp[ \t]+\S+[ \t]*$} $text ".temp $temp" text]
    if {$count != 1} { error "the header holds $count .temp lines, not one" }
    return $text
}

# A copy of signoff's header at another temperature, in the given folder
proc pump::header_copy {dir temp} {
    set text [header_at [bench::read_text $::env(SIGNOFF_HEADER)] $temp]
    set path [file join $dir header_${temp}C.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Settling time of a start-up run in ns: the first sample after which the up and the down current
# both stay within start_band of their final values. A final current away from the operating point's,
# or a last sample still outside the band, is a stuck or slow start and fails.
proc pump::started {log up down} {
    variable start_tolerance
    variable start_band
    variable start_samples
    set settled 0
    foreach {direction reference} [list up $up dn $down] {
        set final [bench::required $log i${direction}_end]
        if {abs($final / $reference - 1.0) > $start_tolerance} {
            error "start-up ends with $direction current [format %.3f [expr {$final * 1e6}]] uA,\
                [format %.3f [expr {$reference * 1e6}]] uA at the operating point"
        }
        set inside {}
        foreach time $start_samples {
            set value [bench::required $log i${direction}_$time]
            if {abs($value / $final - 1.0) > $start_band} { set inside {} } elseif {$inside eq {}} { set inside $time }
        }
        if {$inside eq {}} {
            error "start-up: the $direction current is still outside its final value at [lindex $start_samples end] ns"
        }
        set settled [expr {max($settled, $inside)}]
    }
    return $settled
}

# Start-up from en at one temperature: the operating point's currents at mid-rail, then the run from
# the dead state. Returns the settling time in ns.
proc pump::startup {dir code temp} {
    variable benches
    set saved $::env(SIGNOFF_HEADER)
    set ::env(SIGNOFF_HEADER) [header_copy $dir $temp]
    try {
        set log [sweep [file join $benches pump_dc.sp] [file join $dir start_dc_${temp}C.sp] [bits $code] {} {}]
        lassign [dict get [currents $log 50] 50] up down
        set log [run [file join $benches bias_start.sp] [file join $dir start_${temp}C.sp] [bits $code] {} {}]
        set settled [started $log $up $down]
    } finally {
        set ::env(SIGNOFF_HEADER) $saved
    }
    return $settled
}

# Every measurement of the bench in one run folder, at the header's temperature. Returns the figures
# as a list of {name format value}, the worst seeded row as {seed point code phase vctrl}, and the
# rows of points.txt and seeds.txt.
proc pump::measure {dir vdd} {
    variable benches
    variable table
    variable seeds
    variable mismatch_cells
    variable match_points
    variable search_rows
    set charge_deck [file join $benches pump.sp]
    set current_deck [file join $benches pump_dc.sp]
    file mkdir $dir

    lassign [table_range $table] smallest largest
    set points [points $vdd]
    set edges [dict keys $points]
    set point_parameters [dict map {point fraction} $points { format %.4f $fraction }]

    # up and down currents at the smallest and largest code
    foreach code [list $smallest $largest] {
        set log [sweep $current_deck [file join $dir dc_$code.sp] [dict merge [bits $code] $point_parameters] {} {}]
        set current($code) [currents $log [concat $match_points $edges]]
    }
    lassign [dict get $current($smallest) 50] up down
    set nominal [expr {($up + $down) / 2.0}]

    # Nominal charge at each window point and the middle, low to high. Each run starts from the
    # solution of the one before, and the window points' solutions start the seeded runs.
    set offsets {}
    set changes {}
    set runs {}
    set cycles_run {}
    set previous {}
    foreach point {lo_out lo_in 50 hi_in hi_out} {
        set fraction [expr {$point eq "50" ? 0.5 : [dict get $points $point]}]
        lassign [settle $charge_deck [file join $dir charge_$point.sp] \
            [dict merge [bits $smallest] [dict create fraction [format %.4f $fraction]]] {} $previous \
            {*}[dict get $current($smallest) $point]] phase($point) change cycles log
        lappend changes $change
        lappend cycles_run $cycles
        lappend runs [list nominal $point $fraction $smallest $phase($point) $change $cycles]
        lappend offsets [bench::required $log dump_offset]
        set solution($point) [solution $log]
        set previous [nodeset $solution($point)]
        if {$point eq "50"} { set middle $log }
    }
    set dc_start [nodeset [dc_nodes $solution(lo_out)]]

    # threshold draws at the four window points, each converted with its own draw's currents
    set cells [bench::read_text $::env(SIGNOFF_NETLIST)]
    set estimates {}
    set seed_matches {}
    set spreads {}
    set seed_rows {}
    foreach seed $seeds {
        set text [mismatch::draw $cells $seed $mismatch_cells]
        append text \n [mismatch::apply [mismatch::copy $cells refbuf refbuf_fb] refbuf_fb]
        set copy [file join $dir cells_seed$seed.sp]
        set handle [open $copy w]
        puts $handle $text
        close $handle
        set seeded [currents [sweep $current_deck [file join $dir dc_seed$seed.sp] \
            [dict merge [bits $smallest] $point_parameters] $copy $dc_start] [concat 50 $edges]]
        lassign [dict get $seeded 50] seed_up seed_down
        set spread [spread_pct $seed_up $seed_down $nominal]
        lappend spreads $spread
        lappend seed_rows [list $seed $seed_up $seed_down $spread]
        foreach point $edges {
            lassign [dict get $seeded $point] up down
            set parameters [dict merge [bits $smallest] [dict create fraction [dict get $point_parameters $point]]]
            lassign [settle $charge_deck [file join $dir seed${seed}_$point.sp] $parameters \
                $copy [nodeset $solution($point)] $up $down] phase_seed change cycles log
            lappend changes $change
            lappend cycles_run $cycles
            lappend runs [list $seed $point [dict get $points $point] $smallest $phase_seed $change $cycles]
            lappend estimates [list $seed $point $smallest $phase_seed]
            set screen($seed,$point) [list $parameters $copy $up $down [bench::required $log qnet]]
            lappend seed_matches [mismatch_pct $up $down]
        }
    }

    # offset search on the rows with the largest estimates; the others keep their estimate
    set spe {}
    set searched {}
    set candidates [largest $estimates $search_rows]
    foreach estimate $estimates {
        lassign $estimate seed point code value
        if {$estimate in $candidates} {
            lassign $screen($seed,$point) parameters copy up down charge
            lassign [search $charge_deck [file join $dir seed${seed}_$point.sp] $parameters $copy \
                [nodeset $solution($point)] $up $down $charge $value] found steps
            lappend searched [list $seed $point $code $value $found $steps]
            lappend spe [list $seed $point $code $found]
        } else {
            lappend spe $estimate
        }
    }
    lassign [worst $spe] worst_seed worst_point worst_code worst_phase

    # up/down match over 0.2 to 0.8 vdd at both codes
    set matches {}
    foreach code [list $smallest $largest] {
        foreach point $match_points {
            lappend matches [mismatch_pct {*}[dict get $current($code) $point]]
        }
    }

    # start-up from en at this temperature
    set temp [temperature [bench::read_text $::env(SIGNOFF_HEADER)]]
    set start [startup $dir $smallest $temp]

    set figures {}
    lappend figures [list code_min %d $smallest] [list code_max %d $largest] [list qnet_ps_mid %.3f $phase(50)]
    foreach point $edges { lappend figures [list qnet_ps_$point %.3f $phase($point)] }
    lappend figures [list spe_edge_ps %.3f [expr {abs([worst_abs [lmap point $edges { set phase($point) }]])}]]
    lappend figures [list spe_estimate_max_ps %.3f [expr {abs([lindex [worst $estimates] end])}]]
    lappend figures [list spe_searched_rows %d [llength $searched]]
    set others [lmap estimate $estimates { if {$estimate in $candidates} continue; set estimate }]
    lappend figures [list spe_unsearched_max_ps %.3f [expr {[llength $others] ? abs([lindex [worst $others] end]) : 0.0}]]
    lappend figures [list search_runs_max %d [tcl::mathfunc::max {*}[lmap row $searched { lindex $row end }]]]
    lappend figures [list settle_max_ps %.3f [tcl::mathfunc::max {*}$changes]]
    lappend figures [list cycles_max %d [tcl::mathfunc::max {*}$cycles_run]]
    lappend figures [list updn_mismatch_pct %.3f [expr {abs([worst_abs $matches])}]]
    lappend figures [list updn_seed_max_pct %.3f [expr {abs([worst_abs $seed_matches])}]]
    lappend figures [list dump_offset_mv %.2f [expr {1e3 * [worst_abs $offsets]}]]
    lappend figures [list icp_ua %.3f [expr {$nominal * 1e6}]]
    lappend figures [list unit_ua %.4f [expr {$nominal / $smallest * 1e6}]]
    lappend figures [list icp_seed_min_pct %.2f [tcl::mathfunc::min {*}$spreads]]
    lappend figures [list icp_seed_max_pct %.2f [tcl::mathfunc::max {*}$spreads]]
    lappend figures [list icp_seed_spread_pct %.2f [expr {abs([worst_abs $spreads])}]]
    lappend figures [list start_ns %d $start]
    lappend figures [list pulse_up_ps %.2f [expr {[bench::required $middle pulse_up] * 1e12}]]
    lappend figures [list pulse_dn_ps %.2f [expr {[bench::required $middle pulse_dn] * 1e12}]]
    lappend figures [list power_uw %.2f [expr {-$vdd * [bench::required $middle isupply] * 1e6}]]

    set worst_row [list $worst_seed $worst_point $worst_code $worst_phase [expr {[dict get $points $worst_point] * $vdd}]]
    dict create figures $figures worst $worst_row runs $runs searched $searched seeds $seed_rows temp $temp
}

# Whether a corner of this process and temperature gets the hot pass
proc pump::hot {process temp} {
    variable hot_processes
    variable hot_temp
    if {![string is double -strict $temp]} { error "temperature '$temp' is not a number" }
    expr {$process in $hot_processes && $temp != $hot_temp}
}

# A figure's name for the hot pass: _hot goes before a unit at the end, else at the end
proc pump::hot_name {name} {
    if {[regsub {_(ps|pct|mv|ua|uw|ns)$} $name {_hot_\1} hot]} { return $hot }
    return ${name}_hot
}

# The temperature of a header's .temp line
proc pump::temperature {text} {
    set found [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "the header holds no single numeric .temp line"
    }
    return [lindex $found 1]
}

# The run records of one pass
proc pump::records {dir result vdd} {
    set handle [open [file join $dir points.txt] w]
    puts $handle "# seed point vctrl_v code phase_ps change_ps cycles"
    foreach row [dict get $result runs] {
        lassign $row seed point fraction code value change cycles
        puts $handle [format "%s %s %.4f %d %.4f %.4f %d" $seed $point [expr {$fraction * $vdd}] $code $value $change $cycles]
    }
    puts $handle "# searched: seed point code estimate_ps phase_ps runs"
    foreach row [dict get $result searched] { puts $handle [format "%s %s %d %.4f %.4f %d" {*}$row] }
    close $handle
    set handle [open [file join $dir seeds.txt] w]
    puts $handle "# seed up_ua down_ua mean_vs_nominal_pct (smallest code, 0.5 vdd)"
    foreach row [dict get $result seeds] {
        lassign $row seed up down spread
        puts $handle [format "%s %.4f %.4f %+.2f" $seed [expr {$up * 1e6}] [expr {$down * 1e6}] $spread]
    }
    close $handle
}

proc pump::main {} {
    variable hot_temp
    set settings [bench::start pump {HEADER NETLIST DIR VDD PROCESS}]
    set dir [dict get $settings dir]
    set vdd [dict get $settings vdd]

    if {[catch {
        set passes [list [measure $dir $vdd]]
        set hot [hot [dict get $settings process] [dict get [lindex $passes 0] temp]]
        if {$hot} {
            set hot_dir [file join $dir hot]
            file mkdir $hot_dir
            set saved $::env(SIGNOFF_HEADER)
            set ::env(SIGNOFF_HEADER) [header_copy $hot_dir $hot_temp]
            try {
                lappend passes [measure $hot_dir $vdd]
            } finally {
                set ::env(SIGNOFF_HEADER) $saved
            }
        }
        set worst [lindex $passes 0]
        foreach pass $passes {
            if {abs([lindex [dict get $pass worst] 3]) > abs([lindex [dict get $worst worst] 3])} { set worst $pass }
        }
    } message]} { bench::fail $message }

    lassign [dict get $worst worst] worst_seed worst_point worst_code worst_phase worst_vctrl
    bench::figure spe_mismatch_ps %.3f [expr {abs($worst_phase)}]
    bench::figure spe_mismatch_signed_ps %.3f $worst_phase
    bench::figure spe_mismatch_seed %d $worst_seed
    bench::figure spe_mismatch_vctrl_v %.4f $worst_vctrl
    bench::figure spe_mismatch_outer %d [string match *_out $worst_point]
    bench::figure spe_mismatch_code %d $worst_code
    bench::figure spe_mismatch_temp %g [dict get $worst temp]
    # The spread row takes the worse temperature, as the phase error does.
    set spreads [lmap pass $passes {
        lindex [lsearch -inline -index 0 [dict get $pass figures] icp_seed_spread_pct] 2
    }]
    foreach figure [dict get [lindex $passes 0] figures] {
        lassign $figure name format value
        if {$name eq "icp_seed_spread_pct"} { set value [tcl::mathfunc::max {*}$spreads] }
        bench::figure $name $format $value
    }
    if {$hot} {
        foreach figure [dict get [lindex $passes 1] figures] {
            lassign $figure name format value
            if {$name in {code_min code_max}} { continue }
            bench::figure [hot_name $name] $format $value
        }
        lassign [dict get [lindex $passes 1] worst] - - - hot_phase
        bench::figure [hot_name spe_mismatch_ps] %.3f [expr {abs($hot_phase)}]
    }
    bench::figure bench_cpu_s %.1f [bench::cpu]

    # every run behind the figures goes to the run folders
    records $dir [lindex $passes 0] $vdd
    if {$hot} { records $hot_dir [lindex $passes 1] $vdd }
}

# sourced by a test, only the procedures are defined
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    pump::main
}
