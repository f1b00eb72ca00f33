Error budget
============

.. This file is written by doc/make_docs.py from the figures of a whole signoff
   run. Edit the generator, not this file.

The figures below come from the run of signoff 1.6c on signoff/pinstack.toml of 2026-12-21 09:51 UTC (verdict PASS). Every bench runs on transistors, with
the core, the pre-driver and the divider as their extracted layouts, joined by
the ideal top level. The
corners are tt (3.3 V, 27 C), ss_hot (3.135 V, 85 C), ss_cold (3.135 V, -40 C)
and ff_cold (3.465 V, -40 C), with the resistor and capacitor corners that the
kit pairs with them. Mismatch is 20 fixed-seed samples at each corner.

Gain and band edges
-------------------

Gain and band edges are measured after the trim search, so the spread below is
what a trimmed part shows. Each cell gives the corner without mismatch and, in
brackets, the range over its 20 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at 1 GHz (dB)
     - 21.7 (21.6 to 21.7)
     - 20.9 (20.8 to 20.9)
     - 24.1 (24 to 24.1)
     - 23.2 (23.1 to 23.3)
   * - Upper band edge (GHz)
     - 2.9 (2.87 to 2.91)
     - 2.43 (2.42 to 2.45)
     - 2.79 (2.76 to 2.8)
     - 3.96 (3.95 to 3.99)
   * - Lower band edge (MHz)
     - 24.3 (24.1 to 24.4)
     - 19.2 (19.1 to 19.4)
     - 21.7 (21.5 to 21.9)
     - 34.6 (34.5 to 34.9)

The gain at 1 GHz spreads from 20.9 dB (ss_hot) to 24.1 dB (ss_cold) over the corners, while mismatch moves it by at most 0.077 dB from its corner's value. The upper band edge spreads from 2.43 GHz (ss_hot) to 3.96 GHz (ff_cold) over the corners, while mismatch moves it by at most 0.033 GHz from its corner's value. The lower band edge spreads from 19.2 MHz (ss_hot) to 34.6 MHz (ff_cold) over the corners, while mismatch moves it by at most 0.24 MHz from its corner's value. Process and temperature move the gain mostly through the
transconductance of the pre-driver pair, which is highest when cold. Mismatch barely moves these figures, because every
sample is trimmed to its own code before it is measured.

Crossings
---------

The crossings of the specification's ranges (doc/crossings.rst) widen these
spreads. Over the locked corners and the crossings together the gain at 1 GHz
runs from 18.63 dB (ff_hot_lv) to 25.45 dB (ff_high_rc), a spread
of 6.8 dB, against 3.2 dB over the locked corners
alone. The low end comes with low resistors, whose pre-driver loads give less
gain, and heat. The high end comes with high resistors and cold, fast
transistors. The noise figure is worst at ss_low_rc, 7.78 dB
within the 8 dB stretch line, because low resistors and heat lower the
pre-driver's gain and heat its terminations, so the pair's and the stack's noise count for more.

Schematic and extracted blocks
------------------------------

Each cell gives the figure with every block as its schematic (left) and as its
extracted layout (right), at the corner without mismatch. The schematic figures
come from `make schematic-figures`, which runs the same benches with signoff's
--schematic switch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at 1 GHz (dB)
     - 22.1 / 21.66
     - 21.45 / 20.89
     - 24.53 / 24.09
     - 23.5 / 23.2
   * - Upper band edge (GHz)
     - 5.469 / 2.897
     - 4.56 / 2.43
     - 5.153 / 2.789
     - 7.589 / 3.962
   * - Lower band edge (MHz)
     - 25.45 / 24.27
     - 20.02 / 19.24
     - 22.52 / 21.72
     - 36.52 / 34.64
   * - Output 1-dB compression (dBm)
     - 14.37 / 14.05
     - 14.08 / 13.67
     - 14.93 / 14.63
     - 13.21 / 13.04
   * - Smallest K
     - 2.303 / 3.192
     - 1.916 / 2.598
     - 1.583 / 2.125
     - 2.543 / 3.509
   * - Smallest mu
     - 1.072 / 1.034
     - 1.079 / 1.03
     - 1.085 / 1.03
     - 1.071 / 1.04
   * - Peak VDS at compression, 3.465 V (V)
     - 1.667 / 1.649
     - 1.659 / 1.649
     - 1.7 / 1.715
     - 1.612 / 1.594
   * - Noise figure (dB)
     - 5.92 / 6.073
     - 6.532 / 6.721
     - 4.518 / 4.638
     - 5.172 / 5.295

