# Board channel

The channel is a 100 Ω differential stripline on the board with a via stub at each end. Each
side is modelled as a 50 Ω single-ended line to ground, which is the pair's odd-mode impedance,
and the two sides are not coupled. A differential signal therefore sees exactly the response of
one side (Sdd21 = S21 of one side), and each side of the lane gets its own instance. The 200 fF
of pad and ESD capacitance per side at each end is not part of the channel: the bench's TX pad
and the receiver's rx_pad provide it.

## Board

| item | value |
|---|---|
| trace | stripline, 127 µm (5 mil) wide, 17.5 µm (half-ounce) copper |
| length | 0.365 m (14.4 in) |
| laminate | FR-4 class, Dk 4.0 and Df 0.018 at 8 GHz |
| impedance, delay | 50 Ω per side at 8 GHz, 6.7 ps/mm |
| copper loss | 7.74 Ω/m at DC, 170 Ω/m at 8 GHz (skin effect on rough copper, both conductors) |
| via stub | 1.6 mm open stub below the stripline layer, 45 Ω, quarter-wave at 23.4 GHz |
| insertion loss | 16.0 dB at 8 GHz, 32.9 dB at 16 GHz (ladder) |

The trace resistance follows Rdc·sqrt(1 + jf/f0), which rises as sqrt(f) above a few MHz and
carries the matching internal inductance. The laminate is a wideband Debye model with one
relaxation per decade from 1 MHz to 1 THz, set to Dk and Df at 8 GHz. Df stays between 0.015
and 0.018 from 10 MHz to 40 GHz, and Dk falls from 4.29 at 10 MHz to 3.91 at 60 GHz, as
causality requires.
The stubs shape the loss above 10 GHz while their resonance stays above 16 GHz.

## Models

| file | subcircuit | contents |
|---|---|---|
| board_ladder.sp | `board_ladder a b` | RLGC ladder: 1500 LC cells of 0.24 mm, a series chain of R-L parallel skin cells every three cells, series R-C Debye branches at each junction, a stub of 8 cells at each end |
| board.sp | `board a b` | the stubs of the ladder, the trace's DC resistance in two halves at its ends, each bypassed above 10 MHz, the rest of the trace as a vector fit with its delay taken out, and a lossless line (`rel=10`) for that delay |
| board.s2p | | S-parameters of the ladder, 50 MHz to 40 GHz in 50 MHz steps, 50 Ω, ports a and b of one side |

The lane uses `board`. A 20 ns transient of one side, pads included, took 1.3 CPU-s at a 1 ps
step on 2026-12-20 (1.6 CPU-s before the DC resistors). The ladder is the reference and costs about 16 s a nanosecond of transient.

The fit covers the trace alone, less its resistance at DC. A matched two-port draws V/(Rs + 50 Ω)
at DC whatever its S21: a fit of the whole trace drew 10.000 mA from 1 V through 50 Ω into 50 Ω,
where the ladder draws 9.726 mA, and gave 0.973 V at an open far end (the receiver's common mode),
where the ladder gives 1 V. So the trace's DC resistance (2.822 Ω, the ladder's 500 groups in
series) sits in two resistors of half that value at the ports of the fit, each bypassed by a
capacitor from 10 MHz up, where the ports must stay matched as the trace's are, since the stubs
reflect there: with the resistors alone, `board` missed the ladder by 0.082 dB to 16 GHz instead of
0.041 dB. The fit carries the rest: the trace's S21 times (100 Ω + Z) / 100 Ω, Z being the two
resistors and capacitors, with the delay of the trace at infinite frequency taken out (2.353 ns).
It is fitted by scikit-rf with 20 poles from 0 Hz, where the rest is exactly 1, through ngspice
.ac points from 10 kHz to 40 GHz. The residue of the lowest real pole is then moved so that the
fit is 1 at 0 Hz (it was 7e-9 short), and the fit is written as a matched two-port of controlled
sources with S21 = S12. The trace's own reflection is otherwise left out, since the ladder's
trace reflects less than -27 dB at any frequency and less than -43 dB from 1 to 16 GHz. The stubs
stay in their ladder form at the ports. A fit of the whole channel ahead of one delay line would
have to place the reflection of the stub at port b ahead of the delay, which is not causal. With port b matched instead, the loss with 200 fF at each end misses the
ladder's by 1.1 dB (continuous-line model of both), while `board` misses it by 0.064 dB. The fit
is passive, since its |S21| is 1 at 0 Hz (a thru, as the trace less its DC resistance is) and no
more than 1 from 100 Hz to 10 THz, and every pole is stable.

