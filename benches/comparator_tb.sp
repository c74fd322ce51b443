* ==============================================================================
* comparator_tb.sp   delay, offset and supply of the comparator
* ==============================================================================

.include ../circuits/comparator.sp

.param od_small = 0.08
.param od_large = 0.3

Vdd   vdd  0    {vdd}
Ven   en_src 0  {vdd}
Ren   en_src en 1k

* ------------------------------------------------------------------------------
* Stimulus and load
* ------------------------------------------------------------------------------
* Differential steps through 50 ohm per input, 50 ps ramps. The 80 mV steps
* start from 300 mV of the other sign, as a wire pair does after a full swing.
.subckt step p n cm=0.6
.param hs = {od_small/2}
.param hl = {od_large/2}
Vp    sp   0    pwl(0 {cm-hl} 1n {cm-hl} 1.05n {cm+hs} 2.2n {cm+hs} 2.25n {cm+hl}
+                   3.4n {cm+hl} 3.45n {cm-hs} 4.6n {cm-hs} 4.65n {cm-hl}
+                   5.8n {cm-hl} 5.85n {cm+hl} 7n {cm+hl} 7.05n {cm-hl})
Vn    sn   0    pwl(0 {cm+hl} 1n {cm+hl} 1.05n {cm-hs} 2.2n {cm-hs} 2.25n {cm-hl}
+                   3.4n {cm-hl} 3.45n {cm+hs} 4.6n {cm+hs} 4.65n {cm+hl}
+                   5.8n {cm+hl} 5.85n {cm-hl} 7n {cm-hl} 7.05n {cm+hl})
Rp    sp   p    50
Rn    sn   n    50
.ends step

* Next stage, cdr and phase detector inputs as one inverter, plus 10 fF of wire
.subckt next in vdd vss
XMP   o    in   vdd  vdd  sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ 16 fF with the nmos
XMN   o    in   vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCO   o    vss  cparasitic c=2f
XCW   in   vss  cparasitic c=10f
.ends next

* ------------------------------------------------------------------------------
* Comparators at three common modes
* ------------------------------------------------------------------------------
* Every instance but the offset one has its trim at zero (all five bits low).
Vi036 vdd  vdd036 0
Xs036 p036 n036 step cm=0.36
X036  p036 n036 en 0 0 0 0 0 out036 vdd036 0 comparator
Xl036 out036 vdd 0 next

Vi060 vdd  vdd060 0
Xs060 p060 n060 step cm=0.60
X060  p060 n060 en 0 0 0 0 0 out060 vdd060 0 comparator
Xl060 out060 vdd 0 next

Vi084 vdd  vdd084 0
Xs084 p084 n084 step cm=0.84
X084  p084 n084 en 0 0 0 0 0 out084 vdd084 0 comparator
Xl084 out084 vdd 0 next

* Wake from disabled, 80 mV held at 0.60 V
Vwp   wp   0    {0.6 + od_small/2}
Vwn   wn   0    {0.6 - od_small/2}
Vwen  wen_src 0 pwl(0 0 2n 0 2.05n {vdd})
Rwen  wen_src wen 1k
Xw    wp   wn   wen 0 0 0 0 0 outw vdd 0 comparator
Xlw   outw vdd  0    next

* Offset, input capacitance and disable
Vcmo  cmo  0    0.6
Vdo   po   cmo  0 ac 1
Vio   vdd  vddo 0
Veno  eno  0    {vdd}
Vt0   t0   0    0
Vt1   t1   0    0
Vt2   t2   0    0
Vt3   t3   0    0
Vts   ts   0    0
Xo    po   cmo  eno t0 t1 t2 t3 ts outo vddo 0 comparator
Xlo   outo vdd  0 next

* ------------------------------------------------------------------------------
* Delay against overdrive at 0.60 V
* ------------------------------------------------------------------------------
* The pattern of step with the small step set for each instance. The 80 mV and
* 300 mV points are the 0.60 V comparator above.
.subckt overdrive p n od=0.08
.param hs = {od/2}
.param hl = {od_large/2}
Vp    sp   0    pwl(0 {0.6-hl} 1n {0.6-hl} 1.05n {0.6+hs} 2.2n {0.6+hs} 2.25n {0.6+hl}
+                   3.4n {0.6+hl} 3.45n {0.6-hs} 4.6n {0.6-hs} 4.65n {0.6-hl})
Vn    sn   0    pwl(0 {0.6+hl} 1n {0.6+hl} 1.05n {0.6-hs} 2.2n {0.6-hs} 2.25n {0.6-hl}
+                   3.4n {0.6-hl} 3.45n {0.6+hs} 4.6n {0.6+hs} 4.65n {0.6+hl})
Rp    sp   p    50
Rn    sn   n    50
.ends overdrive

