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


def run_post(bench, folder, monkeypatch, capsys, params=""):
    """The post on a folder whose run deck is the bench deck with params appended, as signoff
    appends the parameters that a row or --at sets."""
    deck = (Path(post.ROOT) / "benches" / f"{bench}.sp").read_text()
    (folder / "run.sp").write_text(deck + params)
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

def eff_raw(folder, load=1.8e-3, fire_period=150e-9, charge=180e-12, code_until=0.0, end=6.05e-6,
            window_offset=1.1e-6, glitch_at=None):
    # no window end at all with window_offset None
    """A fire every 150 ns, the phases alternating, and a sawtooth VOUT equal at every phase-1
    fire. The controller holds code 3 until code_until and code 4 after it, and its windows end
    every 1.6 us from window_offset."""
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
    wend = np.zeros(t.shape) if window_offset is None else window_ends(t, window_offset)
    if glitch_at is not None:
        wend = np.where(np.abs(t - glitch_at) < 1e-9, 1.2, wend)
    names = ["time", "v(vout)", "i(vvin)", "i(vload)", "v(xdut.xcore.p1)", "v(xdut.xcore.low)",
             "v(xdut.code0)", "v(xdut.code1)", "v(xdut.code2)", "v(xdut.psm)", "v(xdut.wend)",
             "i(vclk)", "i(vrefs)"]
    columns = [t, vout, -iin, np.full(t.shape, load), p1, np.zeros(t.shape),
               *code_levels(t, code, psm), wend, np.full(t.shape, -1e-6), np.full(t.shape, -1e-9)]
    latch_names, latch_waves = quiet_latch(t)
    write_raw(folder / "eff_1m8.raw", names + latch_names, columns + latch_waves)
    return t, vout, iin


def window_ends(t, offset, period=1.6e-6):
    """WEND high for one 25 ns decision every window, rising at offset + k x period."""
    return np.where(np.mod(t - offset, period) < 25e-9, 1.2, 0.0)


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
    assert cycles == pytest.approx(round(cycles), abs=1e-3) and 5 <= round(cycles) <= 8
    # the span holds the window ends at 4.3 and 5.9 us and the decision after the second
    assert result["kept_end1_us"] == pytest.approx(4.3, abs=1e-3)
    assert result["kept_end2_us"] == pytest.approx(5.9, abs=1e-3)
    assert result["cycle_us"] >= 5.95 - 4.3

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
    # code 4 from 5 us keeps one window end before the run ends
    eff_raw(tmp_path, code_until=5e-6)
    with pytest.raises(RuntimeError, match="code 4 holds from 5.00 us through 1 window ends"):
        run_post("eff_1m8", tmp_path, monkeypatch, capsys)


def test_eff_1m8_window_end_that_moves_the_code_does_not_count(tmp_path, monkeypatch, capsys):
    # the code moves 25 ns after the window end at 4.3 us, so the ends at 5.9 and 7.5 us count
    eff_raw(tmp_path, code_until=4.325e-6, end=7.9e-6)
    result = run_post("eff_1m8", tmp_path, monkeypatch, capsys)
    assert result["kept_end1_us"] == pytest.approx(5.9, abs=1e-3)
    assert result["kept_end2_us"] == pytest.approx(7.5, abs=1e-3)
    eff_raw(tmp_path, code_until=4.325e-6, end=7.5e-6)
    with pytest.raises(RuntimeError, match="through 1 window ends"):
        run_post("eff_1m8", tmp_path, monkeypatch, capsys)


