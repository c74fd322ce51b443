* ==============================================================================
* delay_line_tb.sp   delay against code, both paths and both edges
* ==============================================================================

.include ../circuits/serializer.sp
.include ../circuits/delay_line.sp
.include ../circuits/driver.sp
.include ../circuits/pad.sp

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param period = 3.2n
.param ui     = 800p
.param edge   = 50p
.param t0     = 2.5n
.param t_long = 6n

.csparam supply = {vdd}
.csparam t_long = {t_long}

Vdd   vdd  0    {vdd}

* ------------------------------------------------------------------------------
* Serializers as in the lane
* ------------------------------------------------------------------------------

* Clocks through 200 ohm, one period each
* ck0 rises through vdd/2 at t0. The phases start with ck90, so that every
* flop has taken its bit before its slot first opens, and no bit is left over
* from the operating point.
Vck0    ck0_src    0  pulse(0 {vdd} {t0 - edge/2}        {edge} {edge} {period/2 - edge} {period} 1)
Vck90   ck90_src   0  pulse(0 {vdd} {t0 - 3*ui - edge/2} {edge} {edge} {period/2 - edge} {period} 1)
Vck180  ck180_src  0  pulse(0 {vdd} {t0 - 2*ui - edge/2} {edge} {edge} {period/2 - edge} {period} 1)
Vck270  ck270_src  0  pulse(0 {vdd} {t0 - ui - edge/2}   {edge} {edge} {period/2 - edge} {period} 1)
Rck0    ck0_src    ck0    200
Rck90   ck90_src   ck90   200
Rck180  ck180_src  ck180  200
Rck270  ck270_src  ck270  200

* Word 0011 through 200 ohm
* Each output rises as slot 2 opens at t0 - 2 ui and falls two UI later, as
* slot 0 opens at t0.
Vhigh   high_src   0  {vdd}
Rhigh   high_src   high   200
Rlow    low        0      200

Xser1   low low high high  ck0 ck90 ck180 ck270  in1  vdd 0  serializer
Xser2   low low high high  ck0 ck90 ck180 ck270  in2  vdd 0  serializer
Xws1    in1  0  cparasitic c=5f
Xws2    in2  0  cparasitic c=5f

* ------------------------------------------------------------------------------
* Code from register outputs
* ------------------------------------------------------------------------------
Vc0   cs0  0    0
Vc1   cs1  0    0
Vc2   cs2  0    0
Vc3   cs3  0    0
Vc4   cs4  0    0
Rc0   cs0  code0 2k
Rc1   cs1  code1 2k
Rc2   cs2  code2 2k
Rc3   cs3  code3 2k
Rc4   cs4  code4 2k

* ------------------------------------------------------------------------------
* Line
* ------------------------------------------------------------------------------
X1    in1  in2  code0 code1 code2 code3 code4 out1 out2 vdd 0 delay_line

* ------------------------------------------------------------------------------
* Driver and pad as in the lane
* ------------------------------------------------------------------------------
Xwt1    out1  0  cparasitic c=10f
Xwt2    out2  0  cparasitic c=10f

* Enable high and both trims at code 3, from registers
Von     on_src   0  {vdd}
Ren     on_src   en     1k
Rzq1    on_src   zq1    1k
Rzq0    zq0      0      1k

Xdrv    out1 out2  en zq1 zq1 zq0 zq1 zq1 zq0  core  vdd 0  driver
Xpad    pad  core  vdd 0  pad

* Channel and far termination at vdd/2
Rload   pad   term  50
Vterm   term  0     {vdd/2}

* Nodes behind off transmission gates and stacks float at the operating
* point, which then takes a minute a code at cold ss. A teraohm to ground on
* every node settles it in seconds and moves no edge.
.option rshunt=1e12

.tran 10p {t_long}

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

.control
let d1r = vector(32)
let d1f = vector(32)
let d2r = vector(32)
let d2f = vector(32)

