burnish_comp: decisions at 1 and 0.5 mV, resolve time, kickback, off current
*------------------------------------------------------------------------------
* comp.sp  Testbench of the comparator
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Timeline
*------------------------------------------------------------------------------
* Slots of 32 clock periods. inp steps at the start of each slot and the
* strobe is high from period 15 to 16 of it. Slot inputs against vref:
* -10 mV (sets out low), +1 mV, -1 mV, +0.5 mV, -0.5 mV, then +1 mV with
* en low.

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
.param tc = {1/fclk}
.param ts = {32*tc}

Vdd     vdd    0      {vdd}
Vddc    vddc   0      {vdd}
Xcore   vdd    0      vbn  vbp  vcn  rtop  burnish_core
Xstart  vdd    0      vbn  vbp  ok         burnish_startup
Xtrim   vdd    0      rtop t0 t1 t2 t3 t4 t5 t6  burnish_trim
Vlo     lo     0      0
Xb0     t0     lo     vdd  0  sg13g2_buf_2
Xb1     t1     lo     vdd  0  sg13g2_buf_2
Xb2     t2     lo     vdd  0  sg13g2_buf_2
Xb3     t3     lo     vdd  0  sg13g2_buf_2
Xb4     t4     lo     vdd  0  sg13g2_buf_2
Xb5     t5     lo     vdd  0  sg13g2_buf_2
Xb6     t6     vdd    vdd  0  sg13g2_buf_2

Xdist   vdd 0 vbn vcn vdd 0 0 0 0 0 0 0 pind vpg vcp vpt mret o0 o1 o2 o3 o4 o5 o6
+       o7 burnish_dist
Vmret   mret   0      0
Rpind   pind   0      {rext}
Vo0     o0     0      0.6
Vo1     o1     0      0.6
Vo2     o2     0      0.6
Vo3     o3     0      0.6
Vo4     o4     0      0.6
Vo5     o5     0      0.6
Vo6     o6     0      0.6
Vo7     o7     0      0.6

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
Xdut    vddc 0 vpt inp inn clk en out burnish_comp

* wire loads and the next stage
Xwpt    vpt    0      cparasitic c=60f
Xwcp    vcp    0      cparasitic c=60f
Xwinp   inp    0      cparasitic c=100f
Xwinn   inn    0      cparasitic c=100f
Xwout   out    0      cparasitic c=20f

* resistor pin, driven through Rext
Vsrc    src    0      pwl(0 {vref-10m} {ts} {vref-10m} {ts+100n} {vref+1m}
+                         {2*ts} {vref+1m} {2*ts+100n} {vref-1m}
+                         {3*ts} {vref-1m} {3*ts+100n} {vref+0.5m}
+                         {4*ts} {vref+0.5m} {4*ts+100n} {vref-0.5m}
+                         {5*ts} {vref-0.5m} {5*ts+100n} {vref+1m})
Rext    src    inp    {rext}
Cpin    inp    0      {cpin}

* reference through 1 kOhm
Vref    refs   0      {vref}
Rref    refs   inn    1k

* strobe and enable through 1 kOhm, 1 ns edges
Vclk    clks   0      pulse(0 {vdd} {15*tc} 1n 1n {tc-1n} {ts})
Rclk    clks   clk    1k
Ven     ens    0      pwl(0 {vdd} {5*ts} {vdd} {5*ts+1n} 0)
Ren     ens    en     1k

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(xdut.ts) v(xdut.tail) v(xdut.pa) v(xdut.pb) v(inn) v(vdd) v(vddc) v(inp) v(clk) v(out) v(src) i(vddc)
tran 1n 192u 0 20n

* measure times follow the deck's timeline for fclk = 1 MHz
let tc = 1u
let ts = 32 * tc
let pre = v(xdut.pb) - v(xdut.pa)
let vid = v(inp) - v(inn)
let nfail = 0
let ntime = 0
let vsup = 1e99
meas tran vsup find v(vdd) at=1u > /dev/null
let vhalf = vsup / 2

