import math
from pathlib import Path

import pytest

from tb.cases import failed_checks, read_results, times
from collections import namedtuple

from tb.lock_time import band_steps, frequency_error_ppm, lock_time, trial_starts_after_search, worst

CASES = Path(__file__).parent / "cases"
TARGET = 8.0e9
TAU = 100e-9
STEP = 4e-9


def settling(sign=1.0, start=0.0, count=400):
    """1000 ppm decaying with TAU: inside 100 ppm from TAU ln 10 = 230.3 ns on."""
    times_s = [start + k * STEP for k in range(count)]
    return times_s, [TARGET * (1.0 + sign * 1e-3 * math.exp(-(t - start) / TAU)) for t in times_s]


def test_error_sign_and_scale():
    assert frequency_error_ppm(8.0008e9, TARGET) == pytest.approx(100.0)
    assert frequency_error_ppm(7.9992e9, TARGET) == pytest.approx(-100.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_known_settling(sign):
    times_s, frequencies = settling(sign)
    seconds = lock_time(times_s, frequencies, TARGET, 0.0)
    assert TAU * math.log(10) <= seconds < TAU * math.log(10) + STEP


def test_counts_from_start():
    times_s, frequencies = settling(start=1e-6)
    assert lock_time(times_s, frequencies, TARGET, 1e-6) == pytest.approx(232e-9)
    assert lock_time(times_s, frequencies, TARGET, 0.5e-6) == pytest.approx(732e-9)


def test_later_excursion_moves_lock():
    times_s, frequencies = settling()
    frequencies[150] = TARGET * (1 - 150e-6)
    assert lock_time(times_s, frequencies, TARGET, 0.0) == pytest.approx(151 * STEP)


def test_no_lock():
    times_s, frequencies = settling(count=40)
    assert lock_time(times_s, frequencies, TARGET, 0.0) is None


@pytest.mark.parametrize("times_s, frequencies, target", [
    ([0.0, 4e-9], [TARGET, math.nan], TARGET),
    ([0.0, 4e-9], [TARGET, math.inf], TARGET),
    ([0.0, 0.0], [TARGET, TARGET], TARGET),
    ([4e-9, 0.0], [TARGET, TARGET], TARGET),
    ([0.0], [TARGET, TARGET], TARGET),
    ([], [], TARGET),
    ([0.0, 4e-9], [TARGET, "8e9"], TARGET),
    ([0.0, 4e-9], [TARGET, TARGET], 0.0),
])
def test_garbled_input(times_s, frequencies, target):
    with pytest.raises(ValueError):
        lock_time(times_s, frequencies, target, 0.0)


def test_nothing_after_start():
    with pytest.raises(ValueError):
        lock_time([0.0, 4e-9], [TARGET, TARGET], TARGET, 1e-6)


def test_worst_in_both_orders():
    assert worst([("a", 1.5), ("b", 2.5)]) == (2.5, "b")
    assert worst([("b", 2.5), ("a", 1.5)]) == (2.5, "b")


def test_worst_unlocked_case_wins():
    assert worst([("a", 1.5), ("b", None), ("c", 2.5)]) == (None, "b")


@pytest.mark.parametrize("pairs", [[], [("a", math.nan)], [("a", -1.0)], [("", 1.0)], [("a", "1.0")]])
def test_worst_garbled(pairs):
    with pytest.raises(ValueError):
        worst(pairs)


def cases(*names, kind="cold"):
    return [{"name": name, "kind": kind} for name in names]


def test_results_read():
    specs = cases("cold_n20_tt", "cold_n32_tt") + cases("channel_hits_tt", kind="channels")
    results = read_results(CASES / "logic_results_good.jsonl", specs)
    assert [r["passed"] for r in results] == [True, True, False]
    assert worst(times(results, "cold_lock_us", ("cold",))) == (2.6, "cold_n32_tt")
    assert worst(times(results, "relock_us", ("channels",))) == (1.2, "channel_hits_tt:20->32")
    assert [name for name, _ in failed_checks(results)] == ["channel_hits_tt"]


def test_missing_result_fails():
    results = read_results(CASES / "logic_results_partial.jsonl", cases("cold_n20_tt", "cold_n32_tt"))
    assert results[1]["passed"] is False
    assert worst(times(results, "cold_lock_us", ("cold",))) == (None, "cold_n32_tt")


def test_missing_file_fails_every_case():
    results = read_results(CASES / "no_such_results.jsonl", cases("cold_n20_tt"))
    assert len(failed_checks(results)) == 1


def test_unlocked_case_is_worst():
    results = read_results(CASES / "logic_results_unlocked.jsonl", cases("cold_n20_tt", "cold_n32_tt"))
    assert worst(times(results, "cold_lock_us", ("cold",))) == (None, "cold_n32_tt")


@pytest.mark.parametrize("name", ["logic_results_garbled.jsonl", "logic_results_noverdict.jsonl"])
def test_garbled_results(name):
    with pytest.raises(ValueError):
        read_results(CASES / name, cases("cold_n20_tt", "cold_n32_tt"))


def test_band_steps_in_lock_only():
    cycles = list(range(100, 110))
    bands = [20, 20, 21, 21, 21, 22, 22, 21, 21, 21]
    locked = [1, 1, 0, 0, 1, 1, 0, 0, 1, 1]
    # 20 -> 21 at cycle 2 (locked before) and 21 -> 22 at cycle 5 (locked before); 22 -> 21 at 7 was unlocked
    assert band_steps(cycles, bands, locked) == [2, 5]
    assert band_steps(cycles, bands, [0] * 10) == []


def test_band_steps_either_direction():
    assert band_steps([0, 1, 2, 3], [31, 30, 30, 31], [1, 1, 1, 1]) == [1, 3]


@pytest.mark.parametrize("cycles, bands, locked", [
    ([0, 1, 2], [20, 21], [1, 1, 1]),
    ([0, 2, 1], [20, 21, 21], [1, 1, 1]),
    ([0, 1, 2], [20, "21", 21], [1, 1, 1]),
    ([0, 1.5, 2], [20, 21, 21], [1, 1, 1]),
])
def test_band_steps_garbled(cycles, bands, locked):
    with pytest.raises(ValueError):
        band_steps(cycles, bands, locked)


Record = namedtuple("Record", "cycle band bias_en preset status")
SEARCH = 4


def records_of(rows):
    """rows of (band, preset, searching), one a cycle from cycle 0"""
    return [Record(cycle, band, 1, preset, SEARCH if searching else 0)
            for cycle, (band, preset, searching) in enumerate(rows)]


def test_trials_after_search():
    rows = [(16, 1, 1), (18, 1, 1), (18, 0, 0), (18, 0, 0), (17, 1, 0), (17, 1, 0), (17, 0, 0)]
    assert trial_starts_after_search(records_of(rows), SEARCH) == [(2, 18), (4, 17)]


def test_transit_through_first_band_is_no_trial():
    # 18 dropped, 17 tried and dropped, back over 18 for one closed cycle, then 19
    rows = [(18, 1, 1), (18, 0, 0), (17, 1, 0), (17, 0, 0), (18, 1, 0), (19, 1, 0), (19, 0, 0)]
    assert trial_starts_after_search(records_of(rows), SEARCH) == [(1, 18), (2, 17), (5, 19)]


def test_transit_either_way():
    rows = [(18, 1, 1), (18, 0, 0), (19, 1, 0), (19, 0, 0), (18, 1, 0), (17, 1, 0), (17, 0, 0)]
    assert trial_starts_after_search(records_of(rows), SEARCH) == [(1, 18), (2, 19), (5, 17)]


def test_band_never_opened_at_the_end_is_no_trial():
    rows = [(18, 1, 1), (18, 0, 0), (17, 1, 0)]
    assert trial_starts_after_search(records_of(rows), SEARCH) == [(1, 18)]


def test_nothing_before_the_search_ends():
    rows = [(3, 1, 0), (3, 0, 0), (9, 1, 1)]
    assert trial_starts_after_search(records_of(rows), SEARCH) == []


def test_trials_garbled_record():
    with pytest.raises(AttributeError):
        trial_starts_after_search([(0, 18, 1, 0, 0)], SEARCH)
