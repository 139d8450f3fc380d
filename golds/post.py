"""Figures of the whole-converter benches, printed as "name = number" after each run.

Usage: python3 -m golds.post BENCH
The raw file is $SIGNOFF_DIR/BENCH.raw and the timing comes from the .param lines of the run's
own deck, $SIGNOFF_DIR/run.sp, so that the deck and its figures share one set of numbers.
signoff appends there the parameters that a row or --at sets, and as in ngspice the last value
of a name holds.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from golds import measure as m

ROOT = Path(__file__).resolve().parent.parent
VREF = 1.2
BAND = (0.97 * VREF, 1.03 * VREF)
CLOCK_PERIOD = 50e-9
MIM_DENSITY = 2e-15          # F/um2 of cap_mim_m3_1, as golds_core is sized
NOLOAD_BOUND = 0.3e-6        # A, the no-load figure's allowance for charge left on Cout

# The code moves on the decision after WEND rises, so a window end counts once a clock period
# of data follows it.
WINDOW_GUARD = CLOCK_PERIOD

# WEND is high for one 25 ns decision. Shorter pulses are dropped, because the gate netlist can
# glitch WEND while the decision count carries.
WEND_WIDTH = 10e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    """A plain SPICE number with an optional scale suffix (2.5u, 3m, 10meg)."""
    found = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not found:
        raise ValueError(f"not a number: {text!r}")
    suffix = found.group(2).lower()
    if suffix and suffix not in SUFFIX:
        raise ValueError(f"unknown suffix in {text!r}")
    return float(found.group(1)) * SUFFIX.get(suffix, 1.0)


def spice_params(text, where):
    """Plain numeric .param values of a deck's text; where names the deck in errors."""
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, number in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+[a-zA-Z]*)", line[6:]):
            try:
                values[name] = spice_number(number)
            except ValueError as error:
                raise ValueError(f"{where}: {name}={number}: {error}") from None
    return values


def deck_params(bench):
    """Plain numeric .param values of a bench deck."""
    return spice_params((ROOT / "benches" / f"{bench}.sp").read_text(), f"benches/{bench}.sp")


def converter_code(raw, prefix="xdut."):
    """0 in PSM, else the PWM code 1 to 5, from the controller's outputs on VOUT."""
    bits = m.decode_bus([raw[f"v({prefix}code{k})"] for k in range(3)], VREF / 2)
    psm = m.digital(raw.time, raw[f"v({prefix}psm)"], VREF / 2)
    return np.where(psm == 1, 0, bits)


class Run:
    """One run's waveforms, with the converter's signals by role."""

    def __init__(self, bench):
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RuntimeError("SIGNOFF_DIR is not set")
        self.raw = m.read_raw(Path(folder) / f"{bench}.raw")
        deck = Path(folder) / "run.sp"
        self.p = spice_params(deck.read_text(), str(deck))
        self.t = self.raw.time
        self.vout = self.raw["v(vout)"] if "v(vout)" in self.raw else None
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(self.vdd):
            raise RuntimeError("SIGNOFF_VDD is not set")

    def __getitem__(self, name):
        return self.raw[name]

    @property
    def end(self):
        """Last time point; a deck that stops once its figure is taken ends before t_stop."""
        return float(self.t[-1])

    def iin(self):
        return m.supply_current(self.raw["i(vvin)"])

    def iload(self):
        return self.raw["i(vload)"]

    def code(self):
        return converter_code(self.raw)

    def phase_cycles(self, t0, t1, **limits):
        """Whole two-fire cycles between phase-1 fires at equal VOUT."""
        return m.whole_cycles(self.t, self.raw["v(xdut.xcore.p1)"], t0, t1, v=self.vout, **limits)

    def window_ends(self, t0, t1):
        wend = self.raw["v(xdut.wend)"]
        rises = m.rising_edges(self.t, wend, VREF / 2, t0, t1)
        falls = m.rising_edges(self.t, VREF - wend, VREF / 2, t0, self.end)
        after = np.searchsorted(falls, rises)
        ends = np.where(after < falls.size, falls[np.minimum(after, falls.size - 1)], self.end)
        return rises[ends - rises >= WEND_WIDTH]

    def low_count(self, t0, t1):
        return m.count_rising(self.t, self.raw["v(xdut.xcore.low)"], self.vdd / 2, t0, t1)

    def efficiency(self, a, b):
        vin = np.full_like(self.t, self.vdd)
        return m.efficiency_pct(self.t, self.vout, self.iload(), vin, self.iin(), a, b)


