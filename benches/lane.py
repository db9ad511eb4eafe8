"""The receiver lane on transistors: block runs, the codes they give, and the whole PRBS deck."""
import argparse
import concurrent.futures
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import clocks  # noqa: E402
import frontend  # noqa: E402
import measure  # noqa: E402
import pi  # noqa: E402
import prbs  # noqa: E402
import spice  # noqa: E402

UI = prbs.UI
PERIOD = clocks.PERIOD
CODES = pi.CODES
LEVELS = ["circuits/clk_div2.sp", "circuits/demux4.sp", "circuits/rx_slice.sp", "channel/board.sp"]
SEED = frontend.SEED

# logic inputs: a flop's output, 100 ohm and 20 ps edges; each output drives a flop input
LOGIC_OHMS = 100
LOGIC_EDGE = 20e-12
OUTPUT_LOAD = "1f"
RELEASE = 0.3e-9

# whole lane: bits before SETTLE_BITS are not compared
SETTLE_BITS = 64
COMPARE_WORDS = 20
FLIGHT_BITS = 48
TAIL_BITS = 40

# clock chain: codes step after both dividers have left reset
CODE_START = 1.5e-9
CODE_DWELL = 3 * UI * 2

# switching point: the transmitter's UI is longer by VERNIER
VERNIER = 0.5e-12
VERNIER_BITS = 200
VERNIER_START = 2.0e-9


def wrap(values, period=UI):
    """Into (-period/2, period/2]."""
    values = np.asarray(values, dtype=float)
    return values - period * np.ceil(values / period - 0.5)


def circular_mean(values, period=UI):
    angle = 2 * np.pi * np.asarray(values) / period
    return float(np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi))


