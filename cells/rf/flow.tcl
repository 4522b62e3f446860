# cells/rf/flow.tcl -- layout, sign-off and extraction of the register file.
#
#   tclsh cells/rf/flow.tcl layout ?-params {..}? ?-dir D?   Magic: layout, Magic DRC,
#                                              GDS, LVS netlist, C-extracted netlist
#   tclsh cells/rf/flow.tcl drc ?..?           kit KLayout deck (--antenna --no_density),
#                                              zero errors, and Magic DRC zero
#   tclsh cells/rf/flow.tcl lvs ?..?           netgen against the schematic netlist:
#                                              "match uniquely", no property errors, pins
#   tclsh cells/rf/flow.tcl publish ?..?       GDS -> build/gds/<name>.gds, extracted
#                                              netlist -> build/rf/<name>/ext/ with its
#                                              parallel devices merged (cells/rf/merge.tcl;
#                                              the LVS netlist is not touched), area row
#   tclsh cells/rf/flow.tcl png ?..?           layout picture for the datasheet
# -params: generator overrides (name value ...). Default folder:
# build/rf/<name>/layout. -bitcell: folder of the rf_bitcell master (taken in as
# <name>_bitcell, cells/rf/magic.tcl); default
# build/bitcell/layout, or, when -params overrides the cell's sizes, a cell
# drawn with those sizes in <dir>/bitcell. Every step exits 1 and says why on failure.
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] layout.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tools signoff.tcl]
source [file join [file dirname [file normalize [info script]]] variants.tcl]
source [file join [file dirname [file normalize [info script]]] merge.tcl]
namespace eval flow {
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    variable py  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
}

proc flow::opts {argv} {
    if {[llength $argv] % 2} { error "options must be -name value pairs" }
    # -bitcell: folder of a drawn rf_bitcell.mag; "" = draw the variant's own
    # cell (its 'cell' parameters: the read drive widens the read stack) in
    # <dir>/bitcell, so that no variant depends on another's build
    set o [dict create -params {} -dir "" -bitcell ""]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (allowed: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    set p [rf::params {*}[dict get $o -params]]
    dict set o p $p
    if {[dict get $o -dir] eq ""} {
        dict set o -dir [file join $::cetaf_root build rf [dict get $p name] layout]
    }
    dict set o -dir [file normalize [dict get $o -dir]]
    return $o
}

# the bitcell master to tile: drawn here from the variant's own 'cell'
# parameters (the read drive widens the read stack) into <dir>/bitcell, so that the block can never be tiled
# with a master of other sizes than its schematic, and no variant depends on
# another's build. -bitcell DIR uses a master drawn elsewhere.
proc flow::bitcell {o} {
    if {[dict get $o -bitcell] ne ""} { return [file normalize [dict get $o -bitcell]] }
    set cell [dict get $o p cell]
    set bd [file join [dict get $o -dir] bitcell]
    # mux > 1: also the masters of the other banks (cells/bitcell/wwl.tcl)
    set mux [dict get $o p mux]
    set wwl [expr {$mux > 1 ? [list -wwl $mux] : {}}]
    if {[catch {exec tclsh [file join $::cetaf_root cells bitcell flow.tcl] layout -dir $bd \
            -rows 1 -cols 1 -params $cell {*}$wwl 2>@1} out]} {
        error "bitcell with '$cell' could not be drawn: $out"
    }
    puts $out
    return $bd
}

proc flow::name {o} { return [dict get $o p name] }

proc flow::layout {o} {
    variable kit
    set dir [dict get $o -dir]
    set n [flow::name $o]
    # what the layout cannot draw stops here, before the folder is made
    rflay::check [dict get $o p]
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *.gds *.spice magic_drc.txt plan.txt floorplan.tsv] { file delete $f }
    set ::env(RF_DIR) $dir
    set ::env(RF_PARAMS) [dict get $o -params]
    set ::env(RF_BITCELL_DIR) [flow::bitcell $o]
    set ::env(PDK) ihp-sg13g2
    set rc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set log [file join $dir magic.log]
    set t0 [clock seconds]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc \
            [file join $::cetaf_root cells rf magic.tcl] </dev/null >& $log} err]} {
        # the generator's own message (e.g. a row that does not fit)
        set f [open $log]; set why [lsearch -inline -regexp [split [read $f] \n] {^rf magic: }]; close $f
        error "magic failed (see $log): [expr {$why ne "" ? $why : $err}]"
    }
    foreach f [list $n.gds $n.lvs.spice $n.spice magic_drc.txt plan.txt floorplan.tsv] {
        if {![file exists [file join $dir $f]]} { error "layout: $f not written (see $log)" }
    }
    rf::netlist [file join $dir sch.spice] {*}[dict get $o -params]
    puts "layout: $n written to $dir ([expr {[clock seconds] - $t0}] s)"
}

