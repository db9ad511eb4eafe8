.subckt tx_ck2cmos inp inn outp outn vdd vss ni=2 pi=4 nk=1 no=4
* differential clock to a rail-to-rail complementary pair: a CML divider output (low near
* 0.15 V, high at vdd) or clk_buf's CMOS pair. Each side is two inverters; cross-coupled keepers
* on the middle nodes hold the sides opposite and turn them together, at the crossing of inp and
* inn, as clk_buf's keepers do, so the duty cycle follows the crossing, not each side's own
* trip point. outp follows inp.
* ni/pi: first inverter; nk: keepers; no: output inverters (n and p alike)
n1pn m1p inp vss vss nmos_slvt l=21n nfin={ni} asej={ni*aj} adej={ni*aj} psej={ni*pj} pdej={ni*pj} ; ni fins: one light gate on the divider's output, as clk_buf4's first inverter
n1pp m1p inp vdd vdd pmos_slvt l=21n nfin={pi} asej={pi*aj} adej={pi*aj} psej={pi*pj} pdej={pi*pj} ; pi fins: trip point up towards a cml input's mid level (clk_buf4: 2 to 4)
n1nn m1n inn vss vss nmos_slvt l=21n nfin={ni} asej={ni*aj} adej={ni*aj} psej={ni*pj} pdej={ni*pj} ; as n1pn
n1np m1n inn vdd vdd pmos_slvt l=21n nfin={pi} asej={pi*aj} adej={pi*aj} psej={pi*pj} pdej={pi*pj} ; as n1pp
nkpn m1n m1p vss vss nmos_slvt l=21n nfin={nk} asej={nk*aj} adej={nk*aj} psej={nk*pj} pdej={nk*pj} ; keeper: half the first inverter, so each side still turns at its input, and the two together
nkpp m1n m1p vdd vdd pmos_slvt l=21n nfin={nk} asej={nk*aj} adej={nk*aj} psej={nk*pj} pdej={nk*pj} ; as nkpn
nknn m1p m1n vss vss nmos_slvt l=21n nfin={nk} asej={nk*aj} adej={nk*aj} psej={nk*pj} pdej={nk*pj} ; as nkpn
nknp m1p m1n vdd vdd pmos_slvt l=21n nfin={nk} asej={nk*aj} adej={nk*aj} psej={nk*pj} pdej={nk*pj} ; as nkpn
nopn outp m1p vss vss nmos_slvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; no fins: the clock load, about fo4 (delay_tt.csv)
nopp outp m1p vdd vdd pmos_slvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; as nopn
nonn outn m1n vss vss nmos_slvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; as nopn
nonp outn m1n vdd vdd pmos_slvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; as nopn
cw_m1p m1p vss {cwire}
cw_m1n m1n vss {cwire}
.ends
