# tests/foundation/renamed_check.tcl -- every check that left the gate under its old name
# (tests/checks/renamed.tsv) is accounted for: the old name is no check of the gate any more,
# and every successor pattern names at least one check. Reads the gate's lists the way the
# runner does (tools/run_checks.tcl checks::load).
#   tclsh tests/foundation/renamed_check.tcl ?-table tests/checks/renamed.tsv?
# Exit 0: every row holds; 1: a row does not (named); 2: a file cannot be read.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools run_checks.tcl]
set table [file join $root tests checks renamed.tsv]
foreach {k v} $argv { if {$k eq "-table"} { set table $v } else { puts "renamed_check: unknown option '$k'"; exit 2 } }
if {![file readable $table]} { puts "renamed_check: $table missing"; exit 2 }
cd $root
set lists [lsort [concat [glob -nocomplain tests/checks/*.list] [glob -nocomplain tests/checks/*.gen.tcl]]]
if {[catch {checks::load $lists} C]} { puts "renamed_check: the gate's lists: $C"; exit 2 }
set names [lmap c $C {dict get $c name}]
set f [open $table]; set lines [split [read $f] \n]; close $f
set bad {}; set n 0; set hdr 0
foreach l $lines {
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    set c [split $l \t]
    if {!$hdr} {
        if {$c ne {old successors why}} { puts "renamed_check: $table header is '[join $c { }]', want 'old successors why'"; exit 2 }
        set hdr 1; continue
    }
    if {[llength $c] != 3 || [lindex $c 1] eq "" || [lindex $c 2] eq ""} { puts "renamed_check: $table: row '$l' is not old<TAB>successors<TAB>why"; exit 2 }
    lassign $c old succ why
    incr n
    if {$old in $names} { lappend bad "$old is still a check of the gate" }
    foreach s $succ {
        set m [lsearch -all -inline -glob $names $s]
        if {![llength $m]} { lappend bad "$old: successor '$s' names no check of the gate" }
    }
}
if {!$n} { puts "renamed_check: $table holds no row"; exit 2 }
if {[llength $bad]} { puts "renamed_check: FAIL: [join $bad {; }]"; exit 1 }
puts "renamed_check: pass: $n checks that left the gate each have their successors in it ([llength $names] checks)"
