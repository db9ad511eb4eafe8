"""Logic bench: rx_logic in Icarus through cocotb, its loops closed around the model's lane."""
import argparse
import json
import math
import os
import pathlib
import re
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
    subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), *map(str, SOURCES),
                    str(RESET_TEST)], check=True, capture_output=True, text=True)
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


# ---- the transmitter's logic: tx_logic in Icarus on a script of register operations, and
# tx_cal's searches through benches/txcal_logic.py

TX_WORKS = {7: (6, 127), 15: (14, 32767), 31: (28, 2 ** 31 - 1)}
TX_PATTERNS = {"fixed": 0, 7: 1, 15: 2, 31: 3}
TX_CONTROL, TX_FFE, TX_CAL, TX_STATUS, TX_WORD = 0x00, 0x04, 0x08, 0x0C, 0x10
# tx_regs' reset values
TX_RESETS = {TX_CONTROL: 1, TX_FFE: 0, TX_CAL: (8 << 20) | (8 << 16) | (32 << 8) | 15,
             TX_WORD: 0xAAAAAAAA}
TX_SLICES = 10
TX_PRE_MAX = 2
TX_POST_MAX = 3
# the fixed word of the gearbox case: four different bytes
TX_GEAR_WORD = 0x8C4A2E17
# words captured: PRBS7 and PRBS31 well past their seed, PRBS15 past one whole period
TX_CAPTURE_WORDS = {7: 64, 15: 1040, 31: 64}
# words a pattern written takes to reach the pins, at most: the generator changes pattern on
# the next word edge and the gearbox sends the word it took there
TX_SWITCH_WORDS = 3
# script operations of the testbench (one 48-bit line each: op, address, data)
TX_OPS = {"write": 1, "read": 2, "selects": 3, "capture": 4, "idle": 5, "done": 6}
TX_POLL_LIMIT = 20000

