Design failures
===============

Each entry below is a design failure met while building the channel, with
its cause and its fix.

1. Stage-1 mirror flicker noise
-------------------------------

The first stage-1 cut had plain NMOS and PMOS mirrors. Its input noise,
without the source, integrated to 2.05 uV from 1 Hz to 1 kHz at 27 C, so the
channel could not meet the 2 uV noise row. The mirror devices contributed
about as much as the 4000 um2 pair. Each mirror device now sits on rppd
degeneration (10 kohm per 20 uA), which divides its flicker noise by
1 + gm Rs, and local cascode-bias replicas hold the mirror drains 0.6 V from
the rails so that the degeneration drop costs no headroom. The stage alone
then reads 1.47 uV.

2. Bias start-up current
------------------------

The first start-up pull-up in ``bias`` was one 0.5/50 um PMOS with its gate at
vss. It stayed in strong inversion at 3.3 V and drew 0.92 uA for the life of
the part. Three stacked 0.5/100 um devices gated by nbias now limit it to
60 nA to 100 nA, and the injection device turns off once nbias is up.

3. Reference systematic offset
------------------------------

The first reference follower (pair 40/2 um, mirror 8/4 um) put ``ref`` 1.4 mV
above mid-supply at typical and 2.0 mV at the fast corner. The mirror diode
sat 0.4 V away from the output, and the short pair turned that drain
difference into current. A 4 um pair and a long, narrow mirror whose Vsg
sits near vdd/2 balance the drains, and the offset is now under 1 mV.

4. Reference start-up
---------------------

A 21 pF filter on the divider tap settled in 23 us after the supply ramp and
took half the start-up budget. It was halved to 10.6 pF (pole near 60 kHz),
which settles in 16 us.

5. Operating point at the slow corner
-------------------------------------

At ss, 3.0 V, -40 C the Newton iteration of the channel's operating point
reached NaN within two iterations, then failed gmin and source stepping, and
the default 10 us transient fallback ended with ``ref`` 26 mV from its
settled value. Which run failed changed with unrelated details (the trim
reference length, a load capacitor), so no device was at fault. Every bench
now runs with the fallback extended to a 1 ms transient (``optran`` in the
sign-off configuration), which settles the whole channel, and its operating
points match those of the runs that converge by Newton within 0.02 mV. The
THD bench starts from power-up, because its DC solution at reltol 1e-6 did
not converge at all. The offset benches replaced bisection by a DC servo on
the terminal source, so no operating point had a railed output. The servo
was later replaced by secant steps from Python (entry 10), which start each
code near its null.

6. Trim span when cold
----------------------

The first trim reference (1/8 um) gave a span of plus or minus 3.01 mV at
-40 C, with almost no margin. The trim voltage is Iu / gm1, and gm1 of the
weak-inversion pair follows Itail / (n UT), so the span falls with absolute
temperature. The reference device was shortened to 7.5 um, which gives
plus or minus 3.23 mV at the slow corner and an LSB of 140 uV at typical.

7. Gain under its centre
------------------------

The first channel read 59.83 dB to 59.85 dB at 100 Hz, 0.35 dB under the
ideal 60.21 dB of two 32x stages. Stage 1's loop gain of 56 to 60 and stage
2's of 39.5 to 41.4 take 0.36 dB between them, and that loss is systematic,
so the gain sat 0.33 dB above the lower limit and 0.65 dB under the upper
one. Stage 2's feedback is now 63 units of 20 kohm over 2 units, the same
1.3 Mohm load as before, which sets its ideal gain to 32.5 and the channel's
to 1040. The channel then reads 59.98 dB to 60.00 dB at 100 Hz and 59.94 dB
to 59.96 dB on the droplet step. Raising stage 2's loop gain by longer units
was tried first. With 80 kohm units the droplet step still read 59.88 dB,
and 160 kohm units cost stage 2 a degree of phase margin at the fast corner
for four times the resistor area.

8. Stage-2 distortion at the fast corner
----------------------------------------

