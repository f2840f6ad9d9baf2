# model: block simulations at the corner, the fit, and the phase-domain figures of the loop

set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {bench fitsims noisesims mismatch} {
    source [file join $root scripts $script.tcl]
}
source [file join $root benches pump.tcl]

namespace eval model {
    # The pump bench's seeds and cells, so that each draw here is the pump bench's draw
    variable seeds $pump::seeds
    variable mismatch_cells $pump::mismatch_cells
    variable points $pump::match_points
}

# CSV rows {seed code vfraction up down} of one DC run's log, at the given points (hundredths of vdd)
proc model::current_rows {seed code log points} {
    set rows {}
    dict for {point pair} [pump::currents $log $points] {
        lassign $pair up down
        lappend rows [list $seed $code [format %.2f [expr {$point / 100.0}]] $up $down]
    }
    return $rows
}

# Pump current at the table's smallest code, nominal and at each seed's threshold draws on the pump
# bench's cells, written to spread.csv in dir. The smallest code is taken because fewest units are on
# there, so the units' own mismatch adds most to the bias mirror's.
proc model::pump_spread {dir table} {
    variable seeds
    variable mismatch_cells
    variable points
    file mkdir $dir
    set deck [file join $::root benches pump_dc.sp]
    set code [lindex [pump::table_range $table] 0]
    set bits [pump::bits $code]

    set rows [current_rows nominal $code [pump::sweep $deck [file join $dir dc_nominal.sp] $bits {} {}] $points]
    set handle [open $::env(SIGNOFF_NETLIST)]
    set cells [read $handle]
    close $handle
    foreach seed $seeds {
        set copy [file join $dir cells_seed$seed.sp]
        set handle [open $copy w]
        puts $handle [mismatch::draw $cells $seed $mismatch_cells]
        close $handle
        set log [pump::sweep $deck [file join $dir dc_seed$seed.sp] $bits $copy {}]
        lappend rows {*}[current_rows $seed $code $log $points]
    }
    fitsims::write_csv [file join $dir spread.csv] {seed code vfraction up down} $rows
}

proc model::main {} {
    variable seeds
    set settings [bench::start model {HEADER NETLIST DIR VDD TEMP CORNER PROCESS RSCALE CSCALE}]
    set dir [dict get $settings dir]

    # fit
    if {[catch {fitsims::run [file join $dir fit]} fit]} { bench::fail "fit: $fit" }

    set table [file join $::root rtl pump_table.sv]

    # Noise runs at the band and vctrl that the loop bench uses, then the jitter estimate through the loop at
    # the table's pump code
    if {[catch {noisesims::run [file join $dir noise] $fit} noise]} { bench::fail "noise: $noise" }
    set plot [file join $dir phase_noise.png]
    if {[catch {exec python3 -m model jitter --fit $fit --noise $noise --table $table --plot $plot 2>@1} jitter]} {
        bench::fail "jitter: $jitter"
    }
    puts $jitter

    # Sampled loop: least phase margin and worst gain error with the codes of the committed pump table, which
    # the chip holds at every corner, rather than codes made from this corner's fit.
    if {[catch {exec python3 -m model margins --fit $fit --table $table 2>@1} margins]} {
        bench::fail "margins: $margins"
    }
    puts $margins

    # The same margin with the pump current of the lowest and of the highest of the pump bench's ten draws,
    # from DC runs of the pump and bias here (20 to 27 CPU s, about 10 s of it ngspice)
    set start [bench::cpu]
    if {[catch {pump_spread [file join $dir spread] $table} currents]} { bench::fail "pump spread: $currents" }
    if {[catch {exec python3 -m model spread --fit $fit --table $table --currents $currents \
            --draws [llength $seeds] 2>@1} spread]} {
        bench::fail "spread: $spread"
    }
    puts $spread
    bench::figure spread_cpu_s %.1f [expr {[bench::cpu] - $start}]

    # Lock times: the control logic in Icarus through cocotb, closed around the plant at this fit. cold_lock_us
    # is the worst over the channels and the case whose first band cannot lock; relock_us the worst over the
    # channel changes with a valid table entry and the relock after the 0 to 105 degC drift.
    if {[catch {exec python3 tb/run_cases.py --fit $fit --suite model --out [file join $dir lock.json] 2>@1} lock]} {
        bench::fail "lock cases: $lock"
    }
    puts $lock

    # fit quality
    if {[catch {exec python3 -m model check --fit $fit 2>@1} check]} { bench::fail "fit check: $check" }
    puts $check

    bench::figure bench_cpu_s %.1f [bench::cpu]
}

# sourced by a test, only the procedures are defined
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    model::main
}
