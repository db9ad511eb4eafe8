"""The receiver lane: block runs on transistors, the model they give, the logic trained on the
model, and the whole transistor deck on the code the logic found.

    python3 benches/lane.py [--corner tt] [--plot doc/eye_tt.png] [--write-params PATH]
                            [--stop model] [--bathtub doc/bathtub_ss.png] [--edge-side]
"""
import argparse
import collections
import concurrent.futures
import json
import multiprocessing
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import clocks  # noqa: E402
import demux  # noqa: E402
import frontend  # noqa: E402
import idle  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
import pi  # noqa: E402
import prbs  # noqa: E402
import spice  # noqa: E402
import termcal  # noqa: E402
from model import figure as model_figure, params as model_params, stateye  # noqa: E402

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

# front-end eye: bits from EYE_FIRST on, after the channel's flight and its memory; the pulse's
# superposition of the same bits is taken on a grid of EYE_STEP
EYE_FIRST = 64
FLIGHT = 3.0e-9
EYE_STEP = 0.5e-12

# pulse response: the lone bit is launched after PULSE_LEAD bits and the run goes on for
# PULSE_BITS, past the channel's flight (2.5 ns at tt) and the tail's fall below 0.1 %
PULSE_LEAD = 2
PULSE_BITS = 80
PULSE_STEP = 1e-12

# whole lane: bits launched before SETTLE_BITS are not compared (40 are in flight through the
# channel, 8 fill its memory); PIPELINE covers the DEMUX and rank from a bit's sampling to its
# word
SETTLE_BITS = 48
COMPARE_WORDS = 16
PIPELINE = 1.5e-9

# clock chain: codes step once both dividers and the rank have left reset; each sampler's
# instant at a code is its last crossing before the next code's step plus CODE_LAG, which is
# shorter than the chain's delay from a code step to the latch clocks (over 1 UI at tt). The
# crossings settle within 0.5 ps 3.0 UI after a step at tt and 3.8 UI at ss, and within
# 0.07 ps 3.5 UI after it at tt: a dwell of 8 UI reads every sampler settled and shows the
# settling, where 5 UI missed by up to 0.3 ps and 7 UI could not show it at ss. Time steps of
# 2 ps move the phases by 0.10 to 0.23 ps from those of 1 ps, the skews by under 0.003 ps, for
# two thirds of the CPU (codes 14 to 21 at tt)
CODE_START = 1.0e-9
CODE_DWELL = 8 * UI
CODE_LAG = UI / 2
CODE_STEP = "2p"
# the 64 codes in 4 runs of 16, each from its own reset: about 4 ns more of simulated time
# than one run
CODE_RUNS = 4
BLOCK_WORKERS = 3

# each sampler's fixed offset: a normal draw of the offset sigma with this seed
OFFSET_SEED = 1

# the model averages the input over a box whose 10 to 90 % width is 0.8 of the box's: the box
# is the sampler's measured 10 to 90 % window over this
BOX_10_90 = 0.8

# model: the RTL on the model trains from reset for LANE_WORDS at 0 ppm to give the lane its
# code, and for MARGIN_WORDS at each of PPMS for the timing margin; the wander is read from
# logic.SETTLE words after lock on. Random jitter is RJ_UI rms; the margin's BER is 1e-12
LANE_WORDS = 600
MARGIN_WORDS = 2000
PPMS = (200.0, -200.0)
RJ_UI = 0.01
TRAIN_SEED = 1

# switching point: the transmitter's UI is longer by VERNIER; 120 bits give the switching point
# and match of 176 at tt (-3.25 ps, all readings matched), 88 do not (-3.00 ps, 92 %)
VERNIER = 0.5e-12
VERNIER_BITS = 120
VERNIER_START = 1.5e-9
VERNIER_CODE = 0


# the comparator as the model carries it: its nominal offset is its mismatch alone, and the term
# bench runs the calibration with +-5 mV of it
CMP_OFFSET = 0.0
Replica = collections.namedtuple("Replica", "replica_margin cmp_offset")

