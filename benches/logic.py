"""Logic bench: rx_logic in Icarus through cocotb, its loops closed around the model's lane."""
import argparse
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from lib import spice  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "benches" / "logic_tb"
RESET_TEST = TESTBENCH / "reset_test.sv"
CODES = 64
WORD = 32
WORD_PS = 2000
TOP_CODE = 1 << 16

# register reset values, as rx_regs holds them
RESETS = {"control": 0, "waits": (4 << 16) | 16, "timeout": (4096 << 16) | 256,
          "loop": (16 << 12) | (3 << 8) | (8 << 4) | 4, "trim": (11 << 16) | (8 << 12) | (6 << 8) | 7,
          "scratch": 0}
DEFAULT_TRIM = 7
THRESHOLDS = (6, 8, 11)
HOLD = 4
# words between a word's sampling and its arrival at the gearbox: the DEMUX and rank2 take
# about 1.5 ns from a bit's sampling to the rank byte that carries it (benches/lane.py)
PIPELINE_WORDS = 1

# words skipped after lock before the wander is read: the integrator's climb to 200 ppm
SETTLE = 256
WANDER_MAX = 4
LOCK_WORDS = 800
WAKE_MAX = 64
WAKE_TAIL = 128
WAKE_AFTER = 400
STARTS = (0.0, 0.3, 0.55, 0.8)
PPMS = (0.0, 200.0, -200.0)


class BenchError(RuntimeError):
    pass


def decode_code(pi_t, pi_s):
    """Interpolator code from rx_pi_dec's outputs: units on q count up in even quadrants and
    down in odd ones; pi_s = {q1, q1 ^ q0}."""
    if not 0 <= pi_t < TOP_CODE or not 0 <= pi_s < 4:
        raise ValueError(f"pi_t {pi_t} or pi_s {pi_s} out of range")
    units = bin(pi_t).count("1")
    if pi_t != (1 << units) - 1:
        raise ValueError(f"pi_t {pi_t:016b} is not a thermometer code")
    high = pi_s >> 1
    quadrant = 2 * high + ((pi_s & 1) ^ high)
    if quadrant % 2 == 0:
        if units == 16:
            raise ValueError(f"16 units in quadrant {quadrant}")
        step = units
    else:
        if units == 0:
            raise ValueError(f"no unit in quadrant {quadrant}")
        step = 16 - units
    return 16 * quadrant + step


def pack(bits):
    """Bits (bit 0 earliest) into an integer, bit 0 the least significant."""
    bits = np.asarray(bits, dtype=np.int64)
    return int(np.sum(bits << np.arange(len(bits), dtype=np.int64)))


def prbs7_bits(count):
    """The bench transmitter's pattern (benches/lib/prbs.py)."""
    from lib import prbs
    return prbs.prbs7(count)


def unpack(value, count=WORD):
    return (np.asarray(value, dtype=np.int64)[..., None] >> np.arange(count)) & 1


def comparator(params, trim, mode="model"):
    """cal_cmp's decision at a trim code: 1 when the replica's margin at its inputs (vtrip less
    vrep, positive above the trip) with the comparator's own offset is positive; rext open reads
    always 0 and rext shorted always 1."""
    if mode == "open":
        return 0
    if mode == "short":
        return 1
    if mode != "model":
        raise ValueError(f"comparator mode {mode!r}")
    return int(params.replica_margin[trim] + params.cmp_offset > 0)


def expected_trim(params):
    """The first code whose decision reads 1, or None when the decision never changes."""
    signs = [comparator(params, k) for k in range(16)]
    if all(signs) or not any(signs):
        return None
    return signs.index(1)


def ctle_code(trim, thresholds=THRESHOLDS):
    return sum(trim >= t for t in thresholds)


def latency_words(pi_settle):
    """Loop latency L in words as built: from the code register's step to the vote on the
    first word sampled at the new code, which reaches the gearbox PIPELINE_WORDS later. The
    decoder's output changes 1250 ps before the next word's first sample; a longer settling
    costs whole words."""
    extra = max(0.0, pi_settle - 1250e-12)
    return 3 + PIPELINE_WORDS + math.ceil(extra / (WORD_PS * 1e-12))


def circular_mean(codes, period=CODES):
    angle = 2 * np.pi * np.asarray(codes, dtype=float) / period
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean * period / (2 * np.pi)) % period


