"""model: the full-window search at every 1 MHz target of both bands, 64 counter
phases each, on the model fitted to this corner and sample.

Prints residual_mhz, the worst |f(found code) - target| over all, and writes the
parameters, the table and the residual per target to model.json in SIGNOFF_DIR.
"""

import json
import os
import sys

import numpy as np

from . import extract, parameters, spice
from .search import search

BANDS_MHZ = {0: (1700, 1900), 1: (2360, 2520)}
PHASES = 64
FULL = 1


def residuals(tables):
    """{target: worst error in MHz over the phases} for every 1 MHz target of both bands."""
    worst = {}
    phases = np.arange(PHASES) / PHASES
    for band, (bottom, top) in BANDS_MHZ.items():
        for target in range(bottom, top + 1):
            errors = []
            for phase in phases:
                found_band, code = search(tables, target, FULL, float(phase))
                if found_band != band:
                    raise ValueError(f"target {target} MHz searched band {found_band}, not {band}")
                if code is None:
                    raise ValueError(f"target {target} MHz: the band check at code 16 reads the other band")
                errors.append(abs(tables[band][code] / 1e6 - target))
            worst[target] = max(errors)
    return worst


def main():
    try:
        folder, header, netlist = spice.environment()
        bands, figures, factors = extract.run(folder, header, netlist)
    except (spice.SimulationError, KeyError, ValueError) as error:
        spice.fail(str(error))
    tables = {band: bands[band].table() for band in (0, 1)}
    worst = residuals(tables)
    residual = max(worst.values())

    for band, name in ((0, "low"), (1, "high")):
        print(f"model: {name} band, L {bands[band].inductance * 1e9:.4f} nH, C_fix {bands[band].fixed * 1e12:.4f} pF, "
              f"bank factor {factors[band]:.4f}, code 0 {tables[band][0] / 1e9:.4f} GHz, "
              f"code 31 {tables[band][31] / 1e9:.4f} GHz")
        print(f"{name}_residual_mhz = {max(value for target, value in worst.items() if BANDS_MHZ[band][0] <= target <= BANDS_MHZ[band][1]):.4f}")
        steps = -np.diff(tables[band]) / 1e6
        print(f"{name}_step_max_mhz = {steps.max():.4f}")
    print(f"residual_mhz = {residual:.4f}")
    parameters.dump(folder / "model.json", bands, {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "seed": os.environ.get("SIGNOFF_SEED"),
        "bank_factor": {"low": factors[0], "high": factors[1]},
        "transients_hz": {key: value for key, value in figures.items() if key.startswith("ftr_") and "_w" not in key},
        "residual": {
            name: {"target_mhz": [target for target in worst if bottom <= target <= top],
                   "error_mhz": [worst[target] for target in worst if bottom <= target <= top]}
            for name, (bottom, top) in (("low", BANDS_MHZ[0]), ("high", BANDS_MHZ[1]))
        },
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
