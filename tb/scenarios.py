# Cases of the control logic in closed loop: stimulus and checks, one coroutine a kind

import traceback

from cocotb.handle import Force, Release

from model.fit import load_fit
from model.plant import BandLaw, Plant
from tb.cases import CHANNELS
from tb.harness import (BAND, BAND_END, CTRL, FREF, ICP, LOCKED, LOST, N_ERR, NDIV, OUTCTRL, OUTSTAT, SEARCHING,
                        STATUS, TIMEOUT, TRACKED)
from tb.lock_time import band_steps, lock_time, trial_starts_after_search
from tb.out_speed import periods_over, within_limit, worst_excess

# bounds from the plan
COLD_LOCK_S = 3.0e-6
RELOCK_S = 1.0e-6
SEARCH_CYCLES = 430
EARLY_DROP_CYCLES = 112           # a dropped trial band costs 0.45 us
CAL_FAIL_S = (0.2 + 1.72 + 2 * 0.45) * 1e-6   # start, search, and both trial bands dropped early
START_CYCLES = 64                 # bias and preset hold before the first band is set
SYNC_CYCLES = 4                   # rst_n release through the reset synchroniser

# case lengths in reference cycles
COLD_CYCLES = 1500
RELOCK_CYCLES = 750
LOCK_RULE = 256
TAIL = 128
RAMP_CYCLES = 2000
FAIL_CYCLES = 2500
SEARCH_BOUND = 448                # cycles, the search's 430 with a margin
SETTLE_CYCLES = 11
PRESET_CYCLES = 5
TRIAL_BOUND = 511
# A thermal_cycles ramp is 480 cycles. At the ff fit its tracking step comes 41 to 70 cycles before the end
# (800 cycles gave the same steps, relocks and retries); the case fails a ramp whose step falls later or never comes.
THERMAL_RAMP = 480
FIRST_RAMP = 1200                 # the first heating, which takes two tracking steps on N = 32 at ff
THERMAL_TAIL = 16
OUTSIDE_CYCLES = 64

_fits = {}
_first_bands = {}


def fit_of(path):
    if path not in _fits:
        _fits[path] = load_fit(path)
    return _fits[path]


def band_frequency(fit, band, vctrl):
    return float(fit.law.frequency(band, vctrl))


def target_of(n):
    return n * FREF


class Verdict:
    def __init__(self, spec, first_cycle):
        self.spec = spec
        self.first_cycle = first_cycle
        self.checks = []
        self.figures = {}

    def check(self, name, passed, detail=""):
        self.checks.append({"check": name, "passed": bool(passed), "detail": detail})
        return passed

    def result(self, loop):
        if loop.unknown is not None:
            self.check("outputs known", False, loop.unknown)
        return {"name": self.spec["name"], "kind": self.spec["kind"], "fit": self.spec["fit"],
                "passed": all(check["passed"] for check in self.checks), "checks": self.checks,
                "figures": self.figures, "cycles": loop.cycle - self.first_cycle}


# stimulus helpers
async def power_up(loop, plant, n):
    release = await loop.reset(plant)
    await loop.run(SYNC_CYCLES)
    loop.write(NDIV, n)
    loop.write(CTRL, 1)
    return release


def locked_for(count, after=0):
    state = {"run": 0}

    def until(record):
        state["run"] = state["run"] + 1 if record.locked else 0
        return record.cycle >= after and state["run"] >= count
    return until


async def change_channel(loop, n, tail=TAIL):
    loop.write(NDIV, n)
    await loop.run(1)
    while loop.writes:
        await loop.run(1)
    start = loop.write_log[-1][2]
    first = len(loop.records)
    await loop.run(RELOCK_CYCLES, until=locked_for(tail, after=loop.cycle + LOCK_RULE))
    return start, first


# checks shared by the cases
def judge_lock(verdict, records, n, start, bound, label, key=None):
    seconds = lock_time([r.time for r in records], [r.f_osc for r in records], target_of(n), start)
    micro = None if seconds is None else seconds * 1e6
    if key is None:
        verdict.figures[label] = micro
    else:
        verdict.figures.setdefault(label, {})[key] = micro
    name = f"{label} {key}" if key else label
    if micro is None:
        last = records[-1].f_osc / target_of(n) - 1.0
        return verdict.check(name, False, f"no lock to 100 ppm by the end, last error {last * 1e6:.0f} ppm")
    return verdict.check(name, seconds <= bound, f"{micro:.3f} us against {bound * 1e6:.1f} us")


def judge_settled(verdict, records, label=""):
    last = records[-16:]
    tag = f" {label}" if label else ""
    verdict.check("locked flag" + tag, records[-1].locked, f"locked = {records[-1].locked} at the end")
    raised = sum(1 for r in records if r.cal_fail)
    verdict.check("no cal_fail" + tag, not raised, f"cal_fail high for {raised} cycles")
    outside = [r for r in last if r.vlow or r.vhigh]
    verdict.check("vctrl inside window" + tag, not outside,
                  f"vctrl {records[-1].vctrl:.3f} V, {len(outside)} of the last 16 cycles outside")
    bad = records[-1].status & (LOST | TIMEOUT | BAND_END)
    verdict.check("no loss or timeout" + tag, not bad, f"STATUS = {records[-1].status:#04x}")


def judge_search(verdict, records):
    length = sum(1 for r in records if r.status & SEARCHING)
    verdict.check("search length", 0 < length <= SEARCH_CYCLES, f"{length} cycles against {SEARCH_CYCLES}")
    return length


