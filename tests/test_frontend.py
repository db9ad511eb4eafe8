import numpy as np
import pytest

import frontend
import logic
from lib import prbs
from lib import spice

UI = prbs.UI
FIRST = 40


def received(bits, delay, edge=15e-12):
    """p - n of bits launched at frontend.TX_DELAY, arriving delay later, held 2 ns at the end."""
    times, p, n = prbs.waveform(bits, 0.4, 0.0, edge=edge, delay=frontend.TX_DELAY + delay)
    t = np.append(times, times[-1] + 2e-9)
    return t, np.append(p - n, p[-1] - n[-1])


@pytest.mark.parametrize("delay", [1234.4e-12, 2001.0e-12])
def test_latency_of_a_delayed_stream_is_its_delay_to_the_bit_middle(delay):
    bits = prbs.prbs7(300, seed=0x5A)
    t, vdiff = received(bits, delay)
    assert frontend.latency(t, vdiff, bits, FIRST) == pytest.approx(delay + UI / 2, abs=1e-12)


def test_latency_of_a_stream_a_bit_later():
    bits = prbs.prbs7(300, seed=0x5A)
    t, vdiff = received(bits, 1234.4e-12 + UI)
    assert frontend.latency(t, vdiff, bits, FIRST) == pytest.approx(1234.4e-12 + 1.5 * UI,
                                                                    abs=1e-12)


def test_latency_of_an_unrelated_stream_fails():
    bits = prbs.prbs7(300, seed=0x5A)
    other = np.random.default_rng(3).integers(0, 2, size=300)
    t, vdiff = received(other, 1234.4e-12)
    with pytest.raises((ValueError, spice.SimulationError)):
        frontend.latency(t, vdiff, bits, FIRST)


def test_latency_of_an_inverted_stream_fails():
    bits = prbs.prbs7(300, seed=0x5A)
    t, vdiff = received(bits, 1234.4e-12)
    with pytest.raises((ValueError, spice.SimulationError)):
        frontend.latency(t, -vdiff, bits, FIRST)


def test_latency_of_an_empty_stream_fails():
    bits = prbs.prbs7(300, seed=0x5A)
    t, vdiff = received(bits, 1234.4e-12)
    with pytest.raises((ValueError, IndexError, spice.SimulationError)):
        frontend.latency(t, vdiff, bits[:FIRST], FIRST)
    with pytest.raises((ValueError, IndexError, spice.SimulationError)):
        frontend.latency([], [], bits, FIRST)


# peaking from an ac sweep

def zero_pole_db(freq, zero=1e9, pole=10e9, offset=0.0):
    return offset + 20 * np.log10(np.abs((1 + 1j * freq / zero) / (1 + 1j * freq / pole)))


SWEEP = np.logspace(7, np.log10(4e10), 161)


def test_peaking_of_a_zero_and_a_pole():
    # |1 + 8j| / |1 + 0.8j| at 8 GHz, against 1.0000 at 10 MHz
    expected = 20 * np.log10(abs(1 + 8j) / abs(1 + 0.8j)) - zero_pole_db(1e7)
    found = frontend.peaking(SWEEP, zero_pole_db(SWEEP))
    assert found["peaking_db"] == pytest.approx(expected, abs=0.05)
    assert found["peaking_db"] == pytest.approx(15.96, abs=0.05)


def test_peaking_is_against_the_lowest_frequency_not_zero_db():
    found = frontend.peaking(SWEEP, zero_pole_db(SWEEP, offset=-4.0))
    assert found["dc_db"] == pytest.approx(-4.0, abs=0.01)
    assert found["peaking_db"] == pytest.approx(15.96, abs=0.05)


def test_a_roll_off_reads_as_negative_peaking():
    found = frontend.peaking(SWEEP, -zero_pole_db(SWEEP))
    assert found["peaking_db"] == pytest.approx(-15.96, abs=0.05)


def test_peak_frequency_of_a_resonance():
    gain = -20 * np.log10(np.abs(1 - (SWEEP / 12e9) ** 2 + 1j * SWEEP / 12e9 / 4))
    assert frontend.peaking(SWEEP, gain)["peak_ghz"] == pytest.approx(12.0, rel=0.05)


@pytest.mark.parametrize("freq, gain", [
    (None, [0.0, 1.0]), ([1e7, 1e10], None), ([], []), ([1e7, 1e10], [0.0]),
    ([1e7, 1e10], [0.0, float("nan")]), ([1e10, 1e7], [0.0, 1.0]), ([1e7, 1e7, 1e10], [0, 1, 2]),
    ([1e7, 5e9], [0.0, 1.0]), ([1e9, 1e10], [0.0, 1.0]), ([0.0, 1e10], [0.0, 1.0]),
    (["x", 1e10], [0.0, 1.0]),
])
def test_peaking_fails_on_a_missing_or_garbled_sweep(freq, gain):
    with pytest.raises(ValueError):
        frontend.peaking(freq, gain)


