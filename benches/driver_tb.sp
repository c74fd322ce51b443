* ==============================================================================
* driver_tb.sp   impedance, levels and edges of the wire driver
* ==============================================================================

.include ../circuits/driver.sp
.include ../circuits/pad.sp

.param code_p = 3
.param code_n = 3
.param level  = 0
.param enable = 1

* The loop over every code below moves code_p and code_n, so their values at
* parse time are kept here and restored for the figures at the nominal code.
.csparam nominal_p = {code_p}
.csparam nominal_n = {code_n}

* ------------------------------------------------------------------------------
* Driver, pad and load
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
X1     d1     d2     en     zp0    zp1    zp2    zn0    zn1    zn2    out    vdd    0      driver
X2     pad    out    vdd    0      pad

* Channel and far termination as a lab load. The far end sits at vdd/2, where
* the centre of the lane's Y termination settles.
Vprobe pad    load   0
Rload  load   term   50
Vterm  term   0      {vdd/2}

* ------------------------------------------------------------------------------
* Inputs through source impedance
* ------------------------------------------------------------------------------
* Operating points take the static value of level (0 low, 1 mid, 2 high). The
* transient run enables the driver at 0.5 ns, then from 2 ns sends low, high,
* low, mid, high, mid and low for one UI each.
Vd1    d1_s   0      dc {vdd*min(level, 1)}
+ pwl(0 0 2n 0 2.04n {vdd} 2.8n {vdd} 2.84n 0 3.6n 0 3.64n {vdd} 6n {vdd} 6.04n 0)
Vd2    d2_s   0      dc {vdd*max(level - 1, 0)}
+ pwl(0 0 2n 0 2.04n {vdd} 2.8n {vdd} 2.84n 0 4.4n 0 4.44n {vdd} 5.2n {vdd} 5.24n 0)

* The real source: a delay line at code 0 and its route, as in the lane. Its
* edges (about 62 ps rising and 75 ps falling, 20 to 80 %, at tt) set the
* driver's full-swing rise against fall, which ideal 40 ps edges hide.
Vddl   vddl   0      {vdd}
Xdl    d1_s   d2_s   0      0      0      0      0      d1_l   d2_l   vddl   0      delay_line
Xwd1   d1_l   0      cparasitic c=10f
Xwd2   d2_l   0      cparasitic c=10f
Vmd1   d1_l   d1     0
Vmd2   d2_l   d2     0

* Enable and trim from registers
Ven    en_s   0      dc {vdd*enable} pwl(0 0 0.5n 0 0.54n {vdd})
Vzp0   zp0_s  0      {vdd*(code_p - 2*floor(code_p/2))}
Vzp1   zp1_s  0      {vdd*(floor(code_p/2) - 2*floor(code_p/4))}
Vzp2   zp2_s  0      {vdd*floor(code_p/4)} ac 1
Vzn0   zn0_s  0      {vdd*(code_n - 2*floor(code_n/2))}
Vzn1   zn1_s  0      {vdd*(floor(code_n/2) - 2*floor(code_n/4))}
Vzn2   zn2_s  0      {vdd*floor(code_n/4)} ac 1
Ren    en_s   en     1k
Rzp0   zp0_s  zp0    1k
Rzp1   zp1_s  zp1    1k
Rzp2   zp2_s  zp2    1k
Rzn0   zn0_s  zn0    1k
Rzn1   zn1_s  zn1    1k
Rzn2   zn2_s  zn2    1k

.control

* ------------------------------------------------------------------------------
* Static levels at the nominal code
* ------------------------------------------------------------------------------
* Results are kept in variables, because every reset starts a new plot.
set code_p  = "$&nominal_p"
set code_n  = "$&nominal_n"
op
let supply  = v(vdd)
let half    = supply / 2
set supply  = "$&supply"
set half    = "$&half"
let value   = v(pad) * 1000
set v_low   = "$&value"
let value   = -i(vdd) * 1000
set i_low   = "$&value"
let value   = (v(out) - v(x1.x1_main)) / v(out)
set share_n = "$&value"

alterparam level = 1
reset
op
let value   = v(pad) * 1000
set v_mid   = "$&value"
let value   = -i(vdd) * 1000
set i_mid   = "$&value"

