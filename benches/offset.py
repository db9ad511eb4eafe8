"""Input-referred offset of the data sampler and of cal_cmp over fixed mismatch seeds, schematic.

    python3 benches/offset.py [--corner tt|ss|ff|a|b|c|d|e]

Every device of the block gets a delvtrand drawn with sigma 10 mV x sqrt(2/nfin), one
numpy default_rng seed a sample. Each seed's offset is the differential input where its decision
flips, found by bisection: every run starts from the DC operating point at each copy's level
and reads one decision.
"""
import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import demux  # noqa: E402
import frontend  # noqa: E402
from lib import spice  # noqa: E402

SEEDS = 40
SAMPLER_SEED = 1  # seeds 1 to 40
COMPARATOR_SEED = 1001  # seeds 1001 to 1040
SIGMA_2FIN = 10e-3
CELLS = [*frontend.CELLS, "cml_latch", "cal_cmp"]

# sampler: demux4's xm0 on k270/k90 behind clk_buf4's output impedance, loaded by its slave xs0;
# the data behind the post-amp's output impedance at its output common mode
SAMPLER_RANGE = 40e-3  # the row's limit: a flip outside is a failure
SAMPLER_BISECTIONS = 8  # 80 mV / 2^8: brackets of 0.31 mV
SAMPLER_CLOCK_DELAY = 30e-12
SAMPLER_READ = 110e-12  # after the clock's fall, inside the 125 ps hold
# largest step: 1 ps gave every seed's decisions of 0.5 ps at tt (the same offsets to 1 uV) for
# 298 against 327 CPU-s of the whole bench; 2 ps moved some seeds' flips by a bracket (mean
# + 3 sigma 9.194 against 9.182 mV)
SAMPLER_STEP = 1e-12

# cal_cmp: both inputs behind the replica's highest source impedance, at the middle of its range
COMPARATOR_RANGE = 10e-3  # twice the row's limit
COMPARATOR_BISECTIONS = 7  # 20 mV / 2^7: brackets of 0.16 mV
COMPARATOR_OHMS = 10e3
COMPARATOR_COMMON = 0.275
CLOCK_OHMS = 100
CLOCK_EDGE = 50e-12
CLOCK_DELAY = 20e-12
COMPARATOR_READ = 200e-12  # after clk rises; cmp moves within 100 ps at tt, ss and ff
# a largest step of 5 ps stopped a run on a time step too small at the nor latch
COMPARATOR_STEP = 1e-12
LOGIC_LOW, LOGIC_HIGH = 0.2, 0.8  # of vdd: cmp between them is no decision
FLOP_INPUT = "{0.6f*cscale}"


def sigma(fins):
    return SIGMA_2FIN * np.sqrt(2 / fins)


def subckt_text(netlist_text, cell):
    """The .subckt ... .ends block of cell in a netlist; fails when it is missing or doubled."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(netlist_text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of subckt {cell} in the netlist")
    return found[0]


def with_mismatch(text, cell, name):
    """A copy of subckt cell renamed to name, with delvtrand={dvt_DEVICE} on every transistor.

    Returns the copy's text and its devices as (device, fins), in netlist order; the copy's
    parameters dvt_DEVICE default to 0. Fails on a transistor whose fin count can't be read.
    """
    lines = subckt_text(text, cell).splitlines()
    head = lines[0].split()
    defaults = dict(token.split("=", 1) for token in head if "=" in token)
    devices, body = [], []
    for line in lines[1:]:
        tokens = line.split()
        if len(tokens) > 5 and tokens[0][0] in "nN" and re.fullmatch(r"[np]mos_\w+", tokens[5]):
            if "delvtrand" in line:
                raise ValueError(f"{cell}: {tokens[0]} already carries a delvtrand")
            fins = re.search(r"\bnfin=(\S+)", line)
            if fins is None:
                raise ValueError(f"{cell}: {tokens[0]} has no nfin")
            devices.append((tokens[0], _fins(fins.group(1), defaults, f"{cell} {tokens[0]}")))
            line = re.split(r"\s[;$]", line, maxsplit=1)[0] + f" delvtrand={{dvt_{tokens[0]}}}"
        body.append(line)
    if not devices:
        raise ValueError(f"{cell}: no transistors")
    head[1] = name
    head += [f"dvt_{device}=0" for device, _ in devices]
    return "\n".join([" ".join(head)] + body) + "\n", devices


def _fins(value, defaults, where):
    value = value.strip("{}")
    value = defaults.get(value, value)
    try:
        fins = int(value)
    except ValueError:
        raise ValueError(f"{where}: fin count {value!r} is not a number or a parameter") from None
    if fins < 1:
        raise ValueError(f"{where}: fin count {fins}")
    return fins


def draws(devices, seed):
    """delvtrand of each device, in volts, for one seed."""
    rng = np.random.default_rng(seed)
    return {device: sigma(fins) * rng.standard_normal() for device, fins in devices}


def parameters(values):
    return " ".join(f"dvt_{device}={value:.6e}" for device, value in values.items())


def bisect(decide, count, low, high, steps):
    """Flip point of each of count copies inside [low, high], by bisection.

    decide(levels) takes one input level a copy and returns one decision a copy, 1 above the
    flip. Returns the middle of each copy's last bracket. A copy whose bracket ends on low or
    high decided the same way at every level, so its flip is not inside the range: that fails.
    """
    if not high > low or steps < 1:
        raise ValueError("the range must be increasing and steps at least 1")
    lows, highs = np.full(count, float(low)), np.full(count, float(high))
    for _ in range(steps):
        middle = (lows + highs) / 2
        above = _decisions(decide(middle), count) == 1
        highs = np.where(above, middle, highs)
        lows = np.where(above, lows, middle)
    outside = np.flatnonzero((lows == low) | (highs == high))
    if outside.size:
        raise ValueError(f"{outside.size} of {count} flips not inside {low * 1e3:+.2f} to "
                         f"{high * 1e3:+.2f} mV (copy {outside[0]})")
    return (lows + highs) / 2


def _decisions(values, count):
    values = np.asarray(values)
    if values.shape != (count,):
        raise ValueError(f"{values.size} decisions for {count} levels")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError("decisions must be 0 or 1")
    return values.astype(int)


def statistics(offsets):
    """|mean| + 3 sigma, mean and sigma (sample, n - 1) of the offsets; two or more, finite."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets must be two or more finite values")
    mean, spread = float(offsets.mean()), float(offsets.std(ddof=1))
    return {"three_sigma": abs(mean) + 3 * spread, "mean": mean, "sigma": spread}


