import pathlib

import numpy as np
import pytest

from lib import measure
from lib import prbs
from lib import spice

CASES = pathlib.Path(__file__).parent / "cases"
UI = 62.5e-12
NAN = float("nan")


def load(name, count):
    return measure.traces(spice.read_data(CASES / name), count)


def nrz_with_isi(bits, amplitude, isi, shift, offset=0.0, delay=0.0):
    """p - n of the 15 ps source at +-amplitude, plus isi times itself moved by shift UI."""
    times, p, n = prbs.waveform(bits, 2 * amplitude, 0.0, edge=15e-12, delay=delay)
    corners = np.union1d(times, times + shift * UI)
    corners = corners[corners >= 0]
    value = (np.interp(corners, times, p - n)
             + isi * np.interp(corners - shift * UI, times, p - n) + offset)
    return corners, value


def shifted_sine(amplitude, theta, count, per_ui=512, t0=0.0):
    """amplitude * sin(pi (x - theta)) for x = (t - t0)/UI: alternate bits, the eye moved by theta."""
    x = np.arange(-per_ui, (count + 1) * per_ui + 1) / per_ui
    return t0 + x * UI, amplitude(x) * np.sin(np.pi * (x - theta)), x


# garbled files

@pytest.mark.parametrize("name", ["measure_missing.txt", "measure_empty.txt", "measure_nan.txt",
                                  "measure_ragged.txt", "measure_text.txt"])
def test_unreadable_file_fails_in_read_data(name):
    if name == "measure_missing.txt":
        assert not (CASES / name).exists()
    with pytest.raises(spice.SimulationError):
        load(name, 1)


@pytest.mark.parametrize("name, count", [
    ("measure_one_row.txt", 1), ("measure_one_column.txt", 1), ("measure_three_columns.txt", 1),
    ("measure_three_columns.txt", 2), ("measure_triangle.txt", 2),
    ("measure_time_mismatch.txt", 2), ("measure_time_back.txt", 1),
])
def test_garbled_file_fails_in_traces(name, count):
    with pytest.raises(ValueError):
        load(name, count)


def test_short_file_fails_an_eye_that_needs_more():
    t, v = load("measure_short_eye.txt", 1)
    with pytest.raises(ValueError, match="truncated"):
        measure.eye(t, v, UI, 0.5 * UI, 4)


def test_traces_splits_columns():
    t, o0, ck2 = load("measure_rank2.txt", 2)
    assert len(t) == len(o0) == len(ck2)
    assert o0[0] == pytest.approx(0.7) and ck2[0] == 0.0


# crossings

def test_crossings_of_a_triangle_from_file():
    t, v = load("measure_triangle.txt", 1)
    ns = 1e-9
    assert np.allclose(measure.crossings(t, v, 0.5, "rise"), [1.5 * ns, 4.5 * ns])
    assert np.allclose(measure.crossings(t, v, 0.5, "fall"), [2.25 * ns, 5.25 * ns])
    assert np.allclose(measure.crossings(t, v, -0.5, "rise"), [0.5 * ns, 3.5 * ns])
    assert np.allclose(measure.crossings(t, v, -0.5, "fall"), [2.75 * ns, 5.75 * ns])
    assert np.allclose(measure.crossings(t, v, 0.5),
                       [1.5 * ns, 2.25 * ns, 4.5 * ns, 5.25 * ns])
    assert len(measure.crossings(t, v, 2.0)) == 0


def test_crossings_at_a_sample():
    t = [0.0, 1.0, 2.0]
    assert list(measure.crossings(t, [-1, 0, 1], 0, "rise")) == [1.0]
    assert list(measure.crossings(t, [-1, 0, 1], 0, "fall")) == []
    assert list(measure.crossings(t, [-1, 0, -1], 0, "rise")) == [1.0]
    assert list(measure.crossings(t, [-1, 0, -1], 0, "fall")) == [1.0]


