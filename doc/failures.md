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
