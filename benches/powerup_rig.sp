*------------------------------------------------------------------------------
* powerup_rig.sp  Sources, loads and records of the whole-circuit decks
*------------------------------------------------------------------------------
* Included by powerup.sp, dip.sp, pin_open.sp and pin_short.sp, which give
* the supply, the resistor pin and the timing parameters tdelay and tmax.
* These decks reset the chip once, so the second reset of the shared sources
* lies after their end.
.include spice/burnish.spice

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
.include benches/rig_sources.sp
.param trestart = 1
.param tswap    = {tramp+tdelay+195u}
.param tstop    = {tramp+tdelay+220u}

* reference
* The reference rises with the supply. Held at vref from time zero it drives
* the comparator's input gate while every other node sits at 0 V, and the
* operating point then converges only through the transient fallback.
vvref    vref_src 0  pwl(0 0 {tramp} {vref})
rvref    vref_src vref 1k

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
xdut  vdd 0 clk rst_n track vref pin out0 out1 out2 out3 out4 out5 out6 out7 done err  burnish
vtrack   track  0  0

* bench values for the control section
.csparam p_vdd    = {vdd}
.csparam p_vref   = {vref}
.csparam p_rext   = {rext}
.csparam p_tramp  = {tramp}
.csparam p_tdelay = {tdelay}
.csparam p_tstop  = {tstop}
.csparam p_tmax   = {tmax}
.csparam p_trtol  = {trtol}
.param trtol = 7

.control
set num_threads=1

* The FSM's bridges make ngspice lower trtol to 1 for the whole circuit,
* which triples the time points at every clock edge. The default of 7 gives
* the same figures (make fine runs 1).
set xtrtol = $&p_trtol
save v(done) v(err) v(pin) v(vdd) v(xdut.strobe) v(xdut.ok) v(xdut.en) i(vsupply)
+    v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
+    i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vout7)
+    i(v.xdut.vmaster)
tran 10n $&p_tstop 0 $&p_tmax

*------------------------------------------------------------------------------
* Waveforms for benches/powerup.py
*------------------------------------------------------------------------------
let imaster = i(v.xdut.vmaster)
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt v(vdd) v(xdut.ok) v(xdut.en) v(done) v(err) v(xdut.strobe) v(pin) imaster
+    v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
+    i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vout7)
+    i(vsupply)
echo $&p_vdd $&p_vref $&p_rext $&p_tramp $&p_tdelay > powerup_bench.txt
.endc
