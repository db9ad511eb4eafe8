"""Idle on transistors: the slice's supply current in idle, the wake of its bias and clocks that
the model takes, the sampling phase kept through an idle on the codes the logic holds and gives,
and the codes the logic keeps and advances."""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from lib import clocks  # noqa: E402
import demux  # noqa: E402
import frontend  # noqa: E402
import logic  # noqa: E402
from lib import measure  # noqa: E402
import pi  # noqa: E402
from lib import spice  # noqa: E402
from lib.decks import Bench, in_processes, timed  # noqa: E402

UI = blocks.UI
CYCLE = blocks.CYCLE
REF_PERIOD = 2e-9
LOGIC_OHMS = 100
LOGIC_EDGE = 20e-12

# rx_seq leaves WAKE_BIAS on the clk_ref edge after its count reaches bias_wait, so idle and
# div_rst fall bias_wait + 1 periods after en rises
BIAS_WAIT = logic.RESETS["waits"] & 0xFFFF
RTL_WAIT = (BIAS_WAIT + 1) * REF_PERIOD

# every release of div_rst in the decks falls a whole number of clk_ref periods after the lane's
# at 0.3 ns, so each meets the 8 GHz clocks at the same phase, as the flops on clk_ref (a division
# of the bench i clock) give it
RELEASE = 0.3e-9

# the chain decks release the clocks WAKE_WAIT after en, not rx_seq's 17 periods: once the bias
# has settled only the interpolator switches, and the 26 ns left out cost 100 to 150 ngspice
# CPU-s a deck. With the full wait the wake deck gave the same bias and clock wake to 1 fs, and
# the phase deck the same phase, at tt. Each run fails when the bias has not settled a clk_ref
# period before its release; `--rtl-wait` runs rx_seq's wait instead.
WAKE_WAIT = 4 * REF_PERIOD
# the data samplers' crossings settle within 0.05 ps 0.8 ns after a release at tt
AFTER = 1.5e-9
# the wake runs the bias and the clocks apart: the bias through the wait on rx_bias and the
# interpolator core it feeds alone; the clocks on the chain from its operating point with the
# bias on, as after rx_seq's full wait, and with rank2's clock section alone
# (demux.rank_clock_section) as in the clock sweeps. The clocks are released at CLOCK_RELEASE,
# a whole number of 8 GHz periods before the release after the wait, and run on to WAKE_AFTER
# past it (ck2 first rises 0.56 to 0.77 ns after it, ff to ss). A release 0.3 ns after the
# operating point started the dividers an 8 GHz period late at ff; 0.8, 1.3 and 2.3 ns gave the
# same clock wake to 0.01 ps at tt, ss and ff. Against the one deck of the whole wake the bias
# wake stayed the same to 1 fs and the clock wake moved by -0.17, -0.28 and -0.25 % at tt, ss
# and ff, for half the CPU of that deck with rank2's clock section alone
CLOCK_RELEASE = RELEASE + 8 * clocks.PERIOD
WAKE_AFTER = 1.0e-9
# chain deck for the phase: brought up a clk_ref period after its operating point, so that the
# chain has settled as it has after rx_seq's bias wait and calibration (released 0.3 ns after
# it, the dividers started an 8 GHz period away from their restart at ff); the clocks run a
# period before the close and the idle lasts one more, which leaves the bias lines at 2 to 13 %
# of their level. The code is the logic's: the one it holds through the idle until AFTER past
# the release, where the crossings are read against those before the idle, then the one it gives
# once the wake advance has landed, read ADVANCED later
BRING_UP = RELEASE + REF_PERIOD
ACTIVE = REF_PERIOD
CHAIN_IDLE = REF_PERIOD
ADVANCED = 1.5e-9

# interpolator code of the wake and slice decks: eight units on each pair, where the phase leans
# most on the tails' currents (the phase deck takes the logic's codes)
CODE = 8
TRIM = logic.DEFAULT_TRIM

