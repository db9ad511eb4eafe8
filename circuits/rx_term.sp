.subckt rx_term pi ni t0 t1 t2 t3 vcm vdd vss
rbasep pi vcm {68*rscale} $ code 15 alone: 54.4 ohm at r x 0.8
rbasen ni vcm {68*rscale}
rbelow12p pi below12p {250*rscale} $ on below code 12: 2.595 ms with its switch
nbelow12p below12p ge12 vcm vdd pmos_slvt l=21n nfin=60 asej={60*aj} adej={60*aj} psej={60*pj} pdej={60*pj} $ 136 ohm, 35 % of the leg: ron 8.1 kohm a fin at vgs -0.55 (tt); every switch's fins divide by 4 for term_replica
rbelow12n ni below12n {250*rscale}
nbelow12n below12n ge12 vcm vdd pmos_slvt l=21n nfin=60 asej={60*aj} adej={60*aj} psej={60*pj} pdej={60*pj}
rbelow8p pi below8p {215*rscale} $ on below code 8: 3.053 ms with its switch
nbelow8p below8p t3 vcm vdd pmos_slvt l=21n nfin=72 asej={72*aj} adej={72*aj} psej={72*pj} pdej={72*pj} $ 113 ohm
rbelow8n ni below8n {215*rscale}
nbelow8n below8n t3 vcm vdd pmos_slvt l=21n nfin=72 asej={72*aj} adej={72*aj} psej={72*pj} pdej={72*pj}
rbelow4p pi below4p {181*rscale} $ on below code 4: 3.591 ms with its switch
nbelow4p below4p ge4 vcm vdd pmos_slvt l=21n nfin=84 asej={84*aj} adej={84*aj} psej={84*pj} pdej={84*pj} $ 97 ohm
rbelow4n ni below4n {181*rscale}
nbelow4n below4n ge4 vcm vdd pmos_slvt l=21n nfin=84 asej={84*aj} adej={84*aj} psej={84*pj} pdej={84*pj}
rmsbp pi msbp {533*rscale} $ on when t1 low: 1.271 ms with its switch
nmsbp msbp t1 vcm vdd pmos_slvt l=21n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} $ 254 ohm
rmsbn ni msbn {533*rscale}
nmsbn msbn t1 vcm vdd pmos_slvt l=21n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
rlsbp pi lsbp {1103*rscale} $ on when t0 low: 0.622 ms with its switch
nlsbp lsbp t0 vcm vdd pmos_slvt l=21n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} $ 508 ohm
rlsbn ni lsbn {1103*rscale}
nlsbn lsbn t0 vcm vdd pmos_slvt l=21n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj}
rmsb12p pi msb12p {2424*rscale} $ t1 low, below code 12: 0.224 ms with its switch
nmsb12p msb12p off_msb12 vcm vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ 2032 ohm
rmsb12n ni msb12n {2424*rscale}
nmsb12n msb12n off_msb12 vcm vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
rlsb12p pi lsb12p {7078*rscale} $ t0 low, below code 12: 0.110 ms with its switch
nlsb12p lsb12p off_lsb12 vcm vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ 2032 ohm
rlsb12n ni lsb12n {7078*rscale}
nlsb12n lsb12n off_lsb12 vcm vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
rmsb8p pi msb8p {2779*rscale} $ t1 low, below code 8: 0.264 ms with its switch
nmsb8p msb8p off_msb8 vcm vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ 1016 ohm
rmsb8n ni msb8n {2779*rscale}
nmsb8n msb8n off_msb8 vcm vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
rlsb8p pi lsb8p {5708*rscale} $ t0 low, below code 8: 0.129 ms with its switch
nlsb8p lsb8p off_lsb8 vcm vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ 2032 ohm
rlsb8n ni lsb8n {5708*rscale}
nlsb8n lsb8n off_lsb8 vcm vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
rmsb4p pi msb4p {2205*rscale} $ t1 low, below code 4: 0.310 ms with its switch
nmsb4p msb4p off_msb4 vcm vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} $ 1016 ohm
rmsb4n ni msb4n {2205*rscale}
nmsb4n msb4n off_msb4 vcm vdd pmos_slvt l=21n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
rlsb4p pi lsb4p {4540*rscale} $ t0 low, below code 4: 0.152 ms with its switch
nlsb4p lsb4p off_lsb4 vcm vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} $ 2032 ohm
rlsb4n ni lsb4n {4540*rscale}
nlsb4n lsb4n off_lsb4 vcm vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
npge12a nge12 t3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ decode: wider fine steps at low codes keep the steps near geometric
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
cvcm vcm vss {2p*cscale} $ centre tap decoupling
rvcmup vdd vcm {17k*rscale} $ holds 0.55 v when undriven; the tx common mode sets it
rvcmdown vcm vss {63k*rscale}
cw_below12n below12n vss {cwire}
cw_below12p below12p vss {cwire}
cw_below4n below4n vss {cwire}
cw_below4p below4p vss {cwire}
cw_below8n below8n vss {cwire}
cw_below8p below8p vss {cwire}
cw_ge12 ge12 vss {cwire}
cw_ge4 ge4 vss {cwire}
cw_lsb12n lsb12n vss {cwire}
cw_lsb12p lsb12p vss {cwire}
cw_lsb4n lsb4n vss {cwire}
cw_lsb4p lsb4p vss {cwire}
cw_lsb8n lsb8n vss {cwire}
cw_lsb8p lsb8p vss {cwire}
cw_lsbn lsbn vss {cwire}
cw_lsbp lsbp vss {cwire}
cw_mge12 mge12 vss {cwire}
cw_mge4 mge4 vss {cwire}
cw_mlsb12 mlsb12 vss {cwire}
cw_mlsb4 mlsb4 vss {cwire}
cw_mlsb8 mlsb8 vss {cwire}
cw_mmsb12 mmsb12 vss {cwire}
cw_mmsb4 mmsb4 vss {cwire}
cw_mmsb8 mmsb8 vss {cwire}
cw_msb12n msb12n vss {cwire}
cw_msb12p msb12p vss {cwire}
cw_msb4n msb4n vss {cwire}
cw_msb4p msb4p vss {cwire}
cw_msb8n msb8n vss {cwire}
cw_msb8p msb8p vss {cwire}
cw_msbn msbn vss {cwire}
cw_msbp msbp vss {cwire}
cw_nge12 nge12 vss {cwire}
cw_nge4 nge4 vss {cwire}
cw_off_lsb12 off_lsb12 vss {cwire}
cw_off_lsb4 off_lsb4 vss {cwire}
cw_off_lsb8 off_lsb8 vss {cwire}
cw_off_msb12 off_msb12 vss {cwire}
cw_off_msb4 off_msb4 vss {cwire}
cw_off_msb8 off_msb8 vss {cwire}
cw_on_lsb12 on_lsb12 vss {cwire}
cw_on_lsb4 on_lsb4 vss {cwire}
cw_on_lsb8 on_lsb8 vss {cwire}
cw_on_msb12 on_msb12 vss {cwire}
cw_on_msb4 on_msb4 vss {cwire}
cw_on_msb8 on_msb8 vss {cwire}
.ends
