"""Both interpolator cores over all 64 codes from rx_pi_dec, each through its clk_buf into clk_div2."""
import argparse
import concurrent.futures
import functools
import pathlib
import re
import subprocess
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from lib import clocks  # noqa: E402
from lib import measure  # noqa: E402
from lib import spice  # noqa: E402

PERIOD = clocks.PERIOD
CODES = 64
CELLS = ["rx_bias", "clk_pi", "clk_buf", "cml_latch"]
LEVELS = ["circuits/div_latch.sp", "circuits/clk_div2.sp"]
DECODER = ["rtl/rx_pi_dec.sv", "benches/pi_dec_list.sv"]

# code steps: a code dwells 2.5 periods; its phase is the last output crossing before the next
# code's edge has passed through (LAG), so at least 1.45 periods after its own edge; the duty
# cycle is read over the last 1.75 periods of the dwell. Not shortened: a dwell of 4 periods
# reads code 16 0.1 ps away and duty_error_ps 0.59 ps against 0.99 ps (tt, 2 ps step), so the
# phases are settled to about 0.1 ps and the duty window still holds edges of the code step
START = 0.5e-9
DWELL = 2.5 * PERIOD
LAG = 0.05 * PERIOD
PHASE_READ = 1.1 * PERIOD
DUTY_READ = 1.75 * PERIOD
LOGIC_OHMS = 100
LOGIC_EDGE = 20e-12
RELEASE = 0.2e-9
OUTPUT_LOAD = "1f"

# the 64 codes in 3 runs of 22, 21 and 21, all at once; each run starts from the same bench
# clocks and reset, so every phase is read against the same bench i clock. One run of 64 saves
# only the two later runs' START (5 % of the simulated time) and moved step_min_ps by -0.019 ps
# at tt: codes 43 to 63 then step half a period later against the clocks, which moves a code's
# read by up to 0.07 ps
RUNS = 3
WORKERS = 3

# time step: at 2 ps the clk_buf outputs' phases sit 0.07 to 0.11 ps later than at 1 ps (ss, tt,
# ff), alike for the two cores and within 0.05 ps of that shift from code to code; the printed
# figures move by at most 0.06 ps (step_max_ps and duty_error_ps at ff), for 37 % fewer Newton
# iterations (codes 0 to 21 at tt); the printed 20-80 % edge times rise by 0.12 to 0.23 ps, most
# of it from reading a 3 to 4 ps edge on 2 ps points. At 3 ps the codes spread by 0.27 ps, at 5 ps
# by 0.88 ps (tt); the step sets the error here, not the tolerances: reltol=3e-3 moved no phase by
# over 0.001 ps.
STEP = "2p"

# supplies measured apart
SUPPLIES = {"vddpii": "pi core i", "vddpiq": "pi core q", "vddbuf": "clk_buf, both",
            "vdddiv": "clk_div2, both", "vddbias": "rx_bias"}



_LISTING = threading.Lock()


