"""The logic bench's own code (bench/logic/run.py): table, results, judging, and
both Icarus benches on a few scenarios with known answers."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "bench" / "logic"))
sys.path.insert(0, str(ROOT))
import run  # noqa: E402
from model.search import search  # noqa: E402

REFCLK_PS = 31250


def result(**changes):
    """A passing result of a plain search that ends at code 14 in the high band."""
    values = {"id": 0, "code": 14, "even": 0, "odd": 1, "done": 1, "rises": 1, "after_ns": 4800.0,
              "overlap": 0, "moves": 0, "unknown": 0, "reset_bad": 0, "gap_ps": -1.0, "slips": 0,
              "even_closes": 0, "odd_closes": 1, "opens": 0, "reclose_ps": -1.0}
    values.update(changes)
    return values


def stuck_result(**changes):
    """A passing result of a high-band wake whose oscillator stays in the low band."""
    values = result(code=16, done=0, rises=0, after_ns=-1.0, odd_closes=12, opens=11, reclose_ps=62500.0)
    values.update(changes)
    return values


def fixed_search(code):
    return lambda freqs_hz, tgt, win, phase, band: (1, code)


def judged(scenario, got, code=14):
    table = {0: [1.8e9] * 32, 1: [2.4e9] * 32}
    return run.judge([scenario], {scenario.id: got}, table, fixed_search(code))


# the table

def test_table_reads_both_bands():
    table = run.load_table(run.TABLE)
    assert sorted(table) == [0, 1] and all(len(values) == 32 for values in table.values())
    # higher code, lower frequency; codes 1 and 30 within 0.5% of the coverage bench's band ends at tt
    assert all(a > b for values in table.values() for a, b in zip(values, values[1:]))
    assert table[0][1] == pytest.approx(1.989e9, rel=5e-3) and table[0][30] == pytest.approx(1.577e9, rel=5e-3)
    assert table[1][1] == pytest.approx(2.649e9, rel=5e-3) and table[1][30] == pytest.approx(2.201e9, rel=5e-3)


def test_table_garbled_or_missing_fails(tmp_path):
    with pytest.raises(run.BenchError, match="cannot read"):
        run.load_table(CASES / "logic_table_garbled.json")
    with pytest.raises(run.BenchError, match="cannot read"):
        run.load_table(tmp_path / "absent.json")
    short = json.loads(run.TABLE.read_text())
    short["freqs_hz"]["0"] = short["freqs_hz"]["0"][:31]
    (tmp_path / "short.json").write_text(json.dumps(short))
    with pytest.raises(run.BenchError, match="31 frequencies"):
        run.load_table(tmp_path / "short.json")
    mhz = json.loads(run.TABLE.read_text())
    mhz["freqs_hz"]["1"] = [value / 1e6 for value in mhz["freqs_hz"]["1"]]
    (tmp_path / "mhz.json").write_text(json.dumps(mhz))
    with pytest.raises(run.BenchError, match="outside"):
        run.load_table(tmp_path / "mhz.json")


# the bench's output

def test_results_read_every_field():
    results = run.parse_results((CASES / "logic_results.txt").read_text(), [0, 1, 2])
    assert [results[i]["code"] for i in (0, 1, 2)] == [19, 18, 19]
    assert results[1]["after_ns"] == pytest.approx(4762.875)
    assert (results[0]["even"], results[0]["odd"], results[0]["gap_ps"]) == (1, 0, -1.0)
    assert (results[2]["even_closes"], results[2]["odd_closes"], results[2]["opens"]) == (1, 0, 0)
    assert results[2]["reclose_ps"] == -1.0


def test_results_missing_or_garbled_fail():
    text = (CASES / "logic_results.txt").read_text()
    with pytest.raises(run.BenchError, match="END"):
        run.parse_results(text.replace("END 3", ""), [0, 1, 2])
    with pytest.raises(run.BenchError, match="2 of 3"):
        run.parse_results("\n".join(line for line in text.splitlines() if not line.startswith("R 2 ")), [0, 1, 2])
    with pytest.raises(run.BenchError, match="unreadable"):
        run.parse_results(text.replace("R 1 18 1 0", "R 1 x 1 0"), [0, 1, 2])
    with pytest.raises(run.BenchError, match="unreadable"):
        run.parse_results(text.replace(" 4762.875", ""), [0, 1, 2])
    with pytest.raises(run.BenchError, match="unreadable"):
        run.parse_results(text.replace("R 1 18 1 0 1 1 4762.875 0 0 0 0 -1.0 0 1 0 0 -1.0",
                                       "R 1 18 1 0 1 1 4762.875 0 0 0 0 -1.0 0"), [0, 1, 2])
    with pytest.raises(run.BenchError, match="twice"):
        run.parse_results(text.replace("R 2 19", "R 1 19"), [0, 1, 2])
    with pytest.raises(run.BenchError, match="says"):
        run.parse_results("ERROR table lacks band 1 code 3\n" + text, [0, 1, 2])


def test_reset_figures_and_their_absence():
    assert run.parse_reset((CASES / "logic_reset.txt").read_text()) == (5909, 0, 0)
    with pytest.raises(run.BenchError, match="not all"):
        run.parse_reset("reset_unknowns = 0\nreset_checks = 12\n")
    with pytest.raises(run.BenchError, match="unreadable"):
        run.parse_reset("reset_unknowns = none\nreset_wrong = 0\nreset_checks = 12\n")
    with pytest.raises(run.BenchError, match="no samples"):
        run.parse_reset("reset_unknowns = 0\nreset_wrong = 0\nreset_checks = 0\n")


# scenarios and judging

def test_final_settings_and_band_moves():
    scenario = run.Scenario(0, "t", band=0, win=0, tgt=1800, phase_ppm=0,
                            events=[(1000, run.TGT, 1750), (2000, run.WIN, 1), (3000, run.BAND, 1)])
    assert scenario.final() == (1, 1, 1750)
    assert scenario.band_moves_while_on()
    assert scenario.limit_ns() == 3 + 60000 + 2000
    # a band change while en is low, or to the same band, opens no pair
    asleep = run.Scenario(1, "t", 1, 0, 2440, 0, events=[(1000, run.EN, 0), (1100, run.BAND, 0), (1400, run.EN, 1)])
    assert not asleep.band_moves_while_on() and asleep.final() == (0, 0, 2440)
    same = run.Scenario(2, "t", 1, 0, 2440, 0, events=[(200, run.BAND, 1)])
    assert not same.band_moves_while_on()


def test_scenarios_cover_both_bands_and_windows():
    found = run.scenarios()
    grid = [(each.band, each.win, each.tgt) for each in found if each.label == "grid"]
    assert len(grid) == 2 * (201 + 161) == len(set(grid))
    assert (0, 1, 1700) in grid and (0, 0, 1900) in grid and (1, 1, 2360) in grid and (1, 0, 2520) in grid
    assert all(1000 <= each.phase_ppm < 999000 for each in found)
    assert run.scenarios()[5].phase_ppm == found[5].phase_ppm   # fixed seed
    assert {"band_after_en", "en_low", "tgt_change", "win_change", "band_change", "out_of_band", "stuck"} <= {
        each.label for each in found}
    stuck = [(each.band, each.win) for each in found if each.stuck]
    assert sorted(stuck) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert all(each.label == "stuck" for each in found if each.stuck)


def test_judge_passes_a_right_search():
    scenario = run.Scenario(0, "t", 1, 0, 2440, 500000)
    assert judged(scenario, result()) == (9, [])


@pytest.mark.parametrize("changes", [
    {"code": 13}, {"code": 15}, {"done": 0}, {"rises": 2}, {"rises": 0}, {"even": 1, "odd": 0},
    {"even": 1}, {"odd": 0}, {"overlap": 1}, {"moves": 1}, {"unknown": 3}, {"reset_bad": 1},
    {"after_ns": 6001.0}, {"after_ns": -1.0}, {"slips": 1}])
def test_judge_catches_each_wrong_figure(changes):
    scenario = run.Scenario(0, "t", 1, 0, 2440, 500000)
    checks, failures = judged(scenario, result(**changes))
    assert checks == 9 and len(failures) == 1


def test_judge_holds_the_low_band_and_full_window():
    scenario = run.Scenario(0, "t", 0, 1, 1800, 500000)
    assert judged(scenario, result(even=1, odd=0, after_ns=57400.0))[1] == []
    assert len(judged(scenario, result(even=1, odd=0, after_ns=60001.0))[1]) == 1
    assert len(judged(scenario, result())[1]) == 1                       # the high band's pair


def test_judge_passes_a_stuck_wake_that_keeps_retrying():
    for band, closes in ((1, {"odd_closes": 12}), (0, {"even_closes": 12, "odd_closes": 0})):
        scenario = run.Scenario(0, "stuck", band, 0, 2440, 500000, stuck=1)
        got = stuck_result(even=1 - band, odd=band, **closes)
        assert judged(scenario, got) == (9, [])


@pytest.mark.parametrize("changes", [
    {"done": 1}, {"rises": 1}, {"even_closes": 1}, {"opens": 2}, {"odd_closes": 10},
    {"reclose_ps": REFCLK_PS - 1}, {"reclose_ps": -1.0}, {"overlap": 1}, {"unknown": 1}, {"reset_bad": 1},
    {"slips": 1}])
def test_judge_catches_a_stuck_wake_that_ends_or_closes_the_other_pair(changes):
    scenario = run.Scenario(0, "stuck", 1, 0, 2440, 500000, stuck=1)
    checks, failures = judged(scenario, stuck_result(**changes))
    assert checks == 9 and len(failures) >= 1
    # the low band's wake reads its own pair's closings
    scenario = run.Scenario(0, "stuck", 0, 0, 1830, 500000, stuck=1)
    assert len(judged(scenario, stuck_result(even=1, odd=0))[1]) == 2


def test_judge_asks_a_gap_of_one_refclk_cycle_on_a_band_change():
    scenario = run.Scenario(0, "t", 0, 0, 2440, 500000, events=[(200, run.BAND, 1)])
    assert judged(scenario, result(gap_ps=REFCLK_PS))[1] == []
    assert len(judged(scenario, result(gap_ps=REFCLK_PS - 1))[1]) == 1
    assert len(judged(scenario, result(gap_ps=-1.0))[1]) == 1


def test_expected_codes_search_the_commanded_band_at_the_phase():
    seen = []

    def recording(freqs_hz, tgt, win, phase, band):
        seen.append((freqs_hz, tgt, win, phase, band))
        return 1, 7

    table = {0: [1.8e9 - 1e7 * code for code in range(32)], 1: [2.4e9 - 1e7 * code for code in range(32)]}
    assert run.expected_codes(table, 0, 1, 2440, 0.25, recording) == {7}
    assert all(freqs is table for freqs, _, _, _, _ in seen)
    assert {(tgt, win, band) for _, tgt, win, _, band in seen} == {(2440, 1, 0)}
    assert sorted(phase for _, _, _, phase, _ in seen) == pytest.approx([0.25 - run.PHASE_SLACK, 0.25,
                                                                        0.25 + run.PHASE_SLACK])


def test_expected_codes_follow_the_pin_into_the_other_side_of_the_split():
    # a low-band pin with a high-band target: the low band's code 0, not the high band's search
    table = {0: [2.0e9 - 1e7 * code for code in range(32)], 1: [2.7e9 - 1.2e7 * code for code in range(32)]}
    assert run.expected_codes(table, 0, 1, 2440, 0.25, search) == {0}
    assert run.expected_codes(table, 1, 1, 1800, 0.25, search) == {31}
    assert run.expected_codes(table, 1, 1, 2460, 0.25, search) == {20}


def test_expected_codes_take_either_side_of_a_count_step():
    # a search whose code steps at phase 0.5
    stepped = lambda freqs_hz, tgt, win, phase, band: (0, 9 if phase >= 0.5 else 8)
    table = {0: [1.8e9] * 32, 1: [2.4e9] * 32}
    assert run.expected_codes(table, 0, 0, 1800, 0.1, stepped) == {8}
    assert run.expected_codes(table, 0, 0, 1800, 0.9, stepped) == {9}
    assert run.expected_codes(table, 0, 0, 1800, 0.5 - run.PHASE_SLACK / 2, stepped) == {8, 9}
    assert run.expected_codes(table, 0, 0, 1800, 0.5 + run.PHASE_SLACK / 2, stepped) == {8, 9}
    assert run.expected_codes(table, 0, 0, 1800, 0.5 - 2 * run.PHASE_SLACK, stepped) == {8}


# both benches in Icarus, a few scenarios

@pytest.fixture(scope="module")
def table():
    return run.load_table(run.TABLE)


def chosen(table):
    """Grid searches whose code moves with the phase: the model's at 0.3 and at 0.8 differ."""
    picked = []
    for win, band, tgt in ((0, 1, t) for t in range(2360, 2521)):
        both = {0: table[band], 1: table[band]}
        if search(both, tgt, win, 0.3)[1] != search(both, tgt, win, 0.8)[1]:
            picked.append(run.Scenario(len(picked), "grid", band, win, tgt, 300000, 7250))
        if len(picked) == 3:
            break
    picked.append(run.Scenario(len(picked), "band_after_en", 0, 0, 2440, 800000, 0, [(200, run.BAND, 1)]))
    picked.append(run.Scenario(len(picked), "en_low", 0, 0, 1830, 800000, 1000,
                               [(1700000, run.EN, 0), (2000000, run.EN, 1)]))
    return picked