* Code 31 is the slowest, so it runs first, long enough for any corner, and
* its last crossing sets the length of the other runs.
set t_stop = "$&t_long"
let k = 31
while k >= 0
  let b0 = k - 2 * floor(k / 2)
  let b1 = floor(k / 2) - 2 * floor(k / 4)
  let b2 = floor(k / 4) - 2 * floor(k / 8)
  let b3 = floor(k / 8) - 2 * floor(k / 16)
  let b4 = floor(k / 16)
  let level = b0 * supply
  alter vc0 dc = $&level
  let level = b1 * supply
  alter vc1 dc = $&level
  let level = b2 * supply
  alter vc2 dc = $&level
  let level = b3 * supply
  alter vc3 dc = $&level
  let level = b4 * supply
  alter vc4 dc = $&level
  tran 10p $t_stop

  * A failed meas keeps the value set before it, so -1 marks it.
  let half = v(vdd)[0] / 2
  let t1r = -1
  let t1f = -1
  let t2r = -1
  let t2f = -1
  let e1f = -1
  let e2f = -1
  meas tran t1r trig v(in1) val=$&half rise=1 targ v(out1) val=$&half rise=1
  meas tran t1f trig v(in1) val=$&half fall=1 targ v(out1) val=$&half fall=1
  meas tran t2r trig v(in2) val=$&half rise=1 targ v(out2) val=$&half rise=1
  meas tran t2f trig v(in2) val=$&half fall=1 targ v(out2) val=$&half fall=1
  meas tran e1f when v(in1)=$&half fall=1
  meas tran e2f when v(in2)=$&half fall=1
  if (t1r le 0) or (t1f le 0) or (t2r le 0) or (t2f le 0) or (e1f le 0) or (e2f le 0)
    echo "error: a delay at code $&k was not measured"
    quit 1
  end
  if k = 31
    let last = max(e1f + t1f, e2f + t2f) + 100p
    set t_stop = "$&last"
  end
  let d1r[k] = t1r * 1e12
  let d1f[k] = t1f * 1e12
  let d2r[k] = t2r * 1e12
  let d2f[k] = t2f * 1e12
  destroy $curplot
  let k = k - 1
end

* Delay of every code
let k = 0
while k < 32
  let v1r = d1r[k]
  let v1f = d1f[k]
  let v2r = d2r[k]
  let v2f = d2f[k]
  if k < 10
    echo "d1r_c0{$&k}_ps = $&v1r"
    echo "d1f_c0{$&k}_ps = $&v1f"
    echo "d2r_c0{$&k}_ps = $&v2r"
    echo "d2f_c0{$&k}_ps = $&v2f"
  else
    echo "d1r_c{$&k}_ps = $&v1r"
    echo "d1f_c{$&k}_ps = $&v1f"
    echo "d2r_c{$&k}_ps = $&v2r"
    echo "d2f_c{$&k}_ps = $&v2f"
  end
  let k = k + 1
end

* Range, steps and matching
* The smaller of a and b is (a + b - |a - b|) / 2, the larger takes + |a - b|.
let r1r = d1r[31] - d1r[0]
let r1f = d1f[31] - d1f[0]
let r2r = d2r[31] - d2r[0]
let r2f = d2f[31] - d2f[0]
let r1  = (r1r + r1f - abs(r1r - r1f)) / 2
let r2  = (r2r + r2f - abs(r2r - r2f)) / 2
let range_ps = (r1 + r2 - abs(r1 - r2)) / 2

let s1r = d1r[1,31] - d1r[0,30]
let s1f = d1f[1,31] - d1f[0,30]
let s2r = d2r[1,31] - d2r[0,30]
let s2f = d2f[1,31] - d2f[0,30]
let lo1 = (vecmin(s1r) + vecmin(s1f) - abs(vecmin(s1r) - vecmin(s1f))) / 2
let lo2 = (vecmin(s2r) + vecmin(s2f) - abs(vecmin(s2r) - vecmin(s2f))) / 2
let step_min_ps = (lo1 + lo2 - abs(lo1 - lo2)) / 2
let hi1 = (vecmax(s1r) + vecmax(s1f) + abs(vecmax(s1r) - vecmax(s1f))) / 2
let hi2 = (vecmax(s2r) + vecmax(s2f) + abs(vecmax(s2r) - vecmax(s2f))) / 2
let step_max_ps = (hi1 + hi2 + abs(hi1 - hi2)) / 2

let pmr = vecmax(abs(d1r - d2r))
let pmf = vecmax(abs(d1f - d2f))
let path_mismatch_ps = (pmr + pmf + abs(pmr - pmf)) / 2
let rf1 = vecmax(abs(d1r - d1f))
let rf2 = vecmax(abs(d2r - d2f))
let rise_fall_ps = (rf1 + rf2 + abs(rf1 - rf2)) / 2

echo "range_ps = $&range_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "path_mismatch_ps = $&path_mismatch_ps"
echo "rise_fall_ps = $&rise_fall_ps"
.endc
.end
