* ==============================================================================
* serializer_tb.sp   slot delays, glitches and capture window of the serializer
* ==============================================================================

.include ../circuits/serializer.sp

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param period      = 3.2n
.param ui          = 800p
.param t0          = 1.7n
.param edge        = 50p
.param launch      = 1.5n
.param capture     = {t0 - ui}
.param setup_probe = 400p
.param hold_probe  = 1.2n

.csparam half    = {vdd / 2}
.csparam period  = {period}
.csparam ui      = {ui}
.csparam t0      = {t0}
.csparam launch  = {launch}
.csparam capture = {capture}

* Supply
Vdd   vdd  0    {vdd}

* ------------------------------------------------------------------------------
* Clocks through 200 ohm
* ------------------------------------------------------------------------------
* ck0 rises through vdd/2 at t0 + n * period.
Vck0    ck0_src    0  pulse(0 {vdd} {t0 - edge/2}                 {edge} {edge} {period/2 - edge} {period})
Vck90   ck90_src   0  pulse(0 {vdd} {t0 + ui - edge/2}            {edge} {edge} {period/2 - edge} {period})
Vck180  ck180_src  0  pulse(0 {vdd} {t0 + 2*ui - period - edge/2} {edge} {edge} {period/2 - edge} {period})
Vck270  ck270_src  0  pulse(0 {vdd} {t0 + 3*ui - period - edge/2} {edge} {edge} {period/2 - edge} {period})
Rck0    ck0_src    ck0    200
Rck90   ck90_src   ck90   200
Rck180  ck180_src  ck180  200
Rck270  ck270_src  ck270  200

* ------------------------------------------------------------------------------
* Data through 200 ohm
* ------------------------------------------------------------------------------
* Frame j leaves from t0 + j * period. Its word changes at
* t0 + (j - 1) * period + launch, except word 0, whose d0 is a pulse around the
* first ck270 edge (capture). That pulse moves in the set-up and hold searches.
* The words 1000, 1010, 0011, 0111 and 1101 give every slot boundary the pairs
* 00, 01, 10 and 11.
Vd0   d0_src  0  pwl(0 0
+                    {capture - setup_probe - edge/2}    0
+                    {capture - setup_probe + edge/2}    {vdd}
+                    {capture + hold_probe - edge/2}     {vdd}
+                    {capture + hold_probe + edge/2}     0
+                    {t0 + launch - edge/2}              0
+                    {t0 + launch + edge/2}              {vdd}
+                    {t0 + period + launch - edge/2}     {vdd}
+                    {t0 + period + launch + edge/2}     0
+                    {t0 + 3*period + launch - edge/2}   0
+                    {t0 + 3*period + launch + edge/2}   {vdd})
Vd1   d1_src  0  pwl(0 0
+                    {t0 + 2*period + launch - edge/2}   0
+                    {t0 + 2*period + launch + edge/2}   {vdd})
Vd2   d2_src  0  pwl(0 0
+                    {t0 + launch - edge/2}              0
+                    {t0 + launch + edge/2}              {vdd}
+                    {t0 + 3*period + launch - edge/2}   {vdd}
+                    {t0 + 3*period + launch + edge/2}   0)
Vd3   d3_src  0  pwl(0 0
+                    {t0 + period + launch - edge/2}     0
+                    {t0 + period + launch + edge/2}     {vdd})
Rd0   d0_src  d0  200
Rd1   d1_src  d1  200
Rd2   d2_src  d2  200
Rd3   d3_src  d3  200

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
Xdut  d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd 0 serializer

* Delay line input, about 8 fF, and 5 fF of wire
XMlp  line  out  vdd  vdd  sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
XMln  line  out  0    0    sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XCw   out   0    cparasitic c=5f
XCl   line  0    cparasitic c=10f

* The model reads the slot delays alone, so it runs the bench with windows 0
.param windows = 1
.csparam windows = {windows}

.tran 5p {t0 + 5*period}

.control
run

