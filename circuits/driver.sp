* ==============================================================================
* driver.sp   three-level source-series-terminated wire driver
* ==============================================================================

.subckt driver d1 d2 en zq_p0 zq_p1 zq_p2 zq_n0 zq_n1 zq_n2 pad vdd vss

* ------------------------------------------------------------------------------
* Enable and trim decode
* ------------------------------------------------------------------------------

* Enable buffer
XM1    en_n      en        vdd       vdd  sg13_lv_pmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ en input near 3 fF
XM2    en_n      en        vss       vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ p/n 2
XM3    en_on     en_n      vdd       vdd  sg13_lv_pmos w=8u      l=0.13u ng=2   as=2.72p    ad=1.52p    ps=17.36u   pd=8.76u    $ main-leg feet and decode, settles in 0.6 ns
XM4    en_on     en_n      vss       vss  sg13_lv_nmos w=4u      l=0.13u ng=1   as=1.36p    ad=1.36p    ps=8.68u    pd=8.68u    $ p/n 2
XM5    en_off    en_on     vdd       vdd  sg13_lv_pmos w=6u      l=0.13u ng=2   as=2.04p    ad=1.14p    ps=13.36u   pd=6.76u    $ main-leg heads, static
XM6    en_off    en_on     vss       vss  sg13_lv_nmos w=3u      l=0.13u ng=1   as=1.02p    ad=1.02p    ps=6.68u    pd=6.68u    $ p/n 2

* Pull-up trim
XM7    upb0      zq_p0     vdd       vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ trim input under 2 fF
XM8    upb0      en_on     vdd       vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ minimum, static
XM9    upb0      zq_p0     sup0      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ minimum, static
XM10   sup0      en_on     vss       vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ minimum, static
XM11   up0       upb0      vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ leg feet of both halves, static
XM12   up0       upb0      vss       vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ p/n 2
XM13   upb1      zq_p1     vdd       vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ trim input under 2 fF
XM14   upb1      en_on     vdd       vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ minimum, static
XM15   upb1      zq_p1     sup1      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ minimum, static
XM16   sup1      en_on     vss       vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ minimum, static
XM17   up1       upb1      vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ leg feet of both halves, static
XM18   up1       upb1      vss       vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ p/n 2
XM19   upb2      zq_p2     vdd       vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ trim input under 2 fF
XM20   upb2      en_on     vdd       vdd  sg13_lv_pmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ minimum, static
XM21   upb2      zq_p2     sup2      vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ minimum, static
XM22   sup2      en_on     vss       vss  sg13_lv_nmos w=0.5u    l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    $ minimum, static
XM23   up2       upb2      vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ leg feet of both halves, static
XM24   up2       upb2      vss       vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ p/n 2

* Pull-down trim
XM25   dnb0      zq_n0     vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ leg heads of both halves, static
XM26   dnb0      en_on     vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ as XM25
XM27   dnb0      zq_n0     sdn0      vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ trim input under 4 fF
XM28   sdn0      en_on     vss       vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ as XM27
XM29   dnb1      zq_n1     vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ leg heads of both halves, static
XM30   dnb1      en_on     vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ as XM29
XM31   dnb1      zq_n1     sdn1      vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ trim input under 4 fF
XM32   sdn1      en_on     vss       vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ as XM31
XM33   dnb2      zq_n2     vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ leg heads of both halves, static
XM34   dnb2      en_on     vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ as XM33
XM35   dnb2      zq_n2     sdn2      vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ trim input under 4 fF
XM36   sdn2      en_on     vss       vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ as XM35

* ------------------------------------------------------------------------------
* Half 1 (follows d1)
* ------------------------------------------------------------------------------

