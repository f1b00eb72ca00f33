Error budget
============

.. This file is written by doc/make_docs.py from the figures of a whole signoff
   run. Edit the generator, not this file.

The figures below come from the run of signoff 1.6c on signoff/pinstack.toml of 2026-12-20 22:21 UTC (verdict OPEN). Every bench runs on transistors, with
the core as its extracted layout and the pre-driver and divider as schematics
with estimated wire loads. The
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
     - 18.7 (18.6 to 18.8)
     - 18.1 (18.1 to 18.2)
     - 21.2 (21.1 to 21.2)
     - 20.1 (20 to 20.2)
   * - Upper band edge (GHz)
     - 3.41 (3.39 to 3.43)
     - 2.88 (2.87 to 2.91)
     - 3.32 (3.29 to 3.33)
     - 4.62 (4.6 to 4.66)
   * - Lower band edge (MHz)
     - 19.8 (19.6 to 19.9)
     - 15.4 (15.3 to 15.6)
     - 17.5 (17.3 to 17.6)
     - 28.5 (28.2 to 28.7)

The gain at 1 GHz spreads from 18.1 dB (ss_hot) to 21.2 dB (ss_cold) over the corners, while mismatch moves it by at most 0.11 dB from its corner's value. The upper band edge spreads from 2.88 GHz (ss_hot) to 4.62 GHz (ff_cold) over the corners, while mismatch moves it by at most 0.044 GHz from its corner's value. The lower band edge spreads from 15.4 MHz (ss_hot) to 28.5 MHz (ff_cold) over the corners, while mismatch moves it by at most 0.26 MHz from its corner's value. Process and temperature move the gain mostly through the
transconductance of the pre-driver pair, which is highest when cold. Mismatch barely moves these figures, because every
sample is trimmed to its own code before it is measured.

Crossings
---------

The crossings of the specification's ranges (doc/crossings.rst) widen these
spreads. Over the locked corners and the crossings together the gain at 1 GHz
runs from 15.71 dB (ff_hot_lv) to 22.54 dB (ff_high_rc), a spread
of 6.8 dB, against 3.0 dB over the locked corners
alone. The low end comes with low resistors, whose pre-driver loads give less
gain, and heat. The high end comes with high resistors and cold, fast
transistors. The noise figure is worst at ss_low_rc, 8.94 dB
against the 8 dB stretch line, because low resistors and heat lower the
pre-driver's gain, so the stack's noise counts for more.

Schematic and extracted core
----------------------------

Each cell gives the figure with the core as its schematic (left) and as its
extracted layout (right), at the corner without mismatch. The schematic figures
come from `make schematic-figures`, which runs the same benches with signoff's
--schematic switch. The extracted core carries 15 pF of wiring capacitance and
its MIM bottom plates, which lower the upper band edge by about 40 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at 1 GHz (dB)
     - 18.88 / 18.71
     - 18.41 / 18.14
     - 21.31 / 21.16
     - 20.18 / 20.1
   * - Upper band edge (GHz)
     - 5.942 / 3.414
     - 4.996 / 2.883
     - 5.649 / 3.316
     - 8.15 / 4.615
   * - Lower band edge (MHz)
     - 20.86 / 19.81
     - 16.17 / 15.45
     - 18.29 / 17.52
     - 30.18 / 28.5
   * - Output 1-dB compression (dBm)
     - 13.4 / 13.16
     - 13.5 / 13.11
     - 14.09 / 13.95
     - 12.49 / 12.39
   * - Smallest K
     - 3.989 / 5.73
     - 3.059 / 4.197
     - 2.578 / 3.503
     - 4.534 / 6.502
   * - Smallest mu
     - 1.072 / 1.037
     - 1.079 / 1.032
     - 1.084 / 1.032
     - 1.072 / 1.042
   * - Peak VDS at compression, 3.465 V (V)
     - 1.543 / 1.584
     - 1.572 / 1.616
     - 1.648 / 1.653
     - 1.553 / 1.562
   * - Noise figure (dB)
     - 6.914 / 6.965
     - 7.581 / 7.652
     - 5.297 / 5.334
     - 6.074 / 6.113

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
     - -2.30 %
     - -2.85 %
     - 2.00 %
     - -6.51 to +0.39 %
     - 6.0 %
     - 8 to 11
     - 1.14 %
   * - ss_hot
     - -7.22 %
     - -7.65 %
     - 1.69 %
     - -10.88 to -4.62 %
     - 5.1 %
     - 9 to 12
     - 1.15 %
   * - ss_cold
     - -5.04 %
     - -5.63 %
     - 2.16 %
     - -9.61 to -2.19 %
     - 6.5 %
     - 8 to 12
     - 0.98 %
   * - ff_cold
     - +1.28 %
     - +0.54 %
     - 2.64 %
     - -4.27 to +4.89 %
     - 7.9 %
     - 6 to 10
     - 1.21 %

What the trim must recover
--------------------------

Over every corner and sample the untrimmed current lies between -10.88 % and
+4.89 % of 40 mA. The trim spans -20.0 % to +17.5 % of
the mid-scale current in steps of 2.5 %, so it must reach -4.89 %
to +10.88 %. That leaves 6.0 steps below and
2.6 steps above the worst part. After the search every run lies
within 1.21 % of 40 mA.
