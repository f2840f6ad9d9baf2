# Datasheet generator: tables from a made-up run with known answers, and failures on missing or garbled input

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import Column, DatasheetError, Row, Table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
NAME = "test run"

OSC = Table("osc", "Schematic figures", [Column("tt 0 °C", "tt", "temp_0"), Column("ss 105 °C", "ss", "temp_105")],
            [Row("lowest (GHz)", "f_min_ghz"), Row("ring power (mW)", "power_ring_mw")])


def spec_block(values_path):
    specs, corners = datasheet.read_specs(CASE / "signoff" / "pucrel.limits.toml", CASE / "signoff" / "pucrel.toml")
    pending = datasheet.read_pending(CASE / "signoff" / "pending")
    return datasheet.spec_table(specs, corners, datasheet.read_values(values_path), pending, NAME)


def copied_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    return run


def test_spec_rows_known_answer():
    lines = spec_block(CASE / "run" / "spec" / "values.csv").splitlines()
    assert lines[2:9] == [
        "| f_low | lowest frequency | ≤ 5 GHz | 2.5 (temp=0) | 1.5 (temp=0) | 4.2 (temp=0) "
        "| 0.8 GHz at ff temp=0 | schematic | met |",
        "| overlap | least overlap | ≥ 20 % | 43.1 (temp=0) | 33.8 (temp=0) | 54.2 (temp=0) "
        "| 13.8 % at ss temp=0 | schematic | met |",
        "| div4 | divide-by-4 limit | ≥ 8.8 GHz | – | 11 (temp=105) | – "
        "| 2.2 GHz at ss cwire=3e-16 temp=105 | schematic | met |",
        "| count | wrong channels | ≤ 0 channels | 0 | – | – | 0 channels at tt | schematic | met |",
        "| spur | reference spur | ≤ -35 dBc | -56 | -60.4 | -53.5 | 18.5 dB at ff | model estimate "
        "| met (stretch) |",
        "| flow_setup | setup slack | ≥ 0 ns | not measured | – | – | not measured | – | not in this run, pending |",
        "| power_all (own) | divider power | ≤ 1 mW | 0.016 | 0.0127 | 0.021 | 0.979 mW at ff | schematic | met |",
    ]
    assert NAME in lines[-1]


def test_worst_corner_whatever_the_order(tmp_path):
    text = (CASE / "run" / "spec" / "values.csv").read_text().splitlines()
    reversed_csv = tmp_path / "values.csv"
    reversed_csv.write_text("\n".join([text[0]] + text[1:][::-1]) + "\n")
    assert spec_block(reversed_csv) == spec_block(CASE / "run" / "spec" / "values.csv")


def edited_values(tmp_path, old, new):
    values = tmp_path / "values.csv"
    values.write_text((CASE / "run" / "spec" / "values.csv").read_text().replace(old, new))
    return values


def test_row_over_its_limit_is_not_met(tmp_path):
    row = spec_block(edited_values(tmp_path, "f_low,ff temp=0,4.2", "f_low,ff temp=0,5.3")).splitlines()[2]
    assert "| 5.3 (temp=0) | -0.3 GHz at ff temp=0 | schematic | not met |" in row


