import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "golds_model.sv", ROOT / "model" / "golds_sweep.sv",
           ROOT / "rtl" / "golds_cgate.sv", ROOT / "rtl" / "golds_ctrl.sv"]
PLANT = ROOT / "tests" / "cases" / "golds_plant_tt.args"
LOADS = [50, 100, 250, 300, 500, 750, 1000, 1500, 1800, 2000, 2500, 3000]
LINE = re.compile(r"^model load_ua=(\d+) mode=(segmented|allon) eff_pct=(\S+) vout_v=(\S+) "
                  r"code=(\d) fires=(\d+) decisions=(\d+)$")


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path_factory.mktemp("model") / "golds_sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return image


def plant(**changes):
    args = {}
    for line in PLANT.read_text().splitlines():
        if line.startswith("+"):
            name, value = line[1:].split("=", 1)
            args[name] = value
    for name, value in changes.items():
        if value is None:
            del args[name]
        else:
            args[name] = value
    return [f"+{name}={value}" for name, value in args.items()]


def run(image, args):
    return subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True, timeout=120)


def parse(stdout):
    lines = stdout.splitlines()
    assert lines[-1] == "model done", stdout
    rows = [LINE.match(line) for line in lines[:-1]]
    assert all(rows), stdout
    return [(int(m[1]), m[2], float(m[3]), float(m[4]), int(m[5]), int(m[6]), int(m[7])) for m in rows]


def test_sweep_lines(sweep):
    result = run(sweep, plant())
    assert result.returncode == 0, result.stdout + result.stderr
    rows = parse(result.stdout)
    assert [(row[0], row[1]) for row in rows] == [(load, mode) for load in LOADS
                                                  for mode in ("segmented", "allon")]
    for load, mode, eff, vout, code, fires, decisions in rows:
        assert math.isfinite(eff) and 0.0 < eff < 100.0
        assert 1.15 < vout < 1.25
        assert decisions == 4096 and 0 < fires < decisions
        if mode == "allon":
            assert code == 5
    codes = {row[0]: row[4] for row in rows if row[1] == "segmented"}
    assert codes[100] == 0 and codes[750] == 2 and codes[1800] == 4 and codes[3000] == 5


def test_lossless_plant_reaches_ideal_ratio(sweep):
    # With every loss but the switch impedance at zero, efficiency is 2 VOUT / VIN. The window is
    # not aligned to fires, so Cout may hold up to one packet more or less at its end.
    lossless = {"c_bp": "0", "i_q_vin": "0", "i_ctrl": "0"}
    lossless.update({f"q_gate{n}": "0" for n in range(1, 7)})
    rows = parse(run(sweep, plant(**lossless)).stdout)
    for load, mode, eff, vout, code, fires, decisions in rows:
        ideal = 100.0 * 2.0 * vout / 3.3
        assert eff == pytest.approx(ideal, rel=1.2 / fires + 1e-3), (load, mode)


def test_quiescent_current_term(sweep):
    # 28 uA against an ideal 25 uA of input current at 50 uA in PSM
    rows = parse(run(sweep, plant(c_bp="0", i_ctrl="0", **{f"q_gate{n}": "0" for n in range(1, 7)})).stdout)
    load, mode, eff, vout, code, fires, decisions = next(row for row in rows if row[:2] == (50, "segmented"))
    ideal = 100.0 * vout * 50e-6 / (3.3 * (25e-6 + 28e-6))
    assert eff == pytest.approx(ideal, rel=1.2 / fires + 1e-3)


@pytest.mark.parametrize("changes, message", [
    ({"cout": None}, "+cout= is required"),
    ({"r_fsl3": "-88"}, "+r_fsl3=-88 must be above zero"),
    ({"vin": "0"}, "+vin=0 must be above zero"),
    ({"i_q_vin": "-1e-6"}, "+i_q_vin=-1e-06 must not be negative"),
    ({"r_ssl": "abc"}, "+r_ssl=abc is not a number"),
    ({"vref": "1.7"}, "must sit below VIN/2"),
])
def test_bad_parameter_stops(sweep, changes, message):
    result = run(sweep, plant(**changes))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "model done" not in result.stdout
