#!/usr/bin/env python3
# Builds pucrel_ctrl once in Icarus and runs a suite of closed-loop cases on it, at one fit or several

import argparse
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.cases import SUITES, failed_checks, read_results, times  # noqa: E402
from tb.lock_time import worst  # noqa: E402
from tb.out_speed import worst_case  # noqa: E402

COLD_KINDS = ("cold", "first_band_fails")
RELOCK_KINDS = ("channels", "drift", "track_then_change", "thermal")
OUT_KINDS = ("out_cold", "out_chain", "out_track", "out_research", "out_manual", "out_loss")


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", action="append", required=True,
                        help="tt, ss or ff for the bench's copies in tests/cases, or a fit JSON path; repeatable")
    parser.add_argument("--suite", choices=sorted(SUITES), required=True)
    parser.add_argument("--out", required=True, help="result JSON")
    parser.add_argument("--case", action="append", help="run only the cases with these names")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources (default: rtl)")
    parser.add_argument("--trace", help="folder for a CSV of every cycle of each case")
    parser.add_argument("--build", help="build folder (default: $SIGNOFF_DIR/ctrl_build or build/logic)")
    return parser.parse_args()


def build_and_run(rtl, build, cases, results_path, trace=None):
    from cocotb_tools.runner import get_runner

    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise SystemExit(f"run_cases: no *.sv in {rtl} to build")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pucrel_ctrl", build_args=["-g2012"], timescale=("1ps", "1ps"),
                 build_dir=build, log_file=build / "build.log")

    case_file = build / "cases.json"
    case_file.write_text(json.dumps(cases, indent=1))
    # cocotb rewrites the asserts of every module it imports; on numpy and scipy that costs seconds a run
    environment = {"PUCREL_CASES": str(case_file), "PUCREL_RESULTS": str(results_path),
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
                   "COCOTB_REWRITE_ASSERTION_FILES": "ctrl_test.py"}
    if trace:
        Path(trace).mkdir(parents=True, exist_ok=True)
        environment["PUCREL_TRACE"] = str(Path(trace).resolve())
    if results_path.exists():
        results_path.unlink()
    try:
        runner.test(test_module="tb.ctrl_test", hdl_toplevel="pucrel_ctrl", build_dir=build, test_dir=build, seed=1,
                    extra_env=environment, results_xml=str(build / "results.xml"), log_file=build / "sim.log")
    except SystemExit as stop:
        return f"the simulator exited with {stop.code}, see {build / 'sim.log'}"
    return None


def figure(results, name, kinds):
    pairs = times(results, name, kinds)
    if not pairs:
        return None
    seconds, case = worst(pairs)
    return {"worst": seconds, "case": case}


def excess(results, name, kinds):
    pairs = times(results, name, kinds)
    if not pairs:
        return None
    value, case = worst_case(pairs)
    return {"worst": value, "case": case}


def main():
    options = arguments()
    cases = []
    for fit in options.fit:
        for case in SUITES[options.suite](fit):
            if not Path(case["fit"]).is_file():
                raise SystemExit(f"run_cases: no fit file {case['fit']}")
            cases.append(case)
    if options.case:
        cases = [case for case in cases if case["name"] in options.case]
        if not cases:
            raise SystemExit(f"run_cases: no case named {' '.join(options.case)}")

    if options.build:
        build = Path(options.build).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        build = Path(os.environ["SIGNOFF_DIR"]).resolve() / "ctrl_build"
    else:
        build = ROOT / "build" / "logic"
    build.mkdir(parents=True, exist_ok=True)
    results_path = build / "results.jsonl"

    crash = build_and_run(options.rtl, build, cases, results_path, options.trace)
    results = read_results(results_path, cases)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    failures = failed_checks(results)
    summary = {
        "suite": options.suite,
        "fits": options.fit,
        "crash": crash,
        "failed_checks": len(failures),
        "failed_cases": [result["name"] for result in results if not result["passed"]],
        "cold_lock_us": figure(results, "cold_lock_us", COLD_KINDS),
        "relock_us": figure(results, "relock_us", RELOCK_KINDS),
        "out_overspeed_pct": excess(results, "out_overspeed_pct", OUT_KINDS),
        "loss_excursion_pct": excess(results, "loss_excursion_pct", ("out_loss",)),
        "cpu_s": round(cpu.ru_utime + cpu.ru_stime, 2),
        "cases": results,
    }
    Path(options.out).write_text(json.dumps(summary, indent=1) + "\n")

    for result in results:
        if result["passed"]:
            print(f"pass {result['name']}")
        else:
            reasons = "; ".join(f"{c['check']}: {c['detail']}" for c in result["checks"] if not c["passed"])
            print(f"FAIL {result['name']}: {reasons}")
    # A case that never locked leaves its figure as none, which no reader takes for a number.
    for name in ("cold_lock_us", "relock_us", "out_overspeed_pct", "loss_excursion_pct"):
        value = summary[name]
        if value is not None:
            shown = "none" if value["worst"] is None else f"{value['worst']:.3f}"
            print(f"{name} = {shown}")
            print(f"{name.removesuffix('_us').removesuffix('_pct')}_case: {value['case']}")
    fast = [r["figures"].get("loss_fast_periods") for r in results if r.get("kind") == "out_loss"]
    if fast:
        print(f"loss_fast_periods = {'none' if None in fast else max(fast)}")
    print(f"failed_checks = {len(failures)}")
    print(f"failed_cases = {' '.join(summary['failed_cases'])}")
    print(f"sim_cpu_s = {summary['cpu_s']}")
    if crash:
        print(f"run_cases: {crash}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
