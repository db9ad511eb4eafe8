.subckt rank2 q0 q1 q2 q3 ck4 rst cki ck2 o0 o1 o2 o3 o4 o5 o6 o7 vdd vss
* all eight outputs move 28.9 to 56.3 ps after cki rises with 0.6 fF and wire on each (ff least,
* ss most: benches/demux.py chain), and 32.4 to 62.1 ps at the lane's own loads (clean-clone run
* of 00ffe58, schematic, as read in the fourth design review); the logic takes them on the
* falling edge of ck2, 250 ps on
* divide by 2
nc4an c4n ck4 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: a light gate on the demux clock, fo2 6.2 ps (delay_tt.csv)
nc4ap c4n ck4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nc4an
nc4bn c4p c4n vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nc4an
nc4bp c4p c4n vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nc4an
nrstn rstb rst vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; static level
nrstp rstb rst vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nrstn
ntan tg c4n tm1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1 fin: 4 ghz toggle, lvt fo1 5.8 ps tt, 8.0 ps ss (delay_*.csv) in a 250 ps period
ntap tg c4p tm1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntbn1 tm2 tm1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntbn2 tm2 rst vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntbp1 tnor tm1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntbp2 tm2 rst tnor vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntcn tf tm2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntcp tf tm2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntdn tf c4p tm1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntdp tf c4n tm1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
nten tm2 c4p ts1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntep tm2 c4n ts1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntgn1 ts2 ts1 tnand vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntgn2 tnand rstb vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntgp1 ts2 ts1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntgp2 ts2 rstb vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
nthn tg ts2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
nthp tg ts2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntin tg c4n ts1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
ntip tg c4p ts1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as ntan
* ck2 driver
noan ckx tg vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: fanout 4 to the driver
noap ckx tg vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as noan
nobn ck2 ckx vss vss nmos_lvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 4 fins: both ranks' cki and wire
nobp ck2 ckx vdd vdd pmos_lvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as nobn
* capture: earlier group on the falling cki edge, all eight out on the rising
ncan ckn cki vss vss nmos_lvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 4 fins: 12 flops, 48 fins of transmission gate a phase, fo4 8.8 ps
ncap ckn cki vdd vdd pmos_lvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as ncan
ncbn ckp ckn vss vss nmos_lvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as ncan
ncbp ckp ckn vdd vdd pmos_lvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as ncan
nin0n qn0 q0 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1 fin: 0.12 fF on a demux output, matched on its qb
nin0p qn0 q0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nin0n
nin1n qn1 q1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nin0n
nin1p qn1 q1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nin0n
nin2n qn2 q2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nin0n
nin2p qn2 q2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nin0n
nin3n qn3 q3 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nin0n
nin3p qn3 q3 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as nin0n
na0an qn0 ckp a0m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; 1 fin: 2 ghz capture, a 500 ps period
na0ap qn0 ckn a0m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0bn a0m2 a0m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0bp a0m2 a0m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0cn a0f a0m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0cp a0f a0m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0dn a0f ckn a0m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0dp a0f ckp a0m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0en a0m2 ckn a0s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0ep a0m2 ckp a0s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0gn an0 a0s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0gp an0 a0s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0hn a0r an0 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0hp a0r an0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0in a0r ckp a0s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na0ip a0r ckn a0s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1an qn1 ckp a1m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1ap qn1 ckn a1m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1bn a1m2 a1m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1bp a1m2 a1m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1cn a1f a1m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1cp a1f a1m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1dn a1f ckn a1m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1dp a1f ckp a1m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1en a1m2 ckn a1s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1ep a1m2 ckp a1s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1gn an1 a1s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1gp an1 a1s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1hn a1r an1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1hp a1r an1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1in a1r ckp a1s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na1ip a1r ckn a1s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2an qn2 ckp a2m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2ap qn2 ckn a2m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2bn a2m2 a2m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2bp a2m2 a2m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2cn a2f a2m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2cp a2f a2m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2dn a2f ckn a2m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2dp a2f ckp a2m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2en a2m2 ckn a2s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2ep a2m2 ckp a2s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2gn an2 a2s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2gp an2 a2s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2hn a2r an2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2hp a2r an2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2in a2r ckp a2s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na2ip a2r ckn a2s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3an qn3 ckp a3m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3ap qn3 ckn a3m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3bn a3m2 a3m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3bp a3m2 a3m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3cn a3f a3m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3cp a3f a3m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3dn a3f ckn a3m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3dp a3f ckp a3m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3en a3m2 ckn a3s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3ep a3m2 ckp a3s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3gn an3 a3s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3gp an3 a3s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3hn a3r an3 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3hp a3r an3 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3in a3r ckp a3s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
na3ip a3r ckn a3s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0an an0 ckn b0m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0ap an0 ckp b0m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0bn b0m2 b0m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0bp b0m2 b0m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0cn b0f b0m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0cp b0f b0m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0dn b0f ckp b0m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0dp b0f ckn b0m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0en b0m2 ckp b0s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0ep b0m2 ckn b0s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0gn bn0 b0s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0gp bn0 b0s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0hn b0r bn0 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0hp b0r bn0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0in b0r ckn b0s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb0ip b0r ckp b0s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nout0n o0 bn0 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: a logic flop input and wire
nout0p o0 bn0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nb1an an1 ckn b1m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1ap an1 ckp b1m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1bn b1m2 b1m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1bp b1m2 b1m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1cn b1f b1m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1cp b1f b1m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1dn b1f ckp b1m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1dp b1f ckn b1m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1en b1m2 ckp b1s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1ep b1m2 ckn b1s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1gn bn1 b1s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1gp bn1 b1s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1hn b1r bn1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1hp b1r bn1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1in b1r ckn b1s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb1ip b1r ckp b1s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nout1n o1 bn1 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nout1p o1 bn1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nb2an an2 ckn b2m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2ap an2 ckp b2m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2bn b2m2 b2m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2bp b2m2 b2m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2cn b2f b2m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2cp b2f b2m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2dn b2f ckp b2m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2dp b2f ckn b2m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2en b2m2 ckp b2s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2ep b2m2 ckn b2s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2gn bn2 b2s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2gp bn2 b2s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2hn b2r bn2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2hp b2r bn2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2in b2r ckn b2s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb2ip b2r ckp b2s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nout2n o2 bn2 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nout2p o2 bn2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nb3an an3 ckn b3m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3ap an3 ckp b3m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3bn b3m2 b3m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3bp b3m2 b3m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3cn b3f b3m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3cp b3f b3m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3dn b3f ckp b3m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3dp b3f ckn b3m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3en b3m2 ckp b3s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3ep b3m2 ckn b3s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3gn bn3 b3s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3gp bn3 b3s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3hn b3r bn3 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3hp b3r bn3 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3in b3r ckn b3s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb3ip b3r ckp b3s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nout3n o3 bn3 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nout3p o3 bn3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nb4an qn0 ckn b4m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4ap qn0 ckp b4m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4bn b4m2 b4m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4bp b4m2 b4m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4cn b4f b4m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4cp b4f b4m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4dn b4f ckp b4m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4dp b4f ckn b4m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4en b4m2 ckp b4s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4ep b4m2 ckn b4s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4gn bn4 b4s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4gp bn4 b4s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4hn b4r bn4 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4hp b4r bn4 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4in b4r ckn b4s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb4ip b4r ckp b4s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nout4n o4 bn4 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nout4p o4 bn4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nb5an qn1 ckn b5m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5ap qn1 ckp b5m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5bn b5m2 b5m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5bp b5m2 b5m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5cn b5f b5m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5cp b5f b5m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5dn b5f ckp b5m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5dp b5f ckn b5m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5en b5m2 ckp b5s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5ep b5m2 ckn b5s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5gn bn5 b5s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5gp bn5 b5s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5hn b5r bn5 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5hp b5r bn5 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5in b5r ckn b5s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb5ip b5r ckp b5s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nout5n o5 bn5 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nout5p o5 bn5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nb6an qn2 ckn b6m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6ap qn2 ckp b6m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6bn b6m2 b6m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6bp b6m2 b6m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6cn b6f b6m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6cp b6f b6m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6dn b6f ckp b6m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6dp b6f ckn b6m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6en b6m2 ckp b6s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6ep b6m2 ckn b6s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6gn bn6 b6s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6gp bn6 b6s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6hn b6r bn6 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6hp b6r bn6 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6in b6r ckn b6s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb6ip b6r ckp b6s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nout6n o6 bn6 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nout6p o6 bn6 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nb7an qn3 ckn b7m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7ap qn3 ckp b7m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7bn b7m2 b7m1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7bp b7m2 b7m1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7cn b7f b7m2 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7cp b7f b7m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7dn b7f ckp b7m1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7dp b7f ckn b7m1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7en b7m2 ckp b7s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7ep b7m2 ckn b7s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7gn bn7 b7s1 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7gp bn7 b7s1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7hn b7r bn7 vss vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7hp b7r bn7 vdd vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7in b7r ckn b7s1 vss nmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nb7ip b7r ckp b7s1 vdd pmos_lvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as na0an
nout7n o7 bn7 vss vss nmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
nout7p o7 bn7 vdd vdd pmos_lvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as nout0n
cw_c4n c4n vss {cwire}
cw_c4p c4p vss {cwire}
cw_rstb rstb vss {cwire}
cw_tm1 tm1 vss {cwire}
cw_tm2 tm2 vss {cwire}
cw_tnor tnor vss {cwire}
cw_tf tf vss {cwire}
cw_ts1 ts1 vss {cwire}
cw_ts2 ts2 vss {cwire}
cw_tnand tnand vss {cwire}
cw_tg tg vss {cwire}
cw_ckx ckx vss {cwire}
cw_ckn ckn vss {cwire}
cw_ckp ckp vss {cwire}
cw_qn0 qn0 vss {cwire}
cw_qn1 qn1 vss {cwire}
cw_qn2 qn2 vss {cwire}
cw_qn3 qn3 vss {cwire}
cw_a0m1 a0m1 vss {cwire}
cw_a0m2 a0m2 vss {cwire}
cw_a0f a0f vss {cwire}
cw_a0s1 a0s1 vss {cwire}
cw_a0r a0r vss {cwire}
cw_an0 an0 vss {cwire}
cw_a1m1 a1m1 vss {cwire}
cw_a1m2 a1m2 vss {cwire}
cw_a1f a1f vss {cwire}
cw_a1s1 a1s1 vss {cwire}
cw_a1r a1r vss {cwire}
cw_an1 an1 vss {cwire}
cw_a2m1 a2m1 vss {cwire}
cw_a2m2 a2m2 vss {cwire}
cw_a2f a2f vss {cwire}
cw_a2s1 a2s1 vss {cwire}
cw_a2r a2r vss {cwire}
cw_an2 an2 vss {cwire}
cw_a3m1 a3m1 vss {cwire}
cw_a3m2 a3m2 vss {cwire}
cw_a3f a3f vss {cwire}
cw_a3s1 a3s1 vss {cwire}
cw_a3r a3r vss {cwire}
cw_an3 an3 vss {cwire}
cw_b0m1 b0m1 vss {cwire}
cw_b0m2 b0m2 vss {cwire}
cw_b0f b0f vss {cwire}
cw_b0s1 b0s1 vss {cwire}
cw_b0r b0r vss {cwire}
cw_bn0 bn0 vss {cwire}
cw_b1m1 b1m1 vss {cwire}
cw_b1m2 b1m2 vss {cwire}
cw_b1f b1f vss {cwire}
cw_b1s1 b1s1 vss {cwire}
cw_b1r b1r vss {cwire}
cw_bn1 bn1 vss {cwire}
cw_b2m1 b2m1 vss {cwire}
cw_b2m2 b2m2 vss {cwire}
cw_b2f b2f vss {cwire}
cw_b2s1 b2s1 vss {cwire}
cw_b2r b2r vss {cwire}
cw_bn2 bn2 vss {cwire}
cw_b3m1 b3m1 vss {cwire}
cw_b3m2 b3m2 vss {cwire}
cw_b3f b3f vss {cwire}
cw_b3s1 b3s1 vss {cwire}
cw_b3r b3r vss {cwire}
cw_bn3 bn3 vss {cwire}
cw_b4m1 b4m1 vss {cwire}
cw_b4m2 b4m2 vss {cwire}
cw_b4f b4f vss {cwire}
cw_b4s1 b4s1 vss {cwire}
cw_b4r b4r vss {cwire}
cw_bn4 bn4 vss {cwire}
cw_b5m1 b5m1 vss {cwire}
cw_b5m2 b5m2 vss {cwire}
cw_b5f b5f vss {cwire}
cw_b5s1 b5s1 vss {cwire}
cw_b5r b5r vss {cwire}
cw_bn5 bn5 vss {cwire}
cw_b6m1 b6m1 vss {cwire}
cw_b6m2 b6m2 vss {cwire}
cw_b6f b6f vss {cwire}
cw_b6s1 b6s1 vss {cwire}
cw_b6r b6r vss {cwire}
cw_bn6 bn6 vss {cwire}
cw_b7m1 b7m1 vss {cwire}
cw_b7m2 b7m2 vss {cwire}
cw_b7f b7f vss {cwire}
cw_b7s1 b7s1 vss {cwire}
cw_b7r b7r vss {cwire}
cw_bn7 bn7 vss {cwire}
.ends
