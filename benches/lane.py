"""The receiver lane on transistors: block runs, the codes they give, and the whole PRBS deck.

    python3 benches/lane.py [--corner tt] [--plot doc/eye_tt.png]
"""
import argparse
import concurrent.futures
import io
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import clocks  # noqa: E402
import demux  # noqa: E402
import frontend  # noqa: E402
import measure  # noqa: E402
import pi  # noqa: E402
import prbs  # noqa: E402
import spice  # noqa: E402

UI = prbs.UI
CODES = pi.CODES
SEED = frontend.SEED
LEVELS = ["circuits/clk_div2.sp", "circuits/demux4.sp", "circuits/rx_slice.sp", "channel/board.sp"]
STEP = "1p"

# logic inputs come from flops: 100 ohm, 20 ps edges; every output drives a flop input
LOGIC_OHMS = 100
LOGIC_EDGE = 20e-12
OUTPUT_LOAD = "1f"
RELEASE = 0.3e-9

# front-end eye: bits from EYE_FIRST on, after the channel's flight and its memory
EYE_FIRST = 64
FLIGHT = 3.0e-9

# whole lane: bits launched before SETTLE_BITS are not compared (40 are in flight through the
# channel, 8 fill its memory); PIPELINE covers the DEMUX and rank from a bit's sampling to its
# word
SETTLE_BITS = 48
COMPARE_WORDS = 20
PIPELINE = 1.5e-9

# clock chain: codes step once both the divider and the rank have left reset; each code's
# phase is read over the last 4 GHz period of its dwell
CODE_START = 1.0e-9
CODE_DWELL = 5 * UI
# the 64 codes in 4 runs of 16, each from its own reset: about 4 ns more of simulated time
# than one run, and three ngspice runs at a time keep a lane's block runs to about 4 to 5 minutes
CODE_RUNS = 4
BLOCK_WORKERS = 3

# switching point: the transmitter's UI is longer by VERNIER
VERNIER = 0.5e-12
VERNIER_BITS = 176
VERNIER_START = 1.5e-9
VERNIER_CODE = 0


def wrap(values, period=UI):
    """Into [-period/2, period/2)."""
    values = np.asarray(values, dtype=float)
    return values - period * np.floor(values / period + 0.5)


def circular_mean(values, period=UI):
    """Mean of times modulo period, in [-period/2, period/2)."""
    angle = 2 * np.pi * np.asarray(values, dtype=float) / period
    if angle.size == 0:
        raise ValueError("no values")
    return float(wrap(np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi), period))


