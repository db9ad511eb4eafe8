"""The transmitter slice's transient at a corner, on transistors (schematic): swing, deterministic
jitter and energy at the pads, and every bit in order.

    python3 benches/txser.py --corner tt

The bench 8 GHz I pair (Q unused) drives tx_slice; its dividers leave reset as rx benches let go
of div_rst. A first short run with the bytes held at 0 finds ck2's rising edges (the run's own,
not a computed phase); the second launches PRBS7 bytes on them, each bit from a 100 ohm source
with 30 ps edges LAUNCH after ck2's rise (a flop's clock-to-output), b0 the earliest bit of the
sequence. The driver runs at fixed codes (u = d = 8 unless given), the main tap alone, into a
100 ohm resistor across the pads; a third run sets pre -0.2 and post -0.3 (2 and 3 of the 10
slices) for the energy with FFE. ck2 drives a 2-fin inverter, the logic's clock pin.

Until the driver's own tx_drv and tx_pad are on this branch, the deck holds a stand-in of each
(STANDIN_DRV, STANDIN_PAD) and the figures say so: ten 500 ohm slices a side, each a 1-fin
inverter input on all six tap pins (the pre-driver's input), a three-inverter pre-driver and a
pmos/nmos leg in series with 250 ohm; slices grouped by tap from the s code the bench sets (the
stand-in reads no pins but the taps), codes ignored (nominal legs).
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
CLOCK_STOP = 2.6e-9
# bytes sent; the bits compared and the jitter span start SETTLE_BITS after the first
BYTES = 20
SETTLE_BITS = 16
ENERGY_WORDS = 2
FFE_WORDS = 1
CELLS = ["clk_buf", "div_latch", "clk_div2", "tx_ck2cmos", "tx_mux2", "tx_ser", "tx_slice"]
SLICES = 10

STANDIN_PAD = """.subckt tx_pad txp txn padp padn vdd vss
* bench stand-in for the driver helper's pad: 200 fF a side x cscale, 1 ohm of wire
rwp txp padp 1
rwn txn padn 1
cpp padp vss {200f*cscale}
cpn padn vss {200f*cscale}
.ends"""


def _dev(name, d, g, s, model, fins):
    return (f"{name} {d} {g} {s} {s} {model} l=21n nfin={fins} asej={{{fins}*aj}} "
            f"adej={{{fins}*aj}} psej={{{fins}*pj}} pdej={{{fins}*pj}}")


def _inv(name, a, y, n, p):
    return [_dev(f"n{name}n", y, a, "vss", "nmos_lvt", n), _dev(f"n{name}p", y, a, "vdd",
                                                               "pmos_lvt", p)]


def standin_drv(taps):
    """A bench stand-in of tx_drv with taps = {'m': n, 'e': n, 'l': n} slices per tap."""
    pins = " ".join(f"s{k}" for k in range(20))
    lines = [f".subckt tx_drv mp mn ep en lp ln {pins} u0 u1 u2 u3 d0 d1 d2 d3 txp txn vdd vss",
             "* bench stand-in, not the driver: 10 slices a side grouped by tap"]
    # txp legs from mp, en, ln; txn legs from mn, ep, lp (pre and post drive the complement)
    sides = {"txp": {"m": "mp", "e": "en", "l": "ln"}, "txn": {"m": "mn", "e": "ep", "l": "lp"}}
    for pin in ("mp", "mn", "ep", "en", "lp", "ln"):
        idle = SLICES - taps[pin[0]]
        if idle:
            lines += _inv(f"idle_{pin}", pin, f"i_{pin}", idle, idle)  # unselected slices' inputs
    for side, pins_ in sides.items():
        for tap, pin in pins_.items():
            n = taps[tap]
            if not n:
                continue
            k = f"{side}_{tap}"
            lines += _inv(f"a_{k}", pin, f"a_{k}", n, n)          # 1-fin input a slice
            lines += _inv(f"b_{k}", f"a_{k}", f"b_{k}", 4 * n, 4 * n)
            lines += _inv(f"c_{k}", f"b_{k}", f"g_{k}", 16 * n, 16 * n)
            lines += [_dev(f"nup_{k}", f"o_{k}", f"g_{k}", "vdd", "pmos_lvt", 35 * n),
                      _dev(f"ndn_{k}", f"o_{k}", f"g_{k}", "vss", "nmos_lvt", 27 * n),
                      f"rleg_{k} o_{k} {side} {{{250 / n:.6g}*rscale}}"]
    lines.append(".ends")
    return "\n".join(lines)


def taps_of(pre, post):
    return {"m": SLICES - pre - post, "e": pre, "l": post}


def select_bits(pre, post):
    """s0..s19: slices 0..pre-1 on pre (1), the next post on post (2), the rest on main (0)."""
    codes = [1] * pre + [2] * post + [0] * (SLICES - pre - post)
    return [(codes[k // 2] >> (k % 2)) & 1 for k in range(2 * SLICES)]


def _logic(node, level):
    return [f"v{node} {node}_s 0 {level:.6g}", f"r{node} {node}_s {node} {LOGIC_OHMS}"]


def _cells(folder):
    have = [c for c in ("tx_drv", "tx_pad") if (ROOT / "circuits" / f"{c}.sp").exists()]
    return CELLS + have, [c for c in ("tx_drv", "tx_pad") if c not in have]


def deck(folder, c, up, dn, pre, post, byte_times, bits, tstop, saved):
    cells, standins = _cells(folder)
    vdd = c["vdd"]
    lines = [f"* tx slice, {c['name']}", f".include {spice.header(folder, name=c['name'])}",
             f".include {spice.netlist(folder, cells=cells)}"]
    if "tx_drv" in standins:
        lines.append(standin_drv(taps_of(pre, post)))
    if "tx_pad" in standins:
        lines.append(STANDIN_PAD)
    lines += ["vslice vdd 0 {vdd}"]
    lines += [x for x in clocks.quadrature() if x.split()[1].startswith(("cip", "cin"))]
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
    for k, s in enumerate(select_bits(pre, post)):
        lines += _logic(f"s{k}", s * vdd)
    for bit in range(4):
        lines += _logic(f"u{bit}", vdd * ((up >> bit) & 1)) + _logic(f"d{bit}",
                                                                     vdd * ((dn >> bit) & 1))
    pins = ("cip cin rst " + " ".join(f"b{k}" for k in range(8)) + " ck2 " +
            " ".join(f"s{k}" for k in range(20)) + " u0 u1 u2 u3 d0 d1 d2 d3 padp padn vdd 0")
    lines += [f"xslice {pins} tx_slice", f"rload padp padn {LOAD_OHMS}"]
    lines += _inv("ck2load", "ck2", "ck2l", 2, 2)
    lines = [x.replace(" vss ", " 0 ").replace(" vss", " 0") if x.startswith("nck2load") else x
             for x in lines]
    lines += ["cw_ck2 ck2 0 {cwire}", "cw_rst rst 0 {cwire}"]
    lines += [f".tran 0.5p {tstop:.9g}", ".control", "run", "set wr_singlescale",
              f"wrdata tx.dat {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ck2_rises(folder, c, up, dn):
    """ck2's rising crossings after CLOCK_SETTLE from a short run with the bytes at 0."""
    text = deck(folder, c, up, dn, 0, 0, None, None, CLOCK_STOP, ["v(ck2)"])
    spice.run(text, "clocks", folder, tstop=CLOCK_STOP, data="tx.dat")
    d = spice.read_data(folder / "tx.dat", columns=2)
    rises = measure.crossings(d[:, 0], d[:, 1], c["vdd"] / 2, "rise")
    rises = rises[rises > CLOCK_SETTLE]
    if len(rises) < 2 or abs(rises[1] - rises[0] - 4 * clocks.PERIOD) > 2e-12:
        raise spice.SimulationError(f"ck2 does not run at 2 GHz after {CLOCK_SETTLE:g} s: {rises}")
    return rises[0]


