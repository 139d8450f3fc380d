import math

import numpy as np

from golds.rawfile import RawData, RawFileError, read_raw

__all__ = [
    "RawData", "RawFileError", "read_raw", "NotSettledError", "report",
    "supply_current", "mean", "ripple", "whole_periods", "whole_cycles",
    "average_current", "efficiency_pct", "undershoot", "recovery_time",
    "settle_time", "crossing_time", "wake_time", "digital", "decode_bus",
    "count_rising", "sample_at", "charge_per_fire", "LatchFlipError", "latch_changes",
    "rising_edges", "efficiency_sources_pct", "fire_packets", "cycle_groups", "cycle_ratios",
    "held_charge_correction",
]

MIN_WINDOW_POINTS = 3     # samples inside a window, ends included
EDGE_TOLERANCE = 1e-9     # of the data span, for windows that end on the last sample

# A set takes two NOR delays, 0.43 to 0.52 ns from lset to lf over the three corners, so an
# input edge causes any change within 5 ns, a tenth of the clock period.
LATCH_WINDOW = 5e-9


class TooFewEdgesError(ValueError):
    """A marker rises fewer than twice inside the window, so it spans no whole cycle."""


class NotSettledError(ValueError):
    """The waveform is outside its band at the end of the data."""


def report(name, value):
    """Print one figure as "name = number"; a non-finite value is an error, never a figure."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def supply_current(branch_current):
    """Current drawn from a supply, positive, from the ngspice branch current of its source.

    ngspice counts branch current from the + node through the source to the - node, so a
    source that delivers power reports a negative current.
    """
    return -np.asarray(branch_current, dtype=float)


# CHECKS

def _series(t, *columns):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be a 1-D array of at least two points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("time must be finite and strictly increasing")
    arrays = []
    for y in columns:
        y = np.asarray(y, dtype=float)
        if y.shape != t.shape:
            raise ValueError(f"waveform has shape {y.shape}, time has {t.shape}")
        if not np.all(np.isfinite(y)):
            raise ValueError("waveform holds NaN or infinite values")
        arrays.append(y)
    return t, arrays


def _bounds(t, t0, t1):
    if not t1 > t0:
        raise ValueError(f"empty window [{t0:.6g}, {t1:.6g}]")
    slack = EDGE_TOLERANCE * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] lies outside the data "
                         f"[{t[0]:.6g}, {t[-1]:.6g}]")
    t0 = max(t0, t[0])
    t1 = min(t1, t[-1])
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < MIN_WINDOW_POINTS:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] holds {inside} samples, "
                         f"fewer than {MIN_WINDOW_POINTS}")
    return t0, t1


def _clip(t, y, t0, t1):
    """Samples strictly inside the window with interpolated values added at both ends."""
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return times, values


def _integral(t, y, t0, t1):
    times, values = _clip(t, y, t0, t1)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


# WINDOWED FIGURES

def mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1]."""
    t, (y,) = _series(t, y)
    t0, t1 = _bounds(t, t0, t1)
    return _integral(t, y, t0, t1) / (t1 - t0)


def ripple(t, y, t0, t1):
    """Peak-to-peak value of y over [t0, t1]."""
    t, (y,) = _series(t, y)
    t0, t1 = _bounds(t, t0, t1)
    _, values = _clip(t, y, t0, t1)
    return float(values.max() - values.min())


def average_current(t, i, a, b):
    """Mean current over [a, b], normally a span of whole clock periods or cycles."""
    return mean(t, i, a, b)


def efficiency_pct(t, vout, iout, vin, iin, a, b):
    """Output energy over input energy across [a, b], in percent.

    iout is the load current and iin the current drawn from the input supply, both positive
    (see supply_current). A non-positive input energy means a flipped sign and is an error.
    """
    t, (vout, iout, vin, iin) = _series(t, vout, iout, vin, iin)
    a, b = _bounds(t, a, b)
    energy_out = _integral(t, vout * iout, a, b)
    energy_in = _integral(t, vin * iin, a, b)
    if energy_in <= 0:
        raise ValueError(f"input energy {energy_in:.6g} J is not positive; "
                         "pass the current drawn from the supply")
    if energy_out < 0:
        raise ValueError(f"output energy {energy_out:.6g} J is negative; "
                         "pass the current delivered to the load")
    return 100.0 * energy_out / energy_in


