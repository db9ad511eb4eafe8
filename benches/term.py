"""Termination after calibration: the replica and cal_cmp on transistors and rx_termcal in
Icarus find the trim code, then the lane's rx_term at that code, each side from pad to centre tap.

    python3 benches/term.py [--corner tt|ss|ff|a|b|c|d|e]

r_side_ohm is the chord resistance of one side between the transmitter's two full differential
levels: the change of the pad-to-centre-tap voltage over the change of the side's current.
"""
import argparse
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import frontend  # noqa: E402
from lib import spice  # noqa: E402
import termcal  # noqa: E402

# transients: the transmitter's common mode and the comparators' offsets, each with its label
TRANSIENTS = [(termcal.TX_COMMON, [(0.0, "nominal"), (5.0, "comparator offset +5 mV"),
                                   (-5.0, "comparator offset -5 mV")]),
              (0.50, [(0.0, "transmitter common mode 0.50 V")]),
              (0.60, [(0.0, "transmitter common mode 0.60 V")])]
WORKERS = 2
# the transmitter's open-circuit level on each side: half of 1.2 Vppd differential, halved again
SWING = frontend.TX_SWING / 4


def chord(high, low):
    """Resistance between two operating points (volts, amperes): dV / dI; fails on a current that
    does not change or a sign that makes the side negative."""
    (v_high, i_high), (v_low, i_low) = high, low
    if i_high == i_low:
        raise ValueError("the side's current does not change between the two levels")
    ohms = (v_high - v_low) / (i_high - i_low)
    if not ohms > 0:
        raise ValueError(f"side resistance {ohms} is not positive")
    return ohms


def side_ohms(folder, corner, trim, tx_common):
    """Each side of rx_term at trim, pad (rxp, rxn) to centre tap, as the chord between the
    transmitter's two full differential levels around tx_common, behind 50 ohm a side."""
    folder, c, header, netlist = termcal.setup(folder, corner)
    vdd = c["vdd"]
    lines = ["* termination at the calibrated code", f".include {header}", f".include {netlist}"]
    lines += termcal.front_lines(vdd, tx_common)
    lines += [f"vbias bias_en 0 {vdd}"]
    lines += [f"vt{bit} t{bit}_s 0 {vdd if (trim >> bit) & 1 else 0}" for bit in range(4)]
    lines += [f"rt{bit} t{bit}_s t{bit} {termcal.LOGIC_OHMS}" for bit in range(4)]
    lines.append(".control")
    for name, sign in (("high", 1), ("low", -1)):
        lines += [f"alter vtxp dc={tx_common + sign * SWING:.6g}",
                  f"alter vtxn dc={tx_common - sign * SWING:.6g}", "op",
                  f"let vp_{name} = v(rxp) - v(vcm)", f"let ip_{name} = -i(vtxp)",
                  f"let vn_{name} = v(vcm) - v(rxn)", f"let in_{name} = i(vtxn)",
                  f"print vp_{name} ip_{name} vn_{name} in_{name}"]
    lines += [".endc", ".end"]
    found = spice.run("\n".join(lines) + "\n", "termination", folder)
    try:
        return {side: chord((found[f"v{side}_high"], found[f"i{side}_high"]),
                            (found[f"v{side}_low"], found[f"i{side}_low"]))
                for side in ("p", "n")}
    except KeyError as missing:
        raise spice.SimulationError(f"termination: no value {missing}") from None


def one_transient(folder, corner, tx_common, cases):
    """The calibration at tx_common with a comparator at each offset of cases, then the
    termination at each comparator's code."""
    case = pathlib.Path(folder) / f"common_{tx_common:.2f}"
    offsets = [offset_mv for offset_mv, _ in cases]
    results = termcal.calibrate(case, corner, offsets, tx_common)
    for result in results:
        side = case / termcal.comparator_name(result["offset_mv"])
        result["ohms"] = side_ohms(side, corner, result["trim"], tx_common)
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, choices=spice.CORNERS)
    args = parser.parse_args()
    name = None if spice.under_signoff() else (args.corner or "tt")
    folder = spice.workdir("term", name)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(one_transient, folder, name, *transient) for transient in TRANSIENTS]
        results = [job.result() for job in jobs]
    failed = False
    for (_, cases), found in zip(TRANSIENTS, results):
        for (_, label), result in zip(cases, found):
            signs = "".join(str(s) for s in result["signs"])
            print(f"# {label}: code {result['trim']}, signs from code 0 {signs}, "
                  f"ctle code {result['ctle_g']}, wait {result['wait']} cycles a code")
            print(f"r_side_ohm = {result['ohms']['p']:.2f}")
            print(f"r_side_ohm = {result['ohms']['n']:.2f}")
            print(f"trim_code = {result['trim']}")
            print(f"term_failed = {result['failed']}")
            failed = failed or bool(result["failed"])
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if failed:
        print("error: calibration failed: the comparator's sign never changed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
