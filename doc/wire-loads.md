# Wire loads doubled

Every row of the specification is given below at each of its corners with the estimated wire load (cwire = 0.15 fF on every local net) and with that load doubled (0.3 fF). The margin is the distance from the figure to the limit in the row's unit, negative where the row is missed, and the change is the doubled run's margin less the estimated one's. Where a bench prints a figure more than once, the value with the least margin is shown. The source column says whether the figure comes from the schematic, the model or the RTL. Nothing is drawn, so no figure is extracted.

## Runs

| run | command | commit | date |
|---|---|---|---|
| estimated | `signoff run signoff/rx.toml`, read from /tmp/ciclone/build/signoff/rx/report.json (verdict OPEN) | not recorded in report.json; 29 of its 35 input files hash as in the tree of the doubled run (build/sizing/tables/delay_ff.csv, build/sizing/tables/delay_ss.csv, build/sizing/tables/delay_tt.csv, build/sizing/tables/gmid_ff.csv, build/sizing/tables/gmid_ss.csv, build/sizing/tables/gmid_tt.csv differ) | 2026-12-20 16:03 UTC (file time) |
| doubled | `python3 benches/wireload.py --reuse --estimated /tmp/ciclone/build/signoff/rx/report.json`, each bench as `signoff sim signoff/rx.toml BENCH --corner C --at cwire=3e-16` | f5909b3 | 2026-12-20 16:46 UTC |

## Rows

| row | limit | source | corner | estimated | margin | doubled | margin | change | status |
|---|---|---|---|---|---|---|---|---|---|
| prbs_tt (locked) | <= 0 errors | schematic | tt | 0 | 0 | 0 | 0 | 0 | met |
| prbs_bits_tt (locked) | >= 127 bits | schematic | tt | 128 | 1 | 128 | 1 | 0 | met |
| prbs (locked) | <= 0 errors | schematic | tt | 0 | 0 | 0 | 0 | 0 | met |
| prbs (locked) | <= 0 errors | schematic | ss | 0 | 0 | 0 | 0 | 0 | met |
| prbs (locked) | <= 0 errors | schematic | ff | 0 | 0 | 0 | 0 | 0 | met |
| prbs_bits (locked) | >= 127 bits | schematic | tt | 128 | 1 | 128 | 1 | 0 | met |
| prbs_bits (locked) | >= 127 bits | schematic | ss | 128 | 1 | 128 | 1 | 0 | met |
| prbs_bits (locked) | >= 127 bits | schematic | ff | 128 | 1 | 128 | 1 | 0 | met |
| eye_height (locked) | >= 80 mV | schematic | ss | 393.3 | 313.3 | 392.9 | 312.9 | -0.4 | met |
| eye_width (locked) | >= 0.5 UI | schematic | ss | 0.862 | 0.362 | 0.862 | 0.362 | 0 | met |
| energy (locked) | <= 1.6 pJ/bit | schematic | tt | 0.544 | 1.056 | 0.548 | 1.052 | -0.004 | met |
| energy_stretch (locked) | <= 1 pJ/bit | schematic | tt | 0.544 | 0.456 | 0.548 | 0.452 | -0.004 | stretch, gates nothing: met |
| model_eye_height (locked) | <= 20 % | model and schematic | tt | 3.45 | 16.55 | 3.45 | 16.55 | 0 | met |
| model_eye_height (locked) | <= 20 % | model and schematic | ss | 3.79 | 16.21 | 3.76 | 16.24 | 0.03 | met |
| model_eye_height (locked) | <= 20 % | model and schematic | ff | 3.24 | 16.76 | 3.63 | 16.37 | -0.39 | met |
| model_eye_width (locked) | <= 20 % | model and schematic | tt | 10.71 | 9.29 | 10.7 | 9.3 | 0.01 | met |
| model_eye_width (locked) | <= 20 % | model and schematic | ss | 5.96 | 14.04 | 5.92 | 14.08 | 0.04 | met |
| model_eye_width (locked) | <= 20 % | model and schematic | ff | 11.89 | 8.11 | 11.05 | 8.95 | 0.84 | met |
| return_loss (locked) | >= 10 dB | schematic | tt | 11.53 | 1.53 | 11.47 | 1.47 | -0.06 | met |
| return_loss (locked) | >= 10 dB | schematic | ss | 10.97 | 0.97 | 10.94 | 0.94 | -0.03 | met |
| return_loss (locked) | >= 10 dB | schematic | ff | 12.08 | 2.08 | 12.01 | 2.01 | -0.07 | met |
| return_loss_10g (locked) | >= 10 dB | schematic | tt | 9.75 | -0.25 | 9.69 | -0.31 | -0.06 | stretch, gates nothing: missed |
| return_loss_10g (locked) | >= 10 dB | schematic | ss | 9.22 | -0.78 | 9.19 | -0.81 | -0.03 | stretch, gates nothing: missed |
| return_loss_10g (locked) | >= 10 dB | schematic | ff | 10.26 | 0.26 | 10.2 | 0.2 | -0.06 | stretch, gates nothing: met |
| termination (locked) | 46 to 54 Ohm | schematic | tt | 52.22 | 1.78 | 52.22 | 1.78 | 0 | met |
| termination (locked) | 46 to 54 Ohm | schematic | ss | 52.53 | 1.47 | 52.53 | 1.47 | 0 | met |
| termination (locked) | 46 to 54 Ohm | schematic | ff | 52.97 | 1.03 | 52.97 | 1.03 | 0 | met |
| pi_step (locked) | <= 4.5 ps | schematic | tt | 2.383 | 2.117 | 2.374 | 2.126 | 0.009 | met |
| pi_step (locked) | <= 4.5 ps | schematic | ss | 2.356 | 2.144 | 2.302 | 2.198 | 0.054 | met |
| pi_step (locked) | <= 4.5 ps | schematic | ff | 2.631 | 1.869 | 2.513 | 1.987 | 0.118 | met |
| pi_monotonic (locked) | >= 0 ps | schematic | tt | 1.419 | 1.419 | 1.435 | 1.435 | 0.016 | met |
| pi_monotonic (locked) | >= 0 ps | schematic | ss | 1.586 | 1.586 | 1.587 | 1.587 | 0.001 | met |
| pi_monotonic (locked) | >= 0 ps | schematic | ff | 1.383 | 1.383 | 1.384 | 1.384 | 0.001 | met |
| sampler_offset (locked) | <= 40 mV | schematic | tt | 9.204 | 30.796 | 9.234 | 30.766 | -0.03 | met |
| timing_margin (locked) | >= 0.15 UI | model | ss | 0.4522 | 0.3022 | 0.4582 | 0.3082 | 0.006 | met |
| wake (locked) | <= 64 words | model with the RTL | tt | 35 | 29 | 35 | 29 | 0 | met |
| wake (locked) | <= 64 words | model with the RTL | ss | 35 | 29 | 35 | 29 | 0 | met |
| wake (locked) | <= 64 words | model with the RTL | ff | 35 | 29 | 35 | 29 | 0 | met |
| channel_loss (locked) | 15.5 to 16.5 dB | model | once | 15.994 | 0.494 | 15.994 | 0.494 | 0 | met |
| channel_fit (locked) | <= 0.5 dB | model | once | 0.0406 | 0.4594 | 0.0406 | 0.4594 | 0 | met |
| channel_pulse (locked) | <= 5 % | model | once | 0.674 | 4.326 | 0.674 | 4.326 | 0 | met |
| logic_bench (locked) | <= 0 failures | RTL | once | 0 | 0 | 0 | 0 | 0 | met |
| logic_cases (locked) | >= 6 cases | RTL | once | 18 | 12 | 18 | 12 | 0 | met |
| logic_reset (locked) | <= 0 outputs | RTL | once | 0 | 0 | 0 | 0 | 0 | met |
| flow_violations (locked) | <= 0 violations | routed layout | tt | no [[bench]] flow in signoff/rx.toml | | no [[bench]] flow in signoff/rx.toml | | | fails: not run |
| flow_setup_slow (locked) | >= 0 ns | routed layout | tt | no [[bench]] flow in signoff/rx.toml | | no [[bench]] flow in signoff/rx.toml | | | fails: not run |
| flow_hold_slow (locked) | >= 0 ns | routed layout | tt | no [[bench]] flow in signoff/rx.toml | | no [[bench]] flow in signoff/rx.toml | | | fails: not run |
| flow_setup_fast (locked) | >= 0 ns | routed layout | tt | no [[bench]] flow in signoff/rx.toml | | no [[bench]] flow in signoff/rx.toml | | | fails: not run |
| flow_hold_fast (locked) | >= 0 ns | routed layout | tt | no [[bench]] flow in signoff/rx.toml | | no [[bench]] flow in signoff/rx.toml | | | fails: not run |
| tail_headroom (own) | >= 0 mV | schematic | tt | 113.5 | 113.5 | 113.5 | 113.5 | 0 | met |
| tail_headroom (own) | >= 0 mV | schematic | ss | 43.6 | 43.6 | 43.6 | 43.6 | 0 | met |
| tail_headroom (own) | >= 0 mV | schematic | ff | 119.8 | 119.8 | 119.8 | 119.8 | 0 | met |
| hold_swing (own) | >= 300 mV | schematic | tt | 359.3 | 59.3 | 360.2 | 60.2 | 0.9 | met |
| hold_swing (own) | >= 300 mV | schematic | ss | 351.9 | 51.9 | 352.6 | 52.6 | 0.7 | met |
| hold_swing (own) | >= 300 mV | schematic | ff | 365.2 | 65.2 | 366.2 | 66.2 | 1 | met |
| cal_cmp_offset (own) | <= 5 mV | schematic | tt | 3.582 | 1.418 | 3.575 | 1.425 | 0.007 | met |

