==============================
burnish design review findings
==============================

1 Result
========

The architecture was reviewed against the specification before any circuit
was designed. Each finding below was shown with a failing case, and the plan
was changed to remove it. No limit of the specification was changed. The
table gives the failing case, its severity, the fix and the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Branch and replica mirrors of 40 to 60 um² at gm/Id of 14 to 20 /V
       give a branch-to-master sigma of about 0.66 %, so the branch row at
       slow, 1.08 V and 0 C fails with about 40 % odds, and the replica term
       of the master budget grows to 2.0 %.
     - high
     - Matching is taken from area. Branch devices are at least 160 um²,
       master and replica devices at least 290 um².
     - Rows ``branch`` (slow, 8 seeds) and ``master`` (every corner, both
       supplies, 5 seeds) of the powerup bench.
   * - R2
     - With 0.5 um wide rppd units (2.7 % sigma) the 63 to 64 carry has a
       sigma of 0.31 LSB, and unscaled switch resistance adds up to 0.3 LSB,
       so the DNL row fails with about 95 % odds.
     - high
     - Units are at least 2 um by 4 um. Each bypass switch has an on
       resistance proportional to its segment, so it cancels from every step.
     - Rows ``trim_dnl`` and ``trim_monotonic`` (10 seeds at every corner),
       on the extracted array once it is drawn.
   * - R3
     - A MIM filter on the master gate that reaches 100 Hz (about 25 nF)
       leaves the replica only 1 % settled 15 us after a trim step, so the
       search runs to code 0 or 127. A smaller filter does nothing in the
       noise band.
     - high
     - No filter on the master gate. A noise filter may only go on the branch
       gates and must be shorted until done.
     - Powerup bench at every corner (rows ``master``, ``function_tt``,
       ``function_corners``), noise row from ``.noise``.
   * - R4
     - The settling budget at the strobe counted only the 2 us pin pole. The
       large mirrors add about 1.3 us on the master gate, and a first trial
       from code 0 is a 45 % step at the fast corner.
     - medium
     - The master gate stays below 30 pF, the budget uses both poles, and the
       code is held at 64 while waiting so that the first trial makes no
       step.
     - The powerup bench prints the pin's change over the 2 us before each
       strobe (``pin_settle_mv``).
   * - R5
     - A gm·R bench that reads gm of M1 by device name finds no vector in the
       extracted core, whose devices are renumbered.
     - high
     - gm and R are taken from port voltages and injected currents only.
     - Row ``gmr`` on the schematic now, and on the extracted core once drawn.
   * - R6
     - A model bench that runs block benches and the model alone has no
       transistor figure to compare with. One code of difference is already
       0.79 percentage points.
     - high
     - The model bench also runs the typical powerup deck, and the model
       repeats the SAR on the simulated I(code), so both land on one code.
     - Row ``model_agreement``. The model bench (benches/model.py) runs the
       powerup deck at the corner and the model on I(code) of the same
       blocks. Both land on code 49 at tt, 28 at slow and 78 at fast, and
       the errors agree within 0.0002 pp (``make model``).
   * - R7
     - The body effect of M2 lowers I·R to about 2.2 UT, so a drawn 70 kOhm
       puts the slow corner at codes 3 to 13, where one LSB is 1.1 to 1.3 %.
     - medium
     - Rnom is the resistance that gives 1 uA at tt and 27 C in simulation,
       and the code is printed at every corner.
     - The powerup bench prints ``code``. The README lists it per corner.
   * - R8
     - About 41 whole-circuit transients at a 1 ns step take 65 to 90
       minutes, past 120 with a planted fault on the master row.
     - medium
     - The step is at most 20 ns with the clock edges as breakpoints, the
       Verilator model is built once by make, and planted circuit faults go
       on the short rows.
     - CI run time, recorded in the README (not a gate).

2 Review of the first circuit
=============================

