*------------------------------------------------------------------------------
* burnish_dist.spice  Cascoded PMOS distribution mirrors
*------------------------------------------------------------------------------
.subckt burnish_dist vdd vss vbn vcn en hold up down pin vpg vcp vpt mret out0 out1
+ out2 out3 out4 out5 out6 out7

* master leg
* The copy's cascodes take the core's own vcn, so with equal current density
* they put the copy's drain where Mc1 puts M1's. XMnd shields XMnc from vpg,
* which follows the supply. The copy's source is the port mret, so the level
* above reads the master leg's current through a 0 V source.
XMn    xn     vbn  mret   vss  sg13_lv_nmos w=20u l=8u  ng=2  $ exactly the core's M1 unit, 1:1
XMnc   zn     vcn  xn     vss  sg13_lv_nmos w=10u l=2u  ng=1  $ the core's Mc1
XMnd   vpg    vcn  zn     vss  sg13_lv_nmos w=40u l=0.5u ng=4 $ W/L 80, XMnc's VDS near 0.1 V
XMm    mm     vpg  vdd    vdd  sg13_lv_pmos w=42u l=14u ng=3  $ W/L 3, IC about 2, 588 um2 for 0.25 % replica sigma
XMmc   vpg    vcp  mm     vdd  sg13_lv_pmos w=20u l=1u  ng=2  $ weak inversion, VDS,sat near 0.1 V

* cascode bias
XMbn   xb     vbn  vss    vss  sg13_lv_nmos w=10u l=8u  ng=1  $ half of M1, 0.5 uA
XMbnc  vcp    vcn  xb     vss  sg13_lv_nmos w=5u  l=2u  ng=1  $ half of Mc1, keeps the leg off the supply
XMbp   vcp    vcp  vdd    vdd  sg13_lv_pmos w=2u  l=10u ng=1  $ W/L 0.2 sets the mirror VSD near 0.23 V

* branches
* Their gates sit on vbg, which the switch below parts from vpg during the
* search, so each trial code settles only the master, the replica and the
* comparator's tail.
XMb0   mb0    vbg  vdd    vdd  sg13_lv_pmos w=42u l=14u ng=3  $ the master's own unit, so the ratio holds at every corner
XMc0   out0   vcp  mb0    vdd  sg13_lv_pmos w=20u l=1u  ng=2
XMb1   mb1    vbg  vdd    vdd  sg13_lv_pmos w=42u l=14u ng=3
XMc1   out1   vcp  mb1    vdd  sg13_lv_pmos w=20u l=1u  ng=2
XMb2   mb2    vbg  vdd    vdd  sg13_lv_pmos w=42u l=14u ng=3
XMc2   out2   vcp  mb2    vdd  sg13_lv_pmos w=20u l=1u  ng=2
XMb3   mb3    vbg  vdd    vdd  sg13_lv_pmos w=42u l=14u ng=3
XMc3   out3   vcp  mb3    vdd  sg13_lv_pmos w=20u l=1u  ng=2
XMb4   mb4    vbg  vdd    vdd  sg13_lv_pmos w=42u l=14u ng=3
XMc4   out4   vcp  mb4    vdd  sg13_lv_pmos w=20u l=1u  ng=2
XMb5   mb5    vbg  vdd    vdd  sg13_lv_pmos w=42u l=14u ng=3
XMc5   out5   vcp  mb5    vdd  sg13_lv_pmos w=20u l=1u  ng=2
XMb6   mb6    vbg  vdd    vdd  sg13_lv_pmos w=42u l=14u ng=3
XMc6   out6   vcp  mb6    vdd  sg13_lv_pmos w=20u l=1u  ng=2
XMb7   mb7    vbg  vdd    vdd  sg13_lv_pmos w=42u l=14u ng=3
XMc7   out7   vcp  mb7    vdd  sg13_lv_pmos w=20u l=1u  ng=2

