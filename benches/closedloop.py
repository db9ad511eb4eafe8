"""The closed loop on transistors, outside CI: rx_logic in Icarus as one ngspice d_cosim instance
with the whole transistor lane, its loop released OFFSET codes above the code the logic finds on
the model at the corner; the code against the word until the loop locks, then the words compared.

    python3 benches/closedloop.py --corner ff --params PATH [--offset 6] [--workdir DIR]
    python3 benches/closedloop.py --corner ff --params PATH --model-only [--workdir DIR]
    python3 benches/closedloop.py --corner ff --code 55 --trim 13 [--workdir DIR]
    python3 benches/closedloop.py --plot doc/closedloop.png RESULT.json [RESULT.json ...]
    python3 benches/closedloop.py --corner ff --code 55 --trim 13 --until 80.3 [--workdir DIR]

PATH is the corner's model parameter file (benches/lane.py --write-params PATH). The model's part
(the logic's code and trim on the model, and the same release on the model) runs first and gives
the transistors' part its codes; --model-only stops after it, and --code with --trim runs the
transistors' part alone from given codes. The transistor run stops AFTER_WORDS word clocks after
lock, or at its cap of CAP_WORDS word times after the start-up. Both parts merge their figures
into the folder's closedloop.json.

--until NS is a diagnostic of the transistors' part: the same deck, stopped once the analog time
passes NS nanoseconds, with the logic's ports and the pads saved (until.txt) and every event node
of the bridges and d_cosim written out (events.vcd); it records no result and fails unless the
deck passed NS.
"""
import argparse
import json
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import frontend  # noqa: E402
import lane  # noqa: E402
import logic  # noqa: E402
import model_bench  # noqa: E402
from lib import clocks, measure, prbs, spice  # noqa: E402
from lib.decks import LOGIC_EDGE, Bench  # noqa: E402

UI = prbs.UI
WORD_TIME = 32 * UI
WRAPPER = ROOT / "benches" / "closedloop_tb" / "rx_cosim.sv"
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [WRAPPER]

# the release: OFFSET codes above the logic's code on the model. At ff and ss the edge samplers
# read late at the logic's code on transistors (design-review R24), so a loop closed on them
# settles below it: released from above, the loop has to pass the model's code to get there
OFFSET = 6

# register writes of the run (the wrapper's parameters and the model's release case alike): the
# bias is on from the deck's operating point, the termination sweep's result is overridden by
# the manual trim (the logic's trim on the model), and the alignment window is 2 words instead
# of 16; the loop's hold, dead band and gain stay at their reset values
BIAS_WAIT = 2
CAL_WAIT = 0
WINDOW = 2
RESET_CYCLES = 2

# word clocks recorded after lock (the compared words), and the runs' caps: the transistor run's
# stop time holds the start-up measured in Icarus with ideal clocks (131.5 ns from reset to the
# loop's first running word; START_UP leaves the transistor clocks 18 ns more) and CAP_WORDS word
# times after it; the model's release case runs at most MODEL_WORDS words
AFTER_WORDS = 10
START_UP = 150e-9
CAP_WORDS = 80
MODEL_WORDS = 400

# the bridges: the ADCs switch at half the supply ADC_DELAY after the crossing (they see the
# analog side only at its time points, up to the 5 ps largest step late); rx_logic's outputs
# change OUTPUT_DELAY after the clock edge, as a flop's clock to output, and the DACs ramp in
# LOGIC_EDGE into the bench's usual LOGIC_OHMS source resistance (Bench.logic). The ff deck stops
# at 80.195 ns with the ADCs at 1 ps and at 2 ps alike (doc/design-notes.md)
ADC_DELAY = 1e-12
OUTPUT_DELAY = 20e-12

# ngspice's default truncation tolerance, which the lane deck runs at
XTRTOL = 7

# the wrapper's vectors, most significant bit first as d_cosim maps them (checked on a counter:
# doc/design-notes.md)
INPUTS = ["clk_ref", "ck2", "cmp"] + [f"d{k}" for k in range(7, -1, -1)] + \
    [f"e{k}" for k in range(7, -1, -1)]
DRIVEN = ["en", "idle", "div_rst", "cal_en"] + [f"t{k}" for k in range(3, -1, -1)] + \
    ["g1", "g0", "pi_sq", "pi_si"] + [f"pi_t{k}" for k in range(15, -1, -1)]
