# Model

A statistical and bit-level model of the receiver, built from block runs on transistors at one
corner. Every parameter is a figure of a block run at that corner; the file that holds them names
the run that made it. Nothing is fitted by hand.

## Parameter file

One JSON object per corner, in SI units (seconds, volts, ohms). `model.params.load` rejects a file
with a key missing or unknown, a list of the wrong length, a response table whose rows are not 64
of 2^L numbers (L, the history, at least 3), cursor lists that are not 64 rows of one length of at least one, window points that
fall, or a value that is not a finite number, and `ui` that is not positive or a settling time or
sigma that is negative. Its ValueError names the key. It returns a frozen `model.params.Params` whose
fields are the keys, lists as tuples; `model.params.save` writes one back, one key a line.

| key | type | meaning |
|---|---|---|
| `corner` | string | corner of the block runs (tt, ss, ff) |
| `source` | string | the command and run that made the file, and "schematic" |
| `ui` | number | unit interval, 62.5e-12 |
| `response_reference` | number | start of a bit's window after its launch at the transmitter (s): the fit run's eye middle less three quarters of a UI, so that each crossing lies a quarter UI into a window |
| `response_table` | 64 rows of 2^L | H[j][h], volts: dp - dn at the DEMUX input as the samplers read it (averaged by their window) at phase j (j UI / 64 into the window) for history h = 2^(L-1) b_m + ... + b_(m-L+1) of the window's bit m and the L - 1 before it; the baseline is in it. The fit takes L = 5 (32 entries), a pulse's response L = 3 (8) |
| `response_pre` | 64 rows of P | a_k[j], volts: the linear pre-cursors on b_(m+1) to b_(m+P), a_1 first |
| `response_post` | 64 rows of K - L + 1 | c_k[j], volts: the linear post-cursors on b_(m-L) to b_(m-K), c_L first |
| `waveform_table` | 64 rows of 2^L | the same as `response_table` without the samplers' window: the waveform probed at the DEMUX input, for the deterministic eye |
| `waveform_pre` | 64 rows | the same as `response_pre`, without the window |
| `waveform_post` | 64 rows | the same as `response_post`, without the window |
| `window` | 5 numbers | the sampler's window that the fit applied: the times (s) of its 0, 10, 50, 90 and 100 % points from its 50 % point; all zero for a point sample |
| `data_phase` | 64 numbers | data samplers' decision instant at each interpolator code (latch clock crossing plus the data side's switching point through the channel), modulo `ui`, on the transmitter's launch grid: bit n is launched at n `ui` |
| `edge_phase` | 64 numbers | the same for the edge samplers, which sit half a UI after the data samplers, with the edge side's switching point |
| `sampler_skew` | 8 numbers | each sampler's instant less its side's mean (data q0 to q3, then edge q0 to q3): duty cycle and quadrature skew |
| `sampler_offset` | 8 numbers | fixed input-referred offset of each sampler, same order |
| `offset_sigma` | number | one sigma of the sampler's input-referred offset |
| `sensitivity` | number | least differential input the sampler resolves in the time it is given |
| `pi_settle` | number | time from a code change at the decoder's outputs until the sampling phase has settled |
| `bias_settle` | number | time from en rising until the bias is within 1 % of its final value |
| `clock_start` | number | time from the release of idle and div_rst until the first ck2 edge |
| `term_ohms` | 16 pairs | the lane's termination at each trim code, p side and n side (DC run); printed beside the code that the logic finds |
| `replica_margin` | 16 numbers | the replica's margin at cal_cmp's inputs at each trim code, vtrip less vrep: positive where the replica lies above the trip |
| `cmp_offset` | number | cal_cmp's input-referred offset, added to `replica_margin` before its sign is taken |
| `made_from` | string, may be left out | the digest of the circuits and bench files that made the file (benches/blockruns.py `SOURCES`); the logic bench's committed case is held to it by a test |

## Response

The front end saturates: the lone bit's pulse at full swing passes the post-amplifier's linear
range, so a superposition of that pulse copies a saturated edge into every transition (design
review R24). The model instead holds a response that depends on the data (`model.response`).
Bit n is launched at n UI; bit m's window is the UI from m UI + `response_reference`. At an
instant t with tau = t - (m UI + reference) in [0, UI), at grid phase j = 64 tau / UI,

    v(t) = H[j][b_m .. b_(m-L+1)] + sum_{k=1..P} a_k[j] b_(m+k) + sum_{k=L..K} c_k[j] b_(m-k)

