burnish core bench: start-up from a supply ramp and from a held-off core
*------------------------------------------------------------------------------
* core.sp  Core, start-up and trim array at code 64
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Ramped copy
*------------------------------------------------------------------------------
Vramp   vsrc   0      pwl(0 0 {tramp} {vdd})
Rramp   vsrc   vdda   10
Xcorea  vdda   0      vbna vbpa vcna rtopa  burnish_core
Xstarta vdda   0      vbna vbpa oka         burnish_startup
Vrtopa  rtopa  rtrima 0
Xtrima  vdda   0      rtrima t0a t1a t2a t3a t4a t5a t6a  burnish_trim
Xba0    t0a    lo     vdda 0  sg13g2_buf_2
Xba1    t1a    lo     vdda 0  sg13g2_buf_2
Xba2    t2a    lo     vdda 0  sg13g2_buf_2
Xba3    t3a    lo     vdda 0  sg13g2_buf_2
Xba4    t4a    lo     vdda 0  sg13g2_buf_2
Xba5    t5a    lo     vdda 0  sg13g2_buf_2
Xba6    t6a    vdda   vdda 0  sg13g2_buf_2

*------------------------------------------------------------------------------
* Held-off copy at a steady supply
*------------------------------------------------------------------------------
* The core is held in its zero-current state (vbp at the supply, vbn at 0) by
* two small devices that let go at 5 us.
Vsteady vdds   0      {vdd}
Xcoreb  vdds   0      vbnb vbpb vcnb rtopb  burnish_core
Xstartb vdds   0      vbnb vbpb okb         burnish_startup
Vrtopb  rtopb  rtrimb 0
Xtrimb  vdds   0      rtrimb t0b t1b t2b t3b t4b t5b t6b  burnish_trim
Xbb0    t0b    lo     vdds 0  sg13g2_buf_2
Xbb1    t1b    lo     vdds 0  sg13g2_buf_2
Xbb2    t2b    lo     vdds 0  sg13g2_buf_2
Xbb3    t3b    lo     vdds 0  sg13g2_buf_2
Xbb4    t4b    lo     vdds 0  sg13g2_buf_2
Xbb5    t5b    lo     vdds 0  sg13g2_buf_2
Xbb6    t6b    vdds   vdds 0  sg13g2_buf_2
Vholdn  hn     0      pwl(0 {vdd} 5u {vdd} 5.01u 0)
Vholdp  hp     0      pwl(0 0 5u 0 5.01u {vdd})
XMhn    vbnb   hn     0    0    sg13_lv_nmos w=1u l=0.5u ng=1
XMhp    vbpb   hp     vdds vdds sg13_lv_pmos w=1u l=0.5u ng=1

Vlo     lo     0      0

* wire loads
Xwbna   vbna   0      cparasitic c=40f
Xwoka   oka    0      cparasitic c=20f
Xwbnb   vbnb   0      cparasitic c=40f
Xwokb   okb    0      cparasitic c=20f

.csparam p_half = {vdd/2}
.csparam p_vdd  = {vdd}

.control
set num_threads=1
save v(oka) v(okb) i(vrtopa) i(vrtopb) i(vramp) i(vsteady)
tran 10n 60u 0 10n

* final currents
meas tran ifina avg i(vrtopa) from=55u to=60u
meas tran ifinb avg i(vrtopb) from=55u to=60u
meas tran isupb avg i(vsteady) from=55u to=60u

* ramped copy
let halfa = 0.5 * ifina
meas tran tstart when i(vrtopa)=halfa rise=1
meas tran toka when v(oka)=$&p_half rise=1

* held-off copy, time to 90 % after the release at 5 us
let ninety = 0.9 * ifinb
meas tran tninety when i(vrtopb)=ninety rise=last
meas tran tokb when v(okb)=$&p_half rise=1

* ok high while the core carries less than a quarter of its final current
let quartera = 0.25 * ifina
let quarterb = 0.25 * ifinb
let earlya = (v(oka) gt $&p_half) * (i(vrtopa) lt quartera)
let earlyb = (v(okb) gt $&p_half) * (i(vrtopb) lt quarterb)
meas tran nearlya max earlya
meas tran nearlyb max earlyb

* figures
let start_us = tstart * 1e6
let ok_us = toka * 1e6
let restart_us = (tninety - 5u) * 1e6
let ok_restart_us = (tokb - 5u) * 1e6
let ok_early = nearlya + nearlyb
let i_core_ua = ifinb * 1e6
let iq_ua = -isupb * 1e6
print start_us ok_us restart_us ok_restart_us ok_early i_core_ua iq_ua
.endc
.end
