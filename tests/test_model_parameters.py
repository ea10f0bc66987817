import math
from pathlib import Path

import numpy as np
import pytest

from model import parameters
from model.model_bench import residuals

CASES = Path(__file__).resolve().parent / "cases"


def test_parameter_file_reads_back():
    bands = parameters.load(CASES / "model_parameters.json")
    # low band, code 0: 1 / (2 pi sqrt(11 nH * 0.55 pF)) = 2.0462 GHz
    assert bands[0].frequency(0) == pytest.approx(1 / (2 * math.pi * math.sqrt(11e-9 * 0.55e-12)), rel=1e-12)
    assert bands[0].frequency(0) == pytest.approx(2.0462e9, rel=1e-4)
    # high band, code 31: 0.71 + 0.341 pF with 5 nH, 2.1955 GHz
    assert bands[1].frequency(31) == pytest.approx(2.1955e9, rel=1e-4)


def test_dump_and_load_agree(tmp_path):
    bands = parameters.load(CASES / "model_parameters.json")
    parameters.dump(tmp_path / "model.json", bands, {"corner": "tt"})
    again = parameters.load(tmp_path / "model.json")
    for band in (0, 1):
        assert np.allclose(again[band].table(), bands[band].table(), rtol=1e-12)


@pytest.mark.parametrize("name", ["model_parameters_missing.json", "model_parameters_garbled.json",
                                  "model_parameters_steps.json", "no_such_file.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(parameters.ParameterError):
        parameters.load(CASES / name)


def linear(top_mhz, step_mhz):
    return np.array([(top_mhz - step_mhz * code) * 1e6 for code in range(32)])


def test_residual_is_half_the_step_on_an_exact_table():
    # even-MHz codes count exactly in the full window, so the worst target
    # sits halfway between two codes: 5 MHz with 10 MHz steps, 6 with 12
    worst = residuals({0: linear(2000, 10), 1: linear(2700, 12)})
    assert max(worst[target] for target in range(1700, 1901)) == pytest.approx(5.0)
    assert max(worst[target] for target in range(2360, 2521)) == pytest.approx(6.0)
    assert worst[1900] == pytest.approx(0.0) and worst[1895] == pytest.approx(5.0)
    assert len(worst) == 201 + 161


def test_residual_takes_the_worse_band_in_either_order():
    coarse_low = residuals({0: linear(2100, 14), 1: linear(2700, 12)})
    coarse_high = residuals({0: linear(2000, 10), 1: linear(2720, 14)})
    assert max(coarse_low.values()) == pytest.approx(7.0)
    assert max(coarse_high.values()) == pytest.approx(7.0)
