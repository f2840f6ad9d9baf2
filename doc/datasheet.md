# Pucrel datasheet

Pucrel makes a 5.0 to 8.0 GHz core clock from a 250 MHz reference with an integer-N charge-pump loop. Every
analog block is a transistor design on the ASAP7 models, simulated as a schematic with ideal resistors and
capacitors and 0.15 fF of wire load on every local net. The control logic is SystemVerilog, and the lock times,
phase margin and random-jitter estimate come from a phase-domain model fitted at each corner to block simulations.
The logic's layout and the doubled-wire-load loop are not built yet (see `signoff/pending`).

Every figure below names the run that produced it and whether it comes from the schematic or the model. Runs
named `signoff sim ... BENCH --corner C` were made on the commits of 2026-12-21 that carry the circuits as they
stand; the CI run of commit 6aeb60e gave the same figures for the divider, rail, pump and noise tables (their CPU
times differ), and the loop table and the README's results table come from that CI run.

## Operating conditions

| item | value |
|---|---|
| supply | 0.70 V ± 5 % |
| temperature | 0 to 105 °C |
| reference | 250 MHz, CMOS levels |
| output | 5.00 to 8.00 GHz in 250 MHz steps, N = 4P + S = 20 to 32 |
| corners simulated | tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, R and C +20 %), ff (0.735 V, 0 °C, R and C −20 %) |

## Pins

Analog loop (`circuits/pll.sp`):

| pin | direction | function |
|---|---|---|
| ref_in | in | 250 MHz reference |
| clk_out | out | core clock, rail to rail, drives 10 fF |
| fb_out | out | divided feedback clock, 250 MHz in lock |
| vctrl | analog | oscillator control voltage (filter output) |
| b4..b0 | in | oscillator band, 0 slowest, 31 fastest |
| icp5..icp0 | in | pump current code, 3.125 µA a step |
| p3..p0, s1, s0 | in | divider counts, N = 4P + S, P = 5 to 8, S = 0 to 3 |
| preset | in | high: vctrl and the R1–C1 node are held at vmid |
| en | in | bias enable |
| vlow, vhigh | out | window comparators: vctrl below 0.25 vdd or above 0.75 vdd, decided on the reference edge |
| vdd, vss | supply | 0.70 V and ground |

Control logic (`rtl/pucrel_ctrl.sv`, clock ref_clk):

| pin | direction | function |
|---|---|---|
| ref_clk | in | the 250 MHz reference |
| rst_n | in | asynchronous reset, active low, released synchronously |
| fb | in | divider output; clocks only the Gray edge counter |
| vlow, vhigh | in | from the window comparators |
| reg_we, reg_addr[2:0], reg_wdata[7:0], reg_rdata[7:0] | in, out | register port (map in the README) |
| bias_en, preset, band[4:0], icp[5:0], p[3:0], s[1:0] | out | to the pll pins en, preset, b, icp, p and s |
| locked, cal_fail | out | status |

## Oscillator

The ring is three 40 nm inverters, each loaded by a fixed capacitor, a capacitor gated by a wide slvt PMOS whose
gate is vctrl, and a 5-bit bank of switched capacitors. Raising vctrl turns the gated switch off, so Kvco is
positive. The window is the comparators' 0.25 to 0.75 vdd moved inward by their 20 mV offset allowance. Figures
from `signoff sim signoff/pucrel.toml osc --corner C` (schematic).

| corner, °C | lowest (GHz) | highest (GHz) | least band overlap | Kvco at 8 GHz (GHz/V) | highest at vctrl = vdd, bands usable for 8 GHz (GHz) | ring and buffer (mW) |
|---|---|---|---|---|---|---|
| tt 0 | 2.481 | 14.863 | 43.1 % | 4.969 | 9.537 | 0.363 |
| tt 105 | 2.215 | 13.052 | 47.3 % | 5.272 | 9.636 | 0.335 |
| ss 0 | 1.471 | 10.678 | 33.8 % | 7.685 | 9.160 | 0.246 |
| ss 105 | 1.332 | 9.480 | 38.4 % | 8.899 | 9.728 | 0.228 |
| ff 0 | 4.208 | 19.885 | 54.2 % | 2.969 | 9.234 | 0.540 |
| ff 105 | 3.711 | 17.309 | 57.3 % | 3.863 | 9.707 | 0.491 |

