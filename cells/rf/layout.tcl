# cells/rf/layout.tcl -- floor plan of the register file (pure Tcl, um).
#
#   rflay::plan ?name value ...?  -> dict:
#       shapes   {layer x0 y0 x1 y1} painted in the top cell (periphery, routing)
#       cells    {x y mirror_x mirror_y master} bitcell instances (<name>_bitcell,
#                <name>_bitcell_w<b>: rf::cell_master)
#       labels   {text layer x0 y0 x1 y1} top-level pins, in rf::pins order
#                (VDD and VSS once per supply stripe)
#       pinshapes {net layer x0 y0 x1 y1} all Metal4 of every pin (for the LEF)
#       netlabels  the same for internal nets (names only, not ports)
#       bbox     {x0 y0 x1 y1}
#
# Floor plan (x right, y up; the array's lower left corner is the origin):
#
#   [  T3..T1: read column rows (precharge/sense, output latch)   ]  DOUT pins (top)
#   [ read WL drivers | 8T array rows x cols | write WL drivers   ]
#   [  B1..B3: write column rows (bitline drivers, data latch)    ]
#   [  K1..Kn: predecoders, clocks, input latches (n = 4, more when  ]  input pins (bottom)
#   [          the block is too narrow for them)                    ]
#
# Every row is a chain (chain.tcl) between Metal1 rails; the rows are
# mirrored alternately so that neighbours share a rail (the word-line driver
# rows share the bitcell rails). Inside a row the nets run on Metal2 tracks;
# between rows, and from the rows to the array bitlines and the pins, on
# vertical Metal3 lines; the predecoded lines and the read clocks run up the
# driver strips on Metal3 buses. VDD and VSS: Metal3 straps at both block
# edges, tied to every rail, under Metal4 stripes (the power pins). Signal
# pins: Metal4 stubs on the ORFS track grid over the ends of their Metal3
# lines (rflay::pins_m4).
source [file join [file dirname [file normalize [info script]]] recipes.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] .. bitcell layout.tcl]
source [file join [file dirname [file normalize [info script]]] .. bitcell wwl.tcl]

namespace eval rflay {
    variable L [dict create Hs 2.79 Hp 3.78 Hk 6.2 strap 1.6 bus 0.50 jog 1.0 m3p 0.41 \
        tapstep 6.0 tapw 0.80 nwext 0.45 m3w 0.20]
}

proc rflay::kind {p cell} {
    set n [dict get $p name]
    if {[regexp "^${n}_bitcell(_w\\d)?\$" $cell]} { return bitcell }
    return [string range $cell [string length ${n}_] end]
}

