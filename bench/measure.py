#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np


class MeasureError(ValueError):
    pass


# reading

def read_vectors(path, layout="wrdata"):
    """Time and signal vectors of an ngspice wrdata file, without a header.

    layout "wrdata" is t v1 t v2 ..., a time column before each vector;
    layout "plain" is t v1 v2 ...
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    widths = sorted({len(row) for row in rows})
    if len(widths) > 1:
        raise MeasureError(f"{path}: rows of {widths} columns")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")

    if layout == "wrdata":
        if table.shape[1] < 2 or table.shape[1] % 2:
            raise MeasureError(f"{path}: {table.shape[1]} columns, not time and value pairs")
        if np.any(table[:, 0::2] != table[:, :1]):
            raise MeasureError(f"{path}: time columns differ")
        time, vectors = table[:, 0], table[:, 1::2].T
    elif layout == "plain":
        if table.shape[1] < 2:
            raise MeasureError(f"{path}: no signal column")
        time, vectors = table[:, 0], table[:, 1:].T
    else:
        raise MeasureError(f"unknown layout {layout!r}")

    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, list(vectors)


# crossings and frequency

def crossings(t, v, level=0.0, edge="rise"):
    """Linearly interpolated times at which v crosses level on the given edge."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if edge == "rise":
        index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    elif edge == "fall":
        index = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_edges(t, v, cycles=None):
    edges = crossings(t, v, 0.0, "rise")
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising zero crossings, at least 3 needed")
    available = len(edges) - 1
    if cycles is None:
        cycles = available
    if not 1 <= cycles <= available:
        raise MeasureError(f"{cycles} cycles asked, {available} in the record")
    return edges, cycles


def frequency(t, v, cycles=None):
    """Frequency over the last cycles full periods (all if None)."""
    edges, cycles = rising_edges(t, v, cycles)
    return cycles / (edges[-1] - edges[-1 - cycles])


# envelope

def envelope(t, v):
    """Peak |v| of each whole half cycle between zero crossings, and its time."""
    t = np.asarray(t, dtype=float)
    magnitude = np.abs(np.asarray(v, dtype=float))
    positive = np.asarray(v) > 0
    bounds = np.flatnonzero(positive[1:] != positive[:-1]) + 1
    times, peaks = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        top = start + np.argmax(magnitude[start:stop])
        times.append(t[top])
        peaks.append(magnitude[top])
    return np.array(times), np.array(peaks)


def window_start(t, fraction):
    """Start of the record's last fraction of its time span."""
    return t[-1] - fraction * (t[-1] - t[0])


def record_end(t, v, fraction):
    keep = t >= window_start(t, fraction)
    return t[keep], v[keep]


def _settled_level(peaks):
    if len(peaks) < 4:
        raise MeasureError(f"{len(peaks)} half cycles in the settling window, at least 4 needed")
    settled = peaks.mean()
    spread = (peaks.max() - peaks.min()) / settled
    if spread > 0.05:
        raise MeasureError(f"envelope not settled: it moves {100 * spread:.1f}% in the settling window")
    return settled


def settled_envelope(t, v, settle_fraction=0.2):
    """Mean envelope of |v| over the record's last fraction, which must be flat within 5%."""
    times, peaks = envelope(t, v)
    return _settled_level(peaks[times >= window_start(t, settle_fraction)])


def envelope_t90(t, v, t0, settled=None, settle_fraction=0.2, agree=0.03):
    """Time from t0 after which the envelope of |v| stays at or above 90% of settled.

    settled is the amplitude of a separate settled run; the record's own end must then agree
    with it within agree, or the record is too short to judge. Without it the record's end
    stands in for the settled amplitude."""
    times, peaks = envelope(t, v)
    end = peaks[times >= window_start(t, settle_fraction)]
    if settled is not None and len(end) and abs(end.mean() - settled) > agree * settled:
        raise MeasureError(f"the record ends at {100 * end.mean() / settled:.1f}% of the settled "
                           f"amplitude, not within {100 * agree:.0f}%: too short to judge")
    end_level = _settled_level(end)
    if settled is None:
        settled = end_level

    threshold = 0.9 * settled
    low = np.flatnonzero(peaks < threshold)
    if len(low) == 0:
        raise MeasureError("envelope above 90% from its first half cycle: the record starts too late")
    last = low[-1]
    if last == len(peaks) - 1:
        raise MeasureError("envelope never reaches 90% of its settled value")
    fraction = (threshold - peaks[last]) / (peaks[last + 1] - peaks[last])
    return times[last] + fraction * (times[last + 1] - times[last]) - t0


