"""Flow bench: rx_logic through the kit's stock OpenROAD flow, read from the flow's own reports."""
import argparse
import json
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
STEM = pathlib.Path("asap7") / "rx_logic" / "base"
CORNERS = ("slow", "fast")
CORES = 2
IMAGE_WIDTH = 480
IMAGE_COLOURS = 32


class FlowError(RuntimeError):
    pass


def run_flow(workdir, cores=CORES):
    """The stock flow from synthesis to the final report, in an emptied workdir."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    command = ["make", "-f", str(pathlib.Path(home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={workdir}", f"NUM_CORES={cores}"]
    # OpenROAD's threads wait for each other passively: with the OpenMP runtime's default spin,
    # a thread whose partner has lost its CPU to another bench burns its own. Run alone on two
    # threads the flow took 959 CPU-s with the same figures as the 1686 of the two-core clean-clone
    # run of 900dc74, where it shared two CPUs with other benches (architecture section 12.1); the
    # wait policy changes no result
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    with open(workdir / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow stopped with exit code {result.returncode}; "
                        f"see {workdir / 'flow.log'}")


def route_violations(text):
    """Violations in detailed routing's DRC report: one 'violation type:' line each, the
    lines below it indented."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() and count):
            raise FlowError(f"DRC report line {number} not understood: {line.strip()[:60]}")
    return count


def antenna_violations(text):
    """(nets, gate pins) over an antenna ratio in check_antennas' report. The report lists each
    such net ('Net:'), every gate pin on it ('Pin:'), each layer under the pin ('Layer:'), and
    for each layer ratio lines, each followed by its required ratio, marked (VIOLATED) when the
    ratio passes it. A clean design gives an empty report."""
    nets, pins = set(), set()
    net = pin = layer = None
    ratio_open = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        head = re.fullmatch(r"(Net|Pin|Layer): +(\S.*)", stripped)
        ratio = re.fullmatch(r"(Partial|Cumulative) area ratio: +-?\d+\.\d+", stripped)
        required = re.fullmatch(r"Required ratio: +-?\d+\.\d+ \([A-Za-z ]+\)( \(VIOLATED\))?",
                                stripped)
        if head and not ratio_open and head.group(1) == "Net" and not line[0].isspace():
            net, pin, layer = head.group(2), None, None
        elif head and not ratio_open and head.group(1) == "Pin" and net is not None:
            pin, layer = head.group(2), None
        elif head and not ratio_open and head.group(1) == "Layer" and pin is not None:
            layer = head.group(2)
        elif ratio and not ratio_open and layer is not None:
            ratio_open = True
        elif required and ratio_open:
            ratio_open = False
            if required.group(1):
                nets.add(net)
                pins.add((net, pin))
        else:
            raise FlowError(f"antenna report line {number} not understood: {stripped[:60]}")
    if ratio_open:
        raise FlowError("antenna report ends on a ratio without its required ratio")
    return len(nets), len(pins)


