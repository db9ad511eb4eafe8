"""The transmitter's driver after calibration: tx_replica and cal_cmp on transistors stepped through
the codes as tx_cal steps them, tx_cal in Icarus on their decisions (benches/txcal_logic.py), then
tx_drv at the codes found: each side's impedance, output high and output low, at a matched link's
operating point, and the differential return loss at the pads.

    python3 benches/txdrv.py [--corner tt|ss|ff|a|b|c|d|e]

Runs (ngspice, schematic): two transients of the replica with three comparators (cal_cmp as drawn,
and copies with their input device's threshold moved for +5 mV and -5 mV of offset), the pull-up
codes against rext, then the pull-down codes against a copy of each comparator's calibrated
pull-up; then, for each comparator's codes, one op and one ac run of tx_drv and tx_pad.
cal_cmp is a clocked strongarm: a decision needs its clock, so the codes are stepped in a
transient, every code of a phase in one run for all three comparators, not one run a code.

The side's impedance is the real part of its ac impedance at 100 MHz at the operating point of
each pad into 50 ohm to vdd/2 (txp high, txn low: the pull-up of one side and the pull-down of the
other conducting), tx_pad's metal included: its incremental resistance, what a reflected wave
sees. A failed or timed-out search exits non-zero after the figures.

Runs of fdf8f61's circuits (schematic; each leg a data switch and a bank of code devices on static
gates), codes as pull-up / pull-down, impedance over the three comparators: tt 7 / 8, 49.37 to
52.50 ohm, 11.44 dB, 123.6 CPU-s; ss 14 / 13, 50.40 to 52.54 ohm, 10.82 dB, 103.2 CPU-s; ff 2 / 3,
47.50 to 49.67 ohm, 11.86 dB, 89.9 CPU-s; crossings (d) 10 / 10, 47.48 to 49.99 ohm, 11.71 dB,
85.0 CPU-s; (e) 6 / 7, 50.34 to 52.86 ohm, 10.91 dB, 105.3 CPU-s. The segment-gated driver before it (be12291's circuits):
tt 7 / 7, 47.96 to 50.52 ohm, 11.69 dB, 134.9 CPU-s; ss 14 / 14, 49.99 to 53.05 ohm, 11.15 dB,
140.7 CPU-s; ff 2 / 2, 48.09 to 50.60 ohm, 12.46 dB, 131.5 CPU-s; crossings (d) 10 / 10, 47.46 to
49.86 ohm, 12.31 dB, 130.9 CPU-s; (e) 6 / 6, 50.52 to 52.67 ohm, 11.10 dB, 163.2 CPU-s; its
pull-down search with the sign swapped ended at its default code with dn_failed (at tx_regs' reset
default 8: 47.96 ohm at tt, 62.14 at ss, 37.93 at ff; not rerun on the new driver).

    python3 benches/txdrv.py --transient [--corner tt] [--netlist FILE]

runs only the PRBS7 transient (TRAN_BITS bits at 16 Gb/s, step TRAN_STEP, codes 8 / 8) of tx_drv
and tx_pad and prints its CPU a simulated ns, the pads' differential swing and the delay from mp
and mn's crossing to the pads'. At tt (schematic), the same deck: fdf8f61's driver 39.5 CPU-s a
simulated ns (162.0 CPU-s for 4.1 ns), 0.724 Vppd, 35.5 ps; the segment-gated driver (be12291's
tx_drv.sp through --netlist) 94.3 CPU-s a ns (386.8 CPU-s), 0.730 Vppd, 31.3 ps.
"""
import argparse
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from lib import prbs, spice  # noqa: E402
import txcal_logic  # noqa: E402