* Data buffers
* The delay line's output falls more slowly than it rises (75 against 62 ps,
* 20 to 80 %, at tt), and with p/n 2 here the pad rose 4.7 ps early at tt and
* 8.8 ps at ss on full swings. The input pair is set for equal delays on
* those edges, and the driver bench drives it from a delay line.
XM37   da1       d1        vdd       vdd  sg13_lv_pmos w=4.68u   l=0.13u ng=1   as=1.591p   ad=1.591p   ps=10.04u   pd=10.04u   $ d input 13 fF against 15 fF
XM38   da1       d1        vss       vss  sg13_lv_nmos w=2.09u   l=0.13u ng=1   as=0.7106p  ad=0.7106p  ps=4.86u    pd=4.86u    $ p/n 2.24 for the delay line's edges
XM39   db1       da1       vdd       vdd  sg13_lv_pmos w=12u     l=0.13u ng=3   as=2.88p    ad=2.88p    ps=17.44u   pd=17.44u   $ fanout 2.6
XM40   db1       da1       vss       vss  sg13_lv_nmos w=5u      l=0.13u ng=1   as=1.7p     ad=1.7p     ps=10.68u   pd=10.68u   $ p/n 2.4
XM41   dc1       db1       vdd       vdd  sg13_lv_pmos w=55u     l=0.13u ng=11  as=11.2p    ad=11.2p    ps=64.48u   pd=64.48u   $ fanout 5
XM42   dc1       db1       vss       vss  sg13_lv_nmos w=32u     l=0.13u ng=7   as=6.766p   ad=6.766p   ps=39.531u  pd=39.531u  $ p/n 1.7, sets the rise-to-fall balance
* The xd inverters of the two halves differ on purpose. When one half
* switches alone, the pad crosses while that half carries 1.5 mA, which
* makes low-to-mid rise late and mid-to-high rise early. Half 1 is made
* to rise early and half 2 late by the same amount to cancel it.
XM43   xd1       dc1       vdd       vdd  sg13_lv_pmos w=86u     l=0.13u ng=18  as=17.773p  ad=16.34p   ps=102.996u pd=92.84u   $ 190 um of leg gates, fanout 1.7
XM44   xd1       dc1       vss       vss  sg13_lv_nmos w=25.9u   l=0.13u ng=6   as=6.216p   ad=4.921p   ps=37.41u   pd=28.18u   $ p/n 3.3 here, 2.3 in half 2, centres low-mid over supply and res

* Main leg
XM45   pg1_main  xd1       vdd       vdd  sg13_lv_pmos w=93u     l=0.13u ng=19  as=18.404p  ad=18.404p  ps=105.415u pd=105.415u $ pg rise turns the switch off
XM46   pg1_main  xd1       sp1_main  vss  sg13_lv_nmos w=14.6u   l=0.13u ng=3   as=3.504p   ad=3.504p   ps=20.907u  pd=20.907u  $ pg fall sets the rising delay
XM47   pg1_main  en_on     vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ holds pg high when off
XM48   sp1_main  en_on     vss       vss  sg13_lv_nmos w=40u     l=0.13u ng=8   as=9.1p     ad=7.6p     ps=53.64u   pd=43.04u   $ static foot, 2.7x the data nmos
XM49   ng1_main  xd1       sn1_main  vdd  sg13_lv_pmos w=21u     l=0.13u ng=5   as=4.62p    ad=4.62p    ps=27.4u    pd=27.4u    $ ng rise sets the falling delay
XM50   ng1_main  xd1       vss       vss  sg13_lv_nmos w=5.7u    l=0.13u ng=2   as=1.938p   ad=1.083p   ps=12.76u   pd=6.46u    $ ng fall turns the switch off
XM51   sn1_main  en_off    vdd       vdd  sg13_lv_pmos w=50u     l=0.13u ng=10  as=11p      ad=9.5p     ps=64.4u    pd=53.8u    $ static head, 2.4x the data pmos
XM52   ng1_main  en_off    vss       vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ holds ng low when off
XM53   x1_main   pg1_main  vdd       vdd  sg13_lv_pmos w=157u    l=0.13u ng=36  as=31.138p  ad=29.83p   ps=180.002u pd=170.68u  $ 14 ohm of the 117 ohm leg
XM54   x1_main   ng1_main  vss       vss  sg13_lv_nmos w=49.65u  l=0.13u ng=12  as=10.675p  ad=9.434p   ps=63.085u  pd=54.21u   $ as XM53
XR1    x1_main   pad       vss            rppd w=6u l=2.102u b=0                                                                $ 103 ohm with heads, 88 % of the leg

