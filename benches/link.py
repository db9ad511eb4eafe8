"""The link: the project's transmitter, the board AC-coupled, and the receiver slice on transistors
on the codes its logic found (architecture, section 11.3; design review R40 to R43).

The link is the lane (benches/lane.py) with its transmitter swapped: its block runs through the
channel (the front end's PRBS15 fit run and the switching-point run) and its whole deck are driven
by the link's transmitter through the Bench's transmitter hook (lib/decks.py), so the model, the
logic trained on it (Icarus) and the codes are the link's own, made here. The bits are PRBS7 as in
the lane, and the figures are the lane's (lane_figures) with the transmitter's supply added to the
energy and the receiver's common mode read at its pads.

The transmitter is tx_slice on transistors (Slice, the default), its timing measured first in two
runs of it alone; or, with --transmitter behavioural, the architecture's behavioural first step, an
SST's levels: each pad a PWL source from 0 to vdd behind 50 ohm with a 200 fF pad (x cscale, as
the specification's pad), its FFE as the segmented driver's: ten slices, each on the main tap, the
pre-cursor tap (the next bit, turned) or the post-cursor tap (the bit before, turned), so that the
source's level is vdd times the share of slices pulling up.

What was run (schematic receiver): the behavioural first step at tt, ss and ff, each whole (0 of
128 bits in error at each, main tap and pre -0.2; 928, 917 and 1021 cpu s). With tx_slice the
transmitter's timing runs at tt sent every bit of 17 bytes (the driver's cells of the driver's
branch at code 8), but its fit run through the transmitter (32.8 ns simulated) was stopped
unfinished after 45 minutes: tx_drv's netlist is about 14000 equations, 43 cpu s a simulated ns
alone, so no link through it has run whole.

AC coupling (design review R40): a capacitor of COUPLING a side between the transmitter's pad and
the board. Its corner with the 100 ohm of a side's loop (the source's 50 ohm and the termination's
50 ohm to its centre tap) is 1 / (2 pi 100 ohm 100 nF) = 16 kHz, a time constant of 10 us: over
PRBS7's longest run (7 UI, 0.44 ns) the droop is 4e-5 of the step, and over PRBS31's (31 UI) 2e-4.
The capacitors start charged: the transmitter's pads are held at vdd / 2 by .ic in the operating
point (no uic), while the board and the receiver's pads behind the capacitors take the operating
point the receiver's own centre-tap divider gives them, which is its own common mode; the run
checks that the common mode at rxp and rxn holds within 0.50 to 0.60 V.

    python3 benches/link.py [--corner tt] [--plot doc/link_eye_tt.png] [--workers 2]
                            [--ffe auto|pre|post|both] [--workdir DIR]
"""
import argparse
import pathlib
import pickle
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blockruns  # noqa: E402
import frontend  # noqa: E402
import lane  # noqa: E402
import logic  # noqa: E402
import model_bench  # noqa: E402
from lib import clocks, measure, prbs, spice  # noqa: E402
from lib import decks as lib_decks  # noqa: E402
from lib.decks import (LOGIC_EDGE, LOGIC_OHMS, OUTPUT_LOAD, Bench, in_processes,  # noqa: E402
                       timed)
from model import params as model_params  # noqa: E402

UI = prbs.UI

# the transmitter: 50 ohm a side (the SST's calibrated impedance), a 200 fF pad a side scaled
# as the specification's pad, edges as the bench transmitter's
TX_OHMS = 50
TX_PAD = "{200f*cscale}"
TX_EDGE = frontend.TX_EDGE
# the segmented driver's slices, and the FFE settings the architecture gives (section 11.3):
# a tap of -0.2 is 2 of the 10 slices on the pre-cursor tap, -0.3 is 3 on the post-cursor tap
SLICES = 10
FFE = {"main": (0, 0), "pre": (2, 0), "post": (0, 3), "both": (2, 3)}
# the coupling capacitors (the module's docstring gives the corner and the droop)
COUPLING = 100e-9
# the receiver's common-mode range at its pads (architecture, section 11.3)
COMMON_RANGE = (0.50, 0.60)


