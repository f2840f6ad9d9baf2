# Tests for the noise runs' measurements in scripts/noisesims.tcl

package require tcltest 2.5
namespace import ::tcltest::*
package require json

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts noisesims.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A 125 ps edge train from 1 ns whose period grows by `drift` each edge. Each kick {time shift} moves every
# edge more than one period after it by the shift; the edge just after a kick gets only half of it, and
# garbage is added to it, which the fit must not see.
proc train {kicks {drift 0.0}} {
    set edges {}
    set time 1e-9
    set period 125e-12
    for {set i 0} {$i < 120} {incr i} {
        set edge $time
        foreach kick $kicks {
            lassign $kick at shift
            if {$time > $at + $period} {
                set edge [expr {$edge + $shift}]
            } elseif {$time > $at} {
                set edge [expr {$edge + 0.5 * $shift + 3e-12}]
            }
        }
        lappend edges $edge
        set time [expr {$time + $period}]
        set period [expr {$period + $drift}]
    }
    return $edges
}

set kicks {{2.03e-9 300e-15} {2.68e-9 -200e-15} {3.33e-9 50e-15} {3.97e-9 -400e-15}}
set kick_times [lmap kick $kicks {lindex $kick 0}]

test kick-shifts-known "each kick's step is found, with its sign" -body {
    set shifts [noisesims::kick_shifts [train $kicks] $kick_times 125e-12 2.0 3]
    set ok 1
    foreach shift $shifts kick $kicks {
        if {![near $shift [lindex $kick 1] 1e-16]} { set ok 0 }
    }
    list $ok [llength $shifts]
} -result {1 4}

test kick-shifts-drift "a slowly growing period leaves the steps within 5 fs" -body {
    set shifts [noisesims::kick_shifts [train $kicks 2e-16] $kick_times 125e-12 2.0 3]
    set ok 1
    foreach shift $shifts kick $kicks {
        if {![near $shift [lindex $kick 1] 5e-15]} { set ok 0 }
    }
    set ok
} -result 1

test kick-shifts-few-edges "kicks too close together leave no edges to fit" -body {
    noisesims::kick_shifts [train {}] {2.0e-9 2.2e-9} 125e-12 2.0 6
} -returnCodes error -match glob -result {*need two each*}

test kick-shifts-garbled "an edge that is no number is refused" -body {
    noisesims::kick_shifts [lreplace [train {}] 5 5 nan] {2.0e-9} 125e-12 2.0 6
} -returnCodes error -match glob -result {*not a finite number*}

test kick-shifts-unordered "edges out of order are refused" -body {
    set edges [train {}]
    noisesims::kick_shifts [lreplace $edges 3 4 [lindex $edges 4] [lindex $edges 3]] {2.0e-9} 125e-12 2.0 6
} -returnCodes error -match glob -result {*not strictly increasing*}

test kick-phases "phase from the last node edge before the kick" -body {
    set node {1.0e-9 1.125e-9 1.25e-9 1.375e-9}
    lmap phase [noisesims::kick_phases $node {1.03125e-9 1.3e-9} 125e-12] {format %.4f $phase}
} -result {0.2500 0.4000}

test kick-phases-early "a kick before the first node edge has no phase" -body {
    noisesims::kick_phases {1.0e-9 1.125e-9} {0.9e-9} 125e-12
} -returnCodes error -match glob -result {*no edge of the node before*}

test kick-phases-gap "a kick more than a period after the last edge is refused" -body {
    noisesims::kick_phases {1.0e-9 1.125e-9} {1.3e-9} 125e-12
} -returnCodes error -match glob -result {*periods after an edge*}

test isf-sign-and-scale "an earlier edge is a positive sensitivity of 2 pi shift / (T q)" -body {
    set pairs [noisesims::isf {0.6 0.1} {200e-15 -100e-15} 0.2e-15 125e-12]
    list [format %.4f [lindex $pairs 0 0]] [format %.4e [lindex $pairs 0 1]] \
        [format %.4f [lindex $pairs 1 0]] [format %.4e [lindex $pairs 1 1]]
} -result {0.1000 2.5133e+13 0.6000 -5.0265e+13}

test isf-mismatch "phases and shifts must pair up" -body {
    noisesims::isf {0.1 0.2} {1e-13} 0.2e-15 125e-12
} -returnCodes error -match glob -result {*2 phases but 1 shifts*}

