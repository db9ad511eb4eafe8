* tx_replica: one slice's legs of tx_drv against the external resistor, compared by cal_cmp, as
* Rhim and Choi, "A 5-Gb/s Low-Power Transmitter with Voltage-Mode Output Driver in 90nm CMOS
* Technology", section III.B calibrates against a reference resistor, with the pull-up and pull-down
* searched apart by code (the design review's R41).
* The bench ties rext: 500 ohm from the rext pad to vss (the external resistor, one slice's ohms).
* phase 0: the pull-up at code u, its series resistance 22 ohm x rscale below the slice's, into rext;
*   the pad node rext is sensed apart from the current path (no current in the sense line).
* phase 1: a copy of the pull-up at code u, 12 ohm x rscale above the slice's, against the pull-down
*   at code d; their joint node y is sensed.
* 12 ohm is half a code step (the steps are 3 to 5.4 % of the leg where a calibration lands,
* sizing/txdrv.py --segments): tx_cal ends on the weakest code that reads 1, so each leg lands
* within half a step either side of its target rather than up to a whole step strong. The pull-up
* has 10 ohm more: the replica reads the leg's chord with vdd/2 across it, and tx_drv's side at
* a matched link's levels (its incremental resistance with vdd/4 across the leg) came out 1 ohm
* a side below it (benches/txdrv.py at tt with 12 ohm: the trip between codes 7 and 8 at 50.2 ohm
* against 51.2), so the codes landed 47.7 to 50.2 ohm rather than about 50.
* The comparator's inputs stay in place in both phases (inp the sensed node through a pass-gate
* mux, inn the trip), and cmp is its output inverted in phase 1: its offset moves the pull-up's
* trip by -4 Vos / vdd and the pull-down's, against that pull-up, back by the same amount, so the
* pull-down's error does not add to the pull-up's.
* cmp = 1 when the leg under calibration is strong enough: phase 0 rext above vdd/2, phase 1 y below.
* en low: every leg off, the trip divider cut, cal_cmp stopped.
.subckt tx_replica_ge c0 c1 c2 c3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 vdd vss
* thermometer decode, static: t(k) = (code >= k), built as code >= k = c3 | ge3(k) below 8,
* c3 & ge3(k - 8) from 9, with ge3 and ge2 the same over the lower bits; each or / and is a
* nor / nand (the complement) and an inverter (the true line). 1-fin gates: static levels,
* each line loads 20 slices' 1- to 3-fin gate inputs and settles within a nanosecond
nog21n1 g21b c1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog21n2 g21b c0 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog21p1 g21b c1 og21m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog21p2 og21m c0 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig21n g21 g21b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig21p g21 g21b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag23p1 g23b c1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag23p2 g23b c0 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag23n1 g23b c1 ag23m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag23n2 ag23m c0 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig23n g23 g23b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig23p g23 g23b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog31n1 g31b c2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog31n2 g31b g21 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog31p1 g31b c2 og31m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog31p2 og31m g21 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig31n g31 g31b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig31p g31 g31b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog32n1 g32b c2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog32n2 g32b c1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog32p1 g32b c2 og32m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog32p2 og32m c1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig32n g32 g32b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig32p g32 g32b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog33n1 g33b c2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog33n2 g33b g23 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog33p1 g33b c2 og33m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nog33p2 og33m g23 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig33n g33 g33b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig33p g33 g33b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag35p1 g35b c2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag35p2 g35b g21 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag35n1 g35b c2 ag35m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag35n2 ag35m g21 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig35n g35 g35b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig35p g35 g35b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag36p1 g36b c2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag36p2 g36b c1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag36n1 g36b c2 ag36m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag36n2 ag36m c1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig36n g36 g36b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig36p g36 g36b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag37p1 g37b c2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag37p2 g37b g23 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag37n1 g37b c2 ag37m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nag37n2 ag37m g23 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig37n g37 g37b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nig37p g37 g37b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not1n1 tb1 c3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not1n2 tb1 g31 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not1p1 tb1 c3 ot1m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not1p2 ot1m g31 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit1n t1 tb1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit1p t1 tb1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not2n1 tb2 c3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not2n2 tb2 g32 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not2p1 tb2 c3 ot2m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not2p2 ot2m g32 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit2n t2 tb2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit2p t2 tb2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not3n1 tb3 c3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not3n2 tb3 g33 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not3p1 tb3 c3 ot3m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not3p2 ot3m g33 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit3n t3 tb3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit3p t3 tb3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not4n1 tb4 c3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not4n2 tb4 c2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not4p1 tb4 c3 ot4m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not4p2 ot4m c2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit4n t4 tb4 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit4p t4 tb4 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not5n1 tb5 c3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not5n2 tb5 g35 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not5p1 tb5 c3 ot5m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not5p2 ot5m g35 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit5n t5 tb5 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit5p t5 tb5 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not6n1 tb6 c3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not6n2 tb6 g36 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not6p1 tb6 c3 ot6m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not6p2 ot6m g36 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit6n t6 tb6 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit6p t6 tb6 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not7n1 tb7 c3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not7n2 tb7 g37 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not7p1 tb7 c3 ot7m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
not7p2 ot7m g37 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit7n t7 tb7 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit7p t7 tb7 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nib8n tb8 c3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nib8p tb8 c3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit8n t8 tb8 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit8p t8 tb8 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat9p1 tb9 c3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat9p2 tb9 g31 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat9n1 tb9 c3 at9m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat9n2 at9m g31 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit9n t9 tb9 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit9p t9 tb9 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat10p1 tb10 c3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat10p2 tb10 g32 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat10n1 tb10 c3 at10m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat10n2 at10m g32 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit10n t10 tb10 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit10p t10 tb10 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat11p1 tb11 c3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat11p2 tb11 g33 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat11n1 tb11 c3 at11m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat11n2 at11m g33 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit11n t11 tb11 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit11p t11 tb11 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat12p1 tb12 c3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat12p2 tb12 c2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat12n1 tb12 c3 at12m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat12n2 at12m c2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit12n t12 tb12 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit12p t12 tb12 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat13p1 tb13 c3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat13p2 tb13 g35 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat13n1 tb13 c3 at13m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat13n2 at13m g35 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit13n t13 tb13 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit13p t13 tb13 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat14p1 tb14 c3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat14p2 tb14 g36 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat14n1 tb14 c3 at14m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat14n2 at14m g36 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit14n t14 tb14 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit14p t14 tb14 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat15p1 tb15 c3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat15p2 tb15 g37 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat15n1 tb15 c3 at15m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nat15n2 at15m g37 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit15n t15 tb15 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nit15p t15 tb15 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
cw_g21 g21 vss {cwire}
cw_g21b g21b vss {cwire}
cw_og21m og21m vss {cwire}
cw_g23 g23 vss {cwire}
cw_g23b g23b vss {cwire}
cw_ag23m ag23m vss {cwire}
cw_g31 g31 vss {cwire}
cw_g31b g31b vss {cwire}
cw_og31m og31m vss {cwire}
cw_g32 g32 vss {cwire}
cw_g32b g32b vss {cwire}
cw_og32m og32m vss {cwire}
cw_g33 g33 vss {cwire}
cw_g33b g33b vss {cwire}
cw_og33m og33m vss {cwire}
cw_g35 g35 vss {cwire}
cw_g35b g35b vss {cwire}
cw_ag35m ag35m vss {cwire}
cw_g36 g36 vss {cwire}
cw_g36b g36b vss {cwire}
cw_ag36m ag36m vss {cwire}
cw_g37 g37 vss {cwire}
cw_g37b g37b vss {cwire}
cw_ag37m ag37m vss {cwire}
cw_ot1m ot1m vss {cwire}
cw_ot2m ot2m vss {cwire}
cw_ot3m ot3m vss {cwire}
cw_ot4m ot4m vss {cwire}
cw_ot5m ot5m vss {cwire}
cw_ot6m ot6m vss {cwire}
cw_ot7m ot7m vss {cwire}
cw_at9m at9m vss {cwire}
cw_at10m at10m vss {cwire}
cw_at11m at11m vss {cwire}
cw_at12m at12m vss {cwire}
cw_at13m at13m vss {cwire}
cw_at14m at14m vss {cwire}
cw_at15m at15m vss {cwire}
.ends

.subckt tx_replica_up out a t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss ohms=260
rser out m {ohms*rscale} ; tx_drv_slice's 250 ohm and the slice's 10 ohm share of tx_pad's metal, less or more the half step that tx_replica sets
* base, on for every code: 19 fins, as tx_drv_slice
nbn g0 a vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
nbp g0 a vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
nb m g0 vdd vdd pmos_slvt l=21n nfin=19 asej={19*aj} adej={19*aj} psej={19*pj} pdej={19*pj}
* segment 1, on from code 1: 1 fins, as tx_drv_slice
np1p1 g1 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np1p2 g1 t1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np1n1 g1 a p1m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np1n2 p1m t1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns1 m g1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 2, on from code 2: 1.5 fins, as tx_drv_slice
np2p1 g2 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np2p2 g2 t2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np2n1 g2 a p2m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np2n2 p2m t2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns2 m g2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns2h1 m g2 s2h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns2h2 s2h g2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 3, on from code 3: 1.5 fins, as tx_drv_slice
np3p1 g3 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np3p2 g3 t3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np3n1 g3 a p3m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np3n2 p3m t3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns3 m g3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns3h1 m g3 s3h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns3h2 s3h g3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 4, on from code 4: 1.5 fins, as tx_drv_slice
np4p1 g4 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np4p2 g4 t4 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np4n1 g4 a p4m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np4n2 p4m t4 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns4 m g4 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns4h1 m g4 s4h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns4h2 s4h g4 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 5, on from code 5: 2 fins, as tx_drv_slice
np5p1 g5 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np5p2 g5 t5 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np5n1 g5 a p5m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np5n2 p5m t5 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns5 m g5 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* segment 6, on from code 6: 2 fins, as tx_drv_slice
np6p1 g6 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np6p2 g6 t6 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np6n1 g6 a p6m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np6n2 p6m t6 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns6 m g6 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* segment 7, on from code 7: 2.5 fins, as tx_drv_slice
np7p1 g7 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np7p2 g7 t7 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np7n1 g7 a p7m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np7n2 p7m t7 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns7 m g7 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns7h1 m g7 s7h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns7h2 s7h g7 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 8, on from code 8: 3 fins, as tx_drv_slice
np8p1 g8 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np8p2 g8 t8 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np8n1 g8 a p8m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np8n2 p8m t8 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns8 m g8 vdd vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
* segment 9, on from code 9: 3.5 fins, as tx_drv_slice
np9p1 g9 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np9p2 g9 t9 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np9n1 g9 a p9m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np9n2 p9m t9 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns9 m g9 vdd vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
ns9h1 m g9 s9h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns9h2 s9h g9 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 10, on from code 10: 2.5 fins, as tx_drv_slice
np10p1 g10 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np10p2 g10 t10 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np10n1 g10 a p10m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np10n2 p10m t10 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns10 m g10 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns10h1 m g10 s10h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns10h2 s10h g10 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 11, on from code 11: 3 fins, as tx_drv_slice
np11p1 g11 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np11p2 g11 t11 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np11n1 g11 a p11m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np11n2 p11m t11 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns11 m g11 vdd vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
* segment 12, on from code 12: 3.5 fins, as tx_drv_slice
np12p1 g12 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np12p2 g12 t12 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np12n1 g12 a p12m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np12n2 p12m t12 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns12 m g12 vdd vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
ns12h1 m g12 s12h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns12h2 s12h g12 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 13, on from code 13: 3.5 fins, as tx_drv_slice
np13p1 g13 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np13p2 g13 t13 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np13n1 g13 a p13m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np13n2 p13m t13 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns13 m g13 vdd vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
ns13h1 m g13 s13h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns13h2 s13h g13 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 14, on from code 14: 6 fins, as tx_drv_slice
np14p1 g14 a vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np14p2 g14 t14 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np14n1 g14 a p14m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np14n2 p14m t14 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns14 m g14 vdd vdd pmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
* segment 15, on from code 15: 7.5 fins, as tx_drv_slice
np15p1 g15 a vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np15p2 g15 t15 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np15n1 g15 a p15m vss nmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
np15n2 p15m t15 vss vss nmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
ns15 m g15 vdd vdd pmos_slvt l=21n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj}
ns15h1 m g15 s15h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns15h2 s15h g15 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
cw_m m vss {cwire}
cw_g0 g0 vss {cwire}
cw_g1 g1 vss {cwire}
cw_p1m p1m vss {cwire}
cw_g2 g2 vss {cwire}
cw_p2m p2m vss {cwire}
cw_s2h s2h vss {cwire}
cw_g3 g3 vss {cwire}
cw_p3m p3m vss {cwire}
cw_s3h s3h vss {cwire}
cw_g4 g4 vss {cwire}
cw_p4m p4m vss {cwire}
cw_s4h s4h vss {cwire}
cw_g5 g5 vss {cwire}
cw_p5m p5m vss {cwire}
cw_g6 g6 vss {cwire}
cw_p6m p6m vss {cwire}
cw_g7 g7 vss {cwire}
cw_p7m p7m vss {cwire}
cw_s7h s7h vss {cwire}
cw_g8 g8 vss {cwire}
cw_p8m p8m vss {cwire}
cw_g9 g9 vss {cwire}
cw_p9m p9m vss {cwire}
cw_s9h s9h vss {cwire}
cw_g10 g10 vss {cwire}
cw_p10m p10m vss {cwire}
cw_s10h s10h vss {cwire}
cw_g11 g11 vss {cwire}
cw_p11m p11m vss {cwire}
cw_g12 g12 vss {cwire}
cw_p12m p12m vss {cwire}
cw_s12h s12h vss {cwire}
cw_g13 g13 vss {cwire}
cw_p13m p13m vss {cwire}
cw_s13h s13h vss {cwire}
cw_g14 g14 vss {cwire}
cw_p14m p14m vss {cwire}
cw_g15 g15 vss {cwire}
cw_p15m p15m vss {cwire}
cw_s15h s15h vss {cwire}
.ends