def data_run(folder, c, up, dn, pre, post, first, nbytes, name):
    """The slice on PRBS7 bytes launched on ck2 rises from first; returns t, vdiff, supply
    current, ck2 and the bits sent."""
    bits = prbs.prbs7(8 * nbytes)
    times = first + BYTE * np.arange(nbytes)
    tstop = times[-1] + BYTE + 1.6e-9
    saved = ["v(padp,padn)", "i(vslice)", "v(ck2)"]
    text = deck(folder, c, up, dn, pre, post, times, bits, tstop, saved)
    spice.run(text, name, folder, tstop=tstop, data="tx.dat")
    d = spice.read_data(folder / "tx.dat", columns=4)
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3], bits, times


def eye_figures(t, v, bits, times):
    """Bits in order, swing at the eye centre and the crossings' spread against the UI grid."""
    start = times[0] + 1.0e-9 + SETTLE_BITS * UI
    stop = times[-1] + BYTE
    cross = measure.crossings(t, v, 0.0)
    cross = cross[(cross > start) & (cross < stop)]
    if len(cross) < 30:
        raise spice.SimulationError(f"{len(cross)} zero crossings at the pads")
    # best-fit grid: the circular mean of the crossings' phase in the UI
    phase = np.angle(np.mean(np.exp(2j * np.pi * cross / UI))) / (2 * np.pi) * UI
    resid = cross - phase - UI * np.round((cross - phase) / UI)
    jitter = (resid.max() - resid.min()) / UI
    centres = phase + resid.mean() + UI * (np.arange(np.ceil((start - phase) / UI),
                                                    np.floor((stop - phase) / UI)) + 0.5)
    received = measure.sample_bits(t, v, centres)
    check = measure.compare_bits(received, bits[:prbs.PERIOD])
    levels = np.interp(centres, t, v)
    ones, zeros = levels[received == 1], levels[received == 0]
    return {"errors": check["errors"], "bits": check["bits"], "jitter_ui": jitter,
            "swing_vppd": ones.mean() - zeros.mean(), "eye_height_v": ones.min() - zeros.max(),
            "first_centre": centres[0], "lag": check["lag"], "short": check["short"]}


