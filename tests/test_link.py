"""The link bench's own parts: the segmented driver's levels, its PWL text, the select bits,
the coupling's start and the FFE ranking; no simulation."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import link  # noqa: E402
from lib import prbs  # noqa: E402


def test_main_tap_levels_are_the_bits():
    bits = [1, 0, 0, 1, 1]
    assert link.ffe_levels(bits, 0, 0).tolist() == bits


def test_ffe_levels_follow_the_taps():
    # 5 main, 2 pre (next bit turned), 3 post (bit before turned)
    bits = np.array([0, 1, 0, 0, 1, 1])
    levels = link.ffe_levels(bits, 2, 3)
    following = np.array([1, 0, 0, 1, 1, 1])
    before = np.array([0, 0, 1, 0, 0, 1])
    assert np.allclose(levels, (5 * bits + 2 * (1 - following) + 3 * (1 - before)) / 10)
    # a lone one among zeros: the main tap's share plus the others' at the one, the pre-cursor
    # tap's dip before it and the post-cursor tap's after it, against the zeros' level of 0.5
    lone = link.ffe_levels([0, 0, 1, 0, 0], 2, 3)
    assert np.allclose(lone, [0.5, 0.3, 1.0, 0.2, 0.5])


def test_ffe_levels_refuse_no_main_tap_and_bad_bits():
    with pytest.raises(ValueError):
        link.ffe_levels([0, 1], 5, 5)
    with pytest.raises(ValueError):
        link.ffe_levels([0, 2], 0, 0)


def test_pwl_text_holds_each_level_and_centres_its_ramps():
    bits = prbs.prbs7(20)
    text = link.pwl_text(bits.astype(float), 0.7, 15e-12, 50e-12, prbs.UI)
    numbers = np.array(" ".join(line.lstrip("+ ") for line in text.splitlines()[1:-1]).split(),
                       dtype=float).reshape(-1, 2)
    times, values = numbers[:, 0], numbers[:, 1]
    assert np.all(np.diff(times) > 0)
    middles = 50e-12 + (np.arange(len(bits)) + 0.5) * prbs.UI
    assert np.allclose(np.interp(middles, times, values), 0.7 * bits)
    changes = np.flatnonzero(np.diff(bits)) + 1
    boundaries = 50e-12 + changes * prbs.UI
    assert np.allclose(np.interp(boundaries, times, values), 0.35)


def test_selects_put_each_slice_on_its_tap():
    tx = link.Slice(0.7, "both")
    bits = tx.selects()
    taps = [bits[2 * k] + 2 * bits[2 * k + 1] for k in range(link.SLICES)]
    assert taps.count(1) == 2 and taps.count(2) == 3 and taps.count(0) == 5
    assert link.Slice(0.7).selects() == [0] * 20


def test_coupling_starts_the_transmitter_side_at_half_the_supply():
    lines = link.coupled_channel(0.7)
    assert ".ic v(txp)=0.35 v(txn)=0.35" in lines
    assert not any("uic" in line for line in lines)


def test_ffe_ranking_prefers_the_tap_on_the_larger_cursor():
    post_heavy = {-1: 0.02, 0: 0.5, 1: 0.15, 2: 0.05}
    pre_heavy = {-1: 0.15, 0: 0.5, 1: 0.02, 2: 0.0}
    assert link.ffe_margin(post_heavy, "post") > link.ffe_margin(post_heavy, "pre")
    assert link.ffe_margin(pre_heavy, "pre") > link.ffe_margin(pre_heavy, "post")


def test_common_mode_window():
    t = np.linspace(0, 1, 11)
    low, high = link.common_mode(t, 0.55 + 0.1 * t, 0.55 - 0.05 * t, 0.2, 0.8)
    assert low == pytest.approx(0.555) and high == pytest.approx(0.57)
