"""The transmitter's own bench at a corner, on transistors (schematic; architecture section 11.3):
the pull-up and pull-down calibrated on the replica with tx_cal in Icarus, at the comparator's
nominal offset and at +5 and -5 mV; the driver's impedance a side at the codes each found and its
return loss at the pads (benches/txdrv.py). It exits non-zero when a calibration search fails or
times out.

    python3 benches/tx.py [--corner tt]
"""
import argparse
import sys

import txdrv
from lib import spice


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    args = parser.parse_args()
    name = None if spice.under_signoff() else (args.corner or "tt")
    folder = spice.workdir("tx", name).resolve()
    found = txdrv.figures(folder / "calibration", name)
    for case in found["cases"]:
        up = "".join(str(d) for d in case["up_decisions"])
        dn = "".join(str(d) for d in case["dn_decisions"])
        print(f"# comparator offset {case['offset_mv']:+g} mV: up code {case['up_code']} "
              f"(decisions from code 0 {up}), dn code {case['dn_code']} (decisions {dn} against "
              f"up {case['dn_against']}); side high {case['high_ohm']:.2f} ohm at "
              f"{case['pad_high_v']:.3f} V, side low {case['low_ohm']:.2f} ohm at "
              f"{case['pad_low_v']:.3f} V")
        print(f"tx_impedance_ohm = {case['high_ohm']:.2f}")
        print(f"tx_impedance_ohm = {case['low_ohm']:.2f}")
    for key in ("tx_impedance_min_ohm", "tx_impedance_max_ohm", "tx_return_loss_db",
                "tx_return_loss_ghz", "tx_driver_cap_ff"):
        print(f"{key} = {found[key]:.2f}")
    for key in ("up_code", "dn_code", "up_failed", "dn_failed", "timed_out"):
        print(f"{key} = {found[key]}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if found["up_failed"] or found["dn_failed"] or found["timed_out"]:
        print("error: a calibration search failed or timed out", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
