# cells/rf/leaves.tcl -- the register file's leaf cells as device lists.
# One description feeds the schematic netlist (netlist.tcl) and the layout
# (layout.tcl reads the same sizes), so the two cannot drift apart.
#
#   rf::leaves p  -> dict leafname -> {pins {..} devs {{name d g s b type w l} ..}}
#
# Leaf names are prefixed with the register file's name so that two
# generated variants can live in one library.
source [file join [file dirname [file normalize [info script]]] params.tcl]

# --- device-list builders (type n|p, widths in um) --------------------------
proc rf::d_inv {a y wn wp l {tag ""}} {
    return [list [list MP$tag $y $a VDD VDD p $wp $l] [list MN$tag $y $a VSS VSS n $wn $l]]
}

# k-input NAND: parallel pmos, series nmos (input 0 nearest the output)
proc rf::d_nand {ins y wn wp l {tag ""}} {
    set d {}
    set k [llength $ins]
    set prev $y
    for {set i 0} {$i < $k} {incr i} {
        set a [lindex $ins $i]
        lappend d [list MP$tag$i $y $a VDD VDD p $wp $l]
        set nxt [expr {$i == $k - 1 ? "VSS" : "n$tag$i"}]
        lappend d [list MN$tag$i $prev $a $nxt VSS n $wn $l]
        set prev $nxt
    }
    return $d
}

# 2-input NOR: series pmos, parallel nmos
proc rf::d_nor2 {a b y wn wp l {tag ""}} {
    return [list \
        [list MP${tag}0 p$tag $a VDD VDD p $wp $l] \
        [list MP${tag}1 $y $b p$tag VDD p $wp $l] \
        [list MN${tag}0 $y $a VSS VSS n $wn $l] \
        [list MN${tag}1 $y $b VSS VSS n $wn $l]]
}

# tristate inverter: on when e=1 (eb=0); enable devices at the output
proc rf::d_tinv {a y e eb wn wp l tag} {
    return [list \
        [list MP${tag}a p$tag $a VDD VDD p $wp $l] \
        [list MP${tag}e $y $eb p$tag VDD p $wp $l] \
        [list MN${tag}e $y $e n$tag VSS n $wn $l] \
        [list MN${tag}a n$tag $a VSS VSS n $wn $l]]
}

# static latch, transparent while CK=0, holds while CK=1. Q=D, QB=!D.
proc rf::d_latch {d q qb wn wp l} {
    return [concat \
        [rf::d_tinv $d x CKB CK $wn $wp $l I] \
        [rf::d_inv x $q $wn $wp $l Q] \
        [rf::d_tinv $q x CK CKB $wn $wp $l F] \
        [rf::d_inv $q $qb $wn $wp $l B]]
}

