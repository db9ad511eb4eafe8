import argparse
import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "sizing" / "tables"
sys.path.insert(0, str(ROOT / "benches"))
from lib import spice  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
FLAVOURS = ["rvt", "lvt", "slvt"]
SIZES = [1, 2, 4]
FANOUTS = [1, 2, 4]
STEP = 0.25e-12
LOADS = [1, 2, 3]
PAIR = 4
CLOCK = 8
COLUMNS = ["cell", "flavour", "n_fins", "p_fins", "load", "tphl_ps", "tplh_ps", "delay_ps",
           "fall_ps", "rise_ps", "tau_ps", "tau_cgm_ps", "vm_mv", "clk_q_ps", "swing_mv"]


def fet(name, drain, gate, source, bulk, model, fins):
    return (f"n{name} {drain} {gate} {source} {bulk} {model} l=21n nfin={fins} "
            f"asej={{{fins}*aj}} adej={{{fins}*aj}} psej={{{fins}*pj}} pdej={{{fins}*pj}}")


def inverters():
    lines = []
    for flavour in FLAVOURS:
        lines += [f".subckt inv_{flavour} a y vdd vss fins=1",
                  fet("n", "y", "a", "vss", "vss", f"nmos_{flavour}", "fins"),
                  fet("p", "y", "a", "vdd", "vdd", f"pmos_{flavour}", "fins"),
                  ".ends"]
    return lines


def chain(flavour, size, fanout):
    """Five equal stages, each loaded by fanout copies; the fourth is measured."""
    tag = f"{flavour}_{size}_{fanout}"
    lines = []
    nets = ["in"] + [f"{tag}_{k}" for k in range(1, 6)]
    for k in range(5):
        lines.append(f"x{tag}_{k} {nets[k]} {nets[k + 1]} vdd 0 inv_{flavour} fins={size}")
        if fanout > 1:
            # fanout-1 side copies, each with its own fanout load
            lines += [f"x{tag}_{k}side {nets[k + 1]} {tag}_{k}side vdd 0 inv_{flavour} "
                      f"fins={size * (fanout - 1)}",
                      f"x{tag}_{k}far {tag}_{k}side {tag}_{k}far vdd 0 inv_{flavour} "
                      f"fins={size * (fanout - 1) * fanout}",
                      f"cw_{tag}_{k}side {tag}_{k}side 0 {{cwire}}",
                      f"cw_{tag}_{k}far {tag}_{k}far 0 {{cwire}}"]
        lines.append(f"cw_{tag}_{k} {nets[k + 1]} 0 {{cwire}}")
    a, y = nets[3], nets[4]
    lines += [f".meas tran hl_{tag} trig v({a}) val={{vdd/2}} rise=1 targ v({y}) val={{vdd/2}} fall=1",
              f".meas tran lh_{tag} trig v({a}) val={{vdd/2}} fall=1 targ v({y}) val={{vdd/2}} rise=1",
              f".meas tran fall_{tag} trig v({y}) val={{0.8*vdd}} fall=1 targ v({y}) val={{0.2*vdd}} fall=1",
              f".meas tran rise_{tag} trig v({y}) val={{0.2*vdd}} rise=1 targ v({y}) val={{0.8*vdd}} rise=1"]
    return lines


