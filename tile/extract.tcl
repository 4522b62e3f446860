# tile/extract.tcl -- Magic: the tile's final GDS to an LVS netlist (run by
# tile/tile.tcl). Environment: TILE_GDS, TILE_TOP, TILE_DIR (work folder), TILE_SCH
# (the schematic netlist of the top cell, tile_sch.cdl).
# Writes TILE_DIR/<top>.spice (hierarchical: standard cells and the macro as
# subcircuits, transistors as the kit's subcircuit calls). A GDS holds no pin order:
# the top cell's ports are numbered in the order of TILE_SCH's .subckt line (Magic's
# readspice), as a cell drawn in Magic numbers its own; the LVS compares that order
# with the schematic's (so::pin_order, tools/signoff.tcl), which catches a schematic
# whose ports change after the extraction, not anything in the layout itself.
proc main {} {
    set dir $::env(TILE_DIR)
    cd $dir
    foreach f [glob -nocomplain *.ext *.mag] { file delete $f }
    gds readonly true
    gds flatten false
    gds read $::env(TILE_GDS)
    load $::env(TILE_TOP)
    if {![file exists $::env(TILE_SCH)]} { error "schematic netlist $::env(TILE_SCH) missing" }
    readspice $::env(TILE_SCH)
    select top cell
    extract style ngspice()
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $::env(TILE_TOP).spice
}
if {[catch main err]} { puts stderr "extract: $err"; exit 1 }
quit -noprompt
