# tests/cases/views/cap_edges.tcl -- the pin-capacitance comparison
# (benches/rf/cap_check.tcl) at its limits, on copies of a variant's committed
# Liberty judged against the gate's own record (no simulation): CLK's
# rise_capacitance set to the record's figure times
#   1.051 and 0.949 (just past the 5 % allowed)  -> the check must fail, naming CLK,
#   1.049 and 0.951 (just inside)                -> it must pass (DIN[0] unchanged);
# and DIN[0]'s fall_capacitance x 1.051 alone -> it must fail, naming DIN[0];
# a record that is not there -> it must fail.
#
#   tclsh tests/cases/views/cap_edges.tcl -params {..} ?-corner tt?
# One line per case; exit 0 when every case went as it must, 1 otherwise.
source [file join [file dirname [file normalize [info script]]] .. .. .. benches rf cap_check.tcl]
set o [param::merge {-params {} -corner tt} $argv]
set p [rf::params {*}[dict get $o -params]]
set n [dict get $p name]; set c [dict get $o -corner]
set lib [file join $::cetaf_root views $n [lv::file_name $n $c]]
set rec [file join [rfb::builddir $p] cap_check $c.tsv]
set dir [file join $::cetaf_root build views $n cap_edges]
file mkdir $dir
if {[catch {capc::read_record $rec} R]} { puts "cap_edges: $R"; exit 1 }
set f [open $lib]; set txt [read $f]; close $f
set bad 0
proc case {name want line args} {
    global bad
    set rc [catch {exec tclsh [file join $::cetaf_root benches rf cap_check.tcl] {*}$args 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    set got [expr {$rc ? "fail" : "pass"}]
    set ok [expr {$got eq $want && ($want eq "pass" || [regexp -line -- $line $out])}]
    if {!$ok} { set bad 1 }
    puts [format "%-4s %-14s must %s (%s): %s" [expr {$ok ? "ok" : "BAD"}] $name $want $got [lindex [split $out \n] end]]
}
# the copy with one attribute of one pin's group set to v
proc setcap {txt pin attr v} {
    set lines [split $txt \n]
    set g [lsearch -regexp $lines "^\\s*pin \\([string map {\[ \\\[ \] \\\]} $pin]\\) \\\{"]
    if {$g < 0} { error "no pin $pin" }
    set a [lsearch -start $g -regexp $lines "^\\s*$attr\\s*:"]
    if {$a < 0} { error "no $attr of $pin" }
    lset lines $a [regsub {:\s*[-0-9.eE+]+\s*;} [lindex $lines $a] ": $v;"]
    return [join $lines \n]
}
set args0 [list -params [dict get $o -params] -corner $c -record $rec]
foreach {name fac want} {clk_high_past 1.051 fail clk_high_inside 1.049 pass clk_low_past 0.949 fail clk_low_inside 0.951 pass} {
    set cp [file join $dir $name.lib]
    set h [open $cp w]; puts -nonewline $h [setcap $txt CLK rise_capacitance [format %.6f [expr {[dict get $R rise/CLK] * $fac}]]]; close $h
    case $name $want {^cap_check: \S+ differs from the measurement: CLK rise_capacitance } {*}$args0 -lib $cp
}
set cp [file join $dir din0_fall_past.lib]
set h [open $cp w]; puts -nonewline $h [setcap $txt {DIN[0]} fall_capacitance [format %.6f [expr {[dict get $R {fall/DIN[0]}] * 1.051}]]]; close $h
case din0_fall_past fail {^cap_check: \S+ differs from the measurement: DIN\[0\] fall_capacitance } {*}$args0 -lib $cp
case no_record fail {record \S+ missing} -params [dict get $o -params] -corner $c -record [file join $dir absent.tsv]
if {$bad} { puts "cap_edges $n $c: FAIL"; exit 1 }
puts "cap_edges $n $c: pass"
