# mk/views.mk -- per-corner Liberty, Verilog behavioural model and datasheet of
# every register-file variant.
#   make views              every variant of spec/variants.tsv (else rf16x16):
#                           Liberty x3, Verilog model, datasheet (+ LEF, mk/lef.mk)
#   make views-<name>       one variant, e.g. make views-rf16x16
#   make views-char-<name>  characterisation, extracted netlist (benches/rf/liberty.tcl):
#                           FORM=full the whole grid, FORM=short the CI point
#   make views-clk-<name>   FORM=full: the minimum period and CLK pulse widths only
#                           (the 'worst' pattern), written into the committed Liberty
#                           files (cells/rf/liberty.tcl -only clk), the model again
#   make views-lib-<name>   views/<name>/<name>_{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib
#                           from the FORM=full characterisation (cells/rf/liberty.tcl)
#   make views-model-<name> views/<name>/<name>.v from the Liberty (cells/rf/verilog.tcl)
#   make views-ds-<name>    the datasheet (FORM=full: datasheets/<name>.md, else under build/)
#   make views-check-<name> OpenSTA reads each Liberty without a warning; the model
#                           against the transistor-level pattern runs; specify = Liberty
#   make views-block-<name> what the views need first, when it is missing: the pattern
#                           files of a new organisation (build/rf/patterns/<words>x<bits>),
#                           the block (layout, kit DRC, LVS, extraction: make rf-signoff
#                           rf-publish), its extracted pattern runs (make rf-ext, short
#                           form: the model check's records) and, for a variant not
#                           listed, its LEF
# A variant that is not in spec/variants.tsv is named by the generator's default name
# (rf<words>x<bits>[m<mux>][d<drive>], e.g. make views-rf16x8 FORM=full): its views come
# from the full form only (the short form re-measures committed views) and land in
# views/<name>/ and build/rf/<name>/datasheet/ (the committed datasheets/ are the listed
# variants').
# The committed Liberty files come from FORM=full; the short form (CI,
# tests/checks/views.list) re-measures one point per corner against them.
# The block must be built first (make rf-publish: extracted netlist).

VIEW_NAMES := $(shell $(TCLSH) cells/rf/variants.tcl names)
VIEW_PARAMS = $(shell $(TCLSH) cells/rf/variants.tcl params -name $(1))
VIEW_CORNERS ?= tt ss ff
# one ngspice thread per run, as many runs as cores
VIEW_JOBS ?= $(shell nproc)
# characterisation items, longest first (benches/rf/liberty.tcl -what)
VIEW_ITEMS := cq ws wh ds dh wes weh rs rh res reh period mpwh mpwl power caps

.PHONY: views
views: $(addprefix views-,$(VIEW_NAMES))

# LEF (another helper's mk/lef.mk, target 'lef'): taken in when that fragment is present.
# >>> LEF: enabled automatically once mk/lef.mk exists in the tree <<<
ifneq ($(wildcard mk/lef.mk),)
views: lef
endif

views-%: views-block-% views-char-% views-lib-% views-model-% views-ds-% views-check-%
	@echo "views $*: done"

