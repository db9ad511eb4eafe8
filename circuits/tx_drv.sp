* tx_drv: the transmitter's segmented SST (voltage-mode) driver, ten slices a side of nominally
* 500 ohm each (50 ohm a side), after Rhim and Choi, "A 5-Gb/s Low-Power Transmitter with Voltage-Mode
* Output Driver in 90nm CMOS Technology", sections II.C and III.B, calibrated as the design review's
* R41 asks: P-over-N legs at full rail-to-rail gate drive, the pull-up and the pull-down each set by
* its own 4-bit segment code searched against the external resistor (tx_replica, tx_cal).
*
* A slice's leg, from its rail: one data switch, gated by the slice's one pre-driver; a bank of
* code-selected devices whose gates sit on static code lines; then 250 ohm x rscale (shared by both
* legs, on the pad side). The code does not gate the data: a data edge moves two gates a slice, not
* a pre-driver and a leg device a segment, so the netlist carries about a third of the devices of
* the segment-gated driver it replaces (1672 against 4712).
* sizing/txdrv.py (tables/txdrv_CORNER.csv) gives slvt's triode resistance per fin at full drive:
* pmos 6.8k / 7.9k / 10.4k ohm x fins at vds 50 / 175 / 350 mV at tt, 10.0k / 11.7k / 15.5k at ss,
* 5.2k / 5.8k / 7.5k at ff; nmos 5.1k / 6.1k / 8.4k, 6.9k / 8.3k / 11.7k, 4.1k / 4.8k / 6.3k.
* Switches of 120 pmos and 90 nmos fins (57 ohm each at tt, 84 / 77 at ss, 43 / 46 at ff) take 38 (tt)
* to 56 mV (ss) of the leg's 0.33 to 0.37 V at the replica's trip: the bank's sources stay that
* close to the rail, so
* its static gates keep nearly full drive (the stack's headroom at ss's 0.665 V). With them, a leg of
* 500 ohm at vdd/2, rscale 0.8 to 1.2 and the comparator's -+5 mV needs 22.6 to 115 pmos fins of
* bank and 18.7 to 74 nmos fins (sizing/txdrv.py --segments).
*
* Bank segments: thermometer, 15 on a base, in whole fins, each the largest that keeps the leg's step
* within 5.6 % where a calibration can land (the segment-gated driver: 5.4 % and 5.1 % in half fins);
* a code only adds fins, so the leg is monotonic by construction. A half step (2.8 %) and the +-5 mV
* comparator offset (-+2.9 % of the pull-up) stay inside 45 to 55 ohm.
*   pull-up bank fins by code   21 22 24 26 29 33 37 42 46 51 57 64 73 86 102 121
*   pull-down bank fins by code 17 18 19 20 22 24 26 29 32 35 39 44 50 59 69 81
*
* Data path: mp/ep/lp pins -> one select stage (tristate inverters on static tap lines) -> one
* pre-driver inverter -> both data switches. Every pin of mn, ep, lp (side p) and mp, en, ln (side n)
* drives a 12-fin pmos and a 12-fin nmos gate in each of the ten slices of its side: 240 fins,
* about 16 fF at tt, plus wire (as the segment-gated driver: tx_mux2's sizes hold).
* Delay, mp and mn's crossing to the pads' (benches/txdrv.py --transient at tt, codes 8 / 8, every
* slice on main, PRBS7, each pad into 50 ohm to vdd/2; schematic): 35.5 ps, 36.4 with mp rising and
* 34.5 falling; the segment-gated driver on the same deck 31.3 ps (30.4 to 32.3). That deck costs
* 39.5 CPU-s a simulated ns against the segment-gated driver's 94.3. In tx_slice (benches/txser.py
* at tt, codes 7 / 8, schematic): 0 errors in 128 PRBS7 bits, 0.706 Vppd, 0.105 UI pp of jitter,
* 0.332 pJ/bit, 0.415 with FFE, 395 CPU-s (the segment-gated driver at codes 8 / 8: 0.725 Vppd,
* 0.108 UI, 0.292 and 0.388 pJ/bit, 1030 CPU-s); the switches' 210 fins of gate a slice cost the
* 0.04 pJ/bit.
* Capacitance at the pad: only the series resistors' nodes; each slice's switches and banks sit
* behind 250 ohm, but more diffusion than the segment-gated legs (the bank's and the switch's both
* hang on m): benches/txdrv.py reads 24 fF a side at tt, 18.7 at ss, 32.9 at ff, 38.0 at (d), 15.5
* at (e) beside tx_pad's 200 fF x cscale (the segment-gated driver: 13, 9.7, 19, 21, 9.2); the
* return loss stays at 10.82 dB or more to 8 GHz.
* Control pins: static CMOS levels; u and d decode once here, shared by all twenty slices: the
* pull-up banks take the complement lines tub(k) (low: in), the pull-down banks t(k) (high: in).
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

