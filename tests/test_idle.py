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
    # the window starts off a rise: the first whole period is 2.5 to 4.5 ns
    assert idle.average_current(t, current, clock, 1.2e-9, 9e-9, 0.35) == pytest.approx(
        1e-3, rel=1e-4)
    # over the window itself the ripple does not cancel
    keep = (t >= 1.2e-9) & (t <= 4.0e-9)
    assert -np.mean(current[keep]) != pytest.approx(1e-3, rel=0.02)


def test_average_current_over_whole_periods_follows_the_current():
    t, current, clock = clock_and_current()
    current = np.where(t < 4.5e-9, current, 3 * current)
    assert idle.average_current(t, current, clock, 0.0, 9e-9, 0.35) == pytest.approx(
        1e-3, rel=1e-4)
    assert idle.average_current(t, current, clock, 0.0, 9e-9, 0.35, periods=3) == pytest.approx(
        (2e-3 + 3e-3) / 3, rel=1e-3)


def test_average_current_fails_without_a_whole_period():
    t, current, clock = clock_and_current()
    with pytest.raises(ValueError):
        idle.average_current(t, current, clock, 1.0e-9, 3.0e-9, 0.35)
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

def test_record_of_the_icarus_run():
    record = idle.parse_sequence((CASES / "idle_tb_record.txt").read_text())
    times = idle.sequence_times(record)
    assert times["close"] == pytest.approx(1391e-9)
    assert times["release"] - times["wake"] == pytest.approx(idle.RTL_WAIT)
    assert idle.RTL_WAIT == pytest.approx(34e-9)
    assert idle.changed(record) == []
    assert record["before"]["integral"] == 752


def test_changed_counts_each_output_that_moved():
    record = idle.parse_sequence((CASES / "idle_tb_record.txt").read_text())
    record["after"]["integral"] = 751
    record["after"]["pi_t"] = 127
    assert idle.changed(record) == ["pi_t", "integral"]


def test_record_refuses_a_garbled_or_missing_value():
    with pytest.raises(idle.BenchError):
        idle.parse_sequence((CASES / "idle_tb_record_garbled.txt").read_text())
    with pytest.raises(idle.BenchError):
        idle.parse_sequence((CASES / "idle_tb_record_no_after.txt").read_text())
    with pytest.raises(idle.BenchError):
        idle.parse_sequence("")


def test_release_apart_fails():
    record = idle.parse_sequence((CASES / "idle_tb_record.txt").read_text())
    record["edges"]["div_rst"][-1] = (0, 2433.0)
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
    ranks = [line for line in clocks["lines"] if line.startswith("xrank")]
    assert ranks and all(line.endswith(" rank2_clock") for line in ranks)
    assert clocks["signals"] == ["v(div_rst)", "v(ck2)"]
    assert clocks["tstop"] == pytest.approx(idle.CLOCK_RELEASE + idle.WAKE_AFTER)
    assert any(line.startswith("vdiv_rst ") and f" {idle.CLOCK_RELEASE:.9g} " in line
               for line in clocks["lines"])
    # the release after the wait meets the bench clocks at the clock run's phase
    apart = (idle.RELEASE + idle.WAKE_WAIT - idle.CLOCK_RELEASE) / idle.clocks.PERIOD
    assert apart == pytest.approx(round(apart)) and round(apart) >= 0
