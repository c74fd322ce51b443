* ==============================================================================
* zq_cal_offset_tb.sp   offset and reference error of zq_cal
* ==============================================================================

.include ../circuits/zq_cal.sp
.include ../circuits/pad.sp

* The mismatch rows need only the trip of the comparator, so this bench leaves
* out the searches, the driver replica and the settle runs of zq_cal_tb.sp and
* takes the nominal pull-up code.
.param code_p     = 3
.param code_n     = 3
.param chopped    = 0
.param zq_ohm     = 100

* ------------------------------------------------------------------------------
* Block, pad and off-chip resistor
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
X1     zq     zp0    zp1    zp2    zn0    zn1    zn2    sel    chop   rup    rdn    en     hi     vdd    0      zq_cal
X2     pin    zq     vdd    0      pad
Vprobe pin    board  0
Rzq    board  0      {zq_ohm}

* The logic's synchroniser input and its route
XM1    hi_q   hi     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
XM2    hi_q   hi     0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1
XC1    hi     0      cparasitic c=20f

* ------------------------------------------------------------------------------
* Register inputs through source impedance
* ------------------------------------------------------------------------------
Vzp0   zp0_s  0      {vdd*(code_p - 2*floor(code_p/2))}
Vzp1   zp1_s  0      {vdd*(floor(code_p/2) - 2*floor(code_p/4))}
Vzp2   zp2_s  0      {vdd*floor(code_p/4)}
Vzn0   zn0_s  0      {vdd*(code_n - 2*floor(code_n/2))}
Vzn1   zn1_s  0      {vdd*(floor(code_n/2) - 2*floor(code_n/4))}
Vzn2   zn2_s  0      {vdd*floor(code_n/4)}
Vsel   sel_s  0      0
Vchop  chop_s 0      {vdd*chopped}
Vrup   rup_s  0      0
Vrdn   rdn_s  0      0
Ven    en_s   0      {vdd}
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
let half         = 0
let r_centre     = 0
let r_low        = 0
let r_high       = 0
let trip_plain   = 0
let trip_chop    = 0
let offset_mv    = 0
let ref_error_mv = 0

* ------------------------------------------------------------------------------
* Balance point
* ------------------------------------------------------------------------------
* The resistor that puts zq at half the supply follows the divider law of the
* replica, less the pad's route.
op
let half     = v(vdd) / 2
let zp       = (v(vdd) - v(zq)) / i(vprobe)
let zq_pin   = v(zq) / i(vprobe)
let r_centre = zp - (zq_pin - @rzq[resistance])
let r_low    = r_centre - 2.5
let r_high   = r_centre + 2.5
set r_low    = "$&r_low"
set r_high   = "$&r_high"

* ------------------------------------------------------------------------------
* Trips, plain and chopped
* ------------------------------------------------------------------------------
* The comparator's own offset changes sign with chop, and what does not (the
* tap's error against half the supply) is ref_error.
reset
dc rzq $r_low $r_high 0.01
meas dc v_trip_plain find v(zq) when v(hi)=$&half cross=1
let trip_plain = (v_trip_plain - half) * 1000
alterparam chopped = 1
reset
dc rzq $r_low $r_high 0.01
meas dc v_trip_chop find v(zq) when v(hi)=$&half cross=1
let trip_chop = (v_trip_chop - half) * 1000

let offset_mv    = (trip_plain - trip_chop) / 2
let ref_error_mv = (trip_plain + trip_chop) / 2
echo "offset_mv = $&offset_mv"
echo "ref_error_mv = $&ref_error_mv"
.endc
.end
