import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from lib import prbs  # noqa: E402
from model import params as model_params, pulse, response, stateye, window  # noqa: E402

import test_model  # noqa: E402

UI = 62.5e-12
DELAY = 50e-12
REFERENCE = 2.47e-9


def known(precursors=2, memory=12, seed=3):
    """A response with a table that no pulse can give (a one after a long run of zeros rises
    less than after a short one) and known linear cursors."""
    rng = np.random.default_rng(seed)
    table = rng.uniform(-0.3, 0.3, (response.PHASES, response.ENTRIES))
    pre = rng.uniform(-0.02, 0.02, (response.PHASES, precursors))
    post = rng.uniform(-0.03, 0.03, (response.PHASES, memory - 2))
    return response.Response(UI, REFERENCE, table, pre, post)


def trace_of(made, bits, step=UI / response.PHASES):
    """The response's waveform of bits launched at DELAY + n UI, on the grid of its phases."""
    t = DELAY + made.reference + np.arange(int(round(len(bits) * UI / step))) * step
    return t, made.voltage(t - DELAY, response.bits_from_list(bits))


def launches(count):
    return DELAY + np.arange(count) * UI


def test_a_known_table_and_cursors_are_fitted_back_exactly():
    made = known()
    bits = prbs.prbs7(260)
    t, v = trace_of(made, bits)
    fitted, info = response.fit(t, v, bits, launches(len(bits)), REFERENCE, 2, 12, first=20)
    assert info["bits"] >= 200
    assert np.max(np.abs(fitted.table - made.table)) < 1e-9
    assert np.max(np.abs(fitted.pre - made.pre)) < 1e-9
    assert np.max(np.abs(fitted.post - made.post)) < 1e-9
    assert info["worst"] < 1e-9
    assert fitted.ui == pytest.approx(UI, rel=1e-12) and fitted.reference == REFERENCE


def test_the_fit_sees_through_a_window():
    # the trace averaged by a box: fitting with the box gives the response that reads it so
    made = known()
    bits = prbs.prbs7(260)
    t, v = trace_of(made, bits, step=UI / 256)
    box = window.Window.box(0.3 * UI)
    fitted, _ = response.fit(t, v, bits, launches(len(bits)), REFERENCE, 2, 12, first=20,
                             window=box)
    instants = DELAY + np.arange(40, 200) * UI + REFERENCE + 17 * UI / 64
    expected = box.average(t, v, instants)
    read = fitted.voltage(instants - DELAY, response.bits_from_list(bits))
    assert np.max(np.abs(read - expected)) < 1e-9


def test_voltage_interpolates_between_phases_and_wraps_to_the_next_window():
    made = known()
    bits = prbs.prbs7(60)
    bit = response.bits_from_list(bits)
    m, step = 30, UI / response.PHASES
    start = m * UI + REFERENCE
    here = made.at(np.array([m]), np.array([63]), bit)[0]
    later = made.at(np.array([m + 1]), np.array([0]), bit)[0]
    assert made.voltage(np.array([start + 63.25 * step]), bit)[0] == \
        pytest.approx(0.75 * here + 0.25 * later, abs=1e-12)


def test_the_equation_term_by_term():
    made = known(precursors=1, memory=3)
    bits = np.zeros(20, dtype=int)
    bits[[9, 10, 11, 13]] = 1  # b_(m-2), b_(m-1), b_m ... with m = 11, b_(m+2) = 1 reaches nothing
    bits[12] = 1  # b_(m+1), the pre-cursor
    bits[8] = 1  # b_(m-3), the post-cursor
    value = made.at(np.array([11]), np.array([5]), response.bits_from_list(bits))[0]
    assert value == pytest.approx(made.table[5, 7] + made.pre[5, 0] + made.post[5, 0], abs=1e-15)


def test_a_linear_pulse_gives_its_superposition_and_is_fitted_back():
    case = test_model.plateaus([-0.05, 0.3, 0.1, -0.03])
    made = model_params.response(case)
    # the plateau's first sample, 1/8 UI before its instant, less half a UI
    assert made.reference == pytest.approx(1.375 * UI)
    # phase 40 is 2 UI after launch: the main plateau
    baseline = -test_model.AMPLITUDE / 2
    expected = baseline + response.HISTORIES @ np.array([0.3, 0.1, -0.03])
    assert np.allclose(made.table[40], expected, atol=1e-12)
    assert made.pre[40, 0] == pytest.approx(-0.05)
    # the superposition's own waveform is fitted back to its table
    bits = prbs.prbs7(300)
    t, v = trace_of(made, bits)
    fitted, _ = response.fit(t, v, bits, launches(len(bits)), made.reference, made.precursors,
                             made.memory, first=made.memory)
    assert np.max(np.abs(fitted.table - made.table)) < 1e-9


