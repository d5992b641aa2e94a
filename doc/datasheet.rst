Curdrop datasheet
=================

DC-coupled thermopile readout channel, 60 dB, IHP SG13G2 (sg13_hv devices)

1. Features
-----------

- Closed-loop gain of 60 dB (59.97 dB to 60.00 dB over the corners), DC-coupled,
  referred to a mid-supply reference that also takes the thermopile's low end
- Input noise of 1.36 uV rms from 1 Hz to 1 kHz with the 20 kohm thermopile
  included, 1.47 uV at the fast corner
- THD of -102 dB for a 0.5 mV peak, 100 Hz input
- Six-pin offset-binary trim with a span of plus or minus 4.4 mV, 139 uV a
  step, and no switch in the signal path
- 375 uA at typical, 282 uA to 499 uA over the corners of 3.0 V to 3.6 V and
  -40 C to 85 C
- Dynamic range of 55 dB over 1 Hz to 1 kHz, up to a 1.1 mV peak input at
  -60 dB THD
- First stage drawn and extracted (295 um by 288 um), Verilog-A model for
  system simulation

2. Description
--------------

Curdrop amplifies the voltage of a floating differential thermopile, as used
in a droplet microcalorimeter, by 1000. The thermopile is connected between
``inp`` and ``ref``. The channel holds ``ref`` at mid-supply and presents
``out = ref + G (inp - ref)`` to a sampling ADC, which can take ``ref`` as its
own reference.

Two non-inverting stages are cascaded. Each is a single-stage
mirrored-cascode OTA with no output stage, so the channel adds little heat
beside the sensor. The feedback networks are built of identical rppd units,
31 over 1 in stage 1 and 64 over 2 in stage 2, so the ideal gain of
32 x 33 = 1056 offsets what the two finite loop gains take. The input pair is
a 6000 um2 a side PMOS pair in weak inversion, drawn common-centroid, and
both mirrors of stage 1 are degenerated to keep their flicker noise
below the pair's. A beta-multiplier with its own start-up biases every
block. An rppd divider with a five-transistor follower sets ``ref`` and takes
the gain-resistor returns of both stages. A binary-weighted current DAC
steers trim current into stage 1's mirror nodes.

The block diagram below shows the signal path.

.. code-block:: text

   trim[5:0] --> trim_dac --> stage-1 mirror nodes a, b
                                 |
   inp -----------------------> stage1 ---> stage2 ---> out --> ADC (10 Mohm || 10 pF + 2 pF)
                                 ^ Rg1        ^ Rg2
   ref <--- reference -----------+------------+
                 ^
               bias (beta multiplier, start-up) --> every block

3. Pins
-------

The top cell ``curdrop`` has the pins below, in the order of its subcircuit
line.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 3.0 V to 3.6 V
   * - vss
     - supply
     - ground
   * - inp
     - analog input
     - thermopile sample end
   * - ref
     - analog output
     - mid-supply reference, thermopile reference end, ADC reference
   * - out
     - analog output
     - ``ref + G (inp - ref)``
   * - trim0 to trim5
     - static input
     - offset-binary trim code, trim5 the MSB, each tied to vdd or vss

4. Electrical characteristics
-----------------------------

The table below gives each row at the typical corner (tt, 3.3 V, 27 C) and
its worst value over the three corners of the specification (typical;
ss, 3.0 V, -40 C with slow passives; ff, 3.6 V, 85 C with fast passives).
The source says whether the figure comes from the transistors with stage 1
extracted from its layout (extracted), from the schematics (schematic) or
from the Verilog-A model (model), and names its run (section 10). In the
extracted runs the other blocks are schematics. Offsets are input-referred
and are the worst of 20 mismatch samples at typical.

