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
Rf2 = 64 Ru and Rg2 = 2 Ru of 20 kohm, so its ideal gain is 33 and the
channel's is 1056 (60.47 dB), which offsets the 0.5 dB that the two finite
loop gains take. A reference buffer holds the thermopile's low end at
mid-supply and takes the gain-resistor return of both stages, so
`out = ref + G (inp - ref)` with G within 0.1 dB of 1000, and the
reference's own error reaches `out` with unity gain. The offset trim is a
current steered into the first stage's mirror nodes, with no switch in the
signal path.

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
`spice/curdrop.spice`. Stage 1 is also drawn (section 4) and signed off on
its own from its extracted layout.

| Leaf | Contents | Current budget |
|---|---|---|
| bias | beta multiplier, K = 8, on a 27 kohm rppd, start-up that acts in DC and on the ramp, cascode gate replicas | 20 uA |
| reference | two 480 kohm rppd strings and a five-transistor NMOS-input follower, MOS capacitors on the tap and on `buf` | 25 uA |
| stage1 | 6000 um2 per side PMOS pair in weak inversion, degenerated NMOS and PMOS cascode mirrors, Rf1, Rg1, Cf1, Cc1 | 180 uA |
| stage2 | 600 um2 per side PMOS pair, NMOS and PMOS cascode mirrors biased 0.5 V and 0.6 V from the rails, Rf2, Rg2, Cf2, Cc2 | 150 uA |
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

A higher code raises `out - ref`. Mid-code is 32 (trim5 high).

## 3. Results

The table below gives each row at the typical corner (tt, 3.3 V, 27 C) and
as the worst of the three corners of the specification (typical, ss 3.0 V
-40 C, ff 3.6 V 85 C). The extracted columns come from the CI run named in
section 6 (run A), where every channel bench has stage 1 extracted from its
layout and the other leaves as schematics, and the offsets are the worst of
20 mismatch samples at typical. The schematic columns come from
`signoff sim -j 2 --schematic signoff/curdrop.toml gain noise stability power droplet thd dcstart`
on the same commit (run S, 2026-12-25), with every leaf as its schematic.
The model column comes from the model bench of run A, which fits the
Verilog-A model at each corner and runs it on the channel's decks.

| Row | Schematic, typical | Schematic, worst | Extracted, typical | Extracted, worst | Model, typical | Limit |
|---|---|---|---|---|---|---|
| Droplet step gain (function) | 59.93 dB | 59.93 dB to 59.95 dB | 59.93 dB | 59.93 dB to 59.95 dB | | 59.5 dB to 60.5 dB |
| Gain at 100 Hz | 59.97 dB | 59.97 dB to 60.00 dB | 59.97 dB | 59.97 dB to 60.00 dB | 59.97 dB | 59.5 dB to 60.5 dB |
| THD, 0.5 mV peak at 100 Hz | -102.1 dB | -96.5 dB | -102.1 dB | -96.5 dB | -102.1 dB | at most -60 dB |
| Input noise, 1 Hz to 1 kHz, source included | 1.36 uV rms | 1.47 uV rms | 1.36 uV rms | 1.47 uV rms | 1.36 uV rms | at most 2 uV rms |
| Offset after trim, 27 C | | not run | | 67.8 uV | | at most 100 uV |
| Offset with the code held, -40 C / 85 C | | not run | | 77.9 uV / 109.6 uV | | at most 300 uV |
| Offset before trim (reported) | | not run | | 508.1 uV | | |
| Offset at mid-code, no mismatch | | | 62.5 uV | | 62.5 uV | |
| Phase margin, stage 1 | 89.3 deg | 87.2 deg | 93.0 deg | 91.0 deg | | at least 55 deg |
| Phase margin, stage 1 alone (`signoff/stage1.toml`, run A) | | | 93.0 deg | 91.0 deg | | at least 55 deg |
| Phase margin, stage 2, 10 pF and 12 pF | 91.5 deg | 90.1 deg | 91.9 deg | 90.7 deg | | at least 55 deg |
| Phase margin, reference | 86.2 deg | 86.0 deg | 82.6 deg | 82.3 deg | | at least 55 deg |
| Start-up from the ramp start | 16.9 us | 17.2 us | 16.8 us | 17.1 us | | at most 50 us |
| Supply current, mid-code | 375 uA | | 375 uA | | 375 uA | at most 500 uA |
| Model THD against the transistors | | | | | 0.05 dB (0.12 dB worst) | at most 3 dB at typical |
| Trim span (own row) | | | plus or minus 4.37 mV | plus or minus 3.20 mV | | at least 3 mV |

