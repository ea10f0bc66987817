import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402

STEP = 1e-12


def sine(frequency, stop, phase_deg=0.0, amplitude=1.0):
    t = np.arange(0.0, stop, STEP)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + np.radians(phase_deg))


def growing(t, frequency, tau, start, clamp, phase_deg=0.0):
    amplitude = np.minimum(start * np.exp(t / tau), clamp)
    return amplitude * np.sin(2 * np.pi * frequency * t + np.radians(phase_deg))


def write_wrdata(path, t, *vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=30)


def call(capsys, *arguments):
    code = measure.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# known answers

def test_crossings_rise_and_fall_at_a_level():
    t, v = sine(1e9, 3.2e-9)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    assert rise == pytest.approx([1e-9 / 12 + k * 1e-9 for k in range(4)], abs=1e-15)
    assert fall == pytest.approx([5e-9 / 12 + k * 1e-9 for k in range(3)], abs=1e-15)


def test_frequency_of_a_sine():
    t, v = sine(2.5e9, 16e-9)
    assert measure.frequency(t, v) == pytest.approx(2.5e9, rel=1e-3)
    assert measure.frequency(t, v, cycles=10) == pytest.approx(2.5e9, rel=1e-3)


def test_frequency_uses_the_last_cycles():
    t = np.arange(0.0, 20e-9, STEP)
    frequency = np.where(t < 10e-9, 2.0e9, 2.5e9)
    v = np.sin(2 * np.pi * np.cumsum(frequency) * STEP)
    assert measure.frequency(t, v, cycles=10) == pytest.approx(2.5e9, rel=1e-3)
    assert measure.frequency(t, v) < 2.4e9


def test_t90_of_a_clamped_exponential():
    tau, start, clamp, t0 = 5e-9, 1e-4, 0.5, 2e-9
    t = np.arange(0.0, 120e-9, STEP)
    v = growing(t, 2e9, tau, start, clamp)
    expected = tau * math.log(0.9 * clamp / start) - t0
    assert measure.envelope_t90(t, v, t0) == pytest.approx(expected, abs=10e-12)


def test_t90_fails_on_a_record_still_growing():
    t = np.arange(0.0, 60e-9, STEP)
    v = growing(t, 2e9, 5e-9, 1e-4, 10.0)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.envelope_t90(t, v, 0.0)


def test_t90_fails_on_a_record_that_starts_settled():
    t, v = sine(2e9, 20e-9)
    with pytest.raises(measure.MeasureError, match="starts too late"):
        measure.envelope_t90(t, v, 0.0)


def test_phase_sign_and_antiphase():
    t, va = sine(2e9, 20e-9)
    _, leading = sine(2e9, 20e-9, phase_deg=30.0)
    assert measure.phase_deg(t, va, leading) == pytest.approx(30.0, abs=0.01)
    assert measure.phase_deg(t, leading, va) == pytest.approx(-30.0, abs=0.01)

    antiphase = measure.phase_deg(t, va, -va)
    assert abs(measure.wrap_deg(antiphase - 180.0)) < 0.01
    assert measure.phase_error_deg(antiphase, 180) == pytest.approx(0.0, abs=0.01)
    assert measure.phase_error_deg(antiphase, 0) == pytest.approx(180.0, abs=0.01)


def test_phase_from_rising_edges_of_the_last_cycles():
    t, va = sine(2e9, 20e-9)
    offset = np.sin(2 * np.pi * 2e9 * t) + 0.5
    assert measure.phase_deg(t, va, offset) == pytest.approx(30.0, abs=0.01)

    stepped = np.sin(2 * np.pi * 2e9 * t + np.radians(np.where(t < 10e-9, 0.0, 30.0)))
    assert measure.phase_deg(t, va, stepped, cycles=10) == pytest.approx(30.0, abs=0.01)


def test_phase_error_wraps():
    assert measure.phase_error_deg(179.0, 180) == pytest.approx(1.0)
    assert measure.phase_error_deg(-179.0, 180) == pytest.approx(1.0)
    assert measure.phase_error_deg(-5.0, 0) == pytest.approx(5.0)
    assert measure.phase_error_deg(355.0, 0) == pytest.approx(5.0)


# worst of a list

def test_worst_in_both_orders():
    assert measure.worst([1, 3]) == 3
    assert measure.worst([3, 1]) == 3
    assert measure.worst([1, 3], sense="min") == 1
    assert measure.worst([3, 1], sense="min") == 1


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_rejects(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)


