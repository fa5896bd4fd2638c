*------------------------------------------------------------------------------
* burnish_dist.spice  Cascoded PMOS distribution mirrors
*------------------------------------------------------------------------------
.subckt burnish_dist vdd vss vbn vcn en hold up down band0 band1 band2 band3 pin vpg vcp
+ vpt mret out0 out1 out2 out3 out4 out5 out6 out7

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
* In the search XMr carries the down base and every band piece as well,
* 1.41 % in all, and the sum is half an LSB (0.32 % at code 64) over the
* master, so the search leaves the master within half an LSB of Vref/Rext
* instead of up to one LSB above.
XMr    mr     vpg  vdd    vdd  sg13_lv_pmos w=41.54u l=14u ng=3  $ 1.0032 of the master less the down pieces
XMrc   rs     vcp  mr     vdd  sg13_lv_pmos w=20u l=1u  ng=2  $ the branches' cascode, so mr sits where mb0..7 sit
XMsp   pin    en   rs     vss  sg13_lv_nmos w=1u  l=1u  ng=1  $ steers to the pin while awake
XMsg   vss    en   rs     vdd  sg13_lv_pmos w=4u  l=0.5u ng=2 $ wide, so rs stays low enough for XMrc at slow

* tracking band
* A tracking step reads the pin with the replica raised by the up finger and
* then lowered by the down pieces that the FSM removes, and moves the code
* only when the master lies outside that band. Narrower than the master's
* step at the code, the band leaves no code still and the code steps back
* and forth; wider than two steps, it may leave the code a step from the
* target. The step falls 2.7:1 from code 0 to code 127, so the down finger
* is a base and four binary pieces, and the FSM removes band_code(trim) of
* them (rtl/burnish_band.py): a band of 1.2 to 1.4 nominal steps at every
* code, which leaves room for the array's DNL. The search reads its replica
* with the branch gates held, about 0.16 % higher at tt than a tracking
* step reads it, so the up finger is that much over half the band's excess
* and the band sits on the search's own window.
* Every finger is one device of 100 um length, whose current follows a step
* of vpg within a few microseconds. Stacks of series units 1.5 um wide kept
* the unit's ratio at every corner, but their inner nodes settled for
* hundreds of microseconds and the search read them late. Narrow fingers
* carry more than their width's share, more at fast than at slow (0.2 um:
* 0.069 to 0.123 %), so the FSM's table weighs the pieces by their shares.
* A piece out of use is steered to ground, so vpg carries the same load in
* every state and the pin carries nothing while asleep.
* Every switch that is off while the pin is read is a PMOS with its gate a
* volt above its source. Off NMOS switches to ground leaked 1 to 3 nA each
* at fast, 70 C, and left the replica 1 % below the master.

* up finger
XMfu   fu     vpg  vdd    vdd  sg13_lv_pmos w=0.5u  l=100u ng=1  $ 0.21 %, about the hold factor over half the excess
XMfup  pin    upb  fu     vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMfug  vss    up   fu     vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1

* down base
XMfd   fd     vpg  vdd    vdd  sg13_lv_pmos w=0.75u l=100u ng=1  $ 0.30 %, the band's floor at the top codes
XMfdp  fe     down fd     vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMfdg  vss    downb fd    vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1

* band pieces
XMq0   q0     vpg  vdd    vdd  sg13_lv_pmos w=0.2u  l=100u ng=1  $ 0.09 %
XMq0p  fe     band0 q0    vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMq0s  vss    band0b q0   vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMq1   q1     vpg  vdd    vdd  sg13_lv_pmos w=0.4u  l=100u ng=1  $ 0.17 %
XMq1p  fe     band1 q1    vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMq1s  vss    band1b q1   vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMq2   q2     vpg  vdd    vdd  sg13_lv_pmos w=0.75u l=100u ng=1  $ 0.30 %
XMq2p  fe     band2 q2    vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMq2s  vss    band2b q2   vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMq3   q3     vpg  vdd    vdd  sg13_lv_pmos w=1.5u  l=100u ng=1  $ 0.55 %
XMq3p  fe     band3 q3    vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1
XMq3s  vss    band3b q3   vdd  sg13_lv_pmos w=0.5u  l=0.5u ng=1

* down pieces to the pin while awake
XMfde  pin    enb  fe     vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1
XMfds  vss    en   fe     vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1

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

* enable, up, down and band inverters
XMin   enb    en   vss    vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMip   enb    en   vdd    vdd  sg13_lv_pmos w=1u  l=0.5u ng=1
XMun   upb    up   vss    vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMup   upb    up   vdd    vdd  sg13_lv_pmos w=1u  l=0.5u ng=1
XMdn   downb  down vss    vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMdp   downb  down vdd    vdd  sg13_lv_pmos w=1u  l=0.5u ng=1
XMk0n  band0b band0 vss   vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMk0p  band0b band0 vdd   vdd  sg13_lv_pmos w=1u  l=0.5u ng=1
XMk1n  band1b band1 vss   vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMk1p  band1b band1 vdd   vdd  sg13_lv_pmos w=1u  l=0.5u ng=1
XMk2n  band2b band2 vss   vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMk2p  band2b band2 vdd   vdd  sg13_lv_pmos w=1u  l=0.5u ng=1
XMk3n  band3b band3 vss   vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMk3p  band3b band3 vdd   vdd  sg13_lv_pmos w=1u  l=0.5u ng=1

* branch gate hold
* The branch gates hold their charge while hold is high and are joined to vpg
* again with the search's last decision. Their own gate leakage moves vbg by
* a few mV over the search, which the join settles before done.
XMjn   vbg    holdb vpg   vss  sg13_lv_nmos w=2u  l=0.13u ng=1  $ 30 to 300 kOhm at mid rail, about 35 pF of branch gates
XMjp   vbg    hold  vpg   vdd  sg13_lv_pmos w=2u  l=0.13u ng=1
XMhn   holdb  hold  vss   vss  sg13_lv_nmos w=1u  l=0.13u ng=1
XMhp   holdb  hold  vdd   vdd  sg13_lv_pmos w=1u  l=0.13u ng=1

.ends burnish_dist
