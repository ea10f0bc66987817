"""Known answers for the datasheet's readers (tools/datasheet.py)."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_coverage_reads_both_bands_by_code():
    # the case holds f = 2.0 - 0.01 code GHz (low) and 2.6 - 0.012 code GHz (high)
    table = datasheet.coverage(CASES / "datasheet_coverage.log")
    assert table["low"][0] == pytest.approx(2.0)
    assert table["low"][31] == pytest.approx(1.69)
    assert table["high"][10] == pytest.approx(2.48)
    assert table["high"][31] == pytest.approx(2.228)


def test_coverage_fails_on_a_missing_code(tmp_path):
    text = (CASES / "datasheet_coverage.log").read_text().replace("freq band 1 code 7 ", "freq band 1 code x7 ")
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="codes \\[7\\]"):
        datasheet.coverage(path)


def test_coverage_fails_on_a_garbled_frequency(tmp_path):
    text = (CASES / "datasheet_coverage.log").read_text().replace("code 3 1.97 GHz", "code 3 1.9.7 GHz")
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.coverage(path)


def test_coverage_fails_on_a_missing_log(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.coverage(tmp_path / "none.log")


def test_wake_reads_code_msb_first_from_en():
    # the case: en at 1.0 us; code 16, 24 (at 1.5 us), 20 (2.0 us), 22 (2.5 us); done at 3.0 us
    time, code, done = datasheet.wake(CASES / "datasheet_wake.txt")
    assert time[0] == pytest.approx(-1.0)
    at = {round(t, 3): (c, d) for t, c, d in zip(time, code, done)}
    assert at[0.0] == (16, 0)
    assert at[0.7] == (24, 0)   # 1.7 us: b4 and b3 high, not code 3 as with b0 first
    assert at[1.2] == (20, 0)
    assert at[1.8] == (22, 0)
    assert at[2.0] == (22, 1)


def test_wake_fails_without_seven_vectors(tmp_path):
    rows = [line.split()[:12] for line in (CASES / "datasheet_wake.txt").read_text().splitlines()]
    path = tmp_path / "wake.txt"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="6 vectors"):
        datasheet.wake(path)


def test_wake_fails_on_a_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wake(tmp_path / "search_wake.txt")


def test_startup_takes_ap_minus_an(tmp_path):
    path = tmp_path / "startup_low.txt"
    rows = []
    for t in (0.0, 1e-9, 2e-9):
        values = [1.8, 0.9 + 0.3, 0.9 - 0.3, 0.9 - 0.1, 0.9 + 0.1]
        rows.append(" ".join(f"{t:.6e} {v:.6e}" for v in values))
    path.write_text("\n".join(rows) + "\n")
    time, core_a, core_b = datasheet.startup(path)
    assert time[1] == pytest.approx(1.0)
    assert core_a[0] == pytest.approx(0.6)
    assert core_b[0] == pytest.approx(-0.2)


def write_model(path, low_errors, high_errors):
    path.write_text(json.dumps({"residual": {
        "low": {"target_mhz": [1700, 1701, 1702], "error_mhz": low_errors},
        "high": {"target_mhz": [2360, 2361, 2362], "error_mhz": high_errors}}}))
    return path


@pytest.mark.parametrize("order", [0, 1])
def test_residuals_take_the_worst_magnitude_over_samples_in_either_order(tmp_path, order):
    first = write_model(tmp_path / "a.json", [1.0, -7.5, 2.0], [3.0, 0.5, -1.0])
    second = write_model(tmp_path / "b.json", [-4.0, 2.0, 1.5], [1.0, 6.0, 0.5])
    paths = [first, second] if order == 0 else [second, first]
    worst = datasheet.residuals(paths)
    assert list(worst["low"][0]) == [1700, 1701, 1702]
    assert list(worst["low"][1]) == [4.0, 7.5, 2.0]
    assert list(worst["high"][1]) == [3.0, 6.0, 1.0]


def test_residuals_fail_on_garbled_or_missing_input(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"residual": {"low": ')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.residuals([bad])
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"residual": {"low": {"target_mhz": [1700], "error_mhz": [1.0]}}}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.residuals([short])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.residuals([])


def test_figures_read_numbers_and_fail_on_non_finite(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("low_mhz_per_v = -182.5\nhigh_mhz_per_v = -100\nngspice = text\n")
    found = datasheet.figures(log)
    assert found == {"low_mhz_per_v": -182.5, "high_mhz_per_v": -100.0}
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.need(found, "mid_mhz_per_v", log)
    log.write_text("low_mhz_per_v = nan\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(log)