class Bench:
    def __init__(self, corner_name, folder):
        self.folder = pathlib.Path(folder)
        self.name = None if spice.under_signoff() else corner_name
        self.corner = spice.corner(self.name)
        self.vdd = self.corner["vdd"]
        self.header = spice.header(self.folder, name=self.name)
        self.netlist = spice.netlist(self.folder)
        self.pattern = prbs.prbs7(prbs.PERIOD, seed=SEED)

    def head(self, title, channel=True):
        lines = [f"* {title}, {self.corner['name']}", f".include {self.header}",
                 f".include {self.netlist}"]
        levels = LEVELS if channel else LEVELS[:-1]
        return lines + [f'.include "{ROOT / level}"' for level in levels]

    def logic(self, node, value):
        return [f"v{node} {node}_s 0 {self.vdd if value else 0.0}",
                f"r{node} {node}_s {node} {LOGIC_OHMS}"]

    def reset(self, release):
        return [f"vdiv_rst div_rst_s 0 pwl(0 {self.vdd} {release:.6g} {self.vdd} "
                f"{release + LOGIC_EDGE:.6g} 0)", f"rdiv_rst div_rst_s div_rst {LOGIC_OHMS}"]

    def codes(self, code):
        lines = []
        for node, value in pi.code_levels(code, self.folder).items():
            lines += self.logic(node, value)
        return lines

    def slice(self, code, trim):
        """The whole slice on its own supply vslice, its logic inputs and its output loads."""
        lines = ["vslice vdd 0 {vdd}"] + self.codes(code) + self.reset(RELEASE)
        for bit in range(4):
            lines += self.logic(f"t{bit}", (trim >> bit) & 1)
        lines += self.logic("en", 1) + self.logic("idle", 0)
        outputs = [f"d{k}" for k in range(8)] + [f"e{k}" for k in range(8)] + ["ck2", "clk_ref"]
        pins = ["rxp rxn cip cin cqp cqn t0 t1 t2 t3", " ".join(f"pi_t{k}" for k in range(16)),
                "pi_si pi_sq en idle div_rst", " ".join(outputs), "vdd 0 rx_slice"]
        lines.append("xslice " + " ".join(pins))
        lines += [f"cl_{node} {node} 0 {OUTPUT_LOAD}" for node in outputs]
        lines += [f"cw_{node} {node} 0 {{cwire}}"
                  for node in ["rxp", "rxn", "cip", "cin", "cqp", "cqn"] + outputs]
        return lines

    def data_side(self):
        """The data side of rx_slice for the block runs: the i interpolator and clk_buf, then
        the DEMUX lane (divider, clk_buf4, demux4, rank2) as benches/demux.py wires it.

        The edge side and the q interpolator are left out; vbn, dp and dn come from the deck.
        """
        units = " ".join(f"pi_t{k}" for k in range(16))
        outputs = [f"d{k}" for k in range(8)]
        lines = [f"xpii cip cin cqp cqn {units} pi_si pi_sq vbn pip pin vdd 0 clk_pi",
                 "xbufi pip pin idle bip bin vdd 0 clk_buf"]
        lines += demux.lane_lines("d", "dp", "dn", "bip", "bin", "div_rst", "rsti", "ck2", "ck2",
                                  outputs)
        nets = ["cip", "cin", "cqp", "cqn", "pip", "pin", "bip", "bin", "rsti", "ck2"] + outputs
        lines += [f"cw_{net} {net} 0 {{cwire}}" for net in nets]
        lines += [f"cl_{net} {net} 0 {OUTPUT_LOAD}" for net in outputs]
        return lines + self.logic("idle", 0)

    def run(self, lines, name, tstop, signals):
        deck = "\n".join(lines + [
            ".options klu", f".tran {STEP} {tstop:.6g}",
            ".control", "run", f"wrdata {name}.txt {' '.join(signals)}", ".endc", ".end"]) + "\n"
        spice.run(deck, name, self.folder, tstop=tstop, data=f"{name}.txt")
        data = spice.read_data(self.folder / f"{name}.txt", columns=2 * len(signals))
        return measure.traces(data, len(signals))

    # block runs

    def trim(self):
        """Ohms per side at every termination code (a DC run), and the code nearest 50 ohm."""
        ohms = frontend.term_ohms(self.folder, self.name)
        return ohms, frontend.nearest_50(ohms)

    def frontend(self, ohms, trim):
        """CTLE peaking and the front end's PRBS eye at the post-amp output."""
        peaking = frontend.ctle_peaking(self.folder, self.name, trim)

        count = EYE_FIRST + prbs.PERIOD + 4
        bits = prbs.prbs7(count, seed=SEED)
        lines = self.head("front end prbs") + frontend.transmitter(bits)
        lines += frontend.frontend_deck_lines(self.vdd, trim)
        tstop = frontend.TX_DELAY + count * UI + FLIGHT
        t, vdiff = self.run(lines, "frontend", tstop, ["v(dp,dn)"])
        latency = frontend.latency(t, vdiff, bits, EYE_FIRST)
        t0 = frontend.TX_DELAY + EYE_FIRST * UI + latency - UI / 2
        eye = measure.eye(t, vdiff, UI, t0, prbs.PERIOD, bits=bits, lag=EYE_FIRST)
        # the eye's horizontal middle, from the launch of the bit it carries
        middle = latency + UI * (0.5 * (eye["left_ui"] + eye["right_ui"]) - 0.5)
        return {"ohms": ohms, "trim": trim, "peaking": peaking, "eye": eye, "latency": latency,
                "middle": middle, "centre": float(wrap(frontend.TX_DELAY + middle))}

    def clock_sweep(self, codes):
        """Phase, modulo a UI, of the data latch clocks' crossings at each of codes, stepped in
        turn after the divider and rank leave reset."""
        codes = list(codes)
        name = f"clocks_{codes[0]}"
        lines = self.head(f"clock chain, codes {codes[0]} to {codes[-1]}", channel=False)
        lines += ["vslice vdd 0 {vdd}"] + self.logic("en", 1) + self.reset(RELEASE)
        lines += pi.code_sources(self.folder, self.vdd, codes, CODE_START, CODE_DWELL)
        lines += clocks.quadrature() + ["xbias en vbn vdd 0 rx_bias", "cw_vbn vbn 0 {cwire}"]
        # the DEMUX input at the post-amp's output common mode, 20 mV apart, through its loads
        lines += ["vdp dp_s 0 0.51", "rdp dp_s dp 233", "vdn dn_s 0 0.49", "rdn dn_s dn 233"]
        lines += self.data_side()
        tstop = CODE_START + len(codes) * CODE_DWELL
        signals = ["v(k0_d,k180_d)", "v(k90_d,k270_d)"]
        t, *waves = self.run(lines, name, tstop, signals)
        crossings = np.sort(np.concatenate([measure.crossings(t, w) for w in waves]))
        phases = np.zeros(len(codes))
        for k, code in enumerate(codes):
            stop = CODE_START + (k + 1) * CODE_DWELL
            edges = crossings[crossings < stop][-4:]
            if len(edges) < 4 or edges[0] < stop - CODE_DWELL + UI / 2:
                raise spice.SimulationError(f"code {code}: the latch clocks miss a crossing")
            phases[k] = circular_mean(edges)
        return phases

    def switching(self, code, trim):
        """Decision instant of the data samplers less their clocks' crossing (R6).

        A data-step sweep: the transmitter sends bits that change at 7 boundaries in 8 straight
        into the pads, with a UI longer by VERNIER, so every sampler's instant slides through
        the bits by 4 VERNIER a sample; fit_switching finds where the four DEMUX outputs' bits
        say the post-amp's own waveform was read. Returns the offset and the share matched.
        """
        ui = UI + VERNIER
        bits = dense_bits(VERNIER_BITS)
        lines = self.head("sampler switching point", channel=False)
        lines += frontend.transmitter(bits, ui=ui, channel=False)
        lines += frontend.frontend_deck_lines(self.vdd, trim, load=False)
        lines += self.codes(code) + self.reset(RELEASE) + clocks.quadrature() + self.data_side()
        tstop = frontend.TX_DELAY + VERNIER_BITS * ui
        signals = ["v(dp,dn)", "v(k0_d,k180_d)", "v(k90_d,k270_d)"]
        signals += [f"v(q{k}_d)" for k in range(4)]
        t, vdiff, first, second, *outputs = self.run(lines, "switching", tstop, signals)
        edges = np.sort(np.concatenate([measure.crossings(t, first), measure.crossings(t, second)]))
        return fit_switching(t, vdiff, edges, outputs, self.vdd / 2)

    # whole lane

    def lane(self, code, trim, latency):
        count = SETTLE_BITS + 8 * COMPARE_WORDS
        tstop = frontend.TX_DELAY + count * UI + latency + PIPELINE
        bits = prbs.prbs7(int(np.ceil(tstop / UI)) + 1, seed=SEED)
        lines = self.head("whole lane") + frontend.transmitter(bits)
        lines += clocks.quadrature() + self.slice(code, trim)
        signals = ["v(xslice.dp,xslice.dn)", "v(ck2)"]
        signals += [f"v(d{k})" for k in range(8)] + [f"v(e{k})" for k in range(8)]
        signals += ["v(xslice.ci0,xslice.ci180)", "v(xslice.cq0,xslice.cq180)", "i(vslice)"]
        return bits, self.run(lines, "lane", tstop, signals)


