# Pucrel datasheet

Pucrel makes a 5.0 to 8.0 GHz core clock from a 250 MHz reference with an integer-N charge-pump loop. Every
analog block is a transistor design on the ASAP7 models, simulated as a schematic with ideal resistors and
capacitors and 0.15 fF of wire load on every local net. The control logic is SystemVerilog, and the lock times,
phase margin and random-jitter estimate come from a phase-domain model fitted at each corner to block simulations.
No analog block has a layout. The logic's layout figures come from its OpenROAD flow, which the flow bench runs
in CI.

Every table between `datasheet:` marker lines is written by `scripts/datasheet.py` from the printed figures of
one sign-off run, `make full-loop`, the long loop's folder and the locked limits, and its last line names its
source and run. The text around the tables is hand-written and holds only design values. To refresh the tables after a run:

```
make datasheet RUN=build/signoff/pucrel RUN_NAME="CI run of commit <hash>" \
    FULL_NAME="make full-loop on commit <hash>"
```

A table whose run is not at hand keeps its committed contents with `KEEP="full-loop long-loop"`; the whole-loop
and long-loop tables below were kept so in the last refresh and name their own runs.

## Operating conditions

| item | value |
|---|---|
| supply | 0.70 V ± 5 % |
| temperature | 0 to 105 °C |
| reference | 250 MHz, CMOS levels |
| output | 5.00 to 8.00 GHz in 250 MHz steps, N = 4P + S = 20 to 32 |
| corners simulated | tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, R and C +20 %), ff (0.735 V, 0 °C, R and C −20 %) |

The osc and prescaler rows are stated at 0 and 105 °C at every corner they run at. The four crossings of supply,
temperature and passives that the corners do not pair are in `doc/crossings.md` (see Crossings below).

## Pins

Analog loop and output stage (`circuits/pll.sp`):

| pin | direction | function |
|---|---|---|
| ref_in | in | 250 MHz reference |
| clk_out | out | core clock from the output stage, rail to rail, drives 10 fF |
| fb_out | out | divided feedback clock, 250 MHz in lock |
| vctrl | analog | oscillator control voltage (filter output) |
| b4..b0 | in | oscillator band, 0 slowest, 31 fastest |
| icp5..icp0 | in | pump current code, 3.125 µA a step |
| p3..p0, s1, s0 | in | divider counts, N = 4P + S, P = 5 to 8, S = 0 to 3 |
| preset | in | high: vctrl and the R1–C1 node are held at vmid |
| en | in | bias enable |
| vlow, vhigh | out | window comparators: vctrl below 0.25 vdd or above 0.75 vdd, decided on the reference edge |
| div1, div0 | in | output ratio ÷1, ÷2, ÷4, ÷8 |
| div2 | in | doubles the output ratio (safe relock, droop hold) |
| droop | in | asynchronous, high: the output ratio doubles within four ring periods |
| ack | out | high while the doubled output ratio is in force |
| sel | in | high: clk_out is the reference (bypass) |
| out_en | in | low: clk_out held low, stopped and started after a whole high phase |
| vdd, vss | supply | 0.70 V and ground |

Control logic (`rtl/pucrel_ctrl.sv`, clock ref_clk):

| pin | direction | function |
|---|---|---|
| ref_clk | in | the 250 MHz reference |
| rst_n | in | asynchronous reset, active low, released synchronously |
| fb | in | divider output, clocks only the Gray edge counter |
| vlow, vhigh | in | from the window comparators |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register write port |
| reg_rdata[7:0] | out | register read data, combinational from reg_addr |
| bias_en, preset, band[4:0], icp[5:0], p[3:0], s[1:0] | out | to the pll pins en, preset, b, icp, p and s |
| locked, cal_fail | out | status |
| droop, out_ack | in | from the droop pin and outdiv's ack, each through a two-flop synchroniser |
| out_div[2:0], out_sel, out_en | out | to the pll pins div2..div0, sel and out_en |

## Registers

The register port runs on ref_clk. A write takes effect on the clock edge with reg_we high, and reg_rdata follows
reg_addr without a clock.

| addr | name | bits | reset |
|---|---|---|---|
| 0 | CTRL | [0] run: 1 starts the sequence, 0 returns to idle with the bias off. [1] manual: band and pump code from BAND and ICP, no search; changing it while running restarts the sequence. [2] search again: a write with this bit set starts a search that ignores the table and leaves run and manual as they were; self-clearing, reads 0. | 0x00 |
| 1 | NDIV | [5:0] N, 20 to 32. A write outside 20 to 32, or with bits [7:6] set, is refused (N kept) and sets STATUS.n_err. A write of another valid N while running is a channel change. With OUTCTRL.gate or .safe set, a written N waits until the output is protected; NDIV reads back the N in force. | 0x20 |
| 2 | BAND | [4:0] write: manual band. Read: the active band. | 0x00 |
| 3 | ICP | [5:0] write: manual pump code; read: the code on the icp output, which is 0 while preset is held and in automatic mode the pump table's code for the active band and N | 0x00 |
| 4 | STATUS | [0] locked, [1] cal_fail, [2] searching (live); sticky, write 1 to clear, a set wins over a clear in the same cycle: [3] tracked, [4] n_err, [5] lost, [6] timeout (a state ended by its bound), [7] band_end (a tracking step asked for beyond band 0 or 31) | 0x00 |
| 5 | OUTCTRL | [1:0] div: the output ratio ÷1, ÷2, ÷4, ÷8. [2] bypass: clk_out is the reference. [3] gate: gate on lock. [4] safe: safe relock. [7:5] read 0. | 0x04 |
| 6 | OUTSTAT | [0] droop: sticky, set by the synchronised droop pin, write 1 to clear (a set wins). [1] droop now, synchronised (live). [2] ack from outdiv, synchronised (live). | 0x00 |
| 7 | | read 0, writes ignored | |

STATUS has no free bit, so the output stage's status sits in OUTSTAT. The output comes up in bypass, carrying the
reference, so a core has a clock from reset.

A typical start writes NDIV with the channel, then CTRL = 0x01. The logic turns the bias on, takes the band from
its table or searches for it, and raises STATUS.locked when the lock detector is satisfied. For 6.5 GHz, for
example, NDIV = 26 (P = 6, S = 2).

## Specification

Every row of the specification and the project's own rows, per corner, with the least margin over all corners.
Rows still open are listed under Pending at the end.

