# loader.tcl -- TAF pattern words onto the words of a register file, and back.
#
# A stored TAF pattern word is 128 bits: TAF_H in bits [127:64], TAF_L in
# [63:0], bit i of a half = grid slot i (taf/README.md, tests/cases/taf/).
# A register file of the family (cells/rf/params.tcl) has 'words' logical words
# of 'bits' bits; the column mux changes the physical arrangement only, not the
# logical words, so the map depends on words and bits alone.
#
# Address map (documented here, in taf/README.md and reports/cosim.md):
#   pattern bit k (k = 0..63: TAF_L slot k; k = 64..127: TAF_H slot k-64) of
#   pattern word w is global bit g = 128*w + k, held by
#       register-file word  floor(g / bits),  bit  g mod bits.
#   So TAF_L slot i -> word floor(i/bits), bit i mod bits;
#      TAF_H slot i -> word floor((64+i)/bits), bit (64+i) mod bits.
#   ceil(128*W / bits) words are used, from address 0; bits of the last word
#   past the pattern are written 0. The inverse puts word a back into bits
#   [a*bits+bits-1 : a*bits] of the global bit vector. The reader (the
#   digital side, rtl/taf_rfread.v) does exactly that: DOUT of word a goes
#   into its pattern register at [a*BITS +: BITS].
#   16x16: TAF_L in words 0-3, TAF_H in words 4-7 (the tests/cases/taf/
#   *.tri.rf16.hex view, row 8w+r); 8x32: TAF_L 0-1, TAF_H 2-3;
#   32x8: TAF_L 0-7, TAF_H 8-15.
#
# Register-file pattern file (format of tests/cases/rf/gen_patterns.tcl:
# 'we waddr din re raddr expect', one line per clock cycle): cycle c writes
# word c (c < n) and reads word c-lag (c >= lag), lag = 1, so both ports work
# in the same cycle on different words; n + lag cycles; 'expect' is the word
# written. tests/cases/rf/<words>x<bits>/taf.pat holds case 'default'.
#
#   loader::org ?-variant rf16x16? | ?-words W -bits B ?-mux M? ?-drive D??
#       -> dict name words bits mux drive (checked by rf::params; error names
#          the parameter and the allowed values)
#   loader::place org hexwords           -> list of register-file word values
#   loader::gather org rfwords nw        -> list of nw 128-bit hex words
#   loader::where org half slot ?w?      -> {word bit} of TAF_<half> slot
#   loader::pat org hexwords             -> pattern-file lines
#   loader::view org hexwords            -> rf words as hex text (one per line)
#
# Command line:
#   tclsh taf/loader.tcl ?-variant rf16x16 | -words 16 -bits 16? ?-case default?
#        ?-write 0|1? ?-out FILE?
#   writes (-write 1) or checks tests/cases/rf/<words>x<bits>/taf.pat; the same
#   file is written by tests/cases/rf/gen_patterns.tcl with the other patterns.
set loader_dir [file dirname [file normalize [info script]]]
source [file join $loader_dir .. tools common.tcl]
source [file join $loader_dir .. cells rf params.tcl]
namespace eval loader {
    variable lag 1
}

# organisation from a variant name or from words/bits (mux and drive do not
# change the map but are checked as the family generator checks them)
proc loader::org {args} {
    set o [param::merge {-variant "" -words "" -bits "" -mux 1 -drive 1 -nw 1} $args]
    set v [dict get $o -variant]
    if {$v ne ""} {
        if {![regexp {^rf([0-9]+)x([0-9]+)(?:m([0-9]+))?(?:d([0-9]+))?$} $v -> w b m d]} {
            error "parameter 'variant' = '$v' not allowed (rf<words>x<bits>\[m<mux>\]\[d<drive>\], e.g. rf16x16, rf32x8m2)"
        }
        if {$m eq ""} { set m 1 }
        if {$d eq ""} { set d 1 }
    } else {
        set w [dict get $o -words]; set b [dict get $o -bits]
        set m [dict get $o -mux]; set d [dict get $o -drive]
        foreach {k x} [list words $w bits $b mux $m drive $d] {
            if {![string is integer -strict $x]} { error "parameter '$k' = '$x' must be an integer" }
        }
    }
    param::check [dict create drive $d] {drive {oneof 1 2}}
    set name rf${w}x$b[expr {$m > 1 ? "m$m" : ""}][expr {$d > 1 ? "d$d" : ""}]
    # the generator's own ranges and consistency rules (drive only once the
    # generator knows it)
    set gp [list name $name words $w bits $b mux $m]
    if {[dict exists [rf::defaults] drive]} { lappend gp drive $d }
    set p [rf::params {*}$gp]
    set nw [dict get $o -nw]
    if {![string is integer -strict $nw] || $nw < 1} { error "parameter 'nw' = '$nw' out of range (allowed 1 ..)" }
    if {$w * $b < 128 * $nw} {
        error "organisation ${w}x$b holds [expr {$w*$b}] bits: too small for $nw TAF pattern word(s) of 128 bits (words*bits >= [expr {128*$nw}] needed)"
    }
    return [dict create name $name words $w bits $b mux $m drive $d abits [dict get $p abits] \
        used [expr {(128 * $nw + $b - 1) / $b}] nw $nw]
}

proc loader::where {org half slot {w 0}} {
    if {$half ni {H L}} { error "parameter 'half' = '$half' not allowed (one of: H, L)" }
    if {![string is integer -strict $slot] || $slot < 0 || $slot > 63} {
        error "parameter 'slot' = '$slot' out of range (allowed 0 .. 63)"
    }
    set g [expr {128 * $w + ($half eq "H" ? 64 : 0) + $slot}]
    set b [dict get $org bits]
    return [list [expr {$g / $b}] [expr {$g % $b}]]
}

