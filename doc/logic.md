# aloft-trio lane logic

## 1 Design

The lane logic is synthesisable SystemVerilog in rtl/, with trio_logic as its
top. It runs the lane from reset through impedance calibration, comparator
offset trim and training to data, idles it and wakes it, generates the
transmit symbols and checks the received ones. It works in three clock
domains:

- The word clock clk156 (156.25 MHz, eight symbols a word) holds the
  sequencer, the registers, the calibration, the offset trim, the skew search,
  the symbol source and the word source.
- clk312 (312.5 MHz, the bench phase ck90) holds the transmit 2:1 stage, which
  feeds the serializers four wire states a cycle.
- rx_clk312, the deserializer's clk312 (recovered rclk divided by four), holds
  the receive 2:1 stage, the symbol checker, the word receiver and the arbiter
  vote counter.

clk156 and clk312 are one clock pair and rise together. rx_clk312 is
asynchronous to both, its cycles run from 2.99 to 3.4 ns, and it stops while
the receiver is disabled. Every crossing between the word clock and the receive
domain goes through a register path (section 8) or a two-flop synchroniser.
The asynchronous active-low reset rst_n is asserted at once in every domain and
released by a synchroniser on each clock.

After each sync word the lane carries either PRBS7 symbols or, in word mode,
16-bit words mapped onto groups of seven symbols (section 4.1). Two
parameters fit the trio into trio_link, which joins four of them, and the
defaults are the single trio.

| Parameter | Default | Function |
|---|---|---|
| EXTERNAL_WORDS | 0 | 0: word mode sends the trio's own PRBS15 words, 1: it sends tx_words |
| ZQ_OWN | 1 | 1: the trio runs its own calibration, 0: it has none and takes the results on zq_shared_* |

Wire states are coded as {minus, pair} with pair 0, 1 and 2 for x, y and z.
Symbols, the sync word 3 4 4 4 4 4 3 and the PRBS7 source (x^7 + x^6 + 1, seed
7'h7F, three bits a symbol with the first bit most significant, 5 to 7 folded
onto 0 to 2) are bit-exact with model/cphy.py.

## 2 Ports

The ports of trio_logic are listed below. The analog controls are static levels
for the blocks named in the architecture.

| Port | Direction | Width | Domain | Function |
|---|---|---|---|---|
| clk156 | in | 1 | | word clock, rises with clk312 |
| clk312 | in | 1 | | transmit 2:1 stage clock, the ck90 phase |
| rx_clk312 | in | 1 | | deserializer word clock |
| rst_n | in | 1 | async | reset, active low |
| tx_data | out | 24 | clk312 | serializer inputs, bit (w * 2 + h) * 4 + s for wire w (a 0, b 1, c 2), half h (0 for d1, level not low, 1 for d2, level high) and slot s (0 first in time) |
| rx_q | in | 12 | rx_clk312 | deserializer word read at the falling edge, bit 4 * s + k for sample k (0 earliest) of stream s (0 ab, 1 bc, 2 ca) |
| ac_code | out | 5 | clk156 | delay code of wires A and C |
| b_code | out | 5 | clk156 | delay code of wire B |
| tx_en | out | 1 | clk156 | drivers enabled |
| rx_en | out | 1 | clk156 | comparators, cdr and deserializer enabled |
| pd_half | out | 1 | rx_clk312 | half a delay step added to the phase detector's CA input |
| late_rise, late_fall | in | 1 each | async | held arbiter decisions, 1 when CA leads BC |
| zq_p, zq_n | out | 3 each | clk156 | driver trim codes, pull-up and pull-down |
| zq_sel | out | 1 | clk156 | 0 pull-up replica against the resistor, 1 pull-down against the pull-up |
| zq_chop | out | 1 | clk156 | comparator inputs swapped and hi inverted in zq_cal |
| zq_round_up, zq_round_down | out | 1 each | clk156 | reference moved half a trim step up or down |
| zq_en | out | 1 | clk156 | zq_cal enabled |
| zq_hi | in | 1 | async | zq_cal answer, 1 when the replica is too strong |
| cmp_raw | in | 3 | async | comparator outputs, bit 0 ab, 1 bc, 2 ca |
| trim_ab, trim_bc, trim_ca | out | 5 each | clk156 | comparator offset trims, bit 4 the sign (1 moves the output toward high, as a positive input difference would), bits 3:0 the steps |
| reg_addr | in | 4 | clk156 | register address |
| reg_wdata | in | 16 | clk156 | write data |
| reg_we | in | 1 | clk156 | write enable |
| reg_rdata | out | 16 | clk156 | read data, one clock after the address |
| sync_hold | in | 1 | clk156 | holds the sequencer at a sync word it has reached (section 3), 0 for a single trio |
| sync_waiting | out | 1 | clk156 | the sequencer waits at the sync point under sync_hold |
| tx_words | in | 32 | clk156 | two words to send, the first in time in bits 15:0 (EXTERNAL_WORDS = 1) |
| tx_words_valid | in | 1 | clk156 | tx_words holds a pair |
| tx_words_ready | out | 1 | clk156 | the pair on tx_words is taken in this clock, whatever tx_words_valid, while word mode runs |
| rx_words | out | 32 | rx_clk312 | two received words, the first in time in bits 15:0 |
| rx_words_code_error | out | 2 | rx_clk312 | for each word, a group worth 65,536 or more or with a symbol above 4 |
| rx_words_idle | out | 1 | rx_clk312 | the idle pair, which is no data and no code error |
| rx_words_valid | out | 1 | rx_clk312 | a pair is on rx_words, at most every second cycle |
| rx_words_first | out | 1 | rx_clk312 | with rx_words_valid, the first pair after a sync word |
| rx_words_hunt | out | 1 | rx_clk312 | hunt value of the sync word that the pairs follow |
| zq_shared_done, zq_shared_fail | in | 1 each | clk156 | calibration done and fail of the trio that calibrates (ZQ_OWN = 0) |
| zq_shared_p, zq_shared_n | in | 3 each | clk156 | codes loaded with zq_shared_done (ZQ_OWN = 0) |
| cal_done | out | 1 | clk156 | calibration done, one clock, with the final codes on zq_p and zq_n |
| cal_fail | out | 1 | clk156 | cal_fail of the status register |

## 3 Sequencer

The sequencer has the states below, read from the status register. Every wait
has a time-out, which sets its bit in the status register and moves on, so that
no state hangs.

| Code | State | Transmit words | tx_en, rx_en | Leaves on |
|---|---|---|---|---|
| 0 | reset | start state held | 0 | start |
| 1 | calibration | flips | 1 | calibration done, or 4,095 word clocks |
| 2 | training | +x and -x alternating | 1 | codes set, or 4,096 word clocks |
| 3 | sync | one flip and the sync word, then PRBS or words, after flips while held | 1 | first clean word or pair at the receiver, or four tries of 63 word clocks |
| 4 | data | PRBS, or words in word mode | 1 | train or idle |
| 5 | idle | last state held | 0 | wake |
| 6 | wake | flips | 1 | settle time |
| 7 | trim | mid on every wire | 1 | trim done, or 1,023 word clocks |

