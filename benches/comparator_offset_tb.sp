* ==============================================================================
* comparator_offset_tb.sp   input offset of the comparator at three common modes
* ==============================================================================

.include ../circuits/comparator.sp

* ------------------------------------------------------------------------------
* Comparator and next-stage load
* ------------------------------------------------------------------------------
* One comparator, so that each mismatch sample draws exactly one set of its
* devices. The load is the next-stage inverter and wire of comparator_tb.sp.
Vdd   vdd  0    {vdd}
Ven   en   0    {vdd}
Vcm   cm   0    0.6
Vdif  p    cm   0
X1    p    cm   en   out  vdd  0  comparator

XMP   load out  vdd  vdd  sg13_lv_pmos w=6u l=0.13u ng=1
XMN   load out  0    0    sg13_lv_nmos w=3u l=0.13u ng=1
XCO   load 0    cparasitic c=2f
XCW   out  0    cparasitic c=10f

.control
op
let half = v(vdd) / 2
set halfv = "$&half"

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------
* Each sweep covers 80 mV either way, several times the expected spread. A
* sweep that never puts out at half supply stops the run, because a failed
* meas keeps the value of the last one.
foreach tag 036 060 084
  let cm = $tag / 100
  alter Vcm dc = $&cm
  dc Vdif -80m 80m 0.1m
  let vos = 1
  meas dc vos when v(out)=$halfv cross=1
  if abs(vos) > 0.08
    echo "ERROR: no crossing of half supply at $&cm V of common mode"
    quit 1
  end
  let offset = vos * 1e3
  set name = "offset_cm{$tag}_mv"
  echo "$name = $&offset"
end
.endc
.end