# ---------------------------------------------------------------------------
proc rflay::plan {args} {
    variable L
    set p [rf::params {*}$args]
    set mux [dict get $p mux]
    rflay::check $p
    set cellp [dict get $p cell]
    lassign [bitcell::pitch {*}$cellp] bw bh
    set bpins [bitcell::pins {*}$cellp]
    set rows [dict get $p rows]; set cols [dict get $p cols]; set bits [dict get $p bits]
    # write word-line tracks of the cell rows (y in the unmirrored cell), one per bank
    set wtrk [bitcell::wwl_tracks $mux {*}$cellp]
    # the word-line driver strips are as high as the cell (a wider read stack
    # makes the cell taller)
    set Hs $bh; set Hp [dict get $L Hp]; set Hk [dict get $L Hk]
    set Xarr [expr {$cols * $bw}]; set Yarr [expr {$rows * $bh}]
    set leaves [rf::leaves $p]
    set insts [rf::top_instances $p]

    # ---- classify instances -------------------------------------------------
    set I {}
    foreach in $insts {
        lassign $in iname cell nets
        set k [rflay::kind $p $cell]
        set pins [dict get [expr {$k eq "bitcell" ? [dict create pins {WBL WBLB WWL RWL RBL VDD VSS}] : [dict get $leaves $cell]}] pins]
        dict set I $iname [dict create kind $k cell $cell nets $nets pins $pins]
    }
    set ctl_read {}; set ctl_write {}; set ctl_clk {}; set lat_read {}; set lat_write {}
    set pre_read {}; set pre_write {}
    foreach iname [dict keys $I] {
        set k [dict get $I $iname kind]
        if {$k in {bitcell wldrv colr olat colw}} continue
        if {[regexp {^Xlr[ea]} $iname]} { lappend lat_read $iname
        } elseif {[regexp {^Xlw[ea]} $iname]} { lappend lat_write $iname
        } elseif {[regexp {^Xrpd} $iname]} { lappend pre_read $iname
        } elseif {[regexp {^Xwpd} $iname]} { lappend pre_write $iname
        } elseif {[regexp {^X(wclk|wen)} $iname]} { lappend ctl_write $iname
        } elseif {[regexp {^X(rclk|le|pch)} $iname]} { lappend ctl_read $iname
        } else { lappend ctl_clk $iname }
    }

    # ---- row chains (columns, not yet placed) -------------------------------
    # strip rows
    set drvL {}; set drvR {}
    for {set r 0} {$r < $rows} {incr r} {
        set in [dict get $I Xrwl$r]
        # fingers as in the 2.79 um strip of the default cell (a taller strip
        # only gains room; wider fingers would need more Metal2 tracks)
        set part [lindex [rflay::recipe wldrv $p [expr {min($Hs, [dict get $L Hs])}]] 0 1]
        lappend drvL [rflay::bind $part [dict get $in pins] [dict get $in nets] Xrwl$r]
        # the write word-line drivers of the row, bank 0 next to the array
        set dr {}
        for {set b 0} {$b < $mux} {incr b} {
            set in [dict get $I Xwwl${b}_$r]
            lappend dr [rflay::mirror [rflay::bind $part [dict get $in pins] [dict get $in nets] Xwwl${b}_$r]]
        }
        lappend drvR $dr
    }
    set wdrv 0
    foreach c [concat $drvL {*}$drvR] { set wdrv [expr {max($wdrv, [rflay::width $c])}] }
    # the widest driver of each side and bank (the floor plan: drivers are right-aligned on
    # the read side, left-aligned on the write side, below)
    set wL [tcl::mathfunc::max {*}[lmap c $drvL {rflay::width $c}]]
    set wR {}
    for {set b 0} {$b < $mux} {incr b} { lappend wR [tcl::mathfunc::max {*}[lmap d $drvR {rflay::width [lindex $d $b]}]] }
    # buses: read side (left) = read predecoder lines + read clocks to the top rows
    set busL {}; set busR {}
    foreach in $pre_read { lappend busL [lindex [dict get $I $in nets] end-2] }
    if {$mux == 1} {
        lappend busL pch le leb
    } else {
        # the output-latch enables of every bank
        lappend busL pch
        for {set b 0} {$b < $mux} {incr b} { lappend busL le$b leb$b }
    }
    foreach in $pre_write { lappend busR [lindex [dict get $I $in nets] end-2] }
    if {$mux > 1} {
        # right to left: bank 1's clocked lines (next to its driver), the
        # shared lines, bank 0's clocked lines (next to its driver)
        set g0 [lsearch -all -inline -regexp $busR {^wpd\d+_0_}]
        set busR [concat [lsearch -all -inline -regexp $g0 {^wpd1_}] \
                         [lsearch -all -inline -not -regexp $busR {^wpd\d+_0_}] \
                         [lsearch -all -inline -regexp $g0 {^wpd0_}]]
    }
    set busw [expr {max([llength $busL], [llength $busR]) * [dict get $L bus] + 0.4}]
    set strap [dict get $L strap]; set jog [dict get $L jog]
    set XS [rfrow::snap [expr {$strap + $busw + $wdrv + $jog}]]
    # The write side holds the mux drivers of a row, each with its jog. With
    # mux 2 the bus lies between the two drivers: [jog0 drv0 jog1 bus drv1],
    # so that the Metal2 inputs of a driver never cross the other driver (a
    # strip row has four Metal2 tracks, the two drivers' inputs and internal
    # nets need five) and the jog of bank 1 crosses no bus line.
    set XSR [rfrow::snap [expr {$strap + $busw + $mux * ($wdrv + $jog)}]]
    set X0 [expr {-$XS}]; set X1 [expr {$Xarr + $XSR}]
    # right edge of the write-side bus area
    set xbR1 [expr {$mux == 1 ? $X1 - $strap : $Xarr + 2 * $jog + $wdrv + $busw}]
    set Wfull [expr {$X1 - $X0}]

    # periphery row contents: list of {rowname H items} where items are
    # {x cols} in block x (columns already bound and mirrored)
    set prow {}
    # column slices
    # top rows, from the array up: the read column (one or two rows), the
    # output latch (two rows); bottom rows: the write column (three rows)
    set trows {}
    foreach pt [rflay::recipe colr $p $Hp] { lappend trows colr [lindex $pt 0] }
    lappend trows olat a olat b
    set rowdefs {}; set ttop {}; set bbot {}; set colrows {}
    foreach {kind tag} $trows { lappend ttop T[expr {[llength $ttop] + 1}]; lappend rowdefs [lindex $ttop end] $kind $tag }
    foreach pt [rflay::recipe colw $p $Hp] { lappend bbot B[expr {[llength $bbot] + 1}]; lappend rowdefs [lindex $bbot end] colw [lindex $pt 0] }
    foreach {rname kind tag} $rowdefs {
        set items {}
        # a read column per array column; a write column and an output latch
        # per bit, over its mux (interleaved) columns
        set n [expr {$kind eq "colr" ? $cols : $bits}]
        set pw [expr {$kind eq "colr" ? $bw : $mux * $bw}]
        for {set c 0} {$c < $n} {incr c} {
            set iname [dict get {colr Xcr olat Xo colw Xcw} $kind]$c
            set in [dict get $I $iname]
            set part ""
            foreach pt [rflay::recipe $kind $p $Hp] { if {[lindex $pt 0] eq $tag} { set part [lindex $pt 1] } }
            set cl [rflay::bind $part [dict get $in pins] [dict get $in nets] $iname]
            if {$c % 2} { set cl [rflay::mirror $cl] }
            set w [rflay::width $cl]
            if {$w > $pw + 1e-9} { error "layout: $kind part $tag is [format %.2f $w] um wide, wider than its pitch $pw" }
            set pad [rfrow::snap [expr {($pw - $w) / 2.0}]]
            lappend items [list [expr {$c * $pw + $pad}] $cl]
        }
        lappend prow [list $rname $Hp $items]
        # the row's cells from the first one's left to the last one's right (the floor plan)
        lassign [lindex $items end] xe ce
        dict set colrows $rname [list $kind [lindex $items 0 0] [expr {$xe + [rflay::width $ce]}]]
    }
    # control rows: read-side instances from the left, write-side from the right
    set Xl [expr {$X0 + $strap + 0.4}]; set Xr [expr {$X1 - $strap - 0.4}]
    set g0r [lsearch -all -inline -regexp $pre_read {^Xrpd0_}]
    set g1r [lsearch -all -inline -not -regexp $pre_read {^Xrpd0_}]
    set g0w [lsearch -all -inline -regexp $pre_write {^Xwpd\d+_0_}]
    set g1w [lsearch -all -inline -not -regexp $pre_write {^Xwpd\d+_0_}]
    # groups of {read-side write-side} instances, one control row each when
    # they fit; a narrow block (few columns) wraps a group over more rows
    set krows {}
    # where each control cell went: {row instance x0 x1} (the floor plan, rflay::floor)
    set kplace {}
    set groups [list [list $g0r $g0w] [list [concat $ctl_read $g1r] $g1w] \
                     [list $ctl_clk $ctl_write] [list $lat_read $lat_write]]
    set kcells {}
    foreach in [concat {*}[concat {*}$groups]] {
        set inst [dict get $I $in]
        dict set kcells $in [rflay::bind [lindex [rflay::recipe_one $inst $p $Hk] 1] [dict get $inst pins] [dict get $inst nets] $in]
    }
    foreach g $groups {
        lassign $g left right
        while {[llength $left] || [llength $right]} {
            # fill one row: read side from the left, write side from the right
            set free [expr {$Xr - $Xl}]
            set li {}; set ri {}
            while {[llength $left] || [llength $right]} {
                set takeleft [expr {[llength $left] && (![llength $right] || [llength $li] <= [llength $ri])}]
                set in [expr {$takeleft ? [lindex $left 0] : [lindex $right end]}]
                set w [expr {[rflay::width [dict get $kcells $in]] + 0.35}]
                if {$w > $free + 1e-9} {
                    if {![llength $li] && ![llength $ri]} { error "layout: control cell $in ([format %.1f $w] um) wider than the block" }
                    break
                }
                set free [expr {$free - $w}]
                if {$takeleft} { lappend li $in; set left [lrange $left 1 end] } else { set ri [linsert $ri 0 $in]; set right [lrange $right 0 end-1] }
            }
            set rname K[expr {[llength $krows] + 1}]
            lappend krows $rname
            set items {}
            set x $Xl
            foreach iname $li {
                set cl [dict get $kcells $iname]
                lappend items [list $x $cl]
                lappend kplace [list $rname $iname $x [expr {$x + [rflay::width $cl]}]]
                set x [expr {$x + [rflay::width $cl] + 0.35}]
            }
            set x $Xr
            foreach iname [lreverse $ri] {
                set cl [dict get $kcells $iname]
                set x [expr {$x - [rflay::width $cl]}]
                lappend items [list $x $cl]
                lappend kplace [list $rname $iname $x [expr {$x + [rflay::width $cl]}]]
                set x [expr {$x - 0.35}]
            }
            lappend prow [list $rname $Hk [lsort -real -index 0 $items]]
        }
    }

    # ---- vertical stacking and mirroring -----------------------------------
    # array row r: mirrored (VDD at the bottom) when r is odd
    set topVSS [expr {($rows - 1) % 2 == 1}]
    set rowsy {}
    set y $Yarr
    set flip [expr {$topVSS ? 0 : 1}]
    foreach rn $ttop {
        dict set rowsy $rn [list $y $flip]
        set y [expr {$y + $Hp}]
        set flip [expr {1 - $flip}]
    }
    set Ytop $y
    set y 0.0
    set flip 1
    foreach rn [concat $bbot $krows] {
        set y [expr {$y - ([string match K* $rn] ? $Hk : $Hp)}]
        dict set rowsy $rn [list $y $flip]
        set flip [expr {1 - $flip}]
    }
    set Ybot $y
    set floor [rflay::floor $p $rowsy $prow $colrows $kplace \
        [list $X0 $strap $busw $wdrv $wL $wR $jog $Xarr $Yarr] \
        [dict create pre_read $pre_read pre_write $pre_write ctl [concat $ctl_clk $ctl_read $ctl_write] \
             lat_read $lat_read lat_write $lat_write]]

    # assemble periphery rows as chains over the full width
    set R {}
    foreach pr $prow {
        lassign $pr rn H items
        set cl {}
        set x $X0
        foreach it $items {
            lassign $it xi c
            set g [rfrow::snap [expr {$xi - $x}]]
            if {$g < -1e-6} { error "layout: row $rn: items overlap at x=$xi" }
            if {$g > 1e-6} { lappend cl [list gap $g] }
            set cl [concat $cl $c]
            set x [expr {$xi + [rflay::width $c]}]
        }
        if {$X1 - $x > 1e-6} { lappend cl [list gap [rfrow::snap [expr {$X1 - $x}]]] }
        lassign [dict get $rowsy $rn] ry rf
        dict set R $rn [dict create H $H x0 $X0 y0 $ry flip $rf cols $cl]
    }
    # driver strip rows
    for {set r 0} {$r < $rows} {incr r} {
        set cl [lindex $drvL $r]
        set w [rflay::width $cl]
        set left [list [list gap [rfrow::snap [expr {$strap + $busw + $wdrv - $w}]]]]
        dict set R L$r [dict create H $Hs x0 $X0 y0 [expr {$r * $bh}] flip [expr {$r % 2}] \
            cols [concat $left $cl [list [list gap $jog]]]]
        # jog, bank-0 driver (padded to wdrv), (mux 2: jog,) bus area,
        # (mux 2: bank-1 driver,) strap
        lassign [lindex $drvR $r] d0 d1
        set cl [concat [list [list gap $jog]] $d0]
        set rest [expr {$wdrv - [rflay::width $d0] + ($mux > 1 ? $jog : 0) + $busw}]
        if {$mux > 1} {
            set cl [concat $cl [list [list gap [rfrow::snap $rest]]] $d1]
            set rest [expr {$wdrv - [rflay::width $d1]}]
        }
        dict set R R$r [dict create H $Hs x0 $Xarr y0 [expr {$r * $bh}] flip [expr {$r % 2}] \
            cols [concat $cl [list [list gap [rfrow::snap [expr {$rest + $strap}]]]]]]
    }
    # build geometry of every row (bars known, routing later)
    # The driver strips' n-well is at half the row height; next to the array
    # (the jog) it follows the cell's own n-well instead, so that the cell's
    # n-diffusion near its edge keeps its distance to n-well (NW.d) whatever
    # the cell height (the read drive makes the cell taller).
    set nwb ""
    foreach sh [dict get [bitcell::geom {*}$cellp] shapes] {
        if {[lindex $sh 0] eq "nwell"} { set nwb [lindex $sh 2] }
    }
    if {$nwb eq ""} { error "layout: the bitcell has no n-well" }
    dict for {rn rd} $R {
        set g [rfrow::build [dict get $rd cols] [dict get $rd H]]
        if {[regexp {^([LR])\d+$} $rn -> side]} {
            set W [dict get $g width]; set H [dict get $rd H]
            set sh {}
            foreach x [dict get $g shapes] {
                if {[lindex $x 0] ne "nwell"} { lappend sh $x; continue }
                lassign $x - a ym c d
                # split half way across the jog: the driver's end diffusion
                # keeps its n-well enclosure, the cell its NW.d distance
                set hj [expr {$jog / 2.0}]
                if {$side eq "R"} {
                    lappend sh [list nwell $hj $ym $W $H] [list nwell 0 $nwb $hj $H]
                } else {
                    lappend sh [list nwell 0 $ym [expr {$W - $hj}] $H] [list nwell [expr {$W - $hj}] $nwb $W $H]
                }
            }
            dict set g shapes $sh
        }
        dict set R $rn [dict merge $rd $g]
    }

    # ---- nets: rows, terminals ----------------------------------------------
    # bars per net per row (block x)
    set NR {}
    dict for {rn rd} $R {
        foreach b [dict get $rd bars] {
            lassign $b net xc
            if {$net in {VDD VSS}} continue
            dict lappend NR $net [list $rn [expr {[dict get $rd x0] + $xc}]]
        }
    }
    # vertical Metal3 lines: {net x ylo yhi rows fixedends}
    set V {}
    set bus_x {}
    set i 0
    foreach n $busL { dict set bus_x $n [expr {$X0 + $strap + 0.3 + $i * [dict get $L bus]}]; incr i }
    set i 0
    foreach n $busR { dict set bus_x $n [expr {$xbR1 - 0.3 - $i * [dict get $L bus]}]; incr i }
    # row y bands
    proc ::rflay::band {R rn} {
        set rd [dict get $R $rn]
        return [list [dict get $rd y0] [expr {[dict get $rd y0] + [dict get $rd H]}]]
    }
    set pinset [rf::pins $p]
    # Vlist: {key net rows ends}; the key is the net, but a write bitline pair
    # shared by the mux columns of a bit has one line per column (net@b)
    set Vlist {}
    dict for {net occ} $NR {
        set rset [lsort -unique [lmap o $occ {lindex $o 0}]]
        set ends {}
        # bitlines: to the array edge
        if {[regexp {^(wbl|wblb|rbl)(\d+)$} $net -> kindbl c]} {
            set pn [dict get {wbl WBL wblb WBLB rbl RBL} $kindbl]
            lassign [dict get $bpins $pn] - bx0 - bx1 -
            set ey [expr {$kindbl eq "rbl" ? $Yarr - 0.25 : 0.25}]
            set bcols [expr {$kindbl eq "rbl" || $mux == 1 ? $c : [lmap b [lrange {0 1 2 3} 0 $mux-1] {expr {$c * $mux + $b}}]}]
            foreach c $bcols {
                set bx [expr {($bx0 + $bx1) / 2.0}]
                if {$c % 2} { set bx [expr {$bw - $bx}] }
                set bx [expr {$c * $bw + $bx}]
                set key [expr {[llength $Vlist] && [lindex $Vlist end 1] eq $net ? "$net@[expr {$c % $mux}]" : $net}]
                lappend Vlist [list $key $net $rset [list [list array $bx $ey]]]
            }
            continue
        }
        if {$net in $pinset} {
            lappend ends [list pin "" [expr {[string match DOUT* $net] ? $Ytop : $Ybot}]]
        }
        set strip [lsearch -all -inline -regexp $rset {^[LR]\d+$}]
        if {[llength $rset] < 2 && ![llength $ends]} continue
        if {[regexp {^(rwl|wwl)} $net]} continue   ;# word lines: strip jogs
        lappend Vlist [list $net $net $rset $ends]
    }
    # allocate x: bitlines and buses first, then by span
    set placed {}   ;# {x ylo yhi net}
    set order {}
    foreach v $Vlist {
        lassign $v key net rset ends
        set pri [expr {[llength [lsearch -all -index 0 $ends array]] ? 0 : ([dict exists $bus_x $net] ? 1 : 2)}]
        lappend order [list $pri $v]
    }
    set order [lsort -integer -index 0 $order]
    set m3p [dict get $L m3p]
    foreach ov $order {
        lassign [lindex $ov 1] key net rset ends
        # y span (row bands, fixed ends)
        set ylo 1e9; set yhi -1e9
        foreach rn $rset {
            lassign [rflay::band $R $rn] a b
            set ylo [expr {min($ylo, $a)}]; set yhi [expr {max($yhi, $b)}]
        }
        foreach e $ends {
            set ylo [expr {min($ylo, [lindex $e 2])}]; set yhi [expr {max($yhi, [lindex $e 2])}]
        }
        # candidate x
        set fx ""
        foreach e $ends { if {[lindex $e 0] eq "array"} { set fx [lindex $e 1] } }
        if {$fx eq "" && [dict exists $bus_x $net]} { set fx [dict get $bus_x $net] }
        if {$fx ne ""} {
            set cands [list $fx]
        } else {
            # near the net's bars: cost = worst distance to a bar in each row
            set xs [lmap o [dict get $NR $net] {lindex $o 1}]
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 8.0}]; set xb [expr {[tcl::mathfunc::max {*}$xs] + 8.0}]
            set cl {}
            for {set x [rfrow::snap $xa]} {$x <= $xb} {set x [rfrow::snap [expr {$x + 0.05}]]} {
                # inside the array's y range a line may only run in the bus areas
                if {$yhi > 0 && $ylo < $Yarr && $x > $X0 + $strap + $busw - 0.2 && $x < $xbR1 - $busw + 0.2} continue
                if {$yhi > 0 && $ylo < $Yarr && $x > $xbR1 - 0.2} continue
                if {$x < $X0 + $strap + 0.2 || $x > $X1 - $strap - 0.2} continue
                set cost 0
                foreach rn $rset {
                    set best 1e9
                    foreach o [dict get $NR $net] {
                        if {[lindex $o 0] eq $rn} { set best [expr {min($best, abs([lindex $o 1] - $x))}] }
                    }
                    set cost [expr {max($cost, $best)}]
                }
                lappend cl [list $cost $x]
            }
            set cands [lmap c [lsort -real -index 0 $cl] {lindex $c 1}]
        }
        set got ""
        foreach x $cands {
            set ok 1
            foreach pl $placed {
                lassign $pl px plo phi
                if {abs($px - $x) < $m3p - 1e-6 && $ylo < $phi + 0.3 && $plo < $yhi + 0.3} { set ok 0; break }
            }
            if {$ok} { set got $x; break }
        }
        if {$got eq ""} { error "layout: no Metal3 track for net $net" }
        lappend placed [list $got $ylo $yhi $net]
        dict set V $key [dict create x $got rows $rset ends $ends net $net]
    }

    # ---- route every row ------------------------------------------------------
    dict for {rn rd} $R {
        set land {}
        dict for {key v} $V {
            if {$rn in [dict get $v rows]} { lappend land [list [dict get $v net] [expr {[dict get $v x] - [dict get $rd x0]}]] }
        }
        # strip rows: word line to the jog area
        set fixed {}
        if {[regexp {^L(\d+)$} $rn -> r] || ([regexp {^R(\d+)$} $rn -> r] && $mux == 1)} {
            set side [string index $rn 0]
            set wl [expr {$side eq "L" ? "rwl$r" : "wwl0_$r"}]
            set jx [expr {$side eq "L" ? [dict get $rd width] - $jog / 2.0 - 0.1 : $jog / 2.0 + 0.1}]
            lappend land [list $wl $jx]
            dict set R $rn wl [list [list $wl $jx]]
        } elseif {[regexp {^R(\d+)$} $rn -> r]} {
            # mux > 1: the word line of bank b lands in the jog before its
            # driver (bank 1's driver lies beyond the bus, its jog before the
            # bus). Every bank but the last is fixed on the first Metal2 track
            # at or above its cell track (+0.045), so that its Metal3 jog runs
            # up from the cell track and clears the tracks of the farther
            # banks (lower, 0.41 apart) that pass it on their way to the array
            set wls {}
            for {set b 0} {$b < $mux} {incr b} {
                set wl wwl${b}_$r
                set jx [expr {$b * ($jog + $wdrv) + $jog / 2.0 + 0.1}]
                lappend land [list $wl $jx]
                if {$b < $mux - 1} {
                    dict set fixed $wl [rflay::track_above [expr {[lindex $wtrk $b] + 0.045}] $Hs]
                }
                lappend wls [list $wl $jx $b]
            }
            dict set R $rn wl $wls
        }
        dict set R $rn [rfrow::route [dict get $R $rn] $land $fixed]
    }

    # ---- shapes ---------------------------------------------------------------
    set S {}
    dict for {rn rd} $R {
        set S [concat $S [rfrow::place $rd [dict get $rd x0] [dict get $rd y0] [dict get $rd flip]]]
    }
    set hw [expr {[dict get $L m3w] / 2.0}]
    # vertical lines
    set NL {}
    dict for {key v} $V {
        set net [dict get $v net]
        set x [dict get $v x]
        set ys {}
        foreach rn [dict get $v rows] {
            set rd [dict get $R $rn]
            set ty [dict get $rd tracks $net]
            lappend ys [rfrow::ymap [dict get $rd H] [dict get $rd y0] [dict get $rd flip] $ty]
        }
        set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
        foreach e [dict get $v ends] {
            lassign $e kind ex ey
            if {$kind eq "array"} {
                # via2 onto the bitline Metal2 inside the edge bitcell row
                lappend S [list via2 [expr {$x - 0.1}] [expr {$ey - 0.1}] [expr {$x + 0.1}] [expr {$ey + 0.1}]]
                set lo [expr {min($lo, $ey - 0.145)}]; set hi [expr {max($hi, $ey + 0.145)}]
            } else {
                set lo [expr {min($lo, $ey)}]; set hi [expr {max($hi, $ey)}]
                dict set v pin [list $x $ey]
            }
        }
        lappend S [list metal3 [expr {$x - $hw}] $lo [expr {$x + $hw}] $hi]
        dict set V $key $v
        # name the internal nets (readable extracted netlists); pins are labelled below
        if {$net ni $pinset && $key eq $net} {
            lappend NL [list [string map {/ _} $net] metal3 [expr {$x - $hw}] [expr {$lo + 0.05}] [expr {$x + $hw}] [expr {$lo + 0.25}]]
        }
    }
    # word-line jogs: landing (via2 placed by the router) -> bitcell word line
    dict for {rn rd} $R {
        if {![dict exists $rd wl]} continue
        foreach wj [dict get $rd wl] {
            lassign $wj wl jx bank
            regexp {^([LR])(\d+)$} $rn -> side r
            set ty [rfrow::ymap $Hs [dict get $rd y0] [dict get $rd flip] [dict get $rd tracks $wl]]
            set x [expr {[dict get $rd x0] + $jx}]
            if {$bank ne ""} {
                # mux > 1: the jog ends flush with the cell track; the track
                # runs over the whole array (the cells of the other banks do
                # not draw it, cells/bitcell/wwl.tcl)
                set wy [rfrow::ymap $bh [dict get $rd y0] [dict get $rd flip] [lindex $wtrk $bank]]
                set ya [expr {$ty > $wy ? $wy - $hw : $ty - 0.145}]
                set yb [expr {$ty > $wy ? $ty + 0.145 : $wy + $hw}]
                lappend S [list metal3 [expr {$x - $hw}] $ya [expr {$x + $hw}] $yb]
                lappend S [list metal3 0 [expr {$wy - $hw}] [expr {$x + $hw}] [expr {$wy + $hw}]]
                # named, so that the extracted netlist (and a bench) can find it
                lappend NL [list $wl metal3 [expr {$x - $hw}] [expr {$wy - $hw}] [expr {$x + $hw}] [expr {$wy + $hw}]]
                continue
            }
            set pn [expr {$side eq "L" ? "RWL" : "WWL"}]
            lassign [dict get $bpins $pn] - - wy0 - wy1
            set wyc [expr {($wy0 + $wy1) / 2.0}]
            set wy [rfrow::ymap $bh [dict get $rd y0] [dict get $rd flip] $wyc]
            lappend S [list metal3 [expr {$x - $hw}] [expr {min($ty, $wy) - 0.145}] [expr {$x + $hw}] [expr {max($ty, $wy) + 0.145}]]
            if {$side eq "L"} {
                lappend S [list metal3 [expr {$x - $hw}] [expr {$wy - $hw}] 0 [expr {$wy + $hw}]]
            } else {
                lappend S [list metal3 $Xarr [expr {$wy - $hw}] [expr {$x + $hw}] [expr {$wy + $hw}]]
            }
        }
    }
    # supply rails: merge the touching rails of neighbouring rows into bands
    set bands {}   ;# {net y0 y1}
    dict for {rn rd} $R {
        set H [dict get $rd H]; set y0 [dict get $rd y0]; set f [dict get $rd flip]
        foreach {net a b} [list VSS 0 0.30 VDD [expr {$H - 0.30}] $H] {
            set ya [rfrow::ymap $H $y0 $f $a]; set yb [rfrow::ymap $H $y0 $f $b]
            lappend bands [list $net [rfrow::snap [expr {min($ya,$yb)}]] [rfrow::snap [expr {max($ya,$yb)}]]]
        }
    }
    set bands [lsort -unique $bands]
    set merged {}
    foreach net {VSS VDD} {
        set cur {}
        foreach bd [lsort -real -index 1 [lsearch -all -inline -index 0 $bands $net]] {
            lassign $bd - a b
            if {[llength $cur] && $a <= [lindex $cur 2] + 1e-6} {
                lset cur 2 [expr {max([lindex $cur 2], $b)}]
            } else {
                if {[llength $cur]} { lappend merged $cur }
                set cur [list $net $a $b]
            }
        }
        if {[llength $cur]} { lappend merged $cur }
    }
    # tie / via centre of a band: the shared edge, or the block edge of an outer rail
    proc ::rflay::bandc {bd Ybot Ytop} {
        lassign $bd - a b
        if {$b - $a > 0.45} { return [expr {($a + $b) / 2.0}] }
        if {abs($b - $Ytop) < 1e-6} { return $b }
        if {abs($a - $Ybot) < 1e-6} { return $a }
        return [expr {($a + $b) / 2.0}]
    }
    set straps [list VSS [expr {$X0 + 0.2}] VDD [expr {$X0 + 0.9}] \
                     VSS [expr {$X1 - 0.6}] VDD [expr {$X1 - 1.3}]]
    foreach {net sx} $straps {
        lappend S [list metal3 $sx $Ybot [expr {$sx + 0.4}] $Ytop]
        foreach bd $merged {
            if {[lindex $bd 0] ne $net} continue
            set yc [expr {([lindex $bd 1] + [lindex $bd 2]) / 2.0}]
            lappend S [list via1 [expr {$sx + 0.1}] [expr {$yc - 0.1}] [expr {$sx + 0.3}] [expr {$yc + 0.1}]]
            lappend S [list metal2 [expr {$sx - 0.05}] [expr {$yc - 0.15}] [expr {$sx + 0.45}] [expr {$yc + 0.15}]]
            lappend S [list via2 [expr {$sx + 0.1}] [expr {$yc - 0.1}] [expr {$sx + 0.3}] [expr {$yc + 0.1}]]
        }
    }
    # the macro's power pins: a Metal4 stripe over each strap (rflay::supply_m4)
    lassign [rflay::supply_m4 $straps $Ybot $Ytop $S] m4S m4P
    set S [concat $S $m4S]
    # rail ties (substrate ties on VSS, n-well ties on VDD) centred on the band,
    # not next to the array (the bitcells carry their own ties)
    set tw [expr {[dict get $L tapw] / 2.0}]
    set taps {}
    dict for {rn rd} $R {
        set H [dict get $rd H]; set y0 [dict get $rd y0]; set f [dict get $rd flip]
        set xa [expr {[dict get $rd x0] + $strap + 0.6}]
        set xb [expr {[dict get $rd x0] + [dict get $rd width] - $strap - 0.6}]
        if {[string match {[LR]*} $rn]} {
            # driver rows: one pair of ties between the bus area and the driver
            set xa [expr {[dict get $rd x0] + ([string match L* $rn] ? $strap + $busw + 0.2 : ($mux == 1 ? $jog + $wdrv : $xbR1 - $busw - $Xarr) + 0.2)}]
            set xb $xa
        }
        foreach {net a} [list VSS 0.15 VDD [expr {$H - 0.15}]] {
            set ym [rfrow::ymap $H $y0 $f $a]
            set yc ""
            foreach bd $merged {
                if {[lindex $bd 0] eq $net && $ym >= [lindex $bd 1] - 1e-6 && $ym <= [lindex $bd 2] + 1e-6} {
                    set yc [rflay::bandc $bd $Ybot $Ytop]
                }
            }
            for {set x $xa} {$x <= $xb + 1e-9} {set x [expr {$x + [dict get $L tapstep]}]} {
                if {$rn in {T1 B1} && $x > -1.0 && $x < $Xarr + 1.0} continue
                # one tie per spot of a band: rows sharing the band may ask
                # for ties a fraction of a micron apart (Act.b)
                set xs [rfrow::snap $x]; set ys [rfrow::snap $yc]; set near 0
                foreach t [dict keys $taps] {
                    lassign $t tn tx ty
                    if {$tn eq $net && abs($ty - $ys) < 1e-6 && abs($tx - $xs) < [dict get $L tapw] + 0.3} { set near 1; break }
                }
                if {!$near} { dict set taps [list $net $xs $ys] 1 }
            }
        }
    }
    foreach t [dict keys $taps] {
        lassign $t net x yc
        set lt [expr {$net eq "VSS" ? "psd" : "nsd"}]
        set ct [expr {$net eq "VSS" ? "psc" : "nsc"}]
        lappend S [list $lt [expr {$x - $tw}] [expr {$yc - 0.16}] [expr {$x + $tw}] [expr {$yc + 0.16}]]
        lappend S [list $ct [expr {$x - 0.08}] [expr {$yc - 0.08}] [expr {$x + 0.08}] [expr {$yc + 0.08}]]
        # Metal1 over the tie where it sticks out of the block edge
        lappend S [list metal1 [expr {$x - $tw}] [expr {$yc - 0.16}] [expr {$x + $tw}] [expr {$yc + 0.16}]]
    }
    # n-well beyond the outer rails when they are VDD
    set nwe [dict get $L nwext]
    foreach {rn edge} [list [lindex $ttop end] top [lindex $krows end] bottom] {
        set rd [dict get $R $rn]
        set f [dict get $rd flip]
        set vddTop [expr {!$f}]
        if {$edge eq "top" && $vddTop} { lappend S [list nwell $X0 [expr {$Ytop - 1.0}] $X1 [expr {$Ytop + $nwe}]] }
        if {$edge eq "bottom" && !$vddTop} { lappend S [list nwell $X0 [expr {$Ybot - $nwe}] $X1 [expr {$Ybot + 1.0}]] }
    }

    # ---- bitcells ---------------------------------------------------------------
    set C {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            lappend C [list [expr {$c * $bw}] [expr {$r * $bh}] [expr {$c % 2}] [expr {$r % 2}] [rf::cell_master [dict get $p name] [expr {$c % $mux}]]]
        }
    }

    # ---- pins -------------------------------------------------------------------
    # Metal4 pins on the ORFS track grid (rflay::pins_m4): signal pins at the
    # top (DOUT) and bottom (inputs) edges, supply pins on the Metal4 stripes
    set pinlines {}
    foreach pn $pinset {
        if {$pn in {VDD VSS}} continue
        if {![dict exists $V $pn] || ![dict exists $V $pn pin]} { error "layout: pin $pn has no Metal3 line to the edge" }
        lassign [dict get $V $pn pin] x ey
        lappend pinlines [list $pn $x $ey [expr {abs($ey - $Ytop) < 1e-6 ? "top" : "bottom"}]]
    }
    lassign [rflay::pins_m4 $pinlines $S $m4P $X0 $X1 [expr {$Ybot - $nwe}] [expr {$Ytop + $nwe}]] LBs pS pinshapes
    set S [concat $S $pS]
    set LB {}
    foreach pn $pinset {
        if {$pn in {VDD VSS}} {
            foreach r [lsearch -all -inline -exact -index 0 $m4P $pn] { lappend LB [list $pn metal4 {*}[lrange $r 1 4]] }
        } else {
            lappend LB [lindex $LBs [lsearch -exact -index 0 $LBs $pn]]
        }
    }
    set nweB [expr {[lsearch -index 0 $S nwell] >= 0 ? $nwe : 0}]
    return [dict create shapes $S cells $C labels $LB netlabels $NL \
        bbox [list $X0 [expr {$Ybot - $nwe}] $X1 [expr {$Ytop + $nwe}]] params $p \
        rows $R verticals $V floor $floor pinshapes [concat $pinshapes [lmap r $m4P {linsert $r 1 metal4}]]]
}