Xs020 p020 n020 overdrive od=0.02
X020  p020 n020 en 0 0 0 0 0 out020 vdd 0 comparator
Xl020 out020 vdd 0 next

Xs040 p040 n040 overdrive od=0.04
X040  p040 n040 en 0 0 0 0 0 out040 vdd 0 comparator
Xl040 out040 vdd 0 next

Xs160 p160 n160 overdrive od=0.16
X160  p160 n160 en 0 0 0 0 0 out160 vdd 0 comparator
Xl160 out160 vdd 0 next

* ------------------------------------------------------------------------------
* After 630 mV of the other sign
* ------------------------------------------------------------------------------
* In every wire state one pair holds high against low, up to 630 mV with the
* drivers at their limits, and a rotation takes it to 80 mV of the other sign.
* The 630 mV steps after 630 mV give the fastest edge, against which the
* overdrive change is taken.
.param od_full = 0.63
.subckt full p n cm=0.6
.param hs = {od_small/2}
.param hf = {od_full/2}
Vp    sp   0    pwl(0 {cm-hf} 1n {cm-hf} 1.05n {cm+hs} 2.2n {cm+hs} 2.25n {cm+hf}
+                   3.4n {cm+hf} 3.45n {cm-hs} 4.6n {cm-hs} 4.65n {cm-hf}
+                   5.8n {cm-hf} 5.85n {cm+hf} 7n {cm+hf} 7.05n {cm-hf})
Vn    sn   0    pwl(0 {cm+hf} 1n {cm+hf} 1.05n {cm-hs} 2.2n {cm-hs} 2.25n {cm-hf}
+                   3.4n {cm-hf} 3.45n {cm+hs} 4.6n {cm+hs} 4.65n {cm+hf}
+                   5.8n {cm+hf} 5.85n {cm-hf} 7n {cm-hf} 7.05n {cm+hf})
Rp    sp   p    50
Rn    sn   n    50
.ends full

Xg036 pg036 ng036 full cm=0.36
Xh036 pg036 ng036 en 0 0 0 0 0 outg036 vdd 0 comparator
Xk036 outg036 vdd 0 next

Xg060 pg060 ng060 full cm=0.60
Xh060 pg060 ng060 en 0 0 0 0 0 outg060 vdd 0 comparator
Xk060 outg060 vdd 0 next

Xg084 pg084 ng084 full cm=0.84
Xh084 pg084 ng084 en 0 0 0 0 0 outg084 vdd 0 comparator
Xk084 outg084 vdd 0 next

* ------------------------------------------------------------------------------
* Single input against a held mid
* ------------------------------------------------------------------------------
* On the training pattern the BC comparator sees B swing between low and high
* against C at mid on inn, and the CA comparator sees A swing on inn against C
* on inp. Levels follow the supply as the driver's do, and the 125 ps ramps
* give 75 ps from 20 to 80 %, as at the receiver pad. One UI a state.
.param s_low  = {vdd/4}
.param s_mid  = {vdd/2}
.param s_high = {3*vdd/4}
.subckt swing out
Vs    s    0    pwl(0 {s_low} 1n {s_low} 1.125n {s_high} 1.8n {s_high} 1.925n {s_low}
+                   2.6n {s_low} 2.725n {s_high} 3.4n {s_high} 3.525n {s_low}
+                   4.2n {s_low} 4.325n {s_high} 5n {s_high} 5.125n {s_low})
Rs    s    out  50
.ends swing

.subckt held out
Vs    s    0    {s_mid}
Rs    s    out  50
.ends held

Xsip  psp  swing
Xsin  nsp  held
Xsp   psp  nsp  en 0 0 0 0 0 outsp vdd 0 comparator
Xlsp  outsp vdd 0 next

Xsnp  psn  held
Xsnn  nsn  swing
Xsn   psn  nsn  en 0 0 0 0 0 outsn vdd 0 comparator
Xlsn  outsn vdd 0 next

.tran 1p 8.2n

.control
run
let half = v(vdd)[0] / 2
set halfv = "$&half"

* Delays, 80 mV then 300 mV overdrive, input crossing to half supply
let d036 = v(p036) - v(n036)
let d060 = v(p060) - v(n060)
let d084 = v(p084) - v(n084)
meas tran r036 trig d036 val=0 rise=1 targ v(out036) val=$&half rise=1
meas tran f036 trig d036 val=0 fall=1 targ v(out036) val=$&half fall=1
meas tran r060 trig d060 val=0 rise=1 targ v(out060) val=$&half rise=1
meas tran f060 trig d060 val=0 fall=1 targ v(out060) val=$&half fall=1
meas tran r084 trig d084 val=0 rise=1 targ v(out084) val=$&half rise=1
meas tran f084 trig d084 val=0 fall=1 targ v(out084) val=$&half fall=1
meas tran rl060 trig d060 val=0 rise=2 targ v(out060) val=$&half rise=2
meas tran fl060 trig d060 val=0 fall=2 targ v(out060) val=$&half fall=2

