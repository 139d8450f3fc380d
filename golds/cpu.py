"""Simulation cost of every run under a signoff folder, as a markdown table.

Usage: python3 -m golds.cpu build/signoff/golds
Each run folder holds the deck (run.sp) and the log (run.log) of one ngspice run. Its analysis
time and time points come from the `rusage tranpoints trantime` lines that each deck prints
after its transient, and its simulated time from the deck's t_stop parameter (else its plain .tran
stop time) or the printed sim_us of the trip bench and of a deck that stops once its figure is
taken.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

from golds.post import spice_number, spice_params

POINTS = re.compile(r"^Transient timepoints = (\d+)\s*$", re.MULTILINE)
SECONDS = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", re.MULTILINE)
PRINTED = re.compile(r"^sim_us = ([0-9.eE+-]+)\s*$", re.MULTILINE)
TRAN = re.compile(r"^\.tran\s+\S+\s+([0-9.eE+-]+[a-zA-Z]*)\s", re.MULTILINE | re.IGNORECASE)


def run_cost(folder):
    """(simulated us, analysis s, time points) of one run folder."""
    log = (folder / "run.log").read_text(errors="replace")
    points = [int(n) for n in POINTS.findall(log)]
    seconds = [float(x) for x in SECONDS.findall(log)]
    if not points or len(points) != len(seconds):
        raise ValueError(f"{folder}: no complete rusage lines in run.log")
    printed = PRINTED.findall(log)
    if printed:
        simulated = float(printed[-1])
    else:
        deck = folder / "run.sp"
        text = deck.read_text(errors="replace")
        stop = spice_params(text, deck).get("t_stop")
        if stop is None:
            tran = TRAN.search(text)
            if not tran:
                raise ValueError(f"{folder}: run.sp has no t_stop parameter and no plain .tran stop")
            stop = spice_number(tran.group(1))
        simulated = stop * 1e6
    return simulated, sum(seconds), sum(points)


def group_of(path, top):
    """Bench and corner of a run folder, with the mismatch samples of a corner taken together."""
    parts = [part for part in path.relative_to(top).parts if part not in ("spec", "run")]
    parts[-1] = re.sub(r"_sample_\d+$", "", parts[-1])
    return " / ".join(parts)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    top = Path(argv[1])
    # an ngspice run folder holds its deck beside its log; signoff's own logs have none
    logs = sorted(log for log in top.rglob("run.log") if (log.parent / "run.sp").is_file())
    if not logs:
        print(f"no ngspice run under {top}", file=sys.stderr)
        return 1
    groups = defaultdict(list)
    for log in logs:
        groups[group_of(log.parent, top)].append(run_cost(log.parent))

    # ngspice's analysis time runs with the clock, so it reads high when runs share a core
    print("| Runs | Count | Simulated per run (us) | Analysis (s) | Per simulated us (s) | Time points per run |")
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