test periodic-wrap "interpolation wraps from the last point to the first" -body {
    set curve {{0.25 1.0} {0.75 3.0}}
    lmap phase {0.5 0.0 1.0 0.9} {format %.3f [noisesims::periodic $curve $phase]}
} -result {2.000 2.000 2.000 2.400}

set curve {{0.0 10.0} {0.25 0.0} {0.5 -10.0} {0.75 0.0}}

test linearity-worst-first "the worst check counts when it comes first" -body {
    format %.2f [noisesims::linearity $curve {{0.25 2.0} {0.5 -9.5}}]
} -result 20.00

test linearity-worst-last "the worst check counts when it comes last" -body {
    format %.2f [noisesims::linearity $curve {{0.5 -9.5} {0.25 2.0}}]
} -result 20.00

test linearity-limit "a departure over the limit fails the run" -body {
    noisesims::check_linearity 12.5
} -returnCodes error -match glob -result {*not small*12.5 %*}

test linearity-flat "a sensitivity that is zero everywhere is refused" -body {
    noisesims::linearity {{0.0 0.0} {0.5 0.0}} {{0.25 0.0}}
} -returnCodes error -match glob -result {*zero everywhere*}

test white-flicker-known "white and flicker of white + flicker / f" -body {
    set white 2e-23
    set flicker 3e-17
    lassign [noisesims::white_flicker 1e5 [expr {$white + $flicker / 1e5}] 1e9 [expr {$white + $flicker / 1e9}]] w f
    list [format %.4e $w] [format %.4e $f]
} -result {2.0000e-23 3.0000e-17}

test white-flicker-rising "a spectrum that rises has no flicker part" -body {
    noisesims::white_flicker 1e4 1e-23 1e6 4e-23
} -result {4e-23 0.0}

test white-flicker-garbled "a noise value that is no number is refused" -body {
    noisesims::white_flicker 1e4 nan 1e6 4e-23
} -returnCodes error -match glob -result {*not a finite number*}

test white-flicker-order "the frequencies must rise" -body {
    noisesims::white_flicker 1e6 1e-23 1e4 4e-23
} -returnCodes error -match glob -result {*frequencies*}

# log-spaced one-sided spectrum from 1 kHz to 1 THz
proc grid {} {
    set freqs {}
    for {set k 0} {$k <= 900} {incr k} { lappend freqs [expr {1e3 * 10 ** ($k / 100.0)}] }
    return $freqs
}

test gated-white-flat "a flat spectrum keeps its level through the window" -body {
    set freqs [grid]
    set psd [lmap f $freqs {expr {5e-23}}]
    set white [noisesims::gated_white $freqs $psd 0.0 60e-12]
    near $white 5e-23 1e-24
} -result 1

test gated-white-flicker "the flicker part is taken out" -body {
    set freqs [grid]
    set psd [lmap f $freqs {expr {5e-23 + 1e-16 / $f}}]
    set white [noisesims::gated_white $freqs $psd 1e-16 60e-12]
    near $white 5e-23 1e-24
} -result 1

test gated-white-peak "a narrow peak at 400 MHz adds its area times 2 tau" -body {
    set freqs [grid]
    set psd [lmap f $freqs {expr {$f > 3.5e8 && $f < 4.5e8 ? 1e-21 : 0.0}}]
    set white [noisesims::gated_white $freqs $psd 0.0 60e-12]
    # area 1e-21 * 1e8 Hz, weight sinc^2(0.024); the grid's 2.3 % steps blur the box's ends
    near $white [expr {2 * 60e-12 * 1e-13 * 0.998}] 6e-25
} -result 1

test gated-white-negative "negative noise is refused" -body {
    noisesims::gated_white {1e3 1e4} {1e-23 -1e-23} 0.0 60e-12
} -returnCodes error -match glob -result {*negative noise*}

test slew-known "0.1 vdd over the 45 to 55 % time" -body {
    format %.4e [noisesims::slew 1.0e-9 1.0014e-9 0.7]
} -result 5.0000e+10

test slew-swapped "a 55 % time before the 45 % time is refused" -body {
    noisesims::slew 1.0014e-9 1.0e-9 0.7
} -returnCodes error -match glob -result {*not after 45 %*}

test slew-missing "a missing time is refused" -body {
    noisesims::slew {} 1.0e-9 0.7
} -returnCodes error -match glob -result {*not a finite number*}

