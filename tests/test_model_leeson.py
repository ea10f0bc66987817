import pytest

from model.leeson import combine_dbc, fom_dbc, leeson_dbc, tail_dbc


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


def test_figure_of_merit():
    # -110 dBc/Hz at 1.8 GHz and 10 mW: -110 - 20 log10(1800) + 10 log10(10) = -165.105
    assert fom_dbc(-110.0, 1.8e9, 10e-3) == pytest.approx(-165.105, abs=1e-3)
    # twice the power is 3.01 dB worse, and a better phase noise a better figure
    assert fom_dbc(-110.0, 1.8e9, 20e-3) == pytest.approx(-162.095, abs=1e-3)
    assert fom_dbc(-111.0, 1.8e9, 10e-3) == pytest.approx(-166.105, abs=1e-3)
    # at 1 GHz, 1 mW and a 100 kHz offset only the frequency term is left
    assert fom_dbc(-100.0, 1e9, 1e-3, offset_hz=1e5) == pytest.approx(-180.0, abs=1e-3)


@pytest.mark.parametrize("args", [
    (-110.0, 1.8e9, 0.0),
    (-110.0, 1.8e9, -10e-3),
    (-110.0, 0.0, 10e-3),
    (float("nan"), 1.8e9, 10e-3),
    (-110.0, float("nan"), 10e-3),
    (-110.0, 1.8e9, float("inf")),
])
def test_figure_of_merit_rejects_bad_inputs(args):
    with pytest.raises(ValueError):
        fom_dbc(*args)
