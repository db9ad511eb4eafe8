import json
import pathlib
import sys

import pytest

import crossed
import wireload

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def row(minimum=None, maximum=None, stretch=False, figure="figure", corners=("tt", "ss", "ff"),
        bench="op", about="a figure (schematic)"):
    return crossed.Row("row", bench, figure, minimum, maximum, "mV", list(corners), stretch, about,
                       True)


def job(tmp_path, code):
    done = crossed.Job("case", [sys.executable, "-c", code], tmp_path / "case.log")
    done.run()
    return done


# figures printed as name = value

def test_figures_read_every_name_value_line():
    found = crossed.figures((CASES / "report_bench_output.txt").read_text())
    assert found == {"tail_headroom_min_mv": [3.4], "tail_headroom_ctle1_mv": [15.4],
                     "r_side_ohm": [53.5, 49.0], "hold_swing_min_mv": [342.2], "cpu_s": [3.1]}


def test_figures_skip_prose_and_indented_source_lines():
    found = crossed.figures((CASES / "report_bench_output.txt").read_text())
    assert "ratio" not in found
    assert "power" not in found


@pytest.mark.parametrize("case", ["report_garbled_output.txt", "report_nan_output.txt",
                                  "report_empty_value_output.txt"])
def test_a_garbled_figure_fails(case):
    with pytest.raises(ValueError, match="hold_swing_min_mv"):
        crossed.figures((CASES / case).read_text())


def test_a_missing_figure_fails():
    found = crossed.figures((CASES / "report_bench_output.txt").read_text())
    with pytest.raises(ValueError, match="eye_height_mv missing"):
        crossed.values(found, "eye_height_mv")


def test_a_figure_missing_from_a_run_fails_its_row():
    found = crossed.figures((CASES / "report_bench_output.txt").read_text())
    assert crossed.misses(found, None, row(minimum=0, figure="eye_height_mv"))
    assert crossed.cell(found, None, "eye_height_mv", [row(minimum=0, figure="eye_height_mv")]) \
        == "missing, fails"
    assert wireload.entry((found, None), row(minimum=0, figure="eye_height_mv")) \
        == ("missing", None, False)


# margins and verdicts

def test_margin_to_a_min_on_both_sides():
    assert crossed.judge([320.0], minimum=300) == (320.0, 20.0, True)
    assert crossed.judge([290.0], minimum=300) == (290.0, -10.0, False)


def test_margin_to_a_max_on_both_sides():
    assert crossed.judge([4.0], maximum=4.5) == (4.0, 0.5, True)
    assert crossed.judge([9.0], maximum=4.5) == (9.0, -4.5, False)


def test_a_value_on_the_limit_meets_it():
    assert crossed.judge([0.0], maximum=0) == (0.0, 0.0, True)
    assert crossed.judge([127.0], minimum=127) == (127.0, 0.0, True)


def test_margin_to_a_window_is_to_the_nearer_side():
    assert crossed.judge([47.0], minimum=46, maximum=54) == (47.0, 1.0, True)
    assert crossed.judge([52.0], minimum=46, maximum=54) == (52.0, 2.0, True)
    assert crossed.judge([45.0], minimum=46, maximum=54) == (45.0, -1.0, False)
    assert crossed.judge([56.0], minimum=46, maximum=54) == (56.0, -2.0, False)


@pytest.mark.parametrize("printed", [[49.0, 53.5], [53.5, 49.0]])
def test_the_worst_of_several_values_is_judged_in_either_order(printed):
    assert crossed.judge(printed, minimum=46, maximum=54) == (53.5, 0.5, True)


@pytest.mark.parametrize("printed", [[10.0, 20.0], [20.0, 10.0]])
def test_the_least_value_is_worst_against_a_min_in_either_order(printed):
    assert crossed.judge(printed, minimum=0) == (10.0, 10.0, True)


def test_a_negative_value_misses_a_lone_max():
    assert crossed.judge([-1.0], maximum=0)[2] is False
    assert crossed.judge([-1.0], minimum=-5, maximum=0)[2] is True


def test_a_row_with_no_limit_fails():
    with pytest.raises(ValueError):
        crossed.margin(1.0)


