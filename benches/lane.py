"""The receiver lane: block runs on transistors, the model they give, the logic trained on the
model, and the whole transistor deck on the code the logic found. The bench makes every run it
reads (design review R45): its own block runs, then the whole deck; the model bench at the same
corner makes its own. The model's response is fitted on a PRBS15 run and the lane sends PRBS7, so
the model-against-transistor figures here are out of sample (R55); the start-up residue of the
compared bits (bit k against bit k + 127) is printed beside them (R59).

    python3 benches/lane.py [--corner tt] [--plot doc/eye_tt.png] [--write-params PATH]
                            [--edge-side] [--workers 3] [--board PATH] [--workdir DIR]

--board runs the lane through another board's netlist (channel/board.py --second writes one):
its block runs go through it and its parameter file names it.
"""
import argparse
import pathlib
import re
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
from lib.decks import RELEASE, RELTOL, STEP, TMAX, Bench, timed, tran_lines  # noqa: E402,F401
from model import figure as model_figure, params as model_params  # noqa: E402

UI = prbs.UI
SEED = frontend.SEED

# whole lane: bits launched before SETTLE_BITS are not compared. The slice starts from its DC
# operating point with the transmitter held at the first bit, and the front end settles from that
# start for about 36 bits: over 128 bits from launch k, the lane's eye is its settled value from
# k = 36 at tt, ss and ff, and up to 6 mV larger for k = 16 to 32 (the bias is on from the
# operating point, the clocks start and the dividers are released CLOCK_LEAD or more before bit
# SETTLE_BITS arrives, and the flight through the channel is in the stop time's latency).
# PIPELINE covers the DEMUX and rank from a compared bit's eye to the word that holds it at ck2's
# fall: 894 to 917 ps at ff to ss. The compared bits then start 4 to 12 bits after SETTLE_BITS.
SETTLE_BITS = 40
COMPARE_WORDS = 16
PIPELINE = 1.0e-9

# the deck's stop time takes the delay from a bit's launch to its middle at the samplers from the
# front end's fit run (the middle of its eye), plus LATENCY_MARGIN; the lane's own trace then
# gives the delay itself, which must lie within the margin of the fit run's
LATENCY_MARGIN = 2 * UI
# codes 32 apart are a UI apart, at the same phase of the bits: the logic's code is compared with
# the code that centres the data samplers modulo this
CODES_PER_UI = 32
# the edge samplers' instant is fitted on the lane's own trace on a grid of EDGE_GRID over a UI;
# the trace averaged by the sampler's window is taken on a grid of EYE_GRID
EDGE_GRID = 0.25e-12
EYE_GRID = 0.25e-12

# the bench clocks start, and the dividers are released RELEASE after them, late by a whole
# number of WORDs (clk_ref's period, 32 UI: clk_refdiv divides the 8 GHz clock by 16), so that
# every divider restarts in the same phase against the data and each word holds the same bits:
# the last such start that leaves CLOCK_LEAD before the first bit that may be compared (launch
# SETTLE_BITS) reaches the samplers. Before it the slice sits at its operating point, clocks
# stopped and the dividers in reset, while the first bits are in flight through the channel. The
# switching-point run through the channel starts its clocks 2 ns or more before its first reading
# (blockruns.py); the clocks wake in 0.56 to 0.77 ns (clock_start_ns at ff to ss)
WORD = 32 * UI
CLOCK_LEAD = 2.5e-9

# the deck's step control is lib/decks.py's (STEP, TMAX, RELTOL, tran_lines)

# ngspice's counts that the deck's cost is read by, as `rusage all` prints them
COUNTS = {"Transient timepoints": "points", "Accepted timepoints": "accepted",
          "Rejected timepoints": "rejected", "Transient iterations": "iterations"}


def clock_start(peak):
    """When the lane deck's bench clocks start (whole WORDs, none before 0): CLOCK_LEAD or more
    before bit SETTLE_BITS reaches the samplers, peak after launch at its middle."""
    arrival = frontend.TX_DELAY + SETTLE_BITS * UI + peak - UI / 2
    return WORD * max(0, int(np.floor((arrival - CLOCK_LEAD) / WORD)))


