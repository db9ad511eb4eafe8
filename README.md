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
bench TX 1.2 V open circuit, 50 Ohm/side (0.6 Vppd into 100 Ohm), 15 ps -- 200 fF --
   board trace, 2 via stubs (16 dB at 8 GHz) ------------------------------------------------+
+---------------------------------------------------------------------------------------------+
+- rx_pad - rx_term (trim) - rx_ctle - rx_ctle - rx_postamp -+- demux4 (data) - rank2 - d[7:0] -+
                                                            +- demux4 (edge) - rank2 - e[7:0] -+
bench 8 GHz I/Q -+- clk_pi (I) - clk_buf - clk_div2 - clk_buf4 --> data DEMUX clocks          |
                 +- clk_pi (Q, inputs turned 90 deg) - clk_buf - clk_div2 - clk_buf4 --> edge  |
                 +- clk_refdiv (divide by 16, never gated) - clk_ref 500 MHz ------------------+
rx_bias (constant gm, en): vbl for every CTLE, post-amplifier and interpolator tail,           |
                           vbn for term_replica alone                                          |
rx_logic: sequencer, termination search, registers (clk_ref); gearbox 8:32, CDR, decoder,  <---+
          PRBS7 checker (clk_word = ck2 / 4, gated) --> pi_t, pi_s, trim, en, idle, div_rst; word[31:0]
