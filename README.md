# pinmargin

pinmargin writes aged timing models for the sequential cells of the ASAP7 PDK. It calibrates the
BTI threshold shift of the transistors from a BTI-sensitive and a BTI-insensitive ring oscillator
simulated in ngspice, decides which transistors of a cell are under DC and which under AC stress,
and characterises setup, hold and clock-to-Q of the aged cells into Liberty that OpenSTA and Yosys
read.

Built so far: the ring method on NAND2xp33_ASAP7_75t_R (PBTI) and NOR2xp33_ASAP7_75t_R (NBTI), the
supply study that writes the calibration, the inverter check of the gate source on INVx1_ASAP7_75t_R,
the stress classification and aged netlists of the six sequential cells, and Liberty of the
flip-flops DFFHQNx1_ASAP7_75t_R, DFFLQNx1_ASAP7_75t_R and DFFHQNx3_ASAP7_75t_L (clock-to-QN delay and
transition, pin capacitance, leakage, and setup and hold of D) and of the scan flop SDFHx1_ASAP7_75t_R
(setup and hold of D, SI and SE with the `when` of each side state) at the four TT corners. OpenSTA times a path from one DFFHQNx1 to another on that Liberty, and
ngspice times the same path. Every part that is not built yet stands in `signoff/pending`.

## Set-up and the two commands

You need Python 3.11, GNU make, ngspice 45, the ASAP7 PDK and the `signoff` command, which is the
project's sign-off tool. Both commands create the virtual environment `.venv` from `requirements.txt`
on their first run.

| item | where it is expected |
|---|---|
| ngspice 45 | `ngspice` on `PATH`, run in batch mode |
| BSIM-CMG model | `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`, loaded by `osdi` in the `.spiceinit` of each run folder; it is not looked up in the ngspice installation |
| ASAP7 PDK | `$PDK_ROOT/asap7`: `netlist/asap7sc7p5t_28_{R,L}.sp` and `.cdl`, `models/ngspice/7nm_TT.pm` |
| shipped Liberty headers | `$FLOW_HOME/platforms/asap7/lib/NLDM` |
| `signoff` | on `PATH` |

