* ==============================================================================
* cdr_tb.sp   symbol clocks, delay, mask and sampling window of the cdr
* ==============================================================================

.include ../circuits/cdr.sp
.include ../circuits/comparator.sp

Vdd   vdd  0    {vdd}
Ven   en   0    PWL(0 0 0.5n 0 0.54n {vdd})

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Each input is the sum of a stream source scaled by stream and a two-edge probe
* scaled by 1 - stream, so one cdr serves the stream run and the searches.
* Stream: sixteen symbols from +x, 800 ps apart from 2 ns, with the edges of
* one symbol spread over up to 200 ps. Symbols 6 and 10 carry a single edge
* 100 ps early, symbols 3 to 6 and 8 to 11 are back-to-back single-comparator
* transitions.
* Probe: ca falls at 0.6 ns, so that the sampling flops hold known values,
* then ab falls at 1.5 ns and bc rises tau later. With flip set, ab rises
* instead.
* Comparator probe (cmp set): bc and ca come from comparators in place of
* their sources, and ab falls at 0.6 ns and rises again at 1.5 ns. bc then
* falls and ca rises, each comparator's input moving from the strong level to
* the weak level of the other sign in 300 ps, from tau_fall and tau_rise
* after 1.5 ns. The levels (0.456 and 0.228 of vdd) and the ramp are those of
* the receive pads on b_long_2cm, where the comparators' output edges take
* 250 to 350 ps at ss, -40 C, 1.14 V.

.param stream   = 1
.param tau      = 300p
.param flip     = 0
.param cmp      = 0
.param tau_rise = 0
.param tau_fall = 0
.param hi       = {vdd*stream}
.param lo       = {vdd*(1-stream)}
.param weak     = {0.228*vdd}
.param strong   = {0.456*vdd}
.param ramp     = 300p

Vab1  ab1  0    PWL(0p {hi} 2000p {hi} 2040p 0 3000p 0 3040p {hi} 5900p {hi} 5940p 0 6800p 0
+                   6840p {hi} 7700p {hi} 7740p 0 10100p 0 10140p {hi} 10950p {hi} 10990p 0
+                   11630p 0 11670p {hi} 12400p {hi} 12440p 0 14000p 0 14040p {hi})
Vbc1  bc1  0    PWL(0p 0 2100p 0 2140p {hi} 2800p {hi} 2840p 0 5200p 0 5240p {hi} 6860p {hi}
+                   6900p 0 8600p 0 8640p {hi} 10800p {hi} 10840p 0 12500p 0 12540p {hi}
+                   14200p {hi} 14240p 0)
Vca1  ca1  0    PWL(0p 0 2200p 0 2240p {hi} 2900p {hi} 2940p 0 3650p 0 3690p {hi} 4550p {hi}
+                   4590p 0 7000p 0 7040p {hi} 9100p {hi} 9140p 0 11000p 0 11040p {hi}
+                   12600p {hi} 12640p 0 13400p 0 13440p {hi} 14100p {hi} 14140p 0)
Vab2  ab2  ab1  PWL(0 {lo*(1-flip)} 1.5n {lo*(1-flip)} 1.54n {lo*flip})
Vab3  abs  ab2  PWL(0 {lo*cmp} 0.6n {lo*cmp} 0.64n 0)
Vbc2  bcs  bc1  PWL(0 0 {1.5n+tau} 0 {1.54n+tau} {lo})
Vca2  cas  ca1  PWL(0 {lo} 0.6n {lo} 0.64n 0)
Rab   abs  ab   250                                $ comparator output stage
Rbc   bcs  bc   {250 + 1e12*cmp}
Rca   cas  ca   {250 + 1e12*cmp}

* Comparators, about half the supply, with the untrimmed code
Vbcp  bcp  0    PWL(0 {vdd/2+strong/2} {1.5n+tau_fall} {vdd/2+strong/2} {1.5n+tau_fall+ramp} {vdd/2-weak/2})
Vbcn  bcn  0    PWL(0 {vdd/2-strong/2} {1.5n+tau_fall} {vdd/2-strong/2} {1.5n+tau_fall+ramp} {vdd/2+weak/2})
Vcap  cap  0    PWL(0 {vdd/2-strong/2} {1.5n+tau_rise} {vdd/2-strong/2} {1.5n+tau_rise+ramp} {vdd/2+weak/2})
Vcan  can  0    PWL(0 {vdd/2+strong/2} {1.5n+tau_rise} {vdd/2+strong/2} {1.5n+tau_rise+ramp} {vdd/2-weak/2})
Xcbc  bcp  bcn  vdd  0 0 0 0 0  bcc  vdd  0  comparator
Xcca  cap  can  vdd  0 0 0 0 0  cac  vdd  0  comparator
Rsbc  bcc  bc   {1 + 1e12*(1-cmp)}
Rsca  cac  ca   {1 + 1e12*(1-cmp)}

