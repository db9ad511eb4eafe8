"""The receiver front end on transistors: termination codes, CTLE peaking, bias start and the PRBS
eye at the post-amp output, for the lane bench and alone."""
import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from lib import measure  # noqa: E402
from lib import prbs  # noqa: E402
from lib import spice  # noqa: E402

UI = prbs.UI
CELLS = ["rx_pad", "rx_term", "rx_bias", "rx_ctle", "rx_postamp"]
# the board's channel (channel/README.md); a bench may take another board's netlist written by
# channel/board.py, whose subcircuit is also `board`
BOARD = ROOT / "channel" / "board.sp"

# bench transmitter: 1.2 Vppd open circuit behind 50 ohm a side (0.6 Vppd into a matched load);
# its common mode is the receiver's: the termination's centre tap has no stronger DC path
TX_SWING = 1.2
TX_COMMON = 0.55
TX_EDGE = 15e-12
TX_DELAY = 50e-12
TX_OHMS = 50
TX_PAD = 200e-15
SEED = 0x7F

# post-amp load: the input pairs of 4 data and 4 edge samplers, and their wire
SAMPLERS = 8
SAMPLER_FINS = 64  # cml_latch's default input pair, the samplers' size in demux4
SAMPLER_TRACK_FINS = 12
SAMPLER_WIRE = 10e-15

LOGIC_OHMS = 100
SETTLE_BITS = 40
LATENCY_MAX = {True: 4e-9, False: 1e-9}  # board and front end, front end alone
NYQUIST = 8e9
MATCHED = 0.95
NODES = ["rxp", "rxn", "pi", "ni", "vcm", "vbn", "vbl", "a1p", "a1n", "a2p", "a2n", "dp", "dn"]

# the pair's peaking at 8 GHz over DC, held by the degeneration code over every locked and crossed
# corner (design review R31); the slow corner needs at least 12 dB (architecture, section 4)
PEAKING_WINDOW = (12.0, 16.0)
PEAKING_SLOW = 12.0
CTLE_CODES = 4

# transmitter common modes of a CML transmitter, vdd - 0.15 V over the supply's range
COMMON_RANGE = (0.50, 0.55, 0.60)
COMMON_CORNERS = ("ss", "ff")
WORKERS = 2

# tail fins on each bias line: vbn feeds the termination replica's 4-fin tail; vbl the two CTLE
# stages, the post-amp and both interpolator cores
VBN_FINS = 4
VBL_FINS = 2 * 320 + 2 * 344 + 2 * 344 + 2 * 16 * 37


def _device(name, drain, gate, source, model, fins):
    return (f"{name} {drain} {gate} {source} 0 {model} l=21n nfin={fins} asej={{{fins}*aj}} "
            f"adej={{{fins}*aj}} psej={{{fins}*pj}} pdej={{{fins}*pj}}")


def _setup(folder, corner):
    """Work folder, corner, header and netlist for a run at corner (None: signoff's)."""
    folder = pathlib.Path(folder) / "frontend"
    folder.mkdir(parents=True, exist_ok=True)
    c = spice.corner(corner)
    header = spice.header(folder, name=corner)
    cells = None if spice.under_signoff() and corner is None else CELLS
    netlist = spice.netlist(folder, cells=cells)
    return folder, c, header, netlist


def _head(title, header, netlist, channel=True, board=BOARD):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if channel:
        lines.append(f'.include "{board}"')
    return lines


def transmitter(bits, ui=UI, channel=True, common=TX_COMMON, delay=TX_DELAY):
    """Bench transmitter, its 200 fF pad and the board, to the receiver pads rxp and rxn; bit n
    is launched at delay + n ui."""
    text_p, text_n = prbs.pwl(bits, TX_SWING, common, edge=TX_EDGE, delay=delay, ui=ui)
    lines = [f"vtxp txp_s 0 {text_p}", f"vtxn txn_s 0 {text_n}"]
    lines += _transmitter_load(channel)
    return lines


def _transmitter_ac(channel, common=TX_COMMON):
    lines = [f"vtxp txp_s 0 dc {common} ac 0.5", f"vtxn txn_s 0 dc {common} ac -0.5"]
    return lines + _transmitter_load(channel)


