# loader_check.tcl -- tests of taf/loader.tcl.
#
#   tclsh taf/loader_check.tcl                 all checks below; exit 1 on a failure
#
# Checks, for every organisation of the family that holds a pattern word
# (rf8x16, rf16x16, rf8x32, rf32x8, rf32x8m2, rf16x16d2, rf64x4, rf64x32 ...)
# and every committed case that fits:
#  a. round trip: gather(place(words)) == words; a failure names the pattern
#     slots that differ (word w, TAF_H or TAF_L, slot s);
#  b. the map against the documented formula, computed here independently:
#     a one-hot pattern (one slot of one half) lands on exactly one
#     register-file bit, word floor(g/bits) bit g mod bits, g = 128w + 64[H] + slot;
#  c. the register-file pattern: behavioural model of the two ports (no read
#     of a word in the cycle that writes it, no read before the write, every
#     expectation = the word held), every used word read once, and the words
#     read back give the pattern again;
#  d. the committed files: tests/cases/taf/<case>.tri.rf16.hex = the loader's
#     16-bit view, tests/cases/rf/<W>x<B>/taf.pat = the loader's output;
#  e. bad organisations and parameters: an error naming the parameter; a
#     rejected -write leaves no file.
source [file join [file dirname [file normalize [info script]]] loader.tcl]
namespace eval lc { variable fails 0 }

proc lc::fail {msg} { variable fails; incr fails; puts "  FAIL $msg" }

proc lc::orgs {} {
    set l {}
    foreach w {8 16 32 64} {
        foreach b {4 8 16 32} {
            foreach m {1 2 4} {
                if {$w * $b < 128 || $w / $m < 4} continue
                lappend l rf${w}x$b[expr {$m > 1 ? "m$m" : ""}]
            }
        }
    }
    lappend l rf16x16d2
    return $l
}

proc lc::cases {} {
    return [lsort [lmap x [glob -tails -directory [file join $::cetaf_root tests cases taf] *.tri.hex] {
        file rootname [file rootname $x] }]]
}

# two-port behavioural model of a pattern file (lines as loader::pat writes them)
proc lc::model {lines words bits} {
    set mem {}; set reads {}
    set c 0
    foreach line $lines {
        lassign $line we wa wd re ra ex
        if {$re} {
            if {$we && $wa == $ra} { error "cycle $c writes and reads word $ra" }
            if {![dict exists $mem $ra]} { error "cycle $c reads word $ra before it is written" }
            if {[dict get $mem $ra] != "0x$ex"} { error "cycle $c expects $ex at word $ra, the model holds [format %X [dict get $mem $ra]]" }
            dict set reads $ra "0x$ex"
        }
        if {$we} {
            if {$wa < 0 || $wa >= $words} { error "cycle $c writes word $wa outside 0..[expr {$words-1}]" }
            if {"0x$wd" >= (1 << $bits)} { error "cycle $c writes $wd, wider than $bits bits" }
            dict set mem $wa "0x$wd"
        }
        incr c
    }
    return $reads
}

