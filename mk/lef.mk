# mk/lef.mk -- LEF view of every register-file variant.
#   make lef                   views/<name>/<name>.lef of every variant of spec/variants.tsv
#                              (rf16x16 while that file does not exist), each checked
#   make lef-one RF_NAME=name  one variant: layout if stale, LEF, LEF-vs-GDS check, OpenROAD read
# The tile that uses the LEF (the real client) is mk/tile.mk.
RF_NAME    ?= rf16x16
LEF_FLOW   := PYTHON_EXE=$(PYTHON_EXE) $(TCLSH) cells/rf/lef_flow.tcl
LEF_NAMES   = $(shell $(TCLSH) cells/rf/lef_flow.tcl -list)

.PHONY: lef lef-one
lef: $(SPICEINIT)
	@bad=""; for v in $(LEF_NAMES); do $(MAKE) --no-print-directory lef-one RF_NAME=$$v || bad="$$bad $$v"; done; \
	if [ -n "$$bad" ]; then echo "lef: FAILED for:$$bad"; exit 1; fi; echo "lef: all variants done ($(LEF_NAMES))"

# the layout (with the variant's own cell) is built when it is missing or stale
lef-one: $(SPICEINIT)
	$(LEF_FLOW) -name $(RF_NAME)