def output_capacitance():
    """Cout of golds_core from its drawn size."""
    from golds.model_bench import core_values

    core = core_values((ROOT / "cells" / "golds_core.sp").read_text())
    return MIM_DENSITY * core["cout_w"] * core["cout_l"]


# BENCHES

def regulation(run):
    # A time average between window ends, because the code and the fire rate follow the
    # window, and at 0.05 mA a window can hold a single phase-1 fire.
    ends = run.window_ends(run.p["t_meas"], run.p["t_stop"])
    if ends.size < 2:
        raise RuntimeError(f"{ends.size} window ends from {run.p['t_meas'] * 1e6:g} us to "
                           f"{run.p['t_stop'] * 1e6:g} us; a whole window needs two")
    m.report("vout_mean_v", m.mean(run.t, run.vout, ends[0], ends[-1]))
    m.report("windows", ends.size - 1)
    m.report("mean_from_us", 1e6 * ends[0])
    m.report("mean_to_us", 1e6 * ends[-1])
    m.report("low_count", run.low_count(run.p["t_meas"], run.p["t_stop"]))
    m.report("code_end", run.code()[-1])


def settled_span(run, t0, least):
    """Start of the last stretch of one code after t0, which must last `least` to the end."""
    code = run.code()
    changed = np.nonzero((run.t[1:] >= t0) & (code[1:] != code[:-1]))[0]
    start = max(run.t[changed[-1] + 1], t0) if changed.size else t0
    if run.t[-1] - start < least:
        raise RuntimeError(f"code {code[-1]} holds only from {start * 1e6:.2f} us, "
                           f"less than {least * 1e6:g} us before the end")
    return start, int(code[-1])


def kept_span(run, t0):
    """Span of whole cycles after the code's last change that holds two window ends keeping it.

    Returns (a, b, mismatch, start, code, kept): the span's ends and VOUT mismatch, the last
    change (t0 if later), the code and the times of the first two window ends after the change.
    """
    code = run.code()
    changed = np.nonzero((run.t[1:] >= t0) & (code[1:] != code[:-1]))[0]
    start = max(run.t[changed[-1] + 1], t0) if changed.size else t0
    ends = run.window_ends(start, run.end)
    kept = ends[(ends > start) & (ends + WINDOW_GUARD <= run.end)]
    if kept.size < 2:
        raise RuntimeError(f"code {code[-1]} holds from {start * 1e6:.2f} us through "
                           f"{kept.size} window ends, two are needed")
    kept = kept[:2]
    # between phase-1 fires at equal VOUT, so that the charge held on Cout is the same at both ends
    a, b, mismatch = run.phase_cycles(start, run.end, starts_before=kept[0],
                                      ends_after=kept[1] + WINDOW_GUARD)
    return a, b, mismatch, start, int(code[-1]), kept


def eff_1m8(run):
    a, b, mismatch, start, code, kept = kept_span(run, run.p["t_meas"])
    m.report("eff_pct", run.efficiency(a, b))
    m.report("iin_ma", 1e3 * m.average_current(run.t, run.iin(), a, b))
    m.report("iclk_ua", 1e6 * m.average_current(run.t, m.supply_current(run["i(vclk)"]), a, b))
    m.report("iref_ua", 1e6 * m.average_current(run.t, m.supply_current(run["i(vrefs)"]), a, b))
    m.report("low_count", run.low_count(start, run.end))
    m.report("code_end", code)
    m.report("settled_from_us", 1e6 * start)
    m.report("kept_end1_us", 1e6 * kept[0])
    m.report("kept_end2_us", 1e6 * kept[1])
    m.report("cycle_mismatch_mv", 1e3 * mismatch)
    m.report("cycle_us", 1e6 * (b - a))