| command | what it does |
|---|---|
| `make study` | The main job on the embedded default `config/asap7.toml`: the planted ring series at 0.7, 0.8, 0.9 and 1.0 V and 125 C, the calibration `calibration/asap7_tt_125c.toml`, the inverter check and the report `doc/reports/ring_study.md` (plots in `build/reports/`), then the stress classes of the six cells, their netlists in `build/netlists/` and the report `doc/reports/stress_classification.md`. |
| `make library` | The main job for the timing models: ages the cells of `[sample.library]` from the committed calibration, characterises them at tt_0p70v_25c, tt_0p70v_125c, tt_0p70v_125c_10y_held0 and tt_0p70v_125c_10y_held1 into `build/lib/pinmargin_asap7_{corner}.lib`, judges every table at 16 unseen points, writes `doc/reports/library.md` and ends with `signoff run signoff/pinmargin_library.toml`, whose verdict goes into the report. CI does not run it. |
| `make test` | Builds the CI sample (`make ci-sample`) and the surrogate of DFFHQNx1 held at 1 (`make surrogate`), runs `signoff run signoff/pinmargin.toml` and then pytest even when an earlier step failed, and prints `signoff/pending`. It fails when any step failed. |

Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`.

Measured run times, the latest of each kind:

| run | machine | time |
|---|---|---|
| `make library JOBS=8 EARLIER_REPORT=tests/cases/library/library_at_e2c12a8.md` at commit 839d365, the four cells at the four TT corners, empty cache, alone | 8 cores, 8 ngspice workers | about 88.5 min (17:28 to 18:57 UTC): characterisation and unseen points 5096 s (46299 decks, 33857 CPU-s of ngspice), library sign-off 196 s, SIGNOFF PASS with every unseen row met; against the run at commit e2c12a8 (beside other runs): 57% of its 80578 decks, 55% of its 61494 CPU-s, 5096 s against 11640 s and 196 s against 3467 s of sign-off; `doc/reports/library.md` |
| `taskset -c 0,1 bash .ci/run` at commit 637090e, clean clone, empty HOME, alone | 2 cores, a host whose CI sample ran 0.48 CPU-s a deck | 1942 s, 2587 s scaled to 0.64 CPU-s a deck: venv 65 s, CI sample 451 s (1659 decks), surrogate 524 s (2059 decks), signoff 462 s (SIGNOFF PASS), pytest 440 s (1735 passed, 1 xfailed); `doc/reports/ci_budget.md` |
| `bash .ci/run` at commit d5a2961, clean clone, empty HOME, `CI=true` | 8 cores | 701 s in all: CI sample 198 s, surrogate 161 s, signoff 138 s (SIGNOFF PASS 9 of 9), pytest 139 s (1733 passed, 1 xfailed) |
| `surrogate --values tests/cases/surrogate/dffhqnx1_held1_ci.csv` at commit e119987, empty cache | 8 cores, 8 ngspice workers | 151 s, 2059 decks, 1025 CPU-s of ngspice, 8.4 runs a point; `doc/reports/surrogate.md` |
| `characterize --sample ci --jobs 8 --unseen 8` at commit 65c5996 | 8 cores, 8 ngspice workers | 216 s, 2073 decks, 1132 CPU-s of ngspice: 6.7 runs a point at tt_0p70v_25c from the committed Liberty, 8.2 at tt_0p70v_125c_10y_held1 following it; `doc/reports/ci_sample.md` |
| `make study JOBS=6` at commit a444db99afff, empty cache | 8 cores, 6 ngspice workers | ring study 620 s (499 decks), then `age` about 8 min |

Results are cached in `BUILD/cache.sqlite` by the deck text and every file it reads, so a repeated
or interrupted run simulates only what is missing. The comment lines of an included file are left out
of the key, so an aged netlist whose provenance header names a new commit, with the same sources, is
still found in the cache. Ctrl-C ends a run with the number of results the
cache keeps, and the same command resumes it. Every output of a command goes under the build folder
(`--build`, default `build`), and a report goes into `doc/` only when `--report` names it there, as
`make study` does. The common options `--build`, `--jobs`, `--config` and `--scheduler` may stand
before or after the command:

    .venv/bin/pinmargin --jobs 2 ring study
    .venv/bin/pinmargin ring study --jobs 2
    make study JOBS=2

`--jobs N` sets the number of ngspice processes. By default there is one for each CPU the process
may use, so `taskset -c 0,1` gives two. With `--scheduler ADDRESS` the decks run on the workers of a
Dask `distributed` scheduler instead, which is how a characterisation outgrows one machine.

Supplies must lie between 0.5 and 1.1 V and temperatures between -40 and 125 C. That span holds the
kit's corner supplies (0.63 to 0.77 V), the ring stress supplies up to 1.0 V and the corner table's
temperatures. Outside it the BSIM-CMG cards are used far from the 0.7 V they were fitted at, so
a command refuses such a value before it simulates anything.

| command | use |
|---|---|
| `pinmargin ring run [--kinds pbti nbti] [--vdd V] [--temp C]` | link, planted series and n recovery at one supply |
| `pinmargin ring study [--report FILE] [--calibration FILE]` | the ring part of the main job: supply study, calibration, inverter check and report |
| `pinmargin ring fit --series FILE.csv --kind pbti [--link-pct-per-mv S] [--output FILE.toml]` | extraction and fit of measured ring frequencies |
| `pinmargin inverter [--vdd V] [--temp C]` | the inverter check alone |
| `pinmargin age [--cells ... \| --sample NAME] [--report FILE]` | stress classes, aged netlists and their report |
| `pinmargin check-stress [--cells ...]` | the structural cross-check of the stress classes |
| `pinmargin bench NAME` | a signoff command bench, which reads the `SIGNOFF_*` variables |
| `pinmargin characterize [--sample ci] [--cells ...] [--corners ...] [--lib-dir DIR] [--report FILE]` | delay, transition, pin capacitance and leakage of each cell at each corner, one Liberty file a corner, and the sample report |
| `pinmargin library [--cells ...] [--corners ...] [--unseen N] [--report FILE] [--signoff CONFIG]` | every cell and corner of `[sample.library]`, the unseen points of every table, the library report, and the sign-off run at the end |
| `pinmargin grids [--cells ...] [--corner NAME]` | grows the delay grid of each cell and writes `pinmargin/grids/CELL.toml` |
| `pinmargin --version` | the version and the commit |
| `scripts/benchmark_ring_study.py` | the ring study from an empty cache, with runs, CPU-seconds and wall time appended to `doc/reports/benchmark.md` |

A report and every netlist header name the command and the commit. `make study` records the commit
and whether tracked sources differ from it once at its start, because its first step rewrites the
calibration that the second step reads.

## The threshold shift

A shift enters a deck as a DC voltage source in series with the gate of each transistor. The kit
line `M0 d g s b nmos_rvt ...` becomes

    NM0 d g_bti_M0 s b nmos_rvt L=2e-08 nfin=2
    VBTI_M0 g g_bti_M0 0.012

The source value is `+dV` for an NMOS (PBTI raises Vth) and `-dV` for a PMOS (NBTI raises |Vth|).
Devices are renamed to start with `N` and lose `W=`, as the OSDI model of BSIM-CMG needs. A netlist
that already has the sources gets new values and no new sources.

## Ring method

Each ring has 11 stages of one two-input cell. The input pin that drives the transistor next to the
rail is found from the netlist connectivity (pin A in both cells). In the sensitive wiring that pin
is on the previous stage and the other pin on the enable, so the stopped ring puts the full supply
on the rail transistor. The insensitive wiring swaps the two pins.

| ring | cell | stopped state | stressed device, sensitive wiring |
|---|---|---|---|
| PBTI | NAND2xp33_ASAP7_75t_R | EN low, outputs high | NMOS next to VSS |
| NBTI | NOR2xp33_ASAP7_75t_R | ENB high, outputs low | PMOS next to VDD |

The stress of every transistor comes from an operating point of the stopped ring. The overdrive is
taken against the lower channel terminal for an NMOS and the higher one for a PMOS, and a planted
shift is `A(V) * t^n * (Vov / V)^m`. The first-order link `S` is the slope through the origin of
`D_rate = (f0 - f) / f0` against the shift of the stressed device, swept over 0, 10, 20 and 40 mV.

A planted series has t = 0 and 16 times from 10 s to 1e5 s, for n of 1/6, 0.20 and 0.25. Every
time point is simulated on both rings with the same supply offset (within 1%) and temperature
offset (within 2 K) from a seeded generator. The threshold shift is `(D_sens - D_ins) / S`, and
`A * t^n + B` is fitted with lmfit. The sensitive ring alone is fitted too, to show the effect of
the offsets without the subtraction.

A ring transient starts from alternating node voltages, runs at a 1 ps step, and takes the period
over 4 rising crossings of the first stage output after 2 of settling. It stops at (2 + 4 + 1) fresh
periods times 1.1 (`[ring] stop_margin_periods` and `stop_factor`), because the seventh rise of the
slowest ring of the benches came 6.27 fresh periods after the start. The time step is bounded by the
1 ps of `.tran`, so a later stop leaves every figure as it is. The unshifted decks of t = 0 are
simulated once for the three n.

The signoff benches `ring_pbti` and `ring_nbti` run a cheaper form of this study, set in
`[ring.bench]`: one settling and two measured periods, so a transient stops at 4.4 fresh periods,
and every third series time (t = 0 and 6 of the 16). The supply study and the calibration keep the
full window and series. `scripts/ring_window_study.py` chose this form. It runs the full benches with
the configured wobble seed and the next three, and takes the spread of each figure (the six n errors,
the least single-ring n error, the largest shift-recovery error and the fitted amplitudes) as the
greatest minus the least over the four draws. A cheaper bench is taken when every figure stays inside
its limit of the specification and moves by at most its spread. No draw moves the link, which is
simulated without wobble. It scales the fitted amplitude and not n, so its relative move must stay
within the least relative spread of the fitted amplitude. The rule is `pinmargin/ring/resolution.py`.
The study measures shorter windows, a 2 ps step, strides of 3 and 5 and a window with a stride, and
writes `doc/reports/ring_window.md`. At commit 3ca3504 the window of one and two periods over every
third time cost 0.267 of the full bench and moved no figure by more than 0.29 of its spread, and the
benches ask for 98 decks instead of 218. A stride of 5 takes the PBTI single-ring n error to 0.0095,
under its limit of 0.02. `scripts/ring_series_study.py` judges the strides alone in the same way and
writes `doc/reports/ring_series.md`.

Two of the four wobble draws put the least single-ring n error of one bench under 0.02 (PBTI 0.0115
with seed 20261220, NBTI 0.0052 with seed 20261222), so that locked row holds for the configured seed
and not for every seed.

## Supply study and calibration

The study runs the planted series at 0.7, 0.8, 0.9 and 1.0 V, each stressed and measured at its own
supply, with S simulated again at every supply. At 1.0 V it fits A, n and B. At the lower supplies
it holds n at the 1.0 V value and fits A and B, as the ring paper does for its voltage dependence
(section V.B), and it reports the free fit beside it. The voltage exponent m is the slope of log A
against log V through the held-n amplitudes, and A at any other supply follows that power law.

The calibration keeps NBTI at planted n = 0.20 and PBTI at planted n = 1/6. It holds, for each kind,
n, m, the amplitude at 0.7 V and the fitted amplitude at each supply, in mV/s^n, and names the command
and commit that made it. Release 2 reads nothing else. The loader returns the DC shift
`A(V) * t^n * (Vov / V)^m` and refuses a file with a missing field, a negative amplitude or an n
outside (0, 1). The calibration is written only when every fit stands.

## Measured ring frequencies

You can replace the planted series by measured frequencies of a sensitive and an insensitive ring:

    # vdd = 1.0, temp = 125
    time_s,f_sensitive_hz,f_insensitive_hz
    0,5.66653e9,5.97486e9
    10,5.62777e9,5.96085e9

These rows are the first two points of the planted PBTI series with n = 1/6 at 1.0 V, supply and
temperature offsets included. The first row must be the fresh point at t = 0 and the times must
increase. `pinmargin ring fit`
runs the same extraction and fit, with S given by `--link-pct-per-mv` or simulated at the supply and
temperature of the file. A garbled file fails with its line number and changes no file.

## Stress classification and aged netlists

Each cell is described in `pinmargin/cells/CELL.toml`: its pins, clock pin and active edge or level,
Liberty group and functions, its constrained pins (`[[constrained]]`), and the data and side inputs of
each held state. The characterisation, its decks and the Liberty writer take the nodes, the clock
edge, the output and its function from the description and name no cell, so another flip-flop is a
new description and its grids. A description fails, with its file named, when its active edge is
unknown for its group, when a function names a pin that is not one of its outputs, or when a
constrained pin is not a data input or not a port of the netlist. The held state is the
value the cell stores for the whole mission (for ICGx1 the enable, for SDFHx1 functional mode with
SE and SI low).

| cell | group | held state |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R, DFFHQNx3_ASAP7_75t_L | ff, rising edge | D |
| DFFLQNx1_ASAP7_75t_R | ff, falling edge | D |
| DHLx1_ASAP7_75t_R | latch, transparent high | D |
| ICGx1_ASAP7_75t_R | clock gate | ENA, with SE low |
| SDFHx1_ASAP7_75t_R | scan ff, rising edge | D, with SE and SI low |

A stress deck ramps the supply and the held inputs up, toggles the clock at 1 GHz for three cycles
at 0.7 V and 125 C, and samples the gate, drain and source of every transistor every 5 ps over the
last cycle. The overdrive law is the one of the rings. A device is DC when its overdrive exceeds
VDD/2 over the whole cycle, AC when it does over part of it, and unstressed otherwise. A DC device
gets the 10-year shift of the calibration at its mean overdrive over the stressed part, an AC device
half of it, following the NBTI inverter paper (section III), which finds the AC shift at about half
the DC shift and flat in frequency.

The structural cross-check traces the nets that are functions of CLK alone (CLK, and outputs of
inverters whose input is such a net). No device gated by such a net may be DC, and a DC device must
have a gate net that makes no logic transition in the held state (a swing under VDD/2).

Netlists are written to `build/netlists/{corner}/{cell}.sp`:

| corner | VDD | temperature | netlist |
|---|---|---|---|
| tt_0p70v_25c | 0.70 V | 25 C | fresh, every source at 0 V |
| tt_0p70v_125c | 0.70 V | 125 C | fresh |
| tt_0p70v_125c_10y_held0 | 0.70 V | 125 C | aged, stored value 0 |
| tt_0p70v_125c_10y_held1 | 0.70 V | 125 C | aged, stored value 1 |

An aged library times only the flops that stored its value for the whole mission. Time a flop whose
stored value is not known with both aged libraries, and take the worse slack of each check.

The kit's extraction links two ports of a parasitic subcircuit with 10 uOhm in every sequential
cell. ngspice cannot converge the current through such a link in SDFHx1, so the transformer treats a
link below 1 mOhm as a short and merges its two nets.

## Liberty of the CI sample

`make ci-sample` writes the aged netlists of DFFHQNx1_ASAP7_75t_R from the committed calibration
(`pinmargin age --cells DFFHQNx1_ASAP7_75t_R`), then characterises the cell at the two CI corners
into `build/lib/ci/pinmargin_asap7_{corner}.lib`. `make ci-sample REPORT=doc/reports/ci_sample.md UNSEEN=8`
also rewrites the committed report, with the unseen-point errors of every constraint table. The report compares with the kit's tables every fresh corner of the run whose `[[corner]]` in the configuration has no `unlike_kit`, as signoff does, and it fails when such a corner lacks either kit section. Copies of both libraries are committed under `lib/ci/`, and
signoff's `[[rebuilt]]` check compares them with the ones just built.

The report's setup and hold median against the kit and signoff's figure
`kit_median_error_tt_0p70v_25c_constraints_pct` are formed on different points. The report looks up
pinmargin's pushout tables at the kit's 7x7 index points (196 values for DFFHQNx1) and takes each error
in percent of the kit's value, leaving out the kit values of zero. Signoff takes the index points of
pinmargin's own tables (88 for DFFHQNx1 on its 4 x 5 and 4 x 6 grids), looks up the kit's table there
and takes each error in percent of the kit's value, where a kit value of zero counts as the largest
error. Its `models/reference.tt_0p70v_25c.csv` lists those points, and their median reproduces its figure
of 24.1% (CI sample and signoff at commit 64f4deb, against 16.4% in the report). Run after `make signoff`,
`make ci-sample REPORT=doc/reports/ci_sample.md UNSEEN=8 SIGNOFF_REPORT=build/signoff/pinmargin/report.json`
gives signoff's figure beside the report's own. The report first checks that signoff judged the very
libraries in `build/lib/ci`, and then that the libraries written again keep their tables; either
mismatch fails the run. The second run reads its decks from the cache, so its report counts no decks
or CPU time of its own unless the cache is emptied before it. The library report gives signoff's figure of the whole library in the same way,
read after its sign-off.

| corner | netlist | VDD | temperature |
|---|---|---|---|
| tt_0p70v_25c | fresh, every gate source at 0 V | 0.70 V | 25 C |
| tt_0p70v_125c_10y_held1 | aged, stored value 1 for 10 years | 0.70 V | 125 C |

Clock-to-QN is simulated for QN rising and falling after one active CLK edge (the falling one for
DFFLQNx1, whose clock idles high and whose rewrite pulse is a low pulse). The flop starts from
`.ic` on the slave latch node, and a short clock pulse writes the same value again so that the
floating stack nodes carry the charge of a real write. D changes 120 ps before the measured edge.
Delay is taken from CLK at 50% to QN at 50% of VDD and transition from 10% to 90%, the thresholds of
the kit's header. Input edges are straight ramps whose full length is the transition over 0.8. The
maximum time step is 1 ps: at 20 ps and 2.88 fF a 2 ps step moved a value by up to 0.108 ps from the
0.2 ps result and a 1 ps step by 0.024 ps, at 0.33, 0.53 and 1.76 s a run
(`python -m pinmargin.characterize.step_study`).

Pin capacitance of D and CLK is the charge of the driving source over the swing, with a 20 ps
ramp, CLK before its active edge while D moves (the master open) and D at the stored value while
CLK moves. Leakage is the supply current
averaged from 100 to 200 ps after an `.ic` clamp on the latch nodes is released, in each of the eight
states of CLK, D and the stored value, and `cell_leakage_power` is their mean.

The delay grid starts from the kit's 7x7 index (5 to 320 ps by 0.72 to 46.08 fF) with one more load
of 0.36 fF, because the D pin of a flop loads a driving QN with 0.54 to 0.59 fF, and below the
first load OpenSTA would extrapolate on a flop-to-flop path. The x3 flop starts from its own kit index, which
reaches 92.16 fF (`[characterize.index_2_cells]`). `make grids`
simulates the midpoint of every interval along both axes and the centre of every cell at
tt_0p70v_25c, and adds an index value where bilinear interpolation misses by more than 5% or 2 ps,
whichever is larger. It writes `pinmargin/grids/CELL.toml`, which is committed, and CI characterises
on that grid without growing it.

### Setup and hold

Setup and hold of D are found by a search on the skew between the 50% points of the D and CLK
ramps, one run serving two criteria. The flop starts in the state opposite to the one the edge must
capture. For setup, D moves to the new value at the skew before the edge. For hold, D reaches the
value to capture 120 ps before the CLK ramp starts, as in the delay deck, and holds it for at least
40 ps (the edge moves later where a slow D ramp needs it). It leaves the value at the skew after the
edge. The hold tables are for this timing, and a D that has held its value for longer can need less
hold time.
`rise_constraint` is for D rising.

| criterion | measure | holds when |
|---|---|---|
| pass-fail | QN from three nominal clock-to-QN delays after the CLK 50% point to half a delay later | QN stays within 10% of its new rail |
| pushout | QN at 1.1 nominal delays after the CLK 50% point (`[constraint] pushout_fraction`) | QN has crossed VDD/2, and pass-fail holds |

The nominal delay is the clock-to-QN at a relaxed skew, at the same CLK transition and 2.88 fF. The
pushout margin is smooth in the skew, so Brent's method finds its root, and the pass-fail boundary,
which lies on its early side, is bisected over the same runs. Each stops at a bracket of 0.1 ps or
at 14 steps, and a value is the passing end of its bracket. Where the cell fails before the pushout
is reached, the table takes the pass-fail value. A bracket whose ends give the same state is an
error. A point starts from a guess taken from its finished neighbours and widens its bracket a
limited number of times. At the second and later corners of a run, a cell's search follows its tables
at the corner before it: the first point is guessed at that corner's value, and each later guess
carries over the difference from that corner instead of the value. A guess only places the first
runs, so a value found this way differs from one found without it by less than the 0.1 ps bracket.
Liberty carries the pushout tables as `setup_rising` and `hold_rising` of
D, with `related_pin : "CLK"`. Constraint decks run at a 2 ps step (`[constraint] step_ps`).

At the first corner of a CI sample run, the search follows the committed Liberty of the same corner
in the same way. The folder is `[sample.ci] committed_lib_dir` (`lib/ci`), and both boundaries of a
point are guessed at the written pushout value. When the file is missing or cannot be parsed, the
cell is searched cold from the configured bracket, and so is a table that the file lacks. A written
value far from the cell's own can carry a neighbour's guess past the widening limit, and such a
table is then searched again from the bracket, its earlier runs counted with it. The log names the
reason for every cold table, and the Runs section of the sample report gives the start of each
corner. The library run does the same from `[sample.library] committed_lib_dir` (`lib/library`,
which holds tt_0p70v_25c), or from the file of that corner in its output folder where that one is
newer (see "Library run"). An unseen
point starts from the table under judgement, interpolated at the point. With `--earlier-report`, the
sample report sets the runs a point of every table beside those of an earlier sample report. At
tt_0p70v_25c the CI sample took 6.7 runs a point from the committed Liberty against 10.2 from the
bracket (`doc/reports/ci_sample.md` made at commit 65c5996 against the report made at commit 465cfa2).

The CI sample searches the pass-fail boundary at the first, a middle and the last index value of each
axis (`[sample.ci] pass_fail_points = "subset"`) and the pushout root alone at the other points. Where
the run at the root fails the pass-fail criterion there, the boundary lies above the root, so it is
searched after all and gives the value. The report gives the gap where the boundary was searched.
Unseen points lie off every grid, so under the subset they are searched for the pushout root alone,
with the same fallback. `make library` does the same (`[sample.library] pass_fail_points`).

The grid of each timing group starts at 5, 40 and 320 ps of D and CLK transition, and `make grids`
adds index values at tt_0p70v_25c as for the delay grid. The grids are committed as
`pinmargin/grids/CELL.{setup,hold}_{rising,falling}.toml`, named after the active edge. The command bench
`constraints_unseen` reads each corner's Liberty, bisects 8 points a table drawn from a scrambled Sobol
stream with a fixed seed (`[constraint] unseen_seed`) over the slew box in log scale, and prints the
worst ratio of |table - bisection| to the larger of 5% and 2 ps. The rows `dffhqnx1_setup_unseen`
and `dffhqnx1_hold_unseen` bound it at 1 at both CI corners. `make ci-sample` also replays every
setup rise value at each corner (the value holds and 1 ps short it is broken) and fails when one
does not, and sweeps the skew in 0.5 ps steps around one setup and one hold value.

The Liberty writer takes units, thresholds, slew derate, `default_max_transition` and the form of the
operating conditions from the header of the shipped SEQ library of the process
(`asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib`) and reads nothing else of that file. A library that holds
R and L cells reads the header of both the RVT and the LVT file and fails, naming the item and both
files, when a copied item differs between them. Operating conditions, `nom_voltage`, `nom_temperature` and `voltage_map` carry the
corner's own values, and `area` is the size of the cell's macro in the kit's LEF. The `ff` group and
the QN function come from the cell description. The tests read every written value back with
liberty-parser.

A Yosys script, `scripts/map_flops.tcl`, maps the design of `tests/cases/flop_pipeline.v` with
`dfflibmap` on each written library and the kit's logic libraries for `abc`.
`tests/test_yosys_mapping.py` requires every register to become DFFHQNx1_ASAP7_75t_R and proves the
mapped design equivalent to its RTL, once with the cell modelled from the written library and once
from the kit's functional model. A QN function written as `IQ` matches its own model, so only the
second proof catches it. The proofs run `clk2fflogic` on both sides first, because Yosys otherwise
treats every flop as a plain delay whatever its clock edge, and every CLK pin of a mapped design must
be driven straight from the clock port. The design of `tests/cases/edge_pipeline.v` has rising-edge
and falling-edge registers. On the committed library at tt_0p70v_25c (`lib/library/`), which the
run of that corner alone at commit 9d1b9e9 wrote for the four cells and which passed `signoff run` on
that corner (the `make library` run at commit e2c12a8 wrote the same values there), the falling-edge ones must map to DFFLQNx1_ASAP7_75t_R and the others to a
rising-edge flop of the library, with the same two proofs. A library whose DFFLQNx1 is clocked on
the wrong edge, or that lacks it, must fail.

`tests/test_yosys_scan.py` reads `tests/cases/scan_chain.v`, three SDFHx1_ASAP7_75t_R in a scan
chain, with the same library and proves it equivalent to the RTL of `tests/cases/scan_chain_rtl.v`,
with the cell modelled from the library and from the kit's model. The netlist with SE and SI swapped
on one stage fails both proofs, and a library whose next state inverts the mux fails the first.
`dfflibmap` with the whole library maps every register of `flop_pipeline.v` to a plain flop. It
leaves SDFHx1 out for the scan RTL as well, whose mux goes into logic in front of DFFHQNx1, and that
mapping must pass both proofs too.

## Scan flop and side states

SDFHx1_ASAP7_75t_R stores `((SE * SI) + (!SE * D))` at the rising CLK edge. Its constrained pins
matter in some side states only, so each `[[constrained]]` entry of its description names the pin
with the `when` and `sdf_cond` that Liberty gives it. Every level of the other data and side inputs
that the `when` allows is a side state of the entry, each is searched, and the table takes the
slowest of them at every point:

| pin | when | side states | sdf_cond |
|---|---|---|---|
| D | `!SE` | SI = 0, SI = 1 | `SE == 1'b0` |
| SI | `SE` | D = 0, D = 1 | `SE == 1'b1` |
| SE | `D * !SI` | D = 1 and SI = 0 | `D == 1'b1 && SI == 1'b0` |
| SE | `!D * SI` | D = 0 and SI = 1 | `D == 1'b0 && SI == 1'b1` |