def ffe_levels(bits, pre, post, slices=SLICES):
    """The share of slices pulling up the p pad at each bit: the main tap's slices on the bit,
    pre slices on the next bit turned and post slices on the bit before turned. The bits before
    the first and after the last are taken as the first and the last."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if pre < 0 or post < 0 or pre + post >= slices:
        raise ValueError(f"{pre} pre and {post} post slices leave no main tap of {slices}")
    following = np.concatenate([bits[1:], bits[-1:]])
    before = np.concatenate([bits[:1], bits[:-1]])
    main = slices - pre - post
    return (main * bits + pre * (1 - following) + post * (1 - before)) / slices


def pwl_text(levels, high, edge, delay, ui):
    """PWL text of a source that takes levels[k] * high from delay + k ui, each change a linear
    ramp of edge / 0.8 (edge 10 to 90 %) centred on its boundary; the first level held from 0."""
    ramp = edge / 0.8
    if ramp >= ui:
        raise ValueError(f"edge {edge} gives a ramp of {ramp}, not shorter than the UI {ui}")
    times, values = [0.0], [levels[0] * high]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = delay + k * ui
            times += [start - ramp / 2, start + ramp / 2]
            values += [levels[k - 1] * high, levels[k] * high]
    times.append(delay + len(levels) * ui)
    values.append(levels[-1] * high)
    printed = [float(f"{t:.10g}") for t in times]
    if any(b <= a for a, b in zip(printed, printed[1:])):
        raise ValueError("PWL times collide once printed")
    pairs = [f"{t:.10g} {v:.10g}" for t, v in zip(times, values)]
    return "PWL(\n" + "\n".join("+ " + " ".join(pairs[k:k + 4])
                                 for k in range(0, len(pairs), 4)) + "\n+ )"


def coupled_channel(vdd, p="txp", n="txn"):
    """The coupling capacitors from the transmitter's pads p and n to the board, the board to
    rxp and rxn, and the capacitors' start: the transmitter's side held at vdd / 2 in the
    operating point; the board's side takes the receiver's own common mode there."""
    return [f"ccoupp {p} chp {COUPLING:g}", f"ccoupn {n} chn {COUPLING:g}",
            "xboardp chp rxp board", "xboardn chn rxn board",
            f".ic v({p})={vdd / 2:.6g} v({n})={vdd / 2:.6g}"]


class Behavioural:
    """The architecture's behavioural first step: each pad a source from 0 to vdd behind
    TX_OHMS, the level the share of the segmented driver's slices pulling up (ffe_levels), a
    200 fF pad, and the AC-coupled board. Its bits leave the sources at their launch, as the
    bench transmitter's do (lead 0)."""

    lead = 0.0
    probes = ["v(txp_s)", "v(txn_s)", "v(txp)", "v(txn)", "v(rxp)", "v(rxn)"]

    def __init__(self, vdd, setting="main"):
        if setting not in FFE:
            raise ValueError(f"FFE setting {setting!r} is not one of {sorted(FFE)}")
        self.vdd = vdd
        self.setting = setting
        self.pre, self.post = FFE[setting]

    def __call__(self, bits, ui=UI, delay=frontend.TX_DELAY):
        levels = ffe_levels(bits, self.pre, self.post)
        lines = [f"vtxp txp_s 0 {pwl_text(levels, self.vdd, TX_EDGE, delay, ui)}",
                 f"vtxn txn_s 0 {pwl_text(1 - levels, self.vdd, TX_EDGE, delay, ui)}",
                 f"rtxp txp_s txp {TX_OHMS}", f"rtxn txn_s txn {TX_OHMS}",
                 f"ctxp txp 0 {TX_PAD}", f"ctxn txn 0 {TX_PAD}"]
        return lines + coupled_channel(self.vdd)

    def supply_current(self, extra):
        """The driver's supply current, as lib/measure.energy_per_bit reads a source's (a load
        draws a negative current), from the probes: with a share s of the slices pulling up
        (the source at s vdd) and the pad at v, the slices up draw s (vdd - v) / TX_OHMS from
        vdd, the crowbar through the slices pulling down among it."""
        source_p, source_n, pad_p, pad_n = extra[:4]
        drawn = sum(s / self.vdd * (self.vdd - v) / TX_OHMS
                    for s, v in ((source_p, pad_p), (source_n, pad_n)))
        return -drawn

    def receiver_pads(self, extra):
        return extra[4], extra[5]

    def short(self):
        return "behavioural SST levels, main tap"

    def describe(self):
        pre, post = self.pre / SLICES, self.post / SLICES
        return (f"behavioural SST levels (0 to vdd behind {TX_OHMS} ohm, {SLICES} slices: "
                f"pre -{pre:.1f}, post -{post:.1f})")


