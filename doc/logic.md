# Receiver logic (rx_logic)

rx_logic turns the rank2 bytes into 32-bit words, recovers the sampling phase and drives the
interpolator, calibrates the termination, and sequences bias, clocks and idle. It is
synthesisable SystemVerilog in rtl/, one module a file, and is clean under
`verilator --lint-only -Wall`.

## Design

Two clock domains are used. clk_ref (500 MHz from clk_refdiv, never gated) runs the sequencer
(rx_seq), the termination search (rx_termcal), the registers (rx_regs), the time-outs and the
wake advance. clk_word (ck2 / 4, through the clock gate) runs the gearbox's word register, the
CDR (rx_cdr), the interpolator decoder (rx_pi_dec), the alignment check (rx_align) and the PRBS7
checker (rx_prbs7_chk). One clk_ref cycle is one word time.

rx_gearbox takes d and e on ck2's falling edge, 250 ps after rank2 launches them, into three byte
slots and assembles the word with the fourth byte. A 4-bit counter on ck2's falling edge gives the
raw word clock (its bit 1), which rises two ck2 periods after the assembled word changed and two
before it changes next. rx_clkgate synchronises the sequencer's gate enable on ck2's rising edge,
half a ck2 period away from every edge of the raw clock, and passes it through a latch that is
transparent only while the raw clock is low, so clk_word never carries a short pulse. The gate opens only after the bias wait and after clk_ref has seen
ck2 toggle (bit 3 of the counter, three changes).

