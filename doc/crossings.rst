Crossing corners
================

The specification's three corners move transistors, passives, supply and
temperature together. The channel was also simulated where they cross,
once, outside CI: slow transistors hot, fast transistors cold and at the
low supply, and each process with the opposite rppd and MIM skew. Every
bench listed below ran at each crossing, with every cell as a schematic.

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
     - 59.95 met
     - 60.03 met
     - 59.98 met
     - 60.03 met
     - 59.95 met
   * - thd (at most -60 dB)
     - -103.5 met
     - -89.87 met
     - -102.5 met
     - -103.9 met
     - -91.81 met
   * - thd_stretch (at most -70 dB)
     - -103.5 met (stretch)
     - -89.87 met (stretch)
     - -102.5 met (stretch)
     - -103.9 met (stretch)
     - -91.81 met (stretch)
   * - noise (at most 2 uV rms)
     - 1.85 met
     - 1.301 met
     - 1.706 met
     - 1.359 met
     - 1.775 met
   * - noise_stretch (at most 1.5 uV rms)
     - 1.85 MISSED (stretch)
     - 1.301 met (stretch)
     - 1.706 MISSED (stretch)
     - 1.359 met (stretch)
     - 1.775 MISSED (stretch)
   * - pm_stage1 (at least 55 deg)
     - 86.51 met
     - 79.7 met
     - 81.71 met
     - 80.18 met
     - 86.01 met
   * - pm_stage2 (at least 55 deg)
     - 93.67 met
     - 91.12 met
     - 91.65 met
     - 91.29 met
     - 93.42 met
   * - pm_reference (at least 55 deg)
     - 84.86 met
     - 85.11 met
     - 86.18 met
     - 84.91 met
     - 84.97 met
   * - startup (at most 50 us)
     - 17.1 met
     - 16.07 met
     - 16.09 met
     - 15.34 met
     - 18.04 met
   * - supply_current (at most 500 uA)
     - 373.3 met
     - 380.8 met
     - 487.7 met
     - 383.1 met
     - 370.2 met
   * - dc_start (at least 2 uA)
     - 5.528 met
     - 4.498 met
     - 5.907 met
     - 4.572 met
     - 5.43 met
   * - dc_start_ref (at most 20 mV)
     - 1.531 met
     - 0.4108 met
     - 2.744 met
     - 1.024 met
     - 0.2092 met
   * - null_accuracy (at most 10 uV)
     - 0.101 met
     - 0.1 met
     - 0.101 met
     - 0.1 met
     - 0.101 met
   * - trim_span (at least 0 uV)
     - 2520 met
     - 250.9 met
     - 2441 met
     - 225.7 met
     - 2573 met
   * - trim_weights (at most 0)
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - trim span, codes 0 and 63 (mV)
     - -5.539 / +5.520
     - -3.258 / +3.251
     - -5.457 / +5.441
     - -3.238 / +3.226
     - -5.586 / +5.573
   * - trim span, every cell a schematic (mV)
     - -5.539 / +5.520 met
     - -3.258 / +3.251 met
     - -5.457 / +5.441 met
     - -3.238 / +3.226 met
     - -5.586 / +5.573 met

Every bound row holds at every crossing.

3. Runs
-------

The runs were made on 2026-12-25 on the netlists of commit 828d94a and the working
tree, with the commands below. ``benches/crossings.toml`` holds the two
crossings of process against passives.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Crossing
     - Command
   * - ss_3v0_85c
     - ``signoff sim -j 8 --out build/crossings/ss_3v0_85c signoff/curdrop.toml gain stability noise dcstart power span thd --corner slow_cold --at temp=85``
   * - ff_3v6_m40c
     - ``signoff sim -j 8 --out build/crossings/ff_3v6_m40c signoff/curdrop.toml gain stability noise dcstart power span thd --corner fast_hot --at temp=-40``
   * - ff_3v0_85c
     - ``signoff sim -j 8 --out build/crossings/ff_3v0_85c signoff/curdrop.toml gain stability noise dcstart power span thd --corner fast_hot --at vdd=3.0``
   * - ss_fast_passives
     - ``signoff sim -j 8 --out build/crossings/ss_fast_passives benches/crossings.toml gain stability noise dcstart power span thd --corner ss_fast_passives``
   * - ff_slow_passives
     - ``signoff sim -j 8 --out build/crossings/ff_slow_passives benches/crossings.toml gain stability noise dcstart power span thd --corner ff_slow_passives``
   * - ss_3v0_85c_schematic_span
     - ``signoff sim -j 8 --out build/crossings/ss_3v0_85c_schematic_span signoff/curdrop.toml span --schematic --corner slow_cold --at temp=85``
   * - ff_3v6_m40c_schematic_span
     - ``signoff sim -j 8 --out build/crossings/ff_3v6_m40c_schematic_span signoff/curdrop.toml span --schematic --corner fast_hot --at temp=-40``
   * - ff_3v0_85c_schematic_span
     - ``signoff sim -j 8 --out build/crossings/ff_3v0_85c_schematic_span signoff/curdrop.toml span --schematic --corner fast_hot --at vdd=3.0``
   * - ss_fast_passives_schematic_span
     - ``signoff sim -j 8 --out build/crossings/ss_fast_passives_schematic_span benches/crossings.toml span --schematic --corner ss_fast_passives``
   * - ff_slow_passives_schematic_span
     - ``signoff sim -j 8 --out build/crossings/ff_slow_passives_schematic_span benches/crossings.toml span --schematic --corner ff_slow_passives``

This file is generated by ``doc/crossings.py`` (``make crossings``) from these runs.
