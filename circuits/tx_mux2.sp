.subckt tx_mux2 a b ck8p ck8n q qb vdd vss ns=4 nm=6 no=24
* CMOS 2:1 on both clock edges: q follows a while ck8p is high and b while ck8n is high; qb is
* its complement. Two clocked-inverter muxes, one on a and b, one on their complements, each
* followed by two inverters: q and qb pass the same clock-to-output path, and keepers across the
* two mux nodes turn them together. With b tied to q it is a static latch, transparent while
* ck8p is high (the serializer's retiming latches).
* ns: clocked inverters (data device and clock device alike); nm, no: the two output inverters.
* Defaults: a tap, into tx_drv's 240 fins of gate a pin and their wire
nian ab a vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; complement of a: off the clock path, a settles a half period ahead
niap ab a vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nian
nibn bb b vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nian
nibp bb b vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nian
* x = not a (ck8p high), not b (ck8n high). The data devices sit next to x and the clock devices
* on the rails. With the clock devices next to x, the open stack's off data device left its inner
* node where that stack's window two UIs before had put it, and x shared that charge: x crossed
* 3.0 ps early after a lone bit, 0.057 UI pp across y and x (benches/txser.py --taps, tt,
* schematic). Data next to x, an inner node is either cut off from x or held at x's own last
* level: +0.2 ps, 0.009 UI pp at tt, 0.011 at ss; mp 5 ps later after ck8p (29.4 to 34.8 ps at tt)
nxap1 x a xap vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; ns fins: two in series drive the output inverter at about fo4
nxap2 xap ck8n vdd vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; clock at the rail: on while ck8n is low
nxan2 xan ck8p vss vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ck8p is high
nxan1 x a xan vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
nxbp1 x b xbp vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
nxbp2 xbp ck8p vdd vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ck8p is low
nxbn2 xbn ck8n vss vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ck8n is high
nxbn1 x b xbn vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
* y = not ab, not bb: the complement mux
nyap1 y ab yap vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
nyap2 yap ck8n vdd vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap2
nyan2 yan ck8p vss vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxan2
nyan1 y ab yan vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
nybp1 y bb ybp vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
nybp2 ybp ck8p vdd vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxbp2
nybn2 ybn ck8n vss vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxbn2
nybn1 y bb ybn vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
* keepers: hold x and y opposite between the clock phases and turn them together
nkxn y x vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; 1 fin: a quarter or less of the clocked stack's drive
nkxp y x vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nkxn
nkyn x y vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nkxn
nkyp x y vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nkxn
* outputs: y = a or b, so q = y twice inverted, and qb = x twice inverted
nmqn qm y vss vss nmos_lvt l=21n nfin={nm} asej={nm*aj} adej={nm*aj} psej={nm*pj} pdej={nm*pj} ; nm fins: the stack's fo4 to 6 (6: 2 in series of 4 into 12 fins and the keepers)
nmqp qm y vdd vdd pmos_lvt l=21n nfin={nm} asej={nm*aj} adej={nm*aj} psej={nm*pj} pdej={nm*pj} ; as nmqn
nmqbn qbm x vss vss nmos_lvt l=21n nfin={nm} asej={nm*aj} adej={nm*aj} psej={nm*pj} pdej={nm*pj} ; as nmqn
nmqbp qbm x vdd vdd pmos_lvt l=21n nfin={nm} asej={nm*aj} adej={nm*aj} psej={nm*pj} pdej={nm*pj} ; as nmqn
noqn q qm vss vss nmos_lvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; no fins: 24 into the driver's 240 fins and wire, fo5; 12 into 48, fo4
noqp q qm vdd vdd pmos_lvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; as noqn
noqbn qb qbm vss vss nmos_lvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; as noqn
noqbp qb qbm vdd vdd pmos_lvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; as noqn
cw_ab ab vss {cwire}
cw_bb bb vss {cwire}
cw_x x vss {cwire}
cw_y y vss {cwire}
cw_qm qm vss {cwire}
cw_qbm qbm vss {cwire}
cw_xap xap vss {cwire}
cw_xan xan vss {cwire}
cw_xbp xbp vss {cwire}
cw_xbn xbn vss {cwire}
cw_yap yap vss {cwire}
cw_yan yan vss {cwire}
cw_ybp ybp vss {cwire}
cw_ybn ybn vss {cwire}
.ends
