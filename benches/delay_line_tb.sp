* ==============================================================================
* delay_line_tb.sp   delay against code, both paths and both edges
* ==============================================================================

.include ../circuits/delay_line.sp

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

Vdd   vdd  0    {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Input edges through a kit inverter
Vsrc  src  0    pwl(0 {vdd} 0.1n {vdd} 0.15n 0 2.1n 0 2.15n {vdd})
XM1   in1  src  vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u  $ serializer-like output stage
XM2   in1  src  0    0    sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM3   in2  src  vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XM4   in2  src  0    0    sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC1   in1  0    cparasitic c=5f                                                                   $ route from the serializer
XC2   in2  0    cparasitic c=5f

* Code from register outputs
Vc0   cs0  0    {bit0*vdd}
Vc1   cs1  0    {bit1*vdd}
Vc2   cs2  0    {bit2*vdd}
Vc3   cs3  0    {bit3*vdd}
Vc4   cs4  0    {bit4*vdd}
Rc0   cs0  code0 2k
Rc1   cs1  code1 2k
Rc2   cs2  code2 2k
Rc3   cs3  code3 2k
Rc4   cs4  code4 2k

* ------------------------------------------------------------------------------
* Line and driver-input loads
* ------------------------------------------------------------------------------

X1    in1  in2  code0 code1 code2 code3 code4 out1 out2 vdd 0 delay_line

XM5   ld1  out1 vdd  vdd  sg13_lv_pmos w=5.5u l=0.13u ng=1 as=1.87p  ad=1.87p  ps=11.68u pd=11.68u $ 15 fF of driver input
XM6   ld1  out1 0    0    sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u  pd=5.08u
XM7   ld2  out2 vdd  vdd  sg13_lv_pmos w=5.5u l=0.13u ng=1 as=1.87p  ad=1.87p  ps=11.68u pd=11.68u
XM8   ld2  out2 0    0    sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u  pd=5.08u
XC3   out1 0    cparasitic c=10f
XC4   out2 0    cparasitic c=10f
XC5   ld1  0    cparasitic c=20f                                                                   $ the driver's own fanout
XC6   ld2  0    cparasitic c=20f

.tran 10p 4.2n

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

.control
let d1r = vector(32)
let d1f = vector(32)
let d2r = vector(32)
let d2f = vector(32)

let k = 0
while k < 32
  let b0 = k - 2 * floor(k / 2)
  let b1 = floor(k / 2) - 2 * floor(k / 4)
  let b2 = floor(k / 4) - 2 * floor(k / 8)
  let b3 = floor(k / 8) - 2 * floor(k / 16)
  let b4 = floor(k / 16)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  reset
  tran 10p 4.2n

  let half = v(vdd)[0] / 2
  meas tran t1r trig v(in1) val=$&half rise=1 targ v(out1) val=$&half rise=1
  meas tran t1f trig v(in1) val=$&half fall=1 targ v(out1) val=$&half fall=1
  meas tran t2r trig v(in2) val=$&half rise=1 targ v(out2) val=$&half rise=1
  meas tran t2f trig v(in2) val=$&half fall=1 targ v(out2) val=$&half fall=1
  let d1r[k] = t1r * 1e12
  let d1f[k] = t1f * 1e12
  let d2r[k] = t2r * 1e12
  let d2f[k] = t2f * 1e12
  destroy $curplot
  let k = k + 1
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
