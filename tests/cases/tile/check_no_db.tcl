# tests/cases/tile/check_no_db.tcl -- the tile's OpenROAD checks cannot pass on a database
# that is not there: tile::openroad_check (tile/tile.tcl) runs tcheck::floorplan of
# tile/check.tcl on build/tile/check_no_db/absent.odb and must return a failure line
# "tile check FAIL openroad: ..." (OpenROAD's read_db refuses the file).
#   tclsh tests/cases/tile/check_no_db.tcl
# Prints the failure lines and exits 1 (as a failed check does); exit 0 only if the
# checks passed, which the gate line expects never to happen.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source [file join $root tile tile.tcl]
set d [file join $root build tile check_no_db]
file delete -force $d
file mkdir $d
set oenv [list TILE_DB=[file join $d absent.odb] TILE_MACRO_INST=u_rf TILE_OUT=[file join $d check.tsv]]
lassign [tile::openroad_check $d floorplan tcheck::floorplan $oenv] fails F
foreach m $fails { puts $m }
if {[llength $fails]} { puts "check_no_db: [llength $fails] failure(s)"; exit 1 }
puts "check_no_db: the checks passed on a database that is not there"