LTRA stalls in transient, and TXL and CPL have no valid .ac in ngspice, so none is used.
scikit-rf 2.3 exports `VectorFitting` from `skrf.vectorFitting`, not from the package itself.

## Generating and checking

| file | made by | checked by |
|---|---|---|
| board_ladder.sp, board.s2p | `make channel` (`python3 channel/board.py --out build/channel`): the ladder and its ngspice .ac | signoff's rebuilt check, byte for byte against build/channel |
| board.sp | `make channel`, from board_fit.csv without fitting | the same rebuilt check |
| board_fit.csv | `python3 channel/board.py --fit`, for a changed channel | the channel bench's fresh fit (row channel_refit) |

Of the channel's files, only the vector fit follows the host's floating point: numpy's OpenBLAS
picks its kernel by CPU, and numpy its own SIMD code, and under each the fit places its poles and
residues differently (pole by pole they are not comparable), while its S21 agrees to 0.0005 %.
So the fit's data are committed, board_fit.csv: the delay taken out and the DC resistance, then
each pole and residue of the rest of the trace in rad/s, written with Python's repr so that they
read back as the very same floats. board.sp is written from them alone, and `make channel` gives
the committed board.sp on any host. It stops if the file's delay or DC resistance is not the
channel's (to 1e-9), or if the committed fit is not passive and stable.

`python3 channel/board.py --fit [--out DIR]` runs the trace's ngspice .ac, fits it and writes
board_fit.csv and the three model files into DIR (channel/ by default); commit them together
after a change of the channel. `--work DIR` moves its ngspice runs out of build/channel/work.
Either mode takes about a minute and prints these checks (the fit's line with `--fit` alone):

| check | result |
|---|---|
| ladder against the continuous line with the same RLGC, to 16 GHz | 0.17 dB (0.02 dB at 8 GHz) |
| fit against the rest of the trace, 10 MHz to 16 GHz | 0.00002 dB (0.0013 dB from 0 Hz to 40 GHz) |
| `board` against `board_ladder`, to 16 GHz | 0.041 dB |
| the same with 200 fF at each end | 0.064 dB |

The bench `python3 benches/channel.py` reads the committed files and gives the channel's rows
(model; `signoff sim signoff/rx.toml channel --corner tt` on the tree that committed board_fit.csv):

| figure | meaning | result |
|---|---|---|
| loss_8g_db | differential insertion loss of the ladder at 8 GHz | 15.994 dB |
| fit_error_db | worst dB difference of S21, ladder against `board`, 10 MHz to 16 GHz, both from ngspice .ac | 0.041 dB |
| pulse_error_pct | each model's 62.5 ps pulse in an ngspice transient against the pulse from an FFT of its own S21, the worse of the two | 0.67 % (ladder; `board` 0.03 %) |
| fit_dc_ma, ladder_dc_ma | DC current each model draws from 1 V through 50 Ω with 50 Ω at its far end (ngspice op) | 9.7255 mA, 9.7255 mA |
| dc_error_pct | fit_dc_ma against ladder_dc_ma | 1.3e-7 % (2.8 % before the DC resistors) |
| refit_error_pct | a fresh fit of the trace's ngspice data, made as `--fit` makes it, against the committed fit data: worst \|S21 fresh - S21 committed\| / \|S21 committed\|, 10 MHz to 16 GHz, on 4001 log-spaced points, the delay and DC resistance included | 0 % on the host that made the fit; 0.00016 to 0.00046 % under OpenBLAS's Haswell and Prescott kernels and without numpy's AVX-512 code |
| refit_trace_error_db, fit_trace_error_db | the fresh and the committed fit against the trace's ngspice data, worst dB, 10 MHz to 16 GHz | 0.0000175 dB, 0.0000175 dB |
| cpu_s | CPU seconds of the bench and its ngspice runs | 146 s (121 s without the fresh fit), both run together on a loaded 8-core host |

Row channel_refit holds refit_error_pct to 0.1 %, which bounds the two fits' difference to 0.0087 dB
and 0.057 degrees: over 200 times what the kernels tried moved it, and a fiftieth of the margin
of channel_fit (0.041 dB against 0.5 dB). A change of the channel without a refit moves it
further: Df 1 % higher moves the trace's S21 by 1.1 % at 8 GHz and 2.4 % at 16 GHz (continuous-line
model), and a change of the length or of RDC moves the delay or the DC resistance, at which
`make channel` stops. The design notes hold the trial behind these figures.

