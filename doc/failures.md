# Design failures

Each entry is a failure met while designing, its cause and the fix. Figures are from schematic simulation.

## Oscillator

- **Tuning stopped near 0.4 V.** A narrow gated switch sits in weak inversion at the top of the window, so Cg
  stopped following the ring node and Kvco fell to nothing. The gated load now uses a wide slvt switch (126 fins).
  A resistively switched load was tried as well and tuned too steeply.
- **Operating point failed after `alterparam`.** The sweep reset the ring from `.ic` between control steps and
  ngspice reported a singular matrix. The osc bench starts the ring with a current kick instead.
- **Small bank bits gave a third of their step.** With one switch fin per 0.9 fF the switch RC (about 6 ps) was
  close to the edge time in fast bands. The switches are now 2.7 fins per fF.
- **Fast bands drifted 0.4 % over 10 ns.** The floating plates of open bank switches settle slowly. The bench
  holds the first control step for 6 ns and takes one transient per band.
- **Tuning ratio 7.9:1 with 8 GHz at band 25.** Too wide a ratio wastes bands. A fixed load per stage (Cfix)
  and a smaller bank unit brought it to about 6:1.
- **R2 reach missed by 0.01 points at ss, 0 °C, band 3.** The gated load was raised from 3.4 to 3.9 fF.
- **Kvco slope ratio above 1.4 at the cold corners (1.54 to 1.78).** Not fixed: a 190-fin switch only reached
  1.49 at ss, 0 °C and cost 7 % of the highest frequency at ss, 105 °C. The ratio is not a row of the
  specification. The model's phase margin will carry the spread.

## Loop bench

- **Out-of-step PFD at start.** The divider's first edge after power-up and the PFD's power-up state fall at any
  phase, so the PFD paired each feedback edge with the next reference edge, saw a 3.7 ns lead and pulled the
  ring down. The bench now writes the pump code only once the PFD is idle, and adds or drops one reference
  edge before that moment where a start run shows an unpaired edge.
- **Repeated time points from the XSPICE stand-ins.** The behavioural divider and PFD are event-driven, and
  ngspice writes several rows at one time for their event iterations, which the waveform reader rejects (a
  crossing between equal times has no slope). Those two stand-ins served only in the first all-behavioural runs;
  later bring-up runs kept the transistor divider.
- **Operating point did not converge.** With the dynamic TSPC flops and the PFD keeper the DC solution failed
  (NaN, then "timestep too small" at the first point). The loop starts from initial conditions (`uic`) with the
  reference path and the preset switch in their idle states.
- **Bias start-up counted as a wrong correction.** With `en` raised inside the run, the pump sank charge for about
  12 ns while the bias started, and four cycles were counted as corrections of the wrong sign. The bias is now on
  from the start and the pump code is written when the loop is closed, as the control logic does.
- **Wrong-signed corrections in the first two cycles.** The pump code was written 4 ns before the first compare,
  and the unit sources' gates, charged from the bias lines through one-fin pass devices, took about 10 ns to
  settle. Meanwhile the up branch delivered almost nothing and the reset overlap drained the filter node. The
  bench now writes the code after the first feedback edge and compares from the fourth.

## Divider

- **Divide-by-2 ran at the input rate below 8 GHz at ss, 105 °C.** In the first E-TSPC 2/3 cell, stack nodes
  carrying 0.3 fF of wire load dumped charge into the dynamic nodes. The clocked transistor now sits next to the
  output node in stages 1 and 3 of every flop.
- **Divide-by-5 gave 4 between 6 and 8 GHz at ss, 105 °C.** A supply-gating PMOS froze all of the first flop, and
  on release its frozen internal node moved out of step with the clock. Only the first stage is frozen now,
  through the NOR with mc built into it.
- **"Timestep too small" at the pulse corners** with a 1 ps step. The benches use a 1.3 ps pulse delay and a
  0.97 ps maximum step, and retry once at a slightly smaller step.
- **No operating point for presc45** at tt and at ss, 0 °C. The dynamic nodes have no unique DC solution, so the
  benches start from initial conditions.
- **Second output period N + 1 at ss, 105 °C.** The counters start from an arbitrary state. The divider bench skips
  two output periods before counting.
- **The prescaler bench read ngspice's "Error: measure" lines as a crash** and stopped at ss, 0 °C. A missing output
  edge now counts as "not dividing" at that frequency.

## Pump

- **Wrong-signed net charge in the loop's first cycles (open).** In the loop bench a few cycles in the first 40 ns
  get a net charge of the wrong sign (1 at tt, 3 at ss); at tt, −185 ps of error moved the filter node
  up by 8.6 mV. The pump's replica and dump nodes start from zero in the loop bench, and the pump bench found
  that they take about 36 ns to settle from zero and push up to 16 fC a cycle into the filter meanwhile. That
  is the likely cause. Charge sharing from the turning-on branch's source node was seen too. The next step is to
  start both nodes at vctrl in the loop bench and see whether the cycles clear.
