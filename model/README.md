# Bit-by-bit model of the trio

## 1 Design

The model carries wire states through the transmitter, the flex and the
receiver as superposed step responses, and takes every figure from the block
benches of one corner. It is deterministic: no noise and no random jitter
enter a figure unless `random_jitter_ps` gives the rms of a seeded normal
jitter on every driver edge. The margin scan of the cdr delay takes its
Gaussian jitter analytically instead, with no draws. A rate taken from the
model is an estimate, given with the noise (none) and the jitter it assumes.

| Part | Law |
|---|---|
| Transmitter | Each wire's source steps between its low, mid and high levels. A change starts at the slot plus the serializer, the delay line at its code and the driver delay of its direction (rising when the level rises), plus `b_skew_ps` on wire B. The source ramp is fitted so that the driver output's 20 to 80 % edge is the driver bench's `edge_ps`, and is placed so that the output crosses 50 % at the driver delay. |
| Levels | The open-circuit level of each state follows from the bench's levels into 50 ohm at vdd/2 and its impedance. High and low stay at the rails at any code, and mid moves with both codes by the divider law. The settled receive levels are solved with each level's own impedance, and the sources of the superposition are chosen to reach them exactly while the edges see the mean impedance of the three levels. |
| Channel | Pads, flex, Y termination and the comparator inputs form one linear network, taken from an ngspice S-parameter run of the netlists at the corner (ports at the driver outputs and at the receive nodes, biased at the +x levels), read into scikit-rf and turned into open-circuit impedances. The drivers close it through their impedance, and the step responses come from an inverse FFT of the transfer, 62.5 MHz to 16 GHz with a cosine taper over the top 40 %. |
| Comparators | Output edges are the crossings of v_a - v_b, v_b - v_c and v_c - v_a less each comparator's offset, plus a delay that follows log overdrive (taken 250 ps after the crossing) through the bench's delays at 20 to 300 mV and scales with common mode by the 80 mV delays. The slower edge takes the bench's delay and the other is faster by the rise-to-fall split. A crossing made by one input alone (the other moves less than a fifth as much within 100 ps) is shifted by that input's own single-input delay against the 300 mV delay, which carries the split between the rising and falling pairs of the training pattern. Crossing pairs closer than 25 ps are dropped as glitches. The offset and its move by each trim are the offset bench's at half the supply, the level at which the logic trims (`offset_mv`, `trim_curve_mv`). |
| Clock recovery | The first output edge after the mask starts a symbol, restarts the mask and samples all three outputs `delay_ps` later. An output that moves inside the set-up and hold window is sampled wrong. The window is the cdr bench's, taken with comparators as the source of the second edge, the worse of a rising and a falling edge. The flops take the outputs as they were when the window closed. A symbol without an edge gets no sample. |
| Arbiters | Each arbiter is late when t_bc - t_ca, less half a delay step while half is set, exceeds its threshold, with the skews of the rising and falling pairs on the training pattern. |
| Calibration comparator | The selected replica divides vdd against the resistor (pull-up) or against the pull-up replica (pull-down), and hi is 1 when the divider sits on the too-strong side of vdd/2. The rounding read moves the reference by `round_mv`, the offset adds to the margin, and chop turns its sign. |
| Continuous stream | The stream of `receive` continues across calls. A step older than the 8 ns horizon is folded into settled source levels kept per driver codes, and these pass through the settled responses, so a long stream holds its levels. When the driver codes change, each wire is stepped off its old level on the old codes' response and onto its new level on the new codes' response. |

## 2 Figures

The figures below are defined so that the model bench and the transistor lane
print the same thing. Those from `jitter_before_ps` on are the model bench's
own.

| Figure | Definition |
|---|---|
| `skew` | Mean of t_bc - t_ca over the rising pairs and over the falling pairs of 24 training states after the first six, positive when B is late; worst is the larger magnitude |
| `eye_width_ps` | Largest gap of all comparator output edges of the PRBS symbols folded onto one UI, as in model/measure.py |
| `jitter_pp_ps` | Peak-to-peak spread of the same edges about their ideal instants (each edge's slot plus one latency common to all edges) |
| `jitter_before_ps`, `jitter_after_ps` | `jitter_pp_ps` on b_long_2cm at codes 0, 0 and at the codes that the logic found. It holds the C-PHY crossing spread and the ISI of a matched trio as well as the skew |
| `skew_jitter_before_ps`, `skew_jitter_after_ps` | Skew-induced jitter on b_long_2cm: its `jitter_pp_ps` less that of the matched trio at codes 0, 0 at the same corner, before and after correction as above |
| `skew_jitter_b_long_before_ps`, `skew_jitter_b_long_after_ps` | The same on b_long, after correction at the codes that the logic found on b_long |
| `margin_delay_ps` | The cdr bench's delay D from the first comparator edge of a symbol to the sampling clock |
| `margin_early_ps`, `margin_late_ps` | Largest decrease and increase of D that keep the estimated symbol error ratio below 1e-12, on b_long_2cm at the trained codes (section 2.1) |

### 2.1 Margin scan of the cdr delay

The cdr clocks on the first comparator edge after its mask and samples all
three outputs D later, so the receiver's bathtub is a scan of D rather than of
a phase. Over the 127 PRBS symbols of the eye stream, with the mask at
`mask_ps`, comparator c of symbol k (clocked at t_k, next clock at t_n) is
sampled right for earliest <= D <= latest:

    earliest = t_last - t_k + setup_ps
    latest   = t_next - t_k - hold_ps

Here t_last is the comparator's last edge before t_n and t_next its first edge
from t_n on. A sample whose comparator does not hold the state's value, and
every sample of a symbol with no clock or with two, is never right. With
sigma the rms of a Gaussian jitter on a data edge less its clocking edge (3 ps
in the model bench and the datasheet), a sample is wrong with
Q((D - earliest) / sigma) + Q((latest - D) / sigma). A symbol is wrong when
any of its three samples is (their sum, at most 1), and the estimate is the
mean over the symbols. No amplitude noise enters. The clocking comparator's
own edge takes the jitter too, which errs on the safe side.

## 3 Use

```
from model import params, lane
figures = params.load("tests/cases/model_nominal.json")
trio = lane.LaneModel(figures, channel="b_long_2cm")
trio.skew(0, 0), trio.search(), trio.eye(9, 0), trio.margin_scan(9, 0)
```

Without ngspice the responses come from tests/cases/model_channels.npz, which
holds the four named channels at tt and is written by
`python -m model.channel`. Other lengths (`channel="10,11,10"`) are run in
ngspice at the corner that the params file names. Under signoff,
`model.channel.responses(header, cells, channel, folder)` runs the
S-parameter deck with the corner's model lines and cell netlists, and the
result is passed as `responses=`.

## 4 Agreement with the transistor lane

The model of commit 0132b14 was run with tests/cases/model_nominal.json on
b_long_2cm and set against that commit's transistor lane at tt (its lane run
and one training read at codes 0 with the receive nodes probed). Both are
noise-free, and the model's figures assume no random jitter. The figures
have not been taken again since; the present model's search on the same
params finds ac 9, b 0 (section 5). The lane benches now print the model's
skew at the lane's own codes beside the transistors' at every corner.

