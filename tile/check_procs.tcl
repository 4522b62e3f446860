# tile/check_procs.tcl -- the extremes tile/check.tcl judges or reports, as
# plain Tcl (no OpenROAD command), sourced by check.tcl and tested alone in
# tests/cases/worst/flow_worst.tcl. Coordinates in database units (integers).
namespace eval tchk {}

# the overlap of the intervals [a0 a1] and [b0 b1]: the EARLIER end minus the
# LATER start (0: they touch; < 0: apart by that much)
proc tchk::overlap {a0 a1 b0 b1} { return [expr {min($a1, $b1) - max($a0, $b0)}] }

# does a wire shape {x0 y0 x1 y1} reach a pin shape {x0 y0 x1 y1}? Overlapping
# or touching along an edge counts, a corner alone does not
proc tchk::reaches {pin shape} {
    lassign $pin x0 y0 x1 y1
    lassign $shape sx0 sy0 sx1 sy1
    set ox [tchk::overlap $x0 $x1 $sx0 $sx1]
    set oy [tchk::overlap $y0 $y1 $sy0 $sy1]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

# a shape's two transformed corners (a mirror swaps them) as a box
# {xmin ymin xmax ymax}: the SMALLER and the LARGER of each coordinate
proc tchk::box {xa ya xb yb} {
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# the bounding box of a pin's shapes {layer x0 y0 x1 y1} (one layer): the
# SMALLEST x0, y0 and the LARGEST x1, y1 -> {x0 y0 x1 y1}
proc tchk::bbox {shapes} {
    set x0 [tcl::mathfunc::min {*}[lmap s $shapes {lindex $s 1}]]; set x1 [tcl::mathfunc::max {*}[lmap s $shapes {lindex $s 3}]]
    set y0 [tcl::mathfunc::min {*}[lmap s $shapes {lindex $s 2}]]; set y1 [tcl::mathfunc::max {*}[lmap s $shapes {lindex $s 4}]]
    return [list $x0 $y0 $x1 $y1]
}

# the centre of a box across the tracks of its layer: x on a VERTICAL layer,
# y otherwise (integer database units, as the track grid)
proc tchk::centre {box dir} {
    lassign $box x0 y0 x1 y1
    if {$dir eq "VERTICAL"} { return [expr {($x0 + $x1) / 2}] }
    return [expr {($y0 + $y1) / 2}]
}

# the reported setup WNS of a corner: the worst slack when negative, 0 when
# every path meets timing (the SMALLER of 0 and the worst slack)
proc tchk::wns {ws} { return [expr {min(0.0, $ws)}] }

# the worst of several slacks (ns): the SMALLEST
proc tchk::worst {slacks} { return [tcl::mathfunc::min {*}$slacks] }
