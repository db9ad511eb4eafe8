"""The transmitter's impedance calibration in Icarus: tx_cal on tables of the replica
comparator's decisions at each code, as a bench takes them on transistors. The pull-up's table is
taken against rext; the pull-down's against a copy of the calibrated pull-up, so it is asked for
once, at the pull-up code that tx_cal found: a first run stops when the pull-up search ends, a
second runs both searches with that table.

In tx_logic, tx_cal runs on ck2 (2 GHz) and the replica's comparator on cal_clk (ck2 / 4, enabled
by cal_en, phase on cal_phase); each code is held wait_cycles + 1 ck2 periods and read on the
last: at the reset wait of 15, 8 ns a code, after four of the comparator's decisions on it. Here
the testbench's comparator is the table itself, so the clock's period does not matter."""
import operator
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "txcal_tb.sv"
RTL = ROOT / "rtl" / "tx_cal.sv"
CODES = 16
# tx_regs' reset values
WAIT_CYCLES = 15
MAX_STEPS = 32
DEFAULT_UP = 8
DEFAULT_DN = 8
RESULTS = ("busy", "done", "up_code", "dn_code", "up_failed", "dn_failed", "timed_out")


class CalibrationError(RuntimeError):
    pass


def _table(decisions, name):
    """Sixteen decisions, each an integer 0 or 1 (a bool or numpy integer too, not a float)."""
    try:
        table = [operator.index(d) for d in decisions]
    except TypeError:
        raise CalibrationError(f"{name} decisions are not integers: {decisions!r}") from None
    if len(table) != CODES or any(d not in (0, 1) for d in table):
        raise CalibrationError(f"{name} decisions must be {CODES} bits, not {table}")
    return table


def _bits(table):
    """A table as the testbench's %b plusarg: code 15 first."""
    return "".join(str(d) for d in reversed(table))


def _byte(value, name):
    if not isinstance(value, int) or not 0 <= value <= 255:
        raise CalibrationError(f"{name} must be an integer 0 to 255, not {value!r}")
    return value


def _code(value, name):
    if not isinstance(value, int) or not 0 <= value < CODES:
        raise CalibrationError(f"{name} must be an integer 0 to 15, not {value!r}")
    return value


def parse_run(text):
    """The testbench's output: the reads in order, as (phase, code, cmp), and the results. Every
    line must be one of these; anything else, a missing or repeated result, fails."""
    reads = []
    results = {}
    finished = False
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"read ([01]) (\d+) ([01])", line)
        if found:
            phase, code, cmp = map(int, found.groups())
            if code >= CODES:
                raise CalibrationError(f"txcal_tb read code {code}")
            reads.append((phase, code, cmp))
            continue
        found = re.fullmatch(r"(\w+) = (\d+)", line)
        if found and found.group(1) in RESULTS:
            if found.group(1) in results:
                raise CalibrationError(f"txcal_tb printed {found.group(1)} twice")
            results[found.group(1)] = int(found.group(2))
            continue
        # vvp's own line as the testbench ends
        if re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\w+\)", line):
            finished = True
            continue
        raise CalibrationError(f"txcal_tb printed an unparsed line: {line!r}")
    if not finished:
        raise CalibrationError("txcal_tb did not reach its $finish")
    if set(results) != set(RESULTS):
        raise CalibrationError(f"txcal_tb printed {sorted(results)}, not {sorted(RESULTS)}")
    for key, value in results.items():
        if key.endswith("_code") and value >= CODES or not key.endswith("_code") and value > 1:
            raise CalibrationError(f"txcal_tb printed {key} = {value}")
    return reads, results


