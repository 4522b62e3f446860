# tests/foundation/lib.tcl -- shared by the foundation tests: the tree's helpers
# (tools/common.tcl), a work folder of the test's own, and the ok/FAIL lines.
#   set work [tl::workdir NAME]    build/test/NAME, emptied
#   tl::expect WHAT COND           COND (an expression, in the caller) must hold
#   tl::same WHAT GOT WANT         GOT must equal WANT
#   tl::done NAME                  prints "NAME: N failure(s)", exits 1 on any
source [file join [file dirname [file normalize [info script]]] .. .. tools common.tcl]
namespace eval tl { variable nbad 0 }
proc tl::workdir {name} {
    set d [file join $::cetaf_root build test $name]
    file delete -force $d
    file mkdir $d
    return $d
}
proc tl::expect {what cond} {
    if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr tl::nbad }
}
proc tl::same {what got want} {
    if {$got eq $want} { puts "ok   $what: $got" } else { puts "FAIL $what: got '$got', want '$want'"; incr tl::nbad }
}
proc tl::done {name} {
    puts "$name: $tl::nbad failure(s)"
    exit [expr {$tl::nbad > 0}]
}
