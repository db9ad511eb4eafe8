"""Termination calibration on transistors: the replica and cal_cmp stepped through the trim codes
as rx_termcal sweeps them, then rx_termcal in Icarus on the decisions. Shared by the term and rl
benches."""
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from lib import spice  # noqa: E402

CELLS = ["rx_pad", "rx_term", "rx_bias", "term_replica", "cal_cmp"]
CODES = 16
REXT_OHMS = 200
TX_OHMS = 50
TX_PAD = 200e-15
TX_COMMON = 0.55
LOGIC_OHMS = 100
LOGIC_EDGE = 30e-12
CLOCK_OHMS = 100
CLOCK_EDGE = 30e-12
CLOCK_PERIOD = 2e-9
CLOCK_DELAY = 1e-9
# flop clock-to-output of the logic's trim and cal_en registers
LAUNCH = 50e-12
# the comparator's level is read this long before the edge on which rx_termcal samples it
READ_BEFORE = 50e-12
# rx_bias starts enabled, as the sequencer leaves it before calibration: a start-up at the
# transient's first picoseconds stops ngspice on a time step too small with cal_cmp beside it
START_EDGE = 2
# the calibration's wait per code: cal_wait's reset value
WAIT_CYCLES = (logic.RESETS["waits"] >> 16) & 0xFF
TESTBENCH = ROOT / "benches" / "termcal_tb.sv"
RTL = ROOT / "rtl" / "rx_termcal.sv"
# cal_cmp's input device whose threshold moves the comparator's offset
OFFSET_DEVICE = "npa"
# trapezoidal integration with steps of 10 ps or more, and gear at the default charge tolerance,
# stop on a time step too small; so did gear at 1e-16 while cal_cmp's nor latch started from its
# metastable operating point, which the deck's .ic now avoids
INTEGRATION = ".options method=gear chgtol=1e-16"
LARGEST_STEP = 100e-12


class CalibrationError(RuntimeError):
    pass


def setup(folder, corner, cells=CELLS):
    """Work folder, corner, header and leaf netlist for a run at corner (None: signoff's)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    c = spice.corner(corner)
    header = spice.header(folder, name=corner)
    netlist = spice.netlist(folder, cells=None if spice.under_signoff() and corner is None
                            else cells)
    return folder, c, header, netlist


def edge_time(edge):
    return CLOCK_DELAY + edge * CLOCK_PERIOD


def code_start(code, wait=WAIT_CYCLES):
    """The edge on which rx_termcal's trim register takes code: two edges after cal_start, then
    one code every wait + 1 edges."""
    return START_EDGE + 2 + (wait + 1) * code


def read_edge(code, wait=WAIT_CYCLES):
    """The edge on which rx_termcal stores code's sign: it reads the decision of the edge before."""
    return code_start(code, wait) + wait


def decision_times(wait=WAIT_CYCLES):
    """Where each code's decision is read from cmp: just before rx_termcal's read edge."""
    return np.array([edge_time(read_edge(code, wait)) - READ_BEFORE for code in range(CODES)])


def compare_times(wait=WAIT_CYCLES):
    """The clock's mid-edge on which cal_cmp makes the decision that rx_termcal reads."""
    return np.array([edge_time(read_edge(code, wait) - 1) + CLOCK_EDGE / 2
                     for code in range(CODES)])


def trim_sources(vdd, default_trim, wait=WAIT_CYCLES):
    """Trim pins t0..t3 from 100 ohm logic sources: the default code, then 0 to 15."""
    lines = []
    for bit in range(4):
        level = vdd if (default_trim >> bit) & 1 else 0.0
        points = [(0.0, level)]
        for code in range(CODES):
            new = vdd if (code >> bit) & 1 else 0.0
            if new != level:
                at = edge_time(code_start(code, wait)) + LAUNCH
                points += [(at, level), (at + LOGIC_EDGE, new)]
                level = new
        text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines += [f"vt{bit} t{bit}_s 0 pwl({text})", f"rt{bit} t{bit}_s t{bit} {LOGIC_OHMS}"]
    return lines


