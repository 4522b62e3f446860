# cells/slice/layout.tcl -- Magic layout of the DAC slice, from the same device
# list as the schematic (devices.tcl). Run inside Magic (batch):
#   SLICE_OUT=dir SLICE_PARAMS="name value ..." magic -dnull -noconsole -rcfile $MAGICRC layout.tcl
# writes dir/slice.mag (+ device cells) and dir/slice.gds, top cell "slice".
#
# Floor plan: one row of single-finger devices (kit device generator): on the
# left the pair (current sources, cascodes, cascode-bias diode) inside a
# substrate guard ring; on the right the latch block: latch H (pmos run, its
# switch pair, nmos run), the shared LO buffer, and latch L, the mirror image of
# latch H (so the two latches' routing to their switches is mirrored and
# equal). Below the row: a routing channel of metal2 tracks for the
# source/drain nets, then the VDD and GND rails (metal1 on ntap / ptap). Above
# the row: a channel of metal2 tracks for the gate nets. Every terminal drops a
# metal3 stub onto its track (via2); a net with both gate and source/drain
# terminals gets a metal3 riser between the channels. Tracks are assigned
# left-edge first; a net of latch H and its mirror of latch L share a track.
# The cascode drains c_H / c_L take the two lowest bottom tracks, each under a
# GND shield track (lay::draw).
source [file join [file dirname [file normalize [info script]]] devices.tcl]
namespace eval lay {
    variable G 0.005         ;# grid
    variable pitch 0.8       ;# metal2 track pitch (0.42 is the rule; wider cuts the coupling C)
    variable devgap 0.35     ;# between devices of one segment
    variable seggap 1.2      ;# between segments
    variable pngap 1.6       ;# between a pmos and an nmos segment
    variable ringw 0.5       ;# guard ring width
    variable cells {}        ;# type,w,l -> {cell llx lly urx ury Dx Dy Sx Sy Gx Gy}
}

proc lay::r {v} { return [expr {round($v / $::lay::G) * $::lay::G}] }
proc lay::bx {x0 y0 x1 y1} {
    box values [lay::r $x0]um [lay::r $y0]um [lay::r $x1]um [lay::r $y1]um
}
proc lay::pnt {layer x0 y0 x1 y1} { lay::bx $x0 $y0 $x1 $y1; paint $layer }

# One device cell per (type, w, l), made once by the kit generator.
proc lay::devcell {type w l} {
    variable cells
    set key $type,$w,$l
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    load lay_scratch
    box values 0 0 0 0
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set c [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    load $c
    select top cell
    set g [list cell $c]
    lassign [box values] llx lly urx ury
    lappend g llx $llx lly $lly urx $urx ury $ury
    foreach lab {D S G} {
        findlabel $lab
        lassign [box values] x y
        lappend g ${lab}x $x ${lab}y $y
    }
    # via1 extent under each terminal (from the saved cell): the routing
    # metal2 joins the terminal's metal2 pad beyond its via1, not over it
    save $c
    set f [open $c.mag]; set txt [read $f]; close $f
    set sec ""; set v1 {}
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {$sec eq "via1" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c2 d]} {
            lappend v1 [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c2*0.005}] [expr {$d*0.005}]]
        }
    }
    foreach lab {D S G} {
        set x [dict get [dict create {*}$g] ${lab}x]
        set lo 1e9; set hi -1e9
        foreach r $v1 {
            lassign $r a b c2 d
            if {$a <= $x && $x <= $c2} { set lo [expr {min($lo,$b)}]; set hi [expr {max($hi,$d)}] }
        }
        if {$lo > $hi} { error "device cell $c: no via1 under terminal $lab" }
        lappend g ${lab}v0 $lo ${lab}v1 $hi
    }
    dict set cells $key $g
    return $g
}

