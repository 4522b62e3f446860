# tile/check.tcl -- the OpenROAD checks of the tile, as procedures (namespace tcheck).
# Sourcing this file runs nothing. tile/tile.tcl (tile::openroad_check) runs all of them
# on the final database through a short script it writes (source this file; tcheck::final;
# tcheck::finish), in
#   openroad -no_init -no_splash -exit build/tile/<key>/check_final.tcl
# tests/cases/tile/floorplan.tcl runs tcheck::floorplan (the criteria a floor plan already
# has: placed, pin-grid, connected, supply), then liberty and macro-timing (its SDC, no
# parasitics) on the floor plan of the same flow.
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
#  liberty    (final) each macro's master has a Liberty cell (else STA sees a black box) and
#             one in the files of each corner (TILE_LIBS_SLOW, TILE_LIBS_FAST). The Liberty is
#             read after the database: OpenSTA then times a corner that lacks the macro's
#             file without a word (the fast corner without rf32x8m2's fast file gave u_rf_b a
#             setup slack of 2.493 ns, 3.535 ns with it), so the cell is checked by name here
#             (read before the database, OpenSTA stops at read_db, STA-1112, naming no criterion);
#  macro-timing (final) at each corner, for every macro: each output pin (DOUT) starts a
#             timed setup path and a timed hold path launched by the macro's CLK->DOUT arc
#             (the path's startpoint is the pin itself, launched by a clock edge, ending at
#             a check); each clock pin of its Liberty (CLK) is reached by a clock; each other
#             input pin (DIN, WADDR, RADDR, WE, RE: whatever the macro has) ends a timed
#             path at the macro's setup check and one at its hold check; none of these paths
#             has negative slack (a pin whose path OpenSTA has only unconstrained, e.g. no
#             clock at the macro, says so). So a macro whose Liberty is not linked,
#             an arc the Liberty lacks, or an SDC that leaves a macro pin untimed fails here,
#             where the worst slack of the standard-cell paths alone would pass.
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

# the Liberty files of each corner (TILE_LIBS_SLOW, TILE_LIBS_FAST), read after the database
# (tcheck::liberty then checks each macro's cell by name at each corner)
proc tcheck::read_libs {} {
    define_corners slow fast
    foreach c {slow fast} {
        foreach f $::env(TILE_LIBS_[string toupper $c]) { read_liberty -corner $c $f }
    }
}

# liberty: each macro's master has a Liberty cell, and one in the files of each corner
proc tcheck::liberty {} {
    foreach {iname inst} [tcheck::macros] {
        set m [[$inst getMaster] getName]
        if {[get_property [get_cells $iname] liberty_cell] in {"" NULL}} {
            tcheck::fail liberty "$iname: master $m has no Liberty cell (STA sees a black box)"
        }
        foreach c {slow fast} {
            set files [lmap f $::env(TILE_LIBS_[string toupper $c]) {file normalize $f}]
            set found 0
            foreach lib [get_libs *] {
                if {[file normalize [get_property $lib filename]] ni $files} continue
                if {[llength [get_lib_cells -quiet [get_name $lib]/$m]]} { incr found }
            }
            if {!$found} {
                tcheck::fail liberty "$c corner: $iname: no Liberty cell $m in the corner's files ([join [lmap f $files {file tail $f}] {, }])"
            }
        }
    }
}

# the timed path of one macro pin at a corner: 'to' (a path ending at the pin: its setup
# or hold check) or 'from' (a path through the pin that starts there, launched by a clock
# edge: the CLK->DOUT arc); md max (setup) or min (hold). Returns {slack ""} (ns), or
# {"" why} when OpenSTA times no such path: why "unconstrained" when it has the path only
# unconstrained (no clock at its launch or check), else "none"
proc tcheck::pin_path {pin how md c} {
    set name [get_full_name $pin]
    foreach unc {0 1} {
        set opt [expr {$unc ? "-unconstrained" : ""}]
        if {$how eq "to"} {
            set ps [find_timing_paths -to $pin -path_delay $md -corner $c {*}$opt]
        } else {
            set ps [find_timing_paths -through $pin -path_delay $md -corner $c {*}$opt]
        }
        foreach p $ps {
            set end [get_property $p endpoint]
            set start [get_property $p startpoint]
            if {$how eq "to" && ($end eq "" || [get_full_name $end] ne $name)} continue
            if {$how eq "from" && ($start eq "" || [get_full_name $start] ne $name)} continue
            if {$unc} { return [list "" unconstrained] }
            if {$how eq "from" && [get_property $p startpoint_clock] eq ""} continue
            if {[get_property $p endpoint_clock] eq ""} continue
            set s [get_property $p slack]
            if {![string is double -strict $s] || abs($s) > 1e6} continue
            return [list $s ""]
        }
    }
    return [list "" none]
}

