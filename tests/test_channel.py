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

sys.path.insert(0, str(ROOT / "channel"))
import board  # noqa: E402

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
    for name in ("board_ladder.sp", "board.sp", "board.s2p", "board_fit.csv"):
        first = (ROOT / "channel" / name).read_text().splitlines()[0]
        assert "generated by channel/board.py" in first
    assert (ROOT / "channel" / "board_fit.csv").read_text().startswith(
        "# generated by channel/board.py --fit")


# fit data

AWKWARD = board.Fit(poles=np.array([-1 / 3, complex(-np.nextafter(2e9, 3e9), 1e10 / 7),
                                    complex(-np.nextafter(7e5, 0), -0.0)]),
                    residues=np.array([0.1 + 0.2j, complex(np.pi * 1e9, -np.e), complex(-0.0, 1e300)]),
                    delay=2.3527e-9 + 1e-24, resistance=2.822159 / 3)


def same_bits(a, b):
    a, b = np.asarray(a, dtype=complex), np.asarray(b, dtype=complex)
    return a.shape == b.shape and a.tobytes() == b.tobytes()


def test_fit_data_read_back_the_same_floats(tmp_path):
    board.write_fit(tmp_path / "fit.csv", AWKWARD)
    back = board.read_fit(tmp_path / "fit.csv")
    assert same_bits(back.poles, AWKWARD.poles)
    assert same_bits(back.residues, AWKWARD.residues)
    assert same_bits(back.delay, AWKWARD.delay) and same_bits(back.resistance, AWKWARD.resistance)
    board.write_fit(tmp_path / "again.csv", back)
    assert (tmp_path / "again.csv").read_text() == (tmp_path / "fit.csv").read_text()


def test_fit_data_case_reads_as_written():
    fit = board.read_fit(CASES / "board_fit.csv")
    assert same_bits(fit.poles, [-1e9, -2e9 + 6e10j])
    assert same_bits(fit.residues, [1e9, complex(0.0, -0.0)])
    assert (fit.delay, fit.resistance) == (2e-9, 2.5)


def test_fit_data_case_known_response():
    fit = board.read_fit(CASES / "board_fit.csv")
    corner = 1e9 / (2 * np.pi)      # the real pole's corner in Hz; the complex pole has no residue
    assert board.fit_response(fit.poles, fit.residues, [0.0, corner]) == pytest.approx([1, 0.5 - 0.5j])
    # 100 ohm against 100 ohm plus the 2.5 ohm at dc; at 125 MHz a quarter turn of delay, the
    # real pole's phase and the bypassed resistance, 2.5 ohm / (1 + j 125 MHz / 10 MHz)
    quarter = 1 / (4 * fit.delay)
    share = 1 + 0.025 / (1 + 12.5j)
    expected = np.exp(-0.5j * np.pi) / (1 + 1j * np.pi / 4) / share
    trace = board.trace_response(fit, [0.0, quarter])
    assert trace[0] == pytest.approx(100 / 102.5, rel=1e-12)
    assert trace[1] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("case", ["board_fit_nan.csv", "board_fit_header.csv", "board_fit_short.csv",
                                  "board_fit_complex_delay.csv", "board_fit_names.csv",
                                  "board_fit_columns.csv", "board_fit_text.csv", "board_fit_missing.csv"])
def test_fit_data_rejects_bad_files(case):
    with pytest.raises(ValueError):
        board.read_fit(CASES / case)


def test_board_written_twice_from_fit_data_is_the_same(tmp_path):
    board.write_fit(tmp_path / "fit.csv", AWKWARD)
    first = board.board(*board.read_fit(tmp_path / "fit.csv"))
    second = board.board(*board.read_fit(tmp_path / "fit.csv"))
    assert first == second
    assert first == board.board(*AWKWARD)


def test_committed_board_is_the_committed_fit_data():
    fit = board.read_fit(board.FIT_DATA)
    assert board.board(*fit) == (ROOT / "channel" / "board.sp").read_text()


def test_committed_fit_data_belong_to_the_channel():
    fit = board.read_fit(board.FIT_DATA)
    board.check_channel(fit)
    board.check_fit(fit.poles, fit.residues)
    with pytest.raises(SystemExit):
        board.check_channel(fit._replace(delay=fit.delay * (1 + 1e-6)))
    with pytest.raises(SystemExit):
        board.check_channel(fit._replace(resistance=fit.resistance * (1 + 1e-6)))


def test_check_fit_rejects_unstable_or_active_fits():
    with pytest.raises(SystemExit):
        board.check_fit(np.array([1e9 + 0j]), np.array([-1e9 + 0j]))
    with pytest.raises(SystemExit):
        board.check_fit(np.array([-1e9 + 0j]), np.array([1.01e9 + 0j]))
    board.check_fit(np.array([-1e9 + 0j]), np.array([1e9 + 0j]))


# fresh fit against the committed one

REFIT_FREQ = np.logspace(6, np.log10(20e9), 401)
COMMITTED = db_to_s21(np.linspace(0.1, 40.0, 401), REFIT_FREQ, delay=2.35e-9)


def test_refit_of_equal_responses_is_zero():
    assert bench.refit_error_pct(REFIT_FREQ, COMMITTED, COMMITTED.copy()) == 0.0


# a scale of 1.01 or 0.99, or a turn of phase whose chord is 0.01
@pytest.mark.parametrize("scale", [1.01, 0.99, np.exp(2j * np.arcsin(0.005))])
def test_refit_of_a_one_percent_change_in_scale_is_one_percent(scale):
    fresh = COMMITTED.copy()
    inside = (REFIT_FREQ >= bench.BAND[0]) & (REFIT_FREQ <= bench.BAND[1])
    fresh[inside] *= scale
    expected = 100 * abs(scale - 1)
    assert bench.refit_error_pct(REFIT_FREQ, COMMITTED, fresh) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.0, rel=1e-12)


def test_refit_is_the_worst_in_band_alone():
    fresh = COMMITTED.copy()
    fresh[REFIT_FREQ < bench.BAND[0]] *= 2
    fresh[REFIT_FREQ > bench.BAND[1]] *= 2
    fresh[np.searchsorted(REFIT_FREQ, 8e9)] *= 1.003
    fresh[np.searchsorted(REFIT_FREQ, 1e9)] *= np.exp(0.001j)
    assert bench.refit_error_pct(REFIT_FREQ, COMMITTED, fresh) == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("freq, committed, fresh", [
    (REFIT_FREQ, COMMITTED, np.r_[COMMITTED[:-1], np.nan]),
    (REFIT_FREQ, np.r_[np.nan, COMMITTED[1:]], COMMITTED),
    (REFIT_FREQ, COMMITTED, COMMITTED[:-1]),
    (REFIT_FREQ[:-1], COMMITTED, COMMITTED),
    (REFIT_FREQ[::-1], COMMITTED, COMMITTED),
    (REFIT_FREQ[REFIT_FREQ < 8e9], COMMITTED[REFIT_FREQ < 8e9], COMMITTED[REFIT_FREQ < 8e9]),
    (REFIT_FREQ, np.r_[0, COMMITTED[1:]], COMMITTED),
    ([], [], []),
])
def test_refit_rejects_bad_input(freq, committed, fresh):
    with pytest.raises(ValueError):
        bench.refit_error_pct(freq, committed, fresh)
