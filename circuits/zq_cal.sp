* ==============================================================================
* zq_cal.sp   driver impedance calibration, replicas and comparator
* ==============================================================================

.subckt zq_cal zq zq_p0 zq_p1 zq_p2 zq_n0 zq_n1 zq_n2 sel chop round_up round_down en hi vdd vss

* ------------------------------------------------------------------------------
* Control decode
* ------------------------------------------------------------------------------

Xi1    en        en_b      vdd  vss  zq_cal_inv
Xi2    sel       sel_b     vdd  vss  zq_cal_inv

* Pull-up replica on zq, on when sel is low
Xg1    en        sel_b     pg_a      vdd  vss  zq_cal_nand2
Xg2    en        sel_b     zq_p0     pg_a0     vdd  vss  zq_cal_nand3
Xg3    en        sel_b     zq_p1     pg_a1     vdd  vss  zq_cal_nand3
Xg4    en        sel_b     zq_p2     pg_a2     vdd  vss  zq_cal_nand3

* Pull-up reference replica and pull-down replica, on when sel is high
Xg5    en        sel       pg_b      vdd  vss  zq_cal_nand2
Xg6    en        sel       zq_p0     pg_b0     vdd  vss  zq_cal_nand3
Xg7    en        sel       zq_p1     pg_b1     vdd  vss  zq_cal_nand3
Xg8    en        sel       zq_p2     pg_b2     vdd  vss  zq_cal_nand3
Xi3    pg_b      ng_n      vdd  vss  zq_cal_inv
Xg9    en        sel       zq_n0     ngb_n0    vdd  vss  zq_cal_nand3
Xg10   en        sel       zq_n1     ngb_n1    vdd  vss  zq_cal_nand3
Xg11   en        sel       zq_n2     ngb_n2    vdd  vss  zq_cal_nand3
Xi4    ngb_n0    ng_n0     vdd  vss  zq_cal_inv
Xi5    ngb_n1    ng_n1     vdd  vss  zq_cal_inv
Xi6    ngb_n2    ng_n2     vdd  vss  zq_cal_inv

* Input swap, sel xor chop
Xx1    sel       chop      swap      vdd  vss  zq_cal_xor2
Xi7    swap      swap_b    vdd  vss  zq_cal_inv

* Reference tap
* round_up asks for the answer at code + 1/2. The pull-up is stronger when
* zq is above the reference and the pull-down when zn is below it, so the tap
* moves down for sel 0 and up for sel 1. Both rounds at once give the centre.
Xx2    round_up  round_down  shift     vdd  vss  zq_cal_xor2
Xx3    round_down  sel       toward_hi vdd  vss  zq_cal_xor2
Xi8    shift     centre    vdd  vss  zq_cal_inv
Xi9    centre    centre_b  vdd  vss  zq_cal_inv
Xi10   toward_hi toward_lo vdd  vss  zq_cal_inv
Xg12   shift     toward_hi up_b      vdd  vss  zq_cal_nand2
Xg13   shift     toward_lo down_b    vdd  vss  zq_cal_nand2
Xi11   up_b      up        vdd  vss  zq_cal_inv
Xi12   down_b    down      vdd  vss  zq_cal_inv

* ------------------------------------------------------------------------------
* Replica halves
* ------------------------------------------------------------------------------
* Each is a copy of one driver half's four legs. The pull-up replicas keep the
* legs' nmos off and the pull-down replica keeps their pmos off, as a driver
* half does at the high and low level.

Xr1    zq        pg_a      pg_a2     pg_a1     pg_a0     vss       vss       vss       vss       vdd  vss  zq_cal_half
Xr2    zn        pg_b      pg_b2     pg_b1     pg_b0     vss       vss       vss       vss       vdd  vss  zq_cal_half
Xr3    zn        vdd       vdd       vdd       vdd       ng_n      ng_n2     ng_n1     ng_n0     vdd  vss  zq_cal_half

