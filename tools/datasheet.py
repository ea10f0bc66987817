#!/usr/bin/env python3
"""Write the datasheet's generated part and its plots from one sign-off run.

Reads, from the run folder of signoff/vinmode.toml (build/signoff/vinmode/spec):
  values.csv                          every row's figure, for the table (tools/results.py)
  coverage/CORNER/run.log             "freq band B code C F GHz", frequency against code
  startup/tt_sample_1/startup_*.txt   the start-up transient of the first sample at tt
  search_high/tt/search_wake.txt      en, done and the code's pins of the co-simulated wake
  model/CORNER_sample_N/model.json    the model's residual at each target (see model/)
  flow/*/command.log, logic/...       the logic's cells, area and power (figures "name = value")
and the core's own run for its area. Bench figures of no row (pushing) come from a
`signoff sim` run named on the command line. The generated block goes between the
markers of the target file; the plots go to the plot folder as PNG.
"""
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import results  # noqa: E402
from measure import MeasureError, read_vectors  # noqa: E402

BEGIN = "<!-- datasheet: written by tools/datasheet.py, do not edit by hand -->"
END = "<!-- datasheet end -->"
CORNERS = results.CORNERS
BANDS = ("low", "high")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FREQ = re.compile(r"^freq band ([01]) code (\d+) (\S+) GHz\s*$")


# what each command bench simulates, for the table's last column
COMMANDS = {
    "model": "model, its parameters from the extracted core at that corner and sample",
    "model_agree": "model against a transient of the extracted core",
    "phase_noise": "model (Leeson estimate) from .noise and transients of the extracted core",
    "logic": "RTL around the model's table",
    "flow": "OpenROAD flow of the RTL",
}


class DatasheetError(ValueError):
    pass


def figures(path):
    """The "name = number" lines of a log; a line of that form whose value is not a number fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue  # ngspice's own "name = text" lines
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {match[1]} = {match[2]} is not finite")
        found[match[1]] = value
    return found


def need(found, name, path):
    if name not in found:
        raise DatasheetError(f"{path}: no figure {name}")
    return found[name]


def coverage(path):
    """{band: 32 frequencies in GHz by code} from a coverage run's log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    table = {band: [None] * 32 for band in BANDS}
    for line in lines:
        match = FREQ.match(line)
        if match:
            code = int(match[2])
            try:
                value = float(match[3])
            except ValueError:
                raise DatasheetError(f"{path}: frequency {match[3]!r} of code {code}") from None
            if code > 31 or not math.isfinite(value) or value <= 0:
                raise DatasheetError(f"{path}: code {code} at {match[3]} GHz")
            table[BANDS[int(match[1])]][code] = value
    for band, values in table.items():
        missing = [code for code, value in enumerate(values) if value is None]
        if missing:
            raise DatasheetError(f"{path}: {band} band has no frequency for codes {missing[:5]}")
    return table


def wake(path):
    """(time in us from en, code, done) of a wake record: en, done, b4 .. b0, each a time-value pair."""
    try:
        time, vectors = read_vectors(path)
    except (MeasureError, OSError) as error:
        raise DatasheetError(str(error)) from None
    if len(vectors) != 7:
        raise DatasheetError(f"{path}: {len(vectors)} vectors, not en, done and five bits")
    en, done, *bits = vectors
    half = 0.5 * np.max(en)
    if half <= 0.1:
        raise DatasheetError(f"{path}: en never rises")
    start = time[np.argmax(en > half)]
    code = sum((bit > half).astype(int) << (4 - i) for i, bit in enumerate(bits))
    return (time - start) * 1e6, code, (done > half).astype(int)


def startup(path):
    """(time in ns, ap - an, bp - bn) of a start-up record: en, ap, an, bp, bn."""
    try:
        time, vectors = read_vectors(path)
    except (MeasureError, OSError) as error:
        raise DatasheetError(str(error)) from None
    if len(vectors) != 5:
        raise DatasheetError(f"{path}: {len(vectors)} vectors, not en, ap, an, bp, bn")
    _, ap, an, bp, bn = vectors
    return time * 1e9, ap - an, bp - bn


