*------------------------------------------------------------------------------
* tracking.sp  Tracking steps of the whole circuit after a vref step
*------------------------------------------------------------------------------
* Included by benches/tracking.py after the corner's header, the cells and
* the top level. vref steps by vstep, a stand-in for a temperature move,
* because ngspice holds one temperature for a run.

*------------------------------------------------------------------------------
* Timeline
*------------------------------------------------------------------------------
* 0 to 10 us        supply ramp, reset released 5 us later
* about 190 us      done
* 200 us            vref steps to vref * (1 + vstep)
* 210 us + k 120 us track rises for 5 us, k = 0 to 7
* 1150 us           end
.param tstep   = 200u
.param tfirst  = 210u
.param tperiod = 120u
.param tstop   = {tfirst + 7 * tperiod + 100u}
.param trtol   = 7

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  vsrc     0  pwl(0 0 {tramp} {vdd})
rsupply  vsrc     vdd  1
vrst     rst_src  0  pwl(0 0 {tramp+5u} 0 {tramp+5.1u} {vdd})
rrst     rst_src  rst_n  1k
vclk     clk_src  0  pulse(0 {vdd} {0.5/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
rclk     clk_src  clk  1k
vvref    vref_src 0  pwl(0 0 {tramp} {vref} {tstep} {vref} {tstep+1u} {vref*(1+vstep)})
rvref    vref_src vref 1k
vtrack   trk_src  0  pulse(0 {vdd} {tfirst} 5n 5n 5u {tperiod})
rtrack   trk_src  track 1k

* step limiter during the ramp, as in the power-up rig
bmark    mark     0  v = (time < {tramp+5u}) * sin(6.2831853 * time / 200n)
cmark    mark     0  1p

* external resistor pin
rext     pin      0  {rext}
cext     pin      0  {cpin}

* branch outputs, both ends of the compliance range
vout0    out0  0  pwl(0 0 {tramp} 0.3)
vout1    out1  0  pwl(0 0 {tramp} {vdd-0.4})
vout2    out2  0  pwl(0 0 {tramp} 0.3)
vout3    out3  0  pwl(0 0 {tramp} {vdd-0.4})
vout4    out4  0  pwl(0 0 {tramp} 0.3)
vout5    out5  0  pwl(0 0 {tramp} {vdd-0.4})
vout6    out6  0  pwl(0 0 {tramp} 0.3)
vout7    out7  0  pwl(0 0 {tramp} {vdd-0.4})

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
xdut  vdd 0 clk rst_n track vref pin out0 out1 out2 out3 out4 out5 out6 out7 done err  burnish

.csparam p_tstop = {tstop}
.csparam p_trtol = {trtol}
.csparam p_vdd   = {vdd}
.csparam p_vref  = {vref}
.csparam p_vstep = {vstep}
.csparam p_rext  = {rext}
.csparam p_tstep   = {tstep}
.csparam p_tfirst  = {tfirst}
.csparam p_tperiod = {tperiod}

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
echo $&p_vdd $&p_vref $&p_vstep $&p_rext $&p_tstep $&p_tfirst $&p_tperiod > tracking_bench.txt
.endc
