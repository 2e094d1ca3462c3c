# gigue-biquad build and checks
SHELL := /bin/bash
comma := ,
.SHELLFLAGS := -e -o pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gm_cell bias sf_buf cap_unit cap_bank cal_inject cal_follower det_bias det_preamp det_sample det_cross det_gain det_store det_latch det_inv det_delay det_lag det_nor2 det_nand3 det_oai21
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist deps gds rules model rtl
all: netlist gds model rtl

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
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.xschem.spice $< > build/netlist/$*.log 2>&1
	test -s build/netlist/$*.xschem.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.xschem.spice > $@
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@ || { rm -f $@; false; }

# a leaf placed in another leaf netlists as a call through its symbol
build/netlist/cap_unit.spice build/netlist/cap_bank.spice: xschem/cap_unit.sym

netlist: $(NETLISTS)

# Verilog-A model, compiled by OpenVAF for ngspice's OSDI
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))
build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

model: $(MODELS)

# tune_ctrl for ngspice's d_cosim, with the wrapper that gives it one input and one output vector
RTL := rtl/tune_ctrl.sv rtl/tune_cosim.sv
build/rtl/tune_cosim.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s tune_cosim -o $@ $(RTL)

rtl: build/rtl/tune_cosim.vvp

# tune_ctrl through the kit's stock OpenROAD flow; the tune_flow bench reads its results
FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= 2
.PHONY: flow flow-plot
flow:
	@mkdir -p build/flow
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow NUM_CORES=$(FLOW_CORES) > build/flow/flow.log 2>&1 || { tail -30 build/flow/flow.log; exit 1; }

flow-plot: build/deps.stamp
	python3 layout/plot.py build/flow/results/ihp-sg13g2/tune_ctrl/base/6_final.gds doc/tune_ctrl.png --width 500

# drawn gm_cell, written by its KLayout script at build time
gds: build/gds/gm_cell.gds
build/gds/gm_cell.gds: layout/gm_cell.py build/deps.stamp
	@mkdir -p build/gds
	python3 layout/gm_cell.py

# the project's own measure of LU.b and the wide-metal spacing rules
rules: gds
	python3 layout/rules.py build/gds/gm_cell.gds --top gm_cell

# the filter at tt: cutoff, HD3 and passband gain in both modes
.PHONY: sim test check ekv
sim: deps netlist gds model rtl
	@echo "== ac at tt: cutoff in both modes, nominal and 30 mismatch samples (about 40 s)"
	signoff sim signoff/biquad.toml ac --corner tt
	@echo "== hd3 at tt: a full-scale 1 MHz tone in both modes (about a minute)"
	signoff sim signoff/biquad.toml hd3 --corner tt
	@echo "== function at tt: two tones from power-up across two mode changes (about 3 minutes)"
	signoff sim signoff/biquad.toml function --corner tt

test: deps netlist
	python3 -m pytest -q tests

check: deps netlist gds model rtl rules flow test
	signoff run signoff/gm_cell.toml
	signoff run signoff/biquad.toml

# runs outside CI, each recorded in doc/ with the run that made it
.PHONY: crossings cutoff-samples layout-plot
crossings: deps netlist gds
	signoff run records/crossings.toml | tee build/crossings.log

cutoff-samples: deps netlist gds
	@mkdir -p build/records
	for corner in slow_hot fast_cold; do signoff sim signoff/biquad.toml ac --corner $$corner --samples 300; done | tee build/records/cutoff_300.txt

# model sweeps with transistor points at tt and at the corner of the worst HD3, gathered for the datasheet
.PHONY: model-records
RECORD_CORNERS := tt slow_cold
model-records: deps netlist gds model
	@mkdir -p build/records
	for corner in $(RECORD_CORNERS); do \
	  signoff sim records/model.toml records --corner $$corner; \
	  cp build/signoff/model.sim.records/spec/records/$$corner/hd3_sweep.csv build/records/hd3_sweep_$$corner.csv; \
	  cp build/signoff/model.sim.records/spec/records/$$corner/im3.csv build/records/im3_$$corner.csv; \
	done | tee build/records/model_records.txt
	awk 'FNR > 1 || NR == 1' $(RECORD_CORNERS:%=build/records/hd3_sweep_%.csv) > build/records/hd3_sweep.csv
	awk 'FNR > 1 || NR == 1' $(RECORD_CORNERS:%=build/records/im3_%.csv) > build/records/im3.csv

layout-plot: gds
	python3 layout/plot.py build/gds/gm_cell.gds doc/gm_cell.png

# device EKV parameters for doc/sizing.rst
ekv:
	python3 measure/ekv_extract.py --workdir build/ekv

# the cutoff's mismatch variance, one group of devices at a time (schematic)
.PHONY: variance-split
variance-split: deps netlist
	for corner in fast_cold slow_hot; do python3 records/variance_split.py --corner $$corner --samples 100; done | tee build/variance_split.txt

# datasheet plots (doc/plots) and tables (doc/tables) from the last signoff run and build/records;
# DATASHEET_SKIP=hd3 leaves out a plot whose record is not made yet
.PHONY: datasheet offset-samples
datasheet: deps
	python3 records/datasheet.py --run build/signoff/biquad --records build/records --out doc $(DATASHEET_SKIP:%=--skip %)

