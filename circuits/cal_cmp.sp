.subckt cal_cmp inp inn clk en cmp vdd vss
* decides on clk rising; cmp = 1 when v(inp) > v(inn), held by the nor latch until the next
* decision. en low stops the clock, turns the preamp off and holds cmp at its last value.
* the continuous preamp keeps the strongarm's kickback off the high-impedance inputs: behind
* 10 kohm a side, a steady input reads within 0.01 mV of its source at the decision.

* clock buffer and gate
nckbn ckb clk vss vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; 1 fin: one clk_ref load for the logic's clock tree
nckbp ckb clk vdd vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nckbn
nckdn ckd ckb vss vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nckbn
nckdp ckd ckb vdd vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nckbn
npassn enl ckb en vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; en latch, open while clk is low, so en never cuts an evaluation short
npassp enl ckd en vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as npassn
nenbn enb enl vss vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; latch loop inverter
nenbp enb enl vdd vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nenbn
nenfn enf enb vss vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nenbn
nenfp enf enb vdd vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nenbn
nkeepn enl ckd enf vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; closes the loop while clk is high
nkeepp enl ckb enf vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nkeepn
nnandp1 evb ckd vdd vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; evb low while clk and the latched en are high
nnandp2 evb enl vdd vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nnandp1
nnandn1 evb ckd nandm vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: two in series
nnandn2 nandm enl vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nnandn1
nevn ev evb vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: fo3 into the reset driver
nevp ev evb vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nevn
nrstn rst ev vss vss nmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} ; 6 fins: drives the 24-fin tail and four 2-fin reset switches, 32 fins of gate
nrstp rst ev vdd vdd pmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} ; as nrstn

* preamp bias: ref = (vdd - vsg) / 45k, 9.3 ua at tt, tail x4
nbref pb pb vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 2.3 ua/fin, vsg 0.25 v at tt (gmid_tt.csv)
rbias pb bref {45k*rscale} ; load and bias resistors track, so the preamp's output common mode holds near 0.25 v over the spread
nbon bref en vss vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; en low opens the reference
nboff pb en vdd vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; and pulls the mirror off

* preamp
ntail ps pb vdd vdd pmos_slvt l=21n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} ; 4 x the reference: 37 ua at tt; vsd at least 35 mV above vdssat at a 0.33 V input (corner a, op)
npa oa inp ps vdd pmos_lvt l=21n nfin=384 asej={384*aj} adej={384*aj} psej={384*pj} pdej={384*pj} ; 384 fins: sigma(vth) 0.72 mV, pair 1.02 mV; 0.05 ua/fin, gm/id 35 tt, 28 ss; lvt lifts ps so the pair stays saturated at a 0.22 V input, hot (slvt: vsd 19 mV at corner c)
npb ob inn ps vdd pmos_lvt l=21n nfin=384 asej={384*aj} adej={384*aj} psej={384*pj} pdej={384*pj} ; as npa
rla oa vss {10k*rscale} ; 20 ua x 10k: output common mode 0.15 to 0.23 V over the corners, 0.1 V of vsd on the pair at worst; tau 0.25 ns with the pair's 15 ff of drain; ideal resistors add no offset
rlb ob vss {10k*rscale} ; as rla

* strongarm
nst st rst vdd vdd pmos_slvt l=21n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} ; 24 fins: the pair's sources near vdd while it integrates
nsa xa oa st vdd pmos_slvt l=21n nfin=64 asej={64*aj} adej={64*aj} psej={64*pj} pdej={64*pj} ; 64 fins: pair sigma 2.5 mV; with 32 fins and 8-fin cross pairs the strongarm gave 0.8 mV of the 1.31 mV sigma at tt (benches/offset.py)
nsb xb ob st vdd pmos_slvt l=21n nfin=64 asej={64*aj} adej={64*aj} psej={64*pj} pdej={64*pj} ; as nsa
ncpa ya yb xa vdd pmos_slvt l=21n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} ; 16 fins: cross pairs, sigma 3.5 mV each behind the integration gain
ncpb yb ya xb vdd pmos_slvt l=21n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} ; as ncpa
ncna ya yb vss vss nmos_slvt l=21n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} ; as ncpa
ncnb yb ya vss vss nmos_slvt l=21n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} ; as ncpa
nrxa xa rst vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: clears each node in the 1 ns reset
nrxb xb rst vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nrxa
nrya ya rst vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nrxa
nryb yb rst vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nrxa

* nor latch: ya sets, yb resets, both low in reset hold
nsap1 sam ya vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: two in series
nsap2 qb q sam vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nsap1
nsan1 qb ya vss vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; 1 fin: light load on the strongarm's output
nsan2 qb q vss vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nsan1
nrep1 rem yb vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nsap1
nrep2 q qb rem vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nsap1
nren1 q yb vss vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nsan1
nren2 q qb vss vss nmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nsan1
noutn cmp qb vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: cmp into the logic
noutp cmp qb vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as noutn
ndumn qd q vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; loads q as cmp's driver loads qb
ndump qd q vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as ndumn

cw_ckb ckb vss {cwire}
cw_ckd ckd vss {cwire}
cw_enl enl vss {cwire}
cw_enb enb vss {cwire}
cw_enf enf vss {cwire}
cw_evb evb vss {cwire}
cw_nandm nandm vss {cwire}
cw_ev ev vss {cwire}
cw_rst rst vss {cwire}
cw_pb pb vss {cwire}
cw_bref bref vss {cwire}
cw_ps ps vss {cwire}
cw_oa oa vss {cwire}
cw_ob ob vss {cwire}
cw_st st vss {cwire}
cw_xa xa vss {cwire}
cw_xb xb vss {cwire}
cw_ya ya vss {cwire}
cw_yb yb vss {cwire}
cw_sam sam vss {cwire}
cw_rem rem vss {cwire}
cw_q q vss {cwire}
cw_qb qb vss {cwire}
cw_qd qd vss {cwire}
.ends