.subckt tx_drv_slice out im ip il s0 s1 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss
* one slice of one side: tap select, one pre-driver, the two legs, series resistor.
* im, ip, il: the complement of the data this slice sends on main, pre and post; s1 s0 its
* tap (0 main, 1 pre, 2 post, 3 main); tub(k) low and td(k) high put bank segment k in
rser out m {250*rscale} ; 250 of the leg's 500 ohm: the device part (switch and bank) stays linear, vds 0.04 V and 0.06 to 0.16 V at vdd/2 across the leg, and the 15 codes span the device corners x rscale 0.8 to 1.2 (sizing/txdrv.py)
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
* devices in series act as a 6-fin inverter into d's 42 fins of pre-driver input and wire
* (fanout 7, about 12 ps at tt from delay_tt.csv's slvt fo4 of 7.6 to 9.1 ps, 2-stack scaled)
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
* pre-driver: one inverter, g = not d, drives both data switches (210 fins of gate, fanout 5,
* about 10 ps at tt from delay_tt.csv's slvt fo4); pmos 4:3 over nmos as the switches' ratio
npdn g d vss vss nmos_slvt l=21n nfin=18 asej={18*aj} adej={18*aj} psej={18*pj} pdej={18*pj} ; 210 / 5 fins in all, split as the switches
npdp g d vdd vdd pmos_slvt l=21n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj}
* legs: each a data switch at its rail, then a bank of code-selected devices whose gates are
* static code lines (no switching, no pre-driver of their own), into m; the code sets the
* bank's fins, thermometer: a code only adds fins, so the leg is monotonic by construction.
* sizing/txdrv.py --segments: the largest step where a calibration lands 5.6 % of the leg (both).
*   pull-up bank fins by code   21 22 24 26 29 33 37 42 46 51 57 64 73 86 102 121
*   pull-down bank fins by code 17 18 19 20 22 24 26 29 32 35 39 44 50 59 69 81
nswu xu g vdd vdd pmos_slvt l=21n nfin=120 asej={120*aj} adej={120*aj} psej={120*pj} pdej={120*pj} ; data switch at the rail, full drive: 57 ohm at tt (6.8k ohm x fin at 50 mV, txdrv_tt.csv), 84 ss, 43 ff; below a tenth of the leg's drop falls here, so the bank keeps its drive
nbu0 m vss xu vdd pmos_slvt l=21n nfin=21 asej={21*aj} adej={21*aj} psej={21*pj} pdej={21*pj} ; bank base, gate static at vss: 21 fins, the weakest code (ff, rscale 0.8, comparator -5 mV)
nbu1 m tub1 xu vdd pmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; code >= 1: 22 fins in all
nbu2 m tub2 xu vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; code >= 2: 24 fins in all
nbu3 m tub3 xu vdd pmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; code >= 3: 26 fins in all
nbu4 m tub4 xu vdd pmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; code >= 4: 29 fins in all
nbu5 m tub5 xu vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; code >= 5: 33 fins in all
nbu6 m tub6 xu vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; code >= 6: 37 fins in all
nbu7 m tub7 xu vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; code >= 7: 42 fins in all
nbu8 m tub8 xu vdd pmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; code >= 8: 46 fins in all
nbu9 m tub9 xu vdd pmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; code >= 9: 51 fins in all
nbu10 m tub10 xu vdd pmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} ; code >= 10: 57 fins in all
nbu11 m tub11 xu vdd pmos_slvt l=21n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj} ; code >= 11: 64 fins in all
nbu12 m tub12 xu vdd pmos_slvt l=21n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj} ; code >= 12: 73 fins in all
nbu13 m tub13 xu vdd pmos_slvt l=21n nfin=13 asej={13*aj} adej={13*aj} psej={13*pj} pdej={13*pj} ; code >= 13: 86 fins in all
nbu14 m tub14 xu vdd pmos_slvt l=21n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} ; code >= 14: 102 fins in all
nbu15 m tub15 xu vdd pmos_slvt l=21n nfin=19 asej={19*aj} adej={19*aj} psej={19*pj} pdej={19*pj} ; code 15: 121 fins, the strongest (ss, rscale 1.2, comparator +5 mV)
nswd xd g vss vss nmos_slvt l=21n nfin=90 asej={90*aj} adej={90*aj} psej={90*pj} pdej={90*pj} ; data switch at the rail: 57 ohm at tt (5.1k ohm x fin at 50 mV), 77 ss, 46 ff, as the pull-up's
nbd0 m vdd xd vss nmos_slvt l=21n nfin=17 asej={17*aj} adej={17*aj} psej={17*pj} pdej={17*pj} ; bank base, gate static at vdd: 17 fins, the weakest code
nbd1 m td1 xd vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; code >= 1: 18 fins in all
nbd2 m td2 xd vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; code >= 2: 19 fins in all
nbd3 m td3 xd vss nmos_slvt l=21n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} ; code >= 3: 20 fins in all
nbd4 m td4 xd vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; code >= 4: 22 fins in all
nbd5 m td5 xd vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; code >= 5: 24 fins in all
nbd6 m td6 xd vss nmos_slvt l=21n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} ; code >= 6: 26 fins in all
nbd7 m td7 xd vss nmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; code >= 7: 29 fins in all
nbd8 m td8 xd vss nmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; code >= 8: 32 fins in all
nbd9 m td9 xd vss nmos_slvt l=21n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} ; code >= 9: 35 fins in all
nbd10 m td10 xd vss nmos_slvt l=21n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} ; code >= 10: 39 fins in all
nbd11 m td11 xd vss nmos_slvt l=21n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} ; code >= 11: 44 fins in all
nbd12 m td12 xd vss nmos_slvt l=21n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} ; code >= 12: 50 fins in all
nbd13 m td13 xd vss nmos_slvt l=21n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj} ; code >= 13: 59 fins in all
nbd14 m td14 xd vss nmos_slvt l=21n nfin=10 asej={10*aj} adej={10*aj} psej={10*pj} pdej={10*pj} ; code >= 14: 69 fins in all
nbd15 m td15 xd vss nmos_slvt l=21n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} ; code 15: 81 fins, the strongest
cw_m m vss {cwire}
cw_d d vss {cwire}
cw_g g vss {cwire}
cw_xu xu vss {cwire}
cw_xd xd vss {cwire}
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
.ends