# ---------------------------------------------------------------- floor plan
# Items of the row: {dev D} | {gap W} | {riser NET} | {ring0} | {ring1}
proc lay::half_items {segs} {
    set items {}
    set prev ""
    foreach s $segs {
        if {$prev ne ""} {
            lappend items [list gap [expr {$prev ne [dict get $s type] ? $::lay::pngap : $::lay::seggap}]]
        }
        set prev [dict get $s type]
        set first 1
        foreach d [dict get $s devs] {
            if {!$first} { lappend items [list gap $::lay::devgap] }
            set first 0
            lappend items [list dev $d]
        }
    }
    return $items
}

# Nets that have a gate terminal and a source/drain terminal (not rails).
proc lay::riser_nets {devs} {
    set g {}; set sd {}
    foreach d $devs {
        lappend g [dict get $d g]
        lappend sd [dict get $d d] [dict get $d s]
    }
    set out {}
    foreach n [lsort -unique $g] {
        if {$n ni {VDD} && $n in $sd} { lappend out $n }
    }
    return $out
}

# Insert a riser slot after the first device that touches each riser net.
proc lay::add_risers {items nets} {
    set out {}
    set done {}
    foreach it $items {
        lappend out $it
        if {[lindex $it 0] ne "dev"} continue
        set d [lindex $it 1]
        foreach n [list [dict get $d d] [dict get $d g] [dict get $d s]] {
            if {$n in $nets && $n ni $done} {
                lappend done $n
                lappend out [list gap 0.45] [list riser $n] [list gap 0.45]
            }
        }
    }
    return $out
}

proc lay::mirror_item {it} {
    switch -- [lindex $it 0] {
        dev   {
            set d [lindex $it 1]
            set m [dict create]
            dict for {k v} $d { dict set m $k [slice::mirror_name $v] }
            dict set m d [slice::mirror_name [dict get $d s]]
            dict set m s [slice::mirror_name [dict get $d d]]
            return [list dev $m]
        }
        riser { return [list riser [slice::mirror_name [lindex $it 1]]] }
        default { return $it }
    }
}

proc lay::items {p} {
    set segs [slice::segments $p]
    set left {}; set pair {}; set clk {}
    foreach s $segs {
        switch -glob -- [dict get $s name] {
            *_H { lappend left $s }
            *_L { }
            default { lappend [dict get $s group] $s }
        }
    }
    set alldevs {}
    foreach s $segs { lappend alldevs {*}[dict get $s devs] }
    set rn [lay::riser_nets $alldevs]
    # H side, with its risers; the L side is its mirror image
    set hl [lay::add_risers [lay::half_items $left] [lsearch -all -inline -glob $rn *_H]]
    set lr {}
    foreach it [lreverse $hl] { lappend lr [lay::mirror_item $it] }
    # the shared LO buffer between the two latches, with its risers (ckb)
    set ci [lay::add_risers [lay::half_items $clk] [lsearch -all -inline -regexp $rn {^ckb?$}]]
    # the pair: guard ring, GND riser (dummy gates) right inside the ring
    set pn [lsearch -all -inline -not -glob [lsearch -all -inline -not -glob $rn *_H] *_L]
    set pn [lsearch -all -inline -not -regexp $pn {^ckb?$}]
    set pi [lay::add_risers [lay::half_items $pair] $pn]
    set pi [concat [list [list gap 0.5] {ring0} [list gap 0.6] [list riser GND] [list gap 0.6]] \
                   $pi [list [list gap 1.0] {ring1} [list gap 0.5]]]
    return [concat $pi [list [list gap $::lay::seggap]] $hl [list [list gap $::lay::seggap]] \
                $ci [list [list gap $::lay::seggap]] $lr]
}