so that each of the 2^L histories of the last L bits has its own levels and edges, and the bits
beyond add linearly. The fit takes L = 5: fitted on 127 PRBS15 bits, a table of three bits'
history missed the transistors' eye width on the run's next, unseen stretch by 6.29 % at tt, five
bits by 2.73 % (the model bench at tt, schematic, before and at 74345e6): the front end's
large-signal edges depend on the run length before them beyond the last three bits, which a
linear cursor cannot hold. (Fitted on the lane's own PRBS7 period, three bits sufficed in
sample.) The fit then took 254 bits, as 127 left the lock at ff two codes off (benches/blockruns.py).
Between grid phases v is interpolated linearly; after phase 63 comes phase 0 of window m + 1.

The lane and the model bench each fit it (`model.response.fit`) on a front-end run of their own,
PRBS15 (seed 0x4B1D) through the channel at the corner's trim and CTLE codes, loaded by the
samplers' input pairs (benches/blockruns.py): at each phase, least squares over the 254 bits from
bit 40 of the run (every history is there, and every pattern of six bits), with P = 2 and
K = 24, each bit's window starting three quarters of
a UI before the middle of the run's eye: each crossing then lies a quarter UI into the window of
the bit it leads to, where the transition and the bit before it are in the table. The samplers'
response is fitted on the run averaged by the sampler's window (`model.window`): the window run (benches/demux.py `aperture`)
steps the input from -r H to (1 - r) H, H = 40 mV, and finds, for r = 0.9, 0.7, 0.5, 0.3 and
0.1, the step time at which the decision flips, where a share r of the window's weight lies after
the step: the window's cumulative weight at 10, 30, 50, 70 and 90 %. The curve through them, carried on at the end
segments' slopes to 0 and 100 %, is piecewise linear; its derivative, a piecewise-constant
weight, is the kernel, placed with its 50 % point at the sampling instant. The waveform's response
is fitted on the run itself, to compare with a waveform probed at the DEMUX input.

The lane sends PRBS7, so no bit it compares is of the fit's pattern: the lane's model-against-
transistor figures (eye height and width, the lock code) are predictions (design review R55). The
model bench scores the model at every corner on the same run's next 127 bits, 294 to 420, which
the fit never saw (`unseen_width_error_pct`). Beside those figures both benches print the start-up
residue of the run they compare (R59): in the lane each compared bit's eye-middle value and
crossing against the same bit a PRBS7 period (127 bits) later, where the deck holds it, and from
bit 40 on as a bound (benches/blockruns.py `period_residue`); in the fit run, which is not
periodic in 127 bits, the run less the model's waveform, at the eye middles and at the
crossings, averaged over the first 20 fitted bits less over the last 20: a start that has not
settled moves every bit alike and stays in the means, where the pattern's part of the residual
averages out (`drift_residue`).

The sampler is not linear: with a 400 mV step the window run's flips at ss span 12 ps from 10 to
90 % with the 50 % point 4.5 ps before the latch clock's crossing, against 40 ps and 8.6 ps with
the 40 mV step. The kernel is the small step's. Where the instant lies is set instead by each
side's switching point, taken through the channel (benches/blockruns.py, crossing run): the offset
from the clock sweeps' latch clock crossing at which the model, reading this response on a PRBS7
run's bits, calls as many of the run's transitions early and late against the samplers as they
do; it takes in the kernel's error at the channel's own transitions, the fit run's stand-in load
for the DEMUX and the lane-like runs' clocks. With `lane` false (the model bench) the phases are
the latch clocks' crossings alone, which moves only the code the loop settles on, so long as the
two sides' switching points are alike (the lane bench prints their difference,
switching_sides_ps).

`model.pulse.fields` makes both responses from a lone bit's pulse by superposition, H[j][h] =
baseline + sum over the history's bits of the pulse at their offsets and the cursors the pulse's
samples: the model fed the old way, linear in every bit. The known-answer tests build their
cases with it, a box window standing for the sampler's.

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
an instant t is the samplers' response above, its windows and grid phases taken in fractions of
T, and a sampler reads 1 when v(t) lies above its `sampler_offset`. Data bit k (0 to 31) of word
w is sampled at

    t = start + (32 w + k) ui + phi + sampler_skew[k mod 4] + x

