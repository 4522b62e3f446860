# mk/tile.mk -- the real client: a small tile on the ORFS ihp-sg13g2 platform
# with two register-file macros (one per TAF channel), Verilog to GDS, then its checks.
#   make tile                  TILE_RF="rf16x16 rf32x8m2" (the default: tile/tile.tcl -step names; one or
#                              two variants with views): LEFs (make lef-one), then tile-run: ORFS flow,
#                              OpenROAD checks (each macro fixed, every macro signal pin on a track,
#                              connected to the other end and routed, PDN on the macros' power pins,
#                              STA slow/fast), the macro placer's warnings, DRT violations, kit
#                              KLayout DRC (--antenna --no_density), netgen LVS with the macros at
#                              transistor level; prints the figures and one line
#                              "tile check FAIL <criterion>: ..." per failed item
#   make tile-rtl              RTL bench of the client logic (Icarus, behavioural macro); one line
#                              "tile-rtl FAIL <criterion>: ..." per failed pattern
# The floor-plan criteria alone (and the macros' liberty and macro-timing criteria on the floor plan), on a floor plan of the same flow (no routing):
# tests/cases/tile/floorplan.tcl.
# Liberty: views/<name>/<name>_{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib (SPICE-
# characterised, mk/views.mk); a variant without them is refused.
TILE_RF   ?= $(shell $(TCLSH) tile/tile.tcl -step names)
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
TILE_ENV  := PYTHON_EXE=$(PYTHON_EXE)

.PHONY: tile tile-run tile-rtl
tile:
	for n in $(TILE_RF); do $(MAKE) --no-print-directory lef-one RF_NAME=$$n || exit 1; done
	$(MAKE) --no-print-directory tile-run

# the flow and its checks alone, on the LEF and layout already built (the gate: after the
# lef check, which writes them; so that no two checks write one file)
tile-run:
	$(TILE_ENV) $(TCLSH) tile/tile.tcl -name "$(TILE_RF)"

tile-rtl:
	$(TCLSH) tile/rtl_check.tcl -name "$(TILE_RF)"
