import dataclasses
import json
import pathlib
import sys

import numpy as np
import pytest
from scipy import optimize, special

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from lib import measure, prbs  # noqa: E402
from model import params, pulse, sampler, stateye  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
UI = 62.5e-12
AMPLITUDE = 0.4


def build(values, step, start=0.0, aperture=0.0, **changes):
    """A parameter file whose responses are made from the pulse by superposition, the samplers'
    averaged over a box of width aperture."""
    codes = np.arange(64)
    data_phase = np.mod(codes * UI / 32, UI)
    fields = {
        "corner": "tt",
        "source": "tests/test_model.py triangle(), written by model.params.save",
        "ui": UI,
        **pulse.fields(values, step, start, -AMPLITUDE / 2, UI, pulse.box(aperture)),
        "data_phase": [float(v) for v in data_phase],
        "edge_phase": [float(v) for v in np.mod(data_phase + UI / 2, UI)],
        "sampler_skew": [0.0] * 8,
        "sampler_offset": [0.0] * 8,
        "offset_sigma": 3e-3,
        "sensitivity": 10e-3,
        "pi_settle": 1e-9,
        "bias_settle": 20e-9,
        "clock_start": 5e-9,
        "term_ohms": [[40 * 1.6 ** (k / 15)] * 2 for k in range(16)],
        "replica_margin": [4e-3 * (k - 6.5) for k in range(16)],
        "cmp_offset": 1e-3,
    }
    fields.update(changes)
    return params.check(fields)


def triangle(**changes):
    """Base 2 UI, apex AMPLITUDE at 1 UI after launch: one post-cursor of AMPLITUDE - main."""
    t = np.arange(33) * UI / 16
    return build(AMPLITUDE * (1 - np.abs(t - UI) / UI), UI / 16, **changes)


def rectangle(**changes):
    """An ideal eye: AMPLITUDE from launch to one UI later, half-height samples at both walls, so
    that the eye at 0 V opens exactly from 0 to 1 UI. Its samples lie on the response's grid of
    UI / 64, so the response holds it exactly."""
    values = np.full(65, AMPLITUDE)
    values[[0, -1]] = AMPLITUDE / 2
    return build(np.concatenate([[0.0], values, [0.0]]), UI / 64, start=-UI / 64, **changes)


def plateau_samples(cursors):
    """Cursors one UI apart, each held flat for half a UI around its instant, the first at
    1 UI after launch: (samples, their step)."""
    step = UI / 8
    knots = (np.arange(len(cursors)) + 1) * UI
    t = np.arange(8 * (len(cursors) + 2) + 1) * step
    values = np.zeros_like(t)
    for knot, cursor in zip(knots, cursors):
        values += cursor * np.clip(1.5 - np.abs(t - knot) / (UI / 4), 0, 1)
    return values, step


def plateaus(cursors, **changes):
    """The parameters of a pulse of plateau_samples(cursors)."""
    return build(*plateau_samples(cursors), **changes)


def q_inverse(probability):
    return -special.ndtri(probability)


# parameter file

def test_clean_case_loads_and_matches_its_builder(tmp_path):
    loaded = params.load(CASES / "model_clean.json")
    assert loaded == triangle()
    params.save(loaded, tmp_path / "again.json")
    assert params.load(tmp_path / "again.json") == loaded


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        params.load(tmp_path / "none.json")


@pytest.mark.parametrize("name, key", [("model_missing_ui.json", "ui"),
                                       ("model_short_phase.json", "data_phase"),
                                       ("model_nan.json", "response_reference")])
def test_garbled_case_fails_naming_the_key(name, key):
    with pytest.raises(ValueError, match=rf"^{key}"):
        params.load(CASES / name)


@pytest.mark.parametrize("key, value", [
    ("edge_phase", [0.0] * 63), ("sampler_skew", [0.0] * 9), ("sampler_offset", [0.0] * 4),
    ("term_ohms", [[50.0, 50.0]] * 15), ("term_ohms", [[50.0]] * 16), ("response_pre", []),
    ("ui", 0.0), ("ui", -UI), ("response_reference", float("inf")),
    ("response_table", [[0.0] * 7] * 64), ("response_table", [[0.0] * 8] * 63),
    ("response_table", [[0.0] * 12] * 64), ("waveform_table", [[0.0] * 4] * 64),
    ("waveform_post", [[0.0]] * 63 + [[0.0, 0.0]]), ("waveform_pre", [[]] * 64),
    ("response_post", [[0.1]] * 63 + [[float("nan")]]), ("window", [0.0] * 4),
    ("window", [0.0, 1e-12, 0.0, 0.0, 0.0]),
    ("sensitivity", "10 mV"), ("offset_sigma", True),
    ("corner", 3), ("replica_margin", [0.0] * 15), ("cmp_offset", "5 mV")])
