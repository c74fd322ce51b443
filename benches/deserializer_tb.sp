* ==============================================================================
* deserializer_tb.sp   words and output delay of the deserializer
* ==============================================================================

.include ../circuits/deserializer.sp

Vdd   vdd  0    {vdd}

* ------------------------------------------------------------------------------
* Recovered clock
* ------------------------------------------------------------------------------
* rclk comes from a copy of the cdr's clock driver with the cdr's own load on
* it. Its intervals mix UI - S (590 ps), 800 ps and UI + S (1010 ps), with two
* to four short intervals in a row around the word loads on edges 5, 13, 17,
* 21 and 25. That many short intervals in a row cannot follow from real data,
* so they cover the load path with margin. The cdr ends its clock pulse
* through three gates and a restore switch, so the pulse here is cut by three
* inverters and follows the corner in the same way (184 ps at tt, 245 ps at
* ss, 129 ps at ff), a little shorter than the cdr's own (about 210, 300 and
* 150 ps).

Vrclk t1    0   PWL(0p 0 1980p 0 2020p {vdd} 2260p {vdd} 2300p 0 2780p 0
+                   2820p {vdd} 3060p {vdd} 3100p 0 3580p 0 3620p {vdd} 3860p {vdd}
+                   3900p 0 4170p 0 4210p {vdd} 4450p {vdd} 4490p 0 4760p 0
+                   4800p {vdd} 5040p {vdd} 5080p 0 5350p 0 5390p {vdd} 5630p {vdd}
+                   5670p 0 6360p 0 6400p {vdd} 6640p {vdd} 6680p 0 7160p 0
+                   7200p {vdd} 7440p {vdd} 7480p 0 7750p 0 7790p {vdd} 8030p {vdd}
+                   8070p 0 8760p 0 8800p {vdd} 9040p {vdd} 9080p 0 9560p 0
+                   9600p {vdd} 9840p {vdd} 9880p 0 10150p 0 10190p {vdd} 10430p {vdd}
+                   10470p 0 10740p 0 10780p {vdd} 11020p {vdd} 11060p 0 11330p 0
+                   11370p {vdd} 11610p {vdd} 11650p 0 12340p 0 12380p {vdd} 12620p {vdd}
+                   12660p 0 13350p 0 13390p {vdd} 13630p {vdd} 13670p 0 13940p 0
+                   13980p {vdd} 14220p {vdd} 14260p 0 14530p 0 14570p {vdd} 14810p {vdd}
+                   14850p 0 15330p 0 15370p {vdd} 15610p {vdd} 15650p 0 15920p 0
+                   15960p {vdd} 16200p {vdd} 16240p 0 16510p 0 16550p {vdd} 16790p {vdd}
+                   16830p 0 17520p 0 17560p {vdd} 17800p {vdd} 17840p 0 18110p 0
+                   18150p {vdd} 18390p {vdd} 18430p 0 18700p 0 18740p {vdd} 18980p {vdd}
+                   19020p 0 19290p 0 19330p {vdd} 19570p {vdd} 19610p 0 19880p 0
+                   19920p {vdd} 20160p {vdd} 20200p 0 20680p 0 20720p {vdd} 20960p {vdd}
+                   21000p 0 21480p 0 21520p {vdd} 21760p {vdd} 21800p 0 22280p 0
+                   22320p {vdd} 22560p {vdd} 22600p 0)
Vrst  rsts  0   PWL(0 {vdd} 1n {vdd} 1.04n 0)
Rrst  rsts  rst  1k

.subckt deserializer_tb_inverter in out vdd vss
XM1   out  in   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2   out  in   vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1   out  vss  cparasitic c=1.5f
.ends deserializer_tb_inverter

* Pulse cut
X20   t1   p1   vdd  0    deserializer_tb_inverter
X21   p1   p2   vdd  0    deserializer_tb_inverter
XM1   p3   p2   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM2   p3   p2   0    0    sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM3   t2   t1   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM4   t2   t1   n1   0    sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM5   t2   p3   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM6   n1   p3   0    0    sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* Clock driver and the cdr's load
XM7   rclk t2   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XM8   rclk t2   0    0    sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM9   ckb  rclk vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u  pd=5.48u
XM10  ckb  rclk 0    0    sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u  pd=3.08u
XM11  ckd  ckb  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM12  ckd  ckb  0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XC1   t2   0    cparasitic c=1f
XC2   ckb  0    cparasitic c=3f
XC3   rclk 0    cparasitic c=6f
XC4   ckd  0    cparasitic c=3f

* ------------------------------------------------------------------------------
* Sampled streams
* ------------------------------------------------------------------------------
* Each stream is sampled by a copy of the cdr's sampling flop behind its input
* buffer, from a comparator output stage of 250 ohm. The comparator value for
* edge n settles 250 ps before that edge, well inside the flop's window. Word 1
* holds zeros, word 2 ones and word 3 zeros, so every output moves both ways.
* Words 4 to 6 come from PRBS7 seeded with 7F.