* ------------------------------------------------------------------------------
* Reference ladder
* ------------------------------------------------------------------------------
* The ladder is stiff (2.4 kohm, 0.5 mA), because a chop swaps the input
* pair's gates between zq and the tap, and the tap must recover before the
* next read. The header and footer are wide, because every ohm of difference
* between them moves the centre tap by 0.25 mV.
XM1    lad_top   en_b      vdd       vdd  sg13_lv_pmos w=240u    l=0.13u ng=48                                                   $ about 8 ohm, as the footer
XR1    lad_top   tap_hi    vss            rppd w=16u l=74u b=0                                                                   $ 1.2 kohm, 1000 um2 for 0.2 mV of centre mismatch
XR2    tap_hi    tap_mid   vss            rppd w=16u l=0.6u b=0                                                                  $ 14 ohm, 0.6 % of the supply
XR3    tap_mid   tap_lo    vss            rppd w=16u l=0.6u b=0                                                                  $ as XR2
XR4    tap_lo    lad_bot   vss            rppd w=16u l=74u b=0                                                                   $ as XR1
XM2    lad_bot   en        vss       vss  sg13_lv_nmos w=80u     l=0.13u ng=16                                                   $ about 8 ohm, as the header

* Tap select
Xs1    tap_hi    ref       up        up_b      vdd  vss  zq_cal_pass
Xs2    tap_mid   ref       centre    centre_b  vdd  vss  zq_cal_pass
Xs3    tap_lo    ref       down      down_b    vdd  vss  zq_cal_pass

* ------------------------------------------------------------------------------
* Input select and swap
* ------------------------------------------------------------------------------
Xs4    zq        sense     sel_b     sel       vdd  vss  zq_cal_pass
Xs5    zn        sense     sel       sel_b     vdd  vss  zq_cal_pass
Xs6    sense     inp       swap_b    swap      vdd  vss  zq_cal_pass
Xs7    ref       inn       swap_b    swap      vdd  vss  zq_cal_pass
Xs8    ref       inp       swap      swap_b    vdd  vss  zq_cal_pass
Xs9    sense     inn       swap      swap_b    vdd  vss  zq_cal_pass

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

* Bias
XM3    bias_top  en_b      vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1                                                    $ switch, small against the 0.8 V on XR5
XR5    bias_top  nbias     vss            rppd w=0.5u l=77u b=0                                                                  $ 40 kohm, 20 uA
XM4    nbias     nbias     vss       vss  sg13_lv_nmos w=10u     l=1u    ng=2                                                    $ 2 uA/um, reference of the tails
XM5    nbias     en_b      vss       vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1                                                    $ tails off when disabled

* Input stage
* The pair is sized for offset (80 um2 a device, 0.6 mV of sigma for the
* pair). Resistor loads keep each of the first two gains near 4.5 (3.5 at
* ss), so neither stage slews far after a code or a chop.
XM6    tail1     nbias     vss       vss  sg13_lv_nmos w=40u     l=1u    ng=8                                                    $ 4x the reference, 80 uA
XM7    out1_n    inp       tail1     vss  sg13_lv_nmos w=40u     l=2u    ng=8                                                    $ 80 um2 for offset
XM8    out1_p    inn       tail1     vss  sg13_lv_nmos w=40u     l=2u    ng=8                                                    $ as XM7
XR6    vdd       out1_n    vss            rppd w=1u l=33u b=0                                                                    $ 8.7 kohm, 0.35 V at 40 uA
XR7    vdd       out1_p    vss            rppd w=1u l=33u b=0                                                                    $ as XR6

* Second stage
XM9    tail2     nbias     vss       vss  sg13_lv_nmos w=40u     l=1u    ng=8                                                    $ 4x the reference, 80 uA
XM10   out2_n    out1_p    tail2     vss  sg13_lv_nmos w=20u     l=1u    ng=4                                                    $ 20 um2, 1.2 mV of sigma before the first gain
XM11   out2_p    out1_n    tail2     vss  sg13_lv_nmos w=20u     l=1u    ng=4                                                    $ as XM10
XR8    vdd       out2_n    vss            rppd w=1u l=33u b=0                                                                    $ as XR6
XR9    vdd       out2_p    vss            rppd w=1u l=33u b=0                                                                    $ as XR6