def test_bad_value_fails_naming_the_key(key, value):
    fields = params.as_dict(triangle())
    fields[key] = value
    with pytest.raises(ValueError, match=rf"^{key}"):
        params.check(fields)


def test_unknown_key_and_text_fail(tmp_path):
    fields = params.as_dict(triangle())
    fields["response_tabel"] = fields["response_table"]
    with pytest.raises(ValueError, match="response_tabel"):
        params.check(fields)
    path = tmp_path / "text.json"
    path.write_text("corner tt\n")
    with pytest.raises(ValueError, match="not JSON"):
        params.load(path)
    path.write_text(json.dumps([1, 2]))
    with pytest.raises(ValueError, match="one JSON object"):
        params.load(path)


def test_decision_band_is_three_sigma_plus_sensitivity():
    assert stateye.decision_band(triangle()) == pytest.approx(3 * 3e-3 + 10e-3)


# pulse and statistical eye

def test_aperture_averages_the_apex_of_a_triangle():
    # a box of width a over an apex of slope A / UI on each side averages A (1 - a / (4 UI))
    aperture = 0.2 * UI
    ones, zeros, _ = stateye.cursors(triangle(aperture=aperture), UI)
    assert np.allclose(ones - zeros, AMPLITUDE * (1 - 0.2 / 4), rtol=1e-9)
    ones, zeros, _ = stateye.cursors(triangle(), UI)
    assert np.allclose(ones - zeros, AMPLITUDE, rtol=1e-9)


def test_cursors_are_read_one_ui_apart():
    # the main bit and the two before it in the table, the bit after it a linear cursor
    ones, zeros, others = stateye.cursors(plateaus([-0.05, 0.3, 0.1, -0.03]), 2 * UI)
    baseline = -AMPLITUDE / 2
    assert np.allclose(zeros, baseline + np.array([0.0, -0.03, 0.1, 0.07]))
    assert np.allclose(ones, zeros + 0.3)
    assert np.allclose(others[np.abs(others) > 1e-12], [-0.05])


def test_cursors_of_the_neighbouring_windows_read_the_main_bit_from_the_table():
    case = plateaus([-0.05, 0.3, 0.1, -0.03])
    # a UI later the main bit is the table's b_(m-1); a UI earlier, the linear pre-cursor
    ones, zeros, others = stateye.cursors(case, 3 * UI)
    assert np.allclose(ones - zeros, 0.1)
    ones, zeros, others = stateye.cursors(case, 1 * UI)
    assert np.allclose(ones - zeros, -0.05)


def test_isi_distribution_of_two_cursors():
    levels, probability = stateye.isi([0.02, -0.01], step=1e-3)
    assert np.allclose(levels[probability > 0], [-0.01, 0.0, 0.01, 0.02])
    assert np.allclose(probability[probability > 0], 0.25)


def test_known_cursors_give_a_known_eye_height():
    case = plateaus([-0.05, 0.3, 0.1, -0.03])
    eye = stateye.eye(case)
    assert eye["height"] == pytest.approx(0.3 - 0.05 - 0.1 - 0.03, abs=2e-4)
    assert abs(eye["centre"] - 2 * UI) <= UI / 4


def test_triangle_eye_width_at_the_band():
    # the one level A / 2 + main - A clears +band while main > (A + 2 band) / 2
    for band, width in ((0.0, 1.0), (0.05, 1 - 2 * 0.05 / AMPLITUDE)):
        eye = stateye.eye(triangle(), band=band)
        assert eye["width_ui"] == pytest.approx(width, abs=2e-3)
        assert eye["height"] == pytest.approx(AMPLITUDE, abs=2e-4)
        assert (eye["left"] + eye["right"]) / 2 == pytest.approx(UI, abs=0.002 * UI)


