# Design notes

Each entry is a failure met while building waldmx: what failed, its cause and its fix.

## Measurements

**Eye search window.** A lag off by one bit made the eye measurement report that the eye does not
close. The real eye sat one UI away, at the edge of the searched phase range (-0.5 to 1.5 UI). The
search now spans -1 to 2 UI, so height and width stay correct and only the reported phase moves.

## Sizing tables

**Latch regeneration with heavy loads.** The regeneration measurement of a 4-fin cross pair with 4
fins of PMOS triode load failed to find its crossing. With that load the loop gain is below one, so a
kick decays instead of growing. The table covers 1 to 3 load fins per 4 pair fins, which is also the
useful range for the latch.

**Shared clock driver in the latch bench.** The first latch delay bench drove three latches from one
4-fin clock inverter, a fanout of 6, and reported 9.2 ps clock-to-q instead of 8.4 ps. The slow edge
was the bench's. Each latch now has its own clock drivers at a fanout of 2.

**Measure on an expression.** `.meas ... when v(qb)-v(q)=...` failed with "no such vector", because
ngspice's measure takes no expression there. The difference is defined with `let` first.

## Channel

**Ladder accuracy.** 400 uniform RLGC sections gave 1.47 dB too much loss at 16 GHz against the
continuous line. Lumped LC cells add loss as the frequency nears their cutoff, with an error that
grows as the square of frequency times cell delay. The ladder now has 1500 cells of 0.24 mm and lies
within 0.17 dB of the continuous line at 16 GHz (0.02 dB at 8 GHz).

**Ladder transient cost.** A 10 ns transient of the ladder took 266 s, because every section carried
13 dielectric (Debye) branches and 10 skin-effect cells. Seven of each, placed once every three LC
cells, cut 6 ns to 94 s with no visible change in loss.

**Vector fit would not converge.** The fit error stayed near 0.02 to 0.03 whatever the pole count,
and passivity enforcement diverged. The delay taken out was the phase delay at the top of the band,
which is longer than the line's front delay, so the remainder was not causal. The front delay (from
L and the high-frequency C) is taken out instead, and 20 poles fit to 0.00002 dB.

**One delay line behind the whole fit.** A fit of the whole channel followed by a single T line was
1.1 dB off the ladder once the 200 fF pads were attached, because the far via stub's reflection
would have to sit ahead of the delay. The lane's model keeps each via stub at its own port, fits
only the matched trace, and puts the T line behind that; it lies within 0.064 dB of the ladder with
pads.

**Vector fitting import.** `skrf.VectorFitting` is not exported at the top level of scikit-rf 2.3;
the generator imports it from `skrf.vectorFitting`.

