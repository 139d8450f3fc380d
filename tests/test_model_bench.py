import numpy as np
import pytest

from golds import model_bench as mb

VIN = 3.3
R_LOOP = np.array([401.0, 263.0, 180.4, 129.4, 92.7, 41.9])
VOUTS = np.full(6, 1.2)


def charges(r_ssl, duty):
    return mb.fire_charge(VIN, VOUTS, r_ssl ** 2, R_LOOP / duty)


# FIT

def test_fit_recovers_known_stage():
    r_ssl, duty, spread = mb.fit_stage(VIN, VOUTS, charges(25.0, 0.72), R_LOOP)
    assert r_ssl == pytest.approx(25.0, rel=1e-6)
    assert duty == pytest.approx(0.72, rel=1e-6)
    assert spread < 1e-6


def test_fit_per_cycle_charge_fails():
    # charge of a whole cycle read as one fire: twice the charge needs a conduction above 1
    with pytest.raises(mb.BenchError):
        mb.fit_stage(VIN, VOUTS, 2 * charges(25.0, 0.72), R_LOOP)


def test_fit_negative_charge_fails():
    with pytest.raises(mb.BenchError, match="not positive"):
        mb.fit_stage(VIN, VOUTS, -charges(25.0, 0.72), R_LOOP)


def test_fit_without_slow_switching_term_fails():
    # charges above the fast-switching limit at full conduction leave no room for R_SSL
    q = mb.fire_charge(VIN, VOUTS, 0.0, R_LOOP) * np.linspace(1.3, 1.0, 6)
    with pytest.raises(mb.BenchError):
        mb.fit_stage(VIN, VOUTS, q, R_LOOP)


def test_loop_sign_error_fails():
    with pytest.raises(mb.BenchError, match="not positive"):
        mb.r_loops(42.6, -41.1)


def test_loops_average():
    assert mb.r_loops(42.0, 40.0) == 41.0


def block_figures():
    q = charges(25.0, 0.72) - 5e-12 * 1.2 / 2
    blocks = {
        "mim": {"cfly_f": 500e-12, "cout_f": 4.5e-9},
        "bottom_plate": {"c_bp_f": 5e-12},
        "stage_res": {f"loop{k}_ohm_code{c}": R_LOOP[c] for c in range(6) for k in (1, 2)},
        "stage_fire": {},
        "drivers": {f"qgate_fire_code{c}": (c + 1) * 0.7e-12 for c in range(6)},
        "quiescent": {"i_q_vin_a": 20e-6},
        "ctrl": {"i_ctrl_a": 5e-6},
    }
    for c in range(6):
        blocks["stage_fire"][f"qout_fire_code{c}"] = q[c]
        blocks["stage_fire"][f"vout_code{c}"] = 1.2
        blocks["stage_fire"][f"qin_fire_code{c}"] = charges(25.0, 0.72)[c] / 2 + (c + 1) * 0.9e-12
        blocks["stage_fire"][f"qphase_fire_code{c}"] = 0.3e-12
    return blocks


def test_parameters_from_blocks():
    p = mb.fit(VIN, block_figures())
    assert p["r_ssl"] == pytest.approx(25.0, rel=1e-6)
    assert p["r_fsl6"] == pytest.approx(41.9 / 0.72, rel=1e-6)
    args = mb.plusargs(p)
    assert len(args) == 20
    assert p["q_gate6"] == pytest.approx(5.7e-12, rel=1e-6)
    assert p["q_drive6"] == pytest.approx(4.2e-12, rel=1e-6)


def test_excess_input_charge_below_zero_fails():
    blocks = block_figures()
    blocks["stage_fire"]["qin_fire_code2"] = 0.4 * blocks["stage_fire"]["qout_fire_code2"]
    with pytest.raises(mb.BenchError, match="q_gate3"):
        mb.fit(VIN, blocks)


def test_negative_bottom_plate_fails():
    blocks = block_figures()
    blocks["bottom_plate"]["c_bp_f"] = -5e-12
    with pytest.raises(mb.BenchError, match="c_bp"):
        mb.fit(VIN, blocks)


# PARSING

def test_figures_parsed():
    text = "Circuit: x\nqgate_fire_code0 = 6.5e-13\nother = 3\n"
    assert mb.parse_figures(text, ["qgate_fire_code0"], "deck") == {"qgate_fire_code0": 6.5e-13}


@pytest.mark.parametrize("text", [
    "c_bp_f = 5e-12\nError: measure  qrise  integ(TRIG) : bad syntax\n",
    "c_bp_f = nan\n",
    "c_bp_f = 5e-12x\n",
    "",
    "doAnalyses: TRAN:  Timestep too small\nc_bp_f = 5e-12\n",
])
def test_bad_logs_fail(text):
    with pytest.raises(mb.BenchError):
        mb.parse_figures(text, ["c_bp_f"], "deck")


def sweep_text(skip=None, done=True):
    lines = []
    for load in mb.LOADS_UA:
        for mode in mb.MODES:
            if (load, mode) != skip:
                lines.append(f"model load_ua={load} mode={mode} eff_pct=61.23 vout_v=1.1987 "
                             f"code=2 fires=1234 decisions=4096")
    if done:
        lines.append("model done")
    return "\n".join(lines) + "\n"


def test_sweep_parsed():
    rows = mb.parse_sweep(sweep_text())
    assert rows[(750, "segmented")] == {"eff_pct": 61.23, "vout_v": 1.1987, "code": 2}
    assert len(rows) == 24


@pytest.mark.parametrize("text", [
    sweep_text(done=False),
    sweep_text(skip=(300, "allon")),
    sweep_text().replace("eff_pct=61.23", "eff_pct=nan", 1),
    sweep_text().replace("mode=allon", "mode=allon extra", 1),
])
def test_bad_sweep_fails(text):
    with pytest.raises(mb.BenchError):
        mb.parse_sweep(text)


def test_load_names():
    assert [mb.load_name(x) for x in (50, 750, 1000, 1500)] == ["0m05", "0m75", "1m", "1m5"]


def test_core_values():
    text = ("XCFLY ct cb sky130_fd_pr__cap_mim_m3_1 w=500 l=400\n"
            "XCOUT VOUT GND sky130_fd_pr__cap_mim_m3_1 w=1500 l=1500\nCBP cb GND 5p\n")
    assert mb.core_values(text) == {"cfly_w": 500, "cfly_l": 400, "cout_w": 1500,
                                    "cout_l": 1500, "cbp": 5e-12}
    with pytest.raises(mb.BenchError):
        mb.core_values(text.replace("CBP", "CX"))


@pytest.mark.parametrize("argv", [["--fitt"], ["--fit", "--fit"], ["fit"]])
def test_unknown_arguments_fail(argv):
    with pytest.raises(mb.BenchError):
        mb.main(argv)


def test_fit_mode_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(mb.BenchError):
        mb.main(["--fit"])
