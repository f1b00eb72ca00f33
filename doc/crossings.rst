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
crossing, outside CI, on the configuration in benches/crossings.toml. These figures come from the `make crossings` run of signoff 1.6c on benches/crossings.toml, finished 2026-12-21 00:28 UTC.
The core there is its extracted layout, and the pre-driver and divider are
schematics. Mismatch was not sampled. Every corner's run finished with exit status 0.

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
     - 24.06
     - 18.32
     - 18.56
     - 25.15
     - 19.86
     - 23.4
   * - f_high
     - ≥ 1.2 GHz
     - 3.223
     - 3.224
     - 3.469
     - 3.605
     - 3.119
     - 3.581
   * - f_low
     - ≤ 50 MHz
     - 22.92
     - 28.42
     - 27.51
     - 26.06
     - 24.45
     - 28.05
   * - op1db
     - ≥ 8 dBm
     - 14.83
     - 12.32
     - 12.96
     - 13.84
     - 13.71
     - 14.58
   * - k
     - ≥ 1
     - 2.132
     - 5.976
     - 4.215
     - 2.563
     - 3.779
     - 2.898
   * - mu
     - ≥ 1
     - 1.031
     - 1.046
     - 1.04
     - 1.034
     - 1.034
     - 1.039
   * - bias_loop
     - ≥ 45 deg
     - 80
     - 84.62
     - 84.52
     - 78.07
     - 82.08
     - 80.55
   * - stress_vds
     - ≤ 1.8 V
     - 1.749
     - 1.633
     - 1.662
     - 1.592
     - 1.641
     - 1.654
   * - stress_vgs
     - ≤ 1.8 V
     - 1.256
     - 1.09
     - 1.216
     - 1.08
     - 1.146
     - 1.209
   * - stress_vdg
     - ≤ 1.8 V
     - 0.9847
     - 1.09
     - 0.8919
     - 1.046
     - 1.101
     - 0.9072
   * - iq_trimmed
     - ≤ 5 %
     - 0.7611
     - 0.1125
     - 0.41
     - 0.988
     - 0.8082
     - 0.3609
   * - nf
     - ≤ 8 dB
     - 4.613
     - 7.698
     - 7.9
     - 4.474
     - 7.136
     - 4.944
   * - stress_vbs
     - ≤ 1.95 V
     - 1.528
     - 1.633
     - 1.523
     - 1.592
     - 1.63
     - 1.537
   * - p1db_trimmed
     - ≤ 5 %
     - 0.8452
     - 0.1602
     - 0.4542
     - 1.105
     - 0.8788
     - 0.4714
   * - p1db_start
     - ≤ 1 %
     - 0.1508
     - 0.02525
     - 0.03975
     - 0.1253
     - 0.06765
     - 0.1172
   * - stress_trimmed
     - ≤ 5 %
     - 0.8452
     - 0.817
     - 1.206
     - 1.105
     - 0.4213
     - 0.4714
   * - k_package
     - ≥ 1
     - 2.132
     - 5.976
     - 4.215
     - 2.563
     - 3.779
     - 2.898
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
     - 0.2399
     - 0.2188
     - 0.1449
     - 0.1778
     - 0.2621
     - 0.15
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
     - 7.409
     - 4.3
     - 3.702
     - 6.85
     - 4.758
     - 6.552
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
     - 6.156
     - 5.685
     - 5.587
   * - Swing share of M1 at compression, 1 GHz
     - 0.2872
     - 0.3865
     - 0.3556
     - 0.2785
     - 0.3435
     - 0.2978
   * - Swing share of M2 at compression, 1 GHz
     - 0.3182
     - 0.3675
     - 0.3646
     - 0.3286
     - 0.3455
     - 0.3329
   * - Swing share of M3 at compression, 1 GHz
     - 0.3946
     - 0.246
     - 0.2798
     - 0.3929
     - 0.3111
     - 0.3692
   * - vg3 against VDD
     - 0.9249
     - 0.925
     - 0.925
     - 0.9249
     - 0.9251
     - 0.9249
   * - vg2 against VDD
     - 0.5999
     - 0.6
     - 0.6
     - 0.5999
     - 0.6
     - 0.5999
   * - vcm against VDD
     - 0.5848
     - 0.585
     - 0.585
     - 0.5848
     - 0.5851
     - 0.5847
   * - vg3 settling to 1 % after the ramp (ns)
     - 239.1
     - 61.8
     - 61.2
     - 239
     - 148.3
     - 126.3
   * - vg2 settling to 1 % after the ramp (ns)
     - 1054
     - 563.7
     - 554.7
     - 1075
     - 831.7
     - 763.8
   * - vcm settling to 1 % after the ramp (ns)
     - 1073
     - 576.2
     - 566.5
     - 1095
     - 847.7
     - 779.2
   * - Replica bias loop phase margin (deg)
     - 80
     - 84.62
     - 84.52
     - 78.07
     - 82.08
     - 80.55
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
     - 39.6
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
- sf_hot_lv: code 9, 39.677 mA, 0.81 % from 40 mA.
- fs_cold_hv: code 8, 39.856 mA, 0.36 % from 40 mA.