alterparam level = 2
reset
op
let value   = v(pad) * 1000
set v_high  = "$&value"
let value   = -i(vdd) * 1000
set i_high  = "$&value"
let value   = (v(x1.x1_main) - v(out)) / (v(vdd) - v(out))
set share_p = "$&value"

let rppd_share_pct = min($share_n, $share_p) * 100
echo "level_low_mv = $v_low"
echo "level_mid_mv = $v_mid"
echo "level_high_mv = $v_high"
echo "supply_low_ma = $i_low"
echo "supply_mid_ma = $i_mid"
echo "supply_high_ma = $i_high"
echo "rppd_share_pct = $&rppd_share_pct"

* ------------------------------------------------------------------------------
* Impedance at every code
* ------------------------------------------------------------------------------
* Both trims take the same code. The high level depends on zq_p alone, the low
* level on zq_n alone and the mid level on both.
let lower = $half - 0.02
let upper = $half + 0.02
set lower = "$&lower"
set upper = "$&upper"
set step_max = 0
set span_min = 1000
foreach state 0 1 2
  if $state = 0
    set name = low
  end
  if $state = 1
    set name = mid
  end
  if $state = 2
    set name = high
  end
  alterparam level = $state
  foreach code 0 1 2 3 4 5 6 7
    alterparam code_p = $code
    alterparam code_n = $code
    reset
    dc vterm $lower $upper 0.04
    let z = -(v(pad)[1] - v(pad)[0]) / (i(vprobe)[1] - i(vprobe)[0])
    echo "z_{$name}_c{$code}_ohm = $&z"
    if $code = 0
      set z_first = "$&z"
    else
      let step = ($z_prev / z - 1) * 100
      let worst = max(step, $step_max)
      set step_max = "$&worst"
    end
    set z_prev = "$&z"
  end
  let span = ($z_first / $z_prev - 1) * 100
  let span = min(span, $span_min)
  set span_min = "$&span"
end

* Nominal code
alterparam code_p = $code_p
alterparam code_n = $code_n
foreach state 0 1 2
  if $state = 0
    set name = low
  end
  if $state = 1
    set name = mid
  end
  if $state = 2
    set name = high
  end
  alterparam level = $state
  reset
  dc vterm $lower $upper 0.04
  let z = -(v(pad)[1] - v(pad)[0]) / (i(vprobe)[1] - i(vprobe)[0])
  set z_{$name} = "$&z"
end
echo "z_low_ohm = $z_low"
echo "z_mid_ohm = $z_mid"
echo "z_high_ohm = $z_high"
echo "trim_step_max_pct = $step_max"
echo "trim_span_min_pct = $span_min"

* ------------------------------------------------------------------------------
* High impedance
* ------------------------------------------------------------------------------
alterparam enable = 0
let lower = $half - 0.1
let upper = $half + 0.1
set lower = "$&lower"
set upper = "$&upper"

alterparam level = 0
reset
dc vterm $lower $upper 0.2
let z = -(v(pad)[1] - v(pad)[0]) / (i(vprobe)[1] - i(vprobe)[0])
set z_off = "$&z"

alterparam level = 2
reset
dc vterm $lower $upper 0.2
let z = -(v(pad)[1] - v(pad)[0]) / (i(vprobe)[1] - i(vprobe)[0])
let hiz_ohm = min(z, $z_off)
echo "hiz_ohm = $&hiz_ohm"

* ------------------------------------------------------------------------------
* Trim input capacitance
* ------------------------------------------------------------------------------
* Both bits are driven at once. They reach separate gates, so the larger of the
* two currents gives the worse input.
alterparam enable = 1
reset
ac lin 1 100meg 100meg
let cin_p       = real(imag(-i(vzp2)) / (2 * pi * 100e6) * 1e15)
let cin_n       = real(imag(-i(vzn2)) / (2 * pi * 100e6) * 1e15)
let cin_trim_ff = max(cin_p, cin_n)
echo "cin_trim_ff = $&cin_trim_ff"

* ------------------------------------------------------------------------------
* Edges at the nominal code
* ------------------------------------------------------------------------------
tran 1p 8.6n 0 2p

