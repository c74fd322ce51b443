* ==============================================================================
* comparator.sp   rail-to-rail continuous-time wire-pair comparator
* ==============================================================================

.subckt comparator inp inn en out vdd vss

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