# tails that rx_bias feeds beside the chain's own interpolator core, as loads (rx_slice): on vbn
# the replica's buffer (4 fins); on vbl the first CTLE stage (2 x 320), the second and the
# post-amplifier (2 x 344 each) and the q interpolator core (16 x 37)
VBN_FINS = 4
VBL_FINS = 2 * 320 + 2 * 344 + 2 * 344 + 16 * 37
TAIL_VOLTS = 0.25

# slice deck: the current is read over the clk_ref period that ends at the close, after
# ACTIVE_FROM, and over the one that ends at SLICE_STOP, IDLE_SETTLE or more after the close, once
# the bias has let go. A window of a whole period takes out clk_refdiv's ripple at any phase: its
# first rise after the operating point came at 1.5 ns at tt but at 2.17 ns at ss on the gated
# clk_buf4, where windows from the first rises after 1.2 and 5.4 ns held no whole period. At ss
# the bias lines still hold 30 mV at 5.5 ns, and the current is 0.3 % above its level 2 ns on
ACTIVE_FROM = 1.2e-9
SLICE_CLOSE = 3.7e-9
IDLE_SETTLE = 1.7e-9
SLICE_STOP = 7.7e-9

# the chain takes steps set by the local error up to CHAIN_STEP, for a third of the CPU of the
# clock sweeps' fixed 2 ps. Trapezoidal integration on such steps stops on a time step too
# small once the clocks run, and so does gear on steps up to 25 ps after rx_seq's full wait.
# Within one run the data samplers' crossings repeat to 1e-4 ps from cycle to cycle, though
# gear moves them by a picosecond or two from the sweeps' own. The slice stops on a time step
# too small with steps up to 25 ps, and takes least CPU at 5 ps
STEP = "2p"
CHAIN_STEP = "10p"
# the phase deck on the logic's codes (61, then 31 at the stub plant's lock) stopped on a time
# step too small at ff 0.24 ns after the bring-up's release, with steps up to 10 ps and up to
# 8 ps alike; up to 5 ps it runs (151 CPU-s at ff), and its crossings move by 0.013 ps at most
PHASE_STEP = "5p"
SLICE_STEP = "5p"
INTEGRATION = ".options method=gear"

# the bias counts as settled within 1 % of its level before the release, and as started above
SETTLED = 0.01
STARTED = 0.1

TESTBENCH = ROOT / "benches" / "idle_tb.sv"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
# the logic's outputs and loop state that idle_tb prints before the idle and after the wake: the
# loop's (kept, and its phase accumulator and code advanced) and the decoder's
KEPT = ("trim", "ctle_g", "integral")
LOOP = KEPT + ("phase", "code")
DECODER = ("pi_t", "pi_s")
PRINTED = LOOP + DECODER
# rx_cdr's phase accumulator: a 6-bit code above a 12-bit fraction
FRACTION = 12
PHASE_BITS = FRACTION + 6


class BenchError(RuntimeError):
    pass


def logic_source(node, vdd, level, edges):
    """A logic input behind LOGIC_OHMS from level (0 or 1), changing at each (time, level) of
    edges with LOGIC_EDGE ramps."""
    points = [(0.0, level)]
    for time, new in edges:
        if new != points[-1][1]:
            points += [(time, points[-1][1]), (time + LOGIC_EDGE, new)]
    wave = " ".join(f"{t:.9g} {vdd * v:.6g}" for t, v in points)
    return [f"v{node} {node}_s 0 pwl({wave})", f"r{node} {node}_s {node} {LOGIC_OHMS}"]


def transient(bench, lines, name, tstop, signals, largest):
    """Run lines with a transient to tstop in steps of at most largest; (t, *signals)."""
    deck = "\n".join(lines + [
        ".options klu", INTEGRATION, f".save {' '.join(signals)}",
        f".tran {STEP} {tstop:.9g} 0 {largest}",
        ".control", "run", f"wrdata {name}.txt {' '.join(signals)}", ".endc", ".end"]) + "\n"
    spice.run(deck, name, bench.folder, tstop=tstop, data=f"{name}.txt")
    data = spice.read_data(bench.folder / f"{name}.txt", columns=2 * len(signals))
    return measure.traces(data, len(signals))


