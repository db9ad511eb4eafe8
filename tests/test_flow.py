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
