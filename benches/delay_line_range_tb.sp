* ==============================================================================
* delay_line_range_tb.sp   range and path match of the line alone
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
let d1r = vector(2)
let d1f = vector(2)
let d2r = vector(2)
let d2f = vector(2)

* Codes 0 and 31
let j = 0
while j < 2
  let bit = j
  alterparam bit0 = $&bit
  alterparam bit1 = $&bit
  alterparam bit2 = $&bit
  alterparam bit3 = $&bit
  alterparam bit4 = $&bit
  reset
  tran 10p 4.2n

  * A failed meas keeps the value set before it, so -1 marks it.
  let half = v(vdd)[0] / 2
  let t1r = -1
  let t1f = -1
  let t2r = -1
  let t2f = -1
  meas tran t1r trig v(in1) val=$&half rise=1 targ v(out1) val=$&half rise=1
  meas tran t1f trig v(in1) val=$&half fall=1 targ v(out1) val=$&half fall=1
  meas tran t2r trig v(in2) val=$&half rise=1 targ v(out2) val=$&half rise=1
  meas tran t2f trig v(in2) val=$&half fall=1 targ v(out2) val=$&half fall=1
  if (t1r le 0) or (t1f le 0) or (t2r le 0) or (t2f le 0)
    echo "error: a delay at code $&j was not measured"
    quit 1
  end
  let d1r[j] = t1r * 1e12
  let d1f[j] = t1f * 1e12
  let d2r[j] = t2r * 1e12
  let d2f[j] = t2f * 1e12
  destroy $curplot
  let j = j + 1
end

* Smallest range of the two paths and edges
* The smaller of a and b is (a + b - |a - b|) / 2.
let r1r = d1r[1] - d1r[0]
let r1f = d1f[1] - d1f[0]
let r2r = d2r[1] - d2r[0]
let r2f = d2f[1] - d2f[0]
let r1  = (r1r + r1f - abs(r1r - r1f)) / 2
let r2  = (r2r + r2f - abs(r2r - r2f)) / 2
let range_ps = (r1 + r2 - abs(r1 - r2)) / 2
echo "range_ps = $&range_ps"

* Path 1 against path 2 at both codes and edges
let pmr = vecmax(abs(d1r - d2r))
let pmf = vecmax(abs(d1f - d2f))
let path_mismatch_ps = (pmr + pmf + abs(pmr - pmf)) / 2
echo "path_mismatch_ps = $&path_mismatch_ps"
.endc
.end
