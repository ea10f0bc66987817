#!/usr/bin/env python3
"""Run each block's shortest bench at the six crossings and write their record.

Cases 5 and 6 move resistors and capacitors apart, which no corner of the kit
or of the sign-off command does, so each takes the command's deck for the case
with the same transistors, supply and temperature and swaps its
resistor-capacitor files for the kit's matching ones.
"""

import argparse
import concurrent.futures
import datetime
import hashlib
import os
import re
import resource
import shlex
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

# name, process, vdd, temp, res, cap, and for a swapped case the case whose deck it takes
CASES = [
    ("ss_cold_rc_high", "ss", 1.62, -40, "high", "high", None),
    ("ff_hot_rc_low", "ff", 1.98, 85, "low", "low", None),
    ("ff_hot_1v62", "ff", 1.62, 85, "typical", "typical", None),
    ("ss_hot_1v62", "ss", 1.62, 85, "typical", "typical", None),
    ("ff_hot_rlow_chigh", "ff", 1.98, 85, "low", "high", "ff_hot_rc_low"),
    ("ss_cold_rhigh_clow", "ss", 1.62, -40, "high", "low", "ss_cold_rc_high"),
]

# longest first, so that three runs at once finish together
BENCHES = ["coverage_ends", "startup", "prescaler", "power", "phase_noise", "powerdown",
           "lobuf", "tail", "buffer", "coil", "polsw", "bank"]

# the specification's rows read their figures from the full coverage sweep;
# coverage_ends prints the same band ends from codes 0, 1, 30 and 31 alone
ROW_BENCH = {"coverage_ends": "coverage"}

# rows that the specification states at one corner only
HELD_AT = {
    "power": ("typical only", lambda case: False),
    "powerdown": ("fast and 85 C", lambda case: case[1] == "ff" and case[3] == 85),
}

# block budgets (architecture), as bench, figure, bound, limit, what
BUDGETS = [
    # the polarity gates' resistance is shown, not judged: their budget is the locking range
    ("coverage_ends", "low_top_margin_pct", "min", 1.0, "band end, 1% spare at every crossing"),
    ("coverage_ends", "low_bottom_margin_pct", "min", 1.0, "band end, 1% spare at every crossing"),
    ("coverage_ends", "high_top_margin_pct", "min", 1.0, "band end, 1% spare at every crossing"),
    ("coverage_ends", "high_bottom_margin_pct", "min", 1.0, "band end, 1% spare at every crossing"),
    ("tail", "i_ma", "max", 5.5, "tail current, stated at tt"),
    ("tail", "t90_ns", "max", 40, "tail at 90% within 40 ns of en (start-up)"),
    ("tail", "ref_ua", "min", 150, "tail reference current"),
    ("tail", "vct_v", "max", 0.6, "tank rest voltage (gm budget)"),
    ("bank", "ratio", "min", 3.5, "bank unit on/off ratio"),
    ("bank", "q_on", "min", 30, "bank unit Q on, 2.5 GHz"),
    ("lobuf", "idd_ma", "max", 0.8, "LO buffer current, stated at tt"),
]
STATED_AT_ONE_CORNER = {("tail", "i_ma"), ("lobuf", "idd_ma")}

# the limit, in minutes, of a swapped-passive run whose bench gives no minutes of its own
DEFAULT_MINUTES = 30

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!|(\w+) *= +failed *$)")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def describe(case):
    name, process, vdd, temp, res, cap, _ = case
    passives = "passives typical" if res == cap == "typical" else f"res {res}, cap {cap}"
    return f"{process}, {temp:g} C, {vdd:g} V, {passives}"


def folder(out, case_name, bench):
    return out / case_name / bench / "spec" / bench / case_name


