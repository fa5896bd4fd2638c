burnish dist bench: replica and branches against the master at the searched code, pin residual, power-down
*------------------------------------------------------------------------------
* dist.sp  Distribution mirrors on the core at its searched code
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Timeline
*------------------------------------------------------------------------------
* before 0      trim code searched bit by bit on operating points
* 0 to 40 us    out0..3 at 0.3 V, out4..7 at vdd-0.4 V, at the searched code
* 40 to 80 us   outputs swapped
* 80 us         code 64, as the FSM loads it before the search
* 96 us         hold rises, the branch gates keep their charge
* 112 us        code steps from 64 to 96, the search's largest step
* 170 us        en and hold fall, as at the end of the search

*------------------------------------------------------------------------------
* Supply, core and trim array
*------------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Xcore   vdd    0      vbn  vbp  vcn  rtop  burnish_core
Xstart  vdd    0      vbn  vbp  ok         burnish_startup
Xtrim   vdd    0      rtop t0 t1 t2 t3 t4 t5 t6  burnish_trim
Xb0     t0     t0s    vdd  0  sg13g2_buf_2
Xb1     t1     t1s    vdd  0  sg13g2_buf_2
Xb2     t2     t2s    vdd  0  sg13g2_buf_2
Xb3     t3     t3s    vdd  0  sg13g2_buf_2
Xb4     t4     t4s    vdd  0  sg13g2_buf_2
Xb5     t5     t5s    vdd  0  sg13g2_buf_2
Xb6     t6     t6s    vdd  0  sg13g2_buf_2

* trim code, then 64 and 96
* The control section alters vcode. The bits move together on the edges of
* settle and search, so the array sees no code between two steps.
.func bit(code, weight) {floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))}
Vcode   code   0      64
Vsettle settle 0      pwl(0 0 80u 0 80.005u 1)
Vsearch search 0      pwl(0 0 112u 0 112.005u 1)
Bt0     t0s    0      v = {vdd} * (1 - v(settle)) * bit(v(code), 1)
Bt1     t1s    0      v = {vdd} * (1 - v(settle)) * bit(v(code), 2)
Bt2     t2s    0      v = {vdd} * (1 - v(settle)) * bit(v(code), 4)
Bt3     t3s    0      v = {vdd} * (1 - v(settle)) * bit(v(code), 8)
Bt4     t4s    0      v = {vdd} * (1 - v(settle)) * bit(v(code), 16)
Bt5     t5s    0      v = {vdd} * ((1 - v(settle)) * bit(v(code), 32) + v(search))
Bt6     t6s    0      v = {vdd} * ((1 - v(settle)) * bit(v(code), 64) + v(settle))

*------------------------------------------------------------------------------
* Device under test and its loads
*------------------------------------------------------------------------------
Xdut    vdd 0 vbn vcn en hold 0 0 0 0 0 0 pin vpg vcp vpt mret out0 out1 out2 out3
+       out4 out5 out6 out7 burnish_dist
Vmret   mret   0      0

* The comparator's tail hangs on vpt and powers down with en.
Xcomp   vdd 0 vpt pin vref clk en cmp  burnish_comp
Vref    vrefs  0      {vref}
Rref    vrefs  vref   1k
* One strobe at 10 us settles its latch, which a DC start leaves half-way.
Vclk    clks   0      pulse(0 {vdd} 10u 1n 1n 0.5u 1)
Rclk    clks   clk    1k

* wire loads
Xwbn    vbn    0      cparasitic c=40f
Xwcn    vcn    0      cparasitic c=40f
Xwpg    vpg    0      cparasitic c=60f
Xwpt    vpt    0      cparasitic c=60f
Xwcp    vcp    0      cparasitic c=60f
Xwpin   pin    0      cparasitic c=50f

* enable and hold through a gate's output impedance
Ven     enr    0      pwl(0 {vdd} 170u {vdd} 170.1u 0)
Ren     enr    en     1k
Vhold   holdr  0      pwl(0 0 96u 0 96.1u {vdd} 170u {vdd} 170.1u 0)
Rhold   holdr  hold   1k
Xwhold  hold   0      cparasitic c=30f

* resistor pin
Vsense  pin    pinr   0
Rext    pinr   0      {rext}
Cpin    pin    0      {cpin}

