# agrim front end build and checks

SHELL := /bin/bash
BUILD := build
SIGNOFF_CONFIG := signoff/agrim.toml
CORNER ?= tt

GENERATED := $(BUILD)/rtl/cal_sar.vvp $(BUILD)/cable/cable.spice $(BUILD)/prbs/prbs7.spice

.PHONY: all build test unit signoff eye clean sweep-untrimmed

# whole chain at typical
all: build
	signoff sim $(SIGNOFF_CONFIG) eye --corner $(CORNER)

build: $(GENERATED)

# logic for d_cosim
$(BUILD)/rtl/cal_sar.vvp: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# cable model
$(BUILD)/cable/cable.spice: cable/cable.tcl cable/belden1694a.par
	@mkdir -p $(@D)
	tclsh cable/cable.tcl cable/belden1694a.par $@

# PRBS7 source, three periods after calibration
$(BUILD)/prbs/prbs7.spice: scripts/prbs.tcl
	@mkdir -p $(@D)
	tclsh scripts/prbs.tcl -name vdata -plus emf -minus 0 -bits 381 -rate 3e9 -amplitude 0.2 -start 250e-9 -out $@

test: unit signoff

unit: build
	tclsh tests/run.tcl

signoff: build
	@echo "signoff: pending rows"
	@cat signoff/pending
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf $(BUILD)