# The floor plan as the generator placed it: the regions of the block, each
# {key label x0 y0 x1 y1} in the plan's coordinates (um, the array's lower left
# corner at the origin), from the positions rflay::plan gave its rows and cells
# (the picture of the datasheet, cells/rf/flow.tcl png; written beside the layout
# as floorplan.tsv by cells/rf/magic.tcl). Keys: array, rwl (read word-line
# drivers), wwl<b> (write word-line drivers of bank b), colr (read columns:
# precharge, keeper, sense), olat (output latches), colw (write drivers: data
# latches, bitline drivers), and in the control rows rpd / wpd (read / write
# predecoders), clk (clock generation: clock buffers, latch clocks, word-line
# and precharge enables), latr / latw (input latches of the read / write port).
# One region per run of neighbouring cells of one kind in a control row (a gap of
# more than 1 um ends a run).
proc rflay::floor {p rowsy prow colrows kplace geo groups} {
    lassign $geo X0 strap busw wdrv wL wR jog Xarr Yarr
    set mux [dict get $p mux]
    set F {}
    lappend F [list array "array: [dict get $p words] words x [dict get $p bits] bits ([dict get $p rows] x [dict get $p cols] cells)" 0.0 0.0 $Xarr $Yarr]
    set xr1 [expr {$X0 + $strap + $busw + $wdrv}]
    lappend F [list rwl "read word-line drivers" [expr {$xr1 - $wL}] 0.0 $xr1 $Yarr]
    # write side: [jog drv0 (jog bus drv1)]
    for {set b 0} {$b < $mux} {incr b} {
        set xa [expr {$Xarr + $jog + $b * ($wdrv + $jog + $busw)}]
        lappend F [list wwl$b "write word-line drivers[expr {$mux > 1 ? " (bank $b)" : ""}]" $xa 0.0 [expr {$xa + [lindex $wR $b]}] $Yarr]
    }
    set H {}
    foreach pr $prow { dict set H [lindex $pr 0] [lindex $pr 1] }
    # column rows: one region per kind over its rows (they are stacked next to each other)
    set lab [dict create colr "read columns (precharge, keeper, sense)" olat "output latches" \
        colw "write drivers (data latches, bitline drivers)"]
    set K {}
    dict for {rn v} $colrows {
        lassign $v kind xa xb
        set ya [lindex [dict get $rowsy $rn] 0]
        set yb [expr {$ya + [dict get $H $rn]}]
        if {[dict exists $K $kind]} {
            lassign [dict get $K $kind] a0 b0 a1 b1
            dict set K $kind [list [expr {min($a0, $xa)}] [expr {min($b0, $ya)}] [expr {max($a1, $xb)}] [expr {max($b1, $yb)}]]
        } else {
            dict set K $kind [list $xa $ya $xb $yb]
        }
    }
    foreach kind {colr olat colw} {
        if {![dict exists $K $kind]} { error "layout: floor plan: no row of kind $kind" }
        lappend F [list $kind [dict get $lab $kind] {*}[dict get $K $kind]]
    }
    # control rows: runs of cells of one kind
    set cls {}
    foreach {g key} {pre_read rpd pre_write wpd ctl clk lat_read latr lat_write latw} {
        foreach in [dict get $groups $g] { dict set cls $in $key }
    }
    set klab [dict create rpd "read predecoders" wpd "write predecoders" clk "clock generation" \
        latr "input latches (RE, RADDR)" latw "input latches (WE, WADDR)"]
    set byrow {}
    foreach k $kplace { dict lappend byrow [lindex $k 0] $k }
    dict for {rn ks} $byrow {
        set ya [lindex [dict get $rowsy $rn] 0]
        set yb [expr {$ya + [dict get $H $rn]}]
        set run {}
        foreach k [concat [lsort -real -index 2 $ks] [list {- - - -}]] {
            lassign $k - in xa xb
            set key [expr {$in eq "-" ? "" : [dict get $cls $in]}]
            # a run ends at another kind, or at a gap wider than the cells' spacing (0.35 um)
            if {[llength $run] && ([lindex $run 0] ne $key || $xa - [lindex $run 2] > 1.0)} {
                lassign $run rk ra rb
                lappend F [list $rk [dict get $klab $rk] $ra $ya $rb $yb]
                set run {}
            }
            if {$key eq ""} break
            set run [expr {[llength $run] ? [list $key [lindex $run 1] $xb] : [list $key $xa $xb]}]
        }
    }
    # every control cell is in a region
    if {[llength $kplace] != [dict size $cls]} { error "layout: floor plan: [llength $kplace] control cells placed, [dict size $cls] classified" }
    return $F
}