wrap = blocks.wrap
circular_mean = blocks.circular_mean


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

    def slice(self, code, trim, ctle, controls=None):
        """The whole slice on its own supply vslice, its logic inputs and its output loads;
        controls: the sources of en, idle and div_rst (default on, div_rst let go at RELEASE)."""
        if controls is None:
            controls = self.reset(RELEASE) + self.logic("en", 1) + self.logic("idle", 0)
        lines = ["vslice vdd 0 {vdd}"] + self.codes(code) + controls
        for bit in range(4):
            lines += self.logic(f"t{bit}", (trim >> bit) & 1)
        for bit in range(2):
            lines += self.logic(f"g{bit}", (ctle >> bit) & 1)
        lines += self.logic("cal_en", 0)
        lines.append(f"rrext rext 0 {termcal.REXT_OHMS}")
        outputs = [f"d{k}" for k in range(8)] + [f"e{k}" for k in range(8)] + ["ck2", "clk_ref"]
        pins = ["rxp rxn cip cin cqp cqn t0 t1 t2 t3 g0 g1",
                " ".join(f"pi_t{k}" for k in range(16)), "pi_si pi_sq en idle div_rst",
                " ".join(outputs), "rext cal_en cmp vdd 0 rx_slice"]
        lines.append("xslice " + " ".join(pins))
        lines += [f"cl_{node} {node} 0 {OUTPUT_LOAD}" for node in outputs + ["cmp"]]
        lines += [f"cw_{node} {node} 0 {{cwire}}"
                  for node in ["rxp", "rxn", "cip", "cin", "cqp", "cqn"] + outputs]
        return lines

    def data_side(self, idle_source=None):
        """The data side of rx_slice for the block runs: the i interpolator and clk_buf, then
        the DEMUX lane (divider, clk_buf4, demux4, rank2) as benches/demux.py wires it.

        The edge side and the q interpolator are left out; vbn, dp and dn come from the deck,
        and idle from idle_source (default low).
        """
        units = " ".join(f"pi_t{k}" for k in range(16))
        outputs = [f"d{k}" for k in range(8)]
        lines = [f"xpii cip cin cqp cqn {units} pi_si pi_sq vbl pip pin vdd 0 clk_pi",
                 "xbufi pip pin idle bip bin vdd 0 clk_buf"]
        lines += demux.lane_lines("d", "dp", "dn", "bip", "bin", "div_rst", "rsti", "ck2", "ck2",
                                  outputs)
        nets = ["cip", "cin", "cqp", "cqn", "pip", "pin", "bip", "bin", "rsti", "ck2"] + outputs
        lines += [f"cw_{net} {net} 0 {{cwire}}" for net in nets]
        lines += [f"cl_{net} {net} 0 {OUTPUT_LOAD}" for net in outputs]
        return lines + (self.logic("idle", 0) if idle_source is None else idle_source)

    def run(self, lines, name, tstop, signals, step=STEP):
        deck = "\n".join(lines + [
            ".options klu", f".tran {step} {tstop:.9g}",
            ".control", "run", f"wrdata {name}.txt {' '.join(signals)}", ".endc", ".end"]) + "\n"
        spice.run(deck, name, self.folder, tstop=tstop, data=f"{name}.txt")
        data = spice.read_data(self.folder / f"{name}.txt", columns=2 * len(signals))
        return measure.traces(data, len(signals))

    # block runs

    def trim(self):
        """The lane's ohms per side and the replica's margin at every trim code (DC runs), and the
        code that the logic's search takes on those margins."""
        ohms = frontend.term_ohms(self.folder, self.name)
        margins = termcal.replica_margins(self.folder / "replica", self.name)["margin_v"]
        trim = logic.expected_trim(Replica(margins, CMP_OFFSET))
        if trim is None:
            raise spice.SimulationError("the replica's margin never changes sign over the codes")
        return ohms, margins, trim

    def pulse(self, trim, ones):
        """dp - dn with a lone zero among ones (ones true) or a lone one among zeros, the lone
        bit launched at TX_DELAY + PULSE_LEAD UI."""
        bits = np.full(PULSE_LEAD + PULSE_BITS, int(ones))
        bits[PULSE_LEAD] = 1 - int(ones)
        name = f"pulse_{'zero' if ones else 'one'}"
        lines = self.head(f"front end, a lone {'zero' if ones else 'one'}")
        lines += frontend.transmitter(bits)
        lines += frontend.frontend_deck_lines(self.vdd, trim, logic.ctle_code(trim))
        return self.run(lines, name, frontend.TX_DELAY + len(bits) * UI, ["v(dp,dn)"])

    def frontend(self, ohms, trim):
        """CTLE peaking and the front end's PRBS eye at the post-amp output."""
        peaking = frontend.ctle_peaking(self.folder, self.name, trim, logic.ctle_code(trim))

        count = EYE_FIRST + prbs.PERIOD + 4
        bits = prbs.prbs7(count, seed=SEED)
        lines = self.head("front end prbs") + frontend.transmitter(bits)
        lines += frontend.frontend_deck_lines(self.vdd, trim, logic.ctle_code(trim))
        tstop = frontend.TX_DELAY + count * UI + FLIGHT
        t, vdiff = self.run(lines, "frontend", tstop, ["v(dp,dn)"])
        return {"ohms": ohms, "trim": trim, "peaking": peaking, **front_eye(t, vdiff, bits)}

    def edge_side(self):
        """The edge side of rx_slice for the block runs: the q interpolator, its clk_buf, the
        divider released by the data divider's rsto, clk_buf4, the edge demux4 and its rank on
        the data rank's ck2; vbn, dp, dn, rsti and ck2 come from the data side.

        The q core's line is the data side's i core with the inputs turned by 90 degrees.
        """
        core = [line for line in self.data_side() if line.startswith("xpii cip cin cqp cqn ")]
        if len(core) != 1 or core[0].count(" pip pin ") != 1:
            raise ValueError("the data side's interpolator line is not as edge_side reads it")
        turned = core[0].replace("xpii cip cin cqp cqn ", "xpiq cqp cqn cin cip ")
        outputs = [f"e{k}" for k in range(8)]
        lines = [turned.replace(" pip pin ", " pqp pqn "),
                 "xbufq pqp pqn idle bqp bqn vdd 0 clk_buf"]
        lines += demux.lane_lines("e", "dp", "dn", "bqp", "bqn", "rsti", "rstq", "ck2", "ck2e",
                                  outputs)
        nets = ["pqp", "pqn", "bqp", "bqn", "rstq", "ck2e"] + outputs
        lines += [f"cw_{net} {net} 0 {{cwire}}" for net in nets]
        return lines + [f"cl_{net} {net} 0 {OUTPUT_LOAD}" for net in outputs]

    def clock_sweep(self, codes, edge=False):
        """Each data sampler's latch clock crossing at each of codes, stepped in turn after the
        dividers and rank leave reset (idle low throughout), and the time the crossings take to
        settle after a step.

        With edge, the edge side runs too and its samplers' crossings follow the data side's;
        without it the edge samplers' crossings are the data side's plus half a UI (R2).
        """
        codes = list(codes)
        name = f"clocks_{codes[0]}"
        lines = self.head(f"clock chain, codes {codes[0]} to {codes[-1]}", channel=False)
        lines += ["vslice vdd 0 {vdd}"] + self.logic("en", 1) + self.reset(RELEASE)
        lines += pi.code_sources(self.folder, self.vdd, codes, CODE_START, CODE_DWELL)
        lines += clocks.quadrature() + ["xbias en vbn vbl vdd 0 rx_bias", "cw_vbl vbl 0 {cwire}"]
        # the DEMUX input at the post-amp's output common mode, 20 mV apart, through its loads
        lines += ["vdp dp_s 0 0.51", "rdp dp_s dp 233", "vdn dn_s 0 0.49", "rdn dn_s dn 233"]
        lines += self.data_side() + (self.edge_side() if edge else [])
        starts, stops = pi.schedule(len(codes), CODE_START, CODE_DWELL)
        pairs = ["v(k0_d,k180_d)", "v(k90_d,k270_d)"]
        if edge:
            pairs += ["v(k0_e,k180_e)", "v(k90_e,k270_e)"]
        t, *waves = self.run(lines, name, stops[-1] + CODE_LAG, pairs, CODE_STEP)
        crossings = []
        for first, second in zip(waves[0::2], waves[1::2]):
            crossings += blocks.sampler_crossings(t, first, second)
        try:
            instants = blocks.settled_instants(crossings, stops, CODE_LAG)
            settle = blocks.settle_time(crossings, instants, starts, stops, CODE_LAG)
        except ValueError as exc:
            raise spice.SimulationError(f"{name}: {exc}") from None
        if not edge:
            instants = np.concatenate([instants, instants + UI / 2], axis=1)
        return {"instants": instants, "settle": settle}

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
        lines += frontend.frontend_deck_lines(self.vdd, trim, logic.ctle_code(trim), load=False)
        lines += self.codes(code) + self.reset(RELEASE) + clocks.quadrature() + self.data_side()
        tstop = frontend.TX_DELAY + VERNIER_BITS * ui
        signals = ["v(dp,dn)", "v(k0_d,k180_d)", "v(k90_d,k270_d)"]
        signals += [f"v(q{k}_d)" for k in range(4)]
        t, vdiff, first, second, *outputs = self.run(lines, "switching", tstop, signals)
        edges = np.sort(np.concatenate([measure.crossings(t, first), measure.crossings(t, second)]))
        return fit_switching(t, vdiff, edges, outputs, self.vdd / 2)

    # whole lane

    def lane(self, code, trim, ctle, latency):
        count = SETTLE_BITS + 8 * COMPARE_WORDS
        tstop = frontend.TX_DELAY + count * UI + latency + PIPELINE
        bits = prbs.prbs7(int(np.ceil(tstop / UI)) + 1, seed=SEED)
        lines = self.head("whole lane") + frontend.transmitter(bits)
        lines += clocks.quadrature() + self.slice(code, trim, ctle)
        signals = ["v(xslice.dp,xslice.dn)", "v(ck2)"]
        signals += [f"v(d{k})" for k in range(8)] + [f"v(e{k})" for k in range(8)]
        signals += ["v(xslice.ci0,xslice.ci180)", "v(xslice.cq0,xslice.cq180)", "i(vslice)"]
        return bits, self.run(lines, "lane", tstop, signals)


