gm/ID and delay tables for the ASAP7 devices, extracted with ngspice (BSIM-CMG, OSDI) through
benches/lib/spice.py at the corners of signoff/rx.limits.toml. Regenerate them with

    python3 sizing/gmid.py     # tables/gmid_tt.csv, gmid_ss.csv, gmid_ff.csv (a second)
    python3 sizing/delay.py    # tables/delay_tt.csv, delay_ss.csv, delay_ff.csv (about 3 minutes)

Either script takes corner names (`python3 sizing/gmid.py tt`). Work files go to build/sizing/.
The tables are generated: never edit them by hand.

## gmid_CORNER.csv

A 4-fin device (l=21n, junctions asej = adej = 4*aj, psej = pdej = 4*pj) swept in VGS from 0 to
vdd in 5 mV steps at VDS = vdd/2 and at VDS = vdd. Every figure is per fin; pmos voltages and
currents are magnitudes. Values are the model's own operating-point outputs (@device[...]). At
every corner gmid.py also reads cgg, cdd and gm of a 4-fin nmos_slvt (VGS = 0.7 vdd, VDS = vdd/2)
from the currents of an ac run at 1 GHz and fails if they differ from the operating point by
more than 0.1 %; they agree to 6 digits.

| column | meaning |
|---|---|
| device | model name: nmos_rvt, nmos_lvt, nmos_slvt, pmos_rvt, pmos_lvt, pmos_slvt |
| vds_v, vgs_v | drain-source and gate-source voltage (V) |
| id_ua | drain current per fin (uA) |
| gm_id | gm/ID (1/V) |
| gm_us, gds_us | transconductance and output conductance per fin (uS) |
| gain | intrinsic gain gm/gds |
| cgg_af | total gate capacitance per fin, overlap and fringe included (aF) |
| cdd_af | total drain capacitance per fin, junction and gate overlap included (aF) |
| ft_ghz | gm / (2 pi cgg) (GHz) |
| vth_v | the model's threshold at this VDS (V) |

Key figures at tt (0.70 V, 25 C), from gmid_tt.csv, schematic:

| device | ID/fin at VGS = VDS = vdd | ID/fin at VGS = VDS = vdd/2 | ID/fin at gm/ID 20 / 15 / 10, VDS = vdd/2 | VGS at gm/ID 15 | ft at gm/ID 15 | cgg/fin at VGS = VDS = vdd |
|---|---|---|---|---|---|---|
| nmos_slvt | 48.6 uA | 11.2 uA | 2.4 / 4.5 / 8.7 uA | 0.268 V | 266 GHz | 67 aF |
| nmos_lvt | 42.8 uA | 5.8 uA | 2.4 / 4.5 / 8.7 uA | 0.331 V | 263 GHz | 63 aF |
| nmos_rvt | 35.4 uA | 1.8 uA | 2.3 / 4.3 / 8.5 uA | 0.399 V | 254 GHz | 59 aF |
| pmos_slvt | 43.8 uA | 8.0 uA | 1.4 / 2.9 / 6.6 uA | 0.262 V | 161 GHz | 59 aF |
| pmos_lvt | 38.0 uA | 4.1 uA | 1.3 / 2.8 / 6.5 uA | 0.323 V | 157 GHz | 57 aF |
| pmos_rvt | 31.1 uA | 1.6 uA | 1.2 / 2.7 / 6.2 uA | 0.381 V | 149 GHz | 56 aF |

cdd per fin is 40 to 45 aF for every device, about 30 aF of it junction. gm per fin peaks at
100 to 110 uS (nmos_slvt near VGS = 0.45 V) and at full drive falls by a quarter (VDS = vdd) to
two fifths (VDS = vdd/2), so overdrive beyond the peak buys current, not gm. The current density for a given
gm/ID hardly depends on the flavour; the flavour sets the VGS it sits at.

## delay_CORNER.csv

Rows of three kinds, cwire on every net, schematic:

- `inv`: an inverter of n_fins = p_fins (1, 2, 4) of one flavour, fourth of a chain of five equal
  stages, each loaded by `load` = fo1, fo2 or fo4 copies; delays 50 % to 50 %, slews 20 % to 80 %.
- `cross_pair`: a cross-coupled nmos_slvt pair of n_fins per side on an 8-fin slvt clock device
  held on, with pmos_slvt triode loads of p_fins (gate at vss). tau_ps is the regeneration time
  constant measured in a transient, the growth of the differential output from 5 to 50 mV after
  a 1 fC kick off the metastable point, divided by ln 10; tau_cgm_ps is (cgg + cdd) / gm of one
  pair device alone at that point (its floor); vm_mv is the metastable output level.
- `cml_latch`: the current-sourceless latch built from the same parts (input pair and cross pair
  of n_fins, 8-fin clock devices, p_fins triode loads), tracking while ck is high; ck, ckb, d and
  db each come through two slvt inverters at fanout 2 (clock edge 4.3 ps, 20 to 80 %, at tt) and
  each output drives a 2-fin slvt inverter. clk_q_ps is the time from the clock's rising 50 %
  point to the differential output's zero crossing (tplh_ps and tphl_ps for q rising and
  falling); swing_mv is the output's high minus low level.

| column | meaning |
|---|---|
| cell, flavour | inv, cross_pair or cml_latch; rvt, lvt or slvt |
| n_fins, p_fins | fins of each n and p device (pair: per side; latch: pmos load per side) |
| load | fo1 / fo2 / fo4, triode, or the latch's output load |
| tphl_ps, tplh_ps, delay_ps | output falling, rising, and their mean (ps) |
| fall_ps, rise_ps | output 80-20 % and 20-80 % times (ps) |
| tau_ps, tau_cgm_ps, vm_mv | regeneration time constant, its (cgg+cdd)/gm floor (ps), metastable level (mV) |
| clk_q_ps, swing_mv | latch clock to output (ps), output swing (mV) |

Key figures at tt, from delay_tt.csv, schematic: fo4 inverter delay 13.2 / 10.6 / 9.1 ps
(rvt / lvt / slvt, 1:1 fins) and 10.8 / 8.8 / 7.6 ps (4:4); slvt cross pair of 4 fins per side
with 1, 2, 3 load fins: tau 2.4, 3.2, 6.6 ps against a (cgg+cdd)/gm floor of 0.9 to 1.0 ps;
the latch with those loads: clock to output 8.4, 6.9, 5.7 ps at 630, 550, 450 mV of swing.
At tt a kick on the same pair with 4 load fins decays: its loop gain is below one.

## Mismatch

Write a device's random threshold as the instance parameter delvtrand (volts), e.g.
`nin1 x inp tail vss nmos_slvt l=21n nfin=32 ... delvtrand={dvt_in1}`, with sigma = 10 mV *
sqrt(2/nfin). In this ngspice build delvtrand=0.01 moves the threshold by exactly 10 mV and the
VGS at any given current by 10 mV, for n and p alike, and a positive value lowers the threshold's
magnitude: it makes the device stronger.
