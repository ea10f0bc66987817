#!/usr/bin/env python3
"""Locking range: the detuning, in bank units, at which the core-to-core phase
error reaches 15 degrees, from the records lock_BAND_N.txt that bench/locking.sp
writes (ap an bp bn, wrdata layout), N the detuning in bank units."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

COMMANDED = {"low": 0.0, "high": 180.0}
LIMIT_DEG = 15.0
CYCLES = 6            # cycles of each phase average, at the end of the record
SETTLED_DEG = 1.0     # largest move of the phase from the window before: more is a drift
LOCKED_PPM = 1000.0   # largest frequency difference of the two cores over the window
NAME = re.compile(r"lock_(low|high)_(\d+)\.txt$")


def band_error(time, ap, an, bp, bn, commanded, cycles=CYCLES):
    """Phase error from the commanded polarity over the last cycles of core a,
    and whether the two cores are locked: the phase holds within SETTLED_DEG of
    the window before, and the frequencies agree within LOCKED_PPM."""
    time = np.asarray(time, dtype=float)
    va = np.asarray(ap, dtype=float) - np.asarray(an, dtype=float)
    vb = np.asarray(bp, dtype=float) - np.asarray(bn, dtype=float)
    edges = measure.crossings(time, va, 0.0, "rise")
    if len(edges) < 2 * cycles + 2:
        raise measure.MeasureError(f"{len(edges)} cycles of core a, {2 * cycles + 2} needed")
    last = measure.phase_deg(time, va, vb, cycles)
    # the window before ends three quarters of a cycle after its last rising edge
    start = edges[-1 - cycles]
    early = time < start + 0.75 * (edges[-cycles] - start)
    before = measure.phase_deg(time[early], va[early], vb[early], cycles)
    drift = abs(measure.wrap_deg(last - before))
    fa = measure.frequency(time, va, cycles)
    fb = measure.frequency(time, vb, cycles)
    locked = drift <= SETTLED_DEG and abs(fb / fa - 1.0) <= 1e-6 * LOCKED_PPM
    return measure.phase_error_deg(last, commanded), locked


def crossing_units(points, limit=LIMIT_DEG):
    """Units at which the error first reaches limit, linear between the two
    detunings that bracket it; points are (units, error_deg, locked) in any
    order. Returns (units, reached). Lock lost before the limit gives the last
    locked detuning; the limit reached at the smallest detuning tried gives 0,
    as nothing below it was measured. Never reached: the largest tried."""
    if not points:
        raise measure.MeasureError("no detuning")
    points = sorted(points)
    if len({units for units, _, _ in points}) != len(points):
        raise measure.MeasureError("a detuning appears twice")
    previous = None
    for units, error, locked in points:
        if not np.isfinite(error):
            raise measure.MeasureError(f"error at {units} units is {error}")
        if locked and error < limit:
            previous = (units, error)
            continue
        if previous is None:
            return 0.0, True
        if not locked:
            return float(previous[0]), True
        u0, e0 = previous
        return u0 + (limit - e0) * (units - u0) / (error - e0), True
    return float(points[-1][0]), False


def records(folder):
    """{band: [(units, path)]} of the lock_BAND_N.txt files in folder."""
    found = {band: [] for band in COMMANDED}
    for name in os.listdir(folder):
        if not name.startswith("lock_"):
            continue
        match = NAME.fullmatch(name)
        if not match:
            raise measure.MeasureError(f"{name}: not lock_BAND_UNITS.txt")
        found[match.group(1)].append((int(match.group(2)), os.path.join(folder, name)))
    for band, files in found.items():
        if len(files) < 2:
            raise measure.MeasureError(f"{band} band: {len(files)} records, at least 2 needed")
    return found


def figures(folder):
    lines, notes = [], []
    for band, files in records(folder).items():
        points = []
        for units, path in sorted(files):
            time, vectors = measure.read_vectors(path)
            if len(vectors) != 4:
                raise measure.MeasureError(f"{path}: {len(vectors)} vectors, ap an bp bn expected")
            error, locked = band_error(time, *vectors, COMMANDED[band])
            points.append((units, error, locked))
            notes.append(f"locking_post: {band} band, {units} units: error {error:.2f} deg, "
                         + ("locked" if locked else "NOT LOCKED"))
        units, reached = crossing_units(points)
        if not reached:
            notes.append(f"locking_post: {band} band: error under {LIMIT_DEG:g} deg up to {units:g} units, the largest tried")
        lines.append(f"{band}_units = {units:.4g}")
    return lines, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines, notes = figures(folder)
    except (measure.MeasureError, OSError) as error:
        print(f"locking_post.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(notes + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