def psm(run):
    start, code = settled_span(run, run.p["t_meas"], 2e-6)
    if code != 0:
        raise RuntimeError(f"the controller is not in PSM at the end (code {code})")
    a, b, mismatch = run.phase_cycles(start, run.p["t_stop"])
    m.report("eff_pct", run.efficiency(a, b))

    # CLK and VREF pins
    clock = (run["v(clks)"], m.supply_current(run["i(vclk)"]))
    reference = (run["v(refs)"], m.supply_current(run["i(vrefs)"]))
    for name, (v, i) in (("clk", clock), ("ref", reference)):
        m.report(f"i{name}_ua", 1e6 * m.average_current(run.t, i, a, b))
        m.report(f"p{name}_uw", 1e6 * m.mean(run.t, v * i, a, b))
    m.report("pin_uw", 1e6 * m.mean(run.t, run.vdd * run.iin(), a, b))
    vin = (np.full_like(run.t, run.vdd), run.iin())
    m.report("eff_pins_pct", m.efficiency_sources_pct(run.t, run.vout, run.iload(),
                                                      [vin, clock, reference], a, b))

    m.report("ripple_mv", 1e3 * m.ripple(run.t, run.vout, start, run.p["t_stop"]))
    m.report("vout_mean_v", m.mean(run.t, run.vout, a, b))
    m.report("cycle_mismatch_mv", 1e3 * mismatch)
    m.report("psm_from_us", start * 1e6)
    start_up(run)


def start_up(run):
    """Peak VOUT and peak input current from enable until the load starts, with no load."""
    inside = (run.t >= run.p["t_en"]) & (run.t <= run.p["t_load"])
    if np.count_nonzero(inside) < m.MIN_WINDOW_POINTS:
        raise RuntimeError("no samples between enable and the load")
    if np.any(run.iload()[inside] > 1e-9):
        raise RuntimeError("the load draws current before t_load")
    m.report("startup_peak_v", run.vout[inside].max())
    m.report("inrush_peak_ma", 1e3 * run.iin()[inside].max())


def wake(run):
    """Both wake-ups, the first from cold and the second after a power-down."""
    before = run.t < run.p["t_off"]
    first = m.wake_time(run.t[before], run.vout[before], run.p["t_en"], *BAND)
    second = m.wake_time(run.t, run.vout, run.p["t_on"], *BAND)
    m.report("wake_us", 1e6 * max(first, second))
    m.report("first_wake_us", 1e6 * first)
    m.report("second_wake_us", 1e6 * second)
    a, b, _ = run.phase_cycles(run.p["t_meas"], run.p["t_off"])
    m.report("vout_mean_v", m.mean(run.t, run.vout, a, b))
    a, b, _ = run.phase_cycles(run.p["t_meas2"], run.p["t_stop"])
    m.report("second_vout_mean_v", m.mean(run.t, run.vout, a, b))
    m.report("low_count", run.low_count(run.p["t_meas"], run.p["t_off"])
             + run.low_count(run.p["t_meas2"], run.p["t_stop"]))
    bottom_plate(run, [(run.p["t_meas"], run.p["t_off"]), (run.p["t_meas2"], run.p["t_stop"])])


def step(run):
    # the step must leave PSM, which must hold over the reference span of the undershoot
    t_step, t_pre = run.p["t_step"], 1e-6
    code = run.code()
    code_before = int(m.sample_at(run.t, code, [t_step], hold=True)[0])
    if code_before != 0:
        raise RuntimeError(f"the controller is at code {code_before}, not in PSM, when the load steps")
    reference = (run.t >= t_step - t_pre) & (run.t <= t_step)
    if np.any(code[reference] != 0):
        raise RuntimeError(f"PSM does not hold over the {t_pre * 1e6:g} us before the step")
    m.report("undershoot_mv", 1e3 * m.undershoot(run.t, run.vout, t_step, t_pre))
    m.report("recover_us", 1e6 * m.recovery_time(run.t, run.vout, t_step, *BAND))
    m.report("code_settle_us", 1e6 * m.settle_time(run.t, code, t_step))
    m.report("code_before", code_before)
    m.report("code_end", code[-1])
    m.report("low_count", run.low_count(t_step + 3e-6, run.p["t_stop"]))
    ends = run.t[1:][(run["v(xdut.wend)"][:-1] < VREF / 2) & (run["v(xdut.wend)"][1:] >= VREF / 2)]
    before = ends[ends < t_step]
    if before.size:
        m.report("window_age_ns", 1e9 * (t_step - before[-1]))
    bottom_plate(run, [(t_step - t_pre, run.p["t_stop"])])


