"""The receiver lane: block runs on transistors, the model they give, the logic trained on the
model, and the whole transistor deck on the code the logic found.

    python3 benches/lane.py [--corner tt] [--plot doc/eye_tt.png] [--write-params PATH]
                            [--edge-side]
"""
import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blockruns  # noqa: E402
import frontend  # noqa: E402
import logic  # noqa: E402
import model_bench  # noqa: E402
from lib import clocks, measure, prbs, spice  # noqa: E402
from lib.decks import Bench  # noqa: E402
from model import figure as model_figure, params as model_params, stateye  # noqa: E402

UI = prbs.UI
SEED = frontend.SEED
EYE_STEP = blockruns.EYE_STEP

# whole lane: bits launched before SETTLE_BITS are not compared (40 are in flight through the
# channel, 8 fill its memory); PIPELINE covers the DEMUX and rank from a bit's sampling to its
# word
SETTLE_BITS = 48
COMPARE_WORDS = 16
PIPELINE = 1.5e-9


def run_lane(bench, code, trim, ctle, latency):
    """The whole slice on transistors behind the bench transmitter and the channel, its
    interpolator, trim and CTLE codes held: PRBS7 bits and the traces read."""
    count = SETTLE_BITS + 8 * COMPARE_WORDS
    tstop = frontend.TX_DELAY + count * UI + latency + PIPELINE
    bits = prbs.prbs7(int(np.ceil(tstop / UI)) + 1, seed=SEED)
    lines = bench.head("whole lane") + frontend.transmitter(bits)
    lines += clocks.quadrature() + bench.slice(code, trim, ctle)
    signals = ["v(xslice.dp,xslice.dn)", "v(ck2)"]
    signals += [f"v(d{k})" for k in range(8)] + [f"v(e{k})" for k in range(8)]
    signals += ["v(xslice.ci0,xslice.ci180)", "v(xslice.cq0,xslice.cq180)", "i(vslice)"]
    return bits, bench.run(lines, "lane", tstop, signals)


def choose_code(sample_phases, centre):
    """Code whose sampling instant, modulo a UI, is nearest the eye's centre.

    Codes 32 apart land a UI apart, at the same phase of the bits; the lower code wins a tie.
    """
    error = np.abs(blockruns.wrap(np.asarray(sample_phases, dtype=float) - centre))
    return int(np.argmin(error)), float(error.min())


def words(t, ck2, outputs, half):
    """Rank outputs read at ck2's falling crossings, where the gearbox captures them.

    Returns the reading times, a (words, outputs) array of bits, and at each reading the time
    to it from the latest transition of any output since the reading before (inf where none
    switched): the rank's setup to the gearbox.
    """
    falls = measure.crossings(t, ck2, half, "fall")
    if len(falls) < 4:
        raise spice.SimulationError("ck2 does not run")
    switched = np.sort(np.concatenate([measure.crossings(t, v, half) for v in outputs]))
    if len(switched) == 0:
        raise spice.SimulationError("the rank outputs never switch")

    latest = np.searchsorted(switched, falls, side="right") - 1
    last = switched[np.maximum(latest, 0)]
    since = (latest >= 0) & (last > np.concatenate([[t[0]], falls[:-1]]))
    setup = np.where(since, falls - last, np.inf)
    return falls, np.array([measure.sample_bits(t, v, falls, half) for v in outputs]).T, setup


def edge_balance(edges, data):
    """Edge samples against the data bits around them (R6).

    edges[i] lies between data[i + shift] and data[i + shift + 1]; the shift (-8 to 8) is the
    one where edge samples agree best with the data between equal bits, the smallest on a tie
    (an edge sample always early or always late also fits one bit over). Returns the shift,
    the disagreements there (edge errors), the transitions, and the share of transitions
    whose edge sample equals the following bit (the sampler late in the eye).
    """
    edges = np.asarray(edges, dtype=int)
    data = np.asarray(data, dtype=int)
    best = None
    for shift in sorted(range(-8, 9), key=abs):
        index = np.arange(len(edges)) + shift
        keep = (index >= 0) & (index + 1 < len(data))
        if keep.sum() < len(edges) // 2:
            continue
        before, after, sample = data[index[keep]], data[index[keep] + 1], edges[keep]
        steady = before == after
        errors = int(np.sum(sample[steady] != before[steady]))
        if best is None or errors / max(steady.sum(), 1) < best[0]:
            moving = ~steady
            late = float(np.mean(sample[moving] == after[moving])) if moving.any() else np.nan
            best = (errors / max(steady.sum(), 1), shift, errors, int(moving.sum()), late)
    if best is None:
        raise ValueError("too few edge samples")
    _, shift, errors, transitions, late = best
    return {"shift": shift, "errors": errors, "transitions": transitions, "late": late}