X1    ab   bc   ca   en   rclk sab  sbc  sca  vdd  0    cdr

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* rclk sees the deserializer's two clock inputs (its ck and ckb buffers), each
* sample output the deserializer's slow input buffer, both behind a short wire.

.subckt cdr_tb_load in vdd vss
XM1   out  in   vdd  vdd  sg13_lv_pmos w=0.5u l=0.3u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XM2   out  in   vss  vss  sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1   in   vss  cparasitic c=2f
.ends cdr_tb_load

.subckt cdr_tb_clock_load in vdd vss
XM1   c1   in   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2   c1   in   vss  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3   ckb  in   vdd  vdd  sg13_lv_pmos w=5u   l=0.13u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XM4   ckb  in   vss  vss  sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u  pd=5.68u
XC1   in   vss  cparasitic c=4f
.ends cdr_tb_clock_load

X3    rclk vdd  0    cdr_tb_clock_load
X4    sab  vdd  0    cdr_tb_load
X5    sbc  vdd  0    cdr_tb_load
X6    sca  vdd  0    cdr_tb_load

* Each comparator output also carries its route and the phase detector's
* input legs, here one inverter of their gate width
.subckt cdr_tb_pd_load in vdd vss
XM1   out  in   vdd  vdd  sg13_lv_pmos w=2.1u l=0.13u as=0.714p ad=0.714p ps=4.88u pd=4.88u
XM2   out  in   vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XC1   out  vss  cparasitic c=2f
XC2   in   vss  cparasitic c=10f
.ends cdr_tb_pd_load

X7    bcc  vdd  0    cdr_tb_pd_load
X8    cac  vdd  0    cdr_tb_pd_load

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Stream run
* ------------------------------------------------------------------------------
tran 5p 15.6n
let half = v(vdd)[0] / 2
set half = "$&half"

* Clocks from the rclk waveform
let high   = v(rclk) gt $half
let n      = length(high)
let nm     = n - 1
let nmm    = n - 2
let rising = high[1,$&nm] gt high[0,$&nmm]
let clocks = floor(mean(rising) * length(rising) + 0.5)
let symbols = 16
let extra_clocks = abs(clocks - symbols)

* Samples, and the first-edge delay of each symbol with any wait
compose first_in    values 0 1 2 2 1 0 0 0 1 2 0 1 0 0 2 0
compose first_cross values 1 2 3 4 3 3 4 5 5 6 6 6 8 9 9 10
compose exp_ab      values 0 1 1 1 1 0 1 0 0 0 1 0 1 0 0 1
compose exp_bc      values 1 0 0 0 1 1 0 0 1 1 1 0 0 1 1 0
compose exp_ca      values 1 0 1 0 0 0 1 1 1 0 0 1 1 0 1 0
let errors    = 0
let delay_max = 0
let checked   = clocks
if checked > symbols
  let checked = symbols
end
let k = 0
while k < checked
  unlet t_clock t_edge
  let edge = k + 1
  meas tran t_clock when v(rclk)=$half rise=$&edge
  let t_read = t_clock + 250p
  meas tran v_ab find v(sab) at=$&t_read
  meas tran v_bc find v(sbc) at=$&t_read
  meas tran v_ca find v(sca) at=$&t_read
  let errors = errors + ((v_ab gt $half) ne exp_ab[$&k])
  let errors = errors + ((v_bc gt $half) ne exp_bc[$&k])
  let errors = errors + ((v_ca gt $half) ne exp_ca[$&k])
  let cross = first_cross[$&k]
  if first_in[$&k] eq 0
    meas tran t_edge when v(ab)=$half cross=$&cross
  end
  if first_in[$&k] eq 1
    meas tran t_edge when v(bc)=$half cross=$&cross
  end
  if first_in[$&k] eq 2
    meas tran t_edge when v(ca)=$half cross=$&cross
  end
  let delay = t_clock - t_edge
  if delay > delay_max
    let delay_max = delay
  end
  let k = k + 1
end
let sample_errors = errors + abs(symbols - checked) * 3

* Input capacitance from the charge of the first ab edge
meas tran q_ab integ i(vab1) from=1.95n to=2.3n
let cin_ff = abs(q_ab) / (2 * $half) * 1e15

let stream_delay_max_ps = delay_max * 1e12
set clocks        = "$&clocks"
set symbols       = "$&symbols"
set extra_clocks  = "$&extra_clocks"
set sample_errors = "$&sample_errors"
set stream_delay_max_ps = "$&stream_delay_max_ps"
set cin_ff        = "$&cin_ff"

