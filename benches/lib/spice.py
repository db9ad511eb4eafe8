"""ngspice runs for the project's benches and scripts.

Under signoff the corner comes from $SIGNOFF_* and the deck includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Standalone (sizing, block work) the same header and leaf netlist are written
from signoff/rx.toml and its limits file, so a deck reads the same either way.
"""
import os
import pathlib
import re
import resource
import subprocess
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "rx.toml"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"

# log lines that void a run; ngspice often exits 0 after them
FAILED = re.compile(
    r"(^|\W)(error|aborted|timestep too small|singular matrix|no convergence|"
    r"unknown (subckt|model|parameter)|could not find|cannot open|fatal)",
    re.IGNORECASE)
# ngspice's own harmless lines that match the pattern above
HARMLESS = re.compile(r"(^Note:|Warning:|reltol|gmin stepping|source stepping)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def _config():
    with open(CONFIG, "rb") as f:
        config = tomllib.load(f)
    with open(ROOT / config["include"], "rb") as f:
        limits = tomllib.load(f)
    return config, limits


# the crossings of the specification's ranges, run outside CI, as overrides of a locked corner;
# (a) to (c) keep their device corner's resistors and capacitors
CROSSED = {
    "a": ("ss", {"vdd": 0.665, "temp": 0}),
    "b": ("ff", {"vdd": 0.665, "temp": 100}),
    "c": ("ff", {"vdd": 0.735, "temp": 100}),
    "d": ("ss", {"rscale": 0.8, "cscale": 0.9}),
    "e": ("ff", {"rscale": 1.2, "cscale": 1.1}),
}
CORNERS = ["tt", "ss", "ff", *CROSSED]


def corner(name=None):
    """The corner's process, supply, temperature and parameters: a locked corner, or a crossing
    (a) to (e) of CROSSED."""
    if name is None and os.environ.get("SIGNOFF_CORNER"):
        env = os.environ
        return {
            "name": env["SIGNOFF_CORNER"],
            "process": env["SIGNOFF_PROCESS"],
            "vdd": float(env["SIGNOFF_VDD"]),
            "temp": float(env["SIGNOFF_TEMP"]),
            "rscale": float(env["SIGNOFF_RSCALE"]),
            "cscale": float(env["SIGNOFF_CSCALE"]),
            "cwire": float(env["SIGNOFF_CWIRE"]),
        }
    name = name or "tt"
    if name in CROSSED:
        base, override = CROSSED[name]
        return {**corner(base), **override, "name": name}
    _, limits = _config()
    for c in limits["corner"]:
        if c["name"] == name:
            return {"name": name, "process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
                    **c.get("params", {})}
    raise KeyError(f"no corner {name} in the limits file")


def leaves():
    config, _ = _config()
    return list(config["library"]["cells"])


def under_signoff():
    return bool(os.environ.get("SIGNOFF_HEADER"))


def header(workdir, name=None, **override):
    """Path of a header for the corner: signoff's own, or one written the same way."""
    if under_signoff() and name is None and not override:
        return pathlib.Path(os.environ["SIGNOFF_HEADER"])
    c = dict(corner(name))
    c.update(override)
    config, _ = _config()
    lines = [f"* {c['name']}",
             f".include {PDK / 'ngspice' / ('7nm_' + c['process'].upper() + '.pm')}",
             ".option seed=1",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={c[k]}" for k in ("rscale", "cscale", "cwire")]
    lines += [f'.include "{ROOT / p}"' for p in config.get("spice", {}).get("include", [])]
    path = pathlib.Path(workdir) / f"header_{c['name']}.spice"
    _write(path, "\n".join(lines) + "\n")
    return path


def netlist(workdir, cells=None):
    """Path of the leaf netlist: signoff's own, or the leaves' files joined."""
    if under_signoff() and cells is None:
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    cells = cells or leaves()
    text = "".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in cells)
    path = pathlib.Path(workdir) / "cells.spice"
    _write(path, text)
    return path


def _userinit():
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    folder = ROOT / "build" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {PDK / 'osdi' / 'bsimcmg.osdi'}\n")
    _write(folder / ".spiceinit", text)
    return str(folder)


def _write(path, text):
    """Write text to path whole, and only when it differs: runs in other threads and processes
    may be reading it."""
    path = pathlib.Path(path)
    if path.exists() and path.read_text() == text:
        return
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def workdir(bench, corner_name=None):
    """$SIGNOFF_DIR under signoff, else build/run/BENCH/CORNER."""
    if os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        path = ROOT / "build" / "run" / bench / (corner_name or corner()["name"])
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(deck, name, folder, tstop=None, data=None):
    """Run one deck with one thread; fail on any error line, a non-zero exit or a run cut short.

    tstop: the transient's end; data: a wrdata file whose last time must reach it.
    Returns the measures printed as 'name = value' in the log.
    """
    folder = pathlib.Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=_userinit(), OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                          cwd=folder, env=env, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    log += proc.stdout
    if proc.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exit {proc.returncode}")
    bad = [line for line in log.splitlines() if FAILED.search(line) and not HARMLESS.search(line)]
    if bad:
        raise SimulationError(f"{deck_path}: {bad[0].strip()}")
    if tstop is not None:
        if data is None:
            raise SimulationError(f"{deck_path}: a transient needs a data file to check its end")
        reached = read_data(folder / data)[-1, 0]
        if reached < tstop * (1 - 1e-6):
            raise SimulationError(f"{deck_path}: stopped at {reached:.4g} s of {tstop:.4g} s")
    measures = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        measures[match.group(1).lower()] = float(match.group(2))
    return measures


def read_data(path, columns=None):
    """A wrdata file as an array; fails on a missing, empty, ragged or NaN file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SimulationError(f"{path}: empty")
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        raise SimulationError(f"{path}: ragged rows")
    try:
        array = np.array(rows, dtype=float)
    except ValueError as exc:
        raise SimulationError(f"{path}: not numeric ({exc})") from None
    if not np.all(np.isfinite(array)):
        raise SimulationError(f"{path}: NaN or infinite values")
    if columns is not None and width != columns:
        raise SimulationError(f"{path}: {width} columns, expected {columns}")
    return array


def cpu_seconds():
    """User and system CPU of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