def run_timed(command, log, cpu_bound=None, **options):
    """Run a command to its end, or for a cpu_bound in CPU seconds; returns its exit code and the CPU seconds of it and its children."""
    def bounded():
        resource.setrlimit(resource.RLIMIT_CPU, (cpu_bound, cpu_bound + 10))

    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT,
                                   preexec_fn=bounded if cpu_bound else None, **options)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def snapshot(root, place):
    """A copy of the tree's sources, so that edits made while the run goes on cannot mix two states in one record."""
    listed = subprocess.run(["git", "-C", str(root), "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            capture_output=True, text=True)
    names = listed.stdout.split("\0") if listed.returncode == 0 else [
        str(path.relative_to(root)) for path in root.rglob("*") if path.is_file() and "build" not in path.relative_to(root).parts]
    for name in filter(None, names):
        if (root / name).is_file():
            (place / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(root / name, place / name)


def run_signoff(tree, config, out, case, bench):
    """Cases 1 to 4: the sign-off command, one ngspice thread, no mismatch sample."""
    place = out / case[0] / bench
    place.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", case[0], "--samples", "0", "-j", "1", "--out", str(place)]
    code, cpu = run_timed(command, out / case[0] / f"{bench}.signoff.log", cwd=tree)
    return {"command": " ".join(command), "exit": code, "cpu": cpu}


def swap_passives(deck, res, cap):
    """The deck with the kit's files for these resistor and capacitor corners, and the count of lines changed."""
    rules = [(r"(continuous/parameters_res_)\w+?(\.spice)", rf"\g<1>{res}\2"),
             (r"(continuous/parameters_cap_)\w+?(\.spice)", rf"\g<1>{cap}\2"),
             (r"(rescap/res_)\w+?(__cap_)\w+?((__lin)?\.spice)", rf"\g<1>{res}\g<2>{cap}\3")]
    changed = 0
    for pattern, replacement in rules:
        deck, count = re.subn(pattern, replacement, deck)
        changed += count
    return deck, changed


def last_words(log):
    """The last line that a run printed before ngspice's own closing line, which says why a deck quit."""
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()] if log.exists() else []
    lines = [line for line in lines if not line.startswith("ngspice-") or not line.endswith("done")]
    return lines[-1][:200] if lines else "nothing"


def run_swapped(tree, out, case, bench, entry):
    """Cases 5 and 6: the nearest case's deck with its resistor-capacitor files swapped."""
    source, target = folder(out, case[6], bench), folder(out, case[0], bench)
    if target.parent.parent.parent.exists():
        shutil.rmtree(target.parent.parent.parent)
    if not (source / "run.sp").exists():
        return {"exit": None, "cpu": 0.0, "fault": f"no deck from {case[6]} to start from"}
    shutil.copytree(source, target, symlinks=True, ignore=shutil.ignore_patterns("*.log", "*.log.cmd", "*.txt"))
    init = target.parent.parent.parent / "spice"
    init.mkdir()
    shutil.copy(out / case[6] / bench / "spice" / ".spiceinit", init)

    deck, changed = swap_passives((target / "run.sp").read_text(), case[4], case[5])
    if changed != 4:
        return {"exit": None, "cpu": 0.0, "fault": f"{changed} resistor-capacitor lines swapped in the deck, not 4"}
    deck = re.sub(r"(?m)\A\* .*$", f"* run at {describe(case)}, from the deck of {case[6]}", deck)
    (target / "run.sp").write_text(deck)

    # the command bounds its own runs by wall-clock minutes; this one gets as many CPU seconds,
    # for a deck that has no bound of its own on a transient that stops advancing
    bound = 60 * entry.get("minutes", DEFAULT_MINUTES)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(init.resolve()), "PDK": "sky130A"}
    code, cpu = run_timed(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], target / "run.log", bound, cwd=target, env=environment)
    result = {"command": f"cd {target} && ngspice -b run.sp", "exit": code, "cpu": cpu}
    faults = []
    # without the command's start-up file ngspice runs without the kit's compatibility mode, and its figures move
    if "Compatibility modes selected" not in (target / "run.log").read_text(errors="replace"):
        faults.append("ngspice did not read the start-up file of the command")
    if code in (-signal.SIGXCPU, -signal.SIGKILL):
        faults.append(f"stopped at its bound of {bound} CPU seconds, still running; last printed: {last_words(target / 'run.log')}")
    elif code != 0:
        faults.append(f"last printed: {last_words(target / 'run.log')}")
    if faults:
        result["fault"] = "; ".join(faults)
    post = entry.get("post")
    if code == 0 and post:
        told = {"SIGNOFF_DIR": str(target), "SIGNOFF_CORNER": case[0], "SIGNOFF_PROCESS": case[1],
                "SIGNOFF_VDD": str(case[2]), "SIGNOFF_TEMP": str(case[3]), "SIGNOFF_SEED": ""}
        code, more = run_timed(["bash", "-e", "-o", "pipefail", "-c", post], target / "post.log", cwd=tree, env=environment | told)
        result.update(post_exit=code, cpu=cpu + more)
    return result


