# Design notes

Each entry is a failure met while building waldmx: what failed, its cause, its fix, and the run
that shows it. Figures are schematic unless named otherwise. The figures of earlier clean-clone
runs, and how they moved, are gathered at the end.

## Measurements

**Eye search window.** A lag off by one bit made the eye measurement report a closed eye. The real
eye sat one UI away, at the edge of the searched range (-0.5 to 1.5 UI). The search now spans -1 to
2 UI, so height and width stay correct and only the reported phase moves.

## Sizing tables

**Latch regeneration with heavy loads.** The regeneration measurement of a 4-fin cross pair with 4
fins of PMOS triode load found no crossing, because with that load the loop gain is below one and
a kick decays. The table covers 1 to 3 load fins per 4 pair fins, the latch's useful range.

**Shared clock driver in the latch bench.** Three latches on one 4-fin clock inverter (fanout 6)
read 9.2 ps clock-to-q instead of 8.4 ps, the bench's slow edge. Each latch now has its own
clock drivers at a fanout of 2.

**Measure on an expression.** `.meas ... when v(qb)-v(q)=...` failed with "no such vector", as
ngspice's measure takes no expression there. The difference is defined with `let` first.

## Channel

**Ladder accuracy.** 400 uniform RLGC sections gave 1.47 dB too much loss at 16 GHz, since lumped
cells add loss as the frequency nears their cutoff. 1500 cells of 0.24 mm lie within 0.17 dB of the
continuous line at 16 GHz (0.02 dB at 8 GHz).

**Ladder transient cost.** A 10 ns transient took 266 s with 13 Debye branches and 10 skin-effect
cells in every section. Seven of each, placed once every three LC cells, cut 6 ns to 94 s with no
visible change in loss.

**Vector fit would not converge.** The fit error stayed at 0.02 to 0.03 whatever the pole count,
and passivity enforcement diverged, because the delay taken out was the phase delay at the top of
the band, longer than the line's front delay. The front delay (from L and the high-frequency C) is
taken out instead, and 20 poles fit to 0.00002 dB.

**One delay line behind the whole fit.** A fit of the whole channel with one T line behind it was
1.1 dB off the ladder with the 200 fF pads, since the far stub's reflection would have to precede
the delay. Each via stub now sits at its own port and only the matched trace is fitted: 0.064 dB.

**Vector fitting import.** `skrf.VectorFitting` is not exported at the top level of scikit-rf 2.3;
the generator imports it from `skrf.vectorFitting`.

**The committed fit was not what the generator gives on another host (design review R36).** A
clean-clone CI on an AVX-512 host failed the rebuilt check on board.sp (a pole resistor of 20.73
against 20.37 Ohm, 254 lines differing). The fit's poles follow the host's floating point, not only
its BLAS, and are ill-conditioned one by one, while the fits agree within 0.0005 % in S21. Fix: the
fit's data are committed (channel/board_fit.csv), `make channel` writes board.sp from them without
fitting, and the channel bench holds a fresh fit's S21 to 0.1 % of the committed one's, 10 MHz to
16 GHz (row channel_refit). The refit moved no channel row (`signoff sim` channel at tt on
c496e32's tree against this change's: 15.994 dB, 0.0406 dB, 0.674 %). Trial outside CI on one
AVX-512 host (OpenBLAS 0.3.31, numpy 2.4.6, scikit-rf 2.3.0), refit_error_pct against the
committed fit:

| setting | refit_error_pct |
|---|---|
| host default (SkylakeX kernel), and one OpenBLAS thread | 0 % (the same bytes) |
| `OPENBLAS_CORETYPE=Haswell` | 0.000455 % |
| `OPENBLAS_CORETYPE=Prescott` | 0.000451 % |
| Haswell with numpy's AVX-512 code off (gives 1ee6554's board.sp byte for byte) | 0.000158 % |

The sizing tables and `make channel`'s files came out equal byte for byte under every setting. The
fresh fit costs the channel bench about 25 CPU-s.

## Front end

**Trim steps too large.** Binary-weighted legs gave steps of up to 5.2 % over 38 to 67 Ohm, as a
conductance linear in the code steps most at the high-resistance end. Fine legs tiered by code
range through a static decoder bring the largest step to 4.3 %.

**Code 0 too high at ss.** A nominal 38 Ohm code 0 read about 47 Ohm at ss, since the PMOS switch
grows 1.43 times there against the resistors' 1.2. The span is 36.9 to 68 Ohm with 35 % of each
leg in its switch: code 0 reads 45.5 Ohm at ss and code 15 54.4 Ohm at ff.

**Capacitance read three times too high.** A net named `pi` shadowed ngspice's constant inside
`.control` expressions. The bench computes in Python and uses no `pi` in `.control`.

**Second CTLE stage short of peaking at ss.** Stage 2 gave 6.1 dB at 8 GHz at ss, because the first
stage's output common mode falls to 0.44 V there (its constant-gm current stays flat when hot
while R grows 20 %) and starves the second stage's tail. The degeneration capacitor
went from 170 to 210 fF: 6.5 dB at ss. After later repairs the clean-clone run of 00ffe58 reads
5.75 dB for the second stage at ss at code 0 (as read in the fourth design review), and
rx_ctle's comment gives that figure.

**Post-amplifier gain at ss.** 62 Ohm of degeneration gave 4.5 dB at ss; 40 Ohm gives 6.1 dB at tt
and 5.2 dB at ss.

**Bias settling.** With 1 pF on vbn the bias took 15 ns to settle at ss against a 20 ns budget;
300 fF settles in 4.9 ns.

**Transmitter common mode.** At vdd - 0.3 V (0.365 V at ss) the first CTLE's tails left
saturation and its peaking at ss fell below 6 dB. The bench transmitter's open-circuit common mode
is 0.55 V at every corner.

## Clocks

**Uneven interpolator steps.** With 30 ps bench clock edges and no output capacitance the worst
step reached 7.3 ps: edges shorter than the I-to-Q spacing switch the summed currents in turn
instead of blending them. 50 ps ramps and 40 fF gave 2.4 ps at tt (30 ps edges still 3.4 ps at tt,
4.2 ps at ff). The outputs carry 60 fF since the 80-fin pairs of the second review's repairs.

**Clock buffer duty cycle.** ckp stayed high 64.3 ps of 125 ps with equal output fins; a p:n
ratio of 5:7 gives 62.4 ps.

**Clock buffer idle current.** clk_buf drew 120 uA in reset, its keepers fighting the second stage
(46 uA after a first fix). The first stage is cut off by a header and footer with its outputs held
opposite: 0.2 uA.

**Interpolator phases read too early.** A dwell of two periods a code showed a false 0.3 ps I-to-Q
gap error, as the buffer settles in about two periods. The bench dwells 2.5 periods and reads the
last crossing at least 1.45 periods after the code changes.

**Duty window at ff.** A 1.5-period window missed edge pairs at its boundary; it now pairs both
rise orders over 1.75 periods.

**CPU of the interpolator bench.** The bench cost 431 to 512 CPU-s a corner in the clean-clone run
of 1ee6554, and the steering fault repeats it. Its decks ran at a 1 ps step, and every trapezoid
corner of the bench clocks set a breakpoint after which ngspice restarts at a tenth of its step.
Fix: a 2 ps step and the same trapezoids as behavioural sources (13710 iterations against 27546 on
codes 0 to 21 at tt). `signoff sim signoff/rx.toml pi` on 68c04d2 (before) and 230ee8b (after),
a loaded host:

| corner | step_max_ps | step_min_ps | iq_gap_error_ps | duty_error_ps | cpu_s |
|---|---|---|---|---|---|
| tt | 2.383 → 2.388 | 1.419 → 1.393 | 0.076 → 0.063 | 1.036 → 0.987 | 536 → 303 |
| ss | 2.356 → 2.364 | 1.586 → 1.588 | 0.215 → 0.208 | 1.539 → 1.603 | 486 → 283 |
| ff | 2.631 → 2.615 | 1.383 → 1.348 | 0.057 → 0.075 | 1.454 → 1.337 | 566 → 306 |

Not taken: 3 ps (phases spread 0.27 ps) and one run instead of three (5 % saved, step_min_ps moved
0.02 ps). duty_error_ps still holds edges of the code step in its window (a 4-period dwell reads
0.59 ps at tt against 0.99), so it overstates the settled duty error.

