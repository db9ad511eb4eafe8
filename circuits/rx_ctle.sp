.subckt rx_ctle inp inn bias outp outn vdd vss ntail=86 degen=430
rloadp vdd outp {233*rscale} $ 0.2 v drop at 0.86 ma: output cm 0.5 v for the next pair
rloadn vdd outn {233*rscale}
nin1 outn inp sp vss nmos_slvt l=21n nfin=160 asej={160*aj} adej={160*aj} psej={160*pj} pdej={160*pj} $ 5.3 ua/fin, gm/id 13.2 to 13.5 at vgs 0.28 at tt
nin2 outp inn sn vss nmos_slvt l=21n nfin=160 asej={160*aj} adej={160*aj} psej={160*pj} pdej={160*pj}
ntail1 sp bias vss vss nmos_slvt l=21n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={ntail*pj} pdej={ntail*pj} $ 86 x 10 ua/fin on vbn, or 344 x 2.5 ua/fin on vbl: 1.2 mw a stage
ntail2 sn bias vss vss nmos_slvt l=21n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={ntail*pj} pdej={ntail*pj}
rdegen sp sn {degen*rscale} $ 1 + gm rs/2 = 3.4 with gm 11.3 ms; the second stage takes 360 ohm: with its tails saturated on vbl, 430 peaked it 7.3 db at 8 ghz at ss against 6.5 db before, 360 gives 6.5 db (benches/frontend.py)
cdegen sp sn {210f*cscale} $ zero 1.8 ghz, pole 6.2 ghz: >= 6 db at 8 ghz holds at ss
cw_sp sp vss {cwire}
cw_sn sn vss {cwire}
.ends
