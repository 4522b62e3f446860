# cells/slice/devices.tcl -- the device list of the DAC slice, in layout order.
# One source for both views: the schematic netlist (netlist.tcl) and the Magic
# layout (layout.tcl) are both written from slice::segments.
#
# A segment is one run of devices in the layout row:
#   {name N type n|p group pair|half|clk matched 0|1 devs {dev ...}}
# A device is {name N type n|p d D g G s S w W l L}. Every device is one finger.
# Order: see slice::segments (the pair, then the latch block; the L side is the
# mirror image of the H side, order reversed, drain and source swapped).
source [file join [file dirname [file normalize [info script]]] params.tcl]

proc slice::dev {name type d g s w l} {
    return [dict create name $name type $type d $d g $g s $s w $w l $l]
}

proc slice::dummy {name w l} { return [slice::dev $name n GND GND GND $w $l] }

# The LO buffer, shared by the two latches (drawn between them): ckb = !LO,
# ck = LO. One buffer for both half cells: its delay is common to H and L and
# adds no skew between them.
proc slice::clkbuf {p} {
    dict with p {}
    set devs {}
    foreach {nm d g w} [list ck1 ckb LO $ck_wp ck2 ck ckb $ck_wp] {
        lappend devs [slice::dev p${nm} p $d $g VDD $w 0.13]
    }
    set P [dict create name clkp type p group clk matched 0 devs $devs]
    set devs {}
    foreach {nm d g w} [list ck2 ck ckb $ck_wn ck1 ckb LO $ck_wn] {
        lappend devs [slice::dev n${nm} n $d $g GND $w 0.13]
    }
    set N [dict create name clkn type n group clk matched 0 devs $devs]
    return [list $P $N]
}

# One mixing latch: a differential master-slave flip-flop on LO. Data inverter
# (tb = !TAF), master transmission gates (open while LO is low) onto m / mb with
# a cross-coupled keeper, buffers u = !m, ub = !mb, slave transmission gates
# (open while LO is high) onto sl / slb with a cross-coupled keeper, drivers
# q = !slb (= TAF), qb = !sl. Both switch drives are one transmission gate and one
# inverter after the LO edge: q and qb move at the same time.
# Layout order (H side): the pmos run in signal-flow order, the switches, then
# the nmos run in reverse order: the drivers flank their switches.
proc slice::latch {p x} {
    dict with p {}
    # {name out in wn wp kind}, in signal-flow order
    set st [list \
        tb   tb_$x TAF_$x $lat_wn $lat_wp inv \
        tgm  m_$x  TAF_$x $lat_wn $lat_wp tgm \
        tgmb mb_$x tb_$x  $lat_wn $lat_wp tgm \
        km   m_$x  mb_$x  $kp_w   $kp_w   inv \
        kmb  mb_$x m_$x   $kp_w   $kp_w   inv \
        bu   u_$x  m_$x   $lat_wn $lat_wp inv \
        bub  ub_$x mb_$x  $lat_wn $lat_wp inv \
        tgs  sl_$x  ub_$x  $lat_wn $lat_wp tgs \
        tgsb slb_$x u_$x   $lat_wn $lat_wp tgs \
        ks   sl_$x  slb_$x $kp_w   $kp_w   inv \
        ksb  slb_$x sl_$x  $kp_w   $kp_w   inv \
        dq   q_$x  slb_$x $drv_wn $drv_wp inv \
        dqb  qb_$x sl_$x  $drv_wn $drv_wp inv]
    set P {}; set N {}
    foreach {nm out in wn wp kind} $st {
        switch -- $kind {
            inv { set pp [list $out $in VDD]; set nn [list $out $in GND] }
            tgm { set pp [list $out ck $in];  set nn [list $out ckb $in] }
            tgs { set pp [list $out ckb $in]; set nn [list $out ck $in] }
        }
        lappend P [slice::dev p${nm}_$x p {*}$pp $wp 0.13]
        lappend N [slice::dev n${nm}_$x n {*}$nn $wn 0.13]
    }
    return [list \
        [dict create name latp_$x type p group half matched 0 devs $P] \
        [dict create name latn_$x type n group half matched 0 devs [lreverse $N]]]
}