The level of the input that the mux does not select matters. At tt_0p70v_25c, CLK 180 ps and SI 5 ps,
the SI setup for SI falling is -27.76 ps with D at 0 and -23.41 ps with D at 1. The stored value
that a level of the pin gives is taken from the `next_state` of the description, so the flop starts
each constraint deck at the value that the pin's old level selects. SE changes the stored value only
where D and SI differ, and a `when` that allows a side state in which the pin cannot change the stored
value is refused by the description, as is such a search, before anything is simulated.

Each pin gets a `setup_rising` and a `hold_rising` group for each of its side states, with the `when`
and `sdf_cond` of the state, and then one group without `when` for tools that ignore it. That group
holds the pointwise greatest of the pin's conditional tables. The conditional tables of SE cross, so
their greatest is not bilinear between grid points. The tables of a pin are therefore grown together
on one grid, `pinmargin/grids/CELL.PIN.{setup,hold}_rising.toml`, in which `make grids` adds a point
wherever any of them, or their greatest, misses by more than 5% or 2 ps. A cell with one constrained
pin keeps the file names without the pin.

The CLK to QN arc carries no `when`. Its `[[clock_to_output]]` entries list every static side state
in which the clock edge writes a new value: D moving with SE low (SI at 0 or 1) and SI moving with SE
high (D at 0 or 1). Each entry of the delay and transition tables is the greatest over these four
states, and the library report names the state that set each table's entries. Pin capacitance is
measured on D, SI, SE and CLK, and leakage in all 32 states of CLK, SE, D, SI and the stored value,
each with its `when`.

