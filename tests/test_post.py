import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from golds import measure, post  # noqa: E402
from rawwriter import write_raw  # noqa: E402

VIN = 3.3
STEP = 0.5e-9


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VIN))
    assert post.main(["post", bench]) == 0
    return figures(capsys.readouterr().out)


def quiet_latch(t, flip_at=None):
    """Names and waveforms of the held low force latch, cleared, with lset and lrst low."""
    names = [f"v(xdut.xcore.xstart.{node})" for node in ("lf", "lfb", "lset", "lrst")]
    lf = np.zeros(t.shape) if flip_at is None else np.where(t < flip_at, 0.0, VIN)
    return names, [lf, VIN - lf, np.zeros(t.shape), np.zeros(t.shape)]


def code_levels(t, code, psm):
    """Controller outputs on VOUT for a code waveform (0 to 5) and a PSM flag."""
    bits = [np.where((code >> k) & 1, 1.2, 0.0) for k in range(3)]
    return bits + [np.where(psm, 1.2, 0.0)]


# EFFICIENCY AT 1.8 MA

def eff_raw(folder, load=1.8e-3, fire_period=150e-9, charge=180e-12, code_until=0.0, end=6e-6):
    """A fire every 150 ns, the phases alternating, and a sawtooth VOUT equal at every phase-1
    fire. The controller holds code 3 until code_until and code 4 after it."""
    # sample counts, so that every fire starts exactly on a sample
    n = np.arange(round(end / STEP) + 1)
    t = n * STEP
    first, spacing = round(20e-9 / STEP), round(fire_period / STEP)
    started = n >= first
    age = np.mod(n - first, spacing) * STEP
    index = (n - first) // spacing

    pulse = started & (age < 10e-9)
    iin = np.where(pulse, charge / 10e-9, 0.0)
    rising = np.clip(age / 10e-9, 0, 1)
    falling = np.clip((age - 10e-9) / (fire_period - 10e-9), 0, 1)
    vout = np.where(started, 1.19 + 0.02 * rising - 0.02 * falling, 1.19)
    p1 = np.where(started & (index % 2 == 0) & (age < 10e-9), VIN * np.clip(age / 0.5e-9, 0, 1), 0.0)
    code, psm = np.where(t < code_until, 3, 4), np.zeros(t.shape, dtype=bool)
    names = ["time", "v(vout)", "i(vvin)", "i(vload)", "v(xdut.xcore.p1)", "v(xdut.xcore.low)",
             "v(xdut.code0)", "v(xdut.code1)", "v(xdut.code2)", "v(xdut.psm)", "i(vclk)", "i(vrefs)"]
    columns = [t, vout, -iin, np.full(t.shape, load), p1, np.zeros(t.shape),
               *code_levels(t, code, psm), np.full(t.shape, -1e-6), np.full(t.shape, -1e-9)]
    latch_names, latch_waves = quiet_latch(t)
    write_raw(folder / "eff_1m8.raw", names + latch_names, columns + latch_waves)
    return t, vout, iin


def test_eff_1m8_takes_the_equal_vout_span(tmp_path, monkeypatch, capsys):
    load, fire_period, charge = 1.8e-3, 150e-9, 180e-12
    t, vout, iin = eff_raw(tmp_path, load, fire_period, charge)
    expected = 100 * 1.2 * load * fire_period / (VIN * charge)
    result = run_post("eff_1m8", tmp_path, monkeypatch, capsys)
    assert result["eff_pct"] == pytest.approx(expected, abs=0.02)
    assert result["cycle_mismatch_mv"] == pytest.approx(0, abs=0.01)
    assert result["code_end"] == 4
    # whole phase-1 cycles of 0.3 us; rounding in VOUT decides between equal spans
    cycles = result["cycle_us"] / 0.3
    assert cycles == pytest.approx(round(cycles), abs=1e-3) and 5 <= round(cycles) <= 7

    # The run's 2.5 us of whole clock periods hold 16 fires for 16.7 fires' worth of load, so
    # that span reads about 4% high on the same waveforms.
    a, b = measure.whole_periods(3.5e-6, 6e-6, 50e-9, 0.0)
    periods = measure.efficiency_pct(t, vout, np.full(t.shape, load), np.full(t.shape, VIN), iin, a, b)
    assert abs(periods - expected) > 1


