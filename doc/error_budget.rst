Error budget
============

.. This file is written by doc/make_docs.py from the figures of a whole signoff
   run. Edit the generator, not this file.

The figures below come from the run of signoff 1.6c on signoff/pinstack.toml of 2026-12-20 18:36 UTC (verdict OPEN). Every bench runs on transistors, with
the pre-driver, divider and core as schematics with estimated wire loads. The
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
     - 18.9 (18.8 to 19)
     - 18.4 (18.4 to 18.5)
     - 21.3 (21.3 to 21.4)
     - 20.3 (20.2 to 20.3)
   * - Upper band edge (GHz)
     - 5.56 (5.51 to 5.6)
     - 4.72 (4.7 to 4.75)
     - 5.36 (5.33 to 5.39)
     - 7.47 (7.44 to 7.52)
   * - Lower band edge (MHz)
     - 21.1 (20.9 to 21.2)
     - 16.4 (16.2 to 16.5)
     - 18.5 (18.4 to 18.7)
     - 30.5 (30.3 to 30.7)

The gain at 1 GHz spreads from 18.4 dB (ss_hot) to 21.3 dB (ss_cold) over the corners, while mismatch moves it by at most 0.093 dB from its corner's value. The upper band edge spreads from 4.72 GHz (ss_hot) to 7.47 GHz (ff_cold) over the corners, while mismatch moves it by at most 0.055 GHz from its corner's value. The lower band edge spreads from 16.4 MHz (ss_hot) to 30.5 MHz (ff_cold) over the corners, while mismatch moves it by at most 0.22 MHz from its corner's value. Process and temperature move the gain mostly through the
transconductance of the pre-driver pair, which is highest when cold. Mismatch barely moves these figures, because every
sample is trimmed to its own code before it is measured.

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
     - -1.60 %
     - -1.56 %
     - 2.72 %
     - -7.51 to +2.44 %
     - 8.2 %
     - 7 to 11
     - 1.22 %
   * - ss_hot
     - -4.60 %
     - -4.52 %
     - 2.35 %
     - -9.58 to -0.96 %
     - 7.1 %
     - 8 to 12
     - 1.12 %
   * - ss_cold
     - -3.72 %
     - -3.72 %
     - 2.97 %
     - -10.28 to +0.55 %
     - 8.9 %
     - 7 to 12
     - 1.14 %
   * - ff_cold
     - -0.46 %
     - -0.37 %
     - 3.58 %
     - -8.11 to +4.99 %
     - 10.7 %
     - 6 to 11
     - 1.21 %

What the trim must recover
--------------------------

Over every corner and sample the untrimmed current lies between -10.28 % and
+4.99 % of 40 mA. The trim spans -20.0 % to +17.5 % of
the mid-scale current in steps of 2.5 %, so it must reach -4.99 %
to +10.28 %. That leaves 6.0 steps below and
2.9 steps above the worst part. After the search every run lies
within 1.22 % of 40 mA.
