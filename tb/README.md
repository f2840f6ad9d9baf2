# Logic testbench

The control logic (`rtl/pucrel_ctrl.sv`) runs in Icarus under cocotb, and the testbench closes its loops through
the phase-domain plant of `model/plant.py`. On every reference edge the testbench reads `bias_en`, `preset`,
`band`, `icp`, `p` and `s`, steps the plant one 4 ns period with them, drives `fb` high at the fb edge times
that the plant returns (each pulse lasts 2 ns, or half the gap to the next edge when fb runs faster), and
presents the plant's window decision on `vlow` and `vhigh` for the next period. The register bus sits on STATUS
unless a case writes or reads, so every cycle records the status bits as well.

The output stage (outdiv and clkmux) is modelled by its behaviour. The ratio in force, the gate and the mux of a
period are those the logic drove on `out_div`, `out_en` and `out_sel` at the edge before, and the `droop` pin
doubles the ratio on the same terms as `out_div[2]`. `out_ack` is high in every period in which the doubled ratio
is in force. The output's frequency in a period is the plant's ring frequency over the ratio in force while the
output runs (250 MHz in bypass), and `tb/out_speed.py` compares it with N × 250 MHz over OUTCTRL's ratio, where N
is the value on `p` and `s` in that period.

Lock is judged on the plant, not on the `locked` flag. A case locks at the first reference period after which
the oscillator's frequency stays within 100 ppm of N × 250 MHz to the end of the case. Cold lock counts from
the release of `rst_n`, relock from the edge that takes the NDIV write.

## Running

`tb/run_cases.py` compiles the RTL once and runs a list of cases one after another in one simulation:

```
python3 tb/run_cases.py --suite logic --fit tt --fit ss --fit ff --out build/logic/cases.json
python3 tb/run_cases.py --suite model --fit tt --out build/logic/model_tt.json
```

A fit is `tt`, `ss` or `ff` (the copies in `tests/cases/`) or the path of a fit JSON. `--case NAME` runs single
cases, and `--trace DIR` writes a CSV of every cycle of each case. The script prints a line per case, the worst
cold lock and relock with the case behind each, the worst output excess (`out_overspeed_pct`, every case with
gate or safe on) and loss excursion (`loss_excursion_pct`, with `loss_fast_periods`, the periods above 1 % in the
worst loss), and `failed_checks`; the JSON holds every check with its detail.
The logic bench (`benches/logic.tcl`) runs the logic suite after `make lint-rtl` and before `make reset-test`.

## Cases

Every case also fails on an unknown output. The bounds come from the plan's budgets. Cases that read the band
table take it from the RTL (`entries.valid` and `entries.bands`, the entry of N at N mod 16), and cases that hold
the comparators set `Loop.window`, which replaces the plant's decision on `vlow` and `vhigh`.