The unseen-point bench judges every table of the cell. A table with a `when` is compared with the
bisections of its side state, and a pin's table without `when` with the greater of its side states'
bisections at the same 16 points. The rows `sdfhx1_{d,si,se}_{setup,hold}_unseen` of
the locked `signoff/pinmargin_library.limits.toml` bound the worst of each pin and kind at 1.

Where SE ramps during the CLK edge, two SDFHx1 decks stopped at the 2 ps step with a time step too
small, under trapezoidal and Gear integration alike, and ran through at 1 ps and 1.5 ps. A constraint
run that fails is therefore run once more at half the maximum time step, and the log names it. A
second failure is an error, and runs that do not fail are unchanged.

## Library run

`make library` is the main job for the timing models. It ages the cells of `[sample.library]` in
`config/asap7.toml` (the three flip-flops and the scan flop) from the committed calibration, characterises them
on the committed grids at the four TT corners and writes `build/lib/pinmargin_asap7_{corner}.lib`.
Every delay and transition table is simulated again at 16 points that no grid held, and every setup
and hold table is bisected at 16 such points, drawn from the same Sobol stream as the CI bench.
Progress goes to the terminal, and an interrupted run resumes from the cache.

As in CI, the pass-fail boundary is searched at the 3x3 subset of each setup and hold table (the
first, a middle and the last index value of each axis) and the pushout root alone elsewhere and at
the unseen points; where the run at a root fails pass-fail, the boundary is searched after all and
the entry is starred. The first corner's search of each cell starts from the Liberty of that corner
in `lib/library` where it holds the cell, or from `build/lib` where the file there is newer; a file
whose library name, supply or temperature is another corner's is refused, and a missing or garbled
one leaves the cell to the bracket. Later corners follow the corner before. With
`EARLIER_REPORT=PATH` (a copy of an earlier `doc/reports/library.md`, since the run writes that file
at its end), the report sets its decks, times and runs a point beside the earlier run's.

