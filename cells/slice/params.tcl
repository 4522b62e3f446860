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
#   lat_wn/wp   latch inverters and transmission gates; fb_w the clocked
#               feedback inverters; drv_wn/wp the switch drivers (the strong
#               pull-up sets a high crossing point of the complementary drive)
#   fault       planted fault of issue 6, applied to a copy under build/:
#               none | short_l (one current-source unit of half cell H with a
#               shorter L, schematic and layout) | no_guard | no_dummy |
#               lvs_size (switch width changed in the layout only) |
#               lvs_short (two outputs shorted in the layout) | cut_space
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
        lat_wn      0.5   \
        lat_wp      1.0   \
        fb_w        0.3   \
        drv_wn      0.7   \
        drv_wp      2.0   \
        lo_rate_mhz 500   \
        fault       none  \
    ]
}

proc slice::ranges {} {
    return [dict create \
        i_half {5 500} cs_w {0.3 100} cs_l {0.5 10} cs_nf {2 16} \
        cas_w {0.3 100} cas_l {0.13 10} cas_nf {2 16} sw_w {0.15 10} sw_l {0.13 2} \
        cb_w {0.15 10} cb_l {0.13 10} i_cas {1 200} \
        lat_wn {0.15 5} lat_wp {0.15 5} fb_w {0.15 5} drv_wn {0.15 5} drv_wp {0.15 5} \
        lo_rate_mhz {1 2000} \
        fault {oneof none short_l no_guard no_dummy lvs_size lvs_short cut_space}]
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
        if {double([dict get $p $k]) / [dict get $p $n] < 0.15} {
            error "parameter '$k' = '[dict get $p $k]' too small for $n = [dict get $p $n] units (unit width must be >= 0.15 um)"
        }
    }
    return $p
}
