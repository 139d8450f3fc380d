import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from golds import measure, post  # noqa: E402
from golds.measure import LatchFlipError, RawFileError, read_raw  # noqa: E402
from rawwriter import write_raw  # noqa: E402

VIN = 3.3
PREFIX = "xdut.xcore.xstart."
NODES = [f"v({PREFIX}{name})" for name in ("lf", "lfb", "lset", "lrst")]


def time_axis(t_end=1e-6, count=4000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * t_end / steps.sum()


def logic(t, high, toggles, edge=1e-9):
    """A rail-to-rail node that starts high or low and toggles at the given mid-swing times."""
    level = np.full(t.shape, VIN if high else 0.0)
    for time in toggles:
        ramp = np.clip((t - time) / edge + 0.5, 0, 1)
        sign = -1 if (level[np.searchsorted(t, time) - 1] > VIN / 2) else 1
        level = level + sign * VIN * ramp
    return level


def latch(t, lf=(), lfb=(), lset=(), lrst=(), lf_high=False, lset_high=False, lrst_high=False):
    return [logic(t, lf_high, lf), logic(t, not lf_high, lfb), logic(t, lset_high, lset),
            logic(t, lrst_high, lrst)]


# CHANGES THROUGH THE INPUTS

def test_set_and_clear_through_the_inputs():
    t = time_axis()
    waves = latch(t, lf=[200.5e-9, 600.3e-9], lfb=[200.3e-9, 600.5e-9],
                  lset=[200e-9, 225e-9], lrst=[600e-9, 650e-9])
    changes = measure.latch_changes(t, *waves, VIN)
    assert [kind for _, kind, _ in changes] == ["set", "clear"]
    assert [time for time, _, _ in changes] == pytest.approx([200.5e-9, 600.3e-9], abs=1e-12)
    assert [causes for _, _, causes in changes] == [["set"], ["reset"]]


def test_release_of_reset_with_set_held():
    # both asserted leaves lf and lfb low, and lf rises when lrst falls: no change of state
    t = time_axis()
    waves = latch(t, lf=[310.3e-9, 330.4e-9], lset=[300e-9, 340e-9], lrst=[310e-9, 330e-9],
                  lf_high=True)
    assert measure.latch_changes(t, *waves, VIN) == []


def test_change_in_the_step_of_its_input():
    # a coarse step that holds both the input edge and the flip
    t = np.array([0, 100e-9, 199.9e-9, 201.9e-9, 300e-9])
    waves = latch(t, lf=[201e-9], lfb=[200.9e-9], lset=[200.5e-9])
    changes = measure.latch_changes(t, *waves, VIN)
    assert [(kind, causes) for _, kind, causes in changes] == [("set", ["set"])]


# FLIPS WITH STEADY INPUTS

def test_flip_with_steady_inputs_fails_and_names_the_time():
    t = time_axis()
    waves = latch(t, lf=[400e-9], lfb=[400e-9])
    with pytest.raises(LatchFlipError, match=r"latch flipped at 0\.4000 us"):
        measure.latch_changes(t, *waves, VIN)


def test_one_step_flip_as_recorded():
    # lf from 0 to 2.55 V and lfb from 3.3 to 0.46 V between points 0.81 ns apart
    t = np.array([0, 1e-6, 4.82e-6, 4.83e-6, 4.83081e-6, 4.9e-6, 5e-6])
    lf = np.array([0, 0, 0, 0, 2.55, 3.3, 3.3])
    lfb = np.array([VIN, VIN, VIN, VIN, 0.46, 0, 0])
    with pytest.raises(LatchFlipError, match=r"latch flipped at 4\.830\d us"):
        measure.latch_changes(t, lf, lfb, np.zeros(t.shape), np.zeros(t.shape), VIN)


@pytest.mark.parametrize("order", ["legal first", "flip first"])
def test_flip_is_found_in_either_order(order):
    t = time_axis()
    if order == "legal first":
        waves = latch(t, lf=[200.5e-9, 700e-9], lfb=[200.3e-9, 700.1e-9], lset=[200e-9, 225e-9])
        named = r"0\.7000 us"
    else:
        waves = latch(t, lf=[300e-9, 600.3e-9], lfb=[300.2e-9, 600.5e-9], lrst=[600e-9, 650e-9])
        named = r"0\.3000 us"
    with pytest.raises(LatchFlipError, match=named):
        measure.latch_changes(t, *waves, VIN)


@pytest.mark.parametrize("delay, caught", [(3e-9, False), (8e-9, True)])
def test_window_after_an_input_edge(delay, caught):
    # lrst falls at 610 ns and lf falls delay later
    t = time_axis()
    waves = latch(t, lf=[200.5e-9, 610e-9 + delay], lfb=[200.3e-9, 610.2e-9 + delay],
                  lset=[200e-9, 225e-9], lrst=[600e-9, 610e-9])
    if caught:
        with pytest.raises(LatchFlipError, match=r"0\.6180 us"):
            measure.latch_changes(t, *waves, VIN)
    else:
        assert [kind for _, kind, _ in measure.latch_changes(t, *waves, VIN)] == ["set", "clear"]


def test_lone_output_crossing_fails():
    t = time_axis()
    waves = latch(t, lfb=[500e-9])
    with pytest.raises(LatchFlipError, match=r"0\.5000 us \(qb"):
        measure.latch_changes(t, *waves, VIN)


def test_crossing_before_the_window_fails():
    t = time_axis()
    waves = latch(t, lf=[2e-9], lfb=[2e-9], lset=[1e-9, 20e-9])
    with pytest.raises(LatchFlipError, match="cannot be judged"):
        measure.latch_changes(t, *waves, VIN)


# BAD INPUTS

def test_garbled_arrays_fail():
    t = time_axis()
    waves = latch(t, lf=[200.5e-9], lfb=[200.3e-9], lset=[200e-9, 225e-9])
    spoiled = waves[0].copy()
    spoiled[1000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.latch_changes(t, spoiled, *waves[1:], VIN)
    with pytest.raises(ValueError, match="shape"):
        measure.latch_changes(t, waves[0][:-1], *waves[1:], VIN)
    with pytest.raises(ValueError, match="supply"):
        measure.latch_changes(t, *waves, 0.0)


def write_latch_raw(path, drop=None):
    t = time_axis()
    waves = latch(t, lf=[200.5e-9, 600.3e-9], lfb=[200.3e-9, 600.5e-9],
                  lset=[200e-9, 225e-9], lrst=[600e-9, 650e-9])
    names, columns = ["time"], [t]
    for name, wave in zip(NODES, waves):
        if name != drop:
            names.append(name)
            columns.append(wave)
    return write_raw(path, names, columns)


def test_post_prints_the_count(tmp_path, capsys):
    post.low_force_latch(read_raw(write_latch_raw(tmp_path / "ok.raw")), VIN)
    out = capsys.readouterr().out
    assert re.search(r"^latch_changes = 2$", out, re.MULTILINE)
    assert "low force latch set at 0.2005 us by lset" in out
    assert "low force latch clear at 0.6003 us by lrst" in out


def test_post_fails_on_a_missing_node(tmp_path, capsys):
    raw = read_raw(write_latch_raw(tmp_path / "short.raw", drop=NODES[3]))
    with pytest.raises(RawFileError, match=r"lrst"):
        post.low_force_latch(raw, VIN)
    assert "latch_changes" not in capsys.readouterr().out


@pytest.mark.parametrize("cut", [8, 5000])
def test_truncated_raw_fails(tmp_path, cut):
    path = write_latch_raw(tmp_path / "cut.raw")
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(RawFileError, match="cut.raw"):
        read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = write_latch_raw(tmp_path / "bad.raw")
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 5", b"No. Variables: 5x", 1))
    with pytest.raises(RawFileError, match="bad.raw"):
        read_raw(path)