## Benches that no wire load moves

These benches run once, at no corner of the die, and their rows are listed once above.

| bench | reason |
|---|---|
| logic | the RTL around the model on the typical corner's committed parameter case, tests/cases/model_tt.json (make case); no corner of the die bears on the logic itself |
| channel | the board channel is the project's own model, and no corner of the die moves it |

## CPU

| run | bench | corner | CPU s | wall s |
|---|---|---|---|---|
| doubled | lane | tt | 2085 | 1382 |
| doubled | lane | ss | 1961 | 2516 |
| doubled | lane | ff | 1927 | 1288 |
| doubled | model | tt | 883 | 316 |
| doubled | model | ss | 789 | 284 |
| doubled | model | ff | 889 | 316 |
| doubled | logic | once | 13 | 13 |
| doubled | pi | tt | 456 | 158 |
| doubled | pi | ss | 424 | 149 |
| doubled | pi | ff | 397 | 137 |
| doubled | op | tt | 5 | 5 |
| doubled | op | ss | 3 | 3 |
| doubled | op | ff | 5 | 5 |
| doubled | term | tt | 210 | 122 |
| doubled | term | ss | 252 | 151 |
| doubled | term | ff | 189 | 109 |
| doubled | rl | tt | 69 | 69 |
| doubled | rl | ss | 53 | 53 |
| doubled | rl | ff | 49 | 48 |
| doubled | offset | tt | 295 | 196 |
| doubled | channel | once | 56 | 56 |

The runs above took 11009 CPU-s (3.06 CPU-hours) in all.
