# Review status

The findings of the design review (failing cases, severity and fixes in doc/design_review.rst) and
what shows each fix today. A key in the last column is a row of signoff/pending that still waits.

| finding | shown by | figure (run, source) | waiting |
|---|---|---|---|
| R1 clock for the logic in idle | clk_refdiv on the bench I clock, never gated | clk_ref 500 MHz at tt, ss and ff (benches/demux.py refdiv, schematic) | `logic`, `idle` |
| R2 Q core turned by 90 degrees | bench `pi`, both cores from rx_pi_dec over 64 codes | I-to-Q gap error 0.009 ps at tt (benches/pi.py, tt, schematic) | |
| R3 dither against loop latency | | | `logic`, `model`, `rx:spec:timing_margin` |
| R4 decision band and sampler size | sampler pair of 64 fins a side in cml_latch | 3 sigma offset from device weights 8.6 mV tt, 8.9 mV ss, 8.7 mV ff (benches/demux.py offset, schematic); the fixed-seed bench waits | `rx:spec:sampler_offset`, `model` |
| R5 divider reset order, one ck2 | lane starts the dividers from div_rst | data-to-edge gap 0.500 UI at tt, ss and ff (benches/lane.py, schematic) | |
| R6 code phase through the whole clock chain | lane measures every code at the latch clocks, with the switching point | early/late balance at the chosen code 0.500 tt, 0.512 ss, 0.378 ff (benches/lane.py, schematic) | `lane_codes` |
| R7 calibrated code for rl and term | | | `rx:spec:return_loss`, `rx:spec:termination` |
| R8 CTLE peaking held at ss | CTLE block run in the lane at each corner | pair peaking at 8 GHz: 15.65 dB tt, 13.96 dB ss, 14.28 dB ff (frontend.ctle_peaking in benches/lane.py, schematic) | |
| R9 trim range and fail test | rx_term's 16 codes in the lane's DC run | code nearest 50 Ohm: 7 at tt, 2 at ss, 13 at ff, 49.0 to 50.0 Ohm a side (frontend.term_ohms in benches/lane.py, schematic) | `rx:spec:termination`, `logic` |
| R10 budget arithmetic | lane energy | 0.546 pJ/bit tt, 0.432 ss, 0.749 ff (benches/lane.py, schematic) | |
| C1 trim range with comparator offset | rx_term spans 36.9 to 68 Ohm nominal | code 0 45.5 Ohm at ss, code 15 54.4 Ohm at ff (frontend.term_ohms in benches/lane.py, schematic) | `review_c1` |
| C2 rank2 to gearbox transfer | rank2 outputs against ck2 at ss and ff | 28.9 ps least (ff), 56.3 ps most (ss) after ck2 rises (benches/demux.py chain, schematic) | `review_c2` |