def front_eye(t, vdiff, bits):
    """The eye of bits from EYE_FIRST on at the post-amp output, the delay from a bit's launch
    to its middle, and the eye's middle from the launch of the bit it carries, also modulo a
    UI from the launch origin."""
    latency = frontend.latency(t, vdiff, bits, EYE_FIRST)
    t0 = frontend.TX_DELAY + EYE_FIRST * UI + latency - UI / 2
    eye = measure.eye(t, vdiff, UI, t0, prbs.PERIOD, bits=bits, lag=EYE_FIRST)
    middle = latency + UI * (0.5 * (eye["left_ui"] + eye["right_ui"]) - 0.5)
    return {"eye": eye, "latency": latency, "middle": middle,
            "centre": float(wrap(frontend.TX_DELAY + middle))}


def pulse_eye(response):
    """front_eye of the front end's PRBS bits on the waveform the pulse response gives them."""
    count = EYE_FIRST + prbs.PERIOD + 4
    bits = prbs.prbs7(count, seed=SEED)
    t = np.arange(0, frontend.TX_DELAY + count * UI + FLIGHT, EYE_STEP)
    return front_eye(t, blocks.waveform(response, bits, t, frontend.TX_DELAY), bits)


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


def timed(function, *args):
    """function(*args), its wall time and its ngspice runs' CPU time (this process's children)."""
    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = function(*args)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return result, time.time() - start, cpu


