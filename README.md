# Curdrop

Curdrop is a DC-coupled readout channel IP in IHP SG13G2 (sg13_hv devices)
for the floating differential thermopile of a droplet microcalorimeter. It
amplifies the sample-to-reference voltage by 60 dB, with under 2 uV rms of
input noise from 1 Hz to 1 kHz, and hands a single-ended voltage around
mid-supply to a sampling ADC. It runs from 3.0 V to 3.6 V and from -40 C to
85 C, and six static pins set an offset-binary trim.

## 1. Architecture

Two non-inverting stages of 30 dB are cascaded. Each is a mirrored-cascode
OTA with an rppd feedback network of identical units and a mirror ratio
B = 3. Stage 1 has Rf1 = 31 Ru and Rg1 = 1 Ru of 20 kohm. Stage 2 has
Rf2 = 64 Ru and Rg2 = 2 Ru of 40 kohm, so its ideal gain is 33 and the
channel's is 1056 (60.47 dB), which offsets the 0.5 dB that the two finite
loop gains take. A reference buffer holds the thermopile's low end at
mid-supply and takes the gain-resistor return of both stages, so
`out = ref + G (inp - ref)` with G within 0.1 dB of 1000, and the
reference's own error reaches `out` with unity gain. The offset trim is a
current steered into the first stage's mirror nodes, with no switch in the
signal path. A static pin `pd` powers the channel down: one inverter in the
bias leaf makes `pdb`, and single switches on bias and supply nodes, never
in the signal path, hold every current source off, open the start-up and
the reference divider, and pull `ref` and so `out` to 0 V.

```
trim[5:0] --> trim_dac --> stage-1 mirror nodes a, b
                              |
inp ----------------------> stage1 --out1/fb1--> stage2 --out2/fb2--> out --> 10 Mohm || 10-12 pF
                              ^ Rg1                ^ Rg2
ref <--- reference --buf/buf_fb--+------------------+
              ^
            bias (beta multiplier, start-up) --> every block
```

The leaves are xschem schematics typed from the device lists in `xschem/`
by `xschem/draw.py`, each device with the reason for its size. The top cell
`curdrop` and the open-loop core `channel` are hand-written SPICE in
`spice/curdrop.spice`. Every leaf is also drawn and signed off on its own,
and `layout/channel.tcl` joins the five drawn leaves into the drawn
`channel` and `curdrop` cells (section 4), which LVS matches to those top
cells. Every channel bench runs on the whole extraction of the drawn block.

| Leaf | Contents | Current budget |
|---|---|---|
| bias | beta multiplier, K = 8, on a 27 kohm rppd, start-up that acts in DC and on the ramp, cascode gate replicas; the `pd` inverter, holds on `nbias` and `pbias`, the start-up's stack switch and `st` hold | 20 uA |
| reference | two 480 kohm rppd strings, opened at both ends in power-down, and a five-transistor NMOS-input follower, MOS capacitors on the tap and on `buf`, `buf` pulled to vss in power-down | 25 uA |
| stage1 | 6000 um2 per side PMOS pair in weak inversion, degenerated NMOS and PMOS cascode mirrors, Rf1, Rg1, Cf1, Cc1 split between an NMOS capacitor on vss and a PMOS capacitor on vdd | 180 uA |
| stage2 | 600 um2 per side PMOS pair, NMOS and PMOS cascode mirrors biased 0.5 V and 0.6 V from the rails, Rf2 and Rg2 of 40 kohm units, Cf2, Cc2 | 150 uA |
| trim_dac | six binary-weighted PMOS unit sources (40 um2 a unit), each steered to node a or b by its own pin | 2 uA |

## 2. Ports

The top cell `curdrop` has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 V to 3.6 V |
| inp | input | thermopile sample end |
| ref | output | mid-supply reference, thermopile reference end, ADC reference |
| out | output | ref + G (inp - ref) |
| trim0 to trim5 | static input | offset-binary trim code, trim5 is the MSB, tied to vdd or vss |
| pd | static input | power-down, high (vdd) to power down, tied to vss to run; no pull-down inside |

A higher code raises `out - ref`. Mid-code is 32 (trim5 high). With `pd`
high every current is off, `ref` is held at vss and `out` falls to vss
through the feedback resistors (section 3).

## 3. Results

The table below gives each row at the typical corner (tt, 3.3 V, 27 C) and
as the worst of the three corners of the specification (typical, ss 3.0 V
-40 C, ff 3.6 V 85 C). The drawn columns are the product's figures. They
come from run P, `signoff run --release` on every configuration on commit
d47160c (2026-12-26); run Z, the release on the present benches (commit
0ebaf0d, section 6), gave the same figures. In both, every closed-loop bench places the
extraction of the whole drawn `curdrop`, the stability bench that of the
drawn `channel`, the offset and span benches the flat `curdrop`, the
model bench's block benches the five extracted leaves and its transistor
channel the drawn `curdrop`. Offsets are the worst of 20 mismatch samples
at typical. For comparison, the five-leaf
column gives run D (the CI run on commit db0e792, 2026-12-25), where each
bench placed the five leaves extracted one by one with nothing joining
them, and the schematic column run S,
`signoff sim -j 2 --schematic signoff/curdrop.toml gain noise stability power droplet thd dcstart psrr swing sample_hold`
on commit da20129 (2026-12-25), with every leaf as its schematic. Both are
of the channel before the supply-rejection repair (R21), stage 2's 40 kohm
feedback (R22) and the power-down pin (R23). The model column is the model
bench of run P, which fits the Verilog-A model at each corner and runs it
on the channel's decks.

