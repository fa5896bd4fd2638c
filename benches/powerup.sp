burnish powerup bench
*------------------------------------------------------------------------------
* powerup.sp  Power-up and calibration of the whole circuit
*------------------------------------------------------------------------------
.include spice/burnish.spice

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* supply ramp
vsupply  vsrc  0     pwl(0 0 {tramp} {vdd})
rsupply  vsrc  vdd   1

* chip power-on reset, released 5 us after the ramp
vrst     rst_src  0  pwl(0 0 15u 0 15.1u {vdd})
rrst     rst_src  rst_n  1k

* clock and reference
vclk     clk_src  0  pulse(0 {vdd} {0.5/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
rclk     clk_src  clk  1k
vvref    vref_src 0  {vref}
rvref    vref_src vref 1k

* external resistor pin
rext     pin   0  {rext}
cext     pin   0  {cpin}

* branch outputs, swapped between 0.3 V and vdd - 0.4 V after done
vout0    out0  0  pwl(0 0 {tswap} 0.3          {tswap+1u} {vdd-0.4})
vout1    out1  0  pwl(0 0 {tswap} {vdd-0.4}    {tswap+1u} 0.3)
vout2    out2  0  pwl(0 0 {tswap} 0.3          {tswap+1u} {vdd-0.4})
vout3    out3  0  pwl(0 0 {tswap} {vdd-0.4}    {tswap+1u} 0.3)
vout4    out4  0  pwl(0 0 {tswap} 0.3          {tswap+1u} {vdd-0.4})
vout5    out5  0  pwl(0 0 {tswap} {vdd-0.4}    {tswap+1u} 0.3)
vout6    out6  0  pwl(0 0 {tswap} 0.3          {tswap+1u} {vdd-0.4})
vout7    out7  0  pwl(0 0 {tswap} {vdd-0.4}    {tswap+1u} 0.3)
.param tswap = 205u

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
xdut  vdd 0 clk rst_n vref pin out0 out1 out2 out3 out4 out5 out6 out7 done  burnish

* bench values for the control section
.csparam p_vdd  = {vdd}
.csparam p_vref = {vref}
.csparam p_rext = {rext}

.control
set num_threads=1
save v(done) v(pin) v(vdd) v(xdut.strobe) v(xdut.ok) i(vsupply)
+    v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
+    i(vout0) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6) i(vout7)
+    @n.xdut.xdist.xmm.nsg13_lv_pmos[ids]
tran 10n 230u 0 10n

* An aborted transient leaves short vectors, and every figure below would
* read from them, so the run stops here.
let t_last = time[length(time)-1]
if t_last < 229u
  echo "powerup: transient ended at $&t_last s"
  quit 1
end

let half     = 0.5*p_vdd
let inom     = p_vref/p_rext
let imaster  = abs(@n.xdut.xdist.xmm.nsg13_lv_pmos[ids])

*------------------------------------------------------------------------------
* Start-up and done
*------------------------------------------------------------------------------
let ihalf = 0.5*inom
meas tran t_start when imaster=$&ihalf rise=1
meas tran t_ok    when v(xdut.ok)=$&half rise=1
meas tran t_done  when v(done)=$&half rise=1
let start_us = t_start*1e6
let ok_us    = t_ok*1e6
let done_us  = t_done*1e6
echo "start_us = $&start_us"
echo "ok_us = $&ok_us"
echo "done_us = $&done_us"

* The figures after done are taken at fixed times, so done must come first.
if t_done > 195u
  echo "powerup: done after 195 us, no figure after calibration"
  quit 1
end

*------------------------------------------------------------------------------
* Pin settling before each strobe
*------------------------------------------------------------------------------
let settle_mv = 0
foreach k 1 2 3 4 5 6 7
  meas tran t_strobe when v(xdut.strobe)=$&half rise=$k
  let t_before = t_strobe - 2u
  meas tran v_at     find v(pin) at=$&t_strobe
  meas tran v_before find v(pin) at=$&t_before
  let step_mv = abs(v_at - v_before)*1e3
  if step_mv > settle_mv
    let settle_mv = step_mv
  end
end
echo "pin_settle_mv = $&settle_mv"

*------------------------------------------------------------------------------
* After calibration
*------------------------------------------------------------------------------
meas tran im_a find imaster at=200u
meas tran im_b find imaster at=225u
let master_err_pct = (im_a*p_rext/p_vref - 1)*100
echo "master_err_pct = $&master_err_pct"
let master_ua = im_a*1e6
echo "master_ua = $&master_ua"

* trim code
let code = 0
let weight = 1
foreach node t0 t1 t2 t3 t4 t5 t6
  meas tran v_bit find v(xdut.$node) at=200u
  if v_bit > half
    let code = code + weight
  end
  let weight = weight*2
end
echo "code = $&code"

* branches at both output levels
let branch_err = 0
let delivered = 0
foreach out 0 1 2 3 4 5 6 7
  meas tran ib_a find i(vout$out) at=200u
  meas tran ib_b find i(vout$out) at=225u
  let ib_a_ua = ib_a*1e6
  echo "i_branch$out = $&ib_a_ua"
  let err_a = abs(ib_a/im_a - 1)*100
  let err_b = abs(ib_b/im_b - 1)*100
  if err_a > branch_err
    let branch_err = err_a
  end
  if err_b > branch_err
    let branch_err = err_b
  end
  let delivered = delivered + ib_a
end
echo "branch_err_pct = $&branch_err"

* quiescent current less the delivered branch currents
meas tran isup find i(vsupply) at=200u
let iq_ua = (-isup - delivered)*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
