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
