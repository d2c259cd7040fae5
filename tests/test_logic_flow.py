# =============================================================================
# test_logic_flow.py : figures read from OpenROAD reports
# =============================================================================

import json
from pathlib import Path

import pytest

from measure.flow_report import (constraint_warnings, derate_percent, limit_violations, net_capacitance_pf,
                                 pin_load_power_w, port_activities, port_loads_pf, power_classes,
                                 route_violations, total_power_w, unannotated_pins, worst_slacks)
from measure.waveform import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------


def test_derate_of_five_percent():
    sdc = "create_clock -period 14.286 clk\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert derate_percent(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late", [(0.95, 1.02), (0.98, 1.05)])
def test_derate_is_the_smaller_side(early, late):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert derate_percent(sdc) == pytest.approx(2.0)


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -early 0.95\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late -cell_delay 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late 1,05\n",
    "",
])
def test_missing_or_scoped_derate_fails(sdc):
    with pytest.raises(MeasureError):
        derate_percent(sdc)


# ------------------------------------------------------------------------------
# Slack and constraints
# ------------------------------------------------------------------------------


def test_slacks_keep_their_sign():
    text = "Startpoint: x\nslack ss setup -0.1234\nslack ss hold 0.0567\n"
    assert worst_slacks(text) == {"setup": pytest.approx(-0.1234), "hold": pytest.approx(0.0567)}


@pytest.mark.parametrize("text", [
    "slack ss setup 0.1\n",
    "slack ss setup 0.1\nslack ss hold 0.2\nslack ss hold 0.3\n",
    "slack ss setup INF\nslack ss hold 0.2\n",
    "slack ss setup 1e+30\nslack ss hold 0.2\n",
])
def test_missing_repeated_or_garbled_slack_fails(text):
    with pytest.raises(MeasureError):
        worst_slacks(text)


CHECK_SETUP = """Warning: There are 2 unconstrained endpoints.
  cmp_clk
  valid
Warning: There is 1 clock with no register sinks.
  spare
slack tt setup 0.4
  indented line of a path report
"""


def test_unconstrained_endpoints_are_listed_by_name():
    assert constraint_warnings(CHECK_SETUP) == [
        "Warning: There are 2 unconstrained endpoints. cmp_clk valid",
        "Warning: There is 1 clock with no register sinks. spare"]
    assert constraint_warnings("slack tt setup 0.4\n") == []


def test_only_allowed_endpoints_are_dropped():
    assert constraint_warnings(CHECK_SETUP, {"cmp_clk"}) == [
        "Warning: There are 2 unconstrained endpoints. valid",
        "Warning: There is 1 clock with no register sinks. spare"]
    single = "Warning: There is 1 unconstrained endpoint.\n  cmp_clk\nslack tt setup 0.4\n"
    assert constraint_warnings(single, {"cmp_clk"}) == []
    assert constraint_warnings(single, {"valid"}) == ["Warning: There is 1 unconstrained endpoint. cmp_clk"]


# ------------------------------------------------------------------------------
# Power and load
# ------------------------------------------------------------------------------

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.000e-04  2.000e-06  1.000e-09  1.020e-04  40.0%
Clock                  1.500e-04  3.000e-06  1.000e-09  1.530e-04  60.0%
----------------------------------------------------------------
Total                  2.500e-04  5.000e-06  2.000e-09  2.550e-04 100.0%
                          98.0%       2.0%       0.0%
"""


def test_power_total():
    assert total_power_w(POWER) == pytest.approx(255e-6, rel=1e-6)


@pytest.mark.parametrize("text", [
    POWER.replace("Total   ", "Sum     "),
    POWER.replace("2.550e-04 100.0%", "5.100e-04 100.0%"),
    POWER + POWER,
])
def test_missing_inconsistent_or_repeated_power_fails(text):
    with pytest.raises(MeasureError):
        total_power_w(text)


NETS = """Net clk
 Pin capacitance: 0.0100-0.0110
 Wire capacitance: 0.0200-0.0200
 Total capacitance: 0.0300-0.0310
Net cmp
 Pin capacitance: 0.002101-0.002301
 Wire capacitance: 0.001300-0.001300
 Total capacitance: 0.003401-0.003601
 Number of drivers: 1