- **PFD without an operating point.** The dynamic TSPC nodes float at DC. Weak keepers on the flop outputs helped
  nominal runs but not mismatched ones (5 of 10 seeds failed at ff), so the pump bench starts from initial
  conditions, with the filter, replica and dump nodes at the held output voltage.
- **Break-before-make steering.** With symmetric up and upb the P source node floated to 0.64 V and the pump
  gave 0.57 fC (11 ps) net a cycle at tt. Ratioed PFD output inverters and slvt switches brought it to 0.05 fC.
- **Replica amplifier could not reach the window edges.** A five-transistor amplifier stalled at 0.507 V against
  0.56 V. A symmetric current-mirror amplifier replaced it.
- **Bias start-up over 100 ns.** 1 pF on the divider tap and a 2 µA amplifier slewing a large pbias node. Smaller
  capacitors, a 10 kΩ divider and separate output diodes brought it to 12 to 26 ns.
- **pctl as a high-impedance node** would take about 1 µs to start and left the up sources on while disabled.
  It is now a diode node that the amplifier pulls on.
- **Mismatch at 39 ps on the first attempt.** The dump buffer's offset reached 47 mV and a half-size replica added
  a 10 % ratio error. A second attempt with larger buffer devices gave −20 to 15 ps; a third, which merged the
  dump node into the matching loop, let the up current wind up by 9 % on 0.5 ns pulses and was dropped. The
  final design (full-size replica, 16-fin units, 150 µA dump buffer, shorter reset) gives 8.9 ps at tt.
- **Replica loop overshot 50 % at code 15.** A half-unit pctl diode and 2 pF on the replica node brought it to
  26 % or less.

## Control logic and its bench

- **At ff the neighbour retry went the wrong way.** The model bench's case whose first band cannot lock holds the
  search's band 18 at its mid-rail frequency (7.90 GHz, 1.25 % slow for 8 GHz) with no tuning. The first PFD
  cycles after preset found the feedback edge nearly a period early, and with no loop gain the pump held vctrl
  below the window for 68 cycles while the phase slipped at the band's frequency error. The early drop (64 cycles
  outside) read vlow and tried band 17, which reaches only 7.96 GHz, then cal_fail. The case had passed on earlier
  fits because the start phase fell the other way. A band that tunes cannot do this, because the loop slews it
  out of the wrong phase within a few cycles. After a dropped retry the sequencer now tries the searched band's
  other neighbour before cal_fail (18, 17, then 19 here, passing 18 for one cycle under the preset), and the case
  locks in 2.572 µs at ff. A table band still falls back to the search after its retry. The first form jumped
  by two bands from the neighbour and cost 119 cells in synthesis; going back over the first band in the
  preset's first cycle reuses the one-band step.

- **Icarus hung at time zero when a search began.** The sequencer's always_comb drove the search's start and
  read the search's next band, which depends on that start, so the block re-ran for ever. The next band is now
  merged in a continuous assignment outside the block.
- **Yosys found a combinational loop from the search's start through done back to the sequencer.** done and the
  result were computed under the start branch. They now depend only on registers.
- **vctrl sat far from vmid while the search counted.** The pump code was driven while preset was held, and the
  pump overpowered the 29 kΩ preset path: vctrl read 0.27 to 0.89 V instead of 0.35 V at tt, and sprang to
  0.14 V when the preset opened. The pump code is now 0 whenever preset is held and goes out as the preset opens.
- **A failing first band was held 117 cycles at the ff fit.** vctrl swung below the window, crossed it, and the
  count of consecutive cycles outside restarted. Search and retry trials now also drop on the total of their
  cycles outside the window (83 cycles in that case); band tracking still needs 64 cycles in a row.
- **Lint gaps with read_slang.** An incomplete always_comb becomes a logic loop rather than a latch cell, and an
  undriven output is tied to x, which `check` alone does not flag. The lint runs `check -assert` and scans the
  netlist for outputs driven by x.
- **The logic never declared lock though the plant was locked.** The testbench rounded an fb rise onto the next
  reference edge and took it as a fall, so the edge count drifted by two. Each rise is now kept 2 ps inside its
  period.
- **The plant's vctrl climbed past vdd.** The pump's up current held its last fitted value beyond the rail, so a
  band that tops out short still reached its target in the model. No up current flows at or above vdd, and no
  down current at or below 0 V.
- **Every simulator run spent some 6 s before the first cycle.** cocotb's assertion rewriting recompiled every
  imported module (numpy and scipy among them) without a bytecode cache. Only the test module is rewritten now.
- **Register writes in the first cycles after reset were lost.** The reset synchroniser holds the logic for two
  cycles after release. The testbench waits four cycles before its first write.
- **A sudden slowing of the plant's bands never asked for a tracking step.** The phase slipped two counts within
  some 15 cycles, which is a loss of lock, long before vctrl had spent 64 cycles outside the window. The tracking
  cases heat the plant slowly (`set_drift`) or hold the comparators' decision in the testbench (`Loop.window`).
- **Heating ramps of 900 cycles lost lock on N = 32 at the ff fit.** The first ramp needs two steps (band 18 to
  20), and at that rate vctrl was still above the window 64 cycles after the first step, which the second-step
  rule takes as a loss of lock. The first heating of thermal_cycles ramps over 1,200 cycles, and the later ramps,
  which take one step each, over 800.
