burnish threshold bench: core current at which the start-up lets go
*------------------------------------------------------------------------------
* threshold.sp  Start-up flag thresholds against the core current
*------------------------------------------------------------------------------
* The swept current feeds a diode of M1's size in burnish_core, which is what
* the start-up's sense device copies. vbp is held a diode drop below the
* supply, so the injector's pull is taken by the source.
Vdd     vdd    0      {vdd}
Icore   vdd    vbn    0
XM1     vbn    vbn    0    0    sg13_lv_nmos w=20u l=8u ng=2
Vbp     vbp    0      {vdd-0.55}
Xstart  vdd    0      vbn  vbp  ok  burnish_startup
Xwok    ok     0      cparasitic c=20f

.csparam p_half = {vdd/2}

.control
set num_threads=1

* ok rising, core current swept up
dc Icore 0 1.2u 2n
meas dc irise when v(ok)=$&p_half rise=1
let rise_ua = irise * 1e6
set rise = $&rise_ua

* ok falling, core current swept down
dc Icore 1.2u 0 -2n
meas dc ifall when v(ok)=$&p_half fall=1

let fall_ua = ifall * 1e6
let hysteresis = $rise / fall_ua
echo rise_ua = $rise
print fall_ua hysteresis
.endc
.end
