import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "rtl" / "golds_ctrl_netlist.sp"
SOURCES = [ROOT / "rtl" / "golds_cgate.sv", ROOT / "rtl" / "golds_ctrl.sv",
           ROOT / "tests" / "rtl" / "golds_ctrl_netlist_tb.sv"]
NAMES = ["code_reset", "code_w1", "code_w2", "code_run", "code_q1", "code_w4", "code_low",
         "code_q2"]


def expected_codes():
    found = dict(re.findall(r"^let expected\[(\d)\] = (\d+)$", DECK.read_text(), re.MULTILINE))
    assert sorted(found) == [str(index) for index in range(len(NAMES))], found
    return {NAMES[int(index)]: int(value) for index, value in found.items()}


def test_deck_expects_the_rtl_codes(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / "netlist_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               timeout=120)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr

    printed = dict(re.findall(r"^(\w+) = (\d+)$", simulated.stdout, re.MULTILINE))
    assert set(printed) == set(NAMES) | {"psm_w2"}, simulated.stdout
    assert {name: int(printed[name]) for name in NAMES} == expected_codes()
    assert printed["psm_w2"] == "1"


def test_deck_reads_at_the_testbench_instants():
    # The testbench prints each code at the instant where the deck measures it, 15 ns after the
    # closing edge, so the two read the same decision.
    bench = (ROOT / "tests" / "rtl" / "golds_ctrl_netlist_tb.sv").read_text()
    block = bench.split("CODES AT THE DECK'S SAMPLE TIMES", 1)[1]
    now_ps, printed = 0, {}
    for delay, name in re.findall(r"^\s*(?:#(\d+)\s+)?\$display\(\"(\w+) = ", block, re.MULTILINE):
        now_ps += int(delay or 0)
        printed[name] = now_ps / 1000
    measured = {name: float(at) for name, at in
                re.findall(r"^meas tran (\w+) find \S+ at=([\d.]+)n$", DECK.read_text(), re.MULTILINE)}
    assert set(printed) == set(NAMES) | {"psm_w2"}, printed
    assert measured == printed