# clock chain

CHAIN_SIGNALS = ["v(en)", "v(vbn)", "v(vbl)", "v(div_rst)", "v(ck2)", "v(k0_d,k180_d)",
                 "v(k90_d,k270_d)"]


def code_levels(pi_t, pi_s):
    """The interpolator's control nets (pi_t0..pi_t15, pi_si, pi_sq) as 0 or 1, from the logic's
    outputs pi_t (unit k on bit k) and pi_s (bit 0 the i pair's sign, bit 1 the q pair's), as
    rx_slice takes them."""
    if not (0 <= pi_t < 1 << 16 and 0 <= pi_s < 4):
        raise ValueError(f"pi_t {pi_t} or pi_s {pi_s} out of range")
    levels = {f"pi_t{k}": (pi_t >> k) & 1 for k in range(16)}
    return {**levels, "pi_si": pi_s & 1, "pi_sq": (pi_s >> 1) & 1}


def logic_code(vdd, held, given=None):
    """Sources of the interpolator's control nets: held = (pi_t, pi_s) from time 0, changing to
    given = (time, pi_t, pi_s) when given."""
    first = code_levels(*held)
    second = code_levels(*given[1:]) if given else first
    lines = []
    for net, level in first.items():
        edges = [(given[0], second[net])] if given else []
        lines += logic_source(net, vdd, level, edges)
    return lines


def chain_lines(bench, en, idle, div_rst, title, code=None):
    """The data side's clock chain as the clock sweeps run it (Bench.data_side), at CODE or on
    the sources of code (logic_code), with rx_bias and the slice's other tails on vbn and vbl;
    en, idle and div_rst are logic_source arguments (level, edges)."""
    vdd = bench.vdd
    lines = bench.head(title, channel=False) + ["vslice vdd 0 {vdd}"]
    lines += logic_source("en", vdd, *en) + logic_source("div_rst", vdd, *div_rst)
    lines += (bench.codes(CODE) if code is None else code) + clocks.quadrature() + bias_lines()
    # the DEMUX input at the post-amp's output common mode, 20 mV apart, through its loads
    lines += ["vdp dp_s 0 0.51", "rdp dp_s dp 233", "vdn dn_s 0 0.49", "rdn dn_s dn 233"]
    return lines + bench.data_side(logic_source("idle", vdd, *idle))


def bias_lines():
    """rx_bias on en, and the slice's other tails on vbn and vbl."""
    return ["xbias en vbn vbl vdd 0 rx_bias", "cw_vbn vbn 0 {cwire}", "cw_vbl vbl 0 {cwire}",
            f"vtail tail 0 {TAIL_VOLTS}",
            frontend._device("ntails_vbn", "tail", "vbn", "0", "nmos_slvt", VBN_FINS),
            frontend._device("ntails_vbl", "tail", "vbl", "0", "nmos_slvt", VBL_FINS)]


def core_lines(bench, en, title):
    """The bias and what it feeds on the clock chain: rx_bias on en (logic_source arguments),
    the slice's other tails, and the data side's interpolator core at CODE with its clk_buf
    held in idle (Bench.data_side's first two blocks and their wires); the dividers and the
    DEMUX lane behind clk_buf, which idle and div_rst hold still, are left out.

    The bench clocks are behavioural sources of the same trapezoids (clocks.smooth): the pulse
    sources' eight breakpoints a period held this deck, whose bias lines move over nanoseconds,
    to 2399 time points and 7955 Newton iterations at tt; the smooth ones take 846 and 3196
    (6.6 against 14.0 s at ss) and moved the bias wake by +0.09, +0.14 and +0.07 % at tt, ss and
    ff. The clock chain's decks keep the pulse sources: with smooth ones gear stopped on a time
    step too small once the dividers ran."""
    vdd = bench.vdd
    lines = bench.head(title, channel=False) + ["vslice vdd 0 {vdd}"]
    lines += logic_source("en", vdd, *en) + bench.codes(CODE)
    lines += clocks.smooth(clocks.quadrature())
    lines += bias_lines()
    side = bench.data_side(logic_source("idle", vdd, 1, []))
    cells = [line for line in side if line.split()[0] in ("xpii", "xbufi")]
    if len(cells) != 2 or not cells[1].startswith("xbufi pip pin idle bip bin "):
        raise ValueError("the data side's core and clk_buf are not as core_lines reads them")
    nets = {"cip", "cin", "cqp", "cqn", "pip", "pin", "bip", "bin"}
    wires = [line for line in side if line.startswith("cw_") and line.split()[1] in nets]
    return lines + cells + wires + logic_source("idle", vdd, 1, [])


