*------------------------------------------------------------------------------
* burnish_comp.spice  Preamplifier and clocked latch comparator
*------------------------------------------------------------------------------
.subckt burnish_comp vdd vss vpg inp inn clk en out

*------------------------------------------------------------------------------
* Preamplifier
*------------------------------------------------------------------------------

* tail, two master units
* No cascode: with one the tail devices were 22 mV short of saturation at
* slow, 1.08 V and 0 C. The tail current only sets the preamplifier's gain.
XMt0   ts     vpg  vdd    vdd  sg13_lv_pmos w=30u l=10u ng=3  $ same unit as the distribution master
XMt1   ts     vpg  vdd    vdd  sg13_lv_pmos w=30u l=10u ng=3
XMts   tail   enb  ts     vdd  sg13_lv_pmos w=4u  l=0.5u ng=1  $ tail switch

* input pair, bulk on the tail to lower VSG for the 0.4 V common mode
* Its gate capacitance loads the resistor pin, so the area is held to what
* the offset needs: a larger pair leaves the pin short of its settling.
XMip   pa     inp  tail   tail sg13_lv_pmos w=40u l=4u  ng=4  $ deep weak inversion, 160 um2 for 0.28 mV of the 0.5 mV sigma
XMin   pb     inn  tail   tail sg13_lv_pmos w=40u l=4u  ng=4

* loads, 0.48 V drop at 1 uA, a larger drop squeezes the input pair when hot
XRa    pa     vss  vss    rppd w=0.5u l=93u b=9
XRb    pb     vss  vss    rppd w=0.5u l=93u b=9

* The latch's turn-on kicks pa and pb by more than the signal through the
* 480 kOhm loads, so both carry 1 pF (a 480 ns pole, well inside the cycle).
XCa    pa     vss  cap_cmim w=26u l=26u
XCb    pb     vss  cap_cmim w=26u l=26u

* tail enable
XMen   enb    en   vss    vss  sg13_lv_nmos w=1u  l=0.5u ng=1
XMep   enb    en   vdd    vdd  sg13_lv_pmos w=1u  l=0.5u ng=1

*------------------------------------------------------------------------------
* Latch
*------------------------------------------------------------------------------

* clock inverter
XMkn   clkb   clk  vss    vss  sg13_lv_nmos w=1u  l=0.13u ng=1
XMkp   clkb   clk  vdd    vdd  sg13_lv_pmos w=2u  l=0.13u ng=1

* PMOS-input strongARM, reset low while clk is low
XMlt   lt     clkb vdd    vdd  sg13_lv_pmos w=4u  l=0.3u  ng=2  $ longer than minimum for leakage, two fingers to sit on the axis
XMl1   da     pa   lt     vdd  sg13_lv_pmos w=8u  l=0.5u  ng=2  $ 2 mV sigma, divided by the preamp gain
XMl2   db     pb   lt     vdd  sg13_lv_pmos w=8u  l=0.5u  ng=2
XMl3   op     on   da     vdd  sg13_lv_pmos w=2u  l=0.13u ng=1
XMl4   on     op   db     vdd  sg13_lv_pmos w=2u  l=0.13u ng=1
XMl5   op     on   vss    vss  sg13_lv_nmos w=1u  l=0.13u ng=1
XMl6   on     op   vss    vss  sg13_lv_nmos w=1u  l=0.13u ng=1
XMr1   op     clkb vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr2   on     clkb vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr3   da     clkb vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr4   db     clkb vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1

* NOR set-reset latch holds the decision through the reset phase
XMq1   q      on   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq2   q      qb   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq3   q1     on   vdd    vdd  sg13_lv_pmos w=1u  l=0.13u ng=1
XMq4   q      qb   q1     vdd  sg13_lv_pmos w=1u  l=0.13u ng=1
XMq5   qb     op   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq6   qb     q    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMq7   qb1    op   vdd    vdd  sg13_lv_pmos w=1u  l=0.13u ng=1
XMq8   qb     q    qb1    vdd  sg13_lv_pmos w=1u  l=0.13u ng=1

* power-up state
* While the strobe holds the latch in reset, neither input sets it, so it
* rises with the supply at its balance point and splits in about 100 ns once
* its loop gain passes one (0.57 V at slow). A 20 ns transient step across
* that split failed to converge. The plate holds q at ground while qb rises
* through its pull-up, so the latch powers up with out low and never
* crosses the balance point. No plate goes on qb: a second one from qb to
* vdd stopped the comparator bench at fast with too small a timestep, where
* an ideal capacitor in its place ran.
XCq    q      vss    cap_cmim w=4u l=4u

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------

* NAND with en, then the output inverter
XMa1   ob     q    oa     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMa2   oa     en   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMa3   ob     q    vdd    vdd  sg13_lv_pmos w=1u  l=0.13u ng=1
XMa4   ob     en   vdd    vdd  sg13_lv_pmos w=1u  l=0.13u ng=1
XMon   out    ob   vss    vss  sg13_lv_nmos w=1u  l=0.13u ng=1
XMop   out    ob   vdd    vdd  sg13_lv_pmos w=2u  l=0.13u ng=1

.ends burnish_comp
