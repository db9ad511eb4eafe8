"""The benches' --board option: the decks include the board given and the parameter file names it;
the block runs are made by each bench that reads them, whatever the board (nothing is kept)."""
import json
import pathlib
import subprocess
import sys

import blockruns
import frontend
from lib import decks

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIRST = ROOT / "channel" / "board.sp"


def other_board(folder):
    """A board netlist unlike the first: the first's with a comment line added."""
    path = pathlib.Path(folder) / "other" / "board.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(FIRST.read_text() + "* another board\n")
    return path


def includes(lines):
    return [line for line in lines if line.startswith(".include \"")]


def test_the_default_deck_includes_the_first_board_as_before(tmp_path):
    bench = decks.Bench("tt", tmp_path)
    levels = ["circuits/div_latch.sp", "circuits/clk_div2.sp", "circuits/demux4.sp",
              "circuits/rx_slice.sp", "channel/board.sp"]
    assert bench.board == frontend.BOARD == FIRST
    assert includes(bench.head("x")) == [f'.include "{ROOT / level}"' for level in levels]
    assert includes(bench.head("x", channel=False)) == [f'.include "{ROOT / level}"'
                                                        for level in levels[:-1]]


def test_the_deck_includes_the_board_given_and_not_the_first(tmp_path):
    board = other_board(tmp_path)
    bench = decks.Bench("tt", tmp_path, board=board)
    lines = includes(bench.head("x"))
    assert lines[-1] == f'.include "{board.resolve()}"'
    assert not any("channel/board.sp" in line for line in lines)
    assert includes(bench.head("x", channel=False)) == includes(
        decks.Bench("tt", tmp_path).head("x", channel=False))


def test_the_front_end_bench_includes_the_board_given(tmp_path):
    board = other_board(tmp_path)
    assert frontend._head("x", "h.sp", "n.sp")[-1] == f'.include "{FIRST}"'
    assert frontend._head("x", "h.sp", "n.sp", board=board)[-1] == f'.include "{board}"'
    assert len(frontend._head("x", "h.sp", "n.sp", channel=False, board=board)) == 3


def test_the_block_runs_and_the_lane_keep_no_store():
    # design review R45: no store under build/ that another bench, corner or fault's rerun reads
    import lane
    for name in ("KEPT", "KEPT_FILES", "kept_digest", "_keep"):
        assert not hasattr(blockruns, name)
    for path in ("benches/blockruns.py", "benches/lane.py", "benches/model_bench.py"):
        text = (ROOT / path).read_text()
        assert "pickle" not in text and "fcntl" not in text and "build/blockruns" not in text
    assert "unseen" not in blockruns.block_runs.__code__.co_varnames
    assert callable(lane.whole_lane)


def test_the_parameter_file_names_its_board(tmp_path):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_blocks import fake_blocks

    class FakeBench:
        corner = {"name": "tt"}
        board = FIRST

    blockruns.write_params(FakeBench(), fake_blocks(), tmp_path / "first.json")
    source = json.loads((tmp_path / "first.json").read_text())["source"]
    assert "through the board channel/board.sp (sha256 " in source and "--board" not in source
    FakeBench.board = other_board(tmp_path).resolve()
    blockruns.write_params(FakeBench(), fake_blocks(), tmp_path / "other.json")
    source = json.loads((tmp_path / "other.json").read_text())["source"]
    assert f"--board {FakeBench.board}" in source
    assert f"through the board {FakeBench.board} (sha256 " in source


def test_the_lane_and_model_benches_take_a_board():
    for bench in ("lane.py", "model_bench.py"):
        shown = subprocess.run([sys.executable, str(ROOT / "benches" / bench), "--help"],
                               capture_output=True, text=True, check=True).stdout
        assert "--board PATH" in shown and "--workdir DIR" in shown
