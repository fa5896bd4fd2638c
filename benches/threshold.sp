burnish threshold bench: core current at which the start-up lets go
*------------------------------------------------------------------------------
* threshold.sp  Start-up flag thresholds against the core current
*------------------------------------------------------------------------------
* The swept current feeds the core's own M1 diode, whose copy the start-up
* senses. vbp is held at the supply, so the core's mirror is off and the
* injector's pull is taken by the source.
Vdd     vdd    0      {vdd}
Icore   vdd    vbn    0
Vbp     vbp    0      {vdd}
Xcore   vdd    0      vbn  vbp  vcn  0      burnish_core
Xstart  vdd    0      vbn  vbp  ok        burnish_startup
Xwok    ok     0      cparasitic c=20f

* the lowest current that the running core carries, code 127
Xcorem  vdd    0      vbnm vbpm vcnm rtopm  burnish_core
Xstartm vdd    0      vbnm vbpm okm         burnish_startup
Vrtopm  rtopm  rtrimm 0
Xtrimm  vdd    0      rtrimm vdd vdd vdd vdd vdd vdd vdd  burnish_trim
Xwokm   okm    0      cparasitic c=20f

* the core as the FSM holds it while it waits for ok, code 0
Xcorew  vdd    0      vbnw vbpw vcnw rtopw  burnish_core
Xstartw vdd    0      vbnw vbpw okw         burnish_startup
Vrtopw  rtopw  rtrimw 0
Xtrimw  vdd    0      rtrimw 0 0 0 0 0 0 0  burnish_trim
Xwokw   okw    0      cparasitic c=20f

.csparam p_half = {vdd/2}

.control
set num_threads=1

* core at code 127, and its flag
op
let lowest_ua = i(vrtopm) * 1e6
let ok_lowest = v(okm) gt $&p_half
let waiting_ua = i(vrtopw) * 1e6
print lowest_ua ok_lowest waiting_ua
set waiting = $&waiting_ua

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
let wait_margin = $waiting / $rise
echo rise_ua = $rise
print fall_ua hysteresis wait_margin
.endc
.end
