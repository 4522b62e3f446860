# cells/bitcell/params.tcl -- parameters of the 8T 1W1R cell: cross-coupled
# storage pair (pu = pmos pull-up, pd = nmos pull-down), write access nmos (ax),
# decoupled read stack (rg = storage-gated nmos, ra = RWL-gated nmos to RBL).
# Units: um. The hand analysis (hand/hand.tcl) reads these same values.
source [file join [file dirname [file normalize [info script]]] .. .. tools common.tcl]
namespace eval bitcell {}

proc bitcell::defaults {} {
    return [dict create \
        pu_w 0.30 pu_l 0.13 \
        pd_w 0.42 pd_l 0.13 \
        ax_w 0.42 ax_l 0.13 \
        rg_w 0.30 rg_l 0.13 \
        ra_w 0.30 ra_l 0.13 \
    ]
}

proc bitcell::ranges {} {
    set r {}
    foreach d {pu pd ax rg ra} {
        dict set r ${d}_w {0.15 10}
        dict set r ${d}_l {0.13 2}
    }
    return $r
}

proc bitcell::params {args} {
    return [param::check [param::merge [bitcell::defaults] $args] [bitcell::ranges]]
}