def read_run(place, deck_figures):
    """Figures printed by the deck (and its post script), and what makes the run worthless."""
    faults, figures, notes = [], {}, []
    log = place / "run.log"
    if not log.exists():
        return figures, ["no run.log was written"], notes
    text = log.read_text(errors="replace")
    faults += [f"ngspice: {line.strip()[:120]}" for line in text.splitlines() if ERROR.search(line)][:2]
    faults += [f"failed measure {next(filter(None, match.groups()))}" for match in FAILED_MEASURE.finditer(text)]
    if "Doing analysis at TEMP" not in text:
        faults.append("the deck ran no analysis")
    if "Transient op finished" in text:
        notes.append("operating point only from the transient fallback")
    if steps := text.count("True gmin stepping completed"):
        notes.append(f"{steps} operating points converged only by true gmin stepping")
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in deck_figures:
            figures[match[1].lower()] = match[2]
    post = place / "post.log"
    if post.exists():
        for line in post.read_text(errors="replace").splitlines():
            match = VALUE.match(line)
            if match:
                figures[match[1].lower()] = match[2]
            elif "error" in line.lower():
                faults.append(f"post: {line.strip()[:120]}")
    return figures, faults, notes


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if value == value else None


def limits_of(rows, bench, figure, case):
    """(limit text, source, whether it holds here) for each row and budget on this figure."""
    found = []
    key = f"{ROW_BENCH.get(bench, bench)}.{figure}"
    for row in rows:
        if row.get("figure") != key:
            continue
        held = HELD_AT.get(row["name"])
        for bound, sign in (("min", ">="), ("max", "<=")):
            if bound in row:
                source = f"row {row['name']}" + " (stretch)" * row.get("stretch", False)
                here = True if held is None else held[1](case)
                found.append((bound, row[bound], f"{sign} {row[bound]:g} {row.get('unit', '')}".strip(),
                              source + ("" if here else f", held at {held[0]}"), here and not row.get("stretch", False)))
    for name, what, bound, limit, text in BUDGETS:
        if (name, what) == (bench, figure):
            here = (bench, figure) not in STATED_AT_ONE_CORNER
            found.append((bound, limit, f"{'>=' if bound == 'min' else '<='} {limit:g}", f"budget: {text}", here))
    return found


def judge(value, bound, limit):
    return value >= limit if bound == "min" else value <= limit


