"""The receiver slice as the benches build it: the deck's head at a corner, the logic inputs from
flops, the whole slice with its loads, its data and edge sides for the block runs, one transient
run, and the helpers that run several of them in processes of their own."""
import concurrent.futures
import multiprocessing
import pathlib
import resource
import time

import demux
import frontend
import pi
import termcal
from lib import measure, prbs, spice

ROOT = pathlib.Path(__file__).resolve().parents[2]
UI = prbs.UI
SEED = frontend.SEED
LEVELS = ["circuits/div_latch.sp", "circuits/clk_div2.sp", "circuits/demux4.sp", "circuits/rx_slice.sp"]
STEP = "1p"
# the whole lane's step control (benches/lane.py), which the switching-point run through the
# channel shares: output step, largest internal step, relative tolerance. Against
# `.tran 1p` at ff, 5 ps and 2e-3 took 2.4 times fewer time points (7964 against 18839) and 2.0
# times fewer Newton iterations, and moved the eye by -0.5 % and -0.002 UI, the rank's setup by
# -1.4 ps and the I-to-Q divider gap by -0.003 UI; 3e-3 moved that gap by -0.005 UI (its crossings
# jitter by up to 0.5 ps a cycle), and behavioural clock sources without breakpoints cut the
# iterations by a further fifth but moved the clocks' crossings by 2 ps
TMAX = 5e-12
RELTOL = 2e-3
# and a 1e12 ohm shunt from every node to ground (1 pA at a volt, far under the devices'
# leakage): at tt, code 12, KLU's operating point at that reltol found a singular matrix at
# xslice.kq180 and failed through gmin and source stepping, where the shunt, SPARSE 1.3 or the
# default reltol each converged to the same point (kq180 at 0.69999 V). With the idle gating of
# clk_buf4 (a header under each output pmos) the ff whole-lane deck's operating point failed the
# same way at 1e12 (singular at xb4q's noup270 and xdivi's core); 1e11 (7 pA at 0.7 V), 1e10,
# gmin 1e-11 and SPARSE 1.3 each converged
RSHUNT = 1e11

# logic inputs come from flops: 100 ohm, 20 ps edges; every output drives a flop input
LOGIC_OHMS = 100
LOGIC_EDGE = 20e-12
OUTPUT_LOAD = "1f"
RELEASE = 0.3e-9


