* tx_drv: the transmitter's segmented SST (voltage-mode) driver, ten slices a side of nominally
* 500 ohm each (50 ohm a side), after Rhim and Choi, "A 5-Gb/s Low-Power Transmitter with Voltage-Mode
* Output Driver in 90nm CMOS Technology", sections II.C and III.B, calibrated as the design review's
* R41 asks: P-over-N legs at full rail-to-rail gate drive, the pull-up and the pull-down each set by
* its own 4-bit segment code searched against the external resistor (tx_replica, tx_cal).
*
* A slice's leg: 250 ohm x rscale (shared by both legs, on the pad side) and the code's fins.
* sizing/txdrv.py (tables/txdrv_CORNER.csv) gives slvt's triode resistance per fin at full drive:
* pmos 6.8k / 7.9k / 10.4k ohm x fins at vds 50 / 175 / 350 mV at tt, 10.0k / 11.7k / 15.5k at ss,
* 5.2k / 5.8k / 7.5k at ff; nmos 5.1k / 6.1k / 8.4k, 6.9k / 8.3k / 11.7k, 4.1k / 4.8k / 6.3k. With
* rscale 0.8 to 1.2 a leg of 500 ohm at vdd/2 needs 21.3 (ff, r 0.8) to 58.8 (ss, r 1.2) pmos fins
* and 17.6 to 41.3 nmos fins, and with the comparator's -+5 mV 20.4 to 63.4 and 16.8 to 44.4.
*
* Segments: thermometer, 15 of them on a base, sized for near-geometric steps. Binary weights give
* equal steps in fins: a 3:1 range in 15 equal steps is 13 % of the fins at the weak end (8 % of the
* leg), too coarse for 45 to 55 ohm with a +-5 mV comparator offset (-+2.9 % of the pull-up). The
* thermometer code is monotonic by construction (a code only adds fins) and its largest step where a
* calibration can land is 5.4 % of the leg (pull-up) and 5.1 % (pull-down), from sizing/txdrv.py
* --segments; fins come in half-fin units (a half fin: two 1-fin devices in series).
*   pull-up fins by code   19 20 21.5 23 24.5 26.5 28.5 31 34 37.5 40 43 46.5 50 56 63.5
*   pull-down fins by code 15.5 16.5 17.5 18.5 19.5 21 22.5 24 26 27.5 29 31 33 35.5 39.5 44.5
*
* Data path: mp/ep/lp pins -> one select stage (tristate inverters on static tap lines) -> one
* pre-driver stage (nand / nor of the data and the segment's code line) -> the leg. Every pin of
* mn, ep, lp (side p) and mp, en, ln (side n) drives a 12-fin pmos and a 12-fin nmos gate in each
* of the ten slices of its side: 240 fins, about 16 fF at tt, plus wire.
* Capacitance at the pad: only the series resistors' nodes; each slice's legs (about 110 fins of
* drain, 6 fF) sit behind 250 ohm, about 1.5 fF seen at the pad at 8 GHz, 15 fF a side.
* Control pins: static CMOS levels; u and d decode once here, shared by all twenty slices.
.subckt tx_drv_ge c0 c1 c2 c3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 vdd vss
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

.subckt tx_drv_slice out im ip il s0 s1 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss
* one slice of one side: tap select, code-gated pre-drivers, legs, series resistor.
* im, ip, il: the complement of the data this slice sends on main, pre and post; s1 s0 its
* tap (0 main, 1 pre, 2 post, 3 main); tu(k) high and tdb(k) low enable segment k
rser out m {250*rscale} ; 250 of the leg's 500 ohm: the device part stays linear (vds 0.1 to 0.2 V at vdd/2 across the leg) and the 15 codes span the device corners x rscale 0.8 to 1.2 (sizing/txdrv.py)
* tap decode, static, 1 fin: one of main, pre, post high
ns0in s0b s0 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns0ip s0b s0 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns1in s1b s1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ns1ip s1b s1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nprnp1 preb s0 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nprnp2 preb s1b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nprnn1 preb s0 prnm vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nprnn2 prnm s1b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nponp1 postb s1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nponp2 postb s0b vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nponn1 postb s1 ponm vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nponn2 ponm s0b vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nprin pre preb vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nprip pre preb vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npoin post postb vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npoip post postb vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nmanp1 mainb preb vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nmanp2 mainb postb vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nmann1 mainb preb manm vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nmann2 manm postb vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nmain main mainb vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nmaip main mainb vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* select: three tristate inverters onto d, the enabled one inverts its input; 12-fin
* devices in series act as a 6-fin inverter into d's 88 fins of pre-driver input and wire
* (fanout 15, about 24 ps at tt from delay_tt.csv's slvt fo4 of 7.6 to 9.1 ps, 2-stack scaled)
ntmpe tmp mainb vdd vdd pmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntmpd d im tmp vdd pmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntmnd d im tmn vss nmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntmne tmn main vss vss nmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntrpe trp preb vdd vdd pmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntrpd d ip trp vdd pmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntrnd d ip trn vss nmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntrne trn pre vss vss nmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntope top postb vdd vdd pmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntopd d il top vdd pmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntond d il ton vss nmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
ntone ton post vss vss nmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
* pre-drivers: one static gate per segment, nand (pull-up) or nor (pull-down) of d and the
* segment's code line; series devices g/3 fins, the others g/6, for g fins of leg gate (fanout
* about 6, 10 to 15 ps at tt); the bases' inverters g/5. Half fins are two 1-fin devices in series
* pull-up base, on for every code: 19 fins
nbupn gup0 d vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; 
nbupp gup0 d vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
nupb m gup0 vdd vdd pmos_slvt l=21n nfin=19 asej={19*aj} adej={19*aj} psej={19*pj} pdej={19*pj}
* pull-down base, on for every code: 15.5 fins
nbdnn gdn0 d vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
nbdnp gdn0 d vdd vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
ndnb m gdn0 vss vss nmos_slvt l=21n nfin=15 asej={15*aj} adej={15*aj} psej={15*pj} pdej={15*pj}
ndnbh1 m gdn0 dnbh vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndnbh2 dnbh gdn0 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 1, on from code 1: 1 fins; nand: series nmos 1, pmos 1
npu1p1 gup1 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu1p2 gup1 tu1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu1n1 gup1 d pu1m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu1n2 pu1m tu1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup1 m gup1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-down segment 1, on from code 1: 1 fins; nor: series pmos 1, nmos 1
npd1n1 gdn1 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd1n2 gdn1 tdb1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd1p1 gdn1 d pd1m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd1p2 pd1m tdb1 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn1 m gdn1 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 2, on from code 2: 1.5 fins; nand: series nmos 1, pmos 1
npu2p1 gup2 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu2p2 gup2 tu2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu2n1 gup2 d pu2m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu2n2 pu2m tu2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup2 m gup2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup2h1 m gup2 up2h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup2h2 up2h gup2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-down segment 2, on from code 2: 1 fins; nor: series pmos 1, nmos 1
npd2n1 gdn2 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd2n2 gdn2 tdb2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd2p1 gdn2 d pd2m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd2p2 pd2m tdb2 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn2 m gdn2 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 3, on from code 3: 1.5 fins; nand: series nmos 1, pmos 1
npu3p1 gup3 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu3p2 gup3 tu3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu3n1 gup3 d pu3m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu3n2 pu3m tu3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup3 m gup3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup3h1 m gup3 up3h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup3h2 up3h gup3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-down segment 3, on from code 3: 1 fins; nor: series pmos 1, nmos 1
npd3n1 gdn3 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd3n2 gdn3 tdb3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd3p1 gdn3 d pd3m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd3p2 pd3m tdb3 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn3 m gdn3 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 4, on from code 4: 1.5 fins; nand: series nmos 1, pmos 1
npu4p1 gup4 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu4p2 gup4 tu4 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu4n1 gup4 d pu4m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu4n2 pu4m tu4 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup4 m gup4 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup4h1 m gup4 up4h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup4h2 up4h gup4 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-down segment 4, on from code 4: 1 fins; nor: series pmos 1, nmos 1
npd4n1 gdn4 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd4n2 gdn4 tdb4 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd4p1 gdn4 d pd4m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd4p2 pd4m tdb4 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn4 m gdn4 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 5, on from code 5: 2 fins; nand: series nmos 1, pmos 1
npu5p1 gup5 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu5p2 gup5 tu5 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu5n1 gup5 d pu5m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu5n2 pu5m tu5 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup5 m gup5 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* pull-down segment 5, on from code 5: 1.5 fins; nor: series pmos 1, nmos 1
npd5n1 gdn5 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd5n2 gdn5 tdb5 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd5p1 gdn5 d pd5m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd5p2 pd5m tdb5 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn5 m gdn5 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn5h1 m gdn5 dn5h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn5h2 dn5h gdn5 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 6, on from code 6: 2 fins; nand: series nmos 1, pmos 1
npu6p1 gup6 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu6p2 gup6 tu6 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu6n1 gup6 d pu6m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu6n2 pu6m tu6 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup6 m gup6 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* pull-down segment 6, on from code 6: 1.5 fins; nor: series pmos 1, nmos 1
npd6n1 gdn6 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd6n2 gdn6 tdb6 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd6p1 gdn6 d pd6m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd6p2 pd6m tdb6 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn6 m gdn6 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn6h1 m gdn6 dn6h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn6h2 dn6h gdn6 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 7, on from code 7: 2.5 fins; nand: series nmos 2, pmos 1
npu7p1 gup7 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu7p2 gup7 tu7 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu7n1 gup7 d pu7m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npu7n2 pu7m tu7 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nup7 m gup7 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nup7h1 m gup7 up7h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup7h2 up7h gup7 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-down segment 7, on from code 7: 1.5 fins; nor: series pmos 1, nmos 1
npd7n1 gdn7 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd7n2 gdn7 tdb7 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd7p1 gdn7 d pd7m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd7p2 pd7m tdb7 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn7 m gdn7 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn7h1 m gdn7 dn7h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn7h2 dn7h gdn7 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 8, on from code 8: 3 fins; nand: series nmos 1, pmos 1
npu8p1 gup8 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu8p2 gup8 tu8 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu8n1 gup8 d pu8m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu8n2 pu8m tu8 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup8 m gup8 vdd vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
* pull-down segment 8, on from code 8: 2 fins; nor: series pmos 1, nmos 1
npd8n1 gdn8 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd8n2 gdn8 tdb8 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd8p1 gdn8 d pd8m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd8p2 pd8m tdb8 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn8 m gdn8 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* pull-up segment 9, on from code 9: 3.5 fins; nand: series nmos 2, pmos 1
npu9p1 gup9 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu9p2 gup9 tu9 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu9n1 gup9 d pu9m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npu9n2 pu9m tu9 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nup9 m gup9 vdd vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
nup9h1 m gup9 up9h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup9h2 up9h gup9 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-down segment 9, on from code 9: 1.5 fins; nor: series pmos 1, nmos 1
npd9n1 gdn9 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd9n2 gdn9 tdb9 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd9p1 gdn9 d pd9m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd9p2 pd9m tdb9 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn9 m gdn9 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn9h1 m gdn9 dn9h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn9h2 dn9h gdn9 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 10, on from code 10: 2.5 fins; nand: series nmos 2, pmos 1
npu10p1 gup10 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu10p2 gup10 tu10 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu10n1 gup10 d pu10m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npu10n2 pu10m tu10 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nup10 m gup10 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nup10h1 m gup10 up10h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup10h2 up10h gup10 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-down segment 10, on from code 10: 1.5 fins; nor: series pmos 1, nmos 1
npd10n1 gdn10 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd10n2 gdn10 tdb10 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd10p1 gdn10 d pd10m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd10p2 pd10m tdb10 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn10 m gdn10 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn10h1 m gdn10 dn10h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn10h2 dn10h gdn10 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 11, on from code 11: 3 fins; nand: series nmos 1, pmos 1
npu11p1 gup11 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu11p2 gup11 tu11 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu11n1 gup11 d pu11m vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu11n2 pu11m tu11 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup11 m gup11 vdd vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
* pull-down segment 11, on from code 11: 2 fins; nor: series pmos 1, nmos 1
npd11n1 gdn11 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd11n2 gdn11 tdb11 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd11p1 gdn11 d pd11m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd11p2 pd11m tdb11 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn11 m gdn11 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* pull-up segment 12, on from code 12: 3.5 fins; nand: series nmos 2, pmos 1
npu12p1 gup12 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu12p2 gup12 tu12 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu12n1 gup12 d pu12m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npu12n2 pu12m tu12 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nup12 m gup12 vdd vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
nup12h1 m gup12 up12h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup12h2 up12h gup12 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-down segment 12, on from code 12: 2 fins; nor: series pmos 1, nmos 1
npd12n1 gdn12 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd12n2 gdn12 tdb12 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd12p1 gdn12 d pd12m vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd12p2 pd12m tdb12 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn12 m gdn12 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* pull-up segment 13, on from code 13: 3.5 fins; nand: series nmos 2, pmos 1
npu13p1 gup13 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu13p2 gup13 tu13 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu13n1 gup13 d pu13m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npu13n2 pu13m tu13 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nup13 m gup13 vdd vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
nup13h1 m gup13 up13h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup13h2 up13h gup13 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-down segment 13, on from code 13: 2.5 fins; nor: series pmos 2, nmos 1
npd13n1 gdn13 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd13n2 gdn13 tdb13 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd13p1 gdn13 d pd13m vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npd13p2 pd13m tdb13 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ndn13 m gdn13 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ndn13h1 m gdn13 dn13h vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
ndn13h2 dn13h gdn13 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-up segment 14, on from code 14: 6 fins; nand: series nmos 2, pmos 1
npu14p1 gup14 d vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu14p2 gup14 tu14 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npu14n1 gup14 d pu14m vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npu14n2 pu14m tu14 vss vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
nup14 m gup14 vdd vdd pmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
* pull-down segment 14, on from code 14: 4 fins; nor: series pmos 2, nmos 1
npd14n1 gdn14 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd14n2 gdn14 tdb14 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd14p1 gdn14 d pd14m vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npd14p2 pd14m tdb14 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ndn14 m gdn14 vss vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
* pull-up segment 15, on from code 15: 7.5 fins; nand: series nmos 3, pmos 2
npu15p1 gup15 d vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npu15p2 gup15 tu15 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npu15n1 gup15 d pu15m vss nmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
npu15n2 pu15m tu15 vss vss nmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
nup15 m gup15 vdd vdd pmos_slvt l=21n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj}
nup15h1 m gup15 up15h vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
nup15h2 up15h gup15 vdd vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* pull-down segment 15, on from code 15: 5 fins; nor: series pmos 2, nmos 1
npd15n1 gdn15 d vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd15n2 gdn15 tdb15 vss vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
npd15p1 gdn15 d pd15m vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
npd15p2 pd15m tdb15 vdd vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
ndn15 m gdn15 vss vss nmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj}
cw_m m vss {cwire}
cw_d d vss {cwire}
cw_s0b s0b vss {cwire}
cw_s1b s1b vss {cwire}
cw_preb preb vss {cwire}
cw_postb postb vss {cwire}
cw_pre pre vss {cwire}
cw_post post vss {cwire}
cw_mainb mainb vss {cwire}
cw_main main vss {cwire}
cw_prnm prnm vss {cwire}
cw_ponm ponm vss {cwire}
cw_manm manm vss {cwire}
cw_tmp tmp vss {cwire}
cw_tmn tmn vss {cwire}
cw_trp trp vss {cwire}
cw_trn trn vss {cwire}
cw_top top vss {cwire}
cw_ton ton vss {cwire}
cw_gup0 gup0 vss {cwire}
cw_gdn0 gdn0 vss {cwire}
cw_gup1 gup1 vss {cwire}
cw_pu1m pu1m vss {cwire}
cw_gdn1 gdn1 vss {cwire}
cw_pd1m pd1m vss {cwire}
cw_gup2 gup2 vss {cwire}
cw_pu2m pu2m vss {cwire}
cw_up2h up2h vss {cwire}
cw_gdn2 gdn2 vss {cwire}
cw_pd2m pd2m vss {cwire}
cw_gup3 gup3 vss {cwire}
cw_pu3m pu3m vss {cwire}
cw_up3h up3h vss {cwire}
cw_gdn3 gdn3 vss {cwire}
cw_pd3m pd3m vss {cwire}
cw_gup4 gup4 vss {cwire}
cw_pu4m pu4m vss {cwire}
cw_up4h up4h vss {cwire}
cw_gdn4 gdn4 vss {cwire}
cw_pd4m pd4m vss {cwire}
cw_gup5 gup5 vss {cwire}
cw_pu5m pu5m vss {cwire}
cw_gdn5 gdn5 vss {cwire}
cw_pd5m pd5m vss {cwire}
cw_dn5h dn5h vss {cwire}
cw_gup6 gup6 vss {cwire}
cw_pu6m pu6m vss {cwire}
cw_gdn6 gdn6 vss {cwire}
cw_pd6m pd6m vss {cwire}
cw_dn6h dn6h vss {cwire}
cw_gup7 gup7 vss {cwire}
cw_pu7m pu7m vss {cwire}
cw_up7h up7h vss {cwire}
cw_gdn7 gdn7 vss {cwire}
cw_pd7m pd7m vss {cwire}
cw_dn7h dn7h vss {cwire}
cw_gup8 gup8 vss {cwire}
cw_pu8m pu8m vss {cwire}
cw_gdn8 gdn8 vss {cwire}
cw_pd8m pd8m vss {cwire}
cw_gup9 gup9 vss {cwire}
cw_pu9m pu9m vss {cwire}
cw_up9h up9h vss {cwire}
cw_gdn9 gdn9 vss {cwire}
cw_pd9m pd9m vss {cwire}
cw_dn9h dn9h vss {cwire}
cw_gup10 gup10 vss {cwire}
cw_pu10m pu10m vss {cwire}
cw_up10h up10h vss {cwire}
cw_gdn10 gdn10 vss {cwire}
cw_pd10m pd10m vss {cwire}
cw_dn10h dn10h vss {cwire}
cw_gup11 gup11 vss {cwire}
cw_pu11m pu11m vss {cwire}
cw_gdn11 gdn11 vss {cwire}
cw_pd11m pd11m vss {cwire}
cw_gup12 gup12 vss {cwire}
cw_pu12m pu12m vss {cwire}
cw_up12h up12h vss {cwire}
cw_gdn12 gdn12 vss {cwire}
cw_pd12m pd12m vss {cwire}
cw_gup13 gup13 vss {cwire}
cw_pu13m pu13m vss {cwire}
cw_up13h up13h vss {cwire}
cw_gdn13 gdn13 vss {cwire}
cw_pd13m pd13m vss {cwire}
cw_dn13h dn13h vss {cwire}
cw_gup14 gup14 vss {cwire}
cw_pu14m pu14m vss {cwire}
cw_gdn14 gdn14 vss {cwire}
cw_pd14m pd14m vss {cwire}
cw_gup15 gup15 vss {cwire}
cw_pu15m pu15m vss {cwire}
cw_up15h up15h vss {cwire}
cw_gdn15 gdn15 vss {cwire}
cw_pd15m pd15m vss {cwire}
.ends

