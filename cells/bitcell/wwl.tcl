# cells/bitcell/wwl.tcl -- write-word-line tracks of rf_bitcell for a
# column-muxed register file (issue 13). Kept apart from layout.tcl: it only
# post-processes the geometry of bitcell::geom, so a change of the cell's
# devices (e.g. the read stack) carries over unchanged.
#
# A register file with column mux m interleaves the columns of a bit (physical
# column c = bit*m + bank); every row has one write word line per bank, and all
# m of them cross every cell of the row on Metal3:
#
#   track k (bank k) at y = y(WWL) - k * 0.41   (track 0 = today's WWL)
#
# Only one of them is the cell's own: the access gates (ax1, ax2) of a cell of
# bank k are strapped to track k (via2 on their Metal2 pads, which are
# lengthened down to the track). The cell draws only its own track, as its
# WWL pin, so its interface and its extracted netlist are the same for every
# bank; the other tracks are drawn by the block over the array (cells/rf/layout.tcl).
#
#   bitcell::wwl_tracks n ?name value ...?  -> list of the n track centres (y, um,
#                                            unmirrored cell); error if they do not fit
#   bitcell::wwl_geom sel ?name value ...?  -> geometry dict as bitcell::geom, access
#                                            gates on track sel. sel 0 is bitcell::geom
#                                            itself (the default cell, unchanged)
#   bitcell::wwl_master sel                 -> Magic cell name: rf_bitcell, rf_bitcell_w<sel>
source [file join [file dirname [file normalize [info script]]] layout.tcl]

proc bitcell::wwl_master {sel} {
    return [expr {$sel == 0 ? "rf_bitcell" : "rf_bitcell_w$sel"}]
}

proc bitcell::wwl_tracks {n args} {
    if {$n ni {1 2 4}} { error "parameter 'wwl_tracks' = '$n' not allowed (one of: 1, 2, 4)" }
    variable R
    set g [bitcell::geom {*}$args]
    lassign [dict get $g pins WWL] - - y0 - y1
    set yc [expr {($y0 + $y1) / 2.0}]
    set hw [expr {($y1 - $y0) / 2.0}]
    set p [dict get $R m2_pitch]
    set ys {}
    for {set k 0} {$k < $n} {incr k} { lappend ys [bitcell::snap [expr {$yc - $k * $p}]] }
    # the lowest track keeps half the Metal3 space (0.105) from the cell edge,
    # so the mirrored row below keeps 0.21; the tracks must stay clear of the
    # read word line above (0.41 pitch by construction)
    set lo [expr {[lindex $ys end] - $hw}]
    if {$lo < [dict get $R edge] - 1e-9} {
        error "parameter 'wwl_tracks' = '$n' does not fit the cell (lowest track edge at [format %.3f $lo] um, allowed >= [dict get $R edge] um)"
    }
    return $ys
}

proc bitcell::wwl_geom {sel args} {
    if {![string is integer -strict $sel] || $sel < 0 || $sel > 3} {
        error "parameter 'wwl_sel' = '$sel' not allowed (0 .. 3)"
    }
    set g [bitcell::geom {*}$args]
    if {$sel == 0} { return $g }
    set ys [bitcell::wwl_tracks [expr {$sel < 2 ? 2 : 4}] {*}$args]
    set yt [lindex $ys $sel]
    lassign [dict get $g pins WWL] ly wx0 wy0 wx1 wy1 dir
    set yc [expr {($wy0 + $wy1) / 2.0}]
    set hw [expr {($wy1 - $wy0) / 2.0}]
    set out {}
    set straps {}
    foreach s [dict get $g shapes] {
        lassign $s l x0 y0 x1 y1
        # the access-gate straps: via2 on the WWL track; the WWL Metal3 itself
        if {$l eq "via2" && abs(($y0 + $y1) / 2.0 - $yc) < 1e-6} { lappend straps [list $x0 $x1 $y0 $y1]; continue }
        if {$s eq [list $ly $wx0 $wy0 $wx1 $wy1]} continue
        lappend out $s
    }
    if {[llength $straps] != 2} { error "bitcell::wwl_geom: found [llength $straps] WWL straps, want 2 (ax1, ax2)" }
    foreach st $straps {
        lassign $st x0 x1 y0 y1
        set hv [expr {($y1 - $y0) / 2.0}]
        # via2 on track sel; the Metal2 pad (0.055 end enclosure, as the RWL
        # strap) runs down from the original pad to it
        lappend out [list via2 $x0 [bitcell::snap [expr {$yt - $hv}]] $x1 [bitcell::snap [expr {$yt + $hv}]]]
        lappend out [list metal2 $x0 [bitcell::snap [expr {$yt - $hv - 0.055}]] $x1 [bitcell::snap $yc]]
    }
    set r [list metal3 $wx0 [bitcell::snap [expr {$yt - $hw}]] $wx1 [bitcell::snap [expr {$yt + $hw}]]]
    lappend out $r
    dict set g shapes $out
    dict set g pins WWL [concat $r $dir]
    set L {}
    foreach lb [dict get $g labels] {
        if {[lindex $lb 0] eq "WWL"} { set lb [list WWL {*}$r [lindex $lb end]] }
        lappend L $lb
    }
    dict set g labels $L
    dict set g wwl_sel $sel
    return $g
}