def antenna_rules(text):
    """(routing layers with antenna rules, routing layers, input pins with a gate area, input
    pins) from rx_logic.tcl's count over the final database: without rules or gate areas the
    antenna check has nothing to count against."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    patterns = (r"antenna rules on (\d+) of (\d+) routing layers",
                r"gate area on (\d+) of (\d+) input pins of the cells used")
    found = [re.fullmatch(pattern, line) for pattern, line in zip(patterns, lines)]
    if len(lines) != len(patterns) or not all(found):
        raise FlowError(f"antenna rule count not understood: {' / '.join(lines)[:60]}")
    return tuple(int(number) for match in found for number in match.groups())


def antenna_check(reports):
    """The antenna check of the routed design: the flow's report after detailed routing, which
    nothing later reroutes, and what it counts against."""
    nets, pins = antenna_violations(read_report(reports / "drt_antennas.log"))
    return nets, pins, antenna_rules(read_report(reports / "6_antenna_rules.rpt"))


def corner_slacks(text, corners=CORNERS):
    """{corner: (setup, hold)} in the report's unit, from rx_logic.tcl's corner report."""
    found = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        heading = re.fullmatch(r"corner (\S+)", line.strip())
        slack = re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?)", line.strip())
        if heading:
            corner = heading.group(1)
            if corner in found:
                raise FlowError(f"corner {corner} reported twice")
            found[corner] = {}
        elif slack and corner is not None:
            side = slack.group(1)
            if side in found[corner]:
                raise FlowError(f"corner {corner}: two {side} slacks")
            found[corner][side] = float(slack.group(2))
        else:
            raise FlowError(f"corner report line {number} not understood: {line.strip()[:60]}")
    if sorted(found) != sorted(corners):
        raise FlowError(f"corner report holds {sorted(found)}, not {sorted(corners)}")
    for corner, sides in found.items():
        if sorted(sides) != ["max", "min"]:
            raise FlowError(f"corner {corner} lacks a setup or a hold slack")
    return {corner: (sides["max"], sides["min"]) for corner, sides in found.items()}


def corner_power(text, corners=CORNERS):
    """{corner: total power in W} from rx_logic.tcl's report_power of each corner, made in the
    final report on its extracted parasitics."""
    found = {}
    corner = None
    for line in text.splitlines():
        heading = re.fullmatch(r"Corner: (\S+)", line.strip())
        if heading:
            corner = heading.group(1)
            continue
        fields = line.split()
        if corner and fields and fields[0] == "Total" and corner not in found:
            try:
                found[corner] = float(fields[4])
            except (IndexError, ValueError):
                raise FlowError(f"power line of corner {corner} not understood: "
                                f"{line.strip()[:60]}") from None
    if sorted(found) != sorted(corners):
        raise FlowError(f"power reported for {sorted(found)}, not {sorted(corners)}")
    return found


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def save_image(reports, path, width=IMAGE_WIDTH, colours=IMAGE_COLOURS):
    """The flow's own picture of the routed block, scaled down to a small palette for doc/."""
    from PIL import Image
    source = reports / "final_all.webp.png"
    if not source.is_file():
        raise FlowError(f"missing image {source}")
    with Image.open(source) as image:
        height = round(image.height * width / image.width)
        small = image.convert("RGB").resize((width, height), Image.LANCZOS)
        small.quantize(colours).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir")
    parser.add_argument("--image", help="also write the routed block's picture here")
    parser.add_argument("--cores", type=int, default=CORES)
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        workdir = pathlib.Path(args.workdir or ROOT / "build" / "flow")
    workdir = workdir.resolve()

    try:
        run_flow(workdir, args.cores)
        reports = workdir / "reports" / STEM
        logs = workdir / "logs" / STEM
        violations = route_violations(read_report(reports / "5_route_drc.rpt"))
        antenna_nets, antenna_pins, rules = antenna_check(reports)
        slacks = corner_slacks(read_report(reports / "6_corners.rpt"))
        power = corner_power(read_report(reports / "6_power.rpt"))
        metrics = json.loads(read_report(logs / "6_report.json"))
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__instance__area__stdcell"]
        if args.image:
            save_image(reports, pathlib.Path(args.image))
    except (FlowError, KeyError, ValueError) as exc:
        print(f"flow bench failed: {exc}")
        sys.exit(1)

    print(f"# rx_logic, stock flow on asap7, routed: {cells} cells, {area:.1f} um2 of cells")
    for corner in CORNERS:
        print(f"# {corner}: logic power {power[corner] * 1e3:.3f} mW (the flow's estimate, "
              f"default activity)")
    print(f"# antennas after detailed routing: {antenna_nets} nets, {antenna_pins} gate pins over a "
          f"ratio; the kit's rules cover {rules[0]} of {rules[1]} routing layers and give a gate "
          f"area to {rules[2]} of {rules[3]} input pins of the cells used"
          + ("" if rules[0] and rules[2] else ", so the check has nothing to count against"))
    print(f"route_violations = {violations}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_rule_layers = {rules[0]}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup / 1000:.4f}")
        print(f"hold_slack_{corner}_ns = {hold / 1000:.4f}")
    for corner in CORNERS:
        print(f"logic_power_{corner}_mw = {power[corner] * 1e3:.3f}")
    print(f"cells = {cells}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
