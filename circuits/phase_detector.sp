* ==============================================================================
* phase_detector.sp   BC against CA edge arbiters with held votes
* ==============================================================================

.subckt phase_detector bc ca en half late_rise late_fall vdd vss

* ------------------------------------------------------------------------------
* Half-step control
* ------------------------------------------------------------------------------
XM1    half_b  half  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ four switch gates, static
XM2    half_b  half  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Matched input paths
* ------------------------------------------------------------------------------
* The BC path carries the same switches and loads as CA, held off, so that the
* two paths differ only by mismatch when half is low.
Xca    ca         half       half_b  ca_rise    ca_fall_n  vdd  vss  phase_detector_input
Xbc    bc         vss        vdd     bc_rise    bc_fall_n  vdd  vss  phase_detector_input

* ------------------------------------------------------------------------------
* Arbiters
* ------------------------------------------------------------------------------
Xrise  ca_rise    bc_rise    en  late_rise  vdd  vss  phase_detector_rise_arbiter
Xfall  ca_fall_n  bc_fall_n  en  late_fall  vdd  vss  phase_detector_fall_arbiter

* Wire loads (estimated)
XC1    late_rise  vss  cparasitic  c=3f   $ 30 um of Metal2 to the block edge
XC2    late_fall  vss  cparasitic  c=3f
.ends phase_detector

* ==============================================================================
* Input path: one rppd leg for each edge, each with a half-step load
* ==============================================================================

.subckt phase_detector_input in switch switch_b rise fall_n vdd vss

* ------------------------------------------------------------------------------
* Rising-edge leg
* ------------------------------------------------------------------------------
* Each leg is sized for its own edge only, with the device that carries that
* edge large and the other one small, because mismatch at minimum length is
* set by the device that switches and by how slowly it is driven.
XM1   rise_drive  in         vdd        vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u   $ restore only
XM2   rise_drive  in         vss        vss  sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u   $ carries the rising edge
XR1   rise_drive  rise_node  vss             rppd          w=1u     l=2u     b=0                                              $ 600 ohm, the half step follows R times C
XC1   rise_node   vss                        cparasitic    c=1f                                                               $ 8 um of Metal1 around the leg

XM3   rise_node   switch     rise_load  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u   $ minimum, small beside the load
XM4   rise_node   switch_b   rise_load  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XC2   rise_load   vss                        cparasitic    c=2.8f                                                             $ 4.5 ps on this leg at tt

XM5   rise        rise_node  vdd        vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1  as=1.02p   ad=1.02p   ps=6.68u  pd=6.68u   $ carries the rising edge into 10 fF
XM6   rise        rise_node  vss        vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Falling-edge leg
* ------------------------------------------------------------------------------
XM7   fall_drive  in         vdd        vdd  sg13_lv_pmos  w=1.8u   l=0.13u  ng=1  as=0.612p  ad=0.612p  ps=4.28u  pd=4.28u   $ carries the falling edge
XM8   fall_drive  in         vss        vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u   $ restore only
XR2   fall_drive  fall_node  vss             rppd          w=1u     l=2u     b=0                                              $ 600 ohm, as XR1
XC3   fall_node   vss                        cparasitic    c=1f

XM9   fall_node   switch     fall_load  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XM10  fall_node   switch_b   fall_load  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
XC4   fall_load   vss                        cparasitic    c=1.9f                                                             $ 4.5 ps on this leg at tt

XM11  fall_n      fall_node  vdd        vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u
XM12  fall_n      fall_node  vss        vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u   $ carries the falling edge into 12 fF

* Wire loads (estimated)
XC5   rise        vss                        cparasitic    c=2f                                                               $ 15 um of Metal2 to the arbiter
XC6   fall_n      vss                        cparasitic    c=2f
.ends phase_detector_input

* ==============================================================================
* Rising-edge arbiter: NAND mutex, filter and vote latch (requests active high)
* ==============================================================================

.subckt phase_detector_rise_arbiter ca bc en late vdd vss

* ------------------------------------------------------------------------------
* Mutex
* ------------------------------------------------------------------------------
* The cross-coupled NMOS sit at the foot of each stack, next to the shared en
* footer, so that their gain is not lost to source degeneration while the pair
* resolves. Pulling en low lifts both outputs, so no grant is given and the
* latch keeps its vote. Raising en while both requests are high gives one
* arbitrary vote, which the next edge pair overwrites.
XM1   ca_n      ca        vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u   $ restore only
XM2   ca_n      bc_n      vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u   $ lifts the metastable point to about 0.6 V
XM3   ca_n      en        vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XM4   ca_n      ca        ca_1     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u   $ 20 ps fall into 6 fF
XM5   ca_1      bc_n      foot     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u

XM6   bc_n      bc        vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XM7   bc_n      ca_n      vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
XM8   bc_n      en        vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XM9   bc_n      bc        bc_1     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
XM10  bc_1      ca_n      foot     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u

XM11  foot      en        vss      vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1  as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u   $ both stacks at once

