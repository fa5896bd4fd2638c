# Design failures

Each note gives what failed, its cause and the fix. Every figure here comes
from the named bench run by `signoff sim`, at the corner's nominal point
unless a mismatch sample is named. Figures are from the schematic netlists
unless the note names the extracted core, start-up and trim array.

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

### 2.6 Master moved 2.2 % with the supply
At slow, 0 C, with code 29 searched at 1.08 V and held, the master went from
0.991 to 1.013 uA at 1.32 V. Two drains followed the supply: Mp1 against Mp2
in the core (+1.0 %), and the NMOS copy's cascode bias leg, whose drain sat
on vcp (+1.2 %). Each core mirror device now has a wide PMOS on its own gate
above its drain (XMq1, XMq2), which holds both drains near vdd − 0.25 V. Mc3
shields Mc2 from vbp, and in burnish_dist XMnd shields the copy's cascode
from vpg and XMbnc cascodes the bias leg, all from the core's vcn. The supply
bench gives the remaining change per corner in the README.

### 2.7 Start-up that never fired at a steady supply
The start-up's sense node was pulled up by 1/400 of Mp2 and down by 1/80 of
M1, and the injected current flowed through both, so the pull-down won at
every current and ok rose whenever anything flowed. At zero current both
were off and the node floated. From a held-off core at a steady supply, slow
stayed at 1 to 2 nA past 50 us while ok was high. The sense node is now
pulled up by a fixed reference current (two long PMOS with their gates on
vss) and down by a 1/14 copy of M1, so the injector fires whenever the core
is below about 0.4 uA and ok rises only above it. The core bench holds the
core off at a steady supply and releases it. The reference draws 29 nA at
tt (19 nA at slow, 38 nA at fast), above the 10 nA that the architecture
gives the start-up's off-state draw. It flows from vdd to vss beside the
core and not into it, and the quiescent current stays far below its limit,
so it is recorded here and left. Section 2.9 replaced this single
threshold with two.

### 2.8 gm·R bench at slow without a solution
With the self-cascoded core, the separate operating points at ±10 nA
injected into vbn failed to converge at slow. The bench now takes the three
points as one DC sweep, so each starts from the last, and slow gives 0.47 %.

