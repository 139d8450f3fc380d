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