@pytest.mark.parametrize("old, new, message", [
    ("count,tt,0.0,channels,schematic\n", "", "row count has no value at tt"),
    ("power_all,ss,0.0127,mW,schematic\n", "", "row power_all has no value at ss"),
    ("power_all,ff,0.021", "power_all,ff,", "row power_all has no value at ff"),
])
def test_value_missing_at_a_stated_corner_must_be_pending(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        spec_block(edited_values(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("33.8", "33,8", "not five fields"),
    ("33.8", "33.8.1", "not a number"),
    ("ss temp=0,33.8", "ss temp=0", "not five fields"),
])
def test_garbled_value_in_values_csv_fails(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(edited_values(tmp_path, old, new))


def test_bench_table_known_answer():
    text = datasheet.bench_table(OSC, datasheet.Run(CASE / "run", NAME), {})
    assert text.splitlines() == [
        "| figure | tt 0 °C | ss 105 °C |",
        "|---|---|---|",
        "| lowest (GHz) | 2.5000 | 1.3000 |",
        "| ring power (mW) | 0.3631 | 0.2275 |",
        "",
        "Schematic figures, test run (`spec/osc/*/command.log`).",
    ]


def test_missing_figure_fails(tmp_path):
    run = copied_run(tmp_path)
    log = run / "spec" / "osc" / "ss_temp_105" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("power_ring_mw")))
    with pytest.raises(DatasheetError, match="no figure power_ring_mw"):
        datasheet.bench_table(OSC, datasheet.Run(run, NAME), {})


@pytest.mark.parametrize("line", ["f_min_ghz = 2.5x", "f_min_ghz = ", "f_min_ghz = 2.5 GHz", "f_min_ghz = nan"])
def test_garbled_figure_fails(tmp_path, line):
    run = copied_run(tmp_path)
    log = run / "spec" / "osc" / "tt_temp_0" / "command.log"
    log.write_text(log.read_text().replace("f_min_ghz = 2.5000", line))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.bench_table(OSC, datasheet.Run(run, NAME), {})


def test_figure_printed_twice_differently_fails(tmp_path):
    run = copied_run(tmp_path)
    log = run / "spec" / "osc" / "tt_temp_0" / "command.log"
    log.write_text(log.read_text() + "f_min_ghz = 2.6000\n")
    with pytest.raises(DatasheetError, match="different values"):
        datasheet.bench_table(OSC, datasheet.Run(run, NAME), {})


def test_bench_not_run_needs_its_pending_item():
    run = datasheet.Run(CASE / "run", NAME)
    flow = datasheet.TABLES["flow"]
    note = datasheet.bench_table(flow, run, {"flow": "not built"})
    assert note == "The flow bench did not run in the test run: `signoff/pending` lists `flow` (not built)."
    with pytest.raises(DatasheetError, match="no figures of the flow bench"):
        datasheet.bench_table(flow, run, {})


def test_flow_block_from_its_own_case(tmp_path):
    run = copied_run(tmp_path)
    (run / "spec" / "flow" / "tt").mkdir(parents=True)
    shutil.copy(CASE / "flow_command.log", run / "spec" / "flow" / "tt" / "command.log")
    text = datasheet.bench_table(datasheet.TABLES["flow"], datasheet.Run(run, NAME), {"flow": "not built"})
    assert text.splitlines()[:17] == [
        "| figure | tt |",
        "|---|---|",
        "| detailed-route violations | 0 |",
        "| worst setup slack, slow and fast corners (ns) | 0.4120 |",
        "| worst hold slack, slow and fast corners (ns) | 0.0310 |",
        "| setup slack at the slow corner (ns) | 0.4120 |",
        "| setup slack at the fast corner (ns) | 1.2040 |",
        "| hold slack at the slow corner (ns) | 0.0450 |",
        "| hold slack at the fast corner (ns) | 0.0310 |",
        "| cells, without tap and fill cells | 1834 |",
        "| core area (µm²) | 412.6 |",
        "| power at the slow corner (µW) | 61.2 |",
        "| power at the fast corner (µW) | 88.4 |",
        "| bench CPU (s) | 95.2 |",
        "| `floorplan` | pucrel_ctrl_base |",
        "",
        "Routed logic (layout), test run (`spec/flow/*/command.log`).",
    ]
    power = [row for row in datasheet.TABLES["power"].rows if row.bench == "flow"]
    table = Table("", "Power", datasheet.corners(), power)
    lines = datasheet.bench_table(table, datasheet.Run(run, NAME), {}).splitlines()
    assert lines[2:4] == ["| control logic, routed, the flow's slow corner (µW) | 61.2 | – | – |",
                          "| control logic, routed, the flow's fast corner (µW) | 88.4 | – | – |"]


