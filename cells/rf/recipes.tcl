# cells/rf/recipes.tcl -- how each leaf cell of leaves.tcl is drawn as row
# columns (see chain.tcl). Sizes come from the same parameters as the
# schematic; LVS checks that both agree.
#
#   rflay::recipe leafkind p H  -> list of parts {tag columns}; net names are
#                                  the leaf's pins and its internal nodes
source [file join [file dirname [file normalize [info script]]] chain.tcl]
namespace eval rflay {}

# largest finger (um) in a row of height H
proc rflay::fmax {H} {
    dict with rfrow::R {}
    return [expr {$H / 2.0 - $nw - $yd}]
}

# split a width into fingers no wider than max, each on the 0.005 grid
proc rflay::fingers {w max} {
    for {set nf [expr {max(1, int(ceil($w / $max - 1e-9)))}]} {$nf <= 12} {incr nf} {
        set wf [expr {round($w / $nf / 0.005) * 0.005}]
        if {abs($wf * $nf - $w) < 1e-6 && $wf <= $max + 1e-9 && $wf >= 0.3 - 1e-9} { return [list $nf $wf] }
    }
    error "width $w um cannot be split into fingers of 0.30 .. [format %.3f $max] um on the 0.005 grid"
}

# inverter a -> y with fingers
proc rflay::c_inv {a y wn wp l H} {
    set m [rflay::fmax $H]
    lassign [rflay::fingers $wn $m] nfn wfn
    lassign [rflay::fingers $wp $m] nfp wfp
    set nf [expr {max($nfn, $nfp)}]
    set c [list [list sd VSS VDD]]
    for {set k 1} {$k <= $nf} {incr k} {
        lappend c [list g [expr {$k <= $nfn ? $a : ""}] [expr {$k <= $nfp ? $a : ""}] $l $wfn $wfp]
        set nn [expr {$k % 2 ? $y : "VSS"}]
        set pn [expr {$k % 2 ? $y : "VDD"}]
        lappend c [list sd [expr {$k <= $nfn ? $nn : "x"}] [expr {$k <= $nfp ? $pn : "x"}]]
    }
    return $c
}

# NAND of ins -> y: series nmos stacks (as many parallel stacks as the nmos
# width needs fingers, snaking VSS / y), parallel pmos fingers on the same
# gate columns, then pmos-only fingers snaking on.
proc rflay::c_nand {ins y wn wp l H} {
    set m [rflay::fmax $H]
    lassign [rflay::fingers $wn $m] ns wfn
    lassign [rflay::fingers $wp $m] nfp wfp
    set k [llength $ins]
    set c [list [list sd $y VDD]]
    set pnode VDD
    set ncol 0
    for {set st 0} {$st < $ns} {incr st} {
        set order [expr {$st % 2 ? [lreverse $ins] : $ins}]
        for {set i 0} {$i < $k} {incr i} {
            incr ncol
            set pg [expr {$ncol <= $nfp * $k ? [lindex $order $i] : ""}]
            lappend c [list g [lindex $order $i] $pg $l $wfn $wfp]
            if {$pg ne ""} { set pnode [expr {$pnode eq "VDD" ? $y : "VDD"}] }
            set last [expr {$i == $k - 1}]
            # internal nodes of parallel stacks are tied together (contact and
            # a Metal2 track), so the stacks are one stack of wider devices
            set inode [expr {$st % 2 ? $k - 2 - $i : $i}]
            set nn [expr {$last ? ($st % 2 ? $y : "VSS") : ($ns > 1 ? "${y}_n$inode" : "")}]
            lappend c [list sd $nn [expr {$pg ne "" ? $pnode : "x"}]]
        }
    }
    set order [expr {$ns % 2 ? [lreverse $ins] : $ins}]
    while {$ncol < $nfp * $k} {
        foreach a $order {
            if {$ncol >= $nfp * $k} break
            incr ncol
            lappend c [list g "" $a $l $wfn $wfp]
            set pnode [expr {$pnode eq "VDD" ? $y : "VDD"}]
            lappend c [list sd x $pnode]
        }
        set order [lreverse $order]
    }
    return $c
}

