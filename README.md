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
From the run of signoff 1.6c on signoff/pinstack.toml of 2026-12-20 22:21 UTC (verdict OPEN). Rows with mismatch samples or package combinations show the worst at each corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| gain | ≥ 12 dB | 18.71 | 18.14 | 21.16 | 20.1 | met |
| f_high | ≥ 1.2 GHz | 3.414 | 2.883 | 3.316 | 4.615 | met |
| f_low | ≤ 50 MHz | 19.81 | 15.45 | 17.52 | 28.5 | met |
| op1db | ≥ 8 dBm | 13.16 | 13.11 | 13.95 | 12.39 | met |
| k | ≥ 1 | 5.73 | 4.197 | 3.503 | 6.502 | met |
| mu | ≥ 1 | 1.037 | 1.032 | 1.032 | 1.042 | met |
| bias_loop | ≥ 45 deg | 81.54 | 82.12 | 81.24 | 80.37 | met |
| stress_vds | ≤ 1.8 V | 1.584 | 1.616 | 1.653 | 1.562 | met |
| stress_vgs | ≤ 1.8 V | 1.141 | 1.21 | 1.219 | 1.036 | met |
| stress_vdg | ≤ 1.8 V | 0.8276 | 0.8244 | 0.8814 | 0.9006 | met |
| iq_trimmed | ≤ 5 % | 0.5674 | 0.3962 | 0.9851 | 0.9562 | met |
| iq_trimmed_mismatch | ≤ 5 % | 1.136 (worst of 20) | 1.151 (worst of 20) | 0.8968 (worst of 20) | 1.211 (worst of 20) | met |
| iq_untrimmed | ≤ 5 % | 6.512 (worst of 20) | 10.88 (worst of 20) | 9.606 (worst of 20) | 4.888 (worst of 20) | missed (stretch) |
| power | ≤ 330 mW | 209.7 |  |  |  | met |
| function_typical | ≥ 12 dB | 18.66 |  |  |  | met |
| function | ≥ 12 dB | 18.66 | 18.09 | 21.09 | 20.03 | met |
| model_gain | ≤ 0.5 dB |  |  |  |  | not measured |
| oip3 | ≥ 18 dBm |  |  |  |  | not measured (stretch) |
| nf | ≤ 8 dB | 6.965 | 7.652 | 5.334 | 6.113 | met (stretch) |
| stress_vbs | ≤ 1.95 V | 1.479 | 1.455 | 1.431 | 1.52 | met |
| powerup_vds | ≤ 1.8 V | 1.435 | 1.504 | 1.596 | 1.393 | met |
| powerup_vgs | ≤ 1.8 V | 1.024 | 1.038 | 1.06 | 0.9409 | met |
| powerup_vdg | ≤ 1.8 V | 0.9462 | 0.9685 | 1.015 | 0.9181 | met |
| powerup_vbs | ≤ 1.95 V | 1.082 | 1.012 | 1.001 | 1.172 | met |
| p1db_trimmed | ≤ 5 % | 0.4825 | 0.4465 | 0.9067 | 1.069 | met |
| p1db_start | ≤ 1 % | 0.0465 | 0.04635 | 0.07762 | 0.03075 | met |
| stress_trimmed | ≤ 5 % | 0.5155 | 1.193 | 0.8355 | 1.069 | met |
| gain_mismatch | ≥ 12 dB | 18.62 (worst of 20) | 18.08 (worst of 20) | 21.06 (worst of 20) | 20.02 (worst of 20) | met |
| f_high_mismatch | ≥ 1.2 GHz | 3.391 (worst of 20) | 2.874 (worst of 20) | 3.291 (worst of 20) | 4.601 (worst of 20) | met |
| f_low_mismatch | ≤ 50 MHz | 19.93 (worst of 20) | 15.58 (worst of 20) | 17.63 (worst of 20) | 28.73 (worst of 20) | met |
| k_package | ≥ 1 | 5.73 (worst of 4) | 4.196 (worst of 4) | 3.503 (worst of 4) | 6.501 (worst of 4) | met |
| mu_package | ≥ 1 | 1.007 (worst of 4) | 1.006 (worst of 4) | 1.006 (worst of 4) | 1.009 (worst of 4) | met |
| rf_loop | ≥ 45 deg | 94.92 | 103.8 | 96.13 | 78.61 | met |
| rf_loop_package | ≥ 45 deg | 94.92 (worst of 4) | 103.8 (worst of 4) | 96.13 (worst of 4) | 78.61 (worst of 4) | met |
| nf_ff_hot | ≤ 8 dB |  |  |  | 8.668 | missed (stretch) |

The drawn core alone, from the same run of `make check` on signoff/core.toml (verdict PASS, with DRC and LVS):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| stress_vds | ≤ 1.8 V | 1.692 | 1.685 | 1.753 | 1.713 | met |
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
8 cores the whole of `make check` took 414 s in the CI run on a clean clone that finished at 2026-12-20 22:40 UTC,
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

