# Design failures

Each note gives what failed, its cause and the fix. Every figure here comes
from the named bench run by `signoff sim` on the schematic netlists, at the
corner's nominal point unless a mismatch sample is named.

## 1 Calibration logic

### 1.1 d_cosim vector order
The first co-simulation of the FSM held the trim code at 0 and never raised
done. d_cosim lists a vector MSB first, so `[clk rst_n ok cmp]` fed the clock
into cmp and held rst_n high. The instance now lists `[cmp ok rst_n clk]` and
`[done strobe en t6 .. t0]`, which matches the wrapper's vectors.

### 1.2 vlnggen library name
vlnggen names its shared library after the first source ending in `.v`. With
SystemVerilog sources only it wrote a library called `.so`. The Makefile
renames it to `build/cosim/burnish_cal.so`.

## 2 Core and start-up

### 2.1 Rnom of 70.7 kOhm and 6 % supply dependence
The first core, with M2's drain on vbp, gave I·R of 70.5 mV and moved 6 %
between 1.08 and 1.32 V. In the kit's NMOS at this current the weak-inversion
current rises by about 45 % between VDS of 0.14 V and 0.6 V, so M1 and M2 did
not see the same drain voltage. The Mc1 and Mc2 cascode now holds M2's drain
near vbn. I·R is 59 mV and the supply dependence 0.5 %.

### 2.2 Start-up draw at fast
The start-up drew 17.6 nA at ff and 70 C against its 10 nA budget. A narrow
0.15/2 NMOS leaked 7 nA, and the narrow 1/200 PMOS sense copy carried more
than its ratio. The inverter NMOS is now a stacked 0.15/10 pair and the copy
is 1/400 from two devices in series, for 6.2 nA.

### 2.3 gmr bench stopped at 0 C
The bench treated ngspice's "Dynamic gmin stepping failed" warning as a
failure, although source stepping then converged. Only a failed source
stepping, an aborted analysis or an error now counts as a failure.

### 2.4 gmr values missing
Vectors made with `let` before a second `op` belong to the earlier plot and
could not be printed later. Each value is now printed right after its `op`.

### 2.5 gm·R drift of 13 % at fast
The gmr row measured 13.3 % at fast (0.28 % at slow, 3.7 % at tt), with gm·R
rising at 70 C. M1, at W/L 20, sat at VGS = VDS = 64 mV (2.2 UT) at ff and
70 C, so its diode was not saturated and the step into vbn saw gds as well
as gm. Three sizes were run on the gmr bench at every corner.

The table gives the unit size (M1, each M2 and the M1 copy in burnish_dist)
against the worst drift.

| Unit | W/L | tt | slow | fast |
|---|---|---|---|---|
| 40/2, 4 fingers | 20 | 3.67 % | 0.28 % | 13.3 % |
| 20/4, 2 fingers | 5 | 0.30 % | 0.09 % | 3.64 % |
| 20/8, 2 fingers | 2.5 | 0.12 % | 0.14 % | 1.45 % |

The unit is now 20/8, which keeps VDS above 4 UT at every corner. Rnom rose
from 59.0 to 67.4 kOhm, and the start-up's sense device and the half-size
bias devices in burnish_dist were scaled with the unit.

## 3 Trim array

### 3.1 Systematic DNL from switch gate current
The first array had the MSB segment on vss and the LSB segment on top. At tt
without mismatch the DNL was 0.66 LSB, with the 63 to 64 step at +0.50 LSB.
The gate tunnelling current of the on switches (about 3 nA for the 128 um LSB
switch at 1.2 V) flowed through every segment below its switch. The order is
now reversed, with the LSB segment and its switch on vss, so each switch's
gate current crosses only segments smaller than its own. DNL fell to
0.035 LSB.

### 3.2 Sweep counters lost
The DNL deck stopped with "&code: no such variable", because every `op` opens
a new plot. The counters are kept in the `const` plot, and each code's plot is
destroyed after use.

## 4 Distribution and comparator

### 4.1 M1 copy at 1.575 uA
The NMOS copy of M1 carried 1.575 uA for a 1 uA core. Its drain sat at 0.79 V
against 0.137 V on vbn, and drain-induced barrier lowering raised its current.
An NMOS cascode, biased by a stack that repeats M1's diode, now holds the
copy's drain near vbn.

### 4.2 Master copy error at fast
The master was 8.8 % above the core current at ff and 70 C, where vbn was
only 64 mV and the copy's drain sat at 0.085 V. Longer cascodes did not help,
because the threshold shift with VDS stays large even at long L. The core
change of section 2.5 raised vbn, and the dist bench now gives a master of
0.997 uA at fast, so the fast corner calibrates at code 84 instead of 102.

### 4.3 Comparator decided one way only
The latch's turn-on kicked the preamplifier outputs by 150 mV through their
400 kOhm loads, which reversed the 9 mV signal. A 1 pF cap_cmim on each
preamplifier output fixed it.

### 4.4 Preamplifier gain at fast
With 560 kOhm loads the gain was 8.6 at fast, because the input pair ran in
triode at 86 mV. The loads are now 480 kOhm and the input pair is twice as
wide, for a gain of 10.4 or more at every corner. After the core change of
section 2.5 the comp bench gives 9.9 at fast, 12.2 at tt and 14.4 at slow,
just under the budget of 10 at fast. Every decision at 0.5 mV is still
correct, so the loads are left as they are.

### 4.5 Comparator draw with en low
The comparator drew 30 nA at fast with en low, through the off tail cascodes
and the minimum-length latch tail. A stacked tail switch and a 0.3 um latch
tail bring it to 21.6 nA at fast and 1.2 nA at tt.

### 4.6 Control-language comparison
In the ngspice control language `let x = a > b` redirects output. The decks
use `gt` and `lt`.

## 5 Powerup bench

### 5.1 Parameters in the control section
The first powerup run measured nothing, because `.param` values such as vref
and rext are not vectors in the control section. The deck passes them with
`.csparam`.

### 5.2 Transient aborted during the supply ramp
At slow, mismatch sample 7, the transient stopped at 4.92 us with "Timestep
too small", while the supply stood at 0.53 V and the core had not started.
The deck still printed a branch error of 0 from the empty vectors. The
maximum step is now 10 ns, with which the same sample runs to the end (code
30, master error −0.03 %). Which device forced the step down was not found.
benches/powerup.py now fails when the record ends before the last
measurement time, so a short transient can no longer give a figure.