* Trim leg 2 (4 steps)
XM55   pg1_2     xd1       vdd       vdd  sg13_lv_pmos w=21.25u  l=0.13u ng=5   as=4.675p   ad=4.675p   ps=27.7u    pd=27.7u    $ 0.228 of the main leg
XM56   pg1_2     xd1       sp1_2     vss  sg13_lv_nmos w=3.35u   l=0.13u ng=1   as=1.139p   ad=1.139p   ps=7.38u    pd=7.38u    $ 0.228 of the main leg
XM57   pg1_2     up2       vdd       vdd  sg13_lv_pmos w=0.45u   l=0.13u ng=1   as=0.153p   ad=0.153p   ps=1.58u    pd=1.58u    $ 0.228 of the main leg
XM58   sp1_2     up2       vss       vss  sg13_lv_nmos w=9.15u   l=0.13u ng=2   as=3.111p   ad=1.739p   ps=19.66u   pd=9.91u    $ 0.228 of the main leg
XM59   ng1_2     xd1       sn1_2     vdd  sg13_lv_pmos w=4.8u    l=0.13u ng=1   as=1.632p   ad=1.632p   ps=10.28u   pd=10.28u   $ 0.228 of the main leg
XM60   ng1_2     xd1       vss       vss  sg13_lv_nmos w=1.3u    l=0.13u ng=1   as=0.442p   ad=0.442p   ps=3.28u    pd=3.28u    $ 0.228 of the main leg
XM61   sn1_2     dnb2      vdd       vdd  sg13_lv_pmos w=11.4u   l=0.13u ng=3   as=2.736p   ad=2.736p   ps=16.64u   pd=16.64u   $ 0.228 of the main leg
XM62   ng1_2     dnb2      vss       vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1   as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ minimum, holds its gate when off
XM63   x1_2      pg1_2     vdd       vdd  sg13_lv_pmos w=35.85u  l=0.13u ng=8   as=8.156p   ad=6.812p   ps=48.453u  pd=38.89u   $ 62 ohm of the 513 ohm leg
XM64   x1_2      ng1_2     vss       vss  sg13_lv_nmos w=11.35u  l=0.13u ng=4   as=3.008p   ad=2.156p   ps=19.145u  pd=12.87u   $ as XM63
XR2    x1_2      pad       vss            rppd w=2u l=3.206u b=0                                                                $ 451 ohm with heads, 88 % of the leg

* Trim leg 1 (2 steps)
XM65   pg1_1     xd1       vdd       vdd  sg13_lv_pmos w=10.6u   l=0.13u ng=3   as=2.544p   ad=2.544p   ps=15.573u  pd=15.573u  $ 0.114 of the main leg
XM66   pg1_1     xd1       sp1_1     vss  sg13_lv_nmos w=1.65u   l=0.13u ng=1   as=0.561p   ad=0.561p   ps=3.98u    pd=3.98u    $ 0.114 of the main leg
XM67   pg1_1     up1       vdd       vdd  sg13_lv_pmos w=0.3u    l=0.13u ng=1   as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ minimum, holds its gate when off
XM68   sp1_1     up1       vss       vss  sg13_lv_nmos w=4.55u   l=0.13u ng=1   as=1.547p   ad=1.547p   ps=9.78u    pd=9.78u    $ 0.114 of the main leg
XM69   ng1_1     xd1       sn1_1     vdd  sg13_lv_pmos w=2.4u    l=0.13u ng=1   as=0.816p   ad=0.816p   ps=5.48u    pd=5.48u    $ 0.114 of the main leg
XM70   ng1_1     xd1       vss       vss  sg13_lv_nmos w=0.65u   l=0.13u ng=1   as=0.221p   ad=0.221p   ps=1.98u    pd=1.98u    $ 0.114 of the main leg
XM71   sn1_1     dnb1      vdd       vdd  sg13_lv_pmos w=5.7u    l=0.13u ng=2   as=1.938p   ad=1.083p   ps=12.76u   pd=6.46u    $ 0.114 of the main leg
XM72   ng1_1     dnb1      vss       vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1   as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ minimum, holds its gate when off
XM73   x1_1      pg1_1     vdd       vdd  sg13_lv_pmos w=17.95u  l=0.13u ng=4   as=4.757p   ad=3.41p    ps=29.045u  pd=19.47u   $ 125 ohm of the 1026 ohm leg
XM74   x1_1      ng1_1     vss       vss  sg13_lv_nmos w=5.65u   l=0.13u ng=2   as=1.921p   ad=1.074p   ps=12.66u   pd=6.41u    $ as XM73
XR3    x1_1      pad       vss            rppd w=1u l=3.213u b=0                                                                $ 896 ohm with heads, 87 % of the leg

