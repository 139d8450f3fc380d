import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from golds import datasheet  # noqa: E402

LOG = """model_eff_0m05_pct = 20.5
model_allon_eff_0m05_pct = 12.5
model_eff_3_pct = 61
model_allon_eff_3_pct = 62.5
agree_pts = 1.2
"""


def test_load_tags_read_m_as_the_decimal_point():
    assert datasheet.load_ma("0m75") == 0.75
    assert datasheet.load_ma("3") == 3.0
    assert datasheet.load_ma("1m") == 1.0
    with pytest.raises(ValueError):
        datasheet.load_ma("0.75")


def test_model_curves_pair_the_two_modes_in_load_order():
    loads, segmented, all_on = datasheet.model_curves(datasheet.figures(LOG))
    assert list(loads) == [0.05, 3.0]
    assert list(segmented) == [20.5, 61]
    assert list(all_on) == [12.5, 62.5]


def test_a_load_missing_from_one_mode_fails():
    with pytest.raises(ValueError):
        datasheet.model_curves(datasheet.figures(LOG.replace("model_allon_eff_3_pct = 62.5\n", "")))


def test_staircase_rows_skip_unsettled_loads(tmp_path):
    table = tmp_path / "staircase.md"
    table.write_text("| Load (mA) | Code | Efficiency (%) |\n|---|---|---|\n| 3 | 5 | 58.0 |\n"
                     "| 0.25 | 1 (not settled) | 40.0 |\n| 0.05 | PSM | 25.5 |\n")
    assert datasheet.staircase_points(table) == [(3.0, 58.0), (0.05, 25.5)]
    table.write_text("no table\n")
    with pytest.raises(ValueError):
        datasheet.staircase_points(table)


def test_characteristics_give_extremes_and_status(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "efficiency_1m8,tt vdd=3.3,60.1,%,schematic\n"
                      "efficiency_1m8,fast vdd=3.3,51.0,%,schematic\n"
                      "efficiency_1m8,slow vdd=3.3,60.8,%,schematic\n")
    table = "\n".join(datasheet.characteristics(values, "a test run"))
    line = next(row for row in table.splitlines() if row.startswith("| efficiency at 1.8 mA"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[3:8] == ["51", "60.1", "60.8", "tt, slow, fast", "not met"]
    assert "| not measured |" in table


def test_the_section_markers_must_stand_once(tmp_path):
    section = datasheet.BEGIN + "\nnew\n" + datasheet.END
    text = "head\n" + datasheet.BEGIN + "\nold\n" + datasheet.END + "\ntail\n"
    assert datasheet.replace_section(text, section) == "head\n" + section + "\ntail\n"
    with pytest.raises(ValueError):
        datasheet.replace_section("no markers\n", section)


def write_psm_posts(out, texts):
    for corner, text in texts.items():
        folder = out / "spec" / "psm" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)


def test_no_load_start_reads_each_corner(tmp_path):
    write_psm_posts(tmp_path, {
        "tt": "eff_pct = 35.1\nstartup_peak_v = 1.2625\ninrush_peak_ma = 38.8\n",
        "slow": "startup_peak_v = 1.2375\ninrush_peak_ma = 30.2\n",
        "fast": "inrush_peak_ma = 51.0\nstartup_peak_v = 1.2959\n"})
    found = datasheet.no_load_start(tmp_path)
    assert found == {"tt": (1.2625, 38.8), "slow": (1.2375, 30.2), "fast": (1.2959, 51.0)}
    lines = datasheet.no_load_start_lines(found)
    assert lines[2] == "| VOUT peak (V) | 1.262 | 1.238 | 1.296 |"
    assert lines[3] == "| input current peak (mA) | 38.8 | 30.2 | 51.0 |"


def test_no_load_start_missing_figure_or_corner_fails(tmp_path):
    write_psm_posts(tmp_path, {"tt": "startup_peak_v = 1.26\n", "slow": "", "fast": ""})
    with pytest.raises(ValueError, match="inrush_peak_ma"):
        datasheet.no_load_start(tmp_path)
    with pytest.raises(FileNotFoundError):
        datasheet.no_load_start(tmp_path / "none")