def wander(positions, ui):
    """Peak-to-peak of the data sampling instant on the launch grid, in codes (ui / 32)."""
    positions = np.asarray(positions, dtype=float)
    centre = circular_mean(positions, ui)
    offset = (positions - centre + ui / 2) % ui - ui / 2
    return round(float(np.ptp(offset) / (ui / 32)), 3)


def checked_words(words):
    """Per monitored word: checked by the rtl checker, its errors there, and the bits that break
    b[n] = b[n-6] ^ b[n-7] over the word stream (the bench's own check). A record holds the
    word before the clock edge and the checker as it stood before it, so word j's errors are
    in record j + 1."""
    values = np.array([w[2] for w in words], dtype=np.int64)
    bits = unpack(values).reshape(-1)
    broken = np.zeros(len(bits), dtype=np.int64)
    broken[7:] = bits[7:] ^ bits[1:-6] ^ bits[:-7]
    broken[:7] = 1
    own = broken.reshape(-1, WORD).sum(axis=1)
    rows = []
    for j in range(len(words) - 1):
        rows.append({"time": words[j - 1][0] if j else words[0][0], "fetched": words[j][1],
                     "checked": bool(words[j][3]), "errors": int(words[j + 1][4]),
                     "own": int(own[j]), "locked": bool(words[j][5])})
    return rows


def after_lock(words, applied, positions, ui, locked_word):
    if locked_word is None:
        return {"mean_code": None, "wander_pp": None, "errors": None, "bits_checked": 0,
                "own_errors": None}
    start = locked_word + SETTLE
    if start >= len(positions) - 16:
        raise BenchError(f"run too short: {len(positions)} words, locked at {locked_word}")
    # the checker re-seeds once the loop has locked: count from its first word after that
    rows = [r for r in checked_words(words) if r["locked"]]
    reseeded = next((k for k, r in enumerate(rows) if not r["checked"]), len(rows))
    rows = [r for r in rows[reseeded:] if r["checked"]]
    return {"mean_code": float(circular_mean(applied[locked_word:])),
            "wander_pp": wander(positions[start:], ui),
            "errors": int(sum(r["errors"] for r in rows)),
            "own_errors": int(sum(r["own"] for r in rows)),
            "bits_checked": WORD * len(rows)}


def wake_figures(words, wake_ps, word_ps, after):
    """Words from the wake request to the first word of the error-free run that lasts to the end
    (rtl checker synchronised and clean, and the bench's own check clean)."""
    rows = [r for r in checked_words(words) if r["time"] >= wake_ps]
    good = [r["checked"] and r["errors"] == 0 and r["own"] == 0 for r in rows]
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    tail = len(good) - first
    if first == len(good) or tail < WAKE_TAIL:
        return {"wake_words": None, "tail_words": tail}
    return {"wake_words": int(math.ceil((rows[first]["time"] - wake_ps) / word_ps)),
            "tail_words": tail}


def parse_results(path):
    """The cocotb test's results: a list of {case, result}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no results in {path}: the simulation failed")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise BenchError(f"results in {path} are not JSON ({exc})") from None
    if not isinstance(results, list) or not all(
            isinstance(r, dict) and "case" in r and "result" in r for r in results):
        raise BenchError(f"results in {path} are not a list of cases")
    return results


def build(workdir):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="rx_logic", build_args=["-g2012"],
                 build_dir=workdir / "sim", always=True, log_file=workdir / "build.log")
    return runner


def simulate(params_path, cases, workdir):
    """Run the cases in one Icarus simulation in workdir; the results of every case, or
    BenchError when the simulation did not run them all."""
    params_path = pathlib.Path(params_path).resolve()
    from model import params as model_params
    model_params.load(params_path)
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results_path = workdir / "results.json"
    results_path.unlink(missing_ok=True)
    job = workdir / "job.json"
    job.write_text(json.dumps({"params": str(params_path), "cases": cases,
                               "results": str(results_path)}))
    runner = build(workdir)
    # the runner hands sys.path to the simulator as its PYTHONPATH
    if str(TESTBENCH) not in sys.path:
        sys.path.append(str(TESTBENCH))
    runner.test(test_module="logic_test", hdl_toplevel="rx_logic",
                build_dir=workdir / "sim", test_dir=workdir, extra_env={"LOGIC_JOB": str(job)},
                results_xml=str(workdir / "results.xml"), log_file=workdir / "sim.log")
    results = parse_results(results_path)
    if len(results) != len(cases):
        raise BenchError(f"{len(results)} of {len(cases)} cases ran; see {workdir / 'sim.log'}")
    return [r["result"] for r in results]


def train(params_path, ppm, words, workdir, seed=1, start=0.0):
    """Reset, calibrate, acquire and track on the model's lane for `words` words."""
    case = {"kind": "lock", "ppm": ppm, "words": int(words), "seed": seed, "start": start}
    result = simulate(params_path, [case], workdir)[0]
    return {key: result[key] for key in ("codes", "positions", "locked_word", "mean_code",
                                         "wander_pp", "errors", "bits_checked", "trim",
                                         "ctle_g", "status")}


