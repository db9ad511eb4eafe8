import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sta  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


# sta_slow.rpt is the slow library's report of the timing bench on the clean tree (00ffe58 with
# the bench); the other cases are made from it
def test_report_read():
    found = sta.sta_report(read("sta_slow.rpt"), "slow")
    assert found == {"clocks": {"clk_ref": 386, "ck2": 120, "clk_word": 309},
                     "registers": 816, "unclocked": 1, "unconstrained": 3,
                     "setup": -694.501, "hold": 11.137}


def test_report_of_another_library_fails():
    with pytest.raises(sta.StaError):
        sta.sta_report(read("sta_slow.rpt"), "fast")


@pytest.mark.parametrize("name", ["sta_garbled.rpt", "sta_truncated.rpt", "sta_empty.rpt"])
def test_broken_report_fails(name):
    with pytest.raises(sta.StaError):
        sta.sta_report(read(name), "slow")


def test_report_without_clocks_fails():
    """An SDC whose clocks find no port: every register unclocked, no constrained path."""
    with pytest.raises(sta.StaError, match="no clock"):
        sta.sta_report(read("sta_unclocked.rpt"), "slow")


def test_clock_on_no_register_fails():
    with pytest.raises(sta.StaError, match="reaches no register"):
        sta.sta_report(read("sta_clock_no_register.rpt"), "fast")


def test_slack_of_no_path_fails():
    with pytest.raises(sta.StaError, match="no constrained setup path"):
        sta.sta_report(read("sta_unconstrained.rpt"), "fast")


def test_lines_out_of_order_fail():
    lines = read("sta_slow.rpt").splitlines()
    lines[7], lines[8] = lines[8], lines[7]
    with pytest.raises(sta.StaError):
        sta.sta_report("\n".join(lines), "slow")


def test_line_given_twice_fails():
    lines = read("sta_slow.rpt").splitlines()
    lines.insert(8, lines[7])
    with pytest.raises(sta.StaError):
        sta.sta_report("\n".join(lines), "slow")


def test_library_files(tmp_path):
    files = [tmp_path / "a.lib", tmp_path / "b.lib.gz"]
    for name in files:
        name.write_text("")
    text = f"SLOW_LIB_FILES: {files[0]} {files[1]}\n"
    assert sta.library_files(text, "SLOW_LIB_FILES") == [str(name) for name in files]


@pytest.mark.parametrize("text", ["", "SLOW_LIB_FILES: \n", "FAST_LIB_FILES: /x.lib\n",
                                  "make: *** No rule to make target\n"])
def test_library_files_not_understood(text):
    with pytest.raises(sta.StaError):
        sta.library_files(text, "SLOW_LIB_FILES")


def test_missing_library_file_fails(tmp_path):
    with pytest.raises(sta.StaError, match="missing file"):
        sta.library_files(f"SLOW_LIB_FILES: {tmp_path / 'none.lib'}\n", "SLOW_LIB_FILES")


def test_missing_tool_fails():
    with pytest.raises(sta.StaError, match="missing tool"):
        sta.need_tool("no-such-timer-here")
