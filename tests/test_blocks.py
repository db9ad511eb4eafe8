import json
import pathlib
import re

import numpy as np
import pytest

import blockruns
import blocks
import frontend
from lib import decks

UI = 62.5e-12
ROOT = pathlib.Path(__file__).resolve().parents[1]


def bump(t, centre=150e-12, width=20e-12, height=0.2):
    return height * np.exp(-0.5 * ((t - centre) / width) ** 2)


def lone_bits(pulse, launch=50e-12, stop=1.5e-9, even=0.3):
    """Runs of a lone one among zeros and a lone zero among ones around a known pulse, with an
    even-order part that the half sum must cancel."""
    t = np.arange(0, stop, 0.5e-12)
    p = pulse(t - launch)
    extra = even * p ** 2
    return (t, -0.1 + p + extra), (t, 0.3 - p + extra)


# pulse response

def test_pulse_response_is_the_half_sum_of_the_deviations():
    one, zero = lone_bits(bump)
    response = blocks.pulse_response(one, zero, 50e-12, 1e-12)
    grid = response["pulse_start"] + 1e-12 * np.arange(len(response["pulse"]))
    assert np.max(np.abs(response["pulse"] - bump(grid))) < 1e-6
    assert response["baseline"] == pytest.approx(-0.1)
    assert response["peak"] == pytest.approx(0.2, rel=1e-3)
    assert response["peak_time"] == pytest.approx(150e-12, abs=1e-12)
    # cut where the bump falls below 0.1 % of its peak: 3.717 widths either side
    assert response["pulse_start"] == pytest.approx(150e-12 - 3.717 * 20e-12, abs=2e-12)
    assert grid[-1] == pytest.approx(150e-12 + 3.717 * 20e-12, abs=2e-12)


def test_pulse_response_refuses_swapped_runs():
    one, zero = lone_bits(bump)
    with pytest.raises(ValueError):
        blocks.pulse_response(zero, one, 50e-12, 1e-12)


def test_pulse_response_refuses_a_run_cut_in_its_tail():
    one, zero = lone_bits(bump, stop=270e-12)
    with pytest.raises(ValueError):
        blocks.pulse_response(one, zero, 50e-12, 1e-12)


def test_pulse_response_refuses_a_run_with_nothing_before_the_launch():
    one, zero = lone_bits(bump)
    with pytest.raises(ValueError):
        blocks.pulse_response(one, zero, 0.0, 1e-12)


def test_pulse_response_refuses_nan():
    one, zero = lone_bits(bump)
    v = one[1].copy()
    v[100] = np.nan
    with pytest.raises(ValueError):
        blocks.pulse_response((one[0], v), zero, 50e-12, 1e-12)


def test_waveform_superposes_the_pulse_on_the_launch_grid():
    response = {"pulse": [0.0, 1.0, 0.5, 0.0], "pulse_start": 10e-12, "pulse_step": 10e-12,
                "baseline": -0.2}
    t = np.array([0.0, 20e-12, 30e-12, 20e-12 + 2 * UI, 30e-12 + 2 * UI])
    v = blocks.waveform(response, [1, 0, 1], t, 0.0)
    assert np.allclose(v, [-0.2, 0.8, 0.3, 0.8, 0.3])
    v = blocks.waveform(response, [1, 1, 0], t, 0.0)
    assert v[1] == pytest.approx(0.8)


# clock chain

def square(t, period, delay, edge=10e-12):
    """A clock between -1 and 1 rising through 0 at delay + k period."""
    phase = np.mod(t - delay + edge / 2, period)
    return 2 * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)) - 1


def test_sampler_crossings_name_each_sampler():
    t = np.arange(0, 1e-9, 0.25e-12)
    # k0 - k180 rises at 10 ps (k180 falls: q3) and falls at 135 ps (k0 falls: q1); k90 - k270
    # a UI later
    pair_0 = square(t, 4 * UI, 10e-12)
    pair_90 = square(t, 4 * UI, 10e-12 + UI)
    q0, q1, q2, q3 = blocks.sampler_crossings(t, pair_0, pair_90)
    assert np.mod(q1[0], 4 * UI) == pytest.approx(135e-12, abs=0.1e-12)
    assert np.mod(q2[0], 4 * UI) == pytest.approx(135e-12 + UI, abs=0.1e-12)
    assert np.mod(q3[0], 4 * UI) == pytest.approx(10e-12, abs=0.1e-12)
    assert np.mod(q0[0], 4 * UI) == pytest.approx(10e-12 + UI, abs=0.1e-12)


