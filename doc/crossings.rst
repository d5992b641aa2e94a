Crossing corners
================

The specification's three corners move transistors, passives, supply and
temperature together. The channel was also simulated where they cross,
once, outside CI: slow transistors hot, fast transistors cold and at the
low supply, and each process with the opposite rppd and MIM skew. Every
bench listed below ran at each crossing, with ``stage1`` extracted from its layout and the other cells as schematics.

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
     - 59.92 met
     - 60.04 met
     - 59.96 met
     - 60.04 met
     - 59.92 met
   * - thd (at most -60 dB)
     - -103.3 met
     - -89.73 met
     - -102.8 met
     - -103.8 met
     - -91.85 met
   * - thd_stretch (at most -70 dB)
     - -103.3 met (stretch)
     - -89.73 met (stretch)
     - -102.8 met (stretch)
     - -103.8 met (stretch)
     - -91.85 met (stretch)
   * - noise (at most 2 uV rms)
     - 1.599 met
     - 1.109 met
     - 1.476 met
     - 1.158 met
     - 1.533 met
   * - noise_stretch (at most 1.5 uV rms)
     - 1.599 MISSED (stretch)
     - 1.109 met (stretch)
     - 1.476 met (stretch)
     - 1.158 met (stretch)
     - 1.533 MISSED (stretch)
   * - pm_stage1 (at least 55 deg)
     - 94.97 met
     - 90.46 met
     - 91.23 met
     - 90.76 met
     - 94.59 met
   * - pm_stage2 (at least 55 deg)
     - 93.3 met
     - 90.18 met
     - 90.82 met
     - 90.46 met
     - 92.99 met
   * - pm_reference (at least 55 deg)
     - 82.62 met
     - 82.89 met
     - 83.6 met
     - 82.54 met
     - 82.84 met
   * - startup (at most 50 us)
     - 17.34 met
     - 16.23 met
     - 16.29 met
     - 15.51 met
     - 18.28 met
   * - supply_current (at most 500 uA)
     - 373.3 met
     - 380.8 met
     - 487.7 met
     - 383.1 met
     - 370.3 met
   * - dc_start (at least 2 uA)
     - 5.528 met
     - 4.498 met
     - 5.907 met
     - 4.572 met
     - 5.43 met
   * - dc_start_ref (at most 20 mV)
     - 1.53 met
     - 0.4106 met
     - 2.743 met
     - 1.025 met
     - 0.2111 met
   * - null_accuracy (at most 10 uV)
     - 0.006 met
     - 0.002 met
     - 0 met
     - 0 met
     - 0 met
   * - trim_span (at least 0 uV)
     - 2471 met
     - 196.9 met
     - 2380 met
     - 168.1 met
     - 2529 met
   * - trim_weights (at most 0)
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - trim span, codes 0 and 63 (mV)
     - -5.491 / +5.471
     - -3.204 / +3.197
     - -5.396 / +5.380
     - -3.180 / +3.168
     - -5.543 / +5.529
   * - trim span, every cell a schematic (mV)
     - -5.491 / +5.471 met
     - -3.204 / +3.197 met
     - -5.396 / +5.380 met
     - -3.180 / +3.168 met
     - -5.543 / +5.529 met

Every bound row holds at every crossing.

3. Runs
-------

The runs were made on 2026-12-25 on the netlists of commit 96b3efa and the working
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