def run_lane(bench, code, trim, ctle, peak):
    """The whole slice on transistors behind the bench transmitter and the channel, its
    interpolator, trim and CTLE codes held: PRBS7 bits, the traces read, and ngspice's counts.

    peak: the delay from a bit's launch to its middle at the samplers; with LATENCY_MARGIN it
    sizes the stop time, and it places the clocks' start (clock_start)."""
    count = SETTLE_BITS + 8 * COMPARE_WORDS
    tstop = frontend.TX_DELAY + count * UI + peak + LATENCY_MARGIN + PIPELINE
    bits = prbs.prbs7(int(np.ceil(tstop / UI)) + 1, seed=SEED)
    late = clock_start(peak)
    controls = bench.reset(late + RELEASE) + bench.logic("en", 1) + bench.logic("idle", 0)
    lines = bench.head("whole lane") + bench.drive(bits)
    lines += clocks.quadrature(delay=late) + bench.slice(code, trim, ctle, controls)
    signals = ["v(xslice.dp,xslice.dn)", "v(ck2)"]
    signals += [f"v(d{k})" for k in range(8)] + [f"v(e{k})" for k in range(8)]
    signals += ["v(xslice.ci0,xslice.ci180)", "v(xslice.cq0,xslice.cq180)", "i(vslice)"]
    signals += bench.probes
    waves, counts = run_deck(bench, lines, "lane", tstop, signals)
    return bits, waves, counts


def run_deck(bench, lines, name, tstop, signals):
    """One transient run of lines at the lane's step control: the traces read and ngspice's
    counts of time points and iterations."""
    deck = "\n".join(lines + tran_lines(tstop) + [
        ".control", "run", f"wrdata {name}.txt {' '.join(signals)}", "rusage all", ".endc",
        ".end"]) + "\n"
    spice.run(deck, name, bench.folder, tstop=tstop, data=f"{name}.txt")
    data = spice.read_data(bench.folder / f"{name}.txt", columns=2 * len(signals))
    log = (bench.folder / f"{name}.log").read_text(errors="replace")
    return measure.traces(data, len(signals)), ngspice_counts(log)


def ngspice_counts(log):
    """Time points (all, accepted, rejected) and Newton iterations of the transient, from the
    lines `rusage all` writes; fails when one is missing."""
    counts = {}
    for label, key in COUNTS.items():
        found = re.findall(rf"^\s*{label}\s*=\s*(\d+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise spice.SimulationError(f"ngspice's log holds {len(found)} lines of "
                                        f"'{label}', not one")
        counts[key] = int(found[0])
    return counts


def front_eye(t, vdiff, bits, first):
    """The front end's eye on the lane's own DEMUX input, over a PRBS period of bits from
    first: the delay from a bit's launch to its middle, the eye, the eye's middle from the
    launch of the bit it carries, and that middle modulo a UI from the launch origin."""
    if first + prbs.PERIOD > len(bits):
        raise ValueError(f"{len(bits)} bits, the eye needs {first + prbs.PERIOD}")
    latency = frontend.latency(t, vdiff, bits[:first + prbs.PERIOD], first)
    t0 = frontend.TX_DELAY + first * UI + latency - UI / 2
    eye = measure.eye(t, vdiff, UI, t0, prbs.PERIOD, bits=bits, lag=first)
    middle = latency + UI * (0.5 * (eye["left_ui"] + eye["right_ui"]) - 0.5)
    return {"eye": eye, "latency": latency, "middle": middle,
            "centre": float(blockruns.wrap(frontend.TX_DELAY + middle))}