* Third stage
* The mirror sits on the out2_n side, so third falls when inp is above inn.
XM12   tail3     nbias     vss       vss  sg13_lv_nmos w=10u     l=1u    ng=2                                                    $ 1x the reference, 20 uA
XM13   third     out2_p    tail3     vss  sg13_lv_nmos w=4u      l=0.5u  ng=1                                                    $ 2 um2, its offset is divided by the gain of 20 ahead
XM14   mirror    out2_n    tail3     vss  sg13_lv_nmos w=4u      l=0.5u  ng=1                                                    $ as XM13
XM15   mirror    mirror    vdd       vdd  sg13_lv_pmos w=4u      l=0.5u  ng=1                                                    $ 0.3 V overdrive at 10 uA
XM16   third     mirror    vdd       vdd  sg13_lv_pmos w=4u      l=0.5u  ng=1                                                    $ as XM15
XM17   mirror    en        vdd       vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1                                                    $ holds the mirror off when disabled
XM18   third     en        vdd       vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1                                                    $ holds third high when disabled

* Output
* The inverter gives the plain answer and chop inverts it back. Disabled,
* third is held high and raw low, and the gate with en holds hi low.
Xi13   third     raw       vdd  vss  zq_cal_inv
Xx4    raw       chop      answer    vdd  vss  zq_cal_xor2
Xg14   en        answer    hi_b      vdd  vss  zq_cal_nand2
XM19   hi        hi_b      vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1                                                    $ drives 20 fF of route to the logic
XM20   hi        hi_b      vss       vss  sg13_lv_nmos w=1u      l=0.13u ng=1                                                    $ p/n 2

* ------------------------------------------------------------------------------
* Wire loads (estimated)
* ------------------------------------------------------------------------------

XC1    zq        vss                      cparasitic c=15f                                                                       $ 80 um of Metal3 joining the legs
XC2    zn        vss                      cparasitic c=20f                                                                       $ two replicas' legs
XC3    sense     vss                      cparasitic c=5f                                                                        $ 30 um to the swap
XC4    ref       vss                      cparasitic c=5f                                                                        $ 30 um to the swap
XC5    inp       vss                      cparasitic c=5f                                                                        $ 30 um over the pair
XC6    inn       vss                      cparasitic c=5f                                                                        $ 30 um over the pair
XC7    out1_n    vss                      cparasitic c=3f                                                                        $ 15 um to the second stage
XC8    out1_p    vss                      cparasitic c=3f                                                                        $ as XC7
XC9    hi        vss                      cparasitic c=2f                                                                        $ 10 um to the pin
.ends zq_cal

* ------------------------------------------------------------------------------
* Replica of one driver half
* ------------------------------------------------------------------------------
* The legs are copied from the driver with the same devices, junction areas
* and rppd, because the driver's legs are not separate subcircuits. pg turns a
* leg's pmos on when low and ng its nmos on when high, as in the driver.

.subckt zq_cal_half out pg_main pg2 pg1 pg0 ng_main ng2 ng1 ng0 vdd vss

* Main leg
XM1    x_main    pg_main   vdd       vdd  sg13_lv_pmos w=157u    l=0.13u ng=36  as=31.138p  ad=29.83p   ps=180.002u pd=170.68u  $ driver XM53, 14 ohm of the 117 ohm leg
XM2    x_main    ng_main   vss       vss  sg13_lv_nmos w=49.65u  l=0.13u ng=12  as=10.675p  ad=9.434p   ps=63.085u  pd=54.21u   $ driver XM54
XR1    x_main    out       vss            rppd w=6u l=2.102u b=0                                                                 $ driver XR1, 103 ohm with heads

* Trim leg 2 (4 steps)
XM3    x_2       pg2       vdd       vdd  sg13_lv_pmos w=35.85u  l=0.13u ng=8   as=8.156p   ad=6.812p   ps=48.453u  pd=38.89u   $ driver XM63, 62 ohm of the 513 ohm leg
XM4    x_2       ng2       vss       vss  sg13_lv_nmos w=11.35u  l=0.13u ng=4   as=3.008p   ad=2.156p   ps=19.145u  pd=12.87u   $ driver XM64
XR2    x_2       out       vss            rppd w=2u l=3.206u b=0                                                                 $ driver XR2, 451 ohm with heads

* Trim leg 1 (2 steps)
XM5    x_1       pg1       vdd       vdd  sg13_lv_pmos w=17.95u  l=0.13u ng=4   as=4.757p   ad=3.41p    ps=29.045u  pd=19.47u   $ driver XM73, 125 ohm of the 1026 ohm leg
XM6    x_1       ng1       vss       vss  sg13_lv_nmos w=5.65u   l=0.13u ng=2   as=1.921p   ad=1.074p   ps=12.66u   pd=6.41u    $ driver XM74
XR3    x_1       out       vss            rppd w=1u l=3.213u b=0                                                                 $ driver XR3, 900 ohm with heads