@pytest.mark.parametrize("t, v, level, direction", [
    (None, [0, 1], 0, "both"), ([0, 1], None, 0, "both"), ([], [], 0, "both"),
    ([0.0], [1.0], 0, "both"), ([0, 1, 2], [0, 1], 0, "both"), ([0, NAN, 2], [0, 1, 0], 0, "both"),
    ([0, 1, 2], [0, NAN, 0], 0, "both"), ([0, 2, 1], [0, 1, 0], 0, "both"),
    ([0, 1, 2], [[0, 1], [1, 0], [0, 1]], 0, "both"), ([0, 1, 2], [0, 1, 0], NAN, "both"),
    ([0, 1, 2], [0, 1, 0], 0, "up"), ([0, 1, 2], [0, 1, 0], 0, 1),
])
def test_crossings_bad_input_fails(t, v, level, direction):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, direction)


# eye

BITS = prbs.prbs7(200, 0x55)
RHO = (15e-12 / 0.8) / 2 / UI


@pytest.mark.parametrize("with_bits", [True, False])
def test_eye_of_nrz_with_a_post_cursor(with_bits):
    t, v = nrz_with_isi(BITS, 0.1, 0.3, 1)
    extra = {"bits": BITS, "lag": 10} if with_bits else {}
    result = measure.eye(t, v, UI, 10 * UI, 127, **extra)
    assert RHO == pytest.approx(0.15)
    assert result["height"] == pytest.approx(2 * 0.1 * (1 - 0.3), abs=1e-9)
    assert result["left_ui"] == pytest.approx(RHO * 0.3, abs=1e-6)
    assert result["right_ui"] == pytest.approx(1.0, abs=1e-6)
    assert result["width_ui"] == pytest.approx(1 - RHO * 0.3, abs=1e-6)
    assert result["best_phase_ui"] == pytest.approx(0.5, abs=1e-6)


def test_eye_of_nrz_with_a_pre_cursor():
    t, v = nrz_with_isi(BITS, 0.1, 0.3, -1)
    result = measure.eye(t, v, UI, 10 * UI, 127, bits=BITS, lag=10)
    assert result["height"] == pytest.approx(0.14, abs=1e-9)
    assert result["left_ui"] == pytest.approx(0.0, abs=1e-6)
    assert result["right_ui"] == pytest.approx(1 - RHO * 0.3, abs=1e-6)


@pytest.mark.parametrize("with_bits", [True, False])
def test_eye_ignores_an_offset(with_bits):
    t, v = nrz_with_isi(BITS, 0.1, 0.3, 1, offset=0.03)
    extra = {"bits": BITS, "lag": 10} if with_bits else {}
    result = measure.eye(t, v, UI, 10 * UI, 127, **extra)
    assert result["height"] == pytest.approx(0.14, abs=1e-9)
    assert result["width_ui"] == pytest.approx(1 - RHO * 0.3, abs=1e-6)


