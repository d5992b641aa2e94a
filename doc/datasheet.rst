Curdrop datasheet
=================

DC-coupled thermopile readout channel, 60 dB, IHP SG13G2 (sg13_hv devices)

1. Features
-----------

- Closed-loop gain of 60 dB (60.05 dB to 60.08 dB over the corners), DC-coupled,
  referred to a mid-supply reference that also takes the thermopile's low end
- Input noise of 1.37 uV rms from 1 Hz to 1 kHz with the 20 kohm thermopile
  included, 1.47 uV at the fast corner
- THD of -101.3 dB for a 0.5 mV peak, 100 Hz input
- Six-pin offset-binary trim with a span of plus or minus 4.4 mV, 140 uV a
  step, and no switch in the signal path
- 372 uA at typical, 280 uA to 495 uA over the corners of 3.0 V to 3.6 V and
  -40 C to 85 C
- Dynamic range of 55 dB over 1 Hz to 1 kHz, up to a 1.1 mV peak input at
  -60 dB THD
- Settles into a switched 2 pF sample-and-hold within 4.5 us
- Power-down pin: 21 nA at typical, 30 nA at most over the corners, awake
  within 25 us
- Supply rejection of ``out - ref`` of at least 46.7 dB at 1 kHz
- Drawn and extracted as one block of 1424.5 um by 316.3 um, Verilog-A
  model for system simulation

Figures are for a thermopile whose capacitance lies across its terminals
(section 7.1).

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
   * - pd
     - static input
     - power-down: high (vdd) to power down, tied to vss to run; no pull-down
       inside, so the pin must be driven or tied (section 7.6)

4. Electrical characteristics
-----------------------------

The table below gives each row at the typical corner (tt, 3.3 V, 27 C) and
its worst value over the three corners of the specification (typical;
ss, 3.0 V, -40 C with slow passives; ff, 3.6 V, 85 C with fast passives).
Limits are the specification's. The source names the netlist and the run
(section 10). Drawn figures come from the transistors of the whole drawn
block, extracted as one layout, and schematic figures from the leaf
schematics. Model figures come from the Verilog-A model as fitted at each
corner by the model bench of the named run. Offsets are input-referred and
are the worst of 20 mismatch samples at typical. The gain, noise and offset
rows are figures of ``out - ref`` and assume an ADC referred to ``ref``
(section 7.1). The linear range and full swing are simulated on a channel
without mismatch at mid-code, which has the near-zero offset of a trimmed
part; an untrimmed part's offset shifts them (section 7.2). Every bench
places the thermopile's 50 pF across its terminals (section 7.1).

