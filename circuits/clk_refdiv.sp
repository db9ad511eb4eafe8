.subckt clk_refdiv ckp ckn clk_ref vdd vss
ninp amp ckp tail vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: 0.1 pF-free input, gm/id 10 at 12 ua a side (gmid_tt.csv)
ninn mirror ckn tail vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as ninp
ntail tail vdd vss vss nmos_rvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1 rvt fin at full gate: 25 ua from the clock's common mode, no bias port
nloadp amp mirror vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; mirror load: single-ended output for the squarer
nloadn mirror mirror vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nloadp
nsqan c0b amp vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1 fin: squares the amplifier output
nsqap c0b amp vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nsqan
nsqbn c0 c0b vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1 fin: clock of the first stage, fo2 7.4 ps (delay_tt.csv)
nsqbp c0 c0b vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nsqbn
nt0kn t0cn c0 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1 fin: clock buffer of each stage
nt0kp t0cn c0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt0ln t0cp t0cn vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt0lp t0cp t0cn vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt0an t0r t0cn t0m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1 fin: toggles at 4 ghz on an 8 ghz clock, lvt fo1 8.0 ps at ss (delay_ss.csv)
nt0ap t0r t0cp t0m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0bn t0m2 t0m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0bp t0m2 t0m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0cn t0f t0m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0cp t0f t0m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0dn t0f t0cp t0m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0dp t0f t0cn t0m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0en t0m2 t0cp t0s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0ep t0m2 t0cn t0s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0gn t0s2 t0s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0gp t0s2 t0s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0hn t0r t0s2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0hp t0r t0s2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0in t0r t0cn t0s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt0ip t0r t0cp t0s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1kn t1cn t0s2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt1kp t1cn t0s2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt1ln t1cp t1cn vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt1lp t1cp t1cn vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt1an t1r t1cn t1m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1ap t1r t1cp t1m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1bn t1m2 t1m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1bp t1m2 t1m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1cn t1f t1m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1cp t1f t1m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1dn t1f t1cp t1m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1dp t1f t1cn t1m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1en t1m2 t1cp t1s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1ep t1m2 t1cn t1s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1gn t1s2 t1s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1gp t1s2 t1s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1hn t1r t1s2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1hp t1r t1s2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1in t1r t1cn t1s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt1ip t1r t1cp t1s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2kn t2cn t1s2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt2kp t2cn t1s2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt2ln t2cp t2cn vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt2lp t2cp t2cn vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt2an t2r t2cn t2m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2ap t2r t2cp t2m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2bn t2m2 t2m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2bp t2m2 t2m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2cn t2f t2m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2cp t2f t2m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2dn t2f t2cp t2m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2dp t2f t2cn t2m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2en t2m2 t2cp t2s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2ep t2m2 t2cn t2s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2gn t2s2 t2s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2gp t2s2 t2s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2hn t2r t2s2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2hp t2r t2s2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2in t2r t2cn t2s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt2ip t2r t2cp t2s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3kn t3cn t2s2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt3kp t3cn t2s2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt3ln t3cp t3cn vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt3lp t3cp t3cn vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0kn
nt3an t3r t3cn t3m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3ap t3r t3cp t3m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3bn t3m2 t3m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3bp t3m2 t3m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3cn t3f t3m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3cp t3f t3m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3dn t3f t3cp t3m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3dp t3f t3cn t3m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3en t3m2 t3cp t3s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3ep t3m2 t3cn t3s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3gn t3s2 t3s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3gp t3s2 t3s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3hn t3r t3s2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3hp t3r t3s2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3in t3r t3cn t3s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
nt3ip t3r t3cp t3s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nt0an
noutan outb t3s2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1 fin: ripple output buffer
noutap outb t3s2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as noutan
noutcn clk_ref outb vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: clk_ref to the logic's clock tree
noutcp clk_ref outb vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as noutcn
cw_amp amp vss {cwire}
cw_mirror mirror vss {cwire}
cw_tail tail vss {cwire}
cw_c0b c0b vss {cwire}
cw_c0 c0 vss {cwire}
cw_t0m1 t0m1 vss {cwire}
cw_t0m2 t0m2 vss {cwire}
cw_t0f t0f vss {cwire}
cw_t0s1 t0s1 vss {cwire}
cw_t0r t0r vss {cwire}
cw_t0cn t0cn vss {cwire}
cw_t0cp t0cp vss {cwire}
cw_t0s2 t0s2 vss {cwire}
cw_t1m1 t1m1 vss {cwire}
cw_t1m2 t1m2 vss {cwire}
cw_t1f t1f vss {cwire}
cw_t1s1 t1s1 vss {cwire}
cw_t1r t1r vss {cwire}
cw_t1cn t1cn vss {cwire}
cw_t1cp t1cp vss {cwire}
cw_t1s2 t1s2 vss {cwire}
cw_t2m1 t2m1 vss {cwire}
cw_t2m2 t2m2 vss {cwire}
cw_t2f t2f vss {cwire}
cw_t2s1 t2s1 vss {cwire}
cw_t2r t2r vss {cwire}
cw_t2cn t2cn vss {cwire}
cw_t2cp t2cp vss {cwire}
cw_t2s2 t2s2 vss {cwire}
cw_t3m1 t3m1 vss {cwire}
cw_t3m2 t3m2 vss {cwire}
cw_t3f t3f vss {cwire}
cw_t3s1 t3s1 vss {cwire}
cw_t3r t3r vss {cwire}
cw_t3cn t3cn vss {cwire}
cw_t3cp t3cp vss {cwire}
cw_t3s2 t3s2 vss {cwire}
cw_outb outb vss {cwire}
.ends
