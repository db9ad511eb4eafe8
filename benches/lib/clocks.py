"""Bench quadrature clocks at 8 GHz for the interpolators and clk_refdiv.

Each side is a trapezoid between COMMON -+ SWING/2 with EDGE ramps (0 to 100 %) behind OHMS.
The I pair's rising crossing (p above n) falls at delay + EDGE/2 + k * PERIOD at the sources,
and the Q pair's a quarter period later. Ramps about as long as the I-to-Q spacing keep the
interpolator's steps even: with sharp edges the summed currents switch one after the other.
"""
import re

PERIOD = 125e-12
COMMON = 0.55
SWING = 0.3
EDGE = 50e-12
OHMS = 50

NETS = ("cip", "cin", "cqp", "cqn")

PULSE = re.compile(r"v(\S+) (\S+) (\S+) pulse\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)")


def quadrature(running=True, nets=NETS, delay=0.0):
    """SPICE lines for the I (nets[0], nets[1]) and Q (nets[2], nets[3]) clocks.

    Stopped clocks hold p low and n high.
    """
    low, high = f"{COMMON - SWING / 2:.6g}", f"{COMMON + SWING / 2:.6g}"
    width = PERIOD / 2 - EDGE
    lines = []
    for (p, n), start in ((nets[:2], delay), (nets[2:], delay + PERIOD / 4)):
        for node, (first, second) in ((p, (low, high)), (n, (high, low))):
            if running:
                wave = (f"pulse({first} {second} {start:.6g} {EDGE:.6g} {EDGE:.6g} "
                        f"{width:.6g} {PERIOD:.6g})")
            else:
                wave = f"{first}"
            lines += [f"v{node} {node}_s 0 {wave}", f"r{node} {node}_s {node} {OHMS}"]
    return lines


def smooth(lines):
    """The bench clocks' lines with each pulse source turned into a behavioural source of time
    that traces the same trapezoid; the source resistors as they are.

    ngspice sets a breakpoint at each corner of a pulse source, eight a period for I and Q, and
    restarts its step at a tenth after each: on the interpolator and clock sweeps that was a
    quarter of the time points and a fifth of the Newton iterations. A voltage source that is not
    a pulse fails.
    """
    result = []
    for line in lines:
        match = PULSE.fullmatch(line)
        if match is None:
            if line.startswith("v"):
                raise ValueError(f"bench clock line not understood: {line}")
            result.append(line)
            continue
        name, plus, minus, *numbers = match.groups()
        v1, v2, delay, rise, fall, width, period = (float(x) for x in numbers)
        since = f"max(time-{delay:.6g},0)"
        cycle = f"({since}-{period:.6g}*floor({since}/{period:.6g}))"
        share = (f"min(max(min({cycle}/{rise:.6g},({rise + width + fall:.6g}-{cycle})/{fall:.6g}),"
                 f"0),1)")
        result.append(f"b{name} {plus} {minus} v={v1:.6g}+({v2 - v1:.6g})*{share}")
    return result
