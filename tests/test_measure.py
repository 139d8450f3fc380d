import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# Plain pytest puts tests/ on the path, not the repository root.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from golds import measure  # noqa: E402
from golds.measure import NotSettledError, RawFileError, read_raw  # noqa: E402
from rawwriter import write_raw  # noqa: E402

CASES = Path(__file__).parent / "cases"


def uneven_time(t_end, count, seed=1):
    """Strictly increasing, deliberately non-uniform time axis from 0 to t_end."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * t_end / steps.sum()


@pytest.fixture
def raw_columns():
    t = uneven_time(1e-6, 200)
    vout = 1.2 + 0.01 * np.sin(2e7 * t)
    ivin = -1e-3 * (1 + t / 1e-6)
    return ["time", "v(xdut.vout)", "i(vvin)"], [t, vout, ivin]


# RAW FILES

@pytest.mark.parametrize("ascii", [False, True])
def test_raw_round_trip(tmp_path, raw_columns, ascii):
    names, columns = raw_columns
    r = read_raw(write_raw(tmp_path / "ok.raw", names, columns, ascii=ascii))
    assert np.allclose(r.time, columns[0], rtol=1e-14, atol=0)
    assert np.allclose(r["V(XDUT.VOUT)"], columns[1], rtol=1e-14)
    assert np.allclose(r["i(vvin)"], columns[2], rtol=1e-14)
    assert np.array_equal(r["xdut.vout"], r["v(xdut.vout)"])
    assert np.array_equal(r["vvin#branch"], r["i(vvin)"])
    assert "v(xdut.vout)" in r and "v(nothing)" not in r


def test_unknown_vector_names_file(tmp_path, raw_columns):
    path = write_raw(tmp_path / "ok.raw", *raw_columns)
    with pytest.raises(RawFileError, match=r"ok\.raw.*'v\(vout\)'"):
        read_raw(path)["v(vout)"]


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(RawFileError, match="absent.raw"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty.raw"):
        read_raw(tmp_path / "empty.raw")
    assert issubclass(RawFileError, ValueError)


@pytest.mark.parametrize("old, new", [
    (b"Title: synthetic", b"Tidle synthetic"),
    (b"No. Points: 200", b"No. Points: 2O0"),
    (b"No. Variables: 3", b"No. Variables: 2"),
    (b"\t1\tv(xdut.vout)", b"\t7\tv(xdut.vout)"),
    (b"Binary:", b"Binari:"),
    (b"Flags: real", b"Flags: complex"),
    (b"\t0\ttime\ttime", b"\t0\tv(a)\tvoltage"),
])
def test_garbled_header(tmp_path, raw_columns, old, new):
    path = write_raw(tmp_path / "bad.raw", *raw_columns)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError, match="bad.raw"):
        read_raw(path)


def test_variable_count_must_match_list(tmp_path, raw_columns):
    path = write_raw(tmp_path / "count.raw", *raw_columns)
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 3", b"No. Variables: 2"))
    with pytest.raises(RawFileError, match="lists 3 variables but says 2"):
        read_raw(path)


@pytest.mark.parametrize("ascii", [False, True])
@pytest.mark.parametrize("cut", [1, 8, 24, 1000])
def test_truncated_file(tmp_path, raw_columns, ascii, cut):
    path = write_raw(tmp_path / "cut.raw", *raw_columns, ascii=ascii)
    data = path.read_bytes()
    path.write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="cut.raw"):
        read_raw(path)


def test_header_point_count_mismatch(tmp_path, raw_columns):
    with pytest.raises(RawFileError, match="after the last point"):
        read_raw(write_raw(tmp_path / "short.raw", *raw_columns, points=199))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(write_raw(tmp_path / "long.raw", *raw_columns, points=201))
    with pytest.raises(RawFileError, match="after the last point"):
        read_raw(write_raw(tmp_path / "tail.raw", *raw_columns, tail=b"\0" * 8))


def test_nan_data(tmp_path, raw_columns):
    names, columns = raw_columns
    columns[1] = columns[1].copy()
    columns[1][57] = np.nan
    with pytest.raises(RawFileError, match=r"nan\.raw.*v\(xdut\.vout\)"):
        read_raw(write_raw(tmp_path / "nan.raw", names, columns))


@pytest.mark.parametrize("fault", ["repeat", "reverse"])
def test_time_must_increase(tmp_path, raw_columns, fault):
    names, columns = raw_columns
    t = columns[0].copy()
    if fault == "repeat":
        t[100] = t[99]
    else:
        t[100], t[101] = t[101], t[100]
    with pytest.raises(RawFileError, match="time does not increase"):
        read_raw(write_raw(tmp_path / "time.raw", names, [t] + columns[1:]))


def test_reads_what_ngspice_writes(tmp_path):
    ngspice = shutil.which("ngspice") or "/usr/local/bin/ngspice"
    assert Path(ngspice).exists(), "ngspice is needed for this test and was not found"
    shutil.copy(CASES / "rc_step.cir", tmp_path)
    run = subprocess.run([ngspice, "-b", "rc_step.cir"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    binary = read_raw(tmp_path / "rc_step.raw")
    text = read_raw(tmp_path / "rc_step_ascii.raw")
    assert binary.names == ["time", "v(out)", "v(in)", "i(vvin)"]
    assert np.allclose(binary.time, text.time, rtol=1e-14)
    assert np.allclose(binary["v(out)"], text["v(out)"], rtol=1e-12, atol=1e-15)

    # 2 V step into 1k over 1k with 1 pF: 1 V final, tau 0.5 ns, 1 mA drawn
    t = binary.time
    assert t[-1] == pytest.approx(10e-9, rel=1e-9)
    expected = 1.0005e-9 + 0.5e-9 * math.log(2)
    assert measure.crossing_time(t, binary["v(out)"], 0.5, "rising", 0.0) == pytest.approx(expected, abs=5e-12)
    assert measure.mean(t, binary["v(out)"], 6e-9, 10e-9) == pytest.approx(1.0, abs=1e-4)
    assert np.all(binary["i(vvin)"][t > 2e-9] < 0)
    drawn = measure.supply_current(binary["i(vvin)"])
    assert measure.average_current(t, drawn, 6e-9, 10e-9) == pytest.approx(1e-3, rel=1e-3)
    eff = measure.efficiency_pct(t, binary["v(out)"], binary["v(out)"] / 1e3, binary["v(in)"], drawn,
                                 6e-9, 10e-9)
    assert eff == pytest.approx(50.0, abs=0.05)

    for name in ("rc_step.raw", "rc_step_ascii.raw"):
        cut = tmp_path / f"cut_{name}"
        for length in (1, 100):
            cut.write_bytes((tmp_path / name).read_bytes()[:-length])
            with pytest.raises(RawFileError, match="truncated"):
                read_raw(cut)


# WINDOWS AND AVERAGES

def test_mean_is_time_weighted():
    # dense samples at 1 V for 1 us, sparse at 0 V for 3 us: the sample average would be near 1
    t = np.concatenate((np.linspace(0, 1e-6, 1001), [1.001e-6, 2.5e-6, 4e-6]))
    y = np.concatenate((np.ones(1001), [0.0, 0.0, 0.0]))
    assert measure.mean(t, y, 0, 4e-6) == pytest.approx((1e-6 + 0.5e-9) / 4e-6, rel=1e-9)


def test_mean_of_ramp_with_interpolated_ends():
    t = uneven_time(1.0, 37)
    assert measure.mean(t, 3 * t, 0.2, 0.7) == pytest.approx(1.35, rel=1e-12)
    assert measure.average_current(t, 2e-3 * t, 0.1, 0.5) == pytest.approx(0.6e-3, rel=1e-12)


def test_ripple_window_and_both_orders():
    t = uneven_time(1.0, 400)
    y = 1.2 + 0.03 * np.sin(2 * np.pi * 5 * t) * np.exp(-t)
    # over [0.3, 1] the extremes are the trough at 0.35 and the crest at 0.45
    expected = 0.03 * (math.exp(-0.35) + math.exp(-0.45))
    assert measure.ripple(t, y, 0.3, 1.0) == pytest.approx(expected, rel=5e-3)
    spike = np.full_like(t, 1.0)
    spike[50], spike[300] = 1.3, 0.95
    assert measure.ripple(t, spike, 0.0, 1.0) == pytest.approx(0.35)
    spike[50], spike[300] = 0.95, 1.3
    assert measure.ripple(t, spike, 0.0, 1.0) == pytest.approx(0.35)
    assert measure.ripple(t, spike, t[100], 1.0) == pytest.approx(0.3)


def test_window_errors():
    t = uneven_time(1.0, 50)
    y = np.ones_like(t)
    with pytest.raises(ValueError, match="outside"):
        measure.mean(t, y, 0.5, 1.5)
    with pytest.raises(ValueError, match="outside"):
        measure.ripple(t, y, -0.1, 0.5)
    with pytest.raises(ValueError, match="fewer than"):
        measure.mean(t, y, t[10] + 1e-6, t[11] - 1e-6)
    with pytest.raises(ValueError, match="empty window"):
        measure.mean(t, y, 0.6, 0.4)
    with pytest.raises(ValueError, match="NaN"):
        measure.mean(t, np.where(t > 0.5, np.nan, 1.0), 0.0, 1.0)
    with pytest.raises(ValueError, match="increasing"):
        measure.mean(t[::-1], y, 0.0, 1.0)


def test_whole_periods():
    assert measure.whole_periods(3.2, 10.9, 1.0, 0.5) == pytest.approx((3.5, 10.5))
    assert measure.whole_periods(3.5, 10.5, 1.0, 0.5) == pytest.approx((3.5, 10.5))
    assert measure.whole_periods(1.01e-6, 2.99e-6, 50e-9, 12.5e-9) == pytest.approx((1.0125e-6, 2.9625e-6))
    with pytest.raises(ValueError, match="no whole period"):
        measure.whole_periods(3.6, 4.4, 1.0, 0.5)


def pulse_train(t, rising_edges, width, rise=0.01):
    """1.8 V pulses whose linear edges cross 0.9 V exactly at the given times."""
    y = np.zeros_like(t)
    for edge in rising_edges:
        y += np.clip((t - edge) / rise + 0.5, 0, 1) - np.clip((t - edge - width) / rise + 0.5, 0, 1)
    return 1.8 * y


def test_whole_cycles_first_and_last_edge():
    t = uneven_time(10.0, 8000)
    edges = [1.0, 2.5, 4.0, 6.5, 8.2]
    marker = pulse_train(t, edges, 0.3)
    a, b = measure.whole_cycles(t, marker, 0.5, 9.5)
    assert a == pytest.approx(1.0, abs=1e-6)
    assert b == pytest.approx(8.2, abs=1e-6)
    a, b = measure.whole_cycles(t, marker, 1.5, 7.0)
    assert (a, b) == pytest.approx((2.5, 6.5), abs=1e-6)
    with pytest.raises(ValueError, match="two are needed"):
        measure.whole_cycles(t, marker, 3.0, 5.0)


def held_levels(t, edges, levels):
    """v flat for 0.2 around each edge, so its value at the edge is exact."""
    knots = np.ravel([[edge - 0.2, edge + 0.2] for edge in edges])
    return np.interp(t, knots, np.repeat(levels, 2))


def test_whole_cycles_matches_v_both_orders():
    t = uneven_time(10.0, 8000)
    edges = [1.0, 2.5, 4.0, 6.5, 8.2]
    marker = pulse_train(t, edges, 0.3)
    # best pair 1.0 and 6.5, equal at 1.20
    v = held_levels(t, edges, [1.20, 1.19, 1.21, 1.20, 1.23])
    a, b, mismatch = measure.whole_cycles(t, marker, 0.5, 9.5, v=v)
    assert (a, b) == pytest.approx((1.0, 6.5), abs=1e-6)
    assert mismatch == 0.0
    # mirrored values: the best pair moves to the other end
    v = held_levels(t, edges, [1.23, 1.20, 1.21, 1.19, 1.20])
    a, b, mismatch = measure.whole_cycles(t, marker, 0.5, 9.5, v=v)
    assert (a, b) == pytest.approx((2.5, 8.2), abs=1e-6)
    assert mismatch == 0.0
    # no exact match: the smallest mismatch is 4.0 -> 8.2, where v rises by 0.004
    v = held_levels(t, edges, [1.20, 1.22, 1.226, 1.25, 1.23])
    a, b, mismatch = measure.whole_cycles(t, marker, 0.5, 9.5, v=v, max_shift=2)
    assert (a, b) == pytest.approx((4.0, 8.2), abs=1e-6)
    assert mismatch == pytest.approx(0.004, abs=1e-9)
    # equal matches: the longest span wins
    v = held_levels(t, edges, [1.0, 1.5, 1.0, 1.5, 1.0])
    assert measure.whole_cycles(t, marker, 0.5, 9.5, v=v) == pytest.approx((1.0, 8.2, 0.0), abs=1e-6)


def test_same_phase_cycles_takes_the_phase_that_fires_twice():
    t = uneven_time(20.0, 16000)
    v = np.full_like(t, 1.2)
    # phase 1 at 3 and 12, phase 2 at 7.5 and 17
    p1 = pulse_train(t, [3.0, 12.0], 0.3)
    p2 = pulse_train(t, [7.5, 17.0], 0.3)
    # only phase 2 rises twice after 5
    a, b, _ = measure.same_phase_cycles(t, [p1, p2], 5.0, 19.0, v)
    assert (a, b) == pytest.approx((7.5, 17.0), abs=1e-6)
    # both rise twice from 2: the longer span, 7.5 to 17, wins in either order
    for markers in ([p1, p2], [p2, p1]):
        a, b, _ = measure.same_phase_cycles(t, markers, 2.0, 19.0, v)
        assert (a, b) == pytest.approx((7.5, 17.0), abs=1e-6)
    # only phase 1 rises twice before 14
    a, b, _ = measure.same_phase_cycles(t, [p1, p2], 2.0, 14.0, v)
    assert (a, b) == pytest.approx((3.0, 12.0), abs=1e-6)
    with pytest.raises(ValueError, match="no marker rises twice"):
        measure.same_phase_cycles(t, [p1, p2], 5.0, 14.0, v)
    # a phase that never fires inside the window is passed over, not an error
    a, b, _ = measure.same_phase_cycles(t, [p1, p2], 2.5, 13.0, v)
    assert (a, b) == pytest.approx((3.0, 12.0), abs=1e-6)
    flat = np.zeros_like(t)
    a, b, _ = measure.same_phase_cycles(t, [flat, p1], 2.0, 14.0, v)
    assert (a, b) == pytest.approx((3.0, 12.0), abs=1e-6)
    # v 10 mV apart at the ends of the longer span: the shorter, matched one wins
    v = held_levels(t, [3.0, 7.5, 12.0, 17.0], [1.20, 1.19, 1.20, 1.20])
    for markers in ([p1, p2], [p2, p1]):
        a, b, mismatch = measure.same_phase_cycles(t, markers, 2.0, 19.0, v)
        assert (a, b, mismatch) == pytest.approx((3.0, 12.0, 0.0), abs=1e-6)



def test_same_phase_cycles_reaches_past_a_burst():
    t = uneven_time(20.0, 16000)
    # a burst of both phases from 3 to 5, then fires at the quiet rate at 9 and 14
    p1 = pulse_train(t, [3.0, 4.0, 5.0, 14.0], 0.05)
    p2 = pulse_train(t, [3.5, 4.5, 9.0], 0.05)
    # v matched inside the burst, 1 mV apart across the quiet cycle
    v = held_levels(t, [3.0, 3.5, 4.0, 4.5, 5.0, 9.0, 14.0], [1.2, 1.21, 1.2, 1.21, 1.2, 1.2, 1.201])
    assert measure.same_phase_cycles(t, [p1, p2], 2.0, 15.0, v) == pytest.approx((3.0, 5.0, 0.0), abs=1e-6)
    for markers in ([p1, p2], [p2, p1]):
        a, b, mismatch = measure.same_phase_cycles(t, markers, 2.0, 15.0, v, ends_after=6.0)
        assert (a, b, mismatch) == pytest.approx((3.0, 14.0, 0.001), abs=1e-6)
    with pytest.raises(ValueError, match="no marker rises twice"):
        measure.same_phase_cycles(t, [p1, p2], 2.0, 15.0, v, ends_after=14.5)


# SIGNS AND EFFICIENCY

def test_supply_current_sign():
    assert measure.supply_current(np.array([-2e-3, 1e-3])) == pytest.approx([2e-3, -1e-3])


def test_efficiency_known_ratio():
    t = uneven_time(1e-6, 3000)
    period = 50e-9
    vin = np.full_like(t, 3.3)
    # input current pulses 4 mA for half of every period: 2 mA average
    iin = np.where((t % period) < period / 2, 4e-3, 0.0)
    vout = np.full_like(t, 1.2)
    iout = np.full_like(t, 3.3e-3)
    a, b = measure.whole_periods(0.1e-6, 0.97e-6, period, 0.0)
    eff = measure.efficiency_pct(t, vout, iout, vin, iin, a, b)
    assert eff == pytest.approx(100 * 1.2 * 3.3e-3 / (3.3 * 2e-3), rel=0.02)
    assert measure.average_current(t, iin, a, b) == pytest.approx(2e-3, rel=0.02)
    with pytest.raises(ValueError, match="drawn from the supply"):
        measure.efficiency_pct(t, vout, iout, vin, -iin, a, b)
    with pytest.raises(ValueError, match="delivered to the load"):
        measure.efficiency_pct(t, vout, -iout, vin, iin, a, b)


def test_efficiency_uses_products_not_means():
    # output power is v*i at each instant: v and i high together give more than mean(v)*mean(i)
    t = uneven_time(1.0, 4001)
    vout = 1.0 + 0.5 * np.sign(np.sin(2 * np.pi * 4 * t))
    iout = 1.0 + 0.5 * np.sign(np.sin(2 * np.pi * 4 * t))
    ones = np.ones_like(t)
    assert measure.efficiency_pct(t, vout, iout, ones, ones, 0.0, 1.0) == pytest.approx(125.0, rel=0.01)


def test_charge_per_fire():
    t = uneven_time(4.0, 4000)
    i = np.where(t < 1.0, 1e-3, np.where(t < 3.0, 2e-3, 0.0))
    charges = measure.charge_per_fire(t, i, [0.0, 1.0, 3.0, 4.0])
    assert charges == pytest.approx([1e-3, 4e-3, 0.0], abs=2e-6)


# STEPS AND TIMING

def test_undershoot():
    t = uneven_time(10.0, 5000)
    v = np.where(t < 5.0, 1.2 + 0.01 * (t - 4.5), 1.2 - 0.08 * np.exp(-((t - 6.0) ** 2)))
    # mean over [4, 5] of 1.2 + 0.01 (t - 4.5) is 1.2; minimum after the step is 1.12
    assert measure.undershoot(t, v, 5.0, 1.0) == pytest.approx(0.08, abs=1e-4)
    # a dip before the step must not count
    v2 = v - np.where((t > 2.0) & (t < 3.0), 0.3, 0.0)
    assert measure.undershoot(t, v2, 5.0, 1.0) == pytest.approx(0.08, abs=1e-4)


def test_recovery_time_reentry():
    t = uneven_time(10.0, 3001)
    # enters the band near 1.89, leaves near 4.01, re-enters from below near 5.95 and stays
    v = np.interp(t, [0, 1, 2, 4, 4.1, 5, 6, 10], [1.0, 1.1, 1.19, 1.19, 1.10, 1.0, 1.19, 1.2])
    band = (1.18, 1.22)
    entry = 5.0 + (1.18 - 1.0) / (1.19 - 1.0)
    assert measure.recovery_time(t, v, 1.0, *band) == pytest.approx(entry - 1.0, abs=1e-9)
    # settling from above uses the upper edge
    assert measure.recovery_time(t, 2.4 - v, 1.0, *band) == pytest.approx(entry - 1.0, abs=1e-9)
    assert measure.recovery_time(t, v, 7.0, *band) == 0.0
    assert measure.wake_time(t, v, 0.5, *band) == pytest.approx(entry - 0.5, abs=1e-9)


def test_recovery_time_never_settles():
    t = uneven_time(10.0, 500)
    v = np.interp(t, [0, 5, 9, 10], [1.0, 1.2, 1.2, 1.25])
    with pytest.raises(NotSettledError, match="outside"):
        measure.recovery_time(t, v, 1.0, 1.18, 1.22)
    with pytest.raises(NotSettledError):
        measure.wake_time(t, 2.4 - v, 1.0, 1.18, 1.22)


def test_settle_time():
    t = np.array([0.0, 1.0, 1.5, 3.0, 3.2, 4.0, 7.0, 7.5, 9.0, 10.0])
    code = np.array([2, 2, 3, 4, 3, 4, 5, 4, 4, 4])
    assert measure.settle_time(t, code, 1.0) == pytest.approx(6.5)
    assert measure.settle_time(t, code, 7.2) == 0.0
    rising = np.array([2, 2, 3, 4, 5, 5, 5, 6, 6, 6])
    assert measure.settle_time(t, rising, 1.0) == pytest.approx(6.5)
    with pytest.raises(ValueError):
        measure.settle_time(t, code[:-1], 1.0)


def test_crossing_time():
    t = uneven_time(10.0, 1001)
    y = np.interp(t, [0, 2, 4, 6, 8, 10], [0.0, 1.0, 0.0, 2.0, 0.0, 0.0])
    assert measure.crossing_time(t, y, 0.5, "rising", 0.0) == pytest.approx(1.0, abs=1e-9)
    assert measure.crossing_time(t, y, 0.5, "falling", 0.0) == pytest.approx(3.0, abs=1e-9)
    assert measure.crossing_time(t, y, 0.5, "rising", 2.0) == pytest.approx(4.5, abs=1e-9)
    assert measure.crossing_time(t, y, 0.5, "falling", 3.5) == pytest.approx(7.5, abs=1e-9)
    assert measure.crossing_time(t, y, 1.5, "rising", 0.0) == pytest.approx(5.5, abs=1e-9)
    with pytest.raises(ValueError, match="no rising crossing"):
        measure.crossing_time(t, y, 0.5, "rising", 6.0)
    with pytest.raises(ValueError, match="neither"):
        measure.crossing_time(t, y, 0.5, "up", 0.0)


# DIGITAL

def test_digital_and_bus_bit_order():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    low, high = 0.0, 1.8
    bit0 = np.array([high, low, high, low])
    bit1 = np.array([low, low, high, high])
    bit2 = np.array([low, high, high, low])
    assert list(measure.digital(t, bit0, 0.9)) == [1, 0, 1, 0]
    assert list(measure.decode_bus([bit0, bit1, bit2], 0.9)) == [1, 4, 7, 2]
    with pytest.raises(ValueError):
        measure.decode_bus([bit0, bit1[:3]], 0.9)


def test_count_rising():
    t = uneven_time(10.0, 6000)
    edges = [1.0, 2.5, 4.0, 6.5, 8.2]
    marker = pulse_train(t, edges, 0.3)
    assert measure.count_rising(t, marker, 0.9, 0.0, 10.0) == 5
    assert measure.count_rising(t, marker, 0.9, 2.0, 7.0) == 3
    assert measure.count_rising(t, marker, 0.9, 2.6, 3.9) == 0


def test_sample_at():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 6.0, 5.0])
    assert measure.sample_at(t, y, [0.5, 2.0, 3.5]) == pytest.approx([1.0, 4.0, 5.5])
    code = np.array([1, 2, 3, 3])
    assert list(measure.sample_at(t, code, [0.5, 1.0, 2.9, 4.0], hold=True)) == [1, 2, 2, 3]
    with pytest.raises(ValueError, match="outside"):
        measure.sample_at(t, y, [4.5])


def test_report(capsys):
    measure.report("vout_mean_v", 1.19876543)
    assert capsys.readouterr().out == "vout_mean_v = 1.19877\n"
    with pytest.raises(ValueError):
        measure.report("eff_pct", float("nan"))


# SPAN LIMITS

def test_whole_cycles_starts_before_and_ends_after():
    t = uneven_time(10.0, 8000)
    edges = [1.0, 2.5, 4.0, 6.5, 8.2]
    marker = pulse_train(t, edges, 0.3)
    # best pair 2.5 to 8.2, but the span must start by 2.0: 1.0 to 6.5 is the next
    v = held_levels(t, edges, [1.20, 1.21, 1.23, 1.202, 1.21])
    assert measure.whole_cycles(t, marker, 0.5, 9.5, v=v)[:2] == pytest.approx((2.5, 8.2), abs=1e-6)
    a, b, mismatch = measure.whole_cycles(t, marker, 0.5, 9.5, v=v, starts_before=2.0)
    assert (a, b, mismatch) == pytest.approx((1.0, 6.5, 0.002), abs=1e-6)
    # and end after 7: only 1.0 to 8.2 is left
    a, b, mismatch = measure.whole_cycles(t, marker, 0.5, 9.5, v=v, starts_before=2.0, ends_after=7.0)
    assert (a, b, mismatch) == pytest.approx((1.0, 8.2, 0.01), abs=1e-6)
    with pytest.raises(ValueError, match="starting by 0.9 and ending after 7"):
        measure.whole_cycles(t, marker, 0.5, 9.5, v=v, starts_before=0.9, ends_after=7.0)


def test_rising_edges():
    t = uneven_time(10.0, 8000)
    marker = pulse_train(t, [1.0, 2.5, 4.0], 0.3)
    assert measure.rising_edges(t, marker, 0.9, 0.5, 9.5) == pytest.approx([1.0, 2.5, 4.0], abs=1e-6)
    assert measure.rising_edges(t, marker, 0.9, 2.0, 3.0) == pytest.approx([2.5], abs=1e-6)
    # falling edges are not counted
    assert measure.rising_edges(t, 1.8 - marker, 0.9, 0.5, 9.5) == pytest.approx([1.3, 2.8, 4.3], abs=1e-6)
    with pytest.raises(ValueError, match="outside the data"):
        measure.rising_edges(t, marker, 0.9, 0.5, 11.0)


# FIRE PACKETS AND HELD CHARGE

def packet_run(fires, charges, rises, quiescent=30e-6, drain=2e-3, step=0.5e-9, end=None):
    """VIN current and VOUT with each fire's charge and rise over the 10 ns from the fire,
    on a quiescent current and a steady VOUT slope (V/s)."""
    end = fires[-1] + 1e-6 if end is None else end
    t = np.arange(0, end + step / 2, step)
    iin = np.full(t.shape, quiescent)
    vout = 1.2 - drain * t
    for fire, charge, rise in zip(fires, charges, rises):
        inside = (t >= fire) & (t < fire + 10e-9)
        iin = iin + np.where(inside, charge / 10e-9, 0.0)
        vout = vout + rise * np.clip((t - fire) / 10e-9, 0, 1)
    return t, iin, vout


def test_fire_packets_known_charges():
    fires = [1e-6, 2.3e-6, 3.6e-6]
    t, iin, vout = packet_run(fires, [24e-12, 3e-12, 30e-12], [4e-3, 3e-3, 5e-3])
    charge, rise, events = measure.fire_packets(t, iin, vout, fires, 10e-9, 100e-9, 50e-9)
    # the quiescent current and the drain cancel against the span before
    assert charge == pytest.approx([24e-12, 3e-12, 30e-12], rel=1e-3)
    assert rise == pytest.approx([4e-3, 3e-3, 5e-3], rel=1e-3)
    assert events == [[0], [1], [2]]


def test_fire_packets_joins_fires_on_consecutive_decisions():
    # two pairs one decision apart, as the stage fires at no load
    fires = [1e-6, 1.025e-6, 2.3e-6, 2.325e-6]
    t, iin, vout = packet_run(fires, [24e-12, 3e-12, 30e-12, 3e-12], [4e-3, 3e-3, 5e-3, 3e-3])
    charge, rise, events = measure.fire_packets(t, iin, vout, fires, 10e-9, 100e-9, 50e-9)
    assert events == [[0, 1], [2, 3]]
    assert charge == pytest.approx([27e-12, 33e-12], rel=1e-3)
    assert rise == pytest.approx([7e-3, 8e-3], rel=1e-3)


def test_fire_packets_errors():
    fires = [1e-6, 2.3e-6]
    t, iin, vout = packet_run(fires, [24e-12, 3e-12], [4e-3, 3e-3])
    # a pair takes 150 ns, so a fire 220 ns after it has no clean span before it
    with pytest.raises(ValueError, match="too soon"):
        measure.fire_packets(t, iin, vout, [1e-6, 1.025e-6, 1.245e-6], 10e-9, 100e-9, 50e-9)
    with pytest.raises(ValueError, match="outside the data"):
        measure.fire_packets(t, iin, vout, [1e-6, t[-1] - 50e-9], 10e-9, 100e-9, 50e-9)
    with pytest.raises(ValueError, match="no fire"):
        measure.fire_packets(t, iin, vout, [], 10e-9, 100e-9, 50e-9)
    with pytest.raises(ValueError, match="must increase"):
        measure.fire_packets(t, iin, vout, [2.3e-6, 1e-6], 10e-9, 100e-9, 50e-9)
    with pytest.raises(ValueError, match="NaN"):
        measure.fire_packets(t, np.where(t > 2e-6, np.nan, iin), vout, fires, 10e-9, 100e-9, 50e-9)


def test_cycle_groups():
    # a lone phase-2 fire opens no cycle; a pair is a cycle of its own
    assert measure.cycle_groups([[2], [1, 2], [1, 2]]) == [[1], [2]]
    assert measure.cycle_groups([[1], [2], [1], [2]]) == [[0, 1], [2, 3]]
    assert measure.cycle_groups([[1], [2, 1], [2]]) == [[0, 1, 2]]
    # a cycle left open at the end is dropped
    assert measure.cycle_groups([[1, 2], [1]]) == [[0]]
    # cycles that open on phase 2 begin and end with Cfly charged
    assert measure.cycle_groups([[2], [1], [2], [1]], opening=2) == [[0, 1], [2, 3]]
    assert measure.cycle_groups([[2], [1], [2], [1]]) == [[1, 2]]
    assert measure.cycle_groups([[1], [2, 1], [2]], opening=2) == [[1]]
    with pytest.raises(ValueError, match="opening"):
        measure.cycle_groups([[1], [2]], opening=0)
    with pytest.raises(ValueError, match="phases"):
        measure.cycle_groups([[1, 3]])
    with pytest.raises(ValueError, match="phases"):
        measure.cycle_groups([[1], []])


def test_cycle_ratios():
    # 27 pC from VIN for 2 x 17 pC into 4.5 nF over each cycle
    cout = 4.5e-9
    rise = 17e-12 / cout
    ratios = measure.cycle_ratios([24e-12, 3e-12, 27e-12], [rise, rise, 2 * rise], cout, [[0, 1], [2]])
    assert ratios == pytest.approx([27 / 34, 27 / 34], rel=1e-9)
    with pytest.raises(ValueError, match="no whole cycle"):
        measure.cycle_ratios([24e-12], [rise], cout, [])
    with pytest.raises(ValueError, match="delivers or draws no charge"):
        measure.cycle_ratios([24e-12, 3e-12], [rise, -2 * rise], cout, [[0, 1]])
    with pytest.raises(ValueError, match="draws no charge"):
        measure.cycle_ratios([-24e-12, 3e-12], [rise, rise], cout, [[0, 1]])
    with pytest.raises(ValueError, match="not positive"):
        measure.cycle_ratios([24e-12, 3e-12], [rise, rise], -cout, [[0, 1]])
    with pytest.raises(ValueError, match="shape"):
        measure.cycle_ratios([24e-12, 3e-12], [rise], cout, [[0]])


def test_held_charge_correction_sign_and_bound():
    # 2 mV more at the end of 2.6 us on 4.5 nF is 3.46 uA into Cout, at 0.8 from VIN
    correction, bound = measure.held_charge_correction(2e-3, 2.6e-6, 4.5e-9, [0.75, 0.85])
    assert correction == pytest.approx(0.8 * 4.5e-9 * 2e-3 / 2.6e-6, rel=1e-9)
    assert bound == pytest.approx(0.1 * 4.5e-9 * 2e-3 / 2.6e-6, rel=1e-9)
    # VOUT lower at the end: the correction adds, the bound stays positive; either order
    correction, bound_down = measure.held_charge_correction(-2e-3, 2.6e-6, 4.5e-9, [0.85, 0.75])
    assert correction == pytest.approx(-0.8 * 4.5e-9 * 2e-3 / 2.6e-6, rel=1e-9)
    assert bound_down == pytest.approx(bound, rel=1e-12)
    with pytest.raises(ValueError, match="two cycle ratios"):
        measure.held_charge_correction(2e-3, 2.6e-6, 4.5e-9, [0.8])
    with pytest.raises(ValueError, match="not positive"):
        measure.held_charge_correction(2e-3, 2.6e-6, 4.5e-9, [0.8, -0.8])
    with pytest.raises(ValueError, match="not positive"):
        measure.held_charge_correction(2e-3, 0.0, 4.5e-9, [0.8, 0.9])


# SEVERAL SOURCES

def test_efficiency_sources_known_ratio():
    t = uneven_time(1e-6, 500)
    vout, iout = np.full_like(t, 1.2), np.full_like(t, 1e-4)
    vin, iin = np.full_like(t, 3.3), np.full_like(t, 100e-6)
    # a square clock: 3.3 V and 20 uA for the high half, nothing in the low half
    high = np.mod(t, 50e-9) < 25e-9
    clock = (np.where(high, 3.3, 0.0), np.where(high, 20e-6, 0.0))
    reference = (np.full_like(t, 1.2), np.full_like(t, 1e-6))
    a, b = t[0], t[-1]
    alone = measure.efficiency_sources_pct(t, vout, iout, [(vin, iin)], a, b)
    assert alone == pytest.approx(measure.efficiency_pct(t, vout, iout, vin, iin, a, b), rel=1e-12)
    assert alone == pytest.approx(100 * 120e-6 / 330e-6, rel=1e-9)
    pins = measure.efficiency_sources_pct(t, vout, iout, [(vin, iin), clock, reference], a, b)
    # the clock's mean power depends on the samples in each half, so take it from the data
    clock_power = measure.mean(t, clock[0] * clock[1], a, b)
    assert clock_power == pytest.approx(33e-6, rel=0.05)
    assert pins == pytest.approx(100 * 120e-6 / (330e-6 + clock_power + 1.2e-6), rel=1e-9)
    with pytest.raises(ValueError, match="source 1 gives back"):
        measure.efficiency_sources_pct(t, vout, iout, [(vin, iin), (clock[0], -clock[1])], a, b)
    with pytest.raises(ValueError, match="no input source"):
        measure.efficiency_sources_pct(t, vout, iout, [], a, b)
    with pytest.raises(ValueError, match="negative"):
        measure.efficiency_sources_pct(t, vout, -iout, [(vin, iin)], a, b)
    with pytest.raises(ValueError, match="shape"):
        measure.efficiency_sources_pct(t, vout, iout, [(vin, iin[:-1])], a, b)