def figures(folder, corner, up=8, dn=8):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    c = spice.corner(corner)
    _, standins = _cells(folder)
    out = {"standin": " ".join(standins) or "none"}
    cpu = spice.cpu_seconds()
    first = ck2_rises(folder, c, up, dn)
    out["cpu_clocks_s"] = spice.cpu_seconds() - cpu
    cpu = spice.cpu_seconds()
    t, v, i, ck2, bits, times = data_run(folder, c, up, dn, 0, 0, first, BYTES, "main")
    out["cpu_main_s"] = spice.cpu_seconds() - cpu
    eye = eye_figures(t, v, bits, times)
    if eye["short"] or eye["bits"] < prbs.PERIOD:
        raise spice.SimulationError(f"only {eye['bits']} bits compared")
    # whole words on ck2 rises after the pipeline has filled
    rises = measure.crossings(t, ck2, c["vdd"] / 2, "rise")
    w0 = rises[rises > times[0] + 1.5e-9][0]
    energy = measure.energy_per_bit(t, i, c["vdd"], w0, w0 + ENERGY_WORDS * WORD,
                                    bits=32 * ENERGY_WORDS)
    cpu = spice.cpu_seconds()
    nffe = int(round((w0 + FFE_WORDS * WORD - first) / BYTE)) + 1
    t2, v2, i2, ck22, _, _ = data_run(folder, c, up, dn, 2, 3, first, nffe, "ffe")
    out["cpu_ffe_s"] = spice.cpu_seconds() - cpu
    energy_ffe = measure.energy_per_bit(t2, i2, c["vdd"], w0, w0 + FFE_WORDS * WORD,
                                        bits=32 * FFE_WORDS)
    out.update({"tx_swing_vppd": eye["swing_vppd"], "tx_eye_height_v": eye["eye_height_v"],
                "tx_jitter_ui": eye["jitter_ui"], "tx_energy_pj_bit": energy * 1e12,
                "tx_energy_ffe_pj_bit": energy_ffe * 1e12, "tx_bit_errors": eye["errors"],
                "tx_bits_compared": eye["bits"], "ck2_first_rise_ps": first * 1e12})
    out["cpu_s"] = out["cpu_clocks_s"] + out["cpu_main_s"] + out["cpu_ffe_s"]
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--up", type=int, default=8)
    parser.add_argument("--dn", type=int, default=8)
    args = parser.parse_args()
    name = args.corner or spice.corner()["name"]
    result = figures(spice.workdir("txser", name), args.corner, args.up, args.dn)
    for key, value in result.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    if result["tx_bit_errors"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