Where the upper band edge goes
------------------------------

The table gives the upper band edge in GHz with each block's extraction added
in turn, from `make extraction-steps` (the ac bench with only the core, then the
core and the pre-driver, extracted) and the two runs above. Of the whole loss,
summed over the four corners, 85 % to the core, 14 % to the pre-driver and 1 % to the divider. The core brings 15.4 pF of wiring
capacitance and its MIM bottom plates. The pre-driver's largest extracted
capacitances are those inside its pair (about 130 fF from each drain to the
tail and 46 fF from gate to drain) and the coupling caps' bottom plates on its
gates (about 170 fF a side). The divider only decouples the supply and the
taps, so its extraction moves the band edge little. Which of the core's
parasitics costs what was not split further.

.. list-table::
   :header-rows: 1

   * - Extracted
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - schematics
     - 5.469
     - 4.560
     - 5.153
     - 7.589
   * - core
     - 3.288
     - 2.777
     - 3.178
     - 4.445
   * - core and pre-driver
     - 2.927
     - 2.456
     - 2.820
     - 4.000
   * - all three blocks
     - 2.897
     - 2.430
     - 2.789
     - 3.962

Standby and transitions
-----------------------

The standby current is the supply current of the IP and its output stage over
the last microsecond of a 10 us transient after EN falls. It runs from
0.246 mA (ss_hot) to 0.381 mA (ff_cold) against 0.5 mA.
Most of it is the divider's 40-unit string, about VDD over 12 kohm (0.28 mA at
3.3 V by hand from the netlist's nominal resistance), which the standby keeps on
so that the upper gates hold their bias. The rest is the three 5 uA trickles
that hold the inner stack nodes, the supply detector's two branches of a few
microamps each, and leakage. IREF is sunk from outside and costs no VDD current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Budget
   * - Standby supply current (mA)
     - 0.302
     - 0.246
     - 0.263
     - 0.381
     - 0.5
   * - Turn-on, EN rising (us)
     - 0.538
     - 0.694
     - 0.642
     - 0.406
     - 1
   * - Turn-off, EN falling (us)
     - 0.573
     - 0.764
     - 0.66
     - 0.405
     - 1

Turn-on is set by the sequencer's delays (the tail enable 0.12 to 0.19 us after
EN rising, the Rb bypass opening 0.31 to 0.56 us after it, on the schematic)
and by the replica loop's settling to 1 % once the bypass opens. Turn-off is the
0.29 to 0.48 us delay from EN falling to the stack, during which the tail's gate
ramps down, and then the stack's own fall. Both delays come from poly resistors
and MIM capacitors, so they are longest at ss_hot, with high resistors at 85 C.

Quiescent current
-----------------

The output-stage current is the sum of both choke currents, read from a
power-up transient at code 8 and then at each code in turn. Errors are from
40 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal at code 8
     - Mismatch mean
     - Mismatch sigma
     - Mismatch range
     - Mismatch 3 sigma
     - Codes chosen
     - Worst after trim
   * - tt
     - -1.89 %
     - -1.86 %
     - 1.99 %
     - -5.65 to +2.63 %
     - 6.0 %
     - 7 to 10
     - 1.04 %
   * - ss_hot
     - -5.13 %
     - -5.08 %
     - 1.71 %
     - -8.40 to -1.32 %
     - 5.1 %
     - 9 to 12
     - 1.15 %
   * - ss_cold
     - -3.80 %
     - -3.75 %
     - 2.19 %
     - -7.93 to +1.25 %
     - 6.6 %
     - 7 to 11
     - 1.16 %
   * - ff_cold
     - +1.53 %
     - +1.55 %
     - 2.61 %
     - -3.39 to +7.41 %
     - 7.8 %
     - 5 to 9
     - 1.26 %

What the trim must recover
--------------------------

Over every corner and sample the untrimmed current lies between -8.40 % and
+7.41 % of 40 mA. The trim spans -20.0 % to +17.5 % of
the mid-scale current in steps of 2.5 %, so it must reach -7.41 %
to +8.40 %. That leaves 5.0 steps below and
3.6 steps above the worst part. After the search every run lies
within 1.26 % of 40 mA.