.. list-table::
   :header-rows: 1
   :widths: 32 13 15 15 25

   * - Parameter
     - Typical
     - Worst
     - Limit
     - Source
   * - Gain, 100 Hz
     - 60.05 dB
     - 60.05 dB to 60.08 dB
     - 59.5 dB to 60.5 dB
     - drawn, run P
   * - Gain, 40 uV droplet step through the 5 ms thermopile, from power-up
     - 60.01 dB
     - 60.01 dB to 60.04 dB
     - 59.5 dB to 60.5 dB
     - drawn, run P
   * - THD, 0.5 mV peak at 100 Hz
     - -101.3 dB
     - -95.7 dB
     - -60 dB (stretch -70 dB)
     - drawn, run P
   * - Input noise, 1 Hz to 1 kHz, 20 kohm source included
     - 1.37 uV rms
     - 1.47 uV rms
     - 2 uV rms (stretch 1.5 uV rms)
     - drawn, run P
   * - Offset before trim, mid-code
     - 
     - 435 uV
     - reported
     - drawn, run P
   * - Offset after trim, 27 C
     - 
     - 71.3 uV
     - 100 uV
     - drawn, run P
   * - Offset with the 27 C code held, -40 C and 85 C
     - 
     - 112.6 uV and 114.1 uV
     - 300 uV
     - drawn, run P
   * - Offset drift after trim, box method over -40 C to 85 C
     - 0.42 uV/C mean
     - 1.44 uV/C (worst seed)
     - 
     - schematic, run C
   * - Trim step (LSB)
     - 140 uV
     - 103 uV to 174 uV
     - 
     - drawn, run P
   * - Trim span, codes 0 and 63
     - -4.42 mV, +4.41 mV
     - -3.24 mV, +3.23 mV
     - plus or minus 3 mV
     - drawn, run P
   * - Trim carry step farthest from 1 LSB, carries 0 to 1 up to 31 to 32
     - 0.995 LSB
     - 0.995 LSB
     - 0.5 LSB to 1.5 LSB
     - drawn, run P
   * - Null read-back error, +1 mV and -1 mV planted at the stage-1 input, read with their sign
     - 0.001 uV
     - 0.001 uV
     - 10 uV
     - drawn, run P
   * - ``ref`` from mid-supply, no mismatch
     - -0.53 mV
     - -0.75 mV
     - 
     - drawn, run P
   * - Phase margin, stage 1
     - 92.2 deg
     - 90.2 deg
     - 55 deg
     - drawn, run P
   * - Phase margin, stage 2, 10 pF and 12 pF
     - 95.4 deg
     - 92.5 deg
     - 55 deg
     - drawn, run P
   * - Phase margin, reference
     - 79.0 deg
     - 78.6 deg
     - 55 deg
     - drawn, run P
   * - Phase margin at either edge of the linear range, stage 1, stage 2 and reference
     - 92.2, 97.1 and 78.6 deg
     - 90.5, 94.2 and 78.4 deg
     - 55 deg each
     - drawn, run P
   * - Start-up from the start of a 10 us supply ramp, bias current and
       ``ref`` within 2 % (``out - ref`` settles later)
     - 17.0 us
     - 17.3 us
     - 50 us
     - drawn, run P
   * - Supply current, mid-code
     - 372 uA
     - 495 uA (fast corner)
     - 500 uA at typical
     - drawn, run P
   * - Supply rejection of ``out - ref``, 100 Hz and 1 kHz
     - 48.6 dB, 54.2 dB
     - 46.9 dB, 46.7 dB
     - reported
     - drawn, run P
   * - Supply rejection of ``out`` alone, 100 Hz and 1 kHz
     - 5.9 dB, 6.0 dB
     - 5.9 dB, 5.9 dB
     - reported
     - drawn, run P
   * - Linear input range, gain within 1 % of its value at zero, trimmed
     - -1.17 mV to +0.95 mV
     - -1.09 mV to +0.94 mV
     - reported
     - drawn, run P
   * - Output at the edges of the linear range, ``out - ref``
     - -1.11 V to +1.02 V
     - -1.05 V to +1.00 V
     - 
     - drawn, run P
   * - Track time into a switched 2 pF sampling capacitor, 1 mV
     - 4.36 us
     - 4.46 us
     - 5 us (own row)
     - drawn, run P
   * - Supply current with ``pd`` high (own row)
     - 21 nA
     - 30 nA (fast corner)
     - 1000 nA
     - drawn, run P
   * - Wake-up after ``pd`` falls, 2 % bias and 1 mV at ``out - ref`` (own row)
     - 24.6 us
     - 24.9 us
     - 50 us
     - drawn, run P
   * - Start-up with ``pd`` released 20 us after the supply ramp (own row)
     - 34.1 us
     - 41.9 us
     - 50 us
     - drawn, run P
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
     - -101.2 dB
     - -95.6 dB
     - -60 dB (own row)
     - model, run P
   * - THD of the model against the transistors
     - 0.08 dB
     - 
     - 3 dB at typical
     - model, run P

5. Error budget
---------------