`doc/reports/library.md` lists every cell, corner and arc with its grid, its worst unseen-point ratio,
the gap between the pushout and the pass-fail value over the subset points and its runs a point, the
start of each cell's search, at how many points each side state set a setup or hold table of the
scan flop, each cell's median errors against the kit's
tables at tt_0p70v_25c, what ageing does to every table at 125 C, and the decks, CPU time and wall
time of each corner. The ageing table gives, for every cell, held state and table, the least and
greatest aged-to-fresh ratio of the delay and transition tables and the least and greatest aged
minus fresh value in ps of the setup and hold tables, whose values cross zero, each with its point.
The run ends with `signoff run signoff/pinmargin_library.toml`, which includes the locked
`signoff/pinmargin_library.limits.toml`, replays the four libraries on their netlists and bounds the
unseen-point ratios of every cell at 1 with one bench a cell
(`constraints_unseen --points 16 --sample library --cell CELL`). signoff hands the bench a file that
only includes the corner's netlist; the bench simulates that netlist by its own path, so its decks
are those of the run's unseen points and are read from the cache.
Its last line is written into the report. Run it before a release and after any change to the
characterisation. The grids are not grown again by this run; `make grids CELLS="CELL ..."` does that (by default for the cells of `[sample.ci]`).

## Flop-to-flop path