At ff, 3.6 V, 85 C the channel's THD was -81 dB against -90 dB at typical,
almost all of it second harmonic. Splitting the harmonics by node showed
``out1`` clean to -134 dB, so the distortion was stage 2's own, and neither
linear feedback resistors, a linear load capacitor nor longer cascodes moved
it. The bias leaf's PMOS cascode replica dropped only 0.35 V, which left
stage 2's PMOS mirror output device 0.42 V from vdd with about 0.38 V of
saturation voltage, at the edge of triode. The replica resistors now drop
0.6 V on the PMOS side and 0.5 V on the NMOS side, and the fast corner reads
-96 dB (HD2 -99 dB). Out swings 0.5 V around mid-supply, so the output
devices keep at least 0.4 V of headroom at 3.0 V.

9. Operating point and rppd velocity saturation
-----------------------------------------------

At -40 C the channel's Newton operating point stopped on a singular matrix
at rppd chain nodes, gmin and source stepping failed, and only the transient
fallback was left, which itself stopped once stage 2 had 20 kohm units. The
kit's rppd card keeps the r3_cmc velocity saturation, so a unit's current
levels off at 0.8 A to 0.9 A and its slope is exactly zero beyond about
100 kV. The first Newton step from the zero state put 16 of stage 2's
feedback units beyond 100 kV at ss, -40 C, and the flat units left their
nodes with no conductance. With the saturation taken out of a copy of the
card, the same deck converged to the same gain within 1e-9 dB. Which corner
fails follows the pivot order more than the temperature: 5 of 30 points
from -40 C to 85 C failed, tt at 27 C among them. ``tests/cases/cold_op.cir``
shows the flat branch on three units.

Every operating point now starts with gmin stepping (``noopiter``), so no
unlimited Newton step is taken from the zero state, and the 1 ms transient
fallback stays as the last resort. On the schematic this converged at all 30
points, with gains and offsets within 1e-8 dB and 0.13 uV of the Newton
solutions. A 1 Tohm shunt on every node also converged, but it moved every
offset by 3.4 uV, so it was not kept.

10. Offset search on the extracted stage 1
------------------------------------------

With stage 1's extracted netlist in the channel configuration, every deck
bench passed at the three corners, but the offset and span benches stalled
for more than 20 minutes at some trim codes. There Newton, gmin and source
stepping all failed, and the 1 ms transient fallback rang or ended off the
solution. The DC servo then in the benches drove the thermopile source
straight from ``out - ref`` with a loop gain of 10400, far above the
channel's bandwidth, so the fallback's transient was unstable. The
extraction's resistor bodies, joined to the circuit by capacitance alone and
tied to ground through 1e15 ohm, take seconds to settle in a transient.

Four cures kept the servo and failed: a 1.6 Hz low-pass in the servo, a 5 ms
fallback, a netlist copy without capacitors, and a reset and second fallback
where one stopped on a small timestep. The cure was to take the loop out of
the netlist. The terminal source is now a plain DC source, and
``curdrop.offset`` finds the null by secant steps on it from Python, starting
each code from the nulls already found and the LSB that they give, until
``out - ref`` is within 10 uV (0.01 uV at the input). Each operating point is
then the open channel with a fixed input, as in the deck benches. On the
extracted stage 1 all 20 mismatch samples at typical completed with 26 or 27
operating points each, none by the transient fallback, in 9.9 minutes on 8
cores (``signoff sim signoff/curdrop.toml offset --corner typical``, with
the layout key). On the schematic, for the two samples compared, the new
search chose the same codes as the servo, and its offsets were within
0.015 uV of the servo's, which read 0.01 % low through its finite loop gain.

11. Stage-1 layout
------------------

The first drawing was 3.6 mm tall, because the kit generator's ``w`` is the
width of one finger and not the device total. The script now passes W/nf.
Gate strapping by the generator (``conn_gates``) at 1 um length broke the
Metal2 spacing rule inside the cell, so each gate contact has its own Metal2
drop to the gate track. Nets that are both drain and gate (the mirror diodes)
overwrote the row's track table until upper and lower tracks were kept apart.

The kit's hv guard rings carry a ThickGateOx band of 0.84 um, under the
0.86 um rule, so the ring diffusion was widened to 0.5 um, and the n-well was
then grown 0.9 um past the ring for the well-over-tap rule. Rings that shared
an edge with different widths put a corner on the other ring's contact row,
and now share one edge. Resistor pads with only a Metal1 strap or a Via2 fell
under the Metal2 minimum area and got extra Metal2.