* replica into the resistor pin
* The replica is never switched off: its current is steered between the pin
* and ground below its cascode, so XMr's drain and gate charge stay the same
* when the tracking mode wakes and powers down, and vpg sees no step. Cut at
* its cascode gate instead, the mirror device left saturation and kicked vpg,
* which took every branch down by about 10 % for a microsecond.
* XMr and the down finger together are half an LSB (0.36 % at code 64) wider
* than the master, so the search leaves the master within half an LSB of
* Vref/Rext instead of up to one LSB above.
XMr    mr     vpg  vdd    vdd  sg13_lv_pmos w=41.90u l=14u ng=3  $ with the down finger, half an LSB over the master
XMrc   rs     vcp  mr     vdd  sg13_lv_pmos w=20u l=1u  ng=2  $ the branches' cascode, so mr sits where mb0..7 sit
XMsp   pin    en   rs     vss  sg13_lv_nmos w=1u  l=1u  ng=1  $ steers to the pin while awake
XMsg   vss    en   rs     vdd  sg13_lv_pmos w=4u  l=0.5u ng=2 $ wide, so rs stays low enough for XMrc at slow

* band fingers
* Each finger carries about 0.55 % of the replica, more than half an LSB at
* slow (0.95 %) and less than one at fast (0.63 %). The band then never lets
* a step jump over it, and it holds the code within one LSB of a fresh
* search at every corner. Narrow fingers (0.38 um) carried 0.78 % at slow
* and 1.01 % at fast, 1.6 LSB there, so the fingers are 1.5 um wide and
* their share is set by length. The down finger belongs to the replica
* while en is high and down low, the up finger only while up is high.
* Otherwise each is steered to ground, so vpg carries the same load in every
* state and the pin carries nothing while asleep.
* Every switch that is off while the pin is read is a PMOS with its gate a
* volt above its source. Off NMOS switches to ground leaked 1 to 3 nA each
* at fast, 70 C, and left the replica 1 % below the master.
XMfu   fu     vpg  vdd    vdd  sg13_lv_pmos w=1.5u l=100u ng=1  $ W/L a 200th of XMr's
XMfup  pin    upb  fu     vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1
XMfug  vss    up   fu     vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1
XMfd   fd     vpg  vdd    vdd  sg13_lv_pmos w=1.5u l=100u ng=1  $ W/L a 200th of XMr's
XMfde  fe     enb  fd     vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1
XMfdp  pin    down fe     vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1
XMfdg  vss    downb fd    vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1
XMfds  vss    en   fd     vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1

* comparator tail bias
* The comparator's tail takes its own leg, so its switch kicks vpt and not
* vpg. A quarter of the core's M1 unit gives 0.25 uA. The diode is a twelfth
* of the tail's two 30u/10u units at their length, and sits at a lower VSD
* than they do, so the tail draws the current it drew on vpg (preamplifier
* gain 9.8 at tt). A diode of 2.5u/3.3u, an eighth by W/L, gave the tail
* 30 % less current and the preamplifier a gain of 7.
XMtn   xt     vbn  vss    vss  sg13_lv_nmos w=5u  l=8u  ng=1  $ quarter of M1's 20u/8u
XMtc   vpt    vcn  xt     vss  sg13_lv_nmos w=2.5u l=2u ng=1  $ quarter of Mc1
XMtd   vpt    vpt  vdd    vdd  sg13_lv_pmos w=5u  l=10u ng=1  $ a twelfth of the tail, same L

* enable, up and down inverters
XMin   enb    en   vss    vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMip   enb    en   vdd    vdd  sg13_lv_pmos w=1u  l=0.5u ng=1
XMun   upb    up   vss    vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMup   upb    up   vdd    vdd  sg13_lv_pmos w=1u  l=0.5u ng=1
XMdn   downb  down vss    vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMdp   downb  down vdd    vdd  sg13_lv_pmos w=1u  l=0.5u ng=1

* branch gate hold
* The branch gates hold their charge while hold is high and are joined to vpg
* again with the search's last decision. Their own gate leakage moves vbg by
* a few mV over the search, which the join settles before done.
XMjn   vbg    holdb vpg   vss  sg13_lv_nmos w=2u  l=0.13u ng=1  $ 30 to 300 kOhm at mid rail, about 35 pF of branch gates
XMjp   vbg    hold  vpg   vdd  sg13_lv_pmos w=2u  l=0.13u ng=1
XMhn   holdb  hold  vss   vss  sg13_lv_nmos w=1u  l=0.13u ng=1
XMhp   holdb  hold  vdd   vdd  sg13_lv_pmos w=1u  l=0.13u ng=1

.ends burnish_dist
