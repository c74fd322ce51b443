=====================================
aloft-trio design review of the plan
=====================================

1 Scope
=======

The plan of the lane was reviewed by reading, before any design work, for
ordinary operation, limits and mode changes, and its budgets. A second reading
of the plan and the specification added the cases R1 to R4. Each finding is
kept below with its failing case, its severity, the fix and the test or run
that covers it. No limit of the specification was eased by a fix.

2 Findings
==========

The status column says what exists in the project now. "Open" findings are
listed in signoff/pending with their reason.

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
     - The lane's search (scripts/lane.py) ends with the rounding read, and
       the pd bench prints half_shift_ps. The sweep across one step with the
       logic waits for the logic and model.
     - partly
   * - DR2
     - A 10 ps rise-to-fall difference per wire, trained on the rising pair
       only, leaves the falling pair 20 ps apart or more.
     - high
     - Two arbiters, rising and falling pair, and a rise-to-fall budget of
       3 ps in the serializer, delay line and driver.
     - skew_ps is the worse of the rising and falling pair. Own rows
       serializer_rise_fall, delay_rise_fall and driver_rise_fall at every
       corner.
     - done
   * - DR3
     - The inverter-limited delay step spreads about 2.6 from ff to ss, so no
       step fits 6 to 14 ps at both ends.
     - high
     - The load bus is driven through rppd so that the step follows R times
       C, and extracted wires are scaled by wire_cap.
     - The delay bench on the schematic at tt, ss and ff (locked delay rows).
       The extracted line waits for the layout.
     - partly
   * - DR4
     - Linear calibration searches stack a step on each polarity and reach
       44 ohm with no offset at all.
     - high
     - Rounding read, chopped comparator, 5 % trim steps, cal_fail only
       beyond an end code.
     - Waits for zq_cal, the logic and the model.
     - open
   * - DR5
     - The comparator's common-mode range (0.40 to 0.80 V) misses the 0.38
       and 0.82 V that drivers at their limits give.
     - medium
     - Complementary input pairs, 0.33 to 0.88 V at every corner.
     - Own rows comparator_cm_low, comparator_cm_mid and comparator_cm_high
       (80 mV within 150 ps at 0.36, 0.60 and 0.84 V). The comparator works
       over the range but is slow: 167 ps at tt and up to 272 ps at ss.
     - open
   * - DR6
     - The clock-recovery windows were misadded, so a mask of 520 ps at ss
       can swallow the next symbol's only edge.
     - medium
     - Windows recomputed, mask and delay near 360 ps with at most 25 %
       spread.
     - Own rows cdr_mask, cdr_delay, cdr_one_clock and cdr_samples at every
       corner (mask 279 to 438 ps, delay 298 to 434 ps). The model case with
       early jitter waits for the model.
     - partly
   * - DR7
     - Training entered from +z alternates +z and -z, holds B at mid and
       trains on an 800 ps offset.
     - medium
     - The training pattern is written as wire states, +x and -x, and the
       encoder continues from the last pattern state.
     - The lane stream is built that way (tests/test_cphy.py checks that C
       stays at mid until the sync word). Entry from each of the six states
       waits for the logic bench.
     - partly
   * - DR8
     - A bare mutex grant returns to 0 between edges, so votes alias with the
       2 UI pattern and the word clock.
     - medium
     - Each arbiter decision is held in a latch until the next one.
     - Own row pd_late_read (late read at eight points across the 2 UI
       period, every corner). The lane's reads take eight points over four
       UI. Training from each divider phase waits for the logic.
     - partly
   * - R1
     - Chopped one-bit votes tie 4 to 4 wherever the impedance error is
       within the comparator's offset, so the full 15 mV offset (8.5 % on
       the pull-up, 16 % on the chained pull-down) remains.
     - high
     - The calibration comparator is auto-zeroed, or its offset is held to
       about 3 mV at 3 sigma and entered in the impedance budget.
       driver_ohm is checked with the offset applied in both signs.
     - Waits for zq_cal and the model.
     - open
   * - R2
     - No timing was agreed between the logic and the serializers, so a
       word can mix symbols of two words at one corner and not another.
     - high
     - The serializer retimes d0 and d1 on ck270 and d2 and d3 on ck90. The
       logic launches its word on ck90, and d may change only between
       0.8 ns and 2.4 ns after ck0 rises, less set-up and hold, which the
       serializer bench prints.
     - serializer bench (d_setup_ps, d_hold_ps). The flow's I/O delays wait
       for the flow.
     - partly
   * - R3
     - DRC and LVS are never run on the drawn delay line.
     - high
     - A second configuration of kind analog holds the drawn delay line.
     - Waits for the layout.
     - open
   * - R4
     - Summed rising and falling votes tie over the whole range that a
       comparator offset splits, so the search stops at an edge, and the
       comparator offset is not in the skew budget.
     - high
     - The lane's search finds each arbiter's change separately and sets the
       line to their midpoint. The offset's split of the two pairs is a
       skew no delay line removes, so it must be budgeted.
     - scripts/lane.py search, which on b_long_2cm at tt leaves 7.0 ps on
       the rising and 8.0 ps on the falling pair. The comparator offset
       budget is open (26 mV at 3 sigma against 15 mV).
     - partly

3 Checked and found to hold
===========================

Levels of 0.30, 0.60 and 0.90 V and 12 mA of drive current, the comparator
truth table and the sign from the arbiter to the search, 250 fF of pad with
the ESD diodes, return loss above 12 dB with 50 ohm legs, about 450 word
clocks of training against 4,096, and 127 PRBS symbols in one period of the
folded sequence.