def bench(tmp_path, table, found, rtl=run.RTL):
    run.write_table(table, tmp_path / "table.txt")
    run.write_stimulus(found, tmp_path / "stimulus.txt")
    text = run.simulate(tmp_path, run.HERE / "logic_tb.sv", rtl,
                        [f"+table={tmp_path / 'table.txt'}", f"+stimulus={tmp_path / 'stimulus.txt'}"])
    return run.parse_results(text, [each.id for each in found])


def test_bench_finds_the_models_code_at_its_phase(tmp_path, table):
    found = chosen(table)
    assert len(found) == 5
    results = bench(tmp_path, table, found)
    assert run.judge(found, results, table, search) == (9 * 5 + 1, [])
    # the same codes against the model at the other phase: the phase is what the bench sets
    shifted = lambda freqs_hz, tgt, win, phase, band: search(freqs_hz, tgt, win, (phase + 0.5) % 1.0, band)
    _, failures = run.judge(found[:3], results, table, shifted)
    assert len(failures) == 3
    assert results[3]["gap_ps"] >= REFCLK_PS and (results[3]["even"], results[3]["odd"]) == (0, 1)


def test_bench_holds_a_stuck_wake_without_done(tmp_path, table):
    found = [run.Scenario(0, "stuck", 1, 0, 2440, 300000, 7250, stuck=1),
             run.Scenario(1, "stuck", 0, 0, 1830, 700000, 0, stuck=1)]
    results = bench(tmp_path, table, found)
    assert run.judge(found, results, table, search) == (18, [])
    # 8 us at 22 refclk cycles a retry
    assert [results[i]["opens"] for i in (0, 1)] == [11, 11]
    assert (results[0]["odd_closes"], results[1]["even_closes"]) == (12, 12)
    # without the stuck oscillator the same wakes end in their bands
    for each in found:
        each.stuck = 0
    results = bench(tmp_path, table, found)
    assert all(results[i]["done"] == 1 and results[i]["opens"] == 0 for i in (0, 1))


