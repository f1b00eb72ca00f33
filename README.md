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

`make check` runs the pytest suite and then `signoff run signoff/pinstack.toml`.
`make sim BENCH=p1db CORNER=ss_hot` runs one bench at one corner while
designing.

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT`, Python 3.11 with
the packages in `requirements.txt`, and `signoff`, the sign-off command of this
design flow. signoff runs every bench at every corner and mismatch sample and
holds each figure to the specification's limits. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`, which CI prints.

## Results

The table is written by `doc/make_results.py` from the values of the last whole
sign-off run. Every figure comes from transistor-level simulation of the
schematic (no block is drawn yet).

<!-- results begin -->
<!-- results end -->
