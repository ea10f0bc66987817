#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

COMMANDED = {"low": 0.0, "high": 180.0}
END_FRACTION = 0.2
FREQUENCY_AGREE = 0.005


def settled_run(path):
    """Envelope and frequency of ap - an at the end of the run from the enabled operating point."""
    time, (ap, an) = measure.read_vectors(path)
    core_a = ap - an
    frequency = measure.frequency(*measure.record_end(time, core_a, 0.5))
    return measure.settled_envelope(time, core_a, END_FRACTION), frequency


def figures(path, settled, settled_frequency, commanded):
    time, (enable, ap, an, bp, bn) = measure.read_vectors(path)
    # en pin 50% crossing, half its settled high level
    edges = measure.crossings(time, enable, 0.5 * enable[-1], "rise")
    if len(edges) == 0:
        raise measure.MeasureError(f"{path}: en never rises")
    core_a, core_b = ap - an, bp - bn
    t90 = measure.envelope_t90(time, core_a, edges[0], settled=settled, settle_fraction=END_FRACTION)
    offset = measure.frequency(*measure.record_end(time, core_a, END_FRACTION)) / settled_frequency - 1
    if abs(offset) > FREQUENCY_AGREE:
        raise measure.MeasureError(f"the record ends {100 * offset:+.2f}% from the settled frequency, "
                                   f"not within {100 * FREQUENCY_AGREE:.1f}%: the bank has not settled")
    phase = measure.phase_deg(time, core_a, core_b, cycles=20)
    return 1e9 * t90, measure.phase_error_deg(phase, commanded), 100 * offset


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    lines = []
    try:
        for band, commanded in COMMANDED.items():
            settled, frequency = settled_run(os.path.join(folder, f"startup_{band}_settled.txt"))
            try:
                t90, error, offset = figures(os.path.join(folder, f"startup_{band}.txt"), settled, frequency,
                                             commanded)
            except measure.MeasureError as failure:
                raise measure.MeasureError(f"{band} band: {failure}") from None
            lines += [f"{band}_t90_ns = {t90:.4g}", f"{band}_phase_err_deg = {error:.4g}",
                      f"{band}_settled_v = {settled:.4g}", f"{band}_end_offset_pct = {offset:.4g}"]
    except (measure.MeasureError, OSError) as error:
        print(f"startup_post.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