* Trim leg 0 (1 step)
XM75   pg1_0     xd1       vdd       vdd  sg13_lv_pmos w=5.3u    l=0.13u ng=2   as=1.802p   ad=1.007p   ps=11.96u   pd=6.06u    $ 0.057 of the main leg
XM76   pg1_0     xd1       sp1_0     vss  sg13_lv_nmos w=0.85u   l=0.13u ng=1   as=0.289p   ad=0.289p   ps=2.38u    pd=2.38u    $ 0.057 of the main leg
XM77   pg1_0     up0       vdd       vdd  sg13_lv_pmos w=0.3u    l=0.13u ng=1   as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ minimum, holds its gate when off
XM78   sp1_0     up0       vss       vss  sg13_lv_nmos w=2.3u    l=0.13u ng=1   as=0.782p   ad=0.782p   ps=5.28u    pd=5.28u    $ 0.057 of the main leg
XM79   ng1_0     xd1       sn1_0     vdd  sg13_lv_pmos w=1.2u    l=0.13u ng=1   as=0.408p   ad=0.408p   ps=3.08u    pd=3.08u    $ 0.057 of the main leg
XM80   ng1_0     xd1       vss       vss  sg13_lv_nmos w=0.35u   l=0.13u ng=1   as=0.119p   ad=0.119p   ps=1.38u    pd=1.38u    $ 0.057 of the main leg
XM81   sn1_0     dnb0      vdd       vdd  sg13_lv_pmos w=2.85u   l=0.13u ng=1   as=0.969p   ad=0.969p   ps=6.38u    pd=6.38u    $ 0.057 of the main leg
XM82   ng1_0     dnb0      vss       vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1   as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ minimum, holds its gate when off
XM83   x1_0      pg1_0     vdd       vdd  sg13_lv_pmos w=8.95u   l=0.13u ng=2   as=3.043p   ad=1.7p     ps=19.26u   pd=9.71u    $ about 245 ohm of the 2051 ohm leg
XM84   x1_0      ng1_0     vss       vss  sg13_lv_nmos w=2.85u   l=0.13u ng=1   as=0.969p   ad=0.969p   ps=6.38u    pd=6.38u    $ as XM83
XR4    x1_0      pad       vss            rppd w=1u l=6.697u b=0                                                                $ 1801 ohm with heads, 88 % of the leg

* ------------------------------------------------------------------------------
* Half 2 (follows d2)
* ------------------------------------------------------------------------------

