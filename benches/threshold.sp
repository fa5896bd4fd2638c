burnish threshold bench: core current at which the start-up lets go
*------------------------------------------------------------------------------
* threshold.sp  Start-up flag thresholds against the core current
*------------------------------------------------------------------------------
* The swept current feeds the core's own M1 diode, whose copy the start-up
* senses. vbp is held at the supply, so the core's mirror is off and the
* injector's pull is taken by the source. yp2 then floats between two off
* PMOS, and gmin stepping settles it.
Vdd     vdd    0      {vdd}
Icore   vdd    vbn    0
Vbp     vbp    0      {vdd}
Xcore   vdd    0      vbn  vbp  vcn  0      burnish_core
Xstart  vdd    0      vbn  vbp  ok        burnish_startup
Xwok    ok     0      cparasitic c=20f

*------------------------------------------------------------------------------
* Running cores
*------------------------------------------------------------------------------
* Both copies come up from a supply ramp, as the chip does, so the start-up
* sets their state. An operating point may take either state of the core and
* of the flag's hysteresis. The ramp's DC value is 0 V, so the swept core's
* DC analyses see the copies unpowered.
Vddr    vddr   0      pwl(0 0 {tramp} {vdd})

* the core as the FSM holds it while it waits for ok, code 0
Xcorew  vddr   0      vbnw vbpw vcnw rtopw  burnish_core
Xstartw vddr   0      vbnw vbpw okw         burnish_startup
Vrtopw  rtopw  rtrimw 0
Xtrimw  vddr   0      rtrimw 0 0 0 0 0 0 0  burnish_trim
Xwokw   okw    0      cparasitic c=20f

* the lowest current that the running core carries: up at code 0, then 127
Vcode   code   0      pwl(0 0 {tcode} 0 {tcode+100n} {vdd})
Xcorem  vddr   0      vbnm vbpm vcnm rtopm  burnish_core
Xstartm vddr   0      vbnm vbpm okm         burnish_startup
Vrtopm  rtopm  rtrimm 0
Xtrimm  vddr   0      rtrimm code code code code code code code  burnish_trim
Xwokm   okm    0      cparasitic c=20f

.param tcode  = 40u
.param tstop  = 70u
.csparam p_half  = {vdd/2}
.csparam p_twait = {tcode-5u}
.csparam p_tstop = {tstop}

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
set fall = $&fall_ua

* copies from the supply ramp
save i(vrtopw) i(vrtopm) v(okw) v(okm)
tran 100n $&p_tstop 0 1u
meas tran iwait find i(vrtopw) at=$&p_twait
meas tran ilow find i(vrtopm) at=$&p_tstop
meas tran ilow_early find i(vrtopm) at=$&p_twait
meas tran vokm find v(okm) at=$&p_tstop
let waiting_ua = iwait * 1e6
let lowest_ua = ilow * 1e6
let ok_lowest = vokm gt $&p_half
let lowest_start_ua = ilow_early * 1e6

let hysteresis = $rise / $fall
let wait_margin = waiting_ua / $rise
echo rise_ua = $rise
echo fall_ua = $fall
print hysteresis waiting_ua wait_margin lowest_start_ua lowest_ua ok_lowest
.endc
.end
