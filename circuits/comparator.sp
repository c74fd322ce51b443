* ==============================================================================
* comparator.sp   rail-to-rail continuous-time wire-pair comparator
* ==============================================================================

.subckt comparator inp inn en trim0 trim1 trim2 trim3 trim_sign out vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XM1   off      en       vdd      vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ 2 fF on en
XM2   off      en       vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3   rtop     off      vdd      vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 30 mV drop at 30 uA
XR1   rtop     nbias    vss      rppd w=0.5u l=41u b=0                                                           $ 30 uA reference, 22 kohm
XM4   nbias    nbias    vss      vss   sg13_lv_nmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u       $ 5 uA/um, low saturation voltage for the tail
XM5   pbias    nbias    vss      vss   sg13_lv_nmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u       $ copy of the reference
XM6   pbias    pbias    vdd      vdd   sg13_lv_pmos w=12u l=0.2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u      $ 2.5 uA/um
XM7   nbias    off      vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ tails off when disabled
XM8   pbias    en       vdd      vdd   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ tails off when disabled

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
* Both tails run in triode near 0.6 V of common mode, where the pairs share
* the current. The nmos pair alone serves 0.84 V and the pmos pair alone
* serves 0.36 V.
XM9   src_n    nbias    vss      vss   sg13_lv_nmos w=6u l=0.2u ng=1 m=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ 240 uA
XM10  pload_p  inp      src_n    vss   sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u      $ 0.8 um2, 10 fF of gate
XM11  pload_n  inn      src_n    vss   sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM14  src_p    pbias    vdd      vdd   sg13_lv_pmos w=12u l=0.2u ng=1 m=8 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 240 uA

* The pmos pair is three times the nmos width so that a common-mode move up
* and one down cost the same delay. At 8 um the nmos half was faster and the
* rising and falling pairs of the training pattern split by 12 to 20 ps.
XM15  nload_p  inp      src_p    vdd   sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u     $ 2.3 um2, 27 fF of gate
XM16  nload_n  inn      src_p    vdd   sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u

* Diode loads
XM12  pload_p  pload_p  vdd      vdd   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ narrow for a fast mirror pole
XM13  pload_n  pload_n  vdd      vdd   sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ wider than the inp side, headroom for the folded path
XM17  nload_p  nload_p  vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ narrow for a fast mirror pole
XM18  nload_n  nload_n  vss      vss   sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      $ wider than the inp side, headroom for the folded path

* Cross mirrors
* The inn side of each pair is folded into the inp side of the other, so the
* output source carries the inp nmos and inn pmos currents and the sink the
* other two. The output then balances at zero input whichever pair is on.
XM19  nload_p  pload_n  vdd      vdd   sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ 1:1 with XM13
XM20  pload_p  nload_n  vss      vss   sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      $ 1:1 with XM18

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* Binary-weighted legs add current to one of the inp-side diodes, so that the
* trim never starves a mirror. With trim_sign high the nmos legs sink from
* pload_p and the output moves high, as a positive input would. With it low
* the pmos legs source into nload_p and the output moves low. The legs are
* ratioed to the tails' reference and go off with it when disabled. The range
* of about 29 mV either way covers the offset at 0.60 V, but the offset's move
* with common mode (about +9 mV at 0.36 V and -12 mV at 0.84 V at tt) is the
* mirrors' and stays.
XM24  trim0_b  trim0    vdd      vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XM25  trim0_b  trim0    vss      vss   sg13_lv_nmos w=0.15u l=0.13u ng=1
XM26  trim1_b  trim1    vdd      vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XM27  trim1_b  trim1    vss      vss   sg13_lv_nmos w=0.15u l=0.13u ng=1
XM28  trim2_b  trim2    vdd      vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XM29  trim2_b  trim2    vss      vss   sg13_lv_nmos w=0.15u l=0.13u ng=1
XM30  trim3_b  trim3    vdd      vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XM31  trim3_b  trim3    vss      vss   sg13_lv_nmos w=0.15u l=0.13u ng=1

* Toward high: sinks on nbias, bit and sign switches
XM32  sink_t   trim_sign vss     vss   sg13_lv_nmos w=4u l=0.13u ng=1                                          $ shared sign switch, 90 uA at full scale
XM33  sink0    nbias    sink_t   vss   sg13_lv_nmos w=1.2u l=0.2u ng=1 m=1                                    $ 6 uA, about 1.9 mV at the wire
XM34  pload_p  trim0    sink0    vss   sg13_lv_nmos w=0.3u l=0.13u ng=1                                       $ narrow, keeps the diode node light
XM35  sink1    nbias    sink_t   vss   sg13_lv_nmos w=1.2u l=0.2u ng=1 m=2
XM36  pload_p  trim1    sink1    vss   sg13_lv_nmos w=0.3u l=0.13u ng=1
XM37  sink2    nbias    sink_t   vss   sg13_lv_nmos w=1.2u l=0.2u ng=1 m=4
XM38  pload_p  trim2    sink2    vss   sg13_lv_nmos w=0.3u l=0.13u ng=1
XM39  sink3    nbias    sink_t   vss   sg13_lv_nmos w=1.2u l=0.2u ng=1 m=8
XM40  pload_p  trim3    sink3    vss   sg13_lv_nmos w=0.3u l=0.13u ng=1

* Toward low: sources on pbias, bit and sign switches
XM41  source_t trim_sign vdd     vdd   sg13_lv_pmos w=8u l=0.13u ng=1                                          $ shared sign switch
XM42  source0  pbias    source_t vdd   sg13_lv_pmos w=1.15u l=0.2u ng=1 m=1                                   $ matches the nmos step
XM43  nload_p  trim0_b  source0  vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1                                       $ narrow, as the nmos switches
XM44  source1  pbias    source_t vdd   sg13_lv_pmos w=1.15u l=0.2u ng=1 m=2
XM45  nload_p  trim1_b  source1  vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1
XM46  source2  pbias    source_t vdd   sg13_lv_pmos w=1.15u l=0.2u ng=1 m=4
XM47  nload_p  trim2_b  source2  vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1
XM48  source3  pbias    source_t vdd   sg13_lv_pmos w=1.15u l=0.2u ng=1 m=8
XM49  nload_p  trim3_b  source3  vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* The mirrors drive the pin directly, because an inverter behind smaller
* mirrors was about 100 ps slower at 80 mV of overdrive.
XM21  out      pload_p  vdd      vdd   sg13_lv_pmos w=2u l=0.13u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 3x mirror
XM22  out      nload_p  vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ 3x mirror
XM23  out      off      vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ holds out low when disabled

* Wire loads (estimated)
XC1   out      vss      cparasitic c=2f                                                                          $ 8 um of Metal1 to the pin
.ends comparator