A start is accepted in any state and runs calibration, then the trim (state
7), then training. With the trim override set, the trim is skipped and the
codes written to the trim register are used. With the code override set,
training is skipped and the codes written to the registers are used. A sync
word that the receiver has not answered with a clean word within 63 word
clocks is sent again, up to three times, before the sync time-out is set and
the sequencer moves to data. A read of the register path that gets no answer
within 255 word clocks ends the skew search with its own time-out bit.

A failed calibration or trim is only flagged. As after cal_fail, a comparator
that raises trim_fail keeps its end code and the sequencer goes on to
training, because a residual offset beyond the trim range may still leave the
lane working, and the flag in the status register leaves the decision to the
host. Training and wake do not trim again, so the codes hold until the next
start.

A sequencer that reaches a sync word while sync_hold is high waits in the
sync state with sync_waiting high and sends flips, which continue the
training pattern. This holds at the end of training or its time-out, at the
end of the wake settle, after the trim with the code override set and before
a sync word sent again. The clocks of the state are held at 0, so no sync
time-out runs while it waits. The sync word is sent in the clock after the
one in which sync_hold is low, and everything after it runs as without the
hold. A train command is still taken while the sequencer waits. trio_link
holds its four trios until all of them wait and then releases them in one
clock, so that their sync words leave together after training and after
wake. A single trio ties sync_hold to 0.

In idle the drivers are at high impedance and the receiver is off, while every
code stays in its register. On wake the sequencer waits the settle time of the
settle register with both sides enabled, sends the sync word and restarts the
PRBS. The word clocks from the wake command to the first clean receive word,
as the word clock sees it, are kept in the wake register.

## 4 Symbols

The symbol source builds eight wire states a word. The training pattern is
written as wire states, +x and -x alternating, starting on the x state that
differs from the last state sent, so that wire C stays at mid whatever the
state before training and every slot still carries a transition. The sync word
follows one flip, which continues the pattern, and the encoder continues from
the last pattern state. After wake the flips sent while the analog side settles
take the place of the pattern. The PRBS restarts from the seed in every word
that carries no PRBS.

In the trim state every slot drives all three wires at mid (d1 set and d2
clear). Mid on every wire is no wire state, so the source keeps the last
state sent before it, and the pattern, flips or sync word that follow
continue from that state.

The checker decodes the comparator bits (ab, bc, ca) of each sample to a wire
state, and each pair of states to a symbol. Bits 000 and 111, and equal
neighbouring states, give no symbol. It looks for the sync word at each of the
eight positions of a word, then compares every following word, aligned to the
sync word, with its own PRBS7 from the seed. Symbol errors are counted with
saturation at 65,535. Each new sync word (a toggle of the hunt level) clears the
lock and the count, and the first clean word after it is reported to the word
clock domain. A word arrives every second rx_clk312 cycle, so the check runs
in four stages (decode, alignment, compare, count), and its outputs follow
the word by three receive cycles. The upper bits of the count and their
increment are held in registers, so that no cycle carries through all 16
bits.

### 4.1 Word mode

With bit 11 of the control register set when a sync word is sent, the
stream after that sync word carries 16-bit words instead of PRBS symbols.
Each word is sent as a group of seven base-5 symbols and two groups make a
pair (section 12). The word source's 7:8 gearbox starts in the clock of the
sync word and takes a pair whenever it holds fewer than eight symbols, four
times in every seven word clocks, so slot 0 of the word after the sync word
carries the first symbol of the first group. The symbol source encodes the
gearbox's slots as it encodes PRBS symbols and continues from the last state
of the sync word. With EXTERNAL_WORDS at 0 the words are the trio's own
PRBS15 stream from the seed 0x7FFF, which runs on across sync words because
the checker seeds itself. With EXTERNAL_WORDS at 1 they are taken from
tx_words, and tx_words_ready is the gearbox's pair_ready from the clock of
the sync word until the stream ends.

The word receiver frames the stream on the same sync word as the symbol
checker, collects pairs of groups and demaps them. Each pair leaves on
rx_words with its code errors, ten receive cycles after the receive word
that completes it, and the first pair after a sync word carries
rx_words_first. With EXTERNAL_WORDS at 0 the checker seeds its PRBS15 from
the first word and counts every later word that differs (register 0xB). Each
group worth 65,536 or more, or with a symbol above 4, counts once as a code
error (register 0xC). Both counts saturate at 65,535 and are cleared by the
next sync word, in practice by the hunt toggle ahead of it. The lock bit of
the status register is the checker's lock, and the first pair without a code
error after the checker is seeded and has counted no error is the clean
report to the sequencer, so that a missed sync word is sent again as in PRBS
mode. With EXTERNAL_WORDS at 1 the words are the link's, which the link
checks itself. Register 0xB then reads 0, any pair without a code error is
clean, and the lock is set by the first clean pair after a sync word.

The mode bit is taken at each sync word. A write that changes it in data
leaves the present stream as it is until the next sync word, and because
every write to the control register writes the bit, a command must carry it
to keep word mode. The bit reaches the receive side with
check_enable and hunt through the control synchroniser, two receive cycles,
while the sync word behind it takes the serializer, the channel, the
deserializer and the receive stages, so both checkers meet the new mode
before the sync word. The symbol checker does not check in word mode, and
the word receiver puts out and counts pairs only in the sync and data states
of word mode, from a framing that began there. The pairs of the last word
clocks of a stream, which the receiver gets after the data state has ended,
are not put out.

The idle pair is the pair that the gearbox sends in a ready clock without a
valid pair, 14 flips, both groups worth 78,124. The receiver marks it with
rx_words_idle and counts it as no word and no code error. A pair in which
only one group is 14 flips is a code error. The trio's own PRBS15 is always
valid, so only trio_link sends idle pairs.

## 5 Impedance calibration

Calibration searches zq_p with zq_sel at 0 and then zq_n with zq_sel at 1
against the calibrated pull-up. Each search is linear from code 0 upward. A code
is read as a vote of eight comparator reads, four straight and four with chop,
and the vote is hi when more than four reads are hi. The settle time of the
settle register, plus three word clocks for the register and the synchroniser,
is waited after every change of code, chop or reference. The search stops at
the first code that votes hi, and a rounding read then picks the nearer of the
two codes around the change, as listed below.

| First hi code | Rounding read | Code when the read is hi | Code when it is not | cal_fail |
|---|---|---|---|---|
| 0 | code 0, round down | 0 | 0 | when hi |
| 1 to 7 (c) | code c, round down | c - 1 | c | never |
| none | code 7, round up | 7 | 7 | when not hi |

A part whose right code is an end code therefore passes, and cal_fail is raised
only when the rounding read also finds the target beyond that end.

The four transmitters of a link share one calibration. With ZQ_OWN at 0 the
trio has no calibration of its own, its zq_cal controls stay at 0, and
zq_shared_done stands for calibration done. In that clock zq_shared_p and
zq_shared_n are loaded into zq_p and zq_n and zq_shared_fail is taken as
cal_fail, which the next start clears. trio_link feeds the other three trios
from the first one's cal_done, cal_fail, zq_p and zq_n. cal_done is high for
one clock when zq_p and zq_n already hold the final codes, so all four
sequencers leave calibration in the same clock.

## 6 Comparator offset trim

