import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from lib import spice  # noqa: E402

# channel/board.py's ladder, fit and fit data, for the fresh fit
sys.path.insert(0, str(ROOT / "channel"))
import board  # noqa: E402

MODELS = {"ladder": "board_ladder", "fit": "board"}

BAND = (10e6, 16e9)         # fit error band
NYQUIST = 8e9
SPACING = 50e6              # linear grid for the fft: a 20 ns period
TOP = 40e9                  # above it the channel is below -55 dB
# fresh fit against the committed fit data: the band's log grid, fine against the trace's
# 425 MHz phase turn
REFIT_POINTS = 4001

# bench pulse: one UI at half height with the bench transmitter's edges, 1 V incident
WIDTH = 62.5e-12
EDGE = 15e-12
START = 100e-12
STOP = 6e-9
STEP = 1e-12


def _array(name, values, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-d array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite values")
    return array


def _pair(freq, response, response_name="s21"):
    freq = _array("frequency", freq)
    response = _array(response_name, response, complex)
    if freq.size != response.size:
        raise ValueError(f"{response_name}: {response.size} points against {freq.size} frequencies")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency: not strictly rising")
    if np.any(response == 0):
        raise ValueError(f"{response_name}: zero magnitude has no dB value")
    return freq, response


def insertion_loss_db(freq, s21, at):
    """Loss in positive dB at one frequency, linear in dB between the two nearest points."""
    freq, s21 = _pair(freq, s21)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(at, freq, -20 * np.log10(np.abs(s21))))


def fit_error_db(freq, reference, model, band=BAND):
    """Worst |dB(reference) - dB(model)| over the band, both on the same frequencies."""
    freq, reference = _pair(freq, reference, "reference")
    _, model = _pair(freq, model, "model")
    inside = (freq >= band[0]) & (freq <= band[1])
    if freq[0] > band[0] * 1.0001 or freq[-1] < band[1] * 0.9999:
        raise ValueError(f"data {freq[0]:g} to {freq[-1]:g} Hz does not cover the band")
    difference = 20 * np.log10(np.abs(reference[inside]) / np.abs(model[inside]))
    return float(np.max(np.abs(difference)))


def refit_error_pct(freq, committed, fresh, band=BAND):
    """Worst |fresh - committed| / |committed| over the band, in %: both S21 on the same grid.

    One complex difference bounds the magnitude and the phase together: 0.1 % is at most
    0.0087 dB and 0.057 degrees.
    """
    freq, committed = _pair(freq, committed, "committed")
    _, fresh = _pair(freq, fresh, "fresh")
    if freq[0] > band[0] * 1.0001 or freq[-1] < band[1] * 0.9999:
        raise ValueError(f"data {freq[0]:g} to {freq[-1]:g} Hz does not cover the band")
    inside = (freq >= band[0]) & (freq <= band[1])
    return float(100 * np.max(np.abs(fresh[inside] - committed[inside]) / np.abs(committed[inside])))


def refit(folder):
    """A fresh fit of the trace as channel/board.py --fit makes it, against the committed fit data.

    Returns the fresh fit's S21 against the committed fit's in % (refit_error_pct), and the
    worst dB error, 10 MHz to 16 GHz, of the fresh and of the committed fit against the trace's
    ngspice data.
    """
    try:
        committed = board.read_fit(board.FIT_DATA)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None
    freq, rest, resistance, delay = board.trace_data(folder)
    poles, residues = board.fit_trace(freq, rest, delay)
    fresh = board.Fit(poles, residues, delay, resistance)
    trace = rest * (2 * board.Z0) / board.dc_loop(freq, resistance)
    grid = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), REFIT_POINTS)
    return {"refit_error_pct": refit_error_pct(grid, board.trace_response(committed, grid),
                                               board.trace_response(fresh, grid)),
            "refit_trace_error_db": fit_error_db(freq[1:], trace[1:],
                                                 board.trace_response(fresh, freq[1:])),
            "fit_trace_error_db": fit_error_db(freq[1:], trace[1:],
                                               board.trace_response(committed, freq[1:])),
            "refit_poles": len(poles)}


