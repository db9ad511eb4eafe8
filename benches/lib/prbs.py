"""PRBS7 and PRBS15 bits and the bench transmitter's differential PWL source."""
import numpy as np

UI = 62.5e-12
PERIOD = 127
PERIOD15 = 32767


def _sequence(count, seed, order, tap):
    """count bits of x^order + x^tap + 1, so b[n] = b[n-tap] xor b[n-order]; the seed
    gives the first `order` bits, most significant first."""
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, not {seed!r}")
    if not 0 < seed < 2 ** order:
        raise ValueError(f"seed {seed} is not a nonzero {order}-bit state")
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a positive integer, not {count!r}")
    bits = np.zeros(max(count, order), dtype=int)
    bits[:order] = [(seed >> (order - 1 - k)) & 1 for k in range(order)]
    for n in range(order, count):
        bits[n] = bits[n - tap] ^ bits[n - order]
    return bits[:count]


def prbs7(count, seed=0x7F):
    """count bits of x^7 + x^6 + 1, so b[n] = b[n-6] xor b[n-7].

    The seed (1 to 127) gives the first seven bits, most significant first.
    """
    return _sequence(count, seed, 7, 6)


def prbs15(count, seed=0x7FFF):
    """count bits of x^15 + x^14 + 1 (ITU-T O.150), so b[n] = b[n-14] xor b[n-15].

    The seed (1 to 32767) gives the first fifteen bits, most significant first.
    """
    return _sequence(count, seed, 15, 14)


def _bits(bits):
    if bits is None:
        raise ValueError("bits missing")
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must hold only 0 and 1")
    return array.astype(int)


def _positive(name, value):
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")


def waveform(bits, swing, common_mode, edge=15e-12, delay=0.0, ui=UI):
    """Corner points (time, p, n) of the NRZ drive.

    swing is differential peak to peak (p - n goes from -swing/2 to +swing/2). Bit k starts at
    delay + k*ui, where a change crosses its midpoint; ramps are linear with a 0-100 % time of
    edge/0.8 (edge is 10-90 %). The first bit is held from time 0, and the last point marks the
    end of the last bit.
    """
    bits = _bits(bits)
    _positive("swing", swing)
    _positive("edge", edge)
    _positive("ui", ui)
    if not np.isfinite(common_mode):
        raise ValueError(f"common_mode must be finite, not {common_mode}")
    if not np.isfinite(delay) or delay < 0:
        raise ValueError(f"delay must be zero or positive, not {delay}")
    ramp = edge / 0.8
    if ramp >= ui:
        raise ValueError(f"edge {edge} gives a ramp of {ramp}, not shorter than the UI {ui}")

    level = np.where(bits == 1, 0.25 * swing, -0.25 * swing)
    times = [0.0]
    values = [level[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = delay + k * ui
            times += [start - ramp / 2, start + ramp / 2]
            values += [level[k - 1], level[k]]
    times.append(delay + len(bits) * ui)
    values.append(level[-1])
    times = np.array(times)
    values = np.array(values)
    return times, common_mode + values, common_mode - values


def _pwl_text(times, values, pairs_per_line=4):
    lines = ["PWL("]
    for start in range(0, len(times), pairs_per_line):
        chunk = zip(times[start:start + pairs_per_line], values[start:start + pairs_per_line])
        lines.append("+ " + " ".join(f"{t:.10g} {v:.10g}" for t, v in chunk))
    lines.append("+ )")
    return "\n".join(lines)


def pwl(bits, swing, common_mode, edge=15e-12, delay=0.0, ui=UI):
    """PWL texts for the p and n sources, for `Vname node 0 <text>` with '+' continuation lines."""
    times, p, n = waveform(bits, swing, common_mode, edge, delay, ui)
    text_times = [float(f"{t:.10g}") for t in times]
    if any(b <= a for a, b in zip(text_times, text_times[1:])):
        raise ValueError("PWL times collide once printed; shorten the run or the delay")
    return _pwl_text(times, p), _pwl_text(times, n)


def launches(bits, delay=0.0, ui=UI):
    """Launch time and value of every bit sent, in order."""
    bits = _bits(bits)
    _positive("ui", ui)
    return delay + np.arange(len(bits)) * ui, bits


def _pwl_points(text):
    lines = [line.strip() for line in text.strip().splitlines()]
    body = " ".join(line[1:] if line.startswith("+") else line for line in lines).strip()
    if not body.upper().startswith("PWL(") or not body.endswith(")"):
        raise ValueError("not a PWL(...) text")
    numbers = body[4:-1].split()
    if not numbers or len(numbers) % 2:
        raise ValueError("PWL text holds no list of time-value pairs")
    pairs = np.array(numbers, dtype=float).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def decode(text_p, text_n, delay=0.0, ui=UI):
    """Bits and launch times read back from the two PWL texts, at the middle of each bit."""
    _positive("ui", ui)
    times_p, values_p = _pwl_points(text_p)
    times_n, values_n = _pwl_points(text_n)
    if not np.array_equal(times_p, times_n):
        raise ValueError("p and n PWL texts have different time points")
    count = int(round((times_p[-1] - delay) / ui))
    if count < 1:
        raise ValueError("PWL text ends before the first bit")
    starts = delay + np.arange(count) * ui
    middle = starts + ui / 2
    difference = np.interp(middle, times_p, values_p) - np.interp(middle, times_n, values_n)
    return starts, (difference > 0).astype(int)