def read_decisions(measures, count, threshold=0.0, band=None):
    """Decision of each copy from the run's measures out0 .. out{count-1}: 1 above threshold.

    band (low, high): a value between them is no decision. A missing value fails.
    """
    values = []
    for i in range(count):
        if f"out{i}" not in measures:
            raise spice.SimulationError(f"no decision out{i} in the log")
        value = measures[f"out{i}"]
        if not np.isfinite(value) or (band and band[0] < value < band[1]):
            raise spice.SimulationError(f"copy {i}: no decision ({value:.4g})")
        values.append(int(value > threshold))
    return np.array(values)


def _deck(include, copy_text, lines, read, count, largest):
    """Deck to the control block's run, and the measures out{i} of vectors value{i} at read."""
    deck = ["* offset: one decision a copy"] + include + [copy_text, "vdd vdd 0 {vdd}"] + lines
    deck += [f".tran 0.5p {read + 2e-12:.6g} 0 {largest:.3g}", ".control", "run"]
    return deck, [f"meas tran out{i} find value{i} at={read:.6g}" for i in range(count)]


class Sampler:
    def __init__(self, folder, include, text, common):
        self.folder, self.include, self.common = folder, include, common
        self.copy, self.devices = with_mismatch(text, "cml_latch", "cml_latch_mismatch")
        self.runs = 0

    def decide(self, levels, values):
        """One falling clock edge from a tracking operating point; out = m - mb late in hold."""
        lines = demux._bench_clocks(8 * demux.CLOCK, SAMPLER_CLOCK_DELAY, start_high=True)
        lets = []
        for i, (level, seed) in enumerate(zip(levels, values)):
            lines += [f"vdp{i} d{i}_src 0 {self.common + level / 2:.7g}",
                      f"vdn{i} db{i}_src 0 {self.common - level / 2:.7g}",
                      f"rdp{i} d{i}_src d{i} {{{demux.DATA_OHMS}*rscale}}",
                      f"rdn{i} db{i}_src db{i} {{{demux.DATA_OHMS}*rscale}}"]
            lines += demux._copy_clocks(i)
            lines += [f"xsample{i} d{i} db{i} ck{i} ckb{i} 0 m{i} mb{i} vdd 0 cml_latch_mismatch "
                      f"{parameters(seed)}",
                      f"xslave{i} m{i} mb{i} ckb{i} ck{i} 0 s{i} sb{i} vdd 0 cml_latch "
                      f"{demux.FOLLOWER}"]
            lines += demux.wire(f"d{i}", f"db{i}", f"ck{i}", f"ckb{i}", f"m{i}", f"mb{i}",
                                f"s{i}", f"sb{i}")
            lets.append(f"let value{i} = v(m{i}) - v(mb{i})")
        read = SAMPLER_CLOCK_DELAY + demux.CLOCK_EDGE / 2 + SAMPLER_READ
        deck, measures = _deck(self.include, self.copy, lines, read, len(levels), SAMPLER_STEP)
        deck += lets + measures + [".endc", ".end"]
        self.runs += 1
        found = spice.run("\n".join(deck) + "\n", f"sampler{self.runs}", self.folder)
        return read_decisions(found, len(levels))


