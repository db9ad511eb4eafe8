import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np
import pytest

import offset
from lib import spice

TRANSISTOR = re.compile(r"^n\w*\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+", re.IGNORECASE)


def threshold(flips):
    flips = np.asarray(flips)
    return lambda levels: (np.asarray(levels) > flips).astype(int)


# flip finder

def test_bisect_finds_known_flips_of_either_sign():
    flips = [-23.7e-3, -3.3e-3, 0.0, 0.7e-3, 12.1e-3, 39.0e-3]
    found = offset.bisect(threshold(flips), len(flips), -40e-3, 40e-3, 9)
    assert found == pytest.approx(flips, abs=80e-6)


def test_bisect_resolution_follows_the_steps():
    found = offset.bisect(threshold([1.234e-3]), 1, -10e-3, 10e-3, 12)
    assert abs(found[0] - 1.234e-3) <= 20e-3 / 2 ** 13


@pytest.mark.parametrize("flips", [[0.0, 50e-3], [-45e-3, 0.0], [0.0, np.inf], [-np.inf, 0.0]])
def test_a_flip_outside_the_range_fails(flips):
    with pytest.raises(ValueError, match="not inside"):
        offset.bisect(threshold(flips), 2, -40e-3, 40e-3, 9)


def test_decisions_of_the_wrong_polarity_fail():
    # a swapped input pair: 1 below the flip, so every bracket runs to an end
    with pytest.raises(ValueError, match="not inside"):
        offset.bisect(lambda levels: (np.asarray(levels) < 1e-3).astype(int), 1, -40e-3,
                      40e-3, 9)


@pytest.mark.parametrize("decide", [
    lambda levels: np.zeros(len(levels) + 1, dtype=int),
    lambda levels: np.full(len(levels), 2),
    lambda levels: np.full(len(levels), np.nan),
    lambda levels: None,
])
def test_garbled_decisions_fail(decide):
    with pytest.raises(ValueError):
        offset.bisect(decide, 3, -40e-3, 40e-3, 9)


def test_bisect_needs_a_range_and_steps():
    with pytest.raises(ValueError):
        offset.bisect(threshold([0.0]), 1, 10e-3, -10e-3, 9)
    with pytest.raises(ValueError):
        offset.bisect(threshold([0.0]), 1, -10e-3, 10e-3, 0)


# reading the decisions from a run's measures

def test_decisions_read_from_measures():
    measures = {"out0": 0.31, "out1": -0.29, "out2": 0.0001}
    assert list(offset.read_decisions(measures, 3)) == [1, 0, 1]


def test_cmos_decisions_read_against_half_the_supply():
    measures = {"out0": 0.69, "out1": 0.01}
    assert list(offset.read_decisions(measures, 2, 0.35, (0.14, 0.56))) == [1, 0]


@pytest.mark.parametrize("measures", [
    {"out0": 0.3},  # out1 missing: a run cut short or a measure that failed
    {"out0": 0.3, "out1": float("nan")},
    {"out0": 0.3, "out1": 0.35},  # inside the band: no decision
    {},
])
def test_a_garbled_or_short_log_fails(measures):
    with pytest.raises(spice.SimulationError):
        offset.read_decisions(measures, 2, 0.35, (0.14, 0.56))


# statistics

def test_statistics_of_a_known_set():
    figures = offset.statistics(np.array([1, 2, 3, 4, 5]) * 1e-3)
    assert figures["mean"] == pytest.approx(3e-3)
    assert figures["sigma"] == pytest.approx(np.sqrt(2.5) * 1e-3)
    assert figures["three_sigma"] == pytest.approx(3e-3 + 3 * np.sqrt(2.5) * 1e-3)


def test_statistics_take_the_magnitude_of_a_negative_mean_in_either_order():
    low = offset.statistics(np.array([-5, -4, -3, -2, -1]) * 1e-3)
    high = offset.statistics(np.array([-1, -2, -3, -4, -5]) * 1e-3)
    assert low["mean"] == pytest.approx(-3e-3)
    assert low["three_sigma"] == pytest.approx(high["three_sigma"])
    assert low["three_sigma"] == pytest.approx(3e-3 + 3 * np.sqrt(2.5) * 1e-3)


def test_statistics_use_the_sample_sigma():
    assert offset.statistics([1e-3, 3e-3])["sigma"] == pytest.approx(np.sqrt(2) * 1e-3)


@pytest.mark.parametrize("offsets", [[], [1e-3], [1e-3, np.nan], None, [[1e-3, 2e-3]]])
def test_statistics_fail_on_missing_or_garbled_offsets(offsets):
    with pytest.raises((ValueError, TypeError)):
        offset.statistics(offsets)


# mismatch

def test_sigma_scales_with_fins():
    assert offset.sigma(2) == pytest.approx(10e-3)
    assert offset.sigma(8) == pytest.approx(5e-3)
    assert offset.sigma(64) == pytest.approx(10e-3 / 4 / np.sqrt(2))


def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    devices = [("na", 2), ("nb", 200)]
    first, again, other = offset.draws(devices, 7), offset.draws(devices, 7), offset.draws(devices, 8)
    assert first == again
    assert first != other
    spread = np.std([offset.draws(devices, seed)["na"] for seed in range(2000)])
    assert spread == pytest.approx(10e-3, rel=0.06)


@pytest.mark.parametrize("cell", ["cml_latch", "cal_cmp"])
def test_the_rewrite_puts_one_delvtrand_on_every_transistor(cell):
    text = (ROOT / "circuits" / f"{cell}.sp").read_text()
    original = offset.subckt_text(text, cell)
    transistors = [line.split()[0] for line in original.splitlines() if TRANSISTOR.match(line)]
    copy, devices = offset.with_mismatch(text, cell, f"{cell}_mismatch")
    assert [device for device, _ in devices] == transistors
    lines = copy.splitlines()
    assert lines[0].split()[1] == f"{cell}_mismatch"
    for device in transistors:
        assert f" dvt_{device}=0" in lines[0]
        line = next(line for line in lines[1:] if line.split()[:1] == [device])
        assert line.count("delvtrand=") == 1
        assert line.endswith(f"delvtrand={{dvt_{device}}}")
    others = [line for line in lines[1:] if not TRANSISTOR.match(line)]
    assert not any("delvtrand" in line for line in others)


def test_the_rewrite_reads_fins_from_the_subckt_defaults():
    text = (ROOT / "circuits" / "cml_latch.sp").read_text()
    _, devices = offset.with_mismatch(text, "cml_latch", "copy")
    fins = dict(devices)
    assert fins["nin1"] == 64 and fins["nload1"] == 4 and fins["ncross2"] == 16
    assert fins["nrstn"] == 1


def test_the_rewrite_fails_on_a_missing_cell_or_an_unread_fin_count():
    text = ".subckt cell a b vdd vss\nn1 a b vss vss nmos_slvt l=21n nfin={x}\n.ends\n"
    with pytest.raises(ValueError, match="fin count"):
        offset.with_mismatch(text, "cell", "copy")
    with pytest.raises(ValueError, match="0 definitions"):
        offset.with_mismatch(text, "other", "copy")
    with pytest.raises(ValueError, match="2 definitions"):
        offset.with_mismatch(text + text, "cell", "copy")