OUTPUTS = ["done"] + DRIVEN

# the analog nodes the diagnostic saves: the pads, the logic's inputs and the nodes it drives
DIAGNOSTIC_NODES = ["rxp", "rxn"] + INPUTS + DRIVEN

FIELDS = ("time_ps", "code", "manual", "run", "locked", "state", "word", "edges", "synced",
          "errors", "reseed")
CODES = logic.CODES


def build(folder, code, trim):
    """rx_logic and the wrapper compiled for d_cosim, with the run's parameters."""
    image = pathlib.Path(folder) / "rx_cosim.vvp"
    params = {"START_CODE": code, "TRIM": trim, "BIAS_WAIT": BIAS_WAIT, "CAL_WAIT": CAL_WAIT,
              "ALIGN_WINDOW": WINDOW, "RESET_CYCLES": RESET_CYCLES, "AFTER_WORDS": AFTER_WORDS}
    command = ["iverilog", "-g2012", "-s", "rx_cosim", "-o", str(image)]
    command += [f"-Prx_cosim.{name}={value}" for name, value in params.items()]
    subprocess.run(command + [str(p) for p in SOURCES], check=True, capture_output=True,
                   text=True)
    return image


def slice_lines(bench, code, trim, ctle):
    """Bench.slice with the sources of the logic's outputs taken out: the DAC bridges drive
    their nodes' _s ends, behind the same source resistors."""
    lines = bench.slice(code, trim, ctle)
    kept = []
    for line in lines:
        node = re.match(r"v(\S+) (\S+)_s 0 ", line)
        if node and node.group(1) == node.group(2) and node.group(1) in DRIVEN:
            continue
        kept.append(line)
    missing = [n for n in DRIVEN if not any(l.startswith(f"r{n} {n}_s {n} ") for l in kept)]
    if len(lines) - len(kept) != len(DRIVEN) or missing:
        raise spice.SimulationError(f"Bench.slice's logic inputs are not as the closed loop reads "
                                    f"them: {len(lines) - len(kept)} sources taken out, resistors "
                                    f"missing for {missing}")
    return kept


def deck_lines(bench, image, code, trim, ctle, tstop):
    half = bench.vdd / 2
    bits = prbs.prbs7(int(np.ceil(tstop / UI)) + 1, seed=frontend.SEED)
    lines = bench.head("closed loop: rx_logic in d_cosim with the whole lane")
    # the bench clocks as behavioural sources of the same trapezoids (lib/clocks.py smooth, as
    # the block runs' clock sweeps have them): with pulse sources the ff deck stopped at 80.195 ns,
    # on the step after the restart that follows a corner breakpoint, and so did the same deck
    # without XSPICE; with these it went on (doc/design-notes.md)
    lines += frontend.transmitter(bits) + clocks.smooth(clocks.quadrature())
    lines += slice_lines(bench, code, trim, ctle)
    lines += [
        f"aadc [{' '.join(INPUTS)}] [{' '.join('x_' + n for n in INPUTS)}] adc",
        f".model adc adc_bridge in_low={half:.6g} in_high={half:.6g} rise_delay={ADC_DELAY:g} "
        f"fall_delay={ADC_DELAY:g}",
        f"alogic [{' '.join('x_' + n for n in INPUTS)}] [{' '.join('y_' + n for n in OUTPUTS)}] "
        "rx_cosim",
        f'.model rx_cosim d_cosim simulation="ivlng" sim_args=["{image.name}"] '
        f"delay={OUTPUT_DELAY:g}",
        f"adac [{' '.join('y_' + n for n in OUTPUTS)}] "
        f"[{' '.join(n if n == 'done' else n + '_s' for n in OUTPUTS)}] dac",
        f".model dac dac_bridge out_low=0 out_high={bench.vdd:.6g} out_undef={half:.6g} "
        f"t_rise={LOGIC_EDGE:g} t_fall={LOGIC_EDGE:g}",
        "rdone done 0 1meg",
    ]
    return lines, bits