# The floor plan the layout step wrote (floorplan.tsv, rflay::floor: the regions as the
# generator placed them, GDS coordinates) -> list of {key label x0 y0 x1 y1}; a missing
# file or a line that is not six fields with four numbers is an error
proc rflay::floor_read {dir} {
    set path [file join $dir floorplan.tsv]
    if {![file exists $path]} { error "floor plan $path missing (written by the layout step: make rf-layout)" }
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    set F {}
    foreach l $lines {
        if {[string index $l 0] eq "#" || [string match "key\t*" $l]} continue
        set r [split $l \t]
        if {[llength $r] != 6} { error "floor plan $path: line '$l' is not key, label, x0, y0, x1, y1" }
        foreach v [lrange $r 2 5] { if {![string is double -strict $v]} { error "floor plan $path: line '$l': '$v' is not a number" } }
        lappend F $r
    }
    if {![llength $F]} { error "floor plan $path holds no region" }
    return $F
}

# the column mux values the layout draws
# (mux 4 would need its farther drivers' jogs to cross the write bus)
proc rflay::muxes {} { return {1 2} }

# what the layout cannot draw, refused with a named error before anything is
# written (rflay::plan, and cells/rf/flow.tcl layout before it makes a folder)
proc rflay::check {p} {
    set mux [dict get $p mux]
    if {$mux ni [rflay::muxes]} {
        error "parameter 'mux' = '$mux' not supported by the layout (allowed: [::join [rflay::muxes] {, }])"
    }
    rflay::check_sizes $p
    bitcell::wwl_tracks $mux {*}[dict get $p cell]
}