def test_eff_1m8_ends_with_a_run_stopped_early(tmp_path, monkeypatch, capsys):
    # the deck stops at its first check after the second window end, before t_stop
    load, fire_period, charge = 1.8e-3, 150e-9, 180e-12
    eff_raw(tmp_path, load, fire_period, charge, end=6.05e-6)
    assert post.deck_params("eff_1m8")["t_stop"] > 6.05e-6
    result = run_post("eff_1m8", tmp_path, monkeypatch, capsys)
    assert result["eff_pct"] == pytest.approx(100 * 1.2 * load * fire_period / (VIN * charge), abs=0.02)
    cycles = result["cycle_us"] / 0.3
    assert cycles == pytest.approx(round(cycles), abs=1e-3)
    # a window end 20 ns before the end of the data has no decision after it, so it does not count
    eff_raw(tmp_path, code_until=4e-6, end=5.92e-6)
    with pytest.raises(RuntimeError, match="code 4 holds from 4.00 us through 1 window ends"):
        run_post("eff_1m8", tmp_path, monkeypatch, capsys)


def test_eff_1m8_drops_a_wend_glitch(tmp_path, monkeypatch, capsys):
    # a 2 ns glitch at 5 us is no window end, so the second kept end is still 5.9 us
    eff_raw(tmp_path, glitch_at=5e-6)
    result = run_post("eff_1m8", tmp_path, monkeypatch, capsys)
    assert result["kept_end1_us"] == pytest.approx(4.3, abs=1e-3)
    assert result["kept_end2_us"] == pytest.approx(5.9, abs=1e-3)


def test_eff_1m8_without_window_ends_fails(tmp_path, monkeypatch, capsys):
    eff_raw(tmp_path, window_offset=None)
    with pytest.raises(RuntimeError, match="through 0 window ends"):
        run_post("eff_1m8", tmp_path, monkeypatch, capsys)


# REGULATION

def regulation_raw(folder, window_offset=1.0e-6, period=1.6e-6, with_wend=True):
    """VOUT a sawtooth from 1.19 to 1.21 V that restarts at every window end, so its mean over
    whole windows is 1.2 V and over the deck's t_meas to t_stop it is not."""
    timing = post.deck_params("regulation")
    t = np.arange(0, timing["t_stop"] + STEP / 2, STEP)
    vout = 1.19 + 0.02 * np.mod(t - window_offset, period) / period
    code, psm = np.full(t.shape, 5), np.zeros(t.shape, dtype=bool)
    names = ["time", "v(vout)", "v(xdut.xcore.low)", "v(xdut.code0)", "v(xdut.code1)",
             "v(xdut.code2)", "v(xdut.psm)"]
    columns = [t, vout, np.zeros(t.shape), *code_levels(t, code, psm)]
    if with_wend:
        names.append("v(xdut.wend)")
        columns.append(window_ends(t, window_offset, period))
    latch_names, latch_waves = quiet_latch(t)
    write_raw(folder / "regulation.raw", names + latch_names, columns + latch_waves)
    return t, vout


def test_regulation_means_over_whole_windows(tmp_path, monkeypatch, capsys):
    t, vout = regulation_raw(tmp_path)
    result = run_post("regulation", tmp_path, monkeypatch, capsys)
    assert result["vout_mean_v"] == pytest.approx(1.2, abs=2e-5)
    assert result["windows"] == 2
    assert (result["mean_from_us"], result["mean_to_us"]) == pytest.approx((4.2, 7.4), abs=1e-3)
    # the plain mean over the deck's span is 0.23 mV off on the same waveform
    timing = post.deck_params("regulation")
    assert abs(measure.mean(t, vout, timing["t_meas"], timing["t_stop"]) - 1.2) > 2e-4


def test_regulation_needs_a_whole_window(tmp_path, monkeypatch, capsys):
    # window ends at 5.0 and 6.6 us only from an offset of 1.8 us: one window, still whole
    regulation_raw(tmp_path, window_offset=1.8e-6)
    assert run_post("regulation", tmp_path, monkeypatch, capsys)["windows"] == 1
    # windows restarted by low decisions: 3 us long, ending at 5 us alone
    regulation_raw(tmp_path, window_offset=5e-6, period=3e-6)
    with pytest.raises(RuntimeError, match="1 window ends"):
        run_post("regulation", tmp_path, monkeypatch, capsys)
    regulation_raw(tmp_path, with_wend=False)
    with pytest.raises(measure.RawFileError, match="wend"):
        run_post("regulation", tmp_path, monkeypatch, capsys)


