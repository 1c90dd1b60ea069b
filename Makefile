# comread build and checks

SIGNOFF ?= signoff
CONFIG := signoff/comread.toml
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BUILD := build
COMMA := ,
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all rtl layout netlists sim smoke test model sequencer flow crossings droop lowlight gateline detector noise-spectrum power columns pending plots clean

all: rtl layout netlists

# readout for co-simulation, five rows and two groups, with the full and
# short reset phase, and with the shortest phases for the multiplexer bench
# Clocks a group of four columns holds its lines. benches/lastrow.sp holds
# the same number for the array's readout time.
COLUMN_CYCLES := 4
READOUT_SOURCES := rtl/comread_readout.sv rtl/comread_seq.sv rtl/comread_colscan.sv
READOUT = mkdir -p $(BUILD)/rtl && $(IVERILOG) -g2012 -s comread_readout \
	-Pcomread_readout.ROWS=5 -Pcomread_readout.GROUPS=2 -Pcomread_readout.COLUMN_CYCLES=$(COLUMN_CYCLES) \
	$(1) -o $@ $(READOUT_SOURCES)

rtl: $(BUILD)/rtl/comread_seq.vvp $(BUILD)/rtl/comread_seq_short.vvp $(BUILD)/rtl/comread_seq_mux.vvp

$(BUILD)/rtl/comread_seq.vvp: $(READOUT_SOURCES) Makefile
	$(call READOUT,)

$(BUILD)/rtl/comread_seq_short.vvp: $(READOUT_SOURCES) Makefile
	$(call READOUT,-Pcomread_readout.RESET_CYCLES=2500 -Pcomread_readout.PRESET_CYCLES=2000)

$(BUILD)/rtl/comread_seq_mux.vvp: $(READOUT_SOURCES) Makefile
	$(call READOUT,-Pcomread_readout.RESET_CYCLES=20 -Pcomread_readout.PRESET_CYCLES=10 -Pcomread_readout.SETTLE_CYCLES=11)

# drawn cells, one Magic script each, run in build/layout
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(BUILD)/layout/$*.log; echo "no layout written: $@"; exit 1; }

# Extract the column amplifier and merge its parallel fingers, which the
# column benches simulate in place of Magic's one instance a finger
netlists: $(BUILD)/merged/colamp.spice

$(BUILD)/merged/colamp.spice: $(BUILD)/layout/colamp.gds circuits/colamp.spice scripts/merge_fingers.tcl
	mkdir -p $(BUILD)/merged
	$(SIGNOFF) extract signoff/colamp.toml colamp
	tclsh scripts/merge_fingers.tcl $(BUILD)/extracted/colamp.spice $@

# one frame at the typical corner
sim: rtl layout netlists
	$(SIGNOFF) sim $(CONFIG) frame --corner tt

