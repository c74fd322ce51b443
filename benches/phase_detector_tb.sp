* ==============================================================================
* phase_detector_tb.sp   arbiter threshold, half step and held votes
* ==============================================================================

.include ../circuits/phase_detector.sp

* ------------------------------------------------------------------------------
* Training pattern
* ------------------------------------------------------------------------------
* Skews are in ps, positive when CA leads BC (B late), and each pair is split
* evenly about its nominal edge. The rising and the falling pairs have their
* own skew, so that both arbiters are bisected in the same runs.
.param skew_rise = 0
.param skew_fall = 0
.param half_on   = 0
.param edge      = 40p
.param period    = 1.6n
.param ca_rise   = {0.4n - skew_rise * 0.5p}
.param bc_rise   = {0.4n + skew_rise * 0.5p}
.param ca_fall   = {1.2n - skew_fall * 0.5p}
.param bc_fall   = {1.2n + skew_fall * 0.5p}

Vdd    vdd     0  {vdd}
Ven    en      0  {vdd}
Vhalf  half    0  {half_on * vdd}

Vca    ca_src  0  pwl(0 0
+                     {ca_rise}              0      {ca_rise + edge}              {vdd}
+                     {ca_fall}              {vdd}  {ca_fall + edge}              0
+                     {ca_rise + period}     0      {ca_rise + period + edge}     {vdd}
+                     {ca_fall + period}     {vdd}  {ca_fall + period + edge}     0
+                     {ca_rise + 2 * period} 0      {ca_rise + 2 * period + edge} {vdd}
+                     {ca_fall + 2 * period} {vdd}  {ca_fall + 2 * period + edge} 0)
Vbc    bc_src  0  pwl(0 0
+                     {bc_rise}              0      {bc_rise + edge}              {vdd}
+                     {bc_fall}              {vdd}  {bc_fall + edge}              0
+                     {bc_rise + period}     0      {bc_rise + period + edge}     {vdd}
+                     {bc_fall + period}     {vdd}  {bc_fall + period + edge}     0
+                     {bc_rise + 2 * period} 0      {bc_rise + 2 * period + edge} {vdd}
+                     {bc_fall + 2 * period} {vdd}  {bc_fall + 2 * period + edge} 0)

* ------------------------------------------------------------------------------
* Comparator outputs
* ------------------------------------------------------------------------------
* Each comparator output also feeds the cdr (one inverter of its input size)
* over 10 fF of wire. The zero-volt sources measure the detector's own input
* charge.
Rca    ca_src   ca_wire  200
Rbc    bc_src   bc_wire  200
XC1    ca_wire  0        cparasitic c=10f
XC2    bc_wire  0        cparasitic c=10f
XM1    cdr_ca   ca_wire  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2    cdr_ca   ca_wire  0    0    sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3    cdr_bc   bc_wire  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4    cdr_bc   bc_wire  0    0    sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vca_in ca_wire  ca       0
Vbc_in bc_wire  bc       0

* ------------------------------------------------------------------------------
* Detector and synchroniser loads
* ------------------------------------------------------------------------------
X1     bc  ca  en  half  late_rise  late_fall  vdd  0  phase_detector

XM5    sync_rise  late_rise  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6    sync_rise  late_rise  0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7    sync_fall  late_fall  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8    sync_fall  late_fall  0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3    late_rise  0          cparasitic c=10f
XC4    late_fall  0          cparasitic c=10f

.control
* Every vector is made here, before the first run, so that it lives in the
* constants plot and keeps its value across the runs below.
set errors = 0
let read_errors    = 0
let sign           = 1
let skew           = 0
let expected       = 0
let k              = 0
let index          = 0
let vote_rise      = 0
let vote_fall      = 0
let cin_ca         = 0
let cin_bc         = 0
let pass           = 0
let last           = 0
let middle         = 0
let rise_low       = 0
let rise_high      = 0
let rise_mid       = 0
let fall_low       = 0
let fall_high      = 0
let fall_mid       = 0
let threshold_rise = vector(2)
let threshold_fall = vector(2)

