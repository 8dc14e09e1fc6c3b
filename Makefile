# CCNF VCO macro: build, own tests, sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES := $(shell nproc)
# vco_fast's two calibrate runs take two cores beside vco; below four cores the two
# configurations run one after the other on every core instead
FAST_CORES := 2
MAIN_CORES := $(shell echo $$(( $(CORES) - $(FAST_CORES) )))
SIDE_BY_SIDE := $(shell [ $(CORES) -ge 4 ] && echo yes)
CORNERS := tt slow fast

.PHONY: all build test unit signoff calibrate detector model search-ramp trial-settle supply-split band-calibrate band-samples band-table plots layout-png clean

all: build

build: build/rtl/sar_cal_cosim.vvp build/layout/vco_core.gds build/extracted/vco_core_merged.spice

build/rtl/sar_cal_cosim.vvp: rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sar_cal.sv rtl/sar_cal_cosim.sv

build/layout/vco_core.gds: layout/vco_core.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py

# Magic's extraction of the drawn core (core.toml's own netlist left out, as it is made from this one),
# then each transistor's fingers merged into one device: the netlist that every configuration simulates
build/extracted/vco_core.spice: build/layout/vco_core.gds
	signoff extract -D core_netlist= signoff/core.toml vco_core

build/extracted/vco_core_merged.spice: build/extracted/vco_core.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

unit: build
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	bash flow/test_sar_flow.sh

signoff: build
	@test "$(sort $(CONFIGS))" = "signoff/core.toml signoff/vco.toml signoff/vco_fast.toml" \
	  || { echo "signoff: configurations are $(CONFIGS), the Makefile runs core, vco and vco_fast"; exit 1; }
	@echo "== signoff run signoff/core.toml"
	@signoff run signoff/core.toml
ifeq ($(SIDE_BY_SIDE),yes)
	@echo "== signoff run signoff/vco.toml and signoff/vco_fast.toml side by side"
	@signoff run signoff/vco_fast.toml -j $(FAST_CORES) > build/vco_fast.log 2>&1 & fast=$$!; \
	  signoff run signoff/vco.toml -j $(MAIN_CORES); main=$$?; \
	  wait $$fast; fast_status=$$?; \
	  echo "== signoff run signoff/vco_fast.toml"; cat build/vco_fast.log; \
	  [ $$main -eq 0 ] && [ $$fast_status -eq 0 ]
else
	@echo "== signoff run signoff/vco.toml"
	@signoff run signoff/vco.toml -j $(CORES); main=$$?; \
	  echo "== signoff run signoff/vco_fast.toml"; \
	  signoff run signoff/vco_fast.toml -j $(CORES); fast_status=$$?; \
	  [ $$main -eq 0 ] && [ $$fast_status -eq 0 ]
endif

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

calibrate: build
	signoff sim signoff/vco.toml calibrate --corner tt

detector: build
	@for corner in $(CORNERS); do \
	  for bench in detector_trip detector_enable; do \
	    signoff sim signoff/vco.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# each of the model's rows at its own corners, without the mismatch samples
model: build
	signoff sim signoff/vco.toml model --samples 0 -j 3

# fast process and supply at 45 C: no transient with the kit's varactor runs above about 50 C
search-ramp: build
	signoff sim signoff/vco.toml search_ramp --corner fast --at temp=45

# one search step and back, at the corner where it settles slowest and at fast at 50 C
trial-settle: build
	signoff sim signoff/vco.toml trial_settle --corner slow --at code_b=48
	signoff sim signoff/vco.toml trial_settle --corner fast --at temp=50

# supply current by block at tt, at calibrate's code
supply-split: build
	signoff sim signoff/vco.toml supply_split --corner tt

# calibrate on transistors in the lowest and the highest band at slow, where the search needs the
# most and the least current; results in doc/bands.md
band-calibrate: build
	signoff sim signoff/vco.toml calibrate --corner slow --at band=0 --out build/band_calibrate_0
	signoff sim signoff/vco.toml calibrate --corner slow --at band=7 --out build/band_calibrate_7

# the model's 16 mismatch samples at slow in the lowest and the highest band
band-samples: build
	signoff sim signoff/vco.toml model --corner slow --samples 16 --at band=0 -j $(CORES) --out build/band_samples_0
	signoff sim signoff/vco.toml model --corner slow --samples 16 --at band=7 -j $(CORES) --out build/band_samples_7

# every band's ends, Kvco, code and phase noise from the model at tt, slow and fast, typed into
# doc/bands.md by doc/band_table.py
band-table: build
	signoff sim signoff/vco.toml model --samples 0 -j 3 --out build/band_table
	$(PYTHON) doc/band_table.py build/band_table/spec

# the datasheet's plots from a signoff run that holds the model bench; needs matplotlib
SPEC_RUN ?= build/signoff/vco/spec
FAST_SPEC_RUN ?= build/signoff/vco_fast/spec
plots:
	$(PYTHON) doc/datasheet_plots.py $(SPEC_RUN) $(FAST_SPEC_RUN)

layout-png: build/layout/vco_core.gds
	$(PYTHON_EXE) layout/plot_core.py build/layout/vco_core.gds doc/vco_core_layout.png

clean:
	rm -rf build

# Corner crossings, run once outside CI. The page is rewritten even when a row fails, and the
# target then fails with the run.
.PHONY: crossings
crossings:
	signoff run crossings/crossings.toml --only spec -j 3; status=$$?; \
	  $(PYTHON) crossings/report.py && exit $$status
