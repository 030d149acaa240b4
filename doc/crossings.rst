Crossings
=========

Each block's shortest bench at the crossings of the corner ranges, schematic transistors (tusmix_core extracted), written by `make crossings` (tusmix/crossings.py). The signal path runs at a 1 ps maximum step, which reads the gain 0.1 to 0.25 dB low (doc/convergence_tt.md). The corners are:

* ss_cold_27: ss at -20 C and 2.7 V
* ff_hot_23: ff at 85 C and 2.3 V
* ss_hot_23: ss at 85 C and 2.3 V
* ff_cold_27: ff at -20 C and 2.7 V
* passive_wcs: resistors and capacitors wcs, HBT bcs, MOS ff, 2.5 V, 27 C
* passive_bcs: resistors and capacitors bcs, HBT wcs, MOS ss, 2.5 V, 27 C

signal path (core)
------------------

.. list-table::
   :header-rows: 1

   * - Run
     - gain_db
     - iq1_ma
     - ifn_dc_v
     - power_mw
   * - ff_cold_27 code=0 tmax=1e-12
     - 9.241
     - 0.4912
     - 1.25
     - 15.98
   * - ff_cold_27 code=16 tmax=1e-12
     - 10.58
     - 0.7476
     - 1.268
     - 15.96
   * - ff_cold_27 code=31 tmax=1e-12
     - 11
     - 0.9783
     - 1.293
     - 15.91
   * - ff_hot_23 code=0 tmax=1e-12
     - 2.888
     - 0.2718
     - 1.027
     - 9.416
   * - ff_hot_23 code=16 tmax=1e-12
     - 6.195
     - 0.4391
     - 1.045
     - 9.39
   * - ff_hot_23 code=31 tmax=1e-12
     - 7.735
     - 0.5911
     - 1.071
     - 9.353
   * - passive_bcs code=0 tmax=1e-12
     - 4.241
     - 0.3615
     - 1.16
     - 12.14
   * - passive_bcs code=16 tmax=1e-12
     - 6.1
     - 0.557
     - 1.187
     - 12.09
   * - passive_bcs code=31 tmax=1e-12
     - 6.803
     - 0.7321
     - 1.222
     - 12.02
   * - passive_wcs code=0 tmax=1e-12
     - 5.99
     - 0.2753
     - 1.146
     - 9.647
   * - passive_wcs code=16 tmax=1e-12
     - 8.997
     - 0.4346
     - 1.162
     - 9.632
   * - passive_wcs code=31 tmax=1e-12
     - 10.44
     - 0.5784
     - 1.185
     - 9.602
   * - ss_cold_27 code=0 tmax=1e-12
     - 6.833
     - 0.3612
     - 1.257
     - 12.37
   * - ss_cold_27 code=16 tmax=1e-12
     - 8.559
     - 0.5466
     - 1.285
     - 12.32
   * - ss_cold_27 code=31 tmax=1e-12
     - 9.246
     - 0.713
     - 1.32
     - 12.26
   * - ss_hot_23 code=0 tmax=1e-12
     - -0.5899
     - 0.202
     - 1.046
     - 7.266
   * - ss_hot_23 code=16 tmax=1e-12
     - 2.647
     - 0.321
     - 1.071
     - 7.234
   * - ss_hot_23 code=31 tmax=1e-12
     - 4.309
     - 0.4301
     - 1.101
     - 7.198

No row of this bench was missed at these corners.

tusmix_pwr (pwr)
----------------

.. list-table::
   :header-rows: 1

   * - Run
     - t_vload_off_ns
     - t_vbias_off_after_vload_ns
     - t_vdbias_off_after_vdet_ns
     - t_fc_ns
     - drop_vload_mv
   * - ff_cold_27
     - missing
     - missing
     - missing
     - missing
     - missing
   * - ff_hot_23
     - missing
     - missing
     - missing
     - missing
     - missing
   * - passive_bcs
     - missing
     - missing
     - missing
     - missing
     - missing
   * - passive_wcs
     - missing
     - missing
     - missing
     - missing
     - missing
   * - ss_cold_27
     - missing
     - missing
     - missing
     - missing
     - missing
   * - ss_hot_23
     - missing
     - missing
     - missing
     - missing
     - missing

No row of this bench was missed at these corners.

tusmix_pwr and every base (powerdown)
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Run
     - idd_ua
     - vb_max_v
     - t_lines_low_ns
   * - ff_cold_27
     - 0.00348
     - 0.000329
     - 6.317
   * - ff_hot_23
     - 0.05435
     - 0.0005674
     - 7.801
   * - passive_bcs
     - 0.001378
     - 0.0003806
     - 6.862
   * - passive_wcs
     - 0.0073
     - 0.004831
     - 8.086
   * - ss_cold_27
     - 0.002354
     - 0.003738
     - 7.183
   * - ss_hot_23
     - 0.008627
     - 0.005446
     - 8.954

No row of this bench was missed at these corners.

tusmix_pdet (pdet)
------------------

.. list-table::
   :header-rows: 1

   * - Run
     - out_if_v
     - slope_mv_db
     - lo_residue_pct
     - vce_max_v
     - offset_mv
   * - ff_cold_27
     - 0.3003
     - 21.8
     - 1.817
     - 1.291
     - 0.00102
   * - ff_hot_23
     - 0.2558
     - 15.18
     - 1.343
     - 1.088
     - 0.000529
   * - passive_bcs
     - 0.2502
     - 15.88
     - 1.108
     - 1.237
     - 9.298e-05
   * - passive_wcs
     - 0.2686
     - 17.01
     - 0.7053
     - 1.217
     - 0.002338
   * - ss_cold_27
     - 0.2643
     - 16.79
     - 0.5698
     - 1.329
     - 0.005245
   * - ss_hot_23
     - 0.2226
     - 10.87
     - 0.4072
     - 1.149
     - -0.01059

No row of this bench was missed at these corners.

tusmix_cmp (comparator)
-----------------------

.. list-table::
   :header-rows: 1

   * - Run
     - offset_mv
   * - ff_cold_27
     - -0.0039
   * - ff_hot_23
     - 0.0255
   * - passive_bcs
     - 0.0251
   * - passive_wcs
     - 0.0127
   * - ss_cold_27
     - 0.0197
   * - ss_hot_23
     - 0.0655

No row of this bench was missed at these corners.