def judge_failure(verdict, records, release):
    declared = sum(1 for r in records if r.locked or r.status & LOCKED)
    verdict.check("never locked", not declared, f"locked for {declared} cycles")
    first = next((r for r in records if r.cal_fail), None)
    if first is None:
        verdict.check("cal_fail", False, "cal_fail never asserted")
    else:
        seconds = first.time - release
        verdict.check("cal_fail", seconds <= CAL_FAIL_S,
                      f"after {seconds * 1e6:.3f} us against {CAL_FAIL_S * 1e6:.1f} us")
    verdict.check("search ended", not records[-1].status & SEARCHING,
                  f"STATUS = {records[-1].status:#04x} at the end")


async def judge_responsive(verdict, loop):
    loop.write(CTRL, 0)
    await loop.run(6)
    bias = loop.records[-1].bias_en
    verdict.check("stops on run = 0", not bias, f"bias_en = {bias} after run = 0")


def trial_bands(records):
    """(cycle, band) at the start of every trial band after the search."""
    return trial_starts_after_search(records, SEARCHING)


def nearest_band(fit, target, vctrl):
    return min(range(32), key=lambda band: abs(band_frequency(fit, band, vctrl) - target))


def band_below(fit, target, vctrl):
    bands = [band for band in range(31) if band_frequency(fit, band, vctrl) <= target]
    return bands[-1] if bands else 0


# case kinds
async def cold(loop, verdict, fit, n, band_scale=None, fail_band=None):
    plant = Plant(fit, n=n, band_scale=band_scale, fail_band=fail_band)
    release = await power_up(loop, plant, n)
    await loop.run(COLD_CYCLES, until=locked_for(TAIL))
    records = loop.records
    judge_lock(verdict, records, n, release, COLD_LOCK_S, "cold_lock_us")
    judge_settled(verdict, records)
    judge_search(verdict, records)
    trials = trial_bands(records)
    if trials:
        _first_bands.setdefault((verdict.spec["fit"], n, repr(band_scale)), trials[0][1])
    return release, trials


async def case_cold(loop, verdict, fit, n):
    await cold(loop, verdict, fit, n)


async def case_band_step(loop, verdict, fit, n, fraction):
    vmid = fit.vmid
    target = target_of(n)
    band = band_below(fit, target, vmid)
    low, high = band_frequency(fit, band, vmid), band_frequency(fit, band + 1, vmid)
    scale = target / (low * (high / low) ** fraction)
    await cold(loop, verdict, fit, n, band_scale={b: scale for b in range(32)})
    final = loop.records[-1].band
    verdict.check("band", final in (band, band + 1),
                  f"locked on band {final}, target between {band} and {band + 1}")


async def case_band_below(loop, verdict, fit, n, below):
    vmid = fit.vmid
    target = target_of(n)
    band = nearest_band(fit, target, vmid)
    scale = target / ((1.0 - below) * band_frequency(fit, band, vmid))
    await cold(loop, verdict, fit, n, band_scale={b: scale for b in range(32)})


async def case_overrange(loop, verdict, fit, n):
    vmid = fit.vmid
    target = target_of(n)
    limit = fit.prescaler_limit
    home = nearest_band(fit, target, vmid)
    scale = {b: max(1.0, 1.1 * limit / band_frequency(fit, b, 0.0)) for b in range(home + 2, 32)}
    over = [b for b in range(32) if band_frequency(fit, b, 0.0) * scale.get(b, 1.0) > limit]
    verdict.check("bands beyond the prescaler", over,
                  f"bands {over[:1]} to {over[-1:]} run past {limit / 1e9:.2f} GHz")
    await cold(loop, verdict, fit, n, band_scale=scale)
    tried = [r for r in loop.records if r.status & SEARCHING and r.f_osc > limit]
    verdict.check("search met an over-range band", tried, f"{len(tried)} search cycles above the prescaler")


async def first_band(loop, fit_path, fit, n):
    key = (fit_path, n, repr(None))
    if key not in _first_bands:
        plant = Plant(fit, n=n)
        await power_up(loop, plant, n)
        await loop.run(COLD_CYCLES, until=lambda r: trial_bands(loop.records))
        trials = trial_bands(loop.records)
        _first_bands[key] = trials[0][1] if trials else None
    return _first_bands[key]


async def case_first_band_fails(loop, verdict, fit, n):
    band = await first_band(loop, verdict.spec["fit"], fit, n)
    if not verdict.check("first band found", band is not None, f"plain search ended on band {band}"):
        return
    _, trials = await cold(loop, verdict, fit, n, fail_band=band)
    bands = [b for _, b in trials]
    verdict.check("first trial on the failing band", bands[:1] == [band],
                  f"trials on bands {bands}, failing band {band}")
    # The neighbour on vctrl's side first, and the other neighbour only if that one is dropped too.
    neighbours = bands[1:]
    verdict.check("neighbour retry", 1 <= len(neighbours) <= 2 and all(abs(b - band) == 1 for b in neighbours)
                  and len(set(neighbours)) == len(neighbours), f"trials on bands {bands}")
    if len(trials) >= 2:
        held = trials[1][0] - trials[0][0]
        verdict.check("early drop", held <= EARLY_DROP_CYCLES,
                      f"failing band held {held} cycles against {EARLY_DROP_CYCLES}")


async def case_channels(loop, verdict, fit, fill, hits):
    await cold(loop, verdict, fit, fill[0])
    stored = {fill[0]: loop.records[-1].band}
    previous = fill[0]
    for n in fill[1:]:
        start, first = await change_channel(loop, n)
        segment = loop.records[first:]
        judge_lock(verdict, segment, n, start, COLD_LOCK_S, "fill_us", f"{previous}->{n}")
        judge_settled(verdict, segment, f"{previous}->{n}")
        stored[n] = loop.records[-1].band
        previous = n
    for n in hits:
        start, first = await change_channel(loop, n)
        segment = loop.records[first:]
        change = f"{previous}->{n}"
        judge_lock(verdict, segment, n, start, RELOCK_S, "relock_us", change)
        judge_settled(verdict, segment, change)
        searched = sum(1 for r in segment if r.status & SEARCHING)
        verdict.check(f"table hit {change}", not searched, f"{searched} search cycles")
        verdict.check(f"stored band {change}", segment[-1].band == stored[n],
                      f"band {segment[-1].band}, stored {stored[n]}")
        previous = n