def bias_wake(t, en, vbn, vbl, release, half):
    """Time from en's rise through half to the last instant either bias line lies outside
    SETTLED of its level, the mean over the bench clock period before release; fails when a
    line ends below STARTED, or settles later than a clk_ref period before release."""
    rises = measure.crossings(t, en, half, "rise")
    rises = rises[rises < release]
    if len(rises) != 1:
        raise ValueError(f"en rises {len(rises)} times before the release")
    before = (t >= release - clocks.PERIOD) & (t < release)
    window = (t >= rises[0]) & (t < release)
    if before.sum() < 2 or not window.any():
        raise ValueError("the trace holds no settled bias before the release")
    last = rises[0]
    for line in (vbn, vbl):
        level = float(np.mean(line[before]))
        if level < STARTED:
            raise ValueError(f"the bias did not restart: a line at {level:.3f} V")
        outside = np.flatnonzero(window & (np.abs(line - level) > SETTLED * level))
        if len(outside):
            last = max(last, t[min(outside[-1] + 1, len(t) - 1)])
    if last > release - REF_PERIOD:
        raise ValueError(f"the bias settles {(release - last) * 1e9:.2f} ns before the release, "
                         f"less than a clk_ref period")
    return float(last - rises[0])


def settled_crossings(t, pair_0_180, pair_90_270, stop):
    """Each data sampler's last latch clock crossing before stop, as the clock sweeps read it,
    and the largest move of any from its crossing two cycles earlier."""
    crossings = blocks.sampler_crossings(t, pair_0_180, pair_90_270)
    last = blocks.settled_instants(crossings, [stop], 0.0)[0]
    earlier = blocks.settled_instants(crossings, [stop - 2 * CYCLE], 0.0)[0]
    return last, float(np.max(np.abs(blocks.wrap(last - earlier, CYCLE))))


def wake(bench, wait=WAKE_WAIT):
    """The model's wake from idle, in two runs, as rx_seq's WAKE_BIAS and WAKE_CLOCKS drive it.

    The bias: from the operating point in idle, en rises at RELEASE and the run ends wait later,
    where idle and div_rst fall (core_lines). The clocks: the clock chain (chain_lines) from its
    operating point with the bias on, idle and div_rst falling together at CLOCK_RELEASE, at the
    bench clocks' phase of the release after the wait. Returns the bias wake (en rising to vbn
    and vbl within 1 %), the clock wake (the release to ck2's first rise, as blocks.clock_start
    reads it) and the bias lines' levels.
    """
    release = RELEASE + wait
    half = bench.vdd / 2
    lines = core_lines(bench, (0, [(RELEASE, 1)]), "wake from idle, bias")
    t, en, vbn, vbl = transient(bench, lines, "wake_bias", release, CHAIN_SIGNALS[:3],
                                CHAIN_STEP)
    try:
        bias = bias_wake(t, en, vbn, vbl, release, half)
    except ValueError as exc:
        raise spice.SimulationError(f"wake: {exc}") from None
    levels = {"vbn": float(vbn[t < release][-1]), "vbl": float(vbl[t < release][-1])}
    released = (1, [(CLOCK_RELEASE, 0)])
    lines = chain_lines(bench, (1, []), released, released, "wake from idle, clock chain")
    lines = demux.rank_clock_section(lines)
    t, rst, ck2 = transient(bench, lines, "wake", CLOCK_RELEASE + WAKE_AFTER,
                            CHAIN_SIGNALS[3:5], CHAIN_STEP)
    try:
        clock = blocks.clock_start(t, rst, ck2, half)
    except ValueError as exc:
        raise spice.SimulationError(f"wake: {exc}") from None
    return {"bias_wake": bias, "clock_wake": clock, **levels}