def _transmitter_load(channel):
    lines = [f"rtxp txp_s txp {TX_OHMS}", f"rtxn txn_s txn {TX_OHMS}",
             f"ctxp txp 0 {TX_PAD:g}", f"ctxn txn 0 {TX_PAD:g}"]
    if channel:
        lines += ["xboardp txp rxp board", "xboardn txn rxn board"]
    else:
        lines += ["rboardp txp rxp 0.01", "rboardn txn rxn 0.01"]
    return lines


def sampler_load(p="dp", n="dn"):
    """Input pairs of the 8 samplers while tracking, on a supply of their own, and wire."""
    lines = ["vsample vsample 0 {vdd}", f"cwire_{p} {p} 0 {SAMPLER_WIRE:g}",
             f"cwire_{n} {n} 0 {SAMPLER_WIRE:g}"]
    for k in range(SAMPLERS):
        lines += [_device(f"nsample{k}p", "vsample", p, f"track{k}", "nmos_slvt", SAMPLER_FINS),
                  _device(f"nsample{k}n", "vsample", n, f"track{k}", "nmos_slvt", SAMPLER_FINS),
                  _device(f"ntrack{k}", f"track{k}", "vsample", "0", "nmos_slvt",
                          SAMPLER_TRACK_FINS)]
    return lines


def frontend_deck_lines(vdd, trim, ctle, load=True, en=True):
    """Supply vfront, trim, CTLE code and enable, pads to post-amp with the level's wire loads, and
    the sampler load on dp dn; the transmitter (transmitter()) drives rxp and rxn."""
    if ctle not in range(CTLE_CODES):
        raise ValueError(f"ctle code {ctle!r} is not 0 to {CTLE_CODES - 1}")
    lines = ["vfront vdd 0 {vdd}"]
    for bit in range(4):
        level = vdd if (trim >> bit) & 1 else 0.0
        lines += [f"vt{bit} t{bit}_s 0 {level}", f"rt{bit} t{bit}_s t{bit} {LOGIC_OHMS}"]
    for bit in range(2):
        level = vdd if (ctle >> bit) & 1 else 0.0
        lines += [f"vg{bit} g{bit}_s 0 {level}", f"rg{bit} g{bit}_s g{bit} {LOGIC_OHMS}"]
    lines += [f"ven en_s 0 {vdd if en else 0.0}", f"ren en_s en {LOGIC_OHMS}"]
    lines += ["xpad rxp rxn pi ni vdd 0 rx_pad",
              "xterm pi ni t0 t1 t2 t3 vcm vdd 0 rx_term",
              "xbias en vbn vbl vdd 0 rx_bias",
              "xctle1 pi ni vbl vdd vdd a1p a1n vdd 0 rx_ctle",
              "xctle2 a1p a1n vbl g0 g1 a2p a2n vdd 0 rx_ctle ntail=344 npair=320 degen=460",
              "xpost a2p a2n vbl dp dn vdd 0 rx_postamp"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in NODES]
    if load:
        lines += sampler_load()
    return lines


def term_ohms(folder, corner=None, common=TX_COMMON):
    """Resistance of each side, pad to centre tap, at the 16 trim codes: one DC run."""
    folder, c, header, netlist = _setup(folder, corner)
    lines = _head("termination, every code", header, netlist, channel=False)
    lines += ["vfront vdd 0 {vdd}",
              f"vp pi 0 {common + 0.05}", f"vn ni 0 {common - 0.05}",
              "vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 0", "vt3 t3 0 0",
              "xterm pi ni t0 t1 t2 t3 vcm vdd 0 rx_term", ".control"]
    for code in range(16):
        lines += [f"alter vt{bit} dc={c['vdd'] if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += ["op", f"let rp{code} = (v(pi) - v(vcm)) / (-i(vp))",
                  f"let rn{code} = (v(vcm) - v(ni)) / i(vn)", f"print rp{code} rn{code}"]
    lines += [".endc", ".end"]
    found = spice.run("\n".join(lines) + "\n", "term", folder)
    try:
        return [(found[f"rp{code}"], found[f"rn{code}"]) for code in range(16)]
    except KeyError as missing:
        raise spice.SimulationError(f"term: no value {missing}") from None


def nearest_50(ohms):
    return int(np.argmin([abs(0.5 * (p + n) - 50.0) for p, n in ohms]))


