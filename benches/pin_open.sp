burnish open pin bench
*------------------------------------------------------------------------------
* pin_open.sp  Power-up with the external resistor missing
*------------------------------------------------------------------------------

* supply ramp
vsupply  vsrc  0     pwl(0 0 {tramp} {vdd})
rsupply  vsrc  vdd   1

* pin with its capacitance and no resistor
cext     pin   0  {cpin}

.param tdelay = 0
.param tmax   = 200n
.include benches/powerup_rig.sp
.end