@functools.lru_cache(maxsize=None)
def _listing(folder):
    """{code: {net: 0 or 1}} from the Icarus listing of rx_pi_dec, made afresh once a process."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pi_dec.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / p) for p in DECODER],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                         text=True).stdout
    (folder / "pi_dec.txt").write_text(out)
    levels = {}
    for match in re.finditer(r"^(\d+) ([01]{16}) ([01]{2})$", out, re.MULTILINE):
        code, units, signs = int(match.group(1)), match.group(2), match.group(3)
        row = {f"pi_t{k}": int(units[15 - k]) for k in range(16)}
        row["pi_si"], row["pi_sq"] = int(signs[1]), int(signs[0])
        levels[code] = row
    if sorted(levels) != list(range(CODES)):
        raise spice.SimulationError(f"rx_pi_dec listing holds codes {sorted(levels)}")
    return levels


def code_levels(code, folder):
    """Control levels (pi_t0..pi_t15, pi_si, pi_sq as 0 or 1) of a code, from rx_pi_dec."""
    # runs in threads share one listing: the first caller makes it while the others wait
    with _LISTING:
        return dict(_listing(str(pathlib.Path(folder).resolve()))[code])


def schedule(codes=CODES, start=START, dwell=DWELL):
    """Times at which each code starts and ends."""
    starts = start + dwell * np.arange(codes)
    return starts, starts + dwell


def code_sources(folder, vdd, codes, start=START, dwell=DWELL):
    """PWL sources behind LOGIC_OHMS stepping the control nets through codes: codes[k] from
    start + k dwell on (codes[0] from time 0), LOGIC_EDGE edges."""
    rows = [code_levels(code, folder) for code in codes]
    starts, _ = schedule(len(rows), start, dwell)
    lines = []
    for net in rows[0]:
        points = [(0.0, rows[0][net])]
        for index in range(1, len(rows)):
            before, after = rows[index - 1][net], rows[index][net]
            if before != after:
                at = starts[index]
                points += [(at, before), (at + LOGIC_EDGE, after)]
        wave = " ".join(f"{t:.6g} {vdd * level:.6g}" for t, level in points)
        lines += [f"v{net} {net}_s 0 pwl({wave})", f"r{net} {net}_s {net} {LOGIC_OHMS}"]
    return lines


def deck(folder, corner, header, netlist, codes):
    vdd = corner["vdd"]
    units = " ".join(f"pi_t{k}" for k in range(16))
    lines = [f"* pi bench, {corner['name']}", f".include {header}", f".include {netlist}"]
    lines += [f'.include "{ROOT / level}"' for level in LEVELS]
    lines += [f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES]
    lines += clocks.smooth(clocks.quadrature())
    lines += code_sources(folder, vdd, codes)
    lines += [f"ven en_s 0 {vdd}", f"ren en_s en {LOGIC_OHMS}",
              "vidle idle_s 0 0", f"ridle idle_s idle {LOGIC_OHMS}",
              f"vdivrst div_rst_s 0 pwl(0 {vdd} {RELEASE:.6g} {vdd} {RELEASE + LOGIC_EDGE:.6g} 0)",
              f"rdivrst div_rst_s div_rst {LOGIC_OHMS}"]
    lines += [
        "xbias en vbn vbl vddbias 0 rx_bias",
        # the q core's inputs are turned by 90 degrees: bench q on its i port, bench i inverted on q
        f"xpii cip cin cqp cqn {units} pi_si pi_sq vbl pip pin vddpii 0 clk_pi",
        f"xpiq cqp cqn cin cip {units} pi_si pi_sq vbl pqp pqn vddpiq 0 clk_pi",
        "xbufi pip pin idle ckip ckin vddbuf 0 clk_buf",
        "xbufq pqp pqn idle ckqp ckqn vddbuf 0 clk_buf",
        "xdivi ckip ckin div_rst rsti ci0 ci90 ci180 ci270 vdddiv 0 clk_div2",
        "xdivq ckqp ckqn rsti rstq cq0 cq90 cq180 cq270 vdddiv 0 clk_div2"]
    wired = ["cip", "cin", "cqp", "cqn", "vbn", "vbl", "pip", "pin", "pqp", "pqn", "ckip", "ckin",
             "ckqp", "ckqn", "rsti", "rstq"]
    outputs = [f"c{side}{angle}" for side in "iq" for angle in (0, 90, 180, 270)]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in wired + outputs]
    lines += [f"cl_{net} {net} 0 {OUTPUT_LOAD}" for net in outputs]
    return lines


SIGNALS = ["v(cip)", "v(cin)", "v(pip)", "v(pin)", "v(pqp)", "v(pqn)", "v(ckip)", "v(ckin)",
           "v(ckqp)", "v(ckqn)"] + [f"i(v{name})" for name in SUPPLIES]


def simulate(folder, corner, header, netlist, codes):
    codes = list(codes)
    name = f"pi_{codes[0]}"
    tstop = schedule(len(codes))[1][-1]
    text = "\n".join(deck(folder, corner, header, netlist, codes) + [
        f".tran {STEP} {tstop:.9g}",
        ".control", "run", f"wrdata {name}.txt {' '.join(SIGNALS)}", ".endc", ".end"]) + "\n"
    spice.run(text, name, folder, tstop=tstop, data=f"{name}.txt")
    data = spice.read_data(folder / f"{name}.txt", columns=2 * len(SIGNALS))
    t, *values = measure.traces(data, len(SIGNALS))
    return t, dict(zip(SIGNALS, values))


def windows(length, codes, lag=0.0):
    """Start and stop of each code's read window, the last length of its dwell, moved by lag."""
    stops = schedule(len(codes))[1] + lag
    return stops - length, stops


def phases(t, v, reference, codes):
    """Each code's phase, its last rising crossing of v in the window, against the reference."""
    rising = measure.crossings(t, v, 0.0, "rise")
    result = []
    for code, a, b in zip(codes, *windows(PHASE_READ, codes, LAG)):
        inside = rising[(rising >= a) & (rising < b)]
        if len(inside) == 0:
            raise spice.SimulationError(f"code {code}: no output crossing")
        before = reference[reference <= inside[-1]]
        if len(before) == 0:
            raise spice.SimulationError(f"code {code}: no reference crossing before the output")
        result.append((inside[-1] - before[-1]) % PERIOD)
    return np.array(result)


def duty_errors(t, p, n, level, codes):
    """Worst |high time - PERIOD/2| of p and of n, and of the gaps between their rises, per code."""
    rise_p = measure.crossings(t, p, level, "rise")
    fall_p = measure.crossings(t, p, level, "fall")
    rise_n = measure.crossings(t, n, level, "rise")
    fall_n = measure.crossings(t, n, level, "fall")
    worst = []
    for code, a, b in zip(codes, *windows(DUTY_READ, codes)):
        errors = []
        for rises, later in ((rise_p, fall_p), (rise_n, fall_n), (rise_p, rise_n),
                             (rise_n, rise_p)):
            for x in rises[(rises >= a) & (rises < b)]:
                following = later[later > x]
                if len(following) and following[0] < b:
                    errors.append(abs(following[0] - x - PERIOD / 2))
        if len(errors) < 3:
            raise spice.SimulationError(f"code {code}: clock edges missing for the duty cycle")
        worst.append(max(errors))
    return np.array(worst)


