import importlib.util
import pathlib
import sys

import numpy as np
import pytest
from scipy.stats import norm

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
from lib import spice  # noqa: E402

_spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def db_to_s21(loss_db, freq, delay=1e-9):
    return 10 ** (-np.asarray(loss_db) / 20) * np.exp(-2j * np.pi * np.asarray(freq) * delay)


# insertion loss

def test_loss_at_a_grid_point():
    freq = np.array([1e9, 8e9, 16e9])
    s21 = db_to_s21([3.0, 16.0, 30.0], freq)
    assert bench.insertion_loss_db(freq, s21, 8e9) == pytest.approx(16.0, abs=1e-9)


def test_loss_of_half_amplitude_is_six_db():
    freq = np.array([1e9, 16e9])
    assert bench.insertion_loss_db(freq, [0.5, 0.5], 8e9) == pytest.approx(6.0206, abs=1e-4)


def test_loss_between_points_is_linear_in_db():
    freq = np.array([1e9, 8e9])
    assert bench.insertion_loss_db(freq, db_to_s21([3.0, 17.0], freq), 4.5e9) == pytest.approx(10.0)


@pytest.mark.parametrize("freq, s21, at", [
    ([1e9, 4e9], [0.9, 0.5], 8e9),
    ([], [], 8e9),
    ([1e9, 8e9, 16e9], [0.9, np.nan, 0.1], 8e9),
    ([1e9, 8e9, 16e9], [0.9, 0.1], 8e9),
    ([1e9, 16e9, 8e9], [0.9, 0.1, 0.2], 8e9),
])
def test_loss_rejects_bad_input(freq, s21, at):
    with pytest.raises(ValueError):
        bench.insertion_loss_db(freq, s21, at)


# fit error

FIT_FREQ = np.array([5e6, 10e6, 1e9, 8e9, 16e9, 20e9])


def test_fit_error_is_the_worst_in_band():
    reference = db_to_s21([0.2, 0.3, 3.0, 16.0, 30.0, 40.0], FIT_FREQ)
    model = db_to_s21([5.2, 0.4, 3.3, 15.8, 30.05, 44.0], FIT_FREQ)
    assert bench.fit_error_db(FIT_FREQ, reference, model) == pytest.approx(0.3, abs=1e-9)
    assert bench.fit_error_db(FIT_FREQ, model, reference) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("errors", [[0.3, -0.2], [-0.2, 0.3]])
def test_fit_error_in_either_order(errors):
    reference = db_to_s21([0.2, 0.3, 3.0, 16.0, 30.0, 40.0], FIT_FREQ)
    model = db_to_s21([0.2, 0.3, 3.0 + errors[0], 16.0 + errors[1], 30.0, 40.0], FIT_FREQ)
    assert bench.fit_error_db(FIT_FREQ, reference, model) == pytest.approx(0.3, abs=1e-9)


def test_fit_error_needs_the_whole_band():
    freq = np.array([1e8, 1e9, 16e9])
    with pytest.raises(ValueError):
        bench.fit_error_db(freq, [0.9, 0.5, 0.1], [0.9, 0.5, 0.1])


def test_fit_error_rejects_nan():
    model = np.array([0.9, 0.9, np.nan, 0.1, 0.03, 0.01])
    with pytest.raises(ValueError):
        bench.fit_error_db(FIT_FREQ, np.full(6, 0.5), model)


# pulse by fft

SPACING = 50e6
FFT_FREQ = np.arange(801) * SPACING


def gaussian_trapezoid(time, gain, delay, sigma):
    """The bench pulse through a gain, a delay and a gaussian of rms width sigma, in closed form."""
    def ramp(t):
        return t * norm.cdf(t / sigma) + sigma * norm.pdf(t / sigma)
    t = time - bench.START - delay
    width, edge = bench.WIDTH, bench.EDGE
    return gain / edge * (ramp(t) - ramp(t - edge) - ramp(t - width) + ramp(t - width - edge))


