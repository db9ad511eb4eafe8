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

RESULTS_TABLE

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
| doc/, docs/ | design review, design notes, plots |
