.subckt clk_buf4 c0 c90 c180 c270 k0 k90 k180 k270 vdd vss
nin0 m0 c0 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: one gate on the divider output, fo2 5.3 ps (delay_tt.csv)
nip0 m0 c0 vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 4 fins: trip point up at the divider's crossing, duty 51 %
nin90 m90 c90 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nin0
nip90 m90 c90 vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as nip0
nin180 m180 c180 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nin0
nip180 m180 c180 vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as nip0
nin270 m270 c270 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nin0
nip270 m270 c270 vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as nip0
nout0 k0 m0 vss vss nmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; 5 fins: k0 and k180 each clock 7 latches, 42 fins of switch gate
noup0 k0 m0 vdd vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as nout0
nout90 k90 m90 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: k90 and k270 each clock 5 latches, 26 fins; k edges within 0.3 ps of 1 ui
noup90 k90 m90 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout90
nout180 k180 m180 vss vss nmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as nout0
noup180 k180 m180 vdd vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as nout0
nout270 k270 m270 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout90
noup270 k270 m270 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout90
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
.ends
