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
# Patterns: short (the CI pattern, see pat::short), tight (pat::tight), wbl (pat::wbl: the write
# bit-line swap fault's two writes and reads); zeros, ones, checker, checker_inv, addr (address in data) fill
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

# short: the CI pattern. Words are written in Gray-code order, one per cycle,
# so that consecutive write addresses differ in exactly one bit and every
# address bit is the one that changes somewhere (bit 0 every second cycle);
# consecutive writes carry (nearly) complementary data: word a holds
# address-in-data, inverted when a has odd parity (pat::alt_data). Words
# written in even cycles are read back in the very next cycle, while the next
# word is written: a row whose write word line opens again at the start of
# the next write (a write address that settles after the clock edge: found on
# the extracted rf8x32 at tt by the full form's fill patterns, missed by the
# earlier pair order) is caught in that read, where its own read word line
# rises beside it. Words written in odd cycles are read back lag = 3 cycles
# later, after the writes of two other words (address aliasing between
# neighbours in the write order shows; the full form's fill and March C-
# patterns cover every pair). Consecutive reads return (nearly) complementary
# words. W + 3 cycles (the lag was W/4 + 1 until 2026-12-17: 8 cycles more on
# a 32-word block, 14 % of the gate's pattern transients of it).
proc pat::gray {k} { return [expr {$k ^ ($k >> 1)}] }
proc pat::parity {a} { set p 0; while {$a} { set p [expr {$p ^ ($a & 1)}]; set a [expr {$a >> 1}] }; return $p }
proc pat::alt_data {a bits} {
    set d [pat::data addr $a $bits]
    if {[pat::parity $a]} { set d [expr {~$d & [pat::ones $bits]}] }
    return $d
}

# cycle lines from a write order o (word o(k) written in cycle k) and a read
# schedule rd (dict cycle -> word); data of word a: pat::alt_data, or the
# value of a in the dict 'over' (short_taf)
proc pat::word_data {a bits over} {
    if {[dict exists $over $a]} { return [dict get $over $a] }
    return [pat::alt_data $a $bits]
}
proc pat::sched {o rd bits {over {}}} {
    set n [expr {max([llength $o], [tcl::mathfunc::max -1 {*}[dict keys $rd]] + 1)}]
    set L {}
    for {set k 0} {$k < $n} {incr k} {
        set w [expr {$k < [llength $o]}]
        set r [dict exists $rd $k]
        set wa [expr {$w ? [lindex $o $k] : 0}]
        set ra [expr {$r ? [dict get $rd $k] : 0}]
        lappend L [pat::cyc $bits $w $wa [expr {$w ? [pat::word_data $wa $bits $over] : 0}] \
                        $r $ra [expr {$r ? [pat::word_data $ra $bits $over] : 0}]]
    }
    return $L
}

# short_taf (the schematic view's CI pattern at tt): the short pattern's
# schedule over the whole array, the words that hold the TAF pattern word
# (taf/loader.tcl's map, case 'default') carrying their TAF data instead of
# pat::alt_data: the TAF word is written and read back bit for bit inside the
# whole-array test, in W + 3 cycles instead of W + 3 + (taf.pat's) W_taf + 1.
proc pat::short {words bits {over {}}} {
    set o {}
    for {set k 0} {$k < $words} {incr k} { lappend o [pat::gray $k] }
    set lag 3
    set rd {}
    for {set k 0} {$k < $words} {incr k} {
        dict set rd [expr {$k % 2 ? $k + $lag : $k + 1}] [lindex $o $k]
    }
    return [pat::sched $o $rd $bits $over]
}

# tight: a walk from word 0 to word W-1 that flips one address bit per
# write, bit 0 first (0, 1, 3, 7, ..): every address bit changes alone once,
# between writes of (nearly) complementary data, and both ends of the array
# are written; each word is read back in the next cycle, while the next word
# is written (see pat::short), consecutive reads (nearly) complementary.
# After the last write, WE falls while the write address moves to word W/2-1
# (its top bit flipped, in an unclocked predecoder group), which is read
# back at the end: no word line may open as the address changes after a
# write. Used for the minimum clock period and pulse widths
# (benches/rf/timing.tcl) and the planted read-stack fault.
proc pat::tight {words bits} {
    set o {0}
    for {set a 1} {$a < $words} {set a [expr {2 * $a + 1}]} { lappend o $a }
    set rd {}
    for {set k 0} {$k < [llength $o]} {incr k} { dict set rd [expr {$k + 1}] [lindex $o $k] }
    set L [pat::sched $o $rd $bits]
    # the cycle after the last write: WE = 0 with the address of word W/2-1
    set h [expr {$words / 2 - 1}]
    lset L end [string map [list "0 - -" "0 $h -"] [lindex $L end]]
    lappend L [pat::cyc $bits 0 0 0 1 $h [pat::alt_data $h $bits]]
    return $L
}

