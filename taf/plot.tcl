# plot.tcl -- small line plots written as PNG through ImageMagick 'convert'
# (an MVG drawing built here in Tcl; no plotting package). Fails with a clear
# message when convert is missing. Panels are laid out in a grid.
#
#   plot::png path -cols 2 -w 420 -h 260 -panels {panel ...}
#   panel: dict title, xlabel, ylabel, xr {lo hi}, yr {lo hi}, xticks, yticks,
#          series {{label color xs ys} ...} (label "": no legend entry), vlines {{x color} ...}
namespace eval plot {}

proc plot::png {path args} {
    set o [dict merge {-cols 1 -w 460 -h 280 -panels {}} $args]
    if {[auto_execok convert] eq ""} { error "plot: ImageMagick 'convert' not found: cannot write $path" }
    set np [llength [dict get $o -panels]]
    set cols [dict get $o -cols]
    set rows [expr {($np + $cols - 1) / $cols}]
    set W [dict get $o -w]; set H [dict get $o -h]
    set mvg "viewbox 0 0 [expr {$W*$cols}] [expr {$H*$rows}]\n"
    append mvg "fill white rectangle 0 0 [expr {$W*$cols}] [expr {$H*$rows}]\n"
    append mvg "font 'DejaVu-Sans'\n"
    set i 0
    foreach p [dict get $o -panels] {
        append mvg [plot::panel $p [expr {($i % $cols)*$W}] [expr {($i / $cols)*$H}] $W $H]
        incr i
    }
    # the drawing and the temporary PNG stay in build/ until the rename
    set tmp [file join $::cetaf_root build taf plot [file rootname [file tail $path]]]
    file mkdir [file dirname $tmp] [file dirname $path]
    set f [open $tmp.mvg w]; puts $f $mvg; close $f
    exec convert mvg:$tmp.mvg -strip -colors 64 png8:$tmp.png
    file rename -force $tmp.png $path
}

proc plot::panel {p x0 y0 W H} {
    set l [expr {$x0 + 52}]; set r [expr {$x0 + $W - 10}]
    set t [expr {$y0 + 24}]; set b [expr {$y0 + $H - 40}]
    lassign [dict get $p xr] xa xb
    lassign [dict get $p yr] ya yb
    set sx [expr {($r - $l) / double($xb - $xa)}]
    set sy [expr {($b - $t) / double($yb - $ya)}]
    set m ""
    append m "stroke none fill black font-size 12\n"
    append m [format "text %d %d '%s'\n" [expr {$l}] [expr {$t - 8}] [dict get $p title]]
    append m "font-size 10\n"
    append m [format "text %d %d '%s'\n" [expr {($l+$r)/2 - 40}] [expr {$b + 30}] [dict get $p xlabel]]
    append m [format "push graphic-context\ntranslate %d %d\nrotate -90\ntext 0 0 '%s'\npop graphic-context\n" \
        [expr {$x0 + 12}] [expr {($t+$b)/2 + 30}] [dict get $p ylabel]]
    foreach xt [dict get $p xticks] {
        set px [expr {$l + ($xt - $xa)*$sx}]
        append m [format "stroke #dddddd line %.1f %d %.1f %d\nstroke none\n" $px $t $px $b]
        append m [format "text %.1f %d '%s'\n" [expr {$px - 8}] [expr {$b + 13}] $xt]
    }
    foreach yt [dict get $p yticks] {
        set py [expr {$b - ($yt - $ya)*$sy}]
        append m [format "stroke #dddddd line %d %.1f %d %.1f\nstroke none\n" $l $py $r $py]
        append m [format "text %d %.1f '%s'\n" [expr {$l - 34}] [expr {$py + 4}] $yt]
    }
    append m "fill none stroke black rectangle $l $t $r $b\n"
    if {[dict exists $p vlines]} {
        foreach v [dict get $p vlines] {
            lassign $v xv col
            set px [expr {$l + ($xv - $xa)*$sx}]
            append m [format "stroke %s stroke-dasharray 4 3 line %.1f %d %.1f %d\nstroke-dasharray none\n" $col $px $t $px $b]
        }
    }
    set ly [expr {$t + 12}]
    foreach s [dict get $p series] {
        lassign $s label col xs ys
        set pts {}
        foreach xv $xs yv $ys {
            set yv [expr {min(max($yv, $ya), $yb)}]
            if {$xv < $xa || $xv > $xb} continue
            lappend pts [format %.1f,%.1f [expr {$l + ($xv - $xa)*$sx}] [expr {$b - ($yv - $ya)*$sy}]]
        }
        append m "fill none stroke $col stroke-width 1.3 polyline [join $pts { }]\nstroke-width 1\n"
        # a series without a label has no legend entry
        if {$label eq ""} continue
        append m [format "stroke %s line %d %d %d %d\nstroke none fill black text %d %d '%s'\nfill none\n" \
            $col [expr {$r - 130}] [expr {$ly - 4}] [expr {$r - 112}] [expr {$ly - 4}] [expr {$r - 108}] $ly $label]
        incr ly 13
    }
    return $m
}