def tail_lines(name, vdd, tstop, until=None):
    """The deck's saved vectors, step control and control block: the run stops at done, or, for
    the diagnostic, once the analog time passes until (s), with the pads and the logic's ports
    saved and the event nodes written to events.vcd. The .tran line keeps the run's own stop
    time either way, so the diagnostic has the run's step control."""
    saved = ["v(done)", "v(ck2)"]
    stops = [f"stop when v(done) > {vdd / 2:.6g}"]
    after = []
    if until is not None:
        if not 0 < until < tstop:
            raise ValueError(f"the diagnostic's stop {until!r} s is not inside the run's "
                             f"{tstop:g} s")
        saved = [f"v({node})" for node in ["done"] + DIAGNOSTIC_NODES]
        stops.append(f"stop when time > {until:.9g}")
        events = ["x_" + n for n in INPUTS] + ["y_" + n for n in OUTPUTS]
        after = [f"eprvcd {' '.join(events)} > events.vcd"]
    # only the vectors read are kept: the whole lane's nodes over some 10^5 time points would
    # take gigabytes. With XSPICE devices in a deck ngspice lowers trtol from 7 to 1 for the whole
    # circuit unless xtrtol is set: 7 keeps the lane deck's step control (the bridges and d_cosim
    # hold no charge of their own)
    return ([f".save {' '.join(saved)}"] + lane.tran_lines(tstop) +
            [".control", f"set xtrtol={XTRTOL}"] + stops +
            ["run", f"wrdata {name}.txt {' '.join(saved)}"] + after +
            ["rusage all", ".endc", ".end"])


def transistor_deck(bench, code, trim, ctle, name, until=None):
    """The whole deck of the transistors' part and the bits it sends."""
    image = build(bench.folder, code, trim)
    tstop = START_UP + CAP_WORDS * WORD_TIME
    lines, bits = deck_lines(bench, image, code, trim, ctle, tstop)
    (bench.folder / "words.txt").unlink(missing_ok=True)
    return "\n".join(lines + tail_lines(name, bench.vdd, tstop, until)) + "\n", bits


def run_transistors(bench, code, trim, ctle):
    """The deck until done (AFTER_WORDS after lock) or the cap: the stop time reached, the bits
    sent and ngspice's counts (None where its log holds none). The word records are in the
    folder's words.txt, also when the run fails."""
    name = "closedloop"
    deck, bits = transistor_deck(bench, code, trim, ctle, name)
    spice.run(deck, name, bench.folder)
    log = (bench.folder / f"{name}.log").read_text(errors="replace")
    # d_cosim reports a port-count mismatch as a warning only: here it voids the run
    bad = [line for line in log.splitlines()
           if re.search(r"mismatched|d_cosim failed|Cannot open", line)]
    if f"Override trtol to {XTRTOL}" not in log:
        bad.append(f"the log does not say that trtol is held at {XTRTOL}")
    if bad:
        raise spice.SimulationError(f"{bench.folder / name}.log: {bad[0].strip()}")
    reached = spice.read_data(bench.folder / f"{name}.txt", columns=4)[-1, 0]
    try:
        counts = lane.ngspice_counts(log)
    except spice.SimulationError:
        counts = None
    late = len(re.findall(r"impossible delay", log))
    return reached, bits, counts, late


def run_until(bench, code, trim, until):
    """The diagnostic (tail_lines): the release from code as the run makes it, stopped past until
    (s). True when the deck passed until with no failure in its log."""
    ctle = logic.ctle_code(trim)
    name = "until"
    deck, _ = transistor_deck(bench, code, trim, ctle, name, until)
    failure = None
    try:
        spice.run(deck, name, bench.folder)
    except spice.SimulationError as exc:
        failure = str(exc)
    data = bench.folder / f"{name}.txt"
    reached = spice.read_data(data, columns=2 * (1 + len(DIAGNOSTIC_NODES)))[-1, 0] \
        if data.exists() else 0.0
    log = (bench.folder / f"{name}.log").read_text(errors="replace")
    stops = [line.strip() for line in log.splitlines() if "Timestep too small" in line]
    print(f"# diagnostic from code {code}, trim {trim}, ctle {ctle}, on {tree()}: the deck reached "
          f"{reached * 1e9:.4f} ns, asked to pass {until * 1e9:.4f} ns; "
          f"{stops[0] if stops else failure or 'no failure in its log'}")
    print(f"until_reached_ns = {reached * 1e9:.4f}")
    return failure is None and reached > until