def test_bench_stops_on_a_bad_table(tmp_path, table):
    (tmp_path / "table.txt").write_text("0 0 2e9\n")
    run.write_stimulus(chosen(table)[:1], tmp_path / "stimulus.txt")
    with pytest.raises(run.BenchError, match="lacks band 0 code 1"):
        run.simulate(tmp_path, run.HERE / "logic_tb.sv", run.RTL,
                     [f"+table={tmp_path / 'table.txt'}", f"+stimulus={tmp_path / 'stimulus.txt'}"])


def test_bench_catches_the_planted_window_fault(tmp_path, table):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_full_window.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    found = [run.Scenario(i, "grid", 1, 1, tgt, 500000) for i, tgt in enumerate((2400, 2440, 2480))]
    results = bench(tmp_path, table, found, copy / "rtl" / "vinmode_cal.sv")
    _, failures = run.judge(found, results, table, search)
    assert any("code" in what for _, what in failures)


def test_reset_test_passes_and_catches_an_unreset_output(tmp_path):
    text = run.simulate(tmp_path, run.HERE / "reset_tb.sv", run.RTL)
    checks, unknowns, wrong = run.parse_reset(text)
    assert checks > 1000 and unknowns == 0 and wrong == 0
    broken = tmp_path / "vinmode_cal.sv"
    source = run.RTL.read_text()
    assert source.count("      done <= 1'b0;\n    end else begin") == 1
    broken.write_text(source.replace("      done <= 1'b0;\n    end else begin", "    end else begin"))
    checks, unknowns, wrong = run.parse_reset(run.simulate(tmp_path, run.HERE / "reset_tb.sv", broken))
    assert unknowns > 0


