"""The logic bench: rtl/vinmode_cal.sv in Icarus around the model, and its reset test.

    python3 bench/logic/run.py [--table FILE] [--work DIR] [--rtl FILE]

The self-checking bench (logic_tb.sv) runs the logic against a behavioural
oscillator whose LO per band and code comes from the table, over every 1 MHz
target of both bands (low 1700..1900, high 2360..2520 MHz) in both windows,
out-of-band targets, band, win and tgt changes mid-search and after done, en
falling mid-search, the band arriving 0.2 ns after en, and an oscillator stuck in
the other band. The oscillator sets pre's phase to the scenario's phase p (half
cycles of pre since its last edge) at each window's opening, so each count is
the model's both-edge count at p, and the found code must be the one that the model's
search (model/search.py) gives at p, for the final band, win and tgt. Only
where p lies within PHASE_SLACK of a count's step, where the simulator's
femtosecond grid could tip the count, does either side of the step pass.

Per scenario it also checks: done high and risen once after the last event; the
final band's pair closed and the other open; no overlap of the pairs; a band
change opening both pairs for at least one refclk cycle; b steady while done is
high; no unknown output while en is high; code 16, done 0 and both pairs open
while en is low; en (or the last change) to done within 6 us (short window) or
60 us (full).

A stuck scenario's oscillator runs in the other band whatever pair is closed.
The logic must never raise done and never close that band's pair, and must open
both pairs and close the commanded one again at least MIN_RETRIES times, with
both open for a refclk cycle or more each time.

The reset test (reset_tb.sv) starts the logic with every register unknown.

Figures: checks, failures (failed checks of both), reset_checks, reset_unknowns.
Exits non-zero when a simulation fails or its output cannot be read.
"""

import argparse
import json
import math
import os
import random
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TABLE = HERE / "table_tt.json"
RTL = ROOT / "rtl" / "vinmode_cal.sv"

SEED = 20261222
LOW_TARGETS = range(1700, 1901)
HIGH_TARGETS = range(2360, 2521)
REFCLK_PS = 31250
MIN_RETRIES = 3
WAKE_LIMIT_NS = {0: 6000, 1: 60000}
# a phase this close to a count's step may read either count on the simulator's grid
PHASE_SLACK = 2e-6
BAND, WIN, TGT, EN = 0, 1, 2, 3
RESULT_FIELDS = ("id", "code", "even", "odd", "done", "rises", "after_ns", "overlap", "moves", "unknown",
                 "reset_bad", "gap_ps", "slips", "even_closes", "odd_closes", "opens", "reclose_ps")
REAL_FIELDS = ("after_ns", "gap_ps", "reclose_ps")


class BenchError(Exception):
    """A simulation that failed or printed what cannot be read."""


