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
crossing, outside CI, on the configuration in benches/crossings.toml. These figures come from the `make crossings` run of signoff 1.6c on benches/crossings.toml, finished 2026-12-21 07:09 UTC.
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
     - 24.33
     - 18.63
     - 18.87
     - 25.45
     - 20.13
     - 23.72
   * - f_high
     - ≥ 1.2 GHz
     - 2.854
     - 2.878
     - 3.109
     - 3.196
     - 2.762
     - 3.199
   * - f_low
     - ≤ 50 MHz
     - 21.72
     - 26.75
     - 25.97
     - 24.56
     - 23.2
     - 26.41
   * - op1db
     - ≥ 8 dBm
     - 14.78
     - 12.23
     - 12.91
     - 13.8
     - 13.65
     - 14.53
   * - k
     - ≥ 1
     - 2.043
     - 5.511
     - 3.94
     - 2.401
     - 3.556
     - 2.704
   * - mu
     - ≥ 1
     - 1.029
     - 1.043
     - 1.037
     - 1.032
     - 1.032
     - 1.036
   * - bias_loop
     - ≥ 45 deg
     - 79.85
     - 84.51
     - 84.42
     - 77.92
     - 81.96
     - 80.4
   * - stress_vds
     - ≤ 1.8 V
     - 1.715
     - 1.605
     - 1.646
     - 1.576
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
     - 0.9488
     - 1.045
     - 0.8459
     - 0.9995
     - 1.048
     - 0.9519
   * - iq_trimmed
     - ≤ 5 %
     - 0.7605
     - 0.1124
     - 0.4105
     - 0.9873
     - 0.8108
     - 0.3582
   * - nf
     - ≤ 8 dB
     - 4.564
     - 7.58
     - 7.783
     - 4.426
     - 7.047
     - 4.877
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
     - 0.1502
     - 0.0257
     - 0.04065
     - 0.1254
     - 0.06822
     - 0.1189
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
     - 2.043
     - 5.511
     - 3.94
     - 2.401
     - 3.556
     - 2.704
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
     - 0.3403
     - 0.3084
     - 0.2179
     - 0.2545
     - 0.3685
     - 0.2206
   * - core_stress_vds
     - ≤ 1.8 V
     - 1.74
     - 1.739
     - 1.722
     - 1.582
     - 1.718
     - 1.77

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
     - 7.683
     - 4.621
     - 4.012
     - 7.15
     - 5.038
     - 6.871
   * - Stack gain, core input to load, 1 GHz (dB)
     - 16.64
     - 14.01
     - 14.86
     - 18.3
     - 15.1
     - 16.85
   * - Stack upper band edge, core input to load (GHz)
     - 5.615
     - 5.321
     - 5.09
     - 6.004
     - 5.555
     - 5.462
   * - Swing share of M1 at compression, 1 GHz
     - 0.287
     - 0.3873
     - 0.3563
     - 0.2709
     - 0.3436
     - 0.2981
   * - Swing share of M2 at compression, 1 GHz
     - 0.3183
     - 0.3675
     - 0.3647
     - 0.3286
     - 0.3455
     - 0.333
   * - Swing share of M3 at compression, 1 GHz
     - 0.3946
     - 0.2453
     - 0.2791
     - 0.4005
     - 0.3109
     - 0.369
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
     - 315.7
     - 87.15
     - 84.74
     - 316.7
     - 197.5
     - 173.6
   * - vg2 settling to 1 % after the ramp (ns)
     - 1447
     - 797
     - 778.1
     - 1482
     - 1152
     - 1073
   * - vcm settling to 1 % after the ramp (ns)
     - 1494
     - 829.6
     - 809.1
     - 1531
     - 1193
     - 1112
   * - Replica bias loop phase margin (deg)
     - 79.85
     - 84.51
     - 84.42
     - 77.92
     - 81.96
     - 80.4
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
