import json
import subprocess

import numpy as np
import pytest

import logic
from model import params as model_params

ROOT = logic.ROOT


@pytest.fixture(scope="module")
def listing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pi_dec")
    sources = [ROOT / "rtl" / "rx_pi_dec.sv", ROOT / "benches" / "pi_dec_list.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "list.vvp"), *map(str, sources)],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(folder / "list.vvp")], check=True,
                         capture_output=True, text=True).stdout
    rows = {}
    for line in out.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            rows[int(words[0])] = (int(words[1], 2), int(words[2], 2))
    return rows


def test_decoder_inverts_rx_pi_dec(listing):
    assert sorted(listing) == list(range(64))
    assert [logic.decode_code(*listing[code]) for code in range(64)] == list(range(64))


def test_decoder_known_codes():
    assert logic.decode_code(0b11111, 0b00) == 5
    assert logic.decode_code(0xFFFF, 0b01) == 16
    assert logic.decode_code(0x0FFF, 0b01) == 20
    assert logic.decode_code(0x0007, 0b10) == 61


@pytest.mark.parametrize("pi_t, pi_s", [(0b101, 0), (0xFFFF, 0), (0, 1), (1 << 16, 0), (0, 4)])
def test_decoder_rejects_garbled_levels(pi_t, pi_s):
    with pytest.raises(ValueError):
        logic.decode_code(pi_t, pi_s)


class Replica:
    """The comparator's inputs at each trim code: vtrip less vrep, rising through zero."""

    def __init__(self, margins, offset=0.0):
        self.replica_margin = tuple(margins)
        self.cmp_offset = offset


def crossing(first_above, volts_a_code=4e-3):
    return Replica([volts_a_code * (k - first_above + 0.5) for k in range(16)])


def test_comparator_first_code_above_trip():
    replica = crossing(7)
    assert [logic.comparator(replica, k) for k in (5, 6, 7, 8)] == [0, 0, 1, 1]
    assert logic.expected_trim(replica) == 7
    assert logic.expected_trim(crossing(12)) == 12


def test_comparator_offset_moves_the_code():
    # 2 mV a half code: +3 mV of offset reads code 6 above the trip, -3 mV code 7 below it
    margins = crossing(7).replica_margin
    assert logic.expected_trim(Replica(margins, 3e-3)) == 6
    assert logic.expected_trim(Replica(margins, -3e-3)) == 8


def test_comparator_rext_open_and_shorted():
    replica = crossing(7)
    assert {logic.comparator(replica, k, "open") for k in range(16)} == {0}
    assert {logic.comparator(replica, k, "short") for k in range(16)} == {1}
    assert logic.expected_trim(Replica([-1e-3] * 16)) is None
    assert logic.expected_trim(Replica([1e-3] * 16)) is None
    with pytest.raises(ValueError):
        logic.comparator(replica, 3, "floating")


def test_ctle_code_from_trim():
    assert [logic.ctle_code(k) for k in (0, 3, 4, 7, 8, 11, 12, 15)] == [0, 0, 0, 1, 2, 3, 3, 3]


def test_latency_counts_whole_words():
    assert logic.latency_words(300e-12) == 4
    assert logic.latency_words(1250e-12) == 4
    assert logic.latency_words(1300e-12) == 5
    assert logic.latency_words(3300e-12) == 6


def test_wander_in_codes_across_the_wrap():
    ui = 62.5e-12
    positions = [ui - 1e-12, 1e-12, ui - 1e-12]
    # 2 ps across the wrap is 1.024 steps of ui / 32, not 31
    assert logic.wander(positions, ui) == pytest.approx(1.024, abs=0.001)
    assert logic.wander([0.0, 4 * ui / 32, 2 * ui / 32], ui) == pytest.approx(4.0)


def prbs_words(count, skip=0):
    bits = logic.prbs7_bits(32 * count + skip)[skip:]
    return [logic.pack(bits[32 * k:32 * k + 32]) for k in range(count)]


def records(values, synced=1, errors=0, locked=1, start=0):
    return [(start + 2000 * k, k, v, synced, errors, locked) for k, v in enumerate(values)]


def test_checked_words_flag_a_bit_error_in_the_stream():
    values = prbs_words(6)
    clean = logic.checked_words(records(values))
    assert [r["own"] for r in clean[1:]] == [0, 0, 0, 0]
    values[3] ^= 1 << 10
    broken = logic.checked_words(records(values))
    # one wrong bit breaks the recurrence at itself and six and seven bits later
    assert [r["own"] for r in broken[1:]] == [0, 0, 3, 0]


def test_wake_words_from_request_to_the_clean_run():
    values = prbs_words(logic.WAKE_TAIL + 40)
    values[20] ^= 0xFF
    words = records(values)
    result = logic.wake_figures(words, 0, 2000, 0)
    # the recurrence breaks only inside word 20; word 21 is on the output from the edge that
    # record 20 was taken at, 40 ns after the request
    assert result["wake_words"] == 20
    assert logic.wake_figures(words[:100], 0, 2000, 0)["wake_words"] is None


def test_parse_results(tmp_path):
    good = tmp_path / "results.json"
    good.write_text(json.dumps([{"case": {"kind": "bias"}, "result": {"status": 224}}]))
    assert logic.parse_results(good)[0]["result"]["status"] == 224
    for text in ("", "[{\"case\": 1}]", "{\"case\": {}}", "[1, 2"):
        garbled = tmp_path / "garbled.json"
        garbled.write_text(text)
        with pytest.raises(logic.BenchError):
            logic.parse_results(garbled)
    with pytest.raises(logic.BenchError):
        logic.parse_results(tmp_path / "missing.json")


def test_garbled_parameter_file_fails(tmp_path):
    garbled = tmp_path / "model.json"
    garbled.write_text("{\"ui\": 62.5e-12,")
    with pytest.raises(ValueError):
        logic.simulate(garbled, [{"kind": "registers"}], tmp_path / "run")
    with pytest.raises(ValueError):
        model_params.load(tmp_path / "missing.json")


# the committed case (R34)

def test_the_case_names_the_sources_that_made_it():
    case = json.loads(logic.PARAMS.read_text())
    assert case.get("made_from", "").startswith("sha256 "), \
        "tests/cases/model_tt.json names no digest of its sources: run make case"


def test_the_case_was_made_from_the_present_circuits_and_benches():
    import blockruns
    case = json.loads(logic.PARAMS.read_text())
    assert case.get("made_from") == blockruns.made_from(), (
        "the circuits or benches that make the model's parameters changed since "
        "tests/cases/model_tt.json was made: run make case")


def test_a_changed_source_changes_the_digest(tmp_path):
    import blockruns
    for name in ("circuits/a.sp", "benches/lib/b.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("x\n")
    before = blockruns.source_digest(tmp_path)
    (tmp_path / "circuits" / "a.sp").write_text("y\n")
    after = blockruns.source_digest(tmp_path)
    assert before[1] == after[1] == 2 and before[0] != after[0]
    (tmp_path / "circuits" / "ignored.txt").write_text("z\n")
    assert blockruns.source_digest(tmp_path) == after
    with pytest.raises(ValueError):
        blockruns.source_digest(tmp_path / "empty")
