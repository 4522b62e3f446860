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
# the model itself must be able to fail: a corrupted expectation is caught
set cyc [rfb::read_pattern [file join $ref short.pat] $b]
set k [lsearch -index 3 $cyc 1]
lset cyc $k 5 [expr {[lindex $cyc $k 5] ^ 1}]
if {![catch {rfb::check_expect $cyc $w}]} { puts "the behavioural model did not catch a flipped bit"; set bad 1 }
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