* Data buffers
XM85   da2       d2        vdd       vdd  sg13_lv_pmos w=4.68u   l=0.13u ng=1   as=1.591p   ad=1.591p   ps=10.04u   pd=10.04u   $ d input 13 fF against 15 fF
XM86   da2       d2        vss       vss  sg13_lv_nmos w=2.09u   l=0.13u ng=1   as=0.7106p  ad=0.7106p  ps=4.86u    pd=4.86u    $ as XM38
XM87   db2       da2       vdd       vdd  sg13_lv_pmos w=12u     l=0.13u ng=3   as=2.88p    ad=2.88p    ps=17.44u   pd=17.44u   $ fanout 2.6
XM88   db2       da2       vss       vss  sg13_lv_nmos w=5u      l=0.13u ng=1   as=1.7p     ad=1.7p     ps=10.68u   pd=10.68u   $ p/n 2.4
XM89   dc2       db2       vdd       vdd  sg13_lv_pmos w=55u     l=0.13u ng=11  as=11.2p    ad=11.2p    ps=64.48u   pd=64.48u   $ fanout 5
XM90   dc2       db2       vss       vss  sg13_lv_nmos w=32u     l=0.13u ng=7   as=6.766p   ad=6.766p   ps=39.531u  pd=39.531u  $ p/n 1.7, sets the rise-to-fall balance
XM91   xd2       dc2       vdd       vdd  sg13_lv_pmos w=59u     l=0.13u ng=12  as=12.685p  ad=11.21p   ps=73.993u  pd=63.56u   $ 190 um of leg gates, fanout 2.2
XM92   xd2       dc2       vss       vss  sg13_lv_nmos w=26u     l=0.13u ng=6   as=6.24p    ad=4.94p    ps=37.547u  pd=28.28u   $ p/n 2.3 here, 3.2 in half 1

* Main leg
XM93   pg2_main  xd2       vdd       vdd  sg13_lv_pmos w=93u     l=0.13u ng=19  as=18.404p  ad=18.404p  ps=105.415u pd=105.415u $ pg rise turns the switch off
XM94   pg2_main  xd2       sp2_main  vss  sg13_lv_nmos w=14.6u   l=0.13u ng=3   as=3.504p   ad=3.504p   ps=20.907u  pd=20.907u  $ pg fall sets the rising delay
XM95   pg2_main  en_on     vdd       vdd  sg13_lv_pmos w=2u      l=0.13u ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    $ holds pg high when off
XM96   sp2_main  en_on     vss       vss  sg13_lv_nmos w=40u     l=0.13u ng=8   as=9.1p     ad=7.6p     ps=53.64u   pd=43.04u   $ static foot, 2.7x the data nmos
XM97   ng2_main  xd2       sn2_main  vdd  sg13_lv_pmos w=21u     l=0.13u ng=5   as=4.62p    ad=4.62p    ps=27.4u    pd=27.4u    $ ng rise sets the falling delay
XM98   ng2_main  xd2       vss       vss  sg13_lv_nmos w=5.7u    l=0.13u ng=2   as=1.938p   ad=1.083p   ps=12.76u   pd=6.46u    $ ng fall turns the switch off
XM99   sn2_main  en_off    vdd       vdd  sg13_lv_pmos w=50u     l=0.13u ng=10  as=11p      ad=9.5p     ps=64.4u    pd=53.8u    $ static head, 2.4x the data pmos
XM100  ng2_main  en_off    vss       vss  sg13_lv_nmos w=1u      l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    $ holds ng low when off
XM101  x2_main   pg2_main  vdd       vdd  sg13_lv_pmos w=157u    l=0.13u ng=36  as=31.138p  ad=29.83p   ps=180.002u pd=170.68u  $ 14 ohm of the 117 ohm leg
XM102  x2_main   ng2_main  vss       vss  sg13_lv_nmos w=49.65u  l=0.13u ng=12  as=10.675p  ad=9.434p   ps=63.085u  pd=54.21u   $ as XM101
XR5    x2_main   pad       vss            rppd w=6u l=2.102u b=0                                                                $ 103 ohm with heads, 88 % of the leg

