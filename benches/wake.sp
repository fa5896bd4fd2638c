burnish wake bench: branches while the replica and comparator wake and power down
*------------------------------------------------------------------------------
* wake.sp  Branch disturbance of a replica and comparator wake-up
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Timeline
*------------------------------------------------------------------------------
* before 0      trim code searched bit by bit on operating points
* 0 to 30 us    en low, as after done
* 30 us         en rises with hold low, as a tracking step wakes them
* 30 to 62 us   up high, the replica raised by one finger
* 61, 77 us     strobes with the replica raised and lowered
* 62 to 78 us   down and every band piece high, the replica lowered
* 78 us         en falls, 48 cycles after the wake as in the FSM
* 150 us        end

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

* trim code, set by the control section
.func bit(code, weight) {floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))}
Vcode   code   0      64
Bt0     t0s    0      v = {vdd} * bit(v(code), 1)
Bt1     t1s    0      v = {vdd} * bit(v(code), 2)
Bt2     t2s    0      v = {vdd} * bit(v(code), 4)
Bt3     t3s    0      v = {vdd} * bit(v(code), 8)
Bt4     t4s    0      v = {vdd} * bit(v(code), 16)
Bt5     t5s    0      v = {vdd} * bit(v(code), 32)
Bt6     t6s    0      v = {vdd} * bit(v(code), 64)

*------------------------------------------------------------------------------
* Distribution, comparator and loads
*------------------------------------------------------------------------------
Xdut    vdd 0 vbn vcn en hold up down band0 band1 band2 band3 pin vpg vcp vpt mret
+       out0 out1 out2 out3 out4 out5 out6 out7 burnish_dist
Vmret   mret   0      0
Xcomp   vdd 0 vpt pin vref clk en cmp  burnish_comp
Vref    vrefs  0      {vref}
Rref    vrefs  vref   1k
Vclk    clks   0      pulse(0 {vdd} 61u 1n 1n 1u 16u)
Rclk    clks   clk    1k

* wire loads
Xwbn    vbn    0      cparasitic c=40f
Xwcn    vcn    0      cparasitic c=40f
Xwpg    vpg    0      cparasitic c=60f
Xwpt    vpt    0      cparasitic c=60f
Xwcp    vcp    0      cparasitic c=60f
Xwpin   pin    0      cparasitic c=50f

* enable through a gate's output impedance, hold low throughout
* Vsearch holds en high for the search's operating points and is set to 0 V
* before the transient.
Ven     enr    ens    pwl(0 0 30u 0 30.1u {vdd} 78u {vdd} 78.1u 0)
Vsearch ens    0      {vdd}
Ren     enr    en     1k
Vhold   hold   0      0

* the band fingers as the FSM's step moves them: up for 32 cycles, down for 16
Vup     upr    0      pwl(0 0 30u 0 30.1u {vdd} 62u {vdd} 62.1u 0)
Rup     upr    up     1k
Vdown   downr  0      pwl(0 0 62u 0 62.1u {vdd} 78u {vdd} 78.1u 0)
Rdown   downr  down   1k

* Every band piece moves with down, the most charge that any code's step
* puts on vpg.
Rband0  downr  band0  1k
Rband1  downr  band1  1k
Rband2  downr  band2  1k
Rband3  downr  band3  1k

* resistor pin
Vsense  pin    pinr   0
Rext    pinr   0      {rext}
Cpin    pin    0      {cpin}

* branch outputs, both ends of the compliance range
Vo0     out0   0      0.3
Vo1     out1   0      {vdd-0.4}
Vo2     out2   0      0.3
Vo3     out3   0      {vdd-0.4}
Vo4     out4   0      0.3
Vo5     out5   0      {vdd-0.4}
Vo6     out6   0      0.3
Vo7     out7   0      {vdd-0.4}

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
.csparam p_vref = {vref}

.control
set num_threads=1
save v(pin) i(vo0) i(vo1)

* search, MSB first, on operating points, as in the dist bench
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
alter vsearch dc = 0

tran 10n 150u 0 20n

* branch 0 and 1 through a 1 us and a 100 ns average, from the en edge on,
* against their level before the wake
let nfail = 0
let wake_pct = 0
let powerdown_pct = 0
let wake_peak_pct = 0
let powerdown_peak_pct = 0
foreach k 0 1
  let iref = 1e99
  meas tran iref avg i(vo$k) from=20u to=29u > /dev/null
  if abs(iref) > 1e98
    let nfail = nfail + 1
  end

  * 1 us windows every 200 ns
  let start = 30u
  while start < 149u
    let iwin = 1e99
    let stop = start + 1u
    meas tran iwin avg i(vo$k) from=$&start to=$&stop > /dev/null
    if abs(iwin) > 1e98
      let nfail = nfail + 1
    else
      let moved = (iwin / iref - 1) * 100
      if start < 77u
        if abs(moved) > abs(wake_pct)
          let wake_pct = moved
        end
      else
        if abs(moved) > abs(powerdown_pct)
          let powerdown_pct = moved
        end
      end
    end
    let start = start + 0.2u
  end

  * 100 ns windows every 50 ns
  let start = 30u
  while start < 149.9u
    let iwin = 1e99
    let stop = start + 100n
    meas tran iwin avg i(vo$k) from=$&start to=$&stop > /dev/null
    if abs(iwin) > 1e98
      let nfail = nfail + 1
    else
      let moved = (iwin / iref - 1) * 100
      if start < 77.9u
        if abs(moved) > abs(wake_peak_pct)
          let wake_peak_pct = moved
        end
      else
        if abs(moved) > abs(powerdown_peak_pct)
          let powerdown_peak_pct = moved
        end
      end
    end
    let start = start + 50n
  end
end

* settled awake against asleep
let iawake = 1e99
meas tran iawake avg i(vo0) from=68u to=77u > /dev/null
let iasleep = 1e99
meas tran iasleep avg i(vo0) from=140u to=149u > /dev/null
let ibefore = 1e99
meas tran ibefore avg i(vo0) from=20u to=29u > /dev/null
foreach m iawake iasleep ibefore
  if abs($m) > 1e98
    let nfail = nfail + 1
  end
end

if nfail > 0
  echo "measures failed: $&nfail"
else
  let awake_pct = (iawake / ibefore - 1) * 100
  let after_pct = (iasleep / ibefore - 1) * 100
  let code = searched
  print code wake_pct powerdown_pct wake_peak_pct powerdown_peak_pct awake_pct after_pct
end
.endc
.end
