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
crossing, outside CI, on the configuration in benches/crossings.toml. These figures come from the `make crossings` run of signoff 1.6c on benches/crossings.toml, finished 2026-12-20 22:25 UTC.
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
     - 21.35
     - 15.71
     - 15.79
     - 22.54
     - 17.3
     - 20.67
   * - f_high
     - ≥ 1.2 GHz
     - 3.358
     - 3.321
     - 3.631
     - 3.72
     - 3.203
     - 3.741
   * - f_low
     - ≤ 50 MHz
     - 17.6
     - 21.88
     - 21.47
     - 19.72
     - 18.69
     - 21.6
   * - op1db
     - ≥ 8 dBm
     - 14.06
     - 11.31
     - 11.89
     - 13.45
     - 12.79
     - 13.68
   * - k
     - ≥ 1
     - 3.409
     - 10.59
     - 7.233
     - 4.286
     - 6.443
     - 4.855
   * - mu
     - ≥ 1
     - 1.031
     - 1.046
     - 1.039
     - 1.034
     - 1.034
     - 1.039
   * - bias_loop
     - ≥ 45 deg
     - 80
     - 84.62
     - 84.51
     - 78.07
     - 82.08
     - 80.54
   * - stress_vds
     - ≤ 1.8 V
     - 1.653
     - 1.541
     - 1.571
     - 1.555
     - 1.589
     - 1.594
   * - stress_vgs
     - ≤ 1.8 V
     - 1.219
     - 1.055
     - 1.168
     - 1.052
     - 1.11
     - 1.174
   * - stress_vdg
     - ≤ 1.8 V
     - 0.8814
     - 0.9396
     - 0.6927
     - 0.9254
     - 0.9398
     - 0.8095
   * - iq_trimmed
     - ≤ 5 %
     - 0.7514
     - 0.09066
     - 0.384
     - 0.9745
     - 0.793
     - 0.3481
   * - nf
     - ≤ 8 dB
     - 5.261
     - 8.668 (miss)
     - 8.943 (miss)
     - 5.069
     - 8.033 (miss)
     - 5.626
   * - stress_vbs
     - ≤ 1.95 V
     - 1.431
     - 1.541
     - 1.377
     - 1.522
     - 1.534
     - 1.437
   * - p1db_trimmed
     - ≤ 5 %
     - 0.8355
     - 0.1384
     - 0.4283
     - 1.091
     - 0.8636
     - 0.4586
   * - p1db_start
     - ≤ 1 %
     - 0.08728
     - 0.0143
     - 0.0217
     - 0.0731
     - 0.03975
     - 0.06642
   * - stress_trimmed
     - ≤ 5 %
     - 0.8355
     - 0.8023
     - 1.217
     - 1.091
     - 0.4114
     - 0.4586
   * - k_package
     - ≥ 1
     - 3.41
     - 10.59
     - 7.233
     - 4.287
     - 6.443
     - 4.855
   * - mu_package
     - ≥ 1
     - 1.006
     - 1.009
     - 1.008
     - 1.007
     - 1.007
     - 1.008
   * - core_stress_vds
     - ≤ 1.8 V
     - 1.753
     - 1.765
     - 1.738
     - 1.59
     - 1.743
     - 1.716

Misses
------

- nf at ff_hot_lv: 8.668 against ≤ 8 dB (stretch row, reported).
- nf at ss_low_rc: 8.943 against ≤ 8 dB (stretch row, reported).
- nf at sf_hot_lv: 8.033 against ≤ 8 dB (stretch row, reported).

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
     - 4.699
     - 1.69
     - 0.9288
     - 4.233
     - 2.201
     - 3.821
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
     - 0.2808
     - 0.381
     - 0.3448
     - 0.2693
     - 0.3346
     - 0.2948
   * - Swing share of M2 at compression, 1 GHz
     - 0.3184
     - 0.3678
     - 0.3635
     - 0.3284
     - 0.345
     - 0.333
   * - Swing share of M3 at compression, 1 GHz
     - 0.4008
     - 0.2512
     - 0.2917
     - 0.4022
     - 0.3204
     - 0.3722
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
     - 0.6001
     - 0.5999
   * - vcm against VDD
     - 0.5848
     - 0.585
     - 0.585
     - 0.5848
     - 0.5851
     - 0.5847
   * - vg3 settling to 1 % after the ramp (ns)
     - 232.7
     - 60.24
     - 59.58
     - 233.4
     - 144.6
     - 122.4
   * - vg2 settling to 1 % after the ramp (ns)
     - 1034
     - 551.3
     - 541.9
     - 1054
     - 814.3
     - 747.5
   * - vcm settling to 1 % after the ramp (ns)
     - 1052
     - 563.4
     - 553.5
     - 1074
     - 829.9
     - 762.3
   * - Replica bias loop phase margin (deg)
     - 80
     - 84.62
     - 84.51
     - 78.07
     - 82.08
     - 80.54
   * - Output-stage current at code 8 (mA)
     - 39.44
     - 38.91
     - 37.87
     - 40.31
     - 38.52
     - 39.69
   * - Trim code chosen
     - 8
     - 9
     - 10
     - 7
     - 9
     - 8
   * - Output-stage current at the chosen code (mA)
     - 39.7
     - 39.96
     - 39.85
     - 39.61
     - 39.68
     - 39.86

Trim at the crossings
---------------------

The trim procedure of the README (step the code from 0 to 15, keep the code
whose output-stage current is nearest 40 mA) was run by the iq bench at each
crossing:

- ss_cold_hv: code 8, 39.699 mA, 0.75 % from 40 mA.
- ff_hot_lv: code 9, 39.964 mA, 0.09 % from 40 mA.
- ss_low_rc: code 10, 39.846 mA, 0.38 % from 40 mA.
- ff_high_rc: code 7, 39.610 mA, 0.97 % from 40 mA.
- sf_hot_lv: code 9, 39.683 mA, 0.79 % from 40 mA.
- fs_cold_hv: code 8, 39.861 mA, 0.35 % from 40 mA.
