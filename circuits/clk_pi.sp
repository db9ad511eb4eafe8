.subckt clk_pi ip in qp qn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ si sq vbl op on vdd vss
* load
rp vdd op {150*rscale} ; 0.22 v swing at 1.45 ma, tt
rn vdd on {150*rscale}
cp op vss {60f*cscale} ; 60 fF: 9 ps with rp, about 10 ps with the pairs' drains and clk_buf's input (about 8 fF, gmid_tt.csv); smooths the summed currents, so the steps stay even: worst step 2.39 ps at tt, 2.48 to 3.00 ps at (a) to (e) with the 80-fin pairs (pi bench, schematic)
cn on vss {60f*cscale}

* input pairs
npairip on gateip commoni vss nmos_slvt l=21n nfin=80 asej={80*aj} adej={80*aj} psej={80*pj} pdej={80*pj} ; 80 fins: 9.1 ua/fin, gm/id 9.7 at the crossing with every unit on the pair, tt; 64 left the tails in triode at (d), 96 made the steps uneven
npairin op gatein commoni vss nmos_slvt l=21n nfin=80 asej={80*aj} adej={80*aj} psej={80*pj} pdej={80*pj} ; as pairip
npairqp on gateqp commonq vss nmos_slvt l=21n nfin=80 asej={80*aj} adej={80*aj} psej={80*pj} pdej={80*pj} ; as pairip
npairqn op gateqn commonq vss nmos_slvt l=21n nfin=80 asej={80*aj} adej={80*aj} psej={80*pj} pdej={80*pj} ; as pairip

* sign select: si and sq swap their pair's inputs
nsib_n sib si vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 4 fins: turns the sign within a period after a code step
nsib_p sib si vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as nsib_n
nsqb_n sqb sq vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as nsib_n
nsqb_p sqb sq vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as nsib_n
npassip_n gateip sib ip vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; 8 fins: part of the input edge shaping with the pair's gate; the pmos carries the 0.55 v common mode
npassip_p gateip si ip vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
npassin_n gatein sib in vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
npassin_p gatein si in vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
ncrossip_n gatein si ip vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
ncrossip_p gatein sib ip vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
ncrossin_n gateip si in vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
ncrossin_p gateip sib in vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
npassqp_n gateqp sqb qp vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
npassqp_p gateqp sq qp vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
npassqn_n gateqn sqb qn vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
npassqn_p gateqn sq qn vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
ncrossqp_n gateqn sq qp vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
ncrossqp_p gateqn sqb qp vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
ncrossqn_n gateqp sq qn vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n
ncrossqn_p gateqp sqb qn vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} ; as passip_n