* Trim leg 2 (4 steps)
XM103  pg2_2     xd2       vdd       vdd  sg13_lv_pmos w=21.25u  l=0.13u ng=5   as=4.675p   ad=4.675p   ps=27.7u    pd=27.7u    $ 0.228 of the main leg
XM104  pg2_2     xd2       sp2_2     vss  sg13_lv_nmos w=3.35u   l=0.13u ng=1   as=1.139p   ad=1.139p   ps=7.38u    pd=7.38u    $ 0.228 of the main leg
XM105  pg2_2     up2       vdd       vdd  sg13_lv_pmos w=0.45u   l=0.13u ng=1   as=0.153p   ad=0.153p   ps=1.58u    pd=1.58u    $ 0.228 of the main leg
XM106  sp2_2     up2       vss       vss  sg13_lv_nmos w=9.15u   l=0.13u ng=2   as=3.111p   ad=1.739p   ps=19.66u   pd=9.91u    $ 0.228 of the main leg
XM107  ng2_2     xd2       sn2_2     vdd  sg13_lv_pmos w=4.8u    l=0.13u ng=1   as=1.632p   ad=1.632p   ps=10.28u   pd=10.28u   $ 0.228 of the main leg
XM108  ng2_2     xd2       vss       vss  sg13_lv_nmos w=1.3u    l=0.13u ng=1   as=0.442p   ad=0.442p   ps=3.28u    pd=3.28u    $ 0.228 of the main leg
XM109  sn2_2     dnb2      vdd       vdd  sg13_lv_pmos w=11.4u   l=0.13u ng=3   as=2.736p   ad=2.736p   ps=16.64u   pd=16.64u   $ 0.228 of the main leg
XM110  ng2_2     dnb2      vss       vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1   as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ minimum, holds its gate when off
XM111  x2_2      pg2_2     vdd       vdd  sg13_lv_pmos w=35.85u  l=0.13u ng=8   as=8.156p   ad=6.812p   ps=48.453u  pd=38.89u   $ 62 ohm of the 513 ohm leg
XM112  x2_2      ng2_2     vss       vss  sg13_lv_nmos w=11.35u  l=0.13u ng=4   as=3.008p   ad=2.156p   ps=19.145u  pd=12.87u   $ as XM111
XR6    x2_2      pad       vss            rppd w=2u l=3.206u b=0                                                                $ 451 ohm with heads, 88 % of the leg

* Trim leg 1 (2 steps)
XM113  pg2_1     xd2       vdd       vdd  sg13_lv_pmos w=10.6u   l=0.13u ng=3   as=2.544p   ad=2.544p   ps=15.573u  pd=15.573u  $ 0.114 of the main leg
XM114  pg2_1     xd2       sp2_1     vss  sg13_lv_nmos w=1.65u   l=0.13u ng=1   as=0.561p   ad=0.561p   ps=3.98u    pd=3.98u    $ 0.114 of the main leg
XM115  pg2_1     up1       vdd       vdd  sg13_lv_pmos w=0.3u    l=0.13u ng=1   as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ minimum, holds its gate when off
XM116  sp2_1     up1       vss       vss  sg13_lv_nmos w=4.55u   l=0.13u ng=1   as=1.547p   ad=1.547p   ps=9.78u    pd=9.78u    $ 0.114 of the main leg
XM117  ng2_1     xd2       sn2_1     vdd  sg13_lv_pmos w=2.4u    l=0.13u ng=1   as=0.816p   ad=0.816p   ps=5.48u    pd=5.48u    $ 0.114 of the main leg
XM118  ng2_1     xd2       vss       vss  sg13_lv_nmos w=0.65u   l=0.13u ng=1   as=0.221p   ad=0.221p   ps=1.98u    pd=1.98u    $ 0.114 of the main leg
XM119  sn2_1     dnb1      vdd       vdd  sg13_lv_pmos w=5.7u    l=0.13u ng=2   as=1.938p   ad=1.083p   ps=12.76u   pd=6.46u    $ 0.114 of the main leg
XM120  ng2_1     dnb1      vss       vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1   as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ minimum, holds its gate when off
XM121  x2_1      pg2_1     vdd       vdd  sg13_lv_pmos w=17.95u  l=0.13u ng=4   as=4.757p   ad=3.41p    ps=29.045u  pd=19.47u   $ 125 ohm of the 1026 ohm leg
XM122  x2_1      ng2_1     vss       vss  sg13_lv_nmos w=5.65u   l=0.13u ng=2   as=1.921p   ad=1.074p   ps=12.66u   pd=6.41u    $ as XM121
XR7    x2_1      pad       vss            rppd w=1u l=3.213u b=0                                                                $ 896 ohm with heads, 87 % of the leg

