import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")

spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def reports():
    return {corner: flow_run.read_report(case(f"sta_{corner}.rpt")) for corner in ("slow", "fast", "tt")}


def test_violations_are_the_last_iteration_count():
    assert flow_run.route_violations(case("route.log")) == 3


def test_route_log_without_a_count_or_an_end_fails():
    with pytest.raises(FlowError):
        flow_run.route_violations(case("route.log").replace("Number of violations", "violations"))
    with pytest.raises(FlowError):
        flow_run.route_violations(case("route.log").replace("[INFO DRT-0198] Complete detail routing.\n", ""))


def test_report_slack_in_ns():
    values = flow_run.read_report(case("sta_tt.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(2.8935, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.22707, abs=1e-5)
    assert values["cells"] == 489


def test_worst_slack_over_slow_and_fast_in_both_orders():
    values = reports()
    result = flow_run.figures(values, case("route.log"))
    assert result["setup_slack_ns"] == pytest.approx(0.49379, abs=1e-5)
    assert result["hold_slack_ns"] == pytest.approx(0.095374, abs=1e-6)
    values["slow"], values["fast"] = values["fast"], values["slow"]
    result = flow_run.figures(values, case("route.log"))
    assert result["setup_slack_ns"] == pytest.approx(0.49379, abs=1e-5)
    assert result["hold_slack_ns"] == pytest.approx(0.095374, abs=1e-6)


def test_negative_slack_stays_negative():
    values = reports()
    values["fast"]["hold_slack_ns"] = -0.02
    assert flow_run.figures(values, case("route.log"))["hold_slack_ns"] == pytest.approx(-0.02)


def test_cells_area_and_power_come_from_typical():
    result = flow_run.figures(reports(), case("route.log"))
    assert result["cells"] == 489
    assert result["area_um2"] == pytest.approx(5301.33)
    assert result["power_uw"] == pytest.approx(657.8)


def test_missing_corner_fails():
    values = reports()
    del values["fast"]
    with pytest.raises(FlowError, match="fast"):
        flow_run.figures(values, case("route.log"))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("hold_slack_ns 2.2706547753159612e-10\n", ""),
    lambda text: text.replace("power_w 0.0006578", "power_w nan"),
    lambda text: text.replace("setup_slack_ns 2.893459916109009e-9", "setup_slack_ns 1e+30"),
    lambda text: "",
])
def test_garbled_report_fails(edit):
    with pytest.raises(FlowError):
        flow_run.read_report(edit(case("sta_tt.rpt")))
