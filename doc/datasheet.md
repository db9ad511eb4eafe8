# waldmx receiver slice: datasheet

waldmx receives 16 Gb/s NRZ data from a board channel with 16 dB of loss at 8 GHz and delivers
32-bit words on a 500 MHz word clock. It is a pre-layout design on the ASAP7 predictive FinFET
models at 0.7 V +-5 %, over 0 to 100 C. The input is terminated in 50 Ohm a side, trimmed against
an off-chip resistor, and equalised by a two-stage CTLE and a post-amplifier. Two 1:4 DEMUXes
sample data and edges at quarter rate on four-phase 4 GHz clocks, which two current-mode phase
interpolators and two-latch dividers make from 8 GHz quadrature clocks. Every latch of the
samplers, dividers and DEMUXes is a current-sourceless CML latch with PMOS triode loads (Mineyama
et al., "A 20 Gb/s 1:4 DEMUX with Near-Rail-to-Rail Logic Swing in 90 nm CMOS process", sections
II and III), so the last DEMUX latches drive the CMOS 1:2 rank with no level converter. The logic,
rx_logic, assembles the words, closes a bang-bang CDR loop on the interpolator code, calibrates
the termination, sequences bring-up and idle, checks PRBS7 and holds the registers.

## Operation

After reset the sequencer enables the bias and waits the bias wait (16 clk_ref cycles). It then
calibrates the termination against the off-chip resistor, sets the second CTLE stage's
degeneration code from the calibrated trim code, and releases the clocks. Once clk_ref has seen
ck2 toggle, the word clock's gate opens, the edge and data samples are checked for alignment, and
the CDR acquires with a halving gear before it tracks with a proportional and an integral path.
The PRBS7 checker seeds itself from the received words. Every code and flag can be read on the
register port.

An idle request freezes the loop, closes the word clock's gate, and turns off the bias, the
interpolator tails and the clock buffers while the dividers are held in reset. The trim, the
interpolator code and the loop's integrator are kept. clk_refdiv and the clk_ref logic keep
running, so a wake request is taken at once. On wake the bias is enabled first, the clocks follow
after the bias wait, and the code advances by the integral path times the idle's length before
tracking resumes. The checker re-seeds after every wake.

## Ports

The slice (rx_slice, transistors) and the logic (rx_logic, SystemVerilog) together form the IP.

| port | direction | function |
|---|---|---|
| rxp, rxn | in | line input, 50 Ohm a side to the centre tap; common mode set by the transmitter, 0.50 to 0.60 V |
| cip, cin, cqp, cqn | in | 8 GHz quadrature clocks (I and Q, differential). The interpolator figures hold with the pi bench's clocks: each side a trapezoid from 0.40 to 0.70 V (0.3 V swing about 0.55 V), 50 Ohm a side, 50 ps ramps (0 to 100 %), I and Q in ideal quadrature. With sharper edges the steps grow uneven, and with 10 ps (10 to 90 %) edges the worst step at ff fails the 4.5 ps row; the pi bench runs only the 50 ps ramps. |
| rext | in | off-chip 200 Ohm calibration resistor to vss |
| vdd, vss | supply | 0.7 V +-5 % |
| rst_n | in | asynchronous reset, active low |
| idle_req | in | idle request, ORed with the register bit |
| clk_ref | out | register port's clock, 500 MHz (the I clock divided by 16), never gated |
| psel, penable, pwrite, paddr[5:0], pwdata[31:0] | in | register port on clk_ref |
| prdata[31:0], pready | out | register read data; always ready |
| word[31:0] | out | received word, bit 0 earliest, on clk_word |
| clk_word | out | word clock, 500 MHz (ck2 divided by four), gated off in idle |
| status[7:0] | out | locked, calibration failed, bias time-out, alignment miss, idle, phase[2:0] |

The slice and the logic are joined by these signals:

| signal | from, to | function |
|---|---|---|
| d[7:0], e[7:0], ck2 | slice, logic | data and edge bytes of the two rank2s, launched on the rise of ck2 (2 GHz) |
| clk_ref | slice, logic | 500 MHz, the I clock divided by 16, never gated |
| cmp | slice, logic | calibration comparator on clk_ref |
| trim[3:0], ctle_g[1:0] | logic, slice | termination trim (t0 to t3) and the second CTLE stage's degeneration code (g0, g1) |
| pi_t[15:0], pi_s[1:0] | logic, slice | interpolator units and pair signs, shared by both cores |
| en, idle, div_rst, cal_en | logic, slice | bias enable; clock buffers and interpolator tails off, the DEMUX clocks held low; dividers held; replica and comparator on |

## Registers

Byte addresses on the register port. An unaligned address reads 0 and writes nothing.

