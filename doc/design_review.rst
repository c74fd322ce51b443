=====================================
aloft-trio design review of the plan
=====================================

1 Scope
=======

The plan of the lane was reviewed by reading, before any design work, for
ordinary operation, limits and mode changes, and its budgets. A second reading
of the plan and the specification added the cases R1 to R4. After the first
lane had landed, the revised plan was read again and the lane was run at the
other corners and at crossings of the corners, which added R5 to R11. A
third reading, of the plan's new sections and of the landed lane's runs at
its corners and at sf and fs, added R12 to R22. A fourth reading, of the
plan's sections on two-core sign-off, a lower-power driver, the cdr's D and
the link's flow, added R23 to R31, which stay open until those parts are
built, and a fault found in the lane at ss, -40 C, 1.14 V added R32. Each
finding is kept below with its failing case, its severity, the fix and the
test or run that covers it. No limit of the specification was eased by a fix.

2 Findings
==========

The status column says what exists in the project now. "Open" and "partly"
findings on rows and parts of the specification are listed in
signoff/pending with their reason. R23 to R27, R29 and R31 concern parts of
the plan that are not started and are not rows of the specification, so
their "Covered by" column says so instead. Figures come from
the runs named in README section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - A binary search on a one-bit arbiter stops on either side of the
       balance and leaves up to a whole step (13 to 14 ps at ss), so the skew
       reaches 37 ps against 30 ps.
     - high
     - Rounding read with half a delay step switched into the arbiter's CA
       input, arbiter designed for 8 ps, paths matched within 3 ps.
     - The logic's search (rtl/skew_search.sv) ends each arbiter's binary
       search with the rounding read. The logic bench sweeps the skew across
       one step in 1 ps increments and from -140 to +140 ps (model, nominal
       figures, at most 14.4 ps left); the model bench repeats the sweep at
       tt, ss and ff (model.sweep_skew_ps). The pd bench prints
       half_shift_ps. The lane's skew rows on transistors at every corner.
     - done
   * - DR2
     - A 10 ps rise-to-fall difference per wire, trained on the rising pair
       only, leaves the falling pair 20 ps apart or more.
     - high
     - Two arbiters, rising and falling pair, and a rise-to-fall budget of
       3 ps in the serializer, delay line and driver.
     - skew_ps is the worse of the rising and falling pair. Own rows
       serializer_rise_fall, delay_rise_fall and driver_rise_fall at every
       corner, at the crossings of temperature and supply, and with passives
       against transistors (signoff/crossings.toml). With the serializer's
       two edges balanced as whole paths and the line's first restorer
       retrimmed, the serializer is within 2.78 ps and the extracted line
       within 2.85 ps over the crossings of temperature and supply. The
       driver bench now drives the driver from a delay line (R20), and with
       ss devices against bcs passives at -40 C the driver reaches 3.24 ps
       and the line 3.15 ps, both in signoff/pending.
     - partly
   * - DR3
     - The inverter-limited delay step spreads about 2.6 from ff to ss, so no
       step fits 6 to 14 ps at both ends.
     - high
     - The load bus is driven through rppd so that the step follows R times
       C, and extracted wires are scaled by wire_cap.
     - The delay bench on the extracted line with its wire capacitors
       scaled by wire_cap (scripts/run_deck.py), at tt, ss, ff and the
       crossings (locked delay rows and own rows with at). Steps of 6.20 to
       12.09 ps at the locked corners, and 5.99 ps at ff, 105 C, 1.26 V to
       13.88 ps at ss, -40 C, 1.14 V, where the smallest misses by 0.01 ps.
     - partly
   * - DR4
     - Linear calibration searches stack a step on each polarity and reach
       44 ohm with no offset at all.
     - high
     - Rounding read with the reference moved by half a step either way,
       chopped comparator, 5 % trim steps, cal_fail only when the rounding
       read finds the target past an end code.
     - zq_cal bench: the answer at every code of both polarities, the codes
       picked and the driver there at tt, ss and ff (own rows
       zq_cal_driver_low, _mid and _high). model.driver_ohm from the logic's
       calibration on each corner's zq_cal table with the offset in both
       signs, the driver bench rerun at the codes picked. Logic bench case
       zq_limits raises cal_fail past either end code and not where an end
       code is right.
     - done
   * - DR5
     - The comparator's common-mode range (0.40 to 0.80 V) misses the 0.38
       and 0.82 V that drivers at their limits give.
     - medium
     - Complementary input pairs, 0.33 to 0.88 V at every corner.
     - Own rows comparator_cm_low, comparator_cm_mid and comparator_cm_high
       (80 mV within 150 ps at 0.36, 0.60 and 0.84 V), also at the
       crossings. The comparator works over the range but is slow.
     - open
   * - DR6
     - The clock-recovery windows were misadded, so a mask of 520 ps at ss
       can swallow the next symbol's only edge.
     - medium
     - Windows recomputed, mask and delay near 360 ps with at most 25 %
       spread.
     - Own rows cdr_mask, cdr_delay, cdr_one_clock and cdr_samples at every
       corner and crossing. The model's clock recovery takes the mask and
       delay of each corner, and the lane's PRBS at tt, ss and ff.
     - done
   * - DR7
     - Training entered from +z alternates +z and -z, holds B at mid and
       trains on an 800 ps offset.
     - medium
     - The training pattern is written as wire states, +x and -x, and the
       encoder continues from the last pattern state.
     - Logic bench case training_entry: from reset with each of the six start
       states and from data at seven points, +x and -x alternate with C at
       mid from the first pattern slot to the sync word. tests/test_rtl.py
       checks the symbol source against model/cphy.py.
     - done
   * - DR8
     - A bare mutex grant returns to 0 between edges, so votes alias with the
       2 UI pattern and the word clock.
     - medium
     - Each arbiter decision is held in a latch until the next one.
     - Own row pd_late_read (late read at eight points across the 2 UI
       period, every corner). Logic bench case divider_phase: training and
       error-free data from each of the four start-up phases of the divider,
       with receive cycles alternating 2.99 and 3.41 ns.
     - done
   * - R1
     - Chopped one-bit votes tie 4 to 4 wherever the impedance error is
       within the comparator's offset, so the full 15 mV offset (8.5 % on
       the pull-up, 16 % on the chained pull-down) remains.
     - high
     - The calibration comparator has 80 um2 input devices and
       resistor-loaded stages, so its offset is held near 3 mV at 3 sigma.
     - Own rows zq_cal_offset and zq_cal_ref_error (20 mismatch samples at
       tt). model.driver_ohm with the offset at plus and minus 3 sigma at
       every corner.
     - done
   * - R2
     - No timing was agreed between the logic and the serializers, so a
       word can mix symbols of two words at one corner and not another.
     - high
     - The serializer retimes d0 and d1 on ck270 and d2 and d3 on ck90. The
       logic launches its word on ck90, and d may change only between
       0.8 ns and 2.4 ns after ck0 rises, less set-up and hold, which the
       serializer bench prints.
     - The logic launches tx_data on clk312 (ck90). doc/logic.md gives the
       windows from the serializer and deserializer benches, and
       flow/trio_logic.sdc takes them as the flow's input and output delays
       (rows flow_setup and flow_hold, slow and fast with a 5 % derate).
     - done
   * - R3
     - DRC and LVS are never run on the drawn delay line.
     - high
     - A second configuration of kind analog holds the drawn delay line.
     - signoff/delay_line.toml: the kit's DRC deck, LVS against the
       schematic, the capacitance extraction and the drawn line's range at
       tt, ss and ff. A planted layout slip that LVS cannot see
       (tests/faults/delay_line_half_load.patch) must fail the step rows.
     - done
   * - R4
     - Summed rising and falling votes tie over the whole range that a
       comparator offset splits, so the search stops at an edge, and the
       comparator offset is not in the skew budget.
     - high
     - The logic finds each arbiter's change separately and sets the line to
       their midpoint.
     - Logic bench (the codes must equal the reference search on the
       model's arbiters). The comparator's offset is 29.1 mV at 3 sigma
       against 15 mV and stays open.
     - partly
   * - R5
     - At ss the deserializer's word load rose 522 ps after rclk, and a
       611 ps rclk interval left 89 ps for the load multiplexer and set-up,
       so a word kept its old contents and the lane made 4 symbol errors.
     - high
     - The word load is taken from a flop, so every rclk path closes in
       UI - S (590 ps) at every corner.
     - Deserializer bench clocked with intervals of 590, 800 and 1010 ps at
       every corner and crossing (own row deserializer_words with at). The
       lane's PRBS at tt, ss and ff, 0 errors at each.
     - done
   * - R6
     - The cdr bench at ss, -40 C, 1.14 V gave a delay of 498 ps, a mask of
       480 ps, two extra clocks and 23 sample errors.
     - high
     - Delay and mask track over the whole range, and the block rows run at
       the crossings.
     - cdr rows with at in the lane configuration and in the crossings
       configuration. The lane's PRBS at the four crossings of ss and ff
       (make lane-crossings) is a recorded target. With the third
       comparator untrimmed it made 6 errors at ss, -40 C, 1.14 V, each a
       comparator output still at the previous state. With the comparators
       trimmed by the logic it carried 127 symbols with no error at all four
       crossings (README section 4.1).
     - done
   * - R7
     - An offset moves one edge of a pair early and the other late, so it
       stays whole in the worse pair after training; with the first lane's
       15 to 21 ps split the budget reaches 38 ps.
     - high
     - Comparator offset and the single-input split in the skew budget.
     - model.offset_skew_ps: the logic trained on the model of b_long_2cm
       with 20 comparator offset samples at the corner's 3-sigma spread.
       Own row comparator_single_split (one input swinging against a held
       mid): 2.4, 3.4 and 5.9 ps at tt, ss and ff with the third comparator,
       against 6 ps. Own rows comparator_offset_cm_low, _mid and _high on a
       DC bench (mean and 3 sigma of 20 mismatch samples): -16.9 to 20.7 mV
       at 0.60 V and up to 40.7 and -45.3 mV at 0.36 and 0.84 V at tt, above
       the 15 mV budget after four attempts; the trim is not built.
     - partly
   * - R8
     - Each arbiter's change is known to half a step, and rounding the
       midpoint of two such changes adds up to half a step again, so the
       worse pair keeps 12.9 ps with a 6 ps split and 13 ps steps at ss.
     - medium
     - The logic keeps each change in quarter steps and rounds their
       midpoint once.
     - Logic bench step_sweep (1 ps increments across one step) and the
       model bench's sweep at each corner.
     - done
   * - R9
     - The delay bench at ss, -40 C, 1.14 V gives a largest step of 14.6 ps
       against 14 ps, and the lane's step exceeds the bench's.
     - medium
     - The bench drives the line from a serializer and loads it with the
       driver's input, and the step is re-centred with the extracted line.
     - The delay bench drives each path from a serializer through the
       lane's 5 fF route and loads it with a driver and pad through 10 fF.
       On the extracted line (delay bench at every crossing, rebalanced
       serializer as source) the largest step is 13.91 ps at ss, -40 C,
       1.14 V and the smallest 6.04 ps at ff, 105 C, 1.26 V. The first
       restorer's NMOS was trimmed to 0.47 um for the serializer's edge; the
       trim waited for the third comparator, because the line's offset had
       been cancelling part of the old comparator's split. It was retrimmed
       to 0.455 um when the serializer's edges were rebalanced, and the
       line's rise-to-fall is now within 2.77 ps at every crossing and with
       passives against transistors (delay bench on the extraction).
     - done
   * - R10
     - driver_impedance is printed from the driver bench at fixed codes, so
       the replica, the comparator's offset and the rounding read are never
       exercised, and a one-way rounding read cannot see past one end code.
     - high
     - The zq_cal bench prints the answer at each code of each polarity on
       transistors, the logic calibrates against that table at each corner,
       and the driver bench is rerun at the codes picked.
     - model.driver_ohm at every corner. The planted fault
       zq_cal_leg2_wide moves the ss codes and fails both driver_impedance
       and zq_cal_driver_high.
     - done
   * - R11
     - clk312 is rclk divided by four, so its cycles run from about 2.99 to
       3.4 ns, and a flow timed at 3.2 ns passes a receive path that fails
       on a short cycle.
     - medium
     - The receive side's clock uncertainty in the flow is at least S.
     - flow/trio_logic.sdc times rx_clk312 at 2.99 ns with an uncertainty
       of S (0.21 ns) for setup and hold; the logic bench runs the receive
       domain at 2.99 and 3.4 ns.
     - done
   * - R12
     - With the BC comparator at -15 mV and the CA comparator at +15 mV and
       3 ps of rise-to-fall a wire, the pairs split by 25.6 ps and the worse
       pair keeps 12.8 ps where the skew line carried 3 ps.
     - high
     - Every term in the skew line, systematic ones added and random ones
       in quadrature; the front end aims at 10 mV of offset, with a trim.
     - The model bench runs the comparator offset bench on 20 mismatch
       samples at its own corner, draws three offsets for each of 20 runs
       at their mean and spread, and reports the skew left after the
       logic's trim and training (model.offset_skew_ps). The trim holds the
       offset row at 0.60 V; the rows at 0.36 and 0.84 V stay open because
       the present comparator's offset moves with common mode
       (signoff/pending).
     - partly
   * - R13
     - The comparator rows measured 80 mV only after 300 mV, so neither the
       slowest recovery (after 630 mV) nor the fastest first edge was
       simulated.
     - medium
     - Delay at 80 mV also after 630 mV of the other sign, and a row of
       30 ps on the change from 630 to 80 mV, at every corner and crossing.
     - Rows comparator_after630_cm_low, _mid and _high and
       comparator_overdrive_change on the comparator bench at every corner,
       at the twelve crossings, at sf and fs and against the crossed
       passives. The present comparator takes 139 to 457 ps after 630 mV
       and changes by 90 to 332 ps (sign-off run of README section 2),
       listed in signoff/pending.
     - partly
   * - R14
     - The CPU table added to 16,000 s, not 14,000 s, the front end's
       offset samples had no line, and none of the model, lane and lane_ac
       benches can borrow another's block measurement.
     - medium
     - Table recomputed (14,800 s), the block measurement cut where a bench
       runs more than the model reads, offset samples and crossing rows on
       lines of their own.
     - README section 4 gives each configuration's wall and CPU time and
       each bench's, from the run of section 2 (make signoff prints them
       through scripts/run_times.py). The measurement is still above its
       200 CPU s a corner, listed in signoff/pending.
     - partly
   * - R15
     - Four trios finish training 13 to 26 word clocks apart, so their sync
       words arrive far beyond 32 UI apart and deskew_fail is raised on
       matched traces.
     - medium
     - The link sequencer holds every trio after training until all four
       are done and sends the sync words in one word clock.
     - rtl/link_sequencer.sv holds sync_hold until all four trios wait at
       their sync points and releases them in one word clock;
       tests/test_link_sequencer.py checks the release after trainings 26
       word clocks apart and after a wake, and the logic case sync_hold
       checks one trio held and released. In the logic bench,
       link_trainings_apart holds back three trainings by 9, 17 and 26 word
       clocks and link_wake wakes the link from idle, and both end aligned
       with no deskew_fail; the planted fault link_early_release fails
       link_trainings_apart.
     - yes
   * - R16
     - A receive ready that nothing can honour: FIFOs overflow and words are
       lost with no flag.
     - medium
     - Received words leave with valid alone, and fifo_error is raised on
       overflow or underflow.
     - trio_link's received words leave with out_valid alone, and
       rtl/link_deskew.sv raises a sticky fifo_error on overflow;
       tests/test_link_deskew.py runs 16 streams at up to 16 UI of skew with
       no fifo_error and every beat whole, and a stopped trio overflowing the
       other three. In the logic bench, link_skew aligns 16 UI either way
       with every word, and link_fifo runs trio 2 16 UI late with receive
       cycles of 2.99 and 3.41 ns from four start phases, its FIFO seen empty
       at a word clock edge, with no fifo_error and no word lost; a receive
       clock stopped for 64 clocks raises fifo_error on the other three.
     - yes
   * - R17
     - model/blocks.py kept every block deck that exited 0 under
       build/ngspice_runs and handed its log to any later bench that built
       the same deck, so a bench's figures were another bench's.
     - high
     - No run is kept for another bench. model/spice.py runs each deck anew
       in the bench's own folder, and the block measurement is cut in the
       benches themselves.
     - tests/test_spice.py runs the same deck twice and reads the second
       run's own log; no code path reads a run made for another bench.
     - done
   * - R18
     - make lane-crossings at ss, -40 C, 1.14 V made 6 symbol errors in 127,
       and the locked ss corner is hot, so CI never saw it.
     - high
     - The rebuilt front end, and the lane at that crossing as a row in CI.
     - Rows lane_cold_ss_symbols, lane_cold_ss_errors and lane_cold_ss_skew
       run the lane bench at ss, -40 C, 1.14 V beside the locked lanes. With
       the comparators trimmed by the logic the lane carried 127 PRBS
       symbols there with no error and 13.1 ps of skew (lane bench, signoff
       sim at ss and that crossing, 2026-12-22), and make lane-crossings
       carried it with no error at all four crossings (README section 4.1),
       but the comparator's 80 mV delay still reaches 386 ps there, so the
       front end is not rebuilt.
     - partly
   * - R19
     - At sf and fs the drawn line's rise-to-fall was 5.5 and 4.8 ps, the
       driver's 3.1 ps at fs and the comparator's delay 159 to 220 ps, where
       the locked corners never part nmos and pmos.
     - medium
     - The short benches of every block that rests on the balance of the
       two device types run at sf and fs.
     - signoff/skewed.toml runs the serializer, delay, driver, comparator,
       cdr and deserializer benches at sf and fs (27 C, 1.2 V) with the
       block rows of signoff/rows/block_rows.toml; the misses are listed in
       signoff/pending.
     - partly
   * - R20
     - On transistors the rising and falling pairs split by 17.7 to 28.6 ps
       after training, where the blocks' own rows add to about 10 ps and the
       model's split is under 8 ps.
     - high
     - The source found on a short bench and closed to 6 ps, and the model
       made to carry it.
     - The split bench (benches/split_tb.sp) runs the transmit blocks,
       channel and front end on the training pattern and prints each
       stage's share of the split at codes 0 and with the wires aligned;
       it showed the drivers' full-swing edges as the source. The driver
       bench now drives the driver from a delay line, the split_aligned
       row holds the bench's split within 6 ps, the lane and lane_ac
       benches print the pair split and the model's skew error
       (lane_pair_split, lane_ac_pair_split, lane_model_skew,
       lane_ac_model_skew), and the planted fault
       driver_input_half_threshold fails split_aligned. The lane benches
       also print the pairs after the held state has passed
       (split_steady_ps), which agree with the split bench within 1.44 ps
       at tt, ss and ff. The model's rows are open after four recorded
       attempts.
     - partly
   * - R21
     - The bathtub scanned a sampling phase about the eye centre, but the
       receiver samples a fixed delay after the first edge of each symbol,
       so the plot could not show how far the cdr's delay sits from either
       edge of its window.
     - medium
     - A margin scan of the delay at each corner from the model, with the
       cdr bench's delay marked.
     - model.margin_early_ps and model.margin_late_ps from the model bench
       at every corner, and the margin-scan plot of the datasheet.
     - done
   * - R22
     - The model printed 259.4 ps before and 166.0 ps after correction on
       b_long_2cm at tt, but a matched trio alone gives 148.4 ps, so most of
       the figure after correction was not skew.
     - medium
     - The skew-induced part is printed as the spread less the matched
       trio's at the same corner, before and after correction.
     - model.skew_jitter_before_ps and skew_jitter_after_ps on b_long_2cm,
       and the same on b_long, from the model bench at every corner.
     - done

   * - R23
     - At ss, -40 C, 1.14 V a mid leg switched from a 0.57 V rail has no
       gate drive, so no core switch reaches 50 ohm.
     - high
     - The mid leg is proven on the driver bench at that crossing before
       the rail is built, or the two-half mid stays.
     - Not built; the lower-power driver is not started.
     - open

   * - R24
     - A rail tapped between a replica pull-up and pull-down tracks the old
       mid, 3.6 mV off the receiver's centre.
     - medium
     - Two termination legs in series inside the replica, the rail tapped
       between them.
     - Not built; the lower-power driver is not started.
     - open

   * - R25
     - A passive rail within 0.3 mA cannot serve a 4 mA calibration read or
       settle after wake.
     - medium
     - A buffered rail, a mid-leg replica of its own, and rail settling
       rows.
     - Not built; the lower-power driver is not started.
     - open

   * - R26
     - No row sees a mid leg's drain capacitance at the transmitter's pad.
     - low
     - Transmitter pad capacitance and return loss rows at every level.
     - Not built; the lower-power driver is not started.
     - open

   * - R27
     - Moving D about 100 ps later at tt takes it beyond the windows for D
       and the mask at the slow end.
     - high
     - Mask and D on timers of their own, the windows derived again from
       the lane at the cold slow crossing.
     - Not built; D is where it was (cdr_delay 326 to 429 ps).
     - open

   * - R28
     - The two-core CPU table sums to about 10,000 CPU s, but the block
       sets alone cost more.
     - medium
     - Time one block set, one lane deck and the flow on two pinned cores
       before any cut.
     - Open: signoff/pending block_measurement_cpu; README section 6 gives
       8-core times only.
     - open

   * - R29
     - Nested pools, a busy host and a flow that starts last stretch a two-
       core run past its time-outs.
     - medium
     - Pools from the usable cores, never nested, time-outs from CPU time,
       the flow first, an idle acceptance run.
     - Open: no two-core acceptance run has been made.
     - open

   * - R30
     - The link's own logic never passes through the flow.
     - medium
     - The link modules through the flow in CI as a second small design.
     - Open: signoff/pending mapper_four_trios.
     - open

   * - R31
     - A short calibration bench for the model fault may not compute what
       the model bench computes.
     - low
     - The short bench calls the model bench's own calibration code.
     - Not built; the model fault still runs on the model bench.
     - open

   * - R32
     - Trimmed at mid, the lane at ss, -40 C, 1.14 V missed falling
       comparator edges 192 ps before rclk (6 errors).
     - high
     - Master pmos gate on a delayed clock; cdr set-up taken from
       comparator edges.
     - lane_cold_ss_errors; make lane-crossings.
     - done

3 Checked and found to hold
===========================

Levels of 0.30, 0.60 and 0.90 V and 12 mA of drive current, the comparator
truth table and the sign from the arbiter to the search, 250 fF of pad with
the ESD diodes, return loss above 12 dB with 50 ohm legs, about 450 word
clocks of training against 4,096 (730 in the logic, which adds the register
path), and 127 PRBS symbols in one period of the folded sequence.
