"""Records of the whole converter outside CI: the load staircase and the segmentation comparison.

Usage: python3 -m golds.staircase {staircase,segmentation} [RAW]
Without RAW, the run's own $SIGNOFF_DIR/BENCH.raw is read, as the bench's post. The loads and
times come from the deck in benches/, so that the run and its table share one set of numbers.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from golds import measure as m
from golds.post import ROOT, VREF, converter_code, deck_params, low_force_latch, spice_number

SETTLED = 1.2e-6           # least time at one code before a load's figures are taken
CODE_NAMES = {0: "PSM", 1: "1", 2: "2", 3: "3", 4: "4", 5: "5"}


# LOAD WAVEFORM

def number(token, params):
    """A SPICE number, or a {param} or {param+value} expression of the deck's own params."""
    token = token.strip()
    if token.startswith("{") and token.endswith("}"):
        parts = token[1:-1].split("+")
        return sum(number(part, params) if not part.strip().isidentifier() else params[part.strip()]
                   for part in parts)
    return spice_number(token)


def load_points(text, params, source="ILOAD"):
    """(time, current) pairs of a current source's pwl in a deck's text."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        if line.split() and line.split()[0].upper() == source:
            match = re.search(r"pwl\((.*)\)", line, re.IGNORECASE)
            if not match:
                break
            tokens = match.group(1).split()
            if len(tokens) % 2:
                raise ValueError(f"{source}: odd number of pwl values")
            values = [number(token, params) for token in tokens]
            return list(zip(values[0::2], values[1::2]))
    raise ValueError(f"no pwl source {source} in the deck")


def plateaus(points, t_stop, least=100e-9):
    """(start, end, current) of every flat stretch of a pwl longer than least, ends included."""
    points = points + [(t_stop, points[-1][1])]
    flats = []
    for (t0, i0), (t1, i1) in zip(points[:-1], points[1:]):
        if t1 < t0:
            raise ValueError("pwl times must not fall")
        if i0 == i1 and t1 - t0 >= least:
            flats.append((t0, t1, i0))
    return flats


# FIGURES OF ONE LOAD

def settled_from(t, code, t0, t1):
    """Start of the last stretch of one code inside [t0, t1]."""
    inside = (t[1:] > t0) & (t[1:] <= t1) & (code[1:] != code[:-1])
    changes = np.nonzero(inside)[0]
    return float(t[changes[-1] + 1]) if changes.size else t0


def load_figures(raw, vdd, prefix, t0, t1, code=None):
    """Efficiency over whole cycles, mean VOUT and ripple over the settled part of [t0, t1]."""
    t = raw.time
    vout = raw["v(vout)"]
    start = t0
    if code is not None:
        start = settled_from(t, code, t0, t1)
    settled = t1 - start >= SETTLED
    if not settled:
        start = t1 - SETTLED
    markers = [raw[f"v({prefix}xcore.p1)"], raw[f"v({prefix}xcore.p2)"]]
    a, b, mismatch = m.same_phase_cycles(t, markers, start, t1, vout)
    vin = np.full_like(t, vdd)
    iin = m.supply_current(raw["i(vvin)"])
    eff = m.efficiency_pct(t, vout, raw["i(vload)"], vin, iin, a, b)
    return {
        "eff_pct": eff,
        "vout_v": m.mean(t, vout, start, t1),
        "ripple_mv": 1e3 * m.ripple(t, vout, start, t1),
        "code": int(m.sample_at(t, code, [t1], hold=True)[0]) if code is not None else None,
        "settled": settled,
        "from_us": 1e6 * start,
        "span_us": 1e6 * (b - a),
        "mismatch_mv": 1e3 * mismatch,
    }


# BENCHES

def staircase(raw, vdd):
    deck = (ROOT / "benches" / "staircase.sp").read_text()
    params = deck_params("staircase")
    steps = [flat for flat in plateaus(load_points(deck, params), params["t_stop"]) if flat[2] > 0]
    code = converter_code(raw, "xdut.")
    print("| Load (mA) | Code | Efficiency (%) | Mean VOUT (V) | Ripple (mV) | Settled from (us) |")
    print("|---|---|---|---|---|---|")
    rows = []
    for t0, t1, amps in steps:
        figures = load_figures(raw, vdd, "xdut.", t0, t1, code)
        rows.append((amps, figures))
        mark = "" if figures["settled"] else " (not settled)"
        print(f"| {amps * 1e3:g} | {CODE_NAMES[figures['code']]}{mark} | {figures['eff_pct']:.1f} "
              f"| {figures['vout_v']:.4f} | {figures['ripple_mv']:.1f} | {figures['from_us']:.2f} |")
    for amps, figures in rows:
        name = f"{amps * 1e6:.0f}ua"
        m.report(f"eff_{name}_pct", figures["eff_pct"])
        m.report(f"vout_{name}_v", figures["vout_v"])
        m.report(f"ripple_{name}_mv", figures["ripple_mv"])
        m.report(f"code_{name}", figures["code"])
        m.report(f"settled_{name}", int(figures["settled"]))


def segmentation(raw, vdd):
    # With all six held, the controller still runs but drives nothing, so its code is not read.
    params = deck_params("segmentation")
    t0, t1 = params["t_meas"], params["t_stop"]
    held = [m.digital(raw.time, raw[f"v(seg{k})"], VREF / 2) for k in (1, 5)]
    window = (raw.time >= t0) & (raw.time <= t1)
    all_on = all(bits[window].all() for bits in held)
    code = None if all_on else converter_code(raw, "")
    figures = load_figures(raw, vdd, "", t0, t1, code)
    m.report("all_on", int(all_on))
    m.report("eff_pct", figures["eff_pct"])
    m.report("vout_v", figures["vout_v"])
    m.report("ripple_mv", figures["ripple_mv"])
    m.report("settled", int(figures["settled"]))
    if code is not None:
        m.report("code_end", figures["code"])


BENCHES = {"staircase": staircase, "segmentation": segmentation}
LATCH_PREFIX = {"staircase": "xdut.xcore.xstart.", "segmentation": "xcore.xstart."}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print("usage: python3 -m golds.staircase {staircase,segmentation} [RAW]", file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        path = Path(argv[2])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RuntimeError("SIGNOFF_DIR is not set")
        path = Path(folder) / f"{bench}.raw"
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise RuntimeError("SIGNOFF_VDD is not set")
    raw = m.read_raw(path)
    low_force_latch(raw, vdd, LATCH_PREFIX[bench])
    BENCHES[bench](raw, vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