.. list-table::
   :header-rows: 1
   :widths: 32 13 15 15 25

   * - Parameter
     - Typical
     - Worst
     - Limit
     - Source
   * - Gain, 100 Hz
     - 59.97 dB
     - 59.97 dB to 60.00 dB
     - 59.5 dB to 60.5 dB
     - extracted, run A
   * - Gain, 40 uV droplet step through the 5 ms thermopile, from power-up
     - 59.93 dB
     - 59.93 dB to 59.95 dB
     - 59.5 dB to 60.5 dB
     - extracted, run A
   * - THD, 0.5 mV peak at 100 Hz
     - -102.1 dB
     - -96.5 dB
     - -60 dB (stretch -70 dB)
     - extracted, run A
   * - Input noise, 1 Hz to 1 kHz, 20 kohm source included
     - 1.36 uV rms
     - 1.47 uV rms
     - 2 uV rms (stretch 1.5 uV rms)
     - extracted, run A
   * - Offset before trim, mid-code
     -
     - 508 uV
     - reported
     - extracted, run A
   * - Offset after trim, 27 C
     -
     - 67.8 uV
     - 100 uV
     - extracted, run A
   * - Offset with the 27 C code held, -40 C and 85 C
     -
     - 77.9 uV and 109.6 uV
     - 300 uV
     - extracted, run A
   * - Trim step (LSB)
     - 139 uV
     - 102 uV to 173 uV
     -
     - extracted, run A
   * - Trim span, codes 0 and 63
     - -4.38 mV, +4.37 mV
     - -3.21 mV, +3.20 mV
     - plus or minus 3 mV
     - extracted, run A
   * - ``ref`` from mid-supply, no mismatch
     - -0.38 mV
     - -0.58 mV
     -
     - extracted, run A
   * - Phase margin, stage 1
     - 93.0 deg
     - 91.0 deg
     - 55 deg
     - extracted, run A
   * - Phase margin, stage 2, 10 pF and 12 pF
     - 91.9 deg
     - 90.7 deg
     - 55 deg
     - extracted, run A
   * - Phase margin, reference
     - 82.6 deg
     - 82.3 deg
     - 55 deg
     - extracted, run A
   * - Start-up from the start of a 10 us supply ramp
     - 16.8 us
     - 17.1 us
     - 50 us
     - extracted, run A
   * - Supply current, mid-code
     - 375 uA
     - 499 uA (fast corner)
     - 500 uA at typical
     - extracted, run A
   * - Stage-2 output swing, room to ``vdd`` and to ``vss``
     - 0.12 V, 0.08 V
     - 0.18 V, 0.12 V
     -
     - schematic, run A
   * - Input at THD of -60 dB, 100 Hz
     - 1.105 mV peak
     - 1.088 mV peak
     -
     - model, run B
   * - Dynamic range, 1 Hz to 1 kHz
     - 55.2 dB
     - 54.4 dB
     -
     - model, run B
   * - THD of the model, 0.5 mV peak at 100 Hz
     - -102.1 dB
     - -96.6 dB
     - -60 dB (own row)
     - model, run A
   * - THD of the model against the transistors
     - 0.05 dB
     - 0.12 dB
     - 3 dB at typical
     - model, run A

5. Error budget
---------------

The budget splits each figure by block at the typical corner, from run A
unless stated.

5.1 Gain
~~~~~~~~

The ideal gain is set by unit ratios, and the rest is the two loop gains at
100 Hz. The table below gives each term.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - dB
     - Source
   * - Ideal, 32 x 33
     - 60.47
     - unit ratios of Rf1 to Rg1 and Rf2 to Rg2
   * - Stage 1, loop gain 28.4
     - -0.30
     - extracted, stability bench
   * - Stage 2, loop gain 42.1
     - -0.20
     - extracted, stability bench
   * - Reference
     - 0
     - ``ref`` is common to input and output
   * - Total
     - 59.97
     - extracted, gain bench 59.969 dB

The ratio of identical rppd units in one array holds over process and
temperature, so the gain moves only with the loop gains, by 0.03 dB over
the corners.

5.2 Offset
~~~~~~~~~~

The offset before trim is the channel's systematic offset plus stage 1's
mismatch, almost all of it in the mirrors. Stage 2's offset is divided by
stage 1's gain of 32 at the input. The reference's error from mid-supply
reaches ``out`` with unity gain, so it is divided by 1000. The table below
gives the terms at mid-code and 27 C. Run C ran 200 seeds with mismatch on
every device and again on the stage-1 mirrors and their degeneration alone.
The pair, Rg1, the cascodes, stage 2 and the DAC were not run apart, so they
are given together, as the quadrature remainder.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Term
     - uV
     - Source
   * - Systematic, no mismatch
     - 62.5
     - extracted, run A (model bench)
   * - Every device, rms over the seeds, systematic included
     - 195.0
     - schematic, run C
   * - Stage-1 mirrors and their degeneration alone, same
     - 170.0
     - schematic, run C
   * - Pair, Rg1, cascodes, stage 2 and trim DAC, in quadrature
     - 95.5
     - schematic, run C
   * - Reference, largest over 20 seeds, at the input
     - 2.4
     - extracted, run A
   * - Thermopile source
     - 0
     - its own voltage is the signal