def test_flow_block_shows_the_layout_once_drawn(tmp_path):
    root = tmp_path / "root"
    shutil.copytree(CASE, root)
    run = root / "run"
    (run / "spec" / "flow" / "tt").mkdir(parents=True)
    shutil.copy(CASE / "flow_command.log", run / "spec" / "flow" / "tt" / "command.log")
    tables = {"flow": datasheet.TABLES["flow"]}
    contents = datasheet.generate(datasheet.Run(run, NAME), root / "long", "long run", root, tables)
    assert contents["flow"].endswith("`doc/layout.png` has not been drawn yet.")
    (root / "doc" / "layout.png").write_bytes(b"")
    contents = datasheet.generate(datasheet.Run(run, NAME), root / "long", "long run", root, tables)
    assert contents["flow"].endswith("![Layout of the control logic](layout.png)")


def test_flow_figure_garbled_fails(tmp_path):
    run = copied_run(tmp_path)
    (run / "spec" / "flow" / "tt").mkdir(parents=True)
    log = (CASE / "flow_command.log").read_text().replace("hold_slack_ns = 0.0310", "hold_slack_ns = -0.0x31")
    (run / "spec" / "flow" / "tt" / "command.log").write_text(log)
    with pytest.raises(DatasheetError, match="hold_slack_ns = '-0.0x31' is not a number"):
        datasheet.bench_table(datasheet.TABLES["flow"], datasheet.Run(run, NAME), {})


def test_long_loop_known_answer(tmp_path):
    text = datasheet.long_table(CASE / "long", CASE, "long run").splitlines()
    assert "| locked asserted after rst_n rises (µs) | 1.1860 |" in text
    assert "| frequency error over the last 16 cycles (ppm) | 1.149 |" in text
    assert "| end of the run (ns) | 1260.0 |" in text
    assert text[-1] == "Schematic with the logic in Icarus, long run (`result.txt`)."
    with pytest.raises(DatasheetError, match="no result.txt and no finished segment"):
        datasheet.long_table(tmp_path, CASE, "long run")


def test_long_loop_that_never_locked(tmp_path):
    text = (CASE / "long" / "result.txt").read_text().replace("locked_us = 1.1860", "locked_us = none")
    (tmp_path / "result.txt").write_text(text.replace("locked_edge = 297\n", ""))
    lines = datasheet.long_table(tmp_path, CASE, "long run").splitlines()
    assert "| locked asserted after rst_n rises (µs) | none |" in lines
    assert not any("reference edge) | 297" in line for line in lines)


def test_long_loop_stopped_early_reads_its_last_state(tmp_path):
    (tmp_path / "seg0.state").write_text("end 1e-7 cycles\n")
    with pytest.raises(DatasheetError, match="longloop::figures on .*seg0.state"):
        datasheet.long_table(tmp_path, ROOT, "long run")


def test_long_loop_garbled_result_fails(tmp_path):
    text = (CASE / "long" / "result.txt").read_text()
    (tmp_path / "result.txt").write_text(text.replace("spe_ps = 5.945", "spe_ps = 5.9.45"))
    with pytest.raises(DatasheetError, match="spe_ps = '5.9.45' is not a number"):
        datasheet.long_table(tmp_path, CASE, "long run")


def test_crossings_closest_first():
    specs, _ = datasheet.read_specs(CASE / "signoff" / "pucrel.limits.toml")
    lines = datasheet.crossings_table(CASE / "doc" / "crossings.md", specs).splitlines()
    assert lines[2:4] == [
        "| Window comparators (vwin bench) | offset against 20 mV (own) | ≤ 20 mV | cold | 17.62 mV "
        "| 11.9 % of the limit |",
        "| Prescaler (prescaler bench) | div4 | ≥ 8.8 GHz | hot | 11.0 GHz | 25.0 % of the limit |",
    ]


