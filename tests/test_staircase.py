import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from golds import post, staircase  # noqa: E402
from rawwriter import write_raw  # noqa: E402
from golds.measure import read_raw  # noqa: E402

DECK = """title
ILOAD vl 0 pwl(0 0 {t_load} 0 {t_load+10n} 3m
+ 4u 3m 4.01u 0.5m)
"""


# LOAD WAVEFORM

def test_pwl_points_follow_params_and_suffixes():
    points = staircase.load_points(DECK, {"t_load": 0.6e-6})
    flat = [value for point in points for value in point]
    assert flat == pytest.approx([0, 0, 0.6e-6, 0, 0.61e-6, 3e-3, 4e-6, 3e-3, 4.01e-6, 0.5e-3])


def test_plateaus_keep_flat_stretches_in_order():
    points = staircase.load_points(DECK, {"t_load": 0.6e-6})
    flats = staircase.plateaus(points, 8e-6)
    assert [f[2] for f in flats] == pytest.approx([0, 3e-3, 0.5e-3])
    assert flats[-1][:2] == pytest.approx((4.01e-6, 8e-6))


@pytest.mark.parametrize("text", [DECK.replace("3m\n", "3q\n"), DECK.replace("ILOAD", "IOTHER"),
                                  DECK.replace("4.01u 0.5m", "4.01u")])
def test_garbled_load_fails(text):
    with pytest.raises((ValueError, KeyError)):
        staircase.plateaus(staircase.load_points(text, {"t_load": 0.6e-6}), 8e-6)


# FIGURES OF ONE LOAD

def step_raw(path, vin=3.3, load=1e-3, input_share=0.6):
    """Phases alternate every 100 ns; VIN delivers load x VOUT / (eff x VIN) with eff 0.6 / 0.5."""
    t = np.arange(0, 4e-6 + 1e-12, 1e-9)
    p1 = np.where((t % 200e-9) < 25e-9, 3.3, 0.0)
    p2 = np.where(((t - 100e-9) % 200e-9) < 25e-9, 3.3, 0.0)
    vout = 1.2 + 0.01 * np.sin(2 * np.pi * t / 200e-9)
    iin = load * 1.2 / (input_share * vin) * np.ones_like(t)
    names = ["time", "v(vout)", "i(vvin)", "i(vload)", "v(xcore.p1)", "v(xcore.p2)",
             "v(psm)", "v(code0)", "v(code1)", "v(code2)"]
    code = np.where(t < 1e-6, 3, 2)
    bits = [np.where((code >> k) & 1, 1.2, 0.0) for k in range(3)]
    write_raw(path, names, [t, vout, -iin, np.full_like(t, load), p1, p2, np.zeros_like(t)] + bits)
    return read_raw(path)


def test_efficiency_and_settling_on_a_known_waveform(tmp_path):
    raw = step_raw(tmp_path / "a.raw")
    code = post.converter_code(raw, "")
    figures = staircase.load_figures(raw, 3.3, "", 0.2e-6, 4e-6, code)
    assert figures["eff_pct"] == pytest.approx(60.0, rel=0.02)
    assert figures["code"] == 2
    assert figures["from_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["settled"]


def test_a_late_code_change_is_flagged_not_settled(tmp_path):
    raw = step_raw(tmp_path / "a.raw")
    code = post.converter_code(raw, "")
    figures = staircase.load_figures(raw, 3.3, "", 0.2e-6, 1.5e-6, code)
    assert not figures["settled"]
