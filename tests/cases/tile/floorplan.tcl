# tests/cases/tile/floorplan.tcl -- the tile's floor-plan criteria on a floor plan made by
# the tile's own flow, without routing it (the planted faults tile_pin_offgrid,
# tile_open_pin and tile_undriven_din of tests/faults/ run it in their copy of the tree):
#   1. the layouts of the tile's variants (tclsh cells/rf/flow.tcl layout, the variant's
#      parameters), which the tile's configuration requires;
#   2. tile::config (config.mk, SDC, the committed LEF and Liberty views), the ORFS make
#      target synth, tile::floorplan (die from the synthesised area, each macro origin on
#      its pin grid), the ORFS make target floorplan (macro placement by the tile's
#      macro_place.tcl, tapcells, PDN): build/tile/<key>/orfs/.../2_floorplan.odb;
#   3. tile/check.tcl's tcheck::floorplan in OpenROAD on that database (placed, pin-grid,
#      connected, supply: the procedures the final check runs), then in the same run the
#      final check's liberty and macro-timing criteria (tcheck::read_libs, tcheck::liberty,
#      the floor plan's SDC 2_floorplan.sdc, tcheck::macro_timing at the slow and fast
#      corners: STA without parasitics, ideal clocks), and the macro placer's warnings
#      (tile::mpl_fails). The macro-timing criterion sees a macro input that synthesis tied
#      to a constant (no timed path ends at the pin), which the connected criterion passes:
#      the tie cell is a driver (planted fault tile_undriven_din).
# Routing, the standard cells' setup and hold criteria, DRC and LVS are not run. It writes
# build/rf/<name>/layout and build/tile/<key>/ as make tile does, so it is meant for a copy
# of the tree.
#   tclsh tests/cases/tile/floorplan.tcl ?"name ?name?"?    (default: tile::names)
# Prints every "tile check FAIL <criterion>: ..." line, the figures and the verdict line
# "tile floor plan <key>: PASS" or "tile floor plan <key>: FAIL (...)"; exit 1 on a failure.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source [file join $root tile tile.tcl]

namespace eval fp {}
proc fp::say {m} { puts $m; flush stdout }

set names [expr {[llength $argv] ? [lindex $argv 0] : $tile::names}]
foreach n $names { tile::variant $n }
set key [tile::key $names]
set t0 [clock seconds]

# ---- 1. layouts ------------------------------------------------------------------
foreach n $names {
    if {[catch {exec tclsh [file join $root cells rf flow.tcl] layout -params [tile::variant $n] 2>@1} out]} {
        fp::say $out
        fp::say "tile floor plan $key: FAIL (the layout of $n could not be drawn)"
        exit 1
    }
    fp::say [lindex [split [string trim $out] \n] end]
}

# ---- 2. the flow to the floor plan ---------------------------------------------------
if {[catch {
    set info [tile::config $names]
    set d [dict get $info dir]
    set log [file join $d flow.log]
    file delete -force $log [file join $d floorplan.mk] [file join $d orfs]
    fp::say "tile floor plan $key: ORFS synth (log $log)"
    if {[tile::make $info synth $log]} { error "ORFS synth failed (see $log)" }
    set info [tile::floorplan $info]
    fp::say "tile floor plan $key: ORFS floorplan"
    if {[tile::make $info floorplan $log]} { error "ORFS floorplan failed (see $log)" }
} err]} {
    fp::say "tile floor plan $key: FAIL (the flow did not reach the floor plan: $err)"
    exit 1
}

# ---- 3. the floor-plan criteria ------------------------------------------------------
set nick [dict get $info nick]
set res [file join $d orfs results ihp-sg13g2 $nick base]
set logs [file join $d orfs logs ihp-sg13g2 $nick base]
set plat [file join $tile::flow platforms ihp-sg13g2]
set macros [dict get $info macros]
set oenv [list TILE_DB=[file join $res 2_floorplan.odb] TILE_SDC=[file join $res 2_floorplan.sdc] \
    "TILE_LIBS_SLOW=[file join $plat lib sg13g2_stdcell_slow_1p08V_125C.lib] [tile::all $macros libs slow]" \
    "TILE_LIBS_FAST=[file join $plat lib sg13g2_stdcell_fast_1p32V_m40C.lib] [tile::all $macros libs fast]" \
    "TILE_MACRO_INST=[tile::all $macros inst]" TILE_OUT=[file join $d check_floorplan.tsv]]
set call {
    tcheck::floorplan
    tcheck::read_libs
    tcheck::liberty
    read_sdc $::env(TILE_SDC)
    foreach c {slow fast} { foreach {iname inst} [tcheck::macros] { tcheck::macro_timing $iname $inst $c } }
    tcheck::mfig_flush
}
lassign [tile::openroad_check $d floorplan $call $oenv] fails F
lappend fails {*}[tile::mpl_fails $logs]
dict for {k v} $F { fp::say [format "  %-28s %s" $k $v] }
foreach m $fails { fp::say $m }
set dt [expr {[clock seconds] - $t0}]
if {[llength $fails]} {
    fp::say "tile floor plan $key: FAIL ([llength $fails] failed, $dt s)"
    exit 1
}
fp::say "tile floor plan $key: PASS (placed, pin-grid, connected, supply, liberty, macro-timing at slow and fast, macro placement; $dt s)"
