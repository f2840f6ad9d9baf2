# Cases of the control logic in closed loop: stimulus and checks, one coroutine a kind

import traceback

from model.fit import load_fit
from model.plant import Plant
from tb.harness import CTRL, FREF, LOCKED, LOST, N_ERR, NDIV, SEARCHING, STATUS, WATCHDOG
from tb.lock_time import lock_time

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


async def change_channel(loop, n):
    loop.write(NDIV, n)
    await loop.run(1)
    while loop.writes:
        await loop.run(1)
    start = loop.write_log[-1][2]
    first = len(loop.records)
    await loop.run(RELOCK_CYCLES, until=locked_for(TAIL, after=loop.cycle + LOCK_RULE))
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
    bad = records[-1].status & (LOST | WATCHDOG)
    verdict.check("no loss or watchdog" + tag, not bad, f"STATUS = {records[-1].status:#04x}")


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
    trials = []
    searched = False
    for record in records:
        if record.status & SEARCHING:
            searched = True
            continue
        if searched and record.bias_en and (not trials or record.band != trials[-1][1]):
            trials.append((record.cycle, record.band))
    return trials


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
    verdict.check("one neighbour retry", len(bands) == 2 and abs(bands[1] - band) == 1, f"trials on bands {bands}")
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
}


async def run_case(loop, spec):
    verdict = Verdict(spec, loop.cycle)
    loop.hook = None
    try:
        fit = fit_of(spec["fit"])
        await KINDS[spec["kind"]](loop, verdict, fit, **spec["params"])
    except Exception as error:
        verdict.check("ran", False, f"{type(error).__name__}: {error}")
        loop.dut._log.error(traceback.format_exc())
    if not verdict.checks:
        verdict.check("ran", False, "the case made no check")
    return verdict.result(loop)
