import pathlib

import numpy as np
import pytest

import idle

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UI = 62.5e-12
PS = 1e-12


# phase shift

def test_phase_shift_reads_each_sign_and_the_worst_by_size():
    before = np.array([10.0, 72.5, 135.0, 197.5]) * PS
    result = idle.phase_shift(before, before + np.array([0.4, -0.7, 0.3, -0.2]) * PS)
    assert result["shifts"] == pytest.approx(np.array([0.4, -0.7, 0.3, -0.2]) * PS, abs=1e-16)
    assert result["worst"] == pytest.approx(-0.7 * PS, abs=1e-16)
    result = idle.phase_shift(before, before + np.array([-0.2, 0.3, -0.7, 0.9]) * PS)
    assert result["worst"] == pytest.approx(0.9 * PS, abs=1e-16)


def test_phase_shift_is_after_less_before():
    before = np.array([100.0]) * PS
    assert idle.phase_shift(before, before + 0.4 * PS)["worst"] == pytest.approx(0.4 * PS,
                                                                               abs=1e-16)
    assert idle.phase_shift(before + 0.4 * PS, before)["worst"] == pytest.approx(-0.4 * PS,
                                                                               abs=1e-16)


def test_phase_shift_takes_whole_cycles_and_uis_out():
    before = np.array([10.0, 72.5, 135.0, 197.5]) * PS
    # a later cycle of the 4 GHz clocks, and the dividers a UI on in both directions
    after = before + np.array([250.0 + 0.5, 62.5 + 0.3, -62.5 - 0.2, 2 * 250.0 - 62.5 - 0.6]) * PS
    result = idle.phase_shift(before, after)
    assert result["shifts"] == pytest.approx(np.array([0.5, 0.3, -0.2, -0.6]) * PS, abs=1e-15)
    assert list(result["whole_ui"]) == [0, 1, -1, -1]
    assert result["worst"] == pytest.approx(-0.6 * PS, abs=1e-15)
    assert result["rotation"] == 1


def test_phase_shift_judges_a_rotation_of_two_ui():
    before = np.array([10.0, 72.5, 135.0, 197.5]) * PS
    after = before + 2 * UI + np.array([0.1, 0.0, -0.1, 0.0]) * PS
    result = idle.phase_shift(before, after)
    assert result["rotation"] == 2
    assert result["worst"] == pytest.approx(0.1 * PS, abs=1e-15)
    assert idle.phase_shift(before, before)["rotation"] == 0


def test_phase_shift_refuses_missing_or_garbled_crossings():
    with pytest.raises(ValueError):
        idle.phase_shift([1e-12, 2e-12], [1e-12])
    with pytest.raises(ValueError):
        idle.phase_shift([], [])
    with pytest.raises(ValueError):
        idle.phase_shift([1e-12, np.nan], [1e-12, 2e-12])


# current over whole clk_ref periods

def clock_and_current(start=0.5e-9, period=2e-9, stop=10e-9):
    t = np.arange(0.0, stop, 1e-12)
    clock = np.where(np.mod(t - start, period) < period / 2, 0.7, 0.0)
    # the source feeds 1 mA and a ripple that a whole period cancels
    current = -(1e-3 + 0.6e-3 * np.sin(2 * np.pi * (t - start) / period)
                + 0.2e-3 * np.cos(4 * np.pi * (t - start) / period))
    return t, current, clock


def test_average_current_over_one_whole_period():
    t, current, clock = clock_and_current()
    # the period that ends at the stop, whatever the clock's phase there
    for stop in (9e-9, 8.3e-9, 6.5e-9):
        assert idle.average_current(t, current, clock, 1.2e-9, stop, 0.35) == pytest.approx(
            1e-3, rel=1e-4)
    # over a window shorter than the period the ripple does not cancel
    keep = (t >= 1.2e-9) & (t <= 2.5e-9)
    assert -np.mean(current[keep]) != pytest.approx(1e-3, rel=0.02)


def test_average_current_over_whole_periods_follows_the_current():
    t, current, clock = clock_and_current()
    current = np.where(t < 4.5e-9, current, 3 * current)
    assert idle.average_current(t, current, clock, 0.0, 4.5e-9, 0.35) == pytest.approx(
        1e-3, rel=1e-3)
    assert idle.average_current(t, current, clock, 0.0, 9e-9, 0.35) == pytest.approx(
        3e-3, rel=1e-3)
    # 2.5 to 8.5 ns: one period at 1 mA and two at 3 mA
    assert idle.average_current(t, current, clock, 0.0, 8.5e-9, 0.35, periods=3) == pytest.approx(
        (2 * 1e-3 + 4 * 3e-3) / 6, rel=1e-3)


