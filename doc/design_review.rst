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
     - osc bench (reach per band in ``osc_bands.csv``); the logic bench and the model's cold lock (later parts).
   * - R3
     - serious
     - A band 0.25 % short gives 63 or 64 counts in every window, so lock is declared on a railed loop.
     - Lock on the accumulated fb-minus-reference edge difference and vctrl inside the vwin window.
     - logic bench (later part).
   * - R4
     - serious
     - Locked cold at high supply, then heated to 105 °C or the supply sags: the band runs out of reach and
       nothing reacts.
     - vwin stays active in lock and steps the band toward the centre; re-search on loss of lock.
     - model run from 0 to 105 °C with both osc curves (later part); osc bench prints each band at both ends.
   * - R5
     - serious
     - The filter's Kvco contradicts the band plan, and the pump cannot hold the gain at N = 20.
     - Filter sized from the measured Kvco of the band holding 8 GHz; pump code proportional to C(b).
     - osc bench prints kvco_8g_ghz_per_v; the loop bench sets its pump code from it; model phase margin
       (later part).
   * - R6
     - serious
     - Band search windows and a full retry take cold lock to 3.6 to 4.2 µs.
     - 2-cycle waits, bit 0 by comparison, one neighbour retry: 430 cycles.
     - model cold_lock_us and the logic bench (later parts).
   * - R7
     - serious
     - A handshake edge counter hangs on a stopped fb; a fixed wait reads a stale count.
     - Free-running Gray counter on fb sampled every reference cycle; watchdog sets cal_fail.
     - logic bench (later part).
   * - R8
     - moderate
     - R and C at 1.2 with +30 % gain, C3 = C2/10 and 0.25 to 0.5 ns of fb delay give 48.7 to 49.7°.
     - C3 at most C2/20 including vctrl's input capacitance, fb path delay at most 0.25 ns, gain held within −25 %
       and +15 %.
     - model pm_min_deg over rscale and cscale (later part).
   * - R9
     - moderate
     - A 20 ns preset on vctrl alone moves C1 a quarter of the way, and vctrl springs back 0.15 V.
     - Preset switches on vctrl and on the R1–C1 node, sized so (switch + vmid source) × (C1 + C2) is at most
       4 ns.
     - lpf and bias preset bench and model relock (later parts).
   * - R10
     - moderate
     - A single follower on the pump's dump node puts the idle branch in triode at the window edges.
     - Dump node held by a rail-to-rail transistor unity-gain buffer.
     - pump bench, net charge per cycle at 0.2, 0.5 and 0.8 vdd.
   * - R11
     - moderate
     - A 300-device loop at 2.5 ps steps over 0.4 µs needs about 30 minutes a corner.
     - Lean loop deck, the bench prints its CPU time, two-run form at any corner over 30 minutes.
     - loop bench (``loop_cpu_s``, the wall time of the closed-loop run) at every corner: about 550 s at tt on an
       idle machine and 845 to 1322 s in the CI run with every bench sharing eight cores, so the whole transistor
       loop runs at every corner and the two-run form is not needed yet.
   * - S1
     - serious
     - At ss with band 31 at 8 GHz and vmid, a phase step drives vctrl to vdd and the ring to about 8.9 to
       9.3 GHz, past the prescaler's 8.8 GHz. Dropped pulses make fb look slow and hold vctrl at the rail.
     - The osc bench reports the highest frequency that a band usable at 8 GHz reaches at vctrl = vdd
       (``f_n32_rail_ghz``), and the prescaler must divide correctly up to it at every corner.
     - osc bench figure f_n32_rail_ghz (9.2 to 10.65 GHz over the corners) against the prescaler's highest
       frequency, 13.8 GHz or more with doubled wire loads at ss and higher at tt and ff (hand runs of the
       prescaler bench). No row compares the two at every corner yet; that item is listed in signoff/pending.
   * - S2
     - serious
     - The range rows are judged at 0.2 and 0.8 vdd, but lock is declared only between 0.25 and 0.75 vdd, so a
       band that passes range_high can fail to lock.
     - The osc bench takes f_min_ghz, f_max_ghz and overlap_min_pct between 0.25 and 0.75 vdd, the comparators'
       nominal thresholds. Their offset moves the window inward once vwin is built.
     - osc bench, rows range_low, range_high and band_overlap.