.subckt deserializer_tb_sampler d ck ckb ckd qn vdd vss
XM1   d    ckb  m1   vss  sg13_lv_nmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM2   d    ckd  m1   vdd  sg13_lv_pmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM3   m2   m1   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM4   m2   m1   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM5   m3   m2   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM6   m3   m2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM7   m3   ck   m1   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM8   m3   ckb  m1   vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XM9   m2   ck   s1   vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM10  m2   ckb  s1   vdd  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM11  s2   s1   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM12  s2   s1   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM13  s3   s2   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM14  s3   s2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM15  s3   ckb  s1   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM16  s3   ck   s1   vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XM17  qn   s2   vdd  vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM18  qn   s2   vss  vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends deserializer_tb_sampler

Vab   abs   0   PWL(0p 0 4510p 0 4550p {vdd} 7500p {vdd} 7540p 0 12090p 0
+                   12130p {vdd} 13100p {vdd} 13140p 0 13690p 0 13730p {vdd} 14280p {vdd}
+                   14320p 0 15080p 0 15120p {vdd} 15670p {vdd} 15710p 0 16260p 0
+                   16300p {vdd} 18450p {vdd} 18490p 0)
Vbc   bcs   0   PWL(0p 0 4510p 0 4550p {vdd} 7500p {vdd} 7540p 0 13690p 0
+                   13730p {vdd} 14280p {vdd} 14320p 0 16260p 0 16300p {vdd} 17270p {vdd}
+                   17310p 0 18450p 0 18490p {vdd} 19040p {vdd} 19080p 0)
Vca   cas   0   PWL(0p 0 4510p 0 4550p {vdd} 7500p {vdd} 7540p 0 15080p 0
+                   15120p {vdd} 15670p {vdd} 15710p 0 16260p 0 16300p {vdd} 17270p {vdd}
+                   17310p 0)
Rab   abs  ab   250
Rbc   bcs  bc   250
Rca   cas  ca   250

.subckt deserializer_tb_stream x ck ckb ckd s vdd vss
XM1   xf   x    vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM2   xf   x    vss  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
X1    xf   ck   ckb  ckd  s    vdd  vss  deserializer_tb_sampler
XC1   s    vss  cparasitic c=2f
.ends deserializer_tb_stream

X2    ab   rclk ckb  ckd  sab  vdd  0    deserializer_tb_stream
X3    bc   rclk ckb  ckd  sbc  vdd  0    deserializer_tb_stream
X4    ca   rclk ckb  ckd  sca  vdd  0    deserializer_tb_stream

X1    sab  sbc  sca  rclk rst  q0   q1   q2   q3   q4   q5   q6   q7   q8   q9   q10  q11  clk312 vdd  0    deserializer

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The words and clk312 go to the logic's standard cells. Each word output sees
* the data input of a small flop (1.5 fF, its 0.42 um input pair) and clk312 the
* clock input (2.8 fF, 1.12 um and 0.74 um), both behind 20 um of wire.

.subckt deserializer_tb_load in vdd vss
XM1   out  in   vdd  vdd  sg13_lv_pmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XM2   out  in   vss  vss  sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XC1   in   vss  cparasitic c=1.5f
.ends deserializer_tb_load

.subckt deserializer_tb_clock_load in vdd vss
XM1   out  in   vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
XM2   out  in   vss  vss  sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
XC1   in   vss  cparasitic c=1.5f
.ends deserializer_tb_clock_load

X5    q0     vdd  0    deserializer_tb_load
X6    q1     vdd  0    deserializer_tb_load
X7    q2     vdd  0    deserializer_tb_load
X8    q3     vdd  0    deserializer_tb_load
X9    q4     vdd  0    deserializer_tb_load
X10   q5     vdd  0    deserializer_tb_load
X11   q6     vdd  0    deserializer_tb_load
X12   q7     vdd  0    deserializer_tb_load
X13   q8     vdd  0    deserializer_tb_load
X14   q9     vdd  0    deserializer_tb_load
X15   q10    vdd  0    deserializer_tb_load
X16   q11    vdd  0    deserializer_tb_load
X17   clk312 vdd  0    deserializer_tb_clock_load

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
  unlet t_read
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
      unlet v_ab v_bc v_ca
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
* Every output rises on word 2 and falls on word 3, but only when the words
* are right, so the output delay is measured only then.
if word_errors eq 0
  meas tran t_rise when v(clk312)=$half rise=3
  meas tran t_fall when v(clk312)=$half rise=4
  let from_rise = t_rise - 100p
  let from_fall = t_fall - 100p
  let q_worst = -1
  let q_best  = 1
  let b = 0
  while b lt 12
    unlet t_q
    meas tran t_q when v(q$&b)=$half rise=1 td=$&from_rise
    let delay = t_q - t_rise
    if delay gt q_worst
      let q_worst = delay
    end
    if delay lt q_best
      let q_best = delay
    end
    unlet t_q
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
end

