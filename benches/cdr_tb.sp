* ==============================================================================
* cdr_tb.sp   symbol clocks, delay, mask and sampling window of the cdr
* ==============================================================================

.include ../circuits/cdr.sp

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

.param stream = 1
.param tau    = 300p
.param flip   = 0
.param hi     = {vdd*stream}
.param lo     = {vdd*(1-stream)}

Vab1  ab1  0    PWL(0p {hi} 2000p {hi} 2040p 0 3000p 0 3040p {hi} 5900p {hi} 5940p 0 6800p 0
+                   6840p {hi} 7700p {hi} 7740p 0 10100p 0 10140p {hi} 10950p {hi} 10990p 0
+                   11630p 0 11670p {hi} 12400p {hi} 12440p 0 14000p 0 14040p {hi})
Vbc1  bc1  0    PWL(0p 0 2100p 0 2140p {hi} 2800p {hi} 2840p 0 5200p 0 5240p {hi} 6860p {hi}
+                   6900p 0 8600p 0 8640p {hi} 10800p {hi} 10840p 0 12500p 0 12540p {hi}
+                   14200p {hi} 14240p 0)
Vca1  ca1  0    PWL(0p 0 2200p 0 2240p {hi} 2900p {hi} 2940p 0 3650p 0 3690p {hi} 4550p {hi}
+                   4590p 0 7000p 0 7040p {hi} 9100p {hi} 9140p 0 11000p 0 11040p {hi}
+                   12600p {hi} 12640p 0 13400p 0 13440p {hi} 14100p {hi} 14140p 0)
Vab2  abs  ab1  PWL(0 {lo*(1-flip)} 1.5n {lo*(1-flip)} 1.54n {lo*flip})
Vbc2  bcs  bc1  PWL(0 0 {1.5n+tau} 0 {1.54n+tau} {lo})
Vca2  cas  ca1  PWL(0 {lo} 0.6n {lo} 0.64n 0)
Rab   abs  ab   250                                $ comparator output stage
Rbc   bcs  bc   250
Rca   cas  ca   250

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
* Setup search
* ------------------------------------------------------------------------------
* The latest second edge that each run's own clock still samples with at most
* 20 ps more clock-to-output.
set lo = 50e-12
set hi = "$delay_fall"
repeat 6
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam tau = $mid
  reset
  tran 5p 3.3n
  meas tran t_clock when v(rclk)=$half rise=2
  let t_limit = t_clock + $clock_out + 20p
  meas tran v_out find v(sbc) at=$&t_limit
  if v_out gt $half
    set lo = "$mid"
  else
    set hi = "$mid"
  end
end
alterparam tau = $lo
reset
tran 5p 3.3n
meas tran t_clock when v(rclk)=$half rise=2
meas tran t_data  when v(bc)=$half rise=1
let setup_ps = (t_clock - t_data) * 1e12
set setup_ps = "$&setup_ps"

* ------------------------------------------------------------------------------
* Hold search
* ------------------------------------------------------------------------------
* The earliest second edge after the clock that leaves the old sample with no
* glitch above a tenth of vdd.
let t_early = $delay_fall - 100p
let t_late  = $delay_fall + 200p
set lo = "$&t_early"
set hi = "$&t_late"
repeat 6
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam tau = $mid
  reset
  tran 5p 3.3n
  meas tran t_clock when v(rclk)=$half rise=2
  let t_to = t_clock + 250p
  meas tran v_peak max v(sbc) from=$&t_clock to=$&t_to
  if v_peak lt (0.2 * $half)
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
alterparam tau = $hi
reset
tran 5p 3.3n
meas tran t_clock when v(rclk)=$half rise=2
meas tran t_data  when v(bc)=$half rise=1
let hold_ps = (t_data - t_clock) * 1e12
set hold_ps = "$&hold_ps"

echo "delay_ps = $delay_ps"
echo "delay_min_ps = $delay_min_ps"
echo "mask_ps = $mask_ps"
echo "clocks = $clocks"
echo "symbols = $symbols"
echo "extra_clocks = $extra_clocks"
echo "sample_errors = $sample_errors"
echo "setup_ps = $setup_ps"
echo "hold_ps = $hold_ps"
echo "clock_to_out_ps = $clock_to_out_ps"
echo "stream_delay_max_ps = $stream_delay_max_ps"
echo "cin_ff = $cin_ff"
.endc
.end