def front_lines(vdd, tx_common):
    """The transmitter at its common mode behind 50 ohm a side and its pad, rx_pad and rx_term:
    the lane's vcm, with the channel left out at DC."""
    lines = ["vsupply vdd 0 {vdd}",
             f"vtxp txp 0 {tx_common:g}", f"vtxn txn 0 {tx_common:g}",
             f"rtxp txp rxp {TX_OHMS}", f"rtxn txn rxn {TX_OHMS}",
             f"ctxp rxp 0 {TX_PAD:g}", f"ctxn rxn 0 {TX_PAD:g}",
             "xpad rxp rxn pi ni vdd 0 rx_pad",
             "xterm pi ni t0 t1 t2 t3 vcm vdd 0 rx_term",
             "xbias bias_en vbn vbl vdd 0 rx_bias"]
    return lines + [f"cw_{node} {node} 0 {{cwire}}" for node in ("rxp", "rxn", "pi", "ni", "vcm")]


def replica_lines():
    return ["xreplica rext vcm t0 t1 t2 t3 cal_en vbn vrep vtrip vdd 0 term_replica",
            f"rext rext 0 {REXT_OHMS}",
            "cw_vrep vrep 0 {cwire}", "cw_vtrip vtrip 0 {cwire}", "cw_rext rext 0 {cwire}"]


def replica_margins(folder, corner=None, tx_common=TX_COMMON):
    """vtrip - vrep in volts at each trim code, from a DC run of the replica with cal_en high and
    the lane's vcm set by the transmitter at tx_common; positive where the replica lies above the
    trip (cmp = 1). Also cen - vcm, the buffer's following error."""
    folder, c, header, netlist = setup(folder, corner)
    vdd = c["vdd"]
    lines = ["* replica against code", f".include {header}", f".include {netlist}"]
    lines += front_lines(vdd, tx_common) + replica_lines()
    lines += [f"vbias bias_en 0 {vdd}", f"vcal cal_en 0 {vdd}"]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(4)] + [".control"]
    for code in range(CODES):
        lines += [f"alter vt{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += ["op", f"let margin{code} = v(vtrip) - v(vrep)",
                  f"let follow{code} = v(xreplica.cen) - v(vcm)",
                  f"print margin{code} follow{code}"]
    lines += [".endc", ".end"]
    found = spice.run("\n".join(lines) + "\n", "replica", folder)
    try:
        margins = [found[f"margin{code}"] for code in range(CODES)]
        follow = [found[f"follow{code}"] for code in range(CODES)]
    except KeyError as missing:
        raise spice.SimulationError(f"replica: no value {missing}") from None
    return {"margin_v": margins, "follow_v": follow}


def _device(name, drain, gate, source, bulk, model, fins):
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=21n nfin={fins} "
            f"asej={{{fins}*aj}} adej={{{fins}*aj}} psej={{{fins}*pj}} pdej={{{fins}*pj}}")


def comparator_name(offset_mv):
    """Instance and subcircuit suffix of the comparator copy at offset_mv."""
    if not offset_mv:
        return "nominal"
    return f"{'plus' if offset_mv > 0 else 'minus'}{abs(offset_mv):g}".replace(".", "p")


def offset_copy(netlist, folder, offset_mv):
    """cal_cmp as the netlist holds it, renamed, with its inp device's threshold moved by
    offset_mv: the comparator's input-referred offset moves by the same amount and sign."""
    text = pathlib.Path(netlist).read_text()
    found = re.search(r"^\.subckt cal_cmp .*?^\.ends\b", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise CalibrationError(f"{netlist}: no cal_cmp subcircuit")
    name = f"cal_cmp_{comparator_name(offset_mv)}"
    lines = found.group(0).splitlines()
    lines[0] = lines[0].replace(".subckt cal_cmp ", f".subckt {name} ", 1)
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == [OFFSET_DEVICE]]
    if len(hits) != 1:
        raise CalibrationError(f"cal_cmp: {len(hits)} devices named {OFFSET_DEVICE}")
    line = lines[hits[0]]
    cut = min(i for i in (line.find(" $"), line.find(" ;"), len(line)) if i >= 0)
    lines[hits[0]] = f"{line[:cut]} delvtrand={offset_mv * 1e-3:.6g}"
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, name


