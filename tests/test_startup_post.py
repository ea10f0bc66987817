from pathlib import Path

import numpy as np

import post_script

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "startup_post.py"


def record(path, t0, tau, phase_deg, clamp=0.8, frequency=2.0e9, stop=60e-9):
    t = np.arange(0.0, stop, 1e-12)
    enable = np.where(t < t0, 0.0, 1.8)
    amplitude = np.where(t < t0, 1e-6, np.minimum(1e-6 * np.exp((t - t0) / tau), clamp))
    core_a = amplitude * np.sin(2 * np.pi * frequency * t)
    core_b = amplitude * np.sin(2 * np.pi * frequency * t + np.radians(phase_deg))
    columns = []
    for vector in (enable, 0.6 + core_a / 2, 0.6 - core_a / 2, 0.6 + core_b / 2, 0.6 - core_b / 2):
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def run(folder):
    return post_script.run(SCRIPT, folder)


def test_known_start_up_in_both_bands(tmp_path):
    # growth from 1 uV to 0.72 V (90% of 0.8 V) takes tau * ln(7.2e5)
    record(tmp_path / "startup_low.txt", 5e-9, 1e-9, 3.0)
    record(tmp_path / "startup_high.txt", 5e-9, 2e-9, 170.0)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = post_script.figures(result.stdout)
    assert abs(found["low_t90_ns"] - np.log(7.2e5)) < 0.3
    assert abs(found["high_t90_ns"] - 2 * np.log(7.2e5)) < 0.5
    assert abs(found["low_phase_err_deg"] - 3.0) < 0.2
    assert abs(found["high_phase_err_deg"] - 10.0) < 0.2


def test_bands_are_not_swapped(tmp_path):
    # the same in-phase record passes as low (0 deg) and is 180 deg off as high
    record(tmp_path / "startup_low.txt", 5e-9, 1e-9, 0.0)
    record(tmp_path / "startup_high.txt", 5e-9, 1e-9, 0.0)
    found = post_script.figures(run(tmp_path).stdout)
    assert found["low_phase_err_deg"] < 0.2
    assert found["high_phase_err_deg"] > 179.8


def test_missing_record_fails(tmp_path):
    record(tmp_path / "startup_low.txt", 5e-9, 1e-9, 0.0)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_record_fails(tmp_path):
    record(tmp_path / "startup_low.txt", 5e-9, 1e-9, 0.0)
    (tmp_path / "startup_high.txt").write_text("0 0 0 0.6\n1e-12 x 1e-12 0.6\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