def code_error(code, centre_code, period=CODES_PER_UI):
    """The logic's code less the centring code, modulo a UI of codes, in [-period/2, period/2)."""
    return int((code - centre_code + period // 2) % period - period // 2)


def edge_instant(t, vdiff, window, edges, data, first, shift, expected):
    """Where the edge samplers sample, against where the model puts them, fitted on the lane's
    own DEMUX input averaged by the sampler's window (R26).

    edges[i] lies between data[i + shift] and data[i + shift + 1], data[i] the bit launched as
    first + i; expected is the model's edge instant after the launch of the bit before the
    boundary. Over offsets from expected on a grid of EDGE_GRID across a UI, the share of the
    transitions at which the averaged input's sign at the instant matches the edge sample; the
    best offsets span the interval between the two crossings around the samplers' instant, or
    run to the grid's end when the samplers lie beyond every crossing (always late or always
    early). Returns that interval's ends (s), whether it is closed, and the share matched."""
    edges = np.asarray(edges, dtype=int)
    data = np.asarray(data, dtype=int)
    index = np.arange(len(edges)) + shift
    keep = (index >= 0) & (index + 1 < len(data))
    index, edges = index[keep], edges[keep]
    moving = data[index] != data[index + 1]
    if moving.sum() < 8:
        raise ValueError("too few transitions under the edge samples")
    index, edges = index[moving], edges[moving]
    launches = frontend.TX_DELAY + (first + index) * UI
    offsets = np.arange(-UI / 2, UI / 2, EDGE_GRID)
    instants = launches[None, :] + expected + offsets[:, None]
    read = window.average(t, vdiff, instants.ravel()).reshape(instants.shape)
    score = np.mean((read > 0) == (edges[None, :] == 1), axis=1)
    best = offsets[score >= score.max() - 1e-9]
    return {"low": float(best.min()), "high": float(best.max()),
            "closed": bool(best.min() > offsets[0] and best.max() < offsets[-1]),
            "matched": float(score.max())}


# the code whose sampling instant, modulo a UI, is nearest the eye's centre
choose_code = blockruns.centring_code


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


def whole_lane(bench, blocks, trim, ctle, code, plot=None):
    """Run the whole lane and take its figures, the front end's eye among them; the fit run's
    latency stands for the lane's until the lane's own trace gives it. Returns the figures and
    the deck's CPU seconds."""
    peak = blocks["response"]["middle"]
    (bits, waves, counts), _, cpu = timed(run_lane, bench, code, trim, ctle, peak)
    figures = lane_figures(bench, bits, waves, peak, blocks, code, plot, blocks["edge_phase"][code])
    return {**figures, "counts": counts}, cpu


def lane_figures(bench, bits, waves, peak, blocks, code, plot=None, edge_phase=0.0):
    """The lane's figures from its traces. peak, the fit run's latency from launch to a bit's
    middle, stands for the lane's in placing the compared bits; the lane's own trace then gives
    it. edge_phase: the model's edge phase at the code, modulo a UI on the launch grid."""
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
    while frontend.TX_DELAY + (first + prbs.PERIOD) * UI + peak < word_time:
        first += prbs.PERIOD
    if first < SETTLE_BITS:
        raise spice.SimulationError(f"compared bits start at launch {first}, before {SETTLE_BITS}")
    count = len(stream)
    balance = edge_balance(edge_words[-COMPARE_WORDS:].reshape(-1), stream)

    window = blocks["response"]["window"]
    try:
        front = front_eye(t, vdiff, bits, first)
        # the same input as the samplers read it, averaged by their window: its middle is where
        # a sampler's instant (its window's 50 % point) is centred between the crossings
        grid = np.arange(t[0] - window.times[0], t[-1] - window.times[-1], EYE_GRID)
        sampled = front_eye(grid, window.average(t, vdiff, grid), bits, first)
    except ValueError as exc:
        raise spice.SimulationError(f"the front end's eye on the lane: {exc}") from None
    if abs(front["latency"] - peak) > LATENCY_MARGIN:
        raise spice.SimulationError(
            f"the lane's latency {front['latency'] * 1e12:.1f} ps is more than "
            f"{LATENCY_MARGIN * 1e12:.1f} ps from the fit run's {peak * 1e12:.1f} ps, "
            f"which sized the run")
    middle = front["middle"]
    t0 = frontend.TX_DELAY + first * UI + middle - UI / 2
    eye = measure.eye(t, vdiff, UI, t0, count, bits=bits, lag=first)
    energy = measure.energy_per_bit(t, supply, bench.vdd, t0, t0 + count * UI, bits=count)
    gap = clock_gap(t, clock_i, clock_q, t0, t0 + count * UI)
    # the model's edge instant: its edge phase, after the middle of the bit before the boundary
    expected = front["latency"] + np.mod(edge_phase - front["latency"], UI)
    try:
        edge_at = edge_instant(t, vdiff, window,
                               edge_words[-COMPARE_WORDS:].reshape(-1), bits[first:first + count],
                               first, balance["shift"], expected)
    except ValueError as exc:
        raise spice.SimulationError(f"the edge samplers' instant on the lane: {exc}") from None
    # the start-up residue (R59): each compared bit against the same bit a PRBS7 period later,
    # where the deck holds it (the first few: the deck ends about 5 bits past the compared bits'
    # first partner); and, as a bound on it, every bit from SETTLE_BITS on, since the start's
    # residue falls as the bits go on
    residue = blockruns.period_residue(t, vdiff, bits, first, count, middle)
    settle = blockruns.period_residue(t, vdiff, bits, SETTLE_BITS, first + count - SETTLE_BITS,
                                      middle)
    if plot:
        sample = np.mod(blocks["phases"][code] + blocks["offset_raw"] - t0, UI) / UI
        title = f"benches/lane.py, {bench.corner['name']}, schematic, {count} bits"
        if pathlib.Path(bench.board) != frontend.BOARD:
            title += f"\nboard {blockruns.board_name(bench.board)}"
        plot_eye(plot, t, vdiff, t0, count, sample, title)
    return {"errors": result["errors"], "bits": result["bits"], "eye": eye, "energy": energy,
            "sent": bits, "launched": len(bits), "front": front, "sampled": sampled,
            "gap": gap, "balance": balance, "first": first, "pipeline": word_time - t0,
            "edge_at": edge_at, "edge_expected": expected, "residue": residue,
            "residue_settle": settle,
            "rank_setup": min(data_setup[-COMPARE_WORDS:].min(), edge_setup[-COMPARE_WORDS:].min())}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="eye plot to write, e.g. doc/eye_tt.png")
    parser.add_argument("--write-params", default=None, metavar="PATH",
                        help="write the model's parameter file from the block runs and stop")
    parser.add_argument("--workers", type=int, default=blockruns.BLOCK_WORKERS,
                        help="block runs at once (default %(default)s)")
    parser.add_argument("--board", default=None, metavar="PATH",
                        help="the channel's netlist, as channel/board.py writes it (default "
                             "channel/board.sp)")
    parser.add_argument("--workdir", default=None, metavar="DIR",
                        help="the run's folder (default build/run/lane/CORNER)")
    parser.add_argument("--edge-side", action="store_true",
                        help="sweep the edge side's clock chain too, instead of taking the data "
                             "side's plus half a UI")
    args = parser.parse_args()
    name = args.corner or "tt"
    if args.workdir:
        folder = pathlib.Path(args.workdir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = spice.workdir("lane", None if spice.under_signoff() else name)
    bench = Bench(name, folder, board=args.board)
    start = time.time()
    blocks = blockruns.block_runs(bench, workers=args.workers, edge=args.edge_side)
    middle = time.time()
    print(f"# board {blockruns.board_name(bench.board)}")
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
    peaking = frontend.ctle_peaking(bench.folder, bench.name, trim, ctle)
    trained = time.time()
    lane, deck_cpu = whole_lane(bench, blocks, trim, ctle, code, args.plot)
    front, sampled = lane["front"], lane["sampled"]
    # the data samplers' instants: on the input itself for its eye middle, on the input averaged
    # by the window for the averaged eye's
    script_code, miss = choose_code(blocks["phases"] + blocks["offset_raw"], front["centre"])
    centre_code, _ = choose_code(blocks["phases"] + blocks["offset"], sampled["centre"])
    model = model_bench.model_eye(params, lane["sent"], lane["first"], lane["bits"],
                                  front["middle"])
    height_error = model_bench.error_pct(model["height"], lane["eye"]["height"])
    width_error = model_bench.error_pct(model["width_ui"], lane["eye"]["width_ui"])

    print(f"# {bench.corner['name']}, schematic: block runs {middle - start:.0f} s, logic on the "
          f"model {trained - middle:.0f} s, whole lane {time.time() - trained:.0f} s")
    print(f"# the logic locked at word {run['locked_word']} at 0 ppm, mean code "
          f"{run['mean_code']:.2f}, wander {run['wander_pp']} codes; the front end's eye middle "
          f"alone would give code {script_code} ({miss * 1e12:.2f} ps off)")
    print(f"# eye middle {front['centre'] * 1e12:.2f} ps from the launch phase, data switching "
          f"point {blocks['offset_raw'] * 1e12:.2f} ps on the input itself; first compared bit "
          f"launched {lane['first']}, edge "
          f"shift {lane['balance']['shift']} bits; {lane['pipeline'] * 1e12:.1f} ps from its eye's "
          f"start to its word")
    print(f"# the lane's latency {front['latency'] * 1e12:.1f} ps, eye middle "
          f"{front['middle'] * 1e12:.1f} ps after launch; the fit run's "
          f"{blocks['response']['middle'] * 1e12:.1f} ps sized the run")
    print(f"# model's eye of the same {lane['bits']} bits: {model['height'] * 1e3:.1f} mV, "
          f"{model['width_ui']:.3f} UI")
    print(f"prbs_errors = {lane['errors']}")
    print(f"prbs_bits = {lane['bits']}")
    print(f"eye_height_mv = {lane['eye']['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {lane['eye']['width_ui']:.3f}")
    print(f"model_eye_height_mv = {model['height'] * 1e3:.1f}")
    print(f"model_eye_width_ui = {model['width_ui']:.3f}")
    print(f"eye_height_error_pct = {height_error:.2f}")
    print(f"eye_width_error_pct = {width_error:.2f}")
    residue = lane["residue"]
    last = lane["first"] + residue["pairs"] - 1
    print(f"# the model's response was fitted on PRBS15 bits {blockruns.FIT_FIRST} to "
          f"{blockruns.CHECK_FIRST - 1} of the fit run (seed {blockruns.FIT_SEED:#x}): none of "
          f"the lane's PRBS7 bits, so the errors above are out of sample")
    if residue["pairs"]:
        print(f"# start-up residue of the compared bits, bit k less bit k + 127 on the lane's own "
              f"DEMUX input (k = {lane['first']} to {last}, the compared bits whose partner the "
              f"deck holds): {blockruns.residue_text(residue)}; beside the eye of "
              f"{lane['eye']['height'] * 1e3:.1f} mV and {lane['eye']['width_ui'] * UI * 1e12:.2f} "
              f"ps, the model's errors of {abs(model['height'] - lane['eye']['height']) * 1e3:.1f} "
              f"mV and {abs(model['width_ui'] - lane['eye']['width_ui']) * UI * 1e12:.2f} ps, and "
              f"a code of {UI / CODES_PER_UI * 1e12:.2f} ps")
        print(f"lane_residue_mv = {blockruns.residue_worst(residue) * 1e3:.2f}")
        print(f"lane_residue_crossing_ps = {residue['crossing_worst'] * 1e12:.2f}")
        print(f"lane_residue_bits = {residue['pairs']}")
    else:
        print("# start-up residue: no compared bit has a partner a PRBS7 period later in the deck")
    settle = lane["residue_settle"]
    if settle["pairs"]:
        print(f"# the same from bit {SETTLE_BITS}, the first that may be compared, a bound on the "
              f"compared bits' as the start's residue falls: {blockruns.residue_text(settle)}")
        print(f"lane_residue_settle_mv = {blockruns.residue_worst(settle) * 1e3:.2f}")
        print(f"lane_residue_settle_crossing_ps = {settle['crossing_worst'] * 1e12:.2f}")
    model_bench.print_unseen(model_bench.unseen_check(params, blocks["fit_run"]),
                             bench.corner["name"])
    print(f"energy_pj_per_bit = {lane['energy'] * 1e12:.3f}")
    print(f"rank_setup_ps = {lane['rank_setup'] * 1e12:.1f}")
    print(f"data_edge_gap_ui = {lane['gap'] / UI:.3f}")
    print(f"early_late_balance = {lane['balance']['late']:.3f}")
    print(f"edge_errors = {lane['balance']['errors']}")
    error = code_error(code, script_code)
    edge = lane["edge_at"]
    edge_error = (edge["low"] + edge["high"]) / 2
    print(f"# the logic's code {code} against code {script_code}, which centres the data samplers "
          f"between the crossings of the lane's own DEMUX input (its eye middle, "
          f"{front['centre'] * 1e12:.2f} ps from the launch phase, {miss * 1e12:.2f} ps from the "
          f"code's instant), compared modulo {CODES_PER_UI} codes (a UI): {error:+d} codes; the "
          f"same input averaged by the sampler's measured window gives code {centre_code} "
          f"({code_error(code, centre_code):+d})")
    print(f"lock_code_error = {abs(error)}")
    print(f"lock_code_error_windowed = {abs(code_error(code, centre_code))}")
    print(f"# the edge samplers on the lane's own input averaged by the window, through the "
          f"channel at code {code}: they sample {edge['low'] * 1e12:+.2f} to "
          f"{edge['high'] * 1e12:+.2f} ps from the model's edge instant "
          f"{lane['edge_expected'] * 1e12:.2f} ps after a launch (matched {edge['matched']:.3f} "
          f"of the transitions"
          + ("" if edge["closed"] else "; beyond every crossing, so the interval runs to the "
             "search's end and its middle is a bound") +
          f"); the edge side's switching point through the channel at code "
          f"{blocks['crossing_code']} is {blocks['edge_offset'] * 1e12:.2f} ps")
    print(f"edge_switching_point_ps = {(blocks['edge_offset'] + edge_error) * 1e12:.2f}")
    print(f"edge_switching_error_ps = {edge_error * 1e12:.2f}")
    print(f"# the logic's codes on the model: trim {trim} ({blocks['ohms'][trim][0]:.2f} and "
          f"{blocks['ohms'][trim][1]:.2f} ohm, DC run), ctle {ctle}, interpolator {code}")
    print(f"trim_code = {trim}")
    print(f"ctle_code = {ctle}")
    print(f"pi_code = {code}")
    print(f"ctle_peaking_8g_db = {peaking['pair_peaking_db']:.2f}")
    print(f"ctle1_peaking_8g_db = {peaking['stage1_peaking_db']:.2f}")
    print(f"ctle2_peaking_8g_db = {peaking['stage2_peaking_db']:.2f}")
    print(f"frontend_eye_height_mv = {front['eye']['height'] * 1e3:.1f}")
    print(f"frontend_eye_width_ui = {front['eye']['width_ui']:.3f}")
    points = blocks["points"]
    print(f"switching_point_ps = {blocks['offset'] * 1e12:.2f}")
    print(f"switching_match = {points['data']['model'][1]:.3f}")
    print(f"edge_switching_offset_ps = {blocks['edge_offset'] * 1e12:.2f}")
    print(f"edge_switching_match = {points['edge']['model'][1]:.3f}")
    print(f"switching_sides_ps = {(blocks['edge_offset'] - blocks['offset']) * 1e12:.2f}")
    print(f"crossing_code = {blocks['crossing_code']}")
    counts = lane["counts"]
    print(f"# the deck: {lane['launched']} bits launched, {counts['points']} time points "
          f"({counts['accepted']} accepted, {counts['rejected']} rejected), "
          f"{counts['iterations']} iterations, {deck_cpu:.0f} cpu s, the bench clocks from "
          f"{clock_start(blocks['response']['middle']) * 1e9:.1f} ns")
    print(f"deck_bits_launched = {lane['launched']}")
    print(f"deck_time_points = {counts['points']}")
    print(f"deck_iterations = {counts['iterations']}")
    print(f"deck_cpu_s = {deck_cpu:.0f}")
    print(f"deck_cpu_s_per_bit = {deck_cpu / lane['launched']:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