class Bench:
    def __init__(self, corner_name, folder):
        self.folder = pathlib.Path(folder)
        self.name = None if spice.under_signoff() else corner_name
        self.corner = spice.corner(self.name)
        self.vdd = self.corner["vdd"]
        self.header = spice.header(self.folder, name=self.name)
        self.netlist = spice.netlist(self.folder)
        self.pattern = prbs.prbs7(prbs.PERIOD, seed=SEED)

    def head(self, title):
        lines = [f"* {title}, {self.corner['name']}", f".include {self.header}",
                 f".include {self.netlist}"]
        return lines + [f'.include "{ROOT / level}"' for level in LEVELS]

    def logic(self, node, value):
        return [f"v{node} {node}_s 0 {self.vdd if value else 0.0}",
                f"r{node} {node}_s {node} {LOGIC_OHMS}"]

    def slice(self, code, trim, release=RELEASE, code_lines=None):
        """The slice on its own supply vslice, with its logic inputs and output loads."""
        lines = ["vslice vdd 0 {vdd}"]
        for bit in range(4):
            lines += self.logic(f"t{bit}", (trim >> bit) & 1)
        if code_lines is None:
            for node, value in pi.code_levels(code, self.folder).items():
                lines += self.logic(node, value)
        else:
            lines += code_lines
        lines += self.logic("en", 1) + self.logic("idle", 0)
        if release is None:
            lines += self.logic("div_rst", 1)
        else:
            lines += [f"vdiv_rst div_rst_s 0 pwl(0 {self.vdd} {release:.6g} {self.vdd} "
                      f"{release + LOGIC_EDGE:.6g} 0)", f"rdiv_rst div_rst_s div_rst {LOGIC_OHMS}"]
        outputs = [f"d{k}" for k in range(8)] + [f"e{k}" for k in range(8)] + ["ck2", "clk_ref"]
        pins = ["rxp rxn cip cin cqp cqn t0 t1 t2 t3", " ".join(f"pi_t{k}" for k in range(16)),
                "pi_si pi_sq en idle div_rst", " ".join(outputs), "vdd 0 rx_slice"]
        lines.append("xslice " + " ".join(pins))
        lines += [f"cl_{node} {node} 0 {OUTPUT_LOAD}" for node in outputs]
        lines += [f"cw_{node} {node} 0 {{cwire}}"
                  for node in ["rxp", "rxn", "cip", "cin", "cqp", "cqn"] + outputs]
        return lines

    def run(self, lines, name, tstop, signals):
        deck = "\n".join(lines + [
            f".tran 0.5p {tstop:.6g}",
            ".control", "run", f"wrdata {name}.txt {' '.join(signals)}", ".endc", ".end"]) + "\n"
        spice.run(deck, name, self.folder, tstop=tstop, data=f"{name}.txt")
        data = spice.read_data(self.folder / f"{name}.txt", columns=2 * len(signals))
        return measure.traces(data, len(signals))

    # block runs

    def frontend(self):
        """Termination codes, CTLE peaking and the front end's eye, with its centre's phase."""
        ohms = frontend.term_ohms(self.folder, self.name)
        trim = frontend.nearest_50(ohms)
        peaking = frontend.ctle_peaking(self.folder, self.name, trim)
        run = frontend.prbs_run(self.folder, self.name, trim)
        eye = run["eye"]
        # the eye's UI k starts a half UI before launch + latency
        centre = frontend.TX_DELAY + run["latency"] + UI * (0.5 * (eye["left_ui"] + eye["right_ui"])
                                                            - 0.5)
        return {"ohms": ohms, "trim": trim, "peaking": peaking, "eye": eye,
                "latency": run["latency"], "centre": float(wrap(centre))}

    def clock_sweep(self):
        """Phase, modulo a UI, of the latch clocks' crossings at every code, both DEMUXes."""
        code_lines = pi.code_sources(self.folder, self.vdd, range(CODES), CODE_START, CODE_DWELL)
        lines = self.head("clock chain, every code") + frontend.transmitter([0, 0], channel=False)
        lines += clocks.quadrature() + self.slice(0, 8, code_lines=code_lines)
        tstop = CODE_START + CODES * CODE_DWELL
        signals = [f"v(xslice.k{side}{a},xslice.k{side}{b})"
                   for side in "iq" for a, b in ((0, 180), (90, 270))]
        t, *waves = self.run(lines, "clocks", tstop, signals)
        stops = CODE_START + (np.arange(CODES) + 1) * CODE_DWELL
        phases = np.zeros((2, CODES))
        for side in range(2):
            crossings = [measure.crossings(t, w) for w in waves[2 * side:2 * side + 2]]
            for code, stop in enumerate(stops):
                edges = np.concatenate([c[(c >= stop - 2 * PERIOD) & (c < stop)]
                                        for c in crossings])
                if len(edges) != 8:
                    raise spice.SimulationError(f"code {code}: {len(edges)} latch clock "
                                                f"crossings in two periods, not 8")
                phases[side, code] = circular_mean(edges)
        return phases

    def switching(self, code):
        """Decision instant of the samplers less their clocks' crossings (R6), from a data-step
        sweep: the transmitter sends PRBS7 with a UI longer by VERNIER, so each sampler's instant
        slides through the bits by 4 VERNIER a sample. Each DEMUX output is matched against the
        post-amp's own waveform read at a latch clock crossing plus an offset; the offset that
        matches best, the median over the 8 outputs, is the switching point.
        """
        ui = UI + VERNIER
        bits = prbs.prbs7(VERNIER_BITS, seed=SEED)
        lines = self.head("sampler switching point")
        lines += frontend.transmitter(bits, ui=ui, channel=False)
        lines += clocks.quadrature() + self.slice(code, 8)
        tstop = frontend.TX_DELAY + VERNIER_BITS * ui
        signals = ["v(xslice.dp,xslice.dn)"]
        signals += [f"v(xslice.k{side}{a},xslice.k{side}{b})"
                    for side in "iq" for a, b in ((0, 180), (90, 270))]
        signals += [f"v(xslice.q{side}{k})" for side in "de" for k in range(4)]
        t, vdiff, *rest = self.run(lines, "switching", tstop, signals)
        waves, outputs = rest[:4], rest[4:]
        offsets = np.arange(-UI / 2, UI / 2, 0.25e-12)
        found = []
        for side in range(2):
            edges = np.sort(np.concatenate([measure.crossings(t, w)
                                            for w in waves[2 * side:2 * side + 2]]))
            edges = edges[edges > VERNIER_START - 4 * UI]
            for output in outputs[4 * side:4 * side + 4]:
                found.append(self.fit_switching(t, vdiff, edges, output, offsets))
        return float(np.median([f[0] for f in found])), found

    def fit_switching(self, t, vdiff, edges, output, offsets):
        """(offset, share of bits matched) of one DEMUX output."""
        half = self.vdd / 2
        cycle = 4 * UI
        cross = measure.crossings(t, output, half)
        cross = cross[cross > VERNIER_START]
        if len(cross) < 8:
            raise spice.SimulationError("a DEMUX output hardly switches in the sweep")
        phase = np.sort(np.mod(cross, cycle))
        gaps = np.diff(np.concatenate([phase, [phase[0] + cycle]]))
        middle = phase[np.argmax(gaps)] + gaps.max() / 2
        times = np.arange(VERNIER_START + cycle, t[-1] - cycle, cycle)
        times = times - np.mod(times, cycle) + middle
        values = measure.sample_bits(t, output, times, half)
        best = (0.0, -1.0)
        for back in range(1, 24):
            index = np.searchsorted(edges, times) - back
            if index.min() < 0:
                break
            for offset in offsets:
                predicted = (np.interp(edges[index] + offset, t, vdiff) > 0).astype(int)
                score = float(np.mean(predicted == values))
                if score > best[1] + 1e-9 or (abs(score - best[1]) < 1e-9 and
                                               abs(offset) < abs(best[0])):
                    best = (float(offset), score)
        return best

    # whole lane

    def lane(self, code, trim):
        count = FLIGHT_BITS + SETTLE_BITS + 8 * COMPARE_WORDS + TAIL_BITS
        bits = prbs.prbs7(count, seed=SEED)
        lines = self.head("whole lane") + frontend.transmitter(bits)
        lines += clocks.quadrature() + self.slice(code, trim)
        tstop = frontend.TX_DELAY + count * UI
        signals = ["v(xslice.dp,xslice.dn)", "v(ck2)"]
        signals += [f"v(d{k})" for k in range(8)] + [f"v(e{k})" for k in range(8)]
        signals += ["v(xslice.ci0,xslice.ci180)", "v(xslice.cq0,xslice.cq180)", "i(vslice)"]
        return bits, self.run(lines, "lane", tstop, signals)


