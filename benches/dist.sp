burnish_dist: branch and replica accuracy, pin settling, off current
*------------------------------------------------------------------------------
* dist.sp  Testbench of the distribution mirrors
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Timeline
*------------------------------------------------------------------------------
* 0 to 40 us    out0..3 at 0.3 V, out4..7 at vdd-0.4 V
* 40 to 80 us   outputs swapped
* 80 us         bench current steps by 1 %
* 140 us        en falls

*------------------------------------------------------------------------------
* Supply and core stand-in
*------------------------------------------------------------------------------
Vdd     vdd  0  {vdd}
Ibn     0    vbn  pwl(0 1u 80u 1u 80.01u 1.01u)
XMcore  vbn  vbn  0  0  sg13_lv_nmos w=20u l=8u ng=2

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
Xdut vdd 0 vbn en pin vpg vcp out0 out1 out2 out3 out4 out5 out6 out7
+ burnish_dist

* wire loads
Xwbn  vbn  0  cparasitic c=50f
Xwpg  vpg  0  cparasitic c=200f
Xwcp  vcp  0  cparasitic c=100f
Xwpin pin  0  cparasitic c=100f

* enable through a gate's output impedance
Ven   enr  0  pwl(0 {vdd} 140u {vdd} 140.1u 0)
Ren   enr  en 1k

* resistor pin
Vsense pin  pinr  0
Rext  pinr  0  {rext}
Cpin  pin  0  {cpin}

* branch outputs
Vo0 out0 0 pwl(0 0.3 40u 0.3 40.1u {vdd-0.4})
Vo1 out1 0 pwl(0 0.3 40u 0.3 40.1u {vdd-0.4})
Vo2 out2 0 pwl(0 0.3 40u 0.3 40.1u {vdd-0.4})
Vo3 out3 0 pwl(0 0.3 40u 0.3 40.1u {vdd-0.4})
Vo4 out4 0 pwl(0 {vdd-0.4} 40u {vdd-0.4} 40.1u 0.3)
Vo5 out5 0 pwl(0 {vdd-0.4} 40u {vdd-0.4} 40.1u 0.3)
Vo6 out6 0 pwl(0 {vdd-0.4} 40u {vdd-0.4} 40.1u 0.3)
Vo7 out7 0 pwl(0 {vdd-0.4} 40u {vdd-0.4} 40.1u 0.3)

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(pin) i(vsense) v(vpg) v(vcp) i(vdd) i(vo0) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5)
+ i(vo6) i(vo7) @n.xdut.xmm.nsg13_lv_pmos[ids]
tran 20n 180u 0 50n

* every measure starts from a sentinel, so a failed one is seen
let nfail = 0
set tmeas_a = 38u
set tmeas_b = 78u
let ima = 1e99
meas tran ima find @n.xdut.xmm.nsg13_lv_pmos[ids] at=$tmeas_a > /dev/null
let vpa = 1e99
meas tran vpa find v(pin) at=$tmeas_a > /dev/null
let ira = 1e99
meas tran ira find i(vsense) at=$tmeas_a > /dev/null
foreach k 0 1 2 3 4 5 6 7
  let iba$k = 1e99
  meas tran iba$k find i(vo$k) at=$tmeas_a > /dev/null
end
let imb = 1e99
meas tran imb find @n.xdut.xmm.nsg13_lv_pmos[ids] at=$tmeas_b > /dev/null
let vpb = 1e99
meas tran vpb find v(pin) at=$tmeas_b > /dev/null
let irb = 1e99
meas tran irb find i(vsense) at=$tmeas_b > /dev/null
foreach k 0 1 2 3 4 5 6 7
  let ibb$k = 1e99
  meas tran ibb$k find i(vo$k) at=$tmeas_b > /dev/null
end
let vpre = 1e99
meas tran vpre avg v(pin) from=70u to=80u > /dev/null
let vfin = 1e99
meas tran vfin avg v(pin) from=130u to=140u > /dev/null
let idd = 1e99
meas tran idd avg i(vdd) from=170u to=180u > /dev/null
let ioff = 1e99
meas tran ioff avg i(vsense) from=170u to=180u > /dev/null
foreach k 0 1 2 3 4 5 6 7
  let ibo$k = 1e99
  meas tran ibo$k avg i(vo$k) from=170u to=180u > /dev/null
end

foreach m ima ira vpa imb irb vpb vpre vfin idd ioff iba0 iba1 iba2 iba3 iba4 iba5 iba6 iba7 ibb0 ibb1 ibb2 ibb3 ibb4 ibb5 ibb6 ibb7 ibo0 ibo1 ibo2 ibo3 ibo4 ibo5 ibo6 ibo7
  if abs($m) > 1e98
    let nfail = nfail + 1
  end
end

* figures
if nfail = 0
  let master = abs(ima)
  let worst = 0
  foreach phase a b
    foreach k 0 1 2 3 4 5 6 7
      let err = abs(ib$phase$k / abs(im$phase) - 1) * 100
      if err > worst
        let worst = err
      end
    end
  end
  let replica_err = abs(ira / abs(ima) - 1) * 100
  let delivered = ibo0 + ibo1 + ibo2 + ibo3 + ibo4 + ibo5 + ibo6 + ibo7
  let iq = (-idd - delivered) * 1e6
  let ipin_off = ioff * 1e9

  * settling: last sample outside 0.15 % of the step
  let step = vfin - vpre
  let band = 0.0015 * abs(step)
  let late = time gt 80.01u
  let outside = late * (abs(v(pin) - vfin) gt band) * (time lt 140u)
  let tlast = vecmax(outside * time)
  let settle = (tlast - 80.01u) * 1e6

  let master_ua = master * 1e6
  echo "master_ua = $&master_ua"
  echo "branch_err_pct = $&worst"
  echo "replica_err_pct = $&replica_err"
  echo "v_pin = $&vpa"
  echo "iq_ua = $&iq"
  echo "pin_off_na = $&ipin_off"
  echo "settle_us = $&settle"
else
  echo "measures failed: $&nfail"
end
.endc

.end
