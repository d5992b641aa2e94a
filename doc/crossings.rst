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
     - 59.87 met
     - 60 met
     - 59.91 met
     - 59.99 met
     - 59.88 met
   * - function (59.5 to 60.5 dB)
     - 59.87 met
     - 60 met
     - 59.91 met
     - 59.99 met
     - 59.88 met
   * - gain (59.5 to 60.5 dB)
     - 59.91 met
     - 60.04 met
     - 59.96 met
     - 60.03 met
     - 59.92 met
   * - thd (at most -60 dB)
     - -103.5 met
     - -89.3 met
     - -102.6 met
     - -104.2 met
     - -91.28 met
   * - thd_stretch (at most -70 dB)
     - -103.5 met (stretch)
     - -89.3 met (stretch)
     - -102.6 met (stretch)
     - -104.2 met (stretch)
     - -91.28 met (stretch)
   * - noise (at most 2 uV rms)
     - 1.599 met
     - 1.109 met
     - 1.476 met
     - 1.158 met
     - 1.534 met
   * - noise_stretch (at most 1.5 uV rms)
     - 1.599 MISSED (stretch)
     - 1.109 met (stretch)
     - 1.476 met (stretch)
     - 1.158 met (stretch)
     - 1.534 MISSED (stretch)
   * - pm_stage1 (at least 55 deg)
     - 95.1 met
     - no value
     - 91.32 met
     - 90.94 met
     - no value
   * - pm_stage2 (at least 55 deg)
     - 93.37 met
     - no value
     - 91.04 met
     - 90.76 met
     - no value
   * - pm_reference (at least 55 deg)
     - 78.97 met
     - no value
     - 80.03 met
     - 78.92 met
     - no value
   * - startup (at most 50 us)
     - 17.73 met
     - 16.5 met
     - 16.54 met
     - 15.75 met
     - 18.61 met
   * - supply_current (at most 500 uA)
     - 371.3 met
     - 376.7 met
     - 484.3 met
     - 379.6 met
     - 367.8 met
   * - model_thd_agreement (at most 3 dB)
     - 0.348 met
     - 0.15 met
     - 0.83 met
     - 0.036 met
     - 0.126 met
   * - model_thd (at most -60 dB)
     - -103.8 met
     - -89.46 met
     - -103.5 met
     - -104.2 met
     - -91.39 met
   * - dc_start (at least 2 uA)
     - 5.528 met
     - 4.498 met
     - 5.907 met
     - 4.572 met
     - 5.43 met
   * - dc_start_ref (at most 20 mV)
     - 1.466 met
     - 0.4304 met
     - 2.467 met
     - 0.9815 met
     - 0.2325 met
   * - null_accuracy (at most 10 uV)
     - 0.001 met
     - 0.001 met
     - 0.001 met
     - 0.001 met
     - 0 met
   * - trim_span (at least 0 uV)
     - 2512 met
     - 240.3 met
     - 2426 met
     - 203.6 met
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
   * - linear_input_low (reported, mV)
     - -0.9875 reported
     - no value
     - -0.9435 reported
     - -1.048 reported
     - no value
   * - linear_input_high (reported, mV)
     - 0.7593 reported
     - no value
     - 0.7102 reported
     - 0.9063 reported
     - no value
   * - pm_stage1_low (at least 55 deg)
     - 94.88 met
     - no value
     - 91.45 met
     - 90.19 met
     - no value
   * - pm_stage1_high (at least 55 deg)
     - 95.51 met
     - no value
     - 91.78 met
     - 91.78 met
     - no value
   * - pm_stage2_low (at least 55 deg)
     - 94.89 met
     - no value
     - 92.73 met
     - 90.33 met
     - no value
   * - pm_stage2_high (at least 55 deg)
     - 95.36 met
     - no value
     - 93.47 met
     - 93.91 met
     - no value
   * - pm_reference_low (at least 55 deg)
     - 78.43 met
     - no value
     - 80.3 met
     - 77.62 met
     - no value
   * - pm_reference_high (at least 55 deg)
     - 78.25 met
     - no value
     - 78.93 met
     - 78.12 met
     - no value
   * - track_time (at most 5 us)
     - 5.551 MISSED
     - 3.884 met
     - 4.513 met
     - 3.605 met
     - 5.96 MISSED
   * - psrr_difference_100 (reported, dB)
     - 38.08 reported
     - 39.68 reported
     - 39.13 reported
     - 41.62 reported
     - 37.41 reported
   * - psrr_difference_1k (reported, dB)
     - 19.15 reported
     - 21.83 reported
     - 20.17 reported
     - 22.51 reported
     - 18.42 reported
   * - psrr_out_100 (reported, dB)
     - 5.868 reported
     - 5.886 reported
     - 5.771 reported
     - 5.925 reported
     - 5.889 reported
   * - psrr_out_1k (reported, dB)
     - 5.698 reported
     - 5.794 reported
     - 5.639 reported
     - 5.846 reported
     - 5.687 reported
   * - trim span, codes 0 and 63 (mV)
     - -5.527 / +5.512
     - -3.247 / +3.240
     - -5.442 / +5.426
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
     - 5.551
   * - ff_slow_passives
     - track_time
     - 5.96

The benches below gave no value at a crossing, so their rows are not shown
to hold there.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Crossing
     - Bench
   * - ff_3v6_m40c
     - stability
   * - ff_3v6_m40c
     - swing
   * - ff_slow_passives
     - stability
   * - ff_slow_passives
     - swing

The stability and swing benches find the edges of the linear range by DC
sweeps out to plus and minus 1.3 mV in these runs. At
ff_3v6_m40c and ff_slow_passives the gain still held within 1 % at
-1.3 mV, so the low edge was not found and both benches stopped with an
error (doc/failures.rst, entry 29).

3. Runs
-------

The runs were made on 2026-12-26 on the netlists of commit 7d0c8cd, with
the commands below. ``benches/crossings.toml`` holds the two crossings of
process against passives.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Crossing
     - Command
   * - ss_3v0_85c
     - ``signoff sim -j 2 --out build/crossings/ss_3v0_85c signoff/curdrop.toml gain stability noise dcstart power droplet psrr swing sample_hold span thd model --corner slow_cold --at temp=85``
   * - ff_3v6_m40c
     - ``signoff sim -j 2 --out build/crossings/ff_3v6_m40c signoff/curdrop.toml gain stability noise dcstart power droplet psrr swing sample_hold span thd model --corner fast_hot --at temp=-40``
   * - ff_3v0_85c
     - ``signoff sim -j 2 --out build/crossings/ff_3v0_85c signoff/curdrop.toml gain stability noise dcstart power droplet psrr swing sample_hold span thd model --corner fast_hot --at vdd=3.0``
   * - ss_fast_passives
     - ``signoff sim -j 2 --out build/crossings/ss_fast_passives benches/crossings.toml gain stability noise dcstart power droplet psrr swing sample_hold span thd model --corner ss_fast_passives``
   * - ff_slow_passives
     - ``signoff sim -j 2 --out build/crossings/ff_slow_passives benches/crossings.toml gain stability noise dcstart power droplet psrr swing sample_hold span thd model --corner ff_slow_passives``

This file is generated by ``doc/crossings.py`` (``make crossings``) from these runs.