def choose_code(sample_phases, centre):
    """Code whose sampling instant, modulo a UI, is nearest the eye centre.

    sample_phases: each code's mean latch-clock crossing plus the switching point. Codes 32
    apart land 2 UI apart and read the same; the lower code wins a tie.
    """
    error = np.abs(wrap(np.asarray(sample_phases) - centre))
    return int(np.argmin(error)), float(error.min())


def words(t, ck2, outputs, half):
    """Rank outputs read once a ck2 cycle, at the phase farthest from their transitions."""
    rises = measure.crossings(t, ck2, half, "rise")
    if len(rises) < 4:
        raise spice.SimulationError("ck2 does not run")
    cycle = float(np.median(np.diff(rises)))
    phase = np.concatenate([np.mod(measure.crossings(t, v, half) - rises[-1], cycle)
                            for v in outputs])
    if len(phase) == 0:
        raise spice.SimulationError("the rank outputs never switch")
    phase = np.sort(phase)
    gaps = np.diff(np.concatenate([phase, [phase[0] + cycle]]))
    middle = np.mod(phase[np.argmax(gaps)] + gaps.max() / 2, cycle)
    times = rises + middle
    times = times[times < t[-1]]
    return times, np.array([measure.sample_bits(t, v, times, half) for v in outputs]).T


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    name = args.corner or "tt"
    folder = spice.workdir("lane", None if spice.under_signoff() else name)
    bench = Bench(name, folder)
    clock = time.time()

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(bench.clock_sweep)
        front = pool.submit(bench.frontend)
        switch = pool.submit(bench.switching, 0)
        phases = sweep.result()
        front = front.result()
        offset, found = switch.result()
    print(f"# block runs {time.time() - clock:.0f} s")

    trim = front["trim"]
    code, miss = choose_code(phases[0] + offset, front["centre"])
    print(f"# eye centre {front['centre'] * 1e12:.2f} ps, switching {offset * 1e12:.2f} ps, "
          f"code {code} off by {miss * 1e12:.2f} ps")
    print("# switching " + " ".join(f"{o * 1e12:.1f}/{s:.2f}" for o, s in found))

    bits, waves = bench.lane(code, trim)
    t, vdiff, ck2, *rest = waves
    data, edge, clock_i, clock_q, supply = rest[:8], rest[8:16], rest[16], rest[17], rest[18]
    half = bench.vdd / 2
    times, received = words(t, ck2, data, half)
    _, edges = words(t, ck2, edge, half)
    stream = received[-COMPARE_WORDS:].reshape(-1)
    result = measure.compare_bits(stream, bench.pattern)
    print(f"prbs_errors = {result['errors']}")
    print(f"prbs_bits = {result['bits']}")
    print(f"trim_code = {trim}")
    print(f"pi_code = {code}")
    print(f"ctle_peaking_8g_db = {front['peaking']['pair_peaking_db']:.2f}")


if __name__ == "__main__":
    main()