# the lowest router track (rfrow, row of height H) at or above y
proc rflay::track_above {y H} {
    dict with rfrow::R {}
    for {set t $trk0} {$t <= $H - $trk0 + 1e-9} {set t [expr {$t + $trkp}]} {
        if {$t >= $y - 1e-9} { return [rfrow::snap $t] }
    }
    error "layout: no Metal2 track at or above y = $y in a row of height $H"
}

# every device size must be drawable in the row it goes into: the error names
# the parameter (widths are split into fingers of 0.30 um .. the row's limit)
proc rflay::check_sizes {p} {
    variable L
    set Hs [lindex [bitcell::pitch {*}[dict get $p cell]] 1]; set Hp [dict get $L Hp]; set Hk [dict get $L Hk]
    # parameter -> {row heights} where it is used; "1" = a single finger is needed
    set use [dict create \
        logic_wn {Hs 1 Hp 1 Hk 1} logic_wp {Hs 0 Hp 1 Hk 1} wl_wn {Hs 0} wl_wp {Hs 0} \
        wd_wn {Hp 0} wd_wp {Hp 0} pre_w {Hp 0} keep_w {Hp 1} weak_w {Hp 1} \
        sense_wn {Hp 0} sense_wp {Hp 0} lat_wn {Hp 1} lat_wp {Hp 1} out_wn {Hp 0} out_wp {Hp 0} \
        ck_wn {Hk 1 Hs 0} ck_wp {Hk 1 Hs 0} en_wn {Hk 0} en_wp {Hk 0} buf_wn {Hk 0} buf_wp {Hk 0} pd_wn {Hk 1} pd_wp {Hk 0}]
    dict for {k u} $use {
        set w [dict get $p $k]
        foreach {hn one} $u {
            set H [set $hn]
            set m [rflay::fmax $H]
            if {$one && ($w > $m + 1e-9 || $w < 0.3 - 1e-9)} {
                error "parameter '$k' = '$w' cannot be drawn (allowed 0.30 .. [format %.3f $m] um: one finger in a $H um row)"
            }
            if {[catch {rflay::fingers $w $m}]} {
                error "parameter '$k' = '$w' cannot be drawn (allowed: >= 0.30 um, splitting into fingers of 0.30 .. [format %.3f $m] um on the 0.005 grid)"
            }
        }
    }
}

