"""Timing bench before placement: rx_logic synthesised by the stock flow's own synthesis step and
timed by OpenSTA against flow/rx_logic.sdc at the kit's slow and fast libraries.

The netlist is the one the flow goes on to place (1_2_yosys.v: Yosys with read_slang, the kit's
slow Liberty, abc mapping to the asap7 cells with the platform's dont_use list). Each library is
timed in a session of its own, as sign-off times one corner at a time. The clocks are ideal (the
SDC sets them propagated only once the tree is built), no wire load is used (the asap7 Liberty
defines none and no parasitics are read), and the SDC's own 5 % derate applies. Hold is printed
but judged only after the clock tree, in the flow bench: with ideal clocks there is no skew yet,
and the flow repairs hold after the tree.
"""
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from lib import spice  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "rx_logic.sdc"
STEM = pathlib.Path("asap7") / "rx_logic" / "base"
DESIGN = "rx_logic"
# the flow's variables that name each library's files (flow/config.mk)
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# a slack this large is OpenSTA's value for no constrained path at all
UNCONSTRAINED_PS = 1e6

# One library's session. The report's lines are read by sta_report() below; check_timing_cmd's
# arguments are no_input_delay, no_output_delay, multiple_clock, no_clock,
# unconstrained_endpoints, loops and generated_clocks.
TCL = r"""
suppress_msg 1212
foreach file $::env(STA_LIBS) { read_liberty $file }
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_DESIGN)
read_sdc $::env(STA_SDC)

proc flagged {args} {
  set count 0
  foreach error [sta::check_timing_cmd {*}$args] { incr count [expr {[llength $error] - 1}] }
  return $count
}

set file [open $::env(STA_REPORT) w]
puts $file "library $::env(STA_LIBRARY)"
foreach clock [all_clocks] {
  puts $file "clock [get_name $clock] [llength [all_registers -clock $clock]]"
}
puts $file "registers [llength [all_registers]]"
puts $file "unclocked [flagged 0 0 0 1 0 0 0]"
puts $file "unconstrained [flagged 0 0 0 0 1 0 0]"
puts $file [format "worst setup %.3f" [worst_slack -max]]
puts $file [format "worst hold %.3f" [worst_slack -min]]
puts $file "end"
close $file

report_checks -path_delay max -digits 2
report_checks -path_delay min -digits 2
"""


class StaError(RuntimeError):
    pass


def need_tool(name):
    path = shutil.which(name)
    if not path:
        raise StaError(f"missing tool: {name}")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise StaError("FLOW_HOME does not hold the stock flow's Makefile")
    return pathlib.Path(home)


def flow_command(workdir, *targets):
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={workdir}", *targets]


def library_files(text, variable):
    """The files of one of the flow's variables, from `make print-VARIABLE`: one line,
    'VARIABLE: file file ...', each file present."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not lines[0].startswith(f"{variable}: "):
        raise StaError(f"the flow's {variable} not understood: {' / '.join(lines)[:80]}")
    files = lines[0][len(variable) + 2:].split()
    if not files:
        raise StaError(f"the flow's {variable} is empty")
    for name in files:
        if not pathlib.Path(name).is_file():
            raise StaError(f"the flow's {variable} names a missing file {name}")
    return files


def sta_report(text, library):
    """{'clocks': {name: registers}, 'registers', 'unclocked', 'unconstrained', 'setup', 'hold'}
    from the session's report, slacks in ps. Every line in its place; a clock that reaches no
    register, or a slack of no constrained path, fails."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise StaError(f"{library}: timing report truncated or empty")
    if lines[0] != f"library {library}":
        raise StaError(f"{library}: timing report of another library: {lines[0][:60]}")
    found = {"clocks": {}}
    keys = iter(("registers", "unclocked", "unconstrained", "setup", "hold"))
    expected = next(keys)
    for number, line in enumerate(lines[1:-1], 2):
        clock = re.fullmatch(r"clock (\S+) (\d+)", line)
        count = re.fullmatch(r"(registers|unclocked|unconstrained) (\d+)", line)
        slack = re.fullmatch(r"worst (setup|hold) (-?\d+\.\d+)", line)
        if clock and expected == "registers":
            if clock.group(1) in found["clocks"]:
                raise StaError(f"{library}: clock {clock.group(1)} reported twice")
            found["clocks"][clock.group(1)] = int(clock.group(2))
            continue
        key, value = None, None
        if count:
            key, value = count.group(1), int(count.group(2))
        elif slack:
            key, value = slack.group(1), float(slack.group(2))
        if key != expected:
            raise StaError(f"{library}: timing report line {number} not understood: {line[:60]}")
        found[key] = value
        expected = next(keys, None)
    if expected is not None:
        raise StaError(f"{library}: timing report lacks its {expected} line")
    if not found["clocks"]:
        raise StaError(f"{library}: the SDC defines no clock that OpenSTA found")
    for name, registers in found["clocks"].items():
        if not registers:
            raise StaError(f"{library}: clock {name} reaches no register")
    if not found["registers"]:
        raise StaError(f"{library}: the netlist has no register")
    for side in ("setup", "hold"):
        if not math.isfinite(found[side]) or abs(found[side]) >= UNCONSTRAINED_PS:
            raise StaError(f"{library}: no constrained {side} path ({found[side]:g} ps)")
    return found


