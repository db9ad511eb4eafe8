.subckt rx_postamp inp inn vbl outp outn vdd vss
rloadp vdd outp {233*rscale} $ 0.2 v drop at 0.86 ma: output cm 0.5 v for the sampler pairs
rloadn vdd outn {233*rscale}
nin1 outn inp sp vss nmos_slvt l=21n nfin=320 asej={320*aj} adej={320*aj} psej={320*pj} pdej={320*pj} $ 2.7 ua/fin, gm/id 19 at vgs 0.24 at tt; at (d) 3.8 ua/fin and vgs 0.264 (gmid_ss.csv) against 160 fins' 7.6 ua/fin and 0.33 v: the tail's headroom at a 0.44 v input
nin2 outp inn sn vss nmos_slvt l=21n nfin=320 asej={320*aj} adej={320*aj} psej={320*pj} pdej={320*pj}
ntail1 sp vbl vss vss nmos_slvt l=21n nfin=344 asej={344*aj} adej={344*aj} psej={344*pj} pdej={344*pj} $ 344 x 2.5 ua/fin of rx_bias vbl: 1.2 mw
ntail2 sn vbl vss vss nmos_slvt l=21n nfin=344 asej={344*aj} adej={344*aj} psej={344*pj} pdej={344*pj}
rdegen sp sn {40*rscale} $ gain 2.6 at tt (8.4 db, benches/frontend.py): 1 + gm rs/2 = 1.33 with gm 16.3 ms
cw_sp sp vss {cwire}
cw_sn sn vss {cwire}
.ends
