# Lock to 100 ppm judged on the oscillator, and the worst over cases

import math

LOCK_PPM = 100.0


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, got {value!r}")
    return float(value)


def frequency_error_ppm(f_osc, target):
    """Relative error of the oscillator against its target, in ppm."""
    f_osc = _number(f_osc, "f_osc")
    target = _number(target, "target")
    if target <= 0.0:
        raise ValueError(f"target must be positive, got {target}")
    return (f_osc / target - 1.0) * 1e6


def lock_time(times, frequencies, target, start, limit_ppm=LOCK_PPM):
    """Seconds from start to the first sample after which every sample stays within limit_ppm of target.

    times are the sample instants in seconds, strictly increasing, and frequencies the oscillator's frequency
    at each. Samples before start are ignored. None when the last sample is outside the limit (no lock).
    """
    if len(times) != len(frequencies):
        raise ValueError(f"{len(times)} times against {len(frequencies)} frequencies")
    start = _number(start, "start")
    samples = []
    previous = -math.inf
    for time, frequency in zip(times, frequencies):
        time = _number(time, "time")
        if time <= previous:
            raise ValueError(f"times must increase, {time} follows {previous}")
        previous = time
        error = frequency_error_ppm(frequency, target)
        if time >= start:
            samples.append((time, error))
    if not samples:
        raise ValueError(f"no sample at or after {start}")

    locked_from = None
    for time, error in reversed(samples):
        if abs(error) > limit_ppm:
            break
        locked_from = time
    if locked_from is None:
        return None
    return locked_from - start


def worst(results):
    """The largest time and its case from (case, seconds) pairs; a case without a time is the worst of all.

    Returns (seconds, case), with seconds None when some case never locked (the first such case is named).
    """
    results = list(results)
    if not results:
        raise ValueError("no results to judge")
    worst_time, worst_case = None, None
    for case, seconds in results:
        if not isinstance(case, str) or not case:
            raise ValueError(f"a result needs a case name, got {case!r}")
        if seconds is None:
            return None, case
        seconds = _number(seconds, f"time of {case}")
        if seconds < 0.0:
            raise ValueError(f"time of {case} is negative: {seconds}")
        if worst_time is None or seconds > worst_time:
            worst_time, worst_case = seconds, case
    return worst_time, worst_case


def band_steps(cycles, bands, locked):
    """Cycles, counted from the first sample, at which the band moved from a locked sample (a tracking step).

    The three lists hold one entry a reference cycle, cycles strictly increasing.
    """
    if not len(cycles) == len(bands) == len(locked):
        raise ValueError(f"{len(cycles)} cycles, {len(bands)} bands and {len(locked)} lock flags")
    for cycle, band in zip(cycles, bands):
        if isinstance(cycle, bool) or not isinstance(cycle, int) or isinstance(band, bool) or not isinstance(band, int):
            raise ValueError(f"cycle {cycle!r} and band {band!r} must be integers")
    if any(later <= earlier for earlier, later in zip(cycles, cycles[1:])):
        raise ValueError("cycles must increase")
    return [cycle - cycles[0] for cycle, band, before, was_locked in zip(cycles[1:], bands[1:], bands, locked)
            if was_locked and band != before]


def trial_starts_after_search(records, searching):
    """(cycle, band) where each trial band after the search is set, from records with cycle, band, bias_en,
    preset and status.

    A band counts only if the preset opens on it: on the way to the other neighbour the sequencer passes the
    first band again for one cycle with the preset closed.
    """
    # stretches of one band after the search: [first cycle, band, preset opened]
    stretches = []
    searched = False
    for record in records:
        if record.status & searching:
            searched = True
        elif searched and record.bias_en:
            if not stretches or record.band != stretches[-1][1]:
                stretches.append([record.cycle, record.band, False])
            if not record.preset:
                stretches[-1][2] = True

    trials = []
    for cycle, band, opened in stretches:
        if opened and (not trials or band != trials[-1][1]):
            trials.append((cycle, band))
    return trials