The first whole circuit was read as netlists and waveforms of its sign-off
run, and again through one operating point at slow and a start-up from the
zero-current state. Its rows held on the schematic. The ten findings below
were worked on the schematic before the core, the start-up and the trim
array were drawn. Two terms of the master budget remain above their shares
(R17 and R18) and are written down with their figures. No limit was
changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - done rose while the bias still moved. When en fell, the replica and
       the comparator tail powered down, every branch dropped to 0.06 to
       0.66 of its current for about 0.8 us, and the branches were within
       0.1 % only 7.5 to 8.4 us after done.
     - medium
     - The replica's cascode gate is pulled up slowly, and the FSM powers
       the replica and comparator down 16 cycles before done. done_us is
       the later of the done edge and the branches' settling to 0.1 %.
     - powerup prints ``done_edge_us``, ``settle_us``, ``kick_pct`` and
       ``after_done_pct`` (100 ns average) beside ``after_done_peak_pct``;
       tests in tests/test_powerup.py; rows ``done`` and ``startup``.
   * - R10
     - Quantisation was one-sided, so the master lay in [0, +1 LSB) of
       target and the 1 % stretch row failed at low codes with mismatch.
     - medium
     - The replica is half an LSB (0.36 % at code 64) wider than the
       master, so the master lands within about half an LSB of target.
     - Rows ``master`` and ``residual`` at every corner.
   * - R11
     - The block benches held stand-in copies of M1 and of Rnom, and a
       stale copy once gave a comparator gain of 6.8.
     - low
     - benches/core.sp, dist.sp and comp.sp instantiate burnish_core and
       burnish_trim at a fixed code. Rnom and the unit are written once, in
       spice/burnish_trim.py.
     - ``make blocks``: core, dist and comp at tt, slow and fast with 8
       samples.
   * - R12
     - "Timestep too small" near vdd = 0.53 V in the supply ramp (slow,
       sample 7, 20 ns step) was cured by a 10 ns step, not at its cause.
     - medium
     - The cause was the comparator's output latch, held in reset while the
       supply ramped, rising at its balance point and splitting in about
       100 ns. Two 4 by 4 um MIM plates preset it, so it powers up with out
       low. The maximum step is a deck parameter.
     - powerup at slow, 8 samples, at the benches' 200 ns maximum step
       (every CI run), and ``make fine`` at a 10 ns step.
   * - R13
     - With the code held, the master moved +2.2 % from 1.08 to 1.32 V at
       slow.
     - high
     - The core mirror is self-cascoded and its drains are levelled, and
       the NMOS copy and the cascode bias leg in burnish_dist are cascoded.
     - Supply bench at tt, slow and fast (+0.27 %, +0.46 % and +0.32 % on
       the extracted core, start-up and trim array).
   * - R14
     - The start-up did not fire from a dead core at a steady supply, and
       ok rose whenever any current flowed.
     - high
     - The sensed core current is compared with a reference current, with
       hysteresis: ok rises at 0.27 to 0.78 uA and the injector fires again
       below 0.10 to 0.38 uA, over both supply ends, the three corners and
       8 samples, while the core carries at least 0.476 uA at code 127.
     - Row ``startup`` of signoff/burnish_startup.toml (core bench, ramped
       and held-off copies, ``ok_early``) and the threshold bench at both
       supply ends.
   * - R15
     - The branch row never read VDD − 0.4 V, because the outputs reached
       their levels only at 205 us.
     - medium
     - The outputs reach 0.3 V and VDD − 0.4 V with the supply ramp and
       hold them until the swap.
     - Row ``branch`` (slow, 8 samples).
   * - R16
     - The comparator's tail cascode was out of saturation at slow, 1.08 V,
       0 C.
     - low
     - The tail cascode was removed. The tail device keeps 178 mV of
       saturation margin at slow (341 mV at tt, 508 mV at fast).
     - comp bench at every corner (``tail_margin_mv``).
   * - R17
     - The pin still moved 0.78 mV in the 2 us before a strobe at slow,
       about 0.2 % left against the 0.1 % budget.
     - low
     - Taken with R18. The branch gates are parted from vpg during the
       search (hold), and the comparator's input pair, which put about
       2 pF on the pin, is halved. The step left at the strobe after the
       search's largest step is inside the budget at every corner
       (doc/failures.md, 4.13).
     - powerup (``pin_residual_pct``, with tests of the estimate) and the
       dist bench (``pin_residual_pct``, a step from code 64 to 96).
   * - R18
     - A 21-sample run at slow gave the master a sigma of 0.58 % against
       0.42 % from the budget.
     - medium
     - Master, replica and branches are 588 um² each (twice the area),
       which brings the replica pair's sigma to 0.15 to 0.20 % against its
       0.3 %. The comparator offset sigma is 0.46 mV over 24 samples on
       the search-timed bench (R25), inside its 0.5 mV, and 0.58 mV at
       fast alone.
     - dist bench with 8 samples at every corner (``replica_err_pct``),
       row ``offset`` of signoff/burnish_comp.toml, and the model's spread
       against 20 whole-circuit samples (R21).