def dense_bits(count, seed=SEED):
    """Bits that change at every boundary but where three PRBS7 bits in a row are ones."""
    source = prbs.prbs7(count + 2, seed=seed)
    hold = source[:-2] & source[1:-1] & source[2:]
    return np.cumsum(1 - hold) % 2


def fit_switching(t, vdiff, edges, outputs, half):
    """Offset from a latch clock crossing to the decision, common to the outputs, and the share
    of readings it matches.

    Each output is read once a 4 GHz cycle at the phase farthest from its transitions, and
    matched to vdiff read at the crossing some whole number of UIs before plus the offset;
    the offsets that match best over all outputs span the decision instant, and their middle
    is returned.
    """
    cycle = 4 * UI
    offsets = np.arange(-UI / 2, UI / 2, 0.25e-12)
    total = np.zeros(len(offsets))
    readings = 0
    for output in outputs:
        cross = measure.crossings(t, output, half)
        cross = cross[cross > VERNIER_START]
        # each sampler sees the dense bits nearly alike a sample apart, so its output flips
        # mainly where the sweep crosses a transition: a handful of times
        if len(cross) < 2:
            raise spice.SimulationError("a DEMUX output does not switch in the sweep")
        phase = np.sort(np.mod(cross, cycle))
        gaps = np.diff(np.concatenate([phase, [phase[0] + cycle]]))
        middle = np.mod(phase[np.argmax(gaps)] + gaps.max() / 2, cycle)
        times = np.arange(np.ceil(VERNIER_START / cycle) + 1, np.floor(t[-1] / cycle)) * cycle
        times = times + middle
        times = times[(times < t[-1]) & (times > edges[0] + 24 * UI)]
        values = measure.sample_bits(t, output, times, half)
        best = None
        for back in range(1, 24):
            index = np.searchsorted(edges, times) - back
            if index.min() < 0:
                break
            read = edges[index][None, :] + offsets[:, None]
            score = np.mean((np.interp(read, t, vdiff) > 0) == values[None, :], axis=1)
            if best is None or score.max() > best.max():
                best = score
        if best is None:
            raise spice.SimulationError("the sweep holds too few latch clock crossings")
        total += best * len(values)
        readings += len(values)
    score = total / readings
    top = offsets[score >= score.max() - 1e-9]
    return float(top.mean()), float(score.max())


