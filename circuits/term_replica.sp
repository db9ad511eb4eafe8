.subckt term_replica rext vcm t0 t1 t2 t3 en vbn vrep vtrip vdd vss
cpad rext vss {200f*cscale} $ rext's pad and esd, as rx_pad
rpad rext vrep {1*rscale} $ pad to replica metal

* x4 copy of one side: pad metal, base and legs x4, switches / 4 (rx_term's switches are
* multiples of 4 fins for it), so each leg keeps rx_term's share of its ohms in the switch and the
* codes step as the lane's; an off switch (gate at vdd, above its source at cen) leaks under 13 nA a
* fin even at ss (pmos_slvt at vgs 0, gmid_ss.csv), against the replica's current of about 1 mA
* (vcm over the legs and rext): leakage sets no size
rmetal vrep rep {4*rscale} $ the lane's 1 ohm of pad metal, x4
rbase rep cen {272*rscale} $ rx_term's 68 x 4: code 15 alone
rbelow12 rep below12 {1000*rscale} $ rx_term's 250 x 4: on below code 12
nbelow12 below12 ge12 cen vdd pmos_slvt l=21n nfin=15 asej={15*aj} adej={15*aj} psej={15*pj} pdej={15*pj} $ rx_term's 60 / 4; source on cen, so vgs is the lane's
rbelow8 rep below8 {860*rscale} $ rx_term's 215 x 4: on below code 8
nbelow8 below8 t3 cen vdd pmos_slvt l=21n nfin=18 asej={18*aj} adej={18*aj} psej={18*pj} pdej={18*pj} $ rx_term's 72 / 4: 113 ohm x 4, 35 % of the leg
rbelow4 rep below4 {724*rscale} $ rx_term's 181 x 4: on below code 4
nbelow4 below4 ge4 cen vdd pmos_slvt l=21n nfin=21 asej={21*aj} adej={21*aj} psej={21*pj} pdej={21*pj} $ rx_term's 84 / 4: 97 ohm x 4, 35 % of the leg
rmsb rep msb {2132*rscale} $ rx_term's 533 x 4: on when t1 low
nmsb msb t1 cen vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ rx_term's 32 / 4: 254 ohm x 4, 32 % of the leg
rlsb rep lsb {4412*rscale} $ rx_term's 1103 x 4: on when t0 low; with the lsb legs below codes 12, 8 and 4 it sets the trim step, 3.9 to 4.3 % of the lane's ohms and 5.0 to 5.6 mV of replica margin a code (lane bench's term run, tt, schematic)
nlsb lsb t0 cen vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ rx_term's 16 / 4: 508 ohm x 4, 32 % of the leg
rmsb12 rep msb12 {9696*rscale} $ rx_term's 2424 x 4: t1 low, below code 12
nmsb12 msb12 off_msb12 cen vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ 1 fin, the least: rx_term's 4 / 4, 2032 ohm x 4, 46 % of the leg
rlsb12 rep lsb12 {28312*rscale} $ rx_term's 7078 x 4: t0 low, below code 12
nlsb12 lsb12 off_lsb12 cen vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ as nmsb12: 22 % of the leg
rmsb8 rep msb8 {11116*rscale} $ rx_term's 2779 x 4: t1 low, below code 8
nmsb8 msb8 off_msb8 cen vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ rx_term's 8 / 4: 1016 ohm x 4, 27 % of the leg
rlsb8 rep lsb8 {22832*rscale} $ rx_term's 5708 x 4: t0 low, below code 8
nlsb8 lsb8 off_lsb8 cen vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ as nmsb12: 26 % of the leg
rmsb4 rep msb4 {8820*rscale} $ rx_term's 2205 x 4: t1 low, below code 4
nmsb4 msb4 off_msb4 cen vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ rx_term's 8 / 4: 1016 ohm x 4, 32 % of the leg
rlsb4 rep lsb4 {18160*rscale} $ rx_term's 4540 x 4: t0 low, below code 4
nlsb4 lsb4 off_lsb4 cen vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} $ as nmsb12: 31 % of the leg

