# cocotb entry: runs the listed cases one after another on one simulation of pucrel_ctrl

import csv
import dataclasses
import json
import os
from pathlib import Path

import cocotb

from tb.harness import Loop, Record
from tb.scenarios import run_case

FIELDS = [field.name for field in dataclasses.fields(Record)]


def write_trace(folder, name, records):
    with open(Path(folder) / f"{name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for record in records:
            writer.writerow(dataclasses.astuple(record))


@cocotb.test()
async def cases(dut):
    with open(os.environ["PUCREL_CASES"]) as handle:
        specs = json.load(handle)
    loop = Loop(dut)
    await loop.start()
    failed = []
    with open(os.environ["PUCREL_RESULTS"], "w") as results:
        for spec in specs:
            result = await run_case(loop, spec)
            if os.environ.get("PUCREL_TRACE"):
                write_trace(os.environ["PUCREL_TRACE"], result["name"], loop.records)
            results.write(json.dumps(result) + "\n")
            results.flush()
            verdict = "pass" if result["passed"] else "FAIL"
            dut._log.info("%s %s (%d cycles)", verdict, result["name"], result["cycles"])
            if not result["passed"]:
                failed.append(result["name"])
    assert not failed, f"failed cases: {' '.join(failed)}"