def phase_run(bench, record, wait=WAKE_WAIT):
    """The clock chain brought up as rx_seq does it (en high from the operating point, idle and
    div_rst let go together at BRING_UP), closed into idle (en low, idle and div_rst high) ACTIVE
    later, woken CHAIN_IDLE after that and released wait after en, on the logic's codes of record
    (parse_sequence): the code it holds before the idle until AFTER past the release, then the
    code it gives after the wake advance. Each data sampler's settled crossing before the close,
    AFTER past the release (on the held code) and at the end (on the given code), and their
    largest last move."""
    close = BRING_UP + ACTIVE
    wake_at = close + CHAIN_IDLE
    release = wake_at + wait
    restarted = release + AFTER
    stop = restarted + ADVANCED
    held = tuple(record["before"][name] for name in DECODER)
    given = (restarted,) + tuple(record["after"][name] for name in DECODER)
    controls = (1, [(BRING_UP, 0), (close, 1), (release, 0)])
    lines = chain_lines(bench, (1, [(close, 0), (wake_at, 1)]), controls, controls,
                        "idle and wake, clock chain, the logic's codes",
                        code=logic_code(bench.vdd, held, given))
    # the latch clocks' crossings, as in the clock sweeps: rank2's clock section alone
    lines = demux.rank_clock_section(lines)
    t, en, vbn, vbl, rst, ck2, first, second = transient(bench, lines, "phase", stop,
                                                         CHAIN_SIGNALS, PHASE_STEP)
    try:
        bias_wake(t, en, vbn, vbl, release, bench.vdd / 2)
        before, move_before = settled_crossings(t, first, second, close)
        after, move_after = settled_crossings(t, first, second, restarted - LOGIC_EDGE)
        advanced, move_advanced = settled_crossings(t, first, second, stop)
    except ValueError as exc:
        raise spice.SimulationError(f"phase: {exc}") from None
    return {"before": before, "after": after, "advanced": advanced,
            "move": max(move_before, move_after, move_advanced)}


def phase_shift(before, after):
    """Each sampler's crossing after the wake less before the idle, modulo a UI into
    [-UI/2, UI/2), and the whole UIs it moved by modulo a 4 GHz cycle (a rotation of the
    DEMUX's outputs); the worst shift by size and the largest rotation."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != after.shape or before.size == 0:
        raise ValueError("one crossing before and one after for each sampler are needed")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise ValueError("a crossing is not a finite number")
    moved = blocks.wrap(after - before, CYCLE)
    shifts = blocks.wrap(moved, UI)
    whole = np.rint((moved - shifts) / UI).astype(int)
    worst = int(np.argmax(np.abs(shifts)))
    return {"shifts": shifts, "whole_ui": whole, "worst": float(shifts[worst]),
            "rotation": int(np.max(np.abs(whole)))}


# whole slice

SLICE_SIGNALS = ["i(vslice)", "v(clk_ref)", "v(xslice.vbn)", "v(xslice.vbl)"]


def average_current(t, current, clock, start, stop, half, periods=1):
    """The supply's current, positive into the slice, averaged over the `periods` whole clock
    periods that end at stop. The period is the clock's, the median spacing of its rising
    crossings through half (two at least, anywhere in the trace); a window of whole periods takes
    out the clock's ripple at any phase of the clock. Fails when the window would begin before
    start. current is the supply source's branch current (negative while it feeds the slice)."""
    t, current = measure._trace(t, current)
    _, clock = measure._trace(t, clock)
    if periods < 1:
        raise ValueError("at least one period is needed")
    rises = measure.crossings(t, clock, half, "rise")
    if len(rises) < 2:
        raise ValueError("the clock does not run: fewer than two rising crossings")
    period = float(np.median(np.diff(rises)))
    first, last = stop - periods * period, stop
    if first < start or last > t[-1]:
        raise ValueError(f"{periods} clock periods of {period:.4g} s do not fit between "
                         f"{start:.4g} and {stop:.4g} s")
    grid = np.concatenate([[first], t[(t > first) & (t < last)], [last]])
    charge = np.trapezoid(np.interp(grid, t, current), grid)
    return float(-charge / (last - first))


