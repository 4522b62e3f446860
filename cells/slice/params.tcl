# cells/slice/params.tcl -- parameters of the split DAC unit (two half cells
# sharing ground, each with its own mixing latch). Defaults / check, in the style
# of the kit's device generators. Units: um, uA, MHz.
# The hand analysis (hand/hand.tcl) reads these same values.
#
#   i_half      unit current of one half cell (the bench's IREF is the same)
#   cs_*        current source of one half cell, drawn as cs_nf unit devices of
#               width cs_w/cs_nf (cs_nf even: ABBA interdigitation)
#   cas_*       cascode of one half cell, cas_nf units of width cas_w/cas_nf
#   sw_*        switch pair (each switch one device)
#   cb_w cb_l   diode that makes the cascode gate bias from the bench's ICAS
#   i_cas       bench current into that diode
#   ck_wn/wp    the LO buffer (ckb = !LO, ck = LO), one for both latches
#   lat_wn/wp   latch transmission gates, buffers and data inverter; kp_w the
#               cross-coupled keepers (weak); drv_wn/wp the switch drivers
#   (every device is one finger of the kit generator, which is DRC clean from
#   W = 0.6 um up: the width ranges start there)
# Planted faults are patches applied to a copy of the tree (tests/faults/),
# never parameters of the generator.
source [file join [file dirname [file normalize [info script]]] .. .. tools common.tcl]
namespace eval slice {}

# Sizing note (lead, from hand/hand.tcl, reports/hand.md section 2): with the
# switch gate at VDD the switch source sits at VDD - VGS,sw (0.52 V at ss 1.08 V
# for a 4/0.13 switch), so VDSAT,cs + VDSAT,cas + 0.1 V must fit below it: that
# forces W/L ~ 16 for the current source and ~ 40 for the cascode. The high gm/I
# this gives at ff -40 C (~16 /V) then needs W*L >~ 82 um^2 for sigma 1 %; 56 x 3.5
# (196 um^2) gives a first-order 0.65 %. The first guess (10/4, 4/0.5, 2/0.13)
# left the cascode in triode at ss and tt.
proc slice::defaults {} {
    return [dict create \
        i_half      50    \
        cs_w        56.0  \
        cs_l        3.5   \
        cs_nf       8     \
        cas_w       20.0  \
        cas_l       0.5   \
        cas_nf      4     \
        sw_w        4.0   \
        sw_l        0.13  \
        cb_w        1.0   \
        cb_l        4.0   \
        i_cas       10    \
        ck_wn       5.0   \
        ck_wp       10.0  \
        lat_wn      3.0   \
        lat_wp      5.0   \
        kp_w        0.6   \
        drv_wn      2.5   \
        drv_wp      6.0   \
        lo_rate_mhz 500   \
    ]
}

proc slice::ranges {} {
    return [dict create \
        i_half {5 500} cs_w {0.3 100} cs_l {0.5 10} cs_nf {2 16} \
        cas_w {0.3 100} cas_l {0.13 10} cas_nf {2 16} sw_w {0.6 10} sw_l {0.13 2} \
        cb_w {0.6 10} cb_l {0.13 10} i_cas {1 200} \
        ck_wn {0.6 8} ck_wp {0.6 12} lat_wn {0.6 8} lat_wp {0.6 8} kp_w {0.6 5} drv_wn {0.6 5} drv_wp {0.6 8} \
        lo_rate_mhz {1 2000}]
}

proc slice::params {args} {
    set p [param::check [param::merge [slice::defaults] $args] [slice::ranges]]
    foreach k {cs_nf cas_nf} {
        set v [dict get $p $k]
        if {$v != int($v) || int($v) % 2} {
            error "parameter '$k' = '$v' must be an even integer (allowed 2 .. 16, even)"
        }
    }
    foreach {k n} {cs_w cs_nf cas_w cas_nf} {
        if {double([dict get $p $k]) / [dict get $p $n] < 0.6} {
            error "parameter '$k' = '[dict get $p $k]' too small for $n = [dict get $p $n] units (unit width must be >= 0.6 um)"
        }
    }
    return $p
}