def pulse_spectrum(freq, width=WIDTH, edge=EDGE, start=START):
    """Fourier transform of the trapezoid pulse of 1 V: width at half height, edges 0 to 100 %."""
    freq = np.asarray(freq, dtype=float)
    centre = start + (width + edge) / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def fft_pulse(freq, s21, time, width=WIDTH, edge=EDGE, start=START, points=2 ** 16):
    """Pulse response from S21 by inverse FFT, read at the given times.

    freq must be a uniform grid from 0 Hz, with S21 at 0 Hz real. The result is periodic in
    1 / spacing, so the times must lie inside one period. No shift is applied: the channel's
    delay is in the phase of S21.
    """
    freq, s21 = _pair(freq, s21)
    time = _array("time", time)
    if freq.size < 2 or freq[0] != 0:
        raise ValueError("frequency: the grid must start at 0 Hz and hold two points or more")
    spacing = freq[1]
    if not np.allclose(np.diff(freq), spacing, rtol=1e-6, atol=0):
        raise ValueError("frequency: the grid is not uniform")
    if abs(s21[0].imag) > 1e-9 * abs(s21[0]):
        raise ValueError("s21 at 0 Hz is not real")
    if points // 2 + 1 < freq.size:
        raise ValueError(f"{points} points are too few for {freq.size} frequencies")
    period = 1 / spacing
    if time[0] < 0 or time[-1] >= period:
        raise ValueError(f"times reach outside one period of {period:g} s")

    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:freq.size] = s21 * pulse_spectrum(freq, width, edge, start)
    spectrum[0] = spectrum[0].real
    pulse = np.fft.irfft(spectrum, points) * points * spacing
    grid = np.arange(points) * period / points
    return np.interp(time, grid, pulse)


def pulse_error_pct(simulated, reference):
    """Worst difference over the pulse's peak, in %.

    The largest |simulated - reference| at any point of the record (every transient time
    point from 0 to STOP, with the reference read at the same times), divided by the
    reference's peak. The two are not shifted against each other.
    """
    simulated = _array("simulated pulse", simulated)
    reference = _array("reference pulse", reference)
    if simulated.size != reference.size:
        raise ValueError(f"pulses of {simulated.size} and {reference.size} points")
    peak = np.max(reference)
    if peak <= 0:
        raise ValueError("reference pulse has no positive peak")
    return float(100 * np.max(np.abs(simulated - reference)) / peak)


def read_ac(path, vectors):
    """Frequencies and complex vectors of a wrdata file of an ac analysis."""
    data = spice.read_data(path, columns=3 * vectors)
    freq = data[:, 0]
    if np.any(data[:, 3::3] != freq[:, None]):
        raise spice.SimulationError(f"{path}: frequency columns disagree")
    return freq, data[:, 1::3] + 1j * data[:, 2::3]


def _models():
    return "".join(f'.include "{ROOT / "channel" / (cell + ".sp")}"\n' for cell in MODELS.values())


def dc_error_pct(fit, ladder):
    """Fit's dc current less the ladder's, in % of the ladder's."""
    fit = _number("fit current", fit)
    ladder = _number("ladder current", ladder)
    if ladder <= 0:
        raise ValueError(f"ladder current must be positive, not {ladder!r}")
    return 100 * (fit - ladder) / ladder


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number, {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name}: not a finite number")
    return number


def _stage(model, source):
    cell = MODELS[model]
    return (f"v{model} s{model} 0 {source}\n"
            f"r{model}_source s{model} a{model} 50\n"
            f"x{model} a{model} b{model} {cell}\n"
            f"r{model}_load b{model} 0 50\n")


def run_ac(folder):
    """S21 of both models: a log grid over the band, the fft grid to TOP, and a point at 1 Hz;
    and the dc current each draws from 1 V, in mA."""
    count = int(round(TOP / SPACING))
    deck = ("* channel: s21 of ladder and fit, 50 ohm each side\n" + _models()
            + "".join(_stage(model, "dc 1 ac 2") for model in MODELS)
            + ".control\n"
            + "op\n" + "".join(f"let {model}_dc_ma = -1000 * i(v{model})\nprint {model}_dc_ma\n"
                               for model in MODELS)
            + f"ac dec 50 {BAND[0]:g} {BAND[1]:g}\nwrdata ac_band.txt v(bladder) v(bfit)\n"
            + f"ac lin {count} {SPACING:g} {TOP:g}\nwrdata ac_grid.txt v(bladder) v(bfit)\n"
            + "ac lin 1 1 1\nwrdata ac_dc.txt v(bladder) v(bfit)\n"
            + ".endc\n.end\n")
    found = spice.run(deck, "ac", folder)
    result = {name: read_ac(folder / f"{name}.txt", 2) for name in ("ac_band", "ac_grid", "ac_dc")}
    for model in MODELS:
        if f"{model}_dc_ma" not in found:
            raise spice.SimulationError(f"ac: no dc current of the {model}")
        result[f"{model}_dc_ma"] = found[f"{model}_dc_ma"]
    return result


