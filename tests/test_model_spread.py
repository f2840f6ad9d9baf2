import json
import subprocess
import sys
from pathlib import Path

import pytest

from model.fit import FitError, Fit, read_csv
from model.loop import (SpreadRatio, current_ratios, extreme_ratios, margin_table, mismatch_margin,
                        worst_margin)
from test_model_cases import fit_data

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("seed", "code", "vfraction", "up", "down")


def rows(*runs):
    """CSV-like rows from (seed, [(vfraction, up, down), ...]) at code 10"""
    return [{"seed": seed, "code": "10", "vfraction": f"{fraction:.2f}", "up": str(up), "down": str(down)}
            for seed, points in runs for fraction, up, down in points]


NOMINAL = ("nominal", [(0.2, 30e-6, 30e-6), (0.5, 32e-6, 32e-6), (0.8, 33e-6, 33e-6)])


# current ratios

def test_ratio_is_the_mean_of_up_and_down_over_the_points():
    # half and twice the nominal current; the third draw has up 10 % high and down 10 % low, so a mean of 1
    low = ("1101", [(0.2, 15e-6, 15e-6), (0.5, 16e-6, 16e-6), (0.8, 16.5e-6, 16.5e-6)])
    high = ("1102", [(0.2, 60e-6, 60e-6), (0.5, 64e-6, 64e-6), (0.8, 66e-6, 66e-6)])
    even = ("1103", [(0.2, 33e-6, 27e-6), (0.5, 35.2e-6, 28.8e-6), (0.8, 36.3e-6, 29.7e-6)])
    ratios = current_ratios(rows(NOMINAL, low, high, even), 3)
    assert ratios == pytest.approx({"1101": 0.5, "1102": 2.0, "1103": 1.0}, rel=1e-12)


def test_the_case_file_gives_its_known_ratios():
    ratios = current_ratios(read_csv(CASES / "spread_good.csv", COLUMNS), 3)
    assert ratios == pytest.approx({"1101": 0.58, "1102": 1.35, "1103": 1.02}, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("spread_garbled.csv", "is not a number"),
    ("spread_nonominal.csv", "no nominal run"),
    ("spread_missing_point.csv", "has the points"),
])
def test_a_garbled_or_incomplete_case_file_fails(name, message):
    with pytest.raises(FitError, match=message):
        current_ratios(read_csv(CASES / name, COLUMNS), 3)


def test_a_missing_draw_fails():
    with pytest.raises(FitError, match="hold 2 draws, not 3"):
        current_ratios(rows(NOMINAL, ("1101", NOMINAL[1]), ("1102", NOMINAL[1])), 3)


def test_a_missing_file_fails():
    with pytest.raises(FitError, match="cannot read"):
        read_csv(CASES / "spread_absent.csv", COLUMNS)


@pytest.mark.parametrize("up, down", [("nan", "30e-6"), ("30e-6", "inf"), ("", "30e-6"), ("0", "30e-6"),
                                      ("30e-6", "-30e-6")])
def test_a_bad_current_fails(up, down):
    bad = [{"seed": "1101", "code": "10", "vfraction": "0.20", "up": up, "down": down}]
    with pytest.raises(FitError):
        current_ratios(rows(NOMINAL) + bad, 1)


def test_a_repeated_point_or_two_codes_fail():
    with pytest.raises(FitError, match="two rows"):
        current_ratios(rows(NOMINAL, ("1101", NOMINAL[1] + [(0.5, 1e-6, 1e-6)])), 1)
    other = rows(NOMINAL, ("1101", NOMINAL[1]))
    other[-1]["code"] = "11"
    with pytest.raises(FitError, match="more than one code"):
        current_ratios(other, 1)


# extremes, both orders

@pytest.mark.parametrize("order", [("1101", "1102", "1103"), ("1103", "1102", "1101"), ("1102", "1101", "1103")])
def test_extremes_do_not_depend_on_the_order(order):
    values = {"1101": 0.58, "1102": 1.35, "1103": 1.02}
    lowest, highest = extreme_ratios({seed: values[seed] for seed in order})
    assert lowest == SpreadRatio(0.58, "1101")
    assert highest == SpreadRatio(1.35, "1102")


def test_no_draw_has_no_extremes():
    with pytest.raises(FitError):
        extreme_ratios({})


# the pick between the lowest and the highest current

def sloped_fit():
    return Fit(fit_data(oscillator__corner__gate=[-40e-12, 0.0, 0.0], oscillator__corner__tau0=120e-12))


# At code 3 the test fit's loop crosses over at 7.3 MHz with the most margin (53.1 deg); half the current
# gives 43.2 deg, 1.5 times 47.9 deg, 0.7 times 48.4 deg and twice 41.9 deg.
TABLE = {32: [3] * 32}