A drawn leaf's schematic carries no wire loads. LVS takes the schematic,
which cannot hold ideal capacitors, so the schematic column and each leaf
configuration's other leaves see no wiring at all, and only the rows on the
whole extraction include it. Every bench places the thermopile's 50 pF
across its terminals (datasheet, section 7.1).

| Row | Schematic, worst (run S, before R21 to R23) | Five leaves, worst (run D, before R21 to R23) | Drawn, typical (run P) | Drawn, worst (run P) | Model, typical (run P) | Limit |
|---|---|---|---|---|---|---|
| Droplet step gain (function) | 59.93 dB to 59.95 dB | 59.92 dB to 59.95 dB | 60.01 dB | 60.01 dB to 60.04 dB |  | 59.5 dB to 60.5 dB |
| Gain at 100 Hz | 59.97 dB to 60.00 dB | 59.96 dB to 59.99 dB | 60.05 dB | 60.05 dB to 60.08 dB | 60.05 dB | 59.5 dB to 60.5 dB |
| THD, 0.5 mV peak at 100 Hz | -96.5 dB | -96.0 dB | -101.3 dB | -95.7 dB | -101.2 dB | at most -60 dB |
| Input noise, 1 Hz to 1 kHz, source included | 1.47 uV rms | 1.47 uV rms | 1.37 uV rms | 1.47 uV rms | 1.37 uV rms | at most 2 uV rms |
| Offset after trim, 27 C | not run | 71.6 uV |  | 71.3 uV |  | at most 100 uV |
| Offset with the code held, -40 C / 85 C | not run | 73.1 uV / 125.8 uV |  | 112.6 uV / 114.1 uV |  | at most 300 uV |
| Offset before trim (reported) | not run | 460.8 uV |  | 435.2 uV |  |  |
| Offset at mid-code, no mismatch |  |  | 64.8 uV |  | 64.7 uV |  |
| Phase margin, stage 1 | 87.2 deg | 91.2 deg | 92.2 deg | 90.2 deg |  | at least 55 deg |
| Phase margin, stage 2, 10 pF and 12 pF | 90.2 deg | 90.8 deg | 95.4 deg | 92.5 deg |  | at least 55 deg |
| Phase margin, reference | 86.0 deg | 78.5 deg | 79.0 deg | 78.6 deg |  | at least 55 deg |
| Phase margins at the edges of the linear range, stage 1 / stage 2 / reference (own rows) |  |  | 92.2 / 97.1 / 78.6 deg | 90.5 / 94.2 / 78.4 deg |  | at least 55 deg |
| Start-up from the start of a 10 us supply ramp, bias current and `ref` within 2 % (`out - ref` settles later) | 17.1 us | 17.4 us | 17.0 us | 17.3 us |  | at most 50 us |
| Supply current, mid-code | 499 uA (fast) | 495 uA (fast) | 372 uA | 495 uA (fast) | 372 uA | at most 500 uA at typical |
| Model THD against the transistors |  | 0.13 dB |  |  | 0.08 dB | at most 3 dB at typical |
| Trim span beyond plus or minus 3 mV (own row) |  | 230 uV | 1409 uV | 233 uV |  | at least 0 |
| Trim carry step, worst (own row) |  |  | 0.995 LSB | 0.995 LSB |  | 0.5 LSB to 1.5 LSB |
| Null accuracy, +1 mV and -1 mV planted, signed (own row) |  |  | 0.001 uV | 0.001 uV |  | at most 10 uV |
| Track time into a switched 2 pF (own row) | 4.71 us | 4.81 us | 4.36 us | 4.46 us |  | at most 5 us |
| Linear input range, gain within 1 % (reported) | -1.09 mV to +0.95 mV | -1.10 mV to +0.95 mV | -1.17 mV to +0.95 mV | -1.09 mV to +0.94 mV |  |  |
| Supply rejection of out - ref, 100 Hz / 1 kHz (reported) | 39.7 dB / 20.5 dB | 39.6 dB / 20.2 dB | 48.6 dB / 54.2 dB | 46.9 dB / 46.7 dB |  |  |
| Supply rejection of out alone, 100 Hz / 1 kHz (reported) | 5.9 dB / 5.8 dB | 5.9 dB / 5.8 dB | 5.9 dB / 6.0 dB | 5.9 dB / 5.9 dB |  |  |
| Supply current with pd high (own row) | | | 21.1 nA | 29.8 nA (fast) | | at most 1000 nA |
| Wake-up after pd falls (own row) | | | 24.6 us | 24.9 us | | at most 50 us |
| Start-up with pd released 20 us after the ramp (own row) | | | 34.1 us | 41.9 us | | at most 50 us |