# the table's generator

def test_synthetic_table_puts_codes_1_and_30_on_the_ends():
    import make_table
    values = make_table.band_table(2.0e9, 1.6e9)
    assert values[1] == pytest.approx(2.0e9) and values[30] == pytest.approx(1.6e9)
    # (2.0/1.6)^2 = 1.5625 = (C0 + 30 Cu)/(C0 + Cu), so C0 = 50.556 Cu and
    # f(0) = 2.0 GHz * sqrt(51.556/50.556) = 2.01968 GHz
    assert values[0] == pytest.approx(2.01968e9, rel=1e-5)
    assert all(a > b for a, b in zip(values, values[1:]))


def test_table_from_a_model_run_and_only_at_tt(tmp_path):
    import make_table
    run_json = {"corner": "tt", "bands": {"low": {"f_hz": [1.8e9 - 1e7 * c for c in range(32)]},
                                          "high": {"f_hz": [2.5e9 - 1e7 * c for c in range(32)]}}}
    (tmp_path / "model.json").write_text(json.dumps(run_json))
    make_table.main(["make_table.py", "--from-model", str(tmp_path / "model.json"), "--out", str(tmp_path / "t.json")])
    table = run.load_table(tmp_path / "t.json")
    assert table[0][3] == 1.77e9 and table[1][31] == 2.19e9
    run_json["corner"] = "ff_hot"
    (tmp_path / "model.json").write_text(json.dumps(run_json))
    with pytest.raises(SystemExit):
        make_table.main(["make_table.py", "--from-model", str(tmp_path / "model.json"), "--out", str(tmp_path / "t.json")])
