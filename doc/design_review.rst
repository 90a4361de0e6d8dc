Design review
=============

Each row is a case in which the design failed or could fail, with its severity, the fix and the test
or run that covers it. R1 to R11 come from the first review of the plan, S1 to S3 from the second.
"Not built yet" means the part comes in a later release and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - DFFHQNx1 held at 1: the off keeper rail devices M9 and M17 show a large Vgs on their netlist
       pins and were classed DC. Held at 0, M5 and M21 came out AC the same way.
     - high
     - Overdrive against the lower channel terminal for NMOS and the higher one for PMOS, with the
       shift weighted by (Vov/V)^m. The ring stress law already uses it.
     - ``tests/test_stress.py`` (rail on the drain pin, both polarities). The cell test is not built
       yet (``plan:stress_classification``).
   * - R2
     - The structural cross-check demanded that every clock-gated device be AC, which the clean
       ICGx1 and a DFF pass gate with equal terminals break.
     - high
     - One-directional rule: no device gated by a CLK-only net is DC, and DC needs a constant gate
       net in the held state.
     - Not built yet (``plan:structural_trace``).
   * - R3
     - Latch setup, latch hold and a blocking ICG enable have no clock-to-output edge, so half the
       latch and ICG tables had no criterion.
     - high
     - A criterion per arc kind, and measures that always return a value.
     - Not built yet (``plan:constraint_search``).
   * - R4
     - The own replay of a pushout value failed 1 ps short, and signoff's disturbance test may not
       match a pushout definition.
     - medium
     - The replay tests the criterion that produced the value, and ``[models] differs`` names the
       definition.
     - Not built yet (``plan:constraint_search``).
   * - R5
     - The result cache was keyed on the deck text only, so a changed aged netlist under the same
       include path reused stale results.
     - high
     - Key on the deck text, every included file followed recursively, the ``.spiceinit``, the OSDI
       file and the ngspice version.
     - ``tests/test_spice_output.py`` (key changes with a nested include), ``tests/test_ring_spice.py``
       (cache miss after the cell netlist changes).
   * - R6
     - A ``netlist`` key in ``[library]`` would reach the ring and inverter benches too.
     - medium
     - ``netlist`` only in the ``[[cell]]`` tables of the six cells, and the transformer is idempotent on
       existing gate sources.
     - ``tests/test_netlist.py`` (idempotence). The benches under the Release 2 configuration are not
       built yet.
   * - R7
     - Two decks of one Dask worker rewrote one run folder under each other.
     - medium
     - A fresh run folder per task, named by the deck hash and made inside the task. Only the client
       writes the cache.
     - Run folders are per task now. The LocalCluster test is not built yet
       (``plan:distributed_executor``).
   * - R8
     - 3x3 constraint grids miss by up to 6.9 ps, and 7x7 at the old rates took 87 minutes of CI.
     - high
     - Plan for 7x7 with seeded brackets and shared runs, about 43 minutes on 2 cores.
     - ``.ci/run`` prints the time of each step. The characterisation is not built yet.
   * - R9
     - The surrogate's all-arc proof is 6144 bisections, too long for CI.
     - high
     - The CI sample carries the surrogate gate, and the library run gives the all-arc figure.
     - Not built yet (``plan:surrogate``).
   * - R10
     - The flop-latch-flop path check needs a latch that CI does not characterise.
     - high
     - CI times a flop-to-flop path of DFFHQNx1, and the library job the flop-latch-flop path.
     - Not built yet (``plan:whole_paths``).
   * - R11
     - Command benches run once per corner, so the rings ran at three corners, and every fault
       resimulated its row.
     - medium
     - Ring rows bound to one corner with ``at = {temp = 125, vdd = 1.0}``, and the cache in ``build/``
       so that a post-processing fault replays without simulating.
     - ``signoff run signoff/pinmargin.toml``: the two swapped-subtraction faults replay from the
       cache.
   * - S1
     - Nothing compares the size of the shift. A factor of 2 in A leaves every n row passing, because
       n does not depend on the scale.
     - high
     - At the rings, own rows bound the fitted shift at 1e5 s to within 10% of the planted shift
       (measured 1% to 3%). The calibration and the aged netlists must compare the 10-year shift at
       0.7 V with the planted 50 mV and 35 mV, and one DC and one AC source value with a hand
       calculation.
     - Rows ``ring_pbti_shift_recovery`` and ``ring_nbti_shift_recovery``. The calibration and
       netlist checks are not built yet (``plan:calibration_shift_size``, ``plan:aged_netlists``).
   * - S2
     - An ICG hold with a passed pulse passes both criteria when ENA falls just after the edge and
       GCLK drops while CLK is still high.
     - high
     - For ICG hold with a passed pulse, the minimum of GCLK from the sample instant until CLK falls
       must stay within 10% of VDD, in the search and in the replay.
     - Not built yet (``plan:constraint_search``).
   * - S3
     - The calibration lacks the voltage exponent, so two readers could use m = 3 or m from A(V),
       nearly 2 to 1 for a 0.5 V overdrive at 0.7 V, and A has no rule at 0.63 V and 0.77 V.
     - medium
     - Fit m from A(V) for each BTI kind, write it to the calibration, and define A at any supply by
       that power law. Test with a series whose m is not 3.
     - Not built yet (``plan:calibration``).
   * - S4
     - Independent supply and temperature draws for each planted n let one NBTI series of the
       sensitive ring alone land within 0.003 of its n, so the least single-ring error fell below
       0.02 by chance.
     - low
     - One draw per ring pair serves the three planted n, as one measurement campaign would. The
       row still depends on the drawn offsets, so a new seed must be judged on it again.
     - Rows ``ring_*_single_ring``.