# ---------------------------------------------------------------- the drawing
proc lay::draw {p outdir} {
    set items [lay::items $p]
    # make the device cells first, then the top cell
    set hmax 0.0
    foreach it $items {
        if {[lindex $it 0] ne "dev"} continue
        set d [lindex $it 1]
        set g [lay::devcell [dict get $d type] [dict get $d w] [dict get $d l]]
        set hmax [expr {max($hmax, [dict get $g ury] - [dict get $g lly])}]
    }
    # x placement
    set x 0.0
    set placed {}   ;# list of {kind x ...}
    set tops {}     ;# {x0 x1 height} of everything under the top channel
    foreach it $items {
        switch -- [lindex $it 0] {
            gap   { set x [expr {$x + [lindex $it 1]}] }
            ring0 - ring1 { lappend placed [list [lindex $it 0] $x] }
            riser { lappend placed [list riser [expr {$x + 0.1}] [lindex $it 1]]; set x [expr {$x + 0.2}] }
            dev   {
                set d [lindex $it 1]
                set g [lay::devcell [dict get $d type] [dict get $d w] [dict get $d l]]
                # pmos cells carry their own n-well margin: let neighbours' wells overlap
                set m [expr {[dict get $d type] eq "p" ? 0.31 : 0.0}]
                lappend placed [list dev [expr {$x - $m}] $d $g]
                set wd [expr {[dict get $g urx] - [dict get $g llx]}]
                lappend tops [list $x [expr {$x + $wd - 2*$m}] [expr {[dict get $g ury] - [dict get $g lly]}]]
                set x [expr {$x + $wd - 2*$m}]
            }
        }
    }
    set xend $x
    # the guard ring (and its GND landing) sits above the pair: keep tracks clear
    set rx [lsearch -all -inline -index 0 $placed ring*]
    set ringx1 [lindex $rx 1 1]
    lappend tops [list [lindex $rx 0 1] [lindex $rx 1 1] [expr {$hmax + 1.7}]]
    # connection points: channel b (source/drain), t (gate), rails GND/VDD
    set bpts {}; set tpts {}
    set rails {GND VDD}
    foreach pl $placed {
        switch -- [lindex $pl 0] {
            riser { lassign $pl - rx n
                    if {$n ni $rails} { dict lappend bpts $n $rx }
                    dict lappend tpts $n $rx }
            dev   { lassign $pl - px d g
                    set ox [expr {$px - [dict get $g llx]}]
                    foreach t {d s} T {D S} {
                        set n [dict get $d $t]
                        if {$n ni $rails} { dict lappend bpts $n [expr {$ox + [dict get $g ${T}x]}] }
                    }
                    dict lappend tpts [dict get $d g] [expr {$ox + [dict get $g Gx]}] }
        }
    }
    # The cascode drains c_H / c_L (pair -> switches) are quiet analog nodes
    # of high impedance: any charge coupled into them from the latches' nets
    # reaches the output. They get the two lowest tracks of the bottom channel,
    # of equal length, each under a GND shield track (tracks 0 c_H, 1 shield,
    # 2 c_L, 3 shield; the VDD rail lies under track 0). Every other net that
    # overlaps them in x is routed from track 4 up, so only the rail stubs
    # cross them.
    set cx0 [tcl::mathfunc::min {*}[dict get $bpts c_H] {*}[dict get $bpts c_L]]
    set cx1 [tcl::mathfunc::max {*}[dict get $bpts c_H] {*}[dict get $bpts c_L]]
    set cpts [dict create c_H [list $cx0 $cx1] c_L [list $cx0 $cx1]]
    set opts [dict remove $bpts c_H c_L]
    set floors {}
    dict for {n xs} $opts {
        if {[tcl::mathfunc::min {*}$xs] - 1.0 < $cx1 && $cx0 < [tcl::mathfunc::max {*}$xs] + 1.0} {
            dict set floors $n 4
        }
    }
    set btr [dict merge [lay::tracks $opts $floors] [dict create c_H 0 c_L 2]]
    set bpts [dict merge $opts $cpts]
    set shx0 [expr {$cx0 - 0.8}]; set shx1 [expr {$cx1 + 0.8}]
    # top channel: skyline, each gate net's track just above what lies under it
    set hmin 1e9
    foreach t $tops { set hmin [expr {min($hmin, [lindex $t 2])}] }
    set floors {}
    dict for {n xs} $tpts {
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]; set b [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
        set h $hmin
        foreach t $tops {
            if {[lindex $t 0] < $b && $a < [lindex $t 1]} { set h [expr {max($h, [lindex $t 2])}] }
        }
        dict set floors $n [expr {max(0, int(ceil(($h - $hmin) / $::lay::pitch - 1e-9)))}]
    }
    set ttr [lay::tracks $tpts $floors]
    set nb [expr {[tcl::mathfunc::max -1 {*}[dict values $btr]] + 1}]
    set nt [expr {[tcl::mathfunc::max -1 {*}[dict values $ttr]] + 1}]
    # y plan
    set yGND0 0.0;  set yGND1 0.6
    set yVDD0 1.6;  set yVDD1 2.2
    set yb0 3.0                                   ;# centre of bottom track 0
    set yrow [expr {$yb0 + $::lay::pitch * max($nb - 1, 0) + 0.1 + 2.4}]
    set yt0 [expr {$yrow + $hmin + 1.0}]          ;# centre of top track 0
    set ytop [expr {$yt0 + $::lay::pitch * max($nt - 1, 0) + 0.1}]
    set ybtrack [dict create]; set yttrack [dict create]
    dict for {n t} $btr { dict set ybtrack $n [expr {$yb0 + $::lay::pitch * $t}] }
    dict for {n t} $ttr { dict set yttrack $n [expr {$yt0 + $::lay::pitch * $t}] }

    load slice
    # rails
    lay::rail GND psubdiff psubdiffcont -0.5 $yGND0 [expr {$xend + 0.5}] $yGND1
    lay::pnt metal1 -0.5 $yVDD0 [expr {$xend + 0.5}] $yVDD1
    # devices
    set ring {}
    set pruns {}
    set vddx {}
    set gndx {}
    set nruns {}
    foreach pl $placed {
        switch -- [lindex $pl 0] {
            ring0 - ring1 { lappend ring [lindex $pl 1] }
            dev {
                lassign $pl - px d g
                lay::bx $px $yrow $px $yrow
                getcell [dict get $g cell]
                set ox [expr {$px - [dict get $g llx]}]
                set oy [expr {$yrow - [dict get $g lly]}]
                set top [expr {$yrow + [dict get $g ury] - [dict get $g lly]}]
                if {[dict get $d type] eq "p"} {
                    # collect runs of pmos: one n-well per run (below)
                    set x1 [expr {$px + [dict get $g urx] - [dict get $g llx]}]
                    if {[info exists prun] && $px < [lindex $prun 1] + 3.0} {
                        set prun [list [lindex $prun 0] $x1 [expr {max([lindex $prun 2], $top)}]]
                    } else {
                        if {[info exists prun]} { lappend pruns $prun }
                        set prun [list $px $x1 $top]
                    }
                } elseif {$px > $ringx1} {
                    # runs of nmos outside the guard ring: a ptap strip each (below)
                    set x1 [expr {$px + [dict get $g urx] - [dict get $g llx]}]
                    if {[info exists nrun] && $px < [lindex $nrun 1] + 3.0} {
                        lset nrun 1 $x1
                    } else {
                        if {[info exists nrun]} { lappend nruns $nrun }
                        set nrun [list $px $x1]
                    }
                }
                foreach t {d s} T {D S} {
                    set n [dict get $d $t]
                    set sx [expr {$ox + [dict get $g ${T}x]}]
                    set sy [expr {$oy + [dict get $g ${T}y]}]
                    set vy [expr {$yrow - 0.25}]
                    lay::pnt metal2 [expr {$sx-0.1}] [expr {$vy-0.3}] [expr {$sx+0.1}] [expr {$oy + [dict get $g ${T}v0] - 0.02}]
                    lay::via2 $sx $vy
                    switch -- $n {
                        GND { lay::stub $sx $vy [expr {($yGND0+$yGND1)/2}]; lay::landing $sx [expr {($yGND0+$yGND1)/2}]; lappend gndx $sx }
                        VDD { lay::stub $sx $vy [expr {($yVDD0+$yVDD1)/2}]; lay::landing $sx [expr {($yVDD0+$yVDD1)/2}]; lappend vddx $sx }
                        default { set ty [dict get $ybtrack $n]; lay::stub $sx $vy $ty; lay::via2 $sx $ty }
                    }
                }
                set gx [expr {$ox + [dict get $g Gx]}]
                set gy [expr {$oy + [dict get $g Gy]}]
                set vy [expr {$top + 0.25}]
                lay::pnt metal2 [expr {$gx-0.1}] [expr {$oy + [dict get $g Gv1] + 0.02}] [expr {$gx+0.1}] [expr {$vy+0.3}]
                lay::via2 $gx $vy
                set ty [dict get $yttrack [dict get $d g]]
                lay::stub $gx $vy $ty; lay::via2 $gx $ty
            }
            riser {
                lassign $pl - rx n
                set ty [dict get $yttrack $n]
                if {$n eq "GND"} {
                    set by [expr {($yGND0+$yGND1)/2}]
                    lay::landing $rx $by
                } else {
                    set by [dict get $ybtrack $n]
                    lay::via2 $rx $by
                }
                lay::stub $rx $by $ty; lay::via2 $rx $ty
            }
        }
    }
    # n-well of each pmos run, down to the VDD rail, ntap under the rail, and a
    # second ntap strip right under the devices (latch-up: every pmos within
    # 20 um of a tap), tied to VDD where the run's VDD stubs cross it
    if {[info exists prun]} { lappend pruns $prun }
    foreach r $pruns {
        lassign $r wx0 wx1 wtop
        set wx0 [expr {$wx0 - 0.2}]; set wx1 [expr {$wx1 + 0.2}]
        lay::pnt nwell $wx0 [expr {$yVDD0 - 0.4}] $wx1 $wtop
        foreach {y0 y1} [list $yVDD0 $yVDD1 [expr {$yrow - 1.4}] [expr {$yrow - 0.8}]] {
            lay::pnt nsubdiff [expr {$wx0 + 0.3}] [expr {$y0 + 0.05}] [expr {$wx1 - 0.3}] [expr {$y1 - 0.05}]
            lay::pnt nsubdiffcont [expr {$wx0 + 0.4}] [expr {$y0 + 0.15}] [expr {$wx1 - 0.4}] [expr {$y1 - 0.15}]
        }
        lay::pnt metal1 [expr {$wx0 + 0.3}] [expr {$yrow - 1.35}] [expr {$wx1 - 0.3}] [expr {$yrow - 0.85}]
        foreach x $vddx {
            if {$x > $wx0 + 0.5 && $x < $wx1 - 0.5} { lay::landing $x [expr {$yrow - 1.1}] }
        }
    }
    # tracks (each named by a plain label, so the extracted nets keep the names)
    foreach {tr yt pts} [list $btr $ybtrack $bpts $ttr $yttrack $tpts] {
        dict for {n xs} $pts {
            set y [dict get $yt $n]
            if {$n ni [slice::pins]} {
                set lx [tcl::mathfunc::min {*}$xs]
                lay::bx $lx [expr {$y-0.1}] [expr {$lx+0.2}] [expr {$y+0.1}]
                label $n FreeSans 0.1um 0 0 0 c metal2
            }
            lay::pnt metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y-0.1}] \
                              [expr {max([tcl::mathfunc::max {*}$xs] + 0.16, [tcl::mathfunc::min {*}$xs] + 0.62)}] [expr {$y+0.1}]
        }
    }
    # a ptap strip right under each nmos run of the latch block (latch-up: every
    # nmos within 20 um of a tap), tied to GND where the run's GND stubs cross it
    if {[info exists nrun]} { lappend nruns $nrun }
    foreach r $nruns {
        lassign $r x0 x1
        set x0 [expr {$x0 + 0.1}]; set x1 [expr {$x1 - 0.1}]
        set y0 [expr {$yrow - 1.4}]; set y1 [expr {$yrow - 0.8}]
        lay::pnt psubdiff $x0 [expr {$y0 + 0.05}] $x1 [expr {$y1 - 0.05}]
        lay::pnt psubdiffcont [expr {$x0 + 0.1}] [expr {$y0 + 0.15}] [expr {$x1 - 0.1}] [expr {$y1 - 0.15}]
        lay::pnt metal1 $x0 [expr {$y0 + 0.05}] $x1 [expr {$y1 - 0.05}]
        set k 0
        foreach x $gndx {
            if {$x > $x0 + 0.2 && $x < $x1 - 0.2} { lay::landing $x [expr {$yrow - 1.1}]; incr k }
        }
        if {!$k} { error "ptap strip $x0..$x1 has no GND stub to tie it" }
    }
    # the GND shield tracks over c_H and c_L, tied to every GND stub that crosses them
    set nsh 0
    foreach t {1 3} {
        set y [expr {$yb0 + $::lay::pitch * $t}]
        lay::pnt metal2 $shx0 [expr {$y-0.1}] $shx1 [expr {$y+0.1}]
        foreach x $gndx {
            if {$x > $shx0 + 0.2 && $x < $shx1 - 0.2} { lay::via2 $x $y; incr nsh }
        }
    }
    if {$nsh < 4} { error "c-net shields: only $nsh ties to GND" }
    # guard ring around the pair, tied to GND by the GND riser's landings
    lassign $ring rx0 rx1
    set w $::lay::ringw
    set ry0 [expr {$yrow - 1.4}]; set ry1 [expr {$yrow + $hmax + 1.4}]
    lay::rail GND psubdiff psubdiffcont $rx0 $ry0 $rx1 [expr {$ry0 + $w}]
    lay::rail GND psubdiff psubdiffcont $rx0 [expr {$ry1 - $w}] $rx1 $ry1
    lay::rail GND psubdiff psubdiffcont $rx0 $ry0 [expr {$rx0 + $w}] $ry1
    lay::rail GND psubdiff psubdiffcont [expr {$rx1 - $w}] $ry0 $rx1 $ry1
    set gx [expr {$rx0 + 0.7}]   ;# the GND riser of the pair (lay::items)
    lay::landing $gx [expr {$ry0 + $w/2}]
    lay::landing $gx [expr {$ry1 - $w/2}]
    # pins: area labels on the rails and on each pin net's track. The GND pin
    # sits where the pair meets the latch block, so the latches' supply
    # current does not return under the current sources; the VDD pin in the
    # middle of the latch block (the only VDD load)
    set xg [expr {$ringx1 + $::lay::seggap / 2}]
    set lox [dict get $tpts LO]
    set xv [expr {([tcl::mathfunc::min {*}$lox] + [tcl::mathfunc::max {*}$lox]) / 2}]
    lay::pin GND metal1 [expr {$xg - 0.5}] $yGND0 [expr {$xg + 0.5}] $yGND1
    lay::pin VDD metal1 [expr {$xv - 0.5}] $yVDD0 [expr {$xv + 0.5}] $yVDD1
    foreach n [slice::pins] {
        if {$n in {GND VDD}} continue
        if {[dict exists $bpts $n]} {
            set x0 [tcl::mathfunc::min {*}[dict get $bpts $n]]; set y [dict get $ybtrack $n]
        } else {
            set x0 [tcl::mathfunc::min {*}[dict get $tpts $n]]; set y [dict get $yttrack $n]
        }
        if {$n eq "LO"} {
            # LO enters at the middle of its track: equal wire to both latches
            set xs [dict get $tpts LO]
            set x0 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2 - 0.1}]
        }
        lay::pin $n metal2 [expr {$x0-0.1}] [expr {$y-0.1}] [expr {$x0+0.3}] [expr {$y+0.1}]
    }
    return [list xend $xend ytop $ytop nb $nb nt $nt xlatch [expr {$ringx1 + 0.5}]]
}

