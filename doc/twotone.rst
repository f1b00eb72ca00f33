Two-tone intermodulation
========================

.. This file is written by doc/make_twotone.py from the runs of `make twotone`.
   Edit the generator, not this file.

The whole driver, with the core as its extracted layout and the pre-driver and
divider as schematics, is driven by two equal tones at 990 and 1010 MHz. Their
common period is 100 ns, so every read covers whole cycles of both tones and of
the third-order products at 970 and 1030 MHz. One transient steps the tones up
5 dB every 200 ns and reads the last 100 ns of each level. The strongest level
is meant to put the two tones together about 5 dB below the input 1-dB
compression, which the p1db bench measures in the same call.
Pin and Pout are the power of one tone, and IM3 that of one product, as the
differential voltage at the input pins or the load in 100 ohm. OIP3 is
Pout + (Pout - IM3) / 2 with the larger of the two products.

The floor is what the same transient gives at the IM3 frequencies with the
upper tone switched off, level by level. A level whose larger product lies
within 10 dB of it is marked buried and kept in the table. The model columns
are the Python model's prediction at the measured input power, fitted at the
same corner in the same call.

The transient runs at a 5 ps step with reltol at 1e-5. We checked the numerics
once at tt by rerunning the two-tone transient with other settings. Halving the
step, tightening reltol to 1e-6, or going back to the compression bench's 20 ps
step and reltol of 1e-4 moved no IM3 product by more than 0.02 dB. Levels of
300 ns instead of 200 ns moved the first level's products by 0.13 dB and the
others' by less than 0.03 dB, so incomplete settling costs at most 0.1 dB of
OIP3.

These figures come from the `make twotone` run of signoff 1.6c on benches/twotone.toml, finished 2026-12-21 00:02 UTC.

tt
--

The trim search chose code 9, and the output-stage current drifted 0.0109 % over the first 20 ns.
The input 1-dB compression is -6.22 dBm here, and the strongest level puts the two tones together 6.0 dB below it.
At the gentlest level that clears the floor the OIP3 is 23.23 dBm.

.. list-table::
   :header-rows: 1

   * - Level
     - Pin (dBm)
     - Pout (dBm)
     - IM3 low (dBm)
     - IM3 high (dBm)
     - OIP3 (dBm)
     - Floor (dBm)
     - Model IM3 low (dBm)
     - Model IM3 high (dBm)
     - Model OIP3 (dBm)
     - Note
   * - 1
     - -35.18
     - -13.81
     - -87.99
     - -87.88
     - 23.23
     - -127.53
     - -87.56
     - -87.48
     - 23.12
     -
   * - 2
     - -30.18
     - -8.82
     - -73.07
     - -72.97
     - 23.26
     - -122.15
     - -72.56
     - -72.48
     - 23.12
     - IM3 slope 2.98 dB/dB
   * - 3
     - -25.18
     - -3.84
     - -58.05
     - -57.95
     - 23.21
     - -113.52
     - -57.56
     - -57.48
     - 23.12
     - IM3 slope 3.00 dB/dB
   * - 4
     - -20.18
     - 1.07
     - -42.99
     - -42.89
     - 23.05
     - -98.71
     - -42.57
     - -42.49
     - 23.12
     - IM3 slope 3.01 dB/dB
   * - 5
     - -15.19
     - 5.79
     - -27.98
     - -27.89
     - 22.63
     - -84.05
     - -27.60
     - -27.51
     - 23.12
     - IM3 slope 3.01 dB/dB

ff_cold
-------

The trim search chose code 7, and the output-stage current drifted 0.0077 % over the first 20 ns.
The input 1-dB compression is -8.72 dBm here, and the strongest level puts the two tones together 4.1 dB below it.
At the gentlest level that clears the floor the OIP3 is 22.75 dBm.

.. list-table::
   :header-rows: 1

   * - Level
     - Pin (dBm)
     - Pout (dBm)
     - IM3 low (dBm)
     - IM3 high (dBm)
     - OIP3 (dBm)
     - Floor (dBm)
     - Model IM3 low (dBm)
     - Model IM3 high (dBm)
     - Model OIP3 (dBm)
     - Note
   * - 1
     - -35.83
     - -12.99
     - -84.61
     - -84.47
     - 22.75
     - -125.33
     - -84.24
     - -84.16
     - 22.65
     -
   * - 2
     - -30.83
     - -8.00
     - -69.66
     - -69.54
     - 22.77
     - -118.40
     - -69.24
     - -69.16
     - 22.65
     - IM3 slope 2.99 dB/dB
   * - 3
     - -25.83
     - -3.04
     - -54.60
     - -54.49
     - 22.68
     - -112.38
     - -54.24
     - -54.16
     - 22.65
     - IM3 slope 3.01 dB/dB
   * - 4
     - -20.83
     - 1.83
     - -39.43
     - -39.31
     - 22.40
     - -97.95
     - -39.25
     - -39.17
     - 22.65
     - IM3 slope 3.04 dB/dB
   * - 5
     - -15.85
     - 6.40
     - -24.19
     - -24.09
     - 21.65
     - -82.91
     - -24.29
     - -24.21
     - 22.65
     - IM3 slope 3.05 dB/dB