A path is timed from the QN of one DFFHQNx1 to the D of another, with no other load on that net. Each
flop has a clock of its own with a long high phase, so the clock's minimum pulse width never sets a
result. The design is `sta/flop_path.v`:

| port or instance | role |
|---|---|
| `clk_launch` | CLK of the launch flop |
| `clk_capture` | CLK of the capture flop |
| `d` | D of the launch flop |
| `launch`, `capture` | DFFHQNx1_ASAP7_75t_R; `launch/QN` drives `capture/D` |

Three figures are taken for D rising and for D falling at the capture flop, with both clocks at the
20 ps transition of `[paths] clock_slew_ps`:

| figure | OpenSTA | ngspice |
|---|---|---|
| arrival | data arrival time at `capture/D` | launch CLK 50% to capture D 50% |
| setup interval | capture edge minus launch edge, less the setup slack | least interval at which the capture flop takes the new D within the pushout |
| hold delay | capture edge minus launch edge, plus the hold slack | largest capture-clock delay at which the capture flop still takes the old D within the pushout |

`sta/flop_path.tcl` reads the corner's Liberty and the Verilog, creates one clock per port,
propagates them so that the CLK pins see the port transition, and runs `report_checks` for setup and
hold to each edge at `capture/D`. An ideal clock would reach the pins at 0 ps and look up the
clock-to-QN there instead. The ngspice decks (`pinmargin/decks/flop_path.sp.j2`) hold both flops of the
corner's netlist, start them from `.ic`, and bisect the interval to 0.1 ps under the pushout criterion
of the constraint tables. The command bench `paths` prints each error in percent of ngspice, and the
rows `flop_path_arrival`, `flop_path_setup_interval` and `flop_path_hold_delay` bound the worst edge at
10% at both CI corners.

