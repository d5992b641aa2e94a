# ----------------------------------------------------------------------------
# Makefile    Netlists, Python environment, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bias reference stage1 stage2 trim_dac
VENV     := build/venv
PYTHON   := $(VENV)/bin/python

# Python with the klayout module, for the layout script and its plot
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: all netlists schematics schematic-plot venv test signoff rules plots layout layout-plot model sweeps mismatch crossings thd-solver clean

all: netlists layout venv model

# ----------------------------------------------------------------------------
# Schematics and netlists
# ----------------------------------------------------------------------------

schematics: $(LEAVES:%=xschem/%.sch)

netlists: $(LEAVES:%=build/netlist/%.spice)

xschem/%.sch: xschem/%.list xschem/draw.py
	python3 xschem/draw.py $< $@

build/netlist/%.spice: xschem/%.sch
	mkdir -p $(HOME)/.xschem build/netlist
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlist -N $*.spice $<
	grep -q '^\.subckt $* ' $@

# stage-1 schematic for the documentation, printed headless through SVG
# (rsvg-convert is in the librsvg2-bin package; CI does not run this)
PLOT_PIXELS := 3000
PLOT_SVG    := build/schematic/stage1.svg

schematic-plot: xschem/stage1.sch venv
	mkdir -p $(HOME)/.xschem build/schematic
	rm -f $(PLOT_SVG)
	frame=$$(python3 xschem/draw.py --frame $(PLOT_PIXELS) xschem/stage1.list) && \
	PDK=ihp-sg13g2 xschem -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set dark_colorscheme 0' \
	    --command "xschem line_width 1.4; xschem print svg $(CURDIR)/$(PLOT_SVG) $$frame" \
	    xschem/stage1.sch </dev/null
	rsvg-convert $(PLOT_SVG) -o build/schematic/stage1.png
	$(PYTHON) -c 'import sys; from PIL import Image; Image.open(sys.argv[1]).convert("RGB").quantize(32).save(sys.argv[2], optimize=True)' \
	    build/schematic/stage1.png doc/stage1_schematic.png

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# every layout/LEAF.tcl but the shared helpers and the channel; each works in
# its own folder
DRAWN := $(sort $(basename $(notdir $(filter-out layout/draw.tcl layout/channel.tcl,$(wildcard layout/*.tcl)))))
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl </dev/null

layout: layout-channel

layout-%:
	LEAF=$* $(MAGIC)

# the channel places the leaves' GDS and writes channel.gds and curdrop.gds
layout-channel: $(DRAWN:%=layout-%)
	LEAF=channel $(MAGIC)

# the drawn curdrop with its leaves named
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py doc/layout.png build/layout/curdrop.gds

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------

# OpenVAF tunes for the host CPU unless told otherwise.
model: build/model/curdrop.osdi

build/model/curdrop.osdi: model/curdrop.va
	mkdir -p build/model
	openvaf --target_cpu generic -o $@ $<

# SNDR and dynamic range on the model, fitted at each corner (outside CI).
# The three fits are independent: make -j 3 sweeps runs them side by side.
SWEEP_CORNERS := typical slow_cold fast_hot
SWEEP_FIT     := signoff sim -j 1 signoff/curdrop.toml model

sweeps: $(SWEEP_CORNERS:%=sweep-fit-%)
	$(PYTHON) doc/sweeps.py build/sweeps doc

sweep-fit-%: netlists layout venv model
	rm -rf build/sweeps/fit_$*
	$(SWEEP_FIT) --out build/sweeps/fit_$* --corner $*
	echo '$(SWEEP_FIT) --out build/sweeps/fit_$* --corner $*' > build/sweeps/fit_$*/command.txt

# ----------------------------------------------------------------------------
# Python
# ----------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: netlists venv
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# the channel's rows, the drawn channel, then each drawn leaf alone
CONFIGS := curdrop channel $(DRAWN)

signoff: netlists layout venv model
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

# latch-up and wide-metal spacing figures on every drawn leaf and the block
rules: venv
	for cell in $(DRAWN) curdrop; do echo "---- $$cell ----"; $(PYTHON) layout/rules.py build/layout/$$cell.gds || exit 1; done

# THD deck at three solver tolerances, each shown in its run's log (outside CI)
THD_SOLVER := signoff sim -j 1 --corner typical --out build/thd_solver/deck signoff/curdrop.toml thd

thd-solver: netlists layout venv model
	rm -rf build/thd_solver
	$(THD_SOLVER)
	echo '$(THD_SOLVER)' > build/thd_solver/deck/command.txt
	$(PYTHON) doc/thd_solver.py build/thd_solver/deck/spec/thd/typical build/thd_solver 1e-4 1e-5 1e-6

# datasheet plots from the last sign-off run
plots: venv
	$(PYTHON) doc/plots.py build/signoff/curdrop/spec doc

# offset and signed drift on 200 seeds, every device and stage-1 mirrors only,
# and on 50 seeds at the ss and ff corners, every device (outside CI)
MISMATCH_RUN    := signoff sim -j 3 --schematic --corner typical --samples 200

# The corners' own temperatures are -40 C and 85 C, so temp=27 puts the trim
# at 27 C there too. The benches hold the code at -40 C and 85 C themselves.
# A corner run goes on past a failed sample, and the page lists it.
MISMATCH_CORNER := signoff sim -j 3 --schematic --samples 50 --at temp=27

mismatch: netlists venv
	$(MISMATCH_RUN) --out build/mismatch/full signoff/curdrop.toml offset
	echo '$(MISMATCH_RUN) --out build/mismatch/full signoff/curdrop.toml offset' > build/mismatch/full/command.txt
	$(PYTHON) doc/mismatch.py netlist build/netlist build/mismatch/netlist
	$(MISMATCH_RUN) --out build/mismatch/mirrors doc/mismatch.toml offset
	echo '$(MISMATCH_RUN) --out build/mismatch/mirrors doc/mismatch.toml offset' > build/mismatch/mirrors/command.txt
	$(MISMATCH_RUN) --out build/mismatch/full_drift -D netlist=build/netlist doc/mismatch.toml drift
	echo '$(MISMATCH_RUN) --out build/mismatch/full_drift -D netlist=build/netlist doc/mismatch.toml drift' > build/mismatch/full_drift/command.txt
	$(MISMATCH_RUN) --out build/mismatch/mirrors_drift doc/mismatch.toml drift
	echo '$(MISMATCH_RUN) --out build/mismatch/mirrors_drift doc/mismatch.toml drift' > build/mismatch/mirrors_drift/command.txt
	-$(MISMATCH_CORNER) --corner slow_cold --out build/mismatch/slow_cold signoff/curdrop.toml offset
	echo '$(MISMATCH_CORNER) --corner slow_cold --out build/mismatch/slow_cold signoff/curdrop.toml offset' > build/mismatch/slow_cold/command.txt
	-$(MISMATCH_CORNER) --corner slow_cold --out build/mismatch/slow_cold_drift -D netlist=build/netlist doc/mismatch.toml drift
	echo '$(MISMATCH_CORNER) --corner slow_cold --out build/mismatch/slow_cold_drift -D netlist=build/netlist doc/mismatch.toml drift' > build/mismatch/slow_cold_drift/command.txt
	-$(MISMATCH_CORNER) --corner fast_hot --out build/mismatch/fast_hot signoff/curdrop.toml offset
	echo '$(MISMATCH_CORNER) --corner fast_hot --out build/mismatch/fast_hot signoff/curdrop.toml offset' > build/mismatch/fast_hot/command.txt
	-$(MISMATCH_CORNER) --corner fast_hot --out build/mismatch/fast_hot_drift -D netlist=build/netlist doc/mismatch.toml drift
	echo '$(MISMATCH_CORNER) --corner fast_hot --out build/mismatch/fast_hot_drift -D netlist=build/netlist doc/mismatch.toml drift' > build/mismatch/fast_hot_drift/command.txt
	$(PYTHON) doc/mismatch.py report build/mismatch doc/mismatch.rst

# every bench with a row at all corners, once at each crossing corner, on the
# built layout (outside CI). The five crossings are independent, so
# make -j 5 crossings runs them side by side, two ngspice runs each.
SOURCES          := xschem spice layout benches curdrop model signoff Makefile
CROSSING_BENCHES := gain stability stability_low stability_high noise dcstart power droplet psrr swing sample_hold span thd model powerdown pd_ramp idd_pd
CROSSING         := signoff sim -j 2 --out build/crossings
CROSSING_RUNS    := ss_3v0_85c ff_3v6_m40c ff_3v0_85c ss_fast_passives ff_slow_passives
CROSSING_AT_ss_3v0_85c       := signoff/curdrop.toml $(CROSSING_BENCHES) --corner slow_cold --at temp=85
CROSSING_AT_ff_3v6_m40c      := signoff/curdrop.toml $(CROSSING_BENCHES) --corner fast_hot --at temp=-40
CROSSING_AT_ff_3v0_85c       := signoff/curdrop.toml $(CROSSING_BENCHES) --corner fast_hot --at vdd=3.0
CROSSING_AT_ss_fast_passives := benches/crossings.toml $(CROSSING_BENCHES) --corner ss_fast_passives
CROSSING_AT_ff_slow_passives := benches/crossings.toml $(CROSSING_BENCHES) --corner ff_slow_passives

crossings: $(CROSSING_RUNS:%=crossing-%)
	$(PYTHON) doc/crossings.py build/crossings doc/crossings.rst

# the sources' commit is taken before the run, which empties its folder
crossing-%: netlists venv model
	source="commit $$(git rev-parse --short HEAD)$$(git status --porcelain -- $(SOURCES) | grep -q . && echo ' with uncommitted changes to its sources')"; \
	$(CROSSING)/$* $(CROSSING_AT_$*); \
	echo "$$source" > build/crossings/$*/source.txt
	echo '$(CROSSING)/$* $(CROSSING_AT_$*)' > build/crossings/$*/command.txt

clean:
	rm -rf build