def test_waveform_eye_agrees_with_the_statistical_eye():
    # PRBS7 holds every pattern of five bits, so its deterministic eye is the worst-case eye
    case = plateaus([-0.05, 0.3, 0.1, -0.03])
    bits = sampler.transmitted(0, 400)
    t = np.arange(0, 400 * UI, UI / 64)
    v = stateye.waveform(case, bits, t)
    measured = measure.eye(t, v, UI, 20 * UI + 1.5 * UI, 300, bits=bits, lag=20)
    assert measured["height"] == pytest.approx(stateye.eye(case)["height"], abs=2e-4)


def test_ber_at_an_ideal_eye():
    case = rectangle()
    assert stateye.ber(case, 0.5 * UI, 0.02) == 0.0
    assert stateye.ber(case, 1.2 * UI, 0.02) == pytest.approx(0.5)
    # a one reads +0.2 V: a band of 0.25 V loses every one and every zero
    assert stateye.ber(case, 0.5 * UI, 0.25) == pytest.approx(1.0)


# bathtub and timing margin

def ideal_bathtub(offset, sigma, walls=(0.5, 0.5)):
    """Half the bits change at each wall, so each wall adds half a Gaussian tail."""
    return 0.5 * special.ndtr(-(walls[1] - offset) / sigma) + \
        0.5 * special.ndtr(-(walls[0] + offset) / sigma)


def ideal_margin(sigma, walls=(0.5, 0.5)):
    right = optimize.brentq(lambda o: ideal_bathtub(o, sigma, walls) - 1e-12, 0, walls[1])
    left = optimize.brentq(lambda o: ideal_bathtub(o, sigma, walls) - 1e-12, -walls[0], 0)
    return right - left


def test_gaussian_jitter_on_an_ideal_eye():
    sigma = 0.02
    offsets, ber = stateye.bathtub(rectangle(), 0.0, sigma, [0.5 * UI], skews=[0.0],
                                   step_ui=5e-4)
    width = stateye.timing_margin(offsets, ber)
    # BER = Q / 2 at each wall, so each wall costs Q^-1(2e-12) = 6.937 sigma, not 7.034
    assert q_inverse(2e-12) == pytest.approx(6.937, abs=1e-3)
    assert width == pytest.approx(1 - 2 * q_inverse(2e-12) * sigma, abs=1e-3)
    assert abs(width - (1 - 2 * q_inverse(1e-12) * sigma)) > 3e-3
    for offset in (-0.3, 0.25, 0.4):
        index = int(np.argmin(np.abs(offsets - offset)))
        assert ber[index] == pytest.approx(ideal_bathtub(offsets[index], sigma), rel=0.1)


def test_recorded_wander_narrows_the_bathtub():
    sigma = 0.01
    positions = [0.45 * UI, 0.55 * UI]
    offsets, ber = stateye.bathtub(rectangle(), 0.0, sigma, positions, skews=[0.0], step_ui=5e-4)
    expected = optimize.brentq(
        lambda o: 0.5 * ideal_bathtub(o + 0.05, sigma) + 0.5 * ideal_bathtub(o - 0.05, sigma)
        - 1e-12, 0, 0.45) * 2
    assert stateye.timing_margin(offsets, ber) == pytest.approx(expected, abs=1e-3)


def test_wander_across_the_window_edge_stays_in_one_piece():
    # the rectangle's peak is its first full sample, so its window ends near 0.51 UI and the
    # sampler records an instant at 0.52 UI as -0.48 UI
    case = rectangle()
    whole = stateye.bathtub(case, 0.0, 0.01, [0.48 * UI, 0.52 * UI], skews=[0.0])
    split = stateye.bathtub(case, 0.0, 0.01, [0.48 * UI, -0.48 * UI], skews=[0.0])
    assert np.allclose(whole[1], split[1], rtol=1e-9, atol=1e-14)
    assert stateye.timing_margin(*split) > 0.8


