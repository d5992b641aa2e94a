Design review
=============

The plan of the channel was reviewed before design work by readers who had
only the specification and the plan, and it was fixed where they showed a
failing case. A second reading of the plan added two cases (13 and 14). The
table below gives each case, its severity, the fix or the reason for none,
and the test or run that covers it. Figures name the run that made them.
"sim" is ``signoff sim signoff/curdrop.toml BENCH`` at the three corners,
run on 2026-12-25 on the circuit of commit 842a222, whose configuration
had stage 1 extracted from its layout, unless "schematic" is said. The cases were first closed on
the circuit of commit f77f5d8; section 2 gives the repairs made since. None
of them changes the architecture: they change sizes, bias drops and benches.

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
       THD deck of the first cut: full amplitude -90.80 dB (HD2 -98.71, HD3
       -91.93), half amplitude -103.46 dB (HD2 -106.22, HD3 -106.86). The
       harmonics fall with amplitude, so the figure is the circuit's. An
       earlier line here gave -90.80 dB at reltol 1e-5 and 1e-3 alike from
       runs whose logs did not show the tolerance in force, and is
       withdrawn. ``make thd-solver`` on the present circuit (run T, R11)
       reads -101.59 dB, -101.59 dB and -101.58 dB at reltol 1e-4, 1e-5 and
       1e-6, with each tolerance shown in force in its log.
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
     - Stability bench and the ``loop`` bench of ``signoff/stage1.toml``,
       both on the extracted stage 1. sim: 86.6 to 90.1 degrees extracted,
       against 81.7 to 85.2 degrees on the schematic.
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
     - Offset by nulling. The bench sweeps the terminal source over
       plus or minus 0.5 mV about a guess from the nulls already found, in
       10 uV steps, and reads the null between the two points either side
       of ``out = ref``; the sweep's curvature bounds that reading within
       10 uV at ``out`` (design failure 35, which replaced secant steps of
       lone operating points). Bisection was
       dropped because railed operating points failed to converge at the
       slow corner (design failure 5), and a DC servo in the netlist was
       dropped because its transient fallback rang on the extracted stage 1
       (design failure 10).
     - The span bench plants +1 mV and then -1 mV in series with the
       stage-1 pair gates on ``inn`` of a netlist copy, and reads each back
       as a signed change of the null at mid-code (own row
       ``null_accuracy``, at most 10 uV of error, R18). Run R reads both
       within 0.001 uV at every corner. The source sits at the input and is
       nulled by the loop that reads it, so the row checks the sign and the
       search's resolution, not the gain. The bench also nulls offsets up to
       5.5 mV, its bit weights double within 0.1 %, and every carry steps
       0.995 LSB to 0.996 LSB (R17).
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
     - Offset bench on 20 samples in CI. ``make mismatch``, outside CI, on
       200 samples of the schematic (commit a0b29fc): trimmed at most
       71.3 uV, held 103.1 uV at -40 C and 126.4 uV at 85 C. With mismatch
       on the stage-1 mirrors only, the held-code drift sigma is 16.0 uV
       against 31.3 uV at -40 C and 17.1 uV against 29.5 uV at 85 C, about
       half the sigma and a quarter to a third of the variance
       (doc/mismatch.rst).
   * - 10
     - Stage 2 with B = 2 has a loop gain near 38, leaving little gain margin.
     - margin
     - B = 3 in both stages and the 10 Mohm load in the budget.
     - Stability bench prints each loop gain at 100 Hz. sim: stage 1 55.3 to
       59.4, stage 2 42.1 to 43.9, above the plan's 40 since stage 2's
       mirrors were moved off the rails (section 2, R6).
   * - 11
     - Droplet gain read one tau after the step is 4 dB low, and read as an
       absolute level it carries the mid-code pedestal.
     - process
     - Settled difference of ``out - ref``, 26.5 ms to 27 ms after the step
       against the 0.5 ms before it.
     - Droplet bench. sim: 59.94 dB to 59.96 dB.
   * - 12
     - The ideal gain is 1024 (60.21 dB), not 1000.
     - margin
     - Stated in the plan, corner spread budgeted at 0.3 dB.
     - Gain bench at every corner. sim: 59.982 dB to 60.000 dB, centred by
       stage 2's half-unit ratio (section 2, R4).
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
     - ``tests/test_model.py`` fails a model 4 dB above and 4 dB below the
       transistors. The model bench in the CI run on commit a0b29fc read
       0.05 dB at typical, 0.12 dB at slow and 0.04 dB at fast.

