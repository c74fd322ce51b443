* ==============================================================================
* zq_cal_tb.sp   replica tables, answers, offset and settle of zq_cal
* ==============================================================================

.include ../circuits/zq_cal.sp
.include ../circuits/pad.sp
.include ../circuits/driver.sp

.param code_p     = 3
.param code_n     = 3
.param select     = 0
.param chopped    = 0
.param shift_up   = 0
.param shift_down = 0
.param enable     = 1
.param zq_ohm     = 100
.param code_from  = 2
.param code_to    = 3
.param drive      = 2
.param far_half   = 0

* ------------------------------------------------------------------------------
* Block, pad and off-chip resistor
* ------------------------------------------------------------------------------
* The zq pin leaves through a pad like the driver's, and the 1 % resistor of
* one half's 100 ohm sits on the board side of it.
Vdd    vdd    0      {vdd}
X1     zq     zp0    zp1    zp2    zn0    zn1    zn2    sel    chop   rup    rdn    en     hi     vdd    0      zq_cal
X2     pin    zq     vdd    0      pad
Vprobe pin    board  0
Rzq    board  0      {zq_ohm}

* A driver on the same trim nets, with its own supply, against 50 ohm, so
* that each of its halves drops half the supply as a replica does. drive 2
* holds it high against ground and drive 0 low against the supply. With
* far_half the far end sits at vdd/2, as on the driver bench.
Vddd   vdd_d  0      {vdd}
X3     d1     d2     en_d   zp0    zp1    zp2    zn0    zn1    zn2    core_d vdd_d  0      driver
X4     pad_d  core_d vdd_d  0      pad
Vload  pad_d  load_d 0
Rload  load_d far_d  50
Vfar   far_d  0      {far_half ? vdd/2 : vdd*(1 - drive/2)}
Vd1    d1_s   0      {vdd*min(drive, 1)}
Vd2    d2_s   0      {vdd*max(drive - 1, 0)}
Vend   en_d_s 0      {vdd}
Rd1    d1_s   d1     100
Rd2    d2_s   d2     100
Rend   en_d_s en_d   1k

* The logic's synchroniser input and its route
XM1    hi_q   hi     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
XM2    hi_q   hi     0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1
XC1    hi     0      cparasitic c=20f

* ------------------------------------------------------------------------------
* Register inputs through source impedance
* ------------------------------------------------------------------------------
* Operating points take the dc values. A transient run steps the pull-up code
* from code_from to code_to at 2 ns and sets chop at 22 ns, with 50 ps edges,
* and en falls at 42 ns and wakes the block at 52 ns.
Vzp0   zp0_s  0      dc {vdd*(code_p - 2*floor(code_p/2))}
+ pwl(0 {vdd*(code_from - 2*floor(code_from/2))} 2n {vdd*(code_from - 2*floor(code_from/2))} 2.05n {vdd*(code_to - 2*floor(code_to/2))})
Vzp1   zp1_s  0      dc {vdd*(floor(code_p/2) - 2*floor(code_p/4))}
+ pwl(0 {vdd*(floor(code_from/2) - 2*floor(code_from/4))} 2n {vdd*(floor(code_from/2) - 2*floor(code_from/4))} 2.05n {vdd*(floor(code_to/2) - 2*floor(code_to/4))})
Vzp2   zp2_s  0      dc {vdd*floor(code_p/4)}
+ pwl(0 {vdd*floor(code_from/4)} 2n {vdd*floor(code_from/4)} 2.05n {vdd*floor(code_to/4)})
Vzn0   zn0_s  0      {vdd*(code_n - 2*floor(code_n/2))}
Vzn1   zn1_s  0      {vdd*(floor(code_n/2) - 2*floor(code_n/4))}
Vzn2   zn2_s  0      {vdd*floor(code_n/4)}
Vsel   sel_s  0      {vdd*select}
Vchop  chop_s 0      dc {vdd*chopped} pwl(0 0 22n 0 22.05n {vdd})
Vrup   rup_s  0      {vdd*shift_up}
Vrdn   rdn_s  0      {vdd*shift_down}
Ven    en_s   0      dc {vdd*enable} pwl(0 {vdd} 42n {vdd} 42.05n 0 52n 0 52.05n {vdd})
Rzp0   zp0_s  zp0    1k
Rzp1   zp1_s  zp1    1k
Rzp2   zp2_s  zp2    1k
Rzn0   zn0_s  zn0    1k
Rzn1   zn1_s  zn1    1k
Rzn2   zn2_s  zn2    1k
Rsel   sel_s  sel    1k
Rchop  chop_s chop   1k
Rrup   rup_s  rup    1k
Rrdn   rdn_s  rdn    1k
Ren    en_s   en     1k