TX_TESTBENCH = """`timescale 1ns / 1ps

// tx_logic on a script of register operations: writes, reads, the FFE select pins, a capture of
// bytes (each with cal_clk as it launched), idle cycles and a wait for calibration done. The
// replica's comparator is a table of decisions, clocked by cal_clk and enabled by cal_en: it
// answers for the codes it saw on its clock edge. rx_prbs7_chk runs on the words the captured
// bytes make, bit 0 first.
module tx_test;
  logic        ck2 = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic [7:0]  b;
  logic [19:0] s;
  logic [3:0]  u;
  logic [3:0]  d;
  logic        cal_clk;
  logic        cal_en;
  logic        cal_phase;
  logic [15:0] up_table;
  logic [15:0] dn_table;
  logic [47:0] script [0:4095];
  int          steps;
  int          unknown;
  logic [31:0] chk_word = '0;
  logic        chk_clk = 1'b0;
  logic        chk_rst_n = 1'b1;
  logic        synced;
  logic [5:0]  word_errors;
  logic [31:0] total_errors;

  tx_logic dut (.*);
  rx_prbs7_chk prbs_check (.clk(chk_clk), .rst_n(chk_rst_n), .data(chk_word), .reseed(1'b0),
                        .synced(synced), .word_errors(word_errors), .total_errors(total_errors));

  always #0.25 ck2 = ~ck2;

  always @(posedge cal_clk) cmp <= cal_en && (cal_phase ? dn_table[d] : up_table[u]);

  task automatic count(input string name, input logic [31:0] value, input int width);
    for (int k = 0; k < width; k++)
      if (value[k] === 1'bx || value[k] === 1'bz) unknown++;
  endtask

  task automatic write(input logic [5:0] address, input logic [31:0] data);
    @(negedge ck2);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge ck2) penable = 1'b1;
    @(negedge ck2);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic read(input logic [5:0] address, output logic [31:0] data);
    @(negedge ck2);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
    @(negedge ck2) penable = 1'b1;
    data = prdata;
    @(negedge ck2);
    psel = 1'b0; penable = 1'b0;
  endtask

  // bytes as they leave, sampled on the ck2 rise after their launch; every four make a word
  // for the checker, bit 0 first, from the first byte launched after a cal_clk rise
  task automatic capture(input int words);
    int n;
    @(posedge cal_clk);
    chk_rst_n = 1'b0;
    #0.01 chk_rst_n = 1'b1;
    for (n = 0; n < 4 * words; n++) begin
      @(posedge ck2);
      $display("byte %02x %0d", b, cal_clk);
      chk_word[8 * (n % 4) +: 8] = b;
      if (n % 4 == 3) begin
        #0.05 chk_clk = 1'b1;
        #0.05 chk_clk = 1'b0;
      end
    end
    $display("checker %0d %0d", synced, total_errors);
  endtask

  initial begin
    logic [31:0] value;
    int polls;
    if (!$value$plusargs("up=%b", up_table) || !$value$plusargs("dn=%b", dn_table)
        || !$value$plusargs("steps=%d", steps)) begin
      $display("error: a plusarg is missing");
      $fatal(1);
    end
    $readmemh("script.hex", script, 0, steps - 1);
    repeat (4) @(posedge ck2);
    @(negedge ck2) rst_n = 1'b1;
    repeat (4) @(posedge ck2);
    #0.1;
    count("prdata", prdata, 32); count("pready", 32'(pready), 1); count("b", 32'(b), 8);
    count("s", 32'(s), 20); count("u", 32'(u), 4); count("d", 32'(d), 4);
    count("cal_clk", 32'(cal_clk), 1); count("cal_en", 32'(cal_en), 1);
    count("cal_phase", 32'(cal_phase), 1);
    $display("unknown %0d", unknown);
    for (int k = 0; k < steps; k++) begin
      case (script[k][47:40])
        8'd1: write(script[k][37:32], script[k][31:0]);
        8'd2: begin
          read(script[k][37:32], value);
          $display("read %02x %08x", script[k][37:32], value);
        end
        8'd3: $display("selects %05x", s);
        8'd4: capture(int'(script[k][31:0]));
        8'd5: repeat (int'(script[k][31:0])) @(posedge ck2);
        8'd6: begin
          polls = 0;
          value = '0;
          while (!value[9]) begin
            read(6'h0c, value);
            polls++;
            if (polls > int'(script[k][31:0])) begin
              $display("error: calibration not done after %0d reads", polls);
              $fatal(1);
            end
          end
          $display("done %0d", polls);
        end
        default: begin
          $display("error: script line %0d", k);
          $fatal(1);
        end
      endcase
    end
    $finish;
  end
endmodule
"""


class TxScript:
    """Register operations for the testbench, in order."""

    def __init__(self):
        self.lines = []

    def add(self, op, address=0, data=0):
        self.lines.append(f"{TX_OPS[op]:02x}{address:02x}{data:08x}")
        return self

    def write(self, address, data):
        return self.add("write", address, data)

    def read(self, address):
        return self.add("read", address)


