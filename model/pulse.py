import dataclasses

import numpy as np

# cursors under this share of the peak are dropped from both ends of the response
TRIM = 1e-3
# fine grid: at least this many points a UI
POINTS_PER_UI = 512


@dataclasses.dataclass(frozen=True)
class Pulse:
    """The pulse response on a uniform grid, zero outside it; times from the bit's launch."""
    start: float
    step: float
    values: np.ndarray

    @property
    def stop(self):
        return self.start + self.step * (len(self.values) - 1)

    @property
    def peak(self):
        return self.start + self.step * int(np.argmax(np.abs(self.values)))

    def __call__(self, t):
        position = (np.asarray(t, dtype=float) - self.start) / self.step
        inside = (position >= 0) & (position <= len(self.values) - 1)
        index = np.clip(np.floor(position), 0, len(self.values) - 2).astype(np.int64)
        fraction = position - index
        value = self.values[index] * (1 - fraction) + self.values[index + 1] * fraction
        return np.where(inside, value, 0.0)


def _fine(params):
    """The parameter file's pulse, linearly interpolated onto a grid of at most ui / POINTS_PER_UI
    whose points include the file's."""
    factor = max(1, int(np.ceil(params.pulse_step * POINTS_PER_UI / params.ui)))
    samples = np.array(params.pulse if len(params.pulse) > 1 else [params.pulse[0], 0.0])
    coarse = np.arange(len(samples), dtype=float)
    fine = np.arange((len(samples) - 1) * factor + 1) / factor
    return params.pulse_start, params.pulse_step / factor, np.interp(fine, coarse, samples)


def _average(start, step, values, aperture):
    """Box average of width aperture, centred on each grid point, of the linear interpolant."""
    if aperture <= 0:
        return start, values
    pad = int(np.ceil(aperture / 2 / step)) + 1
    values = np.concatenate([np.zeros(pad), values, np.zeros(pad)])
    start -= pad * step
    integral = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) * step / 2)])
    grid = np.arange(len(values))
    upper = np.interp(grid + aperture / 2 / step, grid, integral)
    lower = np.interp(grid - aperture / 2 / step, grid, integral)
    return start, (upper - lower) / aperture


def response(params, aperture=True):
    """The pulse response as the samplers see it: averaged over the aperture (or not), with the
    tails under TRIM of its peak dropped."""
    start, step, values = _fine(params)
    if aperture:
        start, values = _average(start, step, values, params.aperture)
    peak = np.max(np.abs(values))
    if peak == 0:
        raise ValueError("pulse: every sample is zero")
    keep = np.flatnonzero(np.abs(values) > TRIM * peak)
    first, last = max(keep[0] - 1, 0), min(keep[-1] + 1, len(values) - 1)
    return Pulse(start + first * step, step, values[first:last + 1].copy())


def window(pulse, ui):
    """Start of the UI-wide window, centred on the pulse's peak, in which the main cursor lies."""
    return pulse.peak - ui / 2