def test_average_current_fails_without_a_whole_period():
    t, current, clock = clock_and_current()
    with pytest.raises(ValueError):
        idle.average_current(t, current, clock, 1.0e-9, 2.9e-9, 0.35)
    with pytest.raises(ValueError):
        idle.average_current(t, current, np.zeros(len(t)), 0.0, 9e-9, 0.35)


def test_average_current_refuses_garbled_traces():
    t, current, clock = clock_and_current()
    with pytest.raises(ValueError):
        idle.average_current(t, current[:-1], clock, 0.0, 9e-9, 0.35)
    current[100] = np.nan
    with pytest.raises(ValueError):
        idle.average_current(t, current, clock, 0.0, 9e-9, 0.35)


# bias wake

def bias_trace(tau=1e-9, level=0.34, low=0.24, rise=1e-9, stop=20e-9):
    t = np.arange(0.0, stop, 1e-12)
    en = np.where(t < rise, 0.0, 0.7)
    grow = np.where(t < rise, 0.0, 1 - np.exp(-(t - rise) / tau))
    return t, en, level * grow, low * grow


def test_bias_wake_of_an_exponential():
    t, en, vbn, vbl = bias_trace()
    # 1 % of the level is reached ln(100) time constants after en
    wake = idle.bias_wake(t, en, vbn, vbl, 18e-9, 0.35)
    assert wake == pytest.approx(np.log(100) * 1e-9, abs=3e-12)


def test_bias_wake_takes_the_later_line():
    t, en, vbn, _ = bias_trace(stop=40e-9)
    _, _, _, slow = bias_trace(tau=2e-9, low=0.24, stop=40e-9)
    assert idle.bias_wake(t, en, vbn, slow, 38e-9, 0.35) == pytest.approx(
        2 * np.log(100) * 1e-9, abs=3e-12)
    assert idle.bias_wake(t, en, slow, vbn, 38e-9, 0.35) == pytest.approx(
        2 * np.log(100) * 1e-9, abs=3e-12)


def test_bias_wake_fails_when_the_bias_stays_off_or_settles_late():
    t, en, vbn, vbl = bias_trace()
    with pytest.raises(ValueError):
        idle.bias_wake(t, en, vbn * 0.01, vbl, 18e-9, 0.35)
    with pytest.raises(ValueError):
        idle.bias_wake(t, en, vbn, vbl, 6e-9, 0.35)
    with pytest.raises(ValueError):
        idle.bias_wake(t, np.zeros(len(t)), vbn, vbl, 18e-9, 0.35)


# the logic's record

# rx_pi_dec's outputs of the codes in the committed record: code 61 (three units, quadrant 3) and
# code 31 (one unit, quadrant 1)
RECORD_DECODER = {61: (7, 2), 31: (1, 1)}


def decode(code):
    return RECORD_DECODER.get(code, (0, 0))


def test_record_of_the_icarus_run():
    record = idle.parse_sequence((CASES / "idle_tb_record.txt").read_text())
    times = idle.sequence_times(record)
    assert times["close"] == pytest.approx(1265e-9)
    assert times["release"] - times["wake"] == pytest.approx(idle.RTL_WAIT)
    assert idle.RTL_WAIT == pytest.approx(34e-9)
    assert idle.changed(record, decode) == []
    assert record["before"]["integral"] == 752
    assert record["before"]["code"] == 61 and record["after"]["code"] == 31
    # the loop's phase after the wake's first word: before, plus the integral, plus the advance
    assert record["wake_advance"] == 139424
    assert idle.expected_phase(record) == (252904 + 752 + 139424) % (1 << 18) == 130936


def test_the_record_decoder_outputs_are_rx_pi_dec_s(tmp_path):
    for code, outputs in RECORD_DECODER.items():
        assert idle.decoder_outputs(code, tmp_path) == outputs


def test_changed_counts_each_output_that_moved():
    record = idle.parse_sequence((CASES / "idle_tb_record.txt").read_text())
    record["after"]["integral"] = 751
    record["after"]["trim"] = 8
    assert idle.changed(record, decode) == ["trim", "integral"]