def test_eye_with_the_source_delayed_by_the_lag():
    t, v = nrz_with_isi(BITS, 0.1, 0.0, 1, delay=3 * UI)
    result = measure.eye(t, v, UI, 20 * UI, 120, bits=BITS, lag=17)
    assert result["height"] == pytest.approx(0.2, abs=1e-9)
    assert result["width_ui"] == pytest.approx(1.0, abs=1e-6)
    assert result["left_ui"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("lag", [7, 13])
def test_eye_at_a_wrong_lag_is_closed(lag):
    t, v = nrz_with_isi(BITS, 0.1, 0.3, 1)
    result = measure.eye(t, v, UI, 10 * UI, 127, bits=BITS, lag=lag)
    assert result["height"] < 0 and result["width_ui"] == 0.0


def test_eye_a_bit_early_moves_the_phase_only():
    t, v = nrz_with_isi(BITS, 0.1, 0.3, 1)
    result = measure.eye(t, v, UI, 10 * UI, 127, bits=BITS, lag=9)
    assert result["height"] == pytest.approx(0.14, abs=1e-9)
    assert result["width_ui"] == pytest.approx(1 - RHO * 0.3, abs=1e-6)
    assert result["best_phase_ui"] == pytest.approx(-0.5, abs=1e-6)


def test_inverted_eye_is_closed():
    t, v = nrz_with_isi(BITS, 0.1, 0.3, 1)
    result = measure.eye(t, -v, UI, 10 * UI, 127, bits=BITS, lag=10)
    assert result["height"] < 0 and result["width_ui"] == 0.0


@pytest.mark.parametrize("with_bits", [True, False])
def test_sinusoidal_eye(with_bits):
    t, v, _ = shifted_sine(lambda x: 0.05 + 0 * x, 0.2, 40)
    extra = {"bits": [1, 0] * 20} if with_bits else {}
    result = measure.eye(t, v, UI, 0.0, 40, **extra)
    assert result["height"] == pytest.approx(0.1, abs=1e-4)
    assert result["best_phase_ui"] == pytest.approx(0.7, abs=0.005)
    assert result["left_ui"] == pytest.approx(0.2, abs=1e-4)
    assert result["right_ui"] == pytest.approx(1.2, abs=1e-4)
    assert result["width_ui"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.05, 0.025), (0.025, 0.05)])
def test_sinusoidal_eye_takes_the_smaller_half(first, second):
    t, v, _ = shifted_sine(lambda x: np.where(x < 20.2, first, second), 0.2, 40, t0=1e-9)
    result = measure.eye(t, v, UI, 1e-9, 40, bits=[1, 0] * 20)
    assert result["height"] == pytest.approx(0.05, abs=1e-4)
    assert result["best_phase_ui"] == pytest.approx(0.7, abs=0.005)


def test_eye_in_which_ones_and_zeros_close_unequally():
    t, v, x = shifted_sine(lambda x: 0.05 + 0 * x, 0.0, 40)
    v = np.where(v > 0, v, 0.5 * v)
    result = measure.eye(t, v, UI, 0.0, 40, bits=[1, 0] * 20)
    assert result["height"] == pytest.approx(0.075, abs=1e-4)
    assert measure.eye(t, -v, UI, 0.0, 40, bits=[0, 1] * 20)["height"] == pytest.approx(
        0.075, abs=1e-4)


@pytest.mark.parametrize("change", [
    {"t0": 0.8 * UI}, {"nbits": 191}, {"lag": 80}, {"bits": [1, 0, 2] * 70},
    {"points": 32}, {"ui": 0.0}, {"ui": NAN}, {"t0": NAN}, {"nbits": 1}, {"nbits": 12.0},
    {"lag": -1},
])
def test_eye_bad_arguments_fail(change):
    t, v = nrz_with_isi(BITS, 0.1, 0.3, 1)
    arguments = {"ui": UI, "t0": 10 * UI, "nbits": 127, "bits": BITS, "lag": 10, "points": 128}
    arguments.update(change)
    with pytest.raises(ValueError):
        measure.eye(t, v, **arguments)


@pytest.mark.parametrize("level", [0, 1])
def test_eye_of_one_level_fails(level):
    t, v = nrz_with_isi(BITS, 0.1, 0.3, 1)
    with pytest.raises(ValueError, match="only ones or only zeros"):
        measure.eye(t, v, UI, 10 * UI, 127, bits=[level] * 200)


def test_eye_bad_waveform_fails():
    t, v = nrz_with_isi(BITS, 0.1, 0.3, 1)
    garbled = v.copy()
    garbled[100] = NAN
    with pytest.raises(ValueError, match="NaN"):
        measure.eye(t, garbled, UI, 10 * UI, 127)
    back = t.copy()
    back[[300, 301]] = back[[301, 300]]
    with pytest.raises(ValueError, match="monotonic"):
        measure.eye(back, v, UI, 10 * UI, 127)
    with pytest.raises(ValueError):
        measure.eye(t, v[:-1], UI, 10 * UI, 127)