**clk_buf's duty-cycle error was 2.39 ps at (e).** The interpolator's differential output holds its
duty within 0.04 ps at every code, but its common mode ripples at twice the clock: 3 mV at codes 8
and 24, 19 mV at code 16, where one pair carries all the current. Each side of clk_buf is
AC-coupled and self-biased at its own input's mean, so at code 16 the crossings lie 15 mV above it
and each side turns on its own: pip stays high 5.5 ps too long, in1p 7.6 ps. The second stage's
trip point (326 to 358 mV) follows the first stage's level and is not the cause. Cause: 1-fin
keepers too weak to turn the two sides together. Fix: keepers of 2 fins, and stage 2 at 5 fins so
that it still turns each side at ss (72 and 67 uA at s1's peaks against the keepers' 44 and 59 uA,
gmid_ss.csv). Pi bench, schematic, 00ffe58 against 9617c65, duty error at tt, ss, ff, (e), (d):
0.987, 1.604, 1.337, 2.391, 1.614 ps against 0.922, 1.414, 0.978, 1.313, 1.607 ps; clk_buf's delay
rose about 3 ps and its power from 0.150 to 0.183 mW at tt. Not taken: stage 2 at 3 fins ((e)
1.245 ps, ss 1.819 ps), at 4 fins ((e) 1.610, (d) 2.505 ps: the keeper nmos outdrove stage 2's pmos
after a code step), a cross-coupled pair on the first stage (it latched; step_min 0.936 ps), a
10 kOhm feedback resistor (no output crossing at ss). The earlier attempts, a 9-fin output n ((e)
1.56 ps, ss 2.98 ps) and a 14 kOhm resistor (no change), are those of 9d17983.

**The interpolator's two pairs were driven unlike.** Each unit's i-side steering gate came through
a 1-fin inverter and its q-side gate straight from pi_t, so codes 16 to 31 sat -0.31 to +0.17 ps off
codes 0 to 15 plus a quarter period (tt, 00ffe58). A second inverter before the q gate gave -0.07
to +0.14 ps at tt but at ss an I-to-Q gap of 0.902 ps and step_min 0.633 ps (the q gate then two
delays after pi_t, the i gate one: not shown by a run). Fix: an always-on 1-fin pass gate before
each q gate: -0.05 to +0.17, -0.17 to +0.19 and -0.07 to +0.15 ps at tt, ss, ff (pi bench,
schematic, 9617c65). The steering fault was renewed on these lines and now reruns at tt alone, on
the own row pi_monotonic_tt (step_min -2.382 ps on a patched copy of 9617c65, 222 CPU-s).

## Lane

**Switching-point sweep stopped at ss and ff.** The sweep asked for 8 crossings of each DEMUX
output, but with a UI only 0.5 ps longer than the clock's each sampler's output flips a handful of
times in 176 bits. It now needs two, and the lane prints the share of readings the fitted point
matches (`switching_match`).

**Lane too slow for CI.** A lane took about 31 minutes at tt (633 s of block runs, 1210 s of deck),
its block runs one 21 ns transient of all 64 codes. Four transients of 16 codes, each from its own
divider reset, three block runs at a time, brought the block runs to 263 s and the deck to 874 s
with the same codes; the pi bench's three transients moved its figures by 0.011 ps at most.

## Second review repairs

**Half current density did not cure R15.** At (d) tails at half the first stage's density were
still 18 mV (CTLE 2), 23 mV (post-amplifier) and 60 mV (interpolator) short, since their VDSAT fell
only from 0.21 to 0.16 V and the new mirror carried 7 to 13 % extra. vbl runs at a quarter of vbn's
density (2.5 uA a fin) with an 11-fin mirror, and the interpolator has 80-fin pairs and 48-fin
steering switches.

**A 96-fin interpolator pair made the steps uneven.** The worst step rose to 2.73 ps at tt, as a
wider pair switches more sharply and blends less. 80 fins and 60 fF give 2.38 ps.

**The second CTLE stage over-peaked once its tails were saturated.** It peaked 7.3 dB at ss instead
of 6.5 dB and the front end's eye narrowed from 0.791 to 0.765 UI. The stage took more degeneration,
500 Ohm then (460 Ohm since R31). This note once said 360 Ohm, which no netlist held (R33).

**The review's R17 fixes lower the hold swing.** 10-fin hold switches took the swing at (d) from 251
to 229 mV and 3-fin loads to 174 mV, since a stronger hold pulls the high output down with the low
one. 5-fin hold switches give 336 to 376 mV at every locked and crossed corner.

**Runs started together failed at random.** ngspice sometimes read a half-written `.spiceinit`
("Unknown model type bsimcmg_va"). benches/spice.py writes it, the corner headers and the leaf
netlists whole (a rename) and only when they change.

**The channel's fit leaked current at DC.** The fit drew 10.000 mA against the ladder's 9.726 mA,
since a matched two-port looks like 50 Ohm at DC whatever its S21. The trace's DC resistance sits in
two series resistors at the fit's ports, bypassed above 10 MHz (unbypassed they doubled the error
against the ladder to 0.082 dB), and the lowest real pole's residue holds the fit to 1 at 0 Hz.

## Third review: sampler figures and device comments

**Device comments that the runs contradicted (design review R33).** demux4's output latches, the
cross pair's weight and 3 sigma figures in cml_latch, and clk_pi's output capacitor carried figures
of earlier runs, and no bench printed demux4's output levels. The demux bench's chain check now
prints them (known-answer test in tests/test_blocks.py), and each comment gives a bench's figure:
0.14 to 0.16 V at the end of track and 0.16 to 0.22 V in hold (`python3 benches/demux.py --corner C
chain`, trees ade71d2 and 1739b11), a cross-pair weight of 0.22 to 0.23 at tt, ss, ff and 0.20 to
0.31 at (a) to (e), 3 sigma 8.7, 9.1 and 8.6 mV (tree 9087a43), and clk_pi's 60 fF, about 10 ps.
term_replica's switches and legs carry rx_term's size over four and their share of each leg.

**Comments contradicted again (fourth design review).** rx_ctle's degeneration capacitor claimed 6
dB or more at 8 GHz at ss, rank2's header 28.9 to 56.3 ps, clk_buf4's noup90 falling phases within
0.3 ps, and the README's diagram vbn for the first CTLE stage and an aperture of 22 to 40 ps. Cause,
as for R33: each figure came from an earlier run or another load (rank2's from the chain run's, the
phases' from the buffer's outputs) and was not read again. Fix: each now gives the clean-clone run
of 00ffe58 as the fourth review read it: 5.75 dB for the second stage at ss at code 0, 32.4 to 62.1
ps at the lane's loads, the samplers' instants 0.89 ps apart at ss, every CTLE tail on vbl (vbn
feeds term_replica alone), and 42.0 ps at ss. Open: clk_buf's nckp_n, "evens the rise and fall",
against 6.83 and 4.14 ps at tt.

**The sampler's offset is over its budget at (b) to (d) (design review R32).** The 40-seed offset
bench reads 3 sigma 10.2 to 10.5 mV at (b) to (d) against the 10 mV the decision band budgets
(doc/crossed-corners.md). The cross pair's weight is highest with fast hot devices and the lowest
input common mode, and the block runs' device weights read 0.6 to 1.3 mV under the 40 seeds. Not
mended, as the row (40 mV at tt) is met; in signoff/pending.

**The sampler's aperture is not the budget's 0.03 UI (design review R32).** The window run
(benches/demux.py aperture, 40 mV steps, tree 9087a43) gives 30, 40 and 22 ps from 10 to 90 % at tt,
ss and ff and 20 to 38 ps at (a) to (e), its 90 % point 2.3 to 2.6 ps after the clock crossing and
its 10 % point moving with device speed. The model reads the response averaged by the measured
window, so the aperture is in its eye. Fix: the budget re-derived in doc/datasheet.md (Timing
budget), the kernel taking 0.018, 0.042 and 0.009 UI off the eye's width at the band.

## Third review repairs

**Tail headroom at (d) with a 0.50 V input common mode (R30, R44).** The op bench read the first
CTLE stage's tail 24.1 mV short at (d) and 0.50 V and the post-amplifier's 0.7 mV over (`python3
benches/op.py --corner d`, tree 746a0fb). Cause: CTLE 1 ran on vbn at 12.5 uA a fin (VDSAT 0.212 V),
and the 160-fin pairs of CTLE 2 and the post-amplifier at 7 to 7.6 uA a fin needed 0.32 to 0.33 V of
VGS. A bias I = dV/R changes the current, not these densities. Candidates, op runs at (d) on copies
of 746a0fb's tree, headroom in mV at 0.50 / 0.55 / 0.60 V:

| candidate | CTLE 1 | CTLE 2 | post-amp |
|---|---|---|---|
| as built (vbn, 86 fins; pairs 160) | -24.1 / 15.4 / 55.0 | 23.3 / 13.7 / 7.4 | 0.7 / 3.4 / 5.4 |
| CTLE 1 on vbl, 344 fins | 42.2 / 83.1 / 122.2 | -3.5 / -9.7 / -13.8 | 9.5 / 12.2 / 14.1 |
| as above, pairs 240 fins | 42.2 / 83.1 / 122.2 | 28.9 / 21.8 / 17.1 | 32.1 / 34.2 / 35.6 |
| as above, pairs 320 fins | 42.2 / 83.1 / 122.2 | 49.9 / 42.4 / 37.4 | 48.2 / 49.8 / 51.0 |
| CTLE 1 on vbl, 300 fins; pairs 240 | 56.8 / 99.6 / 141.2 | 50.7 / 45.0 / 41.0 | 27.1 / 28.3 / 29.2 |
| CTLE 1 on vbl, 300 fins; pairs 320 | 56.8 / 99.6 / 141.2 | 72.5 / 66.6 / 62.5 | 44.0 / 45.0 / 45.7 |
| CTLE 1 on vbl, 320 fins; pairs 280 | 50.1 / 92.0 / 132.6 | 52.4 / 45.9 / 41.5 | 38.2 / 39.6 / 40.6 |
| CTLE 1 on vbl, 320 fins; pairs 320 (built) | 50.1 / 92.0 / 132.6 | 62.1 / 55.5 / 51.0 | 45.8 / 47.1 / 48.0 |

344 fins put 1.24 mA into CTLE 1 at (d) and starved CTLE 2. Fix: every front-end tail on vbl (CTLE
1 320 fins) and the CTLE 2 and post-amplifier pairs at 320 fins. The front-end tails hold at least
45.8 mV at every locked and crossed corner and common mode; the least of all tails is the
interpolator's 9.1 mV at (d). The pair's peaking at (d), code 3, rose from 10.65 to 12.89 dB.

**The CTLE's top code over-peaked at ff once the pairs were wider (R31).** With R30's pairs the top
code gave 12.89 dB at (d) but 16.14 dB at ff (`python3 benches/frontend.py --corner C --peaking`).
ff, (b), (c) and (d) all calibrate to trim 12 to 13 and get one code, and the devices spread the
pair 3.3 dB across them, so a further code bit could not be chosen there. Fix: the second stage's
degeneration from 500 to 460 Ohm: 12.44 dB at (d), 15.58 dB at ff (450 Ohm gave 12.32 and 15.43,
470 Ohm 12.55 and 15.72 dB).

## Model and block runs

**Bit slips at code wraps.** Samples placed at the code's phase modulo a UI dropped or repeated a
bit at a wrap. The sampler accumulates the shortest signed phase change between codes.

**Bathtub spread over a UI.** Positions straddling the window's edge were labelled against
different bits. The bathtub first brings them within half a UI of their circular mean.

**Wrong known answer for the jitter bathtub.** A test expected 2 x 7.034 sigma at 1e-12, but with
random data only half the wall crossings are errors, so a wall costs Q^-1(2e-12) = 6.937 sigma.

**Code phases read before they settled.** The sweep read each code 1.25 UI after its step, while
the latch clocks take 3.5 UI at tt and 3.8 UI at ss to settle (overshoot up to 1.3 ps at ss). The
sweep dwells 8 UI and fails when the settling is not seen; 7 UI failed at ss.

**The lone-bit pulse overstates the eye width.** The lone bit peaks at 546 mV at tt, past the
post-amplifier's linear range, so the pulse's superposition gave 0.924 UI against 0.816 UI on
transistors (0.877 against 0.794 at ss). Mended by the fitted response (R24, below).

**CPU of the block runs.** With the edge side, an 8 UI dwell and two sampler runs the block runs
cost 1842 CPU-s at tt against 980. The edge side's phases are the data side's plus half a UI within
0.02 ps (`benches/lane.py --edge-side`), the model bench leaves out the switching sweep and the
front end's PRBS run, and the aperture grid is 2 ps: 778 CPU-s at ss for the model bench.

**The block runs still cost 1100 to 1650 CPU-s a corner.** (68c04d2 and c496e32.) Causes from
ngspice's counts: 36 ns of the whole clock chain in the sweeps, rank2's full 748 devices where only
its clock section loads a latch clock, breakpoints at every bench-clock corner, 0.5 ps sampler
decks, and the wake deck running the whole chain through the bias wait. Fixes: codes 32 to 63 taken
as codes 0 to 31 plus a UI (within 0.010 ps), rank2's clock section alone, behavioural bench clocks,
2 ps pulse and sampler decks with coarse-then-fine searches, the wake's bias on a reduced deck. A
release of the dividers 0.3 ns after that deck's operating point started them an 8 GHz period late
at ff (clock wake 0.688 ns against 0.565 ns), so they are released 1 ns later. The switching sweep
stays at 1 ps (2 ps moved its point 0.375 ps at ff and the code from 55 to 56).
Every block figure and the model's held their tolerances (phases 0.15 ps of 0.3, timing margin
0.0053 UI of 0.01, the codes the same). The model bench's block runs then cost 345, 324 and 365
CPU-s at tt, ss and ff.

**The whole-lane deck cost 5.7 CPU-s a bit, and a second front-end deck placed its eye.** c496e32's
tt deck at `.tran 1p` took 1375 CPU-s for 242 bits, plus an 89 CPU-s front-end deck for the eye.
Causes: no largest step (ngspice holds the 1 ps output step), a third of the points after bench
clock corners, settling bits that counted the channel's flight twice, and a long pipeline. Fix: a
5 ps largest step and reltol 2e-3, 40 bits before the compared ones, the front end's eye read from
the lane's own dp-dn. 613 to 700 CPU-s for 228 bits at tt, ss and ff, the figures within 0.6 % and
0.002 UI of 1ee6554's run. Not met then: the 2.5 CPU-s a bit asked (2.7 to 3.1). Not taken:
reltol 3e-3 (divider gap moved 0.0054 UI) and behavioural bench clocks (rank setup moved 3.5 ps).

**Codes 16 to 31 are not codes 0 to 15 a quarter period later.** One sweep of codes 0 to 15 would
have saved the other (71 to 105 CPU-s a corner), but codes 16 to 31 lie off codes 0 to 15 plus half
a UI by up to 0.21, 0.14 and 0.27 ps at tt, ss and ff (model bench, d821176). Cause: each unit's
i-side steering gate is driven through its 1-fin inverter, the q side straight from pi_t; with both
from ideal sources codes 8 and 24 lay half a UI apart within 0.002 ps. The two sweeps stay, and the
unequal steering stands in signoff/pending.

**The lone bit's superposition put the model's crossings late (design review R24).** The model's
eye was 10.7 % (tt) and 11.9 % (ff) wider than the transistors', and the edge samplers read late on
transistors (balance 0.781 at ss, 1.000 at ff). Fix: a response with an entry for each history of
three bits and linear cursors beyond, fitted by least squares at 64 phases a UI on the front end's
own PRBS7 run (model/response.py). Width within 0.64, 0.57 and 1.64 % at tt, ss and ff (lane bench,
94e07fc), and 1.00 % on a PRBS15 stretch the fit never saw.

**Windows centred on the eye left the earliest crossings late.** With each bit's window centred on
the eye middle the model's eye came 4.2 % wide at tt (0.871 against 0.836 UI), its earliest
crossings at a window's end. Windows starting three quarters of a UI before the eye middle gave
2.8 %, and 24 bits of memory instead of 20 gave 1.8 % (1.0 % on the PRBS15 stretch).

**The switching sweep through the channel could not place the switching point (R26).** 92 of 120
readings matched equally over -9 to +5.75 ps at tt, as the channel's edges spread the crossings.
The sweep stayed on steep steps into the pads, and the edge side checked on the lane's own deck
read +0.75 to +1.00 ps at tt, +3.00 to +3.25 ps at ss and at least +5.5 ps at ff from the model's
edge instant.

**The edge samplers read late at ss and ff.** With the fitted response the logic's codes were 13, 7
and 55 against 12, 4 and 54 from the lane's eye middle, balance 0.484, 0.969 and 1.000 (lane bench,
94e07fc). Causes: the sampler is not linear (its window at ss is 40 ps wide on a 40 mV step and 12
ps on a 400 mV step), and the switching point taken on steep over-equalised steps grows from -1.0 ps
at tt to -8.75 ps at ff. Mended by the switching point through the channel (below).

**A run through the channel at one code bounded the switching point from one side only.** Held at
one code, every transition of the ss run read late. Fix: the transmitter's UI is longer by
0.1875 ps, so the crossings slide 24 ps past the samplers over the 128 bits read; every side then
saw readings on both sides of its decision (0.98 to 1.00 matched).