The budget splits each figure by block at the typical corner, from run R
on the whole drawn block (commit 9ebef7d), unless stated. It was not
repeated after R21 to R23, which changed three things that it splits: stage
2's feedback is now on 40 kohm units, so its Rg2 term is twice the power
(1 nV/rtHz at the input, still far below stage 1's), the channel's gain
rose by 0.08 dB to 60.05 dB at 100 Hz because stage 2's lighter feedback
load raises its loop gain, and stage 1's half of Cc1 on vdd leaves its
noise and gain terms as they were. Section 4 gives the totals of run P.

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
     - 60.473
     - unit ratios of Rf1 to Rg1 and Rf2 to Rg2
   * - Stage 1, loop gain 28.2
     - -0.303
     - drawn, stability bench
   * - Stage 2, loop gain 41.8
     - -0.205
     - drawn, stability bench
   * - Reference
     - 0
     - ``ref`` is common to input and output
   * - Total
     - 59.965
     - drawn, gain bench 59.965 dB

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
     - 64.5
     - five leaves extracted (model bench, run R)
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
     - 2.9
     - drawn, offset bench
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
     - drawn, span bench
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

The noise bench groups the contributions of ``.noise`` by block on the flat
extraction of the drawn ``curdrop`` (run R). A device goes with the leaf
whose inner nets it touches, so the bias devices that touch only the bias
lines between leaves are counted with the reference and bias. The table
below gives the input-referred rms over 1 Hz to 1 kHz, which add in
quadrature. The stage-1 mirrors' row is what is left of stage 1's total
after the pair, Rg1 and Rf1.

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
bench measures each stage's harmonics on its own block bench, with the leaf
extracted alone, at the swing that the 0.5 mV peak tone gives it. The table
below gives them with the channel's, from the THD bench on the drawn block
and from the model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - HD2 (dB)
     - HD3 (dB)
     - Source
   * - Stage 1, 16 mV peak at out1
     - -131.5
     - -147.2
     - leaf extracted, run R
   * - Stage 2, 0.5 V peak at out
     - -106.4
     - -104.3
     - leaf extracted, run R
   * - Channel, transistors
     - -105.9
     - -104.1
     - drawn, run R
   * - Channel, model
     - -106.3
     - -104.2
     - model, run R

6. Typical curves
-----------------

The curves below are drawn by ``make plots`` (``doc/plots.py``) from the
benches of run P on the drawn block, except the sweeps (run B) and the
offsets (runs R and C).

Closed-loop gain and phase from 1 Hz to 10 MHz at the three corners
(run P):

.. image:: gain.png

Input-referred noise density, with the 20 kohm source's own floor (run P):

.. image:: noise.png

Harmonics of the 0.5 mV peak, 100 Hz tone at typical (run P):

.. image:: thd.png

SNDR and THD against the terminal amplitude, on the model at the three
corners (run B, section 8):

.. image:: sweeps.png

Input offset over the 20 mismatch samples of run R at typical, before and
after trim, on the channel before R21 to R23 (section 5.2 gives the 200
seeds of run C; run P's 20 samples give at most 435 uV before trim and
71.3 uV after, section 4):

.. image:: offset.png

Start-up from a 10 us supply ramp at the three corners (run P):

.. image:: startup.png

Response to a 40 uV droplet step through the thermopile's 5 ms lag
(run P):

.. image:: droplet.png

7. Application information
--------------------------

7.1 Thermopile connection
~~~~~~~~~~~~~~~~~~~~~~~~~

The thermopile floats between ``inp`` and ``ref``, with no other DC path to
either. ``ref`` is the thermopile's low end and holds it at mid-supply, so
the signal is referred to ``ref`` and not to ground. The channel was
characterised with a 20 kohm thermopile whose 50 pF lies across its
terminals, from ``inp`` to ``ref``. Capacitance from ``inp`` to the
substrate or a rail turns every movement of ``ref`` (half the supply ripple,
its return after power-down, the kick of a sampling capacitor) into an input
signal. With the 50 pF from ``inp`` to vss, the supply rejection of
``out - ref`` is lost, and the wake-up, the start-up after ``pd`` and the
track time fail their rows. A larger source resistance
adds its own thermal noise (0.58 uV for 20 kohm over 1 Hz to 1 kHz) and lowers
the input pole, and a cable screen belongs on ``ref``.

The gain, noise and offset rows are figures of ``out - ref``, and they
assume an ADC that takes ``ref`` as its reference or negative input.
``ref`` is vdd/2 from a divider, so ``out`` alone carries half of any
supply ripple (about 6 dB of rejection, section 4) and the reference's own
noise. An ADC referred to ground sees both.

7.2 Trim code
~~~~~~~~~~~~~

A higher code raises ``out - ref``. With the input at zero (thermopile at
equilibrium), the code is found most significant bit first: set the bit,
keep it where ``out - ref`` stays below zero, then compare the code with its
neighbour across zero and keep the smaller residual. Mid-code (32) is the
untrimmed state. Choose the code at the temperature where the channel
runs most, because with the code held the offset reached 126 uV at 85 C
over 200 seeds (section 5.2). The step is 174 uV at the fast corner and
103 uV at the slow one, and the span stays beyond plus or minus 3.2 mV.

The bit weights double in pin order, and the carry into the MSB (31 to 32)
is the step farthest from one LSB (section 4). The lower carries are
within 0.002 LSB of one LSB. The residual is read with its sign. The span
bench checks this by planting +1 mV and then -1 mV in series with the
stage-1 pair's gates on ``inn`` and reading each back as a signed shift of
the null at mid-code.

The linear input range of section 4 is simulated on a channel without
mismatch at mid-code, so it stands for a part trimmed to near-zero offset;
its bench runs no trim. An untrimmed offset shifts it by as much, up to
435 uV over the 20 samples of run P and 533 uV over the 200 seeds of
run C. At 533 uV, a 0.5 mV peak tone on an untrimmed part passes the upper
edge of the 1 % range (+0.95 mV at the fast corner). Trim before
characterising distortion or full swing.

7.3 Load
~~~~~~~~

``out`` is the high-impedance node of stage 2's OTA. Its stability and gain
are characterised with 10 Mohm in parallel with 10 pF or 12 pF (the ADC's
2 pF sample-and-hold included). A heavier resistive load lowers stage 2's
loop gain and so the gain. Stage 2 is compensated at its output, so more
load capacitance lowers its crossover. Section 4 gives each margin for the
worse of 10 pF and 12 pF, at mid-scale and with the input held at either
edge of the linear range. Stage 2's compensation capacitor is an NMOS
capacitor that heads toward depletion at the low edge, where ``out`` sits
0.44 V above vss at the slow corner. ``ref`` carries the return current of
both gain networks and may take an ADC's reference input, but no DC load.

A SAR ADC switches its sampling capacitor onto ``out`` for a track window
and may reset it between samples. The ``sample_hold`` bench resets 2 pF to
vss for 1 us, then connects it to ``out`` through 500 ohm for 20 us, at
10 kS/s, with 10 Mohm and 10 pF on ``out`` throughout. The capacitor first
pulls ``out`` down by 105 mV to 122 mV over the corners. The least track
time after which the held value stays within 1 mV of the settled ``out``
(1 uV at the input) is 4.02 us to 4.46 us over the corners (own row, at
most 5 us, run P). At the crossing corners (run Z2) it reads 3.17 us at
ss with fast passives, 3.38 us at ff 3.6 V -40 C, 3.93 us at ff 3.0 V
85 C, 5.18 us at ss 3.0 V 85 C and 5.52 us at ff with slow passives; the
last two are over the 5 us row, which binds at the three corners only
(5.55 us and 5.96 us in run Y, before R22). The settling ends in a tail set by ``ref``: the kick reaches
``ref`` through stage 2's gain resistor, and the thermopile's 20 kohm and
50 pF turn the dip of ``ref`` into a differential input (design review,
R22). A thermopile with more capacitance from ``inp`` to the rails, or a
larger sampling capacitor, lengthens it.

7.4 Model
~~~~~~~~~

``model/curdrop.va`` is a continuous-time Verilog-A model with the top
cell's pins, compiled by ``make model`` with OpenVAF into
``build/model/curdrop.osdi``. It is placed as ``N1 vdd vss inp ref out
trim0 trim1 trim2 trim3 trim4 trim5 pd curdrop_fit`` after ``pre_osdi`` in the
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

7.5 Supply
~~~~~~~~~~

The supply current is 372 uA at typical and rises with the bias at the
fast process and when hot. It reaches 495 uA at ff, 3.6 V, 85 C, close to
the specification's 500 uA, which binds at typical (run P), and 484 uA at
ff, 3.0 V, 85 C (run Z2).
A cut of stage 2's mirror ratio that brings every corner under 450 uA was
tried and not kept, because it put the track time above 5 us (design
review, R13). Supply ripple reaches ``out - ref`` attenuated by at least
46.9 dB at 100 Hz and 46.7 dB at 1 kHz over the corners (run P), which is
60 dB more referred to the input: at most 4.6 uV at the input per volt of
ripple at 1 kHz. Stage 1's MOS load is split between a capacitor on vss
and one on vdd, so that as ``out1`` follows vdd/2 with ``ref`` it draws no
net current (design review, R21); with the whole load on vss the rejection
fell 20 dB a decade, to 20.2 dB at 1 kHz. The ripple on ``out`` alone is
about half the supply's, because ``ref`` follows vdd/2.

7.6 Power-down
~~~~~~~~~~~~~~

``pd`` is a static input from the same supply: tie it to vss to run, drive
it to vdd to power down. It drives one inverter in the bias leaf, which
makes ``pdb``, and a few single switches on bias and supply nodes. No
switch sits in the signal path, and there is no clock and no state. With
``pd`` high:

- ``nbias`` is held at vss and ``pbias`` at vdd, so every current source of
  the channel is off: the beta multiplier, both stages' tails and mirrors,
  the cascode replicas, the follower's tail and the trim DAC's units;
- the start-up's pull-up stack is opened at its vdd end and its gate node
  ``st`` held low, so the start-up cannot join the two held bias gates;
- the reference divider is opened at both ends, so that its tap ``mid``
  keeps its charge through a short power-down;
- ``buf``, and so ``ref``, is pulled to vss by an NMOS switch. ``ref`` reads
  under 0.06 mV, averaged over 150 us to 250 us of power-down (run P);
- ``out`` follows ``ref`` down through stage 2's feedback resistors
  (2.6 Mohm) and the ADC's load, with a time constant of tens of
  microseconds; averaged over 150 us to 250 us of power-down it reads
  30 mV to 33 mV (run P), on its way to vss;
- ``inp`` follows ``ref`` through the thermopile;
- the trim pins draw no current either way.

The table below gives the three power-down figures, each an own row of the
channel's configuration at every corner on the whole drawn block.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 12 18

   * - Parameter
     - Typical
     - Worst
     - Limit
     - Source
   * - Supply current with ``pd`` high, after a normal start (``idd_pd``)
     - 21.1 nA
     - 29.8 nA (fast)
     - 1000 nA
     - drawn, run P
   * - Wake-up after 200 us of power-down, supply settled (``wake_us``)
     - 24.6 us
     - 24.9 us (slow)
     - 50 us
     - drawn, run P
   * - Start-up with ``pd`` high through the ramp, released 20 us after it (``pd_ramp_start``)
     - 34.1 us
     - 41.9 us (slow)
     - 50 us
     - drawn, run P

The supply current with ``pd`` high is taken from a transient, because an
operating point of a switched-off circuit can settle on a false state: the
channel powers up with ``pd`` low, ``pd`` rises at 150 us, and the current is
averaged over the last 100 us of a 400 us run. The wake-up is timed from
``pd`` falling after 200 us of power-down, with the supply settled, until
the bias current is within 2 % of its final value and ``out - ref`` is back
within 1 mV of its value before the power-down (1 uV at the input). With
``pd`` held high through the 10 us supply ramp and released 20 us after it,
the start-up has to leave the zero-current state with the supply already
up, and ``mid`` starts from 0 V, so this takes longer. Both figures include
the thermopile fixture of section 7.1, whose 20 kohm and 50 pF
settle ``inp`` after ``ref`` returns. The Verilog-A model (section 7.4)
takes the same pin: with ``pd`` high its supply current is a fixed 21 nA
and ``ref`` is held at vss; it does not model the bias start-up, so it
wakes as fast as its reference and stages settle.

.. image:: wakeup.png
   :alt: pd, bias current, ref and out - ref around pd falling at the three corners

The plot above is the wake-up at the three corners (``make plots``, from
the ``powerdown`` bench of run P): ``pd`` falls after 200 us of
power-down, the bias restarts within a few microseconds, ``ref`` slews back
to mid-supply, and ``out - ref`` enters the 1 mV band of its value before
the power-down.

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

Every leaf is drawn by its own Magic Tcl script from the kit's device
generators, with the shared helpers of ``layout/draw.tcl``.
``layout/channel.tcl`` places the five leaves as cells in one row, left to
right stage2, bias, reference, stage1 and trim_dac, and joins them on
Metal4 stubs and Metal5 tracks in a routing channel along their top edge,
so that no wire crosses a leaf. It writes two cells. ``channel`` is the
open-loop core, with the pairs that close the three loops (``out1`` and
``fb1``, ``out2`` and ``out``, ``buf`` and ``ref``) as separate pins, and
``curdrop`` holds ``channel`` and the three straps that close them. Every
channel row of section 4 is simulated on the extraction of the drawn block.

The block is 1424.5 um by 316.3 um (450,500 um2, from signoff's LVS in
run P). Every pin is on Metal4 at its top edge, at the distances from the
left edge given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - x from the left edge
   * - vss
     - 2.0 um
   * - vdd
     - 5.0 um
   * - out
     - 231.3 um
   * - pd
     - 442.7 um
   * - ref
     - 749.1 um
   * - inp
     - 1035.6 um
   * - trim0 to trim5
     - 1419.0 um to 1424.0 um, 1 um apart

The drawn ``curdrop`` is shown below from its built GDS (``make
layout-plot``), each leaf named under it, and the table after it gives the
sizes and areas (from the built GDS of run P).

.. image:: layout.png

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Leaf
     - Size
     - Area
     - Matching
   * - stage1
     - 294.9 um by 288.3 um
     - 85,002 um2
     - pair ABBA common-centroid, mirrors interdigitated, each degeneration net's halves mirrored about the array centre, Rg1 centred in the feedback array
   * - stage2
     - 303.4 um by 148.7 um
     - 45,113 um2
     - pair common-centroid, mirrors interdigitated, Rg2 centred in the feedback array
   * - trim_dac
     - 323.6 um by 129.1 um
     - 41,762 um2
     - every bit common-centroid in one unit array with the diode
   * - reference
     - 303.5 um by 86.9 um
     - 26,378 um2
     - RT and RB interleaved ABBA, pair and mirror common-centroid
   * - bias
     - 151.2 um by 170.8 um
     - 25,821 um2
     - MN1 centred among MN2 units, MP1 and MP2 interdigitated
   * - all five
     -
     - 224,076 um2
     -
   * - curdrop
     - 1424.5 um by 316.3 um
     - 450,500 um2
     - the five leaves in one row, routed above them

Every device row sits in a p+ ring on vss or in an n-well ring with its n+
tie, and every resistor array in its own p+ ring. Each leaf's script
fails unless Magic's DRC count is zero. In run P each leaf was clean in the
kit's KLayout decks, matched its schematic in netgen and met its own row on
its extracted netlist. The drawn ``channel`` and ``curdrop`` were clean in
the same decks, and LVS matched both drawn cells against the top cells of
``spice/curdrop.spice`` over the leaf netlists (281 devices in each,
16 ports in ``channel`` and 12 in ``curdrop``). Antenna and density rules
were not run.

Stage 1's schematic, typed by ``xschem/draw.py`` from its device list, is
below.

.. image:: stage1_schematic.png

10. Runs
--------

The figures above come from the runs below. Runs A to D were made on
2026-12-25 and runs R, Y, P, Q, Z and Z2 on 2026-12-26, with one thread
per ngspice run. Runs R and Y are of the channel before the power-down pin
(R23), the split MOS load of stage 1 (R21) and stage 2's 40 kohm feedback
(R22); runs P, Q, Z and Z2 are of the channel as it is.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Command
   * - A
     - ``.ci/run`` on a clean clone of commit a0b29fc with an empty ``HOME``
       (1752 s), with stage 1 extracted in every channel bench. The
       design review quotes it for the earlier repairs.
   * - B
     - ``make -j 3 sweeps`` on commit 5cb53dc: the model bench at each corner,
       then ``doc/sweeps.py`` (``doc/sweeps.rst`` gives its commands). It ran
       with stage 1 extracted and the other leaves as schematics.
   * - C
     - ``make mismatch`` on the schematic netlists, 200 seeds at typical and
       50 at ss and at ff (``doc/mismatch.rst`` gives every command, its
       commit and the samples that failed).
   * - D
     - ``.ci/run`` on a clean clone of commit db0e792 with an empty ``HOME``
       (3805 s), which runs ``signoff run`` on ``signoff/curdrop.toml``
       with the five leaves extracted one by one in every channel bench,
       and on the five leaf configurations. Each ended in SIGNOFF PASS. The
       design review quotes it for the earlier repairs.
   * - R
     - ``signoff run --release`` on every configuration of ``signoff/`` on
       commit 9ebef7d, on the whole extraction of the drawn ``curdrop``.
       The stability bench placed the drawn ``channel``, the offset, span
       and other closed-loop benches the flat ``curdrop``, and the model
       bench's block benches and its transistor channel the five leaves
       extracted one by one. The channel benches ran with the ngspice
       option ``rshunt=1e12`` (1 Tohm from every node to ground), because
       DC sweeps at ss, -40 C hung without it. The five leaf configurations
       and both channel configurations ended in SIGNOFF PASS, every row met
       and every planted fault caught. The model bench's transistor channel
       has since been the drawn ``curdrop``; at typical it then reads the
       transistors' THD at -101.51 dB and the model within 0.17 dB.
   * - Y
     - ``make -j 5 crossings`` started on commit 7d0c8cd, on the whole
       extraction (``doc/crossings.rst`` gives every command and figure).
   * - P
     - ``signoff run --release`` on every configuration of ``signoff/`` on
       commit d47160c, all side by side, on the whole extraction of the
       drawn ``curdrop`` as for run R, with the model bench's transistor
       channel the drawn ``curdrop``. Every configuration ended in SIGNOFF
       PASS, every row met and every planted fault caught, the start-up
       gating slip included.
   * - Q
     - ``make -j 5 crossings`` on commit d47160c, on the whole extraction,
       stopped before it finished.
   * - Z
     - ``signoff run --release`` on every configuration of ``signoff/`` on
       commit 0ebaf0d, all side by side, with the offset and span benches
       nulling by DC sweeps and the loop margins in three decks (the
       circuit of run P). Every configuration ended in SIGNOFF PASS, and
       the channel's rows gave run P's figures to the rounding shown here.
   * - Z2
     - ``make -j 5 crossings`` on commit 0ebaf0d beside run Z, on the whole
       extraction (``doc/crossings.rst`` gives every command and figure).
