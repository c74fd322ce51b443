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
XM19  q                 slave_inv         vdd         vdd sg13_lv_pmos w=0.8u   l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u  $ one slot gate data input, about 3.5 fF
XM20  q                 slave_inv         vss         vss sg13_lv_nmos w=0.4u   l=0.13u ng=1 as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
.ends flop

* ------------------------------------------------------------------------------
* Slot gate
* ------------------------------------------------------------------------------
* NAND3 of the retimed bit, the opening clock and the closing clock. The bit
* sits at the top of the stack so that a 0 cuts the output off from the stack.
* With the bit at the bottom, the nodes it left charged shared charge with the
* output when the slot opened and moved the next edge by 1.5 ps.
.subckt nand3 open close data y vdd vss
XM1   y                 open              vdd         vdd sg13_lv_pmos w=0.72u  l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u  pd=2.12u  $ clock pin 7 to 7.5 fF with two slot gates
XM2   y                 close             vdd         vdd sg13_lv_pmos w=0.72u  l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u  pd=2.12u
XM3   y                 data              vdd         vdd sg13_lv_pmos w=0.72u  l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u  pd=2.12u
XM4   y                 data              stack1      vss sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  $ three in series, 66 ps into the NAND4 at tt
XM5   stack1            open              stack2      vss sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XM6   stack2            close             vss         vss sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
.ends nand3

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
* Slot gates, active low
* ------------------------------------------------------------------------------
Xslot0   ck0   ck270 q0 slot0_n vdd vss nand3
Xslot1   ck90  ck0   q1 slot1_n vdd vss nand3
Xslot2   ck180 ck90  q2 slot2_n vdd vss nand3
Xslot3   ck270 ck180 q3 slot3_n vdd vss nand3

* ------------------------------------------------------------------------------
* Merge
* ------------------------------------------------------------------------------
XM9   mux               slot0_n           vdd         vdd sg13_lv_pmos w=1.08u  l=0.13u ng=1 as=0.3672p ad=0.3672p ps=2.84u  pd=2.84u  $ 81 ps rise at tt, sets the rising output
XM10  mux               slot1_n           vdd         vdd sg13_lv_pmos w=1.08u  l=0.13u ng=1 as=0.3672p ad=0.3672p ps=2.84u  pd=2.84u
XM11  mux               slot2_n           vdd         vdd sg13_lv_pmos w=1.08u  l=0.13u ng=1 as=0.3672p ad=0.3672p ps=2.84u  pd=2.84u
XM12  mux               slot3_n           vdd         vdd sg13_lv_pmos w=1.08u  l=0.13u ng=1 as=0.3672p ad=0.3672p ps=2.84u  pd=2.84u

* The pull-down is four stacks with the inputs in rotated order, so that every
* slot sees each stack position once and no slot falls faster than another.
XM13  mux               slot0_n           chain1a     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u  $ four stacks act as one 4-high stack of 0.48u
XM14  chain1a           slot1_n           chain1b     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM15  chain1b           slot2_n           chain1c     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM16  chain1c           slot3_n           vss         vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM17  mux               slot1_n           chain2a     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM18  chain2a           slot2_n           chain2b     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM19  chain2b           slot3_n           chain2c     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM20  chain2c           slot0_n           vss         vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM21  mux               slot2_n           chain3a     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM22  chain3a           slot3_n           chain3b     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM23  chain3b           slot0_n           chain3c     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM24  chain3c           slot1_n           vss         vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM25  mux               slot3_n           chain4a     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM26  chain4a           slot0_n           chain4b     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM27  chain4b           slot1_n           chain4c     vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u
XM28  chain4c           slot2_n           vss         vss sg13_lv_nmos w=0.48u  l=0.13u ng=1 as=0.1632p ad=0.1632p ps=1.64u  pd=1.64u

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
* Each edge passes two NMOS and two PMOS transitions, so that rise and fall
* follow the corners together. The slot gate's stack still pushes the rise
* 2.8 ps later at ff than the scaling predicts, so the last PMOS is trimmed for a
* rise about 1 ps ahead of the fall at tt, which centres tt, ss and ff.
XM29  mux_inv           mux               vdd         vdd sg13_lv_pmos w=1.1u   l=0.13u ng=1 as=0.374p  ad=0.374p  ps=2.88u  pd=2.88u  $ fanout of 2 into the last stage
XM30  mux_inv           mux               vss         vss sg13_lv_nmos w=0.65u  l=0.13u ng=1 as=0.221p  ad=0.221p  ps=1.98u  pd=1.98u
XM31  out               mux_inv           vdd         vdd sg13_lv_pmos w=2.38u  l=0.13u ng=1 as=0.8092p ad=0.8092p ps=5.44u  pd=5.44u  $ trims rise against fall, about 13 ps per um at tt
XM32  out               mux_inv           vss         vss sg13_lv_nmos w=1.45u  l=0.13u ng=1 as=0.493p  ad=0.493p  ps=3.58u  pd=3.58u  $ 36 ps edge (20-80 %) into 13 fF at tt

* Wire loads (estimated)
XC1      ck270_capture  vss  cparasitic c=2f        $ 30 um across two flops
XC2      ck90_capture   vss  cparasitic c=2f
XC3      slot0_n        vss  cparasitic c=1f        $ 15 um to the merge gate
XC4      slot1_n        vss  cparasitic c=1f
XC5      slot2_n        vss  cparasitic c=1f
XC6      slot3_n        vss  cparasitic c=1f
XC7      mux            vss  cparasitic c=1f        $ 15 um to the output buffer
XC8      out            vss  cparasitic c=1f        $ to the block edge
.ends serializer
