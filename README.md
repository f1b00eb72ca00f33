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
                                    |
                                    +--- enable sequencer: stack first, tail inside it <-- EN
```

## Results

The tables are written by `doc/make_docs.py` (`make docs`) from the values of
the last whole sign-off run. Every figure except the model rows comes from
transistor-level simulation with the core, the pre-driver and the divider each
as its extracted layout (capacitance only, parallel fingers merged), joined by
the ideal top level. The model rows (model_*, oip3) come from the behavioural
model, fitted in the same run from block simulations on the same netlists, and
compared there with the whole driver. The assembled IP has a configuration of
its own, signoff/ip.toml, which runs DRC, LVS, the LEF check and the rows that
the wiring between the blocks could break (the tone gain, stress at
compression, mu with the package varied, the Rf loop, the standby current, both
enable transitions and the stress through EN cycles) on the whole IP extracted
flat, at tt and at each row's tightest corner. Each drawn block's own
configuration adds DRC, LVS and one or more rows on that block alone.

<!-- results begin -->
From the run of signoff 1.6c on signoff/pinstack.toml of 2026-12-21 09:51 UTC (verdict PASS). Rows with mismatch samples or package combinations show the worst at each corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| gain | ≥ 12 dB | 21.66 | 20.89 | 24.09 | 23.2 | met |
| f_high | ≥ 1.2 GHz | 2.897 | 2.43 | 2.789 | 3.962 | met |
| f_low | ≤ 50 MHz | 24.27 | 19.24 | 21.72 | 34.64 | met |
| op1db | ≥ 8 dBm | 14.05 | 13.67 | 14.63 | 13.04 | met |
| k | ≥ 1 | 3.192 | 2.598 | 2.125 | 3.509 | met |
| mu | ≥ 1 | 1.034 | 1.03 | 1.03 | 1.04 | met |
| bias_loop | ≥ 45 deg | 81.05 | 81.76 | 80.74 | 79.78 | met |
| stress_vds | ≤ 1.8 V | 1.649 | 1.649 | 1.715 | 1.594 | met |
| stress_vgs | ≤ 1.8 V | 1.186 | 1.234 | 1.244 | 1.06 | met |
| stress_vdg | ≤ 1.8 V | 1.041 | 0.9171 | 0.949 | 1.013 | met |
| iq_trimmed | ≤ 5 % | 0.5397 | 0.4651 | 0.9471 | 0.9844 | met |
| iq_trimmed_mismatch | ≤ 5 % | 1.038 (worst of 20) | 1.15 (worst of 20) | 1.163 (worst of 20) | 1.257 (worst of 20) | met |
| iq_untrimmed | ≤ 5 % | 5.655 (worst of 20) | 8.402 (worst of 20) | 7.934 (worst of 20) | 7.406 (worst of 20) | missed (stretch) |
| power | ≤ 330 mW | 246.7 |  |  |  | met |
| function_typical | ≥ 12 dB | 21.58 |  |  |  | met |
| function | ≥ 12 dB | 21.58 | 20.81 | 23.97 | 23.09 | met |
| model_gain | ≤ 0.5 dB | 0.05938 | 0.1224 | 0.05779 | 0.02263 | met |
| oip3 | ≥ 18 dBm | 23.06 | 22.88 | 24.04 | 22.61 | met (stretch) |
| nf | ≤ 8 dB | 6.073 | 6.721 | 4.638 | 5.295 | met (stretch) |
| stress_vbs | ≤ 1.95 V | 1.605 | 1.52 | 1.501 | 1.588 | met |
| powerup_vds | ≤ 1.8 V | 1.484 | 1.526 | 1.643 | 1.457 | met |
| powerup_vgs | ≤ 1.8 V | 0.9943 | 1.034 | 1.05 | 0.9774 | met |
| powerup_vdg | ≤ 1.8 V | 1.231 | 1.269 | 1.421 | 1.177 | met |
| powerup_vbs | ≤ 1.95 V | 1.484 | 1.446 | 1.643 | 1.457 | met |
| p1db_trimmed | ≤ 5 % | 0.4528 | 0.5162 | 0.8678 | 1.098 | met |
| p1db_start | ≤ 1 % | 0.08045 | 0.07583 | 0.13 | 0.0566 | met |
| stress_trimmed | ≤ 5 % | 0.5406 | 1.166 | 0.8529 | 1.098 | met |
| gain_mismatch | ≥ 12 dB | 21.58 (worst of 20) | 20.83 (worst of 20) | 24.01 (worst of 20) | 23.15 (worst of 20) | met |
| f_high_mismatch | ≥ 1.2 GHz | 2.871 (worst of 20) | 2.42 (worst of 20) | 2.763 (worst of 20) | 3.947 (worst of 20) | met |
| f_low_mismatch | ≤ 50 MHz | 24.44 (worst of 20) | 19.39 (worst of 20) | 21.88 (worst of 20) | 34.89 (worst of 20) | met |
| k_package | ≥ 1 | 3.191 (worst of 4) | 2.597 (worst of 4) | 2.124 (worst of 4) | 3.509 (worst of 4) | met |
| mu_package | ≥ 1 | 1.007 (worst of 4) | 1.006 (worst of 4) | 1.006 (worst of 4) | 1.008 (worst of 4) | met |
| rf_loop | ≥ 45 deg | 94.87 | 103.8 | 96.1 | 78.57 | met |
| rf_loop_package | ≥ 45 deg | 94.87 (worst of 4) | 103.8 (worst of 4) | 96.1 (worst of 4) | 78.57 (worst of 4) | met |
| nf_ff_hot | ≤ 8 dB |  |  |  | 7.582 | met (stretch) |
| flatness | ≤ 1 dB | 0.3111 | 0.5188 | 0.3604 | 0.09782 | met |
| model_f_high | ≤ 10 % | 1.126 | 0.183 | 1.004 | 2.328 | met |
| model_f_low | ≤ 10 % | 0.4894 | 0.8389 | 0.7285 | 0.8279 | met |
| model_nf | ≤ 0.5 dB | 0.03842 | 0.04736 | 0.03402 | 0.02578 | met |
| model_trim | ≤ 1 % | 0.0575 | 0.1435 | 0.1365 | 0.06875 | met |
| standby_current | ≤ 0.5 mA | 0.3019 | 0.2459 | 0.2634 | 0.3812 | met |
| turn_on | ≤ 1 us | 0.5379 | 0.6937 | 0.6421 | 0.4057 | met |
| turn_off | ≤ 1 us | 0.5729 | 0.7636 | 0.6604 | 0.4053 | met |
| standby_vds | ≤ 1.8 V | 1.504 | 1.517 | 1.371 | 1.491 | met |
| standby_vgs | ≤ 1.8 V | 0.703 | 0.7069 | 0.8018 | 0.6936 | met |
| standby_vdg | ≤ 1.8 V | 1.504 | 1.517 | 1.371 | 1.491 | met |
| standby_vbs | ≤ 1.95 V | 1.504 | 1.517 | 1.371 | 1.491 | met |
| enable_vds | ≤ 1.8 V | 1.686 | 1.693 | 1.538 | 1.664 | met |
| enable_vgs | ≤ 1.8 V | 1.016 | 1.083 | 1.095 | 1.017 | met |
| enable_vdg | ≤ 1.8 V | 1.588 | 1.595 | 1.452 | 1.57 | met |
| enable_vbs | ≤ 1.95 V | 1.686 | 1.693 | 1.538 | 1.664 | met |
| enable_rf_vds | ≤ 1.8 V | 1.688 | 1.695 | 1.63 | 1.665 | met |
| enable_rf_vgs | ≤ 1.8 V | 1.154 | 1.211 | 1.222 | 1.036 | met |
| enable_rf_vdg | ≤ 1.8 V | 1.595 | 1.603 | 1.458 | 1.575 | met |
| enable_rf_vbs | ≤ 1.95 V | 1.688 | 1.695 | 1.539 | 1.665 | met |
| powerup_standby_vds | ≤ 1.8 V | 1.489 | 1.561 | 1.528 | 1.468 | met |
| powerup_standby_vgs | ≤ 1.8 V | 1.28 | 1.299 | 1.493 | 1.285 | met |
| powerup_standby_vdg | ≤ 1.8 V | 1.443 | 1.402 | 1.493 | 1.468 | met |
| powerup_standby_vbs | ≤ 1.95 V | 1.443 | 1.402 | 1.261 | 1.468 | met |

The assembled IP, extracted flat with the wiring between its blocks, from the same run of `make signoff` on signoff/ip.toml (verdict PASS, with DRC, LVS and the LEF check):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| ip_gain | ≥ 12 dB | 21.55 |  |  |  | met |
| ip_stress_vds | ≤ 1.8 V | 1.649 |  | 1.715 |  | met |
| ip_stress_vgs | ≤ 1.8 V | 1.186 |  | 1.244 |  | met |
| ip_stress_vdg | ≤ 1.8 V | 1.041 |  | 0.9488 |  | met |
| ip_mu_package | ≥ 1 | 1.007 (worst of 4) | 1.006 (worst of 4) |  |  | met |
| ip_rf_loop | ≥ 45 deg | 94.87 |  |  | 78.57 | met |
| ip_standby_current | ≤ 0.5 mA | 0.3019 |  |  | 0.3812 | met |
| ip_turn_on | ≤ 1 us | 0.538 | 0.6937 |  |  | met |
| ip_turn_off | ≤ 1 us | 0.5729 | 0.7636 |  |  | met |
| ip_enable_vds | ≤ 1.8 V | 1.686 | 1.693 |  |  | met |
| ip_enable_vgs | ≤ 1.8 V | 1.016 | 1.083 |  |  | met |
| ip_enable_vdg | ≤ 1.8 V | 1.587 | 1.595 |  |  | met |
| ip_enable_rf_vds | ≤ 1.8 V | 1.688 | 1.695 |  |  | met |
| ip_enable_rf_vgs | ≤ 1.8 V | 1.154 | 1.21 |  |  | met |
| ip_enable_rf_vdg | ≤ 1.8 V | 1.595 | 1.603 |  |  | met |

The drawn core alone, from the same run of `make signoff` on signoff/core.toml (verdict PASS, with DRC and LVS):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| stress_vds | ≤ 1.8 V | 1.678 | 1.675 | 1.739 | 1.695 | met |

The drawn pre-driver alone, from the same run of `make signoff` on signoff/predriver.toml (verdict PASS, with DRC and LVS):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| predriver_gain | ≥ -2 dB | 5.978 | 5.791 | 7.706 | 5.483 | met |

The drawn divider alone, from the same run of `make signoff` on signoff/divider.toml (verdict PASS, with DRC and LVS):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| vg3_ratio | ≥ 0.92 and ≤ 0.93 | 0.925 | 0.925 | 0.925 | 0.925 | met |
| vg2_ratio | ≥ 0.595 and ≤ 0.605 | 0.6 | 0.6 | 0.6 | 0.6 | met |
| vg3_ratio_mismatch | ≥ 0.92 and ≤ 0.93 | 0.9255 (worst of 20) |  |  |  | met |
| vg2_ratio_mismatch | ≥ 0.595 and ≤ 0.605 | 0.5991 (worst of 20) |  |  |  | met |
<!-- results end -->

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.135 to 3.465 V, ground |
| INP, INN | input | RF input, 100 ohm differential termination on chip, AC coupled inside |
| OUTP, OUTN | output | open drains of the top stack devices, each fed from the rail by an external choke |
| IREF | input | 100 uA reference current sunk by the IP |
| TRIM3..TRIM0 | input | static output-stage current trim, CMOS levels to VDD, 1000 is mid-scale |
| EN | input | enable, CMOS levels to VDD, high is on; low is standby, for the receive slots of time-division duplex |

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
1.25 % of 40 mA plus the step error. This holds at the supply and temperature of
the trim. The code does not track them, and a code held while the supply moves
across its range can leave the current more than 5 % from 40 mA, so the part is
trimmed again once the supply or the die temperature has moved. Every bench of
the project runs this search at its own operating point first and is measured
at the code it picked. `doc/crossings.rst` gives the code chosen and the current
reached at each crossing of the specification's ranges.

## Behavioural model

`pinstack/model.py` describes the driver as the half circuit of its
differential path: the pre-driver as a transconductance with its input coupling
and one pole into R_D and C_D, and each arm as a shunt-feedback stage with Cc,
Rb, Rf, Cfb and the stack's transconductance. A memoryless cubic in the
pre-driver and a square and cubic law in the stack give IM3 for any two tones,
and the same network refers each block's noise to the input. The command bench
`model` (`benches/model.py`) fits these parameters at every corner from
simulations of the pre-driver and the core on their own, each as its extracted
layout, and then compares the model with the whole driver on gain at
1 GHz, both band edges, noise figure and the current at every trim code.
`doc/model.rst` gives the equations and the fits.

pinstack has no clocked logic. The trim code is a static pin whose inverters are
transistors in the trim array, and the enable sequencer is a few thick-oxide
gates around three RC delays, drawn as transistors and simulated with the rest
of the driver at every corner. So the project has no RTL, no logic bench and no
OpenROAD flow.

## Enable mode

EN high is the driver as it always was. EN low is standby for the receive slots
of a time-division duplex link: the pre-driver tail, the stack bias and the
trim mirror are off and the divider stays on, so the outputs rest at VDD through
their chokes and the upper gates hold their bias. The inner stack nodes are held
by 5 uA trickles, so that no 1.8 V device sees more than 1.8 V in standby.

The sequencer in the core orders the two edges. On EN rising the stack comes up
first, with a switch across each Rb holding the M1 gates on the bias follower,
and the pre-driver tail follows once the stack's current is up. The bypass
opens once the tail has settled, and only then does the full RF drive reach the
stack. On EN falling the bypass closes at once, the tail's gate ramps down at a
constant current while a switched sink keeps the follower holding the M1 gates,
and the stack goes off once the tail is off. A supply detector keeps the IP in
standby until VDD has passed about 2 V, so EN may be tied high at power-up.

## Running it

Two commands set up and run the sign-off, and then the tests:

```
make setup signoff
make check
```

`make check` runs the pytest suite, draws every block and the assembled IP
from their scripts in `layout/` (`make layout`), runs Magic's antenna check on
each of them (`make antenna`, below), and then runs `signoff run` on five
configurations side by side: `signoff/pinstack.toml` (the whole driver on the
three extracted blocks), `signoff/ip.toml` (the assembled IP extracted flat,
with DRC, LVS and the LEF check), and `signoff/core.toml`,
`signoff/predriver.toml` and `signoff/divider.toml` (each drawn block alone,
with DRC and LVS). Each configuration's output is printed whole when it ends,
and the open items of `signoff/pending` follow the five verdicts.

signoff runs no antenna rules, so `make antenna` stands in with Magic's
`antennacheck` (layout/antenna.tcl, read by layout/antenna.py). It first draws
tests/cases/antenna_plate.tcl, minimum gates on large li, metal1 to metal4 and
MIM plates, and fails unless every one of them is reported and the small and
diode-tied controls are not. It then fails on any violation, or any log that
does not show a finished check, on the core, the pre-driver, the divider and
the IP. Magic's check never looks at poly, which stays in `signoff/pending`.

CI runs `.ci/run`, which installs what the project uses and then runs `make
check`. On 8 cores the whole of `make check` took 606 s in the CI run on a
clean clone that finished at 2026-12-21 10:09 UTC (commit af61ed2), against a
budget of 25 minutes.

`make sim BENCH=p1db CORNER=ss_hot` runs one bench at one corner while
designing. Longer records run outside CI, each after a whole sign-off run:

| Target | Record |
|---|---|
| `make extraction-steps` | the ac bench with each block's extraction added in turn, for the error budget |
| `make crossings` | block benches and main benches at the crossings of the specification's ranges, written to `doc/crossings.rst` |
| `make absmax` | the stress sweep carried past compression at 3.465 V on the assembled IP, for the absolute maximum input level |
| `make twotone` | two-tone IM3 of the assembled IP on transistors beside the model's, written to `doc/twotone.rst` |
| `make enable-cycle` | a tone 10 dB below compression through an EN cycle on the assembled IP at tt, for the datasheet's plot |
| `make datasheet` | `doc/datasheet.rst` and its plots, from the last sign-off run, `make absmax` and `make enable-cycle` |
| `make docs` | the results above, the error budget |

The project needs ngspice 45, Magic, Netgen and KLayout, the SKY130 kit under
`PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`,
the sign-off command of this design flow. signoff runs every bench at every corner and mismatch sample and
holds each figure to the specification's limits. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`, which CI prints.