def test_crossings_count_over_zero_is_listed(tmp_path):
    specs, _ = datasheet.read_specs(CASE / "signoff" / "pucrel.limits.toml")
    doc = tmp_path / "crossings.md"
    table = ("\n### Whole divider (divider bench)\n\n| case | count_errors | count |\n| --- | --- | --- |\n"
             "| hot | 0 | met |\n| cold | 2 | not met |\n")
    doc.write_text((CASE / "doc" / "crossings.md").read_text().replace("<!-- end of crossings -->",
                                                                       table + "<!-- end of crossings -->"))
    lines = datasheet.crossings_table(doc, specs).splitlines()
    assert lines[2] == "| Whole divider (divider bench) | count | ≤ 0 channels | cold | 2 channels | -2 channels |"
    assert len(lines) == 7


def test_wire_loads_wait_for_their_table(tmp_path):
    assert "wire-load-doubled" in datasheet.wire_table(tmp_path / "wire_loads.md", {"wire-load-doubled": "later"})
    with pytest.raises(DatasheetError, match="no table of wire loads"):
        datasheet.wire_table(tmp_path / "wire_loads.md", {})
    empty = tmp_path / "empty.md"
    empty.write_text("# Wire loads\n\n<!-- wire loads: generated by a test -->\n<!-- end of wire loads -->\n")
    assert "holds no table yet" in datasheet.wire_table(empty, {"wire-load-doubled": "later"})


def test_wire_loads_largest_move_of_each_figure():
    lines = datasheet.wire_table(CASE / "doc" / "wire_loads.md", {}).splitlines()
    assert lines[2:] == [
        "| Ring oscillator | f_max_ghz | tt 0 | ≥ 8 GHz (range_high) | 14.86 | 13.9 | -0.96 |",
        "| Prescaler | fmax_div4_ghz | ss 105 | ≥ 8.8 GHz (div4) | 16.35 | 11.00 | -5.35 |",
        "",
        "Generated by scripts/wireloads.tcl from build/wire-loads, the CI folder build/signoff/pucrel of commit "
        "0000000 (the whole transistor loop's folder build/slow-loop is absent).",
        "Not run at either load: build/slow-loop holds no cwire-0.15 or cwire-0.30 folder, so the rows lock_ppm, "
        "spe_ps of the whole transistor loop are missing.",
        "At 0.30 fF every figure with a row stays within its limit.",
        "",
        "For every figure with a row, the point where 0.30 fF moves its margin down most (or up least), from the "
        "generated tables of `doc/wire_loads.md` (schematic, `make wire-loads` and `make wire-loads-doc`), whose "
        "table of runs names each run.",
    ]


def test_wire_loads_table_without_its_columns_fails(tmp_path):
    doc = tmp_path / "wire_loads.md"
    doc.write_text((CASE / "doc" / "wire_loads.md").read_text().replace("| margin moved by |", "| moved |"))
    with pytest.raises(DatasheetError, match="'Ring oscillator' has no column margin moved by"):
        datasheet.wire_table(doc, {})


def test_wire_loads_garbled_move_fails(tmp_path):
    doc = tmp_path / "wire_loads.md"
    doc.write_text((CASE / "doc" / "wire_loads.md").read_text().replace("| -0.58 |", "| -0.5x8 |"))
    with pytest.raises(DatasheetError, match="moved by '-0.5x8', not a number"):
        datasheet.wire_table(doc, {})


def test_pending_rows_with_best_figures():
    specs, _ = datasheet.read_specs(CASE / "signoff" / "pucrel.limits.toml")
    values = datasheet.read_values(CASE / "run" / "spec" / "values.csv")
    pending = {"pucrel:spec:f_low": "a made-up open row", "flow": "no flow"}
    lines = datasheet.pending_table(pending, specs, values, NAME).splitlines()
    assert lines[2:4] == [
        "| `pucrel:spec:f_low` | locked row, ≤ 5 GHz | 4.2 GHz at ff temp=0 | a made-up open row |",
        "| `flow` | open item | – | no flow |",
    ]


