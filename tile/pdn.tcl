# tile/pdn.tcl -- PDN of the tile (PDN_TCL of the generated config): the
# platform's grid (Metal1 follow-pins, TopMetal1/TopMetal2 stripes and ring)
# plus a grid over the register-file macro. The macro's power pins are Metal4
# stripes at its left and right edges (views/<name>/<name>.lef); horizontal
# Metal5 stripes over the macro tie them together and to the TopMetal1 stripes.
# Environment: TILE_MACRO (the macro's master name), TILE_M5_PITCH (um).
source $::env(PLATFORM_DIR)/pdn.tcl

set macro $::env(TILE_MACRO)
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect

define_pdn_grid -macro -name macro_grid -cells $macro -voltage_domains {CORE} -grid_over_boundary \
    -halo {0 0 0 0}
add_pdn_stripe -grid macro_grid -layer {Metal5} -width {1.20} -spacing {1.20} \
    -pitch $::env(TILE_M5_PITCH) -offset {6.0}
add_pdn_connect -grid macro_grid -layers {Metal4 Metal5}
add_pdn_connect -grid macro_grid -layers {Metal5 TopMetal1}
