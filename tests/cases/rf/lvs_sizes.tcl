# tests/cases/rf/lvs_sizes.tcl -- the block LVS compares device sizes: the
# register file as laid out (build/rf/<name>/layout, from 'make rf16x16')
# against a schematic whose read stack is halved (the planted fault's sizes)
# must FAIL on netgen property errors, and against its own schematic pass.
# (netgen 1.5.321 says "match uniquely with property errors"; the rf flow
# passed that until issue 12.) Works in build/rf/<name>/lvs_sizes/.
#   tclsh tests/cases/rf/lvs_sizes.tcl ?-params {name value ...}?
source [file join [file dirname [file normalize [info script]]] .. .. .. cells rf netlist.tcl]
set o [dict create -params {}]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "lvs_sizes: unknown option '$k' (-params)"; exit 2 }
    dict set o $k $v
}
set params [dict get $o -params]
set p [rf::params {*}$params]
set n [dict get $p name]
set lay [file join $::cetaf_root build rf $n layout $n.lvs.spice]
if {![file exists $lay]} {
    # not built yet (a runner without 'after='): lay it out here, in this
    # check's own folder, with its own bitcell master
    set own [file join $::cetaf_root build rf $n lvs_sizes layout]
    puts "lvs_sizes: $lay missing, laying $n out in $own"
    if {[catch {
        exec tclsh [file join $::cetaf_root cells bitcell flow.tcl] layout -dir [file join $own bitcell] 2>@1
        exec tclsh [file join $::cetaf_root cells rf flow.tcl] layout -params $params -dir $own -bitcell [file join $own bitcell] 2>@1
    } err]} { puts stderr "lvs_sizes: layout failed: $err"; exit 2 }
    set lay [file join $own $n.lvs.spice]
}
set cp [bitcell::params {*}[dict get $p cell]]
set cell [dict get $p cell]
foreach k {rg_w ra_w} { dict set cell $k [format %g [expr {[dict get $cp $k] / 2.0}]] }
set bad 0
foreach {tag prm want} [list own $params pass halved [dict merge $params [dict create cell $cell]] fail] {
    set dir [file join $::cetaf_root build rf $n lvs_sizes $tag]
    file delete -force $dir
    file mkdir $dir
    file copy $lay $dir
    rf::netlist [file join $dir sch.spice] {*}$prm
    set rc [catch {exec tclsh [file join $::cetaf_root cells rf flow.tcl] lvs -params $prm -dir $dir 2>@1} out]
    set got [expr {$rc ? "fail" : "pass"}]
    puts "lvs_sizes: $n layout vs schematic with [expr {$tag eq "own" ? "its own sizes" : "read stack [dict get $cell rg_w] um"}]: $got (want $want)"
    if {$got ne $want || ($want eq "fail" && ![regexp {property errors} $out])} { puts $out; set bad 1 }
}
if {$bad} { puts "rf-lvs-sizes: FAIL"; exit 1 }
puts "rf-lvs-sizes: pass"
