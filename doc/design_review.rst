Design review
=============

The plan of the channel was reviewed before design work by readers who had
only the specification and the plan, and it was fixed where they showed a
failing case. A second reading of the plan added two cases (13 and 14). The
table below gives each case, its severity, the fix or the reason for none,
and the test or run that covers it. Figures name the run that made them.
"sim" is ``signoff sim signoff/curdrop.toml BENCH`` at the three corners on
the schematic, run on 2026-12-25 on the circuit of commit f77f5d8, whose CI
run gave the same figures.

1. Findings
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - 1
     - A stage-1 pair of 1000 um2 a side integrates 2.1 uV of flicker noise,
       so the channel misses the 2 uV noise row.
     - blocks a row
     - Pair of 4000 um2 a side in weak inversion, n-well on the common
       source, and degenerated mirrors (design failure 1).
     - Noise bench at every corner, with the split by device from
       ``curdrop.noise``. sim: 1.41 uV to 1.70 uV; pair 1.02 uV and Rg1
       0.78 uV at typical.
   * - 2
     - Gain, THD and noise stimuli driven through the 5 ms thermal lag read
       the lag, not the channel.
     - process
     - Terminal source after the lag, in series with 20 kohm. The lag is an
       RC that drives the source through an E source, only in the droplet
       bench. The THD post script fails a terminal amplitude off by 1 %.
     - Gain bench prints 1 Hz and 100 Hz (sim: 59.835 dB at both, typical).
       Noise bench prints the source's share (sim: 0.63 uV at 85 C). THD
       prints ``thd_terminal_mv`` (sim: 0.5000 mV).
   * - 3
     - THD at reltol 1e-4 compares solver residue with the -70 dB target.
     - process
     - reltol 1e-6, 10 us maximum step, ``linearize`` onto a uniform grid,
       one settling and four analysed periods, FFT in ``curdrop.thd``.
     - Python test on a non-uniform grid. Outside CI, once, on the typical
       THD deck: full amplitude -90.80 dB (HD2 -98.71, HD3 -91.93), half
       amplitude -103.46 dB (HD2 -106.22, HD3 -106.86), reltol 1e-5 and 1e-3
       both -90.80 dB. The harmonics fall with amplitude, so the figure is
       the circuit's and not the solver's.
   * - 4
     - Non-dominant poles at 4x the crossover cost 42 to 48 degrees, and the
       10 pF load raises stage 2's crossover.
     - blocks a row
     - Crossover at most 250 kHz, Cf = Cin Rg / Rf, both loads simulated.
     - Stability bench with 10 pF and 12 pF, worse printed. sim: margins
       81.6 to 93.5 degrees, crossovers 128 kHz to 216 kHz.
   * - 5
     - Tian's probe cannot open a loop closed inside the drawn stage-1 cell.
     - process
     - Split pin pairs ``out1``/``fb1``, ``out2``/``fb2``, ``buf``/``buf_fb``,
       joined in the top cell.
     - Stability bench on the schematic. The extracted stage 1 is not drawn
       yet (``stage1_layout`` in the pending list).
   * - 6
     - A sign-only search can stop on the wrong side of zero at the MSB
       carry and leave 95 uV to 143 uV.
     - blocks a row
     - The search compares its code with the neighbour across zero and keeps
       the smaller residual.
     - Unit tests on a DAC with a 0.5 LSB carry error at +70 uV and -70 uV,
       in both orders. The offset bench prints both codes and residuals.
       sim: trimmed at most 71.6 uV over 20 samples.
   * - 7
     - Offset read as (out - ref) / G clips beyond 0.73 mV at 3.0 V.
     - process
     - Offset by nulling. The bench closes a DC servo from out - ref onto the
       terminal source, so each operating point is the null and ``out``
       never rails. Bisection was dropped because railed operating points
       failed to converge at the slow corner (design failure 5).
     - The span bench adds 1.000 mV in series with one stage-1 pair gate of
       a netlist copy, and the null reads 999.9 uV at every corner (own row
       ``null_accuracy``, at most 10 uV of error). It also nulls offsets up
       to 5.5 mV, and its bit weights double within 0.1 %.
   * - 8
     - The zero-current state of the beta multiplier is a valid operating
       point, so a dead channel reads zero offset.
     - process
     - Start-up acts in DC and on the ramp. Every operating-point, AC, noise
       and offset bench prints ``ibias_ua`` and ``ref_offset_mv`` and fails
       below 1 uA or beyond 100 mV.
     - The dcstart bench (own rows ``dc_start`` and ``dc_start_ref``)
       starts its operating point from the zero state by ``.nodeset``.
       sim: 4.1 uA to 6.0 uA, ``ref`` within 0.58 mV of mid-supply. The
       offset bench checks the bias again at -40 C and 85 C before it reads
       the held-code offsets (sim: 4.0 uA to 4.5 uA cold, 5.5 uA to 5.9 uA
       hot). The offset deck itself has no ``.nodeset`` run.
   * - 9
     - The mirrors' share of the offset drifts 30 % to 42 %, so the held-code
       budget is spent at the median seed.
     - margin
     - Pair sigma 0.10 mV, mirrors held to 0.10 mV, budget 230 uV.
     - Offset bench on 20 samples. sim: 164 uV at -40 C, 153 uV at 85 C.
       The run with mismatch on the mirrors only has not been made. Closes
       with the corners.
   * - 10
     - Stage 2 with B = 2 has a loop gain near 38, leaving little gain margin.
     - margin
     - B = 3 in both stages and the 10 Mohm load in the budget.
     - Stability bench prints each loop gain at 100 Hz. sim: stage 1 55.5 to
       59.6, stage 2 39.5 to 41.4, so stage 2 sits just under the plan's 40
       at typical and fast. The gain rows hold with 0.33 dB of margin.
   * - 11
     - Droplet gain read one tau after the step is 4 dB low, and read as an
       absolute level it carries the mid-code pedestal.
     - process
     - Settled difference of ``out - ref``, 26.5 ms to 27 ms after the step
       against the 0.5 ms before it.
     - Droplet bench. sim: 59.79 dB to 59.81 dB.
   * - 12
     - The ideal gain is 1024 (60.21 dB), not 1000.
     - margin
     - Stated in the plan, corner spread budgeted at 0.3 dB.
     - Gain bench at every corner. sim: 59.833 dB to 59.854 dB.
   * - 13
     - No bench checks the trim span or its bit order: swapped trim3 and
       trim4 pins, or Iu at half its value, pass every offset row.
     - blocks a row
     - Span bench on the channel without mismatch: null at codes 0 and 63 and
       at each single-bit code. Own rows ``trim_span`` (span beyond 3 mV)
       and ``trim_weights`` (weights double in pin order within 25 %). Iu
       raised 6 % for margin at -40 C.
     - sim: span 3.23 mV at slow, 4.40 mV at typical, 5.46 mV at fast, and
       no weight error.
   * - 14
     - The model agreement row has only a maximum of 3 dB, so a model that
       distorts far too little passes.
     - blocks a row
     - The model bench must print ``thd_error_db`` as the magnitude of model
       THD minus transistor THD, with a unit test in both orders.
     - The model is not built yet. The rule stands in the pending list.