# bit comparison

PERIOD = prbs.prbs7(127, 0x7F)


def test_prbs_stream_with_no_error():
    received = prbs.prbs7(400, 0x7F)[37:337]
    result = measure.compare_bits(received, PERIOD)
    assert result == {"errors": 0, "bits": 300, "lag": 37, "short": False, "ambiguous": False}


def test_prbs_stream_with_three_errors_from_file():
    text = "".join((CASES / "prbs_received_3_errors.txt").read_text().split())
    received = [int(c) for c in text]
    result = measure.compare_bits(received, PERIOD)
    assert (result["errors"], result["bits"], result["lag"]) == (3, 200, 37)


def test_inverted_stream_counts_as_errors():
    received = 1 - np.roll(PERIOD, -5)
    result = measure.compare_bits(received, PERIOD)
    assert result["errors"] == 63 and result["ambiguous"]


def test_short_stream_is_reported():
    result = measure.compare_bits(PERIOD[100:120], PERIOD)
    assert result == {"errors": 0, "bits": 20, "lag": 100, "short": True, "ambiguous": False}


@pytest.mark.parametrize("received, lag", [([1, 1, 0, 1], 3), ([1, 1, 0, 0], 6)])
def test_best_lag_wins_early_or_late(received, lag):
    result = measure.compare_bits(received, [0, 0, 0, 1, 1, 0, 1, 1])
    assert (result["errors"], result["lag"], result["ambiguous"]) == (0, lag, False)


@pytest.mark.parametrize("received, sent", [
    ([], PERIOD), (None, PERIOD), ([0, 1, 2], PERIOD), ([0, NAN, 1], PERIOD), ([0, 1], []),
    ([[0, 1], [1, 0]], PERIOD),
])
def test_compare_bad_input_fails(received, sent):
    with pytest.raises(ValueError):
        measure.compare_bits(received, sent)


# interpolator

STEP = 125.0 / 64


@pytest.mark.parametrize("move, step_max, step_min, index_max, index_min", [
    (+1.0, STEP + 1, STEP - 1, 9, 10),
    (-1.0, STEP + 1, STEP - 1, 10, 9),
])
def test_pi_worst_step_in_either_order(move, step_max, step_min, index_max, index_min):
    phases = 3.0 + np.arange(64) * STEP
    phases[10] += move
    result = measure.pi_steps(phases, 125.0)
    assert result["step_max"] == pytest.approx(step_max)
    assert result["step_min"] == pytest.approx(step_min)
    assert np.argmax(result["steps"]) == index_max and np.argmin(result["steps"]) == index_min
    assert result["monotonic"] and result["turns"] == 1


def test_pi_non_monotonic():
    phases = np.arange(64) * STEP
    phases[20] += 3.0
    result = measure.pi_steps(phases, 125.0)
    assert result["step_max"] == pytest.approx(STEP + 3)
    assert result["step_min"] == pytest.approx(STEP - 3)
    assert result["step_min"] < 0 and not result["monotonic"]


def test_pi_wrap_inside_and_at_the_last_code():
    phases = (100.0 + np.arange(64) * STEP) % 125.0
    phases[0] += 1.5
    result = measure.pi_steps(phases, 125.0)
    assert result["steps"][63] == pytest.approx(STEP + 1.5)
    assert result["steps"][0] == pytest.approx(STEP - 1.5)
    assert np.allclose(result["steps"][1:63], STEP)
    assert result["step_max"] == pytest.approx(STEP + 1.5) and result["turns"] == 1


def test_pi_turning_backwards():
    result = measure.pi_steps(-np.arange(64) * STEP, 125.0)
    assert result["step_max"] == pytest.approx(-STEP) and result["turns"] == -1
    assert not result["monotonic"]