.subckt tx_drv mp mn ep en lp ln s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 u0 u1 u2 u3 d0 d1 d2 d3 txp txn vdd vss
* u: pull-up code, d: pull-down code, higher = stronger; slice k's tap is s(2k+1) s(2k)
xgeu u0 u1 u2 u3 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 vdd vss tx_drv_ge
xged d0 d1 d2 d3 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 tdb1 tdb2 tdb3 tdb4 tdb5 tdb6 tdb7 tdb8 tdb9 tdb10 tdb11 tdb12 tdb13 tdb14 tdb15 vdd vss tx_drv_ge
* side p: a slice on main sends mp, on pre en, on post ln (its tristate inverts mn, ep, lp)
xp0 txp mn ep lp s0 s1 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xp1 txp mn ep lp s2 s3 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xp2 txp mn ep lp s4 s5 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xp3 txp mn ep lp s6 s7 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xp4 txp mn ep lp s8 s9 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xp5 txp mn ep lp s10 s11 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xp6 txp mn ep lp s12 s13 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xp7 txp mn ep lp s14 s15 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xp8 txp mn ep lp s16 s17 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xp9 txp mn ep lp s18 s19 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
* side n: the complements
xn0 txn mp en ln s0 s1 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xn1 txn mp en ln s2 s3 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xn2 txn mp en ln s4 s5 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xn3 txn mp en ln s6 s7 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xn4 txn mp en ln s8 s9 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xn5 txn mp en ln s10 s11 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xn6 txn mp en ln s12 s13 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xn7 txn mp en ln s14 s15 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xn8 txn mp en ln s16 s17 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
xn9 txn mp en ln s18 s19 tub1 tub2 tub3 tub4 tub5 tub6 tub7 tub8 tub9 tub10 tub11 tub12 tub13 tub14 tub15 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 vdd vss tx_drv_slice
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
cw_txp txp vss {cwire}
cw_txn txn vss {cwire}
.ends