The overlap is the common range of two adjacent bands over the wider band's range. The Kvco slope across the
window runs 1.7:1 at tt and 2.1 to 2.2:1 at ff, against the plan's 1.4:1; the pump table carries it (see Loop
dynamics).

## Divider

The 4/5 prescaler is the E-TSPC 2/3 cell followed by a TSPC divide-by-2; mod = 1 divides by 5. The P and S
counters, the end-of-count flop and the retiming flop follow it, and every bench below runs that whole divider
(`circuits/divider.sp`), with the modulus coming from the real swallow counter. Every prescaler period is checked
against the modulus asked at its rising edge, and every output period is counted in input edges. Figures from
`signoff sim signoff/pucrel.toml prescaler --corner ss` with 0.30 fF wire loads (N = 32 for divide-by-4 and N = 31
for both moduli, searched upward from 8.8 GHz and the bracket halved twice), `signoff sim signoff/pucrel.toml
divider --corner C` and `signoff sim signoff/pucrel.toml rail --corner C` (schematic):

| figure | ss 0 °C | ss 105 °C | tt 25 °C | ff 0 °C |
|---|---|---|---|---|
| divide-by-4 exact up to (GHz), 0.30 fF wire loads | 12.40 | 11.00 | | |
| divide-by-5 exact up to (GHz), 0.30 fF wire loads | 13.05 | 12.40 | | |
| channels with a wrong period, N = 20 to 32 | | 0 | 0 | 0 |
| clk to fb delay (ps) | | 100.3 | 73.2 | 57.1 |
| divider power at 8 GHz (µW) | | 12.7 | 16.1 | 21.1 |
| rail frequency: fastest band usable for N = 32 at vctrl = vdd (GHz) | | 9.73 (band 31) | 9.24 (band 27) | 9.24 (band 20) |
| wrong periods at N = 32 at the rail frequency | | 0 | 0 | 0 |

Divide-by-4 at ss is limited by the P counter (pclk near 3 GHz), not by the prescaler, whose own periods are
still 4 where the output first miscounts. The rail rows are the project's own (second review S1): a phase step
can drive vctrl to vdd, and the divider must still count there, or fb would look slow and hold vctrl at the rail.

## Pump, filter and bias

The pump steers a 6-bit current (3.125 µA a step, 8 fins at 40 nm a unit) between the filter and a dump node
held at the output by a rail-to-rail buffer. The unit current is a reference voltage over a resistor of the
filter's kind, so Icp × R1 does not move with the resistor spread. The filter is R1 = 8 kΩ with C1 = 8.2 pF and
C2 = 520 fF, then R3 = 24 kΩ and C3 = 9 fF: the zero sits at 2.43 MHz and the C2 pole at 40.7 MHz, and the loop is
sized for Icp × Kvco = 269 µA·GHz/V at N = 32 for a 10 MHz crossover. The vctrl load (ring switches and vwin
inputs, 6 to 15 fF) with C3 stays within C2/20, and the R3C3 pole is at least 26 times crossover. The preset
brings C1 and C2 63 % of the way to vmid in 3.3 ns at ss, 1.8 ns at tt and 1.05 ns at ff.