let delay_cm036_rise = r036 * 1e12
let delay_cm036_fall = f036 * 1e12
let delay_cm060_rise = r060 * 1e12
let delay_cm060_fall = f060 * 1e12
let delay_cm084_rise = r084 * 1e12
let delay_cm084_fall = f084 * 1e12
let delay_od300_rise = rl060 * 1e12
let delay_od300_fall = fl060 * 1e12

let delay_cm036 = max(delay_cm036_rise, delay_cm036_fall)
let delay_cm060 = max(delay_cm060_rise, delay_cm060_fall)
let delay_cm084 = max(delay_cm084_rise, delay_cm084_fall)
let delay_od300 = max(delay_od300_rise, delay_od300_fall)
let rise_fall   = abs(delay_cm060_rise - delay_cm060_fall)
let od_change   = max(delay_cm060_rise - delay_od300_rise, delay_cm060_fall - delay_od300_fall)
echo "delay_cm036_rise_ps = $&delay_cm036_rise"
echo "delay_cm036_fall_ps = $&delay_cm036_fall"
echo "delay_cm036_ps = $&delay_cm036"
echo "delay_cm060_rise_ps = $&delay_cm060_rise"
echo "delay_cm060_fall_ps = $&delay_cm060_fall"
echo "delay_cm060_ps = $&delay_cm060"
echo "delay_cm084_rise_ps = $&delay_cm084_rise"
echo "delay_cm084_fall_ps = $&delay_cm084_fall"
echo "delay_cm084_ps = $&delay_cm084"
echo "delay_od300_rise_ps = $&delay_od300_rise"
echo "delay_od300_fall_ps = $&delay_od300_fall"
echo "delay_od300_ps = $&delay_od300"
echo "rise_fall_ps = $&rise_fall"
echo "overdrive_change_ps = $&od_change"

* Delay against overdrive, each from 300 mV of the other sign
let d020 = v(p020) - v(n020)
let d040 = v(p040) - v(n040)
let d160 = v(p160) - v(n160)
meas tran r020 trig d020 val=0 rise=1 targ v(out020) val=$&half rise=1
meas tran f020 trig d020 val=0 fall=1 targ v(out020) val=$&half fall=1
meas tran r040 trig d040 val=0 rise=1 targ v(out040) val=$&half rise=1
meas tran f040 trig d040 val=0 fall=1 targ v(out040) val=$&half fall=1
meas tran r160 trig d160 val=0 rise=1 targ v(out160) val=$&half rise=1
meas tran f160 trig d160 val=0 fall=1 targ v(out160) val=$&half fall=1

let delay_od020_rise = r020 * 1e12
let delay_od020_fall = f020 * 1e12
let delay_od040_rise = r040 * 1e12
let delay_od040_fall = f040 * 1e12
let delay_od160_rise = r160 * 1e12
let delay_od160_fall = f160 * 1e12
let delay_od020 = max(delay_od020_rise, delay_od020_fall)
let delay_od040 = max(delay_od040_rise, delay_od040_fall)
let delay_od160 = max(delay_od160_rise, delay_od160_fall)
echo "delay_od020_rise_ps = $&delay_od020_rise"
echo "delay_od020_fall_ps = $&delay_od020_fall"
echo "delay_od020_ps = $&delay_od020"
echo "delay_od040_rise_ps = $&delay_od040_rise"
echo "delay_od040_fall_ps = $&delay_od040_fall"
echo "delay_od040_ps = $&delay_od040"
echo "delay_od160_rise_ps = $&delay_od160_rise"
echo "delay_od160_fall_ps = $&delay_od160_fall"
echo "delay_od160_ps = $&delay_od160"