# PULSE SKIPPING

def psm_raw(folder, clock_sign=-1.0, with_pins=True, spikes=()):
    """A phase-1 fire every 1 us drawing 60 pC, VOUT equal at each, a 0.1 mA load, and a
    clock source that draws 20 uA while high."""
    timing = post.deck_params("psm")
    n = np.arange(round(timing["t_stop"] / STEP) + 1)
    t = n * STEP
    age = np.mod(n, round(1e-6 / STEP)) * STEP
    iin = np.where(age < 10e-9, 60e-12 / 10e-9, 0.0)
    vout = 1.2 + 0.01 * np.clip(age / 10e-9, 0, 1) - 0.01 * np.clip((age - 10e-9) / 0.99e-6, 0, 1)
    p1 = np.where(age < 10e-9, VIN * np.clip(age / 0.5e-9, 0, 1), 0.0)
    for when, current in spikes:
        iin[np.argmin(np.abs(t - when))] += current
    load = np.where(t > timing["t_load"], 1e-4, 0.0)
    code, psm = np.zeros(t.shape, dtype=int), np.ones(t.shape, dtype=bool)
    high = np.mod(n, 100) < 50
    names = ["time", "v(vout)", "i(vvin)", "i(vload)", "v(xdut.xcore.p1)", "v(xdut.xcore.low)",
             "v(xdut.code0)", "v(xdut.code1)", "v(xdut.code2)", "v(xdut.psm)"]
    columns = [t, vout, -iin, load, p1, np.zeros(t.shape), *code_levels(t, code, psm)]
    if with_pins:
        names += ["v(clks)", "i(vclk)", "v(refs)", "i(vrefs)"]
        columns += [np.where(high, VIN, 0.0), clock_sign * np.where(high, 20e-6, 0.0),
                    np.full(t.shape, 1.2), np.full(t.shape, -1e-6)]
    latch_names, latch_waves = quiet_latch(t)
    write_raw(folder / "psm.raw", names + latch_names, columns + latch_waves)


def test_psm_prints_the_pin_power(tmp_path, monkeypatch, capsys):
    psm_raw(tmp_path)
    result = run_post("psm", tmp_path, monkeypatch, capsys)
    vin_power = VIN * 60e-12 / 1e-6
    # VOUT averages 1.205 V over a cycle
    out_power = 1.205 * 1e-4
    assert result["eff_pct"] == pytest.approx(100 * out_power / vin_power, abs=0.01)
    assert result["pin_uw"] == pytest.approx(1e6 * vin_power, rel=1e-3)
    assert result["iclk_ua"] == pytest.approx(10, rel=1e-3)
    assert result["pclk_uw"] == pytest.approx(VIN * 10, rel=1e-3)
    assert result["iref_ua"] == pytest.approx(1, rel=1e-6)
    assert result["pref_uw"] == pytest.approx(1.2, rel=1e-6)
    total = vin_power + VIN * 10e-6 + 1.2e-6
    assert result["eff_pins_pct"] == pytest.approx(100 * out_power / total, abs=0.01)


def test_psm_start_up_peaks_come_from_before_the_load(tmp_path, monkeypatch, capsys):
    timing = post.deck_params("psm")
    # 20 mA between fires before the load starts, 50 mA after it; the fires alone draw 6 mA
    psm_raw(tmp_path, spikes=[(0.5 * timing["t_load"], 20e-3), (timing["t_load"] + 1e-6, 50e-3)])
    result = run_post("psm", tmp_path, monkeypatch, capsys)
    assert result["inrush_peak_ma"] == pytest.approx(20, rel=1e-6)
    assert result["startup_peak_v"] == pytest.approx(1.21, abs=1e-6)