# Left-edge track assignment; a net and its mirror (H <-> L) share a track.
proc lay::tracks {pts {floors {}}} {
    set groups {}
    set seen {}
    foreach n [lsort [dict keys $pts]] {
        if {$n in $seen} continue
        set m [slice::mirror_name $n]
        set g [list $n]
        if {$m ne $n && [dict exists $pts $m]} {
            # share a track only if the two nets do not overlap
            set a [dict get $pts $n]; set b [dict get $pts $m]
            if {[tcl::mathfunc::max {*}$a] + 1.5 < [tcl::mathfunc::min {*}$b] ||
                [tcl::mathfunc::max {*}$b] + 1.5 < [tcl::mathfunc::min {*}$a]} { set g [list $n $m] }
        }
        lappend seen {*}$g
        set lo 1e9
        foreach k $g { set lo [expr {min($lo, [tcl::mathfunc::min {*}[dict get $pts $k]])}] }
        lappend groups [list $lo $g]
    }
    set tracks {}   ;# track index -> list of {x0 x1}
    set out {}
    foreach gr [lsort -real -index 0 $groups] {
        set ivs {}
        foreach k [lindex $gr 1] {
            set xs [dict get $pts $k]
            lappend ivs [list [expr {[tcl::mathfunc::min {*}$xs] - 0.6}] [expr {max([tcl::mathfunc::max {*}$xs], [tcl::mathfunc::min {*}$xs] + 0.52) + 0.6}]]
        }
        set t0 0
        foreach k [lindex $gr 1] {
            if {[dict exists $floors $k]} { set t0 [expr {max($t0, [dict get $floors $k])}] }
        }
        for {set t $t0} {1} {incr t} {
            set ok 1
            if {[dict exists $tracks $t]} {
                foreach a [dict get $tracks $t] {
                    foreach b $ivs {
                        if {[lindex $b 0] < [lindex $a 1] && [lindex $a 0] < [lindex $b 1]} { set ok 0 }
                    }
                }
            }
            if {$ok} break
        }
        foreach b $ivs { dict lappend tracks $t $b }
        foreach k [lindex $gr 1] { dict set out $k $t }
    }
    return $out
}

