Crossing corners
================

The specification's three corners move transistors, passives, supply and
temperature together. The channel was also simulated where they cross,
once, outside CI: slow transistors hot, fast transistors cold and at the
low supply, and each process with the opposite rppd and MIM skew. Every
bench listed below ran at each crossing, with every cell extracted from its layout.

1. Crossings
------------

The table below defines the five crossings.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - Transistors
     - rppd and MIM
     - Supply
     - Temperature
   * - ss_3v0_85c
     - ss
     - wcs
     - 3.0 V
     - 85 C
   * - ff_3v6_m40c
     - ff
     - bcs
     - 3.6 V
     - -40 C
   * - ff_3v0_85c
     - ff
     - bcs
     - 3.0 V
     - 85 C
   * - ss_fast_passives
     - ss
     - bcs
     - 3.0 V
     - -40 C
   * - ff_slow_passives
     - ff
     - wcs
     - 3.6 V
     - 85 C

2. Results
----------

Each cell gives the row's worst figure at that crossing in the row's unit,
and whether the row holds there. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row (limit)
     - ss_3v0_85c
     - ff_3v6_m40c
     - ff_3v0_85c
     - ss_fast_passives
     - ff_slow_passives
   * - function_typical (59.5 to 60.5 dB)
     - 59.97 met
     - 60.08 met
     - 60.01 met
     - 60.07 met
     - 59.97 met
   * - function (59.5 to 60.5 dB)
     - 59.97 met
     - 60.08 met
     - 60.01 met
     - 60.07 met
     - 59.97 met
   * - gain (59.5 to 60.5 dB)
     - 60.01 met
     - 60.12 met
     - 60.05 met
     - 60.11 met
     - 60.02 met
   * - thd (at most -60 dB)
     - -103.5 met
     - -89.1 met
     - -102 met
     - -103.8 met
     - -90.92 met
   * - thd_stretch (at most -70 dB)
     - -103.5 met (stretch)
     - -89.1 met (stretch)
     - -102 met (stretch)
     - -103.8 met (stretch)
     - -90.92 met (stretch)
   * - noise (at most 2 uV rms)
     - 1.6 met
     - 1.109 met
     - 1.477 met
     - 1.158 met
     - 1.534 met
   * - noise_stretch (at most 1.5 uV rms)
     - 1.6 MISSED (stretch)
     - 1.109 met (stretch)
     - 1.477 met (stretch)
     - 1.158 met (stretch)
     - 1.534 MISSED (stretch)
   * - pm_stage1 (at least 55 deg)
     - 93.97 met
     - 89.86 met
     - 90.2 met
     - 90.15 met
     - 93.63 met
   * - pm_stage2 (at least 55 deg)
     - 97.99 met
     - 92.63 met
     - 92.53 met
     - 92.97 met
     - 97.52 met
   * - pm_reference (at least 55 deg)
     - 79.12 met
     - 79.18 met
     - 80.36 met
     - 78.92 met
     - 79.23 met
   * - startup (at most 50 us)
     - 17.47 met
     - 16.35 met
     - 16.34 met
     - 15.62 met
     - 18.39 met
   * - supply_current (at most 500 uA)
     - 371.3 met
     - 376.7 met
     - 484.3 met
     - 379.6 met
     - 367.8 met
   * - model_thd_agreement (at most 3 dB)
     - 0.216 met
     - 0.007 met
     - 1.02 met
     - 0.188 met
     - 0.013 met
   * - null_accuracy (at most 10 uV)
     - 0.001 met
     - 0.001 met
     - 0 met
     - 0 met
     - 0.001 met
   * - trim_span (at least 0 uV)
     - 2512 met
     - 240.6 met
     - 2427 met
     - 203.8 met
     - 2580 met
   * - trim_weights (at most 0)
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - carry_step (0.5 to 1.5 LSB)
     - 0.994 met
     - 0.997 met
     - 0.994 met
     - 0.995 met
     - 0.996 met
   * - model_thd (at most -60 dB)
     - -103.8 met
     - -89.1 met
     - -103.1 met
     - -104 met
     - -90.9 met
   * - pm_stage1_low (at least 55 deg)
     - 94.03 met
     - 89.94 met
     - 90.45 met
     - 90.24 met
     - 93.72 met
   * - pm_stage1_high (at least 55 deg)
     - 94.34 met
     - 90.23 met
     - 90.7 met
     - 90.88 met
     - 93.87 met
   * - pm_stage2_low (at least 55 deg)
     - 100.8 met
     - 99.29 met
     - 94.28 met
     - 100.6 met
     - 99.64 met
   * - pm_stage2_high (at least 55 deg)
     - 99.43 met
     - 94.09 met
     - 94.38 met
     - 95.5 met
     - 98.64 met
   * - pm_reference_low (at least 55 deg)
     - 78.82 met
     - 78.6 met
     - 80.56 met
     - 78.22 met
     - 79.02 met
   * - pm_reference_high (at least 55 deg)
     - 78.8 met
     - 78.98 met
     - 79.77 met
     - 78.59 met
     - 79.04 met
   * - dc_start (at least 2 uA)
     - 5.528 met
     - 4.498 met
     - 5.907 met
     - 4.572 met
     - 5.43 met
   * - dc_start_ref (at most 20 mV)
     - 1.662 met
     - 0.1805 met
     - 2.57 met
     - 1.416 met
     - 0.1711 met
   * - linear_input_low (reported, mV)
     - -0.9802 reported
     - -1.346 reported
     - -0.9372 reported
     - -1.041 reported
     - -1.293 reported
   * - linear_input_high (reported, mV)
     - 0.7515 reported
     - 1.096 reported
     - 0.7033 reported
     - 0.8999 reported
     - 0.9843 reported
   * - track_time (at most 5 us)
     - 5.179 MISSED
     - 3.377 met
     - 3.926 met
     - 3.171 met
     - 5.52 MISSED
   * - idd_pd (at most 1000 nA)
     - 25.71 met
     - 16.83 met
     - 27.28 met
     - 15.7 met
     - 30.41 met
   * - wake_us (at most 50 us)
     - 30.88 met
     - 13.92 met
     - 24.43 met
     - 18.51 met
     - 29.24 met
   * - pd_ramp_start (at most 50 us)
     - 39.16 met
     - 28.4 met
     - 30.1 met
     - 31.25 met
     - 36.64 met
   * - psrr_difference_100 (reported, dB)
     - 44.45 reported
     - 43.57 reported
     - 45.62 reported
     - 48.65 reported
     - 44.04 reported
   * - psrr_difference_1k (reported, dB)
     - 45.37 reported
     - 44.68 reported
     - 44.77 reported
     - 49.47 reported
     - 45.9 reported
   * - psrr_out_100 (reported, dB)
     - 5.867 reported
     - 5.883 reported
     - 5.766 reported
     - 5.924 reported
     - 5.888 reported
   * - psrr_out_1k (reported, dB)
     - 5.905 reported
     - 5.909 reported
     - 5.796 reported
     - 5.947 reported
     - 5.932 reported
   * - trim span, codes 0 and 63 (mV)
     - -5.527 / +5.512
     - -3.247 / +3.241
     - -5.441 / +5.427
     - -3.215 / +3.204
     - -5.588 / +5.580

