"""Block runs on transistors at one corner, and the model's parameters they give: the
termination and replica codes, the front end's response fitted on its own PRBS15 run, each
interpolator code's latch clock crossings, the sampler's switching point, offset, sensitivity
and window, and the bias and clock wake.

Each bench that calls block_runs makes every run it reads, from the netlists it is given: nothing
is kept for another bench, another corner or a planted fault's rerun (design review R45)."""
import collections
import concurrent.futures
import hashlib
import json
import pathlib
import multiprocessing
import sys

import numpy as np

import blocks
import demux
import frontend
import idle
import logic
import pi
import termcal
from lib import clocks, measure, prbs, spice
from lib.decks import RELEASE, RELTOL, RSHUNT, TMAX, timed

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import response as model_response, window as model_window  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
UI = prbs.UI
CODES = pi.CODES
SEED = frontend.SEED

# the files whose contents make the block runs and the model's parameters from them: a parameter
# file names their digest, and a test holds the logic bench's committed case to it (R34)
SOURCES = ("circuits/*.sp", "channel/board.sp", "signoff/rx.limits.toml", "rtl/rx_pi_dec.sv",
           "benches/blockruns.py", "benches/blocks.py", "benches/demux.py",
           "benches/frontend.py", "benches/idle.py", "benches/logic.py", "benches/pi.py",
           "benches/pi_dec_list.sv", "benches/termcal.py", "benches/lib/*.py",
           "model/response.py", "model/window.py")

# the front end's response (model/response.py): a PRBS15 run through the channel at the corner's
# trim and CTLE codes, loaded by the samplers' input pairs as the DEMUX loads them. The lane sends
# PRBS7 (seed frontend.SEED), so no bit the lane compares is of the fit's pattern and every
# model-against-transistor row is out of sample (design review R55). Bits from FIT_FIRST on are
# fitted, FIT_BITS of them; the next CHECK_BITS bits of the same run (CHECK_FIRST on) are the
# check stretch, which the fit never sees: the model bench scores the model against the
# transistors there at every corner. FIT_SEED's fitted stretch holds every pattern of six bits and
# runs of up to seven equal bits, as the lane's PRBS7 period does, and its check stretch 31 of the
# 32 patterns of five bits and runs of up to six; the all-ones seed's bits 40 to 293 are two
# thirds zeros, with runs of up to 13. Fitted on 127 bits (a table of five bits' history, 54
# unknowns a phase), the model at ff locked two codes from the transistors' eye middle in the lane
# (lock_code_error 2, run of ee388c1's tree), where 254 bits put it one code off in a refit of
# that run's block runs (the check stretch's width error 1.31 % and 1.99 %): fewer bits a unknown
# left the fit's crossings to the noise of the few transitions after each history. The run has
# settled from its DC start by FIT_FIRST (the lane's eye is settled from bit 36); the residue of
# that start is measured on the fit's residual, its mean over the first DRIFT_BITS fitted bits
# against that over the last (drift_residue). Each bit's window starts FIT_LEAD before half a UI
# ahead of the middle of the run's eye, so that each crossing lies about a quarter UI into the
# window of the bit it leads to, where the transition and the bit before it are in the table: at
# tt, against windows centred on the eye, the model's eye on the fit's own bits came 2.8 % wider
# than the run's instead of 4.2 %, and on a PRBS15 stretch 1.2 % instead of 2.3 % (fitted on PRBS7
# then). FIT_PRECURSORS and FIT_MEMORY bits after and before reach a sample: the lone bit's pulse
# fell below 0.1 % of its peak 17 UI after its middle at tt; 24 bits of memory against 20 took the
# residual from 6.50 to 5.74 mV rms and the eye's width error to 1.8 % (1.0 % on PRBS15), 30 bits
# no further (PRBS7 fit). FIT_TAIL covers the flight to the DEMUX input (2.50 ns at tt) and the
# window after the last checked bit. The run takes time steps of FIT_STEP, as the pulse runs did:
# against 1 ps at tt the fitted tables moved by under 0.6 mV and the run's eye by 0.3 mV and
# 0.0005 UI. The table holds FIT_HISTORY bits of history (model/response.py): on this run at tt a
# table of three bits missed the eye width on the check stretch by 6.29 % (residual 7.80 mV rms on
# the fitted bits, averaged by the window), four bits by 5.2 % (a refit of the same trace), five
# by 2.73 % (5.80 mV rms): the front end's edges depend on the run before them beyond three bits,
# which the linear cursors cannot hold. On the lane's own PRBS7 period three bits had sufficed, in
# sample
FIT_SEED = 0x4B1D
FIT_FIRST = 40
FIT_BITS = 2 * prbs.PERIOD
CHECK_FIRST = FIT_FIRST + FIT_BITS
CHECK_BITS = prbs.PERIOD
FIT_LEAD = UI / 4
FIT_PRECURSORS = 2
FIT_MEMORY = 24
FIT_HISTORY = 5
DRIFT_BITS = 20
FIT_TAIL = 3.2e-9
FIT_STEP = "2p"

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
# codes 32 to 63 are codes 0 to 31 with both sign bits turned: the interpolator's inputs swapped
# on both pairs, the same circuit on inputs a half period of the 8 GHz clock later. Their latch
# clock crossings are those of codes 0 to 31 plus a UI; the unchanged sweeps of all 64 codes gave
# the same phases within 0.008, 0.010 and 0.007 ps at tt, ss and ff, each sampler's crossing
# within 0.06 ps and pi_settle within 5 ps. Codes 0 to 31 run in 2 runs of 16, each from its own
# reset: one run of 32 steps across the quadrants from code 15 to 16, which settles in 244 ps at
# tt where the steps within a quadrant take 217 ps, and saves 1 ns of the 18 simulated
SWEPT_CODES = CODES // 2
CODE_RUNS = 2
BLOCK_WORKERS = 3

