* ==============================================================================
* deserializer.sp   1:4 deserializer of the three sampled streams
* ==============================================================================

.subckt deserializer sab sbc sca rclk rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ clk312 vdd vss

* ------------------------------------------------------------------------------
* Flip-flops
* ------------------------------------------------------------------------------
* Master-slave flop with transmission gates, rising edge of ck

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
XM21  q    s1   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u   $ 60 ps edge into 20 fF; larger, it slows s1 past a short clock pulse
XM22  q    s1   vss  vss  sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
.ends deserializer_flop_reset

* Word flop, loads new data when load is high and holds its output otherwise

.subckt deserializer_word d load loadb ck ckb q vdd vss
XM1   d    load  x    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ select gate, 20 ps into the flop input
XM2   d    loadb x    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XM3   q    loadb x    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ hold gate
XM4   q    load  x    vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
X1    x    ck   ckb  q    vdd  vss  deserializer_flop
.ends deserializer_word

* ------------------------------------------------------------------------------
* Clock and reset buffers
* ------------------------------------------------------------------------------
* ck takes two stages and ckb one, each from rclk, so that both latches of a
* flop are never open together for long. A ckb taken from ck fell up to
* 100 ps after ck at ss, and the divider double-stepped on short rclk pulses.
* A ckb driver of half this size matched ck within 15 ps, but its edge was
* so slow at ss that a 210 ps rclk pulse left the flops half switched.

XM1   c1   rclk vdd  vdd  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u    $ 18 fF of the 20 fF rclk budget with the ckb driver
XM2   c1   rclk vss  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM3   ck   c1   vdd  vdd  sg13_lv_pmos w=14u  l=0.13u as=4.76p  ad=4.76p  ps=28.68u pd=28.68u   $ 35 ps edge into 24 flops
XM4   ck   c1   vss  vss  sg13_lv_nmos w=7u   l=0.13u as=2.38p  ad=2.38p  ps=14.68u pd=14.68u
XM5   ckb  rclk vdd  vdd  sg13_lv_pmos w=5u   l=0.13u as=1.7p   ad=1.7p   ps=10.68u pd=10.68u   $ one stage into 24 flops, 15 to 35 ps ahead of ck
XM6   ckb  rclk vss  vss  sg13_lv_nmos w=2.5u l=0.13u as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XM7   rstb rst  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u  pd=1.88u    $ static, size free
XM8   rstb rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------------------
* Word clock divider
* ------------------------------------------------------------------------------
* Two-stage Johnson counter, 00 10 11 01, reset to 00. The first stage drives
* clk312 itself, so clk312 and the word outputs leave the same edge of ck with
* the same flop delay.

X1    c1n    ck   ckb  rst  rstb clk312 vdd  vss  deserializer_flop_reset
X2    clk312 ck   ckb  rst  rstb c1q    vdd  vss  deserializer_flop_reset

XM9   c1n    c1q    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ static feedback
XM10  c1n    c1q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Word load
* ------------------------------------------------------------------------------
* load is high in state 00, so the word loads on the same rclk edge on which
* clk312 rises. It comes from its own flop, which takes the decode of state 01
* one edge early. The decode then has a whole rclk interval, and the load path
* is only a flop, one inverter and the select gates. The flop holds loadb and
* resets to 0, so the first edge after reset loads a word.

XM11  n1     clk312 vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ NOR of state 01, two in series
XM12  next0  c1n    n1   vdd  sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM13  next0  clk312 vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14  next0  c1n    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM15  nextb  next0  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ into one flop input
XM16  nextb  next0  vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

X3    nextb  ck   ckb  rst  rstb loadb  vdd  vss  deserializer_flop_reset

XM17  load   loadb  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   $ 40 ps into 12 select gates
XM18  load   loadb  vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Shift registers
* ------------------------------------------------------------------------------
* The cdr changes its samples one clock-to-output after the rising edge of
* rclk, so the first flop of each stream takes the previous sample on the same
* edge, and the newest sample goes to the word register directly. The samples
* pass a slow buffer first, which keeps them from racing the buffered clock
* here.

.subckt deserializer_hold in out vdd vss
XM1   mid  in   vdd  vdd  sg13_lv_pmos w=0.5u l=0.3u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ long gates, the pair delays a sample by 120 ps at tt
XM2   mid  in   vss  vss  sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3   out  mid  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ 30 ps edge into two flop inputs and wire
XM4   out  mid  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
.ends deserializer_hold

X25   sab  dab  vdd  vss  deserializer_hold
X26   sbc  dbc  vdd  vss  deserializer_hold
X27   sca  dca  vdd  vss  deserializer_hold

X4    dab  ck   ckb  ab1  vdd  vss  deserializer_flop
X5    ab1  ck   ckb  ab2  vdd  vss  deserializer_flop
X6    ab2  ck   ckb  ab3  vdd  vss  deserializer_flop
X7    dbc  ck   ckb  bc1  vdd  vss  deserializer_flop
X8    bc1  ck   ckb  bc2  vdd  vss  deserializer_flop
X9    bc2  ck   ckb  bc3  vdd  vss  deserializer_flop
X10   dca  ck   ckb  ca1  vdd  vss  deserializer_flop
X11   ca1  ck   ckb  ca2  vdd  vss  deserializer_flop
X12   ca2  ck   ckb  ca3  vdd  vss  deserializer_flop

* ------------------------------------------------------------------------------
* Word register
* ------------------------------------------------------------------------------

X13   ab3  load loadb ck   ckb  q0   vdd  vss  deserializer_word
X14   ab2  load loadb ck   ckb  q1   vdd  vss  deserializer_word
X15   ab1  load loadb ck   ckb  q2   vdd  vss  deserializer_word
X16   dab  load loadb ck   ckb  q3   vdd  vss  deserializer_word
X17   bc3  load loadb ck   ckb  q4   vdd  vss  deserializer_word
X18   bc2  load loadb ck   ckb  q5   vdd  vss  deserializer_word
X19   bc1  load loadb ck   ckb  q6   vdd  vss  deserializer_word
X20   dbc  load loadb ck   ckb  q7   vdd  vss  deserializer_word
X21   ca3  load loadb ck   ckb  q8   vdd  vss  deserializer_word
X22   ca2  load loadb ck   ckb  q9   vdd  vss  deserializer_word
X23   ca1  load loadb ck   ckb  q10  vdd  vss  deserializer_word
X24   dca  load loadb ck   ckb  q11  vdd  vss  deserializer_word

* Wire loads (estimated)
XC1   ck     vss  cparasitic c=10f   $ 120 um clock spine over 24 flops
XC2   ckb    vss  cparasitic c=10f   $ 120 um clock spine over 24 flops
XC3   load   vss  cparasitic c=5f    $ 60 um to 12 word flops
XC4   loadb  vss  cparasitic c=5f    $ 60 um to 12 word flops
XC5   clk312 vss  cparasitic c=3f    $ 40 um to the counter and block edge
XC6   dab    vss  cparasitic c=1f    $ 15 um on to the word flop
XC7   dbc    vss  cparasitic c=1f    $ 15 um on to the word flop
XC8   dca    vss  cparasitic c=1f    $ 15 um on to the word flop
.ends deserializer
