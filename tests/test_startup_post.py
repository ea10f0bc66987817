from pathlib import Path

import numpy as np
import pytest

import post_script

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "startup_post.py"
STEP = 1e-12


def grown(t, t0, tau, clamp):
    return np.where(t < t0, 1e-6, np.minimum(1e-6 * np.exp((t - t0) / tau), clamp))


def record(path, t, amplitude, phase_deg, t0=5e-9, frequency=2.0e9):
    enable = np.where(t < t0, 0.0, 1.8)
    core_a = amplitude * np.sin(2 * np.pi * frequency * t)
    core_b = amplitude * np.sin(2 * np.pi * frequency * t + np.radians(phase_deg))
    columns = []
    for vector in (enable, 0.6 + core_a / 2, 0.6 - core_a / 2, 0.6 + core_b / 2, 0.6 - core_b / 2):
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def settled(path, amplitude, frequency=2.0e9, stop=20e-9):
    t = np.arange(0.0, stop, 2 * STEP)
    core_a = amplitude * np.sin(2 * np.pi * frequency * t)
    np.savetxt(path, np.column_stack([t, 0.6 + core_a / 2, t, 0.6 - core_a / 2]), fmt="%.10e")


def wake(folder, band, tau, phase_deg, clamp=0.8, reference=0.8, stop=60e-9, frequency=2.0e9):
    t = np.arange(0.0, stop, STEP)
    record(folder / f"startup_{band}.txt", t, grown(t, 5e-9, tau, clamp), phase_deg)
    settled(folder / f"startup_{band}_settled.txt", reference, frequency=frequency)


def run(folder):
    return post_script.run(SCRIPT, folder)


def test_known_start_up_in_both_bands(tmp_path):
    # growth from 1 uV to 0.72 V (90% of 0.8 V) takes tau * ln(7.2e5)
    wake(tmp_path, "low", 1e-9, 3.0)
    wake(tmp_path, "high", 2e-9, 170.0)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = post_script.figures(result.stdout)
    assert abs(found["low_t90_ns"] - np.log(7.2e5)) < 0.3
    assert abs(found["high_t90_ns"] - 2 * np.log(7.2e5)) < 0.5
    assert abs(found["low_phase_err_deg"] - 3.0) < 0.2
    assert abs(found["high_phase_err_deg"] - 10.0) < 0.2
    assert abs(found["low_settled_v"] - 0.8) < 0.01


def test_threshold_is_the_settled_run_not_the_record_end(tmp_path):
    # the record ends at 0.78 V, within 3% of the settled 0.80 V: 90% is 0.72 V, not 0.702 V.
    # a slow linear rise from 0.6 V at 5 ns to 0.78 V at 45 ns crosses 0.72 V at 31.7 ns
    t = np.arange(0.0, 60e-9, STEP)
    rise = np.clip(0.6 + 0.18 * (t - 5e-9) / 40e-9, 0.6, 0.78)
    for band in ("low", "high"):
        record(tmp_path / f"startup_{band}.txt", t, rise, 0.0 if band == "low" else 180.0)
    settled(tmp_path / "startup_low_settled.txt", 0.80)
    settled(tmp_path / "startup_high_settled.txt", 0.76)
    found = post_script.figures(run(tmp_path).stdout)
    assert abs(found["low_t90_ns"] - (40 * 0.12 / 0.18)) < 0.3
    # the high band's own reference, 0.76 V: 90% is 0.684 V, crossed at 19.2 ns
    assert abs(found["high_t90_ns"] - (40 * 0.084 / 0.18)) < 0.3


def test_dip_after_a_plateau_is_timed_to_its_recovery(tmp_path):
    # 0.8 V by about 19 ns, down to 0.4 V at 40 ns, back to 0.8 V from 100 ns: 90% (0.72 V)
    # is held from 88 ns on, 83 ns after en
    t = np.arange(0.0, 160e-9, STEP)
    dip = np.interp(t, [0, 25e-9, 40e-9, 100e-9, 1], [0.8, 0.8, 0.4, 0.8, 0.8])
    amplitude = np.minimum(grown(t, 5e-9, 1e-9, 0.8), dip)
    for band, phase in (("low", 0.0), ("high", 180.0)):
        record(tmp_path / f"startup_{band}.txt", t, amplitude, phase)
        settled(tmp_path / f"startup_{band}_settled.txt", 0.8)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = post_script.figures(result.stdout)
    assert abs(found["low_t90_ns"] - 83.0) < 0.5
    assert abs(found["high_t90_ns"] - 83.0) < 0.5


def test_record_that_ends_short_of_the_settled_run_fails(tmp_path):
    # the record ends at 0.8 V against a settled run of twice that
    wake(tmp_path, "low", 1e-9, 0.0)
    wake(tmp_path, "high", 1e-9, 180.0, reference=1.6)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "high band" in result.stderr and "too short to judge" in result.stderr
    assert result.stdout == ""


def test_record_that_ends_above_the_settled_run_fails(tmp_path):
    wake(tmp_path, "low", 1e-9, 0.0, reference=0.7)
    wake(tmp_path, "high", 1e-9, 180.0)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "low band" in result.stderr and "114.3%" in result.stderr


def test_end_frequency_against_the_settled_run(tmp_path):
    # the record runs at 2 GHz; settled runs at 1.994 and 2.006 GHz give +0.30% and -0.30%
    wake(tmp_path, "low", 1e-9, 0.0, frequency=1.994e9)
    wake(tmp_path, "high", 1e-9, 180.0, frequency=2.006e9)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = post_script.figures(result.stdout)
    assert abs(found["low_end_offset_pct"] - 0.301) < 0.02
    assert abs(found["high_end_offset_pct"] + 0.299) < 0.02


@pytest.mark.parametrize("band, frequency, shown", [("low", 1.96e9, "+2.04%"), ("high", 2.04e9, "-1.96%")])
def test_record_off_the_settled_frequency_fails(tmp_path, band, frequency, shown):
    # a bank still off its code: the envelope agrees, the frequency is 2% away
    for name, phase in (("low", 0.0), ("high", 180.0)):
        wake(tmp_path, name, 1e-9, phase, frequency=frequency if name == band else 2.0e9)
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"{band} band" in result.stderr and shown in result.stderr and "not settled" in result.stderr
    assert result.stdout == ""


def test_bands_are_not_swapped(tmp_path):
    # the same in-phase record passes as low (0 deg) and is 180 deg off as high
    wake(tmp_path, "low", 1e-9, 0.0)
    wake(tmp_path, "high", 1e-9, 0.0)
    found = post_script.figures(run(tmp_path).stdout)
    assert found["low_phase_err_deg"] < 0.2
    assert found["high_phase_err_deg"] > 179.8


def test_missing_record_fails(tmp_path):
    wake(tmp_path, "low", 1e-9, 0.0)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name, text", [
    ("startup_high_settled.txt", None),
    ("startup_high.txt", "0 0 0 0.6\n1e-12 x 1e-12 0.6\n"),
    ("startup_low_settled.txt", "0 0.6 0 0.6\n1e-12 0.7 1e-12 nan\n"),
])
def test_missing_or_garbled_file_fails(tmp_path, name, text):
    wake(tmp_path, "low", 1e-9, 0.0)
    wake(tmp_path, "high", 1e-9, 180.0)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
