burnish powerup bench
*------------------------------------------------------------------------------
* powerup.sp  Power-up and calibration of the whole circuit
*------------------------------------------------------------------------------

* supply ramp
vsupply  vsrc  0     pwl(0 0 {tramp} {vdd})
rsupply  vsrc  vdd   1

* external resistor pin
rext     pin   0  {rext}
cext     pin   0  {cpin}

.param tdelay = 0
.param tmax   = 200n
.include benches/powerup_rig.sp
.end