**The run through the channel at 1 ps steps cost three times the steep-step sweep.** 565 to 596
CPU-s a corner; with the lane's step control and pulse clocks from 1 ns before the first bit, 311 to
326 CPU-s, against 200 to 205 for the sweep it replaces.

**The offset that matched most readings left the model's edges early.** At ss the logic's code
became 6 with a balance of 0.781 where the model read 0.59. Causes: the fit run's stand-in DEMUX
load (crossings 0.77 ps earlier at ss with the DEMUX itself), the sweeps' smooth clocks crossing
0.36 to 0.83 ps before the lane's pulse clocks, and a sampler that decides on more than the sign at
one instant. Fix: each side's point is fitted on the model's own response at the offset where it
calls as many transitions early and late as the samplers do, taken from the sweeps' crossings. In
the clean-clone run of 72e30d9 the logic's codes were 12, 5 and 49 against 12, 4 and 49 from the
lane's eye middle (lock_code_error 0, 1 and 0), the edge balance 0.438, 0.531 and 0.469, and the
model's width 0.97, 0.58 and 0.81 % from the transistors' (lane bench); the two sides' points differ
by 0.00, 0.50 and -0.49 ps (switching_sides_ps), which the model bench leaves out.

**The lane deck's operating point failed at tt, code 12.** A singular matrix at xslice.kq180 under
KLU at reltol 2e-3. Fix: `.options rshunt=1e12` in the lane's step control.

**The ff lane deck's operating point failed again with clk_buf4's idle gate.** Singular matrix at
xb4q's noup270, then "timestep too small" at the operating point, with the 1e12 Ohm shunt. Fix: the
shunt at 1e11 Ohm (7 pA at 0.7 V); the ff lane then met every row (`signoff sim signoff/rx.toml
lane --corner ff`: 563.3 mV, 0.826 UI, lock_code_error 1, model width 1.14 %).

**The lone-bit fault no longer moved the lock.** With the switching points through the channel the
model with the lone bit's pulse still locked within a code (13, 5 and 50 against 12, 5 and 49,
balance 0.484 to 0.531; lane bench on a patched copy of 5fb9d05). The model's eye width shows it
(5.13 % at tt against 0.97 % clean), so the fault is aimed at model_width_close; in the clean-clone
run of 6defdca it read 10.82 % against 1.10 %. Its reruns read the clean run's block runs from the
store of block runs (design review R45), which section 12.1 of the architecture removes.

**The centring code read on the window-averaged eye hid the miss at ss.** Model and reference then
shared the kernel's error (0, 1 and 0 codes). The row compares with the lane's own eye middle (3
codes at ss then), and the windowed code is printed beside it.

**The response cost twice the pulse's CPU a model word.** Fancy indexing took 660 us a word against
292 us; the cursors laid out once on the bits that reach a sample take 334 us.

**The model was scored on the waveform it was fitted on (design review R55).** The response was
fitted on the front end's PRBS7 run whose bits the lane compares, so the lane's model rows were in
sample. Fix: the fit run is PRBS15 (seed 0x4B1D; the all-ones seed's stretch was two thirds zeros
with runs up to 13), bits 40 to 293 fitted and bits 294 to 420 checked by the model bench at every
corner (own rows model_unseen_width and model_unseen_width_tt); the lane keeps PRBS7.

**A three-bit table missed an unseen PRBS15 stretch by 6.29 % at tt.** Fitted on 127 PRBS15 bits,
the table of three bits' history left 7.80 mV rms and missed the check stretch's width by 6.29 %;
four bits 5.2 %, five 2.73 % (model bench at tt, 74345e6). Cause: the front end's large-signal
edges depend on the run before them beyond three bits, which linear cursors cannot hold; on the
lane's own PRBS7 period three bits had sufficed in sample. Fix: five bits of history.

**With five bits on 127 fitted bits the loop locked two codes off at ff.** lock_code_error 2 (code 51
against 17, balance 0.609; lane at ff, ee388c1): 54 unknowns a phase on 127 bits left the fitted
crossings noisy. Refits of that run: three bits 0 codes but tt's check fails; four bits 0 codes,
5.2 % at tt; a lead of UI/8 or 3UI/8 and a memory of 16 still 2; a lead of 0, 1 code but 4.36 %.
Fix: 254 fitted bits: 1 code, balance 0.484, check 1.99 % (lane at ff, d21e467).

**Start-up residue (design review R59).** In the lane only 7 or 8 compared bits have a partner one
PRBS7 period later before the deck ends: at most 5.04 mV and 0.76 ps at tt, 5.05 mV and 0.72 ps at
ff; from bit 40 as a bound, 6.33 mV and 0.92 ps at tt (lane, d21e467 and c429602). The fit run's
drift (run less model, bits 40 to 59 against 274 to 293) is +1.35, +2.36, +1.56 mV at tt, ss, ff,
within 1.09 ps at the crossings. Each is below the figures it bounds (a code is 1.95 ps, 5 % of the
width about 2.6 ps), so the compared bits were not moved a period later (about 250 CPU-s a deck);
sub-picosecond error figures are within its reach.

## Logic

**Acquisition never locked at +-200 ppm with a wider dead band.** Lock waited for a vote reversal
at a one-code step, but near lock the votes are zero and the drift carried the code on. The halving
from two codes to one is now the tracking step and sets locked.

**Tracking wandered 4 to 4.9 codes at +-200 ppm.** A dead band of 2 let near-tie votes drive both
paths. A sweep of dead band and integral gain on the tt, ss and ff parameters (benches/logic.py,
model) set a dead band of 8 and a gain of 2^3: at most 3.85 codes.

**The loop never locked at 0 ppm at ff.** With a dead band of 6 every vote after one 8-code step was
a near tie, so the step never halved. The dead band holds in tracking only.

**The checker counted errors just after lock.** An 8-code step after it synchronised shifted the
stream by a bit. The checker re-seeds at lock.

**The checker never recovered after a wake.** It synchronised to stale words and then counted half
of every word wrong. It drops back to hunting after two words in a row with more than 8 errors.

**Synthesis refused the checker.** Yosys does not accept a loop ahead of an asynchronous reset
branch; the loop moved into a combinational block.

**The first reset test missed every output.** rst_n at 0 from time 0 gives no falling edge. The
test starts high and pulls rst_n low at 0.2 ns.

**Edge samplers late at ss and ff.** On the logic's codes the edge balance on transistors was
0.500, 0.766 and 1.000 at tt, ss and ff (88174f1, lane), the ff code 57 two codes from the eye
middle's 55, as the lone-bit pulse overstated the eye by about 0.1 UI. Mended by the switching
points through the channel (Model and block runs).

**`make pi` ran no corner.** The benches took the corner positionally, so `--corner tt` named a
corner "--corner". Both take `--corner` with the locked and crossed corners as choices.

**Parallel `signoff sim` runs emptied each other's folders.** Its output folder is emptied at each
start. The wire-load script gives every run its own folder under build/wireload/.

**The degeneration code's first thresholds put (e) on the wrong code.** With thresholds 4, 8 and 12
(e) took code 1, 16.5 dB. At 6, 8 and 11 a trim one code off keeps every corner in the window.

**Plain resistor branches left 4 dB of spread inside one code.** A code that reads the resistors
cannot see device speed. Each branch's switch is about 60 % of its resistance, so it tracks device
speed: 3.0 dB of spread, 12.58 dB at ss and 15.55 dB at (e) (benches/frontend.py --peaking-table).

**The calibration comparator missed a 1 mV decision after a 20 mV one.** At tt and (a) the
preamplifier's 25 kOhm loads and the pair's Miller capacitance were too slow for one clk_ref
period. Half the load at twice the current fixed it.

**The comparator's preamplifier had no gain at (c).** The slvt pair sat in triode at 0.22 V input
(gain 0.6). An lvt pair with 10 kOhm loads gives 3.9 to 6.5, and a 64-fin StrongARM pair with 16-fin
cross pairs brought the 3 sigma offset from 4.08 to 3.58 mV (benches/offset.py, 40 seeds, tt).

**The offset bench stopped with "time step too small".** The comparator's NOR latch started
metastable at a 5 ps largest step. The latch starts set and the largest step is 1 ps.

**The replica could not be an exact copy of rx_term.** Switches of 5, 3 and 7 fins do not divide by
4. rx_term's switches are multiples of 4 fins, each leg's resistor adjusted; every code moved less
than 0.1 Ohm.

