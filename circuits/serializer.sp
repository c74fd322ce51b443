* ==============================================================================
* serializer.sp   4:1 serializer on four quarter-rate clock phases
* ==============================================================================

.subckt serializer d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss

* ------------------------------------------------------------------------------
* Retiming flop
* ------------------------------------------------------------------------------
* Static master-slave flop on the rising edge of cp (cn is its complement)
.subckt flop d q cn cp vdd vss

* Input inverter
XM1   d_inv             d                 vdd         vdd sg13_lv_pmos w=0.6u   l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  $ d pin about 1.8 fF against 5 fF
XM2   d_inv             d                 vss         vss sg13_lv_nmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* Master, open while the clock is low
XM3   d_inv             cn                master      vss sg13_lv_nmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ master settles inside the 33 ps set-up
XM4   d_inv             cp                master      vdd sg13_lv_pmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM5   master_inv        master            vdd         vdd sg13_lv_pmos w=0.6u   l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  $ slave node and keeper, about 3 fF
XM6   master_inv        master            vss         vss sg13_lv_nmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM7   master_hold       master_inv        vdd         vdd sg13_lv_pmos w=0.15u  l=0.13u ng=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ clocked keeper, minimum size
XM8   master            cn                master_hold vdd sg13_lv_pmos w=0.15u  l=0.13u ng=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XM9   master            cp                master_foot vss sg13_lv_nmos w=0.15u  l=0.13u ng=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XM10  master_foot       master_inv        vss         vss sg13_lv_nmos w=0.15u  l=0.13u ng=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* Slave, open while the clock is high
XM11  master_inv        cp                slave       vss sg13_lv_nmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM12  master_inv        cn                slave       vdd sg13_lv_pmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM13  slave_inv         slave             vdd         vdd sg13_lv_pmos w=0.6u   l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XM14  slave_inv         slave             vss         vss sg13_lv_nmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM15  slave_hold        slave_inv         vdd         vdd sg13_lv_pmos w=0.15u  l=0.13u ng=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ clocked keeper, minimum size
XM16  slave             cp                slave_hold  vdd sg13_lv_pmos w=0.15u  l=0.13u ng=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XM17  slave             cn                slave_foot  vss sg13_lv_nmos w=0.15u  l=0.13u ng=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XM18  slave_foot        slave_inv         vss         vss sg13_lv_nmos w=0.15u  l=0.13u ng=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* Output inverter
XM19  q                 slave_inv         vdd         vdd sg13_lv_pmos w=0.8u   l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u  $ bit inputs of a NAND3 and a NOR3, about 7 fF
XM20  q                 slave_inv         vss         vss sg13_lv_nmos w=0.4u   l=0.13u ng=1 as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
.ends flop

* ------------------------------------------------------------------------------
* Slot gates
* ------------------------------------------------------------------------------
* Each slot drives the merge both ways while it is open: the NAND3 pulls its
* merge PMOS on for a 1 and the NOR3 pulls its merge NMOS on for a 0. Both
* output edges then start at a slot opening, through a 3-high stack, one merge
* device and the two inverters, the two paths being mirror images.
*
* The clocks sit at the top of each stack and the bit at the bottom. With the
* bit at the top, the node under it was precharged one threshold below the
* rail, and the NMOS edge moved 3 ps against the PMOS edge from tt to ff
* (2 ps with the clocks at the top). With the bit at 0, the stack nodes left
* floating share charge with a slot output that its bit device holds.
*
* The two edges are balanced as whole paths, not stage by stage. Balanced
* stage by stage, the falling edge lost about 3 % of the delay against the
* rising one from ff to ss, because the PMOS stack slows more than the NMOS
* stack and the merge NMOS follows its slow edge. The rising merge is
* therefore slow (0.72 um PMOS), the falling edge fights the old merge PMOS
* for about 15 ps, and the first inverter's NMOS takes the difference back at
* tt. Both edges then move alike over process, and supply is what is left.
.subckt nand3 open close data y vdd vss
XM1   y                 open              vdd         vdd sg13_lv_pmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ holds the output only, off the edge path
XM2   y                 close             vdd         vdd sg13_lv_pmos w=0.75u  l=0.13u ng=1 as=0.255p  ad=0.255p  ps=2.18u  pd=2.18u  $ lets the merge PMOS go 15 ps after the next slot's stack, see above
XM3   y                 data              vdd         vdd sg13_lv_pmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM4   y                 open              stack1      vss sg13_lv_nmos w=1.08u  l=0.13u ng=1 as=0.3672p ad=0.3672p ps=2.84u  pd=2.84u  $ rising slot edge, 32 ps at tt
XM5   stack1            close             stack2      vss sg13_lv_nmos w=1.08u  l=0.13u ng=1 as=0.3672p ad=0.3672p ps=2.84u  pd=2.84u
XM6   stack2            data              vss         vss sg13_lv_nmos w=1.08u  l=0.13u ng=1 as=0.3672p ad=0.3672p ps=2.84u  pd=2.84u
.ends nand3