def efficiency_sources_pct(t, vout, iout, sources, a, b):
    """efficiency_pct with the input energy summed over several sources, each a (v, i) pair.

    Every current is the one drawn from its source, positive. A source that gives back energy
    over the span means a flipped sign, and is an error.
    """
    if len(sources) == 0:
        raise ValueError("no input source")
    t, (vout, iout) = _series(t, vout, iout)
    a, b = _bounds(t, a, b)
    energy_in = 0.0
    for k, (v, i) in enumerate(sources):
        _, (v, i) = _series(t, v, i)
        energy = _integral(t, v * i, a, b)
        if energy < 0:
            raise ValueError(f"source {k} gives back {-energy:.6g} J; pass the current drawn from it")
        energy_in += energy
    if energy_in <= 0:
        raise ValueError("input energy is not positive")
    energy_out = _integral(t, vout * iout, a, b)
    if energy_out < 0:
        raise ValueError(f"output energy {energy_out:.6g} J is negative; "
                         "pass the current delivered to the load")
    return 100.0 * energy_out / energy_in


def whole_periods(t0, t1, period, phase0):
    """Largest span [a, b] inside [t0, t1] made of whole periods, starting on an edge."""
    if not period > 0:
        raise ValueError(f"period {period} is not positive")
    slack = 1e-9 * period
    first = math.ceil((t0 - phase0 - slack) / period)
    a = phase0 + first * period
    count = math.floor((t1 - a + slack) / period)
    if count < 1:
        raise ValueError(f"[{t0:.6g}, {t1:.6g}] holds no whole period of {period:.6g}")
    return a, a + count * period


