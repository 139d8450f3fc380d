"""Packet size and net output rise per fire for each code, from a run of benches/packets.sp.

Usage: python3 -m golds.packets [RAW]
Prints a Markdown table and the figures as "name = number"; without RAW, the run's own
$SIGNOFF_DIR/packets.raw is read, as the bench's post. VIN is taken from $SIGNOFF_VDD.
"""
import os
import sys
from pathlib import Path

import numpy as np

from golds import measure as m
from golds.post import deck_params, low_force_latch

HALF_PERIOD = 25e-9
LEAD = 2e-9                  # a fire's window opens this far before the phase edge
SPAN = 1.0e-6
LOADS_MA = [2.5, 1.75, 1.25, 0.75, 0.4, 0.1]
CODES = ["5", "4", "3", "2", "1", "PSM"]


def fires(t, p):
    """Rise times of a phase signal at half its swing."""
    return m._rising_edges(t, p, 0.5 * (p.max() + p.min()))


def window_charge(t, i, starts):
    return np.array([m._integral(t, i, a - LEAD, a + HALF_PERIOD - LEAD) for a in starts])


def main(path):
    vin = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vin):
        raise RuntimeError("SIGNOFF_VDD is not set")
    raw = m.read_raw(path)
    low_force_latch(raw, vin, "xcore.xstart.")
    p = deck_params("packets")
    t, vout = raw.time, raw["v(vout)"]
    iin = m.supply_current(raw["i(vvin)"])
    p1, p2 = fires(t, raw["v(xcore.p1)"]), fires(t, raw["v(xcore.p2)"])
    figures = {}
    print("| Code | Load | Fires per us | Charge from VIN per phase-1 fire | Net VOUT rise per fire, mean | max |")
    print("|---|---|---|---|---|---|")
    for k, (code, load) in enumerate(zip(CODES, LOADS_MA)):
        b = p["t_first"] + (k + 1) * p["t_hold"]
        a = b - SPAN
        first = p1[(p1 >= a) & (p1 < b - HALF_PERIOD)]
        second = p2[(p2 >= a) & (p2 < b - HALF_PERIOD)]
        every = np.sort(np.concatenate([first, second]))
        if first.size < 2 or second.size < 2:
            raise RuntimeError(f"code {code}: too few fires in [{a * 1e6:.2f}, {b * 1e6:.2f}] us")

        # quiescent charge per half period from the half periods with no fire
        grid = np.arange(np.ceil(a / HALF_PERIOD), np.floor(b / HALF_PERIOD)) * HALF_PERIOD + LEAD
        idle = grid[np.min(np.abs(grid[:, None] - every[None, :]), axis=1) > HALF_PERIOD]
        base = np.median(window_charge(t, iin, idle)) if idle.size else 0.0

        charge_pc = 1e12 * (window_charge(t, iin, first) - base).mean()
        rise_mv = 1e3 * (np.interp(every + HALF_PERIOD - LEAD, t, vout) - np.interp(every - LEAD, t, vout))
        name = "psm" if code == "PSM" else f"code{code}"
        figures[f"charge_pc_{name}"] = charge_pc
        figures[f"rise_mv_{name}"] = rise_mv.mean()
        print(f"| {code} | {load:g} mA | {every.size / (SPAN * 1e6):.1f} | {charge_pc:.0f} pC "
              f"| {rise_mv.mean():.1f} mV | {rise_mv.max():.1f} mV |")

    for name, value in figures.items():
        m.report(name, value)


if __name__ == "__main__":
    if len(sys.argv) == 2:
        main(sys.argv[1])
    elif len(sys.argv) == 1 and os.environ.get("SIGNOFF_DIR"):
        main(Path(os.environ["SIGNOFF_DIR"]) / "packets.raw")
    else:
        sys.exit(__doc__)
