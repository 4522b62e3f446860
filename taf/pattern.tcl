# pattern.tcl -- TAF patterns from the target FIR (paper Fig. 8 and Fig. 10).
#
# The impulse response spans words*64 grid points (one grid point = one clock
# of the LO modulator); tap k of the FIR (height h[k], largest 1) covers the
# G = words*64/taps grid points [k*G, (k+1)*G).
#   binary TAF : h compared with one full-scale rising sawtooth 0..1 per tap;
#                the pulse is high from the tap start to the crossing h*G.
#   tri-level  : h compared with two half-scale sawtooths, 0..1/2 (TAF_L) and
#                1/2..1 (TAF_H); crossings min(2h,1)*G and clamp(2h-1,0,1)*G.
#                The tri-level response is (TAF_H + TAF_L)/2: levels 0, 1/2, 1.
# The falling edge (the crossing) is then snapped to the nearest grid point,
# round half up. The unsnapped edges are kept for the intrinsic-mismatch study.
#
# pattern::make ?taps 8 cutoff .. window .. words 1?
#   -> dict fir, G, n (grid points), edges {B L H} (continuous, grid units),
#      bits B, L, H (lists of 0/1, grid slot order).
source [file join [file dirname [file normalize [info script]]] fir.tcl]
source [file join [file dirname [file normalize [info script]]] loader.tcl]
namespace eval pattern {}

proc pattern::defaults {} {
    return [dict merge [fir::defaults] [dict create words 1]]
}

proc pattern::make {args} {
    set p [param::merge [pattern::defaults] $args]
    param::check $p {words {1 16}}
    set words [dict get $p words]
    if {$words != int($words)} { error "parameter 'words' = '$words' must be an integer (allowed 1 .. 16)" }
    set n [expr {64*int($words)}]
    set fir [fir::design {*}[dict filter $p key taps cutoff window]]
    set taps [dict get $fir taps]
    if {$n % $taps || $n / $taps < 2} {
        error "parameter 'taps' = '$taps' must divide words*64 = $n and leave >= 2 grid points per tap"
    }
    set g [expr {$n / $taps}]
    set edges [dict create B {} L {} H {}]
    set bits  [dict create B {} L {} H {}]
    foreach h [dict get $fir h] {
        set e [dict create \
            B [expr {$h*$g}] \
            L [expr {min(2*$h,1.0)*$g}] \
            H [expr {min(max(2*$h-1,0.0),1.0)*$g}]]
        foreach half {B L H} {
            set x [dict get $e $half]
            dict lappend edges $half $x
            set w [expr {int(floor($x + 0.5))}]
            for {set j 0} {$j < $g} {incr j} { dict lappend bits $half [expr {$j < $w}] }
        }
    }
    return [dict create params $p fir $fir G $g n $n edges $edges bits $bits]
}

# 128-bit words: TAF_H in bits [127:64], TAF_L (or the second copy) in [63:0];
# bit i of a half = grid slot 64*w+i of word w (slot 0 first in time = LSB).
proc pattern::words {hbits lbits} {
    set out {}
    set n [llength $hbits]
    for {set w 0} {$w < $n/64} {incr w} {
        set v 0
        for {set i 0} {$i < 64} {incr i} {
            set v [expr {$v | ([lindex $hbits [expr {64*$w+$i}]] << (64+$i)) \
                            | ([lindex $lbits [expr {64*$w+$i}]] << $i)}]
        }
        lappend out [format %032llx $v]
    }
    return $out
}

# inverse of pattern::words -> dict H bits, L bits
proc pattern::unpack {words} {
    set h {}; set l {}
    foreach wd $words {
        if {![regexp {^[0-9a-fA-F]{32}$} $wd]} { error "pattern word '$wd' is not 32 hex digits" }
        set v [expr {"0x$wd"}]
        for {set i 0} {$i < 64} {incr i} {
            lappend l [expr {($v >> $i) & 1}]
            lappend h [expr {($v >> (64+$i)) & 1}]
        }
    }
    return [dict create H $h L $l]
}

# Text file: '//' comment lines, then one 128-bit word per line as 32 hex
# digits (Verilog $readmemh compatible). Written whole (tmp + rename).
proc pattern::write {path comments words} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    foreach c $comments { puts $f "// $c" }
    foreach w $words { puts $f $w }
    close $f
    file rename -force $path.tmp $path
}

# Register-file view of the same words: 16-bit rows, row r of word w at
# address 8*w+r holds bits [16r+15:16r] (rows 0-3 TAF_L, rows 4-7 TAF_H).
# Made by the loader (taf/loader.tcl), whose address map this is for 16x16.
proc pattern::rf16 {words} {
    set org [loader::org -words 16 -bits 16 -nw [llength $words]]
    return [lmap x [loader::view $org $words] { string tolower $x }]
}

proc pattern::load {path} {
    set f [open $path]; set txt [read $f]; close $f
    set words {}
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} continue
        lappend words $line
    }
    return $words
}