def tx_run(folder, script, up=(0,) * 16, dn=(0,) * 16):
    """tx_logic in Icarus on a script; its printed lines, parsed: unknown outputs, reads, select
    words, captures (bytes with cal_clk, then the checker) and polls. Any other line fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "tx_test.sv"
    bench.write_text(TX_TESTBENCH)
    (folder / "script.hex").write_text("\n".join(script.lines) + "\n")
    image = folder / "tx_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "tx_test", "-o", str(image),
                            *map(str, SOURCES), str(bench)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog: {build.stderr.strip()[-400:]}")
    bits = lambda table: "".join(str(int(v)) for v in reversed(table))
    run = subprocess.run(["vvp", "-n", str(image), f"+up={bits(up)}", f"+dn={bits(dn)}",
                          f"+steps={len(script.lines)}"], capture_output=True, text=True,
                         cwd=folder)
    (folder / "tx_test.log").write_text(run.stdout)
    if run.returncode != 0 or "error" in run.stdout:
        raise BenchError(f"tx_test: exit {run.returncode}: {run.stdout[-400:]}")
    return parse_tx(run.stdout)


def parse_tx(text):
    found = {"unknown": None, "reads": [], "selects": [], "captures": [], "done": []}
    capture = None
    for line in text.splitlines():
        words = line.split()
        try:
            if words[:1] == ["unknown"] and len(words) == 2 and found["unknown"] is None:
                found["unknown"] = int(words[1])
            elif words[:1] == ["read"] and len(words) == 3:
                found["reads"].append((int(words[1], 16), int(words[2], 16)))
            elif words[:1] == ["selects"] and len(words) == 2:
                found["selects"].append(int(words[1], 16))
            elif words[:1] == ["byte"] and len(words) == 3 and words[2] in ("0", "1"):
                if capture is None:
                    capture = {"bytes": [], "cal_clk": []}
                capture["bytes"].append(int(words[1], 16))
                capture["cal_clk"].append(int(words[2]))
            elif words[:1] == ["checker"] and len(words) == 3 and capture is not None:
                capture.update(synced=int(words[1]), errors=int(words[2]))
                found["captures"].append(capture)
                capture = None
            elif words[:1] == ["done"] and len(words) == 2:
                found["done"].append(int(words[1]))
            elif re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\w+\)", line):
                found["finished"] = True
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"tx_test printed an unparsed line: {line!r}") from None
    if found["unknown"] is None or capture is not None or not found.get("finished"):
        raise BenchError("tx_test's output is cut short")
    return found


def tx_reference(order, count):
    """The first count bits of x^order + x^tap + 1 from the all-ones seed, serially:
    b[n] = b[n - tap] ^ b[n - order], the seed's ones first."""
    tap, _ = TX_WORKS[order]
    bits = [1] * order
    while len(bits) < count:
        n = len(bits)
        bits.append(bits[n - tap] ^ bits[n - order])
    return bits[:count]


def tx_serial(capture):
    """Bytes into serial bits, b0 of each byte first."""
    return [(byte >> k) & 1 for byte in capture["bytes"] for k in range(8)]


def tx_word_start(capture):
    """The first byte of a word in the gearbox case's capture, which starts after a cal_clk
    rise: where the fixed word's byte 0 first lies within the first four bytes; None when it
    does not."""
    first = TX_GEAR_WORD & 0xFF
    return capture["bytes"].index(first) if first in capture["bytes"][:4] else None


def tx_selects(pre, post):
    """The driver's select word for pre and post slices: slice k's two bits, 0 main, 1 pre,
    2 post; everything main beyond the driver's range."""
    if pre > TX_PRE_MAX or post > TX_POST_MAX:
        return 0
    word = 0
    for k in range(TX_SLICES):
        tap = 1 if k < pre else 2 if k >= TX_SLICES - post else 0
        word |= tap << (2 * k)
    return word


def tx_search_tables():
    """Decision tables for tx_cal's search cases: (name, up table, dn(up) callable, options).
    A table reads 1 from its trip code up; the pull-down's trip follows the pull-up's code."""
    def trip(code):
        return [int(k >= code) for k in range(16)]

    def dn_after(shift):
        return lambda up: trip(min(max(up + shift, 0), 15))

    return [("crossing", trip(11), dn_after(-2), {}),
            ("crossing from above", trip(5), dn_after(3), {}),
            ("offset-shifted", trip(10), dn_after(-2), {}),
            ("no sign change, always 0", [0] * 16, dn_after(0), {}),
            ("no sign change, always 1", [1] * 16, dn_after(0), {}),
            ("pull-down always 0", trip(9), lambda up: [0] * 16, {}),
            ("time-out", trip(14), dn_after(-2), {"max_steps": 3}),
            ("time-out at 0 steps", trip(11), dn_after(-2), {"max_steps": 0}),
            ("short wait", trip(11), dn_after(-2), {"wait_cycles": 0})]