def block_runs(bench, workers=BLOCK_WORKERS, edge=False, lane=True):
    """Every block run at the bench's corner, `workers` ngspice runs at a time, each in a process
    of its own so that its CPU time is its own, and the figures the lane and the model take.

    The edge samplers are the data samplers' circuit: they take the data side's switching point.
    Without lane, the switching-point sweep and the front end's PRBS run are left out and the
    phases are the latch clocks' crossings: a shift common to every code's data and edge phase
    moves only the code on which the loop settles, not the model's margin or wake figures.
    """
    groups = np.array_split(np.arange(CODES), CODE_RUNS)
    # the decoder's listing, made here once for the workers to inherit
    pi.code_levels(0, bench.folder)
    (ohms, margins, trim), wall, cpu = timed(bench.trim)
    runs = {"term": (wall, cpu)}

    def folder(name):
        path = bench.folder / name
        path.mkdir(exist_ok=True)
        return path

    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        # the longest runs first
        jobs = {}
        if lane:
            jobs["switching"] = pool.submit(timed, bench.switching, VERNIER_CODE, trim)
        jobs.update({f"clocks_{group[0]}": pool.submit(timed, bench.clock_sweep, group, edge)
                     for group in groups})
        if lane:
            jobs["frontend"] = pool.submit(timed, bench.frontend, ohms, trim)
        jobs["pulse_one"] = pool.submit(timed, bench.pulse, trim, False)
        jobs["pulse_zero"] = pool.submit(timed, bench.pulse, trim, True)
        jobs["aperture"] = pool.submit(timed, demux.aperture, folder("aperture"), bench.name)
        jobs["offset"] = pool.submit(timed, demux.offset_budget, folder("offset"), bench.name)
        jobs["sensitivity"] = pool.submit(timed, demux.sensitivity, folder("sensitivity"),
                                          bench.name)
        jobs["wake"] = pool.submit(timed, idle.wake, bench)
        results = {}
        for name, job in jobs.items():
            results[name], wall, cpu = job.result()
            runs[name] = (wall, cpu)

    launch = frontend.TX_DELAY + PULSE_LEAD * UI
    try:
        response = blocks.pulse_response(results["pulse_one"], results["pulse_zero"], launch,
                                         PULSE_STEP)
    except ValueError as exc:
        raise spice.SimulationError(f"pulse: {exc}") from None
    sweeps = [results[f"clocks_{group[0]}"] for group in groups]
    instants = np.concatenate([sweep["instants"] for sweep in sweeps])
    offset, matched = results["switching"] if lane else (0.0, None)
    skew, skew_spread = blocks.skews(instants)
    sigma = results["offset"]["sampler_offset_3sigma_mv"] / 3 * 1e-3
    window = results["aperture"]
    front = {**results["frontend"], "pulse_eye": pulse_eye(response)} if lane else {}
    return {**front, "ohms": ohms, "replica_margin": margins, "trim": trim, "offset": offset,
            "matched": matched,
            "pulse": response,
            "phases": np.array([circular_mean(row) for row in instants[:, :4]]),
            "data_phase": blocks.side_phases(instants[:, :4], offset, frontend.TX_DELAY),
            "edge_phase": blocks.side_phases(instants[:, 4:], offset, frontend.TX_DELAY),
            "sampler_skew": skew, "skew_spread": skew_spread,
            "offset_sigma": sigma, "offset_seed": OFFSET_SEED,
            "sampler_offset": np.random.default_rng(OFFSET_SEED).normal(0.0, sigma, 8),
            "sensitivity": results["sensitivity"]["sensitivity_mv"] * 1e-3,
            "aperture": window["aperture_aperture_ps"] * 1e-12 / BOX_10_90,
            "window_middle": window["aperture_p50_ps"] * 1e-12,
            "pi_settle": max(sweep["settle"] for sweep in sweeps),
            "clock_start": results["wake"]["clock_wake"],
            "bias_settle": results["wake"]["bias_wake"],
            "runs": runs, "block_cpu": sum(cpu for _, cpu in runs.values())}


