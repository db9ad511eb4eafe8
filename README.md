# waldmx

waldmx is a 16 Gb/s NRZ receiver slice for accelerator-to-accelerator links on a compute board. It
takes a differential signal from the pads through a board channel with 16 dB of loss at 8 GHz and
delivers 32-bit words on a 500 MHz clock. It is a pre-layout design on the ASAP7 predictive FinFET
models at 0.7 V +-5 %, over 0 to 100 C. Every latch of its samplers, divider and DEMUX is a
current-sourceless CML latch with PMOS triode loads (Mineyama et al., "A 20 Gb/s 1:4 DEMUX with
Near-Rail-to-Rail Logic Swing in 90 nm CMOS process", sections II and III). With no tail source and a
rail-to-rail clock on the clocked pair, the last DEMUX latches swing near rail to rail and drive CMOS
with no level converter.

## Block diagram

```
bench TX 0.6 Vppd, 50 Ohm/side, 15 ps -- 200 fF -- board trace, 2 via stubs (16 dB at 8 GHz) --+
+---------------------------------------------------------------------------------------------+
+- rx_pad - rx_term (trim) - rx_ctle - rx_ctle - rx_postamp -+- demux4 (data) - rank2 - d[7:0]
                                                            +- demux4 (edge) - rank2 - e[7:0]
bench 8 GHz I/Q -+- clk_pi (I) - clk_buf - clk_div2 - clk_buf4 --> data DEMUX clocks
                 +- clk_pi (Q, inputs turned 90 deg) - clk_buf - clk_div2 - clk_buf4 --> edge DEMUX clocks
                 +- clk_refdiv (divide by 16, never gated) - clk_ref 500 MHz
rx_bias (constant gm, en) - tails of the CTLEs, post-amplifier and interpolators
```

The data rank divides its 4 GHz clock into the one ck2 (2 GHz) that both ranks capture on. The
logic (sequencer, termination calibration, CDR, 8:32 gearbox, PRBS7 checker, registers) and the
statistical model are not built yet; the interpolator decoder rtl/rx_pi_dec.sv is.

## Results

Figures below are schematic (pre-layout transistors in ngspice, ASAP7 models) unless marked model.
The lane and interpolator figures come from `signoff sim signoff/rx.toml lane --corner X` and
`signoff sim signoff/rx.toml pi --corner X` (benches/lane.py, benches/pi.py) at each corner, run on
2026-12-19; `signoff run` in CI repeats them. A lane run simulates a few hundred bits with noiseless
devices: zero errors over 160 compared bits is a functional result, not an error-rate measurement.

| specification row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| PRBS7 errors through the channel | 0 over >= 127 bits | 0 of 160 | 0 of 160 | 0 of 160 | benches/lane.py |
| eye at the DEMUX input, height | >= 80 mVppd at ss | 444.7 mV | 366.9 mV | 450.0 mV | benches/lane.py |
| eye at the DEMUX input, width | >= 0.5 UI at ss | 0.802 UI | 0.805 UI | 0.837 UI | benches/lane.py |
| energy per bit | <= 1.6 pJ/bit at tt (stretch 1.0) | 0.546 pJ/bit | 0.432 pJ/bit | 0.749 pJ/bit | benches/lane.py |
| interpolator worst step | <= 4.5 ps | 2.367 ps | 2.224 ps | 2.510 ps | benches/pi.py |
| interpolator least step (monotonic) | >= 0 ps | 1.518 ps | 1.767 ps | 1.515 ps | benches/pi.py |
| channel loss at 8 GHz, pads excluded | 15.5 to 16.5 dB | 15.994 dB (model) | | | benches/channel.py |
| ladder against vector fit, 10 MHz to 16 GHz | <= 0.5 dB | 0.041 dB (model) | | | benches/channel.py |
| channel pulse against FFT of S21 | <= 5 % | 0.674 % (model) | | | benches/channel.py |
| return loss, termination, sampler offset, timing margin, wake, model agreement, logic, flow | | not built | | | signoff/pending |

Block figures behind those rows, from the block runs inside the same lane runs (schematic), and from
benches/demux.py where named:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| CTLE pair peaking at 8 GHz over DC | 15.65 dB | 13.96 dB | 14.28 dB | benches/lane.py (frontend.ctle_peaking) |
| trim code nearest 50 Ohm, per side | 7: 49.0 / 49.2 Ohm | 2: 49.1 / 49.4 Ohm | 13: 50.0 / 50.0 Ohm | benches/lane.py (frontend.term_ohms) |
| eye at the post-amplifier output, front end alone | 441.5 mV, 0.792 UI | 362.4 mV, 0.788 UI | 461.6 mV, 0.840 UI | benches/lane.py |
| interpolator code chosen, sampler switching point | 45, -3.25 ps | 6, -5.88 ps | 19, -1.25 ps | benches/lane.py |
| data-to-edge gap, early/late balance at the chosen code | 0.500 UI, 0.500 | 0.500 UI, 0.512 | 0.500 UI, 0.378 | benches/lane.py |
| I-to-Q gap error against 0.5 UI | 0.009 ps | 0.081 ps | 0.027 ps | benches/pi.py |
| sampler 3 sigma offset from device weights | 8.6 mV | 8.9 mV | 8.7 mV | benches/demux.py offset |
| rank2 outputs after ck2 rises, least to most | | 51.1 to 56.3 ps | 28.9 to 33.1 ps | benches/demux.py chain |

Return loss is not measured by any committed bench yet: the specification's figure needs the trim
code that the replica calibration finds, and that bench is not built.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines.
`signoff run signoff/rx.toml` runs every bench at the typical, slow and fast corners and holds each
figure to the specification's limits (signoff/rx.limits.toml, an equal copy of the locked file).
Only a last line of SIGNOFF PASS is signed off. Until the whole specification is built, the verdict
is SIGNOFF OPEN: every row that is not met, and every part not built yet, stands in signoff/pending
with its reason, and CI prints that list.

## Commands

Both commands work on a fresh clone and do their own set-up (the Python packages of
requirements.txt through pip; ngspice 45 with OSDI, the ASAP7 models in $PDK_ROOT, Icarus Verilog 13
and signoff come with the machine, and the Makefile stops at once if one is missing).

| command | what it does |
|---|---|
| `make lane` | the main job: the whole lane on transistors at tt (`CORNER=ss` or `ff` for the others), printing its figures |
| `make test` | the tests: rebuilds the generated files, runs pytest and `signoff run signoff/rx.toml` whole, prints signoff/pending, and fails on anything but SIGNOFF PASS or OPEN |

`.ci/run` calls `make test`. While designing, one bench at one corner runs as
`signoff sim signoff/rx.toml BENCH --corner tt`.

## Repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written `.subckt`s; clk_div2, demux4 and rx_slice are levels of instances and wire loads |
| sizing/ | gm/ID and delay table generators and their tables |
| channel/ | the board channel generator, its RLGC ladder, vector-fit model and Touchstone file |
| benches/ | the command benches (lane, pi, channel), block runs, measurements and the PRBS source |
| rtl/ | SystemVerilog |
| tests/ | pytest known-answer tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, review status, plots |
