# Case lists of the logic and model suites, and the summary of their results

import json
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHANNELS = list(range(20, 33))
FITS = ("tt", "ss", "ff")

# hit order after the table is full: every channel once, with the longest jumps first
HIT_ORDER = [32, 21, 31, 22, 30, 23, 29, 24, 28, 25, 27, 26, 20]

# output stage: every channel searched on the way up, then table hits end to end and inwards, back to 32, so that
# every channel is a source and a target
OUT_HITS = [20, 31, 21, 30, 22, 29, 23, 28, 24, 27, 25, 26, 32]


def fit_path(fit):
    """A fit name (tt, ss, ff) means the bench's copy in tests/cases; anything else is a path."""
    if fit in FITS:
        return str(ROOT / "tests" / "cases" / f"fit_{fit}.json")
    return str(Path(fit).resolve())


def fit_label(fit):
    return fit if fit in FITS else Path(fit).stem.removeprefix("fit_")


def _case(name, fit, kind, **params):
    return {"name": f"{name}_{fit_label(fit)}", "fit": fit_path(fit), "kind": kind, "params": params}


def model_suite(fit):
    cases = [_case(f"cold_n{n}", fit, "cold", n=n) for n in CHANNELS]
    cases.append(_case("first_band_fails_n32", fit, "first_band_fails", n=32))
    cases.append(_case("channel_sweep", fit, "channels", fill=list(range(32, 19, -1)), hits=HIT_ORDER))
    cases.append(_case("drift_relock", fit, "drift", n=32, away=20))
    return cases


def logic_suite(fit):
    label = fit_label(fit)
    cases = [_case(f"cold_n{n}", fit, "cold", n=n) for n in CHANNELS]
    cases.append(_case("channel_hits", fit, "channels", fill=[32, 20, 26], hits=[32, 20, 26]))
    cases.append(_case("first_band_fails_n32", fit, "first_band_fails", n=32))
    for fraction in (0.1, 0.5, 0.9):
        cases.append(_case(f"band_step_{round(fraction * 10)}", fit, "band_step", n=26, fraction=fraction))
    cases += out_suite(fit)
    if label == "tt":
        cases += [
            _case("no_band_reaches", fit, "impossible", n=32),
            _case("fb_stopped_from_reset", fit, "fb_stop", n=32, stop_after=0),
            _case("fb_stops_in_search", fit, "fb_stop", n=32, stop_after=60),
            _case("fb_stops_in_lock_trial", fit, "fb_stop", n=32, stop_after=450),
            _case("band_short_0p25", fit, "band_short", n=32, shortfall=0.0025),
            _case("band_short_1p0", fit, "band_short", n=32, shortfall=0.01),
            _case("n_out_of_range", fit, "n_range", n=32, bad=[19, 33, 0, 63]),
            _case("search_again_in_lock", fit, "research", n=32),
            _case("track_at_band_31", fit, "band_end", n=32),
            _case("second_step_before_relock", fit, "second_step", n=32),
            _case("search_held_past_bound", fit, "bound", n=32, hold="search"),
            _case("trial_held_past_bound", fit, "bound", n=32, hold="trial"),
            _case("relock_held_past_bound", fit, "relock_bound", n=32),
            _case("table_trial_fails", fit, "table_trial_fails", n=32, away=20, vctrl=0.82),
        ]
    if label == "ff":
        cases += [
            _case("overrange_bands_n32", fit, "overrange", n=32),
            _case("search_one_off_n20", fit, "band_below", n=20, below=0.029),
            _case("drift_relock", fit, "drift", n=32, away=20),
            _case("change_after_track_step", fit, "track_then_change", n=32, other=31),
            _case("thermal_cycles", fit, "thermal", hot=32, cool=20, cycles=20),
        ]
    return cases


def out_suite(fit):
    """Gate on lock and safe relock around every way of leaving lock. The cold cases run at every fit and take
    the modes by the parity of N, the other way round at ff, and the ratio code varies with the case. tt runs every
    other kind in both modes, ss and ff in one each, and the channel chain runs at every fit, its modes swapped at
    ff."""
    label = fit_label(fit)
    even, odd = ("safe", "gate") if label == "ff" else ("gate", "safe")
    cases = [_case(f"out_{even if n % 2 == 0 else odd}_cold_n{n}", fit, "out_cold", n=n,
             mode=even if n % 2 == 0 else odd, div=n % 4) for n in CHANNELS]
    kinds = [("track", "out_track", {"n": 28, "div": 2}), ("search_again", "out_research", {"n": 20, "div": 3}),
             ("manual", "out_manual", {"n": 26, "div": 0}), ("loss", "out_loss", {"n": 32, "div": 1})]
    single = {"ss": {"track": "gate", "search_again": "gate", "manual": "safe", "loss": "safe"},
              "ff": {"track": "safe", "search_again": "safe", "manual": "gate", "loss": "gate"}}
    for name, kind, params in kinds:
        modes = ("gate", "safe") if label not in single else (single[label][name],)
        cases += [_case(f"out_{mode}_{name}", fit, kind, mode=mode, **params) for mode in modes]
    modes = ["safe", "gate"] if label == "ff" else ["gate", "safe"]
    cases.append(_case(f"out_{modes[0]}_{modes[1]}_chain", fit, "out_chain", sweep=CHANNELS, hits=OUT_HITS,
                       modes=modes, div=1))
    if label == "tt":
        cases.append(_case("out_droop", fit, "out_droop", n=32, length=20))
    return cases


SUITES = {"model": model_suite, "logic": logic_suite}


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_results(path, cases):
    """Results of a simulator run, one per case in order; a case without a result failed.

    A result line that cannot be read, or a result with no verdict, fails as well.
    """
    found = {}
    text = Path(path).read_text() if Path(path).exists() else ""
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            result = json.loads(line)
        except json.JSONDecodeError:
            raise ValueError(f"{path}:{number}: not a result: {line[:80]!r}")
        if not isinstance(result, dict) or not isinstance(result.get("name"), str):
            raise ValueError(f"{path}:{number}: a result needs a name")
        if not isinstance(result.get("passed"), bool) or not isinstance(result.get("checks"), list):
            raise ValueError(f"{path}:{number}: {result['name']} has no verdict")
        found[result["name"]] = result
    results = []
    for case in cases:
        if case["name"] in found:
            results.append(dict(found[case["name"]], kind=case["kind"]))
        else:
            results.append({"name": case["name"], "kind": case["kind"], "passed": False, "figures": {},
                            "checks": [{"check": "ran", "passed": False,
                                        "detail": "no result: the simulator stopped before this case"}]})
    return results


def failed_checks(results):
    return [(result["name"], check) for result in results for check in result["checks"] if not check["passed"]]


def times(results, figure, kinds):
    """(case, seconds) for every result of the given kinds; a result of that kind with no figure gives None."""
    pairs = []
    for result in results:
        if result.get("kind") not in kinds:
            continue
        values = result.get("figures", {}).get(figure)
        if values is None:
            pairs.append((result["name"], None))
            continue
        for label, value in (values.items() if isinstance(values, dict) else [(None, values)]):
            name = result["name"] if label is None else f"{result['name']}:{label}"
            pairs.append((name, value if _finite(value) else None))
    return pairs
