Two-tone intermodulation
========================

.. This file is written by doc/make_twotone.py from the runs of `make twotone`.
   Edit the generator, not this file.

The whole driver is driven by two equal tones at 990 and 1010 MHz. The core, the pre-driver and the divider are their extracted layouts. The
tones' common period is 100 ns, so every read covers whole cycles of both tones and of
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

These figures come from the `make twotone` run of signoff 1.6c on benches/twotone.toml, finished 2026-12-21 03:53 UTC.

tt
--

The trim search chose code 9, and the output-stage current drifted 0.011 % over the first 20 ns.
The input 1-dB compression is -6.56 dBm here, and the strongest level puts the two tones together 5.8 dB below it.
At the gentlest level that clears the floor the OIP3 is 23.10 dBm.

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
     - -35.40
     - -13.74
     - -87.53
     - -87.42
     - 23.10
     - -126.68
     - -87.27
     - -87.17
     - 23.08
     -
   * - 2
     - -30.40
     - -8.75
     - -72.61
     - -72.51
     - 23.13
     - -121.32
     - -72.27
     - -72.17
     - 23.08
     - IM3 slope 2.98 dB/dB
   * - 3
     - -25.40
     - -3.78
     - -57.60
     - -57.50
     - 23.08
     - -112.12
     - -57.27
     - -57.17
     - 23.08
     - IM3 slope 3.00 dB/dB
   * - 4
     - -20.41
     - 1.13
     - -42.55
     - -42.46
     - 22.92
     - -98.23
     - -42.28
     - -42.18
     - 23.08
     - IM3 slope 3.01 dB/dB
   * - 5
     - -15.42
     - 5.84
     - -27.59
     - -27.50
     - 22.51
     - -83.54
     - -27.31
     - -27.21
     - 23.08
     - IM3 slope 3.00 dB/dB

ff_cold
-------

The trim search chose code 7, and the output-stage current drifted 0.00795 % over the first 20 ns.
The input 1-dB compression is -9.10 dBm here, and the strongest level puts the two tones together 3.9 dB below it.
At the gentlest level that clears the floor the OIP3 is 22.63 dBm.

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
     - -36.01
     - -12.81
     - -83.86
     - -83.71
     - 22.63
     - -124.33
     - -83.66
     - -83.56
     - 22.61
     -
   * - 2
     - -31.01
     - -7.83
     - -68.90
     - -68.78
     - 22.65
     - -117.65
     - -68.66
     - -68.56
     - 22.61
     - IM3 slope 2.99 dB/dB
   * - 3
     - -26.01
     - -2.87
     - -53.85
     - -53.72
     - 22.56
     - -110.34
     - -53.67
     - -53.57
     - 22.61
     - IM3 slope 3.01 dB/dB
   * - 4
     - -21.02
     - 1.99
     - -38.68
     - -38.56
     - 22.27
     - -97.41
     - -38.68
     - -38.59
     - 22.61
     - IM3 slope 3.04 dB/dB
   * - 5
     - -16.04
     - 6.54
     - -23.51
     - -23.40
     - 21.51
     - -82.17
     - -23.74
     - -23.64
     - 22.61
     - IM3 slope 3.04 dB/dB
