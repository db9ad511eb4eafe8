"""Each block's shortest bench at the crossings (a) to (e) of the specification's ranges, schematic.

    python3 benches/crossed.py [--jobs N] [--corners a b c d e] [--benches op pi ...] [--out FILE]
"""
import argparse
import dataclasses
import datetime
import math
import os
import pathlib
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from lib import spice  # noqa: E402

# bench: (script, ngspice runs it keeps going at once)
BENCHES = {
    "op": ("benches/op.py", 1),
    "pi": ("benches/pi.py", 3),
    "frontend": ("benches/frontend.py", 1),
    "demux": ("benches/demux.py", 2),
    "term": ("benches/term.py", 1),
    "rl": ("benches/rl.py", 1),
    "offset": ("benches/offset.py", 2),
}
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")


def figures(text):
    """Every 'name = value' line of a bench's output: each name with its values in order.

    A line of that form whose value is not one finite number fails. Other lines are prose, and
    so are indented ones: a Python warning quotes its source line indented.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.rstrip())
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"line {number}: garbled figure {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number}: figure {name} is {value}")
        found.setdefault(name, []).append(value)
    return found


def values(found, name):
    """The values printed under name; fails when it was never printed."""
    if name not in found:
        raise ValueError(f"figure {name} missing")
    return found[name]


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: list
    stretch: bool
    about: str
    locked: bool


def specification(config=spice.CONFIG):
    """Locked corner names, [[bench]] entries and [[spec]] rows of a configuration and the
    limits files it includes, the included rows first."""
    config = pathlib.Path(config)
    with open(config, "rb") as f:
        own = tomllib.load(f)
    includes = own.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    tables = []
    for path in includes:
        with open(ROOT / path, "rb") as f:
            tables.append((tomllib.load(f), True))
    tables.append((own, False))
    corners = [c["name"] for table, _ in tables for c in table.get("corner", [])]
    if not corners:
        raise ValueError(f"{config}: no [[corner]] in it or its includes")
    benches = [b for table, _ in tables for b in table.get("bench", [])]
    rows = []
    for table, locked in tables:
        for spec in table.get("spec", []):
            bench, dot, figure = spec["figure"].partition(".")
            if not dot:
                raise ValueError(f"row {spec['name']}: figure {spec['figure']!r} is not BENCH.NAME")
            if spec.get("min") is None and spec.get("max") is None:
                raise ValueError(f"row {spec['name']}: no min or max")
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), list(spec.get("corners", corners)),
                            bool(spec.get("stretch", False)), spec.get("about", ""), locked))
    return corners, benches, rows


def margin(value, minimum=None, maximum=None):
    """Distance of value inside its limits, in their unit, negative where it misses; with both
    limits, the distance to the nearer."""
    sides = []
    if minimum is not None:
        sides.append(value - minimum)
    if maximum is not None:
        sides.append(maximum - value)
    if not sides:
        raise ValueError("a limit needs a min or a max")
    return min(sides)


def judge(printed, minimum=None, maximum=None):
    """The worst of the values printed under a figure against its limits: (value, margin, met).

    A value that meets a lone max only by being negative misses it, as it does in signoff.
    """
    if not printed:
        raise ValueError("no value to judge")
    worst = min(printed, key=lambda v: margin(v, minimum, maximum))
    room = margin(worst, minimum, maximum)
    met = room >= 0 and not (minimum is None and worst < 0)
    return worst, room, met


def limit_text(minimum, maximum, unit=""):
    unit = f" {unit}" if unit else ""
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}{unit}"
    if minimum is not None:
        return f">= {minimum:g}{unit}"
    return f"<= {maximum:g}{unit}"


def number(value):
    return f"{value:.6g}"


@dataclasses.dataclass
class Job:
    name: str
    command: list
    log: pathlib.Path
    threads: int = 1
    returncode: int | None = None
    pid: int | None = None
    cpu_s: float = 0.0
    wall_s: float = 0.0
    output: str = ""

    def run(self, env=None):
        """Run the command from the project's root, its output to log; keeps its exit code and
        its CPU, its children's included."""
        self.log.parent.mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        with open(self.log, "w") as out:
            # unbuffered, so that a script's error line is its log's last line
            env = dict(env or os.environ, PYTHONUNBUFFERED="1")
            process = subprocess.Popen(self.command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                                       stdout=out, stderr=subprocess.STDOUT,
                                       start_new_session=True)
            self.pid = process.pid
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.returncode = process.returncode
        self.wall_s = time.monotonic() - start
        self.cpu_s = usage.ru_utime + usage.ru_stime
        self.output = self.log.read_text(errors="replace")

    def save(self):
        """Exit code, CPU and wall time beside the log, for a later report to read."""
        self.log.with_suffix(".exit").write_text(f"{self.returncode} {self.cpu_s} {self.wall_s}\n")

    def load(self):
        """A finished run from its log and the figures save() wrote; fails when either is missing."""
        record = self.log.with_suffix(".exit")
        if not record.is_file() or not self.log.is_file():
            raise SystemExit(f"crossed: no finished run of {self.name} in {self.log.parent}")
        code, cpu, wall = record.read_text().split()
        self.returncode, self.cpu_s, self.wall_s = int(code), float(cpu), float(wall)
        self.output = self.log.read_text(errors="replace")

    def stop(self, pid=None):
        """Kill the run's process group, ngspice included."""
        try:
            os.killpg(pid or self.pid, signal.SIGKILL)
        except (ProcessLookupError, TypeError):
            pass

    def error(self):
        """Why the run failed, or None."""
        if self.returncode != 0:
            lines = [line.strip() for line in self.output.splitlines() if line.strip()]
            return f"exit {self.returncode}: {lines[-1] if lines else 'no output'}"
        return None


