"""Plots and the table of characteristics of the datasheet, from a whole `signoff run` of
signoff/golds.toml.

Usage: python3 -m golds.datasheet OUT DOC RUN
OUT is the run's folder (build/signoff/golds) and RUN names the run in the table. The plots are
written into DOC, and the table replaces the marked section of DOC/datasheet.md. The staircase
points come from the table in DOC/staircase.md, which records a run outside CI.
"""
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from golds import measure as m  # noqa: E402
from golds.post import VREF, deck_params  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "golds.limits.toml"
BEGIN = "<!-- characteristics: written by python3 -m golds.datasheet, do not edit -->"
END = "<!-- end of characteristics -->"

# what each row's figure is taken from
SOURCE = {
    "reg_offset": "schematic, 30 samples", "low_threshold": "schematic, 30 samples",
    "bias_startup": "schematic", "model_agreement": "model and transistors",
    "segmentation_gain": "model", "logic_bench": "RTL and model", "logic_reset": "RTL",
    "flow_violations": "routed controller", "slack_slow": "routed controller",
    "slack_fast": "routed controller",
}
CONVERTER = "transistors, extracted stage"
COLOURS = {"tt": "C0", "slow": "C1", "fast": "C2"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
MODEL_EFF = re.compile(r"^model_(allon_)?eff_(\w+?)_pct$")


# INPUTS

def figures(text):
    """Every "name = number" line of a log."""
    values = {}
    for name, value in FIGURE.findall(text):
        values[name] = float(value)
    return values


def load_ma(tag):
    """Load in mA from a figure's tag, with m for the decimal point (0m75 is 0.75 mA)."""
    if not re.fullmatch(r"\d+(m\d*)?", tag):
        raise ValueError(f"not a load tag: {tag}")
    return float(tag.replace("m", "."))


def model_curves(values):
    """(loads, segmented, all on) in mA and percent from the model bench's figures."""
    curves = {False: {}, True: {}}
    for name, value in values.items():
        match = MODEL_EFF.match(name)
        if match:
            curves[bool(match.group(1))][load_ma(match.group(2))] = value
    if not curves[False] or set(curves[False]) != set(curves[True]):
        raise ValueError("the model's segmented and all-on loads differ or are missing")
    loads = sorted(curves[False])
    return np.array(loads), np.array([curves[False][x] for x in loads]), \
        np.array([curves[True][x] for x in loads])


def row_values(path, row):
    """{corner: value} of one row in signoff's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row:
                values[record["where"].split()[0]] = float(record["value"])
    if not values:
        raise ValueError(f"{path}: no values for row {row}")
    return values


def staircase_points(path):
    """(load mA, efficiency %) of every settled row of the staircase table."""
    points = []
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 3 and re.fullmatch(r"[0-9.]+", cells[0]) and "not settled" not in cells[1]:
            points.append((float(cells[0]), float(cells[2])))
    if not points:
        raise ValueError(f"{path}: no staircase rows")
    return points


# TABLE OF CHARACTERISTICS

def corner_values(path):
    """{row: {corner: [values]}} from signoff's values.csv; samples and sweeps stay apart."""
    rows = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            rows[record["row"]][record["where"].split()[0]].append(float(record["value"]))
    return rows


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def number_text(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def verdict(spec, values):
    if not values:
        return "not measured"
    low, high = spec.get("min", float("-inf")), spec.get("max", float("inf"))
    met = all(low <= v <= high for v in values)
    if spec.get("stretch"):
        return "stretch, met" if met else "stretch, not met"
    return "met" if met else "not met"


def characteristics(values_csv, run):
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    values = corner_values(values_csv)
    lines = [BEGIN, "",
             f"From {run}. Where a corner has several values (mismatch samples, or the two ends of "
             "the load range), both extremes are given.", "",
             "| Characteristic | Limit | Unit | Min | tt | Max | Corners | Status | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        row = values.get(spec["name"], {})
        every = [v for corner in row.values() for v in corner]
        least = number_text([min(every)]) if every else ""
        most = number_text([max(every)]) if every else ""
        corners = ", ".join(c for c in CORNERS if c in row)
        lines.append(
            f"| {spec['about']} | {limit_text(spec)} | {spec.get('unit', '')} | {least} "
            f"| {number_text(row.get('tt', []))} | {most} | {corners} | {verdict(spec, every)} "
            f"| {SOURCE.get(spec['name'], CONVERTER)} |")
    return lines


def inrush(out):
    """{corner: (peak mA, mean mA over the first us)} of the input current after enable."""
    start = deck_params("wake")["t_en"]
    figures = {}
    for corner in CORNERS:
        raw = m.read_raw(out / "spec" / "wake" / corner / "wake.raw")
        iin = m.supply_current(raw["i(vvin)"])
        inside = (raw.time >= start) & (raw.time <= start + 1e-6)
        figures[corner] = (1e3 * float(iin[inside].max()),
                           1e3 * m.mean(raw.time, iin, start, start + 1e-6))
    return figures


def inrush_lines(figures):
    lines = ["| Input current after enable, wake bench at 1 mA | tt | slow | fast |", "|---|---|---|---|"]
    for k, name in enumerate(("peak (mA)", "mean over the first us (mA)")):
        lines.append(f"| {name} | " + " | ".join(f"{figures[c][k]:.1f}" for c in CORNERS) + " |")
    return lines


def no_load_start(out):
    """{corner: (VOUT peak V, input current peak mA)} from enable with no load, psm bench."""
    figures_by_corner = {}
    for corner in CORNERS:
        values = figures((out / "spec" / "psm" / corner / "post.log").read_text())
        missing = [name for name in ("startup_peak_v", "inrush_peak_ma") if name not in values]
        if missing:
            raise ValueError(f"the psm post at {corner} prints no {', '.join(missing)}")
        figures_by_corner[corner] = (values["startup_peak_v"], values["inrush_peak_ma"])
    return figures_by_corner


def no_load_start_lines(figures_by_corner):
    lines = ["| Start-up with no load, psm bench, before its load starts | tt | slow | fast |",
             "|---|---|---|---|"]
    for k, (name, form) in enumerate((("VOUT peak (V)", "{:.3f}"), ("input current peak (mA)", "{:.1f}"))):
        lines.append(f"| {name} | " + " | ".join(form.format(figures_by_corner[c][k]) for c in CORNERS) + " |")
    return lines


def replace_section(text, section):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the datasheet must hold the characteristics markers once, in order")
    return text[:text.index(BEGIN)] + section + text[text.index(END) + len(END):]


# PLOTS

def efficiency_plot(out, doc):
    figure, axis = plt.subplots(figsize=(6.5, 4.2))
    for corner in CORNERS:
        values = figures((out / "spec" / "model" / corner / "command.log").read_text())
        loads, segmented, all_on = model_curves(values)
        axis.plot(loads, segmented, color=COLOURS[corner], label=f"model, segmented, {corner}")
        axis.plot(loads, all_on, color=COLOURS[corner], ls="--", lw=0.8,
                  label=f"model, six on, {corner}")
        transistors = values.get("eff_0m75_pct")
        if transistors is not None:
            axis.plot([0.75], [transistors], "o", color=COLOURS[corner], mfc="none")
    # the 1.8 mA row is taken at 3.3 V at every corner, the model and the other points at the corner's VIN
    for row, load, marker in (("efficiency_1m8", 1.8, "s"), ("psm_efficiency", 0.1, "o")):
        for corner, value in row_values(out / "spec" / "values.csv", row).items():
            axis.plot([load], [value], marker, color=COLOURS.get(corner, "k"), mfc="none")
    stair = np.array(staircase_points(doc / "staircase.md"))
    axis.plot(stair[:, 0], stair[:, 1], "k^", ms=5, label="staircase, tt, transistors")
    axis.plot([], [], "ko", mfc="none", label="CI benches, transistors")
    axis.plot([], [], "ks", mfc="none", label="CI, 1.8 mA at 3.3 V, transistors")
    axis.set_xscale("log")
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("efficiency (%)")
    axis.set_ylim(0, 80)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6.5, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(doc / "efficiency.png", dpi=90)


def step_plot(out, doc):
    raw = m.read_raw(out / "spec" / "step" / "tt" / "step.raw")
    t = raw.time * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t, raw["v(vout)"], lw=0.5)
    for level in (0.97 * VREF, 1.03 * VREF):
        top.axhline(level, ls="--", lw=0.7, color="gray")
    top.set_ylabel("VOUT (V)")
    top.set_ylim(1.05, 1.3)
    bottom.plot(t, 1e3 * raw["i(vload)"], color="C1")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(1e6 * deck_params("step")["t_step"] - 1, t[-1])
    figure.tight_layout()
    figure.savefig(doc / "step_tt.png", dpi=90)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m golds.datasheet OUT DOC RUN", file=sys.stderr)
        return 2
    out, doc = Path(argv[1]), Path(argv[2])
    sheet = doc / "datasheet.md"
    lines = characteristics(out / "spec" / "values.csv", argv[3])
    lines += [""] + inrush_lines(inrush(out))
    lines += [""] + no_load_start_lines(no_load_start(out)) + ["", END]
    sheet.write_text(replace_section(sheet.read_text(), "\n".join(lines)))
    efficiency_plot(out, doc)
    step_plot(out, doc)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
