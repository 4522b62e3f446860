# tile/check.tcl -- the OpenROAD checks of the tile, as procedures (namespace tcheck).
# Sourcing this file runs nothing. tile/tile.tcl (tile::openroad_check) runs all of them
# on the final database through a short script it writes (source this file; tcheck::final;
# tcheck::finish), in
#   openroad -no_init -no_splash -exit build/tile/<key>/check_final.tcl
# tests/cases/tile/floorplan.tcl runs tcheck::floorplan (the criteria a floor plan already
# has: placed, pin-grid, connected, supply) on the floor plan of the same flow.
# Environment: TILE_DB (the database), TILE_MACRO_INST (the macro instances, space
# separated), TILE_OUT (figures, "name<TAB>value" lines); for tcheck::final also
# TILE_SDC, TILE_SPEF, TILE_LIBS_SLOW, TILE_LIBS_FAST (space separated), PLATFORM_DIR,
# TILE_CDL and TILE_CDL_MASTERS (write_cdl of the final netlist for LVS, fillers included).
# Every failed item prints one line
#   tile check FAIL <criterion>: <instance> <pin>: <why>
# and every figure "check: figure <name> = <value>"; the run exits 1 on any failure.
# The criteria:
#  placed     each macro is placed, FIRM/LOCKED;
#  pin-grid   every macro signal pin's centre (the centre of its shapes' bounding box on a
#             layer, across that layer's tracks) is on a track of the layer (the tile's
#             track grid), to the database unit;
#  connected  every macro signal pin is on a net, and the net has the other end: an
#             input pin a driver (an output of a cell, or a top-level input), an output
#             pin a load (an input of a cell, or a top-level output);
#  supply     VDD and VSS of each macro are on the special supply nets VDD / VSS and the
#             PDN has vias landing on each of their pin stripes;
#  routed     (final) routed wire of the pin's net reaches the pin (the wire's shapes
#             overlap or touch the pin's shapes on their layer);
#  setup, hold (final) STA at the slow and fast corners with the extracted parasitics:
#             setup WNS/TNS and hold (worst slack) per corner; any negative slack fails.
# A figure of several macros reads "u_rf: value; u_rf_b: value".
source [file join [file dirname [file normalize [info script]]] check_procs.tcl]
namespace eval tcheck {
    variable fails 0
    variable figs {}
    variable mfigs {}
}

proc tcheck::fail {crit msg} { variable fails; incr fails; puts "tile check FAIL $crit: $msg" }
proc tcheck::fig {k v} { variable figs; lappend figs [list $k $v]; puts "check: figure $k = $v" }
# a figure of one macro: kept per instance, printed by mfig_flush (one line per figure)
proc tcheck::mfig {inst k v} { variable mfigs; dict lappend mfigs $k "$inst: $v" }
proc tcheck::mfig_flush {} {
    variable mfigs
    set one [expr {[llength $::env(TILE_MACRO_INST)] == 1}]
    dict for {k l} $mfigs { tcheck::fig $k [expr {$one ? [string range [lindex $l 0] [expr {[string first ": " [lindex $l 0]] + 2}] end] : [join $l {; }]}] }
    set mfigs {}
}
proc tcheck::um {v} { return [expr {$v / double([[ord::get_db_block] getDefUnits])}] }

# does a routed wire reach one of the pin shapes {layer x0 y0 x1 y1}? (touching counts)
proc tcheck::wire_hits {w shapes} {
    set pi [odb::dbWirePathItr]
    $pi begin $w
    set p [odb::dbWirePath]
    set s [odb::dbWirePathShape]
    while {[$pi getNextPath $p]} {
        while {[$pi getNextShape $s]} {
            set sh [$s cget -shape]
            if {[$sh isVia]} {
                set v [$sh getTechVia]
                if {$v eq "NULL" || $v eq ""} { set v [$sh getVia] }
                set ls [list [[$v getBottomLayer] getName] [[$v getTopLayer] getName]]
            } else {
                set ls [list [[$sh getTechLayer] getName]]
            }
            foreach ps $shapes {
                lassign $ps ln x0 y0 x1 y1
                if {$ln ni $ls} continue
                if {[tchk::reaches [list $x0 $y0 $x1 $y1] [list [$sh xMin] [$sh yMin] [$sh xMax] [$sh yMax]]]} { return 1 }
            }
        }
    }
    return 0
}

# transformed shapes of a macro pin: list {layer xmin ymin xmax ymax}
proc tcheck::pin_shapes {inst mterm} {
    lassign [$inst getOrigin] ox oy
    set o [$inst getOrient]
    set sx [expr {$o in {MY R180} ? -1 : 1}]
    set sy [expr {$o in {MX R180} ? -1 : 1}]
    if {$o ni {R0 MX MY R180}} { error "orientation $o not handled" }
    set out {}
    foreach mp [$mterm getMPins] {
        foreach g [$mp getGeometry] {
            set l [$g getTechLayer]
            if {$l eq "NULL" || $l eq ""} continue
            set xa [expr {$ox + $sx * [$g xMin]}]; set xb [expr {$ox + $sx * [$g xMax]}]
            set ya [expr {$oy + $sy * [$g yMin]}]; set yb [expr {$oy + $sy * [$g yMax]}]
            lappend out [list [$l getName] {*}[tchk::box $xa $ya $xb $yb]]
        }
    }
    return $out
}

