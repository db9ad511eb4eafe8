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
    with open(workdir / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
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
    """{corner: total power in W} from the final report's report_power of each corner."""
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
        slacks = corner_slacks(read_report(reports / "6_corners.rpt"))
        power = corner_power(read_report(reports / "6_finish.rpt"))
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
    print(f"route_violations = {violations}")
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
