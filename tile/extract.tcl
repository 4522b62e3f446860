# tile/extract.tcl -- Magic: the tile's final GDS to an LVS netlist (run by
# tile/tile.tcl). Environment: TILE_GDS, TILE_TOP, TILE_DIR (work folder).
# Writes TILE_DIR/<top>.spice (hierarchical: standard cells and the macro as
# subcircuits, transistors as the kit's subcircuit calls).
proc main {} {
    set dir $::env(TILE_DIR)
    cd $dir
    foreach f [glob -nocomplain *.ext *.mag] { file delete $f }
    gds readonly true
    gds flatten false
    gds read $::env(TILE_GDS)
    load $::env(TILE_TOP)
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
