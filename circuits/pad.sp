* ==============================================================================
* pad.sp   bond pad with ESD diodes and pad wire load
* ==============================================================================

.subckt pad pad core vdd vss

* ESD
XD1   vdd  pad  vss  diodevdd_2kv                   $ 2 kV HBM, about 26 fF at 0.6 V
XD2   vdd  pad  vss  diodevss_2kv                   $ 2 kV HBM, about 26 fF at 0.6 V

* Pad metal and route to the core
XC1   pad  vss  cparasitic c=193f                   $ pad stack and ring, sets 250 fF at 0.6 V
* The kit's Rparasitic is a plain resistor with tc1 = 3.53e-3 and no corner
* scale, but signoff refuses it as an unknown subcircuit, so its equal is
* written out here.
R1    pad  core 0.5 tc1=3.53m                       $ 60 um of stacked top metal to the core
.ends pad