Every row is met on the drawn channel, and so are both stretch rows: THD
with 25.7 dB to spare, noise by 0.03 uV at the fast corner. The supply
current is given for the fast corner, although the row binds only at
typical. `doc/crossings.rst` gives every bench with a row at five crossing
corners for the channel as it is (run Z2, `make -j 5 crossings` on commit
0ebaf0d). Every bound row holds at every crossing except the track time,
5.18 us at ss 3.0 V 85 C and 5.52 us at ff with slow passives, over its
5 us row, which binds at the three corners only (R22). At the crossings the
gain at 100 Hz reads 60.01 dB to 60.12 dB and on the droplet step 59.97 dB
to 60.08 dB, the THD -89.1 dB at worst (ff, 3.6 V, -40 C), the noise 1.11
uV to 1.60 uV (the 1.5 uV stretch row missed at ss 3.0 V 85 C and at ff
with slow passives), the supply current up to 484 uA (ff, 3.0 V, 85 C),
the loop margins at least 89.9, 92.5 and 78.9 degrees at mid-scale and
89.9, 94.1 and 78.2 degrees at the edges of the linear range, which both
edges bound everywhere (-0.94 mV to -1.35 mV and +0.70 mV to +1.10 mV),
the trim span at least 204 uV beyond 3 mV, `out - ref`'s supply rejection
at least 43.6 dB at 100 Hz and 44.7 dB at 1 kHz, `idd_pd` 15.7 nA to
30.4 nA, `wake_us` 13.9 us to 30.9 us and `pd_ramp_start` 28.4 us to
39.2 us. Run Q (on commit d47160c) was stopped before it finished and run
Q2 filled some of its gaps; run Z2 replaces both. circuit. `doc/datasheet.rst` gives the error budget by block and
the typical curves, and `doc/sweeps.rst` the SNDR and dynamic range on the
model.

From the five extracted leaves (run D) to the whole drawn block (run R),
every row moved by no more than its rounding, except the offsets and the
model's THD agreement. The top routes add little capacitance, as
`doc/route_caps.py` reads from run R's extracted netlists (capacitance of
each net in the drawn `curdrop` against the sum over the leaves extracted
alone):

| Net | Leaves alone | Drawn curdrop | Added by the top routes |
|---|---|---|---|
| inp | 1236.9 fF | 1242.9 fF | 6.0 fF |
| ref | 427.7 fF | 552.9 fF | 125.2 fF |
| a | 1263.8 fF | 1280.0 fF | 16.2 fF |
| b | 1207.2 fF | 1221.9 fF | 14.7 fF |
| fb1 | 1479.7 fF | 1556.5 fF | 76.8 fF |
| out | 639.8 fF | 645.4 fF | 5.7 fF |

- `inp` gains 6 fF, against the 50 pF of the thermopile fixture, so the gain
  and noise do not move.
- `ref` gains 125 fF on its star, against the buffer's MOS capacitor and the
  thermopile's 50 pF, so the reference margin moves by 0.1 degree.
- `fb1` gains 77 fF on the track from stage 1 to stage 2, at a node driven by
  stage 1's output, so stage 1's margin moves by under 0.1 degree.
- `out` gains 6 fF against its 10 pF or 12 pF load.
- The offsets over 20 samples changed (trimmed 66.9 uV against 71.6 uV,
  held at 85 C 128.1 uV against 125.8 uV). The whole extraction numbers its
  devices anew and stage 1 was redrawn (R15), so the same seeds draw other
  mismatch values; this was not checked device by device. Over 200 seeds
  on the schematics (doc/mismatch.rst) the trimmed offset reaches 71.3 uV.
- The model's THD agreement went from 0.13 dB to 0.22 dB at typical, with
  both figures near -101.5 dB, far below the -60 dB row.

Changes since the first landing, each with the run that shows it
(doc/design_review.rst, section 2, gives each in full):