# vctrl over three periods: a ramp of 1 mV per period and a 50 uV sine at the reference rate
proc vctrl_wave {} {
    set times {}
    set volts {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 4e-12}]
        lappend times $t
        lappend volts [expr {0.35 + 1e-3 * $t / 4e-9 + 50e-6 * sin(2 * acos(-1) * $t / 4e-9)}]
    }
    list $times $volts
}

test ripple-drift "the ramp goes and the sine stays" -body {
    lassign [vctrl_wave] times volts
    lassign [noisesims::ripple $times $volts 4e-9 4e-9 201] t v
    list [format %.4e [lindex $t end]] [format %.3e [expr {[lindex $v 50] - 0.351}]] \
        [format %.3e [expr {[lindex $v 150] - 0.351}]] [format %.1e [expr {[lindex $v end] - [lindex $v 0]}]]
} -result {4.0000e-09 5.000e-05 -5.000e-05 0.0e+00}

test ripple-outside "a period past the end of the run is refused" -body {
    lassign [vctrl_wave] times volts
    noisesims::ripple $times $volts 10e-9 4e-9 201
} -returnCodes error -match glob -result {*not inside the run*}

test bias-points "the stage's input and output over one cycle" -body {
    set times {}
    set input {}
    set output {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        set phase [expr {2 * acos(-1) * ($t - 300e-12) / 125e-12}]
        lappend output [expr {0.35 + 0.3 * sin($phase)}]
        lappend input [expr {0.35 - 0.3 * sin($phase + 1.0)}]
    }
    set rows [noisesims::bias_points $times $input $output 300e-12 125e-12 4]
    lmap row $rows {lmap value $row {format %.3f $value}}
} -result {{0.000 0.098 0.350} {0.250 0.188 0.650} {0.500 0.602 0.350} {0.750 0.512 0.050}}

test spectrum-good "a wrdata spectrum reads as frequencies and values" -body {
    lassign [noisesims::spectrum [file join $cases noisesim_spectrum.dat] v2_hz] f v
    list $f $v
} -result {{100000.0 1000000.0 10000000.0} {4e-16 3e-16 2e-16}}

test spectrum-garbled "a nan in the spectrum is refused" -body {
    noisesims::spectrum [file join $cases noisesim_spectrum_garbled.dat] v2_hz
} -returnCodes error -match glob -result {*not a finite number*}

test spectrum-negative "negative noise in the spectrum is refused" -body {
    noisesims::spectrum [file join $cases noisesim_spectrum_negative.dat] v2_hz
} -returnCodes error -match glob -result {*negative noise*}

test spectrum-column "a spectrum without the wanted column is refused" -body {
    noisesims::spectrum [file join $cases noisesim_spectrum_nocolumn.dat] v2_hz
} -returnCodes error -match glob -result {*no frequency and v2_hz*}

test spectrum-missing "a missing spectrum file is refused" -body {
    noisesims::spectrum [file join $cases noisesim_nothing.dat] v2_hz
} -returnCodes error -match glob -result {*no such file*}

test spectrum-at "a spectrum's value at one of its frequencies, and none elsewhere" -body {
    list [noisesims::spectrum_at {1e5 1e6} {2e-16 1e-16} 1e6] [catch {noisesims::spectrum_at {1e5 1e6} {2e-16 1e-16} 3e6}]
} -result {1e-16 1}

test json-round-trip "the writer's nested objects and lists read back" -body {
    set text [noisesims::json_object [list corner tt n 32 vdd 0.7 \
        ring [list object [list nodes 3 isf [list object [list phase [list list {0.0 0.5}]]]]]] 0]
    set data [::json::json2dict $text]
    list [dict get $data corner] [dict get $data n] [dict get $data vdd] [dict get $data ring nodes] \
        [lmap value [dict get $data ring isf phase] {expr {double($value)}}]
} -result {tt 32 7.000000e-01 3 {0.0 0.5}}

# Points away from the lock point: the ss fit of tests/cases (105 degC), and the same with its 0 degC law as the
# corner's
set fit_ss [loopdeck::read_fit [file join $cases fit_ss.json]]
set fit_cold $fit_ss
dict set fit_cold oscillator corner [dict get $fit_ss oscillator cold]
set edges_ss [window::edges 0.665]

