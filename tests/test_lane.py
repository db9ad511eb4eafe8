import numpy as np
import pytest

import blockruns  # noqa: E402
import frontend
import lane
from lib import prbs
from lib import spice

UI = 62.5e-12


def square(t, period, delay, low=0.0, high=0.7, edge=10e-12):
    """A clock between low and high, rising through its middle at delay + k period."""
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


# phases modulo a UI

def test_wrap_into_half_ui_either_side():
    assert blockruns.wrap(0.6 * UI) == pytest.approx(-0.4 * UI)
    assert blockruns.wrap(-0.6 * UI) == pytest.approx(0.4 * UI)
    assert blockruns.wrap(2.25 * UI) == pytest.approx(0.25 * UI)


def test_circular_mean_across_the_wrap():
    assert blockruns.circular_mean([0.1 * UI, 0.2 * UI, 1.3 * UI]) == pytest.approx(0.2 * UI)
    assert blockruns.circular_mean([0.4 * UI, 0.7 * UI]) == pytest.approx(-0.45 * UI)
    assert blockruns.circular_mean([-0.3 * UI, 3.7 * UI]) == pytest.approx(-0.3 * UI)


def test_circular_mean_of_nothing_fails():
    with pytest.raises(ValueError):
        blockruns.circular_mean([])


@pytest.mark.parametrize("order", [1, -1])
def test_choose_code_takes_the_nearest_in_either_order(order):
    phases = np.array([0.0, 0.10, 0.31, 0.45]) * UI
    centre = 0.30 * UI
    if order < 0:
        phases = phases[::-1]
    code, miss = lane.choose_code(phases, centre)
    assert phases[code] == pytest.approx(0.31 * UI)
    assert miss == pytest.approx(0.01 * UI)


def test_choose_code_sees_through_the_wrap():
    phases = np.array([0.2, -0.48, 0.0]) * UI
    code, miss = lane.choose_code(phases, 0.49 * UI)
    assert code == 1
    assert miss == pytest.approx(0.03 * UI)


def test_choose_code_refuses_a_garbled_phase():
    with pytest.raises(ValueError):
        lane.choose_code(["a", 0.1], 0.0)


# words from the rank

CYCLE = 8 * UI
RISE = 0.3 * CYCLE


def rank_outputs(t, sent, after, edge=20e-12):
    """Output j of a rank taking up sent[k, j] at after[j] past ck2's k-th rise, edge long."""
    outputs = []
    for bit in range(sent.shape[1]):
        change = RISE + np.arange(len(sent)) * CYCLE + after[bit]
        corners = np.concatenate([[0.0], np.ravel(np.column_stack([change, change + edge]))])
        levels = np.concatenate([[sent[0, bit]], np.ravel(np.column_stack(
            [np.concatenate([[sent[0, bit]], sent[:-1, bit]]), sent[:, bit]]))])
        outputs.append(np.interp(t, corners, 0.7 * levels))
    return outputs


def rank_case(after, words=12, seed=5):
    t = np.arange(0, words * CYCLE, 0.5e-12)
    ck2 = square(t, CYCLE, RISE)
    sent = np.random.default_rng(seed).integers(0, 2, size=(words, len(after)))
    return t, ck2, sent, rank_outputs(t, sent, after)


def test_words_reads_at_the_falling_edges():
    t, ck2, sent, outputs = rank_case([80e-12] * 8)
    times, bits, setup = lane.words(t, ck2, outputs, 0.35)
    assert np.allclose(np.mod(times - RISE, CYCLE), CYCLE / 2, rtol=0, atol=0.5e-12)
    assert len(bits) == 12 and np.array_equal(bits, sent)
    # each output crosses its middle 10 ps into its ramp, 90 ps after the rise
    switched = np.any(sent[1:] != sent[:-1], axis=1)
    assert np.allclose(setup[1:][switched], CYCLE / 2 - 90e-12, rtol=0, atol=0.5e-12)
    assert np.all(np.isinf(setup[1:][~switched]))


@pytest.mark.parametrize("order", [1, -1])
def test_words_setup_is_the_latest_transition_of_any_output(order):
    after = [80e-12, 80e-12, 80e-12, 225e-12][::order]
    t, ck2, sent, outputs = rank_case(after, seed=7)
    times, bits, setup = lane.words(t, ck2, outputs, 0.35)
    assert np.array_equal(bits, sent)
    late = int(np.argmax(after))
    switched = sent[1:, late] != sent[:-1, late]
    assert np.allclose(setup[1:][switched], CYCLE / 2 - 235e-12, rtol=0, atol=0.5e-12)
    assert np.min(setup) == pytest.approx(15e-12, abs=0.5e-12)


