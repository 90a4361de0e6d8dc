# pinmargin

pinmargin writes aged timing models for the sequential cells of the ASAP7 PDK. It calibrates the
BTI threshold shift of the transistors from a BTI-sensitive and a BTI-insensitive ring oscillator
simulated in ngspice, decides which transistors of a cell are under DC and which under AC stress,
and characterises setup, hold and clock-to-Q of the aged cells into Liberty that OpenSTA and Yosys
read.

Release 1 is built so far: the ring method on NAND2xp33_ASAP7_75t_R (PBTI) and NOR2xp33_ASAP7_75t_R
(NBTI) and the inverter check of the gate source on INVx1_ASAP7_75t_R. Every part that is not built
yet stands in `signoff/pending`.

## Set-up and the two commands

You need Python 3.11, ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 PDK under `$PDK_ROOT/asap7`,
GNU make and the `signoff` command, which is the project's sign-off tool. Both commands create the
virtual environment `.venv` from `requirements.txt` on their first run.

| command | what it does |
|---|---|
| `make study` | The main job on the embedded default `config/asap7.toml`: both ring pairs at the stress supply (1.0 V, 125 C) and the inverter check, with the report `doc/reports/release1.md`. |
| `make test` | `signoff run signoff/pinmargin.toml`, then pytest, then prints `signoff/pending`. It fails when either fails. |

Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`.

Results are cached in `build/cache.sqlite` by the deck text and every file it reads, so a repeated
run simulates only what changed. Use `--jobs N` to set the number of ngspice processes (one per core
by default), for example `.venv/bin/pinmargin --jobs 2 study`.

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

## Inverter check

INVx1 is swept in DC at 0.5 mV steps, fresh and with a 50 mV PMOS shift. The maximum-gain point is
the vertex of the parabola through the three largest gain samples. Its movement is compared with
`dVTP / (1 + sqrt(beta_n / beta_p))`, where each beta comes from the slope of sqrt(Id) against Vgs
at the fresh switching point with the output held at VDD/2.

## Sign-off

`signoff/pinmargin.toml` includes the locked specification `signoff/pinmargin.limits.toml` and
defines the command benches `ring_pbti`, `ring_nbti` and `inverter`, which run
`python -m pinmargin bench NAME` on the netlist that signoff hands over. Its own rows bound the
fitted shift at the last stress time to within 10% of the planted one, because the n rows cannot
see the size of the shift. The fault `tests/faults/swapped_subtraction.patch` must fail the n rows.

| document | contents |
|---|---|
| `doc/reports/release1.md` | figures of the last `make study` run |
| `doc/design_review.rst` | failing cases of the design and the tests that cover them |
