Crossing corners and mismatch
=============================

CI runs every row at tt, ss_cold and ff_hot. The corners below pull process, supply and temperature against each
other, and were run once outside CI on 2026-12-25 with `make crossings`, which calls `signoff sim
benches/crossings.toml BENCH --corner LIST` for each bench. The core is the extracted layout, every other block the
schematic. The configuration benches/crossings.toml adds these corners to the macro's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 44

   * - Corner
     - Process
     - vdda
     - Temperature
     - vddl
     - Passives and purpose
   * - ss_cold_hv
     - ss
     - 3.6 V
     - -40 C
     - 1.08 V
     - wcs; the shifters' weakest pull-down against their strongest pull-up
   * - ff_hot_lv
     - ff
     - 3.0 V
     - 125 C
     - 1.08 V
     - bcs; least headroom of the output sink and the pad's highest leakage
   * - sf_cold, sf_hot
     - sf
     - 3.0 V
     - -40 C, 125 C
     - 1.08 V
     - typical
   * - fs_cold, fs_hot
     - fs
     - 3.0 V
     - -40 C, 125 C
     - 1.08 V
     - typical
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -40 C
     - 1.08 V
     - bcs, opposite the transistors
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 125 C
     - 1.32 V
     - wcs, opposite the transistors

Results
-------

Every row of the macro was met at every crossing corner except psrr_worst, our own aim of 30 dB from DC to 100 MHz,
which is missed at all three CI corners as well and stays on the pending list. Rows with a temperature or supply
of their own (bias at -40, 27 and 125 C, leakage at 125 C and both supplies) take it in place of the corner's, so
the cold and hot columns of a skewed corner read alike there. The table gives the worst value at each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 10 10 8

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_cold_bcs
     - ff_hot_wcs
     - Limit
   * - vlok trip_up_v
     - 0.971
     - 0.725
     - 0.890
     - 0.784
     - 0.836
     - 0.729
     - 0.894
     - 0.811
     - 1.0 max
   * - vlok trip_down_v
     - 0.883
     - 0.626
     - 0.816
     - 0.685
     - 0.764
     - 0.632
     - 0.824
     - 0.692
     - 0.6 min
   * - vlok hysteresis_mv
     - 88.3
     - 98.4
     - 73.4
     - 99.2
     - 71.1
     - 96.4
     - 69.7
     - 119.1
     - 20 min
   * - vlok idle_ua
     - 0.461
     - 0.181
     - 0.256
     - 0.165
     - 0.226
     - 0.148
     - 0.212
     - 0.275
     - 1 max
   * - shifter rise_ns
     - 2.01
     - 2.10
     - 1.81
     - 2.56
     - 1.58
     - 2.29
     - 2.05
     - 1.61
     - 20 max
   * - shifter fall_ns
     - 1.08
     - 0.63
     - 0.74
     - 0.78
     - 0.79
     - 0.82
     - 1.02
     - 0.46
     - 20 max
   * - switch ron_ohm
     - 1923
     - 3596
     - 2655
     - 4332
     - 2503
     - 4252
     - 3208
     - 2684
     - 5000 max
   * - bias idd_ua, highest of three temperatures
     - 332
     - 419
     - 363
     - 363
     - 368
     - 368
     - 420
     - 333
     - 150 to 600
   * - padnet rs_ohm
     - 88.6
     - 74.8
     - 80.9
     - 82.7
     - 80.9
     - 82.7
     - 73.2
     - 90.7
     - 100 max
   * - channels worst_error_mv
     - 0.009
     - 0.006
     - 0.005
     - 0.010
     - 0.005
     - 0.011
     - 0.004
     - 0.011
     - 15 max
   * - channels bbm_gap_ns
     - 40.87
     - 41.33
     - 40.76
     - 41.41
     - 40.91
     - 41.56
     - 40.97
     - 41.05
     - 10 min
   * - settle settle_us
     - 1.114
     - 0.802
     - 1.007
     - 0.897
     - 1.007
     - 0.899
     - 0.898
     - 0.980
     - 2 max
   * - loopgain pm_min_deg
     - 75.4
     - 67.9
     - 71.9
     - 72.3
     - 72.1
     - 72.5
     - 68.3
     - 75.0
     - 55 min
   * - loopgain dc_gain_db
     - 96.2
     - 98.9
     - 102.8
     - 99.3
     - 102.8
     - 99.3
     - 102.2
     - 92.1
     - 90 min
   * - psrr f100k_db
     - 60.1
     - 61.6
     - 61.4
     - 60.2
     - 61.3
     - 60.2
     - 62.4
     - 58.7
     - 30 min
   * - psrr worst_db
     - 27.6
     - 26.3
     - 26.8
     - 27.1
     - 26.9
     - 27.1
     - 26.1
     - 27.8
     - 30 min, missed
   * - feedthrough ft_db
     - -89.1
     - -87.8
     - -88.8
     - -87.6
     - -88.9
     - -87.8
     - -88.6
     - -88.5
     - -50 max
   * - leakage pad_leak_na
     - 37.6
     - 53.5
     - 40.6
     - 40.6
     - 45.0
     - 45.0
     - 37.6
     - 53.5
     - 100 max
   * - op sink_margin_mv
     - 186
     - 114
     - 184
     - 117
     - 185
     - 118
     - 180
     - 121
     - 100 min
   * - op sat_margin_mv
     - 130
     - 175
     - 129
     - 182
     - 132
     - 189
     - 130
     - 153
     - 100 min

