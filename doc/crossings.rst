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
crossing, outside CI, on the configuration in benches/crossings.toml. These figures come from the `make crossings` run of signoff 1.6c on benches/crossings.toml, finished 2026-12-21 03:49 UTC.
The core, the pre-driver and the divider are their extracted layouts. Mismatch was not sampled. Every corner's run finished with exit status 0.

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
     - 24.32
     - 18.63
     - 18.87
     - 25.44
     - 20.13
     - 23.72
   * - f_high
     - ≥ 1.2 GHz
     - 2.864
     - 2.891
     - 3.124
     - 3.209
     - 2.773
     - 3.213
   * - f_low
     - ≤ 50 MHz
     - 21.72
     - 26.76
     - 25.98
     - 24.56
     - 23.2
     - 26.41
   * - op1db
     - ≥ 8 dBm
     - 14.79
     - 12.23
     - 12.92
     - 13.81
     - 13.65
     - 14.53
   * - k
     - ≥ 1
     - 2.035
     - 5.491
     - 3.923
     - 2.393
     - 3.542
     - 2.694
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
     - 1.715
     - 1.605
     - 1.646
     - 1.579
     - 1.634
     - 1.679
   * - stress_vgs
     - ≤ 1.8 V
     - 1.244
     - 1.08
     - 1.206
     - 1.069
     - 1.135
     - 1.219
   * - stress_vdg
     - ≤ 1.8 V
     - 0.9489
     - 1.045
     - 0.8459
     - 0.9995
     - 1.048
     - 0.952
   * - iq_trimmed
     - ≤ 5 %
     - 0.7605
     - 0.1124
     - 0.4105
     - 0.9872
     - 0.8108
     - 0.3582
   * - nf
     - ≤ 8 dB
     - 4.563
     - 7.58
     - 7.782
     - 4.426
     - 7.046
     - 4.876
   * - stress_vbs
     - ≤ 1.95 V
     - 1.501
     - 1.605
     - 1.495
     - 1.565
     - 1.598
     - 1.563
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
     - 0.1498
     - 0.02562
     - 0.04057
     - 0.125
     - 0.06807
     - 0.1186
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
     - 2.035
     - 5.491
     - 3.923
     - 2.393
     - 3.542
     - 2.694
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
     - 0.3441
     - 0.3102
     - 0.2213
     - 0.2582
     - 0.3711
     - 0.2243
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

No row was missed at any crossing.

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
     - 7.676
     - 4.616
     - 4.006
     - 7.143
     - 5.032
     - 6.864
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
     - 0.287
     - 0.3873
     - 0.3562
     - 0.2784
     - 0.3435
     - 0.298
   * - Swing share of M2 at compression, 1 GHz
     - 0.3183
     - 0.3675
     - 0.3646
     - 0.3286
     - 0.3454
     - 0.3329
   * - Swing share of M3 at compression, 1 GHz
     - 0.3948
     - 0.2453
     - 0.2791
     - 0.393
     - 0.311
     - 0.3691
   * - vg3 against VDD
     - 0.925
     - 0.925
     - 0.925
     - 0.925
     - 0.925
     - 0.925
   * - vg2 against VDD
     - 0.5998
     - 0.6
     - 0.6
     - 0.5997
     - 0.5999
     - 0.6
   * - vcm against VDD
     - 0.5748
     - 0.575
     - 0.575
     - 0.5747
     - 0.5749
     - 0.575
   * - vg3 settling to 1 % after the ramp (ns)
     - 315.6
     - 87.1
     - 84.68
     - 316.5
     - 197.4
     - 173.5
   * - vg2 settling to 1 % after the ramp (ns)
     - 1447
     - 796.8
     - 777.9
     - 1482
     - 1152
     - 1073
   * - vcm settling to 1 % after the ramp (ns)
     - 1494
     - 829.4
     - 809
     - 1531
     - 1193
     - 1112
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
- ff_high_rc: code 7, 39.605 mA, 0.99 % from 40 mA.
- sf_hot_lv: code 9, 39.676 mA, 0.81 % from 40 mA.
- fs_cold_hv: code 8, 39.857 mA, 0.36 % from 40 mA.
