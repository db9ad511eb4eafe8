* tx_replica: one slice's legs of tx_drv against the external resistor, compared by cal_cmp, as
* Rhim and Choi, "A 5-Gb/s Low-Power Transmitter with Voltage-Mode Output Driver in 90nm CMOS
* Technology", section III.B calibrates against a reference resistor, with the pull-up and pull-down
* searched apart by code (the design review's R41).
* The bench ties rext: 500 ohm from the rext pad to vss (the external resistor, one slice's ohms).
* phase 0: the pull-up at code u, its series resistance 22 ohm x rscale below the slice's, into rext;
*   the pad node rext is sensed apart from the current path (no current in the sense line).
* phase 1: a copy of the pull-up at code u, 12 ohm x rscale above the slice's, against the pull-down
*   at code d; their joint node y is sensed.
* 12 ohm is about half a code step (the steps are up to 5.6 % of the leg where a calibration lands,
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

.subckt tx_replica_up out a tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 vdd vss ohms=260
rser out m {ohms*rscale} ; tx_drv_slice's 250 ohm and the slice's 10 ohm share of tx_pad's metal, less or more the half step that tx_replica sets
* enable inverter: a static level, 4 fins settle the switch's gate within a nanosecond
nen g a vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
nep g a vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
* the slice's pull-up leg, device for device: data switch, then the code bank (tx_drv_slice)
nswu xu g vdd vdd pmos_slvt l=21n nfin=120 asej={120*aj} adej={120*aj} psej={120*pj} pdej={120*pj} ; as tx_drv_slice's nswu
nbu0 m vss xu vdd pmos_slvt l=21n nfin=21 asej={21*aj} adej={21*aj} psej={21*pj} pdej={21*pj} ; as tx_drv_slice's nbu0
nbu1 m tb1 xu vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as tx_drv_slice's nbu1: 22 fins from code 1
nbu2 m tb2 xu vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as tx_drv_slice's nbu2: 24 fins from code 2
nbu3 m tb3 xu vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as tx_drv_slice's nbu3: 26 fins from code 3
nbu4 m tb4 xu vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; as tx_drv_slice's nbu4: 29 fins from code 4
nbu5 m tb5 xu vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as tx_drv_slice's nbu5: 33 fins from code 5
nbu6 m tb6 xu vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as tx_drv_slice's nbu6: 37 fins from code 6
nbu7 m tb7 xu vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as tx_drv_slice's nbu7: 42 fins from code 7
nbu8 m tb8 xu vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as tx_drv_slice's nbu8: 46 fins from code 8
nbu9 m tb9 xu vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as tx_drv_slice's nbu9: 51 fins from code 9
nbu10 m tb10 xu vdd pmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} ; as tx_drv_slice's nbu10: 57 fins from code 10
nbu11 m tb11 xu vdd pmos_slvt l=21n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj} ; as tx_drv_slice's nbu11: 64 fins from code 11
nbu12 m tb12 xu vdd pmos_slvt l=21n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj} ; as tx_drv_slice's nbu12: 73 fins from code 12
nbu13 m tb13 xu vdd pmos_slvt l=21n nfin=13 asej={13*aj} adej={13*aj} psej={13*pj} pdej={13*pj} ; as tx_drv_slice's nbu13: 86 fins from code 13
nbu14 m tb14 xu vdd pmos_slvt l=21n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} ; as tx_drv_slice's nbu14: 102 fins from code 14
nbu15 m tb15 xu vdd pmos_slvt l=21n nfin=19 asej={19*aj} adej={19*aj} psej={19*pj} pdej={19*pj} ; as tx_drv_slice's nbu15: 121 fins from code 15
cw_xu xu vss {cwire}
cw_m m vss {cwire}
cw_g g vss {cwire}
.ends