def _rising_edges(t, y, threshold):
    """Interpolated times at which y rises through threshold."""
    above = y > threshold
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (threshold - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def whole_cycles(t, marker, t0, t1, v=None, max_shift=3, ends_after=None, starts_before=None):
    """Span between rising edges of a digital marker inside [t0, t1].

    Without v, the span runs from the first to the last edge and (a, b) is returned. With v,
    each end may move inward by up to max_shift edges, and the pair whose v values are
    closest wins, the longer span on a tie. (a, b, mismatch) is returned, mismatch being
    v(b) - v(a). The threshold is half the marker's swing inside the window. With ends_after,
    only spans that end at or after that time count, and with starts_before only spans that
    start at or before it.
    """
    if v is None:
        t, (marker,) = _series(t, marker)
    else:
        t, (marker, v) = _series(t, marker, v)
    t0, t1 = _bounds(t, t0, t1)
    _, values = _clip(t, marker, t0, t1)
    low, high = values.min(), values.max()
    if not high > low:
        raise TooFewEdgesError("marker does not switch inside the window")
    edges = _rising_edges(t, marker, 0.5 * (low + high))
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 2:
        raise TooFewEdgesError(f"marker has {edges.size} rising edges in [{t0:.6g}, {t1:.6g}], "
                         "two are needed")
    if v is None:
        return float(edges[0]), float(edges[-1])

    at_edges = np.interp(edges, t, v)
    last = edges.size - 1
    best = None
    for start in range(min(max_shift, last) + 1):
        for stop in range(last, max(last - max_shift, start + 1) - 1, -1):
            if ends_after is not None and edges[stop] < ends_after:
                continue
            if starts_before is not None and edges[start] > starts_before:
                continue
            mismatch = at_edges[stop] - at_edges[start]
            rank = (abs(mismatch), -(stop - start))
            if best is None or rank < best[0]:
                best = (rank, start, stop, mismatch)
    if best is None:
        limits = []
        if starts_before is not None:
            limits.append(f"starting by {starts_before:.6g}")
        if ends_after is not None:
            limits.append(f"ending after {ends_after:.6g}")
        raise TooFewEdgesError(f"marker has no span {' and '.join(limits)}")
    _, start, stop, mismatch = best
    return float(edges[start]), float(edges[stop]), float(mismatch)


def same_phase_cycles(t, markers, t0, t1, v, ends_after=None):
    """whole_cycles with v on each marker that rises twice in [t0, t1].

    The span whose ends are closest in v wins, the longer one on a tie. ends_after is passed on.

    The markers are the two phases: a span between fires of one phase holds whole two-fire
    cycles whichever phase it is, and taking either shortens the wait at a low fire rate.
    """
    spans = []
    for marker in markers:
        try:
            spans.append(whole_cycles(t, marker, t0, t1, v=v, ends_after=ends_after))
        except TooFewEdgesError:
            pass
    if not spans:
        raise ValueError(f"no marker rises twice in [{t0:.6g}, {t1:.6g}]")
    return min(spans, key=lambda span: (abs(span[2]), -(span[1] - span[0])))


def charge_per_fire(t, i, edges):
    """Charge carried by i between each pair of consecutive edge times."""
    t, (i,) = _series(t, i)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be at least two increasing times")
    _bounds(t, edges[0], edges[-1])
    return np.array([_integral(t, i, a, b) for a, b in zip(edges[:-1], edges[1:])])


# FIRE PACKETS

def rising_edges(t, y, threshold, t0, t1):
    """Interpolated times in [t0, t1] at which y rises through threshold."""
    t, (y,) = _series(t, y)
    t0, t1 = _bounds(t, t0, t1)
    edges = _rising_edges(t, y, threshold)
    return edges[(edges >= t0) & (edges <= t1)]


def fire_packets(t, iin, vout, fires, lead, window, period):
    """VIN charge and VOUT rise of each group of fires, each less the same over the span before.

    Fires less than two windows apart form one event, because at no load the stage often fires
    on two decisions in a row. An event's span starts lead before its first fire and lasts
    window plus whole periods over its fires; take window as whole clock periods, so that the
    draw of every decision cancels against the span before. The span before an event must not
    reach into the one of the event before it.
    Returns (charge, rise, events), events holding the indices of the fires in each event.
    """
    t, (iin, vout) = _series(t, iin, vout)
    fires = np.asarray(fires, dtype=float)
    if fires.ndim != 1 or fires.size == 0:
        raise ValueError("no fire")
    if not window > 0 or not period > 0 or lead < 0:
        raise ValueError(f"window {window:.6g}, period {period:.6g} or lead {lead:.6g} is not usable")
    if np.any(np.diff(fires) <= 0):
        raise ValueError("fire times must increase")
    events = [[0]]
    for k in range(1, fires.size):
        if fires[k] - fires[events[-1][-1]] < 2 * window:
            events[-1].append(k)
        else:
            events.append([k])

    charge, rise, previous_end = [], [], -np.inf
    for event in events:
        start = fires[event[0]] - lead
        length = window + period * math.ceil((fires[event[-1]] - fires[event[0]]) / period - 1e-9)
        if start - length < previous_end:
            raise ValueError(f"the fires at {fires[event[0]]:.6g} s come too soon after the ones before")
        previous_end = start + length
        _bounds(t, start - length, start + length)
        charge.append(_integral(t, iin, start, start + length) - _integral(t, iin, start - length, start))
        at = np.interp([start - length, start, start + length], t, vout)
        rise.append((at[2] - at[1]) - (at[1] - at[0]))
    return np.array(charge), np.array(rise), events


def cycle_groups(event_phases, opening=1):
    """Runs of consecutive events that hold whole cycles, as lists of event indices.

    event_phases lists the phases (1 or 2) of the fires of each event, in order. A cycle of the
    2:1 stage is one phase-1 fire, which draws the packet from VIN, and one phase-2 fire. A run
    starts at an event that opens with the phase opening and closes when its phase-1 and phase-2
    fires are equal in number, so that Cfly ends it as it began: charged for opening 2,
    discharged for opening 1. A run left open at the end is dropped.
    """
    if opening not in (1, 2):
        raise ValueError(f"opening phase {opening} is not 1 or 2")
    groups, current, balance = [], [], 0
    for index, phases in enumerate(event_phases):
        if any(phase not in (1, 2) for phase in phases) or len(phases) == 0:
            raise ValueError(f"event {index} has phases {phases}")
        if not current and phases[0] != opening:
            continue
        current.append(index)
        balance += sum(1 if phase == 1 else -1 for phase in phases)
        if balance == 0:
            groups.append(current)
            current = []
    return groups


def cycle_ratios(charge, rise, cout, groups):
    """VIN charge per unit of charge into Cout over each group of events (see cycle_groups)."""
    charge, rise = np.asarray(charge, dtype=float), np.asarray(rise, dtype=float)
    if charge.shape != rise.shape or charge.ndim != 1:
        raise ValueError("charge and rise differ in shape")
    if not cout > 0:
        raise ValueError(f"Cout {cout:.6g} F is not positive")
    if len(groups) == 0:
        raise ValueError("no whole cycle of fires")
    drawn = np.array([charge[group].sum() for group in groups])
    delivered = np.array([cout * rise[group].sum() for group in groups])
    if np.any(delivered <= 0) or np.any(drawn <= 0):
        raise ValueError("a cycle delivers or draws no charge")
    return drawn / delivered


def held_charge_correction(mismatch, span, cout, ratios):
    """Input current that the charge left on Cout at the span's ends adds, and a bound on it.

    mismatch is VOUT at the end of the span minus VOUT at its start. The correction is taken at
    the mean of the cycle ratios, and its bound is their full spread over the same charge.
    Returns (correction, bound) in amperes; subtract the correction from the mean current.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size < 2:
        raise ValueError("a bound needs at least two cycle ratios")
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ValueError("a cycle ratio is not positive")
    if not span > 0 or not cout > 0:
        raise ValueError(f"span {span:.6g} s or Cout {cout:.6g} F is not positive")
    held = cout * mismatch / span
    return float(ratios.mean() * held), float((ratios.max() - ratios.min()) * abs(held))


# STEPS AND TIMING

def undershoot(t, v, t_step, t_pre):
    """Mean of v over [t_step - t_pre, t_step] minus the minimum of v after t_step."""
    t, (v,) = _series(t, v)
    before = mean(t, v, t_step - t_pre, t_step)
    t_step, _ = _bounds(t, t_step, t[-1])
    _, after = _clip(t, v, t_step, t[-1])
    return before - float(after.min())


def recovery_time(t, v, t_step, lo, hi):
    """Time from t_step until v enters [lo, hi] for good.

    Raises NotSettledError when v is outside the band at the end of the data. A band that
    is entered and left again counts only from the last entry.
    """
    if not hi > lo:
        raise ValueError(f"empty band [{lo:.6g}, {hi:.6g}]")
    t, (v,) = _series(t, v)
    t_step, _ = _bounds(t, t_step, t[-1])
    times, values = _clip(t, v, t_step, t[-1])
    outside = (values < lo) | (values > hi)
    if outside[-1]:
        raise NotSettledError(f"v = {values[-1]:.6g} at the end of the data, "
                              f"outside [{lo:.6g}, {hi:.6g}]")
    if not outside.any():
        return 0.0
    k = int(np.nonzero(outside)[0][-1])
    bound = lo if values[k] < lo else hi
    entry = times[k] + (bound - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k])
    return float(entry - t_step)


def wake_time(t, v, t_en, lo, hi):
    """Time from the enable edge until v enters [lo, hi] for good."""
    return recovery_time(t, v, t_en, lo, hi)


def settle_time(t, code, t_step):
    """Time from t_step until the code takes its final value (the first sample holding it)."""
    t = np.asarray(t, dtype=float)
    code = np.asarray(code)
    if code.shape != t.shape:
        raise ValueError(f"code has shape {code.shape}, time has {t.shape}")
    _series(t)
    _bounds(t, t_step, t[-1])
    after = t >= t_step
    changed = np.nonzero(after & (code != code[-1]))[0]
    if changed.size == 0:
        return 0.0
    return float(t[changed[-1] + 1] - t_step)


def crossing_time(t, y, level, direction, after):
    """First time after `after` at which y crosses level, "rising" or "falling"."""
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction {direction!r} is neither 'rising' nor 'falling'")
    t, (y,) = _series(t, y)
    start, _ = _bounds(t, after, t[-1])
    times, values = _clip(t, y, start, t[-1])
    if direction == "rising":
        k = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        k = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if k.size == 0:
        raise ValueError(f"no {direction} crossing of {level:.6g} after {after:.6g}")
    k = k[0]
    return float(times[k] + (level - values[k]) * (times[k + 1] - times[k])
                 / (values[k + 1] - values[k]))


# DIGITAL

def digital(t, y, threshold):
    """1 where y is above threshold, else 0."""
    t, (y,) = _series(t, y)
    return (y > threshold).astype(int)


def decode_bus(bits, threshold):
    """Integer code from a list of node waveforms, bit 0 first."""
    if len(bits) == 0:
        raise ValueError("empty bus")
    arrays = [np.asarray(b, dtype=float) for b in bits]
    if any(a.shape != arrays[0].shape or a.ndim != 1 for a in arrays):
        raise ValueError("bus bits differ in shape")
    code = np.zeros(arrays[0].shape, dtype=int)
    for k, a in enumerate(arrays):
        if not np.all(np.isfinite(a)):
            raise ValueError(f"bit {k} holds NaN or infinite values")
        code |= (a > threshold).astype(int) << k
    return code


def count_rising(t, y, threshold, t0, t1):
    """Number of rising crossings of threshold inside [t0, t1]."""
    t, (y,) = _series(t, y)
    t0, t1 = _bounds(t, t0, t1)
    times, values = _clip(t, y, t0, t1)
    return int(np.count_nonzero((values[:-1] <= threshold) & (values[1:] > threshold)))


def sample_at(t, y, times, hold=False):
    """Values of y at the given times, interpolated, or with hold the last sample at or before.

    Use hold for codes and modes, which must not be averaged across a transition.
    """
    t, (y,) = _series(t, y)
    times = np.asarray(times, dtype=float)
    slack = EDGE_TOLERANCE * (t[-1] - t[0])
    if np.any(times < t[0] - slack) or np.any(times > t[-1] + slack):
        raise ValueError(f"sample times outside the data [{t[0]:.6g}, {t[-1]:.6g}]")
    if hold:
        index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, t.size - 1)
        return y[index]
    return np.interp(times, t, y)


# LATCHES

class LatchFlipError(ValueError):
    """A latch output crosses mid-supply while neither input has moved."""


def _crossings(t, y, level):
    """(time, +1 or -1, index of the first sample past it) for every crossing of level."""
    above = y > level
    k = np.nonzero(above[:-1] != above[1:])[0]
    times = t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    return [(float(time), 1 if above[j + 1] else -1, int(j + 1)) for time, j in zip(times, k)]


def _moved(t, y, t0, stop, low, high):
    """True unless y stays below low or above high from t0 through sample stop."""
    values = np.concatenate(([np.interp(t0, t, y)], y[(t > t0) & (np.arange(t.size) <= stop)]))
    return not (np.all(values < low) or np.all(values > high))


def latch_changes(t, q, qb, set_in, reset_in, supply, window=LATCH_WINDOW):
    """Changes of a cross-coupled NOR latch, as (time, "set" or "clear", causes).

    A change is q crossing half the supply with qb crossing the other way within window.
    Every crossing of q or qb must follow a move of set_in or reset_in out of its quarter of
    the supply over the window before it, or inside the time step that holds the crossing;
    otherwise LatchFlipError names the time. causes lists the inputs that moved.
    """
    if not supply > 0:
        raise ValueError(f"supply {supply} is not positive")
    t, (q, qb, set_in, reset_in) = _series(t, q, qb, set_in, reset_in)
    half, low, high = supply / 2, supply / 4, 3 * supply / 4
    inputs = {"set": set_in, "reset": reset_in}

    causes = {}
    for name, y in (("q", q), ("qb", qb)):
        for time, _, after in _crossings(t, y, half):
            if time - window < t[0]:
                raise LatchFlipError(f"{name} crosses at {time * 1e6:.4f} us, less than "
                                     f"{window * 1e9:g} ns into the data, so its inputs cannot be judged")
            moved = [k for k, x in inputs.items() if _moved(t, x, time - window, after, low, high)]
            if not moved:
                raise LatchFlipError(f"latch flipped at {time * 1e6:.4f} us ({name} crossed "
                                     f"{half:.3g} V) with set and reset steady over the "
                                     f"{window * 1e9:g} ns before it")
            causes[(name, time)] = moved

    changes = []
    partners = _crossings(t, qb, half)
    for time, direction, _ in _crossings(t, q, half):
        match = [p for p in partners if p[1] == -direction and abs(p[0] - time) <= window]
        if match:
            partners.remove(match[0])
            changes.append((time, "set" if direction > 0 else "clear", causes[("q", time)]))
    return changes