def slice_run(bench):
    """The whole slice as the lane runs it (trim TRIM, its CTLE code, CODE held by their
    sources, cal_en low), its pads held at a steady one by the bench transmitter without the
    channel: brought up as rx_seq does it (en high from the operating point, idle and div_rst
    let go at RELEASE) and closed into idle at SLICE_CLOSE. The supply current over a clk_ref
    period before the close and once idle, and the bias lines then."""
    vdd = bench.vdd
    controls = (logic_source("en", vdd, 1, [(SLICE_CLOSE, 0)])
                + logic_source("idle", vdd, 1, [(RELEASE, 0), (SLICE_CLOSE, 1)])
                + logic_source("div_rst", vdd, 1, [(RELEASE, 0), (SLICE_CLOSE, 1)]))
    lines = bench.head("idle, whole slice", channel=False)
    lines += frontend.transmitter(np.ones(4, dtype=int), channel=False)
    lines += clocks.quadrature() + bench.slice(CODE, TRIM, logic.ctle_code(TRIM), controls)
    t, supply, clock, vbn, vbl = transient(bench, lines, "slice", SLICE_STOP, SLICE_SIGNALS,
                                           SLICE_STEP)
    half = vdd / 2
    try:
        active = average_current(t, supply, clock, ACTIVE_FROM, SLICE_CLOSE, half)
        idle = average_current(t, supply, clock, SLICE_CLOSE + IDLE_SETTLE, SLICE_STOP, half)
    except ValueError as exc:
        raise spice.SimulationError(f"slice: {exc}") from None
    settle = SLICE_CLOSE + IDLE_SETTLE
    on = t < SLICE_CLOSE
    return {"active": active, "idle": idle,
            "bias_on": (float(vbn[on][-1]), float(vbl[on][-1])),
            "bias_idle": (float(np.interp(settle, t, vbn)), float(np.interp(settle, t, vbl)))}


# logic

def parse_sequence(text):
    """The Icarus run's record: each control's edges as (level, ns), the idle and wake
    requests in ns, the loop's state and the decoder's outputs (PRINTED) before the idle and
    after the wake, and the wake advance."""
    record = {"edges": {"en": [], "idle": [], "div_rst": []}, "before": {}, "after": {}}
    for line in text.splitlines():
        if line.startswith("error"):
            raise BenchError(f"idle_tb: {line}")
        found = re.fullmatch(r"edge (en|idle|div_rst) ([01]) (\d+\.\d+)", line.strip())
        if found:
            record["edges"][found.group(1)].append((int(found.group(2)), float(found.group(3))))
            continue
        found = re.fullmatch(r"(idle_request|wake_request) (\d+\.\d+)", line.strip())
        if found:
            record[found.group(1)] = float(found.group(2))
            continue
        found = re.fullmatch(r"(before|after) (\w+) = (-?\d+)", line.strip())
        if found and found.group(2) in PRINTED:
            record[found.group(1)][found.group(2)] = int(found.group(3))
            continue
        found = re.fullmatch(r"wake_advance = (\d+)", line.strip())
        if found:
            record["wake_advance"] = int(found.group(1))
            continue
        if re.match(r"(edge|before|after|idle_request|wake_request|wake_advance)\b",
                    line.strip()):
            raise BenchError(f"idle_tb printed a garbled line: {line!r}")
    for side in ("before", "after"):
        missing = [name for name in PRINTED if name not in record[side]]
        if missing:
            raise BenchError(f"idle_tb printed no {side} value of {', '.join(missing)}")
    for name in ("idle_request", "wake_request", "wake_advance"):
        if name not in record:
            raise BenchError(f"idle_tb printed no {name}")
    return record


