# benches/bitcell/png.tcl -- a very small plotter writing PNG files in plain Tcl
# (zlib is built into Tcl 8.6). Enough for the butterfly plot of the report:
# axes, ticks, polylines, rectangles and upper-case text in a 5x7 font.
#
#   set p [png::new w h]; png::line p x0 y0 x1 y1 rgb; png::text p x y str rgb
#   png::write p path
# Coordinates are pixels, origin at the top left; rgb is {r g b}.
namespace eval png {
    # 5x7 glyphs, one string of 7 rows of 5 bits per character
    variable font [dict create \
        0 {01110 10001 10011 10101 11001 10001 01110} 1 {00100 01100 00100 00100 00100 00100 01110} \
        2 {01110 10001 00001 00010 00100 01000 11111} 3 {11110 00001 00001 01110 00001 00001 11110} \
        4 {00010 00110 01010 10010 11111 00010 00010} 5 {11111 10000 11110 00001 00001 10001 01110} \
        6 {00110 01000 10000 11110 10001 10001 01110} 7 {11111 00001 00010 00100 01000 01000 01000} \
        8 {01110 10001 10001 01110 10001 10001 01110} 9 {01110 10001 10001 01111 00001 00010 01100} \
        A {01110 10001 10001 11111 10001 10001 10001} B {11110 10001 10001 11110 10001 10001 11110} \
        C {01110 10001 10000 10000 10000 10001 01110} D {11100 10010 10001 10001 10001 10010 11100} \
        E {11111 10000 10000 11110 10000 10000 11111} F {11111 10000 10000 11110 10000 10000 10000} \
        G {01110 10001 10000 10111 10001 10001 01111} H {10001 10001 10001 11111 10001 10001 10001} \
        I {01110 00100 00100 00100 00100 00100 01110} J {00111 00010 00010 00010 00010 10010 01100} \
        K {10001 10010 10100 11000 10100 10010 10001} L {10000 10000 10000 10000 10000 10000 11111} \
        M {10001 11011 10101 10101 10001 10001 10001} N {10001 10001 11001 10101 10011 10001 10001} \
        O {01110 10001 10001 10001 10001 10001 01110} P {11110 10001 10001 11110 10000 10000 10000} \
        Q {01110 10001 10001 10001 10101 10010 01101} R {11110 10001 10001 11110 10100 10010 10001} \
        S {01111 10000 10000 01110 00001 00001 11110} T {11111 00100 00100 00100 00100 00100 00100} \
        U {10001 10001 10001 10001 10001 10001 01110} V {10001 10001 10001 10001 10001 01010 00100} \
        W {10001 10001 10001 10101 10101 10101 01010} X {10001 10001 01010 00100 01010 10001 10001} \
        Y {10001 10001 01010 00100 00100 00100 00100} Z {11111 00001 00010 00100 01000 10000 11111} \
        . {00000 00000 00000 00000 00000 01100 01100} , {00000 00000 00000 00000 01100 00100 01000} \
        : {00000 01100 01100 00000 01100 01100 00000} - {00000 00000 00000 11111 00000 00000 00000} \
        ( {00010 00100 01000 01000 01000 00100 00010} ) {01000 00100 00010 00010 00010 00100 01000} \
        / {00001 00010 00010 00100 01000 01000 10000} = {00000 00000 11111 00000 11111 00000 00000} \
        + {00000 00100 00100 11111 00100 00100 00000} " " {00000 00000 00000 00000 00000 00000 00000} ]
}

proc png::new {w h {bg {255 255 255}}} {
    set row [string repeat [binary format c3 $bg] $w]
    set rows {}
    for {set y 0} {$y < $h} {incr y} { lappend rows $row }
    return [dict create w $w h $h rows $rows]
}

proc png::pixel {pv x y rgb} {
    upvar $pv p
    set x [expr {int(round($x))}]; set y [expr {int(round($y))}]
    if {$x < 0 || $y < 0 || $x >= [dict get $p w] || $y >= [dict get $p h]} return
    set rows [dict get $p rows]
    dict set p rows {}
    set r [lindex $rows $y]
    set r [string replace $r [expr {3 * $x}] [expr {3 * $x + 2}] [binary format c3 $rgb]]
    lset rows $y $r
    dict set p rows $rows
}

proc png::line {pv x0 y0 x1 y1 rgb {thick 1}} {
    upvar $pv p
    set n [expr {max(abs($x1 - $x0), abs($y1 - $y0), 1)}]
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$x0 + ($x1 - $x0) * $i / double($n)}]
        set y [expr {$y0 + ($y1 - $y0) * $i / double($n)}]
        for {set d 0} {$d < $thick} {incr d} {
            png::pixel p [expr {$x + $d}] $y $rgb
            png::pixel p $x [expr {$y + $d}] $rgb
        }
    }
}

proc png::rect {pv x0 y0 x1 y1 rgb} {
    upvar $pv p
    png::line p $x0 $y0 $x1 $y0 $rgb; png::line p $x1 $y0 $x1 $y1 $rgb
    png::line p $x1 $y1 $x0 $y1 $rgb; png::line p $x0 $y1 $x0 $y0 $rgb
}

proc png::text {pv x y str rgb {scale 2}} {
    upvar $pv p
    variable font
    foreach ch [split [string toupper $str] ""] {
        if {![dict exists $font $ch]} { set ch " " }
        set gy 0
        foreach bits [dict get $font $ch] {
            for {set gx 0} {$gx < 5} {incr gx} {
                if {[string index $bits $gx] eq "1"} {
                    for {set a 0} {$a < $scale} {incr a} {
                        for {set b 0} {$b < $scale} {incr b} {
                            png::pixel p [expr {$x + $gx * $scale + $a}] [expr {$y + $gy * $scale + $b}] $rgb
                        }
                    }
                }
            }
            incr gy
        }
        set x [expr {$x + 6 * $scale}]
    }
}

proc png::chunk {type data} {
    set c [binary format Ia4 [string length $data] $type]
    append c $data [binary format I [zlib crc32 $type$data]]
    return $c
}

proc png::write {pv path} {
    upvar $pv p
    set raw ""
    foreach r [dict get $p rows] { append raw \x00 $r }
    set out "\x89PNG\r\n\x1a\n"
    append out [png::chunk IHDR [binary format IIccccc [dict get $p w] [dict get $p h] 8 2 0 0 0]]
    append out [png::chunk IDAT [zlib compress $raw 9]]
    append out [png::chunk IEND ""]
    set f [open $path.tmp wb]; puts -nonewline $f $out; close $f
    file rename -force $path.tmp $path
}