**A trip half a step below 50 Ohm made the calibration fail at ss with -5 mV of offset.** The
replica reads 0.3 to 2.2 % high (0.28 V on its switches against the lane's 0.15 V), so every code
read 1. The trip is 50.46 Ohm a side in the replica's terms, from its DC margins at all eight
corners and both ends of the common-mode range.

**The calibration transient stopped on "timestep too small" around the comparator.** Trapezoidal
steps of 10 ps, a bias starting at time zero and a metastable NOR latch (q and qb at 0.349 V)
stalled ngspice. It runs with gear, a tight charge tolerance, the bias on from the operating point
and the latch set; every case at the eight corners ran the first time.

**The calibration transient cost 70 to 120 CPU-s and the term bench five of them.** The +5 and -5 mV
comparators now decide on the nominal run's replica and the reset wait is 4 cycles (margins moved
0.020 mV at most): the term bench fell from 345 to 598 CPU-s a corner to 176 to 256.

**The replica's margin in the transient sits 0.06 to 0.15 mV above its DC value.** Kickback averages
through vtrip's divider. No code lies within 0.5 mV of the trip at tt, ss and ff, so the model keeps
the DC margins.

**The lane at ss with doubled wire loads failed its own end check.** The deck wrote its stop time
with six digits and the check compared the unrounded time at 1e-6. Every deck writes nine digits.

**The word clock's paths missed 2 ns by 1.9 ns at the slow corner in the first synthesis.** The
CDR's counts were running sums, a chain of 32 adders. rx_ones, a balanced adder tree, now counts
for rx_cdr, rx_align and rx_prbs7_chk: 46.8 ps of setup slack at the slow corner (routed layout,
clean-clone run of 1ee6554).

**The word clock's gate could take its enable as the latch closed.** The enable was synchronised on
ck2's falling edge, the edge that moves the raw word clock. It is synchronised on ck2's rising edge.

**The host's ports cost 355 hold buffers after the clock tree.** The register port's input delays
counted from the ideal clock edge, 150 ps ahead of the tree. They count from the mean clock arrival
at the registers, and the analog's bytes from the port: 20 hold buffers.

**The flow's global placement stopped in OpenSTA at a lower density.** At 30 % utilisation and 0.40
density timing-driven placement aborted on an assertion. The flow keeps 40 % and 0.55.

**The per-corner slack report used a flag this OpenSTA no longer has.** report_worst_slack takes no
-corner; the hook writes each corner's slacks from `worst_slack -scene`, and the bench fails on a
missing one.

**The slice drew a quarter to a third of its active current in idle (R28).** 4.02 of 12.28 mA at tt
(clean-clone run of 1ee6554; 2.76 and 5.63 mA at ss and ff). The DEMUX latches conducted through the
pair the stopped clocks left on (about 3.0 mA), and each divider latch's reset fought its load
(about 0.8 mA). Fix: clk_buf4 holds all four k low in idle at its output stages, and the divider's
latches (div_latch) take their q-side load off in reset: 82.1 uA at tt, 0.67, 0.94 and 0.63 % of
the active current (`signoff sim signoff/rx.toml idle`, trees ee39f8a and 1340c7d).

**The first ck2 rise came 65 ps after the wake's release.** ki180 rose to its reset level as idle
let go, just as the data rank's reset did, and the rank took it as a ck4 edge. Both ranks leave
reset on rsti some 300 ps later: 0.722 ns at tt.

**The gated clk_buf4 skewed its sampling edges.** The headers and k0's dummy slowed k0 and k180: the
falling phases lay 0.86 ps apart at tt against 0.50 before (benches/demux.py sampling_edges). 4-fin
output PMOS with a 5-fin header on k90 and k270 give 0.19, 0.28 and 0.19 ps at tt, ss and ff. Not
mended: the rising k90 and k270 lead k0's by 1.6 to 1.9 ps, the block runs' sampler skew is +-0.46
ps at tt against +-0.29 ps (make case, 1340c7d), and the samplers' instants spread 0.89 ps at ss in
the clean-clone run of 00ffe58 (fourth design review). The output stages are to be sized on both
edges.

**clk_buf's duty-cycle error was 2.47 ps at (e), against 2 ps.** Both outputs stayed high up to
2.4 ps too long near a quadrant's end at (e). A 9-fin output n read 1.56 ps at (e) but 2.98 ps at ss
and 1.85 ps at tt (`python3 benches/pi.py --corner e`, tree 9d17983), so 5 to 7 stays; a 14 kOhm
feedback resistor (for 20 kOhm) moved nothing. The cause and the fix, stronger keepers, are under
Clocks above (1.313 ps at (e) on 9617c65).

**The idle bench's decks stopped on "timestep too small" at the clocks' release.** The clock chain's
decks run with gear and steps up to 10 ps, the whole slice with steps up to 5 ps.

**The phase deck on the logic's codes stopped at ff.** On codes 61 and 31 it stopped 0.24 ns after
the release at 8 and 10 ps steps alike. At 5 ps it runs (151 CPU-s at ff), settled to 0.013 ps.

**The slice deck's current windows held no whole clk_ref period at ss.** With the gated clk_buf4
clk_refdiv's first rise came at 2.17 ns. The currents are read over the period ending at the close
and the one ending at the deck's end (12.301 mA and 82.1 uA at tt against 12.305 and 82.9).

**The phase deck restarted the dividers 2 UI away at ff.** A release 0.3 ns after the operating
point starts the dividers an 8 GHz period off. The deck brings the chain up a clk_ref period later.

**The idle rows could hardly fail (R29).** The phase deck drove a fixed code, its shift was taken
modulo a UI, and the codes were read with the manual code register, which stops the integral path.
Fix: the logic runs in automatic mode through the idle, the phase deck takes the logic's pi_t and
pi_s held and after the wake advance, the whole UIs are the row idle_phase_rotation, and
idle_codes_kept checks every kept output against the advance. The fault cdr_drops_wake_advance
gives codes_changed = 1 at tt (phase 253656 after the wake against 130936; `signoff sim
signoff/rx.toml idle --corner tt` on a patched copy of 1340c7d).

**CI's CPU rose to 5.42 CPU-hours with the flow and the idle bench.** The clean-clone run of 1ee6554
took 325.5 CPU-minutes against 200.8 before: the flow about 28 (detailed routing 20), its fault the
same again, the idle bench about 20, and the other benches a fifth to a quarter more on a busy
host. Cut in the next runs (CI).

**The SDC bounded rank2's outputs at 56.3 ps after ck2 rises.** That was the DEMUX chain run's
latest; at the whole lane's own loads rank2's outputs move up to 62.1 ps after ck2 at ss (clean-clone
run of 00ffe58, schematic, as read in the fourth design review). Fix: set_input_delay -max 62.1 on d
and e; the routed flow still meets every row (setup 0.0468 and 0.1883 ns at the slow and fast
libraries, flow bench on 3957282's tree).

## Transmitter (architecture section 11.3)

Runs on the transmitter's blocks alone, schematic, at the corner named; none of them is yet in CI
but the bench tx (calibration, impedance, return loss).

**Binary-weighted driver segments.** A 4-bit binary code over the leg's 3:1 range of fins steps
13 % of the fins at the weak end, more than the 45 to 55 ohm window leaves for the comparator's
offset. tx_drv's legs are a base and 15 thermometer segments in half-fin units with near-geometric
steps: 5.4 % (pull-up) and 5.1 % (pull-down) at most (sizing/txdrv.py --segments).

**Replica trip divider too slow.** With a 10 kohm Thevenin divider and 200 fF, the trip recovered
from the comparator's kickback in 2 ns: one comparator read 0.5 mV high, three sharing the node
2.5 mV. The divider is now 1 kohm (0.2 ns), cut at both ends by switches of equal ohms.

**Calibration landing off centre.** With a half step's shift alone the tt landing was 47.7 to
50.2 ohm: the replica reads the leg's chord with vdd/2 across it, and the side's resistance at the
link's levels came out 1 ohm lower. The phase 0 pull-up sits 22 ohm below a slice (12 for the half
step, 10 for the chord), the phase 1 copy 12 ohm above: 47.96 to 50.52 ohm at tt, 49.99 to 53.05 at
ss, 48.09 to 50.60 at ff over the comparator's nominal offset and +-5 mV (benches/txdrv.py, the first
driver; the present one: README.md, Transmitter).

**Transmitter bench cost.** 730 CPU-s at tt at first (three replicas, 8 ns a code, three 80-point
ac runs). Shared comparators per replica, one decision a code, KLU, impedance-only runs for the
offset codes and 40 ac points: about 135 CPU-s. tx_drv's operating point took 20 s of gmin
stepping without `.options klu`, 5 s with it.

**Serializer's 8 GHz sampling.** The first tx_ser took its two streams on ck8p's fall: 2 ps of
setup at tt and none at ss (jitter 0.105 and 0.21 UI), its 1-fin cells slowed to 43 to 66 ps by
keepers as strong as their stacks. The present cell is keeper-free and samples on ck8n's fall
behind two delay inverters: 76/39 ps setup/hold at tt, 60/51 at ss, 86/31 at ff.

