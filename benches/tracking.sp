*------------------------------------------------------------------------------
* tracking.sp  Tracking steps of the whole circuit after a vref step
*------------------------------------------------------------------------------
* Included by benches/tracking.py after the corner's header, the cells, the
* top level and the case's vraise, vstep and edges. vref steps by vstep, a
* stand-in for a temperature move, because ngspice holds one temperature for
* a run. A second reset then makes the FSM search at the new vref, and that
* search's code and master are the reference of the tracked ones.

*------------------------------------------------------------------------------
* Timeline
*------------------------------------------------------------------------------
* 0 to 10 us          supply ramp, reset released 5 us later
* about 180 us        done
* 200 us              vref steps from vstart to vstart * (1 + vstep)
* 210 us + k 100 us   track rises for 5 us, k = 0 to edges - 1
* trestart            reset low for 5 us, then the search at the new vref
* trestart + 200 us   end
.param vstart   = {vref * (1 + vraise)}
.param tstep    = 200u
.param tfirst   = 210u
.param tperiod  = 100u
.param trestart = {tfirst + edges * tperiod}
.param tswap    = {trestart + 1}
.param tstop    = {trestart + 200u}
.param trtol    = 7

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  vsrc     0  pwl(0 0 {tramp} {vdd})
rsupply  vsrc     vdd  1
.include benches/rig_sources.sp

* stepped reference
vvref    vref_src 0  pwl(0 0 {tramp} {vstart} {tstep} {vstart} {tstep+1u} {vstart*(1+vstep)})
rvref    vref_src vref 1k

* track edges, one step each
vtrack   trk_src  0  pulse(0 {vdd} {tfirst} 5n 5n 5u {tperiod} {edges})
rtrack   trk_src  track 1k

* external resistor pin
rext     pin      0  {rext}
cext     pin      0  {cpin}

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
xdut  vdd 0 clk rst_n track vref pin out0 out1 out2 out3 out4 out5 out6 out7 done err  burnish

.csparam p_tstop    = {tstop}
.csparam p_trtol    = {trtol}
.csparam p_vdd      = {vdd}
.csparam p_vstart   = {vstart}
.csparam p_vstep    = {vstep}
.csparam p_rext     = {rext}
.csparam p_tstep    = {tstep}
.csparam p_tfirst   = {tfirst}
.csparam p_tperiod  = {tperiod}
.csparam p_edges    = {edges}
.csparam p_trestart = {trestart}

.control
set num_threads=1
set xtrtol = $&p_trtol
save v(done) v(err) v(xdut.en) v(xdut.up) v(xdut.down) v(track)
+    v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
+    i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vout7)
+    i(v.xdut.vmaster) i(vsupply)
tran 10n $&p_tstop 0 200n

let imaster = i(v.xdut.vmaster)
set wr_singlescale
set wr_vecnames
wrdata tracking_wave.txt v(done) v(err) v(xdut.en) v(xdut.up) v(xdut.down) v(track)
+    v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
+    i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vout7)
+    imaster i(vsupply)
echo $&p_vdd $&p_vstart $&p_vstep $&p_rext $&p_tstep $&p_tfirst $&p_tperiod $&p_edges $&p_trestart > tracking_bench.txt
.endc
