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
     - clk_refdiv in the lane; logic cases "bias never starts" and "wake" (bench ``logic``);
       bench ``idle`` (idle and wake on transistors, clk_refdiv running)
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
       and the RTL search on those decisions; the model carries the replica's margin at every code.
     - benches ``term`` and ``rl`` at every corner; bench ``lane`` runs on the logic's trim code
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
     - bench ``term`` at ss and ff; bench ``logic`` (rext open and shorted)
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
       code 15 54.4 Ohm at ff (term DC run, benches/frontend.py, schematic). The calibration runs
       at every corner with the comparator's offset at +5 and -5 mV.
     - bench ``term`` (every side and case judged 46 to 54 Ohm)
   * - C2
     - No run checks the 2 GHz transfer from rank2 into the gearbox. With same-edge capture, 30 ps
       clock-to-output and an 80 ps clock tree, hold fails, while a flow that assumes 100 ps of
       input delay reports positive slack.
     - high
     - rank2 launches on the rising edge of ck2 and the gearbox takes d and e on the falling edge,
       250 ps later. rank2's outputs move 28.9 ps (ff) to 56.3 ps (ss) after ck2 rises, with wire
       and a flop's load on each (benches/demux.py chain, schematic); these are the flow's minimum
       and maximum input delays.
     - bench ``flow``: d and e are constrained 28.9 to 56.3 ps after ck2 rises and timed to its
       falling edge at the kit's slow and fast libraries with a 5 % derate

Second round
------------

