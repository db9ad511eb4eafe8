.subckt rx_ctle inp inn bias g0 g1 outp outn vdd vss ntail=320 npair=160 degen=430
rloadp vdd outp {233*rscale} $ 0.19 to 0.2 v drop at 0.81 to 0.87 ma at tt: output cm 0.5 v for the next pair
rloadn vdd outn {233*rscale}
nin1 outn inp sp vss nmos_slvt l=21n nfin={npair} asej={npair*aj} adej={npair*aj} psej={npair*pj} pdej={npair*pj} $ first stage 160 fins, 5.1 ua/fin, gm/id 13.7 at vgs 0.28 at tt (gmid_tt.csv), kept narrow for the pads' capacitance; second stage 320 fins, 2.7 ua/fin: vgs 0.264 against 0.33 at (d)'s 3.8 and 7.6 ua/fin (gmid_ss.csv), 66 mv for the tail under it
nin2 outp inn sn vss nmos_slvt l=21n nfin={npair} asej={npair*aj} adej={npair*aj} psej={npair*pj} pdej={npair*pj}
ntail1 sp bias vss vss nmos_slvt l=21n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={ntail*pj} pdej={ntail*pj} $ on vbl, 2.5 ua/fin at tt: vdsat 0.126 v at (d) against 0.212 v at vbn's 12.5 ua/fin (benches/op.py); 320 fins, 0.8 ma, in the first stage, 344 in the second
ntail2 sn bias vss vss nmos_slvt l=21n nfin={ntail} asej={ntail*aj} adej={ntail*aj} psej={ntail*pj} pdej={ntail*pj}
rdegen sp sn {degen*rscale} $ the code's branches off (g = 3): in the first stage 1 + gm rs/2 = 3.4 with gm 11.1 ms at tt; the second stage takes 460 ohm, so that its top code gives the pair 12.4 db at (d) and 15.6 db at ff, the two ends at r x 0.8 (benches/frontend.py)
cdegen sp sn {210f*cscale} $ zero 1.8 ghz, pole 6.2 ghz, placed for >= 6 db at 8 ghz at ss; the second stage gives 5.75 db at ss at code 0 (clean-clone run of 00ffe58, schematic, as read in the fourth design review)
cw_sp sp vss {cwire}
cw_sn sn vss {cwire}

* degeneration code: each branch conducts while its bit is low, so a higher code (a lower trim
* resistance) leaves more degeneration and more peaking
rbranch0p sp branch0p {400*rscale} $ g0 low: 1.8 kohm with its switch at tt; the second stage's degeneration is then 460, 366, 287 and 245 ohm at g = 3 to 0
nswitch0 branch0p g0b branch0n vss nmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} $ ron 1.0 kohm at tt: ron is most of the branch, so the peaking it takes away falls at slow hot corners and rises at fast cold ones
rbranch0n branch0n sn {400*rscale} $ halves either side: the switch sits at the sources' common mode
rbranch1p sp branch1p {130*rscale} $ g1 low: 760 ohm with its switch at tt
nswitch1 branch1p g1b branch1n vss nmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} $ ron 500 ohm at tt, as nswitch0
rbranch1n branch1n sn {130*rscale}
npinv0 g0b g0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ logic inverters for the switch gates
nninv0 g0b g0 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npinv1 g1b g1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nninv1 g1b g1 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
cw_branch0p branch0p vss {cwire}
cw_branch0n branch0n vss {cwire}
cw_branch1p branch1p vss {cwire}
cw_branch1n branch1n vss {cwire}
cw_g0b g0b vss {cwire}
cw_g1b g1b vss {cwire}
.ends