| case | fits | stimulus | passes when |
|---|---|---|---|
| cold_n20 to cold_n32 | all | power-up, NDIV = N, run | lock within 3 µs, `locked` set, no `cal_fail`, vctrl inside the window over the last 16 cycles, search at most 430 cycles |
| channel_hits | all | cold 32, then 20 and 26 (searches), then 32, 20 and 26 again | each table hit relocks within 1 µs with no search, on the stored band |
| band_step_1, _5, _9 | all | every band scaled so that N = 26 sits 0.1, 0.5 or 0.9 of a band step above a band | cold lock as above, on that band or the next |
| no_band_reaches | tt | every band scaled 20 % short at the rail | `cal_fail` within 2.82 µs, never locked, search ended, stops on run = 0 |
| fb_stopped_from_reset, fb_stops_in_search, fb_stops_in_lock_trial | tt | fb held low from reset, 60 cycles into the search, or in the trial after the search | as no_band_reaches |
| band_short_0p25, band_short_1p0 | tt | bands below the target top out 0.25 % or 1 % short at the rail, bands above start as far over | never locked, `cal_fail`, and a restart searches (no table entry written) |
| first_band_fails_n32 | all | the band that the plain search picks cannot be tuned | cold lock within 3 µs, that band dropped within 112 cycles, then the neighbour on vctrl's side and, if that is dropped too, the other neighbour |
| n_out_of_range | tt | NDIV = 19, 33, 0 and 63, idle and in lock | refused, n_err set and cleared, lock kept |
| overrange_bands_n32 | ff | bands two above the target's and higher pushed past the prescaler's limit | the search meets an over-range band and still locks cold |
| search_one_off_n20 | ff | N = 20 placed 2.9 % below a band | cold lock, vctrl inside the window |
| drift_relock | ff | cold 32, then 20 while the plant heats from 0 to 105 °C over 8 µs, then 32 | 20 locks hot, 32 relocks within 1 µs |
| change_after_track_step | ff | entries for 32 and 31, the plant heated on 32 until a tracking step, then NDIV = 31 within a few cycles | every valid entry moved by one in the step, 31 relocks on its moved entry within 1 µs, no entry moved again (U1) |
| thermal_cycles | ff | 20 cycles of heating from 0 to 105 °C on 32 and cooling back on 20, 480 cycles a ramp (1,200 for the first heating, which takes two tracking steps), a channel change after each | a tracking step inside every ramp, and every change relocks from the table within 1 µs, through the early drop and the neighbour where the moved entry is a band off, with no loss of lock (U11) |
| search_held_past_bound, trial_held_past_bound | tt | `search_done` or `lock_ok` forced low from the start of the search or of the first trial, released at cal_fail, then a search-again write | the search ends at its bound (448 cycles) with cal_fail; the trial ends at its bound (511 cycles), both neighbours are tried in turn and cal_fail follows; timeout set, never locked; start and preset last exactly 11 and 5 cycles; after the release it locks and timeout stays until cleared (U2) |
| relock_held_past_bound | tt | lock, vctrl held high until a tracking step, then `lock_ok` forced low | the relock ends at its bound (511 cycles) as a loss of lock with timeout set, and the loop relocks after the release (U2) |
| track_at_band_31 | tt | bands scaled so that 32 locks on band 31, then the comparators held at vhigh | loss of lock with lost and band_end within 64 cycles and some margin, no step, relock once released (U3) |
| search_again_in_lock | tt | CTRL = 0x04 in lock | bias stays on, one search, lock within 3 µs, CTRL still reads run (U4) |
| table_trial_fails | tt | entries for 32 and 20, 32's band then reaching its target only at 0.82 vdd, then NDIV = 32 | the table trial is dropped within 112 cycles with no tracking, its entry invalid, the neighbour above is tried, 20's entry unchanged, 32 relocks and its entry is rewritten (U5) |
| second_step_before_relock | tt | cold 32, then the comparators held at vhigh | one tracking step, then loss of lock before lock is declared again and within 1 µs, band_end clear, relock once released |

### Output stage cases

Each case runs with OUTCTRL's gate bit (`gate`) or safe bit (`safe`) set, and every one fails when the output
runs more than 1 % above the programmed frequency in any period. A loss of lock is the exception: its excursion,
from the fault to the relock, is reported and not held to 1 %. The cold cases run at tt and ff and take the
mode by the parity of N (even N gate at tt, safe at ff), so that every channel starts cold in both modes. tt runs
every other kind in both modes, and ss and ff run each in one mode.

| case | fits | stimulus | passes when |
|---|---|---|---|
| out_MODE_cold_n20 to _n32 | tt, ff | power-up with OUTCTRL = mode and ratio N mod 4, NDIV = N, run | the output stays stopped from the OUTCTRL write until lock is declared, then runs at its ratio |
| out_gate_safe_chain, out_safe_gate_chain | tt, ff | cold 20, every channel up to 32 (searches) in the first mode, then 20, 31, 21, 30, 22, 29, 23, 28, 24, 27, 25, 26 and 32 (table hits) in the second | every change settles in lock with the output at its ratio, and N on `p` and `s` changes only while the output is stopped (gate: for the 6-cycle gate count) or doubled in force |
| out_MODE_track | all | N = 28, every band drifting slower at 15 % in 480 cycles (30 % at most) until a tracking step up, then faster at the same pace until one down | both steps, relock after each, no loss of lock |
| out_MODE_search_again | all | N = 20, CTRL = 0x04 in lock | a search and relock; with safe the output is stopped in every search cycle |
| out_MODE_manual | all | N = 26, BAND and ICP set to the values found, CTRL = 0x03, then 0x01 | relock in manual and back in automatic |
| out_MODE_loss | all | N = 32, every band 50 % faster at once | loss of lock and relock; the excursion is reported |
| out_droop | tt | N = 32 in lock, no gate or safe, droop pin high for 20 cycles | `out_div[2]` rises 3 cycles after the pin (two-flop synchroniser) and falls 16 cycles after the synchronised droop does, the ratio is doubled in force over that span, OUTSTAT reads 0x07 in the droop and 0x01 after it, a write of 0x06 leaves the sticky bit and a write of 0x01 clears it, lock kept |

The model suite runs every channel cold, first_band_fails_n32, a channel sweep (all 13 channels searched, then
13 table-hit changes with the longest jumps first) and drift_relock at one fit, and reports the worst cold lock
and relock for the model bench.
