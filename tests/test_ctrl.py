import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "golds_cgate.sv", ROOT / "rtl" / "golds_ctrl.sv", ROOT / "tests" / "rtl" / "golds_ctrl_tb.sv"]


def run_testbench(build: Path) -> str:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    image = build / "golds_ctrl_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    simulated = subprocess.run(
        ["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300,
    )
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    return simulated.stdout


def test_ctrl_rtl(tmp_path):
    log = run_testbench(tmp_path)

    closing = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    assert len(closing) == 1, log
    passed, failed = map(int, closing[0])

    unknowns = re.findall(r"^reset_unknowns = (\d+)$", log, re.MULTILINE)
    assert len(unknowns) == 1, log

    assert "FAIL" not in log, log
    assert failed == 0, log
    assert passed > 0, log
    assert int(unknowns[0]) == 0, log