* branch outputs
Vo0     out0   0      pwl(0 0.3 40u 0.3 40.1u {vdd-0.4})
Vo1     out1   0      pwl(0 0.3 40u 0.3 40.1u {vdd-0.4})
Vo2     out2   0      pwl(0 0.3 40u 0.3 40.1u {vdd-0.4})
Vo3     out3   0      pwl(0 0.3 40u 0.3 40.1u {vdd-0.4})
Vo4     out4   0      pwl(0 {vdd-0.4} 40u {vdd-0.4} 40.1u 0.3)
Vo5     out5   0      pwl(0 {vdd-0.4} 40u {vdd-0.4} 40.1u 0.3)
Vo6     out6   0      pwl(0 {vdd-0.4} 40u {vdd-0.4} 40.1u 0.3)
Vo7     out7   0      pwl(0 {vdd-0.4} 40u {vdd-0.4} 40.1u 0.3)
Xwo0    out0   0      cparasitic c=0.5p
Xwo1    out1   0      cparasitic c=0.5p
Xwo2    out2   0      cparasitic c=0.5p
Xwo3    out3   0      cparasitic c=0.5p
Xwo4    out4   0      cparasitic c=0.5p
Xwo5    out5   0      cparasitic c=0.5p
Xwo6    out6   0      cparasitic c=0.5p
Xwo7    out7   0      cparasitic c=0.5p

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
.csparam p_vref = {vref}

.control
set num_threads=1
save v(pin) i(vsense) i(vdd) i(vo0) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5)
+ i(vo6) i(vo7) i(vmret)

* search, MSB first, on operating points
* V(PIN) above VREF means too much current, so the bit is kept, as in the
* FSM. hold stays low, because an operating point has no charge to hold the
* branch gates with. Each sample keeps its mismatch across the points.
let searched = 0
let weight = 64
while weight >= 1
  let trial = searched + weight
  alter vcode dc = $&trial
  op
  if v(pin) > p_vref
    let searched = trial
  end
  let weight = weight / 2
end
alter vcode dc = $&searched

tran 10n 210u 0 10n

let imaster = i(vmret)

* replica and branches, both output levels
meas tran ima find imaster at=38u
meas tran ira find i(vsense) at=38u
meas tran imb find imaster at=78u
foreach k 0 1 2 3 4 5 6 7
  meas tran iba$k find i(vo$k) at=38u
  meas tran ibb$k find i(vo$k) at=78u
end

* pin after the step, at the strobe 15 us later and settled
meas tran vpre avg v(pin) from=102u to=112u
meas tran vstrobe find v(pin) at=127u
meas tran vfin avg v(pin) from=160u to=170u

* power-down
meas tran iref0 find i(vo0) at=169u
meas tran iend0 find i(vo0) at=210u
meas tran ilow0 min i(vo0) from=170u to=210u
meas tran idd avg i(vdd) from=200u to=210u
meas tran ioff avg i(vsense) from=200u to=210u
foreach k 0 1 2 3 4 5 6 7
  meas tran ibo$k avg i(vo$k) from=200u to=210u
end

* figures
let worst = 0
foreach phase a b
  foreach k 0 1 2 3 4 5 6 7
    let err = abs(ib$phase$k / im$phase - 1) * 100
    if err > worst
      let worst = err
    end
  end
end
let replica_err_pct = (ira / ima - 1) * 100
let branch0_err_pct = (iba0 / ima - 1) * 100
let delivered = ibo0 + ibo1 + ibo2 + ibo3 + ibo4 + ibo5 + ibo6 + ibo7
let iq_off_ua = (-idd - delivered) * 1e6
let pin_off_na = ioff * 1e9

* settling: the step still to come at the strobe, in % of vref, and the last
* sample outside 0.1 % after en falls
let step = vfin - vpre
let pin_residual_pct = (vstrobe - vfin) / $&p_vref * 100
let step_pct = step / $&p_vref * 100
let after = (time gt 170u) * (abs(i(vo0) / iend0 - 1) gt 1e-3)
let powerdown_settle_us = (vecmax(after * time) - 170u) * 1e6
let kick_pct = (1 - ilow0 / iend0) * 100
let master_ua = ima * 1e6
let branch_err_pct = worst
let code = searched
print code master_ua replica_err_pct branch0_err_pct branch_err_pct step_pct pin_residual_pct
print kick_pct powerdown_settle_us iq_off_ua pin_off_na
.endc
.end