def progress(job):
    print(f"{job.name}: {job.cpu_s:.1f} CPU-s, {job.wall_s:.1f} s, {job.error() or 'ok'}",
          flush=True)


def run_all(jobs, slots, env=None, report=progress):
    """Each job once, the ones with more threads first, keeping at most slots threads going;
    a job with more threads than slots runs alone. report(job) follows each job's end."""
    pending = sorted(jobs, key=lambda job: -job.threads)
    free, running, finished = slots, 0, []
    changed = threading.Condition()

    def work(job):
        try:
            job.run(env=env)
        except OSError as exc:
            job.returncode, job.output = -1, f"could not start: {exc}"
        with changed:
            finished.append(job)
            changed.notify()

    started = []
    try:
        with changed:
            while pending or running:
                for job in list(pending):
                    need = min(job.threads, slots)
                    if need <= free:
                        free -= need
                        running += 1
                        pending.remove(job)
                        started.append(job)
                        threading.Thread(target=work, args=(job,), daemon=True).start()
                changed.wait_for(lambda: finished)
                while finished:
                    job = finished.pop()
                    free += min(job.threads, slots)
                    running -= 1
                    report(job)
    except BaseException:
        # the runs sit in sessions of their own, out of reach of the terminal's interrupt
        for job in started:
            if job.returncode is None:
                job.stop()
        raise
    return jobs


def provenance():
    """The tree's commit as git describes it, and the time now."""
    describe = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True)
    if describe.returncode != 0 or not describe.stdout.strip():
        raise SystemExit(f"git describe failed: {describe.stderr.strip()}")
    now = datetime.datetime.now(datetime.timezone.utc)
    return describe.stdout.strip(), now.strftime("%Y-%m-%d %H:%M UTC")


