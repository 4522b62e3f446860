# mk/block-rf16x16.mk -- issue 5: the 16x16 1W1R register file on the 8T cell.
#   make rf16x16          layout + Magic/KLayout DRC + netgen LVS + extraction,
#                         pattern / clock-to-out / energy / leakage bench in both
#                         views at tt ss ff, datasheet (FORM=full also runs the
#                         timing characterisation and every pattern)
#   make rf-netlist       schematic netlist          build/rf/rf16x16/rf16x16_sch.spice
#   make rf-layout        Magic layout, GDS, LVS and C netlists (needs bitcell-layout)
#   make rf-drc           kit KLayout deck (--antenna --no_density) and Magic DRC: 0 errors
#   make rf-lvs           netgen: unique match, no property errors, all pins
#   make rf-publish       build/gds/rf16x16.gds, extracted netlist, area_per_bit row
#   make rf-sch / rf-ext  readwrite bench, schematic / extracted view
#   make rf-timing        minimum clock period, setup and hold (datasheet)
#   make rf-datasheet     datasheets/rf16x16.md (+ rf16x16.png)
#   make rf-patterns      regenerate tests/cases/rf/16x16/*.pat
#   make rf-fault-read-stack   issue 6 planted fault (read-stack nmos width halved)
BLOCKS += rf16x16

RF_FLOW    := $(TCLSH) cells/rf/flow.tcl
RF_ENV     := PYTHON_EXE=$(PYTHON_EXE)
# tt ss ff for the pattern test and clock-to-out, ffh (hot fast) for the
# worst leakage (spec row R3); one ngspice run per corner, RF_JOBS at a time
RF_CORNERS ?= tt ss ff ffh
RF_JOBS    ?= 2
RF_RW      = printf '%s\n' $(RF_CORNERS) | xargs -P $(RF_JOBS) -I{} $(TCLSH) benches/rf/readwrite.tcl \
             -view $(1) -corners {} -tag readwrite_$(1)/{} -out $(MEAS)/rf16x16.readwrite.$(1).{}.tsv

.PHONY: rf16x16 rf-netlist rf-layout rf-drc rf-lvs rf-signoff rf-publish rf-sch rf-ext \
        rf-timing rf-datasheet rf-png rf-patterns rf-fault-read-stack

rf16x16: rf-signoff rf-publish rf-sch rf-ext
	$(if $(filter full,$(FORM)),$(MAKE) rf-timing)
	$(MAKE) rf-datasheet

rf-netlist: $(SPICEINIT)
	$(TCLSH) cells/rf/netlist.tcl $(BUILD)/rf/rf16x16/rf16x16_sch.spice

rf-layout: $(SPICEINIT) bitcell-layout
	$(RF_FLOW) layout

rf-drc: rf-layout
	$(RF_ENV) $(RF_FLOW) drc

rf-lvs: rf-layout
	$(RF_FLOW) lvs

rf-signoff: rf-drc rf-lvs

rf-publish: rf-lvs
	$(RF_FLOW) publish
	$(RF_ENV) $(RF_FLOW) png

rf-sch: $(SPICEINIT)
	rm -f $(MEAS)/rf16x16.readwrite.schematic*.tsv
	$(call RF_RW,schematic)

rf-ext: rf-publish
	rm -f $(MEAS)/rf16x16.readwrite.extracted*.tsv
	$(call RF_RW,extracted)

# one process per view and corner, RF_JOBS at a time
rf-timing: $(SPICEINIT)
	printf '%s\n' schematic,tt schematic,ss schematic,ff extracted,tt extracted,ss extracted,ff | \
	  xargs -P $(RF_JOBS) -I{} sh -c 'v=$${1%,*}; c=$${1#*,}; $(TCLSH) benches/rf/timing.tcl -view $$v -corners $$c' - {}

# the committed datasheet comes from the full form; a short-form run (CI)
# writes it under build/ instead of overwriting it
RF_DS := $(if $(filter full,$(FORM)),datasheets/rf16x16.md,$(BUILD)/rf/rf16x16/datasheet/rf16x16.md)
rf-datasheet:
	$(TCLSH) cells/rf/datasheet.tcl -out $(RF_DS)

rf-png: rf-layout
	$(RF_ENV) $(RF_FLOW) png

rf-patterns:
	$(TCLSH) tests/cases/rf/gen_patterns.tcl -words 16 -bits 16

rf-fault-read-stack: $(SPICEINIT)
	$(TCLSH) benches/rf/fault_read_stack.tcl