# worst: the pattern of the minimum clock period and the minimum CLK pulse
# widths (benches/rf/timing.tcl, benches/rf/fast.tcl): every kind of cycle the
# block allows, each DOUT sampled at the end of its cycle (a register at the
# next rising edge). Words A (address 0101..), B = ~A (every address bit
# differs), C = A with bit 0 flipped; data X = 0101.., NX = ~X.
#  0     write A (write only)
#  1-3   write B, A, B while A, B, A are read, each the cycle after its write
#        (write and read in one cycle, complementary addresses on both ports);
#        the writes of 2 and 3 flip every bit of their word, the read of 2
#        flips every DOUT bit, the read of 3 keeps them
#  4-5   read only: B (written the cycle before), then A; every DOUT bit flips
#  6     idle, both addresses and DIN moving: DOUT holds its word
#  7     write only (C): DOUT holds
#  8     read C, written the cycle before (every bit flips)
#  9     WE low while the write address moves to A and DIN to the other data
#        (nothing may be written), A read (flips)
#  10-11 B then A read back (each flips): A still holds its word
# A cycle with RE low and an expectation checks that DOUT holds the last word.
proc pat::worst {words bits} {
    set ab 0
    while {(1 << $ab) < $words} { incr ab }
    set A 0
    for {set i 1} {$i < $ab} {incr i 2} { set A [expr {$A | (1 << $i)}] }
    set B [expr {~$A & ((1 << $ab) - 1)}]
    set C [expr {$A ^ 1}]
    set m [pat::ones $bits]
    set X [pat::hex [expr {$m / 3}] $bits]; set N [pat::hex [expr {$m ^ ($m / 3)}] $bits]
    return [list \
        "1 $A $X 0 - -" "1 $B $N 1 $A $X" "1 $A $N 1 $B $N" "1 $B $X 1 $A $N" \
        "0 - - 1 $B $X" "0 - - 1 $A $N" \
        "0 $C $N 0 $C $N" "1 $C $X 0 - $N" "0 - - 1 $C $X" \
        "0 $A $X 1 $A $N" "0 - - 1 $B $X" "0 - - 1 $A $N"]
}

