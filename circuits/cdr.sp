* ==============================================================================
* cdr.sp   symbol clock recovery with edge mask and sampling flops
* ==============================================================================

.subckt cdr ab bc ca en rclk sab sbc sca vdd vss

* ------------------------------------------------------------------------------
* Sampling flop
* ------------------------------------------------------------------------------
* Positive-edge master-slave flop with transmission gates. It takes the
* buffered, inverted comparator output, which keeps the comparator load within
* its budget, and returns the complement.
* The master's pmos gate closes on ckd, the inverse of ckb, so that it turns
* off with its nmos gate rather than one inverter earlier. With ck on it, a
* rising master node, which is a falling comparator edge, needed about 40 ps
* more set-up at ss, -40 C, 1.14 V, and the comparators' slow falling edges
* were missed there.

.subckt cdr_flop d ck ckb ckd qn vdd vss

* Master, open while ck is low
XM1   d    ckb  m1   vss  sg13_lv_nmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u   $ 25 ps into the master node
XM2   d    ckd  m1   vdd  sg13_lv_pmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ twice the nmos, for the rising master node
XM3   m2   m1   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ drives the slave gate and the slave node through it
XM4   m2   m1   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM5   m3   m2   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak keeper, loses to the input gate
XM6   m3   m2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM7   m3   ck   m1   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ keeper gate, minimum
XM8   m3   ckb  m1   vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Slave, open while ck is high
XM9   m2   ck   s1   vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ 20 ps into the slave node and output stage
XM10  m2   ckb  s1   vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM11  s2   s1   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ drives the keeper and output stage
XM12  s2   s1   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM13  s3   s2   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak keeper
XM14  s3   s2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM15  s3   ckb  s1   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ keeper gate, minimum
XM16  s3   ck   s1   vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Output
XM17  qn   s2   vdd  vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 40 ps edge into 8 fF and wire
XM18  qn   s2   vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cdr_flop

* ------------------------------------------------------------------------------
* Input buffer, reference latch and mismatch legs, one per comparator
* ------------------------------------------------------------------------------
* The latch follows the inverted input while the mask is active and holds it
* while armed. Either leg pulls go low when the input differs from the held
* value, so the first edge of a symbol reaches go through one gate.

.subckt cdr_edge x mask maskb go en enb xf vdd vss

* Input buffers
XM1   xb   x    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ 1.6 fF of the 8 fF input budget
XM2   xb   x    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XM17  xf   x    vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ own buffer for the sampling flop, 1.4 fF
XM18  xf   x    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ p/n 4 favours falling comparator edges, the later ones at cold ss

* Reference latch, also open while en is low
XM3   xb   mask  r1   vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u   $ follows within 40 ps of an edge in the mask
XM4   xb   maskb r1   vdd  sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XM5   r2   r1    vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ drives the falling-edge leg
XM6   r2   r1    vss  vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM7   r3   r2    vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak keeper
XM8   r3   r2    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM9   r3   maskb r1   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ keeper gate, minimum
XM10  r3   mask  r1   vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM15  xb   enb   r1   vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ static, size free
XM16  xb   en    r1   vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Mismatch legs, rising x with r1 high and falling x with r2 high
XM11  go   x    n1   vss  sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ 4 fF of the input budget, input next to go
XM12  n1   r1   vss  vss  sg13_lv_nmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XM13  go   xb   n2   vss  sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ strong, makes up for the input inverter
XM14  n2   r2   vss  vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cdr_edge

* ------------------------------------------------------------------------------
* Edge detection and mask latch
* ------------------------------------------------------------------------------
* go is a ratioed NOR of the six mismatch legs, held low by mask until rclk
* rises.

X1    ab   mask maskb go   en   enb  xab  vdd  vss  cdr_edge
X2    bc   mask maskb go   en   enb  xbc  vdd  vss  cdr_edge
X3    ca   mask maskb go   en   enb  xca  vdd  vss  cdr_edge

