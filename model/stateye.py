import numpy as np
from scipy import special

from . import figure as model_figure
from . import params as model_params
from . import response as model_response
from .sampler import wrap

TARGET = 1e-12
# voltage grid of the ISI distribution
VOLTAGE_STEP = 1e-4
# the Gaussian jitter kernel reaches this many sigma each side
KERNEL_SIGMA = 9


def decision_band(params):
    """Half-width of the sampler's decision band: 3 sigma of offset plus sensitivity."""
    return 3 * params.offset_sigma + params.sensitivity


def _response(params, sampled=True):
    return model_params.response(params, sampled)


def _levels(response, position):
    """At a position after the main bit's launch: the table's levels with the main bit one and
    with it zero, each entry as likely as the others, and the linear cursors of the other bits.
    A position outside the main bit's window reads it as a bit of the window that holds it."""
    window, j, fraction = response.phase(position)
    offsets, table, cursors = response.linear(0, int(j), float(fraction))
    main = -int(window)
    if main in offsets:
        digit = np.array([(h >> (len(offsets) - 1 - offsets.index(main))) & 1
                          for h in range(len(table))])
        ones, zeros = table[digit == 1], table[digit == 0]
    else:
        cursor = cursors.pop(main, 0.0)
        ones, zeros = table + cursor, table.copy()
    return ones, zeros, np.array([cursors[k] for k in sorted(cursors, reverse=True)])


def cursors(params, position):
    """(ones, zeros, others) at a position after the main bit's launch (s), as the samplers read
    the response: the levels of the table's entries with the main bit one and with it zero, each
    history as likely as another, and the linear cursors of every other bit, pre-cursors first."""
    return _levels(_response(params), position)


def isi(others, step=VOLTAGE_STEP):
    """Distribution of sum_j b_j * c_j with every b_j 0 or 1 half the time, by convolution of the
    two-point distributions; each cursor is rounded to the grid. Returns (levels, probability)."""
    probability = np.ones(1)
    lowest = 0
    for cursor in np.asarray(others, dtype=float):
        shift = int(round(cursor / step))
        if shift == 0:
            continue
        size = len(probability) + abs(shift)
        spread = np.zeros(size)
        if shift > 0:
            spread[:len(probability)] += 0.5 * probability
            spread[shift:] += 0.5 * probability
        else:
            spread[-shift:] += 0.5 * probability
            spread[:len(probability)] += 0.5 * probability
            lowest += shift
        probability = spread
    return (lowest + np.arange(len(probability))) * step, probability


def _ber(response, position, band, step):
    ones, zeros, others = _levels(response, position)
    levels, probability = isi(others, step)
    one = np.mean([probability[entry + levels < band].sum() for entry in ones])
    zero = np.mean([probability[entry + levels > -band].sum() for entry in zeros])
    return 0.5 * one + 0.5 * zero


def ber(params, position, band, step=VOLTAGE_STEP):
    """Probability that a one lies below +band or a zero above -band, each bit half the time and
    each history of the table as likely as another, at a sampling position after the main bit's
    launch (s), as the samplers read the response."""
    return _ber(_response(params), position, band, step)


def _ber_curve(params, band, times, step=VOLTAGE_STEP):
    response = _response(params)
    return np.array([_ber(response, t, band, step) for t in times])