.control
* Every vector is made here, before the first run, so that it lives in the
* constants plot and keeps its value across the runs below.
set errors = 0
let half            = 0
let zp              = vector(8)
let zn              = vector(8)
let zq_pin          = vector(8)
let drive_p         = vector(8)
let drive_n         = vector(8)
let tracking_p      = 0
let tracking_n      = 0
let driver_z        = vector(3)
let lower           = 0
let upper           = 0
let margin_p        = vector(8)
let margin_n        = vector(8)
let hi_p            = vector(8)
let hi_p_chop       = vector(8)
let hi_n            = vector(8)
let hi_n_chop       = vector(8)
let level           = 0
let unresolved      = 0
let code            = 0
let vote            = 0
let found           = 0
let picked_p        = 0
let picked_n        = 0
let fail_p          = 0
let fail_n          = 0
let round_hi        = 0
let round_chop      = 0
let supply_p        = 0
let supply_n        = 0
let ref_mid         = 0
let ref_up          = 0
let ref_down        = 0
let ref_up_n        = 0
let ref_down_n      = 0
let trip_plain      = 0
let trip_chop       = 0
let round_up_mv     = 0
let round_down_mv   = 0
let round_up_n      = 0
let round_down_n    = 0
let round_mv        = 0
let round_low       = 0
let round_high      = 0
let offset_mv       = 0
let ref_error_mv    = 0
let r_centre        = 0
let r_low           = 0
let r_high          = 0
let step_to         = 0
let step_from       = 0
let route           = 0
let target          = 0
let r_step          = 0
let settle_up_ns    = 0
let settle_down_ns  = 0
let settle_chop_ns  = 0
let settle_chop2_ns = 0
let settle_ns       = 0
let wake_ns         = 0
let off_supply_ua   = 0
let off_hi_mv       = 0
let value           = 0

* ------------------------------------------------------------------------------
* Pull-up replica against the resistor
* ------------------------------------------------------------------------------
* zp is the replica's own ratio of voltage to current at the comparison, and
* the margin is zq against half the supply, so that the divider law with
* zq_ohm reproduces the run exactly.
op
let half = v(vdd) / 2
alterparam select = 0
let code = 0
repeat 8
  alterparam code_p = $&code
  alterparam chopped = 0
  reset
  op
  let zp[code]       = (v(vdd) - v(zq)) / i(vprobe)
  let zq_pin[code]   = v(zq) / i(vprobe)
  let drive_p[code]  = 2 * (v(vdd_d) - v(core_d)) / i(vload)
  let margin_p[code] = (v(zq) - half) * 1000
  let hi_p[code]     = v(hi) gt half
  let level          = v(hi) / v(vdd)
  let unresolved     = unresolved + (level gt 0.1 and level lt 0.9)
  alterparam chopped = 1
  reset
  op
  let hi_p_chop[code] = v(hi) gt half
  let level           = v(hi) / v(vdd)
  let unresolved      = unresolved + (level gt 0.1 and level lt 0.9)
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Pull-up search
* ------------------------------------------------------------------------------
* Each code is a vote of four plain and four chopped reads, and a vote says hi
* at five or more, so a 4 to 4 tie reads low. These operating points give the
* same answer on every read, so a vote is 0, 4 or 8.
let found = -1
let code  = 0
repeat 8
  let vote = 4 * hi_p[code] + 4 * hi_p_chop[code]
  if found lt 0 and vote ge 5
    let found = code
  end
  let code = code + 1
end

* The rounding read asks for code - 1/2 at the first hi, or for 7 + 1/2 when
* no code said hi. cal_fail only when it also finds the target past an end.
if found lt 0
  alterparam code_p     = 7
  alterparam shift_up   = 1
  alterparam shift_down = 0