@pytest.mark.parametrize("phases, period", [
    (np.arange(63) * STEP, 125.0), (np.arange(65) * STEP, 125.0), ([], 125.0), (None, 125.0),
    (np.where(np.arange(64) == 5, NAN, np.arange(64) * STEP), 125.0),
    (np.arange(64) * STEP, 0.0), (np.arange(64) * STEP, NAN),
])
def test_pi_bad_input_fails(phases, period):
    with pytest.raises(ValueError):
        measure.pi_steps(phases, period)


def test_iq_gap_wraps_into_half_a_period():
    phase_i = np.array([0.0, 100.0, 120.0, 10.0, 20.0, 30.0])
    phase_q = np.array([31.25, 131.25, 26.25, -21.25, 82.5, -32.5])
    gap = measure.iq_gap(phase_i, phase_q, 125.0)
    assert np.allclose(gap, [31.25, 31.25, 31.25, -31.25, 62.5, 62.5])


@pytest.mark.parametrize("phase_i, phase_q, period", [
    ([0.0, 1.0], [0.0], 125.0), ([], [], 125.0), ([0.0, NAN], [1.0, 2.0], 125.0),
    ([0.0], [1.0], -125.0), (None, [1.0], 125.0),
])
def test_iq_gap_bad_input_fails(phase_i, phase_q, period):
    with pytest.raises(ValueError):
        measure.iq_gap(phase_i, phase_q, period)


# sampling

def test_rank2_output_at_ck2_edges_from_file():
    t, o0, ck2 = load("measure_rank2.txt", 2)
    edges = measure.crossings(t, ck2, 0.35, "rise")
    assert np.allclose(edges, np.array([300, 800, 1300, 1800]) * 1e-12)
    assert list(measure.sample_bits(t, o0, edges, 0.35)) == [1, 0, 0, 1]
    falls = measure.crossings(t, ck2, 0.35, "fall")
    assert np.allclose(falls, np.array([550, 1050, 1550]) * 1e-12)


def test_sample_bits_threshold_and_sign():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.7, 0.7, 0.0, 0.0]
    assert list(measure.sample_bits(t, v, [0.5, 1.5, 1.8, 2.5], 0.35)) == [1, 0, 0, 0]
    assert list(measure.sample_bits(t, v, [0.5, 1.4, 2.5], 0.35)) == [1, 1, 0]
    assert list(measure.sample_bits(t, v, [1.4], 0.5)) == [0]
    assert list(measure.sample_bits(t, [0, 0, 0.7, 0.7], [0.5, 2.5])) == [0, 1]


@pytest.mark.parametrize("times", [[], None, [0.5, NAN], [-0.1], [3.5], [[0.5, 1.5]]])
def test_sample_bits_bad_times_fail(times):
    with pytest.raises(ValueError):
        measure.sample_bits([0.0, 1.0, 2.0, 3.0], [0.7, 0.7, 0.0, 0.0], times)


# interpolator turns

TWO_TURNS = np.arange(64) * 250.0 / 64
ONE_TURN = 7.0 + np.arange(64) * 125.0 / 64


def test_two_turns_have_even_steps_and_fail():
    two = measure.pi_steps(TWO_TURNS, 125.0)
    assert two["step_max"] == pytest.approx(3.90625) and two["step_min"] == pytest.approx(3.90625)
    assert two["monotonic"] and two["turns"] == 2
    with pytest.raises(ValueError, match="core i: codes go round 2 times"):
        measure.require_one_turn({"i": two, "q": measure.pi_steps(ONE_TURN, 125.0)})


def test_two_turns_fail_on_either_core():
    two, one = measure.pi_steps(TWO_TURNS, 125.0), measure.pi_steps(ONE_TURN, 125.0)
    with pytest.raises(ValueError, match="core q: codes go round 2 times") as caught:
        measure.require_one_turn({"i": one, "q": two})
    assert "core i" not in str(caught.value)