def _unwrap(positions, response, ui):
    """Positions within half a UI of their circular mean, the mean within the main cursor's
    window, so that a wander across the window's edge stays in one piece."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * positions / ui)))
    window = response.reference
    centre = window + np.mod(angle * ui / (2 * np.pi) - window, ui)
    return centre + wrap(positions - centre, ui)


def _histogram(positions, spacing):
    """Positions spread linearly onto a grid from their least value: (first, weights)."""
    first = positions.min()
    place = (positions - first) / spacing
    index = np.floor(place).astype(np.int64)
    fraction = place - index
    weights = np.zeros(index.max() + 2)
    np.add.at(weights, index, 1 - fraction)
    np.add.at(weights, index + 1, fraction)
    return first, weights / len(positions)


def _jitter_kernel(sigma, spacing):
    """Share of a Gaussian of sigma in each grid cell, cells centred on the grid points."""
    half = int(np.ceil(KERNEL_SIGMA * sigma / spacing))
    edges = (np.arange(-half, half + 2) - 0.5) * spacing
    return np.diff(special.ndtr(edges / sigma)), half


def bathtub(params, band, rj_ui, positions, skews=None, step_ui=1e-3, span_ui=1.0,
            step=VOLTAGE_STEP):
    """BER against an offset (UI) added to every recorded position, with Gaussian jitter of
    rj_ui rms, for each data sampler with its skew. Returns (offsets_ui, ber), the worst sampler
    at each offset."""
    offsets, each = sampler_bathtubs(params, band, rj_ui, positions, skews, step_ui, span_ui,
                                     step)
    return offsets, each.max(axis=0)


def sampler_bathtubs(params, band, rj_ui, positions, skews=None, step_ui=1e-3, span_ui=1.0,
                     step=VOLTAGE_STEP):
    """As bathtub, one row of BER for each sampler."""
    positions = np.asarray(positions, dtype=float)
    if positions.ndim != 1 or positions.size == 0 or not np.all(np.isfinite(positions)):
        raise ValueError("positions must be a non-empty list of finite times")
    skews = np.asarray(params.sampler_skew[:4] if skews is None else skews, dtype=float)
    if skews.ndim != 1 or skews.size == 0 or not np.all(np.isfinite(skews)):
        raise ValueError("skews must be a non-empty list of finite times")
    if not (np.isfinite(rj_ui) and rj_ui >= 0):
        raise ValueError(f"rj_ui must be zero or positive, not {rj_ui}")
    if not (0 < step_ui <= 0.01 and span_ui > 0):
        raise ValueError(f"step_ui {step_ui} or span_ui {span_ui} out of range")

    ui = params.ui
    spacing = step_ui * ui
    count = int(round(span_ui / step_ui))
    offsets = np.arange(-count, count + 1) * step_ui

    # ber on one grid of sampling times, jitter convolved in
    first, weights = _histogram(_unwrap(positions, _response(params), ui), spacing)
    sigma = rj_ui * ui
    kernel, half = _jitter_kernel(sigma, spacing) if sigma > 0 else (np.ones(1), 0)
    reach = int(np.ceil(np.abs(skews).max() / spacing)) + 1
    margin = count + half + reach
    times = first + np.arange(-margin, len(weights) + margin) * spacing
    jittered = np.convolve(_ber_curve(params, band, times, step), kernel[::-1], mode="same")

    rows = []
    for skew in skews:
        shifted = np.interp(times + skew, times, jittered)
        start = margin - count
        rows.append(np.array([weights @ shifted[start + j:start + j + len(weights)]
                              for j in range(2 * count + 1)]))
    return offsets, np.array(rows)


def timing_walls(offsets_ui, ber, target=TARGET):
    """(left, right): the ends (UI) of the run of offsets around 0 whose BER is at most target,
    interpolated in log BER; None when the BER at offset 0 is above target."""
    offsets_ui = np.asarray(offsets_ui, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if offsets_ui.ndim != 1 or offsets_ui.shape != ber.shape or offsets_ui.size < 3:
        raise ValueError("offsets and BER must be equal lists of at least 3 values")
    if not (np.all(np.isfinite(offsets_ui)) and np.all(np.isfinite(ber))):
        raise ValueError("offsets or BER hold NaN or infinite values")
    if np.any(ber < 0) or np.any(ber > 1):
        raise ValueError("BER outside 0 to 1")
    spacing = np.diff(offsets_ui)
    if np.any(spacing <= 0) or spacing.max() > 1e-3 * (1 + 1e-9):
        raise ValueError("offsets must rise in steps of 0.001 UI or finer")
    centre = int(np.argmin(np.abs(offsets_ui)))
    if abs(offsets_ui[centre]) > spacing.max() / 2:
        raise ValueError("offsets do not include 0")
    if ber[centre] > target:
        return None

    good = ber <= target
    left, right = centre, centre
    while left > 0 and good[left - 1]:
        left -= 1
    while right < len(ber) - 1 and good[right + 1]:
        right += 1
    if left == 0 or right == len(ber) - 1:
        raise ValueError("the BER stays under target to the end of the scan; widen it")
    return (_crossing(offsets_ui, ber, left, left - 1, target),
            _crossing(offsets_ui, ber, right, right + 1, target))


def timing_margin(offsets_ui, ber, target=TARGET):
    """Width (UI) of the run of offsets around 0 whose BER is at most target, its ends
    interpolated in log BER; 0 when the BER at offset 0 is above target."""
    walls = timing_walls(offsets_ui, ber, target)
    return 0.0 if walls is None else walls[1] - walls[0]


def nearer_wall(offsets_ui, ber, target=TARGET):
    """Twice the distance (UI) from offset 0, the lock point, to the nearer wall of the run
    that timing_margin measures (design review R27): the margin a lock off the opening's
    centre leaves; 0 when the BER at offset 0 is above target."""
    walls = timing_walls(offsets_ui, ber, target)
    return 0.0 if walls is None else 2 * min(-walls[0], walls[1])


def _crossing(offsets_ui, ber, inside, outside, target):
    floor = 1e-300
    low, high = np.log10(max(ber[inside], floor)), np.log10(max(ber[outside], floor))
    share = (np.log10(target) - low) / (high - low)
    return offsets_ui[inside] + share * (offsets_ui[outside] - offsets_ui[inside])


def _lowest(entries, levels, probability, target):
    """Least value of entry + S, entries equally likely, reached with a probability above
    target."""
    values = (np.asarray(entries)[:, None] + levels[None, :]).ravel()
    weights = np.tile(probability / len(entries), len(entries))
    order = np.argsort(values, kind="stable")
    return values[order][np.argmax(np.cumsum(weights[order]) > target)]


def eye(params, target=0.0, band=0.0, step_ui=1e-3, step=VOLTAGE_STEP):
    """Statistical eye at a BER target (0: the worst pattern): at each position the least one
    level and the greatest zero level reached with a probability above target, over the table's
    histories and the linear cursors' ISI. Height is their difference at the best position;
    width is the span of positions around it where the one level lies above +band and the zero
    level below -band. Positions run a UI either side of the middle of the main bit's window."""
    response = _response(params)
    ui = params.ui
    middle = response.reference + ui / 2
    times = middle + np.arange(-1.0, 1.0 + step_ui / 2, step_ui) * ui
    one_low, zero_high = [], []
    for t in times:
        ones, zeros, others = _levels(response, t)
        levels, probability = isi(others, step)
        one_low.append(_lowest(ones, levels, probability, target))
        zero_high.append(-_lowest(-zeros, -levels, probability, target))
    one_low, zero_high = np.array(one_low), np.array(zero_high)

    height = one_low - zero_high
    best = int(np.argmax(height))
    opening = np.minimum(one_low - band, -band - zero_high)
    result = {"height": float(height[best]), "centre": float(times[best])}
    if opening[best] <= 0:
        return {**result, "width_ui": 0.0, "left": float(times[best]), "right": float(times[best])}
    left, right = best, best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    while right < len(times) - 1 and opening[right + 1] > 0:
        right += 1
    if left == 0 or right == len(times) - 1:
        raise ValueError("the eye stays open a UI either side of the window's middle")
    start = _zero(times, opening, left, left - 1)
    stop = _zero(times, opening, right, right + 1)
    return {**result, "width_ui": float((stop - start) / ui), "left": float(start),
            "right": float(stop)}


def _zero(times, values, inside, outside):
    share = values[inside] / (values[inside] - values[outside])
    return times[inside] + share * (times[outside] - times[inside])


def waveform(params, bits, times, delay=0.0, sampled=False):
    """dp - dn at times (s) for bits[n] launched at delay + n * ui, zero bits outside the list,
    from the response as the sampler forms it. By default the waveform's response, without the
    samplers' window, to compare with a waveform probed at the DEMUX input; sampled takes the
    response the samplers read."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise ValueError("times must be a list of finite values")
    response = _response(params, sampled)
    return response.voltage(times - delay, model_response.bits_from_list(bits))


def plot_bathtub(path, offsets_ui, ber, title, target=TARGET):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    width = timing_margin(offsets_ui, ber, target)
    figure, axes = plt.subplots(figsize=(4.0, 2.8), dpi=100)
    axes.semilogy(offsets_ui, np.clip(ber, 1e-30, None), color="tab:blue", linewidth=1.0)
    axes.axhline(target, color="black", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("offset from the recorded positions (UI)")
    axes.set_ylabel("BER, worst data sampler")
    axes.set_title(f"{title}\nmargin at {target:.0e}: {width:.3f} UI", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    model_figure.save(figure, path)
    return width
