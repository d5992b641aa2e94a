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
   * - gain (59.5 to 60.5 dB)
     - 59.91 met
     - 60.04 met
     - 59.95 met
     - 60.03 met
     - 59.92 met
   * - thd (at most -60 dB)
     - -103.5 met
     - -89.32 met
     - -102.7 met
     - -104.1 met
     - -91.47 met
   * - thd_stretch (at most -70 dB)
     - -103.5 met (stretch)
     - -89.32 met (stretch)
     - -102.7 met (stretch)
     - -104.1 met (stretch)
     - -91.47 met (stretch)
   * - noise (at most 2 uV rms)
     - 1.601 met
     - 1.11 met
     - 1.478 met
     - 1.159 met
     - 1.536 met
   * - noise_stretch (at most 1.5 uV rms)
     - 1.601 MISSED (stretch)
     - 1.11 met (stretch)
     - 1.478 met (stretch)
     - 1.159 met (stretch)
     - 1.536 MISSED (stretch)
   * - pm_stage1 (at least 55 deg)
     - 95.16 met
     - 90.71 met
     - 91.37 met
     - 91.02 met
     - 94.77 met
   * - pm_stage2 (at least 55 deg)
     - 93.31 met
     - 90.43 met
     - 90.97 met
     - 90.65 met
     - 93.06 met
   * - pm_reference (at least 55 deg)
     - 78.92 met
     - 79.26 met
     - 79.98 met
     - 78.85 met
     - 79.19 met
   * - startup (at most 50 us)
     - 17.72 met
     - 16.49 met
     - 16.54 met
     - 15.75 met
     - 18.61 met
   * - supply_current (at most 500 uA)
     - 371.3 met
     - 376.7 met
     - 484.3 met
     - 379.6 met
     - 367.8 met
   * - dc_start (at least 2 uA)
     - 5.528 met
     - 4.498 met
     - 5.907 met
     - 4.572 met
     - 5.43 met
   * - dc_start_ref (at most 20 mV)
     - 1.45 met
     - 0.4545 met
     - 2.447 met
     - 0.961 met
     - 0.2508 met
   * - null_accuracy (at most 10 uV)
     - 0.005 met
     - 0.001 met
     - 0 met
     - 0 met
     - 0 met
   * - trim_span (at least 0 uV)
     - 2506 met
     - 237.1 met
     - 2423 met
     - 201.1 met
     - 2572 met
   * - trim_weights (at most 0)
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - trim span, codes 0 and 63 (mV)
     - -5.526 / +5.506
     - -3.244 / +3.237
     - -5.439 / +5.423
     - -3.213 / +3.201
     - -5.586 / +5.572
   * - trim span, every cell a schematic (mV)
     - -5.491 / +5.471 met
     - -3.204 / +3.197 met
     - -5.396 / +5.380 met
     - -3.180 / +3.168 met
     - -5.543 / +5.529 met

Every bound row holds at every crossing.

3. Runs
-------

The runs were made on 2026-12-25 on the netlists of commit db0e792 and the working
tree, with the commands below. ``benches/crossings.toml`` holds the two
crossings of process against passives.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Crossing
     - Command
   * - ss_3v0_85c
     - ``signoff sim -j 2 --out build/crossings/ss_3v0_85c signoff/curdrop.toml gain stability noise dcstart power span thd --corner slow_cold --at temp=85``
   * - ff_3v6_m40c
     - ``signoff sim -j 2 --out build/crossings/ff_3v6_m40c signoff/curdrop.toml gain stability noise dcstart power span thd --corner fast_hot --at temp=-40``
   * - ff_3v0_85c
     - ``signoff sim -j 2 --out build/crossings/ff_3v0_85c signoff/curdrop.toml gain stability noise dcstart power span thd --corner fast_hot --at vdd=3.0``
   * - ss_fast_passives
     - ``signoff sim -j 2 --out build/crossings/ss_fast_passives benches/crossings.toml gain stability noise dcstart power span thd --corner ss_fast_passives``
   * - ff_slow_passives
     - ``signoff sim -j 2 --out build/crossings/ff_slow_passives benches/crossings.toml gain stability noise dcstart power span thd --corner ff_slow_passives``
   * - ss_3v0_85c_schematic_span
     - ``signoff sim -j 2 --out build/crossings/ss_3v0_85c_schematic_span signoff/curdrop.toml span --schematic --corner slow_cold --at temp=85``
   * - ff_3v6_m40c_schematic_span
     - ``signoff sim -j 2 --out build/crossings/ff_3v6_m40c_schematic_span signoff/curdrop.toml span --schematic --corner fast_hot --at temp=-40``
   * - ff_3v0_85c_schematic_span
     - ``signoff sim -j 2 --out build/crossings/ff_3v0_85c_schematic_span signoff/curdrop.toml span --schematic --corner fast_hot --at vdd=3.0``
   * - ss_fast_passives_schematic_span
     - ``signoff sim -j 2 --out build/crossings/ss_fast_passives_schematic_span benches/crossings.toml span --schematic --corner ss_fast_passives``
   * - ff_slow_passives_schematic_span
     - ``signoff sim -j 2 --out build/crossings/ff_slow_passives_schematic_span benches/crossings.toml span --schematic --corner ff_slow_passives``

This file is generated by ``doc/crossings.py`` (``make crossings``) from these runs.
