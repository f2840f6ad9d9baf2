Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan.
Each finding below is a failing case worked by hand, its fix, and the run or test that now covers it. A later part
is named where the covering run does not exist yet; those parts are listed in ``signoff/pending``.

R1 to R11 come from the first review. S1 and S2 come from a second reading of the plan; nothing was simulated for
either review.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A 2.5:1 ring (4 to 10 GHz at tt) reaches only about 6.6 GHz at ss, and re-centring it for 8 GHz at ss
       lifts the ff bottom to about 7.9 GHz.
     - Tuning ratio of at least 3.6:1 at tt, re-centred from measured ss and ff curves.
     - osc bench, rows range_low and range_high, every corner at 0 and 105 °C.
   * - R2
     - serious
     - Bit 0 of the band search keeps a band that cannot reach the target (65 counts in half the W = 64 windows),
       and vctrl rails.
     - Bit 0 by measuring b and b+1 at W = 128 and keeping the nearer; the gated load is at least two band units,
       so each band reaches half a step plus 1/128 on either side of its mid-rail frequency.
     - osc bench (reach per band in ``osc_bands.csv``); logic bench cases with targets at 0.1, 0.5 and 0.9 of a
       band step at every fit; model bench ``cold_lock_us`` over every channel.
   * - R3
     - serious
     - A band 0.25 % short gives 63 or 64 counts in every window, so lock is declared on a railed loop.
     - Lock on the accumulated fb-minus-reference edge difference and vctrl inside the vwin window.
     - logic bench cases ``band_short_0p25`` and ``band_short_1p0``: no lock, no table write.
   * - R4
     - serious
     - Locked cold at high supply, then heated to 105 °C or the supply sags: the band runs out of reach and
       nothing reacts.
     - vwin stays active in lock and steps the band toward the centre; re-search on loss of lock.
     - model bench ``relock_us`` case ``drift_relock`` (the plant ramps from the 0 °C fit to the 105 °C fit);
       osc bench prints each band at both ends. The supply step within ±5 % is not run yet.
   * - R5
     - serious
     - The filter's Kvco contradicts the band plan, and the pump cannot hold the gain at N = 20.
     - Filter sized from the measured Kvco of the band holding 8 GHz; pump code proportional to C(b).
     - osc bench prints kvco_8g_ghz_per_v; the loop bench sets its pump code from it; model phase margin
       model bench ``pm_min_deg`` with the chip's pump table across the window.
   * - R6
     - serious
     - Band search windows and a full retry take cold lock to 3.6 to 4.2 µs.
     - 2-cycle waits, bit 0 by comparison, one neighbour retry: 430 cycles.
     - model bench ``cold_lock_us`` (search exactly 430 cycles) and the logic bench case where the first band
       cannot lock.
   * - R7
     - serious
     - A handshake edge counter hangs on a stopped fb; a fixed wait reads a stale count.
     - Free-running Gray counter on fb sampled every reference cycle; watchdog sets cal_fail.
     - logic bench cases with fb stopped from reset, in the search and in the lock trial.
   * - R8
     - moderate
     - R and C at 1.2 with +30 % gain, C3 = C2/10 and 0.25 to 0.5 ns of fb delay give 48.7 to 49.7°.
     - C3 at most C2/20 including vctrl's input capacitance, fb path delay at most 0.25 ns, gain held within −25 %
       and +15 %.
     - model bench ``pm_min_deg`` over R and C ±20 % each way, with the fitted feedback delay.
   * - R9
     - moderate
     - A 20 ns preset on vctrl alone moves C1 a quarter of the way, and vctrl springs back 0.15 V.
     - Preset switches on vctrl and on the R1–C1 node, sized so (switch + vmid source) × (C1 + C2) is at most
       4 ns.
     - the model's fit measures the preset (``benches/fitpreset.sp``: 3.3 ns at ss) and the plant uses it in
       ``relock_us``.
   * - R10
     - moderate
     - A single follower on the pump's dump node puts the idle branch in triode at the window edges.
     - Dump node held by a rail-to-rail transistor unity-gain buffer.
     - pump bench, net charge per cycle at 0.2, 0.5 and 0.8 vdd.
   * - R11
     - moderate
     - A 300-device loop at 2.5 ps steps over 0.4 µs needs about 30 minutes a corner.
     - Lean loop deck, the bench prints its CPU time, two-run form at any corner over 30 minutes.
     - loop bench at every corner, in the two-run form since the whole transistor loop passed 30 minutes a
       corner on a loaded machine; it prints the CPU time of each run (``loop_cpu_s_settle``, ``loop_cpu_s``).
       The whole loop outside CI (``make full-loop``, ``make slow-loop``) prints ``bench_cpu_s`` as well.
   * - S1
     - serious
     - At ss with band 31 at 8 GHz and vmid, a phase step drives vctrl to vdd and the ring to about 8.9 to
       9.3 GHz, past the prescaler's 8.8 GHz. Dropped pulses make fb look slow and hold vctrl at the rail.
     - The osc bench reports the highest frequency that a band usable at 8 GHz reaches at vctrl = vdd
       (``f_n32_rail_ghz``), and the prescaler must divide correctly up to it at every corner.
     - rail bench, the project's row prescaler_rail at every corner: it finds the bands usable for N = 32, the
       highest frequency any of them reaches at vctrl = vdd (9.24 to 9.73 GHz), and counts every period of the
       whole divider at N = 32 there.
   * - S2
     - serious
     - The range rows are judged at 0.2 and 0.8 vdd, but lock is declared only between 0.25 and 0.75 vdd, so a
       band that passes range_high can fail to lock.
     - The osc bench takes f_min_ghz, f_max_ghz and overlap_min_pct between 0.25 and 0.75 vdd, the comparators'
       nominal thresholds. Their offset moves the window inward once vwin is built.
     - osc bench, rows range_low, range_high and band_overlap.