async def case_drift(loop, verdict, fit, n, away):
    await cold(loop, verdict, fit, n)
    plant = loop.plant
    cycle0 = loop.cycle

    def heat(cycle):
        plant.set_drift(min(1.0, (cycle - cycle0) / RAMP_CYCLES))
    loop.hook = heat
    loop.write(NDIV, away)
    first = len(loop.records)
    await loop.run(RAMP_CYCLES + 2)
    await loop.run(COLD_CYCLES, until=locked_for(TAIL))
    loop.hook = None
    judge_settled(verdict, loop.records[first:], f"n{away} hot")
    start, first = await change_channel(loop, n)
    segment = loop.records[first:]
    judge_lock(verdict, segment, n, start, RELOCK_S, "relock_us", f"{away}->{n} hot")
    judge_settled(verdict, segment, f"{away}->{n} hot")


def gap_scale(fit, target, shortfall):
    """Band factors that leave every band short of the target, below or above, by shortfall."""
    vmid = fit.vmid
    scale = {}
    for band in range(32):
        if band_frequency(fit, band, vmid) <= target:
            scale[band] = min(1.0, (1.0 - shortfall) * target / band_frequency(fit, band, fit.vdd))
        else:
            scale[band] = max(1.0, (1.0 + shortfall) * target / band_frequency(fit, band, 0.0))
    return scale


async def run_failing(loop, verdict, fit, n, band_scale=None, stop_after=None):
    plant = Plant(fit, n=n, band_scale=band_scale)
    release = await loop.reset(plant, fb_running=stop_after != 0)
    await loop.run(SYNC_CYCLES)
    loop.write(NDIV, n)
    loop.write(CTRL, 1)
    if stop_after:
        await loop.run(COLD_CYCLES, until=lambda r: r.status & SEARCHING)
        await loop.run(stop_after)
        loop.fb_running = False
    await loop.run(FAIL_CYCLES, until=lambda r: r.cal_fail and not r.status & SEARCHING)
    await loop.run(16)
    records = loop.records
    judge_failure(verdict, records, release)
    if loop.fb_running:
        seconds = lock_time([r.time for r in records], [r.f_osc for r in records], target_of(n), release)
        shown = "no lock" if seconds is None else f"within 100 ppm from {seconds * 1e6:.3f} us"
        verdict.check("plant not locked", seconds is None, shown)
    return release


async def case_impossible(loop, verdict, fit, n):
    target = target_of(n)
    scale = min(1.0, 0.8 * target / band_frequency(fit, 31, fit.vdd))
    await run_failing(loop, verdict, fit, n, band_scale={b: scale for b in range(32)})
    await judge_responsive(verdict, loop)


async def case_fb_stop(loop, verdict, fit, n, stop_after):
    await run_failing(loop, verdict, fit, n, stop_after=stop_after)
    await judge_responsive(verdict, loop)


async def case_band_short(loop, verdict, fit, n, shortfall):
    await run_failing(loop, verdict, fit, n, band_scale=gap_scale(fit, target_of(n), shortfall))

    # a written entry would start the loop on its band, so a restart must search again
    loop.write(CTRL, 0)
    await loop.run(4)
    loop.write(CTRL, 1)
    first = len(loop.records)
    await loop.run(START_CYCLES * 2, until=lambda r: r.status & SEARCHING)
    searched = any(r.status & SEARCHING for r in loop.records[first:])
    verdict.check("table not written", searched, "restart searched" if searched else "restart took a table entry")


async def case_n_range(loop, verdict, fit, n, bad):
    plant = Plant(fit, n=n)
    await loop.reset(plant)
    await loop.run(SYNC_CYCLES)
    loop.write(NDIV, bad[0])
    loop.read(NDIV)
    await loop.run(4)
    verdict.check(f"refused {bad[0]} idle", loop.registers.get(NDIV, -1) & 0x3F == n,
                  f"NDIV reads {loop.registers.get(NDIV)}")
    loop.write(STATUS, N_ERR)
    loop.write(NDIV, n)
    loop.write(CTRL, 1)
    await loop.run(COLD_CYCLES, until=locked_for(TAIL))
    judge_settled(verdict, loop.records)
    first = len(loop.records)
    for value in bad:
        loop.write(NDIV, value)
        loop.read(NDIV)
        await loop.run(4)
        record = loop.records[-1]
        verdict.check(f"refused {value}", loop.registers.get(NDIV, -1) & 0x3F == n and record.n == n,
                      f"NDIV reads {loop.registers.get(NDIV)}, divider at {record.n}")
        verdict.check(f"flagged {value}", record.status & N_ERR, f"STATUS = {record.status:#04x}")
        loop.write(STATUS, N_ERR)
        await loop.run(4)
        verdict.check(f"n_err clears {value}", not loop.records[-1].status & N_ERR,
                      f"STATUS = {loop.records[-1].status:#04x}")
    dropped = sum(1 for r in loop.records[first:] if not r.locked)
    verdict.check("lock kept", not dropped, f"unlocked for {dropped} cycles")



# helpers of the cases on tracking, bounds and the band table
def table_entries(loop):
    """{N: band} of the valid entries of the RTL's band table, whose entry of N sits at N mod 16"""
    entries = loop.dut.entries
    valid = str(entries.valid.value)
    bands = str(entries.bands.value)
    table = {}
    for n in CHANNELS:
        index = n % 16
        if valid[len(valid) - 1 - index] != "1":
            continue
        field = bands[len(bands) - 5 * (index + 1):len(bands) - 5 * index]
        table[n] = int(field, 2)
    return table