def test_status_names_the_run_that_misses():
    binding = row(minimum=300)
    met, missed = ("351", 51.0, True), ("290", -10.0, False)
    assert wireload.status(binding, met, missed) == "fails with doubled wire loads"
    assert wireload.status(binding, missed, met) == "fails as estimated"
    assert wireload.status(binding, missed, missed) == "fails in both"
    assert wireload.status(binding, met, met) == "met"
    assert wireload.status(row(minimum=300, stretch=True), met, missed) \
        == "stretch, gates nothing: missed"


def test_a_missed_figure_reads_fails_and_a_stretch_row_gates_nothing():
    found = {"figure": [290.0]}
    assert crossed.cell(found, None, "figure", [row(minimum=300)]) == "290 fails"
    assert crossed.cell(found, None, "figure", [row(minimum=300, stretch=True)]) == "290"
    assert crossed.cell(found, None, "figure", [row(minimum=200)]) == "290"


# failed runs

def test_a_bench_that_exits_non_zero_fails_with_its_error_line(tmp_path):
    done = job(tmp_path, "import sys; print('figure = 320'); sys.exit('pi: codes go round twice')")
    found, error = crossed.outcome(done)
    assert error == "exit 1: pi: codes go round twice"
    assert crossed.misses(found, error, row(minimum=300))
    assert crossed.cell(found, error, "figure", [row(minimum=300)]) == "320, fails (run)"
    assert crossed.cell({}, error, "figure", [row(minimum=300)]) == "fails (run)"


def test_a_bench_that_prints_a_garbled_figure_fails(tmp_path):
    done = job(tmp_path, "print('figure = 320 mV')")
    found, error = crossed.outcome(done)
    assert found == {}
    assert "garbled figure" in error


def test_a_bench_that_passes_is_read(tmp_path):
    done = job(tmp_path, "print('figure = 320')")
    assert crossed.outcome(done) == ({"figure": [320.0]}, None)


def test_jobs_run_within_their_slots(tmp_path):
    jobs = [crossed.Job(f"case {k}", [sys.executable, "-c", f"print('figure = {k}')"],
                        tmp_path / f"{k}.log", threads) for k, threads in enumerate([3, 1, 1])]
    crossed.run_all(jobs, 2, report=lambda job: None)
    assert [crossed.outcome(j)[0]["figure"] for j in jobs] == [[0.0], [1.0], [2.0]]


def signoff_folder(tmp_path, text, where="tt_cwire_3e-16"):
    log = tmp_path / "spec" / "op" / where / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return tmp_path


def test_a_signoff_run_whose_command_failed_fails(tmp_path):
    folder = signoff_folder(tmp_path, "figure = 320\nop: boom\n")
    output = ("op tt cwire=3e-16: the command of bench op exited with 1: op: boom; see "
              f"{folder}/spec/op/tt_cwire_3e-16/command.log\nrow hold_swing, not measured\n")
    found, error = wireload.signoff_result(folder, "op", 1, output)
    assert found == {}
    assert "exited with 1: op: boom" in error
    assert wireload.entry((found, error), row(minimum=300)) == ("run failed", None, False)


def test_a_signoff_run_that_could_not_start_fails(tmp_path):
    folder = signoff_folder(tmp_path, "figure = 320\n")
    found, error = wireload.signoff_result(folder, "op", 2, "SIGNOFF ERROR: there is no bench op\n")
    assert found == {} and "SIGNOFF ERROR" in error
    found, error = wireload.signoff_result(folder, "op", 3, "")
    assert found == {} and error.startswith("signoff exit 3")


def test_a_signoff_run_with_no_command_log_fails(tmp_path):
    found, error = wireload.signoff_result(tmp_path, "op", 0, "")
    assert found == {} and "0 command logs" in error


def test_a_signoff_run_with_a_missed_row_is_read(tmp_path):
    folder = signoff_folder(tmp_path, "figure = 290\n")
    output = "row hold_swing, missed on the schematic: 290 mV (at least 300) at tt cwire=3e-16\n"
    found, error = wireload.signoff_result(folder, "op", 1, output)
    assert (found, error) == ({"figure": [290.0]}, None)
    assert wireload.entry((found, error), row(minimum=300)) == ("290", -10.0, False)


def write_report(tmp_path, items, logs):
    for where, text in logs.items():
        log = tmp_path / "spec" / where / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items}},
                                "inputs": {}}))
    return path