`signoff sim signoff/pinmargin.toml paths` at commit 4fad639 on the committed CI Liberty gave:

| corner | arrival error | setup interval error | hold delay error |
|---|---|---|---|
| tt_0p70v_25c | 2.40% | 2.41% | 1.34% |
| tt_0p70v_125c_10y_held1 | 2.58% | 2.53% | 1.35% |

OpenSTA is later than ngspice on every figure. The arrival in the path deck lies about 2% below the
launch flop's clock-to-QN simulated alone at the D pin's capacitance (`tests/test_paths_spice.py`),
so the D pin, whose Liberty capacitance is the charge over the full swing, loads the launch QN less
at its 50% point.

## Surrogate

Direct search of a setup or hold table at every ageing state costs a full table of bisections per
state. The surrogate instead predicts each constraint table of one cell and held state over four
inputs: data slew, clock slew, the largest NMOS shift and the largest PMOS shift. An ageing state is a
mission time and a stress supply, and it only sets those two shifts. The cell is always timed at its
corner's own supply and temperature (0.70 V and 125 C), because the supply moves clock-to-QN by more
than ten years of ageing. Every device keeps its share of the largest shift of its kind, from the held
state's stress class (DC whole, AC half, unstressed none) and its overdrive, so a point with given
shifts scales the NMOS and PMOS gate sources of the held state's aged netlist.

`make surrogate` runs `python -m pinmargin surrogate` on `[surrogate]` of `config/asap7.toml`
(DFFHQNx1_ASAP7_75t_R at tt_0p70v_125c_10y_held1). It runs in this order:

1. The stress classes of the held state are simulated again and must pass the structural
   cross-check. The held netlist must carry the shifts that those classes give at its own state
   (10 years at 0.70 V).
2. The box spans each table's slew index (log scale) and each shift from 0 to `box_factor` (1.2)
   times the largest of the 12 states: 1, 5, 10 and 15 years at 0.63, 0.70 and 0.77 V.
3. Each table takes the box's 16 corners and 32 points of a scrambled Sobol sequence (`plan_seed`), 48
   points, and 8 unseen points from a second stream (`unseen_seed`) whose slews lie off the grid.
4. Every point times the nominal clock-to-QN of both output edges at its clock slew, aged and with no
   shift. The sum of both edges must grow at every shifted point; otherwise the command prints
   `ageing check failed` and stops. One edge alone may get faster with correct ageing.
5. Every point is bisected under the pushout criterion, starting from the committed Liberty's table.
6. Each table gets a Gaussian process (scikit-learn `GaussianProcessRegressor`, anisotropic Matern
   kernel with white noise, `random_state` and `restarts` fixed) on the log slews and the shifts. The
   white noise is held at the spread of a value in the bisection's last 0.1 ps bracket, and a free
   hyperparameter at its bound fails the fit, as do fewer points than the plan or a point without a
   value.
7. At each unseen point the surrogate fills the table's committed grid at the point's shifts, and
   that written table, interpolated as OpenSTA does, is compared with the bisection. The ratio is
   |table - bisection| over the larger of 5% and 2 ps, and the fit's own ratio is given beside it.

The netlist of each point is handed to ngspice beside the deck under a name made of its shifts, so
the cache key holds its text and not a path. A copy of the project in another folder, such as
signoff's fault copies, reads the same results from its cache.

`make surrogate SURROGATE_REPORT=doc/reports/surrogate.md` writes the committed report: the states and
their shifts with the greatest value of each written table, the plan, the bisections against a direct
search of the same tables over the 12 states, the fit, every unseen point, a histogram of the ratios
for setup and hold (the plot goes to `build/reports`) with every miss, and the ageing check. In CI
the signoff bench `surrogate` runs the same command at tt_0p70v_125c_10y_held1 (its decks come from
the cache of `make surrogate`), and the rows `dffhqnx1_held1_surrogate_setup` and
`dffhqnx1_held1_surrogate_hold` bound the worst written ratio of each at 1. The surrogate across the
library, with one Liberty file a state, stands in `signoff/pending` as `plan:surrogate`.

