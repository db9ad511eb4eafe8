"""Every row of the specification with the wire loads as estimated and doubled.

    python3 benches/wireload.py [--jobs N] [--estimated build/signoff/rx/report.json] [--out FILE]
                                [--config signoff/rx.toml]

Without --estimated every bench also runs a second time at the locked cwire.
"""
import argparse
import datetime
import hashlib
import json
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossed  # noqa: E402
from lib import spice  # noqa: E402

FACTOR = 2
# benches that keep three ngspice runs going at once
THREADS = {"lane": 3, "model": 3, "pi": 3}
# signoff's words for a run that gave no figures
FAILED = re.compile(r"exited with|timed out|time-out|gave no value|SIGNOFF ERROR")


def bench_corners(bench, rows, corners):
    """The locked corners at which signoff runs a bench: those its rows name, or one run for a
    bench with no_corners (None)."""
    if bench.get("no_corners"):
        return [None]
    named = {c for row in rows if row.bench == bench["name"] for c in row.corners}
    return [c for c in corners if c in named] or list(corners)


def cwire(corner):
    return spice.corner(corner or "tt")["cwire"]


def signoff_command(config, bench, corner, out, doubled):
    command = ["signoff", "sim", config, bench]
    if corner:
        command += ["--corner", corner]
    if doubled:
        command += ["--at", f"cwire={FACTOR * cwire(corner):g}"]
    return command + ["--out", str(out)]


