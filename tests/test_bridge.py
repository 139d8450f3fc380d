import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
EDGES = 32


def bench_bridge():
    """The input bridge model of the RTL controller, as the benches use it."""
    text = (ROOT / "benches" / "golds_ctrl_rtl.sp").read_text()
    found = re.findall(r"^\.model golds_ctrl_in adc_bridge .*$", text, re.MULTILINE)
    assert len(found) == 1, "benches/golds_ctrl_rtl.sp must hold one golds_ctrl_in model"
    return found[0]


def count_edges(folder: Path, bridge: str) -> int:
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    image = folder / "edge_counter.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / "edge_counter.sv")],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    deck = (CASES / "edge_counter.sp").read_text()
    deck = deck.replace("@BRIDGE@", bridge).replace("@IMAGE@", str(image))
    (folder / "edge_counter.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "edge_counter.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log

    bits = dict(re.findall(r"^v\(q(\d)\)\[last\] = (\S+)$", log, re.MULTILINE))
    assert sorted(bits) == [str(k) for k in range(7)], log
    count = 0
    for k, text in bits.items():
        level = float(text)
        assert min(abs(level), abs(level - 1)) < 0.05, f"q{k} ends at {level} V"
        count += round(level) << int(k)
    return count


def test_bench_bridge_counts_each_edge_once(tmp_path):
    assert count_edges(tmp_path, bench_bridge()) == EDGES


def test_counter_catches_two_thresholds(tmp_path):
    # the same deck with the band that the benches once had must miscount
    two = re.sub(r"in_low=\S+ in_high=\S+", "in_low=0.55 in_high=0.65", bench_bridge())
    assert "in_low=0.55 in_high=0.65" in two
    assert count_edges(tmp_path, two) != EDGES