# One switch pair, with a dummy at each end.
proc slice::switches {p x} {
    dict with p {}
    return [dict create name sw_$x type n group half matched 1 devs [list \
        [slice::dummy dsw0_$x $sw_w $sw_l] \
        [slice::dev msp_$x n OUTP_$x q_$x c_$x $sw_w $sw_l] \
        [slice::dev msn_$x n OUTN_$x qb_$x c_$x $sw_w $sw_l] \
        [slice::dummy dsw1_$x $sw_w $sw_l]]]
}

# ABBA interdigitation of the two half cells, the reference split at both ends,
# one dummy at each end of the row.
proc slice::abba {prefix n w l mk} {
    set seq {}
    for {set i 0} {$i < $n/2} {incr i} { lappend seq R }
    for {set i 0} {$i < $n/2} {incr i} { lappend seq H L L H }
    for {set i 0} {$i < $n/2} {incr i} { lappend seq R }
    set devs [list [slice::dummy ${prefix}d0 $w $l]]
    set k 0
    foreach u $seq { lappend devs [{*}$mk ${prefix}[string tolower $u][incr k] $u $w $l] }
    lappend devs [slice::dummy ${prefix}d1 $w $l]
    return $devs
}
proc slice::cs_unit {name u w l} {
    set d [dict get {H s_H L s_L R s_R} $u]
    return [slice::dev $name n $d IREF GND $w $l]
}
proc slice::cas_unit {name u w l} {
    set d [dict get {H c_H L c_L R IREF} $u]
    set s [dict get {H s_H L s_L R s_R} $u]
    return [slice::dev $name n $d ICAS $s $w $l]
}

proc slice::pair {p} {
    dict with p {}
    set csd [slice::abba mcs $cs_nf [expr {$cs_w / $cs_nf}] $cs_l slice::cs_unit]
    set cad [slice::abba mca $cas_nf [expr {$cas_w / $cas_nf}] $cas_l slice::cas_unit]
    set cbd [list [slice::dummy mcbd0 $cb_w $cb_l] \
                 [slice::dev mcb n ICAS ICAS GND $cb_w $cb_l] \
                 [slice::dummy mcbd1 $cb_w $cb_l]]
    return [list \
        [dict create name cs  type n group pair matched 1 devs $csd] \
        [dict create name cas type n group pair matched 1 devs $cad] \
        [dict create name cb  type n group pair matched 1 devs $cbd]]
}

proc slice::mirror_name {n} {
    return [string map {_H _L _L _H} $n]
}
proc slice::mirror_seg {seg} {
    set devs {}
    foreach d [lreverse [dict get $seg devs]] {
        set m [dict create]
        dict for {k v} $d { dict set m $k [slice::mirror_name $v] }
        dict set m d [slice::mirror_name [dict get $d s]]
        dict set m s [slice::mirror_name [dict get $d d]]
        lappend devs $m
    }
    dict set seg devs $devs
    dict set seg name [slice::mirror_name [dict get $seg name]]
    return $seg
}

# Left to right: the pair (inside its guard ring), then the latch block:
# latch H's pmos, switches H, latch H's nmos, the shared LO buffer, and the
# mirror image of the H side (nmos L, switches L, pmos L). The switch drivers
# sit on both sides of their switches; the two latches are side by side around
# their common clock, with mirrored, equal routing to their switches. (The
# cascode-drain nets c_H / c_L that run from the pair to the switches get
# shielded tracks of their own: cells/slice/layout.tcl.)
proc slice::segments {p} {
    lassign [slice::latch $p H] lp ln
    set left [list $lp [slice::switches $p H] $ln]
    set right {}
    foreach s [lreverse $left] { lappend right [slice::mirror_seg $s] }
    return [concat [slice::pair $p] $left [slice::clkbuf $p] $right]
}

proc slice::pins {} {
    return {VDD GND IREF ICAS LO TAF_H TAF_L OUTP_H OUTN_H OUTP_L OUTN_L}
}
