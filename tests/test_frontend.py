import numpy as np
import pytest

import frontend
import prbs
import spice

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
