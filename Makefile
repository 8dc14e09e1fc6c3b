# CCNF VCO macro: build, own tests, sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow fast

.PHONY: all build test unit signoff calibrate detector search-ramp clean

all: build

build: build/rtl/sar_cal_cosim.vvp

build/rtl/sar_cal_cosim.vvp: rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sar_cal.sv rtl/sar_cal_cosim.sv

unit: build
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	bash flow/test_sar_flow.sh

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

calibrate: build
	signoff sim signoff/vco.toml calibrate --corner tt

detector: build
	@for corner in $(CORNERS); do \
	  signoff sim signoff/vco.toml detector_trip --corner $$corner || exit 1; \
	done

# fast process and supply at 45 C: no transient with the kit's varactor runs above about 50 C
search-ramp: build
	signoff sim signoff/vco.toml search_ramp --corner fast --at temp=45

clean:
	rm -rf build
