import pytest

from model.leeson import combine_dbc, leeson_dbc, tail_dbc


def test_textbook_leeson():
    # F = 2 (3 dB), T = 290 K, P_s = 1 mW, f0 = 2.4 GHz, Q_L = 10, 1 MHz:
    # 2 F k T / P_s = 4 * 1.380649e-23 * 290 / 1e-3 = 1.6016e-17, -167.95 dB;
    # f0 / (2 Q_L df) = 2.4e9 / 2e7 = 120, squared 14400, +41.58 dB;
    # L = -126.37 dBc/Hz
    assert leeson_dbc(2.0, 290.0, 1e-3, 2.4e9, 10.0, 1e6) == pytest.approx(-126.371, abs=0.002)
    # twice the power, 3 dB less; twice the offset, 6 dB less; twice Q_L, 6 dB less
    assert leeson_dbc(2.0, 290.0, 2e-3, 2.4e9, 10.0, 1e6) == pytest.approx(-129.381, abs=0.002)
    assert leeson_dbc(2.0, 290.0, 1e-3, 2.4e9, 10.0, 2e6) == pytest.approx(-132.392, abs=0.002)
    assert leeson_dbc(2.0, 290.0, 1e-3, 2.4e9, 20.0, 1e6) == pytest.approx(-132.392, abs=0.002)


def test_tail_am_to_pm():
    # 11 MHz/mA = 1.1e10 Hz/A and 0.26 nA/rtHz: S_f = (1.1e10 * 0.26e-9)^2 = 8.18 Hz^2/Hz,
    # L = S_f / (2 df^2) = 4.09e-12, -113.88 dBc/Hz at 1 MHz
    assert tail_dbc(1.1e10, 0.26e-9, 1e6) == pytest.approx(-113.883, abs=0.002)
    # the sign of df/dI does not matter; twice the noise, 6 dB more
    assert tail_dbc(-1.1e10, 0.26e-9, 1e6) == pytest.approx(-113.883, abs=0.002)
    assert tail_dbc(1.1e10, 0.52e-9, 1e6) == pytest.approx(-107.862, abs=0.002)


def test_terms_add_in_power():
    assert combine_dbc(-110.0, -110.0) == pytest.approx(-106.990, abs=0.001)
    assert combine_dbc(-110.0, -120.0) == pytest.approx(combine_dbc(-120.0, -110.0))
    assert combine_dbc(-110.0, -120.0) == pytest.approx(-109.586, abs=0.001)


@pytest.mark.parametrize("args", [
    (0.0, 290.0, 1e-3, 2.4e9, 10.0, 1e6),
    (2.0, 290.0, -1e-3, 2.4e9, 10.0, 1e6),
    (2.0, 290.0, 1e-3, 2.4e9, float("nan"), 1e6),
])
def test_leeson_rejects_bad_inputs(args):
    with pytest.raises(ValueError):
        leeson_dbc(*args)


def test_tail_rejects_bad_inputs():
    with pytest.raises(ValueError):
        tail_dbc(1.1e10, 0.0, 1e6)
    with pytest.raises(ValueError):
        tail_dbc(float("inf"), 0.26e-9, 1e6)