def bottom_plate(run, settled):
    """Lowest CB over the whole run, and over the spans where the output has come up."""
    cb = run["v(xdut.xcore.cb)"]
    inside = np.zeros(run.t.size, dtype=bool)
    for a, b in settled:
        inside |= (run.t >= a) & (run.t <= b)
    m.report("cb_min_v", cb.min())
    m.report("cb_min_settled_v", cb[inside].min())


def quiet_fires(run):
    """Edges and phases of the fires after t_quiet whose spans lie in the data, in order."""
    p = run.p
    last = run.end - p["fire_window"] - CLOCK_PERIOD + p["fire_lead"]
    edges = []
    for phase in (1, 2):
        times = m.rising_edges(run.t, run[f"v(xdut.xcore.p{phase})"], run.vdd / 2, p["t_quiet"], last)
        edges += [(time, phase) for time in times]
    edges.sort()
    phases = [phase for _, phase in edges]
    if any(x == y for x, y in zip(phases[:-1], phases[1:])):
        raise RuntimeError("two fires of one phase in a row after t_quiet")
    return np.array([time for time, _ in edges]), phases


def noload(run):
    # with no load a fire comes every few us, so a span between fires of either phase is taken
    markers = [run["v(xdut.xcore.p1)"], run["v(xdut.xcore.p2)"]]
    # the span must reach past the burst into the fires at the no-load rate
    a, b, mismatch = m.same_phase_cycles(run.t, markers, run.p["t_meas"], run.end, run.vout,
                                         ends_after=run.p["t_quiet"])
    measured = m.average_current(run.t, run.iin(), a, b)

    # Charge left on Cout between the span's ends is counted at the VIN charge that the fires
    # after the burst take per unit they deliver, each whole cycle giving one ratio.
    cout = output_capacitance()
    fires, phases = quiet_fires(run)
    charge, rise, events = m.fire_packets(run.t, run.iin(), run.vout, fires, run.p["fire_lead"],
                                          run.p["fire_window"], CLOCK_PERIOD)
    # the cycles open on the phase that gives the more of them, the first fire's on a tie: a
    # pair of fires in one event can leave the first fire's phase one cycle short
    event_phases = [[phases[k] for k in event] for event in events]
    groups = max((m.cycle_groups(event_phases, opening=phase) for phase in (phases[0], 3 - phases[0])),
                 key=len)
    ratios = m.cycle_ratios(charge, rise, cout, groups)
    correction, bound = m.held_charge_correction(mismatch, b - a, cout, ratios)

    m.report("iin_ua", 1e6 * (measured - correction))
    m.report("iin_measured_ua", 1e6 * measured)
    m.report("correction_ua", 1e6 * correction)
    m.report("correction_bound_ua", 1e6 * bound)
    m.report("charge_ratio", ratios.mean())
    m.report("charge_ratio_min", ratios.min())
    m.report("charge_ratio_max", ratios.max())
    m.report("quiet_fires", fires.size)
    m.report("quiet_cycles", len(groups))
    m.report("cout_nf", 1e9 * cout)
    m.report("cycle_us", 1e6 * (b - a))
    m.report("cycle_mismatch_mv", 1e3 * mismatch)
    if bound > NOLOAD_BOUND:
        raise RuntimeError(f"the charge left on Cout moves the figure by up to {bound * 1e6:.3f} uA, "
                           f"more than {NOLOAD_BOUND * 1e6:g} uA")


def powerdown(run):
    a, b = m.whole_periods(run.p["t_meas"], run.p["t_stop"], CLOCK_PERIOD, 0.0)
    m.report("iin_ua", 1e6 * m.average_current(run.t, run.iin(), a, b))