With every wire at mid, each pair's difference is zero at the drivers' mid
level, within a few mV of half the supply at the calibrated codes, so a
comparator's output is high when its trim (t steps) moves it further than its
offset, the input difference at which it changes. No
transition reaches the cdr, so the outputs come in on cmp_raw, which is taken
into the word clock domain through a two-flop synchroniser. The trim searches
the three codes at once, with signed trims t from -15 to +15 steps (a few mV
a step at the wire, largest near t = 0; the offset bench gives the offset at
every trim at half the supply).

A read applies the three codes, waits SETTLE_TRIM word clocks plus three for
the code register and the synchroniser, and counts the synchronised output of
each comparator once a word clock over TRIM_VOTES word clocks. A comparator
reads high when more than half of its samples are high. The first read also
waits four word clocks for the transmit pipeline and the wires to reach mid.

Each comparator has its own binary search for the lowest t that reads high, in
five reads at t = 0, then plus or minus 8, 4, 2 and 1 steps. The search keeps
the highest t read low, starting from -16, which no code holds, and the code
is set one step above it. With a monotonic output the offset left at the wire
is then within one step. The ends are handled as listed below.

| Search result | Code kept | trim_fail |
|---|---|---|
| high at -15 | -15 (5'b01111) | raised |
| low at t and high at t + 1, for t from -15 to +14 | t + 1 | not raised |
| low at +15 | +15 (5'b11111) | raised |

The defaults (SETTLE_TRIM 4 and TRIM_VOTES 16) make a read 24 word clocks, so
the trim takes 127 word clocks from the start of the state to the codes
loaded. With training's 730 that is 857 word clocks from the end of
calibration to the codes set, well within the 4,096 that the architecture
allows training. The trim state's time-out of 1,023 word clocks is reached
only by a hang, because the largest parameters (31 and 63) take about 500.

## 7 Skew search

The search follows the architecture's training plan and makes the same
decisions as the search of scripts/lane.py. A read applies the codes, sends a
request through the register path, and the receive side sets pd_half, waits 16
receive words and counts one arbiter's synchronised late level once a word
over 32 words. A read is late when more than 16 votes are late. The sign read,
at codes 0, sums both arbiters over the same 32 words and is late above 32.

B is late when the sign read is late, and then the AC line moves, otherwise the
B line. For the rising arbiter and then the falling one, a binary search over
0 to 31 keeps each bit whose read agrees with the sign. A rounding read with
pd_half set is then taken on the late side of the change (the code found on
the AC line, the next code on the B line), which places the change a quarter
step from the nearer code. The line is set to the midpoint of the two changes,
computed in quarter steps and rounded to the nearest code. When a binary search
ends at code 31 the line is left there and skew_fail is raised. A training
takes one sign read and twelve search reads, about 730 word clocks.

## 8 Register path

Each register path carries one word from a source clock to a destination clock
with a toggle handshake. The source holds the word and toggles its request, the
destination takes the word after a two-flop synchroniser and returns the
request value as its acknowledge through another synchroniser, and the source
is ready again when the acknowledge equals the request. The word is held still
from the toggle to the acknowledge, so it crosses whole. The logic has five
paths:

| Path | From | To | Word |
|---|---|---|---|
| request | clk156 | rx_clk312 | half, arbiter (rise, fall or both) |
| result | rx_clk312 | clk156 | late votes, 0 to 64 |
| clean | rx_clk312 | clk156 | hunt value of the first clean word, or of the first clean pair in word mode |
| status | rx_clk312 | clk156 | lock and error count, sent again after every acknowledge |
| word status | rx_clk312 | clk156 | word-mode lock, word errors and code errors, sent again after every acknowledge |

The hunt toggle, the check enable and the word-mode flag go to the receive
domain, and the arbiter levels into it, through two-flop synchronisers, and
zq_hi and cmp_raw go into the word clock domain the same way.

## 9 Registers

The registers are 16 bits wide, on the word clock, and are listed below.
Command bits of the control register act for one clock and read as 0.

| Address | Name | Access | Bits | Reset | Content |
|---|---|---|---|---|---|
| 0x0 | control | W, R | 0 start, 1 train, 2 idle and 3 wake (commands), 4 code override, 5 trim override, 10:8 start state, 11 word mode | 0 | commands, overrides, state held in reset, mode of the stream after the next sync word |
| 0x1 | status | R | 2:0 state, 3 cal_fail, 4 skew_fail, 5 lock (the word checker's in word mode), 6 trim_fail, 8 register path time-out, 9 calibration time-out, 10 training time-out, 11 sync time-out, 12 trim time-out | 0 | |
| 0x2 | ac_code | R, W | 4:0 | 0 | loaded by the search |
| 0x3 | b_code | R, W | 4:0 | 0 | loaded by the search |
| 0x4 | zq_p | R, W | 2:0 | 3 | loaded by calibration |
| 0x5 | zq_n | R, W | 2:0 | 3 | loaded by calibration |
| 0x6 | errors | R | 15:0 | 0 | symbol errors since the last sync word |
| 0x7 | train_clocks | R | 15:0 | 0 | word clocks from the start of training to the codes set |
| 0x8 | settle | R, W | 7:0 wake settle, 13:8 calibration settle, in word clocks | parameters | |
| 0x9 | wake_clocks | R | 15:0 | 0 | word clocks from wake to the first clean receive word |
| 0xA | trim | R, W | 4:0 trim_ab, 9:5 trim_bc, 14:10 trim_ca | 0 | loaded by the trim |
| 0xB | word_errors | R | 15:0 | 0 | words that differed from the PRBS15 prediction since the last sync word (0 with EXTERNAL_WORDS = 1) |
| 0xC | code_errors | R | 15:0 | 0 | groups with a code error since the last sync word |

Addresses 0xD to 0xF read as 0. The settle defaults are the parameters
SETTLE_WAKE and SETTLE_CAL of trio_logic. SETTLE_WAKE is the model's nominal settle_ns rounded up to whole
word clocks. SETTLE_CAL is three word clocks (19.2 ns), because the zq_cal
bench settles in up to 9.7 ns at the locked corners and 13.5 ns at ss, -40 C,
1.14 V (tests/test_rtl.py holds both defaults to cover these figures). The
bench writes both from the params file of its run. SETTLE_TRIM and TRIM_VOTES
are parameters only. The comparator bench prints no settle time after a trim
change yet, so tests/test_rtl.py holds SETTLE_TRIM to cover the comparator's
wake time (settle_ns of the model).

## 10 Timing windows

The serializer retimes d0 and d1 on ck270 and d2 and d3 on ck90, so tx_data may
change only between 0.8 and 2.4 ns after ck0 rises, less the serializer's
set-up and hold. The logic launches tx_data on clk312, which is ck90 (0.8 ns
after ck0). The deserializer's q changes shortly after its clk312 rises and is
read on the falling edge, at least 1.495 ns later. The transmit window takes
the serializer bench's worst set-up (40.6 ps at ss) and hold (3.3 ps at ff) over
the locked corners. The receive window (-6.6 to 58.7 ps) is wider than the
deserializer bench's clock-to-output at every locked corner (-3.3 to 17.3 ps in
the sign-off run of a1277d7). The flow takes both as its input and output
delays.

| Path | Reference | Earliest | Latest | Flow constraint |
|---|---|---|---|---|
| tx_data valid | clk312 rising (ck90) | 0.0033 ns | 1.559 ns | output delay max 1.6406 ns, min -0.0033 ns on a 3.2 ns clk312 |
| rx_q change | rx_clk312 rising | -0.0066 ns | 0.0587 ns | input delay max 0.0587 ns, min -0.0066 ns, captured on the falling edge |
| late_rise, late_fall, zq_hi, cmp_raw | none | | | asynchronous, false path to the first synchroniser flop |

The receive domain's clock is at least 2.99 ns and its uncertainty in the flow
is at least the spread S of the timing budget, because rx_clk312 follows the
data.

The flow (flow/run_flow.py, `make flow`) takes trio_logic through the stock
OpenROAD flow of the ihp-sg13g2 platform, with Yosys reading the
SystemVerilog through read_slang. Its constraints are in
flow/trio_logic.sdc and are listed below. The flow repairs and times the
platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries together,
and the figures of setup slack, hold slack and detailed-routing violations
are read from the routed database with the parasitics extracted by the flow.
The flow's own `make lvs` fails as installed and is not run, and neither is
its `make drc`. The flow takes trio_logic with its default parameters, the
single trio. Yosys reads the word mapper's and demapper's tables as ROMs of
up to 512 x 17 bits, which it maps to gates, so SYNTH_MEMORY_MAX_BITS is
raised from the flow's 4,096 to 8,704 bits in flow/config.mk.

| Constraint | Value |
|---|---|
| clk156, clk312 | 6.4 ns and 3.2 ns, one related pair, 0.05 ns uncertainty |
| rx_clk312 | 2.99 ns (4 UI less S), uncertainty S = 0.21 ns for setup and hold |
| derate | 0.95 early, 1.05 late |
| register inputs and word-clock outputs | 2.56 ns (40 % of the word clock) on each side |
| pd_half | output delay 1.2 ns on rx_clk312 |
| link inputs and outputs on the word clock (sync_hold, tx_words, zq_shared_*, sync_waiting, tx_words_ready, cal_done, cal_fail) | 2.56 ns on each side, so a result passed from one trio to the next closes in a word clock |
| rx_words and its flags | output delay 1.2 ns on rx_clk312 |
| crossings between the word clocks and rx_clk312 | handshakes and synchronisers: max delay 2.99 ns, no hold check |
| clock tree | CTS_CLUSTER_SIZE 8 |

## 11 Verification

The cocotb bench in tb/ runs the logic under Icarus against the model
(model.lane.LaneModel) with nominal block figures from
tests/cases/model_nominal.json. The bench takes the four wire states of each
tx_data word through LaneModel.receive and presents the comparator bits as
rx_q words with a fixed latency of eight slots plus the divider's start-up
phase. It drives late_rise and late_fall from LaneModel.arbiters at the present
codes and pd_half, and zq_hi from LaneModel.zq_answer, each a clock cycle after
the controls change. The model holds an offset for each comparator, and the
bench hands it the trim codes (LaneModel.set_trims), which move each offset
by the params' trim curve at t steps (comparator.trim_curve_mv, from the
offset bench at half the supply), or by t times a linear trim step where the
params hold no curve (their comparator.trim_step_mv, or 4 mV without one),
wherever the model applies it. While every wire is at mid the bench
drives cmp_raw from LaneModel.mid_outputs, high when the trimmed offset is
below zero, and otherwise from the comparator bits of the last wire state
sent. An offset is the input difference at which the output changes, as the
model takes it. Every training case also checks that the codes equal those of
the lane script's search run on the model's arbiters, and that the trims and
trim_fail equal a reference search on the model's offsets.

| Case | Checked |
|---|---|
| skew_sweep | B against A and C from -140 to +140 ps in 10 ps steps: codes as the lane search, skew at the codes within 30 ps, training within 4,096 word clocks, no flag, error-free data; the PRBS sent is compared with cphy.py at 0 ps |
| step_sweep | the same across one delay step in 1 ps increments |
| beyond_range | B early and B late by up to 370 ps, as far as the model reads the arbiters (it pairs edges within half a UI) and at least 20 ps past the line range of the params: skew_fail raised with the line at 31, no hang |
| zq_limits | a resistor beyond the trim range in both directions raises cal_fail; one whose right code is an end code, at each end, does not |
| training_entry | training from reset with each of the six start states and from data after 1 to 13 word clocks: +x and -x alternating with C at mid from the first pattern slot to the sync word, all six entry states seen |
| divider_phase | training and error-free data on b_long_2cm from each of the four start-up phases of the divider |
| idle_wake | codes kept through idle, both sides disabled, error-free symbols within 32 word clocks of wake |
| handshake | training with rx_clk312 at 2.99 and 3.4 ns: every request and result crosses once and intact, every vote count whole |
| trim_search | four offset triples from -58.6 to +57.3 mV, each trained at its own B skew: trims as the reference, offset left within one step for each comparator, no trim_fail, then training and error-free data as in skew_sweep; codes written with the trim override are kept and the trim state is skipped |
| trim_beyond | +75 mV on AB and -75 mV on CA, each with the other two inside the range: trim_fail raised, the end code kept (+15, -15), the other two trimmed, then training and error-free data |
| word_mode | training on b_long_2cm with the word-mode bit set, then at least 1,000 received words with word_errors and code_errors (0xB, 0xC) at 0, no symbol error, lock, no time-out, codes as the lane search and the bit read back. The groups sent and the words on rx_words are bit-exact with cphy.py's PRBS15 from the seed. The bit cleared alone leaves the words running until a training, which brings back PRBS7 bit-exact with cphy.py and no pair on rx_words. The bit set alone leaves PRBS7 running until a wake, after which at least 200 words follow one PRBS15 run with no error within 32 word clocks of wake |
| code_error | in word mode the bench replaces one group on the wires with 4 4 0 0 0 0 0 (75,000), and later sends one sample of another group as no state (000): each is exactly one code error and one word error, equal to cphy.py's counts of the groups received, and every pair on rx_words, with its code-error flags, equals cphy.py's |
| sync_hold | with sync_hold high from the start, the sequencer waits 100 word clocks after training, past the sync time-out, with sync_waiting high, flips sent and no sync word in the stream. The sync word follows in the clock after sync_hold falls, and the lane reaches data with no error, no time-out and codes as the lane search. The same holds after a wake, held 50 word clocks |

`tb/run_logic.py` runs these cases (`--cases all`, the default) or a training
on a named channel (`--channel`, with `--zq-ohm`, `--cal-offset-mv` and
`--comparator-offset-mv`), which also idles and wakes the lane and prints the
codes, the trims and the flags. The comparator offsets are taken from
comparator.offset_mv of the params file (three figures in mV, AB, BC and CA)
where it has one, and are 0 otherwise. `--comparator-offset-mv` overrides
them. `tb/logic_bench.py` runs the whole case list and then the reset test
(tb/reset_tb.sv), which holds every input at a known value through reset,
starts the sequencer and counts the outputs that are ever unknown on either
edge of any clock. It holds a second trio with EXTERNAL_WORDS at 1 and
ZQ_OWN at 0, fed from the first one's calibration, starts both in word mode
and releases the second one's sync_hold once it waits. The test requires
that release, and that from the done on the second trio holds the first
one's codes and cal_fail. It also holds a trio_link (section 13.6). The
case list includes the link cases of section 13.6, which run in a build of
their own. tests/test_rtl.py compares the symbol source with cphy.py from each
start state, checks that mid words keep the last state sent, and runs the
register path at both clock ratios.

tests/test_word_mode.py runs the word source and the word receiver looped
back (tb/word_mode_tb.sv) with both sources. The own PRBS15 stream is checked
against cphy.py as symbols sent, as pairs received and as counts, once clean
and once with four symbols replaced at the source and one sample sent as no
state. The port source is fed the PRBS15 stream in order and held back in a
fixed pattern, so that idle pairs are sent: the pairs received are the pairs
taken, the idle pairs are marked, and a receiver that checks the own PRBS15
counts no error across them. tests/test_trio_ports.py runs trio_logic with
EXTERNAL_WORDS at 1 and ZQ_OWN at 0 on ideal wires (tb/trio_ports_tb.sv):
the shared done loads both codes and the flag and ends calibration in the
next clock, the sync word follows the clock after sync_hold falls after
training and after wake, tx_words_ready is high four clocks in seven only
while words run, and every pair taken, data or idle, leaves rx_words as
taken.

The results below come from `tb/logic_bench.py` and `tb/run_logic.py
--channel NAME` with the nominal tt figures of tests/cases/model_nominal.json
(model, no noise, no random jitter), run on the change that added word mode,
outside a sign-off run. The 77 records that the list held before word mode
are the same, figure for figure, as those of the same list run on 81c261b,
the commit that the change starts from, so the figures that differ from
earlier versions of this table come from changes before word mode.

| Figure | Result | Limit |
|---|---|---|
| Failed cases | 0 of 84 | 0 |
| Outputs unknown after reset | 0 | 0 |
| Skew left at the codes, skew and step sweeps (worse pair) | 14.02 ps at most | 30 ps |
| Word clocks of the trim, from its state to the codes loaded | 127 | 1,023 |
| Word clocks from the start of training to the codes set | 730 | 4,096 |
| Word clocks from wake to error-free symbols | 13 | 32 |
| Word clocks from wake to the first clean pair, word mode | 20 | 32 |
| Offset left by the trim, trim_search (worst comparator) | -3.1 mV | one step (4 mV) |
| Codes on b_long_2cm | ac_code 9, b_code 0, skew 11.43 ps | |
| Codes on ac_long | ac_code 0, b_code 5, skew 7.83 ps | |
| Words received in word_mode, word and code errors | 1,036, 0 and 0 | at least 1,000, 0 and 0 |

Each of three faults planted by hand on a copy of the project fails only
the cases aimed at it: code errors never counted fails the two code_error
records, a sequencer that sends its sync word under sync_hold fails both
sync_hold records, and a mode bit taken at every clock instead of at the
sync word fails the two later word_mode records.

With no offset, each comparator reads low at t = 0 and is trimmed to +1, so
the model then trains with -4 mV on every comparator. Against the same bench
run on d44e9ac, before the trim, every code is the same and the skew left
moves by 0.85 ps at most (b_long_2cm, 10.9 to 11.8 ps).

The slots of reset, calibration, the trim and training reach rx_q as the
comparator bits of their wire states, because the logic reads no receive word
there and the model's receive costs about 0.5 ms a slot. `--every-slot`
passes them through the model as well, except the mid slots of the trim,
which are no state of the model's stream and give no sample, so the stream
goes on as if they had not been sent. A run of the whole list so (3.6
minutes of one core) passed every case, and so did the list before the trim
(3.3 minutes) and the 84 cases with word mode (5.8 minutes).

The planted fault tests/faults/logic_rounding_side.patch, which takes the
rounding read on the early side of the change, fails 13 cases on a patched
copy of the project (one of them a trim_search case), with codes one step off
the lane search and up to 21.3 ps left.

## 12 Word units

The units below carry 16-bit words over a trio. They are tested on their own
against cphy.py (tests/test_mapper.py, tests/test_word_stream.py,
tests/test_group_framer.py, tests/test_deskew_fifo.py, tests/test_word_mode.py).
word_source and word_receiver join them into the word mode of trio_logic
(section 4.1), and the deskew FIFOs are trio_link's (section 13).

Words arrive every second rx_clk312 cycle, and the receive clock of 2.99 ns
less its uncertainty leaves about 2.56 ns for a path in the slow library,
where synthesis builds each add as a ripple carry of about 0.25 ns a bit. The
receive units are therefore pipelined, as listed below. Where a stage reads
state that a later stage writes (the gearbox's held symbols, the upper part
of a count), the later stage writes it at least a cycle before the next word
needs it, so the units take a word every second cycle as before.

| Unit | Stages | Latency in rx_clk312 cycles |
|---|---|---|
| group_framer | decode, sync search, framing | 3, from the word to its slots |
| group_gearbox_rx | the slots placed behind the held symbols, then merged with them | 2, from the slots to the pair |
| word_demapper | lookup of three shares, carry-save sum, add of bits 5:0, add of bits 11:6, add of bits 16:12 in the register that takes the word | 4, from the group to the word |
| word_checker | compare, then count with the upper part plus one held in a register | 2, from the word to error_count |
| word_receiver | the flags delayed to meet the words, every output a flop | 10, from the receive word that completes a pair to rx_words_valid |

A word is sent as seven base-5 digits, most significant first in time, and a
digit d as symbol d. Seven compare-and-subtract stages in a row take about
15 ns in the slow library against the 6.4 ns word clock, so the mapper looks
up each byte's share of the value as seven digits (two tables of 256 rows,
built at elaboration) and adds the two rows in base 5 with a lookahead carry.
The demapper adds three looked-up partial sums over four clocks. A received group worth
65,536 or more gives the low 16 bits of its value with code_error set, and a
symbol above 4 gives word 0 with code_error set.