# phase

def wrap_deg(angle):
    """Angle wrapped to (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def phase_deg(t, va, vb, cycles=None):
    """Phase of vb relative to va, positive when vb leads, over the last cycles of va."""
    edges_a, cycles = rising_edges(t, va, cycles)
    edges_b, _ = rising_edges(t, vb)
    period = (edges_a[-1] - edges_a[-1 - cycles]) / cycles

    chosen = edges_a[-cycles:]
    after = np.clip(np.searchsorted(edges_b, chosen), 1, len(edges_b) - 1)
    before = after - 1
    nearer = np.where(chosen - edges_b[before] < edges_b[after] - chosen, before, after)
    angles = np.radians(360.0 * (chosen - edges_b[nearer]) / period)

    mean = np.degrees(np.angle(np.mean(np.exp(1j * angles))))
    return float(wrap_deg(mean))


def phase_error_deg(phase, commanded):
    """Distance of phase from the commanded 0 or 180 degrees."""
    return float(abs(wrap_deg(phase - commanded)))


# worst case

def worst(values, sense="max"):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if any(math.isnan(value) for value in values):
        raise MeasureError("NaN among the values")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"unknown sense {sense!r}")


# command line

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    """A time in seconds, with an optional SPICE suffix (20n)."""
    scale = SCALE.get(text[-1:].lower(), 1.0)
    number = text[:-1] if scale != 1.0 else text
    try:
        value = float(number) * scale
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")
    return value


def differential(vectors, count, path):
    if len(vectors) != count:
        raise MeasureError(f"{path}: {len(vectors)} vectors, {count} expected")
    return [p - n for p, n in zip(vectors[0::2], vectors[1::2])]


def startup(arguments):
    time, vectors = read_vectors(arguments.file, arguments.layout)
    va, vb = differential(vectors, 4, arguments.file)
    t90 = envelope_t90(time, va, arguments.t0, settle_fraction=arguments.settle_fraction)
    error = phase_error_deg(phase_deg(time, va, vb, arguments.cycles), arguments.commanded)
    return {"t90_ns": 1e9 * t90, "phase_err_deg": error}


def freq(arguments):
    time, vectors = read_vectors(arguments.file, arguments.layout)
    if len(vectors) == 1:
        signal = vectors[0]
    else:
        (signal,) = differential(vectors, 2, arguments.file)
    return {"ghz": 1e-9 * frequency(time, signal, arguments.cycles)}


def parser():
    top = argparse.ArgumentParser(prog="measure.py", description="Waveform figures from ngspice wrdata files.")
    commands = top.add_subparsers(dest="command", required=True)

    start = commands.add_parser("startup", help="t90 of the ap-an envelope and the phase error, from ap an bp bn")
    start.add_argument("--t0", type=seconds, required=True, help="en pin 50%% crossing, s (SPICE suffix allowed)")
    start.add_argument("--commanded", type=float, choices=(0.0, 180.0), required=True)
    start.add_argument("--cycles", type=int, default=20, help="cycles of the phase average (default 20)")
    start.add_argument("--settle-fraction", type=float, default=0.2)
    start.set_defaults(run=startup)

    count = commands.add_parser("freq", help="frequency in GHz of one differential vector or of a p, n pair")
    count.add_argument("--cycles", type=int, default=None, help="last cycles to average (default all)")
    count.set_defaults(run=freq)

    for command in (start, count):
        command.add_argument("--file", required=True)
        command.add_argument("--prefix", required=True)
        command.add_argument("--layout", choices=("wrdata", "plain"), default="wrdata")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = arguments.run(arguments)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except (MeasureError, OSError) as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{arguments.prefix}_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