* ------------------------------------------------------------------------------
* Mask search
* ------------------------------------------------------------------------------
* The latest second edge that still makes no third clock, the first one coming
* from the edge at 0.6 ns.
alterparam stream = 0
set lo = 100e-12
set hi = 700e-12
repeat 7
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam tau = $mid
  reset
  tran 5p 3.3n
  let high   = v(rclk) gt $half
  let n      = length(high)
  let nm     = n - 1
  let nmm    = n - 2
  let rising = high[1,$&nm] gt high[0,$&nmm]
  let count  = floor(mean(rising) * length(rising) + 0.5)
  if count eq 2
    set lo = "$mid"
  else
    set hi = "$mid"
  end
end
alterparam tau = $lo
reset
tran 5p 3.3n
meas tran t_first  when v(ab)=$half fall=1
meas tran t_second when v(bc)=$half rise=1
let mask_ps = (t_second - t_first) * 1e12
set mask_ps = "$&mask_ps"

* ------------------------------------------------------------------------------
* Fixed delay and clock-to-output
* ------------------------------------------------------------------------------
* A lone falling first edge, with bc following 50 ps later and settled long
* before the clock.
alterparam tau = 50p
reset
tran 5p 3.3n
meas tran t_clock when v(rclk)=$half rise=2
meas tran t_out   when v(sbc)=$half rise=1
meas tran t_first when v(ab)=$half fall=1
let delay_fall = t_clock - t_first
let clock_out  = t_out - t_clock
let clock_to_out_ps = clock_out * 1e12
set delay_fall = "$&delay_fall"
set clock_out  = "$&clock_out"
set clock_to_out_ps = "$&clock_to_out_ps"

* A lone rising first edge
alterparam flip = 1
alterparam tau  = 600p
reset
tran 5p 3.3n
meas tran t_clock when v(rclk)=$half rise=2
meas tran t_first when v(ab)=$half rise=1
let delay_rise   = t_clock - t_first
let delay_ps     = $delay_fall * 1e12
let delay_min_ps = delay_rise * 1e12
if delay_rise gt $delay_fall
  let delay_ps     = delay_rise * 1e12
  let delay_min_ps = $delay_fall * 1e12
end
set delay_ps     = "$&delay_ps"
set delay_min_ps = "$&delay_min_ps"
alterparam flip = 0

* ------------------------------------------------------------------------------
* Setup and hold with the comparators as source
* ------------------------------------------------------------------------------
* The second edges come from the comparators, whose output edges are several
* times slower than the sources above and set the flops' set-up at the cold
* corners. ab rises at 1.5 ns, bc falls and ca rises. A first run gives each
* comparator's delay from the start of its ramp, so that the searches place
* the output edges themselves against ab's edge.
alterparam stream = 0
alterparam flip = 1
alterparam cmp = 1
alterparam tau_rise = 0
alterparam tau_fall = 0
reset
tran 5p 3.3n
meas tran t_first when v(ab)=$half rise=1
meas tran t_rise  when v(ca)=$half rise=1
meas tran t_fall  when v(bc)=$half fall=1
let comparator_rise = t_rise - 1.5n
let comparator_fall = t_fall - 1.5n
set t_first = "$&t_first"
set comparator_rise = "$&comparator_rise"
set comparator_fall = "$&comparator_fall"

* Clock-to-output of each edge, both edges 50 ps after ab's
let tau_r = $t_first + 50p - 1.5n - $comparator_rise
let tau_f = $t_first + 50p - 1.5n - $comparator_fall
alterparam tau_rise = $&tau_r
alterparam tau_fall = $&tau_f
reset
tran 5p 3.3n
meas tran t_clock when v(rclk)=$half rise=2
meas tran t_out_rise when v(sca)=$half rise=1
meas tran t_out_fall when v(sbc)=$half fall=1
let out_rise = t_out_rise - t_clock
let out_fall = t_out_fall - t_clock
let window_delay = t_clock - $t_first
set out_rise = "$&out_rise"
set out_fall = "$&out_fall"
set window_delay = "$&window_delay"

* Setup: the latest edges that the run's own clock still samples with at
* most 20 ps more clock-to-output, each edge searched on its own flop
set lo_r = 50e-12
set hi_r = "$window_delay"
set lo_f = 50e-12
set hi_f = "$window_delay"
repeat 6
  let mid_r = ($lo_r + $hi_r) / 2
  let mid_f = ($lo_f + $hi_f) / 2
  set mid_r = "$&mid_r"
  set mid_f = "$&mid_f"
  let tau_r = $t_first + $mid_r - 1.5n - $comparator_rise
  let tau_f = $t_first + $mid_f - 1.5n - $comparator_fall
  alterparam tau_rise = $&tau_r
  alterparam tau_fall = $&tau_f
  reset
  tran 5p 3.3n
  meas tran t_clock when v(rclk)=$half rise=2
  let t_limit_r = t_clock + $out_rise + 20p
  let t_limit_f = t_clock + $out_fall + 20p
  meas tran v_rise find v(sca) at=$&t_limit_r
  meas tran v_fall find v(sbc) at=$&t_limit_f
  if v_rise gt $half
    set lo_r = "$mid_r"
  else
    set hi_r = "$mid_r"
  end
  if v_fall lt $half
    set lo_f = "$mid_f"
  else
    set hi_f = "$mid_f"
  end
