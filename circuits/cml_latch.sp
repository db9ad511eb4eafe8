.subckt cml_latch d db ck ckb rst q qb vdd vss nin=64 nx=16 nl=4 nt=6 nh=5 nr=1
* defaults are the sampler's. offset: sigma(vth) = 10 mV x sqrt(2/nfin) a device, times the
* decision's move for a vth step on that device (benches/demux.py offset): input pair 1.77 mV x 1,
* loads 7.1 mV x 0.075 to 0.125, cross pair 3.5 mV x 0.20 to 0.31, each pair x sqrt(2): 3 sigma
* 8.7 mV at tt, 9.1 mV at ss, 8.6 mV at ff, 8.6 to 9.5 mV at (a) to (e) (demux bench offset at
* the locked and crossed corners, schematic); the 40-seed offset bench reads 9.2 mV at tt and 10.2
* to 10.5 mV at (b) to (d), over R4's 10 mV (doc/design-notes.md)
nload1 q vss vdd vdd pmos_slvt l=21n nfin={nl} asej={nl*aj} adej={nl*aj} psej={nl*pj} pdej={nl*pj} ; triode load, gate at vss: 4 fins drop 0.25 V at 113 ua, track gain 6.9 at tt
nload2 qb vss vdd vdd pmos_slvt l=21n nfin={nl} asej={nl*aj} adej={nl*aj} psej={nl*pj} pdej={nl*pj} ; as nload1
nin1 qb d track vss nmos_slvt l=21n nfin={nin} asej={nin*aj} adej={nin*aj} psej={nin*pj} pdej={nin*pj} ; 64 fins: 1.8 ua/fin, gm/id 22 at vgs 0.22 (gmid_tt.csv); sigma 1.77 mV
nin2 q db track vss nmos_slvt l=21n nfin={nin} asej={nin*aj} adej={nin*aj} psej={nin*pj} pdej={nin*pj} ; as nin1
ntrack track ck vss vss nmos_slvt l=21n nfin={nt} asej={nt*aj} adej={nt*aj} psej={nt*pj} pdej={nt*pj} ; no tail source: 6 fins in triode pass 226 ua at a 0.5 V input common mode
ncross1 q qb hold vss nmos_slvt l=21n nfin={nx} asej={nx*aj} adej={nx*aj} psej={nx*pj} pdej={nx*pj} ; 16 fins: weight 0.22 to 0.23 at tt, ss, ff and 0.20 to 0.31 at (a) to (e) behind the track gain (demux bench offset, schematic), sigma 3.5 mV
ncross2 qb q hold vss nmos_slvt l=21n nfin={nx} asej={nx*aj} adej={nx*aj} psej={nx*pj} pdej={nx*pj} ; as ncross1
nhold hold ckb vss vss nmos_slvt l=21n nfin={nh} asej={nh*aj} adej={nh*aj} psej={nh*pj} pdej={nh*pj} ; 5 fins: hold swing 0.34 to 0.38 V at the locked and crossed corners (benches/op.py); 8 fins gave 0.30 to 0.37 V, as a stronger hold pulls the high output down with the low one
nclear q rsti vss vss nmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj} ; reset pulls q low, over the load
nset qb rstb vdd vdd pmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj} ; reset holds qb high, over the tracking pair
nclearb qb vss vss vss nmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj} ; off: loads qb as nclear loads q
nsetb q vdd vdd vdd pmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj} ; off: loads q as nset loads qb
nrstn rstb rst vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; lvt inverters: a cml-level rst low (0.2 V) leaves nclear off, and fast enough for the divider hand-off
nrstp rstb rst vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nrstn
nrsti rsti rstb vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nrstn
nrstq rsti rstb vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nrstn
cw_track track vss {cwire}
cw_hold hold vss {cwire}
cw_rstb rstb vss {cwire}
cw_rsti rsti vss {cwire}
.ends