### 2.9 Start-up that held the core at 1.32 V
With the code held from the other supply, the supply bench found ok at
0.32 V at slow and 1.32 V, code 64, with the injector still feeding the core.
The single reference path grows 1.5 times from 1.08 to 1.32 V and falls with
temperature. DC sweeps of the schematic start-up alone at tt, ss and ff, 0,
27 and 70 C and both supply ends put the threshold at 0.32 uA (fast MOS,
70 C, 1.08 V) to 0.94 uA (slow MOS, 0 C, 1.32 V), above the 0.48 uA that the
core carries at code 127 at slow (threshold bench). No single threshold fits between a quarter of nominal and
that current over a 2.9 times spread. The start-up now has hysteresis: a
second reference path, switched off by ok, makes ok rise at 0.28 to 0.73 uA
and lets the injector fire again only below 0.11 to 0.35 uA (threshold bench,
corners tt, slow and fast at 1.08 and 1.32 V, schematic, before the bench
fed the core's own M1). A first try put the
second path's gates on ok, and its channel then held sense near ok during
the supply ramp, so ok rose at 7.5 us at tt with 0.09 uA in the core. The
path now has its switch at the supply end and its lower device's gate on vss.

### 2.10 Threshold bench cores set by an operating point
The threshold bench read the running core at codes 0 and 127 from one
operating point, which reached a solution only through the transient
fallback at slow, 1.32 V, sample 7, and then reported ok low at code 127
(ok_lowest 0). A self-biased core and a flag with hysteresis each have two
solutions at DC, and the operating point picks one of them without regard
to how the chip gets there. The two copies now come up from a supply ramp
in a transient, the second at code 0 until ok has risen and then at code
127, as the search would take it. Their supply is a ramp whose DC value is
0 V, so the DC sweeps of the swept core see them unpowered. Over tt, slow
and fast at both supply ends with 8 samples no run needed the transient
fallback, ok held at code 127 in every run, and the worst wait_margin moved
from 1.909 to 1.920 (slow, 1.32 V, sample 2).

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

### 4.7 Branch kick at done
When en fell at done, the replica's cascode gate was pulled up at once. The
replica's mirror device left saturation within nanoseconds and its gate
charge kicked vpg, which took every branch down to 40 % of its current for
several microseconds after done. The cascode gate is now let go from vcp at
once but pulled up by about 30 nA through two long PMOS, so the replica
current fades over a few microseconds. The FSM also waits 16 clock cycles
after en falls before it raises done, and the powerup bench gives done as
the later of the edge and the branches' settling to 0.1 %.

### 4.8 Comparator tail cascode out of saturation
At slow, 1.08 V and 0 C, the preamplifier's tail cascode had 78 mV across it,
22 mV short of saturation. The tail current only sets the preamplifier's
gain, so the cascode and its enable switches were removed, and the tail
devices now have more than 300 mV of margin at tt.

### 4.9 Latch left half-way by the operating point
The dist bench starts from a DC operating point, which left the comparator's
latch balanced between its states, drawing current from vpg. The bench now
gives one strobe at 10 us, so the latch settles before the first reading.

### 4.10 Replica pair spread above its budget
`make blocks` gives the replica's error against the master a sigma of
0.36 % at tt, 0.40 % at slow and 0.31 % at fast over 8 samples, against the
0.3 % that the master budget gives the pair. Master and replica are 300 um²
each, and 0.3 % would need about 1.8 times that area at slow. Eight samples
fix a sigma only to about ±25 %, and the master row holds with the term
(−0.83 to 1.15 % over 30 samples), so the area is left and the figure is
written down here. The samples' mean, 0.66 to 0.76 %, also lies above the
designed 0.36 % offset by about 2.5 standard errors.

### 4.11 Comparator decisions near its offset
The comp bench decides a ±1 mV and a ±0.5 mV input in turn. In `make
blocks`, fast sample 5 read −1 mV high although its staircase offset is
−0.45 mV, and one sample at each corner read −0.5 mV high after a +0.5 mV
decision. The decision after an opposite one thus carries a memory of a
few tenths of a millivolt, which the staircase (always from below) does not
see. A millivolt is 0.25 % of Vref, so a few tenths of a millivolt stay
inside the comparator's 0.4 % term, and the memory is written down here. The bench first read a resolve time of
49 us for the decision after a wrong one, where out does not flip, and now
reads it only while every decision before it was right.

### 4.12 Comparator bench stopped at fast
After the latch preset of section 5.2, fast samples 3 and 6 of the comp
bench stopped at 69.5 us with "Timestep too small", trouble with node
xcore.mid, during the offset staircase. Sample 3 ran through with the MIM
plate from qb to vdd removed, or with an ideal capacitor in its place, and
still stopped with the offset copy on a supply of its own, so that plate was
the cause (the mechanism inside the kit's cap_cmim was not found). The plate
is removed, and the plate from q to vss alone presets the latch while qb
rises through its pull-up. All 8 fast samples now run, and the slow
power-up at a 20 ns step (nominal and samples 1 and 2 at each supply) runs
to its end.

### 4.13 Replica term and pin residual, three attempts
The replica pair's sigma (0.31 to 0.40 % against 0.3 %) and the step left
on the pin at the strobe (0.17 to 0.28 % against 0.1 %) were taken
together, because larger mirror devices slow the master gate. Each attempt
below was run on the schematic distribution with a step of the trim code
from 64 to 96 (the search's largest step) and read 15 us later, against the
settled pin, in % of Vref. The step test bench first showed that the master
device itself settles to 0.004 % in that time, while the pin is left at
0.22 % at tt, so the pin's own pole (the 5 pF and about 2 pF of comparator
input on 400 kOhm) and the master gate together set the residual.

1. Every mirror device at 42/14 um (588 um², twice the area): the pin was
   left at 0.61 % at tt, because the master gate's time constant grew from
   1.7 to 3.0 us with the doubled branch gates on vpg.
2. Master and replica at 42/14 um, branches left at 30/10 um: the branches
   ran 0.79 to 0.91 % above the master at every corner, because W/L alone
   does not carry the current ratio across two gate lengths.
3. Every mirror device at 42/14 um, with the branch gates parted from vpg
   by a switch while the search runs (hold): the pin was left at 0.15 %
   (tt), 0.03 % (slow) and 0.11 % (fast). The join at the end of the search
   settles the branches to 0.065 to 0.14 % in 16 us and to 0.001 % in
   32 us, so done now waits 32 cycles.
4. The third circuit with the comparator's input pair halved to 160 um²:
   0.072 % (tt), 0.026 % (slow) and 0.063 % (fast), inside the budget.

The third circuit and the halved input pair are built. The figures of the
drawn blocks are in the README (section 3.4).

### 4.14 Gate leakage in the master read at its port
Read at the NMOS copy's source, the master current holds the gate leakage
of every device on vpg as well as the master device's own drain current.
With the 588 um² unit this is 0.21 % of the master at tt and 0.46 % at
fast (schematic operating points against the device's own drain current),
so the branches read 0.1 to 0.5 % below the master at the port while they
copy the master device to 0.003 %. The port is the architecture's master
current, so the rows read it there, and the offset is written down here.

### 4.15 Drawn comparator decided the wrong way
The first drawing of burnish_comp decided +1 mV low at tt: the preamplifier
gave +11 mV, yet the latch drove on high. Every latch net ran out to its own
trunk at the cell's edge, so op carried 56.7 fF against 51.0 fF on on, and q
coupled 12.1 fF into op against 4.8 fF into on. The latch is now routed as
mirror pairs, each twin net on its own half with a riser at the mirrored
place and Metal4 links for the cross-coupling. op and on now carry 12.64
and 12.63 fF, and every decision at tt is right.

### 4.16 Gain of the halved input pair
With the input pair halved (section 4.13) the preamplifier's gain is 9.9 to
10.1 at tt and slow and 9.5 at fast, against the gain of 10 that the plan
asks for, because the smaller pair runs at a higher current density. The
offset sigma over the comparator row's 24 samples is 0.45 mV (0.55 mV at
fast alone), inside the comparator's 0.5 mV share, and every sample lies
inside ±1.5 mV. The three corners draw the same mismatch seeds, so the 24
samples are eight independent draws. The gain is written down here. On the
search-timed offset bench of section 4.17 the sigma is 0.46 mV over the 24
samples and 0.58 mV at fast alone, above the share, while every sample
still lies inside ±1.5 mV. The row offset_sigma prints it at each corner
and gates nothing.

### 4.17 Comparator offset decided at a long time step
The offset row now comes from benches/comp_offset.sp, which drives the
comparator through Rext and Cpin and strobes it 15 cycles after each
0.1 mV step, as the search does. Its first run at tt, with a 1 us maximum
step, printed an offset of −1.94 mV and 18 low decisions after the first
high one. The solver reached the strobe edge from a step of about 600 ns,
and its first step after that breakpoint covered 0.87 ns of the 1 ns edge,
so the latch regenerated from a wrong start. A pulse source now marks a
breakpoint 2 ns ahead of each strobe, and the run gives −0.04183 mV against
−0.04189 mV at a 20 ns step. A low decision after the first high one now
fails the bench. The model's own clocked offset deck showed the same fault
at a 1 us step (section 8.11).

### 4.18 Pin step from the searched code
With the branch reads moved to the searched code, a first dist bench
stepped the code up by 32 from there (28 to 60 at slow). That step is 26 %
of Vref, and 0.105 % of it was left at the strobe, above the 0.1 % budget.
The search never makes that step, because it loads code 64 after the
settling wait. The bench now returns to code 64 after the branch reads,
raises hold 16 us later and steps from 64 to 96 after 16 us more, as the
FSM does, and the residual at slow is 0.027 % again.

## 5 Powerup bench

### 5.1 Parameters in the control section
The first powerup run measured nothing, because `.param` values such as vref
and rext are not vectors in the control section. The deck passes them with
`.csparam`.

### 5.2 Transient aborted during the supply ramp
At slow, mismatch sample 7, the transient stopped at 4.92 us with "Timestep
too small", while the supply stood at 0.53 V and the core had not started.
The deck still printed a branch error of 0 from the empty vectors, so
benches/powerup.py now fails when the record ends before the last
measurement time. A 10 ns maximum step let the run finish, but the cause
was found only later. While the strobe holds the comparator's output latch
in reset, neither input sets it, so the latch rose with the supply at its
balance point and split in about 100 ns once its loop gain passed one
(0.57 V at slow). A 20 ns step across that split did not converge. Two
4 by 4 um MIM plates now pull qb up with the supply and hold q at ground, so
the latch powers up with out low and never crosses its balance point. They
add 0.7 ns to the resolve time. The maximum step is a deck parameter (tmax,
10 ns, now 200 ns, section 5.8).

### 5.3 Branch spike at the done edge
With the flag's own settling check in place, powerup at tt still printed a
6.3 % branch step after done. It is a spike of under a nanosecond at the
edge of the done buffer, where the logic edge couples into the branch
outputs, and it carries some tens of attocoulombs. benches/powerup.py now judges
the branches through a 100 ns running average, as a bias input sees them,
and prints the raw peak beside it (after_done_peak_pct).

### 5.4 Pin residual above its budget at slow and fast
On the extracted core, start-up and trim array, powerup estimates the step
still to come at the worst strobe at 0.087 % of Vref at tt, 0.167 % at slow
and 0.192 % at fast (nominal runs of the main sign-off run), 0.217 % at
worst over its samples (slow sample 6), and 0.193 % at the fast_low
crossing. The budget for pin and core settling is 0.1 %. The worst strobe is
the second trial, a step of about 97 mV. The master current settles there
with a time constant of about 1.2 us (the master gate), and the pin follows
with about 2.3 us (400 kOhm on the 5 pF of the test condition and the pin's
own load). The sixteen cycles a bit are fixed, and the pin pole alone would
leave about 0.04 % after a step of that size, so the master gate must get
faster, which costs the mirror area that the matching budget needs. This is
not fixed. The master row holds with the term, at −0.83 to 1.15 %.

### 5.5 Readings after a second search
The supply dip bench makes the FSM search twice. powerup.py read the first
seven strobes and the first edges of en and done, which belong to the
abandoned search. It now takes the last seven strobes and the last edges
before the reading, and the deck tells it how much later the reading comes
(tdelay in powerup_bench.txt).

### 5.6 Kickback read as pin movement
With the drawn comparator, powerup at tt stopped with "pin at the strobe at
112.51 us does not decay" (0.0263 mV, then 0.0270 mV). The latch's kickback
reaches the pin within a few ns of the strobe edge, inside the last time
step before the strobe's crossing, so the third sample of the decay fit
held part of the kick. The pin is now read 50 ns ahead of each strobe,
which leaves the fitted residual about 2 % larger than at the edge itself.

### 5.7 Operating point through the transient fallback
The sign-off run of commit b33a002 noted that powerup reached its operating
point only through ngspice's transient fallback in six runs at slow
(samples 2 and 3 at both supply ends and at 1.2 V), after gmin and source
stepping had failed. The deck held vref at 0.4 V from time zero, while the
supply and every other node sat at 0 V, so the comparator's input gate was
the only biased terminal of an unpowered circuit and its tunnelling current
fed nodes that nothing else held. The reference now rises with the supply
ramp, as an on-chip reference does, and the operating point of an all-zero
circuit converges at once. The slow corner with 8 samples at both supply
ends then needed no stepping at all.

### 5.8 Time points at every clock edge
A powerup run at tt took about 170 s for 38,000 time points, most of them
within a few nanoseconds of a clock edge. The FSM's d_cosim bridges make
ngspice lower trtol from 7 to 1 for the whole circuit, and the 10 ns
maximum step (section 5.2) added the rest. The rig now sets xtrtol to 7
and the decks a 200 ns maximum step, which gives 11,900 time points and
69 s at tt with every figure of the powerup bench equal to four or five
digits (code 49, master error −0.05631 against −0.05632 %, done at
177.5 us, iq 3.5501 uA). `make fine` reruns the nominal corners at the old
settings.

### 5.9 Ramp at the 200 ns step
With the FSM's new bridges and buffers in the top level, the clean-clone CI
run of commit f6933ef stopped one powerup run (tt, 1.32 V, sample 4) with
"Timestep too small" at 4.76 us, while the supply ramped through the
latch's balance point (section 5.2), and the master and err_clear rows had
no value there. The 200 ns step of section 5.8 had crossed that point in
one step. The rig now holds the step short until the reset is released: a
5 MHz sine on 1 pF, cut at that time, keeps the step at 16 ns or less while
the supply ramps, for 16 % more time points. A pulse train from an
unloaded source was tried first and held nothing, since its breakpoints did
not shorten the step. The five runs of that supply and corner then ran
through with the same figures.

## 6 Layout

### 6.1 Metal1 pad under the minimum area
A gate contact taken up to Metal2 by the via stack alone left a Metal1 pad
under the M1.d minimum area. The core script draws a Metal1 patch of the
minimum area at each such stack.

### 6.2 Neighbouring n-tap cells too close
The nBuLay of two ntap1 PCells placed close together broke NBL.b (1.5 um).
The n-taps of the core keep that distance, and those of the trim array sit
on a 3 um pitch.

### 6.3 Wide-metal spacing check that found nothing
The first version of layout/rules.py checked the wide part of a metal layer
against the whole layer. KLayout's separation check is shielded by the wide
part's own edges, so a 0.21 um gap beside a wide Metal1 line passed. Wide
parts are now checked among themselves and against the rest of the layer
apart, and tests/test_rules.py holds the 0.21 and 0.23 um cases.

### 6.4 Slow operating points on the extracted trim array
With the extracted trim array, one operating point took 3.5 s with ngspice's
default sparse solver against 0.11 s with KLU, because of the array's
coupling capacitors. The sweep values were identical for codes 0 to 5. Every
configuration now sets `klu` in its [spice] options.

### 6.5 Two drawings at once
Two planted layout faults built at the same time stopped one drawing with a
missing `/tmp/bondpad_code_pre.py`. The kit's PCell library writes and
removes fixed file names in the temporary folder while it loads. The drawing
script now loads the library with a temporary folder of its own.

### 6.6 Metal1 sliver at an end dummy of the core mirror
The first interdigitated drawing of the core's PMOS mirror failed M1.a
(Metal1 narrower than 0.16 um) at the right-hand dummy finger. The bar that
tied the dummy's gate to its two yp1 strips ran from the inner strip's right
edge to the outer strip's left edge, so it met the outer strip only along
an edge and left a sliver. The bar tying the right cascode dummy to its tie
column stopped at the column's edge in the same way. Each bar now spans the
outer edges of every shape that it joins.

### 6.7 Comparator drawing against LU.a and M3.d
The first drawing of burnish_comp left input-pair devices more than 20 um
from a well tie (LU.a) and a Metal3 trunk with a single connection under the
minimum area (M3.d). An n-tap row under the pair and trunks of at least
0.5 um fixed both.

### 6.8 A port label moved by a reused name
In the first drawing of burnish_dist, the loop over the dummies' gate
fingers reused the name of the array's centre, which then placed the vdd
label off its rail. LVS reported vdd open and DRC found the stray shapes.
The loop variable was renamed.

### 6.9 Distribution row held by an undrawn comparator
signoff judges a row of an analog configuration on the schematic whenever
any cell of its bench is a schematic. The dist bench loads vpg and the pin
with burnish_comp, so the branch row of signoff/burnish_dist.toml stayed
open until the comparator was drawn as well.

## 7 Calibration logic flow

### 7.1 Unconstrained synchroniser input
OpenROAD's check_setup reported the D pin of the first ok synchroniser
register as unconstrained. A set_max_delay bound alone starts from no
clock. rst_n and ok now also have a zero input delay against clk, which
gives each bound a clocked start.

### 7.2 Zero power at the second corner
With several corners in one OpenROAD session, report_power gave zero power
for every corner after the first once set_power_activity had been used. The
flow script sets the activity again before each report.

### 7.3 Empty reports of a clean route
The first flow script required the routing DRC report and the antenna log to
be non-empty, so a clean route stopped it. Both must now exist, and
flow/fsm_flow.py reads the violation counts from the routing log and checks
them against those reports.

### 7.4 Placement over the core with the tracking mode
The first flow run with the tracking mode stopped in global placement with
4848 um² of cells in the 4768 um² core. The step's saturating ±1 update and
its err compare merge into every trim register's next-state logic, and ABC,
mapping for speed, gave 4258 um² against about 2400 um² before. ABC now maps
for area (every path has hundreds of nanoseconds to spare), which gave
4055 um², and the core grew from 70.1 by 68.0 um to 100.3 by 102.1 um, so
the routed 4405 um² fill 43 % of it.

### 7.5 Comments read as Verilator pragmas
The cosim build stopped twice with BADVLTPRAGMA on the clock gate's
simulation model, because a comment line began with the tool's own name,
which Verilator reads as a pragma. The Makefile had already removed the
old library, so no d_cosim library existed until the line was reworded.

### 7.6 Kit cell models in Icarus
The kit's sg13g2_stdcell.v prints a "sorry: ifnone with an edge-sensitive
path" line for every cell in Icarus, which first read as a failed compile.
The compile succeeds. tb/icarus_run.py keeps the whole log in a file and
drops those lines from any error it raises.

## 8 Error model

### 8.1 Master read with the replica on
The first model took the master current from the sweep with en high, as
the search sees it, and differed from the powerup run by 0.031 pp at tt on
the same code. The master drops by 0.015 to 0.076 % when the replica and
the comparator tail power down, and the row reads it after done. The model
now searches on the replica with en high and reads the master from a second
sweep with en low.

### 8.2 Noise operating point with the sparse solver
.noise needs the sparse solver, and its operating point failed on the nets
of the extracted trim array that have no DC path. The noise deck adds
rshunt of 1 TOhm, which moves the branch current by 3e-5 of its value.

### 8.3 Separate operating points for I(code)
128 separate operating points took 111 s for one sweep. The sweep is now a
DC sweep of one code source decoded into the seven bits, each code starting
from the last one's solution, in about 5 s with the same currents to 1e-7.

### 8.4 Spread at one supply
The first model repeated the search over its seeds only at the corner's own
supply, while the master row runs both ends. It now repeats it on the same
seeds at each supply that the bench sweeps at the corner's temperature, and
prints each supply's spread, bands and shares.

### 8.5 Distribution copies that did not converge
The model's replica term comes from 64 copies of burnish_dist on one core.
With the extracted distribution, the operating point of 32 or more copies
failed through gmin and source stepping, and the transient operating point
that ngspice then took left the replica at 0.12 to 0.30 of the master in
every copy. 16 copies converge, so the copies now run in four decks of 16,
each on a core of its own and with its own mismatch seed.

### 8.6 Whole-circuit seeds in the fault rerun
The 20 whole-circuit mismatch seeds first ran inside the model bench, whose
planted fault (circuit_pin_load) reruns it, so CI would have simulated them
twice, about 40 minutes each. They now run in a spread bench of their own,
which holds the rows of the comparison, while the model bench keeps the
agreement and the noise.

### 8.7 Model mean at slow, 1.08 V
The same comparison at slow, 1.08 V, on the schematic distribution and
comparator (one run, not in CI), put the model's mean 3.26 standard errors
of the transistors' mean above it (0.324 % against 0.083 %, 20 seeds),
while the sigmas agree (ratio 0.82, range 0.730 to 1.260). The model is not
tuned to it, and the missing term has not been found. The two new terms do
not explain it: the pin residual moves the model's mean by under 0.01 pp and
the clocked offset's mean by 0.01 to 0.02 pp, and any sheet spread from 0.5
to 3.2 % leaves the model's mean at 0.31 to 0.34 %. Two terms are untested:
the offset of the comparator as it sits in the circuit (the clocked copies
take their tails from a buffered vpg, and a mean offset near +0.8 mV would
close the gap), and the kit's rppd mismatch draw, which shifts every
resistor by about +1 sigma and which the model leaves out. At slow the replica
copies' operating point also failed for some seeds on a core with its own
mismatch (section 8.9). Neither untested term was the cause: section 8.8
gives it.

### 8.8 Model mean above the transistors' by the branch gates' leakage
The model's mean stayed 2.21 standard errors of the transistors' mean above
it at tt (0.288 % against 0.123 %) after the pin residual and the clocked
offset were added (section 8.7, the first attempt). The model searched on
I(code) from a DC sweep with hold low, where the gate leakage of the eight
branch devices flows through the master device and vpg. In the search hold
parts the branch gates from vpg, so the master device and the replica carry
less of that leakage and the replica more current. The model bench now
reads the replica's settled current with hold high over its current with
hold low at code 64 from the pin-step transient, and the model scales the
swept replica by it (+0.158 % at tt). The model's mean at tt fell to
0.121 %, 0.04 standard errors from the transistors' (spread bench at tt,
commit 2cfbae1), and the model_mean row is met.

### 8.9 Replica copies that did not converge at slow
The 16 extracted distributions of each replica deck shared one core, and at
slow their operating point failed through gmin and source stepping, with
the trim array's rppd driven past its vmax on the way. The copies now take
vbn and vcn from sources at the nominal core's voltages, read in the
master's gm/Id deck, and every group converges at tt, slow and fast. The
replica sigma at tt is 0.213 % on the new decks.

### 8.10 Noise deck at slow on the transient fallback
With the copies mended, the model bench at slow stopped on the noise deck,
whose sparse solver failed gmin and source stepping and reached a state
with 0.31 uA in the branch through the transient fallback. Nodesets from a
KLU operating point alone converged for some bias values and not for
others a microvolt away. The deck now starts from the bias nets of a KLU
operating point of the same circuit, allows 1000 iterations (itl1), and
fails when its branch current differs from the KLU one by more than 0.1 %.
It then converges without stepping at slow.

### 8.11 Clocked offset deck at a long time step
The model's clocked offset deck (16 comparators, 41 trials) took 8.5
minutes at a 50 ns maximum step, most of the model bench. At 1 us it read
low decisions after high ones in two copies, the fault of section 4.17. At
500 ns and at 200 ns every copy's offset equals, within 0.02 uV, the
offset from the 50 ns deck of `make model` at commit b33a002 (tt). At
200 ns the slow corner then stopped with "Timestep too small" at 591 us,
on a strobe edge. A pulse source now marks a breakpoint 2 ns ahead of each
strobe, as in the offset bench, and slow runs through with a mean of
−0.083 mV and a sigma of 0.310 mV, the figures of the 50 ns deck. The
deck runs beside the rest of the block chain, and the model bench at tt
took 4.4 minutes against 10.5, on a machine shared with other runs.

## 9 Tracking mode

### 9.1 Wake-up that reaches the branches
The wake bench holds the searched code with hold low, wakes the replica and
the comparator for 50 us and powers them down again, as a tracking step
would. On the extracted blocks at tt (code 49) branch 0 rose by 11.0 % in
the first microsecond after the wake and fell by 5.3 % after the
power-down (1 us average), against the 0.1 % that the mode allows, and sat
0.04 % higher while they were awake. The replica's mirror device and the
comparator's two tail devices hang on vpg, and their channel charge changes
when the replica's cascode and the tail switch turn on and off. The master
device must supply that charge, so vpg and every branch follow it. The fix
is not built: the replica's mirror device is to conduct all the time, its
cascode current steered between the pin and vss, and the comparator's tail
is to take its gate from a bias leg of its own instead of vpg, so that
neither changes the charge on vpg. Both cost supply current (about 1 uA
for the replica and a quarter of that for the leg). Both are now built,
and in the schematic the wake bench gives −0.006 % and +0.007 % at tt
(section 9.3 for the drawing).

### 9.2 Tracking order that the tests did not check
The model tracks the code from 27 C up to 70 C and, again from 27 C, down
to 0 C. A model with the cold branch reversed (0 C first) passed every test,
because the test held only one temperature below 27 C. The test now holds
10 and 20 C and fails on a reversed order or a wrong start.

### 9.3 Wake-up coupled through the drawn tracks
With the replica steered and the comparator's tail on its own leg, the
schematic moves branch 0 by −0.006 % at the wake and +0.007 % at the
power-down (wake bench, tt). The first drawing moved it by +0.36 % and
−0.24 % (extracted). The tracks of rs, fu and downb ran beside vpg and vbg
and coupled 5 to 10 fF each onto the branch gates. With static tracks put
between them in every channel and among the trunks, the figures were
−0.16 % and +0.16 %. Removing coupling capacitors one group at a time from
the extracted netlist pinned the rest on down and downb. The top track of
the PMOS gate channel was down, 2.3 fF from the vpg track of the lower
mirror row across the n-tap rail. With vpt and vcp at the top of that
channel the drawing gives −0.033 % and +0.031 % (wake bench, tt,
extracted).

### 9.4 Fingers wider than their width
The band fingers were first drawn 0.38 um by 14 um, the replica's length,
for 0.9 % of its 42.15 um. The replica raised and lowered moved by
1.25 % each way (tt, code 49), and with the down finger on, the replica
stood 0.50 % above the master against 0.14 % before. A 0.38 um channel
carries a third more current per width than the 14 um fingers of XMr. At
20 um length the fingers give 0.875 % each, and the replica stands 0.12 %
above the master.

### 9.5 Comparator tail on a short diode
The comparator's tail first took vpt from a diode of 2.5 um by 3.3 um, an
eighth of the tail's W/L at a quarter of a master unit. The preamplifier's
gain fell from 10.0 to 7.0 at tt and from 9.5 to 7.3 at fast (comparator
bench, schematic), and the model's clocked offset deck at fast then saw
one of its 16 comparators decide low, high, low, high over three 0.1 mV
steps at its threshold. The short diode carried its current at a smaller
VSG than 10 um devices of the same W/L. A diode of the tail's length, first
an eighth and then a twelfth of its W/L to allow for the lower VSD, gave
gains of 7.7 and 9.5 at fast, and the twelfth (5 um by 10 um) is built.

### 9.6 Steering switches that leaked into the pin
With NMOS switches steering the replica and the fingers to ground, the
replica stood 1.05 % below the master at fast (dist bench, schematic,
code 77) against 0.11 % below before the mode, and the model's mean master
error at fast rose to 1.09 %. At 70 C on the fast models each off NMOS
switch between a node that feeds the pin and ground passed 1 to 3 nA at
0.4 V, and a longer, narrower one (0.3 um by 4 um) still 1.3 nA. Every
switch that is off while the pin is read is now a PMOS, whose gate sits a
volt above its source, and the replica stands 0.12 % above the master at
fast (dist bench, extracted, code 78). The pin's NMOS switch still leaks
4 nA into the pin while asleep, 1.6 mV across Rext.

### 9.7 Band wider than an LSB at fast
With fingers of 0.38 um by 20 um the tracking bench at fast, vref +3 %,
stopped on code 76 against the fresh search's 74, 1.07 % below target,
and counted 9 wake-ups (CI run of commit 76191ac). A band of ±f holds a
code within one LSB of a fresh search only while f is below one LSB, and it
never lets a step jump over it only while f is above half an LSB. The LSB
is 0.95 % of the current at slow, 0.79 % at tt and 0.63 % at fast (codes
28, 49 and 78), while the narrow fingers carried 0.78, 0.87 and 1.01 %,
0.82 to 1.61 LSB. Fingers of 1.5 um by 100 um carry 0.545, 0.556 and
0.570 % (0.57, 0.70 and 0.91 LSB, operating points on the schematic), and
XMr is 41.90 um so that the replica with its down finger stays half an
LSB over the master.

### 9.8 Search points that failed in the schematic dist bench
The dist bench with `--schematic` at slow (no mismatch) ended on code 6
and then on code 26, against 28 on the extracted blocks. Some of its
operating points had failed gmin and source stepping, and the control
section read the pin of a failed point as a decision. Neither the old nor
the new distribution converges there on the schematic trim array. Every
run on the extracted blocks (the dist configuration's 8 samples and CI's
nominal runs) converged. The fix is not built: the bench's search should
fail when an operating point does not converge, as the scripted benches
do.


## 10 Tracking band

### 10.1 Band table that the simulators could not read
The first band table was a `case inside` on ranges of the trim code.
Verilator and Yosys's slang refused its range items, and Icarus 13 reads no
`case inside` at all. rtl/burnish_band.py now writes an if chain on the
last code of each range, which all three read without a warning.

### 10.2 Fingers in series that settled for hundreds of microseconds
The first coded band built every finger from units of 1.5u/100u, with the
small pieces as stacks of 2, 4 and 8 units in series, so that each piece
kept the unit's ratio at every corner. The inner nodes of a stack carry
the gate capacitance of the devices beside them, so a step of vpg reached
the stack's output only after hundreds of microseconds: 16 us after a
15 % step of the master, an 8-unit stack carried 13 % less than it settles
to (transient beside the replica, tt). Every trial of the search moves
vpg, so the search read the pieces late, and the whole circuit searched
code 48 where the model found 49 (model agreement 0.93 pp, model bench at
tt on the extracted blocks). The pin's residual at the strobe had grown
from 0.28 to 1.81 %. Every piece is now one device of 100 um length, which
settles within a bit, and the residual is 0.28 % again. Narrow devices carry
more than their width's share, and more at fast than at slow (0.2 um:
0.069 % at slow, 0.123 % at fast), so the FSM's table weighs each piece by
its simulated share at tt and makes the band 1.25 nominal steps wide.

