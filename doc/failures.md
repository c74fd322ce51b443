# Design failures

Each failure met while the lane was designed, with its cause and the fix that
was made. Figures name the bench and corner that showed them.

| Block | Failure | Cause | Fix |
|---|---|---|---|
| pad | signoff refused the pad netlist ("no .subckt Rparasitic") | the command knows the kit's cparasitic as a wire load but not the kit's Rparasitic wire resistor | the route is written as the plain resistor that Rparasitic is (0.5 ohm, tc1 3.53e-3, no corner scale), with a tool row in signoff/pending |
| serializer | rise-to-fall of +5.8 ps at tt and +8.4 ps at ss (serializer bench) | each stage was unbalanced on its own | rise and fall balanced stage by stage in the NAND3, NAND4 and both inverters, tt centred 1 ps early so that ss and ff split the drift |
| serializer | slot 2 fell 1.5 ps late | the NAND3 nodes under a bit that had just changed shared charge with the output | the retimed bit moved to the top of the stack |
| delay_line | steps of 19 ps rising and 16 ps falling, rise-to-fall up to 25 ps (delay bench, tt) | NMOS-only switched loads pass only up to vdd less a threshold, so a unit's load depends on the edge | a transmission gate for each unit |
| delay_line | about 100 ps of fixed time constant on every bus | the kit's inverters are slow (FO4 about 87 ps), so rppd several times their on-resistance is a large R | a small restorer on each bus, then a mid inverter and a large driver |
| delay_line | step at the carry from 15 to 16 was 0.76 of the mean | bus edges kicked the weakly driven code lines through the gate channels | code buffers on both polarities, n 5 um and p 12.5 um |
| delay_line | steps ran from 1.25 to 0.88 of the mean over the codes | the restorer's delay grows non-linearly with input slope at fast edges | 20 fF of fixed wire on each bus (steps now 1.10 to 0.92) |
| driver | low-mid and mid-high skews split by 10 to 16 ps in opposite directions | when one half switches alone, the pad crosses while that half carries 1.5 mA | the two halves' last pre-driver inverters have opposite p/n ratios (3.2 and 2.3) |
| driver | 300 ps delay and rise-to-fall moving 7 ps with the trim code | wide single-finger gates up to 93 um | fingers of 5 um or less, with the kit's junction formula |
| driver | code 4 needed code 7 at ss with no room left for calibration | nominal trim centred too high | nominal code 3 (011), so ss calibrates near 5 to 6 and ff near 1 |
| comparator | 80 mV delay of 340 to 380 ps with a mirror OTA and inverters (attempt 1) | both tails in triode at 0.6 V common mode and about 45 fF on the summing node | wide tails, small mirrors, mirrors driving the output directly; still 167 ps at tt and 243 to 272 ps at ss against 150 ps, listed in signoff/pending |
| comparator | resistor-loaded complementary preamplifiers with a self-biased second stage were 2.8 to 6 times slower than attempt 1 (attempt 2, tt) | the self-biased second stage starves its PMOS tail at 0.6 V, and a single-ended conversion against a replica trip point had 60 mV of error | not adopted; attempt 1 stays, the rows stay open |
| comparator | mismatch runs stopped on "unknown parameter (-inf)" | an instance with m=0 under the mismatch library | the device removed instead of m=0 |
| lane | the transient operating point of the whole lane failed after gmin and source stepping (tt) | not found; each block converges alone | the lane starts from power-up with every node at 0 V (uic) and a held +x state before the stream, and the flight time is found by matching the pattern, so power-up edges are not taken |
| lane | 28 CPU s per simulated ns, about two hours a corner | 1,183 PSP transistors at about 25 us an evaluation, and a 10 ps step limit | a 15 ps step limit with trtol 25 (comparator edges within about 1 ps of a 5 ps limit, 2.3 times faster), shorter reads and a settle time just above the flight time |
| lane | make lane CHAN=10,11,10 saw B 24 ps early where it is about 55 ps late | the lane script took the first subcircuit of the generated file, which is one coupled section, not the channel | the channel is the subcircuit whose ports are the six wire ends and gnd, with a test |
| cdr | mask of 246 ps at ff against 270 ps (signoff run before the cdr's last revision) | latch tracking and mask reset are both gate-limited | wider latch gates and a weak 0.35 um reset transistor on the mask node |
| phase_detector | the half step came out at 20 ps where 4.5 ps was meant | switch parasitics and the input inverter's 1.5 kohm on-resistance were far larger than assumed | minimum-width switches, a 600 ohm leg, and load capacitors retuned for each leg |
| phase_detector | a systematic 4 ps offset on the falling threshold | the falling request was taken from the rising request net, so the rising mutex's kickback moved the falling edges | each arbiter has its own leg and buffer |
| driver | rise-to-fall of 4.61 ps with ss devices against bcs resistors and capacitors at -40 C, 1.14 V (driver bench, crossings configuration) | the low-to-mid pair, where half 1 switches alone, moves with leg resistance and supply by about 6 ps over the range, and the half-1 pre-driver left it 1.6 ps late | half 1's last pre-driver NMOS narrowed from 27 to 25.9 um; worst 2.92 ps over the 12 crossings and 2.86 ps with passives against transistors |
| serializer | rise-to-fall of 7.11 ps at ss, -40 C, 1.14 V and 7.04 ps at ff, 105 C, 1.14 V (serializer bench at the crossings) | the NAND3 stack and the NAND4 merge move rise against fall by 3.3 % of the path delay from ss to ff and 1.8 % from -40 to 105 C, and the locked corners pair these so that they cancel | not fixed; NAND3 and NAND4 widths, inverter ratios and the order of the NAND3 stack each move every corner by the same share of the delay, so the slot gate and merge must change; listed in signoff/pending |
| delay_line layout | the first drawing had DRC errors: pSD.b between the code block's substrate tap and the mirrored tile's below it, M2.b where via pads on Metal2 tracks 0.41 um apart grew past the track, V1.b between paired vias on the supply spines, M2.b between the spines, and M2.d on a 0.6 um load line (kit's DRC deck through signoff/delay_line.toml) | taps, pads and spines were placed from the devices' rules without the neighbours they meet in the top cell, and a load line was shortened below the minimum Metal2 area | the code block's tap moved up in its rail, via pads on tracks kept to the track's height, spine vias 0.42 um apart on 0.8 um spines 0.3 um apart, and load lines of 0.72 um or more |
| delay_line layout | extracted unit loads of 1.2 to 35.9 fF and 45.7 fF on each bus, where 0.9 to 14.4 fF and about 20 fF were meant; mean step 5.8 ps at tt (first drawing, delay bench with the old source and load, codes 0, 1, 2, 4, 8, 16 and 31) | the loads sat in a region of their own, and every unit's track ran there between grounded shields over the smaller groups, at 0.55 fF/um | each group's load lines lie over its own gates, so no track crosses another group |
| delay_line layout | the 16-unit group could hold 12 fF of Metal2 where about 22 fF were needed; mean step 7.0 ps at tt (second drawing, same bench) | two shielded tracks over a 9.4 um group at 0.55 fF/um | a third track, and the bus resistor lengthened from 4.5 to 6.8 um (1.24 to 1.84 kohm), so the step needs less capacitance |
| delay_line layout | the carries from 3, 7 and 15 were 1.13, 1.26 and 1.35 of the mean step at tt (full delay bench on the extraction) | the lines were sized from single-group runs, and the step shrinks by about 17 % from code 0 to code 31, so the higher groups came out heavy against the lower groups they replace | lines of groups 2 to 4 trimmed until each carry lies on the trend of its neighbours |
| delay_line layout | a 1.0 um line of group 1 carried no load | a centred line shorter than the distance between its two straps reached neither | lines shorter than their group's straps start at the first strap, and the script stops on a line that reaches no strap |
| delay_line layout | LVS matched 91 of 83 NMOS and 103 of 83 PMOS, with sources on their own nets | the code buffers, 72 um wide, were given the stage tile's 47 um rails | the code block's rails run to its own width |
| delay_line layout | a group's step was up to 10 % smaller when the next larger group was on (0 to 1 against 2 to 3, 7 to 8 against 23 to 24), which left the smallest step at 5.96 ps at ff, 105 C, 1.26 V against 6 ps (delay bench on the extraction) | not found; each group's code lines ran 0.3 um from the next group's over the whole line, where bus edges kick them through the gate channels | a grounded Metal3 column between the groups' code lines, which removed most of it between groups 1 and 0 but not between 4, 3 and 2; lines of groups 3 and 4 lengthened for the carries |
| delay_line | the step shrinks by about 22 % from code 0 to code 31 within a corner, so the slowest step at ss, -40 C, 1.14 V over the fastest at ff, 105 C, 1.26 V is 2.25 on the schematic (delay bench with the lane's source and load, codes 0, 1, 15, 16, 30 and 31) and 2.31 on the extracted line, against the 2.33 that 6 to 14 ps allows | about half of each step is the restorers' and mid inverters' response to the slower bus edge, which grows less than linearly with it | not fixed in the drawn line, whose margins are near 1 % at both ends; on the schematic more fixed bus load flattens it (ratio 2.13 at 30 fF and 2.04 at 40 fF), so a longer fixed bus line is the next change |
| delay_line | a delay bench run on the extraction took 16 s a code where the schematic took 4 s (tt) | the extraction gives every finger its own PSP instance, 816 in all against about 160 | parallel fingers of the same size and nets are merged into one instance with m before simulation (scripts/lane.py), which leaves the figures unchanged to 0.01 ps and runs in 6 s |
| delay_line | rise-to-fall of 6.9 ps at tt, 11.7 ps at ss, -40 C, 1.14 V and 4.1 ps at ff once the bench drove the line from a serializer into a driver (extracted line) | the first restorer, trimmed for a kit inverter's sharp edge, delayed a rising serializer edge by 20 ps more than a falling one at cold ss, and nothing later pairs with it | first restorer NMOS widened from 0.40 to 0.47 um: 0.3 ps at tt, 1.7 ps at ss, -40 C, 1.14 V, 1.0 ps at ff and 2.4 ps at ff, 105 C, 1.14 V; undone, see the next row |
| lane | with the line's rise-to-fall balanced, the trained skew at ss reached 33.7 ps on b_long_2cm (rising pair -33.7 ps, falling pair +11.9 ps) and 30.2 ps on ac_long, where 20.2 and 16.4 ps had been met (sign-off run of signoff/lane.toml, clean clone of 5697d13) | the comparators split the rising and falling pairs by 12.5 to 20 ps on their own (comparator_single_split), and the line's rising-late offset had been cancelling part of it; balanced, the split before training was 36 ps at ss | first restorer back at 0.40 um, so the line keeps its offset and the delay rise-to-fall rows stay open in signoff/pending until the comparator's split is mended |
| delay_line | rise-to-fall of 3.65 ps with ff devices against wcs passives at 105 C, 1.26 V (crossings configuration, schematic line), and 3.39 ps there on the extracted line | the only unpaired stages are the first restorer and the output inverter, and once the first restorer is trimmed for the serializer's edge its residue still runs from +1.7 ps at cold ss to -2.4 ps at hot ff, which wcs passives stretch | first restorer retrimmed (0.47 um NMOS); the crossing stays in signoff/pending |
| comparator | 80 mV delay of 311 to 362 ps at ss, -40 C, 1.14 V (comparator bench at the crossings) | cold ss is slower than the locked ss, which is hot | none yet; the comparator rows stay open |
| comparator | the comparator alone splits the rising and falling pairs of the training pattern by 16.4 ps at tt, 20.0 ps at ss and 12.5 ps at ff (comparator bench, single-input case) | a swing on inn is 20 to 40 ps slower than one on inp, probably because it passes the cross mirror (XM19, XM20) first | none yet; the figures go to the model and the own row stays pending |
| zq_cal | comparator tripped 1.0 mV off balance without mismatch (zq_cal bench, tt) | a single-ended second stage had to match the mirror's current, and the tail ran below its 4x ratio | the second stage compares against the mirror's gate, then resistor-loaded stages; 0.15 mV at tt |
| zq_cal | 129 uA drawn with en low (zq_cal bench, tt) | the second stage's output was held low by an NMOS while its PMOS mirror stayed on through the pair | output and mirror held high by PMOS devices; 0.06 uA at tt, 0.34 uA at ss |
| zq_cal | a code step took 8.8 ns to settle (zq_cal bench, tt) | two series analog switches of about 1 kohm charged 80 um2 input gates | switches four times wider, 270 ohm at tt |
| zq_cal | settle at 1 mV past the trip is 7.4 to 9.7 ns at the locked corners and 13.5 ns at ss, -40 C, 1.14 V, longer than one word clock (zq_cal bench) | the input pair kicks the reference tap at every code step or chop, and the tap recovers through the 1.2 kohm ladder | the logic waits three word clocks after every code, chop, round or sel change (SETTLE_CAL) |
| zq_cal | a mismatch run stopped on "the rounding shift differs between sel 0 and sel 1" (zq_cal bench, tt, sample 3) | the check held two tap resistors, which mismatch by about 1 %, to 1 % of each other | the bench checks sign and size within 10 % and prints the mean shift |
| logic | Icarus 13 stopped with syntax errors in the package and the checker | before, after, wire and checker are SystemVerilog keywords, used as names | renamed (previous, current, w, check) |
| logic | the cocotb bench read unknown transmit words at the first clock | rst_n was initialised to 0 in its declaration, which makes no falling edge, so the asynchronous resets waited for the first clock | the testbench declares rst_n unknown and clears it at time 0 |
| logic | after wake the sequencer reached data with the checker unlocked and the sync time-out set (logic bench, idle_wake and divider_phase) | one sync word was sent, and it fell inside the receiver's settle time | a sync word not answered by a clean receive word within 63 word clocks is sent again, up to three more times, before the time-out |
| logic bench | beyond_range at -400 and +400 ps stopped on a model error ("no BC edge has a CA edge beside it") | the model paired BC and CA edges only within half a UI | the case takes the largest skew up to 370 ps that the model reads, at least 20 ps past the line range of the params |
| logic bench | entry_after_data passed four retraining cases that never locked | the case checked the error count, which stays 0 while the checker is unlocked | the case also requires lock and no time-out |
| logic bench | with every slot through the model the case list took 8.4 minutes and the retraining cases failed (38 to 137 symbol errors, or no lock) | the model's receive costs about 0.5 ms a slot, and its clock recovery took extra clocks after about 59,000 slots of history with code changes | slots before the sync state get the comparator bits of their wire states, which the logic does not read (93 s for the list); --every-slot keeps the full run |
| model | skew before training of 122 to 128 ps on b_long_2cm at tt against 101.9 ps on transistors, and codes ac 12 against ac 9 | the comparator was modelled from its differential delays alone, while on the training pattern each comparator sees one input swing against a held mid, and the minus input is 30 ps slower rising and 13 ps slower falling | the comparator bench's single-input and overdrive delays are required params, which gives 107.4 ps and ac 10 |
| model | series resistance of 10.2 ohm for 10 cm of flex and pads where 3.5 ohm was expected | the lowest point of the S-parameter grid (62.5 MHz) already carries skin resistance | the levels and the DC term come from a separate 1 MHz point |
| model | driver edge fit stopped ("a response never crosses its level") | 16 GHz of band cannot carry a 21 ps driver edge, and the band limit spreads the driver's prompt response to before the ramp | responses are taken from 200 ps before the ramp, and an edge faster than the band is taken at the band's own edge |
| model | the tt params file was refused on the deserializer's clock-to-output of -7 ps, and the ss file on the cdr's 231 ps | the schema took every time as positive, then held clock-to-output to +-200 ps | clock-to-output ranges are signed and reach a UI either way |
| model | skew failed for B skews past UI/2 ("no BC edge has a CA edge beside it") | the training pairs were searched within UI/2 | edges of one direction repeat every two UI, so the search window is one UI |
| model | model/blocks.py at tt stopped with "bench zq_cal prints ... and no mapping onto the params file is written for it yet" | the zq_cal bench landed during the run | zq_cal figures mapped, and zq_cal made a required bench |
| model | a params file refused by the schema ended in a Python traceback | params.save raises ModelError, which model/blocks.py did not catch | converted to the blocks error, which names the key |
| lane | the lane script's block run at tt stopped with "unknown subckt ... zq_cal" | zq_cal had joined the benches but not the lane's list of cells | zq_cal is one of the lane's cells |
| model | the logic bench with every slot through the model took extra clocks and sampled BC late on -y to -x after about 59,000 slots (replay of the recorded calls: first extra clock at call 14742, 9,313 extra clocks and 24,949 wrong samples in 106,724 slots) | the continuous stream folded each settled step into its base at the end of its own response, and the rising and falling responses end 1 to 3 uV/V apart at the 8 ns horizon, so on the training pattern BC and CA drifted by about 2.5 mV every 1,000 slots | steps are folded as settled source levels per driver codes, and the base is the settled response of those levels; no extra clock and no wrong sample over the replay |
| model | a change of the zq codes left the held receive levels up to 11 mV from those of a fresh stream at the new codes | each wire's change was put on the new codes' response while its old level stayed on the old codes' response | a wire whose codes change is stepped off its old level on the old response and onto its new level on the new one |
| deserializer | 4 symbol errors in 127 at ss, b_long_2cm (lane); the word load rose 522 ps after rclk and a 611 ps interval left 89 ps | load decoded from the divider through a flop, a NOR and two inverters inside the shortest interval | load taken from its own flop one edge early (decode of state 01); bench clocked with 590, 800 and 1010 ps intervals |
| deserializer | a word bit lost after a 590 ps interval (new deserializer bench, tt) | the first stream flop took the previous sample on the edge where the cdr's sample changes 108 ps later, while ckb, taken from ck, fell 160 ps after rclk | slow buffer on each sample (hold margin 96 ps or more); ck and ckb each taken from rclk |
| deserializer | divider double-stepped with 150 ps rclk pulses (deserializer bench, ss, -40 C, 1.14 V) | ckb lagged ck by up to 100 ps, so master and slave were open together | ck in two stages and ckb in one from rclk; the bench pulse follows the corner like the cdr's |
| deserializer | divider dropped a state, 18 bit errors (deserializer bench, ff, -40 C, 1.26 V) | a doubled output stage on the reset flop slowed its slave node past a 130 ps clock pulse | output stage kept at 1.5 um; the load inverter was enlarged instead |
| deserializer | 66 bit errors with 209 ps rclk pulses (stress copy of the bench, ss, 105 C, 1.14 V) | a 3 um ckb driver matched ck within 15 ps but its edge was too slow to finish in the pulse | ckb driver 5 um, 15 to 35 ps ahead of ck; 153 ps left after the load |
| cdr | delay 498 ps, mask 480 ps, 2 extra clocks, 23 sample errors (cdr bench, ss, -40 C, 1.14 V); 1 sample error (ff, 105 C, 1.14 V) | rhigh timer with gates two thirds of the delay, spread 1.9 from ff to ss | rppd timer with a ratioed trip stage near 0.73 V; spread 1.32, delay 326 to 430 ps, mask 293 to 414 ps |
| cdr | mask 452 ps (cdr bench, ss, 105 C, 1.14 V) with rppd and a plain inverter trip | spread still 1.5 | ratioed trip stage and a larger RC share |
| cdr | clocked itself (hand-run probe, ff, 105 C, 1.26 V, 7 kohm rppd) | the low trip shortened rclk to about 110 ps, the mask was left half reset and go fired again | restore switch 1.5 um, mask reset 0.45 um |
| model bench | the offset-sample runs stopped with "argument --comparator-offset-mv: expected one argument" (model bench, tt) | an offset list starting with a minus sign was read as an option | options are passed as --name=value |
| lane | at ss, -40 C, 1.14 V the lane made 4 symbol errors in 127 with 34.5 ps of skew (make lane-crossings) | not analysed yet; cold ss is where the comparator is slowest | none yet; listed in signoff/pending |
| sign-off run | the CI run of the delay line's layout did not finish in its 7,200 s (the lane configuration's rows alone took 4,419 s on 8 cores, and its faults were still running) | the lane, its ac_long training and the model bench each measured every block again at each corner (about 1,130 CPU s each, the delay bench 455 s of it), the delay row ran the same delay deck once more, and every block deck carried all ten cells | a deck that exits 0 is kept under build/ngspice_runs by the digest of its text and shared by every later run of the same deck in the build, each block deck holds only the cells that it instantiates, KLU solves every simulation, and the lane's read at codes 0 runs beside its PRBS run |
| comparator | pmos pair widened from 8 to 18 um and mirrors narrowed (attempt 3): single-input split 2.4, 3.4 and 5.9 ps at tt, ss and ff (16.4, 20.0 and 12.5 ps before), but 10.9 ps at ff, 105 C, 1.26 V; 80 mV delay 166, 156 and 203 ps at the three common modes at tt and up to 287 ps at ss and 379 ps at ss, -40 C, 1.14 V; offset 18.8 mV at 3 sigma at 0.60 V and 27.1 mV at 0.36 V (20 DC mismatch samples at tt); input capacitance 45 fF instead of 25 fF (comparator bench, signoff sim at tt, ss, ff and the 12 crossings) | the split is the delay with the common mode moving up less that with it moving down, which the nmos half being faster than the pmos half sets and the cross mirrors only enlarge; the delay is the output node slewing about 45 fF on about 225 uA, and at the ends of the range one edge passes the two-mirror path alone; most of the offset is the mirrors' | adopted for the split; the delay and offset rows stay open after three attempts; the next step is a second stage that starts near its trip point, and a trim of about 5 bits a comparator for the offset |
| delay_line | with the third comparator's small split, the first restorer at 0.40 um left the line 4 to 12 ps slower rising than falling, an offset that no longer cancelled anything | that offset had been kept only to cancel the old comparator's split | first restorer NMOS back at 0.47 um (line within 2.4 ps at the locked corners); on ac_long at ss the trained skew fell from 18.9 ps to 14.5 ps (make lane-ac CORNER=ss on the final extraction) |
| logic flow | the symbol checker missed the 2.99 ns receive cycle by 3.2 ns at the slow corner after clock-tree synthesis (flow/run_flow.py, first configuration) | decode, alignment, PRBS compare, mismatch count and a 16-bit saturating add in one cycle | the check split into four stages, a word arriving every second receive cycle; the upper count plus one kept in a register |
| logic flow | global routing stayed in pin access for more than 10 minutes (first configuration) | the platform's track file swaps the 0.42 and 0.48 um pitches of the cells' grid | the design's own track file with the technology LEF's pitches; pin access in 90 s |
| logic flow | OpenROAD stopped with signal 11 in sta::max_fanout_violation_count (flow/figures.tcl) | a fault of this OpenROAD build | fanout violators counted from report_check_types -max_fanout -violators |
| sign-off run | the first shared-run rehearsal ran the delay and zq_cal decks six times at once, one for each lane and ac_long run (rehearsal of 4983665's parent, stopped) | signoff writes a comment naming the bench into each cells file, so the same deck differed by one line between benches; the first pruning also dropped cells defined inside another (the serializer's nand3) because it did not count nested .subckt lines | comments and blank lines outside subcircuits are left out of the pruned deck, and a nested definition stays with its parent; both have unit tests |
| datasheet | make datasheet stopped with a KeyError in the rehearsal clone of a1277d7 | the logic's report nests the trained codes in its training record | the generator reads the single training record and fails plainly without it |
| comparator | attempt 4: the mirrors into a small summing node held near its trip point by an inverter with 1.6 kohm rppd feedback, which drives the pin, and 1.5 times the tail current; 80 mV delay 120, 123 and 125 ps at tt and 88 to 95 ps at ff (met), but 169 to 179 ps at ss and 288 ps at ss, -40 C, 1.14 V; wake 265 ps, overdrive change 31 ps (comparator bench, signoff sim at tt, ss, ff and the 12 crossings) | the feedback stage's DC gain is only about 2.5, so at cold ss the pin reaches 0.61 V at 80 mV against a 0.57 V threshold and a 20 mV fall never crosses; systematic offset at 0.36 V grew to -17.5 mV and random offset over 20 samples to 41.5 mV (mean and 3 sigma); supply 1.19 mA at tt and 2.07 mA at ff, 105 C, 1.26 V | not adopted, because the pin no longer makes logic levels at the slow corners; attempt 3 stays; the dead zone near 0.6 V of common mode at 1.14 V and -40 C, where both tails are in triode, sets the slowest figure in every attempt |
| comparator | the offset rows read -13.5 to 40.7 mV at 0.36 V, -16.9 to 20.7 mV at 0.60 V and -45.3 to 21.0 mV at 0.84 V (mean and 3 sigma of 20 mismatch samples, comparator offset bench at tt), where 27.1, 18.8 and 33.2 mV had been given as 3 sigma alone | the earlier figure left out the mean, which the mismatch samples shift by up to 14 mV at the ends of the range | the offset rows take the mean and 3 sigma; the trim is still to be built |
| delay bench | running codes 30 to 0 in one transient saved only 11 to 15 % of CPU time (delay bench at tt, ss and ff, timed side by side) | the 10 ps step limit sets the cost, and each code still needs about 1.1 ns of settling around its code step, almost as long as one start-up | not adopted; the bench keeps one transient for each code |
| serializer | rise-to-fall of 7.11 ps at ss, -40 C, 1.14 V and 7.04 ps at ff, 105 C, 1.14 V (serializer bench at the crossings) | the NAND3 stage moved -7.7 to +3.7 ps with process and supply and the NAND4 merge -2.2 to +5.7 ps with temperature, and only the locked corners paired them with opposite signs | mirrored slot gate and merge (a NAND3 and a NOR3 for each slot, each driving its own merge device); worst 4.62 ps at the lane crossings and 4.65 ps at ss_rc_bcs_cold, rows still open |
| serializer | a tristate merge (four clocked inverters on one node, bit at the top) gave slot delays of 113 to 162 ps and up to 70 ps of rise-to-fall (serializer pattern deck run by hand, tt and ss) | the shared node carried eight stack drains plus the stack nodes that each slot's bit hung on it, so its load followed the word | not adopted; NAND3 and NOR3 for each slot drive separate merge devices |
| serializer | mirrored merge at -7.9 ps at ss, -40 C, 1.14 V and +6.9 ps at ff, 105 C (serializer pattern deck run by hand) | the NOR3's 0.3 um close NMOS released the merge NMOS 122 ps after the opening, later than the next slot's 48 ps stack, so every rising edge fought the old slot | close devices 1.5 um (NAND3 PMOS) and 0.9 um (NOR3 NMOS) |
| serializer | NMOS slot edge 3 ps later against the PMOS edge at ff than at tt with the bit at the top of the stacks (serializer pattern deck run by hand) | the node under the bit was precharged one threshold below the rail, and the thresholds move differently at ff | clocks at the top of each stack, bit at the bottom (2 ps) |
| serializer | after balancing at tt the slot gate still leaves +3.8 ps at ff, 105 C, 1.14 V, and the merge -3.4 to -4.9 ps at ss (serializer pattern deck run by hand) | a stack driven by a clock edge of fixed length moves by about 10 % of its delay from tt to ff, and the merge NMOS follows the slow edge of the NOR3's PMOS stack at ss | open; a buffer on each clock phase ahead of the slot gates cancelled it (-3.1 against +2.1 ps at ff, 105 C, 1.14 V) but left 4 ps between slots and 58 % more energy |
| lane | with the mirrored serializer, ngspice stopped the ff lane at 15.78 ns with its step too small at en_rx (make lane CORNER=ff CHAN=b_long_2cm, rehearsal clone) | each static control of the lane deck was a 1 kohm source into gate capacitance alone; the trap is numerical and moved with the serializer's edge times (a run to 17 ns passed it with trtol 7, with gear integration, or with 20 fF on en_rx) | each static control and the reset drive 20 fF, a register output's route |
| pad | signoff 1.6c noted that nothing fails under the pad_rparasitic tool row | the pad's route is written as a plain resistor, so no row can fail on it; with the kit's Rparasitic put back in a scratch copy, `signoff sim signoff/lane.toml pad --corner tt` still stopped with "the schematic of pad has no .subckt Rparasitic" | the tool row stays in signoff/pending |
| sign-off run | in a clean-clone run of 4259995 the model bench at tt measured 3.2 CPU s of blocks and took every other block log from the lane, lane_ac and delay runs, so each of those benches' figures rested on a run made for another bench | the digest-keyed store of block runs under build/ngspice_runs, added to bring the run inside its 7,200 s | the store and every path that read it are gone; each deck runs anew in its own bench's folder (model/spice.py), and the cost is cut in the benches instead (the serializer's capture-window searches left out of the model's run, the layout fault moved to the drawn line's two-code bench) |
| model | the delay line read at codes 0, 1, 2, 3, 4, 7, 8, 15, 16 and 31, with the other codes from the binary-weighted sum of the single groups and a pairwise term fitted to the carries, missed the full bench by up to 0.87 ps at tt, 1.16 ps at ss and 0.89 ps at ff (codes 14 and 29 worst; full 32-code delay bench on the extracted line at each corner, both paths and edges), against the 1 ps that the model's skew budget allows; a quadratic law of the summed load did no better (1.20 ps at ss), and sums from the nearest measured code still missed by 1.19 ps with 24 of the 32 codes | each step depends on which groups are on as well as on the total load (steps run 9.9 to 12.2 ps at ss with jumps after each carry), which no law of the single-group steps holds to 1 ps | not adopted; the model keeps all 32 codes of the delay bench |
| serializer | rise-to-fall of 4.62 ps at ss, -40 C, 1.26 V, 4.20 ps at ff, 105 C, 1.14 V and 4.08 ps at ss, -40 C, 1.14 V (serializer bench at the crossings), and 4.65 ps with ss devices against bcs passives at -40 C (serializer bench, crossings configuration) | with the slot gate and merge balanced stage by stage, the falling edge slowed against the rising one by about 3 % of the delay from ff to ss; at 27 C and 1.2 V the PMOS stack moved 4.4 ps against the NMOS stack, and the merge NMOS, which follows the stack's slow edge, 3.8 ps against the merge PMOS; an inverter ratio moves every corner by the same share of the delay and cannot narrow the spread | the two edges balanced as whole paths: merge PMOS 1 to 0.72 um, NOR3 open PMOS 3.1 to 2.4 um, NAND3 close PMOS 1.5 to 0.75 um (the falling edge fights the old merge PMOS for about 15 ps) and NOR3 close NMOS 0.9 to 0.75 um, with the first inverter's NMOS 0.65 to 0.965 um to centre the corners; worst 2.78 ps at ss, 1.26 V over the 12 crossings (-40 and 105 C), 1.87 to 2.25 ps in the crossings configuration, 0.87, 1.18 and 1.68 ps at tt, ss and ff, no bit error, and 46.8 fJ a symbol from the block's supply at tt against 48.7 fJ |
| delay_line | with the rebalanced serializer as its source, rise-to-fall of 3.32 ps at ff, 105 C, 1.14 V and 3.29 ps at ff, 105 C, 1.26 V (delay bench at the crossings), 4.00 ps with ff devices against wcs passives at 105 C (crossings configuration), and a smallest step of 6.01 ps at ff, 105 C, 1.26 V (extracted line, first restorer 0.47 um NMOS and 1.15 um PMOS) | the serializer's sharper rising edge moved the line about 1 ps towards a late fall at every corner, and the first restorer is trimmed on that edge; either restorer width moves cold ss about 1.75 times as far as hot ff, so a retrim can only centre the residue | first restorer retrimmed to 0.455 um NMOS and 1.16 um PMOS, in the schematic and in layout/delay_line.py: worst 2.48 ps at ss, -40 C, 1.14 V over the 12 crossings, 0.72 to 0.95 ps at the locked corners, 2.77 ps with ss devices against bcs passives at -40 C and 2.69 ps with ff devices against wcs passives at 105 C in the crossings configuration (3.35 ps there before either change); smallest step 6.04 ps at ff, 105 C, 1.26 V and largest 13.91 ps at ss, -40 C, 1.14 V; SIGNOFF PASS of signoff/delay_line.toml |
| comparator | attempt 5a, wires halved toward vdd by rppd dividers (6 kohm legs, 4 um wide, 59 and 49 fF MIM) into two resistor-loaded nmos stages, a mirror converter and two inverters: 80 mV delay 573 to 580 ps after 300 mV, input capacitance 61 fF (comparator bench, hand run at tt) | the wide legs carry about 30 fF of their own, so the edge gain of the divider was 0.35 against 0.50 at DC and the pair saw most of the step only after the divider's 450 ps time constant; stage gains were 2.8 and 2.0 | legs narrowed (2 um, later 1.2 um at 10 kohm) and the shunt MIM cut until the edge gain matched; not adopted |
| comparator | attempt 5b, the same with the divider matched: 80 mV after 630 mV 308 ps rising and 281 ps falling, 630 mV 194 and 165 ps (single-comparator delay deck at 0.60 V, tt) | the converter node swings rail to rail on 200 uA and the two inverters behind it took about 130 ps; two stages of gain 2.4 and 2.2 left the converter partly switched at 80 mV | not adopted |
| comparator | attempt 5c, second stage loaded to half supply into a pair of inverters with a cross-coupled keeper: 357 and 289 ps at tt (same deck); without the keeper 398 and 209 ps | the second stage settled at 0.51 V against an inverter trip near 0.6 V, so both inverters sat high at balance; the trip point does not track the stage, as attempt 2 had found | not adopted |
| comparator | attempt 5d, mirror converter into an inverter with 2 to 4 kohm rppd feedback: 401 and 210 ps at tt, 1,282 ps rising at ss, -40 C, 1.14 V (same deck) | a 2u/1u inverter could not sink the converter's current through the feedback resistor, and at 4 kohm the node still swung too slowly | not adopted |
| comparator | the extended comparator bench first gave 1,223 ps for 80 mV after 630 mV at 0.36 V (an extended comparator bench, hand run at tt) | the new step sources and comparators were named Xf036 and XF036, which ngspice reads as one instance, so the source's node sp was shorted to the divider's node sp | instances renamed Xg and Xh; the figures of the present design taken before the fix were discarded |
| comparator | attempt 5e, not committed: halving divider, one resistor-loaded nmos stage and a push-pull output from three-times mirrors; 80 mV delay 138 ps at tt but 179 ps at ss and 171 ps at ss, -40 C, 1.14 V, change from 630 to 80 mV 28 to 50 ps, single-input split 23 ps at ss, -40 C, 1.14 V and 20 ps at ff, 105 C, 1.26 V, 3.0 pJ a symbol at tt and 4.5 pJ at ff, 105 C, 1.26 V, no wake within the bench's 6 ns (8.4 ns at tt and 12.6 ns at ss, -40 C, 1.14 V on a wake deck), 31 uA with en low at ff, 105 C, 1.26 V, offset -53 to +45 mV untrimmed (mean and 3 sigma of 20 samples at ss, offset bench) (comparator bench at tt, ss, ff, the 12 crossings, sf and fs; offset bench at tt, ss and ff) | the pin's 37 fF charged by three times the output tail current sets 70 to 100 ps at cold ss; the reference (vdd - Vgs)/R gives 1.9 times more current at hot ff than at cold ss; the 1 um tails that the split needs put about 3 pF of gate on nbias, which the 34 uA reference charges; with en low the pair and the mirrors stay connected to vdd and leak through the 240 um tails | not adopted; the present comparator stays |
| comparator | single-input split of -57 ps at ss, -40 C, 1.14 V with 0.3 um tails (single-input deck of the attempt); -42 ps with an ideal divider, -0.7 ps with an ideal tail current as well, -6.8 ps with 20 fF and -23 ps with 60 fF on the ideal tail (diagnostic decks only) | on the training pattern the tail node follows the higher input and moves about 0.13 V each edge, so the tail's capacitance and output resistance make the input stage resolve a rising common mode faster than a falling one | 1 um tails gave -23 ps at cold ss and -1.6 ps at tt, but see the wake in the row above; capacitors from the divider nodes to the tail did not help |
| comparator | systematic offset of -33 mV at the wire at tt (comparator bench, first push-pull output) | the pull-down passes two mirrors, and their channel-length error follows vdd/2 minus the nmos diode's Vgs | the last nmos widened from 1 to 1.25 um: 3.0 mV at tt, but -4.2 mV at cold ss and +10.6 mV at hot ff (offset bench without mismatch); longer mirrors cut the spread only at 25 to 60 ps of delay |
| comparator | a 70 fF series capacitor (edge gain 0.64 against 0.50 at DC) brought the 80 mV delay after 630 mV to within 19 ps of the 630 mV delay, but a step from -630 to -80 mV drove the output to 0.63 V at ss, -40 C, 1.14 V, a false edge (single-comparator delay deck) | the divider's peaking adds an edge of the other sign that outlasts the small overdrive | edge gain held at 0.58 in the attempt (0.43 V peak on that step at cold ss) |
| comparator | the present comparator on the new rows: 80 mV after 630 mV 184 to 220 ps at tt and up to 449 ps at ss, -40 C, 1.14 V, change from 630 to 80 mV 122 ps at tt, 184 ps at ss and 327 ps at ss, -40 C, 1.14 V (comparator bench extended with the 630 mV cases, hand runs at tt, ss, ff, ss, -40 C, 1.14 V, ff, 105 C, 1.26 V, sf and fs) | the 630 mV step resolves in 74 to 175 ps while 80 mV needs the slewing output node described above | none; listed for the overdrive-change row |
| sign-off run | the delay bench with a 20 ps time step in place of 10 ps took 119 CPU s where the 10 ps bench took 150 to 190 s, but moved the delays by up to 3.8 ps (codes 29 and 30), the smallest step from 7.89 to 7.06 ps and the rise-to-fall from 0.17 to 1.57 ps (delay bench at tt on the extracted line, run by hand) | the bus and restorer edges are 50 to 100 ps long, and a 20 ps step leaves too few points on them for the line's 0.1 ps figures | not adopted; the bench keeps its 10 ps step |
| sign-off run | the zq_cal bench spends 51 of its 60 to 68 CPU s in about 40 operating points and short DC sweeps, each of which needs dynamic gmin stepping after a singular matrix at the replica's rppd node (zq_cal bench at tt, run by hand with the transients left out); with a teraohm shunt on every node it took 68 s, with the sparse solver 78 s and with noopiter longer still, with the figures moved in the fifth digit and the off current by 0.3 % | the replica half whose legs are all off leaves its rppd node on off devices only, so the direct solution fails at every code change | not adopted; the block measurement stays at about 355 CPU s a corner on an idle machine and 440 to 470 CPU s in the sign-off run, against the 200 CPU s that the plan's budget gives it |
| comparator bench | the first run of the 630 mV cases stopped at tt with "no such plot ra" (comparator bench, signoff sim at tt and the crossings) | the loop over common modes cleared its measures with destroy, which removes plots, not vectors | the loop clears them with unlet, so a failed measure in a later pass cannot print an earlier value |
| comparator | attempt 6a, wires shifted toward vdd by rppd dividers (9.5 kohm legs, 25 fF across the series leg) into an nmos pair with 2 kohm loads, an nmos gain stage and an output stage whose loads rest at a replica inverter's trip, with a 4-bit trim DAC: 80 mV delay 336 ps at tt, 446 to 451 ps at ss and 478 to 513 ps at ss, -40 C, 1.14 V, change from 630 to 80 mV 122 to 165 ps, single-input split 10 to 24 ps, 3.2 to 3.3 pJ a symbol at ff; the offset rows met after the trim at tt, ss and ff (-9.2 to 5.8 mV), wake under 1.5 ns, 14 fF of input (comparator and offset benches, signoff sim at every corner, the crossings and sf and fs, 20 versions) | the conversion from CML levels through an inverter resting near its trip costs 90 to 110 ps at tt, because a fanout-of-three lv inverter takes 50 ps at tt and 63 to 72 ps at cold ss; each nmos stage adds 25 to 50 ps with 15 to 25 fF a node at a gain of 2.1 to 2.4, so 80 mV never limits the chain; the input tail follows the higher input by 0.15 V and moves its bias line | not adopted; attempt 3 stays |
| comparator | attempt 6b, each wire into two rppd dividers (0.45 of the wire, toward vdd into an nmos pair and toward ground into a pmos pair folded through cascodes into shared 3 kohm loads), an nmos gain stage, a mirror stage and two inverters, with a 4-bit trim DAC: 80 mV delay 382 to 546 ps and change from 630 to 80 mV 184 to 235 ps at every corner and crossing; single-input split 0.4 to 4.5 ps, offset within -9.5 to 3.4 mV after the trim at tt, ss and ff and within 0.4 mV of itself from 0.36 to 0.84 V untrimmed, 1.6 to 3.0 pJ, 16 fF of input (comparator and offset benches, signoff sim at every corner, the crossings and sf and fs, seven versions) | 36 mV reaches the pairs for 80 mV at the wire, and within the 3 pJ row each resistor-loaded stage reaches about 7 GHz of gain-bandwidth (stage poles 1.9 to 3.4 GHz in an AC deck), so the gain to the mirror stage is about 1.4 at 80 mV; a faster version owed its speed to divider peaking (edge gain 0.69 against 0.45), which gives a false edge | not adopted; the complementary sum that cancels the split is kept for a later attempt |
| comparator | attempt 3 with a 4-bit trim DAC on its inp-side diodes (legs ratioed to the tails' reference): 80 mV delay 3 ps longer at tt (159, 161 and 207 ps at the three common modes); after the search the offset at 0.60 V is within -3.9 to 1.1 mV (mean and 3 sigma of 20 samples at tt, ss and ff), but -24.2 to 34.9 mV at 0.36 V and -34.8 to 7.3 mV at 0.84 V (comparator and offset benches, signoff sim at tt, ss and ff) | the offset of attempt 3 moves with common mode by about +9 mV at 0.36 V and -12 mV at 0.84 V without mismatch, and mismatch in its mirrors moves it differently at each common mode, so a code found at 0.60 V cannot hold the other two | adopted, because it meets the 0.60 V row and closes the trim loop from the logic to the transistors; the 0.36 and 0.84 V rows stay pending |
| comparator offset bench | the first trim search gave codes of -4.37 and -0.25 steps (offset bench, signoff sim at tt, three samples) | in an ngspice control block, > inside let is taken as output redirection, so the comparison returned its left side; a search by op and alter had also lost its vectors, which belong to the plot of the analysis that made them | the five trim bits come from one level source through behavioural sources, one DC sweep of the level reads every code, and the low reads are counted with lt |
| comparator offset bench | with the trim search read by a measure of the level at which the output crossed half supply, the samples whose search ended at an end code gave no figure at all, "the measure lcross found nothing" (offset bench with the planted trim fault, signoff sim at tt, four samples) | a sweep that never crosses leaves the measure empty, so an offset beyond the trim's range would have stopped the run instead of being measured | the search counts the codes that read low, so an end code is kept and reported and the sample's offsets are still swept |
| lane | the rising pair (B rising against A falling) came 10.9 to 20.7 ps early against the falling pair after training on b_long_2cm (sign-off run of 50337df) and 13.8 and 20.6 ps on ac_long at tt and ss; taken apart stage by stage on the training pattern at the trained codes (whole lane with a probe at each stage, run by hand at tt, ss and ff on b_long_2cm and at tt and ss on ac_long), the serializers gave -2.7 to +2.8 ps, the delay lines -1.3 to +1.8 ps, the drivers -9.4 to -18.8 ps, the channel and termination -0.2 to +3.0 ps and the comparators -1.3 to -7.0 ps | each driver's full-swing rise came 4.4 to 9.4 ps before its fall, because the delay line's output falls more slowly than it rises (75 against 62 ps, 20 to 80 %, at tt) and the driver's first inverter, at p/n 2, turned that into delay; the driver bench drove it with ideal 40 ps edges, where the same driver stayed within 1.7 ps, and on those edges a short deck of drivers, channel and comparators gave -2.3 ps where the delay line's recorded edges gave -8.4 ps | the driver bench drives the driver from a delay line at code 0, as the lane does, and the first inverter's p/n went from 2 to 2.24 (4.68/2.09 um); the split at the trained codes became -1.8 to +1.5 ps on b_long_2cm and -3.9 to -1.2 ps on ac_long (same hand runs with p/n 2.26) |
| driver | p/n 3 and 4 in the first inverter (5.4/1.8 and 5.8/1.45 um) moved the full-swing rise 20 and 37 ps late at tt (driver bench with the delay line as source, tt, ss and ff) | the weaker nmos slows the inverter's fall into the 17 um of the next stage as well as raising its threshold, so the balance moves about 5 ps for 0.3 um of pmos and 0.12 um of nmos | interpolated to 4.68/2.09 um |
| model | after the driver's change the model's skew at the lane's codes and trims was 2.92, 6.95 and 1.92 ps from the transistors' on b_long_2cm and 5.51, 6.85 and 2.25 ps on ac_long at tt, ss and ff (lane and lane_ac benches run by hand); at ss on b_long_2cm the model split the pairs by +9.3 ps where the lane split them by -1.8 ps | taken apart in the model (each block's rise and fall set equal in turn) and in the lane (probes at each stage), the model's comparator term is +5.1 ps against -0.3 ps, its serializer term 1.6 ps and its driver term 2.8 ps above the lane's, and its channel term agrees within 0.2 ps; the comparator bench's single-input cases drive one comparator from 125 ps ramps against a held mid, and in the lane's front end (pads, Y termination, three comparators on shared wires, the lane's swing; hand runs) the same comparators gave +4.0, -2.1 and -5.4 ps at ss, tt and ff where the lane gave -0.3 to -0.8, -4.0 to -5.4 and -6.1 to -7.1 ps | first attempt, not adopted: the comparator bench's single-input cases loaded by a clock recovery and a phase detector as in the receiver, with both outputs rising together as on the training pattern, gave +3.6, -2.2 and -6.0 ps at ss, tt and ff (comparator bench by hand at tt, ss and ff), about 1.5 ps of the 5.4 ps at ss, and brought the ff single-input split to 5.97 ps against its 6 ps row; the model's rows stay open |
| delay_line | rise-to-fall of 3.15 ps with ss devices against bcs passives at -40 C (crossings configuration in the sign-off run of a clean clone of 4cea008, stopped after that configuration) | the drivers' first inverter, which is the line's load, went from p/n 2 to 2.24 in the same change, and the line's output edges at that crossing moved with it | none yet; listed in signoff/pending |
| split bench | the split bench's pair split with the wires aligned (-1.82, -5.20 and -2.45 ps at tt, ss and ff) stood 2.1, 3.4 and 0.8 ps from the lane's after training on b_long_2cm (+0.27, -1.84 and -1.70 ps, rising less falling pair; sign-off run of a clean clone of 22d5c28) | the lane reads its pairs from the third UI after the held first state, and the first pairs after the hold still carry it: at ss the first rising pair reads +0.2 ps and the first falling pair -6.5 ps, where the pairs that follow settle at -6.4 and -2.8 ps; the bench reads four periods of the pattern after the serializers have run it from power-up | the lane bench also prints its pairs from the fourth transition after the hold on (skew_steady_rise_ps, skew_steady_fall_ps, split_steady_ps); read with that window from the comparator outputs that the sign-off run of 2f2110a saved, the lane's split is -0.77, -3.76 and -2.34 ps at tt, ss and ff, within 1.05, 1.44 and 0.11 ps of the bench. The lane's skew rows keep the whole window |
| model | attempt 2 on the model's agreement with the lane (3 ps): the comparator's pair terms on the training pattern taken from the split bench with the wires aligned, in place of the comparator bench's single-input cases. With both terms (rise -25.9 and fall -20.5 ps at tt, -33.2 and -30.5 ps at ss, -18.8 and -12.7 ps at ff) the model's skew moved 3 to 5 ps late and missed by up to 8.6 ps; with the split alone taken (the model's mean kept) it missed by 3.45, 3.23, 3.09 and 2.99 ps on ac_long at tt, b_long_2cm at ss and ac_long at ss and met 3 ps elsewhere (model evaluated by hand on the block figures, codes and trims of each lane bench of the sign-off run of 2f2110a) | on the aligned pattern B and A move at once at the pads, 16 to 28 ps apart, and the comparators' share of the split there (-5.4, -2.6 and -6.1 ps) is not what one input moving alone gives (-1.3, +5.1 and -5.3 ps); the model's own skew at the pads is not the bench's, so the bench's whole comparator terms do not fit the model's other terms | not adopted: the split bench would enter every model measurement (about 300 CPU s a corner) for a row that it does not meet; listed in signoff/pending |
| model | attempt 3: the comparator's and the drivers' shares of the split both taken from the split bench (means kept), and in a second version the serializers' and delay lines' as well. The first missed by 4.58 ps on ac_long at tt (falling pair) and met 3 ps on b_long_2cm at every corner (at most 2.52 ps) and on ac_long at ss and ff (at most 2.49 ps); the second missed by 4.87 and 3.06 ps on ac_long at tt and ss (evaluated as attempt 2) | the split bench runs b_long_2cm only, and on ac_long the model's split at tt is 2 ps wider than on b_long_2cm where the lane's is about the same, so the channel's own share differs between the model and the lane | not adopted, for the reason of attempt 2; three attempts are recorded and the row stays in signoff/pending |
| model | attempt 4: the comparator bench's single-input cases ramped in 300 ps (about 180 ps from 20 to 80 %, the edge that the model gives the receive pads on b_long_2cm at tt and ss) in place of 125 ps (75 ps from 20 to 80 %). The comparators' share of the split then came within 0.5 ps of the split bench's in-situ figures (-5.81, -2.96 and -6.56 ps at tt, ss and ff against -5.38, -2.64 and -6.08 ps), but the model's skew moved 3 to 7 ps late on the falling pair and missed by up to 6.26 ps at ss and 3.48 ps at ff, and the single-input split row read 6.56 ps at ff against 6 ps (comparator bench by hand at tt, ss and ff; model evaluated as attempt 2) | once the comparators' split is right, the transmit side's terms in the model (drivers, serializers and the channel's share, 6.8 ps of split above the split bench's at ss) no longer cancel it; the slower edge also shows the comparators' own single-input split at ff | not adopted; the bench's ramp and the model's transmit-side terms are to be taken up together, and the row stays in signoff/pending |
| delay_line | three attempts on the rise-to-fall at sf and fs (3 ps; 4.30 and 5.35 ps on the schematic line with the serializer as source and the drivers as load, 4.69 and 5.83 ps extracted), none within 3 ps at both: attempt 1, the first restorer at 0.48/0.22 um, gave 8.48 and 11.71 ps and about 11 ps at tt, ss and ff; attempt 2, a gate load equal to the output inverter's on each output restorer, gave 5.47 and 5.08 ps and about 5 ps at every locked corner with 35 ps more delay; attempt 3, the first restorer at 0.745/0.29 um, gave 1.53 and 4.70 ps but 2.66 ps at tt and 6.19 ps at ss (delay bench on the schematic line at sf, fs, tt, ss and ff, signoff sim by hand with the layout lines left out; the step rows moved by under 0.2 ps) | probed node by node at code 0, the output restorer cancels the fourth stage's restorer exactly (19.6 ps each between sf and fs, opposite), but three mid inverters switch on their pmos for a rising input against two on their nmos, which leaves one mid inverter's process shift (about -17.9 ps from sf to fs) for the first restorer to offset, and that restorer, strong and driven by the serializer's sharp edge, moves only +9.4 ps; weakening it lengthens its delay most at hot ss, where its own imbalance then grows | none adopted; a first restorer near 0.73/0.30 um, fitted to the three attempts, would leave about 2.9 to 3.3 ps on the extraction with no margin and needs the layout script, the driver bench and the lane's split checked again; listed in signoff/pending |
| link deskew | with deskew_fail raised when a trio's first pair arrives 4 word clocks after the first trio's, skews of 33 to 38 UI went unflagged in some cases (428 of 512 flagged at 32 UI, 511 at 38 UI, all from 39 UI; none up to 17 UI), where the architecture asks for a flag beyond 32 UI and none within 16 UI (test_link_deskew sweep over both trios' receive phases and eight places against the word clock) | a trio's first pair leaves its receive gearbox at the end of the receive word that holds its last symbol, 0 to 7 UI after that symbol, and the word clock samples the arrival with 8 UI of resolution, so 15 UI of spread fill the whole band between 16 and 32 UI | first attempt, not yet mended; timing each trio's first pair in UI (its slot within the receive word and clk312 in place of the word clock) would remove the word's phase and halve the sampling |
| flow | the flow stopped in synthesis once the word mapper and demapper were in trio_logic (flow run of a working copy with word mode) | Yosys reads the mapper's and demapper's byte tables as ROMs of up to 8,704 bits, and the flow refuses memories above its default of 4,096 bits | SYNTH_MEMORY_MAX_BITS = 8704 in flow/config.mk, so the tables are mapped to gates like any other logic |
| word receiver | before placement the word-mode receive paths missed rx_clk312 by up to 1.5 ns (flow of a working copy with word mode, slow library) | the receive gearbox's shift and merge, the demapper's three-share sum and the word checker's compare and count each sat in one cycle of about 2.56 ns, and synthesis builds each add as a ripple carry of about 0.25 ns a bit | the gearbox, demapper, checker and code counter pipelined (doc/logic.md section 12), every unit still taking a word every second cycle |
| word receiver | after a wake a pair made of the held states of idle left rx_words at the sync point (tb/trio_ports_tb.sv) | the framing of an older sync word was still running when the receiver was enabled again, so it put out the flips and held states framed by it | pairs leave only from a framing that started while the receiver was enabled, and only while it stays enabled |
| logic bench | the first whole logic bench run with the link cases stopped with a KeyError in tb/run_logic.py (logic bench run by hand) | a link record was named with the suffix _summary, which run_logic.py reads as the training summary of a case | the record renamed link_skew_range |
| model | the logic found comparator trims of -2 steps on the model at ss, -40 C, 1.14 V, where the chip's own search, with every wire at the drivers' mid level (0.567 V there), ends at 0 | the model took the comparator's offset at 0.60 V of common mode (-6.65 mV) and one linear step over the whole range (2.7 mV), but at half the supply the offset is -3.25 mV and the first step either side is 3.3 mV (offset bench at every trim level, hand run at that crossing) | the offset bench takes the untrimmed offset, the search and the offset at every trim level at half the supply, and the model takes that curve (comparator.trim_curve_mv) in place of the linear step |
| cdr | with the trims of the row above, the lane at ss, -40 C, 1.14 V made 6 symbol errors in 127 on b_long_2cm (codes 6, 0, zq 5, 5); each was a falling comparator edge that crossed vdd/2 192 to 207 ps before rclk, while every edge 219 ps or more before rclk was taken (lane deck run by hand; the receiver alone, driven by the recorded pad voltages, gave the same samples within 1 ps) | the comparators' falling edges there take about 320 ps from 1.1 to 0.1 V, and the sampling flop's master turned its pmos pass gate off on rclk, one inverter before its nmos gate on ckb, so a rising master node (a falling comparator edge) needed about 40 ps more set-up than a falling one; the cdr bench measured set-up with 40 ps edges through 250 ohm (80 ps at that crossing), where comparator edges ask 228 ps for a falling edge and 141 ps for a rising one | the master's pmos gate on ckd, an inverter of ckb, at 0.8 um, and the flop's input buffer at p/n 4 (1.2/0.3 um): with comparator edges 141 ps of set-up falling and 173 ps rising at that crossing, and the replayed receiver took every sample; the pmos gate alone gave 190 and 136 ps, and a buffer at 1.4/0.3 um the same samples as 1.2/0.3 um. The cdr bench takes set-up and hold from comparators since |
| lane | in a clean-clone sign-off run of cff35b2 the lane bench at ss stopped with "unknown subckt ... tx_lane" in its read at codes 0 | the read at codes 0 and the PRBS run start side by side, and each rewrote tx_lane_metered.sp and rx_lane_metered.sp before its deck, so one ngspice could read a file that the other run had just truncated | the metered levels are written once, when the lane's run folder is set up, before either run starts, and no run rewrites them (scripts/lane.py, tests/test_lane.py) |
