import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def merged():
    with open(CASE) as handle:
        return merge_fingers.merge(handle.readlines())


def test_parallel_fingers_become_one_instance_with_junctions_aligned():
    text, before, after = merged()
    assert (before, after) == (5, 3)
    line = next(line for line in text if line.startswith("X0 "))
    # x1 faces the other way: its source (4, 10) is the group's drain
    assert line == ("X0 p n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 nf=3 "
                    "w=15 ad=10 as=11 pd=26 ps=28")


def test_other_gate_or_length_stays_apart_and_capacitors_stay():
    text, _, _ = merged()
    assert any(line.startswith("X3 n p vss vss") and "nf=1 w=5" in line for line in text)
    assert any(line.startswith("X4 ") and "l=0.3" in line for line in text)
    assert "C0 p vss 1.5f" in text
    assert not any(line.startswith(("X1 ", "X2 ")) for line in text)


def test_spice_suffixes():
    assert merge_fingers.number("1.09552k") == pytest.approx(1095.52)
    assert merge_fingers.number("3meg") == pytest.approx(3e6)
    assert merge_fingers.number("2.5u") == pytest.approx(2.5e-6)


def test_garbled_size_fails():
    with pytest.raises(merge_fingers.MergeError, match="not a number"):
        merge_fingers.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=wide l=0.15\n"])


def test_missing_file_and_empty_netlist_fail(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt x a\nC0 a 0 1f\n.ends\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert "no MOSFET" in capsys.readouterr().err
