# tests/cases/views/leak_edges.tcl -- the leakage comparison (benches/rf/leak_check.tcl)
# at its limits: copies of a variant's committed Liberty (corner -corner) whose
# cell_leakage_power is the gate's own pattern-run figure times
#   1.101 and 0.899 (10.1 % off: just past the 10 % allowed) -> the check must fail,
#   1.099 and 0.901 (9.9 % off: just inside)                   -> it must pass;
# and the check with the pattern run's results missing, or a Liberty without its
# cell_leakage_power: it must fail (cannot judge).
#
#   tclsh tests/cases/views/leak_edges.tcl -params {..} ?-corner tt?
# One line per case; exit 0 when every case went as it must, 1 otherwise.
source [file join [file dirname [file normalize [info script]]] .. .. .. benches rf leak_check.tcl]
set o [param::merge {-params {} -corner tt} $argv]
set p [rf::params {*}[dict get $o -params]]
set n [dict get $p name]; set c [dict get $o -corner]
set lib [file join $::cetaf_root views $n [lv::file_name $n $c]]
set res [file join [rfb::builddir $p] readwrite_extracted $c results.tsv]
set dir [file join $::cetaf_root build views $n leak_edges]
file mkdir $dir
if {[catch {lkg::run_leak $res $c} run]} { puts "leak_edges: $run"; exit 1 }
set f [open $lib]; set txt [read $f]; close $f
set bad 0
# one case: the check's result must be 'want' (pass|fail); a failure must print 'line' (a regexp)
proc case {name want line args} {
    global bad
    set rc [catch {exec tclsh [file join $::cetaf_root benches rf leak_check.tcl] {*}$args 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    set got [expr {$rc ? "fail" : "pass"}]
    set ok [expr {$got eq $want && ($want eq "pass" || [regexp -line -- $line $out])}]
    if {!$ok} { set bad 1 }
    puts [format "%-4s %-12s must %s (%s): %s" [expr {$ok ? "ok" : "BAD"}] $name $want $got [lindex [split $out \n] end]]
}
set differs {^leak_check: \S+ differs from the measurement: cell_leakage_power }
foreach {name fac want} {high_past 1.101 fail high_inside 1.099 pass low_past 0.899 fail low_inside 0.901 pass} {
    set v [format %.6f [expr {$run * $fac}]]
    set t [regsub -line {^(\s*cell_leakage_power\s*:\s*)[-0-9.eE+]+(\s*;)} $txt "\\1$v\\2"]
    if {$t eq $txt} { puts "leak_edges: no cell_leakage_power to change in $lib"; exit 1 }
    set cp [file join $dir $name.lib]
    set h [open $cp w]; puts -nonewline $h $t; close $h
    case $name $want $differs -params [dict get $o -params] -corner $c -lib $cp
}
set cp [file join $dir no_leakage.lib]
set h [open $cp w]; puts -nonewline $h [regsub -all -line {^\s*cell_leakage_power\s*:.*$} $txt ""]; close $h
case no_leakage fail {0 cell_leakage_power entries, want 1} -params [dict get $o -params] -corner $c -lib $cp
case no_results fail {absent_results.tsv missing} -params [dict get $o -params] -corner $c -results [file join $dir absent_results.tsv]
if {$bad} { puts "leak_edges $n $c: FAIL"; exit 1 }
puts "leak_edges $n $c: pass"
