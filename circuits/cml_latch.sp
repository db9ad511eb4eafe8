.subckt cml_latch d db ck ckb rst q qb vdd vss nin=64 nx=16 nl=4 nt=6 nh=8 nr=1
nload1 q vss vdd vdd pmos_slvt l=21n nfin={nl} asej={nl*aj} adej={nl*aj} psej={nl*pj} pdej={nl*pj} $ test
nload2 qb vss vdd vdd pmos_slvt l=21n nfin={nl} asej={nl*aj} adej={nl*aj} psej={nl*pj} pdej={nl*pj} ; test2
nin1 qb d track vss nmos_slvt l=21n nfin={nin} asej={nin*aj} adej={nin*aj} psej={nin*pj} pdej={nin*pj}
nin2 q db track vss nmos_slvt l=21n nfin={nin} asej={nin*aj} adej={nin*aj} psej={nin*pj} pdej={nin*pj}
ntrack track ck vss vss nmos_slvt l=21n nfin={nt} asej={nt*aj} adej={nt*aj} psej={nt*pj} pdej={nt*pj}
ncross1 q qb hold vss nmos_slvt l=21n nfin={nx} asej={nx*aj} adej={nx*aj} psej={nx*pj} pdej={nx*pj}
ncross2 qb q hold vss nmos_slvt l=21n nfin={nx} asej={nx*aj} adej={nx*aj} psej={nx*pj} pdej={nx*pj}
nhold hold ckb vss vss nmos_slvt l=21n nfin={nh} asej={nh*aj} adej={nh*aj} psej={nh*pj} pdej={nh*pj}
nclear q rsti vss vss nmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj}
nset qb rstb vdd vdd pmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj}
nclearb qb vss vss vss nmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj}
nsetb q vdd vdd vdd pmos_slvt l=21n nfin={nr} asej={nr*aj} adej={nr*aj} psej={nr*pj} pdej={nr*pj}
nrstn rstb rst vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
nrstp rstb rst vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
nrsti rsti rstb vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
nrstq rsti rstb vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj}
cw_track track vss {cwire}
cw_hold hold vss {cwire}
cw_rstb rstb vss {cwire}
cw_rsti rsti vss {cwire}
.ends