def entry_valid(loop, n):
    valid = str(loop.dut.entries.valid.value)
    return valid[len(valid) - 1 - n % 16] == "1"


def rescale(plant, scale):
    """New band factors in the middle of a case"""
    plant.band_scale = dict(scale)
    plant.law = BandLaw(plant.law.base, plant.band_scale, plant.fail_band)


def trial_starts(records):
    """(cycle, band) wherever the preset opens or the band changes with it open"""
    starts = []
    for before, record in zip(records, records[1:]):
        if record.bias_en and not record.preset and (before.preset or record.band != before.band):
            starts.append((record.cycle, record.band))
    return starts


def moved_by(table, step):
    return {n: min(31, max(0, band + step)) for n, band in table.items()}


def drift_ramp(loop, start, end, cycles):
    plant = loop.plant
    first = loop.cycle

    def hook(cycle):
        plant.set_drift(start + (end - start) * min(1.0, (cycle - first) / cycles))
    return hook


async def case_track_then_change(loop, verdict, fit, n, other):
    """U1: a channel change a few cycles after a tracking step relocks on the moved entry"""
    await cold(loop, verdict, fit, n)
    await change_channel(loop, other)
    await change_channel(loop, n)
    before = table_entries(loop)
    if not verdict.check("entries before the step", n in before and other in before, f"valid entries {before}"):
        return
    locked_band = loop.records[-1].band
    loop.hook = drift_ramp(loop, 0.0, 1.0, RAMP_CYCLES)
    record = await loop.run(RAMP_CYCLES, until=lambda r: r.status & TRACKED)
    loop.hook = None
    if not verdict.check("tracking step", record.status & TRACKED, f"no step in {RAMP_CYCLES} cycles of heating"):
        return
    step = record.band - locked_band
    moved = table_entries(loop)
    verdict.check("entries moved together", abs(step) == 1 and moved == moved_by(before, step),
                  f"band {locked_band} to {record.band}, entries {before} then {moved}")

    step_cycle = record.cycle
    start, first = await change_channel(loop, other)
    segment = loop.records[first:]
    written = next(r.cycle for r in segment if r.n == other)
    verdict.figures["change_after_step_cycles"] = written - step_cycle
    verdict.check("change within 12 cycles of the step", written - step_cycle <= 12,
                  f"N changed {written - step_cycle} cycles after the step")
    trials = trial_starts(loop.records[first - 1:])
    verdict.check("relock on the moved entry", trials[:1] and trials[0][1] == moved.get(other),
                  f"trials on {[band for _, band in trials]}, moved entry {moved.get(other)}")
    judge_lock(verdict, segment, other, start, RELOCK_S, "relock_us", f"{n}->{other} after a step")
    judge_settled(verdict, segment, f"{n}->{other}")
    after = table_entries(loop)
    others = {k: v for k, v in after.items() if k != other}
    verdict.check("entries moved once", others == {k: v for k, v in moved.items() if k != other},
                  f"entries {after} after the relock, {moved} after the step")


async def case_bound(loop, verdict, fit, n, hold):
    """U2: a state held past its bound by a Force on the signal that would end it"""
    plant = Plant(fit, n=n)
    await power_up(loop, plant, n)
    if hold == "search":
        signal, bound = loop.dut.search_done, SEARCH_BOUND
        await loop.run(START_CYCLES, until=lambda r: r.status & SEARCHING)
    else:
        signal, bound = loop.dut.lock_ok, TRIAL_BOUND
        await loop.run(COLD_CYCLES, until=lambda r: r.bias_en and not r.preset)
    first = len(loop.records) - 1
    signal.value = Force(0)
    # A trial at its bound goes on to the neighbour and then the other neighbour, each held as well, so cal_fail
    # comes after three.
    trials = 1 if hold == "search" else 3
    await loop.run(trials * (bound + PRESET_CYCLES) + 64, until=lambda r: r.cal_fail)
    signal.value = Release()
    held = loop.records[first:]
    # The search runs with the preset closed, a trial with it open until the next band's preset.
    ended = next((r.cycle for r in held[1:] if r.cal_fail or (hold == "trial" and r.preset)), None)
    if not verdict.check("ended by its bound", ended is not None,
                         f"{hold} still running after {len(held)} cycles" if ended is None else "ended"):
        return
    if hold == "trial":
        bands = sorted({r.band for r in held if not r.preset})
        verdict.check("neighbour tried, then cal_fail", held[-1].cal_fail and len(bands) >= 2,
                      f"cal_fail = {held[-1].cal_fail}, trial bands {bands}")
    length = ended - held[0].cycle
    verdict.figures[f"{hold}_cycles"] = length
    normal = SEARCH_CYCLES if hold == "search" else LOCK_RULE
    verdict.check(f"{hold} bound", normal < length <= bound + 1,
                  f"{hold} ended after {length} cycles, bound {bound}, normal length {normal}")
    verdict.check("timeout set", held[-1].status & TIMEOUT, f"STATUS = {held[-1].status:#04x}")
    declared = sum(1 for r in held if r.locked)
    verdict.check("never locked", not declared, f"locked for {declared} cycles")

    # The start and preset states end on their own counts, which nothing outside can hold.
    powered = next(r.cycle for r in loop.records if r.bias_en)
    searched = next(r.cycle for r in loop.records if r.status & SEARCHING)
    verdict.check("start length", searched - powered == SETTLE_CYCLES,
                  f"{searched - powered} cycles from bias on to the search, against {SETTLE_CYCLES}")

    # after the release, a search again from cal_fail locks, and the timeout bit stays until cleared
    loop.write(CTRL, 0x04)
    first = len(loop.records)
    await loop.run(COLD_CYCLES, until=locked_for(TAIL, after=loop.cycle + SEARCH_CYCLES))
    again = loop.records[first:]
    closed = next((r.cycle for r in again if r.preset), None)
    searched = next((r.cycle for r in again if r.status & SEARCHING), None)
    if closed is not None and searched is not None:
        verdict.check("preset length", searched - closed == PRESET_CYCLES,
                      f"{searched - closed} cycles of preset before the search, against {PRESET_CYCLES}")
    else:
        verdict.check("preset length", False, "no preset and search after the search-again write")
    verdict.check("locks after the release", loop.records[-1].locked, f"locked = {loop.records[-1].locked}")
    verdict.check("timeout sticky", loop.records[-1].status & TIMEOUT, f"STATUS = {loop.records[-1].status:#04x}")
    loop.write(STATUS, TIMEOUT)
    await loop.run(4)
    verdict.check("timeout clears", not loop.records[-1].status & TIMEOUT,
                  f"STATUS = {loop.records[-1].status:#04x}")


