# cells/rf/chain.tcl -- geometry of one periphery row (pure Tcl, um).
#
# A row is a chain of columns along x, between a VSS rail (Metal1, bottom) and
# a VDD rail (Metal1, top), nmos diffusion in the lower half, pmos diffusion in
# the upper half (n-well boundary at H/2), vertical poly gates, every gate and
# every diffusion contact brought out as a vertical Metal1 "bar". Columns:
#   {sd N P}                  diffusion column: N / P = net of the nmos / pmos
#                             contact, "" = diffusion continues (internal
#                             series node, no contact), "x" = no diffusion
#   {g NG PG L WN WP}         gate column: NG / PG = gate net over the nmos /
#                             pmos diffusion ("" = no gate there); NG != PG
#                             (both set) is a split gate (two contacts)
#   {tap}                     substrate and n-well ties under the rails
#   {gap W}                   empty space
# Nets are wired by the row router (rfrow::route): one horizontal Metal2 track
# per net, via1 onto the bars, via2 onto the vertical Metal3 lines of the
# floor plan ("landings"), or a fixed y (word lines on Metal3).
#
#   rfrow::build cols H          -> dict: width shapes bars (no routing)
#   rfrow::route row landings fixed -> adds Metal2 tracks / vias; dict net -> y
#   rfrow::place row x0 y0 flip  -> shapes in block coordinates
source [file join [file dirname [file normalize [info script]]] params.tcl]
namespace eval rfrow {
    # SG13G2 figures used here (um)
    variable R [dict create \
        rail 0.30 yd 0.57 bar 0.21 bar_rail 0.48 sdw 0.65 sdw_int 0.35 \
        cut 0.16 enc 0.07 m1ext 0.05 endcap 0.18 pad 0.30 pad_act 0.07 \
        nw 0.31 tapw 1.16 tapd 0.66 taph 0.32 tapc 0.09 \
        trk0 0.64 trkp 0.41 v 0.20 m2w 0.20 m2s 0.21 v1end 0.145 m3w 0.20]
}

proc rfrow::snap {x} { return [expr {round($x / 0.005) * 0.005}] }

# ---------------------------------------------------------------------------
# Column x positions and diffusion runs.
proc rfrow::layout_x {cols} {
    variable R
    set x 0.0
    set out {}
    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} {
        set c [lindex $cols $i]
        switch -- [lindex $c 0] {
            sd {
                lassign $c - N P
                set contact [expr {($N ne "" && $N ne "x") || ($P ne "" && $P ne "x")}]
                set w [expr {$contact ? [dict get $R sdw] : [dict get $R sdw_int]}]
            }
            g   { set w [lindex $c 3] }
            tap { set w [dict get $R tapw] }
            gap { set w [lindex $c 1] }
            default { error "chain: unknown column '$c'" }
        }
        lappend out [list $x [expr {$x + $w}]]
        set x [expr {$x + $w}]
    }
    return [list $out $x]
}

# diffusion runs of one type (n: index 1 of sd, 1 of g; p: index 2)
proc rfrow::runs {cols xs type} {
    set si [expr {$type eq "n" ? 1 : 2}]
    set wi [expr {$type eq "n" ? 4 : 5}]
    set runs {}
    set cur {}
    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} {
        set c [lindex $cols $i]
        set k [lindex $c 0]
        if {$k eq "sd"} {
            set net [lindex $c $si]
            if {$net eq "x"} {
                if {[llength $cur]} { lappend runs $cur; set cur {} }
                continue
            }
            # two diffusion columns in a row: the diffusion breaks between them
            if {[llength $cur] && [lindex $cur end 0] eq "sd"} { lappend runs $cur; set cur {} }
            lappend cur [list sd $i $net]
        } elseif {$k eq "g"} {
            if {[llength $cur]} { lappend cur [list g $i [lindex $c $si] [lindex $c $wi]] }
        } else {
            if {[llength $cur]} { lappend runs $cur; set cur {} }
        }
    }
    if {[llength $cur]} { lappend runs $cur }
    # check and summarise: dict first last entries (entries: {sd i net} / {g i net w})
    set out {}
    foreach r $runs {
        # trailing gate entries after the last sd are not part of the run
        while {[lindex $r end 0] ne "sd"} { set r [lrange $r 0 end-1] }
        set first [lindex $r 0]; set last [lindex $r end]
        if {[lindex $first 2] eq "" || [lindex $last 2] eq ""} {
            error "chain: $type diffusion run at column [lindex $first 1] must start and end with a contact"
        }
        set gates 0
        foreach e $r { if {[lindex $e 0] eq "g" && [lindex $e 2] ne ""} { incr gates } }
        if {!$gates} { error "chain: $type run at column [lindex $first 1] has no gate" }
        lappend out [dict create first [lindex $first 1] last [lindex $last 1] entries $r]
    }
    return $out
}