def old_eye(pulse_values, step, start, baseline, positions):
    """The old model's worst-pattern eye: a lone bit's pulse, main cursor and every other cursor
    added at its worst."""
    shape = pulse.make(pulse_values, step, start)
    ones, zeros = [], []
    for p in positions:
        j = np.arange(-10, 11)
        c = shape(p + j * UI)
        main, others = c[j == 0][0], c[j != 0]
        ones.append(baseline + main + others[others < 0].sum())
        zeros.append(baseline + others[others > 0].sum())
    return np.array(ones), np.array(zeros)


@pytest.mark.parametrize("cursors", [[-0.05, 0.3, 0.1, -0.03], [0.02, 0.25, 0.08, 0.04, -0.02]])
def test_a_linear_pulse_gives_the_same_eye_as_before(cursors):
    case = test_model.plateaus(cursors)
    step = UI / 8
    values = pulse.make(*test_model.plateau_samples(cursors), 0.0)
    positions = np.arange(1.0, 3.0, 1 / 64) * UI
    ones, zeros = old_eye(values.values, step, values.start, -test_model.AMPLITUDE / 2, positions)
    height = ones - zeros
    eye = stateye.eye(case)
    assert eye["height"] == pytest.approx(height.max(), abs=1e-9)
    # the same widths where both cross zero, interpolated on the two grids
    old = positions[(ones > 0) & (zeros < 0)]
    assert eye["width_ui"] == pytest.approx((old[-1] - old[0]) / UI, abs=2 / 64)




def test_a_window_applied_to_a_step_gives_its_share_after_the_step():
    curve = window.Window.measured({0.1: -27.6e-12, 0.5: -6.6e-12, 0.9: 2.4e-12})
    # a unit step at 1 ns, a 0.01 ps ramp
    t = np.array([0.0, 1e-9 - 5e-15, 1e-9 + 5e-15, 2e-9])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    at = 1e-9 + np.array([-10e-12, -2e-12, 0.0, 5e-12, 20e-12, 40e-12])
    # a sample at instant a reads the share of the window after the step: 1 - F(1 ns - a)
    expected = 1 - curve.cumulative(1e-9 - at)
    assert np.allclose(curve.average(t, v, at), expected, atol=1e-4)
    assert curve.average(t, v, [1e-9])[0] == pytest.approx(0.5, abs=1e-4)
    assert curve.points == pytest.approx([-26.25e-12, -21e-12, 0.0, 9e-12, 11.25e-12])


def test_a_window_of_a_ramp_reads_the_ramp_at_its_mean():
    # the kernel's mean lies 3.8 ps before its 50 % point for the measured tt window
    curve = window.Window.measured({0.1: -27.6e-12, 0.5: -6.6e-12, 0.9: 2.4e-12})
    starts, stops, density = curve.segments
    mean = np.sum(density * (stops ** 2 - starts ** 2) / 2)
    t = np.array([0.0, 1e-9])
    v = t * 1e9
    assert curve.average(t, v, [0.5e-9])[0] == pytest.approx(0.5 + mean * 1e9, abs=1e-12)


def test_a_window_needs_the_trace_around_it():
    curve = window.Window.box(10e-12)
    with pytest.raises(ValueError):
        curve.average([0.0, 1e-9], [0.0, 1.0], [2e-12])


@pytest.mark.parametrize("times, shares", [([0.0, 0.0], [0.0, 1.0]), ([0.0, 1.0], [0.1, 1.0]),
                                           ([0.0, 1.0, 2.0], [0.0, 0.6, 0.5]),
                                           ([0.0, np.nan], [0.0, 1.0]), ([0.0], [0.0])])
def test_a_garbled_window_fails(times, shares):
    with pytest.raises(ValueError):
        window.Window(times, shares)


def test_a_fit_on_too_few_bits_fails():
    made = known()
    bits = prbs.prbs7(40)
    t, v = trace_of(made, bits)
    with pytest.raises(ValueError, match="unknowns"):
        response.fit(t, v, bits, launches(len(bits)), REFERENCE, 2, 12, first=20)


def test_a_fit_that_misses_a_history_fails():
    made = known()
    bits = np.tile([1, 1, 0, 0], 60)  # never 1 0 1 or 0 1 0
    t, v = trace_of(made, bits)
    with pytest.raises(ValueError, match="undetermined"):
        response.fit(t, v, bits, launches(len(bits)), REFERENCE, 2, 12, first=20)


@pytest.mark.parametrize("garble", ["nan", "length", "launches", "bits", "first", "spacing"])
def test_a_garbled_fit_fails(garble):
    made = known()
    bits = prbs.prbs7(260)
    t, v = trace_of(made, bits)
    sent = launches(len(bits))
    first = 20
    if garble == "nan":
        v = v.copy()
        v[500] = np.nan
    elif garble == "length":
        v = v[:-1]
    elif garble == "launches":
        sent = sent[:-1]
    elif garble == "bits":
        bits = bits.copy() * 2
    elif garble == "first":
        first = 5
    elif garble == "spacing":
        sent = sent.copy()
        sent[100:] += 1e-12
    with pytest.raises(ValueError):
        response.fit(t, v, bits, sent, REFERENCE, 2, 12, first=first)


