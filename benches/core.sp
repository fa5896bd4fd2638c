*------------------------------------------------------------------------------
* core.sp  Core and start-up from a supply ramp
*------------------------------------------------------------------------------

* supply
Vsup   vsrc  0     pwl(0 0 {tramp} {vdd})
Rsup   vsrc  vdd   10
Vcore  vdd   vddc  0
Vstart vdd   vdds  0

* blocks
Xcore  vddc  0  vbn  vbp  rtop  burnish_core
Xstart vdds  0  vbns vbps ok    burnish_startup
Vinjn  vbn   vbns  0
Vinjp  vbp   vbps  0

* bench resistor of Rnom, rppd 2 um by 520 um
Vrtop  rtop  rbot  0
XRnom  rbot  0  0  rppd w=2u l=520u

.control
set num_threads=1
save v(ok) v(vdd) i(Vrtop) i(Vcore) i(Vstart) i(Vinjn) i(Vinjp)
tran 10n 60u
meas tran start_s   when i(Vrtop)=0.5u rise=1
meas tran ok_s      when v(ok)={vdd/2} rise=1
meas tran i_core    avg i(Vrtop)  from=55u to=60u
meas tran i_supply  avg i(Vcore)  from=55u to=60u
meas tran i_startup avg i(Vstart) from=55u to=60u
meas tran i_injn    avg i(Vinjn)  from=55u to=60u
meas tran i_injp    avg i(Vinjp)  from=55u to=60u
let start_us  = start_s*1e6
let ok_us     = ok_s*1e6
let i_core_ua = i_core*1e6
let iq_ua     = (i_supply+i_startup)*1e6
let inject_na = (abs(i_injn)+abs(i_injp))*1e9
print start_us ok_us i_core_ua iq_ua inject_na
.endc
.end