The tightest places are the monitor's release at ss_cold_hv (0.971 V against the lowest vddl of 1.08 V) and its
hold at ff_hot_lv (0.626 V against 0.6 V), and the switch's on-resistance at sf_hot. The power-down shifter, the
start-up bench and the ESD bench were not run at the crossing corners.

Force mode
----------

The force benches with static selections (forcepath, forceoff, forceiso) were run once at the same corners on
2026-12-26 with `signoff sim -j 2 benches/crossings.toml BENCH --corner LIST`, after the force switch was widened to
ten times a channel switch (Design failures, Force path above 5 kohm at 3.0 V and 125 C). The force exit bench,
which runs through the register, was not run at the crossing corners.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 10 10 8

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_cold_bcs
     - ff_hot_wcs
     - Limit
   * - forcepath path_ohm
     - 2213
     - 4045
     - 3081
     - 4888
     - 2893
     - 4801
     - 3743
     - 3042
     - 5000 max
   * - forcepath calibration_pct
     - 11.4
     - -11.3
     - -17.2
     - -14.2
     - -16.9
     - -13.6
     - -29.8
     - 18.6
     - within 10 (pending)
   * - forcepath node_error_mv
     - 0.42
     - 0.82
     - 0.79
     - 1.26
     - 0.56
     - 0.95
     - 0.94
     - 0.39
     - within 5
   * - forceoff off_na at 125 C
     - 10.7
     - 18.6
     - 10.9
     - 10.9
     - 15.9
     - 15.9
     - 11.0
     - 18.2
     - 100 max
   * - forceiso isolation_db
     - -90.3
     - -90.3
     - -90.2
     - -90.3
     - -90.2
     - -90.3
     - -90.2
     - -90.3
     - -50 max

The path stays below 5 kohm at every crossing run here, closest at sf_hot. With slow transistors at 3.0 V and
125 C it exceeds 5 kohm; that corner is not among the crossings above, and one scratch run of the forcepath bench
there, with vddl at 1.08 V, showed it without keeping a figure. The calibration misses at every crossing, as it does
at ss_cold and ff_hot, and stays on the pending list.

Mismatch
--------

Each run below is `signoff sim signoff/sopab.toml BENCH --corner CORNER --samples N`, with signoff's fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 50

   * - Figure
     - Corner
     - Samples
     - Result
   * - offset offset_mv, extracted core
     - tt
     - 50
     - mean plus 3 sigma -3.65 and 3.41 mV, limit 15 mV; every sample solved
   * - offset offset_mv, extracted core
     - ss_cold
     - 50
     - -3.54 and 3.31 mV
   * - offset offset_mv, extracted core
     - ff_hot
     - 50
     - -3.67 and 3.43 mV
   * - vlok trip_up_v, schematic (the monitor is not drawn)
     - tt, ss_cold, ff_hot
     - 50 each
     - 0.858 to 0.884, 0.881 to 0.908 and 0.797 to 0.824 V, sigma 6.1 mV at each
   * - vlok trip_down_v, schematic
     - tt, ss_cold, ff_hot
     - 50 each
     - 0.769 to 0.787, 0.816 to 0.833 and 0.683 to 0.701 V, sigma 4.2 mV at each
   * - vlok hysteresis_mv, schematic
     - tt, ss_cold, ff_hot
     - 50 each
     - 79.8 to 102.8, 57.9 to 81.0 and 105.3 to 128.2 mV
   * - channels bbm_gap_ns, extracted core
     - tt
     - 20
     - 40.90 to 40.97 ns, sigma 0.025 ns, limit 10 ns; worst_error_mv of the same samples 0.02 to 3.6 mV,
       which is the offset