def test_psm_pin_power_fails_on_a_flipped_sign_or_a_missing_pin(tmp_path, monkeypatch, capsys):
    psm_raw(tmp_path, clock_sign=1.0)
    with pytest.raises(ValueError, match="gives back"):
        run_post("psm", tmp_path, monkeypatch, capsys)
    psm_raw(tmp_path, with_pins=False)
    with pytest.raises(measure.RawFileError, match="clks"):
        run_post("psm", tmp_path, monkeypatch, capsys)


# NO LOAD

def noload_raw(folder, charges, rises, drain=8e-6, quiescent=30e-6, end=11.2e-6, path=None,
               fires=None):
    """A burst of both phases at 4.45 us, then fires alternating from phase 1 at 5.6 us, one
    every 1.3 us, with the given VIN charges and VOUT rises (V); the burst repeats the first
    two. The output drains at `drain` from Cout and the input draws `quiescent` besides the
    fires."""
    timing = post.deck_params("noload")
    cout = post.output_capacitance()
    n = np.arange(round(end / STEP) + 1)
    t = n * STEP
    burst = [4.45e-6, 4.5e-6]
    if fires is None:
        fires = [5.6e-6 + k * 1.3e-6 for k in range(len(charges))]
    iin = np.full(t.shape, quiescent)
    vout = 1.2 - drain / cout * (t - 4e-6)
    markers = [np.zeros(t.shape), np.zeros(t.shape)]
    packets = list(zip(charges, rises))
    packets = [packets[0], packets[min(1, len(packets) - 1)]] + packets
    for k, (fire, (charge, rise)) in enumerate(zip(burst + fires, packets)):
        ramp = np.clip((t - fire) / 0.5e-9, 0, 1) - np.clip((t - fire - 25e-9) / 0.5e-9, 0, 1)
        markers[k % 2] = markers[k % 2] + VIN * ramp
        inside = (t >= fire + 1e-9) & (t < fire + 11e-9)
        iin = iin + np.where(inside, charge / 10e-9, 0.0)
        vout = vout + rise * np.clip((t - fire - 1e-9) / 10e-9, 0, 1)
    assert timing["t_quiet"] < fires[0] and timing["t_meas"] < burst[0]
    names = ["time", "v(vout)", "i(vvin)", "i(vload)", "v(xdut.xcore.p1)", "v(xdut.xcore.p2)",
             "v(xdut.xcore.low)", "v(xdut.code0)", "v(xdut.code1)", "v(xdut.code2)", "v(xdut.psm)"]
    code, psm = np.zeros(t.shape, dtype=int), np.ones(t.shape, dtype=bool)
    columns = [t, vout, -iin, np.zeros(t.shape), *markers, np.zeros(t.shape), *code_levels(t, code, psm)]
    latch_names, latch_waves = quiet_latch(t)
    write_raw(path or folder / "noload.raw", names + latch_names, columns + latch_waves)
    return cout


