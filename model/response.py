"""The front end's data-dependent response at the DEMUX input.

Bit n is launched at n T on the transmitter's grid. Bit m's window is the UI from m T + reference:
at an instant t in it, tau = t - (m T + reference) lies in [0, T), and on the grid of PHASES
phases a UI, at phase j (tau = j T / PHASES),

    v = H[j][b_m .. b_(m-L+1)]  +  sum_{k=1..P} a_k[j] b_(m+k)  +  sum_{k=L..K} c_k[j] b_(m-k)

H holds an entry for each history of the window's bit and the L - 1 before it (the L bits read as
a binary number, b_m the most significant; L is the table's history, 2^L entries a phase), so that
the edges after short and long runs and the levels of ones and zeros are each the transistors'
own; the pre-cursors a_k and the post-cursors c_k beyond are linear. Between grid phases v is
interpolated linearly; after the last phase comes phase 0 of window m + 1. A Response reads L
from its table's width: 8 entries are a history of 3 bits, 32 of 5.

The response is fitted at each phase by least squares over the bits of a transistor run (fit,
with a history of its own), or made from a lone bit's pulse by superposition (from_pulse, a
history of HISTORY bits), which is linear in every bit and so cannot hold a saturating front end.
"""
import dataclasses

import numpy as np

PHASES = 64
# the history of a response made from a pulse, and the least a fit takes
HISTORY = 3
ENTRIES = 2 ** HISTORY
# the entries' bits, b_m first: entry h holds b_(m-i) = (h >> (HISTORY - 1 - i)) & 1
HISTORIES = np.array([[(h >> (HISTORY - 1 - i)) & 1 for i in range(HISTORY)]
                      for h in range(ENTRIES)])


