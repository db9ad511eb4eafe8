import numpy as np
import pytest

import pi
from lib import clocks, spice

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


# the bench clocks as behavioural sources

def pulse_wave(t, v1, v2, delay, rise, fall, width, period):
    """SPICE's pulse source at times t: v1 until delay, then a trapezoid every period."""
    cycle = np.where(t < delay, 0.0, np.mod(t - delay, period))
    return np.interp(cycle, [0, rise, rise + width, rise + width + fall, period],
                     [v1, v2, v2, v1, v1])


def behavioural_wave(t, expression):
    """A behavioural source's expression of time, as ngspice reads its min, max and floor."""
    return eval(expression, {"__builtins__": {}},
                {"time": t, "min": np.minimum, "max": np.maximum, "floor": np.floor})


def test_behavioural_clocks_trace_the_bench_clocks():
    pulses = {}
    for line in clocks.quadrature():
        match = clocks.PULSE.fullmatch(line)
        if match:
            pulses[match.group(2)] = [float(x) for x in match.groups()[3:]]
    lines = clocks.smooth(clocks.quadrature())
    sources = {line.split()[1]: line.split(" 0 v=", 1)[1] for line in lines if line[0] == "b"}
    assert sorted(sources) == sorted(pulses) and len(pulses) == 4
    assert [line for line in lines if line[0] == "r"] == \
        [line for line in clocks.quadrature() if line[0] == "r"]
    t = np.arange(0, 1e-9, 0.05e-12)
    for node, numbers in pulses.items():
        assert np.allclose(behavioural_wave(t, sources[node]), pulse_wave(t, *numbers),
                           rtol=0, atol=1e-9), node


def test_a_clock_line_not_understood_fails(monkeypatch):
    with pytest.raises(ValueError, match="not understood"):
        clocks.smooth(["vcip cip_s 0 sin(0.55 0.15 8e9)"])