def edge_times(t, v, vdd):
    """Median 20-80 % rise and fall times of a rail-to-rail clock."""
    lows = (measure.crossings(t, v, 0.2 * vdd, "rise"), measure.crossings(t, v, 0.8 * vdd, "fall"))
    highs = (measure.crossings(t, v, 0.8 * vdd, "rise"), measure.crossings(t, v, 0.2 * vdd, "fall"))
    result = []
    for first, second in zip(lows, highs):
        spans = [second[second > x][0] - x for x in first if np.any(second > x)]
        result.append(float(np.median(spans)))
    return result


def measure_run(folder, corner, header, netlist, codes):
    """One run over codes: phases at both clk_buf outputs and at the i core's output, duty error,
    edge times and power of each supply."""
    vdd = corner["vdd"]
    t, v = simulate(folder, corner, header, netlist, codes)
    reference = measure.crossings(t, v["v(cip)"] - v["v(cin)"], 0.0, "rise")
    phase_i = phases(t, v["v(ckip)"] - v["v(ckin)"], reference, codes)
    phase_q = phases(t, v["v(ckqp)"] - v["v(ckqn)"], reference, codes)
    phase_pi = phases(t, v["v(pip)"] - v["v(pin)"], reference, codes)
    duty = np.maximum(duty_errors(t, v["v(ckip)"], v["v(ckin)"], vdd / 2, codes),
                      duty_errors(t, v["v(ckqp)"], v["v(ckqn)"], vdd / 2, codes))
    start = schedule(len(codes))[0][1]
    power = {label: -vdd * float(np.mean(v[f"i(v{name})"][t >= start])) * 1e3
             for name, label in SUPPLIES.items()}
    return phase_i, phase_q, phase_pi, duty, edge_times(t, v["v(ckip)"], vdd), power


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    args = parser.parse_args()
    name = None if spice.under_signoff() and args.corner is None else (args.corner or "tt")
    corner = spice.corner(name)
    folder = spice.workdir("pi", None if spice.under_signoff() else corner["name"])
    header = spice.header(folder, name=name)
    netlist = spice.netlist(folder, cells=None if spice.under_signoff() else CELLS)

    groups = [list(g) for g in np.array_split(np.arange(CODES), RUNS)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda g: measure_run(folder, corner, header, netlist, g), groups))
    phase_i, phase_q, phase_pi, duty = (np.concatenate([r[k] for r in runs]) for k in range(4))
    rise, fall = runs[0][4]
    # each run's mean from its second code on, weighted by the codes it spans there
    weights = [len(g) - 1 for g in groups]
    power = {label: float(np.average([r[5][label] for r in runs], weights=weights))
             for label in SUPPLIES.values()}
    steps = measure.pi_steps(phase_i * 1e12, PERIOD * 1e12, CODES)
    steps_q = measure.pi_steps(phase_q * 1e12, PERIOD * 1e12, CODES)
    gap = measure.iq_gap(phase_i * 1e12, phase_q * 1e12, PERIOD * 1e12)
    delay = (phase_i - phase_pi) % PERIOD

    with open(folder / "pi_phases.csv", "w") as f:
        f.write(f"# {corner['name']}, schematic: phase of each code at the clk_buf outputs and at "
                f"the i core's pi output, against the bench i clock's rising crossing\n")
        f.write("code,phase_i_ps,phase_q_ps,pi_output_i_ps\n")
        for code in range(CODES):
            f.write(f"{code},{phase_i[code] * 1e12:.3f},{phase_q[code] * 1e12:.3f},"
                    f"{phase_pi[code] * 1e12:.3f}\n")

    print(f"corner {corner['name']}, schematic; steps of the q core: max {steps_q['step_max']:.3f}"
          f" ps, min {steps_q['step_min']:.3f} ps")
    print(f"clk_buf delay {np.mean(delay) * 1e12:.2f} ps (range {np.ptp(delay) * 1e12:.2f} ps), "
          f"ckp 20-80 % rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps")
    for label, milliwatts in power.items():
        print(f"power {label}: {milliwatts:.3f} mW")
    print(f"step_max_ps = {max(steps['step_max'], steps_q['step_max']):.3f}")
    print(f"step_min_ps = {min(steps['step_min'], steps_q['step_min']):.3f}")
    print(f"iq_gap_error_ps = {np.max(np.abs(gap - PERIOD / 4 * 1e12)):.3f}")
    print(f"duty_error_ps = {np.max(duty) * 1e12:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")

    # the rows above are printed first, so a failed turn still shows its steps
    try:
        measure.require_one_turn({"i": steps, "q": steps_q})
    except ValueError as error:
        sys.exit(f"pi: {error}")


if __name__ == "__main__":
    main()