Every row is met with stage 1 extracted, and so are both stretch rows: THD
with 26 dB to spare, noise by 0.03 uV at the fast corner. The gain and noise
do not move with extraction, because the extracted stage 1 adds only
capacitance. The schematic's estimated wire loads are larger than the drawn
ones, so the stage-1 margin rises by 3.7 degrees when extracted.
`doc/datasheet.rst` gives the error budget by block and the typical curves,
and `doc/sweeps.rst` the SNDR and dynamic range on the model.

Changes since the first landing, each with the run that shows it
(doc/design_review.rst, section 2, gives each in full):

| Item | Change | Run and result |
|---|---|---|
| R1, netlists a user can include | leaves netlisted as real subcircuits; `spice/example.sp` places `curdrop` in a plain deck | `make test` runs the example deck at typical: bias 4.98 uA, `ref` 0.38 mV from mid-supply, 59.97 dB |
| R2, operating point when cold | Newton's first step threw rppd units into the card's velocity saturation; every operating point starts with gmin stepping (doc/failures.rst, entry 9), and the offset search takes secant steps on a plain terminal source (entry 10) | `tests/cases/cold_op.cir` shows the flat branch; run A: no bench falls back to the transient operating point, and the offset search on the extracted stage 1 completes all 20 samples |
| R3, mismatch beyond 20 seeds | `make mismatch`, 200 seeds, and a run with mismatch on the stage-1 mirrors only | doc/mismatch.rst, commit a0b29fc: over 200 seeds, trimmed at most 71.3 uV, held 103.1 uV cold and 126.4 uV hot; the mirrors give about half the drift sigma |
| R4, gain centring | stage 2's ratio of whole units, now 64 over 2 (ideal gain 33, channel 1056), offsets the two loop gains | run A: 59.97 dB to 60.00 dB at 100 Hz, 59.93 dB to 59.95 dB on the droplet step |
| R5, stretch noise | three attempts recorded, the third kept: 20 kohm stage-1 units, one more Rf2 unit, a pair of 12 units a side (doc/failures.rst, entry 12) | run A: 1.36 uV typical, 1.47 uV fast; no current, 11781 um2 of area |
| R6, distortion at the fast corner | stage 2's cascode replicas hold its mirrors 0.5 V and 0.6 V from the rails | run A: THD -96.5 dB at the fast corner (doc/failures.rst, entry 8) |
| Crossings | every bench once at five crossing corners with stage 1 extracted, outside CI | doc/crossings.rst (commit 96b3efa): every bound row holds |
| Model | Verilog-A model fitted by the model bench at each corner, rail terms past its fitted swing (doc/failures.rst, entries 13 and 14) | run A: model THD within 0.12 dB of the transistors at every corner; doc/sweeps.rst (run B) |

![Droplet step](doc/droplet.png)

![Harmonics](doc/thd.png)

The plots are made by `make plots` (`doc/plots.py`) from the runs of run A.

## 4. Stage-1 layout

Stage 1 with its feedback resistors is drawn by `layout/stage1.tcl`, which
`make layout` runs in Magic from source. It places the kit's device
generators and wires them on Metal1 to Metal4, prints Magic's DRC count and
fails unless it is zero, and writes `build/layout/stage1.gds`. Nothing that
it builds is committed. The cell is 295 um by 288 um (84799 um2 by signoff's
LVS).

![Stage-1 layout](doc/stage1_layout.png)

The matching groups are drawn as follows.

| Group | Arrangement |
|---|---|
| Input pair | 24 units of 500 um (25 um fingers) in four rows of six, ABBAAB over BAABBA twice, point-symmetric about the array centre, a shorted dummy at each row end, each row in an n-well on `tail` apart from the vdd wells, inside a p+ ring on vss |
| NMOS mirror | 16 units of 20/8 um in one row, OA OB OA DA DB OB OA OB and its mirror image, dummies at the ends, cascodes outside them |
| PMOS mirror | 12 units of 20/6 um, MPX and MPO alternating and mirrored about the centre, dummies at the ends, cascodes outside them, n-well on vdd with an n+ ring and a p+ ring |
| Degeneration | all 14 units in one rppd array, PMOS units at the ends, NMOS units mirrored about the centre |
| Feedback | RD1, Rf1 units 1 to 16, Rg1, units 17 to 31, RD2 in one array, Rg1 at the centre |
| MOS load | two rows of 25 um fingers inside p+ rings |

`signoff run signoff/stage1.toml` checks the drawn cell alone: zero errors in
the kit's KLayout deck, the netgen LVS match, capacitance extraction, and the
stage-1 loop margin on the extracted netlist under its real load (bench
`loop`, with stage 2, the trim DAC and the reference as schematics).