async def case_band_end(loop, verdict, fit, n):
    """U3: a tracking request at band 31 is a loss of lock with the band_end bit"""
    scale = 0.98 * target_of(n) / band_frequency(fit, 31, fit.vmid)
    plant = Plant(fit, n=n, band_scale={band: scale for band in range(32)})
    await power_up(loop, plant, n)
    await loop.run(COLD_CYCLES, until=locked_for(TAIL))
    last = loop.records[-1]
    if not verdict.check("locked on band 31", last.locked and last.band == 31, f"band {last.band}, locked {last.locked}"):
        return
    loop.window = (False, True)
    first = len(loop.records)
    await loop.run(4 * OUTSIDE_CYCLES, until=lambda r: r.status & LOST)
    loop.window = None
    segment = loop.records[first:]
    last = segment[-1]
    verdict.check("loss of lock", last.status & LOST, f"STATUS = {last.status:#04x} after {len(segment)} cycles high")
    verdict.check("band_end set", last.status & BAND_END, f"STATUS = {last.status:#04x}")
    verdict.check("no step", not last.status & TRACKED and all(r.band == 31 for r in segment),
                  f"STATUS = {last.status:#04x}, bands {sorted({r.band for r in segment})}")
    verdict.check("lost after the count", len(segment) <= OUTSIDE_CYCLES + 8,
                  f"{len(segment)} cycles with vctrl high against {OUTSIDE_CYCLES}")
    await loop.run(COLD_CYCLES, until=locked_for(TAIL))
    verdict.check("relocks", loop.records[-1].locked, f"locked = {loop.records[-1].locked} at the end")


async def case_second_step(loop, verdict, fit, n):
    """A second tracking request before lock is declared again after a step is a loss of lock"""
    await cold(loop, verdict, fit, n)
    loop.window = (False, True)
    first = len(loop.records)
    await loop.run(4 * OUTSIDE_CYCLES + LOCK_RULE, until=lambda r: r.status & LOST)
    loop.window = None
    segment = loop.records[first:]
    step = next((r for r in segment if r.status & TRACKED), None)
    last = segment[-1]
    if not verdict.check("first step", step is not None, f"STATUS = {last.status:#04x}"):
        return
    verdict.check("loss of lock", last.status & LOST, f"STATUS = {last.status:#04x}")
    verdict.check("not at the band end", not last.status & BAND_END, f"STATUS = {last.status:#04x}")
    relocked = sum(1 for r in segment if r.cycle > step.cycle and r.locked)
    verdict.check("lost before relock", not relocked, f"locked for {relocked} cycles between the step and the loss")
    gap = last.cycle - step.cycle
    verdict.figures["second_step_cycles"] = gap
    verdict.check("within 1 us of the step", gap * 4e-9 <= RELOCK_S, f"loss {gap} cycles after the step")
    await loop.run(COLD_CYCLES, until=locked_for(TAIL))
    verdict.check("relocks", loop.records[-1].locked, f"locked = {loop.records[-1].locked} at the end")


async def case_relock_bound(loop, verdict, fit, n):
    """U2: the relock after a tracking step held past its bound by a Force on lock_ok is a loss of lock"""
    await cold(loop, verdict, fit, n)
    loop.window = (False, True)
    first = len(loop.records)
    await loop.run(4 * OUTSIDE_CYCLES, until=lambda r: r.status & TRACKED)
    loop.window = None
    if not verdict.check("step", loop.records[-1].status & TRACKED, f"STATUS = {loop.records[-1].status:#04x}"):
        return
    step = loop.records[-1].cycle
    loop.dut.lock_ok.value = Force(0)
    await loop.run(TRIAL_BOUND + 64, until=lambda r: r.status & LOST)
    loop.dut.lock_ok.value = Release()
    last = loop.records[-1]
    gap = last.cycle - step
    verdict.figures["relock_cycles"] = gap
    verdict.check("loss of lock at the bound", last.status & LOST and LOCK_RULE < gap <= TRIAL_BOUND + 2,
                  f"STATUS = {last.status:#04x} {gap} cycles after the step, bound {TRIAL_BOUND}")
    verdict.check("timeout set", last.status & TIMEOUT, f"STATUS = {last.status:#04x}")
    declared = sum(1 for r in loop.records[first:] if r.cycle > step and r.locked)
    verdict.check("never relocked", not declared, f"locked for {declared} cycles")
    await loop.run(COLD_CYCLES, until=locked_for(TAIL))
    verdict.check("relocks", loop.records[-1].locked, f"locked = {loop.records[-1].locked} at the end")