else
  alterparam code_p     = $&found
  alterparam shift_up   = 0
  alterparam shift_down = 1
end
alterparam chopped = 0
reset
op
let round_hi = v(hi) gt half
alterparam chopped = 1
reset
op
let round_chop = v(hi) gt half
let vote = 4 * round_hi + 4 * round_chop
if found lt 0
  let picked_p = 7
  let fail_p   = vote lt 5
else
  let picked_p = found
  if vote ge 5
    if found eq 0
      let fail_p = 1
    else
      let picked_p = found - 1
    end
  end
end
alterparam shift_up   = 0
alterparam shift_down = 0

* ------------------------------------------------------------------------------
* Reference shift of the rounding read
* ------------------------------------------------------------------------------
* Taken at the comparator's side of the tap switches. round_up lowers the
* reference for sel 0 and raises it for sel 1.
alterparam code_p  = $&picked_p
alterparam chopped = 0
reset
op
let ref_mid  = v(x1.ref)
let supply_p = -i(vdd) * 1e6
alterparam shift_up = 1
reset
op
let ref_up = v(x1.ref)
alterparam shift_up   = 0
alterparam shift_down = 1
reset
op
let ref_down = v(x1.ref)
alterparam shift_down = 0
alterparam select     = 1
alterparam shift_up   = 1
reset
op
let ref_up_n = v(x1.ref)
alterparam shift_up   = 0
alterparam shift_down = 1
reset
op
let ref_down_n = v(x1.ref)
alterparam shift_down = 0

let round_up_mv   = (ref_mid - ref_up) * 1000
let round_down_mv = (ref_down - ref_mid) * 1000
let round_up_n    = (ref_up_n - ref_mid) * 1000
let round_down_n  = (ref_mid - ref_down_n) * 1000
let round_mv      = (round_up_mv + round_down_mv + round_up_n + round_down_n) / 4

* The two shifts come from separate tap resistors, so they differ by their
* mismatch. A shift of the wrong sign or size is a decode fault.
let round_low  = min(min(round_up_mv, round_down_mv), min(round_up_n, round_down_n))
let round_high = max(max(round_up_mv, round_down_mv), max(round_up_n, round_down_n))
if round_low lt 0.9 * round_mv or round_high gt 1.1 * round_mv
  echo "Error: a rounding shift has the wrong sign or size"
  set errors = 1
end

* ------------------------------------------------------------------------------
* Pull-down replica against the calibrated pull-up replica
* ------------------------------------------------------------------------------
* zn is taken through the divider law with zp at code_p, which is the model's
* own reading of the zn voltage.
alterparam select = 1
alterparam drive  = 0
let code = 0
repeat 8
  alterparam code_n  = $&code
  alterparam chopped = 0
  reset
  op
  let zn[code]       = zp[picked_p] * v(x1.zn) / (v(vdd) - v(x1.zn))
  let drive_n[code]  = -2 * v(core_d) / i(vload)
  let margin_n[code] = (half - v(x1.zn)) * 1000
  let hi_n[code]     = v(hi) gt half
  let level          = v(hi) / v(vdd)
  let unresolved     = unresolved + (level gt 0.1 and level lt 0.9)
  if code eq 3
    let supply_n = -i(vdd) * 1e6
  end
  alterparam chopped = 1
  reset
  op
  let hi_n_chop[code] = v(hi) gt half
  let level           = v(hi) / v(vdd)
  let unresolved      = unresolved + (level gt 0.1 and level lt 0.9)
  let code = code + 1
end

* Replica against the driver half at the same code and drop
let code = 0
repeat 8
  let tracking_p = max(tracking_p, abs(drive_p[code] / zp[code] - 1) * 100)
  let tracking_n = max(tracking_n, abs(drive_n[code] / zn[code] - 1) * 100)
  let code = code + 1
end
alterparam drive = 2

* Pull-down search, as for the pull-up
let found = -1
let code  = 0
repeat 8
  let vote = 4 * hi_n[code] + 4 * hi_n_chop[code]
  if found lt 0 and vote ge 5
    let found = code
  end
  let code = code + 1
