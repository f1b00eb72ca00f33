Crossings
=========

.. This file is written by doc/make_crossings.py from the runs of `make crossings`.
   Edit the generator, not this file.

The locked corners pair slow transistors with a low supply and fast ones with a
high supply. The crossings below are the other ends of the specification's
ranges, where process, temperature, supply and the passives pull against each
other. Each block's shortest bench and the whole-driver benches ac, sp, p1db,
stress, iq, noise and loop were run once at each crossing, outside CI, on the
configuration in benches/crossings.toml. These figures come from the `make crossings` run of signoff 1.6c on benches/crossings.toml, finished 2026-12-20 21:35 UTC.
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

Each row is judged as in sign-off. The stress rows run at 3.465 V at every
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
     - 21.36
     - 15.75
     - 15.82
     - 22.58
     - 17.32
     - 20.69
   * - f_high
     - ≥ 1.2 GHz
     - 3.363
     - 3.333
     - 3.641
     - 3.742
     - 3.208
     - 3.749
   * - f_low
     - ≤ 50 MHz
     - 17.62
     - 21.96
     - 21.51
     - 19.77
     - 18.72
     - 21.63
   * - op1db
     - ≥ 8 dBm
     - 14.08
     - 11.34
     - 11.96
     - 13.47
     - 12.82
     - 13.7
   * - k
     - ≥ 1
     - 3.409
     - 10.55
     - 7.22
     - 4.263
     - 6.435
     - 4.848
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
     - 79.95
     - 84.52
     - 84.3
     - 77.89
     - 82.03
     - 80.43
   * - stress_vds
     - ≤ 1.8 V
     - 1.672
     - 1.574
     - 1.523
     - 1.554
     - 1.565
     - 1.591
   * - stress_vgs
     - ≤ 1.8 V
     - 1.225
     - 1.064
     - 1.172
     - 1.061
     - 1.117
     - 1.181
   * - stress_vdg
     - ≤ 1.8 V
     - 0.9003
     - 0.9733
     - 0.6944
     - 0.9593
     - 0.9717
     - 0.8286
   * - iq_trimmed
     - ≤ 5 %
     - 0.5646
     - 0.2765
     - 0.3025
     - 0.8169
     - 0.4668
     - 0.1375
   * - nf
     - ≤ 8 dB
     - 5.261
     - 8.665 (miss)
     - 8.941 (miss)
     - 5.068
     - 8.032 (miss)
     - 5.626
   * - stress_vbs
     - ≤ 1.95 V
     - 1.463
     - 1.574
     - 1.413
     - 1.554
     - 1.565
     - 1.469
   * - p1db_trimmed
     - ≤ 5 %
     - 0.6494
     - 0.2277
     - 0.2574
     - 0.9359
     - 0.5382
     - 0.2492
   * - p1db_start
     - ≤ 1 %
     - 0.0874
     - 0.01422
     - 0.02165
     - 0.0742
     - 0.0398
     - 0.0662
   * - stress_trimmed
     - ≤ 5 %
     - 0.6494
     - 0.5948
     - 0.9569
     - 0.9359
     - 0.227
     - 0.2492
   * - k_package
     - ≥ 1
     - 3.409
     - 10.55
     - 7.22
     - 4.263
     - 6.436
     - 4.848
   * - mu_package
     - ≥ 1
     - 1.006
     - 1.009
     - 1.008
     - 1.007
     - 1.007
     - 1.008

Misses
------

- nf at ff_hot_lv: 8.665 against ≤ 8 dB (stretch row, reported).
- nf at ss_low_rc: 8.941 against ≤ 8 dB (stretch row, reported).
- nf at sf_hot_lv: 8.032 against ≤ 8 dB (stretch row, reported).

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
     - 4.684
     - 1.652
     - 0.905
     - 4.177
     - 2.184
     - 3.798
   * - Stack gain, core input to load, 1 GHz (dB)
     - 16.68
     - 14.1
     - 14.91
     - 18.4
     - 15.14
     - 16.9
   * - Stack upper band edge, core input to load (GHz)
     - 5.748
     - 5.426
     - 5.197
     - 6.153
     - 5.686
     - 5.587
   * - Swing share of M1 at compression, 1 GHz
     - 0.2819
     - 0.3843
     - 0.349
     - 0.2723
     - 0.3361
     - 0.2965
   * - Swing share of M2 at compression, 1 GHz
     - 0.3164
     - 0.3624
     - 0.3621
     - 0.3234
     - 0.3425
     - 0.3303
   * - Swing share of M3 at compression, 1 GHz
     - 0.4017
     - 0.2532
     - 0.2889
     - 0.4043
     - 0.3215
     - 0.3732
   * - vg3 against VDD
     - 0.9199
     - 0.92
     - 0.92
     - 0.9199
     - 0.9201
     - 0.9199
   * - vg2 against VDD
     - 0.6099
     - 0.61
     - 0.61
     - 0.6099
     - 0.61
     - 0.6099
   * - vcm against VDD
     - 0.5848
     - 0.5849
     - 0.5849
     - 0.5848
     - 0.5851
     - 0.5847
   * - vg3 settling to 1 % after the ramp (ns)
     - 262.4
     - 75.5
     - 74.69
     - 263.3
     - 168.7
     - 144.4
   * - vg2 settling to 1 % after the ramp (ns)
     - 1015
     - 539.8
     - 530.5
     - 1035
     - 798.8
     - 732.9
   * - vcm settling to 1 % after the ramp (ns)
     - 1046
     - 560
     - 550
     - 1067
     - 824.9
     - 757.6
   * - Replica bias loop phase margin (deg)
     - 79.95
     - 84.52
     - 84.3
     - 77.89
     - 82.03
     - 80.43
   * - Output-stage current at code 8 (mA)
     - 39.53
     - 39.06
     - 38.14
     - 40.39
     - 38.67
     - 39.78
   * - Trim code chosen
     - 8
     - 9
     - 10
     - 7
     - 9
     - 8
   * - Output-stage current at the chosen code (mA)
     - 39.77
     - 40.11
     - 40.12
     - 39.67
     - 39.81
     - 39.95

Trim at the crossings
---------------------

The trim procedure of the README (step the code from 0 to 15, keep the code
whose output-stage current is nearest 40 mA) was run by the iq bench at each
crossing:

- ss_cold_hv: code 8, 39.774 mA, 0.56 % from 40 mA.
- ff_hot_lv: code 9, 40.111 mA, 0.28 % from 40 mA.
- ss_low_rc: code 10, 40.121 mA, 0.30 % from 40 mA.
- ff_high_rc: code 7, 39.673 mA, 0.82 % from 40 mA.
- sf_hot_lv: code 9, 39.813 mA, 0.47 % from 40 mA.
- fs_cold_hv: code 8, 39.945 mA, 0.14 % from 40 mA.
