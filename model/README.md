# Model

A statistical and bit-level model of the receiver, built from block runs on transistors at one
corner. Every parameter is a figure of a block run at that corner; the file that holds them names
the run that made it. Nothing is fitted by hand.

## Parameter file

One JSON object per corner, in SI units (seconds, volts, ohms). `model.params.load` rejects a file
with a key missing or unknown, a list of the wrong length, an empty pulse, or a value that is not a
finite number, and `ui` or `pulse_step` that is not positive or a width, settling time or sigma
that is negative. Its ValueError names the key. It returns a frozen `model.params.Params` whose
fields are the keys, lists as tuples; `model.params.save` writes one back, one key a line.

| key | type | meaning |
|---|---|---|
| `corner` | string | corner of the block runs (tt, ss, ff) |
| `source` | string | the command and run that made the file, and "schematic" |
| `ui` | number | unit interval, 62.5e-12 |
| `pulse_step` | number | time between samples of `pulse` |
| `pulse_start` | number | time of `pulse[0]` after the launch of the pulse's bit at the transmitter |
| `pulse` | list | differential response at the DEMUX input (dp - dn) to one bit of full transmitter swing, less `baseline`; channel, pads, termination, CTLEs and post-amplifier, loaded by the samplers |
| `baseline` | number | settled dp - dn with every bit zero |
| `data_phase` | 64 numbers | data samplers' decision instant at each interpolator code (latch clock crossing plus the switching point), modulo `ui`, on the transmitter's launch grid: bit n is launched at n `ui` |
| `edge_phase` | 64 numbers | the same for the edge samplers, which sit half a UI after the data samplers |
| `sampler_skew` | 8 numbers | each sampler's instant less its side's mean (data q0 to q3, then edge q0 to q3): duty cycle and quadrature skew |
| `sampler_offset` | 8 numbers | fixed input-referred offset of each sampler, same order |
| `offset_sigma` | number | one sigma of the sampler's input-referred offset |
| `sensitivity` | number | least differential input the sampler resolves in the time it is given |
| `aperture` | number | width of the window over which the sampler averages its input |
| `pi_settle` | number | time from a code change at the decoder's outputs until the sampling phase has settled |
| `bias_settle` | number | time from en rising until the bias is within 1 % of its final value |
| `clock_start` | number | time from the release of idle and div_rst until the first ck2 edge |
| `term_ohms` | 16 pairs | the lane's termination at each trim code, p side and n side (DC run); printed beside the code that the logic finds |
| `replica_margin` | 16 numbers | the replica's margin at cal_cmp's inputs at each trim code, vtrip less vrep: positive where the replica lies above the trip |
| `cmp_offset` | number | cal_cmp's input-referred offset, added to `replica_margin` before its sign is taken |
| `made_from` | string, may be left out | the digest of the circuits and bench files that made the file (benches/blockruns.py `SOURCES`); the logic bench's committed case is held to it by a test |

## Pulse response

The pulse is linearly interpolated between its samples and is zero outside them. Both the sampler
and the statistical eye use it on a grid of at least 512 points a UI, averaged over a box of width
`aperture` centred on each instant, with the samples under 0.1 % of the peak dropped from both
ends (`model.pulse.response`). The deterministic waveform leaves the aperture out, to compare with
a waveform probed at the DEMUX input.

## Bit-level sampler

`model.sampler.Lane` is the receiver that the logic's cocotb bench drives, word by word.

```python
lane = Lane(params, ppm=0.0, rj_ui=0.01, seed=1, start=0.0)
data, edge = lane.word(code)    # 32 data and 32 edge bits, uint8, bit 0 earliest
lane.skip(seconds)              # clocks stopped, time runs on (whole UIs)
lane.positions                  # per word: data sampling instant on the launch grid (s)
lane.sent_bits(word)            # the 32 bits an error-free word holds (default the last)
lane.first                      # per word: index of the bit whose main cursor data bit 0 reads
transmitted(first, count)       # the transmitter's bits first to first + count - 1
```

The transmitter sends PRBS7 (x^7 + x^6 + 1, seed 0x7F, from benches/lib/prbs.py) and has run since
long before bit 0, so bit n is the pattern's bit n modulo 127 for every n. Bit n is launched at
n T, where T = `ui` / (1 + ppm 10^-6), so a positive ppm is a faster transmitter. The voltage at
an instant t is

    v(t) = baseline + sum_n b_n p(t - n T)