def sweep_crossings(phases, skew, starts, delay=0.0):
    """Each of 8 samplers' crossings: sampler s at phase + skew[s] + s UI modulo 4 UI, taking
    each code's phase `delay` after its step."""
    crossings = []
    for s in range(8):
        times = np.arange(0, starts[-1] + 6 * UI, 4 * UI) + (s % 4) * UI
        k = np.maximum(np.searchsorted(starts, times - delay) - 1, 0)
        crossings.append(times + phases[k] + skew[s])
    return crossings


def test_settled_instants_and_phases():
    starts = 1e-9 + 5 * UI * np.arange(4)
    stops = starts + 5 * UI
    phases = np.array([3, 5, 7, 9]) * 1e-12
    skew = np.array([1.0, -1.0, 0.5, -0.5, 2.0, -2.0, 0.0, 0.0]) * 1e-12
    crossings = sweep_crossings(phases, skew, starts, delay=40e-12)
    instants = blocks.settled_instants(crossings, stops, UI / 4)
    assert np.allclose(blocks.wrap(instants - phases[:, None] - skew[None, :]), 0, atol=1e-15)
    data = blocks.side_phases(instants[:, :4], 2e-12, 50e-12)
    assert np.allclose(data, np.mod(phases + 2e-12 - 50e-12, UI))
    found, spread = blocks.skews(instants)
    assert np.allclose(found, skew, atol=1e-15)
    assert spread == pytest.approx(0.0, abs=1e-15)


def test_skews_both_orders():
    instants = np.array([[0.0, UI + 1e-12, 2 * UI - 3e-12, 3 * UI + 2e-12] * 2,
                         [2e-12, UI + 1e-12, 2 * UI - 3e-12, 3 * UI + 4e-12] * 2])
    found, spread = blocks.skews(instants)
    # the circular mean is the plain mean to 0.02 ps here
    assert np.allclose(found[:4], [0.5e-12, 0.5e-12, -3.5e-12, 2.5e-12], atol=0.02e-12)
    assert spread == pytest.approx(1e-12)
    found, spread = blocks.skews(instants[::-1])
    assert np.allclose(found[:4], [0.5e-12, 0.5e-12, -3.5e-12, 2.5e-12], atol=0.02e-12)
    assert spread == pytest.approx(1e-12)


def test_skews_refuse_a_short_row():
    with pytest.raises(ValueError):
        blocks.skews(np.zeros((4, 7)))


def test_settled_instants_take_the_last_crossing_at_the_cycle_edge():
    stops = np.array([2e-9])
    # a crossing 0.1 ps before the cycle that ends at the stop plus lag, the next 0.1 ps after
    edge = stops[0] + UI / 4 - 4 * UI
    crossings = [np.array([edge - 4 * UI - 0.1e-12, edge - 0.1e-12, edge + 4 * UI + 0.1e-12])]
    instants = blocks.settled_instants(crossings, stops, UI / 4)
    assert instants[0, 0] == pytest.approx(edge - 0.1e-12)


def test_settled_instants_fail_on_a_missing_crossing():
    starts = 1e-9 + 5 * UI * np.arange(3)
    crossings = sweep_crossings(np.zeros(3), np.zeros(8), starts)
    crossings[5] = crossings[5][crossings[5] < starts[1]]
    with pytest.raises(ValueError):
        blocks.settled_instants(crossings, starts + 5 * UI, UI / 4)


