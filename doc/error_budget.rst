Error budget
============

.. This file is written by doc/make_docs.py from the figures of a whole signoff
   run. Edit the generator, not this file.

The figures below come from the run of signoff 1.6c on signoff/pinstack.toml of 2026-12-20 21:22 UTC (verdict OPEN). Every bench runs on transistors, with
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
     - 18.2 (18.1 to 18.2)
     - 21.1 (21.1 to 21.2)
     - 20.1 (20.1 to 20.2)
   * - Upper band edge (GHz)
     - 3.42 (3.4 to 3.44)
     - 2.89 (2.87 to 2.9)
     - 3.31 (3.3 to 3.34)
     - 4.64 (4.63 to 4.69)
   * - Lower band edge (MHz)
     - 19.8 (19.6 to 20)
     - 15.5 (15.3 to 15.6)
     - 17.5 (17.3 to 17.6)
     - 28.6 (28.3 to 28.8)

The gain at 1 GHz spreads from 18.2 dB (ss_hot) to 21.1 dB (ss_cold) over the corners, while mismatch moves it by at most 0.094 dB from its corner's value. The upper band edge spreads from 2.89 GHz (ss_hot) to 4.64 GHz (ff_cold) over the corners, while mismatch moves it by at most 0.045 GHz from its corner's value. The lower band edge spreads from 15.5 MHz (ss_hot) to 28.6 MHz (ff_cold) over the corners, while mismatch moves it by at most 0.26 MHz from its corner's value. Process and temperature move the gain mostly through the
transconductance of the pre-driver pair, which is highest when cold. Mismatch barely moves these figures, because every
sample is trimmed to its own code before it is measured.

Crossings
---------

The crossings of the specification's ranges (doc/crossings.rst) widen these
spreads. Over the locked corners and the crossings together the gain at 1 GHz
runs from 15.75 dB (ff_hot_lv) to 22.58 dB (ff_high_rc), a spread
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
     - 18.88 / 18.73
     - 18.41 / 18.17
     - 21.31 / 21.15
     - 20.18 / 20.14
   * - Upper band edge (GHz)
     - 5.942 / 3.421
     - 4.996 / 2.891
     - 5.649 / 3.305
     - 8.15 / 4.64
   * - Lower band edge (MHz)
     - 20.86 / 19.83
     - 16.17 / 15.47
     - 18.29 / 17.51
     - 30.18 / 28.6
   * - Output 1-dB compression (dBm)
     - 13.4 / 13.19
     - 13.5 / 13.18
     - 14.09 / 13.87
     - 12.49 / 12.42
   * - Smallest K
     - 3.989 / 5.723
     - 3.059 / 4.192
     - 2.578 / 3.498
     - 4.534 / 6.464
   * - Smallest mu
     - 1.072 / 1.037
     - 1.079 / 1.032
     - 1.084 / 1.032
     - 1.072 / 1.042
   * - Peak VDS at compression, 3.465 V (V)
     - 1.543 / 1.536
     - 1.572 / 1.575
     - 1.648 / 1.672
     - 1.553 / 1.518
   * - Noise figure (dB)
     - 6.914 / 6.964
     - 7.581 / 7.65
     - 5.297 / 5.335
     - 6.074 / 6.112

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
     - -2.02 %
     - -2.57 %
     - 2.01 %
     - -6.25 to +0.68 %
     - 6.0 %
     - 8 to 10
     - 1.11 %
   * - ss_hot
     - -6.37 %
     - -6.81 %
     - 1.71 %
     - -10.08 to -3.76 %
     - 5.1 %
     - 9 to 12
     - 1.17 %
   * - ss_cold
     - -4.53 %
     - -5.13 %
     - 2.19 %
     - -9.14 to -1.62 %
     - 6.6 %
     - 8 to 11
     - 1.04 %
   * - ff_cold
     - +1.44 %
     - +0.69 %
     - 2.66 %
     - -4.16 to +5.09 %
     - 8.0 %
     - 6 to 10
     - 1.22 %

What the trim must recover
--------------------------

Over every corner and sample the untrimmed current lies between -10.08 % and
+5.09 % of 40 mA. The trim spans -20.0 % to +17.5 % of
the mid-scale current in steps of 2.5 %, so it must reach -5.09 %
to +10.08 %. That leaves 6.0 steps below and
3.0 steps above the worst part. After the search every run lies
within 1.22 % of 40 mA.
