Error budget
============

.. This file is written by doc/make_docs.py from the figures of a whole signoff
   run. Edit the generator, not this file.

The figures below come from the run of signoff 1.6c on signoff/pinstack.toml of 2026-12-21 00:23 UTC (verdict PASS). Every bench runs on transistors, with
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
     - 21.4 (21.3 to 21.4)
     - 20.7 (20.7 to 20.8)
     - 23.8 (23.7 to 23.9)
     - 22.8 (22.8 to 22.9)
   * - Upper band edge (GHz)
     - 3.29 (3.27 to 3.31)
     - 2.78 (2.77 to 2.8)
     - 3.18 (3.16 to 3.19)
     - 4.46 (4.44 to 4.5)
   * - Lower band edge (MHz)
     - 25.7 (25.4 to 25.9)
     - 20.2 (19.9 to 20.4)
     - 22.9 (22.6 to 23.1)
     - 37 (36.6 to 37.3)

The gain at 1 GHz spreads from 20.7 dB (ss_hot) to 23.8 dB (ss_cold) over the corners, while mismatch moves it by at most 0.084 dB from its corner's value. The upper band edge spreads from 2.78 GHz (ss_hot) to 4.46 GHz (ff_cold) over the corners, while mismatch moves it by at most 0.04 GHz from its corner's value. The lower band edge spreads from 20.2 MHz (ss_hot) to 37 MHz (ff_cold) over the corners, while mismatch moves it by at most 0.34 MHz from its corner's value. Process and temperature move the gain mostly through the
transconductance of the pre-driver pair, which is highest when cold. Mismatch barely moves these figures, because every
sample is trimmed to its own code before it is measured.

Crossings
---------

The crossings of the specification's ranges (doc/crossings.rst) widen these
spreads. Over the locked corners and the crossings together the gain at 1 GHz
runs from 18.32 dB (ff_hot_lv) to 25.15 dB (ff_high_rc), a spread
of 6.8 dB, against 3.1 dB over the locked corners
alone. The low end comes with low resistors, whose pre-driver loads give less
gain, and heat. The high end comes with high resistors and cold, fast
transistors. The noise figure is worst at ss_low_rc, 7.90 dB
within the 8 dB stretch line, because low resistors and heat lower the
pre-driver's gain and heat its terminations, so the pair's and the stack's noise count for more.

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
     - 21.53 / 21.38
     - 20.93 / 20.69
     - 23.99 / 23.83
     - 22.89 / 22.84
   * - Upper band edge (GHz)
     - 5.384 / 3.291
     - 4.487 / 2.777
     - 5.082 / 3.183
     - 7.472 / 4.456
   * - Lower band edge (MHz)
     - 26.96 / 25.69
     - 21.06 / 20.18
     - 23.91 / 22.92
     - 38.94 / 36.97
   * - Output 1-dB compression (dBm)
     - 14.32 / 14.12
     - 14.05 / 13.76
     - 14.89 / 14.69
     - 13.12 / 13.07
   * - Smallest K
     - 2.566 / 3.371
     - 2.121 / 2.661
     - 1.757 / 2.2
     - 2.863 / 3.784
   * - Smallest mu
     - 1.072 / 1.037
     - 1.079 / 1.032
     - 1.085 / 1.032
     - 1.071 / 1.042
   * - Peak VDS at compression, 3.465 V (V)
     - 1.646 / 1.637
     - 1.641 / 1.644
     - 1.722 / 1.749
     - 1.617 / 1.611
   * - Noise figure (dB)
     - 6.114 / 6.151
     - 6.728 / 6.78
     - 4.659 / 4.686
     - 5.359 / 5.386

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
     - -1.87 %
     - -2.43 %
     - 2.01 %
     - -6.10 to +0.83 %
     - 6.0 %
     - 8 to 11
     - 1.15 %
   * - ss_hot
     - -5.08 %
     - -5.54 %
     - 1.75 %
     - -8.85 to -2.49 %
     - 5.2 %
     - 9 to 12
     - 1.13 %
   * - ss_cold
     - -3.77 %
     - -4.38 %
     - 2.20 %
     - -8.40 to -0.81 %
     - 6.6 %
     - 8 to 12
     - 0.97 %
   * - ff_cold
     - +1.55 %
     - +0.80 %
     - 2.66 %
     - -4.02 to +5.17 %
     - 8.0 %
     - 6 to 10
     - 1.22 %

What the trim must recover
--------------------------

Over every corner and sample the untrimmed current lies between -8.85 % and
+5.17 % of 40 mA. The trim spans -20.0 % to +17.5 % of
the mid-scale current in steps of 2.5 %, so it must reach -5.17 %
to +8.85 %. That leaves 5.9 steps below and
3.5 steps above the worst part. After the search every run lies
within 1.22 % of 40 mA.