def tx_cases(workdir):
    """Every tx check: (label, check, passed, detail), and the figures printed."""
    import txcal_logic
    checks = []

    def check(label, name, passed, detail=""):
        checks.append((label, name, bool(passed), detail))

    figures = {}
    workdir = pathlib.Path(workdir)

    # reset, registers and the gearbox's order on a fixed word
    script = TxScript()
    for address in TX_RESETS:
        script.read(address)
    script.write(TX_CAL, 0x00A5_1F07).read(TX_CAL).write(TX_CAL, TX_RESETS[TX_CAL])
    script.write(TX_WORD, TX_GEAR_WORD).write(TX_CONTROL, 0).read(TX_WORD).read(TX_CONTROL)
    script.add("idle", data=4 * TX_SWITCH_WORDS).add("capture", data=16)
    result = tx_run(workdir / "tx_gearbox", script)
    figures["tx_unknown_outputs"] = result["unknown"]
    label = "tx registers"
    check(label, "outputs known after reset", result["unknown"] == 0, f"{result['unknown']}")
    reads = result["reads"]
    for (address, value), expected in zip(reads, list(TX_RESETS.values())):
        check(label, f"reset {address:#04x}", value == expected, f"{value:#x}")
    written = dict(zip(("cal", "word", "control"), (v for _, v in reads[len(TX_RESETS):])))
    check(label, "write cal", written["cal"] == 0x00A5_1F07, f"{written['cal']:#x}")
    check(label, "write word", written["word"] == TX_GEAR_WORD, f"{written['word']:#x}")
    check(label, "write control", written["control"] == 0, f"{written['control']:#x}")
    capture = result["captures"][0]
    order = [(TX_GEAR_WORD >> (8 * k)) & 0xFF for k in range(4)]
    start = tx_word_start(capture)
    sent = capture["bytes"][start:] if start is not None else []
    label = "tx gearbox"
    check(label, "bytes in order, byte 0 first", start is not None and
          sent == (order * 16)[:len(sent)], " ".join(f"{v:02x}" for v in capture["bytes"][:8]))
    check(label, "bits in order, b0 first", tx_serial({"bytes": sent})[:32] ==
          [(TX_GEAR_WORD >> k) & 1 for k in range(32)])

    # each generator from its seed, after a stretch of the fixed word 0
    for order, words in TX_CAPTURE_WORDS.items():
        script = TxScript().write(TX_WORD, 0).write(TX_CONTROL, TX_PATTERNS["fixed"])
        script.add("idle", data=4 * TX_SWITCH_WORDS).add("capture", data=1)
        script.write(TX_CONTROL, TX_PATTERNS[order]).add("capture", data=words)
        result = tx_run(workdir / f"tx_prbs{order}", script)
        label = f"tx PRBS{order}"
        capture = result["captures"][-1]
        check(label, "fixed word 0 before", set(result["captures"][0]["bytes"]) == {0})
        bits = tx_serial(capture)
        seed = bits.index(1) if 1 in bits else len(bits)
        check(label, "starts on a word's bit 0", start is not None and seed % 32 == 8 * start and
              seed < 32 * TX_SWITCH_WORDS + 8 * start, f"bit {seed}")
        sent = bits[seed:]
        reference = tx_reference(order, len(sent))
        wrong = sum(a != r for a, r in zip(sent, reference))
        check(label, "known answer from the seed", wrong == 0 and len(sent) > 32 * (words - 4),
              f"{wrong} of {len(sent)} bits differ")
        figures[f"tx_prbs{order}_bits"] = len(sent)
        _, period = TX_WORKS[order]
        if period < len(sent):
            again = [k for k in range(1, len(sent) - order + 1) if sent[k:k + order] == [1] * order]
            check(label, "wraps at its period", again[:1] == [period] and
                  sent[period:] == sent[:len(sent) - period], f"seed again at {again[:1]}")
        if order == 7:
            check(label, "rx_prbs7_chk synchronised, no error",
                  capture["synced"] == 1 and capture["errors"] == 0,
                  f"synced {capture['synced']}, errors {capture['errors']}")

    # the FFE assignment of each legal setting and the flag on the others
    settings = [(pre, post) for pre in range(TX_PRE_MAX + 1) for post in range(TX_POST_MAX + 1)]
    settings += [(3, 0), (0, 4), (3, 3), (15, 15), (2, 8)]
    script = TxScript()
    for pre, post in settings:
        script.write(TX_FFE, (post << 4) | pre).add("idle", data=2).add("selects")
        script.read(TX_STATUS).read(TX_FFE)
    result = tx_run(workdir / "tx_ffe", script)
    for k, (pre, post) in enumerate(settings):
        label = f"tx FFE pre {pre} post {post}"
        bad = pre > TX_PRE_MAX or post > TX_POST_MAX
        selects = result["selects"][k]
        status, ffe = result["reads"][2 * k][1], result["reads"][2 * k + 1][1]
        check(label, "select bits", selects == tx_selects(pre, post),
              f"{selects:05x} against {tx_selects(pre, post):05x}")
        check(label, "invalid flag" if bad else "no flag", (status >> 13 & 1) == bad)
        check(label, "read back", ffe == (post << 4) | pre, f"{ffe:#x}")
    figures["tx_ffe_settings"] = len(settings)

    # calibration through tx_logic: after reset, then on a start with other defaults
    up, dn = [int(k >= 10) for k in range(16)], [int(k >= 6) for k in range(16)]
    script = TxScript().add("done", data=TX_POLL_LIMIT).read(TX_STATUS)
    script.write(TX_CAL, (3 << 20) | (12 << 16) | (32 << 8) | 15).write(TX_CONTROL, 0x101)
    script.add("idle", data=4).add("done", data=TX_POLL_LIMIT).read(TX_STATUS)
    result = tx_run(workdir / "tx_calibration", script, up, dn)
    for (label, defaults), (_, status) in zip((("tx calibration after reset", (8, 8)),
                                               ("tx calibration on start", (12, 3))),
                                              result["reads"]):
        want = txcal_logic.expected(up, lambda code: dn, default_up=defaults[0],
                                    default_dn=defaults[1])
        check(label, "codes", (status & 0xF, status >> 4 & 0xF) == (want["up_code"],
                                                                   want["dn_code"]),
              f"{status & 0xF} {status >> 4 & 0xF}")
        check(label, "done, no flag", status >> 8 & 0x7F == 0b0000010, f"{status:#x}")

    # tx_cal's searches on decision tables
    searches = 0
    for name, up, dn_of, options in tx_search_tables():
        label = f"tx_cal {name}"
        got = txcal_logic.search(up, dn_of, workdir / "txcal", **options)
        want = txcal_logic.expected(up, dn_of, **{k: v for k, v in options.items()
                                                 if k != "wait_cycles"})
        for key in ("up_code", "dn_code", "up_failed", "dn_failed", "timed_out", "up_tried",
                    "dn_tried"):
            check(label, key, got[key] == want[key], f"{got[key]} against {want[key]}")
        searches += 1
    # the interface's own words, case by case
    named = {name: txcal_logic.search(up, dn_of, workdir / "txcal", **options)
             for name, up, dn_of, options in tx_search_tables()}
    defaults = (txcal_logic.DEFAULT_UP, txcal_logic.DEFAULT_DN)
    stated = [("crossing", (11, 9, 0, 0, 0)), ("crossing from above", (5, 8, 0, 0, 0)),
              ("offset-shifted", (10, 8, 0, 0, 0)),
              ("no sign change, always 0", (*defaults, 1, 0, 0)),
              ("no sign change, always 1", (*defaults, 1, 0, 0)),
              ("pull-down always 0", (9, defaults[1], 0, 1, 0)),
              ("time-out", (defaults[0], 6, 0, 0, 1)),
              ("time-out at 0 steps", (*defaults, 0, 0, 1)),
              ("short wait", (11, 9, 0, 0, 0))]
    for name, values in stated:
        got = named[name]
        row = (got["up_code"], got["dn_code"], got["up_failed"], got["dn_failed"],
               got["timed_out"])
        check(f"tx_cal {name}", "as the interface states", row == values, f"{row}")
    figures["tx_searches"] = searches
    return checks, figures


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

    # the transmitter's logic: figures of their own, so the rows above keep their meaning
    tx_checks, tx_figures = tx_cases(workdir / "tx")
    for label, name, passed, detail in tx_checks:
        if not passed:
            print(f"FAILED {label}: {name} {detail}")
    for name, value in tx_figures.items():
        print(f"{name} = {value}")
    print(f"tx_cases = {len({label for label, _, _, _ in tx_checks})}")
    print(f"tx_checks = {len(tx_checks)}")
    print(f"tx_failures = {sum(not passed for _, _, passed, _ in tx_checks)}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")




if __name__ == "__main__":
    main()
