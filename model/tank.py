"""The tank of one band: frequency per code and loss.

f(code) = 1 / (2 pi sqrt(L (C_fix + sum_i b_i dC_i)))

L is the inductance that one core sees in the band's mode (the coil's .ac).
dC_i is bit i's step, its on less its off capacitance with the sample's
mismatch, from .ac runs of the running core. C_fix holds the rest: the pairs,
switches, wiring, buffers' inputs and every bit off, as the core's .ac gives
it at code 0, plus a large-signal part; with a factor on the steps it is
fitted to transients at codes 0 and 31 (the swing moves the pairs', switches'
and units' capacitance, which the .ac at rest does not see).
"""

import math
from dataclasses import dataclass, field

import numpy as np

CODES = 32
BITS = 5


def frequency(inductance, capacitance):
    """Resonance of an ideal LC in Hz."""
    return 1.0 / (2.0 * math.pi * np.sqrt(inductance * capacitance))


def capacitance_for(frequency_hz, inductance):
    """The capacitance that resonates inductance at frequency_hz."""
    return 1.0 / ((2.0 * math.pi * frequency_hz) ** 2 * inductance)


def bits(code):
    return np.array([(code >> bit) & 1 for bit in range(BITS)], dtype=float)


@dataclass
class Band:
    inductance: float            # H, one core's view of the coil in this mode
    coil_q: float                # the coil's q in this mode at the band's centre
    fixed: float                 # F, C_fix
    steps: list = field(default_factory=list)  # F, dC_i for bits 0 to 4

    def __post_init__(self):
        self.steps = [float(step) for step in self.steps]
        if len(self.steps) != BITS:
            raise ValueError(f"{len(self.steps)} bit steps, not {BITS}")
        values = [self.inductance, self.coil_q, self.fixed, *self.steps]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"tank parameters must be finite and positive: {values}")

    def capacitance(self, code):
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        return self.fixed + float(bits(code) @ np.array(self.steps))

    def frequency(self, code):
        return float(frequency(self.inductance, self.capacitance(code)))

    def table(self):
        """f for every code, Hz."""
        return np.array([self.frequency(code) for code in range(CODES)])

    def coil_resistance(self, frequency_hz):
        """The coil's loss as a parallel resistance, R_p = Q w L."""
        return self.coil_q * 2.0 * math.pi * frequency_hz * self.inductance


def loaded_q(frequency_hz, inductance, conductance):
    """Q_L of a parallel tank: R_p / (w L), R_p = 1/G of every loss across it."""
    return 1.0 / (conductance * 2.0 * math.pi * frequency_hz * inductance)


def fit(inductance, steps, low_code_hz, high_code_hz, low_code=0, high_code=CODES - 1):
    """C_fix and the bank's large-signal factor from transients at two codes.

    The swing makes the bank's steps smaller than the .ac at rest reads them
    (about 5 to 8%), so the .ac's steps keep their ratios, which carry the
    mismatch, and one factor scales them: C(code) = C_fix + k sum_i b_i dC_i.
    Returns (C_fix, k, scaled steps).
    """
    low = capacitance_for(low_code_hz, inductance)
    high = capacitance_for(high_code_hz, inductance)
    span = float((bits(high_code) - bits(low_code)) @ np.array(steps))
    if span <= 0 or high <= low:
        raise ValueError("the fit's codes must step the capacitance up")
    factor = (high - low) / span
    fixed = low - factor * float(bits(low_code) @ np.array(steps))
    return fixed, factor, [factor * step for step in steps]


def aitken(first, second, third, name="transient"):
    """The limit of a geometric approach, from three successive values.

    The settling must shrink by a ratio between 0 and 0.8 from one window to the
    next; anything else is not a settling oscillator, and raises. A last move
    under 50 ppm counts as settled.
    """
    near = second - first
    far = third - second
    if abs(far) <= 5e-5 * abs(third):
        return third
    if near == 0 or not 0 <= far / near < 0.8:
        raise ValueError(f"{name}: windows {first:.6g}, {second:.6g}, {third:.6g} Hz do not settle geometrically")
    if far == 0:
        return third
    return third - far ** 2 / (far - near)