def test_a_report_gives_each_run_or_says_why_not(tmp_path):
    items = [{"name": "pi_step", "status": "fail",
              "text": "1 of 3 runs gave no value: at ss, the command of bench pi exited with 1: "
                      "pi: codes go round twice; see spec/pi/ss/command.log"}]
    path = write_report(tmp_path, items, {"op/tt": "figure = 320\n", "pi/ss": "figure = 2.1\n",
                                          "channel/tt": "loss_8g_db = 15.994\n"})
    _, results = wireload.report_results(path, [("op", "tt"), ("op", "ss"), ("pi", "ss"),
                                                ("channel", None)])
    assert results["op", "tt"] == ({"figure": [320.0]}, None)
    assert results["channel", None] == ({"loss_8g_db": [15.994]}, None)
    assert "no run of op at ss" in results["op", "ss"][1]
    assert "exited with 1" in results["pi", "ss"][1]


def test_a_report_with_no_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "FAIL", "checks": {}}))
    with pytest.raises(SystemExit, match="no spec check"):
        wireload.report_results(path, [("op", "tt")])
    path.write_text("{not json")
    with pytest.raises(SystemExit, match="no spec check"):
        wireload.report_results(path, [("op", "tt")])


# corners and sources

def test_a_bench_runs_at_the_corners_its_rows_name():
    rows = [row(corners=["ss"], bench="model"), row(corners=["tt", "ss", "ff"], bench="model"),
            row(corners=["tt"], bench="offset")]
    corners = ["tt", "ss", "ff"]
    assert wireload.bench_corners({"name": "model"}, rows, corners) == ["tt", "ss", "ff"]
    assert wireload.bench_corners({"name": "offset"}, rows, corners) == ["tt"]
    assert wireload.bench_corners({"name": "channel", "no_corners": "board"}, rows, corners) \
        == [None]


def test_the_source_is_the_about_text_s_last_parenthesis():
    assert wireload.source("inner eye height (schematic)") == "schematic"
    assert wireload.source("words to error-free (model with the RTL)") == "model with the RTL"
    assert wireload.source("model against transistors: eye height") == "model and schematic"
    assert wireload.source("a figure") == "not stated"


def test_the_project_rows_are_read_with_their_limits():
    corners, benches, rows = crossed.specification()
    assert corners == ["tt", "ss", "ff"]
    names = {r.name: r for r in rows}
    assert (names["termination"].minimum, names["termination"].maximum) == (46, 54)
    assert names["hold_swing"].locked is False and names["prbs"].locked is True
    assert names["eye_height"].corners == ["ss"]
    assert "lane" in {b["name"] for b in benches}


def test_a_saved_run_reads_back_and_a_missing_one_fails(tmp_path):
    done = job(tmp_path, "print('figure = 320')")
    done.save()
    again = crossed.Job("case", [], tmp_path / "case.log")
    again.load()
    assert (again.returncode, again.output) == (0, done.output)
    assert again.cpu_s == pytest.approx(done.cpu_s)
    with pytest.raises(SystemExit):
        crossed.Job("other", [], tmp_path / "other.log").load()


# a previous report's sections kept for the benches not run

KEPT_REPORT = """# Crossed corners

Generated by `python3 benches/crossed.py --jobs 4` at commit abc1234 on 2026-12-20 15:09 UTC. Every figure is schematic.

## op

| figure | limit | a |
|---|---|---|
| tail_headroom_min_mv | >= 0 mV (tail_headroom) | 3.4 |

## pi

| figure | limit | a |
|---|---|---|
| step_max_ps | <= 4.5 ps (pi_step) | 2.482 |

## Outside the generator

A run recorded by hand.
"""


def test_kept_sections_take_the_benches_not_run_whole_and_say_where_from():
    kept = crossed.kept_sections(KEPT_REPORT, ["op", "frontend"])
    assert list(kept) == ["pi", "Outside the generator"]
    assert kept["Outside the generator"] == ["## Outside the generator", "", "A run recorded by hand."]
    assert kept["pi"][0] == "## pi"
    assert "`python3 benches/crossed.py --jobs 4` at commit abc1234" in kept["pi"][2]
    assert "| step_max_ps | <= 4.5 ps (pi_step) | 2.482 |" in kept["pi"]


def test_kept_sections_fail_on_a_report_that_does_not_say_how_it_was_made():
    with pytest.raises(ValueError, match="which command"):
        crossed.kept_sections(KEPT_REPORT.replace("Generated by", "Made by"), ["op"])
