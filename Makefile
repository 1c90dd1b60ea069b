# comread build and checks

SIGNOFF ?= signoff
CONFIG := signoff/comread.toml
IVERILOG ?= iverilog
BUILD := build

.PHONY: all rtl sim test signoff pending corners clean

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

# everything that CI runs
test: rtl
	tclsh tests/run.tcl
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
