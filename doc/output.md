# Output stage bench

The output bench (`benches/output.tcl`) drives the stage as the chip does. An ideal 8 GHz sine goes through obuf,
whose output also carries the prescaler's clock input and feeds outdiv's `in`. outdiv drives clkmux, and clkmux's
`out` carries 10 fF plus a wire. The reference is an ideal 250 MHz pulse through refbuf. The logic's levels
(div2, div1, div0, sel, en) and droop are PWL sources with 20 ps edges. outdiv and clkmux have their own supply
source, so their power is measured apart from the buffers.

## Runs

A short steady run comes first (`benches/output_load.sp`). It holds a presc45 instance and outdiv's `in` behind
sense sources and gives the stage's power at divide by 1, the duty cycle at divide by 1, outdiv's input load
(`in_load_ff`) and the prescaler's load. It also measures the edges of `in`, of outdiv's output and of the
reference, from which every switch is placed. The switch runs (`benches/output.sp`) load obuf with the prescaler's
measured capacitance in place of the instance.

Each switch run holds every switch once, in the order below. The gate and bypass switches are judged at clkmux's
`out`. While clkmux is bypassed, the ratio and droop switches run and are judged at outdiv's output, so the two
blocks share the same stretch of simulated time.

| node | switches |
|---|---|
| out | gate off, gate on, bypass on, bypass off (at divide by 1) |
| outdiv's out | each ratio change both ways (1 and 2, 2 and 4, 4 and 8, 1 and 8, 8 and 16 by div2), droop set and clear at 1, 2, 4 and 8, droop arriving two ring periods into a change from 2 to 4 |

Each control crosses mid-rail 3 ps before the sampling edge of its synchroniser in one run and 3 ps after it in
the other. outdiv samples on the rising edge of `in`, and clkmux on the falling edges of `pll` and of `ref`. With
`PUCREL_OUTPUT_PHASES=8` the bench makes eight runs instead, each switch at a phase drawn from a fixed seed over one
period of its synchroniser's clock (`make output-phases`, outside CI).

## Judgement

Every output period and every high and low phase is judged against the rule of the switch in force where it ends.
The rule's period is the shorter of the two programmed periods. A period must be at least that long and a phase at
least 45 % of it, both less 1 ps of tolerance for the simulator's step. The last whole period before the next
switch must equal the new programmed period, a gated output must stay low, and `ack` must be high exactly while
the doubled ratio is in force. Every such break counts in `short_phases`, and the bench prints on stderr what broke,
where and by how much. The duty cycle is taken over whole periods in steady state. The droop latency runs from
droop's rising crossing to the time the first late output rise was due (the rise before it plus the programmed
period), in ring periods.

## Results

Schematic (transistors), `signoff sim signoff/pucrel.toml output --corner CORNER -j 1 --out build/sim/output_CORNER`.
The first tt column comes from commit 1cb7eb0 (outdiv with its lvt counter and late retiming clock), the second
from f86ac5c (the outdiv before that rework), both with a 2.5 ps largest step. The ss and ff columns come from the
earlier outdiv with a 5 ps largest step (commits 438586e and 78a4e9e), which put one period through bypass on
1.5 ps short in an eight-phase run at tt that 2.5 ps and 1.25 ps runs do not show. They have not been run again.

| figure | row limit | tt, 1cb7eb0 | tt, f86ac5c | ss, 5 ps | ff, 5 ps |
|---|---|---|---|---|---|
| short_phases | 0 | 0 | 0 | 0 | 0 |
| duty_div1_pct | 5 % | 2.266 | 2.301 | 3.131 | 1.753 |
| duty_div2_pct | 1 % | 0.301 | 0.446 | 0.212 | 0.564 |
| droop_latency_periods | 4 | 17.38 | 17.29 | 9.39 | 17.24 |
| power_mw | 1.5 mW | 0.1641 | 0.1505 | 0.1290 | 0.1798 |
| in_load_ff | | 0.542 | 0.541 | 0.472 | 0.633 |
| bench_cpu_s | | 560.2 | 475.9 | 257.4 | 471.7 |

The droop row is missed at divide by 4 and 8. outdiv takes droop through its three-flop synchroniser and then
changes path at a period boundary, so the first stretched period comes one whole output period after droop. At tt
(f86ac5c) the latency is 2.25 ring periods at divide by 1 and 3.29 at 2, but 9.29 at 4 and 17.29 at 8. At divide by 8 droop
rises at 17.045 ns, the output still rises on time at 17.209 and 18.208 ns, and the first late rise comes at
20.208 ns (due at 19.208 ns).

At ff (5 ps) every run broke once with a time step too small on obuf's first stage and ran again at 2.5 ps,
which is why ff cost as much as the 2.5 ps run at tt.

![Output through a ratio change, bypass on and a droop](output.png)

`doc/output.png` comes from the tt run of f86ac5c (`make output-plot OUTPUT_RUN=build/sim/output_tt/spec/output/tt`). The top and bottom panels show outdiv's output,
the middle one clkmux's `out`.