* ------------------------------------------------------------------------------
* Slot delays
* ------------------------------------------------------------------------------
* A slot's rising edge is timed from its opening clock. Its falling edge is
* caused by the clock two phases away, which falls at the same instant, and is
* timed from the opening clock too.
let tb = t0 + 1*period + 0*ui - 200p
meas tran t_slot0_rise trig v(ck0)    val=$&half td=$&tb rise=1 targ v(out) val=$&half td=$&tb rise=1
let tb = t0 + 3*period + 0*ui - 200p
meas tran t_slot0_fall trig v(ck0)    val=$&half td=$&tb rise=1 targ v(out) val=$&half td=$&tb fall=1
let tb = t0 + 3*period + 1*ui - 200p
meas tran t_slot1_rise trig v(ck90)   val=$&half td=$&tb rise=1 targ v(out) val=$&half td=$&tb rise=1
let tb = t0 + 1*period + 1*ui - 200p
meas tran t_slot1_fall trig v(ck90)   val=$&half td=$&tb rise=1 targ v(out) val=$&half td=$&tb fall=1
let tb = t0 + 1*period + 2*ui - 200p
meas tran t_slot2_rise trig v(ck180)  val=$&half td=$&tb rise=1 targ v(out) val=$&half td=$&tb rise=1
let tb = t0 + 4*period + 2*ui - 200p
meas tran t_slot2_fall trig v(ck180)  val=$&half td=$&tb rise=1 targ v(out) val=$&half td=$&tb fall=1
let tb = t0 + 4*period + 3*ui - 200p
meas tran t_slot3_rise trig v(ck270)  val=$&half td=$&tb rise=1 targ v(out) val=$&half td=$&tb rise=1
let tb = t0 + 1*period + 3*ui - 200p
meas tran t_slot3_fall trig v(ck270)  val=$&half td=$&tb rise=1 targ v(out) val=$&half td=$&tb fall=1

let rise_ps = vector(4)
let fall_ps = vector(4)
let rise_ps[0] = 1e12 * t_slot0_rise
let rise_ps[1] = 1e12 * t_slot1_rise
let rise_ps[2] = 1e12 * t_slot2_rise
let rise_ps[3] = 1e12 * t_slot3_rise
let fall_ps[0] = 1e12 * t_slot0_fall
let fall_ps[1] = 1e12 * t_slot1_fall
let fall_ps[2] = 1e12 * t_slot2_fall
let fall_ps[3] = 1e12 * t_slot3_fall
let rise_fall_ps   = vecmax(abs(rise_ps - fall_ps))
let slot_spread_ps = max(vecmax(rise_ps), vecmax(fall_ps)) - min(vecmin(rise_ps), vecmin(fall_ps))

* Output edge, 20 to 80 %
let low  = 0.4 * half
let high = 1.6 * half
let tb = t0 + period - 200p
meas tran out_rise trig v(out) val=$&low  td=$&tb rise=1 targ v(out) val=$&high td=$&tb rise=1
let tb = t0 + 3*period - 200p
meas tran out_fall trig v(out) val=$&high td=$&tb fall=1 targ v(out) val=$&low  td=$&tb fall=1
let out_edge_ps = 1e12 * max(out_rise, out_fall)

* ------------------------------------------------------------------------------
* Bits and glitches
* ------------------------------------------------------------------------------
* Slot i mod 4 of frame floor(i/4) opens at t0 + i * ui. Each slot is read
* 600 ps after it opens, past the slowest delay. The boundary into frame 0
* follows the start-up and is left out of the glitch check.
compose stream values 1 0 0 0  1 0 1 0  0 0 1 1  0 1 1 1  1 1 0 1
let bit_errors = 0
let glitch_mv  = 0
let i = 0
while i lt 20
  let ta = t0 + i*ui + 600p
  meas tran v_slot find v(out) at=$&ta
  if (v_slot gt half) ne stream[i]
    let bit_errors = bit_errors + 1
  end
  let i = i + 1
end

let i = 1
while i lt 20
  let before = stream[i - 1]
  let after  = stream[i]
  if before eq after
    let ta = t0 + i*ui - 100p
    let tz = ta + 600p
    meas tran v_top    max v(out) from=$&ta to=$&tz
    meas tran v_bottom min v(out) from=$&ta to=$&tz
    if before eq 1
      let excursion = 1000 * (2*half - v_bottom)
    else
      let excursion = 1000 * v_top
    end
    if excursion gt glitch_mv
      let glitch_mv = excursion
    end
  end
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Input capacitance from the charge of one rising edge
* ------------------------------------------------------------------------------
let i_ck0   = -vck0#branch
let i_ck90  = -vck90#branch
let i_ck180 = -vck180#branch
let i_ck270 = -vck270#branch
let i_d0    = -vd0#branch
let ta = t0 - 100p
let tz = t0 + 600p
meas tran q_ck0   integ i_ck0   from=$&ta to=$&tz
let ta = t0 + ui - 100p
let tz = t0 + ui + 600p
meas tran q_ck90  integ i_ck90  from=$&ta to=$&tz
let ta = t0 + 2*ui - 100p
let tz = t0 + 2*ui + 600p
meas tran q_ck180 integ i_ck180 from=$&ta to=$&tz
let ta = t0 + 3*ui - 100p
let tz = t0 + 3*ui + 600p
meas tran q_ck270 integ i_ck270 from=$&ta to=$&tz
let ck_in_ff = 1e15 * max(max(q_ck0, q_ck90), max(q_ck180, q_ck270)) / (2*half)
let ta = t0 + launch - 100p
let tz = ta + 600p
meas tran q_d0    integ i_d0    from=$&ta to=$&tz
let d_in_ff = 1e15 * q_d0 / (2*half)