def commit_of(root, tree, told, record):
    """The commit, and for a dirty tree a fingerprint of its uncommitted files as copied."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return told or "not a git checkout"
    status = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=all"],
                            capture_output=True, text=True).stdout
    changed = sorted({line[3:].split(" -> ")[-1] for line in status.split("\n") if line.strip()} - {record})
    if not changed:
        return f"{head}, clean"
    fingerprint = hashlib.sha256()
    for name in changed:
        fingerprint.update(name.encode() + ((tree / name).read_bytes() if (tree / name).is_file() else b"deleted"))
    folders = sorted({name.split("/")[0] + "/" * ("/" in name) for name in changed})
    return (f"{head} with uncommitted changes (fingerprint {fingerprint.hexdigest()[:12]} of {len(changed)} changed or new files, "
            f"in {', '.join(folders)})")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", default="crossings/vinmode_crossings.toml")
    parser.add_argument("--record", default="docs/crossings.md")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one ngspice thread each")
    parser.add_argument("--source", help="what the tree is, where it is not a git checkout")
    parser.add_argument("--benches", help="a comma-separated subset, while checking the script")
    args = parser.parse_args()

    root, out = Path.cwd(), Path(args.out).resolve()
    benches = args.benches.split(",") if args.benches else BENCHES
    if out.exists():
        shutil.rmtree(out)
    tree = out / "tree"
    tree.mkdir(parents=True)
    started, clock = datetime.datetime.now(datetime.timezone.utc), time.monotonic()
    snapshot(root, tree)
    state = commit_of(root, tree, args.source, args.record)

    settings = tomllib.loads((tree / "signoff/vinmode.toml").read_text())
    decks = {entry["name"]: entry for entry in settings.get("bench", [])}
    # drawn cells: their layouts and extractions are build products, so they are copied as built
    built = []
    for cell in settings.get("cell", []):
        for key in ("layout", "extracted"):
            if key in cell and (root / cell[key]).is_file():
                (tree / cell[key]).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(root / cell[key], tree / cell[key])
                stamp = datetime.datetime.fromtimestamp((root / cell[key]).stat().st_mtime, datetime.timezone.utc)
                digest = hashlib.sha256((root / cell[key]).read_bytes()).hexdigest()[:12]
                built.append(f"`{cell[key]}` (written {stamp:%H:%M:%S} UTC, sha256 {digest})")
    config = tomllib.loads((tree / args.config).read_text())
    decks |= {entry["name"]: entry for entry in config.get("bench", [])}
    rows = tomllib.loads((tree / "signoff/vinmode.limits.toml").read_text())["spec"]

    def chain(bench, case):
        results = [(case[0], run_signoff(tree, args.config, out, case, bench))]
        for other in CASES:
            if other[6] == case[0]:
                results.append((other[0], run_swapped(tree, out, other, bench, decks[bench])))
        return bench, results

    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(chain, bench, case) for bench in benches for case in CASES if case[6] is None]
        for job in concurrent.futures.as_completed(jobs):
            bench, done = job.result()
            for name, result in done:
                results[(name, bench)] = result
                print(f"{name} {bench}: exit {result.get('exit')}, {result['cpu']:.1f} s CPU", flush=True)
    wall = time.monotonic() - clock
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu.ru_utime + cpu.ru_stime

    lines = [
        "# Crossings",
        "",
        f"Generated by `crossings/run.py`; edit the script, not this file. Tree: {state}, "
        f"copied to `{tree.relative_to(root) if tree.is_relative_to(root) else tree}` at the start and simulated there"
        + (f", with the layout {', '.join(built)} as built. " if built else ". ") +
        f"Run on {started:%Y-%m-%d %H:%M} UTC by `{shlex.join(['python3', *sys.argv])}` in `{root}`.",
        "",
        "Each block's shortest bench ran once at each crossing, one ngspice thread a run and no mismatch sample. "
        "Cases 1 to 4 are corners of `crossings/vinmode_crossings.toml` run by `signoff sim`. "
        "Cases 5 and 6 are the decks that the command wrote for cases 2 and 1, with the kit's resistor and capacitor files "
        "(`continuous/parameters_res_*`, `parameters_cap_*`, `rescap/res_*__cap_*`) swapped for the crossing's and run by ngspice directly. "
        "A figure is judged against every row of the specification and block budget on it; a row that the specification "
        "states at another corner, and a stretch row, are shown and not judged. A run that crashed or whose measure failed "
        "is a failure, never a pass.",
        "",
        f"CPU time of the whole run: {cpu / 60:.1f} CPU-minutes ({cpu:.0f} s), {wall / 60:.1f} minutes of wall time "
        f"with {args.jobs} runs at once. CPU seconds of each run, with the sign-off command's own share in cases 1 to 4:",
        "",
        "| bench | " + " | ".join(f"case {index}" for index in range(1, len(CASES) + 1)) + " |",
        "|---|" + "---|" * len(CASES),
    ]
    for bench in benches:
        lines.append(f"| {bench} | " + " | ".join(f"{results.get((case[0], bench), {'cpu': 0})['cpu']:.0f}" for case in CASES) + " |")
    lines.append("")
    summary, tables, failed = [], [], 0
    for number_of_case, case in enumerate(CASES, 1):
        tables += [f"## Case {number_of_case}: {case[0]}", "", f"{describe(case)}."
                   + (f" Deck of {case[6]} with its passives swapped." if case[6] else ""), "",
                   "| bench | figure | value | limit | row or budget | status |", "|---|---|---|---|---|---|"]
        case_cpu = 0.0
        for bench in benches:
            result = results.get((case[0], bench), {"exit": None, "cpu": 0.0, "fault": "not run"})
            case_cpu += result["cpu"]
            place = folder(out, case[0], bench)
            deck = (place / "run.sp").read_text(errors="replace") if (place / "run.sp").exists() else ""
            declared = {name.lower() for name in re.findall(r'(?m)^\s*echo\s+"(\w+) = ', deck)}
            figures, faults, notes = read_run(place, declared)
            if "fault" in result:
                faults.insert(0, result["fault"])
            if result.get("post_exit"):
                faults.append(f"post script exit {result['post_exit']}")
            if result.get("exit") not in (0, None) and case[6]:
                faults.append(f"ngspice exit {result['exit']}")
            if case[6] is None:
                said = (out / case[0] / f"{bench}.signoff.log").read_text(errors="replace")
                verdict = re.search(rf"(?m)^{bench} {case[0]}: (.*)$", said)
                if not verdict:
                    faults.append("signoff: " + (said.strip().splitlines() or ["no output"])[-1][:160])
                elif "; see " in verdict[1] or "=none" in verdict[1]:
                    faults.append("signoff: " + verdict[1][:200])
            wanted = {figure for name, figure, *_ in BUDGETS if name == bench}
            wanted |= {row["figure"].split(".")[1] for row in rows if row["figure"].split(".")[0] == ROW_BENCH.get(bench, bench)}
            if not faults:
                faults += [f"{figure} not printed" for figure in sorted(wanted - figures.keys())]
            if faults:
                text = "; ".join(dict.fromkeys(faults)).replace("|", "/")
                tables.append(f"| {bench} | | | | | **run failed**: {text} |")
                summary.append(f"case {number_of_case} ({case[0]}), {bench}: run failed, {text}")
                failed += 1
            for figure, shown in figures.items():
                value = number(shown)
                checks = limits_of(rows, bench, figure, case)
                if not checks:
                    tables.append(f"| {bench} | {figure} | {shown} | | | no row |")
                for bound, limit, limit_text, source, here in checks:
                    if value is None:
                        status = "**not a number**"
                        summary.append(f"case {number_of_case} ({case[0]}), {bench}.{figure} = {shown} is not a number")
                    elif not here:
                        status = "not held here" + ("" if judge(value, bound, limit) else ", beyond it")
                    elif judge(value, bound, limit):
                        status = "meets"
                    else:
                        status = "**misses**"
                        summary.append(f"case {number_of_case} ({case[0]}), {bench}.{figure} = {shown} misses {limit_text} ({source})")
                    tables.append(f"| {bench} | {figure} | {shown} | {limit_text} | {source} | {status} |")
            for note in notes:
                tables.append(f"| {bench} | | | | | note: {note} |")
        tables += ["", f"CPU time of the case: {case_cpu / 60:.1f} CPU-minutes.", ""]
    lines += ["## Misses and failures", ""] + ([f"- {line}" for line in summary] or ["None."]) + [""] + tables
    record = Path(args.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines))
    print(f"wrote {record}: {len(summary)} misses and failures, {cpu / 60:.1f} CPU-minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
