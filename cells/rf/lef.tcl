# cells/rf/lef.tcl -- LEF abstract of a register-file variant (issue 14).
#
#   tclsh cells/rf/lef.tcl ?-params {name value ...}? ?-out F? ?-ext F?
#
# Geometry from the layout generator (rflay::plan in cells/rf/layout.tcl: the
# shapes Magic paints), antenna figures from the layout's extracted netlist
# (build/rf/<name>/layout/<name>.lvs.spice: gate W*L and drain/source area
# of the devices on each pin net). Origin = lower left corner of the block's
# boundary, as in the GDS (cells/rf/magic.tcl). Written:
#   CLASS BLOCK, SIZE = the boundary, SYMMETRY X Y, FOREIGN <name> 0 0;
#   signal pins: the Metal4 stubs and bars of rflay::pins_m4 (DOUT on the top
#   edge, inputs on the bottom edge, on the ORFS ihp-sg13g2 track grid);
#   VDD / VSS: the Metal4 stripes at the left and right edges;
#   OBS: the whole boundary on every metal layer below the pin layer, and on
#   the pin layer (Metal4) everything but the pin bands and supply stripes,
#   kept 0.21 um (Metal4 spacing) from every pin.
# Placement grid: origin x a multiple of 0.42 um (the Metal2/Metal4 track
# pitch), y of 0.48 um (Metal3/Metal5). The grid and the orientations that
# keep the pins on tracks are written into the LEF header.
# Default output: views/<name>/<name>.lef. Exits 1 and says why on failure.
source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval lef {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
    # metal layers: Magic name -> LEF name, bottom up
    variable layers {metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5}
}

proc lef::opts {argv} {
    if {[llength $argv] % 2} { error "options must be -name value pairs" }
    set o [dict create -params {} -out "" -ext ""]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (allowed: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    return $o
}

proc lef::f {x} { return [format %.3f [expr {abs($x) < 5e-4 ? 0.0 : $x}]] }

# per net: gate area (W*L) and diffusion area (ad/as) of the devices of the
# top cell of the extracted netlist (um2)
proc lef::antenna {path top} {
    if {![file exists $path]} { error "no extracted netlist $path: build the layout first (tclsh cells/rf/flow.tcl layout)" }
    set f [open $path]; set txt [string map {"\n+" " "} [read $f]]; close $f
    set in 0
    set gate {}; set diff {}
    foreach line [split $txt \n] {
        if {[regexp "^\\.subckt $top " $line]} { set in 1; continue }
        if {!$in} continue
        if {[string match .ends* $line]} break
        if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_[np]mos\s+(.*)$} $line -> d g s prm]} continue
        set v {}
        foreach kv $prm { if {[regexp {^(\w+)=(.*)$} $kv -> k x]} { dict set v $k [lef::si $x] } }
        dict set gate $g [expr {([dict exists $gate $g] ? [dict get $gate $g] : 0) + [dict get $v w] * [dict get $v l] * 1e12}]
        foreach {n a} [list $d ad $s as] {
            if {[dict exists $v $a]} {
                dict set diff $n [expr {([dict exists $diff $n] ? [dict get $diff $n] : 0) + [dict get $v $a] * 1e12}]
            }
        }
    }
    if {!$in} { error "no .subckt $top in $path" }
    return [list $gate $diff]
}

proc lef::si {x} {
    set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $x -> v s]} {
        return [expr {$v * ($s eq "" ? 1.0 : [dict get $m $s])}]
    }
    error "cannot read the number '$x'"
}

