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
From the run of signoff 1.6c on signoff/pinstack.toml of 2026-12-20 18:36 UTC (verdict OPEN). Rows with mismatch samples show the worst sample at each corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| gain | ≥ 12 dB | 18.92 | 18.41 | 21.34 | 20.26 | met |
| f_high | ≥ 1.2 GHz | 5.564 | 4.722 | 5.356 | 7.469 | met |
| f_low | ≤ 50 MHz | 21.07 | 16.35 | 18.55 | 30.47 | met |
| op1db | ≥ 8 dBm | 13.42 | 13.45 | 14.13 | 12.52 | met |
| k | ≥ 1 | 4.123 | 3.147 | 2.631 | 4.647 | met |
| mu | ≥ 1 | 1.072 | 1.068 | 1.068 | 1.072 | met |
| bias_loop | ≥ 45 deg | 79.98 | 80.11 | 79.23 | 78.7 | met |
| stress_vds | ≤ 1.8 V | 1.559 | 1.554 | 1.649 | 1.601 | met |
| stress_vgs | ≤ 1.8 V | 1.155 | 1.224 | 1.233 | 1.056 | met |
| stress_vdg | ≤ 1.8 V | 0.9088 | 0.8932 | 0.8758 | 0.9797 | met |
| iq_trimmed | ≤ 5 % | 1.202 | 0.6039 | 0.3302 | 0.2196 | met |
| iq_trimmed_mismatch | ≤ 5 % | 1.216 (worst of 20) | 1.115 (worst of 20) | 1.142 (worst of 20) | 1.211 (worst of 20) | met |
| iq_untrimmed | ≤ 5 % | 7.509 (worst of 20) | 9.58 (worst of 20) | 10.28 (worst of 20) | 8.105 (worst of 20) | missed (stretch) |
| power | ≤ 330 mW | 211.8 |  |  |  | met |
| function_typical | ≥ 12 dB | 18.87 |  |  |  | met |
| function | ≥ 12 dB | 18.87 | 18.36 | 21.27 | 20.19 | met |
| model_gain | ≤ 0.5 dB |  |  |  |  | not measured |
| oip3 | ≥ 18 dBm |  |  |  |  | not measured (stretch) |
| nf | ≤ 8 dB | 6.917 | 7.587 | 5.3 | 6.076 | met (stretch) |
| stress_vbs | ≤ 1.95 V | 1.559 | 1.537 | 1.51 | 1.601 | met |
| powerup_vds | ≤ 1.8 V | 1.402 | 1.421 | 1.579 | 1.382 | met |
| powerup_vgs | ≤ 1.8 V | 1.036 | 1.052 | 1.11 | 1.032 | met |
| powerup_vdg | ≤ 1.8 V | 1.008 | 0.9861 | 1.11 | 1.032 | met |
| powerup_vbs | ≤ 1.95 V | 1.157 | 1.09 | 1.077 | 1.244 | met |
| p1db_trimmed | ≤ 5 % | 1.119 | 0.6643 | 0.4172 | 0.3195 | met |
| p1db_start | ≤ 1 % | 0.04752 | 0.0502 | 0.08432 | 0.0293 | met |
| stress_trimmed | ≤ 5 % | 0.0228 | 0.08375 | 0.1986 | 0.3195 | met |
| gain_mismatch | ≥ 12 dB | 18.83 (worst of 20) | 18.36 (worst of 20) | 21.27 (worst of 20) | 20.18 (worst of 20) | met |
| f_high_mismatch | ≥ 1.2 GHz | 5.509 (worst of 20) | 4.701 (worst of 20) | 5.332 (worst of 20) | 7.441 (worst of 20) | met |
| f_low_mismatch | ≤ 50 MHz | 21.17 (worst of 20) | 16.45 (worst of 20) | 18.65 (worst of 20) | 30.65 (worst of 20) | met |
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
8 cores the whole of `make check` took 128 s in the last CI run on a clean clone,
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