# the clock and switching sweeps drive the bench clocks from behavioural sources of the same
# trapezoids (lib/clocks.py smooth): ngspice sets a breakpoint at each corner of a pulse source and
# starts again from a tenth of its step after it, so the eight corners of a clock period took a
# quarter of the sweeps' time points. At tt the phases of codes 0 to 15 moved by up to 0.12 ps and
# the skews by 0.004 ps, for 80 % of the Newton iterations; the switching point stayed the same at
# tt, ss and ff

# each sampler's fixed offset: a normal draw of the offset sigma with this seed
OFFSET_SEED = 1

# switching point through the channel (R26): the front end runs PRBS7 through the channel with
# both sides of the DEMUX behind it, the edge side at the code that centres the data samplers in
# the fit run's eye by a guess of the switching point (the window run's 50 % point), where its
# samplers sit about on the crossings, and the data side half a UI later, at that code plus
# CROSSING_SHIFT, on the same crossings. The transmitter's UI is longer by CROSSING_VERNIER, so
# that over the CROSSING_BITS read the crossings slide past the samplers by CROSSING_SLIDE, centred
# on the guess: each transition passes through a sampler's decision at its own place, and each
# side's switching point is fitted on those decisions (crossing_points: on the model's own
# response, early and late disagreements balanced, from the clock sweeps' crossings). At ss, with
# no slide, the
# crossings lay 5.3 to 11.8 ps (10 to 90 %) before the edge clock's crossing at the guessed code
# and every transition read late, so the decisions bounded the switching point from one side
# only. Readings count from CROSSING_SKIP bits after the first bit reaches the DEMUX input: they
# are matched to the run's own input, so they need the channel's edges, not a settled pattern.
# The steep steps straight into the pads that gave the switching point before put the edge
# samplers 3.0 ps (ss) and over 5.5 ps (ff) early against the lane's own input
# (doc/design-notes.md). The run takes the whole lane's step control (lib/decks.py), so that
# the switching points are those of the deck whose samplers the model stands for
CROSSING_SHIFT = pi.CODES // 4
CROSSING_SKIP = 16
CROSSING_BITS = 128
CROSSING_SLIDE = 24e-12
CROSSING_VERNIER = CROSSING_SLIDE / CROSSING_BITS
CROSSING_TAIL = 0.2e-9
CROSSING_CLOCKS = 1.0e-9

# the comparator as the model carries it: its nominal offset is its mismatch alone, and the term
# bench runs the calibration with +-5 mV of it
CMP_OFFSET = 0.0
Replica = collections.namedtuple("Replica", "replica_margin cmp_offset")


wrap = blocks.wrap
circular_mean = blocks.circular_mean


def trim_codes(bench):
    """The lane's ohms per side and the replica's margin at every trim code (DC runs), and the
    code that the logic's search takes on those margins."""
    ohms = frontend.term_ohms(bench.folder, bench.name)
    margins = termcal.replica_margins(bench.folder / "replica", bench.name)["margin_v"]
    trim = logic.expected_trim(Replica(margins, CMP_OFFSET))
    if trim is None:
        raise spice.SimulationError("the replica's margin never changes sign over the codes")
    return ohms, margins, trim


def prbs_run(bench, trim, bits, name):
    """dp - dn of the front end through the channel, loaded by the samplers' input pairs, on
    bits launched at TX_DELAY + n UI, up to the window after the last checked bit."""
    tstop = frontend.TX_DELAY + (CHECK_FIRST + CHECK_BITS) * UI + FIT_TAIL + bench.lead
    bits = np.asarray(bits)[:int(np.ceil(tstop / UI)) + 1]
    lines = bench.head(f"front end, {name} bits")
    lines += bench.drive(bits)
    lines += frontend.frontend_deck_lines(bench.vdd, trim, logic.ctle_code(trim))
    t, vdiff = bench.run(lines, name, tstop, ["v(dp,dn)"], FIT_STEP)
    return {"t": t, "vdiff": vdiff, "bits": bits}


def fit_bits():
    """The PRBS15 bits of the fit run, long enough for its fitted and checked stretches."""
    return prbs.prbs15(CHECK_FIRST + CHECK_BITS + int(np.ceil(FIT_TAIL / UI)) + 2, seed=FIT_SEED)