def test_words_catch_a_rank_on_the_wrong_edge():
    # the rank takes up its bits after ck2's fall, not its rise
    t, ck2, sent, outputs = rank_case([CYCLE / 2 + 40e-12] * 8)
    times, bits, setup = lane.words(t, ck2, outputs, 0.35)
    assert not np.array_equal(bits, sent)
    assert np.array_equal(bits[1:], sent[:-1])
    assert np.min(setup) == pytest.approx(CYCLE - 50e-12, abs=0.5e-12)


def test_words_fail_when_the_outputs_never_switch():
    t = np.arange(0, 12 * CYCLE, 0.5e-12)
    with pytest.raises(spice.SimulationError):
        lane.words(t, square(t, CYCLE, RISE), [np.full_like(t, 0.7)] * 8, 0.35)


def test_words_fails_without_ck2():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(spice.SimulationError):
        lane.words(t, np.zeros_like(t), [np.zeros_like(t)], 0.35)


# edge samples against data

def edge_samples(data, shift, late_share, rng):
    """Edge sample i between data[i + shift] and data[i + shift + 1], late on a share."""
    edges = []
    for i in range(len(data) - shift - 1):
        before, after = data[i + shift], data[i + shift + 1]
        if before == after:
            edges.append(before)
        else:
            edges.append(after if rng.random() < late_share else before)
    return np.array(edges)


@pytest.mark.parametrize("shift,share", [(0, 0.5), (1, 0.2), (2, 0.9)])
def test_edge_balance_finds_shift_and_share(shift, share):
    rng = np.random.default_rng(11)
    data = prbs.prbs7(400, seed=0x35)
    edges = edge_samples(data, shift, share, rng)
    result = lane.edge_balance(edges, data)
    assert result["shift"] == shift
    assert result["errors"] == 0
    assert result["late"] == pytest.approx(share, abs=0.08)


def test_edge_balance_all_late_and_all_early():
    data = prbs.prbs7(254, seed=0x11)
    late = lane.edge_balance(edge_samples(data, 0, 1.0, np.random.default_rng(1)), data)
    early = lane.edge_balance(edge_samples(data, 0, 0.0, np.random.default_rng(1)), data)
    assert late["late"] == 1.0
    assert early["late"] == 0.0


def test_edge_balance_counts_wrong_steady_samples():
    data = prbs.prbs7(254, seed=0x11)
    edges = edge_samples(data, 0, 0.5, np.random.default_rng(2))
    steady = np.flatnonzero(data[:-1] == data[1:])[:3]
    edges[steady] ^= 1
    assert lane.edge_balance(edges, data)["errors"] == 3


def test_edge_balance_refuses_garbled_bits():
    with pytest.raises(ValueError):
        lane.edge_balance(["x", 1], [0, 1, 0])


# divider gap

@pytest.mark.parametrize("lag", [0.5 * UI, 2.5 * UI])
def test_clock_gap_reads_the_lag(lag):
    t = np.arange(0, 3e-9, 0.5e-12)
    data = square(t, 4 * UI, 0.1e-9, -0.3, 0.3)
    edge = square(t, 4 * UI, 0.1e-9 + lag, -0.3, 0.3)
    assert lane.clock_gap(t, data, edge, 0.5e-9, 2.5e-9) == pytest.approx(lag, abs=0.2e-12)


def test_clock_gap_fails_without_edges():
    t = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(spice.SimulationError):
        lane.clock_gap(t, np.full_like(t, -0.3), square(t, 4 * UI, 0), 0.5e-9, 2.5e-9)


# switching point from the run through the channel

def sweep_case(delta, latency_cycles=2, vernier=blockruns.CROSSING_VERNIER, edge=40e-12):
    """PRBS7 bits at UI + vernier with slow edges, latch clock crossings every UI from 10 ps,
    output j deciding at crossing 4k + j plus delta[j] and showing the bit latency_cycles 4 GHz
    cycles later."""
    ui = UI + vernier
    times, p, n = prbs.waveform(prbs.prbs7(300, seed=0x7F), 0.4, 0.0, edge=edge, ui=ui)
    t = np.arange(0, times[-1], 0.25e-12)
    vdiff = np.interp(t, times, p - n)
    edges = 10e-12 + np.arange(int(t[-1] / UI)) * UI
    outputs = []
    for j, offset in enumerate(delta):
        instants = edges[j::4] + offset
        instants = instants[instants + (latency_cycles + 1) * 4 * UI < t[-1]]
        decided = (np.interp(instants, t, vdiff) > 0).astype(float)
        # each output changes 30 ps after its crossing, latency_cycles later, with 15 ps ramps
        change = instants - offset + latency_cycles * 4 * UI + 30e-12
        corners = np.concatenate([[0.0], np.ravel(np.column_stack([change, change + 15e-12]))])
        levels = np.concatenate([[0.0], np.ravel(np.column_stack(
            [np.concatenate([[0.0], decided[:-1]]), decided]))])
        outputs.append(0.7 * np.interp(t, corners, levels))
    return t, vdiff, edges, outputs