.subckt tx_drv mp mn ep en lp ln s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 u0 u1 u2 u3 d0 d1 d2 d3 txp txn vdd vss
* u: pull-up code, d: pull-down code, higher = stronger; slice k's tap is s(2k+1) s(2k)
xgeu u0 u1 u2 u3 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 vdd vss tx_drv_ge
xged d0 d1 d2 d3 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_ge
* side p: a slice on main sends mp, on pre en, on post ln (its tristate inverts mn, ep, lp)
xp0 txp mn ep lp s0 s1 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xp1 txp mn ep lp s2 s3 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xp2 txp mn ep lp s4 s5 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xp3 txp mn ep lp s6 s7 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xp4 txp mn ep lp s8 s9 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xp5 txp mn ep lp s10 s11 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xp6 txp mn ep lp s12 s13 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xp7 txp mn ep lp s14 s15 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xp8 txp mn ep lp s16 s17 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xp9 txp mn ep lp s18 s19 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
* side n: the complements
xn0 txn mp en ln s0 s1 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xn1 txn mp en ln s2 s3 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xn2 txn mp en ln s4 s5 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xn3 txn mp en ln s6 s7 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xn4 txn mp en ln s8 s9 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xn5 txn mp en ln s10 s11 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xn6 txn mp en ln s12 s13 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xn7 txn mp en ln s14 s15 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xn8 txn mp en ln s16 s17 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
xn9 txn mp en ln s18 s19 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_slice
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
cw_txp txp vss {cwire}
cw_txn txn vss {cwire}
.ends