def proof(run):
    code = run.code()
    wend = run["v(xdut.wend)"]
    above = wend > VREF / 2
    starts = np.nonzero(~above[:-1] & above[1:])[0] + 1
    if starts.size == 0:
        raise RuntimeError("no window end in the run")
    for k in starts:
        mode = "psm" if code[k] == 0 else "pwm"
        print(f"window end {run.t[k] * 1e6:7.3f} us: code {code[k]} {mode}")
    t_down, t_up = run.p["t_down"], run.p["t_up"]

    # a step down, then PSM, then six segments after the load returns
    down = np.nonzero((run.t[1:] > t_down) & (code[1:] < code[:-1]))[0]
    first_down = run.t[down[0] + 1] if down.size else None
    entered = None
    if first_down is not None:
        into = np.nonzero((run.t >= first_down) & (code == 0))[0]
        entered = run.t[into[0]] if into.size else None
    reentered = None
    if entered is not None:
        six = np.nonzero((run.t > max(entered, t_up)) & (code == 5))[0]
        reentered = run.t[six[0]] if six.size else None
    for name, value in (("step_down_us", first_down), ("psm_entry_us", entered),
                        ("six_segments_us", reentered)):
        if value is not None:
            m.report(name, value * 1e6)
    m.report("sequence_ok", 1 if reentered is not None else 0)


def bias_start(run, t0, t_end, expected=None):
    """Time from t0 until the unit current is within 10% of its value at t_end.

    A current that settles away from the expected one means that the core did not start (a
    leakage current settles too), so it raises.
    """
    i = run["i(vsense)"]                 # into the sense source
    final = m.mean(run.t, i, t_end - 0.3e-6, t_end)
    if not final > 0:
        raise RuntimeError(f"no bias current before {t_end * 1e6:.2f} us ({final:.3g} A)")
    if expected is not None and abs(final - expected) > 0.1 * expected:
        raise RuntimeError(f"the bias current before {t_end * 1e6:.2f} us is {final:.3g} A, "
                           f"against {expected:.3g} A after the first enable")
    keep = run.t <= t_end
    return m.recovery_time(run.t[keep], i[keep], t0, 0.9 * final, 1.1 * final), final


def vin_ramp(run):
    """Start-up on a VIN ramp with EN tied to VIN, timed from VIN reaching its full value."""
    t_up = run.p["t_ramp"]
    m.report("wake_us", 1e6 * m.wake_time(run.t, run.vout, t_up, *BAND))
    m.report("startup_peak_v", run.vout.max())
    m.report("inrush_peak_ma", 1e3 * run.iin().max())


def bias(run):
    """Two enables with VIN up, then two VIN ramps with EN following VIN."""
    p = run.p
    start, unit = bias_start(run, p["t_en"], p["t_off"])
    restart, _ = bias_start(run, p["t_on"], p["t_down"], unit)
    ramp, _ = bias_start(run, p["t_top1"], p["t_down1"], unit)
    second_ramp, _ = bias_start(run, p["t_top2"], p["t_stop"], unit)
    m.report("start_us", 1e6 * max(start, restart, ramp, second_ramp))
    m.report("first_start_us", 1e6 * start)
    m.report("restart_us", 1e6 * restart)
    m.report("ramp_us", 1e6 * ramp)
    m.report("second_ramp_us", 1e6 * second_ramp)
    m.report("unit_ua", 1e6 * unit)
    m.report("ready_us", 1e6 * (m.crossing_time(run.t, run["v(rdy)"], run.vdd / 2, "rising", p["t_en"])
                                - p["t_en"]))


# HELD LOW FORCE LATCH

def low_force_latch(raw, vin, prefix="xdut.xcore.xstart."):
    """Every change of golds_start's held low force latch; a flip with steady inputs raises."""
    nodes = [raw[f"v({prefix}{name})"] for name in ("lf", "lfb", "lset", "lrst")]
    changes = m.latch_changes(raw.time, *nodes, vin)
    names = {"set": "lset", "reset": "lrst"}
    for time, kind, causes in changes:
        print(f"low force latch {kind} at {time * 1e6:.4f} us by {', '.join(names[c] for c in causes)}")
    m.report("latch_changes", len(changes))


BENCHES = {f.__name__: f for f in (regulation, eff_1m8, psm, wake, vin_ramp, step, noload, powerdown,
                                   proof, bias)}
WHOLE_CONVERTER = {"regulation", "eff_1m8", "psm", "wake", "vin_ramp", "step", "noload", "powerdown",
                   "proof"}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m golds.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    run = Run(argv[1])
    if argv[1] in WHOLE_CONVERTER:
        low_force_latch(run.raw, run.vdd)
    BENCHES[argv[1]](run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