**Mux output too small.** tx_mux2's one 8-fin inverter drove tx_drv's 240 fins a pin at a fanout
of 15; two output inverters (6, then 24 fins) drive it now.

**Charge sharing in tx_mux2.** The slice's deterministic jitter was 0.108, 0.189 and 0.073 UI at
tt, ss and ff (codes 8/8). In tx_mux2's clocked-inverter stacks the clock device sat next to the
mux node: in a stack's driving half-cycle its off data device left an inner node with the charge of
that stack's window two UIs earlier, which the node shared, so it crossed 3.0 ps early after a lone
bit (`benches/txser.py --taps` at tt, the tap muxes on a stand-in of the driver's select-stage
gates: 0.057 UI pp). Fix: the data device next to the mux node and the clock device at the rail in
all 16 stack devices: 0.009 UI in that deck at tt, and the slice at the calibrated codes 0.055,
0.116 and 0.035 UI (7/7, 14/14, 2/2, the earlier driver), about 5 ps more clock-to-output.

**ss jitter (open).** After that fix the pads still cross 2.2, 4.9 and 1.3 ps early after a lone bit
at tt, ss and ff: mp - mn is clean (0.55 ps pp at tt) but tx_drv's select-stage output already
moves 1.9 ps. The suspected cause, not run: the disabled pre and post tristates keep their data
devices next to the select node with their enable devices off, so their inner nodes carry the
data's history. 0.116 UI at ss against 0.1: signoff/pending.

**Driver too heavy to simulate.** The first tx_drv, a gated NAND or NOR pre-driver on each of the
15 segments of every leg, had 4712 devices (about 14000 equations): 94.3 CPU-s a simulated ns in a
64-bit PRBS7 run of tx_drv and tx_pad at tt (`benches/txdrv.py --transient`), the slice's transient
about 1000 CPU-s a corner, and the link's first block run through it unfinished after 2680 CPU-s.
Fix: each leg one data switch at the rail (pmos 120, nmos 90 fins) from the slice's one pre-driver,
then a bank of whole-fin devices on the static code lines: 1672 devices, 39.5 CPU-s a simulated ns
on the same deck, the same calibration figures, 4 ps more delay (35.5 against 31.3 ps), the step
at most 5.6 % where a calibration lands; the slice at tt (codes 7/8, the earlier tx_mux2) took 395
CPU-s against 1030, at 0.332 against 0.292 pJ/bit (the switches' gates). Two lighter variants were
not taken: a pass-gate tap select (1352 devices) loaded each data pin with 44 fF against the 16 fF
tx_mux2 drives (38.8 ps), and tristates enabled straight from the tap bits (1482 devices) made rise
and fall 39.5 and 35.5 ps with 0.246 UI of jitter. Still too costly for CI: signoff/pending.

**Slice start-up.** The driver-less clocks run, which finds ck2's phase, failed its operating
point with txp and txn floating on their wire capacitors; that run drops them. `.options klu` with
the smooth bench clocks failed the slice's operating point; the slice runs without it.

**Link bench's lost figures.** The FFE deck's Bench wrote its header before its folder existed,
so the first tt link stopped after the main deck; the folders are made first and each deck's
figures print as soon as they exist.

**FFE on this board.** On the behavioural link (an SST's levels, receiver on transistors) every
FFE setting costs more main cursor than the ISI it removes: the CTLE already equalises the board,
whose lone-bit pre- and post-cursors are 2 to 5 % of the main one. Pre -0.2 is the least harmful:
-95 mV and -0.086 UI of eye at tt (`make link TX=behavioural`).

**The sign-swap fault gave no value.** In the two-core clean-clone run of 68f4837 the transmitter
bench exited non-zero on the failed pull-down search, so tx_impedance_ss had no value to go from
pass to fail and signoff counted the fault as missed. The bench now prints the searches' flags for
a row of their own, tx_cal_flags, and the impedance the failed search left, and exits 0.

**tx_cal's slowest path.** Hold and step counters compared with the registers missed 500 ps by
3.5 ps on the kit's slow library (an unplaced repair, outside the flow); counting down to a zero
test gives +1.2 ps.

## CI

**The flow's CPU doubled when it shared two CPUs.** Run alone on two threads the flow took 959 CPU-s
with the same figures as the 1686 of the two-core clean-clone run of 900dc74. Five trials of
placement density, utilisation, cell padding and routing layers saved nothing (959 to 1333 CPU-s,
every flow row met). Cause: OpenROAD's OpenMP threads spin while they wait, and a thread whose
partner has lost its CPU to another bench burns its own. Fix: OMP_WAIT_POLICY=PASSIVE in the flow's
environment, which changes no result: 961 CPU-s in the two-core run of 68f4837, whose whole run
took 63 min 32 s and 7513 CPU-s against 81 min 51 s and 9535.

**The flow's detailed routing is two full passes, not a repeated one.** Iterations 0 and 1 each
route every net (1166, then 59 violations left; 643 and 686 CPU-s on one core, tree 953c8ad), and no
setting drops iteration 1. The repeated pin-access analysis went (`-no_pin_access`, about 250 CPU-s,
the routed design the same to the byte). Not taken: one core (2185 CPU-s, no saving) and a global
routing adjustment of 0.8 on M2 (slacks moved 3.3 ps).

**The lane and the model bench made the same block runs at each corner.** CI made them twice a
corner (about 560 and 320 CPU-s at tt). The fix then kept them in a store under build/blockruns,
keyed by a digest of their inputs. That store broke the rule that benches share no results (design
review R45, below).

**The kept block runs were not shared under signoff.** In the clean-clone run of 25e56d3 each bench
made its own, since signoff's netlist starts with a comment naming the bench. The digest left out
comment lines (30c9d4c).

**A planted fault read the clean run's block runs (design review R45).** The lone-bit fault changes
model/, outside the store's digest, so its reruns at tt, ss and ff took the clean run's block runs
(466 to 477 CPU-s against 1101; clean-clone run of 6defdca). Benches must make every run they read.
Fix, section 12.1 of the architecture: the store goes, and each bench makes its own runs.

**The RTL synthesis test took 75 s of CI for what the flow does again.** Without ABC the same
`check -assert` runs in 4 s; the flow maps with ABC in CI.

**CI took 3.92 CPU-hours against the 3.0 asked.** The clean-clone run of 30c9d4c took 235.1
CPU-minutes (66 min 9 s on 8 cores) against 325.5 for 1ee6554's, after the cuts of the block runs,
lane deck, interpolator bench and flow (953c8ad) and the block runs made once a corner (30c9d4c).
Cause: the flow and its SDC fault took 4820 CPU-s and the lane 3471, and this host ran the
unchanged benches (term, rl, offset) 1.26 to 1.57 times slower than 1ee6554's. Left in
signoff/pending.

**CI's CPU rose to 4.66 CPU-hours with the switching points and the fifth fault.** The clean-clone
run of 72e30d9 took 279.3 CPU-minutes: the switching-point run (308 to 326 CPU-s a corner), the
lone-bit fault (1205 CPU-s, its copy's paths first missing the store's digest), and a host shared
with two closed-loop runs.

**The whole-lane deck ran the slice fully clocked while its first bits were in flight.** The bench
clocks started at 0 though the first comparable bit reaches the samplers about 5 ns later. Fix: the
clocks start 2 ns late, a whole number of clk_ref periods (`signoff sim signoff/rx.toml lane`,
9087a43 before, 686195c after, two at a time on two cores):

| corner | time points | iterations | deck CPU-s |
|---|---|---|---|
| tt | 7278 → 7033 (-3.4 %) | 26592 → 24582 (-7.6 %) | 599 → 591 |
| ss | 7326 → 6978 (-4.8 %) | 25405 → 23246 (-8.5 %) | 580 → 496 |
| ff | 7307 → 6943 (-5.0 %) | 28086 → 25503 (-9.2 %) | 661 → 508 |

Every figure held the tolerances of 30c9d4c's cuts (the words the same, the eye within 0.1 mV,
every code the same). Not taken: the transmitter's PWL as behavioural sources (20786 iterations, but
the eye 0.8 % lower, past the model's 0.5-point tolerance).

**The CTLE fault's patch no longer applied.** The clean-clone run of 6defdca ended SIGNOFF FAIL at
the faults check alone (40 of 40 rows, 5 of 6 faults): tests/faults/ctle_cap_decimal.patch held
the lines from before the third review's repairs. The patch was renewed on the present lines (the
same bug), and a circuit change near a planted line carries a dry run of every patch. Caught at ss
by the model bench on a patched copy (timing margin 0 UI).