## Inverter check

INVx1 is swept in DC at 0.5 mV steps, fresh and with a 50 mV PMOS shift. The maximum-gain point is
the vertex of the parabola through the three largest gain samples. Its movement is compared with
`dVTP / (1 + sqrt(beta_n / beta_p))`, where each beta comes from the slope of sqrt(Id) against Vgs
at the fresh switching point with the output held at VDD/2.

## Sign-off

`signoff/pinmargin.toml` includes the locked specification `signoff/pinmargin.limits.toml`, gives
each CI corner its Liberty file and DFFHQNx1 its corner netlist (`[[cell]] netlist`), and defines the
command benches `ring_pbti`, `ring_nbti`, `inverter`, `constraints_unseen`, `paths` and `surrogate`, which run
`python -m pinmargin bench NAME` on the netlist that signoff hands over. The locked rows include two
that bound the fitted shift at the last stress time to within 10% of the planted one, because the n
rows cannot see the size of the shift. On the Liberty, signoff checks that OpenSTA and Yosys read it,
replays every delay and slew table in ngspice at a grid point and between points (5% or 2 ps), checks
pin capacitance and leakage within a factor of 1.35, simulates the logic of QN against the written
function, and bounds the median error against the kit's tables at tt_0p70v_25c at 25%. The fault `tests/faults/swapped_subtraction.patch` must fail the n rows,
and `tests/faults/flipped_shift_sign.patch`, which makes every aged device stronger, must fail the
inverter row and the PBTI link row, and make `pinmargin surrogate` fail its ageing check.
`tests/faults/clock_path_dc.patch`, which gives the clock path the DC shift, must make
`pinmargin check-stress` and `pinmargin surrogate` fail the structural cross-check.

| document | contents |
|---|---|
| `doc/reports/ring_study.md` | figures of the last `make study` run |
| `calibration/asap7_tt_125c.toml` | the calibration that run wrote |
| `doc/reports/stress_classification.md` | the stress class and shift of every transistor of the six cells in both held states |
| `doc/reports/library.md` | the last `make library` run: every arc at every TT corner, its runs and times, and the library sign-off verdict |
| `doc/reports/ci_sample.md` | the CI sample's tables beside the kit's, the grid, pin capacitance, leakage and the ageing ratios |
| `lib/ci/*.lib` | the CI sample's Liberty |
| `doc/reports/surrogate.md` | the surrogate of DFFHQNx1 held at 1: states, plan, bisections against direct search, fit, unseen points and histogram |
| `doc/reports/ci_budget.md` | wall time, CPU-seconds and decks of each CI step, signoff check and bench on 2 cores, the slowest tests, and the budget for the parts to come |
| `doc/reports/ring_window.md` | the ring benches' figures over four wobble draws, and the cheaper windows, step and strides judged by their spread |
| `doc/reports/ring_series.md` | the ring benches' figures over strides of the series, judged by the same spread |
| `doc/design_review.rst` | failing cases of the design and the tests that cover them |

## CI budget

CI must end within 60 minutes on a 2-core machine, and machines of this kind differ in speed by about
3 times, so it is planned to 50 minutes under `taskset -c 0,1` on the slowest host seen, whose CI
sample ran 0.64 CPU-seconds of ngspice a deck. A faster host scales its 2-core time by 0.64 over its
own CPU-seconds a deck. Each step
of `make test` runs under `scripts/timed_step`, which prints its wall time and the CPU time of every
process it ran, every `pinmargin` command ends with its decks and ngspice CPU-seconds, and pytest
prints its 20 slowest tests and the ngspice total of its in-process runners. pytest runs one test
process a usable CPU (pytest-xdist, `PYTEST_WORKERS`, by default what `nproc` gives), each test file
in one process so that its module fixtures run once, and the processes' ngspice totals are added up. From the output of a
clean 2-core run and that clone's signoff folder and CI sample report,

    taskset -c 0,1 bash .ci/run 2>&1 | tee ci.log
    .venv/bin/python scripts/ci_budget.py --log ci.log --signoff build/signoff/pinmargin \
        --sample-report build/reports/ci_sample.md --conditions "Nothing else ran on the machine." \
        --cold-runs-a-point 10.2 --cold-source "the first corner of the CI sample report made at commit 465cfa2" \
        --output doc/reports/ci_budget.md

writes `doc/reports/ci_budget.md` with every step's wall time beside its scaled time, and estimates
what DHLx1 and ICGx1 will add from the measured costs, each cell with half the arcs check (its own
arcs replayed) and a cold start at the given runs a point. The surrogate has its own measured step.
The parts join in that order while the scaled CI stays within 50 minutes. With `--before` (the output of an earlier 2-core
run) or `--before-report` (an earlier budget report) and `--before-conditions`, it sets each step
against that run, both scaled.

The committed report comes from a clean clone at commit 637090e on 2 cores, alone, on a host whose CI
sample ran 0.48 CPU-seconds a deck: 1942 s, 2587 s scaled, against 1367 s (1715 s scaled) at commit
b9514f9 before the surrogate. The surrogate step took 524 s (698 s scaled, 2059 decks), and its
signoff bench read every deck from that step's cache. DHLx1 is estimated at 656 s scaled, which would
take CI to 3243 s, past 50 minutes, so neither DHLx1 nor ICGx1 fits yet; this stands in
`signoff/pending` as `plan:ci_budget`. Signoff's own simulations (the arcs check) count in the step's
CPU-seconds only.