def synthesise(workdir):
    """The flow's own synthesis step, alone, into an emptied workdir: its gate netlist."""
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    netlist = workdir / "results" / STEM / "1_2_yosys.v"
    with open(workdir / "synth.log", "w") as log:
        result = subprocess.run(flow_command(workdir, str(netlist)), cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode or not netlist.is_file():
        raise StaError(f"synthesis stopped with exit code {result.returncode}; "
                       f"see {workdir / 'synth.log'}")
    return netlist


def time_library(workdir, netlist, library, sta):
    variable = LIBRARIES[library]
    printed = subprocess.run(flow_command(workdir, "-s", f"print-{variable}"), cwd=ROOT,
                             capture_output=True, text=True)
    if printed.returncode:
        raise StaError(f"the flow could not print {variable}: {printed.stderr.strip()[:80]}")
    files = library_files(printed.stdout, variable)
    script = workdir / "sta.tcl"
    script.write_text(TCL)
    report = workdir / f"sta_{library}.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ, STA_LIBS=" ".join(files), STA_NETLIST=str(netlist),
               STA_DESIGN=DESIGN, STA_SDC=str(SDC), STA_LIBRARY=library, STA_REPORT=str(report))
    log = workdir / f"sta_{library}.log"
    with open(log, "w") as out:
        result = subprocess.run([sta, "-no_splash", "-exit", str(script)], cwd=workdir, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        raise StaError(f"OpenSTA stopped with exit code {result.returncode} at the {library} "
                       f"library; see {log}")
    if not report.is_file():
        raise StaError(f"OpenSTA wrote no report at the {library} library; see {log}")
    return sta_report(report.read_text(), library)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir")
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "sta"
    else:
        workdir = pathlib.Path(args.workdir or ROOT / "build" / "sta")
    workdir = workdir.resolve()

    try:
        need_tool("make")
        need_tool("yosys")
        sta = need_tool("sta")
        flow_home()
        netlist = synthesise(workdir)
        results = {library: time_library(workdir, netlist, library, sta)
                   for library in LIBRARIES}
        counts = {(r["registers"], r["unclocked"], r["unconstrained"], tuple(r["clocks"].items()))
                  for r in results.values()}
        if len(counts) != 1:
            raise StaError("the libraries' sessions found different clocks or endpoints")
    except StaError as exc:
        print(f"sta bench failed: {exc}")
        sys.exit(1)

    first = results["slow"]
    clocks = ", ".join(f"{name} {count}" for name, count in first["clocks"].items())
    print(f"# rx_logic synthesised by the flow's synthesis step, before placement: "
          f"{first['registers']} registers; clocks (registers): {clocks}")
    print("# OpenSTA, one library a session, flow/rx_logic.sdc with its 5 % derate, ideal clocks, "
          "no wire load; hold with ideal clocks is printed, not judged (no tree, no skew yet)")
    print(f"clocks = {len(first['clocks'])}")
    print(f"unclocked_register_pins = {first['unclocked']}")
    print(f"unconstrained_endpoints = {first['unconstrained']}")
    for library, found in results.items():
        print(f"setup_slack_{library}_ns = {found['setup'] / 1000:.4f}")
        print(f"hold_slack_{library}_ns = {found['hold'] / 1000:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