# offset over 300 mismatch samples at tt: the printed summary, and each sample's offset from the run folders
offset-samples: deps netlist gds
	@mkdir -p build/records
	signoff sim signoff/biquad.toml offset --corner tt --samples 300 | tee build/records/offset_300.txt
	python3 records/offset_samples.py build/signoff/biquad.sim.offset/spec/offset --corner tt --out build/records/offset_300.csv

# Records of the tuning loop, written to doc/records with the command that made them. Each runs its corners
# at once, one ngspice thread a corner.
.PHONY: lock-terms tune-corners correction tune-records plate-steps detector-noise
CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot
N0 ?= $(shell sed -n 's/.*parameter int N0 = \([0-9]*\).*/\1/p' rtl/tune_ctrl.sv)

# the lock point split into its terms, and the cutoff at every code, from .ac runs (about 15 minutes)
lock-terms: deps netlist gds model
	@mkdir -p doc/records
	{ echo "# make $@: signoff sim records/tune.toml lock_terms --corner $(CORNERS) -j 5 --out build/records/lock_terms"; signoff sim records/tune.toml lock_terms --corner $(CORNERS) -j 5 --out build/records/lock_terms; } | tee doc/records/lock_terms.txt
	for corner in $(subst $(comma), ,$(CORNERS)); do for mode in narrow wide; do \
	  cp build/records/lock_terms/spec/lock_terms/$$corner/cutoff_$$mode.txt doc/records/$${corner}_cutoff_$$mode.txt; done; done

# one calibration a corner, as CI runs it (about 10 minutes)
tune-corners: deps netlist gds model rtl
	@mkdir -p doc/records
	{ echo "# make $@: signoff sim signoff/biquad.toml tune --corner $(CORNERS) -j 5 --out build/records/tune"; signoff sim signoff/biquad.toml tune --corner $(CORNERS) -j 5 --out build/records/tune; } | tee doc/records/tune_corners.txt

# the correction's K and H for the bank's N0, from the two records above
correction: deps
	python3 records/correction.py --searches doc/records/tune_corners.txt --tables doc/records --n0 $(N0) | tee doc/records/correction.txt

# calibrations with 0.5 pF and 2 pF on each output, with CAL tied high, with a -50 dBFS tone at 5 MHz on the
# input, and the drift at a calibrated code (about 25 minutes on 8 cores)
tune-records: deps netlist gds model rtl
	@mkdir -p doc/records build/records
	{ echo "# make $@: signoff sim records/tune.toml tune_load_small tune_load_large --corner slow_hot,fast_cold -j 4 --out build/records/tune_load"; \
	  signoff sim records/tune.toml tune_load_small tune_load_large --corner slow_hot,fast_cold -j 4 --out build/records/tune_load; } \
	  > doc/records/tune_load.txt 2>&1 & load=$$!; \
	{ echo "# make $@: signoff sim records/tune.toml tune_tied tune_input tune_drift --corner tt -j 3 --out build/records/tune_tt"; \
	  signoff sim records/tune.toml tune_tied tune_input tune_drift --corner tt -j 3 --out build/records/tune_tt; } \
	  > doc/records/tune_tt.txt 2>&1; typical=$$?; wait $$load; loads=$$?; cat doc/records/tune_load.txt doc/records/tune_tt.txt; \
	test $$typical -eq 0 -a $$loads -eq 0

# tables of the calibrated mode for the datasheet and doc/sizing.rst, from doc/records
.PHONY: calibrated-tables
calibrated-tables: deps
	python3 records/calibrated_tables.py --records doc/records --out doc/tables

# the noise rows at 85 C at the codes that slow_hot and fast_cold calibrate to (doc/records/tune_corners.txt)
.PHONY: noise-codes
SLOW_HOT_CODE ?= 12
FAST_COLD_CODE ?= 112
noise-codes: deps netlist gds model
	@mkdir -p doc/records
	{ echo "# make $@: noise_codes at 85 C, slow_hot at code $(SLOW_HOT_CODE) and fast_cold at code $(FAST_COLD_CODE)"; \
	  signoff sim records/tune.toml noise_codes --corner slow_hot --at temp=85 --at code=$(SLOW_HOT_CODE) --out build/records/noise_slow_hot; \
	  signoff sim records/tune.toml noise_codes --corner fast_cold --at temp=85 --at code=$(FAST_COLD_CODE) --out build/records/noise_fast_cold; } \
	  | tee doc/records/noise_codes.txt

# the detector's difference after MSB code steps against the code held, and over 20 us after a step
plate-steps: deps netlist gds model
	@mkdir -p doc/records
	{ echo "# make $@: signoff sim records/tune.toml plate_steps --corner slow_hot --out build/records/plate_steps"; signoff sim records/tune.toml plate_steps --corner slow_hot --out build/records/plate_steps; } | tee doc/records/plate_steps.txt

# decision noise of one vote, replica follower and detector, at the corners of the noise table in doc/sizing.rst
detector-noise: deps netlist
	@mkdir -p build/records
	for corner in tt slow_hot fast_cold; do signoff sim records/tune.toml detector_noise --corner $$corner -j 1; done | tee build/records/detector_noise.txt