XM1   go    mask vdd  vdd  sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u   $ keeps go high when armed, a leg wins by 8 to 1
XM2   go    mask vss  vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u   $ holds go low for the mask
XM3   go    ckb  vdd  vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   $ raises go while rclk is high, beats XM2
XM4   mask  rclk vss  vss  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ reset input, weak so that the mask covers the delay
XM5   mask  enb  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ held in reset while en is low
XM6   mask  go   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XM7   q1    rclk vdd  vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   $ two in series, 40 ps into the latches
XM8   mask  go   q1   vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XM9   maskb mask vdd  vdd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ 25 ps into the latches
XM10  maskb mask vss  vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Delay timer
* ------------------------------------------------------------------------------
* The timing node is held high while armed and discharges through the resistor
* into go once go falls, so the timer starts with no gate in between. The
* resistor is rppd, which moves 10 % over the res corners and little with
* temperature, and the capacitance is mostly nMOS gate oxide, which the cap
* corner does not move.
* The trip stage is ratioed. Its pull-up is switched on by go for the whole
* timing phase and its pull-down follows the timing node, so it trips where
* the pull-down's current falls to the pull-up's, near 0.73 V at every corner
* rather than at a fixed fraction of the supply. At 1.14 V that point sits
* higher on the ramp, which shortens the RC part where the gates around the
* timer are slow, and the fully driven pull-up gives a fast edge however slow
* the ramp is. The delay spreads 1.3 from ff to ss over every crossing of
* temperature and supply, against 1.5 with a plain inverter as trip stage and
* 1.9 with an rhigh resistor, which moves 25 % over its corners and rises 15 %
* at -40 C, where these gates are also slowest.
* The node is restored once the trip has passed the second clock stage, which
* makes rclk a self-timed pulse. The restore switch is kept small, so that the
* pulse lasts until the mask has been reset. An edge that arrives after the
* mask ends but while rclk is still high holds go low. The restore switch
* still wins against the resistor, rclk falls and the edge starts a fresh
* cycle, so its clock comes up to one rclk width late.

XM11  tnode mask  vdd  vdd   sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 4 kohm keeper, weak so that the resistor moves the node at once
XM21  tnode t2    vdd  vdd   sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u   $ small, so that rclk stays high until the mask is reset; 3 um gave 110 ps at ff and a half-reset mask
XR1   tnode go    vss  rppd  w=0.5u       l=17.5u b=0                                             $ 9 kohm, sets the RC part of the delay
XM12  vss   tnode vss  vss   sg13_lv_nmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   $ 25 fF in inversion above 0.4 V
XM22  tnode vss   vdd  vdd   sg13_lv_pmos w=0.15u l=10u   as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ 15 fF more as pMOS channel, spread 1.49 against 1.50 as nMOS oxide
XM13  tnode t1    c1   vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ regenerative pull-down from the trip until ckb falls
XM14  c1    ckb   vss  vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* Trip stage
XM17  t1    go    vdd  vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   $ on for the timing phase, loses to the pull-down above trip
XM18  t1    tnode vss  vss   sg13_lv_nmos w=3u    l=0.13u as=1.02p  ad=1.02p  ps=6.68u pd=6.68u   $ 3 to 1 over the pull-up, trip near 0.73 V

* ------------------------------------------------------------------------------
* Clock driver
* ------------------------------------------------------------------------------
* While en is low the mask is held in reset and the reference latches follow
* their inputs, so rclk stays low and the loop has one defined start.

XM15  enb  en    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u    $ static, size free
XM16  enb  en    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM25  t2   t1    vdd  vdd  sg13_lv_pmos w=5u   l=0.13u as=1.7p   ad=1.7p   ps=10.68u pd=10.68u   $ FO 4 into the clock driver and restore switch
XM26  t2   t1    vss  vss  sg13_lv_nmos w=2.5u l=0.13u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XM27  rclk t2    vdd  vdd  sg13_lv_pmos w=8u   l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   $ 35 ps edge into 20 fF, three flops and wire
XM28  rclk t2    vss  vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM19  ckb  rclk  vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u  pd=5.48u    $ 25 ps into three flops and the restore switch
XM20  ckb  rclk  vss  vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u  pd=3.08u
XM29  ckd  ckb   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u    $ three master pmos gates
XM30  ckd  ckb   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Sampling flops
* ------------------------------------------------------------------------------

X4    xab  rclk ckb  ckd  sab  vdd  vss  cdr_flop
X5    xbc  rclk ckb  ckd  sbc  vdd  vss  cdr_flop
X6    xca  rclk ckb  ckd  sca  vdd  vss  cdr_flop

* Wire loads (estimated)
XC1   mask vss  cparasitic c=3f   $ 40 um to the three latches
XC2   go   vss  cparasitic c=3f   $ 40 um to the legs and timer
XC3   ckb  vss  cparasitic c=3f   $ 40 um to the sampling flops
XC6   ckd  vss  cparasitic c=3f   $ 40 um to the sampling flops
XC5   t2   vss  cparasitic c=1f   $ 10 um to the clock driver
XC4   rclk vss  cparasitic c=6f   $ 40 um to the sampling flops and 50 um to the block edge
.ends cdr