```

The data rank divides its 4 GHz clock into the one ck2 (2 GHz) that both ranks launch on, and the
gearbox takes their bytes on ck2's falling edge. doc/logic.md describes the logic, and
model/README.md the model, whose parameters come from block runs on transistors at the same corner,
made by the bench that reads them. They give the front end's data-dependent response, fitted on a
PRBS15 stretch of its run through the channel (a pattern the lane does not send), every
interpolator code's phase at the latch clocks with each side's switching point, the sampler's skew,
offset, sensitivity and window, and the settling of the bias, clocks and interpolator. The logic
trains on the model in cocotb, and the transistor lane runs on the codes it found.

The termination is calibrated against an off-chip 200 Ohm resistor. term_replica is a x4 impedance
copy of one side of rx_term whose centre node a buffer drives to the lane's centre tap, so its
switches see the lane's gate-source voltage. cal_cmp, a preamplifier and StrongARM comparator on
clk_ref, compares the replica's node with a trip from an on-chip divider. The logic sweeps the trim
codes upward and takes the first code above the trip. It sets the second CTLE stage's 2-bit
degeneration code from that trim code, which reads the resistor spread that moves the CTLE's
peaking. The transmitter sets the input common mode, 0.50 to 0.60 V (vdd less 0.15 V for a CML
transmitter over the supply's range).

## Results

Every figure below comes from `signoff run signoff/rx.toml` in `.ci/run` on a clean clone of commit
900dc74 confined to two CPUs (2026-12-22), except the idle bench's: that run stopped the idle bench
at ff (doc/design-notes.md, CI), and its figures come from `python3 benches/idle.py --corner C` on
62eea90, which mended it. Each figure says whether it is schematic (pre-layout transistors in ngspice on the
ASAP7 models), model (on that corner's block runs), RTL, or the routed layout of the logic (the
stock OpenROAD flow). Nothing analog is drawn, so no figure is extracted. The model's response is
fitted on a PRBS15 run, so its rows against the lane's PRBS7 bits are out of sample at every corner
(design review R55). doc/datasheet.md adds the ports, registers and limits of this release.

A lane run compares 128 bits after settling with noiseless devices, so zero errors there is a
functional result, not an error rate. The model's BER is an estimate that assumes 0.01 UI rms
random jitter, +-200 ppm, and no voltage noise, crosstalk or supply noise.

| specification row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| PRBS7 errors through the channel | 0 over >= 127 bits | 0 of 128 | 0 of 128 | 0 of 128 | schematic, lane |
| eye at the DEMUX input, height | >= 80 mVppd at ss | 596.3 mV | 515.2 mV | 564.2 mV | schematic, lane |
| eye at the DEMUX input, width | >= 0.5 UI at ss | 0.833 UI | 0.821 UI | 0.825 UI | schematic, lane |
| energy per bit | <= 1.6 pJ/bit at tt (stretch 1.0) | 0.547 pJ/bit | 0.452 pJ/bit | 0.742 pJ/bit | schematic, lane |
| interpolator worst step (bench clocks as in the datasheet's Ports) | <= 4.5 ps | 2.382 ps | 2.275 ps | 2.550 ps | schematic, pi |
| interpolator least step (monotonic; bench clocks as in the datasheet's Ports) | >= 0 ps | 1.431 ps | 1.593 ps | 1.305 ps | schematic, pi |
| model against transistors, eye height | <= 20 % | 2.48 % | 1.64 % | 0.74 % | model and schematic, lane |
| model against transistors, eye width | <= 20 % | 0.36 % | 0.08 % | 1.22 % | model and schematic, lane |
| timing margin at 1e-12, +-200 ppm, 0.01 UI rms | >= 0.15 UI at ss | 0.545 UI | 0.523 UI | 0.553 UI | model with the RTL, model |
| words from a 1 us idle to error-free words, +-200 ppm | <= 64 | 35 | 35 | 35 | model with the RTL, model |
| logic bench failures, cases run | 0, >= 6 | 0 of 18 cases | | | RTL on the tt case, logic |
| outputs unknown after reset in Icarus | 0 | 0 | | | RTL, logic |
| channel loss at 8 GHz, pads excluded | 15.5 to 16.5 dB | 15.994 dB | | | model of the board, channel |
| ladder against vector fit, 10 MHz to 16 GHz | <= 0.5 dB | 0.041 dB | | | model of the board, channel |
| channel pulse against FFT of S21 | <= 5 % | 0.674 % | | | model of the board, channel |
| termination per side after calibration, every side and case | 46 to 54 Ohm | 48.15 to 52.22 Ohm | 48.59 to 52.53 Ohm | 48.93 to 52.97 Ohm | schematic and RTL, term |
| differential return loss, 100 MHz to 8 GHz | >= 10 dB | 11.53 dB | 10.97 dB | 12.08 dB | schematic and RTL, rl |
| differential return loss to 10 GHz | >= 10 dB (stretch) | 9.76 dB | 9.23 dB | 10.27 dB | schematic and RTL, rl |
| sampler offset, mean + 3 sigma, 40 seeds | <= 40 mV at tt | 9.18 mV | | | schematic, offset |
| logic: violations after detailed routing | 0 | 0 | | | routed layout, flow |
| logic: worst setup and hold slack, kit's slow library, 5 % derate | >= 0 ns | 0.0468 ns, 0.0149 ns | | | routed layout, flow |
| logic: worst setup and hold slack, kit's fast library, 5 % derate | >= 0 ns | 0.1883 ns, 0.0058 ns | | | routed layout, flow |

The term bench calibrates at each corner nominally, with the comparator's offset at +5 and -5 mV,
and with the transmitter's common mode at 0.50 and 0.60 V (replica and cal_cmp on transistors,
rx_termcal in Icarus). The return-loss stretch row is missed at tt and ss, because the pad and ESD
capacitance alone (200 fF a side times cscale) leaves 10.5 dB at 10 GHz at tt and 9.7 dB at ss.

The model's eye is read, as the transistors' is, on the lane's own 128 bits. Its response holds an
entry for each history of five bits and linear cursors beyond, at 64 phases a UI, averaged by the
sampler's measured window (design review R24), fitted on PRBS15 bits 40 to 293 (seed 0x4B1D) of a
front-end run through the channel that each of the lane and model benches makes itself. On that
run's next 127 bits, which the fit never saw, the model bench puts the model's width within 1.57,
1.09 and 1.69 % of the transistors' at tt, ss and ff (own rows model_unseen_width at every corner
and model_unseen_width_tt, the lone-bit fault's). The start-up residue (design review R59), bit k
against bit k + 127 from the lane's first comparable bit, is up to 6.3 mV and 0.92 ps; the fit run's
drift from its first to its last fitted bits is 1.35, 2.36 and 1.56 mV at tt, ss and ff (lane and
model benches, d21e467); both lie below every figure they bound (a code is 1.95 ps). The timing margin is the
width at 1e-12 of the worst data sampler's bathtub about the positions that the RTL's loop held
after lock, at a decision band of 3 sigma of offset plus sensitivity (+-9.7, +-11.1 and +-9.1 mV at
tt, ss and ff). The sampler's aperture, 32.0, 42.0 and 22.0 ps
from 10 to 90 % at tt, ss and ff (0.35 to 0.67 UI against the plan's 0.03 UI), is in the model's
window kernel; doc/datasheet.md (Timing budget) re-derives the plan's budget.

Figures behind those rows, from the same run:

| figure | tt | ss | ff | source, bench |
|---|---|---|---|---|
| interpolator code the logic found at 0 ppm | 11 | 5 | 17 | model with the RTL, lane |
| trim and CTLE codes the logic set on the model's replica data | 7, 1 | 2, 0 | 13, 3 | model with the RTL, lane |
| data-to-edge gap, rank setup before ck2 falls | 0.501 UI, 192.4 ps | 0.502 UI, 171.7 ps | 0.500 UI, 203.6 ps | schematic, lane |
| code wander once locked, +200 / -200 ppm (peak to peak) | 3.49 / 3.55 codes | 3.02 / 3.01 codes | 3.74 / 3.96 codes | model with the RTL, model |
| twice the distance from the lock point to the nearer wall at 1e-12 (design review R27) | 0.507 UI | 0.510 UI | 0.536 UI | model with the RTL, model |
| CTLE pair peaking at 8 GHz over DC, at the logic's CTLE code (own window 12 to 16 dB) | 14.39 dB | 13.32 dB | 15.58 dB | schematic, lane |
| termination at the logic's trim code, +-50 mV about the centre tap (DC run), p and n | 49.03, 49.17 Ohm | 49.13, 49.39 Ohm | 49.99, 50.03 Ohm | schematic, lane |
| calibration comparator offset, mean + 3 sigma, 40 seeds (own row, <= 5 mV) | 3.58 mV | | | schematic, offset |
| sampler switching point from the sweeps' latch clock crossing through the channel, data and edge side, on the model's response | 3.02, 3.01 ps | -1.29, -1.29 ps | 1.27, 1.26 ps | schematic and model, lane |
| least tail headroom (VDS less VDSAT) over input common modes of 0.50, 0.55 and 0.60 V, sampler hold swing | 117.8 mV, 363.2 mV | 75.4 mV, 359.6 mV | 127.2 mV, 368.7 mV | schematic, op |
| I-to-Q gap error against 0.5 UI, duty-cycle error (1.313 ps at the crossed corner (e), doc/crossed-corners.md; bench clocks as in the datasheet's Ports) | 0.057 ps, 0.92 ps | 0.225 ps, 1.41 ps | 0.147 ps, 0.98 ps | schematic, pi |
| slice current in idle (own rows, <= 0.5 mA at tt and <= 5 % of active), and before it with no data | 83.3 uA (0.68 %), 12.32 mA | 104.9 uA (0.98 %), 10.70 mA | 101.9 uA (0.64 %), 16.03 mA | schematic, idle (62eea90) |
| bias wake and clock wake after an idle | 3.385 ns, 0.726 ns | 4.685 ns, 0.772 ns | 2.315 ns, 0.699 ns | schematic, idle (62eea90) |
| phase after a wake less before the idle (own row, <= 1 ps); DEMUX rotation (own row, 0 UI); outputs broken across the idle (own row, 0) | 0.000 ps; 0; 0 | 0.000 ps; 0; 0 | 0.000 ps; 0; 0 | schematic and RTL, idle (62eea90) |
| logic power, the flow's estimate at default activity | 1.220 mW at the kit's slow library, 1.950 mW at its fast one | | | routed layout, flow |
| a fresh vector fit's S21 against the committed fit's, 10 MHz to 16 GHz (own row, <= 0.1 %) | 0.000158 % | | | model of the board, channel |
| the synthesised logic before placement (sta): setup slack at the kit's fast library (own row, >= 0), at its slow library (printed), unconstrained endpoints (own row, <= 3) | 0.1523 ns, -0.6945 ns, 3 | | | synthesised netlist, sta |
| antenna violations after detailed routing (own row, 0) | 0, with no antenna rule in the kit's LEFs to count against | | | routed layout, flow |

The loop locks where the transistors' eye is (design review R24 to R27; switching points taken
through the channel, R26), and the model predicts the lane:

| own row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| lock_code_error: the logic's code on the model against the code that centres the data samplers between the crossings of the lane's own DEMUX input | <= 1 code | 0 | 1 | 1 | model with the RTL and schematic, lane |
| edge_balance: the edge DEMUX's share of transitions read late at that code | 0.25 to 0.75 | 0.469 | 0.641 | 0.531 | schematic, lane |
| model_width_close: the model's eye width against the transistors', out of sample | <= 5 % | 0.36 % | 0.08 % | 1.22 % | model and schematic, lane |
| model_unseen_width (and model_unseen_width_tt): the same on the model bench's unseen PRBS15 stretch | <= 5 % | 1.57 % | 1.09 % | 1.69 % | model and schematic, model |

The plots name their runs:

| plot | command | run, source |
|---|---|---|
| doc/channel_loss.png | `python3 benches/channel.py --plot doc/channel_loss.png` | commit ecaf207, model of the board (both models' loss) |
| doc/eye_tt.png | `python3 benches/lane.py --corner tt --plot doc/eye_tt.png` | tree of 953c8ad, schematic, 128 bits at code 13 (482.5 mV, 0.846 UI then) |
| doc/bathtub_ss.png | `python3 benches/lane.py --corner ss --stop model --bathtub doc/bathtub_ss.png`; the model bench draws it now (`--bathtub PATH`) | commit b230063, model (0.455 UI then, on the lone-bit model) |
| doc/training_trace.png | `python3 benches/logic.py --plot doc/training_trace.png` | commit b340ccb, model with the RTL |
| doc/closedloop.png | `make closedloop-plot` | trees d091eb3 (ss) and b35b742 (ff), schematic with the RTL, outside CI |
| doc/rx_logic_routed.png | `make flow` | tree of 1ee6554, routed layout |
| doc/eye_link_tt.png | `python3 benches/link.py --corner tt --transmitter behavioural --plot doc/eye_link_tt.png` | tree of 5fb3a2f, schematic receiver behind the behavioural SST (636.0 mV, 0.848 UI, 0 errors in 128 bits), outside CI |

## Transmitter (first cut, architecture section 11.3)

```
tx_logic (RTL, on ck2): registers; PRBS7/15/31 32 bits a word; gearbox 32:8; FFE slice select s[19:0];
                        tx_cal: pull-up, then pull-down code search on cmp, with time-outs
   b[7:0] on ck2's rise ----+                   s[19:0], u[3:0], d[3:0] ----------------------+