* ------------------------------------------------------------------------------
* Metastability filter
* ------------------------------------------------------------------------------
* Each grant PMOS takes its source from the other NAND output, so a grant
* rises only once the two outputs are a threshold apart.
XM12  ca_grant  ca_n      bc_n     vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u   $ one gate input
XM13  ca_grant  ca_n      vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
XM14  bc_grant  bc_n      ca_n     vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u
XM15  bc_grant  bc_n      vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* ------------------------------------------------------------------------------
* Vote latch
* ------------------------------------------------------------------------------
* When the winner's request drops first, the mutex hands its grant to the
* loser for the rest of the skew. The latch therefore takes a grant only while
* both requests are high, and a request reaches these gates directly, three
* gate delays ahead of the handed-over grant.
XM16  set_n     ca_grant  vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u   $ 3-high stack for a 50 ps set
XM17  set_n     ca        vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XM18  set_n     bc        vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XM19  set_n     ca_grant  set_1    vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u
XM20  set_1     ca        set_2    vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u
XM21  set_2     bc        vss      vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u

XM22  reset_n   bc_grant  vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XM23  reset_n   bc        vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XM24  reset_n   ca        vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XM25  reset_n   bc_grant  reset_1  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u
XM26  reset_1   bc        reset_2  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u
XM27  reset_2   ca        vss      vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u

XM28  held      set_n     vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u   $ NAND pair, flips within 100 ps at ss
XM29  held      held_b    vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XM30  held      set_n     held_1   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u
XM31  held_1    held_b    vss      vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u

XM32  held_b    reset_n   vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XM33  held_b    held      vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XM34  held_b    reset_n   held_2   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u
XM35  held_2    held      vss      vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u

* Output buffer
XM36  late      held_b    vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u   $ 50 ps edge into 30 fF of synchroniser and wire
XM37  late      held_b    vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
.ends phase_detector_rise_arbiter

* ==============================================================================
* Falling-edge arbiter: NOR mutex, filter and vote latch (requests active low)
* ==============================================================================

.subckt phase_detector_fall_arbiter ca bc en late vdd vss

XM1   en_b        en          vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u    $ static
XM2   en_b        en          vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* ------------------------------------------------------------------------------
* Mutex
* ------------------------------------------------------------------------------
* The dual of the rising-edge mutex, so that the falling edge needs no extra
* inverter in front of it. The cross-coupled PMOS sit next to the shared en
* header, and pulling en low holds both outputs low.
XM3   ca_m        ca          ca_1     vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    $ 20 ps rise into 6 fF
XM4   ca_1        bc_m        head     vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
XM5   ca_m        ca          vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    $ restore only
XM6   ca_m        bc_m        vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    $ pulls the loser back down while the pair resolves
XM7   ca_m        en_b        vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u

XM8   bc_m        bc          bc_1     vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
XM9   bc_1        ca_m        head     vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
XM10  bc_m        bc          vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM11  bc_m        ca_m        vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XM12  bc_m        en_b        vss      vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u

XM13  head        en_b        vdd      vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ both stacks at once

* ------------------------------------------------------------------------------
* Metastability filter
* ------------------------------------------------------------------------------
* Each grant NMOS takes its source from the other NOR output, so a grant
* (active low) falls only once the two outputs are a threshold apart.
XM14  ca_grant_n  ca_m        bc_m     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u    $ one inverter input
XM15  ca_grant_n  ca_m        vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM16  bc_grant_n  bc_m        ca_m     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM17  bc_grant_n  bc_m        vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* ------------------------------------------------------------------------------
* Vote latch
* ------------------------------------------------------------------------------
* The grants and the requests are turned active high here, so that the latch
* and its gates are the fast NAND forms of the rising-edge arbiter. A grant
* counts only while both requests are low, which blocks the grant handed to
* the loser when the winner lets go.
XM18  ca_grant    ca_grant_n  vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u    $ one NAND3 input
XM19  ca_grant    ca_grant_n  vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM20  bc_grant    bc_grant_n  vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM21  bc_grant    bc_grant_n  vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM22  ca_active   ca          vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u    $ two NAND3 inputs, light on the request
XM23  ca_active   ca          vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM24  bc_active   bc          vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM25  bc_active   bc          vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

XM26  set_n       ca_grant    vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    $ 3-high stack for a 50 ps set
XM27  set_n       ca_active   vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM28  set_n       bc_active   vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM29  set_n       ca_grant    set_1    vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XM30  set_1       ca_active   set_2    vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XM31  set_2       bc_active   vss      vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u

XM32  reset_n     bc_grant    vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM33  reset_n     bc_active   vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM34  reset_n     ca_active   vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM35  reset_n     bc_grant    reset_1  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XM36  reset_1     bc_active   reset_2  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XM37  reset_2     ca_active   vss      vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u

XM38  held        set_n       vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u    $ NAND pair, as in the rising-edge arbiter
XM39  held        held_b      vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM40  held        set_n       held_1   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XM41  held_1      held_b      vss      vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u

XM42  held_b      reset_n     vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM43  held_b      held        vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM44  held_b      reset_n     held_2   vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u
XM45  held_2      held        vss      vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1  as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u

* Output buffer
XM46  late        held_b      vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    $ 50 ps edge into 30 fF of synchroniser and wire
XM47  late        held_b      vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
.ends phase_detector_fall_arbiter
