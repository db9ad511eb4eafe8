"""Block checks of the DEMUX path at one corner: sampler, dividers, demux4 with rank2, clk_refdiv.

    python3 benches/demux.py [--corner CORNER] [CHECK ...]

prints `name = value` figures (schematic); checks: sampler offset divider chain refdiv.
"""
import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
from lib import clocks  # noqa: E402
import frontend  # noqa: E402
from lib import measure  # noqa: E402
from lib import prbs  # noqa: E402
from lib import spice  # noqa: E402

ROOT = spice.ROOT
UI = 62.5e-12
CLOCK = 2 * UI  # 8 GHz
STEP = 0.5e-12
# the block runs' sampler decks (offset_budget, sensitivity, aperture) take time steps of
# DECISION_STEP: 2 ps gave the same offset sigma, sensitivity and window points as 0.5 ps at tt,
# ss and ff, for about a third of the sensitivity deck's CPU
DECISION_STEP = 2e-12
LEAVES = ["cml_latch", "clk_buf4", "rank2", "clk_refdiv"]
LEVELS = ["div_latch", "clk_div2", "demux4"]
# rx_postamp's 233 ohm loads: the data's source impedance
DATA_OHMS = 233
DATA_SWING = 0.2  # the eye target at ss; the post-amp gives up to 0.5 Vppd
# clk_buf's rail-to-rail 8 GHz outputs
CLOCK_OHMS = 200
CLOCK_EDGE = 12e-12  # 0 to 100 %
CK4 = 2  # rank2's ck4 is k180: its cki edges land mid-window in both ranks
SIGMA_2FIN = 10e-3  # sigma(Vth) = 10 mV * sqrt(2/nfin)
RESOLVED = 0.2  # sampler output, differential, counted as a decision
SAMPLER = ""  # the sampler is cml_latch at its defaults
FOLLOWER = "nin=4 nx=4 nl=2 nt=4 nh=4"  # demux4's slave latch


def data_cm(folder, corner):
    """The post-amp's output common mode at the corner, from the front end's operating point."""
    return frontend.operating_point(folder, corner)["postamp_cm"]


def data_lines(p_text, n_text):
    return [f"vdp d_src 0 {p_text}", f"vdn db_src 0 {n_text}",
            f"rdp d_src d {{{DATA_OHMS}*rscale}}", f"rdn db_src db {{{DATA_OHMS}*rscale}}"]


def clock_lines(name, p, n, period=CLOCK, delay=0.0):
    """A rail-to-rail pair with real edges behind the source impedance."""
    high = period / 2 - CLOCK_EDGE
    timing = f"{delay:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {high:.6g} {period:.6g}"
    return [f"v{name}p {name}_srcp 0 pulse(0 {{vdd}} {timing})",
            f"v{name}n {name}_srcn 0 pulse({{vdd}} 0 {timing})",
            f"r{name}p {name}_srcp {p} {CLOCK_OHMS}", f"r{name}n {name}_srcn {n} {CLOCK_OHMS}"]


def head(folder, corner):
    """Header, leaf netlist (signoff's own under signoff), then the levels."""
    cells = None if spice.under_signoff() and corner is None else LEAVES
    lines = [f".include {spice.header(folder, name=corner)}",
             f".include {spice.netlist(folder, cells=cells)}"]
    return lines + [f'.include "{ROOT / "circuits" / (level + ".sp")}"' for level in LEVELS]


def wire(*nets, vss="0"):
    return [f"cw_{net} {net} {vss} {{cwire}}" for net in nets]


def lane_lines(tag, d, db, ckp, ckn, rst, rsto, cki, ck2, outputs, rank_rst=None,
               supply=None, vss="0", idle=None):
    """SPICE lines of one lane: clk_div2, clk_buf4, demux4 and rank2, with wire loads on the
    nets between them (the caller loads the nets it passes in).

    The data lane takes rst = div_rst, gives rsto to the edge lane's rst, and its ck2 drives
    cki of both lanes; the edge lane's ck2 is left unloaded. rank2's ck4 is the lane's k180, and
    its reset rank_rst (default rst); rx_slice resets both ranks on the data lane's rsto.
    supply maps div, buf, dmx, rank to supply nets ("vdd" by default). idle holds clk_buf4's
    outputs low when high (default vss: never).
    """
    if len(outputs) != 8:
        raise ValueError("rank2 has eight outputs")
    supply = {"div": "vdd", "buf": "vdd", "dmx": "vdd", "rank": "vdd", **(supply or {})}
    c = [f"c{p}_{tag}" for p in (0, 90, 180, 270)]
    k = [f"k{p}_{tag}" for p in (0, 90, 180, 270)]
    q = [f"q{i}_{tag}" for i in range(4)]
    return [f"xdiv_{tag} {ckp} {ckn} {rst} {rsto} {' '.join(c)} {supply['div']} {vss} clk_div2",
            f"xbuf_{tag} {' '.join(c)} {idle or vss} {' '.join(k)} {supply['buf']} {vss} clk_buf4",
            f"xdmx_{tag} {d} {db} {' '.join(k)} {' '.join(q)} {supply['dmx']} {vss} demux4",
            f"xrank_{tag} {' '.join(q)} {k[CK4]} {rank_rst or rst} {cki} {ck2} "
            f"{' '.join(outputs)} {supply['rank']} {vss} rank2"] + wire(*c, *k, *q, vss=vss)