### 10.3 Drain tracks under the next row of fingers
The first drawing of the finger block ran each stack's drain track on
Metal2 1.2 um under the next row's fingers, whose gate poly is vpg. q0 and
fu coupled 5.8 and 3.8 fF onto vpg, and a wake moved branch 0 by +0.216 %
(wake bench, tt, extracted distribution) against +0.008 % on the
schematic. A vdd track now lies on each side of a row's drain tracks, and
the couplings fell to 0.5 and 0.7 fF. With the single fingers the wake
bench reads +0.047 % at the wake and −0.051 % at the power-down (1 us
average), and 0.23 % through a 100 ns average.

### 10.4 Replica drawn at its old width
XMr went from 41.90 to 41.58 um in the netlist while the drawing kept
41.90 um, and LVS matched the two within its 1 % size tolerance. The model
bench's 64 extracted copies read the replica 0.78 % over the master
instead of 0.16 %. The drawing now takes XMr's width and every finger's
from spice/burnish_dist.spice.

### 10.5 NMOS row out of a tie's reach
The band inverters added eight tracks to the NMOS row's channels, which
moved its devices to just over 20 um from the lower tie rail and further
from the upper one, and layout/rules.py found eight LU.b violations. Tie
columns now stand among the devices, before XMn, XMbn, XMtn, XMsp, XMk0n
and XMhn. The first columns ended short of the rails and left Metal1
notches under 0.18 um (M1.b), so their Metal1 now runs over the rails.