Second review: the plan against the first loop
==============================================

T1 to T6 come from a reading of the changed plan against the first loop's measured figures. Cases were worked with
small linear phase-domain scripts and the as-built filter; nothing was simulated in ngspice for the review.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - Cold lock with the neighbour retry: lock needs 256 cycles inside the window, so a retry's time-out is at
       least 1.1 µs and cold lock reaches 3.47 µs.
     - A trial band is dropped early when vctrl stays outside the window for 64 cycles or the edge difference
       moves by two; the 256-cycle rule still declares lock.
     - model bench ``cold_lock_us`` includes the case ``first_band_fails_n32`` (the band the search picks cannot
       tune); logic bench case with the first band unable to reach.
   * - T2
     - serious
     - Static phase error at the smallest pump current: the fixed switching charge scales as 1/Icp, 29 ps at
       0.25 vdd at ss before mismatch, 37 to 55 ps with the worst seed.
     - Pump current doubled for the same crossover (filter impedance halved), six code bits with the smallest
       code in use at least 8.
     - pump bench ``spe_mismatch_ps`` at every corner (the specification's row at tt and the project's row
       spe_mismatch_corners at tt, ss and ff): ten seeds at the pump table's smallest code (10) and both window
       edges moved inward and outward by the comparator offset allowance.
   * - T3
     - serious
     - Rounding at code 4 with a 1.4:1 Kvco slope gives a 1.8:1 gain spread, and C3 with the ring's load is C2/12:
       48 to 51° at R and C +20 %.
     - Six-bit pump, smallest code in use at least 8 (10 as built), C3 with the vctrl load at most C2/20, R3C3
       pole at least 25 times crossover. Each pump-table code puts the geometric mean of the highest and lowest
       loop gain across the window, over every corner that can lock that band and N, at the design gain.
     - model bench ``pm_min_deg`` over every usable band and N, the lock vctrl and 17 points across the window,
       R and C ±20 % each way, with the codes of the chip's pump table.
   * - T4
     - serious
     - An entry written at ff, 0 °C (band 18) is reused at 105 °C, where band 21 is needed: the relock fails and
       takes 3.3 to 4.4 µs.
     - A band-tracking step moves every valid table entry by the same step, and tracking acts right after a table
       relock.
     - model bench ``relock_us`` includes ``drift_relock`` (N = 32 cold, N = 20 while heating to 105 °C, back to
       N = 32); the logic bench runs the same case at every fit.
   * - T5
     - moderate
     - A band up to 3.1 % fast still reads W = 32, so at ff, N = 20 the search keeps a band 2.9 % fast and locks
       near 0.31 vdd.
     - Reach at least max(half a step + 1/128, 1/32 + 1/128) each side of vmid, or b − 1 compared as well.
     - osc bench reach per band (``osc_bands.csv``); logic bench case at the ff fit, N = 20, target 2.9 % below a
       band.
   * - T6
     - moderate
     - The lock detector cannot act in the transistor loop, whose run is shorter than its 256-cycle rule.
     - The sequencer's start sequence runs in the transistor loop through d_cosim; the lock detector is judged in
       the cocotb bench and in a long transistor run outside CI.
     - logic bench (lock detector); ``make long-loop``, the whole transistor loop at tt with the control logic
       co-simulated through d_cosim until the lock detector acts (result in the datasheet). The loop bench's
       ten transistor cycles still take their codes from the deck's static sources, because the start sequence would add
       some 88 ns of transistor loop a corner to CI; that item is listed in ``signoff/pending``.