Magic writes rppd without the EXTBlock layer (111/0), and reads it back from
GDS only under it, so the first LVS found no resistors. A short KLayout step
in the script adds it, the resistor poly grown by 0.18 um. LVS then shorted
inn to vdd and spx and spo to fb1, where the resistor column's Metal3 tracks
crossed row tracks at the same height. The resistor blocks now move up until
their tracks clear every earlier track by 0.8 um. A stale ``stage1.mag`` once
doubled every instance, so the script deletes old cells first, and because
Magic exits with status 0 after a Tcl error, the script catches its own
errors and exits 2.

12. Stretch noise row
---------------------

With 40 kohm feedback units and a 4000 um2 pair a side, the channel read
1.59 uV at typical and 1.70 uV at the fast corner against the 1.5 uV stretch
row. Rg1 gave 0.78 uV and the pair 1.02 uV, mostly flicker. Halving the
stage-1 unit to 20 kohm brought Rg1 to 0.55 uV but halved stage 1's loop
gain, which took 0.15 dB from the gain, and one more Rf2 unit won it back.
The fast corner still read 1.60 uV, so the pair grew to 12 units of 500 um a
side, drawn in four rows of six. Cf1 doubled to 19.8 um a side to keep its
feedback zero in place. The channel now reads 1.36 uV at typical and 1.47 uV fast, with stage 1
extracted, at no cost in current and 11781 um2 more area.

13. Model distortion and the output's DC level
----------------------------------------------

The first model fit read the channel's THD 0.4 dB off at typical. The
transistors' THD moves by about 0.085 dB for each millivolt of DC at the
output, so the model's output level must match to a few microvolts at the
input. The fit had counted the 10 Mohm load's DC current twice in stage 2's
offset. With it counted once, the model reads within 0.12 dB of the
transistors at the three corners.

14. Model distortion near the rails
-----------------------------------

The model's stage-2 swing polynomial is fitted to tones that reach about
-0.59 V to +0.71 V at the output, and past that it ran on along the
polynomial's tangent. The first sweeps (``make sweeps``) spot-checked the
transistors with a 1.0 mV peak tone at typical: the model read -87.0 dB and
the transistors -68.3 dB, because stage 2's cascodes leave saturation as the
output nears either rail. The model now adds an exponential term past each
edge of the polynomial, fitted to stage 2's DC sweep from rail to rail (at
1 mV steps, up to where the closed-loop slope falls to half). It then read
-68.0 dB against -68.3 dB at 1.0 mV, and -34.2 dB against -29.3 dB at
1.5 mV, where the output is clipped. The 0.5 mV agreement row is unchanged,
because the term is zero inside the polynomial's range.

15. Solver options of the mismatch page
---------------------------------------

``make mismatch`` stopped at its own check that the drift runs repeat the
offset runs' trim: with mismatch on every device, the residuals differed by
a steady 1.65 uV. ``doc/mismatch.toml`` still set ``rshunt=1e12``, which the
sign-off configuration had dropped for ``noopiter`` (entry 9), so the two
runs solved slightly different circuits. The page's configuration now sets
the same options, and the three runs on it were repeated.

16. Stale Rg1 in the model's reference bench
--------------------------------------------

A read of the change found ``benches/model_reference.sp`` still loading
``ref`` with a 40 kohm Rg1 unit, after stage 1's units went to 20 kohm
(entry 12). The bench now uses the 20 kohm unit. At typical the fitted
reference resistance fell from 5224 ohm to 4614 ohm and its offset from
-0.543 mV to -0.480 mV, and the model's defaults follow. The channel figures
of the model bench stayed as they were (THD error 0.05 dB, model THD
-102.13 dB, model offset 62.54 uV).

17. Estimated wire loads
------------------------

