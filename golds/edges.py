"""Band-edge search of the real-number model on each corner's fitted plant.

    make model-edges RUN="..."    (builds build/model/golds_edges.vvp, then)
    python3 -m golds.edges MODEL_RUN OUT.md "RUN" [FROM_UA TO_UA STEP_UA]

MODEL_RUN is a model bench's run folder of a signoff run (build/signoff/golds/spec/model), whose
CORNER/command.log holds the figures that the bench fitted at each corner. Each corner's plant
goes into model/golds_edges.sv, which runs the RTL controller on the model at every load of the
grid from three histories and prints the code at each of the last 32 window ends. OUT.md gets
the loads where the code did not hold; RUN names the signoff run in it.
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

from golds.model_bench import PLUSARGS, VOUT, plusargs

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "model" / "golds_edges.vvp"
CORNERS = ("tt", "slow", "fast")
SEGMENTS = range(1, 7)

# figure as the model bench prints it, parameter of the model, scale to SI
FIGURES = ([("r_ssl_ohm", "r_ssl", 1.0)]
           + [(f"r_fsl{n}_ohm", f"r_fsl{n}", 1.0) for n in SEGMENTS]
           + [("c_bp_pf", "c_bp", 1e-12)]
           + [(f"q_gate{n}_pc", f"q_gate{n}", 1e-12) for n in SEGMENTS]
           + [("i_q_vin_ua", "i_q_vin", 1e-6), ("i_ctrl_ua", "i_ctrl", 1e-6),
              ("cfly_pf", "cfly", 1e-12), ("cout_pf", "cout", 1e-12)])

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
EDGE_LINE = re.compile(r"^edges load_ua=(\d+) history=(\w+) changes=(\d+) codes=(\d+) lows=(\d+) "
                       r"vout_min=(\S+) vout_max=(\S+) vout_mean=(\S+)\s*$")
HISTORIES = ("reset", "above", "below")


class EdgeError(RuntimeError):
    pass


def corner_vin():
    limits = tomllib.loads((ROOT / "signoff" / "golds.limits.toml").read_text())
    return {c["name"]: float(c["vdd"]) for c in limits["corner"]}


def fitted_plant(log, vin):
    figures = {}
    for line in log.read_text().splitlines():
        found = FIGURE_LINE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    missing = [name for name, _, _ in FIGURES if name not in figures]
    if missing:
        raise EdgeError(f"{log}: no {', '.join(missing)}")
    p = {"vin": vin, "vref": VOUT}
    p.update({arg: figures[name] * scale for name, arg, scale in FIGURES})
    if set(p) != set(PLUSARGS):
        raise EdgeError(f"the plant's parameters differ from the model's: {sorted(set(p) ^ set(PLUSARGS))}")
    return plusargs(p)


def parse(text, grid):
    rows, done = {}, False
    for line in text.splitlines():
        line = line.strip()
        if line == "edges done":
            done = True
        elif line.startswith("edges "):
            found = EDGE_LINE.match(line)
            if not found:
                raise EdgeError(f"unparsed line {line!r}")
            key = (int(found.group(1)), found.group(2))
            rows[key] = {"changes": int(found.group(3)), "codes": found.group(4),
                         "lows": int(found.group(5)), "vmin": float(found.group(6)),
                         "vmax": float(found.group(7)), "vmean": float(found.group(8))}
    if not done:
        raise EdgeError("the search did not print 'edges done'")
    missing = [f"{l} uA {h}" for l in grid for h in HISTORIES if (l, h) not in rows]
    if missing:
        raise EdgeError(f"no line for {', '.join(missing[:5])}")
    return rows


def search(args, lo, hi, step):
    grid = list(range(lo, hi + 1, step))
    result = subprocess.run(["vvp", "-n", str(VVP)] + args
                            + [f"+load_from_ua={lo}", f"+load_to_ua={hi}", f"+load_step_ua={step}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise EdgeError(f"vvp exit {result.returncode}: {result.stderr.strip()[:400]}")
    return grid, parse(result.stdout, grid)


def settled_code(codes):
    return codes[-1] if len(set(codes)) == 1 else None


def summary(corner, grid, rows):
    """Rows of the corner's table: each stretch of neighbouring loads where some history
    alternates, with the codes it visits, and the count of alternating runs."""
    bad = [l for l in grid if any(rows[(l, h)]["changes"] for h in HISTORIES)]
    step = grid[1] - grid[0] if len(grid) > 1 else 0
    stretches, lines = [], []
    for l in bad:
        if stretches and l - stretches[-1][-1] <= step:
            stretches[-1].append(l)
        else:
            stretches.append([l])
    for loads in stretches:
        runs = [rows[(l, h)] for l in loads for h in HISTORIES]
        codes = sorted({c for r in runs if r["changes"] for c in r["codes"]})
        worst = max(runs, key=lambda r: r["changes"])
        lines.append(f"| {corner} | {loads[0]} to {loads[-1]} | {'/'.join(codes)} | "
                     f"{sum(1 for r in runs if r['changes'])} of {len(runs)} | {worst['changes']} | "
                     f"{sum(r['lows'] for r in runs)} | "
                     f"{min(r['vmin'] for r in runs):.3f} to {max(r['vmax'] for r in runs):.3f} |")
    alternating = sum(1 for l in grid for h in HISTORIES if rows[(l, h)]["changes"])
    settled = []
    previous = None
    for l in grid:
        codes = {settled_code(rows[(l, h)]["codes"]) for h in HISTORIES}
        code = codes.pop() if len(codes) == 1 else None
        if code is not None:
            if previous is not None and code != previous[1]:
                settled.append((previous[0], l, previous[1], code))
            previous = (l, code)
    return alternating, lines, settled


def main(argv):
    if len(argv) not in (3, 6):
        print(__doc__, file=sys.stderr)
        return 2
    run_folder, out, run_name = Path(argv[0]), Path(argv[1]), argv[2]
    lo, hi, step = (int(a) for a in argv[3:6]) if len(argv) == 6 else (50, 3000, 10)
    if not VVP.exists():
        raise EdgeError(f"no {VVP}: make {VVP.relative_to(ROOT)} first")
    vins = corner_vin()
    table = ["| Corner | Loads (uA) | Codes visited | Runs that alternate | Most code changes in "
             "32 windows | Low decisions | VOUT (V) |", "|---|---|---|---|---|---|---|"]
    edge_table = ["| Corner | Last load held (uA) | Next load held (uA) | Code | Next code |",
                  "|---|---|---|---|---|"]
    counts = []
    for corner in CORNERS:
        args = fitted_plant(run_folder / corner / "command.log", vins[corner])
        grid, rows = search(args, lo, hi, step)
        alternating, lines, edges = summary(corner, grid, rows)
        table += lines
        edge_table += [f"| {corner} | {a} | {b} | {ca} | {cb} |" for a, b, ca, cb in edges]
        counts.append(f"{corner}: {alternating} of {len(grid) * len(HISTORIES)} runs alternate")
    text = [f"<!-- Generated by python3 -m golds.edges from the model bench of {run_name}; "
            f"do not edit by hand. -->",
            "", f"Load grid {lo} to {hi} uA in steps of {step} uA; "
            "each load from reset, from 3 mA and from 0.05 mA; 24 windows to settle and 32 recorded.",
            "", "; ".join(counts) + ".", "", "Stretches of neighbouring loads where some run's code changed over its last 32 window ends "
             "(code 0 is PSM):", ""]
    text += table if len(table) > 2 else ["none"]
    text += ["", "Where the settled code steps along the grid, counting only loads at which all three "
             "histories hold one and the same code:", ""]
    text += edge_table
    out.write_text("\n".join(text) + "\n")
    print("\n".join(counts))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (EdgeError, OSError) as error:
        print(f"golds.edges: {error}", file=sys.stderr)
        sys.exit(1)
