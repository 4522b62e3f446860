# CETAF -- top-level Makefile.
#   make            generate and sign off every block and register-file variant, their
#                   LEFs, the ORFS client tile and the co-simulation, then the spec report
#   make test       the CI gate (short forms), ends with "N passed, N failed" (RELEASE=1: Release 1 only)
#   make full       long forms (full Monte Carlo, full sweeps) for the datasheets
#   make hand       hand analysis -> reports/hand.md
#   make spec       measured figures against the specification table
#   make check-tools
# the main job is the default goal: mk/common.mk defines a file rule
# ($(SPICEINIT)) that would otherwise become the default
.DEFAULT_GOAL := all
include mk/common.mk

# Blocks of Release 1 that exist: each mk/block-<block>.mk adds itself to BLOCKS
# and defines the target <block>. Other fragments (mk/taf.mk, ...) add targets only.
BLOCKS   :=
include $(sort $(filter-out mk/common.mk,$(wildcard mk/*.mk)))

.PHONY: all test full hand spec check-tools spiceinit clean $(BLOCKS)
all: check-tools spiceinit hand $(BLOCKS)
	$(MAKE) lef
	$(MAKE) tile
	$(MAKE) cosim-run
	$(MAKE) spec SPEC_BLOCKS="$(BLOCKS)"

spiceinit: $(SPICEINIT)

full:
	$(MAKE) all FORM=full

# RELEASE=1: the checks of Release 1 only
RELEASE ?=
test: check-tools spiceinit
	$(TCLSH) tools/run_checks.tcl $(if $(RELEASE),-release $(RELEASE))

hand: spiceinit
	$(TCLSH) hand/hand.tcl -out reports/hand.md

SPEC_BLOCKS ?=
spec:
	$(TCLSH) tools/spec_report.tcl -blocks "$(SPEC_BLOCKS)"

# every tool the gate calls (the tile: openroad, sta, yosys and the ORFS flow in $(FLOW_HOME);
# Icarus' vvp; ImageMagick's convert for the plots)
TOOLS := tclsh ngspice magic netgen klayout xschem verilator iverilog vvp openroad sta yosys convert git
check-tools:
	@ok=1; \
	for t in $(TOOLS); do command -v $$t >/dev/null || { echo "check-tools: missing tool '$$t' (see README, 'Tools')"; ok=0; }; done; \
	test -f $(FLOW_HOME)/Makefile || { echo "check-tools: missing the ORFS flow: no $(FLOW_HOME)/Makefile (FLOW_HOME)"; ok=0; }; \
	for f in $(MODELS)/cornerMOSlv.lib $(MODELS)/sg13g2_moslv_mismatch.lib $(OSDI)/psp103.osdi \
	         $(MAGICRC) $(NETGEN_SETUP) $(DRC_PY) $(PYTHON_EXE); do \
	  test -e $$f || { echo "check-tools: missing kit file '$$f' (is PDK_ROOT=$(PDK_ROOT) right?)"; ok=0; }; done; \
	$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { echo "check-tools: $(PYTHON_EXE) has no klayout module"; ok=0; }; \
	test $$ok = 1 && echo "check-tools: all tools and kit files found (PDK_ROOT=$(PDK_ROOT), PDK=$(PDK))"

clean:
	rm -rf $(BUILD)

# Tag a release: refused while spec/unmet.tsv holds a row.
#   make release VERSION=r2
VERSION ?=
.PHONY: release
release:
	@$(TCLSH) tools/release.tcl -version "$(VERSION)"