## 11 CI time

Each note gives a clean-clone CI run that was too slow or failed, its
cause and the change that followed. The README gives the last run.

### 11.1 Whole-circuit decks at a 10 ns step
The CI runs of commits b33a002 and 22471f4 took 4,380 and 4,821 s (73 and
80 minutes). In the later one the main configuration's rows took 4,110 s
and the comparator configuration 2,464 s. Four changes brought CI to 34
minutes, each with the same figures from the same circuit and extraction
at the same corners, samples and faults.

1. The whole-circuit decks run at a 200 ns maximum step instead of 10 ns,
   and set xtrtol to 7, the default trtol that ngspice lowers to 1 for a
   circuit with XSPICE bridges. A powerup run at tt fell from 170 s to
   69 s with every figure equal to four or five digits, and the slow
   corner's 16 samples moved by at most 0.001 pp (5.8).
2. The model's clocked offset deck runs at a 200 ns step beside the other
   block decks, with the same offsets to 0.02 uV, which brought the model
   bench from about 10.5 to about 5 minutes (8.11). It runs three times in
   CI: the model and spread benches and the pin-load fault.
3. The comparator's offset row comes from the search-timed offset bench
   (design review, R25), one comparator and 41 trials at up to a 1 us step
   with a breakpoint ahead of each strobe, so the comparator configuration
   fell from 2,464 to 477 s.
