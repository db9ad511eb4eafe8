"""Block runs on transistors at one corner, and the model's parameters they give: the
termination and replica codes, the front end's response fitted on its own PRBS run, each
interpolator code's latch clock crossings, the sampler's switching point, offset, sensitivity
and window, and the bias and clock wake."""
import collections
import concurrent.futures
import fcntl
import hashlib
import json
import os
import pathlib
import multiprocessing
import pickle
import subprocess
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
from lib.decks import RELEASE, timed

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

# the front end's response (model/response.py): a PRBS7 run through the channel at the corner's
# trim and CTLE codes, loaded by the samplers' input pairs as the DEMUX loads them. Bits from
# FIT_FIRST on are fitted, FIT_BITS of them (a whole period, so every run of up to 7 bits is
# there once); the run has settled from its DC start by then (the lane's eye is settled from
# bit 36). Each bit's window starts FIT_LEAD before half a UI ahead of the middle of the run's eye,
# so that each crossing lies about a quarter UI into the window of the bit it leads to, where the
# transition and the bit before it are in the table: at tt, against windows centred on the eye,
# the model's eye on the fit's own bits came 2.8 % wider than the run's instead of 4.2 %, and on
# the PRBS15 stretch 1.2 % instead of 2.3 %. FIT_PRECURSORS and FIT_MEMORY bits after and before
# reach a sample: the lone bit's pulse fell below 0.1 % of its peak 17 UI after its middle at tt;
# 24 bits of memory against 20 took the residual from 6.50 to 5.74 mV rms and the eye's width
# error to 1.8 % (1.0 % on PRBS15), 30 bits no further. FIT_TAIL covers the flight to the DEMUX
# input (2.50 ns at tt) and the window after the last fitted bit. The run takes time steps of
# FIT_STEP, as the pulse runs did: against 1 ps at tt the fitted tables moved by under 0.6 mV and
# the run's eye by 0.3 mV and 0.0005 UI, for 34 CPU-s against 50
FIT_FIRST = 40
FIT_BITS = prbs.PERIOD
FIT_LEAD = UI / 4
FIT_PRECURSORS = 2
FIT_MEMORY = 24
FIT_TAIL = 3.2e-9
FIT_STEP = "2p"
# the model is checked at tt on a PRBS15 stretch that the fit never saw, as long, from a run of
# its own (model_bench.py)
UNSEEN_SEED = 0x7FFF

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

# switching point: the transmitter's UI is longer by VERNIER; 120 bits give the switching point
# and match of 176 at tt (-3.25 ps, all readings matched), 88 do not (-3.00 ps, 92 %). The steep
# steps straight into the pads flip each decision where the step passes the window's 50 % point,
# which places the window on the latch clock's crossing; the decisions are matched to the DEMUX
# input averaged by that window, and the window carries the channel's slower edges (through the
# channel, 120 bits gave 92 readings that matched over 15 ps of offsets at tt: see
# doc/design-notes.md)
VERNIER = 0.5e-12
VERNIER_BITS = 120
VERNIER_START = 1.5e-9
VERNIER_CODE = 0
# the sweep keeps time steps of 1 ps: 2 ps moved the switching point by -0.125, -0.125 and
# -0.375 ps at tt, ss and ff, and the last turned the lane's interpolator code at ff from 55 to 56.
# With rank2's clock section alone and the bench clocks of lib/clocks.py smooth the switching point is
# the same at all three