end
if found lt 0
  alterparam code_n     = 7
  alterparam shift_up   = 1
  alterparam shift_down = 0
else
  alterparam code_n     = $&found
  alterparam shift_up   = 0
  alterparam shift_down = 1
end
alterparam chopped = 0
reset
op
let round_hi = v(hi) gt half
alterparam chopped = 1
reset
op
let round_chop = v(hi) gt half
let vote = 4 * round_hi + 4 * round_chop
if found lt 0
  let picked_n = 7
  let fail_n   = vote lt 5
else
  let picked_n = found
  if vote ge 5
    if found eq 0
      let fail_n = 1
    else
      let picked_n = found - 1
    end
  end
end
alterparam shift_up   = 0
alterparam shift_down = 0
alterparam chopped    = 0

* ------------------------------------------------------------------------------
* Driver at the calibrated codes
* ------------------------------------------------------------------------------
* Impedance of the low, mid and high level as the driver bench takes it, the
* slope of the pad against the probe current over vdd/2 +-20 mV.
alterparam code_p   = $&picked_p
alterparam code_n   = $&picked_n
alterparam far_half = 1
let lower = half - 0.02
let upper = half + 0.02
set lower = "$&lower"
set upper = "$&upper"
foreach level 0 1 2
  alterparam drive = $level
  reset
  dc vfar $lower $upper 0.04
  let driver_z[$level] = -(v(pad_d)[1] - v(pad_d)[0]) / (i(vload)[1] - i(vload)[0])
end
alterparam drive    = 2
alterparam far_half = 0