bench 8 GHz I -- clk_buf -- tx_ck2cmos (8 GHz CMOS) -------------------------+                |
                   +------ clk_div2 (4 GHz) -- clk_div2 (2 GHz) -> ck2        |                |
                   tx_ser: 8:4 on 2 GHz, 4:2 on 4 GHz, 8 GHz latch chain     |                |
                     main (ma mb), pre (ea eb, 1 UI early), post (la lb)     |                |
                   3 x tx_mux2 (CMOS 2:1 on both 8 GHz edges) -- mp/mn ep/en lp/ln             |
                   tx_drv: 10 SST slices a side, 500 Ohm each (250 Ohm x rscale + a data switch and
                     a thermometer bank on static code gates a leg), slice k on main/pre/post by
                     s[2k+1:2k] -- tx_pad
                     (200 fF) -- padp padn -- 100 nF (AC coupling, R40) -- board -- receiver
tx_replica: one slice's pull-up against rext (500 Ohm), then its pull-down against a copy of the
            calibrated pull-up, read by the project's cal_cmp --> cmp --> tx_cal
```

The driver is source-series terminated after Rhim and Choi, "A 5-Gb/s Low-Power Transmitter with
Voltage-Mode Output Driver in 90nm CMOS Technology", sections II and III, except where design review
R41 changed it: their regulated pre-driver supply does not fit a 0.7 V supply, so the pull-up and
the pull-down are calibrated apart by segment codes, searched against the external resistor, with
rail-to-rail pre-drivers. The link is AC-coupled (R40). The figures below are schematic runs of the
transmitter's benches; only the first two rows are in CI so far (bench `tx`, every corner).

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| impedance a side after calibration, comparator offset 0 and +-5 mV | 45 to 55 Ohm | 49.37 to 52.50 | 50.40 to 52.54 | 47.50 to 49.67 | `signoff sim signoff/rx.toml tx --corner tt`, `python3 benches/tx.py --corner ss` and `ff` on the tree of 147b992 |
| return loss at the pads, 100 MHz to 8 GHz | >= 10 dB | 11.44 | 10.82 | 11.86 | as above |
| calibrated codes, pull-up / pull-down | | 7 / 8 | 14 / 13 | 2 / 3 | as above |
| swing into 100 Ohm, main tap alone | >= 0.6 Vppd | 0.710 | 0.668 | 0.768 | `make txslice` at the calibrated codes of the earlier driver (7/7, 14/14, 2/2) with the present tx_mux2, outside CI |
| deterministic jitter at the pads, 128 PRBS7 bits | <= 0.1 UI pp | 0.055 | 0.116 | 0.035 | as above; ss unmet, signoff/pending |
| energy, main tap alone; at pre -0.2, post -0.3 | <= 0.35 pJ/bit (tt) | 0.286; 0.373 | 0.274; 0.352 | 0.330; 0.431 | as above |
| link errors, behavioural SST and receiver on transistors | 0 of >= 127 bits | 0 of 128 | 0 of 128 | 0 of 128 | `make link TX=behavioural`, outside CI |
| link energy, receiver slice + behavioural transmitter | <= 1.0 pJ/bit (tt) | 0.733 | 0.620 | 0.947 | as above |

The slice's transient and the link on the transistor transmitter are not in CI. The first driver,
4712 devices with a gated pre-driver on every segment, made the slice's transient about 1000 CPU-s
a corner and a link through it about 6000 at tt; the present one, 1672 devices, runs a transient
2.4 times faster (39.5 against 94.3 CPU-s a simulated ns on the same deck), which is still more
than the two-core budget takes. signoff/pending holds these rows with their figures. The slice's
figures above come from the earlier driver; on the present one at tt (codes 7/8, `python3
benches/txser.py --corner tt --up 7 --dn 8` on the tree of 567aa19) it sends 128 PRBS7 bits with
0 errors at 0.707 Vppd, 0.057 UI pp of jitter and 0.333 pJ/bit (0.415 at pre -0.2, post -0.3),
for 340 CPU-s.

## Sign-off

`signoff run signoff/rx.toml` (the sign-off command installed on the project's machines) runs
every bench at the typical, slow and fast corners. It holds each figure to the specification's
limits (signoff/rx.limits.toml, an equal copy of the locked file) and to the project's own rows in
signoff/rx.toml, and checks that the sizing tables and the board's netlists rebuild as committed.
It reruns each planted fault's bench on a patched copy, at every corner of the row the fault is
aimed at, and expects that row to fail. Only a last line of SIGNOFF PASS is signed off. A row not
met, or a part not built yet, stands in signoff/pending with its reason, and the verdict is then
SIGNOFF OPEN. A stretch row is printed and gates nothing. Every bench makes each run it reads from
the netlists that signoff gives it, and keeps nothing under build/ for another bench, another
corner or a fault's rerun. The planted faults (tests/faults/) are slips a designer could make:

| fault | slip | row that catches it, bench |
|---|---|---|
| clk_pi_steer_swap | the gates of one interpolator unit's steering pair swapped | pi_monotonic_tt at tt, pi |
| ctle_cap_decimal | the CTLE's degeneration capacitor written 2.1p for 210f | timing_margin at ss, model |
| termcal_keeps_last_code | after a failed search rx_termcal keeps the last code swept, not the default | logic_bench, logic |
| sdc_crossing_in_ns | the bound on the crossings from clk_ref into ck2 written as if in ns, where the SDC is in ps | sta_setup_fast: setup slack of the synthesised logic before placement at the kit's fast library, sta |
| model_lone_bit_pulse | the model's lone-bit pulse put back in place of the fitted response | model_unseen_width_tt: the model against the transistors on an unseen PRBS15 stretch at tt, model |
| cdr_drops_wake_advance | rx_cdr drops the wake advance | idle_codes_kept at tt, idle |
| txcal_dn_sign_swap | tx_cal's pull-down search reads the comparator's sign the wrong way round | tx_impedance_ss: the driver's impedance at ss after calibration (the search falls back to its default code), tx |

signoff/pending holds what sign-off does not judge yet, each with its reason: the whole-lane deck's
CPU a bit against the budget of section 12.1 (below), the model on the second board, and the
sampler's offset at (b) to (d); doc/datasheet.md (Limits of this release) states each, and
doc/review.md gives every finding of the design review with what shows it.

## Commands

Both commands work on a fresh clone. The Python packages of requirements.txt, cocotb among them,
come through pip. ngspice 45 with OSDI, the ASAP7 models in $PDK_ROOT, Icarus Verilog 13, Verilator,
Yosys, OpenSTA, OpenROAD with the stock flow in $FLOW_HOME, KLayout and signoff come with the
machine, and the Makefile stops at once if one is missing.

| command | what it does |
|---|---|
| `make lane` | the main job: block runs, the model, the logic trained on it, then the whole lane on transistors at tt on the logic's codes (`CORNER=ss` or `ff` for the others), printing its figures |
| `make test` | the tests: rebuilds the generated files, runs pytest and `signoff run signoff/rx.toml` whole, prints signoff/pending, and fails on anything but SIGNOFF PASS or OPEN |

`.ci/run` calls `make test` and prints the run's CPU time at its end. The two-core landing is run
as `JOBS=2 taskset -c 0,1 .ci/run`. While designing, one bench at one corner runs as `signoff sim
signoff/rx.toml BENCH --corner tt`. Other targets are `make model` (the model bench at `CORNER`),
`make logic`, `make op`, `make pi`, `make sta` (the timing bench), `make tx` (the transmitter's
calibration, impedance and return loss), `make channel` (the board's netlists into build/channel),
`make flow` (rx_logic through the stock flow, which also redraws doc/rx_logic_routed.png), and
`make case`, which renews the logic bench's parameter case tests/cases/model_tt.json from the
typical corner's block runs.

Targets outside CI record their results (doc/design-notes.md, Figures of earlier runs):

| target | what it runs | record |
|---|---|---|
| `make crossed` | each block's shortest bench at the crossings (a) to (e) of the specification's ranges | doc/crossed-corners.md |
| `make wireload` | every bench at every corner with 0.3 fF on every local net (`ESTIMATED=build/signoff/rx/report.json` reads the estimated column from a whole run) | doc/wire-loads.md |
| `make cmrange` | the front end at transmitter common modes of 0.50, 0.55 and 0.60 V at ss and ff | doc/datasheet.md (Input common-mode range) |
| `make closedloop CORNER=ss` or `ff` | rx_logic in Icarus inside ngspice's d_cosim with the whole transistor lane, released 6 codes above the logic's code | doc/closedloop.png |
| `make board2 CORNER=...` | the lane and the model bench through the project's second board | channel/README.md |
| `make txslice CORNER=...` | the transmitter slice's transient: swing, jitter and energy at the pads | README.md (Transmitter) |
| `make link CORNER=...` (`TX=behavioural` for the behavioural SST) | the link: transmitter, AC-coupled board, receiver on the codes its logic found | README.md (Transmitter) |

## CI's cost

The architecture's section 12.1 sets CI's budget at 3.0 CPU-hours (10800 CPU-s) on the developers'
host for the receiver's rows, a budget for every bench, and a clean-clone `.ci/run` confined to two
CPUs that ends within 100 minutes, the transmitter's rows included. Each bench prints its `cpu_s`
(its own process and every run it waited for). A CPU-hour is not a host-free figure (design review
R47). The two-core run: a clean clone of 68f4837 on this project's 8-core developers' host, `JOBS=2
taskset -c 0,1 .ci/run` with an empty HOME, other work on the other six CPUs: 63 min 32 s and
7513 CPU-s (2.09 CPU-hours, user and system). 49 of 49 rows passed and 6 of the 7 faults were
caught; the sign-swap fault was missed because the transmitter bench then exited non-zero on the
failed search, leaving its row no value (mended in 049576a: the row tx_cal_flags; doc/design-notes.md,
Transmitter). That run's transmitter bench had the first driver; the present one takes 76 to 95 CPU-s
a corner run alone. The flow took 961 CPU-s against 1686 in the two-core run of 900dc74 (81 min
51 s, 9535 CPU-s) with its OpenMP threads now waiting passively (benches/flow.py). The benches'
time limits in signoff/rx.toml still come from that earlier run (twice its CPU, at least 5
minutes), each above twice its CPU in this one. A clean clone of 049576a, with the mend and the
present driver, on six CPUs (`JOBS=6 taskset -c 2-7`) ended SIGNOFF PASS: 50 of 50 rows, 7 of 7
faults, 26 min 34 s, 7332 CPU-s. A two-core clean-clone run of c7b7d50 on a slower host ended
SIGNOFF PASS (50 of 50 rows, 7 of 7 faults) after 111 min 53 s and 13215 CPU-s, over the 100
minutes and the 3.0 CPU-hours; signoff/pending gives each receiver bench's rise against the run of
68f4837, with none of those benches changed between the two.

| bench, corners | budget, CPU-s | two-core run: tt | ss | ff | sum |
|---|---|---|---|---|---|
| flow (routed logic), tt | 1800 | 961 | | | 961 |
| sta (synthesised logic before placement, the kit's slow and fast libraries), tt | 100 | 44 | | | 44 |
| lane, tt ss ff (its block runs, its switching-point run, the logic, the deck) | 2900 | 773 | 734 | 771 | 2278 |
| model, tt ss ff (its own block runs) | 960 | 212 | 229 | 209 | 650 |
| idle, tt ss ff | 1000 | 195 | 210 | 212 | 617 |
| pi, tt ss ff | 750 | 171 | 174 | 160 | 505 |
| term, tt ss ff | 700 | 162 | 138 | 154 | 454 |
| rl, tt ss ff | 200 | 40 | 35 | 43 | 118 |
| offset, tt | 300 | 223 | | | 223 |
| channel, tt | 100 | 46 | | | 46 |
| logic, tt | 40 | 16 | | | 16 |
| op, tt ss ff | 30 | 5 | 4 | 5 | 13 |
| tx, tt ss ff (the first driver) | 500 | 155 | 130 | 132 | 417 |
| fault sdc_crossing_in_ns, sta at tt | 100 | 48 | | | 48 |
| fault model_lone_bit_pulse, model at tt | 350 | 209 | | | 209 |
| fault ctle_cap_decimal, model at ss | 350 | | 179 | | 179 |
| fault cdr_drops_wake_advance, idle at tt | 350 | 229 | | | 229 |
| fault clk_pi_steer_swap, pi at tt | 250 | 140 | | | 140 |
| fault termcal_keeps_last_code, logic | 40 | 16 | | | 16 |
| fault txcal_dn_sign_swap, tx at ss (missed, see above) | 200 | | 133 | | 133 |
| set-up, sizing tables, the channel's build, pytest, signoff's own work | 400 | | | | 217 |
| total | 11420 | | | | 7513 (2.09 CPU-hours) |
| two-core clean-clone run, wall time | <= 100 min | | | | 63 min 32 s |

Against section 12.1's finer budgets, in that run: the lane's block runs took 430, 425 and 401
CPU-s at tt, ss and ff, and the whole-lane deck 1.48, 1.33 and 1.60 CPU-s a bit launched (228
bits) against 1.5, which stays in signoff/pending at ff (doc/design-notes.md, CI); every fault
costs 340 CPU-s or less.

## Repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written `.subckt`s; clk_div2, demux4 and rx_slice are levels of instances and wire loads |
| sizing/ | gm/ID and delay table generators and their tables |
| channel/ | the board channel generator, its RLGC ladder, vector-fit model and Touchstone file, and the second board |
| flow/ | rx_logic's flow configuration, its SDC and the flow's hook script |
| benches/ | the command benches (lane.py, model_bench.py, logic, sta, flow, idle, op, pi, term, rl, offset, channel); the block runs (blockruns.py), made by each bench that reads them; the blocks' own runs, the closed loop and the crossed-corner and wire-load scripts; benches/lib/ holds the measurement library (spice.py, measure.py, prbs.py, clocks.py) and the whole slice's deck parts (decks.py); benches/logic_tb/ holds the cocotb test and the Icarus reset test |
| model/ | the statistical and bit-level model and its parameter file's format |
| rtl/ | rx_logic and its modules, SystemVerilog |
| tests/ | pytest known-answer tests, their inputs in tests/cases/ and tests/fixtures/, and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, design review, review status, design notes, the logic's description, the crossed-corner and wire-load reports, plots |