* ------------------------------------------------------------------------------
* Held votes across the pattern
* ------------------------------------------------------------------------------
* Three periods at +20 ps and at -20 ps, with late read at eight points over
* the last period. These runs also fix the signs that the bisection relies on.
repeat 2
  let skew = sign * 20
  alterparam skew_rise = $&skew
  alterparam skew_fall = $&skew
  reset
  tran 5p 4.8n 0 5p
  let charge_ca = integ(i(vca_in))
  let charge_bc = integ(i(vbc_in))
  linearize v(late_rise) v(late_fall) v(vdd) charge_ca charge_bc
  let middle   = v(vdd)[0] / 2
  let expected = (sign + 1) / 2
  if sign gt 0
    let cin_ca = (charge_ca[180] - charge_ca[60]) / v(vdd)[0] * 1e15
    let cin_bc = (charge_bc[180] - charge_bc[60]) / v(vdd)[0] * 1e15
  end
  let k = 0
  repeat 8
    let index     = (3.3n + k * 0.2n) / 5p
    let vote_rise = v(late_rise)[index] gt middle
    let vote_fall = v(late_fall)[index] gt middle
    let read_errors = read_errors + (vote_rise ne expected) + (vote_fall ne expected)
    let k = k + 1
  end
  let sign = -1
end
echo "late_read_errors = $&read_errors"
echo "cin_ca_ff = $&cin_ca"
echo "cin_bc_ff = $&cin_bc"

* ------------------------------------------------------------------------------
* Threshold bisection
* ------------------------------------------------------------------------------
* Both arbiters are bisected together over -30 to +30 ps, first with half low
* and then with half high. Each run ends 700 ps after the second falling pair,
* so that a slow decision near the threshold has settled.
repeat 2
  alterparam half_on = $&pass
  let rise_low  = -30
  let rise_high = 30
  let fall_low  = -30
  let fall_high = 30
  repeat 10
    let rise_mid = (rise_low + rise_high) / 2
    let fall_mid = (fall_low + fall_high) / 2
    alterparam skew_rise = $&rise_mid
    alterparam skew_fall = $&fall_mid
    reset
    tran 5p 3.5n 0 5p
    let last   = length(time) - 1
    let middle = v(vdd)[0] / 2
    if v(late_rise)[last] gt middle
      let rise_high = rise_mid
    else
      let rise_low = rise_mid
    end
    if v(late_fall)[last] gt middle
      let fall_high = fall_mid
    else
      let fall_low = fall_mid
    end
  end
  let threshold_rise[pass] = (rise_low + rise_high) / 2
  let threshold_fall[pass] = (fall_low + fall_high) / 2
  let pass = pass + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A result at either end of the range means that the decision never flipped,
* so it voids the run.
let rise0 = threshold_rise[0]
let fall0 = threshold_fall[0]
let rise1 = threshold_rise[1]
let fall1 = threshold_fall[1]
if abs(rise0) gt 29.9 or abs(rise1) gt 29.9 or abs(fall0) gt 29.9 or abs(fall1) gt 29.9
  echo "Error: an arbiter never flipped between -30 and +30 ps"
  set errors = 1
end
if $errors eq 0
  let shift_rise = rise1 - rise0
  let shift_fall = fall1 - fall0
  let threshold  = rise0
  let shift      = shift_rise
  if abs(fall0) gt abs(rise0)
    let threshold = fall0
    let shift     = shift_fall
  end
  echo "threshold_rise_ps = $&rise0"
  echo "threshold_fall_ps = $&fall0"
  echo "threshold_ps = $&threshold"
  echo "half_shift_rise_ps = $&shift_rise"
  echo "half_shift_fall_ps = $&shift_fall"
  echo "half_shift_ps = $&shift"
end
.endc
.end