# window

@pytest.mark.parametrize("rows", [
    [("tt", 14.0), ("d", 9.5), ("e", 16.4)],
    [("e", 16.4), ("d", 9.5), ("tt", 14.0)],
])
def test_window_finds_both_misses_and_the_extremes_in_either_order(rows):
    misses, least, most = frontend.window_misses(rows, 10.0, 16.0)
    assert sorted(misses) == [("d", 9.5), ("e", 16.4)]
    assert least == pytest.approx(9.5)
    assert most == pytest.approx(16.4)


def test_window_holds_its_edges():
    misses, _, _ = frontend.window_misses([("d", 10.0), ("e", 16.0)], 10.0, 16.0)
    assert misses == []


@pytest.mark.parametrize("rows", [[], None, [("tt", float("nan"))], [("tt", "x")]])
def test_window_fails_on_missing_or_garbled_rows(rows):
    with pytest.raises((ValueError, TypeError)):
        frontend.window_misses(rows, 10.0, 16.0)


# ctle code on the deck

def levels(lines, prefix):
    found = {}
    for line in lines:
        words = line.split()
        if words[0].startswith(prefix) and words[1].endswith("_s"):
            found[words[1][:-2]] = float(words[3])
    return found


@pytest.mark.parametrize("code, g0, g1", [(0, 0, 0), (1, 1, 0), (2, 0, 1), (3, 1, 1)])
def test_deck_drives_the_code_lsb_first(code, g0, g1):
    lines = frontend.frontend_deck_lines(0.7, 7, code)
    assert levels(lines, "vg") == {"g0": 0.7 * g0, "g1": 0.7 * g1}


def test_deck_codes_the_second_stage_and_holds_the_first_at_three():
    lines = frontend.frontend_deck_lines(0.7, 7, 0)
    first = [line for line in lines if line.startswith("xctle1 ")]
    second = [line for line in lines if line.startswith("xctle2 ")]
    assert first == ["xctle1 pi ni vbl vdd vdd a1p a1n vdd 0 rx_ctle"]
    assert len(second) == 1 and second[0].split()[4:6] == ["g0", "g1"]


def test_deck_front_end_is_the_slices():
    """The bench's CTLE and post-amp instances are rx_slice's, with vss as the ground node."""
    slice_text = (frontend.ROOT / "circuits" / "rx_slice.sp").read_text()
    in_slice = [line.split() for line in slice_text.splitlines()
                if line.split()[:1] and line.split()[0] in ("xctle1", "xctle2", "xpost")]
    lines = frontend.frontend_deck_lines(0.7, 7, 0)
    in_bench = [line.split() for line in lines
                if line.split()[:1] and line.split()[0] in ("xctle1", "xctle2", "xpost")]
    assert len(in_slice) == 3
    assert in_bench == [["0" if word == "vss" else word for word in words] for words in in_slice]


@pytest.mark.parametrize("code", [None, -1, 4, 1.5, "2"])
def test_deck_refuses_a_code_outside_two_bits(code):
    with pytest.raises(ValueError):
        frontend.frontend_deck_lines(0.7, 7, code)


def test_code_of_takes_the_logics_code_unless_given():
    assert [frontend.code_of(trim) for trim in (2, 7, 8, 13)] == [
        logic.ctle_code(trim) for trim in (2, 7, 8, 13)]
    assert frontend.code_of(13, 0) == 0


def test_transmitter_common_mode_reaches_the_sources():
    lines = frontend._transmitter_ac(False, common=0.6)
    assert lines[:2] == ["vtxp txp_s 0 dc 0.6 ac 0.5", "vtxn txn_s 0 dc 0.6 ac -0.5"]
    bits = prbs.prbs7(20, seed=0x5A)
    for common in (0.5, 0.6):
        source_p, source_n = frontend.transmitter(bits, channel=False, common=common)[:2]
        _, p = prbs._pwl_points(source_p.split(" ", 3)[3])
        _, n = prbs._pwl_points(source_n.split(" ", 3)[3])
        assert (p + n) / 2 == pytest.approx(np.full(len(p), common), abs=1e-9)
        assert np.ptp(p - n) == pytest.approx(frontend.TX_SWING, rel=1e-6)