def calibration_deck(c, header, netlist, folder, offsets_mv, tx_common, default_trim,
                     wait=WAIT_CYCLES):
    """One transient of the replica with a cal_cmp at each offset on its vtrip and vrep."""
    vdd = c["vdd"]
    stop = edge_time(read_edge(CODES - 1, wait)) + CLOCK_PERIOD / 4
    lines = ["* termination calibration", f".include {header}", f".include {netlist}"]
    lines += front_lines(vdd, tx_common) + replica_lines() + trim_sources(vdd, default_trim, wait)
    rise = edge_time(START_EDGE) + LAUNCH
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines += [f"vbias bias_s 0 {vdd}", f"rbias bias_s bias_en {LOGIC_OHMS}",
              f"vcal cal_s 0 pwl(0 0 {rise:.6g} 0 {rise + LOGIC_EDGE:.6g} {vdd})",
              f"rcal cal_s cal_en {LOGIC_OHMS}",
              f"vclock clock_s 0 pulse(0 {vdd} {CLOCK_DELAY:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
              f"{high:g} {CLOCK_PERIOD:g})",
              f"rclock clock_s clk {CLOCK_OHMS}"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in ("clk", "cal_en", "bias_en", "t0", "t1",
                                                              "t2", "t3")]

    # comparators: each offset copy adds its own kickback to vtrip and vrep, which raises the
    # margin at the decision by about 0.06 mV a comparator at tt and 0.15 mV at ss
    outputs = []
    for offset_mv in offsets_mv:
        suffix = comparator_name(offset_mv)
        subcircuit = "cal_cmp"
        if offset_mv:
            path, subcircuit = offset_copy(netlist, folder, offset_mv)
            lines.append(f".include {path}")
        cmp = f"cmp_{suffix}"
        lines += [f"xcmp_{suffix} vtrip vrep clk cal_en {cmp} vdd 0 {subcircuit}",
                  # cmp's next stage: the logic's flop input
                  _device(f"nsyncn_{suffix}", f"sync_{suffix}", cmp, "0", "0", "nmos_slvt", 1),
                  _device(f"nsyncp_{suffix}", f"sync_{suffix}", cmp, "vdd", "vdd", "pmos_slvt", 1),
                  f"cw_{cmp} {cmp} 0 {{cwire}}", f"cw_sync_{suffix} sync_{suffix} 0 {{cwire}}",
                  # the nor latch starts reset: the operating point leaves it metastable
                  f".ic v(xcmp_{suffix}.q)=0"]
        outputs.append(f"v({cmp})")

    lines += [INTEGRATION, f".tran 0.5p {stop:.9g} 0 {LARGEST_STEP:g}",
              ".control", "run", "set wr_singlescale",
              f"wrdata calibration.txt v(vtrip) v(vrep) v(xreplica.cen) v(vcm) {' '.join(outputs)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def read_decisions(t, cmp, vdd, times):
    """The comparator's level at each time as 0 or 1; fails on a trace that does not reach the
    last time, and on a level within the middle 60 % of the supply."""
    t = np.asarray(t, dtype=float)
    cmp = np.asarray(cmp, dtype=float)
    if t.ndim != 1 or t.shape != cmp.shape or len(t) < 2:
        raise CalibrationError("cmp trace missing or ragged")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(cmp))):
        raise CalibrationError("cmp trace holds NaN")
    if np.any(np.diff(t) < 0):
        raise CalibrationError("cmp trace's time goes back")
    times = np.asarray(times, dtype=float)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise CalibrationError(f"cmp trace ends at {t[-1]:.4g} s, before {times[-1]:.4g} s")
    levels = np.interp(times, t, cmp)
    middle = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(middle):
        k = int(np.flatnonzero(middle)[0])
        raise CalibrationError(f"cmp at {levels[k]:.3f} V at {times[k]:.4g} s: neither level")
    return [int(v > 0.5 * vdd) for v in levels]


