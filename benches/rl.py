"""Differential return loss of the receiver's input at the calibrated trim code: a 100 ohm port
into the pads, rx_pad, rx_term and the front end as the lane builds it, biased and loaded.

    python3 benches/rl.py [--corner tt|ss|ff|a|b|c|d|e]
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import frontend  # noqa: E402
from lib import spice  # noqa: E402
import termcal  # noqa: E402

CELLS = ["rx_pad", "rx_term", "rx_bias", "rx_ctle", "rx_postamp", "term_replica", "cal_cmp"]
REFERENCE_OHMS = 100.0
LOW = 100e6
BAND = 8e9
STRETCH = 10e9
# 10 MHz steps from 100 MHz put a point on 8 GHz and 10 GHz
POINTS = 991
COLUMNS = 9


def port_impedance(data):
    """Frequency and differential impedance from wrdata rows of an ac run: frequency, then the
    real and imaginary parts of v(rxp), v(rxn), i(vportp) and i(vportn)."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != COLUMNS or len(data) == 0:
        raise ValueError(f"port data must be rows of {COLUMNS} columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError("port data holds NaN or infinite values")
    freq = data[:, 0]
    vp, vn, ip, i_n = (data[:, k] + 1j * data[:, k + 1] for k in (1, 3, 5, 7))
    # a source's current flows into its positive node: the port drives minus that into rxp
    current = (-ip + i_n) / 2
    if np.any(current == 0):
        raise ValueError("no differential current at some frequency")
    return freq, (vp - vn) / current


def return_loss(freq, impedance, low, high, reference=REFERENCE_OHMS):
    """Worst return loss in dB (a positive number) between low and high, and its frequency:
    S11 = (Z - Zref) / (Z + Zref) of the differential impedance Z against Zref."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != impedance.shape:
        raise ValueError("frequency and impedance must be columns of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(impedance))):
        raise ValueError("frequency or impedance holds NaN or infinite values")
    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not np.any(band):
        raise ValueError(f"no point between {low:g} and {high:g} Hz")
    s11 = np.abs((impedance[band] - reference) / (impedance[band] + reference))
    with np.errstate(divide="ignore"):
        loss = -20 * np.log10(s11)
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(freq[band][worst])


def port_deck(c, header, netlist, trim, ctle, tx_common=termcal.TX_COMMON):
    lines = ["* differential return loss", f".include {header}", f".include {netlist}",
             f"vportp portp 0 dc {tx_common} ac 0.5", f"vportn portn 0 dc {tx_common} ac -0.5",
             f"rportp portp rxp {REFERENCE_OHMS / 2:g}", f"rportn portn rxn {REFERENCE_OHMS / 2:g}"]
    lines += frontend.frontend_deck_lines(c["vdd"], trim, ctle)
    lines += [".control", f"ac lin {POINTS} {LOW:g} {STRETCH:g}", "set wr_singlescale",
              "wrdata port.txt v(rxp) v(rxn) i(vportp) i(vportn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    args = parser.parse_args()
    name = None if spice.under_signoff() else (args.corner or "tt")
    folder = spice.workdir("rl", name)
    result, = termcal.calibrate(folder / "calibration", name)
    if result["failed"]:
        signs = "".join(str(s) for s in result["signs"])
        raise SystemExit(f"error: calibration failed, signs from code 0 {signs}")
    folder, c, header, netlist = termcal.setup(folder / "port", name, cells=CELLS)
    spice.run(port_deck(c, header, netlist, result["trim"], result["ctle_g"]), "port", folder)
    freq, impedance = port_impedance(spice.read_data(folder / "port.txt", columns=COLUMNS))
    worst, at = return_loss(freq, impedance, LOW, BAND)
    stretch, stretch_at = return_loss(freq, impedance, LOW, STRETCH)
    print(f"# calibrated code {result['trim']}, ctle code {result['ctle_g']}, "
          f"wait {result['wait']} cycles a code")
    print(f"return_loss_db = {worst:.2f}")
    print(f"return_loss_ghz = {at / 1e9:.2f}")
    print(f"return_loss_10g_db = {stretch:.2f}")
    print(f"return_loss_10g_ghz = {stretch_at / 1e9:.2f}")
    print(f"trim_code = {result['trim']}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
