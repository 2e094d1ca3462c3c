# gigue-biquad build and checks
SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gm_cell bias sf_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist deps
all: netlist

# Python packages of the measurement scripts and tests
deps: build/deps.stamp
build/deps.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# xschem comments out its top cell's .subckt line; ngspice needs it live
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f build/netlist/$*.xschem.spice
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.xschem.spice $< > build/netlist/$*.log 2>&1
	test -s build/netlist/$*.xschem.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.xschem.spice > $@
	grep -q '^\.subckt $* ' $@

netlist: $(NETLISTS)

# the filter at tt: cutoff, HD3 and passband gain in both modes
.PHONY: sim test check ekv
sim: deps netlist
	signoff sim signoff/biquad.toml ac --corner tt
	signoff sim signoff/biquad.toml hd3 --corner tt
	signoff sim signoff/biquad.toml function --corner tt

test: deps netlist
	python3 -m pytest -q tests

check: deps netlist test
	signoff run signoff/biquad.toml

# device EKV parameters for doc/sizing.rst
ekv:
	python3 measure/ekv_extract.py --workdir build/ekv
