burnish_comp: clocked offset, inp through Rext and Cpin as in the search
*------------------------------------------------------------------------------
* comp_offset.sp  Comparator offset on a search-timed staircase
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Timeline
*------------------------------------------------------------------------------
* Trials of 16 clock periods. The source steps 0.1 mV at the start of each
* trial, from vref - 2 mV in trial 0 to vref + 2 mV in trial 40, and the
* strobe is high from period 15 to 16, as in the search.

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------
.param tc = {1/fclk}
.param ts = {16*tc}

Vdd     vdd    0      {vdd}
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
Xdut    vdd 0 vpt inp inn clk en out burnish_comp

* wire loads and the next stage
Xwpt    vpt    0      cparasitic c=60f
Xwcp    vcp    0      cparasitic c=60f
Xwinp   inp    0      cparasitic c=100f
Xwinn   inn    0      cparasitic c=100f
Xwout   out    0      cparasitic c=20f

* staircase into the resistor pin
* A ramp less a sawtooth of one step a trial gives flat trials whose edges
* are breakpoints of the pulse source, which a B-source's floor() is not.
Vramp   ramp   0      pwl(0 {vref-2m} {41*ts} {vref+2.1m})
Vsaw    ramp   stair  pulse(0 0.1m 0 {ts-2n} 1n 1n {ts})
Rext    stair  inp    {rext}
Cpin    inp    0      {cpin}

* reference through 1 kOhm
Vref    refs   0      {vref}
Rref    refs   inn    1k

* strobe and enable through 1 kOhm, 1 ns edges
* A mark 2 ns ahead of each strobe brings the solver to the edge in short
* steps. From a long step it crossed most of the edge at once, and the latch
* then read -1.9 mV high.
Vmark   mark   0      pulse(0 1 {15*tc-2n} 1n 1n 1n {ts})
Vclk    clks   0      pulse(0 {vdd} {15*tc} 1n 1n {tc-1n} {ts})
Rclk    clks   clk    1k
Ven     ens    0      {vdd}
Ren     ens    en     1k

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
.param tmax = 1u
.csparam p_vdd  = {vdd}
.csparam p_tc   = {tc}
.csparam p_tmax = {tmax}

.control
set num_threads=1
save v(inp) v(inn) v(out)
let tc = p_tc
let ts = 16 * tc
let tstop = 41 * ts
tran 1n $&tstop 0 $&p_tmax

let vid = v(inp) - v(inn)
let vhalf = p_vdd / 2
let nfail = 0
let first_high = -1
let reversals = 0
let offset_mv = 1e99
let vlast = 1e99

* input just before each strobe, decision 0.9 periods after it
let trial = 0
while trial < 41
  let tstrobe = trial * ts + 15 * tc
  let tin = tstrobe - 10n
  let tread = tstrobe + 0.9 * tc
  let vi = 1e99
  meas tran vi find vid at=$&tin > /dev/null
  let vo = 1e99
  meas tran vo find v(out) at=$&tread > /dev/null
  if abs(vi) > 1e98
    let nfail = nfail + 1
  end
  if abs(vo) > 1e98
    let nfail = nfail + 1
  end
  if first_high < 0
    if vo gt vhalf
      let first_high = trial
      let offset_mv = (vi + vlast) / 2 * 1e3
    end
  else
    if vo lt vhalf
      let reversals = reversals + 1
    end
  end
  let vlast = vi
  let trial = trial + 1
end

* figures
if nfail > 0
  echo "measures failed: $&nfail"
else
  if first_high < 0
    echo "offset above the staircase: no strobe read high"
  else
    if first_high = 0
      echo "offset below the staircase: the first strobe read high"
    else
      if reversals > 0
        echo "decisions fell back to low $&reversals times after the first high"
      else
        echo "offset_mv = $&offset_mv"
      end
    end
  end
end
.endc

.end
