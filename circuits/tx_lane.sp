* ==============================================================================
* tx_lane.sp   transmitter of the trio: serializers, delay lines, drivers
* ==============================================================================

.subckt tx_lane
+ da1_0 da1_1 da1_2 da1_3
+ da2_0 da2_1 da2_2 da2_3
+ db1_0 db1_1 db1_2 db1_3
+ db2_0 db2_1 db2_2 db2_3
+ dc1_0 dc1_1 dc1_2 dc1_3
+ dc2_0 dc2_1 dc2_2 dc2_3
+ ck0 ck90 ck180 ck270
+ ac_code0 ac_code1 ac_code2 ac_code3 ac_code4
+ b_code0 b_code1 b_code2 b_code3 b_code4
+ en zq_p0 zq_p1 zq_p2 zq_n0 zq_n1 zq_n2
+ a b c vdd vss

* ------------------------------------------------------------------------------
* Serializers, d1 and d2 of each wire
* ------------------------------------------------------------------------------
Xser_a1  da1_0 da1_1 da1_2 da1_3  ck0 ck90 ck180 ck270  sa1  vdd vss  serializer
Xser_a2  da2_0 da2_1 da2_2 da2_3  ck0 ck90 ck180 ck270  sa2  vdd vss  serializer
Xser_b1  db1_0 db1_1 db1_2 db1_3  ck0 ck90 ck180 ck270  sb1  vdd vss  serializer
Xser_b2  db2_0 db2_1 db2_2 db2_3  ck0 ck90 ck180 ck270  sb2  vdd vss  serializer
Xser_c1  dc1_0 dc1_1 dc1_2 dc1_3  ck0 ck90 ck180 ck270  sc1  vdd vss  serializer
Xser_c2  dc2_0 dc2_1 dc2_2 dc2_3  ck0 ck90 ck180 ck270  sc2  vdd vss  serializer

* Serializer to delay line (estimated)
Xws_a1  sa1  vss  cparasitic c=5f              $ 60 um of Metal2
Xws_a2  sa2  vss  cparasitic c=5f
Xws_b1  sb1  vss  cparasitic c=5f
Xws_b2  sb2  vss  cparasitic c=5f
Xws_c1  sc1  vss  cparasitic c=5f
Xws_c2  sc2  vss  cparasitic c=5f

* ------------------------------------------------------------------------------
* Delay lines: wire B against wires A and C
* ------------------------------------------------------------------------------
Xdl_a   sa1 sa2  ac_code0 ac_code1 ac_code2 ac_code3 ac_code4  ta1 ta2  vdd vss  delay_line
Xdl_b   sb1 sb2  b_code0 b_code1 b_code2 b_code3 b_code4  tb1 tb2  vdd vss  delay_line
Xdl_c   sc1 sc2  ac_code0 ac_code1 ac_code2 ac_code3 ac_code4  tc1 tc2  vdd vss  delay_line

* Delay line to driver (estimated)
Xwt_a1  ta1  vss  cparasitic c=10f             $ 120 um of Metal2 into the driver
Xwt_a2  ta2  vss  cparasitic c=10f
Xwt_b1  tb1  vss  cparasitic c=10f
Xwt_b2  tb2  vss  cparasitic c=10f
Xwt_c1  tc1  vss  cparasitic c=10f
Xwt_c2  tc2  vss  cparasitic c=10f

* ------------------------------------------------------------------------------
* Drivers and pads
* ------------------------------------------------------------------------------
Xdrv_a  ta1 ta2  en zq_p0 zq_p1 zq_p2 zq_n0 zq_n1 zq_n2  core_a  vdd vss  driver
Xdrv_b  tb1 tb2  en zq_p0 zq_p1 zq_p2 zq_n0 zq_n1 zq_n2  core_b  vdd vss  driver
Xdrv_c  tc1 tc2  en zq_p0 zq_p1 zq_p2 zq_n0 zq_n1 zq_n2  core_c  vdd vss  driver
Xpad_a  a  core_a  vdd vss  pad
Xpad_b  b  core_b  vdd vss  pad
Xpad_c  c  core_c  vdd vss  pad
.ends tx_lane