def print_blocks(bench, blocks):
    """Each block run's times and the model's figures from them."""
    for name, (wall, cpu) in blocks["runs"].items():
        print(f"# block run {name}: {wall:.0f} s, ngspice {cpu:.0f} cpu s")
    print(f"# {bench.corner['name']}, schematic: pulse peak {blocks['pulse']['peak'] * 1e3:.1f} mV "
          f"at {blocks['pulse']['peak_time'] * 1e12:.1f} ps, {len(blocks['pulse']['pulse'])} "
          f"points from {blocks['pulse']['pulse_start'] * 1e12:.1f} ps; window middle "
          f"{blocks['window_middle'] * 1e12:.2f} ps from the latch clock crossing; skews spread "
          f"{blocks['skew_spread'] * 1e12:.2f} ps over the codes")
    skews = " ".join(f"{x * 1e12:.2f}" for x in blocks["sampler_skew"])
    print(f"# sampler skews (ps, data q0..q3, edge q0..q3): {skews}")
    if "eye" in blocks:
        print(f"# trim code {blocks['trim']}, switching point {blocks['offset'] * 1e12:.2f} ps "
              f"(matched {blocks['matched']:.3f}), front-end eye "
              f"{blocks['eye']['height'] * 1e3:.1f} mV, {blocks['eye']['width_ui']:.3f} UI")
        eye = blocks["pulse_eye"]
        print(f"# the pulse's superposition of the front end's PRBS bits: eye "
              f"{eye['eye']['height'] * 1e3:.1f} mV, {eye['eye']['width_ui']:.3f} UI, middle "
              f"{eye['middle'] * 1e12:.1f} ps after launch (transistors: "
              f"{blocks['middle'] * 1e12:.1f} ps)")
    else:
        print(f"# trim code {blocks['trim']}; no switching-point sweep: the phases are the latch "
              f"clocks' crossings")
    gap = wrap(blocks["edge_phase"] - blocks["data_phase"] - UI / 2)
    print(f"# edge less data phase less half a UI: {np.min(gap) * 1e12:.2f} to "
          f"{np.max(gap) * 1e12:.2f} ps")
    print(f"pulse_peak_mv = {blocks['pulse']['peak'] * 1e3:.1f}")
    print(f"baseline_mv = {blocks['pulse']['baseline'] * 1e3:.2f}")
    print(f"offset_sigma_mv = {blocks['offset_sigma'] * 1e3:.3f}")
    print(f"sensitivity_mv = {blocks['sensitivity'] * 1e3:.2f}")
    print(f"aperture_10_90_ps = {blocks['aperture'] * BOX_10_90 * 1e12:.2f}")
    print(f"aperture_box_ps = {blocks['aperture'] * 1e12:.2f}")
    print(f"pi_settle_ps = {blocks['pi_settle'] * 1e12:.1f}")
    print(f"clock_start_ns = {blocks['clock_start'] * 1e9:.3f}")
    print(f"bias_settle_ns = {blocks['bias_settle'] * 1e9:.2f}")
    print(f"block_cpu_s = {blocks['block_cpu']:.0f}")


