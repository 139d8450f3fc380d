import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from golds import cpu  # noqa: E402


def run_folder(path, points, seconds, stop=None, printed=None):
    path.mkdir(parents=True)
    lines = ["Initial Transient Solution"]
    for n, s in zip(points, seconds):
        lines += [f"Transient timepoints = {n}", f"Transient analysis time = {s}"]
    if printed is not None:
        lines.append(f"sim_us = {printed}")
    (path / "run.log").write_text("\n".join(lines) + "\n")
    deck = ["* run", ".param vdd=3.3"]
    if stop is not None:
        deck.append(f".param t_en=0.1u t_stop={stop}")
    (path / "run.sp").write_text("\n".join(deck) + "\n")
    return path


def test_run_cost_from_deck_and_printed_time(tmp_path):
    deck = run_folder(tmp_path / "spec" / "step" / "tt", [1000], [20.0], stop="9.45u")
    assert cpu.run_cost(deck) == pytest.approx((9.45, 20.0, 1000))
    # two transients in one run add up, and a printed sim_us wins over the deck
    trip = run_folder(tmp_path / "spec" / "trip" / "tt", [600, 700], [5.5, 7.5], printed=6.75)
    assert cpu.run_cost(trip) == pytest.approx((6.75, 13.0, 1300))


def test_table_totals(tmp_path, capsys):
    run_folder(tmp_path / "spec" / "step" / "tt", [1000], [30.0], stop="10u")
    run_folder(tmp_path / "spec" / "step" / "slow", [500], [10.0], stop="5u")
    assert cpu.main(["cpu", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| step / tt | 1 | 10.00 | 30 | 3.0 | 1000 |" in out
    assert "| step / slow | 1 | 5.00 | 10 | 2.0 | 500 |" in out
    assert out.index("step / tt") < out.index("step / slow")
    assert "| all | 2 | | 40 | | |" in out


def test_missing_or_garbled_lines_fail(tmp_path):
    folder = run_folder(tmp_path / "a", [1000], [], stop="1u")
    with pytest.raises(ValueError, match="no complete rusage lines"):
        cpu.run_cost(folder)
    folder = run_folder(tmp_path / "b", [1000], [2.0])
    with pytest.raises(ValueError, match="no t_stop"):
        cpu.run_cost(folder)
    assert cpu.main(["cpu", str(tmp_path / "nothing")]) == 1


def test_samples_and_faults_are_grouped(tmp_path, capsys):
    for k in (1, 2):
        run_folder(tmp_path / "spec" / "trip" / f"tt_sample_{k}", [600], [6.0], printed=6.75)
        run_folder(tmp_path / "faults" / "vdiv" / "run" / "spec" / "trip" / f"tt_sample_{k}",
                   [600], [5.0], printed=6.75)
    # signoff's own log, with no deck beside it, is not a run
    (tmp_path / "faults" / "vdiv" / "run.log").write_text("signoff log\n")
    assert cpu.main(["cpu", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| trip / tt | 2 | 6.75 | 12 | 0.9 | 600 |" in out
    assert "| faults / vdiv / trip / tt | 2 | 6.75 | 10 | 0.7 | 600 |" in out


def test_a_plain_tran_stop_stands_in_for_t_stop(tmp_path):
    folder = run_folder(tmp_path / "spec" / "drivers" / "tt", [800], [4.0])
    (folder / "run.sp").write_text("* run\n.tran 0.05n 250n 0 0.2n\n")
    assert cpu.run_cost(folder) == pytest.approx((0.25, 4.0, 800))
    (folder / "run.sp").write_text("* run\n.tran 0.05n {t_end} 0 0.2n\n")
    with pytest.raises(ValueError, match="no t_stop"):
        cpu.run_cost(folder)
