"""A lone bit's pulse response, and the response made from it by superposition: the model fed
the old way, linear in every bit (a front end that saturates on the lone bit cannot be held so;
design review R24). The known-answer tests build their cases with it."""
import dataclasses

import numpy as np

from . import response as model_response
from .window import Window

# samples under this share of the peak are dropped from both ends of the pulse
TRIM = 1e-3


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
    def times(self):
        return self.start + self.step * np.arange(len(self.values))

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


def make(values, step, start):
    """A Pulse of the samples, at least two, the tails under TRIM of the peak dropped."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("pulse: a non-empty list of finite samples is needed")
    if not (np.isfinite(step) and step > 0 and np.isfinite(start)):
        raise ValueError("pulse: step must be positive and start finite")
    if values.size == 1:
        values = np.array([values[0], 0.0])
    peak = np.max(np.abs(values))
    if peak == 0:
        raise ValueError("pulse: every sample is zero")
    keep = np.flatnonzero(np.abs(values) > TRIM * peak)
    first, last = max(keep[0] - 1, 0), min(keep[-1] + 1, len(values) - 1)
    return Pulse(start + first * step, step, values[first:last + 1].copy())


def averaged(pulse, window):
    """The pulse averaged by the window (model.window.Window), on the pulse's grid widened by
    the window's reach."""
    before = int(np.ceil(window.times[-1] / pulse.step)) + 1
    after = int(np.ceil(-window.times[0] / pulse.step)) + 1
    padded = np.concatenate([np.zeros(before + after), pulse.values, np.zeros(before + after)])
    start = pulse.start - (before + after) * pulse.step
    t = start + pulse.step * np.arange(len(padded))
    grid = t[after:len(t) - before]
    return Pulse(grid[0], pulse.step, window.average(t, padded, grid))


def fields(values, step, start, baseline, ui, window=None, reference=None):
    """The parameter file's response keys (model/README.md) from a lone bit's pulse (samples from
    start after the launch, less baseline) by superposition: the samplers' response from the
    pulse averaged by the window (none: a point sample), the waveform's from the pulse itself,
    both on one reference, by default half a UI before the averaged pulse's peak."""
    raw = make(values, step, start)
    sampled = make(averaged(raw, window).values, step, averaged(raw, window).start) \
        if window is not None else raw
    if reference is None:
        reference = sampled.peak - ui / 2
    reach = [model_response.extent(p.start, p.stop, ui, reference) for p in (raw, sampled)]
    precursors, memory = max(r[0] for r in reach), max(r[1] for r in reach)
    result = {"response_reference": float(reference),
              "window": window.points if window is not None else [0.0] * 5}
    for name, pulse in (("response", sampled), ("waveform", raw)):
        made = model_response.from_pulse(pulse, baseline, ui, reference, precursors, memory)
        result[f"{name}_table"] = made.table.tolist()
        result[f"{name}_pre"] = made.pre.tolist()
        result[f"{name}_post"] = made.post.tolist()
    return result


def box(width):
    """The old model's window: a box of width (none for 0)."""
    return Window.box(width) if width > 0 else None