def write_params(bench, blocks, path):
    """The model's parameter file (model/README.md) from the block runs at bench's corner."""
    command = f"python3 benches/lane.py --corner {bench.corner['name']} --write-params {path}"
    response = blocks["pulse"]
    params = {
        "corner": bench.corner["name"],
        "source": (f"generated by `{command}` from block runs at {bench.corner['name']}, "
                   f"schematic; sampler_offset is a normal draw of offset_sigma, seed "
                   f"{blocks['offset_seed']}; cmp_offset is the comparator's without mismatch"
                   + ("" if blocks["matched"] is not None else
                   "; the phases leave out the switching point")),
        "ui": UI,
        "pulse_step": response["pulse_step"],
        "pulse_start": response["pulse_start"],
        "pulse": [float(x) for x in response["pulse"]],
        "baseline": response["baseline"],
        "data_phase": [float(x) for x in blocks["data_phase"]],
        "edge_phase": [float(x) for x in blocks["edge_phase"]],
        "sampler_skew": [float(x) for x in blocks["sampler_skew"]],
        "sampler_offset": [float(x) for x in blocks["sampler_offset"]],
        "offset_sigma": blocks["offset_sigma"],
        "sensitivity": blocks["sensitivity"],
        "aperture": blocks["aperture"],
        "pi_settle": blocks["pi_settle"],
        "bias_settle": blocks["bias_settle"],
        "clock_start": blocks["clock_start"],
        "term_ohms": [[float(p), float(n)] for p, n in blocks["ohms"]],
        "replica_margin": [float(x) for x in blocks["replica_margin"]],
        "cmp_offset": CMP_OFFSET,
    }
    lengths = {"data_phase": CODES, "edge_phase": CODES, "sampler_skew": 8,
               "sampler_offset": 8, "term_ohms": 16, "replica_margin": 16}
    for key, length in lengths.items():
        if len(params[key]) != length:
            raise ValueError(f"{key} holds {len(params[key])} values, not {length}")
    flat = [params[k] for k in params if k not in ("corner", "source")]
    flat = np.concatenate([np.ravel(np.asarray(x, dtype=float)) for x in flat])
    if not np.all(np.isfinite(flat)):
        raise ValueError("a parameter is not a finite number")
    lines = [f"  {json.dumps(key)}: {json.dumps(value)}" for key, value in params.items()]
    pathlib.Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")
    return params


