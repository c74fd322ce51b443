* ==============================================================================
* pad_tb.sp   small-signal capacitance of the pad at 0.6 V
* ==============================================================================

.include ../circuits/pad.sp

Vdd   vdd  0    {vdd}
Vpad  src  0    dc 0.6 ac 1
Rsrc  src  pad  50
X1    pad  core vdd 0 pad
Xload core 0    cparasitic c=5f

* Capacitance from the admittance at 100 MHz, where 50 ohm and 250 fF are far
* from their corner, so the real part is negligible
.ac lin 1 100meg 100meg
.control
run
let y      = -i(vpad) / (v(pad))
let cap_ff = imag(y) / (2 * pi * 100e6) * 1e15
let cap    = real(cap_ff)
echo "cap_ff = $&cap"
.endc
.end