class Bench:
    def __init__(self, corner_name, folder, board=None, transmitter=None):
        """board: the channel's netlist (default frontend.BOARD, channel/board.sp).

        transmitter: what drives rxp and rxn in the runs through the channel (the front end's
        fit run, the switching-point run, the whole lane); default None, the bench transmitter
        and the board (frontend.transmitter). Otherwise a picklable callable that, given the
        bits and their launch timing (bits, ui, delay; bit n launched at delay + n ui), returns
        the deck lines from the transmitter through the channel to rxp and rxn. Its attributes,
        where it has them: `lead`, the time its bits take from launch to its pads beyond the
        bench transmitter's (s, added to the fit run's stop time), and `probes`, the signals
        that the whole lane's run writes after its own."""
        self.folder = pathlib.Path(folder)
        self.board = frontend.BOARD if board is None else pathlib.Path(board).resolve()
        self.transmitter = transmitter
        self.lead = getattr(transmitter, "lead", 0.0)
        self.probes = list(getattr(transmitter, "probes", []))
        self.name = None if spice.under_signoff() else corner_name
        self.corner = spice.corner(self.name)
        self.vdd = self.corner["vdd"]
        self.header = spice.header(self.folder, name=self.name)
        self.netlist = spice.netlist(self.folder)
        self.pattern = prbs.prbs7(prbs.PERIOD, seed=SEED)

    def head(self, title, channel=True):
        lines = [f"* {title}, {self.corner['name']}", f".include {self.header}",
                 f".include {self.netlist}"]
        lines += [f'.include "{ROOT / level}"' for level in LEVELS]
        return lines + ([f'.include "{self.board}"'] if channel else [])

    def drive(self, bits, ui=UI, delay=frontend.TX_DELAY):
        """The transmitter's lines to rxp and rxn, bit n launched at delay + n ui."""
        if self.transmitter is None:
            return frontend.transmitter(bits, ui=ui, delay=delay)
        return self.transmitter(bits, ui=ui, delay=delay)

    def logic(self, node, value):
        return [f"v{node} {node}_s 0 {self.vdd if value else 0.0}",
                f"r{node} {node}_s {node} {LOGIC_OHMS}"]

    def reset(self, release):
        return [f"vdiv_rst div_rst_s 0 pwl(0 {self.vdd} {release:.6g} {self.vdd} "
                f"{release + LOGIC_EDGE:.6g} 0)", f"rdiv_rst div_rst_s div_rst {LOGIC_OHMS}"]

    def codes(self, code, prefix="pi"):
        """The interpolator's code from flops, on nets prefix_t0.., prefix_si, prefix_sq."""
        lines = []
        for node, value in pi.code_levels(code, self.folder).items():
            lines += self.logic(prefix + node[len("pi"):], value)
        return lines

    def slice(self, code, trim, ctle, controls=None):
        """The whole slice on its own supply vslice, its logic inputs and its output loads;
        controls: the sources of en, idle and div_rst (default on, div_rst let go at RELEASE)."""
        if controls is None:
            controls = self.reset(RELEASE) + self.logic("en", 1) + self.logic("idle", 0)
        lines = ["vslice vdd 0 {vdd}"] + self.codes(code) + controls
        for bit in range(4):
            lines += self.logic(f"t{bit}", (trim >> bit) & 1)
        for bit in range(2):
            lines += self.logic(f"g{bit}", (ctle >> bit) & 1)
        lines += self.logic("cal_en", 0)
        lines.append(f"rrext rext 0 {termcal.REXT_OHMS}")
        outputs = [f"d{k}" for k in range(8)] + [f"e{k}" for k in range(8)] + ["ck2", "clk_ref"]
        pins = ["rxp rxn cip cin cqp cqn t0 t1 t2 t3 g0 g1",
                " ".join(f"pi_t{k}" for k in range(16)), "pi_si pi_sq en idle div_rst",
                " ".join(outputs), "rext cal_en cmp vdd 0 rx_slice"]
        lines.append("xslice " + " ".join(pins))
        lines += [f"cl_{node} {node} 0 {OUTPUT_LOAD}" for node in outputs + ["cmp"]]
        lines += [f"cw_{node} {node} 0 {{cwire}}"
                  for node in ["rxp", "rxn", "cip", "cin", "cqp", "cqn"] + outputs]
        return lines

    def data_side(self, idle_source=None):
        """The data side of rx_slice for the block runs: the i interpolator and clk_buf, then
        the DEMUX lane (divider, clk_buf4, demux4, rank2) as benches/demux.py wires it.

        The edge side and the q interpolator are left out; vbn, dp and dn come from the deck,
        and idle from idle_source (default low).
        """
        units = " ".join(f"pi_t{k}" for k in range(16))
        outputs = [f"d{k}" for k in range(8)]
        lines = [f"xpii cip cin cqp cqn {units} pi_si pi_sq vbl pip pin vdd 0 clk_pi",
                 "xbufi pip pin idle bip bin vdd 0 clk_buf"]
        lines += demux.lane_lines("d", "dp", "dn", "bip", "bin", "div_rst", "rsti", "ck2", "ck2",
                                  outputs, rank_rst="rsti", idle="idle")
        nets = ["cip", "cin", "cqp", "cqn", "pip", "pin", "bip", "bin", "rsti", "ck2"] + outputs
        lines += [f"cw_{net} {net} 0 {{cwire}}" for net in nets]
        lines += [f"cl_{net} {net} 0 {OUTPUT_LOAD}" for net in outputs]
        return lines + (self.logic("idle", 0) if idle_source is None else idle_source)

    def run(self, lines, name, tstop, signals, step=STEP, tmax=0, reltol=0, rshunt=0):
        """One transient run: `.tran step tstop` (each step at most `step`), or with tmax,
        reltol and rshunt those given (tran_lines)."""
        deck = "\n".join(lines + tran_lines(tstop, step, tmax, reltol, rshunt) + [
            ".control", "run", f"wrdata {name}.txt {' '.join(signals)}", ".endc", ".end"]) + "\n"
        spice.run(deck, name, self.folder, tstop=tstop, data=f"{name}.txt")
        data = spice.read_data(self.folder / f"{name}.txt", columns=2 * len(signals))
        return measure.traces(data, len(signals))

    def edge_side(self):
        """The edge side of rx_slice for the block runs: the q interpolator, its clk_buf, the
        divider released by the data divider's rsto, clk_buf4, the edge demux4 and its rank on
        the data rank's ck2; vbn, dp, dn, rsti and ck2 come from the data side.

        The q core's line is the data side's i core with the inputs turned by 90 degrees.
        """
        core = [line for line in self.data_side() if line.startswith("xpii cip cin cqp cqn ")]
        if len(core) != 1 or core[0].count(" pip pin ") != 1:
            raise ValueError("the data side's interpolator line is not as edge_side reads it")
        turned = core[0].replace("xpii cip cin cqp cqn ", "xpiq cqp cqn cin cip ")
        outputs = [f"e{k}" for k in range(8)]
        lines = [turned.replace(" pip pin ", " pqp pqn "),
                 "xbufq pqp pqn idle bqp bqn vdd 0 clk_buf"]
        lines += demux.lane_lines("e", "dp", "dn", "bqp", "bqn", "rsti", "rstq", "ck2", "ck2e",
                                  outputs, idle="idle")
        nets = ["pqp", "pqn", "bqp", "bqn", "rstq", "ck2e"] + outputs
        lines += [f"cw_{net} {net} 0 {{cwire}}" for net in nets]
        return lines + [f"cl_{net} {net} 0 {OUTPUT_LOAD}" for net in outputs]


def tran_lines(tstop, step=None, tmax=None, reltol=None, rshunt=None):
    """The deck's options and .tran line at its step control (default STEP, TMAX, RELTOL,
    RSHUNT; 0 leaves one out)."""
    step = STEP if step is None else step
    tmax = TMAX if tmax is None else tmax
    reltol = RELTOL if reltol is None else reltol
    rshunt = RSHUNT if rshunt is None else rshunt
    lines = [".options klu"]
    if reltol:
        lines.append(f".options reltol={reltol:g}")
    if rshunt:
        lines.append(f".options rshunt={rshunt:g}")
    tran = f".tran {step} {tstop:.9g}"
    if tmax:
        tran += f" 0 {tmax:g}"
    return lines + [tran]


def timed(function, *args):
    """function(*args), its wall time and its ngspice runs' CPU time (this process's children)."""
    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = function(*args)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return result, time.time() - start, cpu


def in_processes(calls):
    """Each (function, args) in a process of its own, all at once; their results in order."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(calls), mp_context=context) as pool:
        jobs = [pool.submit(function, *args) for function, args in calls]
        return [job.result() for job in jobs]