def test_eff_1m8_waits_for_the_last_code(tmp_path, monkeypatch, capsys):
    eff_raw(tmp_path, code_until=4.2e-6)
    result = run_post("eff_1m8", tmp_path, monkeypatch, capsys)
    assert result["settled_from_us"] == pytest.approx(4.2, abs=1e-3)
    assert result["cycle_us"] <= 1.8 + 1e-6
    # code 4 from 5 us leaves less than 1.2 us to measure
    eff_raw(tmp_path, code_until=5e-6)
    with pytest.raises(RuntimeError, match="code 4 holds only from 5.00 us"):
        run_post("eff_1m8", tmp_path, monkeypatch, capsys)


def test_eff_1m8_ends_with_a_run_stopped_early(tmp_path, monkeypatch, capsys):
    # the deck stops at its first check once the code has held, before t_stop
    load, fire_period, charge = 1.8e-3, 150e-9, 180e-12
    eff_raw(tmp_path, load, fire_period, charge, end=4.8e-6)
    result = run_post("eff_1m8", tmp_path, monkeypatch, capsys)
    assert result["eff_pct"] == pytest.approx(100 * 1.2 * load * fire_period / (VIN * charge), abs=0.02)
    cycles = result["cycle_us"] / 0.3
    assert cycles == pytest.approx(round(cycles), abs=1e-3) and result["cycle_us"] <= 1.3
    # code 4 from 4 us has held only 0.8 us at 4.8 us
    eff_raw(tmp_path, code_until=4e-6, end=4.8e-6)
    with pytest.raises(RuntimeError, match="code 4 holds only from 4.00 us"):
        run_post("eff_1m8", tmp_path, monkeypatch, capsys)


# LOAD STEP

def step_raw(folder, code_before, psm_from=np.inf, flip_at=None):
    """VOUT dips 80 mV after the deck's step and is back inside 3% 0.5 us later."""
    timing = post.deck_params("step")
    t_step = timing["t_step"]
    t = np.arange(0, timing["t_stop"] + STEP / 2, STEP)
    after = np.clip((t - t_step) / 0.25e-6, 0, None)
    vout = 1.2 - 0.08 * np.where(after < 1, after, np.clip(2 - after, 0, 1))
    code = np.where(t < t_step + 50e-9, code_before, 5)
    code = np.where(t < t_step - psm_from, 2, code)
    code = np.where(t > t_step + 1e-6, 3, code)
    psm = code == 0
    wend = np.where(np.mod(t, 1.6e-6) < 25e-9, 1.2, 0.0)
    # the bottom plate dips to -0.8 V in the start-up and to -0.25 V after the step
    cb = np.where(np.abs(t - 0.5e-6) < 5e-9, -0.8, 0.6)
    cb = np.where(np.abs(t - t_step - 0.2e-6) < 5e-9, -0.25, cb)
    names = ["time", "v(vout)", "v(xdut.xcore.low)", "v(xdut.code0)", "v(xdut.code1)",
             "v(xdut.code2)", "v(xdut.psm)", "v(xdut.wend)", "v(xdut.xcore.cb)"]
    columns = [t, vout, np.zeros(t.shape), *code_levels(t, np.where(psm, 1, code), psm), wend, cb]
    latch_names, latch_waves = quiet_latch(t, flip_at)
    write_raw(folder / "step.raw", names + latch_names, columns + latch_waves)


