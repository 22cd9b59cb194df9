#!/usr/bin/env python3
"""Bench cost table of a whole sign-off run."""

import re
import sys
from collections import defaultdict
from pathlib import Path


class CostError(Exception):
    pass


def run_cost(folder):
    """Simulated microseconds and seconds of one run folder.

    The seconds are the span from the command file, written as the run starts, to the end of its log.
    Each run is one ngspice thread, so with no more runs than cores this is its CPU time.
    """
    log, command = folder / "run.log", folder / "run.log.cmd"
    if not log.is_file() or not command.is_file():
        raise CostError(f"{folder} has no run.log or run.log.cmd")
    text = log.read_text(errors="replace")
    simulated = [float(value) for value in re.findall(r"^simulated_us = (\S+)\s*$", text, re.M)]
    if len(simulated) > 1:
        raise CostError(f"{log} prints simulated_us {len(simulated)} times")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise CostError(f"{log} is older than its command file")
    return (simulated[0] if simulated else 0.0), seconds


def corner_of(name):
    """The corner of a run folder's name: tt, slow_temp_85 and tt_sample_12 give tt, slow and tt."""
    return re.split(r"_(?:temp|sample|vdd)", name)[0]


def table(out):
    """Rows (configuration, bench, corner, runs, simulated us, seconds) under build/signoff/CONFIG/spec."""
    rows = defaultdict(lambda: [0, 0.0, 0.0])
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is missing")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            if not (folder / "run.log.cmd").is_file():
                continue
            simulated, seconds = run_cost(folder)
            row = rows[(bench.name, corner_of(folder.name))]
            row[0] += 1
            row[1] += simulated
            row[2] += seconds
    if not rows:
        raise CostError(f"{spec} holds no run")
    return [(bench, corner, *values) for (bench, corner), values in sorted(rows.items())]


def main(arguments):
    if not arguments:
        print("usage: cost_table.py build/signoff/CONFIG ...")
        return 2
    total_simulated = total_seconds = 0.0
    print("| Configuration | Bench | Corner | Runs | Simulated us | Seconds |")
    print("|---|---|---|---|---|---|")
    try:
        for out in arguments:
            for bench, corner, runs, simulated, seconds in table(out):
                print(f"| {Path(out).name} | {bench} | {corner} | {runs} | {simulated:.0f} | {seconds:.0f} |")
                total_simulated += simulated
                total_seconds += seconds
    except CostError as error:
        print(f"Error: cost table: {error}")
        return 1
    print(f"| all | | | | {total_simulated:.0f} | {total_seconds:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