# the macro instances named by TILE_MACRO_INST: list {name inst}; a missing one fails
proc tcheck::macros {} {
    set block [ord::get_db_block]
    if {![llength $::env(TILE_MACRO_INST)]} { tcheck::fail placed "no macro instance named (TILE_MACRO_INST)"; return {} }
    set out {}
    foreach iname $::env(TILE_MACRO_INST) {
        set inst [$block findInst $iname]
        if {$inst eq "NULL" || $inst eq ""} { tcheck::fail placed "$iname: no such instance"; continue }
        lappend out $iname $inst
    }
    return $out
}
# the signal pins of a macro: list of its ITerms
proc tcheck::signal_iterms {inst} {
    set out {}
    foreach it [$inst getITerms] {
        if {[[$it getMTerm] getSigType] ni {POWER GROUND}} { lappend out $it }
    }
    return $out
}

# placed: FIRM/LOCKED, with its figures
proc tcheck::placed_one {iname inst} {
    lassign [$inst getLocation] ix iy
    tcheck::mfig $iname macro_master [[$inst getMaster] getName]
    tcheck::mfig $iname macro_location_um "[tcheck::um $ix] [tcheck::um $iy]"
    tcheck::mfig $iname macro_orientation [$inst getOrient]
    set st [$inst getPlacementStatus]
    if {$st ni {FIRM LOCKED COVER}} { tcheck::fail placed "$iname: placement status $st (not fixed)" }
}

# pin-grid: returns the number of signal pins whose centre is on a track of every layer
proc tcheck::pin_grid {iname inst} {
    set block [ord::get_db_block]
    set tech [ord::get_db_tech]
    set ongrid 0
    foreach it [tcheck::signal_iterms $inst] {
        set mt [$it getMTerm]
        set shapes [tcheck::pin_shapes $inst $mt]
        set ok 1
        foreach ln [lsort -unique [lmap s $shapes {lindex $s 0}]] {
            set l [$tech findLayer $ln]
            set tg [$block findTrackGrid $l]
            if {$tg eq "NULL" || $tg eq ""} {
                set ok 0
                tcheck::fail pin-grid "$iname [$mt getName]: the tile has no $ln track grid"
                continue
            }
            set ss [lsearch -all -inline -index 0 $shapes $ln]
            set c [tchk::centre [tchk::bbox $ss] [$l getDirection]]
            set grid [expr {[$l getDirection] eq "VERTICAL" ? [$tg getGridX] : [$tg getGridY]}]
            if {[lsearch -exact -integer $grid $c] < 0} {
                set ok 0
                set xy [expr {[$l getDirection] eq "VERTICAL" ? "x" : "y"}]
                tcheck::fail pin-grid "$iname [$mt getName]: $ln centre $xy = [tcheck::um $c] um is not on a $ln track"
            }
        }
        incr ongrid $ok
    }
    return $ongrid
}

# connected: the other end of each signal pin's net; returns the number of pins that have it
proc tcheck::connected {iname inst} {
    set n 0
    foreach it [tcheck::signal_iterms $inst] {
        set pn [[$it getMTerm] getName]
        set net [$it getNet]
        if {$net eq "NULL" || $net eq ""} { tcheck::fail connected "$iname $pn: on no net"; continue }
        set input [$it isInputSignal]
        set ends 0; set others 0
        foreach o [$net getITerms] {
            if {[$o getId] == [$it getId]} continue
            incr others
            if {$input ? [$o isOutputSignal] : [$o isInputSignal]} { incr ends }
        }
        foreach b [$net getBTerms] {
            incr others
            if {[$b getIoType] eq "INOUT" || [$b getIoType] eq ($input ? "INPUT" : "OUTPUT")} { incr ends }
        }
        if {!$ends} {
            tcheck::fail connected "$iname $pn: net [$net getName] has no [expr {$input ? "driver" : "load"}] ($others other terminals on it)"
            continue
        }
        incr n
    }
    return $n
}

# routed: returns the number of signal pins reached by their net's routed wire
proc tcheck::routed {iname inst} {
    set n 0
    foreach it [tcheck::signal_iterms $inst] {
        set pn [[$it getMTerm] getName]
        set net [$it getNet]
        if {$net eq "NULL" || $net eq ""} { tcheck::fail routed "$iname $pn: on no net"; continue }
        set w [$net getWire]
        if {$w eq "NULL" || $w eq ""} { tcheck::fail routed "$iname $pn: net [$net getName] is not routed"; continue }
        if {![tcheck::wire_hits $w [tcheck::pin_shapes $inst [$it getMTerm]]]} {
            tcheck::fail routed "$iname $pn: the route of [$net getName] does not reach the pin"; continue
        }
        incr n
    }
    return $n
}