* ------------------------------------------------------------------------------
* Figures of the pattern run
* ------------------------------------------------------------------------------
let t_slot0_rise_ps = rise_ps[0]
let t_slot1_rise_ps = rise_ps[1]
let t_slot2_rise_ps = rise_ps[2]
let t_slot3_rise_ps = rise_ps[3]
let t_slot0_fall_ps = fall_ps[0]
let t_slot1_fall_ps = fall_ps[1]
let t_slot2_fall_ps = fall_ps[2]
let t_slot3_fall_ps = fall_ps[3]
echo "t_slot0_rise_ps = $&t_slot0_rise_ps"
echo "t_slot0_fall_ps = $&t_slot0_fall_ps"
echo "t_slot1_rise_ps = $&t_slot1_rise_ps"
echo "t_slot1_fall_ps = $&t_slot1_fall_ps"
echo "t_slot2_rise_ps = $&t_slot2_rise_ps"
echo "t_slot2_fall_ps = $&t_slot2_fall_ps"
echo "t_slot3_rise_ps = $&t_slot3_rise_ps"
echo "t_slot3_fall_ps = $&t_slot3_fall_ps"
echo "rise_fall_ps = $&rise_fall_ps"
echo "slot_spread_ps = $&slot_spread_ps"
echo "out_edge_ps = $&out_edge_ps"
echo "bit_errors = $&bit_errors"
echo "glitch_mv = $&glitch_mv"
echo "ck_in_ff = $&ck_in_ff"
echo "d_in_ff = $&d_in_ff"

* ------------------------------------------------------------------------------
* Capture window of d0 on ck270
* ------------------------------------------------------------------------------
* Each search run stops in slot 0 of frame 0 and reads the captured bit there.
* A search whose pass or fail bound never moved left its range, and prints no
* figure.
if windows = 1
  setplot const
  let t_read = t0 + 450p
  let t_stop = t0 + 600p

  * Set-up search, d0 rising
  let fail = -150p
  let pass = 250p
  let n = 0
  while n lt 9
    let probe = (fail + pass) / 2
    alterparam setup_probe = $&probe
    reset
    tran 5p $&t_stop
    meas tran v_read find v(out) at=$&t_read
    if v_read gt half
      let pass = probe
    else
      let fail = probe
    end
    destroy
    let n = n + 1
  end
  let inside = (pass lt 250p) * (fail gt -150p)
  if inside
    alterparam setup_probe = $&pass
    reset
    tran 5p $&t_stop
    let ta = capture - 500p
    meas tran t_d0  when v(d0)=$&half    td=$&ta rise=1
    meas tran t_clk when v(ck270)=$&half td=$&ta rise=1
    let d_setup_ps = 1e12 * (t_clk - t_d0)
    echo "d_setup_ps = $&d_setup_ps"
    destroy
  else
    echo "set-up search left its range"
  end

  * Hold search, d0 falling
  alterparam setup_probe = 400p
  let fail = -250p
  let pass = 150p
  let n = 0
  while n lt 9
    let probe = (fail + pass) / 2
    alterparam hold_probe = $&probe
    reset
    tran 5p $&t_stop
    meas tran v_read find v(out) at=$&t_read
    if v_read gt half
      let pass = probe
    else
      let fail = probe
    end
    destroy
    let n = n + 1
  end
  let inside = (pass lt 150p) * (fail gt -250p)
  if inside
    alterparam hold_probe = $&pass
    reset
    tran 5p $&t_stop
    let ta = capture - 500p
    meas tran t_d0  when v(d0)=$&half    td=$&ta fall=1
    meas tran t_clk when v(ck270)=$&half td=$&ta rise=1
    let d_hold_ps = 1e12 * (t_d0 - t_clk)
    echo "d_hold_ps = $&d_hold_ps"
  else
    echo "hold search left its range"
  end
end
.endc
.end
