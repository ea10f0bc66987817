"""phase_noise: the model's Leeson estimate at 1 MHz offset, code 16, both bands.

Not a phase-noise simulation: ngspice has no periodic noise analysis. Terms:
- Leeson, L = 10 log10(2 F k T / P_s (f0 / (2 Q_L df))^2), of the locked
  pair's combined tank: Q_L and R_p from the phase slope and loss of the
  passive tank (en low) at the port of core a, which the closed pair ties to
  core b; F from .noise with en high, the noise current of both cores at that
  port over 4 k T / R_p; P_s = vpk^2 / (2 R_p), the power of both cores; f0
  and vpk from the mean of the two transients below. The passive tank leaves
  out the running pairs' own output conductance, so Q_L reads high.
- the tail's AM-to-PM term, S_f = (df/dI_tail)^2 i_n,tail^2, with i_n,tail
  from the tail's .noise at 1 MHz into its centre tap held at the running
  rest, and df/dI_tail from transients with 5% of the tail's current added
  and taken away at the centre tap.
- the figure of merit, FoM = L - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW),
  of the combined estimate, with P the whole ip's supply power: the supply
  voltage times the mean supply current of the same two transients over the
  swing's window.
Left out: flicker up-conversion in the pairs, the buffers' and prescaler's
noise, and the supply's.
"""

import math
import os
import sys

from . import decks, spice
from .leeson import BOLTZMANN, combine_dbc, fom_dbc, leeson_dbc, tail_dbc
from .tank import aitken

OFFSET_HZ = 1e6
CODE = 16
STEP_S = 5e-12
SHARE = 0.05


def transient(folder, header, netlist, band, fr, extra_a, name):
    stop = (decks.RISES[-1] + 1.5) / (0.85 * fr)
    deck = decks.swing_deck(f"phase_noise: transient, band {band}", header, netlist, name, band, CODE, STEP_S,
                            stop, extra_a)
    figures, _ = spice.run(folder, name, deck)
    windows = [figures[f"{name}_w{index}"] for index in (1, 2, 3)]
    supply_w = figures[f"{name}_vdd"] * figures[f"{name}_idd"]
    return aitken(*windows, name), figures[f"{name}_vpk"], supply_w


def band_estimate(folder, header, netlist, figures, band, kelvin):
    fr = figures[f"tank_fr_b{band}"]
    conductance = figures[f"tank_g_b{band}"]
    slope = figures[f"tank_slope_b{band}"]
    density = figures[f"tank_noise_b{band}"]
    current = figures[f"tail_ma_b{band}"]
    tail_noise = figures[f"tail_noise_b{band}"]
    if conductance <= 0 or slope <= 0:
        raise ValueError(f"band {band}: passive tank loss {conductance} S, slope {slope} S/Hz")
    if current <= 0:
        raise ValueError(f"band {band}: tail current {current} A into the tank")

    resistance = 1.0 / conductance
    q_loaded = fr / 2.0 * slope / conductance
    noise_factor = density ** 2 * resistance / (4.0 * BOLTZMANN * kelvin)
    f_up, swing_up, supply_up = transient(folder, header, netlist, band, fr, SHARE * current, f"pn_b{band}_up")
    f_down, swing_down, supply_down = transient(folder, header, netlist, band, fr, -SHARE * current, f"pn_b{band}_down")
    sensitivity = (f_up - f_down) / (2.0 * SHARE * current)

    # the two runs' mean stands for the nominal one, to second order in the 5%
    f0 = (f_up + f_down) / 2.0
    swing = (swing_up + swing_down) / 2.0
    power = swing ** 2 / (2.0 * resistance)
    supply = (supply_up + supply_down) / 2.0

    tank = leeson_dbc(noise_factor, kelvin, power, f0, q_loaded, OFFSET_HZ)
    tail = tail_dbc(sensitivity, tail_noise, OFFSET_HZ)
    combined = combine_dbc(tank, tail)
    return {
        "f0_ghz": f0 / 1e9,
        "ql": q_loaded,
        "rp_ohm": resistance,
        "noise_factor_db": 10.0 * math.log10(noise_factor),
        "ps_dbm": 10.0 * math.log10(power / 1e-3),
        "vpk_v": swing,
        "tail_ma": current * 1e3,
        "tail_noise_pa": tail_noise * 1e12,
        "dfdi_mhz_per_ma": sensitivity / 1e9,
        "leeson_dbc": tank,
        "tail_dbc": tail,
        "dbc": combined,
        "power_mw": supply * 1e3,
        "fom_dbc": fom_dbc(combined, f0, supply, OFFSET_HZ),
    }


def main():
    try:
        folder, header, netlist = spice.environment()
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        figures, _ = spice.run(folder, "pn_noise", decks.noise_deck("phase_noise: .ac and .noise", header, netlist))
        estimates = {band: band_estimate(folder, header, netlist, figures, band, kelvin) for band in (0, 1)}
    except (spice.SimulationError, KeyError, ValueError) as error:
        spice.fail(str(error))

    print("phase_noise: a Leeson estimate from .noise, .ac and transients, not a phase-noise simulation; "
          "it holds the combined tank's loss and the pairs' noise (Leeson) and the tail current's "
          "AM-to-PM term, and leaves out flicker up-conversion and the buffers' noise")
    for band, name in ((0, "low"), (1, "high")):
        for key, value in estimates[band].items():
            print(f"{name}_{key} = {value:.6g}")
    print(f"band_gap_db = {abs(estimates[0]['dbc'] - estimates[1]['dbc']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