* decisions, read 0.9 us after each strobe rises
foreach slot 1 2 3 4
  let tstrobe = $slot * ts + 15 * tc
  let tread = tstrobe + 0.9 * tc
  let tref = tstrobe - 10n
  let tend = tstrobe + 3 * tc
  let tback = tstrobe + 15 * tc
  let vout$slot = 1e99
  meas tran vout$slot find v(out) at=$&tread > /dev/null
  let vbefore$slot = 1e99
  meas tran vbefore$slot find v(inp) at=$&tref > /dev/null
  let vhi$slot = 1e99
  meas tran vhi$slot max v(inp) from=$&tref to=$&tend > /dev/null
  let vlo$slot = 1e99
  meas tran vlo$slot min v(inp) from=$&tref to=$&tend > /dev/null
  let vback$slot = 1e99
  meas tran vback$slot find v(inp) at=$&tback > /dev/null
  let vsrc$slot = 1e99
  meas tran vsrc$slot find v(src) at=$&tback > /dev/null
  let tclk$slot = 1e99
  meas tran tclk$slot when v(clk)=$&vhalf rise=1 from=$&tref > /dev/null
  let vdiff$slot = 1e99
  meas tran vdiff$slot find pre at=$&tref > /dev/null
  let vin$slot = 1e99
  meas tran vin$slot find vid at=$&tref > /dev/null
  let tout$slot = 1e99
  meas tran tout$slot when v(out)=$&vhalf cross=1 from=$&tref > /dev/null
end

* en low
let tstrobe = 5 * ts + 15 * tc
let tread = tstrobe + 0.9 * tc
let voutoff = 1e99
meas tran voutoff find v(out) at=$&tread > /dev/null
let t1 = 5 * ts + 20 * tc
let t2 = 5 * ts + 30 * tc
let iddoff = 1e99
meas tran iddoff avg i(vddc) from=$&t1 to=$&t2 > /dev/null

* tail devices and switch, source to drain while the preamplifier runs
let tmargin = 2 * ts
let sdt = v(vddc) - v(xdut.ts)
let sds = v(xdut.ts) - v(xdut.tail)
let vsdt = 1e99
meas tran vsdt find sdt at=$&tmargin > /dev/null
let vsds = 1e99
meas tran vsds find sds at=$&tmargin > /dev/null
let tail_vsd_mv = vsdt * 1e3
let switch_vsd_mv = vsds * 1e3

foreach m vsdt vsds vdiff1 vdiff2 vin1 vin2 vsup vout1 vout2 vout3 vout4 vbefore1 vbefore2 vbefore3 vbefore4 vhi1 vhi2 vhi3 vhi4 vlo1 vlo2 vlo3 vlo4 vback1 vback2 vback3 vback4 vsrc1 vsrc2 vsrc3 vsrc4 tclk1 tclk2 tclk3 tclk4 voutoff iddoff
  if abs($m) > 1e98
    let nfail = nfail + 1
  end
end

* out crosses only after a right decision
foreach m tout1 tout2 tout3 tout4
  if abs($m) > 1e98
    let ntime = ntime + 1
  end
end

* figures
if nfail = 0
  let ok_plus = vout1 gt vhalf
  let ok_minus = vout2 lt vhalf
  let ok_plus_half = vout3 gt vhalf
  let ok_minus_half = vout4 lt vhalf
  let ok_off = voutoff lt vhalf
* out flips at a slot only while every decision before it was right
  let right1 = ok_plus
  let right2 = ok_minus
  let right3 = ok_plus_half
  let right4 = ok_minus_half
  let resolve = 0
  let kick = 0
  let back = 0
  let chain = 1
  foreach slot 1 2 3 4
    let chain = chain * right$slot
    if ntime = 0
      if chain
        let tr = (tout$slot - tclk$slot) * 1e9
        if tr > resolve
          let resolve = tr
        end
      end
    end
    let up = vhi$slot - vbefore$slot
    let down = vbefore$slot - vlo$slot
    if up > kick
      let kick = up
    end
    if down > kick
      let kick = down
    end
    let off = abs(vback$slot - vsrc$slot) / vsrc$slot
    if off > back
      let back = off
    end
  end
  let gain = (vdiff1 - vdiff2) / (vin1 - vin2)
  let kick_mv = kick * 1e3
  let back_pct = back * 100
  let iq_off_na = -iddoff * 1e9
  echo "ok_plus = $&ok_plus"
  echo "ok_minus = $&ok_minus"
  echo "ok_plus_half = $&ok_plus_half"
  echo "ok_minus_half = $&ok_minus_half"
  echo "ok_off = $&ok_off"
  if ntime = 0
    echo "t_resolve_ns = $&resolve"
  else
    echo "out missed its crossing in $&ntime slots"
  end
  echo "preamp_gain = $&gain"
  echo "tail_vsd_mv = $&tail_vsd_mv"
  echo "switch_vsd_mv = $&switch_vsd_mv"
  echo "kick_mv = $&kick_mv"
  echo "kick_left_pct = $&back_pct"
  echo "iq_off_na = $&iq_off_na"
else
  echo "measures failed: $&nfail"
end
.endc

.end