def test_fft_pulse_matches_closed_form():
    gain, delay, sigma = 0.4, 2.5e-9, 20e-12
    s21 = gain * np.exp(-2 * (np.pi * sigma * FFT_FREQ) ** 2 - 2j * np.pi * FFT_FREQ * delay)
    time = np.linspace(0, 6e-9, 6001)
    pulse = bench.fft_pulse(FFT_FREQ, s21, time)
    expected = gaussian_trapezoid(time, gain, delay, sigma)
    assert np.max(np.abs(pulse - expected)) < 1e-4 * gain
    assert time[np.argmax(pulse)] == pytest.approx(bench.START + delay + 0.5 * (bench.WIDTH + bench.EDGE),
                                                   abs=2e-12)
    assert np.max(pulse) == pytest.approx(np.max(expected), rel=1e-4)


@pytest.mark.parametrize("freq, s21, time", [
    (FFT_FREQ[1:], np.ones(800), np.linspace(0, 1e-9, 11)),
    (FFT_FREQ ** 1.01, np.ones(801), np.linspace(0, 1e-9, 11)),
    (FFT_FREQ, np.ones(801), np.linspace(0, 25e-9, 11)),
    (FFT_FREQ, np.r_[1j, np.ones(800)], np.linspace(0, 1e-9, 11)),
    (FFT_FREQ, np.r_[1, np.nan, np.ones(799)], np.linspace(0, 1e-9, 11)),
    (FFT_FREQ, np.ones(801), []),
])
def test_fft_pulse_rejects_bad_input(freq, s21, time):
    with pytest.raises(ValueError):
        bench.fft_pulse(freq, s21, time)


# pulse error

REFERENCE = np.array([0.0, 0.1, 1.0, 2.0, 1.0, 0.1, 0.0, 0.0])


@pytest.mark.parametrize("bumps", [(0.06, -0.10), (-0.10, 0.06)])
def test_pulse_error_is_the_worst_in_either_order(bumps):
    simulated = REFERENCE.copy()
    simulated[1] += bumps[0]
    simulated[5] += bumps[1]
    assert bench.pulse_error_pct(simulated, REFERENCE) == pytest.approx(5.0)


def test_pulse_error_is_over_the_reference_peak():
    assert bench.pulse_error_pct(1.1 * REFERENCE, REFERENCE) == pytest.approx(10.0)


@pytest.mark.parametrize("simulated, reference", [
    (REFERENCE[:-1], REFERENCE),
    (np.r_[REFERENCE[:-1], np.nan], REFERENCE),
    ([], []),
    (REFERENCE, -REFERENCE),
])
def test_pulse_error_rejects_bad_input(simulated, reference):
    with pytest.raises(ValueError):
        bench.pulse_error_pct(simulated, reference)


# dc current

@pytest.mark.parametrize("fit, ladder, expected", [
    (10.0, 9.726, 2.8172), (9.726, 10.0, -2.74), (9.72553, 9.72553, 0.0),
])
def test_dc_error_is_the_fit_against_the_ladder(fit, ladder, expected):
    assert bench.dc_error_pct(fit, ladder) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("fit, ladder", [
    (np.nan, 9.7), (9.7, np.nan), (None, 9.7), ("x", 9.7), (9.7, 0.0), (9.7, -9.7),
])
def test_dc_error_rejects_bad_input(fit, ladder):
    with pytest.raises(ValueError):
        bench.dc_error_pct(fit, ladder)


# ngspice ac data

def test_read_ac():
    freq, waves = bench.read_ac(CASES / "channel_ac.txt", 2)
    assert freq == pytest.approx([1e7, 8e9, 16e9])
    assert waves[1, 0] == pytest.approx(0.1 - 0.12j)
    assert waves[2, 1] == pytest.approx(0.03 - 0.01j)


@pytest.mark.parametrize("case", ["channel_ac_nan.txt", "channel_ac_columns.txt", "channel_ac_empty.txt",
                                  "channel_ac_frequency.txt", "channel_ac_missing.txt"])
def test_read_ac_rejects_bad_files(case):
    with pytest.raises(spice.SimulationError):
        bench.read_ac(CASES / case, 2)


def test_generated_files_say_so():
    for name in ("board_ladder.sp", "board.sp", "board.s2p"):
        first = (ROOT / "channel" / name).read_text().splitlines()[0]
        assert "generated by channel/board.py" in first