with p the aperture-averaged pulse, and a sampler reads 1 when v(t) lies above its
`sampler_offset`. Data bit k (0 to 31) of word w is sampled at

    t = start + (32 w + k) ui + phi + sampler_skew[k mod 4] + x

with x Gaussian of `rj_ui` ui rms from a seeded generator, drawn for every sample. The phase phi is
`data_phase[code]` at the first word; at each later word it moves from the old code's
`data_phase` to the new one's by the shorter way round the UI, as the interpolator rotates. A code
wrap then moves the instant by one step and drops or repeats no bit, and the word clock follows
the transmitter when the loop tracks an offset in frequency. Edge bit k is sampled
ui/2 + wrap(`edge_phase` - `data_phase` - ui/2) after data bit k, with the edge samplers' skew and
offset (entries 4 to 7), where wrap folds into [-ui/2, ui/2). `skip` adds whole UIs to w's grid,
so that each code keeps its phase against the reference clock through an idle.

The main cursor of a sample is the bit whose launch places the sample within half a UI of the
pulse's peak. `positions[w]` is word w's data instant before skew and jitter, less the launch of
the bit whose main cursor it reads, so it lies on [peak - ui/2, peak + ui/2). A word costs about
0.2 ms of CPU with 67 cursors (the long pulse of tests/test_model.py).

## Statistical eye

At a position tau after the main bit's launch, the cursors are c_j = p(tau + j ui), c_0 the main
cursor. Every other cursor adds 0 or c_j with probability 1/2, and their sum S has the distribution
of the convolution of those two-point distributions, on a voltage grid of 0.1 mV
(`model.stateye.isi`). A one reads baseline + c_0 + S and a zero baseline + S. With the decision
band B = 3 `offset_sigma` + `sensitivity`, the BER at tau is

    BER(tau) = P(baseline + c_0 + S < +B) / 2 + P(baseline + S > -B) / 2

`model.stateye.eye` gives the eye at a BER target (0 for the worst pattern): the least one level
and the greatest zero level reached with a probability above the target, the height at the best
position and the width over which both clear the band.

## Bathtub and timing margin

The bathtub takes the positions recorded by the sampler as the logic ran it, so that the CDR's
wander is the RTL's own. For an offset o, each data sampler q with its skew s_q gives

    BER_q(o) = mean over w of  integral BER(positions[w] + s_q + o + x) g(x) dx

with g Gaussian of `rj_ui` ui rms, and `bathtub` returns the worst sampler at each offset. The
positions are first brought within half a UI of their circular mean, so that a wander across the
edge of the main cursor's window, where the sampler's labels change bit, stays in one piece. The
timing margin is the width of the run of offsets around 0 where that BER is at most 1e-12, its ends
interpolated in log BER on a grid of 0.001 UI or finer, and 0 when the BER at offset 0 is above.
Half the bits change at each wall, so an ideal eye with jitter of sigma loses Q^-1(2e-12) sigma =
6.937 sigma at each wall. Each sampler's fixed offset is left to the band, whose 3 sigma covers it.

| function | returns |
|---|---|
| `decision_band(params)` | B in volts |
| `cursors(params, position)` | main cursor and the others, pre-cursors first |
| `ber(params, position, band)` | BER at one position |
| `bathtub(params, band, rj_ui, positions, skews=None)` | offsets (UI) and the worst sampler's BER; skews default to the data samplers' |
| `sampler_bathtubs(...)` | the same, one row a sampler |
| `timing_margin(offsets_ui, ber, target=1e-12)` | margin in UI |
| `eye(params, target=0.0, band=0.0)` | height, width_ui, centre, left, right (s) |
| `waveform(params, bits, times, delay=0.0)` | dp - dn at the times, bits[n] launched at delay + n ui, zero bits outside the list |
| `plot_bathtub(path, offsets_ui, ber, title)` | writes a small PNG, returns the margin |

The model assumes random jitter of 0.01 UI rms and an offset in frequency of up to 200 ppm, and
has no crosstalk and no supply noise. A BER it gives is an estimate under those assumptions.