| Item | Change | Run and result |
|---|---|---|
| R1, netlists a user can include | leaves netlisted as real subcircuits; `spice/example.sp` places `curdrop` in a plain deck | `make test` runs the example deck at typical: bias 4.98 uA, `ref` 0.38 mV from mid-supply, 59.97 dB |
| R2, operating point when cold | Newton's first step threw rppd units into the card's velocity saturation; every operating point starts with gmin stepping (doc/failures.rst, entry 9), and the offset search nulls a plain terminal source from Python, by secant steps (entry 10) and now by DC sweeps of it (entry 35) | `tests/cases/cold_op.cir` shows the flat branch; run A: no bench falls back to the transient operating point, and the offset search on the extracted stage 1 completes all 20 samples |
| R3, mismatch beyond 20 seeds | `make mismatch`, 200 seeds, and a run with mismatch on the stage-1 mirrors only | doc/mismatch.rst, commit a0b29fc: over 200 seeds, trimmed at most 71.3 uV, held 103.1 uV cold and 126.4 uV hot; the mirrors give about half the drift sigma |
| R4, gain centring | stage 2's ratio of whole units, now 64 over 2 (ideal gain 33, channel 1056), offsets the two loop gains | run A: 59.97 dB to 60.00 dB at 100 Hz, 59.93 dB to 59.95 dB on the droplet step |
| R5, stretch noise | three attempts recorded, the third kept: 20 kohm stage-1 units, one more Rf2 unit, a pair of 12 units a side (doc/failures.rst, entry 12) | run A: 1.36 uV typical, 1.47 uV fast; no current, 11781 um2 of area |
| R6, distortion at the fast corner | stage 2's cascode replicas hold its mirrors 0.5 V and 0.6 V from the rails | run A: THD -96.5 dB at the fast corner (doc/failures.rst, entry 8) |
| R7, wire loads | the README's reading of stage 1's margin rise corrected; the estimates gone from every list; the shortfall recorded (doc/failures.rst, entry 17) | `signoff extract` on each leaf: extracted nets carry 6 to 60 times the estimates |
| R8, supply rejection | bench `psrr`, rejection of `out - ref` and of `out` at 100 Hz and 1 kHz as reported rows; the datasheet says that noise and offset assume an ADC referred to `ref` | run D: `out - ref` 39.6 dB at 100 Hz and 20.2 dB at 1 kHz worst, `out` alone 5.8 dB |
| R9, the pairs' n-wells | the kit's Magic rules extract no well junction, so `psrr` carries the kit's n-well diode on each tail, sized from the drawn wells | about 1.0 pF on stage 1's tail and 0.2 pF on stage 2's; the rejection moves by under 0.001 dB |
| R10, datasheet conditions | bench `swing` for the 1 %-linear input range, the untrimmed caveat, the fast-corner current, and the drift in uV/C | run D: -1.10 mV to +0.95 mV at the slow corner; doc/mismatch.rst: 0.42 uV/C mean and 1.41 uV/C worst over 200 seeds |
| R11, THD solver | `make thd-solver` runs the THD deck at reltol 1e-4, 1e-5 and 1e-6 and stops unless its log shows the value in force; review case 3 corrected | run T: -101.59 dB, -101.59 dB and -101.58 dB |
| R12, switched sample-and-hold | bench `sample_hold`, 2 pF reset to vss before each 20 us window at 10 kS/s; own row `track_time`, at most 5 us | run D: 4.62 us to 4.81 us; at the crossing corners up to 5.96 us (ff, slow passives, hot), over the row, which binds at the three corners only |
| R13, supply current | one attempt, stage 2's mirror ratio from 3 to 2, not kept (doc/failures.rst, entry 21) | 445.9 uA worst, but the track time rose to 6.60 us and stage 2's loop gain fell by a third |
| R14, mismatch at ss and ff | `make mismatch` adds 50 seeds at ss and at ff | doc/mismatch.rst: trimmed at most 69.4 uV (ss) and 67.0 uV (ff), held at most 133.5 uV; three ss samples failed to converge at -40 C and are listed |
| Layout | the other four leaves drawn in Magic Tcl on shared helpers, each signed off alone, every channel row on five extracted leaves; a second layout fault, two trim bits' units swapped | run D: every configuration SIGNOFF PASS |
| Crossings | every bench once at five crossing corners on the five extracted leaves, outside CI | doc/crossings.rst, run X on commit da20129 (replaced by run Y, R16) |
| Model | Verilog-A model fitted by the model bench at each corner, rail terms past its fitted swing (doc/failures.rst, entries 13 and 14) | run D: model THD within 0.13 dB of the transistors at every corner, and the model's defaults are its typical fit; doc/sweeps.rst (run B, stage 1 alone extracted) |
| Channel drawn | `layout/channel.tcl` joins the five leaves into the drawn `channel` and `curdrop`, checked by DRC and LVS in `signoff/channel.toml`; every channel row on the whole extraction; a route fault, Rg2's return on the vss track | run R: both cells DRC-clean and LVS-matched, pm_channel 78.6 deg worst, every row met, all faults caught |
| R15, degeneration array | each unit as two 19 um halves, every net's halves mirrored about the array centre (doc/failures.rst, entry 25); DC sweeps then need `rshunt` (entry 28) | every net's centroid on the centre; run O: offsets over 20 seeds stay in range (trimmed 71.6 uV before, 57.9 uV after) |
| R16, crossings | `make -j 5 crossings` runs every bench with a row at all corners, `sample_hold` included, on the whole extraction | run Y, doc/crossings.rst: two misses, the track time at ss 3.0 V 85 C (5.55 us) and at ff with slow passives (5.96 us), over its 5 us row; the stability and swing benches gave no value at ff 3.6 V -40 C and ff with slow passives, where the linear range reached past their 1.3 mV sweep, now 1.6 mV (run V at ff 3.6 V -40 C: -1.35 mV to +1.10 mV, margins at least 78.3 deg; doc/failures.rst, entry 29); every other bound row holds; run Z2, the channel as it is: both edges found at every crossing, and the track time the only miss (5.18 us and 5.52 us) |
| R17, carry steps | own row `carry_step`, every carry within 0.5 LSB to 1.5 LSB (doc/failures.rst, entry 26) | run R: 0.995 LSB to 0.996 LSB; run B, the bit swap on a copy: 4.991 LSB, a miss |
| R18, signed null | +1 mV and -1 mV read back with their sign (doc/failures.rst, entry 27); review case 7 corrected | run R: at most 0.001 uV of error |
| R19, margins across the swing | the stability bench holds the input at both edges of the linear range; six own rows at 55 degrees | run R: 78.1 deg worst (reference, ff, high edge); out at 0.44 V at the slow corner's low edge; nothing to mend |
| R20, documents | every figure names its run and commit; the generated pages say when their sources held uncommitted changes; the wire-load statement above | this README, the datasheet and doc/design_review.rst |
| R21, supply rejection at 1 kHz | mechanism: stage 1's MOS load Cc1 on vss while `out1` follows vdd/2, so the OTA needed an input error of w Cc1 / (2 Gm1), 20 dB a decade; half of Cc1 now a PMOS capacitor on vdd, so the halves' currents cancel (doc/failures.rst, entry 30); the reference and its filter unchanged | run P: `out - ref` at least 46.9 dB at 100 Hz and 46.7 dB at 1 kHz over the corners (was 39.6 dB and 20.2 dB); stage 1's margin fell by 1.0 degree (90.2 deg worst, was 91.2 deg), which is kept and stated, not met to the letter of the rule that a repair is kept only where no row loses margin; the THD at the fast corner moved from -96.1 dB to -95.7 dB; crossings (run Z2): at least 43.6 dB at 100 Hz and 44.7 dB at 1 kHz |
| R22, track-time tail | mechanism: not a loop doublet nor a cascode node, but `ref` (7.1 kohm from 10 kHz to 1 MHz) dipping under Rg2's kick current, turned into `inp - ref` by the thermopile's input divider and amplified by 1056 (entry 32); stage 2's feedback on 40 kohm units with Cf2 at 10 um, the point where stage 2 keeps its margin; a larger follower current made it worse (entry 31) | run P: 4.02 us to 4.46 us at the corners (was 4.62 us to 4.81 us), stage 2's margin 92.5 deg worst (was 90.9 deg); the 3.5 us aim is met only with Cf2 near 7 um at 11 degrees of margin, so it is not met; crossings 3.17 us to 5.52 us (run Z2), over 5 us at ss 3.0 V 85 C (5.18 us) and at ff with slow passives (5.52 us) |
| R23, power-down | pin `pd` on `curdrop`, `channel`, the symbol, the example decks and the model; bias and reference leaves redrawn; own rows `idd_pd`, `wake_us`, `pd_ramp_start` on the whole extraction; planted fault `startup_gating_left_out` | run P: 15.9 nA to 29.8 nA, wake-up 23.0 us to 24.9 us, release after the ramp 29.1 us to 41.9 us; the fault is caught by `idd_pd` (862 uA at slow in run P, in the channel's configuration; since then in the bias leaf's configuration, whose own `idd_pd` row reads 863 uA with it); crossings (run Z2): `idd_pd` 15.7 nA to 30.4 nA, `wake_us` 13.9 us to 30.9 us, `pd_ramp_start` 28.4 us to 39.2 us |