def inverter_deck(corner, header):
    lines = [f".include {header}", "vdd vdd 0 {vdd}",
             "vsrc src 0 pulse(0 {vdd} 50p 10p 10p 190p 400p)", "rsrc src in 100"]
    lines += inverters()
    for flavour in FLAVOURS:
        for size in SIZES:
            for fanout in FANOUTS:
                lines += chain(flavour, size, fanout)
    lines += [f".tran {STEP} 450p", ".control", "run", "wrdata inverters.dat v(in)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_rows(corner_name):
    corner = spice.corner(corner_name)
    folder = ROOT / "build" / "sizing" / "delay" / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(folder, name=corner_name)
    measures = spice.run(inverter_deck(corner, header), "inverters", folder,
                         tstop=450e-12, data="inverters.dat")
    rows = []
    for flavour in FLAVOURS:
        for size in SIZES:
            for fanout in FANOUTS:
                tag = f"{flavour}_{size}_{fanout}"
                hl, lh = measures[f"hl_{tag}"], measures[f"lh_{tag}"]
                rows.append({"cell": "inv", "flavour": flavour, "n_fins": size, "p_fins": size,
                             "load": f"fo{fanout}", "tphl_ps": hl * 1e12, "tplh_ps": lh * 1e12,
                             "delay_ps": (hl + lh) / 2 * 1e12,
                             "fall_ps": measures[f"fall_{tag}"] * 1e12,
                             "rise_ps": measures[f"rise_{tag}"] * 1e12})
    return rows


def pair(load):
    """Cross-coupled slvt pair on its clock device, held on, with pmos triode loads."""
    tag = f"p{load}"
    return [fet(f"load1_{tag}", f"q_{tag}", "0", "vdd", "vdd", "pmos_slvt", load),
            fet(f"load2_{tag}", f"qb_{tag}", "0", "vdd", "vdd", "pmos_slvt", load),
            fet(f"cross1_{tag}", f"q_{tag}", f"qb_{tag}", f"s_{tag}", "0", "nmos_slvt", PAIR),
            fet(f"cross2_{tag}", f"qb_{tag}", f"q_{tag}", f"s_{tag}", "0", "nmos_slvt", PAIR),
            fet(f"clock_{tag}", f"s_{tag}", "vdd", "0", "0", "nmos_slvt", CLOCK),
            f"cw_q_{tag} q_{tag} 0 {{cwire}}", f"cw_qb_{tag} qb_{tag} 0 {{cwire}}",
            f"cw_s_{tag} s_{tag} 0 {{cwire}}",
            # a 1 fC kick off the symmetric (metastable) operating point
            f"ikick_{tag} q_{tag} 0 pulse(0 0.5u 20p 1p 1p 1p 1)"]


def latch(load):
    """Current-sourceless cml latch: track on ck, hold on ckb; each input from its own inverters."""
    tag = f"l{load}"
    lines = [fet(f"load1_{tag}", f"q_{tag}", "0", "vdd", "vdd", "pmos_slvt", load),
             fet(f"load2_{tag}", f"qb_{tag}", "0", "vdd", "vdd", "pmos_slvt", load),
             fet(f"in1_{tag}", f"qb_{tag}", f"d_{tag}", f"sd_{tag}", "0", "nmos_slvt", PAIR),
             fet(f"in2_{tag}", f"q_{tag}", f"db_{tag}", f"sd_{tag}", "0", "nmos_slvt", PAIR),
             fet(f"track_{tag}", f"sd_{tag}", f"ck_{tag}", "0", "0", "nmos_slvt", CLOCK),
             fet(f"cross1_{tag}", f"q_{tag}", f"qb_{tag}", f"sx_{tag}", "0", "nmos_slvt", PAIR),
             fet(f"cross2_{tag}", f"qb_{tag}", f"q_{tag}", f"sx_{tag}", "0", "nmos_slvt", PAIR),
             fet(f"hold_{tag}", f"sx_{tag}", f"ckb_{tag}", "0", "0", "nmos_slvt", CLOCK),
             f"xout1_{tag} q_{tag} o_{tag} vdd 0 inv_slvt fins=2",
             f"xout2_{tag} qb_{tag} ob_{tag} vdd 0 inv_slvt fins=2"]
    for net, fins in (("ck", CLOCK), ("ckb", CLOCK), ("d", PAIR), ("db", PAIR)):
        # two inverters, each at fanout 2
        lines += [f"x{net}1_{tag} {net}0 {net}1_{tag} vdd 0 inv_slvt fins={fins // 4}",
                  f"x{net}2_{tag} {net}1_{tag} {net}_{tag} vdd 0 inv_slvt fins={fins // 2}"]
    nets = ("q", "qb", "sd", "sx", "o", "ob", "ck1", "ck", "ckb1", "ckb", "d1", "d", "db1", "db")
    lines += [f"cw_{net}_{tag} {net}_{tag} 0 {{cwire}}" for net in nets]
    return lines


def latch_deck(corner, header):
    vdd = corner["vdd"]
    lines = [f".include {header}", "vdd vdd 0 {vdd}",
             "vck ck0 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)",
             "vckb ckb0 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)",
             "vd d0 0 pulse(0 {vdd} 90p 10p 10p 115p 250p)",
             "vdb db0 0 pulse({vdd} 0 90p 10p 10p 115p 250p)"]
    lines += inverters()
    for load in LOADS:
        lines += pair(load) + latch(load)
    lines += [f".tran {STEP} 400p", ".control", "run", "wrdata latch.dat v(ck0)"]
    for load in LOADS:
        p, l = f"p{load}", f"l{load}"
        lines += [f"let dq_{p} = v(qb_{p}) - v(q_{p})",
                  f"meas tran a_{p} when dq_{p}=0.005 cross=1",
                  f"meas tran b_{p} when dq_{p}=0.05 cross=1",
                  f"let dq_{l} = v(q_{l}) - v(qb_{l})",
                  f"meas tran ckr_{l} when v(ck_{l})={vdd / 2} rise=1 td=110p",
                  f"meas tran qr_{l} when dq_{l}=0 rise=1 td=110p",
                  f"meas tran ckf_{l} when v(ck_{l})={vdd / 2} rise=1 td=235p",
                  f"meas tran qf_{l} when dq_{l}=0 fall=1 td=235p",
                  f"meas tran high_{l} find v(q_{l}) at=230p",
                  f"meas tran low_{l} find v(q_{l}) at=355p",
                  f"meas tran slew_{l} trig v(ck_{l}) val={0.2 * vdd} rise=1 td=110p "
                  f"targ v(ck_{l}) val={0.8 * vdd} rise=1 td=110p"]
    lines += ["op"]
    for load in LOADS:
        p = f"p{load}"
        lines += [f"let vm_{p} = v(q_{p})",
                  f"let cgm_{p} = (@ncross1_{p}[cgg] + @ncross1_{p}[cdd]) / @ncross1_{p}[gm]",
                  f"print vm_{p} cgm_{p}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_rows(corner_name):
    corner = spice.corner(corner_name)
    folder = ROOT / "build" / "sizing" / "delay" / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(folder, name=corner_name)
    m = spice.run(latch_deck(corner, header), "latch", folder, tstop=400e-12, data="latch.dat")
    rows = []
    for load in LOADS:
        p, l = f"p{load}", f"l{load}"
        rows.append({"cell": "cross_pair", "flavour": "slvt", "n_fins": PAIR, "p_fins": load,
                     "load": "triode",
                     "tau_ps": (m[f"b_{p}"] - m[f"a_{p}"]) / 2.302585 * 1e12,
                     "tau_cgm_ps": m[f"cgm_{p}"] * 1e12, "vm_mv": m[f"vm_{p}"] * 1e3})
    for load in LOADS:
        l = f"l{load}"
        rise = m[f"qr_{l}"] - m[f"ckr_{l}"]
        fall = m[f"qf_{l}"] - m[f"ckf_{l}"]
        rows.append({"cell": "cml_latch", "flavour": "slvt", "n_fins": PAIR, "p_fins": load,
                     "load": "inv_slvt_2", "tplh_ps": rise * 1e12, "tphl_ps": fall * 1e12,
                     "clk_q_ps": (rise + fall) / 2 * 1e12,
                     "swing_mv": (m[f"high_{l}"] - m[f"low_{l}"]) * 1e3})
    return rows


def write(corner_name, rows):
    corner = spice.corner(corner_name)
    table = OUT / f"delay_{corner_name}.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w") as f:
        f.write("# generated by sizing/delay.py: do not edit, run python3 sizing/delay.py\n")
        f.write(f"# corner {corner_name}: process {corner['process']}, vdd {corner['vdd']} V, "
                f"{corner['temp']} C, cwire {corner['cwire']} F on every net; schematic\n")
        f.write(",".join(COLUMNS) + "\n")
        for row in rows:
            f.write(",".join(cell(row.get(c)) for c in COLUMNS) + "\n")
    return table


def cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def corner_table(corner_name):
    return write(corner_name, inverter_rows(corner_name) + latch_rows(corner_name))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=CORNERS)
    parser.add_argument("--out", default=str(OUT), help="folder for the tables")
    args = parser.parse_args()
    OUT = pathlib.Path(args.out).resolve()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for table in pool.map(corner_table, args.corners):
            print(table)