## Documents

| File | Content |
|---|---|
| `doc/datasheet.rst` | the datasheet: pins, operating conditions, trim, enable timing and standby, every figure with its source and run, absolute maximum ratings |
| `doc/model.rst` | the behavioural model's equations and how its parameters are fitted |
| `doc/twotone.rst` | two-tone intermodulation on transistors beside the model |
| `doc/design_review.rst` | faults found in the plan and in the review of the whole driver, their fixes and the runs that cover them |
| `doc/error_budget.rst` | spread of gain, band edges and quiescent current over corners, crossings and mismatch, schematic against extracted core, and what the trim recovers |
| `doc/crossings.rst` | the block benches and the main benches at the crossings of the specification's ranges, with every miss; the enable benches were not run there |
| `doc/layout.rst` | the drawn blocks and the assembled IP: floorplans, pins, the wiring between the blocks and its current densities, matching, extraction and the deep n-well junction |
| `doc/failure_notes.rst` | each design failure met so far, with its cause and fix |

## The drawn IP

![The assembled IP with its pins](doc/pinstack_layout.png)

The IP is 1375 x 520 um (0.715 mm2). The core sits in the middle with OUTP and
OUTN on the top edge, the pre-driver under it with INP and INN on the bottom
edge, the divider on the left, and the bias cell in the lower right corner with
IREF, TRIM3..TRIM0 and EN on the right edge. VDD and VSS are metal5 rails down
both sides.

![The drawn core](doc/core_layout.png)

| Pre-driver | Divider |
|---|---|
| ![The drawn pre-driver](doc/predriver_layout.png) | ![The drawn divider](doc/divider_layout.png) |

Each block is drawn in Magic from the kit's device generators by its own script
(`layout/core.tcl` with `layout/core_bias.tcl` and `layout/core_enable.tcl`,
`layout/predriver.tcl`, `layout/divider.tcl`, sharing `layout/common.tcl`), and
`layout/pinstack.tcl` places them, wires them and puts the pins on the IP's
edge. `make layout` builds them, the IP's LEF and the extractions, and `make
layout-png` draws the pictures. `doc/layout.rst` describes them, with the wiring
between the blocks and its current densities.

What is not built or not met yet is listed, with its reason, in
`signoff/pending`.