The static phase error is measured where it is worst: at the pump table's smallest code (10) at every corner,
because the bench cannot tell which bands a corner uses and no corner can select less, and at four vctrl points,
both window edges moved inward and outward by the comparators' 20 mV offset allowance. Ten fixed-seed draws run at
each point, each converted with its own pump currents, and the zero-charge offset is searched on the three worst.
Figures from `signoff sim signoff/pucrel.toml pump --corner C` (schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| static phase error, ten mismatch seeds, four window points, worst (ps) | 24.19 | 30.31 | 21.01 |
| where: seed, vctrl (V) | 1107, 0.545 | 1107, 0.519 | 1107, 0.571 |
| static phase error at the window points, nominal, worst (ps) | 9.50 | 17.01 | 7.01 |
| up/down current mismatch, codes 10 and 63, 0.2 to 0.8 vdd, nominal | 1.47 % | 5.81 % | 0.74 % |
| bench CPU (s) | 128.6 | 142.9 | 175.2 |

Mismatch is delvtrand on every device of refbuf, pfd, cpump and bias, 15 mV sigma on a minimum device scaled by
1/sqrt(fins × fingers × L/20 nm), seeds 1101 to 1110. Under these draws the pump current at the smallest code
spans −44 % to +37 % of nominal, mostly from the bias mirror's Ncp, so the loop gain moves as much from chip to
chip. The phase-margin row does not include that spread: with 0.56 or 1.37 of the current and R and C at ±20 %,
the model's least margin falls to 46.5° at ff (script run of `model.loop.margin_table` on the committed fits), so
a larger, matched bias mirror is listed in `signoff/pending`.

## Window comparators

Each comparator is a continuous preamplifier ahead of a StrongARM latch and a set-reset latch, decided on the
rising reference edge and held for the cycle. Figures from `signoff sim signoff/pucrel.toml vwin --corner C`
(schematic; trip points by bisection, nominal and seeds 2101 to 2110 on every device of vwin and bias):

| figure | tt | ss | ff |
|---|---|---|---|
| worst trip-point error, threshold error included (mV) | 17.1 | 17.6 | 17.9 |
| vlo / vhi (V) | 0.1769 / 0.5234 | 0.1680 / 0.4966 | 0.1862 / 0.5500 |
| decision delay at 10 mV overdrive (ps) | 107 | 151 | 81 |
| kickback on vctrl, peak (mV) | 1.04 | 0.71 | 1.60 |
| vctrl input capacitance (fF) | 0.29 | 0.23 | 0.34 |
| power at 250 MHz (µW) | 5.7 | 4.4 | 7.9 |

The osc window's 20 mV allowance covers the worst trip-point error, and the bench fails if any draw exceeds it.

## Loop at 8 GHz

The loop bench runs the specification's two-run form at N = 32. The settling run puts the fitted oscillator and
divider around the transistor refbuf, PFD, pump, filter, bias and vwin, from the preset state with the feedback
300 ps late, and runs until the offsets have settled. A short run of the lock band's transistor ring with its
buffer and prescaler then finds the vctrl that gives 8 GHz, and ten reference cycles on the whole transistor loop
start from the settled state moved there, with the feedback first 60 ps early and, after a 100 ps step of the
reference, late, so that every cycle's correction is judged for its sign. Figures from the CI run of commit
6aeb60e (`signoff run`, two cores; schematic, the settling rows on the fitted oscillator and divider, the
transistor rows on the whole loop):

| figure | run | tt | ss | ff |
|---|---|---|---|---|
| band, pump code | fit | 26, 19 | 31, 9 | 18, 28 |
| frequency error over the last 16 cycles (ppm) | settling | 11.6 | 13.2 | 1.93 |
| settling of the 300 ps error to within 5 ps (ns) | settling | 176 | 220 | 128 |
| overshoot (ps) | settling | 52.3 | 43.9 | 66.1 |
| static phase error: final offset over the last 16 cycles (ps) | settling | −4.97 | −3.45 | −3.76 |
| model's settling and overshoot, same fit and start (ns, ps) | model | 172, 52.9 | 228, 48.6 | 124, 64.5 |
| model against transistors on settling | both | 2.27 % | 3.64 % | 3.12 % |
| transistor ring's error at the tuned vctrl (ppm), tuned vctrl (V) | ring run | 40.6, 0.400 | −96.6, 0.316 | 11.8, 0.403 |
| supply power (mW) | transistor cycles | 0.643 | 0.383 | 1.044 |
| wrong counts or correction signs | transistor cycles | 0 | 0 | 0 |
| cycles judged for sign (of ten) | transistor cycles | 10 | 9 | 10 |
| zero-charge offset and pump current from the cycles, a cross-check (ps, µA) | transistor cycles | −10.1, 50.5 | −10.2, 13.8 | −6.0, 105 |
| CPU of the bench (s) | all | 909 | 903 | 828 |

The cycles' zero-charge offset differs from the settled offset by up to 7 ps, and their fitted current at ss is
half the nominal, because the first transistor cycles after the open start give too little charge at the compare
(see `doc/failures.md`). spe_ps is therefore the settling run's offset, taken where the loop has settled. The pump
code here follows the design rule for the measured Kvco at the lock point, not the chip's table (which holds 10 to
12 for band 31 at ss).

