"""Bench quadrature clocks at 8 GHz for the interpolators and clk_refdiv.

Each side is a trapezoid between COMMON -+ SWING/2 with EDGE ramps (0 to 100 %) behind OHMS.
The I pair's rising crossing (p above n) falls at delay + EDGE/2 + k * PERIOD at the sources,
and the Q pair's a quarter period later. Ramps about as long as the I-to-Q spacing keep the
interpolator's steps even: with sharp edges the summed currents switch one after the other.
"""
PERIOD = 125e-12
COMMON = 0.55
SWING = 0.3
EDGE = 50e-12
OHMS = 50

NETS = ("cip", "cin", "cqp", "cqn")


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
