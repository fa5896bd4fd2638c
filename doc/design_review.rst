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
     - Row ``model_agreement``. Open: the model and its bench are not built
       yet.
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
