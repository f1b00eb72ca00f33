# pinstack

pinstack is a differential linear driver for a traveling-wave Mach-Zehnder
modulator in the transmit path of a radio-over-fiber remote unit. It is built on
SKY130, runs from one 3.3 V rail and is delivered as drop-in IP with its bias
trim. Each arm stacks three nfet_01v8 devices, so the rail is shared by three
1.8 V devices, and a resistive feedback loop around each stack sets gain,
bandwidth and stability. The outputs drive the 100 ohm differential load of the
modulator through off-chip chokes and bond wires.

```
                                                      board VDD
                                                         |
INP --[2x50 ohm, AC coupled]--+-- pre-driver --Cc--+-- stack A --+-- choke
INN --[                    ]--+   (diff pair)  --Cc--+-- stack B  |
                               ^    ^                 ^  ^  ^     OUTP -- 0.5 nH -- 50 ohm -- VDD
                              vcm  vbn          vg3 vg2  vb1      OUTN -- 0.5 nH -- 50 ohm -- VDD
                               |    |             |  |    |
                          divider   +--- bias: replica loop, 4-bit trim <-- IREF, TRIM[3:0]
```

## Results

The table is written by `doc/make_docs.py` (`make docs`) from the values of the
last whole sign-off run of `signoff/pinstack.toml`. Every figure comes from
transistor-level simulation with the core as its extracted layout (capacitance
only, parallel fingers merged) and the pre-driver and divider as schematics with
estimated wire loads. signoff's report calls these schematic figures, because
two of the three blocks have no layout.

<!-- results begin -->
From the run of signoff 1.6c on signoff/pinstack.toml of 2026-12-20 21:22 UTC (verdict OPEN). Rows with mismatch samples or package combinations show the worst at each corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| gain | ≥ 12 dB | 18.73 | 18.17 | 21.15 | 20.14 | met |
| f_high | ≥ 1.2 GHz | 3.421 | 2.891 | 3.305 | 4.64 | met |
| f_low | ≤ 50 MHz | 19.83 | 15.47 | 17.51 | 28.6 | met |
| op1db | ≥ 8 dBm | 13.19 | 13.18 | 13.87 | 12.42 | met |
| k | ≥ 1 | 5.723 | 4.192 | 3.498 | 6.464 | met |
| mu | ≥ 1 | 1.037 | 1.032 | 1.032 | 1.042 | met |
| bias_loop | ≥ 45 deg | 81.48 | 81.91 | 80.92 | 80.22 | met |
| stress_vds | ≤ 1.8 V | 1.536 | 1.575 | 1.672 | 1.518 | met |
| stress_vgs | ≤ 1.8 V | 1.147 | 1.215 | 1.225 | 1.037 | met |
| stress_vdg | ≤ 1.8 V | 0.86 | 0.8477 | 0.9003 | 0.8829 | met |
| iq_trimmed | ≤ 5 % | 0.8297 | 0.2899 | 0.9725 | 0.7981 | met |
| iq_trimmed_mismatch | ≤ 5 % | 1.111 (worst of 20) | 1.171 (worst of 20) | 1.035 (worst of 20) | 1.216 (worst of 20) | met |
| iq_untrimmed | ≤ 5 % | 6.252 (worst of 20) | 10.08 (worst of 20) | 9.138 (worst of 20) | 5.092 (worst of 20) | missed (stretch) |
| power | ≤ 330 mW | 210.1 |  |  |  | met |
| function_typical | ≥ 12 dB | 18.68 |  |  |  | met |
| function | ≥ 12 dB | 18.68 | 18.12 | 21.07 | 20.07 | met |
| model_gain | ≤ 0.5 dB |  |  |  |  | not measured |
| oip3 | ≥ 18 dBm |  |  |  |  | not measured (stretch) |
| nf | ≤ 8 dB | 6.964 | 7.65 | 5.335 | 6.112 | met (stretch) |
| stress_vbs | ≤ 1.95 V | 1.51 | 1.491 | 1.463 | 1.518 | met |
| powerup_vds | ≤ 1.8 V | 1.412 | 1.451 | 1.59 | 1.389 | met |
| powerup_vgs | ≤ 1.8 V | 1.031 | 1.042 | 1.069 | 0.9475 | met |
| powerup_vdg | ≤ 1.8 V | 0.9397 | 0.9597 | 1.008 | 0.9246 | met |
| powerup_vbs | ≤ 1.95 V | 1.112 | 1.045 | 1.032 | 1.202 | met |
| p1db_trimmed | ≤ 5 % | 0.7438 | 0.2381 | 1.051 | 0.9136 | met |
| p1db_start | ≤ 1 % | 0.04648 | 0.04625 | 0.0812 | 0.03127 | met |
| stress_trimmed | ≤ 5 % | 0.3209 | 0.9807 | 0.6494 | 0.9136 | met |
| gain_mismatch | ≥ 12 dB | 18.63 (worst of 20) | 18.1 (worst of 20) | 21.08 (worst of 20) | 20.06 (worst of 20) | met |
| f_high_mismatch | ≥ 1.2 GHz | 3.397 (worst of 20) | 2.872 (worst of 20) | 3.298 (worst of 20) | 4.626 (worst of 20) | met |
| f_low_mismatch | ≤ 50 MHz | 19.96 (worst of 20) | 15.57 (worst of 20) | 17.65 (worst of 20) | 28.83 (worst of 20) | met |
| k_package | ≥ 1 | 5.722 (worst of 4) | 4.191 (worst of 4) | 3.498 (worst of 4) | 6.464 (worst of 4) | met |
| mu_package | ≥ 1 | 1.007 (worst of 4) | 1.006 (worst of 4) | 1.006 (worst of 4) | 1.009 (worst of 4) | met |
| rf_loop | ≥ 45 deg | 94.71 | 103.6 | 96.31 | 78.17 | met |
| rf_loop_package | ≥ 45 deg | 94.71 (worst of 4) | 103.6 (worst of 4) | 96.3 (worst of 4) | 78.17 (worst of 4) | met |
| nf_ff_hot | ≤ 8 dB |  |  |  | 8.665 | missed (stretch) |

