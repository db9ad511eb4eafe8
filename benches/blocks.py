"""Figures of the block runs that the model takes as its parameters."""
import numpy as np

from lib import measure

UI = 62.5e-12
CYCLE = 4 * UI  # each sampler decides once a 4 GHz cycle
TAIL = 1e-3  # the pulse ends where it stays below 0.1 % of its peak


def _trace(name, t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"{name}: time and value must be equal columns of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{name}: NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{name}: time goes back")
    return t, v


def wrap(values, period=UI):
    """Into [-period/2, period/2)."""
    values = np.asarray(values, dtype=float)
    return values - period * np.floor(values / period + 0.5)


def circular_mean(values, period=UI):
    """Mean of times modulo period, in [-period/2, period/2)."""
    angle = 2 * np.pi * np.asarray(values, dtype=float) / period
    if angle.size == 0 or not np.all(np.isfinite(angle)):
        raise ValueError("no values, or a value that is not finite")
    return float(wrap(np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi), period))


# pulse response

def pulse_response(one, zero, launch, step):
    """Pulse of one bit from a lone one among zeros and a lone zero among ones.

    one and zero are (t, dp - dn) of the two runs, the lone bit launched at `launch` in both.
    Each settled level is the run's level before the launch. The pulse is half the sum of the
    lone one's rise above the zeros' level and the lone zero's fall below the ones' level: a
    linear front end gives each alone, and the half sum cancels the front end's even-order
    part (a one swinging further than a zero), which a superposition of one pulse cannot hold.
    Returns the pulse on a grid of `step` from `pulse_start` after the launch, cut where it
    stays below TAIL of its peak, and `baseline`, the zeros' level; fails when a run ends before
    its tail has fallen below TAIL of the peak for a UI.
    """
    t_one, v_one = _trace("lone one", *one)
    t_zero, v_zero = _trace("lone zero", *zero)
    launch, step = float(launch), float(step)
    if not step > 0:
        raise ValueError("step must be positive")
    levels = []
    for name, t, v in (("lone one", t_one, v_one), ("lone zero", t_zero, v_zero)):
        before = t < launch
        if before.sum() < 2:
            raise ValueError(f"{name}: no settled level before the launch")
        levels.append(float(np.mean(v[before])))
    zeros, ones = levels
    end = min(t_one[-1], t_zero[-1])
    grid = launch + np.arange(0, end - launch, step)
    rise = np.interp(grid, t_one, v_one) - zeros
    fall = ones - np.interp(grid, t_zero, v_zero)
    pulse = 0.5 * (rise + fall)
    peak = float(np.max(np.abs(pulse)))
    if peak == 0 or np.max(pulse) < peak:
        raise ValueError("the lone bits give no positive pulse")
    above = np.flatnonzero(np.abs(pulse) > TAIL * peak)
    first, last = max(above[0] - 1, 0), above[-1] + 1
    if grid[-1] - grid[last - 1] < UI:
        raise ValueError("the runs end before the pulse's tail has fallen below 0.1 % of its peak")
    return {"pulse": pulse[first:last + 1], "pulse_start": float(grid[first] - launch),
            "pulse_step": step, "baseline": zeros, "peak": peak,
            "peak_time": float(grid[np.argmax(pulse)] - launch)}


def waveform(response, bits, t, first_launch, ui=UI):
    """dp - dn at times t by superposing the pulse: bit n launched at first_launch + n ui."""
    pulse = np.asarray(response["pulse"], dtype=float)
    offsets = response["pulse_start"] + response["pulse_step"] * np.arange(len(pulse))
    t = np.asarray(t, dtype=float)
    v = np.full(len(t), float(response["baseline"]))
    for n in np.flatnonzero(np.asarray(bits) == 1):
        v += np.interp(t - first_launch - n * ui, offsets, pulse, left=0.0, right=0.0)
    return v


# clock chain

def sampler_crossings(t, pair_0_180, pair_90_270):
    """Each sampler's decision crossings of one DEMUX's latch clocks, in q0..q3 order.

    demux4 samples q0 on k270 falling, q1 on k0 falling, q2 on k90 falling and q3 on k180
    falling: the differential pairs k0-k180 and k90-k270 fall for q1 and q2 and rise for q3
    and q0.
    """
    return [measure.crossings(t, pair_90_270, 0.0, "rise"),
            measure.crossings(t, pair_0_180, 0.0, "fall"),
            measure.crossings(t, pair_90_270, 0.0, "fall"),
            measure.crossings(t, pair_0_180, 0.0, "rise")]


def settled_instants(crossings, stops, lag):
    """(codes, samplers) array of each sampler's last crossing before each code's stop + lag.

    A code's crossings carry it until the next code has passed through the chain, which takes
    longer than lag; each sampler crosses once a CYCLE, so the crossing lies within a CYCLE,
    or half a UI more where the phase still moves.
    """
    stops = np.asarray(stops, dtype=float)
    result = np.zeros((len(stops), len(crossings)))
    for s, times in enumerate(crossings):
        times = np.asarray(times, dtype=float)
        for k, stop in enumerate(stops):
            inside = times[(times >= stop + lag - CYCLE - UI / 2) & (times < stop + lag)]
            if len(inside) == 0:
                raise ValueError(f"code {k}: sampler {s} does not cross in a cycle")
            result[k, s] = inside[-1]
    return result


