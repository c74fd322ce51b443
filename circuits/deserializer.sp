* ==============================================================================
* deserializer.sp   1:4 deserializer of the three sampled streams
* ==============================================================================

.subckt deserializer sab sbc sca rclk rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ clk312 vdd vss

* ------------------------------------------------------------------------------
* Flip-flops
* ------------------------------------------------------------------------------
* Master-slave flop with transmission gates, rising edge of ck. Wired with ck
* and ckb swapped it takes the falling edge.

.subckt deserializer_flop d ck ckb q vdd vss
XM1   d    ckb  m1   vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 20 ps into the master node
XM2   d    ck   m1   vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3   m2   m1   vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ drives the slave gate and keeper
XM4   m2   m1   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5   m3   m2   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak keeper, loses to the input gate
XM6   m3   m2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM7   m3   ck   m1   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ keeper gate, minimum
XM8   m3   ckb  m1   vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM9   m2   ck   s1   vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ 20 ps into the slave node and output stage
XM10  m2   ckb  s1   vdd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM11  s2   s1   vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ drives the keeper
XM12  s2   s1   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM13  s3   s2   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak keeper
XM14  s3   s2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM15  s3   ckb  s1   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ keeper gate, minimum
XM16  s3   ck   s1   vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM17  q    s1   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ 40 ps edge into 5 fF and wire
XM18  q    s1   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
.ends deserializer_flop

* Flop with asynchronous reset to 0. The master inverter is a NAND and the
* slave inverter a NOR, so reset forces both latches whatever the clock.

.subckt deserializer_flop_reset d ck ckb rst rstb q vdd vss
XM1   d    ckb  m1   vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 20 ps into the master node
XM2   d    ck   m1   vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3   m2   m1   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ NAND with reset, drives the slave gate
XM4   m2   m1   n1   vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM5   m2   rstb vdd  vdd  sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM6   n1   rstb vss  vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM7   m3   m2   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak keeper, loses to the input gate
XM8   m3   m2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM9   m3   ck   m1   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ keeper gate, minimum
XM10  m3   ckb  m1   vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM11  m2   ck   s1   vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ 30 ps into the slave node and output stage
XM12  m2   ckb  s1   vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XM13  p1   s1   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ NOR with reset, drives the keeper
XM14  s2   rst  p1   vdd  sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM15  s2   s1   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM16  s2   rst  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM17  s3   s2   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak keeper, also sets s1 during reset
XM18  s3   s2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM19  s3   ckb  s1   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ keeper gate, minimum
XM20  s3   ck   s1   vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM21  q    s1   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u   $ 50 ps edge into 10 fF, the load gates and wire
XM22  q    s1   vss  vss  sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
.ends deserializer_flop_reset

* Word flop, loads new data when load is high and holds its output otherwise

.subckt deserializer_word d load loadb ck ckb q vdd vss
XM1   d    load  x    vss  sg13_lv_nmos w=0.3u l=0.13u           as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ select gate, 20 ps into the flop input
XM2   d    loadb x    vdd  sg13_lv_pmos w=0.3u l=0.13u           as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3   q    loadb x    vss  sg13_lv_nmos w=0.3u l=0.13u           as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ hold gate
XM4   q    load  x    vdd  sg13_lv_pmos w=0.3u l=0.13u           as=0.102p ad=0.102p ps=1.28u pd=1.28u
X1    x    ck    ckb  q    vdd          vss    deserializer_flop
.ends deserializer_word

* ------------------------------------------------------------------------------
* Clock and reset buffers
* ------------------------------------------------------------------------------

XM1   c1   rclk vdd  vdd  sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u    $ 7.5 fF of the 20 fF rclk budget
XM2   c1   rclk vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XM3   ck   c1   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   $ 40 ps edge into 26 flops and the ckb driver
XM4   ck   c1   vss  vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM5   ckb  ck   vdd  vdd  sg13_lv_pmos w=6u   l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u   $ 40 ps edge into 26 flops
XM6   ckb  ck   vss  vss  sg13_lv_nmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XM7   rstb rst  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u    $ static, size free
XM8   rstb rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------------------
* Word clock divider
* ------------------------------------------------------------------------------
* Two-stage Johnson counter, 00 10 11 01, reset to 00. The first stage drives
* clk312 itself, so clk312 and the word outputs leave the same edge of ck with
* the same flop delay. load is high in state 00, so the word loads on the same
* rclk edge on which clk312 rises.

