.subckt rx_bias en vbn vbl vdd vss
npinv enb en vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ logic inverter
nninv enb en vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npa vbn vbp vdd vdd pmos_slvt l=21n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} $ 6.0 ua/fin, |vgs| 0.32 at tt
npb vbp vbp vdd vdd pmos_slvt l=21n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj}
nref1 vbn vbn vss vss nmos_slvt l=21n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj} $ 10 ua/fin at vgs 0.34 (gmid_tt.csv): the termination replica's tail; every ctle and post-amp tail is on vbl
npl vbl vbp vdd vdd pmos_slvt l=21n nfin=11 asej={11*aj} adej={11*aj} psej={11*pj} pdej={11*pj} $ half of npa's current, 70 ua at tt: one fin less, as vbl leaves it more vds
nrefl vbl vbl vss vss nmos_slvt l=21n nfin=28 asej={28*aj} adej={28*aj} psej={28*pj} pdej={28*pj} $ 2.5 ua/fin, a quarter of nref1's: vdsat 0.13 v at (d), so the tails that sit low stay saturated (benches/op.py)
nref2 vbp vbn src vss nmos_slvt l=21n nfin=56 asej={56*aj} adej={56*aj} psej={56*pj} pdej={56*pj} $ k = 4: 2.5 ua/fin, vgs 0.235 (gmid_tt.csv)
rb src vss {740*rscale} $ 0.104 v / 141 ua; three branches 0.25 mw at tt
noffn vbn enb vss vss nmos_lvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ en low: vbn to 0
noffl vbl enb vss vss nmos_lvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ en low: vbl to 0
noffp vbp en vdd vdd pmos_lvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ en low: mirror off
nsu vbp sx vbn vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ start-up: pulls vbp down, vbn up
nsw1 s1 vss vdd vdd pmos_rvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ weak pull-up stack
nsw2 s2 vss s1 vdd pmos_rvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nsw3 s3 vss s2 vdd pmos_rvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nsw4 sx vss s3 vdd pmos_rvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nsx sx vbn vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ running: takes the stack's 7 ua, sx at 18 mv
cvbn vbn vss {300f*cscale} $ holds vbn against the tails' kickback; both settle in 4.6 ns at ss (benches/frontend.py)
cvbl vbl vss {300f*cscale} $ as cvbn, for the interpolator tails' switching
nsoff sx enb vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ en low: start-up off
cw_enb enb vss {cwire}
cw_vbp vbp vss {cwire}
cw_src src vss {cwire}
cw_sx sx vss {cwire}
cw_s1 s1 vss {cwire}
cw_s2 s2 vss {cwire}
cw_s3 s3 vss {cwire}
.ends
