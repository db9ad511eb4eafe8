import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))


def test_lint_clean():
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "rx_logic",
                          *SOURCES], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "%Warning" not in run.stderr and "%Error" not in run.stderr, run.stderr


def test_synthesises():
    # synth without ABC maps every cell, and check -assert still finds multiple drivers,
    # undriven nets and combinational loops, in 4 s instead of 75; the flow bench maps the logic
    # with ABC in CI
    script = (f"read_slang {' '.join(SOURCES)} --top rx_logic; synth -top rx_logic -noabc; "
              "check -assert")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
