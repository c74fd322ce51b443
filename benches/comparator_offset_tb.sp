* ==============================================================================
* comparator_offset_tb.sp   trimmed input offset at three common modes
* ==============================================================================

.include ../circuits/comparator.sp

* ------------------------------------------------------------------------------
* Comparator and next-stage load
* ------------------------------------------------------------------------------
* One comparator, so that each mismatch sample draws exactly one set of its
* devices. The load is the next-stage inverter and wire of comparator_tb.sp.
* The trim is searched with every wire at the drivers' mid level, which sits
* within a few mV of half the supply at the calibrated codes, so the untrimmed
* offset and the search are taken there.
Vdd   vdd  0    {vdd}
Ven   en   0    {vdd}
Vcm   cm   0    {vdd/2}
Vdif  p    cm   0
* Trim code from one level, 1 to 31 for -15 to +15 steps, so that a DC sweep
* of the level reads the comparator at every code
Vlevel level 0  16
Bt0   t0   0    v = {vdd} * (floor(abs(v(level) - 16) / 1) - 2 * floor(abs(v(level) - 16) / 2))
Bt1   t1   0    v = {vdd} * (floor(abs(v(level) - 16) / 2) - 2 * floor(abs(v(level) - 16) / 4))
Bt2   t2   0    v = {vdd} * (floor(abs(v(level) - 16) / 4) - 2 * floor(abs(v(level) - 16) / 8))
Bt3   t3   0    v = {vdd} * (floor(abs(v(level) - 16) / 8) - 2 * floor(abs(v(level) - 16) / 16))
Bts   ts   0    v = {vdd} * (v(level) > 16.5 ? 1 : 0)
X1    p    cm   en   t0 t1 t2 t3 ts out  vdd  0  comparator

XMP   load out  vdd  vdd  sg13_lv_pmos w=6u l=0.13u ng=1
XMN   load out  0    0    sg13_lv_nmos w=3u l=0.13u ng=1
XCO   load 0    cparasitic c=2f
XCW   out  0    cparasitic c=10f

* The model reads the untrimmed offset and the offset at every trim alone, so
* it runs the bench with curve 1
.param curve = 0
.csparam curve = {curve}

.control
op
let half = v(vdd) / 2
let top = v(vdd)
set halfv = "$&half"
set topv = "$&top"

* ------------------------------------------------------------------------------
* Untrimmed offset at half the supply
* ------------------------------------------------------------------------------
dc Vdif -80m 80m 0.1m
let vos = 1
meas dc vos when v(out)=$halfv cross=1
if abs(vos) > 0.08
  echo "ERROR: no crossing of half supply untrimmed"
  quit 1
end
let untrimmed = vos * 1e3
echo "offset_untrimmed_mv = $&untrimmed"

* ------------------------------------------------------------------------------
* Offset at every trim
* ------------------------------------------------------------------------------
* A 1 mV sweep puts the crossing within 0.01 mV of a 0.1 mV sweep, by linear
* interpolation on the steep transfer.
if curve = 1
  foreach level 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alter Vlevel dc = $level
    dc Vdif -80m 80m 1m
    let vos = 1
    meas dc vos when v(out)=$halfv cross=1
    if abs(vos) > 0.08
      echo "ERROR: no crossing of half supply at trim level $level"
      quit 1
    end
    let offset = vos * 1e3
    echo "offset_level{$level}_mv = $&offset"
  end
  quit 0
end

* ------------------------------------------------------------------------------
* Trim search
* ------------------------------------------------------------------------------
* As the logic does it with every wire at mid: no input difference and the
* lowest level that reads high. The output is monotonic in the level,
* so the logic's binary search ends at the same level as this sweep.
alter Vdif dc = 0
dc Vlevel 1 31 1
let low = v(out) lt $halfv
let low_count = length(low) * mean(low)
let level = low_count + 1
if low_count = 31
  let level = 31
end
let steps = level - 16
echo "trim_steps = $&steps"
if low_count = 0
  echo "trim at its lower end"
end
if low_count = 31
  echo "trim at its upper end"
end
alter Vlevel dc = $&level

* ------------------------------------------------------------------------------
* Trimmed sweeps
* ------------------------------------------------------------------------------
* Each sweep covers 80 mV either way, several times the expected spread. A
* sweep that never puts out at half supply stops the run, because a failed
* meas keeps the value of the last one.
foreach tag 036 060 084
  let common = $tag / 100
  alter Vcm dc = $&common
  dc Vdif -80m 80m 0.1m
  let vos = 1
  meas dc vos when v(out)=$halfv cross=1
  if abs(vos) > 0.08
    echo "ERROR: no crossing of half supply at $&common V of common mode"
    quit 1
  end
  let offset = vos * 1e3
  set name = "offset_cm{$tag}_mv"
  echo "$name = $&offset"
end
.endc
.end
