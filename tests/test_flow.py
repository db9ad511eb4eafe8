import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_violations_counted():
    assert flow.route_violations(read("flow_drc_two.rpt")) == 2


def test_clean_report_has_none():
    assert flow.route_violations("") == 0


def test_unindented_line_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(read("flow_drc_garbled.rpt"))


def test_slacks_by_corner():
    slacks = flow.corner_slacks(read("flow_corners.rpt"))
    assert slacks == {"slow": (45.50, 15.39), "fast": (312.07, -2.25)}


def test_corner_order_does_not_matter():
    assert flow.corner_slacks(read("flow_corners_reversed.rpt")) == \
        flow.corner_slacks(read("flow_corners.rpt"))


@pytest.mark.parametrize("name", ["flow_corners_one.rpt", "flow_corners_garbled.rpt",
                                  "flow_corners_no_hold.rpt"])
def test_incomplete_corner_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(read(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "6_corners.rpt")


POWER = """Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.00e-03   1.00e-04   1.00e-07   1.10e-03  55.0%
----------------------------------------------------------------
Total                  1.35e-03   6.58e-04   4.63e-07   2.01e-03 100.0%
Corner: fast
Total                  2.35e-03   9.58e-04   9.63e-07   3.31e-03 100.0%
"""


def test_power_by_corner():
    assert flow.corner_power(POWER) == {"slow": 2.01e-3, "fast": 3.31e-3}


def test_power_of_one_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_power(POWER.split("Corner: fast")[0])


# Antenna reports of check_antennas (OpenROAD 26Q2). flow_antennas_clean.rpt is the empty report
# of the routed rx_logic (flow bench run of c496e32). flow_antennas_three.rpt is the report of
# the installed flow's own sky130hd gcd example, routed by the stock flow with antenna repair
# skipped and checked with its met1 to met3 ratios tightened (PAR 15, CAR 30) so that some nets
# fail: three nets and three gate pins, one net with a second pin that passes. The asap7 LEFs
# carry no antenna rules, so rx_logic cannot give such a report.
FIXTURES = ROOT / "tests" / "fixtures"


def test_clean_antenna_report():
    assert flow.antenna_violations((FIXTURES / "flow_antennas_clean.rpt").read_text()) == (0, 0)


def test_antenna_violations_counted():
    assert flow.antenna_violations((FIXTURES / "flow_antennas_three.rpt").read_text()) == (3, 3)


@pytest.mark.parametrize("name", ["flow_antennas_garbled.rpt", "flow_antennas_truncated.rpt",
                                  "flow_antennas_no_net.rpt"])
def test_antenna_line_not_understood_fails(name):
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(read(name))


RULES_ASAP7 = "antenna rules on 0 of 10 routing layers\ngate area on 0 of 179 input pins of the " \
    "cells used\n"


def test_antenna_rules_counted():
    assert flow.antenna_rules(RULES_ASAP7) == (0, 10, 0, 179)


@pytest.mark.parametrize("text", ["", RULES_ASAP7.splitlines()[0],
                                  RULES_ASAP7 + "antenna rules on 1 of 10 routing layers\n",
                                  RULES_ASAP7.replace("0 of 10", "none of 10")])
def test_antenna_rules_not_understood_fail(text):
    with pytest.raises(flow.FlowError):
        flow.antenna_rules(text)


def test_missing_antenna_report_fails(tmp_path):
    (tmp_path / "6_antenna_rules.rpt").write_text(RULES_ASAP7)
    with pytest.raises(flow.FlowError, match="drt_antennas.log"):
        flow.antenna_check(tmp_path)


def test_antenna_check_of_a_run(tmp_path):
    (tmp_path / "6_antenna_rules.rpt").write_text(RULES_ASAP7)
    (tmp_path / "drt_antennas.log").write_text("")
    assert flow.antenna_check(tmp_path) == (0, 0, (0, 10, 0, 179))


# flow_power.rpt is rx_logic.tcl's power report of the routed rx_logic (the final report step of
# the flow bench's run of 00ffe58, rerun with the metric reports skipped)
def test_power_report_of_the_hook():
    assert flow.corner_power(read("flow_power.rpt")) == {"slow": 1.22e-3, "fast": 1.95e-3}


def test_power_report_without_its_total_fails():
    text = "\n".join(line for line in read("flow_power.rpt").splitlines()
                     if not line.startswith("Total"))
    with pytest.raises(flow.FlowError):
        flow.corner_power(text)
