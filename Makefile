# comread build and checks

SIGNOFF ?= signoff
CONFIG := signoff/comread.toml
IVERILOG ?= iverilog
BUILD := build

.PHONY: all rtl sim smoke test pending plots clean

all: rtl

# sequencer for co-simulation, full and short reset phase
rtl: $(BUILD)/rtl/comread_seq.vvp $(BUILD)/rtl/comread_seq_short.vvp

$(BUILD)/rtl/comread_seq.vvp: rtl/comread_seq.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $@ $<

$(BUILD)/rtl/comread_seq_short.vvp: rtl/comread_seq.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Pcomread_seq.RESET_CYCLES=200 -Pcomread_seq.PRESET_CYCLES=50 -o $@ $<

# one frame at the typical corner
sim: rtl
	$(SIGNOFF) sim $(CONFIG) frame --corner tt

# sequencer in co-simulation and the level shifter at its corners
smoke: rtl
	sed "s#\$$ROOT#$(CURDIR)#g" benches/sequencer.spice > $(BUILD)/rtl/sequencer.spice
	sed "s#\$$ROOT#$(CURDIR)#g" tests/cases/cosim_smoke.sp > $(BUILD)/rtl/cosim_smoke.sp
	@echo "co-simulation smoke test"
	cd $(BUILD)/rtl && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep -x "failures = 0" $(BUILD)/rtl/cosim_smoke.log || { tail -40 $(BUILD)/rtl/cosim_smoke.log; exit 1; }
	@echo "level shifter at its corners"
	ngspice -b tests/cases/lvlshift_corners.sp > $(BUILD)/rtl/lvlshift_corners.log 2>&1
	@grep -x "failures = 0" $(BUILD)/rtl/lvlshift_corners.log || { tail -40 $(BUILD)/rtl/lvlshift_corners.log; exit 1; }

# everything that CI runs
test: rtl smoke
	tclsh tests/run.tcl
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

# datasheet plots from typical-corner runs
plots: rtl
	$(SIGNOFF) sim $(CONFIG) frame --corner tt
	$(SIGNOFF) sim $(CONFIG) colamp_pm --corner tt
	$(SIGNOFF) sim $(CONFIG) buffer_pm --corner tt
	tclsh scripts/plots.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