* rclk edge 5 to the second clk312 rising edge
meas tran t_edge when v(rclk)=$half rise=5
meas tran t_word when v(clk312)=$half rise=1 td=$&t_edge
let clk312_delay_ps = (t_word - t_edge) * 1e12

* ------------------------------------------------------------------------------
* Load path and first-flop hold
* ------------------------------------------------------------------------------
* load rises one edge before each word edge m = 1 + 4w. The time left from
* load to edge m is what the select gates and the word flop's set-up get.
let load_delay = 0
let load_left  = 1
let w = 1
while w le 6
  let edge_before = 4 * w
  let edge_load   = 4 * w + 1
  unlet t_before t_load t_select
  meas tran t_before when v(rclk)=$half rise=$&edge_before
  meas tran t_load   when v(rclk)=$half rise=$&edge_load
  meas tran t_select when v(x1.load)=$half rise=1 td=$&t_before
  if (t_select - t_before) gt load_delay
    let load_delay = t_select - t_before
  end
  if (t_load - t_select) lt load_left
    let load_left = t_load - t_select
  end
  let w = w + 1
end

* Shortest rclk interval and high time applied
let interval_min = 1
let high_min     = 1
let n = 1
while n le 28
  unlet t_a t_b t_c
  let next = n + 1
  meas tran t_a when v(rclk)=$half rise=$&n
  meas tran t_c when v(rclk)=$half fall=$&n
  meas tran t_b when v(rclk)=$half rise=$&next
  if (t_b - t_a) lt interval_min
    let interval_min = t_b - t_a
  end
  if (t_c - t_a) lt high_min
    let high_min = t_c - t_a
  end
  let n = n + 1
end

* The first flop of each stream takes the previous sample on the edge that
* makes the next one, so the slowed sample must change after both clock
* phases have closed its master. Every stream changes after edges 5 and 9.
let ck_delay    = 0
let sample_min  = 1
let hold_margin = 1
compose hold_edges values 5 9
let k = 0
while k lt 2
  unlet t_edge t_ck t_ckb t_ab t_bc t_ca t_dab t_dbc t_dca
  let e = hold_edges[$&k]
  meas tran t_edge when v(rclk)=$half rise=$&e
  meas tran t_ck   when v(x1.ck)=$half rise=1 td=$&t_edge
  meas tran t_ckb  when v(x1.ckb)=$half fall=1 td=$&t_edge
  meas tran t_ab   when v(sab)=$half cross=1 td=$&t_edge
  meas tran t_bc   when v(sbc)=$half cross=1 td=$&t_edge
  meas tran t_ca   when v(sca)=$half cross=1 td=$&t_edge
  meas tran t_dab  when v(x1.dab)=$half cross=1 td=$&t_edge
  meas tran t_dbc  when v(x1.dbc)=$half cross=1 td=$&t_edge
  meas tran t_dca  when v(x1.dca)=$half cross=1 td=$&t_edge
  let closed = t_ck
  if t_ckb gt closed
    let closed = t_ckb
  end
  if (closed - t_edge) gt ck_delay
    let ck_delay = closed - t_edge
  end
  let first = t_ab
  if t_bc lt first
    let first = t_bc
  end
  if t_ca lt first
    let first = t_ca
  end
  if (first - t_edge) lt sample_min
    let sample_min = first - t_edge
  end
  let first = t_dab
  if t_dbc lt first
    let first = t_dbc
  end
  if t_dca lt first
    let first = t_dca
  end
  if (first - closed) lt hold_margin
    let hold_margin = first - closed
  end
  let k = k + 1
end
let ck_delay_ps         = ck_delay * 1e12
let load_delay_ps       = load_delay * 1e12
let load_left_ps        = load_left * 1e12
let rclk_min_ps         = interval_min * 1e12
let rclk_high_min_ps    = high_min * 1e12
let sample_delay_min_ps = sample_min * 1e12
let hold_margin_ps      = hold_margin * 1e12

echo "word_errors = $&word_errors"
echo "latency_edges = $&latency_edges"
if word_errors eq 0
  echo "q_clk_to_out_ps = $&q_clk_to_out_ps"
  echo "q_clk_to_out_min_ps = $&q_clk_to_out_min_ps"
end
echo "clk312_delay_ps = $&clk312_delay_ps"
echo "load_delay_ps = $&load_delay_ps"
echo "load_left_ps = $&load_left_ps"
echo "rclk_min_ps = $&rclk_min_ps"
echo "rclk_high_min_ps = $&rclk_high_min_ps"
echo "ck_delay_ps = $&ck_delay_ps"
echo "sample_delay_min_ps = $&sample_delay_min_ps"
echo "hold_margin_ps = $&hold_margin_ps"
.endc
.end