@dataclasses.dataclass(frozen=True, eq=False)
class Response:
    """H (PHASES x 2^L), a (PHASES x P, a_1 first) and c (PHASES x (K - L + 1), c_L first),
    volts; reference in seconds from a bit's launch to the start of its window. L, the
    history, is read from H's width (history)."""
    ui: float
    reference: float
    table: np.ndarray
    pre: np.ndarray
    post: np.ndarray

    def __post_init__(self):
        for name in ("table", "pre", "post"):
            value = np.array(getattr(self, name), dtype=float)
            if value.ndim != 2 or value.shape[0] != PHASES:
                raise ValueError(f"response {name}: {PHASES} rows are needed")
            if not np.all(np.isfinite(value)):
                raise ValueError(f"response {name}: a value is not finite")
            value.setflags(write=False)
            object.__setattr__(self, name, value)
        width = self.table.shape[1]
        history = width.bit_length() - 1
        if history < HISTORY or width != 2 ** history:
            raise ValueError(f"response table: {width} entries a phase, not 2^L with L at least "
                             f"{HISTORY}")
        object.__setattr__(self, "history", history)
        if self.pre.shape[1] < 1 or self.post.shape[1] < 1:
            raise ValueError("response: at least one pre-cursor and one post-cursor are needed")
        if not (np.isfinite(self.ui) and self.ui > 0 and np.isfinite(self.reference)):
            raise ValueError("response: ui must be positive and reference finite")
        object.__setattr__(self, "_laid", (self._cursors(0), self._cursors(1)))

    @property
    def precursors(self):
        """P"""
        return self.pre.shape[1]

    @property
    def memory(self):
        """K, the last post-cursor"""
        return self.post.shape[1] + self.history - 1

    def phase(self, t, launch_ui=None):
        """(m, j, fraction) of the instants t: the bit whose window holds each, the grid phase
        at or before it and the share of a grid step past that phase."""
        step = self.ui if launch_ui is None else launch_ui
        place = (np.asarray(t, dtype=float) - self.reference) / step
        m = np.floor(place).astype(np.int64)
        grid = (place - m) * PHASES
        j = np.minimum(np.floor(grid).astype(np.int64), PHASES - 1)
        return m, j, grid - j

    def at(self, m, j, bit):
        """v at grid phase j of bit m's window; bit(n) gives the bits n (integer arrays)."""
        m = np.asarray(m, dtype=np.int64)
        j = np.asarray(j, dtype=np.int64)
        history = sum(bit(m - i) * 2 ** (self.history - 1 - i) for i in range(self.history))
        ahead = bit(m[..., None] + np.arange(1, self.precursors + 1))
        behind = bit(m[..., None] - np.arange(self.history, self.memory + 1))
        return (self.table[j, history] + np.sum(self.pre[j] * ahead, axis=-1)
                + np.sum(self.post[j] * behind, axis=-1))

    def _cursors(self, shift):
        """The linear cursors of each phase laid out on the bits b_(m-K) to b_(m+P+1), for the
        window of bit m + shift (PHASES x (K + P + 2))."""
        memory = self.memory
        laid = np.zeros((PHASES, memory + self.precursors + 2))
        laid[:, memory + shift + 1:memory + shift + 1 + self.precursors] = self.pre
        post = memory + shift - np.arange(self.history, memory + 1)
        keep = post >= 0
        laid[:, post[keep]] = self.post[:, keep]
        return laid

    def voltage(self, t, bit, launch_ui=None):
        """v at the instants t (s on the launch grid, bit n launched at n launch_ui, default one
        UI), linear between the grid phases: at(m, j) and at the next phase, which after phase
        PHASES - 1 is phase 0 of window m + 1. The bits from b_(m-K) to b_(m+P+1) are read
        once; the cursors of window m + 1 leave out b_(m-K), which reaches it no more."""
        m, j, fraction = self.phase(np.ravel(t), launch_ui)
        memory = self.memory
        bits = bit(m[:, None] + np.arange(-memory, self.precursors + 2)[None, :])
        weights = 2 ** np.arange(self.history - 1, -1, -1)
        history = bits[:, memory - self.history + 1:memory + 2][:, ::-1]
        here = self.table[j, history[:, 1:] @ weights] + \
            np.einsum("ij,ij->i", self._laid[0][j], bits)
        following = (j + 1) % PHASES
        wrapped = j == PHASES - 1
        later_history = np.where(wrapped, history[:, :self.history] @ weights,
                                 history[:, 1:] @ weights)
        later_cursors = np.where(wrapped[:, None], self._laid[1][following],
                                 self._laid[0][following])
        later = self.table[following, later_history] + np.einsum("ij,ij->i", later_cursors, bits)
        return ((1 - fraction) * here + fraction * later).reshape(np.shape(t))

    def linear(self, m, j, fraction):
        """v at one instant (bit m's window, phase j, fraction past it) as a table and linear
        cursors: (offsets, table) with table[h] the value for the bits at offsets (from m, most
        significant first) set as h's binary digits, and {offset: cursor} for every other bit
        that reaches the instant. Offsets are relative to bit m; the instant's value for given
        bits is table[bits at offsets] + sum of cursor * bit."""
        parts = [(1 - fraction, 0, j)]
        if fraction > 0:
            parts.append((fraction, 1 if j == PHASES - 1 else 0, (j + 1) % PHASES))
        offsets = sorted({shift - i for _, shift, _ in parts for i in range(self.history)},
                         reverse=True)
        size = 2 ** len(offsets)
        digits = np.array([[(h >> (len(offsets) - 1 - i)) & 1 for i in range(len(offsets))]
                           for h in range(size)])
        table = np.zeros(size)
        cursors = {}
        for weight, shift, phase in parts:
            index = sum(digits[:, offsets.index(shift - i)] * 2 ** (self.history - 1 - i)
                        for i in range(self.history))
            table += weight * self.table[phase, index]
            for k in range(1, self.precursors + 1):
                cursors[shift + k] = cursors.get(shift + k, 0.0) + weight * self.pre[phase, k - 1]
            for k in range(self.history, self.memory + 1):
                cursors[shift - k] = cursors.get(shift - k, 0.0) + \
                    weight * self.post[phase, k - self.history]
        # a cursor on a bit of the table goes into the table
        for offset in list(cursors):
            if offset in offsets:
                table += cursors.pop(offset) * digits[:, offsets.index(offset)]
        return offsets, table, cursors


def _bits_array(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name}: a non-empty list of 0 and 1 is needed")
    return bits.astype(np.int64)


def bits_from_list(bits):
    """bit(n) for a finite list: bits[n], and 0 outside it."""
    bits = _bits_array("bits", bits)

    def bit(n):
        inside = (n >= 0) & (n < len(bits))
        return np.where(inside, bits[np.clip(n, 0, len(bits) - 1)], 0)
    return bit


def design(bit, m, precursors, memory, history=HISTORY):
    """The fit's regressors for the bits m: the history's entry (one of 2^L columns, L =
    history), then b_(m+1) .. b_(m+P), then b_(m-L) .. b_(m-K)."""
    m = np.asarray(m, dtype=np.int64)
    entry = sum(bit(m - i) * 2 ** (history - 1 - i) for i in range(history))
    columns = [(entry[:, None] == np.arange(2 ** history)[None, :]).astype(float)]
    columns.append(bit(m[:, None] + np.arange(1, precursors + 1)).astype(float))
    columns.append(bit(m[:, None] - np.arange(history, memory + 1)).astype(float))
    return np.concatenate(columns, axis=1)


