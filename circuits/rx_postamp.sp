.subckt rx_postamp inp inn vbn outp outn vdd vss
rloadp vdd outp {233*rscale} $ 0.2 v drop at 0.86 ma: output cm 0.5 v for the sampler pairs
rloadn vdd outn {233*rscale}
nin1 outn inp sp vss nmos_slvt l=21n nfin=160 asej={160*aj} adej={160*aj} psej={160*pj} pdej={160*pj} $ 5.3 ua/fin, gm/id 13.7 at vgs 0.28 (gmid_tt.csv)
nin2 outp inn sn vss nmos_slvt l=21n nfin=160 asej={160*aj} adej={160*aj} psej={160*pj} pdej={160*pj}
ntail1 sp vbn vss vss nmos_slvt l=21n nfin=86 asej={86*aj} adej={86*aj} psej={86*pj} pdej={86*pj} $ 86 x 10 ua/fin of rx_bias: 1.2 mw
ntail2 sn vbn vss vss nmos_slvt l=21n nfin=86 asej={86*aj} adej={86*aj} psej={86*pj} pdej={86*pj}
rdegen sp sn {40*rscale} $ gain 2 at tt: 1 + gm rs/2 = 1.23; 1 db compression near 0.5 vppd out
cw_sp sp vss {cwire}
cw_sn sn vss {cwire}
.ends
