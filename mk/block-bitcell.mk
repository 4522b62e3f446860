# mk/block-bitcell.mk -- issue 4: 8T register-file bitcell.
#   make bitcell              layout + DRC + LVS (cell and 4x4), extraction, all
#                             benches in both views, Monte Carlo; FORM=full also
#                             regenerates reports/bitcell.md and its PNGs
#   make bitcell-layout       Magic layout, GDS (build/gds/bitcell*.gds), extraction
#   make bitcell-signoff      layout + kit DRC + netgen LVS
#   make bitcell-sch          benches, schematic view
#   make bitcell-extracted    benches, extracted view
#   make bitcell-mc           fixed-seed Monte Carlo (schematic)
#   make bitcell-report       reports/bitcell.md + PNGs from the figures in build/
#   make bitcell-variant      other sizes: layout, DRC, LVS (the gate then compares that layout
#                             with the default sizes: tests/cases/bitcell/variant_wrong_sizes.sh)
#   the planted test bugs are patches applied to a copy by the test runner (docs/conventions.md)
BLOCKS += bitcell

BITCELL_BENCHES := hold_snm write_margin read read_disturb leakage

.PHONY: bitcell bitcell-layout bitcell-signoff bitcell-sch bitcell-extracted \
        bitcell-mc bitcell-report

bitcell: bitcell-signoff bitcell-sch bitcell-extracted bitcell-mc
	$(if $(filter full,$(FORM)),$(MAKE) bitcell-report)

bitcell-layout: $(SPICEINIT)
	$(TCLSH) cells/bitcell/flow.tcl layout
	$(TCLSH) cells/bitcell/flow.tcl publish

bitcell-signoff: bitcell-layout
	$(TCLSH) cells/bitcell/flow.tcl drc
	$(TCLSH) cells/bitcell/flow.tcl lvs

bitcell-sch: $(SPICEINIT)
	@set -e; for b in $(BITCELL_BENCHES); do $(TCLSH) benches/bitcell/$$b.tcl -view schematic; done

bitcell-extracted: bitcell-layout
	@set -e; for b in $(BITCELL_BENCHES); do $(TCLSH) benches/bitcell/$$b.tcl -view extracted; done

bitcell-mc: $(SPICEINIT)
	$(TCLSH) benches/bitcell/mc.tcl

bitcell-report:
	$(TCLSH) benches/bitcell/report.tcl

# Generator robustness: a second set of sizes is drawn and signed off (DRC + LVS).
BITCELL_VARIANT := pd_w 0.6 ax_w 0.6 pu_l 0.18 pd_l 0.18 rg_w 0.4 ra_w 0.4 ra_l 0.2
.PHONY: bitcell-variant
bitcell-variant: $(SPICEINIT)
	$(TCLSH) cells/bitcell/flow.tcl layout -dir $(BUILD)/bitcell/variant -params "$(BITCELL_VARIANT)"
	$(TCLSH) cells/bitcell/flow.tcl drc -dir $(BUILD)/bitcell/variant -params "$(BITCELL_VARIANT)"
	$(TCLSH) cells/bitcell/flow.tcl lvs -dir $(BUILD)/bitcell/variant -params "$(BITCELL_VARIANT)"
