.subckt clk_buf inp inn rst ckp ckn vdd vss
* input coupling: each first inverter sits at its own trip point, so the duty cycle follows the crossing
ccp inp in1p {5f*cscale} ; 6 times the first gate, 0.85 of the swing passes
ccn inn in1n {5f*cscale}
rfp in1p s1p {20k*rscale} ; with cc, 1.6 ghz high-pass; a code step settles in two periods
rfn in1n s1n {20k*rscale}

* gain stages; in idle stage 1 is cut off and its output held, and rf takes the input to a rail
ns1p_h head1p rst vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 4 fins: twice the inverter, little lost in the stack
ns1p_p s1p in1p head1p vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: fo1 3.9 ps (delay_tt.csv), light load on the pi
ns1p_n s1p in1p foot1p vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as ns1p_p
ns1p_f foot1p rstb vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as ns1p_h
ns1n_h head1n rst vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as ns1p_h
ns1n_p s1n in1n head1n vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as ns1p_p
ns1n_n s1n in1n foot1n vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as ns1p_p
ns1n_f foot1n rstb vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as ns1p_h
nidlep s1p rstb vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; static level; holds the two sides opposite, as the keepers want
nidlen s1n rst vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nidlep
ns2p_n s2p s1p vss vss nmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; 5 fins: 72 ua at s1's 0.43 v peak (ss, gmid_ss.csv) against the keeper pmos's 44 ua, so each side turns alone; with 4 fins the keepers held the sides late after a code step, 2.51 ps at (d)
ns2p_p s2p s1p vdd vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; 5 fins: 67 ua at s1's 0.185 v low against the keeper nmos's 59 ua (ss)
ns2n_n s2n s1n vss vss nmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as ns2p_n
ns2n_p s2n s1n vdd vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as ns2p_p

* cross-coupled keepers hold the two sides opposite and switch them together, at the crossing of
* s1p and s1n: each side alone crosses where its own input passes that input's mean, and the
* interpolator's single-ended outputs are not symmetric about their mean (a common-mode ripple at
* twice the clock, largest at a quadrant's ends, where one pair carries it all), while their
* difference is
nkeepp_n s2n s2p vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: 44 ua (p) and 59 ua (n) at full drive, 0.6 and 0.9 of stage 2's drive at s1's peaks (ss, gmid_ss.csv): the two sides turn together, at the crossing; 1 fin left each side to its own crossing, 2.39 ps of duty error at (e)
nkeepp_p s2n s2p vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nkeepp_n
nkeepn_n s2p s2n vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nkeepp_n
nkeepn_p s2p s2n vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nkeepp_n

* gate: rst high holds ckp and ckn low
nrstb_n rstb rst vss vss nmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; static level
nrstb_p rstb rst vdd vdd pmos_rvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; static level
ns3p_na s3p s2p stackp vss nmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} ; 6 fins: the two-high stack pulls down as fast as the 4-fin pmos pulls up
ns3p_nb stackp rstb vss vss nmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} ; as ns3p_na
ns3p_pa s3p s2p vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 4 fins: drives the 12-fin output stage
ns3p_pb s3p rstb vdd vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; static pull-up in reset
ns3n_na s3n s2n stackn vss nmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} ; as ns3p_na
ns3n_nb stackn rstb vss vss nmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} ; as ns3p_na
ns3n_pa s3n s2n vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as ns3p_pa
ns3n_pb s3n rstb vdd vdd pmos_slvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as ns3p_pb

* output
nckp_n ckp s3p vss vss nmos_slvt l=21n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj} ; 7 fins: p to n of 5 to 7 trims the duty cycle, not the edges (ckp rises in 6.8 ps and falls in 4.1 ps, 20-80 %, tt); 9 fins took ss to 2.98 ps
nckp_p ckp s3p vdd vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; 5 fins: the divider's clock gates in about 6 ps
nckn_n ckn s3n vss vss nmos_slvt l=21n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj} ; as nckp_n
nckn_p ckn s3n vdd vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as nckp_p

* wire loads
cw_in1p in1p vss {cwire}
cw_in1n in1n vss {cwire}
cw_head1p head1p vss {cwire}
cw_head1n head1n vss {cwire}
cw_foot1p foot1p vss {cwire}
cw_foot1n foot1n vss {cwire}
cw_s1p s1p vss {cwire}
cw_s1n s1n vss {cwire}
cw_s2p s2p vss {cwire}
cw_s2n s2n vss {cwire}
cw_s3p s3p vss {cwire}
cw_s3n s3n vss {cwire}
cw_stackp stackp vss {cwire}
cw_stackn stackn vss {cwire}
cw_rstb rstb vss {cwire}
.ends