def residuals(paths):
    """{band: (targets in MHz, worst error in MHz over the files)} from model.json files."""
    if not paths:
        raise DatasheetError("no model.json in the run")
    worst = {}
    for path in paths:
        try:
            data = json.loads(Path(path).read_text())
            for band in BANDS:
                targets = [int(t) for t in data["residual"][band]["target_mhz"]]
                errors = [float(e) for e in data["residual"][band]["error_mhz"]]
                if len(targets) != len(errors) or not targets:
                    raise DatasheetError(f"{path}: {band} band's targets and errors differ in length")
                for target, error in zip(targets, errors):
                    if not math.isfinite(error):
                        raise DatasheetError(f"{path}: error {error} at {target} MHz")
                    key = (band, target)
                    worst[key] = max(worst.get(key, 0.0), abs(error))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"{path}: {error!r}") from None
    out = {}
    for band in BANDS:
        targets = sorted(t for b, t in worst if b == band)
        out[band] = (np.array(targets), np.array([worst[(band, t)] for t in targets]))
    return out


# plots


def plot_coverage(tables, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for corner, table in tables.items():
        for band, colour in zip(BANDS, ("tab:blue", "tab:red")):
            axes.plot(range(32), table[band], styles[corner], color=colour, label=f"{band}, {corner}")
    for low, high, colour in ((1.70, 1.90, "tab:blue"), (2.36, 2.52, "tab:red")):
        axes.axhspan(low, high, color=colour, alpha=0.12)
    axes.set_xlabel("code")
    axes.set_ylabel("LO frequency (GHz)")
    axes.set_title("Frequency against code (coverage bench, extracted core)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_startup(waves, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, rows = plt.subplots(len(waves), 1, figsize=(6, 3.6), dpi=100, sharex=True)
    for axes, (band, (time, core_a, core_b)) in zip(np.atleast_1d(rows), waves.items()):
        axes.plot(time, core_a, lw=0.3, label="ap - an")
        axes.plot(time, core_b, lw=0.3, label="bp - bn")
        axes.set_ylabel(f"{band} (V)")
        axes.grid(alpha=0.3)
    np.atleast_1d(rows)[0].legend(fontsize=7, loc="upper left")
    np.atleast_1d(rows)[0].set_title("Start-up from en, tt, sample 1 (startup bench, extracted core)")
    np.atleast_1d(rows)[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_wake(sequence, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, code, done = sequence
    figure, axes = plt.subplots(figsize=(6, 3.0), dpi=100)
    keep = time >= -0.05
    axes.step(time[keep], code[keep], where="post", label="code b[4:0]")
    axes.step(time[keep], 31 * done[keep], where="post", lw=0.8, label="done (scaled to 31)")
    axes.set_xlabel("time from en (us)")
    axes.set_ylabel("code")
    axes.set_ylim(-1, 33)
    axes.set_title("Wake and short-window search, high band, tt (search_high, co-simulated)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_residual(per_corner, target, limit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, rows = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for axes, band in zip(rows, BANDS):
        for corner, data in per_corner.items():
            targets, errors = data[band]
            axes.plot(targets, errors, lw=0.7, label=corner)
        axes.axhline(limit, color="k", lw=0.8, ls="--")
        axes.set_xlabel(f"{band} band target (MHz)")
        axes.grid(alpha=0.3)
    rows[0].set_ylabel("worst error (MHz)")
    rows[0].legend(fontsize=7)
    figure.suptitle("Full-window search residual, worst over samples and phases (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# the markdown block


def block(arguments):
    spec = Path(arguments.spec)
    merged = results.load(arguments.config)
    values, netlists = results.read_values(spec / "values.csv")
    core_merged = results.load(arguments.core_config)
    core_values, core_netlists = results.read_values(Path(arguments.core_spec) / "values.csv")
    users = results.drawn_users(merged)
    sources = {bench["name"]: COMMANDS.get(bench["name"], f"command bench {bench['name']}")
               for bench in merged["bench"] if "command" in bench}
    parts = [
        f"Written by tools/datasheet.py from one run: commit {arguments.commit}, {arguments.date}, `{arguments.command}`. "
        "Each figure is the worst over the samples at that corner; an empty cell is a corner at which the row is not held. "
        "The column 'from' names what the figure was simulated on: the extracted core with the other blocks as schematics, "
        "the schematic, or a command bench (the model, the logic's bench, the flow).",
        "",
        "### Every row of the specification",
        "",
        table_with_sources(merged, values, netlists, users, sources),
        "",
        "### The drawn core",
        "",
        results.table(core_merged["spec"], core_values, core_netlists),
    ]
    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)
    relative = os.path.relpath(plots, Path(arguments.target).parent)

    # pushing, from its own named run
    if arguments.pushing:
        lines = ["", "### Supply pushing, code 16", "",
                 f"From `{arguments.pushing_command}` (bench pushing: transients at 1.71 and 1.89 V, 5 ps steps; not a row).", "",
                 "| corner | low band (MHz/V) | high band (MHz/V) |", "|---|---|---|"]
        for corner in CORNERS:
            log = Path(arguments.pushing) / corner / "run.log"
            found = figures(log)
            lines.append(f"| {corner} | {need(found, 'low_mhz_per_v', log):.0f} | {need(found, 'high_mhz_per_v', log):.0f} |")
        parts += lines

    # the locking range, a row of the project's own at ss_cold
    log = spec / "locking" / "ss_cold" / "post.log"
    found = figures(log)
    parts += ["", "### Polarity locking range, ss_cold", "",
              f"Bank units of kit MIM across one core's tank that push the phase error to 15 degrees (locking bench): "
              f"{need(found, 'low_units', log):.1f} in the low band and {need(found, 'high_units', log):.1f} in the high band."]

    # the logic's flow
    flow_logs = sorted(spec.glob("flow/*/command.log"))
    if not flow_logs:
        raise DatasheetError(f"{spec}: no flow/*/command.log")
    found = figures(flow_logs[0])
    parts += ["", "### The calibration logic", "",
              f"From the flow bench (the kit's stock OpenROAD flow on sky130hd): {need(found, 'cells', flow_logs[0]):.0f} cells, "
              f"{need(found, 'area_um2', flow_logs[0]):.0f} um2 of cell area, {need(found, 'power_uw', flow_logs[0]):.1f} uW at tt "
              f"(the activity the flow bench states), worst setup slack {need(found, 'setup_slack_ns', flow_logs[0]):.2f} ns and "
              f"hold slack {need(found, 'hold_slack_ns', flow_logs[0]):.2f} ns over its slow and fast corners with a 5% derate."]

    # plots
    tables = {corner: coverage(spec / "coverage" / corner / "run.log") for corner in CORNERS}
    plot_coverage(tables, plots / "frequency.png")
    waves = {band: startup(spec / "startup" / "tt_sample_1" / f"startup_{band}.txt") for band in BANDS}
    plot_startup(waves, plots / "startup.png")
    plot_wake(wake(spec / "search_high" / "tt" / "search_wake.txt"), plots / "wake.png")
    residual = {}
    for corner in CORNERS:
        residual[corner] = residuals(sorted(spec.glob(f"model/{corner}*/model.json")))
    limit = next(row["max"] for row in merged["spec"] if row["name"] == "residual")
    plot_residual(residual, plots / "residual.png", limit)
    parts += ["", "### Plots", "",
              f"![frequency against code]({relative}/frequency.png)", "",
              f"![start-up]({relative}/startup.png)", "",
              f"![wake sequence]({relative}/wake.png)", "",
              f"![residual]({relative}/residual.png)", "",
              "![the drawn core](vinmode_core.png)"]
    return "\n".join(parts)


def table_with_sources(merged, values, netlists, users, sources):
    text = results.table(merged["spec"], values, netlists, users)
    lines = text.split("\n")
    out = lines[:2]
    for row, line in zip(merged["spec"], lines[2:]):
        bench = row["figure"].split(".")[0]
        if bench in sources:
            cells = line.rsplit("|", 2)
            line = cells[0] + f"| {sources[bench]} |"
        out.append(line)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/vinmode.toml")
    parser.add_argument("--spec", required=True, help="the run's spec folder, e.g. build/signoff/vinmode/spec")
    parser.add_argument("--core-config", default="signoff/vinmode_core.toml")
    parser.add_argument("--core-spec", required=True)
    parser.add_argument("--pushing", help="spec/pushing folder of a signoff sim run of the pushing bench")
    parser.add_argument("--pushing-command", default="signoff sim signoff/vinmode.toml pushing")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--target", default="docs/datasheet.md")
    parser.add_argument("--plots", default="docs/datasheet")
    arguments = parser.parse_args(argv)
    try:
        generated = block(arguments)
        target = Path(arguments.target)
        text = target.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
            raise DatasheetError(f"{target}: needs one begin marker followed by one end marker")
        head, rest = text.split(BEGIN)
        _, tail = rest.split(END)
        target.write_text(head + BEGIN + "\n" + generated + "\n" + END + tail)
    except (DatasheetError, results.ResultsError, OSError) as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