test operating-point-good "a band and a vctrl inside the window pass with the band's law" -body {
    set point [noisesims::operating_point $fit_ss {band 30 vctrl 0.47875} 0.665]
    list [dict get $point band] [dict get $point vctrl] [expr {[dict get $point law] eq [loopdeck::law $fit_ss 30]}]
} -result {30 0.47875 1}

test operating-point-thresholds "vctrl on either threshold passes" -body {
    list [dict get [noisesims::operating_point $fit_ss {band 31 vctrl 0.16625} 0.665] vctrl] \
        [dict get [noisesims::operating_point $fit_ss {band 31 vctrl 0.49875} 0.665] vctrl]
} -result {0.16625 0.49875}

test operating-point-below "vctrl under the low threshold fails" -body {
    noisesims::operating_point $fit_ss {band 31 vctrl 0.166} 0.665
} -returnCodes error -match glob -result {*vctrl 0.166 V lies outside the window, 0.1663 to 0.4988 V}

test operating-point-above "vctrl over the high threshold fails" -body {
    noisesims::operating_point $fit_ss {band 30 vctrl 0.499} 0.665
} -returnCodes error -match glob -result {*vctrl 0.499 V lies outside the window*}

test operating-point-garbled "a vctrl that is no number fails" -body {
    lmap vctrl {0.4o 0.4,5 nan inf {}} {
        catch {noisesims::operating_point $fit_ss [list band 30 vctrl $vctrl] 0.665} message
        string match "*vctrl '$vctrl' is no number" $message
    }
} -result {1 1 1 1 1}

test operating-point-band "a band the fit does not hold, or no band at all, fails" -body {
    lmap point {{band 32 vctrl 0.4} {band 3x vctrl 0.4} {band 30.0 vctrl 0.4} {vctrl 0.4} {band 30 vctrl}} {
        catch {noisesims::operating_point $fit_ss $point 0.665}
    }
} -result {1 1 1 1 1}

test edge-band-hot "at 105 degC band 30 locks nearest the high edge and runs 1.7 % fast there" -body {
    lassign [noisesims::edge_band $fit_ss [lindex $edges_ss 1] 0.665 8e9] band lock offset
    list $band [near $lock 0.4569 5e-4] [near $offset 0.0173 5e-4]
} -result {30 1 1}

test edge-band-cold "at 0 degC band 31 locks 3.4 mV under the low edge" -body {
    lassign [noisesims::edge_band $fit_cold [lindex $edges_ss 0] 0.665 8e9] band lock offset
    list $band [near $lock 0.1829 5e-4] [near $offset 0.0034 5e-4]
} -result {31 1 1}

test edge-band-none "a target no band locks inside the window fails" -body {
    noisesims::edge_band $fit_ss 0.3 0.665 20e9
} -returnCodes error -match glob -result {*no band of the fit locks 20.0 GHz inside the window}

test edge-points-both-orders "each edge takes the run whose band locks nearest it, in either order of the runs" -body {
    set hot [dict create name hot data $fit_ss]
    set cold [dict create name cold data $fit_cold]
    lmap runs [list [list $hot $cold] [list $cold $hot]] {
        lmap point [noisesims::edge_points $runs $edges_ss 0.665 8e9] {
            lassign $point edge vctrl run band
            list $edge [dict get $run name] $band
        }
    }
} -result {{{low cold 31} {high hot 30}} {{low cold 31} {high hot 30}}}

test edge-points-none "no run fails" -body {
    noisesims::edge_points {} $edges_ss 0.665 8e9
} -returnCodes error -result {edge_points: no model run}

test model-run-missing "a folder without a model bench run fails" -body {
    noisesims::model_run [file join $cases no_such_run]
} -returnCodes error -match glob -result {*holds 0 model bench cases with a fit, not one}

test jitter-figures "the jitter command's figures read back" -body {
    set figures [noisesims::jitter [file join $cases fit_tt.json] [file join $cases noise_tt.json]]
    list [dict get $figures jitter_rms_ps] [dict get $figures noise_band] [dict get $figures noise_code]
} -result {3.301 26 23}

test jitter-mismatch "noise data of another corner than the fit fails" -body {
    noisesims::jitter [file join $cases fit_ss.json] [file join $cases noise_tt.json]
} -returnCodes error -match glob -result {*the noise runs are at corner tt, the fit at ss*}

