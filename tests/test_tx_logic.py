"""The transmitter's logic: lint and synthesis of tx_logic, the tx_cal harness's parsing and
search against its reference, and the logic bench's tx references."""
import pathlib
import subprocess

import pytest

import logic
import txcal_logic
from lib import prbs

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TX_SOURCES = sorted(str(p) for p in (ROOT / "rtl").glob("tx_*.sv"))


def test_tx_lint_clean():
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "tx_logic",
                          *TX_SOURCES], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "%Warning" not in run.stderr and "%Error" not in run.stderr, run.stderr


def test_tx_synthesises():
    script = (f"read_slang {' '.join(TX_SOURCES)} --top tx_logic; synth -top tx_logic -noabc; "
              "check -assert")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_record_parses():
    reads, results = txcal_logic.parse_run((CASES / "tx_txcal_record.txt").read_text())
    assert reads == [(0, 8, 0), (0, 9, 0), (0, 10, 0), (0, 11, 1), (1, 8, 0), (1, 9, 1)]
    assert results == {"busy": 0, "done": 1, "up_code": 11, "dn_code": 9, "up_failed": 0,
                       "dn_failed": 0, "timed_out": 0}


@pytest.mark.parametrize("change", [
    ("up_code = 11\n", ""),                        # a result missing
    ("done = 1\n", "done = 1\ndone = 1\n"),        # a result twice
    ("read 0 9 0\n", "read 0 9 x\n"),              # a garbled read
    ("read 0 9 0\n", "read 0 19 0\n"),             # a code out of range
    ("up_failed = 0\n", "up_failed = 2\n"),        # a flag out of range
    ("busy = 0\n", "busy = 0\nwarning: late\n"),   # a line nobody reads
    ("$finish called", "$stop called"),            # no finish
])
def test_garbled_record_fails(change):
    text = (CASES / "tx_txcal_record.txt").read_text()
    assert change[0] in text
    with pytest.raises(txcal_logic.CalibrationError):
        txcal_logic.parse_run(text.replace(change[0], change[1], 1))


@pytest.mark.parametrize("table", [[0] * 15, [0] * 17, [2] + [0] * 15, [0.0] * 16, "0" * 16,
                                   None])
def test_bad_tables_fail(table, tmp_path):
    with pytest.raises(txcal_logic.CalibrationError):
        txcal_logic.search(table, lambda up: [0] * 16, tmp_path)


def test_dn_decisions_must_be_callable(tmp_path):
    with pytest.raises(txcal_logic.CalibrationError):
        txcal_logic.search([0] * 16, [0] * 16, tmp_path)


def test_dn_table_asked_once_at_the_found_up_code(tmp_path):
    asked = []

    def dn(up):
        asked.append(up)
        return [int(k >= up - 3) for k in range(16)]

    up = [int(k >= 12) for k in range(16)]
    result = txcal_logic.search(up, dn, tmp_path)
    assert asked == [12]
    assert result["dn_against"] == 12
    assert (result["up_code"], result["dn_code"]) == (12, 9)
    assert result["up_tried"] == [8, 9, 10, 11, 12]
    assert result["dn_tried"] == [8, 9]


@pytest.mark.parametrize("trip", range(17))
def test_search_against_reference(trip, tmp_path):
    up = [int(k >= trip) for k in range(16)]
    dn = lambda code: [int(k >= 15 - code) for k in range(16)]  # noqa: E731
    got = txcal_logic.search(up, dn, tmp_path, wait_cycles=1, max_steps=20, default_up=3,
                             default_dn=12)
    want = txcal_logic.expected(up, dn, max_steps=20, default_up=3, default_dn=12)
    assert {k: got[k] for k in want} == want


def test_reference_polynomials_match_the_bench_transmitter():
    assert logic.tx_reference(7, 400) == list(prbs.prbs7(400))
    assert logic.tx_reference(15, 40000) == list(prbs.prbs15(40000))


def test_reference_prbs31_first_bits():
    bits = logic.tx_reference(31, 62)
    # the seed's 31 ones; zeros while both taps fall in the seed (b[n - 28] ^ b[n - 31], n = 31 to
    # 58); then ones while the tap 31 back still does and the tap 28 back reads those zeros
    assert bits[:31] == [1] * 31
    assert bits[31:59] == [0] * 28
    assert bits[59:62] == [1, 1, 1]


def test_selects():
    assert logic.tx_selects(0, 0) == 0
    assert logic.tx_selects(2, 3) == 0b10_10_10_00_00_00_00_00_01_01
    assert logic.tx_selects(3, 0) == 0
    assert logic.tx_selects(0, 4) == 0


def test_tx_output_unparsed_line_fails():
    text = "unknown 0\nselects 00000\nsurprise\n"
    with pytest.raises(logic.BenchError):
        logic.parse_tx(text)