.subckt tx_replica_dn out a t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss ohms=260
rser out m {ohms*rscale} ; tx_drv_slice's 250 ohm and the slice's 10 ohm share of tx_pad's metal, less or more the half step that tx_replica sets
* base, on for every code: 15.5 fins, as tx_drv_slice
nbn g0 a vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
nbp g0 a vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
nb m g0 vss vss nmos_slvt l=21n nfin=15 asej={15*aj} adej={15*aj} psej={15*pj} pdej={15*pj}
nbh1 m g0 bh vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nbh2 bh g0 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 1, on from code 1: 1 fins, as tx_drv_slice
np1n1 g1 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np1n2 g1 t1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np1p1 g1 a p1m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np1p2 p1m t1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns1 m g1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 2, on from code 2: 1 fins, as tx_drv_slice
np2n1 g2 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np2n2 g2 t2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np2p1 g2 a p2m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np2p2 p2m t2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns2 m g2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 3, on from code 3: 1 fins, as tx_drv_slice
np3n1 g3 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np3n2 g3 t3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np3p1 g3 a p3m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np3p2 p3m t3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns3 m g3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 4, on from code 4: 1 fins, as tx_drv_slice
np4n1 g4 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np4n2 g4 t4 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np4p1 g4 a p4m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np4p2 p4m t4 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns4 m g4 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 5, on from code 5: 1.5 fins, as tx_drv_slice
np5n1 g5 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np5n2 g5 t5 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np5p1 g5 a p5m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np5p2 p5m t5 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns5 m g5 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns5h1 m g5 s5h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns5h2 s5h g5 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 6, on from code 6: 1.5 fins, as tx_drv_slice
np6n1 g6 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np6n2 g6 t6 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np6p1 g6 a p6m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np6p2 p6m t6 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns6 m g6 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns6h1 m g6 s6h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns6h2 s6h g6 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 7, on from code 7: 1.5 fins, as tx_drv_slice
np7n1 g7 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np7n2 g7 t7 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np7p1 g7 a p7m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np7p2 p7m t7 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns7 m g7 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns7h1 m g7 s7h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns7h2 s7h g7 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 8, on from code 8: 2 fins, as tx_drv_slice
np8n1 g8 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np8n2 g8 t8 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np8p1 g8 a p8m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np8p2 p8m t8 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns8 m g8 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* segment 9, on from code 9: 1.5 fins, as tx_drv_slice
np9n1 g9 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np9n2 g9 t9 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np9p1 g9 a p9m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np9p2 p9m t9 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns9 m g9 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns9h1 m g9 s9h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns9h2 s9h g9 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 10, on from code 10: 1.5 fins, as tx_drv_slice
np10n1 g10 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np10n2 g10 t10 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np10p1 g10 a p10m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np10p2 p10m t10 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns10 m g10 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns10h1 m g10 s10h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns10h2 s10h g10 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 11, on from code 11: 2 fins, as tx_drv_slice
np11n1 g11 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np11n2 g11 t11 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np11p1 g11 a p11m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np11p2 p11m t11 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns11 m g11 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* segment 12, on from code 12: 2 fins, as tx_drv_slice
np12n1 g12 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np12n2 g12 t12 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np12p1 g12 a p12m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np12p2 p12m t12 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns12 m g12 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* segment 13, on from code 13: 2.5 fins, as tx_drv_slice
np13n1 g13 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np13n2 g13 t13 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np13p1 g13 a p13m vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np13p2 p13m t13 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns13 m g13 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns13h1 m g13 s13h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns13h2 s13h g13 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* segment 14, on from code 14: 4 fins, as tx_drv_slice
np14n1 g14 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np14n2 g14 t14 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np14p1 g14 a p14m vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np14p2 p14m t14 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns14 m g14 vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
* segment 15, on from code 15: 5 fins, as tx_drv_slice
np15n1 g15 a vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np15n2 g15 t15 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
np15p1 g15 a p15m vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
np15p2 p15m t15 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ns15 m g15 vss vss nmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj}
cw_m m vss {cwire}
cw_g0 g0 vss {cwire}
cw_g1 g1 vss {cwire}
cw_p1m p1m vss {cwire}
cw_g2 g2 vss {cwire}
cw_p2m p2m vss {cwire}
cw_g3 g3 vss {cwire}
cw_p3m p3m vss {cwire}
cw_g4 g4 vss {cwire}
cw_p4m p4m vss {cwire}
cw_g5 g5 vss {cwire}
cw_p5m p5m vss {cwire}
cw_s5h s5h vss {cwire}
cw_g6 g6 vss {cwire}
cw_p6m p6m vss {cwire}
cw_s6h s6h vss {cwire}
cw_g7 g7 vss {cwire}
cw_p7m p7m vss {cwire}
cw_s7h s7h vss {cwire}
cw_g8 g8 vss {cwire}
cw_p8m p8m vss {cwire}
cw_g9 g9 vss {cwire}
cw_p9m p9m vss {cwire}
cw_s9h s9h vss {cwire}
cw_g10 g10 vss {cwire}
cw_p10m p10m vss {cwire}
cw_s10h s10h vss {cwire}
cw_g11 g11 vss {cwire}
cw_p11m p11m vss {cwire}
cw_g12 g12 vss {cwire}
cw_p12m p12m vss {cwire}
cw_g13 g13 vss {cwire}
cw_p13m p13m vss {cwire}
cw_s13h s13h vss {cwire}
cw_g14 g14 vss {cwire}
cw_p14m p14m vss {cwire}
cw_g15 g15 vss {cwire}
cw_p15m p15m vss {cwire}
.ends