def test_noload_takes_out_the_charge_left_on_cout(tmp_path, monkeypatch, capsys):
    # 24 pC and 3 pC from VIN for 17 pC into Cout each: 2.9 mV more at every phase-1 fire
    cout = noload_raw(tmp_path, [24e-12, 3e-12] * 2, [17e-12 / 4.5e-9] * 4)
    assert cout == pytest.approx(4.5e-9, rel=1e-9)
    result = run_post("noload", tmp_path, monkeypatch, capsys)
    ratio = 27 / 34
    # the current that holds VOUT: the quiescent draw and the drain at the fires' ratio
    assert result["iin_ua"] == pytest.approx(30 + ratio * 8, abs=0.01)
    assert result["iin_measured_ua"] == pytest.approx(30 + 27 / 2.6, abs=0.01)
    assert result["charge_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert result["correction_bound_ua"] == pytest.approx(0, abs=1e-3)
    assert result["cycle_mismatch_mv"] == pytest.approx((34e-12 - 8e-6 * 2.6e-6) / 4.5e-9 * 1e3, abs=0.01)
    assert result["cycle_us"] == pytest.approx(2.6, abs=1e-3)
    assert result["quiet_fires"] == 4
    assert result["quiet_cycles"] == 2
    assert result["cout_nf"] == pytest.approx(4.5, rel=1e-9)


def test_noload_with_fires_in_pairs(tmp_path, monkeypatch, capsys):
    # at no load the stage fires on two decisions in a row, one pair every 2.6 us
    fires = [5.6e-6, 5.625e-6, 8.2e-6, 8.225e-6]
    noload_raw(tmp_path, [24e-12, 3e-12] * 2, [17e-12 / 4.5e-9] * 4, fires=fires)
    result = run_post("noload", tmp_path, monkeypatch, capsys)
    assert result["iin_ua"] == pytest.approx(30 + 27 / 34 * 8, abs=0.01)
    assert result["quiet_cycles"] == 2
    assert result["correction_bound_ua"] == pytest.approx(0, abs=1e-3)


def test_noload_opens_its_cycles_where_a_pair_closes_them(tmp_path, monkeypatch, capsys):
    # phases 1, 2, 1 and a pair 2-1: cycles opened on phase 1 close once, on phase 2 twice
    fires = [5.6e-6, 6.9e-6, 8.2e-6, 9.5e-6, 9.525e-6]
    noload_raw(tmp_path, [24e-12, 3e-12, 24e-12, 3e-12, 24e-12], [17e-12 / 4.5e-9] * 5,
               fires=fires, end=10.8e-6)
    result = run_post("noload", tmp_path, monkeypatch, capsys)
    assert result["quiet_cycles"] == 2
    assert result["charge_ratio"] == pytest.approx(27 / 34, rel=1e-3)
    assert result["correction_bound_ua"] == pytest.approx(0, abs=1e-3)


def test_noload_fails_where_the_ratio_spreads(tmp_path, monkeypatch, capsys):
    # phase-1 fires of 24 and 30 pC: ratios 27/34 and 33/34 against 5 uA into Cout
    noload_raw(tmp_path, [24e-12, 3e-12, 30e-12, 3e-12], [17e-12 / 4.5e-9] * 4)
    with pytest.raises(RuntimeError, match="more than 0.3 uA"):
        run_post("noload", tmp_path, monkeypatch, capsys)
    # the same spread in the other order
    noload_raw(tmp_path, [30e-12, 3e-12, 24e-12, 3e-12], [17e-12 / 4.5e-9] * 4)
    with pytest.raises(RuntimeError, match="more than 0.3 uA"):
        run_post("noload", tmp_path, monkeypatch, capsys)


def test_noload_spread_passes_where_little_charge_is_left(tmp_path, monkeypatch, capsys):
    # the drain matches the fires within 0.2 mV a cycle, so the same spread costs little
    rise = 17e-12 / 4.5e-9
    drain = (34e-12 - 0.2e-3 * 4.5e-9) / 2.6e-6
    noload_raw(tmp_path, [24e-12, 3e-12, 30e-12, 3e-12], [rise] * 4, drain=drain)
    result = run_post("noload", tmp_path, monkeypatch, capsys)
    assert result["correction_bound_ua"] < 0.3
    assert result["charge_ratio_min"] == pytest.approx(27 / 34, rel=1e-3)
    assert result["charge_ratio_max"] == pytest.approx(33 / 34, rel=1e-3)
    assert result["correction_ua"] == pytest.approx(
        result["charge_ratio"] * 4.5e-9 * result["cycle_mismatch_mv"] * 1e-3 / 2.6e-6 * 1e6, rel=1e-3)


def test_noload_needs_two_quiet_cycles(tmp_path, monkeypatch, capsys):
    # one quiet fire gives no ratio
    noload_raw(tmp_path, [24e-12], [17e-12 / 4.5e-9], end=6e-6)
    with pytest.raises(ValueError):
        run_post("noload", tmp_path, monkeypatch, capsys)
    # two give a single ratio, and no bound
    noload_raw(tmp_path, [24e-12, 3e-12], [17e-12 / 4.5e-9] * 2, end=7.3e-6)
    with pytest.raises(ValueError, match="two cycle ratios"):
        run_post("noload", tmp_path, monkeypatch, capsys)


def test_noload_fails_on_a_truncated_file(tmp_path, monkeypatch, capsys):
    noload_raw(tmp_path, [24e-12, 3e-12] * 2, [17e-12 / 4.5e-9] * 4)
    path = tmp_path / "noload.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(measure.RawFileError):
        run_post("noload", tmp_path, monkeypatch, capsys)


# LOAD STEP

def step_raw(folder, code_before, psm_from=np.inf, flip_at=None, t_step=None, t_stop=None):
    """VOUT dips 80 mV after the step (the deck's unless given) and is back inside 3% 0.5 us
    later."""
    timing = post.deck_params("step")
    t_step = timing["t_step"] if t_step is None else t_step
    t_stop = timing["t_stop"] if t_stop is None else t_stop
    t = np.arange(0, t_stop + STEP / 2, STEP)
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


def test_step_takes_the_timing_that_the_run_sets(tmp_path, monkeypatch, capsys):
    # a step at 8 us, set by --at: at the deck's 5.5 us the controller is still at code 2
    step_raw(tmp_path, 0, psm_from=2e-6, t_step=8e-6, t_stop=11.95e-6)
    result = run_post("step", tmp_path, monkeypatch, capsys, "\n.param t_step=8u\n.param t_stop=11.95u\n")
    assert result["recover_us"] == pytest.approx(0.3875, abs=1e-3)
    assert result["code_before"] == 0


def test_step_fails_without_its_run_deck(tmp_path, monkeypatch, capsys):
    step_raw(tmp_path, 0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VIN))
    with pytest.raises(FileNotFoundError):
        post.main(["post", "step"])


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


