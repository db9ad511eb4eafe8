# Review status

The findings of both review rounds (failing cases, severity and fixes in doc/design_review.rst) and
what shows each fix today. Figures come from `signoff run` in `.ci/run` on a clean clone of commit
88174f1 unless named otherwise. A key in the last column is a row of signoff/pending that still
waits.

| finding | shown by | figure (run, source) | waiting |
|---|---|---|---|
| R1 clock for the logic in idle | clk_refdiv on the bench I clock, never gated; logic case "bias never starts" | clk_ref 500 MHz at tt, ss and ff (benches/demux.py refdiv, schematic); time-out flag set, word clock stopped (bench logic, RTL) | `idle` |
| R2 Q core turned by 90 degrees | bench `pi`, both cores from rx_pi_dec over 64 codes | I-to-Q gap error 0.076 ps tt, 0.215 ps ss, 0.057 ps ff (schematic) | |
| R3 dither against loop latency | proportional path held L + 1 words, L = 4 with the DEMUX and rank as a word | code wander once locked 3.00 to 4.19 codes at +-200 ppm (bench model, model with the RTL) | |
| R4 decision band and sampler size | sampler pair of 64 fins a side; the model reads the eye at the band | band +-9.7 mV tt, +-12.0 mV ss (bench model); the fixed-seed offset bench waits | `rx:spec:sampler_offset` |
| R5 divider reset order, one ck2 | lane starts the dividers from div_rst | data-to-edge gap 0.500 UI at tt, ss and ff (bench lane, schematic) | |
| R6 code phase through the whole clock chain | the model takes every code's phase at the latch clocks with the switching point; the lane runs on the logic's code | 0 errors at tt, ss and ff on the logic's codes 13, 6, 57; early/late balance 0.500, 0.766, 1.000 (bench lane, schematic) | |
| R7 calibrated code for rl and term | | | `rx:spec:return_loss`, `rx:spec:termination` |
| R8 CTLE peaking held at ss | CTLE block run in the lane at each corner | pair peaking at 8 GHz: 14.93 dB tt, 13.95 dB ss, 13.40 dB ff (bench lane, schematic) | |
| R9 trim range and fail test | rx_term's 16 codes in the lane's DC run; rx_termcal fails only with no sign change | code nearest 50 Ohm 7, 2, 13; rext open and shorted keep code 7 and set the flag (bench logic, RTL) | `rx:spec:termination` |
| R10 budget arithmetic | lane energy | 0.544 pJ/bit tt, 0.446 ss, 0.746 ff (bench lane, schematic) | |
| C1 trim range with comparator offset | rx_term spans 36.9 to 68 Ohm nominal | code 0 45.5 Ohm at ss, code 15 54.4 Ohm at ff (frontend.term_ohms, schematic) | `review_c1` |
| C2 rank2 to gearbox transfer | the gearbox takes d and e on ck2's falling edge; the lane reads there | rank setup before ck2 falls 197.1 ps tt, 177.4 ps ss, 208.7 ps ff (bench lane, schematic) | `review_c2` |
| R11 no gear at wake | wake advance from the frozen integral, counted on clk_ref | 35 words from the wake request at +-200 ppm, every corner (bench model); 35 words on the tt case (bench logic) | |
| R12 fractional integral path | one phase accumulator, dead band 8 in tracking | wander at most 3.64 codes on the tt case (bench logic, held to 4) | |
| R13 replica at the lane's gate-source voltage | | | `review_r13`, `term_replica` |
| R14 CI time | logic bench on a committed case; model fault at ss only; the model bench leaves out the switching sweep | CPU of each bench in README.md | |
| R15 tails in triode | bench `op` | least headroom 113.5 mV tt, 43.6 mV ss, 119.8 mV ff (schematic); 3.4 mV at (d) (benches/op.py --corner d, schematic, outside CI) | |
| R16 CTLE peaking spread | ctle_g set from the trim code in rx_termcal | the circuit waits | `review_r16` |
| R17 sampler hold swing | bench `op` | 359.3 mV tt, 351.9 mV ss, 365.2 mV ff; 336.0 to 376.0 mV over (a) to (e) (benches/op.py, schematic) | |
| R18 one turn of the interpolator | pi bench fails unless each core goes round once | tests/test_measure.py on a two-turn list | |
| R19 measurements with known answers | measure.energy_per_bit, the phase read, the latency | tests/test_measure.py, tests/test_pi.py, tests/test_frontend.py | |
| R20 words read at ck2's falling edge | lane.words | rank setup printed (above); tests/test_lane.py | |
| R21 input common-mode range | | | `review_r21` |
| R22 tests fail without their tools | tests/test_prbs.py | | |
| R23 channel fit at DC | bench `channel` | fit 9.7255 mA against the ladder's 9.7255 mA (model of the board) | |
