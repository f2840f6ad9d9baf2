# Pucrel datasheet (first loop)

Pucrel makes a 5.0 to 8.0 GHz core clock from a 250 MHz reference with an integer-N charge-pump loop. This sheet
covers the analog loop as it stands after the first closed loop: every block is a first-cut transistor design on
the ASAP7 models, simulated as a schematic with ideal resistors and capacitors and 0.15 fF of wire load on every
local net. The control logic, the window comparators, the loop model and the layout are not built yet, so the
rows that depend on them are open (see `signoff/pending`).

Every figure below names the bench and corner that produced it. "Schematic" means ngspice on the schematic
netlists; nothing here comes from a model or an extracted layout yet.

## Operating conditions

| item | value |
|---|---|
| supply | 0.70 V ± 5 % |
| temperature | 0 to 105 °C |
| reference | 250 MHz, CMOS levels |
| output | 5.00 to 8.00 GHz in 250 MHz steps, N = 4P + S = 20 to 32 |
| corners simulated | tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, R and C +20 %), ff (0.735 V, 0 °C, R and C −20 %) |

## Pins

| pin | direction | function |
|---|---|---|
| ref_in | in | 250 MHz reference |
| clk_out | out | core clock, rail to rail, drives 10 fF |
| fb_out | out | divided feedback clock, 250 MHz in lock |
| vctrl | analog | oscillator control voltage (filter output) |
| b4..b0 | in | oscillator band, 0 slowest, 31 fastest |
| icp3..icp0 | in | pump current code, 6.25 µA a step |
| p3..p0, s1, s0 | in | divider counts, N = 4P + S, P = 5 to 8, S = 0 to 3 |
| preset | in | high: vctrl and the R1–C1 node are held at vmid |
| en | in | bias enable |
| vdd, vss | supply | 0.70 V and ground |

## Oscillator

The ring is three 40 nm inverters (36 and 32 fins), each loaded by a 3.2 fF fixed capacitor, a 3.9 fF capacitor
gated by a 126-fin slvt PMOS whose gate is vctrl, and a 5-bit bank of 2.2 to 35.2 fF capacitors switched to vdd
by PMOS devices driven directly by the band bits. Raising vctrl turns the gated switch off, so Kvco is positive.
The figures are from `signoff sim signoff/pucrel.toml osc --corner C` on the schematic, with vctrl between 0.25
and 0.75 vdd.

| corner, °C | lowest (GHz) | highest (GHz) | least band overlap | band for 8 GHz | Kvco at 8 GHz (GHz/V) | highest at vctrl = vdd, bands usable for 8 GHz (GHz) |
|---|---|---|---|---|---|---|
| tt 0 | 2.47 | 14.94 | 54 % | 26 | 4.91 | 9.55 |
| tt 105 | 2.21 | 13.23 | 58 % | 27 | 5.34 | 10.65 |
| ss 0 | 1.47 | 10.72 | 45 % | 30 | 7.54 | 10.64 |
| ss 105 | 1.33 | 9.63 | 50 % | 31 | 8.82 | 9.74 |
| ff 0 | 4.19 | 20.00 | 64 % | 18 | 2.98 | 9.24 |
| ff 105 | 3.69 | 17.51 | 68 % | 21 | 3.92 | 9.72 |

The ring and its buffer draw about 0.35 mW at 8 GHz (tt, 25 °C). The tightest range margin is 8 GHz at ss,
105 °C, where band 31 reaches 9.63 GHz; with doubled wire loads it reaches 9.06 GHz, so an extracted ring
running much below 0.85 of the schematic would lose 8 GHz there.

## Divider

The 4/5 prescaler is the E-TSPC 2/3 cell (mc = 1 divides by 2; its added transistors freeze the first flop in
divide-by-2) followed by a TSPC divide-by-2; mod = 1 divides by 5. The P counter loads P − 4 into a 3-bit down
counter, so p2 is not used. The divider has 158 devices.

| figure | ss 0 °C | ss 105 °C | tt 25 °C | ff 0 °C | run |
|---|---|---|---|---|---|
| divide-by-4 up to (GHz), 0.30 fF wire loads | 17.4 | 18.6 | 24.4 | ≥ 30 | prescaler bench; tt and ff by hand with the same script |
| divide-by-5 up to (GHz), 0.30 fF wire loads | 14.6 | 13.8 | 19.6 | 26.4 | as above |
| channels with a wrong count, N = 20 to 32 | 0 | 0 | 0 | 0 | divider bench |
| clk to fb delay (ps) | 91 | 98 | 72 | 56 | divider bench |

The divider draws 16 µW at 8 GHz (tt), far under the 1 mW stretch row.

## Loop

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

These are the loop bench's figures in the CI run that the README's table comes from (`signoff run`, all benches
sharing eight cores, so the wall times are longer than on an idle machine, where the tt run took about 550 s).

The wrong correction signs fall in the first 40 ns, while the pump's replica and dump nodes, which the
loop bench starts from zero, are still settling (about 36 ns from zero in the pump bench). The loop still locks.
Starting those nodes at vctrl is the next step; until then the row is open.

## Pump and bias

The pump steers a 4-bit current (6.25 µA a step, 16 fins at 40 nm a unit) between the filter and a dump node
held at the output by a 150 µA rail-to-rail buffer; a full-size replica held at the output trims the up
current. Figures from `signoff sim signoff/pucrel.toml pump --corner C` (schematic) and plain ngspice runs of
the pump with its real bias.

| figure | tt | ss | ff |
|---|---|---|---|
| static phase error, ten mismatch seeds, worst (ps) | 8.9 | 10.2 | 7.5 |
| net charge as phase at 0.2 / 0.5 / 0.8 vdd (ps) | 6.2 / 1.4 / −0.5 | 10.3 / 2.1 / −0.5 | 4.6 / 0.4 / −0.8 |
| up/down current mismatch, codes 1 to 15, 0.2 to 0.8 vdd | ≤ 0.43 % | ≤ 0.93 % | ≤ 0.36 % |
| pump current at code 8, 0.5 vdd (µA) | 50.7 | 39.8 | 67.6 |
| PFD, pump and bias power (µW) | 264 | 201 | 371 |
| vmid (V) | 0.3485 | 0.3294 | 0.3669 |
| preset time constant, C1 + C2 (ns) | about 2 | about 3.6 | about 1.2 |

Random jitter, phase margin, cold lock and relock come from the phase-domain model, which is not built yet.