proc lef::write {o} {
    variable root; variable layers
    set pl [rflay::plan {*}[dict get $o -params]]
    set p [dict get $pl params]
    set n [dict get $p name]
    lassign [dict get $pl bbox] bx0 by0 bx1 by1
    set W [expr {$bx1 - $bx0}]; set H [expr {$by1 - $by0}]
    lassign [rflay::pin_grid] gx gy
    set ext [dict get $o -ext]
    if {$ext eq ""} { set ext [file join $root build rf $n layout $n.lvs.spice] }
    lassign [lef::antenna $ext $n] gate diff
    # highest metal layer drawn (top cell and bitcell)
    set used {}
    foreach s [dict get $pl shapes] { dict set used [lindex $s 0] 1 }
    foreach s [dict get [bitcell::geom {*}[dict get $p cell]] shapes] { dict set used [lindex $s 0] 1 }
    set top ""
    foreach {ml ln} $layers { if {[dict exists $used $ml]} { set top $ml } }
    # pin shapes, block coordinates relative to the boundary's lower left
    set ps {}
    foreach s [dict get $pl pinshapes] {
        lassign $s net ly x0 y0 x1 y1
        dict lappend ps $net [list $ly [expr {$x0 - $bx0}] [expr {$y0 - $by0}] [expr {$x1 - $bx0}] [expr {$y1 - $by0}]]
    }
    set pins [rf::pins $p]
    # pin layer OBS: the boundary minus the pin bands (bottom and top) and the
    # supply stripes (left and right), 0.21 um clear of every pin shape
    set sp 0.21
    set xl 0.0; set xr $W; set yb 0.0; set yt $H
    foreach pn $pins {
        foreach r [dict get $ps $pn] {
            lassign $r ly x0 y0 x1 y1
            if {$pn in {VDD VSS}} {
                if {$x0 < $W / 2} { set xl [expr {max($xl, $x1 + $sp)}] } else { set xr [expr {min($xr, $x0 - $sp)}] }
            } elseif {$y0 < $H / 2} {
                set yb [expr {max($yb, $y1 + $sp)}]
            } else {
                set yt [expr {min($yt, $y0 - $sp)}]
            }
        }
    }
    set out [dict get $o -out]
    if {$out eq ""} { set out [file join $root views $n $n.lef] }
    file mkdir [file dirname $out]
    set mirror_ok [expr {abs($W / $gx - round($W / $gx)) < 1e-6}]
    set L {}
    lappend L "# $n: LEF abstract generated by cells/rf/lef.tcl from the layout generator"
    lappend L "# (cells/rf/layout.tcl) and the layout's extracted netlist (antenna areas). Do not edit."
    lappend L "# Origin = lower left corner of the boundary (prBoundary of the GDS)."
    lappend L "# Placement grid: origin x a multiple of $gx um, y a multiple of $gy um: every signal pin is"
    lappend L "# then centred on an ORFS ihp-sg13g2 Metal4 track (make_tracks.tcl: Metal2/Metal4 x pitch $gx,"
    lappend L "# Metal3/Metal5 y pitch $gy, from the die origin)."
    lappend L "# Orientations keeping the pins on tracks: [expr {$mirror_ok ? "R0 MX MY R180" : "R0 MX"}]."
    lappend L "# (The width [lef::f $W] um is [expr {$mirror_ok ? "" : "not "}]a multiple of $gx um.)"
    lappend L "VERSION 5.8 ;" {BUSBITCHARS "[]" ;} {DIVIDERCHAR "/" ;} ""
    lappend L "MACRO $n" "  CLASS BLOCK ;" "  ORIGIN 0 0 ;" "  FOREIGN $n 0 0 ;"
    lappend L "  SIZE [lef::f $W] BY [lef::f $H] ;" "  SYMMETRY X Y ;"
    set done {}
    foreach pn $pins {
        if {[dict exists $done $pn]} continue
        dict set done $pn 1
        lappend L "  PIN $pn"
        if {$pn in {VDD VSS}} {
            lappend L "    DIRECTION INOUT ;" "    USE [expr {$pn eq "VDD" ? "POWER" : "GROUND"}] ;"
        } else {
            lappend L "    DIRECTION [expr {[string match DOUT* $pn] ? "OUTPUT" : "INPUT"}] ;"
            lappend L "    USE [expr {$pn eq "CLK" ? "CLOCK" : "SIGNAL"}] ;"
            set ga [expr {[dict exists $gate $pn] ? [dict get $gate $pn] : 0}]
            set da [expr {[dict exists $diff $pn] ? [dict get $diff $pn] : 0}]
            if {$ga == 0 && $da == 0} { error "pin $pn: no device on the net in $ext" }
            if {$da > 0} { lappend L "    ANTENNADIFFAREA [format %.4f $da] ;" }
            if {$ga > 0} { lappend L "    ANTENNAMODEL OXIDE1 ;" "    ANTENNAGATEAREA [format %.4f $ga] ;" }
        }
        set rs [dict get $ps $pn]
        if {$pn in {VDD VSS}} {
            # one PORT per stripe
            foreach r $rs {
                lassign $r ly x0 y0 x1 y1
                lappend L "    PORT" "      LAYER [dict get $layers $ly] ;" \
                    "        RECT [lef::f $x0] [lef::f $y0] [lef::f $x1] [lef::f $y1] ;" "    END"
            }
        } else {
            lappend L "    PORT"
            foreach ly [lsort -unique [lmap r $rs {lindex $r 0}]] {
                lappend L "      LAYER [dict get $layers $ly] ;"
                foreach r [lsearch -all -inline -exact -index 0 $rs $ly] {
                    lassign $r - x0 y0 x1 y1
                    lappend L "        RECT [lef::f $x0] [lef::f $y0] [lef::f $x1] [lef::f $y1] ;"
                }
            }
            lappend L "    END"
        }
        lappend L "  END $pn"
    }
    # OBS
    lappend L "  OBS"
    set pinlayer [lsort -unique [lmap s [dict get $pl pinshapes] {lindex $s 1}]]
    if {[llength $pinlayer] != 1} { error "pins on more than one layer ($pinlayer)" }
    foreach {ml ln} $layers {
        if {$ml eq $pinlayer} {
            lappend L "    LAYER $ln ;" "      RECT [lef::f $xl] [lef::f $yb] [lef::f $xr] [lef::f $yt] ;"
        } else {
            lappend L "    LAYER $ln ;" "      RECT 0 0 [lef::f $W] [lef::f $H] ;"
        }
        if {$ml eq $top} break
    }
    lappend L "  END" "END $n" "" "END LIBRARY"
    set tmp $out.tmp
    set f [open $tmp w]; puts $f [join $L \n]; close $f
    file rename -force $tmp $out
    puts "lef: $out ($n [lef::f $W] x [lef::f $H] um, [dict size $done] pins on [dict get $layers $pinlayer], OBS Metal1..[dict get $layers $top], grid $gx x $gy um)"
    return $out
}

if {[info exists ::argv0] && [file tail $::argv0] eq "lef.tcl"} {
    if {[catch {lef::write [lef::opts $::argv]} err]} {
        puts stderr "lef: $err"
        exit 1
    }
}