async def case_research(loop, verdict, fit, n):
    """U4: a CTRL write of the search-again bit alone searches again without stopping the loop"""
    await cold(loop, verdict, fit, n)
    first = len(loop.records)
    loop.write(CTRL, 0x04)
    await loop.run(2)
    start = loop.write_log[-1][2]
    await loop.run(COLD_CYCLES, until=locked_for(TAIL, after=loop.cycle + SEARCH_CYCLES))
    segment = loop.records[first:]
    off = sum(1 for r in segment if not r.bias_en)
    verdict.check("bias kept on", not off, f"bias_en low for {off} cycles")
    searched = sum(1 for r in segment if r.status & SEARCHING)
    verdict.check("searched again", 0 < searched <= SEARCH_CYCLES, f"{searched} search cycles")
    judge_lock(verdict, segment, n, start, COLD_LOCK_S, "research_us")
    judge_settled(verdict, segment, "after the search")
    loop.read(CTRL)
    await loop.run(2)
    verdict.check("run and manual kept", loop.registers.get(CTRL) == 0x01, f"CTRL reads {loop.registers.get(CTRL)}")


async def case_table_trial_fails(loop, verdict, fit, n, away, vctrl):
    """U5: a table trial whose vctrl stays above the window is dropped without tracking"""
    await cold(loop, verdict, fit, n)
    stored = loop.records[-1].band
    await change_channel(loop, away)
    before = table_entries(loop)

    # The stored band now reaches the target only at vctrl above the window, phase locked.
    rescale(loop.plant, {stored: target_of(n) / band_frequency(fit, stored, vctrl * fit.vdd)})
    valid = {}

    def watch(cycle):
        valid[cycle] = entry_valid(loop, n)
    loop.hook = watch
    start, first = await change_channel(loop, n)
    loop.hook = None
    segment = loop.records[first:]
    trials = trial_starts(loop.records[first - 1:])
    bands = [band for _, band in trials]
    verdict.check("trial on the stored band", bands[:1] == [stored], f"trials on {bands}, stored {stored}")
    tracked = sum(1 for r in segment if r.status & TRACKED)
    verdict.check("no tracking in the trial", not tracked, f"tracked bit set for {tracked} cycles")
    if len(trials) >= 2:
        held = trials[1][0] - trials[0][0]
        verdict.check("early drop", held <= EARLY_DROP_CYCLES, f"stored band held {held} cycles")
        verdict.check("neighbour above", bands[1] == stored + 1, f"trials on {bands}")
        verdict.check("entry invalid after the drop", valid.get(trials[1][0]) is False,
                      f"valid = {valid.get(trials[1][0])} when the neighbour started")
    else:
        verdict.check("early drop", False, f"trials on {bands}")
    after = table_entries(loop)
    verdict.check("other entry unchanged", after.get(away) == before.get(away),
                  f"entry of {away} {before.get(away)} then {after.get(away)}")
    verdict.check("entry rewritten", after.get(n) == segment[-1].band,
                  f"entry {after.get(n)}, locked on {segment[-1].band}")
    judge_lock(verdict, segment, n, start, COLD_LOCK_S, "fill_us", f"{away}->{n}")
    judge_settled(verdict, segment, f"{away}->{n}")


async def case_thermal(loop, verdict, fit, hot, cool, cycles, ramp=THERMAL_RAMP, first_ramp=FIRST_RAMP):
    """U11: hot on one channel, cool on the other, every relock from the table within 1 us"""
    await cold(loop, verdict, fit, hot)
    await change_channel(loop, cool)
    await change_channel(loop, hot)
    first_case = len(loop.records)
    retries = 0
    steps = 0
    for index in range(cycles):
        for n, after, share in ((hot, cool, (0.0, 1.0)), (cool, hot, (1.0, 0.0))):
            length = first_ramp if index == 0 and n == hot else ramp
            loop.hook = drift_ramp(loop, share[0], share[1], length)
            ramp_first = len(loop.records)
            await loop.run(length)
            loop.hook = None
            await loop.run(RELOCK_CYCLES, until=locked_for(THERMAL_TAIL))
            ramped = loop.records[ramp_first:]
            moves = band_steps([r.cycle for r in ramped], [r.band for r in ramped], [r.locked for r in ramped])
            steps += len(moves)
            verdict.check(f"tracking step in ramp {index} {n}", moves and max(moves) < length,
                          f"band steps at cycles {moves} of a {length}-cycle ramp")
            start, first = await change_channel(loop, after, tail=THERMAL_TAIL)
            segment = loop.records[first:]
            change = f"{index} {n}->{after}"
            judge_lock(verdict, segment, after, start, RELOCK_S, "relock_us", change)
            searched = sum(1 for r in segment if r.status & SEARCHING)
            verdict.check(f"table hit {change}", not searched, f"{searched} search cycles")
            retries += len(trial_starts(loop.records[first - 1:])) > 1
    records = loop.records[first_case:]
    lost = sum(1 for r in records if r.status & (LOST | TIMEOUT))
    verdict.check("no loss of lock", not lost, f"loss or timeout bit set for {lost} cycles")
    verdict.check("tracking steps", steps > 0, f"{steps} steps")
    verdict.figures["tracking_steps"] = steps
    verdict.figures["neighbour_retries"] = retries

# output stage: OUTCTRL's gate and safe bits, the logic's gate count and droop hold
OUT_MODES = {"gate": 0x08, "safe": 0x10}
GATE_CYCLES = 6
DROOP_HOLD = 16
OUT_TAIL = 32
LOSS_STEP = 1.5                   # every band 50 % faster at once
TRACK_SPAN = 0.30                 # the drift's reach in frequency, either way
TRACK_RATE = 0.15 / 480           # and its pace, a cycle


def out_periods(records):
    return [(r.cycle, r.f_osc, r.n, r.out_div & 3, r.ratio, r.running, r.bypass) for r in records]