.subckt nor3 open_n close_n data y vdd vss
XM1   y                 open_n            stack1      vdd sg13_lv_pmos w=2.4u   l=0.13u ng=1 as=0.816p  ad=0.816p  ps=5.48u  pd=5.48u  $ falling slot edge, 34 ps at tt, less drain and clock kick on y
XM2   stack1            close_n           stack2      vdd sg13_lv_pmos w=3.1u   l=0.13u ng=1 as=1.054p  ad=1.054p  ps=6.88u  pd=6.88u
XM3   stack2            data              vdd         vdd sg13_lv_pmos w=3.1u   l=0.13u ng=1 as=1.054p  ad=1.054p  ps=6.88u  pd=6.88u
XM4   y                 open_n            vss         vss sg13_lv_nmos w=0.2u   l=0.13u ng=1 as=0.068p  ad=0.068p  ps=1.08u  pd=1.08u  $ holds the output only, off the edge path
XM5   y                 close_n           vss         vss sg13_lv_nmos w=0.75u  l=0.13u ng=1 as=0.255p  ad=0.255p  ps=2.18u  pd=2.18u  $ lets the merge NMOS go as the next slot's stack switches, trimmed with the NAND3's
XM6   y                 data              vss         vss sg13_lv_nmos w=0.2u   l=0.13u ng=1 as=0.068p  ad=0.068p  ps=1.08u  pd=1.08u
.ends nor3

* ------------------------------------------------------------------------------
* Capture clocks
* ------------------------------------------------------------------------------
XM1   ck270_capture_inv ck270             vdd         vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  $ about 1.5 fF on the pin
XM2   ck270_capture_inv ck270             vss         vss sg13_lv_nmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM3   ck270_capture     ck270_capture_inv vdd         vdd sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  $ two flops and 30 um, about 6 fF
XM4   ck270_capture     ck270_capture_inv vss         vss sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u

XM5   ck90_capture_inv  ck90              vdd         vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XM6   ck90_capture_inv  ck90              vss         vss sg13_lv_nmos w=0.3u   l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM7   ck90_capture      ck90_capture_inv  vdd         vdd sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XM8   ck90_capture      ck90_capture_inv  vss         vss sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Retiming
* ------------------------------------------------------------------------------
Xflop0   d0 q0 ck270_capture_inv ck270_capture vdd vss flop
Xflop1   d1 q1 ck270_capture_inv ck270_capture vdd vss flop
Xflop2   d2 q2 ck90_capture_inv  ck90_capture  vdd vss flop
Xflop3   d3 q3 ck90_capture_inv  ck90_capture  vdd vss flop