# --- the leaf cells ----------------------------------------------------------
proc rf::leaves {p} {
    dict with p {}
    set L {}
    set n $name
    dict set L ${n}_inv    [dict create pins {A Y VDD VSS} \
        devs [rf::d_inv A Y $logic_wn $logic_wp $l]]
    dict set L ${n}_ckinv  [dict create pins {A Y VDD VSS} \
        devs [rf::d_inv A Y $ck_wn $ck_wp $l]]
    # buffer inverter for the long clock nets (latch clocks, precharge, LEB)
    dict set L ${n}_bufinv [dict create pins {A Y VDD VSS} \
        devs [rf::d_inv A Y $buf_wn $buf_wp $l]]
    # the latch-clock NOR (its output drives the latch clock buffers)
    dict set L ${n}_nor2   [dict create pins {A B Y VDD VSS} \
        devs [rf::d_nor2 A B Y $ck_wn $ck_wp $l]]
    # AND gates (nand + inverter) of the predecoders; the output stage drives
    # a predecoded line up the word-line driver strip
    foreach k {2 3} {
        set ins [lrange {A B C} 0 $k-1]
        dict set L ${n}_and$k [dict create pins [concat $ins Y VDD VSS] \
            devs [concat [rf::d_nand $ins yb $ck_wn $ck_wp $l] \
                         [rf::d_inv yb Y $en_wn $en_wp $l O]]]
    }
    # clock gate (CLK AND enable) with a clock-sized output stage
    foreach k {2 3} {
        set ins [lrange {A B C} 0 $k-1]
        dict set L ${n}_ckand$k [dict create pins [concat $ins Y VDD VSS] \
            devs [concat [rf::d_nand $ins yb $pd_wn $pd_wp $l] \
                         [rf::d_inv yb Y $en_wn $en_wp $l O]]]
    }
    # clocked predecoder (group 0): the literals are ANDed statically while
    # the address settles; the enable E (the clock) meets the result in a
    # 2-input NAND, so only two gates stand between the clock and the line
    foreach k {1 2} {
        set lits [lrange {A B} 0 $k-1]
        if {$k == 1} {
            set devs [rf::d_nand [list E A] yb $pd_wn $pd_wp $l]
        } else {
            set devs [concat [rf::d_nand $lits sb $logic_wn $logic_wp $l S] \
                             [rf::d_inv sb s $logic_wn $logic_wp $l T] \
                             [rf::d_nand [list E s] yb $pd_wn $pd_wp $l]]
        }
        dict set L ${n}_pdec$k [dict create pins [concat E $lits Y VDD VSS] \
            devs [concat $devs [rf::d_inv yb Y $en_wn $en_wp $l O]]]
    }
    # word-line driver: AND of one predecoded line per group
    set k [llength [rf::groups $rbits]]
    set ins [lrange {A B C} 0 $k-1]
    set first [expr {$k == 1 ? [rf::d_inv A yb $ck_wn $ck_wp $l] \
                              : [rf::d_nand $ins yb $ck_wn $ck_wp $l]}]
    dict set L ${n}_wldrv [dict create pins [concat $ins WL VDD VSS] \
        devs [concat $first [rf::d_inv yb WL $wl_wn $wl_wp $l O]]]
    # input latch (address, enables)
    dict set L ${n}_dlat [dict create pins {D CK CKB Q QB VDD VSS} \
        devs [rf::d_latch D Q QB $logic_wn $logic_wp $l]]
    # write column: data latch and differential write-bitline drivers
    dict set L ${n}_colw [dict create pins {DIN CK CKB WBL WBLB VDD VSS} \
        devs [concat [rf::d_latch DIN q qb $logic_wn $logic_wp $l] \
                     [rf::d_inv qb WBL $wd_wn $wd_wp $l W] \
                     [rf::d_inv q WBLB $wd_wn $wd_wp $l V]]]
    # read column: clocked precharge (on while PCH=0), sense inverter and a
    # weak feedback keeper (on while S=0) that holds the dynamic RBL against
    # the leakage of the unselected cells during a long read phase
    dict set L ${n}_colr [dict create pins {RBL PCH S VDD VSS} \
        devs [concat [list [list MPRE RBL PCH VDD VDD p $pre_w $l] \
                           [list MKEEP RBL S VDD VDD p $keep_w $keep_l]] \
                     [rf::d_inv RBL S $sense_wn $sense_wp $l S]]]
    # output latch: one tristate input per mux column, weak jam keeper,
    # output driver. DOUT = S of the enabled column; held while all LE=0.
    set pins {}; set devs {}
    for {set j 0} {$j < $mux} {incr j} {
        lappend pins S$j LE$j LEB$j
        set devs [concat $devs [rf::d_tinv S$j Y LE$j LEB$j $lat_wn $lat_wp $l T$j]]
    }
    set devs [concat $devs [rf::d_inv Y yk $logic_wn $logic_wp $l K] \
                  [rf::d_inv yk Y $weak_w $weak_w $weak_l W] \
                  [rf::d_inv Y DOUT $out_wn $out_wp $l O]]
    dict set L ${n}_olat [dict create pins [concat $pins DOUT VDD VSS] devs $devs]
    return $L
}

# SPICE text of one leaf
proc rf::leaf_spice {name leaf} {
    set t ".subckt $name [dict get $leaf pins]\n"
    foreach d [dict get $leaf devs] {
        lassign $d dn dr g s b type w l
        set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        append t [format "X%s %s %s %s %s %s w=%gu l=%gu ng=1 m=1\n" $dn $dr $g $s $b $model $w $l]
    }
    append t ".ends $name\n"
    return $t
}