def read_records(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no word records")
    rows = [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not rows or any(len(r) != len(FIELDS) for r in rows):
        raise spice.SimulationError(f"{path}: word records missing or ragged")
    return [tuple(int(x) for x in r) for r in rows]


def trace(records, sent=None):
    """From the word records: the release (the first word clock at which the loop runs), the
    lock, the codes from the release on, the code the loop settles at (circular mean after lock)
    and the compared words after lock: the bits breaking b[n] = b[n-6] ^ b[n-7], the rtl
    checker's errors on the words it checked, and the errors against the sent pattern."""
    field = {name: k for k, name in enumerate(FIELDS)}
    running = [k for k, r in enumerate(records) if r[field["run"]] and not r[field["manual"]]]
    if not running:
        return {"release": None, "lock": None}
    release = running[0]
    codes = [r[field["code"]] for r in records[release:]]
    result = {"release": release, "start_code": records[release][field["code"]],
              "codes": codes, "lock": None, "words_to_lock": None}
    locked = [k for k in range(release, len(records)) if records[k][field["locked"]]]
    if not locked:
        return result
    lock = locked[0]
    after = records[lock + 1:]
    result.update(lock=lock, words_to_lock=lock - release, compared_words=len(after),
                  settled=float(logic.circular_mean([r[field["code"]] for r in after]))
                  if after else None,
                  codes_after=sorted(set(r[field["code"]] for r in after)))
    if len(after) < 1:
        return result
    # the recurrence over the stream from the word before the compared ones
    words = [r[field["word"]] for r in records[lock:]]
    bits = logic.unpack(np.array(words, dtype=np.int64)).reshape(-1)
    broken = bits[7:] ^ bits[1:-6] ^ bits[:-7]
    result["own_breaks"] = int(broken[logic.WORD - 7:].sum())
    # the edge samplers' early/late share on the compared words (benches/lane.py edge_balance)
    data = logic.unpack(np.array([r[field["word"]] for r in after], dtype=np.int64)).reshape(-1)
    edges = logic.unpack(np.array([r[field["edges"]] for r in after], dtype=np.int64)).reshape(-1)
    try:
        balance = lane.edge_balance(edges, data)
        result["balance_late"] = balance["late"]
        result["edge_errors"] = balance["errors"]
    except ValueError:
        result["balance_late"] = None
    checked = [r for r in after if r[field["synced"]] and not r[field["reseed"]]]
    result["checker_words"] = len(checked)
    result["checker_errors"] = int(sum(r[field["errors"]] for r in checked))
    if sent is not None:
        stream = logic.unpack(np.array(words[1:], dtype=np.int64)).reshape(-1)
        compare = measure.compare_bits(stream, prbs.prbs7(prbs.PERIOD, seed=frontend.SEED))
        result["sent_errors"] = compare["errors"]
        result["sent_bits"] = compare["bits"]
    return result


def model_release(params_path, code, trim, workdir):
    """The same release on the model (logic bench's release case, 0 ppm)."""
    case = {"kind": "release", "ppm": 0.0, "seed": 1, "code": int(code), "trim": int(trim),
            "bias_wait": BIAS_WAIT, "cal_wait": CAL_WAIT, "window": WINDOW,
            "words": MODEL_WORDS, "after": AFTER_WORDS}
    result = logic.simulate(params_path, [case], workdir)[0]
    if tuple(result["fields"]) != FIELDS:
        raise logic.BenchError(f"the release case records {result['fields']}, not {FIELDS}")
    return result


def tree():
    """The commit the run is made on, and whether the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with changes" if dirty else "")


def print_trace(label, result):
    if result["release"] is None:
        print(f"# {label}: the loop never ran")
        return
    print(f"# {label}: released at code {result['start_code']} at word clock {result['release']}"
          f"; codes from the release: {' '.join(str(c) for c in result['codes'])}")
    if result["lock"] is None:
        print(f"# {label}: not locked in {len(result['codes'])} word clocks")
        return
    print(f"# {label}: locked {result['words_to_lock']} word clocks after the release; "
          f"{result['compared_words']} words after lock at codes {result['codes_after']}, "
          f"mean {result['settled']:.2f}, edge samples late on {result.get('balance_late')} of "
          f"the transitions")


def plot(path, results):
    """Code against word clock from the release, transistors and model, each corner with the
    logic's code on the model marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model import figure as model_figure

    figure, axes = plt.subplots(1, len(results), figsize=(3.2 * len(results), 3.0), dpi=100,
                                squeeze=False)
    for axis, result in zip(axes[0], results):
        for key, style, label in (("model", "--", "model"), ("transistors", "-", "transistors")):
            run = result.get(key) or {}
            if run.get("release") is None:
                continue
            codes = np.unwrap(np.array(run["codes"]) * 2 * np.pi / CODES) * CODES / (2 * np.pi)
            axis.step(np.arange(len(codes)), codes, where="post", linestyle=style, linewidth=1.0,
                      label=label)
            if run.get("lock") is not None:
                axis.axvline(run["words_to_lock"], color="gray", linestyle=style, linewidth=0.6)
        code = result.get("model_logic_code", result.get("logic_code"))
        axis.axhline(code, color="black", linestyle=":", linewidth=0.8,
                     label=f"logic's code on the model, {code}")
        axis.set_xlabel("word clock from the release (vertical: lock)", fontsize=7)
        axis.set_ylabel("interpolator code", fontsize=7)
        axis.tick_params(labelsize=7)
        title = (f"make closedloop CORNER={result['corner']}, tree {result['tree']}\n"
                 f"schematic, released at code {result['start_code']}")
        if (result.get("transistors") or {}).get("release") is None:
            title += f"\ntransistors: {result.get('note', 'no run to the release')}"
        axis.set_title(title, fontsize=7)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6)
    figure.tight_layout()
    model_figure.save(figure, path)


def save(folder, updates):
    """Merge updates into the folder's closedloop.json (the model's part and the transistors' may
    be run apart, into one folder)."""
    path = pathlib.Path(folder) / "closedloop.json"
    result = json.loads(path.read_text()) if path.exists() else {}
    result.update(updates)
    path.write_text(json.dumps(result, indent=1))
    return result


def model_part(bench, params_path, offset, folder):
    """The logic's code and trim on the model, and the release from code + offset on it."""
    from model import params as model_params
    params = model_params.load(params_path)
    trim = logic.expected_trim(params)
    if trim is None:
        raise spice.SimulationError("the model's comparator never changes sign: no trim")
    ctle = logic.ctle_code(trim)
    code, run = model_bench.lane_code(bench, params_path)
    if run["trim"] != trim or run["ctle_g"] != ctle:
        raise spice.SimulationError(f"the logic set trim {run['trim']} and ctle {run['ctle_g']} "
                                    f"on the model, the parameters give {trim} and {ctle}")
    release_code = (code + offset) % CODES
    model = model_release(params_path, release_code, trim, folder / "model_release")
    model_trace = trace([tuple(r) for r in model["records"]])
    print(f"# {bench.corner['name']}, on {tree()}: the logic's code on the model {code} "
          f"(mean {run['mean_code']:.2f}, trim {trim}, ctle {ctle}); released at {release_code}")
    print_trace("model", model_trace)
    if model_trace["lock"] is None:
        raise spice.SimulationError("the loop did not lock on the model from the release code")
    if model_trace["words_to_lock"] + AFTER_WORDS + 8 > CAP_WORDS:
        raise spice.SimulationError(f"the model locks {model_trace['words_to_lock']} word clocks "
                                    f"after the release: the cap of {CAP_WORDS} is too short")
    print(f"model_logic_code = {code}")
    print(f"model_lock_words = {model_trace['words_to_lock']}")
    print(f"model_settled_code = {model_trace['settled']:.2f}")
    return {"params": str(params_path), "model_tree": tree(), "model_logic_code": code,
            "model_trim": trim, "model_start_code": release_code, "model": model_trace}


def transistor_part(bench, code, trim, offset, folder):
    """The release from code + offset on the whole transistor lane."""
    ctle = logic.ctle_code(trim)
    release_code = (code + offset) % CODES
    updates = {"corner": bench.corner["name"], "tree": tree(), "logic_code": code,
               "offset": offset, "start_code": release_code, "trim": trim, "ctle": ctle}
    print(f"# {bench.corner['name']}, on {updates['tree']}: the whole lane from code "
          f"{release_code} ({code} + {offset}), trim {trim}, ctle {ctle}")
    save(folder, {**updates, "transistors": None, "failed": None})
    before = spice.cpu_seconds()
    try:
        reached, bits, counts, late = run_transistors(bench, release_code, trim, ctle)
    except spice.SimulationError as exc:
        # what was recorded before the failure, for the design notes; the run fails
        try:
            recorded = read_records(folder / "words.txt")
        except spice.SimulationError:
            recorded = []
        save(folder, {"failed": str(exc), "transistors": trace(recorded)})
        print_trace("transistors, failed run", trace(recorded))
        print(f"FAILED: {exc}")
        sys.exit(1)
    deck_cpu = spice.cpu_seconds() - before
    records = read_records(folder / "words.txt")
    transistors = trace(records, sent=bits)
    save(folder, {"transistors": transistors, "reached_ns": reached * 1e9, "counts": counts,
                  "late_outputs": late, "deck_cpu_s": deck_cpu})
    print_trace("transistors", transistors)
    counted = (f"{counts['points']} time points, {counts['iterations']} iterations"
               if counts else "no time point counts in the log")
    print(f"# the deck: stopped at {reached * 1e9:.2f} ns ({len(records)} word clocks recorded), "
          f"{counted}, {deck_cpu:.0f} cpu s; {late} outputs of the logic late past their delay")
    print(f"logic_code = {code}")
    print(f"start_code = {release_code}")
    locked = transistors.get("lock") is not None
    if locked:
        print(f"lock_words = {transistors['words_to_lock']}")
        print(f"settled_code = {transistors['settled']:.2f}")
        error = (transistors["settled"] - code + CODES / 2) % CODES - CODES / 2
        print(f"settled_minus_logic_code = {error:.2f}")
        print(f"compared_words = {transistors['compared_words']}")
        print(f"own_breaks = {transistors['own_breaks']}")
        print(f"sent_errors = {transistors['sent_errors']}")
        print(f"sent_bits = {transistors['sent_bits']}")
        print(f"checker_words = {transistors['checker_words']}")
        print(f"checker_errors = {transistors['checker_errors']}")
        print(f"early_late_balance = {transistors['balance_late']}")
    print(f"deck_cpu_s = {deck_cpu:.0f}")
    return locked and transistors["compared_words"] >= 8


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--params", help="the corner's model parameter file")
    parser.add_argument("--offset", type=int, default=OFFSET)
    parser.add_argument("--workdir")
    parser.add_argument("--model-only", action="store_true",
                        help="the model's part alone: the logic's code and the same release")
    parser.add_argument("--code", type=int,
                        help="with --trim: the transistors' part alone, from this logic's code")
    parser.add_argument("--trim", type=int)
    parser.add_argument("--until", type=float,
                        help="with --code and --trim: the diagnostic, stopped past this time (ns)")
    parser.add_argument("--plot", help="draw the traces of the RESULT files into this PNG")
    parser.add_argument("results", nargs="*")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot, [json.loads(pathlib.Path(p).read_text()) for p in args.results])
        return
    given = args.code is not None or args.trim is not None
    if given and (args.code is None or args.trim is None or args.model_only or args.params):
        parser.error("--code and --trim go together, without --params or --model-only")
    if not given and not args.params:
        parser.error("--params is needed")
    if args.until is not None and not given:
        parser.error("--until goes with --code and --trim")
    folder = pathlib.Path(args.workdir or ROOT / "build" / "closedloop" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(args.corner, folder)

    if given:
        code, trim = args.code % CODES, args.trim
        if args.until is not None:
            passed = run_until(bench, (code + args.offset) % CODES, trim, args.until * 1e-9)
            print(f"cpu_s = {spice.cpu_seconds():.0f}")
            sys.exit(0 if passed else 1)
    else:
        model = model_part(bench, args.params, args.offset, folder)
        save(folder, model)
        if args.model_only:
            print(f"cpu_s = {spice.cpu_seconds():.0f}")
            return
        code, trim = model["model_logic_code"], model["model_trim"]
    passed = transistor_part(bench, code, trim, args.offset, folder)
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    if not passed:
        print("FAILED: the loop did not lock with 8 words compared after it on transistors")
        sys.exit(1)


if __name__ == "__main__":
    main()