@dataclass
class Scenario:
    id: int
    label: str
    band: int
    win: int
    tgt: int
    phase_ppm: int
    offset_ps: int = 0
    events: list = field(default_factory=list)   # (at_ps after en rises, kind, value)
    stuck: int = 0                               # 1: the oscillator runs in the other band

    def final(self):
        """band, win, tgt after the last event."""
        settings = {BAND: self.band, WIN: self.win, TGT: self.tgt}
        for _, kind, value in self.events:
            if kind != EN:
                settings[kind] = value
        return settings[BAND], settings[WIN], settings[TGT]

    def band_moves_while_on(self):
        """True if a band event changes the band while en is high."""
        band, on = self.band, True
        for _, kind, value in self.events:
            if kind == EN:
                on = bool(value)
            elif kind == BAND:
                if on and value != band:
                    return True
                band = value
        return False

    def limit_ns(self):
        last_ns = max([at // 1000 for at, _, _ in self.events], default=0)
        slowest = max([self.win] + [value for _, kind, value in self.events if kind == WIN])
        return last_ns + WAKE_LIMIT_NS[slowest] + 2000


def load_table(path):
    """{0: 32 low-band frequencies in Hz, 1: 32 high-band} from the table JSON."""
    try:
        data = json.loads(Path(path).read_text())
        raw = data["freqs_hz"]
        table = {band: [float(value) for value in raw[str(band)]] for band in (0, 1)}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read the table {path}: {error}") from error
    for band, values in table.items():
        if len(values) != 32:
            raise BenchError(f"the table {path} holds {len(values)} frequencies for band {band}, not 32")
        if not all(math.isfinite(value) and 1e8 < value < 1e10 for value in values):
            raise BenchError(f"the table {path} holds a frequency outside 0.1 to 10 GHz for band {band}")
    return table


def scenarios(seed=SEED):
    """Every scenario of the bench, with fixed-seed phases and en offsets."""
    rng = random.Random(seed)
    found = []

    def add(label, band, win, tgt, events=(), stuck=0):
        found.append(Scenario(len(found), label, band, win, tgt, rng.randrange(1000, 999000),
                              rng.randrange(0, REFCLK_PS, 250), list(events), stuck))

    for win in (0, 1):
        for band, targets in ((0, LOW_TARGETS), (1, HIGH_TARGETS)):
            for tgt in targets:
                add("grid", band, win, tgt)

    # out of band: past both ends of each band, the other band, the band split, the 12-bit ends
    for win in (0, 1):
        for tgt in (0, 1000, 1500, 1560, 1699, 1901, 2015, 2100, 2440, 4095):
            add("out_of_band", 0, win, tgt)
        for tgt in (0, 1500, 1830, 2100, 2180, 2359, 2521, 2680, 3000, 4095):
            add("out_of_band", 1, win, tgt)

    # changes mid-search and after done: times in ns after en rises
    times_ns = {0: (400, 900, 1700, 2600, 3500, 4400, 5500), 1: (1000, 9000, 23000, 40000, 52000, 57000, 59000)}
    for win in (0, 1):
        for at_ns in times_ns[win]:
            at = at_ns * 1000 + rng.randrange(0, REFCLK_PS, 250)
            add("tgt_change", 1, win, rng.choice(HIGH_TARGETS), [(at, TGT, rng.choice(HIGH_TARGETS))])
            add("tgt_change", 0, win, rng.choice(LOW_TARGETS), [(at, TGT, rng.choice(LOW_TARGETS))])
            add("win_change", 1, win, rng.choice(HIGH_TARGETS), [(at, WIN, 1 - win)])
            add("band_change", 0, win, rng.choice(LOW_TARGETS), [(at, BAND, 1)])
            add("band_change", 1, win, rng.choice(HIGH_TARGETS), [(at, BAND, 0)])
            add("channel_change", 0, win, rng.choice(LOW_TARGETS),
                [(at, BAND, 1), (at, TGT, rng.choice(HIGH_TARGETS))])
            add("en_low", 1, win, rng.choice(HIGH_TARGETS), [(at, EN, 0), (at + 300000, EN, 1)])
            add("en_low_new_band", 1, win, rng.choice(HIGH_TARGETS),
                [(at, EN, 0), (at + 100000, BAND, 0), (at + 100000, TGT, rng.choice(LOW_TARGETS)),
                 (at + 400000, EN, 1)])

    # band arriving 0.2 ns after en, from either stale value
    for win in (0, 1):
        for stale, late, targets in ((0, 1, HIGH_TARGETS), (1, 0, LOW_TARGETS)):
            for _ in range(4):
                add("band_after_en", stale, win, rng.choice(targets), [(200, BAND, late)])

    # the other band whatever pair is closed
    for win in (0, 1):
        add("stuck", 0, win, rng.choice(LOW_TARGETS), stuck=1)
        add("stuck", 1, win, rng.choice(HIGH_TARGETS), stuck=1)
    return found


def write_stimulus(found, path):
    lines = []
    for each in found:
        lines.append(f"S {each.id} {each.band} {each.win} {each.tgt} {each.phase_ppm} {each.offset_ps} "
                     f"{each.limit_ns()} {each.stuck} {len(each.events)}")
        lines += [f"E {at} {kind} {value}" for at, kind, value in each.events]
    Path(path).write_text("\n".join(lines) + "\n")


def write_table(table, path):
    Path(path).write_text("".join(f"{band} {code} {table[band][code]!r}\n" for band in (0, 1) for code in range(32)))


def parse_results(text, expected_ids):
    """{id: {field: value}} from the bench's R lines; the END line must count them all."""
    results = {}
    ended = None
    for line in text.splitlines():
        if line.startswith("ERROR"):
            raise BenchError(f"the logic bench says: {line}")
        if line.startswith("R "):
            words = line.split()[1:]
            if len(words) != len(RESULT_FIELDS):
                raise BenchError(f"unreadable result line: {line!r}")
            try:
                values = {name: float(word) if name in REAL_FIELDS else int(word)
                          for name, word in zip(RESULT_FIELDS, words)}
            except ValueError as error:
                raise BenchError(f"unreadable result line: {line!r}") from error
            if values["id"] in results:
                raise BenchError(f"scenario {values['id']} reported twice")
            results[values["id"]] = values
        elif line.startswith("END "):
            ended = int(line.split()[1])
    if ended is None:
        raise BenchError("the logic bench ended without its END line")
    missing = sorted(set(expected_ids) - set(results))
    if ended != len(results) or missing or len(results) != len(expected_ids):
        raise BenchError(f"the logic bench reported {len(results)} of {len(expected_ids)} scenarios "
                         f"(END {ended}; missing {missing[:5]})")
    return results


def expected_codes(table, band, win, tgt, phase, search):
    """The codes that the model's search gives at phase, and within PHASE_SLACK of it.

    The model searches the band that the pin commands, whatever band a user
    would choose for tgt.
    """
    phases = {phase, max(0.0, phase - PHASE_SLACK), min(1.0 - 1e-12, phase + PHASE_SLACK)}
    return {search(table, tgt, win, each, band)[1] for each in phases}


def stuck_rules(each, got):
    """The checks of a scenario whose oscillator runs in the other band."""
    closes = {0: got["even_closes"], 1: got["odd_closes"]}
    return [
        ("bench oscillator slipped at a window's opening", got["slips"] == 0),
        (f"done {got['done']} with {got['rises']} rises in the other band", got["done"] == 0 and got["rises"] == 0),
        (f"the other band's pair closed {closes[1 - each.band]} times", closes[1 - each.band] == 0),
        (f"{got['opens']} retries, at least {MIN_RETRIES} wanted", got["opens"] >= MIN_RETRIES),
        (f"the commanded pair closed {closes[each.band]} times for {got['opens']} openings",
         closes[each.band] >= got["opens"]),
        (f"pairs open {got['reclose_ps']:.0f} ps at a retry", got["reclose_ps"] >= REFCLK_PS),
        (f"{got['overlap']} overlaps of the pairs", got["overlap"] == 0),
        (f"{got['unknown']} unknown outputs while en was high", got["unknown"] == 0),
        (f"{got['reset_bad']} wrong levels while en was low", got["reset_bad"] == 0),
    ]


def judge(found, results, table, search):
    """(checks, failures): failures as (scenario, what) for every check that failed."""
    checks = 0
    failures = []
    for each in found:
        got = results[each.id]
        if each.stuck:
            rules = stuck_rules(each, got)
            checks += len(rules)
            failures += [(each, what) for what, passed in rules if not passed]
            continue
        band, win, tgt = each.final()
        codes = expected_codes(table, band, win, tgt, each.phase_ppm / 1e6, search)
        rules = [
            ("bench oscillator slipped at a window's opening", got["slips"] == 0),
            (f"code {got['code']} where the model gives {sorted(codes)}", got["code"] in codes),
            (f"done {got['done']} with {got['rises']} rises after the last change",
             got["done"] == 1 and got["rises"] == 1),
            (f"pairs even {got['even']} odd {got['odd']} for band {band}",
             (got["even"], got["odd"]) == (1 - band, band)),
            (f"{got['overlap']} overlaps of the pairs", got["overlap"] == 0),
            (f"b moved {got['moves']} times while done was high", got["moves"] == 0),
            (f"{got['unknown']} unknown outputs while en was high", got["unknown"] == 0),
            (f"{got['reset_bad']} wrong levels while en was low", got["reset_bad"] == 0),
            (f"done {got['after_ns']:.0f} ns after the last change", 0 < got["after_ns"] <= WAKE_LIMIT_NS[win]),
        ]
        if each.band_moves_while_on():
            rules.append((f"pairs open {got['gap_ps']:.0f} ps between bands", got["gap_ps"] >= REFCLK_PS))
        for what, passed in rules:
            checks += 1
            if not passed:
                failures.append((each, what))
    return checks, failures


def parse_reset(text):
    """(checks, unknowns, wrong) from the reset test's figures."""
    figures = {}
    for line in text.splitlines():
        if line.startswith("ERROR"):
            raise BenchError(f"the reset test says: {line}")
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("reset_"):
            try:
                figures[words[0]] = int(words[2])
            except ValueError as error:
                raise BenchError(f"unreadable reset figure: {line!r}") from error
    names = ("reset_checks", "reset_unknowns", "reset_wrong")
    if any(name not in figures for name in names):
        raise BenchError(f"the reset test printed {sorted(figures)}, not all of {list(names)}")
    if figures["reset_checks"] <= 0:
        raise BenchError("the reset test took no samples")
    return tuple(figures[name] for name in names)


def simulate(work, top, rtl, plusargs=()):
    """Compiles top with the RTL in Icarus and runs it; returns its output."""
    image = work / f"{top.stem}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(top), str(rtl)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on {top.name}:\n{built.stdout}{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=600)
    (work / f"{top.stem}.log").write_text(ran.stdout + ran.stderr)
    stopped = [line for line in ran.stdout.splitlines() if line.startswith(("ERROR", "FATAL"))]
    if ran.returncode != 0 or stopped:
        raise BenchError(f"vvp failed on {top.name} (exit {ran.returncode}): {' '.join(stopped)}\n"
                         f"{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def load_search(model_root):
    sys.path.insert(0, str(model_root))
    try:
        from model.search import count, search
    except ImportError as error:
        raise BenchError(f"cannot import model.search from {model_root}: {error}") from error
    # the bench's oscillator reads floor(f/8 * T_window + phase): the model must count alike
    for f_hz, win, phase, known in ((1.8e9, 0, 0.4, 112), (1.8e9, 0, 0.5, 113), (2.44e9, 1, 0.1, 2440),
                                    (2.44e9, 1, 0.0, 2440), (1.701e9, 1, 0.9, 1701), (2.5e9, 0, 0.7, 156),
                                    (2.5e9, 0, 0.8, 157)):
        if count(f_hz, win, phase) != known:
            raise BenchError(f"the model counts {count(f_hz, win, phase)} for {f_hz} Hz, window {win}, "
                             f"phase {phase}; the bench's oscillator gives {known}")
    return search


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--model", default=str(ROOT), help="folder that holds the model package")
    args = parser.parse_args(argv)
    work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)

    search = load_search(Path(args.model))
    table = load_table(args.table)
    found = scenarios()
    write_table(table, work / "table.txt")
    write_stimulus(found, work / "stimulus.txt")

    text = simulate(work, HERE / "logic_tb.sv", Path(args.rtl),
                    [f"+table={work / 'table.txt'}", f"+stimulus={work / 'stimulus.txt'}"])
    results = parse_results(text, [each.id for each in found])
    checks, failures = judge(found, results, table, search)

    reset_checks, reset_unknowns, reset_wrong = parse_reset(simulate(work, HERE / "reset_tb.sv", Path(args.rtl)))

    for each, what in failures[:30]:
        print(f"failed: scenario {each.id} {each.label} band {each.band} win {each.win} tgt {each.tgt} "
              f"phase {each.phase_ppm / 1e6:.6f} events {each.events}: {what}")
    if len(failures) > 30:
        print(f"failed: {len(failures) - 30} more")
    if reset_wrong:
        print(f"failed: reset test, {reset_wrong} wrong levels while en was low or searches without done")
    labels = sorted({each.label for each in found})
    print("scenarios: " + ", ".join(f"{label} {sum(each.label == label for each in found)}" for label in labels))
    print(f"checks = {checks}")
    print(f"failures = {len(failures) + reset_wrong}")
    print(f"reset_checks = {reset_checks}")
    print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