The pulse has 15 ps edges and 1 V incident amplitude and passes through 50 Ω at both ends in the
transient and the FFT alike. The FFT uses the .ac grid of 50 MHz to 40 GHz, which gives a 20 ns
period, and S21 at 1 Hz as its DC value. The two pulses share one time axis, since the delay is in
the phase of S21 and nothing is shifted. The error is the largest difference over the whole
record (0 to 6 ns), divided by the FFT pulse's peak. The ladder's 0.67 % is mostly the
trapezoidal rule at the 1 ps step on the rising edge. `--plot doc/channel_loss.png` also draws
the loss of both models.

## Second board (outside CI)

A second board of the project's own tries the model on a channel it was not built on: the same
trace and laminate, 125.6 mm long, with a 3.6 mm via stub at each end whose quarter-wave notch falls
at 10.4 GHz. `python3 channel/board.py --second --out build/second` writes its ladder, Touchstone
file and `board.sp` (the same subcircuit name, `board`) from the committed fit data
channel/second_fit.csv (`--fit` refits and rewrites that file). Its ladder, on this machine on
2026-12-21:

| frequency | 2 GHz | 4 GHz | 6 GHz | 8 GHz | 10 GHz | 12 GHz | 16 GHz |
|---|---|---|---|---|---|---|---|
| insertion loss | 1.85 dB | 4.61 dB | 7.21 dB | 15.99 dB | 44.37 dB | 23.65 dB | 11.06 dB |

The notch itself reads 71.9 dB at 10.4 GHz. The ladder differs from the continuous lines by up to
1.67 dB to 16 GHz, all of it in the notch's deep skirt (0.17 dB for the first board), and the fit
from the ladder by 0.075 dB. Nothing in CI reads this board.

### The lane and the model on the second board (schematic, outside CI)

`make board2 CORNER=tt` (or ss, ff) writes this board into build/board2. It then runs the lane
bench and the model bench through the board with `--board build/board2/board.sp`, each into
build/board2/CORNER (lane.log, model.log, eye.png). The board's netlist is part of the kept block
runs' digest (benches/blockruns.py), so this board's block runs are made apart from the first
board's and never mix with them. The model is built from this board's own block runs, and its
parameter file's source names the board and the sha256 of the board's netlist. Without
`--board`, the benches include channel/board.sp as before, and their decks are the same text.
The runs below were made on this machine on 2026-12-21: tt on tree 0a254be, ss and ff on
e387410, which has the same benches. Three cores were used, one corner at a time. Each corner
cost 1070 to 1310 CPU-s for the lane and under 80 CPU-s for the model bench after it.

| figure (schematic; model where named) | tt | ss | ff |
|---|---|---|---|
| PRBS7 errors through the board, whole lane | 0 of 128 | 0 of 128 | 0 of 128 |
| eye at the DEMUX input, height and width | 371.8 mV, 0.408 UI | 297.2 mV, 0.436 UI | 316.7 mV, 0.385 UI |
| the logic's codes on the model: trim, CTLE, interpolator | 7, 1, 61 | 2, 0, 55 | 13, 3, 5 |
| lock_code_error, early_late_balance | 1 code, 0.516 | 4 codes, 0.531 | 1 code, 0.703 |
| model's eye of the same 128 bits | 478.3 mV, 0.576 UI | 410.5 mV, 0.588 UI | 400.6 mV, 0.580 UI |
| eye_width_error_pct (aim 5 %) | 41.19 % | 34.97 % | 50.54 % |
| eye_height_error_pct | 28.64 % | 38.11 % | 26.52 % |
| response fit residual, window-averaged | 29.17 mV rms | 24.14 mV rms | 28.17 mV rms |
| energy per bit | 0.544 pJ | 0.446 pJ | 0.744 pJ |

On the same tree at tt, the first board gives an eye of 482.5 mV and 0.846 UI, and the model's
eye is 0.851 UI, 0.64 % from it, with a residual of 5.05 mV rms (`python3 benches/lane.py --corner
tt`, e387410). On this board the model misses the 5 % aim at every corner, and the
specification's 20 % too. Its width error is 33.73 % at tt also on the model bench's PRBS15
stretch, which the fit never saw. The design notes ("Second board") give the causes: the
board's echo arrives about 27 UI after the main cursor, beyond the fit's 24 bits of memory, and
the over-equalised front end runs in large signal. The model bench prints a timing margin of
0.352, 0.375 and 0.309 UI and 38 words to error-free words at tt, ss and ff. These figures rest
on that model, so they are not results for this board. doc/eye_board2_tt.png is the tt run's
eye.png.
