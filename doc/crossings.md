# Power-up at the corner crossings

## 1 Crossings

The three sign-off corners pair slow MOS with cold, low supply and high
rppd, and fast MOS with hot, high supply and low rppd. The four runs below
take the combinations that those corners leave out. They are defined in
crossings/burnish_crossings.toml and gate nothing.

| Crossing | MOS | Supply | Temperature | rppd, MIM, HBT | Supply ramp |
|---|---|---|---|---|---|
| slow_bcs | ss | 1.08 V | 0 C | bcs | 10 us |
| fast_low | ff | 1.08 V | 70 C | bcs | 10 us |
| fast_wcs | ff | 1.32 V | 70 C | wcs | 10 us |
| tt_ramp1ms | tt | 1.2 V | 27 C | typical | 1 ms |

## 2 Results

Each figure below comes from one run of `make crossings`, which calls
`signoff sim crossings/burnish_crossings.toml powerup` at the four
crossings without mismatch. The core, the start-up and the trim array are
the extracted layouts; the distribution, the comparator and the top-level
wiring are the schematic. The run took 17 minutes on two cores.

| Crossing | Code | Master error | Branch error | start | ok | done | Pin residual at the strobe | iq |
|---|---|---|---|---|---|---|---|---|
| slow_bcs | 50 | 0.27 % | 0.005 % | 15.2 us | 10.8 us | 161.5 us | 0.086 % | 3.55 uA |
| fast_low | 78 | −0.32 % | 0.006 % | 7.6 us | 5.0 us | 161.5 us | 0.193 % | 3.65 uA |
| fast_wcs | 51 | −0.09 % | 0.009 % | 8.0 us | 5.0 us | 161.5 us | 0.097 % | 3.70 uA |
| tt_ramp1ms | 49 | −0.21 % | 0.006 % | 392.0 us | 500.0 us | 1151.5 us | 0.087 % | 3.55 uA |

Times count from the start of the supply ramp. From the 1 ms ramp the core
starts at 392 us, while the supply is near 0.47 V, and done rises 151.5 us
after the end of the ramp, as it does after the 10 us ramp.

Every crossing calibrates, and each master error lies within the 1 %
residual row. One figure misses its budget. At fast_low (fast MOS, 70 C,
1.08 V) the pin's estimated residual at the strobe is 0.19 %, against the
0.1 % that the master error budget allows for pin and core settling. The
master error there is −0.32 %, so the miss stays well inside the
specification's 3 %. It is recorded in the design failures.
