Design review
=============

Each row is a case in which the design failed or could fail, with its severity, the fix and the test
or run that covers it. R1 to R11 come from the first review of the plan, S1 to S7 from the work on Release 1, T1 to T5
from the review of the Release 2 plan, U1 to U5 from the review of the remaining cells and the surrogate, and
V1 and V2 from the work on the falling-edge and x3 flops, X1 to X3 from the work on the scan flop, W6
from the review of the surrogate, W7 from the review of the CI budget, Y1 from the work on it, Y2 to Y5 from the review of the scan
flop and the CI budget, and Z1 and Z3 from the review of the 50-minute CI plan.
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
     - ``tests/test_stress.py`` (rail on the drain pin, both polarities),
       ``tests/test_ageing_spice.py`` (M9 and M17 unstressed held at 1, M5 and M21 held at 0).
   * - R2
     - The structural cross-check demanded that every clock-gated device be AC, which the clean
       ICGx1 and a DFF pass gate with equal terminals break.
     - high
     - One-directional rule: no device gated by a CLK-only net is DC, and DC needs a constant gate
       net in the held state.
     - ``pinmargin check-stress`` on all six cells and both held states, in ``tests/test_ageing_spice.py``
       and in the ``clock_path_dc`` fault entry, which must make it fail.
   * - R3
     - Latch setup, latch hold and a blocking ICG enable have no clock-to-output edge, so half the
       latch and ICG tables had no criterion.
     - high
     - A criterion per arc kind, and measures that always return a value (``find ... at=``, ``min``
       and ``max`` over a window). The flop rows are built: QN within 10% of its new rail over a
       window from three nominal delays, and QN at 1.1 nominal delays against VDD/2 for the pushout.
     - Flop rows: ``tests/test_constraint_deck.py`` (rail limit just inside and just past, a QN that
       comes back fails), ``tests/test_constraint_spice.py``. Latch and ICG rows are not built yet
       (``plan:constraint_search``).
   * - R4
     - The own replay of a pushout value failed 1 ps short, and signoff's disturbance test may not
       match a pushout definition.
     - medium
     - The replay tests the criterion that produced the value, and a pushout value also needs the
       pass-fail criterion to hold. Every setup rise value of the CI sample is replayed at each
       corner, and the CI sample fails when one does not hold or is not broken 1 ps short.
     - ``make ci-sample`` (replay of the setup rise table at both CI corners),
       ``tests/test_constraint_spice.py``, signoff's setup and hold items of the ``arcs`` check.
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
     - ``tests/test_netlist.py`` (idempotence), and ``signoff run signoff/pinmargin.toml``, whose ring
       and inverter rows pass under the configuration that gives DFFHQNx1 its corner netlists.
   * - R7
     - Two decks of one Dask worker rewrote one run folder under each other.
     - medium
     - A fresh run folder per task, named by the deck hash and made inside the task. Only the client
       writes the cache.
     - ``tests/test_distributed.py`` (four ring decks on a LocalCluster with two threads per
       worker give exactly the local pool's results).
   * - R8
     - 3x3 constraint grids miss by up to 6.9 ps, and 7x7 at the old rates took 87 minutes of CI.
     - high
     - Grids grow from 3x3 where interpolation misses, brackets come from finished neighbours, and
       one run serves both criteria. The CI sample report gives the runs a point.
     - ``.ci/run`` prints the time of each step; ``doc/reports/ci_sample.md`` (runs a point,
       CPU-seconds a deck); ``tests/test_constraint_search.py`` (neighbour seeding and widening).
   * - R9
     - The surrogate's all-arc proof is 6144 bisections, too long for CI.
     - high
     - CI runs the surrogate of DFFHQNx1 held at 1 (four tables, 8 unseen points each), and the
       library run is to give the all-arc figure (``plan:surrogate``).
     - ``make surrogate`` in ``.ci/run`` and the rows ``dffhqnx1_held1_surrogate_setup`` and
       ``dffhqnx1_held1_surrogate_hold``; ``doc/reports/surrogate.md``.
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
     - At the rings, own rows bound the fitted shift at 1e5 s to within 10% of the planted shift.
       The 10-year shift at 0.7 V rebuilt from the calibration must lie within 25% of the planted
       50 mV and 35 mV, because an n error of 0.02 alone moves that extrapolation by 17.5%. The aged
       netlists must compare one DC and one AC source value with a hand calculation.
     - Rows ``ring_pbti_shift_recovery`` and ``ring_nbti_shift_recovery``,
       ``tests/test_calibration_file.py``, ``tests/test_ageing.py`` (one DC and one AC source value of
       an aged netlist against a hand calculation).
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
     - m is fitted from A(V) for each BTI kind and written to the calibration, and A at any supply
       follows that power law.
     - ``tests/test_supply_spice.py`` (a planted m of 5 is recovered within 0.5),
       ``tests/test_calibration.py``.
   * - S4
     - Independent supply and temperature draws for each planted n let one NBTI series of the
       sensitive ring alone land within 0.003 of its n, so the least single-ring error fell below
       0.02 by chance.
     - low
     - One draw per ring pair serves the three planted n, as one measurement campaign would. The
       row still depends on the drawn offsets, so a new seed must be judged on it again.
     - Rows ``ring_*_single_ring``.
   * - S5
     - A ring of the aged format with every source at 0 V ran about 4 ppm apart from the same ring of the
       kit cell (two counts in the last printed digit), because the extra branches move the time
       steps at the default reltol.
     - low
     - The ring decks set ``reltol=1e-5``, at which both print the same frequency. The period behind
       it still differs by one count in its seventh digit, which stays a listed miss
       (``plan:ring_period_seventh_digit``).
     - ``tests/test_ring_spice.py`` (exact equality of the printed frequency).
   * - S6
     - The kit's extraction links two ports of a parasitic subcircuit with 10 uOhm in every sequential
       cell. In SDFHx1 ngspice took 1341 time points of 35 Newton iterations each for 20 ps of a static
       state, so a three-cycle stress deck did not finish in ten minutes.
     - high
     - A parasitic link below 1 mOhm is a short: the transformer drops it and merges its two nets. The
       rings and INVx1 have no such link.
     - ``tests/test_fresh_netlist_spice.py`` (clock-to-QN of the fresh DFFHQNx1 netlist equals the kit
       cell, which keeps its links), ``pinmargin check-stress`` on SDFHx1.
   * - S7
     - The first rule for a constant gate net (swing under 10% of VDD) flagged DC devices of DFFHQNx1
       whose storage nodes keep their level while clock feedthrough moves them by up to 0.14 V.
     - low
     - A gate net is constant when it makes no logic transition, taken as a swing under VDD/2 over
       the cycle.
     - ``tests/test_structure.py`` (a swing just under and just over VDD/2).
   * - T2
     - A whole-path check on one 50% duty clock found the least period where the high phase hits the
       minimum pulse width before setup does, so the row passed for any setup over a wide span.
     - high
     - Launch and capture flops have clocks of their own, each with one rising edge and a long high
       phase. The rows compare the arrival at the capture D, the least launch-to-capture interval
       that meets setup and the largest capture-clock delay that meets hold, each for D rising and
       falling, with ngspice judged by the pushout criterion of the tables.
     - Rows ``flop_path_arrival``, ``flop_path_setup_interval`` and ``flop_path_hold_delay`` at both
       CI corners; ``tests/test_paths_sta.py`` (OpenSTA against a lookup of the written tables),
       ``tests/test_paths_spice.py`` (arrival against the clock-to-QN simulated alone),
       ``tests/test_paths_judge.py``.
   * - T3
     - Grid growth checked edge midpoints only. On the kit's setup-fall table the cell [20, 80] x
       [40, 160] passes at all four edge midpoints, yet its centre misses by 2.93 ps.
     - medium
     - Grid growth simulates the centre of every cell as well as every edge midpoint, and adds a
       point where either misses by more than 5% or 2 ps, whichever is larger.
     - ``tests/test_characterize_grid.py`` (a surface curved along both axes whose edge midpoints
       pass and whose centre misses, and misses just under and just over both limits).
   * - T5
     - The cell file gives ``next_state = "D"`` and QN = IQN, so QN is the complement of D. A mapping
       test that checks cell names only passes with an inverted QN.
     - low
     - The writer takes the ff variables, next state and functions from the cell description, and
       the mapped design is proved equivalent to its RTL.
     - ``tests/test_yosys_mapping.py``: a copy of the written library with QN = IQ must fail the
       proof against the kit's functional model of the cell. signoff's logic check simulates QN of
       the netlist against the written function.
   * - T1
     - A constraint deck with a write cycle took 1.2 to 1.6 s, and growing the grid bisects every
       edge midpoint as well, so the CI budget broke.
     - high
     - Decks start from ``.ic`` with a short rewrite pulse, constraint decks run at a 2 ps step
       (0.045 ps median and 0.205 ps largest change against 1 ps over 196 points, bracket included),
       grids grow in ``make grids`` at tt_0p70v_25c only, and CI characterises on the committed grids.
     - ``tests/test_characterize_spice.py`` (``.ic`` start against a write cycle within 0.1 ps), the
       unseen-point rows at both CI corners, the step times of ``.ci/run``.
   * - T4
     - Fresh setup and hold were never compared with the kit's tables, and many kit values lie within
       5 ps of zero.
     - medium
     - A ``[[goal]]`` bounds ``kit_median_error_tt_0p70v_25c_constraints_pct`` at 25%, and the CI sample
       report lists every constraint error in ps and in percent.
     - The goal in ``signoff run signoff/pinmargin.toml``; ``doc/reports/ci_sample.md``.
   * - U1
     - The CI budget scaled a deck time measured with 8 workers, so DFFHQNx1, DHLx1 and ICGx1 at both
       CI corners with the surrogate came to 61 to 72 minutes on 2 cores.
     - high
     - In CI the pass-fail criterion runs at a 3x3 subset of each table and the pushout alone
       elsewhere (``[sample.ci] pass_fail_points``); a point whose run at the root fails pass-fail
       searches the boundary after all. DHLx1 and ICGx1 join CI at the aged corner only, in a
       configuration of their own, after one search of each is timed. Not built yet
       (``plan:cell:DHLx1_ASAP7_75t_R``, ``plan:cell:ICGx1_ASAP7_75t_R``, ``plan:constraint_budget``).
     - ``tests/test_constraint_search.py`` (the pushout alone against both criteria, the fallback
       where the cell fails first, the subset of a table); ``taskset -c 0,1 bash .ci/run`` step times
       and the runs a point of ``doc/reports/ci_sample.md``, once the latch and the clock gate join
       the CI sample.
   * - U2
     - The surrogate's ageing states spanned supplies of 0.63 to 0.77 V, but the surrogate has no
       supply input, and the supply moves clock-to-QN more than ten years of ageing.
     - high
     - The cell is timed at the corner's supply and temperature, and an ageing state is a mission
       time and a stress supply that only set the largest NMOS and PMOS shift. Every device keeps
       its share of the largest of its kind, and a point scales the held state's aged netlist. A
       state's shifts are rounded to 12 significant digits, so states of equal amplitude are equal.
     - The state table of ``doc/reports/surrogate.md``; ``tests/test_surrogate_states.py`` (two
       states of equal shifts write the same netlist and the same tables, the shifts by hand).
   * - U3
     - The unseen points judged the Gaussian process rather than the written tables, so a fit error
       of 0.4 ps could pass both rows while the written table missed.
     - medium
     - The written table, interpolated as OpenSTA does, is judged at the unseen points, with the
       fit's own error beside it.
     - The rows ``dffhqnx1_held1_surrogate_setup`` and ``dffhqnx1_held1_surrogate_hold`` in CI;
       the unseen section of ``doc/reports/surrogate.md``. The library run's rows wait for
       ``plan:surrogate``.
   * - U4
     - The table without ``when`` is the pointwise greatest of conditional tables that cross, and
       bilinear interpolation of the greatest overstates it between points by up to 2.63 ps.
     - medium
     - The conditional tables of a pin and their greatest are grown together on one grid, so the
       table without ``when`` lies on the union of the points that each conditional table needs and
       gains a point where the greatest itself misses. Its unseen points are judged against the
       greater of the side states' bisections at the same points.
     - ``tests/test_scan_flop.py::test_crossing_surfaces_grow_the_grid_of_their_greatest`` (two planes
       add no point, their greatest adds the ridge), the grids of ``make grids CELLS=SDFHx1_ASAP7_75t_R``,
       and the rows ``sdfhx1_se_setup_unseen`` and ``sdfhx1_se_hold_unseen`` of the library sign-off,
       which passed at the four TT corners in the ``make library`` run at commit e2c12a8
       (``doc/reports/library.md``).
   * - U5
     - An aged-to-fresh ratio of a setup or hold table is unbounded or changes sign, because those
       tables cross zero.
     - medium
     - The library report gives the aged-to-fresh ratio for delay and transition tables and aged
       minus fresh in ps for setup and hold, least and greatest with their points, for every cell,
       held state and table at 125 C.
     - ``tests/test_report_ageing.py`` (one ratio and one difference against a calculation from the
       two tables, least and greatest in both orders, a hold table that crosses zero), and the
       ageing table of ``doc/reports/library.md``.
   * - V1
     - Yosys's equivalence proof treats every flop as a plain one-cycle delay whatever its clock edge.
       A netlist with DFFHQNx1 and DFFLQNx1 swapped was proved equivalent, and a library with
       DFFHQNx1 clocked on ``!CLK`` mapped every register behind a clock inverter and passed both
       mapping tests.
     - high
     - The proofs run ``clk2fflogic`` on the RTL and the mapped netlist first, and every CLK pin of a
       mapped design must be driven straight from the clock port.
     - ``tests/test_yosys_mapping.py``: DFFHQNx1 on the wrong edge fails the mapping check and the
       proof against the kit's model; on the two-edge design, DFFLQNx1 on the wrong edge or missing
       fails the mapping check.
   * - V2
     - The kit's index for DFFHQNx3_L reaches 92.16 fF, twice the 46.08 fF of the x1 flops, so a grid
       taken from the x1 index leaves OpenSTA extrapolating the x3 delays above 46.08 fF.
     - medium
     - The x3 flop starts its delay grid from a load index of its own up to 92.16 fF
       (``[characterize.index_2_cells]``), and its ``max_capacitance`` follows the last load.
     - ``make library``: the delay unseen points of DFFHQNx3_L over its whole box, and the kit
       comparison at every kit point of the cell.
   * - X1
     - SDFHx1 with SE ramping during the CLK edge stopped ngspice with a time step too small on QN at
       the constraint decks' 2 ps step (SE setup at D 5 ps, CLK 5 ps, skew -6.6 ps; SE hold at D 5 ps,
       CLK 110 ps, skew 1.4 ps), under trapezoidal and Gear integration alike, which would end a whole
       characterisation.
     - medium
     - A constraint run that fails is run once more at half the maximum time step, named in the log,
       and a second failure is an error. Both decks ran through at 1 ps and 1.5 ps. Runs that do not
       fail are unchanged.
     - ``tests/test_constraint_search.py`` (a failing run retried at 1 ps, a second failure an error, a
       deck without one ``.tran`` line refused).
   * - X2
     - SE changes the stored value of SDFHx1 only where D and SI differ. A search in a side state with
       D equal to SI sees no output event, and every run would fail or pass alike.
     - medium
     - The cell description refuses such a side state, and a search asked for it stops with the reason
       before anything is simulated.
     - ``tests/test_scan_flop.py`` (the description with D = SI = 1, and a search of SE at D = SI = 1
       with a runner that fails if called).
   * - X3
     - The tables of SDFHx1 were first searched with the input that the mux does not select held at 0.
       ``signoff run`` on the tt_0p70v_25c library found the SI setup for SI falling (CLK 180 ps,
       SI 5 ps) at -27.74 ps in the table while the cell still failed at -25.74 ps with D at 1. Searched
       again, that point is -27.76 ps with D at 0 and -23.41 ps with D at 1.
     - high
     - Every level of the other inputs that the ``when`` allows is a side state of the table, each is
       searched, and the table takes the slowest at every point, as the delay tables do.
     - ``tests/test_scan_flop.py`` (the side states of each entry, the slowest point in both orders),
       ``signoff run`` on the tt_0p70v_25c library written after the fix, and the library sign-off of
       the ``make library`` run at commit e2c12a8 at the four TT corners.
   * - W6
     - The surrogate's guard against a flipped gate-source sign asked that each sample's nominal
       clock-to-output grow with the shift, but at held 0 a correctly aged DFFHQNx1 has a slightly
       faster QN fall (54.37 against 54.46 ps fresh at CLK 10 ps and 1 fF, in
       ``tests/test_surrogate_spice.py``), so good samples would fail.
     - high
     - Each sample times both output edges at its clock slew, aged and with no shift, and the sum
       must grow. The check runs before any bisection, after the stress cross-check.
     - ``tests/test_surrogate_spice.py`` (the held-0 sample passes with QN fall faster; the
       flipped sign applied to a copy fails it at held 0); the faults
       ``flipped_shift_sign_surrogate`` and ``clock_path_dc_surrogate`` on ``pinmargin surrogate``
       at held 1.
   * - W7
     - The CI budget assumed one machine's 2-core speed. A clean 2-core CI of the three-flop release
       took 913 s on one machine of this kind and 2960 s on another, alone, so the latch, the clock
       gate and the surrogate would take CI past 60 minutes on the slower one.
     - high
     - CI is planned to 50 minutes under ``taskset -c 0,1`` on the slowest host, and a faster host
       scales its 2-core time by 0.64 over the CPU-seconds of a CI sample deck.
       ``scripts/ci_budget.py`` reports every step, check and bench from a 2-core run with the scaled
       time beside the measured one. The ring transients stop at 7.7 fresh periods instead of 11.25
       with every figure unchanged, and the t = 0 decks are simulated once for the three n. The ring
       benches time one settling and two measured periods over every third series time (Z3). The CI
       sample searches pass-fail at a 3x3 subset of each table and unseen points for the pushout
       alone, its first corner starts from the committed Liberty (Z1), the aged corner's search
       follows the fresh corner's tables, a Liberty text is parsed once a process, pytest runs one
       process a CPU, and the four slowest tests run smaller decks.
     - ``tests/test_ci_budget.py``, ``tests/test_ring_stop.py``, ``tests/test_constraint_search.py``
       (guesses from a reference corner), ``tests/test_constraint_spice.py`` (an off-grid point under
       the subset), ``tests/test_liberty_reader.py``; ``doc/reports/ring_window.md`` and
       ``doc/reports/ring_series.md``; ``doc/reports/ci_budget.md`` from a ``taskset -c 0,1`` run.
   * - Y1
     - A run exactly at the pushout root passes with a margin of 0, which Brent's method takes as one
       ulp. Its product with the other end's margin underflowed to 0, so a valid bracket was refused
       as having no sign change. A synthetic table guided by a reference corner hit it.
     - low
     - Brent's method compares the signs of the two margins instead of testing their product.
     - ``tests/test_constraint_search.py`` (a margin of one ulp against a small negative one, and two
       margins of one sign, which still fail).
   * - Y2
     - Signoff gave the CI sample's fresh constraint median against the kit as 24.1% and the sample
       report 16.4% for the same tables, with nothing to say why. The report looks up pinmargin's
       tables at the kit's 196 index points and leaves out the kit's zeros; signoff looks up the kit's
       tables at the 88 index points of pinmargin's grids, and a kit zero counts as the largest error
       (its reference CSV reproduces 24.1%).
     - low
     - Both reports say how each figure is formed and give signoff's figure beside their own, read from
       its ``report.json`` only where it judged the same Liberty files.
     - ``tests/test_signoff_figures.py`` (the two formations on one table by hand, a mismatched, missing
       or garbled report), ``tests/test_report_runs.py`` (both reports with and without the figure).
   * - Y3
     - The header of an aged netlist names the commit, and the deck key hashed it, so every commit
       emptied the cache for every deck that reads a netlist.
     - medium
     - The key hashes an included file without its comment lines. The provenance stays in the header.
     - ``tests/test_ageing.py`` (a new commit alone keeps the key, one changed shift changes it).
   * - Y4
     - The wall time of the CI sample report and of the library report had no test against given
       clock readings: a draw of single-token changes found ``time.monotonic() - started`` turned into
       ``+ started`` passing every test, in both reports.
     - low
     - One stopwatch with a clock that can be given serves both reports, and the library run takes
       its kit corners from the configuration instead of a constant.
     - ``tests/test_report_runs.py`` (given readings, a clock that goes back, both reports' wall-time
       figures, a configuration whose fresh corner is unlike the kit).
   * - Y5
     - The first round of grid growth was said to be unseeded. It draws nothing at random; its
       searches start from the configured bracket without a guessed value, which costs runs but does
       not change which points it picks.
     - low
     - None needed for the points. The growth is checked to pick the same points in two runs.
     - ``tests/test_characterize_grid.py`` (two processes with other string hash seeds ask for the same
       points and write the same grid).
   * - Z1
     - The estimates for DHLx1, ICGx1 and the surrogate put CI past 60 minutes on the slowest host,
       and they left out signoff's replay of each new cell's arcs and the cold start of a cell at one
       corner. Adding the latch and clock gate first would move the surrogate to the library job, so
       a surrogate that misses its bound could land with CI green.
     - high
     - The surrogate joins CI first (done), then DHLx1, then ICGx1 if the measured room allows. Each estimate
       includes its arcs replay and its cold start. The CI sample's first corner starts its search
       from the committed Liberty of the same corner. A guess only places the first runs, every value
       is still bracketed by a passing and a failing ngspice run, and a written table whose guesses
       fail to bracket a point is searched again from the bracket.
     - ``tests/test_constraint_warm_start.py`` (a committed value moved by 20 ps, a missing and a
       garbled file), ``tests/test_ci_budget.py`` (the cold start by hand, the order of joining, a
       part just past the plan); ``doc/reports/ci_sample.md`` (the start of each corner);
       ``doc/reports/ci_budget.md`` from a ``taskset -c 0,1`` run, with the surrogate step and its
       bench.
   * - Z3
     - A rule that a cheaper ring bench moves every figure by less than its spread over four wobble
       draws refuses every bench, because the link sweep runs without wobble: its spread is 0, and a
       stride leaves it exactly unchanged.
     - medium
     - A figure may move by at most its spread. The link scales the fitted amplitude and not n, so its
       relative move must stay within the least relative spread of the fitted amplitude over the
       draws. Every figure must also stay inside its limit.
     - ``tests/test_ring_resolution.py`` (an unmoved figure of zero spread, a move just past each
       spread, the link against the amplitude spread, a limit, a missing figure);
       ``doc/reports/ring_window.md`` from four wobble seeds.
   * - Z4
     - The library run searched the pass-fail boundary at every grid point and at every unseen point,
       and started its first corner from the bracket: 80,578 decks and 4 h 13 min at commit e2c12a8,
       too long to record within one session.
     - high
     - ``make library`` searches the pass-fail boundary at the 3x3 subset of each table and the
       pushout alone elsewhere and at the unseen points, as CI does; a run at a pushout root that
       fails pass-fail searches that boundary after all and stars the entry. Its first corner starts
       from the committed Liberty of the corner, or from the last built one where that is newer.
     - ``tests/test_library_search.py`` (a start 20 ps off on every value, the newer file first);
       ``doc/reports/library.md`` (decks and times against the e2c12a8 run).
   * - Z5
     - A Liberty of another corner, copied under the name of the first corner, would guide its search
       with the other corner's values.
     - low
     - A file whose library name, ``nom_voltage`` or ``nom_temperature`` is not the corner's is
       refused, and the next file or the bracket is used. A guess only places the first runs.
     - ``tests/test_library_search.py`` (another corner, supply and temperature; a file without the
       cell; a garbled newer file).
   * - Z6
     - The gap of an arc taken over every point with a pass-fail value mixes the subset with points
       searched after all because their root failed pass-fail, so arcs with such points report a
       gap drawn from other points than the rest.
     - low
     - The gap is read from the subset points only; a subset point without a pass-fail value fails
       the report.
     - ``tests/test_library_search.py`` (a point outside the subset with a gap far above the rest).
   * - Z7
     - signoff hands a command bench a netlist file that only includes the corner's netlist, so the
       unseen-point bench's decks named another file than the library run's and missed the cache: at
       commit e2c12a8 the sign-off's spec rows took 3465 s, and the sign-off 3467 s of wall time.
     - medium
     - A bench simulates the one file that such a wrapper includes, so its decks are those of the
       library run on the same netlist. A wrapper with any other line is simulated as it is.
     - ``tests/test_library_search.py`` (one include, relative and absolute; two includes, an own
       line, a missing file); the sign-off time in ``doc/reports/library.md``.
   * - Z8
     - A table that follows the corner before had no fallback: at commit b012b51 the library run
       stopped at tt_0p70v_125c_10y_held1, where DFFHQNx3's hold fall_constraint at D 320 ps, CLK
       5 ps lay at 51.77 ps against -0.58 ps at tt_0p70v_125c_10y_held0, beyond the widening limit of
       the guess carried from it.
     - high
     - A table whose guesses from the corner before fail to bracket a point is searched again from
       the bracket, as one following a written table is, its earlier runs counted with it, and the
       report names it.
     - ``tests/test_library_search.py`` (a corner before 60 ps off at one point, both signs); the
       library run of ``doc/reports/library.md``.
   * - Z9
     - The README's hold timing of D differed from the deck's, and SDFHx1 hold checked at it
       missed the tables. It named no aged library for flops of unknown stored value.
     - low
     - README corrected.
     - None, documents only.
