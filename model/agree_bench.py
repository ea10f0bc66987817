"""model_agree: the model's frequency at code 16 against a transistor transient.

The model's fit transients run at 5 ps. The reference is the same settled
measure at 2.5 ps, shown converged by a second run at 1.25 ps that must move
it under 0.05%. Prints mid_error_pct, the worse band's |model / transient - 1|
in %.
"""

import sys

from . import extract, spice

MID = 16
REFERENCE_S = 2.5e-12
FINE_S = REFERENCE_S / 2
CONVERGED_PCT = 0.05


def main():
    extra = [(band, MID, step) for band in (0, 1) for step in (REFERENCE_S, FINE_S)]
    try:
        folder, header, netlist = spice.environment()
        bands, figures, _ = extract.run(folder, header, netlist, extra)
    except (spice.SimulationError, KeyError, ValueError) as error:
        spice.fail(str(error))

    worst = 0.0
    converged = True
    for band, name in ((0, "low"), (1, "high")):
        reference = figures[extract.label(band, MID, REFERENCE_S)]
        fine = figures[extract.label(band, MID, FINE_S)]
        moved = 100.0 * abs(fine / reference - 1.0)
        model = bands[band].frequency(MID)
        error = 100.0 * abs(model / reference - 1.0)
        worst = max(worst, error)
        print(f"model_agree: {name} band, code {MID}: model {model / 1e9:.5f} GHz, transient {reference / 1e9:.5f} GHz "
              f"at 2.5 ps, {fine / 1e9:.5f} GHz at 1.25 ps")
        print(f"{name}_error_pct = {error:.4f}")
        print(f"{name}_step_move_pct = {moved:.4f}")
        if moved >= CONVERGED_PCT:
            print(f"model_agree: {name} band: halving the step moved the reference {moved:.4f}%, "
                  f"not under {CONVERGED_PCT}%", file=sys.stderr)
            converged = False
    if not converged:
        return 1
    print(f"mid_error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