def fit(t, v, bits, launches, reference, precursors, memory, first, window=None, last=None,
        history=HISTORY):
    """The response by least squares at each grid phase over bits first to last (default the
    last whose window and pre-cursors lie in the run), its table over histories of `history`
    bits.

    t, v: the trace at the DEMUX input (s, V); bits[n] launched at launches[n] (s), one UI
    apart; reference: the start of a bit's window after its launch (s); precursors P, memory K;
    first: the first bit fitted, at least K so that every bit that reaches it was launched, and
    late enough that the run has settled. With a window (model.window.Window) the trace is first
    averaged by it, as the sampler reads it. Fails on a garbled trace or bits, or on too few bits
    for the unknowns. The response's UI is the launches' spacing.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("fit: the trace needs equal lists of at least two times and values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("fit: the trace holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("fit: the trace's times fall")
    bits = _bits_array("fit: bits", bits)
    launches = np.asarray(launches, dtype=float)
    if launches.shape != bits.shape or not np.all(np.isfinite(launches)):
        raise ValueError(f"fit: {launches.size} launch times for {bits.size} bits")
    spacing = np.diff(launches)
    if spacing.size < 1 or spacing.min() <= 0 or np.ptp(spacing) > 1e-6 * spacing.mean():
        raise ValueError("fit: the launches must be one UI apart")
    ui = float(spacing.mean())
    if not np.isfinite(reference):
        raise ValueError("fit: reference must be finite")
    if history < HISTORY:
        raise ValueError(f"fit: a history of at least {HISTORY} bits is needed")
    if precursors < 1 or memory < history:
        raise ValueError(f"fit: at least 1 pre-cursor and a memory of {history} are needed")
    if first < memory:
        raise ValueError(f"fit: first bit {first} is reached by bits before the run (memory "
                         f"{memory})")

    # the last bit whose window (and the window's reach) lies in the trace and whose
    # pre-cursors were launched
    reach = (window.times[-1] if window is not None else 0.0)
    ends = launches + reference + ui * (PHASES - 1) / PHASES + reach
    reached = min(len(bits) - 1 - precursors,
                  int(np.searchsorted(ends, t[-1], side="right")) - 1)
    if last is None:
        last = reached
    elif last > reached:
        raise ValueError(f"fit: the run ends before bit {last}'s window or its pre-cursors")
    m = np.arange(first, last + 1)
    entries = 2 ** history
    unknowns = entries + precursors + memory - history + 1
    if m.size < unknowns:
        raise ValueError(f"fit: {max(m.size, 0)} bits for {unknowns} unknowns")
    start = launches[first] + reference + (window.times[0] if window is not None else 0.0)
    if start < t[0]:
        raise ValueError("fit: the trace starts after the first bit's window")

    instants = launches[m][:, None] + reference + np.arange(PHASES)[None, :] * ui / PHASES
    if window is None:
        samples = np.interp(instants, t, v)
    else:
        samples = window.average(t, v, instants)
    matrix = design(bits_from_list(bits), m, precursors, memory, history)
    rank = np.linalg.matrix_rank(matrix)
    if rank < unknowns:
        raise ValueError(f"fit: the bits leave {unknowns - rank} of {unknowns} unknowns "
                         f"undetermined (a history missing, or too short a stretch)")
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    solution = solution.T
    residual = samples - matrix @ solution.T
    result = Response(ui, float(reference), solution[:, :entries],
                      solution[:, entries:entries + precursors],
                      solution[:, entries + precursors:])
    return result, {"bits": int(m.size), "first": int(first), "last": int(last),
                    "rms": float(np.sqrt(np.mean(residual ** 2))),
                    "worst": float(np.max(np.abs(residual))),
                    "rms_by_phase": np.sqrt(np.mean(residual ** 2, axis=0))}


def extent(start, stop, ui, reference):
    """(P, K) that cover a pulse from start to stop after its launch, at least 1 and 3."""
    precursors = max(1, int(np.ceil((reference + ui - start) / ui)) - 1)
    memory = max(HISTORY, int(np.ceil((stop - reference) / ui)))
    return precursors, memory


def from_pulse(pulse, baseline, ui, reference, precursors=None, memory=None):
    """The response of a front end that is linear in every bit: v = baseline + sum_n b_n p(t -
    n ui), the pulse p a callable of the time after launch (zero outside start to stop, its
    attributes). H[j][h] = baseline + sum over the history's bits b_(m-i) of p(reference +
    tau_j + i ui), a_k[j] = p(reference + tau_j - k ui), c_k[j] = p(reference + tau_j + k ui)."""
    default_p, default_k = extent(pulse.start, pulse.stop, ui, reference)
    precursors = default_p if precursors is None else precursors
    memory = default_k if memory is None else memory
    tau = reference + np.arange(PHASES) * ui / PHASES
    table = baseline + sum(HISTORIES[None, :, i] * pulse(tau + i * ui)[:, None]
                           for i in range(HISTORY))
    pre = pulse(tau[:, None] - np.arange(1, precursors + 1)[None, :] * ui)
    post = pulse(tau[:, None] + np.arange(HISTORY, memory + 1)[None, :] * ui)
    return Response(ui, float(reference), table, pre, post)