def test_changed_takes_a_lost_wake_advance_as_a_broken_code():
    record = idle.parse_sequence((CASES / "idle_tb_record.txt").read_text())
    # the advance dropped: the phase moves by the integral step alone, and the code stays
    record["after"]["phase"] = record["before"]["phase"] + record["before"]["integral"]
    record["after"]["code"] = record["after"]["phase"] >> 12
    record["after"]["pi_t"], record["after"]["pi_s"] = decode(record["after"]["code"])
    assert record["after"]["code"] == 61
    assert idle.changed(record, decode) == ["code"]
    # an advance applied twice
    record = idle.parse_sequence((CASES / "idle_tb_record.txt").read_text())
    twice = idle.expected_phase(record) + record["wake_advance"]
    record["after"]["phase"] = twice % (1 << 18)
    record["after"]["code"] = record["after"]["phase"] >> 12
    assert "code" in idle.changed(record, decode)


def test_changed_takes_a_code_off_its_accumulator_or_decoder():
    record = idle.parse_sequence((CASES / "idle_tb_record.txt").read_text())
    record["before"]["code"] = 60
    assert idle.changed(record, decode) == ["code"]
    record = idle.parse_sequence((CASES / "idle_tb_record.txt").read_text())
    record["after"]["pi_t"] = 3
    assert idle.changed(record, decode) == ["pi"]


def test_code_levels_read_the_logic_s_outputs_as_rx_slice_takes_them(tmp_path):
    levels = idle.code_levels(7, 2)
    assert [levels[f"pi_t{k}"] for k in range(16)] == [1, 1, 1] + [0] * 13
    assert (levels["pi_si"], levels["pi_sq"]) == (0, 1)
    assert idle.code_levels(*idle.decoder_outputs(40, tmp_path)) == idle.pi.code_levels(40,
                                                                                         tmp_path)
    with pytest.raises(ValueError):
        idle.code_levels(1 << 16, 0)


def test_record_refuses_a_garbled_or_missing_value():
    with pytest.raises(idle.BenchError):
        idle.parse_sequence((CASES / "idle_tb_record_garbled.txt").read_text())
    with pytest.raises(idle.BenchError):
        idle.parse_sequence((CASES / "idle_tb_record_no_after.txt").read_text())
    with pytest.raises(idle.BenchError):
        idle.parse_sequence("")


def test_release_apart_fails():
    record = idle.parse_sequence((CASES / "idle_tb_record.txt").read_text())
    record["edges"]["div_rst"][-1] = (0, 2307.0)
    with pytest.raises(idle.BenchError):
        idle.sequence_times(record)


# the wake decks

def test_wake_runs_the_bias_on_the_core_and_the_clocks_on_the_rank_clock_section(
        tmp_path, monkeypatch):
    from lib.decks import Bench
    runs = []

    class Stop(Exception):
        pass

    def transient(bench, lines, name, tstop, signals, largest):
        runs.append({"lines": lines, "tstop": tstop, "signals": signals})
        if len(runs) == 1:
            t = np.arange(0, tstop, 10e-12)
            level = np.full(len(t), 0.3)
            return t, np.where(t > idle.RELEASE, 0.7, 0.0), level, level
        raise Stop

    monkeypatch.setattr(idle, "transient", transient)
    with pytest.raises(Stop):
        idle.wake(Bench("tt", tmp_path))
    bias, clocks = runs
    cells = {line.split()[0] for line in bias["lines"] if line.startswith("x")}
    assert cells == {"xbias", "xpii", "xbufi"}
    assert bias["tstop"] == pytest.approx(idle.RELEASE + idle.WAKE_WAIT)
    assert bias["signals"] == ["v(en)", "v(vbn)", "v(vbl)"]
    # the bias deck's bench clocks are behavioural trapezoids without breakpoints; the clock
    # chain's are the pulse sources, on which gear runs
    nets = ("cip", "cin", "cqp", "cqn")
    behavioural = {line.split()[0] for line in bias["lines"] if line.startswith("b")}
    assert behavioural == {f"b{net}" for net in nets}
    assert not any("pulse(" in line for line in bias["lines"])
    assert sum(line.startswith(tuple(f"v{net} " for net in nets)) and "pulse(" in line
               for line in clocks["lines"]) == 4
    ranks = [line for line in clocks["lines"] if line.startswith("xrank")]
    assert ranks and all(line.endswith(" rank2_clock") for line in ranks)
    assert clocks["signals"] == ["v(div_rst)", "v(ck2)"]
    assert clocks["tstop"] == pytest.approx(idle.CLOCK_RELEASE + idle.WAKE_AFTER)
    assert any(line.startswith("vdiv_rst ") and f" {idle.CLOCK_RELEASE:.9g} " in line
               for line in clocks["lines"])
    # the release after the wait meets the bench clocks at the clock run's phase
    apart = (idle.RELEASE + idle.WAKE_WAIT - idle.CLOCK_RELEASE) / idle.clocks.PERIOD
    assert apart == pytest.approx(round(apart)) and round(apart) >= 0