.subckt tx_replica_core rext u0 u1 u2 u3 d0 d1 d2 d3 en phase sense vtrip vdd vss
* the legs, the sense mux and the trip divider
xgeu u0 u1 u2 u3 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 vdd vss tx_replica_ge
xged d0 d1 d2 d3 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_replica_ge
* leg enables, static: a0 = en and not phase, a1 = en and phase, a1b its complement
nenin enb en vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nenip enb en vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nphin phb phase vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nphip phb phase vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
na0gn1 a0 enb vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
na0gn2 a0 phase vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
na0gp1 a0 enb a0gm vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
na0gp2 a0gm phase vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
na1gp1 a1b en vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
na1gp2 a1b phase vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
na1gn1 a1b en a1gm vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
na1gn2 a1gm phase vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
na1in a1 a1b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
na1ip a1 a1b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
xup0 rext a0 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 vdd vss tx_replica_up ohms={260-22} ; phase 0 pull-up into rext
cpad rext vss {200f*cscale} $ rext's pad and esd, as tx_pad
xup1 y a1 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 vdd vss tx_replica_up ohms={260+12} ; phase 1 pull-up copy
xdn1 y a1b tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_replica_dn ohms=260 ; phase 1 pull-down, as the slice's
* sense mux: pass gates on static phase lines, no dc current, so no drop
nsn0 sense phb rext vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 4 fins: settles the comparator input's 50 fF of preamp gate and wire within a nanosecond
nsp0 sense phase rext vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
nsn1 sense phase y vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
nsp1 sense phb y vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
* trip divider at vdd/2, 1 kohm thevenin: with ctrip, a 0.2 ns time constant, so cal_cmp's kickback
* is gone before its next decision (at 10 kohm the trip read 0.5 mV high). en cuts it at both ends,
* with switches of equal ohms at tt, so their spread moves the trip by under 0.1 % (0.35 mV at ss)
nent vtop enb vdd vdd pmos_slvt l=21n nfin=170 asej={170*aj} adej={170*aj} psej={170*pj} pdej={170*pj} ; 170 fins: 40 ohm at tt (6.8k ohm x fin at 50 mV, txdrv_tt.csv), 59 at ss, 31 at ff
rtop vtop vtrip {2k*rscale} $ rtop = rbot: vdd/2
rbot vtrip vbot {2k*rscale}
nenb vbot en vss vss nmos_slvt l=21n nfin=128 asej={128*aj} adej={128*aj} psej={128*pj} pdej={128*pj} ; 128 fins: 40 ohm at tt (5.1k ohm x fin), 54 at ss, 32 at ff
ctrip vtrip vss {200f*cscale} $ as rext's pad, so both inputs see alike kickback
cw_enb enb vss {cwire}
cw_phb phb vss {cwire}
cw_a0 a0 vss {cwire}
cw_a1 a1 vss {cwire}
cw_a1b a1b vss {cwire}
cw_a0gm a0gm vss {cwire}
cw_a1gm a1gm vss {cwire}
cw_y y vss {cwire}
cw_vtop vtop vss {cwire}
cw_vbot vbot vss {cwire}
cw_tu1 tu1 vss {cwire}
cw_tu2 tu2 vss {cwire}
cw_tu3 tu3 vss {cwire}
cw_tu4 tu4 vss {cwire}
cw_tu5 tu5 vss {cwire}
cw_tu6 tu6 vss {cwire}
cw_tu7 tu7 vss {cwire}
cw_tu8 tu8 vss {cwire}
cw_tu9 tu9 vss {cwire}
cw_tu10 tu10 vss {cwire}
cw_tu11 tu11 vss {cwire}
cw_tu12 tu12 vss {cwire}
cw_tu13 tu13 vss {cwire}
cw_tu14 tu14 vss {cwire}
cw_tu15 tu15 vss {cwire}
cw_tdb1 tdb1 vss {cwire}
cw_tdb2 tdb2 vss {cwire}
cw_tdb3 tdb3 vss {cwire}
cw_tdb4 tdb4 vss {cwire}
cw_tdb5 tdb5 vss {cwire}
cw_tdb6 tdb6 vss {cwire}
cw_tdb7 tdb7 vss {cwire}
cw_tdb8 tdb8 vss {cwire}
cw_tdb9 tdb9 vss {cwire}
cw_tdb10 tdb10 vss {cwire}
cw_tdb11 tdb11 vss {cwire}
cw_tdb12 tdb12 vss {cwire}
cw_tdb13 tdb13 vss {cwire}
cw_tdb14 tdb14 vss {cwire}
cw_tdb15 tdb15 vss {cwire}
.ends

.subckt tx_replica_out c phase cmp vdd vss
* cmp = c in phase 0, not c in phase 1: a pass-gate mux on the static phase, then two inverters
nphin phb phase vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nphip phb phase vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ncin cb c vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ncip cb c vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nxn0 x phb c vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nxp0 x phase c vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nxn1 x phase cb vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nxp1 x phb cb vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nxo1n xb x vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nxo1p xb x vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nxo2n cmp xb vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nxo2p cmp xb vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; 2 fins: cmp into the logic, as cal_cmp's own output
cw_phb phb vss {cwire}
cw_cb cb vss {cwire}
cw_x x vss {cwire}
cw_xb xb vss {cwire}
.ends

.subckt tx_replica rext u0 u1 u2 u3 d0 d1 d2 d3 clk en phase cmp vdd vss
xcore rext u0 u1 u2 u3 d0 d1 d2 d3 en phase sense vtrip vdd vss tx_replica_core
xcmp sense vtrip clk en c vdd vss cal_cmp
xout c phase cmp vdd vss tx_replica_out
cw_sense sense vss {cwire}
cw_vtrip vtrip vss {cwire}
cw_c c vss {cwire}
.ends