@pytest.mark.parametrize("skews", [[0.0, 0.1 * UI], [0.1 * UI, 0.0]])
def test_worst_sampler_in_both_orders(skews):
    sigma = 0.01
    case = rectangle()
    offsets, ber = stateye.bathtub(case, 0.0, sigma, [0.5 * UI], skews=skews, step_ui=5e-4)
    _, rows = stateye.sampler_bathtubs(case, 0.0, sigma, [0.5 * UI], skews=skews, step_ui=5e-4)
    assert np.array_equal(ber, rows.max(axis=0))
    # the late sampler sets the right wall, the early one the left
    expected = ideal_margin(sigma, walls=(0.5, 0.4))
    assert stateye.timing_margin(offsets, ber) == pytest.approx(expected, abs=1e-3)
    late = int(np.argmax(skews))
    assert stateye.timing_margin(offsets, rows[late]) == pytest.approx(
        ideal_margin(sigma, walls=(0.6, 0.4)), abs=1e-3)
    assert stateye.timing_margin(offsets, rows[1 - late]) == pytest.approx(ideal_margin(sigma),
                                                                           abs=1e-3)


def test_timing_margin_of_a_known_bathtub():
    offsets = np.round(np.arange(-500, 501) * 1e-3, 12)
    ber = np.where(offsets > 0, 10.0 ** (-20 + 40 * offsets), 10.0 ** (-20 - 80 * offsets))
    assert stateye.timing_margin(offsets, np.minimum(ber, 0.5)) == pytest.approx(0.3, abs=1e-9)
    assert stateye.timing_margin(offsets, np.minimum(ber[::-1], 0.5)) == \
        pytest.approx(0.3, abs=1e-9)
    assert stateye.timing_margin(offsets, np.full(offsets.size, 1e-6)) == 0.0


def test_timing_margin_rejects_bad_scans():
    offsets = np.arange(-100, 101) * 1e-3
    with pytest.raises(ValueError, match="0.001 UI"):
        stateye.timing_margin(offsets * 2, np.full(offsets.size, 0.5))
    with pytest.raises(ValueError, match="end of the scan"):
        stateye.timing_margin(offsets, np.zeros(offsets.size))
    with pytest.raises(ValueError, match="NaN"):
        stateye.timing_margin(offsets, np.full(offsets.size, np.nan))
    with pytest.raises(ValueError, match="equal"):
        stateye.timing_margin(offsets, np.zeros(5))


def test_bathtub_plot_is_written(tmp_path):
    offsets, ber = stateye.bathtub(rectangle(), 0.0, 0.01, [0.5 * UI], skews=[0.0])
    path = tmp_path / "bathtub.png"
    width = stateye.plot_bathtub(path, offsets, ber, "tests/test_model.py, model, ideal eye")
    assert width == pytest.approx(ideal_margin(0.01), abs=2e-3)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# bit-level sampler

def run(lane, code, words):
    data, edge = zip(*(lane.word(code) for _ in range(words)))
    return np.array(data), np.array(edge)


def test_sampler_at_the_eye_centre_returns_the_sent_bits():
    lane = sampler.Lane(triangle(), ppm=0.0, rj_ui=0.01, seed=3)
    data, edge = run(lane, 0, 40)
    assert np.allclose(np.array(lane.positions) / UI, 1.0, rtol=0, atol=1e-9)
    sent = np.array([lane.sent_bits(w) for w in range(40)])
    assert np.array_equal(data, sent)
    assert np.array_equal(data.reshape(-1), sampler.transmitted(lane.first[0], 40 * 32))
    # the edge between two equal bits reads them
    stream = data.reshape(-1)
    steady = stream[:-1] == stream[1:]
    assert np.array_equal(edge.reshape(-1)[:-1][steady], stream[:-1][steady])


def test_sampler_at_the_eye_edge_makes_errors():
    lane = sampler.Lane(triangle(), ppm=0.0, rj_ui=0.01, seed=3)
    data, _ = run(lane, 16, 40)
    # the instant sits on the wall, so it reads as either bit's main cursor
    assert np.allclose(np.mod(np.array(lane.positions) / UI, 1), 0.5, rtol=0, atol=1e-9)
    errors = sum(int(np.sum(data[w] != lane.sent_bits(w))) for w in range(40))
    assert errors > 0.1 * data.size