def run_eye(run, first=FIT_FIRST, count=FIT_BITS):
    """The eye of a front-end run over count bits from first, and its middle from the launch of
    the bit it carries (the delay from a bit's launch to its middle)."""
    t, vdiff, bits = run["t"], run["vdiff"], run["bits"]
    launch = frontend.latency(t, vdiff, bits[:first + count], first)
    t0 = frontend.TX_DELAY + first * UI + launch - UI / 2
    eye = measure.eye(t, vdiff, UI, t0, count, bits=bits, lag=first)
    middle = launch + UI * (0.5 * (eye["left_ui"] + eye["right_ui"]) - 0.5)
    return eye, middle


def period_residue(t, v, bits, first, count, middle, period=prbs.PERIOD,
                   delay=frontend.TX_DELAY):
    """The start-up residue of a run on a periodic pattern (design review R59): bit k against
    bit k + period.

    Bit n is launched at delay + n UI and its eye middle lies middle after that. For each k from
    first to first + count - 1 whose partner k + period has its middle, and the crossing after
    it, within the trace: the value of v at bit k's middle less that at bit k + period's, and
    where both k and k + period are followed by a transition, the crossing (the one of v through
    0 nearest the boundary, half a UI after the middle, within half a UI of it) of k's less that
    of k + period's, each from its own boundary. On a periodic pattern (PRBS7, period 127) the
    two bits carry the same history, so what differs is the run's start.

    Returns the pairs counted and, over them, the least and greatest value difference and the
    largest crossing difference in magnitude (V, s; None with no pair)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = np.asarray(bits)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("period_residue: the trace needs equal lists of times and values")
    if count < 1 or first < 0 or period < 1:
        raise ValueError("period_residue: first, count and period must be counts")
    crossings = measure.crossings(t, v)

    def crossing(at):
        """the crossing nearest the boundary at, within half a UI, from the boundary"""
        if len(crossings) == 0:
            return None
        nearest = crossings[np.argmin(np.abs(crossings - at))]
        return float(nearest - at) if abs(nearest - at) <= UI / 2 else None

    values, shifts = [], []
    for k in range(first, first + count):
        partner = k + period
        late = delay + partner * UI + middle
        if partner + 1 >= len(bits) or late + UI >= t[-1] or delay + k * UI + middle < t[0]:
            continue
        early = delay + k * UI + middle
        values.append(float(np.interp(early, t, v) - np.interp(late, t, v)))
        if bits[k] != bits[k + 1] and bits[partner] != bits[partner + 1]:
            found = [crossing(at + UI / 2) for at in (early, late)]
            if None not in found:
                shifts.append(found[0] - found[1])
    return {"pairs": len(values), "crossing_pairs": len(shifts),
            "value_low": min(values) if values else None,
            "value_high": max(values) if values else None,
            "crossing_worst": float(np.max(np.abs(shifts))) if shifts else None}


def drift_residue(t, v, reference, bits, first, count, middle, span=DRIFT_BITS,
                  delay=frontend.TX_DELAY):
    """The start-up residue of a run that is not periodic (the fit run's PRBS15, design review
    R59): the run less a reference of the same bits (the model's waveform), at the eye middles of
    bits first to first + count - 1 and at the crossings after those followed by a transition
    (v's crossing through 0 nearest the boundary less the reference's, each within half a UI),
    averaged over the first span bits and over the last span bits, early less late. A start that
    has not settled moves every bit the same way and stays in the means; the pattern's part of
    the residual, of either sign bit by bit, averages out. The crossings give two means: the
    shift itself (a delay that has not settled) and the shift with the falling crossings' sign
    turned (a level offset, which moves rises early and falls late). Returns the differences
    (V, s, s) and the bits and transitions in each mean."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    reference = np.asarray(reference, dtype=float)
    bits = np.asarray(bits)
    if t.ndim != 1 or t.shape != v.shape or t.shape != reference.shape or t.size < 2:
        raise ValueError("drift_residue: the trace and the reference need the same times")
    if span < 1 or count < 2 * span or first < 0:
        raise ValueError(f"drift_residue: {count} bits do not hold two spans of {span}")
    if first + count >= len(bits) or delay + (first + count) * UI + middle + UI >= t[-1] \
            or delay + first * UI + middle < t[0]:
        raise ValueError("drift_residue: the trace does not hold the bits")
    crossings = measure.crossings(t, v)
    references = measure.crossings(t, reference)

    def crossing(at, times):
        if len(times) == 0:
            return None
        nearest = times[np.argmin(np.abs(times - at))]
        return float(nearest - at) if abs(nearest - at) <= UI / 2 else None

    groups = []
    for start in (first, first + count - span):
        k = np.arange(start, start + span)
        at = delay + k * UI + middle
        values = np.interp(at, t, v) - np.interp(at, t, reference)
        shifts, split = [], []
        for n, time in zip(k, at):
            if bits[n] != bits[n + 1]:
                found = crossing(time + UI / 2, crossings)
                base = crossing(time + UI / 2, references)
                if found is not None and base is not None:
                    shifts.append(found - base)
                    # a level offset moves rising and falling crossings opposite ways
                    split.append((found - base) * (1 if bits[n + 1] else -1))
        if not shifts:
            raise ValueError("drift_residue: no crossing in a span")
        groups.append((float(np.mean(values)), float(np.mean(shifts)), float(np.mean(split)),
                       len(shifts)))
    return {"value": groups[0][0] - groups[1][0], "crossing": groups[0][1] - groups[1][1],
            "crossing_split": groups[0][2] - groups[1][2],
            "bits": span, "transitions": (groups[0][3], groups[1][3])}


def residue_text(residue):
    """A residue's figures for a printed line."""
    if not residue["pairs"]:
        return "no bit has a partner a period later in the run"
    text = (f"{residue['pairs']} bits: value {residue['value_low'] * 1e3:+.2f} to "
            f"{residue['value_high'] * 1e3:+.2f} mV")
    if residue["crossing_pairs"]:
        text += (f", crossings within {residue['crossing_worst'] * 1e12:.2f} ps over "
                 f"{residue['crossing_pairs']} transitions")
    return text


def residue_worst(residue):
    """The largest value difference in magnitude (V), or None with no pair."""
    if not residue["pairs"]:
        return None
    return max(abs(residue["value_low"]), abs(residue["value_high"]))


def window_of(figures):
    """The sampler's window from the window run's points (model/window.py)."""
    points = {int(key[len("aperture_p"):-len("_ps")]) / 100: value * 1e-12
              for key, value in figures.items()
              if key.startswith("aperture_p") and key[len("aperture_p"):-len("_ps")].isdigit()}
    return model_window.Window.measured(points)


def fit_response(run, window):
    """The samplers' response (the run averaged by the window) and the waveform's, fitted on the
    run from FIT_FIRST, the window of each bit from FIT_LEAD before half a UI ahead of the
    middle of the run's eye."""
    try:
        eye, middle = run_eye(run)
        launches = frontend.TX_DELAY + np.arange(len(run["bits"])) * UI
        args = (run["t"], run["vdiff"], run["bits"], launches, middle - UI / 2 - FIT_LEAD,
                FIT_PRECURSORS, FIT_MEMORY, FIT_FIRST)
        last = FIT_FIRST + FIT_BITS - 1
        sampled, sampled_fit = model_response.fit(*args, window=window, last=last,
                                                  history=FIT_HISTORY)
        raw, raw_fit = model_response.fit(*args, last=last, history=FIT_HISTORY)
    except ValueError as exc:
        raise spice.SimulationError(f"the response's fit: {exc}") from None
    return {"response": sampled, "waveform": raw, "fit": sampled_fit, "waveform_fit": raw_fit,
            "eye": eye, "middle": middle, "window": window}


def clock_sweep(bench, codes, edge=False):
    """Each data sampler's latch clock crossing at each of codes, stepped in turn after the
    dividers and rank leave reset (idle low throughout), and the time the crossings take to
    settle after a step.

    With edge, the edge side runs too and its samplers' crossings follow the data side's;
    without it the edge samplers' crossings are the data side's plus half a UI (R2).
    """
    codes = list(codes)
    name = f"clocks_{codes[0]}"
    lines = bench.head(f"clock chain, codes {codes[0]} to {codes[-1]}", channel=False)
    lines += ["vslice vdd 0 {vdd}"] + bench.logic("en", 1) + bench.reset(RELEASE)
    lines += pi.code_sources(bench.folder, bench.vdd, codes, CODE_START, CODE_DWELL)
    lines += clocks.smooth(clocks.quadrature())
    lines += ["xbias en vbn vbl vdd 0 rx_bias", "cw_vbl vbl 0 {cwire}"]
    # the DEMUX input at the post-amp's output common mode, 20 mV apart, through its loads
    lines += ["vdp dp_s 0 0.51", "rdp dp_s dp 233", "vdn dn_s 0 0.49", "rdn dn_s dn 233"]
    lines += demux.rank_clock_section(bench.data_side() + (bench.edge_side() if edge else []))
    starts, stops = pi.schedule(len(codes), CODE_START, CODE_DWELL)
    pairs = ["v(k0_d,k180_d)", "v(k90_d,k270_d)"]
    if edge:
        pairs += ["v(k0_e,k180_e)", "v(k90_e,k270_e)"]
    t, *waves = bench.run(lines, name, stops[-1] + CODE_LAG, pairs, CODE_STEP)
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


def centring_code(phases, centre):
    """Code whose instant, modulo a UI, is nearest centre, and how far it lies from it.

    Codes 32 apart land a UI apart, at the same phase of the bits; the lower code wins a tie.
    """
    error = np.abs(wrap(np.asarray(phases, dtype=float) - centre))
    return int(np.argmin(error)), float(error.min())


def crossing_code(phases, guess, middle):
    """The code at which the edge samplers sit on the fit run's crossings: the one that puts the
    data samplers (their latch clocks' phases plus a guess of the switching point) in the middle
    of its eye, middle after a launch."""
    return centring_code(np.asarray(phases) + guess, wrap(frontend.TX_DELAY + middle))[0]


def crossing_run(bench, trim, code, middle):
    """The DEMUX input and both sides' latch clocks and sampler outputs with the front end on
    PRBS7 through the channel (R26): the edge side at code, the data side at code plus
    CROSSING_SHIFT on an interpolator code of its own (nets pd_*), both sides' samplers on the
    crossings as they slide by; middle is the fit run's delay from a launch to the middle of
    its eye, which places the readings."""
    ui = UI + CROSSING_VERNIER
    delay = frontend.TX_DELAY - (CROSSING_SKIP + CROSSING_BITS / 2) * CROSSING_VERNIER
    start = delay + CROSSING_SKIP * ui + middle
    tstop = start + CROSSING_BITS * ui + CROSSING_TAIL
    bits = prbs.prbs7(int(np.ceil(tstop / UI)) + 2, seed=SEED)
    data_side = [line.replace(" pi_si pi_sq ", " pd_si pd_sq ").replace(" pi_t", " pd_t")
                 for line in bench.data_side()]
    lines = bench.head("sampler switching point through the channel")
    lines += bench.drive(bits, ui=ui, delay=delay)
    lines += frontend.frontend_deck_lines(bench.vdd, trim, logic.ctle_code(trim), load=False)
    lines += bench.codes(code) + bench.codes((code + CROSSING_SHIFT) % CODES, prefix="pd")
    # the clocks start CROSSING_CLOCKS before the first bit reaches the DEMUX input, a whole
    # number of their periods late, so that the clock chain does not run through the flight;
    # they are the lane deck's pulse sources, not the sweeps' smooth ones
    late = clocks.PERIOD * max(0, np.floor((delay + middle - CROSSING_CLOCKS) / clocks.PERIOD))
    lines += bench.reset(late + RELEASE) + clocks.quadrature(delay=late)
    lines += demux.rank_clock_section(data_side + bench.edge_side())
    signals = ["v(dp,dn)", "v(k0_d,k180_d)", "v(k90_d,k270_d)", "v(k0_e,k180_e)",
               "v(k90_e,k270_e)"] + [f"v(q{k}_{side})" for side in "de" for k in range(4)]
    t, vdiff, *waves = bench.run(lines, "crossing", tstop, signals, tmax=TMAX, reltol=RELTOL,
                                 rshunt=RSHUNT)
    sides = {}
    for name, (first, second), outputs in (("data", waves[0:2], waves[4:8]),
                                           ("edge", waves[2:4], waves[8:12])):
        edges = np.sort(np.concatenate([measure.crossings(t, first),
                                        measure.crossings(t, second)]))
        sides[name] = {"edges": edges, "outputs": outputs}
    return {"t": t, "vdiff": vdiff, "sides": sides, "half": bench.vdd / 2, "start": start,
            "code": code, "bits": bits, "delay": delay, "ui": ui}


def crossing_points(run, window, response, phases):
    """Each side's switching point through the channel, and the share of readings it matches:
    {side: {"model": ..., "window": ..., "raw": ...}, "clock_shift": {side: s}}, each
    (offset, matched), the offsets from the clock sweeps' crossings (phases, each code's data
    latch clocks' phase; the edge side's lie half a UI later).

    The run's latch clocks cross clock_shift after the sweeps' at the same code: its step
    control and pulse sources are the lane deck's, the sweeps' are finer and smooth. Each
    offset is the run's from its own crossings plus that shift, so that the sweeps' phases plus
    the offset land where the samplers decide in a run like the lane's.

    "model" is fitted on the samplers' response as the model holds it (fitted on the fit run),
    read on the run's own bits and launches: the offset at which the model, reading its
    response, decides the run's transitions late as often as the samplers did, whatever part of
    the difference lies in the response (the fit run's stand-in load for the DEMUX, the
    samplers' kick-back) and whatever in the sampler. "window" is fitted on the run's own input
    averaged by the window, "raw" on the input itself (where a sampler reads the lane's own
    eye)."""
    t = run["t"]
    grid = np.arange(t[0] - window.times[0], t[-1] - window.times[-1], 0.25e-12)
    averaged = window.average(t, run["vdiff"], grid)
    bits = np.asarray(run["bits"])
    last = int((grid[-1] - run["delay"]) / run["ui"]) + response.precursors + 2
    if last >= len(bits):
        raise ValueError("crossing run: the model's trace needs bits past the run's")
    model = response.voltage(grid - run["delay"], lambda n: bits[np.clip(n, 0, None)], run["ui"])
    codes = {"edge": run["code"], "data": (run["code"] + CROSSING_SHIFT) % CODES}
    points = {"clock_shift": {}}
    for name, side in run["sides"].items():
        edges = side["edges"][side["edges"] > run["start"]]
        sweep = phases[codes[name]] + (UI / 2 if name == "edge" else 0.0)
        shift = float(wrap(circular_mean(edges) - sweep))
        args = (side["edges"], side["outputs"], run["half"], t)
        options = {"start": run["start"], "span": UI / 4}
        fits = {"model": fit_switching(grid, model, *args, **options),
                "window": fit_switching(grid, averaged, *args, **options),
                "raw": fit_switching(t, run["vdiff"], *args, **options)}
        points[name] = {kind: (offset + shift, matched)
                        for kind, (offset, matched) in fits.items()}
        points["clock_shift"][name] = shift
    return points


def fit_switching(t, vdiff, edges, outputs, half, output_t=None, start=0.0, span=UI / 2):
    """Offset from a latch clock crossing to the decision, common to the outputs, and the share
    of readings it matches.

    Each output is read once a 4 GHz cycle at the phase farthest from its transitions, and
    matched to vdiff read at the crossing some whole number of UIs before plus the offset (the
    number that matches best). At a transition that vdiff, read at the offset, and the output
    disagree on, the output holds either the bit after the transition (the sampler decided
    later than the offset) or the one before it (earlier), as vdiff half a UI after and before
    says. The offset returned is the one at which the later and the earlier disagreements are
    as many, so that the model reads as many transitions late as the samplers do; with no
    disagreement anywhere between two offsets, it is the middle of them. The outputs lie on
    output_t (default t); readings count from start on, and the offsets searched lie within
    span of the crossing.
    """
    t_output = t if output_t is None else output_t
    cycle = 4 * UI
    offsets = np.arange(-span, span, 0.25e-12)
    later = np.zeros(len(offsets))
    earlier = np.zeros(len(offsets))
    agree = np.zeros(len(offsets))
    readings = 0
    for output in outputs:
        cross = measure.crossings(t_output, output, half)
        cross = cross[cross > start]
        if len(cross) < 2:
            raise spice.SimulationError("a DEMUX output does not switch in the sweep")
        phase = np.sort(np.mod(cross, cycle))
        gaps = np.diff(np.concatenate([phase, [phase[0] + cycle]]))
        middle = np.mod(phase[np.argmax(gaps)] + gaps.max() / 2, cycle)
        end = min(t[-1], t_output[-1])
        times = np.arange(np.ceil(start / cycle) + 1, np.floor(end / cycle)) * cycle
        times = times + middle
        times = times[(times < end - UI) & (times > edges[0] + 24 * UI)]
        values = measure.sample_bits(t_output, output, times, half)
        best = None
        for back in range(1, 24):
            index = np.searchsorted(edges, times) - back
            if index.min() < 0:
                break
            read = edges[index][None, :] + offsets[:, None]
            model = np.interp(read, t, vdiff) > 0
            score = np.mean(model == values[None, :], axis=1)
            if best is None or score.max() > best[0].max():
                best = (score, read, model)
        if best is None:
            raise spice.SimulationError("the sweep holds too few latch clock crossings")
        score, read, model = best
        before = np.interp(read - UI / 2, t, vdiff) > 0
        after = np.interp(read + UI / 2, t, vdiff) > 0
        wrong = (model != values[None, :]) & (before != after)
        later += np.sum(wrong & (values[None, :] == after), axis=1)
        earlier += np.sum(wrong & (values[None, :] == before), axis=1)
        agree += score * len(values)
        readings += len(values)
    # later falls and earlier rises with the offset; where they are even
    surplus = later - earlier
    even = offsets[surplus == 0]
    if even.size:
        offset = float(even.mean())
    else:
        first = int(np.argmax(surplus < 0))
        if surplus[0] < 0 or surplus[-1] > 0:
            raise spice.SimulationError("the samplers decide beyond the offsets searched")
        low, high = surplus[first - 1], surplus[first]
        offset = float(offsets[first - 1] + (offsets[first] - offsets[first - 1]) * low
                       / (low - high))
    matched = float(np.interp(offset, offsets, agree / readings))
    return offset, matched


def _make_runs(bench, names, trim, groups, workers, edge):
    """The named block runs, `workers` ngspice runs at a time, each in a process of its own so
    that its CPU time is its own: {name: (result, wall, cpu)}."""
    def folder(name):
        path = bench.folder / name
        path.mkdir(exist_ok=True)
        return path

    calls = {f"clocks_{group[0]}": (clock_sweep, bench, group, edge) for group in groups}
    calls.update({
        "fit": (prbs_run, bench, trim, fit_bits(), "fit"),
        "aperture": (demux.aperture, folder("aperture"), bench.name),
        "offset": (demux.offset_budget, folder("offset"), bench.name),
        "sensitivity": (demux.sensitivity, folder("sensitivity"), bench.name),
        "wake": (idle.wake, bench)})
    context = multiprocessing.get_context("fork")
    made = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        # the longest runs first, in calls' order
        jobs = {name: pool.submit(timed, *calls[name]) for name in calls if name in names}
        for name, job in jobs.items():
            made[name] = job.result()
    return made


def block_runs(bench, workers=BLOCK_WORKERS, edge=False, lane=True):
    """Every block run at the bench's corner, each made here, and the figures the lane and the
    model take.

    With lane, the switching points through the channel (crossing_run) are made once the runs
    that place them are there, and each side's phases carry its own. Without lane, that run is
    left out and the phases are the latch clocks' crossings: a shift common to every code's data
    and edge phase moves only the code on which the loop settles, not the model's margin or wake
    figures (the lane bench prints the two sides' switching points, whose difference such a
    shift leaves out).
    """
    groups = np.array_split(np.arange(SWEPT_CODES), CODE_RUNS)
    names = [f"clocks_{g[0]}" for g in groups]
    names += ["fit", "aperture", "offset", "sensitivity", "wake"]
    # the decoder's listing, made here once for the workers to inherit
    pi.code_levels(0, bench.folder)
    made = {"term": timed(trim_codes, bench)}
    trim = made["term"][0][2]
    made.update(_make_runs(bench, names, trim, groups, workers, edge))
    results = {name: made[name][0] for name in made}
    window = window_of(results["aperture"])
    response = fit_response(results["fit"], window)
    sweeps = [results[f"clocks_{group[0]}"] for group in groups]
    instants = np.concatenate([sweep["instants"] for sweep in sweeps])
    instants = np.concatenate([instants, instants + UI])
    phases = np.array([circular_mean(row) for row in instants[:, :4]])
    if lane:
        code = crossing_code(phases, results["aperture"]["aperture_p50_ps"] * 1e-12,
                             response["middle"])
        made["crossing"] = timed(crossing_run, bench, trim, code, response["middle"])
        results["crossing"] = made["crossing"][0]
    runs = {name: made[name][1:] for name in made}
    ohms, margins, trim = results["term"]

    if lane:
        points = crossing_points(results["crossing"], window, response["response"], phases)
    else:
        points = {side: {"model": (0.0, None), "window": (0.0, None), "raw": (0.0, None)}
                  for side in ("data", "edge")}
    skew, skew_spread = blocks.skews(instants)
    sigma = results["offset"]["sampler_offset_3sigma_mv"] / 3 * 1e-3
    data, edge_point = points["data"]["model"][0], points["edge"]["model"][0]
    return {"ohms": ohms, "replica_margin": margins, "trim": trim,
            "offset": data, "offset_raw": points["data"]["raw"][0],
            "edge_offset": edge_point, "edge_offset_raw": points["edge"]["raw"][0],
            "points": points if lane else None,
            "crossing_code": results["crossing"]["code"] if lane else None,
            "response": response, "fit_run": results["fit"],
            "phases": phases,
            "data_phase": blocks.side_phases(instants[:, :4], data, frontend.TX_DELAY),
            "edge_phase": blocks.side_phases(instants[:, 4:], edge_point, frontend.TX_DELAY),
            "sampler_skew": skew, "skew_spread": skew_spread,
            "offset_sigma": sigma, "offset_seed": OFFSET_SEED,
            "sampler_offset": np.random.default_rng(OFFSET_SEED).normal(0.0, sigma, 8),
            "sensitivity": results["sensitivity"]["sensitivity_mv"] * 1e-3,
            "aperture": results["aperture"]["aperture_aperture_ps"] * 1e-12,
            "window_middle": results["aperture"]["aperture_p50_ps"] * 1e-12,
            "pi_settle": max(sweep["settle"] for sweep in sweeps),
            "clock_start": results["wake"]["clock_wake"],
            "bias_settle": results["wake"]["bias_wake"],
            "runs": runs, "block_cpu": sum(made[name][2] for name in made)}


def print_blocks(bench, blocks):
    """Each block run's times and the model's figures from them."""
    for name, (wall, cpu) in blocks["runs"].items():
        print(f"# block run {name}: {wall:.0f} s, ngspice {cpu:.0f} cpu s")
    response = blocks["response"]
    fit, raw = response["fit"], response["waveform_fit"]
    print(f"# {bench.corner['name']}, schematic: the response fitted on the front end's PRBS15 "
          f"run (seed {FIT_SEED:#x}) over bits {fit['first']} to {fit['last']} ({fit['bits']}), "
          f"a table of {FIT_HISTORY} bits' history, {FIT_PRECURSORS} "
          f"pre-cursors and {FIT_MEMORY} bits of memory; residual {fit['rms'] * 1e3:.2f} mV rms, "
          f"{fit['worst'] * 1e3:.2f} mV worst, averaged by the window ({raw['rms'] * 1e3:.2f} "
          f"and {raw['worst'] * 1e3:.2f} mV without); the run's eye "
          f"{response['eye']['height'] * 1e3:.1f} mV, {response['eye']['width_ui']:.3f} UI, "
          f"its middle {response['middle'] * 1e12:.1f} ps after launch")
    points = " ".join(f"{x * 1e12:.2f}" for x in response["window"].points)
    print(f"# window: 0, 10, 50, 90 and 100 % at {points} ps from its 50 % point, which lies "
          f"{blocks['window_middle'] * 1e12:.2f} ps from the latch clock crossing in the window "
          f"run; skews spread {blocks['skew_spread'] * 1e12:.2f} ps over the codes")
    skews = " ".join(f"{x * 1e12:.2f}" for x in blocks["sampler_skew"])
    print(f"# sampler skews (ps, data q0..q3, edge q0..q3): {skews}")
    if blocks["points"] is not None:
        points = blocks["points"]
        print(f"# trim code {blocks['trim']}; switching points through the channel, the edge side "
              f"at code {blocks['crossing_code']} and the data side at code "
              f"{(blocks['crossing_code'] + CROSSING_SHIFT) % CODES}, against the model's "
              f"response / the run's input averaged by the window / the input itself, ps "
              f"(share of readings matched):")
        for side in ("data", "edge"):
            print(f"#   {side}: " + " / ".join(
                f"{points[side][kind][0] * 1e12:.2f} ({points[side][kind][1]:.3f})"
                for kind in ("model", "window", "raw")) +
                f"; the run's latch clocks cross {points['clock_shift'][side] * 1e12:.2f} ps "
                f"after the sweep's")
    else:
        print(f"# trim code {blocks['trim']}; no switching-point run: the phases are the latch "
              f"clocks' crossings")
    gap = wrap(blocks["edge_phase"] - blocks["data_phase"] - UI / 2)
    print(f"# edge less data phase less half a UI: {np.min(gap) * 1e12:.2f} to "
          f"{np.max(gap) * 1e12:.2f} ps")
    print(f"response_fit_rms_mv = {fit['rms'] * 1e3:.2f}")
    print(f"response_fit_worst_mv = {fit['worst'] * 1e3:.2f}")
    print(f"response_latency_ps = {response['middle'] * 1e12:.1f}")
    print(f"offset_sigma_mv = {blocks['offset_sigma'] * 1e3:.3f}")
    print(f"sensitivity_mv = {blocks['sensitivity'] * 1e3:.2f}")
    print(f"aperture_10_90_ps = {blocks['aperture'] * 1e12:.2f}")
    print(f"pi_settle_ps = {blocks['pi_settle'] * 1e12:.1f}")
    print(f"clock_start_ns = {blocks['clock_start'] * 1e9:.3f}")
    print(f"bias_settle_ns = {blocks['bias_settle'] * 1e9:.2f}")
    print(f"block_cpu_s = {blocks['block_cpu']:.0f}")


def source_digest(root=ROOT):
    """The first 16 hex digits of a SHA-256 over SOURCES' files (each path and its bytes), and
    how many files it covers."""
    root = pathlib.Path(root)
    files = sorted({path for pattern in SOURCES for path in root.glob(pattern)})
    if not files:
        raise ValueError(f"no source file under {root}")
    digest = hashlib.sha256()
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16], len(files)