def margin_at(fit, ratio):
    return worst_margin(margin_table(fit, TABLE, channels=[32], current_ratio=ratio)).margin_deg


def test_current_ratio_is_the_pump_current_scaled():
    doubled = Fit(fit_data(oscillator__corner__gate=[-40e-12, 0.0, 0.0], oscillator__corner__tau0=120e-12,
                           pump__up=[[20e-6, 20e-6], [1260e-6, 1260e-6]],
                           pump__down=[[20e-6, 20e-6], [1260e-6, 1260e-6]]))
    assert margin_at(sloped_fit(), 2.0) == pytest.approx(margin_at(doubled, 1.0), abs=1e-9)
    assert margin_at(sloped_fit(), 2.0) == pytest.approx(41.90, abs=0.02)


@pytest.mark.parametrize("low, high, side", [(0.5, 1.5, "low"), (0.7, 2.0, "high")])
def test_the_side_with_less_margin_is_taken(low, high, side):
    fit = sloped_fit()
    lowest, highest = SpreadRatio(low, "1101"), SpreadRatio(high, "1102")
    worst, spread, sides = mismatch_margin(fit, TABLE, lowest, highest, channels=[32])
    expected = {"low": margin_at(fit, low), "high": margin_at(fit, high)}
    assert sides["low"].margin_deg == pytest.approx(expected["low"], abs=1e-9)
    assert sides["high"].margin_deg == pytest.approx(expected["high"], abs=1e-9)
    assert spread == (lowest if side == "low" else highest)
    assert worst.margin_deg == pytest.approx(min(expected.values()), abs=1e-9)
    assert worst.margin_deg < max(expected.values()) - 3


# The sloped fit with bands 100 ps apart, so that only band 31 reaches any channel (N = 31 and 32)
SPARSE = fit_data(oscillator__corner__gate=[-40e-12, 0.0, 0.0], oscillator__corner__tau0=120e-12,
                  oscillator__corner__tau_unit=100e-12)


def command_inputs(folder):
    """The sparse test fit as a fit file and a pump table of code 3 for every band and N"""
    fit = folder / "fit.json"
    fit.write_text(json.dumps(SPARSE))
    row = ", ".join(["6'd3"] * 32)
    lines = ["// Generated by scripts/pump_table.py (test input: code 3 everywhere)", "case (n)"]
    lines += [f"6'd{n}: row = {{{row}}};" for n in range(20, 33)]
    table = folder / "pump_table.sv"
    table.write_text("\n".join(lines + ["default: row = '0;", "endcase"]) + "\n")
    return fit, table


def run_spread(folder, currents, draws):
    fit, table = command_inputs(folder)
    return subprocess.run([sys.executable, "-m", "model", "spread", "--fit", str(fit), "--table", str(table),
                           "--currents", str(currents), "--draws", str(draws)],
                          cwd=ROOT, capture_output=True, text=True)


def test_the_command_prints_the_lesser_margin(tmp_path):
    result = run_spread(tmp_path, CASES / "spread_good.csv", 3)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())

    fit = Fit(SPARSE)
    table = {n: [3] * 32 for n in range(20, 33)}
    low, high = (worst_margin(margin_table(fit, table, current_ratio=ratio)).margin_deg for ratio in (0.58, 1.35))
    assert abs(low - high) > 1
    assert float(figures["pm_ratio_low_deg"]) == pytest.approx(low, abs=0.01)
    assert float(figures["pm_ratio_high_deg"]) == pytest.approx(high, abs=0.01)
    assert float(figures["pm_mismatch_deg"]) == pytest.approx(min(low, high), abs=0.01)
    assert figures["pm_mismatch_seed"] == ("1101" if low < high else "1102")
    assert float(figures["pm_mismatch_ratio"]) == pytest.approx(0.58 if low < high else 1.35, abs=1e-4)
    assert float(figures["pump_ratio_low"]) == pytest.approx(0.58, abs=1e-4)
    assert float(figures["pump_ratio_high"]) == pytest.approx(1.35, abs=1e-4)
    assert figures["pump_draws"] == "3"


@pytest.mark.parametrize("name, draws, message", [("spread_garbled.csv", 3, "is not a number"),
                                                  ("spread_good.csv", 10, "hold 3 draws, not 10"),
                                                  ("spread_absent.csv", 3, "cannot read")])
def test_the_command_fails_on_a_garbled_or_missing_file(tmp_path, name, draws, message):
    result = run_spread(tmp_path, CASES / name, draws)
    assert result.returncode == 1
    assert message in result.stderr
    assert "pm_mismatch_deg" not in result.stdout
