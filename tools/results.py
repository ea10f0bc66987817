#!/usr/bin/env python3
"""Write the results table of one sign-off run into a markdown file.

The figures are read from the run's spec/values.csv, the rows' limits from the
configuration and its included limits, and the table is placed between the
markers of the target file, with the commit, date and command of the run.

values.csv says "schematic" for a row whose bench holds any block without a
layout, so a bench that holds the drawn core beside the schematic blocks (the
coil can't be drawn) is named here from its deck: one that instantiates a drawn
cell, or the analog top around it, reads "extracted CELL, rest schematic".
"""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: written by tools/results.py, do not edit by hand -->"
END = "<!-- results end -->"
CORNERS = ("tt", "ss_cold", "ff_hot")


class ResultsError(ValueError):
    pass


def load(config):
    """A configuration and the files it includes, merged: their rows, benches and cells in order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from None
    merged = {"spec": [], "bench": [], "cell": []}
    include = data.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            for key, items in load(name).items():
                merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    for row in merged["spec"]:
        if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
            raise ResultsError(f"{config}: a [[spec]] row without name, figure or limit")
    return merged


def deck_text(path):
    """A deck with the bench files it includes, which hold the circuit of shared benches."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultsError(f"deck {path}: {error}") from None
    for name in re.findall(r"(?im)^\.include\s+(bench/\S+)", text):
        text += deck_text(name)
    return text


def instances(text):
    """Subcircuit names of a netlist's X lines (an X line ends with its subcircuit's name)."""
    return set(re.findall(r"(?im)^x\S*(?:\s+\S+)*?\s+([a-z_]\w*)\s*$", text))


def holds(name, cell, seen=()):
    """Whether subcircuit name is cell or holds it, through the schematics in spice/."""
    if name == cell:
        return True
    path = Path("spice") / f"{name}.sp"
    if name in seen or not path.is_file():
        return False
    return any(holds(inner, cell, seen + (name,)) for inner in instances(path.read_text()))


def drawn_users(merged):
    """{bench: drawn cell} for each bench whose deck holds a drawn cell, directly or in the analog top.

    merged is a configuration as load() returns it.
    """
    drawn = [cell["name"] for cell in merged["cell"] if cell.get("layout")]
    users = {}
    for bench in merged["bench"]:
        if "deck" not in bench:
            continue
        names = instances(deck_text(bench["deck"]))
        for cell in drawn:
            if any(holds(name, cell) for name in names):
                users[bench["name"]] = cell
    return users


def read_values(path):
    """Figures of a values.csv: {(row, corner): [value, ...]} and {row: netlists}."""
    values, netlists = {}, {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values.csv (columns {reader.fieldnames})")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}:{number}: value {record['value']!r} is not finite")
            first = record["where"].replace("/", " ").split()[0] if record["where"].strip() else ""
            corner = first if first in CORNERS else record["where"].strip()
            values.setdefault((record["row"], corner), []).append(value)
            netlists.setdefault(record["row"], set()).add(record["netlist"])
    return values, netlists


def worst(values, row):
    """The worst figure against the row's limit: the largest for a max, the smallest for a min."""
    if not values:
        raise ResultsError(f"{row['name']}: no values")
    return max(values) if "max" in row else min(values)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) + f" {row.get('unit', '')}".rstrip()
    return text + " (stretch)" if row.get("stretch") else text


def table(rows, values, netlists, users=None):
    users = users or {}
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | from |", "|---" * (len(CORNERS) + 3) + "|"]
    for row in rows:
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            cells.append(f"{worst(found, row):.4g}" if found else "")
        words = sorted(netlists.get(row["name"], ()))
        drawn = users.get(row["figure"].split(".")[0])
        if drawn and words == ["schematic"]:
            words = [f"extracted {drawn}, rest schematic"]
        # a figure of no corner, such as an area, is named with where it was taken
        for (name, where), found in sorted(values.items()):
            if name == row["name"] and where not in CORNERS:
                words.append(f"{worst(found, row):.6g} at {where}")
        source = ", ".join(words) or "not run"
        about = row.get("about", row["name"])
        lines.append(f"| {row['name']}: {about} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def place(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("the target needs one begin marker followed by one end marker")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + block + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", action="append", nargs=2, metavar=("CONFIG", "VALUES"), required=True,
                        help="a configuration and the values.csv of its run; repeat for each configuration")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--target", required=True, help="markdown file with the markers")
    arguments = parser.parse_args(argv)
    try:
        blocks = []
        for config, path in arguments.run:
            values, netlists = read_values(path)
            merged = load(config)
            blocks.append(f"From `{config}`:\n\n" + table(merged["spec"], values, netlists, drawn_users(merged)))
        block = (f"Written by tools/results.py from one run: commit {arguments.commit}, {arguments.date}, "
                 f"`{arguments.command}`. Each figure is the worst over the samples at that corner; "
                 "an empty cell is a corner at which the row is not held.\n\n" + "\n\n".join(blocks))
        target = Path(arguments.target)
        target.write_text(place(target.read_text(), block))
    except (ResultsError, OSError) as error:
        print(f"results.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
