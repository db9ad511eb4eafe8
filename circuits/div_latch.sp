.subckt div_latch d db ck ckb rst q qb vdd vss nin=4 nx=4 nl=2 nt=6 nh=6 nr=4
* clk_div2's latch: cml_latch's circuit with the q-side load switched off in reset, so that the
* reset pulls q low without fighting it and a divider held in reset with its clocks low draws
* nothing (design review R28). Defaults are the divider core's; sizes as in cml_latch
nload1 q rsti vdd vdd pmos_slvt l=21n nfin={nl} asej={nl*aj} adej={nl*aj} psej={nl*pj} pdej={nl*pj} ; triode load, gate at rsti: on at vss out of reset, off in reset
nload2 qb vss vdd vdd pmos_slvt l=21n nfin={nl} asej={nl*aj} adej={nl*aj} psej={nl*pj} pdej={nl*pj} ; triode load, gate at vss
nin1 qb d track vss nmos_slvt l=21n nfin={nin} asej={nin*aj} adej={nin*aj} psej={nin*pj} pdej={nin*pj} ; tracking pair
nin2 q db track vss nmos_slvt l=21n nfin={nin} asej={nin*aj} adej={nin*aj} psej={nin*pj} pdej={nin*pj} ; as nin1
ntrack track ck vss vss nmos_slvt l=21n nfin={nt} asej={nt*aj} adej={nt*aj} psej={nt*pj} pdej={nt*pj} ; no tail source: off with ck low
ncross1 q qb hold vss nmos_slvt l=21n nfin={nx} asej={nx*aj} adej={nx*aj} psej={nx*pj} pdej={nx*pj} ; cross pair
ncross2 qb q hold vss nmos_slvt l=21n nfin={nx} asej={nx*aj} adej={nx*aj} psej={nx*pj} pdej={nx*pj} ; as ncross1
nhold hold ckb vss vss nmos_slvt l=21n nfin={nh} asej={nh*aj} adej={nh*aj} psej={nh*pj} pdej={nh*pj} ; off with ckb low
nclear q rsti vss vss nmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj} ; reset pulls q low, the load off
nset qb rstb vdd vdd pmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj} ; reset holds qb high, over the tracking pair
nclearb qb vss vss vss nmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj} ; off: loads qb as nclear loads q
nsetb q vdd vdd vdd pmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj} ; off: loads q as nset loads qb
nrstn rstb rst vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; lvt inverters, as in cml_latch
nrstp rstb rst vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nrstn
nrsti rsti rstb vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nrstn; also drives nload1's nl fins
nrstq rsti rstb vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nrsti
cw_track track vss {cwire}
cw_hold hold vss {cwire}
cw_rstb rstb vss {cwire}
cw_rsti rsti vss {cwire}
.ends
