# cells/slice/params.tcl -- parameters of the split DAC unit (two half cells
# sharing ground, each with its own mixing latch). Defaults / check, in the style
# of the kit's device generators. Units: um, uA.
# The hand analysis (hand/hand.tcl) reads these same values.
source [file join [file dirname [file normalize [info script]]] .. .. tools common.tcl]
namespace eval slice {}

proc slice::defaults {} {
    return [dict create \
        i_half     50    \
        cs_w       10.0  \
        cs_l       4.0   \
        cs_nf      4     \
        cas_w      4.0   \
        cas_l      0.5   \
        sw_w       2.0   \
        sw_l       0.13  \
        lo_rate_mhz 500  \
    ]
}

proc slice::ranges {} {
    return [dict create \
        i_half {5 500} cs_w {0.15 100} cs_l {0.13 10} cs_nf {1 64} \
        cas_w {0.15 100} cas_l {0.13 10} sw_w {0.15 50} sw_l {0.13 2} \
        lo_rate_mhz {1 2000}]
}

proc slice::params {args} {
    return [param::check [param::merge [slice::defaults] $args] [slice::ranges]]
}
