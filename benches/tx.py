"""The transmitter's own bench at a corner, on transistors (schematic; architecture section 11.3):
the pull-up and pull-down calibrated on the replica with tx_cal in Icarus, at the comparator's
nominal offset and at +5 and -5 mV; the driver's impedance a side at the codes each found and its
return loss at the pads (benches/txdrv.py), and the searches' failed and time-out flags.

    python3 benches/tx.py [--corner tt]
"""
import argparse

import txdrv
from lib import spice


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    args = parser.parse_args()
    name = None if spice.under_signoff() else (args.corner or "tt")
    folder = spice.workdir("tx", name).resolve()
    found = txdrv.figures(folder / "calibration", name)
    txdrv.print_figures(found)
    # a failed or timed-out search is judged by the row tx_cal_flags, and the impedance it left
    # by tx_impedance: the bench prints both rather than stopping without figures
    print(f"tx_cal_flags = {found['up_failed'] + found['dn_failed'] + found['timed_out']}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