def signoff_result(out, bench, returncode, output):
    """Figures of one `signoff sim` run from its bench's own output, or why there are none."""
    reasons = [line.strip() for line in output.splitlines() if FAILED.search(line)]
    if reasons:
        return {}, reasons[0]
    if returncode not in (0, 1):
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        return {}, f"signoff exit {returncode}: {lines[-1] if lines else 'no output'}"
    logs = sorted((pathlib.Path(out) / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        return {}, f"{len(logs)} command logs of bench {bench} under {out}, expected 1"
    try:
        return crossed.figures(logs[0].read_text(errors="replace")), None
    except ValueError as exc:
        return {}, f"{logs[0]}: {exc}"


def report_results(path, runs):
    """Figures of each (bench, corner) from a whole signoff run's report.json and the command
    logs beside it; a run the report names as failed, or whose log is missing, fails."""
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise SystemExit(f"{path}: no spec check to read ({exc!r})") from None
    texts = [str(item.get("text", "")) for item in items]
    results = {}
    for bench, corner in runs:
        folder = path.parent / "spec" / bench
        if corner:
            logs = [folder / corner / "command.log"]
        else:
            logs = sorted(folder.glob("*/command.log"))
        if len(logs) != 1 or not logs[0].exists():
            results[bench, corner] = ({}, f"no run of {bench} at {corner or 'its one corner'} "
                                          f"in {path.parent}")
            continue
        where = str(logs[0].relative_to(path.parent))
        said = [t for t in texts if where in t and FAILED.search(t)]
        if said:
            results[bench, corner] = ({}, said[0])
            continue
        try:
            results[bench, corner] = (crossed.figures(logs[0].read_text(errors="replace")), None)
        except ValueError as exc:
            results[bench, corner] = ({}, f"{logs[0]}: {exc}")
    return report, results


def input_match(report):
    """How many of the report's input files still hash as they did in its run."""
    inputs = report.get("inputs", {})
    changed = []
    for name, digest in inputs.items():
        file = ROOT / name
        if not file.exists() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return len(inputs), changed


def source(about):
    """What a row's figure comes from, as its about text ends: schematic, model, RTL..."""
    match = re.search(r"\(([^()]*)\)\s*$", about)
    if match:
        return match.group(1)
    if about.startswith("model against"):
        return "model and schematic"
    return "not stated"


def entry(result, row):
    """(cell text, margin or None, met): a row at one run."""
    found, error = result
    if error:
        return "run failed", None, False
    if row.figure not in found:
        return "missing", None, False
    value, room, met = crossed.judge(found[row.figure], row.minimum, row.maximum)
    return crossed.number(value), room, met


def status(row, estimated, doubled):
    """A row's verdict at one corner from its two entries."""
    if row.stretch:
        word = "stretch, gates nothing"
        return f"{word}: met" if estimated[2] and doubled[2] else f"{word}: missed"
    if estimated[2] and doubled[2]:
        return "met"
    if estimated[2]:
        return "fails with doubled wire loads"
    if doubled[2]:
        return "fails as estimated"
    return "fails in both"


def table(config, rows, plan, estimated, doubled, benches):
    lines = ["| row | limit | source | corner | estimated | margin | doubled | margin | change | "
             "status |", "|---|---|---|---|---|---|---|---|---|---|"]
    failed = False
    for row in rows:
        kind = "locked" if row.locked else "own"
        limit = crossed.limit_text(row.minimum, row.maximum, row.unit)
        if row.bench not in benches:
            note = f"no [[bench]] {row.bench} in {config}"
            lines.append(f"| {row.name} ({kind}) | {limit} | {source(row.about)} | "
                         f"{', '.join(row.corners)} | {note} | | {note} | | | "
                         f"{'stretch, not run' if row.stretch else 'fails: not run'} |")
            failed |= not row.stretch
            continue
        corners = [c for c in plan[row.bench] if c is None or c in row.corners]
        for corner in corners:
            first = entry(estimated[row.bench, corner], row)
            second = entry(doubled[row.bench, corner], row)
            change = ""
            if first[1] is not None and second[1] is not None:
                change = crossed.number(second[1] - first[1])
            margins = [crossed.number(m) if m is not None else "" for m in (first[1], second[1])]
            verdict = status(row, first, second)
            failed |= verdict.startswith("fails")
            lines.append(f"| {row.name} ({kind}) | {limit} | {source(row.about)} | "
                         f"{corner or 'once'} | {first[0]} | {margins[0]} | {second[0]} | "
                         f"{margins[1]} | {change} | {verdict} |")
    return lines, failed


def document(config, rows, plan, estimated, doubled, benches, runs, jobs):
    lines = ["# Wire loads doubled", "",
             "Every row of the specification is given below at each of its corners with the "
             f"estimated wire load (cwire = {cwire('tt') * 1e15:g} fF on every local net) and "
             f"with that load doubled ({FACTOR * cwire('tt') * 1e15:g} fF). The margin is the "
             "distance from the figure to the limit in the row's unit, negative where the row "
             "is missed, and the change is the doubled run's margin less the estimated one's. "
             "Where a bench prints a figure more than once, the value with the least margin is "
             "shown. The source column says whether the figure comes from the schematic, the "
             "model or the RTL. Nothing is drawn, so no figure is extracted.", "",
             "## Runs", "", "| run | command | commit | date |", "|---|---|---|---|"]
    lines += [f"| {name} | {command} | {commit} | {date} |" for name, command, commit, date in runs]
    lines.append("")
    body, failed = table(config, rows, plan, estimated, doubled, benches)
    lines += ["## Rows", ""] + body + [""]

    unmoved = [b for b in benches.values() if b.get("no_corners")]
    if unmoved:
        lines += ["## Benches that no wire load moves", "",
                  "These benches run once, at no corner of the die, and their rows are listed "
                  "once above.", "", "| bench | reason |", "|---|---|"]
        lines += [f"| {b['name']} | {b['no_corners']} |" for b in unmoved] + [""]

    broken = [(run, bench, corner, result[1]) for run, results in
              (("estimated", estimated), ("doubled", doubled))
              for (bench, corner), result in results.items() if result[1]]
    if broken:
        lines += ["## Failed runs", "", "| run | bench | corner | error |", "|---|---|---|---|"]
        lines += [f"| {run} | {bench} | {corner or 'once'} | {error.replace('|', '/')} |"
                  for run, bench, corner, error in broken] + [""]

    lines += ["## CPU", "", "| run | bench | corner | CPU s | wall s |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {bench} | {corner or 'once'} | {job.cpu_s:.0f} | {job.wall_s:.0f} |"
              for (name, bench, corner), job in jobs.items()]
    total = sum(job.cpu_s for job in jobs.values())
    lines += ["", f"The runs above took {total:.0f} CPU-s ({total / 3600:.2f} CPU-hours) in all."]
    return "\n".join(lines) + "\n", failed or bool(broken)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--estimated", default=None,
                        help="report.json of a whole signoff run at the estimated wire loads")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wire-loads.md"))
    parser.add_argument("--config", default="signoff/rx.toml")
    parser.add_argument("--reuse", action="store_true",
                        help="write the report from the runs already in build/wireload")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = "python3 benches/wireload.py " + " ".join(sys.argv[1:])
    commit, date = crossed.provenance()
    corners, bench_list, rows = crossed.specification(ROOT / args.config)
    benches = {b["name"]: b for b in bench_list}
    plan = {name: bench_corners(b, rows, corners) for name, b in benches.items()}
    runs = [(name, corner) for name, chosen in plan.items() for corner in chosen]

    names = ["doubled"] if args.estimated else ["estimated", "doubled"]
    folder = ROOT / "build" / "wireload"
    jobs, places = {}, {}
    for name in names:
        for bench, corner in runs:
            out = folder / name / f"{bench}_{corner or 'once'}"
            job = crossed.Job(f"{name} {bench} {corner or 'once'}",
                              signoff_command(args.config, bench, corner, out, name == "doubled"),
                              out.with_suffix(".log"), THREADS.get(bench, 1))
            jobs[name, bench, corner] = job
            places[job.name] = (out, bench)

    def result(job):
        return signoff_result(*places[job.name], job.returncode, job.output)

    def progress(job):
        print(f"{job.name}: {job.cpu_s:.0f} CPU-s, {job.wall_s:.0f} s, "
              f"{result(job)[1] or 'figures read'}", flush=True)

    if args.reuse:
        for job in jobs.values():
            job.load()
    else:
        crossed.run_all(list(jobs.values()), args.jobs, report=progress)
        for job in jobs.values():
            job.save()
    results = {name: {(bench, corner): result(jobs[name, bench, corner]) for bench, corner in runs}
               for name in names}
    sim = (f"each bench as `signoff sim {args.config} BENCH --corner C "
           f"--at cwire={FACTOR * cwire('tt'):g}`")
    provenance = [("doubled", f"`{command}`, {sim}", commit, date)]
    if args.estimated:
        report, results["estimated"] = report_results(args.estimated, runs)
        count, changed = input_match(report)
        written = datetime.datetime.fromtimestamp(pathlib.Path(args.estimated).stat().st_mtime,
                                                  datetime.timezone.utc)
        inputs = (f"not recorded in report.json; {count - len(changed)} of its {count} input "
                  f"files hash as in the tree of the doubled run")
        if changed:
            inputs += f" ({', '.join(changed)} differ)"
        provenance.insert(0, ("estimated", f"`signoff run {args.config}`, read from "
                              f"{args.estimated} (verdict {report.get('verdict', 'not given')})",
                              inputs, written.strftime("%Y-%m-%d %H:%M UTC") + " (file time)"))
    else:
        provenance.insert(0, ("estimated", f"`{command}`, each bench as `signoff sim "
                              f"{args.config} BENCH --corner C`", commit, date))

    text, failed = document(args.config, rows, plan, results["estimated"], results["doubled"],
                            benches, provenance, jobs)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    if failed:
        sys.exit("wireload: a run failed or a binding row failed; see the report")


if __name__ == "__main__":
    main()