def search(decisions, folder, wait=WAIT_CYCLES):
    """rx_termcal in Icarus on the comparator's decision at each code: trim, ctle_g, failed and
    signs as the logic ends its sweep."""
    decisions = [int(d) for d in decisions]
    if len(decisions) != CODES or any(d not in (0, 1) for d in decisions):
        raise CalibrationError(f"decisions must be {CODES} bits, not {decisions}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "termcal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), str(RTL)],
                   check=True, capture_output=True, text=True)
    low, middle, high = logic.THRESHOLDS
    bits = "".join(str(d) for d in reversed(decisions))
    run = subprocess.run(["vvp", "-n", str(image), f"+decisions={bits}", f"+wait={wait}",
                          f"+default={logic.DEFAULT_TRIM}", f"+low={low}", f"+middle={middle}",
                          f"+high={high}"], capture_output=True, text=True)
    if run.returncode != 0:
        raise CalibrationError(f"termcal_tb: exit {run.returncode}: {run.stdout[-400:]}")
    return parse_search(run.stdout)


def parse_search(text):
    found = dict(re.findall(r"^(trim|ctle_g|failed|signs) = (\S+)$", text, re.MULTILINE))
    if set(found) != {"trim", "ctle_g", "failed", "signs"}:
        raise CalibrationError(f"termcal_tb printed {sorted(found)}")
    if not re.fullmatch(r"[01]{16}", found["signs"]):
        raise CalibrationError(f"termcal_tb signs {found['signs']!r}")
    try:
        result = {key: int(found[key]) for key in ("trim", "ctle_g", "failed")}
    except ValueError:
        raise CalibrationError(f"termcal_tb printed an unknown value: {found}") from None
    result["signs"] = [int(b) for b in reversed(found["signs"])]
    return result


def calibrate(folder, corner=None, offsets_mv=(0.0,), tx_common=TX_COMMON, wait=WAIT_CYCLES):
    """One transient of the replica and a cal_cmp at each offset stepped through the 16 codes as
    rx_termcal steps them, each decision read where rx_termcal reads it, then rx_termcal in
    Icarus on each comparator's decisions; a result for each offset, in order. offsets_mv:
    cal_cmp's input-referred offset, made on a copy of its input device; tx_common: the
    transmitter's common mode, which sets the lane's vcm."""
    folder, c, header, netlist = setup(folder, corner)
    deck, stop = calibration_deck(c, header, netlist, folder, offsets_mv, tx_common,
                                  logic.DEFAULT_TRIM, wait)
    spice.run(deck, "calibration", folder, tstop=stop, data="calibration.txt")
    data = spice.read_data(folder / "calibration.txt", columns=5 + len(offsets_mv))
    t, vtrip, vrep, cen, vcm = data[:, :5].T
    compared = compare_times(wait)
    margins = list(np.interp(compared, t, vtrip - vrep))
    follow = list(np.interp(compared, t, cen - vcm))
    results = []
    for k, offset_mv in enumerate(offsets_mv):
        decisions = read_decisions(t, data[:, 5 + k], c["vdd"], decision_times(wait))
        result = search(decisions, folder, wait)
        if result["signs"] != decisions:
            raise CalibrationError(f"rx_termcal stored signs {result['signs']}, the comparator "
                                   f"at {offset_mv:g} mV decided {decisions}")
        result.update({"decisions": decisions, "margin_v": margins, "follow_v": follow,
                       "offset_mv": offset_mv, "tx_common": tx_common, "wait": wait})
        results.append(result)
    return results
