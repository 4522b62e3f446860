# mk/block-rf.mk -- the 1W1R register-file family (issues 5, 13). Every
# variant of spec/variants.tsv is a block of the spec table (R rows) and a
# make target of its own name (make rf16x16, make rf32x8, ...).
#
# The variant: RF_NAME=<listed name> (default rf16x16), or any variant by its
# parameters: make rf RF="words=32 bits=8 mux=2 drive=2" (named error if bad).
#   make rf               layout + kit DRC + Magic DRC + netgen LVS + extraction,
#                         the pattern / clock-to-out / energy / leakage bench in
#                         both views, datasheet (FORM=full: timing too)
#   make rf-layout        Magic layout (the variant's own bitcell), GDS, LVS and C netlists
#   make rf-drc           kit KLayout deck (--antenna --no_density) and Magic DRC: 0 errors
#   make rf-lvs           netgen: unique match, no property errors, all pins
#   make rf-publish       build/gds/<name>.gds, extracted netlist, area_per_bit row
#   make rf-bench VIEW=schematic|extracted CORNER=tt|ss|ff ?RF_PATTERNS="slowreads"? ?RF_LEAK=none?
#                         one readwrite transient (ff also gives the ffh leakage
#                         from a DC operating point of the same state); the
#                         extracted ss and ff runs take the corners pattern and the
#                         standby state of the extracted tt run (run tt first);
#                         RF_PATTERNS / RF_LEAK: the bench's -patterns / -leak
#   make rf-sch / rf-ext  every corner of a view (RF_JOBS at a time; rf-ext in the
#                         short form: tt first, then ss and ff)
#   make rf-timing        minimum clock period, setup and hold of the schematic view (datasheet;
#                         the extracted view's: the Liberty characterisation, mk/views.mk)
#   make rf-datasheet     datasheets/<name>.md (FORM=full) or build/rf/<name>/datasheet/
#   make rf-spec          the spec rows of the variant
#   make rf-family        every listed variant (make rf for each)
#   make rf-patterns      regenerate tests/cases/rf/<words>x<bits>/*.pat
RF_NAMES   := $(shell $(TCLSH) cells/rf/variants.tcl names)
BLOCKS     += $(RF_NAMES)
RF_NAME    ?= rf16x16
RF         ?=
RF_SEL     := $(if $(RF),-rf "$(RF)",-name $(RF_NAME))
RF_PARAMS   = $(shell $(TCLSH) cells/rf/variants.tcl params $(RF_SEL) || echo BAD)
RF_N        = $(shell $(TCLSH) cells/rf/variants.tcl name $(RF_SEL) || echo BAD)
RF_SCH      = $(shell $(TCLSH) cells/rf/variants.tcl schematic $(RF_SEL) || echo BAD)
RF_FLOW     = $(TCLSH) cells/rf/flow.tcl
RF_ENV     := PYTHON_EXE=$(PYTHON_EXE)
RF_JOBS    ?= 2
RF_EXT_CORNERS := tt ss ff
VIEW       ?= schematic
CORNER     ?= tt
# a bad RF= stops here, before anything is written
RF_CHECK    = @$(TCLSH) cells/rf/variants.tcl name $(RF_SEL) >/dev/null

.PHONY: rf rf-layout rf-drc rf-lvs rf-signoff rf-publish rf-bench rf-sch rf-ext rf-timing \
        rf-datasheet rf-png rf-spec rf-family rf-patterns rf-netlist $(RF_NAMES)

$(RF_NAMES):
	$(MAKE) rf RF_NAME=$@ RF=

# FORM=full: the schematic view's timing (rf-timing), then the Liberty
# characterisation of the extracted view (mk/views.mk), whose bisections are
# the extracted view's timing in the datasheet (nothing is simulated twice)
rf: rf-signoff rf-publish rf-sch rf-ext
	$(if $(filter full,$(FORM)),$(MAKE) rf-timing RF_NAME=$(RF_NAME) RF='$(RF)')
	$(if $(filter full,$(FORM)),$(MAKE) views-char-$(RF_N) views-lib-$(RF_N) views-model-$(RF_N))
	$(MAKE) rf-datasheet RF_NAME=$(RF_NAME) RF='$(RF)'

