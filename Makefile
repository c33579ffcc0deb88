# agrim front end build and checks

SHELL := /bin/bash
BUILD := build
SIGNOFF_CONFIG := signoff/agrim.toml
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CROSSED := sweeps/crossed.toml
CROSSED_CORNERS := ff_hot_low_rc,ff_hot_high_rc,ff_cold_high_rc,ss_cold_high_supply,ss_cold_low_rc,ss_hot_low_rc,sf_cold,sf_hot,fs_cold,fs_hot
CORNER ?= tt

GENERATED := $(BUILD)/rtl/cal_sar.vvp $(BUILD)/cable/cable.spice $(BUILD)/prbs/prbs7.spice
LAYOUTS := $(BUILD)/layout/preamp.gds $(BUILD)/layout/splitter.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build test unit signoff eye eye-samples clean sweep-untrimmed crossed pictures model-compression model-eye

# whole chain at typical
all: build
	signoff sim $(SIGNOFF_CONFIG) eye --corner $(CORNER)

build: $(GENERATED) $(LAYOUTS)

# drawn blocks, Magic Tcl from the kit's device generators, each with its finger file
# Magic can exit 0 after a script error, so the old layout is removed first and an empty one fails.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/$*.fingers
	@echo "layout: drawing $@, log in $(@D)/$*.log"
	@cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
	    || { tail -n 40 $*.log; echo "layout: magic failed on $<"; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }
	@test -s $(@D)/$*.fingers || { echo "layout: $(@D)/$*.fingers was not written"; exit 1; }

# layout pictures for the datasheet, from whichever layouts are built
.PHONY: pictures
pictures:
	tclsh layout/picture.tcl

# datasheet plots from a sign-off's runs, or from signoff sim --out folders with PLOT_CORNERS=tt
PLOT_RUNS ?= $(BUILD)/signoff/agrim
.PHONY: plots
plots:
	tclsh scripts/plots.tcl $(if $(PLOT_CORNERS),-corners $(PLOT_CORNERS)) -out doc $(PLOT_RUNS)

# results tables of the datasheet and the README, from the last whole signoff run in build/
RUN ?= the last whole signoff run in build/signoff
.PHONY: results
results:
	tclsh scripts/results.tcl -rst doc/results.rst -markdown README.md -run "$(RUN)" \
	    signoff/agrim.toml $(BUILD)/signoff/agrim signoff/agrim_layout.toml $(BUILD)/signoff/agrim_layout

# logic for d_cosim
$(BUILD)/rtl/cal_sar.vvp: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# cable model
$(BUILD)/cable/cable.spice: cable/cable.tcl cable/belden1694a.par
	@mkdir -p $(@D)
	tclsh cable/cable.tcl cable/belden1694a.par $@

# PRBS7 source from t = 0 to the end of the eye window
$(BUILD)/prbs/prbs7.spice: scripts/prbs.tcl Makefile
	@mkdir -p $(@D)
	tclsh scripts/prbs.tcl -name vdata -plus emf -minus 0 -bits 860 -rate 3e9 -amplitude 0.2 -start 0 -out $@

test: unit signoff

unit: build
	tclsh tests/run.tcl

# every configuration, whole; a limits file is included, not run
signoff: build
	@echo "signoff: pending rows"
	@cat signoff/pending
	@status=0; for config in $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS)); do \
	    echo "signoff: run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# whole chain at one corner
eye: build
	signoff sim $(SIGNOFF_CONFIG) eye --corner $(CORNER)

# eye at the three worst output offsets of the mismatch run, beside CI
eye-samples: build
	tclsh benches/eye_samples.tcl tt ff_cold

# untrimmed I*R over temperature at every corner, locked and crossed, beside CI
sweep-untrimmed: build
	signoff sim $(CROSSED) cal --samples 0 --at temp=0,27,85 --out $(BUILD)/sweeps/untrimmed
	cat $(BUILD)/sweeps/untrimmed/spec/table.md

