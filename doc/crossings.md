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

The three crossings with a 10 us ramp come from `signoff sim
crossings/burnish_crossings.toml powerup --corner slow_bcs,fast_low,fast_wcs`
at commit 81f7876, the circuit of ad6849d with the coded tracking band.
The 1 ms ramp's run on that circuit had not ended when this page was
written, so its row still comes from `make crossings` at commit 0c85b33,
the circuit of eb98c73 before the coded band. No crossing was run without
mismatch in any other way. All five analog blocks are the extracted
layouts; the kit's buffer cells and the top-level wiring are the
schematic.

| Crossing | Code | Master error | Branch error | start | ok | done | Pin residual at the strobe | iq |
|---|---|---|---|---|---|---|---|---|
| slow_bcs | 50 | 0.34 % | 0.13 % | 10.2 us | 10.7 us | 177.5 us | 0.062 % | 4.72 uA |
| fast_low | 78 | 0.04 % | 0.46 % | 4.3 us | 5.0 us | 177.5 us | 0.088 % | 4.92 uA |
| fast_wcs | 51 | 0.25 % | 0.45 % | 3.8 us | 5.0 us | 177.5 us | 0.064 % | 4.98 uA |
| tt_ramp1ms (commit 0c85b33) | 49 | −0.06 % | 0.21 % | 374.1 us | 500.0 us | 1167.5 us | 0.048 % | 4.73 uA |

Times count from the start of the supply ramp. From the 1 ms ramp the core
starts at 374 us, while the supply is near 0.45 V, and done rises 167.5 us
after the end of the ramp, as it does after the 10 us ramp. The branch
error is read at the port of the master, which also counts the gate
leakage of every device on vpg (README, section 3.2).

Every crossing calibrates with err low, each master error lies within the
1 % residual row, and each pin residual at the strobe lies inside the
0.1 % that the master error budget allows for settling. fast_low, whose
residual was 0.19 % with the branch gates joined to vpg during the search,
now settles to 0.088 %.
