"""The model bench: block runs on transistors at one corner, each made here, the model they give,
and the RTL trained on it: the timing margin at 1e-12 at +-200 ppm and the words from a wake to
error-free words; and the model against the transistors on the fit run's check stretch, PRBS15
bits that the response's fit never saw (design review R55), with the run's start-up residue
(R59).

    python3 benches/model_bench.py [--corner tt] [--bathtub doc/bathtub_ss.png] [--board PATH]
                                   [--workdir DIR]
"""
import argparse
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np  # noqa: E402

import blockruns  # noqa: E402
import frontend  # noqa: E402
import logic  # noqa: E402
from lib import measure, spice  # noqa: E402
from lib.decks import Bench, in_processes  # noqa: E402
from model import params as model_params, sampler, stateye  # noqa: E402

# model: the RTL on the model trains from reset for LANE_WORDS at 0 ppm to give the lane its
# code, and for MARGIN_WORDS at each of PPMS for the timing margin; the wander is read from
# logic.SETTLE words after lock on. Random jitter is RJ_UI rms; the margin's BER is 1e-12
LANE_WORDS = 600
MARGIN_WORDS = 2000
PPMS = (200.0, -200.0)
RJ_UI = 0.01
TRAIN_SEED = 1
# the cost of a model word, a printed figure: the process time of this many words at +200 ppm
COST_WORDS = 500
# the model's waveform of a run's bits is taken on a grid of EYE_STEP
EYE_STEP = 0.5e-12


def model_eye(params, bits, first, count, middle):
    """The model's waveform of a run's own bits at the DEMUX input, measured as the
    transistors' eye is: bit n launched at n UI, the eye from bit first on."""
    ui = params.ui
    t = np.arange(0.0, (first + count + 4) * ui + middle, EYE_STEP)
    v = stateye.waveform(params, bits, t)
    return measure.eye(t, v, ui, first * ui + middle - ui / 2, count, bits=bits, lag=first)


def error_pct(model, transistors):
    """The model's figure against the transistors', in % of the transistors'. Where the
    transistors' eye is shut (0) the model's own opening is all error: 100 % if it opens, 0 % if
    it is shut too, so that a closed eye fails the rows that read this instead of stopping the
    bench."""
    if transistors > 0:
        return 100 * abs(model - transistors) / transistors
    return 100.0 if model > 0 else 0.0


def unseen_check(params, run):
    """The transistors' eye and the model's over the fit run's check stretch (CHECK_BITS bits from
    blockruns.CHECK_FIRST, after the fitted ones), the model's width and height against the
    transistors' (%), and the run's start-up residue: the run less the model's waveform over the
    fit's first DRIFT_BITS bits against its last (blockruns.drift_residue)."""
    first, count = blockruns.CHECK_FIRST, blockruns.CHECK_BITS
    try:
        eye, middle = blockruns.run_eye(run, first, count)
        model = model_eye(params, run["bits"], first, count, middle)
        fitted = blockruns.run_eye(run)[1]
        trace = stateye.waveform(params, run["bits"], run["t"], delay=frontend.TX_DELAY)
        residue = blockruns.drift_residue(run["t"], run["vdiff"], trace, run["bits"],
                                          blockruns.FIT_FIRST, blockruns.FIT_BITS, fitted)
    except ValueError as exc:
        raise spice.SimulationError(f"the check stretch: {exc}") from None
    error = error_pct(model["width_ui"], eye["width_ui"])
    height = error_pct(model["height"], eye["height"])
    return {"eye": eye, "model": model, "width_error": error, "height_error": height,
            "middle": middle, "residue": residue}