# NOR2: series pmos (one finger), parallel nmos (fingers snake back)
proc rflay::c_nor2 {a b y wn wp l H} {
    set m [rflay::fmax $H]
    if {$wp > $m + 1e-9} { error "nor2: pmos $wp wider than a finger ($m)" }
    lassign [rflay::fingers $wn $m] nfn wfn
    set c [list [list sd VSS VDD] [list g $a $a $l $wfn $wp] [list sd $y ""] \
                [list g $b $b $l $wfn $wp] [list sd VSS $y]]
    set nnode VSS
    set order [list $b $a]
    for {set f 2} {$f <= $nfn} {incr f} {
        foreach g $order {
            lappend c [list g $g "" $l $wfn $wp]
            set nnode [expr {$nnode eq "VSS" ? $y : "VSS"}]
            lappend c [list sd $nnode x]
        }
        set order [lreverse $order]
    }
    return $c
}

# split a width into exactly nf fingers (0.30 um minimum, 0.005 grid)
proc rflay::fingers_n {w nf max} {
    set wf [expr {round($w / $nf / 0.005) * 0.005}]
    if {abs($wf * $nf - $w) > 1e-6 || $wf < 0.3 - 1e-9 || $wf > $max + 1e-9} {
        error "width $w um cannot be split into $nf fingers of 0.30 .. [format %.3f $max] um"
    }
    return $wf
}

# tristate inverter a -> y, on while e=1 / eb=0. One finger; the enable
# gates sit in their own columns (nmos-only E, pmos-only EB), so every gate
# contact has a full-height Metal1 bar:
#   nmos  VSS -A- . -E- y          pmos  VDD -A- . ...... -EB- y
proc rflay::c_tinv {a y e eb wn wp l H} {
    set m [rflay::fmax $H]
    if {$wn > $m + 1e-9 || $wp > $m + 1e-9} {
        error "tristate inverter $wn/$wp wider than a finger ($m) in a row of height $H"
    }
    return [list [list sd VSS VDD] [list g $a $a $l $wn $wp] [list sd "" ""] \
                 [list g $e "" $l $wn $wp] [list sd $y ""] [list g "" $eb $l $wn $wp] [list sd x $y]]
}

# join column lists; merges the touching diffusion columns when they carry
# the same nets (or one side has no diffusion)
proc rflay::join {args} {
    set out {}
    foreach c $args {
        if {[llength $out] && [lindex $out end 0] eq "sd" && [lindex $c 0 0] eq "sd"} {
            lassign [lindex $out end] - n1 p1
            lassign [lindex $c 0] - n2 p2
            set mn [expr {$n1 eq $n2 || $n1 eq "x" || $n2 eq "x"}]
            set mp [expr {$p1 eq $p2 || $p1 eq "x" || $p2 eq "x"}]
            if {$mn && $mp && $n1 ne "" && $n2 ne "" && $p1 ne "" && $p2 ne ""} {
                set n [expr {$n1 eq "x" ? $n2 : $n1}]
                set pp [expr {$p1 eq "x" ? $p2 : $p1}]
                set out [lreplace $out end end [list sd $n $pp]]
                set c [lrange $c 1 end]
            }
        }
        set out [concat $out $c]
    }
    return $out
}

# static latch D -> Q (transparent while CK=0), QB; internal node X
proc rflay::c_latch {d q qb wn wp l H} {
    return [list \
        [rflay::join [rflay::c_tinv $d X CKB CK $wn $wp $l $H] [rflay::c_inv X $q $wn $wp $l $H]] \
        [rflay::join [rflay::c_tinv $q X CK CKB $wn $wp $l $H] [rflay::c_inv $q $qb $wn $wp $l $H]]]
}