The trim removes all but the step's residual. The table below gives what is
left after trim and with the code held.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Term
     - uV
     - Source
   * - Trim residual bound, half an LSB
     - 70
     - extracted, run A
   * - After trim, largest of 200 (mean 34.2)
     - 71.3
     - schematic, run C
   * - Code held at -40 C, largest of 200
     - 103.1
     - schematic, run C
   * - Code held at 85 C, largest of 200
     - 126.4
     - schematic, run C
   * - Held-code drift sigma at 85 C, every device
     - 29.5
     - schematic, run C
   * - Same, stage-1 mirrors alone
     - 17.1
     - schematic, run C

The mirrors alone give 170 uV of the 195 uV rms before trim, and 34 % of the
drift's variance at 85 C with the code held (``doc/mismatch.rst``).

5.3 Noise
~~~~~~~~~

The noise bench groups the contributions of ``.noise`` by block, with
stage 1 extracted (run A). The table below gives the input-referred rms over
1 Hz to 1 kHz, which add in quadrature. The stage-1 mirrors' row is what is
left of stage 1's total after the pair, Rg1 and Rf1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Typical (uV)
     - Fast (uV)
     - Slow (uV)
   * - Thermopile source, 20 kohm
     - 0.58
     - 0.63
     - 0.51
   * - Stage-1 pair
     - 0.84
     - 0.89
     - 0.77
   * - Stage-1 Rg1
     - 0.55
     - 0.58
     - 0.51
   * - Stage-1 Rf1
     - 0.10
     - 0.11
     - 0.09
   * - Stage-1 mirrors, cascodes and tail
     - 0.70
     - 0.79
     - 0.57
   * - Stage 2
     - 0.11
     - 0.12
     - 0.10
   * - Trim DAC
     - 0.06
     - 0.07
     - 0.05
   * - Reference and bias
     - 0.01
     - 0.01
     - 0.01
   * - Total
     - 1.36
     - 1.47
     - 1.20

5.4 Distortion
~~~~~~~~~~~~~~

Stage 2 carries the full output swing and sets the distortion. The model
bench measures each stage's harmonics on its own block bench, at the swing
that the 0.5 mV peak tone gives it, and the table below gives them with the
channel's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - HD2 (dB)
     - HD3 (dB)
     - Source
   * - Stage 1, 16 mV peak at out1
     - -134.1
     - -148.1
     - extracted, run A
   * - Stage 2, 0.5 V peak at out
     - -107.4
     - -104.7
     - schematic, run A
   * - Channel, transistors
     - -106.8
     - -104.5
     - extracted, run A
   * - Channel, model
     - -107.2
     - -104.4
     - model, run A

6. Typical curves
-----------------

The curves below are drawn by ``make plots`` (``doc/plots.py``) from the runs
of run A, except the sweeps (run B) and the offset histogram (run C).

Closed-loop gain and phase from 1 Hz to 10 MHz at the three corners, with
stage 1 extracted:

.. image:: gain.png

Input-referred noise density, with the 20 kohm source's own floor:

.. image:: noise.png

Harmonics of the 0.5 mV peak, 100 Hz tone at typical:

.. image:: thd.png

SNDR and THD against the terminal amplitude, on the model at the three
corners (section 8):

.. image:: sweeps.png

Input offset over the 200 mismatch seeds at typical, before and after
trim:

.. image:: offset.png

Start-up from a 10 us supply ramp at the three corners:

.. image:: startup.png

Response to a 40 uV droplet step through the thermopile's 5 ms lag:

.. image:: droplet.png

7. Application information
--------------------------

7.1 Thermopile connection
~~~~~~~~~~~~~~~~~~~~~~~~~

The thermopile floats between ``inp`` and ``ref``, with no other DC path to
either. ``ref`` is the thermopile's low end and holds it at mid-supply, so
the signal is referred to ``ref`` and not to ground. The channel was
characterised with a 20 kohm, 50 pF thermopile. A larger source resistance
adds its own thermal noise (0.58 uV for 20 kohm over 1 Hz to 1 kHz) and lowers
the input pole, and a cable screen belongs on ``ref``.

7.2 Trim code
~~~~~~~~~~~~~

A higher code raises ``out - ref``. With the input at zero (thermopile at
equilibrium), the code is found most significant bit first: set the bit,
keep it where ``out - ref`` stays below zero, then compare the code with its
neighbour across zero and keep the smaller residual. Mid-code (32) is the
untrimmed state. Choose the code at the temperature where the channel
runs most, because with the code held the offset reached 126 uV at 85 C
over 200 seeds (section 5.2). The step is 173 uV at the fast corner and
102 uV at the slow one, and the span stays beyond plus or minus 3.2 mV.

7.3 Load
~~~~~~~~

