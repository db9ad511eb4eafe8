import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from lib import prbs

CASES = pathlib.Path(__file__).parent / "cases"
UI = 62.5e-12


def bits_of(name):
    return np.array([int(c) for c in "".join((CASES / name).read_text().split())])


def points(text):
    lines = text.splitlines()
    assert lines[0] == "PWL(" and lines[-1] == "+ )"
    assert all(line.startswith("+ ") for line in lines[1:])
    numbers = np.array(" ".join(line[2:] for line in lines[1:-1]).split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def test_all_ones_seed_gives_the_published_period():
    assert np.array_equal(prbs.prbs7(127, 0x7F), bits_of("prbs_seed_ones.txt"))


def test_seed_is_the_first_seven_bits():
    assert list(prbs.prbs7(7, 0b1010011)) == [1, 0, 1, 0, 0, 1, 1]
    assert list(prbs.prbs7(3, 0b0000001)) == [0, 0, 0]


def test_recurrence_period_and_balance():
    bits = prbs.prbs7(400, 0x2D)
    n = np.arange(7, 400)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])
    assert not np.array_equal(bits[n], bits[n - 1] ^ bits[n - 7])
    assert np.array_equal(bits[127:254], bits[:127])
    assert bits[:127].sum() == 64


def test_every_seed_is_a_shift_of_one_sequence():
    period = np.concatenate([prbs.prbs7(127, 0x7F)] * 2)
    shifts = set()
    for seed in range(1, 128):
        bits = prbs.prbs7(127, seed)
        found = [s for s in range(127) if np.array_equal(period[s:s + 127], bits)]
        assert len(found) == 1
        shifts.add(found[0])
    assert len(shifts) == 127


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, None, True])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed)


@pytest.mark.parametrize("count", [0, -3, 2.0])
def test_bad_count_fails(count):
    with pytest.raises(ValueError):
        prbs.prbs7(count)


def test_pwl_points_by_hand():
    text_p, text_n = prbs.pwl([0, 1, 1, 0], swing=1.2, common_mode=0.6, edge=15e-12,
                              delay=100e-12)
    times, p = points(text_p)
    times_n, n = points(text_n)
    expected = np.array([0, 153.125, 171.875, 278.125, 296.875, 350.0]) * 1e-12
    assert np.allclose(times, expected, rtol=0, atol=1e-18)
    assert np.array_equal(times, times_n)
    assert np.allclose(p, [0.3, 0.3, 0.9, 0.9, 0.3, 0.3])
    assert np.allclose(n, [0.9, 0.9, 0.3, 0.3, 0.9, 0.9])


def test_pwl_edges_levels_and_crossings():
    bits = prbs.prbs7(400, 0x11)
    delay = 40e-12
    text_p, text_n = prbs.pwl(bits, swing=0.8, common_mode=0.5, edge=20e-12, delay=delay)
    assert max(len(line) for line in text_p.splitlines()) < 100
    times, p = points(text_p)
    _, n = points(text_n)
    assert np.all(np.diff(times) > 0)
    assert np.allclose(p + n, 1.0)
    assert np.allclose(np.abs(p - n), 0.4)

    ramps = np.flatnonzero(np.diff(p) != 0)
    assert len(ramps) == np.count_nonzero(np.diff(bits))
    assert np.allclose(times[ramps + 1] - times[ramps], 25e-12)
    middle = (times[ramps + 1] + times[ramps]) / 2
    changes = np.flatnonzero(np.diff(bits)) + 1
    assert np.allclose(middle, delay + changes * UI, rtol=0, atol=1e-18)
    rising = p[ramps + 1] > p[ramps]
    assert np.array_equal(rising, bits[changes] == 1)


def test_decode_and_launches_return_the_sent_bits():
    bits = prbs.prbs7(400, 0x40)
    text_p, text_n = prbs.pwl(bits, 1.2, 0.6, delay=75e-12)
    starts, sent = prbs.decode(text_p, text_n, delay=75e-12)
    assert np.array_equal(sent, bits)
    assert np.allclose(starts, 75e-12 + np.arange(400) * UI, rtol=0, atol=1e-18)
    launch, launched = prbs.launches(bits, delay=75e-12)
    assert np.array_equal(launch, starts) and np.array_equal(launched, bits)


def test_decode_reads_polarity_from_p_minus_n():
    text_p, text_n = prbs.pwl([1, 0, 0, 1, 0], 1.0, 0.5)
    assert list(prbs.decode(text_n, text_p)[1]) == [0, 1, 1, 0, 1]


@pytest.mark.parametrize("change", [
    {"bits": []}, {"bits": [0, 2, 1]}, {"bits": None}, {"swing": 0.0}, {"swing": float("nan")},
    {"edge": 50e-12}, {"edge": -1e-12}, {"delay": -1e-12}, {"common_mode": float("nan")},
])
def test_bad_source_arguments_fail(change):
    arguments = {"bits": [0, 1], "swing": 1.0, "common_mode": 0.5, "edge": 15e-12, "delay": 0.0}
    arguments.update(change)
    with pytest.raises(ValueError):
        prbs.pwl(**arguments)


def test_garbled_pwl_text_fails():
    text_p, text_n = prbs.pwl([0, 1, 0], 1.0, 0.5)
    with pytest.raises(ValueError):
        prbs.decode(text_p.replace("PWL(", "PULSE("), text_n)
    with pytest.raises(ValueError):
        prbs.decode(text_p.rsplit("\n", 2)[0] + " 1e-12\n+ )", text_n)


def test_ngspice_reads_a_400_bit_source(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    bits = prbs.prbs7(400, 0x5A)
    text_p, text_n = prbs.pwl(bits, 1.2, 0.6, delay=50e-12)
    stop = 50e-12 + 400 * UI
    deck = (f"pwl source\nvp p 0 {text_p}\nvn n 0 {text_n}\nrp p 0 1k\nrn n 0 1k\n"
            f".control\ntran 1p {stop:.6g}\nwrdata out.txt v(p) v(n)\n.endc\n.end\n")
    (tmp_path / "source.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "source.sp"], cwd=tmp_path, check=True,
                   stdin=subprocess.DEVNULL, capture_output=True)
    data = np.loadtxt(tmp_path / "out.txt")
    middle = 50e-12 + (np.arange(400) + 0.5) * UI
    difference = np.interp(middle, data[:, 0], data[:, 1] - data[:, 3])
    assert np.array_equal((difference > 0).astype(int), bits)
    assert np.allclose(np.abs(difference), 0.6, atol=1e-6)


def test_prbs15_period_balance_and_recurrence():
    bits = prbs.prbs15(2 * prbs.PERIOD15 + 20)
    assert np.array_equal(bits[:prbs.PERIOD15 + 20][-20:], bits[:20])
    assert bits[:prbs.PERIOD15].sum() == 2 ** 14
    n = np.arange(15, 500)
    assert np.array_equal(bits[n], bits[n - 14] ^ bits[n - 15])
    # no shorter period: every 15-bit state but zero appears once in a period
    states = [int("".join(map(str, bits[k:k + 15])), 2) for k in range(prbs.PERIOD15)]
    assert len(set(states)) == prbs.PERIOD15 and 0 not in states


def test_prbs15_seed_is_the_first_fifteen_bits_and_bad_seeds_fail():
    assert list(prbs.prbs15(15, seed=0x4001)) == [1] + [0] * 13 + [1]
    for seed in (0, 2 ** 15, -1, True, 1.5):
        with pytest.raises(ValueError):
            prbs.prbs15(20, seed=seed)