4. The spread bench, the longest single run, was the last bench that
   signoff started, at 1,201 s, and its rows now come first among the
   project's own rows of signoff/burnish.toml. A second clean-clone run, of
   commit ebd8828, gave every figure of the first and took 2,058 s: the
   spread bench started at 812 s, but beside the other rows and its own
   four workers it took 852 s instead of 505 s, and the main
   configuration's rows ended at 1,684 s against 1,710 s. The eight cores
   are busy for most of the run, so the order gains almost nothing, and
   less work, not another order, is what would shorten CI further.

### 11.2 A ramp that stopped the transient
After the tracking mode's FSM, model and wake bench were added, the
clean-clone run of commit f6933ef failed: one powerup run (tt, 1.32 V,
sample 4) stopped with "Timestep too small" in the supply ramp, where the
comparator's latch splits from its balance point (5.9). The powerup rig,
and the tracking bench after it, hold the step near 16 ns until the reset
is released, for 16 % more time points. The clean-clone run of commit
e6fd1ba was then green in 2,308 s (38 minutes). The operating points of
the powerup and threshold benches also converge without ngspice's
transient fallback (2.10 and 5.7), which the threshold bench pays for with
a transient of its own (22 s a run).

### 11.3 The first tracking bench
The tracking bench added six whole-circuit transients of 1.15 ms, about
10 minutes each, which lengthened CI by about 6 minutes against the 2,308 s
of commit e6fd1ba. The first clean-clone run of the mode's analog side, at
commit 76191ac, took 2,672 s and failed on one row: with the first, narrow
fingers the tracking bench at fast, vref +3 %, counted 9 wake-ups (9.7).
The clean-clone runs of eb98c73 and d5ad323 were green in 2,671 and
2,803 s on one machine, and the same CI took 6,569 s on another machine of
the same kind, with a powerup run at 291 s against 109 s.
