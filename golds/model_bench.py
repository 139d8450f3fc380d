"""Block runs, fit and sweep of the real-number model, against one transistor run at 0.75 mA.

Usage: python3 -m golds.model_bench [--fit], from the project root under signoff, which sets
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VREF. With --fit the
transistor run is left out: the block runs, the fit and the sweep alone, whose longest deck is
the controller's (about 5 minutes) against about 20 for the transistor run.
"""
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from golds import measure as m
from golds import post

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SWEEP = Path("build") / "model" / "golds_sweep.vvp"
T_DEC = 25e-9
VOUT = 1.2
SEGMENTS = range(1, 7)                 # segments on, code + 1
LOADS_UA = [50, 100, 250, 300, 500, 750, 1000, 1500, 1800, 2000, 2500, 3000]
MODES = ("segmented", "allon")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
NGSPICE_FAILURES = ("error", "failed", "timestep too small", "singular matrix", "aborted")


class BenchError(RuntimeError):
    """A run, a measure or a fit that gives no usable figure."""


# CORE VALUES

def core_values(text):
    """Flying and output capacitor sizes and the bottom-plate wire load of golds_core."""
    values = {}
    for name, key in (("XCFLY", "cfly"), ("XCOUT", "cout")):
        line = re.search(rf"^{name}\s.*$", text, re.MULTILINE)
        if not line:
            raise BenchError(f"golds_core has no {name}")
        for side in ("w", "l"):
            found = re.search(rf"\b{side}=([0-9.]+)", line.group(0))
            if not found:
                raise BenchError(f"{name} in golds_core has no {side}=")
            values[f"{key}_{side}"] = float(found.group(1))
    line = re.search(r"^CBP\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    if not line:
        raise BenchError("golds_core has no CBP")
    values["cbp"] = spice_number(line.group(1))
    return values


def spice_number(text):
    try:
        return post.spice_number(text)
    except ValueError as error:
        raise BenchError(str(error)) from None


# DECK RUNS

def parse_figures(text, names, where):
    """The named "name = number" lines of a log; a missing, repeated or non-finite one raises."""
    lowered = text.lower()
    for word in NGSPICE_FAILURES:
        if word in lowered:
            line = next(l for l in text.splitlines() if word in l.lower())
            raise BenchError(f"{where}: ngspice reports {line.strip()!r}")
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found and found.group(1) in names:
            if found.group(1) in figures:
                raise BenchError(f"{where}: {found.group(1)} printed twice")
            try:
                value = float(found.group(2))
            except ValueError:
                raise BenchError(f"{where}: {found.group(1)} is {found.group(2)!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"{where}: {found.group(1)} is {value}")
            figures[found.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{where}: no figure for {', '.join(missing)}")
    return figures


def prepare(deck, folder, env):
    text = (DECKS / deck).read_text()
    for key, value in (("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"]),
                       ("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"]), ("$ROOT", str(ROOT))):
        text = text.replace(key, value)
    (folder / deck).write_text(text)


def deck_folder(folder, deck):
    """Each deck runs in a folder of its own, because the decks run side by side."""
    path = folder / Path(deck).stem
    path.mkdir(exist_ok=True)
    return path


def run_deck(deck, names, folder, env):
    folder = deck_folder(folder, deck)
    prepare(deck, folder, env)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"{deck}: ngspice exit {status}, see {log}")
    return parse_figures(text, names, deck)


# FIT

def r_loops(loop1, loop2):
    """Switch part of R_FSL at full conduction: 2 sum R_i a_i^2 with a_i = 1/2 is (loop1 + loop2)/2."""
    if loop1 <= 0 or loop2 <= 0:
        raise BenchError(f"loop resistance {loop1:.4g}, {loop2:.4g} ohm is not positive")
    return (loop1 + loop2) / 2


def fire_charge(vin, vouts, r_ssl_sq, r_fsl_n):
    return (vin / 2 - np.asarray(vouts)) * T_DEC / np.sqrt(r_ssl_sq + np.asarray(r_fsl_n) ** 2)