def judge_speed(verdict, records, figure="out_overspeed_pct", held=True):
    """Worst output excess over the records; held to 1 % unless it is a loss of lock's, which is stated"""
    excess, cycle = worst_excess(out_periods(records))
    previous = verdict.figures.get(figure)
    if excess is not None and (previous is None or excess > previous):
        verdict.figures[figure] = excess
    if excess is None:
        verdict.check(f"{figure} output ran", False, "the output never ran")
    elif held:
        verdict.check(f"{figure} within 1 %", within_limit(excess),
                      f"{excess:+.3f} % at cycle {cycle}")
    return excess


def judge_protected(verdict, records, mode):
    """Where N on p and s changes, the output is stopped (gate: for the gate count) or doubled in force"""
    bad = []
    for index in range(1, len(records)):
        record, before = records[index], records[index - 1]
        if record.n == before.n or not before.bias_en:
            continue
        doubled = record.ratio == 2 << (record.out_div & 3)
        if mode == "gate":
            quiet = all(not r.out_en for r in records[max(0, index - GATE_CYCLES):index]) and not record.running
        else:
            quiet = not record.running or doubled
        if not quiet:
            bad.append(f"{before.n}->{record.n} at {record.cycle}")
    verdict.check("N changed only behind the output's protection", not bad, ", ".join(bad) or "every change")


def judge_out_locked(verdict, records, label=""):
    last = records[-1]
    tag = f" {label}" if label else ""
    verdict.check("locked" + tag, last.locked, f"locked = {last.locked}")
    base = 1 << (last.out_div & 3)
    verdict.check("output runs at its ratio in lock" + tag, last.running and last.ratio == base,
                  f"running {last.running}, ratio {last.ratio} against {base}")


async def out_power_up(loop, plant, n, mode, div=0):
    release = await loop.reset(plant)
    await loop.run(SYNC_CYCLES)
    loop.write(OUTCTRL, OUT_MODES[mode] | div)
    loop.write(NDIV, n)
    loop.write(CTRL, 1)
    return release


async def out_cold(loop, fit, n, mode, div=0, band_scale=None):
    plant = Plant(fit, n=n, band_scale=band_scale)
    await out_power_up(loop, plant, n, mode, div)
    await loop.run(COLD_CYCLES, until=locked_for(OUT_TAIL))


async def case_out_cold(loop, verdict, fit, n, mode, div):
    await out_cold(loop, fit, n, mode, div)
    records = loop.records
    judge_out_locked(verdict, records)
    # OUTCTRL resets to bypass with the output running; the mode holds from the period after its write.
    written = next(index for index, r in enumerate(records) if not r.out_sel)
    first = next((index for index, r in enumerate(records) if r.locked), len(records))
    early = sum(1 for r in records[written + 2:first + 1] if r.running)
    verdict.check("stopped until the first lock", not early, f"ran {early} periods before lock was declared")
    judge_speed(verdict, records)


async def case_out_chain(loop, verdict, fit, sweep, hits, modes, div):
    """Every channel searched on the way in one mode, then table hits in the other"""
    await out_cold(loop, fit, sweep[0], modes[0], div)
    judge_out_locked(verdict, loop.records, f"cold {sweep[0]}")
    previous = sweep[0]
    for mode, chain in zip(modes, (sweep[1:], hits)):
        loop.write(OUTCTRL, OUT_MODES[mode] | div)
        await loop.run(4)
        first = len(loop.records)
        for n in chain:
            _, start = await change_channel(loop, n, tail=OUT_TAIL)
            change = f"{mode} {previous}->{n}"
            judge_settled(verdict, loop.records[start:], change)
            judge_out_locked(verdict, loop.records, change)
            previous = n
        judge_protected(verdict, loop.records[first:], mode)
    judge_speed(verdict, loop.records)


