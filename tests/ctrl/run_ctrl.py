#!/usr/bin/env python3
# ============================================================================
# run_ctrl.py            Icarus testbench of dfo_ctrl, and its two figures
# ============================================================================
"""Compile and run tests/ctrl/tb_dfo_ctrl.sv, then print failures and unknown_outputs.

Exits with 2, printing no figure, when the simulation could not run or its log
cannot be read in full.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "dfo_ctrl.sv", ROOT / "tests" / "ctrl" / "tb_dfo_ctrl.sv"]
TOP = "tb_dfo_ctrl"

RESULT = re.compile(r"RESULT failures (\d+) unknown_outputs (\d+) checks (\d+) cases (\d+)")
MISS = re.compile(r"MISS (\w+) with (\d+) failures")
TROUBLE = re.compile(r"^(TIMEOUT|ERROR|Error|error|FATAL|Fatal|VVP error|internal error)\b|Segmentation fault")


class LogError(Exception):
    """The log does not hold one whole, consistent result."""


def parse(text):
    """Return (failures, unknown_outputs, [(case, failures)]) from the testbench's log."""
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if TROUBLE.search(line):
            raise LogError(f"the log reports: {line}")

    results = [line for line in lines if line.startswith("RESULT")]
    if len(results) != 1:
        raise LogError(f"{len(results)} RESULT lines, expected exactly one")
    match = RESULT.fullmatch(results[0])
    if not match:
        raise LogError(f"unreadable result line: {results[0]}")
    failures, unknown, checks, cases = map(int, match.groups())

    after = lines[lines.index(results[0]) + 1:]
    if "DONE" not in after:
        raise LogError("the testbench did not reach its end")
    if checks == 0 or cases == 0:
        raise LogError("the testbench checked nothing")
    if unknown > 22:
        raise LogError(f"{unknown} unknown outputs out of 22")

    misses = []
    for line in lines:
        if line.startswith("MISS"):
            miss = MISS.fullmatch(line)
            if not miss:
                raise LogError(f"unreadable miss line: {line}")
            misses.append((miss[1], int(miss[2])))
    if sum(count for _, count in misses) != failures:
        raise LogError(f"the cases' failures add up to {sum(c for _, c in misses)}, not {failures}")
    return failures, unknown, misses


def run(work):
    """Compile and simulate in work; return the simulation log's text."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    if missing := [name for name, path in tools.items() if not path]:
        raise LogError(f"not found on PATH: {', '.join(missing)}")
    for source in SOURCES:
        if not source.is_file():
            raise LogError(f"missing source {source}")

    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run([tools["iverilog"], "-g2012", "-Wall", "-o", str(image), "-s", TOP, *map(str, SOURCES)],
                              capture_output=True, text=True)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise LogError(f"iverilog failed, see {work / 'compile.log'}")

    simulated = subprocess.run([tools["vvp"], "-n", str(image)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = work / "sim.log"
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise LogError(f"vvp exited with {simulated.returncode}, see {log}")
    return simulated.stdout + simulated.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl"),
                        help="folder for the compiled image and logs")
    parser.add_argument("--log", type=Path, help="read this simulation log instead of running")
    options = parser.parse_args(argv)
    try:
        if options.log:
            if not options.log.is_file():
                raise LogError(f"no log at {options.log}")
            text = options.log.read_text(errors="replace")
        else:
            text = run(options.work)
        failures, unknown, misses = parse(text)
    except LogError as error:
        print(f"run_ctrl: the testbench could not run: {error}", file=sys.stderr)
        return 2
    for case, count in misses:
        print(f"miss: {case}, {count} failures")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
