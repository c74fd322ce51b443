* ==============================================================================
* split_tb.sp   rising and falling pair skew through the lane stages
* ==============================================================================

.include ../circuits/serializer.sp
.include ../circuits/delay_line.sp
.include ../circuits/driver.sp
.include ../circuits/pad.sp
.include ../circuits/rx_term.sp
.include ../circuits/comparator.sp
.include ../circuits/cdr.sp
.include ../circuits/phase_detector.sp
.include ../channel/flex_b_long_2cm.sp

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Slot 0 of the first full frame opens on the ck0 edge at first. The shifts
* delay the clocks of wires A and C or of wire B, in seconds.
.param ui       = 800p
.param frame    = {4*ui}
.param edge     = 50p
.param first    = 3n
.param stop     = {first + 12*ui}
.param shift_ac = 0
.param shift_b  = 0

.csparam half = {vdd/2}
.csparam ui   = {ui}
.csparam stop = {stop}

Vdd   vdd  0    {vdd}

* ------------------------------------------------------------------------------
* Clock phases through 100 ohm
* ------------------------------------------------------------------------------
* Phase k rises k UI after ck0. The phases that are high at time 0 start high,
* so the flops capture the static words from the first frame on.
.subckt phases ck0 ck90 ck180 ck270 shift=0
V0    s0   0    pulse({vdd} 0 {first - frame/2 - edge/2 + shift}      {edge} {edge} {frame/2 - edge} {frame})
V90   s90  0    pulse(0 {vdd} {first + ui - frame - edge/2 + shift}     {edge} {edge} {frame/2 - edge} {frame})
V180  s180 0    pulse(0 {vdd} {first + 2*ui - frame - edge/2 + shift}   {edge} {edge} {frame/2 - edge} {frame})
V270  s270 0    pulse({vdd} 0 {first + 3*ui - 3*frame/2 - edge/2 + shift} {edge} {edge} {frame/2 - edge} {frame})
R0    s0   ck0   100
R90   s90  ck90  100
R180  s180 ck180 100
R270  s270 ck270 100
.ends phases

Xck_ac  ck0_ac ck90_ac ck180_ac ck270_ac  phases shift={shift_ac}
Xck_b   ck0_b  ck90_b  ck180_b  ck270_b   phases shift={shift_b}

* ------------------------------------------------------------------------------
* Static controls through 1 kohm into 20 fF
* ------------------------------------------------------------------------------
* Drivers enabled at zq_p = zq_n = 3, phase detector without its half step
Ren_tx  en_tx  vdd  1k
Ren_rx  en_rx  vdd  1k
Rhalf   half   0    1k
Rzq_p0  zq_p0  vdd  1k
Rzq_p1  zq_p1  vdd  1k
Rzq_p2  zq_p2  0    1k
Rzq_n0  zq_n0  vdd  1k
Rzq_n1  zq_n1  vdd  1k
Rzq_n2  zq_n2  0    1k
Cen_tx  en_tx  0    20f
Cen_rx  en_rx  0    20f
Chalf   half   0    20f
Czq_p0  zq_p0  0    20f
Czq_p1  zq_p1  0    20f
Czq_p2  zq_p2  0    20f
Czq_n0  zq_n0  0    20f
Czq_n1  zq_n1  0    20f
Czq_n2  zq_n2  0    20f

* ------------------------------------------------------------------------------
* Serializers on the training pattern
* ------------------------------------------------------------------------------
* The pattern is +x in slots 0 and 2 and -x in slots 1 and 3, so every word is
* static: A high then low, B low then high, C at mid (d1 high, d2 low).
Xser_a1  vdd 0   vdd 0    ck0_ac ck90_ac ck180_ac ck270_ac  sa1  vdd 0  serializer
Xser_a2  vdd 0   vdd 0    ck0_ac ck90_ac ck180_ac ck270_ac  sa2  vdd 0  serializer
Xser_b1  0   vdd 0   vdd  ck0_b  ck90_b  ck180_b  ck270_b   sb1  vdd 0  serializer
Xser_b2  0   vdd 0   vdd  ck0_b  ck90_b  ck180_b  ck270_b   sb2  vdd 0  serializer
Xser_c1  vdd vdd vdd vdd  ck0_ac ck90_ac ck180_ac ck270_ac  sc1  vdd 0  serializer
Xser_c2  0   0   0   0    ck0_ac ck90_ac ck180_ac ck270_ac  sc2  vdd 0  serializer