def wake(params_path, ppm, workdir, idle=1e-6, seed=1):
    """Lock, idle for `idle` seconds and wake; words from the wake request to error-free words
    (None when no error-free run of WAKE_TAIL words follows within `after` words), and the
    words simulated after the wake."""
    case = {"kind": "wake", "ppm": ppm, "words": LOCK_WORDS, "idle": idle, "seed": seed,
            "after": WAKE_AFTER}
    result = simulate(params_path, [case], workdir)[0]
    # a loop that never locked before the idle has nothing to wake back to
    words = result["wake_words"] if result["locked_word"] is not None else None
    return {"wake_words": words, "after": WAKE_AFTER}


def reset_test(workdir):
    """Icarus reset test: outputs of rx_logic X or Z during and after reset."""
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES), str(RESET_TEST)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                         text=True).stdout
    (workdir / "reset.log").write_text(out)
    for line in out.splitlines():
        if line.startswith("unknown_outputs = "):
            return int(line.split("=")[1])
    raise BenchError("reset test printed no unknown_outputs line")


def bench_cases():
    cases = []
    for ppm in PPMS:
        for start in STARTS:
            cases.append({"kind": "lock", "ppm": ppm, "start": start * 62.5e-12, "seed": 1,
                          "words": LOCK_WORDS})
    cases.append({"kind": "calibration", "cmp": "open"})
    cases.append({"kind": "calibration", "cmp": "short"})
    cases.append({"kind": "bias", "bias": False, "cycles": 1200})
    for ppm in (200.0, -200.0):
        cases.append({"kind": "wake", "ppm": ppm, "seed": 2, "words": LOCK_WORDS, "idle": 1e-6,
                      "after": 400})
    cases.append({"kind": "registers"})
    return cases


def judge(cases, results, params):
    """Every check of every case: (case label, check, passed, detail)."""
    checks = []

    def check(label, name, passed, detail=""):
        checks.append((label, name, bool(passed), detail))

    trim = expected_trim(params)
    for case, result in zip(cases, results):
        kind = case["kind"]
        if kind == "lock":
            label = f"lock {case['ppm']:+.0f} ppm start {case['start'] * 1e12:.1f} ps"
            check(label, "locked", result["locked_word"] is not None)
            check(label, "trim", result["trim"] == trim, f"{result['trim']} against {trim}")
            check(label, "calibration flag clear", not result["status"] & 2)
            check(label, "wander", result["wander_pp"] is not None
                  and result["wander_pp"] <= WANDER_MAX, f"{result['wander_pp']}")
            check(label, "errors after lock", result["errors"] == 0 and result["own_errors"] == 0
                  and result["bits_checked"] > 0,
                  f"rtl {result['errors']}, bench {result['own_errors']}, "
                  f"{result['bits_checked']} bits")
            check(label, "hold is the latency", result["hold"] == latency_words(params.pi_settle),
                  f"{result['hold']} against {latency_words(params.pi_settle)}")
        elif kind == "calibration":
            label = f"rext {case['cmp']}"
            check(label, "fail flag", result["status"] & 2)
            check(label, "default trim kept", result["trim"] == DEFAULT_TRIM, f"{result['trim']}")
            check(label, "ctle code", result["ctle_g"] == ctle_code(DEFAULT_TRIM),
                  f"{result['ctle_g']}")
            check(label, "signs recorded",
                  result["signs"] == (0xFFFF if case["cmp"] == "short" else 0))
        elif kind == "bias":
            label = "bias never starts"
            check(label, "time-out flag", result["status"] & 4)
            check(label, "idle held", result["idle"] == 1 and result["div_rst"] == 1)
            check(label, "word clock stopped", result["clk_word_edges"] == 0)
            check(label, "fault state", result["status"] >> 5 == 7)
        elif kind == "wake":
            label = f"wake {case['ppm']:+.0f} ppm"
            check(label, "locked before idle", result["locked_word"] is not None)
            check(label, "clocks stopped in idle", result["ck2_stops"] == 1 and
                  result["ck2_starts"] == 2)
            check(label, "wake words", result["wake_words"] is not None
                  and result["wake_words"] <= WAKE_MAX, f"{result['wake_words']}")
            check(label, "no flag", result["status"] & 0x0E == 0, f"{result['status']:08b}")
        elif kind == "registers":
            label = "registers"
            for name, value in result["reset"].items():
                check(label, f"reset {name}", value == RESETS[name], f"{value:#x}")
            for name, value in result["written"].items():
                if name == "loop_restored":
                    expected = RESETS["loop"]
                elif name == "unaligned":
                    expected = 0
                else:
                    expected = int(name.split("_")[-1], 16)
                check(label, f"write {name}", value == expected, f"{value:#x}")
    return checks