def print_unseen(check, corner):
    eye, model, residue = check["eye"], check["model"], check["residue"]
    first = blockruns.CHECK_FIRST
    last = first + blockruns.CHECK_BITS - 1
    span = residue["bits"]
    print(f"# {corner}, schematic: the model against the transistors on PRBS15 bits {first} to "
          f"{last} (seed {blockruns.FIT_SEED:#x}) of the fit run, through the channel: the "
          f"stretch after the fitted one, which the response's fit never used; the transistors' "
          f"eye {eye['height'] * 1e3:.1f} mV, {eye['width_ui']:.3f} UI, the model's "
          f"{model['height'] * 1e3:.1f} mV, {model['width_ui']:.3f} UI")
    print(f"# the fit run's start-up residue: the run less the model's waveform, averaged over "
          f"fitted bits {blockruns.FIT_FIRST} to {blockruns.FIT_FIRST + span - 1} less over bits "
          f"{first - span} to {first - 1}: {residue['value'] * 1e3:+.2f} mV at the eye middles, "
          f"{residue['crossing'] * 1e12:+.2f} ps at the crossings, "
          f"{residue['crossing_split'] * 1e12:+.2f} ps with the falls' sign turned "
          f"({residue['transitions'][0]} and {residue['transitions'][1]} transitions); against "
          f"the check's eye "
          f"{eye['height'] * 1e3:.1f} mV and {eye['width_ui'] * blockruns.UI * 1e12:.2f} ps wide")
    print(f"unseen_eye_height_mv = {eye['height'] * 1e3:.1f}")
    print(f"unseen_eye_width_ui = {eye['width_ui']:.3f}")
    print(f"unseen_model_eye_height_mv = {model['height'] * 1e3:.1f}")
    print(f"unseen_model_eye_width_ui = {model['width_ui']:.3f}")
    print(f"unseen_width_error_pct = {check['width_error']:.2f}")
    print(f"unseen_height_error_pct = {check['height_error']:.2f}")
    print(f"fit_residue_mv = {residue['value'] * 1e3:.2f}")
    crossing = max(abs(residue["crossing"]), abs(residue["crossing_split"]))
    print(f"fit_residue_crossing_ps = {crossing * 1e12:.2f}")


def lane_code(bench, path):
    """The RTL on the model from reset at 0 ppm: the loop's average code once locked."""
    run = logic.train(path, 0.0, LANE_WORDS, bench.folder / "train_0ppm", seed=TRAIN_SEED)
    if run["locked_word"] is None:
        raise spice.SimulationError("the logic did not lock on the model at 0 ppm")
    return int(round(run["mean_code"])) % blockruns.CODES, run


def model_figures(bench, path, params):
    """Timing margin at 1e-12 at +-200 ppm from the RTL's wander as run, and the words from a
    wake after 1 us of idle to error-free words, at each of PPMS."""
    calls = [(logic.train, (path, ppm, MARGIN_WORDS, bench.folder / f"train_{ppm:+.0f}ppm",
                            TRAIN_SEED)) for ppm in PPMS]
    calls += [(logic.wake, (path, ppm, bench.folder / f"wake_{ppm:+.0f}ppm")) for ppm in PPMS]
    results = in_processes(calls)
    trains, wakes = results[:len(PPMS)], results[len(PPMS):]
    band = stateye.decision_band(params)
    figures = {"band": band, "ppm": {}}
    for ppm, run, wake in zip(PPMS, trains, wakes):
        row = {"wake_words": wake["wake_words"], "wake_after": wake["after"],
               "locked_word": run["locked_word"],
               "wander_pp": run["wander_pp"], "errors": run["errors"],
               "bits_checked": run["bits_checked"], "margin": 0.0, "nearer": 0.0, "words": 0}
        # a loop that never locks has no lock point: no open margin
        if run["locked_word"] is not None:
            positions = run["positions"][run["locked_word"] + logic.SETTLE:]
            offsets, ber = stateye.bathtub(params, band, RJ_UI, positions)
            row.update(margin=stateye.timing_margin(offsets, ber),
                       nearer=stateye.nearer_wall(offsets, ber), words=len(positions),
                       offsets=offsets, ber=ber)
        figures["ppm"][ppm] = row
    return figures