<!-- datasheet:spec begin: generated by scripts/datasheet.py; do not edit by hand -->
| row | what it holds | limit | tt | ss | ff | least margin | source | status |
|---|---|---|---|---|---|---|---|---|
| range_low | lowest frequency reached, slowest band, transistors | ≤ 5 GHz | not measured | not measured | not measured | not measured | – | not in this run, pending |
| range_high | highest frequency reached, fastest band, transistors | ≥ 8 GHz | not measured | not measured | not measured | not measured | – | not in this run, pending |
| band_overlap | least overlap of adjacent bands, as a share of the band's own range, transistors | ≥ 20 % | not measured | not measured | not measured | not measured | – | not in this run, pending |
| prescaler_div4 | highest input frequency divided exactly by 4, transistors, doubled wire loads | ≥ 8.8 GHz | – | 11 (temp=105) | – | 2.2 GHz at ss cwire=3e-16 temp=105 | schematic | met |
| prescaler_div5 | highest input frequency divided exactly by 5, transistors, doubled wire loads | ≥ 8.8 GHz | – | 14.65 (temp=105) | – | 5.85 GHz at ss cwire=3e-16 temp=105 | schematic | met |
| divider_counts | channels N = 20 to 32 whose output period is not N input periods, transistors | ≤ 0 channels | not measured | not measured | not measured | not measured | – | not in this run, pending |
| cold_lock | power-up to 100 ppm, band search included, worst channel, model | ≤ 3 us | 2.336 | 2.644 | 2.584 | 0.356 us at ss | model | met |
| relock | channel change with a valid table entry to 100 ppm, worst change, model | ≤ 1 us | 0.336 | 0.512 | 0.192 | 0.488 us at ss | model | met |
| phase_margin | least phase margin over every band, channel and passive spread, after pump scaling, model | ≥ 50 deg | 59.94 | 60.52 | 58.45 | 8.45 deg at ff | model | met |
| jitter | integrated random jitter 1 to 125 MHz at 8 GHz, estimate from simulated sensitivities and device noise, model | ≤ 5 ps | 1.531 | 3.005 | 0.955 | 1.995 ps at ss | model estimate | met |
| ref_spur | reference spur from the pump bench with the oscillator's gain | ≤ -35 dBc | -51.08 | -51.41 | -48.22 | 13.22 dB at ff | model estimate | met (stretch) |
| spe_mismatch | worst static phase error over ten fixed-seed threshold draws, 15 mV sigma on minimum devices, transistors | ≤ 40 ps | 18.98 | – | – | 21.02 ps at tt | schematic | met |
| lock_typical | divider frequency error over the run's last 16 reference cycles, transistors | ≤ 100 ppm | 17.029 | – | – | 82.97 ppm at tt | schematic, settling run | met |
| lock_corners | divider frequency error over the run's last 16 reference cycles, transistors | ≤ 100 ppm | 17.029 | 16.628 | 11.627 | 82.97 ppm at tt | schematic, settling run | met |
| transistor_check | wrong divider counts or wrong correction signs over ten reference cycles on transistors: from the whole loop run, or in the two-run form from ten cycles started in lock | ≤ 0 errors | 0 | 1 | 0 | -1 errors at ss | schematic | not met, pending |
| static_phase_error | magnitude of the mean reference-to-feedback offset at the PFD in lock, untrimmed, transistors | ≤ 40 ps | 10.035 | 12.407 | 7.525 | 27.59 ps at ss | schematic, settling run | met |
| model_agreement | model against transistors on the settling time of the initial phase error | ≤ 20 % | 4.08 | 3.64 | 10.26 | 9.74 % at ff | model against the settling run | met |
| power | supply power in lock at 8 GHz, transistors | ≤ 12 mW | 0.626 | – | – | 11.37 mW at tt | schematic | met |
| divider_power | prescaler, counters and retiming flop at 8 GHz, transistors | ≤ 1 mW | 0.0163 | – | – | 0.9837 mW at tt | schematic | met (stretch) |
| logic_bench | failed checks of the self-checking bench, impossible calibration included | ≤ 0 checks | 0 | – | – | 0 checks at tt | RTL in Icarus | met |
| logic_reset | outputs unknown after reset in Icarus | ≤ 0 outputs | 0 | – | – | 0 outputs at tt | RTL in Icarus | met |
| flow_violations | detailed-route violations of the routed logic | ≤ 0 violations | 0 | – | – | 0 violations at tt | layout | met |
| flow_setup | worst setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.3996 | – | – | 0.3996 ns at tt | layout | met |
| flow_hold | worst hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.0195 | – | – | 0.0195 ns at tt | layout | met |
| spe_mismatch_corners (own) | worst static phase error over ten fixed-seed threshold draws at the pump table's smallest code and both window edges, each moved in and out by the comparator offset allowance, transistors | ≤ 40 ps | 18.98 | 26.546 | 17.921 | 13.45 ps at ss | schematic | met |
| prescaler_rail (own) | divider and prescaler periods miscounted at N = 32 at the highest frequency any band usable for N = 32 reaches with vctrl at vdd, transistors | ≤ 0 periods | 0 | 0 | 0 | 0 periods at tt | schematic | met |
| output_rail (own) | output-stage divider periods miscounted at each ratio from 1 to 16 at the highest frequency any band usable for N = 32 reaches with vctrl at vdd, transistors | ≤ 0 periods | 0 | 2 | 0 | -2 periods at ss | schematic | not met |
| vwin_offset (own) | largest trip-point offset of either window comparator from the bias's threshold, nominal and ten fixed-seed threshold draws, transistors | ≤ 20 mV | 16.17 | 16.92 | 16.78 | 3.08 mV at ss | schematic | met |
| phase_margin_mismatch (own) | least phase margin over every band, channel and R and C spread of 20 % with the pump current of the lowest or the highest of ten fixed-seed threshold draws on the pump and bias at the table's smallest code, whichever gives less, model | ≥ 50 deg | 59.1 | 59.84 | 57.47 | 7.47 deg at ff | model | met |
| pump_current_spread (own) | largest deviation from nominal of the pump current (mean of up and down, the table's smallest code, mid-rail) over ten fixed-seed threshold draws, at ff the worse of 0 and 105 degC, transistors | ≤ 10 % | 6.89 | 5.46 | 7.52 | 2.48 % at ff | schematic | met |
| output_overspeed (own) | worst excess of the output clock (ring frequency over the ratio in force, each reference period it runs) over N x 250 MHz over OUTCTRL's ratio, through cold lock, channel changes, tracking steps, a search asked for, changes of mode and the relock after a loss of lock, gate or safe relock on, at the tt, ss and ff fits, model | ≤ 1 % | 0.167 | – | – | 0.833 % at tt | RTL in Icarus | met |
| output_switch (own) | output periods shorter than the shorter programmed period, phases shorter than 45 % of it, and settled periods off the new programmed period, over every ratio change both ways, bypass, gate and droop at the two phases around each synchroniser's edge, transistors | ≤ 0 periods | 0 | 0 | 0 | 0 periods at tt | schematic | met |
| output_duty_div1 (own) | largest departure of the output's duty cycle from 50 % at divide by 1, 8 GHz in, whole periods in steady state, transistors | ≤ 5 % | 2.093 | 2.763 | 1.617 | 2.237 % at ss | schematic | met |
| output_duty_div2 (own) | largest departure of the output's duty cycle from 50 % at divide by 2, 4, 8 and 16, 8 GHz in, whole periods in steady state, transistors | ≤ 1 % | 0.669 | 0.139 | 0.676 | 0.324 % at ff | schematic | met |
| output_droop (own) | ring periods from droop rising to the start of the first stretched output period (zero where droop comes inside it), worst of divide by 1, 2, 4 and 8 at the two phases around the synchroniser's edge, transistors | ≤ 4 periods | 3.35 | 3.46 | 3.26 | 0.54 periods at ss | schematic | met |
| output_power (own) | outdiv's and clkmux's supply at 8 GHz divided by 1 into 10 fF, whole output periods, transistors | ≤ 1.5 mW | 0.1647 | 0.1427 | 0.1975 | 1.302 mW at ff | schematic | met |

Rows of `signoff/pucrel.limits.toml` and, marked own, of `signoff/pucrel.toml`, with the values of `spec/values.csv` from the CI run of commit 5a63ea3. Each corner holds the worst value there, with the point it was taken at where the row has several, and a dash where the row is not stated. The margin is the worst value's distance from its limit, in the row's unit.
<!-- datasheet:spec end -->

## Oscillator

The ring is three 40 nm inverters, each loaded by a fixed capacitor, a capacitor gated by a wide slvt PMOS whose
gate is vctrl, and a 5-bit bank of switched capacitors. Raising vctrl turns the gated switch off, so Kvco is
positive. The osc bench tunes every band across the window, which is the comparators' 0.25 to 0.75 vdd moved
inward by their 20 mV offset allowance, and once more at vctrl = vdd. The overlap is the common range of two
adjacent bands over the wider band's range. Kvco at 8 GHz and the ring's power are taken at the band and vctrl
that the bench picks for 8 GHz.

<!-- datasheet:osc begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt 0 °C | tt 105 °C | ss 0 °C | ss 105 °C | ff 0 °C | ff 105 °C |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 (GHz) | 2.4810 | 2.2154 | 1.4714 | 1.3320 | 4.2081 | 3.7106 |
| highest frequency, band 31 (GHz) | 14.8625 | 13.0520 | 10.6781 | 9.4802 | 19.8847 | 17.3095 |
| least overlap of adjacent bands (%) | 43.11 | 47.29 | 33.76 | 38.36 | 54.17 | 57.30 |
| Kvco at 8 GHz (GHz/V) | 4.9693 | 5.2719 | 7.6848 | 8.8991 | 2.9693 | 3.8628 |
| highest frequency at vctrl = vdd of the bands usable for 8 GHz (GHz) | 9.5374 | 9.6355 | 9.1603 | 9.7276 | 9.2336 | 9.7072 |
| ring and output buffer at 8 GHz (mW) | 0.3631 | 0.3347 | 0.2460 | 0.2275 | 0.5401 | 0.4907 |
| bench CPU (s) | 72.1 | 64.9 | 52.4 | 51.3 | 73.7 | 69.3 |

Schematic figures, CI run of commit 29d9b16 (`spec/osc/*/command.log`).
<!-- datasheet:osc end -->

The ratio of the steepest to the shallowest Kvco across the window exceeds the plan's 1.4:1 (see
`doc/failures.md`), and the pump table carries it (see Loop dynamics). `doc/tuning.png` shows every band's
tuning at tt, drawn by `scripts/plots.py` from the osc bench.

