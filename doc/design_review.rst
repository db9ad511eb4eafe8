Design review
=============

The plan was reviewed before any circuit existed, by reading the requirements and the plan alone and
working concrete cases through it. Each finding below was shown with a failing case, and the plan was
changed. A second review of the plan added C1 and C2. The last column names the run or test that
covers the fix, or the key in ``signoff/pending`` that still waits for it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In idle the bias, interpolator tails and clock buffers stop, so the recovered clock that runs
       the sequencer and registers stops too. Nothing can take a wake request or count a time-out,
       and a bias stuck at zero current gives no clock and no flag.
     - high
     - clk_refdiv divides the bench I clock by 16 into clk_ref (500 MHz), which is never gated and
       runs the sequencer, calibration, registers and time-outs. clk_word reaches its flops through
       a glitch-free gate that opens after the bias settles. rx_bias resets to on.
     - clk_refdiv in the lane; logic cases "bias never starts" and "wake" wait (``logic``)
   * - R2
     - With a shared thermometer and the Q core wired like the I core at code k + 16, the Q core
       lands 180 degrees away in odd quadrants, so edges fall 1 UI after the data.
     - high
     - The Q core's inputs are turned by 90 degrees (bench Q on its I port, inverted bench I on its
       Q port), and it shares pi_t and pi_s with the I core.
     - bench ``pi``: both cores from rx_pi_dec over 64 codes, I-to-Q gap printed
   * - R3
     - At ss with +200 ppm, a step every word and a 4-word loop latency, the bang-bang limit cycle is
       +-4.5 steps (0.28 UI peak to peak) and the timing margin falls to about 0.04 UI.
     - high
     - In tracking the proportional path steps at most once every L + 1 words on votes taken after
       the last step landed; a fractional integral path carries the frequency offset.
     - ``model`` and ``logic`` (timing_margin with the wander of the RTL as run)
   * - R4
     - The timing budget read the eye at 0 V. An 80 mVppd eye with 20 mV of offset and 20 mV of
       sensitivity leaves no usable width.
     - high
     - The eye is read at the decision band of +-(3 sigma offset + sensitivity) = +-20 mV; sampler
       input pair of at least 32 fins a side; the ss design target is 200 mVppd by 0.6 UI.
     - sampler sizing in cml_latch; offset bench waits (``rx:spec:sampler_offset``)
   * - R5
     - Free-starting dividers put the edge ck2 0.5, 2.5, 4.5 or 6.5 UI after the data ck2; at 6.5 UI
       the edge bits straddle the next capture edge on about one start in four.
     - high
     - div_rst holds both dividers and the rank divider, and is released retimed on the 8 GHz
       clocks so that the Q divider starts 0.5 UI after the I divider; one ck2 from the data rank
       serves both ranks.
     - bench ``lane``: dividers start from reset, data-to-edge gap printed
   * - R6
     - The model maps a code to the interpolator's output phase, but the sampling instant is 40 to
       60 ps later (buffer, divider, clock buffers, the latch's switching point), so the model's
       centre code misses the transistor eye.
     - high
     - The phase of every code is taken at the DEMUX latch clocks through the whole chain, with the
       sampler's switching point, on the front-end response's time origin.
     - bench ``lane``: code phases through the chain, early/late balance printed
   * - R7
     - The return-loss and termination rows need a calibrated trim code that no bench made; code 8
       gives 60 Ohm at ss and 40 Ohm at ff.
     - high
     - The rl and term benches each run the replica and comparator on transistors at their corner
       and the RTL search on those decisions.
     - waits (``rx:spec:return_loss``, ``rx:spec:termination``)
   * - R8
     - At ss the CTLE's zero and poles move down by 1.2 to 1.32 times, so 12 dB of peaking at 8 GHz
       becomes about 9 dB and the ss eye lands near the row.
     - medium
     - The zero is placed for ss; ff is checked for over-peaking.
     - bench ``lane``: CTLE peaking at 8 GHz printed at each corner
   * - R9
     - A 40 to 60 Ohm trim gives 32 to 48 Ohm at R x 0.8; the search ends on code 15 and looks like
       a failed calibration, and the default code gives 40 Ohm.
     - high
     - A wider trim range, and a search that fails only when the comparator's sign never changes.
     - widened further by C1; term bench waits (``rx:spec:termination``)
   * - R10
     - The energy blocks added to 12.5 mW, not 13; a 7 mV sampler sigma gives 21 mV at 3 sigma.
     - low
     - Budgets rewritten: 12.7 mW with clk_refdiv, 3 sigma at most 10 mV.
     - bench ``lane``: energy per bit
   * - C1
     - At ff (R x 0.8, 0.735 V) the 40 to 64 Ohm trim tops out at 51.2 Ohm; a 5 mV comparator
       offset moves the trip point to about 51.4 Ohm, the sign never changes, and the fallback code
       gives 40 Ohm. At ss the margin is similar (48 Ohm against 48.5 Ohm).
     - high
     - rx_term spans 36.9 to 68 Ohm nominal in the same 16 codes: code 0 reads 45.5 Ohm at ss and
       code 15 54.4 Ohm at ff (term DC run, benches/frontend.py, schematic). The calibration is to
       be run at ss and ff with the comparator offset at +5 and -5 mV.
     - rx_term's range measured; the calibration with offset waits (``review_c1``)
   * - C2
     - No run checks the 2 GHz transfer from rank2 into the gearbox. With same-edge capture, 30 ps
       clock-to-output and an 80 ps clock tree, hold fails, while a flow that assumes 100 ps of
       input delay reports positive slack.
     - high
     - rank2 launches on the rising edge of ck2 and the gearbox takes d and e on the falling edge,
       250 ps later. rank2's outputs move 28.9 ps (ff) to 56.3 ps (ss) after ck2 rises, with wire
       and a flop's load on each (benches/demux.py chain, schematic); these are the flow's minimum
       and maximum input delays.
     - rank2 delays measured; the gearbox and its flow wait (``review_c2``)