def print_model(bench, params, figures, bathtub=None):
    rows = figures["ppm"]
    print(f"# model at {bench.corner['name']}, parameters from this run's block runs "
          f"(schematic): decision band +-{figures['band'] * 1e3:.1f} mV (3 sigma offset "
          f"{3 * params.offset_sigma * 1e3:.1f} mV + sensitivity {params.sensitivity * 1e3:.1f} "
          f"mV), the sampler's measured window ({(params.window[3] - params.window[1]) * 1e12:.1f} "
          f"ps from 10 to 90 %) in the fitted response, {RJ_UI} UI rms random jitter, no "
          f"voltage noise, crosstalk or supply noise; the BER is an estimate")
    for ppm, row in rows.items():
        print(f"# {ppm:+.0f} ppm: locked at word {row['locked_word']}, wander {row['wander_pp']} "
              f"codes peak to peak over {row['words']} words, {row['errors']} errors in "
              f"{row['bits_checked']} bits checked, margin {row['margin']:.3f} UI, twice the "
              f"nearer wall {row['nearer']:.3f} UI, wake {row['wake_words']} words")
    worst = min(rows, key=lambda ppm: rows[ppm]["margin"])
    if bathtub and "offsets" in rows[worst]:
        stateye.plot_bathtub(bathtub, rows[worst]["offsets"], rows[worst]["ber"],
                             f"benches/model_bench.py, {bench.corner['name']}, model\n"
                             f"{worst:+.0f} ppm, {rows[worst]['words']} words of RTL wander")
    for ppm, row in rows.items():
        label = f"{'plus' if ppm > 0 else 'minus'}{abs(ppm):.0f}ppm"
        print(f"timing_margin_{label}_ui = {row['margin']:.4f}")
        print(f"twice_nearer_wall_{label}_ui = {row['nearer']:.4f}")
        print(f"wander_{label}_codes = {row['wander_pp']}")
        if row["wake_words"] is not None:
            print(f"wake_{label}_words = {row['wake_words']}")
    print(f"timing_margin_ui = {rows[worst]['margin']:.4f}")
    # the lock point's own margin (R27): twice its distance to the nearer wall, at the ppm whose
    # figure is least
    print(f"twice_nearer_wall_ui = {min(row['nearer'] for row in rows.values()):.4f}")
    missed = [ppm for ppm, row in rows.items() if row["wake_words"] is None]
    if missed:
        # no error-free run followed within the words simulated: a lower bound, not a count
        bound = rows[missed[0]]["wake_after"] + 1
        print(f"# no error-free run after the wake at {missed[0]:+.0f} ppm within "
              f"{bound - 1} words: wake_words is printed as {bound}, a lower bound")
        print(f"wake_words = {bound}")
    else:
        print(f"wake_words = {max(row['wake_words'] for row in rows.values())}")


def word_cost(params, words=COST_WORDS):
    """CPU seconds of one model word (32 data and 32 edge samples) at PPMS[0], on this corner's
    parameters: a cost the bench prints, not a limit."""
    lane = sampler.Lane(params, ppm=PPMS[0], seed=TRAIN_SEED)
    lane.word(0)
    start = time.process_time()
    for _ in range(words):
        lane.word(0)
    return (time.process_time() - start) / words


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--bathtub", default=None, help="bathtub plot of the worst ppm")
    parser.add_argument("--board", default=None, metavar="PATH",
                        help="the channel's netlist, as channel/board.py writes it (default "
                             "channel/board.sp)")
    parser.add_argument("--workdir", default=None, metavar="DIR",
                        help="the run's folder (default build/run/model/CORNER)")
    parser.add_argument("--edge-side", action="store_true",
                        help="sweep the edge side's clock chain too, instead of taking the data "
                             "side's plus half a UI")
    args = parser.parse_args()
    name = args.corner or "tt"
    if args.workdir:
        folder = pathlib.Path(args.workdir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = spice.workdir("model", None if spice.under_signoff() else name)
    bench = Bench(name, folder, board=args.board)
    start = time.time()
    blocks = blockruns.block_runs(bench, edge=args.edge_side, lane=False)
    middle = time.time()
    print(f"# board {blockruns.board_name(bench.board)}")
    blockruns.print_blocks(bench, blocks)
    blockruns.write_codes(bench, blocks)
    path = folder / "model_params.json"
    blockruns.write_params(bench, blocks, path)
    params = model_params.load(path)
    figures = model_figures(bench, path, params)
    print_model(bench, params, figures, args.bathtub)
    print_unseen(unseen_check(params, blocks["fit_run"]), bench.corner["name"])
    print(f"model_word_cpu_us = {word_cost(params) * 1e6:.1f}")
    print(f"# {bench.corner['name']}: block runs {middle - start:.0f} s, model and logic "
          f"{time.time() - middle:.0f} s")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