`make rules` measures two of the kit's rules with a script of our own,
`layout/rules.py`, and fails on a violation. In run A (section 6) it printed
the figures below. signoff's DRC stays the check.

| Rule | Figure | Limit | Margin |
|---|---|---|---|
| LU.b, farthest N+ outside an n-well from a substrate tie | 19.225 um | 20 um | 0.775 um |
| Metal3 beside a line wider than 0.39 um, run above 1 um | 0.400 um | 0.24 um | 0.160 um |
| Metal4, same | 0.400 um | 0.24 um | 0.160 um |
| Metal5, same | 0.500 um | 0.24 um | 0.260 um |

Metal1 and Metal2 have no wide line with a run above 1 um, and no layer has a
line wider than 10 um or any TopMetal2. The script takes the farthest point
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
    xdut vdd 0 inp ref out 0 0 0 0 0 vdd curdrop

Operating points need `.options method=gear noopiter` (doc/failures.rst,
entry 9). While designing, one bench runs at one corner:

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
trim5 curdrop_fit`. Its defaults are the typical fit.

The leaf schematics are typed from the device lists by `xschem/draw.py`.
Each device line ends in `@COL,ROW`, its place on the sheet, so the pair
stands above its mirrors and each cascode above its device.

The long runs are make targets outside CI, and their pages are generated:

| Target | Runs | Page |
|---|---|---|
| `make mismatch` | offset bench on 200 seeds at typical, every device and stage-1 mirrors only | doc/mismatch.rst |
| `make crossings` | the shortest benches at five crossing corners | doc/crossings.rst |
| `make -j 3 sweeps` | the model bench at the three corners, then SNDR, dynamic range and a 64-period record on the model | doc/sweeps.rst, doc/sweeps.csv, doc/sweeps.png |
| `make plots` | datasheet curves from the last sign-off run | doc/*.png |
| `make layout-plot` | stage-1 layout picture | doc/stage1_layout.png |
| `make schematic-plot` | stage-1 schematic picture, through SVG (needs `rsvg-convert` from librsvg2-bin) | doc/stage1_schematic.png |

## 6. CI

`.ci/run` is the CI job. It installs the system packages, builds everything
from source (netlists, layout, Python environment, model), runs `make test`
and `make rules`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending` and its own time. On a clean clone of commit a0b29fc
with an empty `HOME` (2026-12-25, run A) it took 1752 s on 8 cores, of which
the channel's rows took 1271 s and its two planted faults 381 s. Both
configurations ended in SIGNOFF PASS:

| Configuration | Checks | Result |
|---|---|---|
| `signoff/curdrop.toml` | 20 rows at their corners, stage 1 extracted; faults `rg2_to_vss` and `rcn_dropped_digit` | every row met; both faults caught (`function_typical`, `model_thd`) |
| `signoff/stage1.toml` | KLayout DRC, netgen LVS, extraction, `loop` bench; fault `rf1_unit_short` | zero DRC errors, LVS match, pm_stage1 91.0 deg to 94.8 deg; fault caught by LVS |

In run A, `signoff/pending` held one row, the datasheet, which was written
next and its row removed. `signoff run signoff/curdrop.toml --release` was
then run once, with the pending list empty, and its verdict is recorded
below.

| Date | Command | Commit | Verdict |
|---|---|---|---|
| 2026-12-25 | `signoff run signoff/curdrop.toml --release` | aaed915, in the working copy | SIGNOFF PASS: the lock matches `../shared/lock`, 20 of 20 rows met (906 s), both planted faults caught (360 s) |

Its figures equal those of run A.

The CI job was run again on clean clones with an empty `HOME` (2026-12-25):
on commit c56421f in 1414 s, and on commit c90528b, which carries the last
change to a bench and the model (doc/failures.rst, entry 16), in 1377 s.
Each time both configurations ended in SIGNOFF PASS with the figures of
run A, and `signoff/pending` was empty. Later commits change only documents.

## 7. Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | device lists, the schematics typed from them, `draw.py`, the `curdrop` symbol and its example |
| `spice/` | top cell, open-loop core and the example deck |
| `layout/` | stage-1 layout script, its plot and the kit-rule script |
| `benches/` | ngspice testbenches, and the crossing corners' configuration |
| `curdrop/` | Python package: raw-file reader, THD by FFT, noise split, trim search, offset, drift and model benches |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `model/` | Verilog-A channel model |
| `doc/` | datasheet, design review, design failures, mismatch, crossing and sweep pages with their generators, curves |