def sequence_times(record):
    """From the record: the close (en falling, idle and div_rst rising, all at once after the
    idle request), the wake (en rising after the wake request) and the release (idle and
    div_rst falling together after it), in seconds; fails when they are not so."""
    edges = record["edges"]

    def first(name, level, after):
        times = [ns for value, ns in edges[name] if value == level and ns > after]
        if not times:
            raise BenchError(f"{name} never goes {level} after {after:.3f} ns")
        return times[0]

    request, woken = record["idle_request"], record["wake_request"]
    close = {name: first(name, level, request)
             for name, level in (("en", 0), ("idle", 1), ("div_rst", 1))}
    if len(set(close.values())) != 1 or close["en"] > woken:
        raise BenchError(f"the close is not one edge before the wake: {close}")
    wake_at = first("en", 1, woken)
    release = {name: first(name, 0, wake_at) for name in ("idle", "div_rst")}
    if len(set(release.values())) != 1:
        raise BenchError(f"idle and div_rst are released apart: {release}")
    return {"close": close["en"] * 1e-9, "wake": wake_at * 1e-9,
            "release": release["idle"] * 1e-9}


def expected_phase(record):
    """rx_cdr's phase accumulator after the first word of the wake: the one before the idle, plus
    that word's integral step and the wake advance, modulo its PHASE_BITS bits."""
    before = record["before"]
    step = before["integral"] + record["wake_advance"]
    return (before["phase"] + step) % (1 << PHASE_BITS)


def changed(record, decode):
    """What the idle broke, by name: each kept output (KEPT) that differs between the word before
    the idle and the first after; "code" when the loop's phase accumulator after that word is
    not the one before plus the integral step and the wake advance (expected_phase), or its code
    not the accumulator's top bits; "pi" when the decoder's outputs a word later are not
    decode(code after), decode giving (pi_t, pi_s) of a code."""
    before, after = record["before"], record["after"]
    broken = [name for name in KEPT if before[name] != after[name]]
    for side in (before, after):
        if side["code"] != side["phase"] >> FRACTION:
            broken.append("code")
            break
    else:
        if after["phase"] != expected_phase(record):
            broken.append("code")
    if (after["pi_t"], after["pi_s"]) != decode(after["code"]):
        broken.append("pi")
    return broken


def decoder_outputs(code, folder):
    """(pi_t, pi_s) that rx_pi_dec gives for code (its Icarus listing, pi.code_levels)."""
    levels = pi.code_levels(code, folder)
    pi_t = sum(levels[f"pi_t{k}"] << k for k in range(16))
    return pi_t, levels["pi_si"] | levels["pi_sq"] << 1