def test_the_response_refuses_a_short_table():
    with pytest.raises(ValueError):
        response.Response(UI, 0.0, np.zeros((63, 8)), np.zeros((64, 1)), np.zeros((64, 1)))
    with pytest.raises(ValueError):
        response.Response(UI, 0.0, np.zeros((64, 8)), np.zeros((64, 0)), np.zeros((64, 1)))


def test_a_fit_to_a_given_last_bit_and_past_the_run():
    made = known()
    bits = prbs.prbs7(260)
    t, v = trace_of(made, bits)
    _, info = response.fit(t, v, bits, launches(len(bits)), REFERENCE, 2, 12, first=20, last=146)
    assert info["bits"] == 127 and info["last"] == 146
    with pytest.raises(ValueError, match="ends before"):
        response.fit(t, v, bits, launches(len(bits)), REFERENCE, 2, 12, first=20, last=400)


def test_a_window_from_five_points_follows_them():
    points = {0.1: -20e-12, 0.3: -9e-12, 0.5: -5e-12, 0.7: -2e-12, 0.9: 4e-12}
    curve = window.Window.measured(points)
    for share, time in points.items():
        assert curve.cumulative(time + 5e-12) == pytest.approx(share)
    # the end segments carried on at their slopes: 11 ps for 20 % before, 6 ps for 20 % after
    assert curve.times[0] == pytest.approx(-15e-12 - 5.5e-12)
    assert curve.times[-1] == pytest.approx(9e-12 + 3e-12)
    with pytest.raises(ValueError):
        window.Window.measured({0.1: -20e-12, 0.9: 4e-12})
    with pytest.raises(ValueError):
        window.Window.measured({0.1: -2e-12, 0.5: -5e-12, 0.9: 4e-12})


# a history of five bits (the fit of benches/blockruns.py, FIT_HISTORY)

def known_five(precursors=2, memory=12, seed=5):
    """A response whose table holds a history of five bits: 32 entries a phase."""
    rng = np.random.default_rng(seed)
    table = rng.uniform(-0.3, 0.3, (response.PHASES, 32))
    pre = rng.uniform(-0.02, 0.02, (response.PHASES, precursors))
    post = rng.uniform(-0.03, 0.03, (response.PHASES, memory - 4))
    return response.Response(UI, REFERENCE, table, pre, post)


def test_the_history_is_read_from_the_table_and_the_memory_from_it():
    made = known_five()
    assert made.history == 5 and made.memory == 12 and made.precursors == 2
    assert known().history == response.HISTORY == 3 and known().memory == 12


def test_a_five_bit_history_is_fitted_back_exactly_and_three_bits_cannot_hold_it():
    made = known_five()
    bits = prbs.prbs15(400, seed=0x4B1D)
    t, v = trace_of(made, bits)
    fitted, info = response.fit(t, v, bits, launches(len(bits)), REFERENCE, 2, 12, first=20,
                                history=5)
    assert fitted.history == 5 and fitted.table.shape == (response.PHASES, 32)
    assert np.max(np.abs(fitted.table - made.table)) < 1e-9
    assert np.max(np.abs(fitted.post - made.post)) < 1e-9
    assert info["worst"] < 1e-9
    _, three = response.fit(t, v, bits, launches(len(bits)), REFERENCE, 2, 12, first=20)
    assert three["rms"] > 0.05


def test_the_equation_with_a_five_bit_history_term_by_term():
    made = known_five()
    bits = prbs.prbs15(80, seed=0x4B1D)
    bit = response.bits_from_list(bits)
    m, j = 40, 23
    entry = sum(bits[m - i] << (4 - i) for i in range(5))
    expected = (made.table[j, entry] + made.pre[j] @ bits[m + 1:m + 3]
                + made.post[j] @ bits[m - 5:m - 13:-1])
    assert made.at(m, j, bit) == pytest.approx(expected, abs=1e-12)
    t = m * UI + REFERENCE + j * UI / response.PHASES
    assert made.voltage(np.array([t]), bit)[0] == pytest.approx(expected, abs=1e-12)


def test_a_table_that_is_not_a_whole_history_fails():
    for width in (4, 12, 24):
        with pytest.raises(ValueError):
            response.Response(UI, 0.0, np.zeros((64, width)), np.zeros((64, 1)),
                              np.zeros((64, 1)))
    with pytest.raises(ValueError):
        response.fit(np.arange(10.0), np.zeros(10), [0, 1] * 5, launches(10), REFERENCE, 2, 12,
                     first=12, history=2)
