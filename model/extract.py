"""The model's parameters from ngspice runs of the ip at one corner and sample."""

from . import decks, spice
from .tank import BITS, Band, aitken, fit, frequency

FIT_CODES = (0, 31)
# the fit's steps: 2.5 ps moves code 16's agreement by 0.04% at twice the cpu time
STEP_S = 5e-12


def label(band, code, step_s):
    return f"ftr_b{band}_c{code}_s{round(step_s * 1e15)}"


def settled(figures, name):
    """The settled frequency from the three two-cycle windows of one transient."""
    f1, f2, f3 = (figures[f"{name}_w{index}"] for index in (1, 2, 3))
    return aitken(f1, f2, f3, name)


def stop_for(figures, band, code):
    """A cycle and a half past the last crossing, at the .ac's frequency less 8% (the swing lowers it about 5%)."""
    return (decks.RISES[-1] + 1.5) / (0.92 * float(frequency(figures[f"coil_l_b{band}"], figures[f"cac_b{band}_c{code}"])))


def transient(folder, header, netlist, figures, band, code, step_s):
    """The settled frequency at a code, from its own session."""
    name = label(band, code, step_s)
    deck = decks.transient_deck(f"model: transient, band {band}, code {code}", header, netlist, name, band, code,
                                step_s, stop_for(figures, band, code))
    windows, _ = spice.run(folder, name, deck)
    figures.update({key: value for key, value in windows.items() if key.startswith(name)})
    figures[name] = settled(windows, name)
    return figures[name]


def run(folder, header, netlist, extra=()):
    """Fits both bands; returns ({0: Band, 1: Band}, figures, fit factors).

    extra lists more transients [(band, code, step)] for the caller, in figures.
    """
    figures, _ = spice.run(folder, "model_ac", decks.ac_deck("model: coil and tank .ac", header, netlist))
    for band in (0, 1):
        for code in FIT_CODES:
            transient(folder, header, netlist, figures, band, code, STEP_S)
    for band, code, step in extra:
        transient(folder, header, netlist, figures, band, code, step)
    bands = {}
    factors = {}
    for band in (0, 1):
        inductance = figures[f"coil_l_b{band}"]
        zero = figures[f"cac_b{band}_c0"]
        steps = [figures[f"cac_b{band}_c{1 << bit}"] - zero for bit in range(BITS)]
        low, high = (figures[label(band, code, STEP_S)] for code in FIT_CODES)
        fixed, factor, scaled = fit(inductance, steps, low, high, *FIT_CODES)
        bands[band] = Band(inductance, figures[f"coil_q_b{band}"], fixed, scaled)
        factors[band] = factor
    return bands, figures, factors
