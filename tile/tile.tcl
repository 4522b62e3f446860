# tile/tile.tcl -- the real client of the register files: a small
# tile on the ORFS ihp-sg13g2 platform, Verilog to GDS, with one or two
# register-file macros (one per TAF channel), then its own checks.
#
#   tclsh tile/tile.tcl ?-name "rf16x16 ?rf32x8m2?"? ?-step all|config|flow|check?
#   tclsh tile/tile.tcl -step names      the tile's variants (tile::names: the default of -name)
#
# -name: channel A's variant (instance u_rf) and optionally channel B's
# (instance u_rf_b); the tile's folder is build/tile/<names joined by _>.
# Macros that share a cell name must draw it alike (GDS and schematic): the
# flow merges their GDS by cell name. Every cell of a variant carries the
# variant's name (<name>_bitcell, <name>_<leaf>: cells/rf/netlist.tcl), so two
# variants share none; tile/shared_cells.py holds it for the macros of a tile.
# config  build/tile/<key>/: config.mk, constraint.sdc (generated for the
#         variants; ORFS files are never copied into the repository), the
#         Liberty views (views/<name>/<name>_*.lib, characterised by SPICE;
#         a variant without them is refused)
# flow    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=build/tile/<name>/config.mk
#         (WORK_HOME build/tile/<name>/orfs, NUM_CORES = nproc): synthesis,
#         then floorplan.mk and macro_place.tcl (die sized from the synthesised
#         standard-cell area, the macros side by side, each origin on its LEF's
#         pin grid), then the rest
# check   the criteria of tile/check.tcl in OpenROAD on the final database
#         (each macro placed and fixed, every macro signal pin on a track of its
#         layer, connected to the other end and routed to the pin, power pins
#         reached by the PDN, STA slow and fast: every macro on its own Liberty at
#         each corner, every macro pin on a timed path), the macro placer's warnings,
#         DRT violations, the kit KLayout deck on the final GDS, netgen LVS with
#         the macros at transistor level; figures to build/tile/<key>/figures.tsv,
#         report.md and the screen (FORM=full: also the committed
#         reports/tile_<key>.md). Each failed criterion prints one line
#         "tile check FAIL <criterion>: ..." (tile::fail_line).
# The procedures are also run alone: tests/cases/tile/floorplan.tcl runs the
# flow's make targets up to the floor plan and the floor-plan criteria on it.
source [file join [file dirname [file normalize [info script]]] .. cells rf params.tcl]
source [file join [file dirname [file normalize [info script]]] .. cells rf netlist.tcl]
source [file join [file dirname [file normalize [info script]]] .. cells rf lef_flow.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools signoff.tcl]

