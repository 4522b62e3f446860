# tests/cases/bitcell/default_geom.tcl -- the signed-off rf_bitcell keeps its
# geometry: every shape, label and pin of bitcell::geom at the default sizes
# is compared with tests/cases/bitcell/rf_bitcell_default.geom (written from
# the cell as signed off, before the dog-bone read stack of issue 12 was
# added; the GDS of both was compared with a KLayout XOR: 0 differences).
#   tclsh tests/cases/bitcell/default_geom.tcl ?-write?
# A narrower read stack (rg_w = ra_w = 0.15, the planted fault) must differ:
# the comparison is shown to be able to fail.
source [file join [file dirname [file normalize [info script]]] .. .. .. cells bitcell layout.tcl]
set ref [file join [file dirname [file normalize [info script]]] rf_bitcell_default.geom]
proc dump {args} {
    set g [bitcell::geom {*}$args]
    set t "w [dict get $g w] h [dict get $g h]\n"
    foreach s [dict get $g shapes] { append t "$s\n" }
    foreach l [dict get $g labels] { append t "label $l\n" }
    dict for {k v} [dict get $g pins] { append t "pin $k $v\n" }
    return $t
}
set now [dump]
if {[lindex $argv 0] eq "-write"} {
    set f [open $ref w]; puts -nonewline $f $now; close $f
    puts "wrote $ref"; exit 0
}
set f [open $ref]; set want [read $f]; close $f
set bad 0
if {$now ne $want} { puts "default rf_bitcell geometry differs from $ref"; set bad 1 } else {
    puts "default rf_bitcell: [llength [split [string trim $now] \n]] shapes/labels/pins identical to the signed-off cell"
}
if {[dump rg_w 0.15 ra_w 0.15] eq $want} { puts "the comparison cannot fail: the halved read stack gives the same geometry"; set bad 1 }
if {$bad} { puts "bitcell-default-geom: FAIL"; exit 1 }
puts "bitcell-default-geom: pass"