proc flow::drc {o} {
    set dir [dict get $o -dir]
    set n [flow::name $o]
    set mcount [dict get [so::magic_count [file join $dir magic_drc.txt] $n] $n]
    puts "drc: Magic drc(full) $n: $mcount"
    set t0 [clock seconds]
    # a crash of the deck (no complete report) is run again, a report with violations is not
    variable py
    set cnt [so::kit_drc $py [file join $dir $n.gds] $n [file join $dir drc] [file join $dir drc.log]]
    set tot 0
    dict for {k v} $cnt { puts "drc: kit deck $n: $k $v"; incr tot $v }
    puts "drc: kit deck (--antenna --no_density) $n: $tot errors ([expr {[clock seconds] - $t0}] s)"
    set f [open [file join $dir signoff_drc.tsv] w]
    puts $f "cell\tmagic\tklayout"
    puts $f "$n\t$mcount\t$tot"
    close $f
    if {$tot || $mcount} { error "DRC: $n has $tot kit-deck errors and $mcount Magic errors" }
}

proc flow::lvs {o} {
    variable kit
    set dir [dict get $o -dir]
    set n [flow::name $o]
    set setup [file join $kit libs.tech netgen ihp-sg13g2_setup.tcl]
    set out [file join $dir lvs.txt]
    file delete -force $out [file join $dir lvs.log] [file join $dir signoff_lvs.tsv]
    foreach f [list $n.lvs.spice sch.spice] {
        if {![file exists [file join $dir $f]]} { error "LVS $n: netlist $f missing in $dir" }
    }
    set here [pwd]
    cd $dir
    catch {exec netgen -batch lvs "$n.lvs.spice $n" "sch.spice $n" $setup $out -json >& lvs.log}
    cd $here
    # netgen 1.5.321 reports a size mismatch as "Netlists match uniquely with
    # property errors." / "Property errors were found.": any mention fails
    # ... and the pin order of the .subckt lines (netgen matches top pins by name)
    lassign [so::lvs_verdict $out [file join $dir lvs.log] $n [file join $dir $n.lvs.spice] [list [file join $dir sch.spice]]] ok msg
    set why [expr {$ok ? {} : [list [string map {"property errors" "property errors (device sizes differ)"} $msg]]}]
    # every top-level pin must appear in the layout netlist's subcircuit line
    set f [open [file join $dir $n.lvs.spice]]; set lay [string map {"\n+" " "} [read $f]]; close $f
    regexp -line "^\\.subckt $n (.*)\$" $lay -> lpins
    foreach pn [rf::pins [dict get $o p]] {
        if {$pn ni $lpins} { set ok 0; lappend why "pin $pn missing from the layout" }
    }
    set f [open [file join $dir signoff_lvs.tsv] w]
    puts $f "cell\tresult"
    puts $f "$n\t[expr {$ok ? "match" : [join $why {; }]}]"
    close $f
    if {!$ok} { error "LVS $n: [join $why {; }] (see $out)" }
    set f [open [file join $dir lvs.log]]; set lg [read $f]; close $f
    set nd [lindex [regexp -all -inline {Circuit 1 contains (\d+) devices} $lg] end]
    puts "lvs: $n: circuits match uniquely, no property errors, [llength [rf::pins [dict get $o p]]] pins matched, in the schematic's order ($nd devices after merging)"
}