# the transistor transmitter (tx_slice): its own copy of the bench's 8 GHz I pair (the levels,
# edges and 50 ohm of lib/clocks.py, so that it does not load the receiver's), its divider reset
# let go TX_RELEASE clock periods after its clock starts (between edges, as the lane's RELEASE of
# 0.3 ns is 2.4 periods), bytes from flops launched TX_CLOCK_TO_Q after each rise of its ck2, the
# FFE select bits and the pull-up and pull-down codes from flops, all behind lib/decks.py's 100 ohm
# with 20 ps edges. Its clock starts TX_CLOCK_BASE after the grid's origin and moves with the
# grid's delay, so that bit n leaves the pads a fixed time after its launch on the grid at any UI
# (the switching-point run's UI is longer by its vernier: Slice.clock_delay)
TX_CIRCUITS = ("tx_ck2cmos", "tx_mux2", "tx_ser", "tx_slice")
# the driver's own cells; until they are in this tree the deck holds a bench stand-in of each
# (standin_drv, STANDIN_PAD) and every figure says so
TX_DRIVER = ("tx_drv", "tx_pad")
TX_RELEASE = 2.4
TX_CLOCK_TO_Q = 30e-12
TX_CLOCK_BASE = 125e-12
# without the driver bench's calibrated codes (its bench is not in this tree), the pull-up and the
# pull-down take the middle of their 16 codes, 37.5 and 27.5 fins a leg (tx_drv's table); the
# driver's own op at tt put code 7 at 50.5 ohm a side
TX_MID_CODE = 8
# the timing runs: the transmitter alone, its pads AC-coupled into 50 ohm a side to a source at
# the receiver's common mode, long enough for its divider to start and TIMING_BYTES bytes to
# leave the pads (136 bits, every PRBS7 pattern and a byte more); with its
# bytes held the run stops HELD_STOP after the clock's start: at tt ck2 first rose 1.87 ns after
# it and ran at 8 UI from there, so the run holds six or more of its rises
TIMING_BYTES = 17
TIMING_COMMON = frontend.TX_COMMON
HELD_STOP = 5.5e-9
TIMING_TAIL = 1.5e-9


STANDIN_PAD = """.subckt tx_pad txp txn padp padn vdd vss
* bench stand-in for the driver's pad: 200 fF a side x cscale (the specification's pad), 1 ohm
rwp txp padp {1*rscale}
rwn txn padn {1*rscale}
cpp padp vss {200f*cscale}
cpn padn vss {200f*cscale}
.ends"""


def standin_missing():
    """The driver's cells not in the tree, for which the deck holds a stand-in."""
    return [cell for cell in TX_DRIVER if not (ROOT / "circuits" / f"{cell}.sp").is_file()]


def _device(name, drain, gate, source, model, fins):
    return (f"{name} {drain} {gate} {source} {source} {model} l=21n nfin={fins} "
            f"asej={{{fins}*aj}} adej={{{fins}*aj}} psej={{{fins}*pj}} pdej={{{fins}*pj}}")


def _inverter(name, a, y, fins):
    return [_device(f"n{name}n", y, a, "vss", "nmos_lvt", fins),
            _device(f"n{name}p", y, a, "vdd", "pmos_lvt", fins)]


def standin_drv(pre, post):
    """A bench stand-in of tx_drv on transistors, not the driver: the slices of each tap grouped,
    each a 1-fin inverter input, a pre-driver of 4 and 16 fins a slice and a pmos and nmos leg
    (35 and 27 fins a slice) in series with 250 ohm, a nominal 500 ohm slice; the select and
    code pins are read by no device (the taps are laid out from the bench's setting, the legs
    nominal), and the inputs of the slices on other taps load each tap pin as inverters."""
    pins = " ".join(f"s{k}" for k in range(2 * SLICES))
    taps = {"m": SLICES - pre - post, "e": pre, "l": post}
    lines = [f".subckt tx_drv mp mn ep en lp ln {pins} u0 u1 u2 u3 d0 d1 d2 d3 txp txn vdd vss",
             "* bench stand-in (benches/link.py), not the driver: the slices grouped by tap"]
    # txp's legs take mp and the complements of the pre and post taps, en and ln
    sides = {"txp": {"m": "mp", "e": "en", "l": "ln"}, "txn": {"m": "mn", "e": "ep", "l": "lp"}}
    for pin in ("mp", "mn", "ep", "en", "lp", "ln"):
        idle = SLICES - taps[pin[0]]
        if idle:
            lines += _inverter(f"idle_{pin}", pin, f"i_{pin}", idle)
    for side, tap_pins in sides.items():
        for tap, pin in tap_pins.items():
            n = taps[tap]
            if not n:
                continue
            k = f"{side}_{tap}"
            lines += _inverter(f"a_{k}", pin, f"a_{k}", n)
            lines += _inverter(f"b_{k}", f"a_{k}", f"b_{k}", 4 * n)
            lines += _inverter(f"c_{k}", f"b_{k}", f"g_{k}", 16 * n)
            lines += [_device(f"nup_{k}", f"o_{k}", f"g_{k}", "vdd", "pmos_lvt", 35 * n),
                      _device(f"ndn_{k}", f"o_{k}", f"g_{k}", "vss", "nmos_lvt", 27 * n),
                      f"rleg_{k} o_{k} {side} {{{250 / n:.6g}*rscale}}"]
    return lines + [".ends"]