The word PRBS is x^15 + x^14 + 1 from the seed 0x7FFF, 16 bits a word with
the first bit in time in bit 15. The generator holds its next word, and
enable takes it. The checker seeds its own PRBS from the first valid word
after enable rises, because one word holds more than the 15 state bits, and
counts each later word that differs from its prediction, with saturation at
65,535. A corrupted first word therefore makes every later word count until
enable falls and rises again.

Eight groups of seven symbols fill seven words of eight. The transmit
gearbox takes a pair of groups whenever it holds fewer than eight symbols for
the next clock (pair_ready high, four times in every seven clocks) and sends
eight symbols a clock from the clock after start. A pair that is not valid
when it is needed raises underflow for that clock and is sent as 14 flips,
so the rhythm holds. The receive gearbox starts at a given slot of the word
marked by start and puts out a pair whenever it has 14 symbols. Its shift of
up to 13 symbols and the merge with the held symbols take a clock each.

The group framer decodes the received words in word mode as the symbol
checker does, with the decode and the sync search now shared functions of
trio_pkg, and hands group_gearbox_rx the word and slot of the first symbol
after the sync word. Its outputs follow a word by three rx_clk312 cycles, and
slots_valid stays low from a hunt toggle until the next framing.

The deskew FIFO of each trio is written in its rx_clk312 domain and read in
the word clock. Only Gray-coded pointers cross, each through sync2. A write
when full is dropped and a read when empty returns the last data without
moving the pointer. Either raises fifo_error, which is sticky until a clear
pulse in the read domain, and the overflow flag and the clear cross as
toggles through sync2. The read data is registered, and its path from the
storage crosses the clock domains, so it takes a maximum delay of one read
clock in the constraints. At a write period of 2.99 ns two writes can land
within one read clock, so the synchronised write pointer may move two steps
at once, each a one-bit step of its source.