- **A relock could not be judged while the temperature moved.** On a 1,200-cycle ramp the plant's frequency moves
  some 100 ppm a cycle, and the loop's lag alone kept it about 500 ppm off. Each ramp now ends before the channel
  change.
- **Icarus refused a conditional between two enum constants** ("This assignment requires an explicit cast"). It
  is written as an if-else.

## Window comparators

- **Kickback moved vctrl by ±14 mV a cycle.** With the StrongARM inputs on vctrl, the latch's tail and drains
  swung under the input gates, and vctrl has a few fF against the 100 fF of the thresholds, so decisions were not
  monotonic in vctrl. A continuous preamplifier now sits ahead of each latch, and the kickback is about 1 mV.
- **Timestep too small 0.14 ns into the run.** The operating point put the symmetric set-reset latches on their
  metastable point. One side of each latch is a fin stronger, so both outputs come up low.
- **Timestep too small at latch decisions with steps over 5 ps.** ngspice's default chgtol (1e-14 C) exceeds
  every node charge of the latch, so error control stepped across the regeneration. Decks holding vwin set
  `.options chgtol=1e-18`.
- **The trip point moved by up to 3 mV between bisections.** The set-reset latch loaded the StrongARM outputs by
  its own state, which gave 4 to 5 mV of hysteresis. Equal isolating inverters took it under 0.5 mV, and the bench
  toggles vctrl ±2 mV about each trip point to show that the outputs follow.

## Phase-domain model

- **The ring's period was not linear in the band (band 31 2.5 ps slow).** Each open bank switch leaves its
  plate's wire load on the ring node. The oscillator law has a term proportional to the number of set band bits.
- **The temperature law missed by 1.7 % at ss, 0 °C (band 31).** Carrying the corner's fit to other temperatures
  by a scale and a shift misses a gate-load shape that changes with temperature. A whole law is fitted at each
  temperature, each with its own check band.
- **The PFD reset deck found no operating point at ff.** The dynamic flops have no unique DC solution. The deck
  starts from zero with `uic` and clears the flops with a first pair of edges.
- **Gate-only load devices gave a singular matrix.** A BSIM-CMG device with drain, source and bulk on one node has
  no DC path. Each load's drain goes through a resistor.
- **Least margins near 50° at 12 to 14 MHz crossovers.** A pole-to-zero ratio of 16.8 gave 62.6° of peak lead,
  and the half-period sampling delay and R3's pole take 9 to 11° of it at the high crossovers, which come from
  gain errors up to +47 % with R and C at 1.2. The ratio is now 25 (R1 7.8k, C1 10.4p, C2 430f) at the same
  impedance at 10 MHz, so the committed pump table still holds. The least margin rose to 59.70, 60.32 and 58.28°
  (tt, ss, ff; model bench on the filter branch, schematic fits). The lower zero slows lock: cold lock at ss went
  from 2.484 to 2.684 µs and relock from 0.344 to 0.524 µs.
- **The margin table cost 56 CPU-s for a 20 s run.** NumPy's BLAS threads ran beside the bench's own. Importing
  `model` holds NumPy to one thread.

## Pump and bias

- **The pump deck aborted at the first edge with steps over 5 ps.** trtol has no effect with the kit's OSDI
  devices, so only the largest step bounded the step size. The deck sets `chgtol=1e-17`, so the wire capacitors'
  charge error limits steps around the edges, and runs at a 10 ps largest step for two cycles: 5 to 10 s a run in
  place of about 100 s, within 5 aC of a run at 0.5 ps steps.
- **The operating point failed at ff under some seeds.** The PFD's floating dynamic nodes and latches, and a bad
  start for the up source's gate (pctl), defeated gmin and source stepping. The deck sets the PFD flops with
  `.ic`, puts 1 TΩ shunts on floating nodes and `.nodeset` on the replica, dump and pctl nodes, and the bench
  retries from other pctl starts, at most three times.
- **The smallest pump code in use is at ss, not at ff.** At 8 GHz Kvco is 7.6 to 8.8 GHz/V at ss and only 2.9 to
  3.9 GHz/V at ff, so Kvco does not follow C(b) alone. The unit current was sized from all three corners' osc
  data: codes 10 to 18 at ss, 15 to 28 at tt and 21 to 43 at ff.
- **vhi sat up to 9 mV low at ss.** The 8-fin divider switches dropped that much. 32-fin PMOS and 24-fin NMOS
  switches bring both thresholds within 2 mV.
- **The preset switches leaked at 105 °C.** The slvt C1 switch (72 fins) leaked 12 to 20 nA at the window edges,
  about 2 ps of static phase error at the smallest code. It is now rvt with 240 fins: 1.5 to 2.5 nA, with the
  preset at ss 3.33 ns (scratch DC decks, schematic). The pump bench at ss moved by the same amount (hi_out from
  −4.635 to −2.868 ps).

## Divider and prescaler benches