* Trim leg 0 (1 step)
XM123  pg2_0     xd2       vdd       vdd  sg13_lv_pmos w=5.3u    l=0.13u ng=2   as=1.802p   ad=1.007p   ps=11.96u   pd=6.06u    $ 0.057 of the main leg
XM124  pg2_0     xd2       sp2_0     vss  sg13_lv_nmos w=0.85u   l=0.13u ng=1   as=0.289p   ad=0.289p   ps=2.38u    pd=2.38u    $ 0.057 of the main leg
XM125  pg2_0     up0       vdd       vdd  sg13_lv_pmos w=0.3u    l=0.13u ng=1   as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ minimum, holds its gate when off
XM126  sp2_0     up0       vss       vss  sg13_lv_nmos w=2.3u    l=0.13u ng=1   as=0.782p   ad=0.782p   ps=5.28u    pd=5.28u    $ 0.057 of the main leg
XM127  ng2_0     xd2       sn2_0     vdd  sg13_lv_pmos w=1.2u    l=0.13u ng=1   as=0.408p   ad=0.408p   ps=3.08u    pd=3.08u    $ 0.057 of the main leg
XM128  ng2_0     xd2       vss       vss  sg13_lv_nmos w=0.35u   l=0.13u ng=1   as=0.119p   ad=0.119p   ps=1.38u    pd=1.38u    $ 0.057 of the main leg
XM129  sn2_0     dnb0      vdd       vdd  sg13_lv_pmos w=2.85u   l=0.13u ng=1   as=0.969p   ad=0.969p   ps=6.38u    pd=6.38u    $ 0.057 of the main leg
XM130  ng2_0     dnb0      vss       vss  sg13_lv_nmos w=0.3u    l=0.13u ng=1   as=0.102p   ad=0.102p   ps=1.28u    pd=1.28u    $ minimum, holds its gate when off
XM131  x2_0      pg2_0     vdd       vdd  sg13_lv_pmos w=8.95u   l=0.13u ng=2   as=3.043p   ad=1.7p     ps=19.26u   pd=9.71u    $ about 245 ohm of the 2051 ohm leg
XM132  x2_0      ng2_0     vss       vss  sg13_lv_nmos w=2.85u   l=0.13u ng=1   as=0.969p   ad=0.969p   ps=6.38u    pd=6.38u    $ as XM131
XR8    x2_0      pad       vss            rppd w=1u l=6.697u b=0                                                                $ 1801 ohm with heads, 88 % of the leg

* ------------------------------------------------------------------------------
* Wire loads (estimated)
* ------------------------------------------------------------------------------

XC1    pad       vss                      cparasitic c=15f                                                                      $ 80 um of Metal3 joining the eight legs
XC2    pg1_main  vss                      cparasitic c=5f                                                                       $ 30 um gate strap over 36 fingers
XC3    pg2_main  vss                      cparasitic c=5f                                                                       $ 30 um gate strap over 36 fingers
XC4    ng1_main  vss                      cparasitic c=3f                                                                       $ 20 um gate strap over 12 fingers
XC5    ng2_main  vss                      cparasitic c=3f                                                                       $ 20 um gate strap over 12 fingers
XC6    xd1       vss                      cparasitic c=5f                                                                       $ 40 um to the eight leg gates
XC7    xd2       vss                      cparasitic c=5f                                                                       $ 40 um to the eight leg gates
.ends driver