X1    c1n    ck   ckb  rst  rstb clk312 vdd  vss  deserializer_flop_reset
X2    clk312 ck   ckb  rst  rstb c1q    vdd  vss  deserializer_flop_reset

XM9   c1n    c1q    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ static feedback
XM10  c1n    c1q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM11  n2     clk312 vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ NOR, two in series, into the load inverters
XM12  state0 c1q    n2   vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM13  state0 clk312 vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14  state0 c1q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM15  loadb  state0 vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ 40 ps into 12 mux gates
XM16  loadb  state0 vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM17  load   loadb  vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ 40 ps into 12 mux gates
XM18  load   loadb  vss  vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Input flops, falling edge of rclk
* ------------------------------------------------------------------------------
* The cdr changes its samples one clock-to-output after the rising edge of
* rclk, which can come later than the rising edge through the clock buffer
* here. They are taken on the falling edge instead, well clear of both
* changes at every corner.

X3    sab  ckb  ck   fab  vdd  vss  deserializer_flop
X4    sbc  ckb  ck   fbc  vdd  vss  deserializer_flop
X5    sca  ckb  ck   fca  vdd  vss  deserializer_flop

* ------------------------------------------------------------------------------
* Shift registers
* ------------------------------------------------------------------------------

X6    fab  ck   ckb  ab1  vdd  vss  deserializer_flop
X7    ab1  ck   ckb  ab2  vdd  vss  deserializer_flop
X8    ab2  ck   ckb  ab3  vdd  vss  deserializer_flop
X9    fbc  ck   ckb  bc1  vdd  vss  deserializer_flop
X10   bc1  ck   ckb  bc2  vdd  vss  deserializer_flop
X11   bc2  ck   ckb  bc3  vdd  vss  deserializer_flop
X12   fca  ck   ckb  ca1  vdd  vss  deserializer_flop
X13   ca1  ck   ckb  ca2  vdd  vss  deserializer_flop
X14   ca2  ck   ckb  ca3  vdd  vss  deserializer_flop

* ------------------------------------------------------------------------------
* Word register
* ------------------------------------------------------------------------------

X15   ab3  load loadb ck   ckb  q0   vdd  vss  deserializer_word
X16   ab2  load loadb ck   ckb  q1   vdd  vss  deserializer_word
X17   ab1  load loadb ck   ckb  q2   vdd  vss  deserializer_word
X18   fab  load loadb ck   ckb  q3   vdd  vss  deserializer_word
X19   bc3  load loadb ck   ckb  q4   vdd  vss  deserializer_word
X20   bc2  load loadb ck   ckb  q5   vdd  vss  deserializer_word
X21   bc1  load loadb ck   ckb  q6   vdd  vss  deserializer_word
X22   fbc  load loadb ck   ckb  q7   vdd  vss  deserializer_word
X23   ca3  load loadb ck   ckb  q8   vdd  vss  deserializer_word
X24   ca2  load loadb ck   ckb  q9   vdd  vss  deserializer_word
X25   ca1  load loadb ck   ckb  q10  vdd  vss  deserializer_word
X26   fca  load loadb ck   ckb  q11  vdd  vss  deserializer_word

* Wire loads (estimated)
XC1   ck     vss  cparasitic c=10f   $ 120 um clock spine over 26 flops
XC2   ckb    vss  cparasitic c=10f   $ 120 um clock spine over 26 flops
XC3   load   vss  cparasitic c=5f    $ 60 um to 12 word flops
XC4   loadb  vss  cparasitic c=5f    $ 60 um to 12 word flops
XC5   clk312 vss  cparasitic c=3f    $ 40 um to the counter and block edge
.ends deserializer