.subckt tx_replica_dn out a t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss ohms=260
rser out m {ohms*rscale} ; tx_drv_slice's 250 ohm and the slice's 10 ohm share of tx_pad's metal, less or more the half step that tx_replica sets
* enable inverter: a static level, 4 fins settle the switch's gate within a nanosecond
nen g a vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
nep g a vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
* the slice's pull-down leg, device for device: data switch, then the code bank (tx_drv_slice)
nswd xd g vss vss nmos_slvt l=21n nfin=90 asej={90*aj} adej={90*aj} psej={90*pj} pdej={90*pj} ; as tx_drv_slice's nswd
nbd0 m vdd xd vss nmos_slvt l=21n nfin=17 asej={17*aj} adej={17*aj} psej={17*pj} pdej={17*pj} ; as tx_drv_slice's nbd0
nbd1 m t1 xd vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as tx_drv_slice's nbd1: 18 fins from code 1
nbd2 m t2 xd vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as tx_drv_slice's nbd2: 19 fins from code 2
nbd3 m t3 xd vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; as tx_drv_slice's nbd3: 20 fins from code 3
nbd4 m t4 xd vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as tx_drv_slice's nbd4: 22 fins from code 4
nbd5 m t5 xd vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as tx_drv_slice's nbd5: 24 fins from code 5
nbd6 m t6 xd vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; as tx_drv_slice's nbd6: 26 fins from code 6
nbd7 m t7 xd vss nmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; as tx_drv_slice's nbd7: 29 fins from code 7
nbd8 m t8 xd vss nmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; as tx_drv_slice's nbd8: 32 fins from code 8
nbd9 m t9 xd vss nmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; as tx_drv_slice's nbd9: 35 fins from code 9
nbd10 m t10 xd vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; as tx_drv_slice's nbd10: 39 fins from code 10
nbd11 m t11 xd vss nmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; as tx_drv_slice's nbd11: 44 fins from code 11
nbd12 m t12 xd vss nmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} ; as tx_drv_slice's nbd12: 50 fins from code 12
nbd13 m t13 xd vss nmos_slvt l=21n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj} ; as tx_drv_slice's nbd13: 59 fins from code 13
nbd14 m t14 xd vss nmos_slvt l=21n nfin=10 asej={10*aj} adej={10*aj} psej={10*pj} pdej={10*pj} ; as tx_drv_slice's nbd14: 69 fins from code 14
nbd15 m t15 xd vss nmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} ; as tx_drv_slice's nbd15: 81 fins from code 15
cw_xd xd vss {cwire}
cw_m m vss {cwire}
cw_g g vss {cwire}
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
xup0 rext a0 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 vdd vss tx_replica_up ohms={260-22} ; phase 0 pull-up into rext
cpad rext vss {200f*cscale} $ rext's pad and esd, as tx_pad
xup1 y a1 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 vdd vss tx_replica_up ohms={260+12} ; phase 1 pull-up copy
xdn1 y a1b td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_replica_dn ohms=260 ; phase 1 pull-down, as the slice's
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
cw_tub1 tub1 vss {cwire}
cw_tub2 tub2 vss {cwire}
cw_tub3 tub3 vss {cwire}
cw_tub4 tub4 vss {cwire}
cw_tub5 tub5 vss {cwire}
cw_tub6 tub6 vss {cwire}
cw_tub7 tub7 vss {cwire}
cw_tub8 tub8 vss {cwire}
cw_tub9 tub9 vss {cwire}
cw_tub10 tub10 vss {cwire}
cw_tub11 tub11 vss {cwire}
cw_tub12 tub12 vss {cwire}
cw_tub13 tub13 vss {cwire}
cw_tub14 tub14 vss {cwire}
cw_tub15 tub15 vss {cwire}
cw_td1 td1 vss {cwire}
cw_td2 td2 vss {cwire}
cw_td3 td3 vss {cwire}
cw_td4 td4 vss {cwire}
cw_td5 td5 vss {cwire}
cw_td6 td6 vss {cwire}
cw_td7 td7 vss {cwire}
cw_td8 td8 vss {cwire}
cw_td9 td9 vss {cwire}
cw_td10 td10 vss {cwire}
cw_td11 td11 vss {cwire}
cw_td12 td12 vss {cwire}
cw_td13 td13 vss {cwire}
cw_td14 td14 vss {cwire}
cw_td15 td15 vss {cwire}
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
