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
Vi036 vdd  vdd036 0
Xs036 p036 n036 step cm=0.36
X036  p036 n036 en out036 vdd036 0 comparator
Xl036 out036 vdd 0 next

Vi060 vdd  vdd060 0
Xs060 p060 n060 step cm=0.60
X060  p060 n060 en out060 vdd060 0 comparator
Xl060 out060 vdd 0 next

Vi084 vdd  vdd084 0
Xs084 p084 n084 step cm=0.84
X084  p084 n084 en out084 vdd084 0 comparator
Xl084 out084 vdd 0 next

* Wake from disabled, 80 mV held at 0.60 V
Vwp   wp   0    {0.6 + od_small/2}
Vwn   wn   0    {0.6 - od_small/2}
Vwen  wen_src 0 pwl(0 0 2n 0 2.05n {vdd})
Rwen  wen_src wen 1k
Xw    wp   wn   wen  outw vdd 0 comparator
Xlw   outw vdd  0    next

* Offset, input capacitance and disable
Vcmo  cmo  0    0.6
Vdo   po   cmo  0 ac 1
Vio   vdd  vddo 0
Veno  eno  0    {vdd}
Xo    po   cmo  eno outo vddo 0 comparator
Xlo   outo vdd  0 next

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

* Wake, en at half supply to out at half supply
meas tran twake trig v(wen) val=$&half rise=1 targ v(outw) val=$&half rise=1
let wake = twake * 1e12
echo "wake_ps = $&wake"

* Supply, average over the whole pattern at 0.60 V
meas tran iavg avg i(vi060) from=0 to=8.2n
let supply = iavg * 1e6
echo "supply_ua = $&supply"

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