| address | name | access | fields (reset) |
|---|---|---|---|
| 0x00 | CONTROL | rw | [0] idle request, [1] freeze, [2] manual code, [3] manual trim, [4] re-calibrate (pulse, reads 0), [13:8] manual code, [19:16] manual trim (all 0) |
| 0x04 | STATUS | r | [7:0] status, [11:8] sequencer state, [17:12] time-outs (calibration, gate, alignment, lock, freeze), [18] checker synchronised, [19] calibrated, [20] frozen, [26:21] errors of the last word |
| 0x08 | CODES | r | [5:0] code, [11:8] trim, [13:12] ctle_g, [31:16] comparator at each trim code |
| 0x0C | INTEGRAL | r | integral path, signed, 2^-12 code a word |
| 0x10 | ERRORS | r | checker's total errors, saturating |
| 0x14 | WAKE | r | [17:0] last wake advance, 2^-12 code |
| 0x18 | LOCK | r | [15:0] clk_ref cycles from acquisition to locked |
| 0x1C | WAITS | rw | [15:0] bias wait (16), [23:16] cycles at each trim code (4) |
| 0x20 | TIMEOUT | rw | [15:0] clock time-out (256), [31:16] lock time-out (4096) |
| 0x24 | LOOP | rw | [2:0] hold L (4), [7:4] dead band (8), [11:8] integral gain shift (3), [17:12] align window in words (16) |
| 0x28 | TRIM | rw | [3:0] default trim (7), [11:8], [15:12], [19:16] CTLE thresholds (6, 8, 11) |
| 0x2C | SCRATCH | rw | 32 bits (0) |

## Characteristics

