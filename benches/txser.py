"""The transmitter slice's transient at a corner, on transistors (schematic): swing, deterministic
jitter and energy at the pads, every bit in order, and the serializer's setup and hold.

    python3 benches/txser.py --corner tt [--up 8 --dn 8]

The bench 8 GHz I pair (Q unused) drives tx_slice; its dividers leave reset as rx benches let go
of div_rst (100 ohm, 30 ps). A first short run with the bytes held at 0 finds ck2's first rise
after CLOCK_SETTLE (the run's own phase, not a computed one); the data run launches PRBS7 bytes
on ck2's rises, each bit from a 100 ohm source with 30 ps edges LAUNCH after the rise (a flop's
clock-to-output), b0 the earliest bit of the sequence, and checks that its own ck2 rises sit on
the clocks run's. The driver runs at fixed codes (u = d = 8 unless given), the main tap alone
for one PRBS7 period (eye, jitter, bits, energy over whole words), then the select bits move to
pre -0.2 and post -0.3 (2 and 3 of the 10 slices) for a word's energy with FFE. The pads see
100 ohm across them; ck2 drives a 2-fin inverter, the logic's clock pin.

With --taps the deck is tx_slice without its driver and pads (the clocks cell), each tap pin on
a stand-in of tx_drv's select-stage inputs (ten slices' 12-fin pmos and nmos gates as one 120-fin
two-stack, enables on, into the ten slices' pre-driver gates), for one PRBS7 period: the main tap
mux's nodes' delays after ck8p's last edge, split by the level two UIs before, and the spread of
the crossings of y - x, mp - mn and the select stage's outputs (about 90 CPU-s a corner, step 3 ps).

Where tx_drv or tx_pad is missing from circuits/, the deck holds a stand-in of each
and prints standin = ...: ten 500 ohm slices a side (a 1-fin inverter input on every tap pin for
each slice, a three-inverter pre-driver, a pmos/nmos leg in series with 250 ohm), five on main,
two that s0 moves to pre and three that s5 moves to post, codes ignored (nominal legs).
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from lib import clocks, measure, prbs, spice  # noqa: E402

UI = 62.5e-12
WORD = 32 * UI
BYTE = 8 * UI
LOGIC_OHMS = 100
LOGIC_EDGE = 30e-12
LAUNCH = 50e-12
RELEASE = 0.3e-9
LOAD_OHMS = 100
# ck2 rises after this are taken as settled (clocks-only run's end)
CLOCK_SETTLE = 1.6e-9
CLOCK_STOP = 2.45e-9
# the pads carry the first byte's bits by this long after its ck2 rise (0.65 ns at tt); the
# eye, jitter and bit check take one PRBS7 period and a bit from there, the main tap alone
LATENCY = 0.8e-9
ENERGY_WORDS = 2
# then the select bits move to pre -0.2 and post -0.3, and a word from FFE_SETTLE on
FFE = (2, 3)
FFE_SETTLE = 0.1e-9
FFE_WORDS = 1
# largest time step: with 3 ps the zero crossings sit 1.03 to 1.13 ps later than with 0.5 ps in
# a 4 ns tt run, at a third of the CPU; 5 ps took the tt jitter from 0.055 to 0.070 UI. The
# clocks run reads ck2's phase alone, to within 3 ps of the data run's (checked there)
# With .options reltol=3e-3 a tt run (codes 7/7) took 909 against 1018 CPU-s with the same
# jitter, swing and energy to 6 digits; not taken, as no 0.5 ps reference was run against it.
# The driver and pads are about nine tenths of the CPU (--taps: 87 CPU-s for 10 ns without them)
STEP = 3e-12
CLOCK_STEP = 5e-12
CELLS = ["clk_buf", "div_latch", "clk_div2", "tx_ck2cmos", "tx_mux2", "tx_ser", "tx_slice"]
SLICES = 10

STANDIN_PAD = """.subckt tx_pad txp txn padp padn vdd vss
* bench stand-in for tx_pad where it is missing: 200 fF a side x cscale, 1 ohm of wire
rwp txp padp 1
rwn txn padn 1
cpp padp vss {200f*cscale}
cpn padn vss {200f*cscale}
.ends"""


def _dev(name, d, g, s, model, fins, bulk=None):
    return (f"{name} {d} {g} {s} {bulk or s} {model} l=21n nfin={fins} asej={{{fins}*aj}} "
            f"adej={{{fins}*aj}} psej={{{fins}*pj}} pdej={{{fins}*pj}}")


def _inv(name, a, y, n, p, supply="vdd"):
    return [_dev(f"n{name}n", y, a, "vss", "nmos_lvt", n), _dev(f"n{name}p", y, a, supply,
                                                               "pmos_lvt", p)]


def standin_drv():
    """A bench stand-in of tx_drv: five slices on main, two that s0 moves from main to pre and
    three that s5 moves from main to post (the bench's select codes), a transmission-gate 2:1
    ahead of each switchable group's pre-driver."""
    pins = " ".join(f"s{k}" for k in range(20))
    lines = [f".subckt tx_drv mp mn ep en lp ln {pins} u0 u1 u2 u3 d0 d1 d2 d3 txp txn vdd vss",
             "* bench stand-in, not the driver: 10 slices a side grouped by tap, on its own",
             "* ammeter vmeas so the bench can tell the serializer and clocks' share",
             "vmeas vdd vdrv 0"]
    # txp legs from mp, en, ln; txn legs from mn, ep, lp (pre and post drive the complement)
    sides = {"txp": {"m": "mp", "e": "en", "l": "ln"}, "txn": {"m": "mn", "e": "ep", "l": "lp"}}
    groups = (("m", 5, None), ("e", 2, "s0"), ("l", 3, "s5"))
    for pin in ("mp", "mn"):
        lines += _inv(f"idle_{pin}", pin, f"i_{pin}", 5, 5, "vdrv")  # the other slices' inputs
    for pin in ("ep", "en", "lp", "ln"):
        lines += _inv(f"idle_{pin}", pin, f"i_{pin}", 10, 10, "vdrv")
    for sel in ("s0", "s5"):
        lines += _inv(f"sel_{sel}", sel, f"{sel}b", 1, 1, "vdrv")
    for side, pins_ in sides.items():
        for tap, n, sel in groups:
            k = f"{side}_{tap}"
            if sel is None:
                src = pins_["m"]
            else:
                src = f"t_{k}"
                main, other = pins_["m"], pins_[tap]
                lines += [_dev(f"ntgmn_{k}", src, f"{sel}b", main, "nmos_lvt", 2 * n, "vss"),
                          _dev(f"ntgmp_{k}", src, sel, main, "pmos_lvt", 2 * n, "vdrv"),
                          _dev(f"ntgon_{k}", src, sel, other, "nmos_lvt", 2 * n, "vss"),
                          _dev(f"ntgop_{k}", src, f"{sel}b", other, "pmos_lvt", 2 * n, "vdrv")]
            lines += _inv(f"a_{k}", src, f"a_{k}", n, n, "vdrv")          # 1-fin input a slice
            lines += _inv(f"b_{k}", f"a_{k}", f"b_{k}", 4 * n, 4 * n, "vdrv")
            lines += _inv(f"c_{k}", f"b_{k}", f"g_{k}", 16 * n, 16 * n, "vdrv")
            lines += [_dev(f"nup_{k}", f"o_{k}", f"g_{k}", "vdrv", "pmos_lvt", 35 * n),
                      _dev(f"ndn_{k}", f"o_{k}", f"g_{k}", "vss", "nmos_lvt", 27 * n),
                      f"rleg_{k} o_{k} {side} {{{250 / n:.6g}*rscale}}"]
    lines.append(".ends")
    return "\n".join(lines)


def select_bits(pre, post):
    """s0..s19: slices 0..pre-1 on pre (1), the next post on post (2), the rest on main (0)."""
    codes = [1] * pre + [2] * post + [0] * (SLICES - pre - post)
    return [(codes[k // 2] >> (k % 2)) & 1 for k in range(2 * SLICES)]


def _logic(node, level):
    return [f"v{node} {node}_s 0 {level:.6g}", f"r{node} {node}_s {node} {LOGIC_OHMS}"]


def _step(node, before, after, at):
    """A logic source from before to after at time at (30 ps edge), through LOGIC_OHMS."""
    if at is None or before == after:
        return _logic(node, before)
    return [f"v{node} {node}_s 0 pwl(0 {before:.6g} {at:.6g} {before:.6g} "
            f"{at + LOGIC_EDGE:.6g} {after:.6g})", f"r{node} {node}_s {node} {LOGIC_OHMS}"]


def _cells():
    have = [c for c in ("tx_drv", "tx_pad") if (ROOT / "circuits" / f"{c}.sp").exists()]
    return CELLS + have, [c for c in ("tx_drv", "tx_pad") if c not in have]


def deck(folder, c, up, dn, byte_times, bits, switch, tstop, saved, step, clocks_only=False):
    """The slice from reset: bytes launched at byte_times (None: held at 0), the main tap
    alone until switch, then pre -0.2 and post -0.3 (switch None: main alone throughout)."""
    cells, standins = _cells()
    vdd = c["vdd"]
    lines = [f"* tx slice, {c['name']}", f".include {spice.header(folder, name=c['name'])}",
             f".include {spice.netlist(folder, cells=cells)}"]
    if clocks_only:
        lines.append(clocks_cell())
    if "tx_drv" in standins and not clocks_only:
        lines.append(standin_drv())
    if "tx_pad" in standins and not clocks_only:
        lines.append(STANDIN_PAD)
    lines += ["vslice vdd 0 {vdd}"]
    lines += clocks.smooth([x for x in clocks.quadrature()
                            if x.split()[1].startswith(("cip", "cin"))])
    lines += [f"vrst rst_s 0 pwl(0 {vdd} {RELEASE:.6g} {vdd} {RELEASE + LOGIC_EDGE:.6g} 0)",
              f"rrst rst_s rst {LOGIC_OHMS}"]
    for b in range(8):
        if byte_times is None:
            lines += _logic(f"b{b}", 0.0)
            continue
        level, points = 0, [(0.0, 0.0)]
        for n, t in enumerate(byte_times):
            new = int(bits[8 * n + b])
            if new != level:
                at = t + LAUNCH
                points += [(at, level * vdd), (at + LOGIC_EDGE, new * vdd)]
                level = new
        text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines += [f"vb{b} b{b}_s 0 pwl({text})", f"rb{b} b{b}_s b{b} {LOGIC_OHMS}"]
    for k, (main, ffe) in enumerate(zip(select_bits(0, 0), select_bits(*FFE))):
        lines += _step(f"s{k}", main * vdd, ffe * vdd, switch)
    for bit in range(4):
        lines += _logic(f"u{bit}", vdd * ((up >> bit) & 1)) + _logic(f"d{bit}",
                                                                     vdd * ((dn >> bit) & 1))
    pins = ("cip cin rst " + " ".join(f"b{k}" for k in range(8)) + " ck2 " +
            " ".join(f"s{k}" for k in range(20)) + " u0 u1 u2 u3 d0 d1 d2 d3 padp padn vdd 0")
    lines += [f"xslice {pins} tx_slice{'_clocks' if clocks_only else ''}",
              f"rload padp padn {LOAD_OHMS}"]
    if clocks_only:
        # the pads hang on the slice's pins alone there: held at 0 through the load
        lines += [f"rpadp padp 0 {LOAD_OHMS}", f"rpadn padn 0 {LOAD_OHMS}"]
    # the logic's clock pin on ck2
    lines += [_dev("nck2ln", "ck2l", "ck2", "0", "nmos_lvt", 2),
              _dev("nck2lp", "ck2l", "ck2", "vdd", "pmos_lvt", 2)]
    lines += ["cw_ck2 ck2 0 {cwire}", "cw_ck2l ck2l 0 {cwire}", "cw_rst rst 0 {cwire}"]
    lines += [f".tran {step:.3g} {tstop:.9g}", ".control", "run",
              "set wr_singlescale",
              f"wrdata tx.dat {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clocks_cell():
    """tx_slice's own netlist without the driver and the pads, as tx_slice_clocks: ck2 does not
    depend on them, and the driver is most of the slice's CPU."""
    text = (ROOT / "circuits" / "tx_slice.sp").read_text()
    body, skip = [], False
    for line in text.splitlines():
        # the driver's and pads' instances, with their continuation lines
        if line.split()[:1] in (["xdrv"], ["xpad"]) or (skip and line.startswith("+")):
            skip = True
            continue
        if line.split()[:1] in (["cw_txp"], ["cw_txn"]):  # the driver's outputs, else afloat
            skip = True
            continue
        skip = False
        body.append(line)
    text = "\n".join(body)
    if "tx_drv" in text.replace("tx_drv's", "") or " tx_pad" in text:
        raise ValueError("tx_slice: the driver or the pads left in the clocks cell")
    return text.replace(".subckt tx_slice ", ".subckt tx_slice_clocks ", 1)


def ck2_rise(folder, c, up, dn):
    """ck2's first rising crossing after CLOCK_SETTLE, from a short run of tx_slice without its
    driver and pads (clocks_cell), the bytes at 0."""
    text = deck(folder, c, up, dn, None, None, None, CLOCK_STOP, ["v(ck2)"], CLOCK_STEP,
                clocks_only=True)
    spice.run(text, "clocks", folder, tstop=CLOCK_STOP, data="tx.dat")
    d = spice.read_data(folder / "tx.dat", columns=2)
    rises = measure.crossings(d[:, 0], d[:, 1], c["vdd"] / 2, "rise")
    rises = rises[rises > CLOCK_SETTLE]
    if len(rises) < 2 or abs(rises[1] - rises[0] - 4 * clocks.PERIOD) > 2e-12:
        raise spice.SimulationError(f"ck2 does not run at 2 GHz after {CLOCK_SETTLE:g} s: {rises}")
    return rises[0]


def eye_figures(t, v, bits, start, stop):
    """Bits in order, swing at the eye centre and the crossings' spread against the UI grid,
    over the UIs whose centres lie in [start, stop]."""
    cross = measure.crossings(t, v, 0.0)
    cross = cross[(cross > start) & (cross < stop)]
    if len(cross) < 30:
        raise spice.SimulationError(f"{len(cross)} zero crossings at the pads")
    # best-fit grid of period UI: the circular mean of the crossings' phase
    phase = np.angle(np.mean(np.exp(2j * np.pi * cross / UI))) / (2 * np.pi) * UI
    resid = cross - phase - UI * np.round((cross - phase) / UI)
    phase += resid.mean()
    resid -= resid.mean()
    centres = phase + UI * (np.arange(np.ceil((start - phase) / UI - 0.5),
                                      np.floor((stop - phase) / UI - 0.5) + 1) + 0.5)
    received = measure.sample_bits(t, v, centres)
    check = measure.compare_bits(received, bits[:prbs.PERIOD])
    levels = np.interp(centres, t, v)
    ones, zeros = levels[received == 1], levels[received == 0]
    return {"errors": check["errors"], "bits": check["bits"], "short": check["short"],
            "lag": check["lag"], "jitter_ui": float(np.ptp(resid) / UI),
            "swing_vppd": float(ones.mean() - zeros.mean()), "phase": float(phase),
            "eye_height_v": float(ones.min() - zeros.max())}


# the serializer's stages: clock, its inputs sent while it is high (mux) and its inputs taken
# as it falls (latch). A mux input must not move while its clock is high; a latch input not
# across its clock's fall. The byte's stage is the setup of architecture section 11.3
STAGES = {
    "byte": ("xslice.k2p", ["b0", "b1", "b2", "b3"], ["b4", "b5", "b6", "b7"]),
    "4g": ("xslice.k4p", ["xslice.xser.p0", "xslice.xser.p1"],
           ["xslice.xser.p2", "xslice.xser.p3"]),
    "8g": ("xslice.ck8n", [], ["xslice.xser.xa", "xslice.xser.xb"]),
}


def margins(t, waves, vdd, start, stop):
    """Setup and hold of each stage in STAGES over its clock's high windows in [start, stop]:
    setup from an input's last move before the window (mux) or the fall (latch), hold from the
    fall to the input's next move."""
    result = {}
    for stage, (clock, muxed, latched) in STAGES.items():
        rises = measure.crossings(t, waves[clock], vdd / 2, "rise")
        falls = measure.crossings(t, waves[clock], vdd / 2, "fall")
        setups, holds = [], []
        for kind, nets in (("mux", muxed), ("latch", latched)):
            for net in nets:
                moves = measure.crossings(t, waves[net], vdd / 2)
                for r in rises[(rises > start) & (rises < stop)]:
                    later = falls[falls > r]
                    if not len(later):
                        continue
                    f = later[0]
                    before, after = moves[moves < f], moves[moves > f]
                    if len(before):
                        setups.append((r if kind == "mux" else f) - before[-1])
                    if len(after):
                        holds.append(after[0] - f)
        if not setups or not holds:
            raise spice.SimulationError(f"stage {stage}: no input moves in the window")
        result[f"ser_{stage}_setup_ps"] = min(setups) * 1e12
        result[f"ser_{stage}_hold_ps"] = min(holds) * 1e12
    return result


def figures(folder, corner, up=8, dn=8):
    """The slice's figures at corner (None: signoff's), from two runs: clocks, then data."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    c = spice.corner(corner)
    vdd = c["vdd"]
    standins = _cells()[1]
    out = {"standin": " ".join(standins) or "none"}
    cpu = spice.cpu_seconds()
    first = ck2_rise(folder, c, up, dn)
    out["cpu_clocks_s"] = spice.cpu_seconds() - cpu

    # launch plan on ck2's period (the run's own ck2 rises are checked against it below)
    start = first + LATENCY
    stop = start + (prbs.PERIOD + 1) * UI
    w_main = first + BYTE * np.ceil((start - first) / BYTE)
    switch = stop + 50e-12
    w_ffe = first + BYTE * np.ceil((switch + FFE_SETTLE - first) / BYTE)
    tstop = w_ffe + FFE_WORDS * WORD + 20e-12
    nbytes = int(np.ceil((tstop - first) / BYTE))
    bits = prbs.prbs7(8 * nbytes)
    times = first + BYTE * np.arange(nbytes)
    saved = ["v(padp,padn)", "i(vslice)", "v(ck2)"]
    if "tx_drv" in standins:
        saved.append("i(v.xslice.xdrv.vmeas)")
    nets = sorted({"xslice.ck8p"} | {n for clock, a, b in STAGES.values() for n in [clock, *a, *b]})
    saved += [f"v({n})" for n in nets]
    cpu = spice.cpu_seconds()
    text = deck(folder, c, up, dn, times, bits, switch, tstop, saved, STEP)
    spice.run(text, "slice", folder, tstop=tstop, data="tx.dat")
    out["cpu_slice_s"] = spice.cpu_seconds() - cpu
    d = spice.read_data(folder / "tx.dat", columns=1 + len(saved))
    t, v, i, ck2 = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    rises = measure.crossings(t, ck2, vdd / 2, "rise")
    lag = np.abs(rises[:, None] - times[None, :]).min(axis=0)
    if lag[times < tstop - BYTE].max() > 3e-12:
        raise spice.SimulationError("ck2 moved from the clocks run's phase")

    first_net = len(saved) - len(nets) + 1
    waves = {n: d[:, first_net + k] for k, n in enumerate(nets)}
    out.update(margins(t, waves, vdd, times[0], stop))
    # the 8 ghz clock's high time less half its period, after tx_ck2cmos (budget 1 ps)
    rises = measure.crossings(t, waves["xslice.ck8p"], vdd / 2, "rise")
    falls = measure.crossings(t, waves["xslice.ck8p"], vdd / 2, "fall")
    rises = rises[(rises > start) & (rises < stop)]
    high = np.array([falls[falls > r][0] - r for r in rises[:-1]])
    out["ck8_duty_error_ps"] = float(np.max(np.abs(high - clocks.PERIOD / 2))) * 1e12
    eye = eye_figures(t, v, bits, start, stop)
    if eye["short"] or eye["bits"] < prbs.PERIOD:
        raise spice.SimulationError(f"only {eye['bits']} bits compared")
    out["eye_start_ps"] = start * 1e12
    out["eye_phase_ps"] = eye.pop("phase") * 1e12
    for key, value in eye.items():
        if key not in ("short", "lag"):
            out[f"tx_{key}" if not key.startswith("tx") else key] = value
    out["tx_bit_errors"] = out.pop("tx_errors")
    out["tx_bits_compared"] = out.pop("tx_bits")

    def energy(current, w0, words):
        return measure.energy_per_bit(t, current, vdd, w0, w0 + words * WORD,
                                      bits=32 * words) * 1e12
    out["tx_energy_pj_bit"] = energy(i, w_main, ENERGY_WORDS)
    out["tx_energy_ffe_pj_bit"] = energy(i, w_ffe, FFE_WORDS)
    if "tx_drv" in standins:
        # vmeas carries the stand-in's current out of its + node: the opposite sign of vslice's
        out["standin_drv_pj_bit"] = energy(-d[:, 4], w_main, ENERGY_WORDS)
        # pJ a bit at 16 Gb/s is 16 mW a pJ
        out["ser_clock_mw"] = (out["tx_energy_pj_bit"] - out["standin_drv_pj_bit"]) * 16
    out["ck2_first_rise_ps"] = first * 1e12
    np.save(folder / "eye.npy", np.stack([t, v]))
    out["cpu_s"] = out["cpu_clocks_s"] + out["cpu_slice_s"]
    return out


TAP_NODES = ["xslice.ck8p", "xslice.xmain.x", "xslice.xmain.y", "xslice.mp", "xslice.mn",
             "xslice.dmp", "xslice.dmn"]


def tap_load(pin):
    """A stand-in of tx_drv's select stage on a tap pin, inside the slice: ten slices' 12-fin
    gates as one 120-fin two-stack (enables on), into the ten slices' 88 fins of pre-driver."""
    return [f"nlp1_{pin} lpm_{pin} vss vdd vdd pmos_slvt l=21n nfin=120",
            f"nlp2_{pin} d{pin} {pin} lpm_{pin} vdd pmos_slvt l=21n nfin=120",
            f"nln2_{pin} d{pin} {pin} lnm_{pin} vss nmos_slvt l=21n nfin=120",
            f"nln1_{pin} lnm_{pin} vdd vss vss nmos_slvt l=21n nfin=120",
            f"nlq_{pin} dd{pin} d{pin} vss vss nmos_slvt l=21n nfin=440",
            f"nlqp_{pin} dd{pin} d{pin} vdd vdd pmos_slvt l=21n nfin=440",
            f"cw_d{pin} d{pin} vss {{cwire}}"]


def spread(t, v, level, start, stop):
    """Peak-to-peak of v's crossings of level about their best-fit UI grid (s)."""
    cross = measure.crossings(t, v, level)
    cross = cross[(cross > start) & (cross < stop)]
    phase = np.angle(np.mean(np.exp(2j * np.pi * cross / UI))) / (2 * np.pi) * UI
    resid = cross - phase - UI * np.round((cross - phase) / UI)
    return float(np.ptp(resid - resid.mean()))


def tap_figures(folder, corner):
    """The main tap mux's pattern dependence without the driver (see the module's text)."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    c = spice.corner(corner)
    vdd = c["vdd"]
    cpu = spice.cpu_seconds()
    first = ck2_rise(folder, c, 8, 8)
    start = first + LATENCY
    stop = start + (prbs.PERIOD + 1) * UI
    tstop = stop + 0.1e-9
    nbytes = int(np.ceil((tstop - first) / BYTE)) + 1
    bits = prbs.prbs7(8 * nbytes)
    times = first + BYTE * np.arange(nbytes)
    text = deck(folder, c, 8, 8, times, bits, None, tstop, [f"v({n})" for n in TAP_NODES],
                STEP, clocks_only=True)
    load = [line for pin in ("mp", "mn", "ep", "en", "lp", "ln") for line in tap_load(pin)]
    i = text.index(".subckt tx_slice_clocks")
    j = text.index(".ends", i)
    text = text[:j] + "\n".join(load) + "\n" + text[j:]
    spice.run(text, "taps", folder, tstop=tstop, data="tx.dat")
    d = spice.read_data(folder / "tx.dat", columns=1 + len(TAP_NODES))
    t = d[:, 0]
    w = {n.split(".")[-1]: d[:, k + 1] for k, n in enumerate(TAP_NODES)}
    edges = measure.crossings(t, w["ck8p"], vdd / 2)
    out = {}
    for node in ("x", "mp", "dmp"):
        v = w[node]
        cross = measure.crossings(t, v, vdd / 2)
        cross = cross[(cross > start) & (cross < stop)]
        delay = np.array([x - edges[edges < x - 2e-12][-1] for x in cross])
        after = np.interp(cross + 5e-12, t, v) > vdd / 2
        before2 = np.interp(cross - 2 * UI + 5e-12, t, v) > vdd / 2
        out[f"{node}_delay_ps"] = float(delay.mean()) * 1e12
        out[f"{node}_delay_pp_ps"] = float(np.ptp(delay)) * 1e12
        # a lone bit before the crossing (its level two UIs back is the new one) less the rest
        out[f"{node}_lone_bit_ps"] = float(delay[after == before2].mean()
                                           - delay[after != before2].mean()) * 1e12
    for name, p, n in (("y_x", "y", "x"), ("mp_mn", "mp", "mn"), ("select", "dmn", "dmp")):
        out[f"{name}_jitter_ui"] = spread(t, w[p] - w[n], 0.0, start, stop) / UI
    out["cpu_s"] = spice.cpu_seconds() - cpu
    return out


def plot_eye(folder, result, name, path):
    """The pads' differential eye over two UIs from this run's waveform (eye.npy)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = np.load(pathlib.Path(folder) / "eye.npy")
    start = result["eye_start_ps"] * 1e-12
    stop = start + (prbs.PERIOD + 1) * UI
    keep = (t >= start) & (t <= stop)
    phase = ((t[keep] - result["eye_phase_ps"] * 1e-12) % (2 * UI)) / UI
    fig, ax = plt.subplots(figsize=(4.5, 3), dpi=100)
    order = np.argsort(t[keep])
    ax.plot(phase[order], v[keep][order], ",", color="tab:blue")
    ax.set_xlabel("UI")
    ax.set_ylabel("padp - padn (V)")
    ax.set_title(f"tx_slice at {name}, main tap, {result['standin']} stand-in\n"
                 f"{result['tx_swing_vppd']:.3f} Vppd, {result['tx_jitter_ui']:.3f} UI pp "
                 f"(schematic)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--up", type=int, default=8)
    parser.add_argument("--dn", type=int, default=8)
    parser.add_argument("--taps", action="store_true",
                        help="the tap muxes without the driver (see the module's text)")
    parser.add_argument("--plot", help="write the pads' eye over the PRBS7 period to this PNG")
    args = parser.parse_args()
    name = args.corner or spice.corner()["name"]
    if args.taps:
        for key, value in tap_figures(spice.workdir("txtaps", name), args.corner).items():
            print(f"{key} = {value:.6g}")
        return
    result = figures(spice.workdir("txser", name), args.corner, args.up, args.dn)
    for key, value in result.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    if args.plot:
        plot_eye(spice.workdir("txser", name), result, name, args.plot)
    if result["tx_bit_errors"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