# macro-timing at corner c for one macro; figures: pins timed, worst setup and hold slack of
# its paths
proc tcheck::macro_timing {iname inst c} {
    set n 0; set tot 0; set ws {}; set wh {}
    foreach it [tcheck::signal_iterms $inst] {
        set pn [[$it getMTerm] getName]
        incr tot
        set pin [get_pins -quiet $iname/$pn]
        if {[llength $pin] != 1} { tcheck::fail macro-timing "$c corner: $iname $pn: STA has no such pin"; continue }
        # a clock pin of the macro's Liberty (is_register_clock: the port clocks the cell's
        # register or memory, from the Liberty, whatever the SDC does)
        if {[get_property $pin is_register_clock]} {
            if {[get_property $pin clocks] eq ""} { tcheck::fail macro-timing "$c corner: $iname $pn: no clock reaches this clock pin"; continue }
            incr n
            continue
        }
        set dir [get_property $pin direction]
        set how [expr {$dir eq "output" ? "from" : "to"}]
        set what [expr {$how eq "from" ? "path launched by the CLK->$pn arc" : "path to the macro's check"}]
        set ok 1
        foreach md {max min} chk {setup hold} {
            lassign [tcheck::pin_path $pin $how $md $c] s why
            if {$s eq ""} {
                tcheck::fail macro-timing "$c corner: $iname $pn: no timed $chk $what[expr {$why eq "unconstrained" ? " (unconstrained)" : ""}]"
                set ok 0; continue
            }
            if {$md eq "max"} { lappend ws $s } else { lappend wh $s }
            if {$s < 0} { tcheck::fail macro-timing "$c corner: $iname $pn: $chk slack [format %.3f $s] ns ($what)"; set ok 0 }
        }
        incr n $ok
    }
    tcheck::mfig $iname macro_pins_timed_$c "$n of $tot"
    foreach k {setup hold} l [list $ws $wh] {
        tcheck::mfig $iname macro_${k}_slack_ns_$c [if {[llength $l]} { format %.3f [tchk::worst $l] } else { string cat - }]
    }
}

# the timing of the tile at each corner (database, Liberty and parasitics read): the
# standard-cell criteria (setup, hold) and the macros' (liberty, macro-timing)
proc tcheck::sta_corners {} {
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
        foreach {iname inst} [tcheck::macros] { tcheck::macro_timing $iname $inst $c }
    }
    tcheck::mfig_flush
    foreach iname $::env(TILE_MACRO_INST) {
        report_checks -path_delay max -corner slow -through [get_pins $iname/DOUT*] -format full_clock_expanded
        report_checks -path_delay min -corner fast -to [get_pins $iname/*] -format full_clock_expanded
    }
}

# the timing criteria alone on the final database (tests/cases/tile/sta.tcl): Liberty,
# SDC and parasitics as tcheck::final reads them
proc tcheck::sta {} {
    read_db $::env(TILE_DB)
    tcheck::read_libs
    tcheck::liberty
    read_sdc $::env(TILE_SDC)
    source $::env(PLATFORM_DIR)/setRC.tcl
    read_spef $::env(TILE_SPEF)
    tcheck::sta_corners
}

# the finished tile: every criterion, the CDL for LVS, STA slow and fast
proc tcheck::final {} {
    tcheck::floorplan
    tcheck::read_libs
    tcheck::liberty
    read_sdc $::env(TILE_SDC)
    foreach {iname inst} [tcheck::macros] { tcheck::mfig $iname macro_pins_routed [tcheck::routed $iname $inst] }
    tcheck::mfig_flush
    # ---- the schematic netlist for LVS (physical-only cells included) ---------
    write_cdl -masters $::env(TILE_CDL_MASTERS) -include_fillers $::env(TILE_CDL)
    # ---- STA, slow and fast ----------------------------------------------------
    source $::env(PLATFORM_DIR)/setRC.tcl
    read_spef $::env(TILE_SPEF)
    tcheck::sta_corners
}
