import sys
from pathlib import Path

import numpy as np
import pytest

import post_script

BENCH = Path(__file__).resolve().parents[1] / "bench"
SCRIPT = BENCH / "locking_post.py"
sys.path.insert(0, str(BENCH))
import locking_post  # noqa: E402
import measure  # noqa: E402


def waves(phase_deg, frequency=2.0e9, detune_hz=0.0, stop=14e-9, step=5e-12):
    """ap an bp bn of two cores, b at phase_deg from a (positive: b leads)."""
    t = np.arange(0.0, stop, step)
    a = 0.5 * np.sin(2 * np.pi * frequency * t)
    b = 0.5 * np.sin(2 * np.pi * (frequency + detune_hz) * t + np.radians(phase_deg))
    return t, [0.65 + a / 2, 0.65 - a / 2, 0.65 + b / 2, 0.65 - b / 2]


def record(path, phase_deg, **kwargs):
    t, vectors = waves(phase_deg, **kwargs)
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def run(folder):
    return post_script.run(SCRIPT, folder)


# the phase error of one record

def test_error_against_each_commanded_polarity():
    t, vectors = waves(10.0)
    assert locking_post.band_error(t, *vectors, 0.0) == (pytest.approx(10.0, abs=0.05), True)
    # 190 and 170 degrees are both 10 away from antiphase; 10 degrees is 170 away
    t, vectors = waves(190.0)
    assert locking_post.band_error(t, *vectors, 180.0) == (pytest.approx(10.0, abs=0.05), True)
    t, vectors = waves(-170.0 - 20.0)
    assert locking_post.band_error(t, *vectors, 180.0)[0] == pytest.approx(10.0, abs=0.05)
    t, vectors = waves(10.0)
    assert locking_post.band_error(t, *vectors, 180.0)[0] == pytest.approx(170.0, abs=0.05)


def test_error_uses_differential_signals():
    # core b's legs swapped is 180 degrees, not a small error
    t, (ap, an, bp, bn) = waves(5.0)
    assert locking_post.band_error(t, ap, an, bn, bp, 0.0)[0] == pytest.approx(175.0, abs=0.05)


def test_drifting_cores_are_not_locked():
    # 20 MHz apart: the phase moves 4 degrees a cycle
    t, vectors = waves(0.0, detune_hz=20e6)
    assert locking_post.band_error(t, *vectors, 0.0)[1] is False


def test_short_record_fails():
    t, vectors = waves(0.0, stop=3e-9)
    with pytest.raises(measure.MeasureError):
        locking_post.band_error(t, *vectors, 0.0)


# the search over detuning

def test_crossing_interpolates_between_bracketing_detunings():
    # 2 degrees a unit: 15 degrees at 7.5 units, between 4 (8 deg) and 8 (16 deg)
    points = [(1, 2.0, True), (2, 4.0, True), (4, 8.0, True), (8, 16.0, True), (16, 32.0, True)]
    assert locking_post.crossing_units(points) == (pytest.approx(7.5), True)
    # in either order
    assert locking_post.crossing_units(points[::-1]) == (pytest.approx(7.5), True)


def test_first_crossing_counts():
    points = [(2, 5.0, True), (4, 20.0, True), (8, 10.0, True), (16, 30.0, True)]
    assert locking_post.crossing_units(points) == (pytest.approx(2 + 2 * 10 / 15), True)


def test_never_reached_gives_the_largest_detuning():
    assert locking_post.crossing_units([(2, 1.0, True), (96, 14.9, True)]) == (96.0, False)


def test_limit_at_the_smallest_detuning_gives_zero():
    assert locking_post.crossing_units([(2, 15.0, True), (4, 30.0, True)]) == (0.0, True)


def test_lost_lock_gives_the_last_locked_detuning():
    assert locking_post.crossing_units([(2, 3.0, True), (8, 9.0, True), (16, 2.0, False)]) == (8.0, True)


def test_repeated_or_missing_detuning_fails():
    with pytest.raises(measure.MeasureError):
        locking_post.crossing_units([(2, 3.0, True), (2, 4.0, True)])
    with pytest.raises(measure.MeasureError):
        locking_post.crossing_units([])


# the script on a folder of records

def band(folder, name, degrees_per_unit, commanded, units=(2, 8, 16)):
    for n in units:
        record(folder / f"lock_{name}_{n}.txt", commanded + degrees_per_unit * n)


def test_known_ranges_in_both_bands(tmp_path):
    # low: 1 deg a unit, 15 at 15 units (8 to 16); high: -2 deg a unit from 180, 15 at 7.5 (2 to 8)
    band(tmp_path, "low", 1.0, 0.0)
    band(tmp_path, "high", -2.0, 180.0)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = post_script.figures(result.stdout)
    assert found == {"low_units": pytest.approx(15.0, rel=0.01), "high_units": pytest.approx(7.5, rel=0.01)}


def test_bands_are_not_swapped(tmp_path):
    # in phase at every detuning: no error in the low band, 180 in the high band from the first
    band(tmp_path, "low", 0.0, 0.0)
    band(tmp_path, "high", 0.0, 0.0)
    found = post_script.figures(run(tmp_path).stdout)
    assert found == {"low_units": 16.0, "high_units": 0.0}


def test_units_sort_as_numbers(tmp_path):
    # 2, 8, 16: sorted as text, 16 would come before 2 and 8
    band(tmp_path, "low", 1.2, 0.0, units=(16, 2, 8))
    band(tmp_path, "high", 1.2, 180.0, units=(8, 16, 2))
    found = post_script.figures(run(tmp_path).stdout)
    assert found["low_units"] == pytest.approx(12.5, rel=0.01)
    assert found["high_units"] == pytest.approx(12.5, rel=0.01)


def test_missing_band_fails(tmp_path):
    band(tmp_path, "low", 1.0, 0.0)
    record(tmp_path / "lock_high_2.txt", 180.0)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_record_fails(tmp_path):
    band(tmp_path, "low", 1.0, 0.0)
    band(tmp_path, "high", 1.0, 180.0)
    path = tmp_path / "lock_high_8.txt"
    text = path.read_text().splitlines()
    text[500] = "0.0 nan " + text[500]
    path.write_text("\n".join(text) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_record_name_fails(tmp_path):
    band(tmp_path, "low", 1.0, 0.0)
    band(tmp_path, "high", 1.0, 180.0)
    record(tmp_path / "lock_high_x.txt", 180.0)
    assert run(tmp_path).returncode != 0


def test_three_vector_record_fails(tmp_path):
    band(tmp_path, "low", 1.0, 0.0)
    band(tmp_path, "high", 1.0, 180.0)
    t, vectors = waves(180.0)
    np.savetxt(tmp_path / "lock_high_2.txt", np.column_stack([t, vectors[0], t, vectors[1], t, vectors[2]]))
    assert run(tmp_path).returncode != 0