# the single-row recipe of a control instance (latches are joined into one row)
proc rflay::recipe_one {in p H} {
    set parts [rflay::recipe [dict get $in kind] $p $H]
    if {[llength $parts] == 1} { return [lindex $parts 0] }
    set cl {}
    foreach pt $parts { set cl [rflay::join $cl [lindex $pt 1]] }
    return [list main $cl]
}

# ---------------------------------------------------------------------------
# Macro pins (issue 14). The ORFS ihp-sg13g2 platform cuts its routing tracks
# from the die origin (platforms/ihp-sg13g2/make_tracks.tcl, not the tech LEF
# PITCH): vertical Metal2/Metal4 tracks every 0.42 um, horizontal Metal3/Metal5
# every 0.48 um. Signal pins are vertical Metal4 stubs centred on x = k*0.42 um
# from the left edge of the block's boundary, running to the top or bottom
# edge. They stay on tracks when the macro's origin (lower left corner of the
# boundary) is placed on the grid 0.42 um in x (rflay::pin_grid); y is free for
# the pins, the grid takes 0.48 um so that the horizontal tracks cross them at
# the same place in every placement. Mirrored in x (MY, R180) the pins stay
# on tracks only when the width is a multiple of 0.42 um (the LEF says which).
namespace eval rflay {
    variable PG [dict create px 0.42 py 0.48 w 0.20 s 0.21 area 0.144 edge 0.30 step 0.50 reach 6 levels 4]
}
proc rflay::pin_grid {} { variable PG; return [list [dict get $PG px] [dict get $PG py]] }