def sequence(folder):
    """rx_logic in Icarus through bring-up, an idle request, 1 us of idle and the wake
    (benches/idle_tb.sv); its parsed record."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "idle_tb.vvp"
    # -s: rtl/ holds the transmitter's logic too, which would otherwise be a second top
    build = subprocess.run(["iverilog", "-g2012", "-s", "idle_tb", "-o", str(image),
                            str(TESTBENCH), *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog: {build.stderr.strip()[-400:]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "idle_tb.log").write_text(run.stdout)
    if run.returncode != 0:
        raise BenchError(f"idle_tb: exit {run.returncode}: {run.stdout[-400:]}")
    return parse_sequence(run.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    parser.add_argument("--rtl-wait", action="store_true",
                        help="release the decks' clocks rx_seq's 17 clk_ref periods after en")
    args = parser.parse_args()

    name = None if spice.under_signoff() and args.corner is None else (args.corner or "tt")
    folder = spice.workdir("idle", None if spice.under_signoff() else name)
    bench = Bench(name or "tt", folder)

    record = sequence(folder / "logic")
    times = sequence_times(record)
    waited = times["release"] - times["wake"]
    if abs(waited - RTL_WAIT) > 1e-12:
        raise BenchError(f"rx_seq releases the clocks {waited * 1e9:.3f} ns after en, not "
                         f"{RTL_WAIT * 1e9:.0f} ns")
    wait = RTL_WAIT if args.rtl_wait else WAKE_WAIT

    # the decoder's listing, made here once for the runs to inherit
    pi.code_levels(CODE, bench.folder)
    runs = in_processes([(timed, (wake, bench, wait)),
                              (timed, (phase_run, bench, record, wait)),
                              (timed, (slice_run, bench))])
    woken, phases, currents = (result for result, _, _ in runs)
    shift = phase_shift(phases["before"], phases["after"])
    advanced = blocks.wrap(phases["advanced"] - phases["after"], CYCLE)
    broken = changed(record, lambda code: decoder_outputs(code, bench.folder))
    share = currents["idle"] / currents["active"]

    print(f"# {bench.corner['name']}, schematic; rx_seq in Icarus: close (en, idle and div_rst "
          f"together) {(times['close'] - record['idle_request'] * 1e-9) * 1e9:.0f} ns after the "
          f"idle request, en {(times['wake'] - record['wake_request'] * 1e-9) * 1e9:.0f} ns "
          f"after the wake request, idle and div_rst released {waited * 1e9:.0f} ns after en; "
          f"the decks release them {wait * 1e9:.0f} ns after en")
    print(f"# wake and slice decks at code {CODE}: bias woken to vbn {woken['vbn']:.4f} V and "
          f"vbl {woken['vbl']:.4f} V")
    before, after = record["before"], record["after"]
    print(f"# phase deck on the logic's codes: {before['code']} (pi_t {before['pi_t']}, pi_s "
          f"{before['pi_s']}) held through the idle, {after['code']} (pi_t {after['pi_t']}, pi_s "
          f"{after['pi_s']}) after the wake advance; crossings move by "
          f"{phases['move'] * 1e12:.3f} ps at most over the two cycles before each reading")
    shifts = " ".join(f"{x * 1e12:+.3f}" for x in shift["shifts"])
    print(f"# phase after the wake less before the idle, data q0..q3: {shifts} ps; the dividers "
          f"restarted {', '.join(str(k) for k in shift['whole_ui'])} UI away")
    moves = " ".join(f"{x * 1e12:+.2f}" for x in advanced)
    print(f"# the wake advance's code step moved the crossings by {moves} ps")
    print(f"# whole slice: bias {currents['bias_on'][0]:.4f} and {currents['bias_on'][1]:.4f} V "
          f"before the close, {currents['bias_idle'][0] * 1e3:.2f} and "
          f"{currents['bias_idle'][1] * 1e3:.2f} mV once idle")
    for deck, (_, wall, cpu) in zip(("wake", "phase", "slice"), runs):
        print(f"# {deck} deck: {wall:.0f} s, ngspice {cpu:.0f} cpu s")
    print("# the logic before the idle and after the wake: " + ", ".join(
        f"{k} {before[k]} {after[k]}" for k in PRINTED) + f"; wake advance "
        f"{record['wake_advance']}, expected phase after {expected_phase(record)}; broken: "
        f"{', '.join(broken) or 'none'}")
    print(f"idle_current_ua = {currents['idle'] * 1e6:.1f}")
    print(f"active_current_ua = {currents['active'] * 1e6:.1f}")
    print(f"idle_share_pct = {100 * share:.2f}")
    print(f"bias_wake_ns = {woken['bias_wake'] * 1e9:.3f}")
    print(f"clock_wake_ns = {woken['clock_wake'] * 1e9:.3f}")
    print(f"phase_shift_ps = {abs(shift['worst']) * 1e12:.3f}")
    print(f"phase_rotation_ui = {shift['rotation']}")
    print(f"codes_changed = {len(broken)}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
