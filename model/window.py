"""The sampler's window: the weight with which it averages its input around its decision instant.

The window run (benches/demux.py aperture) steps the input at a time T from -r H to (1 - r) H and
finds, for each share r, the step time at which the decision flips: there a share r of the
window's weight lies after T. So it measures the window's cumulative weight F(s), the share lying
before s, at a few points. The kernel is the derivative of that curve, taken as piecewise linear
through the measured points, so the kernel is piecewise constant. A sample at instant t reads

    v_w(t) = integral w(s) v(t + s) ds,   w = dF/ds,

with s measured from the window's 50 % point: the instant at which a steep symmetric step flips
the decision, which is what the switching-point sweep measures and the sampling phases carry.
"""
import numpy as np


class Window:
    """A cumulative weight through (times, shares): times in seconds from the 50 % point, rising;
    shares from 0 to 1, not falling."""

    def __init__(self, times, shares):
        times = np.asarray(times, dtype=float)
        shares = np.asarray(shares, dtype=float)
        if times.ndim != 1 or times.shape != shares.shape or times.size < 2:
            raise ValueError("window: equal lists of at least two times and shares are needed")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(shares))):
            raise ValueError("window: a time or share is not finite")
        if np.any(np.diff(times) <= 0):
            raise ValueError("window: the times must rise")
        if shares[0] != 0 or shares[-1] != 1 or np.any(np.diff(shares) < 0):
            raise ValueError("window: the shares must rise from 0 to 1")
        self.times = times
        self.shares = shares

    @classmethod
    def box(cls, width):
        """A uniform weight over width, centred: the window of the old model."""
        if not np.isfinite(width) or width <= 0:
            raise ValueError(f"window: width {width} is not positive")
        return cls([-width / 2, width / 2], [0.0, 1.0])

    @classmethod
    def measured(cls, points):
        """From the window run's points {share: time} (s, any common origin; 0.5 among them and
        at least one share either side): the curve through them, its first and last segments
        carried on at their slopes down to 0 and up to 1, moved so that its 50 % point is at 0."""
        shares = np.array(sorted(points), dtype=float)
        times = np.array([points[share] for share in sorted(points)], dtype=float)
        if 0.5 not in points or shares[0] <= 0 or shares[-1] >= 1 or len(shares) < 3:
            raise ValueError("window: the 50 % point and a point either side are needed")
        if not (np.all(np.isfinite(times)) and np.all(np.diff(times) > 0)):
            raise ValueError("window: the points must rise with the share")
        start = times[0] - (times[1] - times[0]) * shares[0] / (shares[1] - shares[0])
        stop = times[-1] + (times[-1] - times[-2]) * (1 - shares[-1]) / (shares[-1] - shares[-2])
        times = np.concatenate([[start], times, [stop]]) - points[0.5]
        return cls(times, np.concatenate([[0.0], shares, [1.0]]))

    @property
    def points(self):
        """Times of the 0, 10, 50, 90 and 100 % points from the 50 % point (s)."""
        return [float(np.interp(share, self.shares, self.times)) if 0 < share < 1 else
                float(self.times[0] if share == 0 else self.times[-1])
                for share in (0.0, 0.1, 0.5, 0.9, 1.0)]

    def cumulative(self, s):
        """F(s): the share of the weight before s."""
        return np.interp(s, self.times, self.shares, left=0.0, right=1.0)

    @property
    def segments(self):
        """(start, stop, density) of each piece of the kernel that holds weight."""
        weight = np.diff(self.shares)
        keep = weight > 0
        starts, stops = self.times[:-1][keep], self.times[1:][keep]
        return starts, stops, weight[keep] / (stops - starts)

    def average(self, t, v, at):
        """v_w at the instants `at`, of the linear interpolant of (t, v); `at` plus the window must
        lie inside t."""
        t, v = _trace(t, v)
        at = np.asarray(at, dtype=float)
        if at.size and (at.min() + self.times[0] < t[0] or at.max() + self.times[-1] > t[-1]):
            raise ValueError("window: the trace does not cover the window around every instant")
        integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
        total = np.zeros(at.shape)
        for start, stop, density in zip(*self.segments):
            total += density * (_integral(t, v, integral, at + stop)
                                - _integral(t, v, integral, at + start))
        return total


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("trace: equal lists of at least two times and values are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace: a time or value is not finite")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("trace: the times must rise")
    return t, v


def _integral(t, v, integral, x):
    """Integral of the linear interpolant of (t, v) from t[0] to x, x inside t."""
    index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    span = t[index + 1] - t[index]
    fraction = np.divide(x - t[index], span, out=np.zeros(np.shape(x)), where=span > 0)
    value = v[index] + fraction * (v[index + 1] - v[index])
    return integral[index] + (x - t[index]) * (v[index] + value) / 2