def plot(path, params_path, workdir):
    """Code against words: acquisition from reset and a wake at +200 ppm."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model import figure as model_figure

    case = {"kind": "wake", "ppm": 200.0, "seed": 2, "words": 600, "idle": 1e-6, "after": 200}
    result = simulate(params_path, [case], workdir)[0]
    codes = np.unwrap(np.array(result["codes"]) * 2 * np.pi / CODES) * CODES / (2 * np.pi)
    figure, axes = plt.subplots(figsize=(5.0, 2.8), dpi=100)
    axes.plot(np.arange(len(codes)), codes, color="tab:blue", linewidth=0.8)
    if result["locked_word"] is not None:
        axes.axvline(result["locked_word"], color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("word; dashed: locked")
    axes.set_ylabel("interpolator code, unwrapped")
    axes.set_title(f"benches/logic.py --plot: RTL on the model ({pathlib.Path(params_path).name}),"
                   f"\n+200 ppm, 1 us idle at the jump, wake {result['wake_words']} words", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    model_figure.save(figure, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--plot")
    parser.add_argument("--workdir")
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "logic"
    else:
        workdir = pathlib.Path(args.workdir or ROOT / "build" / "logic")
    workdir = workdir.resolve()
    if args.plot:
        plot(args.plot, args.params, workdir / "plot")
        return

    from model import params as model_params
    params = model_params.load(args.params)
    unknown = reset_test(workdir / "reset")
    cases = bench_cases()
    results = simulate(args.params, cases, workdir / "cases")
    checks = judge(cases, results, params)
    failures = sum(not passed for _, _, passed, _ in checks)
    for label, name, passed, detail in checks:
        if not passed:
            print(f"FAILED {label}: {name} {detail}")

    for case, result in zip(cases, results):
        if case["kind"] == "lock":
            print(f"lock {case['ppm']:+6.0f} ppm start {case['start'] * 1e12:5.1f} ps: locked at "
                  f"word {result['locked_word']}, wander {result['wander_pp']} codes pp, mean code "
                  f"{result['mean_code']}, errors {result['errors']} in {result['bits_checked']} bits")
        elif case["kind"] == "wake":
            print(f"wake {case['ppm']:+6.0f} ppm after {case['idle'] * 1e6:.1f} us idle: "
                  f"{result['wake_words']} words to error-free, {result['tail_words']} clean after")
    locks = [r for c, r in zip(cases, results) if c["kind"] == "lock"]
    wakes = [r for c, r in zip(cases, results) if c["kind"] == "wake"]
    lock_words = [r["locked_word"] for r in locks if r["locked_word"] is not None]
    wanders = [r["wander_pp"] for r in locks if r["wander_pp"] is not None]
    wake_words = [r["wake_words"] for r in wakes if r["wake_words"] is not None]
    print(f"model parameters: {params.source}")
    print(f"loop latency L = {latency_words(params.pi_settle)} words (pi_settle "
          f"{params.pi_settle * 1e12:.0f} ps)")
    if lock_words:
        print(f"lock_words_max = {max(lock_words)}")
    if wanders:
        print(f"wander_pp_max = {max(wanders):.2f}")
    if wake_words:
        print(f"wake_words_max = {max(wake_words)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")




if __name__ == "__main__":
    main()