# rank2's capture: the devices that its data inputs and cki drive, and those that these drive in
# turn (220 of its 250). None of them touches ck4 or the toggle behind it, so the runs of the
# clock chain alone (blockruns' clock and switching sweeps, idle's wake) hold rank2's clock
# section: ck4's two inverters, the toggle and the ck2 driver. At tt the data latch clocks'
# crossings of codes 0 to 15 moved by under 0.001 ps, the clock wake by 0.17 % and the switching
# point at ff not at all, for two thirds of the sweeps' CPU
RANK_CAPTURE = ("q0", "q1", "q2", "q3", "cki")
RANK_PORTS = 18  # q0..q3 ck4 rst cki ck2 o0..o7 vdd vss
RANK_OUTPUTS = slice(9, 17)  # o0..o7 on an instance line


def rank_clock_subckt():
    """rank2 less its capture (RANK_CAPTURE and what it drives), as subcircuit rank2_clock with
    rank2's ports: SPICE lines."""
    text = (ROOT / "circuits" / "rank2.sp").read_text().splitlines()
    if any(line.startswith("+") for line in text):
        raise ValueError("rank2 holds a continued line, which rank_clock_subckt cannot read")
    devices = [line.split()[:4] for line in text if line[:1].lower() == "n"]
    driven, grown = set(RANK_CAPTURE), True
    while grown:
        grown = False
        for _, drain, gate, source in devices:
            if gate in driven:
                for net in (drain, source):
                    if net not in ("vdd", "vss") and net not in driven:
                        driven.add(net)
                        grown = True
    lines, kept = [], set()
    for line in text:
        words = line.split()
        if line.startswith(".subckt rank2 "):
            if len(words) != RANK_PORTS + 2:
                raise ValueError("rank2's ports are not those rank_clock_subckt reads")
            line = line.replace(".subckt rank2 ", ".subckt rank2_clock ", 1)
        elif line[:1].lower() == "n":
            if set(words[1:4]) & driven:
                continue
            kept.update(words[1:4])
        elif line[:1].lower() == "c" and words[1] in driven:
            continue
        lines.append(line)
    if not {"ck4", "ck2"} <= kept or kept & driven:
        raise ValueError("rank2's clock section does not reach from ck4 to ck2 apart from its "
                         "capture")
    return lines


def rank_clock_section(lines):
    """Deck lines with every rank2 instance turned into rank2_clock (rank_clock_subckt), whose
    eight outputs then have no driver: their loads are left out."""
    outputs, result = set(), []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("xrank") and words[-1] == "rank2":
            if len(words) != RANK_PORTS + 2:
                raise ValueError(f"a rank2 instance that rank_clock_section cannot read: {line}")
            outputs.update(words[RANK_OUTPUTS])
            line += "_clock"
        result.append(line)
    if not outputs:
        raise ValueError("no rank2 instance in the lines")
    result = [line for line in result
              if not (line[:1].lower() == "c" and len(line.split()) > 2
                      and line.split()[1] in outputs)]
    return result + rank_clock_subckt()