## Loop dynamics (model)

The model is fitted at each corner by `scripts/fitsims.tcl` from block simulations: four bands at five control
voltages at the corner's temperature and at 0 and 105 °C, with band 26 held back as a check (worst error on the
check points 0.48 % at tt, 0.65 % at ss, 0.25 % at ff). Figures from `signoff sim signoff/pucrel.toml model
--corner C`, model fitted to the schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| least phase margin (°), the chip's pump table, 18 vctrl points, R and C ±20 % | 54.39 | 55.01 | 52.99 |
| cold lock to 100 ppm, worst channel and the first band forced to fail (µs) | 2.216 | 2.484 | 2.308 |
| relock after a channel change with a valid entry, and after 0 to 105 °C (µs) | 0.220 | 0.344 | 0.144 |
| feedback delay (ps) | 64.8 | 72.9 | 50.9 |
| prescaler limit in the fit (GHz) | 23.1 | 16.7 | ≥ 30.0 |

Cold lock and relock are the RTL's own, run in Icarus through cocotb around the fitted plant (`tb/run_cases.py
--suite model`). The search takes exactly 430 reference cycles (1.72 µs); the worst cold lock at every corner is
the case where the band the search picks cannot tune, so the early drop and one neighbour retry are in it.

## Random jitter and spur (model estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an
estimate from simulated sensitivities and device noise, never from a noiseless run's edge spread. The model bench
(`scripts/noisesims.tcl`, then `python3 -m model jitter`) runs at each corner, at the band and vctrl the loop
bench uses for N = 32 and the pump table's code:

- the ring's impulse sensitivity from 24 small charge kicks (20 of 0.2 fC and four of 0.4 fC to check linearity)
  into one stage output in one transient, each kick at its own point of the cycle;
- the stage's noise current into that node from .noise at 16 bias points over the cycle, thermal and flicker;
- the pump's output noise with up and down both on (bias included), weighted by the share of the period they
  overlap, and the filter's noise at vctrl with the pump idle;
- the reference path and the retiming flop's output from .noise at their crossing points, over the edge's slew.

Each source is shaped by the fitted loop (the ring and filter by the error function, the pump, reference and
divider by N times the closed-loop response) and the output phase noise is integrated from 1 to 125 MHz at 8 GHz.
The reference spur is the vctrl ripple's component at 250 MHz over one period at lock, as narrow-band FM through
Kvco. Figures from `signoff sim signoff/pucrel.toml model --corner C` (model on schematic noise runs):

| figure | tt | ss | ff |
|---|---|---|---|
| random jitter, 1 to 125 MHz at 8 GHz (ps rms), estimate | 1.678 | 3.213 | 1.049 |
| share: ring / pump / filter and bias / reference / divider (%) | 26.8 / 22.8 / 24.3 / 25.9 / 0.2 | 16.8 / 22.4 / 44.6 / 16.0 / 0.2 | 32.2 / 20.7 / 18.4 / 28.5 / 0.3 |
| phase noise at 1 MHz / 10 MHz (dBc/Hz) | −100.2 / −97.9 | −94.7 / −92.0 | −105.3 / −102.0 |
| reference spur (dBc), estimate | −56.0 | −60.4 | −53.5 |
| band, pump code | 26, 23 | 31, 12 | 18, 34 |

At ss the filter's share is largest because band 31's Kvco there is 9.0 GHz/V. Two of the source estimates lean
in opposite directions. The reference path's .noise at the DC crossing gives the first buffer stage the full gain
of the later ones, so its share is pessimistic (tt would be about 1.44 ps without it). The retiming flop is
dynamic and has no DC crossing, so only its output inverter is counted, which is optimistic; with a divider share
as large as the reference's the ss figure would be about 3.5 ps. The ring is kicked at the lock vctrl only, not at
the window edges. `doc/phase_noise.png` shows the phase noise by source at tt.

![Phase noise by source at tt](phase_noise.png)

## Control logic

`signoff sim signoff/pucrel.toml logic` runs `make lint-rtl` (Yosys with read_slang: no latch, multiple driver
or undriven output), 62 cocotb cases at the tt, ss and ff fits, and the Icarus reset test: failures 0 and
reset_unknowns 0 in the last runs of the logic (the README's table carries the CI figure). The cases cover every
channel from cold at each fit, channel changes with table hits, a search that cannot succeed, fb stopped from
reset and during a trial, bands beyond the prescaler at ff, bands 0.25 % and 1 % short, targets at 0.1, 0.5 and
0.9 of a band step, the ff fit at N = 20 with the target 2.9 % below a band, a first band that cannot reach, a
drift from 0 to 105 °C with relock, and an out-of-range N.

## Long run with the control logic (make long-loop)

`make long-loop` runs the whole transistor loop at tt (every analog block transistors, N = 32) with the control
logic co-simulated through ngspice's d_cosim on Icarus (`tb/cosim/`). The wrapper boots the logic as the chip
would: it writes NDIV = 32, band 26 and pump code 19 (manual start), then CTRL run. The sequencer turns the bias
on at the 7th reference edge, writes the band at the 18th, and releases preset and writes the pump code at the
23rd. The logic drives every code pin through two transistor inverters, and reads the reference at the PFD, fb,
vlow and vhigh through bridges. The run goes in 100 ns segments, each started from the state the last one left
(it takes about 16 minutes of one core a segment).

| figure | value |
|---|---|
| preset released, pump code written | edge 23 |
| first offset after the release (ps) | −310.4 |
| locked asserted (after rst_n rises) | 1.186 µs, edge 297 |
| frequency error over the last 16 cycles to 1.2 µs (ppm) | 1.15 |
| mean offset over the last 16 cycles (ps) | 5.9 |
| supply power over the last 16 cycles (mW) | 0.674 |
| vctrl at 1.2 µs (V) | 0.392 |
| CPU of the run to 1.2 µs (s) | 11055 |

Figures are from the run's state after its twelfth segment (1.2 µs), read by `longloop::figures` (schematic, with
the logic in Icarus). At the release fb was 3 % slow, because band 26 at vmid gives 242.5 MHz, so the PFD held UP
for most of each cycle, vctrl went above the window for about 60 ns and one cycle slipped near 125 ns. The offset
was −656 ps at 200 ns, −105 ps at 300 ns and −17 ps at 400 ns, and the frequency error over the last 16 cycles was
0.08 ppm at 800 and 1000 ns. The lock detector needs 256 cycles within one count with vctrl inside the window, and
it declared lock on the 297th reference edge. The mean offset (5.9 ps) agrees with the loop bench's settling run
at tt (4.97 ps); note that this run uses the loop bench's pump code (19), not the table's (23).

## First loop: the whole transistor loop

The first loop ran the whole transistor loop for 420 ns from preset codes and a 300 ps error, before the pump,
filter and vwin were changed. Its figures, from the CI run of commit d88ea3a, are the first record of
`make full-loop`; the target has not been run on the present circuits.


The filter is R1 = 16 kΩ with C1 = 4.1 pF, C2 = 260 fF, then R3 = 53 kΩ and C3 = 12 fF (plus about 9 fF of the
ring's gated switches on vctrl). It is sized for Icp × Kvco = 50 µA × 2.6 GHz/V at N = 32, a 10 MHz crossover, the
zero at 2.5 MHz and the C2 pole at 40 MHz. The loop bench sets the pump code to hold that product with the Kvco it
measures, which gives code 5 (31 µA) at tt. The pump's unit current is made from a resistor of the filter's kind,
so Icp × R1 does not move with the resistor spread.

| figure | tt | ss | ff |
|---|---|---|---|
| preset band, pump code | 26, 5 | 31, 2 | 18, 7 |
| frequency error at lock (ppm) | 0.43 | 34.2 | 0.04 |
| static phase error (ps) | 0.12 | 14.1 | 1.37 |
| settling of the 300 ps error to within 5 ps of its final value (ns) | 136 | 208 | 116 |
| supply power in lock (mW) | 0.60 | 0.39 | 0.93 |
| wrong counts or correction signs in ten cycles | 1 | 3 | 0 |
| wall time of the closed-loop ngspice run (s) | 1322 | 1241 | 845 |

The wall times are from that CI run, with all benches sharing eight cores. The wrong correction signs fell in
the first 40 ns, while the pump's replica and dump nodes, which that bench started from zero, were still
settling. The two-run form starts them settled.