# ---------------------------------------------------------------------------
# Geometry of a row (local coordinates, x from 0, VSS rail at y=0).
# Returns dict: width H shapes bars (bars: list {net x y0 y1 kind}).
proc rfrow::build {cols H} {
    variable R
    dict with R {}
    lassign [rfrow::layout_x $cols] xs W
    set S {}; set B {}
    set ymid [expr {$H / 2.0}]
    set yn0 $yd
    set yp1 [expr {$H - $yd}]
    set barTop [expr {$H - $bar_rail}]
    set hb [expr {$bar / 2.0}]
    set hc [expr {$cut / 2.0}]
    set hp [expr {$pad / 2.0}]
    # per-column diffusion widths (from runs): a gate column has its finger
    # width, a pass-through column and a diffusion column the widest neighbour
    set nw_of {}; set pw_of {}
    foreach type {n p} {
        foreach r [rfrow::runs $cols $xs $type] {
            set ents [dict get $r entries]
            set ne [llength $ents]
            set wl {}
            for {set k 0} {$k < $ne} {incr k} {
                set e [lindex $ents $k]
                lappend wl [expr {[lindex $e 0] eq "g" && [lindex $e 2] ne "" ? [lindex $e 3] : 0}]
            }
            # widths of pass-through and diffusion columns: widest gate neighbour
            for {set pass 0} {$pass < 2} {incr pass} {
                for {set k 0} {$k < $ne} {incr k} {
                    if {[lindex $wl $k] > 0 && [lindex $ents $k 0] eq "g" && [lindex $ents $k 2] ne ""} continue
                    set w 0
                    foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
                        if {$j >= 0 && $j < $ne} { set w [expr {max($w, [lindex $wl $j])}] }
                    }
                    if {$w > [lindex $wl $k]} { lset wl $k $w }
                }
            }
            for {set k 0} {$k < $ne} {incr k} {
                set e [lindex $ents $k]
                set i [lindex $e 1]
                set w [lindex $wl $k]
                if {$w <= 0} { error "chain: $type run: no width at column $i" }
                if {$type eq "n" && $yn0 + $w > $ymid - $nw + 1e-9} {
                    error "chain: nmos finger $w too wide for a row of height $H (max [expr {$ymid - $nw - $yn0}])"
                }
                if {$type eq "p" && $yp1 - $w < $ymid + $nw - 1e-9} {
                    error "chain: pmos finger $w too wide for a row of height $H (max [expr {$yp1 - $ymid - $nw}])"
                }
                lassign [lindex $xs $i] cx0 cx1
                set cc [expr {($cx0 + $cx1) / 2.0}]
                set he [expr {$hc + $enc}]
                set segs {}
                if {[lindex $e 0] eq "g"} {
                    lappend segs [list $cx0 $cx1 $w]
                } else {
                    # contact region with the widest width, the halves towards the
                    # neighbouring gates with the gate's own width
                    lappend segs [list [expr {$cc - $he}] [expr {$cc + $he}] $w]
                    if {$k > 0} { lappend segs [list $cx0 [expr {$cc - $he}] [lindex $wl [expr {$k - 1}]]] }
                    if {$k < $ne - 1} { lappend segs [list [expr {$cc + $he}] $cx1 [lindex $wl [expr {$k + 1}]]] }
                }
                foreach sg $segs {
                    lassign $sg sx0 sx1 sw
                    if {$sx1 - $sx0 < 1e-9} continue
                    if {$type eq "n"} {
                        lappend S [list ndiff $sx0 $yn0 $sx1 [expr {$yn0 + $sw}]]
                    } else {
                        lappend S [list pdiff $sx0 [expr {$yp1 - $sw}] $sx1 $yp1]
                    }
                }
                if {$type eq "n"} { dict set nw_of $i $w } else { dict set pw_of $i $w }
            }
        }
    }
    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} {
        set c [lindex $cols $i]
        lassign [lindex $xs $i] x0 x1
        set xc [expr {($x0 + $x1) / 2.0}]
        switch -- [lindex $c 0] {
            g {
                lassign $c - NG PG L
                set wn [expr {[dict exists $nw_of $i] ? [dict get $nw_of $i] : 0}]
                set wp [expr {[dict exists $pw_of $i] ? [dict get $pw_of $i] : 0}]
                if {$NG ne "" && $wn == 0} { error "chain: column $i: nmos gate $NG without nmos diffusion" }
                if {$PG ne "" && $wp == 0} { error "chain: column $i: pmos gate $PG without pmos diffusion" }
                set ntop [expr {$yn0 + $wn}]
                set pbot [expr {$yp1 - $wp}]
                set px0 [expr {$xc - max($hp, $L / 2.0)}]; set px1 [expr {$xc + max($hp, $L / 2.0)}]
                set pads {}
                if {$NG ne "" && $PG ne "" && $NG ne $PG} {
                    set yA [expr {$ntop + $pad_act + $hp}]
                    set yB [expr {$pbot - $pad_act - $hp}]
                    if {$yB - $yA < $pad + $endcap - 1e-9} {
                        error "chain: column $i: no room for a split gate ($NG / $PG) in a row of height $H"
                    }
                    set ym [expr {($yA + $yB) / 2.0}]
                    lappend S [list poly $x0 [expr {$yn0 - $endcap}] $x1 [expr {$yA + $hp}]]
                    lappend S [list poly $x0 [expr {$yB - $hp}] $x1 [expr {$yp1 + $endcap}]]
                    lappend pads $yA $yB
                    lappend B [list $NG $xc $bar_rail [expr {$ym - 0.09}] gate]
                    lappend B [list $PG $xc [expr {$ym + 0.09}] $barTop gate]
                } else {
                    set net [expr {$NG ne "" ? $NG : $PG}]
                    if {$net eq ""} { error "chain: column $i: gate column without a gate" }
                    set yb [expr {$NG ne "" ? $yn0 - $endcap : $ymid - $hp}]
                    set yt [expr {$PG ne "" ? $yp1 + $endcap : $ymid + $hp}]
                    lappend S [list poly $x0 $yb $x1 $yt]
                    if {$NG ne "" && $ntop > $ymid - $hp - $pad_act + 1e-9} { error "chain: column $i: nmos too wide for the gate contact" }
                    if {$PG ne "" && $pbot < $ymid + $hp + $pad_act - 1e-9} { error "chain: column $i: pmos too wide for the gate contact" }
                    lappend pads $ymid
                    lappend B [list $net $xc $bar_rail $barTop gate]
                }
                foreach yp $pads {
                    lappend S [list poly $px0 [expr {$yp - $hp}] $px1 [expr {$yp + $hp}]]
                    lappend S [list pc [expr {$xc - $hc}] [expr {$yp - $hc}] [expr {$xc + $hc}] [expr {$yp + $hc}]]
                }
                if {$NG ne ""} { lappend S [list nmos $x0 $yn0 $x1 $ntop] }
                if {$PG ne ""} { lappend S [list pmos $x0 $pbot $x1 $yp1] }
            }
            sd {
                lassign $c - N P
                set wn [expr {[dict exists $nw_of $i] ? [dict get $nw_of $i] : 0}]
                set wp [expr {[dict exists $pw_of $i] ? [dict get $pw_of $i] : 0}]
                set nc [expr {$N ne "" && $N ne "x"}]
                set pc [expr {$P ne "" && $P ne "x"}]
                if {$nc} { lappend S [list ndc [expr {$xc - $hc}] [expr {$yn0 + $enc}] [expr {$xc + $hc}] [expr {$yn0 + $wn - $enc}]] }
                if {$pc} { lappend S [list pdc [expr {$xc - $hc}] [expr {$yp1 - $wp + $enc}] [expr {$xc + $hc}] [expr {$yp1 - $enc}]] }
                set nb0 [expr {$yn0 + $enc - $m1ext}]; set nb1 [expr {$yn0 + $wn - $enc + $m1ext}]
                set pb0 [expr {$yp1 - $wp + $enc - $m1ext}]; set pb1 [expr {$yp1 - $enc + $m1ext}]
                if {$nc && $pc && $N eq $P} {
                    lappend B [list $N $xc $bar_rail $barTop sd]
                    continue
                }
                # two signal contacts in one column share the middle band: the
                # nmos bar reaches the lowest track, the pmos bar the rest
                set both [expr {$nc && $pc && $N ne "VSS" && $P ne "VDD"}]
                set ntop [expr {max($nb1, $trk0 + $v1end)}]
                if {$nc} {
                    if {$N eq "VSS"} {
                        lappend S [list metal1 [expr {$xc - $hb}] 0 [expr {$xc + $hb}] $nb1]
                    } else {
                        set top [expr {$pc ? $pb0 - 0.18 : $barTop}]
                        if {$both} { set top $ntop }
                        lappend B [list $N $xc $bar_rail $top sd]
                    }
                }
                if {$pc} {
                    if {$P eq "VDD"} {
                        lappend S [list metal1 [expr {$xc - $hb}] $pb0 [expr {$xc + $hb}] $H]
                    } else {
                        set bot [expr {$nc ? $nb1 + 0.18 : $bar_rail}]
                        if {$both} { set bot [expr {$ntop + 0.18}] }
                        lappend B [list $P $xc $bot $barTop sd]
                    }
                }
                if {$nc && $N eq "VDD" || $pc && $P eq "VSS"} { error "chain: column $i: supply on the wrong diffusion" }
            }
            tap {
                set hd [expr {$tapd / 2.0}]
                lappend S [list psd [expr {$xc - $hd}] 0 [expr {$xc + $hd}] $taph]
                lappend S [list psc [expr {$xc - $hc}] $tapc [expr {$xc + $hc}] [expr {$tapc + $cut}]]
                lappend S [list nsd [expr {$xc - $hd}] [expr {$H - $taph}] [expr {$xc + $hd}] $H]
                lappend S [list nsc [expr {$xc - $hc}] [expr {$H - $tapc - $cut}] [expr {$xc + $hc}] [expr {$H - $tapc}]]
            }
        }
    }
    # rails and n-well
    lappend S [list metal1 0 0 $W $rail]
    lappend S [list metal1 0 [expr {$H - $rail}] $W $H]
    lappend S [list nwell 0 $ymid $W $H]
    # bars as Metal1
    foreach b $B {
        lassign $b net xc y0 y1
        if {$y1 - $y0 < 0.30} { error "chain: bar of $net at x=$xc too short ([expr {$y1 - $y0}])" }
        lappend S [list metal1 [expr {$xc - $hb}] $y0 [expr {$xc + $hb}] $y1]
    }
    return [dict create width $W H $H shapes $S bars $B xs $xs]
}