def fit_stage(vin, vouts, charges, r_loop, iterations=100, tolerance=1e-10):
    """R_SSL and the conduction fraction by least squares of the q_fire equation over the codes.

    The switches conduct for a fraction duty of each decision, so R_FSL(n) = r_loop(n) / duty, as
    Seeman's R_i a_i^2 / D_i gives. Gauss-Newton on s = R_SSL^2 and duty; a best fit with s at or
    below zero or duty outside (0, 1] fails.
    Returns R_SSL, duty and the rms relative misfit.
    """
    vouts, charges, r_loop = (np.asarray(x, dtype=float) for x in (vouts, charges, r_loop))
    if np.any(charges <= 0):
        raise BenchError("a gross charge per fire is not positive")
    if np.any(vin / 2 - vouts <= 0):
        raise BenchError("VOUT is not below VIN/2")
    if np.any(r_loop <= 0):
        raise BenchError("a loop resistance is not positive")
    drive = (vin / 2 - vouts) * T_DEC
    duty = 0.8
    s = float(np.median((drive / charges) ** 2 - (r_loop / duty) ** 2))
    for _ in range(iterations):
        total = s + (r_loop / duty) ** 2
        if np.any(total <= 0) or not duty > 0:
            raise BenchError("the R_SSL fit left the physical range")
        model = drive / np.sqrt(total)
        jacobian = np.column_stack([-model / (2 * total), model * r_loop ** 2 / (duty ** 3 * total)])
        step = np.linalg.lstsq(jacobian / charges[:, None], (charges - model) / charges, rcond=None)[0]
        scale = 1.0
        while np.any(s + scale * step[0] + (r_loop / (duty + scale * step[1])) ** 2 <= 0) \
                or duty + scale * step[1] <= 0:
            scale /= 2
            if scale < 1e-6:
                raise BenchError("the R_SSL fit left the physical range")
        s += scale * step[0]
        duty += scale * step[1]
        if abs(step[0]) <= tolerance * (abs(s) + np.max(r_loop) ** 2) and abs(step[1]) <= tolerance:
            break
    else:
        raise BenchError(f"the R_SSL fit did not converge in {iterations} steps")
    if not s > 0:
        raise BenchError(f"the fitted R_SSL^2 is {s:.4g} ohm^2, not positive")
    if not 0 < duty <= 1:
        raise BenchError(f"the fitted conduction fraction is {duty:.4g}, outside (0, 1]")
    model = fire_charge(vin, vouts, s, r_loop / duty)
    spread = float(np.sqrt(np.mean(((charges - model) / charges) ** 2)))
    return math.sqrt(s), duty, spread


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{name} is {value:.4g}, not positive")
    return value


def fit(vin, blocks):
    """Model parameters in SI units from the block figures."""
    res, fire, drivers = blocks["stage_res"], blocks["stage_fire"], blocks["drivers"]
    p = {"vin": vin, "vref": VOUT}
    p["cfly"] = positive("cfly", blocks["mim"]["cfly_f"])
    p["cout"] = positive("cout", blocks["mim"]["cout_f"])
    p["c_bp"] = positive("c_bp", blocks["bottom_plate"]["c_bp_f"])
    r_loop, vouts, charges = [], [], []
    for n in SEGMENTS:
        code = n - 1
        r_loop.append(r_loops(res[f"loop1_ohm_code{code}"], res[f"loop2_ohm_code{code}"]))
        vout = fire[f"vout_code{code}"]
        vouts.append(vout)
        charges.append(fire[f"qout_fire_code{code}"] + p["c_bp"] * vout / 2)
        p[f"q_drive{n}"] = positive(f"q_drive{n}", drivers[f"qgate_fire_code{code}"])
        phase = positive(f"q_phase{n}", fire[f"qphase_fire_code{code}"])
        p[f"q_gate{n}"] = positive(f"q_gate{n}", fire[f"qin_fire_code{code}"] - charges[-1] / 2 + phase)
    p["r_ssl"], p["duty"], p["fit_spread"] = fit_stage(vin, vouts, charges, r_loop)
    for n, value in zip(SEGMENTS, r_loop):
        p[f"r_fsl{n}"] = value / p["duty"]
    p["i_q_vin"] = positive("i_q_vin", blocks["quiescent"]["i_q_vin_a"])
    p["i_ctrl"] = positive("i_ctrl", blocks["ctrl"]["i_ctrl_a"])
    return p


PLUSARGS = (["vin", "vref", "cfly", "cout", "r_ssl"] + [f"r_fsl{n}" for n in SEGMENTS] + ["c_bp"]
            + [f"q_gate{n}" for n in SEGMENTS] + ["i_q_vin", "i_ctrl"])