The rows below miss their limits at a crossing.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Crossing
     - Row
     - Figure
   * - ss_3v0_85c
     - track_time
     - 5.179
   * - ff_slow_passives
     - track_time
     - 5.52

3. Runs
-------

The runs were made on 2026-12-26 on the netlists of commit 0ebaf0d, with
the commands below. ``benches/crossings.toml`` holds the two crossings of
process against passives.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Crossing
     - Command
   * - ss_3v0_85c
     - ``signoff sim -j 2 --out build/crossings/ss_3v0_85c signoff/curdrop.toml gain stability stability_low stability_high noise dcstart power droplet psrr swing sample_hold span thd model powerdown pd_ramp idd_pd --corner slow_cold --at temp=85``
   * - ff_3v6_m40c
     - ``signoff sim -j 2 --out build/crossings/ff_3v6_m40c signoff/curdrop.toml gain stability stability_low stability_high noise dcstart power droplet psrr swing sample_hold span thd model powerdown pd_ramp idd_pd --corner fast_hot --at temp=-40``
   * - ff_3v0_85c
     - ``signoff sim -j 2 --out build/crossings/ff_3v0_85c signoff/curdrop.toml gain stability stability_low stability_high noise dcstart power droplet psrr swing sample_hold span thd model powerdown pd_ramp idd_pd --corner fast_hot --at vdd=3.0``
   * - ss_fast_passives
     - ``signoff sim -j 2 --out build/crossings/ss_fast_passives benches/crossings.toml gain stability stability_low stability_high noise dcstart power droplet psrr swing sample_hold span thd model powerdown pd_ramp idd_pd --corner ss_fast_passives``
   * - ff_slow_passives
     - ``signoff sim -j 2 --out build/crossings/ff_slow_passives benches/crossings.toml gain stability stability_low stability_high noise dcstart power droplet psrr swing sample_hold span thd model powerdown pd_ramp idd_pd --corner ff_slow_passives``

This file is generated by ``doc/crossings.py`` (``make crossings``) from these runs.