* After 630 mV: 80 mV on the first rise and fall, 630 mV on the second
let change = -1000
foreach cm 036 060 084
  let dg = v(pg$cm) - v(ng$cm)
  meas tran ra trig dg val=0 rise=1 targ v(outg$cm) val=$&half rise=1
  meas tran fa trig dg val=0 fall=1 targ v(outg$cm) val=$&half fall=1
  meas tran rf trig dg val=0 rise=2 targ v(outg$cm) val=$&half rise=2
  meas tran ff trig dg val=0 fall=2 targ v(outg$cm) val=$&half fall=2
  let after_rise = ra * 1e12
  let after_fall = fa * 1e12
  let full_rise  = rf * 1e12
  let full_fall  = ff * 1e12
  let after = max(after_rise, after_fall)
  let full  = max(full_rise, full_fall)
  let change_cm = max(after_rise - full_rise, after_fall - full_fall)
  let change = max(change, change_cm)
  echo "delay_cm{$cm}_after630_rise_ps = $&after_rise"
  echo "delay_cm{$cm}_after630_fall_ps = $&after_fall"
  echo "delay_cm{$cm}_after630_ps = $&after"
  echo "delay_cm{$cm}_od630_rise_ps = $&full_rise"
  echo "delay_cm{$cm}_od630_fall_ps = $&full_fall"
  echo "delay_cm{$cm}_od630_ps = $&full"
  echo "overdrive_change_cm{$cm}_ps = $&change_cm"
  unlet ra fa rf ff after_rise after_fall full_rise full_fall after full change_cm dg
end
echo "overdrive_change_630_ps = $&change"

* Single input, third rise and fall of the pattern, named by the output edge.
* The pair split is what the comparators add between the rising pair (BC and
* CA both rise) and the falling pair on the training pattern.
let dsp = v(psp) - v(nsp)
let dsn = v(psn) - v(nsn)
meas tran rsp trig dsp val=0 rise=3 targ v(outsp) val=$&half rise=3
meas tran fsp trig dsp val=0 fall=3 targ v(outsp) val=$&half fall=3
meas tran rsn trig dsn val=0 rise=3 targ v(outsn) val=$&half rise=3
meas tran fsn trig dsn val=0 fall=3 targ v(outsn) val=$&half fall=3

let single_inp_rise  = rsp * 1e12
let single_inp_fall  = fsp * 1e12
let single_inn_rise  = rsn * 1e12
let single_inn_fall  = fsn * 1e12
let single_inp_split = single_inp_rise - single_inp_fall
let single_inn_split = single_inn_rise - single_inn_fall
let single_pair      = (single_inp_rise - single_inn_rise) - (single_inp_fall - single_inn_fall)
let single_split     = abs(single_pair)
echo "single_inp_rise_ps = $&single_inp_rise"
echo "single_inp_fall_ps = $&single_inp_fall"
echo "single_inn_rise_ps = $&single_inn_rise"
echo "single_inn_fall_ps = $&single_inn_fall"
echo "single_inp_split_ps = $&single_inp_split"
echo "single_inn_split_ps = $&single_inn_split"
echo "single_pair_split_ps = $&single_pair"
echo "single_split_ps = $&single_split"

* Wake, en at half supply to out at half supply
meas tran twake trig v(wen) val=$&half rise=1 targ v(outw) val=$&half rise=1
let wake = twake * 1e12
echo "wake_ps = $&wake"

* Supply, average over the whole pattern at 0.60 V
meas tran iavg avg i(vi060) from=0 to=8.2n
let supply = iavg * 1e6
echo "supply_ua = $&supply"

* Energy of three comparators a symbol, supply and the power the inputs draw
let input_power = v(p060) * (-i(v.xs060.vp)) + v(n060) * (-i(v.xs060.vn))
meas tran pin avg input_power from=0 to=8.2n
let energy = 3 * (iavg * v(vdd)[0] + pin) * 0.8e-9 * 1e12
echo "energy_lane_pj = $&energy"

* Offset, input difference that puts out at half supply
dc Vdo -50m 50m 0.1m
meas dc vos when v(outo)=$halfv cross=1
let offset = vos * 1e3
echo "offset_mv = $&offset"

alter Vcmo dc = 0.36
dc Vdo -50m 50m 0.1m
meas dc vos036 when v(outo)=$halfv cross=1
let offset036 = vos036 * 1e3
echo "offset_cm036_mv = $&offset036"

alter Vcmo dc = 0.84
dc Vdo -50m 50m 0.1m
meas dc vos084 when v(outo)=$halfv cross=1
let offset084 = vos084 * 1e3
echo "offset_cm084_mv = $&offset084"
alter Vcmo dc = 0.6

* Input capacitance of inp with inn held
ac lin 1 100meg 100meg
let cin = real(imag(-i(vdo)) / (2 * pi * 100e6) * 1e15)
echo "cin_ff = $&cin"

* Disabled, inputs balanced
alter Veno dc = 0
op
let off_supply = i(vio) * 1e9
let off_out    = v(outo) * 1e3
echo "off_supply_na = $&off_supply"
echo "off_out_mv = $&off_out"
.endc
.end
