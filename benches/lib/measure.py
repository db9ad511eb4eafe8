"""Measurements on ngspice waveforms and on the bits and phases taken from them."""
import numpy as np


def _array(name, values):
    if values is None:
        raise ValueError(f"{name} missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric ({exc})") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one column, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be {'positive' if positive else 'finite'}, not {value!r}")
    return number


def _count(name, value, least):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    return int(value)


def _trace(t, v):
    """Checked time and value arrays; equal times are allowed, a time going back is not."""
    t = _array("time", t)
    v = _array("value", v)
    if len(t) != len(v):
        raise ValueError(f"time has {len(t)} points and value {len(v)}")
    if len(t) < 2:
        raise ValueError(f"waveform truncated: {len(t)} point")
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        i = back[0]
        raise ValueError(f"time axis not monotonic: {t[i]:.6g} then {t[i + 1]:.6g} at row {i + 1}")
    if t[-1] == t[0]:
        raise ValueError("time axis spans no time")
    return t, v


def _cover(t, start, stop, what):
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"waveform truncated: {what} needs {start:.6g} to {stop:.6g}, "
                         f"data spans {t[0]:.6g} to {t[-1]:.6g}")


def _bits(name, values):
    array = _array(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def traces(data, count):
    """Time and count value columns from wrdata output (time value [time value ...]).

    Returns (t, v1, ..., vcount); every time column must match the first.
    """
    count = _count("count", count, 1)
    if data is None:
        raise ValueError("data missing")
    try:
        data = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"data is not numeric ({exc})") from None
    if data.ndim != 2 or data.size == 0:
        raise ValueError(f"data must be a non-empty table, got shape {data.shape}")
    if data.shape[1] != 2 * count:
        raise ValueError(f"data has {data.shape[1]} columns, expected {2 * count} for {count} "
                         f"signals")
    for k in range(1, count):
        if not np.array_equal(data[:, 2 * k], data[:, 0]):
            raise ValueError(f"time column {2 * k} differs from column 0")
    t = data[:, 0]
    values = []
    for k in range(count):
        _, v = _trace(t, data[:, 2 * k + 1])
        values.append(v)
    return (t, *values)