proc lc::run {} {
    set cases [lc::cases]
    set ntrip 0; set nslot 0
    foreach v [lc::orgs] {
        set o1 [loader::org -variant $v]
        set W [dict get $o1 words]; set B [dict get $o1 bits]
        foreach case $cases {
            set words [loader::case_words $case]
            set nw [llength $words]
            if {$W * $B < 128 * $nw} continue
            set org [loader::org -variant $v -nw $nw]
            # a. round trip
            set rw [loader::place $org $words]
            if {[llength $rw] != [dict get $org used]} { lc::fail "$v $case: [llength $rw] words placed, [dict get $org used] expected" }
            set back [loader::gather $org $rw]
            if {$back ne $words} { lc::fail "$v $case: round trip differs at {[join [lc::slots_differ $words $back] {, }]}" }
            incr ntrip
            # c. pattern file through the two-port model, read back
            if {[catch {lc::model [loader::pat $org $words] $W $B} reads]} {
                lc::fail "$v $case: pattern file: $reads"
            } else {
                set back {}
                for {set a 0} {$a < [dict get $org used]} {incr a} {
                    if {![dict exists $reads $a]} { lc::fail "$v $case: word $a never read back"; break }
                    lappend back [dict get $reads $a]
                }
                if {[llength $back] == [dict get $org used] && [loader::gather $org $back] ne $words} {
                    lc::fail "$v $case: the words read back do not give the pattern"
                }
            }
        }
        # b. the documented map, one slot at a time, two pattern words when they fit
        set nw [expr {$W * $B >= 256 ? 2 : 1}]
        set org [loader::org -variant $v -nw $nw]
        for {set w 0} {$w < $nw} {incr w} {
            foreach half {L H} {
                for {set s 0} {$s < 64} {incr s} {
                    set hw [lrepeat $nw [string repeat 0 32]]
                    lset hw $w [format %032llx [expr {1 << (($half eq "H" ? 64 : 0) + $s)}]]
                    set rw [loader::place $org $hw]
                    set g [expr {128 * $w + ($half eq "H" ? 64 : 0) + $s}]
                    set want [list [expr {$g / $B}] [expr {$g % $B}]]
                    set got {}
                    set a 0
                    foreach x $rw {
                        for {set b 0} {$b < $B} {incr b} { if {($x >> $b) & 1} { lappend got [list $a $b] } }
                        incr a
                    }
                    if {$got ne [list $want]} { lc::fail "$v: TAF_$half slot $s of word $w lands on {$got}, the map says {$want}" }
                    if {[loader::where $org $half $s $w] ne $want} { lc::fail "$v: loader::where $half $s $w = [loader::where $org $half $s $w], want $want" }
                    incr nslot
                }
            }
        }
        puts [format "  %-10s TAF_L slot 0 -> word/bit %s, TAF_H slot 0 -> %s, slot 63 -> %s; %d words used" $v \
            [join [loader::where $o1 L 0] /] [join [loader::where $o1 H 0] /] [join [loader::where $o1 H 63] /] [dict get $o1 used]]
    }
    puts "loader: $ntrip round trips, $nslot one-hot slots against the documented map"
    # d. committed files
    set o16 [loader::org -words 16 -bits 16 -nw 1]
    foreach case $cases {
        set words [loader::case_words $case]
        set f [file join $::cetaf_root tests cases taf $case.tri.rf16.hex]
        set got {}
        set fh [open $f]
        foreach line [split [read $fh] \n] {
            set line [string trim $line]
            if {$line ne "" && ![string match //* $line]} { lappend got [string toupper $line] }
        }
        close $fh
        set org [loader::org -words 16 -bits 16 -nw [llength $words]]
        if {$got ne [loader::view $org $words]} { lc::fail "$f differs from the loader's 16-bit view" } \
        else { puts "loader: $case.tri.rf16.hex = the loader's 16-bit view ([llength $got] rows)" }
    }
    foreach d [glob -nocomplain -directory [file join $::cetaf_root tests cases rf] -type d *x*] {
        if {![regexp {^([0-9]+)x([0-9]+)$} [file tail $d] -> W B]} continue
        set p [file join $d taf.pat]
        if {![file exists $p]} { lc::fail "$p missing (tclsh tests/cases/rf/gen_patterns.tcl -words $W -bits $B)"; continue }
        set org [loader::org -words $W -bits $B]
        set fh [open $p]; set txt [read $fh]; close $fh
        if {$txt ne [loader::pat_text $org default]} { lc::fail "$p is not the loader's output" } \
        else { puts "loader: [file tail $d]/taf.pat = the loader's output" }
    }
    # e. bad organisations and parameters
    foreach {args want} {
        {-variant rf8x8}          {too small}
        {-variant rf4x32}         {parameter 'words' = '4' not allowed}
        {-variant rf16x12}        {parameter 'bits' = '12' not allowed}
        {-variant rf16x16m8}      {parameter 'mux' = '8' not allowed}
        {-variant rf8x16m4}       {parameter 'mux' = '4' too large}
        {-variant rf16x16d3}      {parameter 'drive' = '3' not allowed}
        {-variant ram16x16}       {parameter 'variant' = 'ram16x16' not allowed}
        {-words 16 -bits x}       {parameter 'bits' = 'x' must be an integer}
        {-variant rf16x16 -nw 3}  {too small}
    } {
        if {![catch {loader::org {*}$args} err]} { lc::fail "loader::org $args accepted" } \
        elseif {[string first $want $err] < 0} { lc::fail "loader::org $args: error '$err' does not say '$want'" } \
        else { puts "loader: bad organisation ($args) -> $err" }
    }
    set org [loader::org -variant rf16x16]
    foreach {cmd want} {
        {loader::where $org X 0}  {parameter 'half'}
        {loader::where $org H 64} {parameter 'slot' = '64' out of range}
        {loader::place $org {0123}} {not 32 hex digits}
        {loader::place $org {}}   {0 pattern word(s) given}
    } {
        if {![catch $cmd err]} { lc::fail "'$cmd' accepted" } \
        elseif {[string first $want $err] < 0} { lc::fail "'$cmd': error '$err' does not say '$want'" }
    }
    set tmp [file join $::cetaf_root build taf loader_check bad.pat]
    file delete -force $tmp
    catch {exec tclsh [file join $::cetaf_root taf loader.tcl] -variant rf8x8 -write 1 -out $tmp} err
    if {[file exists $tmp] || [file exists $tmp.tmp]} { lc::fail "a rejected -write left $tmp" } \
    elseif {![string match *too\ small* $err]} { lc::fail "loader.tcl -variant rf8x8: '$err'" }
    variable fails
    puts "loader_check: $fails failed check(s)"
    return [expr {$fails > 0}]
}

# the pattern slots in which two lists of pattern words differ
# -> {"word w TAF_H slot s" ...}
proc lc::slots_differ {words back} {
    set d {}
    for {set w 0} {$w < max([llength $words], [llength $back])} {incr w} {
        set a [lindex $words $w]; set b [lindex $back $w]
        if {![regexp {^[0-9a-fA-F]{32}$} $a] || ![regexp {^[0-9a-fA-F]{32}$} $b]} { lappend d "word $w: '$a' against '$b'"; continue }
        set x [expr {"0x$a" ^ "0x$b"}]
        foreach half {L H} off {0 64} {
            for {set s 0} {$s < 64} {incr s} {
                if {($x >> ($off + $s)) & 1} { lappend d "word $w TAF_$half slot $s" }
            }
        }
    }
    return $d
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv]} { puts stderr "loader_check: no options (got '[join $::argv { }]')"; exit 2 }
    if {[catch {lc::run} rc]} { puts stderr "loader_check: ERROR $rc"; exit 2 }
    exit $rc
}