TEMPLATE = """# Title

Prose before, with a figure-free sentence.

<!-- datasheet:one begin -->
stale table
<!-- datasheet:one end -->

Prose between  (two spaces kept).
<!-- datasheet:two begin: generated by scripts/datasheet.py; do not edit by hand -->
<!-- datasheet:two end -->
Prose after.
"""


def test_replacement_keeps_text_outside_the_markers():
    text = datasheet.replace(TEMPLATE, {"one": "| a |\n|---|\n| 1 |", "two": "line"})
    assert "stale table" not in text
    assert "| a |\n|---|\n| 1 |\n<!-- datasheet:one end -->" in text
    assert text.split("<!-- datasheet:one begin")[0] == TEMPLATE.split("<!-- datasheet:one begin")[0]
    assert text.split("<!-- datasheet:one end -->")[1].split("<!-- datasheet:two begin")[0] == \
        TEMPLATE.split("<!-- datasheet:one end -->")[1].split("<!-- datasheet:two begin")[0]
    assert text.split("<!-- datasheet:two end -->")[1] == TEMPLATE.split("<!-- datasheet:two end -->")[1]
    assert datasheet.replace(text, {"one": "| a |\n|---|\n| 1 |", "two": "line"}) == text


@pytest.mark.parametrize("contents, message", [
    ({"one": "x"}, "markers of unknown blocks: two"),
    ({"one": "x", "two": "y", "three": "z"}, "no markers for three"),
])
def test_replacement_needs_every_marker(contents, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.replace(TEMPLATE, contents)


def test_unbalanced_markers_fail():
    with pytest.raises(DatasheetError, match="ends where it did not begin"):
        datasheet.replace(TEMPLATE.replace("<!-- datasheet:one begin -->", ""), {"two": "y"})
    with pytest.raises(DatasheetError, match="has no end marker"):
        datasheet.replace(TEMPLATE.replace("<!-- datasheet:two end -->", ""), {"one": "x", "two": "y"})


def test_whole_case_through_main(tmp_path):
    doc = tmp_path / "datasheet.md"
    template = "\n\n".join(f"Text {key}.\n<!-- datasheet:{key} begin -->\n<!-- datasheet:{key} end -->"
                           for key in ("spec", "osc", "long-loop", "crossings", "wire-loads", "pending")) + "\n"
    doc.write_text(template)
    contents = datasheet.generate(datasheet.Run(CASE / "run", NAME), CASE / "long", "long run", CASE, {"osc": OSC})
    text = datasheet.replace(doc.read_text(), contents)
    assert "| lowest (GHz) | 2.5000 | 1.3000 |" in text
    assert "| Ring oscillator | f_max_ghz | tt 0 |" in text
    assert text.startswith("Text spec.\n") and text.endswith("<!-- datasheet:pending end -->\n")
    assert datasheet.main(["--run", str(CASE / "run"), "--run-name", " ", "--doc", str(doc), "--root", str(CASE)]) == 1
    assert datasheet.main(["--run", str(tmp_path), "--run-name", NAME, "--doc", str(doc), "--root", str(CASE)]) == 1
    assert doc.read_text() == template


def test_datasheet_has_a_marker_pair_for_every_block():
    keys = set(datasheet.blocks((ROOT / "doc" / "datasheet.md").read_text()))
    assert keys == set(datasheet.TABLES) | {"spec", "long-loop", "crossings", "wire-loads", "pending"}


def test_committed_crossings_and_wire_loads_parse():
    specs, _ = datasheet.read_specs(ROOT / "signoff" / "pucrel.limits.toml", ROOT / "signoff" / "pucrel.toml")
    assert datasheet.crossings_table(ROOT / "doc" / "crossings.md", specs).startswith("| block | row |")
    datasheet.wire_table(ROOT / "doc" / "wire_loads.md", datasheet.read_pending(ROOT / "signoff" / "pending"))


def test_flow_from_outside_the_signoff_run():
    run = datasheet.OutsideRun(CASE / "run", NAME, {"flow": (CASE / "flow_command.log", "flow run")})
    text = datasheet.bench_table(datasheet.TABLES["flow"], run, {})
    assert "| worst setup slack, slow and fast corners (ns) | 0.4120 |" in text.splitlines()
    assert text.splitlines()[-1] == f"Routed logic (layout), flow run (`{CASE / 'flow_command.log'}`)."
    osc = datasheet.bench_table(OSC, run, {})
    assert osc.splitlines()[-1].startswith("Schematic figures, test run (`spec/osc/*/command.log`)")


def test_flow_from_outside_missing_or_unnamed_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no figures of the flow bench"):
        datasheet.OutsideRun(CASE / "run", NAME, {"flow": (tmp_path / "figures.log", "flow run")})
    with pytest.raises(DatasheetError, match="has no name"):
        datasheet.OutsideRun(CASE / "run", NAME, {"flow": (CASE / "flow_command.log", " ")})


def test_outside_logs_one_per_corner(tmp_path):
    logs = {}
    for corner, ppm in (("tt", "3.5"), ("ss", "12.25"), ("ff", "0.75")):
        logs[corner] = tmp_path / f"{corner}.log"
        logs[corner].write_text(f"# a whole-loop run\nlock_ppm = {ppm}\n")
    run = datasheet.OutsideRun(CASE / "run", NAME, {"full-loop": (logs, "whole runs")})
    table = Table("full-loop", "Whole loop", datasheet.corners(), [datasheet.Row("lock (ppm)", "lock_ppm")])
    lines = datasheet.bench_table(table, run, {}).splitlines()
    assert lines[2] == "| lock (ppm) | 3.5 | 12.25 | 0.75 |"
    assert lines[-1].startswith("Whole loop, whole runs (")
    logs["ss"].write_text("lock_ppm = 12.2x5\n")
    run = datasheet.OutsideRun(CASE / "run", NAME, {"full-loop": (logs, "whole runs")})
    with pytest.raises(DatasheetError):
        datasheet.bench_table(table, run, {})
    with pytest.raises(DatasheetError, match="no figures of the full-loop bench"):
        datasheet.OutsideRun(CASE / "run", NAME, {"full-loop": ({**logs, "ff": tmp_path / "none.log"}, "x")})


def test_kept_block_is_carried_over_and_not_read_again(tmp_path):
    doc = tmp_path / "datasheet.md"
    template = "\n\n".join(f"Text {key}.\n<!-- datasheet:{key} begin -->\n<!-- datasheet:{key} end -->"
                           for key in ("spec", "osc", "crossings", "wire-loads", "pending")) + "\n"
    kept_text = "| figure | value |\n|---|---|\n| locked asserted after rst_n rises (µs) | 1.1860 |"
    template += f"\n<!-- datasheet:long-loop begin -->\n{kept_text}\n<!-- datasheet:long-loop end -->\n"
    assert datasheet.kept(template, ["long-loop"]) == {"long-loop": kept_text}
    contents = datasheet.kept(template, ["long-loop"])
    contents.update(datasheet.generate(datasheet.Run(CASE / "run", NAME), tmp_path / "no long run", "long run",
                                       CASE, {"osc": OSC}, keep=["long-loop"]))
    text = datasheet.replace(template, contents)
    assert kept_text in text and "| lowest (GHz) | 2.5000 | 1.3000 |" in text
    with pytest.raises(DatasheetError, match="no block datasheet:full-loop to keep"):
        datasheet.kept(template, ["full-loop"])
    with pytest.raises(DatasheetError, match="no result.txt"):
        datasheet.generate(datasheet.Run(CASE / "run", NAME), tmp_path / "no long run", "long run", CASE,
                           {"osc": OSC})