**The idle bench's bias and phase decks were held by the bench clocks' breakpoints.** Eight pulse
corners a 125 ps period held the decks to about 385 time points a ns through idle and wait; the
wake's bias deck took 2399 points for bias lines that move over nanoseconds. Fix: the same
trapezoids as behavioural sources on those two decks (846 points against 2399; phase deck 63 to 67
against 104 CPU-s at tt); every idle row the same at tt, ss, ff, the bias wake +0.09, +0.15, +0.09 %
(idle bench, schematic, 00ffe58 against 04d895d). Not taken: the wake's clock-chain deck on smooth
clocks (gear stopped on a time step too small at 1.345 ns) and the slice deck on smooth clocks
(12.270 against 12.265 mA, the tables' last digit moved).

**The phase deck on smooth clocks stopped at ff on the merged clocks.** On the tree of 900dc74 (the
smooth phase deck with clk_buf's 2-fin keepers and clk_pi's pass gates) the two-core clean-clone run
stopped the idle bench at ff: "timestep too small" at 16.04 ns on node en. The smooth deck had run
at tt, ss and ff on the clocks before that merge only. Fix: the phase deck back on the pulse
sources (62eea90); the idle bench then met every row at tt, ss and ff (`python3 benches/idle.py
--corner C`, schematic: 83.3, 104.9, 101.9 uA; 0.68, 0.98, 0.64 %; phase 0.000 ps, no rotation,
0 codes; 358, 326, 378 CPU-s). The bias deck keeps its smooth sources.

**The offset bench's sampler decks stepped at 0.5 ps.** At 1 ps every seed decides as at 0.5 ps
(298 to 305 against 327 CPU-s at tt, 5e1b1e0). Not taken: 2 ps (3 sigma 9.194 against 9.182 mV).

**The whole-lane deck stays at about 2 CPU-s a bit (open).** At tt it spends 417 of 459 s in the
devices' evaluation at about 3.5 Newton iterations a point; about 28 % of its points sit at the
bench clocks' corners. On a 3-word deck (tt, code 13): reltol 3e-3 cut iterations 10 % and moved the
Q clock's crossings 0.54 ps and ck2's 0.76 ps; trtol 14, 12 % and the I-to-Q gap 0.29 ps; smooth
bench clocks, 20 % and ck2 1.57 ps. None reaches the 25 % that 1.5 CPU-s a bit needs without
moving the clocks past the data-to-edge gap's tolerance; not taken. The clock sweeps hold 4620
points a run at their fixed 2 ps, none rejected (steps up to 4 ps failed the settle check at
code 1), and the calibration deck of term and rl stopped on a time step too small at reltol 2e-3.

**The flow wrote metric reports that nothing read.** The stock flow's report after each step
(timing paths, skew, design rules, power at both corners) cost about 220 CPU-s; its clock-tree step
took 129 CPU-s. Fix: SKIP_REPORT_METRICS, with the power and cell figures the bench reads made in
rx_logic.tcl: 2221 against 2092 CPU-s, the routed DEF the same to the byte (flow bench, 00ffe58 and
1f947b6). Not taken: a site of cell padding in detailed placement (pin access 238 to 32 CPU-s, but
2 violations left after 5 routing iterations).

**The SDC fault reran the whole flow (design review R47).** Fix: a timing bench before placement
(benches/sta.py: the flow's own synthesis step, OpenSTA at the kit's slow and fast libraries, the
SDC's 5 % derate, ideal clocks, no wire load). The fault fails sta_setup_fast at -0.1084 ns for
about 93 CPU-s, against 2650 for the flow's rerun (sta bench, edf4310 and a patched copy).

**The logic misses setup at the slow library before placement.** The timing bench reads -0.6945 ns
at cdr.integral[10], a 2.66 ns chain of FAx1 cells on clk_word's 2 ns period; reset recovery and the
wake advance's bound miss too. Cause: synthesis maps to small cells unbuffered, and the repair before
placement (sizing and pin swaps) reaches -0.644 ns; the repair after placement closes it (routed
+0.0468 ns). The timing bench judges setup at the fast library, and prints the slow figure.

## Closed loop on transistors (outside CI)

**A counter in d_cosim seemed to count on the clock's falling edges.** d_cosim has an output delay
of its own, 1 ns by default, besides the bridges'. The closed loop sets delay=20 ps; at 1 ps a test
counter changed 9.5 ps after the clock. d_cosim takes the top module's ports in declared order,
inputs apart from outputs, each vector most significant bit first, so the wrapper
(benches/closedloop_tb/rx_cosim.sv) has one input and one output vector, held by a test.

**The run's size left out the logic's start-up.** Reset, calibration, heartbeats and alignment take
315 ns before acquisition at the reset values. The wrapper sets the bias wait to 2, the trim wait to
0 and a 2-word alignment window (129 ns) and stops AFTER_WORDS word clocks after lock.

**ngspice lowered its truncation tolerance for the whole lane.** With any XSPICE device ngspice
takes trtol from 7 to 1 for every device. The deck sets `xtrtol=7`, and the bench fails when the log
does not say so.

**The ff deck stopped on a time step of 6e-24 s at 80.195 ns.** Two ff runs (trees fcd563e and
6ccbe60) stopped there, "trouble with node rxp", as rank2's first bytes reached the logic. Trials on
tree ec01e18 showed neither the bridges, d_cosim nor the DEMUX events in it (the logic's outputs
replayed as 20 ps ramps stopped alike), and the failing points follow the Q clock's corner
breakpoint at 80.1875 ns; with the bench clocks as behavioural trapezoids (lib/clocks.py smooth) the
deck ran on. Why Newton fails there was not found. Fix: the closed loop drives smooth bench clocks
at every corner; `benches/closedloop.py --until NS` keeps the vectors and events for such a stop.

**The Makefile's closed-loop printout overwrote ngspice's log.** Both wrote closedloop.log. The
printout goes to closedloop.out.

**The loop on transistors settles a code or more below the model's.** At ss (tree fcd563e, pulse
clocks, released at 12 from the model's code 6) it locked at codes 3 and 4; at ff (tree b35b742,
smooth clocks, released at 61 from the model's code 55) at 48, 7 codes below. Why the ff run went
further than the 2 to 3 codes the third design review (R25) read was not looked into. On the model
after the switching points through the channel (codes 5 and 49) both lie one code below it: the ss
run on tree d091eb3, released at 11, locked at 4. Figures of the runs in Figures of earlier runs.

## Second board (outside CI)

**The model does not hold on the second board.** Its eye is 41.19, 34.97 and 50.54 % wider than the
transistors' at tt, ss and ff (0.576 against 0.408 UI at tt; `make board2`, trees 0a254be and
e387410), against 0.64 % on the first board at tt on the same tree; the fit leaves 24 to 29 mV rms.
Causes, seen in the block runs at tt through exploration scripts that are not committed: the echo
between the board's ends returns about 27 UI after the main cursor, past the fit's 24 bits of memory
(30 bits bring the width error to 27.6, 21.9 and 31.5 %, 40 bits to 22.0, 16.3 and 25.8 %); and the
front end, over-equalised on this board at the trim's CTLE code, runs in large signal. With 30 bits
of memory the fit leaves 25 mV rms at tt but 2.9 mV at a quarter of the swing, and fits of 3 to 7
bits of history and 24 to 56 bits of memory on a 760-bit PRBS15 run left 14.6 to 26.7 mV rms on
their own bits and 20.3 to 30.7 mV on 170 held out. Not mended: a longer memory would move the first
board's figures, and the model's form on other boards is the work of the architecture's section 12.3
(design review R53). channel/README.md has the bench figures on this board.

## Figures of earlier runs

The README's results come from the latest clean-clone run. The figures of earlier runs, and how
they moved, are kept here. Every clean-clone run is `signoff run signoff/rx.toml` in `.ci/run`.

**The third review's repairs (R28 to R33, R44), clean-clone runs of 72e30d9 and 6defdca.** Every
CTLE and post-amplifier tail moved to vbl, the CTLE 2 and post-amplifier pairs to 320 fins and the
second stage's degeneration to 460 Ohm; clk_buf4 holds its outputs low in idle, and the dividers'
latches turn their load off in reset. Both runs schematic:

| figure | tt, before -> after | ss | ff |
|---|---|---|---|
| eye at the DEMUX input (lane) | 478.3 mV, 0.843 UI -> 596.4 mV, 0.833 UI | 391.7 mV, 0.861 UI -> 514.8 mV, 0.820 UI | 429.1 mV, 0.830 UI -> 563.3 mV, 0.826 UI |
| model's eye width against the transistors' (lane) | 0.97 -> 1.10 % | 0.58 -> 2.71 % | 0.81 -> 1.14 % |
| timing margin (model) | 0.552 -> 0.555 UI | 0.557 -> 0.542 UI | 0.548 -> 0.559 UI |
| least tail headroom (op) | 113.5 -> 117.8 mV | 43.6 -> 75.4 mV | 119.8 -> 127.2 mV |
| CTLE pair peaking at 8 GHz (lane) | 14.01 -> 14.39 dB | 12.58 -> 13.32 dB | 15.39 -> 15.58 dB |
| slice current in idle, share of active (idle) | 4.02 mA, 32.7 % -> 83.2 uA, 0.68 % | 2.76 mA, 26.2 % -> 104.8 uA, 0.98 % | 5.63 mA, 35.2 % -> 101.9 uA, 0.64 % |

The idle figures before come from the idle bench on tree 9087a43 at tt and the clean-clone run of
1ee6554 at ss and ff (the share computed from the currents it printed).

**The cheaper benches of the clean-clone run of 30c9d4c (architecture section 11.5)**, each figure
held to a tolerance of the clean-clone run of 1ee6554 (tt, ss, ff):

| figure | 1ee6554 | 30c9d4c | held to |
|---|---|---|---|
| eye height | 484.8, 393.3, 432.3 mV | 482.5, 391.8, 429.8 mV | 1 % |
| eye width | 0.848, 0.862, 0.826 UI | 0.846, 0.860, 0.823 UI | 0.005 UI |
| interpolator worst step | 2.383, 2.356, 2.631 ps | 2.388, 2.364, 2.615 ps | 0.05 ps |
| interpolator least step | 1.419, 1.586, 1.383 ps | 1.393, 1.588, 1.348 ps | 0.05 ps |
| model against transistors, width | 10.71, 5.96, 11.89 % | 11.03, 6.10, 12.19 % | 0.5 points |
| timing margin | 0.546, 0.452, 0.554 UI | 0.545, 0.447, 0.554 UI | 0.01 UI |
| code wander at +200 / -200 ppm | 3.81/3.46, 3.75/3.21, 3.89/3.71 | 3.68/3.83, 3.85/3.28, 3.86/3.48 codes | 0.5 codes |
| rank setup | 197.1, 177.4, 208.7 ps | 196.6, 177.4, 207.4 ps | 2 ps |
| bias and clock wake | 3.365, 4.677, 2.289; 0.720, 0.765, 0.565 ns | 3.365, 4.677, 2.289; 0.719, 0.763, 0.563 ns | 1 % |

Energy, I-to-Q gap and duty-cycle error, model height error, data-to-edge gap, codes, balance,
termination, return loss, offsets, headroom, channel, idle currents and flow held their tolerances
or did not move.

**CI's CPU over the clean-clone runs** (8 cores unless named):

| run | CPU | wall | verdict |
|---|---|---|---|
| 1ee6554 | 5.42 CPU-hours | 59 min 37 s | SIGNOFF PASS, 32 of 32 rows, 4 faults |
| 30c9d4c | 3.92 CPU-hours | 66 min 9 s | SIGNOFF PASS, 34 of 34 rows, 4 faults |
| 72e30d9 (two closed-loop decks and other runs held 2 to 3 cores) | 4.66 CPU-hours (CTLE fault 379 CPU-s) | 80 min 27 s | SIGNOFF PASS, 37 of 37 rows, 5 faults |
| 6defdca (other runs held up to 3 of the 8 cores for part of it) | 4.09 CPU-hours without the CTLE fault, whose patch did not apply | 59 min 46 s | SIGNOFF FAIL at the faults check alone, 40 of 40 rows, 5 of 6 faults |
| 00ffe58, another host of about half the CPU a bench (fourth design review) | 1.97 CPU-hours | 31 min | |
| a clean clone confined to two CPUs on that host (fourth design review, R47) | 7538 CPU-s | 64 min | SIGNOFF PASS |

Each bench's CPU in the run of 6defdca, from its printed `cpu_s`:

| bench | tt | ss | ff | fault | sum |
|---|---|---|---|---|---|
| lane | 1101 | 1051 | 1118 | lone-bit pulse 466, 476, 477 (tt, ss, ff) | 4689 |
| flow | 2233 | | | sdc_crossing_in_ns 2650 | 4883 |
| idle | 395 | 364 | 425 | cdr_drops_wake_advance 364 (tt) | 1548 |
| pi | 250 | 245 | 262 | clk_pi_steer_swap 216, 212, 244 | 1429 |
| term | 294 | 273 | 308 | | 875 |
| offset | 383 | | | | 383 |
| rl | 87 | 78 | 94 | | 259 |
| model | 63 | 31 | 33 | | 127 |
| channel | 108 | | | | 108 |
| logic | 41 | | | termcal_keeps_last_code 34 | 75 |
| op | 9 | 7 | 9 | | 26 |
| set-up, tables, channel build, pytest, signoff | | | | | 336 |
| total | | | | | 14737 (245.6 min) |

The model bench's low figures are the store's (design review R45): it read the lane's block runs.
The whole-lane deck cost 2.04, 1.91 and 2.08 CPU-s a bit at tt, ss and ff (228 bits launched),
against 2.78, 2.72 and 3.01 in the run of 72e30d9 on a more loaded host.

**The plots' own figures.** doc/eye_tt.png (tree 953c8ad, code 13): 482.5 mV, 0.846 UI.
doc/bathtub_ss.png (commit b230063, the lone-bit model before the CTLE's degeneration code): 0.455
UI.

**The loop closed on transistors** (`make closedloop`, schematic with the RTL, one core each, 10
words compared after lock with 0 errors in 320 bits and 0 checker errors in every run):

| run | released at | model's code | transistors' lock | cost |
|---|---|---|---|---|
| ss, tree fcd563e, pulse clocks | 12 | 6 (trim 2, ctle 0) | 30 word clocks, codes 3 and 4 (mean 3.50) | 7508 CPU-s |
| ss, tree b35b742, smooth clocks | 12 | 6 | 30 word clocks, codes 3 and 4 (mean 3.20) | 5667 CPU-s |
| ff, tree b35b742, smooth clocks | 61 | 55 (trim 13, ctle 3); 49 on the present model | 25 word clocks, code 48 (steps 53, 45, 49, 47) | 6225 CPU-s |
| ss, tree d091eb3, pulse clocks, present model | 11 | 5 | 25 word clocks, code 4 (steps 11, 3, 7, 5, 3, 4, as the model's) | 7843 CPU-s |

doc/closedloop.png draws the ff run and the ss run on the present model.

**The second board** (125.6 mm trace, 3.6 mm via stubs, 15.99 dB at 8 GHz, notch at 10.4 GHz;
`make board2`, trees 0a254be and e387410): 0 errors of 128 at tt, ss and ff, eyes 371.8, 297.2 and
316.7 mV by 0.408, 0.436 and 0.385 UI; the model 41.2, 35.0 and 50.5 % off in width (above).

**The crossed corners** (`make crossed`, doc/crossed-corners.md): every block's shortest bench at
(a) to (e) on the tree that became e4a7b98, and op, frontend and rl again after the third review's
repairs on a17aee5. Least margins: the interpolator's tail headroom 9.1 mV at (d), the return loss
10.85 dB at (e), the termination 53.38 Ohm at (a) with +5 mV of comparator offset; the CTLE pair
12.44 dB (d) to 15.19 dB (e); the front end's eye at (d) 347.3 mV (203.2 before). On tree dea355a
the model's timing margin is 0.545 UI at (d) and 0.532 UI at (e), and the whole lane at (d) gives 0
errors of 128 with 337.7 mV and 0.850 UI, the model within 2.66 and 2.76 %.

**The input common-mode range** (`make cmrange`, 127 bits, trim nearest 50 Ohm): the front end's eye
at 0.50, 0.55 and 0.60 V is 440.3, 392.3 and 312.4 mV at ss and 450.9, 433.2 and 402.5 mV at ff on
e4a7b98, and 554.7, 514.2 and 441.1 mV at ss and 577.7, 568.0 and 545.9 mV at ff on e811844, after
the third review's repairs. The first CTLE stage's tail, 24 mV short at (d) and 0.50 V before, holds
50.1 mV there.

**Doubled wire loads** (`make wireload`, doc/wire-loads.md, trees e4a7b98 to 9d27181, against the
clean-clone run of 570fa07): every row met stayed met, no margin shrank by more than 4 % of itself
(return loss 10.94 dB at ss, the ss eye 392.9 mV, energy 0.548 pJ/bit). Not repeated since.