Third review: the built design and the changed plan
===================================================

U1 to U15 come from a reading of the built design and of the plan changed for it. The logic was synthesised per
module against the kit's SS library, taken twice through the stock flow and run in Icarus around a simple plant;
the pump bench was run at ff with a trapezoid integral beside ngspice's; the loop bench was run at channels it had
not been tuned on. The rows below are those that the lean control logic, the flow in CI, the matched pump, the charge
measurement, the filter, the loop bench at any channel and the output stage cover.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - serious
     - The band table was read mid-walk: a tracking step walked one entry a cycle for 13 cycles, but a channel
       change loaded its entry at once, so N = 31 relocked on band 20 while the table held 19 after the walk.
     - The entries hold absolute bands, and a tracking step moves every valid entry in the same cycle.
     - logic bench case ``change_after_track_step_ff``: a channel change two cycles after a step relocks on the
       moved entry, and no entry moves again.
   * - U2
     - low
     - The watchdog fired at cycle 1023, after every state it guarded had ended by its own count, so
       STATUS.watchdog could never be set.
     - No separate watchdog. The search (448 cycles) and every trial and relock (511 cycles) have their own
       bounds, and a state that ends there sets STATUS.timeout.
     - logic bench cases ``search_held_past_bound_tt``, ``trial_held_past_bound_tt`` and
       ``relock_held_past_bound_tt`` (the signal that would end the state forced low); the start and preset
       lengths (11 and 5 cycles) are checked in the first two.
   * - U3
     - low
     - A tracking request at band 0 or 31 was dropped silently: some 2,000 cycles locked at band 31 with vhigh set
       and no status.
     - Loss of lock with the sticky bit STATUS.band_end.
     - logic bench case ``track_at_band_31_tt``.
   * - U4
     - low
     - A CTRL write of the search-again bit alone (0x04) also cleared run and manual, so the loop stopped with the
       bias off.
     - A write with the search-again bit leaves run and manual as they were.
     - logic bench case ``search_again_in_lock_tt``: one search and a relock, the bias never off, CTRL still 0x01.
   * - U5
     - low
     - A tracking step during a table trial moved every entry before the trial locked, and a failed trial left
       its entry valid.
     - No tracking in a trial (a trial whose vctrl leaves the window is dropped early); entries move only in lock,
       and a failed table trial invalidates its entry.
     - logic bench case ``table_trial_fails_tt``.
   * - U6
     - serious
     - The pump current under mismatch: ten threshold draws moved it −44 % to +37 %, so the model's least margin
       with the worst draw was 46.5 to 49.9°. Most of the spread came from the bias mirror pair Ncp/Nref at two
       fin-gates each.
     - Ncp and Nref 16 fins at 320 nm (256 fin-gates each), Nnd 128 fins at 160 nm, NMOS units 32 fins at 160 nm,
       the reference amplifier at 160 nm, every mirror at its diode's length. The draws now move the current by
       −7.5 % to +6.3 % (ff).
     - pump bench row ``pump_current_spread`` at every corner (at ff the worse of 0 and 105 °C), the bias start
       from en at every corner (``start_ns``); model bench row ``phase_margin_mismatch`` (its own DC runs of the
       pump and bias with the pump bench's seeds, R and C ±20 %) at every corner.
   * - U7
     - serious
     - The charge was misread: at ff, seed 1101, zero offset, ``.meas integ`` gave 497.8 aC where the trapezoid
       sum of the same points gives 48.0 aC. ngspice's INTEG applies Simpson's rules, and one segment over the
       trapezoid solver's step-to-step ringing adds 450 aC.
     - Every charge is a trapezoid sum (``integ()`` in a control block, read at the window's ends) in pump.sp,
       fitosc.sp, noise_spur.sp and vwin_edge.sp. The earlier note of 500 aC for 184 aC was the same rule.
     - ``tests/charge.test``: a ringing pulse of known charge (0.5 pC, on which ``.meas integ`` reads 0.841 pC),
       its sign and a factor of 2, a missing and a garbled reading, and no ``.meas integ`` left in a bench deck;
       the pump bench at every corner.
   * - U8
     - serious
     - The filter's pole-to-zero ratio of 16.8 gave 62.6° of peak lead, and the half-period sampling delay and
       R3's pole left about 50° at the 12.2 to 13.4 MHz crossovers where the least margins sit.
     - A ratio of 25 (R1 7.8 kΩ, C1 10.4 pF, C2 430 fF) at the same impedance at 10 MHz, C3 4.5 fF so that C3 plus
       vctrl's load stays within C2/20, rvt preset switches (preset 3.33 ns at ss, leak 1.5 to 2.5 nA at 105 °C).
       The specification's zero at a quarter and pole at four times crossover is departed from, and listed.
     - model bench ``pm_min_deg`` and ``pm_mismatch_deg`` at every corner.
   * - U9
     - serious
     - The loop bench worked only at N = 32: at N = 20 the cycles' fixed arming time (6.4 ns) fell just before a
       feedback edge, the PFD held down for 3.9 ns, vctrl fell from 0.39 to 0.04 V and the bench failed at tt and
       ss.
     - The channel is one parameter (N, with P and S from it, and the ring deck's modulus); the reference follows
       the feedback until the first feedback edge after 9 ns and the train is placed from that edge. The first
       cycle's charge had also read 1 to 2 fC high while the ring's bank plates settled from rest, so the floor
       is 9 ns, not 5 ns.
     - ``make loop-channels`` (N = 20 and N = 32 at tt, 0 check errors), the loop bench at ss with
       ``PUCREL_CHANNEL=20``; ``tests/looprun.test`` (``arm_edge``, ``check_arming``, ``channel``).
   * - U10
     - moderate
     - The loop bench's pump code was the design rule's, about 20 % below the chip's table (19 against 23 at tt).
     - The bench takes the chip's own table entry for its lock band and N (``scripts/pumptable.tcl``), as do the
       long loop and the pump bench.
     - the loop bench at every corner prints ``pump_code`` (N = 32: 23 at tt for band 26, 12 at ss for band 31,
       34 at ff for band 18); ``tests/pumptable.test``.
   * - U11
     - serious
     - A shared band offset, rewritten at each lock, creeps by one band per thermal cycle between a hot N = 32 and
       a cool N = 20 until every relock falls back to the search.
     - Absolute entries, rewritten at lock and moved together by tracking; a table band that is one off is dropped
       early and its neighbour tried.
     - logic bench case ``thermal_cycles_ff``: 20 thermal cycles at the ff fit (480-cycle ramps, each of which
       must hold its tracking step), 40 relocks from the table, each within 1 µs to 100 ppm on the plant.
   * - U12
     - serious
     - Safe relock raced the loop: a write of N = 20 at ÷1 made 5 GHz the channel in force while the output still
       ran at 8 GHz for a reference period, a tracking step up made the ring about 10 % fast at once, and ÷8 could
       not double.
     - A written N, a CTRL search, a change between manual and automatic and a tracking step wait until the
       output is protected: six reference cycles after out_en falls with gate on, outdiv's ack (trusted from the
       third cycle of the request) with safe on. outdiv has ÷16.
     - logic bench: the output-stage cases at the tt, ss and ff fits (cold lock at every channel, a chain of
       channel changes through every channel in each mode, tracking steps up and down, a CTRL search, manual and
       automatic both ways, a loss of lock, a droop), each checking the output's frequency against the channel
       in force (row ``output_overspeed``, ``tb/out_speed.py`` with ``tests/test_out_speed.py``; 0.167 % at worst
       in the CI run of commit 5a63ea3) and that N moves only behind the protection; the rail bench's ``output_rail`` (÷1 to ÷16 exact at the rail frequency).
   * - U13
     - serious
     - Gating missed searches: a CTRL search, a change from manual to automatic or a loss of lock started a search
       with the output at its ratio, and band 24 at vmid is 38 % fast at ÷1 for N = 20 at tt.
     - Every exit from lock asks for the gate or the doubled ratio first; safe relock stops the output through a
       search, which a doubling does not bound; a loss of lock, seen after the fact, is printed and stated.
     - logic bench cases ``out_*_search_again``, ``out_*_manual`` and ``out_*_loss`` with the same check; the
       loss's excursion as ``loss_excursion_pct``; the output bench's ``output_switch`` for gate and bypass on
       transistors, with the fault ``outdiv_g1_edge``.
   * - U14
     - serious
     - Droop in three output periods is impossible at ÷1: the synchroniser takes one to two ring periods and the
       switch waits up to two more for a common low phase.
     - The row is four ring periods to the start of the first stretched period, with droop holding the divider
       in its low phase at the next edge.
     - output bench row ``output_droop`` at ÷1, ÷2, ÷4 and ÷8, two phases each, at every corner (3.35, 3.46 and
       3.26 ring periods at tt, ss and ff in the CI run of commit 5a63ea3); ``make output-phases`` at eight
       phases on commit 1d48d3c (3.28, 3.40 and 3.22, ``doc/output_phases.md``).
   * - U15
     - serious
     - The CI budget did not close: a lean flow and its layout fault took 2,000 to 2,300 CPU s against some
       1,040 s of two-core wall time left under 75 minutes.
     - The logic is lean (some 2,400 placed cells), the flow stops after clock-tree synthesis when setup already
       fails, so the layout fault does not route, and the loop bench fits only its lock band.
     - The flow bench and its fault in ``signoff/pucrel.toml``, with each bench's CPU printed as ``bench_cpu_s``.
       The two-core CI runs of commits 0d3d98c and 29d9b16 (``taskset -c 0,1 bash .ci/run`` on a clean clone)
       took 2,273 s and 2,054 s (37.9 and 34.2 minutes; the second with benches 3,078 CPU s and faults 654 CPU s,
       the filter fault listed first). The run of commit d19831c had taken 81.8 minutes, and the same flow took
       1,084 CPU s there against 442 to 449 s in these runs, so the host's load roughly doubles the time; at that
       rate these commits would come near 70 to 75 minutes. With the output stage, the CI run of commit 5a63ea3
       took 4,273 s (71.2 minutes: spec 2,716 s, faults 1,497 s) while three eight-phase output runs and the long
       loop ran on the machine's other cores; its benches took some 4,800 CPU s, the output bench 358, 283 and
       463 s at tt, ss and ff, and its fault runs the bench at three corners one after another at the end of the
       fault list. That run ended SIGNOFF FAIL on six rows that the lighter load on obuf's node upset
       (``signoff/pending``).
