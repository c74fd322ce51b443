* ==============================================================================
* deserializer_tb.sp   words, latency and output delay of the deserializer
* ==============================================================================

.include ../circuits/deserializer.sp

Vdd   vdd  0    {vdd}

* ------------------------------------------------------------------------------
* Clock, reset and sampled streams
* ------------------------------------------------------------------------------
* rclk rises every 800 ps from 2 ns and is 200 ps wide at vdd/2, and the
* streams change 160 ps after each rising edge, as the cdr drives them at the
* typical corner. Word 1 holds zeros, word 2 ones and word 3 zeros, so every
* output moves both ways. Words 4 to 6 come from PRBS7 seeded with 7F.

Vrclk rclks 0   PULSE(0 {vdd} 2n 40p 40p 160p 800p)
Vrst  rsts  0   PWL(0 {vdd} 1n {vdd} 1.04n 0)
Vab   abs   0   PWL(0p 0 5360p 0 5400p {vdd} 8560p {vdd} 8600p 0 13360p 0 13400p {vdd} 14160p {vdd}
+                   14200p 0 14960p 0 15000p {vdd} 15760p {vdd} 15800p 0 16560p 0 16600p {vdd}
+                   17360p {vdd} 17400p 0 18160p 0 18200p {vdd} 20560p {vdd} 20600p 0)
Vbc   bcs   0   PWL(0p 0 5360p 0 5400p {vdd} 8560p {vdd} 8600p 0 14960p 0 15000p {vdd} 15760p {vdd}
+                   15800p 0 18160p 0 18200p {vdd} 18960p {vdd} 19000p 0 20560p 0 20600p {vdd}
+                   21360p {vdd} 21400p 0)
Vca   cas   0   PWL(0p 0 5360p 0 5400p {vdd} 8560p {vdd} 8600p 0 16560p 0 16600p {vdd} 17360p {vdd}
+                   17400p 0 18160p 0 18200p {vdd} 18960p {vdd} 19000p 0)
Rrclk rclks rclk 250                               $ cdr clock driver
Rrst  rsts  rst  1k
Rab   abs   sab  500                               $ cdr flop output stage
Rbc   bcs   sbc  500
Rca   cas   sca  500

X1    sab  sbc  sca  rclk rst  q0   q1   q2   q3   q4   q5   q6   q7   q8   q9   q10  q11  clk312 vdd  0    deserializer

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Each word output sees 5 fF of logic input and wire, clk312 10 fF.

.subckt deserializer_tb_load in vdd vss
XM1   out  in   vdd        vdd    sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2   out  in   vss        vss    sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC1   in   vss  cparasitic c=2.5f
.ends deserializer_tb_load

.subckt deserializer_tb_clock_load in vdd vss
XM1   out  in   vdd        vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2   out  in   vss        vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1   in   vss  cparasitic c=5f
.ends deserializer_tb_clock_load

X2    q0     vdd  0    deserializer_tb_load
X3    q1     vdd  0    deserializer_tb_load
X4    q2     vdd  0    deserializer_tb_load
X5    q3     vdd  0    deserializer_tb_load
X6    q4     vdd  0    deserializer_tb_load
X7    q5     vdd  0    deserializer_tb_load
X8    q6     vdd  0    deserializer_tb_load
X9    q7     vdd  0    deserializer_tb_load
X10   q8     vdd  0    deserializer_tb_load
X11   q9     vdd  0    deserializer_tb_load
X12   q10    vdd  0    deserializer_tb_load
X13   q11    vdd  0    deserializer_tb_load
X14   clk312 vdd  0    deserializer_tb_clock_load

.control
set num_threads=1
tran 10p 23.8n
let half = v(vdd)[0] / 2
set half = "$&half"

* ------------------------------------------------------------------------------
* Words against the streams
* ------------------------------------------------------------------------------
* Word w loads on rclk edge 1 + 4w (clk312 rise w + 1) and is read on the
* following clk312 fall. With a latency of o edges its bit 4s + k holds the
* sample of edge 1 + 4w - o + k.
compose d_ab values 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 1 0 1 0 1 0 1 1 1 0 0 0 0 0
compose d_bc values 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 1 0 0 0 1 0 0 1 0 0 0 0
compose d_ca values 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 0
compose offsets values 3 4 5
let errors = vector(3) * 0
let w = 1
while w le 6
  let edge = w + 1
  meas tran t_read when v(clk312)=$half fall=$&edge
  let j = 0
  while j lt 3
    let o = offsets[$&j]
    let k = 0
    while k lt 4
      let n = 1 + 4 * w - o + k
      let b_ab = k
      let b_bc = 4 + k
      let b_ca = 8 + k
      meas tran v_ab find v(q$&b_ab) at=$&t_read
      meas tran v_bc find v(q$&b_bc) at=$&t_read
      meas tran v_ca find v(q$&b_ca) at=$&t_read
      let miss = ((v_ab gt $half) ne d_ab[$&n]) + ((v_bc gt $half) ne d_bc[$&n]) + ((v_ca gt $half) ne d_ca[$&n])
      let errors[$&j] = errors[$&j] + miss
      let k = k + 1
    end
    let j = j + 1
  end
  let w = w + 1
end
let word_errors   = errors[1]
let latency_edges = -1
let j = 0
while j lt 3
  if errors[$&j] eq 0
    let latency_edges = offsets[$&j]
  end
  let j = j + 1
end

* ------------------------------------------------------------------------------
* Output delay
* ------------------------------------------------------------------------------
* Every output rises on word 2 and falls on word 3.
meas tran t_rise when v(clk312)=$half rise=3
meas tran t_fall when v(clk312)=$half rise=4
let from_rise = t_rise - 100p
let from_fall = t_fall - 100p
let q_worst = -1
let q_best  = 1
let b = 0
while b lt 12
  meas tran t_q when v(q$&b)=$half rise=1 td=$&from_rise
  let delay = t_q - t_rise
  if delay gt q_worst
    let q_worst = delay
  end
  if delay lt q_best
    let q_best = delay
  end
  meas tran t_q when v(q$&b)=$half fall=1 td=$&from_fall
  let delay = t_q - t_fall
  if delay gt q_worst
    let q_worst = delay
  end
  if delay lt q_best
    let q_best = delay
  end
  let b = b + 1
end
let q_clk_to_out_ps     = q_worst * 1e12
let q_clk_to_out_min_ps = q_best * 1e12

* rclk edge 5 to the second clk312 rising edge
meas tran t_edge when v(rclk)=$half rise=5
meas tran t_word when v(clk312)=$half rise=1 td=$&t_edge
let clk312_delay_ps = (t_word - t_edge) * 1e12

echo "word_errors = $&word_errors"
echo "latency_edges = $&latency_edges"
echo "q_clk_to_out_ps = $&q_clk_to_out_ps"
echo "q_clk_to_out_min_ps = $&q_clk_to_out_min_ps"
echo "clk312_delay_ps = $&clk312_delay_ps"
.endc
.end