def made_from(root=ROOT):
    digest, count = source_digest(root)
    return f"sha256 {digest} of {count} files, benches/blockruns.py SOURCES"


def board_name(board):
    """The board's netlist as a parameter file names it: from the tree's root when within it."""
    board = pathlib.Path(board).resolve()
    return str(board.relative_to(ROOT)) if board.is_relative_to(ROOT) else str(board)


def write_params(bench, blocks, path):
    """The model's parameter file (model/README.md) from the block runs at bench's corner."""
    command = f"python3 benches/lane.py --corner {bench.corner['name']} --write-params {path}"
    board = board_name(bench.board)
    if pathlib.Path(bench.board) != frontend.BOARD:
        command += f" --board {board}"
    response = blocks["response"]
    sampled, raw = response["response"], response["waveform"]
    params = {
        "corner": bench.corner["name"],
        "source": (f"generated by `{command}` from block runs at {bench.corner['name']}, "
                   f"schematic, through the board {board} (sha256 "
                   f"{hashlib.sha256(pathlib.Path(bench.board).read_bytes()).hexdigest()[:16]} of "
                   f"its netlist); the responses fitted on the front end's PRBS15 run (seed "
                   f"{FIT_SEED:#x}), bits "
                   f"{response['fit']['first']} to {response['fit']['last']}, the samplers' "
                   f"averaged by the window run's window; sampler_offset is a normal draw of "
                   f"offset_sigma, seed "
                   f"{blocks['offset_seed']}; cmp_offset is the comparator's without mismatch"
                   + (f"; the phases carry the switching points through the channel, "
                      f"{blocks['offset'] * 1e12:.2f} ps (data) and "
                      f"{blocks['edge_offset'] * 1e12:.2f} ps (edge)"
                      if blocks["points"] is not None else
                      "; the phases leave out the switching point")),
        "ui": UI,
        "response_reference": sampled.reference,
        "response_table": sampled.table.tolist(),
        "response_pre": sampled.pre.tolist(),
        "response_post": sampled.post.tolist(),
        "waveform_table": raw.table.tolist(),
        "waveform_pre": raw.pre.tolist(),
        "waveform_post": raw.post.tolist(),
        "window": response["window"].points,
        "data_phase": [float(x) for x in blocks["data_phase"]],
        "edge_phase": [float(x) for x in blocks["edge_phase"]],
        "sampler_skew": [float(x) for x in blocks["sampler_skew"]],
        "sampler_offset": [float(x) for x in blocks["sampler_offset"]],
        "offset_sigma": blocks["offset_sigma"],
        "sensitivity": blocks["sensitivity"],
        "pi_settle": blocks["pi_settle"],
        "bias_settle": blocks["bias_settle"],
        "clock_start": blocks["clock_start"],
        "term_ohms": [[float(p), float(n)] for p, n in blocks["ohms"]],
        "replica_margin": [float(x) for x in blocks["replica_margin"]],
        "cmp_offset": CMP_OFFSET,
        "made_from": made_from(),
    }
    lengths = {"data_phase": CODES, "edge_phase": CODES, "sampler_skew": 8,
               "sampler_offset": 8, "term_ohms": 16, "replica_margin": 16}
    for key, length in lengths.items():
        if len(params[key]) != length:
            raise ValueError(f"{key} holds {len(params[key])} values, not {length}")
    flat = [params[k] for k in params if k not in ("corner", "source", "made_from")]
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
