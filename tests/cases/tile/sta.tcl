# tests/cases/tile/sta.tcl -- the tile's timing criteria alone (tile/check.tcl, tcheck::sta:
# liberty, setup, hold, macro-timing) in OpenROAD's OpenSTA, on the final database, SDC and
# parasitics of a tile already routed (the gate's, by default), with the Liberty files of the
# views of THIS tree (a planted fault in a committed Liberty file is read from the copy that
# holds it). No flow is run; the routed tile is read, never written.
#   tclsh tests/cases/tile/sta.tcl ?-from DIR? ?-tag T? ?-drop "name ..."? ?-sdc FILE?
# -from  the routed tile's folder (default: $GATE_BUILD/tile/<key> when GATE_BUILD is set,
#        else build/tile/<key>; <key> from tile::names): its info.tcl (the macros' variants
#        and instances) and orfs/results/.../6_final.{odb,sdc,spef}
# -tag   the output folder build/tile/sta_<tag> (default: real)
# -drop  Liberty files left out: "name" (a variant's, at every corner: the macro's Liberty is
#        not linked, the case tile-sta-nolib) or "name:corner" (at that corner only: the
#        case tile-sta-nolib-fast)
# -sdc   a file of SDC lines read after the tile's own SDC: e.g. one that leaves a macro pin
#        untimed (the case tile-sta-unconstrained)
# Prints every "tile check FAIL <criterion>: ..." line, the figures and the verdict line
# "tile sta <key>: PASS" or "tile sta <key>: FAIL (...)"; exit 1 on a failure.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source [file join $root tile tile.tcl]

set o [dict create -from "" -tag real -drop "" -sdc ""]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts "tile sta: unknown option '$k' (allowed: [join [dict keys $o] {, }])"; exit 2 }
    dict set o $k $v
}
if {![regexp {^[a-z0-9_]+$} [dict get $o -tag]]} { puts "tile sta: -tag '[dict get $o -tag]' (a-z, 0-9, _)"; exit 2 }
set key [tile::key $tile::names]
set from [dict get $o -from]
if {$from eq ""} {
    set gb [expr {[info exists ::env(GATE_BUILD)] ? $::env(GATE_BUILD) : [file join $root build]}]
    set from [file join $gb tile $key]
}
set from [file normalize $from]
if {![file exists [file join $from info.tcl]]} { puts "tile sta $key: FAIL (no routed tile in $from: info.tcl missing)"; exit 1 }
source [file join $from info.tcl]
set key [dict get $info name]
set res [file join $from orfs results ihp-sg13g2 [dict get $info nick] base]
foreach f {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $res $f]]} { puts "tile sta $key: FAIL (no routed tile in $from: $f missing)"; exit 1 }
}
set d [file join $root build tile sta_[dict get $o -tag]]
file delete -force $d
file mkdir $d
# the SDC: the tile's own, and the -sdc file's lines after it
set sdc [file join $res 6_final.sdc]
if {[dict get $o -sdc] ne ""} {
    set add [file join $root [dict get $o -sdc]]
    if {![file exists $add]} { puts "tile sta $key: FAIL (the SDC file $add is not there)"; exit 1 }
    set sdc [file join $d tile.sdc]
    set f [open $sdc w]; puts $f [tile::readfile [file join $res 6_final.sdc]]; puts $f [tile::readfile $add]; close $f
}
# the Liberty files: the platform's standard cells and each macro's views of this tree
set plat [file join $tile::flow platforms ihp-sg13g2]
set libs [dict create slow [file join $plat lib sg13g2_stdcell_slow_1p08V_125C.lib] fast [file join $plat lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
foreach d1 [dict get $o -drop] {
    lassign [split $d1 :] n c
    if {$n ni [dict get $info names] || $c ni {"" slow fast}} { puts "tile sta: -drop '$d1': name or name:corner (names [dict get $info names], corners slow fast)"; exit 2 }
}
foreach n [dict get $info names] {
    foreach c {slow fast} {
        if {$n in [dict get $o -drop] || "$n:$c" in [dict get $o -drop]} { puts "tile sta $key: the $c Liberty of $n left out (-drop)"; continue }
        set f [file join $root views $n ${n}_[dict get $tile::lcorner $c].lib]
        if {![file exists $f]} { puts "tile sta $key: FAIL (the Liberty file $f is not there)"; exit 1 }
        dict lappend libs $c $f
    }
}
set insts [tile::all [dict get $info macros] inst]
set oenv [list TILE_DB=[file join $res 6_final.odb] TILE_SDC=$sdc TILE_SPEF=[file join $res 6_final.spef] \
    "TILE_LIBS_SLOW=[dict get $libs slow]" "TILE_LIBS_FAST=[dict get $libs fast]" \
    "TILE_MACRO_INST=$insts" TILE_OUT=[file join $d check.tsv] PLATFORM_DIR=$plat]
lassign [tile::openroad_check $d sta tcheck::sta $oenv] fails F
dict for {k v} $F { puts [format "  %-34s %s" $k $v] }
foreach m $fails { puts $m }
if {[llength $fails]} {
    puts "tile sta $key: FAIL ([llength $fails] failed; log [file join $d check_sta.log])"
    exit 1
}
puts "tile sta $key: PASS (liberty, setup, hold, macro-timing at slow and fast; routed tile of $from)"