def test_one_turn_on_both_cores_passes():
    one = measure.pi_steps(ONE_TURN, 125.0)
    assert one["turns"] == 1
    uneven = ONE_TURN.copy()
    uneven[30] += 1.5
    measure.require_one_turn({"i": one, "q": measure.pi_steps(uneven, 125.0)})


def test_backward_and_still_codes_fail():
    backward = measure.pi_steps(-np.arange(64) * 125.0 / 64, 125.0)
    still = measure.pi_steps(np.full(64, 30.0), 125.0)
    with pytest.raises(ValueError, match=r"core i: codes go round -1 times.*core q: codes go "
                                         r"round 0 times"):
        measure.require_one_turn({"i": backward, "q": still})


def test_no_core_fails():
    with pytest.raises(ValueError):
        measure.require_one_turn({})


# energy per bit

ENERGY_UI = 62.5e-12


def supply_trace(step=7e-12, before=-0.3e-9, after=10.5e-9):
    t = np.arange(before, after, step)
    return t, np.full_like(t, -1e-3)


def test_energy_of_one_milliamp_at_0v7_over_160_ui():
    t, current = supply_trace()
    stop = 160 * ENERGY_UI
    # a division by 20 words in place of 160 bits would give 350 fJ
    assert measure.energy_per_bit(t, current, 0.7, 0.0, stop, bits=160) == pytest.approx(43.75e-15)
    assert measure.energy_per_bit(t, current, 0.7, 0.0, stop, ui=ENERGY_UI) == pytest.approx(
        43.75e-15)


def test_energy_integrates_to_the_window_ends():
    t, current = supply_trace()
    middle = 80 * ENERGY_UI
    current = np.where(t < middle, -1e-3, -3e-3)
    # window ends between samples; the step is one sample wide
    start, stop = 0.0013e-9, 0.0013e-9 + 160 * ENERGY_UI
    expected = 0.7 * (1e-3 * (middle - start) + 3e-3 * (stop - middle)) / 160
    energy = measure.energy_per_bit(t, current, 0.7, start, stop, bits=160)
    assert energy == pytest.approx(expected, rel=2e-3)
    assert energy == pytest.approx(87.5e-15, rel=2e-3)


@pytest.mark.parametrize("start, stop", [(-0.5e-9, 9e-9), (0.0, 11e-9), (11e-9, 12e-9)])
def test_energy_window_outside_the_data_fails(start, stop):
    t, current = supply_trace()
    with pytest.raises(ValueError, match="truncated"):
        measure.energy_per_bit(t, current, 0.7, start, stop, bits=160)


def test_energy_of_a_supply_that_takes_energy_fails():
    t, current = supply_trace()
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, -current, 0.7, 0.0, 160 * ENERGY_UI, bits=160)


@pytest.mark.parametrize("change", [
    {"bits": None}, {"bits": 160, "ui": ENERGY_UI}, {"bits": 0}, {"bits": 160.0},
    {"ui": 0.7 * ENERGY_UI, "bits": None}, {"ui": -ENERGY_UI, "bits": None},
    {"vdd": 0.0}, {"vdd": NAN}, {"start": 5e-9, "stop": 1e-9}, {"stop": NAN},
])
def test_energy_bad_arguments_fail(change):
    t, current = supply_trace()
    arguments = {"vdd": 0.7, "start": 0.0, "stop": 160 * ENERGY_UI, "bits": 160}
    arguments.update(change)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, **arguments)


@pytest.mark.parametrize("mangle", ["nan", "short", "empty", "back"])
def test_energy_bad_trace_fails(mangle):
    t, current = supply_trace()
    if mangle == "nan":
        current[100] = NAN
    elif mangle == "short":
        current = current[:-1]
    elif mangle == "empty":
        t, current = [], []
    else:
        t[50] = t[10]
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 0.7, 0.0, 160 * ENERGY_UI, bits=160)
