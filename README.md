# Curdrop

Curdrop is a DC-coupled readout channel IP in IHP SG13G2 (sg13_hv devices)
for the floating differential thermopile of a droplet microcalorimeter. It
amplifies the sample-to-reference voltage by 60 dB, with under 2 uV rms of
input noise from 1 Hz to 1 kHz, and hands a single-ended voltage around
mid-supply to a sampling ADC. It runs from 3.0 V to 3.6 V and from -40 C to
85 C, and six static pins set an offset-binary trim.

## 1. Architecture

Two non-inverting stages of 30 dB are cascaded. Each is a mirrored-cascode
OTA with an rppd feedback network of identical 40 kohm units (Rf = 31 Ru,
Rg = 1 Ru, mirror ratio B = 3). A reference buffer holds the thermopile's low
end at mid-supply and takes the gain-resistor return of both stages, so
`out = ref + 1024 (inp - ref)` and the reference's own error reaches `out`
with unity gain. The offset trim is a current steered into the first stage's
mirror nodes, with no switch in the signal path.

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
`spice/curdrop.spice`.

| Leaf | Contents | Current budget |
|---|---|---|
| bias | beta multiplier, K = 8, on a 27 kohm rppd, start-up that acts in DC and on the ramp, cascode gate replicas | 20 uA |
| reference | two 480 kohm rppd strings and a five-transistor NMOS-input follower, MOS capacitors on the tap and on `buf` | 25 uA |
| stage1 | 4000 um2 per side PMOS pair in weak inversion, degenerated NMOS and PMOS cascode mirrors, Rf1, Rg1, Cf1, Cc1 | 180 uA |
| stage2 | 600 um2 per side PMOS pair, NMOS and PMOS cascode mirrors, Rf2, Rg2, Cf2, Cc2 | 150 uA |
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

The table below gives the figures on the schematic with estimated wire
loads, at the typical corner (tt, 3.3 V, 27 C) and as the worst of the three
corners of the specification (typical, ss 3.0 V -40 C, ff 3.6 V 85 C). They
come from `.ci/run` on a clean clone of commit f77f5d8
(`signoff run signoff/curdrop.toml`, 2026-12-25), and the offset figures are
the worst of 20 mismatch samples at typical. Later commits change only
documents.

| Row | Typical | Worst of corners or samples | Limit |
|---|---|---|---|
| Droplet step gain (function) | 59.79 dB | 59.79 dB | 59.5 dB to 60.5 dB |
| Gain at 100 Hz | 59.83 dB | 59.83 dB to 59.85 dB | 59.5 dB to 60.5 dB |
| THD, 0.5 mV peak at 100 Hz | -90.8 dB | -81.7 dB | at most -60 dB |
| Input noise, 1 Hz to 1 kHz, source included | 1.59 uV rms | 1.70 uV rms | at most 2 uV rms |
| Offset after trim, 27 C | | 71.6 uV | at most 100 uV |
| Offset with the code held, -40 C / 85 C | | 164 uV / 153 uV | at most 300 uV |
| Offset before trim (reported) | | 662.6 uV | |
| Phase margin, stage 1 | 83.6 deg | 81.6 deg | at least 55 deg |
| Phase margin, stage 2, 10 pF and 12 pF | 92.5 deg | 91.4 deg | at least 55 deg |
| Phase margin, reference | 84.8 deg | 84.5 deg | at least 55 deg |
| Start-up from the ramp start | 16.6 us | 16.9 us | at most 50 us |
| Supply current, mid-code | 374 uA | | at most 500 uA |
| Trim span (own row) | plus or minus 4.40 mV | plus or minus 3.23 mV | at least 3 mV |

The stretch noise row (1.5 uV rms) is missed at typical and fast, and the
stretch THD row (-70 dB) is met. The model agreement row is not measured,
because the model is not built yet. `signoff/pending` lists it with every
other part of the specification that is not built yet.

![Droplet step](doc/droplet.png)

![Harmonics](doc/thd.png)

The two plots are made by `make plots` (`doc/plots.py`) from the typical
runs of the last sign-off.

## 4. Use

Two commands do all the set-up on a fresh machine. The first builds the
netlists and the Python environment and runs the sign-off, the second runs
the tests of the Python package:

    make signoff
    make test

The sign-off command `signoff` is a tool that the project needs and does not
contain. It is installed on the machine, and `signoff help` describes it. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

While designing, one bench runs at one corner:

    signoff sim signoff/curdrop.toml gain --corner typical

`.ci/run` is the CI job. It installs the system packages, builds everything
from source, runs `make test` and then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`. On a clean clone of commit f77f5d8
with an empty `HOME` it took 108 s on 8 cores.

## 5. Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | device lists, the schematics typed from them, and `draw.py` |
| `spice/` | top cell and open-loop core |
| `benches/` | ngspice testbenches |
| `curdrop/` | Python package: raw-file reader, THD by FFT, noise split, trim search, offset benches |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures |
