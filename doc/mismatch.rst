Offset over mismatch
====================

The channel's input offset is trimmed at 27 C by the six-bit DAC on the
stage-1 mirror nodes, and the code is held at -40 C and 85 C. The figures
below come from the offset bench (``curdrop.offset search``) at the typical
corner (tt, 3.3 V) on many more mismatch samples than the 20 of the
sign-off, and from the same trim repeated by ``curdrop.drift``, which
prints signed offsets. The first 50 seeds were also run on the ss process at 3.0 V
and the ff process at 3.6 V, trimmed in the same way. Offsets are input-referred.

1. Every device
---------------

With mismatch on every device, 200 fixed seeds gave the offset
magnitudes below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Offset
     - Largest (uV)
     - Mean (uV)
     - Sigma (uV)
   * - Before trim, mid-code, 27 C
     - 532.5
     - 159.2
     - 113.0
   * - After trim, 27 C
     - 71.3
     - 34.2
     - 20.9
   * - Code held, -40 C
     - 103.1
     - 31.6
     - 22.8
   * - Code held, 85 C
     - 126.4
     - 49.6
     - 31.0

2. Stage-1 mirrors only
-----------------------

The second run keeps mismatch on the stage-1 NMOS and PMOS mirror devices
(MDA, MDB, MOA, MOB, MPX, MPO) and their rppd degeneration (RS), and sets
``mm_ok=0`` on every other device, the stage-1 pair and cascodes included.
It drew the same 200 seeds, and each sample is trimmed at 27 C as in
the full run. The table gives the trimmed and held-code magnitudes of both
runs in uV.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Offset
     - Every device, largest
     - Every device, mean
     - Every device, sigma
     - Mirrors, largest
     - Mirrors, mean
     - Mirrors, sigma
   * - After trim, 27 C
     - 71.3
     - 34.2
     - 20.9
     - 68.9
     - 35.9
     - 19.3
   * - Code held, -40 C
     - 103.1
     - 31.6
     - 22.8
     - 71.4
     - 29.1
     - 17.1
   * - Code held, 85 C
     - 126.4
     - 49.6
     - 31.0
     - 102.6
     - 43.9
     - 26.7

3. Drift with the code held
---------------------------

The drift of a sample is its signed held-code offset less its signed 27 C
residual, so the trim step drops out of it. It was taken on the
200 seeds that both drift runs completed. The table gives the drift's
mean and sigma over the samples in uV, and the same at mid-code, which
leaves out the trim DAC's own change with temperature. The mean is common
to every sample and is the channel's systematic drift.

.. list-table::
   :header-rows: 1
   :widths: 14 26 15 15 15 15

   * - Held at
     - Mismatch on
     - Drift mean
     - Drift sigma
     - Mid-code mean
     - Mid-code sigma
   * - -40 C
     - every device
     - -1.5
     - 31.3
     - -20.2
     - 33.7
   * - -40 C
     - stage-1 mirrors only
     - -1.0
     - 16.0
     - -15.0
     - 34.5
   * - 85 C
     - every device
     - 1.5
     - 29.5
     - 18.7
     - 30.8
   * - 85 C
     - stage-1 mirrors only
     - 0.7
     - 17.1
     - 13.6
     - 31.1

The mirrors' share of the drift from mismatch is the ratio of the two runs'
drift sigmas, given below also as a share of the variance.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Held at
     - Share of sigma
     - Share of variance
   * - -40 C
     - 51 %
     - 26 %
   * - 85 C
     - 58 %
     - 34 %

4. Process corners
------------------

With mismatch on every device, seeds 1 to 50 were also drawn on the
ss process at 3.0 V and on the ff process at 3.6 V. Each sample is trimmed at
27 C and its code held at -40 C and 85 C, as at typical. The table gives the
offset magnitudes in uV beside those of the 200 typical seeds, over the
49 ss and 50 ff seeds that completed (section 6 lists those that
failed). The typical largest is taken over about 4 times as many samples as the others.

.. list-table::
   :header-rows: 1
   :widths: 19 9 9 9 9 9 9 9 9 9

   * - Offset
     - tt, largest
     - tt, mean
     - tt, sigma
     - ss, largest
     - ss, mean
     - ss, sigma
     - ff, largest
     - ff, mean
     - ff, sigma
   * - Before trim, mid-code, 27 C
     - 532.5
     - 159.2
     - 113.0
     - 443.1
     - 167.8
     - 120.5
     - 439.1
     - 167.4
     - 120.3
   * - After trim, 27 C
     - 71.3
     - 34.2
     - 20.9
     - 69.4
     - 31.4
     - 22.1
     - 67.0
     - 32.9
     - 21.7
   * - Code held, -40 C
     - 103.1
     - 31.6
     - 22.8
     - 74.3
     - 29.3
     - 21.2
     - 96.1
     - 31.3
     - 22.9
   * - Code held, 85 C
     - 126.4
     - 49.6
     - 31.0
     - 133.5
     - 47.7
     - 33.1
     - 125.0
     - 47.7
     - 32.8

