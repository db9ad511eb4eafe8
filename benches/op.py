"""Headroom of every tail current source and the sampler's hold swing, schematic.

    python3 benches/op.py [--corner tt|ss|ff|a|b|c|d|e]

Headroom is VDS less the saturation voltage that BSIM-CMG reports in its operating point,
@device[vdssat]. The operating point is taken at each input common mode of COMMONS, forced on the
pads through the transmitter's 50 ohm a side: the termination's centre tap holds no common mode
of its own (design review R21). tail_headroom_min_mv is the least over every tail and every
common mode; the currents, bias levels and the sampler's hold run are at the nominal 0.55 V.
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from lib import clocks  # noqa: E402
import demux  # noqa: E402
import frontend  # noqa: E402
from lib import measure  # noqa: E402
from lib import spice  # noqa: E402

CELLS = ["rx_pad", "rx_term", "rx_bias", "rx_ctle", "rx_postamp", "cml_latch", "clk_pi"]
TRIM = 8
LOGIC_OHMS = 100
UNITS = 16
# input common modes: a CML transmitter's vdd - 0.15 V over the supply's range, and the nominal
COMMONS = frontend.COMMON_RANGE
NOMINAL = frontend.TX_COMMON

# front-end tails: (instance, devices)
FRONT_TAILS = {"ctle1": ("xctle1", ["ntail1", "ntail2"]),
               "ctle2": ("xctle2", ["ntail1", "ntail2"]),
               "postamp": ("xpost", ["ntail1", "ntail2"])}

# interpolator codes as unit levels: every unit on the i pair, on the q pair, and balanced;
# both clock pairs sit at their crossing, where the pairs' common sources are lowest
PI_CODES = {"i": [0] * UNITS, "q": [1] * UNITS, "balanced": [1] * (UNITS // 2) + [0] * (UNITS // 2)}

# sampler: each decision is +-10 mV for the last UI before ck falls, after a UI of the other
# sign at the full 0.5 Vppd; half a UI after the edge the next bits arrive, of the other sign at
# the slow corner's eye target (benches/demux.py DATA_SWING), and stay through the hold. The input
# pair still conducts between q and qb in hold, so a smaller input there lowers the hold swing.
UI = 62.5e-12
PERIOD = 4 * UI
CYCLES = 6
SMALL = 0.01
LARGE = 0.25
FOLLOWING = demux.DATA_SWING / 2


def headroom(vds, vdsat):
    """VDS less VDSSAT of each device, in volts; fails on a missing or non-numeric value."""
    vds = measure._array("vds", vds)
    vdsat = measure._array("vdsat", vdsat)
    if len(vds) != len(vdsat):
        raise ValueError(f"{len(vds)} drain voltages and {len(vdsat)} saturation voltages")
    if np.any(vdsat <= 0):
        raise ValueError("a saturation voltage is not positive")
    return vds - vdsat


def least_headroom(points):
    """Each group's least headroom over its devices and every common mode: points maps a common
    mode to its groups, each with a list under "headroom"; fails when a common mode lacks a group
    that another has."""
    if not points:
        raise ValueError("no operating points")
    names = [set(groups) for groups in points.values()]
    if any(found != names[0] for found in names):
        raise ValueError("the common modes' operating points hold different tails")
    return {group: min(min(groups[group]["headroom"]) for groups in points.values())
            for group in next(iter(points.values()))}


def hold_swings(t, clock, vdiff, level, signs):
    """Signed differential output at the end of each hold phase.

    The latch holds while clock is below level, from a falling crossing to the next rising one;
    hold k must carry the sign signs[k], so a wrong decision reads negative. Fails when fewer
    holds end inside the waveform than there are signs.
    """
    t, clock = measure._trace(t, clock)
    _, vdiff = measure._trace(t, vdiff)
    signs = measure._array("signs", signs)
    if not np.all(np.abs(signs) == 1):
        raise ValueError("signs must be +1 or -1")
    falls = measure.crossings(t, clock, level, "fall")
    rises = measure.crossings(t, clock, level, "rise")
    if len(falls) < len(signs):
        raise ValueError(f"{len(falls)} hold phases start, {len(signs)} expected")
    result = []
    for k, sign in enumerate(signs):
        ends = rises[rises > falls[k]]
        if len(ends) == 0:
            raise ValueError(f"hold phase {k} does not end inside the waveform")
        result.append(sign * float(np.interp(ends[0], t, vdiff)))
    return np.array(result)


def corner_setup(name):
    """Corner values and header overrides: a locked corner, a crossed one, or signoff's."""
    if name is None:
        return spice.corner(None), None, {}
    if name in spice.CROSSED:
        base, override = spice.CROSSED[name]
        return {**spice.corner(base), **override, "name": name}, base, override
    return spice.corner(name), name, {}