def crossings(t, v, level=0.0, direction="both"):
    """Times where v crosses level, by linear interpolation ('rise', 'fall' or 'both').

    A sample exactly at level counts as above it.
    """
    t, v = _trace(t, v)
    level = _number("level", level)
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be 'rise', 'fall' or 'both', not {direction!r}")
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]
    t0, t1 = t[change], t[change + 1]
    v0, v1 = v[change], v[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def eye(t, vdiff, ui, t0, nbits, bits=None, lag=0, points=128):
    """Inner eye of a differential NRZ waveform over nbits UIs, UI k starting at t0 + k*ui.

    At each phase the height is the least 'one' sample less the greatest 'zero' sample; the
    best phase has the greatest height (the middle of a flat top), and the width is the span of
    phases around it where the height is above 0, its ends interpolated. UI k carries
    bits[lag + k] when bits are given, else the sign of vdiff at the phase of greatest mean
    |vdiff| (so a closed eye reads as open there: give the bits for a true figure). Phases run
    from -1 to 2 UI, so an alignment off by up to a UI moves best_phase_ui, not the eye, and the
    waveform must span t0 - ui to t0 + (nbits + 1)*ui.
    Returns height (unit of vdiff), width_ui, best_phase_ui, left_ui and right_ui (phases of
    the open span's ends, from t0).
    """
    t, v = _trace(t, vdiff)
    ui = _number("ui", ui, positive=True)
    t0 = _number("t0", t0)
    nbits = _count("nbits", nbits, 2)
    points = _count("points", points, 64)
    _cover(t, t0 - ui, t0 + (nbits + 1) * ui, f"an eye of {nbits} UI")

    phase = np.arange(-points, 2 * points + 1) / points
    grid = t0 + (np.arange(nbits)[:, None] + phase[None, :]) * ui
    samples = np.interp(grid, t, v)

    if bits is None:
        inside = np.flatnonzero((phase >= 0) & (phase < 1))
        reference = inside[np.argmax(np.abs(samples[:, inside]).mean(axis=0))]
        ones = samples[:, reference] > 0
    else:
        bits = _bits("bits", bits)
        lag = _count("lag", lag, 0)
        if lag + nbits > len(bits):
            raise ValueError(f"bits truncated: {len(bits)} bits, the window needs {lag + nbits}")
        ones = bits[lag:lag + nbits] == 1
    if ones.all() or not ones.any():
        raise ValueError("the window holds only ones or only zeros")

    height = samples[ones].min(axis=0) - samples[~ones].max(axis=0)
    best = int(np.argmax(height))
    top = height >= height[best] - 1e-9 * np.ptp(v)
    first, last = best, best
    while first > 0 and top[first - 1]:
        first -= 1
    while last < len(phase) - 1 and top[last + 1]:
        last += 1
    best_phase = 0.5 * (phase[first] + phase[last])
    result = {"height": float(height[best]), "best_phase_ui": float(best_phase)}

    if height[best] <= 0:
        return {**result, "width_ui": 0.0, "left_ui": float(best_phase),
                "right_ui": float(best_phase)}
    first, last = best, best
    while first > 0 and height[first - 1] > 0:
        first -= 1
    while last < len(phase) - 1 and height[last + 1] > 0:
        last += 1
    if first == 0 or last == len(phase) - 1:
        raise ValueError("eye does not close within a UI either side of the window; "
                         "t0 or the bits are misaligned")
    left = phase[first - 1] + height[first - 1] / (height[first - 1] - height[first]) / points
    right = phase[last] + height[last] / (height[last] - height[last + 1]) / points
    return {**result, "width_ui": float(right - left), "left_ui": float(left),
            "right_ui": float(right)}


def compare_bits(received, sent):
    """Errors of the received bits against the periodic sent pattern at its best lag.

    received[i] is compared with sent[(lag + i) % len(sent)]; an inverted stream counts as
    errors. short marks fewer received bits than one period, ambiguous a tie between lags.
    """
    received = _bits("received bits", received)
    sent = _bits("sent pattern", sent)
    period = len(sent)
    index = (np.arange(period)[:, None] + np.arange(len(received))[None, :]) % period
    errors = (sent[index] != received[None, :]).sum(axis=1)
    lag = int(np.argmin(errors))
    return {"errors": int(errors[lag]), "bits": len(received), "lag": lag,
            "short": len(received) < period,
            "ambiguous": int(np.sum(errors == errors[lag])) > 1}


def _wrap(values, period):
    return values - period * np.ceil(values / period - 0.5)


def pi_steps(phases_ps, period_ps, codes=64):
    """Steps from each code to the next, 63 -> 0 included, each wrapped into (-period/2, period/2].

    A step below 0 is non-monotonic; turns is the number of periods the codes go round (1 for
    a working interpolator).
    """
    phases = _array("phases", phases_ps)
    period = _number("period", period_ps, positive=True)
    codes = _count("codes", codes, 2)
    if len(phases) != codes:
        raise ValueError(f"{len(phases)} phases given, expected {codes}")
    steps = _wrap(np.roll(phases, -1) - phases, period)
    return {"step_max": float(steps.max()), "step_min": float(steps.min()), "steps": steps,
            "monotonic": bool(steps.min() > 0), "turns": int(round(steps.sum() / period))}


def require_one_turn(cores):
    """Fails, naming each core and its turns, unless every core's codes go round exactly once.

    cores maps a core's name to its pi_steps result.
    """
    if not cores:
        raise ValueError("no interpolator core given")
    wrong = [f"core {name}: codes go round {steps['turns']} times, not once"
             for name, steps in cores.items() if steps["turns"] != 1]
    if wrong:
        raise ValueError("; ".join(wrong))


def iq_gap(phase_i, phase_q, period):
    """Q phase less I phase at each code, wrapped into (-period/2, period/2]."""
    phase_i = _array("I phases", phase_i)
    phase_q = _array("Q phases", phase_q)
    period = _number("period", period, positive=True)
    if len(phase_i) != len(phase_q):
        raise ValueError(f"{len(phase_i)} I phases and {len(phase_q)} Q phases")
    return _wrap(phase_q - phase_i, period)


def sample_bits(t, v, times, threshold=0.0):
    """1 where v, interpolated at each time, is above threshold, else 0."""
    t, v = _trace(t, v)
    times = _array("sample times", times)
    threshold = _number("threshold", threshold)
    _cover(t, times.min(), times.max(), "sampling")
    return (np.interp(times, t, v) > threshold).astype(int)


def energy_per_bit(t, current, vdd, start, stop, bits=None, ui=None):
    """Supply energy per bit from start to stop: -vdd times the charge, over the bits.

    current flows into the supply source's + node, as ngspice's i(vsource) reads it, so a
    load draws a negative current. Give bits, or ui for a window of a whole number of UIs.
    """
    t, current = _trace(t, current)
    vdd = _number("vdd", vdd, positive=True)
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise ValueError(f"the window ends at {stop:.6g}, before its start {start:.6g}")
    _cover(t, start, stop, "the energy window")
    if (bits is None) == (ui is None):
        raise ValueError("give the bits or the UI, not both or neither")
    if ui is not None:
        count = (stop - start) / _number("ui", ui, positive=True)
        if abs(count - round(count)) > 1e-6:
            raise ValueError(f"the window holds {count:.6g} UIs, not a whole number")
        bits = int(round(count))
    bits = _count("bits", bits, 1)

    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, current)], current[inside],
                             [np.interp(stop, t, current)]])
    energy = -vdd * np.trapezoid(values, times) / bits
    if energy <= 0:
        raise ValueError(f"the supply delivers {energy:.4g} J a bit; a load draws a negative "
                         f"current into the source's + node")
    return float(energy)
