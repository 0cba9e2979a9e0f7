JOBS ?= 8
SIGNOFF ?= signoff
PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD := build
RTL := $(BUILD)/rtl

VVP := $(RTL)/ennaf_cal_cosim.vvp $(RTL)/codes_whole.vvp $(RTL)/codes_dnl.vvp $(RTL)/codes_full.vvp

.PHONY: all rtl test wide-space whole crossed cutoff-mismatch mode4 profile flow model signoff lock ci clean

all: rtl

rtl: $(VVP)

$(RTL)/ennaf_cal_cosim.vvp: rtl/ennaf_cal.sv rtl/ennaf_cal_cosim.sv | $(RTL)
	iverilog -g2012 -Wall -o $@ $^

$(RTL)/codes_whole.vvp: benches/ennaf_codes.sv | $(RTL)
	iverilog -g2012 -P ennaf_codes.mode=0 -o $@ $<

$(RTL)/codes_dnl.vvp: benches/ennaf_codes.sv | $(RTL)
	iverilog -g2012 -P ennaf_codes.mode=1 -o $@ $<

$(RTL)/codes_full.vvp: benches/ennaf_codes.sv | $(RTL)
	iverilog -g2012 -P ennaf_codes.mode=2 -o $@ $<

$(RTL):
	mkdir -p $@

# measurement code against known answers
test:
	tclsh tests/run.tcl

# the whole circuit at typical, with its figures
whole: rtl
	$(SIGNOFF) sim signoff/ennaf.toml whole --corner typical -j $(JOBS) --out $(BUILD)/whole

# block benches at the crossed corners, outside CI
CROSSED_JOBS ?= 2
crossed: layout
	$(SIGNOFF) sim sweeps/ennaf_crossed.toml dac_block share phases comparator -j $(CROSSED_JOBS) --out $(BUILD)/crossed

# calibrated cutoff over 8 fixed-seed mismatch samples at typical, outside CI
cutoff-mismatch: rtl layout
	$(SIGNOFF) sim sweeps/ennaf_cutoff_mismatch.toml step --corner typical --samples 8 -j $(JOBS) --out $(BUILD)/cutoff-mismatch

# transistor step at Ci/Cs = 4 after the calibration at 8, typical, outside CI
mode4: rtl layout
	$(SIGNOFF) sim sweeps/ennaf_mode4.toml step_mode4 --corner typical --out $(BUILD)/mode4

# cost of a whole-circuit sample at each corner, outside CI
PROFILE_JOBS ?= 3
profile: rtl layout
	$(SIGNOFF) sim sweeps/ennaf_profile.toml profile -j $(PROFILE_JOBS) --out $(BUILD)/profile

# the real-number model alone at typical, with the parameters of a recorded block run
model:
	tclsh model/model_bench.tcl recorded $(BUILD)/model

# ennaf_cal through the kit's OpenROAD flow, timed slow and fast
flow:
	tclsh flow/flow.tcl $(BUILD)/flow

lock:
	$(SIGNOFF) lock

signoff: rtl layout wide-space
	$(SIGNOFF) run signoff/ennaf_dac_core.toml -j $(JOBS)
	$(SIGNOFF) run signoff/ennaf.toml -j $(JOBS)

ci: rtl layout wide-space test signoff

clean:
	rm -rf $(BUILD)

# drawn DAC core
# the kit's PCell library writes each preprocessed module to a fixed name in the temp folder and
# deletes it, so two KLayout runs at once (faults in parallel copies) need temp folders of their own
KLAYOUT_TMP := $(abspath $(BUILD))/layout/tmp
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(KLAYOUT_TMP)

.PHONY: layout
layout: $(BUILD)/layout/ennaf_dac_core.gds

$(BUILD)/layout/ennaf_dac_core.gds: layout/ennaf_dac_core.py
	mkdir -p $(@D) $(KLAYOUT_TMP)
	$(KLAYOUT_ENV) ENNAF_GDS=$@ klayout -zz -r $<

# wide-line metal spacing (M1.e, Mn.e and their 10 um forms), read flat, because the kit's deck
# passes these between two pieces of one layer
.PHONY: wide-space
wide-space: layout
	ENNAF_GDS=$(BUILD)/layout/ennaf_dac_core.gds $(PYTHON) layout/wide_space.py \
	  > $(BUILD)/layout/wide_space.txt; status=$$?; cat $(BUILD)/layout/wide_space.txt; exit $$status

# bridge-node wiring from the extraction (CpL to every net but the lsb plates, Cc to the bus)
.PHONY: parasitics
parasitics: layout
	$(SIGNOFF) extract signoff/ennaf_dac_core.toml ennaf_dac_core
	tclsh layout/parasitics.tcl

# plots of the datasheet from build folders of the step and dnl runs and an sfdr record, named by
# their runs
PLOT_CI ?= $(BUILD)
PLOT_CI_LABEL ?= CI run
PLOT_DNL ?= $(PLOT_CI)
PLOT_DNL_LABEL ?= $(PLOT_CI_LABEL)
PLOT_SFDR ?= $(BUILD)/signoff/ennaf/spec/sfdr/typical/sfdr_record.txt
PLOT_SFDR_LABEL ?= sfdr bench at typical
.PHONY: plots
plots:
	[ -x /usr/bin/gnuplot ] || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	tclsh doc/plots.tcl --ci $(PLOT_CI) --ci-label "$(PLOT_CI_LABEL)" --dnl $(PLOT_DNL) --dnl-label "$(PLOT_DNL_LABEL)" --sfdr $(PLOT_SFDR) --sfdr-label "$(PLOT_SFDR_LABEL)"

# layout picture for the documentation
doc/layout.png: layout/picture.py $(BUILD)/layout/ennaf_dac_core.gds
	mkdir -p $(KLAYOUT_TMP)
	$(KLAYOUT_ENV) ENNAF_GDS=$(BUILD)/layout/ennaf_dac_core.gds ENNAF_PNG=$@ klayout -zz -r $<
