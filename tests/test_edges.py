import pytest

from golds import edges


def line(load, history, codes, lows=0):
    changes = sum(1 for a, b in zip(codes, codes[1:]) if a != b)
    return (f"edges load_ua={load} history={history} changes={changes} codes={codes} lows={lows} "
            f"vout_min=1.1900 vout_max=1.2100 vout_mean=1.2000")


def output(rows):
    return "\n".join([line(*row) for row in rows] + ["edges done"])


def test_parse_reads_every_run():
    grid = [100, 110]
    text = output([(l, h, "3333") for l in grid for h in edges.HISTORIES])
    rows = edges.parse(text, grid)
    assert rows[(110, "below")]["codes"] == "3333"
    assert rows[(110, "below")]["changes"] == 0


def test_parse_fails_on_an_unparsed_line():
    text = output([(100, h, "33") for h in edges.HISTORIES]).replace("lows=0", "lows=x", 1)
    with pytest.raises(edges.EdgeError, match="unparsed"):
        edges.parse(text, [100])


def test_parse_fails_without_its_closing_line():
    text = output([(100, h, "33") for h in edges.HISTORIES]).replace("edges done", "")
    with pytest.raises(edges.EdgeError, match="edges done"):
        edges.parse(text, [100])


def test_parse_fails_on_a_missing_run():
    text = output([(100, "reset", "33"), (100, "above", "33")])
    with pytest.raises(edges.EdgeError, match="100 uA below"):
        edges.parse(text, [100])


def test_summary_groups_neighbouring_alternating_loads():
    grid = [100, 110, 120, 130, 140]
    codes = {100: "3333", 110: "3434", 120: "4343", 130: "4444", 140: "4444"}
    text = output([(l, h, codes[l]) for l in grid for h in edges.HISTORIES])
    alternating, lines, settled = edges.summary("tt", grid, edges.parse(text, grid))
    assert alternating == 6
    assert lines == ["| tt | 110 to 120 | 3/4 | 6 of 6 | 3 | 0 | 1.190 to 1.210 |"]
    assert settled == [(100, 130, "3", "4")]


def test_fitted_plant_needs_every_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("r_ssl_ohm = 27.5\n")
    with pytest.raises(edges.EdgeError, match="no r_fsl1_ohm"):
        edges.fitted_plant(log, 3.3)
