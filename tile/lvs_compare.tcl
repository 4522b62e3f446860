# tile/lvs_compare.tcl -- the tile's LVS comparison (tile::lvs_compare in tile.tcl, the
# same code the tile's check runs after extraction) on the netlists in a folder:
# taf_rf_tile.spice (extracted), stdcell_x.cdl, macros_sch.spice, tile_sch.cdl.
#   tclsh tile/lvs_compare.tcl DIR     exit 0 on a match, 1 on a mismatch (reason printed)
source [file join [file dirname [file normalize [info script]]] tile.tcl]
if {[llength $argv] != 1} { puts stderr "usage: lvs_compare.tcl DIR"; exit 2 }
lassign $argv dir
lassign [tile::lvs_compare [file normalize $dir]] verdict why
puts "tile lvs: $verdict: $why"
exit [expr {$verdict eq "match" ? 0 : 1}]
