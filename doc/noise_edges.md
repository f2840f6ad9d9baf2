# Jitter across the control-voltage window

In lock the loop holds 8 GHz, and band tracking keeps vctrl between the window thresholds at 0.25 and 0.75 vdd.
The lock band's tuning curve moves with the die temperature, so vctrl walks across the window while the loop
stays locked. At ss, a part that locked hot in band 31 sits at 0.317 V, and after cooling to 0 °C the same band
holds 8 GHz at 0.1825 V, just inside the low threshold. Kvco and the ring stages' bias both change along the
way.

The model bench's jitter estimate (`noisesims::run`, then `python3 -m model jitter`) runs its kicks and .noise
bias points at the lock point only, which is the band whose 8 GHz point lies nearest mid-rail. `make noise-edges`
runs the same noise runs with vctrl at both window edges, so we can see how far the jitter moves. It runs
outside CI and adds nothing to the model bench.

All figures here are model estimates from schematic simulations (impulse sensitivity from charge kicks, device
noise from .noise), made by `make noise-edges` on branch noiseedges at commit eccd59f.

## What is run

The corner is ss (0.665 V, R and C scaled by 1.2), because that is where the model bench gives the most jitter.
In the CI run of commit d19831c it gave 1.678 ps at tt, 3.213 ps at ss and 1.049 ps at ff.

The target first runs the whole model bench at ss twice, with `--at temp=105` and `--at temp=0`, which are the
two ends of the temperature range. Each run gives a fit at its own temperature and the noise runs at its own lock
point. The edges are the thresholds moved inward by the comparators' 20 mV offset allowance, as in the osc bench
(`scripts/window.tcl`). For each edge, the script looks at every band at both temperatures and picks the band
whose 8 GHz lock point in the fit lies nearest the edge. That is the band in which temperature drift carries
vctrl to that edge.

| edge | vctrl | temperature | band | band's lock point in the fit | ring at the edge, fit | ring at the edge, kick run |
|---|---|---|---|---|---|---|
| low | 0.1863 V | 0 °C | 31 | 0.1825 V | +0.38 % | 8.060 GHz (+0.75 %) |
| high | 0.4788 V | 105 °C | 30 | 0.4569 V | +1.73 % | 8.237 GHz (+2.97 %) |

With vctrl set exactly at the edge and that band, `noisesims::run` repeats every noise run of the model bench.
These are the 24 kicks, the stage's .noise at 16 bias points, the pump, filter and bias, the spur run, and the
reference and divider edges. The pump code is the pump table's code for the band at N = 32. Then
`python3 -m model jitter` integrates the result from 1 to 125 MHz through the loop of that temperature's fit.
The lock points are the model bench's own noise runs, run through the same command again.

Because vctrl sits at the edge and not at the band's lock point, the ring runs a little above 8 GHz. At the high
edge it is 3 % above, within the 5 % that the jitter model accepts. At the lock points the kick run also reads
about 0.5 % above the fit (8.039 and 8.044 GHz). At ss, band 30 reaches 8 GHz at 0.457 V only at 105 °C, so in lock
vctrl comes no closer than 22 mV to the high edge within 0 to 105 °C. The high-edge run therefore lies just past
the worst point that can actually occur.

## Results

Shares are of the integrated phase noise (variance), by source. The noise CPU is that of the noise runs alone.

| point | temperature | band | code | vctrl (V) | Kvco (GHz/V) | jitter (ps rms) | ring | pump | filter and bias | reference | divider | L(1 MHz) (dBc/Hz) | noise CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lock | 105 °C | 31 | 12 | 0.3173 | 9.023 | 3.213 | 16.84 % | 22.42 % | 44.60 % | 15.98 % | 0.16 % | -94.67 | 24.0 |
| high edge | 105 °C | 30 | 15 | 0.4788 | 6.088 | 2.703 | 29.29 % | 18.73 % | 31.88 % | 19.89 % | 0.20 % | -95.43 | 28.7 |
| lock | 0 °C | 30 | 15 | 0.3083 | 7.851 | 2.838 | 14.65 % | 23.09 % | 30.02 % | 32.15 % | 0.09 % | -94.53 | 32.9 |
| low edge | 0 °C | 31 | 12 | 0.1863 | 8.169 | 2.848 | 15.90 % | 18.77 % | 38.37 % | 26.89 % | 0.07 % | -94.09 | 43.5 |

Each model bench run took 133.2 CPU s (105 °C) and 149.4 CPU s (0 °C), and the edge runs took the noise CPU shown
in the table.

## How far the jitter moves

Over the four points the jitter ranges from 2.703 to 3.213 ps, a spread of 0.51 ps, or 16 % of the ss figure. The
largest value is still the model bench's own lock point at 105 °C, so the edges do not raise the jitter row's
figure at ss. It stays at 3.213 ps against the 5 ps limit.

At 105 °C the jitter falls by 0.51 ps (16 %) from the lock point to the high edge. Band 30's Kvco at the high
edge is 6.09 GHz/V against band 31's 9.02 GHz/V at the lock point. The filter and bias noise enters through Kvco²,
so its share drops from 45 % to 32 %. The lower loop gain also leaves more of the ring's own noise in the band,
and the ring's share rises from 17 % to 29 %.

At 0 °C the low edge and the lock point differ by 0.01 ps (+0.4 %). Kvco is nearly the same at both (8.17 and
7.85 GHz/V), so the only change is in how the total splits: the filter's share rises and the reference's falls.

## Notes on the runs

Two of the block decks needed help away from the lock point. The help is given in `scripts/noisesims.tcl`, and
at the lock points neither step runs again, so the model bench runs exactly as before.

- At the low edge (0 °C), the spur run's operating point does not converge from the pump's usual up-source gate
  start of 0.55 vdd, and 0.45 and 0.65 fail as well. The run tries a fixed list of starts in turn, and 0.4
  converges.
- At the high edge (105 °C), the idle pump's leakage pulls vctrl in the filter run 17 mV below the hold's set
  point, which is more than the 10 mV the bias check allows. The set point is moved along the secant until
  vctrl lands within 1 mV. Here the set point is 0.5066 V and vctrl lands at 0.4781 V.

At 0 °C the model bench's own lock rows did not pass in these runs. Its fit put the prescaler's limit at
4.00 GHz, because the fit's prescaler deck timed the output from start-up crossings, so every lock case failed.
The fit now counts every output period after start-up (18.51 GHz there), and a later run of the model bench at ss
and 0 °C on the ratio-25 filter and the matched pump met every row (cold lock 2.444 µs, relock 0.536 µs, least
phase margin 52.33°, jitter 2.606 ps). ss at 0 °C is not one of the sign-off corners. Only the fit and the noise
runs of the runs above are used here.