def run_pulse(model, folder):
    corners = [START, START + EDGE, START + WIDTH, START + WIDTH + EDGE]
    source = "pwl(0 0 " + " ".join(f"{t:.4e} {v:g}" for t, v in zip(corners, (0, 2, 2, 0))) + ")"
    deck = (f"* channel: pulse through {MODELS[model]}, 50 ohm each side\n" + _models()
            + _stage(model, source)
            + ".control\noption klu\n"
            + f"tran {STEP:g} {STOP:g} 0 {STEP:g}\n"
            + f"wrdata pulse_{model}.txt v(b{model})\n"
            + ".endc\n.end\n")
    spice.run(deck, f"pulse_{model}", folder, tstop=STOP, data=f"pulse_{model}.txt")
    data = spice.read_data(folder / f"pulse_{model}.txt", columns=2)
    return data[:, 0], data[:, 1]


def plot(path, freq, ladder, fit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(ladder)), label="RLGC ladder")
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(fit)), "--", label="vector fit with delay line")
    loss = insertion_loss_db(freq, ladder, NYQUIST)
    axes.plot([NYQUIST / 1e9], [-loss], "o", color="black")
    axes.annotate(f"loss {loss:.2f} dB at 8 GHz", (NYQUIST / 1e9, -loss), xytext=(10, 10),
                  textcoords="offset points")
    axes.set_xlim(0, BAND[1] / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title("Board channel, pads excluded (benches/channel.py, model)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="board channel: loss, ladder against fit, pulses")
    parser.add_argument("--plot", type=pathlib.Path, help="write the insertion loss plot here")
    args = parser.parse_args()
    folder = spice.workdir("channel")

    ac = run_ac(folder)
    band_freq, band_s21 = ac["ac_band"]
    grid_freq, grid_s21 = ac["ac_grid"]
    low = grid_freq <= BAND[1]
    freq = np.concatenate([band_freq, grid_freq[low]])
    order = np.argsort(freq, kind="stable")
    s21 = np.concatenate([band_s21, grid_s21[low]])[order]
    freq, keep = np.unique(freq[order], return_index=True)
    s21 = s21[keep]

    loss = insertion_loss_db(grid_freq, grid_s21[:, 0], NYQUIST)
    fit_error = fit_error_db(freq, s21[:, 0], s21[:, 1])

    errors = {}
    dc = ac["ac_dc"][1][0].real
    fft_freq = np.concatenate([[0.0], grid_freq])
    for column, model in enumerate(MODELS):
        time, simulated = run_pulse(model, folder)
        reference = fft_pulse(fft_freq, np.concatenate([[dc[column]], grid_s21[:, column]]), time)
        errors[model] = pulse_error_pct(simulated, reference)
        print(f"{model}: pulse peak {np.max(simulated) * 1e3:.1f} mV at "
              f"{time[np.argmax(simulated)] * 1e9:.3f} ns, error {errors[model]:.2f} % of the peak")

    if args.plot:
        plot(args.plot, freq, s21[:, 0], s21[:, 1])

    print(f"loss_8g_db = {loss:.3f}")
    print(f"fit_error_db = {fit_error:.4f}")
    print(f"pulse_error_pct = {max(errors.values()):.3f}")
    print(f"fit_dc_ma = {ac['fit_dc_ma']:.5f}")
    print(f"ladder_dc_ma = {ac['ladder_dc_ma']:.5f}")
    print(f"dc_error_pct = {dc_error_pct(ac['fit_dc_ma'], ac['ladder_dc_ma']):.3g}")

    # the committed fit data against a fresh fit on this host's floating point
    fits = refit(folder)
    print(f"fresh fit: {fits['refit_poles']} poles")
    print(f"refit_error_pct = {fits['refit_error_pct']:.3g}")
    print(f"refit_trace_error_db = {fits['refit_trace_error_db']:.3g}")
    print(f"fit_trace_error_db = {fits['fit_trace_error_db']:.3g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