* units: t high steers the unit to the q pair. Both steering gates are driven alike: the i side's
* by a 1-fin inverter, the q side's through an always-on 1-fin pass gate, whose pmos holds a high
* and nmos a low as the inverter's do; with the q gates on pi_t itself, codes 16 to 31 sat up to
* 0.31 ps off codes 0 to 15 plus a quarter period (tt, pi bench, schematic, tree 00ffe58)
ntail0 unit0 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; 37 fins at vbl: 2.5 ua/fin as its rx_bias reference, 91 to 93 ua a unit at tt (benches/op.py)
nsteeri0 commoni t0b unit0 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; 48 fins: 12 mv at 91 ua, tt; with 12 the tails sat in triode at (d)
nsteerq0 commonq t0q unit0 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as nsteeri0
nt0b_n t0b t0 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; static level
nt0b_p t0b t0 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; static level
nt0q_n t0q vdd t0 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; always on: a pass gate with nt0q_p, the q-side gate's drive as the inverter's on the i side
nt0q_p t0q vss t0 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nt0q_n
ntail1 unit1 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri1 commoni t1b unit1 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq1 commonq t1q unit1 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt1b_n t1b t1 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt1b_p t1b t1 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt1q_n t1q vdd t1 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt1q_p t1q vss t1 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail2 unit2 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri2 commoni t2b unit2 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq2 commonq t2q unit2 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt2b_n t2b t2 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt2b_p t2b t2 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt2q_n t2q vdd t2 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt2q_p t2q vss t2 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail3 unit3 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri3 commoni t3b unit3 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq3 commonq t3q unit3 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt3b_n t3b t3 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt3b_p t3b t3 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt3q_n t3q vdd t3 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt3q_p t3q vss t3 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail4 unit4 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri4 commoni t4b unit4 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq4 commonq t4q unit4 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt4b_n t4b t4 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt4b_p t4b t4 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt4q_n t4q vdd t4 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt4q_p t4q vss t4 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail5 unit5 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri5 commoni t5b unit5 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq5 commonq t5q unit5 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt5b_n t5b t5 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt5b_p t5b t5 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt5q_n t5q vdd t5 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt5q_p t5q vss t5 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail6 unit6 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri6 commoni t6b unit6 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq6 commonq t6q unit6 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt6b_n t6b t6 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt6b_p t6b t6 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt6q_n t6q vdd t6 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt6q_p t6q vss t6 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail7 unit7 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri7 commoni t7b unit7 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq7 commonq t7q unit7 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt7b_n t7b t7 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt7b_p t7b t7 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt7q_n t7q vdd t7 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt7q_p t7q vss t7 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail8 unit8 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri8 commoni t8b unit8 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq8 commonq t8q unit8 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt8b_n t8b t8 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt8b_p t8b t8 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt8q_n t8q vdd t8 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt8q_p t8q vss t8 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail9 unit9 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri9 commoni t9b unit9 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq9 commonq t9q unit9 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt9b_n t9b t9 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt9b_p t9b t9 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt9q_n t9q vdd t9 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt9q_p t9q vss t9 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail10 unit10 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri10 commoni t10b unit10 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq10 commonq t10q unit10 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt10b_n t10b t10 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt10b_p t10b t10 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt10q_n t10q vdd t10 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt10q_p t10q vss t10 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail11 unit11 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri11 commoni t11b unit11 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq11 commonq t11q unit11 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt11b_n t11b t11 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt11b_p t11b t11 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt11q_n t11q vdd t11 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt11q_p t11q vss t11 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail12 unit12 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri12 commoni t12b unit12 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq12 commonq t12q unit12 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt12b_n t12b t12 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt12b_p t12b t12 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt12q_n t12q vdd t12 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt12q_p t12q vss t12 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail13 unit13 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri13 commoni t13b unit13 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq13 commonq t13q unit13 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt13b_n t13b t13 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt13b_p t13b t13 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt13q_n t13q vdd t13 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt13q_p t13q vss t13 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail14 unit14 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri14 commoni t14b unit14 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq14 commonq t14q unit14 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt14b_n t14b t14 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt14b_p t14b t14 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt14q_n t14q vdd t14 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt14q_p t14q vss t14 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
ntail15 unit15 vbl vss vss nmos_slvt l=21n nfin=37 asej={37*aj} adej={37*aj} psej={37*pj} pdej={37*pj} ; as unit 0
nsteeri15 commoni t15b unit15 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nsteerq15 commonq t15q unit15 vss nmos_slvt l=21n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} ; as unit 0
nt15b_n t15b t15 vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt15b_p t15b t15 vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt15q_n t15q vdd t15 vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0
nt15q_p t15q vss t15 vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as unit 0

* wire loads
cw_commoni commoni vss {cwire}
cw_commonq commonq vss {cwire}
cw_gateip gateip vss {cwire}
cw_gatein gatein vss {cwire}
cw_gateqp gateqp vss {cwire}
cw_gateqn gateqn vss {cwire}
cw_sib sib vss {cwire}
cw_sqb sqb vss {cwire}
cw_unit0 unit0 vss {cwire}
cw_unit1 unit1 vss {cwire}
cw_unit2 unit2 vss {cwire}
cw_unit3 unit3 vss {cwire}
cw_unit4 unit4 vss {cwire}
cw_unit5 unit5 vss {cwire}
cw_unit6 unit6 vss {cwire}
cw_unit7 unit7 vss {cwire}
cw_unit8 unit8 vss {cwire}
cw_unit9 unit9 vss {cwire}
cw_unit10 unit10 vss {cwire}
cw_unit11 unit11 vss {cwire}
cw_unit12 unit12 vss {cwire}
cw_unit13 unit13 vss {cwire}
cw_unit14 unit14 vss {cwire}
cw_unit15 unit15 vss {cwire}
cw_t0b t0b vss {cwire}
cw_t0q t0q vss {cwire}
cw_t1b t1b vss {cwire}
cw_t1q t1q vss {cwire}
cw_t2b t2b vss {cwire}
cw_t2q t2q vss {cwire}
cw_t3b t3b vss {cwire}
cw_t3q t3q vss {cwire}
cw_t4b t4b vss {cwire}
cw_t4q t4q vss {cwire}
cw_t5b t5b vss {cwire}
cw_t5q t5q vss {cwire}
cw_t6b t6b vss {cwire}
cw_t6q t6q vss {cwire}
cw_t7b t7b vss {cwire}
cw_t7q t7q vss {cwire}
cw_t8b t8b vss {cwire}
cw_t8q t8q vss {cwire}
cw_t9b t9b vss {cwire}
cw_t9q t9q vss {cwire}
cw_t10b t10b vss {cwire}
cw_t10q t10q vss {cwire}
cw_t11b t11b vss {cwire}
cw_t11q t11q vss {cwire}
cw_t12b t12b vss {cwire}
cw_t12q t12q vss {cwire}
cw_t13b t13b vss {cwire}
cw_t13q t13q vss {cwire}
cw_t14b t14b vss {cwire}
cw_t14q t14q vss {cwire}
cw_t15b t15b vss {cwire}
cw_t15q t15q vss {cwire}
.ends