def write_codes(bench, blocks):
    """Each code's data latch clock phase and sampling phase, for reading beside the run."""
    with open(bench.folder / "lane_codes.csv", "w") as f:
        f.write(f"# {bench.corner['name']}, schematic: data latch clocks' mean crossing modulo a "
                f"UI from the launch origin; switching point {blocks['offset'] * 1e12:.3f} ps\n")
        f.write("code,clock_phase_ps,sample_phase_ps\n")
        for k, phase in enumerate(blocks["phases"]):
            f.write(f"{k},{phase * 1e12:.3f},{wrap(phase + blocks['offset']) * 1e12:.3f}\n")


def in_processes(calls):
    """Each (function, args) in a process of its own, all at once; their results in order."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(calls), mp_context=context) as pool:
        jobs = [pool.submit(function, *args) for function, args in calls]
        return [job.result() for job in jobs]


def lane_code(bench, path):
    """The RTL on the model from reset at 0 ppm: the loop's average code once locked."""
    run = logic.train(path, 0.0, LANE_WORDS, bench.folder / "train_0ppm", seed=TRAIN_SEED)
    if run["locked_word"] is None:
        raise spice.SimulationError("the logic did not lock on the model at 0 ppm")
    return int(round(run["mean_code"])) % CODES, run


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
               "bits_checked": run["bits_checked"], "margin": 0.0, "words": 0}
        # a loop that never locks has no lock point: no open margin
        if run["locked_word"] is not None:
            positions = run["positions"][run["locked_word"] + logic.SETTLE:]
            offsets, ber = stateye.bathtub(params, band, RJ_UI, positions)
            row.update(margin=stateye.timing_margin(offsets, ber), words=len(positions),
                       offsets=offsets, ber=ber)
        figures["ppm"][ppm] = row
    return figures