# Parts of each leaf kind. Tags: main (one row), or a/b/c for leaves drawn
# over several rows (their shared nets cross on Metal3).
proc rflay::recipe {kind p H} {
    dict with p {}
    switch -- $kind {
        inv    { return [list [list main [rflay::c_inv A Y $logic_wn $logic_wp $l $H]]] }
        ckinv  { return [list [list main [rflay::c_inv A Y $ck_wn $ck_wp $l $H]]] }
        bufinv { return [list [list main [rflay::c_inv A Y $buf_wn $buf_wp $l $H]]] }
        nor2   { return [list [list main [rflay::c_nor2 A B Y $ck_wn $ck_wp $l $H]]] }
        and2 - and3 {
            set ins [lrange {A B C} 0 [string index $kind end]-1]
            return [list [list main [rflay::join [rflay::c_nand $ins yb $ck_wn $ck_wp $l $H] \
                                                 [rflay::c_inv yb Y $en_wn $en_wp $l $H]]]]
        }
        ckand2 - ckand3 {
            set ins [lrange {A B C} 0 [string index $kind end]-1]
            return [list [list main [rflay::join [rflay::c_nand $ins yb $pd_wn $pd_wp $l $H] \
                                                 [rflay::c_inv yb Y $en_wn $en_wp $l $H]]]]
        }
        pdec1 - pdec2 {
            set k [string index $kind end]
            if {$k == 1} {
                set c [rflay::c_nand {E A} yb $pd_wn $pd_wp $l $H]
            } else {
                set c [rflay::join [rflay::c_nand {A B} sb $logic_wn $logic_wp $l $H] \
                                   [rflay::c_inv sb s $logic_wn $logic_wp $l $H] \
                                   [rflay::c_nand {E s} yb $pd_wn $pd_wp $l $H]]
            }
            return [list [list main [rflay::join $c [rflay::c_inv yb Y $en_wn $en_wp $l $H]]]]
        }
        wldrv {
            set k [llength [rf::groups $rbits]]
            set ins [lrange {A B C} 0 $k-1]
            set first [expr {$k == 1 ? [rflay::c_inv A yb $ck_wn $ck_wp $l $H] \
                                      : [rflay::c_nand $ins yb $ck_wn $ck_wp $l $H]}]
            return [list [list main [rflay::join $first [rflay::c_inv yb WL $wl_wn $wl_wp $l $H]]]]
        }
        dlat {
            lassign [rflay::c_latch D Q QB $logic_wn $logic_wp $l $H] a b
            return [list [list a $a] [list b $b]]
        }
        colw {
            lassign [rflay::c_latch DIN q qb $logic_wn $logic_wp $l $H] a b
            set c [rflay::join [rflay::c_inv qb WBL $wd_wn $wd_wp $l $H] [rflay::c_inv q WBLB $wd_wn $wd_wp $l $H]]
            return [list [list c $c] [list a $a] [list b $b]]
        }
        colr {
            # precharge (gate PCH, in fingers) and keeper (gate S) on RBL,
            # sense inverter RBL -> S. The precharge fingers alternate
            # VDD / RBL so that the keeper ends on VDD, next to the inverter.
            lassign [rflay::fingers $pre_w [rflay::fmax $H]] nfp wfp
            set node [expr {$nfp % 2 ? "VDD" : "RBL"}]
            set c [list [list sd x $node]]
            for {set k 0} {$k < $nfp} {incr k} {
                set node [expr {$node eq "VDD" ? "RBL" : "VDD"}]
                lappend c [list g "" PCH $l 0 $wfp] [list sd x $node]
            }
            lappend c [list g "" S $keep_l 0 $keep_w]
            set inv [rflay::c_inv RBL S $sense_wn $sense_wp $l $H]
            set one [rflay::join $c $inv]
            # one row when it fits the column pitch, else two rows (read drive 2)
            set bw [lindex [bitcell::pitch {*}$cell] 0]
            if {[rflay::width $one] <= $bw + 1e-9} { return [list [list main $one]] }
            return [list [list a [rflay::join $c [list [list sd x VDD]]]] [list b $inv]]
        }
        olat {
            if {$mux != 1} { error "layout: the output latch is drawn for mux 1 only" }
            set a [rflay::join [rflay::c_tinv S0 Y LE0 LEB0 $lat_wn $lat_wp $l $H] \
                               [rflay::c_inv Y yk $logic_wn $logic_wp $l $H]]
            set b [rflay::join [rflay::c_inv yk Y $weak_w $weak_w $weak_l $H] \
                               [rflay::c_inv Y DOUT $out_wn $out_wp $l $H]]
            return [list [list a $a] [list b $b]]
        }
    }
    error "layout: no recipe for leaf kind '$kind'"
}

# column list with the leaf's nets renamed for an instance: pins -> instance
# nets, internal nets -> inst/name
proc rflay::bind {cols pins nets inst} {
    set map {}
    foreach pn $pins nt $nets { dict set map $pn $nt }
    set out {}
    foreach c $cols {
        switch -- [lindex $c 0] {
            sd {
                lassign $c - n pp
                lappend out [list sd [rflay::rn $n $map $inst] [rflay::rn $pp $map $inst]]
            }
            g {
                lassign $c - ng pg l wn wp
                lappend out [list g [rflay::rn $ng $map $inst] [rflay::rn $pg $map $inst] $l $wn $wp]
            }
            default { lappend out $c }
        }
    }
    return $out
}

proc rflay::rn {n map inst} {
    if {$n in {"" x VDD VSS}} { return $n }
    if {[dict exists $map $n]} { return [dict get $map $n] }
    return $inst/$n
}

# mirror a column list in x
proc rflay::mirror {cols} { return [lreverse $cols] }

proc rflay::width {cols} { return [lindex [rfrow::layout_x $cols] 1] }