- **Two divider runs at ff break at 50 points a cycle.** N = 24 and N = 25 stop with a time step too small at the
  bench's first driver inverter (node mid), at 9.12 and 5.08 ns. The reruns at 61 points pass, and the broken
  runs cost about 31 CPU s. Changing the solver's damping (`xmu` 0.4) moves the breaks to N = 21 and 26, and
  `itl4` = 50 leaves them where they were. The cause is not found.

- **Divider runs stopped at steps over about 2.5 ps.** ngspice fails to converge on the clock driver's first
  node, which sits near 0 V, with the BSIM-CMG models, whatever the integration method or tolerances. The step is
  held at 2.5 ps with trap, and a run that breaks is tried once more at 1.25 ps. This keeps the divider bench at 8
  to 11 CPU-minutes a corner.
- **A step that divides the clock period exactly aborted at a pulse corner.** The step is the period over 50.37
  points, so no time point lands on a corner.
- **A slow prescaler check.** Twenty periods at every 0.2 GHz step from 4 to 30 GHz cost more than the bench's
  share of CI. The highest frequency is now found by bisection to 0.05 GHz, with every one of eight output
  periods checked after four settling ones.

## Loop bench in the two-run form

- **The settling deck stalled at the start.** ngspice's lossless delay line, used for the feedback path delay,
  drove the step to 1e-14 s. The fitted divider applies the delay as a phase lag instead.
- **Timestep too small at the first reference or feedback edge with steps of 5 ps or more.** The default chgtol
  (1e-14 C) exceeds a wire capacitor's whole charge, so one step spanned a switching edge and the next could not
  converge. `chgtol=1e-18 trtol=3` allows 20 ps steps between edges.
- **A step in the offsets at every segment boundary of the settling run.** The state was read 10 ps early, which
  moved the reference by 10 ps, and the pump's replica and dump nodes restarted at vctrl. The state is read 3 ns
  after a reference edge, both nodes are carried, and extensions are longer than the final window. At ss the
  first version never settled (drift 1.69 ps after 125 cycles).
- **The transistor cycles started out of lock (−103 to −164 ps).** The ring's start from rest kicks vctrl by
  0.1 V for about 2 ns, and a pump on from the start answered those edges. The pump code is written after the
  third feedback edge.
- **The ss probe counted 33 in its third feedback period.** The divider's first periods come at any phase while
  the ring starts. The reference train and the check start at the fourth feedback edge.
- **Phase margin 46° at ff with the first table.** The pump code was set for the Kvco at the lock point, and the
  ring's Kvco halves toward the top of the window at ff (slope ratio 2.1 to 2.2 against the plan's 1.4), so at
  vhi with R and C at 0.8 the loop crossed over at 4.8 MHz. Resizing the filter alone gave 46.03°. The code now
  balances the highest and lowest gain across the window, and the pump current is referred to nominal R, since
  Icp × R1 is fixed.
- **Phase margin 48.6° at ss with the chip's one table.** Codes computed per corner met the row, but the chip
  holds one table, generated from the tt fit, and no band and N used at ss or ff can lock at tt, so every code
  there came from a fallback rule that does not carry across corners (gain up to 94 % high at ss). The table is
  now generated from the tt, ss and ff fits together: 54.39°, 55.01° and 52.99°.

## Counters at ss with doubled wire loads

- **N = 32 stopped at every frequency (ss, 0.3 fF, 0 and 105 °C).** The whole divider held its output high. In
  state 5 the P counter's bit 0 has just toggled high, so its b node is low, and its load of 0 starts on the same
  falling pclk edge that starts b's precharge. The load cut the precharge and left b at 0.33 V. The precharge
  pair in tspc_rdff is now two fins, b reaches about 0.55 V, and N = 32 counts 32 at 8.8 GHz.
- **The P counter, not the prescaler, sets the divide-by-4 limit at ss.** With every period checked on the whole
  divider, divide-by-4 fails at 13.05 GHz (0 °C) and 11.70 GHz (105 °C), where pclk is 2.9 to 3.3 GHz, while the
  prescaler's own periods are still 4. The old figures (16.75 and 13.75 GHz) came from the prescaler alone with a
  timed modulus input. The margin over 8.8 GHz is still 25 %.
- **Early output edge at start-up (ss, 105 °C).** A start-up pulse on pclk raised out before the first input edge
  and loaded the S counter early, so the first period was short. The divider deck now starts from a set state
  (P counter in state 6, S counter idle, pclk, eoc and out low), and the first output period is whole and
  counted.

## Pump at the worst case

- **Seeded charges converted with the nominal current.** The pump current at the smallest code spans −44 % to
  +37 % of nominal over the ten draws, mostly from the bias mirror's Ncp (two fins, 10.6 mV sigma). The bench now
  converts each draw's charge with that draw's own currents.
- **Net charge over current is not the static phase error under mismatch.** At ff, seed 1101 at the outer low
  point read 22.4 ps that way while the real zero-charge offset was 2.3 ps: the charge jumps from +10 aC at
  1.8 ps of feedback lead to +498 aC at zero offset. The bench searches the zero-charge offset on the three rows
  with the largest first estimate and uses the searched values. The jump was the measurement (next note).