proc lay::via2 {x y} {
    lay::pnt via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# metal3 stub between two heights at x (extends 0.15 past each via centre)
proc lay::stub {x y0 y1} {
    set a [expr {min($y0,$y1) - 0.15}]; set b [expr {max($y0,$y1) + 0.15}]
    lay::pnt metal3 [expr {$x-0.1}] $a [expr {$x+0.1}] $b
}
# metal3 -> metal1 landing on a rail or ring
proc lay::landing {x y} {
    lay::pnt metal2 [expr {$x-0.13}] [expr {$y-0.29}] [expr {$x+0.13}] [expr {$y+0.29}]
    lay::pnt via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    lay::via2 $x $y
}
# tap strip: diffusion, contacts, metal1
proc lay::rail {net diff cont x0 y0 x1 y1} {
    lay::pnt $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        lay::pnt $cont [expr {$x0+0.15}] [expr {$y0+0.15}] [expr {$x1-0.15}] [expr {$y1-0.15}]
    } else {
        lay::pnt $cont [expr {$x0+0.15}] [expr {$y0+0.15}] [expr {$x1-0.15}] [expr {$y1-0.15}]
    }
    lay::pnt metal1 $x0 $y0 $x1 $y1
}
# the port's index is its place in the schematic's pin list (slice::pins), so that the
# extracted .subckt line has the schematic's order (LVS checks it)
proc lay::pin {name layer x0 y0 x1 y1} {
    lay::bx $x0 $y0 $x1 $y1
    label $name FreeSans 0.2um 0 0 0 c $layer
    set i [lsearch -exact [slice::pins] $name]
    if {$i < 0} { error "pin $name is not a pin of the slice ([slice::pins])" }
    port make [expr {$i + 1}]
}

# ---------------------------------------------------------------- main
proc lay::main {} {
    set outdir [file normalize $::env(SLICE_OUT)]
    set p [slice::params {*}$::env(SLICE_PARAMS)]
    file mkdir $outdir
    cd $outdir
    foreach f [glob -nocomplain *.mag *.ext] { file delete $f }
    snap internal
    set info [lay::draw $p $outdir]
    load slice
    select top cell
    catch {cellname delete lay_scratch}
    catch {cellname delete (UNNAMED)}
    writeall force
    gds write slice.gds
    set f [open layout.info w]; puts $f $info; close $f
    puts "LAYOUT-OK $info"
}

if {[catch {lay::main} err]} {
    puts "LAYOUT-ERROR: $err\n$::errorInfo"
}
quit -noprompt
