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
interpolator output carries 40 fF; the worst step is 2.4 ps at tt. With 30 ps edges it is still
3.4 ps at tt and 4.2 ps at ff, so the 50 ps edges are kept for margin.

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
