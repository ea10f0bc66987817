import math

import pytest

from model.tank import Band, aitken, capacitance_for, fit, frequency, loaded_q


def test_ideal_lc():
    # 1 nH with 1 pF: 1 / (2 pi sqrt(1e-21)) = 5.0329 GHz
    assert frequency(1e-9, 1e-12) == pytest.approx(5.0329212e9, rel=1e-7)
    # four times the capacitance halves it
    assert frequency(1e-9, 4e-12) == pytest.approx(2.5164606e9, rel=1e-7)
    assert capacitance_for(5.0329212e9, 1e-9) == pytest.approx(1e-12, rel=1e-6)


def test_band_sums_the_bits_that_are_on():
    band = Band(inductance=10e-9, coil_q=10, fixed=0.5e-12, steps=[1e-15, 2e-15, 4e-15, 8e-15, 16e-15])
    assert band.capacitance(0) == pytest.approx(0.5e-12)
    assert band.capacitance(5) == pytest.approx(0.505e-12)
    assert band.capacitance(31) == pytest.approx(0.531e-12)
    table = band.table()
    assert len(table) == 32 and all(table[:-1] > table[1:])
    assert table[0] == pytest.approx(1 / (2 * math.pi * math.sqrt(10e-9 * 0.5e-12)))


def test_band_rejects_bad_parameters():
    with pytest.raises(ValueError):
        Band(10e-9, 10, 0.5e-12, [1e-15] * 4)
    with pytest.raises(ValueError):
        Band(-10e-9, 10, 0.5e-12, [1e-15] * 5)
    with pytest.raises(ValueError):
        Band(10e-9, 10, float("nan"), [1e-15] * 5)
    with pytest.raises(ValueError):
        Band(10e-9, 10, 0.5e-12, [1e-15] * 5).capacitance(32)


def test_coil_loss_and_loaded_q():
    band = Band(inductance=5e-9, coil_q=10, fixed=0.8e-12, steps=[1e-15] * 5)
    # R_p = Q w L = 10 * 2 pi 2.4 GHz * 5 nH = 754 ohm
    assert band.coil_resistance(2.4e9) == pytest.approx(753.98, rel=1e-4)
    # the same loss as a conductance gives back Q = 10; twice the loss, 5
    assert loaded_q(2.4e9, 5e-9, 1 / 753.98) == pytest.approx(10.0, rel=1e-4)
    assert loaded_q(2.4e9, 5e-9, 2 / 753.98) == pytest.approx(5.0, rel=1e-4)


def test_fit_recovers_fixed_part_and_factor():
    inductance = 11e-9
    steps = [12e-15, 24e-15, 48e-15, 96e-15, 192e-15]
    fixed, factor = 0.55e-12, 0.95
    truth = Band(inductance, 10, fixed, [factor * step for step in steps])
    got_fixed, got_factor, scaled = fit(inductance, steps, truth.frequency(0), truth.frequency(31))
    assert got_fixed == pytest.approx(fixed, rel=1e-9)
    assert got_factor == pytest.approx(factor, rel=1e-9)
    assert Band(inductance, 10, got_fixed, scaled).frequency(16) == pytest.approx(truth.frequency(16), rel=1e-9)
    # the codes swapped step the capacitance down, which the fit refuses
    with pytest.raises(ValueError):
        fit(inductance, steps, truth.frequency(31), truth.frequency(0))


def test_aitken_settles_a_geometric_approach():
    # f_k = 1740 - 32 * 0.4^k MHz, from below and from above
    below = [1740e6 - 32e6 * 0.4 ** k for k in range(3)]
    above = [1740e6 + 32e6 * 0.4 ** k for k in range(3)]
    assert aitken(*below) == pytest.approx(1740e6, rel=1e-12)
    assert aitken(*above) == pytest.approx(1740e6, rel=1e-12)
    # under 50 ppm of last move counts as settled
    assert aitken(1740e6, 1740.05e6, 1740.06e6) == 1740.06e6
    # a growing move, or one that turns back, is no settling
    with pytest.raises(ValueError):
        aitken(1700e6, 1710e6, 1730e6)
    with pytest.raises(ValueError):
        aitken(1700e6, 1720e6, 1710e6)
