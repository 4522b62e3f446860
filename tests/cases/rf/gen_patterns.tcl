# tests/cases/rf/gen_patterns.tcl -- writes the register-file pattern files.
#
#   tclsh tests/cases/rf/gen_patterns.tcl ?-words 16? ?-bits 16? ?-out DIR?
#
# One file per pattern, DIR/<pattern>.pat, one line per clock cycle:
#   we waddr din re raddr expect
# (decimal addresses, hex data, '-' where unused). 'expect' is the value DOUT
# must hold at the end of a cycle that reads. Both ports may work in the same
# cycle (never on the same word). The files are committed; the check
# rf-patterns-fresh regenerates them and compares.
#
# taf.pat: the TAF pattern case 'default' on this organisation, written by
# taf/loader.tcl (its address map; cycle c writes word c and reads word c-1).
# Patterns: short (the CI pattern, see pat::short); zeros, ones, checker, checker_inv, addr (address in data) fill
# every word while the read port reads back the word written one cycle
# before; march is a March C- with the two ports interleaved: in each
# element the read of word a shares a cycle with the write of its neighbour.

namespace eval pat {}

proc pat::hex {v bits} { return [format "%0[expr {($bits + 3) / 4}]llX" $v] }
proc pat::ones {bits} { return [expr {(1 << $bits) - 1}] }

# data of word a in a fill pattern
proc pat::data {kind a bits} {
    set m [pat::ones $bits]
    set five [expr {$m / 3}]              ;# 0101..01
    switch -- $kind {
        zeros       { return 0 }
        ones        { return $m }
        checker     { return [expr {$a % 2 ? ($m ^ $five) : $five}] }
        checker_inv { return [expr {$a % 2 ? $five : ($m ^ $five)}] }
        addr {
            # address in every nibble, alternate nibbles inverted
            set v 0
            for {set s 0} {$s < $bits} {incr s 4} {
                set nib [expr {($s / 4) % 2 ? (~$a & 15) : ($a & 15)}]
                set v [expr {$v | ($nib << $s)}]
            }
            return [expr {$v & $m}]
        }
    }
    error "unknown fill pattern '$kind'"
}

# one cycle line
proc pat::cyc {bits w wa wd r ra rd} {
    set f [list $w - - $r - -]
    if {$w} { lset f 1 $wa; lset f 2 [pat::hex $wd $bits] }
    if {$r} { lset f 4 $ra; lset f 5 [pat::hex $rd $bits] }
    return [join $f " "]
}

# fill: write word k and read word k-1 in cycle k
proc pat::fill {kind words bits} {
    set L {}
    for {set k 0} {$k <= $words} {incr k} {
        set w [expr {$k < $words}]; set r [expr {$k > 0}]
        lappend L [pat::cyc $bits $w $k [expr {$w ? [pat::data $kind $k $bits] : 0}] \
                       $r [expr {$k - 1}] [expr {$r ? [pat::data $kind [expr {$k - 1}] $bits] : 0}]]
    }
    return $L
}

# one march element over 'order' (list of addresses): read 'rv', then write 'wv'
# (wv "" = read only). The write of a word follows its read by one cycle, in
# the same cycle as the read of the next word.
proc pat::march_elem {order rv wv bits} {
    set L {}
    set n [llength $order]
    for {set k 0} {$k <= $n} {incr k} {
        set r [expr {$k < $n}]
        set w [expr {$k > 0 && $wv ne ""}]
        if {!$r && !$w} continue
        lappend L [pat::cyc $bits $w [expr {$w ? [lindex $order $k-1] : 0}] [expr {$w ? $wv : 0}] \
                       $r [expr {$r ? [lindex $order $k] : 0}] [expr {$r ? $rv : 0}]]
    }
    return $L
}

proc pat::march {words bits} {
    set m [pat::ones $bits]
    set up {}; for {set a 0} {$a < $words} {incr a} { lappend up $a }
    set dn [lreverse $up]
    set L {}
    foreach a $up { lappend L [pat::cyc $bits 1 $a 0 0 0 0] }
    set L [concat $L [pat::march_elem $up 0 $m $bits] [pat::march_elem $up $m 0 $bits] \
                     [pat::march_elem $dn 0 $m $bits] [pat::march_elem $dn $m 0 $bits] \
                     [pat::march_elem $dn 0 "" $bits]]
    return $L
}