rx_cdr is a bang-bang loop. The Alexander detector compares each edge sample with the data bits
on either side (edge bit i sits between data bits i and i + 1; the last data and edge bits of a
word pair with the next word's bit 0). An edge sample equal to the earlier bit counts early, and
early clocks move the code up, which samples later. The vote is the sign of early less late, zero
within the dead band in tracking (no dead band in acquisition, so that a loop at the balance point
still sees its vote reverse). One phase accumulator of 6 + 12 bits holds {code, fraction}. The integral
path is a saturating signed fraction of 12 bits (up to 0.4998 code a word, 488 ppm), moved by the
vote times 2^gain each word in tracking and added to the accumulator every word. The
proportional path steps at most once every L + 1 words, on a vote from a word sampled after the
last step landed. Acquisition from reset steps 8 codes at a time, halving at each reversal of the
vote; the halving to one code is the tracking step, and the loop reports locked. With freeze (the
register bit, or the sequencer outside acquisition and tracking) the votes are ignored and the
accumulator keeps adding the held integral. Manual mode loads the accumulator with a code; left
while the loop is frozen before its first acquisition (the integral still zero), it leaves the code
in the accumulator, and the acquisition starts from it (benches/closedloop.py releases the loop so).

The loop latency L is counted as built. A step lands in the code register on one word clock; the
decoder register follows on the next; the interpolator's output settles pi_settle later, and the
next gearbox word launched after that (1250 ps after the decoder edge) is the first at the new
code. The DEMUX and rank2 deliver that word about 0.75 word after its sampling, a whole word in
the bench, and its vote reaches the code register five word clocks after the step, so L = 4 while
pi_settle is at most 1250 ps. The hold register resets to 4.

Wake carries no gear. While the word clock is gated, from the gate's closing to its opening,
rx_seq adds the frozen integral to an 18-bit wake advance once a clk_ref cycle (modulo 64 codes).
The sequencer then flips the wake toggle while the word clock is still stopped, and the CDR adds
the advance to its accumulator on the first word clock after the gate opens; tracking resumes at
once.

rx_termcal sweeps trim 0 to 15 (rising resistance), waits a register-set number of clk_ref cycles
at each code, records cmp, and takes the first code whose cmp is 1. If cmp never changes (rext
open or shorted) it sets the fail flag and the trim takes the default code (7). The CTLE
degeneration code ctle_g is the count of three register thresholds (6, 8, 11 at reset) at or below
the trim code.

rx_align counts, over a window of words (16 at reset), the pairs of equal data bits and the edge
samples between them that differ. An edge word shifted against its data word disagrees on about
half of these pairs, a data sampler on a crossing on about an eighth; more than a quarter is a
miss. It runs after the gate opens at start (before acquisition) and after every wake.

rx_prbs7_chk checks x^7 + x^6 + 1. While hunting it seeds from every received word and counts
two clean words in a row as synchronised; then it runs free, giving the errors of each word and a
saturating total. It re-seeds when the loop locks and after every wake.

## Sequence

| phase (status[7:5]) | states | outputs and exit |
|---|---|---|
| 0 | reset, bias | en on, idle and div_rst high; after the bias wait |
| 1 | calibrate | cal_en on, sweep; to clocks (or back to tracking on a re-calibration) |
| 2 | clocks, gate | idle and div_rst released; three ck2 toggles seen, then the gate opens; three word clock toggles seen |
| 3 | align | alignment window, loop frozen |
| 4 | acquire | loop running; until locked (lock time-out flag, keeps waiting) |
| 5 | track | checker re-seeded; an idle request freezes the loop |
| 6 | freeze, close, sleep, wake | frozen seen, gate closed, then en off and idle and div_rst high; on release: en, bias wait, clocks, three ck2 toggles, gate open with the wake advance, align window while tracking |
| 7 | fault | ck2 never seen (bias time-out) or the word clock never seen: idle and div_rst high, gate closed; a re-calibration restarts from bias |

Every wait ends in a time-out of clk_ref cycles (the clock time-out register, 256 at reset, and
the lock time-out, 4096).

## Clock-domain crossings

| signal | from, to | how |
|---|---|---|
| rst_n | pad, each domain | asserted asynchronously; released through a two-flop synchroniser on clk_ref, clk_word and ck2's falling edge |
| idle_req | pad, clk_ref | two-flop synchroniser |
| gate enable | clk_ref, ck2 | two-flop synchroniser on ck2's rising edge, then the gate's latch |
| ck2 heartbeat (counter bit 3), word heartbeat (word counter bit 2) | ck2, clk_word to clk_ref | two-flop synchroniser, levels of at least 4 ns |
| loop run (sequencer and freeze bit), align request, checker re-seed toggle | clk_ref, clk_word | two-flop synchroniser each |
| manual code and enable, hold, dead band, gain, align window | clk_ref, clk_word | rx_handoff: toggle handshake of a held copy |
| code, integral, locked, frozen, align done and miss, checker synchronised, error counts | clk_word, clk_ref | rx_handoff |
| wake toggle and wake advance | clk_ref, clk_word | held stable by the sequencer: they change only while the word clock is gated |
| d, e | rank2, ck2 | launched on ck2's rise, taken on its fall |
| assembled word | ck2 falling edge, clk_word | changes two ck2 periods from every clk_word rise |

## Ports

| port | dir | meaning |
|---|---|---|
| clk_ref | in | 500 MHz from clk_refdiv, never gated |
| rst_n | in | asynchronous power-on reset, active low |
| ck2 | in | 2 GHz from the data rank2 |
| d[7:0], e[7:0] | in | rank2 data and edge bits, bit 0 earliest, launched on ck2's rise |
| cmp | in | calibration comparator on clk_ref, 1 when the replica is above the trip |
| idle_req | in | host idle request (ORed with the register bit) |
| psel, penable, pwrite, paddr[5:0], pwdata[31:0] | in | register port on clk_ref |
| prdata[31:0], pready | out | read data (registered in the setup phase), always ready |
| word[31:0] | out | data word, bit 0 earliest, on clk_word |
| clk_word | out | gated word clock, ck2 / 4 |
| pi_t[15:0], pi_s[1:0] | out | interpolator controls from rx_pi_dec, shared by both cores |
| trim[3:0] | out | termination trim, 7 at reset |
| ctle_g[1:0] | out | CTLE degeneration code from the trim |
| en | out | bias enable, on at reset, off in idle |
| idle | out | clock buffers and interpolator tails off; high at reset |
| div_rst | out | holds the dividers and the rank divide-by-2; high at reset |
| cal_en | out | replica and comparator on during calibration |
| status[7:0] | out | locked, calibration failed, bias time-out, alignment miss, idle, phase[2:0] |

## Registers

Byte addresses; an unaligned address reads 0 and writes nothing.

| address | name | access | fields (reset) |
|---|---|---|---|
| 0x00 | CONTROL | rw | [0] idle request, [1] freeze, [2] manual code, [3] manual trim, [4] re-calibrate (pulse, reads 0), [13:8] manual code, [19:16] manual trim (all 0) |
| 0x04 | STATUS | r | [7:0] status, [11:8] sequencer state, [17:12] time-outs (calibration, gate, alignment, lock, freeze), [18] checker synchronised, [19] calibrated, [20] frozen, [26:21] errors of the last word |
| 0x08 | CODES | r | [5:0] code, [11:8] trim, [13:12] ctle_g, [31:16] comparator at each trim code |
| 0x0C | INTEGRAL | r | integral path, signed, 2^-12 code a word |
| 0x10 | ERRORS | r | checker's total errors, saturating |
| 0x14 | WAKE | r | [17:0] last wake advance, 2^-12 code |
| 0x18 | LOCK | r | [15:0] clk_ref cycles from acquisition to locked |
| 0x1C | WAITS | rw | [15:0] bias wait (16), [23:16] cycles at each trim code (4) |
| 0x20 | TIMEOUT | rw | [15:0] clock time-out (256), [31:16] lock time-out (4096) |
| 0x24 | LOOP | rw | [2:0] hold L (4), [7:4] dead band (8), [11:8] integral gain shift (3), [17:12] align window in words (16) |
| 0x28 | TRIM | rw | [3:0] default trim (7), [11:8], [15:12], [19:16] CTLE thresholds (6, 8, 11) |
| 0x2C | SCRATCH | rw | 32 bits (0) |

## Implementation

rx_logic goes through the kit's stock OpenROAD flow (`make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk`, run by `python3 benches/flow.py`). Synthesis maps to the slow
library, and placement, the clock tree and routing are timed and repaired at the kit's slow
(0.63 V, 100 C) and fast (0.77 V, 0 C) libraries together, both wider than the specified supply
range. flow/rx_logic.sdc is in ps and fF:

| clock or port | constraint |
|---|---|
| clk_ref, ck2 | 2000 ps and 500 ps at their ports |
| clk_word | ck2 divided by four on its falling edges, made on the gate's output |
| d, e | 28.9 ps least (rank2 at ff, benches/demux.py chain) and 62.1 ps most (ss at the whole lane's loads, clean-clone run of 00ffe58) after ck2 rises at the port |
| cmp | 0 to 400 ps after clk_ref at the port |
| register port, analog controls, word, pi_t, pi_s | 0 to 400 ps, counted from the mean clock arrival at the registers once the tree is built |
| rst_n, idle_req | at most 500 ps, no hold check (synchronised) |
| clk_ref to and from ck2, and to and from clk_word | at most 500 ps and 1000 ps, no hold check (synchronisers, handshakes and the wake advance) |
| every path | 5 % derate, early and late, on cells and nets |

flow/rx_logic.tcl reads the SDC again once the tree is built and repairs timing (the flow's own
repair at that step is skipped), and after the final report writes each corner's worst slacks.
The bench reads the violations left by detailed routing, those slacks and the power of each corner
from the flow's own reports, and fails when a report is missing or a line is not understood.
doc/rx_logic_routed.png is the flow's picture of the routed block.

## Verification

`python3 benches/logic.py` runs the Icarus reset test (benches/logic_tb/reset_test.sv: every
output bit X or Z during and after reset counts, printed as `unknown_outputs`) and the cocotb
bench (benches/logic_tb/logic_test.py) on the parameter file tests/cases/model_tt.json
(`--params` names another). The bench drives ck2 only while the model's clocks run (from en and
idle's release, after bias_settle and clock_start), feeds each gearbox word from the model's lane
at the code decoded from pi_t and pi_s pi_settle earlier, answers cmp from the replica's margin at
cal_cmp's inputs at that trim code plus the comparator's offset (replica_margin and cmp_offset,
taken from the replica and comparator on transistors), and prints
`failures`, `cases` and `cpu_s`. A word reaches the gearbox one word after the model sampled
it, which stands for the DEMUX and rank2 (about 1.5 ns from a bit's sampling to its rank byte in
the transistor lane).

| case | checks |
|---|---|
| lock at 0, +200 and -200 ppm, four start phases each, 800 words | locks; trim is the first code above the trip; peak-to-peak wander of the sampling instant at most 4 codes from 256 words after lock; no error after the checker re-seeds, in the checker and in the bench's own check of the word stream; hold register equals L |
| rext open, rext shorted | fail flag, default trim 7 kept, ctle_g from it, comparator record |
| bias never starts | bias time-out flag, idle and div_rst held, no word clock, fault phase |
| wake from 1 us of idle at +200 and -200 ppm | clocks stopped and restarted once; error-free within 64 words of the wake request, to the end of the run |
| registers | reset values, writes read back, unaligned read |

`train()` and `wake()` in benches/logic.py run one lock or wake case for the model and lane
benches. The release case (not in the bench's list) writes a manual code and trim after reset,
shortens the bias wait, the trim code's wait and the alignment window, leaves manual mode once
the word domain holds the code and records the word domain at every word clock; benches/closedloop.py
runs it on the model beside the same release on transistors, where benches/closedloop_tb/rx_cosim.sv
makes the same writes inside ngspice's d_cosim (`make closedloop CORNER=ff`, outside CI). `--plot FILE` draws the code against words through acquisition and a wake at +200 ppm.

tests/faults/termcal_keeps_last_code.patch leaves the trim on the last code of the sweep after a
failed search; the rext cases then fail (failures = 4). tests/faults/sdc_crossing_in_ns.patch
writes the bound on the crossings from clk_ref into ck2 in ns; in a trial of the flow bench on a
patched copy of the tree of 1ee6554 the setup slacks read -0.186 ns slow and -0.085 ns fast
(routed layout).
