# Output stage bench

The output bench (`benches/output.tcl`) judges outdiv and clkmux as the chip drives them. An ideal 8 GHz sine
goes through obuf, whose output also carries the prescaler's clock input and feeds outdiv's `in`. outdiv drives
clkmux, and clkmux's `out` carries 10 fF plus a wire. The reference is an ideal 250 MHz pulse through refbuf. The
logic's levels (div2, div1, div0, sel, en) and droop are PWL sources with 20 ps edges. outdiv and clkmux have
their own supply source, so their power is measured apart from the buffers.

## Runs

The bench makes four kinds of run. Only the steady run and the demo hold the whole stage. The switches run in a
deck for each block, because neither block's switches depend on the other's state and clkmux is a fifth of the
stage's devices.

| run | deck | contents | largest step | simulated ns | CPU s at tt |
|---|---|---|---|---|---|
| steady | `benches/output_load.sp` | whole stage at divide by 1, presc45 instance, sense sources | 2.5 ps | 2.45 | about 10 |
| outdiv, one per phase | `benches/output_div.sp` | obuf and outdiv, clkmux's pll input as a capacitor | 5 ps | 51.3 | 92.9, 90.7 |
| clkmux, one per phase | `benches/output_mux.sp` | clkmux, ideal divided clock, refbuf | 2.5 ps | 26.3 | 13.8, 16.1 |
| demo, tt only | `benches/output.sp` | whole stage | 5 ps | 18.6 | 37.4 |

