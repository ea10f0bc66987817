import pytest

from model import spice

DIVIDER = """divider
v1 in 0 1.8
r1 in out 1k
r2 out 0 2k
.control
set num_threads=1
op
let half = v(out)
echo "out_v = $&half"
{extra}
echo "model_deck_end = 1"
.endc
.end
"""


def test_figures_of_a_deck(tmp_path):
    figures, _ = spice.run(tmp_path, "divider", DIVIDER.format(extra=""))
    assert figures["out_v"] == pytest.approx(1.2, rel=1e-6)


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "divider", DIVIDER.format(extra="let wrong = v(nowhere)"))


def test_a_deck_that_stops_early_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "divider", DIVIDER.format(extra="quit 1"))
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "divider", DIVIDER.replace('echo "model_deck_end = 1"\n', "").format(extra=""))


def test_parse_reads_name_value_lines():
    text = "band 0: passive\nlow_dbc = -112.5\nf = 1.7E+09\nno figure here\nx = nan\n"
    assert spice.parse(text) == {"low_dbc": -112.5, "f": 1.7e9, "x": pytest.approx(float("nan"), nan_ok=True)}


def test_environment_needs_the_sign_off(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment()
