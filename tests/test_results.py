import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import results  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_worst_picks_by_the_limit_in_both_orders():
    upper = {"name": "a", "max": 1}
    lower = {"name": "b", "min": 1}
    assert results.worst([3.0, 1.0], upper) == 3.0
    assert results.worst([1.0, 3.0], upper) == 3.0
    assert results.worst([3.0, 1.0], lower) == 1.0
    assert results.worst([1.0, 3.0], lower) == 1.0


def test_table_has_each_corner_worst_and_source():
    rows = results.load(os.path.join(CASES, "results_config.toml"))["spec"]
    assert [row["name"] for row in rows] == ["startup_low", "fmax", "gap"]
    values, netlists = results.read_values(os.path.join(CASES, "results_values.csv"))
    lines = results.table(rows, values, netlists).splitlines()
    assert lines[2] == "| startup_low: start-up | at most 150 ns | 9 | 12 |  | extracted |"
    assert lines[3] == "| fmax: prescaler | at least 2.7 GHz | 3.5 | 3.1 | 3.6 | schematic |"
    assert lines[4] == "| gap: gap | at most 3 dB (stretch) |  |  |  | not run |"


def test_place_replaces_only_between_markers(tmp_path):
    target = tmp_path / "page.md"
    target.write_text(f"head\n{results.BEGIN}\nstale figures\n{results.END}\ntail\n")
    shutil.copy(os.path.join(CASES, "results_values.csv"), tmp_path / "values.csv")
    code = results.main(["--run", "tests/cases/results_config.toml", str(tmp_path / "values.csv"),
                         "--commit", "abc123", "--date", "2026-12-22", "--command", "signoff run x",
                         "--target", str(target)])
    assert code == 0
    text = target.read_text()
    assert text.startswith("head\n") and text.endswith(f"{results.END}\ntail\n")
    assert "stale figures" not in text and "commit abc123" in text and "| fmax: prescaler |" in text


def test_missing_marker_fails(tmp_path):
    target = tmp_path / "page.md"
    target.write_text("no markers\n")
    code = results.main(["--run", "tests/cases/results_config.toml", os.path.join(CASES, "results_values.csv"),
                         "--commit", "a", "--date", "d", "--command", "c", "--target", str(target)])
    assert code == 1
    assert target.read_text() == "no markers\n"


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfmax,tt,fast,GHz,schematic\n")
    with pytest.raises(results.ResultsError, match="not a number"):
        results.read_values(path)


def test_missing_file_and_wrong_columns_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "absent.csv")
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(results.ResultsError, match="not a values.csv"):
        results.read_values(path)


def test_a_bench_of_the_top_reads_extracted_core():
    config = os.path.join(CASES, "results_drawn.toml")
    assert results.drawn_users(results.load(config)) == {"top": "vinmode_core"}
    rows = results.load(config)["spec"]
    values = {("top_row", "tt"): [1.95], ("buffer_row", "tt"): [70.0]}
    netlists = {"top_row": {"schematic"}, "buffer_row": {"schematic"}}
    lines = results.table(rows, values, netlists, results.drawn_users(results.load(config))).splitlines()
    assert lines[2].endswith("| extracted vinmode_core, rest schematic |")
    assert lines[3].endswith("| schematic |")


def test_missing_deck_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "vinmode_core"\nlayout = "x.gds"\n\n[[bench]]\nname = "a"\ndeck = "absent.sp"\n')
    with pytest.raises(results.ResultsError, match="absent.sp"):
        results.drawn_users(results.load(config))


def test_a_figure_of_no_corner_is_named_with_its_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\narea,the bounding box of core,48441.6588,um2,layout\n")
    values, netlists = results.read_values(path)
    row = {"name": "area", "figure": "core.area_um2", "max": 100000, "unit": "um2"}
    line = results.table([row], values, netlists).splitlines()[2]
    assert line == "| area: area | at most 100000 um2 |  |  |  | layout, 48441.7 at the bounding box of core |"