* ------------------------------------------------------------------------------
* Offset
* ------------------------------------------------------------------------------
* The resistor is swept through the trip at sel 0 and code_p, plain and
* chopped. The comparator's own offset changes sign with chop, and what does
* not (the tap's error against half the supply) is ref_error.
alterparam select = 0
alterparam code_p = $&picked_p
let r_centre = zp[picked_p] - (zq_pin[picked_p] - @rzq[resistance])
let r_low    = r_centre - 2.5
let r_high   = r_centre + 2.5
set r_low    = "$&r_low"
set r_high   = "$&r_high"
reset
dc rzq $r_low $r_high 0.01
meas dc v_trip_plain find v(zq) when v(hi)=$&half cross=1
let trip_plain = (v_trip_plain - half) * 1000
alterparam chopped = 1
reset
dc rzq $r_low $r_high 0.01
meas dc v_trip_chop find v(zq) when v(hi)=$&half cross=1
let trip_chop = (v_trip_chop - half) * 1000
alterparam chopped = 0
let offset_mv    = (trip_plain - trip_chop) / 2
let ref_error_mv = (trip_plain + trip_chop) / 2

* ------------------------------------------------------------------------------
* Settle
* ------------------------------------------------------------------------------
* The pull-up code steps by one next to code_p, with the resistor set so that
* the new code is 1 mV past the worse of the two trips. The first run steps
* up, chops and wakes with hi high, the second steps down, chops and wakes
* with hi low. Disabled, the chopped answer reads high, so only the second
* wake shows the comparator's own start. The resistor for a margin at a code
* follows the divider law, less the pad's route (zq_pin less zq_ohm).
let step_to = picked_p
if hi_p[picked_p] eq 0
  let step_to = picked_p + 1
end
let step_to   = max(1, min(7, step_to))
let step_from = step_to - 1
let route     = zq_pin[picked_p] - @rzq[resistance]
let target    = half + (max(trip_plain, trip_chop) + 1) / 1000
let r_step    = zp[step_to] * target / (v(vdd) - target) - route
alterparam code_from = $&step_from
alterparam code_to   = $&step_to
reset
alter rzq = $&r_step
tran 50p 70n
meas tran t_up   when v(hi)=$&half cross=last from=2n  to=22n
meas tran t_chop when v(hi)=$&half cross=last from=22n to=42n
meas tran t_wake when v(hi)=$&half cross=last from=52n to=70n
meas tran v_up   find v(hi) at=21.9n
meas tran v_chop find v(hi) at=41.9n
meas tran v_wake find v(hi) at=69.9n
if v_up lt half or v_chop lt half or v_wake lt half
  echo "Error: hi did not settle high"
  set errors = 1
end
let settle_up_ns   = (t_up - 2.025n) * 1e9
let settle_chop_ns = (t_chop - 22.025n) * 1e9
let wake_ns        = (t_wake - 52.025n) * 1e9

let target = half + (min(trip_plain, trip_chop) - 1) / 1000
let r_step = zp[step_from] * target / (v(vdd) - target) - route
alterparam code_from = $&step_to
alterparam code_to   = $&step_from
reset
alter rzq = $&r_step
tran 50p 70n
meas tran t_down  when v(hi)=$&half cross=last from=2n  to=22n
meas tran t_chop2 when v(hi)=$&half cross=last from=22n to=42n
meas tran t_wake2 when v(hi)=$&half cross=last from=52n to=70n
meas tran v_down  find v(hi) at=21.9n
meas tran v_chop2 find v(hi) at=41.9n
meas tran v_wake2 find v(hi) at=69.9n
if v_down gt half or v_chop2 gt half or v_wake2 gt half
  echo "Error: hi did not settle low"
  set errors = 1
end
let settle_down_ns  = (t_down - 2.025n) * 1e9
let settle_chop2_ns = (t_chop2 - 22.025n) * 1e9
let wake_ns         = max(wake_ns, (t_wake2 - 52.025n) * 1e9)
let settle_ns = max(max(settle_up_ns, settle_down_ns), max(settle_chop_ns, settle_chop2_ns))

* ------------------------------------------------------------------------------
* Disabled
* ------------------------------------------------------------------------------
alterparam enable = 0
reset
op
let off_supply_ua = -i(vdd) * 1e6
let off_hi_mv     = v(hi) * 1000
alterparam enable = 1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if unresolved gt 0
  echo "Error: an answer stopped between the rails"
  set errors = 1
end
if $errors eq 0
  foreach code 0 1 2 3 4 5 6 7
    let value = zp[$code]
    echo "zp_ohm_c$code = $&value"
  end
  foreach code 0 1 2 3 4 5 6 7
    let value = zn[$code]
    echo "zn_ohm_c$code = $&value"
  end
  foreach code 0 1 2 3 4 5 6 7
    let value = margin_p[$code]
    echo "margin_p_mv_c$code = $&value"
    let value = hi_p[$code]
    echo "hi_p_c$code = $&value"
    let value = hi_p_chop[$code]
    echo "hi_p_chop_c$code = $&value"
  end
  foreach code 0 1 2 3 4 5 6 7
    let value = margin_n[$code]
    echo "margin_n_mv_c$code = $&value"
    let value = hi_n[$code]
    echo "hi_n_c$code = $&value"
    let value = hi_n_chop[$code]
    echo "hi_n_chop_c$code = $&value"
  end
  let value = zq_pin[picked_p]
  echo "zq_ohm = $&value"
  echo "code_p = $&picked_p"
  echo "code_n = $&picked_n"
  echo "cal_fail_p = $&fail_p"
  echo "cal_fail_n = $&fail_n"
  let value = driver_z[0]
  echo "driver_low_ohm = $&value"
  let value = driver_z[1]
  echo "driver_mid_ohm = $&value"
  let value = driver_z[2]
  echo "driver_high_ohm = $&value"
  echo "tracking_p_pct = $&tracking_p"
  echo "tracking_n_pct = $&tracking_n"
  echo "round_mv = $&round_mv"
  echo "round_up_mv = $&round_up_mv"
  echo "round_down_mv = $&round_down_mv"
  echo "offset_mv = $&offset_mv"
  echo "ref_error_mv = $&ref_error_mv"
  echo "settle_ns = $&settle_ns"
  echo "settle_up_ns = $&settle_up_ns"
  echo "settle_down_ns = $&settle_down_ns"
  echo "settle_chop_ns = $&settle_chop_ns"
  echo "settle_chop2_ns = $&settle_chop2_ns"
  echo "wake_ns = $&wake_ns"
  let supply_ua = max(supply_p, supply_n)
  echo "supply_ua = $&supply_ua"
  echo "off_supply_ua = $&off_supply_ua"
  echo "off_hi_mv = $&off_hi_mv"
end
.endc
.end