# each block's shortest benches at the crossed corners, beside CI
crossed: build
	signoff sim $(CROSSED) s11 gain boost p1db loop refloop startup startup_slow cal offset offset_loop trip noise --samples 0 \
	    --corner $(CROSSED_CORNERS) --out $(BUILD)/sweeps/crossed
	cat $(BUILD)/sweeps/crossed/spec/table.md

# drawn blocks with wire resistance, beside CI
LAYOUT_CORNERS := tt,ss_hot,ss_cold,ff_cold
.PHONY: layout-rc layout-stress
layout-rc: build
	signoff sim sweeps/layout_rc.toml s11 splitter --corner $(LAYOUT_CORNERS) --out $(BUILD)/sweeps/layout_rc
	cat $(BUILD)/sweeps/layout_rc/spec/table.md

# drawn blocks with each finger's drawn SA and SB, beside CI
# The layout build writes the finger file beside the GDS; Magic's flat extraction gives positions.
$(BUILD)/stress/%.spice: $(BUILD)/layout/%.gds layout/flat_extract.tcl scripts/stress.tcl
	@mkdir -p $(@D)
	signoff extract signoff/agrim_layout.toml $*
	@cd $(@D) && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/flat_extract.tcl < /dev/null > $*.log 2>&1 \
	    || { tail -n 20 $*.log; echo "stress: magic failed on $*"; exit 1; }
	@test -s $(@D)/$*.ext || { tail -n 20 $(@D)/$*.log; echo "stress: $(@D)/$*.ext was not written"; exit 1; }
	tclsh scripts/stress.tcl $(BUILD)/layout/$*.fingers $(@D)/$*.ext $(BUILD)/extracted/$*.spice $@

layout-stress: $(BUILD)/stress/preamp.spice $(BUILD)/stress/splitter.spice
	signoff sim sweeps/layout_stress.toml s11 splitter --corner $(LAYOUT_CORNERS) --out $(BUILD)/sweeps/layout_stress
	cat $(BUILD)/sweeps/layout_stress/spec/table.md

# distortion of the THD row's tone on transistors at typical, beside CI
.PHONY: thd
thd: build
	signoff sim sweeps/distortion.toml thd --corner tt --out $(BUILD)/sweeps/distortion

# calibration on the trim model over the untrimmed I*R spread, beside CI
.PHONY: model-calibration
model-calibration:
	@mkdir -p $(BUILD)/sweeps/calibration
	iverilog -g2012 -o $(BUILD)/sweeps/calibration/sweep.vvp benches/calibration_sweep.sv model/agrim_trim_model.sv rtl/cal_sar.sv
	vvp -n $(BUILD)/sweeps/calibration/sweep.vvp > $(BUILD)/sweeps/calibration/sweep.log
	grep -v '$$finish called' $(BUILD)/sweeps/calibration/sweep.log > $(BUILD)/sweeps/calibration/table.md
	cat $(BUILD)/sweeps/calibration/table.md
	@grep -qx 'failures = 0' $(BUILD)/sweeps/calibration/table.md

# model parameters from the model bench at tt, for the model sweeps
MODEL_RUN := $(BUILD)/model/run
MODEL_PARAMETERS := $(MODEL_RUN)/spec/model/tt/model.par

$(MODEL_PARAMETERS): benches/model.tcl scripts/model_fit.tcl benches/core_decks.tcl $(wildcard cells/*.spice) \
		model/agrim_afe_model.sv model/agrim_afe_model_tb.sv | build
	signoff sim $(SIGNOFF_CONFIG) model --corner tt --out $(MODEL_RUN)
	@test -s $@ || { echo "model: the model bench wrote no $@"; exit 1; }

# compression curve and THD over amplitude on the model at the eye code, beside CI
model-compression: $(MODEL_PARAMETERS)
	tclsh scripts/model_sweeps.tcl compression $(MODEL_PARAMETERS) $(BUILD)/model/compression

# eye on the model over every eq code and 0 to 18 dB of cable, beside CI
model-eye: $(MODEL_PARAMETERS)
	tclsh scripts/model_sweeps.tcl eye $(MODEL_PARAMETERS) $(BUILD)/model/eye

clean:
	rm -rf $(BUILD)
