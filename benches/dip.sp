burnish supply dip bench
*------------------------------------------------------------------------------
* dip.sp  Supply dip in the middle of the search, reset held high
*------------------------------------------------------------------------------
* The supply falls to 0.3 V in bit 3 of the search and stays there for 10 us,
* which stops the core and takes ok low. The FSM must search again, so the
* readings come 100 us later than in the powerup bench.

* supply ramp and dip
vsupply  vsrc  0     pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+2u} 0.3 {tdip+12u} 0.3 {tdip+14u} {vdd})
rsupply  vsrc  vdd   1
.param tdip = {tramp+80u}

* external resistor pin
rext     pin   0  {rext}
cext     pin   0  {cpin}

.param tdelay = 100u
.param tmax   = 200n
.include benches/powerup_rig.sp
.end
