import numpy as np
import pytest

import pi
from lib import spice

PERIOD = pi.PERIOD
# the output takes up a code this long after the code's edge, later than the read's LAG
SETTLE = 0.2 * PERIOD
REFERENCE = 10e-12
PHASES = np.array([3.0, 40.5, 77.0, 101.3, 124.0, 60.0]) * 1e-12


def output(phases, step=0.1e-12, flat=()):
    """A sine of PERIOD taking up code k's phase SETTLE after the code's edge; codes in flat
    hold a level with no crossing."""
    starts, stops = pi.schedule(len(phases))
    t = np.arange(0, stops[-1] + SETTLE + PERIOD, step)
    v = np.sin(2 * np.pi * (t - phases[0]) / PERIOD)
    for k, phase in enumerate(phases):
        taken = t >= starts[k] + SETTLE
        v[taken] = 0.3 if k in flat else np.sin(2 * np.pi * (t[taken] - phase) / PERIOD)
    return t, v


def reference(t):
    return REFERENCE + np.arange(int(t[-1] / PERIOD)) * PERIOD


def test_phases_against_the_reference():
    t, v = output(PHASES)
    found = pi.phases(t, v, reference(t), list(range(len(PHASES))))
    assert np.allclose(found, np.mod(PHASES - REFERENCE, PERIOD), rtol=0, atol=0.01e-12)


def test_phases_read_rising_not_falling_crossings():
    t, v = output(PHASES)
    found = pi.phases(t, -v, reference(t), list(range(len(PHASES))))
    assert np.allclose(found, np.mod(PHASES + PERIOD / 2 - REFERENCE, PERIOD), rtol=0,
                       atol=0.01e-12)


def test_phases_follow_the_reference():
    t, v = output(PHASES)
    later = reference(t) + 20e-12
    found = pi.phases(t, v, later, list(range(len(PHASES))))
    assert np.allclose(found, np.mod(PHASES - REFERENCE - 20e-12, PERIOD), rtol=0, atol=0.01e-12)


def test_phases_missing_crossing_fails():
    t, v = output(PHASES, flat=(3,))
    with pytest.raises(spice.SimulationError, match="code 3: no output crossing"):
        pi.phases(t, v, reference(t), list(range(len(PHASES))))


def test_phases_without_reference_fails():
    t, v = output(PHASES)
    with pytest.raises(spice.SimulationError, match="no reference crossing"):
        pi.phases(t, v, reference(t)[reference(t) > 1e-9], list(range(len(PHASES))))
