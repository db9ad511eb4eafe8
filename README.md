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
rx_bias (constant gm, en): vbn for the first CTLE stage, vbl for the tails that sit low        |
rx_logic: sequencer, termination search, registers (clk_ref); gearbox 8:32, CDR, decoder,  <---+
          PRBS7 checker (clk_word = ck2 / 4, gated) --> pi_t, pi_s, trim, en, idle, div_rst; word[31:0]
```

The data rank divides its 4 GHz clock into the one ck2 (2 GHz) that both ranks launch on, and the
gearbox takes their bytes on ck2's falling edge. The logic is described in doc/logic.md and the
statistical and bit-level model in model/README.md. The model takes its parameters from block runs
on transistors at the same corner: the front end's data-dependent response fitted on its own
PRBS run through the channel, every interpolator code's phase at the latch clocks with each side's
switching point taken through the channel about the lock code, the sampler's skew, offset,
sensitivity and measured window, and the settling of the bias, the clocks and the interpolator. The logic
trains on the model in cocotb, and the transistor lane runs on the interpolator, trim and CTLE
codes it found.

The termination is calibrated against an off-chip 200 Ohm resistor. term_replica is a x4 impedance
copy of one side of rx_term whose centre node a buffer drives to the lane's centre tap, so that its
switches see the lane's gate-source voltage. cal_cmp, a preamplifier and StrongARM comparator on
clk_ref, compares the replica's node with a trip from an on-chip divider, and the logic sweeps the
trim codes upward and takes the first code above the trip. The logic sets the second CTLE stage's
2-bit degeneration code from that trim code, since the trim code reads the resistor spread that
moves the CTLE's peaking. The transmitter sets the input common mode, 0.50 to 0.60 V (vdd less
0.15 V for a CML transmitter over the supply's range).

## Results

Every figure below comes from `signoff run signoff/rx.toml` in `.ci/run` on a clean clone of commit
6defdca (2026-12-21), and says whether it is schematic (pre-layout transistors in ngspice, ASAP7
models), model (the statistical or bit-level model on that corner's block runs), RTL, or the routed
layout of the logic (the stock OpenROAD flow). Nothing analog is drawn, so no figure is extracted.
doc/datasheet.md gives the same figures with the ports, registers, energy, common-mode range,
idle, wire loads and the limits of this release. A lane run compares 128 bits after settling with noiseless
devices: zero errors there is a functional result, not an error rate. The model's BER is an
estimate that assumes 0.01 UI rms random jitter, +-200 ppm, each sampler's offset inside the
decision band, and no voltage noise, crosstalk or supply noise.

| specification row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| PRBS7 errors through the channel | 0 over >= 127 bits | 0 of 128 | 0 of 128 | 0 of 128 | schematic, lane |
| eye at the DEMUX input, height | >= 80 mVppd at ss | 596.4 mV | 514.8 mV | 563.3 mV | schematic, lane |
| eye at the DEMUX input, width | >= 0.5 UI at ss | 0.833 UI | 0.820 UI | 0.826 UI | schematic, lane |
| energy per bit | <= 1.6 pJ/bit at tt (stretch 1.0) | 0.544 pJ/bit | 0.450 pJ/bit | 0.741 pJ/bit | schematic, lane |
| interpolator worst step | <= 4.5 ps | 2.388 ps | 2.368 ps | 2.615 ps | schematic, pi |
| interpolator least step (monotonic) | >= 0 ps | 1.393 ps | 1.588 ps | 1.348 ps | schematic, pi |
| model against transistors, eye height | <= 20 % | 3.03 % | 2.76 % | 1.36 % | model and schematic, lane |
| model against transistors, eye width | <= 20 % | 1.10 % | 2.71 % | 1.14 % | model and schematic, lane |
| timing margin at 1e-12, +-200 ppm, 0.01 UI rms | >= 0.15 UI at ss | 0.555 UI | 0.542 UI | 0.559 UI | model with the RTL, model |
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
| logic: worst setup and hold slack, kit's fast library, 5 % derate | >= 0 ns | 0.1941 ns, 0.0058 ns | | | routed layout, flow |

The term bench calibrates five times at each corner, each a transient of the replica and cal_cmp on
transistors followed by rx_termcal's search in Icarus: nominal, with the comparator's offset at +5
and -5 mV (a threshold shift on one input device), and with the transmitter's common mode at 0.50
and 0.60 V. Each side's resistance, pad pin to centre tap between the transmitter's two full
levels, is held to the row in every case. The return loss is that of a 100 Ohm differential port
into the pads at the nominal code, the first CTLE stage biased behind them. The stretch row to
10 GHz is missed at tt and ss: the pad and ESD capacitance alone (200 fF a side times cscale)
leaves 10.5 dB at 10 GHz at tt and 9.7 dB at ss.

The model's eye is read, as the transistors' is, on the lane's own 128 bits through the model's
response: an entry for each history of three bits and linear cursors beyond, at 64 phases a UI,
fitted by least squares on the front end's PRBS7 run through the channel at the corner and averaged
by the sampler's measured window (model/README.md; design review R24). On a PRBS15 stretch that the
fit never saw, the model bench at tt puts the model's width within 1.72 % of the transistors'.
The timing margin is the width, at 1e-12, of the bathtub of the worst data sampler against an offset
added to the sampling positions that the RTL's loop held over about 1650 words after lock; the
decision band is 3 sigma of the sampler's offset plus its sensitivity (+-9.7 mV tt, +-11.1 mV ss,
+-9.1 mV ff). doc/datasheet.md (Timing budget) re-derives the plan's timing budget from the runs:
the sampler's aperture, 22 to 40 ps from 10 to 90 % at tt, ss and ff (0.35 to 0.64 UI, against the
plan's 0.03 UI), is carried in the model's window kernel and takes 0.009 to 0.042 UI off the width
of the model's eye at the band; the terms no longer sum to the margin the model computes.
The slow corner's bathtub, doc/bathtub_ss.png, comes from `python3 benches/lane.py --corner ss
--stop model --bathtub doc/bathtub_ss.png` at commit b230063 (0.455 UI then, on the lone-bit
model before the CTLE's degeneration code; 0.542 UI in the run above, on the fitted response and the
third review's front end; the
model bench draws it now, `python3
benches/model_bench.py --corner ss --bathtub PATH`), and the loop's acquisition and a wake on the
typical corner's case, doc/training_trace.png, from `python3 benches/logic.py --plot
doc/training_trace.png` at commit b340ccb. The eye at the DEMUX input at tt, doc/eye_tt.png, comes
from `python3 benches/lane.py --corner tt --plot doc/eye_tt.png` on the tree of 953c8ad
(schematic, 128 bits at the logic's code 13 of that tree; 482.5 mV, 0.846 UI; the run above, at
code 13 and the third review's front end, gives 596.4 mV and 0.833 UI). The routed logic,
doc/rx_logic_routed.png, is the flow's own picture from a flow bench run on the tree of 1ee6554.

Figures behind those rows, from the same runs:

| figure | tt | ss | ff | source, bench |
|---|---|---|---|---|
| interpolator code the logic found at 0 ppm, mean code once locked | 13 (13.00) | 5 (5.00) | 50 (49.51) | model with the RTL, lane |
| trim and CTLE codes the logic set on the model's replica data | 7, 1 | 2, 0 | 13, 3 | model with the RTL, lane |
| edge samplers' early/late balance at that code, on transistors (own row edge_balance) | 0.469 | 0.469 | 0.484 | schematic, lane |
| data-to-edge gap, rank setup before ck2 falls | 0.502 UI, 192.2 ps | 0.498 UI, 172.0 ps | 0.499 UI, 203.6 ps | schematic, lane |
| code wander once locked, +200 / -200 ppm (peak to peak) | 3.66 / 3.79 codes | 3.09 / 3.28 codes | 3.92 / 3.99 codes | model with the RTL, model |
| CTLE pair peaking at 8 GHz over DC, at the logic's CTLE code (own window 12 to 16 dB) | 14.39 dB | 13.32 dB | 15.58 dB | schematic, lane |
| termination at the logic's trim code, +-50 mV about the centre tap (DC run), p and n | 49.03, 49.17 Ohm | 49.13, 49.39 Ohm | 49.99, 50.03 Ohm | schematic, lane |
| calibration comparator offset, mean + 3 sigma, 40 seeds (own row, <= 5 mV) | 3.58 mV | | | schematic, offset |
| sampler switching point from the sweeps' latch clock crossing through the channel, data and edge side, on the model's response (on the input itself) | 2.40, 2.00 ps (-0.22, -0.75) | 0.32, 0.24 ps (-2.81, -2.43) | 1.93, 1.33 ps (0.47, -0.29) | schematic and model, lane |
| least tail headroom (VDS less VDSAT) over input common modes of 0.50, 0.55 and 0.60 V, sampler hold swing | 117.8 mV, 363.2 mV | 75.4 mV, 359.6 mV | 127.2 mV, 368.7 mV | schematic, op |
| I-to-Q gap error against 0.5 UI, duty-cycle error | 0.059 ps, 0.99 ps | 0.208 ps, 1.60 ps | 0.075 ps, 1.34 ps | schematic, pi |
| channel fit's DC current against the ladder's | 9.7255 mA against 9.7255 mA | | | model of the board, channel |
| slice current in idle (own rows, <= 0.5 mA at tt and <= 5 % of active), and before it with no data | 83.2 uA (0.68 %), 12.26 mA | 104.8 uA (0.98 %), 10.65 mA | 101.9 uA (0.64 %), 15.96 mA | schematic, idle |
| bias wake and clock wake after an idle | 3.372 ns, 0.722 ns | 4.678 ns, 0.770 ns | 2.303 ns, 0.567 ns | schematic, idle (the model's wake case takes both) |
| phase after a wake less before the idle on the logic's held code (own row, <= 1 ps); DEMUX rotation (own row, 0 UI); outputs broken across the idle in automatic mode (own row, 0) | 0.000 ps; 0; 0 | 0.000 ps; 0; 0 | 0.000 ps; 0; 0 | schematic and RTL, idle |
| logic power, the flow's estimate at default activity | 1.220 mW at the kit's slow library, 1.950 mW at its fast one | | | routed layout, flow |
| a fresh vector fit's S21 against the committed fit's, 10 MHz to 16 GHz (own row, <= 0.1 %) | 0 % | | | model of the board, channel |
| antenna violations after detailed routing (own row, 0) | 0, with no antenna rule in the kit's LEFs to count against | | | routed layout, flow |

The loop locks where the model says (design review R24 to R27), by three rows of the project's
own, read by the lane bench at each corner from the runs it already makes:

| own row | limit | tt | ss | ff | source, bench |
|---|---|---|---|---|---|
| lock_code_error: the logic's code on the model against the code that centres the data samplers between the crossings of the lane's own DEMUX input | <= 1 code | 0 (13 against 45, modulo 32) | 0 (5 against 37) | 1 (50 against 17) | model with the RTL and schematic, lane |
| edge_balance: the edge DEMUX's share of transitions read late at that code | 0.25 to 0.75 | 0.469 | 0.469 | 0.484 | schematic, lane |
| model_width_close: the model's eye width against the transistors' | <= 5 % | 1.10 % | 2.71 % | 1.14 % | model and schematic, lane |

The model bench prints twice the distance from the lock point to the nearer wall of the 1e-12
opening beside the timing margin (R27): 0.519, 0.512 and 0.546 UI at tt, ss and ff, against timing margins of 0.555, 0.542 and 0.559 UI.

The switching points are taken through the channel (R26): a run of the front end on PRBS7 through
the board with both DEMUX sides behind it, the edge side at the code that the fit run's eye puts on
the crossings and the data side 16 codes (half a UI) later, with the transmitter's UI longer by
0.1875 ps so that the crossings slide 24 ps past the samplers over the 128 bits read. Each side's
switching point is the offset from the clock sweeps' latch clock crossings at which the model,
reading its own response on the run's bits, calls as many transitions early and late against the
samplers as they do; it takes in the run's clocks crossing 0.50 to 0.72 ps after the sweeps' (its
step control and pulse sources are the lane deck's), the fit run's stand-in load for the DEMUX, and
the sampler's decision on more than a sign at one instant (doc/design-notes.md, Model and block
runs). The run replaces the steep-step sweep straight into the pads, which left the edge samplers
3.0 ps (ss) and at least 5.5 ps (ff) late and the balance at 0.969 and 1.000.

### The third review's repairs against the run before

The circuits changed between the clean-clone runs of 72e30d9 and 6defdca (design review R28 to R33,
R44; doc/design-notes.md, third review): every CTLE and post-amplifier tail runs on vbl, the second
CTLE stage's and the post-amplifier's pairs have 320 fins and the second stage's degeneration is
460 Ohm (R30, R31); clk_buf4 holds its four outputs low in idle and loads k0 as k180, and the
dividers' latches turn their q-side load off in reset (R28). Both runs are schematic, from
`signoff run` in `.ci/run`.

| figure | limit | tt, before -> after | ss | ff |
|---|---|---|---|---|
| eye at the DEMUX input (lane) | >= 80 mV, >= 0.5 UI at ss | 478.3 mV, 0.843 UI -> 596.4 mV, 0.833 UI | 391.7 mV, 0.861 UI -> 514.8 mV, 0.820 UI | 429.1 mV, 0.830 UI -> 563.3 mV, 0.826 UI |
| model's eye width against the transistors' (lane) | <= 5 % (own) | 0.97 -> 1.10 % | 0.58 -> 2.71 % | 0.81 -> 1.14 % |
| timing margin (model) | >= 0.15 UI at ss | 0.552 -> 0.555 UI | 0.557 -> 0.542 UI | 0.548 -> 0.559 UI |
| least tail headroom (op; after: over 0.50, 0.55 and 0.60 V input common mode) | >= 0 mV (own) | 113.5 -> 117.8 mV | 43.6 -> 75.4 mV | 119.8 -> 127.2 mV |
| CTLE pair peaking at 8 GHz at the logic's code (lane) | 12 to 16 dB (own window) | 14.01 -> 14.39 dB | 12.58 -> 13.32 dB | 15.39 -> 15.58 dB |
| slice current in idle, share of active (idle) | <= 0.5 mA at tt, <= 5 % (own) | 4.02 mA, 32.7 % -> 83.2 uA, 0.68 % | 2.76 mA, 26.2 % -> 104.8 uA, 0.98 % | 5.63 mA, 35.2 % -> 101.9 uA, 0.64 % |

The idle figures before come from a run of the idle bench on the tree of 9087a43 at tt and from the
clean-clone run of 1ee6554 at ss and ff (the bench then printed no share; the share is the idle
current over the active current it printed). At the crossed corners
(a) to (e) the CTLE pair holds 12.44 dB (d) to 15.19 dB (e) and the front end's tails at least
45.8 mV at the three common modes (the interpolator units 9.1 mV at (d)); the model's timing margin
is 0.545 UI at (d) and 0.532 UI at (e), its wake 59 and 35 words, and the whole transistor lane at
(d) gives 0 errors of 128 with an eye of 337.7 mV and 0.850 UI at the DEMUX input, the model within
2.66 and 2.76 % of it (doc/crossed-corners.md, runs on the tree of dea355a, outside CI). The
CTLE's code was not extended: the top step was placed again (460 Ohm), since ff and (b) to (d)
calibrate to the same trim codes and the logic could not choose between more codes there; the
margins at the window's ends are thin (0.44 dB at (d), 0.42 dB at ff).

### Outside CI

**The loop closed on transistors** (`make closedloop CORNER=ss|ff`, design review R25): rx_logic
runs in Icarus inside ngspice's d_cosim with the whole transistor lane, released 6 codes above the
logic's code on the model, and the code is recorded against the word until lock, then the words
are compared. At ss, on the present model (`python3 -u benches/closedloop.py --corner ss --params
PATH`, PATH the lane bench's parameter file of that tree, tree d091eb3, schematic, one core,
7843 CPU-s), the logic's code is 5; released at 11, the loop took the same steps as the model's own
release case (11, 3, 7, 5, 3, 4), locked after 25 word clocks at code 4, one code below the
logic's code, and compared 10 words after lock with 0 errors in 320 bits against the sent PRBS7
and 0 of the checker's (doc/closedloop.png). An earlier run released at 12 from the code 6 of the
model of that day (tree fcd563e) locked at codes 3 and 4. At ff the deck first stopped at
80.195 ns; with the smooth bench clocks it runs on (doc/design-notes.md). Released at 61, 6 above
the old model's code 55 (tree b35b742, 6225 CPU-s), the loop stepped 53, 45, 49, 47 and locked at
48 after 25 word clocks, with 0 errors in 320 bits: one code below the present model's code 49,
7 below the old model's 55 (whose own release case settled at 56). The ff run's release was not
redone from 49; its steps and lock do not depend on the model. doc/closedloop.png draws both runs
(the ff panel's dotted line is the old code 55, as that run recorded it).

**A second board** of the project's own design (125.6 mm trace, 3.6 mm via stubs, 15.99 dB at
8 GHz, the stubs' notch at 10.4 GHz; `make board2 CORNER=...`, channel/README.md): the lane on
transistors gives 0 errors of 128 at tt, ss and ff (eyes 371.8, 297.2 and 316.7 mV, 0.408, 0.436
and 0.385 UI; schematic, trees 0a254be and e387410), but the model built from that board's own
block runs misses the width by 41.2, 35.0 and 50.5 %, against the 5 % it holds on the first board.
The board's echo returns about 27 UI after the main cursor, past the fit's 24 bits of memory (40
bits bring 22.0, 16.3 and 25.8 %), and the front end, over-equalised on this board at the trim's
CTLE code, runs in large signal, where a table of three bits and linear cursors leaves 20 to 31 mV
rms. It stands in signoff/pending.

Each block's shortest bench (op, pi, frontend, demux, term, rl and offset) also ran once at the
crossings (a) to (e) of the specification's ranges, by `make crossed`, on the working tree that
became commit e4a7b98 (schematic). No figure missed a row's limit there. After the third review's
front-end repairs the benches they move, op, frontend and rl, ran again at (a) to (e)
(`python3 benches/crossed.py --jobs 2 --benches op frontend rl --keep ...` on a17aee5, its circuits
and benches unchanged since; schematic); the other sections are kept from the earlier run and
marked so. The least margins now are the interpolator's tail headroom at (d), 9.1 mV (the front
end's own tails at least 45.8 mV at every common mode of 0.50 to 0.60 V), the return loss at (e),
10.85 dB, and the termination at (a) with +5 mV of comparator offset, 53.38 Ohm (earlier run); the
CTLE pair's peaking lies between 12.44 dB (d) and 15.19 dB (e), and the front end's eye at (d)
is 347.3 mV (203.2 mV before). doc/crossed-corners.md has every figure.

The transmitter sets the receiver's input common mode, 0.50 to 0.60 V. `make cmrange` on the same
tree gave front-end eyes at the post-amplifier of 440.3, 392.3 and 312.4 mV (0.832, 0.842 and 0.842
UI) at 0.50, 0.55 and 0.60 V at ss, and 450.9, 433.2 and 402.5 mV (0.825, 0.826 and 0.833 UI) at ff
(schematic, 127 bits through the channel, trim nearest 50 Ohm at each common mode). After the third review's
front-end repairs the same target on e811844 gave 554.7, 514.2 and 441.1 mV (0.793, 0.805 and 0.806
UI) at ss and 577.7, 568.0 and 545.9 mV (0.818, 0.820 and 0.827 UI) at ff. A combined case is stated in doc/datasheet.md as
a limit of this release: at ss a 0.50 V common mode together with -5 mV of comparator offset
(4.2 sigma) leaves no code below the replica's trip. The first CTLE stage's tail, 24 mV short of
saturation at (d) with a 0.50 V common mode before, now holds 50.1 mV there (op bench).

On ASAP7 nothing analog is drawn, so the wire-load report stands in for a layout step: `make
wireload` ran every bench at every corner it runs at with 0.3 fF on every local net, against the
estimated 0.15 fF of the clean-clone run of 570fa07 (doc/wire-loads.md, schematic). Every row met
there stays met, and no margin shrinks by more than 4 % of itself: the return loss falls by 0.03
to 0.07 dB (10.94 dB at ss), the slow corner's eye loses 0.4 mV (392.9 mV), the energy rises to
0.548 pJ/bit, and the termination and the interpolator steps barely move. The doubled
runs were made on the trees of commits e4a7b98 to 9d27181, whose benches differ only in the digits
of the decks' stop times; the lane at ss failed its end check on that rounding (doc/design-notes.md)
and was run again after the fix. The report was written from those runs at f5909b3.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines.
`signoff run signoff/rx.toml` runs every bench at the typical, slow and fast corners and holds each
figure to the specification's limits (signoff/rx.limits.toml, an equal copy of the locked file).
Only a last line of SIGNOFF PASS is signed off. A row that is not met, or a part of the
specification not built yet, would stand in signoff/pending with its reason (the verdict is then
SIGNOFF OPEN), and CI prints that list. A stretch row is printed and gates nothing.

The last release was checked by `signoff run signoff/rx.toml --release` on a clean clone of commit
190af62 (after `make setup tools build`, 8 cores): SIGNOFF PASS with the release bars, 32 of 32
rows and four of four faults, in 57 min 16 s; the one stretch row missed (return loss to 10 GHz at
tt and ss) is printed as a note. Later releases added rows of the project's own: channel_refit and
flow_antennas, then lock_code_error, edge_balance and model_width_close (above), with a fifth
planted fault, the lone bit's pulse put back in the model, which model_width_close catches (10.82 %
at tt in the run of 6defdca; the loop still locks within a code with it, doc/design-notes.md), then
idle_current, idle_share and idle_phase_rotation with a sixth, the wake advance dropped in rx_cdr,
which idle_codes_kept catches (one output broken at tt). signoff/pending holds the items that
signoff does not judge: CI's CPU (below), the model on the second board, the interpolator's
unequal steering, clk_buf's duty cycle at (e), and the sampler's offset at (b) to (d).

## Commands

Both commands work on a fresh clone and do their own set-up (the Python packages of
requirements.txt through pip, cocotb among them; ngspice 45 with OSDI, the ASAP7 models in $PDK_ROOT,
Icarus Verilog 13, Verilator, Yosys, OpenROAD with its stock flow in $FLOW_HOME, KLayout and signoff
come with the machine, and the Makefile stops at once if one is missing).

| command | what it does |
|---|---|
| `make lane` | the main job: block runs, the model, the logic trained on it, then the whole lane on transistors at tt on the logic's code (`CORNER=ss` or `ff` for the others), printing its figures |
| `make test` | the tests: rebuilds the generated files, runs pytest and `signoff run signoff/rx.toml` whole, prints signoff/pending, and fails on anything but SIGNOFF PASS or OPEN |

`.ci/run` calls `make test` and prints the run's CPU time at its end. While designing, one bench at
one corner runs as `signoff sim signoff/rx.toml BENCH --corner tt`. Other targets: `make model`
(the model bench at `CORNER`), `make logic` (the logic bench), `make op` (operating points),
`make pi`, `make channel`, `make flow` (rx_logic through the stock OpenROAD flow, which also
redraws doc/rx_logic_routed.png), and `make case`, which regenerates the logic bench's parameter case
tests/cases/model_tt.json from the typical corner's block runs.

Three targets run outside CI and record their results. `make crossed` runs each block's shortest
bench at the crossings (a) to (e) of the specification's ranges into doc/crossed-corners.md,
`make wireload` runs every bench at every corner with the wire load on each local net doubled into
doc/wire-loads.md (with `ESTIMATED=build/signoff/rx/report.json` the estimated column comes from a
whole sign-off run), and `make cmrange` runs the front end at transmitter common modes of 0.50,
0.55 and 0.60 V at ss and ff.

### CI's cost

The clean-clone run of 6defdca (empty HOME, 8 cores, `signoff run -j 8`) met 40 of 40 rows after
663 pytest tests and caught five of the six planted faults; the sixth, the CTLE's capacitor, did
not apply (its patch held lines from before the third review's repairs) and the run ended SIGNOFF
FAIL at the faults check alone. The patch was renewed on the present lines and caught at ss by the
model bench on a patched copy (timing margin 0 UI; doc/design-notes.md). The run took 59 min 46 s
and 245.6 CPU-minutes (4.09 CPU-hours, user and system, printed at the end of `.ci/run`), against
279.3 for the run of 72e30d9; a helper's runs held up to 3 of the 8 cores for part of it. Each
bench's CPU, from the `cpu_s` it prints (its own process and every run it waited for):

| bench | tt | ss | ff | fault | sum |
|---|---|---|---|---|---|
| lane | 1101 | 1051 | 1118 | 477 (ff, model_lone_bit_pulse), 476 (ss, model_lone_bit_pulse), 466 (tt, model_lone_bit_pulse) | 4689 |
| model | 63 | 31 | 33 |  | 127 |
| flow | 2233 |  |  | 2650 (tt, sdc_crossing_in_ns) | 4883 |
| idle | 395 | 364 | 425 | 364 (tt, cdr_drops_wake_advance) | 1548 |
| pi | 250 | 245 | 262 | 244 (ff, clk_pi_steer_swap), 212 (ss, clk_pi_steer_swap), 216 (tt, clk_pi_steer_swap) | 1429 |
| term | 294 | 273 | 308 |  | 875 |
| rl | 87 | 78 | 94 |  | 259 |
| offset | 383 |  |  |  | 383 |
| channel | 108 |  |  |  | 108 |
| logic | 41 |  |  | 34 (tt, termcal_keeps_last_code) | 75 |
| op | 9 | 7 | 9 |  | 26 |
| set-up, sizing tables, the channel's build, pytest and signoff's own work (the rest of the total) | | | | | 336 |
| total | | | | | 14737 (245.6 min, 4.09 CPU-hours) |

The CTLE fault, not run there, took 379 CPU-s in the run of 72e30d9. Against that run the lane's
deck starts its clocks while the first bits are in flight (about 8 % of the deck's iterations), the
idle bench's phase deck runs on the logic's codes at steps up to 5 ps (131 to 155 CPU-s against 92
at tt), and the wake-advance fault adds an idle run at tt. CI misses the 3.5 CPU-hours of the CI
budget (design review R37), and it stands in signoff/pending: the flow and its SDC fault take a
third of it. The whole-lane deck cost 2.04, 1.91 and 2.08 CPU-s a bit at tt, ss and ff (228 bits launched; 2.78, 2.72 and 3.01 in the run of 72e30d9, on a more loaded machine).
Each bench's time limit in signoff/rx.toml is 1.5 times its CPU at its worst corner, as a 2-core
host that gives it one core would need.

Issue 14's cuts of CI's CPU held each figure of the clean-clone run of 1ee6554 to a tolerance, in
the run of 30c9d4c (since then the lane's figures moved with the logic's codes, and the model's with
its response and switching points, as the tables above give them):

| figure | 1ee6554 (tt, ss, ff) | 30c9d4c | held to |
|---|---|---|---|
| eye height | 484.8, 393.3, 432.3 mV | 482.5, 391.8, 429.8 mV | 1 % |
| eye width | 0.848, 0.862, 0.826 UI | 0.846, 0.860, 0.823 UI | 0.005 UI |
| energy | 0.544, 0.446, 0.746 pJ/bit | the same | 1 % |
| interpolator worst and least step | 2.383, 2.356, 2.631; 1.419, 1.586, 1.383 ps | 2.388, 2.364, 2.615; 1.393, 1.588, 1.348 ps | 0.05 ps |
| I-to-Q gap and duty-cycle error | 0.076, 0.215, 0.057; 1.04, 1.54, 1.45 ps | 0.063, 0.208, 0.075; 0.99, 1.60, 1.34 ps | 0.05 ps and 0.15 ps |
| model against transistors, height and width | 3.45, 3.79, 3.24; 10.71, 5.96, 11.89 % | 3.08, 3.62, 2.78; 11.03, 6.10, 12.19 % | 0.5 points |
| timing margin | 0.546, 0.452, 0.554 UI | 0.545, 0.447, 0.554 UI | 0.01 UI |
| code wander at +200 / -200 ppm | 3.81/3.46, 3.75/3.21, 3.89/3.71 codes | 3.68/3.83, 3.85/3.28, 3.86/3.48 codes | 0.5 codes |
| wake words, logic bench, codes found, trim and CTLE codes, balance, switching point, CTLE peaking | as in the tables | the same | the same |
| data-to-edge gap, rank setup | 0.500, 0.500, 0.500 UI; 197.1, 177.4, 208.7 ps | 0.502, 0.502, 0.497 UI; 196.6, 177.4, 207.4 ps | 0.005 UI, 2 ps |
| bias and clock wake | 3.365, 4.677, 2.289; 0.720, 0.765, 0.565 ns | 3.365, 4.677, 2.289; 0.719, 0.763, 0.563 ns | 1 % |
| termination, return loss, offsets, headroom, hold swing, channel, idle currents, flow | as in the tables | the same | the same |

## Repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written `.subckt`s; clk_div2, demux4 and rx_slice are levels of instances and wire loads |
| sizing/ | gm/ID and delay table generators and their tables |
| channel/ | the board channel generator, its RLGC ladder, vector-fit model and Touchstone file |
| flow/ | rx_logic's flow configuration, its SDC and the flow's hook script |
| benches/ | the command benches (lane.py, model_bench.py, logic, flow, idle, op, pi, term, rl, offset, channel), the block runs that the lane and model benches share (blockruns.py, kept under build/blockruns), the blocks' own runs, and the crossed-corner and wire-load scripts; benches/lib/ holds the measurement library (spice.py, measure.py, prbs.py, clocks.py) and the whole slice's deck parts (decks.py); benches/logic_tb/ holds the cocotb test and the Icarus reset test |
| model/ | the statistical and bit-level model and its parameter file's format |
| rtl/ | rx_logic and its modules, SystemVerilog |
| tests/ | pytest known-answer tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, design review, design notes, review status, the logic's description, the crossed-corner and wire-load reports, plots |