# corners: the pattern of the gate's extracted ss and ff runs (benches/rf/readwrite.tcl;
# the whole pattern 'short' stays at tt in both views). It is cut from the whole
# pattern so that every figure those runs report comes from the same cycles with
# the same history (reports/rf_short_patterns.md, analysis of the whole pattern's
# waveforms at ss and ff on every variant, clean and with the read-stack fault):
#  - the whole pattern's first P cycles, verbatim from power-up: the first read
#    after power-up (word 0, the row farthest from the sense, read the cycle after
#    its write) gives the latest falling DOUT edge; cycle 2 is the write-only cycle
#    whose energy is the write energy, and cycle 3 too (a cycle's energy window
#    holds the input changes into the next cycle, 0.45 T before its edge); on
#    32x8 cycle 6 is a slowest read;
#  - for each slowest read k of the whole pattern (latest rising DOUT edge, within
#    0.06 % of the latest at ss and ff, clean and faulty), cycles k-1 and k verbatim:
#    the same read and the same write beside it, the same DOUT word and addresses
#    before it, the word read holding its data; the rows of the read words hold
#    what they hold in the whole pattern (the other word of the row too, at a
#    column mux of 2: its columns are the read bitlines' neighbours);
#  - the whole pattern's last 4 cycles verbatim (last write with a read, the first
#    read-only cycle, the idle cycle and the read-only cycle whose energies are the
#    idle and read energies), their words and rows as in the whole pattern;
#  - between them, set-up cycles that write (write and read in one cycle, so that
#    the write-only, read-only and idle cycles are exactly the whole pattern's
#    energy cycles) the words those reads need, each with its data of the whole
#    pattern, and read back the words written and not yet read (oldest first):
#    the top row (nearest the sense, farthest from the write column) is written
#    and read back, row 0 (farthest from the sense) is written and read back the
#    next cycle.
# pat::corner_cut: per organisation the length P of the verbatim start and the
# slowest reads k (cycles of 'short'); an organisation not in it has no corners
# pattern (the whole pattern runs at every corner: 8x32, whose slowest read is
# cycle 6 of 11, cannot be cut shorter this way).
namespace eval pat {
    variable corner_cut [dict create 16x16 {prefix 4 slow {12}} 32x8 {prefix 7 slow {22}}]
}
proc pat::fields {line} {
    lassign [split $line " "] we wa wd re ra ex
    return [list $we $wa $wd $re $ra $ex]
}
# memory after the cycles of 'lines': dict word -> data (hex text)
proc pat::mem_of {lines} {
    set m {}
    foreach l $lines {
        lassign [pat::fields $l] we wa wd
        if {$we} { dict set m $wa $wd }
    }
    return $m
}
# the words whose content a cycle's read depends on: the word read and the
# other word of its row at a column mux of 2 (a ^ 1)
proc pat::row_words {line} {
    lassign [pat::fields $line] we wa wd re ra
    if {!$re} { return {} }
    return [list $ra [expr {$ra ^ 1}]]
}
proc pat::corners {words bits} {
    variable corner_cut
    set org ${words}x$bits
    if {![dict exists $corner_cut $org]} { return {} }
    set P [dict get $corner_cut $org prefix]
    set W [pat::short $words $bits]
    set n [llength $W]
    # the pieces kept verbatim, in order: {first last} cycle ranges of W
    set pieces [list [list 0 [expr {$P - 1}]]]
    foreach k [dict get $corner_cut $org slow] {
        if {$k - 1 < $P || $k > $n - 5} { error "corners $org: slowest read $k inside the verbatim start or end" }
        lappend pieces [list [expr {$k - 1}] $k]
    }
    lappend pieces [list [expr {$n - 4}] [expr {$n - 1}]]
    set L {}
    set pending {}  ;# words written and not yet read, oldest first
    foreach pc $pieces {
        lassign $pc a b
        # the words this piece's reads depend on, with their content in the
        # whole pattern at the start of the piece (absent = never written yet)
        set want [pat::mem_of [lrange $W 0 [expr {$a - 1}]]]
        set need {}
        foreach l [lrange $W $a $b] {
            foreach x [pat::row_words $l] {
                if {$x >= $words || [lsearch -exact $need $x] >= 0} continue
                lappend need $x
            }
        }
        set have [pat::mem_of $L]
        foreach x $need {
            set wx [expr {[dict exists $want $x] ? [dict get $want $x] : ""}]
            set hx [expr {[dict exists $have $x] ? [dict get $have $x] : ""}]
            if {$wx eq $hx} continue
            if {$wx eq ""} { error "corners $org: word $x is written before cycle $a, the whole pattern has not written it yet" }
            # a set-up cycle: write x, read the oldest word written and not yet read
            if {![llength $pending]} { error "corners $org: no word to read beside the write of $x" }
            set r [lindex $pending 0]; set pending [lrange $pending 1 end]
            lappend L [pat::cyc $bits 1 $x [expr {"0x$wx"}] 1 $r [expr {"0x[dict get $have $r]"}]]
            dict set have $x $wx
            lappend pending $x
        }
        foreach l [lrange $W $a $b] {
            lappend L $l
            lassign [pat::fields $l] we wa wd re ra
            if {$re} { set i [lsearch -exact $pending $ra]; if {$i >= 0} { set pending [lreplace $pending $i $i] } }
            if {$we} { set i [lsearch -exact $pending $wa]; if {$i >= 0} { set pending [lreplace $pending $i $i] }; lappend pending $wa }
        }
    }
    return $L
}

# slowreads: the read-only pattern of the slowest reads (the planted read-stack
# fault, tests/faults/faults.tsv: it slows reads only). The latest rising DOUT
# edge of a read (the read stack discharges RBL) comes when the neighbouring read
# bitlines stay precharged: their cells store 0 (reports/rf_short_patterns.md;
# one such neighbour costs ~190 ps at ss, the other ~10 ps). Word 0 (row 0, the
# farthest from the sense) holds 0101.. and word 2 1010..: at a column mux of 1
# every 1 of either word has 0s on both sides; words 1 and 3 (the other words of
# rows 0 and 1 at a column mux of 2, whose columns are the neighbours there) hold
# 0. After the four writes, three reads only: word 0, word 2, word 0 again: every
# DOUT bit rises and falls in the last two.
proc pat::slowreads {words bits} {
    set m [pat::ones $bits]
    set A [expr {$m / 3}]; set B [expr {$m ^ $A}]
    return [list [pat::cyc $bits 1 0 $A 0 0 0] [pat::cyc $bits 1 1 0 0 0 0] \
                 [pat::cyc $bits 1 2 $B 0 0 0] [pat::cyc $bits 1 3 0 0 0 0] \
                 [pat::cyc $bits 0 0 0 1 0 $A] [pat::cyc $bits 0 0 0 1 2 $B] [pat::cyc $bits 0 0 0 1 0 $A]]
}