2. Repairs after the first landing
----------------------------------

The table below gives each repair made after the first landing, what was
wrong, the fix, and the run or test that shows it. Run D is the CI run on commit db0e792
with all five leaves extracted in every channel bench. Run T is ``make
thd-solver`` (R11). Run R is ``signoff run --release`` on every
configuration on commit 9ebef7d (2026-12-26), with every channel row on the
whole extraction of the drawn block. Run O is the offset bench on 20 seeds
at typical, ``signoff sim -j 2 signoff/curdrop.toml offset --corner typical
--samples 20``, once on commit 6eff220 and once on the redrawn stage 1 (the
tree committed as e52f6b0), both with the five leaves extracted (2026-12-26); in the
run on 6eff220 the last samples ran the offset script of commit c26efe8,
whose search is unchanged. Run B is the span bench at typical on a copy of
commit 07e49d2 with the bit-swap patch applied and the layout rebuilt. Run
Y is ``make -j 5 crossings`` started on commit 7d0c8cd. Run V is ``signoff
sim`` of the stability, swing and model benches on the tree of the review
that widened the linear-range sweeps (doc/failures.rst, entry 29). For
R21 to R23: run E is the psrr and sample_hold decks of signoff's typical
runs on the schematic leaves, run by hand in ngspice with more nodes
probed and one device or value changed at a time (2026-12-26; the decks
are not kept as benches); run K is ``signoff run signoff/curdrop.toml -j 6``
on commit 7395991, with Cf2 at half its old area; run P is ``signoff run
--release`` on every configuration on commit d47160c (2026-12-26); run Q is
``make -j 5 crossings`` on commit d47160c, stopped before it finished so
that the CI job had the machine: gain, droplet, THD, noise, power and
dcstart ran at every crossing, stability and sample_hold at ff 3.0 V 85 C
only, swing at ss 3.0 V 85 C and ff with slow passives, the model bench at
ss 3.0 V 85 C and ff 3.0 V 85 C, and span and the power-down benches
nowhere; run Q2 is ``signoff sim`` of the ``sample_hold`` and power-down
benches at the other crossings on commit d8a1808, whose circuit and
benches are those of d47160c; run Z is ``signoff run --release`` on every
configuration on commit 0ebaf0d, the same circuit with the offset search
by DC sweeps and the loop margins in three decks (doc/failures.rst, entry
35), which gave run P's figures; run Z2 is ``make -j 5 crossings`` on
commit 0ebaf0d beside run Z, every bench at every crossing, and
``doc/crossings.rst`` is its page.

