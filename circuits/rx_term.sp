* ==============================================================================
* rx_term.sp   Y termination of the receive trio
* ==============================================================================

.subckt rx_term a b c ctr vss

* ------------------------------------------------------------------------------
* Legs
* ------------------------------------------------------------------------------
* Each leg is 43 ohm of body and 7 ohm of contact head at 10 um of width. The
* head does not follow the res corner and falls with temperature, so a leg is
* 45.8 ohm at ff and 54.5 ohm at ss.
XR1   a    ctr  vss  rppd w=10u l=1.655u b=0           $ 50 ohm, 6 mA at the 0.3 V step
XR2   b    ctr  vss  rppd w=10u l=1.655u b=0           $ 50 ohm, 6 mA at the 0.3 V step
XR3   c    ctr  vss  rppd w=10u l=1.655u b=0           $ 50 ohm, 6 mA at the 0.3 V step

* ------------------------------------------------------------------------------
* Centre capacitor
* ------------------------------------------------------------------------------
XC1   ctr  vss  cap_cmim w=26u l=26u                    $ 1 pF, half of the 2 pF centre
XC2   ctr  vss  cap_cmim w=26u l=26u                    $ 1 pF, half of the 2 pF centre

* Wire loads (estimated)
XC3   ctr  vss  cparasitic c=20f                        $ 80 um of Metal2 star to the capacitors
.ends rx_term