proc loader::_checkwords {org hexwords} {
    if {[llength $hexwords] != [dict get $org nw]} {
        error "loader: [llength $hexwords] pattern word(s) given, the organisation was set up for [dict get $org nw]"
    }
    foreach h $hexwords {
        if {![regexp {^[0-9a-fA-F]{32}$} $h]} { error "loader: pattern word '$h' is not 32 hex digits" }
    }
}

# pattern words -> register-file words (integers), addresses 0 .. used-1.
proc loader::place {org hexwords} {
    loader::_checkwords $org $hexwords
    set g 0
    set i 0
    foreach h $hexwords { set g [expr {$g | ("0x$h" << (128 * $i))}]; incr i }
    set b [dict get $org bits]
    set m [expr {(1 << $b) - 1}]
    set out {}
    for {set a 0} {$a < [dict get $org used]} {incr a} { lappend out [expr {($g >> ($a * $b)) & $m}] }
    return $out
}

# register-file words (integers, address order from 0) -> pattern words
proc loader::gather {org rfwords {nw ""}} {
    if {$nw eq ""} { set nw [dict get $org nw] }
    set b [dict get $org bits]
    if {[llength $rfwords] < (128 * $nw + $b - 1) / $b} {
        error "loader: [llength $rfwords] register-file words cannot hold $nw pattern word(s) of ${b}-bit words"
    }
    set g 0
    set a 0
    foreach v $rfwords {
        if {$v < 0 || $v >= (1 << $b)} { error "loader: word $a value $v wider than $b bits" }
        set g [expr {$g | ($v << ($a * $b))}]
        incr a
    }
    set out {}
    for {set i 0} {$i < $nw} {incr i} {
        lappend out [format %032llx [expr {($g >> (128 * $i)) & ((1 << 128) - 1)}]]
    }
    return $out
}

proc loader::hex {v bits} { return [format "%0[expr {($bits + 3) / 4}]llX" $v] }

# register-file pattern: cycle c writes word c, reads word c-lag
proc loader::pat {org hexwords} {
    variable lag
    set rw [loader::place $org $hexwords]
    set n [llength $rw]
    set b [dict get $org bits]
    set L {}
    for {set c 0} {$c < $n + $lag} {incr c} {
        set f {0 - - 0 - -}
        if {$c < $n} { lset f 0 1; lset f 1 $c; lset f 2 [loader::hex [lindex $rw $c] $b] }
        set r [expr {$c - $lag}]
        if {$r >= 0} { lset f 3 1; lset f 4 $r; lset f 5 [loader::hex [lindex $rw $r] $b] }
        lappend L [join $f " "]
    }
    return $L
}

proc loader::view {org hexwords} {
    return [lmap v [loader::place $org $hexwords] { loader::hex $v [dict get $org bits] }]
}

proc loader::case_file {case} {
    set f [file join $::cetaf_root tests cases taf $case.tri.hex]
    if {![file exists $f]} {
        set have [lmap x [glob -nocomplain -tails -directory [file dirname $f] *.tri.hex] { file rootname [file rootname $x] }]
        error "parameter 'case' = '$case' not allowed (one of: [join [lsort $have] {, }])"
    }
    return $f
}

# pattern words of a committed case (comment lines '//' skipped)
proc loader::case_words {case} {
    set f [open [loader::case_file $case]]; set txt [read $f]; close $f
    set words {}
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} continue
        lappend words $line
    }
    return $words
}

proc loader::pat_text {org case} {
    set words [loader::case_words $case]
    set L [list "# taf: TAF pattern case '$case' on a [dict get $org words]x[dict get $org bits] register file, written by taf/loader.tcl" \
        "# TAF_L slot i -> word floor(i/[dict get $org bits]), bit i mod [dict get $org bits]; TAF_H slot i -> bit 64+i likewise; cycle c writes word c, reads word c-$loader::lag" \
        "# we waddr din re raddr expect"]
    return [join [concat $L [loader::pat $org $words]] \n]\n
}

proc loader::pat_path {org} {
    return [file join $::cetaf_root tests cases rf [dict get $org words]x[dict get $org bits] taf.pat]
}

# write the pattern file (tmp + rename): used by the command line and by
# tests/cases/rf/gen_patterns.tcl (dir = its output folder)
proc loader::write_pat {org case {path ""}} {
    if {$path eq ""} { set path [loader::pat_path $org] }
    set txt [loader::pat_text $org $case]
    file mkdir [file dirname $path]
    set f [open $path.tmp w]; puts -nonewline $f $txt; close $f
    file rename -force $path.tmp $path
    return $path
}

proc loader::main {argv} {
    set o [param::merge {-variant "" -words "" -bits "" -mux 1 -drive 1 -case default -write 0 -out ""} $argv]
    if {[dict get $o -variant] eq "" && [dict get $o -words] eq ""} { dict set o -variant rf16x16 }
    set case [dict get $o -case]
    set nw [llength [loader::case_words $case]]
    set org [loader::org {*}[dict filter $o key -variant -words -bits -mux -drive] -nw $nw]
    set path [dict get $o -out]
    if {$path eq ""} { set path [loader::pat_path $org] }
    if {[dict get $o -write]} {
        puts "loader: wrote [loader::write_pat $org $case $path]"
        return 0
    }
    if {![file exists $path]} { puts "loader: $path missing (tclsh taf/loader.tcl -write ...)"; return 1 }
    set f [open $path]; set txt [read $f]; close $f
    if {$txt ne [loader::pat_text $org $case]} { puts "loader: $path differs from the loader's output"; return 1 }
    puts "loader: $path is the loader's output for case '$case'"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loader::main $::argv} rc]} { puts stderr "loader: ERROR $rc"; exit 2 }
    exit $rc
}