def tx_includes(pre=0, post=0):
    """The transmitter's circuit files, each once (a missing one fails), and a stand-in of each
    of the driver's cells not in the tree."""
    paths = [ROOT / "circuits" / f"{cell}.sp" for cell in TX_CIRCUITS]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        raise spice.SimulationError(f"the transmitter's circuits are missing: {', '.join(missing)}")
    lines = []
    for cell in TX_DRIVER:
        path = ROOT / "circuits" / f"{cell}.sp"
        if path.is_file():
            lines.append(f'.include "{path}"')
        elif cell == "tx_drv":
            lines += standin_drv(pre, post)
        else:
            lines += STANDIN_PAD.splitlines()
    return lines + [f'.include "{path}"' for path in paths]


def tx_clock(delay, ui):
    """The transmitter's copy of the bench's I pair at a period of 2 ui from delay, on tx_cip
    and tx_cin behind lib/clocks.py's 50 ohm."""
    low, high = f"{clocks.COMMON - clocks.SWING / 2:.6g}", f"{clocks.COMMON + clocks.SWING / 2:.6g}"
    period = 2 * ui
    width = period / 2 - clocks.EDGE
    lines = []
    for node, (first, second) in (("tx_cip", (low, high)), ("tx_cin", (high, low))):
        lines += [f"v{node} {node}_s 0 pulse({first} {second} {delay:.6g} {clocks.EDGE:.6g} "
                  f"{clocks.EDGE:.6g} {width:.6g} {period:.6g})",
                  f"r{node} {node}_s {node} {clocks.OHMS}"]
    return lines


def flop(node, vdd, times, values):
    """A flop's output on node: a PWL from 0 to vdd changing at times to values, LOGIC_EDGE ramps,
    behind LOGIC_OHMS."""
    points = [(0.0, values[0])]
    for at, before, after in zip(times[1:], values[:-1], values[1:]):
        if after != before:
            points += [(at, before), (at + LOGIC_EDGE, after)]
    if len(points) == 1:
        wave = f"{values[0] * vdd:.6g}"
    else:
        wave = "pwl(" + " ".join(f"{t:.10g} {v * vdd:.6g}" for t, v in points) + ")"
    return [f"v{node} {node}_s 0 {wave}", f"r{node} {node}_s {node} {LOGIC_OHMS}"]


