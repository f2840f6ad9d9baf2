# model: block simulations at the corner, the fit, and the phase-domain figures of the loop

set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts fitsims.tcl]
source [file join $root scripts noisesims.tcl]

set settings [bench::start model {HEADER NETLIST DIR VDD TEMP CORNER PROCESS RSCALE CSCALE}]
set dir [dict get $settings dir]

# fit
if {[catch {fitsims::run [file join $dir fit]} fit]} { bench::fail "fit: $fit" }

set table [file join $root rtl pump_table.sv]

# Noise runs at the band and vctrl that the loop bench uses, then the jitter estimate through the loop at the
# table's pump code
if {[catch {noisesims::run [file join $dir noise] $fit} noise]} { bench::fail "noise: $noise" }
set plot [file join $dir phase_noise.png]
if {[catch {exec python3 -m model jitter --fit $fit --noise $noise --table $table --plot $plot 2>@1} jitter]} {
    bench::fail "jitter: $jitter"
}
puts $jitter

# Sampled loop: least phase margin and worst gain error with the codes of the committed pump table, which the
# chip holds at every corner, rather than codes made from this corner's fit.
if {[catch {exec python3 -m model margins --fit $fit --table $table 2>@1} margins]} { bench::fail "margins: $margins" }
puts $margins

# Lock times: the control logic in Icarus through cocotb, closed around the plant at this fit. cold_lock_us is
# the worst over the channels and the case whose first band cannot lock; relock_us the worst over the channel
# changes with a valid table entry and the relock after the 0 to 105 degC drift.
if {[catch {exec python3 tb/run_cases.py --fit $fit --suite model --out [file join $dir lock.json] 2>@1} lock]} {
    bench::fail "lock cases: $lock"
}
puts $lock

# fit quality
if {[catch {exec python3 -m model check --fit $fit 2>@1} check]} { bench::fail "fit check: $check" }
puts $check

bench::figure bench_cpu_s %.1f [bench::cpu]