* Serializer to delay line (estimated)
Xws_a1  sa1  0  cparasitic c=5f
Xws_a2  sa2  0  cparasitic c=5f
Xws_b1  sb1  0  cparasitic c=5f
Xws_b2  sb2  0  cparasitic c=5f
Xws_c1  sc1  0  cparasitic c=5f
Xws_c2  sc2  0  cparasitic c=5f

* ------------------------------------------------------------------------------
* Delay lines at code 0
* ------------------------------------------------------------------------------
Xdl_a  sa1 sa2  0 0 0 0 0  ta1 ta2  vdd 0  delay_line
Xdl_b  sb1 sb2  0 0 0 0 0  tb1 tb2  vdd 0  delay_line
Xdl_c  sc1 sc2  0 0 0 0 0  tc1 tc2  vdd 0  delay_line

* Delay line to driver (estimated)
Xwt_a1  ta1  0  cparasitic c=10f
Xwt_a2  ta2  0  cparasitic c=10f
Xwt_b1  tb1  0  cparasitic c=10f
Xwt_b2  tb2  0  cparasitic c=10f
Xwt_c1  tc1  0  cparasitic c=10f
Xwt_c2  tc2  0  cparasitic c=10f

* ------------------------------------------------------------------------------
* Drivers, pads and channel
* ------------------------------------------------------------------------------
Xdrv_a  ta1 ta2  en_tx zq_p0 zq_p1 zq_p2 zq_n0 zq_n1 zq_n2  core_a  vdd 0  driver
Xdrv_b  tb1 tb2  en_tx zq_p0 zq_p1 zq_p2 zq_n0 zq_n1 zq_n2  core_b  vdd 0  driver
Xdrv_c  tc1 tc2  en_tx zq_p0 zq_p1 zq_p2 zq_n0 zq_n1 zq_n2  core_c  vdd 0  driver
Xpad_a  a_tx  core_a  vdd 0  pad
Xpad_b  b_tx  core_b  vdd 0  pad
Xpad_c  c_tx  core_c  vdd 0  pad

Xchan   a_tx b_tx c_tx a_rx b_rx c_rx 0 flex_b_long_2cm

* ------------------------------------------------------------------------------
* Receiver front end
* ------------------------------------------------------------------------------
Xrpad_a  a_rx  ra  vdd 0  pad
Xrpad_b  b_rx  rb  vdd 0  pad
Xrpad_c  c_rx  rc  vdd 0  pad
Xterm    ra rb rc  ctr  0  rx_term

Xcmp_ab  ra rb  en_rx  0 0 0 0 0  ab  vdd 0  comparator
Xcmp_bc  rb rc  en_rx  0 0 0 0 0  bc  vdd 0  comparator
Xcmp_ca  rc ra  en_rx  0 0 0 0 0  ca  vdd 0  comparator

* Comparator outputs to clock recovery and phase detector (estimated)
Xw_ab  ab  0  cparasitic c=10f
Xw_bc  bc  0  cparasitic c=10f
Xw_ca  ca  0  cparasitic c=10f

* The comparator drives its pin from current mirrors, so its edges depend on
* the stages behind it. The clock recovery and phase detector are placed as in
* the receiver, because an inverter standing in for them moved the comparator
* split by about 5 ps.
Xcdr  ab bc ca  en_rx  rclk  sab sbc sca  vdd 0  cdr
Xpd   bc ca  en_rx half  late_rise late_fall  vdd 0  phase_detector

* Sampled streams and clock to the deserializer (estimated)
Xw_sab   sab   0  cparasitic c=5f
Xw_sbc   sbc   0  cparasitic c=5f
Xw_sca   sca   0  cparasitic c=5f
Xw_rclk  rclk  0  cparasitic c=10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The operating point of the lane does not converge, so each run starts from
* power-up with every node at 0 V, with the lane's step limit and truncation.
.option trtol=25
.save v(sa1) v(sb1) v(ta1) v(tb1) v(core_a) v(core_b) v(core_c) v(ra) v(rb) v(rc) v(bc) v(ca)

.control

* Stage skews in ps, stage k of pass p at 5 * p + k, kept across runs
setplot const
let rise = vector(10)
let fall = vector(10)
let shift_ac = 0
let shift_b  = 0
set failed = 0