A second round followed the first lane on transistors: one reviewer of the plan of the logic, the
model and the calibration, one of the circuits at the locked and crossed corners, and one of the
benches and measurements. The crossed corners are (a) ss devices at 0.665 V and 0 C; (b) ff devices at
0.665 V and 100 C; (c) ff devices at 0.735 V and 100 C; (d) ss devices, supply and temperature with
R x 0.8 and C x 0.9; (e) ff devices, supply and temperature with R x 1.2 and C x 1.1.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A wake gear that steps up to 2 codes a word on votes 3 to 4 words old sets up R3's limit
       cycle at twice the step and ends 7.8 to 9.9 codes from lock; the worst wake at ss takes 75
       words against 64.
     - high
     - No gear at wake. While the word clock is gated, the frozen integral is added once a clk_ref
       cycle to a wake advance, which the CDR adds to its accumulator on the first word after the
       gate opens; tracking resumes at once. The PRBS checker re-seeds after the wake and drops back
       to hunting when two words in a row are more than a quarter wrong.
     - bench ``logic`` (wake at +200 and -200 ppm) and bench ``model`` (``wake`` at each corner)
   * - R12
     - Whole-code integral steps every 4.9 words at +200 ppm add a sawtooth to the proportional
       toggle: 3 to 4 codes of wander, 0.12 to 0.15 UI of the budget.
     - medium
     - One phase accumulator whose integer part is the code; the integral path adds a fraction
       every word; a dead band of 6 votes ignores near-tie words. The loop latency L counts the
       DEMUX and rank as a word (L = 4), and the proportional path holds L + 1 words.
     - bench ``logic`` (wander once locked, held to 4 codes); ``timing_margin`` takes the wander of
       the RTL as run
   * - R13
     - The lane's termination switches sit at the transmitter's common mode, the replica's at vdd
       or vdd/2, so the calibrated code gives 54 to 57 Ohm or about 34 Ohm in the lane; a sign-only
       search leaves a whole step of error.
     - high
     - The replica (term_replica, a x4 copy of one side) has its centre node driven to the lane's
       vcm by a buffer, so its switches see the lane's gate-source voltage; the search takes the
       first code above the trip. The replica's switches still carry 0.28 V against the lane's
       0.15 V and read up to 2.2 % high, so the trip sits at 50.46 Ohm in the replica's terms,
       chosen from its DC margins at all eight corners.
     - bench ``term`` at every corner with the comparator's offset at +5 and -5 mV and the
       transmitter's common mode at 0.50 and 0.60 V
   * - R14
     - Benches share no results, so the model bench, the lane and each fault repeat the block runs;
       with the new benches CI would pass 45 minutes on 8 cores.
     - medium
     - The model fault is aimed at ``timing_margin`` (slow corner only); the logic bench runs on a
       committed parameter case and no transistor simulation; every bench prints its CPU seconds.
     - bench ``logic`` on ``tests/cases/model_tt.json`` (``make case``); CPU figures in CI's log
   * - R15
     - At (d) the constant-gm bias gives 12.8 uA a fin: the second CTLE stage's tail is 51 mV short
       of saturation, the post-amplifier's 33 mV, the interpolator tails 101 mV; the front end's eye
       falls to 178 mV.
     - high
     - The tails of the second CTLE stage, the post-amplifier and the interpolator run from a
       second reference in rx_bias (vbl) at a quarter of the first stage's current density, since
       half was still 18 to 60 mV short at (d); interpolator pairs of 80 fins and steering
       switches of 48.
     - bench ``op`` (every tail's headroom at each corner)
   * - R16
     - The CTLE pair's peaking at 8 GHz spreads from 9.5 dB at (d) to 19.1 dB at (e).
     - high
     - A 2-bit degeneration code in the second CTLE stage, set by the logic from the calibrated
       trim code (thresholds 6, 8 and 11); each branch's switch is most of its resistance, so it
       tracks device speed. The pair's peaking at 8 GHz is held to 10 to 16 dB.
     - bench ``lane`` (peaking at tt, ss and ff); ``make crossed`` (frontend at (a) to (e))
   * - R17
     - At (d) the sampler's differential swing at the end of hold is 0.294 V, short of a latch's
       0.3 V.
     - medium
     - Smaller hold switches (5 fins): larger ones, or smaller loads, as the finding proposed,
       lowered the swing, since a stronger hold pulls the high output down with the low one.
     - bench ``op`` (hold swing at each corner)
   * - R18
     - Phases of k x 3.906 ps (two turns in 64 codes) pass both interpolator rows.
     - high
     - The pi bench fails unless each core's codes go round exactly once.
     - ``tests/test_measure.py`` (two-turn phase list)
   * - R19
     - The energy was computed inline; a division by words instead of bits would pass 1.6 pJ/bit.
     - medium
     - ``measure.energy_per_bit`` with known answers; tests for the phase read and the latency.
     - ``tests/test_measure.py``, ``tests/test_pi.py``, ``tests/test_frontend.py``
   * - R20
     - The lane read its words where its outputs were quietest, not at ck2's falling edge, so a rank
       timing slip could pass.
     - medium
     - The words are read at ck2's falling crossings; the lane prints the least setup before them.
     - bench ``lane`` (``rank_setup_ps``); ``tests/test_lane.py``
   * - R21
     - The centre tap is held only weakly, so the transmitter sets the input common mode and no
       figure states its range.
     - medium
     - The datasheet states the range; the front end runs at 0.50 and 0.60 V at ss and ff.
     - ``make cmrange`` (front-end eye at ss and ff), bench ``term`` (termination at both ends)
   * - R22
     - tests/test_prbs.py skipped its ngspice test when ngspice was missing.
     - low
     - Tests that need a tool fail without it.
     - ``tests/test_prbs.py``
   * - R23
     - A DC run of the channel's fit with 50 Ohm at each end drew 10.000 mA against the ladder's
       9.726 mA, about 15 mV off the receiver's common mode.
     - low
     - The trace's DC resistance sits in bypassed series resistors at the fit's ports, and the fit
       is held to exactly 1 at 0 Hz.
     - bench ``channel`` (``fit_dc_ma`` against ``ladder_dc_ma``)

Third round
-----------

A third round followed the built specification (SIGNOFF PASS in the clean-clone run of 1ee6554): a
clean-clone CI on a second host, one reviewer of the circuits and idle, one of the loop's lock
point against the model, one of the sign-off and CI cost, and one of the plan beyond the
specification (the transmitter, modes, CI budget). Each finding's state is given in the last
column: fixed in this release with what shows it, or left for the named later part of the plan
(the architecture's section 11: 11.1 the loop on transistors, 11.2 the circuit repairs, 11.3 the
transmitter, 11.5 the CI budget).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - State
   * - R24
     - The model superposes one lone bit at full swing, which passes the post-amplifier's linear
       range: its crossings sit late, its eye is 10.7 % (tt) and 11.9 % (ff) wider than the
       transistors', and the edge samplers read late at the logic's code (balance 0.781 ss, 1.000
       ff).
     - high
     - A data-dependent response fitted on the transistors' own PRBS run, the sampler's measured
       window as the kernel, checked on a pattern the fit never saw.
     - mended on the first board: the model's eye width within 0.97, 0.58 and 0.81 % of the
       transistors' at tt, ss and ff (row model_width_close, 5 %), 1.00 % on the PRBS15 stretch
       at tt; the lone-bit fault is caught by that row (5.13 % at tt). Open on the second board:
       41.2, 35.0 and 50.5 % (signoff/pending)
   * - R25
     - "Trains itself" is shown on the model only; nothing records where a loop closed on
       transistors would settle.
     - high
     - The closed loop co-simulated (rx_logic in Icarus with the transistor lane) from 6 codes
       off, at ss and ff, outside CI.
     - built (`make closedloop`); ss locked at code 4 against the logic's code 5, ff at 48
       against 49 (one code each), 0 errors in 320 bits at each
   * - R26
     - The sampler's switching point is taken once, at code 0 on a DC step without the channel,
       and the edge side reuses it.
     - medium
     - Measured through the channel at the lock code, on both sides, at every corner.
     - mended: a PRBS7 run through the channel with both DEMUX sides on the crossings about the
       lock code at every corner (blockruns' crossing run); the logic's codes on the model are
       then 12, 5 and 49, within 0, 1 and 0 codes of the transistors' eye middle, and the edge
       balance is 0.438, 0.531 and 0.469 (rows lock_code_error and edge_balance)
   * - R27
     - The timing margin row is the full width of the 1e-12 opening, so an off-centre lock costs
       nothing until it reaches a wall.
     - medium
     - Print also twice the nearer wall at the lock point.
     - mended: the model bench prints twice_nearer_wall_ui beside the timing margin
   * - R28
     - Idle draws 4.02 mA of 12.28 at tt: the dividers' resets fight their loads and the DEMUX
       latches conduct through the pair the stopped clocks leave on.
     - high
     - clk_buf4 drives all four k low in idle, and the divider latch's q-side load goes to rsti.
     - mended: clk_buf4 gated at its output stages, clk_div2's latches (div_latch) with the load
       off in reset, both ranks reset on rsti; idle draws 82.1 uA at tt, 0.67, 0.94 and
       0.63 % of the active current at tt, ss and ff (own rows idle_current and idle_share,
       bench idle, schematic); divider hand-off 9.6 ps at ss on the late side, 25.8 before (benches/demux.py divider, both ranks' resets now on rsto)
   * - R29
     - The idle rows can hardly fail: the phase deck drives a fixed code, the shift is taken modulo
       a UI, and the codes are read with the manual code register.
     - medium
     - The phase through the logic's code path with a rotation judged; the codes in automatic
       mode.
     - mended: the phase deck on the logic's held and advanced codes, own row idle_phase_rotation;
       idle_codes_kept in automatic mode against the wake advance; the fault
       ``cdr_drops_wake_advance`` (the advance dropped in rx_cdr) caught by idle_codes_kept
   * - R30
     - Tail headroom at (d) is structural: 3.4 mV for the post-amplifier, 24 mV short for the
       first CTLE stage at a 0.50 V common mode.
     - high
     - Re-derived from the (d) operating point at 0.50 V, chosen by op runs of eight candidates
       (design notes, third review repairs): every CTLE and post-amp tail on vbl (the first
       stage's 320 fins), the second stage's and the post-amp's pairs of 320 fins. The op bench
       runs at 0.50, 0.55 and 0.60 V and its least is over all three.
     - bench ``op`` at every locked corner (row tail_headroom) and at (a) to (e) (``make
       crossed``): the front-end tails hold at least 45.8 mV; the least tail, 9.1 mV, is the
       interpolator's at (d)
   * - R31
     - The CTLE code has no range left at R x 0.8: 10.65 dB at (d).
     - medium
     - With R30's wider pairs the top code gives 12.9 dB at (d) and 16.1 dB at ff; the code,
       set from the trim, cannot tell ff from (d) (both R x 0.8), so no further code would be
       used there. The second stage's degeneration went from 500 to 460 Ohm to put both ends
       inside 12 to 16 dB. The code stays 2 bits: no third bit and no code on the first stage
       was built.
     - bench ``frontend`` at tt, ss and ff and at (a) to (e) (``make crossed``): 12.44 dB (d) to
       15.58 dB (ff), window 12 to 16 dB in ``--peaking-table``
   * - R32
     - Sampler offset and aperture drift from the timing budget's terms.
     - low
     - Re-derive the aperture term with R30's bias.
     - aperture stated: the window run (``benches/demux.py aperture``, schematic) gives 30, 40
       and 22 ps from 10 to 90 % at tt, ss and ff and 20 to 38 ps at (a) to (e), 0.32 to 0.64 UI
       against the plan's 0.03 UI; the model carries it as its kernel, which takes 0.018, 0.042
       and 0.009 UI off the width of its statistical eye at the decision band at tt, ss and ff;
       the budget re-derived from the runs in doc/datasheet.md (Timing budget) leaves 0.487,
       0.492 and 0.483 UI against the model's margins of 0.552, 0.557 and 0.548 UI. Open: the
       offset's 3 sigma of 10.2 to 10.5 mV at (b) to (d) (40 seeds) over the band's 10 mV, and
       both terms again with R30's bias: part 11.2
   * - R33
     - Device comments that the runs contradict (demux4, rx_ctle, clk_pi, cml_latch, clk_buf4,
       clk_buf).
     - low
     - Correct each; load clk_buf4's phases alike.
     - mended for demux4, cml_latch, clk_pi, rx_ctle, clk_buf4: demux4's output latches read
       0.14 to 0.16 V at the end of track and 0.16 to 0.22 V in hold (bench ``demux`` chain,
       which prints them now, tt, ss, ff), cml_latch's cross-pair weight 0.20 to 0.31 and its 3
       sigma figures (bench ``demux`` offset and doc/crossed-corners.md), clk_pi's 60 fF with its
       time constant and worst step (doc/design-notes.md); term_replica's switches and legs carry
       their reasons; rx_ctle's branch reads 760 Ohm and the design notes' stage-2 degeneration
       500 Ohm (now 460 Ohm, R31); clk_buf4: a dummy of rank2's ck4 inverter on k0 (43 fins each
       on k0 and k180, 23 on k90 and k270, comments corrected), sampling-edge skew 0.19, 0.28 and
       0.19 ps at tt, ss and ff (0.50, 0.57, 0.51 before). clk_buf's duty-cycle error 1.313 ps at
       (e) with 2-fin keepers and stage 2 at 5 fins (bench ``pi`` at (e), schematic, 9617c65;
       2.47 ps before)
   * - R34
     - The logic bench's committed case held clock_start and bias_settle from before the idle
       bench moved them, and nothing said when a case no longer matched its netlists.
     - medium
     - Every parameter file names a digest of the circuits and bench files that make it
       (``made_from``); ``make case`` renews the case.
     - fixed: ``tests/test_logic.py`` fails when the case's digest is not the present files'
   * - R35
     - tests/test_model.py asserted a model word's cost (0.5 ms) and failed under load.
     - medium
     - No test asserts on a time; the model bench prints ``model_word_cpu_us``.
     - fixed: bench ``model``
   * - R36
     - On an AVX-512 host the fresh vector fit differed from the committed board.sp and the
       rebuilt check failed.
     - high
     - The fit's data are committed (channel/board_fit.csv); board.sp is written from them
       without fitting and compared byte for byte; a fresh fit is held to the committed one's
       S21 within 0.1 %, 10 MHz to 16 GHz.
     - fixed: row ``channel_refit`` (bench ``channel``); the trial under three kernels in
       doc/design-notes.md
   * - R37
     - CI cost 5.4 CPU-hours: about 163 minutes on a 2-core machine against 120.
     - high
     - Block runs, the lane deck, the interpolator bench and the idle decks cut with every figure
       held to a stated tolerance; a bench-by-bench CPU table in README.md.
     - open: 3.92 CPU-hours in the clean-clone run of 30c9d4c on this machine, from 5.42 in
       1ee6554's (doc/design-notes.md, Figures of earlier runs; signoff/pending); the lane deck
       2.37 to 2.57 CPU-s a bit, the block runs 564 to 603 CPU-s a corner, made once a corner;
       carried on by R47
   * - R38
     - The flow bench never read the antenna report.
     - low
     - The flow bench reads the check after detailed routing and prints its violations; the
       asap7 LEFs carry no antenna rules, so the count is 0 by construction and the bench prints
       ``antenna_rule_layers`` beside it.
     - fixed: row ``flow_antennas`` (bench ``flow``)
   * - R39
     - The bench transmitter's 0.6 Vppd did not say it is into a matched load; "0.1 UI wider at
       every corner" (0.05 UI at ss); doc/eye_tt.png named no run.
     - low
     - Stated, corrected, and the eye redrawn from a named run.
     - fixed: README.md, doc/datasheet.md, doc/eye_tt.png
   * - R40
     - DC-coupled, an SST transmitter sets the receiver's common mode to vdd/2 (0.333 to
       0.368 V), below the front end's 0.50 to 0.60 V.
     - high
     - The link is AC-coupled on the board; the receiver's centre-tap divider sets its common
       mode.
     - in part: benches/link.py couples the board through 100 nF a side started charged; the
       receiver's common mode reads 0.551, 0.523 and 0.579 V at tt, ss and ff on the behavioural
       link (outside CI); the link on the transistor transmitter is open (signoff/pending)
   * - R41
     - A regulated pre-driver supply cannot calibrate the driver at 0.7 V.
     - high
     - Pull-up and pull-down segment codes searched apart against rext; rail-to-rail
       pre-drivers.
     - fixed: tx_drv's thermometer pull-up and pull-down codes, tx_replica with cal_cmp, and
       tx_cal's two searches; rows ``tx_impedance``, ``tx_impedance_ss`` and ``tx_return_loss``
       (bench ``tx``, every corner) and the fault ``txcal_dn_sign_swap``
   * - R42
     - CI cannot hold 3.5 CPU-hours by the lane deck alone, and a link bench at three corners adds
       about 110 CPU-minutes.
     - high
     - Block runs at most 600 CPU-s a corner; the link at tt in CI, the transmitter's own short
       bench at every corner; a bench-by-bench CPU table.
     - open: the block runs are 564 to 603 CPU-s a corner, made once a corner, and README.md has
       the CPU table, but CI took 3.92 CPU-hours (R37); the transmitter's own bench is in CI at
       every corner; the link is not in CI: on the first transistor driver it cost about 6000
       CPU-s at tt, and the present driver is 2.4 times faster (signoff/pending)
   * - R43
     - With FFE taps the SST's opposing slices conduct: 1.5 times the driver's power on random
       data.
     - medium
     - Budget the driver at the FFE setting the link uses and state the energy there.
     - in part: the slice prints its energy at pre -0.2 and post -0.3, 0.373 pJ/bit at tt
       against 0.286 with the main tap alone (the earlier driver, outside CI); the link's FFE setting, pre -0.2,
       prints its energy on the behavioural link
   * - R44
     - A bias that tracks its loads (I = dV/R) leaves (d) almost unchanged.
     - medium
     - As R30: the densities changed, not the bias's law.
     - as R30

Fourth round
------------

A fourth round followed the third review's repairs (the clean-clone run of 6defdca: 40 of 40 rows,
five of six faults): runs outside CI on a second host (a clean-clone CI of 00ffe58; the lane at tt
through two more boards of the channel generator's make and through the second board at every
CTLE code), a review of the plan's section 12, and a read of the netlists and waveforms of that
clean-clone run. Each finding's state is given in the last column, naming the part of the plan
that carries it (the architecture's section 12: 12.1 CI on a 2-core host, 12.2 benches that take
any board, 12.3 the equaliser trained on its channel, 12.4 margin scan, patterns, clocks and
jitter).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - State
   * - R45
     - The lane and model benches share block runs and the lane's deck through a store under
       build/blockruns, keyed by a digest of their inputs; the lone-bit fault changes model/,
       outside the digest, so its reruns took the clean run's block runs (466 to 477 CPU-s
       against 1101).
     - high
     - Benches share no results and write no cache: each bench makes every run it reads.
     - mended: no store; the lane and the model bench each make their block runs and the lane its
       deck, and a fault's rerun makes every run it reads (benches ``lane`` and ``model``, two-core
       clean-clone run of 900dc74; tests/test_board.py checks that no bench keeps a store)
   * - R46
     - The lane bench stops in its block runs ("the model's trace needs bits past the run's") on
       two more boards and on the second board at CTLE codes 0, 2 and 3: the crossing run writes
       too few bits for what crossing_points reads. With six more bits both boards run, 0 errors
       of 128, the model within 4.0 and 1.1 % in width.
     - high
     - Every bench's bit count derived from what its readings need; a test on boards of other
       delays.
     - open: section 12.2
   * - R47
     - 4.09 CPU-hours (6defdca) is at least 123 minutes on two cores against CI's 120; the faults
       take 5500 CPU-s (the SDC fault reruns the flow, the lone-bit fault the lane at three
       corners); removing R45's store adds about 1000 CPU-s; a CPU-hour is not a host-free
       figure.
     - high
     - A budget for every bench; each fault aimed at a row of one corner on a short bench; the
       landing shown by a clean-clone run confined to two cores.
     - mended in part: each fault on one corner of a short bench (``sta`` for the SDC fault,
       ``model`` at tt, ``pi`` at tt); a clean-clone run confined to two CPUs (README.md, CI's
       cost); the whole-lane deck's 1.5 CPU-s a bit is missed (signoff/pending)
   * - R48
     - Adapting on the model needs a response at each of eight CTLE codes (about 270 CPU-s a
       corner) where one code is fitted today, and the switching-point run depends on the code.
     - high
     - One fit run that steps the code every stretch of bits, fitted piecewise; the
       switching-point run at the adapted code; the every-code sweep on transistors outside CI.
     - open: section 12.3
   * - R49
     - A low CTLE code by resistance alone raises stage 2's DC gain from 1.27 to about 3.8 and
       cuts its linear input from +-0.32 to +-0.105 V while stage 1 delivers +-0.21 V.
     - high
     - Code the degeneration capacitor and hold the resistance; state each code's linear range
       and the fit's residual there.
     - open: section 12.3
   * - R50
     - A margin scan on the manual code stops the integral path: at +-200 ppm a 64-word count
       sweeps 13 codes of the 17.3-code opening at ss; the checker counts nothing out of sync,
       so an offset with 1 to 5 errors a word reads error-free.
     - high
     - The offset added to the phase accumulator once, the integral path kept; words out of sync
       count as errored; the offset taken out and lock awaited.
     - open: section 12.4
   * - R51
     - At an end code the adaptation's votes never reverse and the time-out restores the start
       code; rx_termcal writes ctle_g every clk_ref cycle, so calibration puts the trim's code
       back.
     - medium
     - Keep the end code with a flag; the adapted code in a register calibration does not
       drive; adapt again after calibration; a logic-bench case for each.
     - open: section 12.3
   * - R52
     - The README (371 lines) carries the figures of eight earlier runs and how each moved; the
       design notes (1049 lines) run to whole pages a note.
     - low
     - The README as a reference manual; the history of figures in the design notes; each note a
       failure, its cause, its fix and its run, in a few lines.
     - mended: README.md as a reference manual; earlier runs' figures in doc/design-notes.md
   * - R53
     - On the second board at tt, CTLE codes 2 and 3: the logic locks on the model at code 13
       while the transistors' eye middle gives 60 (lock_code_error 15); 32 errors in 128 bits
       through an eye of 0.375 and 0.346 UI; the model 42 to 54 % off in width.
     - high
     - The model of section 12.3 held on the second board at every code the adaptation visits;
       lock_code_error on that board.
     - open: section 12.3
   * - R54
     - On the second board's model at code 2 the loop declares lock with its data samplers on the
       crossings (code 13, balance 0.500, 32 errors in 128 bits on transistors); nothing
       confirms a lock. The transistors' own loop locks at 28 (closed loop, outside CI).
     - high
     - Accept a lock only after the checker syncs and counts no error over a stated count of
       words; otherwise restart half a UI away and count the retry; a logic-bench case.
     - open: section 12.3
   * - R55
     - The response is fitted on the lane's own PRBS7 bits, so every model-against-transistor
       row is in sample; the PRBS15 stretch at tt (1.72 %) is the only out-of-sample check (2.77
       and 0.28 % at ss and ff outside CI on 00ffe58; 33.7 % on the second board).
     - high
     - Fit on a pattern the lane does not send (a PRBS15 stretch); the PRBS15 check at tt, ss and
       ff.
     - mended: the response fitted on PRBS15 with five bits of history; lane rows out of sample at
       tt, ss, ff; own rows model_unseen_width and model_unseen_width_tt (bench ``model``)
   * - R56
     - The front end runs compressed: on a long run at ss the chain sits 5.1 dB below its
       small-signal gain and the post-amplifier steers 84.5 % of its tail to one side; every
       eye-middle sample lies outside its 0.5 Vppd linear range.
     - high
     - The long-run level at the DEMUX input near 150 mV; CTLE1's input devices saturated at full
       swing; the model tested out of sample at 0.3 and 1.0 Vppd.
     - open: section 12.3
   * - R57
     - The op bench holds both pads at the common mode: with signal at ss the low-side tails keep
       48.6, 51.3 and 66.6 mV against 144.5, 94.7 and 85.8 mV in the op row; at 0.50 V CTLE1
       would keep about 5 mV (an estimate).
     - medium
     - The op bench solves with the transmitter at both full-swing levels at each common mode.
     - open: section 12.3
   * - R58
     - The bench clocks (0.40 to 0.70 V, above the 0.665 V supply at ss, ideal quadrature, 50 ps
       ramps) are chosen to suit the interpolator, and the datasheet specifies no clock port.
     - medium
     - Specify the clock port; the pi bench and a lane at 25 and 50 ps edges, vdd - 0.15 V and
       +-1 ps of I/Q error.
     - in part: the datasheet's Ports give the clock the interpolator figures hold with; the
       rest open: section 12.4
   * - R59
     - The compared bits carry the all-ones start: at ss bit k less bit k + 127 is +0.6 to
       +6.2 mV for k = 40 to 59, and crossings move up to +-0.92 ps a PRBS period later, while
       switching points and the lock are quoted to 0.01 ps.
     - low
     - A whole PRBS7 period before the first fitted or compared bit, or the residue measured and
       stated beside the figures it bounds.
     - mended: the residue stated (bench ``lane`` and ``model``; up to 6.3 mV and 0.92 ps, below
       every figure it bounds)
   * - R60
     - 90 % of the slice's current at tt is static (11.24 mA with the clocks stopped against
       12.43 mA); clk_div2's synchroniser is 12 of the dividers' 16 latches, clocked at 8 GHz to
       hold a level; the edge rank's toggle drives a bare wire.
     - low
     - Clock the synchroniser only until release; an edge rank without the divider.
     - open: later, in no section of the plan yet

The same round listed device and document comments that the runs contradict. Corrected, each
citing the clean-clone run of 00ffe58 (schematic) as the round read it: rx_ctle's degeneration
capacitor (the second stage gives 5.75 dB at 8 GHz at ss at code 0, not 6 dB or more), rank2's
header (32.4 to 62.1 ps at the lane's loads beside 28.9 to 56.3 ps at the chain run's), clk_buf4's
noup90 (the samplers' instants spread 0.89 ps at ss), and README.md's block diagram (every CTLE
tail on vbl; vbn feeds term_replica alone) and the sampler's aperture (up to 42.0 ps at ss). Open:
clk_buf's nckp_n, "evens the rise and fall" (6.83 and 4.14 ps at tt).