def choose_code(sample_phases, centre):
    """Code whose sampling instant, modulo a UI, is nearest the eye's centre.

    Codes 32 apart land a UI apart, at the same phase of the bits; the lower code wins a tie.
    """
    error = np.abs(wrap(np.asarray(sample_phases, dtype=float) - centre))
    return int(np.argmin(error)), float(error.min())


def words(t, ck2, outputs, half):
    """Rank outputs read once a ck2 cycle, at the phase farthest from their transitions.

    Returns the reading times and a (words, outputs) array of bits.
    """
    rises = measure.crossings(t, ck2, half, "rise")
    if len(rises) < 4:
        raise spice.SimulationError("ck2 does not run")
    cycle = float(np.median(np.diff(rises)))
    phase = np.concatenate([np.mod(measure.crossings(t, v, half) - rises[0], cycle)
                            for v in outputs])
    if len(phase) == 0:
        raise spice.SimulationError("the rank outputs never switch")
    phase = np.sort(phase)
    gaps = np.diff(np.concatenate([phase, [phase[0] + cycle]]))
    middle = np.mod(phase[np.argmax(gaps)] + gaps.max() / 2, cycle)
    times = rises + middle
    times = times[times < t[-1]]
    return times, np.array([measure.sample_bits(t, v, times, half) for v in outputs]).T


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
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    # a 32-colour palette keeps the committed plot small
    from PIL import Image
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(path, optimize=True)


def block_runs(bench, workers=BLOCK_WORKERS):
    """Front end, the clock chain at every code in CODE_RUNS runs, and the switching point,
    `workers` ngspice runs at a time."""
    groups = np.array_split(np.arange(CODES), CODE_RUNS)
    ohms, trim = bench.trim()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        # the longest run first
        switch = pool.submit(bench.switching, VERNIER_CODE, trim)
        front = pool.submit(bench.frontend, ohms, trim)
        sweeps = [pool.submit(bench.clock_sweep, group) for group in groups]
        front = front.result()
        phases = np.concatenate([sweep.result() for sweep in sweeps])
        offset, matched = switch.result()
    return {**front, "phases": phases, "offset": offset, "matched": matched}