"""


def test_net_capacitance_is_the_larger_of_its_own():
    assert net_capacitance_pf(NETS, "cmp") == pytest.approx(0.003601)
    assert net_capacitance_pf(NETS, "clk") == pytest.approx(0.0310)


def test_single_capacitance_is_read():
    assert net_capacitance_pf("Net cmp\n Total capacitance: 0.0042\n", "cmp") == pytest.approx(0.0042)


@pytest.mark.parametrize("text", [NETS.replace("Net cmp", "Net cmp_clk"), "Net cmp\n Total capacitance: n/a\n"])
def test_missing_or_garbled_net_fails(text):
    with pytest.raises(MeasureError):
        net_capacitance_pf(text, "cmp")


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("count", [0, 7])
def test_route_violations(tmp_path, count):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 61,
                                "detailedroute__route__drc_errors": count}))
    assert route_violations(path) == count


@pytest.mark.parametrize("content", [None, "{", json.dumps({"detailedroute__route__drc_errors__iter:0": 3})])
def test_missing_or_garbled_route_metrics_fail(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasureError):
        route_violations(path)


# ------------------------------------------------------------------------------
# Transition and capacitance limits
# ------------------------------------------------------------------------------


def test_limit_violations():
    text = "limit ss_n40C_1v60 slew 0\nlimit ss_n40C_1v60 capacitance 3\nmax slew\n"
    assert limit_violations(text) == {"slew": 0, "capacitance": 3}


@pytest.mark.parametrize("text", [
    "limit ss slew 0\n",
    "limit ss slew 0\nlimit ss capacitance 1\nlimit ss capacitance 0\n",
    "limit ss slew -1\nlimit ss capacitance 0\n",
    "limit ss slew 0.5\nlimit ss capacitance 0\n",
])
def test_missing_repeated_or_garbled_limit_fails(text):
    with pytest.raises(MeasureError):
        limit_violations(text)


# ------------------------------------------------------------------------------
# Power from activity
# ------------------------------------------------------------------------------

ACTIVITY_REPORT = (CASES / "logic_power_report.txt").read_text()


def test_power_classes_add_up_to_the_total():
    total = total_power_w(ACTIVITY_REPORT)
    classes = power_classes(ACTIVITY_REPORT, total)
    assert classes == {"clock": pytest.approx(31.5072e-6), "register": pytest.approx(48.37013e-6),
                       "port": pytest.approx(44.01495e-6), "other": pytest.approx(19.18021e-6)}
    assert unannotated_pins(ACTIVITY_REPORT) == 0


@pytest.mark.parametrize("text", [
    ACTIVITY_REPORT.replace("power class other", "power class spare"),
    ACTIVITY_REPORT.replace("power class other 1.918021e-05", "power class other 9.918021e-05"),
    ACTIVITY_REPORT + "power class port 1e-6\n",
    ACTIVITY_REPORT.replace("power class clock 3.150720e-05\n", ""),
])
def test_missing_unknown_or_inconsistent_class_fails(text):
    with pytest.raises(MeasureError):
        power_classes(text, total_power_w(ACTIVITY_REPORT))


@pytest.mark.parametrize("text", [ACTIVITY_REPORT.replace("unannotated     0\n", ""),
                                  ACTIVITY_REPORT + "unannotated 4\n"])
def test_missing_or_repeated_annotation_fails(text):
    with pytest.raises(MeasureError):
        unannotated_pins(text)


SDC_LOADS = """set_load -pin_load 0.0627 [get_ports {cmp_clk}]
set_load -pin_load 0.0464 [get_ports {sample}]
set_load -pin_load 0.0955 [get_ports {set[8]}]
set_load 0.0363 [get_ports bitp]
set_output_delay 4.9000 -clock [get_clocks {cmp_clk}] -add_delay [get_ports {set[8]}]
"""


def test_port_loads_name_bits_of_a_bus():
    assert port_loads_pf(SDC_LOADS) == {"cmp_clk": 0.0627, "sample": 0.0464, "set[8]": 0.0955, "bitp": 0.0363}


@pytest.mark.parametrize("line", ["set_load -pin_load 0.0627 [get_ports {cmp_clk set[0]}]",
                                  "set_load -pin_load 0.0627 [all_outputs]",
                                  "set_load -pin_load x [get_ports {sample}]"])
def test_unread_load_fails(line):
    with pytest.raises(MeasureError):
        port_loads_pf(line + "\n")


def test_pin_load_power_is_half_cv2_per_transition():
    activities = port_activities(ACTIVITY_REPORT)
    assert activities["set[8]"] == pytest.approx(9.9998e6)
    loads = {"sample": 0.0464, "cmp_clk": 0.0627, "set[8]": 0.0955, "bitp[8]": 0.0363}
    expected = 0.5 * 1.8 ** 2 * 1e-12 * (0.0464 * 9.9998e6 + 0.0627 * 9.9998e7 + 0.0955 * 9.9998e6
                                         + 0.0363 * 4.7499e6)
    assert pin_load_power_w(loads, activities, 1.8) == pytest.approx(expected)


def test_port_without_load_or_activity_fails():
    with pytest.raises(MeasureError):
        pin_load_power_w({"sample": 0.0464}, {"sample": 1e7, "cmp_clk": 1e8}, 1.8)
    with pytest.raises(MeasureError):
        port_activities("activity sample 1e7\nactivity sample 2e7\n")
    with pytest.raises(MeasureError):
        port_activities("no activity here\n")
