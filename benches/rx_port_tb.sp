* ==============================================================================
* rx_port_tb.sp   wire-to-wire return loss at the receive pads
* ==============================================================================

.include ../circuits/pad.sp
.include ../circuits/rx_term.sp
.include ../circuits/comparator.sp

Vdd   vdd  0    {vdd}
Ven   en   0    {vdd}

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* Each port is a 50 ohm source held at the rail or mid level, as a driver in
* the +x state, so the pads sit at 0.9, 0.3 and 0.6 V.
Va    pa   0    dc {vdd}   ac 1 portnum 1 z0 50
Vb    pb   0    dc 0       ac 1 portnum 2 z0 50
Vc    pc   0    dc {vdd/2} ac 1 portnum 3 z0 50

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
Xpa   pa   a    vdd  0    pad
Xpb   pb   b    vdd  0    pad
Xpc   pc   c    vdd  0    pad
Xterm a    b    c    ctr  0    rx_term

* Comparators, two inputs on every wire
Xab   a    b    en   0 0 0 0 0  ab   vdd  0    comparator
Xbc   b    c    en   0 0 0 0 0  bc   vdd  0    comparator
Xca   c    a    en   0 0 0 0 0  ca   vdd  0    comparator

* Next stage on every output
.subckt next in vdd vss
XMP   o    in   vdd  vdd  sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ 16 fF with the nmos
XMN   o    in   vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCW   in   vss  cparasitic c=10f
.ends next
Xlab  ab   vdd  0    next
Xlbc  bc   vdd  0    next
Xlca  ca   vdd  0    next

.control
sp lin 249 10meg 1.25g

* Modal reflection, (1,-1,0)/sqrt2 and (1,1,-2)/sqrt6
let g1 = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let g2 = (s_1_1 + s_1_2 + s_2_1 + s_2_2 - 2 * (s_1_3 + s_2_3 + s_3_1 + s_3_2) + 4 * s_3_3) / 6
let rl1 = -db(g1)
let rl2 = -db(g2)

* Worst over both modes and the band
let rl_mode1 = vecmin(rl1)
let rl_mode2 = vecmin(rl2)
let freq     = real(frequency)
let worst    = rl_mode1
let k        = 0
let worst_f  = freq[0]
while k < length(freq)
  if rl1[k] <= worst
    let worst   = rl1[k]
    let worst_f = freq[k]
  end
  if rl2[k] <= worst
    let worst   = rl2[k]
    let worst_f = freq[k]
  end
  let k = k + 1
end
let worst_mhz = worst_f / 1e6
echo "return_loss_mode1_db = $&rl_mode1"
echo "return_loss_mode2_db = $&rl_mode2"
echo "return_loss_db = $&worst"
echo "worst_freq_mhz = $&worst_mhz"
.endc
.end