# command line

def test_startup_command(tmp_path):
    t = np.arange(0.0, 50e-9, 2 * STEP)
    va = growing(t, 2e9, 2e-9, 1e-4, 0.5)
    vb = growing(t, 2e9, 2e-9, 1e-4, 0.5, phase_deg=185.0)
    path = write_wrdata(tmp_path / "startup.txt", t, 0.6 + va / 2, 0.6 - va / 2, 0.6 + vb / 2, 0.6 - vb / 2)

    result = run("startup", "--file", path, "--t0", "2n", "--commanded", "180", "--prefix", "startup.high")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["startup.high_t90_ns"] == pytest.approx(2 * math.log(4500) - 2, abs=0.01)
    assert found["startup.high_phase_err_deg"] == pytest.approx(5.0, abs=0.05)


def test_freq_command_on_a_pair_and_on_plain_columns(tmp_path, capsys):
    t, v = sine(2.5e9, 8e-9, amplitude=0.4)
    pair = write_wrdata(tmp_path / "pair.txt", t, 0.6 + v, 0.6 - v)
    code, out, err = call(capsys, "freq", "--file", pair, "--prefix", "coverage.c05")
    assert code == 0, err
    assert figures(out)["coverage.c05_ghz"] == pytest.approx(2.5, rel=1e-3)

    plain = tmp_path / "plain.txt"
    np.savetxt(plain, np.column_stack([t, 0.6 + v, 0.6 - v]))
    code, out, err = call(capsys, "freq", "--file", plain, "--layout", "plain", "--prefix", "c05")
    assert figures(out)["c05_ghz"] == pytest.approx(2.5, rel=1e-3)


def broken_files(folder):
    t, v = sine(2.5e9, 4e-9)
    good = np.column_stack([t, v, t, -v])
    lines = [" ".join(f"{x:.8e}" for x in row) for row in good]

    garbled = lines[:100] + ["Warning: timestep too small"] + lines[100:]
    nan = lines[:100] + [lines[100].replace(lines[100].split()[1], "nan")] + lines[101:]
    cases = {"garbled": garbled, "nan": nan, "empty": [], "short": lines[:300]}
    paths = {}
    for name, content in cases.items():
        paths[name] = folder / f"{name}.txt"
        paths[name].write_text("\n".join(content) + ("\n" if content else ""))
    paths["missing"] = folder / "absent.txt"
    return paths


@pytest.mark.parametrize("case", ["missing", "garbled", "nan", "empty", "short"])
def test_bad_input_fails(tmp_path, capsys, case):
    path = broken_files(tmp_path)[case]
    code, out, err = call(capsys, "freq", "--file", path, "--prefix", "coverage.c05")
    assert code != 0
    assert out == ""
    assert "error" in err


def test_bad_input_fails_the_process(tmp_path):
    result = run("startup", "--file", tmp_path / "absent.txt", "--t0", "20n", "--commanded", "0", "--prefix", "x")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_t90_against_a_settled_reference():
    # the record ends at 0.5 V; against a 0.51 V reference 90% is 0.459 V, not 0.45 V
    tau, start, clamp, t0 = 5e-9, 1e-4, 0.5, 2e-9
    t = np.arange(0.0, 120e-9, STEP)
    v = growing(t, 2e9, tau, start, clamp)
    expected = tau * math.log(0.9 * 0.51 / start) - t0
    assert measure.envelope_t90(t, v, t0, settled=0.51) == pytest.approx(expected, abs=10e-12)


@pytest.mark.parametrize("settled, shown", [(0.25, "200.0%"), (1.0, "50.0%")])
def test_t90_fails_when_the_record_ends_away_from_the_reference(settled, shown):
    t = np.arange(0.0, 120e-9, STEP)
    v = growing(t, 2e9, 5e-9, 1e-4, 0.5)
    with pytest.raises(measure.MeasureError, match=f"ends at {shown}.*too short to judge"):
        measure.envelope_t90(t, v, 0.0, settled=settled)


def test_settled_envelope_of_a_sine_and_of_a_growing_record():
    t, v = sine(2e9, 20e-9, amplitude=0.7)
    assert measure.settled_envelope(t, v) == pytest.approx(0.7, rel=1e-3)
    t = np.arange(0.0, 60e-9, STEP)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_envelope(t, growing(t, 2e9, 5e-9, 1e-4, 10.0))