# ---------------------------------------------------------------------------
# Row router. landings: list {net x} (via2 to a vertical Metal3 line at x);
# fixed: dict net -> y (the net's Metal2 segment at that y, e.g. a word line);
# stubs: list {net x} (via1+via2 stack from a bar up to a fixed-y Metal3 line).
# Every net with >1 terminal (bars of the net at different x, landings) gets
# one Metal2 segment. Returns the row dict with extra shapes and 'tracks'.
proc rfrow::route {row landings {fixed {}}} {
    variable R
    dict with R {}
    set H [dict get $row H]
    set hv [expr {$v / 2.0}]
    # terminals per net
    set T {}
    foreach b [dict get $row bars] {
        lassign $b net xc y0 y1
        if {$net in {VDD VSS}} continue
        dict lappend T $net [list bar $xc $y0 $y1]
    }
    foreach l $landings {
        lassign $l net x
        if {![dict exists $T $net]} { error "route: landing of $net at x=$x, but the row has no bar of $net" }
        dict lappend T $net [list land $x 0 $H]
    }
    # candidate tracks
    set tracks {}
    for {set y $trk0} {$y <= $H - $trk0 + 1e-9} {set y [expr {$y + $trkp}]} { lappend tracks [rfrow::snap $y] }
    # nets to route, longest span first; fixed nets first
    set todo {}
    dict for {net terms} $T {
        set xsl {}
        foreach t $terms { lappend xsl [lindex $t 1] }
        set xsl [lsort -real -unique $xsl]
        if {[llength $terms] < 2 || ([llength $xsl] == 1 && ![dict exists $fixed $net] && [llength [lsearch -all -index 0 $terms land]] == 0)} {
            continue
        }
        set x0 [expr {[lindex $xsl 0] - $v1end}]
        set x1 [expr {[lindex $xsl end] + $v1end}]
        # Metal2 minimum area (0.144 um2 at 0.20 width)
        if {$x1 - $x0 < 0.75} {
            set xm [expr {($x0 + $x1) / 2.0}]
            set x0 [rfrow::snap [expr {$xm - 0.375}]]; set x1 [rfrow::snap [expr {$xm + 0.375}]]
        }
        lappend todo [list $net $x0 $x1 $terms]
    }
    set keyed {}
    foreach t $todo { lappend keyed [list [expr {[lindex $t 2] - [lindex $t 1]}] $t] }
    set todo {}
    foreach k [lsort -real -decreasing -index 0 $keyed] { lappend todo [lindex $k 1] }
    # greedy track assignment; when it fails, retry with other net orders
    # (left edge first, right edge first, then fixed-seed shuffles)
    set orders [list $todo [lsort -real -index 1 $todo] [lsort -real -decreasing -index 2 $todo]]
    expr {srand(12345)}
    for {set i 0} {$i < 60} {incr i} {
        set sh {}
        foreach t $todo { lappend sh [list [expr {rand()}] $t] }
        lappend orders [lmap x [lsort -real -index 0 $sh] {lindex $x 1}]
    }
    set done [expr {[llength $todo] == 0}]
    set got {}
    foreach order [expr {$done ? {} : $orders}] {
        set got [rfrow::assign $order $tracks $fixed]
        if {[llength $got]} { set done 1; break }
    }
    if {!$done} {
        if {[info exists ::env(RF_ROUTE_DEBUG)]} {
            foreach t $todo {
                set ok {}
                foreach y $tracks {
                    set g 1
                    foreach term [lindex $t 3] {
                        lassign $term kind xc b0 b1
                        if {$kind eq "bar" && ($y - $v1end < $b0 - 1e-9 || $y + $v1end > $b1 + 1e-9)} { set g 0 }
                    }
                    if {$g} { lappend ok $y }
                }
                puts stderr "  net: [lrange $t 0 2] tracks: $ok[expr {[dict exists $fixed [lindex $t 0]] ? " fixed [dict get $fixed [lindex $t 0]]" : ""}]"
            }
        }
        error "route: no Metal2 track assignment for the [llength $todo] nets of a row of height $H (x [format %.2f [lindex $todo 0 1]]..)"
    }
    set res {}
    set S [dict get $row shapes]
    set hw [expr {$m2w / 2.0}]
    foreach t $todo {
        lassign $t net x0 x1 terms
        set y [dict get $got $net]
        dict set res $net $y
        lappend S [list metal2 $x0 [expr {$y - $hw}] $x1 [expr {$y + $hw}]]
        foreach term $terms {
            lassign $term kind xc
            set vl [expr {$kind eq "bar" ? "via1" : "via2"}]
            lappend S [list $vl [expr {$xc - $hv}] [expr {$y - $hv}] [expr {$xc + $hv}] [expr {$y + $hv}]]
        }
    }
    dict set row shapes $S
    dict set row tracks $res
    return $row
}

