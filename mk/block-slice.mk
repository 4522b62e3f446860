# mk/block-slice.mk -- the DAC slice: generate, sign off, extract,
# run every bench in both views. `make slice` does all of it.
#   slice-netlist  schematic netlist            build/slice/main/slice.spice
#   slice-layout   Magic layout, Magic DRC, extraction (C)  build/gds/slice.gds
#   slice-drc      the kit's KLayout deck (--antenna --no_density), 0 errors
#   slice-lvs      netgen LVS (unique match, pins, no property errors)
#   slice-rulecheck  our own guard-ring / dummy check
#   slice-sch / slice-ext   all benches, schematic / extracted view
#   slice-rc       the current bench on the C-only and the R+C extracted netlists
#                  (reports/slice_rc.md: why the static benches use C only)
#   slice-datasheet         datasheets/slice.md + PNGs (FORM=full; short form: under build/slice/datasheet/)
#   the planted test bugs are patches applied to a copy by the test runner (docs/conventions.md)
BLOCKS += slice

SLICE_DIR  := $(BUILD)/slice/main
SLICE_FLOW := $(TCLSH) cells/slice/flow.tcl
SLICE_SRC  := $(wildcard cells/slice/*.tcl cells/slice/*.py) tools/magic_util.tcl
SLICE_ENV  := PYTHON_EXE=$(PYTHON_EXE)

.PHONY: slice-netlist slice-layout slice-drc slice-lvs slice-rulecheck slice-sch slice-ext \
        slice-datasheet slice-signoff slice-rc

# the R check (slice-rc, ~1.5 min of CPU) runs in every form (it was full form only)
slice: slice-signoff slice-sch slice-ext slice-rc slice-datasheet

slice-signoff: slice-drc slice-lvs slice-rulecheck

# written when missing or older than the generator: a later target (slice-layout) does
# not write it again (one writer per file in the gate)
slice-netlist: $(SLICE_DIR)/slice.spice
$(SLICE_DIR)/slice.spice: $(SPICEINIT) $(SLICE_SRC)
	$(SLICE_FLOW) netlist -dir $(SLICE_DIR)

slice-layout: slice-netlist
	$(SLICE_FLOW) layout -dir $(SLICE_DIR)
	@mkdir -p $(BUILD)/gds && cp $(SLICE_DIR)/slice.gds $(BUILD)/gds/slice.gds && echo "wrote $(BUILD)/gds/slice.gds"

slice-drc: slice-layout
	$(SLICE_ENV) $(SLICE_FLOW) drc -dir $(SLICE_DIR)

slice-lvs: slice-layout
	$(SLICE_FLOW) lvs -dir $(SLICE_DIR)

slice-rulecheck: slice-layout
	$(SLICE_ENV) $(SLICE_FLOW) rulecheck -dir $(SLICE_DIR)

slice-sch: slice-netlist
	$(TCLSH) benches/slice/all.tcl -view schematic

slice-ext: slice-lvs
	$(TCLSH) benches/slice/all.tcl -view extracted

# reports/slice_rc.md from the full form; the short form writes under build/
slice-rc: slice-lvs
	$(TCLSH) benches/slice/rc.tcl $(if $(filter full,$(FORM)),,-out $(BUILD)/slice/rc/slice_rc.md)

# the committed datasheet comes from the full form; a short-form run (CI) writes
# its datasheet under build/ instead of overwriting it
SLICE_DS := $(if $(filter full,$(FORM)),datasheets/slice.md,$(BUILD)/slice/datasheet/slice.md)
slice-datasheet:
	$(SLICE_ENV) $(TCLSH) cells/slice/datasheet.tcl -out $(SLICE_DS)