def code_of(trim, ctle=None):
    """The CTLE code given, or the one the logic sets from the trim code at its reset thresholds."""
    return logic.ctle_code(trim) if ctle is None else ctle


def peaking(freq, gain_db, at=NYQUIST, lowest=100e6):
    """Gain at `at` less the gain at the sweep's first frequency, in dB, and the frequency of the
    largest gain; fails on a sweep that is garbled, starts above `lowest` or misses `at`."""
    freq = measure._array("frequency", freq)
    gain_db = measure._array("gain", gain_db)
    if len(freq) != len(gain_db):
        raise ValueError(f"{len(freq)} frequencies and {len(gain_db)} gains")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if freq[0] > lowest:
        raise ValueError(f"the sweep starts at {freq[0]:.3g} Hz, above {lowest:.3g} Hz")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"the sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz misses {at:.3g} Hz")
    return {"dc_db": float(gain_db[0]),
            "peaking_db": float(np.interp(at, freq, gain_db)) - float(gain_db[0]),
            "peak_ghz": float(freq[np.argmax(gain_db)] / 1e9)}


def window_misses(rows, low=PEAKING_WINDOW[0], high=PEAKING_WINDOW[1]):
    """Rows (name, peaking in dB) outside low to high, with the least and largest peaking."""
    if not rows:
        raise ValueError("no peaking to check")
    values = measure._array("peaking", [value for _, value in rows])
    misses = [(name, value) for name, value in rows if not low <= value <= high]
    return misses, float(values.min()), float(values.max())


