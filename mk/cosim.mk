# mk/cosim.mk -- Release 3: the TAF datapath co-simulated, stored
# patterns to tri-level current, bit for bit. Not a spec block: targets only.
#   make cosim            every check of tests/checks/cosim.list: the loader, the
#                         RTL lint, the co-simulation at tt over one wrap of the
#                         counter, its bad parameters and the cases of the
#                         mismatch-signature check (FORM=short, the CI form)
#   make cosim FORM=full  the same with the long form (tt ss ff, two wraps),
#                         then reports/cosim.md
#   make cosim-run        the co-simulation alone (FORM)
#   make cosim-report     reports/cosim.md and its PNG from the runs in build/cosim
# It needs the extracted register file and the extracted slice: made here
# (rf-publish, slice-layout) only when they are missing; in the gate they
# come from the rf16x16 and slice-build checks (after= in the list).
COSIM_VARIANT ?= rf16x16
COSIM_NETS := $(BUILD)/rf/$(COSIM_VARIANT)/ext/$(COSIM_VARIANT).spice $(BUILD)/slice/main/slice_ext_rc.spice
.PHONY: cosim cosim-run cosim-report
# the CPU time of all checks (children included) goes to build/cosim/time_$(FORM).txt
cosim: $(SPICEINIT) $(COSIM_NETS)
	@mkdir -p $(BUILD)/cosim
	@bash -c 'TIMEFORMAT="make cosim FORM=$(FORM): %R s wall, %U s user + %S s sys CPU, all checks of tests/checks/cosim.list"; \
	  time $(TCLSH) tools/run_checks.tcl -lists tests/checks/cosim.list -logdir $(BUILD)/cosim/test' 2> $(BUILD)/cosim/time_$(FORM).txt; \
	  rc=$$?; cat $(BUILD)/cosim/time_$(FORM).txt; exit $$rc
	$(if $(filter full,$(FORM)),$(MAKE) cosim-report)
cosim-run: $(SPICEINIT) $(COSIM_NETS)
	$(TCLSH) benches/cosim/cosim.tcl -variant $(COSIM_VARIANT)
cosim-report:
	$(TCLSH) benches/cosim/report.tcl -variant $(COSIM_VARIANT)
$(BUILD)/rf/rf16x16/ext/rf16x16.spice:
	$(MAKE) rf-publish
$(BUILD)/slice/main/slice_ext_rc.spice:
	$(MAKE) slice-layout