![Ring tuning at tt, bands 0 to 31](tuning.png)

## Divider

The 4/5 prescaler is the E-TSPC 2/3 cell followed by a TSPC divide-by-2, and mod = 1 divides by 5. The P and S
counters, the end-of-count flop and the retiming flop follow it, and every divider bench runs that whole divider
(`circuits/divider.sp`), with the modulus coming from the real swallow counter. Every prescaler period is checked
against the modulus asked at its rising edge, and every output period is counted in input edges.

The prescaler bench holds the divider at N = 32 for divide-by-4 and N = 31 for both moduli, climbs from 8.8 GHz
and halves the last bracket twice, at the slow corner with the doubled wire load its rows are stated at:

<!-- datasheet:prescaler begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | ss 0 °C | ss 105 °C |
|---|---|---|
| divide-by-4 exact up to (GHz) | 12.40 | 11.00 |
| divide-by-4 first failing frequency (GHz) | 13.05 | 11.70 |
| divide-by-5 exact up to (GHz) | 15.50 | 14.65 |
| divide-by-5 first failing frequency (GHz) | 16.35 | 15.50 |
| bench CPU (s) | 54.6 | 68.7 |

Schematic figures with 0.30 fF wire loads, CI run of commit 5a63ea3 (`spec/prescaler/*/command.log`).
<!-- datasheet:prescaler end -->

Divide-by-4 is limited by the P counter, which runs at a quarter of the input, not by the prescaler, whose own
periods are still 4 where the output first miscounts. The divider bench runs every channel at N × 250 MHz, and
the rail bench runs N = 32 at the highest frequency that any band usable for 8 GHz reaches with vctrl at vdd:

<!-- datasheet:divider begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt | ss | ff |
|---|---|---|---|
| channels with a wrong period, N = 20 to 32 | 0 | 0 | 0 |
| clk to fb delay (ps) | 73.2 | 100.3 | 57.1 |
| divider power at 8 GHz (mW) | 0.0161 | 0.0127 | 0.0211 |
| divider bench CPU (s) | 102.6 | 100.8 | 118.7 |
| fastest band usable for N = 32 at vctrl = vdd | 27 | 31 | 20 |
| its frequency at vctrl = vdd (GHz) | 9.2440 | 9.7331 | 9.2396 |
| wrong periods at N = 32 at that frequency | 0 | 0 | 0 |
| rail bench CPU (s) | 22.4 | 10.8 | 22.1 |

Schematic figures, CI run of commit 29d9b16 (`spec/divider/*/command.log`, `spec/rail/*/command.log`).
<!-- datasheet:divider end -->

The rail rows are the project's own. A phase step can drive vctrl to vdd, and the divider must still count
there, or fb would look slow and hold vctrl at the rail.

## Pump, filter and bias

The pump steers a 6-bit current (3.125 µA a step) between the filter and a dump node held at the output by a
rail-to-rail buffer. A unit is 32 NMOS fins at 160 nm, and the bias mirror pair is 16 fins at 320 nm each, so ten
threshold draws move the current by −7.5 % to +6.3 % at the worst corner (ff) where two-fin mirrors moved it by
−44 % to +37 %. The unit current is a reference voltage over a resistor of the
filter's kind, so Icp × R1 does not move with the resistor spread. The filter is R1 = 7.8 kΩ with C1 = 10.4 pF
and C2 = 430 fF, then R3 = 28 kΩ and C3 = 4.5 fF. The zero sits at 1.96 MHz and the C2 pole at 49.4 MHz, a ratio
of 25 for 67.5° of peak phase lead near the 10 MHz crossover. The specification places them at a quarter and four
times crossover (a ratio of 16). The wider ratio gives some 5° more margin where the gain errors push crossover to
12 to 14 MHz, at the cost of a slower relock, and the departure is listed in `signoff/pending`
(`filter-zero-pole`). The loop is sized for Icp × Kvco = 269 µA·GHz/V at N = 32, with the same impedance at
10 MHz as the first filter, so the pump table did not change. The vctrl load of the ring's switches and the vwin
inputs, together with C3, stays within C2/20 (21.0 of 21.5 fF), and the R3C3 pole sits at 27 times crossover. The
preset switches are rvt, which holds their leak at 105 °C to 1.5 to 2.5 nA (about 0.25 ps of static phase error).

The static phase error is measured where it is worst. The pump bench runs at the pump table's smallest code at
every corner, because the bench cannot tell which bands a corner uses and no corner can select less, and at four
vctrl points, both window edges moved inward and outward by the comparators' 20 mV offset allowance. Ten
fixed-seed draws run at each point, each converted with its own pump currents, and the zero-charge offset is
searched on the three worst. Mismatch is delvtrand on every device of refbuf, pfd, cpump and bias, 15 mV sigma on
a minimum device scaled by 1/sqrt(fins × fingers × L/20 nm), seeds 1101 to 1110.

