Two-tone intermodulation
========================

.. This file is written by doc/make_twotone.py from the runs of `make twotone`.
   Edit the generator, not this file.

The whole driver is driven by two equal tones at 990 and 1010 MHz. The IP is its assembled layout, extracted flat with the wiring between the blocks. The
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
same corner from the blocks (the model bench of signoff/pinstack.toml, which
`make twotone` runs beside the two-tone bench).

The transient runs at a 5 ps step with reltol at 1e-5. We checked the numerics
once at tt by rerunning the two-tone transient with other settings. Halving the
step, tightening reltol to 1e-6, or going back to the compression bench's 20 ps
step and reltol of 1e-4 moved no IM3 product by more than 0.02 dB. Levels of
300 ns instead of 200 ns moved the first level's products by 0.13 dB and the
others' by less than 0.03 dB, so incomplete settling costs at most 0.1 dB of
OIP3.

These figures come from the `make twotone` run of signoff 1.6c on benches/twotone.toml, finished 2026-12-21 07:07 UTC.

tt
--

The trim search chose code 9, and the output-stage current drifted 0.0109 % over the first 20 ns.
The input 1-dB compression is -6.56 dBm here, and the strongest level puts the two tones together 5.9 dB below it.
At the gentlest level that clears the floor the OIP3 is 23.07 dBm.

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
     - -35.41
     - -13.77
     - -87.57
     - -87.46
     - 23.07
     - -126.64
     - -87.27
     - -87.17
     - 23.07
     -
   * - 2
     - -30.41
     - -8.78
     - -72.65
     - -72.55
     - 23.10
     - -121.31
     - -72.27
     - -72.17
     - 23.07
     - IM3 slope 2.98 dB/dB
   * - 3
     - -25.41
     - -3.81
     - -57.63
     - -57.54
     - 23.05
     - -111.20
     - -57.27
     - -57.18
     - 23.07
     - IM3 slope 3.00 dB/dB
   * - 4
     - -20.42
     - 1.10
     - -42.59
     - -42.50
     - 22.89
     - -98.32
     - -42.28
     - -42.19
     - 23.07
     - IM3 slope 3.01 dB/dB
   * - 5
     - -15.43
     - 5.80
     - -27.65
     - -27.56
     - 22.49
     - -83.62
     - -27.31
     - -27.22
     - 23.07
     - IM3 slope 2.99 dB/dB

ff_cold
-------

The trim search chose code 7, and the output-stage current drifted 0.00795 % over the first 20 ns.
The input 1-dB compression is -9.10 dBm here, and the strongest level puts the two tones together 3.9 dB below it.
At the gentlest level that clears the floor the OIP3 is 22.60 dBm.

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
     - -36.02
     - -12.83
     - -83.86
     - -83.70
     - 22.60
     - -124.36
     - -83.66
     - -83.56
     - 22.60
     -
   * - 2
     - -31.02
     - -7.85
     - -68.90
     - -68.77
     - 22.62
     - -117.79
     - -68.66
     - -68.56
     - 22.60
     - IM3 slope 2.99 dB/dB
   * - 3
     - -26.02
     - -2.89
     - -53.85
     - -53.72
     - 22.53
     - -108.27
     - -53.66
     - -53.56
     - 22.60
     - IM3 slope 3.01 dB/dB
   * - 4
     - -21.03
     - 1.97
     - -38.69
     - -38.56
     - 22.24
     - -97.86
     - -38.68
     - -38.58
     - 22.60
     - IM3 slope 3.03 dB/dB
   * - 5
     - -16.05
     - 6.52
     - -23.53
     - -23.42
     - 21.49
     - -82.24
     - -23.74
     - -23.64
     - 22.60
     - IM3 slope 3.04 dB/dB