# (the variant's organisation and listing, read once per recipe line)
VIEW_ORG = $(shell $(TCLSH) cells/rf/variants.tcl params -name $(1) | awk '{print $$2 "x" $$4}')
views-block-%: $(SPICEINIT)
	@listed=$$($(TCLSH) cells/rf/variants.tcl listed -name $*) || exit 2; \
	if [ "$$listed" = 0 ] && [ "$(FORM)" != full ]; then \
	  echo "views-$*: $* is not in spec/variants.tsv: its views come from the full form only (make views-$* FORM=full)"; exit 2; fi
	@org=$(call VIEW_ORG,$*); if [ ! -d tests/cases/rf/$$org ] && [ ! -f $(BUILD)/rf/patterns/$$org/worst.pat ]; then \
	  mkdir -p $(BUILD)/rf/patterns/$$org && \
	  $(TCLSH) tests/cases/rf/gen_patterns.tcl -words $${org%x*} -bits $${org#*x} -out $(BUILD)/rf/patterns/$$org; fi
	test -f $(BUILD)/rf/$*/ext/$*.spice || $(MAKE) --no-print-directory rf-signoff rf-publish RF_NAME=$* RF=
	test -n "$$(ls $(BUILD)/rf/$*/readwrite_extracted/*/dout_rw_*.txt 2>/dev/null)" || \
	  $(MAKE) --no-print-directory rf-ext RF_NAME=$* RF= FORM=short
	@if [ "$$($(TCLSH) cells/rf/variants.tcl listed -name $*)" = 0 ]; then $(MAKE) --no-print-directory lef-one RF_NAME=$*; fi

# FORM=full: every item at every corner, VIEW_JOBS ngspice runs at a time;
# FORM=short: the CI re-measure (one CLK->DOUT point and one setup/hold per corner)
# ('ref' first, at every corner: the minimum period and pulse widths take their
# CLK->DOUT reference from it)
VIEW_CHAR_ITEM = $(TCLSH) benches/rf/liberty.tcl -params "$(call VIEW_PARAMS,$*)" -corners $$0 -what $$1 \
	    > $(BUILD)/rf/$*/liberty.$$0.$$1.log 2>&1 || { echo "views $*: $$0 $$1 failed, see $(BUILD)/rf/$*/liberty.$$0.$$1.log"; exit 255; }; \
	    times > $(BUILD)/rf/$*/liberty.$$0.$$1.cpu
views-char-%: $(SPICEINIT)
ifeq ($(FORM),full)
	for c in $(VIEW_CORNERS); do echo "$$c ref"; done | xargs -P $(VIEW_JOBS) -L 1 bash -c '$(VIEW_CHAR_ITEM)'
	for c in $(VIEW_CORNERS); do for w in $(VIEW_ITEMS); do echo "$$c $$w"; done; done | \
	  xargs -P $(VIEW_JOBS) -L 1 bash -c '$(TCLSH) benches/rf/liberty.tcl -params "$(call VIEW_PARAMS,$*)" -corners $$0 -what $$1 \
	    > $(BUILD)/rf/$*/liberty.$$0.$$1.log 2>&1 || { echo "views-char $*: $$0 $$1 failed, see $(BUILD)/rf/$*/liberty.$$0.$$1.log"; exit 255; }; \
	    times > $(BUILD)/rf/$*/liberty.$$0.$$1.cpu'
else
	printf '%s\n' $(VIEW_CORNERS) | xargs -P $(VIEW_JOBS) -I{} $(TCLSH) benches/rf/lib_check.tcl -params "$(call VIEW_PARAMS,$*)" -corner {}
endif

views-lib-%:
ifeq ($(FORM),full)
	$(TCLSH) cells/rf/liberty.tcl -params "$(call VIEW_PARAMS,$*)"
else
	@echo "views-lib $*: the committed Liberty comes from FORM=full (make views-$* FORM=full); kept"
endif

views-clk-%: $(SPICEINIT)
	@test "$(FORM)" = full || { echo "views-clk $*: FORM=full only (the Liberty's figures)"; exit 2; }
	for c in $(VIEW_CORNERS); do echo "$$c ref"; done | xargs -P $(VIEW_JOBS) -L 1 bash -c '$(VIEW_CHAR_ITEM)'
	for c in $(VIEW_CORNERS); do for w in mpwl period mpwh; do echo "$$c $$w"; done; done | \
	  xargs -P $(VIEW_JOBS) -L 1 bash -c '$(VIEW_CHAR_ITEM)'
	$(TCLSH) cells/rf/liberty.tcl -params "$(call VIEW_PARAMS,$*)" -only clk
	$(MAKE) --no-print-directory views-model-$*

views-model-%:
	$(TCLSH) cells/rf/verilog.tcl -params "$(call VIEW_PARAMS,$*)"

views-ds-%:
	$(TCLSH) cells/rf/datasheet.tcl -params "$(call VIEW_PARAMS,$*)" \
	  -out $(if $(and $(filter full,$(FORM)),$(filter $*,$(VIEW_NAMES))),datasheets/$*.md,$(BUILD)/rf/$*/datasheet/$*.md)

views-check-%:
	$(TCLSH) tests/cases/views/sta_check.tcl -params "$(call VIEW_PARAMS,$*)"
	$(TCLSH) tests/cases/views/spec_consistency.tcl -params "$(call VIEW_PARAMS,$*)"
	$(TCLSH) benches/rf/model_check.tcl -params "$(call VIEW_PARAMS,$*)"