def stepped_crossings(starts, spans):
    """Each of 8 samplers' crossings, one a cycle, a crossing every half UI from 3 ps after
    the steps' grid (data and edge in turn); a code reaches the crossings 20 ps after its step
    and they are spans[k][0] early until spans[k][1] after the step."""
    grid = starts[0] - 4 * UI + 3e-12 + np.arange(2 * (len(starts) * 8 + 8)) * UI / 2
    crossings = []
    for s in range(8):
        times = grid[(s % 4) * 2 + s // 4::8]
        k = np.searchsorted(starts + 20e-12, times, side="right") - 1
        size = np.array([spans[max(i, 0)][0] for i in k])
        span = np.array([spans[max(i, 0)][1] for i in k])
        late = times - starts[np.maximum(k, 0)]
        crossings.append(times - np.where((k > 0) & (late < span), size, 0.0))
    return crossings


@pytest.mark.parametrize("order", [1, -1])
def test_settle_time_is_the_worst_step(order):
    starts = 1e-9 + 8 * UI * np.arange(3)
    stops = starts + 8 * UI
    # code 1 is 2 ps off for 70 ps after its step, code 2 1 ps off for 150 ps
    spans = [(0.0, 0.0), (2e-12, 70e-12), (1e-12, 150e-12)]
    if order < 0:
        spans = [spans[0], spans[2], spans[1]]
    crossings = stepped_crossings(starts, spans)
    instants = blocks.settled_instants(crossings, stops, UI / 4)
    settle = blocks.settle_time(crossings, instants, starts, stops, UI / 4)
    # the first crossing 150 ps or more after code 2's step: 3 ps + 5 half UIs
    assert settle == pytest.approx(3e-12 + 5 * UI / 2, abs=1e-15)


def test_settle_time_of_steps_within_tolerance_is_zero():
    starts = 1e-9 + 8 * UI * np.arange(3)
    crossings = stepped_crossings(starts, [(0.0, 0.0), (0.4e-12, 70e-12), (-0.4e-12, 90e-12)])
    instants = blocks.settled_instants(crossings, starts + 8 * UI, UI / 4)
    assert blocks.settle_time(crossings, instants, starts, starts + 8 * UI, UI / 4) == 0.0


def test_settle_time_fails_when_the_dwell_is_too_short_to_see_it():
    # a dwell of 5 UI shows a sampler twice only from 1.25 UI after the step
    starts = 1e-9 + 5 * UI * np.arange(3)
    stops = starts + 5 * UI
    crossings = stepped_crossings(starts, [(0.0, 0.0), (1e-12, 60e-12), (1e-12, 100e-12)])
    instants = blocks.settled_instants(crossings, stops, UI / 4)
    with pytest.raises(ValueError):
        blocks.settle_time(crossings, instants, starts, stops, UI / 4)


def test_clock_start():
    t = np.arange(0, 2e-9, 0.5e-12)
    div_rst = np.where(t < 300e-12, 0.7, 0.0)
    ck2 = np.where(t < 1.1e-9, 0.0, 0.35 + 0.35 * square(t, 500e-12, 1.1e-9))
    assert blocks.clock_start(t, div_rst, ck2, 0.35) == pytest.approx(800e-12, abs=1e-12)


def test_clock_start_fails_without_a_release_or_a_clock():
    t = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(ValueError):
        blocks.clock_start(t, np.full(len(t), 0.7), square(t, 500e-12, 1e-9), 0.0)
    with pytest.raises(ValueError):
        blocks.clock_start(t, np.where(t < 300e-12, 0.7, 0.0), np.zeros(len(t)), 0.35)


# samplers

LEVELS = np.array([0.25, 0.5, 1, 2, 4, 8]) * 1e-3


@pytest.mark.parametrize("order", [1, -1])
def test_least_resolved(order):
    levels = np.concatenate([LEVELS, -LEVELS])
    correct = np.abs(levels) > 0.6e-3
    correct[levels == -2e-3] = False
    if order < 0:
        levels, correct = levels[::-1], correct[::-1]
    assert blocks.least_resolved(levels, correct) == pytest.approx(4e-3)
    assert blocks.least_resolved(levels, np.abs(levels) > 0.6e-3) == pytest.approx(1e-3)
    assert blocks.least_resolved(levels, np.ones(len(levels), bool)) == pytest.approx(0.25e-3)


def test_least_resolved_fails_when_the_largest_is_wrong():
    levels = np.concatenate([LEVELS, -LEVELS])
    with pytest.raises(ValueError):
        blocks.least_resolved(levels, levels != -8e-3)
    with pytest.raises(ValueError):
        blocks.least_resolved(levels, np.ones(3, bool))


def gaussian_table(times, centre, sigma):
    """Decisions of a linear sampler with a Gaussian window: one while the share of the
    window after the step exceeds r."""
    from math import erf
    after = np.array([0.5 * (1 - erf((x - centre) / (sigma * np.sqrt(2)))) for x in times])
    return {r: (after > r).astype(int) for r in (0.1, 0.5, 0.9)}


def flips(times, table):
    return {r: blocks.flip_time(times, decisions) for r, decisions in table.items()}


def test_window_points_of_a_gaussian_window():
    times = np.arange(-40, 21) * 1e-12
    points = blocks.window_points(flips(times, gaussian_table(times, -5.3e-12, 4e-12)))
    assert points["p50"] == pytest.approx(-5.3e-12, abs=0.5e-12)
    assert points["p10"] == pytest.approx(-5.3e-12 - 1.2816 * 4e-12, abs=0.5e-12)
    assert points["p90"] == pytest.approx(-5.3e-12 + 1.2816 * 4e-12, abs=0.5e-12)
    assert points["aperture"] == pytest.approx(2.563 * 4e-12, abs=1e-12)


def test_window_points_refuse_swapped_shares():
    times = np.arange(-40, 21) * 1e-12
    found = flips(times, gaussian_table(times, -5e-12, 4e-12))
    found[0.1], found[0.9] = found[0.9], found[0.1]
    with pytest.raises(ValueError):
        blocks.window_points(found)
    del found[0.5]
    with pytest.raises(ValueError):
        blocks.window_points(found)


def test_flip_time_refuses_garbled_decisions():
    times = np.arange(5) * 1e-12
    assert blocks.flip_time(times, [1, 1, 0, 0, 0]) == pytest.approx(1.5e-12)
    with pytest.raises(ValueError):
        blocks.flip_time(times, [1, 0, 1, 0, 0])
    with pytest.raises(ValueError):
        blocks.flip_time(times, [0, 0, 1, 1, 1])
    with pytest.raises(ValueError):
        blocks.flip_time(times, [1, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        blocks.flip_time(times, [1, 1, 2, 0, 0])


# parameter file

class FakeBench:
    corner = {"name": "tt"}
    board = ROOT / "channel" / "board.sp"


def fake_blocks():
    from model import response, window
    made = response.Response(UI, 2.4e-9, np.zeros((64, 8)), np.zeros((64, 2)), np.zeros((64, 18)))
    return {"response": {"response": made, "waveform": made, "fit": {"first": 40, "last": 166},
                         "window": window.Window.measured({0.1: -27e-12, 0.5: -6e-12, 0.9: 2e-12})},
            "offset_seed": 1, "data_phase": np.linspace(0, UI, 64, endpoint=False),
            "edge_phase": np.linspace(0, UI, 64, endpoint=False), "sampler_skew": np.zeros(8),
            "sampler_offset": np.zeros(8), "offset_sigma": 3e-3, "sensitivity": 1e-3,
            "aperture": 10e-12, "pi_settle": 150e-12, "bias_settle": 3e-9,
            "clock_start": 0.8e-9, "ohms": [(50.0, 50.1)] * 16, "points": {}, "offset": -4e-12,
            "edge_offset": -2e-12,
            "replica_margin": [4e-3 * (k - 6.5) for k in range(16)]}


def test_write_params_has_exactly_the_readme_keys(tmp_path):
    path = tmp_path / "model.json"
    blockruns.write_params(FakeBench(), fake_blocks(), path)
    params = json.loads(path.read_text())
    readme = (ROOT / "model" / "README.md").read_text()
    keys = re.findall(r"^\| `(\w+)` \|", readme, re.MULTILINE)
    assert sorted(params) == sorted(keys)
    assert "generated" in params["source"] and "schematic" in params["source"]
    assert len(params["term_ohms"]) == 16 and params["term_ohms"][3] == [50.0, 50.1]
    assert "switching points through the channel, -4.00 ps (data) and -2.00 ps (edge)" in \
        params["source"]


def test_write_params_without_the_switching_run_says_so(tmp_path):
    blocks = dict(fake_blocks(), points=None)
    blockruns.write_params(FakeBench(), blocks, tmp_path / "model.json")
    source = json.loads((tmp_path / "model.json").read_text())["source"]
    assert "leave out the switching point" in source


def test_write_params_file_loads_in_the_model(tmp_path):
    import model.params
    path = tmp_path / "model.json"
    blockruns.write_params(FakeBench(), fake_blocks(), path)
    params = model.params.load(path)
    assert params.response_reference == pytest.approx(2.4e-9)
    assert np.shape(params.response_post) == (64, 18)
    assert params.window == pytest.approx((-26.25e-12, -21e-12, 0.0, 8e-12, 10e-12))
    assert len(params.data_phase) == 64 and params.term_ohms[0] == (50.0, 50.1)


def test_write_params_refuses_a_short_list_or_a_nan(tmp_path):
    short = fake_blocks()
    short["data_phase"] = short["data_phase"][:63]
    with pytest.raises(ValueError):
        blockruns.write_params(FakeBench(), short, tmp_path / "short.json")
    broken = fake_blocks()
    broken["offset_sigma"] = float("nan")
    with pytest.raises(ValueError):
        blockruns.write_params(FakeBench(), broken, tmp_path / "nan.json")
    assert not (tmp_path / "short.json").exists() and not (tmp_path / "nan.json").exists()


# decks

def test_edge_side_turns_the_data_core(tmp_path):
    bench = decks.Bench("tt", tmp_path)
    lines = bench.edge_side()
    core = [line for line in lines if line.startswith("xpiq ")]
    assert len(core) == 1 and core[0].startswith("xpiq cqp cqn cin cip ")
    assert " pqp pqn " in core[0] and " pip pin " not in core[0]
    assert any(line.startswith("xdiv_e bqp bqn rsti rstq ") for line in lines)
    assert any(line.startswith("xrank_e ") and " rsti ck2 ck2e " in line for line in lines)


def test_edge_side_refuses_a_data_core_it_cannot_read(tmp_path, monkeypatch):
    bench = decks.Bench("tt", tmp_path)
    monkeypatch.setattr(bench, "data_side", lambda: ["xpii cin cip cqp cqn pip pin clk_pi"])
    with pytest.raises(ValueError):
        bench.edge_side()


# the clock runs' rank2 and the sweep's codes

def test_rank_clock_section_keeps_what_ck4_drives_and_leaves_out_the_capture(tmp_path):
    import demux
    bench = decks.Bench("tt", tmp_path)
    lines = demux.rank_clock_section(bench.data_side())
    instances = [line for line in lines if line.startswith("xrank_d ")]
    assert len(instances) == 1 and instances[0].endswith(" rank2_clock")
    assert not any(line.split()[-1] == "rank2" for line in lines if line.startswith("x"))
    # the rank's outputs lose their loads; the nets of the chain keep theirs
    assert not any(line.split()[1] == "d0" for line in lines if line.startswith("c"))
    assert "cw_ck2 ck2 0 {cwire}" in lines and "cw_k180_d k180_d 0 {cwire}" in lines
    start = lines.index(next(line for line in lines if line.startswith(".subckt rank2_clock ")))
    body = lines[start:lines.index(".ends", start)]
    devices = [line.split() for line in body if line.startswith("n")]
    gates = {words[2] for words in devices}
    assert "ck4" in gates and not gates & {"cki", "q0", "q1", "q2", "q3", "ckp", "ckn"}
    assert {"ck2", "c4n", "c4p"} <= {words[1] for words in devices}
    rank2 = (ROOT / "circuits" / "rank2.sp").read_text().splitlines()
    assert body[0].split()[2:] == next(line for line in rank2
                                       if line.startswith(".subckt rank2 ")).split()[2:]
    ck4_devices = [line.split()[0] for line in rank2 if line.startswith("n")
                   and line.split()[2] == "ck4"]
    assert ck4_devices and all(any(words[0] == name for words in devices)
                               for name in ck4_devices)


def test_rank_clock_section_refuses_lines_without_a_rank():
    import demux
    with pytest.raises(ValueError):
        demux.rank_clock_section(["xbufi pip pin idle bip bin vdd 0 clk_buf"])


def test_codes_32_to_63_are_codes_0_to_31_with_both_signs_turned(tmp_path):
    import pi
    for code in range(blockruns.SWEPT_CODES):
        low, high = pi.code_levels(code, tmp_path), pi.code_levels(code + 32, tmp_path)
        assert {k: v for k, v in low.items() if k.startswith("pi_t")} == \
            {k: v for k, v in high.items() if k.startswith("pi_t")}
        assert high["pi_si"] == 1 - low["pi_si"] and high["pi_sq"] == 1 - low["pi_sq"]
    assert 2 * blockruns.SWEPT_CODES == blockruns.CODES


@pytest.mark.parametrize("flip", [1, 3, 4, 5, 17, 31, 32])
def test_coarse_to_fine_finds_the_flip_of_the_whole_grid(flip):
    import demux
    length, runs = 33, []
    flips = {0: flip, 1: max(1, flip - 1)}

    def decide(requests):
        runs.append(requests)
        return {key: {i: int(i < flips[key]) for i in indices}
                for key, indices in requests.items()}

    found = demux.coarse_to_fine({0: length, 1: length - 1}, 4, decide)
    for key, (indices, decisions) in found.items():
        assert indices == sorted(set(indices))
        changes = [k for k in range(len(decisions) - 1) if decisions[k] != decisions[k + 1]]
        assert len(changes) == 1
        k = changes[0]
        assert indices[k + 1] == indices[k] + 1 == flips[key]
    assert len(runs) <= 2
    assert sum(len(i) for run in runs for i in run.values()) < 2 * length / 2


def test_coarse_to_fine_refuses_a_grid_that_does_not_flip_once():
    import demux
    from lib import spice
    with pytest.raises(spice.SimulationError):
        demux.coarse_to_fine({0: 20}, 4, lambda r: {k: {i: 1 for i in v} for k, v in r.items()})
    with pytest.raises(spice.SimulationError):
        demux.coarse_to_fine({0: 20}, 4,
                             lambda r: {k: {i: int(4 <= i < 12) for i in v} for k, v in r.items()})


def test_output_lows_read_the_lower_output_at_the_end_of_each_phase():
    import demux
    from lib import spice
    period = 250e-12
    t = np.arange(0, 4 * period, 0.5e-12)
    # tracks in the first half of each period, holds in the second
    clock = np.where(np.mod(t, period) < period / 2, 0.5, -0.5)
    # q low at 0.12 V in track and 0.20 V in hold, 0.5 ps behind the clock; qb high; the second
    # latch 10 mV higher
    track = np.mod(t - 0.5e-12, period) < period / 2
    q = [np.where(track, 0.12, 0.20), np.where(track, 0.13, 0.21)]
    qb = [np.full(t.shape, 0.6), np.full(t.shape, 0.6)]
    found = demux.output_lows(t, clock, q, qb, after=0.0)
    assert found["demux_out_low_track_min_v"] == pytest.approx(0.12, abs=1e-3)
    assert found["demux_out_low_track_max_v"] == pytest.approx(0.13, abs=1e-3)
    # the hold's mean holds the 0.5 ps of track level after the crossing
    assert found["demux_out_low_hold_min_v"] == pytest.approx(0.20, abs=1e-3)
    assert found["demux_out_low_hold_max_v"] == pytest.approx(0.21, abs=1e-3)
    with pytest.raises(spice.SimulationError):
        demux.output_lows(t, clock, q, qb, after=t[-1] - period)


def test_smooth_clocks_give_the_pulse_sources_waveforms_in_ngspice(tmp_path):
    import shutil
    import subprocess
    from lib import clocks
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pulses = clocks.quadrature()
    smooth = clocks.smooth(pulses)
    assert len(smooth) == len(pulses) == 8
    assert sum(line.startswith("b") for line in smooth) == 4
    assert [line for line in smooth if line.startswith("r")] == \
        [line for line in pulses if line.startswith("r")]
    renamed = [line.replace("_s ", "_b ", 1).replace("_s 0 ", "_b 0 ")
               for line in smooth if line.startswith("b")]
    loads = [f"r{k} {net}_{side} 0 1k" for k, (net, side) in
             enumerate((n, s) for n in clocks.NETS for s in "sb")]
    probes = " ".join(f"v({net}_s) v({net}_b)" for net in clocks.NETS)
    deck = "\n".join(["smooth clocks"] + [line for line in pulses if line.startswith("v")]
                     + renamed + loads + [".control", "tran 1p 400p", f"wrdata out.txt {probes}",
                                          ".endc", ".end"]) + "\n"
    (tmp_path / "clocks.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "clocks.sp"], cwd=tmp_path, check=True,
                   stdin=subprocess.DEVNULL, capture_output=True)
    data = np.loadtxt(tmp_path / "out.txt")
    pulse, behaviour = data[:, 1::4], data[:, 3::4]
    assert pulse.shape == (len(data), 4) and np.ptp(pulse) == pytest.approx(clocks.SWING)
    assert np.max(np.abs(pulse - behaviour)) < 1e-9


def test_smooth_clocks_refuse_a_pulse_they_cannot_read():
    from lib import clocks
    with pytest.raises(ValueError):
        clocks.smooth(["vx x 0 pulse(0 1 0 1p 1p)"])


# the response's fit on a front-end run

def test_fit_response_places_each_window_by_the_eye_and_fits_the_run():
    from model import pulse, response, window
    step = 1e-12
    times = np.arange(2000) * step + 1.5e-9
    shape = pulse.make(0.3 * np.exp(-0.5 * ((times - 2.5e-9) / 25e-12) ** 2), step, 1.5e-9)
    made = response.from_pulse(shape, -0.15, UI, 2.5e-9 - UI / 2)
    bits = blockruns.fit_bits()
    t = frontend.TX_DELAY + np.arange(0.0, len(bits) * UI + 3e-9, 0.5e-12)
    run = {"t": t, "vdiff": made.voltage(t - frontend.TX_DELAY, response.bits_from_list(bits)),
           "bits": bits}
    found = blockruns.fit_response(run, window.Window.measured({0.1: -27e-12, 0.5: -6e-12, 0.9: 2e-12}))
    assert found["middle"] == pytest.approx(2.5e-9, abs=0.5e-12)
    assert found["waveform"].reference == pytest.approx(2.5e-9 - UI / 2 - blockruns.FIT_LEAD,
                                                        abs=0.5e-12)
    assert found["waveform_fit"]["worst"] < 2e-3 and found["fit"]["worst"] < 2e-3
    assert found["fit"]["first"] == blockruns.FIT_FIRST
    assert found["fit"]["bits"] == blockruns.FIT_BITS


def test_fit_response_of_a_garbled_run_fails():
    from model import window
    bits = blockruns.fit_bits()
    t = np.arange(0.0, 2e-9, 1e-12)
    run = {"t": t, "vdiff": np.zeros_like(t), "bits": bits}
    with pytest.raises(Exception):
        blockruns.fit_response(run, window.Window.measured({0.1: -27e-12, 0.5: -6e-12, 0.9: 2e-12}))


def test_window_points_with_the_30_and_70_percent_shares():
    times = np.arange(-40, 21) * 1e-12
    from math import erf
    after = np.array([0.5 * (1 - erf((x + 5e-12) / (4e-12 * np.sqrt(2)))) for x in times])
    table = {r: (after > r).astype(int) for r in (0.1, 0.3, 0.5, 0.7, 0.9)}
    points = blocks.window_points(flips(times, table))
    assert sorted(points) == ["aperture", "p10", "p30", "p50", "p70", "p90"]
    assert points["p30"] == pytest.approx(-5e-12 - 0.5244 * 4e-12, abs=0.5e-12)
    assert points["p70"] == pytest.approx(-5e-12 + 0.5244 * 4e-12, abs=0.5e-12)
    window = blockruns.window_of({f"aperture_{key}_ps": value * 1e12
                                  for key, value in points.items()})
    assert window.cumulative(points["p30"] - points["p50"]) == pytest.approx(0.3)