test ring-frequency "the kick run's frequency, and a file without it fails" -body {
    list [expr {abs([noisesims::ring_frequency [file join $cases noise_tt.json]] / 8e9 - 1) < 0.05}] \
        [catch {noisesims::ring_frequency [file join $cases fit_tt.json]}]
} -result {1 1}

test op-failed "a log whose operating point failed, one that converged and a missing one" -body {
    list [noisesims::op_failed [file join $cases pump_opfail.log]] [noisesims::op_failed [file join $cases pump_gmin.log]] \
        [noisesims::op_failed [file join $cases no_such.log]]
} -result {1 0 0}

# simulate_starts around a stand-in for simulate whose operating point converges only from `good`, and fails
# otherwise as ngspice does, or with another error from `broken`
proc starts_run {good {broken {}}} {
    set dir [tcltest::makeDirectory starts]
    dict set noisesims::settings dir $dir
    rename noisesims::simulate noisesims::simulate_real
    proc noisesims::simulate {deck name parameters} [string map [list GOOD $good BROKEN $broken] {
        set start [dict get $parameters pctl_start]
        lappend ::starts $start
        set handle [open [file join [noisesims::setting dir] $name.log] w]
        if {$start eq "BROKEN"} {
            puts $handle "Error: no such vector v(vctrl)"
        } elseif {$start ne "GOOD"} {
            puts $handle "Error: Transient op failed, timestep too small"
        }
        close $handle
        if {$start ne "GOOD"} { error "ngspice failed at $start" }
        return "ran from $start"
    }]
    set ::starts {}
    set failed [catch {noisesims::simulate_starts noise_spur.sp spur {vlock 0.2}} result]
    rename noisesims::simulate {}
    rename noisesims::simulate_real noisesims::simulate
    list $failed $result $::starts
}

test simulate-starts-later "a failed operating point is tried from the next start until one converges" -body {
    starts_run 0.4
} -result {0 {ran from 0.4} {0.55 0.45 0.65 0.4}}

test simulate-starts-first "the first start that converges ends the tries" -body {
    starts_run 0.55
} -result {0 {ran from 0.55} 0.55}

test simulate-starts-none "no start converging fails with the last error" -body {
    starts_run 0.9
} -result {1 {ngspice failed at 0.3} {0.55 0.45 0.65 0.4 0.3}}

test simulate-starts-other "a failure other than the operating point is not retried" -body {
    starts_run 0.4 0.45
} -result {1 {ngspice failed at 0.45} {0.55 0.45}}

# held around a stand-in for simulate whose vctrl lands at gain * set point - leak, or stays at `stuck`
proc held_run {leak {gain 1.0} {stuck {}}} {
    rename noisesims::simulate noisesims::simulate_real
    proc noisesims::simulate {deck name parameters} [string map [list LEAK $leak GAIN $gain STUCK $stuck] {
        set point [dict get $parameters vlock]
        lappend ::points $point
        set bias [expr {"STUCK" eq "" ? GAIN * $point - LEAK : "STUCK"}]
        return "bias = $bias"
    }]
    set ::points {}
    set failed [catch {noisesims::held noise_filter.sp filter {cload 1e-14} 0.47875} log]
    rename noisesims::simulate {}
    rename noisesims::simulate_real noisesims::simulate
    list $failed [string trim $log] $::points
}

test held-first "a point within the tolerance is run once at vctrl itself" -body {
    held_run 0.004
} -result {0 {bias = 0.47475} 0.478750}

test held-moved "a 17 mV miss moves the set point 17 mV up, and the second run lands on vctrl" -body {
    lassign [held_run 0.017] failed log points
    list $failed [near [lindex $log 2] 0.47875 1e-6] $points
} -result {0 1 {0.478750 0.495750}}

test held-secant "where vctrl follows the set point at 0.6, the third run lands within 1 mV" -body {
    lassign [held_run [expr {0.6 * 0.47875 - 0.461856}] 0.6] failed log points
    list $failed [near [lindex $log 2] 0.47875 1e-3] [llength $points] [near [lindex $points 1] 0.495644 1e-6]
} -result {0 1 3 1}

test held-stuck "a vctrl that does not follow the set point is left to the bias check after four runs" -body {
    lassign [held_run 0 1.0 0.40] failed log points
    list $failed $log [llength $points] [catch {noisesims::check_bias $log filter 0.47875}]
} -result {0 {bias = 0.4} 4 1}

cleanupTests
