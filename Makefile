JOBS ?= 8
SIGNOFF ?= signoff
BUILD := build
RTL := $(BUILD)/rtl

VVP := $(RTL)/ennaf_cal_cosim.vvp $(RTL)/codes_whole.vvp $(RTL)/codes_dnl.vvp $(RTL)/codes_full.vvp

.PHONY: all rtl test whole crossed cutoff-mismatch signoff lock ci clean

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

lock:
	$(SIGNOFF) lock

signoff: rtl layout
	$(SIGNOFF) run signoff/ennaf_dac_core.toml -j $(JOBS)
	$(SIGNOFF) run signoff/ennaf.toml -j $(JOBS)

ci: rtl layout test signoff

clean:
	rm -rf $(BUILD)

# drawn DAC core
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout
layout: $(BUILD)/layout/ennaf_dac_core.gds

$(BUILD)/layout/ennaf_dac_core.gds: layout/ennaf_dac_core.py
	mkdir -p $(@D)
	$(KLAYOUT_ENV) ENNAF_GDS=$@ klayout -zz -r $<

# bridge-node wiring from the extraction (CpL to every net but the lsb plates, Cc to the bus)
.PHONY: parasitics
parasitics: layout
	$(SIGNOFF) extract signoff/ennaf_dac_core.toml ennaf_dac_core
	tclsh layout/parasitics.tcl

# layout picture for the documentation
doc/layout.png: layout/picture.py $(BUILD)/layout/ennaf_dac_core.gds
	$(KLAYOUT_ENV) ENNAF_GDS=$(BUILD)/layout/ennaf_dac_core.gds ENNAF_PNG=$@ klayout -zz -r $<