def choose(bench, blocks):
    """Trim nearest 50 ohm from the DC run; PI code whose data sampling instant, the latch
    clocks' mean crossing plus the switching point, lies nearest the middle of the front
    end's eye, modulo a UI."""
    code, miss = choose_code(blocks["phases"] + blocks["offset"], blocks["centre"])
    with open(bench.folder / "lane_codes.csv", "w") as f:
        f.write(f"# {bench.corner['name']}, schematic: data latch clocks' mean crossing modulo a "
                f"UI from the launch origin; switching point {blocks['offset'] * 1e12:.3f} ps\n")
        f.write("code,clock_phase_ps,sample_phase_ps\n")
        for k, phase in enumerate(blocks["phases"]):
            f.write(f"{k},{phase * 1e12:.3f},{wrap(phase + blocks['offset']) * 1e12:.3f}\n")
    return blocks["trim"], code, miss


def whole_lane(bench, blocks, trim, code, plot=None):
    """Run the whole lane and take its figures."""
    middle = blocks["middle"]
    bits, waves = bench.lane(code, trim, middle)
    t, vdiff, ck2, *rest = waves
    data, edge, clock_i, clock_q, supply = rest[:8], rest[8:16], rest[16], rest[17], rest[18]
    half = bench.vdd / 2
    times, received = words(t, ck2, data, half)
    _, edge_words = words(t, ck2, edge, half)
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
    window = (t >= t0) & (t <= t0 + count * UI)
    energy = -bench.vdd * np.trapezoid(supply[window], t[window]) / count
    gap = clock_gap(t, clock_i, clock_q, t0, t0 + count * UI)
    if plot:
        sample = np.mod(blocks["phases"][code] + blocks["offset"] - t0, UI) / UI
        plot_eye(plot, t, vdiff, t0, count, sample,
                 f"benches/lane.py, {bench.corner['name']}, schematic, {count} bits")
    return {"errors": result["errors"], "bits": result["bits"], "eye": eye, "energy": energy,
            "gap": gap, "balance": balance, "first": first, "pipeline": word_time - t0}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="eye plot to write, e.g. doc/eye_tt.png")
    args = parser.parse_args()
    name = args.corner or "tt"
    folder = spice.workdir("lane", None if spice.under_signoff() else name)
    bench = Bench(name, folder)
    start = time.time()
    blocks = block_runs(bench)
    middle = time.time()
    trim, code, miss = choose(bench, blocks)
    lane = whole_lane(bench, blocks, trim, code, args.plot)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    print(f"# {bench.corner['name']}, schematic: block runs {middle - start:.0f} s, whole lane "
          f"{time.time() - middle:.0f} s, ngspice {cpu:.0f} cpu s")
    print(f"# eye middle {blocks['centre'] * 1e12:.2f} ps from the launch phase, switching point "
          f"{blocks['offset'] * 1e12:.2f} ps, code {code} off by {miss * 1e12:.2f} ps; first "
          f"compared bit launched {lane['first']}, edge shift {lane['balance']['shift']} bits")
    peaking = blocks["peaking"]
    print(f"prbs_errors = {lane['errors']}")
    print(f"prbs_bits = {lane['bits']}")
    print(f"eye_height_mv = {lane['eye']['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {lane['eye']['width_ui']:.3f}")
    print(f"energy_pj_per_bit = {lane['energy'] * 1e12:.3f}")
    print(f"data_edge_gap_ui = {lane['gap'] / UI:.3f}")
    print(f"early_late_balance = {lane['balance']['late']:.3f}")
    print(f"edge_errors = {lane['balance']['errors']}")
    print(f"trim_code = {trim}")
    print(f"pi_code = {code}")
    print(f"ctle_peaking_8g_db = {peaking['pair_peaking_db']:.2f}")
    print(f"ctle1_peaking_8g_db = {peaking['stage1_peaking_db']:.2f}")
    print(f"ctle2_peaking_8g_db = {peaking['stage2_peaking_db']:.2f}")
    print(f"frontend_eye_height_mv = {blocks['eye']['height'] * 1e3:.1f}")
    print(f"frontend_eye_width_ui = {blocks['eye']['width_ui']:.3f}")
    print(f"switching_point_ps = {blocks['offset'] * 1e12:.2f}")
    print(f"switching_match = {blocks['matched']:.3f}")
    print(f"lane_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