The schematics carried wire loads of 10 fF to 50 fF, estimated before any
leaf was drawn, and the README read the 3.7 degree rise of stage 1's margin
on extraction as the estimates being too large. They were far too small.
Magic's extraction (``signoff extract``) gives the totals below, each the
sum of every capacitor on the net, to the rails and to other nets.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Leaf
     - Extracted
     - Estimate it replaced
   * - stage1
     - a 1248 fF, b 1188 fF, inp 1237 fF, inn 1322 fF, out1 1304 fF, tail
       2982 fF (10 fF of it to the rails)
     - none left since the leaf was drawn
   * - stage2
     - out2 645 fF, tail 443 fF, a 419 fF, b 393 fF, x 347 fF, inn 256 fF
     - out2 50 fF, tail 20 fF, a, b, x and inn 10 fF each
   * - reference
     - mid 422 fF, buf 253 fF
     - mid 20 fF, buf 40 fF
   * - trim_dac
     - pdac 1087 fF, a 16 fF, b 19 fF
     - pdac, a and b 20 fF each

The shortfall is a factor of 6 to 60 on the analog nets. Most of it is the
Metal3 track scheme that every script shares: each net's track runs the
full width of its row, and every strip of the row crosses it on Metal2. The
margins held because each loop is compensated at its output, where the load
is 10 pF or more, and the mirror poles sit far above the crossovers. The
estimates are gone from every list, and every channel bench now runs on the
five extracted leaves.

18. Reference ring taps on one track
------------------------------------

The first LVS of the drawn reference found vdd shorted to vss. The p+ ring
around the PMOS well had its tap at the middle of its right side, at the
height of the well ring's vdd tap, so the two Metal3 tracks merged. The
3 um shift that stage 1 uses then put the vss track on the mirror's ``a``
gate track, and LVS found ``a`` shorted to vss. The tap now sits 1.5 um above
the ring's lower edge, in the gap below the well ring, and bias.tcl places
its taps the same way.

19. Track coupling in the reference
-----------------------------------

In the first drawn reference the tracks of ``a`` and ``buf`` ran side by
side over the whole row and coupled 54 fF, which took the reference loop's
margin to 81.1 degrees. Putting ``a`` first in the track order cut the
coupling to 4.5 fF, and the margin rose to 83.0 degrees at typical.

20. Stage-2 pair rows
---------------------

The first stage-2 draw used 25 um fingers for the pair units, as stage 1
does, and 50 um tail dummies, so the rows were tall and the cell 178 um
high. Ten fingers of 10 um per unit, with dummies sized from the unit's
finger, brought it to 148 um with the same common-centroid order.

21. Supply current at the fast corner
-------------------------------------

The supply current reaches 499 uA at ff, 3.6 V, 85 C and 488 uA at ff,
3.0 V, 85 C, under the 500 uA limit by little. One attempt cut stage 2's
mirror ratio B from 3 to 2 (MOA, MOB, MPX and MPO from twelve 10 um fingers
to eight), which takes its current from 160 uA to 120 uA at typical and
keeps the input pair, so its noise share is unchanged. On the schematics
(``signoff sim --schematic`` with ``power``, ``sample_hold`` and
``stability`` at the three corners, on a copy of the netlists of commit
e9dd2c0) it read:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - B = 3, kept
     - B = 2, tried
   * - Supply current, ff 3.6 V 85 C
     - 498.7 uA
     - 445.9 uA
   * - Supply current, ff 3.0 V 85 C
     - 487.7 uA
     - 436.0 uA
   * - Supply current, typical
     - 374.9 uA
     - 335.3 uA
   * - Stage-2 loop gain at 100 Hz, worst
     - 42.1
     - 28.2
   * - Track time into the switched 2 pF, worst
     - 4.71 us
     - 6.60 us

Every corner comes under 450 uA, but stage 2's loop gain falls by a third,
which costs gain accuracy and THD margin, and the track time misses its
5 us row at every corner, because stage 2's bandwidth falls with its
transconductance. The attempt was not kept. The current stays under the
specification's limit at every corner, and the datasheet flags the fast
corner.

22. Offset search at ss and -40 C
---------------------------------

The 50-seed mismatch runs at ss, 3.0 V (``make mismatch``) lost two seeds
with the code held at -40 C. Near the null, gmin and source stepping both
fail there, and the 1 ms transient fallback lands about 1.64 mV higher at
``out`` than the Newton solution of the step before. The secant search then
moves between the two solutions: seed 34 ran out of its 12 steps in the
drift run, and seed 37 ended in a transient fallback that stopped on
``timestep too small``, in both runs. The same seeds pass at typical and at
ff. It is not mended yet. The page lists both seeds with their errors and
takes its ss figures over the seeds that completed. A mend would start each
operating point of the search from the last converged one before falling
back to the transient.