def print_model(bench, params, figures, bathtub=None):
    rows = figures["ppm"]
    print(f"# model at {bench.corner['name']}, parameters from this run's block runs "
          f"(schematic): decision band +-{figures['band'] * 1e3:.1f} mV (3 sigma offset "
          f"{3 * params.offset_sigma * 1e3:.1f} mV + sensitivity {params.sensitivity * 1e3:.1f} "
          f"mV), aperture box {params.aperture * 1e12:.1f} ps, {RJ_UI} UI rms random jitter, no "
          f"voltage noise, crosstalk or supply noise; the BER is an estimate")
    for ppm, row in rows.items():
        print(f"# {ppm:+.0f} ppm: locked at word {row['locked_word']}, wander {row['wander_pp']} "
              f"codes peak to peak over {row['words']} words, {row['errors']} errors in "
              f"{row['bits_checked']} bits checked, margin {row['margin']:.3f} UI, wake "
              f"{row['wake_words']} words")
    worst = min(rows, key=lambda ppm: rows[ppm]["margin"])
    if bathtub and "offsets" in rows[worst]:
        stateye.plot_bathtub(bathtub, rows[worst]["offsets"], rows[worst]["ber"],
                             f"benches/lane.py --stop model, {bench.corner['name']}, model\n"
                             f"{worst:+.0f} ppm, {rows[worst]['words']} words of RTL wander")
    for ppm, row in rows.items():
        label = f"{'plus' if ppm > 0 else 'minus'}{abs(ppm):.0f}ppm"
        print(f"timing_margin_{label}_ui = {row['margin']:.4f}")
        print(f"wander_{label}_codes = {row['wander_pp']}")
        if row["wake_words"] is not None:
            print(f"wake_{label}_words = {row['wake_words']}")
    print(f"timing_margin_ui = {rows[worst]['margin']:.4f}")
    missed = [ppm for ppm, row in rows.items() if row["wake_words"] is None]
    if missed:
        # no error-free run followed within the words simulated: a lower bound, not a count
        bound = rows[missed[0]]["wake_after"] + 1
        print(f"# no error-free run after the wake at {missed[0]:+.0f} ppm within "
              f"{bound - 1} words: wake_words is printed as {bound}, a lower bound")
        print(f"wake_words = {bound}")
    else:
        print(f"wake_words = {max(row['wake_words'] for row in rows.values())}")


def model_eye(params, bits, first, count, middle):
    """The model's waveform of the lane's own bits at the DEMUX input, measured as the
    transistors' eye is: bit n launched at n UI, the eye from bit first on."""
    t = np.arange(0.0, (first + count + 4) * UI + middle, EYE_STEP)
    v = stateye.waveform(params, bits, t)
    return measure.eye(t, v, UI, first * UI + middle - UI / 2, count, bits=bits, lag=first)




def whole_lane(bench, blocks, trim, ctle, code, plot=None):
    """Run the whole lane and take its figures."""
    middle = blocks["middle"]
    bits, waves = bench.lane(code, trim, ctle, middle)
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
    parser.add_argument("--stop", choices=["model"], default=None,
                        help="stop after the model's figures (the model bench)")
    parser.add_argument("--bathtub", default=None, help="bathtub plot of the worst ppm")
    parser.add_argument("--edge-side", action="store_true",
                        help="sweep the edge side's clock chain too, instead of taking the data "
                             "side's plus half a UI")
    args = parser.parse_args()
    name = args.corner or "tt"
    folder = spice.workdir("lane", None if spice.under_signoff() else name)
    bench = Bench(name, folder)
    start = time.time()
    blocks = block_runs(bench, edge=args.edge_side, lane=args.stop != "model")
    middle = time.time()
    print_blocks(bench, blocks)
    write_codes(bench, blocks)
    path = pathlib.Path(args.write_params or folder / "model_params.json")
    write_params(bench, blocks, path)
    if args.write_params:
        print(f"# {path} written in {middle - start:.0f} s")
        return
    params = model_params.load(path)

    if args.stop == "model":
        figures = model_figures(bench, path, params)
        print_model(bench, params, figures, args.bathtub)
        print(f"# {bench.corner['name']}: block runs {middle - start:.0f} s, model and logic "
              f"{time.time() - middle:.0f} s")
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
        return

    code, run = lane_code(bench, path)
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