**The committed fit was not what the generator gives on another host (design review R36).** A
clean-clone CI run on an AVX-512 host failed the rebuilt check on board.sp: a first-pole resistor of
20.73 against 20.37 Ω, and 254 of its lines differed, while board_ladder.sp and board.s2p matched.
The vector fit's poles and residues follow the host's floating point, not only its BLAS: of the
settings tried on this AVX-512 host, only OpenBLAS's Haswell kernel together with numpy's AVX-512
code off (`OPENBLAS_CORETYPE=Haswell NPY_DISABLE_CPU_FEATURES=X86_V4`) gave back board.sp as
committed in 1ee6554 byte for byte; the Haswell kernel alone did not, so pinning the kernel would
not have held it. The fit is ill-conditioned in its parameters: under another kernel some poles land
elsewhere (pole by pole the fits are not comparable), and computing the data's DC-resistance factor
in another order of multiplication gave 21 poles instead of 20 (0.00003 dB from the data to 16 GHz,
against 0.00002 dB). Yet each fit compared with the committed one (table below) stayed within 0.0005
% of its S21. Fix: the fit's data are committed (channel/board_fit.csv, exact floats), `make
channel` writes board.sp from them without fitting, and the channel bench makes a fresh fit of the
trace's ngspice data and holds its S21 to within 0.1 % of the committed fit's, 10 MHz to 16 GHz (row
channel_refit). The committed data were refitted on this host (OpenBLAS core SkylakeX), and the
channel rows did not move (signoff sim channel at tt, model, c496e32's tree, whose channel is
1ee6554's, against this change's): loss 15.994 and 15.994 dB, `board` against the ladder 0.0406 and
0.0406 dB, pulse 0.674 and 0.674 %.

Trial outside CI, one host with AVX-512 (Xeon, OpenBLAS 0.3.31 of numpy 2.4.6, scikit-rf 2.3.0):

| run on the same trace data | fit data against the committed | refit_error_pct | fresh fit against the trace |
|---|---|---|---|
| host default (SkylakeX kernel), and with one OpenBLAS thread | the same bytes | 0 % | 0.0000175 dB |
| `OPENBLAS_CORETYPE=Haswell` | differ | 0.000455 % | 0.0000290 dB |
| `OPENBLAS_CORETYPE=Prescott` (reported as core Katmai) | differ, and from Haswell's | 0.000451 % | 0.0000289 dB |
| Haswell kernel and numpy's AVX-512 code off | differ; board.sp equals 1ee6554's committed one | 0.000158 % | 0.0000158 dB |
| 1ee6554's committed fit, read back from its board.sp | | 0.000158 % | |

refit_error_pct came out the same from `board.py --fit --out DIR` and from the channel bench run
under each setting but the single thread (`signoff sim signoff/rx.toml channel --corner tt`). `make
channel`'s mode (board.py --out DIR, no fit) under Haswell, Prescott, and Haswell with numpy's
AVX-512 code off gave board.sp, board_ladder.sp and board.s2p equal to the committed files byte for
byte. The sizing tables (sizing/gmid.py and sizing/delay.py --out DIR) came out equal byte for byte
to sizing/tables/*.csv under the host default, Haswell, Prescott, and Haswell with numpy's AVX-512
code off; their exact check stands. The fresh fit costs the bench about 25 CPU-s: 146 against 121
CPU-s, the two benches run side by side on a loaded 8-core host.

## Front end

**Trim steps too large.** A binary-weighted set of parallel legs gave steps of up to 5.2 % over
38 to 67 Ohm. A conductance linear in the code adds the same conductance each step, so the steps are
largest at the high-resistance end. rx_term now has fine legs tiered by code range (all codes, below
12, below 8, below 4) through a small static decoder; the largest step is 4.3 %.

**Code 0 too high at ss.** A nominal 38 Ohm code 0 read about 47 Ohm at ss, because the PMOS switch
resistance grows 1.43 times there against the resistors' 1.2. The nominal span was widened to 36.9
to 68 Ohm with 35 % of each leg in its switch, which keeps the added capacitance under 15 fF; code 0
reads 45.5 Ohm at ss and code 15 54.4 Ohm at ff.

**Capacitance read three times too high.** A net named `pi` shadowed ngspice's constant pi inside
`.control` expressions. The bench computes in Python instead and uses no `pi` in `.control`.

**Second CTLE stage short of peaking at ss.** Stage 2 gave 6.1 dB at 8 GHz at ss. The first stage's
output common mode falls to 0.44 V there, since the constant-gm current stays nearly flat when hot
while R grows 20 %, which starves the second stage's tail. The degeneration capacitor went from
170 to 210 fF, moving the zero lower: 6.5 dB at ss.

**Post-amplifier gain at ss.** The post-amplifier gave 4.5 dB at ss with 62 Ohm of degeneration;
40 Ohm gives 6.1 dB at tt and 5.2 dB at ss.

**Bias settling.** With 1 pF on vbn the bias took 15 ns to settle at ss, close to its 20 ns budget.
300 fF settles in 4.9 ns.

**Transmitter common mode.** A first lane set the transmitter's common mode to vdd - 0.3 V (0.365 V
at ss). The first CTLE's tails then leave saturation and its peaking at ss drops below 6 dB. The
bench transmitter's open-circuit common mode is 0.55 V at every corner, and the lane takes it from
the front-end bench.

## Clocks

**Uneven interpolator steps.** With 30 ps bench clock edges and no capacitance at the interpolator
output, the worst step reached 7.3 ps. Edges shorter than the I-to-Q spacing make the summed currents
switch one after the other instead of blending. The bench clocks have 50 ps ramps and each
interpolator output carried 40 fF; the worst step was 2.4 ps at tt. With 30 ps edges it was still
3.4 ps at tt and 4.2 ps at ff, so the 50 ps edges are kept for margin. The outputs carry 60 fF
since the 80-fin pairs of the second review's repairs (below), and clk_pi's comment says so.

**Clock buffer duty cycle.** ckp stayed high for 64.3 ps of the 125 ps period with equal fins in the
output inverter, whose rise and fall delays differ. A p:n ratio of 5:7 gives 62.4 ps.

**Clock buffer idle current.** clk_buf drew 120 uA with rst high, because both inputs were pulled low
and the keepers fought the second stage; a first fix still drew 46 uA, the input pull fighting the
feedback resistor. The first stage is now cut off by a header and a footer and its outputs are held
opposite: 0.2 uA in idle.

**Interpolator phases read too early.** With a dwell of two clock periods per code, the Q core's read
window held an unsettled crossing and showed a false 0.3 ps I-to-Q gap error. The buffer settles in
about two periods, and a pair emptied at a sign change lets its current die away slowly. The bench
dwells 2.5 periods and reads the last crossing at least 1.45 periods after the code changes.

**Duty window at ff.** The duty measurement failed at ff because a 1.5-period window missed edge
pairs at its boundary. It now pairs both rise orders over 1.75 periods.

**CPU of the interpolator bench.** The bench cost 431 to 512 CPU-s a corner in the clean-clone run
of 1ee6554, and the planted steering fault repeats it at every corner. Its three decks ran at a
1 ps step, and each bench clock's pulse source set a breakpoint at every corner of its trapezoid,
eight a period, after each of which ngspice restarts its step at a tenth. The decks now run at
2 ps (37 % fewer Newton iterations on codes 0 to 21 at tt) with the same trapezoids as behavioural
sources of time (a further fifth: 13710 iterations and 3822 time points against 27546 and 8823 at
1 ps). At 3 ps the codes' phases spread by 0.27 ps, at 5 ps by 0.88 ps. The dwell stays 2.5
periods: with 4 periods code 16 reads 0.1 ps away and duty_error_ps falls from 0.99 to 0.59 ps at
tt, so the phases are settled to about 0.1 ps and the duty window still holds edges of the code
step (duty_error_ps overstates the settled duty error; not mended here, as it moves the figure).
One run instead of three saves 5 % of the simulated time and moved step_min_ps by 0.02 ps; not
taken. Schematic, `signoff sim signoff/rx.toml pi --corner C` on 68c04d2 (before) and 230ee8b
(after), on this machine beside other runs (load average 6 to 7 on 8 cores):

| corner | step_max_ps | step_min_ps | iq_gap_error_ps | duty_error_ps | cpu_s |
|---|---|---|---|---|---|
| tt | 2.383 → 2.388 | 1.419 → 1.393 | 0.076 → 0.063 | 1.036 → 0.987 | 536 → 303 |
| ss | 2.356 → 2.364 | 1.586 → 1.588 | 0.215 → 0.208 | 1.539 → 1.603 | 486 → 283 |
| ff | 2.631 → 2.615 | 1.383 → 1.348 | 0.057 → 0.075 | 1.454 → 1.337 | 566 → 306 |

Each supply's power moved by 0.4 % or less. The printed 20-80 % edge times of ckp rose by 0.13 to
0.37 ps (fall at ff 3.30 to 3.67 ps), most of it from reading a 3 to 4 ps edge on 2 ps points:
the 1 ps traces read on a 2 ps grid give +0.10 to +0.26 ps. The steering fault still gives
step_min_ps -2.389 ps at tt. The same deck's cpu_s ranged over 256 to 303 at tt with the load.

## Lane

**Switching-point sweep stopped at ss and ff.** The lane's sampler switching-point run (R6) stopped
at ss and ff with "a DEMUX output hardly switches in the sweep": it asked for at least 8 crossings
of each DEMUX output. The sweep's bits change at 7 boundaries in 8, and with a UI only 0.5 ps longer
than the clock's each sampler reads nearly the same bit from one sample to the next, so its output
flips only where the sweep drifts across a transition, a handful of times in 176 bits. The fit now
needs two crossings of each output, and the lane prints the share of readings the fitted switching
point matches (`switching_match`), so a poor fit shows in the figures instead of stopping the run.

**Lane too slow for CI.** A lane took about 31 minutes at tt: 633 s of block runs, two at a time,
then 1210 s for the whole deck. The block runs were set by one transient that stepped all 64
interpolator codes in turn (21 ns). The codes now run in four transients of 16 codes, each from its
own divider reset, and the switching-point run, the longest, starts first; three block runs go at a
time. With the ss and ff lanes running beside it on the same 8 cores, the tt lane's block runs took
263 s and its whole deck 874 s, with the same trim and interpolator codes as before. The whole CI
run then took 34 minutes, 5.5 of them for the planted fault's three interpolator runs of 64 codes
each. The interpolator bench now also runs its codes in three transients of 21 or 22 codes at once:
the three corners took 3.3 minutes together, and its figures moved by 0.011 ps at most (worst step
at ff, 2.499 to 2.510 ps, where a run's first code now starts from the reset).

## Second review repairs

**Half current density did not cure R15.** At corner (d) tails at half the first stage's current
density were still 18 mV (CTLE 2), 23 mV (post-amplifier) and 60 mV (interpolator) short of
saturation. Their saturation voltage fell only from 0.21 to 0.16 V, and the new reference's PMOS
mirror carried 7 to 13 % extra, as it sees more drain voltage. The second reference vbl runs at a
quarter of vbn's density (2.5 uA a fin), its mirror has 11 fins instead of 12, and the interpolator
has 80-fin pairs and 48-fin steering switches.

**A 96-fin interpolator pair made the steps uneven.** The worst step rose to 2.73 ps at tt, because
the wider pair switches more sharply and blends the I and Q currents less. 80 fins and 60 fF output
capacitors give 2.38 ps.

**The second CTLE stage over-peaked once its tails were saturated.** It peaked 7.3 dB at 8 GHz at ss
instead of 6.5 dB, and the front end's eye at ss narrowed from 0.791 to 0.765 UI. The second stage
takes more degeneration (rx_ctle's `degen`): 500 Ohm in the slice and the benches' front end. This
note said 360 Ohm, which no netlist holds (design review R33).

**The review's R17 fixes lower the hold swing.** With 10-fin hold switches the swing at (d) fell from
251 to 229 mV, and with 3-fin loads to 174 mV (benches/op.py's stimulus). A stronger hold pulls the
high output down with the low one, and the input pair still conducts between the outputs in hold.
5-fin hold switches give 336 to 376 mV at every locked and crossed corner.

**Runs started together failed at random.** ngspice sometimes read a half-written `.spiceinit`
("Unknown model type bsimcmg_va"), because every run rewrote the shared file. benches/spice.py now
writes it, the corner headers and the leaf netlists whole (a rename) and only when they change.

**The channel's fit leaked current at DC.** The fit drew 10.000 mA against the ladder's 9.726 mA with
50 Ohm at each end. A matched two-port looks like 50 Ohm at DC whatever its S21, so the trace's DC
resistance was missing. It now sits in two series resistors at the fit's ports, and the fit carries
the rest, held to exactly 1 at 0 Hz. Unbypassed, those resistors doubled the fit's error against the
ladder (0.041 to 0.082 dB) by reflecting against the via stubs; a capacitor across each above 10 MHz
restores 0.041 dB. scikit-rf's own DC constraint spoiled the in-band fit, so the fit is made without
it and the lowest real pole's residue is moved to give exactly 1 at 0 Hz.

## Third review: sampler figures and device comments

**Device comments that the runs contradicted (design review R33).** demux4's output latches claimed
to pull q to 0.12 V; cml_latch's cross pair claimed a weight of 0.23 to 0.28 and its header 3 sigma
figures of 9.0 mV at ss and 8.9 mV at ff; clk_pi's output capacitor read "9 ps with the load",
which is rp and cp alone, and the note on uneven interpolator steps (Clocks) still gave its first
40 fF. Cause: each figure was written from the run of its day and not read again after later
changes; no bench printed demux4's output levels at all. Fix: the demux bench's chain check now
prints the output latches' low level, at the end of track and as the mean over each hold phase
(output_lows, known-answer test in tests/test_blocks.py), and every comment gives a bench's figure:
0.14 to 0.16 V at the end of track and 0.16 to 0.22 V in hold (`python3 benches/demux.py --corner
C chain` at tt, ss and ff, schematic, on this change's trees ade71d2 and 1739b11; 556 to 686 CPU-s
each), a cross-pair weight of 0.22 to 0.23 at tt, ss and ff and 0.20 to 0.31 at (a) to (e), 3 sigma
8.7, 9.1 and 8.6 mV (the same bench's offset check at tt, ss and ff, tree 9087a43; the crossed
corners from the committed table), and clk_pi's 60 fF, about 10 ps with the pairs' drains and
clk_buf's input. No reason for a size changed: the output latches' 6-fin switches pull q low for
the rank's CMOS input, with no error in the chain at any corner (the slave's level was not
measured), and the cross pair's share of the offset (3.5 mV x 0.31 at most) stays below the input
pair's (1.77 mV x 1). term_replica's switches and legs, which had no reasons beside them, now carry
rx_term's size over four and their share of each leg.

**The sampler's offset is over its budget at (b) to (d) (design review R32).** The plan's decision
band budgets 3 sigma of at most 10 mV (R4). The 40-seed offset bench reads 10.2 to 10.5 mV at (b)
to (d) (doc/crossed-corners.md), while the demux bench's device weights, which the block runs give
the model as offset_sigma, read 8.6 to 9.5 mV there and 8.7, 9.1 and 8.6 mV at tt, ss and ff.
Cause, as far as the runs show it: the cross pair's weight ranges from 0.20 at (a) to 0.31 at (b),
highest with fast, hot devices and the lowest input common mode (the post-amplifier's 0.435 V at
(b)); and the weights take three device pairs in quadrature where the 40-seed bench draws every
device, so it reads 0.6 to 1.3 mV more at every crossed corner. Not mended here, as no size changes
in this part: the row (40 mV at tt) is met, the model's band takes the weights' figure, which lies
0.7 to 1.3 mV under the 40 seeds at (b) to (d), and R30's bias moves the common mode that sets the
weight (part 11.2 of the plan).

**The sampler's aperture is not the budget's 0.03 UI (design review R32).** The plan's timing
budget took 0.03 UI for the sampler's aperture. The window run (benches/demux.py aperture, 40 mV
steps) gives 30, 40 and 22 ps from 10 to 90 % at tt, ss and ff and 20 to 38 ps at (a) to (e):
0.32 to 0.64 UI. Its 90 % point sits 2.3 to 2.6 ps after the latch clock's crossing at every corner,
while its 10 % point moves with device speed (-17 to -24 ps with ff devices, -28 ps at tt, -34 to
-38 ps with ss devices), as the tracking output's memory of its input would, set by its triode
loads (not shown apart). A width of that size taken off the eye as a term would leave no margin,
but the model does not take it so: it reads the front end's response averaged by the measured
window (R24), so the aperture is in the eye the samplers see. Fix: the budget is re-derived from
the runs in doc/datasheet.md (Timing budget), where the kernel takes 0.018, 0.042 and 0.009 UI off
the eye's width at the band at tt, ss and ff; no circuit change.

## Third review repairs

**Tail headroom at (d) with a 0.50 V input common mode (R30, R44).** At (d) (ss devices, 0.665 V,
100 C, R x 0.8) the op bench, now run at input common modes of 0.50, 0.55 and 0.60 V, read the first
CTLE stage's tail 24.1 mV short at 0.50 V and the post-amplifier's 0.7 mV over (`python3
benches/op.py --corner d`, tree 746a0fb, schematic). Cause: the first stage's tail ran on vbn at
12.5 uA a fin, where its saturation voltage is 0.212 V; the second stage and the post-amplifier sat
on vbl's 3.3 uA a fin (0.126 V), but their 160-fin pairs ran at 7 to 7.6 uA a fin, where a hot
slow device needs 0.32 to 0.33 V of VGS, on inputs at 0.44 to 0.48 V. A bias I = dV/R changes the
current, not these densities. Candidates, each an op run of benches/op.py's deck at (d) in a copy of
746a0fb's tree with the change named; front-end tails' headroom in mV at 0.50 / 0.55 / 0.60 V:

| candidate | CTLE 1 | CTLE 2 | post-amp |
|---|---|---|---|
| as built (vbn, 86 fins; pairs 160) | -24.1 / 15.4 / 55.0 | 23.3 / 13.7 / 7.4 | 0.7 / 3.4 / 5.4 |
| CTLE 1 on vbl, 344 fins | 42.2 / 83.1 / 122.2 | -3.5 / -9.7 / -13.8 | 9.5 / 12.2 / 14.1 |
| as above, pairs of CTLE 2 and post-amp 240 fins | 42.2 / 83.1 / 122.2 | 28.9 / 21.8 / 17.1 | 32.1 / 34.2 / 35.6 |
| as above, pairs 320 fins | 42.2 / 83.1 / 122.2 | 49.9 / 42.4 / 37.4 | 48.2 / 49.8 / 51.0 |
| CTLE 1 on vbl, 300 fins; pairs 240 | 56.8 / 99.6 / 141.2 | 50.7 / 45.0 / 41.0 | 27.1 / 28.3 / 29.2 |
| CTLE 1 on vbl, 300 fins; pairs 320 | 56.8 / 99.6 / 141.2 | 72.5 / 66.6 / 62.5 | 44.0 / 45.0 / 45.7 |
| CTLE 1 on vbl, 320 fins; pairs 280 | 50.1 / 92.0 / 132.6 | 52.4 / 45.9 / 41.5 | 38.2 / 39.6 / 40.6 |
| CTLE 1 on vbl, 320 fins; pairs 320 (built) | 50.1 / 92.0 / 132.6 | 62.1 / 55.5 / 51.0 | 45.8 / 47.1 / 48.0 |

vbl's reference gives 8 % more current a fin against vbn's at (d) than at tt, so 344 fins put 1.24 mA
into CTLE 1 at (d) and pulled its output common mode down to 0.43 V, starving CTLE 2; 320 fins give
0.81 mA at tt (0.86 before) and 1.16 mA at (d). Fix: every front-end tail on vbl (CTLE 1 320 fins),
and the second stage's and the post-amplifier's pairs doubled to 320 fins (3.8 uA a fin and VGS
0.264 V at (d) by gmid_ss.csv); the first stage keeps 160 fins for the pads' capacitance. Built, the
front-end tails hold at least 45.8 mV at every locked and crossed corner and common mode (the
post-amplifier at (d), 0.50 V); the least of all tails is 9.1 mV, the interpolator units' at (d),
which run on vbl at the same density as before (`python3 benches/op.py --corner C`, schematic).
The wider pairs raise gm at the same current: the pair's peaking at (d) at code 3 went from 10.65
to 12.89 dB (`python3 benches/frontend.py --corner d --peaking`, candidate tree, schematic).

**The CTLE's top code over-peaked at ff once the pairs were wider (R31).** With the pairs of R30's
fix the pair's peaking at the logic's code 3 rose to 12.89 dB at (d), inside the 12 to 16 dB window
without a further code, but to 16.14 dB at ff (`python3 benches/frontend.py --corner C --peaking`,
candidate tree, schematic). Cause: ff, (b), (c) and (d) are all R x 0.8 and calibrate to trim codes
12 to 13, so the logic sets them one code; the devices alone spread the pair 3.3 dB across them at
code 3 (2.9 dB at code 2). A third bit or a code on the first stage would add codes that the trim
cannot choose between these corners, so neither was built. Fix: the second stage's degeneration
from 500 to 460 Ohm (the branches unchanged), which moves the top code down about 0.45 dB at both
ends: 12.44 dB at (d) and 15.58 dB at ff, and 13.32 to 15.19 dB at the other corners at their codes
(`python3 benches/frontend.py --corner C`, schematic). The window holds by 0.44 dB at (d) and
0.42 dB at ff; 450 Ohm gave 12.32 and 15.43 dB, 470 Ohm 12.55 and 15.72 dB.

## Model and block runs

**Bit slips at code wraps.** The bit-level sampler first placed each word's samples at the code's
phase modulo a UI, so a wrap of the code moved the sampling instant back by about a UI and dropped
or repeated a bit. The sampler now accumulates the shortest signed phase change between successive
codes, as the interpolator turns.

**Bathtub spread over a UI.** Recorded sampling positions that straddle the edge of the position
window were labelled against different bits. The bathtub first brings the positions within half a
UI of their circular mean.

**Wrong known answer for the jitter bathtub.** A test expected a bathtub width of 2 x 7.034 sigma at
1e-12. With random data only half of the wall crossings are errors, so each wall costs
Q^-1(2e-12) = 6.937 sigma; the test now expects that.

**Code phases read before they settled.** The clock sweep read each code's phase 1.25 UI after the
code step. The latch clock crossings take 3.5 UI at tt to settle within 0.07 ps, and at ss they
overshoot by up to 1.3 ps and take 3.8 UI to settle within 0.5 ps. The sweep dwells 8 UI a code,
reads each sampler at its last crossing before the next step, and fails when the settling is not
seen; 7 UI failed that check at ss.

**The lone-bit pulse overstates the eye width.** At tt the lone bit peaks at 546 mV at the DEMUX
input, past the post-amplifier's linear range, so the pulse's superposition of the front end's own
PRBS bits gives 0.924 UI against 0.816 UI on transistors (0.877 against 0.794 UI at ss). The
transistor eye stays the lane's; the model's eye is checked against it by the rows
model_eye_height and model_eye_width.

**CPU of the block runs.** With the edge side in the clock sweep, an 8 UI dwell and two sampler
runs added, the block runs cost 1842 ngspice CPU-s at tt against 980 before, and the lane, the model
bench and the model fault each repeat them. The sweep of the edge side gave the data side's phases
plus half a UI within 0.02 ps at tt and ss (`benches/lane.py --edge-side`), so the benches take
those; the model bench leaves out the switching-point sweep and the front end's PRBS run, which
move only the code on which the loop settles; the aperture grid is 2 ps. The model bench's block
runs then cost 778 CPU-s at ss.

**The block runs still cost 1100 to 1650 CPU-s a corner.** The model bench's block runs took 1145,
1088 and 1158 ngspice CPU-s at tt, ss and ff (68c04d2, schematic), the lane bench's 1649 at tt on
a loaded machine (c496e32), and CI repeats them about seven times. ngspice's own counts
(`rusage`) showed the causes. The clock sweeps ran 36 ns of the data side's chain, and rank2 held
250 of its 748 devices, though only its clock input loads a latch clock. Each corner of the bench
clocks' pulse sources set a breakpoint, after which ngspice restarts from a tenth of its step: a
quarter of the sweeps' time points. The sampler decks ran at 0.5 ps, and the offset and window
decks ran every point of their grids. The wake deck ran the whole chain through the 8 ns bias
wait. Fixes:
- codes 32 to 63 are codes 0 to 31 with both sign bits turned, the interpolator's inputs a half
  8 GHz period later. The unchanged sweeps gave their phases within 0.010 ps, so they are taken
  from codes 0 to 31 plus a UI. One run of codes 0 to 31 would step across the quadrants, which
  settles in 244 ps at tt against 217 ps within a quadrant, so the two runs of 16 stay;
- the clock runs hold rank2's clock section alone (the ck4 inverters, the toggle and the ck2
  driver), and their bench clocks come from behavioural sources of the same trapezoids, which set
  no breakpoints;
- the pulse runs and the sampler decks step 2 ps. The offset and window decks find each flip on
  every eighth or fourth grid point first, then on the points between;
- the wake runs the bias through the wait on rx_bias and the interpolator core alone, and the
  clocks from an operating point with the bias on. A release 0.3 ns after that operating point
  started the dividers an 8 GHz period late at ff (clock wake 0.688 ns against 0.565 ns); they are
  released 1 ns later;
- the switching sweep stays at 1 ps: at 2 ps its switching point moved by -0.375 ps at ff, and the
  lane's interpolator code there turned from 55 to 56 on the model.

The tolerances held against the unchanged runs at tt, ss and ff: each code's phase within 0.3 ps
(it moved by 0.14, 0.08 and 0.15 ps, and by as much with the switching point added); sampler
skews within 0.1 ps (0.012 ps); the switching point within 0.5 ps with every reading matched
(the same); pi_settle within 10 % (-0.7, +0.02 and -5.8 %) and the loop latency in words the
same; aperture and sensitivity within 5 % and offset sigma within 2 % (the same); clock and bias
wake within 2 % (-0.3 % at most, and the same); the pulse's peak within 0.5 % (-0.05 % at most)
and its baseline within 1 mV (the same). On the model: the timing margin within 0.01 UI (-0.0008,
-0.0053 and -0.0002 UI), the wake words within 1 (35 at every corner), the wander within 0.5 codes
(0.38 codes at most), and the lane's codes from the logic on its model the same (trim 7, 2 and
13, CTLE 1, 0 and 3, interpolator 13, 6 and 55).
The model bench's block runs now cost 345, 324 and 365 CPU-s at tt, ss and ff, the lane bench's
580, 496 and 558 without the front end's PRBS run (model bench, and `benches/lane.py
--write-params`, on this tree, schematic, a loaded machine).

**The whole-lane deck cost 5.7 CPU-s a bit, and a second front-end deck placed its eye.** Rerun
here, c496e32's tt deck at `.tran 1p` took 18,410 time points and 57,268 Newton iterations (1,375
CPU-s) for 242 bits launched, and the block runs carried a 127-bit PRBS deck of the front end (89
CPU-s) for the front end's eye and the delay that places the lane's compared bits. Causes: without
a largest step ngspice holds its step to the 1 ps output step; a third of the points at any setting
fall in the picosecond after a bench clock's corner, where ngspice cuts the step to a tenth;
SETTLE_BITS counted the channel's 40-bit flight, which the stop time already holds; PIPELINE was
0.6 ns longer than the rank's 0.9 ns. Fix: a largest step of 5 ps and reltol 2e-3; 40 bits before
the compared ones (the eye over 128 bits is settled from launch 36 at tt, ss and ff: the DC start,
with the transmitter held at the first bit, settles that slowly); PIPELINE 1.0 ns against 894 to
917 ps; the stop time from the pulse response's peak time plus 2 UI; the front end's eye, its middle
and the lane's delay read from the lane's own dp-dn. `signoff sim` of the lane at tt, ss and ff
(schematic): 228 bits, 7,291 to 7,300 points, 24,904 to 28,111 iterations, 613 to 700 CPU-s; the
lane's figures within 0.6 % (eye height), 0.002 UI (eye width), 1.4 ps (rank setup) and 0.003 UI
(divider gap) of the 1ee6554 run. Not met: the review's 2.5 CPU-s a bit; the deck costs 2.7 to 3.1.
Against `.tran 1p` at ff, reltol 3e-3 saved 7 % more iterations but moved the divider gap by
-0.0054 UI (its crossings jitter by up to 0.5 ps a cycle at any loose setting), and the bench clocks
written as behavioural sources without breakpoints saved a further fifth but moved the clocks'
crossings by 2 ps and the rank's setup by up to 3.5 ps. The front end's eye on the lane's trace,
loaded by the real samplers, is 0.011 UI wider at tt than the separate deck's with its tracking
pairs at 1 ps steps (0.009 at the new steps), 0.018 UI at ss and 0.002 narrower at ff.

**Codes 16 to 31 are not codes 0 to 15 a quarter period later.** The decoder gives code 16 + s the
weights of code s with the pairs' roles exchanged: the q pair takes the leading input with 16 - s
units, the i pair the lagging one inverted with s units. One clock sweep of codes 0 to 15 would then
give codes 0 to 31 plus half a UI and save one of the two (71, 87 and 105 CPU-s at tt, ss and ff in
the model bench). Against the two sweeps of the model bench on d821176 (schematic), codes 16 to 31
lie off codes 0 to 15 plus half a UI by up to 0.21, 0.14 and 0.27 ps in data and edge phase at tt,
ss and ff (at tt and ss least at the quadrant's ends, most in its middle), where the sign bits'
symmetry held 0.010 ps. The skews agreed within 0.011 ps; pi_settle, the slower of the two sweeps',
would stay at tt and ss, but at ff it would fall from 173.6 ps (codes 16 to 31) to 161.4 ps (codes 0
to 15). Cause: the pairs' steering gates are not driven alike. Each unit's i-side steering device
takes its gate from the unit's 1-fin inverter, the q-side one straight from pi_t (100 ohms in the
benches). With both gates of every unit driven from ideal sources, in a copy of clk_pi in a
diagnostic run's netlist, codes 8 and 24 at tt and 5 and 21 at ff lay half a UI apart within 0.002
ps; with the sign-select gates driven so instead, the 0.21 ps at tt stayed. At 1, 1.5625 and 2 ps
time steps codes 8 and 24 at tt lay 0.21 ps off, so the departure is the circuit's, not the
solver's. The two sweeps of 16 codes stay.

**The lone bit's superposition put the model's crossings late (design review R24).** The model
superposed a lone bit at full swing, whose 549 mV peak at tt passes the post-amplifier's 0.5 Vppd
linear range, so every modelled transition copied a saturated edge: the model's eye was 10.7 % (tt)
and 11.9 % (ff) wider than the transistors', and at the logic's code the edge samplers on
transistors read late (balance 0.781 at ss, 1.000 at ff). The model now holds a response with an
entry for each history of three bits and linear cursors beyond, fitted by least squares at each of
64 phases a UI on the front end's own PRBS7 run through the channel (model/response.py). Its eye of
the lane's own bits lies 0.64, 0.57 and 1.64 % from the transistors' in width at tt, ss and ff
(lane bench, 94e07fc, schematic), and 1.00 % on a PRBS15 stretch that the fit never saw (model
bench at tt, unseen_width_error_pct).

**Windows centred on the eye left the earliest crossings late.** With each bit's window the UI
centred on the fit run's eye middle, the model's eye of the fit's own bits came 4.2 % wider than
the run's at tt (0.871 against 0.836 UI), its earliest crossings up to 1.9 ps late: they lay at a
window's end, where the next bit is a linear pre-cursor and its interplay with the run before it
is lost. Starting each window three quarters of a UI before the eye middle puts every crossing a
quarter UI into the window of the bit it leads to, in the table: 2.8 %, and with 24 bits of memory
instead of 20 (residual 5.7 against 6.5 mV rms) 1.8 % (1.0 % on the PRBS15 stretch).

**The switching sweep through the channel could not place the switching point (R26).** The data
side's sweep, 120 bits through the channel, gave 92 readings that matched the window-averaged
input equally over offsets from -9 to +5.75 ps at tt: the channel's edges spread the crossings, and
few readings fall near one. The sweep stays on steep steps straight into the pads, whose decisions
flip where the step passes the window's 50 % point and place the window on the latch clock's
crossing within 0.25 ps. The edge side is checked through the channel at the logic's code on the
lane's own deck (edge_switching_error_ps): +0.75 to +1.00 ps at tt, +3.00 to +3.25 ps at ss and at
least +5.5 ps at ff from the model's edge instant.

**The edge samplers read late at ss and ff.** With the fitted response the logic's code
is 13, 7 and 55 at tt, ss and ff against 12, 4 and 54 from the lane's own eye middle, and the edge
DEMUX's balance is 0.484, 0.969 and 1.000 (lane bench, 94e07fc, schematic): the rows
lock_code_error (3 codes at ss) and edge_balance (ss and ff) are missed. The model's eye now agrees
with the transistors', so the cause is where the model puts the samplers, not the waveform. Two
parts are seen. First, the sampler is not linear: the window run's 40 mV step gives a window 40 ps
wide (10 to 90 %) at ss with its 50 % point 8.6 ps before the latch clock's crossing, while a
400 mV step gives 12 ps with its 50 % point at 4.5 ps before it, and at 500 mV the flips are out of
order. The kernel taken from the small step reads a large transition at its mean, 3 to 4 ps before
its 50 % point; on the lane's own trace at ss a box kernel about the 50 % point places the edge
samplers within +0.75 to +1.00 ps, the measured kernel at +3.0 ps. Second, at ff every kernel
leaves the edge samplers at least 4 ps late: the switching point taken on steep over-equalised
steps grows from -1.0 ps at tt to -3.75 and -8.75 ps at ss and ff, as R26 saw, and the sweep through
the channel could not resolve it. Mended by the switching point through the channel (below).

**A run through the channel at one code bounded the switching point from one side only.** The
switching point is now taken through the channel (blockruns' crossing run): the front end on
PRBS7 through the board with both DEMUX sides behind it, the edge side at the code that the fit
run's eye and the window run's 50 % point put on the crossings, the data side 16 codes later on
its own interpolator code, so both sides' samplers sit on the same crossings. Held at that code,
the ss run's crossings lay 5.3 to 11.8 ps (10 to 90 %) before the edge clock's crossing and every
transition read late, and the best offsets ran from the last crossing to the search's end. Fix:
the transmitter's UI is longer by 0.1875 ps, so the crossings slide 24 ps past the samplers over
the 128 bits read, centred on that code; every side then saw readings on both sides of its
decision (0.98 to 1.00 of them matched at tt, ss and ff).

**The run through the channel at 1 ps steps cost three times the steep-step sweep.** At `.tran 1p`
it took 565 to 596 CPU-s a corner. It now takes the whole lane's step control (lib/decks.py: 5 ps
largest step, reltol 2e-3) and the lane deck's pulse clocks from 1 ns before the first bit reaches
the DEMUX input: 311 to 326 CPU-s (205 to 231 with the sweeps' smooth clocks), against 200 to
205 for the steep-step sweep it replaces.

**The offset that matched most readings left the model's edges early.** Fitted on the run's own
input averaged by the window, the edge side's switching point gave the lane at ss the logic's code
6 and a balance of 0.781, where the model read 0.59 at that code: on the lane's own input the
model's edge instant read 0.766 of the transitions late. Three parts were found. The fit run loads
the post-amplifier with a stand-in for the DEMUX; with the DEMUX itself, the crossings fall 0.77 ps
earlier at ss (0.02 at tt, -0.17 at ff), matched by 4-bit history. The clock sweeps' latch clocks,
at 2 ps steps from smooth sources, cross 0.36, 0.51 and 0.83 ps (tt, ss, ff) before those of a
run at the lane's step control and pulse sources (1.05 to 1.31 ps with smooth sources there). And
the sampler decides on more than the sign at one instant, so the offset that agrees with most
readings need not read as many transitions late as the samplers do. Fix: each side's switching
point is fitted on the model's own response read on the run's bits and launches, at the offset
where the readings the model calls early and those it calls late against the samplers are as
many, and it is taken from the sweeps' crossings (the run's crossings less their shift from the
sweeps'). The run's own input, as it is and averaged by the window, gives the two other fits that
the lane bench prints; the code that centres the data samplers in the lane's own eye takes the
fit on the input as it is.

**The lane deck's operating point failed at tt, code 12.** With the switching points through the
channel the logic's code at tt became 12, and ngspice found a singular matrix at xslice.kq180 and
failed through gmin and source stepping under KLU at reltol 2e-3. SPARSE 1.3, the default reltol,
or a 1e12 ohm shunt from every node to ground each converged to the same point (kq180 at
0.69999 V). Fix: the lane's step control carries `.options rshunt=1e12` (1 pA at a volt, far under
the devices' leakage); the lane deck and the crossing run take it, the sweeps do not.

**The ff lane deck's operating point failed again with clk_buf4's idle gate.** On the tree that
merged the third review's repairs (the front end's tails on vbl, clk_buf4's headers and clamps on
idle, clk_div2's reset-gated loads), the ff whole-lane deck stopped before its first step: singular
matrix at xb4q's noup270 and xdivi's core under KLU, then "timestep too small" at the operating
point, with the 1e12 ohm shunt. On that deck's operating point alone (ngspice outside the bench), a
shunt of 1e11, 1e10 or 1e9 ohm, gmin 1e-11 or 1e-10, or SPARSE 1.3 each converged; `.options
noopiter` did not. Fix: the shunt at 1e11 ohm (7 pA at 0.7 V, still far under the devices'
leakage); the whole ff lane then ran on the merged tree with every row met (`signoff sim
signoff/rx.toml lane --corner ff`, schematic: 0 errors of 128, 563.3 mV, 0.826 UI, lock_code_error
1, balance 0.484, model width 1.14 %).

**Result of the switching points through the channel.** In the clean-clone run of 72e30d9 the
logic's codes on the model are 12, 5 and 49 at tt, ss and ff, against 12, 4 and 49 (modulo 32)
from the lane's own eye middle: lock_code_error 0, 1 and 0; the edge DEMUX's balance 0.438, 0.531
and 0.469; the model's width 0.97, 0.58 and 0.81 % from the transistors' (lane bench, schematic).
The two sides' switching points on the model's response differ by 0.00, 0.50 and -0.49 ps
(switching_sides_ps), which the model bench, without the run, leaves out.

**The lone-bit fault no longer moved the lock.** The planted case that puts the lone bit's pulse
back in the model was to be caught by lock_code_error or edge_balance. With the switching points
fitted through the channel on the fitted response, the model with the pulse in its place (read off
the fitted waveform at full swing and averaged by the window, tests/faults/model_lone_bit_pulse.patch)
still locked within a code: codes 13, 5 and 50 at tt, ss and ff against 12, 5 and 49, lock_code_error
1, 1 and 1, balance 0.484, 0.531 and 0.531 (lane bench on a patched copy of 5fb9d05's tree with the
clean tree's kept runs, schematic). A first form, the pulse read off the samplers' fitted response,
gave the same codes. The model's eye width shows it: 5.13 % from the transistors' at tt against
0.97 % clean (0.69 % at ss, 4.17 % at ff), so the case is listed against model_width_close, by
0.13 points. The kept block runs had first missed a patched copy, whose header names another
folder: the digest now names the project's folder as $ROOT, and the lane deck is kept beside the
block runs under its codes, so the case costs the decks at the two corners where the code moved.

**The centring code read on the window-averaged eye hid the miss at ss.** Comparing the logic's
code with the code that centres the samplers in the lane's input averaged by the measured window
gave 0, 1 and 0 codes at tt, ss and ff, because model and reference then shared the kernel's error;
the row compares with the lane's own eye middle, as defined (3 codes at ss), and the windowed
code is printed beside it (lock_code_error_windowed).

**The response cost twice the pulse's CPU a model word.** Reading each phase's table and cursors
with fancy indexing took 660 us a word at +200 ppm against 292 us for the pulse; the cursors of
each phase laid out once on the bits that reach a sample bring it to 334 us.

## Logic

**Acquisition never locked at +-200 ppm with a wider dead band.** Lock waited for a reversal of the
vote at a one-code step. With drift and a dead band the votes near lock are zero, so the drift
carried the code past the lock point with the vote keeping its sign. The halving from two codes to
one is now the tracking step, and sets locked.

**Tracking wandered 4 to 4.9 codes at +-200 ppm.** A dead band of 2 let near-tie votes drive both
paths. With the DEMUX and rank counted in the loop latency (L = 4) a dead band of 4 still gave 4.15
codes on the typical corner's parameters. A sweep of dead band 6, 8 and 10 and integral gain 2^3
and 2^4 on the tt, ss and ff parameters (benches/logic.py cases, model) gave 2.9 to 5.6 codes; the
registers reset to a dead band of 8 and a gain of 2^3, at most 3.85 codes.

**The loop never locked at 0 ppm at ff.** With a dead band of 6 the acquisition reached the balance
point at ff in one 8-code step, and every vote after it was a near tie: with no reversal the step
never halved and the loop never reported lock. The dead band now holds in tracking only.

**The checker counted errors just after lock.** It synchronised during acquisition, and an 8-code
step then shifted the stream by a bit. The checker re-seeds at lock.

**The checker never recovered after a wake.** With the DEMUX and rank modelled as a word of delay,
the first words after a wake were stale, the checker synchronised to them and then counted half of
every word wrong. It now drops back to hunting after two words in a row with more than 8 errors.

**Synthesis refused the checker.** A loop ahead of the reset branch of a block with an asynchronous
reset is not a pattern Yosys accepts; the loop moved into a combinational block.

**The first reset test missed every output.** Setting rst_n to 0 at time 0 gives no falling edge, so
no flop was reset. The test starts with rst_n high and pulls it low at 0.2 ns.

**Edge samplers late at ss and ff (open).** On the codes the logic found on the model, the edge
samplers' early/late balance on transistors was 0.500 at tt, 0.766 at ss and 1.000 at ff over the
lane's 128 bits (commit 88174f1, bench lane): at ff every edge sample took the following bit. The
logic's code at ff is 57, two codes (4 ps) from the code that the front end's transistor eye middle
gives (55). The model places the crossings from the lone-bit pulse, which overstates the eye width
by about 0.1 UI; the lane's data samplers stay well inside the eye, with no error at any corner. Not
mended yet: the fitted response of design review R24 (under Model and block runs) did not mend it.

**`make pi` ran no corner.** benches/pi.py and benches/demux.py took the corner as their first
positional argument, so `--corner tt` was read as a corner named "--corner". Both take `--corner`
now, with the locked corners and the crossings (a) to (e) as its choices.

**Parallel `signoff sim` runs emptied each other's folders.** Its output folder defaults to
build/signoff/rx and is emptied at each start, so two runs at once (and a whole run's report) were
lost. The wire-load script gives every run its own output folder under build/wireload/.

**The degeneration code's first thresholds put (e) on the wrong code.** With thresholds 4, 8 and
12, corner (e) calibrates to trim 4 and took code 1, 16.5 dB of peaking, and a one-code calibration
error would have moved (d) off code 3. The thresholds sat on the codes that a 20 % resistor spread
gives. They are 6, 8 and 11 now, so a trim one code off keeps every corner inside the window.

**Plain resistor branches left 4 dB of spread inside one code.** A code that reads the resistor
spread cannot see device speed or temperature, and from ss to (e) the pair's peaking still moved
4.0 dB, with no room for at least 12 dB at ss and at most 16 dB at (e). Each branch's switch is now
about 60 % of its resistance, so the branch tracks device speed: 3.0 dB, 12.58 dB at ss and 15.55 dB
at (e) (benches/frontend.py --peaking-table, schematic).

**The calibration comparator missed a 1 mV decision after a 20 mV one.** At tt and (a) with a
0.33 V input, cal_cmp read -1 mV wrong right after +20 mV. The preamplifier's 25 kohm loads on the
384-fin pair's drains (about 0.6 ns) and the pair's Miller capacitance behind the replica's 10 kohm
were too slow for one clk_ref period. Half the load resistance at twice the current fixed it.

**The comparator's preamplifier had no gain at (c).** With a 0.22 V input at fast and hot devices
the slvt pair's gate-source voltage was about 0.08 V and the pair sat in triode, for a gain of 0.6.
The pair is lvt now with 10 kohm loads, which leaves at least 17 mV of headroom at every corner for
a gain of 3.9 to 6.5. The lower gain raised the 3 sigma offset from 3.70 to 4.08 mV, and a 64-fin
StrongARM pair with 16-fin cross pairs brought it to 3.58 mV (benches/offset.py, 40 seeds, tt).

**The offset bench stopped with "time step too small".** The comparator's NOR latch started
metastable from the operating point and the run's largest step was 5 ps. The latch now starts set
(an initial condition on cmp) and the largest step is 1 ps.

**The replica could not be an exact copy of rx_term.** Several of rx_term's switches (5, 3 and 7
fins) do not divide by 4, and the replica is a x4 impedance copy of one side. rx_term's switches are
now multiples of 4 fins, with each leg's resistor adjusted to keep its resistance at tt; every code
moved by less than 0.1 ohm at the locked corners and at (d) and (e) (benches/frontend.py term run).

**A trip half a step below 50 ohm made the calibration fail at ss with -5 mV of offset.** The
replica's switches carry 0.28 V against the lane's 0.15 V, so the replica reads 0.3 to 2.2 % high,
and at ss code 0 (46.6 ohm) already sat above the trip: every code read 1 and the search failed.
The trip is set at 50.46 ohm a side in the replica's terms (the divider's top resistor 2008 ohm),
chosen from the replica's DC margins at all eight corners and both ends of the common-mode range.

**The calibration transient stopped on "timestep too small" around the comparator.** The
comparator's regeneration under trapezoidal integration with steps of 10 ps or more, a bias that
started at time zero, and most likely the comparator's NOR latch starting from its metastable
operating point (q and qb both at 0.349 V in a failed tt run's operating point) stalled ngspice,
and a first version reran such a case with finer settings. The calibration now runs once with gear
integration, a tight charge tolerance, the bias enabled from the operating point and an initial
condition on each comparator's latch; every case at the eight corners ran the first time.

**The calibration transient cost 70 to 120 CPU-s and the term bench five of them.** Each trim code
waited 8 clk_ref cycles, and the comparator needs steps of 1 to 5 ps at every clock edge. The +5
and -5 mV comparators now decide on the same replica in the nominal run, and the reset wait is 4
cycles: against a wait of 8 the margin at each decision moved by at most 0.020 mV at tt, ss and ff
(0.061 mV at a wait of 3). The term bench fell from 345 to 598 CPU-s a corner to 176 to 256.

**The replica's margin in the transient sits 0.06 to 0.15 mV above its DC value at any wait.** The
clocked comparator's kickback averages through vtrip's divider, whose source impedance is higher
than vrep's. No code lies within 0.5 mV of the trip at tt, ss and ff, so the model keeps the DC
margins and the bench states this.

**The lane at ss with doubled wire loads failed its own end check.** The deck wrote its stop time
with six digits (1.50547e-08 s) while the check compared the waveform's last time with the unrounded
1.505472e-08 s at a tolerance of 1e-6, so a run that had reached its end read as cut short. Every
deck now writes its stop time with nine digits.

**The word clock's paths missed 2 ns by 1.9 ns at the slow corner in the first synthesis.** The
CDR's early and late counts were written as running sums in a loop over the 32 bit pairs, which
synthesises to a chain of 32 adders, and the vote, integral and phase update followed it in the same
word. The counts of rx_cdr, rx_align and rx_prbs7_chk now come from rx_ones, a balanced adder tree
of the same function; the logic bench's 18 cases pass unchanged and the flow closes with 46.8 ps of
setup slack at the slow corner (routed layout, clean-clone run of 1ee6554).

**The word clock's gate could take its enable as the latch closed.** rx_clkgate synchronised the
enable on ck2's falling edge, the edge on which the divider moves the raw word clock, so the enable
could change at the latch's input just as the raw clock rose and closed it. The enable is now
synchronised on ck2's rising edge, half a ck2 period from every edge of the raw clock.

**The host's ports cost 355 hold buffers after the clock tree.** The register port's input delays
counted from the ideal clock edge, so with about 150 ps of tree latency every APB input looked like a
hold miss. The register port and the analog controls now count from the mean clock arrival at the
registers (the SDC reads it after the tree), and the comparator and rank2's bytes, which leave the
analog ahead of the logic's tree, count from the port. The repair after the tree inserted 20 hold
buffers (flow runs on the working tree before 1ee6554, routed layout).

**The flow's global placement stopped in OpenSTA at a lower density.** At a core utilisation of
30 % and a placement density of 0.40, timing-driven global placement aborted on an assertion in
OpenSTA's required-time update, twice on the same input; the same placement with timing-driven mode
off routed with as many violations in its first pass. The flow keeps 40 % and 0.55, which route
clean.

**The per-corner slack report used a flag this OpenSTA no longer has.** report_worst_slack takes no
-corner; the flow's hook now writes each corner's worst setup and hold slack from `worst_slack
-scene`, and the bench fails when a corner or a slack is missing from that report.

**The slice drew a quarter to a third of its active current in idle.** The idle bench read 4.02 of
12.28 mA at tt (2.76 of 10.53 mA at ss, 5.63 of 16.00 mA at ff; clean-clone run of 1ee6554,
schematic; 4.020 of 12.280 mA at tt again on the tree of 9087a43). Idle stops the bias, the
interpolator tails and clk_buf, but a current-sourceless latch has no tail to turn off: the DEMUX
latches conducted through whichever clocked pair the stopped k phases left on (about 3.0 mA), and
each divider latch's reset pulled q low against its always-on PMOS load (about 0.8 mA for both
dividers; design review R28). Mended: clk_buf4 holds all four k phases low in idle at its output
stages (a header on idle over each output PMOS and a 1-fin clamp), so every DEMUX latch has both
clocks low; the m nodes and their keepers are left alone, as the divider's reset holds them. The
divider's latches are now div_latch, cml_latch's circuit with the q-side load's gate on rsti, so the
load is off while the reset pulls q low. The idle bench reads 82.1 uA at tt, 0.67 % of the active
current (98.7 uA, 0.94 % at ss; 101.1 uA, 0.63 % at ff; `signoff sim signoff/rx.toml idle --corner
C` on the trees of ee39f8a and 1340c7d, schematic), against the own rows idle_current (0.5 mA at tt)
and idle_share (5 % at every corner).

**The first ck2 rise came 65 ps after the wake's release.** With clk_buf4 holding ki180 low in
idle, ki180 rose to its reset level (high) as idle let go, at the instant the data rank's reset
(div_rst) let go too, and the rank took it as a ck4 edge: the clock wake read 0.065 ns at tt
against 0.719 ns (idle bench, first run of the gated clk_buf4). Both ranks now leave reset on
rsti, the data divider's sync5, some 300 ps after div_rst; each then counts from its divider's first
k180 rise, as before, and the clock wake reads 0.722 ns at tt.

**The gated clk_buf4 skewed its sampling edges.** A header under each output PMOS and a dummy of
rank2's ck4 inverter on k0 (k0 drove 39 fins of gate against k180's 43: design review R33) slowed k0
and k180 more than k90 and k270: the falling k phases lay 0.86 ps apart at tt against 0.50 ps
before (benches/demux.py sampling_edges on the lane deck, schematic). k90 and k270's output PMOS
went from 3 to 4 fins with a 5-fin header, which loads m90 as m0 is loaded: 0.19, 0.28 and
0.19 ps at tt, ss and ff, against 0.50, 0.57 and 0.51 ps before the change. Not mended: the rising
k90 and k270 now lead k0's by 1.6 to 1.9 ps (0.57 ps before), and the block runs, which read the
samplers at the crossings of the latch clock pairs, give a sampler skew of +-0.46 ps at tt against
+-0.29 ps before (the logic bench's case, make case's run on the tree of 1340c7d). The output
stages are to be sized on both edges.

**clk_buf's duty-cycle error is 2.47 ps at (e), against 2 ps.** At (e), fast devices with
resistors +20 % and capacitors +10 %, both outputs stay high up to 2.4 ps too long on codes near a
quadrant's end (codes 12 to 15 of either core, 2.39 ps on a run of codes 8 to 29 at (e), schematic).
The output stage's n at 8 fins (p to n 5 to 8) left 1.95 ps on those
codes; at 9 fins the whole pi bench read 1.56 ps at (e) but 1.85 ps at tt and 2.98 ps at ss
(against 0.99 and 1.60 ps; `python3 benches/pi.py --corner e` and `signoff sim signoff/rx.toml pi`,
tree of 9d17983, schematic). The output ratio moves every code and corner alike, and ss's error
lies on the other side, so it is back at 5 to 7. A 14 kOhm feedback resistor (20 kOhm) moved no
code's error by 0.01 ps, so the code step's settling is not the cause. The error grows where the
interpolator's output is slow (larger R and C at (e) than at ff, 1.34 ps) and is largest at the
ends of a quadrant. A likely cause, not shown by a run: the first stage's self-biased level, set
through its header and footer, lying off the second stage's trip point. Not mended in this issue: the first and second
stages' trip points are to be matched and shown by the pi bench at tt, ss, ff and (e).

**The idle bench's decks stopped on "timestep too small" when the clocks were released.**
Trapezoidal integration with steps up to 25 ps stalled at the release, and gear did too after the
full 34 ns wait. The clock chain's decks run with gear and steps up to 10 ps, the whole slice with
steps up to 5 ps.

**The phase deck on the logic's codes stopped at ff.** On codes 61 and 31 (the stub plant's lock)
the phase deck stopped on "timestep too small" 0.24 ns after the bring-up's release at ff, with
steps up to 10 ps and up to 8 ps alike, at the same instant. Up to 5 ps it runs (151 CPU-s for that
deck at ff) with its crossings settled to 0.013 ps; the wake deck keeps its 10 ps.

**The slice deck's current windows held no whole clk_ref period at ss.** The currents were read
over the first whole clk_ref period from 1.2 ns and from 1.7 ns after the close, which needs
clk_refdiv's first rise within 0.5 ns of 1.2 ns. With the gated clk_buf4 its operating point put
the first rise at 2.17 ns at ss, and the bench failed. The currents are now read over the period
that ends at the close and the one that ends at the deck's end: a whole period takes out the
ripple at any phase, and the same traces read 12.301 mA and 82.1 uA at tt against 12.305 mA and
82.9 uA from the first whole periods.

**The phase deck restarted the dividers 2 UI away at ff.** Releasing div_rst 0.3 ns after the
operating point starts the dividers one 8 GHz period away from a release on a settled chain, so the
phase before the idle and after the wake differed by 2 UI. The phase deck now brings the chain up a
clk_ref period later, and the dividers restart in the same phase at every corner.

**The idle rows could hardly fail.** The phase deck drove a fixed code from sources, so the code the
logic keeps never entered it; its shift was taken modulo a UI, so a DEMUX rotation at wake was
printed and not judged; and the codes were read with the manual code register, which forces the code
and stops the integral path (design review R29). The logic now runs in automatic mode through the
idle: idle_tb prints the loop's phase accumulator, code and integral after the last word before the
idle and after the first word of the wake, the decoder's pi_t and pi_s a word later, and the wake
advance through the WAKE register. idle_codes_kept counts the trim, CTLE code and integral that
moved, the accumulator if it is not the one before plus the integral step and the wake advance, and
pi_t and pi_s if they are not the decoder's outputs for the new code. The phase deck takes the
logic's pi_t and pi_s: the code held through the idle (61 at the stub plant's lock) until 1.5 ns
after the release, where the crossings are compared with those before the idle, then the code after
the advance (31, 34 codes on, which moved the crossings by 65.9 to 66.1 ps at tt); the whole UIs of
the comparison are the own row idle_phase_rotation. The planted fault
tests/faults/cdr_drops_wake_advance.patch (rx_cdr no longer adds the advance) gives codes_changed =
1 at tt (the loop's phase 253656 after the wake against 130936, code 61 held against 31; `signoff
sim signoff/rx.toml idle --corner tt` on a copy of 1340c7d with the patch applied: row
idle_codes_kept missed, the other idle rows met).

**CI's CPU rose to 5.42 CPU-hours with the flow and the idle bench.** The clean-clone run of 1ee6554
took 325.5 CPU-minutes against 200.8 for the run before it. The logic's flow costs about 28
CPU-minutes (detailed routing 20 of them, two full passes over 6700 instances on ASAP7), the layout
fault runs the whole flow again, the idle bench adds about 20, and with every core busy the other
benches' CPU rose by a fifth to a quarter. Not mended in this landing: a lower placement density
routed no faster, and the cuts that remain (the clock sweeps' dwell, the interpolator bench's dwell)
move the model's phases and need a full run to show the lane unchanged.

## CI

**The flow's detailed routing is two full passes, not a repeated one.** Design review R37 read the
flow's log as two detailed-routing passes and asked for one. The log of the stock flow's detailed
routing shows iterations, not passes: iteration 0 routes every net (1166 violations left) and
iteration 1 rips up and reroutes every net again with its own offset (59 left), before iterations
2 and 3 repair the rest (19, then 0). On one core of a lightly loaded machine (the flow bench on
the tree of 953c8ad with NUM_CORES=1), they took 643, 686, 114 and 19 CPU-s; detailed routing has no setting
that drops iteration 1. What did go: the pin-access analysis that detailed routing repeated after
global routing had made and stored it (`-no_pin_access`, about 250 CPU-s; the routed design the
same to the byte). Tried and not taken: one core instead of two (the whole flow 2185 CPU-s, the same
figures, no saving against the two-thread runs), and a global-routing
adjustment of 0.8 on M2 (iteration 0 left 911 violations in 524 CPU-s, but the route as a whole took
1440 CPU-s against 1499, and the slacks moved by up to 3.3 ps).

**The lane and the model bench made the same block runs at each corner.** Both benches take the
model's parameters from block runs at their corner, so CI made them twice a corner (about 560
CPU-s at tt on a quiet machine for the lane's set, 320 for the model's). The block runs are now kept
under build/blockruns, keyed by a SHA-256 of all that makes them: the project's circuits, channel,
configuration, RTL, bench and model sources, the header and leaf netlist of the run (by content,
since each bench's run has its own copy), the corner's settings, and the versions of ngspice,
Python and NumPy. The first bench at a corner makes the runs it needs while it holds the store's
lock; the second waits and makes only what is missing (the model bench leaves out the
switching-point sweep, which the lane adds). A planted fault changes a source, so its runs are made
anew. At tt the model bench then made the model's set in 321 CPU-s (timing margin 0.5450 UI, wake
35 words, as before) and `benches/lane.py --write-params` made only the switching sweep (194
CPU-s) and gave the same parameters as a run that made them all.

**The kept block runs were not shared under signoff.** In the clean-clone run of 25e56d3 the lane and
model benches at each corner made their block runs twice, under six store names. Cause: the digest
took the leaf netlist's bytes, and signoff's netlist for each bench starts with a comment line that
names the bench. Fix (30c9d4c): the run's header and netlist are hashed without their comment
lines; in the run of 30c9d4c each model bench took the lane's runs (36 CPU-s a corner).

**The RTL synthesis test took 75 s of CI for what the flow does again.** tests/test_rtl.py mapped
rx_logic with ABC to run `check -assert`. Without ABC the same check (multiple drivers, undriven
nets, combinational loops) runs on the mapped netlist in 4 s; the flow bench maps the logic with
ABC in CI.

**CI took 3.92 CPU-hours against the 3.0 asked (open).** The clean-clone run of 30c9d4c on this
machine (8 cores, empty HOME) ended SIGNOFF PASS in 66 min 9 s and 235.1 CPU-minutes, against
325.5 for 1ee6554's run. Three attempts:
1. 953c8ad: the block runs (codes 32 to 63 by symmetry, rank2's clock section alone, behavioural
   bench clocks, 2 ps pulse and sampler decks), the lane deck (5 ps largest step, reltol 2e-3, the
   front end's eye from the lane's own trace), the interpolator bench at 2 ps, the idle phase deck
   and the flow's repeated pin access. A partial clean-clone run beside four other flows read the
   analog benches at 1.1 to 1.5 times their quiet cost and was not finished.
2. 30c9d4c: the block runs made once a corner for both the lane and the model bench, and the
   RTL synthesis test without ABC: 3.92 CPU-hours (README.md has each bench's share).
3. Tried and not taken: codes 16 to 31 from codes 0 to 15 (up to 0.27 ps off, above), and the
   flow on one core (no saving).
Cause: the flow and its planted SDC fault take 4820 CPU-s, a third of the total, and the lane's
three corners 3471; this host is also slower than the one of 1ee6554's run, where the unchanged
benches (term, rl, offset) cost 1.26 to 1.57 times less. Left in signoff/pending.

**CI's CPU rose to 4.66 CPU-hours with the switching points and the fifth fault.** The clean-clone
run of 72e30d9 took 279.3 CPU-minutes against 235.1 for 30c9d4c's: the switching-point run through
the channel (308 to 326 CPU-s a corner, for the steep-step sweep's 200 to 205), the lone-bit fault
(1205 CPU-s: it first made every block run again, 3 x 900 CPU-s more, because the fault's copy
lives in another folder and the kept runs' digest hashed the header's paths; the digest now names
the project's folder as $ROOT, and the lane's deck is kept beside the block runs, so only the decks
whose code moved are made again), and 914 CPU-s more for the same flow and fault work on a machine
shared with two closed-loop runs. Left in signoff/pending.

**The whole-lane deck ran the slice fully clocked while its first bits were in flight.** The bench
clocks started at 0 and the dividers left reset at 0.3 ns, though the first bit reaches the samplers
about 2.5 ns after launch (2.35 ns of it the channel's lossless line) and the first bit that may be
compared (launch 40) about 5.0 ns after the start. At tt the first 2 ns took 205 to 245 time points
every 0.5 ns, as many as the clocked remainder. Fix (benches/lane.py clock_start): the bench clocks
start, and the dividers are released 0.3 ns after them, late by a whole number of clk_ref periods (2
ns), the last such start that leaves 2.5 ns or more before launch 40 reaches the samplers: 2 ns at
tt, ss and ff. Every divider then restarts in the same phase against the data. `signoff sim
signoff/rx.toml lane --corner C` at tt, ss and ff, schematic, before on the tree of 9087a43 and
after on 686195c, the runs pinned two at a time to two cores of a shared 8-core host:

| corner | time points | iterations | deck CPU-s | block CPU-s | cpu_s |
|---|---|---|---|---|---|
| tt | 7278 to 7033 (-3.4 %) | 26592 to 24582 (-7.6 %) | 599 to 591 | 575 to 696 | 1184 to 1297 |
| ss | 7326 to 6978 (-4.8 %) | 25405 to 23246 (-8.5 %) | 580 to 496 | 564 to 670 | 1154 to 1174 |
| ff | 7307 to 6943 (-5.0 %) | 28086 to 25503 (-9.2 %) | 661 to 508 | 711 to 711 | 1382 to 1229 |

At tt the first 2 ns now take 115 to 147 points every 0.5 ns: the transmitter's corners and the
board's own nodes still set the step there (below). The block runs were made again in the after runs
(the kept runs' digest covers benches/*.py, lane.py among them) from the same decks and gave every
block figure to the last printed digit; their CPU-s moved by up to 21 %, which is the host's load,
not the work, so the counts are the cut's measure. Held to the tolerances of issue 14's cuts: the
words at ck2's last 16 falls the same bits, data and edge (every word after the clocks' start, 22 or
23, the same); ck2's falls within 0.19 to 0.51 ps; dp-dn after 5 ns within 0.95 to 1.70 mV (0.10 to
0.15 mV rms); no error and every code the same (trim, CTLE, interpolator, the lock code errors, the
crossing code); the eye within 0.1 mV and 0.000 UI, the front end's eye within 0.1 mV, the model's
against the lane within 0.01 points; energy, divider gap, balance, edge errors and edge switching
figures the same; the rank's setup within 0.1 ps. The eye over 128 bits from launch k is within 0.1
mV of before from k = 28 at tt and k = 16 at ss and ff (tt's k = 16 to 24 within 0.5 mV), so
SETTLE_BITS stays. An estimate, not a run: CI makes the deck five times (three corners, and the
lone-bit fault's tt and ff), so about 8 % of the deck's iterations is about 250 CPU-s of the 16759
of the clean-clone run of 72e30d9; CI stays over 3.5 CPU-hours (open).

Tried and not taken: the transmitter's two PWL sources as behavioural sources of the same corners
(`pwl(time, ...)`, which sets no breakpoints), on the after deck at tt alone, run by ngspice outside
the bench: 5679 time points and 20786 iterations against 7033 and 24582, the words the same, but the
eye 474.6 mV against 478.3 (-0.8 %), which would move the model's height error by 0.8 points against
the 0.5 allowed, since the fit run keeps the PWL sources.

**The CTLE fault's patch no longer applied.** The clean-clone run of 6defdca ended SIGNOFF FAIL at
the faults check alone (40 of 40 rows met, 5 of 6 faults caught): tests/faults/ctle_cap_decimal.patch
carried the lines around the degeneration capacitor from before the third review's repairs (the
tails' comments on vbn and 500 Ohm), so its one hunk failed. Fix: the patch renewed on the present
lines, planting the same bug (2.1p for 210f); every patch in tests/faults/ applies (`patch -p1
--dry-run`). A circuit change near a planted line now carries a dry run of every patch.

## Closed loop on transistors (outside CI)

**A counter in d_cosim seemed to count on the clock's falling edges.** A 4-bit counter on the rising
edge of a 2 ns clock, in Icarus inside ngspice's d_cosim behind an adc_bridge and dac_bridges with
their delays set to 1 ps and 10 ps, changed its outputs 1.01 ns after each rising edge, just after
the falling one. Cause: d_cosim has an output delay of its own, its `delay` parameter, 1 ns by
default, besides the bridges' delays. Fix: the closed loop's model line sets delay=20 ps, a flop's
clock to output; with delay=1 ps the counter changed 9.5 ps after the clock's crossing (1 ps in
the ADC, 1 ps in d_cosim, half the DAC's 10 ps ramp, the rest the time step). The same trial
fixed the port map: d_cosim (ivlng) takes the top module's ports in their declared order, inputs
apart from outputs, and each vector most significant bit first in the netlist's list; a counter
clocked on in[2] that adds in[1:0], driven [clk one zero], counted 2 a rise, as written. The
wrapper, benches/closedloop_tb/rx_cosim.sv, has one input and one output vector, and a test holds
the netlist's lists to its widths.

**The run's size left out the logic's start-up.** Sized by the loop's words alone (40 words, about
3200 CPU-s), the run missed the sequence before the loop runs: in Icarus with ideal clocks (ck2
from 0.6 ns after div_rst falls), reset and bias took 17 ns, the termination sweep 38 ns, three
ck2 heartbeat toggles 20 ns, three word heartbeat toggles 36 ns and the alignment window with its
handshakes 18 ns, 129 ns from reset to acquisition with the bias wait at 2, the trim code's wait
at 0 and a 2-word alignment window, against 315 ns at the reset values of 16, 4 and 16. The wrapper writes those three registers
(WAITS, LOOP) after reset, with the manual trim and code (CONTROL); the loop's hold, dead band and
gain stay at their reset values, and the deck stops AFTER_WORDS word clocks after lock (ngspice's
`stop when` on the wrapper's done output).

**ngspice lowered its truncation tolerance for the whole lane.** The first closed-loop decks logged
"Reducing trtol to 1 for xspice 'A' devices": with any XSPICE device in a circuit, ngspice takes
trtol from 7 to 1 for every device, so the lane would have run at a step control other than the
lane deck's, whose cuts were checked against `.tran 1p`. Fix: the deck sets `xtrtol=7` before the
run (logged as "Override trtol to 7"), and the bench fails when the log does not say so; the
bridges and d_cosim hold no charge for the tolerance to act on.

**The ff deck stopped on a time step of 6e-24 s at 80.195 ns.** The first ff run (tree fcd563e,
ADC bridges at 1 ps) stopped at 80.195 ns with "Timestep too small; time = 8.0195e-08, timestep =
6.25e-24: trouble with node rxp", 80 ps after a ck2 rise, as rank2's first bytes reached the
logic; the ss run of the same tree went on to its end. A second ff run with the ADCs at 2 ps (tree
6ccbe60) stopped at the same time with the same step. Cause, as far as it was shown (tree ec01e18,
whose ff deck is the first run's but for the include paths; each trial about an hour on one core
to that time):

- The bridges and d_cosim are not in it. The same deck with the pads, the logic's ports and the
  nodes it drives saved (run A) stopped at the same step, "trouble with node rxp"; with the logic's
  16 data and edge inputs taken from a grounded node, so no DEMUX events at all (B), it stopped
  alike ("cause unrecorded"); and with no XSPICE at all, the logic's outputs replayed from A's
  events as the DAC bridges' 20 ps ramps (C), it stopped alike, "trouble with node rxp". The logic
  was quiet there anyway: its outputs last changed at 51.485 ns, the interpolator's inputs hold
  code 0 from reset, and at 80.195 ns only the pads moved (a data transition arriving, rxp 0.464
  to 0.499 V over 35 ps).
- It follows the clocks' corner breakpoints. In every run the accepted points after the Q clock's
  corner at 80.1875 ns are 80.1880, 80.1890, 80.1910 and 80.1950 ns (ngspice restarts at a tenth of
  the step after a breakpoint, then doubles it), and the step from 80.1950 ns fails at every size,
  cut by eight to below delmin (5e-23 s for the 5 ps TMAX); the points before 80.1125 ns differed
  between the 1 ps and 2 ps runs, those after agreed. The same deck with the bench clocks as
  behavioural sources of the same trapezoids (lib/clocks.py smooth, no corner breakpoints; D) went
  past 80.3 ns, 23731 accepted points to there against A's 39525 to 80.195 ns.
- Not the board's T line: ngspice's lossless line sets a breakpoint or limits the step only where
  the change of its ports' derivatives exceeds rel times the larger one plus abstol, which at
  rel=10 never happens; the delayed transmitter corners are not breakpoints.

Why Newton fails at that one attempt at every step size was not found (the 11.28 nF and 1.41 ohm
of the board's series branch and the via ladder's inductors sit on rxp, so femtosecond steps are
badly conditioned there once the cuts reach them). Fix: the closed loop's deck drives the bench
clocks through clocks.smooth at every corner, as the block runs' clock sweeps already do (there,
against pulse sources at tt, the interpolator's phases moved by up to 0.12 ps and its skews by
0.004 ps); the lane deck's step control and xtrtol=7 stay. The ss result below was made with pulse
clocks. `benches/closedloop.py --until NS` runs the transistors' deck and stops past NS with these
vectors saved and the event nodes written out (events.vcd), for a stop like this one.

**The Makefile's closed-loop printout overwrote ngspice's log.** `make closedloop` sent the
script's printout to closedloop.log in the run's folder, the name of ngspice's own log there: the
two wrote one file. Fix: the printout goes to closedloop.out.

### Result (schematic, outside CI)

Released 6 codes above the logic's code on the model, through the registers the RTL has (manual
trim and code after reset, manual mode left before acquisition; no RTL change was needed). The
transistor decks ran on one core each from 08:50 (`python3 -u benches/closedloop.py --corner ss
--code 6 --trim 2 --workdir DIR`, tree fcd563e, the logic's code and trim given as the lane bench
finds them), the model's part apart (`--params PATH --model-only`, on tree e0f1e90 for ss and on
fcd563e with this file changed for ff, the same benches; parameters from `python3 benches/lane.py --corner ss --workers 1 --write-params PATH`).

| corner | logic's code on the model | model: lock, settled | transistors: lock, settled | compared after lock |
|---|---|---|---|---|
| ss | 6 (mean 5.76, trim 2, ctle 0) | 27 word clocks, code 5 | 30 word clocks, codes 3 and 4 (mean 3.50) | 10 words: 0 of 320 bits against the sent PRBS7, 0 breaks of its recurrence, 0 checker errors over the 9 words it checked |
| ff | 55 (mean 55.01, trim 13, ctle 3) | 23 word clocks, code 56 | not run to the release with pulse clocks (both runs stopped at 80.195 ns) | - |
| ss, present model (tree d091eb3, released at 11, pulse bench clocks as the lane deck's) | 5 (mean 4.71, trim 2, ctle 0) | 25 word clocks, code 4 | 25 word clocks, code 4 (the model's steps: 11, 3, 7, 5, 3, 4) | 10 words: 0 of 320 bits against the sent PRBS7, 0 breaks, 0 checker errors over 9 words; early/late 0.415; 7843 CPU-s on one core |
| ss, smooth clocks | the same | the same | 30 word clocks, codes 3 and 4 (mean 3.20) | 10 words: 0 of 320 bits against the sent PRBS7, 0 breaks, 0 checker errors over 9 words |
| ff, smooth clocks | 55 (mean 55.01, trim 13, ctle 3) | 23 word clocks, code 56 | 25 word clocks, code 48 (mean 48.00) | 10 words: 0 of 320 bits against the sent PRBS7, 0 breaks, 0 checker errors over 9 words |

At ss the loop on transistors took the same steps as on the model from 12 (4, 8, 6), then stepped
down twice more where the model turned up, and locked at 3: it settles 2.5 codes below the logic's
code on the model, not within 1 code of it. The edge samplers read late on 0.27 of the
transitions over the compared words (codes 3 and 4), against 0.781 at the logic's code 6 in the
open-loop lane (third design review, R24). The ss deck stopped at 210.09 ns (done 10 word clocks after lock), 109435 time points,
7508 CPU-s on one core, about 36 CPU-s a nanosecond.

The smooth-clock rows ran on tree b35b742, one core each from 15:00 (`python3 -u
benches/closedloop.py --corner ff --code 55 --trim 13 --workdir build/closedloop/ff`, and the same
with `--corner ss --code 6 --trim 2`); their model columns are the runs above (the model parameter
files of that day no longer load on this tree). The ss repeat took the pulse run's steps to the
lock (12, 4, 8, 6, 4, 2, 3) and locked 30 word clocks after the release as before, at codes 3 and
4 (mean 3.20 against 3.50), edge samples late on 0.256 of the transitions (0.27 before); its deck
stopped at 210.09 ns, 74273 time points and 5667 CPU-s against 109435 and 7508.

At ff the loop on transistors does not settle within 1 code of the logic's code on the model:
released at 61, it stepped to 53 as the model did, then to 45, 49 and 47 where the model went to
57 and 55, and locked at 48, 25 word clocks after the release, 7.00 codes below 55 (the model
settled at 56 from the same release). That is more than the 2 to 3 codes the third design review
(R25) read from the recorded crossings; why was not looked into here. Over the 10 compared words
at 48 the edge samples read late on 0.3125 of the transitions, and the words had no error. The ff
deck stopped at 199.86 ns (done 10 word clocks after lock), 70636 time points, 6225 CPU-s on one
core, about 31 CPU-s a nanosecond. doc/closedloop.png draws the smooth-clock runs of both corners
with the model's traces (`python3 benches/closedloop.py --plot doc/closedloop.png
build/closedloop/ff/closedloop.json build/closedloop/ss/closedloop.json`, the closedloop-plot
target's command).

Against the present model (tree d091eb3, after the switching points through the channel) the
logic's code at ff is 49, so the loop's lock at 48 lies one code below it, as the ss run on that
model does (4 against 5). The ff run was released 12 codes above 49 (6 above the old code 55):
its steps and lock do not depend on the model, only the comparison does. doc/closedloop.png is
drawn from the ff run above and the ss run on the present model; the ff trace's dotted line is
the old model's code 55, which that run recorded.

## Second board (outside CI)

**The model does not hold on the second board (open).** On the second board (125.6 mm trace,
3.6 mm via stubs, notch at 10.4 GHz; channel/README.md, second board), the model's eye on the
lane's own bits is 41.19, 34.97 and 50.54 % wider than the transistors' eye at tt, ss and ff
(0.576 against 0.408 UI at tt; `make board2 CORNER=...`, trees 0a254be at tt and e387410 at ss
and ff, the same benches, schematic), where the first board gives 0.64 % at tt on the same tree
(`python3 benches/lane.py --corner tt`, e387410). The fitted response leaves 29.17, 24.14 and
28.17 mV rms (window-averaged; 5.05 mV on the first board at tt). Two causes are seen, both in the
kept block runs at tt through exploration scripts that are not committed:
1. The echo between the board's two ends lies beyond the fit's memory. The stubs and pads
   reflect, and on the shorter trace the echo returns 2 x 0.84 ns, about 27 UI, after the main
   cursor, at up to 6.7 % of the peak of a 62.5 ps pulse through `board` (200 fF pads, 50 ohm at
   both ends, ngspice). FIT_MEMORY is 24 bits. On the first board the echo returns at about 78 UI
   and is at most 0.43 % of the peak. On the channel alone (the same fit on v(rxp,rxn)), 24 bits
   leave 11.8 mV rms and 30 bits 1.56 mV. Refitted from the same block runs with 30 bits of
   memory, the model's width error falls to 27.6, 21.9 and 31.5 % at tt, ss and ff, and with 40
   bits to 22.0, 16.3 and 25.8 %.
2. The front end does not act as a 3-bit table plus linear cursors. With 30 bits of memory the
   raw residual stays at 25 mV rms at tt, yet at a quarter of the transmitter's swing it falls
   to 2.9 mV (1.2 % of the peak). A 760-bit PRBS15 run through the front end was fitted on 501
   bits with histories of 3 to 7 bits and memories of 24 to 56 bits: every fit left 14.6 to
   26.7 mV rms on its own bits and 20.3 to 30.7 mV on the 170 bits held out. This board loses little away
   from the notch: 4.61 dB at 4 GHz against 8.45 dB on the first board, and 11.06 dB at 16 GHz
   against 32.88 dB. So the CTLE code, which is set for the first board's slope, over-equalises
   this board, and the front end runs in large signal. There a transition depends on more of
   the past than the table holds.

Not mended. A longer FIT_MEMORY would change the first board's figures, and the model's form
(architecture, section 11.1) belongs to the lead. The figures of the lane and model benches on
this board are in channel/README.md.