def clean_environment():
    """The caller's environment without signoff's variables, so that every bench runs alone."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["OMP_NUM_THREADS"] = "1"
    return env


def misses(found, error, row):
    """Whether a binding row's figure fails at one run: the run failed, the figure is missing
    or it misses the limit."""
    if row.stretch:
        return False
    if error or row.figure not in found:
        return True
    return not judge(found[row.figure], row.minimum, row.maximum)[2]


def cell(found, error, name, rows):
    """A figure's table cell at one corner: its values, and 'fails' where it misses or the run
    failed."""
    if name not in found:
        if error:
            return "fails (run)"
        return "missing, fails" if any(not row.stretch for row in rows) else "missing"
    text = ", ".join(number(v) for v in found[name])
    if error:
        return f"{text}, fails (run)"
    return f"{text} fails" if any(misses(found, error, row) for row in rows) else text


def bench_section(bench, script, corners, results, rows):
    """Markdown lines of one bench: its figures at each corner with their limits, then its runs."""
    lines = [f"## {bench}", "", f"`python3 {script} --corner C`", ""]
    names = []
    for corner in corners:
        for name in results[corner][0]:
            if name not in names:
                names.append(name)
    for row in rows:
        if row.figure not in names:
            names.append(row.figure)
    if names:
        lines += ["| figure | limit | " + " | ".join(corners) + " |",
                  "|---|---|" + "---|" * len(corners)]
        for name in names:
            own = [row for row in rows if row.figure == name]
            limit = "; ".join(f"{limit_text(row.minimum, row.maximum, row.unit)} ({row.name}"
                              f"{', stretch' if row.stretch else ''})" for row in own)
            cells = [cell(*results[corner][:2], name, own) for corner in corners]
            lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["| corner | CPU s | wall s | run | log |", "|---|---|---|---|---|"]
    for corner in corners:
        _, error, job = results[corner]
        cpu = f"{job.cpu_s:.1f}" if job else ""
        wall = f"{job.wall_s:.1f}" if job else ""
        log = job.log.relative_to(ROOT) if job else ""
        run = f"fails: {error.replace('|', '/')}" if error else "ok"
        lines.append(f"| {corner} | {cpu} | {wall} | {run} | {log} |")
    return lines + [""]


KEPT_HEADER = re.compile(r"^Generated by `([^`]*)` at commit (\S+) on ([^.]*)\.")


def kept_sections(text, run):
    """The sections of a previous report for benches not in run, each whole under its heading
    with a line that says where it comes from, and its sections that no bench of BENCHES makes
    (records of runs outside the generator, which say their own runs), whole; fails when the
    report does not say how it was made."""
    lines = text.splitlines()
    made = next((KEPT_HEADER.match(line) for line in lines if KEPT_HEADER.match(line)), None)
    if made is None:
        raise ValueError("the kept report does not say which command and commit made it")
    command, commit, date = made.groups()
    sections, current = {}, None
    for line in lines:
        if line.startswith("## "):
            current = line[3:].strip()
            sections[current] = [line]
            if current in BENCHES:
                sections[current] += ["", f"Kept from the previous report, not rerun: generated "
                                          f"by `{command}` at commit {commit} on {date}."]
        elif current is not None:
            sections[current].append(line)
    return {name: body for name, body in sections.items() if name not in run}


def outcome(job):
    """Figures and error of a finished run; a garbled line fails the run."""
    error = job.error()
    try:
        found = figures(job.output)
    except ValueError as exc:
        return {}, error or str(exc)
    return found, error


def corner_lines(corners):
    lines = ["| corner | devices | supply | temperature | R | C | cwire |",
             "|---|---|---|---|---|---|---|"]
    for name in corners:
        c = spice.corner(name)
        lines.append(f"| {name} | {c['process']} | {c['vdd']:g} V | {c['temp']:g} C | "
                     f"x {c['rscale']:g} | x {c['cscale']:g} | {c['cwire'] * 1e15:g} fF |")
    return lines


def document(command, commit, date, corners, sections):
    lines = ["# Crossed corners", "",
             f"Generated by `{command}` at commit {commit} on {date}. Every figure is schematic: "
             "pre-layout transistors in ngspice on the ASAP7 models, with the estimated wire "
             "loads. Each block's shortest bench ran once at each corner below, standalone, "
             "with the corner's supply, temperature and passive scales.", ""]
    lines += corner_lines(corners) + [""]
    lines += ["Corners (a) to (e) are the crossings of the specification's ranges that the "
              "locked corners leave out. A figure that a row of signoff/rx.toml names is held to "
              "that row's limit at every corner here, although the row itself may be locked at "
              "fewer corners. A figure that misses its limit, and every figure of a run that "
              "failed, reads \"fails\"; a failed run's error line is in its bench's run table.",
              ""]
    for section in sections:
        lines += section
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--corners", nargs="+", default=list(spice.CROSSED),
                        choices=spice.CORNERS)
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=list(BENCHES))
    parser.add_argument("--reuse", nargs="+", default=[], choices=list(BENCHES),
                        help="benches whose runs already in build/run/crossed are read, not rerun")
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossed-corners.md"))
    parser.add_argument("--keep", default=None, metavar="FILE",
                        help="a previous report whose sections of the benches not run here are "
                             "copied whole, each marked as kept")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = [c for c in spice.CORNERS if c in args.corners]
    command = "python3 benches/crossed.py " + " ".join(sys.argv[1:])
    commit, date = provenance()
    _, _, rows = specification()

    missing = {bench: f"{BENCHES[bench][0]} is not on disk" for bench in args.benches
               if not (ROOT / BENCHES[bench][0]).exists()}
    jobs = {}
    for bench in args.benches:
        if bench in missing:
            continue
        script, threads = BENCHES[bench]
        for corner in corners:
            log = ROOT / "build" / "run" / "crossed" / bench / f"{corner}.log"
            jobs[bench, corner] = Job(f"{bench} {corner}",
                                      [sys.executable, script, "--corner", corner], log, threads)
    for bench, reason in missing.items():
        print(f"{bench}: fails, {reason}")
    fresh = [job for (bench, _), job in jobs.items() if bench not in args.reuse]
    for (bench, _), job in jobs.items():
        if bench in args.reuse:
            job.load()
    run_all(fresh, args.jobs, env=clean_environment())
    for job in fresh:
        job.save()

    failed = bool(missing)
    kept = kept_sections(pathlib.Path(args.keep).read_text(), args.benches) if args.keep else {}
    sections = []
    for bench in [*BENCHES, *(name for name in kept if name not in BENCHES)]:
        if bench in kept:
            sections.append(kept[bench])
            continue
        if bench not in args.benches:
            continue
        own = [row for row in rows if row.bench == bench]
        results = {}
        for corner in corners:
            job = jobs.get((bench, corner))
            found, error = outcome(job) if job else ({}, missing[bench])
            results[corner] = (found, error, job)
            failed |= bool(error) or any(misses(found, error, row) for row in own)
        sections.append(bench_section(bench, BENCHES[bench][0], corners, results, own))
        cpu = sum(job.cpu_s for (b, _), job in jobs.items() if b == bench)
        print(f"{bench}: {cpu:.1f} CPU-s at {' '.join(corners)}")

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(document(command, commit, date, corners, sections))
    print(f"wrote {out}")
    if failed:
        sys.exit("crossed: a run failed or a figure missed its limit; see the report")


if __name__ == "__main__":
    main()