23. Channel faults on a drawn leaf
----------------------------------

The channel's two planted faults patched the device lists of stage 2 (Rg2
returned to vss) and of the bias (RCN drawn 12.8 um long). Once both leaves
had ``layout`` keys, every channel bench simulated their extractions, so a
change to the lists reached no simulation and neither fault could be
caught. Both now patch the layout scripts: a Metal2 link shorts the two Rg2
units (``rg2_shorted``), and the RCN array is drawn with 12.8 um units
(``rcn_dropped_digit``). Each rebuilds only its leaf (``make layout-LEAF``).
Rg2 to vss was not kept as the stage-2 fault, because the drawn ref port
then has no wire and the script stops before it writes a layout.

24. Leaves loaded twice into the channel
----------------------------------------

The first ``layout/channel.tcl`` loaded each leaf from the ``.mag`` files
that its script had left in the build folder. Magic then made empty
duplicate cells with a ``__0`` suffix beside cells of the same name, and
the written channel was not the drawn leaves. The channel now reads each leaf
from the GDS that the leaf's own configuration signs off (``gds read``,
then ``load``), so every device cell comes once, from one source.

25. Stage-1 degeneration array not centred (review R15)
-------------------------------------------------------

``layout/stage1.tcl`` placed the 14 degeneration units of 38 um as spx spo
spx soa sob soa sa, then sb sob soa sob spo spx spo: a reflection, which
swaps each A net with its B net, so no net was centred (in unit pitches
about 6.5: spx 4.67 against spo 8.33, soa 5.67 against sob 7.33, sa 6
against sb 7) and a linear gradient entered the two mirror currents with
opposite signs. Fix: each unit drawn as two 19 um halves in series, 28
halves in one array, each net's halves in slots mirrored about the array
centre (13.5 in half pitches for every net). The kit's netgen setup merges
series rppd units, so the schematic is unchanged and LVS matches. The
offsets before and after on 20 seeds are in doc/design_review.rst, R15.

26. Bit weights checked only within 25 % (review R17)
-----------------------------------------------------

``trim_weights`` let each bit sit 25 % from 2^i units, so the MSB could be
8 LSB off. The planted bit swap (bit 4 drawn with 14 units, bit 5 with 34)
passed it, while its step from code 31 to 32 is 5 LSB and a part trimmed
there could keep about 350 uV. Fix: own row ``carry_step`` bounds the step
at every carry (0 to 1, 1 to 2, 3 to 4 up to 31 to 32) within 0.5 LSB to
1.5 LSB at every corner, the LSB being the span from code 0 to 63 over 63.
The bit-swap patch on a copy reads 4.991 LSB at 31 to 32 and -1.001 LSB at
15 to 16 (span bench at typical, 2026-12-26, on commit 07e49d2 with the
patch applied and the layout rebuilt), and misses the row.

27. Null accuracy that could not fail (review R18)
--------------------------------------------------

``null_accuracy`` read 0.000 uV: the planted 1 mV sits at the input and is
nulled by the same loop that reads it, and both sides were taken as
absolute values, so a planted source of either sign passed. Fix: +1 mV and
-1 mV are planted in turn and each is read back as a signed change of the
null from mid-code; the row takes the worse error, so a sign swapped
anywhere reads 2000 uV. The bench also fails unless a higher code raises
``out - ref``. Since the source sits at the input, the row checks the sign
and the search's resolution, not the channel's gain, which the gain rows
hold.

28. DC sweeps hung at ss, -40 C after the degeneration redraw
-------------------------------------------------------------

After R15 each stage-1 degeneration unit is two 19 um halves in series,
and the node between them has no other path. The first point of a DC
sweep starts Newton from scratch; at ss, 3.0 V, -40 C both halves of one
unit went into the rppd card's velocity saturation, where their slope is
zero, the matrix was singular at that node, and dynamic gmin stepping ran
past the bench's 30 minutes. The channel's stability bench timed out there
in both configurations (first release attempt, 2026-12-26, commit 2b80e84),
while every bench that starts from an operating point alone converged.
Fix: ``rshunt=1e12`` in the channel's ngspice options, 1 Tohm from every
node to ground, which keeps the matrix regular at 1.5 pA of leakage at
mid-supply. The same deck then ran at ss, -40 C in minutes.