CELLS = ["tx_drv", "tx_pad", "tx_replica", "cal_cmp"]
CODES = 16
OFFSETS_MV = (0.0, 5.0, -5.0)
# the external resistor: one slice's share of 50 ohm
REXT_OHMS = 500
# logic and clock sources, as the receiver's calibration bench drives them
LOGIC_OHMS = 100
LOGIC_EDGE = 30e-12
CLOCK_OHMS = 100
CLOCK_EDGE = 30e-12
# the replica's comparator clock: tx_logic's cal_clk, ck2 / 4
CLOCK_PERIOD = 2e-9
CLOCK_DELAY = 1e-9
# tx_cal holds a code wait_cycles + 1 ck2 periods (tx_regs' reset wait of 15: 8 ns, four of the
# comparator's decisions) and reads the last. Here each code is held one comparator period and its
# one decision read: it comes 1.0 ns after the code changes, against a settling of about 0.05 ns at
# rext's pad (200 fF behind 250 ohm), 0.2 ns at the trip divider and 0.25 ns in cal_cmp's preamp.
# At tt, a run at four decisions a code (8 ns) and this one gave the same decisions, and margins
# within 0.1 mV from code 1 on (1.4 mV at code 0, where the enable still settles).
HOLD = CLOCK_PERIOD
# codes change between the comparator's rising edges; the last decision on a code is read this
# long before the next code
FIRST_CODE = CLOCK_DELAY + 2 * CLOCK_PERIOD + CLOCK_PERIOD / 2
READ_BEFORE = 50e-12
ENABLE_AT = CLOCK_DELAY + CLOCK_PERIOD / 2
OFFSET_DEVICE = "npa"
INTEGRATION = ".options method=gear chgtol=1e-16"
LARGEST_STEP = 100e-12
# impedance: each side into 50 ohm to vdd/2, the matched link's far end (AC-coupled: the pads sit
# at vdd/2 +- vdd/4); the impedance is the real part of the side's ac impedance at LOW
LOAD_OHMS = 50.0
REFERENCE_OHMS = 100.0
LOW = 100e6
BAND = 8e9
# 40 points from 100 MHz to 8 GHz, one on 8 GHz (a pad capacitance's return loss is worst at the top)
POINTS = 40


class CalibrationError(RuntimeError):
    pass


def setup(folder, corner, cells=CELLS):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    c = spice.corner(corner)
    header = spice.header(folder, name=corner)
    netlist = spice.netlist(folder, cells=None if spice.under_signoff() and corner is None
                            else cells)
    return folder, c, header, netlist


def comparator_name(offset_mv):
    if not offset_mv:
        return "nominal"
    return f"{'plus' if offset_mv > 0 else 'minus'}{abs(offset_mv):g}".replace(".", "p")


def _block(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends\b", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise CalibrationError(f"no {name} subcircuit in the netlist")
    return found.group(0)


def comparator_copy(text, offset_mv):
    """cal_cmp, renamed, with its inp device's threshold moved by offset_mv: the comparator's
    input-referred offset moves by the same amount and sign."""
    suffix = comparator_name(offset_mv)
    lines = _block(text, "cal_cmp").splitlines()
    lines[0] = lines[0].replace(".subckt cal_cmp ", f".subckt cal_cmp_{suffix} ", 1)
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == [OFFSET_DEVICE]]
    if len(hits) != 1:
        raise CalibrationError(f"cal_cmp: {len(hits)} devices named {OFFSET_DEVICE}")
    line = lines[hits[0]]
    cut = min(i for i in (line.find(" $"), line.find(" ;"), len(line)) if i >= 0)
    lines[hits[0]] = f"{line[:cut]} delvtrand={offset_mv * 1e-3:.6g}"
    return lines