def ctle_peaking(folder, corner=None, trim=8, ctle=None, common=TX_COMMON):
    """Gain at 8 GHz over gain at DC of each CTLE and of the pair, loaded as in the lane, at the
    CTLE code given or the logic's code for trim."""
    folder, c, header, netlist = _setup(folder, corner)
    lines = _head("ctle peaking", header, netlist, channel=False)
    lines += _transmitter_ac(channel=False, common=common)
    lines += frontend_deck_lines(c["vdd"], trim, code_of(trim, ctle))
    lines += [".control", "ac dec 40 1e7 4e10", "set wr_singlescale",
              "wrdata ctle.txt vdb(pi,ni) vdb(a1p,a1n) vdb(a2p,a2n) vdb(dp,dn)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "ctle", folder)
    data = spice.read_data(folder / "ctle.txt", columns=5)
    freq, pads, first, second, post = data.T
    gains = {"stage1": first - pads, "stage2": second - first, "pair": second - pads,
             "postamp": post - second}
    result = {"ctle": code_of(trim, ctle)}
    for name, gain in gains.items():
        for key, value in peaking(freq, gain).items():
            result[f"{name}_{key}"] = value
    return result


def operating_point(folder, corner=None, trim=8, ctle=None, common=TX_COMMON):
    """Common modes of the chain and the front end's supply power, with the TX at rest."""
    folder, c, header, netlist = _setup(folder, corner)
    lines = _head("operating point", header, netlist, channel=False)
    lines += _transmitter_ac(channel=False, common=common)
    lines += frontend_deck_lines(c["vdd"], trim, code_of(trim, ctle))
    lines += [".control", "op"]
    probes = {"vcm": "v(vcm)", "vbn": "v(vbn)", "ctle1_cm": "(v(a1p)+v(a1n))/2",
              "ctle2_cm": "(v(a2p)+v(a2n))/2", "postamp_cm": "(v(dp)+v(dn))/2",
              "power_mw": "-1000*i(vfront)*v(vdd)"}
    for name, expression in probes.items():
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += [".endc", ".end"]
    found = spice.run("\n".join(lines) + "\n", "op", folder)
    missing = [name for name in probes if name not in found]
    if missing:
        raise spice.SimulationError(f"operating point: no value for {', '.join(missing)}")
    return {name: found[name] for name in probes}


def bias_start(folder, corner=None):
    """From zero current: time from en rising to vbn and vbl within 1 % of their final values,
    both held at 0 while en is low, both after a supply ramp with en high, and the bias's power."""
    folder, c, header, netlist = _setup(folder, corner)
    vdd = c["vdd"]
    rise = 10e-9
    tstop = rise + 30e-9
    lines = _head("bias start", header, netlist, channel=False)
    lines += ["vfront vdd 0 {vdd}",
              f"ven en 0 pwl(0 0 {rise:g} 0 {rise + 20e-12:g} {vdd})",
              "xbias en vbn vbl vdd 0 rx_bias",
              f"vramp vdd_ramp 0 pwl(0 0 2n 0 3n {vdd})",
              "xramp vdd_ramp vbn_ramp vbl_ramp vdd_ramp 0 rx_bias"]
    # the tails on vbn: 4 fins in the termination replica; on vbl: 2 x 320 in the first ctle,
    # 2 x 344 in the second and in the post-amp each, 2 x 16 x 37 in the interpolator cores
    lines += ["vtail tail 0 0.25", _device("nload", "tail", "vbn", "0", "nmos_slvt", VBN_FINS),
              "vtail_low tail_low 0 0.25",
              _device("nlow", "tail_low", "vbl", "0", "nmos_slvt", VBL_FINS),
              _device("nload_ramp", "vdd_ramp", "vbn_ramp", "0", "nmos_slvt", VBN_FINS),
              _device("nlow_ramp", "vdd_ramp", "vbl_ramp", "0", "nmos_slvt", VBL_FINS)]
    lines += [f".tran 0.5p {tstop:.9g}", ".control", "run", "set wr_singlescale",
              "wrdata bias.txt v(vbn) v(vbl) v(vbn_ramp) v(vbl_ramp) i(vfront) i(vtail) "
              "i(vtail_low)",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "bias", folder, tstop=tstop, data="bias.txt")
    data = spice.read_data(folder / "bias.txt", columns=8)
    t, vbn, vbl, ramped, ramped_low, supply, load, load_low = data.T
    finals = [vbn[-1], vbl[-1], ramped[-1], ramped_low[-1]]
    if min(finals) < 0.1:
        raise spice.SimulationError("bias did not start: vbn, vbl " + ", ".join(
            f"{v:.3f}" for v in finals[:2]) + " V after en, " + ", ".join(
            f"{v:.3f}" for v in finals[2:]) + " V after the supply ramp")
    outside = np.flatnonzero((np.abs(vbn - vbn[-1]) > 0.01 * vbn[-1])
                             | (np.abs(vbl - vbl[-1]) > 0.01 * vbl[-1]))
    settle = t[outside[-1] + 1] - rise
    power = -supply[-1] * vdd
    return {"settle_ns": float(settle * 1e9), "vbn": float(vbn[-1]),
            "vbn_off": float(max(vbn[t < rise].max(), vbl[t < rise].max())),
            "vbn_ramped": float(min(ramped[-1], ramped_low[-1])), "power_mw": float(power * 1e3),
            "tail_ua_per_fin": float(-load[-1] / VBN_FINS * 1e6),
            "tail_low_ua_per_fin": float(-load_low[-1] / VBL_FINS * 1e6)}


def latency(t, vdiff, bits, first):
    """Delay from launch to the middle of a received bit, by the best match on a 1 ps grid.

    Fails when no delay matches at least MATCHED of the bits: an unrelated or inverted stream.
    """
    t, vdiff = measure._trace(t, vdiff)
    if len(bits) <= first:
        raise ValueError(f"latency: {len(bits)} bits, none after the first {first}")
    launch = TX_DELAY + np.arange(first, len(bits)) * UI
    delays = np.arange(0, t[-1] - launch[-1], 1e-12)
    if len(delays) == 0:
        raise ValueError("latency: the trace ends before the last bit arrives")
    score = np.array([np.mean((np.interp(launch + d, t, vdiff) > 0) == bits[first:])
                      for d in delays])
    if score.max() < MATCHED:
        raise ValueError(f"latency: the best delay matches {score.max():.1%} of the bits")
    best = np.flatnonzero(score >= score.max() - 1e-9)
    return float(np.mean(delays[best]))


def prbs_run(folder, corner=None, trim=8, channel=True, ctle=None, common=TX_COMMON, board=BOARD):
    """PRBS7 through the channel (board's netlist) to the post-amp output: waveform, eye and
    supply power."""
    folder, c, header, netlist = _setup(folder, corner)
    count = SETTLE_BITS + 8 + prbs.PERIOD + 8
    bits = prbs.prbs7(count, seed=SEED)
    tstop = TX_DELAY + count * UI + LATENCY_MAX[channel]
    lines = _head("front end prbs", header, netlist, channel=channel, board=board)
    lines += transmitter(bits, channel=channel, common=common)
    lines += frontend_deck_lines(c["vdd"], trim, code_of(trim, ctle))
    lines += [f".tran 0.5p {tstop:.9g}", ".control", "run",
              "wrdata prbs.txt v(dp) v(dn) i(vfront)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", "prbs", folder, tstop=tstop, data="prbs.txt")
    data = spice.read_data(folder / "prbs.txt", columns=6)
    t, p, n, supply = measure.traces(data, 3)
    vdiff = p - n
    delay = latency(t, vdiff, bits, SETTLE_BITS)
    first = SETTLE_BITS + 4
    t0 = TX_DELAY + first * UI + delay - UI / 2
    eye = measure.eye(t, vdiff, UI, t0, prbs.PERIOD, bits=bits, lag=first)
    window = (t >= t0) & (t <= t0 + prbs.PERIOD * UI)
    power = -np.trapezoid(supply[window], t[window]) / (t[window][-1] - t[window][0]) * c["vdd"]
    return {"t": t, "vdiff": vdiff, "eye": eye, "latency": delay, "power_mw": power * 1e3,
            "trim": trim, "ctle": code_of(trim, ctle)}


def peaking_table(workers=WORKERS):
    """At every corner: the trim code nearest 50 ohm, the logic's CTLE code for it and the pair's
    peaking at each of the four codes."""
    def rows(name):
        folder = spice.workdir("frontend", name) / "peaking"
        trim = nearest_50(term_ohms(folder, name))
        pair = [ctle_peaking(folder / f"code{code}", name, trim, code)["pair_peaking_db"]
                for code in range(CTLE_CODES)]
        return {"trim": trim, "ctle": logic.ctle_code(trim), "pair": pair}

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = {name: pool.submit(rows, name) for name in spice.CORNERS}
        return {name: job.result() for name, job in jobs.items()}


def print_peaking_table(table):
    """The table, then each corner's peaking at the logic's code; False on a miss."""
    low, high = PEAKING_WINDOW
    print(f"# pair peaking at 8 GHz over DC (dB), schematic; the logic's code in brackets; window "
          f"{low} to {high} dB, at least {PEAKING_SLOW} dB at ss")
    print("# corner  trim  code " + " ".join(f"{'code ' + str(code):>8s}"
                                                for code in range(CTLE_CODES)))
    for name, row in table.items():
        cells = [f"[{value:5.2f}]" if code == row["ctle"] else f" {value:5.2f} "
                 for code, value in enumerate(row["pair"])]
        print(f"# {name:6s}  {row['trim']:4d}  {row['ctle']:4d} " + " ".join(cells))
    chosen = [(name, row["pair"][row["ctle"]]) for name, row in table.items()]
    for name, value in chosen:
        print(f"peaking_{name}_db = {value:.2f}")
    misses, least, most = window_misses(chosen)
    if "ss" in table and table["ss"]["pair"][table["ss"]["ctle"]] < PEAKING_SLOW:
        misses.append(("ss", table["ss"]["pair"][table["ss"]["ctle"]]))
    print(f"peaking_min_db = {least:.2f}")
    print(f"peaking_max_db = {most:.2f}")
    for name, value in misses:
        print(f"fails: peaking at {name} {value:.2f} dB")
    return not misses


def common_range(corners=COMMON_CORNERS, commons=COMMON_RANGE, workers=WORKERS):
    """The front end's PRBS eye at the post-amp output at each transmitter common mode, with the
    trim code nearest 50 ohm at that common mode and the logic's CTLE code for it."""
    def one(name, common):
        folder = spice.workdir("frontend", name) / f"common_{round(common * 1000)}mv"
        trim = nearest_50(term_ohms(folder, name, common))
        run = prbs_run(folder, name, trim, common=common)
        return {"trim": trim, "ctle": run["ctle"], "eye": run["eye"], "latency": run["latency"]}

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = {(name, common): pool.submit(one, name, common)
                for name in corners for common in commons}
        return {key: job.result() for key, job in jobs.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    parser.add_argument("--no-channel", action="store_true")
    parser.add_argument("--board", default=str(BOARD),
                        help="the board's netlist (default channel/board.sp)")
    parser.add_argument("--ctle", type=int, choices=range(CTLE_CODES), default=None,
                        help="CTLE code (default: the logic's code for the trim)")
    parser.add_argument("--tx-common", type=float, default=TX_COMMON)
    parser.add_argument("--peaking", action="store_true",
                        help="only the CTLE's peaking at the corner and code")
    parser.add_argument("--peaking-table", action="store_true",
                        help="the pair's peaking at every corner and code")
    parser.add_argument("--common-range", action="store_true",
                        help="the eye at each transmitter common mode at ss and ff")
    args = parser.parse_args()

    if args.peaking_table:
        passed = print_peaking_table(peaking_table())
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(0 if passed else 1)
    if args.common_range:
        print("# front-end PRBS7 eye at the post-amp output, channel and sampler load, schematic")
        for (name, common), run in common_range().items():
            key = f"{name}_{round(common * 1000)}mv"
            print(f"# {name} tx common {common:.2f} V: trim {run['trim']}, ctle code "
                  f"{run['ctle']}, eye {run['eye']['height'] * 1e3:.1f} mV x "
                  f"{run['eye']['width_ui']:.3f} UI")
            print(f"common_{key}_eye_height_mv = {run['eye']['height'] * 1e3:.1f}")
            print(f"common_{key}_eye_width_ui = {run['eye']['width_ui']:.3f}")
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return

    name = None if spice.under_signoff() else (args.corner or "tt")
    folder = spice.workdir("frontend", name)
    ohms = term_ohms(folder, name, args.tx_common)
    trim = nearest_50(ohms)
    ctle = code_of(trim, args.ctle)
    print(f"trim_code = {trim}")
    print(f"ctle_code = {ctle}")
    if args.peaking:
        peaking = ctle_peaking(folder, name, trim, ctle, args.tx_common)
        for key in ("stage1", "stage2", "pair"):
            print(f"{key}_peaking_db = {peaking[key + '_peaking_db']:.2f}")
        print(f"pair_dc_db = {peaking['pair_dc_db']:.2f}")
        return
    print(f"term_p_ohm = {ohms[trim][0]:.2f}")
    print(f"term_n_ohm = {ohms[trim][1]:.2f}")
    print(f"term_code0_ohm = {ohms[0][0]:.2f}")
    print(f"term_code15_ohm = {ohms[15][0]:.2f}")
    sides = np.array([p for p, _ in ohms])
    print(f"term_step_max_pct = {100 * np.max(np.diff(sides) / sides[:-1]):.2f}")
    print(f"term_step_min_pct = {100 * np.min(np.diff(sides) / sides[:-1]):.2f}")
    start = bias_start(folder, name)
    print(f"bias_settle_ns = {start['settle_ns']:.2f}")
    print(f"bias_vbn_v = {start['vbn']:.4f}")
    print(f"bias_vbn_off_v = {start['vbn_off']:.4f}")
    print(f"bias_vbn_ramped_v = {start['vbn_ramped']:.4f}")
    print(f"bias_power_mw = {start['power_mw']:.3f}")
    print(f"tail_ua_per_fin = {start['tail_ua_per_fin']:.2f}")
    point = operating_point(folder, name, trim, ctle, args.tx_common)
    for key, value in point.items():
        print(f"{key} = {value:.4f}")
    peaking = ctle_peaking(folder, name, trim, ctle, args.tx_common)
    for key in ("stage1", "stage2", "pair"):
        print(f"{key}_peaking_db = {peaking[key + '_peaking_db']:.2f}")
        print(f"{key}_dc_db = {peaking[key + '_dc_db']:.2f}")
    print(f"stage1_peak_ghz = {peaking['stage1_peak_ghz']:.1f}")
    print(f"postamp_dc_db = {peaking['postamp_dc_db']:.2f}")
    run = prbs_run(folder, name, trim, channel=not args.no_channel, ctle=ctle,
                   common=args.tx_common, board=pathlib.Path(args.board).resolve())
    print(f"eye_height_mv = {run['eye']['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {run['eye']['width_ui']:.3f}")
    print(f"latency_ps = {run['latency'] * 1e12:.1f}")
    print(f"frontend_power_mw = {run['power_mw']:.3f}")


if __name__ == "__main__":
    main()
