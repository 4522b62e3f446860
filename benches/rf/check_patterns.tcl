# benches/rf/check_patterns.tcl -- the committed pattern files are exactly what
# tests/cases/rf/gen_patterns.tcl writes, and every expectation in them follows
# from their writes (behavioural model, benches/rf/lib.tcl rfb::check_expect).
#   tclsh benches/rf/check_patterns.tcl ?-words 16 -bits 16?
# (default: every organisation of spec/variants.tsv)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::cetaf_root cells rf variants.tcl]
set orgs {}
if {[llength $argv]} {
    set o [dict create -words 16 -bits 16]
    foreach {k v} $argv { dict set o $k $v }
    set orgs [list [list [dict get $o -words] [dict get $o -bits]]]
} else {
    foreach v [variants::all] { lappend orgs [list [dict get $v params words] [dict get $v params bits]] }
    set orgs [lsort -unique $orgs]
}
namespace eval cp {}
# memory after cycles 0..k-1: dict word -> data
proc cp::mem {cyc k} {
    set m {}
    foreach c [lrange $cyc 0 [expr {$k - 1}]] { lassign $c we wa wd; if {$we} { dict set m $wa $wd } }
    return $m
}
proc cp::kind {c} {
    lassign $c we - - re
    return [expr {$we && $re ? "wr" : ($we ? "w" : ($re ? "r" : "idle"))}]
}
# every DOUT bit rises and falls between two consecutive checked reads -> the bits that do not
proc cp::flips {cyc bits} {
    set last ""; set up 0; set dn 0
    foreach c $cyc {
        lassign $c we wa wd re ra ex
        if {!$re || $ex eq "-"} continue
        if {$last ne ""} { set up [expr {$up | (~$last & $ex)}]; set dn [expr {$dn | ($last & ~$ex)}] }
        set last $ex
    }
    set m [expr {(1 << $bits) - 1}]
    set miss {}
    for {set i 0} {$i < $bits} {incr i} { if {!(($up >> $i) & ($dn >> $i) & 1)} { lappend miss $i } }
    return $miss
}
# corners (C) against the whole pattern (S): the errors found
proc cp::corners {S C words bits} {
    set err {}
    set n [llength $S]; set m [llength $C]
    # the cycles of C that are cycles of S, in order: C(i) = S(j(i)); a run is a
    # stretch where j rises by 1. Each read in a run must see the whole pattern's
    # memory for the word read and the other word of its row (column mux 2).
    set j -1; set runs {}
    for {set i 0} {$i < $m} {incr i} {
        set c [lindex $C $i]
        set k [expr {$j >= 0 && $j + 1 < $n && [lindex $S $j+1] eq $c ? $j + 1 : -1}]
        if {$k < 0} { for {set x [expr {$j + 1}]} {$x < $n} {incr x} { if {[lindex $S $x] eq $c} { set k $x; break } } }
        if {$k < 0} {
            if {[cp::kind $c] ne "wr"} { lappend err "cycle $i ([cp::kind $c]) is no cycle of the whole pattern: the write-only, read-only and idle cycles (the energies) must be the whole pattern's" }
            set j -1; continue
        }
        if {$j >= 0 && $k == $j + 1} { lset runs end 1 $i } else { lappend runs [list $i $i $k] }
        set j $k
        lassign $c we wa wd re ra
        if {$re} {
            set ms [cp::mem $S $k]; set mc [cp::mem $C $i]
            foreach x [list $ra [expr {$ra ^ 1}]] {
                set a [expr {[dict exists $ms $x] ? [dict get $ms $x] : "-"}]
                set bb [expr {[dict exists $mc $x] ? [dict get $mc $x] : "-"}]
                if {$a != $bb} { lappend err "cycle $i (cycle $k of short.pat): word $x holds $bb, in the whole pattern $a" }
            }
        }
    }
    # the start and the end are the whole pattern's, every other verbatim piece a
    # read with the cycle before it
    lassign [lindex $runs 0] i0 i1 k0
    if {$i0 != 0 || $k0 != 0 || $i1 < 3} { lappend err "does not start with the whole pattern's first 4 cycles (latest fall, write energy)" }
    # an energy cycle (write only, read only, idle) is followed by the whole
    # pattern's next cycle: its energy window holds the input changes into it
    for {set i 0} {$i < $m - 1} {incr i} {
        if {[cp::kind [lindex $C $i]] eq "wr"} continue
        set ok 0
        foreach r $runs { lassign $r a z; if {$i >= $a && $i + 1 <= $z} { set ok 1 } }
        if {!$ok} { lappend err "cycle $i ([cp::kind [lindex $C $i]]) is not followed by the whole pattern's next cycle (its energy window)" }
    }
    lassign [lindex $runs end] i0 i1 k0
    if {$i1 != $m - 1 || $k0 + $i1 - $i0 != $n - 1 || $i1 - $i0 < 3} { lappend err "does not end with the whole pattern's last 4 cycles (idle and read energy)" }
    foreach r [lrange $runs 0 end] {
        lassign $r i0 i1 k0
        if {$i1 == $i0} { lappend err "cycle $i0 of short.pat ($k0) without the cycle before it" }
    }
    foreach kind {w r idle} {
        set a {}; set bb {}
        foreach c $S { if {[cp::kind $c] eq $kind} { lappend a $c } }
        foreach c $C { if {[cp::kind $c] eq $kind} { lappend bb $c } }
        if {$a ne $bb} { lappend err "its $kind cycles differ from the whole pattern's" }
    }
    set miss [cp::flips $C $bits]
    if {[llength $miss]} { lappend err "DOUT bits [join $miss ,] do not both rise and fall" }
    # row 0 and the top row: written and read back
    set wr {}; set rd {}
    foreach c $C { lassign $c we wa wd re ra ex; if {$we} { dict set wr $wa 1 }; if {$re && [dict exists $wr $ra]} { dict set rd $ra 1 } }
    foreach x [list 0 [expr {$words - 1}]] { if {![dict exists $rd $x]} { lappend err "word $x (row 0 / top row) is not written and read back" } }
    return $err
}
# slowreads: read-only reads, every DOUT bit rises and falls, every 1 read has
# 0 on both sides in its word (column mux 1) and the other word of its row holds 0 there (mux 2)
proc cp::slowreads {C words bits} {
    set err {}
    set k 0; set nr 0
    foreach c $C {
        lassign $c we wa wd re ra ex
        if {$re} {
            incr nr
            if {$we} { lappend err "cycle $k reads beside a write (reads only)" }
            set m [cp::mem $C $k]
            set o [expr {[dict exists $m [expr {$ra ^ 1}]] ? [dict get $m [expr {$ra ^ 1}]] : -1}]
            for {set i 0} {$i < $bits} {incr i} {
                if {!(($ex >> $i) & 1)} continue
                foreach nb [list [expr {$i - 1}] [expr {$i + 1}]] {
                    if {$nb < 0 || $nb >= $bits} continue
                    if {($ex >> $nb) & 1} { lappend err "cycle $k: bit $i of word $ra has a 1 beside it (bit $nb)" }
                }
                if {$o < 0 || (($o >> $i) & 1) || ($i > 0 && (($o >> ($i - 1)) & 1)) || ($i + 1 < $bits && (($o >> ($i + 1)) & 1))} {
                    lappend err "cycle $k: word [expr {$ra ^ 1}] (same row at mux 2) is not 0 beside bit $i"
                }
            }
        }
        incr k
    }
    if {$nr < 3} { lappend err "$nr reads, want at least 3" }
    set miss [cp::flips $C $bits]
    if {[llength $miss]} { lappend err "DOUT bits [join $miss ,] do not both rise and fall" }
    return [lsort -unique $err]
}
set bad 0
foreach org $orgs {
lassign $org w b
puts "== organisation ${w}x$b"
set ref [file join $::cetaf_root tests cases rf ${w}x$b]
set tmp [file join $::cetaf_root build rf patterns_check ${w}x$b]
file delete -force $tmp
exec tclsh [file join $::cetaf_root tests cases rf gen_patterns.tcl] -words $w -bits $b -out $tmp
set gen [lsort [glob -tails -directory $tmp *.pat]]
set com [lsort [glob -nocomplain -tails -directory $ref *.pat]]
if {$gen ne $com} { puts "pattern files differ: generated {$gen}, committed {$com}"; set bad 1 }
foreach f $gen {
    set a [open [file join $tmp $f]]; set ta [read $a]; close $a
    if {![file exists [file join $ref $f]]} continue
    set c [open [file join $ref $f]]; set tc [read $c]; close $c
    if {$ta ne $tc} { puts "$f: committed file differs from the generator output"; set bad 1 }
    if {[catch {rfb::check_expect [rfb::read_pattern [file join $ref $f] $b] $w} err]} {
        puts "$f: $err"; set bad 1
    } else {
        set n [llength [rfb::read_pattern [file join $ref $f] $b]]
        puts "$f: $n cycles, expectations consistent with the writes"
    }
}
# corners.pat (the gate's extracted ss and ff runs, benches/rf/readwrite.tcl) is
# cut from the whole pattern short.pat: every figure of those runs must come
# from cycles that have the whole pattern's history (reports/rf_short_patterns.md)
if {[file exists [file join $ref corners.pat]]} {
    foreach e [cp::corners [rfb::read_pattern [file join $ref short.pat] $b] [rfb::read_pattern [file join $ref corners.pat] $b] $w $b] {
        puts "corners.pat: $e"; set bad 1
    }
    if {!$bad} { puts "corners.pat: cut from short.pat (same start, end and slowest reads with their history; energy cycles the whole pattern's)" }
}
foreach e [cp::slowreads [rfb::read_pattern [file join $ref slowreads.pat] $b] $w $b] { puts "slowreads.pat: $e"; set bad 1 }
# the model itself must be able to fail: a corrupted expectation is caught
set cyc [rfb::read_pattern [file join $ref short.pat] $b]
set k [lsearch -index 3 $cyc 1]
lset cyc $k 5 [expr {[lindex $cyc $k 5] ^ 1}]
if {![catch {rfb::check_expect $cyc $w}]} { puts "the behavioural model did not catch a flipped bit"; set bad 1 }
# the corners check must be able to fail: each set-up write with other data (and
# the reads of that word expecting it, a consistent file: the word then holds
# another word than in the whole pattern where a kept read needs it), and a kept
# read-only cycle dropped
if {[file exists [file join $ref corners.pat]]} {
    set S [rfb::read_pattern [file join $ref short.pat] $b]
    set C [rfb::read_pattern [file join $ref corners.pat] $b]
    set nset 0
    for {set k 0} {$k < [llength $C]} {incr k} {
        if {[lsearch -exact $S [lindex $C $k]] >= 0} continue
        incr nset
        set C2 $C
        set wa [lindex $C $k 1]; set wd [expr {[lindex $C $k 2] ^ 1}]
        lset C2 $k 2 $wd
        for {set i [expr {$k + 1}]} {$i < [llength $C2]} {incr i} {
            if {[lindex $C2 $i 3] && [lindex $C2 $i 4] == $wa} { lset C2 $i 5 $wd }
        }
        if {![llength [cp::corners $S $C2 $w $b]]} { puts "the corners check did not catch the set-up write of word $wa (cycle $k) with other data"; set bad 1 }
    }
    if {!$nset} { puts "corners.pat: no set-up cycle (self-test)"; set bad 1 }
    if {![llength [cp::corners $S [lreplace $C end end] $w $b]]} { puts "the corners check did not catch a missing read-only cycle"; set bad 1 }
}
set C [rfb::read_pattern [file join $ref slowreads.pat] $b]
lset C 0 2 [expr {[lindex $C 0 2] | 2}]
for {set i 1} {$i < [llength $C]} {incr i} { if {[lindex $C $i 3] && [lindex $C $i 4] == 0} { lset C $i 5 [lindex $C 0 2] } }
if {![llength [cp::slowreads $C $w $b]]} { puts "the slowreads check did not catch a 1 beside a 1"; set bad 1 }
# and a cycle with RE low that expects DOUT to hold another word than the last read
set cyc [rfb::read_pattern [file join $ref worst.pat] $b]
set k [lsearch -exact -index 3 $cyc 0]
while {$k >= 0 && [lindex $cyc $k 5] eq "-"} { set k [lsearch -start [expr {$k + 1}] -exact -index 3 $cyc 0] }
if {$k < 0} { puts "worst.pat has no cycle that expects DOUT to hold"; set bad 1 } else {
    lset cyc $k 5 [expr {[lindex $cyc $k 5] ^ 1}]
    if {![catch {rfb::check_expect $cyc $w} err] || ![string match "*expects DOUT to hold*" $err]} { puts "the behavioural model did not catch a wrong held word"; set bad 1 }
}
}
if {$bad} { puts "rf-patterns: FAIL"; exit 1 }
puts "rf-patterns: pass"