with x Gaussian of `rj_ui` ui rms from a seeded generator, drawn for every sample. The phase phi is
`data_phase[code]` at the first word; at each later word it moves from the old code's
`data_phase` to the new one's by the shorter way round the UI, as the interpolator rotates. A code
wrap then moves the instant by one step and drops or repeats no bit, and the word clock follows
the transmitter when the loop tracks an offset in frequency. Edge bit k is sampled
ui/2 + wrap(`edge_phase` - `data_phase` - ui/2) after data bit k, with the edge samplers' skew and
offset (entries 4 to 7), where wrap folds into [-ui/2, ui/2). `skip` adds whole UIs to w's grid,
so that each code keeps its phase against the reference clock through an idle.

The main cursor of a sample is the bit whose window holds it. `positions[w]` is word w's data
instant before skew and jitter, less the launch of the bit whose main cursor it reads, so it lies
on [reference, reference + ui). A word's cost is a figure of the model bench (model_word_cpu_us).

## Statistical eye

At a position tau after the main bit's launch (`model.stateye.cursors`), the response gives a
table over the bits of the window that holds tau and linear cursors c_j for the others; between
two grid phases the two phases' tables and cursors are mixed, and where the window is the next
or the last bit's, the main bit is one of its table's bits or its linear pre-cursor. Each entry of
the table is as likely as another, so each history of L bits has probability 1/2^L; the linear
cursors add 0 or c_j with probability 1/2 each, and their sum S has the distribution of the
convolution of those two-point distributions, on a voltage grid of 0.1 mV
(`model.stateye.isi`). With the decision band B = 3 `offset_sigma` + `sensitivity`, the BER at tau is

    BER(tau) = mean over the entries with the main bit 1 of P(H + S < +B) / 2
             + mean over the entries with the main bit 0 of P(H + S > -B) / 2

`model.stateye.eye` gives the eye at a BER target (0 for the worst pattern): the least one level
and the greatest zero level reached with a probability above the target, over the entries and S,
the height at the best position and the width over which both clear the band, over positions a
UI either side of the window's middle.

## Bathtub and timing margin

The bathtub takes the positions recorded by the sampler as the logic ran it, so that the CDR's
wander is the RTL's own. For an offset o, each data sampler q with its skew s_q gives

    BER_q(o) = mean over w of  integral BER(positions[w] + s_q + o + x) g(x) dx

with g Gaussian of `rj_ui` ui rms, and `bathtub` returns the worst sampler at each offset. The
positions are first brought within half a UI of their circular mean, so that a wander across the
edge of the main cursor's window, where the sampler's labels change bit, stays in one piece. The
timing margin is the width of the run of offsets around 0 where that BER is at most 1e-12, its ends
interpolated in log BER on a grid of 0.001 UI or finer, and 0 when the BER at offset 0 is above.
The margin is the full width of the opening, so it cannot see a lock off its centre: the model
bench also prints twice the distance from offset 0, the lock point, to the nearer of the two walls
(`nearer_wall`, design review R27).
Half the bits change at each wall, so an ideal eye with jitter of sigma loses Q^-1(2e-12) sigma =
6.937 sigma at each wall. Each sampler's fixed offset is left to the band, whose 3 sigma covers it.

| function | returns |
|---|---|
| `decision_band(params)` | B in volts |
| `cursors(params, position)` | the table's levels with the main bit one and with it zero, each as likely, and the linear cursors, pre-cursors first |
| `ber(params, position, band)` | BER at one position |
| `bathtub(params, band, rj_ui, positions, skews=None)` | offsets (UI) and the worst sampler's BER; skews default to the data samplers' |
| `sampler_bathtubs(...)` | the same, one row a sampler |
| `timing_margin(offsets_ui, ber, target=1e-12)` | margin in UI |
| `timing_walls(offsets_ui, ber, target=1e-12)` | the margin's two ends (UI), or None |
| `nearer_wall(offsets_ui, ber, target=1e-12)` | twice the distance from offset 0 to the nearer end (UI) |
| `eye(params, target=0.0, band=0.0)` | height, width_ui, centre, left, right (s) |
| `waveform(params, bits, times, delay=0.0, sampled=False)` | dp - dn at the times from the waveform's response (the samplers' with sampled), bits[n] launched at delay + n ui, zero bits outside the list |
| `plot_bathtub(path, offsets_ui, ber, title)` | writes a small PNG, returns the margin |

The model assumes random jitter of 0.01 UI rms and an offset in frequency of up to 200 ppm, and
has no crosstalk and no supply noise. A BER it gives is an estimate under those assumptions.