The steady run gives the stage's power at divide by 1, the duty cycle at divide by 1 and outdiv's input load
(`in_load_ff`). It also measures the loads that the switch decks put in place of the missing blocks (the
prescaler's clock input on obuf, clkmux's pll input on outdiv's output), outdiv's output edges (10 to 90 % times
and duty cycle) for clkmux's ideal clock, and the edges of `in`, of outdiv's output and of the reference, from
which every switch is placed. At tt outdiv's output rises in 9.2 ps and falls in 7.2 ps (10 to 90 %) with a
51.7 % duty cycle, and clkmux's pll input is 0.485 fF.

outdiv's deck takes every ratio change both ways (1 and 2, 2 and 4, 4 and 8, 1 and 8, 8 and 16 by div2), droop set
and clear at 1, 2, 4 and 8, and droop arriving two ring periods into a change from 2 to 4, judged at outdiv's
output. clkmux's deck takes gate off, gate on, bypass on and bypass off at divide by 1, judged at `out`. Its pll
is a pulse source with linear ramps over 1.25 times outdiv's measured 10 to 90 % times, the measured high time at
mid-rail, and its falls on the measured falls of outdiv's output, so clkmux's pll synchroniser sees the same
sampling edges as in the whole stage.

Each control crosses mid-rail 3 ps before the sampling edge of its synchroniser in one run of each deck and 3 ps
after it in the other. outdiv samples on the rising edge of `in`, and clkmux on the falling edges of `pll` and of
`ref`. A switch is given its synchroniser's delay and a wait for the slower clock's period boundary, then 1.1 new
periods, so each case holds the change and about two whole new periods. With `PUCREL_OUTPUT_PHASES=8` the bench
makes eight runs of each deck instead, each switch at a phase drawn from a fixed seed over one period of its
synchroniser's clock (`make output-phases`, outside CI, table in `doc/output_phases.md`).

The demo runs at tt only (the bench reads `SIGNOFF_CORNER`), and not with the drawn phases. It changes the ratio
from 1 to 2, sets droop and switches bypass on, and stops once `out` has followed one whole reference period. Its
outdiv switches are judged at outdiv's output like the others. `out` has no rule of its own in the demo, because
the ratio changes reach it as well, and bypass on is judged in clkmux's deck. With droop set, outdiv runs at
divide by 4 when sel rises, and clkmux's pll side lets go only after two pll falls. That is later than the
reference fall 0.6 ns after sel, so the ref side waits for the next two falls and `out` follows the reference
10.5 ns after sel, one reference period later than from divide by 1.

## Step

Trap places its own points on every edge, so the largest step bounds the flat parts and the first point after
each control edge. clkmux's deck keeps 2.5 ps, because at 5 ps a period through bypass on came out 1.5 ps short in
the earlier whole-stage bench. outdiv's deck runs at 5 ps. The table compares the same tt run with outdiv's deck
at 5 ps and at 2.5 ps (commit fd452ff, `PUCREL_OUTPUT_DIV_STEP=2.5e-12` for the second). Every switch's worst
period share agrees within 0.002 and its worst phase share within 0.006, and the 5 ps run is the lower one
wherever they differ. The duty cycle at divide by 2 and above reads 0.29 points worse at 5 ps.

| figure | 5 ps | 2.5 ps |
|---|---|---|
| short_phases of outdiv's and clkmux's decks | 0 | 0 |
| duty_div2_pct | 0.673 | 0.382 |
| droop_latency_periods | 3.35 | 3.33 |
| worst period share, div 1 to 2 | 0.997 | 0.999 |
| worst phase share, droop during div 2 to 4 | 0.493 | 0.499 |
| worst phase share, div 1 to 2 | 0.480 | 0.482 |
| bench_cpu_s, same mux and demo runs | 315.8 | 440.9 |

The 2.5 ps run's own `short_phases` read 15, all from an earlier form of the demo that judged `out` against the
outdiv rules. Coarser steps were tried on outdiv's deck at tt and stopped within the first 0.1 ns with a time step too
small: 10 ps on obuf's first stage, and 10 ps and 7.5 ps on outdiv's first stage with an ideal pulse on `in`. An
ideal pulse on `in` also costs more than the sine through obuf at 5 ps (3,803 points and 33.6 CPU s against 2,519
points and 27.6 CPU s for 12.3 ns), because the pulse's corners are breakpoints. At ff every outdiv run stops at
5 ps with a time step too small on obuf's first stage and runs again at 2.5 ps, as the whole-stage bench did. At
ff 4 ps stops there too, and 5 ps with an ideal pulse on `in` stops on outdiv's first stage.

## Judgement

Every output period and every high and low phase is judged against the rule of the switch in force where it ends.
The rule's period is the shorter of the two programmed periods. A period must be at least that long and a phase at
least 45 % of it, both less 1 ps of tolerance for the simulator's step. The last whole period before the next
switch must equal the new programmed period, a gated output must stay low, and `ack` must be high exactly while
the doubled ratio is in force. Every such break counts in `short_phases`, and the bench prints on stderr what broke,
where and by how much. The duty cycle is taken over whole periods in steady state, at divide by 1 from the steady
run and bypass off and at the other ratios from outdiv's deck. The droop latency runs from droop's rising crossing
to the start of the first stretched output period, in ring periods, and is zero where droop arrived during that
period.

## Results

Schematic (transistors), from the CI run of commit 5a63ea3 (`signoff run signoff/pucrel.toml` on two cores, outdiv
with its droop hold).

| figure | row limit | tt | ss | ff |
|---|---|---|---|---|
| short_phases | 0 | 0 | 0 | 0 |
| duty_div1_pct | 5 % | 2.093 | 2.763 | 1.617 |
| duty_div2_pct | 1 % | 0.669 | 0.139 | 0.676 |
| droop_latency_periods | 4 | 3.35 | 3.46 | 3.26 |
| power_mw | 1.5 mW | 0.1647 | 0.1427 | 0.1975 |
| in_load_ff | | 0.542 | 0.475 | 0.633 |
| bench_cpu_s | | 357.7 | 283.1 | 462.6 |

The bench cost 357.7, 283.1 and 462.6 CPU s in that run, above the plan's 150 to 200 a corner. Two outdiv runs of
about 51 ns are most of it: the 21 switches of outdiv's program hold about 2.4 ns each, the change and two new
periods, and outdiv costs about 2 CPU s a simulated ns at 5 ps. ff pays twice for its 2.5 ps reruns. An earlier form
of the bench, with the whole stage in every run at 2.5 ps, took 480 to 560 CPU s a corner.

## Eight phases

`doc/output_phases.md` holds each switch's worst period and phase over eight fixed-seed phases at tt, ss and ff,
from `make output-phases` on commit 1d48d3c (outdiv with its droop hold, outdiv's deck at a 2.5 ps largest step;
the three corners were run at once with the target's own command). It cost 1,872.5 CPU s at tt, 1,864.8 at ss and
1,843.9 at ff. No period and no phase is short at any phase of any switch, and the worst droop latency is 3.28,
3.40 and 3.22 ring periods at tt, ss and ff.

| corner | short_phases | what it counted |
|---|---|---|
| tt | 1 | droop during div 2 to 4, phase 6: the last period before the next switch was 1,499.9 ps where 1,000 ps was programmed |
| ss | 0 | nothing |
| ff | 1 | the same case and phase: 1,500.0 ps |

The one count at tt and ff is the bench's, not the circuit's. Droop there comes two ring periods after a change
from divide by 2 to 4, and the held edge makes one period of three base periods (1.5 ns at divide by 4). The
bench's window for that two-step case runs from the second step for the synchroniser and the larger of the two
periods only, so at that phase the next switch starts inside the stretched period. A doubling on its own is given
three old periods; the two-step case needs the same from its intermediate ratio. That change to
`benches/output.tcl` is still to be made (`signoff/pending`, `output-phases-window`).

The earlier sweep, on outdiv before its droop hold and at 5 ps (commits 20f4f63 and c32071c), found droop
latencies of 6.4 to 6.6 ring periods at divide by 4, and periods at divide by 2 read up to 1.6 ps short from the
coarser step; a droop at divide by 1 on ss left a 648 ps gap at one phase. The hold and the finer step remove all
three.

![Output through a ratio change, a droop and bypass on](output.png)

`doc/output.png` comes from the demo of the tt run above (`make output-plot OUTPUT_RUN=build/sim/output_tt_final/spec/output/tt`). Each panel shows clkmux's `out`.