rf-family:
	@set -e; for n in $(RF_NAMES); do $(MAKE) rf RF_NAME=$$n RF=; done

rf-netlist: $(SPICEINIT)
	$(RF_CHECK)
	$(TCLSH) cells/rf/netlist.tcl $(BUILD)/rf/$(RF_N)/$(RF_N)_sch.spice $(RF_PARAMS)

rf-layout: $(SPICEINIT)
	$(RF_CHECK)
	$(RF_FLOW) layout -params "$(RF_PARAMS)"

rf-drc: rf-layout
	$(RF_ENV) $(RF_FLOW) drc -params "$(RF_PARAMS)"

rf-lvs: rf-layout
	$(RF_FLOW) lvs -params "$(RF_PARAMS)"

rf-signoff: rf-drc rf-lvs

rf-publish: rf-lvs
	$(RF_FLOW) publish -params "$(RF_PARAMS)"
	$(RF_ENV) $(RF_FLOW) png -params "$(RF_PARAMS)"

# one transient: the measurement file of one view and corner
RF_PATTERNS ?=
RF_LEAK     ?= auto
rf-bench: $(SPICEINIT)
	$(RF_CHECK)
	$(TCLSH) benches/rf/readwrite.tcl -params "$(RF_PARAMS)" -view $(VIEW) -corners $(CORNER) \
	  -patterns "$(RF_PATTERNS)" -leak $(RF_LEAK) \
	  -tag readwrite_$(VIEW)/$(CORNER) -out $(MEAS)/$(RF_N).readwrite.$(VIEW).$(CORNER).tsv

rf-sch: $(SPICEINIT)
	$(RF_CHECK)
	rm -f $(MEAS)/$(RF_N).readwrite.schematic*.tsv
	printf '%s\n' $(RF_SCH) | xargs -P $(RF_JOBS) -I{} $(MAKE) -s rf-bench RF_NAME=$(RF_NAME) RF='$(RF)' VIEW=schematic CORNER={}

# short form: tt first, the ss and ff runs (the corners pattern) take their
# standby leakage from the state the tt run of the whole pattern leaves; the
# full form runs every pattern at every corner, the three side by side
RF_EXT_FIRST = $(if $(filter full,$(FORM)),,tt)
rf-ext: rf-publish
	rm -f $(MEAS)/$(RF_N).readwrite.extracted*.tsv
	$(if $(RF_EXT_FIRST),$(MAKE) -s rf-bench RF_NAME=$(RF_NAME) RF='$(RF)' VIEW=extracted CORNER=$(RF_EXT_FIRST))
	printf '%s\n' $(filter-out $(RF_EXT_FIRST),$(RF_EXT_CORNERS)) | xargs -P $(RF_JOBS) -I{} $(MAKE) -s rf-bench RF_NAME=$(RF_NAME) RF='$(RF)' VIEW=extracted CORNER={}

# the schematic view at the variant's schematic corners, one process per
# corner, RF_JOBS at a time (the extracted view: the Liberty characterisation)
rf-timing: $(SPICEINIT)
	$(RF_CHECK)
	printf '%s\n' $(RF_SCH) | xargs -P $(RF_JOBS) -I{} $(TCLSH) benches/rf/timing.tcl -params "$(RF_PARAMS)" -view schematic -corners {}

# the committed datasheet comes from the full form; a short-form run (CI)
# writes it under build/ instead of overwriting it
rf-datasheet:
	$(RF_CHECK)
	$(TCLSH) cells/rf/datasheet.tcl -params "$(RF_PARAMS)" \
	  -out $(if $(filter full,$(FORM)),datasheets/$(RF_N).md,$(BUILD)/rf/$(RF_N)/datasheet/$(RF_N).md)

rf-png:
	$(RF_ENV) $(RF_FLOW) png -params "$(RF_PARAMS)"

rf-spec:
	$(MAKE) spec SPEC_BLOCKS=$(RF_N)

rf-patterns:
	@set -e; for n in $(RF_NAMES); do \
	  p="$$($(TCLSH) cells/rf/variants.tcl params -name $$n)"; \
	  w=$$(echo $$p | awk '{print $$2}'); b=$$(echo $$p | awk '{print $$4}'); \
	  $(TCLSH) tests/cases/rf/gen_patterns.tcl -words $$w -bits $$b; done

