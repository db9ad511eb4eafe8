import re

import numpy as np
import pytest

import closedloop
import logic
from lib import prbs

FIELD = {name: k for k, name in enumerate(closedloop.FIELDS)}


def prbs_words(count, first=0):
    bits = prbs.prbs7(32 * (count + first) + 7)[32 * first:32 * (first + count)]
    return [logic.pack(bits[32 * k:32 * (k + 1)]) for k in range(count)]


def records(codes, manual_until, run_from, lock_at, words=None):
    words = words or prbs_words(len(codes))
    rows = []
    for k, code in enumerate(codes):
        row = [0] * len(closedloop.FIELDS)
        row[FIELD["time_ps"]] = 2000 * k
        row[FIELD["code"]] = code
        row[FIELD["manual"]] = int(k < manual_until)
        row[FIELD["run"]] = int(k >= run_from)
        row[FIELD["locked"]] = int(k >= lock_at)
        row[FIELD["word"]] = words[k]
        row[FIELD["synced"]] = 1
        rows.append(tuple(row))
    return rows


def test_vectors_fit_the_wrapper_ports():
    text = closedloop.WRAPPER.read_text()
    widths = {name: int(high) + 1 for high, name in
              re.findall(r"^\s*(?:input|output)\s+\w+\s+\[(\d+):0\]\s+(\w+);", text, re.MULTILINE)}
    assert widths == {"in": len(closedloop.INPUTS), "out": len(closedloop.OUTPUTS)}
    assert len(set(closedloop.INPUTS)) == len(closedloop.INPUTS)
    assert len(set(closedloop.OUTPUTS)) == len(closedloop.OUTPUTS)


def test_trace_release_lock_and_settled_code():
    codes = [0, 0, 61, 61, 61, 61, 53, 53, 57, 57, 55, 54, 55, 54, 55, 54]
    rows = records(codes, manual_until=3, run_from=4, lock_at=10)
    result = closedloop.trace(rows, sent=True)
    assert result["release"] == 4 and result["start_code"] == 61
    assert result["words_to_lock"] == 6
    assert result["compared_words"] == 5
    assert result["settled"] == pytest.approx(54.4, abs=0.05)
    assert result["own_breaks"] == 0 and result["sent_errors"] == 0
    assert result["sent_bits"] == 32 * 5


def test_trace_counts_a_bit_error_after_lock():
    words = prbs_words(12)
    words[9] ^= 1 << 5
    rows = records([5] * 12, manual_until=1, run_from=2, lock_at=6, words=words)
    result = closedloop.trace(rows, sent=True)
    assert result["sent_errors"] == 1
    assert 1 <= result["own_breaks"] <= 3


def test_trace_without_lock_or_run():
    assert closedloop.trace(records([5] * 6, 6, 9, 9))["release"] is None
    result = closedloop.trace(records([5] * 6, 1, 2, 99))
    assert result["release"] == 2 and result["lock"] is None


def test_trace_across_the_wrap():
    codes = [2, 2, 2, 1, 0, 63, 0, 63, 0, 63]
    result = closedloop.trace(records(codes, 1, 1, 4))
    assert result["settled"] == pytest.approx(63.5, abs=0.3) or \
        result["settled"] == pytest.approx(-0.5 % 64, abs=0.3)


def test_read_records_refuses_ragged_rows(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("# header\n1 2 3\n")
    with pytest.raises(Exception):
        closedloop.read_records(path)
    with pytest.raises(Exception):
        closedloop.read_records(tmp_path / "missing.txt")


def test_deck_drives_each_logic_input_once_through_its_resistor(tmp_path):
    from lib.decks import Bench
    bench = Bench("ff", tmp_path)
    lines, bits = closedloop.deck_lines(bench, tmp_path / "rx_cosim.vvp", 61, 13, 3, 2e-9)
    dac = next(line for line in lines if line.startswith("adac "))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", dac)
    assert outputs.split() == ["done"] + [f"{n}_s" for n in closedloop.DRIVEN]
    for node in closedloop.DRIVEN:
        sources = [line for line in lines if re.match(rf"v\S* {node}_s ", line)]
        resistors = [line for line in lines if line.startswith(f"r{node} {node}_s {node} ")]
        assert not sources and len(resistors) == 1, node
    cosim = next(line for line in lines if line.startswith("alogic "))
    cosim_in, cosim_out = re.findall(r"\[([^\]]*)\]", cosim)
    assert len(cosim_in.split()) == len(closedloop.INPUTS)
    assert cosim_out.split() == inputs.split()
    adc = next(line for line in lines if line.startswith("aadc "))
    assert re.findall(r"\[([^\]]*)\]", adc)[0].split() == closedloop.INPUTS


def test_deck_clocks_are_the_smooth_trapezoids(tmp_path):
    from lib import clocks
    from lib.decks import Bench
    lines, _ = closedloop.deck_lines(Bench("ff", tmp_path), tmp_path / "rx_cosim.vvp", 61, 13, 3,
                                     2e-9)
    smooth = clocks.smooth(clocks.quadrature())
    assert all(line in lines for line in smooth)
    assert not any("pulse(" in line.lower() for line in lines)


def test_tail_of_the_run_stops_at_done_only():
    tstop = closedloop.START_UP + closedloop.CAP_WORDS * closedloop.WORD_TIME
    tail = closedloop.tail_lines("closedloop", 0.735, tstop)
    assert tail[0] == ".save v(done) v(ck2)"
    assert [line for line in tail if line.startswith("stop ")] == ["stop when v(done) > 0.3675"]
    assert not any(line.startswith("eprvcd") for line in tail)
    assert f"set xtrtol={closedloop.XTRTOL}" in tail


def test_tail_of_the_diagnostic_keeps_the_step_control_and_writes_the_events():
    tstop = closedloop.START_UP + closedloop.CAP_WORDS * closedloop.WORD_TIME
    run = closedloop.tail_lines("closedloop", 0.735, tstop)
    diagnostic = closedloop.tail_lines("until", 0.735, tstop, until=80.3e-9)
    # the same options and .tran line (the run's stop time), so the same time steps
    def control(tail):
        return [line for line in tail if line.startswith(".") and not line.startswith(".save")]
    assert control(run) == control(diagnostic)
    assert "stop when time > 8.03e-08" in diagnostic
    saved = diagnostic[0].split()[1:]
    assert saved == [f"v({n})" for n in ["done"] + closedloop.DIAGNOSTIC_NODES]
    assert "v(rxp)" in saved and "v(ck2)" in saved and "v(pi_t15)" in saved
    events = next(l for l in diagnostic if l.startswith("eprvcd")).split()
    assert events[-2:] == [">", "events.vcd"]
    assert events[1:-2] == ["x_" + n for n in closedloop.INPUTS] + \
        ["y_" + n for n in closedloop.OUTPUTS]
    for until in (0.0, -1e-9, tstop, 2 * tstop):
        with pytest.raises(ValueError):
            closedloop.tail_lines("until", 0.735, tstop, until=until)


def test_until_goes_only_with_given_codes(tmp_path):
    import subprocess
    import sys
    command = [sys.executable, str(closedloop.ROOT / "benches" / "closedloop.py"), "--corner", "ff",
               "--params", str(tmp_path / "params.json"), "--until", "80.3",
               "--workdir", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2 and "--until goes with --code and --trim" in result.stderr