foreach pass 0 1

  * Aligned pass, the early wires delayed by the mean comparator skew
  if $pass = 1
    if $failed = 1
      break
    end
    let mean = (rise[4] + fall[4]) / 2 * 1e-12
    let shift_ac = abs(mean) * (mean gt 0)
    let shift_b  = abs(mean) * (mean le 0)
    alterparam shift_ac = $&shift_ac
    alterparam shift_b  = $&shift_b
    reset
  end
  tran 2p $&stop 0 15p uic

  * Stages 0 to 4: serializer, delay line, driver, receive pad, comparator.
  * The BC-like and CA-like signals both rise on the rising pair.
  let bc0 = v(sb1) - half
  let ca0 = half - v(sa1)
  let bc1 = v(tb1) - half
  let ca1 = half - v(ta1)
  let bc2 = v(core_b) - v(core_c)
  let ca2 = v(core_c) - v(core_a)
  let bc3 = v(rb) - v(rc)
  let ca3 = v(rc) - v(ra)
  let bc4 = v(bc) - half
  let ca4 = v(ca) - half

  * Skews over the last four pattern periods, each BC crossing taken within
  * half a UI of its CA crossing. A measure that finds nothing leaves its -1.
  foreach stage 0 1 2 3 4
    let sum_rise = 0
    let sum_fall = 0
    foreach period 1 2 3 4
      let from = stop - ui - 2 * ui * $period
      let t_ca_rise = -1
      let t_ca_fall = -1
      let t_bc_rise = -1
      let t_bc_fall = -1
      meas tran t_ca_rise when ca{$stage}=0 rise=1 td=$&from
      meas tran t_ca_fall when ca{$stage}=0 fall=1 td=$&from
      let from_rise = t_ca_rise - ui / 2
      let from_fall = t_ca_fall - ui / 2
      meas tran t_bc_rise when bc{$stage}=0 rise=1 td=$&from_rise
      meas tran t_bc_fall when bc{$stage}=0 fall=1 td=$&from_fall
      if (t_ca_rise lt 0) or (t_ca_fall lt 0) or (t_bc_rise lt 0) or (t_bc_fall lt 0)
        set failed = 1
      end
      let sum_rise = sum_rise + t_bc_rise - t_ca_rise
      let sum_fall = sum_fall + t_bc_fall - t_ca_fall
    end
    let rise[5 * $pass + $stage] = sum_rise / 4 * 1e12
    let fall[5 * $pass + $stage] = sum_fall / 4 * 1e12
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A stage's share is the split at its outputs less the split at its inputs
if $failed = 0
  let split = rise - fall
  let share = split
  let k = 1
  while k lt 10
    if k ne 5
      let share[k] = split[k] - split[k - 1]
    end
    let k = k + 1
  end
  let shift_ac_ps = shift_ac * 1e12
  let shift_b_ps  = shift_b * 1e12

  let skew_codes0_rise_ps  = rise[4]
  let skew_codes0_fall_ps  = fall[4]
  let split_codes0_ps      = split[4]
  let skew_aligned_rise_ps = rise[9]
  let skew_aligned_fall_ps = fall[9]
  let split_aligned_ps     = split[9]
  echo "skew_codes0_rise_ps = $&skew_codes0_rise_ps"
  echo "skew_codes0_fall_ps = $&skew_codes0_fall_ps"
  echo "split_codes0_ps = $&split_codes0_ps"
  echo "shift_ac_ps = $&shift_ac_ps"
  echo "shift_b_ps = $&shift_b_ps"
  * Each stage's pair skews, aligned and at codes 0
  let k = 0
  foreach name serializer delay_line driver channel comparator
    let value = rise[k + 5]
    echo "skew_at_{$name}_rise_ps = $&value"
    let value = fall[k + 5]
    echo "skew_at_{$name}_fall_ps = $&value"
    let value = rise[k]
    echo "skew_codes0_at_{$name}_rise_ps = $&value"
    let value = fall[k]
    echo "skew_codes0_at_{$name}_fall_ps = $&value"
    let k = k + 1
  end
  echo "skew_aligned_rise_ps = $&skew_aligned_rise_ps"
  echo "skew_aligned_fall_ps = $&skew_aligned_fall_ps"
  echo "split_aligned_ps = $&split_aligned_ps"

  * Shares at code 0 and aligned
  let k = 0
  foreach name serializer delay_line driver channel comparator
    let value = share[k]
    echo "split_codes0_{$name}_ps = $&value"
    let value = share[k + 5]
    echo "split_{$name}_ps = $&value"
    let k = k + 1
  end
else
  echo "a skew measure found no crossing, so no figure is printed"
end
.endc
.end
