* ==============================================================================
* rx_lane.sp   receiver of the trio: termination, comparators, clock and data
* ==============================================================================

.subckt rx_lane a b c en rst half
+ trim_ab0 trim_ab1 trim_ab2 trim_ab3 trim_ab4
+ trim_bc0 trim_bc1 trim_bc2 trim_bc3 trim_bc4
+ trim_ca0 trim_ca1 trim_ca2 trim_ca3 trim_ca4
+ ab bc ca rclk late_rise late_fall
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 clk312
+ vdd vss

* ------------------------------------------------------------------------------
* Pads and Y termination
* ------------------------------------------------------------------------------
Xpad_a  a  ra  vdd vss  pad
Xpad_b  b  rb  vdd vss  pad
Xpad_c  c  rc  vdd vss  pad
Xterm   ra rb rc  ctr  vss  rx_term

* ------------------------------------------------------------------------------
* Wire-pair comparators
* ------------------------------------------------------------------------------
* Trim bits 0 to 3 are the magnitude and bit 4 the sign
Xcmp_ab  ra rb  en  trim_ab0 trim_ab1 trim_ab2 trim_ab3 trim_ab4  ab  vdd vss  comparator
Xcmp_bc  rb rc  en  trim_bc0 trim_bc1 trim_bc2 trim_bc3 trim_bc4  bc  vdd vss  comparator
Xcmp_ca  rc ra  en  trim_ca0 trim_ca1 trim_ca2 trim_ca3 trim_ca4  ca  vdd vss  comparator

* Comparator outputs to clock recovery and phase detector (estimated)
Xw_ab  ab  vss  cparasitic c=10f                   $ 120 um of Metal2
Xw_bc  bc  vss  cparasitic c=10f
Xw_ca  ca  vss  cparasitic c=10f

* ------------------------------------------------------------------------------
* Clock recovery, deserializer and phase detector
* ------------------------------------------------------------------------------
Xcdr  ab bc ca  en  rclk  sab sbc sca  vdd vss  cdr
Xdes  sab sbc sca  rclk  rst  q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11  clk312  vdd vss  deserializer
Xpd   bc ca  en half  late_rise late_fall  vdd vss  phase_detector

* Sampled streams and clock to the deserializer (estimated)
Xw_sab   sab   vss  cparasitic c=5f
Xw_sbc   sbc   vss  cparasitic c=5f
Xw_sca   sca   vss  cparasitic c=5f
Xw_rclk  rclk  vss  cparasitic c=10f
.ends rx_lane