<!-- datasheet:pump begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt | ss | ff |
|---|---|---|---|
| smallest code of the pump table | 10 | 10 | 10 |
| largest code of the pump table | 63 | 63 | 63 |
| static phase error, ten mismatch seeds, four window points, worst (ps) | 18.980 | 26.546 | 17.921 |
| its seed | 1106 | 1102 | 1102 |
| its vctrl (V) | 0.5450 | 0.1463 | 0.1638 |
| static phase error at the window points, nominal, worst (ps) | 6.461 | 12.081 | 4.864 |
| up/down current mismatch, smallest and largest code, nominal (%) | 1.017 | 4.894 | 0.500 |
| up/down current mismatch over the seeds (%) | 5.752 | 5.040 | 6.005 |
| pump current at the smallest code (µA) | 31.595 | 24.758 | 41.898 |
| unit current (µA) | 3.1595 | 2.4758 | 4.1898 |
| dump node offset from the output (mV) | 0.67 | 2.10 | 1.00 |
| pump current over the seeds, largest deviation from nominal (%) | 6.89 | 5.46 | 7.52 |
| bias start from en to the nominal currents (ns) | 40 | 60 | 25 |
| at 105 °C: static phase error over the seeds, worst (ps) | – | – | 17.921 |
| at 105 °C: static phase error at the window points, nominal (ps) | – | – | 7.904 |
| at 105 °C: pump current over the seeds, largest deviation (%) | – | – | 5.74 |
| bench CPU (s) | 64.8 | 67.0 | 139.0 |

Schematic figures, CI run of commit 5a63ea3 (`spec/pump/*/command.log`). A dash marks a corner that the bench does not run.
<!-- datasheet:pump end -->

The same draws move the pump current, and with it the loop gain, from chip to chip. With the large, matched bias
mirror the worst draw is within 10 % of nominal at every corner (a project row, at ff also at 105 °C), and the
model bench's own DC runs of the same draws give the least phase margin with the worst draw's current (a project
row, under Loop dynamics). The fast corner repeats every pump measurement at 105 °C, because its corner
temperature is 0 °C, and its worst static phase error is the worse of the two.

## Window comparators

Each comparator is a continuous preamplifier ahead of a StrongARM latch and a set-reset latch, decided on the
rising reference edge and held for the cycle. The vwin bench finds each trip point by bisection, nominal and over
seeds 2101 to 2110 on every device of vwin and bias, against the bias's real thresholds.

<!-- datasheet:vwin begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt | ss | ff |
|---|---|---|---|
| worst trip-point error, threshold error included (mV) | 16.17 | 16.92 | 16.78 |
| vlo (V) | 0.1773 | 0.1684 | 0.1865 |
| vhi (V) | 0.5237 | 0.4970 | 0.5504 |
| decision delay at 10 mV overdrive (ps) | 106.9 | 150.9 | 81.1 |
| decision delay 2 mV about the trip points (ps) | 115.5 | 161.5 | 87.5 |
| kickback on vctrl, peak (mV) | 1.041 | 0.714 | 1.596 |
| vctrl input capacitance (fF) | 0.295 | 0.230 | 0.340 |
| power at 250 MHz (µW) | 5.69 | 4.41 | 7.90 |
| bench CPU (s) | 35.9 | 32.5 | 36.6 |

Schematic figures, CI run of commit 5a63ea3 (`spec/vwin/*/command.log`).
<!-- datasheet:vwin end -->

The osc window's 20 mV allowance must cover the worst trip-point error, and the bench fails if any draw exceeds
it. The crossings table below gives the same comparison at the four crossings.

## Loop at 8 GHz

The loop bench runs the specification's two-run form at N = 32. The settling run puts the fitted oscillator and
divider around the transistor refbuf, PFD, pump, filter, bias and vwin, from the preset state with the feedback
300 ps late, and runs until the offsets have settled. A short run of the lock band's transistor ring with its
buffer and prescaler then finds the vctrl that gives 8 GHz, and ten reference cycles on the whole transistor loop
start from the settled state moved there, with the feedback first 60 ps early and, after a 100 ps step of the
reference, late, so that every cycle's correction is judged for its sign. The run column names the part of the
bench behind each row.

<!-- datasheet:loop begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | run | tt | ss | ff |
|---|---|---|---|---|
| lock band | fit | 26 | 31 | 18 |
| pump code | fit | 23 | 12 | 34 |
| initial error (ps) | settling | 293.9 | 292.1 | 294.7 |
| frequency error over the last 16 cycles (ppm) | settling | 17.029 | 16.628 | 11.627 |
| settling to within 5 ps (ns) | settling | 196.00 | 220.00 | 156.00 |
| overshoot (ps) | settling | 39.44 | 29.82 | 51.40 |
| static phase error, magnitude of the final offset (ps) | settling | 10.035 | 12.407 | 7.525 |
| settling (ns) | model | 188.00 | 228.00 | 140.00 |
| overshoot (ps) | model | 37.99 | 35.62 | 48.90 |
| model against transistors on settling (%) | both | 4.08 | 3.64 | 10.26 |
| tuned vctrl (V) | ring run | 0.40025 | 0.31549 | 0.40254 |
| ring's error at the tuned vctrl (ppm) | ring run | 2.1 | -87.2 | 28.7 |
| supply power (mW) | transistor cycles | 0.6260 | 0.3669 | 1.0312 |
| wrong counts or correction signs | transistor cycles | 0 | 1 | 0 |
| cycles judged for sign, of ten | transistor cycles | 10 | 9 | 10 |
| zero-charge offset, a cross-check (ps) | transistor cycles | -14.013 | -31.914 | -8.549 |
| pump current from the cycles (µA) | transistor cycles | 53.43 | 13.62 | 106.74 |
| bench CPU (s) | all | 394.2 | 386.4 | 380.5 |

Schematic figures, the settling rows on the fitted oscillator and divider, CI run of commit 5a63ea3 (`spec/loop/*/command.log`).
<!-- datasheet:loop end -->

spe_ps is the settling run's offset, taken where the loop has settled. The cycles' zero-charge offset and pump
current are a cross-check only. The pump current from the cycles is the least-squares slope of each cycle's
charge against its offset, and the early cycles after the start and after the reference step lag the offset, so
it reads low, most at ss (`doc/failures.md`). The pump code is the chip's own pump-table entry for the lock band
and N, as the logic drives it, and the fit measures the pump at that code.

The bench runs at any channel (`--n N` or `PUCREL_CHANNEL=N`). `make loop-channels` runs it at N = 20 and N = 32
at tt, outside CI. Its run at commit 0d3d98c (schematic, the settling rows on the fitted oscillator and divider)
gave:

| figure | N = 20 (5 GHz) | N = 32 (8 GHz) |
|---|---|---|
| lock band | 19 | 26 |
| pump code (table) | 35 | 23 |
| frequency error over the last 16 cycles (ppm) | 16.762 | 17.095 |
| static phase error (ps) | 10.464 | 10.041 |
| model against transistors on settling (%) | 4.00 | 4.08 |
| supply power (mW) | 0.6924 | 0.6634 |
| wrong counts or correction signs | 0 | 0 |
| cycles judged for sign, of ten | 10 | 10 |
| bench CPU (s) | 449.7 | 461.5 |

On the branch that built it, before the matched pump and the ratio-25 filter were merged, the bench at ss with
`PUCREL_CHANNEL=20` gave 0 wrong counts or signs (nine cycles judged). The static phase error is about 10 ps where that
branch gave about 5.7 ps. The ratio-25 filter's zero at 1.96 MHz leaves a slower tail for the settling rule to
stop in, which is the likely cause; the two changes were not run apart. `doc/lock.png` shows the settling run at tt,
drawn by `scripts/plots.py` from the loop bench.