# distance between two rectangles {x0 y0 x1 y1} (0 when they touch or overlap)
proc rflay::rdist {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {hypot($dx, $dy)}]
}

# power pins: a Metal4 stripe over each Metal3 strap {net x ...} (0.4 um wide,
# Ybot..Ytop), tied by a row of via3 every 1 um, clear of the strap's via2
# (Magic contacts do not stack). Returns {shapes m4}, m4 = {net x0 y0 x1 y1}.
proc rflay::supply_m4 {straps Ybot Ytop S} {
    set sh {}; set m4 {}
    foreach {net sx} $straps {
        set r [list [rfrow::snap $sx] $Ybot [rfrow::snap [expr {$sx + 0.4}]] $Ytop]
        lappend sh [list metal4 {*}$r]
        lappend m4 [list $net {*}$r]
        set v2 {}
        foreach s $S {
            lassign $s ly x0 y0
            if {$ly eq "via2" && abs($x0 - ($sx + 0.1)) < 1e-6} { lappend v2 [expr {$y0 + 0.1}] }
        }
        for {set y [expr {$Ybot + 0.5}]} {$y <= $Ytop - 0.5 + 1e-9} {set y [expr {$y + 1.0}]} {
            set yc [rfrow::snap $y]
            set ok 1
            foreach v $v2 { if {abs($v - $yc) < 0.45} { set ok 0; break } }
            if {$ok} { lappend sh [list via3 [expr {$sx + 0.1}] [expr {$yc - 0.1}] [expr {$sx + 0.3}] [expr {$yc + 0.1}]] }
        }
    }
    return [list $sh $m4]
}

