"""The calibration logic's counter and search, step for step as rtl/vinmode_cal.sv.

count = floor(f_LO / 8 * T_window + phase): both edges of pre = f_LO / 16 in a
window of 16 refclk cycles (short, win = 0) or 256 (full, win = 1) of the 32 MHz
reference, so one count is 16 MHz or 1 MHz of LO. The logic compares
unit * count with its reference in MHz (the band split, 2100, for the band
check; tgt for the search).
"""

import math
from dataclasses import dataclass

REFCLK_HZ = 32e6
PRESCALE = 16
WINDOW_CYCLES = {0: 16, 1: 256}
EDGES = 2
UNIT_MHZ = {0: 16, 1: 1}
CODE_START = 16
CODE_LAST = 31
BAND_SPLIT_MHZ = 2100
EXCESS_BITS = 13


@dataclass(frozen=True)
class Count:
    state: str
    code: int
    count: int
    above: bool


def count(f_hz, win, phase):
    """The count that the logic's counter reads for an LO at f_hz.

    The number of edges of pre, rising and falling, in the window:
    floor(f/8 * T_window + phase), phase in [0, 1) being where the window opens
    within a half cycle of pre.
    """
    if win not in WINDOW_CYCLES:
        raise ValueError(f"win must be 0 or 1, not {win!r}")
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase must lie in [0, 1), not {phase!r}")
    if not (math.isfinite(f_hz) and f_hz >= 0.0):
        raise ValueError(f"frequency must be finite and not negative, not {f_hz!r}")
    # f * 2 * cycles / (16 * 32 MHz) keeps whole-MHz frequencies exact in floating point
    return math.floor(f_hz * EDGES * WINDOW_CYCLES[win] / (PRESCALE * REFCLK_HZ) + phase)


def compare(counted, win, reference_mhz):
    """(above, distance) as the logic's 13-bit accumulator gives them.

    The accumulator starts at -(reference + 1) and adds the unit per edge of pre:
    its sign says whether unit * count exceeds the reference; the distance is
    |unit * count - reference|, less one when above.
    """
    modulus = 1 << EXCESS_BITS
    excess = (UNIT_MHZ[win] * counted - reference_mhz - 1) % modulus
    above = excess < modulus // 2
    distance = excess if above else (modulus - 1 - excess) % (modulus // 2)
    return above, distance


def band_of(tgt_mhz):
    """The band pin that a target calls for: high band (1) above the split."""
    return 1 if tgt_mhz > BAND_SPLIT_MHZ else 0


def walk(freqs_hz, tgt_mhz, win, phase, band=None):
    """Every count of one search in order, and the code held at done.

    freqs_hz[band][code] is the LO frequency in Hz. Returns (counts, code);
    code is None where the band check reads the wrong mode, since the logic
    then checks again without end and never raises done.
    """
    if band is None:
        band = band_of(tgt_mhz)
    if not 0 <= tgt_mhz < 4096 or int(tgt_mhz) != tgt_mhz:
        raise ValueError(f"tgt must be a 12-bit whole number of MHz, not {tgt_mhz!r}")
    table = [float(value) for value in freqs_hz[band]]
    if len(table) != CODE_LAST + 1:
        raise ValueError(f"band {band} has {len(table)} frequencies, not {CODE_LAST + 1}")
    counts = []

    def measure(state, code, reference_mhz):
        counted = count(table[code], win, phase)
        above, distance = compare(counted, win, reference_mhz)
        counts.append(Count(state, code, counted, above))
        return above, distance

    # band check at the start code; a wrong mode opens both pairs, closes the
    # commanded one again and counts again, which a static table repeats for ever
    code = CODE_START
    above, _ = measure("check", code, BAND_SPLIT_MHZ)
    if above != bool(band):
        return counts, None

    # successive approximation: keep the trial bit while the count is above tgt
    trial = CODE_START
    while True:
        above, distance_last = measure("search", code, tgt_mhz)
        decided = code if above else code & ~trial
        if trial == 1:
            break
        trial >>= 1
        code = decided | trial

    # c is the highest code counted above tgt; no code 32 past 31
    if decided == CODE_LAST:
        return counts, CODE_LAST
    last_kept = above
    neighbour = decided + 1 if last_kept else decided
    above, distance = measure("neighbour", neighbour, tgt_mhz)

    # true distances: distance_last + last_kept for the last trial,
    # distance + above for the neighbour; a tie keeps c
    neighbour_farther = distance + above > distance_last
    if last_kept:
        code = decided if neighbour_farther else decided + 1
    else:
        code = decided + 1 if neighbour_farther else decided
    return counts, code


def search(freqs_hz, tgt_mhz, win, phase, band=None):
    """(band, code) at done after a search from wake, as the logic runs it.

    freqs_hz: {0: 32 LO frequencies in Hz of the low band by code, 1: the same
    for the high band}. tgt_mhz: the logic's tgt input, the LO target in MHz.
    win: 0 short window (16 refclk cycles), 1 full window (256). phase: the
    counter phase in [0, 1) used for every count of the search. band: the band
    pin, by default as a user drives it, high band (1) for tgt above 2100 MHz,
    else low band (0).

    The logic takes its band from the band pin, not from tgt: code 16 is
    compared with BAND_SPLIT_MHZ (2100) only in the band check. The code is
    None where the band check reads the other mode, which the logic never
    leaves.
    """
    if band is None:
        band = band_of(tgt_mhz)
    _, code = walk(freqs_hz, tgt_mhz, win, phase, band)
    return band, code