- **One cycle read 500 aC instead of 184 aC with 200 ps steps, and later 497.8 aC instead of 48 aC (ff, seed
  1101).** ngspice's `.meas integ` applies Simpson's 1/3 and 3/8 rules to runs of equal steps, and over the
  trapezoidal solver's step-to-step ringing a 1/3-rule segment reads about −2ah/3 (450 aC for 3.4 µA at 200 ps).
  The marker source first added for it only moved the steps, which hid the cause. Every charge is now a trapezoid
  sum, `integ()` in a control block read at the window's ends, in pump.sp, fitosc.sp, noise_spur.sp and
  vwin_edge.sp. A current source into a 1 F capacitor was tried first and rejected, because it changed the
  solver's steps (332 time points for 311). `tests/charge.test` integrates a ringing pulse of known charge, on
  which `.meas integ` reads 0.841 pC for 0.5 pC. Three of the 56 ff charge runs had been hit.
- **First cycle 0.6 ps off the next ones (ss).** The PFD's floating nodes start at their DC leakage level, not at
  their periodic level. A run whose last two cycles disagree by more than 0.5 ps is repeated with more cycles.

## Noise runs

- **The spur deck found no operating point at the low window edge.** At ss, 0 °C and vctrl of 0.25 V or below,
  pctl starts of 0.55, 0.45, 0.65, 0.35, 0.25, 0.2 and 0.1 vdd failed, while 0.4, 0.3 and no nodeset converged.
  The spur run now tries a fixed list of starts (0.55, 0.45, 0.65, 0.4, 0.3), only when the operating point fails.
- **The filter deck missed its hold point at the high window edge.** At ss, 105 °C and 0.479 V the idle pump's
  leak pulled vctrl 17 mV below the deck's hold. After a missed first run the set point moves along a secant,
  aiming within 1 mV (0.7 mV there); the 10 mV bias check is unchanged.
- **`make noise-edges` stopped on a missed row at 0 °C.** A shell loop returned its last `signoff sim` status.
  The edges step now checks the run folders itself and reports a missed row.

- **Kicks turned into a DC current.** ngspice reads a pulse width of 0 as the whole period, and the ring's period
  jumped by 4 % during the kick train. Each kick's peak is now held for 10 fs.
- **Edge shifts swamped by drift.** One baseline over the whole kick run left errors of several ps, because the
  band bank's floating plates drift the period for many ns. Each kick's shift is now taken from lines fitted to
  the edges on each side of it.
- **No operating point with the real loads.** .noise on refbuf failed while it drove the PFD and vwin, whose
  latches have no unique DC state. Their input gates alone now load it.