def plusargs(p):
    return [f"+{name}={p[name]:.9g}" for name in PLUSARGS]


# MODEL SWEEP

SWEEP_LINE = re.compile(r"^model load_ua=(\d+) mode=(\w+) eff_pct=(\S+) vout_v=(\S+) code=(\d+) "
                        r"fires=(\d+) decisions=(\d+)\s*$")


def parse_sweep(text):
    """{(load_ua, mode): {"eff_pct", "vout_v", "code"}} from the sweep's output."""
    rows = {}
    done = False
    for line in text.splitlines():
        if line.strip() == "model done":
            done = True
            continue
        if not line.startswith("model "):
            continue
        found = SWEEP_LINE.match(line.strip())
        if not found:
            raise BenchError(f"unparsed sweep line {line.strip()!r}")
        load, mode = int(found.group(1)), found.group(2)
        if mode not in MODES:
            raise BenchError(f"unknown mode in {line.strip()!r}")
        eff, vout = float(found.group(3)), float(found.group(4))
        if not (math.isfinite(eff) and math.isfinite(vout)):
            raise BenchError(f"non-finite figure in {line.strip()!r}")
        if (load, mode) in rows:
            raise BenchError(f"load {load} uA, {mode} printed twice")
        rows[(load, mode)] = {"eff_pct": eff, "vout_v": vout, "code": int(found.group(5))}
    if not done:
        raise BenchError("the sweep did not print 'model done'")
    missing = [f"{load} uA {mode}" for load in LOADS_UA for mode in MODES if (load, mode) not in rows]
    if missing:
        raise BenchError(f"the sweep has no line for {', '.join(missing)}")
    return rows


def load_name(load_ua):
    """0m75 for 750 uA, 1m for 1000 uA, 0m05 for 50 uA."""
    text = f"{load_ua / 1000:g}"
    return text.replace(".", "m") if "." in text else text + "m"


def run_sweep(p, folder):
    for command in (["make", "-s", "model-sim"], ["vvp", "-n", str(SWEEP)] + plusargs(p)):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "sweep.log").open("a").write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{' '.join(command[:3])}: exit {result.returncode}, see {folder}/sweep.log")
    return parse_sweep(result.stdout)


# TRANSISTOR RUN

class DeckRun(post.Run):
    """A whole-converter run whose deck and raw file lie outside benches/ and SIGNOFF_DIR's top."""

    def __init__(self, raw_path, deck_path, vdd):
        self.raw = m.read_raw(raw_path)
        self.p = post.spice_params(deck_path.read_text(), str(deck_path))
        self.t = self.raw.time
        self.vout = self.raw["v(vout)"]
        self.vdd = vdd


def transistor_efficiency(folder, env, vdd):
    run_deck("eff_0m75.sp", [], folder, env)
    run = DeckRun(deck_folder(folder, "eff_0m75.sp") / "eff_0m75.raw", DECKS / "eff_0m75.sp", vdd)
    post.low_force_latch(run.raw, vdd)
    vout = m.mean(run.t, run.vout, run.p["t_meas"], run.end)
    if not post.BAND[0] <= vout <= post.BAND[1]:
        raise BenchError(f"the transistor run holds VOUT at {vout:.4g} V after "
                         f"{run.p['t_meas'] * 1e6:g} us, outside the band")
    a, b, mismatch, start, code, _ = post.kept_span(run, run.p["t_meas"])
    return {"eff_pct": run.efficiency(a, b), "code": code, "settled_from_us": 1e6 * start,
            "vout_v": m.mean(run.t, run.vout, a, b),
            "cycle_us": 1e6 * (b - a), "cycle_mismatch_mv": 1e3 * mismatch,
            "low_count": run.low_count(start, run.end)}


# MAIN

WORKERS = 4

# longest first, since they run side by side
BLOCK_RUNS = {
    "ctrl.sp": ["i_ctrl_a"],
    "quiescent.sp": ["i_q_vin_a", "i_q_vout_a", "p1_max_v", "p2_max_v", "eval_max_v"],
    "stage_fire.sp": [f"{name}_code{c}" for c in range(6)
                      for name in ("qout_fire", "qin_fire", "vout", "qphase_fire")],
    "drivers.sp": [f"qgate_fire_code{c}" for c in range(6)],
    "stage_res.sp": [f"loop{k}_ohm_code{c}" for c in range(6) for k in (1, 2)],
    "bottom_plate.sp": ["c_bp_f"],
    "mim.sp": ["cfly_f", "cout_f"],
}