# START-UP ON A VIN RAMP

def vin_ramp_raw(folder, settle_after, end=16e-6):
    """VIN ramps to full at t_ramp and VOUT reaches 1.2 V settle_after later, with inrush on the
    way; settle_after None leaves VOUT at 0 V."""
    t_ramp = post.deck_params("vin_ramp")["t_ramp"]
    t = np.arange(0.0, end + STEP / 2, 20 * STEP)
    vin = np.clip(t / t_ramp, 0, 1) * VIN
    if settle_after is None:
        vout = np.zeros(t.shape)
    else:
        vout = 1.2 * np.clip((t - (t_ramp - 1e-6)) / (settle_after + 1e-6), 0, 1)
    iin = -np.where((t > t_ramp - 1e-6) & (t < t_ramp), 30e-3, 0.5e-3)
    names, latch = quiet_latch(t)
    write_raw(folder / "vin_ramp.raw", ["time", "v(vout)", "v(vin)", "i(vvin)"] + names,
              [t, vout, vin, iin] + latch)


def test_vin_ramp_times_from_vin_at_full(tmp_path, monkeypatch, capsys):
    vin_ramp_raw(tmp_path, 2e-6)
    result = run_post("vin_ramp", tmp_path, monkeypatch, capsys)
    # VOUT crosses 0.97 x 1.2 V at 97% of its 3 us rise, 1 us of which is before t_ramp
    assert result["wake_us"] == pytest.approx(0.97 * 3 - 1, abs=2e-3)
    assert result["inrush_peak_ma"] == pytest.approx(30, abs=1e-6)
    assert result["startup_peak_v"] == pytest.approx(1.2, abs=1e-9)


def test_vin_ramp_without_start_fails(tmp_path, monkeypatch, capsys):
    vin_ramp_raw(tmp_path, None)
    with pytest.raises(measure.NotSettledError):
        run_post("vin_ramp", tmp_path, monkeypatch, capsys)