29. Linear-range edges beyond the sweep at 3.6 V
------------------------------------------------

The stability and swing benches find the edges of the linear range by DC
sweeps from zero out to plus and minus 1.3 mV. At two crossings of run Y
(ff, 3.6 V, -40 C, and ff, 3.6 V, 85 C with slow passives) the gain still
held within 1 % at -1.3 mV, so the low edge was not found and both benches
stopped with an error. At the specification's three corners the edges lie
inside the sweep (-1.24 mV at the fast corner). Fix: both decks sweep out
to plus and minus 1.6 mV. Run V (``signoff sim -j 4 signoff/curdrop.toml
stability swing --corner fast_hot,slow_cold --at temp=-40``, 2026-12-26,
on the tree committed with this fix) finds the range at ff, 3.6 V, -40 C at
-1.35 mV to +1.10 mV, with margins of at least 78.3 degrees there, and the
same edges as before at ss, -40 C. The crossing with slow passives was not
run again, so doc/crossings.rst (run Y) still lists both crossings as
benches without a value.

30. Supply rejection falling 20 dB a decade (R21)
-------------------------------------------------

``out - ref`` rejected the supply by 39.6 dB at 100 Hz but by 20.2 dB at
1 kHz (run R). On the schematic leaves at typical (the psrr deck run by hand
with its nodes probed, 2026-12-26), stage 1's own output, ``fb1 - ref``,
carried 0.32 mV/V at 100 Hz and 2.87 mV/V at 1 kHz at -89 degrees, which
times stage 2's 33 is all of the 94 mV/V at ``out``; stage 2 added 1.6 mV/V.
Cause: stage 1's MOS load Cc1 (two 500 um by 10 um NMOS halves, about 50 pF)
sat from ``out1`` to vss, while ``out1`` follows ``ref`` and so vdd/2. The
OTA must drive j w Cc1 vdd/2 into it, which takes an input error of
w Cc1 / (2 Gm1): a slope of 20 dB a decade, set by a capacitor to the wrong
rail. The divider's filter was not the cause: ``ref`` passed the ripple as
it should, and the stages failed to follow it only through Cc1. Fix: the
second half (CC2) is a PMOS capacitor of the same size on vdd, in its own row
on stage 1's vdd well, so the two halves' currents cancel as ``out1`` follows
vdd/2. The schematic then gave 55.4 dB at 1 kHz at typical; the corners'
figures on the whole extraction are in doc/design_review.rst, R21. Nothing
in the reference changed, so the wake-up does not trade against it. Moving
half of stage 2's MOS load to vdd as well changed nothing (its share was
already 1.6 mV/V), so stage 2 is as it was.

31. More reference current lengthened the track time (R22)
----------------------------------------------------------

The track-time tail comes from ``ref`` (entry 32), so the first try doubled
the follower's tail to 40 uA to halve ``ref``'s impedance. The track time
went from 4.73 us to 5.05 us (sample_hold deck on the schematic leaves at
typical, 2026-12-26). Cause: the follower's 4 um by 8 um PMOS mirror needs
2.44 V of source-gate voltage at 20 uA a side, which left the pair's drains
0.13 V above the tail, so the pair's gm fell and ``ref``'s impedance rose
from 7.1 kohm to 8.4 kohm. Not kept; the follower is unchanged.

32. Track-time tail from the reference (R22)
--------------------------------------------

