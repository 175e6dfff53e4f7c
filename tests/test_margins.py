# ==============================================================================
# tests/test_margins.py   Row margins and the wire-load report
# ==============================================================================
import pytest

from vaskor import margins


def row(name="r", low=None, high=None, corners=("tt", "ss"), stretch=False):
    return {"name": name, "bench": "b", "about": name, "unit": "mV", "min": low,
            "max": high, "stretch": stretch, "corners": list(corners)}


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_min_row_takes_the_lowest_figure_in_both_orders():
    for values in ({"tt": 80.0, "ss": 65.0}, {"ss": 65.0, "tt": 80.0}):
        pick, missing = margins.worst(row(low=60), values)
        assert missing == []
        assert pick == ("ss", 65.0, pytest.approx(5.0), 60)


def test_max_row_takes_the_highest_figure_in_both_orders():
    for values in ({"tt": 20.0, "ss": 28.0}, {"ss": 28.0, "tt": 20.0}):
        pick, _ = margins.worst(row(high=60), values)
        assert pick == ("ss", 28.0, pytest.approx(32.0), 60)


def test_two_sided_row_takes_the_nearer_limit():
    pick, _ = margins.worst(row(low=47, high=53), {"tt": 52.0, "ss": 48.5})
    assert pick == ("tt", 52.0, pytest.approx(1.0), 53)
    pick, _ = margins.worst(row(low=47, high=53), {"tt": 49.0, "ss": 47.5})
    assert pick == ("ss", 47.5, pytest.approx(0.5), 47)


def test_missed_row_has_negative_margin_and_says_missed():
    cells = margins._cell(row(low=11), {"tt": 12.0, "ss": 9.6}, {})
    assert cells[:4] == ["9.6", "ss", "-1.4", "-12.7%"]
    assert cells[4] == "missed"


def test_missing_corner_is_never_met():
    pick, missing = margins.worst(row(low=60), {"tt": 80.0})
    assert pick is None and missing == ["ss"]
    cells = margins._cell(row(low=60), {"tt": 80.0}, {"ss": "spec/b/ss/command.log"})
    assert "no figure at ss" in cells[4] and "command.log" in cells[4]
    assert "not run at ss" in margins._cell(row(low=60), {"tt": 80.0}, {})[4]


def test_row_without_limit_prints_its_figure():
    cells = margins._cell(row(corners=("tt",), stretch=True), {"tt": 3.2}, {})
    assert cells[0] == "3.2" and cells[4] == "printed, no limit"


def test_figures_read_signoff_values(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nr,tt,1.5,mV,schematic\n"
                           "r,ss,2.5,mV,schematic\n")
    assert margins.figures(path) == {"r": {"tt": 1.5, "ss": 2.5}}


@pytest.mark.parametrize("text", [
    "row,where,value\nr,tt,abc\n",
    "row,where,value\nr,tt,nan\n",
    "name,corner\nr,tt\n",
    "",
])
def test_garbled_figures_fail(tmp_path, text):
    with pytest.raises(margins.MarginError):
        margins.figures(write(tmp_path, text))


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.figures(tmp_path / "none.csv")


def test_rows_hold_locked_and_project_rows():
    names = {entry["name"]: entry for entry in margins.rows()}
    assert names["ctle_eye"]["corners"] == ["ss_hot", "ss_cold"]
    assert names["prbs_long"]["corners"] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert names["ring_duty"]["min"] == 47 and names["ring_duty"]["max"] == 53
    assert names["lane_pull_in_long"]["bench"] == "lane"


def test_report_marks_a_failed_bench(tmp_path):
    rows = [row("a", low=1), row("b", high=5)]
    base = {"a": {"tt": 2.0, "ss": 3.0}, "b": {"tt": 1.0, "ss": 2.0}}
    doubled = {"a": {"tt": 2.0, "ss": 0.5}}
    text = "\n".join(margins.report(rows, base, doubled, "run A", "run B",
                                    {"b": {"tt": "x/tt/command.log", "ss": "x/ss/command.log"}}))
    assert "run A" in text and "run B" in text
    assert "missed" in text
    assert "no figure at tt, ss (log x/tt/command.log)" in text


def test_swept_points_are_read_by_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "r,tt wire_cap=3e-16,1.5,mV,schematic\n")
    assert margins.figures(path) == {"r": {"tt": 1.5}}


def test_failed_runs_find_swept_folders(tmp_path):
    log = tmp_path / "b" / "ss_hot_wire_cap_3e-16" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("failed")
    assert margins.failed_runs(tmp_path, {"b": ["r"]}) == {"r": {"ss_hot": str(log)}}