| Figure at tt, b_long_2cm | Model | Transistors |
|---|---|---|
| BC-to-CA skew at codes 0, rising and falling pair | 92.2 and 107.4 ps | 91.0 and 102.6 ps (probed read), 101.9 ps worse pair (lane run) |
| Codes from the search | ac 10, b 0 | ac 9, b 0 |
| Skew at ac 9, b 0, rising and falling pair | -2.3 and 12.7 ps | 8.0 ps worse pair |
| Eye width at the comparator outputs, ac 9, b 0 | 632.8 ps | 593 ps |

The eye widths agree within 6.7 %, inside the 20 % that the specification
allows. The input crossings of the probed read were 108 ps apart on the
transistors and 116 ps in the model, and the comparators narrowed that to
91 ps on the rising pair where the model's single-input delays give 92 ps.
Without the single-input figures (each set to the 300 mV delay) the model puts
the skew at 122 ps and its search at ac 12, so the params file requires them.

## 5 Link of four trios

`LinkModel` in model/link.py holds four `LaneModel`s, one for each trio of the
word link. Each trio has its own channel, and all four take the same block
figures because they share the bench phases and the impedance codes. There is
no coupling between trios. No edge of one trio reaches the receive nodes of
another, and no crosstalk, shared supply or shared clock is modelled, so every
figure of the link is four lane figures side by side, with no noise and no
random jitter.

The constructor is `LinkModel(params, channels, comparator_offsets=None,
trace_ui=None)`. A channel is a named case, three lengths in cm (run in
ngspice) or a `Responses`. `comparator_offsets` gives four sets of AB, BC and
CA offsets in mV at the wire, by default the params' `comparator.offset_mv` or
none. `trace_ui` adds a trace delay in UI to each trio's arrival and to
nothing else, which lets a bench set trio-to-trio skew.

The methods are listed below.

| Method | Result |
|---|---|
| `train()` | Each trio's `ac_code`, `b_code`, skew at those codes (rise, fall and worst, ps) and `skew_fail`, from the trio's own `LaneModel.search` |
| `arrival_ui()` | Each trio's `latency_ps` at its trained codes and the params' driver codes, over the UI, plus its `trace_ui` |
| `words_per_second()` | Four trios at the symbol rate over seven symbols a word (714.3 M words/s at 800 ps) |
| `bits_per_second()` | 16 bits a word (11.43 Gb/s at 800 ps) |
| `summary()` | The figures as text, one row a trio, with the statement that the trios are uncoupled |

The word mapping (`word_symbols`, `group_word`, `words_to_slots`,
`slots_to_groups` and `prbs15_words`) is imported from model/cphy.py and is
not repeated in the link model.

The figures below come from tests/cases/model_nominal.json on the four stored
channels, with no trace offset.

| Trio | Channel | ac_code | b_code | Worst skew | skew_fail | Arrival |
|---|---|---|---|---|---|---|
| 0 | b_long_2cm | 9 | 0 | 10.6 ps | 0 | 2.769 UI |
| 1 | ac_long | 0 | 5 | 8.5 ps | 0 | 2.692 UI |
| 2 | matched | 0 | 2 | 9.6 ps | 0 | 2.653 UI |
| 3 | b_long | 1 | 0 | 10.1 ps | 0 | 2.665 UI |

The arrivals differ by the flight time of each channel and by the delay line
at each trio's codes, and they spread over 0.116 UI (93 ps).

```
from model import params, link
figures = params.load("tests/cases/model_nominal.json")
four = link.LinkModel(figures, ["b_long_2cm", "ac_long", "matched", "b_long"], trace_ui=[0, 0, 0.25, 0])
four.train(), four.arrival_ui(), print(four.summary())
```