def replica_copy(netlist, folder, name, offsets_mv):
    """tx_replica as the netlist holds it, renamed, with a cal_cmp and its output stage for each
    offset on the same sense and trip nodes (cmp_SUFFIX ports in place of cmp), as the receiver's
    calibration bench puts its comparators side by side: each adds its kickback to the nodes."""
    text = pathlib.Path(netlist).read_text()
    lines = []
    for offset_mv in offsets_mv:
        if offset_mv:
            lines += comparator_copy(text, offset_mv)
    replica = _block(text, "tx_replica").splitlines()
    head = replica[0].split()
    if head[-3:] != ["cmp", "vdd", "vss"]:
        raise CalibrationError(f"tx_replica's ports end {head[-3:]}, not cmp vdd vss")
    outputs = [f"cmp_{comparator_name(o)}" for o in offsets_mv]
    body = [" ".join([".subckt", name] + head[2:-3] + outputs + ["vdd", "vss"])]
    comparators = [k for k, line in enumerate(replica) if re.match(r"^xcmp\s.*\scal_cmp\s*$", line)]
    stages = [k for k, line in enumerate(replica) if re.match(r"^xout\s.*\stx_replica_out\s*$", line)]
    if len(comparators) != 1 or len(stages) != 1:
        raise CalibrationError("tx_replica: not one xcmp cal_cmp and one xout tx_replica_out")
    for k, line in enumerate(replica[1:], start=1):
        if k == comparators[0]:
            for offset_mv in offsets_mv:
                suffix = comparator_name(offset_mv)
                model = f"cal_cmp_{suffix}" if offset_mv else "cal_cmp"
                words = line.split()
                words[0] = f"xcmp_{suffix}"
                words[5] = f"c_{suffix}"
                words[-1] = model
                body += [" ".join(words), f"cw_c_{suffix} c_{suffix} vss {{cwire}}"]
        elif k == stages[0]:
            for offset_mv in offsets_mv:
                suffix = comparator_name(offset_mv)
                words = line.split()
                if words[1] != "c" or words[3] != "cmp":
                    raise CalibrationError(f"tx_replica: xout's nets {words[1:4]}")
                body.append(" ".join([f"xout_{suffix}", f"c_{suffix}", words[2],
                                      f"cmp_{suffix}"] + words[4:]))
        elif line.startswith("cw_c "):
            continue
        else:
            body.append(line)
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines + body) + "\n")
    return path


def code_times(count=CODES):
    return [FIRST_CODE + k * HOLD for k in range(count)]


def decision_times(count=CODES):
    """The last decision on each code, read where tx_cal reads it: at the end of its hold."""
    return np.array([t + HOLD - READ_BEFORE for t in code_times(count)])


def code_source(name, vdd, codes):
    """A 4-bit pin group from 100 ohm logic sources: codes[k] from code_times()[k] on."""
    lines = []
    for bit in range(4):
        level = vdd if (codes[0] >> bit) & 1 else 0.0
        points = [(0.0, level)]
        for at, code in zip(code_times(len(codes)), codes):
            new = vdd if (code >> bit) & 1 else 0.0
            if new != level:
                points += [(at, level), (at + LOGIC_EDGE, new)]
                level = new
        text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines += [f"v{name}{bit} {name}{bit}_s 0 pwl({text})",
                  f"r{name}{bit} {name}{bit}_s {name}{bit} {LOGIC_OHMS}",
                  f"cw_{name}{bit} {name}{bit} 0 {{cwire}}"]
    return lines


def _device(name, drain, gate, source, bulk, model, fins):
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=21n nfin={fins} "
            f"asej={{{fins}*aj}} adej={{{fins}*aj}} psej={{{fins}*pj}} pdej={{{fins}*pj}}")