def mean(t, v, keep):
    return np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def transient(deck, name, folder, tstop, vectors):
    tstop = float(f"{tstop:.9g}")
    deck = deck + [f".tran {STEP:.3g} {tstop:.9g}", ".control", "run",
                   f"wrdata {name}.dat {' '.join(vectors)}", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", name, folder, tstop=tstop, data=f"{name}.dat")
    data = spice.read_data(pathlib.Path(folder) / f"{name}.dat", columns=2 * len(vectors))
    t, *values = measure.traces(data, len(vectors))
    return t, values


def sampler(folder, corner=None):
    """The sampler and its slave on a 4 GHz clock: each decision is +-10 mV for the last UI
    before the falling clock edge, after a UI of the other sign at the full 0.5 Vppd."""
    c = spice.corner(corner)
    folder = pathlib.Path(folder)
    period, cycles, cm = 2 * CLOCK, 8, data_cm(folder, corner)
    points = []
    for k in range(cycles):
        edge, sign = k * period + period / 2, (-1) ** k
        points += [(edge - 2 * UI + 2e-12, -sign * 0.25), (edge - UI - 4e-12, -sign * 0.25),
                   (edge - UI + 4e-12, sign * 0.01), (edge + UI - 2e-12, sign * 0.01)]
    points = [(0.0, 0.0)] + sorted(p for p in points if p[0] > 0)
    p_text = "pwl(" + " ".join(f"{t:.6g} {cm + v / 2:.6g}" for t, v in points) + ")"
    n_text = "pwl(" + " ".join(f"{t:.6g} {cm - v / 2:.6g}" for t, v in points) + ")"
    deck = head(folder, corner) + ["vdd vdd 0 {vdd}"] + clock_lines("ck", "ck", "ckb", period)
    deck += data_lines(p_text, n_text) + [
        f"xsample d db ck ckb 0 m mb vdd 0 cml_latch {SAMPLER}",
        f"xslave m mb ckb ck 0 s sb vdd 0 cml_latch {FOLLOWER}",
        f"xnext s sb ck ckb 0 n nb vdd 0 cml_latch {FOLLOWER}"]
    deck += wire("ck", "ckb", "d", "db", "m", "mb", "s", "sb", "n", "nb")
    t, (ck, m, mb, s, sb) = transient(deck, "sampler", folder, cycles * period,
                                      ["v(ck)", "v(m)", "v(mb)", "v(s)", "v(sb)"])
    resolve, swing, errors = [], [], 0
    for edge in measure.crossings(t, ck, c["vdd"] / 2, "fall")[1:]:
        if edge + period / 2 > t[-1]:
            break
        sign = (-1) ** int(round((edge - period / 2) / period))
        window = (t > edge) & (t < edge + period / 2)
        out = sign * (m - mb)[window]
        reached = np.flatnonzero(out >= RESOLVED)
        resolve.append(t[window][reached[0]] - edge if reached.size else np.inf)
        swing.append(out[-1])
        # the slave's decision at the end of its track phase
        errors += int(sign * np.interp(edge + period / 2 - 2e-12, t, s - sb) <= 0)
    return {"sampler_resolve_ps": max(resolve) * 1e12, "sampler_swing_mv": min(swing) * 1e3,
            "sampler_decisions": len(resolve), "sampler_errors": errors,
            "sampler_input_cm_mv": cm * 1e3,
            "power_sampler_uw": sampler_power(folder, corner) * 1e6}


def sampler_power(folder, corner):
    """One sampler's supply power on a 4 GHz clock and a 16 Gb/s PRBS7 at 0.2 Vppd."""
    c = spice.corner(corner)
    period = 2 * CLOCK
    p_text, n_text = prbs.pwl(prbs.prbs7(64), DATA_SWING, data_cm(folder, corner), delay=UI / 2)
    deck = head(folder, corner) + ["vdd vdd 0 {vdd}", "vsample vdd vdd_sample 0"]
    deck += clock_lines("ck", "ck", "ckb", period) + data_lines(p_text, n_text) + [
        f"xsample d db ck ckb 0 m mb vdd_sample 0 cml_latch {SAMPLER}",
        f"xslave m mb ckb ck 0 s sb vdd 0 cml_latch {FOLLOWER}"]
    deck += wire("ck", "ckb", "d", "db", "m", "mb", "s", "sb")
    t, (i,) = transient(deck, "sampler_power", folder, 64 * UI, ["i(vsample)"])
    return mean(t, i, t > period) * c["vdd"]


# the offset and aperture runs look for a decision's flip along a grid in two runs: every
# COARSE-th point and the grid's ends first, then the points between the two first points whose
# decisions differ. Where the decisions change once along the grid, as they must, the flip is the
# one that the whole grid gives, from a quarter of the copies
COARSE = 4
OFFSET_COARSE = 8


def coarse_to_fine(lengths, coarse, decide):
    """Decisions along grids of the given lengths, each changing once, from two runs.

    lengths: {key: number of grid points}; decide({key: [indices]}) runs one deck of those
    points and returns {key: {index: decision}}. The first run takes every coarse-th index and
    the last, the second the indices between the two first-run neighbours whose decisions
    differ. Returns {key: (indices, decisions)} of every point run, in the grid's order; fails
    when a key's first run does not change its decision exactly once.
    """
    first = {key: sorted(set(range(0, n, coarse)) | {n - 1}) for key, n in lengths.items()}
    found = decide(first)
    between = {}
    for key, indices in first.items():
        values = [found[key][i] for i in indices]
        changes = [k for k in range(len(indices) - 1) if values[k] != values[k + 1]]
        if len(changes) != 1:
            raise spice.SimulationError(f"{len(changes)} decision changes for {key} on the "
                                        f"coarse grid")
        low, high = indices[changes[0]], indices[changes[0] + 1]
        if high > low + 1:
            between[key] = list(range(low + 1, high))
    if between:
        for key, decisions in decide(between).items():
            found[key].update(decisions)
    result = {}
    for key in lengths:
        indices = sorted(found[key])
        result[key] = (indices, [found[key][i] for i in indices])
    return result


def offset_budget(folder, corner=None, step=0.25e-3, span=9e-3):
    """The sampler's 3 sigma input offset from a delvtrand step on one device of each pair.

    Copies of the latch, each at its own DC input behind the post-amp's load resistors at its
    output common mode, decide once; the input where the decision flips, on a grid of step over
    +-span (coarse_to_fine), is the offset. A device's offset over its step is its weight; with
    sigma(Vth) = 10 mV * sqrt(2/nfin) a device, the pairs add in quadrature.
    """
    folder = pathlib.Path(folder)
    text = (ROOT / "circuits" / "cml_latch.sp").read_text()
    # a step on each device that moves the decision by several input steps
    shifts = {"nin2": ("nin", 8e-3), "nload1": ("nl", 40e-3), "ncross1": ("nx", 16e-3)}
    lines = []
    for line in text.splitlines():
        if line.startswith(".subckt"):
            line = line.replace("cml_latch", "latch_shift", 1) + "".join(
                f" shift_{d}=0" for d in shifts)
        name = line.split(" ", 1)[0]
        if name in shifts:
            line = line.partition(" ;")[0] + f" delvtrand={{shift_{name}}}"
        lines.append(line)
    (folder / "latch_shift.sp").write_text("\n".join(lines) + "\n")
    sizes = {key: float(text.split(f" {key}=")[1].split()[0]) for key, _ in shifts.values()}
    inputs = np.arange(-span, span + step / 2, step)
    cm = data_cm(folder, corner)
    cases = {"none": ""}
    cases.update({d: f"shift_{d}={shift}" for d, (_, shift) in shifts.items()})
    runs = []

    def decide(requests):
        name = f"offset_budget{'_fine' if runs else ''}"
        runs.append(name)
        copies = [(case, i) for case, indices in requests.items() for i in indices]
        deck = head(folder, corner) + [f".include {folder / 'latch_shift.sp'}",
                                       "vdd vdd 0 {vdd}"]
        deck += _bench_clocks(2 * CLOCK, 100e-12, start_high=True)
        for tag, (case, i) in enumerate(copies):
            v = inputs[i]
            deck += [f"vp{tag} d{tag}_src 0 {cm + v / 2:.6g}",
                     f"vn{tag} db{tag}_src 0 {cm - v / 2:.6g}",
                     f"rp{tag} d{tag}_src d{tag} {{{DATA_OHMS}*rscale}}",
                     f"rn{tag} db{tag}_src db{tag} {{{DATA_OHMS}*rscale}}"]
            deck += _copy_clocks(tag)
            deck += [f"x{tag} d{tag} db{tag} ck{tag} ckb{tag} 0 q{tag} qb{tag} vdd 0 latch_shift "
                     f"{cases[case]}"]
            deck += wire(f"d{tag}", f"db{tag}", f"ck{tag}", f"ckb{tag}", f"q{tag}", f"qb{tag}")
        deck += [f".tran {DECISION_STEP:.3g} 200p", ".control", "run"]
        for tag in range(len(copies)):
            deck += [f"let out{tag} = v(q{tag}) - v(qb{tag})",
                     f"meas tran out{tag} find out{tag} at=200p"]
        deck += [".endc", ".end"]
        measures = spice.run("\n".join(deck) + "\n", name, folder)
        found = {case: {} for case in requests}
        for tag, (case, i) in enumerate(copies):
            if f"out{tag}" not in measures:
                raise spice.SimulationError(f"offset_budget: no value out{tag}")
            found[case][i] = float(np.sign(measures[f"out{tag}"]))
        return found

    try:
        decisions = coarse_to_fine({case: len(inputs) for case in cases}, OFFSET_COARSE, decide)
    except spice.SimulationError as exc:
        raise spice.SimulationError(f"offset_budget: {exc}") from None
    threshold = {}
    for name, (indices, signs) in decisions.items():
        flips = np.flatnonzero(np.diff(signs) != 0)
        if flips.size != 1 or indices[flips[0] + 1] != indices[flips[0]] + 1:
            raise spice.SimulationError(f"offset_budget: {flips.size} decision flips for {name}")
        threshold[name] = (inputs[indices[flips[0]]] + inputs[indices[flips[0]] + 1]) / 2
    figures, variance = {}, 0.0
    for d, (key, shift) in shifts.items():
        weight = abs(threshold[d] - threshold["none"]) / shift
        sigma = SIGMA_2FIN * np.sqrt(2 / sizes[key])
        variance += 2 * (weight * sigma) ** 2  # both devices of the pair
        figures[f"offset_weight_{key}"] = weight
    figures["sampler_offset_3sigma_mv"] = 3 * np.sqrt(variance) * 1e3
    figures["sampler_offset_systematic_mv"] = threshold["none"] * 1e3
    return figures


# sensitivity: the input levels of the ladder, both signs; each copy's sampler decides once on
# the opposite full swing, then on the level after a UI of the opposite full swing
SENSE_LEVELS = np.array([0.25, 0.5, 1, 1.5, 2, 3, 4, 6, 8, 10, 15, 20]) * 1e-3
FULL = 0.25  # half the post-amp's 0.5 Vppd
# aperture: a step of APERTURE_STEP at each time of a 2 ps grid around the clock's fall, on a
# DC of -r times the step; from a 2 ps edge at the source through 233 ohm the step rises in
# 2.5 ps, 10 to 90 %, at the sampler's pins (tt), well inside the 31 ps window it measures.
# The grid of each share r, from the clock's crossing at the source, holds its flip with room
# (r = 0.9, 0.5, 0.1 flip at -29, -7, +2 ps at tt and -42, -10, +3 ps at ss)
APERTURE_STEP = 40e-3
APERTURE_EDGE = 2e-12
# each flip is placed within 1 ps: a grid of 1 ps gave the same window at tt within 1 ps for
# twice the copies. r = 0.3 and 0.7 add the 70 % and 30 % points, so that the model's kernel, the
# derivative of the cumulative weight (model/window.py), follows the window's shape between the
# 10, 50 and 90 % points; each grid spans its two neighbours'
APERTURE_GRID = 2e-12
APERTURE_SPANS = {0.1: (-25e-12, 25e-12), 0.3: (-40e-12, 25e-12), 0.5: (-40e-12, 10e-12),
                  0.7: (-75e-12, 10e-12), 0.9: (-75e-12, -10e-12)}


def _copy_clocks(tag):
    """Rail-to-rail clocks of one copy behind CLOCK_OHMS from the shared bench sources."""
    return [f"rck{tag} ck_src ck{tag} {CLOCK_OHMS}", f"rckb{tag} ckb_src ckb{tag} {CLOCK_OHMS}"]


def _bench_clocks(period, delay, start_high=False):
    high = period / 2 - CLOCK_EDGE
    timing = f"{delay:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {high:.6g} {period:.6g}"
    first, second = ("{vdd}", "0") if start_high else ("0", "{vdd}")
    return [f"vck ck_src 0 pulse({first} {second} {timing})",
            f"vckb ckb_src 0 pulse({second} {first} {timing})"]


def _pwl(points, cm, sign):
    return "pwl(" + " ".join(f"{t:.6g} {cm + sign * v / 2:.6g}" for t, v in points) + ")"


def sensitivity(folder, corner=None):
    """Least input that the sampler and its slave resolve in the DEMUX's time (R4).

    One copy of sampler, slave and the slave's next latch at each level of SENSE_LEVELS, both
    signs: the sampler first decides on the opposite full swing, then on the level held from a
    UI before its clock falls, after that UI at the opposite full swing. A copy resolves when
    the slave's output, just before the next latch decides two UI after the slave, has the
    level's sign and at least RESOLVED. Returns the least level above which all resolve.
    """
    folder = pathlib.Path(folder)
    period, delay, cm = 2 * CLOCK, 25e-12, data_cm(folder, corner)
    first = delay + period / 2 + CLOCK_EDGE / 2  # the first falling crossing at the source
    second = first + period
    read = second + 4 * UI - 2e-12
    levels = np.concatenate([SENSE_LEVELS, -SENSE_LEVELS])
    deck = head(folder, corner) + ["vdd vdd 0 {vdd}"] + _bench_clocks(period, delay)
    for i, level in enumerate(levels):
        sign = np.sign(level)
        points = [(0.0, -sign * FULL), (second - UI - 4e-12, -sign * FULL),
                  (second - UI + 4e-12, level)]
        deck += [f"vdp{i} d{i}_src 0 {_pwl(points, cm, 1)}",
                 f"vdn{i} db{i}_src 0 {_pwl(points, cm, -1)}",
                 f"rdp{i} d{i}_src d{i} {{{DATA_OHMS}*rscale}}",
                 f"rdn{i} db{i}_src db{i} {{{DATA_OHMS}*rscale}}"]
        deck += _copy_clocks(i)
        deck += [f"xsample{i} d{i} db{i} ck{i} ckb{i} 0 m{i} mb{i} vdd 0 cml_latch {SAMPLER}",
                 f"xslave{i} m{i} mb{i} ckb{i} ck{i} 0 s{i} sb{i} vdd 0 cml_latch {FOLLOWER}",
                 f"xnext{i} s{i} sb{i} ck{i} ckb{i} 0 n{i} nb{i} vdd 0 cml_latch {FOLLOWER}"]
        deck += wire(f"d{i}", f"db{i}", f"ck{i}", f"ckb{i}", f"m{i}", f"mb{i}", f"s{i}",
                     f"sb{i}", f"n{i}", f"nb{i}")
    deck += [f".tran {DECISION_STEP:.3g} {read + 4e-12:.6g}", ".control", "run"]
    for i in range(len(levels)):
        deck += [f"let slave{i} = v(s{i}) - v(sb{i})",
                 f"meas tran slave{i} find slave{i} at={read:.6g}"]
    deck += [".endc", ".end"]
    measures = spice.run("\n".join(deck) + "\n", "sensitivity", folder)
    try:
        out = np.array([measures[f"slave{i}"] for i in range(len(levels))])
    except KeyError as missing:
        raise spice.SimulationError(f"sensitivity: no value {missing}") from None
    correct = np.sign(levels) * out >= RESOLVED
    try:
        least = blocks.least_resolved(levels, correct)
    except ValueError as exc:
        raise spice.SimulationError(f"sensitivity: {exc}") from None
    return {"sensitivity_mv": least * 1e3,
            "sensitivity_copies": len(levels), "sensitivity_wrong": int(np.sum(~correct))}


def aperture(folder, corner=None):
    """The sampler's window from the step runs: one copy for each share r and step time.

    Each copy's input steps by APERTURE_STEP from -r times it, at a time on a 2 ps grid
    around the clock's falling crossing; its single decision is read in the following hold.
    The flip of each r is found on the grid by coarse_to_fine. A share r of the window's weight
    lies after the flip, so the flips trace the window's cumulative weight: returns its 10, 30,
    50, 70 and 90 % points from the latch clock's crossing at the latch, and the 10 to 90 %
    aperture.
    """
    folder = pathlib.Path(folder)
    period, cm = 2 * CLOCK, data_cm(folder, corner)
    # the clock tracks from the operating point, which is a track phase long since settled
    delay = 80e-12
    fall = delay + CLOCK_EDGE / 2  # the falling crossing at the source
    grids = {r: fall + np.arange(a, b + APERTURE_GRID / 2, APERTURE_GRID)
             for r, (a, b) in APERTURE_SPANS.items()}
    read = fall + 2 * UI - 10e-12
    shifts = []

    def decide(requests):
        name = f"aperture{'_fine' if shifts else ''}"
        copies = [(r, i) for r, indices in requests.items() for i in indices]
        deck = head(folder, corner) + ["vdd vdd 0 {vdd}"]
        deck += _bench_clocks(period, delay, start_high=True)
        for k, (r, i) in enumerate(copies):
            step = grids[r][i]
            points = [(0.0, -r * APERTURE_STEP), (step - APERTURE_EDGE / 2, -r * APERTURE_STEP),
                      (step + APERTURE_EDGE / 2, (1 - r) * APERTURE_STEP)]
            deck += [f"vdp{k} d{k}_src 0 {_pwl(points, cm, 1)}",
                     f"vdn{k} db{k}_src 0 {_pwl(points, cm, -1)}",
                     f"rdp{k} d{k}_src d{k} {{{DATA_OHMS}*rscale}}",
                     f"rdn{k} db{k}_src db{k} {{{DATA_OHMS}*rscale}}"]
            deck += _copy_clocks(k)
            deck += [f"xsample{k} d{k} db{k} ck{k} ckb{k} 0 m{k} mb{k} vdd 0 cml_latch {SAMPLER}",
                     f"xslave{k} m{k} mb{k} ckb{k} ck{k} 0 s{k} sb{k} vdd 0 cml_latch "
                     f"{FOLLOWER}"]
            deck += wire(f"d{k}", f"db{k}", f"ck{k}", f"ckb{k}", f"m{k}", f"mb{k}", f"s{k}",
                         f"sb{k}")
        deck += [f".tran {DECISION_STEP:.3g} {read + 4e-12:.6g}", ".control", "run"]
        # the clock's crossing and the step's middle at the first r = 0.5 copy's own pins, in
        # the first run
        probe = copies.index((0.5, 0)) if not shifts else None
        if probe is not None:
            deck += [f"wrdata {name}.dat v(ck{probe},ckb{probe}) v(d{probe},db{probe})"]
        for k in range(len(copies)):
            deck += [f"let out{k} = v(m{k}) - v(mb{k})",
                     f"meas tran out{k} find out{k} at={read:.6g}"]
        deck += [".endc", ".end"]
        data = f"{name}.dat" if probe is not None else None
        tstop = read + 4e-12 if probe is not None else None
        measures = spice.run("\n".join(deck) + "\n", name, folder, tstop=tstop, data=data)
        found = {r: {} for r in requests}
        for k, (r, i) in enumerate(copies):
            if f"out{k}" not in measures:
                raise spice.SimulationError(f"aperture: no value out{k}")
            found[r][i] = int(measures[f"out{k}"] > 0)
        if probe is not None:
            t, clock, data = measure.traces(spice.read_data(folder / f"{name}.dat", columns=4), 2)
            crossing = measure.crossings(t, clock, 0.0, "fall")
            middle = measure.crossings(t, data, 0.0, "rise")
            if len(crossing) != 1 or len(middle) != 1:
                raise spice.SimulationError("aperture: the probe copy's clock or step is garbled")
            # step times at the latch's pins, from the clock's crossing there
            shifts.append(middle[0] - grids[0.5][0] - crossing[0])
        return found

    try:
        decisions = coarse_to_fine({r: len(times) for r, times in grids.items()}, COARSE, decide)
        flips = {r: blocks.flip_time(grids[r][indices] + shifts[0], np.array(values))
                 for r, (indices, values) in decisions.items()}
        points = blocks.window_points(flips)
    except (ValueError, spice.SimulationError) as exc:
        raise spice.SimulationError(f"aperture: {exc}") from None
    return {f"aperture_{key}_ps": value * 1e12 for key, value in points.items()}


def divider(folder, corner=None, releases=4):
    """I and Q clk_div2, the Q clock 31.25 ps late and I's rsto on Q's rst, released at
    `releases` phases across an 8 GHz period: c0 of Q must follow c0 of I by 0.5 UI."""
    c = spice.corner(corner)
    folder = pathlib.Path(folder)
    deck = head(folder, corner) + ["vdd vdd 0 {vdd}", "vdiv vdd vdd_div 0"]
    deck += clock_lines("cki", "ckpi", "ckni") + clock_lines("ckq", "ckpq", "cknq", delay=UI / 2)
    deck += wire("ckpi", "ckni", "ckpq", "cknq")
    start = 4 * CLOCK
    vectors = []
    for r in range(releases):
        release = start + r * CLOCK / releases
        deck += [f"vrst{r} rst{r} 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 10e-12:.6g} 0)",
                 f"xi{r} ckpi ckni rst{r} rsto{r} i0_{r} i90_{r} i180_{r} i270_{r} "
                 f"{'vdd_div' if r == 0 else 'vdd'} 0 clk_div2",
                 f"xq{r} ckpq cknq rsto{r} rstq{r} q0_{r} q90_{r} q180_{r} q270_{r} vdd 0 clk_div2"]
        deck += wire(f"rst{r}", f"rsto{r}", f"rstq{r}")
        # both ranks' resets on rsto, as rx_slice wires them: each takes 4 lvt fins of gate
        # (its rstb inverter and the toggle's nor), here as two 1-fin inverters a rank
        for g in range(4):
            net = f"rsto{r}_rank{g}"
            deck += [f"n{net}n {net} rsto{r} 0 0 nmos_lvt l=21n nfin=1 asej={{aj}} adej={{aj}} "
                     f"psej={{pj}} pdej={{pj}}",
                     f"n{net}p {net} rsto{r} vdd vdd pmos_lvt l=21n nfin=1 asej={{aj}} "
                     f"adej={{aj}} psej={{pj}} pdej={{pj}}"]
            deck += wire(net)
        for p in (0, 90, 180, 270):
            for side in ("i", "q"):
                # clk_buf4's first inverter on each phase
                net = f"{side}{p}_{r}"
                deck += [f"n{net}n {net}_y {net} 0 0 nmos_slvt l=21n nfin=2 asej={{2*aj}} "
                         f"adej={{2*aj}} psej={{2*pj}} pdej={{2*pj}}",
                         f"n{net}p {net}_y {net} vdd vdd pmos_slvt l=21n nfin=4 asej={{4*aj}} "
                         f"adej={{4*aj}} psej={{4*pj}} pdej={{4*pj}}"]
                deck += wire(net, f"{net}_y")
        vectors += [f"v(i0_{r})", f"v(i180_{r})", f"v(q0_{r})", f"v(q180_{r})"]
    tstop = start + 17 * CLOCK
    # the hand-off: rsto of the first I divider into sync1 of its Q divider
    handoff = ["v(rsto0)", "v(xq0.s1)", "v(xq0.s1b)", "v(ckpq)"]
    t, values = transient(deck, "divider", folder, tstop,
                          vectors + handoff + ["i(vdiv)", "v(ckpi)"])
    rsto, s1, s1b, ckpq = values[-6:-2]
    released = measure.crossings(t, rsto, c["vdd"] / 2, "fall")[0]
    ckpq_fall = measure.crossings(t, ckpq, c["vdd"] / 2, "fall")
    taken = measure.crossings(t, s1 - s1b, 0, "rise")
    slack_late = ckpq_fall[ckpq_fall > released][0] - taken[taken > released][0]
    slack_early = released - ckpq_fall[ckpq_fall < released][-1]
    ckp_rise = measure.crossings(t, values[-1], c["vdd"] / 2, "rise")
    lags, firsts, periods, starts = [], [], [], []
    for r in range(releases):
        release = start + r * CLOCK / releases
        i0 = measure.crossings(t, values[4 * r] - values[4 * r + 1], 0, "rise")
        q0 = measure.crossings(t, values[4 * r + 2] - values[4 * r + 3], 0, "rise")
        i0, q0 = i0[i0 > release], q0[q0 > release]
        if len(i0) < 4 or len(q0) < 4:
            raise spice.SimulationError(f"divider: release {r} gave no 4 GHz output")
        periods += list(np.diff(i0)[1:])
        starts.append(i0[0] - release)
        lag = [edge - i0[i0 < edge][-1] for edge in q0 if (i0 < edge).any()]
        firsts.append(lag[0])
        lags += lag[1:]
        # c0 first rises on a ckp edge
        if i0[0] - ckp_rise[ckp_rise < i0[0]][-1] > CLOCK / 2:
            raise spice.SimulationError(f"divider: release {r} started on a ckn edge")
    return {"div_period_min_ps": min(periods) * 1e12, "div_period_max_ps": max(periods) * 1e12,
            "div_iq_lag_min_ps": min(lags) * 1e12, "div_iq_lag_max_ps": max(lags) * 1e12,
            "div_iq_first_lag_max_ps": max(firsts) * 1e12,
            "div_start_max_ps": max(starts) * 1e12,
            "div_handoff_slack_late_ps": slack_late * 1e12,
            "div_handoff_slack_early_ps": slack_early * 1e12,
            "power_clk_div2_uw": mean(t, values[-2], t > tstop - 8 * CLOCK) * c["vdd"] * 1e6}


def lane_deck(folder, corner, data):
    """The lane from the bench's 8 GHz clock, reset released at 200 ps, each block on its own
    supply; rank2's outputs each drive a logic flop input."""
    outputs = [f"o{i}" for i in range(8)]
    deck = head(folder, corner) + [
        "vdd vdd 0 {vdd}", "vdiv vdd vdd_div 0", "vbuf vdd vdd_buf 0", "vdmx vdd vdd_dmx 0",
        "vrank vdd vdd_rank 0", "vrst rst 0 pwl(0 {vdd} 200p {vdd} 210p 0)"]
    deck += data + clock_lines("ck", "ckp", "ckn")
    deck += lane_lines("d", "d", "db", "ckp", "ckn", "rst", "rsto", "ck2", "ck2", outputs,
                       rank_rst="rsto",
                       supply={"div": "vdd_div", "buf": "vdd_buf", "dmx": "vdd_dmx",
                               "rank": "vdd_rank"})
    deck += wire("ckp", "ckn", "rst", "rsto", "ck2", "d", "db", *outputs)
    return deck + [f"cl_{o} {o} 0 {{0.6f*cscale}}" for o in outputs]


def sampling_edges(folder, corner=None):
    """The lane's clocks alone: skew of the four sampling edges (the falling k phases) from
    1 UI apart, duty cycle, clk_buf4's power, and the time of a falling k0."""
    c = spice.corner(corner)
    cm = data_cm(folder, corner)
    deck = lane_deck(folder, corner, [f"vdp d 0 {cm}", f"vdn db 0 {cm}"])
    tstop = 24 * CLOCK
    t, values = transient(deck, "clocks", folder, tstop,
                          ["v(k0_d)", "v(k90_d)", "v(k180_d)", "v(k270_d)", "i(vbuf)"])
    late = tstop - 8 * CLOCK
    falls, highs = [], []
    for v in values[:4]:
        f = measure.crossings(t, v, c["vdd"] / 2, "fall")
        r = measure.crossings(t, v, c["vdd"] / 2, "rise")
        f, r = f[f > late], r[r > late]
        falls.append(f[0])
        highs.append(f[f > r[0]][0] - r[0])
    offsets = [(falls[p] - falls[0] - p * UI + 3 * CLOCK) % (2 * CLOCK) - CLOCK for p in range(4)]
    return {"clock_skew_ps": (max(offsets) - min(offsets)) * 1e12,
            "clock_duty_max_pct": max(highs) / (2 * CLOCK) * 100,
            "clock_duty_min_pct": min(highs) / (2 * CLOCK) * 100,
            "power_clk_buf4_uw": mean(t, values[4], t > late) * c["vdd"] * 1e6}, falls[0]


def output_lows(t, clock, q, qb, after):
    """Low level of demux4's output latches, which track while clock (k0 less k180) is above 0
    and hold below it: the lower of q and qb at the end of each track phase, and its mean over
    each hold phase (from the falling crossing to the next rising one), for the phases that end
    after `after`; least and greatest over the four latches (volts). The end of a hold is not
    read at its crossing, where the next track phase has begun to pull the output."""
    t = np.asarray(t, dtype=float)
    low = np.minimum(np.array(q), np.array(qb))
    falls = measure.crossings(t, clock, 0.0, "fall")
    rises = measure.crossings(t, clock, 0.0, "rise")
    holds = [(f, rises[rises > f][0]) for f in falls if (rises > f).any()]
    holds = [(f, r) for f, r in holds if r > after]
    ends = falls[falls > after]
    if ends.size < 2 or len(holds) < 2:
        raise spice.SimulationError("chain: fewer than two track and hold phases end in the "
                                    "settled window")
    track = np.array([np.interp(ends, t, row) for row in low])
    hold = np.array([[np.mean(row[(t > f) & (t < r)]) for f, r in holds] for row in low])
    return {"demux_out_low_track_min_v": float(track.min()),
            "demux_out_low_track_max_v": float(track.max()),
            "demux_out_low_hold_min_v": float(hold.min()),
            "demux_out_low_hold_max_v": float(hold.max())}


def chain(folder, corner=None, swing=DATA_SWING, count=176):
    """The lane on a 16 Gb/s PRBS7 at the post-amp's levels: bits compared at rank2's outputs,
    rank2's cki-to-output delays, power of each block, and the low level of demux4's output
    latches in track and in hold (output_lows) over the settled window."""
    c = spice.corner(corner)
    folder = pathlib.Path(folder)
    figures, k0_fall = sampling_edges(folder, corner)
    bits = prbs.prbs7(count)
    # bit centres on the sampling edges, a UI of slack before the first
    delay = (k0_fall - UI / 2) % UI + UI
    p_text, n_text = prbs.pwl(bits, swing, data_cm(folder, corner), delay=delay)
    deck = lane_deck(folder, corner, data_lines(p_text, n_text))
    outputs = [f"v(o{i})" for i in range(8)]
    # demux4's output latches (ld0 to ld2 and the q3 slave, all on k0 and k180) and their
    # complements inside demux4
    latches = [f"v(q{i}_d)" for i in range(4)] + [f"v(xdmx_d.q{i}b)" for i in range(4)]
    t, values = transient(deck, "chain", folder, delay + count * UI,
                          ["v(ck2)"] + outputs + ["i(vdiv)", "i(vdmx)", "i(vrank)"]
                          + ["v(k0_d)", "v(k180_d)"] + latches)
    ck2, outs, currents = values[0], values[1:9], values[9:12]
    figures.update(output_lows(t, values[12] - values[13], values[14:18], values[18:22],
                               t[-1] - 64 * UI))
    half = c["vdd"] / 2
    moves = [measure.crossings(t, o, half) for o in outs]
    received, delays = [], []
    for edge in measure.crossings(t, ck2, half, "rise"):
        if edge + 4 * CLOCK > t[-1]:
            break
        # outputs read half a cki period after the edge that launched them
        received += [int(np.interp(edge + 2 * CLOCK, t, o) > half) for o in outs]
        for m in moves:
            delays += list(m[(m > edge) & (m < edge + 2 * CLOCK)] - edge)
    received = np.array(received[16:])  # the first two words hold the reset
    best = None
    for lag in range(count - 127):
        n = min(len(received), count - lag)
        if n < 127:
            break
        errors = int(np.sum(received[:n] != bits[lag:lag + n]))
        if best is None or errors < best[0]:
            best = (errors, n)
    if best is None:
        raise spice.SimulationError("chain: fewer than 127 bits to compare")
    settled = t > t[-1] - 64 * UI
    for name, i in zip(("clk_div2", "demux4", "rank2"), currents):
        figures[f"power_{name}_uw"] = mean(t, i, settled) * c["vdd"] * 1e6
    figures.update({"chain_errors": best[0], "chain_bits": best[1],
                    "rank2_delay_min_ps": min(delays) * 1e12,
                    "rank2_delay_max_ps": max(delays) * 1e12})
    return figures


def refdiv(folder, corner=None):
    """clk_refdiv on the bench's CML-level 8 GHz I clock: clk_ref frequency and power."""
    c = spice.corner(corner)
    deck = head(folder, corner) + ["vdd vdd 0 {vdd}", "vref vdd vdd_ref 0"]
    deck += clocks.quadrature() + [
        "xref cip cin clk_ref vdd_ref 0 clk_refdiv", "cl_ref clk_ref 0 {2f*cscale}"]
    deck += wire("cip", "cin", "cqp", "cqn", "clk_ref")
    t, (out, i) = transient(deck, "refdiv", folder, 64 * CLOCK, ["v(clk_ref)", "i(vref)"])
    rises = measure.crossings(t, out, c["vdd"] / 2, "rise")
    rises = rises[rises > 8 * CLOCK]
    if len(rises) < 3:
        raise spice.SimulationError("refdiv: clk_ref does not toggle")
    keep = (t >= rises[0]) & (t <= rises[-1])
    return {"refdiv_freq_mhz": 1e-6 / np.mean(np.diff(rises)),
            "refdiv_period_spread_ps": np.ptp(np.diff(rises)) * 1e12,
            "power_clk_refdiv_uw": mean(t, i, keep) * c["vdd"] * 1e6}


CHECKS = {"sampler": sampler, "offset": offset_budget, "sensitivity": sensitivity,
          "aperture": aperture, "divider": divider, "chain": chain, "refdiv": refdiv}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    parser.add_argument("checks", nargs="*", metavar="CHECK")
    args = parser.parse_args()
    unknown = [check for check in args.checks if check not in CHECKS]
    if unknown:
        parser.error(f"unknown checks {' '.join(unknown)}; there are {' '.join(CHECKS)}")
    corner = args.corner
    names = args.checks or list(CHECKS)
    name = corner or spice.corner(None)["name"]
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {check: pool.submit(CHECKS[check], spice.workdir(f"demux_{check}", name), corner)
                for check in names}
        for check in names:
            try:
                figures = jobs[check].result()
            except spice.SimulationError as exc:
                print(f"{check}: {exc}", file=sys.stderr)
                failed.append(check)
                continue
            for key in sorted(figures):
                print(f"{key} = {figures[key]:.6g}", flush=True)
    if failed:
        sys.exit(f"failed: {' '.join(failed)}")


if __name__ == "__main__":
    main()
