import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "rx_pi_dec.sv", ROOT / "benches" / "pi_dec_list.sv"]


@pytest.fixture(scope="module")
def listing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pi_dec")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "list.vvp"), *map(str, SOURCES)],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(folder / "list.vvp")], check=True,
                         capture_output=True, text=True).stdout
    rows = {}
    for line in out.splitlines():
        words = line.split()
        if len(words) == 3 and (words[0] == "reset" or words[0].isdigit()):
            rows[words[0]] = (words[1], words[2])
    return rows


def levels(rows, code):
    units, signs = rows[str(code)]
    return units, int(signs[1]), int(signs[0])


def test_reset_and_every_code_listed(listing):
    assert listing["reset"] == ("0" * 16, "00")
    assert sorted(int(k) for k in listing if k != "reset") == list(range(64))
    assert all(set(units + signs) <= {"0", "1"} for units, signs in listing.values())


def test_thermometer_counts(listing):
    for code in range(64):
        quadrant, step = divmod(code, 16)
        units, si, sq = levels(listing, code)
        count = step if quadrant % 2 == 0 else 16 - step
        assert units == "0" * (16 - count) + "1" * count, code
        assert (si, sq) == ([0, 1, 1, 0][quadrant], [0, 0, 1, 1][quadrant]), code


def test_one_unit_a_step_and_signs_at_zero_weight(listing):
    for code in range(64):
        after = (code + 1) % 64
        units_a, si_a, sq_a = levels(listing, code)
        units_b, si_b, sq_b = levels(listing, after)
        assert sum(a != b for a, b in zip(units_a, units_b)) == 1, code
        if si_a != si_b:
            assert "1" * 16 in (units_a, units_b), code
        if sq_a != sq_b:
            assert "0" * 16 in (units_a, units_b), code


def test_synthesises():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    script = f"read_slang {SOURCES[0]}; synth -top rx_pi_dec; check -assert"
    subprocess.run(["yosys", "-q", "-p", script], check=True, capture_output=True)


def test_bench_levels(tmp_path):
    import pi

    levels = pi.code_levels(5, tmp_path)
    assert [levels[f"pi_t{k}"] for k in range(16)] == [1] * 5 + [0] * 11
    assert (levels["pi_si"], levels["pi_sq"]) == (0, 0)
    levels = pi.code_levels(20, tmp_path)
    assert [levels[f"pi_t{k}"] for k in range(16)] == [1] * 12 + [0] * 4
    assert (levels["pi_si"], levels["pi_sq"]) == (1, 0)
    levels = pi.code_levels(61, tmp_path)
    assert [levels[f"pi_t{k}"] for k in range(16)] == [1] * 3 + [0] * 13
    assert (levels["pi_si"], levels["pi_sq"]) == (0, 1)
