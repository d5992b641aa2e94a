# ----------------------------------------------------------------------------
# Makefile    Netlists, Python environment, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bias reference stage1 stage2 trim_dac
VENV     := build/venv
PYTHON   := $(VENV)/bin/python

.PHONY: all netlists schematics venv test signoff plots clean

all: netlists venv

# ----------------------------------------------------------------------------
# Schematics and netlists
# ----------------------------------------------------------------------------

schematics: $(LEAVES:%=xschem/%.sch)

netlists: $(LEAVES:%=build/netlist/%.spice)

xschem/%.sch: xschem/%.list xschem/draw.py
	python3 xschem/draw.py $< $@

build/netlist/%.spice: xschem/%.sch
	mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlist -N $*.spice $<
	grep -q '^\.subckt $* ' $@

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

signoff: netlists venv
	signoff run signoff/curdrop.toml

# datasheet plots from the last sign-off run
plots: venv
	$(PYTHON) doc/plots.py build/signoff/curdrop/spec doc

clean:
	rm -rf build