![Settling of a 300 ps error at 8 GHz, tt](lock.png)

## Loop dynamics (model)

The model is fitted at each corner by `scripts/fitsims.tcl` from block simulations: four bands at five control
voltages at the corner's temperature and at 0 and 105 °C, with band 26 held back as a check. The phase margin is
taken over every band usable at the corner and every N, at the lock vctrl and 17 points across the window, with R
and C at ±20 % each way, using the codes of the chip's pump table. The rows under the margin give the case where
it is least.

<!-- datasheet:model begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt | ss | ff |
|---|---|---|---|
| least phase margin (°) | 59.94 | 60.52 | 58.45 |
| at band | 27 | 31 | 20 |
| at N | 31 | 31 | 32 |
| at pump code | 20 | 12 | 29 |
| at vctrl (V) | 0.3289 | 0.3943 | 0.2775 |
| at rscale | 1.2 | 1.2 | 1.2 |
| at cscale | 1.2 | 1.2 | 1.2 |
| crossover there (MHz) | 12.675 | 12.315 | 13.656 |
| largest loop gain error from the design gain (%) | 33.85 | 29.59 | 45.86 |
| least phase margin with the worst mismatch draw's pump current (°) | 59.10 | 59.84 | 57.47 |
| that draw's pump current against nominal | 1.0590 | 1.0505 | 1.0628 |
| cold lock to 100 ppm, worst channel and a first band that fails (µs) | 2.336 | 2.644 | 2.584 |
| relock after a channel change or 0 to 105 °C (µs) | 0.336 | 0.512 | 0.192 |
| failed lock checks | 0 | 0 | 0 |
| oscillator fit, worst error on the held-back band (%) | 0.480 | 0.652 | 0.272 |
| feedback delay (ps) | 60.3 | 68.2 | 48.2 |
| prescaler limit in the fit (GHz) | 30.51 | 21.96 | 30.16 |
| ring's load on vctrl (fF) | 10.17 | 9.15 | 11.83 |
| preset switch to the R1–C1 node (Ω) | 176 | 253 | 129 |
| preset switch to vctrl (Ω) | 21470 | 26655 | 17036 |
| bench CPU (s) | 123.4 | 120.6 | 123.8 |

Model figures, fitted to schematic block runs at each corner, CI run of commit 5a63ea3 (`spec/model/*/command.log`).
<!-- datasheet:model end -->