5. Offset drift
---------------

The drift after trim is taken from each seed's signed offsets at 27 C,
-40 C and 85 C with the code held, in the drift runs. Each seed's drift is
the larger of its change to -40 C over 67 C and its change to 85 C over
58 C, which is the box method of amplifier datasheets. The table gives
the mean and the worst of that drift over the seeds of each process.

.. list-table::
   :header-rows: 1
   :widths: 34 14 26 26

   * - Process
     - Seeds
     - Mean (uV/C)
     - Worst (uV/C)
   * - tt at 3.3 V
     - 200
     - 0.418
     - 1.410
   * - ss at 3.0 V
     - 48
     - 0.393
     - 1.439
   * - ff at 3.6 V
     - 50
     - 0.413
     - 1.386

Chopped instrumentation amplifiers quote about 0.1 uV/C. The typical mean
here is 4.2 times that figure, and the worst seed of the three processes
14 times.

6. Failed samples
-----------------

The samples below stopped with an error and are left out of every
figure of their run. A seed that failed in one of a pair of runs is
left out of the pair's comparison only.

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Run
     - Seed
     - Last error
   * - slow_cold
     - 37
     - ``curdrop.offset: error: ngspice failed at 'op': Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.``
   * - slow_cold_drift
     - 34
     - ``curdrop.drift: error: out - ref still 1.64 mV after 12 steps, at -393.8 uV``
   * - slow_cold_drift
     - 37
     - ``curdrop.drift: error: ngspice failed at 'op': Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.``

7. Runs
-------

Every run used the sign-off configuration's ngspice options on the
schematic netlists of commit da20129, with uncommitted changes then in the
working tree that the run did not record. Every file of xschem, spice, benches,
curdrop and signoff, all that reaches a schematic run, is the same at da20129 and
at 4a5918b, the commit that holds this page (this sentence corrected by hand on 2026-12-26, with
no run repeated; ``doc/mismatch.py`` now writes it from ``git status``). The drift runs'
27 C residuals match the offset runs' trimmed offsets at every seed that both completed, to the printed 0.001 uV.
The ss and ff runs set temp=27 because those corners carry -40 C and 85 C
of their own. The benches then hold the code at -40 C and 85 C themselves.

.. list-table::
   :header-rows: 1
   :widths: 14 8 58 20

   * - Run
     - Seeds
     - Command
     - Date
   * - full
     - 200 of 200
     - ``signoff sim -j 3 --schematic --corner typical --samples 200 --out build/mismatch/full signoff/curdrop.toml offset``
     - 2026-12-25 17:25 UTC
   * - mirrors
     - 200 of 200
     - ``signoff sim -j 3 --schematic --corner typical --samples 200 --out build/mismatch/mirrors doc/mismatch.toml offset``
     - 2026-12-25 17:41 UTC
   * - full_drift
     - 200 of 200
     - ``signoff sim -j 3 --schematic --corner typical --samples 200 --out build/mismatch/full_drift -D netlist=build/netlist doc/mismatch.toml drift``
     - 2026-12-25 18:02 UTC
   * - mirrors_drift
     - 200 of 200
     - ``signoff sim -j 3 --schematic --corner typical --samples 200 --out build/mismatch/mirrors_drift doc/mismatch.toml drift``
     - 2026-12-25 18:22 UTC
   * - slow_cold
     - 49 of 50
     - ``signoff sim -j 3 --schematic --samples 50 --at temp=27 --corner slow_cold --out build/mismatch/slow_cold signoff/curdrop.toml offset``
     - 2026-12-25 18:26 UTC
   * - slow_cold_drift
     - 48 of 50
     - ``signoff sim -j 3 --schematic --samples 50 --at temp=27 --corner slow_cold --out build/mismatch/slow_cold_drift -D netlist=build/netlist doc/mismatch.toml drift``
     - 2026-12-25 18:36 UTC
   * - fast_hot
     - 50 of 50
     - ``signoff sim -j 3 --schematic --samples 50 --at temp=27 --corner fast_hot --out build/mismatch/fast_hot signoff/curdrop.toml offset``
     - 2026-12-25 18:39 UTC
   * - fast_hot_drift
     - 50 of 50
     - ``signoff sim -j 3 --schematic --samples 50 --at temp=27 --corner fast_hot --out build/mismatch/fast_hot_drift -D netlist=build/netlist doc/mismatch.toml drift``
     - 2026-12-25 18:44 UTC

This file is generated by ``doc/mismatch.py`` (``make mismatch``) from these runs.