3 Review of the whole circuit as built
======================================

The circuit that first met every row of the specification, with the core,
the start-up and the trim array drawn, was read as netlists, RTL and
benches, and run in cases that its benches did not hold. Four findings
were mended before the distribution and the comparator were drawn. No
limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The FSM read ok only while it waited. A core lost in the middle of
       the search (a supply dip that the chip's reset misses) took a wrong
       decision that the search never revisited: one wrong bit 5 at tt
       ends 16.8 % high, with done raised.
     - medium
     - ok low on two consecutive clock samples after the wait sends the
       FSM back to the wait with code 0, en high, hold, done and err low,
       and it searches again. A one-cycle glitch is ignored.
     - FSM bench (ok low for five cycles inside bit 3, in a strobe cycle of
       bit 1 and after done, each expecting one restart and the right
       code; one-cycle dips expecting none), and row ``dip_master`` of
       signoff/burnish.toml (supply to 0.3 V for 10 us inside bit 3, reset
       held high, at tt, slow and fast).
   * - R20
     - A missing or shorted resistor ended on code 127 or 0 (−42 % and
       +79 % at tt) with done high and nothing to tell, and powerup.py
       failed on the shorted record instead of reporting it.
     - medium
     - err rises with done when the search ends on code 0 or 127, and
       leaves the top level as a port. powerup.py reports err and the code
       for every record, and leaves the pin figures out of a record with
       err high.
     - FSM bench (both ends of the range and every threshold), rows
       ``pin_open_err`` and ``pin_short_err`` (whole circuit at tt, err 1
       with done) and ``err_clear`` (err 0 in every run of the master
       row).
   * - R21
     - The model agreement was near zero by construction, and the model's
       spread had not been held against the transistors'. At slow, 1.08 V
       its mean differed from 21 transistor samples by 2.4 standard
       errors.
     - low
     - The model gains the pin's residual at each strobe and the
       comparator's offset from a clocked transient. The model bench runs
       20 whole-circuit mismatch samples at its corner and compares their
       mean and sigma with the model's.
     - rows ``model_mean`` (difference of the means within 2 standard
       errors) and ``model_sigma`` (sigma ratio inside its 90 %
       chi-square range for 20 samples) at tt; the same comparison at
       slow, 1.08 V, in doc/datasheet.md, section 6.
   * - R22
     - ok rose at slow MOS, 1.32 V, 0 C only through the injector's
       overshoot: the rising threshold reached 0.753 uA while the waiting
       core carried 0.711 to 0.729 uA at code 64.
     - low
     - The FSM holds code 0 while it waits and loads code 64 on the way to
       the settling wait.
     - row ``wait_margin`` (threshold bench, the waiting core's current
       over the rising threshold, at least 1.2 at every corner, both
       supply ends and 8 samples).

4 Review of the drawn analog path
=================================

The circuit with all five analog blocks drawn and extracted was read as
netlists, RTL, benches and model, and run in cases that its benches do not
hold. Six findings came out of it, and all six are mended below. The
model's mean meets its row. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The model searched on I(code) from a DC sweep with the branch gates
       joined to vpg, while the chip searches with them held. The branch
       devices' gate leakage then ran through the master device in the
       model and not in the search, so the model's mean sat 2.21 standard
       errors of the transistors' mean above it at tt.
     - medium
     - The model bench reads the replica's settled current with hold high
       over its current with hold low at code 64, in the pin-step
       transient, and the model scales the swept replica by that factor.
       The bench prints it (``replica_hold_pct``), and the replica copies'
       mean with it (``replica_mean_held_pct``).
     - rows ``model_mean`` and ``model_sigma`` (spread bench at tt), and
       the same comparison at slow, 1.08 V, in doc/datasheet.md,
       section 6.
   * - R24
     - The datasheet's calibration and spread sections held figures of the
       previous circuit, and its slow comparison cited a run that the
       history does not hold.
     - medium
     - Sections 5 to 10 and their plots are made again from runs of the
       drawn circuit at a commit that the datasheet names.
     - doc/datasheet.md, sections 5 to 10.
   * - R28
     - The model bench stopped at slow: its replica copies, 16 extracted
       distributions on one core, failed their operating point through
       gmin and source stepping, and after that the noise deck's sparse
       solver reached a state with a third of the branch current through
       the transient fallback.
     - medium
     - The copies take vbn and vcn from sources at the nominal core's
       voltages. The noise deck starts from the bias nets of a KLU
       operating point of the same circuit with 1000 iterations allowed,
       and fails when its branch current differs from that point's by more
       than 0.1 %.
     - the model bench at tt, slow and fast, each ending with figures
       (doc/datasheet.md, section 6).
   * - R25
     - The comparator's offset row read a copy fed through 1 kOhm with a
       0.1 mV step and a strobe every clock period. Only 65 % of a step
       had reached the preamplifier's outputs at the strobe, and 12 % of
       the previous strobe's kick remained.
     - low
     - benches/comp_offset.sp drives the comparator through Rext and Cpin
       with a staircase of 0.1 mV steps, one every 16 cycles, and strobes
       it 15 cycles after each step, as the search does. A low decision
       after the first high one fails the bench. Two stretch rows print
       the samples' mean and sigma at each corner. The offset copy is
       gone from the comparator bench.
     - rows ``offset``, ``offset_mean`` and ``offset_sigma`` of
       signoff/burnish_comp.toml, 8 samples at tt, slow and fast.
   * - R26
     - The distribution configuration read the branches at code 64,
       0.69 to 0.73 uA at slow against the calibrated 1 uA, so the 0.4 V
       compliance case was easier than in use.
     - low
     - The dist bench searches the code on operating points before its
       transient, from the top bit down, keeping a bit while the pin lies
       above Vref as the FSM does, and each sample reads its branches at
       its own code (``code``: 28 at slow, 49 at tt, 78 at fast, those of
       the whole-circuit power-up). The pin step stays the search's
       largest, from code 64 to 96, after a return to 64 and hold.
     - row ``branch`` of signoff/burnish_dist.toml (slow, 8 samples):
       0.501 % at worst (slow sample 8) against 0.537 % at code 64, on
       codes 25 to 29.
   * - R27
     - The model's pin-step deck kept its own copy of the top level's
       wire loads, so the planted 50 pF pin load moved the transistors'
       code and left the model on code 49.
     - low
     - The deck takes the loads of pin, vpg, vcp, vbn and vcn from
       spice/burnish.spice and fails when one is missing or written twice.
     - planted fault ``circuit_pin_load``, caught by ``model_agreement``.
       In a model bench run at tt on the patched copy, the model's pin
       residual after the up and down steps grew from 0.41 and 0.17 % to
       43 and 44 %, and its code moved from 49 to 48 (+0.87 %), while the
       transistors ended on code 31 (+19.5 %), 18.6 pp apart.

Two sign-off notes were traced beside these findings. The powerup and
threshold benches reached some operating points only through ngspice's
transient fallback. The powerup deck held vref at 0.4 V on an unpowered
circuit, and now raises it with the supply. The threshold bench read two
self-biased cores, each with two solutions at DC, from one operating
point, and now brings them up from a supply ramp (doc/failures.md, 2.10
and 5.7). Neither bench needs the fallback at any corner, supply or
sample of CI. The CI time fell with a larger time step, trtol 7 for the
FSM's bridges, the model's offset deck beside its other decks and the new
offset bench (README, section 6).

5 Review of the tracking mode
=============================

The tracking mode was read as netlists, RTL, layout and benches, with the
wake bench and the whole-circuit tracking bench on the extracted blocks.
Five findings came out of it, and all five are mended below. No limit was
changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - A wake-up of the replica and the comparator moved branch 0 by
       +11.0 % and the power-down by −5.3 % (1 us average, tt, extracted),
       because the replica's mirror device and the comparator's tail
       changed their channel charge on vpg.
     - high
     - The replica conducts all the time, its current steered below its
       cascode between the pin and ground, and the comparator's tail takes
       its gate from a leg of its own (vpt, 0.25 uA, its diode at the tail
       devices' length so that the preamplifier keeps its gain,
       doc/failures.md, 9.5). Both cost supply current, 1.25 uA in all.
     - row ``tracking_wakeup_branch`` of signoff/burnish.toml (tt, slow
       and fast, vref stepped by ±3 %), and the wake bench
       (``make wake``).
   * - R30
     - In the first drawing of that fix the tracks of rs, fu, down and
       downb ran beside vpg and vbg and coupled 2 to 10 fF each onto the
       branch gates; the wake moved the branches by 0.36 %.
     - medium
     - Every channel and the trunk row keep a static track between a net
       that switches in a step and vpg or vbg (doc/failures.md, 9.3).
     - the same row, on the extracted distribution.
   * - R31
     - The band fingers, 0.38 um wide, carried 0.78 % of the replica at
       slow and 1.01 % at fast, 0.82 to 1.61 LSB. Above one LSB the band
       stops a step short of a fresh search's code: 9 wake-ups at fast,
       vref +3 %, two codes away.
     - medium
     - The fingers are 1.5 um by 100 um and carry 0.55 to 0.57 %, between
       half an LSB at slow and one LSB at fast (doc/failures.md, 9.4 and
       9.7). The model reads the drawn fingers' share from an operating
       point with up and with down high, and tracks with it.
     - row ``tracking_wakeups`` at tt, slow and fast, the model bench
       (``track_finger_pct``) and row ``track_temperature``.
   * - R32
     - A down finger that fed the pin whenever down was low would hold the
       pin at 3.5 mV with en low, close to the 4 mV (1 % of vref) that the
       supply bench allows, and would load the external resistor while
       asleep.
     - low
     - The down finger reaches the pin only through a switch on en as
       well, and goes to ground while asleep.
     - the supply bench's pin check with en low, at every corner.
   * - R33
     - Off NMOS switches from the replica's and the fingers' nodes to
       ground leaked 1 to 3 nA each at fast, 70 C, and left the replica
       1.05 % below the master, so the search ended 1.09 % high at fast.
     - medium
     - Every switch that is off while the pin is read is a PMOS with its
       gate a volt above its source (doc/failures.md, 9.6).
     - the dist bench's replica at fast (``make blocks``), the model's
       mean at fast (``make model``) and rows ``function_corners`` and
       ``tracking_master``.


6 Review of the tracking band
=============================

The tracking mode was read again as netlists, RTL, model and benches after
it was signed off, with held-out whole-circuit runs on the extracted
blocks. Six findings came out of it. Each is mended below, and no limit
was changed. The band figures come from ``make model`` on the extracted
blocks, the whole-circuit figures from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The band was one finger of 0.54 to 0.57 % each way, while the
       master's step falls from 1.31 % at code 0 to 0.49 % at code 127.
       Where the step exceeded twice the finger no code was still: 37 of
       18,000 model cases at slow stepped back and forth, moving every
       branch by about 1 % on each track edge. At fast above code 100 the
       finger exceeded a step and the code could rest a step from the
       target.
     - medium
     - The down finger is a base and four band pieces, which the FSM
       removes by band_code(trim), a table generated by
       rtl/burnish_band.py that makes the band 1.24 to 1.41 nominal steps wide at
       every code. The half band over the step lies between 0.515 and
       0.705 over the codes in use at tt, slow and fast (doc/failures.md,
       10.2).
     - row ``track_stuck`` (model, tt, 2000 seeds, 0 to 70 C, 0 stuck),
       ``make model`` at slow and fast (0 stuck), the model's
       ``track_toggling_codes`` over all 128 codes, and the
       ``tracking_low`` bench at slow from code 20.
   * - R35
     - The band was centred on the replica, half an LSB over the master,
       so a tracked code rested about one step low wherever the search
       left the master above −0.1 %: at 0 C the tracked mean lay 0.21 %
       low against +0.16 to +0.21 % for a fresh search.
     - medium
     - The band is placed on the search's own window. The search reads
       the replica with the branch gates held, 0.16 % higher at tt than a
       tracking step does, so the up finger (0.21 %) is that much over half
       the band's excess, and the down pieces take the rest.
     - row ``track_less_fresh`` (model, tt, tracked mean less fresh mean
       within ±0.1 % at every model temperature, +0.092 % at worst), and
       row ``tracking_search`` of the whole circuit: every case ends on the
       chip's own search code but fast with vref −3 %, which rests one code
       short because the held replica's excess at fast (0.33 %) exceeds
       the 0.16 % of tt that places the band (signoff/pending).
   * - R36
     - tracking_master's ±3 % equalled the vref step, so a dead mode
       passed it. The steps never crossed a carry of four bits or the low
       codes, the branch window ended before the code moved, and the wake
       bench's windows started 0.2 us after the wake.
     - low
     - Row ``tracking_search`` holds the tracked master within one step of
       the chip's own search at the new vref. Each corner's steps cross a
       carry of four or more bits (row ``tracking_carry``). The move's
       overshoot beyond the intended step is a row with a 100 ns peak
       printed beside it, and the wake bench's windows start at the en
       edge with a 100 ns peak printed.
     - rows ``tracking_search``, ``tracking_carry`` and
       ``tracking_move`` at tt, slow and fast, and ``make wake``.
   * - R37
     - tracking_iq assumed one step a millisecond, while the FSM accepts
       a step every 81 cycles, where the quiescent current would be about
       7.5 uA.
     - low
     - The tracking bench prints the quiescent current at the fastest
       rate the FSM accepts and the largest rate at which it stays within
       6 uA, and the port table gives that rate. The FSM testbench checks
       the spacing of 81 cycles.
     - tracking bench figures ``iq_fastest_ua`` and ``rate_max_hz``,
       and ``fsm_bench``.
   * - R38
     - The tracking bench ran eight edges 120 us apart in six whole-circuit
       runs of 1.15 ms, where no run needed more than three wake-ups.
     - low
     - Each case starts from a code chosen by a vref offset, so that a
       step of 3 to 6 % crosses its carry in 3 to 5 codes, and runs two
       edges more than that, 100 us apart: 42 edges in six cases.
     - the README's clean-clone time and its table of bench costs.
   * - R39
     - The bench's reference code came from a search on operating points,
       one code away from the chip's own search at tt with vref +3 %.
     - low
     - The bench pulses rst_n after the steps, and the FSM searches again
       at the new vref in the same deck. That code and master are the
       reference.
     - rows ``tracking_wakeups`` and ``tracking_search`` at tt, slow and
       fast.

The fresh search alone already spreads 1.45 % at tt over the model's 2000
seeds from 0 to 70 C, so the tracked master, which now follows the fresh
search to within 0.09 % in the mean, stays above the tracking mode's 1 %
aim (pending, track_temperature_aim).
