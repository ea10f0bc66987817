"""The sample's parameters as JSON: read back by the datasheet and the tests."""

import json
import math
from pathlib import Path

from .tank import BITS, Band

REQUIRED = ("inductance", "coil_q", "fixed", "steps")


class ParameterError(ValueError):
    pass


def band_from(entry, name):
    if not isinstance(entry, dict):
        raise ParameterError(f"{name}: not a table")
    missing = [key for key in REQUIRED if key not in entry]
    if missing:
        raise ParameterError(f"{name}: missing {', '.join(missing)}")
    steps = entry["steps"]
    if not isinstance(steps, list) or len(steps) != BITS:
        raise ParameterError(f"{name}: steps must list {BITS} capacitances")
    for key in ("inductance", "coil_q", "fixed"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name}: {key} is not a number: {value!r}")
    if any(isinstance(step, bool) or not isinstance(step, (int, float)) for step in steps):
        raise ParameterError(f"{name}: a step is not a number")
    try:
        return Band(float(entry["inductance"]), float(entry["coil_q"]), float(entry["fixed"]), steps)
    except ValueError as error:
        raise ParameterError(f"{name}: {error}") from error


def load(path):
    """{0: Band, 1: Band} from a parameter file; any gap or garbled value raises."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise ParameterError(f"{path}: no parameter file") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON: {error}") from error
    if not isinstance(data, dict) or "bands" not in data:
        raise ParameterError(f"{path}: no bands")
    bands = data["bands"]
    if not isinstance(bands, dict) or set(bands) != {"low", "high"}:
        raise ParameterError(f"{path}: bands must be low and high")
    return {0: band_from(bands["low"], "low"), 1: band_from(bands["high"], "high")}


def dump(path, bands, extra):
    data = {"generated": "by model/model_bench.py in a sign-off run; parameters of one corner and sample"}
    data.update(extra)
    data["bands"] = {
        name: {"inductance": band.inductance, "coil_q": band.coil_q, "fixed": band.fixed, "steps": band.steps,
               "f_hz": [float(value) for value in band.table()]}
        for name, band in (("low", bands[0]), ("high", bands[1]))
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