end
let tau_r = $t_first + $lo_r - 1.5n - $comparator_rise
let tau_f = $t_first + $lo_f - 1.5n - $comparator_fall
alterparam tau_rise = $&tau_r
alterparam tau_fall = $&tau_f
reset
tran 5p 3.3n
meas tran t_clock when v(rclk)=$half rise=2
meas tran t_data_r when v(ca)=$half rise=1
meas tran t_data_f when v(bc)=$half fall=1
let setup_rise_ps = (t_clock - t_data_r) * 1e12
let setup_fall_ps = (t_clock - t_data_f) * 1e12
let setup_ps = setup_rise_ps
if setup_fall_ps gt setup_rise_ps
  let setup_ps = setup_fall_ps
end
set setup_rise_ps = "$&setup_rise_ps"
set setup_fall_ps = "$&setup_fall_ps"
set setup_ps = "$&setup_ps"

* Hold: the earliest edges after the clock that leave the old samples with
* no glitch past a tenth of vdd
let e_early = $window_delay - 100p
let e_late  = $window_delay + 200p
set lo_r = "$&e_early"
set hi_r = "$&e_late"
set lo_f = "$&e_early"
set hi_f = "$&e_late"
let v_low = 0.2 * $half
let v_high = 2 * $half - 0.2 * $half
set v_low = "$&v_low"
set v_high = "$&v_high"
repeat 6
  let mid_r = ($lo_r + $hi_r) / 2
  let mid_f = ($lo_f + $hi_f) / 2
  set mid_r = "$&mid_r"
  set mid_f = "$&mid_f"
  let tau_r = $t_first + $mid_r - 1.5n - $comparator_rise
  let tau_f = $t_first + $mid_f - 1.5n - $comparator_fall
  alterparam tau_rise = $&tau_r
  alterparam tau_fall = $&tau_f
  reset
  tran 5p 3.3n
  meas tran t_clock when v(rclk)=$half rise=2
  let t_to = t_clock + 250p
  meas tran v_peak max v(sca) from=$&t_clock to=$&t_to
  meas tran v_dip  min v(sbc) from=$&t_clock to=$&t_to
  if v_peak lt $v_low
    set hi_r = "$mid_r"
  else
    set lo_r = "$mid_r"
  end
  if v_dip gt $v_high
    set hi_f = "$mid_f"
  else
    set lo_f = "$mid_f"
  end
end
let tau_r = $t_first + $hi_r - 1.5n - $comparator_rise
let tau_f = $t_first + $hi_f - 1.5n - $comparator_fall
alterparam tau_rise = $&tau_r
alterparam tau_fall = $&tau_f
reset
tran 5p 3.3n
meas tran t_clock when v(rclk)=$half rise=2
meas tran t_data_r when v(ca)=$half rise=1
meas tran t_data_f when v(bc)=$half fall=1
let hold_rise_ps = (t_data_r - t_clock) * 1e12
let hold_fall_ps = (t_data_f - t_clock) * 1e12
let hold_ps = hold_rise_ps
if hold_fall_ps gt hold_rise_ps
  let hold_ps = hold_fall_ps
end
set hold_rise_ps = "$&hold_rise_ps"
set hold_fall_ps = "$&hold_fall_ps"
set hold_ps = "$&hold_ps"

echo "delay_ps = $delay_ps"
echo "delay_min_ps = $delay_min_ps"
echo "mask_ps = $mask_ps"
echo "clocks = $clocks"
echo "symbols = $symbols"
echo "extra_clocks = $extra_clocks"
echo "sample_errors = $sample_errors"
echo "setup_ps = $setup_ps"
echo "setup_rise_ps = $setup_rise_ps"
echo "setup_fall_ps = $setup_fall_ps"
echo "hold_ps = $hold_ps"
echo "hold_rise_ps = $hold_rise_ps"
echo "hold_fall_ps = $hold_fall_ps"
echo "clock_to_out_ps = $clock_to_out_ps"
echo "stream_delay_max_ps = $stream_delay_max_ps"
echo "cin_ff = $cin_ff"
.endc
.end