* Thresholds
let low    = $v_low / 1000
let mid    = $v_mid / 1000
let high   = $v_high / 1000
let x_full = (low + high) / 2
let x_low  = (low + mid) / 2
let x_high = (mid + high) / 2
let e20    = low + 0.2 * (high - low)
let e80    = low + 0.8 * (high - low)
let e_on   = low + 0.1 * (mid - low)

* Delays from the input to the pad crossing
* Each window opens the delay line's own delay after the input's, because the
* line takes 0.8 to 1.4 ns at code 0 over the corners and crossings
meas tran t_line trig v(d1_s) val=$half rise=1 targ v(d1) val=$half rise=1
let w19 = 1.9e-9 + t_line
let w20 = 2.0e-9 + t_line
let w26 = 2.6e-9 + t_line
let w27 = 2.7e-9 + t_line
let w35 = 3.5e-9 + t_line
let w43 = 4.3e-9 + t_line
let w51 = 5.1e-9 + t_line
let w59 = 5.9e-9 + t_line
let w68 = 6.8e-9 + t_line
meas tran t_on  trig v(en) val=$half rise=1         targ v(pad) val=$&e_on   fall=1
meas tran t_lh  trig v(d1) val=$half rise=1 td=$&w19 targ v(pad) val=$&x_full rise=1 td=$&w19
meas tran t_hl  trig v(d1) val=$half fall=1 td=$&w27 targ v(pad) val=$&x_full fall=1 td=$&w27
meas tran t_lm  trig v(d1) val=$half rise=1 td=$&w35 targ v(pad) val=$&x_low  rise=1 td=$&w35
meas tran t_mh  trig v(d2) val=$half rise=1 td=$&w43 targ v(pad) val=$&x_high rise=1 td=$&w43
meas tran t_hm  trig v(d2) val=$half fall=1 td=$&w51 targ v(pad) val=$&x_high fall=1 td=$&w51
meas tran t_ml  trig v(d1) val=$half fall=1 td=$&w59 targ v(pad) val=$&x_low  fall=1 td=$&w59

* Edges, input charge and supply charge
meas tran e_lh  trig v(pad) val=$&e20 rise=1 td=$&w19 targ v(pad) val=$&e80 rise=1 td=$&w19
meas tran e_hl  trig v(pad) val=$&e80 fall=1 td=$&w27 targ v(pad) val=$&e20 fall=1 td=$&w27
meas tran q_d1  integ i(vmd1) from=$&w19 to=$&w26
meas tran q_en  integ i(ven) from=0.45n to=1.8n
meas tran q_vdd integ i(vdd) from=$&w20 to=$&w68

let delay_lh_ps  = t_lh * 1e12
let delay_hl_ps  = t_hl * 1e12
let delay_lm_ps  = t_lm * 1e12
let delay_ml_ps  = t_ml * 1e12
let delay_mh_ps  = t_mh * 1e12
let delay_hm_ps  = t_hm * 1e12
let skew_full    = abs(t_lh - t_hl)
let skew_low     = abs(t_lm - t_ml)
let skew_high    = abs(t_mh - t_hm)
let rise_fall_ps = max(skew_full, max(skew_low, skew_high)) * 1e12
let edge_rise_ps = e_lh * 1e12
let edge_fall_ps = e_hl * 1e12
let enable_ps    = t_on * 1e12
let cin_d_ff     = q_d1 / $supply * 1e15
let cin_en_ff    = -q_en / $supply * 1e15

* Switching power at one transition a UI is what the supply delivers beyond
* the static current of the levels held, two UI each of low, mid and high.
let static_q     = 2 * 0.8e-9 * ($i_low + $i_mid + $i_high) / 1000
let switching_mw = (-q_vdd - static_q) * $supply / 4.8e-9 * 1000

echo "delay_lh_ps = $&delay_lh_ps"
echo "delay_hl_ps = $&delay_hl_ps"
echo "delay_lm_ps = $&delay_lm_ps"
echo "delay_ml_ps = $&delay_ml_ps"
echo "delay_mh_ps = $&delay_mh_ps"
echo "delay_hm_ps = $&delay_hm_ps"
echo "rise_fall_ps = $&rise_fall_ps"
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "enable_ps = $&enable_ps"
echo "cin_d_ff = $&cin_d_ff"
echo "cin_en_ff = $&cin_en_ff"
echo "switching_mw = $&switching_mw"
.endc
.end