# wbl: the planted swap of a write bit-line pair (tests/faults/rf_wbl_swap.patch: every
# write stores bit 0 inverted) needs one write and one read of each value of bit 0: word 0
# gets 0101.. (bit 0 = 1), word W-1 (the other end of the array) 1010.. (bit 0 = 0), each
# read back the cycle after its write; every DOUT bit flips between the two reads.
proc pat::wbl {words bits} {
    set m [pat::ones $bits]
    set A [expr {$m / 3}]; set B [expr {$m ^ $A}]
    set z [expr {$words - 1}]
    return [list [pat::cyc $bits 1 0 $A 0 0 0] [pat::cyc $bits 1 $z $B 1 0 $A] [pat::cyc $bits 0 0 0 1 $z $B]]
}

# clk_low: the read after a short CLK low phase (spec/unmet.tsv U19;
# benches/rf/clk_low.tcl runs it with every low phase at the Liberty's CLK low
# time). Eight write-only cycles: word 0 (all zeros), then words W-7 .. W-1, the
# last all ones (the first cycle gives RADDR word W-1, RE low); one idle cycle in
# which every address and DIN bit moves (WADDR and RADDR to 0, DIN to zeros, RE
# low); the first read, of word W-1 (every address bit moves again); a read of
# word 0; a write-and-read cycle writing ones to word 0 while word W-1 is read;
# the read of word 0; the read of word W-1.
proc pat::clk_low {words bits} {
    set m [pat::ones $bits]; set five [expr {$m / 3}]
    set z [expr {$words - 1}]
    set L [list "1 0 [pat::hex 0 $bits] 0 $z -"]
    for {set a [expr {$words - 7}]} {$a < $z} {incr a} {
        lappend L [pat::cyc $bits 1 $a [expr {$a % 2 ? $five : $m ^ $five}] 0 0 0]
    }
    lappend L [pat::cyc $bits 1 $z $m 0 0 0]
    lappend L "0 0 [pat::hex 0 $bits] 0 0 -"
    lappend L "0 $z [pat::hex $m $bits] 1 $z [pat::hex $m $bits]"
    lappend L [pat::cyc $bits 0 0 0 1 0 0] [pat::cyc $bits 1 0 $m 1 $z $m] \
        [pat::cyc $bits 0 0 0 1 0 $m] [pat::cyc $bits 0 0 0 1 $z $m]
    return $L
}

proc pat::all {words bits} {
    set d {}
    dict set d short [pat::short $words $bits]
    set c [pat::corners $words $bits]
    if {[llength $c]} { dict set d corners $c }
    dict set d slowreads [pat::slowreads $words $bits]
    dict set d tight [pat::tight $words $bits]
    dict set d wbl [pat::wbl $words $bits]
    dict set d worst [pat::worst $words $bits]
    dict set d clk_low [pat::clk_low $words $bits]
    foreach k {zeros ones checker checker_inv addr} { dict set d $k [pat::fill $k $words $bits] }
    dict set d march [pat::march $words $bits]
    return $d
}

proc pat::write {dir words bits {extra {}}} {
    file mkdir $dir
    dict for {k lines} [dict merge [pat::all $words $bits] $extra] {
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
    # the TAF pattern on this organisation (taf/loader.tcl: address map, taf.pat,
    # and short_taf.pat) whenever the organisation holds one pattern word and
    # the generator takes it
    source [file join [file dirname [file normalize [info script]]] .. .. .. taf loader.tcl]
    if {[catch {loader::org -words $w -bits $b} org]} {
        puts "gen_patterns: no taf.pat for ${w}x$b: $org"
        pat::write $out $w $b
    } else {
        set over {}
        set a 0
        foreach v [loader::place $org [loader::case_words default]] { dict set over $a $v; incr a }
        pat::write $out $w $b [dict create short_taf [pat::short $w $b $over]]
        loader::write_pat $org default [file join $out taf.pat]
    }
}