def compile_bench(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "txcal_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), str(RTL)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise CalibrationError(f"iverilog: exit {build.returncode}: {build.stderr[-800:]}")
    return image


def run(image, up, dn, dn_for, up_only, wait_cycles, max_steps, default_up, default_dn):
    args = ["vvp", "-n", str(image), f"+up={_bits(up)}", f"+dn={_bits(dn)}", f"+dn_for={dn_for}",
            f"+up_only={int(up_only)}", f"+wait={wait_cycles}", f"+max_steps={max_steps}",
            f"+default_up={default_up}", f"+default_dn={default_dn}"]
    done = subprocess.run(args, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise CalibrationError(f"txcal_tb: exit {done.returncode}: {done.stdout[-400:]}"
                               f"{done.stderr[-400:]}")
    return parse_run(done.stdout)


def search(up_decisions, dn_decisions, folder, wait_cycles=WAIT_CYCLES, max_steps=MAX_STEPS,
           default_up=DEFAULT_UP, default_dn=DEFAULT_DN):
    """tx_cal in Icarus. up_decisions[code]: the comparator's decision (1: the pull-up is strong
    enough) at each pull-up code against rext; dn_decisions(up_code): the 16 decisions of the
    pull-down at each code against a copy of the pull-up at up_code, called once, at the pull-up
    code that the search leaves. Returns the final codes and flags, the reads of each search as
    (code, cmp) in order, the codes tried in each search, and the pull-up code the pull-down's
    table was asked at."""
    up = _table(up_decisions, "pull-up")
    if not callable(dn_decisions):
        raise CalibrationError("dn_decisions must be a callable of the pull-up code")
    wait_cycles = _byte(wait_cycles, "wait_cycles")
    max_steps = _byte(max_steps, "max_steps")
    default_up = _code(default_up, "default_up")
    default_dn = _code(default_dn, "default_dn")
    image = compile_bench(folder)

    # the pull-up search alone: its result is the code the pull-down is calibrated against
    first_reads, first = run(image, up, [0] * CODES, 0, True, wait_cycles, max_steps,
                             default_up, default_dn)
    if first["done"] and first["busy"] or not (first["done"] or first["busy"]):
        raise CalibrationError(f"txcal_tb: the pull-up search ended with {first}")
    dn_for = first["up_code"]
    dn = _table(dn_decisions(dn_for), "pull-down")

    reads, result = run(image, up, dn, dn_for, False, wait_cycles, max_steps, default_up,
                        default_dn)
    if result["done"] != 1 or result["busy"] != 0:
        raise CalibrationError(f"txcal_tb: calibration ended with {result}")
    up_reads = [(code, cmp) for phase, code, cmp in reads if phase == 0]
    dn_reads = [(code, cmp) for phase, code, cmp in reads if phase == 1]
    alone = [r for r in first_reads if r[0] == 0]
    if reads != sorted(reads, key=lambda r: r[0]) or alone != reads[:len(up_reads)]:
        raise CalibrationError("txcal_tb: the two runs' pull-up searches differ")
    for table, searched in ((up, up_reads), (dn, dn_reads)):
        if any(table[code] != cmp for code, cmp in searched):
            raise CalibrationError(f"txcal_tb read {searched} from the table {table}")
    result.pop("busy")
    result.update({"up_reads": up_reads, "dn_reads": dn_reads,
                   "up_tried": [code for code, _ in up_reads],
                   "dn_tried": [code for code, _ in dn_reads], "dn_against": dn_for})
    return result


def expected(up_decisions, dn_decisions, max_steps=MAX_STEPS, default_up=DEFAULT_UP,
             default_dn=DEFAULT_DN):
    """The searches as the interface states them, in Python: a reference for the logic bench."""
    def one(table, default):
        code, last, steps = default, None, 0
        tried = []
        while True:
            sign = table[code]
            tried.append(code)
            if last is not None and sign != last:
                return (code if sign else code + 1), False, False, tried
            if (sign and code == 0) or (not sign and code == CODES - 1):
                return default, True, False, tried
            if steps == max_steps:
                return default, False, True, tried
            code += -1 if sign else 1
            last = sign
            steps += 1

    up_code, up_failed, up_timed, up_tried = one(_table(up_decisions, "pull-up"), default_up)
    dn = _table(dn_decisions(up_code), "pull-down")
    dn_code, dn_failed, dn_timed, dn_tried = one(dn, default_dn)
    return {"done": 1, "up_code": up_code, "dn_code": dn_code, "up_failed": int(up_failed),
            "dn_failed": int(dn_failed), "timed_out": int(up_timed or dn_timed),
            "up_tried": up_tried, "dn_tried": dn_tried, "dn_against": up_code}
