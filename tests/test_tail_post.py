from pathlib import Path

import pytest

import post_script

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "tail_post.py"
MOS = "onoise.m.xtailn.{0}.msky130_fd_pr__{1}"


def write_raw(path, entries):
    lines = ["Title: tail", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(entries) + 1}", "No. Points: 1", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(entries, start=1)]
    lines += ["Values:", " 0\t1.000000000000000e+06"] + [f"\t{value}" for _, value in entries]
    path.write_text("\n".join(lines) + "\n")


def record(total=None, garble=False):
    # densities across 1 Mohm: 30 pA (mirror, 20 pA of it flicker), 40 pA (diode), 3 and 4 pA (resistor)
    mirror = MOS.format("xpmirror", "pfet_01v8_lvt")
    diode = MOS.format("xndiode", "nfet_01v8_lvt")
    entries = [
        ("inoise_spectrum", 1e-7),
        (mirror, 30e-6), (mirror + ".1overf", 20e-6), (mirror + ".id", 22.36e-6),
        (diode, 40e-6), (diode + ".1overf", 0.0), (diode + ".id", 40e-6),
        ("onoise_r.xtailn.xresistor.rhead", 3e-6), ("onoise_r.xtailn.xresistor.rhead_thermal", 3e-6),
        ("onoise_r.xtailn.xresistor.rbody", 4e-6), ("onoise_r.xtailn.xresistor.rbody_thermal", 4e-6),
        # another copy of the tail, which the noise output does not see
        (MOS.format("xpmirror", "pfet_01v8_lvt").replace("xtailn", "xdut"), 90e-6),
        ("onoise_rcopy", 1.3e-7),
        ("onoise_spectrum", (30.0 ** 2 + 40.0 ** 2 + 5.0 ** 2) ** 0.5 * 1e-6 if total is None else total),
    ]
    if garble:
        entries[4] = (diode, "4.0e-0x5")
    return entries


def run(folder):
    return post_script.run(SCRIPT, folder)


def test_known_contributions(tmp_path):
    write_raw(tmp_path / "tail_noise.raw", record())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = post_script.figures(result.stdout)
    assert found["noise_pa"] == pytest.approx(50.25, abs=0.01)
    assert found["noise_pmirror_pa"] == pytest.approx(30.0, abs=0.01)
    assert found["noise_ndiode_pa"] == pytest.approx(40.0, abs=0.01)
    assert found["noise_resistor_pa"] == pytest.approx(5.0, abs=0.01)
    assert found["noise_flicker_pa"] == pytest.approx(20.0, abs=0.01)
    assert "noise_rcopy_pa" not in found


def test_total_that_the_parts_do_not_make_fails(tmp_path):
    write_raw(tmp_path / "tail_noise.raw", record(total=2 * 50.25e-6))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "contributions add to" in result.stderr


def test_missing_total_fails(tmp_path):
    write_raw(tmp_path / "tail_noise.raw", [entry for entry in record() if entry[0] != "onoise_spectrum"])
    assert run(tmp_path).returncode != 0


def test_garbled_value_fails(tmp_path):
    write_raw(tmp_path / "tail_noise.raw", record(garble=True))
    assert run(tmp_path).returncode != 0


def test_record_without_the_noise_copy_fails(tmp_path):
    write_raw(tmp_path / "tail_noise.raw", [("onoise_spectrum", 1e-6), ("onoise_rcopy", 1e-7)])
    assert run(tmp_path).returncode != 0


def test_missing_record_fails(tmp_path):
    assert run(tmp_path).returncode != 0