# sequencer in co-simulation and the level shifter at its corners
smoke: rtl
	@test -f $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib || \
	  { echo "no IHP SG13G2 models under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	sed "s#\$$ROOT#$(CURDIR)#g" benches/sequencer.spice > $(BUILD)/rtl/sequencer.spice
	for deck in cosim_smoke lvlshift_corners; do \
	  sed -e "s#\$$ROOT#$(CURDIR)#g" -e "s#\$$PDK_ROOT#$(PDK_ROOT)#g" tests/cases/$$deck.sp > $(BUILD)/rtl/$$deck.sp || exit 1; \
	done
	@echo "co-simulation smoke test"
	cd $(BUILD)/rtl && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep -x "failures = 0" $(BUILD)/rtl/cosim_smoke.log || { tail -40 $(BUILD)/rtl/cosim_smoke.log; exit 1; }
	@echo "level shifter at its corners"
	cd $(BUILD)/rtl && ngspice -b lvlshift_corners.sp > lvlshift_corners.log 2>&1
	@grep -x "failures = 0" $(BUILD)/rtl/lvlshift_corners.log || { tail -40 $(BUILD)/rtl/lvlshift_corners.log; exit 1; }

# column model against the transistors at the typical corner
model: rtl layout netlists
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# sequencer testbench and reset test in Icarus
sequencer:
	mkdir -p $(BUILD)/sequencer
	tclsh scripts/sequencer.tcl $(BUILD)/sequencer > $(BUILD)/sequencer.log 2>&1 || { cat $(BUILD)/sequencer.log; exit 1; }
	@grep -e '^[^ ]' -e 'FAIL' $(BUILD)/sequencer.log
	@grep -qx "failures = 0" $(BUILD)/sequencer.log && grep -qx "unknown_outputs = 0" $(BUILD)/sequencer.log

# sequencer through the stock OpenROAD flow
flow:
	tclsh flow/flow.tcl $(BUILD)/flow

# everything that CI runs
# The smoke tests and the script tests run beside the sign-off runs, and
# their logs are printed after them. Any failure fails the target.
test: rtl layout netlists
	@status=0; \
	$(MAKE) --no-print-directory smoke > $(BUILD)/smoke.log 2>&1 & smoke=$$!; \
	tclsh tests/run.tcl > $(BUILD)/tests.log 2>&1 & tests=$$!; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=$$?; \
	done; \
	wait $$smoke || { echo "make smoke failed"; status=1; }; \
	wait $$tests || { echo "tests/run.tcl failed"; status=1; }; \
	echo "make smoke:"; cat $(BUILD)/smoke.log; \
	echo "tclsh tests/run.tcl:"; cat $(BUILD)/tests.log; \
	$(MAKE) --no-print-directory pending; exit $$status

# Records outside CI: the crossings, the detector sweeps and the readout droop.
# Each keeps its log in build/, and its figures go into doc/. The last row's
# crossings are part of the droop record.
CROSSINGS := x_slow_cold_3v6,x_fast_hot_3v0,x_slow_bcs_cold,x_fast_wcs_cold,x_fast_wcs_hot
RECORD = $(SIGNOFF) sim $(1) -j 3 --out $(BUILD)/$(2) > $(BUILD)/$(2).log 2>&1; \
	status=$$?; grep -v '^ ' $(BUILD)/$(2).log; exit $$status

crossings: rtl layout netlists
	$(call RECORD,benches/crossings.toml frame colamp_pm buffer_pm noise settle biasspread lvlshift mux --corner $(CROSSINGS),crossings)

# A detector that misses the function limit is a result here, so make goes on.
detector: rtl layout netlists
	-$(call RECORD,$(CONFIG) frame --corner tt$(COMMA)fast_hot --at detector_rd=10G$(COMMA)3G$(COMMA)2G$(COMMA)1G$(COMMA)300Meg,detector_rd)
	-$(call RECORD,$(CONFIG) frame --corner tt$(COMMA)fast_hot --at detector_cd=0.3p$(COMMA)1p$(COMMA)2p$(COMMA)3p$(COMMA)10p,detector_cd)

# P1's error against its own current below the specified 0.2 nA, for the
# lowest photocurrent that meets the function limit. A current that misses
# the limit is a result here, so make goes on.
lowlight: rtl layout netlists
	-$(call RECORD,$(CONFIG) frame --corner tt$(COMMA)slow_cold$(COMMA)fast_hot --at p1_photo=10p$(COMMA)20p$(COMMA)30p$(COMMA)50p$(COMMA)75p$(COMMA)100p$(COMMA)150p,lowlight)

# the integration nodes over the array's readout at every corner and
# crossing, MDI at the fitted model and as extracted, with the hold level's
# offset resistor segments at 165, 195 and 225 um, then the last row at
# both leakages
CORNERS := tt,slow_cold,slow_hot,fast_hot
droop: layout netlists
	$(call RECORD,benches/crossings.toml droop droop_extracted --corner $(CORNERS)$(COMMA)$(CROSSINGS) --at hold_length=165u$(COMMA)195u$(COMMA)225u,droop)
	$(call RECORD,benches/crossings.toml lastrow lastrow_extracted --corner $(CORNERS)$(COMMA)$(CROSSINGS),lastrow)

# the gate line's settling at every corner and crossing, with its switch
# 70 us and 9 us after power-up
gateline: layout netlists
	$(call RECORD,benches/crossings.toml gateline --corner $(CORNERS)$(COMMA)$(CROSSINGS) --at t_on=70u$(COMMA)9u,gateline)

# the output noise spectrum and its parts at 85 C, with its plot, and the
# power of each block over a short frame at tt
noise-spectrum: layout netlists
	$(call RECORD,benches/records.toml noise noise_spectrum --corner tt$(COMMA)fast_hot --at temp=85,noise_spectrum)
	tclsh scripts/noise_plot.tcl $(BUILD)/noise_spectrum doc/plots/noise_density.png

power: rtl layout netlists
	$(call RECORD,benches/records.toml power --corner tt,power)

# the lines' settling with two and three clocks a group, beside the four
# of the sign-off, for the choice of COLUMN_CYCLES. A slot that misses the
# row is a result here, so make goes on.
columns: rtl
	mkdir -p $(BUILD)/cycles
	for cycles in 2 3; do \
	  $(IVERILOG) -g2012 -s comread_readout -Pcomread_readout.ROWS=5 -Pcomread_readout.GROUPS=2 \
	    -Pcomread_readout.COLUMN_CYCLES=$$cycles -Pcomread_readout.RESET_CYCLES=20 \
	    -Pcomread_readout.PRESET_CYCLES=10 -Pcomread_readout.SETTLE_CYCLES=11 \
	    -o $(BUILD)/cycles/comread_seq_mux_cycles$$cycles.vvp $(READOUT_SOURCES) || exit 1; \
	  sed "s#build/rtl/comread_seq_mux.vvp#$(BUILD)/cycles/comread_seq_mux_cycles$$cycles.vvp#" \
	    benches/sequencer.spice > $(BUILD)/cycles/sequencer_cycles$$cycles.spice || exit 1; \
	  sed "s#^\.include benches/sequencer\.spice#.include $(BUILD)/cycles/sequencer_cycles$$cycles.spice#" \
	    benches/mux.sp > $(BUILD)/cycles/mux_cycles$$cycles.sp || exit 1; \
	done
	-$(call RECORD,benches/records.toml mux_cycles2 mux_cycles3 --corner $(CORNERS),columns)

# datasheet plots from typical-corner runs
plots: rtl layout netlists
	$(SIGNOFF) sim $(CONFIG) frame --corner tt
	$(SIGNOFF) sim $(CONFIG) colamp_pm --corner tt
	$(SIGNOFF) sim $(CONFIG) buffer_pm --corner tt
	$(SIGNOFF) sim $(CONFIG) mux --corner tt
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	tclsh scripts/plots.tcl
	klayout -b -r scripts/layout_png.py -rd source=$(BUILD)/layout/pixel.gds \
	  -rd target=doc/plots/pixel_layout.png -rd pixels=500
	klayout -b -r scripts/layout_png.py -rd source=$(BUILD)/layout/colamp.gds \
	  -rd target=doc/plots/colamp_layout.png -rd pixels=900

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