model/link.py holds four LaneModels on their own channels with the same
block figures and no coupling between trios, and gives each trio's codes,
skew and arrival in UI.

The table lists the ports. Vectors of symbols hold symbol 0, first in time,
in bits 2:0.

| Module | Port | Direction | Width | Meaning |
|---|---|---|---|---|
| word_mapper | word | in | 16 | word to send |
| | group | out | 21 | seven symbols, the most significant digit first |
| word_demapper | clk, rst_n | in | 1, 1 | receive clock and reset of the pipeline |
| | group | in | 21 | seven received symbols |
| | word | out | 16 | decoded word, four clocks after its group |
| | code_error | out | 1 | group worth 65,536 or more, or a symbol above 4 |
| word_prbs | SEED, STRIDE | parameter | 15, int | first register, words a step (1 unless set) |
| | enable | in | 1 | takes the present word |
| | word | out | 16 | next PRBS15 word |
| word_checker | enable | in | 1 | low clears the lock and the count |
| | valid, word | in | 1, 16 | received word |
| | locked | out | 1 | seeded from a valid word |
| | error_count | out | 16 | words that differed from the prediction, two clocks after the word |
| group_gearbox_tx | start | in | 1 | first clock of the group stream |
| | pair, pair_valid | in | 42, 1 | two groups, the first in bits 20:0 |
| | pair_ready | out | 1 | the pair is taken in this clock |
| | slots, slots_valid | out | 24, 1 | eight symbols a clock |
| | underflow | out | 1 | a needed pair was not valid |
| group_gearbox_rx | start, offset | in | 1, 3 | word and slot of the first group's first symbol |
| | slots, slots_valid | in | 24, 1 | received words, at most every second clock |
| | pair, pair_valid | out | 42, 1 | two groups, two clocks after the slots that complete them |
| group_framer | word, word_valid | in | 24, 1 | comparator bits of eight samples, every second cycle |
| | hunt | in | 1 | toggles for every new sync word |
| | slots, slots_valid | out | 24, 1 | eight decoded symbols, 7 where none decodes |
| | start, offset | out | 1, 3 | as group_gearbox_rx takes them |
| | found | out | 1 | sync word seen since the last hunt toggle |
| word_source | EXTERNAL_WORDS | parameter | int | 0: own PRBS15 pairs, 1: pairs from words |
| | start | in | 1 | the clock of the sync word |
| | run | in | 1 | word mode sends the next clock's slots |
| | words, words_valid | in | 32, 1 | two words, the first in time in bits 15:0 (EXTERNAL_WORDS = 1) |
| | words_ready | out | 1 | pair_ready while run is high |
| | slots | out | 24 | eight symbols a clock |
| word_receiver | EXTERNAL_WORDS | parameter | int | 0: the own PRBS15 is checked, 1: no word is checked |
| | word, word_valid | in | 24, 1 | receive words, every second cycle |
| | hunt, enable | in | 1, 1 | taken with each word: hunt level, and word mode in the sync or data state |
| | words, words_code_error, words_idle, words_valid, words_first, words_hunt | out | 32, 2, 1, 1, 1, 1 | the pairs, as rx_words and its flags of trio_logic |
| | locked, clean_event | out | 1, 1 | lock, and the clean report of the first clean pair |
| | word_errors, code_errors | out | 16, 16 | counts since the framing |
| symbol_source | stream | in | 24 | symbols sent in source mode SRC_WORD (7) |
| deskew_fifo | wr_en, wr_data | in | 1, WIDTH | write side, rx_clk312 |
| | rd_en | in | 1 | read side, clk156 |
| | rd_data, rd_empty, rd_count | out | WIDTH, 1, 4 | registered data, state as the read side sees it |
| | clear | in | 1 | clears fifo_error |
| | fifo_error | out | 1 | sticky overflow or underflow |