async def case_out_track(loop, verdict, fit, n, mode, div):
    """Every band slowed little by little until a tracking step up, then sped up until one down"""
    await out_cold(loop, fit, n, mode, div)
    scale = 1.0
    for target, sign, label in ((1.0 - TRACK_SPAN, 1, "up"), (1.0 + TRACK_SPAN, -1, "down")):
        loop.write(STATUS, TRACKED)
        await loop.run(2)
        band = loop.records[-1].band
        first, origin = loop.cycle, scale
        now = {"scale": scale}

        def drift(cycle):
            step = min(abs(target - origin), TRACK_RATE * (cycle - first))
            now["scale"] = origin + step if target > origin else origin - step
            rescale(loop.plant, {b: now["scale"] for b in range(32)})
        loop.hook = drift
        record = await loop.run(RAMP_CYCLES, until=lambda r: r.status & TRACKED)
        loop.hook = None
        scale = now["scale"]
        if not verdict.check(f"step {label}", record.status & TRACKED and record.band == band + sign,
                             f"band {band} to {record.band}, STATUS = {record.status:#04x}"):
            break
        await loop.run(RELOCK_CYCLES, until=locked_for(OUT_TAIL, after=loop.cycle + LOCK_RULE // 2))
        judge_out_locked(verdict, loop.records, f"after the step {label}")
    lost = loop.records[-1].status & LOST
    verdict.check("no loss of lock", not lost, f"STATUS = {loop.records[-1].status:#04x}")
    judge_speed(verdict, loop.records)


async def case_out_research(loop, verdict, fit, n, mode, div):
    await out_cold(loop, fit, n, mode, div)
    first = len(loop.records)
    loop.write(CTRL, 0x04)
    await loop.run(2)
    await loop.run(COLD_CYCLES, until=locked_for(OUT_TAIL, after=loop.cycle + SEARCH_CYCLES))
    segment = loop.records[first:]
    searched = sum(1 for r in segment if r.status & SEARCHING)
    verdict.check("searched again", searched, f"{searched} search cycles")
    if mode == "safe":
        ran = sum(1 for r in segment if r.running and r.status & SEARCHING)
        verdict.check("stopped through the search", not ran, f"ran in {ran} search cycles")
    judge_out_locked(verdict, loop.records, "after the search")
    judge_speed(verdict, loop.records)


async def case_out_manual(loop, verdict, fit, n, mode, div):
    """automatic to manual on the band and code found, then back"""
    await out_cold(loop, fit, n, mode, div)
    last = loop.records[-1]
    loop.write(BAND, last.band)
    loop.write(ICP, last.icp)
    for value, label in ((0x03, "manual"), (0x01, "automatic")):
        loop.write(CTRL, value)
        await loop.run(4)
        await loop.run(RELOCK_CYCLES + TRIAL_BOUND, until=locked_for(OUT_TAIL, after=loop.cycle + LOCK_RULE))
        judge_out_locked(verdict, loop.records, f"in {label}")
    judge_speed(verdict, loop.records)


async def case_out_loss(loop, verdict, fit, n, mode, div):
    """every band 10 % faster at once: loss of lock, whose excursion is stated, then relock"""
    await out_cold(loop, fit, n, mode, div)
    held = len(loop.records)
    rescale(loop.plant, {band: LOSS_STEP for band in range(32)})
    await loop.run(4 * OUTSIDE_CYCLES, until=lambda r: r.status & LOST)
    verdict.check("loss of lock", loop.records[-1].status & LOST, f"STATUS = {loop.records[-1].status:#04x}")
    await loop.run(COLD_CYCLES, until=lambda r: r.locked)
    relocked = len(loop.records)
    await loop.run(OUT_TAIL)
    judge_out_locked(verdict, loop.records, "after the loss")
    judge_speed(verdict, loop.records[:held])
    judge_speed(verdict, loop.records[relocked - 1:])
    loss = loop.records[held:relocked]
    judge_speed(verdict, loss, "loss_excursion_pct", held=False)
    verdict.figures["loss_fast_periods"] = periods_over(out_periods(loss))


async def case_out_droop(loop, verdict, fit, n, length):
    """droop pin in lock: the doubling held 16 cycles past the synchronised fall, OUTSTAT's bits"""
    plant = Plant(fit, n=n)
    await power_up(loop, plant, n)
    loop.write(OUTCTRL, 0x01)
    await loop.run(COLD_CYCLES, until=locked_for(OUT_TAIL))
    first = len(loop.records)
    loop.droop = 1
    await loop.run(length // 2)
    loop.read(OUTSTAT)
    await loop.run(2)
    during = loop.registers.get(OUTSTAT)
    await loop.run(length - length // 2 - 2)
    loop.droop = 0
    await loop.run(DROOP_HOLD + 8)
    segment = loop.records[first:]
    rise = segment[0].cycle
    fall = next(r.cycle for r in segment if not r.droop)
    doubled = [r.cycle for r in segment if r.out_div & 4]
    verdict.check("doubling asked for after the synchroniser", doubled[:1] == [rise + 3],
                  f"out_div[2] from cycle {doubled[:1]}, droop from {rise}")
    verdict.check("held 16 cycles after the synchronised fall", doubled[-1:] == [fall + 2 + DROOP_HOLD - 1]
                  and len(doubled) == doubled[-1] - doubled[0] + 1,
                  f"out_div[2] to cycle {doubled[-1:]}, droop fell at {fall}, synchronised at {fall + 2}")
    slow = [r.cycle for r in segment if r.ratio == 4]
    verdict.check("ratio doubled in force", slow[:1] == [rise + 1] and slow[-1:] == [fall + 2 + DROOP_HOLD],
                  f"ratio 4 from {slow[:1]} to {slow[-1:]}")
    verdict.check("OUTSTAT in the droop", during == 0x07, f"OUTSTAT = {during}")
    reads = []
    for write in (None, 0x06, 0x01):
        if write is not None:
            loop.write(OUTSTAT, write)
        loop.read(OUTSTAT)
        await loop.run(3)
        reads.append(loop.registers.get(OUTSTAT))
    verdict.check("sticky after the droop", reads[:2] == [0x01, 0x01], f"OUTSTAT reads {reads}")
    verdict.check("cleared by writing 1", reads[2] == 0x00, f"OUTSTAT reads {reads}")
    unlocked = sum(1 for r in loop.records[first:] if not r.locked)
    verdict.check("lock kept", not unlocked, f"unlocked for {unlocked} cycles")


KINDS = {
    "cold": case_cold,
    "band_step": case_band_step,
    "band_below": case_band_below,
    "overrange": case_overrange,
    "first_band_fails": case_first_band_fails,
    "channels": case_channels,
    "drift": case_drift,
    "impossible": case_impossible,
    "fb_stop": case_fb_stop,
    "band_short": case_band_short,
    "n_range": case_n_range,
    "track_then_change": case_track_then_change,
    "bound": case_bound,
    "relock_bound": case_relock_bound,
    "band_end": case_band_end,
    "second_step": case_second_step,
    "research": case_research,
    "table_trial_fails": case_table_trial_fails,
    "thermal": case_thermal,
    "out_cold": case_out_cold,
    "out_chain": case_out_chain,
    "out_track": case_out_track,
    "out_research": case_out_research,
    "out_manual": case_out_manual,
    "out_loss": case_out_loss,
    "out_droop": case_out_droop,
}


async def run_case(loop, spec):
    verdict = Verdict(spec, loop.cycle)
    loop.hook = None
    loop.window = None
    try:
        fit = fit_of(spec["fit"])
        await KINDS[spec["kind"]](loop, verdict, fit, **spec["params"])
    except Exception as error:
        verdict.check("ran", False, f"{type(error).__name__}: {error}")
        loop.dut._log.error(traceback.format_exc())
    if not verdict.checks:
        verdict.check("ran", False, "the case made no check")
    return verdict.result(loop)