def side_phases(instants, offset, origin):
    """Each code's decision instant of one side, modulo a UI on the launch grid, in [0, UI).

    The circular mean of the side's samplers' crossings, plus the switching point offset,
    less the launch origin.
    """
    instants = np.asarray(instants, dtype=float)
    means = np.array([circular_mean(row) for row in instants])
    return np.mod(means + offset - origin, UI)


def skews(instants):
    """Each sampler's crossing less its side's mean at each code (data columns 0 to 3, edge
    4 to 7), averaged over codes, and the largest spread of any sampler over codes."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 2 or instants.shape[1] != 8:
        raise ValueError("eight samplers' crossings a code are needed")
    table = np.zeros(instants.shape)
    for side in (slice(0, 4), slice(4, 8)):
        means = np.array([circular_mean(row) for row in instants[:, side]])
        table[:, side] = wrap(instants[:, side] - means[:, None])
    return table.mean(axis=0), float(np.max(np.ptp(table, axis=0)))


def settle_time(crossings, instants, starts, stops, lag, tolerance=0.5e-12):
    """Largest time, over the code steps, from a step until every later crossing of the code
    lies within tolerance of its sampler's settled crossing (a whole number of cycles apart).

    crossings: each sampler's crossings; instants: settled_instants of the same codes; a code
    steps at starts[k] and its crossings run to stops[k] + lag. The first code has no step.
    """
    starts = np.asarray(starts, dtype=float)
    worst = 0.0
    for k in range(1, len(starts)):
        times, errors = [], []
        for s, row in enumerate(crossings):
            row = np.asarray(row, dtype=float)
            inside = row[(row >= starts[k]) & (row < stops[k] + lag)]
            times += list(inside)
            errors += list(np.abs(wrap(inside - instants[k, s], CYCLE)))
        if not times:
            raise ValueError(f"code {k}: no crossing after its step")
        order = np.argsort(times)
        times, errors = np.array(times)[order], np.array(errors)[order]
        outside = np.flatnonzero(errors > tolerance)
        if len(outside) == 0:
            continue
        # each sampler's last crossing is its own reference: a settling is seen only when it
        # ends a cycle before the last crossings
        if outside[-1] + 1 == len(times) or times[outside[-1] + 1] > stops[k] + lag - CYCLE:
            raise ValueError(f"code {k}: the crossings settle too late in the dwell to be seen")
        worst = max(worst, float(times[outside[-1] + 1] - starts[k]))
    return worst


def clock_start(t, div_rst, ck2, half):
    """Time from div_rst falling through half to ck2's first rise through half after it."""
    releases = measure.crossings(t, div_rst, half, "fall")
    if len(releases) != 1:
        raise ValueError(f"div_rst falls {len(releases)} times")
    rises = measure.crossings(t, ck2, half, "rise")
    rises = rises[rises > releases[0]]
    if len(rises) == 0:
        raise ValueError("ck2 never rises after the release")
    return float(rises[0] - releases[0])


# samplers

def least_resolved(levels, correct):
    """Least input level above which every level, of both signs, is resolved correctly.

    levels: differential inputs (both signs); correct: whether each copy's decision was right
    and full. Fails when the largest level is not resolved.
    """
    levels = np.asarray(levels, dtype=float)
    correct = np.asarray(correct, dtype=bool)
    if levels.shape != correct.shape or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("one decision for each input level is needed")
    size = np.abs(levels)
    wrong = size[~correct]
    if len(wrong) and wrong.max() >= size.max():
        raise ValueError("the largest input is not resolved")
    return float(size[size > (wrong.max() if len(wrong) else -1.0)].min())


def flip_time(times, decisions):
    """Middle between the last step time that gives a one and the first that gives a zero.

    times: step times, ascending; decisions: 1 or 0 at each. A step before the window gives
    a one and after it a zero; more than one change, or none, fails.
    """
    times = np.asarray(times, dtype=float)
    decisions = np.asarray(decisions)
    if times.shape != decisions.shape or times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("ascending step times, one decision each, are needed")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if len(changes) != 1 or decisions[0] != 1:
        raise ValueError(f"the decisions change {len(changes)} times, or start at zero")
    k = changes[0]
    return float(0.5 * (times[k] + times[k + 1]))


def window_points(flips):
    """The sampling window's cumulative weight at each measured share, and its 10 % to 90 %
    aperture.

    flips: {r: flip_time} for a step of height H on a DC of -r H; the decision flips where a
    share r of the window's weight lies after the step, so the r = 0.9 flip is the window's
    10 % point and the r = 0.1 flip its 90 % point. r = 0.1, 0.5 and 0.9 are needed, others
    (0.3, 0.7) add their points. Returns p10, p50, p90, any others (p30, p70) and aperture.
    """
    if not {0.1, 0.5, 0.9} <= set(flips) or any(not 0 < r < 1 for r in flips):
        raise ValueError("flip times at r = 0.1, 0.5 and 0.9 are needed, and shares inside 0 to 1")
    points = {round(1 - r, 2): float(flips[r]) for r in flips}
    order = sorted(points)
    if any(points[a] > points[b] for a, b in zip(order, order[1:])):
        raise ValueError("the window's points are out of order")
    result = {f"p{round(100 * share)}": points[share] for share in order}
    return {**result, "aperture": points[0.9] - points[0.1]}
