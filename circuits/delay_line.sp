* ==============================================================================
* delay_line.sp   two matched 5-bit RC delay paths
* ==============================================================================

* ------------------------------------------------------------------------------
* RC stage
* ------------------------------------------------------------------------------
* The restorer that feeds a stage sits outside it, because the first one sees
* a sharp input and is sized apart from the others.

.subckt delay_line_stage in bus c0 c1 c2 c3 c4 cn0 cn1 cn2 cn3 cn4 vdd vss

* Bus driver
XM1   mid  in   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ fanout 6 into the driver
XM2   mid  in   vss  vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u
XM3   drv  mid  vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u  $ about 250 ohm, a fifth of the bus resistor
XM4   drv  mid  vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XR1   drv  bus  vss  rppd w=1u l=6.8u b=0                                                             $ 1.84 kohm typical, the R of the step

* Switched loads, one transmission gate a unit
* The loads u0 to u4 and the bus's own fixed load are shielded Metal2 lines
* of the drawn layout (layout/delay_line.py), which the extracted netlist
* carries. About 20 fF on the bus at every code keeps the next restorer in
* its slow-input region from code 0 on.
XM10  bus  c0   u0   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1   $ smallest gate, 0.3 fF off on the bus
XM11  bus  c1   u1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XM12  bus  c2   u2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XM13  bus  c3   u3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XM14  bus  c4   u4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XM20  bus  cn0  u0   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=1   $ passes the top of the swing for equal rise and fall
XM21  bus  cn1  u1   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XM22  bus  cn2  u2   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XM23  bus  cn3  u3   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XM24  bus  cn4  u4   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
.ends delay_line_stage

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------

.subckt delay_line in1 in2 code0 code1 code2 code3 code4 out1 out2 vdd vss

* Code buffers
* The code lines are held by large inverters because every bus edge kicks
* the transmission gate channels into them, and a soft line makes the
* 16-unit group weaker than the 15 units below it.
XM1   cb0  code0 vdd  vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u  pd=2.18u   $ 2.5 fF on the code register
XM2   cb0  code0 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM3   c0   cb0   vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u  $ 250 ohm holds the gate line against bus kick
XM4   c0   cb0   vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XM5   cn0  c0    vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u
XM6   cn0  c0    vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u

XM7   cb1  code1 vdd  vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u  pd=2.18u
XM8   cb1  code1 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM9   c1   cb1   vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u
XM10  c1   cb1   vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XM11  cn1  c1    vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u
XM12  cn1  c1    vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u

XM13  cb2  code2 vdd  vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u  pd=2.18u
XM14  cb2  code2 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM15  c2   cb2   vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u
XM16  c2   cb2   vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XM17  cn2  c2    vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u
XM18  cn2  c2    vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u

XM19  cb3  code3 vdd  vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u  pd=2.18u
XM20  cb3  code3 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM21  c3   cb3   vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u
XM22  c3   cb3   vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XM23  cn3  c3    vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u
XM24  cn3  c3    vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u

XM25  cb4  code4 vdd  vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u  pd=2.18u
XM26  cb4  code4 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM27  c4   cb4   vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u  $ 90 fF of gates on this line
XM28  c4   cb4   vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XM29  cn4  c4    vdd  vdd  sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p  ad=4.25p  ps=25.68u pd=25.68u
XM30  cn4  c4    vss  vss  sg13_lv_nmos w=5u    l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------
* Path 1
* ------------------------------------------------------------------------------
* Each stage inverts three times, so consecutive buses carry opposite edges
* and the rise-to-fall skew of every restorer, mid inverter and driver is
* undone by its twin in the next stage. Only the first restorer and mid
* inverter are left unpaired, and the first restorer's nmos is trimmed so
* that they cancel on the serializer's edge.

* Restorers
XM31  p1a1 in1  vdd  vdd  sg13_lv_pmos w=1.16u l=0.13u ng=1 as=0.394p ad=0.394p ps=3u     pd=3u      $ 3 fF input, p/n trimmed on the serializer's edge between cold ss and hot ff
XM32  p1a1 in1  vss  vss  sg13_lv_nmos w=0.455u l=0.13u ng=1 as=0.155p ad=0.155p ps=1.59u pd=1.59u
XM33  p1a2 p1b1 vdd  vdd  sg13_lv_pmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u  pd=1.98u   $ p/n for equal delay on a slow bus edge
XM34  p1a2 p1b1 vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u
XM35  p1a3 p1b2 vdd  vdd  sg13_lv_pmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u  pd=1.98u
XM36  p1a3 p1b2 vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u
XM37  p1a4 p1b3 vdd  vdd  sg13_lv_pmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u  pd=1.98u
XM38  p1a4 p1b3 vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u

* Stages
X11   p1a1 p1b1 c0 c1 c2 c3 c4 cn0 cn1 cn2 cn3 cn4 vdd vss delay_line_stage
X12   p1a2 p1b2 c0 c1 c2 c3 c4 cn0 cn1 cn2 cn3 cn4 vdd vss delay_line_stage
X13   p1a3 p1b3 c0 c1 c2 c3 c4 cn0 cn1 cn2 cn3 cn4 vdd vss delay_line_stage
X14   p1a4 p1b4 c0 c1 c2 c3 c4 cn0 cn1 cn2 cn3 cn4 vdd vss delay_line_stage

* Output, a copy of a stage's restorer and mid inverter
XM39  p1a5 p1b4 vdd  vdd  sg13_lv_pmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u  pd=1.98u   $ same load on the last bus as on the others
XM40  p1a5 p1b4 vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u
XM41  out1 p1a5 vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ copy of the mid, 130 ps edge into 30 fF
XM42  out1 p1a5 vss  vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u

* ------------------------------------------------------------------------------
* Path 2
* ------------------------------------------------------------------------------

* Restorers
XM43  p2a1 in2  vdd  vdd  sg13_lv_pmos w=1.16u l=0.13u ng=1 as=0.394p ad=0.394p ps=3u     pd=3u
XM44  p2a1 in2  vss  vss  sg13_lv_nmos w=0.455u l=0.13u ng=1 as=0.155p ad=0.155p ps=1.59u pd=1.59u
XM45  p2a2 p2b1 vdd  vdd  sg13_lv_pmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u  pd=1.98u
XM46  p2a2 p2b1 vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u
XM47  p2a3 p2b2 vdd  vdd  sg13_lv_pmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u  pd=1.98u
XM48  p2a3 p2b2 vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u
XM49  p2a4 p2b3 vdd  vdd  sg13_lv_pmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u  pd=1.98u
XM50  p2a4 p2b3 vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u

* Stages
X21   p2a1 p2b1 c0 c1 c2 c3 c4 cn0 cn1 cn2 cn3 cn4 vdd vss delay_line_stage
X22   p2a2 p2b2 c0 c1 c2 c3 c4 cn0 cn1 cn2 cn3 cn4 vdd vss delay_line_stage
X23   p2a3 p2b3 c0 c1 c2 c3 c4 cn0 cn1 cn2 cn3 cn4 vdd vss delay_line_stage
X24   p2a4 p2b4 c0 c1 c2 c3 c4 cn0 cn1 cn2 cn3 cn4 vdd vss delay_line_stage

* Output
XM51  p2a5 p2b4 vdd  vdd  sg13_lv_pmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u  pd=1.98u
XM52  p2a5 p2b4 vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u
XM53  out2 p2a5 vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM54  out2 p2a5 vss  vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u

* Output wire loads (estimated)
.ends delay_line