def includes(folder, base, override):
    """Header and leaf netlist, written once before the runs start."""
    header = spice.header(folder, name=base, **override)
    cells = None if spice.under_signoff() else CELLS
    return [f".include {header}", f".include {spice.netlist(folder, cells=cells)}"]


def logic(node, level):
    return [f"v{node} {node}_s 0 {level:.6g}", f"r{node} {node}_s {node} {LOGIC_OHMS}"]


def dc_deck(corner, include, common=NOMINAL):
    """Front end as benches/frontend.py loads it, transmitter at rest at the input common mode
    common, and one clk_pi a code."""
    vdd = corner["vdd"]
    lines = ["* tail operating point"] + include
    lines += [f"vtxp txp 0 {common}", f"vtxn txn 0 {common}",
              f"rtxp txp rxp {frontend.TX_OHMS}", f"rtxn txn rxn {frontend.TX_OHMS}"]
    lines += frontend.frontend_deck_lines(vdd, TRIM, frontend.code_of(TRIM))
    lines += [f"vclock{net} {net}_s 0 {clocks.COMMON}" for net in clocks.NETS]
    lines += [f"rclock{net} {net}_s {net} {clocks.OHMS}" for net in clocks.NETS]
    lines += logic("si", 0) + logic("sq", 0)
    for code, units in PI_CODES.items():
        for k, level in enumerate(units):
            lines += logic(f"t{k}_{code}", vdd * level)
        controls = " ".join(f"t{k}_{code}" for k in range(UNITS))
        lines += [f"xpi_{code} cip cin cqp cqn {controls} si sq vbl pip_{code} pin_{code} vdd 0 "
                  f"clk_pi",
                  f"cw_pip_{code} pip_{code} 0 {{cwire}}", f"cw_pin_{code} pin_{code} 0 {{cwire}}"]
    return lines


def tails():
    """Every tail: (group, instance path, device, drain node)."""
    result = []
    for group, (instance, devices) in FRONT_TAILS.items():
        for device, drain in zip(devices, ["sp", "sn"]):
            result.append((group, instance, device, f"{instance}.{drain}"))
    for code in PI_CODES:
        for k in range(UNITS):
            result.append((f"pi_unit{k}", f"xpi_{code}", f"ntail{k}", f"xpi_{code}.unit{k}"))
    return result


def operating_point(folder, corner, include, common=NOMINAL):
    """Headroom (V), current a fin and current (A) of every tail, by group; the bias references
    and the post-amp's output common mode (V), at the input common mode common (V)."""
    lines = dc_deck(corner, include, common)
    lines += [".control", "op"]
    found_names = []
    for index, (_, instance, device, drain) in enumerate(tails()):
        path = f"@n.{instance}.{device}"
        lines += [f"let vds{index} = v({drain})", f"let vdsat{index} = {path}[vdssat]",
                  f"let ids{index} = {path}[ids]", f"let fins{index} = {path}[nfin]",
                  f"print vds{index} vdsat{index} ids{index} fins{index}"]
        found_names += [f"vds{index}", f"vdsat{index}", f"ids{index}", f"fins{index}"]
    lines += ["let bias_vbn = v(vbn)", "let bias_vbl = v(vbl)", "let postamp_cm = (v(dp)+v(dn))/2",
              "print bias_vbn bias_vbl postamp_cm", ".endc", ".end"]
    found = spice.run("\n".join(lines) + "\n", f"op_{round(common * 1000)}mv", folder)
    missing = [name for name in found_names + ["bias_vbn", "bias_vbl", "postamp_cm"]
               if name not in found]
    if missing:
        raise spice.SimulationError(f"operating point: no value for {', '.join(missing[:4])}")
    groups = {}
    for index, (group, instance, _, _) in enumerate(tails()):
        room = headroom([found[f"vds{index}"]], [found[f"vdsat{index}"]])[0]
        density = found[f"ids{index}"] / found[f"fins{index}"]
        entry = groups.setdefault(group, {"headroom": [], "density": [], "current": []})
        entry["headroom"].append(room)
        entry["density"].append(density)
        entry["current"].append(found[f"ids{index}"])
    return groups, {name: found[name] for name in ("bias_vbn", "bias_vbl", "postamp_cm")}


