import importlib.util
import math
import pathlib

import numpy as np

from . import params as model_params
from .params import CODES

WORD = 32
QUADRANTS = 4


def _load_prbs():
    path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "lib" / "prbs.py"
    spec = importlib.util.spec_from_file_location("waldmx_prbs", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


prbs = _load_prbs()
PATTERN = prbs.prbs7(prbs.PERIOD, seed=0x7F).astype(np.uint8)


def wrap(values, period):
    """Into [-period/2, period/2)."""
    return values - period * np.floor(np.asarray(values, dtype=float) / period + 0.5)


def transmitted(first, count):
    """Bits first to first + count - 1 of the transmitter, which has sent PRBS7 since long before
    bit 0 (bit n is the pattern's bit n modulo its period)."""
    return PATTERN[np.arange(first, first + count) % len(PATTERN)]


def transmitted_bit(n):
    """bit(n) of the transmitter for integer arrays n: the pattern's bit n modulo its period."""
    return PATTERN[np.asarray(n) % len(PATTERN)]


class Lane:
    """The receiver's samplers, bit by bit, on the PRBS7 transmitter through the response.

    Bit n is launched at n * ui / (1 + ppm * 1e-6). Word w's data bit k is sampled at
    start + (32 w + k) * ui + phase + sampler_skew[k % 4] + random jitter, where phase is
    data_phase[code] for the first word and then moves by the shortest way, within half a UI,
    from each code's data_phase to the next code's, as the interpolator rotates: a code wrap
    moves the instant by one step and neither drops nor repeats a bit. Edge bit k is sampled
    ui / 2 + wrap(edge_phase - data_phase - ui / 2) after data bit k, with the edge skews
    (sampler_skew[4 + k % 4]). A bit is 1 when the response the samplers read (averaged by
    their window, model/response.py) lies above the sampler's offset.

    positions[w] is word w's data instant before skew and jitter, less the launch of the bit
    whose window holds it, the main cursor it reads: positions lie on [reference, reference +
    ui), and first[w] is that bit's index. stateye reads positions the same way.
    """

    def __init__(self, params, ppm=0.0, rj_ui=0.01, seed=1, start=0.0):
        for name, value in (("ppm", ppm), ("rj_ui", rj_ui), ("start", start)):
            if not math.isfinite(value):
                raise ValueError(f"{name} must be finite, not {value}")
        if rj_ui < 0:
            raise ValueError(f"rj_ui must not be negative, not {rj_ui}")
        if ppm <= -1e6:
            raise ValueError(f"ppm {ppm} stops the transmitter")
        self.params = params
        self.ui = params.ui
        self.launch_ui = params.ui / (1 + ppm * 1e-6)
        self.jitter = rj_ui * params.ui
        self.random = np.random.default_rng(seed)
        self.response = model_params.response(params)
        self.window = self.response.reference
        # the bits that reach a sample: the window's own, P ahead and K behind
        self.cursors = self.response.precursors + self.response.memory + 1

        quadrant = np.arange(WORD) % QUADRANTS
        skew = np.array(params.sampler_skew)
        offset = np.array(params.sampler_offset)
        self.skews = np.concatenate([skew[quadrant], skew[QUADRANTS + quadrant]])
        self.offsets = np.concatenate([offset[quadrant], offset[QUADRANTS + quadrant]])
        self.data_phase = np.array(params.data_phase)
        self.edge_phase = np.array(params.edge_phase)

        self.start = start
        self.units = 0
        self.phase = None
        self.code = None
        self.positions = []
        self.first = []

    @property
    def time(self):
        """Receiver time at the start of the next word's grid (s)."""
        return self.start + self.units * self.ui

    def _step_to(self, code):
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
            raise ValueError(f"code must be an integer, not {code!r}")
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        if self.phase is None:
            self.phase = self.data_phase[code]
        else:
            self.phase += wrap(self.data_phase[code] - self.data_phase[self.code], self.ui)
        self.code = int(code)

    def voltage(self, t):
        """dp - dn as the samplers read it, averaged by their window, at the instants t (s, on
        the launch grid)."""
        return self.response.voltage(t, transmitted_bit, self.launch_ui)

    def word(self, code):
        """32 data and 32 edge bits (uint8, bit 0 earliest) of the next word at this code."""
        self._step_to(code)
        data = self.time + np.arange(WORD) * self.ui + self.phase
        edge_gap = self.ui / 2 + wrap(self.edge_phase[self.code] - self.data_phase[self.code]
                                      - self.ui / 2, self.ui)
        instants = np.concatenate([data, data + edge_gap]) + self.skews
        instants += self.random.normal(0.0, self.jitter, instants.size) if self.jitter else 0.0
        bits = (self.voltage(instants) > self.offsets).astype(np.uint8)

        first = int(np.floor((data[0] - self.window) / self.launch_ui))
        self.first.append(first)
        self.positions.append(float(data[0] - first * self.launch_ui))
        self.units += WORD
        return bits[:WORD], bits[WORD:]

    def skip(self, seconds):
        """Let time pass with the clocks stopped; rounded to whole UIs so that each code keeps its
        phase against the reference clock."""
        if not math.isfinite(seconds) or seconds < 0:
            raise ValueError(f"seconds must be zero or positive, not {seconds}")
        self.units += int(round(seconds / self.ui))

    def sent_bits(self, word=-1):
        """The 32 transmitted bits whose main cursors word `word`'s data samplers read (skews
        included, jitter not): what an error-free word holds."""
        position = self.positions[word]
        offset = position + np.arange(WORD) * self.ui + self.skews[:WORD] - self.window
        launch = self.first[word] + np.floor(offset / self.launch_ui).astype(np.int64)
        return PATTERN[launch % len(PATTERN)]
