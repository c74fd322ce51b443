* ==============================================================================
* rx_term_tb.sp   leg resistance and centre capacitance of the termination
* ==============================================================================

.include ../circuits/rx_term.sp

Vdd   vdd  0    {vdd}

* ------------------------------------------------------------------------------
* Wires and centre
* ------------------------------------------------------------------------------
* The wires sit at mid level and the centre is swept, so every leg sees the
* 0.3 V step of the receive levels in both directions.
Va    a    0    dc {vdd/2}
Vb    b    0    dc {vdd/2}
Vc    c    0    dc {vdd/2}
Vctr  ctr  0    dc {vdd/2} ac 1
X1    a    b    c    ctr  0    rx_term

.control
* Leg chords, centre swept from the low to the high level
op
let vlow   = 0.5 * v(ctr)
let vhigh  = 1.5 * v(ctr)
let vstep  = vhigh - vlow
set vlow   = "$&vlow"
set vhigh  = "$&vhigh"
set vstep  = "$&vstep"
dc Vctr $vlow $vhigh $vstep
let swing  = v(ctr)[1] - v(ctr)[0]
let leg_a  = swing / (i(va)[1] - i(va)[0])
let leg_b  = swing / (i(vb)[1] - i(vb)[0])
let leg_c  = swing / (i(vc)[1] - i(vc)[0])

* Worst leg, farthest from 50 ohm
let leg_worst = leg_a
if abs(leg_b - 50) > abs(leg_worst - 50)
  let leg_worst = leg_b
end
if abs(leg_c - 50) > abs(leg_worst - 50)
  let leg_worst = leg_c
end
echo "leg_a_ohm = $&leg_a"
echo "leg_b_ohm = $&leg_b"
echo "leg_c_ohm = $&leg_c"
echo "leg_ohm = $&leg_worst"

* Centre capacitance
ac lin 1 100meg 100meg
let ctr_cap    = real(imag(-i(vctr)) / (2 * pi * 100e6) * 1e15)
echo "ctr_cap_ff = $&ctr_cap"
.endc
.end
