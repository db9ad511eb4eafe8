.subckt tx_ser_cell a b ckp ckn q vdd vss ns=1 no=1
* the serializer's 2:1 on both edges of its clock: q follows a while ckp is high and b while ckn
* is high; with b on its own q a static latch, transparent while ckp is high. Single-ended and
* without keepers: with 1-fin stacks, tx_mux2's 1-fin keepers outdrove the clocked inverters
* and slowed the 4:2 stage's outputs to 43 to 66 ps after k4 at ss, 23 ps apart by the data
nap1 xap a vdd vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; ns fins: two in series drive the output inverter at fo4 (ns 1, no 1) to fo6 (ns 2, no 3)
nap2 x ckn xap vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ckn is low
nan2 x ckp xan vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ckp is high
nan1 xan a vss vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nap1
nbp1 xbp b vdd vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nap1
nbp2 x ckp xbp vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ckp is low
nbn2 x ckn xbn vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ckn is high
nbn1 xbn b vss vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nap1
nqn q x vss vss nmos_lvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; no fins: the next stage's stacks at fo2 to fo3
nqp q x vdd vdd pmos_lvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; as nqn
cw_x x vss {cwire}
cw_xap xap vss {cwire}
cw_xan xan vss {cwire}
cw_xbp xbp vss {cwire}
cw_xbn xbn vss {cwire}
.ends

.subckt tx_ser b0 b1 b2 b3 b4 b5 b6 b7 k2p k2n k4p k4n ck8p ck8n ck2 ea eb ma mb la lb vdd vss
* bytes at 2 ghz to two half-rate 8 gb/s streams a tap, from tx_ser_cell: a 2:1 on both edges of
* its clock, or, with its b input on its own q, a latch transparent while its ckp pin is high.
* b0 is sent first.
* clocks (all cmos): k2p/k2n 2 ghz, k4p/k4n 4 ghz, ck8p/ck8n 8 ghz; tx_slice wires the divider
* phases that centre each stage's inputs in its windows (clk_div2's c90/c270 at 2 ghz, c0/c180
* at 4 ghz). ck2 (out): k2n buffered, the logic's clock; the logic launches a byte on its rise.
* outputs: each tap's a stream is sent while ck8p is high, its b stream while ck8n is high.
* main: mb carries b0 b2 b4 b6, ma carries b1 b3 b5 b7; pre (ea eb) is one ui early, post (la lb)
* one ui late: ea and la carry the even bits, eb and lb the odd ones.

* ck2 for the logic
nck2an ck2x k2n vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; 1 fin: a light gate on k2n
nck2ap ck2x k2n vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nck2an
nck2bn ck2 ck2x vss vss nmos_lvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; 3 fins: the logic's clock pin and its wire, fo3
nck2bp ck2 ck2x vdd vdd pmos_lvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; as nck2bn

* 8:4 on k2: p0..p3 send b0..b3 while k2p is high, then b4..b7, held by latches open while k2p
* is high. The byte changes while k2p is low, half a 2 ghz period from either window
xl4 b4 l4 k2p k2n l4 vdd vss tx_ser_cell ns=1 no=1 ; smallest: 4 gb/s, fo4 at 1 fin
xl5 b5 l5 k2p k2n l5 vdd vss tx_ser_cell ns=1 no=1 ; as xl4
xl6 b6 l6 k2p k2n l6 vdd vss tx_ser_cell ns=1 no=1 ; as xl4
xl7 b7 l7 k2p k2n l7 vdd vss tx_ser_cell ns=1 no=1 ; as xl4
xp0 b0 l4 k2p k2n p0 vdd vss tx_ser_cell ns=1 no=1 ; as xl4
xp1 b1 l5 k2p k2n p1 vdd vss tx_ser_cell ns=1 no=1 ; as xl4
xp2 b2 l6 k2p k2n p2 vdd vss tx_ser_cell ns=1 no=1 ; as xl4
xp3 b3 l7 k2p k2n p3 vdd vss tx_ser_cell ns=1 no=1 ; as xl4

* 4:2 on k4: xa sends p0 while k4p is high, then p2 held by a latch open while k4p is high;
* xb the same from p1 and p3. xa carries b0 b2 b4 b6, xb b1 b3 b5 b7
xq2 p2 q2 k4p k4n q2 vdd vss tx_ser_cell ns=1 no=1 ; 8 gb/s, as xl4
xq3 p3 q3 k4p k4n q3 vdd vss tx_ser_cell ns=1 no=1 ; as xq2
xxa p0 q2 k4p k4n xa0 vdd vss tx_ser_cell ns=1 no=1 ; as xq2
xxb p1 q3 k4p k4n xb0 vdd vss tx_ser_cell ns=1 no=1 ; as xq2
* xa and xb move a divider, a converter and a 4:2 cell after an 8 ghz rise; two inverters more
* put them near the middle of the 125 ps up to the fall of ck8n that takes them: setup and hold
* 76/39 ps at tt, 60/51 at ss, 86/31 at ff (benches/txser.py, schematic; the byte's 170/79,
* 167/83, 172/77, the 4:2's 78/35, 63/47, 87/28)
ndan xam xa0 vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; 1 fin: delay, about 10 ps each at tt (delay_tt.csv fo2 lvt)
ndap xam xa0 vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as ndan
ndbn xa xam vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as ndan; drives a 2-fin stack pair
ndbp xa xam vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as ndan
ndcn xbm xb0 vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as ndan
ndcp xbm xb0 vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as ndan
nddn xb xbm vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as ndan
nddp xb xbm vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as ndan

* 8 ghz latch chain: xa and xb are both taken as ck8n falls (latches open while ck8n is high),
* then each latch passes its bit half a period (one ui) on, opening on the other phase
xea xa ea ck8n ck8p ea vdd vss tx_ser_cell ns=2 no=3 ; 3 fins: a tap mux's 10 fins of gate and the next latch's 4, fo2.3
xxb1 xb xb1 ck8n ck8p xb1 vdd vss tx_ser_cell ns=2 no=2 ; 2 fins: the next latch alone
xeb xb1 eb ck8p ck8n eb vdd vss tx_ser_cell ns=2 no=3 ; as xea
xmb ea mb ck8p ck8n mb vdd vss tx_ser_cell ns=2 no=3 ; as xea
xma eb ma ck8n ck8p ma vdd vss tx_ser_cell ns=2 no=3 ; as xea
xla mb la ck8n ck8p la vdd vss tx_ser_cell ns=2 no=3 ; 3 fins: a tap mux alone, fo1.7
xlb ma lb ck8p ck8n lb vdd vss tx_ser_cell ns=2 no=3 ; as xla
cw_ck2x ck2x vss {cwire}
cw_l4 l4 vss {cwire}
cw_l5 l5 vss {cwire}
cw_l6 l6 vss {cwire}
cw_l7 l7 vss {cwire}
cw_p0 p0 vss {cwire}
cw_p1 p1 vss {cwire}
cw_p2 p2 vss {cwire}
cw_p3 p3 vss {cwire}
cw_q2 q2 vss {cwire}
cw_q3 q3 vss {cwire}
cw_xa0 xa0 vss {cwire}
cw_xb0 xb0 vss {cwire}
cw_xam xam vss {cwire}
cw_xbm xbm vss {cwire}
cw_xb1 xb1 vss {cwire}
cw_xa xa vss {cwire}
cw_xb xb vss {cwire}
.ends