``out`` is the high-impedance node of stage 2's OTA. Its stability and gain
are characterised with 10 Mohm in parallel with 10 pF or 12 pF (the ADC's
2 pF sample-and-hold included). A heavier resistive load lowers stage 2's
loop gain and so the gain. Stage 2 is compensated at its output, so more
load capacitance lowers its crossover. Its margin is at least 90.7 degrees
with 10 pF and with 12 pF over the corners. ``ref`` carries the return current
of both gain networks and may take an ADC's reference input, but no DC load.

7.4 Model
~~~~~~~~~

``model/curdrop.va`` is a continuous-time Verilog-A model with the top
cell's pins, compiled by ``make model`` with OpenVAF into
``build/model/curdrop.osdi``. It is placed as ``N1 vdd vss inp ref out
trim0 trim1 trim2 trim3 trim4 trim5 curdrop_fit`` after ``pre_osdi`` in the
deck's control block. Its defaults are the typical fit, and the model bench
writes the fit of each corner as ``curdrop_fit.lib`` in its run folder. Each
stage is a transconductance with its finite loop gain, mirror pole,
feedback-input pole and lead, and a polynomial in its output swing, fitted
to tones on the block benches. Past the tones' swing, an exponential term
per rail, fitted to stage 2's DC sweep, adds the current that the mirrors
lose as their cascodes leave saturation. The noise is white and 1/f at
the input of each stage, the offset follows the trim code through the
measured DAC weights, and the supply current is drawn from ``vdd``. Section
8 gives the sweeps made with it.

8. Sweeps on the model
----------------------

The SNDR and dynamic range come from the model, fitted at each corner, with
a 100 Hz tone at the thermopile terminals from 40 uV up to 1.25 times full
swing (run B). SNDR takes the harmonics of each record and the model's
output noise over 1 Hz to 1 kHz. The table below gives the main figures. Full
swing is taken where THD reaches -60 dB, and the dynamic range is its rms
over the input noise.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Typical
     - Slow
     - Fast
   * - SNDR, 40 uV peak
     - 26.3 dB
     - 27.4 dB
     - 25.7 dB
   * - SNDR, 0.5 mV peak
     - 48.3 dB
     - 49.4 dB
     - 47.6 dB
   * - Peak SNDR
     - 54.2 dB at 1.07 mV
     - 55.2 dB at 1.01 mV
     - 53.3 dB at 1.00 mV
   * - Input at THD of -60 dB
     - 1.105 mV peak
     - 1.102 mV peak
     - 1.088 mV peak
   * - Dynamic range
     - 55.2 dB
     - 56.2 dB
     - 54.4 dB

A 64-period record at 1.0 mV peak (typical, 0.996 V peak at ``out``) reads
-68.0 dB THD and 71.6 dB SFDR. The transistors ran the same tone on the THD
bench's deck and read -68.3 dB, and at 1.5 mV, with the output clipped,
-29.3 dB against the model's -34.2 dB. Sections 4 and 5 of
``doc/sweeps.rst`` give each harmonic of the record and the spot check, and
``doc/sweeps.csv`` every point.

9. Layout
---------

Stage 1, with its feedback network and lead capacitor, is drawn by
``layout/stage1.tcl`` from the kit's device generators. It is 295 um by
288 um (84799 um2). The pair is 24 units of 500 um in four rows of six,
point-symmetric about the array centre, each row in an n-well on ``tail``.
The mirrors are interdigitated, their degeneration resistors share one array,
and Rg1 sits at the centre of the feedback array between Rf1's units, with
dummies at both ends. The cell is clean in Magic's DRC and the kit's KLayout
deck and matches its schematic in netgen (run A).

.. image:: stage1_layout.png

Stage 1's schematic, typed by ``xschem/draw.py`` from its device list, is
below.

.. image:: stage1_schematic.png

10. Runs
--------

The figures above come from the runs below, all made on 2026-12-25 on 8
cores with one thread per ngspice run.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Command
   * - A
     - ``.ci/run`` on a clean clone of commit a0b29fc with an empty ``HOME``
       (1752 s), which runs ``signoff run signoff/curdrop.toml`` with stage 1
       extracted in every channel bench, and ``signoff run
       signoff/stage1.toml``. Both ended in SIGNOFF PASS.
   * - B
     - ``make -j 3 sweeps`` on commit 5cb53dc: the model bench at each corner,
       then ``doc/sweeps.py`` (``doc/sweeps.rst`` gives its commands).
   * - C
     - ``make mismatch`` on the netlists of commit a0b29fc, 200 seeds at
       typical with every leaf as its schematic. Its three runs on
       ``doc/mismatch.toml`` were repeated at ``-j 8`` after the fix of
       doc/failures.rst, entry 15 (``doc/mismatch.rst`` gives every command).