def clock_gap(t, data_clock, edge_clock, start, stop, period=4 * UI):
    """Median delay from each rising crossing of data_clock to the next of edge_clock."""
    data_rises = measure.crossings(t, data_clock, 0.0, "rise")
    edge_rises = measure.crossings(t, edge_clock, 0.0, "rise")
    data_rises = data_rises[(data_rises >= start) & (data_rises < stop)]
    gaps = []
    for x in data_rises:
        later = edge_rises[edge_rises > x]
        if len(later):
            gaps.append(later[0] - x)
    if not gaps:
        raise spice.SimulationError("no divider edges to compare")
    return float(np.median(np.mod(gaps, period)))


def plot_eye(path, t, vdiff, t0, count, sample, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(4.0, 2.8), dpi=100)
    for k in range(count):
        start = t0 + (k - 0.5) * UI
        keep = (t >= start) & (t <= start + 2 * UI)
        axes.plot((t[keep] - t0 - k * UI) / UI, vdiff[keep] * 1e3, color="tab:blue",
                  linewidth=0.5)
    for x in (sample, sample + 1):
        axes.axvline(x, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlim(-0.5, 1.5)
    axes.set_xlabel("time (UI); dashed: data sampling instant")
    axes.set_ylabel("DEMUX input, differential (mV)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    model_figure.save(figure, path)


def model_eye(params, bits, first, count, middle):
    """The model's waveform of the lane's own bits at the DEMUX input, measured as the
    transistors' eye is: bit n launched at n UI, the eye from bit first on."""
    t = np.arange(0.0, (first + count + 4) * UI + middle, EYE_STEP)
    v = stateye.waveform(params, bits, t)
    return measure.eye(t, v, UI, first * UI + middle - UI / 2, count, bits=bits, lag=first)


def whole_lane(bench, blocks, trim, ctle, code, plot=None):
    """Run the whole lane and take its figures."""
    middle = blocks["middle"]
    bits, waves = run_lane(bench, code, trim, ctle, middle)
    t, vdiff, ck2, *rest = waves
    data, edge, clock_i, clock_q, supply = rest[:8], rest[8:16], rest[16], rest[17], rest[18]
    half = bench.vdd / 2
    times, received, data_setup = words(t, ck2, data, half)
    _, edge_words, edge_setup = words(t, ck2, edge, half)
    if len(times) < COMPARE_WORDS + 2:
        raise spice.SimulationError(f"only {len(times)} words from the rank")

    # the last words carry settled bits; their lag fixes the launch of their first bit up to
    # a PRBS period, and the latest such launch sampled before the word is the one
    stream = received[-COMPARE_WORDS:].reshape(-1)
    result = measure.compare_bits(stream, bench.pattern)
    word_time = times[-COMPARE_WORDS]
    first = result["lag"]
    while frontend.TX_DELAY + (first + prbs.PERIOD) * UI + middle < word_time:
        first += prbs.PERIOD
    if first < SETTLE_BITS:
        raise spice.SimulationError(f"compared bits start at launch {first}, before {SETTLE_BITS}")
    count = len(stream)
    balance = edge_balance(edge_words[-COMPARE_WORDS:].reshape(-1), stream)

    t0 = frontend.TX_DELAY + first * UI + middle - UI / 2
    eye = measure.eye(t, vdiff, UI, t0, count, bits=bits, lag=first)
    energy = measure.energy_per_bit(t, supply, bench.vdd, t0, t0 + count * UI, bits=count)
    gap = clock_gap(t, clock_i, clock_q, t0, t0 + count * UI)
    if plot:
        sample = np.mod(blocks["phases"][code] + blocks["offset"] - t0, UI) / UI
        plot_eye(plot, t, vdiff, t0, count, sample,
                 f"benches/lane.py, {bench.corner['name']}, schematic, {count} bits")
    return {"errors": result["errors"], "bits": result["bits"], "eye": eye, "energy": energy,
            "sent": bits,
            "gap": gap, "balance": balance, "first": first, "pipeline": word_time - t0,
            "rank_setup": min(data_setup[-COMPARE_WORDS:].min(), edge_setup[-COMPARE_WORDS:].min())}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="eye plot to write, e.g. doc/eye_tt.png")
    parser.add_argument("--write-params", default=None, metavar="PATH",
                        help="write the model's parameter file from the block runs and stop")
    parser.add_argument("--edge-side", action="store_true",
                        help="sweep the edge side's clock chain too, instead of taking the data "
                             "side's plus half a UI")
    args = parser.parse_args()
    name = args.corner or "tt"
    folder = spice.workdir("lane", None if spice.under_signoff() else name)
    bench = Bench(name, folder)
    start = time.time()
    blocks = blockruns.block_runs(bench, edge=args.edge_side)
    middle = time.time()
    blockruns.print_blocks(bench, blocks)
    blockruns.write_codes(bench, blocks)
    path = pathlib.Path(args.write_params or folder / "model_params.json")
    blockruns.write_params(bench, blocks, path)
    if args.write_params:
        print(f"# {path} written in {middle - start:.0f} s")
        return
    params = model_params.load(path)

    code, run = model_bench.lane_code(bench, path)
    trim, ctle = run["trim"], run["ctle_g"]
    # the block runs took the search's code in Python, before the model existed
    if trim != blocks["trim"] or ctle != logic.ctle_code(trim):
        raise spice.SimulationError(f"the logic set trim {trim} and ctle code {ctle} on the model; "
                                    f"the block runs took trim {blocks['trim']}")
    script_code, miss = choose_code(blocks["phases"] + blocks["offset"], blocks["centre"])
    trained = time.time()
    lane = whole_lane(bench, blocks, trim, ctle, code, args.plot)
    model = model_eye(params, lane["sent"], lane["first"], lane["bits"], blocks["middle"])
    height_error = 100 * abs(model["height"] - lane["eye"]["height"]) / lane["eye"]["height"]
    width_error = 100 * abs(model["width_ui"] - lane["eye"]["width_ui"]) / lane["eye"]["width_ui"]

    print(f"# {bench.corner['name']}, schematic: block runs {middle - start:.0f} s, logic on the "
          f"model {trained - middle:.0f} s, whole lane {time.time() - trained:.0f} s")
    print(f"# the logic locked at word {run['locked_word']} at 0 ppm, mean code "
          f"{run['mean_code']:.2f}, wander {run['wander_pp']} codes; the front end's eye middle "
          f"alone would give code {script_code} ({miss * 1e12:.2f} ps off)")
    print(f"# eye middle {blocks['centre'] * 1e12:.2f} ps from the launch phase, switching point "
          f"{blocks['offset'] * 1e12:.2f} ps; first compared bit launched {lane['first']}, edge "
          f"shift {lane['balance']['shift']} bits")
    print(f"# model's eye of the same {lane['bits']} bits: {model['height'] * 1e3:.1f} mV, "
          f"{model['width_ui']:.3f} UI")
    peaking = blocks["peaking"]
    print(f"prbs_errors = {lane['errors']}")
    print(f"prbs_bits = {lane['bits']}")
    print(f"eye_height_mv = {lane['eye']['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {lane['eye']['width_ui']:.3f}")
    print(f"model_eye_height_mv = {model['height'] * 1e3:.1f}")
    print(f"model_eye_width_ui = {model['width_ui']:.3f}")
    print(f"eye_height_error_pct = {height_error:.2f}")
    print(f"eye_width_error_pct = {width_error:.2f}")
    print(f"energy_pj_per_bit = {lane['energy'] * 1e12:.3f}")
    print(f"rank_setup_ps = {lane['rank_setup'] * 1e12:.1f}")
    print(f"data_edge_gap_ui = {lane['gap'] / UI:.3f}")
    print(f"early_late_balance = {lane['balance']['late']:.3f}")
    print(f"edge_errors = {lane['balance']['errors']}")
    print(f"# the logic's codes on the model: trim {trim} ({blocks['ohms'][trim][0]:.2f} and "
          f"{blocks['ohms'][trim][1]:.2f} ohm, DC run), ctle {ctle}, interpolator {code}")
    print(f"trim_code = {trim}")
    print(f"ctle_code = {ctle}")
    print(f"pi_code = {code}")
    print(f"ctle_peaking_8g_db = {peaking['pair_peaking_db']:.2f}")
    print(f"ctle1_peaking_8g_db = {peaking['stage1_peaking_db']:.2f}")
    print(f"ctle2_peaking_8g_db = {peaking['stage2_peaking_db']:.2f}")
    print(f"frontend_eye_height_mv = {blocks['eye']['height'] * 1e3:.1f}")
    print(f"frontend_eye_width_ui = {blocks['eye']['width_ui']:.3f}")
    print(f"switching_point_ps = {blocks['offset'] * 1e12:.2f}")
    print(f"switching_match = {blocks['matched']:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
