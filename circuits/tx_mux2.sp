.subckt tx_mux2 a b ck8p ck8n q qb vdd vss ns=4 no=8
* CMOS 2:1 on both clock edges: q follows a while ck8p is high and b while ck8n is high; qb is
* its complement. Two clocked-inverter muxes, one on a and b, one on their complements, each
* followed by an inverter: q and qb pass the same clock-to-output path, and keepers across the
* two mux nodes turn them together. With b tied to q it is a static latch, transparent while
* ck8p is high (the serializer's retiming latches).
* ns: clocked inverters (data device and clock device alike); no: output inverters
nian ab a vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; complement of a: off the clock path, a settles a half period ahead
niap ab a vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nian
nibn bb b vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nian
nibp bb b vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nian
* x = not a (ck8p high), not b (ck8n high); the clock devices sit next to x
nxap1 xap a vdd vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; ns fins: two in series drive the output inverter at about fo4
nxap2 x ck8n xap vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ck8n is low
nxan2 x ck8p xan vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ck8p is high
nxan1 xan a vss vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
nxbp1 xbp b vdd vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
nxbp2 x ck8p xbp vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ck8p is low
nxbn2 x ck8n xbn vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; on while ck8n is high
nxbn1 xbn b vss vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
* y = not ab, not bb: the complement mux
nyap1 yap ab vdd vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
nyap2 y ck8n yap vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap2
nyan2 y ck8p yan vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxan2
nyan1 yan ab vss vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
nybp1 ybp bb vdd vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
nybp2 y ck8p ybp vdd pmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxbp2
nybn2 y ck8n ybn vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxbn2
nybn1 ybn bb vss vss nmos_lvt l=21n nfin={ns} asej={ns*aj} adej={ns*aj} psej={ns*pj} pdej={ns*pj} ; as nxap1
* keepers: hold x and y opposite between the clock phases and turn them together
nkxn y x vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; 1 fin: a quarter or less of the clocked stack's drive
nkxp y x vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nkxn
nkyn x y vss vss nmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nkxn
nkyp x y vdd vdd pmos_lvt l=21n nfin=1 asej={aj} adej={aj} psej={pj} pdej={pj} ; as nkxn
* outputs
noqn q x vss vss nmos_lvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; no fins: the next stage's gates at about fo3
noqp q x vdd vdd pmos_lvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; as noqn
noqbn qb y vss vss nmos_lvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; as noqn
noqbp qb y vdd vdd pmos_lvt l=21n nfin={no} asej={no*aj} adej={no*aj} psej={no*pj} pdej={no*pj} ; as noqn
cw_ab ab vss {cwire}
cw_bb bb vss {cwire}
cw_x x vss {cwire}
cw_y y vss {cwire}
cw_xap xap vss {cwire}
cw_xan xan vss {cwire}
cw_xbp xbp vss {cwire}
cw_xbn xbn vss {cwire}
cw_yap yap vss {cwire}
cw_yan yan vss {cwire}
cw_ybp ybp vss {cwire}
cw_ybn ybn vss {cwire}
.ends
