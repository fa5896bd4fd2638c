burnish shorted pin bench
*------------------------------------------------------------------------------
* pin_short.sp  Power-up with the resistor pin shorted to ground
*------------------------------------------------------------------------------

* supply ramp
vsupply  vsrc  0     pwl(0 0 {tramp} {vdd})
rsupply  vsrc  vdd   1

* pin shorted through 1 Ohm
rshort   pin   0  1
cext     pin   0  {cpin}

.param tdelay = 0
.param tmax   = 200n
.include benches/powerup_rig.sp
.end