## 13 Link of four trios

trio_link carries 16-bit words over four trios. It holds four trio_logic
instances with EXTERNAL_WORDS = 1, a register block with a page for each trio
and one for the link, the link sequencer, the word source, the deskew and the
link checker. Every trio keeps its own transmitter, receiver, codes, training
and recovered clock. Trio 0 is built with ZQ_OWN = 1 and calibrates against
zq_cal, and trios 1 to 3 are built with ZQ_OWN = 0 and load its codes, so the
link has one impedance-calibration interface and the drivers of all four
trios take trio 0's zq_p and zq_n.

A beat is eight words (128 bits, word 0 in bits 15:0). Word k of a beat goes
to trio k mod 4, so trio t carries words t and t + 4 of each beat as its pair,
word t first. The transmit gearboxes of four trios that start together take a
pair in the same clocks, four times in every seven word clocks, and the link
takes a beat in those clocks. Received beats leave in the same order and
layout with out_valid alone, at most one a word clock. The parameters
SETTLE_WAKE, SETTLE_CAL, SETTLE_TRIM and TRIM_VOTES of trio_link are passed to
every trio.

The modules are listed below.

| Module | File | Function |
|---|---|---|
| trio_link | rtl/trio_link.sv | the link, four trio_logic instances |
| link_registers | rtl/link_registers.sv | register pages, the broadcast of the control register, the watch of each trio's status |
| link_sequencer | rtl/link_sequencer.sv | sync_hold for all four trios, bring-up time |
| link_source | rtl/link_source.sv | user beats or PRBS15 beats to the four trios |
| link_deskew | rtl/link_deskew.sv | a deskew FIFO for each trio, sync arrival, deskew_fail, beat alignment |
| link_checker | rtl/link_checker.sv | PRBS15 check and code-error count of the received beats |

### 13.1 Ports

The ports of trio_link are listed below. A port of width [4] holds one field
for each trio, trio t in field t. The analog ports of a trio have the meaning
of section 2.

| Port | Direction | Width | Domain | Function |
|---|---|---|---|---|
| clk156, clk312 | in | 1 each | | word clock and transmit 2:1 stage clock, shared by the four trios |
| rx_clk312 | in | [4] x 1 | | each trio's deserializer word clock |
| rst_n | in | 1 | async | reset, active low |
| tx_data | out | [4] x 24 | clk312 | serializer inputs |
| rx_q | in | [4] x 12 | rx_clk312 of the trio | deserializer words |
| ac_code, b_code | out | [4] x 5 each | clk156 | delay codes |
| tx_en, rx_en | out | [4] x 1 each | clk156 | driver and receiver enables |
| pd_half | out | [4] x 1 | rx_clk312 of the trio | half step on the phase detector's CA input |
| late_rise, late_fall | in | [4] x 1 each | async | arbiter decisions |
| cmp_raw | in | [4] x 3 | async | comparator outputs {ca, bc, ab} |
| trim_ab, trim_bc, trim_ca | out | [4] x 5 each | clk156 | comparator offset trims |
| zq_p, zq_n | out | 3 each | clk156 | driver trim codes of every trio, trio 0's registers |
| zq_sel, zq_chop, zq_round_up, zq_round_down, zq_en | out | 1 each | clk156 | zq_cal controls from trio 0 |
| zq_hi | in | 1 | async | zq_cal answer, to trio 0 |
| reg_addr | in | 7 | clk156 | page in bits 6:4, register in bits 3:0 |
| reg_wdata, reg_we | in | 16, 1 | clk156 | write data and enable |
| reg_rdata | out | 16 | clk156 | read data, one clock after the address |
| user_data, user_valid | in | 128, 1 | clk156 | beat to send, word 0 in bits 15:0 |
| user_ready | out | 1 | clk156 | the beat is taken in this clock (all four trios ready, user port selected) |
| out_data | out | 128 | clk156 | received beat, word 0 in bits 15:0 |
| out_code_error | out | 8 | clk156 | bit k set when word k was a code error or came from an idle pair |
| out_valid | out | 1 | clk156 | a beat is on out_data, for one clock |