@pytest.mark.parametrize("delta", [-5e-12, 8e-12])
def test_fit_switching_recovers_the_offset(delta):
    t, vdiff, edges, outputs = sweep_case([delta] * 4)
    offset, matched = blockruns.fit_switching(t, vdiff, edges, outputs, 0.35, span=UI / 4)
    # a reading whose instant falls on a crossing may go either way between the two grids
    assert matched > 0.98
    assert offset == pytest.approx(delta, abs=1.0e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_switching_splits_unequal_outputs(order):
    delta = [-6e-12, -6e-12, 2e-12, 2e-12][::order]
    t, vdiff, edges, outputs = sweep_case(delta)
    offset, matched = blockruns.fit_switching(t, vdiff, edges, outputs, 0.35, span=UI / 4)
    assert matched < 1.0
    assert -6e-12 <= offset <= 2e-12


def test_crossing_code_puts_the_data_samplers_in_the_eye_middle():
    phases = np.mod(np.arange(64) * UI / 32, UI)
    # an eye middle 20 ps after a launch, a switching point 4 ps before the clock's crossing
    code = blockruns.crossing_code(phases, -4e-12, 20e-12)
    target = blockruns.wrap(blockruns.frontend.TX_DELAY + 20e-12)
    assert abs(blockruns.wrap(phases[code] - 4e-12 - target)) <= UI / 64


def test_fit_switching_fails_on_a_stuck_output():
    t, vdiff, edges, outputs = sweep_case([0.0] * 4)
    with pytest.raises(spice.SimulationError):
        blockruns.fit_switching(t, vdiff, edges, outputs[:3] + [np.full_like(t, 0.1)], 0.35)


# the deck's step control and ngspice's counts

def test_tran_line_puts_the_largest_step_fourth():
    lines = lane.tran_lines(15e-9, step="1p", tmax=5e-12, reltol=3e-3)
    assert lines == [".options klu", ".options reltol=0.003", ".options rshunt=1e+11",
                     ".tran 1p 1.5e-08 0 5e-12"]


def test_tran_line_without_largest_step_tolerance_or_shunt():
    assert lane.tran_lines(2e-9, step="2p", tmax=0, reltol=0, rshunt=0) == \
        [".options klu", ".tran 2p 2e-09"]


@pytest.mark.parametrize("peak", [0.5e-9, 2.49e-9, 2.505e-9, 4.6e-9, 9e-9])
def test_clocks_start_on_whole_words_and_lead_the_compared_bits(peak):
    start = lane.clock_start(peak)
    arrival = frontend.TX_DELAY + lane.SETTLE_BITS * UI + peak - UI / 2
    words = start / lane.WORD
    assert lane.WORD == pytest.approx(32 * UI)
    assert words == pytest.approx(round(words), abs=1e-9) and start >= 0
    assert arrival - start >= lane.CLOCK_LEAD
    assert start == 0 or arrival - start < lane.CLOCK_LEAD + lane.WORD


def test_clocks_start_two_words_late_at_the_boards_latency():
    # the first bits spend about 2.5 ns from launch to the samplers (2.35 ns on the lossless line)
    assert lane.clock_start(2.497e-9) == pytest.approx(2e-9)


RUSAGE = """Total iterations = 190427
Transient iterations = 190380
Circuit Equations = 9121
Transient timepoints = 61234
Accepted timepoints = 58000
Rejected timepoints = 3234
Transient iterations for the last time point = 3
"""


def test_counts_read_from_rusage():
    assert lane.ngspice_counts("Note: run\n" + RUSAGE) == {
        "points": 61234, "accepted": 58000, "rejected": 3234, "iterations": 190380}


@pytest.mark.parametrize("log", [RUSAGE.replace("Rejected timepoints = 3234\n", ""),
                                 RUSAGE + "Transient timepoints = 2\n", ""])
def test_counts_fail_on_a_missing_or_repeated_line(log):
    with pytest.raises(spice.SimulationError):
        lane.ngspice_counts(log)


# the front end's eye on the lane's trace

def received(bits, delay, isi=0.0, edge=15e-12):
    """dp - dn of bits launched at frontend.TX_DELAY, arriving delay later at +-0.2 V, with isi
    of the bit before, held 2 ns after the last bit."""
    times, p, n = prbs.waveform(bits, 0.4, 0.0, edge=edge, delay=frontend.TX_DELAY + delay)
    t = np.append(times, times[-1] + 2e-9)
    v = np.append(p - n, p[-1] - n[-1])
    grid = np.arange(0.0, t[-1], 0.25e-12)
    main = np.interp(grid, t, v)
    return grid, main + isi * np.interp(grid - UI, t, v, left=v[0])


@pytest.mark.parametrize("delay", [1234.4e-12, 2501.0e-12])
def test_front_eye_of_a_clean_stream(delay):
    bits = prbs.prbs7(300, seed=frontend.SEED)
    t, vdiff = received(bits, delay)
    front = lane.front_eye(t, vdiff, bits, 48)
    assert front["latency"] == pytest.approx(delay + UI / 2, abs=1e-12)
    assert front["middle"] == pytest.approx(delay + UI / 2, abs=0.5e-12)
    assert front["centre"] == pytest.approx(
        blockruns.wrap(frontend.TX_DELAY + delay + UI / 2), abs=0.5e-12)
    assert front["eye"]["height"] == pytest.approx(0.4, abs=1e-6)
    assert front["eye"]["width_ui"] == pytest.approx(1.0, abs=0.01)


def test_front_eye_height_less_the_isi():
    # the bit before adds a quarter of its level: the eye closes by twice that
    bits = prbs.prbs7(300, seed=frontend.SEED)
    t, vdiff = received(bits, 2501.0e-12, isi=0.25)
    front = lane.front_eye(t, vdiff, bits, 48)
    assert front["eye"]["height"] == pytest.approx(0.3, abs=1e-3)
    assert front["latency"] == pytest.approx(2501.0e-12 + UI / 2, abs=0.1 * UI)


def test_front_eye_needs_a_prbs_period_of_bits():
    bits = prbs.prbs7(170, seed=frontend.SEED)
    t, vdiff = received(bits, 2501.0e-12)
    with pytest.raises(ValueError):
        lane.front_eye(t, vdiff, bits, 48)


def test_front_eye_of_an_inverted_stream_fails():
    bits = prbs.prbs7(300, seed=frontend.SEED)
    t, vdiff = received(bits, 2501.0e-12)
    with pytest.raises(ValueError):
        lane.front_eye(t, -vdiff, bits, 48)


# the logic's code against the centring code, and the edge samplers on the lane's own input

@pytest.mark.parametrize("code, centre, error", [(55, 22, 1), (13, 45, 0), (0, 31, 1),
                                                 (31, 0, -1), (6, 10, -4), (16, 0, -16)])
def test_code_error_compares_modulo_a_ui(code, centre, error):
    assert lane.code_error(code, centre) == error


def edge_case(true_offset, isi=0.25):
    """The received stream with ISI, so that the crossings spread; edge samples at the box
    window's reading, true_offset from the crossing of a bit's middle plus half a UI."""
    from model import window
    bits = prbs.prbs7(300, seed=frontend.SEED)
    delay = 2501.0e-12
    t, vdiff = received(bits, delay, isi=isi, edge=40e-12)
    box = window.Window.box(10e-12)
    first, shift = 60, 0
    data = bits[first:first + 128]
    expected = delay + UI / 2 + UI / 2
    instants = frontend.TX_DELAY + (first + np.arange(127)) * UI + expected + true_offset
    edges = (box.average(t, vdiff, instants) > 0).astype(int)
    return t, vdiff, box, edges, data, first, shift, expected


# the stream's crossings, averaged by the box, fall at 0 and 6 ps from the expected instant
@pytest.mark.parametrize("true_offset", [0.0, 1e-12, 4e-12])
def test_edge_instant_brackets_the_samplers(true_offset):
    t, vdiff, box, edges, data, first, shift, expected = edge_case(true_offset)
    found = lane.edge_instant(t, vdiff, box, edges, data, first, shift, expected)
    assert found["matched"] == 1.0 and found["closed"]
    assert found["low"] - lane.EDGE_GRID <= true_offset <= found["high"] + lane.EDGE_GRID
    assert found["high"] - found["low"] < 6e-12


@pytest.mark.parametrize("true_offset", [-3e-12, 20e-12])
def test_edge_instant_beyond_every_crossing_is_open(true_offset):
    t, vdiff, box, edges, data, first, shift, expected = edge_case(true_offset)
    found = lane.edge_instant(t, vdiff, box, edges, data, first, shift, expected)
    assert not found["closed"]
    assert found["low"] - lane.EDGE_GRID <= true_offset <= found["high"] + lane.EDGE_GRID


def test_edge_instant_needs_transitions():
    t, vdiff, box, edges, data, first, shift, expected = edge_case(0.0)
    with pytest.raises(ValueError):
        lane.edge_instant(t, vdiff, box, edges[:4], data[:5], first, shift, expected)


# the start-up residue, bit k against bit k + 127 (design review R59)

RAMP = 15e-12 / 0.8  # the 0 to 100 % time of received()'s edges, 0.4 V


def with_startup(t, v, cut, offset):
    """v with offset added before cut: a start that has not settled."""
    return v + np.where(t < cut, offset, 0.0)


def test_period_residue_of_a_settled_stream_is_nil():
    bits = prbs.prbs7(400, seed=frontend.SEED)
    delay = 2501.0e-12
    t, v = received(bits, delay)
    found = blockruns.period_residue(t, v, bits, 44, 128, delay + UI / 2)
    assert found["pairs"] == 128 and found["crossing_pairs"] > 50
    assert abs(found["value_low"]) < 1e-9 and abs(found["value_high"]) < 1e-9
    assert found["crossing_worst"] < 1e-15


def test_period_residue_reads_a_start_offset_and_the_crossings_it_moves():
    # 3 mV on every bit whose middle falls before the cut: against its partner 127 bits later,
    # +3 mV, or 0 where both lie after the cut; each crossing moves by 3 mV over the edge's slope
    bits = prbs.prbs7(400, seed=frontend.SEED)
    delay = 2501.0e-12
    t, v = received(bits, delay)
    cut = frontend.TX_DELAY + 100 * UI + delay + UI / 2
    found = blockruns.period_residue(t, with_startup(t, v, cut, 3e-3), bits, 44, 128,
                                     delay + UI / 2)
    assert found["value_high"] == pytest.approx(3e-3, abs=1e-9)
    assert found["value_low"] == pytest.approx(0.0, abs=1e-9)
    assert found["crossing_worst"] == pytest.approx(3e-3 / (0.4 / RAMP), rel=1e-3)
    assert "128 bits: value +0.00 to +3.00 mV" in blockruns.residue_text(found)


def test_period_residue_counts_only_bits_whose_partner_the_trace_holds():
    # 260 bits launched: bits from 44 with a partner whose middle and crossing lie in the trace
    bits = prbs.prbs7(260, seed=frontend.SEED)
    delay = 1234.4e-12
    t, v = received(bits, delay)
    t, v = t[t < frontend.TX_DELAY + 200 * UI + delay], v[t < frontend.TX_DELAY + 200 * UI + delay]
    found = blockruns.period_residue(t, v, bits, 44, 128, delay + UI / 2)
    # the partner k + 127 must have its middle plus a UI before the trace's end: k + 127 <= 198
    assert found["pairs"] == 198 - 127 - 44 + 1
    none = blockruns.period_residue(t, v, bits, 150, 10, delay + UI / 2)
    assert none["pairs"] == 0 and none["value_low"] is None and none["crossing_worst"] is None
    assert "no bit has a partner" in blockruns.residue_text(none)


def test_period_residue_refuses_a_garbled_trace():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        blockruns.period_residue(t, np.zeros(5), [0, 1] * 100, 0, 10, 0.0)
    with pytest.raises(ValueError):
        blockruns.period_residue(t, np.zeros_like(t), [0, 1] * 100, 0, 0, 0.0)


# the response's fit run (R55)

def test_the_fit_run_sends_no_prbs7_and_its_stretches_hold_the_short_patterns():
    bits = blockruns.fit_bits()
    for start, count, size, least in ((blockruns.FIT_FIRST, blockruns.FIT_BITS, 6, 64),
                                      (blockruns.CHECK_FIRST, blockruns.CHECK_BITS, 5, 31)):
        stretch = bits[start:start + count]
        assert len(stretch) == count
        patterns = {tuple(stretch[k:k + size]) for k in range(len(stretch) - size + 1)}
        assert len(patterns) >= least
        # not PRBS7 (b[n] = b[n-6] xor b[n-7]) anywhere in the stretch
        assert np.mean(stretch[7:] == stretch[1:-6] ^ stretch[:-7]) < 0.75
    assert blockruns.CHECK_FIRST == blockruns.FIT_FIRST + blockruns.FIT_BITS
    assert np.array_equal(bits, prbs.prbs15(len(bits), seed=blockruns.FIT_SEED))