Every figure below comes from `signoff run signoff/rx.toml` in `.ci/run` on a clean clone of
commit 900dc74 confined to two CPUs (2026-12-22), unless a row names another run (the idle bench's
figures come from `python3 benches/idle.py --corner C` on 62eea90, as that run stopped the idle
bench at ff before the phase deck's revert), and says whether it comes from the
schematic (pre-layout transistors in ngspice on the ASAP7 models, with junction areas and the
estimated wire loads), the model (the statistical or bit-level model on that corner's block runs),
the RTL, or the routed layout of the logic. Nothing analog is drawn, so no figure is extracted.
The last `signoff run signoff/rx.toml --release` was on a clean clone of commit 190af62, before
this release's changes to the benches.

The lane's bench transmitter is 1.2 V differential open circuit behind 50 Ohm a side, that is
0.6 Vppd into a matched 100 Ohm load, with 15 ps edges, through 200 fF of pad capacitance a side
and the board channel.

| specification row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| PRBS7 errors through the channel, 16 Gb/s | 0 over >= 127 bits | 0 of 128 | 0 of 128 | 0 of 128 | schematic, lane |
| eye at the DEMUX input, height | >= 80 mVppd at ss | 596.3 mV | 515.2 mV | 564.2 mV | schematic, lane |
| eye at the DEMUX input, width | >= 0.5 UI at ss | 0.833 UI | 0.821 UI | 0.825 UI | schematic, lane |
| differential return loss, 100 MHz to 8 GHz, calibrated trim | >= 10 dB | 11.53 dB | 10.97 dB | 12.08 dB | schematic and RTL, rl |
| differential return loss to 10 GHz | >= 10 dB (stretch) | 9.76 dB | 9.23 dB | 10.27 dB | schematic and RTL, rl |
| termination per side after calibration, every side of five cases | 46 to 54 Ohm | 48.15 to 52.22 Ohm | 48.59 to 52.53 Ohm | 48.93 to 52.97 Ohm | schematic and RTL, term |
| interpolator worst step, 64 codes and the wrap (bench clocks as in Ports) | <= 4.5 ps | 2.382 ps | 2.275 ps | 2.550 ps | schematic, pi |
| interpolator least step (monotonic above 0; bench clocks as in Ports) | >= 0 ps | 1.431 ps | 1.593 ps | 1.305 ps | schematic, pi |
| energy per bit, slice supply | <= 1.6 pJ/bit at tt (stretch 1.0) | 0.547 pJ/bit | 0.452 pJ/bit | 0.742 pJ/bit | schematic, lane |
| sampler offset, mean + 3 sigma, 40 seeds | <= 40 mV at tt | 9.18 mV | | | schematic, offset |
| timing margin at 1e-12, +-200 ppm, 0.01 UI rms random jitter | >= 0.15 UI at ss | 0.545 UI | 0.523 UI | 0.553 UI | model with the RTL, model |
| words from a 1 us idle to error-free words, +-200 ppm | <= 64 | 35 | 35 | 35 | model with the RTL, model |
| model against transistors, eye height (out of sample: fitted on PRBS15) | <= 20 % | 2.48 % | 1.64 % | 0.74 % | model and schematic, lane |
| model against transistors, eye width (out of sample) | <= 20 % | 0.36 % | 0.08 % | 1.22 % | model and schematic, lane |
| channel loss at 8 GHz, pads excluded | 15.5 to 16.5 dB | 15.994 dB | | | model of the board, channel |
| channel ladder against its vector fit, 10 MHz to 16 GHz | <= 0.5 dB | 0.041 dB | | | model of the board, channel |
| channel pulse against an FFT of S21 | <= 5 % | 0.674 % | | | model of the board, channel |
| logic bench failures, cases run | 0, >= 6 | 0 of 18 cases | | | RTL on the tt case, logic |
| logic outputs unknown after reset in Icarus | 0 | 0 | | | RTL, logic |
| logic: violations after detailed routing | 0 | 0 | | | routed layout, flow |
| logic: worst setup and hold slack, kit's slow library, 5 % derate | >= 0 ns | 0.0468 ns, 0.0149 ns | | | routed layout, flow |
| logic: worst setup and hold slack, kit's fast library, 5 % derate | >= 0 ns | 0.1883 ns, 0.0058 ns | | | routed layout, flow |

Corners: tt is 0.70 V and 25 C; ss is 0.665 V, 100 C, resistors +20 % and capacitors +10 %; ff is
0.735 V, 0 C, resistors -20 % and capacitors -10 %. Every local net carries 0.15 fF of estimated
wire. The flow rows are timed at the kit's own libraries, slow at 0.63 V and 100 C and fast at
0.77 V and 0 C, both outside the specified supply range.

The project holds these figures to rows of its own as well:

| row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| least tail headroom (VDS less VDSAT), front end and interpolator, the least over input common modes of 0.50, 0.55 and 0.60 V | >= 0 mV | 117.8 mV | 75.4 mV | 127.2 mV | schematic, op |
| the front end's own tails alone at those common modes (the least over every locked and crossed corner: 45.8 mV, the post-amp at (d) and 0.50 V) | >= 0 mV, aim 40 mV | 129.2 mV | 85.1 mV | 136.2 mV | schematic, op |
| CTLE pair peaking at 8 GHz over DC at the logic's code, every locked and crossed corner (crossed: tree 805ded0, 12.44 dB at (d), 15.19 dB at (e)) | 12 to 16 dB | 14.39 dB | 13.32 dB | 15.58 dB | schematic, lane |
| sampler's hold swing | >= 300 mV | 363.2 mV | 359.6 mV | 368.7 mV | schematic, op |
| calibration comparator offset, mean + 3 sigma, 40 seeds | <= 5 mV at tt | 3.58 mV | | | schematic, offset |
| slice current in idle | <= 0.5 mA at tt | 83.3 uA | | | schematic, idle (62eea90) |
| slice current in idle over the active current | <= 5 % | 0.68 % | 0.98 % | 0.64 % | schematic, idle (62eea90) |
| phase after a wake less before the idle, on the logic's held code | <= 1 ps | 0.000 ps | 0.000 ps | 0.000 ps | schematic and RTL, idle |
| DEMUX rotation at a wake | 0 UI | 0 | 0 | 0 | schematic and RTL, idle |
| outputs broken across an idle (kept, and advanced by the wake advance) | 0 at tt | 0 | | | RTL, idle |
| a fresh vector fit's S21 against the committed fit's, 10 MHz to 16 GHz | <= 0.1 % | 0.000158 % | | | model of the board, channel |
| setup slack of the synthesised logic before placement, kit's fast library, 5 % derate, ideal clocks (sta_setup_fast; slow library printed: -0.6945 ns, closed after placement) | >= 0 ns | 0.1523 ns | | | synthesised netlist, sta |
| unconstrained endpoints of the synthesised logic (sta_unconstrained) | <= 3 | 3 | | | synthesised netlist, sta |
| the interpolator's least step at tt (pi_monotonic_tt, the steering fault's row; bench clocks as in Ports) | >= 0 ps | 1.431 ps | | | schematic, pi |
| antenna violations after detailed routing (no rule in the kit to count against) | 0 | 0 | | | routed layout, flow |
| the logic's code on the model against the code that centres the data samplers in the lane's own eye (lock_code_error) | <= 1 code | 0 | 1 | 1 | model with the RTL and schematic, lane |
| the edge samplers' early/late balance at that code (edge_balance) | 0.25 to 0.75 | 0.469 | 0.641 | 0.531 | schematic, lane |
| the model's eye width against the transistors' (model_width_close), out of sample | <= 5 % | 0.36 % | 0.08 % | 1.22 % | model and schematic, lane |
| the same on the model bench's unseen PRBS15 stretch (model_unseen_width, model_unseen_width_tt) | <= 5 % | 1.57 % | 1.09 % | 1.69 % | model and schematic, model |

Other figures of the same run:

| figure | tt | ss | ff | source, bench |
|---|---|---|---|---|
| interpolator code the logic found at 0 ppm | 11 | 5 | 17 | model with the RTL, lane |
| trim and CTLE codes the logic set | 7, 1 | 2, 0 | 13, 3 | model with the RTL, lane |
| rank setup before ck2 falls (data-to-edge gap 0.501, 0.502, 0.500 UI) | 192.4 ps | 171.7 ps | 203.6 ps | schematic, lane |
| code wander once locked, +200 / -200 ppm, peak to peak | 3.49 / 3.55 codes | 3.02 / 3.01 codes | 3.74 / 3.96 codes | model with the RTL, model |
| I-to-Q gap error against 0.5 UI, duty-cycle error (1.313 ps at (e); bench clocks as in Ports) | 0.057 ps, 0.92 ps | 0.225 ps, 1.41 ps | 0.147 ps, 0.98 ps | schematic, pi |
| sampler aperture (10 to 90 %), sensitivity | 32.0 ps, 1.0 mV | 42.0 ps, 3.0 mV | 22.0 ps, 0.5 mV | schematic, lane |
| interpolator settling after a code step | 213.7 ps | 229.2 ps | 194.4 ps | schematic, lane |
| twice the distance from the lock point to the nearer wall at 1e-12 (beside the timing margin) | 0.507 UI | 0.510 UI | 0.536 UI | model with the RTL, model |

## Energy and power

The slice's energy is measured on its whole supply over the lane's settled PRBS window (bench
lane, schematic): 0.547 pJ/bit at tt (0.452 at ss, 0.742 at ff), against the row's 1.6
pJ/bit and the stretch row's 1.0. Bench sources and the transmitter's power in the termination are
not counted.

The logic's power is the flow's estimate on the routed block, at OpenSTA's default switching
activity and with the kit's libraries: 1.220 mW at the slow library and 1.950 mW at the fast
one, or 0.076 and 0.122 pJ/bit at 16 Gb/s. No typical library was run, so the typical
logic power lies between the two. Slice and logic together come to about 0.62 to 0.67 pJ/bit at tt (an
estimate, the logic's part from the flow).

## Input common-mode range

The receiver's centre tap is held only weakly, so the transmitter sets the input common mode. A
CML transmitter on the same supply gives vdd less 0.15 V, 0.50 to 0.60 V over the supply's range,
and that is the specified input common-mode range. `make cmrange` ran the front end through the
channel into the sampler load at 0.50, 0.55 and 0.60 V at ss and ff (schematic, 127 bits, trim
nearest 50 Ohm at each common mode), on the tree that became commit e4a7b98 and again after the
third review's front-end repairs (wider pairs in the second CTLE stage and the post-amplifier,
every tail on vbl; commit e811844):

| common mode | eye at ss, e4a7b98 | eye at ss, e811844 | eye at ff, e4a7b98 | eye at ff, e811844 |
|---|---|---|---|---|
| 0.50 V | 440.3 mV, 0.832 UI | 554.7 mV, 0.793 UI | 450.9 mV, 0.825 UI | 577.7 mV, 0.818 UI |
| 0.55 V | 392.3 mV, 0.842 UI | 514.2 mV, 0.805 UI | 433.2 mV, 0.826 UI | 568.0 mV, 0.820 UI |
| 0.60 V | 312.4 mV, 0.842 UI | 441.1 mV, 0.806 UI | 402.5 mV, 0.833 UI | 545.9 mV, 0.827 UI |

The op bench now takes every tail's
headroom at 0.50, 0.55 and 0.60 V at each corner it runs at; the front end's tails hold at least
45.8 mV at every locked and crossed corner (the post-amplifier at (d) and 0.50 V), and the least of
all tails is the interpolator's 9.1 mV at (d), which does not depend on the input common mode
(doc/crossed-corners.md, schematic).

The term bench calibrates at both ends of the range at every corner, and every side lands within
46 to 54 Ohm (Characteristics). A combined case lies outside what is guaranteed (Limits of this
release).

## Idle and wake

The idle bench (schematic, with rx_logic in Icarus for the sequence) takes the slice into idle and
back at each corner. rx_logic locks on a stub plant, takes an idle request, sleeps 1 us and wakes,
its loop in automatic mode throughout; its recorded sequence (en, idle and div_rst fall and rise
together on close, idle and div_rst are released the bias wait after en) drives the transistors
through 100 Ohm with 20 ps edges. The clock chain's decks release the clocks 8 ns after en instead
of the bias wait's 34 ns and idle for nanoseconds instead of 1 us; a run with the full wait at tt
gave the same figures to within 1 fs. The phase deck runs on the logic's own interpolator code: the
pi_t and pi_s it holds through the idle (code 61 at the stub plant's lock), then those it gives once
the wake advance has landed (code 31).

In idle clk_buf4 holds all four k phases low at its output stages, so no DEMUX latch has a clock
high, and clk_div2's latches switch their q-side load off while the reset holds q low. clk_refdiv
keeps running on the bench clock through the idle; what is left was not broken down by block.

| figure | tt | ss | ff |
|---|---|---|---|
| slice supply current in idle (bench clocks running; row idle_current at most 0.5 mA at tt) | 82.1 uA | 98.7 uA | 101.1 uA |
| slice supply current before the idle, no data | 12.30 mA | 10.55 mA | 16.03 mA |
| idle over active current (row idle_share at most 5 %) | 0.67 % | 0.94 % | 0.63 % |
| bias wake, en to vbn and vbl within 1 % | 3.365 ns | 4.677 ns | 2.289 ns |
| clock wake, idle and div_rst released to the first ck2 rise | 0.722 ns | 0.770 ns | 0.567 ns |
| data samplers' phase after the wake less before the idle, on the held code (row at most 1 ps) | 0.000 ps | 0.000 ps | 0.000 ps |
| whole UIs the DEMUX rotated at the wake (row 0) | 0 | 0 | 0 |
| outputs broken across the idle (trim, ctle_g, integral kept; phase accumulator advanced by the wake advance; pi_t, pi_s decoded; row 0) | 0 | 0 | 0 |
| idle bench CPU (its printed cpu_s) | 445 CPU-s | 380 CPU-s | 480 CPU-s |

Figures from `signoff sim signoff/rx.toml idle --corner C` on the trees of commits ee39f8a (ss)
and 1340c7d (tt, ff), which differ in a comment of clk_div2.sp (schematic), on a loaded machine;
on the tree of 9087a43, before the idle gates, the idle current read 4.020 mA of 12.280 mA at tt
(32.7 %), and the bench cost 340 CPU-s there. The phase deck now runs steps up to 5 ps and 1.5 ns
longer (131 to 155 CPU-s against 92 at tt before). The model's wake case takes its bias and clock
wake times from the same wake deck, run by the model and lane benches at their corner. The loop's
code after the wake is the code before plus the integral path times the idle's length (the wake
advance); the model bench's wake row covers the words until error-free data.

## Wire loads

On ASAP7 nothing analog is drawn, so doubled wire loads stand in for a layout step. `make wireload`
ran every bench at every corner it runs at with 0.3 fF on every local net, against the 0.15 fF
estimate of the clean-clone run of commit 570fa07 (doc/wire-loads.md, schematic, runs on the trees
of commits e4a7b98 to 9d27181). Every row met there stayed met, and no margin shrank by more than
4 % of itself:

| row | corner | estimated | doubled |
|---|---|---|---|
| eye height | ss | 393.3 mV | 392.9 mV |
| eye width | ss | 0.862 UI | 0.862 UI |
| energy | tt | 0.544 pJ/bit | 0.548 pJ/bit |
| return loss to 8 GHz | ss | 10.97 dB | 10.94 dB |
| interpolator worst step | ff | 2.631 ps | 2.513 ps |
| termination, worst side and case | ff | 52.97 Ohm | 52.97 Ohm |
| timing margin | ss | 0.452 UI | 0.458 UI |

The figures of these rows are the same in the clean-clone run of 1ee6554 as in the run of 570fa07.
The cheaper benches of the clean-clone run of 30c9d4c (architecture section 11.5) moved some of
them a little (eye 391.8 mV and 0.860 UI at ss, worst step 2.615 ps at ff, timing margin 0.447 UI
at ss; doc/design-notes.md, Figures of earlier runs, gives each figure's tolerance), and the
fitted response and the switching points through the channel moved
the model's figures in the run of 72e30d9 (timing margin 0.557 UI at ss); the doubled-load runs
were not repeated on this release's benches or model.
The logic's flow does not depend on the analog wire load. The idle bench, run
with 0.3 fF on every local net by `signoff sim signoff/rx.toml idle --corner C --at cwire=3e-16` on
the tree of commit 190af62 (schematic), kept its phase (0.000 ps) and every kept output at tt, ss
and ff. Its idle current rose by 0.2 to 0.3 % (4.03, 2.76 and 5.64 mA), and the clock wake read
0.740, 0.795 and 0.707 ns against 0.720, 0.765 and 0.565 ns; at ff the first ck2 rise came one
8 GHz period later.

## Logic implementation

rx_logic goes through the kit's stock OpenROAD flow (flow/config.mk, flow/rx_logic.sdc and
flow/rx_logic.tcl; doc/logic.md gives the constraints). The routed block holds 6712 instances
of the ASAP7 7.5-track library (tap and tie cells included, fill cells not).

| row | limit | figure |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| worst setup slack, slow library, 5 % derate | >= 0 ns | 0.0468 ns |
| worst hold slack, slow library, 5 % derate | >= 0 ns | 0.0149 ns |
| worst setup slack, fast library, 5 % derate | >= 0 ns | 0.1941 ns |
| worst hold slack, fast library, 5 % derate | >= 0 ns | 0.0058 ns |
| antenna violations after detailed routing (own row) | 0 | 0, counted against no rule: the kit's LEFs give no antenna rule on any routing layer and no gate area on any input pin, so the check cannot find one |

![rx_logic routed](rx_logic_routed.png)

The picture is the flow's own, scaled down by `benches/flow.py --image`, from a run of the flow
bench on the tree of commit 1ee6554 before it was committed; the clean-clone run gave the same
figures. The block holds 815 flops, every one with an asynchronous reset, which on this library
is a set-reset flop with its set tied off, the word clock gate's latch, and 56 clock buffers and
142 clock inverters in the tree.

## Bits simulated and model assumptions

Transistor runs are noiseless, so a lane run with no error is a functional result, not an error
rate. At each corner the lane compares 128 bits after settling (bits 60 to 187 of the PRBS7
sequence, launched through the channel) on the codes that the logic found on the model. The model
is the only source of an error rate, and that rate is an estimate.

| run | bits or words | source |
|---|---|---|
| lane at tt, ss and ff | 128 bits compared at each corner | schematic |
| logic's training for the lane | 600 words at 0 ppm at each corner | model with the RTL |
| timing margin and wander | 2000 words at +200 and at -200 ppm at each corner (about 60,000 bits checked in each) | model with the RTL |
| wake | a 1 us idle at +200 and at -200 ppm at each corner | model with the RTL |
| logic bench | 18 cases on the typical corner's parameter file, 800 words a lock case | model with the RTL |
| the loop closed on transistors at ss (outside CI, tree d091eb3) and ff (tree b35b742) | 10 words (320 bits) compared after lock at each, 0 errors | schematic with the RTL in d_cosim |

The model's statistical eye and bathtub at 1e-12 assume 0.01 UI rms random jitter, a frequency
offset of +-200 ppm, each sampler's offset as a fixed shift drawn from its measured sigma (seed 1),
and no voltage noise, crosstalk or supply noise. Its parameters are plain figures of block runs at
the same corner (model/README.md), and nothing is fitted by hand.

## Timing budget

The plan budgeted the timing margin at ss as widths taken off the eye (waldmx architecture:
blocks, ports and budgets, section 3, "Timing margin at 1e-12"): an eye of 0.52 UI at the
decision band, less random jitter 0.14, wander 0.14, duty-cycle and I/Q skew 0.06, the edge
samplers' offset on the lock point 0.03 and the sampler's aperture 0.03, which left 0.12 UI
against the row's 0.15. The sampler's aperture in the runs is 20 to 40 ps from 10 to 90 % of its
window, 0.32 to 0.64 UI, not 0.03 UI (design review R32), so the budget is re-derived here from
the runs.

The model takes no aperture term off a width. It reads the front end's response averaged by the
sampler's measured window (model/README.md, Response; design review R24): the window run steps the
sampler's input by 40 mV at times around its clock and finds where a share of 10, 30, 50, 70 and
90 % of the window's weight lies after the step; the derivative of that curve is the kernel. So the
aperture is in the eye the samplers see, and the timing margin is the width of the bathtub of that
eye at 1e-12 with the random jitter, each sampler's skew and the positions that the logic's loop
held (its wander and the edge samplers' offsets on the lock point) as run, not a sum. The window is
the small step's: with a 400 mV step the flips at ss span 12 ps, not 40 ps (model/README.md).

The sampler's window (`python3 benches/demux.py --corner C aperture`, the block run that gives the
model its kernel; schematic; tt, ss and ff on the tree of commit 9087a43, 22 to 26 CPU-s each;
(a) to (e) from doc/crossed-corners.md, an earlier version of the run with the 10, 50 and 90 %
points only, on the same circuits). Times in ps from the latch clock's falling crossing at the
sampler:

| corner | 10 % | 30 % | 50 % | 70 % | 90 % | aperture, 10 to 90 % |
|---|---|---|---|---|---|---|
| tt | -27.6 | -13.6 | -6.6 | -2.6 | +2.4 | 30 ps, 0.48 UI |
| ss | -37.6 | -19.6 | -8.6 | -2.6 | +2.4 | 40 ps, 0.64 UI |
| ff | -19.6 | -9.6 | -4.6 | -0.6 | +2.4 | 22 ps, 0.35 UI |
| (a) ss, 0.665 V, 0 C, R x 1.2 | -33.5 | | -8.5 | | +2.5 | 36 ps, 0.58 UI |
| (b) ff, 0.665 V, 100 C, R x 0.8 | -23.7 | | -4.7 | | +2.3 | 26 ps, 0.42 UI |
| (c) ff, 0.735 V, 100 C, R x 0.8 | -21.7 | | -4.7 | | +2.3 | 24 ps, 0.38 UI |
| (d) ss, 0.665 V, 100 C, R x 0.8 | -35.7 | | -8.7 | | +2.3 | 38 ps, 0.61 UI |
| (e) ff, 0.735 V, 0 C, R x 1.2 | -17.4 | | -4.4 | | +2.6 | 20 ps, 0.32 UI |

The budget from the runs, in UI. The eye rows are the model's statistical eye over every pattern
its response holds (a table of 3-bit histories, 2 pre-cursors and 24 bits of memory), at the
decision band B = 3 sigma of offset plus sensitivity of the same block runs; its width at 1e-12 and
at the worst pattern are the same, as the model holds no voltage noise. "Read at a point" takes the
waveform's response fitted on the same run without the window; the aperture's row is the
difference. Eye rows: model on block runs at the corner (tt: the logic bench's case,
tests/cases/model_tt.json, `make case`; ss and ff: `blockruns.block_runs` without the
switching-point run and `write_params`, one core, on this change's tree, whose circuits differ
from 9087a43's in comments only; the eye's width does not depend on the phases that run sets).
Wander and margin: `signoff run` in `.ci/run` on the clean clone of 72e30d9 (model with the RTL).

| term | plan, ss | tt | ss | ff | source |
|---|---|---|---|---|---|
| decision band B | +-20 mV | +-9.7 mV | +-11.1 mV | +-9.1 mV | block runs: offset (device weights) and sensitivity |
| eye width at B, read at a point | 0.52 | 0.777 | 0.777 | 0.771 | model |
| aperture: the window as the model's kernel | -0.03 | -0.018 | -0.042 | -0.009 | model |
| eye width at B that the samplers see | | 0.760 | 0.735 | 0.762 | model |
| random jitter, 0.01 UI rms, 2 x 6.937 sigma at 1e-12 | -0.14 | -0.139 | -0.139 | -0.139 | assumed |
| wander, peak to peak, the worse of +200 and -200 ppm (1 code = 1/32 UI) | -0.14 | -0.125 (3.99 codes) | -0.096 (3.08) | -0.131 (4.18) | model with the RTL |
| duty-cycle and I/Q skew: spread of the four data samplers' instants | -0.06 | -0.009 | -0.009 | -0.010 | block runs (clock sweeps) |
| edge samplers' offset on the lock point | -0.03 | in the loop's positions | | | model with the RTL |
| sum | 0.12 | 0.487 | 0.492 | 0.483 | |
| timing margin at 1e-12, computed by the model (row >= 0.15 UI at ss) | | 0.552 | 0.557 | 0.548 | model with the RTL |

The budget no longer sums to the margin: the terms leave 0.487, 0.492 and 0.483 UI, the model's
bathtub 0.552, 0.557 and 0.548 UI. The sum leaves out two things that the bathtub does, not
separated here: the bathtub averages the BER over the positions that the loop held after lock, so
the wander's peak to peak does not come off the width whole, and the pattern that sets each wall
of the eye is one among many, so the jitter reaches 1e-12 nearer the wall than 6.937 sigma. Against
the plan, the eye at the band is wider (0.735 to 0.762 UI against 0.52: the lane's eye at ss is 391.7
mV, not 200 mV, and the band about half the plan's) and the skews are smaller. The aperture, 11 to 21
times the plan's 0.03 UI as a time, takes 0.009 to 0.042 UI off the eye's width at the band; it
costs more of the height: 40, 98 and 9 mV at tt, ss and ff (468 to 428, 379 to 281 and 399 to 390
mV). The band's offset is the demux bench's device-weight figure (3 sigma 8.7, 9.1 and 8.6 mV at tt,
ss and ff), which lies 0.6 to 1.3 mV under the 40-seed offset bench's at the crossed corners
(doc/crossed-corners.md; design notes, Third review).

## Transmitter (first cut)

A 16 Gb/s SST transmitter slice that matches the receiver (architecture section 11.3): tx_logic
(SystemVerilog) and tx_slice (transistors). Its figures are in README.md (Transmitter); only the
calibration, impedance and return loss are signed off in CI so far (bench tx, every corner).

| port | direction | function |
|---|---|---|
| cip, cin | in | 8 GHz clock (the receiver's I pair, CML levels) |
| rst | in | the dividers' reset, let go as the receiver's div_rst |
| b0 to b7 | in | byte from tx_logic, launched on ck2's rise; b0 is sent first |
| ck2 | out | 2 GHz CMOS clock, tx_logic's only clock |
| s0 to s19 | in | FFE select: slice k takes s(2k+1)s(2k): 0 main, 1 pre, 2 post, 3 main; pre and post drive the complement of their tap |
| u0 to u3, d0 to d3 | in | pull-up and pull-down segment codes, 16 each, higher is stronger; every slice takes the same codes |
| padp, padn | out | the pads, 50 Ohm a side after calibration, 200 fF; AC-coupled to the board |
| rext | in | tx_replica's off-chip 500 Ohm to vss |
| vdd, vss | supply | 0.7 V +-5 % |

tx_logic runs on ck2 alone (its word enable is ck2 divided by four inside the gearbox, with no
crossing). Ports: ck2, rst_n, cmp, psel, penable, pwrite, paddr[5:0], pwdata[31:0] in; prdata[31:0],
pready, b[7:0], s[19:0], u[3:0], d[3:0], cal_clk (ck2 / 4 from a flop, the comparator's clock),
cal_en and cal_phase out. A calibration runs once after reset and on each start written. Its
register port is on ck2: a host on another clock needs its own crossing.

| address | name | access | fields (reset) |
|---|---|---|---|
| 0x00 | CONTROL | rw | [1:0] pattern: 0 the fixed word, 1 PRBS7, 2 PRBS15, 3 PRBS31 (1); [8] write 1 to start a calibration |
| 0x04 | FFE | rw | [3:0] pre slices, 0 to 2; [7:4] post slices, 0 to 3 (0, 0); more falls back to the main tap alone with the invalid flag |
| 0x08 | CAL | rw | [7:0] ck2 cycles a code less one (15), [15:8] most steps (32), [19:16] default pull-up code (8), [23:20] default pull-down code (8) |
| 0x0C | STATUS | r | [3:0] pull-up code, [7:4] pull-down code, [8] busy, [9] done, [10] pull-up failed, [11] pull-down failed, [12] timed out, [13] FFE setting invalid, [14] phase |
| 0x10 | WORD | rw | the fixed word (0xAAAAAAAA) |

The generators are PRBS7 (x^7 + x^6 + 1, the sequence rx_prbs7_chk checks), PRBS15
(x^15 + x^14 + 1) and PRBS31 (x^31 + x^28 + 1), 32 bits a word, bit 0 sent first, seeded with ones
and again on a pattern change or an all-zero state. Each calibration search starts at its default
code, holds each code, steps up on a 0 from the comparator and down on a 1, and ends at the first
reversal on the weakest code that read 1; no reversal by code 15 or 0 gives the default code and
the failed flag, more steps than allowed the default code and the time-out flag. The pull-down is
searched against a copy of the calibrated pull-up, and the comparator's inputs stay in place across
the two phases (its output is inverted in the second), so its offset does not add.

Each driver leg is 250 Ohm x rscale in series with a data switch at the rail, driven by the slice's
one pre-driver, and a thermometer bank of whole-fin devices on the static code lines (pull-up 21
to 121 fins, pull-down 17 to 81; at most 5.6 % a code where a calibration lands). Not yet signed
off: the slice's swing, jitter and energy (several hundred CPU-s a corner on transistors; the
jitter is over its 0.1 UI at ss) and the link on the transistor transmitter (signoff/
pending). tx_logic is lint-clean and synthesises (1047 generic cells); it has no SDC or flow yet,
and its timing at 2 GHz is not signed off.

## Limits of this release

Every binding row of the specification is met at every corner it is held at. The following are
stated as they stand.

| item | figure | reason |
|---|---|---|
| return loss to 10 GHz (stretch row, gates nothing) | 9.76 dB at tt, 9.23 dB at ss, 10.27 dB at ff, against 10 dB | the specification's 200 fF of pad and ESD capacitance a side, times cscale, alone leaves 10.5 dB at 10 GHz at tt and 9.7 dB at ss |
| the model on a second board of the project's own design (125.6 mm, 3.6 mm via stubs, 16 dB at 8 GHz, notch at 10.4 GHz; `make board2`, outside CI) | eye width 41.2 % (tt), 35.0 % (ss) and 50.5 % (ff) from the transistors' there, against the 5 % the model holds on the first board (0 errors of 128 on transistors; eyes 0.408, 0.436, 0.385 UI) | the board's echo returns about 27 UI after the main cursor, past the fit's 24 bits of memory, and the front end, over-equalised there at the trim's CTLE code, runs in large signal, where the fit's residual stays at 20 to 31 mV rms (channel/README.md); in signoff/pending |
| CTLE peaking at R x 0.8 | 12.44 dB at (d) and 15.58 dB at ff at the same code, 0.44 and 0.42 dB inside the 12 to 16 dB window | the code follows the trim code, which reads the resistors alone: ff, (b), (c) and (d) calibrate to trim 12 to 13 and get one code, and the devices spread the pair's peaking 3.1 dB across them (doc/design-notes.md, third review repairs) |
| ss with a 0.50 V common mode and -5 mV of comparator offset together | no code below the replica's trip: the calibration would fail to its default code | -5 mV is 4.2 sigma of the comparator's offset (3 sigma 3.58 mV); the term bench runs each condition alone |
| the whole-lane deck's CPU a bit | 1.77 to 2.05 CPU-s a bit launched against the 1.5 of the CI budget (architecture section 12.1); CI in all 2.65 CPU-hours against 3.0, 81 min 51 s on two CPUs (clean-clone run of 900dc74) | about 90 % of the deck is the devices' evaluation; the step-control cuts tried moved the clocks past their tolerance; README.md (CI's cost); in signoff/pending |
| the sampler's offset at the crossed corners (b) to (d) | 10.2 to 10.5 mV (3 sigma, 40 seeds) against the 10 mV the model's decision band assumes | from a run before the front end's tails moved to vbl; in signoff/pending |
| the interpolator units' tail headroom at (d) | 9.1 mV at a 0.50 V input common mode (>= 0 met; the third review's aim is 40 mV) | the units sit on vbl at their earlier density; the front end's tails hold 45.8 mV or more |
| antenna check of the routed logic | 0 violations, with nothing to count against | the kit's LEFs carry no antenna rule and no gate area; the flow bench prints both counts (antenna_rule_layers 0) so that a kit with rules would be counted |
| supply range of the flow's timing | the kit's libraries at 0.63 V and 0.77 V | the specified 0.665 to 0.735 V lies inside both, so the flow's slacks are the more demanding |

Nothing analog is drawn, so no figure comes from an extracted layout. The logic's layout is the
flow's, and its power is an estimate.