The drawn core alone, from the same run of `make check` on signoff/core.toml (verdict PASS, with DRC and LVS):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| stress_vds | ≤ 1.8 V | 1.714 | 1.619 | 1.772 | 1.746 | met |
<!-- results end -->

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.135 to 3.465 V, ground |
| INP, INN | input | RF input, 100 ohm differential termination on chip, AC coupled inside |
| OUTP, OUTN | output | open drains of the top stack devices, each fed from the rail by an external choke |
| IREF | input | 100 uA reference current sunk by the IP |
| TRIM3..TRIM0 | input | static output-stage current trim, CMOS levels to VDD, 1000 is mid-scale |

The circuits are hand-written SPICE in `circuits/`, one block a file, with the
top level in `circuits/pinstack.spice`. The benches are plain ngspice decks in
`benches/` around one shared fixture (`fixture.spice` and `load.spice`), and
`pinstack/` holds the Python measurements that turn each bench's data into its
figures. How the design works, and why each size is what it is, is written up in
`doc/`.

## Trim procedure

Every part is trimmed once at power-up, with the RF input idle. Step the code
from 0 to 15, measure the output-stage current (the sum of the two choke
currents) at each code, and keep the code whose current is nearest 40 mA. One
code step is 2.5 % of the mid-scale current, so the trimmed current lies within
1.25 % of 40 mA plus the step error. Every bench of the project runs this search
at its own operating point first and is measured at the code it picked.
`doc/crossings.rst` gives the code chosen and the current reached at each
crossing of the specification's ranges.

## Running it

Two commands set up and run the sign-off, and then the tests:

```
make setup signoff
make check
```

`make check` runs the pytest suite, draws the core from `layout/core.tcl`
(`make layout`), and then runs `signoff run` on `signoff/pinstack.toml` (the
whole driver) and on `signoff/core.toml` (the drawn core alone, with DRC and
LVS). It prints the open items of `signoff/pending` after both verdicts. CI runs
`.ci/run`, which installs what the project uses and then runs `make check`. On
8 cores the whole of `make check` took 423 s in the CI run on a clean clone that finished at 2026-12-20 22:00 UTC,
against a budget of 30 minutes.
`make sim BENCH=p1db CORNER=ss_hot` runs one bench at one corner while
designing, and `make crossings` runs the block benches and the main benches at
the crossings of the specification's ranges, outside CI.

The project needs ngspice 45, Magic, Netgen and KLayout, the SKY130 kit under
`PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`,
the sign-off command of this design flow. signoff runs every bench at every corner and mismatch sample and
holds each figure to the specification's limits. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`, which CI prints.

## Documents

| File | Content |
|---|---|
| `doc/design_review.rst` | faults found in the plan and in the review of the whole driver, their fixes and the runs that cover them |
| `doc/error_budget.rst` | spread of gain, band edges and quiescent current over corners, crossings and mismatch, schematic against extracted core, and what the trim recovers |
| `doc/crossings.rst` | every bench at the crossings of the specification's ranges, with every miss |
| `doc/layout.rst` | the drawn core: floorplan, matching, extraction and the deep n-well junction |
| `doc/failure_notes.rst` | each design failure met so far, with its cause and fix |

## Drawn core

![The drawn core](doc/core_layout.png)

The core is drawn in Magic from the kit's device generators by `layout/core.tcl`
(`make layout`; `make layout-png` draws the picture). `doc/layout.rst`
describes it.

What is not built or not met yet is listed, with its reason, in
`signoff/pending`.