proc flow::publish {o} {
    set dir [dict get $o -dir]
    set n [flow::name $o]
    set p [dict get $o p]
    file mkdir [file join $::cetaf_root build gds]
    file copy -force [file join $dir $n.gds] [file join $::cetaf_root build gds $n.gds]
    set ed [file join $::cetaf_root build rf $n ext]
    file mkdir $ed
    # the simulation netlist: parallel devices (same nets, l, w) as one device with m;
    # none is left from an earlier run when the merge fails
    file delete -force [file join $ed $n.spice]
    set r [merge::netlist [file join $dir $n.spice] [file join $ed $n.spice]]
    puts "publish: [merge::summary $n.spice $r]"
    # area per bit from the block bounding box
    set f [open [file join $dir plan.txt]]; set txt [read $f]; close $f
    regexp -line {^bbox\t(\S+)\t(\S+)\t(\S+)\t(\S+)} $txt -> x0 y0 x1 y1
    set nb [expr {[dict get $p words] * [dict get $p bits]}]
    set area [expr {($x1 - $x0) * ($y1 - $y0)}]
    meas::write [file join $::cetaf_root build spec meas $n.area.extracted.tsv] [list \
        [list $n area_per_bit extracted - [format %.2f [expr {$area / $nb}]] um2 cells/rf/flow.tcl]]
    puts "publish: build/gds/$n.gds, $ed/$n.spice; block [format %.2f [expr {$x1-$x0}]] x [format %.2f [expr {$y1-$y0}]] um = [format %.0f $area] um2, [format %.2f [expr {$area / $nb}]] um2/bit"
}