class Comparator:
    def __init__(self, folder, include, text, vdd):
        self.folder, self.include, self.vdd = folder, include, vdd
        self.copy, self.devices = with_mismatch(text, "cal_cmp", "cal_cmp_mismatch")
        self.runs = 0

    def decide(self, levels, values):
        """One rising clk from the reset phase's operating point; out = cmp, a CMOS level.

        The nor latch starts with cmp low (.ic on q): the operating point would otherwise
        leave it at its metastable point, so a decision of 1 must set it.
        """
        timing = f"{CLOCK_DELAY:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} 1n 2n"
        lines = [f"vclk clk_src 0 pulse(0 {{vdd}} {timing})", "ven en_src 0 {vdd}"]
        for i, (level, seed) in enumerate(zip(levels, values)):
            lines += [f"vip{i} inp{i}_src 0 {COMPARATOR_COMMON + level / 2:.7g}",
                      f"vin{i} inn{i}_src 0 {COMPARATOR_COMMON - level / 2:.7g}",
                      f"rip{i} inp{i}_src inp{i} {COMPARATOR_OHMS:g}",
                      f"rin{i} inn{i}_src inn{i} {COMPARATOR_OHMS:g}",
                      f"rclk{i} clk_src clk{i} {CLOCK_OHMS}", f"ren{i} en_src en{i} {CLOCK_OHMS}",
                      f"xcmp{i} inp{i} inn{i} clk{i} en{i} cmp{i} vdd 0 cal_cmp_mismatch "
                      f"{parameters(seed)}",
                      f"cl_cmp{i} cmp{i} 0 {FLOP_INPUT}",
                      f".ic v(xcmp{i}.q)=0"]
            lines += demux.wire(f"inp{i}", f"inn{i}", f"clk{i}", f"en{i}", f"cmp{i}")
        read = CLOCK_DELAY + CLOCK_EDGE / 2 + COMPARATOR_READ
        deck, measures = _deck(self.include, self.copy, lines, read, len(levels),
                               COMPARATOR_STEP)
        deck += [f"let value{i} = v(cmp{i})" for i in range(len(levels))]
        deck += measures + [".endc", ".end"]
        self.runs += 1
        found = spice.run("\n".join(deck) + "\n", f"cmp{self.runs}", self.folder)
        return read_decisions(found, len(levels), self.vdd / 2,
                              (LOGIC_LOW * self.vdd, LOGIC_HIGH * self.vdd))


def search(block, first_seed, span, steps):
    """Offsets (V) of SEEDS samples of block, seeds first_seed onwards."""
    values = [draws(block.devices, first_seed + k) for k in range(SEEDS)]

    return bisect(lambda levels: block.decide(levels, values), SEEDS, -span, span, steps)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    args = parser.parse_args()
    name = None if spice.under_signoff() and args.corner is None else (args.corner or "tt")
    corner = spice.corner(name)
    folder = spice.workdir("offset", name)
    cells = None if spice.under_signoff() and name is None else CELLS
    header, netlist = spice.header(folder, name=name), spice.netlist(folder, cells=cells)
    include = [f".include {header}", f".include {netlist}"]
    text = netlist.read_text()

    try:
        common = frontend.operating_point(folder, name)["postamp_cm"]
        sampler = Sampler(folder / "sampler", include, text, common)
        comparator = Comparator(folder / "cal_cmp", include, text, corner["vdd"])
    except (ValueError, spice.SimulationError) as exc:
        sys.exit(f"offset: {exc}")
    sampler.folder.mkdir(exist_ok=True)
    comparator.folder.mkdir(exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {"sampler": pool.submit(search, sampler, SAMPLER_SEED, SAMPLER_RANGE,
                                       SAMPLER_BISECTIONS),
                "cal_cmp": pool.submit(search, comparator, COMPARATOR_SEED, COMPARATOR_RANGE,
                                       COMPARATOR_BISECTIONS)}
        offsets, failed = {}, []
        for key, job in jobs.items():
            try:
                offsets[key] = job.result()
            except (ValueError, spice.SimulationError) as exc:
                print(f"{key}: {exc}", file=sys.stderr)
                failed.append(key)

    print(f"# {corner['name']}: {corner['process']} devices, {corner['vdd']} V, "
          f"{corner['temp']} C, R x {corner['rscale']}, C x {corner['cscale']}, schematic; "
          f"sigma(vth) 10 mV x sqrt(2/nfin) on every device")
    print(f"sampler_input_cm_v = {common:.4f}")
    for key, prefix in (("sampler", "offset"), ("cal_cmp", "cal_cmp_offset")):
        if key not in offsets:
            continue
        figures = statistics(offsets[key])
        print(f"{prefix}_3sigma_mv = {figures['three_sigma'] * 1e3:.3f}")
        print(f"{prefix}_mean_mv = {figures['mean'] * 1e3:.3f}")
        print(f"{prefix}_sigma_mv = {figures['sigma'] * 1e3:.3f}")
        print(f"{prefix}_max_mv = {np.max(np.abs(offsets[key])) * 1e3:.3f}")
    if "sampler" in offsets:
        print(f"offset_seeds = {len(offsets['sampler'])}")
    if "cal_cmp" in offsets:
        print(f"cal_cmp_seeds = {len(offsets['cal_cmp'])}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if failed:
        sys.exit(f"failed: {' '.join(failed)}")


if __name__ == "__main__":
    main()
