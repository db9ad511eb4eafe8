# Review status

The findings of the review rounds (failing cases, severity and fixes in doc/design_review.rst) and
what shows each fix today. Figures come from `signoff run` in `.ci/run` on a clean clone of commit
72e30d9 unless named otherwise; where the cheaper benches of the clean-clone run of 30c9d4c moved a
figure, doc/design-notes.md (Figures of earlier runs) gives the tolerance it was held to against
the run of 1ee6554. The last column names what still
waits; signoff/pending holds CI's CPU (R37), the second board's model (R24).
R28 and R29 are mended and shown by the idle bench's own rows idle_current, idle_share,
idle_phase_kept, idle_phase_rotation and idle_codes_kept and the fault cdr_drops_wake_advance; R30,
R31 and R44 are built (doc/design_review.rst), their figures in the rows of R15 and R16; of R32 the
aperture is stated and the offset at (b) to (d) is open; of R33 every comment is mended and
clk_buf's duty cycle at (e) is 1.31 ps (pi bench at (e), schematic, 9617c65). Of R40 to R43 (the transmitter, architecture section 11.3), R41 is built and shown by the transmitter
bench's rows tx_impedance, tx_impedance_ss and tx_return_loss and the fault txcal_dn_sign_swap;
R40, R42 and R43 are in part (the link on the transistor transmitter is not run; signoff/pending). Of the fourth
round (R45 to R60, read on the clean-clone run of 00ffe58 and runs outside CI), R45, R47, R52, R55
and R59 are built (architecture section 12.1; the whole-lane deck's CPU a bit stays open); R46, R48 to R51, R53,
R54 and R56 to R58 wait for sections 12.2 to 12.4, and R60 for a later part.

| finding | shown by | figure (run, source) | waiting |
|---|---|---|---|
| R1 clock for the logic in idle | clk_refdiv on the bench I clock, never gated; logic case "bias never starts"; bench `idle` takes the slice into idle and back on transistors | clk_ref 500 MHz at tt, ss and ff (benches/demux.py refdiv, schematic); time-out flag set, word clock stopped (bench logic, RTL); idle and wake figures in README.md (bench idle, schematic and RTL) | |
| R2 Q core turned by 90 degrees | bench `pi`, both cores from rx_pi_dec over 64 codes | I-to-Q gap error 0.063 ps tt, 0.208 ps ss, 0.075 ps ff (schematic) | |
| R3 dither against loop latency | proportional path held L + 1 words, L = 4 with the DEMUX and rank as a word | code wander once locked 3.28 to 3.86 codes at +-200 ppm (bench model, model with the RTL) | |
| R4 decision band and sampler size | sampler pair of 64 fins a side; the model reads the eye at the band; bench `offset` (40 fixed seeds, delvtrand on every device) | sampler 3 sigma 9.20 mV at tt (bench offset, schematic), 8.6 to 10.5 mV at (a) to (e) (doc/crossed-corners.md); band +-9.7 mV tt, +-11.1 mV ss, +-9.1 mV ff (bench model) | |
| R5 divider reset order, one ck2 | lane starts the dividers from div_rst | data-to-edge gap 0.502, 0.502 and 0.497 UI at tt, ss and ff (bench lane, schematic) | |
| R6 code phase through the whole clock chain | the model takes every code's phase at the latch clocks with each side's switching point through the channel (R26); the lane runs on the logic's code | 0 errors at tt, ss and ff on the logic's codes 12, 5, 49; early/late balance 0.438, 0.531, 0.469 (bench lane, schematic) | |
| R7 calibrated code for rl and term | benches `term` and `rl` run the replica and cal_cmp on transistors and rx_termcal in Icarus at their corner; the model carries the replica's margin at every code and the lane runs on the logic's trim | trim codes 7, 2, 13 at tt, ss, ff (benches term, rl and lane, schematic and RTL); return loss 11.53, 10.97, 12.08 dB to 8 GHz (bench rl) | |
| R8 CTLE peaking held at ss | CTLE block run in the lane at each corner | pair peaking at 8 GHz: 14.01 dB tt, 12.58 dB ss, 15.39 dB ff at the logic's CTLE codes (bench lane, schematic) | |
| R9 trim range and fail test | bench `term` at ss and ff; rx_termcal fails only with no sign change | 50.52 Ohm at ss (code 2), 50.82 Ohm at ff (code 13) (bench term, schematic); rext open and shorted keep code 7 and set the flag (bench logic, RTL) | |
| R10 budget arithmetic | lane energy | 0.544 pJ/bit tt, 0.446 ss, 0.746 ff (bench lane, schematic) | |
| C1 trim range with comparator offset | bench `term` with cal_cmp's offset at +5 and -5 mV | 48.15 to 52.22 Ohm tt, 48.59 to 52.53 Ohm ss, 48.93 to 52.97 Ohm ff over the offsets and common modes (bench term, schematic); 48.57 to 53.38 Ohm at (a) to (e) (doc/crossed-corners.md) | |
| C2 rank2 to gearbox transfer | the gearbox takes d and e on ck2's falling edge; the lane reads there; bench `flow` constrains d and e 28.9 to 56.3 ps after ck2 rises | rank setup before ck2 falls 196.6 ps tt, 177.4 ps ss, 207.4 ps ff (bench lane, schematic); flow slacks in README.md (bench flow, routed layout) | |
| R11 no gear at wake | wake advance from the frozen integral, counted on clk_ref | 35 words from the wake request at +-200 ppm, every corner (bench model); 35 words on the tt case (bench logic) | |
| R12 fractional integral path | one phase accumulator, dead band 8 in tracking | wander at most 3.69 codes on the tt case (bench logic, held to 4) | |
| R13 replica at the lane's gate-source voltage | term_replica's centre node driven to the lane's vcm by a buffer; trip at 50.46 Ohm in the replica's terms; bench `term` at both ends of the common-mode range | 49.39 to 51.86 Ohm at 0.50 and 0.60 V at tt, ss and ff (bench term, schematic); ss with 0.50 V and -5 mV of comparator offset together is stated in doc/datasheet.md (Limits of this release) | |
| R14 CI time | logic bench on a committed case; model fault at ss only; the model bench leaves out the switching sweep; see R37 | 5.42 CPU-hours in 1ee6554's run; 3.92 in 30c9d4c's (R37) | CI's CPU (R37) |
| R15 tails in triode | bench `op`, at input common modes of 0.50, 0.55 and 0.60 V since R30 | least headroom over the three common modes 117.8 mV tt, 75.4 mV ss, 127.2 mV ff; 9.1 to 179.3 mV over (a) to (e), 9.1 mV at (d), the interpolator's; the front end's tails at least 45.8 mV (`python3 benches/op.py --corner C` and doc/crossed-corners.md, after R30's fix, schematic) | |
| R16 CTLE peaking spread | 2-bit degeneration code in the second stage, set by the logic from the trim code (thresholds 6, 8, 11); window 12 to 16 dB since R31 | pair peaking at 8 GHz 14.39 dB tt (code 1), 13.32 dB ss (code 0), 15.58 dB ff (code 3) (`python3 benches/frontend.py --corner C`, schematic); 14.60, 13.58, 14.18, 12.44, 15.19 dB at (a) to (e) (doc/crossed-corners.md) | |
| R17 sampler hold swing | bench `op` | 359.3 mV tt, 351.9 mV ss, 365.2 mV ff; 336.0 to 376.0 mV over (a) to (e) (doc/crossed-corners.md, schematic) | |
| R18 one turn of the interpolator | pi bench fails unless each core goes round once | tests/test_measure.py on a two-turn list | |
| R19 measurements with known answers | measure.energy_per_bit, the phase read, the latency | tests/test_measure.py, tests/test_pi.py, tests/test_frontend.py | |
| R20 words read at ck2's falling edge | lane.words | rank setup printed (above); tests/test_lane.py | |
| R21 input common-mode range | `make cmrange` (front end, channel and sampler load, trim nearest 50 Ohm at each common mode); bench `term` at 0.50 and 0.60 V | front-end eye at 0.50 / 0.55 / 0.60 V: 440.3 / 392.3 / 312.4 mV, 0.832 / 0.842 / 0.842 UI at ss; 450.9 / 433.2 / 402.5 mV, 0.825 / 0.826 / 0.833 UI at ff (make cmrange on the tree of e4a7b98, schematic); the range is stated in doc/datasheet.md | |
| R22 tests fail without their tools | tests/test_prbs.py | | |
| R23 channel fit at DC | bench `channel` | fit 9.7255 mA against the ladder's 9.7255 mA (model of the board) | |
| R24 the model's lone-bit pulse | a response fitted on the transistors' own PRBS run, the measured window as its kernel; own row model_width_close; the lone-bit fault | width 0.97, 0.58, 0.81 % from the transistors' (bench lane, model and schematic); 1.00 % on a PRBS15 stretch at tt (bench model); the fault caught at 5.13 % (tt) | the second board: 41.2, 35.0, 50.5 % (`make board2`, outside CI) |
| R25 the loop closed on transistors | `make closedloop CORNER=ss` and `CORNER=ff` (outside CI) | ss: released at 11, locked at code 4 against the logic's code 5 (tree d091eb3); ff: released at 61 from the old code 55, locked at 48 against the present code 49 (tree b35b742); 0 errors in 320 bits each (schematic with the RTL) | |
| R26 the switching point through the channel | blockruns' crossing run, both sides, about the lock code, at every corner; own rows lock_code_error and edge_balance | 0, 1, 0 codes; balance 0.438, 0.531, 0.469 (bench lane, schematic) | |
| R27 twice the nearer wall | the model bench prints twice_nearer_wall_ui beside the timing margin | 0.544, 0.550, 0.541 UI against 0.552, 0.557, 0.548 (bench model) | |
| R32 sampler figures against the timing budget | the window run (benches/demux.py aperture) gives the model its kernel; doc/datasheet.md (Timing budget) re-derives the plan's budget from the runs | aperture 30, 40, 22 ps from 10 to 90 % at tt, ss, ff (bench demux aperture, schematic, tree 9087a43), 20 to 38 ps at (a) to (e) (doc/crossed-corners.md); the kernel takes 0.018, 0.042, 0.009 UI off the model's eye width at the band; the terms leave 0.487, 0.492, 0.483 UI against the model's margins of 0.552, 0.557, 0.548 UI | the offset's 3 sigma of 10.2 to 10.5 mV at (b) to (d) (40 seeds) over R4's 10 mV; both terms again with R30's bias (part 11.2) |
| R33 device comments against the runs | each corrected comment names the bench run it comes from; the demux bench's chain check prints demux4's output levels | demux4's output latches 0.14 to 0.16 V at the end of track, 0.16 to 0.22 V in hold (bench demux chain, tt, ss, ff, schematic, trees ade71d2 and 1739b11); cml_latch's cross-pair weight 0.22 to 0.23 at tt, ss, ff (bench demux offset, tree 9087a43) and 0.20 to 0.31 at (a) to (e) (doc/crossed-corners.md); clk_pi's 60 fF with its time constant | rx_ctle's 780 Ohm branch, the design notes' 360 Ohm, clk_buf4's fin counts, clk_buf's duty-cycle error (part 11.2) |
| R34 the logic bench's case against its netlists | every parameter file names the digest of the files that make it (`made_from`); `make case` renews tests/cases/model_tt.json | tests/test_logic.py fails when the case's digest is not the present files' | |
| R35 no timed test | the model bench prints a model word's cost (`model_word_cpu_us`) | 346 to 387 us in the clean-clone run of 30c9d4c with every core busy, 200 us at tt run alone; no test in tests/ asserts on a time | |
| R36 rebuilt check on any host | channel/board_fit.csv committed, board.sp written from it and compared byte for byte; a fresh fit held to the committed one's S21 (own row channel_refit, <= 0.1 %) | 0 % on this host; in a trial outside CI 0.000455 % (Haswell kernel), 0.000451 % (Prescott) and 0.000158 % (Haswell with AVX-512 off), the sizing tables the same to the byte under each (doc/design-notes.md) | |
| R37 CI's CPU | block runs, the lane deck, the interpolator bench, the idle decks and the flow cut; the block runs kept and shared by the lane and model benches (a store that R45 removes) | 3.92 CPU-hours and 66 min 9 s on 8 cores (clean-clone run of 30c9d4c); 4.09 in the run of 6defdca, each bench's share in doc/design-notes.md (Figures of earlier runs) | 3.0 CPU-hours not met on this host (signoff/pending); carried on by R47 |
| R38 antenna report | the flow bench reads the check after detailed routing (own row flow_antennas) | 0 violations; the kit's LEFs carry no antenna rule, so the count is 0 by construction (antenna_rule_layers 0 printed beside it) | |
| R39 documents | README.md and doc/datasheet.md | the bench transmitter's 0.6 Vppd stated into a matched 100 Ohm load (1.2 V open circuit); the model's extra width stated by corner (0.093, 0.053, 0.101 UI); doc/eye_tt.png redrawn from a named run | |
| R40 AC coupling | benches/link.py: 100 nF a side, started charged | receiver common mode 0.551, 0.523, 0.579 V at tt, ss, ff (`make link TX=behavioural`, schematic receiver, behavioural transmitter) | the link on the transistor transmitter |
| R41 driver calibration | tx_drv, tx_replica, cal_cmp, tx_cal; bench tx | 49.37 to 52.50, 50.40 to 52.54, 47.50 to 49.67 Ohm at tt, ss, ff with the comparator at 0 and +-5 mV (bench tx on the tree of 147b992, schematic and RTL) | |
| R42 CI with a link | bench tx at every corner in CI; the link outside CI | the link through the first tx_drv about 6000 CPU-s at tt (estimate from its first runs); the present driver runs 2.4 times faster | a cheaper run still |
| R43 FFE energy | benches/txser.py | 0.373 pJ/bit at pre -0.2, post -0.3 against 0.286 main tap alone at tt (schematic, the earlier driver, outside CI) | in CI with the slice |
| R45 benches share no results | each bench makes every run it reads; no store under build/ | the lone-bit fault's reruns read the clean run's block runs from the store (466 to 477 CPU-s against 1101 at tt; clean-clone run of 6defdca) | mended: no store; each bench makes every run it reads (two-core clean-clone run of 900dc74) |
| R46 benches on any board | every run's bit count derived from what its readings need; a test on boards of other delays | the lane stops on two more boards and on the second board at codes 0, 2 and 3; with six more bits 0 errors of 128 and the model within 4.0 and 1.1 % (runs outside CI, schematic) | section 12.2 |
| R47 CI on a 2-core host | a budget for every bench in README.md; each fault at a row of one corner on a short bench; a clean-clone run confined to two cores | 4.09 CPU-hours on the developers' host (clean-clone run of 6defdca), 1.97 on an 8-core host of another kind (clean-clone run of 00ffe58) | mended in part: each fault on one corner of a short bench; the two-core clean-clone run in README.md (CI's cost); the whole-lane deck's CPU a bit open (signoff/pending) |
| R48 a response at every CTLE code | one fit run stepping the code, fitted piecewise | | section 12.3 |
| R49 a low CTLE code in the linear range | the degeneration capacitor coded, the resistance held | | section 12.3 |
| R50 margin scan with the frequency offset and the checker | the offset added to the phase accumulator once; words out of sync counted as errored | | section 12.4 |
| R51 the adapted code kept at a code end and at recalibration | an end code kept with a flag; a register calibration does not write | | section 12.3 |
| R52 README and design notes as references | README.md as a reference manual; the figures of earlier runs in doc/design-notes.md; each note a failure, cause, fix and run | | mended: README.md (258 lines) and doc/design-notes.md |
| R53 the model's lock code on the second board | the model of section 12.3 held at every code the adaptation visits | lock_code_error 15 at codes 2 and 3 at tt, 32 errors in 128 bits (second board, outside CI, schematic) | section 12.3 |
| R54 a lock confirmed by the checker | lock accepted only after the checker counts no error over a stated count of words | on the second board's model at code 2 the loop locks at 13 on the crossings; the transistors' own loop locks at 28 (closed loop, outside CI, 3103 CPU-s) | section 12.3 |
| R55 the model's rows out of sample | the response fitted on a PRBS15 stretch the lane does not send; the PRBS15 check at tt, ss and ff | 1.72 % at tt on the PRBS15 stretch (clean-clone run of 6defdca); 2.77 and 0.28 % at ss and ff outside CI on 00ffe58; 33.7 % on the second board | mended: PRBS15 fit, five bits of history; 1.57, 1.09, 1.69 % on the unseen stretch and 0.36, 0.08, 1.22 % in the lane at tt, ss, ff (900dc74) |
| R56 a linear front end | the long-run level at the DEMUX input near 150 mV; the model tested at 0.3 and 1.0 Vppd | the chain 5.1 dB below its small-signal gain on a long run at ss (5.5 tt, 4.1 ff) | section 12.3 |
| R57 tail headroom with signal | the op bench at both full-swing levels at each common mode | 48.6, 51.3, 66.6 mV with signal at ss against 144.5, 94.7, 85.8 mV in the op row | section 12.3 |
| R58 the clock port specified | swing, common mode, edge rate, duty cycle and quadrature error; pi bench and a lane at 25 and 50 ps edges | | section 12.4 |
| R59 the start-up residue | a whole PRBS7 period before the first fitted or compared bit, or the residue stated | bit k less bit k + 127 +0.6 to +6.2 mV at ss for k = 40 to 59; crossings up to +-0.92 ps | mended: stated by the lane and model benches (up to 6.3 mV and 0.92 ps), below the figures it bounds |
| R60 static current | the synchroniser clocked until release; an edge rank without the divider | 90 % of 12.43 mA static at tt | later |