The held value entered the 1 mV band in 4.62 us to 4.81 us at the corners
(run R) and missed 5 us at two crossings (run Y), ending in a one-sided tail
of about 1.5 us. On the schematic leaves at typical (the sample_hold deck
run by hand with its nodes probed, 2026-12-26), the tail was not a doublet
of stage 2's loop: with ``ref`` held by an ideal source, ``out`` settled as
one pole of 0.7 us and entered the band at 3.54 us, and the cascode gates
``ncas`` and ``pcas``, kicked by 10 mV, recovered within 0.5 us. The tail
came from ``ref``. The kick on ``out`` reaches ``ref`` as the current of
Rg2, most of it the charge of Cf2 (across Rf2), and ``ref`` is 7.1 kohm
from 10 kHz to 1 MHz (the follower's 1/gm), so it dipped by 0.69 mV. The
thermopile holds ``inp`` to ``ref`` through 50 pF against about 2 pF from
``inp`` to the rails, so ``inp - ref`` read +29 uV and then -1.9 uV, which
decays with the thermopile's 20 kohm and 50 pF and is amplified by 1056
through stage 1's 1.2 us closed-loop response. The attempt at 3.5 us put
stage 2's feedback on 40 kohm units (Rf2 64 units, Rg2 2 units, the same
ratio), so that Rg2 carries half the current into ``ref``, and then sized
Cf2, the capacitor across Rf2. On the schematic at typical (same deck), with Cf2
at half its old area: 2.65 us. On the whole extraction the track time and
stage 2's margin went together (typical; the first row is run R, the
second run K, the channel's configuration on commit 7395991, the others
``signoff sim`` of the sample_hold and stability benches on copies of the
tree of commit 6eadd1b with only Cf2 changed, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Stage 2 feedback
     - Track time, typical
     - Stage 2 margin, typical (edges)
   * - 20 kohm units, Cf2 8 um by 8 um, before R21 and R22
     - 4.81 us
     - 92.1 deg (92.8 and 93.9 deg)
   * - 40 kohm units, Cf2 5.66 um
     - 3.12 us
     - 76.7 deg (74.7 and 79.4 deg)
   * - 40 kohm units, Cf2 6.93 um
     - 3.48 us
     - 81.3 deg (81.0 and 83.8 deg)
   * - 40 kohm units, Cf2 8 um
     - 3.78 us
     - 85.8 deg (87.1 and 88.1 deg)
   * - 40 kohm units, Cf2 10 um (kept)
     - 4.36 us
     - 95.4 deg (99.4 and 97.1 deg)
   * - 40 kohm units, Cf2 12 um
     - 4.97 us
     - 106.9 deg (115.1 and 108.2 deg)

