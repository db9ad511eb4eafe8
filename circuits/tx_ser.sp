.subckt tx_ser b0 b1 b2 b3 b4 b5 b6 b7 k2p k2n k4p k4n ck8p ck8n ck2 ea eb ma mb la lb vdd vss
* bytes at 2 ghz to two half-rate 8 gb/s streams a tap. Every stage is tx_mux2: a 2:1 on both
* edges of its clock, or, with its b input on its own q, a latch transparent while its ck8p pin
* is high. b0 is sent first.
* clocks (all cmos): k2p/k2n 2 ghz, k4p/k4n 4 ghz, ck8p/ck8n 8 ghz; tx_slice wires the divider
* phases that centre each stage's inputs in its windows (clk_div2's c90/c270 at 2 ghz, c0/c180
* at 4 ghz). ck2 (out): k2n buffered, the logic's clock; the logic launches a byte on its rise.
* outputs: each tap's a stream is sent while ck8p is high, its b stream while ck8n is high.
* main: ma carries b0 b2 b4 b6, mb carries b1 b3 b5 b7; pre (ea eb) is one ui early, post (la lb)
* one ui late: eb and lb carry the even bits, ea and la the odd ones.

* ck2 for the logic
nck2an ck2x k2n vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; 1 fin: a light gate on k2n
nck2ap ck2x k2n vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nck2an
nck2bn ck2 ck2x vss vss nmos_lvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; 3 fins: the logic's clock pin and its wire, fo3
nck2bp ck2 ck2x vdd vdd pmos_lvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; as nck2bn

* 8:4 on k2: p0..p3 send b0..b3 while k2p is high, then b4..b7, held by latches open while k2p
* is high. The byte changes while k2p is low, half a 2 ghz period from either window
xl4 b4 l4 k2p k2n l4 nc_l4 vdd vss tx_mux2 ns=1 no=1 ; smallest: 4 gb/s, fo4 at 1 fin
xl5 b5 l5 k2p k2n l5 nc_l5 vdd vss tx_mux2 ns=1 no=1 ; as xl4
xl6 b6 l6 k2p k2n l6 nc_l6 vdd vss tx_mux2 ns=1 no=1 ; as xl4
xl7 b7 l7 k2p k2n l7 nc_l7 vdd vss tx_mux2 ns=1 no=1 ; as xl4
xp0 b0 l4 k2p k2n p0 nc_p0 vdd vss tx_mux2 ns=1 no=1 ; as xl4
xp1 b1 l5 k2p k2n p1 nc_p1 vdd vss tx_mux2 ns=1 no=1 ; as xl4
xp2 b2 l6 k2p k2n p2 nc_p2 vdd vss tx_mux2 ns=1 no=1 ; as xl4
xp3 b3 l7 k2p k2n p3 nc_p3 vdd vss tx_mux2 ns=1 no=1 ; as xl4

* 4:2 on k4: xa sends p0 while k4p is high, then p2 held by a latch open while k4p is high;
* xb the same from p1 and p3. xa carries b0 b2 b4 b6, xb b1 b3 b5 b7
xq2 p2 q2 k4p k4n q2 nc_q2 vdd vss tx_mux2 ns=1 no=1 ; 8 gb/s into 8 fins of gate, fo4
xq3 p3 q3 k4p k4n q3 nc_q3 vdd vss tx_mux2 ns=1 no=1 ; as xq2
xxa p0 q2 k4p k4n xa nc_xa vdd vss tx_mux2 ns=1 no=2 ; 2 fins: the first 8 ghz latch, 10 fins of gate
xxb p1 q3 k4p k4n xb nc_xb vdd vss tx_mux2 ns=1 no=2 ; as xxa

* 8 ghz latch chain: xa and xb are both taken as ck8p falls (latches open while ck8p is high),
* then each latch passes its bit half a period (one ui) on, opening on the other phase
xeb xa eb ck8p ck8n eb nc_eb vdd vss tx_mux2 ns=2 no=3 ; 3 fins: a tap mux's 10 fins of gate and the next latch's 6, fo3
xxb1 xb xb1 ck8p ck8n xb1 nc_xb1 vdd vss tx_mux2 ns=2 no=2 ; 2 fins: the next latch alone
xea xb1 ea ck8n ck8p ea nc_ea vdd vss tx_mux2 ns=2 no=3 ; as xeb
xma eb ma ck8n ck8p ma nc_ma vdd vss tx_mux2 ns=2 no=3 ; as xeb
xmb ea mb ck8p ck8n mb nc_mb vdd vss tx_mux2 ns=2 no=3 ; as xeb
xlb ma lb ck8p ck8n lb nc_lb vdd vss tx_mux2 ns=2 no=3 ; 3 fins: a tap mux alone, fo3
xla mb la ck8n ck8p la nc_la vdd vss tx_mux2 ns=2 no=3 ; as xlb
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
cw_xa xa vss {cwire}
cw_xb xb vss {cwire}
cw_xb1 xb1 vss {cwire}
.ends