def test_step_from_psm(tmp_path, monkeypatch, capsys):
    step_raw(tmp_path, 0)
    result = run_post("step", tmp_path, monkeypatch, capsys)
    assert result["undershoot_mv"] == pytest.approx(80, abs=0.01)
    # back above 1.164 V when the dip has 36 of its 80 mV left, 0.25 us x (2 - 0.45) after the step
    assert result["recover_us"] == pytest.approx(0.3875, abs=1e-3)
    assert result["code_settle_us"] == pytest.approx(1.0, abs=1e-3)
    assert result["code_before"] == 0
    assert result["cb_min_v"] == pytest.approx(-0.8)
    assert result["cb_min_settled_v"] == pytest.approx(-0.25)
    assert result["latch_changes"] == 0


def test_step_fails_on_a_latch_flip(tmp_path, monkeypatch, capsys):
    # the flip lies between the points at 4.8295 and 4.83 us
    step_raw(tmp_path, 0, flip_at=4.83e-6)
    with pytest.raises(measure.LatchFlipError, match=r"latch flipped at 4\.8298 us"):
        run_post("step", tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("code_before", [1, 2])
def test_step_must_start_in_psm(tmp_path, monkeypatch, capsys, code_before):
    step_raw(tmp_path, code_before)
    with pytest.raises(RuntimeError, match=f"code {code_before}, not in PSM"):
        run_post("step", tmp_path, monkeypatch, capsys)


def test_step_needs_psm_over_the_reference_span(tmp_path, monkeypatch, capsys):
    # PSM from 0.6 us before the step: the 1 us before it is partly at code 2
    step_raw(tmp_path, 0, psm_from=0.6e-6)
    with pytest.raises(RuntimeError, match="PSM does not hold"):
        run_post("step", tmp_path, monkeypatch, capsys)


# BIAS START-UP

def bias_raw(folder, delays, second_ramp_unit=1e-6):
    """The unit current steps to 1 uA at each of the deck's four starts plus its delay, the
    second ramp settling at second_ramp_unit."""
    timing = post.deck_params("bias")
    t = np.arange(0, timing["t_stop"] + STEP / 2, STEP)
    starts = [timing[name] for name in ("t_en", "t_on", "t_top1", "t_top2")]
    ends = [timing[name] for name in ("t_off", "t_down", "t_down1", "t_stop")]
    units = [1e-6, 1e-6, 1e-6, second_ramp_unit]
    isense = np.zeros(t.shape)
    for start, end, delay, unit in zip(starts, ends, delays, units):
        isense = np.where((t >= start + delay) & (t <= end), unit, isense)
    rdy = np.where((t >= timing["t_en"] + 0.4e-6) & (t < timing["t_off"]), VIN, 0.0)
    names = ["time", "i(vsense)", "v(rdy)"]
    write_raw(folder / "bias.raw", names, [t, isense, rdy])


def test_bias_takes_the_worst_start(tmp_path, monkeypatch, capsys):
    bias_raw(tmp_path, [0.2e-6, 0.1e-6, 0.05e-6, 0.35e-6])
    result = run_post("bias", tmp_path, monkeypatch, capsys)
    assert result["first_start_us"] == pytest.approx(0.2, abs=1e-3)
    assert result["restart_us"] == pytest.approx(0.1, abs=1e-3)
    assert result["ramp_us"] == pytest.approx(0.05, abs=1e-3)
    assert result["second_ramp_us"] == pytest.approx(0.35, abs=1e-3)
    assert result["start_us"] == pytest.approx(0.35, abs=1e-3)
    assert result["unit_ua"] == pytest.approx(1.0, abs=1e-6)
    assert result["ready_us"] == pytest.approx(0.4, abs=1e-3)


def test_bias_ramp_that_leaves_only_leakage_fails(tmp_path, monkeypatch, capsys):
    # a core that stays off after the second ramp settles too, at its leakage
    bias_raw(tmp_path, [0.2e-6, 0.1e-6, 0.05e-6, 0.0], second_ramp_unit=1e-12)
    with pytest.raises(RuntimeError, match="against"):
        run_post("bias", tmp_path, monkeypatch, capsys)