# one greedy pass: dict net -> y, or {} if some net found no track
proc rfrow::assign {order tracks fixed} {
    variable R
    dict with R {}
    set used {}
    set res {}
    foreach t $order {
        lassign $t net x0 x1 terms
        set cands [expr {[dict exists $fixed $net] ? [list [dict get $fixed $net]] : $tracks}]
        set got ""
        foreach y $cands {
            set ok 1
            foreach term $terms {
                lassign $term kind xc b0 b1
                if {$kind eq "bar" && ($y - $v1end < $b0 - 1e-9 || $y + $v1end > $b1 + 1e-9)} { set ok 0; break }
            }
            if {!$ok} continue
            foreach u $used {
                lassign $u uy ux0 ux1
                if {abs($uy - $y) < $trkp - 1e-9 && $x0 < $ux1 + $m2s - 1e-9 && $ux0 < $x1 + $m2s - 1e-9} { set ok 0; break }
            }
            if {$ok} { set got $y; break }
        }
        if {$got eq ""} { return {} }
        lappend used [list $got $x0 $x1 $net]
        dict set res $net $got
    }
    return $res
}

# Row shapes in block coordinates: origin x0,y0, flip = mirror in y (VDD at the bottom).
proc rfrow::place {row x0 y0 flip} {
    set H [dict get $row H]
    set out {}
    foreach s [dict get $row shapes] {
        lassign $s ly a b c d
        if {$flip} { set b2 [expr {$H - $d}]; set d [expr {$H - $b}]; set b $b2 }
        lappend out [list $ly [rfrow::snap [expr {$a + $x0}]] [rfrow::snap [expr {$b + $y0}]] \
                              [rfrow::snap [expr {$c + $x0}]] [rfrow::snap [expr {$d + $y0}]]]
    }
    return $out
}

# y of a row-local coordinate in block coordinates
proc rfrow::ymap {H y0 flip y} {
    return [expr {$flip ? $y0 + $H - $y : $y0 + $y}]
}