# short: the CI pattern. Words are written in complementary pairs (a, W-1-a:
# address-in-data for the lower half, its complement for the upper half),
# one word per cycle; the read port follows d = W/4 cycles behind, so every
# word is read back after d-1 other writes (address aliasing shows) and the
# whole pattern takes W + d cycles. Every second read returns the complement
# of the read before it (every DOUT bit toggles); the pairs are read in
# alternating order so that words of both halves get such a read.
proc pat::short_data {a words bits} {
    set h [expr {$words / 2}]
    if {$a < $h} { return [pat::data addr $a $bits] }
    return [expr {~[pat::data addr [expr {$words - 1 - $a}] $bits] & [pat::ones $bits]}]
}

proc pat::short {words bits} {
    set h [expr {$words / 2}]
    set o {}
    for {set k 0} {$k < $h} {incr k} { lappend o $k [expr {$words - 1 - $k}] }
    set rd {}
    set j 0
    foreach {a b} $o {
        if {$j % 2} { lappend rd $b $a } else { lappend rd $a $b }
        incr j
    }
    set d [expr {max(2, ($words / 4) / 2 * 2)}]
    set L {}
    for {set k 0} {$k < $words + $d} {incr k} {
        set w [expr {$k < $words}]
        set r [expr {$k >= $d}]
        set wa [expr {$w ? [lindex $o $k] : 0}]
        set ra [expr {$r ? [lindex $rd [expr {$k - $d}]] : 0}]
        # the read of a word must not share its cycle with the write of that word
        lappend L [pat::cyc $bits $w $wa [expr {$w ? [pat::short_data $wa $words $bits] : 0}] \
                        $r $ra [expr {$r ? [pat::short_data $ra $words $bits] : 0}]]
    }
    return $L
}

# tight: a few cycles that write two complementary pairs at the ends of the
# array and read them back, every read returning the complement of the one
# before (every DOUT bit toggles); used for the minimum clock period and the
# planted read-stack fault.
proc pat::tight {words bits} {
    set a [list 0 [expr {$words - 1}] 1 [expr {$words - 2}]]
    foreach {w0 w1 w2 w3} $a {}
    set L {}
    lappend L [pat::cyc $bits 1 $w0 [pat::short_data $w0 $words $bits] 0 0 0]
    lappend L [pat::cyc $bits 1 $w1 [pat::short_data $w1 $words $bits] 0 0 0]
    lappend L [pat::cyc $bits 1 $w2 [pat::short_data $w2 $words $bits] 1 $w0 [pat::short_data $w0 $words $bits]]
    lappend L [pat::cyc $bits 1 $w3 [pat::short_data $w3 $words $bits] 1 $w1 [pat::short_data $w1 $words $bits]]
    foreach r [list $w2 $w3 $w0] { lappend L [pat::cyc $bits 0 0 0 1 $r [pat::short_data $r $words $bits]] }
    return $L
}

proc pat::all {words bits} {
    set d {}
    dict set d short [pat::short $words $bits]
    dict set d tight [pat::tight $words $bits]
    foreach k {zeros ones checker checker_inv addr} { dict set d $k [pat::fill $k $words $bits] }
    dict set d march [pat::march $words $bits]
    return $d
}

proc pat::write {dir words bits} {
    file mkdir $dir
    dict for {k lines} [pat::all $words $bits] {
        set f [open [file join $dir $k.pat.tmp] w]
        puts $f "# $k: ${words}x$bits register-file pattern, written by tests/cases/rf/gen_patterns.tcl"
        puts $f "# we waddr din re raddr expect"
        puts $f [join $lines \n]
        close $f
        file rename -force [file join $dir $k.pat.tmp] [file join $dir $k.pat]
    }
}

if {[info script] eq $::argv0} {
    set o [dict create -words 16 -bits 16 -out ""]
    foreach {k v} $::argv {
        if {![dict exists $o $k]} { puts stderr "gen_patterns: unknown option '$k' (-words -bits -out)"; exit 2 }
        dict set o $k $v
    }
    set w [dict get $o -words]; set b [dict get $o -bits]
    foreach {k v lo hi} [list -words $w 4 64 -bits $b 4 32] {
        if {![string is integer -strict $v] || $v < $lo || $v > $hi} {
            puts stderr "gen_patterns: '$k' = '$v' out of range (allowed $lo .. $hi)"; exit 2
        }
    }
    set out [dict get $o -out]
    if {$out eq ""} { set out [file join [file dirname [info script]] ${w}x$b] }
    pat::write $out $w $b
    # the TAF pattern on this organisation (taf/loader.tcl: address map, taf.pat)
    # whenever the organisation holds one pattern word and the generator takes it
    source [file join [file dirname [file normalize [info script]]] .. .. .. taf loader.tcl]
    if {[catch {loader::org -words $w -bits $b} org]} {
        puts "gen_patterns: no taf.pat for ${w}x$b: $org"
    } else {
        loader::write_pat $org default [file join $out taf.pat]
    }
}