Cold lock and relock are the RTL's own, run in Icarus through cocotb around the fitted plant (`tb/run_cases.py
--suite model`). The search takes exactly 430 reference cycles (1.72 µs). The cold-lock row includes the
case where the first band the search picks cannot tune, so the early drop and the neighbour retries can set it.
At ff that case did not lock in the CI run of commit 0d3d98c. The failing band (18, held at its mid-rail
7.90 GHz) first sees the feedback nearly a period early after preset, and with no tuning the pump holds vctrl under
the window for 68 cycles while the phase slips. The early drop read vlow and tried band 17, which cannot reach
8 GHz, and cal_fail followed. The sequencer now tries the other neighbour (19) after a dropped retry, and the case
locks in 2.572 µs at ff in the table above. The ratio-25 filter slows relock at ss from 0.344 to 0.512 µs.

## Random jitter and spur (model estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an
estimate from simulated sensitivities and device noise, never from a noiseless run's edge spread. The model bench
(`scripts/noisesims.tcl`, then `python3 -m model jitter`) runs at each corner, at the band and vctrl that the loop
bench uses for N = 32 and the pump table's code:

- the ring's impulse sensitivity from 24 small charge kicks (20 of 0.2 fC and four of 0.4 fC to check linearity)
  into one stage output in one transient, each kick at its own point of the cycle;
- the stage's noise current into that node from .noise at 16 bias points over the cycle, thermal and flicker;
- the pump's output noise with up and down both on (bias included), weighted by the share of the period they
  overlap, and the filter's noise at vctrl with the pump idle;
- the reference path and the retiming flop's output from .noise at their crossing points, over the edge's slew.

Each source is shaped by the fitted loop (the ring and filter by the error function, the pump, reference and
divider by N times the closed-loop response), and the output phase noise is integrated from 1 to 125 MHz at
8 GHz. The reference spur is the vctrl ripple's component at 250 MHz over one period at lock, as narrow-band FM
through Kvco.

<!-- datasheet:noise begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt | ss | ff |
|---|---|---|---|
| random jitter, 1 to 125 MHz at 8 GHz (ps rms) | 1.531 | 3.005 | 0.955 |
| share of the ring (%) | 30.31 | 17.76 | 36.73 |
| share of the pump (%) | 9.89 | 10.70 | 7.01 |
| share of the filter and bias (%) | 31.04 | 54.46 | 24.35 |
| share of the reference path (%) | 28.50 | 16.90 | 31.55 |
| share of the divider (%) | 0.26 | 0.18 | 0.36 |
| phase noise at 1 MHz (dBc/Hz) | -100.95 | -95.07 | -106.26 |
| phase noise at 10 MHz (dBc/Hz) | -98.97 | -92.99 | -103.06 |
| reference spur (dBc) | -51.08 | -51.41 | -48.22 |
| band | 26 | 31 | 18 |
| pump code | 23 | 12 | 34 |
| vctrl (V) | 0.4013 | 0.3172 | 0.3980 |
| Kvco there (GHz/V) | 4.4853 | 9.0322 | 3.0745 |
| CPU of the noise runs (s) | 18.7 | 20.0 | 23.6 |

Model estimates from schematic sensitivity and .noise runs, CI run of commit 5a63ea3 (`spec/model/*/command.log`).
<!-- datasheet:noise end -->

At ss the filter's share is the largest, because the lock band's Kvco is highest there. Two of the source estimates
lean in opposite directions. The reference path's .noise at the DC crossing gives the first buffer stage the
full gain of the later ones, so its share is pessimistic. The retiming flop is dynamic and has no DC crossing,
so only its output inverter is counted, which is optimistic (`noise-divider-edge`). The bench kicks the ring at
the lock vctrl only. `make noise-edges` runs the same estimate at both window edges at ss (`doc/noise_edges.md`). Its run,
made before the ratio-25 filter and the matched pump were merged, kept jitter between 2.703 ps (high edge,
105 °C) and 3.213 ps (the lock point at 105 °C), so the lock point was the worst. `doc/phase_noise.png` shows the phase noise by
source at tt.

![Phase noise by source at tt](phase_noise.png)

## Control logic

`signoff sim signoff/pucrel.toml logic` runs `make lint-rtl` (Yosys with read_slang: no latch, multiple driver
or undriven output), the cocotb cases at the tt, ss and ff fits, and the Icarus reset test. The cases cover every
channel from cold at each fit, channel changes with table hits, a search that cannot succeed, fb stopped from
reset and during a trial, bands beyond the prescaler at ff, bands 0.25 % and 1 % short, targets at 0.1, 0.5 and
0.9 of a band step, the ff fit at N = 20 with the target 2.9 % below a band, a first band that cannot reach, a
drift from 0 to 105 °C with relock, and an out-of-range N. The faults of the third design review have cases of
their own: a channel change two cycles after a tracking step, the search, a trial and a relock each held past its
bound, a tracking request at band 31, a search-again write in lock, a table trial that fails, a second step before
the relock, and 20 thermal cycles at the ff fit (hot on N = 32, cool on N = 20), whose 40 relocks from the table
each came within 0.456 µs in the CI run named below.

<!-- datasheet:logic begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt |
|---|---|
| failed checks of the cocotb cases and the lint | 0 |
| outputs unknown after reset | 0 |
| output frequency above the channel in force, gate or safe relock, worst (%) | 0.167 |
| the same in a loss of lock, stated (%) | 46.047 |
| bench CPU (s) | 178.0 |

RTL in Icarus around the fitted model, CI run of commit 5a63ea3 (`spec/logic/*/command.log`).
<!-- datasheet:logic end -->

The logic is placed and routed by the kit's stock OpenROAD flow for ASAP7 (`flow/`), which times its own slow
and fast corners with a 5 % derate. Its core is sized by CORE_UTILIZATION 40 at a placement density of 0.60, and
the flow bench runs it on one core in CI. A design whose worst setup slack is already negative after clock-tree
synthesis is not routed, and the bench then prints only its setup slack. The table lists every figure the bench
prints; its single column is the one run, which times both library corners.

<!-- datasheet:flow begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt |
|---|---|
| detailed-route violations | 0 |
| worst setup slack, slow and fast corners (ns) | 0.3996 |
| worst hold slack, slow and fast corners (ns) | 0.0195 |
| setup slack at the slow corner (ns) | 0.3996 |
| setup slack at the fast corner (ns) | 0.6084 |
| hold slack at the slow corner (ns) | 0.0273 |
| hold slack at the fast corner (ns) | 0.0195 |
| cells, without tap and fill cells | 2640 |
| core area (µm²) | 748.1 |
| power at the slow corner (µW) | 304.0 |
| power at the fast corner (µW) | 477.0 |
| bench CPU (s) | 518.6 |

Routed logic (layout), CI run of commit 5a63ea3 (`spec/flow/*/command.log`).

![Layout of the control logic](layout.png)
<!-- datasheet:flow end -->

## Output stage

The output stage sits between obuf and clk_out, outside the loop. outdiv divides the ring clock by 1, 2, 4, 8 or
16 with every divided clock rising on the same ring edge, and turns a path on or off only while its own clock is
low, so no ratio change cuts a phase short. clkmux switches between the divided clock and the reference, each
side through a two-flop synchroniser on its own clock's falling edges, a side starting only after the other has
stopped. Its enable stops and starts clk_out after a whole high phase.

| mode | register | clk_out |
|---|---|---|
| ratio | OUTCTRL.div | ring ÷1, ÷2, ÷4, ÷8: 5.0 to 8.0, 2.5 to 4.0, 1.25 to 2.0, 0.625 to 1.0 GHz |
| bypass | OUTCTRL.bypass (set at reset) | the reference, 250 MHz; glitch-free either way |
| gate on lock | OUTCTRL.gate | held low until lock is declared, and from every exit from lock until lock is declared again |
| safe relock | OUTCTRL.safe | held low until the first lock and through every band search; otherwise twice its ratio whenever lock is left |
| droop | pin droop, OUTSTAT.droop | twice the ratio in force within four ring periods (÷8 becomes ÷16; doubling never stacks); the logic holds the doubling until 16 reference cycles after droop falls |

Lock is left by a channel change, a tracking step, a search asked for by CTRL, a change between manual and
automatic, and a loss of lock. With gate or safe set, the logic stops the output or asks for the doubled ratio
first, and changes N, the band or the pump code only once that is in force: six reference cycles after out_en
falls, or when outdiv's ack is seen from the third cycle of the request on. A loss of lock is seen only after the
fact: in the logic bench's loss case (every band 50 % fast at once, gate or safe set) the output ran up to the
excursion in the logic table above for the cycles the lock detector needs.

The output bench drives obuf from an ideal 8 GHz ring clock and runs every switch (each ratio change both ways,
÷8 to ÷16 and back, bypass on and off, gate off and on, droop set and clear, droop during a ratio change) at the two
phases that bracket its synchroniser's sampling edge. Each period must be at least the shorter programmed period
and each high or low phase at least 45 % of it. The droop latency runs from droop to the start of the first
stretched period, in ring periods. The rail bench runs outdiv at every ratio at the rail frequency. The stage's
power is stated apart from the loop's, whose benches load obuf with the stage's input as a capacitance.

<!-- datasheet:output begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt | ss | ff |
|---|---|---|---|
| periods or phases breaking the rule over every switch | 0 | 0 | 0 |
| duty cycle at ÷1, deviation from 50 % (%) | 2.093 | 2.763 | 1.617 |
| duty cycle at ÷2 to ÷16, worst deviation from 50 % (%) | 0.669 | 0.139 | 0.676 |
| droop to the first stretched period, worst (ring periods) | 3.35 | 3.46 | 3.26 |
| stage power at 8 GHz, ÷1 into 10 fF (mW) | 0.1647 | 0.1427 | 0.1975 |
| load on obuf (fF) | 0.542 | 0.475 | 0.633 |
| bench CPU (s) | 357.7 | 283.1 | 462.6 |

Schematic figures, the output stage behind obuf from an ideal 8 GHz ring clock, CI run of commit 5a63ea3 (`spec/output/*/command.log`).
<!-- datasheet:output end -->

![clk_out through a ratio change, a bypass switch and a droop, output bench at tt](output.png)

## Power by block

Each bench measures its own block at its own operating point, so the blocks do not add up to the whole loop
exactly. The ring and its output buffer are measured at the band and vctrl that give 8 GHz, the divider at
N = 32 and 8 GHz, and the reference path, PFD, pump, filter and bias at the pump table's smallest code, with
vctrl at vdd/2 and the feedback at its zero-charge offset, at 250 MHz. The whole-loop row is the supply over the
loop bench's ten transistor cycles at 8 GHz, and the long-loop table below gives the same on the co-simulated
loop at tt. The logic's rows are the flow's power report at its own slow and fast library corners, with ref_clk
at 250 MHz, fb at its 1 GHz constraint and the flow's default switching activity. The flow runs once, so they
sit in the tt column.

<!-- datasheet:power begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt | ss | ff |
|---|---|---|---|
| ring and output buffer at 8 GHz, 0 °C (mW) | 0.3631 | 0.2460 | 0.5401 |
| ring and output buffer at 8 GHz, 105 °C (mW) | 0.3347 | 0.2275 | 0.4907 |
| divider at 8 GHz, N = 32 (mW) | 0.0161 | 0.0127 | 0.0211 |
| refbuf, PFD, pump at its smallest code, filter and bias, 250 MHz (µW) | 252.29 | 191.76 | 352.60 |
| window comparators at 250 MHz (µW) | 5.69 | 4.41 | 7.90 |
| whole loop in lock at 8 GHz, ten transistor cycles (mW) | 0.6634 | 0.4011 | 1.0725 |
| control logic, routed, the flow's slow corner (µW) | 207.0 | – | – |
| control logic, routed, the flow's fast corner (µW) | 326.0 | – | – |

Schematic figures, the logic's from its layout, CI run of commit 29d9b16 (`spec/divider/*/command.log`, `spec/flow/*/command.log`, `spec/loop/*/command.log`, `spec/osc/*/command.log`, `spec/pump/*/command.log`, `spec/vwin/*/command.log`). A dash marks a corner that the bench does not run.
<!-- datasheet:power end -->

## Long run with the control logic (make long-loop)

`make long-loop` runs the whole transistor loop and its output stage at tt (every analog block transistors,
N = 32) with the control logic co-simulated through ngspice's d_cosim on Icarus (`tb/cosim/`). The wrapper boots
the logic as the chip would. Its first write sets OUTCTRL to gate on lock at ÷1, then it writes the band and pump
code that the loop bench picks at tt (manual start) and CTRL run. The sequencer turns the bias on at the 7th
reference edge, writes the band at the 18th, and releases preset and writes the pump code at the 23rd. The logic
drives every code pin and the stage's div, sel and out_en pins through two transistor inverters, and reads the
reference at the PFD, fb, vlow, vhigh and outdiv's ack through bridges; droop is held low. The run goes in 100 ns
segments, each started from the state the last one left, and stops 17 cycles after locked rises. clk_out must
show no rising edge before lock is declared, and after it every period must be at least 125 ps and every phase at
least 45 % of that.

The run below was made on commit 4d80a2c, whose outdiv is the one before its droop hold (droop is held low here,
and the hold changes nothing else). At about 1,000 CPU s a segment it needs some 13 segments to lock, and the
table gives the figures of its last finished segment. An earlier run, on the control logic before its lean rework
and without the output stage (commit 9ad3ff9), declared lock 1.186 µs after rst_n rose.

<!-- datasheet:long-loop begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | value |
|---|---|
| preset released and pump code written (reference edge) | 23 |
| first offset after the release (ps) | -232.8 |
| locked asserted after rst_n rises (µs) | none |
| frequency error over the last 16 cycles (ppm) | 0.413 |
| mean offset over the last 16 cycles, magnitude (ps) | 10.793 |
| supply power over the last 16 cycles (mW) | 0.7536 |
| vctrl at the end of the run (V) | 0.39771 |
| clk_out rising edges before lock is declared (gate on lock) | 0 |
| clk_out periods judged after lock | none |
| clk_out periods or phases short of 125 ps or 45 % of it after lock | none |
| clk_out frequency after lock (GHz) | none |
| end of the run (ns) | 900.0 |
| segments | 9 |
| CPU of the run (s) | 9201 |

Schematic with the logic in Icarus, make long-loop at tt on commit 4d80a2c. The run stopped before its planned end, so these are the figures that `longloop::figures` reads from the state after its last finished segment (`seg8.state`); its last 16 cycles are the last 16 before that point.
<!-- datasheet:long-loop end -->

The lock detector needs 256 cycles within one count with vctrl inside the window before it declares lock, so
clk_out stays low for at least that long after the preset opens in gate-on-lock mode.

## Whole transistor loop (make full-loop)

`make full-loop` runs the whole transistor loop at N = 32 from the loop bench's preset codes and a 300 ps error,
every block as transistors with the codes held, at each corner outside CI. Its first segment is sized from the
model's settling of that error, and where the run has not settled by the specification's rule it continues from
every net of the last segment, 20 cycles at a time. The ring is tuned to 8 GHz from the fit's lock vctrl first,
and the pump's replica and dump nodes start settled. The check of counts and correction signs uses the run's own
last cycles.

<!-- datasheet:full-loop begin: generated by scripts/datasheet.py; do not edit by hand -->
| figure | tt | ss | ff |
|---|---|---|---|
| lock band | 26 | 31 | 18 |
| pump code | 19 | 9 | 28 |
| initial error (ps) | 296.3 | 289.2 | 301.4 |
| frequency error over the last 16 cycles (ppm) | 19.248 | 5.850 | 14.675 |
| settling to within 5 ps (ns) | 188.00 | 244.00 | 132.00 |
| overshoot (ps) | 55.92 | 57.91 | 68.63 |
| static phase error, magnitude of the final offset (ps) | 5.699 | 5.518 | 4.433 |
| model against the whole loop on settling (%) | 8.51 | 8.20 | 6.06 |
| supply power over the last 16 cycles (mW) | 0.6737 | 0.4339 | 1.0546 |
| wrong counts or correction signs | 0 | 0 | 0 |
| cycles judged for sign, of ten | 9 | 9 | 9 |
| reference cycles run | 78 | 116 | 57 |
| bench CPU (s) | 2358.5 | 2428.3 | 1499.8 |

Schematic figures, the whole transistor loop, make full-loop on commit e483b22 (`build/full-loop/tt/spec/loop/tt/command.log`, `build/full-loop/ss/spec/loop/ss/command.log`, `build/full-loop/ff/spec/loop/ff/command.log`).
<!-- datasheet:full-loop end -->

## Wire loads

Every figure above except the prescaler's is taken with 0.15 fF on every local net. `doc/wire_loads.md` runs
the benches again with the doubled 0.30 fF (the prescaler at 0.15 fF) and gives how each margin moves.

<!-- datasheet:wire-loads begin: generated by scripts/datasheet.py; do not edit by hand -->
| block | figure | corner, °C | limit | 0.15 fF | 0.30 fF | margin moved by |
|---|---|---|---|---|---|---|
| Ring oscillator | f_min_ghz | ss 0 | ≤ 5 GHz (range_low) | 1.4714 | 1.4679 | 0.0035 |
| Ring oscillator | f_max_ghz | ff 0 | ≥ 8 GHz (range_high) | 19.8847 | 18.8988 | -0.9859 |
| Ring oscillator | overlap_min_pct | tt 0 | ≥ 20 % (band_overlap) | 43.11 | 35.93 | -7.18 |
| Prescaler | fmax_div4_ghz | ss 105 | ≥ 8.8 GHz (prescaler_div4) | 16.35 | 11.00 | -5.35 |
| Prescaler | fmax_div5_ghz | ss 105 | ≥ 8.8 GHz (prescaler_div5) | 17.20 (search top) | 12.40 | ≤ -4.8 |
| Whole divider | count_errors | ss 105 | ≤ 0 channels (divider_counts) | 0 | 0 | 0 |
| Whole divider | power_mw | ss 105 | ≤ 1 mW (divider_power, stated at tt, stretch) | 0.0127 | 0.0169 | -0.0042 |
| Divider at the ring's rail frequency | errors | ss 105 | ≤ 0 periods (prescaler_rail) | 0 | 0 | 0 |
| Pump under mismatch | spe_mismatch_ps | ss 105 | ≤ 40 ps (spe_mismatch_corners) | 30.313 | 35.162 | -4.849 |
| Slow-corner loop, two-run form | lock_ppm | ss 105 | ≤ 100 ppm (lock_corners) | 13.166 | 13.683 | -0.517 |
| Slow-corner loop, two-run form | spe_ps | ss 105 | ≤ 40 ps (static_phase_error) | 3.452 | 5.492 | -2.04 |
| Slow-corner loop, two-run form | power_mw | ss 105 | ≤ 12 mW (power, stated at tt) | 0.3830 | 0.3932 | -0.0102 |
| Slow-corner loop, two-run form | transistor_check_errors | ss 105 | ≤ 0 errors (transistor_check) | 0 | 0 | 0 |
| Slow-corner loop, two-run form | settle_agree_pct | ss 105 | ≤ 20 % (model_agreement) | 3.64 | 1.85 | 1.79 |
| Slow-corner loop, whole transistor loop | lock_ppm | ss 105 | ≤ 100 ppm (lock_corners) | 5.850 | 0.138 | 5.712 |
| Slow-corner loop, whole transistor loop | spe_ps | ss 105 | ≤ 40 ps (static_phase_error) | 5.518 | 7.171 | -1.653 |
| Slow-corner loop, whole transistor loop | power_mw | ss 105 | ≤ 12 mW (power, stated at tt) | 0.4339 | 0.4436 | -0.0097 |
| Slow-corner loop, whole transistor loop | transistor_check_errors | ss 105 | ≤ 0 errors (transistor_check) | 0 | 0 | 0 |

At 0.30 fF every figure with a row stays within its limit.

For every figure with a row, the point where 0.30 fF moves its margin down most (or up least), from the generated tables of `doc/wire_loads.md` (schematic, `make wire-loads` and `make wire-loads-doc`), whose table of runs names each run.
<!-- datasheet:wire-loads end -->

## Crossings

The three corners pair the specification's extremes one way only. `doc/crossings.md` runs each block's shortest
bench at the four other pairings (slow and cold, fast and hot at low supply, and the passives at +20 % and −20 %
against the opposite process). The table gives each row's least margin over those four cases.

<!-- datasheet:crossings begin: generated by scripts/datasheet.py; do not edit by hand -->
| block | row | limit | closest case | value | margin |
|---|---|---|---|---|---|
| Window comparators (vwin bench) | offset against 20 mV (own) | ≤ 20 mV | ss-rc-low | 17.62 mV | 11.9 % of the limit |
| Window comparators (vwin bench) | vwin_offset | ≤ 20 mV | ss-rc-low | 17.62 mV | 11.9 % of the limit |
| PFD, pump, filter and bias (pump bench) | spe_mismatch | ≤ 40 ps | ff-rc-high | 34.037 ps | 14.9 % of the limit |
| PFD, pump, filter and bias (pump bench) | spe_mismatch_corners | ≤ 40 ps | ff-rc-high | 34.037 ps | 14.9 % of the limit |
| Prescaler (prescaler bench) | prescaler_div4 | ≥ 8.8 GHz | ss-rc-low | 11.0 GHz | 25.0 % of the limit |
| Ring oscillator (osc bench) | range_high | ≥ 8 GHz | ss-rc-low | 10.4511 GHz | 30.6 % of the limit |
| Ring oscillator (osc bench) | range_low | ≤ 5 GHz | ff-hot-low | 3.1123 GHz | 37.8 % of the limit |
| Prescaler (prescaler bench) | prescaler_div5 | ≥ 8.8 GHz | ss-rc-low | 12.4 GHz | 40.9 % of the limit |
| Ring oscillator (osc bench) | band_overlap | ≥ 20 % | ss-cold | 33.76 % | 68.8 % of the limit |
| Whole divider (divider bench) | divider_power | ≤ 1 mW | ff-rc-high | 0.0211 mW | 97.9 % of the limit |

Each row's least margin over the four crossings, closest first, from the generated tables of `doc/crossings.md` (schematic, `make crossings`). A row whose limit is zero is listed only where a case is over it.
<!-- datasheet:crossings end -->

## Pending

What is not met or not built yet, from `signoff/pending`.

<!-- datasheet:pending begin: generated by scripts/datasheet.py; do not edit by hand -->
| item | kind | best figure | reason |
|---|---|---|---|
| `logic-cosim` | open item | – | T6: the sequencer's start sequence does not run in the loop bench's transistor cycles (some 88 ns more of the transistor loop a corner, beyond CI's two-core budget), so in CI the cycles take the pump table's codes; make long-loop runs the whole transistor loop with the output stage in gate-on-lock mode and the logic co-simulated, outside CI, at about 1,000 CPU s a 100 ns segment and some 13 segments to lock; its run at tt on the present logic was started but had not reached lock when this list was written (the datasheet gives how far it came), and ss and ff have not been run |
| `noise-divider-edge` | open item | – | the retiming flop has no DC crossing, so the divider's edge noise counts only its output inverter (optimistic), while the reference path's counts the first stage through the full DC gain (pessimistic) |
| `filter-zero-pole` | open item | – | the specification's filter has its zero at a quarter and its pole at four times crossover (a pole-to-zero ratio of 16); design review U8 and the plan raise the ratio to 25 for 67 deg of peak phase lead (R1 7.8k, C1 10.4p, C2 430f: zero 1.96 MHz and pole 49.4 MHz, 0.2 and 4.9 times the 10 MHz crossover), which lifts the least phase margin from 53.0 to 58.3 deg (ff, model bench) and slows relock at ss from 0.344 to 0.524 us; the departure from the specification's wording stays listed |
| `pump-updn-code63` | open item | – | at code 63 and 0.8 vdd the up current falls 17.8 % behind the down current at the ss crossing with R and C 20 % low (4.9 % at nominal R); wider up switches bring it to 2.1 % but stretch the PFD's pulses and raise the tt worst static phase error from 18.9 to 27.8 ps; no row holds it, and at ss the table gives code 63 to no band in use |
| `output-phases-window` | open item | – | make output-phases (commit 1d48d3c) counts one break at tt and one at ff, both in the case of droop two ring periods into a change from divide by 2 to 4 at drawn phase 6: the bench's window for that two-step case ends inside the held 1.5 ns period, so the last period before the next switch reads 1,500 ps where 1,000 ps is programmed; no period or phase is short; the window must allow three periods of the intermediate ratio, as a single doubling has |
| `pucrel:spec:range_low` | locked row, ≤ 5 GHz | not measured | at ss and 0 degC the osc bench's band 1 run stopped with a time step too small on vctrl (7.98 ns), so the corner gave no figure; it came after obuf's load fell from 10 fF (clk_out, now behind clkmux) to the output stage's 0.63 fF, which makes obuf's edges faster than the bench's step handles there; the other five runs meet the row; a trial with obuf's last stage at 5/4 fins in place of 14/12 (a scratch copy of commit b6e82dc, signoff sim osc at ss and 0 degC, not committed) ran through with f_min 1.471 GHz, f_max 10.672 GHz and 33.39 % overlap, so the fix is obuf resized for the load it now drives, with every bench rerun on it |
| `pucrel:spec:range_high` | locked row, ≥ 8 GHz | not measured | the same stopped run at ss and 0 degC (see range_low) |
| `pucrel:spec:band_overlap` | locked row, ≥ 20 % | not measured | the same stopped run at ss and 0 degC (see range_low) |
| `pucrel:spec:divider_counts` | locked row, ≤ 0 channels | not measured | at ff the N = 32 run read its first prescaler period as 3 input periods (every later one right) and two channels broke at 50 points a cycle before a retry ran, after obuf's load fell from 10 fF to the stage's 0.63 fF (faster driver edges from the same start state); tt and ss count every period; to fix with the obuf resize above |
| `pucrel:spec:transistor_check` | locked row, ≤ 0 errors | 1 errors at ss | at ss one of the nine judged transistor cycles had a wrong count or sign, after the same change of obuf's load (the ring tuned to 8 GHz within -87 ppm); a rerun of the loop bench at ss on commit b6e82dc gave the same (431.5 CPU s); tt and ff are clean; which cycle and which check has not yet been looked into |

Items of `signoff/pending`, the reasons as written there. A locked row's best figure is its worst value in the CI run of commit 5a63ea3.
<!-- datasheet:pending end -->