* ------------------------------------------------------------------------------
* Slot gates
* ------------------------------------------------------------------------------
Xslot0_n   ck0   ck270 q0 slot0_n vdd vss nand3
Xslot1_n   ck90  ck0   q1 slot1_n vdd vss nand3
Xslot2_n   ck180 ck90  q2 slot2_n vdd vss nand3
Xslot3_n   ck270 ck180 q3 slot3_n vdd vss nand3

* The NOR3 of each slot takes the complements of its NAND3's clocks
Xslot0_p   ck180 ck90  q0 slot0_p vdd vss nor3
Xslot1_p   ck270 ck180 q1 slot1_p vdd vss nor3
Xslot2_p   ck0   ck270 q2 slot2_p vdd vss nor3
Xslot3_p   ck90  ck0   q3 slot3_p vdd vss nor3

* ------------------------------------------------------------------------------
* Merge
* ------------------------------------------------------------------------------
XM9   mux               slot0_n           vdd         vdd sg13_lv_pmos w=0.72u  l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u  pd=2.12u  $ slow rising merge, see the slot gates
XM10  mux               slot1_n           vdd         vdd sg13_lv_pmos w=0.72u  l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u  pd=2.12u
XM11  mux               slot2_n           vdd         vdd sg13_lv_pmos w=0.72u  l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u  pd=2.12u
XM12  mux               slot3_n           vdd         vdd sg13_lv_pmos w=0.72u  l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u  pd=2.12u
XM13  mux               slot0_p           vss         vss sg13_lv_nmos w=0.625u l=0.13u ng=1 as=0.2125p ad=0.2125p ps=1.93u  pd=1.93u  $ 48 ps at tt, follows the NOR3's slow edge at ss
XM14  mux               slot1_p           vss         vss sg13_lv_nmos w=0.625u l=0.13u ng=1 as=0.2125p ad=0.2125p ps=1.93u  pd=1.93u
XM15  mux               slot2_p           vss         vss sg13_lv_nmos w=0.625u l=0.13u ng=1 as=0.2125p ad=0.2125p ps=1.93u  pd=1.93u
XM16  mux               slot3_p           vss         vss sg13_lv_nmos w=0.625u l=0.13u ng=1 as=0.2125p ad=0.2125p ps=1.93u  pd=1.93u

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
XM17  mux_inv           mux               vdd         vdd sg13_lv_pmos w=1.02u  l=0.13u ng=1 as=0.3468p ad=0.3468p ps=2.72u  pd=2.72u  $ fanout of 2 into the last stage
XM18  mux_inv           mux               vss         vss sg13_lv_nmos w=0.965u l=0.13u ng=1 as=0.3281p ad=0.3281p ps=2.61u  pd=2.61u  $ takes back the slow rising merge, centres the corners
XM19  out               mux_inv           vdd         vdd sg13_lv_pmos w=2.38u  l=0.13u ng=1 as=0.8092p ad=0.8092p ps=5.44u  pd=5.44u  $ 36 ps edge (20-80 %) into 13 fF at tt
XM20  out               mux_inv           vss         vss sg13_lv_nmos w=1.43u  l=0.13u ng=1 as=0.4862p ad=0.4862p ps=3.54u  pd=3.54u  $ balanced against XM19 at tt

* Wire loads (estimated)
XC1      ck270_capture  vss  cparasitic c=2f        $ 30 um across two flops
XC2      ck90_capture   vss  cparasitic c=2f
XC3      slot0_n        vss  cparasitic c=1f        $ 15 um to the merge
XC4      slot1_n        vss  cparasitic c=1f
XC5      slot2_n        vss  cparasitic c=1f
XC6      slot3_n        vss  cparasitic c=1f
XC7      slot0_p        vss  cparasitic c=1f
XC8      slot1_p        vss  cparasitic c=1f
XC9      slot2_p        vss  cparasitic c=1f
XC10     slot3_p        vss  cparasitic c=1f
XC11     mux            vss  cparasitic c=1f        $ 15 um to the output buffer
XC12     out            vss  cparasitic c=1f        $ to the block edge
.ends serializer