def test_sampler_jitter_near_a_wall():
    # one sigma inside the triangle's wall: a sample crosses it with probability Q(1), and then
    # errs when its two bits differ
    case = dataclasses.replace(triangle(), data_phase=tuple(np.full(64, 0.55 * UI)))
    lane = sampler.Lane(case, rj_ui=0.05, seed=7)
    data, _ = run(lane, 0, 2000)
    errors = sum(int(np.sum(data[w] != lane.sent_bits(w))) for w in range(2000))
    assert errors / data.size == pytest.approx(0.5 * special.ndtr(-1.0), rel=0.1)


def test_sampler_offset_and_skew_reach_their_own_quadrant():
    offsets = [0.0, 0.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    lane = sampler.Lane(triangle(sampler_offset=offsets), rj_ui=0.0)
    data, _ = run(lane, 0, 10)
    sent = np.array([lane.sent_bits(w) for w in range(10)])
    assert not data[:, 2::4].any()
    quadrant_two = np.s_[2::4]
    assert np.array_equal(np.delete(data, quadrant_two, axis=1),
                          np.delete(sent, quadrant_two, axis=1))

    # the edge samplers' offsets follow the data samplers'
    offsets = [0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0]
    lane = sampler.Lane(triangle(sampler_offset=offsets), rj_ui=0.0)
    data, edge = run(lane, 0, 10)
    assert not edge[:, 0::4].any() and edge[:, 1::4].any()
    assert np.array_equal(data, np.array([lane.sent_bits(w) for w in range(10)]))

    # a skew of 0.6 UI puts q1 0.1 UI into the next bit's eye
    skews = [0.0, 0.6 * UI, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    lane = sampler.Lane(triangle(sampler_skew=skews), rj_ui=0.0)
    data, _ = run(lane, 0, 20)
    stream = sampler.transmitted(lane.first[0], 20 * 32 + 1)
    later = stream[1:].reshape(20, 32)
    assert np.array_equal(data[:, 1::4], later[:, 1::4])
    assert not np.array_equal(data[:, 1::4], stream[:-1].reshape(20, 32)[:, 1::4])
    assert np.array_equal(data, np.array([lane.sent_bits(w) for w in range(20)]))

    # a skew of half a UI moves edge q0 from the wall to the next bit's centre
    skews = [0.0, 0.0, 0.0, 0.0, 0.5 * UI, 0.0, 0.0, 0.0]
    lane = sampler.Lane(triangle(sampler_skew=skews), rj_ui=0.0)
    data, edge = run(lane, 0, 20)
    assert np.array_equal(edge[:, 0::4], later[:, 0::4])
    assert np.array_equal(data, np.array([lane.sent_bits(w) for w in range(20)]))


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_ppm_moves_the_positions(ppm):
    lane = sampler.Lane(triangle(), ppm=ppm, rj_ui=0.0)
    run(lane, 0, 10)
    drift = np.diff(lane.positions)
    # +ppm: the transmitter is faster, so each word samples later in its bits
    assert np.allclose(drift, 32 * UI * ppm * 1e-6 / (1 + ppm * 1e-6), rtol=1e-6, atol=0)


def test_tracking_through_code_wraps_drops_no_bit():
    lane = sampler.Lane(triangle(), ppm=200.0, rj_ui=0.01, seed=5)
    code, words = 0, 1000
    received = []
    for _ in range(words):
        data, _ = lane.word(code)
        received.append(data)
        if lane.positions[-1] > UI + UI / 64:
            code = (code - 1) % 64
    assert max(lane.positions) - min(lane.positions) < 0.1 * UI
    assert np.all(np.diff(lane.first) == 32)
    assert np.array_equal(np.concatenate(received), sampler.transmitted(lane.first[0], 32 * words))


def test_code_step_moves_the_instant_the_short_way():
    lane = sampler.Lane(triangle(), rj_ui=0.0)
    lane.word(31)
    lane.word(32)
    lane.word(31)
    steps = np.diff(np.array(lane.positions) + np.array(lane.first) * UI)
    assert np.allclose(steps, [32 * UI + UI / 32, 32 * UI - UI / 32], rtol=0, atol=1e-18)


def test_skip_lets_time_run():
    lane = sampler.Lane(triangle(), rj_ui=0.0)
    lane.word(0)
    lane.skip(10 * UI)
    lane.word(0)
    assert lane.first[1] - lane.first[0] == 42
    with pytest.raises(ValueError):
        lane.skip(-1e-9)


@pytest.mark.parametrize("code", [64, -1, 1.5, True])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        sampler.Lane(triangle()).word(code)


def test_sampler_and_waveform_form_the_same_voltage():
    case = plateaus([-0.05, 0.3, 0.1, -0.03])
    lane = sampler.Lane(case, rj_ui=0.0)
    t = np.linspace(20 * UI, 60 * UI, 997)
    assert np.allclose(lane.voltage(t), stateye.waveform(case, sampler.transmitted(0, 80), t),
                       atol=1e-12)


def test_a_long_response_keeps_every_cursor_above_the_trim():
    # 64 UI of response, every cursor above the trim; the cost of a word is a figure of the
    # model bench (model_word_cpu_us), never an assertion here
    case = build(0.3 * np.exp(-np.arange(8000) * 0.5e-12 / 600e-12), 0.5e-12,
                 aperture=3e-12)
    lane = sampler.Lane(case, ppm=200.0)
    assert lane.cursors > 60
    data, edge = run(lane, 0, 20)
    assert data.shape == (20, 32) and edge.shape == (20, 32)


def test_positions_lie_within_the_main_bits_window():
    case = dataclasses.replace(triangle(), data_phase=tuple(np.full(64, 0.3 * UI)))
    lane = sampler.Lane(case, rj_ui=0.0)
    lane.word(0)
    assert lane.positions[0] == pytest.approx(1.3 * UI, rel=1e-9)
    # the triangle's peak is at 1 UI, and the window is centred on it
    assert case.response_reference == pytest.approx(UI / 2)
    assert UI / 2 <= lane.positions[0] < 1.5 * UI


def test_nearer_wall_sees_an_off_centre_lock():
    offsets = np.round(np.arange(-500, 501) * 1e-3, 12)
    # walls at -0.1 and +0.2 UI from the lock point: a margin of 0.3 UI, twice the nearer 0.2
    ber = np.where(offsets > 0, 10.0 ** (-12 + 40 * (offsets - 0.2)),
                   10.0 ** (-12 - 80 * (offsets + 0.1)))
    ber = np.minimum(ber, 0.5)
    assert stateye.timing_margin(offsets, ber) == pytest.approx(0.3, abs=1e-9)
    assert stateye.nearer_wall(offsets, ber) == pytest.approx(0.2, abs=1e-9)
    assert stateye.timing_walls(offsets, ber) == pytest.approx((-0.1, 0.2), abs=1e-9)
    assert stateye.nearer_wall(offsets, np.full(offsets.size, 1e-6)) == 0.0


def test_a_table_of_a_five_bit_history_loads_and_reads_as_its_entries():
    # the fit's responses (benches/blockruns.py FIT_HISTORY): 32 entries a phase, the cursors
    # from b_(m-5) on; a table whose entries copy a three-bit one gives the same waveform
    fields = params.as_dict(triangle())
    three = np.array(fields["waveform_table"])
    five = np.repeat(three, 4, axis=1)
    post = np.array(fields["waveform_post"])
    # the triangle's few cursors, carried on with zeros so that some lie beyond b_(m-4)
    post = np.concatenate([post, np.zeros((len(post), 3))], axis=1)
    bits = prbs.prbs7(200)
    t = np.arange(20 * UI, 150 * UI, UI / 7)
    before = stateye.waveform(params.check(fields), bits, t)
    # the cursors c_3 and c_4 go into the table: entry h adds them for its bits b_(m-3), b_(m-4)
    for h in range(32):
        five[:, h] += post[:, 0] * ((h >> 1) & 1) + post[:, 1] * (h & 1)
    fields.update(waveform_table=five.tolist(), waveform_post=post[:, 2:].tolist())
    loaded = params.check(fields)
    assert len(loaded.waveform_table[0]) == 32
    assert np.allclose(stateye.waveform(loaded, bits, t), before, rtol=0, atol=1e-12)


def test_a_shut_eye_is_an_error_not_a_stop():
    import model_bench
    assert model_bench.error_pct(0.82, 0.80) == pytest.approx(2.5)
    assert model_bench.error_pct(0.3, 0.0) == 100.0
    assert model_bench.error_pct(0.0, 0.0) == 0.0
    assert model_bench.error_pct(0.2, -0.01) == 100.0