- **Retiming flop has no DC crossing.** The flop is dynamic, so its output inverter's input floats in DC and the
  sweeps gave NaN. Its qn node is held by a source with the clock low, and only the output inverter's noise is
  taken, which leaves out the stage before it (the divider's share is optimistic).
- **Pump noise rises with frequency.** It peaks near 400 MHz, so a white and flicker split from two points gave a
  negative flicker term. The white level is now the spectrum weighted by the share of each period the pump is on.

## Loop bench, cheaper and judged for sign

- **At N = 20 the transistor cycles failed at tt and ss.** They were armed at a fixed 6.4 ns, which relied on the
  feedback edge coming some 0.6 ns earlier, true only for the divider's start-up at N = 32. At N = 20 the next
  feedback edge came just after the reference stopped copying it, the PFD held down for 3.9 ns and vctrl fell
  from 0.39 to 0.04 V. The deck now waits for the first feedback edge after the arming time and places the
  reference train from it, and it ends the run itself after the tenth cycle.
- **The first cycle's charge read 1 to 2 fC high.** With the arming floor at 5 ns, N = 20 at ss had one wrong
  sign: cycle 1 read +0.064 fC where its −70 ps offset asked for about −2 fC, though its up and down pulses matched
  the next cycle's. Until about 11 ns every compare reads 1 to 2 fC more charge than its pulses give. The ring
  starts from rest and its bank plates take about 10 ns to settle, the likely cause (not probed). The floor is
  9 ns, which costs 7.9 % more time points in the cycles.
- **A 40 ps largest step in the settling deck fails at the first compare** with a time step too small (tt,
  N = 32), and the retry at a smaller charge tolerance costs twice the time, so the step stays at 20 ps.
- **cycles_icp_ua is not the pump current.** It is the least-squares slope of each cycle's charge against its
  offset, and the early cycles after the start and after the reference step lag the offset, most at ss (13.8 µA
  against the 22.5 µA of the pump at its code, while the last cycles give 22 to 23 µA a ps). At tt and ff a
  further shortfall of 10 to 12 % is not explained; charge on cp and vctrl that the sum does not count is a
  candidate not yet tested. It is not Simpson's rule: no current is integrated there.

- **Settling run aborts at a larger time step.** With tmax of 30 ps or more, or chgtol at 1e-16, ngspice stops
  with "timestep too small" at the first feedback edge, where one step spans the edge and the PFD's reset. tmax
  stays at 20 ps and chgtol is 1e-17, with a rerun at 1e-18 for a segment that fails.
- **Ring ripple on vctrl.** The ring puts about 23 mV peak to peak on vctrl at 8 GHz, so per-cycle charges read
  from the filter voltages were off by about 0.2 fC. Each voltage is averaged over two ring periods.
- **Too little charge in the first transistor cycles.** At ss, cycle 1 gave 0.05 fC at +36 ps of offset against
  the 1 to 2 fC expected. The cause is not found (the pump settling after the open start is the likely one). The
  sign check keeps a 10 ps margin, and spe_ps comes from the settling run; the cycles' zero-charge offset is
  printed as a cross-check only.
- **Pump off during the open start.** The old probe and cycles held the pump code at 0 before writing it and
  started the replica and dump nodes at vctrl, so the up-current trim started unsettled. The reference now follows
  the feedback during the open start, so the pump runs at its code, and both nodes are carried over.

## Control logic in ngspice (d_cosim)

- **A segment restarted with uic drew −1.5 A.** The BSIM-CMG inner nodes cannot be set by .ic and start at 0 V with
  uic, so the first step threw vctrl from 0.348 to 0.525 V. Later segments of `make long-loop` start from an
  operating point with the carried nets held instead.
- **Any XSPICE device changes the time step.** ngspice cuts trtol from 7 to 1 for the whole circuit when an A
  device is present. The decks set xtrtol=7 before the run.
- **No reset edge at time zero.** The Icarus shim drives the inputs to 0 before the logic waits on them, so the
  outputs stayed unknown until the first clock. The wrapper makes its own reset edge at 1 fs.
- **Plusargs read as parameters.** `+name=value` in d_cosim's sim_args is taken by ngspice as a parameter, so the
  wrapper reads `+name:value`.
- **The long run was stopped with its helper process.** `make long-loop` ran in the background of a session that
  ended, and the run stopped at 400 ns. It resumes after the last finished segment, which it did.
- **make full-loop's start run held dn for 3 ns.** Its phase put the fitted oscillator's fb edge at t = 0 with
  no reference edge before 3.1 ns, so the PFD held dn and pulled vctrl down 60 mV and the R1–C1 node 80 mV. At ff
  the ring tuning from there ended 1780 ppm off 8 GHz, and at ss the loop swung to −1125 ps. The start run is now
  the settling run's own start, the tuning starts from the fit's lock vctrl, and every filter node starts at the
  tuned vctrl.
- **make full-loop ran past the bench's 90-minute limit.** Each extension reran the whole loop from the start,
  and 72 cycles were too few for the settling rule at ss. The first segment is now sized from the model's
  settling (96 cycles at ss), and an extension continues from every net of the last segment, the ring's nodes
  and the divider's dynamic flops included (3 cycles and 3 resumed matched one 6-cycle run to 0.05 ps a cycle).
- **make full-loop missed the model-agreement row.** The whole-loop path printed no settle_agree_pct, so signoff
  exited 1 and the target stopped after its first corner. The whole loop now prints the model's settling against
  its own.
- **A control-block vector named after a node is replaced on resume.** In `loop_cycles.sp`, after a resume the
  name `period` is the node's vector again, so `meas ... at=$&x` fails with "bad syntax of WHEN". The period is
  read from `v(period)[0]` again after a resume.

## Pump gain under mismatch

- **Phase margin under 50° with the worst draw.** The pump bench's ten draws move the pump current from −44 % to
  +37 % of nominal, mostly through the bias mirror's Ncp (two fins, 10.6 mV sigma), and the phase-margin row
  takes R and C at ±20 % but the current at nominal. With the committed fits and table, the model's least margin
  is 47.8°, 48.1° and 46.5° (tt, ss, ff) at 0.56 of the current and 49.1°, 49.9° and 47.4° at 1.37 (a script run
  of `model.loop.margin_table` on `tests/cases/fit_*.json` with the pump current scaled). Ncp and Nref are now
  16 fins at 320 nm (256 fin-gates each, half the old W/L), Nnd 128 fins at 160 nm, the NMOS units 32 fins at
  160 nm, and every mirror of nbias or pbias shares its diode's length. The draws now move the current by −7.5 %
  to +6.3 % (ff, the pump bench's `seeds.txt`), and the nominal current of every code stays within 2 % of the
  old one, except at ff 105 °C (−2.8 % at mid-rail). The bias loop starts from the dead state in 25 to 60 ns at
  every corner at 0 and 105 °C (`benches/bias_start.sp`, checked by the pump bench).
- **Longer devices do not keep their W/L current in this kit.** At a fixed W/L the nmos_rvt current rises 10 to
  15 % from 40 to 160 nm (gate at 0.25 to 0.3 V), and the output conductance hardly falls with length (3.95
  against 4.16 µS). So a mirror and its diode must share one length, and length does not buy output resistance.
- **The dump node sat 6 to 10 mV off the output at the window edges.** The tails of the buffer's NMOS half
  collapse at the low edge (its inputs at 0.15 V leave no room), and each half's mirrors worked at unequal drain
  voltages (the PMOS half alone showed +9.5 mV). The second mirror was cut from 32 to 24 fins: dump now stays
  within 3.7 mV of out at 0.2 to 0.8 vdd at every corner and both temperatures.
- **The start deck's dead state had no operating point at 0 °C.** With 100 GΩ shunts the operating point came
  out NaN at tt and ss, before and after the resize alike. The deck uses 10 GΩ shunts.
- **The pump bench's hot pass overwrote the header it was reading.** The 105 °C header copy now goes to the hot
  run folder, and a test checks it.
- **Code 63 at 0.8 vdd (ss, R 20 % low) is still 17.8 % short on the up side.** Doubling the up switches brings it
  to 2.1 %, but their load on the PFD stretches the pulses (up 63 ps, down 95 ps) and raised the tt worst phase
  error from 18.9 to 27.8 ps, and wider down switches raised the large codes' current at 0.2 vdd by up to 7.3 %
  over the table's. Both were reverted (`pump-updn-code63`).

## Logic flow

- **The pump table stopped synthesis.** ORFS stopped with "Synthesized memory size 4096 exceeds
  SYNTH_MEMORY_MAX_BITS", because Yosys reads the pump table's case statement as a ROM. With
  `SYNTH_MEMORY_MAX_BITS = 16384` in `flow/config.mk` the ROM maps to gates.
- **The final-report hook failed at the last step.** `report_units` prints only to the terminal, so appending it
  to a file stopped with STA-0564. `flow/corners.tcl` now captures it with `sta::redirect_string_begin` and
  `sta::redirect_string_end`.
- **A layer adjustment had no effect.** A `FASTROUTE_TCL` given only to the route step changed nothing, because
  ORFS sources it at floorplan.
- **The layout fault was routed before its timing was read.** With the Gray bound written in ns, the flow went
  through detailed routing (some 25 CPU minutes) before the final report showed the negative setup slack. A hook
  at the end of CTS (`flow/cts_timing.tcl`) now writes each corner's slack once ORFS has built the tree and
  repaired timing, and `flow/run.tcl` stops there when the worst setup slack is negative. The fault now stops
  after 184 CPU s at −0.132 ns.
- **The layout plot showed no cells.** Its first version counted the 37,915 via instances of the GDS's top cell
  as cells, and drew outlines with a frame width of 0, which KLayout draws as no frame at all. Cells are now the
  instances that carry the kit's boundary layer (less fill, decap and tap cells), outlined at width 1.
- **The router's time varies by a third between runs.** Every run of the lean logic (2,431 to 2,449 cells, one
  core) left 250 to 470 violations after the first pass, so a second full pass always followed, and where one
  violation outlived the guide passes a stubborn-tiles pass added 160 to 270 s. A fixed 46 µm core at a density of
  0.35 took 966 and 1,355 CPU s, CORE_UTILIZATION 20 at 0.35 took 1,390 s, 40 at 0.60 took 1,017, 1,001 and 995 s, and
  55 at 0.70 took 1,038 s. Pin access took 50 to 85 s a call in the spread core and 90 to 105 s in the
  denser ones, but its first two passes took 590 to 670 s against 440 to 510 s, so the fixed core
  did not win. The flow now sizes its core by CORE_UTILIZATION 40 at 0.60, which takes a third
  of the area, and runs near the 1,000 CPU s aim rather than safely under it. This holds for the lean logic only. The
  older 3,766-cell logic took 2,246 CPU s at 40 and 0.60 against 1,264 and 1,536 s in the fixed core.
- **The layout plot came out black and white.** KLayout's `save_image_with_options` takes monochrome as its last
  argument, which must be passed as False.
- **The flow does not fit CI.** The flow takes 1480 to 1760 CPU s, and 80 % of it is the detailed router: two full
  passes of about 540 s each (636 violations after the first, mostly M2 end-of-line keep-out, then 89), while
  global routing uses only 18 % of M2. The cost follows the cell count (3,766 cells, some 0.36 CPU s each), not
  congestion. Three attempts to shorten it were made. Spreading the cells (a 46 µm core at a density of 0.35 in
  place of 36 µm at 0.6) cut pin access from 153 s to 91 s a call. Preloading jemalloc cut it to about 80 s. Two
  sites of cell padding cut it to 29 s, but the passes themselves did not shorten, and the run was not finished.
  With the flow and its fault, CI on two cores would need some 30 minutes more than its budget leaves, so the
  flow bench runs as `make flow`, outside CI, and its rows stay in `signoff/pending`. Fewer cells are the only
  real cut. In automatic mode the band table's stored pump codes are read from the pump table for the stored
  band and channel, so the code fields and the walk's second pump-table instance might go if that holds in every
  sequence, which would remove roughly a fifth of the cells. The lean logic did that and more (2,445 placed cells), and
  the flow now runs in CI.
- **Yosys with the whole SS library undercounts the flow's cells by a quarter.** ORFS leaves every `xp` cell out
  of the mapping (`DONT_USE_CELLS`), so its synthesis maps the lean logic to 2,285 cells where Yosys with the full
  library gives 1,718. Cell estimates for the flow now come from ORFS's own synthesis step with `flow/config.mk`,
  which takes some 20 s.

## Doubled wire loads

- **The loop run of `make wire-loads` stopped in the fit** with "No module named 'scipy'", because the loop bench
  calls python3 from PATH. It needs the project's venv first on PATH, as CI sets it.
- **The generator reformatted printed figures** (224.00 came out as 224.0) because they passed through `expr`.
  `scripts/wireloads.tcl` now keeps them as printed, and a test checks it.

## Output stage

- **clkmux's first period after a start was short at ss.** At 105 °C and 8.8 GHz the first `out` period after en
  rose was 113.0 ps against pll's 113.6 ps. In steady running each edge starts while the last one is still settling
  on the three nodes behind the output, so the steady edges run about 0.6 ps early against the first; a 0.2 ps step
  gave the same, so it is not numerical. The merge gate went to 3/4 fins, the stage ahead of the output to 8/8 and
  the output to 18/17, which leaves 0.09 ps, within the step.
- **A deck with TSPC flops has no DC operating point** (ngspice returns NaN while the dynamic nodes float). The
  stage's decks start with `uic` and `.ic` on the flop outputs.
- **outdiv's ack pulsed during a change of the base ratio.** It was set from "base path off, doubled path on"
  without the doubling request, so ÷8 to ÷4 (ss) and ÷2 to ÷1 (ff) looked like a doubling of the new ratio for a
  moment. The set term now needs the synchronised request, and ack clears only once the base path is on and the
  doubled path off.
- **outdiv stopped dividing at ss with doubled wire loads.** At ÷2 and slower, 8 and 9 GHz, 0 and 105 °C, it gave
  one edge and then stuck or ran at 75 % duty. Two one-cycle paths start at the slow edge of a TSPC counter flop,
  whose falling q passes three 1-fin stages, and each stage slowed by 30 to 50 % with 0.30 fF: the retiming flop
  missed its data falling 0.79 T after the clock (its master's n device shut early by a clock complement that leads
  the clock), and counter bit 2's NOR reached only 0.55 V before the next edge. The flops and the counter and
  selection logic are now lvt, the flop outputs stronger, the retiming flop is clocked from a copy of the clock two
  inverters late, and the output gate's p leg went back to 5 fins for the duty cycle.
- **The boot write let one reference period of the ring through clk_out.** In the first segment of the long loop
  the write of OUTCTRL that turns gate on also turned bypass off at the same edge, while out_en, registered from
  the old gate bit, stayed high for one more cycle, so clk_out carried the ring's start-up clock (2.5 GHz) for 4 ns.
  out_ctrl now takes gate and safe as they stand after the edge.
- **clkmux's reference synchroniser starts in no known state under `uic`** and held the output low through the
  whole steady run. The bench gives it two short reference pulses at the start, as the chip's reference does.
- **ngspice stopped with "time step too small" on obuf's first stage** in the output decks at ff, whose edges are
  fast into the stage's sub-fF load. A broken run is repeated at 1.25 ps and then 1 ps.
- **A 5 ps largest step put a period through bypass on 1.5 ps short** (123.5 ps against 124.8 ps at 2.5 ps and
  124.9 ps at 1.25 ps). The output bench uses 2.5 ps.
- **The droop row could not be met at ÷8 as first written.** Measured to the time the first missing output edge
  was due, the latency at ÷8 is at least one ÷8 period whenever droop comes just after an edge, because no circuit
  can hold an edge it has already made. The row is now measured to the start of the first stretched period, which
  is what "doubles the ratio within four ring periods" asks. outdiv as first built still switched at a boundary of
  the doubled ratio, so the base edge still went out when it was also an edge of the doubled ratio, and one more
  base period followed droop at ÷4 and ÷8 (9.3 and 17.3 ring periods at tt by the first measure). A doubled path
  is now enabled only after the base path has dropped its next rising edge, from terms that wait for the base bits
  alone to hold a cycle, so the stretched period is two or three base periods long once (3.33 ring periods at
  worst in the output bench at tt). A first try switched gates 4 and 8 only on their bit's rising edge; at ss with
  doubled wire loads the ÷8 gate then never switched. A second took the doubled terms from the full stability
  check, and at ss the ÷2 droop stretched to 8 ring periods because that check came 1.2 periods late.
- **The logic's first tracking case drifted the plant from share 0**, which jumps the tt law from 25 °C to 0 °C in
  one step and read +3.85 % of overspeed. The stimulus was at fault; the case now drifts the band scale slowly. At
  ss, N = 32 locks on band 31, so no step up is possible there, and the tracking case runs at N = 28.
- **The control logic grew past its cell budget.** The output stage's control adds 32 flops, 21 with an
  asynchronous reset, and the routed logic has 2,721 cells against the plan's 2,500 (it had 2,404). A wait from
  preset to search in the sequencer cost 41 cells and was replaced by gating the output when the preset starts,
  since a search always begins five cycles later. Setup, hold and routing still pass, and the flow took 536 CPU s.
