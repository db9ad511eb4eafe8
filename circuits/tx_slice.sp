.subckt tx_slice cip cin rst b0 b1 b2 b3 b4 b5 b6 b7 ck2
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 
+ u0 u1 u2 u3 d0 d1 d2 d3 padp padn vdd vss
* cip cin: the bench 8 ghz i clock; rst: dividers held in reset, let go on the first divider's
* sync chain (as rx_slice's div_rst); b0..b7: the byte, launched by the logic on ck2's rise, b0
* sent first; ck2 (out): 2 ghz; s0..s19: tap select, slice k from s(2k+1)s(2k); u0..u3, d0..d3:
* pull-up and pull-down codes; padp padn: the pads
* benches/txser.py (schematic, main tap, 128 PRBS7 bits, 0 errors at each corner), at the
* transmitter bench's calibrated codes tt 7/7, ss 14/14, ff 2/2: 0.710 / 0.668 / 0.768 Vppd,
* jitter 0.055 / 0.116 / 0.035 UI pp, 0.286 / 0.274 / 0.330 pJ/bit (0.373 / 0.352 / 0.431 at pre
* -0.2, post -0.3); 1027 / 2515 / 1177 CPU-s. tt at 7/7 with the previous tx_mux2: 0.107 UI.
* ss's jitter is over its 0.1 UI (open): the pads cross 4.9 ps early after a lone bit at ss
* (2.2 ps at tt, 1.3 at ff), while the tap muxes' own lone-bit shift is 0.3 ps (benches/txser.py
* --taps): the rest comes after mp. A tt run at 7/7 with reltol 3e-3 and the driver's nodes saved
* (same jitter to 6 digits): mp - mn 0.55 ps pp, a lone bit -0.14 ps; tx_drv's select-stage
* output d (slice 0 a side) 3.3 ps pp, -1.9 ps; the pads -2.2 ps: the driver's select stage

* 8 ghz: clk_buf always on (its rst at vss), its cmos pair buffered for the 8 ghz stages
xbuf cip cin vss bp bn vdd vss clk_buf
xc8 bp bn ck8p ck8n vdd vss tx_ck2cmos ni=4 pi=4 nk=2 no=16 ; 16 fins: 3 tap muxes and 7 latches, about 104 fins of gate a phase, fo3.3
* 4 ghz from the first divider's c0/c180, 2 ghz from the second divider on that 4 ghz pair
xdiv8 bp bn rst rst4 c4_0 c4_90 c4_180 c4_270 vdd vss clk_div2
xc4 c4_0 c4_180 k4p k4n vdd vss tx_ck2cmos ni=2 pi=4 nk=1 no=6 ; 6 fins: 4 cells of the 4:2 stage and the second divider's clock, fo4
xdiv4 k4p k4n rst4 rst2 c2_0 c2_90 c2_180 c2_270 vdd vss clk_div2
xc2 c2_90 c2_270 k2p k2n vdd vss tx_ck2cmos ni=2 pi=4 nk=1 no=4 ; 4 fins: 8 cells of the 8:4 stage and ck2's buffer, fo4.5

* serializer and taps
xser b0 b1 b2 b3 b4 b5 b6 b7 k2p k2n k4p k4n ck8p ck8n ck2 ea eb ma mb la lb vdd vss tx_ser
xmain ma mb ck8p ck8n mp mn vdd vss tx_mux2 ns=4 nm=6 no=24 ; 24 fins: tx_drv's 240 fins of gate a pin (ten slices), fo5
xpre ea eb ck8p ck8n ep en vdd vss tx_mux2 ns=4 nm=6 no=24 ; as xmain
xpost la lb ck8p ck8n lp ln vdd vss tx_mux2 ns=4 nm=6 no=24 ; as xmain

* driver and pads
xdrv mp mn ep en lp ln s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 
+ u0 u1 u2 u3 d0 d1 d2 d3 txp txn vdd vss tx_drv
xpad txp txn padp padn vdd vss tx_pad

* wire loads
cw_bp bp vss {cwire}
cw_bn bn vss {cwire}
cw_ck8p ck8p vss {cwire}
cw_ck8n ck8n vss {cwire}
cw_rst4 rst4 vss {cwire}
cw_rst2 rst2 vss {cwire}
cw_c4_0 c4_0 vss {cwire}
cw_c4_90 c4_90 vss {cwire}
cw_c4_180 c4_180 vss {cwire}
cw_c4_270 c4_270 vss {cwire}
cw_c2_0 c2_0 vss {cwire}
cw_c2_90 c2_90 vss {cwire}
cw_c2_180 c2_180 vss {cwire}
cw_c2_270 c2_270 vss {cwire}
cw_k4p k4p vss {cwire}
cw_k4n k4n vss {cwire}
cw_k2p k2p vss {cwire}
cw_k2n k2n vss {cwire}
cw_ea ea vss {cwire}
cw_eb eb vss {cwire}
cw_ma ma vss {cwire}
cw_mb mb vss {cwire}
cw_la la vss {cwire}
cw_lb lb vss {cwire}
cw_mp mp vss {cwire}
cw_mn mn vss {cwire}
cw_ep ep vss {cwire}
cw_en en vss {cwire}
cw_lp lp vss {cwire}
cw_ln ln vss {cwire}
cw_txp txp vss {cwire}
cw_txn txn vss {cwire}
.ends