The 40 kohm units' distributed capacitance (about 0.5 pF along 2.56 Mohm)
takes phase from stage 2's loop, which a larger Cf2 gives back, while
Cf2's charge on a kick lands in ``ref`` through Rg2. 3.5 us is reached
only with Cf2 near 7 um, which costs stage 2 about 11 degrees of margin, so
by the project's rule that a repair is kept only where no row loses margin, the kept point is
Cf2 at 10 um by 10 um: stage 2's margin rises by 3 degrees and the track
time falls by about 0.5 us at each corner. The 3.5 us aim is not met; the
figures at the corners and crossings are in doc/design_review.rst, R22.
Tried and not kept, on the schematic at typical (same hand-run deck): stage
2's MOS load halved (4.03 us), Cf2 halved on 20 kohm units (4.55 us), Cf2
left out (4.38 us), 40 kohm units without Cf2 (1.77 us, with a 0.56 mV
overshoot), and 60 kohm units with a third of Cf2 (5.39 us, the pole at
stage 2's input falls toward its crossover). The extra noise of Rg2 is
1 nV/rtHz at the channel's input.

33. Divider switches moved ref by 0.7 mV
----------------------------------------

The first cut of the reference's power-down switches (a 10 um by 1 um PMOS at
the divider's top, a 4 um by 1 um NMOS at its foot) dropped 4.15 mV and
2.76 mV at typical (operating point of the schematic channel, 2026-12-26),
so ``mid`` sat 0.70 mV low and ``ref`` moved from -0.5 mV to -1.2 mV of
vdd/2. Fix: the PMOS is 15 um wide, so both drop about 2.8 mV; ``mid``
then sits within 0.13 mV of vdd/2 at tt, ss and ff (same deck).

34. CI over 45 minutes with the power-down rows
-----------------------------------------------

``.ci/run`` on a clean clone of commit f1bf511 with an empty ``HOME`` was
green but took 3328 s (2026-12-26), over the 45 minutes. The channel's
configuration took 3198 s: its rows queue the 20 offset samples ahead of
the stability bench (the locked rows' order), which under the load of the
other configurations took 7 to 9 minutes a sample, so the stability bench,
the longest single run, started 23 minutes in and ended last; the drawn
channel's own configuration ran the same stability deck, edge sweeps and
all, at the three corners beside it (1648 s). A third planted fault in the
channel's configuration had already been moved to the bias leaf's
configuration, because each fault gets the run's cores divided by the
number of faults. Fix: ``signoff/curdrop.toml`` runs with 12 workers in
CI, so the stability bench starts one round of samples earlier and each
fault gets 6, and ``signoff/channel.toml`` takes its row, the worst margin
at mid-scale, from ``benches/channel_loop.sp``, which gives the same figure
(78.96 degrees at typical in both) without the DC sweeps and edge levels.
Run I2 (the same job on commit d8a1808) brought the drawn channel's
configuration from 1648 s to 990 s, but the job was green in 3105 s,
still over 45 minutes (the channel's configuration 2959 s). The offset
samples and the stability bench needed to cost less, which entry 35 did.

35. Every operating point paid the whole gmin ladder
----------------------------------------------------

Entry 34 left the CI job over 45 minutes, with the offset samples and the
stability bench taking most of it. Timing one operating point of the
extracted channel (``rusage`` in a hand copy of the stability deck at ss,
3.0 V, -40 C, 2026-12-26) showed where: about 1900 Newton steps and 11 s
to 12 s each time, because every analysis starts from the zero state with
dynamic gmin stepping (entry 9), even with the previous solution at hand.
A DC sweep pays that once and continues from each point to the next in a
few steps: 81 points cost 0.6 s more than one operating point. A lone
Newton start from the last solution did not help: the analysis still
begins in the junction-initialising mode, and it took as many steps as the
ladder. Source stepping or a fixed gmin ladder failed, and their transient
fallback landed 2 mV off in ``out``. Fixes:

- The offset and span benches null the terminal source by DC sweeps of it,
  plus or minus 0.5 mV about the guess in 10 uV steps, and read the null
  between the two points either side of ``out = ref``; the divided
  differences of the neighbouring points bound that linear reading, and a
  sweep whose bound exceeds 10 uV at ``out`` is repeated at a tenth of the
  width (``curdrop.offset.sweep_null``). Run W1, ``signoff sim
  signoff/curdrop.toml offset --corner typical --samples 2 --seed 3``,
  took 5 min 10 s with the secant steps (26 operating points a sample) and
  2 min 10 s with the sweeps (8 sweeps a sample), both including the
  extraction, with the same codes and residuals to 0.001 uV (trimmed 3.723
  uV and 48.721 uV, untrimmed 286.863 uV and 190.404 uV); the reading
  bounds were 1 nV to 4 nV at ``out``. Run W2, ``signoff sim
  signoff/curdrop.toml span --corner slow_cold``, took 7 min 35 s (the
  README gave about 10 minutes for the secant search) with the same
  figures (span margin 233.46 uV, worst carry 0.995 LSB, planted error
  0.001 uV).
- The stability bench's 36 AC sweeps each start with their own operating
  point, so ``benches/loops.inc`` solves them with KLU, which took about
  three fifths of Sparse 1.3's time in run W3 (hand copies of the deck at
  ss, 3.0 V, -40 C, one thread each, side by side: 7 min 12 s against 12 min 15 s),
  with every margin within 0.005 degrees. Its three levels now run as
  three decks side by side (``benches/stability.sp`` at mid-scale for the
  locked rows, ``benches/stability_low.sp`` and
  ``benches/stability_high.sp`` for the edge rows), 13 to 15 operating
  points each instead of 42 in one run, and ``signoff/channel.toml`` takes
  its mid-scale row from ``benches/stability.sp``, so the copy of the loop
  block in ``benches/channel_loop.sp`` is gone.

Run I3, ``.ci/run`` on a clean clone of commit 46edc02 with an empty
``HOME`` in the project's working folder (2026-12-26), was green in 2080 s,
under the 45 minutes though not the 30 that the specification aims at:
every configuration SIGNOFF PASS, 252 tests passed, the channel's
configuration 1954 s (2959 s in run I2) and the drawn channel's 757 s (990
s). Every figure of the channel's rows came out as in run P to the
rounding that the README gives (offsets after trim at most 71.3 uV, held
112.6 uV and 114.1 uV, the loop margins 90.2, 92.5 and 78.6 degrees at
worst).
Run I4, the same job on commit dfcee76 (the same benches, with the
documents of the release), was green in 1861 s with the channel's table
of rows unchanged.
