# cells/bitcell/layout.tcl -- geometry of the rf_bitcell layout (pure Tcl) and the
# procs the register file uses to tile it.
#
#   bitcell::geom ?name value ...?   -> dict: w h shapes labels (um, unmirrored cell)
#   bitcell::pitch ?name value ...?  -> {w h}: abutment box (origin at the lower left)
#   bitcell::pins ?name value ...?   -> dict pin -> {layer x0 y0 x1 y1 direction}
#   bitcell::area ?name value ...?   -> w*h (um2)
#
# Parameters: those of params.tcl.
#
# Floor plan (x to the right, y up; see README.md for the picture):
#   y = 0      VSS rail (Metal1), p-substrate tie under it (shared by Y mirroring)
#   strips     nmos: read strip  RBL | ra(RWL) . rg(Q) | VSS
#                    write strip WBL | ax1(WWL) | Q | pd1(QB) | VSS | pd2(Q) | QB | ax2(WWL) | WBLB
#   y1, y2     poly contacts and the Metal1 cross-coupling (Q at y1, QB at y2)
#   strip      pmos (n-well): Q | pu1(QB) | VDD | pu2(Q) | QB, n-well tie to the right
#   y = h      VDD rail (Metal1), n-well shared by Y mirroring
# Bitlines on Metal2 (vertical): RBL, WBL, WBLB. Word lines on Metal3 (horizontal):
# WWL, RWL. The cell tiles by mirroring in X (columns) and in Y (rows).
source [file join [file dirname [file normalize [info script]]] params.tcl]

namespace eval bitcell {
    # Design-rule figures used by the floor plan (um), SG13G2.
    variable R [dict create \
        grid 0.005  cut 0.16  act_enc 0.07  cont_gate 0.11  series 0.24 \
        diff_space 0.21  m1_ext 0.05  m1_space 0.18  pc_pad 0.30  pc_act 0.14 \
        poly_end 0.18  tap_fet 0.33  nw_enc 0.31  nw_tap 0.24  via 0.20 \
        via_ext 0.045  via_enc 0.005  m2_pitch 0.41  m2_w 0.20  edge 0.105 \
        rail 0.30 tap_cut 0.09 ptap_len 0.66 \
        gat_d 0.07 poly_space 0.18 ]
}

proc bitcell::layout_ranges {} {
    set r {}
    foreach d {pu pd ax rg ra} {
        dict set r ${d}_w {0.30 2.0}
        dict set r ${d}_l {0.13 0.5}
    }
    # the read stack may be narrower than its contacts (dog-bone, see geom)
    foreach d {rg ra} { dict set r ${d}_w {0.15 2.0} }
    return $r
}

proc bitcell::layout_params {args} {
    set p [bitcell::params {*}$args]
    param::check $p [bitcell::layout_ranges]
    variable R
    dict for {k v} $p {
        set n [expr {$v / [dict get $R grid]}]
        if {abs($n - round($n)) > 1e-6} {
            error "parameter '$k' = '$v' is off the 0.005 um layout grid"
        }
    }
    foreach {a b why} {ax_w pd_w "one diffusion strip" ra_w rg_w "one diffusion strip" \
                       pu_l pd_l "one poly line per inverter"} {
        if {abs([dict get $p $a] - [dict get $p $b]) > 1e-9} {
            error "parameter '$a' = '[dict get $p $a]' must equal $b = '[dict get $p $b]' in the layout ($why)"
        }
    }
    return $p
}

proc bitcell::snap {x} {
    return [format %.3f [expr {round($x / 0.005) * 0.005}]]
}