* rx_term's decode
npge12a nge12 t3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npge12b nge12 t2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnge12a nge12 t3 mge12 vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnge12b mge12 t2 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npge12 ge12 nge12 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnge12 ge12 nge12 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npge4a mge4 t3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npge4b nge4 t2 mge4 vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnge4a nge4 t3 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnge4b nge4 t2 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npge4 ge4 nge4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnge4 ge4 nge4 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npmsb12a mmsb12 t1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npmsb12b on_msb12 ge12 mmsb12 vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnmsb12a on_msb12 t1 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnmsb12b on_msb12 ge12 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npmsb12 off_msb12 on_msb12 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnmsb12 off_msb12 on_msb12 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nplsb12a mlsb12 t0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nplsb12b on_lsb12 ge12 mlsb12 vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnlsb12a on_lsb12 t0 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnlsb12b on_lsb12 ge12 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nplsb12 off_lsb12 on_lsb12 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnlsb12 off_lsb12 on_lsb12 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npmsb8a mmsb8 t1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npmsb8b on_msb8 t3 mmsb8 vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnmsb8a on_msb8 t1 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnmsb8b on_msb8 t3 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npmsb8 off_msb8 on_msb8 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnmsb8 off_msb8 on_msb8 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nplsb8a mlsb8 t0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nplsb8b on_lsb8 t3 mlsb8 vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnlsb8a on_lsb8 t0 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnlsb8b on_lsb8 t3 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nplsb8 off_lsb8 on_lsb8 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnlsb8 off_lsb8 on_lsb8 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npmsb4a mmsb4 t1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npmsb4b on_msb4 ge4 mmsb4 vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnmsb4a on_msb4 t1 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnmsb4b on_msb4 ge4 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npmsb4 off_msb4 on_msb4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnmsb4 off_msb4 on_msb4 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nplsb4a mlsb4 t0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nplsb4b on_lsb4 ge4 mlsb4 vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnlsb4a on_lsb4 t0 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnlsb4b on_lsb4 ge4 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nplsb4 off_lsb4 on_lsb4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nnlsb4 off_lsb4 on_lsb4 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* trip divider
rtop cen vtrip {2008*rscale} $ trips at 50.46 ohm a side against 201 ohm, 3 % above 50 ohm less half a step: the replica's switches carry 0.28 v, not the lane's 0.15, and read 0.3 to 2.2 % high, and ss code 0 (46.6 ohm) must stay below the trip with the comparator at -5 mV
rbottom vtrip vss {2000*rscale} $ with rtop, the trip ratio; both resistors, so it holds over the resistor spread
ctrip vtrip vss {200f*cscale} $ as vrep's pad, so both inputs see alike kickback

* centre buffer: cen follows vcm, whose node sees only the gate of ninvcm
nintail tail vbn tailen vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ 40 ua at tt off vbn (10 ua/fin)
nintailen tailen en vss vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ en low cuts the tail
ninvcm dvcm vcm tail vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ 2.5 ua/fin, gm/id 20 (gmid_tt.csv): low vgs keeps the pair out of triode at vcm 0.6 v, ss
nincen dcen cen tail vss nmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ as ninvcm: a matched pair, so cen settles at vcm
npdvcm dvcm dvcm vdd vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ 2.5 ua/fin: vsg 0.22 v leaves the pair its vds
npdcen dcen dcen vdd vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ as npdvcm
npmvcm mir dvcm vdd vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ 1:1 with npdvcm: the vcm side's 20 ua to nnmir
npmcen gate dcen vdd vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ cen high pulls the pass gate up
nnmir mir mir vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ 4 fins, 1:1 with nnout: 5 ua/fin, gm/id about 15 (gmid_tt.csv); gate rests where the two sides' currents meet, at cen = vcm
nnout gate mir vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ gate swings to near vss for the pass device's least vds
cgate gate vdd {300f*cscale} $ dominant pole
npass cen gate vdd vdd pmos_slvt l=21n nfin=320 asej={320*aj} adej={320*aj} psej={320*pj} pdej={320*pj} $ 1.7 ma at 65 mv vds (ss, vcm 0.6 v, code 0): 10.6 kohm a fin at vsg 0.63
npassoff gate en vdd vdd pmos_lvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ en low: pass device off, no replica current

cw_rep rep vss {cwire}
cw_cen cen vss {cwire}
cw_below12 below12 vss {cwire}
cw_below8 below8 vss {cwire}
cw_below4 below4 vss {cwire}
cw_msb msb vss {cwire}
cw_lsb lsb vss {cwire}
cw_msb12 msb12 vss {cwire}
cw_lsb12 lsb12 vss {cwire}
cw_msb8 msb8 vss {cwire}
cw_lsb8 lsb8 vss {cwire}
cw_msb4 msb4 vss {cwire}
cw_lsb4 lsb4 vss {cwire}
cw_ge12 ge12 vss {cwire}
cw_nge12 nge12 vss {cwire}
cw_mge12 mge12 vss {cwire}
cw_ge4 ge4 vss {cwire}
cw_nge4 nge4 vss {cwire}
cw_mge4 mge4 vss {cwire}
cw_mmsb12 mmsb12 vss {cwire}
cw_on_msb12 on_msb12 vss {cwire}
cw_off_msb12 off_msb12 vss {cwire}
cw_mlsb12 mlsb12 vss {cwire}
cw_on_lsb12 on_lsb12 vss {cwire}
cw_off_lsb12 off_lsb12 vss {cwire}
cw_mmsb8 mmsb8 vss {cwire}
cw_on_msb8 on_msb8 vss {cwire}
cw_off_msb8 off_msb8 vss {cwire}
cw_mlsb8 mlsb8 vss {cwire}
cw_on_lsb8 on_lsb8 vss {cwire}
cw_off_lsb8 off_lsb8 vss {cwire}
cw_mmsb4 mmsb4 vss {cwire}
cw_on_msb4 on_msb4 vss {cwire}
cw_off_msb4 off_msb4 vss {cwire}
cw_mlsb4 mlsb4 vss {cwire}
cw_on_lsb4 on_lsb4 vss {cwire}
cw_off_lsb4 off_lsb4 vss {cwire}
cw_tail tail vss {cwire}
cw_tailen tailen vss {cwire}
cw_dvcm dvcm vss {cwire}
cw_dcen dcen vss {cwire}
cw_mir mir vss {cwire}
cw_gate gate vss {cwire}
.ends
