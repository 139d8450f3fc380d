"""Simulation cost of every run under a signoff folder, as a markdown table.

Usage: python3 -m golds.cpu build/signoff/golds
Each run folder holds the run.log of one ngspice run. Its analysis CPU time and time points come
from the `rusage tranpoints trantime` lines that each deck prints after its transient, and its
simulated time from the deck's t_stop parameter or, for the trip bench, the printed sim_us.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

from golds.post import SUFFIX

POINTS = re.compile(r"^Transient timepoints = (\d+)\s*$", re.MULTILINE)
SECONDS = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", re.MULTILINE)
PRINTED = re.compile(r"^sim_us = ([0-9.eE+-]+)\s*$", re.MULTILINE)
STOP = re.compile(r"^\.param\s.*\bt_stop=([0-9.eE+-]+)([a-zA-Z]*)", re.MULTILINE | re.IGNORECASE)


def run_cost(folder):
    """(simulated us, CPU s, time points) of one run folder."""
    log = (folder / "run.log").read_text(errors="replace")
    points = [int(n) for n in POINTS.findall(log)]
    seconds = [float(x) for x in SECONDS.findall(log)]
    if not points or len(points) != len(seconds):
        raise ValueError(f"{folder}: no complete rusage lines in run.log")
    printed = PRINTED.findall(log)
    if printed:
        simulated = float(printed[-1])
    else:
        stop = STOP.search((folder / "run.sp").read_text(errors="replace"))
        if stop is None:
            raise ValueError(f"{folder}: run.sp has no t_stop parameter")
        simulated = float(stop.group(1)) * SUFFIX.get(stop.group(2).lower(), 1.0) * 1e6
    return simulated, sum(seconds), sum(points)


def group_of(path, top):
    """Bench and corner of a run folder; mismatch samples and faults keep their own name."""
    parts = path.relative_to(top).parts
    return " / ".join(part for part in parts if part != "spec")


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    top = Path(argv[1])
    logs = sorted(top.rglob("run.log"))
    if not logs:
        print(f"no run.log under {top}", file=sys.stderr)
        return 1
    groups = defaultdict(list)
    for log in logs:
        folder = log.parent
        label = group_of(folder.parent if re.fullmatch(r"(sample|s)?\d+", folder.name) else folder, top)
        groups[label].append(run_cost(folder))

    print("| Runs | Count | Simulated per run (us) | CPU (s) | CPU per simulated us (s) | Time points per run |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for label, costs in sorted(groups.items(), key=lambda item: -sum(c[1] for c in item[1])):
        simulated = sum(c[0] for c in costs)
        seconds = sum(c[1] for c in costs)
        points = sum(c[2] for c in costs)
        total += seconds
        print(f"| {label} | {len(costs)} | {simulated / len(costs):.2f} | {seconds:.0f} | "
              f"{seconds / simulated:.1f} | {points / len(costs):.0f} |")
    print(f"| all | {sum(len(c) for c in groups.values())} | | {total:.0f} | | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