namespace eval tile {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    variable py   [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    variable kit  [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    # floor plan (um): core margin of the platform (ring); the bands around the
    # macro are sized for the synthesised logic at utilisation 'util' (at least
    # band_min wide); macro halo; clock period (ns); Metal5 strap pitch (um)
    # hold_margin (ns): the flow repairs hold to this slack on its estimated
    # parasitics (CTS, global route); the routed tile has less (measured with
    # the macro's SPICE Liberty, DIN hold up to 0.49 ns at slow: repaired to 0
    # the routed slack was -0.001 ns slow, -0.016 ns fast)
    # gap: the channel between two macros (um), for the logic and the routes between them
    variable F [dict create margin 17.5 util 0.65 band_min 15.0 halo 4.0 gap 20.0 period 5.0 m5pitch 20.0 density 0.60 hold_margin 0.1]
    # channel -> {instance, Verilog define prefix}
    variable chans {A {u_rf RF} B {u_rf_b RF_B}}
    # the tile the gate builds: channel A rf16x16, channel B rf32x8m2 (a variant
    # with Liberty views; rf32x8d2 has none yet: unmet row U3)
    variable names {rf16x16 rf32x8m2}
    variable lcorner {typ typ_1p20V_27C slow slow_1p08V_125C fast fast_1p32V_m40C}
}

# the variant's generator parameters (the variant table of cells/rf/lef_flow.tcl)
proc tile::variant {name} {
    set vs [lefflow::variants]
    if {![dict exists $vs $name]} { error "parameter 'name' = '$name' is not a variant (allowed: [join [dict keys $vs] {, }])" }
    return [dict get $vs $name]
}

# figure keys and their labels, in print order
proc tile::figs {} {
    return {die_um "die (um)" stdcell_area_um2 "standard-cell area after synthesis (um2)" macro_location_um "macro origins (um)" macro_orientation "macro orientations"
             macro_pins_on_track_grid "macro signal pins on the track grid" macro_pins_connected "macro signal pins connected to the other end"
             macro_pins_routed "macro signal pins routed to the pin"
             pdn_vias_on_macro_VDD "PDN vias on the macros' VDD stripes" pdn_vias_on_macro_VSS "PDN vias on the macros' VSS stripes"
             drt_violations "detailed-route violations"
             setup_wns_ns_slow "setup WNS slow (ns)" setup_tns_ns_slow "setup TNS slow (ns)" setup_worst_slack_ns_slow "setup worst slack slow (ns)"
             setup_wns_ns_fast "setup WNS fast (ns)" setup_tns_ns_fast "setup TNS fast (ns)" setup_worst_slack_ns_fast "setup worst slack fast (ns)"
             hold_buffers_inserted "hold buffers inserted by the flow"
             hold_worst_slack_ns_slow "hold worst slack slow, after repair (ns)" hold_worst_slack_ns_fast "hold worst slack fast, after repair (ns)"
             macro_pins_timed_slow "macro pins timed, slow (CLK->DOUT, setup, hold)" macro_pins_timed_fast "macro signal pins timed, fast"
             macro_setup_slack_ns_slow "worst setup slack of the macros' paths, slow (ns)" macro_hold_slack_ns_slow "worst hold slack of the macros' paths, slow (ns)"
             macro_setup_slack_ns_fast "worst setup slack of the macros' paths, fast (ns)" macro_hold_slack_ns_fast "worst hold slack of the macros' paths, fast (ns)"
             drc_violations "kit KLayout DRC violations (1)" lvs "netgen LVS (macros at transistor level)"
             orfs_flow_s "ORFS flow (s)" run_time_s "tile run time (s)" cores "NUM_CORES"}
}

proc tile::snap {x g} { return [format %.3f [expr {round($x / $g) * $g}]] }

# the band of core around the macro: the LARGER of the band the synthesised
# logic needs and the floor plan's minimum (tests/cases/worst/flow_worst.tcl)
proc tile::band {b bmin} { return [expr {max($b, $bmin)}] }
# the detailed router prints "Number of violations = N" after each of its
# iterations: the verdict is on the LAST one (what is left), "" without one
proc tile::drt_violations {log} { return [lindex [regexp -all -inline {Number of violations = (\d+)} $log] end] }

# one key of every macro (of its dict c when given), space separated
proc tile::all {macros k {c ""}} { return [join [lmap m $macros {expr {$c eq "" ? [dict get $m $k] : [dict get $m $k $c]}}] " "] }

# the tile's key (folder and design nickname) from its variant names
proc tile::key {names} { return [join $names _] }

proc tile::config {names} {
    variable root; variable flow; variable F; variable lcorner; variable chans
    if {[llength $names] < 1 || [llength $names] > 2} { error "parameter 'name' = '$names': one or two variants (channels A, B)" }
    set key [tile::key $names]
    set nick tile_$key
    set d [file join $root build tile $key]
    file mkdir $d
    set macros {}
    set defs {}
    foreach name $names ch [lrange [dict keys $chans] 0 [expr {[llength $names] - 1}]] {
        lassign [dict get $chans $ch] inst dp
        set prm [tile::variant $name]
        set p [rf::params {*}$prm name $name]
        set bits [dict get $p bits]; set words [dict get $p words]; set ab [dict get $p abits]
        if {$bits < 4 || $bits > 32 || $words * $bits < 128} {
            error "variant $name ($words x $bits) cannot hold a 128-bit TAF word in rows of 4..32 bits"
        }
        set lef [file join $root views $name $name.lef]
        set gds [file join $root build rf $name layout $name.gds]
        foreach f [list $lef $gds] { if {![file exists $f]} { error "missing $f: run 'make lef-one RF_NAME=$name' first" } }
        # macro size and the placement grid from the LEF
        set fh [open $lef]; set lt [read $fh]; close $fh
        regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $lt -> mw mh
        if {![regexp {origin x a multiple of (\S+) um, y a multiple of (\S+) um} $lt -> gx gy]} { error "$lef states no placement grid" }
        # Liberty: the macro's own views, characterised by SPICE (benches/rf/liberty.tcl)
        set libs {}
        foreach {c sfx} $lcorner {
            set f [file join $root views $name ${name}_$sfx.lib]
            if {![file exists $f]} { error "missing $f: the tile needs the macro's Liberty views (make views-$name FORM=full)" }
            dict set libs $c $f
        }
        lappend defs -D${dp}_MACRO=$name -D${dp}_WORDS=$words -D${dp}_BITS=$bits -D${dp}_ABITS=$ab
        lappend macros [dict create ch $ch inst $inst name $name prm [concat $prm name $name] p $p lef $lef gds $gds libs $libs \
            msize [list $mw $mh] grid [list $gx $gy]]
    }
    # cells of one name in two macros' GDS must be drawn alike (the flow merges the GDS by name)
    if {[llength $macros] > 1} {
        variable py
        if {[catch {exec $py [file join $root tile shared_cells.py] {*}[lmap m $macros {dict get $m gds}]} out]} {
            error "the macros cannot share a tile: $out"
        }
        puts "tile: $out"
    }
    set libnote "Liberty [join [lmap m $macros {set n [dict get $m name]; string cat views/$n/$n _{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib}] {, }]"
    # SDC
    set per [dict get $F period]
    set fh [open [file join $d constraint.sdc] w]
    puts $fh "# generated by tile/tile.tcl"
    puts $fh "current_design taf_rf_tile"
    puts $fh "create_clock -name clk -period $per \[get_ports clk\]"
    puts $fh "set_input_delay [expr {$per * 0.2}] -clock clk \[delete_from_list \[all_inputs\] \[get_ports clk\]\]"
    puts $fh "set_output_delay [expr {$per * 0.2}] -clock clk \[all_outputs\]"
    close $fh
    set cores [exec nproc]
    set C {}
    lappend C "# generated by tile/tile.tcl for [join $names { + }]; do not edit"
    lappend C "export DESIGN_NAME = taf_rf_tile" "export DESIGN_NICKNAME = $nick" "export PLATFORM = ihp-sg13g2"
    lappend C "export VERILOG_FILES = [file join $root tile rtl taf_rf_tile.v] [file join $root rtl taf_counter.v]"
    lappend C "export VERILOG_DEFINES = [join $defs]"
    lappend C "export SDC_FILE = [file join $d constraint.sdc]"
    lappend C "export ADDITIONAL_LEFS = [tile::all $macros lef]" "export ADDITIONAL_GDS = [tile::all $macros gds]"
    lappend C "export ADDITIONAL_LIBS = [tile::all $macros libs typ]"
    lappend C "export ADDITIONAL_TYP_LIBS = [tile::all $macros libs typ]"
    lappend C "export ADDITIONAL_SLOW_LIBS = [tile::all $macros libs slow]"
    lappend C "export ADDITIONAL_FAST_LIBS = [tile::all $macros libs fast]"
    lappend C "export CORNERS = slow fast"
    # die, core and macro placement: floorplan.mk, written after synthesis (tile::floorplan)
    lappend C "-include [file join $d floorplan.mk]"
    lappend C "export MACRO_PLACE_HALO = [dict get $F halo] [dict get $F halo]"
    lappend C "export PDN_TCL = [file join $root tile pdn.tcl]"
    lappend C "export TILE_MACRO = [tile::all $macros name]" "export TILE_M5_PITCH = [dict get $F m5pitch]"
    lappend C "export PLACE_DENSITY = [dict get $F density]"
    lappend C "export TNS_END_PERCENT = 100"
    lappend C "export HOLD_SLACK_MARGIN = [dict get $F hold_margin]"
    lappend C "export NUM_CORES = $cores"
    set fh [open [file join $d config.mk] w]; puts $fh [join $C \n]; close $fh
    set info [dict create name $key names $names dir $d macros $macros libnote $libnote \
        period $per cores $cores nick $nick]
    set fh [open [file join $d info.tcl] w]; puts $fh [list set info $info]; close $fh
    foreach m $macros {
        lassign [dict get $m msize] mw mh
        puts "tile: config $d/config.mk: [dict get $m inst] = [dict get $m name] [format %.2f $mw] x [format %.2f $mh] um, pin grid [join [dict get $m grid] { x }] um"
    }
    puts "tile: $libnote; $cores cores"
    return $info
}

# after synthesis: the die from the synthesised standard-cell area; the macros
# side by side (gap F(gap) between them) in the middle of the core, each
# origin on its own pin grid. The bands around the macro row are sized as for
# one macro of the row's size.
proc tile::floorplan {info} {
    variable F
    set d [dict get $info dir]
    set st [tile::readfile [file join $d orfs reports ihp-sg13g2 [dict get $info nick] base synth_stat.txt]]
    if {![regexp {Chip area for module '[^']*': ([0-9.]+)} $st -> chip]} { error "no chip area in synth_stat.txt" }
    set macros [dict get $info macros]
    set gap [dict get $F gap]
    set mw [expr {-$gap}]; set mh 0.0; set marea 0.0
    foreach m $macros {
        lassign [dict get $m msize] w h
        set mw [expr {$mw + $w + $gap}]; set mh [expr {max($mh, $h)}]; set marea [expr {$marea + $w * $h}]
    }
    set logic [expr {$chip - $marea}]
    # bands b around the macro row: (mw+2b)(mh+2b) - (mw+2h)(mh+2h) = logic/util
    set h [dict get $F halo]
    set need [expr {$logic / [dict get $F util] + ($mw + 2 * $h) * ($mh + 2 * $h) - $mw * $mh}]
    set b [expr {(-2.0 * ($mw + $mh) + sqrt(4.0 * ($mw + $mh) ** 2 + 16.0 * $need)) / 8.0}]
    set b [tile::band $b [dict get $F band_min]]
    set m [dict get $F margin]
    set cx0 [tile::snap $m 0.48]; set cy0 [tile::snap $m 3.78]
    set cx1 [tile::snap [expr {$cx0 + $mw + 2 * $b}] 0.48]
    set cy1 [tile::snap [expr {$cy0 + ceil(($mh + 2 * $b) / 3.78) * 3.78}] 0.005]
    set dx [tile::snap [expr {$cx1 + $m}] 0.48]; set dy [tile::snap [expr {$cy1 + $m}] 0.48]
    # each macro's origin on its pin grid (x multiple of gx, y of gy); the row centred
    set x [expr {$cx0 + ($cx1 - $cx0 - $mw) / 2.0}]
    set fh [open [file join $d macro_place.tcl] w]
    puts $fh "# generated by tile/tile.tcl: each macro's origin on its pin grid"
    set placed {}
    foreach mac $macros {
        lassign [dict get $mac msize] w hh
        lassign [dict get $mac grid] gx gy
        set mx [format %.3f [expr {round($x / $gx) * $gx}]]
        set my [format %.3f [expr {round(($cy0 + ($cy1 - $cy0 - $hh) / 2.0) / $gy) * $gy}]]
        puts $fh [format "place_macro -macro_name %s -location {%.3f %.3f} -orientation R0   ;# pin grid %s x %s um, %s" \
            [dict get $mac inst] $mx $my $gx $gy [file tail [dict get $mac lef]]]
        lappend placed "[dict get $mac inst] ($mx, $my)"
        set x [expr {$x + $w + $gap}]
    }
    close $fh
    set fh [open [file join $d floorplan.mk] w]
    puts $fh "# generated by tile/tile.tcl after synthesis: standard cells [format %.0f $logic] um2, bands [format %.1f $b] um"
    puts $fh "export DIE_AREA = 0 0 $dx $dy"
    puts $fh "export CORE_AREA = $cx0 $cy0 $cx1 $cy1"
    puts $fh "export MACRO_PLACEMENT_TCL = [file join $d macro_place.tcl]"
    close $fh
    puts "tile: floor plan: standard cells [format %.0f $logic] um2 (synthesis), die $dx x $dy um, core $cx0 $cy0 $cx1 $cy1, macro origins [join $placed {, }]"
    dict set info die [list $dx $dy]
    dict set info logic_um2 [format %.0f $logic]
    return $info
}

proc tile::make {info target log} {
    variable flow
    set d [dict get $info dir]
    return [catch {exec make -f [file join $flow Makefile] DESIGN_CONFIG=[file join $d config.mk] \
        WORK_HOME=[file join $d orfs] {*}$target >>& $log} err]
}

proc tile::flow {info} {
    variable flow
    set d [dict get $info dir]
    set t0 [clock seconds]
    set log [file join $d flow.log]
    puts "tile: ORFS flow (log $log)"
    # synthesis, then the floor plan from its area, then the rest
    file delete -force $log [file join $d floorplan.mk]
    set rc [tile::make $info synth $log]
    if {!$rc} {
        set info [tile::floorplan $info]
        set rc [tile::make $info "" $log]
    }
    set dt [expr {[clock seconds] - $t0}]
    dict set info flow_s $dt
    if {$rc} {
        set fh [open $log]; set l [split [string trimright [read $fh]] \n]; close $fh
        puts [join [lrange $l end-25 end] \n]
        error "ORFS flow failed after $dt s (see $log)"
    }
    puts "tile: ORFS flow done in $dt s"
    set fh [open [file join $d info.tcl] w]; puts $fh [list set info $info]; close $fh
    return $info
}

# run a command in the background (beside the caller's foreground work); returns
# the channel tile::wait takes
proc tile::bg {cmd log} {
    # a pipe from sh, which runs the command with its output to log and then prints
    # its exit status; tile::wait reads that and closes the pipe (waits for sh)
    return [open |[list sh -c "( $cmd ) > '$log' 2>&1; echo \$?"] r]
}
# waits for the command of tile::bg to end, however long it runs (no limit in
# seconds: the command is bounded by what it does), and returns its exit status
proc tile::wait {ch} {
    set out [read $ch]
    if {[catch {close $ch} err]} { error "tile: the background command's shell failed: $err" }
    set rc [string trim $out]
    if {![string is integer -strict $rc]} { error "tile: the background command ended without an exit status ('$rc')" }
    return $rc
}

proc tile::readfile {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# the schematic side of LVS: write_cdl of the final netlist (escaped names
# made plain for netgen), the standard cells' CDL with their MOSFET cards as
# calls of the kit's device subcircuits (as Magic extracts them), and the
# macros' own transistor-level schematics (cells/rf/netlist.tcl) in one file,
# macros_sch.spice: a subcircuit that two macros both define (none among the
# variants, whose subcircuits carry their names) is written once, and only
# when both define it alike
proc tile::lvs_masters {info ld} {
    variable flow
    set t [tile::readfile [file join $flow platforms ihp-sg13g2 cdl sg13g2_stdcell.cdl]]
    regsub -all -line {^M} $t {XM} t
    set f [open [file join $ld stdcell_x.cdl] w]; puts $f $t; close $f
    set seen {}
    set out {}
    foreach m [dict get $info macros] {
        set one [file join $ld [dict get $m name]_sch.spice]
        rf::netlist $one {*}[dict get $m prm]
        foreach {sub blk} [tile::subckts [tile::readfile $one]] {
            if {[dict exists $seen $sub]} {
                if {[dict get $seen $sub] ne $blk} { error "LVS: subcircuit $sub differs between the macros' schematics" }
                continue
            }
            dict set seen $sub $blk
            lappend out $blk
        }
        if {![dict exists $seen [dict get $m name]]} { error "LVS: $one defines no subcircuit [dict get $m name]" }
    }
    set f [open [file join $ld macros_sch.spice] w]; puts $f [join $out \n]; close $f
}
# the subcircuits of a SPICE text: a flat list {name text name text ...}, each
# text from its .subckt line to its .ends line (lines outside any are dropped)
proc tile::subckts {txt} {
    set out {}; set cur ""; set blk {}
    foreach line [split $txt \n] {
        if {$cur eq "" && [regexp -nocase {^\.subckt\s+(\S+)} $line -> cur]} { set blk [list $line]; continue }
        if {$cur eq ""} continue
        lappend blk $line
        if {[regexp -nocase {^\.ends} $line]} { lappend out $cur [join $blk \n]; set cur "" }
    }
    if {$cur ne ""} { error "subcircuit $cur has no .ends" }
    return $out
}
proc tile::lvs_sanitize {ld} {
    set out {}
    set intop 0
    foreach line [split [tile::readfile [file join $ld tile.cdl]] \n] {
        if {[string match -nocase ".subckt taf_rf_tile *" $line]} { set intop 1 }
        if {$intop && [string index $line 0] in {X +}} {
            set line [string map [list "\\\[" _ "\\\]" _ "\$" _ . _ "\\" _] $line]
        }
        if {[string match -nocase ".ends*" $line]} { set intop 0 }
        lappend out $line
    }
    set f [open [file join $ld tile_sch.cdl] w]; puts $f [join $out \n]; close $f
}

# one failed criterion: the line every check of the tile prints, "tile check FAIL
# <criterion>: <what>" (tile/check.tcl prints its own the same way)
proc tile::fail_line {crit msg} { return "tile check FAIL $crit: $msg" }

# the macro placer's own pin-alignment warning (MPL-0002) in the flow's log of
# macro placement: a list of failure lines (none when the log has none)
proc tile::mpl_fails {logs} {
    set ml [file join $logs 2_2_floorplan_macro.log]
    if {![file exists $ml]} { return [list [tile::fail_line macro-place "no macro placement log $ml"]] }
    return [lmap m [regexp -all -inline -line {^.*MPL-0002.*$} [tile::readfile $ml]] {tile::fail_line macro-place [string trim $m]}]
}

# run the OpenROAD checks of tile/check.tcl on a database: 'call' is the
# procedure to run (tcheck::final, tcheck::floorplan), env the environment
# (KEY=value ...) with TILE_OUT; the script and its log are written to the
# folder d (run name: check_<tag>.tcl / .log). Returns {failure-lines figures}:
# the "tile check FAIL" lines it printed and the dict of its figures; a run
# that failed without printing one gives a failure line of its own.
proc tile::openroad_check {d tag call env} {
    variable root
    set sc [file join $d check_$tag.tcl]
    set log [file join $d check_$tag.log]
    set fh [open $sc w]
    puts $fh "# generated by tile/tile.tcl: the checks of tile/check.tcl"
    puts $fh "source [file join $root tile check.tcl]"
    puts $fh "if {\[catch {$call} err\]} { puts \"tile check FAIL openroad: \$err\"; exit 1 }"
    puts $fh "tcheck::finish"
    close $fh
    file delete -force $log
    set rc [catch {exec env {*}$env openroad -no_init -no_splash -exit $sc >& $log}]
    set txt [expr {[file exists $log] ? [tile::readfile $log] : ""}]
    set fails [regexp -all -inline -line {^tile check FAIL .*$} $txt]
    # the script stopped on an error: OpenROAD's own message, and where the log is
    if {[regexp -line {^\[ERROR [^\]]*\].*$} $txt e]} {
        set fails [lmap m $fails {expr {[string match "tile check FAIL openroad: *" $m] ? [tile::fail_line openroad "$e (see $log)"] : $m}}]
    }
    if {$rc && ![llength $fails]} { lappend fails [tile::fail_line openroad "the check script $sc failed (see $log)"] }
    if {!$rc && ![regexp -line {^check: all OpenROAD checks passed$} $txt]} {
        lappend fails [tile::fail_line openroad "the check script $sc ended without its verdict (see $log)"]
    }
    set F {}
    foreach {- k v} [regexp -all -inline -line {^check: figure (\S+) = (.*)$} $txt] { dict set F $k $v }
    return [list $fails $F]
}

proc tile::check {info t0} {
    variable root; variable flow; variable py; variable kit
    set d [dict get $info dir]
    set name [dict get $info name]
    set macros [dict get $info macros]
    set res [file join $d orfs results ihp-sg13g2 [dict get $info nick] base]
    set logs [file join $d orfs logs ihp-sg13g2 [dict get $info nick] base]
    # ---- OpenROAD checks -----------------------------------------------------
    set plat [file join $flow platforms ihp-sg13g2]
    set env [list TILE_DB=[file join $res 6_final.odb] TILE_SDC=[file join $res 6_final.sdc] \
        TILE_SPEF=[file join $res 6_final.spef] \
        "TILE_LIBS_SLOW=[file join $plat lib sg13g2_stdcell_slow_1p08V_125C.lib] [tile::all $macros libs slow]" \
        "TILE_LIBS_FAST=[file join $plat lib sg13g2_stdcell_fast_1p32V_m40C.lib] [tile::all $macros libs fast]" \
        "TILE_MACRO_INST=[tile::all $macros inst]" TILE_OUT=[file join $d check.tsv] PLATFORM_DIR=$plat \
        TILE_CDL=[file join $d lvs tile.cdl] \
        "TILE_CDL_MASTERS=[file join $plat cdl sg13g2_stdcell.cdl] [file join $d lvs macros_sch.spice]"]
    file mkdir [file join $d lvs]
    tile::lvs_masters $info [file join $d lvs]
    lassign [tile::openroad_check $d final tcheck::final $env] fails F
    lappend fails {*}[tile::mpl_fails $logs]
    # ---- detailed-route violations ---------------------------------------------
    set rl [tile::readfile [file join $logs 5_2_route.log]]
    set nv [tile::drt_violations $rl]
    dict set F drt_violations $nv
    if {$nv eq "" || $nv != 0} { lappend fails [tile::fail_line drt "detailed route ended with '$nv' violations"] }
    # hold repair by the flow (CTS and global-route steps)
    set nh 0
    foreach lg {4_1_cts.log 5_1_grt.log} {
        foreach {- k} [regexp -all -inline {Inserted (\d+) hold buffers} [tile::readfile [file join $logs $lg]]] { incr nh $k }
    }
    dict set F hold_buffers_inserted $nh
    # ---- KLayout DRC (background) and LVS ---------------------------------------
    set gds [file join $res 6_final.gds]
    set drcdir [file join $d drc]
    file delete -force $drcdir
    set drc_rc [tile::bg "[list $py [file join $kit libs.tech klayout tech drc run_drc.py] --path=$gds --topcell=taf_rf_tile --run_dir=$drcdir --antenna --no_density]" [file join $d drc.log]]
    set ld [file join $d lvs]
    tile::lvs_sanitize $ld
    set lvs [tile::lvs $info $gds $ld]
    dict set F lvs [lindex $lvs 0]
    if {[lindex $lvs 0] ne "match"} { lappend fails [tile::fail_line lvs [lindex $lvs 1]] }
    set rcd [tile::wait $drc_rc]
    # a crash of the deck (no complete report) is run again, here in the foreground:
    # three runs in all, as every flow (so::kit_drc); a report with violations is not
    set derr ""
    if {[catch {so::klayout_count $drcdir $rcd} cats]} {
        puts "drc: the kit deck gave no complete report (try 1 of 3: $cats), running it again"
        if {[catch {so::kit_drc $py $gds taf_rf_tile $drcdir [file join $d drc.log] 2} cats]} { set derr "try 1: $cats" }
    }
    if {$derr ne ""} {
        lappend fails [tile::fail_line drc "the kit deck: $derr (see [file join $d drc.log])"]
        dict set F drc_violations ?
    } else {
        set nd 0
        dict for {c v} $cats { incr nd $v }
        dict set F drc_violations $nd
        if {$nd} { lappend fails [tile::fail_line drc "the kit deck: $nd violations ($cats)"] }
    }
    dict set F run_time_s [expr {[clock seconds] - $t0}]
    if {[dict exists $info flow_s]} { dict set F orfs_flow_s [dict get $info flow_s] }
    if {[dict exists $info logic_um2]} { dict set F stdcell_area_um2 [dict get $info logic_um2] }
    dict set F liberty [join [lmap n [dict get $info names] {string cat views/ $n}] ", "]
    dict set F cores [dict get $info cores]
    # ---- figures ---------------------------------------------------------------
    set f [open [file join $d figures.tsv] w]
    puts $f "figure\tvalue"
    dict for {k v} $F { puts $f "$k\t$v" }
    close $f
    puts ""
    puts "tile $name ([dict get $info libnote])"
    foreach {k lab} [tile::figs] {
        if {[dict exists $F $k]} { puts [format "  %-52s %s" $lab [dict get $F $k]] }
    }
    if {[dict exists $F macro_signal_pins]} { puts [format "  %-52s %s" "macro signal pins" [dict get $F macro_signal_pins]] }
    puts [format "  %-52s %s" "clock period (ns)" [dict get $info period]]
    puts "  (1) run_drc.py --antenna --no_density: a test tile for the client proof, not filled, so not a"
    puts "      finished tile: the density and fill rules are not applied"
    tile::report $info $F $fails
    if {[llength $fails]} {
        foreach m $fails { puts $m }
        error "[llength $fails] check(s) failed ([join [lsort -unique [lmap m $fails {lindex [regexp -inline {^tile check FAIL ([^:]+):} $m] 1}]] {, }])"
    }
    puts "tile: $name: all checks passed"
}

# short report of the run: build/tile/<name>/report.md; FORM=full also
# reports/tile_<name>.md (committed)
proc tile::report {info F fails} {
    variable root
    set name [dict get $info name]
    set g [tile::figs]
    set L {}
    set names [dict get $info names]
    lappend L "# Tile [join $names { + }]: the register files' real client on ORFS ihp-sg13g2"
    lappend L ""
    lappend L "Written by \`tile/tile.tcl\` (\`make tile TILE_RF=\"[join $names]\"\`) from the run of [clock format [clock seconds] -format %Y-%m-%d];"
    lappend L "every figure below comes from that run. [dict get $info libnote]."
    lappend L ""
    lappend L "- Logic: \`tile/rtl/taf_rf_tile.v\` + \`rtl/taf_counter.v\`: per channel, loads the 128-bit TAF words row by row"
    lappend L "  through its macro's write port, then plays them cyclically, fetching the next TAF_L/TAF_H rows through"
    lappend L "  the read port while a row plays. Clock [dict get $info period] ns, corners slow (1.08 V 125 C) and fast (1.32 V -40 C)."
    foreach m [dict get $info macros] {
        set n [dict get $m name]
        lappend L "- Channel [dict get $m ch], macro \`[dict get $m inst]\` = $n: \`views/$n/$n.lef\` and the block's GDS; origin on the LEF's pin grid ([join [dict get $m grid] { um x }] um)."
    }
    lappend L "- PDN: platform grid plus Metal5 straps over each macro (\`tile/pdn.tcl\`) to its Metal4 stripes and TopMetal1."
    lappend L ""
    lappend L "| figure | value |"
    lappend L "|---|---|"
    foreach {k lab} $g { if {[dict exists $F $k]} { lappend L "| $lab | [dict get $F $k] |" } }
    lappend L ""
    lappend L "DRC: the kit's \`run_drc.py --antenna --no_density\`: this is a test tile for the client proof, not filled,"
    lappend L "so not a finished tile; density and fill rules are not applied. LVS: netgen, the final GDS extracted by Magic"
    lappend L "against the flow's netlist (\`write_cdl\`, fillers included) with the standard cells' CDL and the macros' own"
    lappend L "transistor-level schematics (\`cells/rf/netlist.tcl\`). Run time on [dict get $info cores] cores."
    if {[llength $fails]} { lappend L "" "**FAILED:** [join $fails {; }]" }
    set txt [join $L \n]
    set f [open [file join [dict get $info dir] report.md] w]; puts $f $txt; close $f
    if {[info exists ::env(FORM)] && $::env(FORM) eq "full"} {
        set f [open [file join $root reports tile_$name.md] w]; puts $f $txt; close $f
        puts "tile: reports/tile_$name.md"
    }
}

# netgen LVS of the final GDS: returns {match|mismatch why}
proc tile::lvs {info gds ld} {
    variable root; variable py; variable kit
    foreach f [glob -nocomplain -directory $ld *.ext] { file delete $f }
    exec $py [file join $root tile lvs_prep.py] $gds [file join $ld tile_lvs.gds] {*}[tile::all [dict get $info macros] gds] >& [file join $ld prep.log]
    set rc [catch {exec env TILE_GDS=[file join $ld tile_lvs.gds] TILE_TOP=taf_rf_tile TILE_DIR=$ld TILE_SCH=[file join $ld tile_sch.cdl] PDK=ihp-sg13g2 \
        magic -dnull -noconsole -rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc] [file join $root tile extract.tcl] \
        </dev/null >& [file join $ld extract.log]} err]
    if {$rc || ![file exists [file join $ld taf_rf_tile.spice]]} { return [list mismatch "Magic extraction failed (see $ld/extract.log)"] }
    return [tile::lvs_compare $ld]
}

# netgen on the netlists in the folder ld: the extracted taf_rf_tile.spice against
# the standard cells (stdcell_x.cdl), the macros (macros_sch.spice) and the tile
# (tile_sch.cdl); a missing netlist is a mismatch. Returns {match|mismatch why}.
proc tile::lvs_compare {ld} {
    variable kit
    foreach f [list taf_rf_tile.spice stdcell_x.cdl macros_sch.spice tile_sch.cdl] {
        if {![file exists [file join $ld $f]]} { return [list mismatch "netlist $f missing in $ld"] }
    }
    set sc [file join $ld lvs.tcl]
    set f [open $sc w]
    puts $f "set lay \[readnet spice [file join $ld taf_rf_tile.spice]\]"
    puts $f "set sch \[readnet spice [file join $ld stdcell_x.cdl]\]"
    puts $f "readnet spice [file join $ld macros_sch.spice] \$sch"
    puts $f "readnet spice [file join $ld tile_sch.cdl] \$sch"
    puts $f "lvs \"\$lay taf_rf_tile\" \"\$sch taf_rf_tile\" [file join $kit libs.tech netgen ihp-sg13g2_setup.tcl] [file join $ld lvs.txt] -json"
    close $f
    set here [pwd]; cd $ld
    file delete -force [file join $ld lvs.txt] [file join $ld netgen.log]
    catch {exec netgen -batch source $sc >& [file join $ld netgen.log]}
    cd $here
    # netgen 1.5.321 prints "... property errors." / "Property errors were found.":
    # any mention fails (tools/signoff.tcl)
    # ... and the pin order of the .subckt lines (netgen matches top pins by name)
    lassign [so::lvs_verdict [file join $ld lvs.txt] [file join $ld netgen.log] taf_rf_tile [file join $ld taf_rf_tile.spice] \
        [lmap f {stdcell_x.cdl macros_sch.spice tile_sch.cdl} {file join $ld $f}]] ok why
    if {!$ok} { return [list mismatch "$why (see $ld/lvs.txt)"] }
    set nc [regexp -all {Netlists match uniquely} [tile::readfile [file join $ld lvs.txt]]]
    return [list match "$nc circuits match uniquely, no property or port errors, the top's pins in the schematic's order"]
}

proc tile::main {argv} {
    set o [dict create -name $tile::names -step all]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (allowed: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    set step [dict get $o -step]
    if {$step ni {all config flow check names}} { error "option '-step' = '$step' not allowed (allowed: all, config, flow, check, names)" }
    if {$step eq "names"} { puts $tile::names; return }
    set names [dict get $o -name]
    foreach n $names { tile::variant $n }
    set t0 [clock seconds]
    if {$step in {all config flow}} {
        set info [tile::config $names]
    } else {
        source [file join $tile::root build tile [tile::key $names] info.tcl]
    }
    if {$step in {all flow}} { set info [tile::flow $info] }
    if {$step in {all check}} { tile::check $info $t0 }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "tile.tcl"} {
    if {[catch {tile::main $::argv} err]} {
        puts stderr "tile: $err"
        exit 1
    }
}