![Droplet step](doc/droplet.png)

![Harmonics](doc/thd.png)

The plots are made by `make plots` (`doc/plots.py`) from the runs of run R.

## 4. Layout

Each leaf is drawn by its own Magic Tcl script, `layout/LEAF.tcl`, which
`make layout` runs from source. The scripts share the drawing helpers of
`layout/draw.tcl` (rectangles, vias, a kit generator cell and its pins,
device rows, rings, resistor arrays, tracks and port pins), and each places
and wires its own devices on Metal1 to Metal4. Source and drain strips drop
to Metal3 tracks below each row, gates rise to tracks above it, and Metal4
spines beside the rows join the tracks of each net and rise to a row of port
pins. Every script prints Magic's DRC count, fails unless it is zero, and
writes `build/layout/LEAF.gds`. Nothing that they build is committed.

`layout/channel.tcl`, which `make layout` runs after the leaves, places
the five leaf cells as cells (instance names `xstage2`, `xbias`,
`xreference`, `xstage1`, `xtrim`, as in the SPICE top cell) in one row,
and joins them on Metal4 stubs and Metal5 tracks in a routing channel
along their top edge, so that no wire crosses a leaf. It writes two cells:
`channel`, the open-loop core with the split pairs (`out1` and `fb1`, `out2`
and `out`, `buf` and `ref`) as separate pins, and `curdrop`, which holds
`channel` and the three straps that close the pairs. Both are checked in
`signoff/channel.toml`.

![The drawn curdrop with its leaves](doc/layout.png)

The picture above is the drawn `curdrop`, from its built GDS, by
`make layout-plot` (`layout/plot.py`), with each leaf named below it. The
block is 1424.5 um by 316.3 um, 450,500 um2 (signoff's LVS in run P,
section 6), with every pin on Metal4 at its top edge:

| Pin | x from the left edge | Metal |
|---|---|---|
| vss | 2.0 um (2 um wide strap pin) | Metal4 |
| vdd | 5.0 um (2 um wide strap pin) | Metal4 |
| out | 231.3 um | Metal4 |
| pd | 442.7 um, above the bias leaf's inverter | Metal4 |
| ref | 749.1 um, the root of the ref star | Metal4 |
| inp | 1035.6 um, between two vss shields | Metal4 |
| trim0 to trim5 | 1419.0 um to 1424.0 um, 1 um apart | Metal4 |

The floorplan, left to right:

- stage 2 (`xstage2`) at the far end from `inp`, with `out` leaving straight
  up from its output;
- the bias (`xbias`) next to it, its four bias lines on the lowest tracks,
  below the supply and away from `out1`, `out` and `ref`, then `pd` from its
  pin and `pdb` from the bias leaf's inverter on the next two tracks, along
  to the reference;
- the reference (`xreference`) in the middle, `ref` one star rooted at its
  pin, with its own branches to Rg1, Rg2, the trim DAC and the follower's
  sense input, and `buf` alone to its pin in `channel`;
- stage 1 (`xstage1`) beside the trim DAC, `inp` rising alone to the edge
  between two `vss` shields;
- the trim DAC (`xtrim`) at the near end, `a` and `b` on short tracks to
  stage 1 and its trim pins at the far right, away from them.