# the block runs are kept, each under the digest of all that makes it (KEPT_FILES' contents, the
# corner's settings, the header and leaf netlist that signoff or the bench writes, ngspice's,
# Python's and NumPy's versions), so that the lane and the model bench at one corner make them
# once: the first to start makes the runs it needs while it holds the store's lock, the second
# waits and makes only those still missing. The model bench leaves the switching-point sweep out
# (block_runs' lane) and takes the others as the lane bench made them, and the reverse
KEPT = ROOT / "build" / "blockruns"
KEPT_FILES = ("circuits/*", "channel/*", "signoff/*.toml", "rtl/*.sv", "benches/*.py",
              "benches/*.sv", "benches/lib/*.py", "model/*.py")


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
    bits launched at TX_DELAY + n UI, up to the window after the last fitted bit."""
    tstop = frontend.TX_DELAY + (FIT_FIRST + FIT_BITS) * UI + FIT_TAIL
    bits = np.asarray(bits)[:int(np.ceil(tstop / UI)) + 1]
    lines = bench.head(f"front end, {name} bits")
    lines += frontend.transmitter(bits)
    lines += frontend.frontend_deck_lines(bench.vdd, trim, logic.ctle_code(trim))
    t, vdiff = bench.run(lines, name, tstop, ["v(dp,dn)"], FIT_STEP)
    return {"t": t, "vdiff": vdiff, "bits": bits}


def fit_bits():
    """The PRBS7 bits of the fit run, long enough for it."""
    return prbs.prbs7(FIT_FIRST + FIT_BITS + int(np.ceil(FIT_TAIL / UI)) + 2, seed=SEED)


def unseen_bits():
    """The PRBS15 bits of the check run: its stretch from FIT_FIRST holds none of the fit's
    pattern."""
    return prbs.prbs15(FIT_FIRST + FIT_BITS + int(np.ceil(FIT_TAIL / UI)) + 2, seed=UNSEEN_SEED)


def run_eye(run, first=FIT_FIRST, count=FIT_BITS):
    """The eye of a front-end run over count bits from first, and its middle from the launch of
    the bit it carries (the delay from a bit's launch to its middle)."""
    t, vdiff, bits = run["t"], run["vdiff"], run["bits"]
    launch = frontend.latency(t, vdiff, bits[:first + count], first)
    t0 = frontend.TX_DELAY + first * UI + launch - UI / 2
    eye = measure.eye(t, vdiff, UI, t0, count, bits=bits, lag=first)
    middle = launch + UI * (0.5 * (eye["left_ui"] + eye["right_ui"]) - 0.5)
    return eye, middle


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
        sampled, sampled_fit = model_response.fit(*args, window=window, last=last)
        raw, raw_fit = model_response.fit(*args, last=last)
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


def switching_run(bench, code, trim):
    """The traces that give the decision instant of the data samplers less their clocks'
    crossing (R6, R26): the DEMUX input, the latch clocks' crossings and the four outputs.

    A data-step sweep: the transmitter sends bits that change at 7 boundaries in 8 straight
    into the pads, with a UI longer by VERNIER, so every sampler's instant slides through the
    bits by 4 VERNIER a sample; switching_point finds where the four DEMUX outputs' bits say the
    post-amp's own waveform, averaged by the sampler's window, was read.
    """
    ui = UI + VERNIER
    bits = dense_bits(VERNIER_BITS)
    lines = bench.head("sampler switching point", channel=False)
    lines += frontend.transmitter(bits, ui=ui, channel=False)
    lines += frontend.frontend_deck_lines(bench.vdd, trim, logic.ctle_code(trim), load=False)
    lines += bench.codes(code) + bench.reset(RELEASE) + clocks.smooth(clocks.quadrature())
    lines += demux.rank_clock_section(bench.data_side())
    tstop = frontend.TX_DELAY + VERNIER_BITS * ui
    signals = ["v(dp,dn)", "v(k0_d,k180_d)", "v(k90_d,k270_d)"]
    signals += [f"v(q{k}_d)" for k in range(4)]
    t, vdiff, first, second, *outputs = bench.run(lines, "switching", tstop, signals)
    edges = np.sort(np.concatenate([measure.crossings(t, first), measure.crossings(t, second)]))
    return {"t": t, "vdiff": vdiff, "edges": edges, "outputs": outputs, "half": bench.vdd / 2}


def switching_point(run, window):
    """fit_switching on the sweep's DEMUX input averaged by the sampler's window."""
    t = run["t"]
    grid = np.arange(t[0] - window.times[0], t[-1] - window.times[-1], 0.25e-12)
    averaged = window.average(t, run["vdiff"], grid)
    return fit_switching(grid, averaged, run["edges"], run["outputs"], run["half"], t)


def dense_bits(count, seed=SEED):
    """Bits that change at every boundary but where three PRBS7 bits in a row are ones."""
    source = prbs.prbs7(count + 2, seed=seed)
    hold = source[:-2] & source[1:-1] & source[2:]
    return np.cumsum(1 - hold) % 2


def fit_switching(t, vdiff, edges, outputs, half, output_t=None):
    """Offset from a latch clock crossing to the decision, common to the outputs, and the share
    of readings it matches.

    Each output is read once a 4 GHz cycle at the phase farthest from its transitions, and
    matched to vdiff read at the crossing some whole number of UIs before plus the offset;
    the offsets that match best over all outputs span the decision instant, and their middle
    is returned. The outputs lie on output_t (default t).
    """
    t_output = t if output_t is None else output_t
    cycle = 4 * UI
    offsets = np.arange(-UI / 2, UI / 2, 0.25e-12)
    total = np.zeros(len(offsets))
    readings = 0
    for output in outputs:
        cross = measure.crossings(t_output, output, half)
        cross = cross[cross > VERNIER_START]
        # each sampler sees the dense bits nearly alike a sample apart, so its output flips
        # mainly where the sweep crosses a transition: a handful of times
        if len(cross) < 2:
            raise spice.SimulationError("a DEMUX output does not switch in the sweep")
        phase = np.sort(np.mod(cross, cycle))
        gaps = np.diff(np.concatenate([phase, [phase[0] + cycle]]))
        middle = np.mod(phase[np.argmax(gaps)] + gaps.max() / 2, cycle)
        end = min(t[-1], t_output[-1])
        times = np.arange(np.ceil(VERNIER_START / cycle) + 1, np.floor(end / cycle)) * cycle
        times = times + middle
        times = times[(times < end) & (times > edges[0] + 24 * UI)]
        values = measure.sample_bits(t_output, output, times, half)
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


def kept_digest(bench, edge):
    """SHA-256 over all that makes the block runs at bench's corner (see KEPT)."""
    digest = hashlib.sha256()
    files = sorted({path for pattern in KEPT_FILES for path in ROOT.glob(pattern)
                    if path.is_file()})
    for path in files:
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    # the board the runs go through, which may lie outside the tree (benches' --board)
    digest.update(b"board\0" + pathlib.Path(bench.board).read_bytes() + b"\0")
    # each bench's run has its own copy of these two: the same at one corner but for a comment
    # line that names the bench, so comment lines are left out
    for path in (bench.header, bench.netlist):
        lines = pathlib.Path(path).read_text().splitlines()
        digest.update("\n".join(l for l in lines if not l.startswith("*")).encode() + b"\0")
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    settings = {"corner": bench.corner, "edge": edge, "ngspice": version,
                "python": sys.version, "numpy": np.__version__,
                "signoff": {k: v for k, v in sorted(os.environ.items())
                            if k.startswith("SIGNOFF_")
                            and k not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}}
    digest.update(json.dumps(settings, sort_keys=True, default=str).encode())
    return digest.hexdigest()


def _make_runs(bench, names, trim, groups, workers, edge):
    """The named block runs, `workers` ngspice runs at a time, each in a process of its own so
    that its CPU time is its own: {name: (result, wall, cpu)}."""
    def folder(name):
        path = bench.folder / name
        path.mkdir(exist_ok=True)
        return path

    calls = {"switching": (switching_run, bench, VERNIER_CODE, trim)}
    calls.update({f"clocks_{group[0]}": (clock_sweep, bench, group, edge) for group in groups})
    calls.update({
        "fit": (prbs_run, bench, trim, fit_bits(), "fit"),
        "unseen": (prbs_run, bench, trim, unseen_bits(), "unseen"),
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


def block_runs(bench, workers=BLOCK_WORKERS, edge=False, lane=True, unseen=False):
    """Every block run at the bench's corner and the figures the lane and the model take, the runs
    that the store under KEPT already holds for the same inputs taken from it.

    The edge samplers are the data samplers' circuit: they take the data side's switching point.
    Without lane, the switching-point sweep is left out and the phases are the latch clocks'
    crossings: a shift common to every code's data and edge phase moves only the code on which
    the loop settles, not the model's margin or wake figures. With unseen, the front end's run
    on PRBS15 bits that the fit never sees is made too.
    """
    groups = np.array_split(np.arange(SWEPT_CODES), CODE_RUNS)
    names = ["term"] + (["switching"] if lane else []) + [f"clocks_{g[0]}" for g in groups]
    names += ["fit"] + (["unseen"] if unseen else [])
    names += ["aperture", "offset", "sensitivity", "wake"]
    # the decoder's listing, made here once for the workers to inherit
    pi.code_levels(0, bench.folder)
    KEPT.mkdir(parents=True, exist_ok=True)
    key = kept_digest(bench, edge)
    store = KEPT / f"{bench.corner['name']}_{key[:16]}.pickle"
    with open(KEPT / f"{bench.corner['name']}_{key[:16]}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = pickle.loads(store.read_bytes()) if store.exists() else {}
        made = {}
        if "term" not in kept:
            made["term"] = timed(trim_codes, bench)
        trim = (kept.get("term") or made["term"])[0][2]
        missing = [name for name in names if name not in kept and name not in made]
        made.update(_make_runs(bench, missing, trim, groups, workers, edge))
        if made:
            temporary = store.with_suffix(f".{os.getpid()}")
            temporary.write_bytes(pickle.dumps({**kept, **made}))
            temporary.replace(store)
    results = {name: (made.get(name) or kept[name])[0] for name in names}
    runs = {name: (made.get(name) or kept[name])[1:] for name in names}
    ohms, margins, trim = results["term"]

    window = window_of(results["aperture"])
    response = fit_response(results["fit"], window)
    sweeps = [results[f"clocks_{group[0]}"] for group in groups]
    instants = np.concatenate([sweep["instants"] for sweep in sweeps])
    instants = np.concatenate([instants, instants + UI])
    offset, matched = switching_point(results["switching"], window) if lane else (0.0, None)
    skew, skew_spread = blocks.skews(instants)
    sigma = results["offset"]["sampler_offset_3sigma_mv"] / 3 * 1e-3
    window = results["aperture"]
    return {"ohms": ohms, "replica_margin": margins, "trim": trim, "offset": offset,
            "matched": matched,
            "response": response, "unseen": results.get("unseen"),
            "phases": np.array([circular_mean(row) for row in instants[:, :4]]),
            "data_phase": blocks.side_phases(instants[:, :4], offset, frontend.TX_DELAY),
            "edge_phase": blocks.side_phases(instants[:, 4:], offset, frontend.TX_DELAY),
            "sampler_skew": skew, "skew_spread": skew_spread,
            "offset_sigma": sigma, "offset_seed": OFFSET_SEED,
            "sampler_offset": np.random.default_rng(OFFSET_SEED).normal(0.0, sigma, 8),
            "sensitivity": results["sensitivity"]["sensitivity_mv"] * 1e-3,
            "aperture": results["aperture"]["aperture_aperture_ps"] * 1e-12,
            "window_middle": results["aperture"]["aperture_p50_ps"] * 1e-12,
            "pi_settle": max(sweep["settle"] for sweep in sweeps),
            "clock_start": results["wake"]["clock_wake"],
            "bias_settle": results["wake"]["bias_wake"],
            "runs": runs, "kept": [name for name in names if name not in made],
            "store": store, "block_cpu": sum(made[name][2] for name in made)}


def print_blocks(bench, blocks):
    """Each block run's times and the model's figures from them."""
    for name, (wall, cpu) in blocks["runs"].items():
        if name in blocks["kept"]:
            print(f"# block run {name}: taken from {blocks['store'].relative_to(ROOT)}, made by "
                  f"an earlier run on the same inputs in {wall:.0f} s, ngspice {cpu:.0f} cpu s")
        else:
            print(f"# block run {name}: {wall:.0f} s, ngspice {cpu:.0f} cpu s")
    response = blocks["response"]
    fit, raw = response["fit"], response["waveform_fit"]
    print(f"# {bench.corner['name']}, schematic: the response fitted on the front end's PRBS7 run "
          f"over bits {fit['first']} to {fit['last']} ({fit['bits']}), {FIT_PRECURSORS} "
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
    if blocks["matched"] is not None:
        print(f"# trim code {blocks['trim']}, switching point {blocks['offset'] * 1e12:.2f} ps "
              f"(matched {blocks['matched']:.3f})")
    else:
        print(f"# trim code {blocks['trim']}; no switching-point sweep: the phases are the latch "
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
                   f"its netlist); the responses fitted on the front end's PRBS7 run, bits "
                   f"{response['fit']['first']} to {response['fit']['last']}, the samplers' "
                   f"averaged by the window run's window; sampler_offset is a normal draw of "
                   f"offset_sigma, seed "
                   f"{blocks['offset_seed']}; cmp_offset is the comparator's without mismatch"
                   + ("" if blocks["matched"] is not None else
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
