# cells/rf/magic_lib.tcl -- painting helpers for Magic (sourced inside Magic).
# (Magic dispatches its commands by their plain name: call them as "box",
# "paint", never "::box", and give no proc here a Magic command's name.)
namespace eval rfmag {
    variable order {nwell ndiff pdiff psd nsd poly nmos pmos ndc pdc psc nsc pc metal1 metal2 metal3 metal4 via1 via2 via3}
}

# rfmag::off {dx dy}: added to every coordinate drawn (magic.tcl puts the
# lower left corner of the block's boundary at the cell origin, as a macro's
# LEF and GDS origins must agree)
namespace eval rfmag { variable off {0 0} }
proc rfmag::mbox {x0 y0 x1 y1} {
    variable off
    lassign $off dx dy
    box [format %.3fum [expr {$x0 + $dx}]] [format %.3fum [expr {$y0 + $dy}]] \
        [format %.3fum [expr {$x1 + $dx}]] [format %.3fum [expr {$y1 + $dy}]]
}

# paint shapes {layer x0 y0 x1 y1} into the edit cell, layer by layer
proc rfmag::paint_shapes {shapes} {
    variable order
    set by {}
    foreach s $shapes { dict lappend by [lindex $s 0] [lrange $s 1 4] }
    foreach ly [dict keys $by] {
        if {$ly ni $order} { error "rfmag: unknown layer '$ly'" }
    }
    foreach ly $order {
        if {![dict exists $by $ly]} continue
        foreach b [dict get $by $ly] { rfmag::mbox {*}$b; paint $ly }
    }
}

proc rfmag::drc_why {name} {
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    return [drc listall why]
}
