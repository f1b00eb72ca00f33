Crossings
=========

.. This file is written by doc/make_crossings.py from the runs of `make crossings`.
   Edit the generator, not this file.

The locked corners pair slow transistors with a low supply and fast ones with a
high supply. The crossings below are the other ends of the specification's
ranges, where process, temperature, supply and the passives pull against each
other. Each block's shortest bench, the core's own stress bench (the core
alone, driven through the pre-driver's output resistance) and the whole-driver
benches ac, sp, p1db, stress, iq, noise and loop were run once at each
crossing, outside CI, on the configuration in benches/crossings.toml. These figures come from the `make crossings` run of signoff 1.6c on benches/crossings.toml, finished 2026-12-21 03:26 UTC.
The core, the divider and the pre-driver are their extracted layouts. Mismatch was not sampled. Every corner's run finished with exit status 0.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - Supply (V)
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - -40
     - 3.465
     - high
   * - ff_hot_lv
     - ff
     - 85
     - 3.135
     - low
   * - ss_low_rc
     - ss
     - 85
     - 3.135
     - low
   * - ff_high_rc
     - ff
     - -40
     - 3.465
     - high
   * - sf_hot_lv
     - sf
     - 85
     - 3.135
     - typical
   * - fs_cold_hv
     - fs
     - -40
     - 3.465
     - typical

Rows at the crossings
---------------------

Each row is judged as in sign-off, and core_stress_vds holds the core alone to
the core configuration's stress row. The stress rows run at 3.465 V at every
corner. Rows kept for named corners only (power, the typical function row and
nf_ff_hot) are left out.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_low_rc
     - ff_high_rc
     - sf_hot_lv
     - fs_cold_hv
   * - gain
     - ≥ 12 dB
     - 23.68
     - 17.91
     - 18.18
     - 24.79
     - 19.47
     - 23.02
   * - f_high
     - ≥ 1.2 GHz
     - 2.926
     - 2.948
     - 3.174
     - 3.278
     - 2.829
     - 3.276
   * - f_low
     - ≤ 50 MHz
     - 23.4
     - 28.73
     - 27.95
     - 26.42
     - 24.72
     - 28.6
   * - op1db
     - ≥ 8 dBm
     - 14.73
     - 12.2
     - 12.9
     - 13.72
     - 13.63
     - 14.49
   * - k
     - ≥ 1
     - 2.262
     - 6.259
     - 4.45
     - 2.674
     - 3.972
     - 3.04
   * - mu
     - ≥ 1
     - 1.031
     - 1.046
     - 1.04
     - 1.035
     - 1.035
     - 1.039
   * - bias_loop
     - ≥ 45 deg
     - 80
     - 84.62
     - 84.52
     - 78.07
     - 82.08
     - 80.54
   * - stress_vds
     - ≤ 1.8 V
     - 1.73
     - 1.614
     - 1.652
     - 1.58
     - 1.631
     - 1.636
   * - stress_vgs
     - ≤ 1.8 V
     - 1.249
     - 1.083
     - 1.21
     - 1.074
     - 1.14
     - 1.202
   * - stress_vdg
     - ≤ 1.8 V
     - 0.9646
     - 1.059
     - 0.8642
     - 1.016
     - 1.072
     - 0.8758
   * - iq_trimmed
     - ≤ 5 %
     - 0.7601
     - 0.1125
     - 0.4106
     - 0.9856
     - 0.8108
     - 0.3582
   * - nf
     - ≤ 8 dB
     - 4.733
     - 7.895
     - 8.099 (miss)
     - 4.592
     - 7.314
     - 5.075
   * - stress_vbs
     - ≤ 1.95 V
     - 1.513
     - 1.614
     - 1.506
     - 1.575
     - 1.612
     - 1.518
   * - p1db_trimmed
     - ≤ 5 %
     - 0.8442
     - 0.1601
     - 0.4547
     - 1.103
     - 0.8814
     - 0.4686
   * - p1db_start
     - ≤ 1 %
     - 0.133
     - 0.02215
     - 0.03528
     - 0.1102
     - 0.06003
     - 0.1037
   * - stress_trimmed
     - ≤ 5 %
     - 0.8442
     - 0.8169
     - 1.206
     - 1.103
     - 0.4231
     - 0.4686
   * - k_package
     - ≥ 1
     - 2.262
     - 6.259
     - 4.45
     - 2.674
     - 3.972
     - 3.04
   * - mu_package
     - ≥ 1
     - 1.006
     - 1.009
     - 1.008
     - 1.007
     - 1.007
     - 1.008
   * - flatness
     - ≤ 1 dB
     - 0.3218
     - 0.2908
     - 0.2082
     - 0.2404
     - 0.3499
     - 0.2084
   * - core_stress_vds
     - ≤ 1.8 V
     - 1.74
     - 1.739
     - 1.722
     - 1.582
     - 1.718
     - 1.771

Misses
------

- nf at ss_low_rc: 8.099 against ≤ 8 dB (stretch row, reported).

The noise figure misses are analysed in doc/failure_notes.rst, with a trial of more pre-driver current that was not kept. The ff crossing is kept as the stretch row nf_ff_hot, which ff_cold reproduces with its temperature and supply moved, and the others are listed in signoff/pending.

Block figures
-------------

The pre-driver drives the stack's low input impedance, so its voltage gain into
the core's input is small and falls where the stack's feedback takes hold, and
the stack's gain from that node rises there. Only their product, the ac row's
gain, is flat.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_low_rc
     - ff_high_rc
     - sf_hot_lv
     - fs_cold_hv
   * - Pre-driver gain into the core's input, 1 GHz (dB)
     - 7.035
     - 3.89
     - 3.316
     - 6.485
     - 4.376
     - 6.167
   * - Stack gain, core input to load, 1 GHz (dB)
     - 16.65
     - 14.02
     - 14.86
     - 18.3
     - 15.1
     - 16.85
   * - Stack upper band edge, core input to load (GHz)
     - 5.746
     - 5.429
     - 5.192
     - 6.155
     - 5.685
     - 5.587
   * - Swing share of M1 at compression, 1 GHz
     - 0.2849
     - 0.3904
     - 0.3526
     - 0.2745
     - 0.3404
     - 0.2999
   * - Swing share of M2 at compression, 1 GHz
     - 0.3185
     - 0.3672
     - 0.3645
     - 0.3287
     - 0.3454
     - 0.3326
   * - Swing share of M3 at compression, 1 GHz
     - 0.3965
     - 0.2424
     - 0.283
     - 0.3968
     - 0.3142
     - 0.3674
   * - vg3 against VDD
     - 0.925
     - 0.925
     - 0.925
     - 0.925
     - 0.925
     - 0.925
   * - vg2 against VDD
     - 0.6
     - 0.6
     - 0.6
     - 0.6
     - 0.6
     - 0.6
   * - vcm against VDD
     - 0.575
     - 0.575
     - 0.575
     - 0.575
     - 0.575
     - 0.575
   * - vg3 settling to 1 % after the ramp (ns)
     - 237.4
     - 61.22
     - 60.47
     - 237.3
     - 144.3
     - 126.3
   * - vg2 settling to 1 % after the ramp (ns)
     - 1045
     - 557.6
     - 549.8
     - 1064
     - 816.5
     - 760
   * - vcm settling to 1 % after the ramp (ns)
     - 1076
     - 578
     - 569.4
     - 1096
     - 842.8
     - 784.8
   * - Replica bias loop phase margin (deg)
     - 80
     - 84.62
     - 84.52
     - 78.07
     - 82.08
     - 80.54
   * - Output-stage current at code 8 (mA)
     - 39.7
     - 39
     - 37.97
     - 40.61
     - 38.72
     - 39.86
   * - Trim code chosen
     - 8
     - 9
     - 10
     - 7
     - 9
     - 8
   * - Output-stage current at the chosen code (mA)
     - 39.7
     - 39.95
     - 39.84
     - 39.61
     - 39.68
     - 39.86

Trim at the crossings
---------------------

The trim procedure of the README (step the code from 0 to 15, keep the code
whose output-stage current is nearest 40 mA) was run by the iq bench at each
crossing:

- ss_cold_hv: code 8, 39.696 mA, 0.76 % from 40 mA.
- ff_hot_lv: code 9, 39.955 mA, 0.11 % from 40 mA.
- ss_low_rc: code 10, 39.836 mA, 0.41 % from 40 mA.
- ff_high_rc: code 7, 39.606 mA, 0.99 % from 40 mA.
- sf_hot_lv: code 9, 39.676 mA, 0.81 % from 40 mA.
- fs_cold_hv: code 8, 39.857 mA, 0.36 % from 40 mA.