### 13.2 Registers

Pages 0 to 3 (addresses 0x00 to 0x3F) are the 16 registers of trios 0 to 3,
as section 9 and word mode list them. Page 4 (0x40 to 0x4F) is the link's,
and pages 5 to 7 read as 0. A write of the link's control register reaches
the control register of every trio in the same word clock, so the four
sequencers take each command together. A command written on a trio's own page
reaches that trio alone, and the link sequencer then holds the others until
its time-out, so commands are written on the link page. The codes of the
drivers are trio 0's, and zq_p and zq_n written on pages 1 to 3 drive nothing.

The link page is listed below. Addresses 0x49 to 0x4F read as 0.

| Address | Name | Access | Bits | Reset | Content |
|---|---|---|---|---|---|
| 0x40 | control | W, R | as a trio's control register: 0 start, 1 train, 2 idle and 3 wake (commands), 4 code override, 5 trim override, 10:8 start state, 11 word mode | 0 | written to all four trios, commands read as 0 |
| 0x41 | status | R | 3:0 deskew_fail, 7:4 fifo_error, 8 aligned, 9 holding, 10 hold time-out, 11 checker lock, 15:12 sync_waiting of trios 3 to 0 | 0 | |
| 0x42 | link control | W, R | 0 source (1 PRBS15, 0 user port), 1 fifo_error clear (command, reads as 0) | 0 | |
| 0x43 | word_errors | R | 15:0 | 0 | PRBS15 words in error since the last alignment began |
| 0x44 | code_errors | R | 15:0 | 0 | words flagged in out_code_error since the last alignment began |
| 0x45 | bring_up | R | 15:0 | 0 | word clocks from the last start, train or wake command to all four trios read as in data |
| 0x46 | arrival low | R | 7:0 trio 0, 15:8 trio 1 | 0xFFFF | word clocks from the first trio's first pair to this trio's, 255 until it has come |
| 0x47 | arrival high | R | 7:0 trio 2, 15:8 trio 3 | 0xFFFF | as 0x46 |
| 0x48 | states | R | 2:0 trio 0 to 11:9 trio 3 | 0 | each trio's sequencer state as last read |

The link reads each trio's status register whenever the bus does not address
another register of that trio, and keeps the last value read. trio_logic has
no output for its state, so the bring-up count and the states register come
from these reads, two word clocks after the trio. A host that keeps reading
another register of a trio delays them for as long as it does.

### 13.3 Link sequencer

sync_hold goes to all four trios and is high from reset. A trio that reaches
a sync point (the end of training or its time-out, the end of the wake settle,
or the code override after the trim) waits there under sync_hold and raises
sync_waiting. When all four wait, sync_hold falls for one word clock, so the
four transmitters send the preamble and the sync word in the same word clock
(sync_release marks that clock). Trainings that end 26 word clocks apart, and
a wake of all four, are released so in the bench.

A trio that never reaches its sync point must not hold the others. When the
first trio has waited 8,191 word clocks (HOLD_LIMIT, more than the training
limit of 4,096 and the trim limit of 1,023 together) and not all four wait,
the waiting trios are released and the hold time-out bit is set. sync_hold
then stays low until the next start, train or wake command, so a late trio
sends its sync word when it gets there instead of waiting alone. The late
trio's first pair then arrives too late and raises its deskew_fail.

Trio 0's cal_done and cal_fail reach the zq_shared_done and zq_shared_fail
inputs of trios 1 to 3, and its zq_p and zq_n their zq_shared_p and
zq_shared_n, so all four trios leave calibration in the same word clock with
the same codes.

### 13.4 Transmit words

The link takes a beat only in a clock in which all four trios are ready
(tx_words_ready), and gives tx_words_valid to all four only then. A trio that
is ready while another is not sends its idle pair, so the words of a beat are
never split. With the user port selected, user_ready is that clock and
tx_words_valid follows user_valid. With the PRBS15 source selected, user_ready
is low and the link sends its own words, x^15 + x^14 + 1 from the seed 0x7FFF
as word_prbs makes them, eight a beat in order. The source restarts from the
seed at every release of the link sequencer, so the first beat that the trios
take after it carries words 0 to 7 of the stream.

### 13.5 Deskew and receive words

Each trio's rx_words pairs are written into a deskew_fifo of its own (section
12, 36 bits: the first flag, the idle flag, the two code errors and the two
words) in its rx_clk312 domain. Writing starts with an rx_words_first pair and
stops when rx_words_hunt leaves the value that came with it. The oldest pair
of each FIFO is held in the FIFO's registered read data, and a beat leaves
when all four hold one. A FIFO is read only when it holds a pair, so the link
never underflows one. A trio that falls behind or stops makes the others
overflow, which raises their fifo_error (sticky, cleared by bit 1 of the link
control register).

An alignment begins at every release of the link sequencer, and also when a
first pair arrives while the link is aligned (a trio that synced again on its
own). It clears deskew_fail, the arrivals and the checker's counts, and drops
every pair ahead of the first pairs. The first pair of the first trio to show
one starts a count in word clocks, and each trio's arrival is the count when
its first pair shows. When all four are there the link is aligned and the
first beat leaves. A trio whose first pair has not shown when the count
reaches 4 (ARRIVAL_LIMIT, 32 UI) raises its deskew_fail, and every pair is
then dropped until the next release, so the FIFOs do not overflow and the
next training or wake aligns the link again. A trio early by more than the
limit raises deskew_fail for the other three.

A trio's pair leaves its receive gearbox at the end of the receive word that
holds the pair's last symbol, and each trio's word ends lie at their own
phase against its symbols, so the first pair leaves 0 to 7 UI after its last
symbol. That phase and the word clock's sampling of the write pointer add up
to 15 UI to a trio's skew, so the flag is never raised at 17 UI of skew or
less and always raised at 39 UI or more, where the architecture asks for 16
and 32 UI. The table below gives the cases flagged in
the bench (tests/test_link_deskew.py), which sweeps both trios' receive phases
and the link's place against the word clock (512 cases a skew, trio 2 late or
early against the other three, the same counts either way). Every arrival the
bench measured equals its model of the pair's word end taken by the first
word clock edge after the write and seen two edges later.

| Skew (UI) | 0, 8, 16, 17 | 18 | 24 | 32 | 38 | 39, 40, 48 |
|---|---|---|---|---|---|---|
| Cases with deskew_fail, of 512 | 0 | 1 | 84 | 428 | 511 | 512 |

