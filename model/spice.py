"""Runs the model's ngspice decks under the sign-off's header and netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner, folder, header and netlist that the sign-off hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by the sign-off: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (folder, header, netlist):
        if not path.exists():
            raise SimulationError(f"{path} does not exist")
    return folder, header, netlist


def deck_head(title, header, netlist):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'vinmode.sp'}",
        "",
    ])


def run(folder, name, text, timeout=1200):
    """Runs one deck in batch mode and returns its figures and log.

    Any ngspice error, a non-zero exit or a deck that never reaches its last
    line ('model_deck_end = 1') is a failed simulation.
    """
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=timeout)
    output = log.read_text(errors="replace")
    figures = parse(output)
    errors = [line for line in output.splitlines()
              if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors or figures.get("model_deck_end") != 1.0:
        tail = "\n".join(output.splitlines()[-25:])
        raise SimulationError(f"{deck} failed (exit {result.returncode}):\n{tail}")
    return figures, output


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)
