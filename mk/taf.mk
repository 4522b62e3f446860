# mk/taf.mk -- TAF patterns, NTF modes, the counter / muxes /
# modulator RTL. Not a spec block (no BLOCKS entry): targets only.
#   make taf            all checks of tests/checks/taf.list (FORM=short|full)
#   make taf-full       the same with the long forms
#   make taf-patterns   regenerate the committed files in tests/cases/taf/
#   make taf-report     rerun the benches, write reports/taf.md and its PNGs
.PHONY: taf taf-full taf-patterns taf-report

taf: $(SPICEINIT)
	$(TCLSH) tools/run_checks.tcl -lists tests/checks/taf.list

taf-full:
	$(MAKE) taf FORM=full

taf-patterns:
	$(TCLSH) taf/patterns.tcl -write

taf-report: $(SPICEINIT)
	$(TCLSH) taf/report.tcl
