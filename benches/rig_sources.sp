*------------------------------------------------------------------------------
* rig_sources.sp  Reset, clock and branch sources of the whole-circuit decks
*------------------------------------------------------------------------------
* Included by powerup_rig.sp and tracking.sp, which give the second reset
* trestart and the output swap tswap. An event after a deck's end never
* happens.

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* chip power-on reset, released 5 us after the ramp, and a second reset of
* 5 us at trestart
vrst     rst_src  0  pwl(0 0 {tramp+5u} 0 {tramp+5.1u} {vdd}
+                        {trestart} {vdd} {trestart+0.1u} 0 {trestart+5.1u} 0 {trestart+5.2u} {vdd})
rrst     rst_src  rst_n  1k

* clock
vclk     clk_src  0  pulse(0 {vdd} {0.5/fclk} 5n 5n {0.5/fclk-5n} {1/fclk})
rclk     clk_src  clk  1k

* step limiter until the reset is released
* A 5 MHz sine on 1 pF holds the time step near 10 ns while the supply
* ramps, where the comparator's latch splits from its balance point and a
* 200 ns step has stopped the transient. A pulse source's own breakpoints
* do not hold the step when nothing it drives changes.
bmark    mark     0  v = (time < {tramp+5u}) * sin(6.2831853 * time / 200n)
cmark    mark     0  1p

* branch outputs
* Each output rises with the supply to 0.3 V or vdd - 0.4 V, so no drain
* junction is forward biased, holds that level through the calibration and
* the first reading, and is swapped at tswap.
vout0    out0  0  pwl(0 0 {tramp} 0.3        {tswap} 0.3        {tswap+1u} {vdd-0.4})
vout1    out1  0  pwl(0 0 {tramp} {vdd-0.4}  {tswap} {vdd-0.4}  {tswap+1u} 0.3)
vout2    out2  0  pwl(0 0 {tramp} 0.3        {tswap} 0.3        {tswap+1u} {vdd-0.4})
vout3    out3  0  pwl(0 0 {tramp} {vdd-0.4}  {tswap} {vdd-0.4}  {tswap+1u} 0.3)
vout4    out4  0  pwl(0 0 {tramp} 0.3        {tswap} 0.3        {tswap+1u} {vdd-0.4})
vout5    out5  0  pwl(0 0 {tramp} {vdd-0.4}  {tswap} {vdd-0.4}  {tswap+1u} 0.3)
vout6    out6  0  pwl(0 0 {tramp} 0.3        {tswap} 0.3        {tswap+1u} {vdd-0.4})
vout7    out7  0  pwl(0 0 {tramp} {vdd-0.4}  {tswap} {vdd-0.4}  {tswap+1u} 0.3)
