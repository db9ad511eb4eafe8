import numpy as np
import pytest

import op

PERIOD = 250e-12
EDGE = 10e-12
VDD = 0.7


def clock_and_holds(levels, period=PERIOD):
    """A clock high for the first half of each period (track), low for the second (hold), and a
    differential output that is 0 while tracking and levels[k] through hold k, up to 4 ps past
    the rising crossing that ends it."""
    t = np.arange(0, (len(levels) + 1) * period, 0.5e-12)
    phase = np.mod(t, period)
    clock = VDD * (np.clip(phase / EDGE, 0, 1) - np.clip((phase - period / 2) / EDGE, 0, 1))
    points = [(0.0, 0.0)]
    for k, level in enumerate(levels):
        fall = k * period + period / 2 + EDGE / 2
        end = (k + 1) * period + EDGE / 2
        points += [(fall + 5e-12, 0.0), (fall + 25e-12, level), (end + 4e-12, level),
                   (end + 8e-12, 0.0)]
    times, values = zip(*points)
    return t, clock, np.interp(t, times, values)


# headroom

def test_headroom_is_vds_less_vdsat():
    room = op.headroom([0.20, 0.10], [0.15, 0.16])
    assert room == pytest.approx([0.05, -0.06])


def test_headroom_keeps_the_order_of_the_devices():
    assert op.headroom([0.10, 0.20], [0.16, 0.15]) == pytest.approx([-0.06, 0.05])


@pytest.mark.parametrize("vds, vdsat", [
    (None, [0.1]), ([0.1], None), (["x"], [0.1]), ([0.1], [float("nan")]), ([0.1, 0.2], [0.1]),
    ([0.1], [0.0]), ([], []),
])
def test_headroom_fails_on_missing_or_garbled_values(vds, vdsat):
    with pytest.raises(ValueError):
        op.headroom(vds, vdsat)


def test_least_headroom_over_tails_and_common_modes():
    points = {0.50: {"ctle1": {"headroom": [-0.024, -0.020]}, "post": {"headroom": [0.01]}},
              0.55: {"ctle1": {"headroom": [0.015]}, "post": {"headroom": [0.003, 0.004]}},
              0.60: {"ctle1": {"headroom": [0.055]}, "post": {"headroom": [0.005]}}}
    assert op.least_headroom(points) == pytest.approx({"ctle1": -0.024, "post": 0.003})


def test_least_headroom_fails_on_a_missing_tail_or_no_point():
    with pytest.raises(ValueError, match="different tails"):
        op.least_headroom({0.50: {"ctle1": {"headroom": [0.1]}},
                           0.60: {"post": {"headroom": [0.1]}}})
    with pytest.raises(ValueError):
        op.least_headroom({})


# hold swing

def test_hold_swings_read_each_hold_at_its_end():
    levels = [0.31, -0.35, 0.40, -0.28]
    t, clock, vdiff = clock_and_holds(levels)
    swings = op.hold_swings(t, clock, vdiff, VDD / 2, [1, -1, 1, -1])
    assert swings == pytest.approx([0.31, 0.35, 0.40, 0.28], abs=1e-6)


def test_hold_swings_read_a_wrong_decision_as_negative():
    t, clock, vdiff = clock_and_holds([0.31, 0.35])
    swings = op.hold_swings(t, clock, vdiff, VDD / 2, [1, -1])
    assert swings == pytest.approx([0.31, -0.35], abs=1e-6)


@pytest.mark.parametrize("levels", [[0.30, 0.36], [0.36, 0.30]])
def test_least_hold_swing_in_either_order(levels):
    t, clock, vdiff = clock_and_holds(levels)
    assert op.hold_swings(t, clock, vdiff, VDD / 2, [1, 1]).min() == pytest.approx(0.30, abs=1e-6)


def test_inverted_clock_reads_the_track_phase():
    # with the clock upside down the reads fall where the output is 0, not on the hold levels
    t, clock, vdiff = clock_and_holds([0.31, -0.35, 0.40])
    swings = op.hold_swings(t, VDD - clock, vdiff, VDD / 2, [1, -1])
    assert np.all(np.abs(swings) < 0.01)


def test_hold_swings_fail_when_holds_are_missing():
    t, clock, vdiff = clock_and_holds([0.31, -0.35])
    with pytest.raises(ValueError, match="hold phases"):
        op.hold_swings(t, clock, vdiff, VDD / 2, [1, -1, 1, -1])


def test_hold_swings_fail_when_the_last_hold_does_not_end():
    t, clock, vdiff = clock_and_holds([0.31, -0.35])
    keep = t < 1.6 * PERIOD
    with pytest.raises(ValueError, match="does not end"):
        op.hold_swings(t[keep], clock[keep], vdiff[keep], VDD / 2, [1, -1])


@pytest.mark.parametrize("signs", [[1, 0], [1, 2], None, ["a", 1]])
def test_hold_swings_fail_on_garbled_signs(signs):
    t, clock, vdiff = clock_and_holds([0.31, -0.35])
    with pytest.raises(ValueError):
        op.hold_swings(t, clock, vdiff, VDD / 2, signs)


@pytest.mark.parametrize("case", ["missing", "nan", "short"])
def test_hold_swings_fail_on_missing_or_garbled_waveforms(case):
    t, clock, vdiff = clock_and_holds([0.31, -0.35])
    if case == "missing":
        vdiff = None
    elif case == "nan":
        vdiff = vdiff.copy()
        vdiff[100] = np.nan
    else:
        vdiff = vdiff[:-10]
    with pytest.raises(ValueError):
        op.hold_swings(t, clock, vdiff, VDD / 2, [1, -1])