.. list-table::
   :header-rows: 1
   :widths: 6 28 30 36

   * - Item
     - Fault
     - Fix
     - Run or test, and result
   * - R1
     - The leaf netlists were top-level decks with a commented ``.subckt``
       line, so no deck outside signoff could include them.
     - xschem netlists each leaf as a subcircuit. ``spice/example.sp`` places
       ``curdrop`` in a plain deck, and the README shows how.
     - ``make test`` runs the example deck at typical with plain ngspice:
       bias 4.98 uA, ``ref`` 0.37 mV from mid-supply, gain 59.98 dB.
   * - R2
     - Newton's operating point failed at -40 C at every process, and only
       the transient fallback saved the run.
     - The cause is the rppd card's velocity saturation, reached by the
       first unlimited Newton step (doc/failures.rst, entry 9). Every
       operating point now starts with gmin stepping (``noopiter``), and the
       1 ms fallback stays as the last resort. The offset search on the
       extracted stage 1 failed at some codes until its servo was replaced
       by secant steps from Python (entry 10), and those by DC sweeps of the
       same plain source (entry 35).
     - ``tests/cases/cold_op.cir``. On the schematic, 30 points from -40 C to
       85 C converge without the fallback, within 1e-8 dB and 0.13 uV of the
       Newton solutions. sim: no deck bench falls back on the extracted
       stage 1, and the offset search on it completes all 20 samples with
       no fallback.
   * - R3
     - 20 seeds leave the tails of the offset unknown, and case 9's mirror
       share had no run.
     - ``make mismatch``: 200 seeds at typical, and the same trim with
       mismatch on the stage-1 mirrors only, outside CI.
     - doc/mismatch.rst, schematic netlists of commit a0b29fc, all 200
       seeds in every run: untrimmed at most 532.5 uV (sigma 113.0 uV),
       trimmed 71.3 uV, held 103.1 uV cold and 126.4 uV hot. The mirrors
       alone give 51 % of the held-code drift sigma cold and 58 % hot.
   * - R4
     - The gain sat 0.33 dB above its lower limit, because the loop-gain
       error is systematic.
     - Stage 2 has 63 units of 20 kohm over 2, the same load, so its ideal
       gain is 32.5 and the channel's 1040 (doc/failures.rst, entry 7).
     - sim: 59.98 dB to 60.00 dB at 100 Hz, 59.94 dB to 59.96 dB on the
       droplet step, every other row with its margin or more.
   * - R5
     - The stretch noise row (1.5 uV) was missed at typical and fast (1.59 uV
       and 1.70 uV), with Rg1 giving 0.78 uV and the pair 1.02 uV.
     - Three attempts. First, 20 kohm stage-1 units: not kept, because the
       halved loop gain took 0.15 dB from the gain. Second, the same with
       one more Rf2 unit (ideal gain 1056): the gain came back, but the fast
       corner still read 1.60 uV. Third, kept: the second with the pair grown
       from 8 to 12 units a side (6000 um2), drawn in four rows of six. It
       costs no current and 11781 um2 of area (84799 um2 against 73018 um2),
       and Cf1 doubles to 19.8 um a side to keep Cf1 Rf1 = Cin Rg1.
     - sim on the schematic: first 1.49 uV typical and 1.60 uV fast, second
       1.49 uV and 1.60 uV at 59.97 dB to 59.99 dB. sim, third, extracted
       stage 1: 1.36 uV typical, 1.47 uV fast, 1.20 uV slow; gain 59.97 dB to
       60.00 dB; stage-1 margin 91.0 to 94.8 degrees; THD unchanged.
   * - R6
     - At ff, 3.6 V, 85 C the channel's THD was -81 dB, nearly all second
       harmonic from stage 2's PMOS mirror at the edge of triode. Found
       while checking that R4 lost no THD margin.
     - Stage 2's cascode replicas drop 0.5 V and 0.6 V instead of 0.3 V and
       0.35 V (doc/failures.rst, entry 8).
     - sim: THD -96.5 dB at the fast corner, -102.1 dB at typical, and stage
       2's loop gain up from 39.5 to 42.1.
   * - Crossings
     - The three corners move every parameter together.
     - The shortest benches once at ss 3.0 V 85 C, ff 3.6 V -40 C, ff 3.0 V
       85 C and with the passives skewed both ways, outside CI (``make
       crossings``); since R16 every bench with a row at all corners.
     - Run X, with all five leaves extracted (``make crossings`` started on
       commit da20129), ran gain, stability, noise, dcstart, power, span and
       thd: their bound rows held at every crossing, and the span bench
       converged at all five. ``sample_hold`` was not in that run. Run Y
       (R16) replaces it on the whole extraction.
   * - R7
     - The README read stage 1's margin rise on extraction as the estimated
       wire loads being too large, while the estimates left in the other
       leaves were 10 fF to 50 fF and the drawn stage 1 has 1.2 pF to 1.3 pF
       on its signal nets.
     - The sentence is corrected, the estimates are gone from every list,
       and the shortfall is recorded (doc/failures.rst, entry 17).
     - ``signoff extract`` on each leaf, capacitors summed by net: stage 2's
       out2 645 fF against 50 fF, the reference's mid 422 fF against 20 fF,
       the trim DAC's pdac 1087 fF against 20 fF.
   * - R8
     - ``ref`` is vdd/2 from a divider, so ``out`` carries half of any supply
       ripple, and no bench measured it.
     - Bench ``psrr`` (AC source on vdd) prints the rejection of
       ``out - ref`` and of ``out`` at 100 Hz and 1 kHz, as reported rows.
       The datasheet states that the noise and offset rows assume an ADC
       referred to ``ref``.
     - Run D: ``out - ref`` 39.6 dB to 40.2 dB at 100 Hz and 20.2 dB to
       20.7 dB at 1 kHz over the corners, ``out`` alone 5.8 dB to 5.9 dB
       (half the ripple).
   * - R9
     - The stage-1 pair's wells sit on ``tail``, yet the extraction holds no
       capacitance from ``tail`` to the substrate.
     - The kit's Magic extraction rules leave the well junction out (their
       capacitance section marks n-well values as still to be supplied), so
       ``psrr`` carries the kit's n-well to substrate diode (``ddnwpsub``)
       on each pair's tail, sized from the drawn wells: stage 1 27092 um2 and
       668 um, stage 2 4529 um2 and 305 um.
     - About 1.0 pF on stage 1's tail and 0.2 pF on stage 2's at their bias.
       With and without the diodes the rejection of ``out - ref`` differs by
       under 0.001 dB at 100 Hz and 1 kHz (typical, ngspice on the psrr
       deck; the commit of that run was not recorded).
   * - R10
     - Full swing assumed a trimmed part, the rail excursion stood in for the
       linear swing, the fast-corner current was not flagged, and no drift
       in uV/C was given.
     - Bench ``swing`` gives the input range where the gain holds within 1 %
       of its value at zero, as reported rows. The datasheet gives it, the
       untrimmed caveat, the 499 uA and 488 uA currents, and the drift in
       uV/C from ``make mismatch``.
     - Run D: linear input -1.18 mV to +0.96 mV at typical, -1.10 mV to
       +0.95 mV at the slow corner. doc/mismatch.rst: drift 0.42 uV/C mean
       and 1.41 uV/C worst over the 200 typical seeds, 1.44 uV/C worst at ss.
   * - R11
     - Case 3 read -90.80 dB at reltol 1e-5 and 1e-3 alike, which suggests
       that the option never reached the solver.
     - ``make thd-solver`` reruns the THD deck at three reltol values, lists
       the solver's options after each transient and stops unless the value
       in force is the one asked for. Case 3 is corrected.
     - Run T, ``make thd-solver`` on commit da20129 with every leaf
       extracted: -101.59 dB at reltol 1e-4, -101.59 dB at 1e-5 and
       -101.58 dB at 1e-6, each log listing the tolerance in force.
   * - R12
     - Every bench hung the 2 pF sample-and-hold on ``out`` for good, while a
       SAR ADC switches it on for a track window and often resets it.
     - Bench ``sample_hold``: 2 pF reset to vss for 1 us before each 20 us
       window, 10 kS/s, 10 Mohm and 10 pF on ``out``. Own row
       ``track_time``: at most 5 us.
     - Run D: 4.81 us typical, 4.72 us slow, 4.62 us fast. The capacitor
       first pulls ``out`` down by 105 mV to 122 mV. At the crossing corners
       (the same bench, once each, on commit db0e792) it reads 3.60 us to
       4.51 us, but 5.55 us at ss 3.0 V 85 C and 5.96 us at ff with slow
       passives, over the row's 5 us, which binds at the three corners
       only. The tail that sets it decays with a time constant near 1.5 us,
       and about half of it is stage 1's output recovering. Three changes
       tried at typical on the extracted netlists did not shorten it:
       stage 2's pair at half width (5.04 us), 6 pF more on ``out``
       (5.29 us) and 10 pF or 30 pF on ``ref`` (4.85 us and 4.92 us).
   * - R13
     - The supply current reaches 499 uA at ff 3.6 V 85 C and 488 uA at ff
       3.0 V 85 C.
     - One attempt: stage 2's mirror ratio from 3 to 2. Not kept
       (doc/failures.rst, entry 21).
     - On the schematics: 445.9 uA worst, every corner under 450 uA, but
       the track time rose to 6.60 us, over its 5 us row, and stage 2's loop
       gain fell from 42.1 to 28.2.
   * - R14
     - The 200-seed offsets were taken at typical only.
     - ``make mismatch`` also runs 50 seeds at ss and at ff, trimmed at
       27 C with the code held at -40 C and 85 C.
     - doc/mismatch.rst: trimmed at most 69.4 uV at ss (49 of 50 seeds)
       and 67.0 uV at ff (50), held at most 133.5 uV at 85 C (ss). At ss
       the operating point at -40 C failed for seed 37 in both runs and for
       seed 34 in the drift run; the page lists them.
   * - Layout
     - Stage 1 was not drawn.
     - ``layout/stage1.tcl`` in Magic, the matching groups of the README.
     - ``signoff run signoff/stage1.toml``: zero KLayout DRC errors, LVS
       match, pm 86.6 to 90.1 degrees. ``make rules``: LU.b 19.2 um, wide
       metal spaces 0.16 um or more over their limits. The planted fault
       ``tests/faults/rf1_unit_short.patch`` (a Metal2 strap across one Rf1
       unit) fails LVS.
   * - Leaves
     - Four leaves of five were schematics, so most of each figure was a
       schematic's and the channel could not be placed as a hard block.
     - Stage 2, the reference, the bias and the trim DAC drawn in Magic Tcl
       on the shared helpers of ``layout/draw.tcl``, each with its matching
       groups (README, section 4) and its own configuration. Every channel
       bench runs on the five extracted leaves. The two channel faults now
       patch the layout scripts (Rg2 shorted, RCN a dropped digit), and a
       second layout fault swaps two units of trim bits 4 and 5.
     - Run D: every configuration SIGNOFF PASS, each leaf with zero KLayout
       DRC errors and an LVS match; loop margins 90.1 (stage 2) and 82.8
       (reference) degrees worst alone, bias start-up 17.1 us worst, trim
       span 195 uV beyond 3 mV at ss. All four faults caught.

   * - Channel
     - The five leaves were drawn and signed off alone, but nothing joined
       them in metal: the routes between them were neither drawn nor
       extracted, and the hand-written top cell was seen by no LVS.
     - ``layout/channel.tcl`` places the five leaf cells in one row and
       joins them on Metal4 stubs and Metal5 tracks above them; it writes
       ``channel`` (the split pairs as pins) and ``curdrop`` (the pairs
       strapped). ``signoff/channel.toml`` checks both in the kit's DRC and
       netgen LVS and runs the three loops on the extracted ``channel``.
       Every closed-loop bench of ``signoff/curdrop.toml`` places the
       extracted ``curdrop``, the stability bench the extracted
       ``channel``. A route slip in the top cell (Rg2's return on the vss
       track instead of the ``ref`` star) is planted as
       ``rg2_return_to_vss``, and the leaf faults rebuild the whole layout.
     - Run R: ``signoff run --release`` on every configuration, commit 9ebef7d,
       2026-12-26. Both cells have zero KLayout DRC errors and match in
       LVS; pm_channel 78.6 degrees worst; every row of
       ``signoff/curdrop.toml`` met on the whole extraction (gain 59.97 dB
       to 59.99 dB, THD -96.1 dB worst, noise 1.47 uV worst, trimmed offset
       66.9 uV); ``rg2_return_to_vss`` fails LVS at the ref and vss ports.
   * - R15
     - The stage-1 degeneration array placed its 14 units as a reflection
       that swaps each A net with its B net, so no net was centred and a
       linear gradient entered the two mirror currents with opposite signs.
     - Each unit drawn as two 19 um halves in series, each net's halves in
       slots mirrored about the array centre (doc/failures.rst, entry 25).
       The README's row is reworded.
     - Centroids from the script's slot table: every net at 13.5 half
       pitches, the array centre, where spx and spo had been 3.67 unit
       pitches apart, soa and sob 1.67 and sa and sb 1. LVS matches (run R).
       Run O, offsets over the same 20 seeds at typical on five extracted
       leaves, before (commit 6eff220) and after (commit e52f6b0): trimmed at
       most 71.6 uV and 57.9 uV, held at most 73.1 uV and 90.1 uV cold,
       125.8 uV and 108.1 uV hot, untrimmed at most 460.8 uV and 448.0 uV
       (sigma 116 uV and 129 uV). ngspice's mismatch draws each device on its
       own with no gradient, and the redrawn leaf numbers its devices anew,
       so the seeds draw other values: the runs show that the offsets stay
       in the same range, not the gain from centring.
   * - R16
     - The crossings page, the README and this review said that every bound
       row holds at every crossing, while ``sample_hold`` was not in the
       crossings run, and the datasheet quoted it from an undefined run.
     - ``make crossings`` runs every bench with a row at all corners
       (``sample_hold``, ``droplet``, ``psrr``, ``swing`` and ``model``
       added), the five crossings side by side, on the whole extraction;
       ``doc/crossings.py`` lists each miss.
     - Run Y, doc/crossings.rst: the track time misses its 5 us row at
       ss 3.0 V 85 C (5.55 us) and at ff with slow passives (5.96 us), as
       before; the stability and swing benches gave no value at ff 3.6 V
       -40 C and at ff with slow passives, because the linear range reached
       past their 1.3 mV sweep. Both now sweep to 1.6 mV; run V at ff 3.6 V
       -40 C gives -1.35 mV to +1.10 mV and margins of at least 78.3
       degrees (doc/failures.rst, entry 29). The crossing with slow passives
       was not run again.
       Every other bound row holds at every crossing.
   * - R17
     - ``trim_weights`` let each bit sit 25 % from 2^i units, so the planted
       bit swap passed it with a 5 LSB step from code 31 to 32.
     - Own row ``carry_step``: the offset step at every carry within 0.5 LSB
       to 1.5 LSB at every corner, the worst printed in LSB
       (doc/failures.rst, entry 26).
     - Run R: 0.995 LSB to 0.996 LSB at the three corners. Run B, the bit-swap patch on a copy with the layout
       rebuilt (span bench at typical): 4.991 LSB from 31 to 32 and
       -1.001 LSB from 15 to 16, a miss.
   * - R18
     - ``null_accuracy`` could not fail: the planted 1 mV is nulled by the
       loop that reads it, and both sides were absolute values.
     - +1 mV and -1 mV read back with their sign, the worse error judged;
       the span bench also fails unless a higher code raises
       ``out - ref`` (doc/failures.rst, entry 27). Review case 7 corrected.
     - Run R: +1 mV and -1 mV read back within 0.001 uV at the three corners. ``tests/test_offset.py`` feeds a reading with its
       sign swapped and sees 2000 uV.
   * - R19
     - Stage 2's Cc2 is an NMOS capacitor that heads toward depletion at the
       low edge of the linear range, and every loop was benched at
       mid-scale only.
     - The stability bench finds both edges of the linear range (gain
       within 1 %) by DC sweeps, holds the input there and gives each
       loop's margin with 10 pF and 12 pF; six own rows bind them at
       55 degrees.
     - Run R: the lowest edge margins are 91.3 degrees (stage 1),
       92.7 degrees (stage 2) and 78.1 degrees (reference), with ``out`` at
       0.44 V at the slow corner's low edge. No margin was under 55 degrees, so nothing was
       mended.
   * - R20
     - The documents named runs by "the working tree", gave two commits for
       one run and an undefined run H, counted stage 1's wiring capacitors
       from another netlist, labelled the linear range trimmed, and did not
       say that a drawn leaf's schematic carries no wire loads.
     - Pages written by ``doc/crossings.py``, ``doc/mismatch.py`` and
       ``doc/sweeps.py`` name their commit and say when the sources held
       uncommitted changes; the mismatch and sweeps pages' sentences are
       corrected by hand, as their runs were not repeated. The README and
       datasheet give every figure with its run and commit and state the
       wire loads plainly (README, section 3).
     - This review, the README and the datasheet, read through on
       2026-12-26.
   * - R21
     - ``out - ref`` rejected the supply by 39.6 dB at 100 Hz but 20.2 dB at
       1 kHz, falling 20 dB a decade: about 100 uV at the input per volt of
       ripple at 1 kHz.
     - Mechanism from the circuit: stage 1's MOS load Cc1 sat on vss while
       ``out1`` follows ``ref`` and so vdd/2, and the OTA needed an input
       error of w Cc1 / (2 Gm1) to drive it; the divider passed the ripple
       as it should (doc/failures.rst, entry 30). One attempt, kept: half of
       Cc1 is now a PMOS capacitor of the same size on vdd, so the two
       halves' currents cancel. The reference and its filter are unchanged,
       so the wake-up does not trade against it.
     - Run E at typical: 55.4 dB at 1 kHz on the schematic leaves with the
       split load, against 20.5 dB before. Run P, whole extraction:
       ``out - ref`` 48.6 dB, 48.4 dB and 46.9 dB at 100 Hz and 54.2 dB,
       46.7 dB and 46.9 dB at 1 kHz at typical, slow and fast, at least
       40 dB at every corner. The wake-up rows are met. Rows that moved
       against their limits between run R and run P: stage 1's margin fell
       by 1.0 degree (92.2 and 90.2 degrees at typical and worst, against
       93.2 and 91.2), since the PMOS half of Cc1 is a little smaller than
       the NMOS half it replaced; the THD at the fast corner went from
       -96.1 dB to -95.7 dB; the gain's distance to its upper limit fell to
       0.42 dB (R22). The project keeps a repair only where no row loses
       margin; it is kept with the 1 degree stated here, against 26 dB
       more rejection, and not resized. At the five crossings (run Z2,
       doc/crossings.rst) ``out - ref`` rejects the supply by at least
       43.6 dB at 100 Hz and 44.7 dB at 1 kHz.
   * - R22
     - The switched 2 pF settled within 1 mV in 4.62 us to 4.81 us at the
       corners and 5.55 us and 5.96 us at two crossings, ending in a
       one-sided tail of about 1.5 us.
     - Mechanism from the circuit: not a doublet of stage 2's loop (with
       ``ref`` ideal, ``out`` settles as one 0.7 us pole) nor a cascode
       node (``ncas`` and ``pcas`` recover within 0.5 us), but ``ref``:
       the kick reaches it as Rg2's current, most of it Cf2's charge, ``ref``
       is 7.1 kohm from 10 kHz to 1 MHz, and the thermopile's input divider
       turns its dip into ``inp - ref``, which decays with 20 kohm and
       50 pF and is amplified by 1056 (doc/failures.rst, entries 31 and
       32). Attempt at 3.5 us: stage 2's feedback on 40 kohm units (same
       ratio), which halves Rg2's current into ``ref``, with Cf2 sized
       against stage 2's margin; kept at 10 um by 10 um, the point where
       stage 2 keeps its margin. A larger follower current made it worse
       and was not kept.
     - Run P: 4.36 us, 4.46 us and 4.02 us at typical, slow and fast
       (run R: 4.62 us to 4.81 us); stage 2's
       margin 95.4, 98.7 and 92.5 degrees (run R: 92.1 to 90.9), its edge
       margins at least 94.2 degrees. At the crossings (run Z2): 3.17 us at ss with fast passives, 3.38 us at ff 3.6 V -40 C, 3.93 us at ff 3.0 V 85 C, 5.18 us at ss 3.0 V 85 C and 5.52 us at ff with slow passives; the last two are still over the 5 us row, which binds at the three corners only (5.55 us and 5.96 us in run Y). The
       3.5 us aim is missed: it needs Cf2 near 7 um, which costs stage 2
       about 11 degrees (doc/failures.rst, entry 32), so by the project's
       rule it is not taken. The gain rose by 0.08 dB to 60.05 dB to
       60.08 dB, because stage 2's lighter feedback load raises its loop
       gain; it stays 0.42 dB inside its upper limit.
   * - R23
     - The channel had no power-down: 372 uA at typical whenever the
       supply was up (architecture, section 9).
     - Pin ``pd`` on ``curdrop``, ``channel``, the symbol, the example
       decks and the model. One inverter in the bias leaf makes ``pdb``;
       switches hold ``nbias`` at vss and ``pbias`` at vdd, open the
       start-up's stack at vdd and hold ``st`` low, open the divider at both
       ends and pull ``buf`` to vss. The bias and reference leaves are
       redrawn and signed off alone, and the drawn channel carries ``pd`` to
       a labelled pin. Own rows ``idd_pd`` (at most 1000 nA), ``wake_us``
       and ``pd_ramp_start`` (at most 50 us each) at every corner on the
       whole extraction, and in ``make crossings``. Planted fault
       ``startup_gating_left_out`` (the stack switch and the ``st`` hold not
       drawn), caught by ``idd_pd``.
     - Run P: ``idd_pd`` 21.1 nA, 15.9 nA and 29.8 nA, ``wake_us``
       24.6 us, 24.9 us and 23.0 us, ``pd_ramp_start`` 34.1 us, 41.9 us
       and 29.1 us at typical, slow and fast; with ``pd`` high ``ref``
       reads under 0.2 mV and ``out`` falls toward vss through the
       feedback resistors. Every other row of the channel stays met. The
       planted fault reads 733 uA on ``idd_pd`` at typical (the
       ``idd_pd`` bench on a copy with the patch applied and the layout
       rebuilt). In run P it sat in the channel's configuration and was
       caught there at every corner (862 uA at slow). It now sits in the
       bias leaf's configuration, whose own ``idd_pd`` row runs the same
       transient with the drawn bias among the other leaves' schematics
       (8.3 nA to 23.9 nA without the slip, 863 uA at slow with it,
       ``signoff run signoff/bias.toml``, 2026-12-26), so that the channel's
       two remaining faults keep four cores each and the CI job stays under
       45 minutes. Leaving out only the stack's switch was not planted. At
       the five crossings (run Z2, doc/crossings.rst) ``idd_pd`` reads
       15.7 nA to 30.4 nA, ``wake_us`` 13.9 us to 30.9 us and
       ``pd_ramp_start`` 28.4 us to 39.2 us.
   * - R24
     - Datasheet: the thermopile's 50 pF unplaced, start-up criterion
       unnamed.
     - Datasheet, section 7.1, places it across ``inp`` and ``ref``; the
       start-up row names its criterion.
     - Power deck by hand, typical, commit 8a20d78: ``out - ref`` within
       1 mV at 36.8 us.

3. Model
--------

The table below gives the fault planted for the model and what catches it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 30 36

   * - Item
     - Fault
     - Guard
     - Run or test, and result
   * - M1
     - RCN, the stage-2 NMOS cascode replica's resistor, drawn 12.8 um
       long instead of 128 um. The cascode gate drops 0.45 V and the mirror
       drains under it sit near 80 mV, in triode.
     - Own row ``model_thd``: the fitted model's THD must meet the
       specification's -60 dB bar, so a model handed to system simulation
       carries the fault. Planted as ``tests/faults/rcn_dropped_digit.patch``.
     - With the patch at typical: model THD -56.0 dB against the
       transistors' -55.9 dB, and the gain 58.67 dB. The CI run on commit
       a0b29fc catches it on ``model_thd``.
   * - M2
     - The model's swing polynomial ran on along its tangent past the
       swing of the fitted tones, and read 18.8 dB too little distortion at
       a 1.0 mV peak input.
     - Rail terms fitted to stage 2's DC sweep from rail to rail
       (doc/failures.rst, entry 14).
     - doc/sweeps.rst, spot check at typical: -68.0 dB against the
       transistors' -68.3 dB at 1.0 mV.