def sampler_deck(include, common):
    """The sampler driven from the post-amp's output common mode through its load resistors,
    loaded by demux4's slave latch."""
    points = []
    for k in range(CYCLES):
        edge, sign = k * PERIOD + PERIOD / 2, (-1) ** k
        points += [(edge - 2 * UI + 12e-12, -sign * LARGE), (edge - UI - 4e-12, -sign * LARGE),
                   (edge - UI + 4e-12, sign * SMALL), (edge + UI / 2, sign * SMALL),
                   (edge + UI / 2 + 16e-12, -sign * FOLLOWING),
                   (edge + 2 * UI + 8e-12, -sign * FOLLOWING)]
    points = [(0.0, 0.0)] + sorted(p for p in points if p[0] > 0)
    p_text = "pwl(" + " ".join(f"{t:.6g} {common + v / 2:.6g}" for t, v in points) + ")"
    n_text = "pwl(" + " ".join(f"{t:.6g} {common - v / 2:.6g}" for t, v in points) + ")"
    lines = ["* sampler hold swing"] + include + ["vdd vdd 0 {vdd}"]
    lines += demux.clock_lines("ck", "ck", "ckb", PERIOD) + demux.data_lines(p_text, n_text)
    lines += ["xsample d db ck ckb 0 m mb vdd 0 cml_latch",
              f"xslave m mb ckb ck 0 s sb vdd 0 cml_latch {demux.FOLLOWER}"]
    return lines + demux.wire("ck", "ckb", "d", "db", "m", "mb", "s", "sb")


def sampler_hold(folder, corner, include, common):
    """Signed hold swings (V) of the sampler's decisions after the first, and its output low
    level at the end of hold."""
    lines = sampler_deck(include, common)
    tstop = CYCLES * PERIOD + PERIOD / 2
    lines += [f".tran 0.5p {tstop:.9g}", ".control", "run", "set wr_singlescale",
              "wrdata hold.txt v(ck) v(m) v(mb)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "hold", folder, tstop=tstop, data="hold.txt")
    t, ck, m, mb = spice.read_data(folder / "hold.txt", columns=4).T
    signs = [(-1) ** k for k in range(CYCLES)]
    # the first decision starts from the simulator's initial state
    swings = hold_swings(t, ck, m - mb, corner["vdd"] / 2, signs)[1:]
    rises = measure.crossings(t, ck, corner["vdd"] / 2, "rise")
    ends = rises[rises > PERIOD]
    low = min(float(np.interp(x, t, np.minimum(m, mb))) for x in ends)
    return swings, low


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    args = parser.parse_args()
    name = None if spice.under_signoff() and args.corner is None else (args.corner or "tt")
    corner, base, override = corner_setup(name)
    folder = spice.workdir("op", name)
    include = includes(folder, base, override)

    # one run after the other: runs started together race on spice.py's shared .spiceinit
    points = {common: operating_point(folder, corner, include, common) for common in COMMONS}
    groups, levels = points[NOMINAL]
    swings, low = sampler_hold(folder, corner, include, levels["postamp_cm"])
    least = least_headroom({common: point[0] for common, point in points.items()})

    print(f"# {corner['name']}: {corner['process']} devices, {corner['vdd']} V, "
          f"{corner['temp']} C, R x {corner['rscale']}, C x {corner['cscale']}, schematic")
    print(f"# input common modes {', '.join(f'{c:.2f}' for c in COMMONS)} V through "
          f"{frontend.TX_OHMS} ohm a side; a group's headroom is the least over the three")
    print(f"tail_headroom_min_mv = {1e3 * min(least.values()):.1f}")
    for group, room in least.items():
        print(f"tail_headroom_{group}_mv = {1e3 * room:.1f}")
    for common in COMMONS:
        for group, entry in points[common][0].items():
            print(f"tail_headroom_{group}_cm{round(common * 1000)}_mv = "
                  f"{1e3 * min(entry['headroom']):.1f}")
    for group, entry in groups.items():
        print(f"tail_{group}_ua_per_fin = {1e6 * max(entry['density']):.2f}")
    units = np.concatenate([groups[f"pi_unit{k}"]["current"] for k in range(UNITS)])
    print(f"pi_unit_min_ua = {1e6 * units.min():.1f}")
    print(f"pi_unit_max_ua = {1e6 * units.max():.1f}")
    for key, value in levels.items():
        print(f"{key}_v = {value:.4f}")
    print(f"hold_swing_min_mv = {1e3 * swings.min():.1f}")
    print(f"hold_swing_max_mv = {1e3 * swings.max():.1f}")
    print(f"hold_low_v = {low:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
