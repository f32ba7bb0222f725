#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py    slice logic bench and reset test
# ---------------------------------------------------------------------------

"""Runs the reset test in Icarus and the self-checking slice bench in
Verilator, and prints their figures.

The slice bench decides every sample of seventeen lanes through the model
channel, which Icarus runs at about 36 ms a line. Verilator runs the same
bench in well under a minute. Its taps were written by the model's writer
at the typical corner (tests/cases/logic/model_taps.py).
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
LOGIC = ROOT / "benches" / "logic"
RTL = sorted((ROOT / "rtl").glob("toulane_*.sv"))
TAPS = ROOT / "tests" / "cases" / "logic" / "model_tt.taps"


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run(command, cwd):
    result = subprocess.run([str(c) for c in command], capture_output=True, text=True, cwd=cwd)
    return result.returncode, result.stdout + result.stderr


def figures(text):
    values = {}
    for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.M):
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = int(value)
    return values


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def reset_test(folder):
    image = folder / "reset_tb.vvp"
    code, text = run([tool("iverilog"), "-g2012", "-o", image, *RTL, LOGIC / "reset_tb.sv"], folder)
    if code != 0:
        raise BenchError(f"reset test does not compile:\n{text}")
    code, text = run([tool("vvp"), "-n", image], folder)
    if code != 0 or not re.search(r"^reset_tb done$", text, re.M):
        raise BenchError(f"reset test did not finish:\n{text[-4000:]}")
    values = figures(text)
    for name in ("reset_output_bits", "reset_unknown_bits"):
        if name not in values:
            raise BenchError(f"reset test printed no {name}")
    for line in text.splitlines():
        if " bits unknown at check " in line:
            print(line)
    return values


# ---------------------------------------------------------------------------
# Slice bench
# ---------------------------------------------------------------------------

def slice_bench(folder, taps):
    if not taps.exists():
        raise BenchError(f"missing taps file {taps}")
    sources = [*RTL, LOGIC / "model_channel.sv", LOGIC / "slice_loopback.sv", LOGIC / "logic_tb.sv"]
    build = folder / "logic_tb"
    code, text = run([tool("verilator"), "--binary", "--timing", "-j", "1", "--build-jobs", "1",
                      "--unroll-count", "8", "--timescale", "1ns/1ps", "-Wno-fatal", "-Wno-lint",
                      "-Wno-style", "--top-module", "logic_tb", "-Mdir", build, *sources], folder)
    binary = build / "Vlogic_tb"
    if code != 0 or not binary.exists():
        raise BenchError(f"logic bench does not build:\n{text[-4000:]}")
    code, text = run([binary, f"+taps={taps}"], folder)
    if code != 0 or not re.search(r"^logic_tb done$", text, re.M):
        raise BenchError(f"logic bench did not finish:\n{text[-4000:]}")

    cases = re.findall(r"^case (\S+) (pass|fail)\b.*$", text, re.M)
    if not cases:
        raise BenchError("logic bench printed no cases")
    for line in re.findall(r"^case \S+ (?:pass|fail)\b.*$", text, re.M):
        print(line)
    values = figures(text)
    for name in ("failures", "cal_fail_cases"):
        if name not in values:
            raise BenchError(f"logic bench printed no {name}")
    failed = sum(verdict == "fail" for _, verdict in cases)
    if failed != values["failures"]:
        raise BenchError(f"{failed} cases failed but the bench counted {values['failures']}")
    return values, len(cases)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_", dir=ROOT / "build"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        reset = reset_test(folder)
        bench, count = slice_bench(folder, TAPS)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    print(f"cases = {count}")
    print(f"failures = {bench['failures']}")
    print(f"cal_fail_cases = {bench['cal_fail_cases']}")
    print(f"reset_unknown_bits = {reset['reset_unknown_bits']}")
    print(f"reset_output_bits = {reset['reset_output_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