* Trim leg 0 (1 step)
XM7    x_0       pg0       vdd       vdd  sg13_lv_pmos w=8.95u   l=0.13u ng=2   as=3.043p   ad=1.7p     ps=19.26u   pd=9.71u    $ driver XM83, 245 ohm of the 2051 ohm leg
XM8    x_0       ng0       vss       vss  sg13_lv_nmos w=2.85u   l=0.13u ng=1   as=0.969p   ad=0.969p   ps=6.38u    pd=6.38u    $ driver XM84
XR4    x_0       out       vss            rppd w=1u l=6.697u b=0                                                                 $ driver XR4, 1801 ohm with heads
.ends zq_cal_half

* ------------------------------------------------------------------------------
* Logic and switches
* ------------------------------------------------------------------------------
* Static gates of minimum size. Every input is a register or a decode output
* and every load is static, so speed does not matter here.

.subckt zq_cal_inv a y vdd vss
XM1    y         a         vdd       vdd  sg13_lv_pmos w=1u      l=0.13u ng=1                                                    $ minimum, p/n 2
XM2    y         a         vss       vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1                                                    $ minimum
.ends zq_cal_inv

.subckt zq_cal_nand2 a b y vdd vss
XM1    y         a         vdd       vdd  sg13_lv_pmos w=1u      l=0.13u ng=1                                                    $ minimum
XM2    y         b         vdd       vdd  sg13_lv_pmos w=1u      l=0.13u ng=1                                                    $ minimum
XM3    y         a         mid       vss  sg13_lv_nmos w=1u      l=0.13u ng=1                                                    $ 2x for the stack
XM4    mid       b         vss       vss  sg13_lv_nmos w=1u      l=0.13u ng=1                                                    $ 2x for the stack
.ends zq_cal_nand2

.subckt zq_cal_nand3 a b c y vdd vss
XM1    y         a         vdd       vdd  sg13_lv_pmos w=1u      l=0.13u ng=1                                                    $ minimum
XM2    y         b         vdd       vdd  sg13_lv_pmos w=1u      l=0.13u ng=1                                                    $ minimum
XM3    y         c         vdd       vdd  sg13_lv_pmos w=1u      l=0.13u ng=1                                                    $ minimum
XM4    y         a         mid1      vss  sg13_lv_nmos w=1.5u    l=0.13u ng=1                                                    $ 3x for the stack
XM5    mid1      b         mid2      vss  sg13_lv_nmos w=1.5u    l=0.13u ng=1                                                    $ 3x for the stack
XM6    mid2      c         vss       vss  sg13_lv_nmos w=1.5u    l=0.13u ng=1                                                    $ 3x for the stack
.ends zq_cal_nand3

* a xor b by passing b or its complement, then restored
.subckt zq_cal_xor2 a b y vdd vss
Xi1    a         a_b       vdd  vss  zq_cal_inv
Xi2    b         b_b       vdd  vss  zq_cal_inv
Xs1    b         mux       a_b       a         vdd  vss  zq_cal_switch
Xs2    b_b       mux       a         a_b       vdd  vss  zq_cal_switch
Xi3    mux       y_b       vdd  vss  zq_cal_inv
Xi4    y_b       y         vdd  vss  zq_cal_inv
.ends zq_cal_xor2

* Transmission gates, on when on is high
.subckt zq_cal_switch a b on on_b vdd vss
XM1    a         on        b         vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1                                                    $ minimum, logic levels only
XM2    a         on_b      b         vdd  sg13_lv_pmos w=1u      l=0.13u ng=1                                                    $ p/n 2
.ends zq_cal_switch

* The analog switches pass levels near mid supply, where both devices are
* weak, into the input pair's gates.
.subckt zq_cal_pass a b on on_b vdd vss
XM1    a         on        b         vss  sg13_lv_nmos w=16u     l=0.13u ng=4                                                    $ 270 ohm with XM2 at mid supply, 470 ohm at ss
XM2    a         on_b      b         vdd  sg13_lv_pmos w=32u     l=0.13u ng=8                                                    $ p/n 2
.ends zq_cal_pass