proc bitcell::geom {args} {
    variable R
    set p [bitcell::layout_params {*}$args]
    dict with R {}
    foreach k [dict keys $p] { set $k [dict get $p $k] }
    set hc [expr {$cut / 2.0}]                 ;# half contact
    set cg [expr {$hc + $cont_gate}]            ;# contact centre to gate edge
    set he [expr {$hc + $act_enc}]              ;# contact centre to diffusion end
    set S {}
    set L {}

    # ---- x: read strip, then write strip ------------------------------------
    # A read stack narrower than a contact pad (cut + 2 act_enc = 0.30) is a
    # dog-bone: the strip is ra_w wide under the gates and between them, and
    # flares to 0.30 at the RBL and VSS contacts. A flared pad beside a gate
    # must keep Gat.d (GatPoly space to Activ, 0.07) from the poly that
    # crosses the strip, so its contact sits act_enc + gat_d = 0.14 from the
    # gate instead of cont_gate (Cnt.f, 0.11): each end of the strip grows by
    # 0.03, paid for by the series gap (0.24 -> 0.18, Gat.b poly space), so
    # the cell keeps its pitch. At 0.30 and above nothing changes.
    set pad   [expr {$cut + 2 * $act_enc}]
    set dog   [expr {$ra_w < $pad - 1e-9}]
    set cgr   [expr {$dog ? $hc + $act_enc + $gat_d : $cg}]
    set ser   [expr {$dog ? $series - 2 * ($cgr - $cg) : $series}]
    if {$ser < $poly_space - 1e-9} { error "bitcell: read-stack series gap $ser below the poly space $poly_space" }
    set xRBL  [expr {$edge + $m2_w / 2.0 + 0.065}]       ;# 0.27 with the rules above
    set raX0  [expr {$xRBL + $cgr}];       set raX1 [expr {$raX0 + $ra_l}]
    set rgX0  [expr {$raX1 + $ser}];       set rgX1 [expr {$rgX0 + $rg_l}]
    set xVSSB [expr {$rgX1 + $cgr}]
    set bL    [expr {$xRBL - $he}];        set bR [expr {$xVSSB + $he}]
    set xWBL  [expr {$bR + $diff_space + $he}]
    set ax1X0 [expr {$xWBL + $cg}];        set ax1X1 [expr {$ax1X0 + $ax_l}]
    set xQ    [expr {$ax1X1 + $cg}]
    set pd1X0 [expr {$xQ + $cg}];          set pd1X1 [expr {$pd1X0 + $pd_l}]
    set xVSS  [expr {$pd1X1 + $cg}]
    set pd2X0 [expr {$xVSS + $cg}];        set pd2X1 [expr {$pd2X0 + $pd_l}]
    set xQB   [expr {$pd2X1 + $cg}]
    set ax2X0 [expr {$xQB + $cg}];         set ax2X1 [expr {$ax2X0 + $ax_l}]
    set xWBLB [expr {$ax2X1 + $cg}]
    set aL    [expr {$xWBL - $he}];        set aR [expr {$xWBLB + $he}]
    # poly contacts: clear of the Q / QB Metal1 verticals by m1_space
    set pcoff [expr {$hc + $m1_space + $hc + $m1_ext}]   ;# 0.39
    set xPcAx1 [expr {$xQ - $pcoff}]
    # storage-gate contacts sit on the outer edge of their gate line so the pad
    # keeps 0.18 from the other gate line; their Metal1 extends in y, not x
    set xPcQB  [expr {$pd1X0 + $pc_pad / 2.0}]
    set xPcQ   [expr {$pd2X1 - $pc_pad / 2.0}]
    set xPcAx2 [expr {$xQB + $pcoff}]
    set xPcRg  [expr {$rgX0 + $pc_pad / 2.0}]
    set xPcRa  [expr {($raX0 + $raX1) / 2.0}]
    # Metal2 tracks
    set xRWL  [expr {$xRBL + $m2_pitch}]
    set xWWL1 [expr {$xWBL - $m2_pitch}]
    set xWWL2 $xPcAx2
    set xWBLBm [expr {$xWWL2 + $m2_pitch}]
    set w [expr {ceil(($xWBLBm + $m2_w / 2.0 + $edge) / 0.01 - 1e-6) * 0.01}]

    # ---- y -------------------------------------------------------------------
    # substrate tie at the bottom edge: its contact tap_cut (half the contact
    # spacing) above the edge, so mirrored neighbours' contacts keep 0.18
    set tapT [expr {$tap_cut + $cut + $act_enc}]
    set yN   [expr {$tapT + $tap_fet}]
    set tA   [expr {$yN + $pd_w}]
    set tB   [expr {$yN + $ra_w}]
    set tBp  [expr {$dog ? $yN + $pad : $tB}]             ;# top of the contact pads
    set tN   [expr {max($tA, $tBp)}]
    # y1: poly contacts pc_act above the strips, their Metal1 m1_space above the
    # strip contacts' Metal1 (which ends m1_ext beyond the cut)
    set y1   [expr {max($tN + $pc_act + $hc, $tN - $act_enc + $m1_ext + $m1_space + $hc)}]
    set y2   [expr {$y1 + $pc_pad + $poly_end}]          ;# poly pads 0.18 apart
    # pmos strip: its contacts' Metal1 clears the QB track at y2, and the y2 poly
    # contacts keep pc_act from the p diffusion
    set pb   [expr {max($y2 + $hc + $m1_space + $m1_ext - $act_enc, $y2 + $hc + $pc_act)}]
    set pt   [expr {$pb + $pu_w}]
    set railV [expr {$pt - $act_enc + $m1_ext + $m1_space}]
    set h    [expr {$railV + $rail}]
    set yA   [expr {$yN + $pd_w / 2.0}]
    set yB   [expr {($yN + $tBp) / 2.0}]
    set yP   [expr {$pb + $pu_w / 2.0}]
    set yRWL [expr {$y2 + $m2_pitch}]

    # ---- diffusion, gates -----------------------------------------------------
    lappend S [list ndiff $bL $yN $bR $tB]
    if {$dog} {
        lappend S [list ndiff $bL $yN [expr {$xRBL + $he}] $tBp]
        lappend S [list ndiff [expr {$xVSSB - $he}] $yN $bR $tBp]
    }
    lappend S [list ndiff $aL $yN $aR $tA]
    lappend S [list pdiff [expr {$xQ - $he}] $pb [expr {$xQB + $he}] $pt]
    foreach {x0 x1 yb yt} [list $raX0 $raX1 $yN $tB  $rgX0 $rgX1 $yN $tB \
                                $ax1X0 $ax1X1 $yN $tA  $ax2X0 $ax2X1 $yN $tA] {
        lappend S [list nmos $x0 $yb $x1 $yt]
    }
    # inverter gates: one poly line through nmos and pmos
    foreach {x0 x1} [list $pd1X0 $pd1X1 $pd2X0 $pd2X1] {
        lappend S [list poly $x0 [expr {$yN - $poly_end}] $x1 [expr {$pt + $poly_end}]]
        lappend S [list nmos $x0 $yN $x1 $tA]
        lappend S [list pmos $x0 $pb $x1 $pt]
    }
    # access and read gates: poly from the bottom end cap up to their contact pad
    foreach {x0 x1 ytop} [list $raX0 $raX1 $y2  $rgX0 $rgX1 $y1  $ax1X0 $ax1X1 $y2  $ax2X0 $ax2X1 $y2] {
        lappend S [list poly $x0 [expr {$yN - $poly_end}] $x1 $ytop]
    }
    # poly contact pads (poly 0.30 square, contact, Metal1 0.05 beyond in x)
    foreach {x y dir} [list $xPcRa $y2 x $xPcRg $y1 x $xPcAx1 $y2 x $xPcQB $y2 y $xPcQ $y1 y $xPcAx2 $y2 x] {
        lappend S [list poly [expr {$x - $pc_pad/2}] [expr {$y - $pc_pad/2}] [expr {$x + $pc_pad/2}] [expr {$y + $pc_pad/2}]]
        lappend S [list pc [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]]
        set ex [expr {$dir eq "x" ? $m1_ext : 0}]
        set ey [expr {$dir eq "y" ? $m1_ext : 0}]
        lappend S [list metal1 [expr {$x - $hc - $ex}] [expr {$y - $hc - $ey}] [expr {$x + $hc + $ex}] [expr {$y + $hc + $ey}]]
    }

    # ---- diffusion contacts -----------------------------------------------------
    proc ::bitcell::_dc {type x yb yt {m1 1}} {
        upvar S S hc hc act_enc act_enc m1_ext m1_ext
        lappend S [list $type [expr {$x - $hc}] [expr {$yb + $act_enc}] [expr {$x + $hc}] [expr {$yt - $act_enc}]]
        if {$m1} { lappend S [list metal1 [expr {$x - $hc}] [expr {$yb + $act_enc - $m1_ext}] [expr {$x + $hc}] [expr {$yt - $act_enc + $m1_ext}]] }
    }
    foreach x [list $xRBL $xVSSB] { bitcell::_dc ndc $x $yN $tBp }
    foreach x [list $xWBL $xQ $xQB $xWBLB] { bitcell::_dc ndc $x $yN $tA }
    foreach x [list $xQ $xQB] { bitcell::_dc pdc $x $pb $pt }
    bitcell::_dc ndc $xVSS $yN $tA 0
    bitcell::_dc pdc $xVSS $pb $pt 0

    # ---- taps -----------------------------------------------------------------------
    set tapL 0.42
    # p tie long enough for the pSD minimum area (0.25 um2) in the cell alone
    lappend S [list psd [expr {$xVSS - $ptap_len/2}] 0 [expr {$xVSS + $ptap_len/2}] $tapT]
    lappend S [list psc [expr {$xVSS - $hc}] $tap_cut [expr {$xVSS + $hc}] [expr {$tap_cut + $cut}]]
    set xNt [expr {$xQB + $he + $diff_space + $he}]
    set ntB [expr {$pb + $act_enc}]
    lappend S [list nsd [expr {$xNt - $he}] $ntB [expr {$xNt + $he}] [expr {$ntB + $tapL}]]
    set ync [expr {$ntB + $tapL / 2.0}]
    lappend S [list nsc [expr {$xNt - $hc}] [expr {$ync - $hc}] [expr {$xNt + $hc}] [expr {$ync + $hc}]]
    lappend S [list metal1 [expr {$xNt - $hc}] [expr {$ync - $hc - $m1_ext}] [expr {$xNt + $hc}] $railV]
    lappend S [list nwell [expr {$xQ - $he - $nw_enc}] [expr {$pb - $nw_enc}] $w $h]

    # ---- Metal1: rails, supply drops, Q / QB ------------------------------------------
    lappend S [list metal1 0 0 $w $rail]
    lappend S [list metal1 0 $railV $w $h]
    lappend S [list metal1 [expr {$xVSSB - $hc}] $rail [expr {$xVSSB + $hc}] [expr {$yN + $act_enc}]]
    # supply drops of the inverters: 0.26 wide (0.05 enclosure on both sides of the
    # cut), ending flush with the cut on the side of the y1 / y2 tracks
    set hw [expr {$hc + $m1_ext}]
    lappend S [list metal1 [expr {$xVSS - $hw}] $rail [expr {$xVSS + $hw}] [expr {$tA - $act_enc}]]
    lappend S [list metal1 [expr {$xVSS - $hw}] [expr {$pb + $act_enc}] [expr {$xVSS + $hw}] $railV]
    # Q: nmos contact to pmos contact, branch at y1 from the rg contact to the pd2/pu2 gate
    set qv [list metal1 [expr {$xQ - $hc}] [expr {$yA - 0.05}] [expr {$xQ + $hc}] [expr {$pt - $act_enc + $m1_ext}]]
    set qbv [list metal1 [expr {$xQB - $hc}] [expr {$yA - 0.05}] [expr {$xQB + $hc}] [expr {$pt - $act_enc + $m1_ext}]]
    lappend S $qv $qbv
    lappend S [list metal1 [expr {$xPcRg - $hc - $m1_ext}] [expr {$y1 - $hc}] [expr {$xPcQ + $hc}] [expr {$y1 + $hc}]]
    lappend S [list metal1 [expr {$xPcQB - $hc}] [expr {$y2 - $hc}] [expr {$xQB + $hc}] [expr {$y2 + $hc}]]
    lappend L [list Q metal1 {*}[lrange $qv 1 end] 0]
    lappend L [list QB metal1 {*}[lrange $qbv 1 end] 0]

    # ---- vias and Metal2 / Metal3 ------------------------------------------------------
    set hv [expr {$via / 2.0}]
    proc ::bitcell::_via {type x y} {
        upvar S S hv hv
        lappend S [list $type [expr {$x - $hv}] [expr {$y - $hv}] [expr {$x + $hv}] [expr {$y + $hv}]]
    }
    proc ::bitcell::_m1pad {x y ylo yhi} {
        upvar S S hv hv via_enc via_enc
        lappend S [list metal1 [expr {$x - $hv - $via_enc}] $ylo [expr {$x + $hv + $via_enc}] $yhi]
    }
    # bitline drops: RBL and WBL stacked on their contacts, WBLB through a Metal1 stub
    bitcell::_via via1 $xRBL $yB
    bitcell::_m1pad $xRBL $yB [expr {$rail + $m1_space}] [expr {$y1 - $hc - $m1_space}]
    bitcell::_via via1 $xWBL $yA
    bitcell::_m1pad $xWBL $yA [expr {$rail + $m1_space}] [expr {$y1 - $hc - $m1_space}]
    bitcell::_via via1 $xWBLBm $yA
    lappend S [list metal1 [expr {$xWBLB - $hc}] [expr {$yN + $act_enc - $m1_ext}] [expr {$xWBLBm + $hv + $via_enc}] [expr {$tA - $act_enc + $m1_ext}]]
    # word-line stacks: poly contact -> Metal1 -> via1 -> Metal2 pad -> via2 -> Metal3
    set m2half [expr {0.36}]
    foreach {xv xpc yv y3} [list $xRWL $xPcRa $y2 $yRWL  $xWWL1 $xPcAx1 $y2 $y2  $xWWL2 $xPcAx2 $y2 $y2] {
        bitcell::_via via1 $xv $yv
        set ylo [expr {$yv - $hv - 0.1}]
        set yhi [expr {$yv + $hv + 0.1}]
        if {$xv == $xpc} { set ylo [expr {$yv - 0.33}]; set yhi [expr {$yv + $hv + $via_ext}] }
        bitcell::_m1pad $xv $yv $ylo $yhi
        set ext [expr {$hv + $via_ext + $via_enc}]
        if {$xv != $xpc} { lappend S [list metal1 [expr {min($xv - $ext, $xpc)}] [expr {$yv - $hc}] [expr {max($xv + $ext, $xpc)}] [expr {$yv + $hc}]] }
        bitcell::_via via2 $xv $y3
        set yc [expr {($yv + $y3) / 2.0}]
        lappend S [list metal2 [expr {$xv - $m2_w/2}] [expr {$yc - $m2half}] [expr {$xv + $m2_w/2}] [expr {$yc + $m2half}]]
    }
    # Metal2 bitlines (full height) and Metal3 word lines (full width)
    set pins {}
    foreach {name x} [list RBL $xRBL WBL $xWBL WBLB $xWBLBm] {
        set r [list metal2 [expr {$x - $m2_w/2}] 0 [expr {$x + $m2_w/2}] $h]
        lappend S $r
        dict set pins $name [concat $r inout]
    }
    foreach {name y} [list WWL $y2 RWL $yRWL] {
        set r [list metal3 0 [expr {$y - $m2_w/2}] $w [expr {$y + $m2_w/2}]]
        lappend S $r
        dict set pins $name [concat $r input]
    }
    dict set pins VSS [list metal1 0 0 $w $rail inout]
    dict set pins VDD [list metal1 0 $railV $w $h inout]
    dict for {name r} $pins { lappend L [list $name {*}[lrange $r 0 4] 1] }

    set snapped {}
    foreach s $S {
        lassign $s ly x0 y0 x1 y1
        lappend snapped [list $ly [bitcell::snap $x0] [bitcell::snap $y0] [bitcell::snap $x1] [bitcell::snap $y1]]
    }
    set sp {}
    dict for {k r} $pins {
        lassign $r ly x0 y0 x1 y1 dir
        dict set sp $k [list $ly [bitcell::snap $x0] [bitcell::snap $y0] [bitcell::snap $x1] [bitcell::snap $y1] $dir]
    }
    return [dict create w [bitcell::snap $w] h [bitcell::snap $h] shapes $snapped labels $L pins $sp params $p]
}

proc bitcell::pitch {args} {
    set g [bitcell::geom {*}$args]
    return [list [dict get $g w] [dict get $g h]]
}

proc bitcell::pins {args} {
    return [dict get [bitcell::geom {*}$args] pins]
}

proc bitcell::area {args} {
    lassign [bitcell::pitch {*}$args] w h
    return [expr {$w * $h}]
}