The supply tracks are 4 um wide Metal5 straps along the whole block
(sized for 500 uA), and a p+ ring in each gap between leaves is tied up to
the `vss` strap. The nets that the benches probe (`rtop` of the bias, the
pair tails, the reference's `mid`) are labelled in the top cell of both
cells.

| Leaf | Size | Area |
|---|---|---|
| stage1 | 294.9 um by 288.3 um | 85,002 um2 |
| stage2 | 303.4 um by 148.7 um | 45,113 um2 |
| trim_dac | 323.6 um by 129.1 um | 41,762 um2 |
| reference | 303.5 um by 86.9 um | 26,378 um2 |
| bias | 151.2 um by 170.8 um | 25,821 um2 |
| all five | | 224,076 um2 |
| curdrop, the block | 1424.5 um by 316.3 um | 450,500 um2 |

The matching groups are drawn as follows.

| Leaf | Group | Arrangement |
|---|---|---|
| stage1 | input pair | 24 units of 500 um (25 um fingers) in four rows of six, ABBAAB over BAABBA twice, point-symmetric about the array centre, a shorted dummy at each row end, the four rows in one n-well on `tail` apart from the vdd wells, inside a p+ ring on vss |
| stage1 | NMOS mirror | 16 units of 20/8 um in one row, OA OB OA DA DB OB OA OB and its mirror image, dummies at the ends, cascodes outside them |
| stage1 | PMOS mirror | 12 units of 20/6 um, MPX and MPO alternating and mirrored about the centre, dummies at the ends, cascodes outside them |
| stage1 | MOS load | CC1 (NMOS, 500/10 um) in its own row on vss at the bottom, CC2 (PMOS, 500/10 um) in a row of its own on the PMOS mirror's vdd well |
| stage1 | degeneration | each of the 14 units drawn as two 19 um halves in series, 28 halves in one rppd array, each net's halves in slots mirrored about the array centre (spx, spo, soa, sob, sa and sb all centred there), A and B halves alternating |
| stage1 | feedback | RD1, Rf1 units 1 to 16, Rg1, units 17 to 31, RD2 in one array, Rg1 at the centre |
| stage2 | input pair | 12 units of 100/1 um (ten 10 um fingers) in two rows, MP MM MM MP MP MM over MM MP MP MM MM MP, point-symmetric, a shorted dummy at each row end, each row in an n-well on `tail` apart from the vdd wells |
| stage2 | NMOS mirror | 16 units of 20/8 um, OA OB OB DA DB OA OA OB and its mirror image, dummies at the ends, cascodes outside them |
| stage2 | PMOS mirror | 12 units of 20/6 um, MPX and MPO alternating and mirrored about the centre, dummies at the ends, cascodes outside them, with MT in the same vdd well |
| stage2 | feedback | RD1, Rf2 units 1 to 32, Rg2 (two units), units 33 to 64, RD2 in one array of 68 units of 0.5/77 um, Rg2 at the centre |
| reference | divider | 24 units of 0.5/77 um in one array, dummy, ABBA six times (A in RT, B in RB), dummy, both halves centred on the array centre; its ends `dtop` and `dbot` go to the power-down switches MPD and MND |
| reference | follower pair | MP MM MM MP MP MM MM MP in 20/4 um units, between dummies |
| reference | mirror | MDA MOB MOB MDA in 2/8 um units, between dummies |
| bias | NMOS units | MN2 units 1 to 4, MN1, MN2 units 5 to 8, all 5/2 um, between dummies |
| bias | PMOS units | MP1 MP2 MP2 MP1 in 5/2 um halves, between dummies; the power-down switches MPS, MIP and MSW close the row |
| bias | RB | dummy, RB, dummy in one array |
| trim_dac | unit sources | 63 bit units and the diode's 8 units, 2/20 um each, in one 7 by 11 array in one vdd well, each row the reverse of its mirror row so that every bit's centroid is the centre unit (bit 0, inside the diode's ring of eight), a dummy at each row end and a dummy row above and below |
| trim_dac | switches | the twelve steering switches in one row above the array, `a` and `b` leaving at the left, `trim0` to `trim5` and `ref` at the right, so that the routes to stage 1 never cross the trim pins |

Every device row sits in a p+ ring on vss or an n-well ring with its n+ tie,
and every resistor array in its own p+ ring. `signoff run signoff/LEAF.toml`
checks each drawn leaf alone: zero errors in the kit's KLayout deck, the
netgen LVS match, capacitance extraction, and one row on the leaf's own
bench with the other leaves as schematics (section 6).

`make rules` measures two of the kit's rules on every leaf and on the
drawn `curdrop` with a script of our own, `layout/rules.py`, and fails on a
violation. On the layout of commit d47160c (the layout of run P) it printed
the figures below. signoff's DRC stays the check.

| Leaf | LU.b, farthest N+ outside an n-well from a substrate tie (limit 20 um) | Metal3 and Metal4 beside a line wider than 0.39 um, run above 1 um (limit 0.24 um) | Metal5, same |
|---|---|---|---|
| stage1 | 19.225 um | 0.400 um | 0.500 um |
| stage2 | 16.025 um | 0.400 um | 0.500 um |
| trim_dac | 3.325 um | 0.400 um | none wider than 0.39 um |
| reference | 11.425 um | 0.400 um | none wider than 0.39 um |
| bias | 12.225 um | 0.400 um | none wider than 0.39 um |
| curdrop | 19.225 um | 0.400 um | 0.500 um |

In the leaves, Metal1 and Metal2 have no wide line with a run above 1 um. In
`curdrop` the Metal1 ties in the gaps between leaves keep 6.05 um from the
nearest wide line. Only Metal5 has lines wider than 10 um, in stage 1 and
so in `curdrop`, and no Metal5 run above 10 um lies within 20 um of them.
There is no TopMetal2. The script takes the farthest point
of each N+ area, as the specification words LU.b, where the kit's deck flags
only an area with no part within 20 um. Its tests write small GDS files with
known distances.

## 5. Use

Two commands do all the set-up on a fresh machine. The first builds the
netlists, the layout, the model and the Python environment and runs the
sign-off, the second runs the tests of the Python package:

    make signoff
    make test

The sign-off command `signoff` is a tool that the project needs and does not
contain. It is installed on the machine, and `signoff help` describes it. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

The leaves are real subcircuits after `make netlists`, so the channel can be
placed in a plain ngspice deck, as `spice/example.sp` shows. Run it beside a
copy of the kit's `libs.tech/ngspice/.spiceinit`, with `PDK_ROOT` set and
`PDK=ihp-sg13g2`:

    .lib cornerMOShv.lib mos_tt
    .lib cornerRES.lib res_typ
    .lib cornerCAP.lib cap_typ
    .include build/netlist/bias.spice        (and reference, stage1, stage2, trim_dac)
    .include spice/curdrop.spice
    xdut vdd 0 inp ref out 0 0 0 0 0 vdd 0 curdrop     (trim5 high, pd low)

Operating points need `.options method=gear noopiter` (doc/failures.rst,
entry 9), and DC sweeps on the extracted netlists also `rshunt=1e12`
(entry 28). While designing, one bench runs at one corner:

    signoff sim signoff/curdrop.toml gain --corner typical

In a schematic, the channel is the symbol `xschem/curdrop.sym`, whose netlist
is the SPICE top cell with the leaves of `make netlists`. Add `xschem/` to
xschem's search path (`XSCHEM_USER_LIBRARY_PATH=<repository>/xschem`), as
`xschem/curdrop_example.sch` shows. `make test` netlists that example and
runs it at typical.

The Verilog-A model `model/curdrop.va` has the same pins. `make model`
compiles it with OpenVAF into `build/model/curdrop.osdi`, and the model bench
writes the fit of each corner as `curdrop_fit.lib` in its run folder. In a
deck it is loaded by `pre_osdi build/model/curdrop.osdi` in the control
block and placed as `N1 vdd vss inp ref out trim0 trim1 trim2 trim3 trim4
trim5 pd curdrop_fit`. Its defaults are the typical fit of run P. With `pd`
high it draws 21 nA and holds `ref` at vss; it does not model the bias
start-up.

The leaf schematics are typed from the device lists by `xschem/draw.py`.
Each device line ends in `@COL,ROW`, its place on the sheet, so the pair
stands above its mirrors and each cascode above its device.

The long runs are make targets outside CI, and their pages are generated:

| Target | Runs | Page |
|---|---|---|
| `make mismatch` | offset bench on 200 seeds at typical, every device and stage-1 mirrors only, and on 50 seeds at ss and at ff | doc/mismatch.rst |
| `make -j 5 crossings` | every bench with a row at all corners, once at each of five crossing corners, side by side | doc/crossings.rst |
| `make -j 3 sweeps` | the model bench at the three corners, then SNDR, dynamic range and a 64-period record on the model | doc/sweeps.rst, doc/sweeps.csv, doc/sweeps.png |
| `make plots` | datasheet curves from the last sign-off run | doc/*.png |
| `make thd-solver` | the THD deck at reltol 1e-4, 1e-5 and 1e-6, each shown in force in its log | printed; doc/design_review.rst, R11 |
| `make layout-plot` | the drawn curdrop with its leaves named | doc/layout.png |
| `make schematic-plot` | stage-1 schematic picture, through SVG (needs `rsvg-convert` from librsvg2-bin) | doc/stage1_schematic.png |

## 6. CI

`.ci/run` is the CI job. It installs the system packages, builds everything
from source (netlists, the five leaf layouts side by side, then the drawn
channel, the Python environment and the model), and then runs `make test`
and `make rules` beside `signoff run` on each of the seven configurations
in `signoff/`, all side by side. It prints each configuration's log and
time, `signoff/pending` and its own time, and fails unless every part
passed. The specification aims at 30 minutes and the project's bar is 45.

Run I1 was `.ci/run` on a clean clone of commit f1bf511 in the project's
working folder, where `signoff` compares the lock, with an empty `HOME`
(2026-12-26): green, every configuration SIGNOFF PASS, 247 tests passed,
but 3328 s, over the 45 minutes (doc/failures.rst, entry 34). Run I2 was
the same job on commit d8a1808, with `signoff/curdrop.toml` on 12 workers
and `signoff/channel.toml` on a mid-scale loop deck: green, but 3105 s,
again over. Every operating point of the extracted channel starts with
the whole gmin ladder, about 1900 Newton steps, and the offset search and
the stability bench were made of lone operating points. Since commit
46edc02 the offset and span benches null the terminal source by DC sweeps
(one operating point a sweep, the other points continuing from their
neighbours), and the loop margins run as three decks side by side on KLU
(doc/failures.rst, entry 35). Run I3, the same job on commit 46edc02, was
green in 2080 s: every configuration SIGNOFF PASS, 252 tests passed, every
figure of the channel's rows as in run P to the rounding of section 3.
Run I4, the same job on commit dfcee76 (the benches of run Z, section 6,
and the documents of the release), was green in 1861 s: every
configuration SIGNOFF PASS, 252 tests passed, the channel's table of rows
the same as run Z's, figure for figure. That meets the project's 45
minutes; it is 61 s over the 30 minutes that the specification aims at.
Run I5, the same job on commit 2ce8071 (only documents changed since
dfcee76), was green in 1952 s, every configuration SIGNOFF PASS and 252
tests passed (the channel's configuration 1832 s, against 1750 s in run
I4, on the same sources).

| Configuration | Run I1 (f1bf511) | Run I2 (d8a1808) | Run I3 (46edc02) | Run I4 (dfcee76) | Verdict in run I4 |
|---|---|---|---|---|---|
| `signoff/curdrop.toml` | 3198 s | 2959 s | 1954 s | 1750 s | SIGNOFF PASS |
| `signoff/channel.toml` | 1648 s | 990 s | 757 s | 688 s | SIGNOFF PASS |
| `signoff/stage1.toml` | 449 s | 528 s | 489 s | 424 s | SIGNOFF PASS |
| `signoff/trim_dac.toml` | 255 s | 261 s | 197 s | 164 s | SIGNOFF PASS |
| `signoff/bias.toml` | 84 s | 77 s | 93 s | 66 s | SIGNOFF PASS |
| `signoff/stage2.toml` | 69 s | 68 s | 67 s | 52 s | SIGNOFF PASS |
| `signoff/reference.toml` | 37 s | 40 s | 37 s | 31 s | SIGNOFF PASS |
| whole job | 3328 s | 3105 s | 2080 s | 1861 s | green |

The channel's configuration sets the job's length. In run I3 its rows took
24 minutes: the locked rows' benches first (the offset samples from about
9 minutes in, the three loop decks from 11), then the own rows', of which
the span and model benches ran longest (11 minutes each, from 12 and 13
minutes in). Its two faults, each rebuilding the whole layout, took the
last 8.5 minutes; the RCN fault reruns the model bench at the three
corners. (Times from the run folders' time stamps.) The next step toward
the 30 minutes is the model bench, which runs stage 1's block deck and
then its tone deck one after another (7 and 3.5 minutes at the slow
corner in run I3), although neither needs the other's results; stage
2's decks follow them, because they are driven at stage 1's level.

Run Z, below, is the release run on the sources as they are:
`signoff run --release` on each configuration, all side by side, in the
project's working folder on commit 0ebaf0d (2026-12-26), with `make -j 5
crossings` (run Z2) running beside it at the lowest priority. Every
configuration ended in SIGNOFF PASS. The channel's table of rows came out
the same as run I3's, figure for figure, and the same as run P's (the
release on commit d47160c, whose circuit it is) to the rounding of
section 3, where run P's figures stand. Later commits change only the
documents and comments of `benches/loops.inc`.

| Configuration | Checks | Run Z verdict (`--release`, 2026-12-26, commit 0ebaf0d) |
|---|---|---|
| `signoff/curdrop.toml` | lock; 17 locked and 23 own rows on the whole extraction at their corners, offsets on 20 samples; faults `rg2_shorted` and `rcn_dropped_digit`, each rebuilding the whole layout | SIGNOFF PASS (1766 s, beside run Z2); every row met; faults caught on `function_typical` (56.70 dB) and `model_thd` (-53.33 dB at slow) |
| `signoff/channel.toml` | lock; KLayout DRC and netgen LVS of `channel` and `curdrop`; extraction; `loop` (the mid-scale loop deck) at three corners; fault `rg2_return_to_vss` | SIGNOFF PASS (714 s); zero DRC errors, both cells matched, pm_channel 78.6 deg to 79.5 deg; fault caught by LVS |
| `signoff/stage1.toml` | lock, DRC, LVS, extraction, `loop`; fault `rf1_unit_short` | SIGNOFF PASS (438 s); pm_stage1 90.1 deg to 93.9 deg alone; fault caught by LVS |
| `signoff/stage2.toml` | lock, DRC, LVS, extraction, `loop` | SIGNOFF PASS (61 s); pm_stage2 91.9 deg to 98.1 deg alone |
| `signoff/reference.toml` | lock, DRC, LVS, extraction, `loop` | SIGNOFF PASS (38 s); pm_reference 82.8 deg to 83.5 deg alone |
| `signoff/bias.toml` | lock, DRC, LVS, extraction, `startup`, `idd_pd`; fault `startup_gating_left_out` | SIGNOFF PASS (73 s); start-up 16.2 us to 17.0 us and `idd_pd` 8.3 nA to 23.9 nA alone; fault caught by `idd_pd` (863 uA at slow) |
| `signoff/trim_dac.toml` | lock, DRC, LVS, extraction, `span`; fault `trim_dac_bit_swap` | SIGNOFF PASS (179 s); span 195.5 uV to 2419 uV beyond 3 mV alone; fault caught by LVS |

The start-up gating fault sat in the channel's configuration in run P
(caught there on `idd_pd`, 862 uA at slow). Commit f1bf511 moved it to
`signoff/bias.toml`, which gained a bench and an own row `idd_pd` (the
drawn bias among the other leaves' schematics), so that the channel's two
other faults keep more cores each.

`signoff/pending` is empty. Run D, which the earlier repairs quote, was the
same job on commit db0e792 with the configurations one after another and
every channel bench on the five leaves extracted one by one (3805 s, 2026-12-25).
Of the runs outside CI named above, run S is given in section 3, run X is
`make crossings` on commit da20129 with the five leaves extracted, run Y is
`make -j 5 crossings` started on commit 7d0c8cd on the whole extraction, run P is
`signoff run --release` on each configuration on commit d47160c (2026-12-26), run T is
`make thd-solver` on commit da20129, run O and run B are defined in
doc/design_review.rst, section 2.

## 7. Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | device lists, the schematics typed from them, `draw.py`, the `curdrop` symbol and its example |
| `spice/` | top cell, open-loop core and the example deck |
| `layout/` | one Magic Tcl script a leaf, `channel.tcl` that joins them into `channel` and `curdrop`, their shared drawing helpers, the plot and the kit-rule script |
| `benches/` | ngspice testbenches, the two `.inc` files that several of them include (the loop probes and analyses, the power-down current run), and the crossing corners' configuration |
| `curdrop/` | Python package: raw-file reader, THD by FFT, noise split, trim search, offset, drift and model benches |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `model/` | Verilog-A channel model |
| `doc/` | datasheet, design review, design failures, mismatch, crossing and sweep pages with their generators, the route-capacitance script, curves |
