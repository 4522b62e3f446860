# tile/check.tcl -- OpenROAD checks of the finished tile (run by tile/tile.tcl):
#   openroad -no_init -exit tile/check.tcl
# Environment: TILE_DB (6_final.odb), TILE_SDC, TILE_SPEF, TILE_LIBS_SLOW,
# TILE_LIBS_FAST (space separated), TILE_MACRO_INST (the macro instances, space separated), TILE_OUT
# (figures, "name<TAB>value" lines), TILE_STAGE (final, or floorplan for the
# planted-fault runs: placement, connection and PDN only), TILE_CDL and
# TILE_CDL_MASTERS (write_cdl of the final netlist for LVS, fillers included). Prints "check: FAIL ..." for every failed
# item and "check: figure ..." lines; exits 1 on any failure.
#  - each macro is placed, FIRM/LOCKED, with every signal pin's centre on a
#    track of its layer (the block's own track grid); a figure of several
#    macros reads "u_rf: value; u_rf_b: value";
#  - every macro signal pin is on a net that has another terminal and routed
#    wire reaching the pin (the wire's shapes overlap the pin's shapes);
#  - VDD and VSS pins of the macro are on the VDD / VSS supply nets and the
#    PDN has vias landing on each of their pin stripes;
#  - STA at the slow and fast corners with the extracted parasitics: setup
#    WNS/TNS and hold (worst slack) per corner; any negative slack fails.
source [file join [file dirname [file normalize [info script]]] check_procs.tcl]
set fails 0
# does a routed wire reach one of the pin shapes {layer x0 y0 x1 y1}? (touching counts)
proc wire_hits {w shapes} {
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
proc fail {msg} { global fails; incr fails; puts "check: FAIL $msg" }
set figs {}
proc fig {k v} { global figs; lappend figs [list $k $v]; puts "check: figure $k = $v" }
# a figure of one macro: kept per instance, printed by mfig_flush (one line per figure)
set mfigs {}
proc mfig {inst k v} { global mfigs; dict lappend mfigs $k "$inst: $v" }
proc mfig_flush {} {
    global mfigs
    set one [expr {[llength $::env(TILE_MACRO_INST)] == 1}]
    dict for {k l} $mfigs { fig $k [expr {$one ? [string range [lindex $l 0] [expr {[string first ": " [lindex $l 0]] + 2}] end] : [join $l {; }]}] }
    set mfigs {}
}

define_corners slow fast
foreach c {slow fast} {
    foreach f $::env(TILE_LIBS_[string toupper $c]) { read_liberty -corner $c $f }
}
read_db $::env(TILE_DB)
read_sdc $::env(TILE_SDC)
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set tech [ord::get_db_tech]

# transformed shapes of a macro pin: list {layer xmin ymin xmax ymax}
proc pin_shapes {inst mterm} {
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

# ---- macro placement ---------------------------------------------------------
set die [$block getDieArea]
fig die_um "[expr {[$die dx] / double($dbu)}] x [expr {[$die dy] / double($dbu)}]"
if {![llength $::env(TILE_MACRO_INST)]} { fail "no macro instance named (TILE_MACRO_INST)"; exit 1 }
foreach iname $::env(TILE_MACRO_INST) {
set inst [$block findInst $iname]
if {$inst eq "NULL" || $inst eq ""} { fail "no macro instance $iname"; exit 1 }
set st [$inst getPlacementStatus]
lassign [$inst getLocation] ix iy
mfig $iname macro_master [[$inst getMaster] getName]
mfig $iname macro_location_um "[expr {$ix / double($dbu)}] [expr {$iy / double($dbu)}]"
mfig $iname macro_orientation [$inst getOrient]
if {$st ni {FIRM LOCKED COVER}} { fail "macro $iname placement status $st (not fixed)" }

set nsig 0; set ongrid 0; set routed 0
foreach it [$inst getITerms] {
    set mt [$it getMTerm]
    set pn [$mt getName]
    set sig [$mt getSigType]
    set shapes [pin_shapes $inst $mt]
    if {$sig in {POWER GROUND}} continue
    incr nsig
    # on the track grid: the centre of the pin's bounding box, per layer
    set layers [lsort -unique [lmap s $shapes {lindex $s 0}]]
    set ok 1
    foreach ln $layers {
        set l [$tech findLayer $ln]
        set tg [$block findTrackGrid $l]
        set ss [lsearch -all -inline -index 0 $shapes $ln]
        set c [tchk::centre [tchk::bbox $ss] [$l getDirection]]
        set grid [expr {[$l getDirection] eq "VERTICAL" ? [$tg getGridX] : [$tg getGridY]}]
        if {[lsearch -exact -integer $grid $c] < 0} {
            set ok 0
            fail "macro $iname pin $pn: $ln centre [expr {$c / double($dbu)}] um is not on a $ln track"
        }
    }
    incr ongrid $ok
    # connected and routed
    set net [$it getNet]
    if {$net eq "NULL" || $net eq ""} { fail "macro $iname pin $pn is not connected"; continue }
    set nterm [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$nterm < 2} { fail "macro $iname pin $pn: net [$net getName] has no other terminal"; continue }
    if {$::env(TILE_STAGE) ne "final"} continue
    set w [$net getWire]
    if {$w eq "NULL" || $w eq ""} { fail "macro $iname pin $pn: net [$net getName] is not routed"; continue }
    # the wire's segments (or via landings) must touch a pin shape on its layer
    if {![wire_hits $w $shapes]} { fail "macro $iname pin $pn: the route of [$net getName] does not reach the pin"; continue }
    incr routed
}
mfig $iname macro_signal_pins $nsig
mfig $iname macro_pins_on_track_grid $ongrid
if {$::env(TILE_STAGE) eq "final"} { mfig $iname macro_pins_routed $routed }

# ---- supply pins --------------------------------------------------------------
foreach pn {VDD VSS} {
    set it [$inst findITerm $pn]
    if {$it eq "NULL" || $it eq ""} { fail "macro $iname has no pin $pn"; continue }
    set net [$it getNet]
    if {$net eq "NULL" || $net eq "" || [$net getName] ne $pn || ![$net isSpecial]} {
        fail "macro $iname pin $pn is not on the supply net $pn"; continue
    }
    set stripes [pin_shapes $inst [$it getMTerm]]
    set nv {}
    foreach sw [$net getSWires] {
        foreach sb [$sw getWires] {
            if {![$sb isVia]} continue
            set v [$sb getBlockVia]
            if {$v eq "NULL" || $v eq ""} { set v [$sb getTechVia] }
            set bl [[$v getBottomLayer] getName]
            set k 0
            foreach st $stripes {
                lassign $st ln x0 y0 x1 y1
                if {$ln eq $bl && [$sb xMin] >= $x0 && [$sb xMax] <= $x1 && [$sb yMin] >= $y0 && [$sb yMax] <= $y1} {
                    dict incr nv "$x0 $y0" ; set k 1; break
                }
            }
        }
    }
    foreach st $stripes {
        lassign $st ln x0 y0
        if {![dict exists $nv "$x0 $y0"]} { fail "macro $iname $pn stripe at x=[expr {$x0 / double($dbu)}] um: no PDN via lands on it" }
    }
    set tot 0; dict for {k v} $nv { incr tot $v }
    mfig $iname pdn_vias_on_macro_$pn "$tot on [dict size $nv] of [llength $stripes] stripes"
}
}
mfig_flush

if {$::env(TILE_STAGE) ne "final"} {
    # floor-plan stage (planted-fault runs): placement and connection only
    set f [open $::env(TILE_OUT) w]
    foreach kv $figs { puts $f [join $kv \t] }
    puts $f "openroad_check_failures\t$fails"
    close $f
    if {$fails} { puts "check: $fails failures"; exit 1 }
    puts "check: all OpenROAD checks passed"
    exit 0
}

# ---- the schematic netlist for LVS (physical-only cells included) ---------------
write_cdl -masters $::env(TILE_CDL_MASTERS) -include_fillers $::env(TILE_CDL)

# ---- STA, slow and fast --------------------------------------------------------
source $::env(PLATFORM_DIR)/setRC.tcl
read_spef $::env(TILE_SPEF)
foreach c {slow fast} {
    set ws  [sta::worst_slack -corner $c -max]
    set tns [sta::total_negative_slack -corner $c -max]
    set wh  [sta::worst_slack -corner $c -min]
    set ths [sta::total_negative_slack -corner $c -min]
    fig setup_wns_ns_$c [format %.3f [tchk::wns $ws]]
    fig setup_tns_ns_$c [format %.3f $tns]
    fig setup_worst_slack_ns_$c [format %.3f $ws]
    fig hold_worst_slack_ns_$c [format %.3f $wh]
    fig hold_tns_ns_$c [format %.3f $ths]
    if {$ws < 0} { fail "setup not met at $c: worst slack [format %.3f $ws] ns" }
    if {$wh < 0} { fail "hold not met at $c: worst slack [format %.3f $wh] ns" }
}
foreach iname $::env(TILE_MACRO_INST) {
    report_checks -path_delay max -corner slow -through [get_pins $iname/DOUT*] -format full_clock_expanded
    report_checks -path_delay min -corner fast -to [get_pins $iname/*] -format full_clock_expanded
}

set f [open $::env(TILE_OUT) w]
foreach kv $figs { puts $f [join $kv \t] }
puts $f "openroad_check_failures\t$fails"
close $f
if {$fails} { puts "check: $fails failures"; exit 1 }
puts "check: all OpenROAD checks passed"