# supply: VDD/VSS on their special nets, a PDN via on every pin stripe
proc tcheck::supply {iname inst} {
    foreach pn {VDD VSS} {
        set it [$inst findITerm $pn]
        if {$it eq "NULL" || $it eq ""} { tcheck::fail supply "$iname $pn: no such pin"; continue }
        set net [$it getNet]
        if {$net eq "NULL" || $net eq "" || [$net getName] ne $pn || ![$net isSpecial]} {
            tcheck::fail supply "$iname $pn: not on the supply net $pn"; continue
        }
        set stripes [tcheck::pin_shapes $inst [$it getMTerm]]
        set nv {}
        foreach sw [$net getSWires] {
            foreach sb [$sw getWires] {
                if {![$sb isVia]} continue
                set v [$sb getBlockVia]
                if {$v eq "NULL" || $v eq ""} { set v [$sb getTechVia] }
                set bl [[$v getBottomLayer] getName]
                foreach st $stripes {
                    lassign $st ln x0 y0 x1 y1
                    if {$ln eq $bl && [$sb xMin] >= $x0 && [$sb xMax] <= $x1 && [$sb yMin] >= $y0 && [$sb yMax] <= $y1} {
                        dict incr nv "$x0 $y0"; break
                    }
                }
            }
        }
        foreach st $stripes {
            lassign $st ln x0 y0
            if {![dict exists $nv "$x0 $y0"]} { tcheck::fail supply "$iname $pn: no PDN via lands on the stripe at x = [tcheck::um $x0] um" }
        }
        set tot 0; dict for {k v} $nv { incr tot $v }
        tcheck::mfig $iname pdn_vias_on_macro_$pn "$tot on [dict size $nv] of [llength $stripes] stripes"
    }
}

# the criteria a database with the macros placed and the PDN built has: placed,
# pin-grid, connected, supply (the database TILE_DB is read here)
proc tcheck::floorplan {} {
    read_db $::env(TILE_DB)
    set die [[ord::get_db_block] getDieArea]
    tcheck::fig die_um "[tcheck::um [$die dx]] x [tcheck::um [$die dy]]"
    foreach {iname inst} [tcheck::macros] {
        tcheck::placed_one $iname $inst
        tcheck::mfig $iname macro_signal_pins [llength [tcheck::signal_iterms $inst]]
        tcheck::mfig $iname macro_pins_on_track_grid [tcheck::pin_grid $iname $inst]
        tcheck::mfig $iname macro_pins_connected [tcheck::connected $iname $inst]
        tcheck::supply $iname $inst
    }
    tcheck::mfig_flush
}

# the figures to TILE_OUT; exit 1 on any failure
proc tcheck::finish {} {
    variable figs; variable fails
    set f [open $::env(TILE_OUT) w]
    foreach kv $figs { puts $f [join $kv \t] }
    puts $f "openroad_check_failures\t$fails"
    close $f
    if {$fails} { puts "check: $fails failures"; exit 1 }
    puts "check: all OpenROAD checks passed"
    exit 0
}

# the finished tile: every criterion, the CDL for LVS, STA slow and fast
proc tcheck::final {} {
    define_corners slow fast
    foreach c {slow fast} {
        foreach f $::env(TILE_LIBS_[string toupper $c]) { read_liberty -corner $c $f }
    }
    tcheck::floorplan
    read_sdc $::env(TILE_SDC)
    foreach {iname inst} [tcheck::macros] { tcheck::mfig $iname macro_pins_routed [tcheck::routed $iname $inst] }
    tcheck::mfig_flush
    # ---- the schematic netlist for LVS (physical-only cells included) ---------
    write_cdl -masters $::env(TILE_CDL_MASTERS) -include_fillers $::env(TILE_CDL)
    # ---- STA, slow and fast ----------------------------------------------------
    source $::env(PLATFORM_DIR)/setRC.tcl
    read_spef $::env(TILE_SPEF)
    foreach c {slow fast} {
        set ws  [sta::worst_slack -corner $c -max]
        set tns [sta::total_negative_slack -corner $c -max]
        set wh  [sta::worst_slack -corner $c -min]
        set ths [sta::total_negative_slack -corner $c -min]
        tcheck::fig setup_wns_ns_$c [format %.3f [tchk::wns $ws]]
        tcheck::fig setup_tns_ns_$c [format %.3f $tns]
        tcheck::fig setup_worst_slack_ns_$c [format %.3f $ws]
        tcheck::fig hold_worst_slack_ns_$c [format %.3f $wh]
        tcheck::fig hold_tns_ns_$c [format %.3f $ths]
        if {$ws < 0} { tcheck::fail setup "$c corner: worst slack [format %.3f $ws] ns" }
        if {$wh < 0} { tcheck::fail hold "$c corner: worst slack [format %.3f $wh] ns" }
    }
    foreach iname $::env(TILE_MACRO_INST) {
        report_checks -path_delay max -corner slow -through [get_pins $iname/DOUT*] -format full_clock_expanded
        report_checks -path_delay min -corner fast -to [get_pins $iname/*] -format full_clock_expanded
    }
}