class Slice:
    """The transmitter on transistors (tx_slice) on its own supply vtx, its pads AC-coupled to
    the board. timing: the transmitter's own ck2 as the timing run measured it, the first
    rise that launches a byte (ck2_first, s from the clock's start at the grid's UI) and the
    pads' delay from a byte's launch to its first bit's middle (pad_delay)."""

    probes = ["i(vtx)", "v(txp)", "v(txn)", "v(rxp)", "v(rxn)"]

    def __init__(self, vdd, setting="main", up=TX_MID_CODE, down=TX_MID_CODE, timing=None,
                 load=False):
        if setting not in FFE:
            raise ValueError(f"FFE setting {setting!r} is not one of {sorted(FFE)}")
        self.vdd, self.setting, self.up, self.down = vdd, setting, up, down
        self.pre, self.post = FFE[setting]
        self.timing = timing
        self.load = load
        # the fit run's stop time covers the bits' later start at the pads
        self.lead = 0.0 if timing is None else (TX_CLOCK_BASE + timing["ck2_first"] +
                                                TX_CLOCK_TO_Q + timing["pad_delay"] + UI
                                                - frontend.TX_DELAY)

    def selects(self):
        """s0..s19: slice k's tap from s(2k+1) s(2k), 0 main, 1 pre, 2 post; the pre slices
        first, then the post slices, the rest main."""
        taps = [1] * self.pre + [2] * self.post + [0] * (SLICES - self.pre - self.post)
        return [(taps[k // 2] >> (k % 2)) & 1 for k in range(2 * SLICES)]

    def clock_delay(self, ui, delay):
        """The clock's start: TX_CLOCK_BASE after the grid's origin, moved with the grid's
        delay, less the whole UIs from the clock's start to the pads taken at the new UI, so
        that the pads' bits keep their time from their launch on the grid."""
        span = 0.0 if self.timing is None else self.timing["ck2_first"] + self.timing["pad_delay"]
        return TX_CLOCK_BASE + (delay - frontend.TX_DELAY) - round(span / UI) * (ui - UI)

    def lines(self, bits, ui, delay, timing):
        """The transmitter's deck lines with bytes of bits launched from timing's ck2 rise on."""
        start = self.clock_delay(ui, delay)
        lines = tx_includes(self.pre, self.post) + ["vtx tx_vdd 0 {vdd}"] + tx_clock(start, ui)
        release = start + TX_RELEASE * 2 * ui
        lines += [f"vtx_rst tx_rst_s 0 pwl(0 {self.vdd} {release:.6g} {self.vdd} "
                  f"{release + LOGIC_EDGE:.6g} 0)", f"rtx_rst tx_rst_s tx_rst {LOGIC_OHMS}"]
        bits = np.asarray(bits, dtype=int)
        count = int(np.ceil(len(bits) / 8))
        padded = np.concatenate([bits, np.zeros(8 * count - len(bits), dtype=int)]).reshape(-1, 8)
        if timing is None:
            launches, bytes_ = [0.0], np.zeros((1, 8), dtype=int)
        else:
            first = start + timing["ck2_first"] * ui / UI + TX_CLOCK_TO_Q
            launches = [0.0] + [first + j * 8 * ui for j in range(count)]
            bytes_ = np.concatenate([padded[:1], padded])
        for k in range(8):
            lines += flop(f"tx_b{k}", self.vdd, launches, bytes_[:, k])
        for k, value in enumerate(self.selects()):
            lines += flop(f"tx_s{k}", self.vdd, [0.0], [value])
        for k in range(4):
            lines += flop(f"tx_u{k}", self.vdd, [0.0], [(self.up >> k) & 1])
            lines += flop(f"tx_d{k}", self.vdd, [0.0], [(self.down >> k) & 1])
        pins = (["tx_cip tx_cin tx_rst"] + [f"tx_b{k}" for k in range(8)] + ["tx_ck2"]
                + [f"tx_s{k}" for k in range(2 * SLICES)] + [f"tx_u{k}" for k in range(4)]
                + [f"tx_d{k}" for k in range(4)] + ["txp txn tx_vdd 0 tx_slice"])
        lines.append("xtx " + " ".join(pins))
        lines += [f"cl_tx_ck2 tx_ck2 0 {OUTPUT_LOAD}", "cw_tx_ck2 tx_ck2 0 {cwire}"]
        lines += [f"cw_{net} {net} 0 {{cwire}}" for net in ("tx_cip", "tx_cin")]
        return lines

    def __call__(self, bits, ui=UI, delay=frontend.TX_DELAY):
        if self.timing is None:
            raise ValueError("the transmitter's timing has not been measured")
        return self.lines(bits, ui, delay, self.timing) + coupled_channel(self.vdd)

    def supply_current(self, extra):
        return extra[0]

    def receiver_pads(self, extra):
        return extra[3], extra[4]

    def short(self):
        standins = standin_missing()
        return "tx_slice, main tap" + (f", stand-in {' and '.join(standins)}" if standins else "")

    def describe(self):
        standins = standin_missing()
        text = (f"tx_slice on transistors (pre -{self.pre / SLICES:.1f}, post "
                f"-{self.post / SLICES:.1f}, pull-up code {self.up}, pull-down code {self.down}")
        if standins:
            text += f"; {' and '.join(standins)} are bench stand-ins, not the driver's cells"
        return text + ")"


def timing_run(bench, tx, name, bits=None, timing=None):
    """The transmitter alone, its pads AC-coupled into 50 ohm a side to TIMING_COMMON: its ck2
    and pads. Without timing the bytes are held at 0 (the run reads ck2)."""
    ui, delay = UI, frontend.TX_DELAY
    start = tx.clock_delay(ui, delay)
    if bits is None:
        bits = np.zeros(8, dtype=int)
        tstop = start + HELD_STOP
    else:
        tstop = start + timing["ck2_first"] + len(bits) * ui + TIMING_TAIL
    lines = bench.head(f"transmitter alone, {name}", channel=False) + tx.lines(bits, ui, delay,
                                                                               timing)
    lines += [f"ccoupp txp loadp {COUPLING:g}", f"ccoupn txn loadn {COUPLING:g}",
              f"rloadp loadp cm 50", f"rloadn loadn cm 50", f"vcm cm 0 {TIMING_COMMON}",
              f".ic v(txp)={tx.vdd / 2:.6g} v(txn)={tx.vdd / 2:.6g}"]
    t, ck2, pad, supply = bench.run(lines, name, tstop, ["v(tx_ck2)", "v(txp,txn)", "i(vtx)"],
                                    tmax=lib_decks.TMAX, reltol=lib_decks.RELTOL,
                                    rshunt=lib_decks.RSHUNT)
    return {"t": t, "ck2": ck2, "pad": pad, "supply": supply, "start": start}


def measure_timing(bench, tx):
    """The transmitter's ck2 and its delay from a byte's launch to the pads, from two runs of
    it alone: with its bytes held, the rises of its ck2 (the first that launches a byte is the
    second after the reset is let go, once it runs at 8 UI); then on PRBS7 bytes launched from
    that rise, the delay from each bit's launch (its byte's launch plus its place in the byte
    in UI) to the middle of its eye at the pads, and the bits it sends against those launched."""
    held = timing_run(bench, tx, "tx_ck2")
    rises = measure.crossings(held["t"], held["ck2"], tx.vdd / 2, "rise")
    release = held["start"] + TX_RELEASE * 2 * UI
    rises = rises[rises > release]
    # the first rise from which ck2 runs at 8 UI to the run's end; the byte is launched on the
    # one after it
    steady = np.abs(np.diff(rises) - 8 * UI) <= 2e-12
    late = [k for k in range(len(steady)) if steady[k:].all()]
    if not late or len(rises) - late[0] < 4:
        raise spice.SimulationError("the transmitter's ck2 does not run at 8 UI after its reset")
    timing = {"ck2_first": float(rises[late[0] + 1] - held["start"]), "pad_delay": 0.0}
    bits = prbs.prbs7(TIMING_BYTES * 8, seed=frontend.SEED)
    run = timing_run(bench, tx, "tx_pads", bits, timing)
    first = run["start"] + timing["ck2_first"] + TX_CLOCK_TO_Q
    launches = first + np.arange(len(bits)) * UI
    t, pad = run["t"], run["pad"]
    delays = np.arange(0, t[-1] - launches[-1], 1e-12)
    score = np.array([np.mean((np.interp(launches + d, t, pad) > 0) == bits) for d in delays])
    best = np.flatnonzero(score >= score.max() - 1e-9)
    if score.max() < 1.0:
        raise spice.SimulationError(f"the transmitter's pads match {score.max():.1%} of its bits "
                                    f"at best")
    timing["pad_delay"] = float(np.mean(delays[best]))
    timing["eye_ui"] = float(len(best) * 1e-12 / UI)
    return timing


def lone_bit_cursors(params, middle, span=(-2, 4)):
    """The model's lone bit (sampled response, a one among zeros, less the zeros) at the eye
    middles of the bits around it: {offset: volts}, offset 0 the bit's own."""
    response = model_params.response(params)
    lone = 40
    offsets = np.arange(span[0], span[1] + 1)
    t = (lone + offsets) * params.ui + middle
    one = response.voltage(t, lambda n: (n == lone).astype(int))
    zero = response.voltage(t, lambda n: np.zeros_like(n))
    return dict(zip(offsets.tolist(), (one - zero).tolist()))


def ffe_margin(cursors, setting):
    """The lone bit's main cursor less the sum of the others' magnitudes (peak distortion) with
    the FFE setting's taps laid on it by superposition (the driver's levels are linear in the
    slices; the receiver's front end is not, so this ranks the settings, it does not predict
    the eye)."""
    pre, post = (x / SLICES for x in FFE[setting])
    main = 1 - pre - post
    shaped = {k: main * cursors.get(k, 0.0) - pre * cursors.get(k + 1, 0.0)
              - post * cursors.get(k - 1, 0.0) for k in range(min(cursors) - 1, max(cursors) + 2)}
    return shaped[0] - sum(abs(v) for k, v in shaped.items() if k != 0)


def common_mode(t, p, n, start, stop):
    """The least and greatest of (p + n) / 2 from start to stop."""
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise spice.SimulationError("the common-mode window holds no time point")
    mid = (p[keep] + n[keep]) / 2
    return float(mid.min()), float(mid.max())


def link_run(bench, blocks, trim, ctle, code, plot=None, label=""):
    """The whole link on the codes: lane.run_lane with the bench's transmitter, lane.lane_figures
    on its traces, and the transmitter's energy and the receiver's common mode over the compared
    bits. Returns the figures and the deck's CPU seconds."""
    peak = blocks["response"]["middle"]
    (bits, waves, counts), _, cpu = timed(lane.run_lane, bench, code, trim, ctle, peak)
    figures = lane.lane_figures(bench, bits, waves, peak, blocks, code, None,
                                blocks["edge_phase"][code])
    t = waves[0]
    extra = waves[22:]
    tx = bench.transmitter
    first, count = figures["first"], figures["bits"]
    t0 = frontend.TX_DELAY + first * UI + figures["front"]["middle"] - UI / 2
    stop = t0 + count * UI
    tx_energy = measure.energy_per_bit(t, tx.supply_current(extra), bench.vdd, t0, stop,
                                       bits=count)
    rxp, rxn = tx.receiver_pads(extra)
    low, high = common_mode(t, rxp, rxn, t0, stop)
    if plot:
        sample = np.mod(blocks["phases"][code] + blocks["offset_raw"] - t0, UI) / UI
        title = (f"benches/link.py, {bench.corner['name']}, schematic receiver, {count} bits\n"
                 f"{label}")
        lane.plot_eye(plot, t, waves[1], t0, count, sample, title)
    return {**figures, "counts": counts, "tx_energy": tx_energy, "common": (low, high),
            "window": (t0, stop)}, cpu


def print_link(prefix, run, bench):
    low, high = run["common"]
    energy = run["energy"] + run["tx_energy"]
    print(f"# {prefix}: bits compared from launch {run['first']}, the receiver slice "
          f"{run['energy'] * 1e12:.3f} pJ/bit and the transmitter {run['tx_energy'] * 1e12:.3f} "
          f"pJ/bit over {run['bits']} bits ({run['bits'] // 8} whole DEMUX words of 8 bits), "
          f"the common mode at rxp and rxn {low:.4f} to {high:.4f} V over them")
    print(f"{prefix}_errors = {run['errors']}")
    print(f"{prefix}_bits = {run['bits']}")
    print(f"{prefix}_eye_height_mv = {run['eye']['height'] * 1e3:.1f}")
    print(f"{prefix}_eye_width_ui = {run['eye']['width_ui']:.3f}")
    print(f"{prefix}_energy_pj_bit = {energy * 1e12:.3f}")
    print(f"{prefix}_tx_energy_pj_bit = {run['tx_energy'] * 1e12:.3f}")
    print(f"{prefix}_rx_energy_pj_bit = {run['energy'] * 1e12:.3f}")
    print(f"{prefix}_common_low_v = {low:.4f}")
    print(f"{prefix}_common_high_v = {high:.4f}")
    inside = COMMON_RANGE[0] <= low and high <= COMMON_RANGE[1]
    print(f"{prefix}_common_in_range = {int(inside)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="eye plot to write (main tap alone)")
    parser.add_argument("--workers", type=int, default=2,
                        help="block runs at once, and with 2 or more the two decks at once "
                             "(default %(default)s)")
    parser.add_argument("--transmitter", default="slice", choices=["slice", "behavioural"],
                        help="tx_slice on transistors (default), or the architecture's behavioural "
                             "first step, an SST's levels")
    parser.add_argument("--ffe", default="auto", choices=["auto", "pre", "post", "both"],
                        help="the FFE setting of the second deck (default: from the model's "
                             "lone bit)")
    parser.add_argument("--workdir", default=None, metavar="DIR",
                        help="the run's folder (default build/run/link/CORNER)")
    args = parser.parse_args()
    name = args.corner or "tt"
    if args.workdir:
        folder = pathlib.Path(args.workdir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = spice.workdir("link", None if spice.under_signoff() else name).resolve()
    (folder / "ffe").mkdir(exist_ok=True)
    vdd = spice.corner(None if spice.under_signoff() else name)["vdd"]
    start, cpu_start = time.time(), spice.cpu_seconds()

    if args.transmitter == "slice":
        (folder / "tx").mkdir(exist_ok=True)
        timing = measure_timing(Bench(name, folder / "tx"), Slice(vdd))
        print(f"# the transmitter alone, its pads AC-coupled into 50 ohm a side: its ck2's "
              f"first launching rise {timing['ck2_first'] * 1e12:.1f} ps after its clock starts, "
              f"{timing['pad_delay'] * 1e12:.1f} ps from a byte's launch to its first bit's "
              f"middle at the pads, every bit of {TIMING_BYTES} bytes sent, its eye at the pads "
              f"{timing['eye_ui']:.3f} UI wide on a 1 ps grid")
        print(f"tx_pad_delay_ps = {timing['pad_delay'] * 1e12:.1f}")

        def make(setting):
            return Slice(vdd, setting, timing=timing)
    else:
        def make(setting):
            return Behavioural(vdd, setting)
    timed_tx, cpu_tx = time.time(), spice.cpu_seconds()

    bench = Bench(name, folder, transmitter=make("main"))
    blocks = blockruns.block_runs(bench, workers=args.workers)
    blocks_done, cpu_blocks = time.time(), spice.cpu_seconds()
    print(f"# {bench.corner['name']}: the link's transmitter, {bench.transmitter.describe()}, "
          f"AC-coupled by {COUPLING * 1e9:.0f} nF a side; the receiver slice on transistors")
    blockruns.print_blocks(bench, blocks)
    path = folder / "model_params.json"
    blockruns.write_params(bench, blocks, path)
    params = model_params.load(path)
    code, run = model_bench.lane_code(bench, path)
    trim, ctle = run["trim"], run["ctle_g"]
    if trim != blocks["trim"] or ctle != logic.ctle_code(trim):
        raise spice.SimulationError(f"the logic set trim {trim} and ctle code {ctle} on the model; "
                                    f"the block runs took trim {blocks['trim']}")
    trained, cpu_trained = time.time(), spice.cpu_seconds()
    print(f"# the logic on the link's model: trim {trim}, ctle {ctle}, interpolator {code}, "
          f"locked at word {run['locked_word']} at 0 ppm")
    print(f"trim_code = {trim}")
    print(f"ctle_code = {ctle}")
    print(f"pi_code = {code}")

    cursors = lone_bit_cursors(params, blocks["response"]["middle"])
    margins = {setting: ffe_margin(cursors, setting) for setting in FFE}
    setting = args.ffe
    if setting == "auto":
        setting = max(("pre", "post", "both"), key=lambda s: margins[s])
    text = " ".join(f"{k:+d}: {v * 1e3:.1f}" for k, v in cursors.items())
    print(f"# the model's lone bit (its sampled response, a one among zeros less the zeros) at the "
          f"eye middles of the bits around it, mV: {text}")
    print("# its main cursor less the others' magnitudes with each FFE setting laid on it by "
          "superposition, mV: " + ", ".join(f"{s} {margins[s] * 1e3:.1f}" for s in FFE))
    how = "the largest of those among the three" if args.ffe == "auto" else "given"
    print(f"# the FFE deck: {setting} ({how}), on the codes the logic found on the main tap's "
          f"model")
    # the two decks at once, each in a process of its own (its CPU its own), given what of the
    # block runs lane_figures reads
    ffe_bench = Bench(name, folder / "ffe", transmitter=make(setting))
    read = {"response": {key: blocks["response"][key] for key in ("middle", "window")},
            **{key: blocks[key] for key in ("phases", "offset_raw", "edge_phase")}}
    pickle.dumps(read)
    calls = [(link_run, (bench, read, trim, ctle, code, args.plot, bench.transmitter.short())),
             (link_run, (ffe_bench, read, trim, ctle, code))]
    if args.workers > 1:
        (main_run, main_cpu), (ffe_run, ffe_cpu) = in_processes(calls)
    else:
        (main_run, main_cpu), (ffe_run, ffe_cpu) = [function(*call) for function, call in calls]
    print(f"# the link's deck, main tap alone: {main_cpu:.0f} cpu s, {main_run['launched']} bits "
          f"launched, {main_run['counts']['points']} time points, "
          f"{main_run['counts']['iterations']} iterations")
    print_link("link", main_run, bench)
    print(f"# the link's deck, FFE {setting}: {ffe_cpu:.0f} cpu s, {ffe_run['launched']} bits "
          f"launched, {ffe_run['counts']['points']} time points")
    print(f"link_ffe_setting = {setting}")
    print_link("link_ffe", ffe_run, ffe_bench)

    print(f"# {bench.corner['name']}, schematic receiver, {bench.transmitter.describe()}: "
          f"transmitter timing runs {timed_tx - start:.0f} s, block runs "
          f"{blocks_done - timed_tx:.0f} s, logic on the model {trained - blocks_done:.0f} s, "
          f"the two decks {time.time() - trained:.0f} s")
    print(f"tx_timing_cpu_s = {cpu_tx - cpu_start:.0f}")
    print(f"block_cpu_s_total = {cpu_blocks - cpu_tx:.0f}")
    print(f"logic_cpu_s = {cpu_trained - cpu_blocks:.0f}")
    print(f"link_deck_cpu_s = {main_cpu:.0f}")
    print(f"link_ffe_deck_cpu_s = {ffe_cpu:.0f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
