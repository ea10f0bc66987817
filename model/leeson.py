"""Leeson's estimate of phase noise, and the tail's AM-to-PM term.

L(df) = 10 log10(2 F k T / P_s (f0 / (2 Q_L df))^2)     the tank's own noise
L_tail(df) = 10 log10(S_f / (2 df^2)),  S_f = (df0/dI_tail)^2 i_n,tail^2
FoM = L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW)     P the supply's power

The Leeson term holds the tank's loss and the pairs' noise (F from .noise),
with the locked pair's combined power and Q_L. The tail term holds the tail
current's noise at the offset, which moves f0 through the swing. It leaves
out flicker up-conversion in the pairs, the (1 + f_c/df) corner and the
buffers' noise: ngspice has no periodic noise analysis.
"""

import math

BOLTZMANN = 1.380649e-23


def leeson_dbc(noise_factor, kelvin, power_w, f0_hz, q_loaded, offset_hz):
    for name, value in (("noise factor", noise_factor), ("temperature", kelvin), ("power", power_w),
                        ("f0", f0_hz), ("Q_L", q_loaded), ("offset", offset_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, not {value!r}")
    ratio = 2.0 * noise_factor * BOLTZMANN * kelvin / power_w * (f0_hz / (2.0 * q_loaded * offset_hz)) ** 2
    return 10.0 * math.log10(ratio)


def tail_dbc(sensitivity_hz_per_a, current_noise_a_rthz, offset_hz):
    """Single-sideband phase noise from a noise current that moves f0."""
    if not (math.isfinite(sensitivity_hz_per_a) and math.isfinite(current_noise_a_rthz)):
        raise ValueError("tail sensitivity and noise must be finite")
    if current_noise_a_rthz <= 0 or offset_hz <= 0 or sensitivity_hz_per_a == 0:
        raise ValueError("tail noise, offset and sensitivity must be non-zero")
    frequency_noise = sensitivity_hz_per_a ** 2 * current_noise_a_rthz ** 2
    return 10.0 * math.log10(frequency_noise / (2.0 * offset_hz ** 2))


def combine_dbc(*terms):
    """Uncorrelated terms add in power."""
    return 10.0 * math.log10(sum(10.0 ** (term / 10.0) for term in terms))


def fom_dbc(phase_noise_dbc, f0_hz, power_w, offset_hz=1e6):
    """The oscillator's figure of merit at the offset, with P its whole supply power."""
    for name, value in (("phase noise", phase_noise_dbc), ("f0", f0_hz), ("power", power_w), ("offset", offset_hz)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, not {value!r}")
    for name, value in (("f0", f0_hz), ("power", power_w), ("offset", offset_hz)):
        if value <= 0:
            raise ValueError(f"{name} must be positive, not {value!r}")
    return phase_noise_dbc - 20.0 * math.log10(f0_hz / offset_hz) + 10.0 * math.log10(power_w / 1e-3)