def report_parameters(p):
    m.report("r_ssl_ohm", p["r_ssl"])
    for n in SEGMENTS:
        m.report(f"r_fsl{n}_ohm", p[f"r_fsl{n}"])
    m.report("duty", p["duty"])
    m.report("fit_spread_pct", 100 * p["fit_spread"])
    m.report("c_bp_pf", 1e12 * p["c_bp"])
    for n in SEGMENTS:
        m.report(f"q_gate{n}_pc", 1e12 * p[f"q_gate{n}"])
    for n in SEGMENTS:
        m.report(f"q_drive{n}_pc", 1e12 * p[f"q_drive{n}"])
    m.report("i_q_vin_ua", 1e6 * p["i_q_vin"])
    m.report("i_ctrl_ua", 1e6 * p["i_ctrl"])
    m.report("cfly_pf", 1e12 * p["cfly"])
    m.report("cout_pf", 1e12 * p["cout"])


def main(argv):
    if argv not in ([], ["--fit"]):
        raise BenchError(f"usage: python3 -m golds.model_bench [--fit], not {' '.join(argv)}")
    fit_only = argv == ["--fit"]
    env = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
        env[key] = os.environ[key]
    folder = Path(env["SIGNOFF_DIR"])
    vin = float(env["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", VOUT))
    if vref != VOUT:
        raise BenchError(f"the model is fitted at VREF = {VOUT} V, the corner sets {vref} V")

    core = core_values((ROOT / "cells" / "golds_core.sp").read_text())
    core_params = "".join(f".param {name}={value:.9g}\n" for name, value in core.items())
    for deck in BLOCK_RUNS:
        (deck_folder(folder, deck) / "model_core.sp").write_text(core_params)

    # The transistor run is the longest, so it starts first. Four decks at a time keep three
    # corners of this bench within memory beside the other netlist runs, at about 1.5 GB each
    # for the decks that carry the controller's netlist.
    workers = min(WORKERS, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        whole = None if fit_only else pool.submit(transistor_efficiency, folder, env, vin)
        runs = {Path(deck).stem: pool.submit(run_deck, deck, names, folder, env)
                for deck, names in BLOCK_RUNS.items()}
        blocks = {name: run.result() for name, run in runs.items()}
        transistors = None if fit_only else whole.result()
    quiet = blocks["quiescent"]
    if quiet["p1_max_v"] > vin / 2 or quiet["p2_max_v"] > vin / 2:
        raise BenchError("the stage fired in the quiescent run")
    if quiet["eval_max_v"] < vin / 2:
        raise BenchError("EVAL does not run in the quiescent run")
    m.report("i_q_vout_ua", 1e6 * quiet["i_q_vout_a"])

    p = fit(vin, blocks)
    report_parameters(p)

    rows = run_sweep(p, folder)
    for load in LOADS_UA:
        m.report(f"model_eff_{load_name(load)}_pct", rows[(load, "segmented")]["eff_pct"])
        m.report(f"model_allon_eff_{load_name(load)}_pct", rows[(load, "allon")]["eff_pct"])
    m.report("model_code_0m75", rows[(750, "segmented")]["code"])
    gain = rows[(300, "segmented")]["eff_pct"] - rows[(300, "allon")]["eff_pct"]
    m.report("gain_0m3_pts", gain)
    if fit_only:
        m.report("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
        return 0

    m.report("eff_0m75_pct", transistors["eff_pct"])
    m.report("code_0m75", transistors["code"])
    m.report("vout_0m75_v", transistors["vout_v"])
    m.report("settled_from_us", transistors["settled_from_us"])
    m.report("cycle_us", transistors["cycle_us"])
    m.report("cycle_mismatch_mv", transistors["cycle_mismatch_mv"])
    m.report("low_count", transistors["low_count"])
    m.report("agree_pts", abs(rows[(750, "segmented")]["eff_pct"] - transistors["eff_pct"]))
    m.report("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, m.RawFileError, ValueError, RuntimeError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