# Signal pins. lines: {net x ey side}: the pin's vertical Metal3 line at x
# ends at ey on the top or bottom side. S: the shapes so far (to find each
# line's extent); m4: Metal4 already drawn {net x0 y0 x1 y1}; bx0 bx1: the
# boundary's x; ybot ytop: the boundary's bottom and top edges.
# Each pin: a via3 on its line at 0.30 um (then 0.80, 1.30 ..) inside the line
# end, a Metal4 bar over the line and the nearest free track, centred on the
# track, and the Metal4 stub on the track from the bar to the edge (the pin
# shape, at least the layer's minimum area). Tracks are taken nearest first,
# every Metal4 shape kept 0.21 um from other nets. Returns {labels shapes
# pinshapes}.
proc rflay::pins_m4 {lines S m4 bx0 bx1 ybot ytop} {
    variable PG
    foreach k {px w s area edge step reach levels} { set $k [dict get $PG $k] }
    set space $s
    set hw [expr {$w / 2.0}]
    set LB {}; set sh {}; set ps {}
    foreach ln [lsort -real -index 1 $lines] {
        lassign $ln net lx ey side
        set in [expr {$side eq "top" ? -1 : 1}]
        set edge_y [expr {$side eq "top" ? $ytop : $ybot}]
        # extent of the line
        set lo ""; set hi ""
        foreach s $S {
            lassign $s ly x0 y0 x1 y1
            if {$ly eq "metal3" && abs(($x0 + $x1) / 2.0 - $lx) < 1e-6 && $y0 <= $ey + 1e-6 && $y1 >= $ey - 1e-6} {
                set lo $y0; set hi $y1
            }
        }
        if {$lo eq ""} { error "layout: pin $net: no Metal3 line at x=$lx reaching y=$ey" }
        set k0 [expr {round(($lx - $bx0) / $px)}]
        set cands {}
        for {set lev 0} {$lev < $levels} {incr lev} {
            set yv [rfrow::snap [expr {$ey + $in * ($edge + $lev * $step)}]]
            if {$yv - 0.145 < $lo - 1e-6 || $yv + 0.145 > $hi + 1e-6} continue
            for {set dk -$reach} {$dk <= $reach} {incr dk} {
                set tx [rfrow::snap [expr {$bx0 + ($k0 + $dk) * $px}]]
                if {$tx - $hw < $bx0 || $tx + $hw > $bx1} continue
                lappend cands [list [expr {abs($tx - $lx) + $lev * $step}] $yv $tx]
            }
        }
        set got ""
        foreach c [lsort -real -index 0 $cands] {
            lassign $c - yv tx
            # the bar is centred on the track like the stub: OpenROAD's macro
            # placer aligns the centre of each pin's bounding box to the tracks
            set e [expr {max(abs($lx - $tx) + 0.145, $hw)}]
            set bar [list [rfrow::snap [expr {$tx - $e}]] [expr {$yv - $hw}] \
                          [rfrow::snap [expr {$tx + $e}]] [expr {$yv + $hw}]]
            if {$side eq "top"} {
                set stub [list [expr {$tx - $hw}] [expr {$yv - $hw}] [expr {$tx + $hw}] $edge_y]
            } else {
                set stub [list [expr {$tx - $hw}] $edge_y [expr {$tx + $hw}] [expr {$yv + $hw}]]
            }
            set ok 1
            foreach o $m4 {
                if {[lindex $o 0] eq $net} continue
                foreach r [list $bar $stub] {
                    if {[rflay::rdist $r [lrange $o 1 4]] < $space - 1e-6} { set ok 0; break }
                }
                if {!$ok} break
            }
            if {$ok} { set got [list $yv $tx $bar $stub]; break }
        }
        if {$got eq ""} { error "layout: pin $net: no free Metal4 track within $reach tracks of x=$lx" }
        lassign $got yv tx bar stub
        set bar [lmap v $bar {rfrow::snap $v}]
        set stub [lmap v $stub {rfrow::snap $v}]
        lassign $stub x0 y0 x1 y1
        if {($x1 - $x0) * ($y1 - $y0) < $area - 1e-9} { error "layout: pin $net: Metal4 pin smaller than the minimum area $area um2" }
        lappend sh [list via3 {*}[lmap v [list [expr {$lx - 0.1}] [expr {$yv - 0.1}] [expr {$lx + 0.1}] [expr {$yv + 0.1}]] {rfrow::snap $v}]]
        lappend sh [list metal4 {*}$bar] [list metal4 {*}$stub]
        lappend m4 [list $net {*}$bar] [list $net {*}$stub]
        lappend ps [list $net metal4 {*}$stub] [list $net metal4 {*}$bar]
        lappend LB [list $net metal4 {*}$stub]
    }
    return [list $LB $sh $ps]
}