def calibration_deck(c, header, netlist, folder, phase, groups):
    """One transient of a replica for each group (up code, offsets), each with a comparator at
    each of its offsets; phase 0: the pull-up stepped through the codes (the pull-down at code 0,
    off); phase 1: the group's pull-up at its code, the pull-down stepped."""
    vdd = c["vdd"]
    stop = decision_times()[-1] + READ_BEFORE
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = [f"* transmitter calibration, phase {phase}", f".include {header}",
             f".include {netlist}", "vsupply vdd 0 {vdd}",
             f"vclock clock_s 0 pulse(0 {vdd} {CLOCK_DELAY:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
             f"{high:g} {CLOCK_PERIOD:g})",
             f"rclock clock_s clk {CLOCK_OHMS}",
             f"ven en_s 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + LOGIC_EDGE:.6g} {vdd})",
             f"ren en_s en {LOGIC_OHMS}",
             f"vphase phase_s 0 {vdd if phase else 0}", f"rphase phase_s phase {LOGIC_OHMS}"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in ("clk", "en", "phase")]
    sweep = list(range(CODES))
    outputs = []
    for g, (up_code, offsets) in enumerate(groups):
        name = f"tx_replica_group{g}"
        path = replica_copy(netlist, folder, name, offsets)
        lines.append(f".include {path}")
        up, dn = f"u{g}_", f"d{g}_"
        if phase == 0:
            lines += code_source(up, vdd, sweep) + code_source(dn, vdd, [0] * CODES)
        else:
            lines += code_source(up, vdd, [up_code] * CODES) + code_source(dn, vdd, sweep)
        pins = " ".join([f"{up}{b}" for b in range(4)] + [f"{dn}{b}" for b in range(4)])
        cmps = [f"cmp{g}_{comparator_name(o)}" for o in offsets]
        lines += [f"xrep{g} rext{g} {pins} clk en phase {' '.join(cmps)} vdd 0 {name}",
                  f"rext{g} rext{g} 0 {REXT_OHMS}", f"cw_rext{g} rext{g} 0 {{cwire}}"]
        for offset_mv, cmp in zip(offsets, cmps):
            suffix = comparator_name(offset_mv)
            lines += [# cmp's next stage: the logic's flop input
                      _device(f"nsyncn{g}_{suffix}", f"sync{g}_{suffix}", cmp, "0", "0",
                              "nmos_slvt", 1),
                      _device(f"nsyncp{g}_{suffix}", f"sync{g}_{suffix}", cmp, "vdd", "vdd",
                              "pmos_slvt", 1),
                      f"cw_{cmp} {cmp} 0 {{cwire}}", f"cw_sync{g}_{suffix} sync{g}_{suffix} 0 {{cwire}}",
                      # the nor latch starts reset: the operating point leaves it metastable
                      f".ic v(xrep{g}.xcmp_{suffix}.q)=0"]
            outputs += [f"v({cmp})", f"v(xrep{g}.sense)", f"v(xrep{g}.vtrip)"]
    lines += [INTEGRATION, f".tran 0.5p {stop:.9g} 0 {LARGEST_STEP:g}", ".options klu",
              ".control", "run", "set wr_singlescale",
              f"wrdata phase{phase}.txt {' '.join(outputs)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def read_decisions(t, cmp, vdd, times):
    """The comparator's level at each time as 0 or 1; fails on a level within the middle 60 % of
    the supply or a trace that does not reach the last time."""
    if times[-1] > t[-1] or times[0] < t[0]:
        raise CalibrationError(f"cmp trace ends at {t[-1]:.4g} s, before {times[-1]:.4g} s")
    levels = np.interp(times, t, cmp)
    middle = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(middle):
        k = int(np.flatnonzero(middle)[0])
        raise CalibrationError(f"cmp at {levels[k]:.3f} V at {times[k]:.4g} s: neither level")
    return [int(v > 0.5 * vdd) for v in levels]


def sweep(folder, c, header, netlist, phase, groups):
    """Each comparator's decisions and margins (sense - trip, volts, at each decision), by
    offset."""
    deck, stop = calibration_deck(c, header, netlist, folder, phase, groups)
    name = f"phase{phase}"
    spice.run(deck, name, folder, tstop=stop, data=f"{name}.txt")
    count = sum(len(offsets) for _, offsets in groups)
    data = spice.read_data(folder / f"{name}.txt", columns=1 + 3 * count)
    t = data[:, 0]
    times = decision_times()
    found = {}
    k = 0
    for _, offsets in groups:
        for offset_mv in offsets:
            cmp, sense, trip = data[:, 3 * k + 1], data[:, 3 * k + 2], data[:, 3 * k + 3]
            found[offset_mv] = {"decisions": read_decisions(t, cmp, c["vdd"], times),
                                "margin_v": list(np.interp(times, t, sense - trip))}
            k += 1
    return found


class _UpCode(Exception):
    def __init__(self, code):
        super().__init__(code)
        self.code = code


def _stop_at(code):
    raise _UpCode(code)


def calibrate(folder, corner=None):
    """tx_cal's codes for each comparator: a transient of the pull-up codes, tx_cal's pull-up
    search on each comparator's decisions, one transient of the pull-down codes against each
    comparator's pull-up code, then tx_cal on both tables."""
    folder, c, header, netlist = setup(folder, corner)
    ups = sweep(folder, c, header, netlist, 0, [(None, list(OFFSETS_MV))])
    up_codes = {}
    for k, offset_mv in enumerate(OFFSETS_MV):
        try:
            txcal_logic.search(ups[offset_mv]["decisions"], _stop_at, folder / f"first{k}")
        except _UpCode as stop:
            up_codes[offset_mv] = stop.code
        else:
            raise CalibrationError("tx_cal never asked for the pull-down's table")
    # one replica for each pull-up code found, with the comparators that found it
    groups = {}
    for offset_mv in OFFSETS_MV:
        groups.setdefault(up_codes[offset_mv], []).append(offset_mv)
    dns = sweep(folder, c, header, netlist, 1, sorted(groups.items()))
    results = []
    for k, offset_mv in enumerate(OFFSETS_MV):
        def table(code, offset_mv=offset_mv):
            if code != up_codes[offset_mv]:
                raise CalibrationError(f"tx_cal asked at pull-up {code}, "
                                       f"not {up_codes[offset_mv]}")
            return dns[offset_mv]["decisions"]
        result = txcal_logic.search(ups[offset_mv]["decisions"], table, folder / f"search{k}")
        result.update({"offset_mv": offset_mv, "up_decisions": ups[offset_mv]["decisions"],
                       "dn_decisions": dns[offset_mv]["decisions"],
                       "up_margin_v": ups[offset_mv]["margin_v"],
                       "dn_margin_v": dns[offset_mv]["margin_v"]})
        results.append(result)
    return results


def drive_lines(vdd, up, dn, level=1, taps=None):
    """tx_drv and tx_pad, the data pins at a static level from 100 ohm sources (mp high when
    level is 1), every slice on main unless taps gives each slice's tap, the codes up and dn."""
    taps = taps or [0] * 10
    lines = ["vsupply vdd 0 {vdd}"]
    for pin, value in (("mp", level), ("mn", 1 - level), ("ep", level), ("en", 1 - level),
                       ("lp", level), ("ln", 1 - level)):
        lines += [f"v{pin} {pin}_s 0 {vdd * value:.6g}", f"r{pin} {pin}_s {pin} {LOGIC_OHMS}"]
    for k, tap in enumerate(taps):
        for bit in range(2):
            lines.append(f"vs{2 * k + bit} s{2 * k + bit} 0 {vdd if (tap >> bit) & 1 else 0}")
    for name, code in (("u", up), ("d", dn)):
        lines += [f"v{name}{b} {name}{b} 0 {vdd if (code >> b) & 1 else 0}" for b in range(4)]
    lines += ["xdrv mp mn ep en lp ln " + " ".join(f"s{k}" for k in range(20)) +
              " u0 u1 u2 u3 d0 d1 d2 d3 txp txn vdd 0 tx_drv",
              "xpad txp txn padp padn vdd 0 tx_pad"]
    return lines


def port_deck(c, header, netlist, up, dn, sweep=True):
    """Each side into LOAD_OHMS to vdd/2, driven by an ac source of opposite sign a side: the
    side's impedance v / i at every frequency, and the differential impedance their sum."""
    vdd = c["vdd"]
    lines = ["* driver impedance and return loss", f".include {header}", f".include {netlist}"]
    lines += drive_lines(vdd, up, dn)
    lines += [f"vportp portp 0 dc {vdd / 2:.6g} ac 0.5", f"vportn portn 0 dc {vdd / 2:.6g} ac -0.5",
              f"rportp portp padp {LOAD_OHMS:g}", f"rportn portn padn {LOAD_OHMS:g}",
              ".options klu", ".control", "op",
              "let vp_op = v(padp)", "let vn_op = v(padn)", "print vp_op vn_op",
              f"ac lin {POINTS if sweep else 1} {LOW:g} {BAND if sweep else LOW:g}",
              "set wr_singlescale",
              "wrdata port.txt v(padp) v(padn) i(vportp) i(vportn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def port_impedances(data):
    """Frequency and each side's impedance from wrdata rows (frequency, then real and imaginary
    parts of v(padp), v(padn), i(vportp), i(vportn))."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 9 or len(data) == 0:
        raise ValueError(f"port data must be rows of 9 columns, got {data.shape}")
    freq = data[:, 0]
    vp, vn, ip, i_n = (data[:, k] + 1j * data[:, k + 1] for k in (1, 3, 5, 7))
    # a source's current flows into its positive node: the port drives minus that into the pad
    return freq, vp / -ip, vn / -i_n


def return_loss(freq, zdiff, low=LOW, high=BAND, reference=REFERENCE_OHMS):
    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not np.any(band):
        raise ValueError(f"no point between {low:g} and {high:g} Hz")
    s11 = np.abs((zdiff[band] - reference) / (zdiff[band] + reference))
    loss = -20 * np.log10(s11)
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(freq[band][worst])


def driver(folder, corner, up, dn, sweep=True):
    """tx_drv and tx_pad at codes up and dn, data high (txp's pull-up and txn's pull-down
    conducting): each side's impedance at LOW and, with sweep, the differential return loss to
    BAND."""
    folder, c, header, netlist = setup(folder, corner)
    found = spice.run(port_deck(c, header, netlist, up, dn, sweep), "port", folder)
    freq, zp, zn = port_impedances(spice.read_data(folder / "port.txt", columns=9))
    loss, at = return_loss(freq, zp + zn) if sweep else (float("nan"), float("nan"))
    # the driver's capacitance at the pads: each side's susceptance at the top frequency, less
    # tx_pad's 200 fF x cscale
    pad = 200e-15 * c["cscale"]
    cap = max(float(np.imag(1 / z[-1])) / (2 * np.pi * freq[-1]) - pad for z in (zp, zn))
    for key in ("vp_op", "vn_op"):
        if key not in found:
            raise spice.SimulationError(f"port: no value {key}")
    return {"high_ohm": float(zp[0].real), "low_ohm": float(zn[0].real),
            "return_loss_db": loss, "return_loss_ghz": at / 1e9,
            "pad_high_v": found["vp_op"], "pad_low_v": found["vn_op"],
            "driver_cap_ff": cap * 1e15 if sweep else float("nan")}


# transient: tx_drv and tx_pad sending PRBS7 at 16 Gb/s, each pad into 50 ohm to vdd/2; mp and mn
# from 16-fin inverters (as tx_mux2's output stage), each fed from a source of 100 ohm with 15 ps
# edges; every slice on main, ep en lp ln static. The run's length and step are the same for any
# driver netlist, so its CPU a simulated ns compares netlists.
TRAN_BITS = 64
TRAN_STEP = 1e-12
TRAN_DELAY = 100e-12


def transient_deck(c, header, netlist, up=8, dn=8):
    vdd = c["vdd"]
    bits = prbs.prbs7(TRAN_BITS)
    # the inverters invert: their sources carry the complement
    text_n, text_p = prbs.pwl(bits, 2 * vdd, vdd / 2, delay=TRAN_DELAY)
    stop = TRAN_DELAY + TRAN_BITS * prbs.UI
    lines = ["* tx_drv and tx_pad, PRBS7 at 16 Gb/s", f".include {header}", f".include {netlist}",
             "vsupply vdd 0 {vdd}"]
    for pin, text in (("mp", text_p), ("mn", text_n)):
        lines += [f"v{pin} {pin}_s 0 {text}", f"r{pin} {pin}_s {pin}_i {LOGIC_OHMS}",
                  _device(f"n{pin}n", pin, f"{pin}_i", "0", "0", "nmos_slvt", 16),
                  _device(f"n{pin}p", pin, f"{pin}_i", "vdd", "vdd", "pmos_slvt", 16)]
    for pin, value in (("ep", 1), ("en", 0), ("lp", 1), ("ln", 0)):
        lines += [f"v{pin} {pin}_s 0 {vdd * value:.6g}", f"r{pin} {pin}_s {pin} {LOGIC_OHMS}"]
    lines += [f"vs{k} s{k} 0 0" for k in range(20)]
    for name, code in (("u", up), ("d", dn)):
        lines += [f"v{name}{b} {name}{b} 0 {vdd if (code >> b) & 1 else 0}" for b in range(4)]
    lines += ["xdrv mp mn ep en lp ln " + " ".join(f"s{k}" for k in range(20)) +
              " u0 u1 u2 u3 d0 d1 d2 d3 txp txn vdd 0 tx_drv",
              "xpad txp txn padp padn vdd 0 tx_pad",
              f"vterm term 0 {vdd / 2:.6g}",
              f"rloadp padp term {LOAD_OHMS:g}", f"rloadn padn term {LOAD_OHMS:g}",
              INTEGRATION, ".options klu", f".tran {TRAN_STEP:g} {stop:.9g}",
              ".control", "run", "set wr_singlescale",
              "wrdata tran.txt v(mp) v(mn) v(padp) v(padn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop, bits


def transient(folder, corner=None, netlist=None, up=8, dn=8):
    """The PRBS7 transient: CPU a simulated ns, the differential swing at the pads and the delay
    from mp's crossing to the pads' crossing."""
    folder, c, header, cells = setup(folder, corner, ["tx_drv", "tx_pad"])
    deck, stop, bits = transient_deck(c, header, netlist or cells, up, dn)
    start = spice.cpu_seconds()
    spice.run(deck, "tran", folder, tstop=stop, data="tran.txt")
    cpu = spice.cpu_seconds() - start
    t, mp, mn, vp, vn = spice.read_data(folder / "tran.txt").T
    din, dout = mp - mn, vp - vn
    late = t > TRAN_DELAY + 8 * prbs.UI
    swing = dout[late].max() - dout[late].min()
    delays = []
    for k in np.nonzero((np.sign(din[1:]) != np.sign(din[:-1])) & late[1:])[0]:
        t0 = t[k] + (t[k + 1] - t[k]) * din[k] / (din[k] - din[k + 1])
        after = np.nonzero((np.sign(dout[k + 1:-1]) != np.sign(dout[k + 2:])))[0]
        if after.size:
            j = k + 1 + after[0]
            t1 = t[j] + (t[j + 1] - t[j]) * dout[j] / (dout[j] - dout[j + 1])
            if t1 - t0 < prbs.UI:
                delays.append(t1 - t0)
    return {"cpu_s": cpu, "simulated_ns": stop * 1e9, "cpu_s_per_ns": cpu / (stop * 1e9),
            "swing_vppd": swing, "delay_ps": 1e12 * float(np.mean(delays)),
            "delay_spread_ps": 1e12 * float(np.ptp(delays))}


WORKERS = 2


def figures(folder, corner=None):
    """The calibration at each comparator offset and the driver at its codes; cpu_s is this
    call's CPU, its ngspice and Icarus runs included."""
    start = spice.cpu_seconds()
    folder = pathlib.Path(folder).resolve()
    results = calibrate(folder / "calibration", corner)
    # one driver run for each pair of codes; the nominal comparator's codes also sweep the
    # return loss
    pairs = []
    for r in results:
        if (r["up_code"], r["dn_code"]) not in pairs:
            pairs.append((r["up_code"], r["dn_code"]))
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(driver, folder / f"driver_up{up}_dn{dn}", corner, up, dn, k == 0)
                for k, (up, dn) in enumerate(pairs)]
        runs = dict(zip(pairs, (job.result() for job in jobs)))
    drives = []
    for r in results:
        drive = dict(runs[(r["up_code"], r["dn_code"])])
        if r is not results[0]:
            drive.pop("return_loss_db")
            drive.pop("return_loss_ghz")
            drive.pop("driver_cap_ff")
        drives.append(drive)
    out = {"cases": []}
    ohms = []
    for result, drive in zip(results, drives):
        ohms += [drive["high_ohm"], drive["low_ohm"]]
        out["cases"].append({**result, **drive})
    nominal = out["cases"][0]
    out.update({"tx_impedance_min_ohm": min(ohms), "tx_impedance_max_ohm": max(ohms),
                "tx_return_loss_db": nominal["return_loss_db"],
                "tx_return_loss_ghz": nominal["return_loss_ghz"],
                "tx_driver_cap_ff": nominal["driver_cap_ff"],
                "up_code": nominal["up_code"], "dn_code": nominal["dn_code"],
                "up_failed": max(r["up_failed"] for r in results),
                "dn_failed": max(r["dn_failed"] for r in results),
                "timed_out": max(r["timed_out"] for r in results),
                "cpu_s": spice.cpu_seconds() - start})
    return out


def print_figures(found):
    """Print the figures of figures() as 'name = value' lines; False when a search failed or
    timed out."""
    for case in found["cases"]:
        up = "".join(str(d) for d in case["up_decisions"])
        dn = "".join(str(d) for d in case["dn_decisions"])
        print(f"# comparator offset {case['offset_mv']:+g} mV: up code {case['up_code']} "
              f"(decisions from code 0 {up}), dn code {case['dn_code']} (decisions {dn} against "
              f"up {case['dn_against']}); side high {case['high_ohm']:.2f} ohm at "
              f"{case['pad_high_v']:.3f} V, side low {case['low_ohm']:.2f} ohm at "
              f"{case['pad_low_v']:.3f} V")
        print(f"tx_impedance_ohm = {case['high_ohm']:.2f}")
        print(f"tx_impedance_ohm = {case['low_ohm']:.2f}")
    for key in ("tx_impedance_min_ohm", "tx_impedance_max_ohm", "tx_return_loss_db",
                "tx_return_loss_ghz", "tx_driver_cap_ff"):
        print(f"{key} = {found[key]:.2f}")
    for key in ("up_code", "dn_code", "up_failed", "dn_failed", "timed_out"):
        print(f"{key} = {found[key]}")
    return not (found["up_failed"] or found["dn_failed"] or found["timed_out"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    parser.add_argument("--transient", action="store_true",
                        help="the PRBS7 transient of tx_drv and tx_pad only: its CPU a simulated ns")
    parser.add_argument("--netlist", default=None,
                        help="with --transient: a netlist file holding tx_drv and tx_pad")
    args = parser.parse_args()
    name = None if spice.under_signoff() else (args.corner or "tt")
    if args.transient:
        found = transient(spice.workdir("txdrv_tran", name), name,
                          pathlib.Path(args.netlist).resolve() if args.netlist else None)
        for key, value in found.items():
            print(f"{key} = {value:.3f}")
        return
    folder = spice.workdir("txdrv", name)
    found = figures(folder, name)
    passed = print_figures(found)
    print(f"cpu_s = {found['cpu_s']:.1f}")
    if not passed:
        print("error: a calibration search failed or timed out", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