For fixed phases a later trio can only arrive later, so no skew below 17 UI
is flagged and every skew above 39 UI is. Skew of up to 17 UI is aligned in
every case, with an arrival of 3 word clocks at most, and the streams at 16 UI
raise no fifo_error with FIFOs of depth 8. Skew between 33 and 38 UI can pass
unflagged, which does not meet the 32 UI row of architecture section 12,
because one word clock of arrival timing cannot split 16 from 32 UI once the
receive word's phase is added.

A beat whose four pairs are idle leaves no valid. In a beat that is not idle,
the words of an idle pair are flagged in out_code_error. The link checker
counts the flagged words in code_errors while aligned. With the PRBS15 source
selected it also seeds a prediction from word 7 of the first beat after the
alignment, which is not compared, and counts every later word that differs in
word_errors, as word_checker does. Both counts saturate at 65,535.

### 13.6 Verification

Each link module has a bench of its own, run by a test of the same name, as
listed below. The link as a whole is run by the logic bench, as described
after the table.

| Test | Checked |
|---|---|
| test_link_deskew | the sweep above, each arrival and flag against the model; 16 streams at up to 16 UI between the four trios and 8 matched ones, with jittered rx_clk312 cycles (2.99 and 3.41 ns), every beat whole and in order; idle, mixed idle and code-error beats; 45 UI late and 45 UI early, then aligned by the next release; a stopped trio overflowing the other three, the clear, and the next alignment |
| test_link_sequencer | release in one clock after trainings 26 word clocks apart and after a wake; the time-out, the open hold and its close at the next command; bring-up counts, with a trio's reads stopped over its entry to data |
| test_link_registers | four trio register models: page writes, the broadcast in one clock, commands and the clear, every address read one clock after it, the status watch |
| test_link_source | beats to pairs, ready and valid across the four trios, PRBS15 beats against cphy.py from reset and from each restart |
| test_link_checker | clean, corrupted and flagged beats, enable and clear, user beats, saturation |

The logic bench runs trio_link under cocotb and Icarus (tb/link_tb.sv and
tb/link_cases.py, run by tb/run_logic.py with the cases of section 11). The
Analog side of section 11 is played once for each trio against its own
LaneModel of model/link.py, each trio on its own channel and with no coupling
between trios. tb/link_tb.sv gives each trio a scope with the signal names of
the single-trio bench and a receive clock of its own, and only trio 0's scope
reaches zq_hi. Trio-to-trio skew is set as each trio's receive latency in UI.
Every case runs in word mode, with the link's PRBS15 source except where
the user port is named. A clean run
means that every word on out_data since the last release is the PRBS15
stream from the seed, in order, with no bit set in out_code_error, and that
the link reads no word or code error, aligned, checker lock, no deskew_fail,
fifo_error or hold time-out, and arrivals of 3 word clocks at most. Cases
that do not need a real training write the codes of LinkModel.train() and
the reference trims with the code and trim overrides set, so the sequencers
go from calibration straight to the sync point. The cases are listed below.

| Case | Checked |
|---|---|
| link_channels | b_long_2cm, ac_long, matched and the three lengths 14, 14.6 and 14 cm, with receive latencies of 0 to 3 UI, trained at once from a start: each trio's codes as LinkModel.train(), no calibration, trim or training flag, then at least 1,000 words of a clean run |
| link_training | a train command on the link page: bring_up (0x45) within 4,096 word clocks, one release and 200 words of a clean run |
| link_trainings_apart | the receive clocks of trios 1 to 3 stopped for 9, 17 and 26 word clocks in training, so that these trios reach the sync point 9, 17 and 26 word clocks after trio 0: one release, then 200 words of a clean run (R15) |
| link_wake | idle, then wake: one release and 200 words of a clean run (R15) |
| link_latency | matched trios at 0 UI, code override: every beat that the four trios take leaves out_data unchanged, and the word clocks between the two are given |
| link_user_port | the user port selected in data, with user_valid low in a fixed pattern so that idle pairs are sent between beats: every beat taken (user_ready with user_valid) leaves out_data unchanged and in order behind the PRBS15 beats still under way, no word flagged, no code error or fifo_error |
| link_skew | trio 2 late or early against the other three by up to 16 UI in steps of 2 UI, each setting after an idle and a wake: 200 words of a clean run. At 40 UI late deskew_fail is raised for trio 2 alone and at 40 UI early for the other three, with no fifo_error, and the next wake at 0 UI gives 200 words of a clean run |
| link_fifo | trio 2 16 UI late, receive cycles alternating between 2.99 and 3.41 ns, and trio 2's receive clock started at four phases from 100 to 2,500 ps: 200 words of a clean run at each, and trio 2's FIFO seen empty at a word clock edge at one phase or more (R16). Trio 3's receive clock stopped for 64 word clocks raises fifo_error for trios 0 to 2, which holds through the next wake and is cleared by bit 1 of the link control register, with 200 words of a clean run after the clear |
| link_code_error | one group of trio 1 replaced on the wires by 4 4 0 0 0 0 0 (75,000): that word alone flagged in out_code_error and different from the PRBS15 stream (it reads 9,464, the low 16 bits), the link's code_errors and word_errors at 1 and trio 1's code_errors at 1 |

Each read of the skew search has a fixed length, so in the model every
training takes 730 word clocks whatever the channel, and the four trainings
of link_channels end in the same word clock. link_trainings_apart therefore
holds back three of them on purpose. The reset test of section 11 also holds
a trio_link with every input at a known value, started in word mode with the
PRBS15 source, counts its outputs among the unknown ones and requires that
the link releases its trios.

The results below come from `tb/logic_bench.py` with the nominal figures of
tests/cases/model_nominal.json (model, no noise, no random jitter, no
coupling between trios), run outside a sign-off run.

| Figure | Result | Limit |
|---|---|---|
| Failed link records | 0 of 36 | 0 |
| Skew aligned with no flag, trio 2 against the other three | -16 to +16 UI | 16 UI either way |
| deskew_fail at 40 UI | trio 2 when it is late, trios 0, 1 and 3 when it is early | raised beyond 32 UI |
| Arrival at 16 UI of skew | 2 word clocks | 4 (ARRIVAL_LIMIT) |
| Words in link_channels, word and code errors | 1,048, 0 and 0 | at least 1,000, 0 and 0 |
| Codes in link_channels (ac_code, b_code) | b_long_2cm (9, 0), ac_long (0, 5), matched (0, 2), 14, 14.6 and 14 cm (2, 0) | as LinkModel.train() |
| bring_up from a start (calibration, trim, training, sync) | 1,071 word clocks | |
| bring_up of a training | 752 word clocks | 4,096 |
| bring_up of a wake | 23 word clocks | |
| Link latency, beat taken by the trios to beat on out_data, matched trios, PRBS15 source and user port | 16 to 17 word clocks | none |
| Pairs held by a FIFO in link_fifo (read data included) | 0 to 2 for trio 2, 3 at most for the others | 8 |

The latency moves by one word clock from beat to beat, because each pair
reaches the word clock at the phase of the receive word that completes it.
The link cases add about 100 CPU seconds to the logic bench (200 s against
101 s before them, each run beside another simulation on a shared machine).

The planted fault tests/faults/link_early_release.patch, in which the link
sequencer lets its trios go as soon as one of them waits, fails exactly one
record on a patched copy of the project, link_trainings_apart, which ends
with no alignment and deskew_fail set. Every other case passes under it,
because their trios reach the sync point in the same word clock.