# the layout picture of the datasheet: the GDS as KLayout draws it (the kit's layer
# colours, no text labels), lightened, under the floor plan the generator placed
# (rflay::floor_read): each region outlined in the colour of its kind and numbered (its
# name written in it where it fits), the numbers named in a legend beside it, a 10 um bar
proc flow::png {o} {
    variable py
    set dir [dict get $o -dir]
    set n [flow::name $o]
    # the committed picture of a listed variant comes from the full form (make
    # full); a short-form run (CI), or a variant not in spec/variants.tsv, draws
    # it under build/ instead
    set full [expr {[info exists ::env(FORM)] && $::env(FORM) eq "full" && $n in [variants::names]}]
    set out [file join $::cetaf_root [expr {$full ? "datasheets" : "build/rf/$n/datasheet"}] $n.png]
    set F [rflay::floor_read $dir]
    set f [open [file join $dir plan.txt]]; set txt [read $f]; close $f
    if {![regexp -line {^bbox\t(\S+)\t(\S+)\t(\S+)\t(\S+)} $txt -> x0 y0 x1 y1]} { error "png: no bbox in [file join $dir plan.txt]" }
    set W [expr {$x1 - $x0}]; set H [expr {$y1 - $y0}]
    # the layout at the largest scale that fits 900 x 860 pixels, in the block's aspect
    set s [expr {min(900.0 / $W, 860.0 / $H)}]
    set Wp [expr {round($W * $s)}]; set Hp [expr {round($H * $s)}]
    set s [expr {$Wp / $W}]
    set lay [file join $dir png_layout.png]
    exec $py [file join $::cetaf_root tools layout_png.py] [file join $dir $n.gds] $n $lay $Wp $Hp \
        --box 0 0 [format %.4f $W] [format %.4f $H] --no-text
    set col [dict create array "#1f4e9c" rwl "#b2182b" wwl0 "#d6604d" wwl1 "#9e0142" colr "#1a7837" \
        olat "#762a83" colw "#e08214" rpd "#8c510a" wpd "#01665e" clk "#c51b7d" latr "#4d9221" latw "#2166ac"]
    # one number per kind of region, in the order of the floor plan
    set num {}
    foreach r $F {
        lassign $r k lb
        if {![dict exists $num $k]} { dict set num $k [list [expr {[dict size $num] + 1}] $lb] }
    }
    set LW 330
    set Ht [expr {max($Hp, 60 + 22 * [dict size $num] + 60)}]
    set m "viewbox 0 0 [expr {$Wp + $LW}] $Ht\n"
    append m "fill white rectangle 0 0 [expr {$Wp + $LW}] $Ht\n"
    append m "image over 0,0 $Wp,$Hp '[file normalize $lay]'\n"
    append m "fill white fill-opacity 0.55 rectangle 0,0 $Wp,$Hp\nfill-opacity 1\n"
    append m "font 'DejaVu-Sans'\n"
    foreach r $F {
        lassign $r k lb a b c d
        set c0 [expr {[dict exists $col $k] ? [dict get $col $k] : "#000000"}]
        set px0 [expr {$a * $s}]; set px1 [expr {$c * $s}]
        set py0 [expr {($H - $d) * $s}]; set py1 [expr {($H - $b) * $s}]
        append m [format "fill none stroke '%s' stroke-width 2.5 rectangle %.1f,%.1f %.1f,%.1f\n" $c0 $px0 $py0 $px1 $py1]
        # the tag: number and name where the name fits, else the number
        # (written along a tall narrow region: the word-line driver strips)
        set t "[lindex [dict get $num $k] 0] $lb"
        set bw [expr {$px1 - $px0}]; set bh [expr {$py1 - $py0}]
        set rot [expr {$bh > $bw && [string length $t] * 7.2 + 10 > $bw && $bw >= 20 && [string length $t] * 7.2 + 10 <= $bh}]
        if {!$rot && ([string length $t] * 7.2 + 10 > $bw || $bh < 20)} { set t [lindex [dict get $num $k] 0] }
        set tw [expr {[string length $t] * 7.2 + 6}]
        set cx [expr {($px0 + $px1) / 2}]; set cy [expr {($py0 + $py1) / 2}]
        append m "push graphic-context\n"
        append m [format "translate %.1f,%.1f\n" $cx $cy]
        if {$rot} { append m "rotate -90\n" }
        append m [format "stroke none fill white rectangle %.1f,-9 %.1f,9\n" [expr {-$tw / 2}] [expr {$tw / 2}]]
        append m [format "fill '%s' font-size 12 text %.1f,4.5 '%s'\n" $c0 [expr {-$tw / 2 + 3}] $t]
        append m "pop graphic-context\n"
    }
    # legend
    set lx [expr {$Wp + 16}]
    append m [format "stroke none fill black font-size 14 text %d,24 '%s floor plan'\n" $lx $n]
    append m [format "font-size 10 fill '#444444' text %d,42 'regions as cells/rf/layout.tcl placed them'\n" $lx]
    set y 66
    dict for {k v} $num {
        lassign $v i lb
        append m [format "fill none stroke '%s' stroke-width 2.5 rectangle %d,%d %d,%d\n" [dict get $col $k] $lx [expr {$y - 11}] [expr {$lx + 22}] [expr {$y + 3}]]
        append m [format "stroke none fill black font-size 12 text %d,%d '%d  %s'\n" [expr {$lx + 30}] $y $i $lb]
        incr y 22
    }
    set bar [expr {10 * $s}]
    append m [format "stroke black stroke-width 3 line %d,%d %.1f,%d\n" $lx [expr {$y + 14}] [expr {$lx + $bar}] [expr {$y + 14}]]
    append m [format "stroke none fill black font-size 11 text %.1f,%d '10 um'\n" [expr {$lx + $bar + 8}] [expr {$y + 18}]]
    append m [format "text %d,%d '%.2f x %.2f um'\n" $lx [expr {$y + 40}] $W $H]
    set mvg [file join $dir floorplan.mvg]
    set f [open $mvg w]; puts $f $m; close $f
    file mkdir [file dirname $out]
    exec convert mvg:$mvg -strip png:$out.tmp.png
    file rename -force $out.tmp.png $out
    puts "png: $out (layout and floor plan: [llength $F] regions)"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "flow.tcl"} {
    set cmd [lindex $::argv 0]
    if {[catch {
        set o [flow::opts [lrange $::argv 1 end]]
        switch -- $cmd {
            layout  { flow::layout $o }
            drc     { flow::drc $o }
            lvs     { flow::lvs $o }
            publish { flow::publish $o }
            png     { flow::png $o }
            default { error "unknown step '$cmd' (layout drc lvs publish png)" }
        }
    } err]} {
        puts stderr "rf flow $cmd: $err"
        exit 1
    }
}
