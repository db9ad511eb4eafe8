.subckt clk_buf4 c0 c90 c180 c270 idle k0 k90 k180 k270 vdd vss
* gate loads on the outputs (demux4's latch clocks, rank2's ck4): k0 39 fins and a 4-fin dummy,
* k180 39 and rank2's 4-fin ck4 inverter, k90 and k270 23 each. idle high holds all four low at
* the output stages: each stage's pmos sits under a header on idle and a clamp pulls k low, so
* every demux latch has both clocks low and draws nothing; the m nodes and their keepers are
* left as the divider's reset holds them
nin0 m0 c0 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: one gate on the divider output, fo2 5.3 ps (delay_tt.csv)
nip0 m0 c0 vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 4 fins: trip point up at the divider's crossing, duty 51 %
nin90 m90 c90 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nin0
nip90 m90 c90 vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as nip0
nin180 m180 c180 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nin0
nip180 m180 c180 vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as nip0
nin270 m270 c270 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nin0
nip270 m270 c270 vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as nip0
nout0 k0 m0 vss vss nmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; 5 fins: k0 and k180 each drive 43 fins of gate, fo8.6
noup0 k0 m0 h0 vdd pmos_slvt l=21n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj} ; 7 fins: with its 14-fin header in series, as strong as 5 fins alone
nhead0 h0 idle vdd vdd pmos_slvt l=21n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj} ; 14 fins: header on idle, twice noup0, a static gate
nclamp0 k0 idle vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1 fin: holds k0 low in idle, the header off; a static gate
nout90 k90 m90 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: k90 and k270 each drive 23 fins of gate, fo11.5
noup90 k90 m90 h90 vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 4 fins: m90's load, 6 fins, slows it as m0's 12 do m0: the falling k 0.19, 0.28, 0.19 ps off 1 ui apart at tt, ss, ff (benches/demux.py sampling_edges), but the samplers' instants spread 0.89 ps at ss (clean-clone run of 00ffe58, schematic, as read in the fourth design review)
nhead90 h90 idle vdd vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; 5 fins: header on idle; with noup90 as strong as 2.2 fins alone, the rising k90 1.6 to 1.9 ps ahead of k0's
nclamp90 k90 idle vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nclamp0
nout180 k180 m180 vss vss nmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as nout0
noup180 k180 m180 h180 vdd pmos_slvt l=21n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj} ; as noup0
nhead180 h180 idle vdd vdd pmos_slvt l=21n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj} ; as nhead0
nclamp180 k180 idle vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nclamp0
nout270 k270 m270 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout90
noup270 k270 m270 h270 vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as noup90
nhead270 h270 idle vdd vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as nhead90
nclamp270 k270 idle vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nclamp0
ndum0n dk0 k0 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; dummy: rank2's ck4 inverter on k0 as on k180, so the pair is loaded alike
ndum0p dk0 k0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as ndum0n
nkeep0 m0 m180 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1-fin keepers hold opposite phases opposite
nkeepp0 m0 m180 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nkeep0
nkeep180 m180 m0 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nkeep0
nkeepp180 m180 m0 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nkeep0
nkeep90 m90 m270 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nkeep0
nkeepp90 m90 m270 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nkeep0
nkeep270 m270 m90 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nkeep0
nkeepp270 m270 m90 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nkeep0
cw_m0 m0 vss {cwire}
cw_m90 m90 vss {cwire}
cw_m180 m180 vss {cwire}
cw_m270 m270 vss {cwire}
cw_h0 h0 vss {cwire}
cw_h90 h90 vss {cwire}
cw_h180 h180 vss {cwire}
cw_h270 h270 vss {cwire}
cw_dk0 dk0 vss {cwire} ; the dummy's output on a wire alone: its gate on k0 is what matches k180
.ends
