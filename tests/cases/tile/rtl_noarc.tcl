# tests/cases/tile/rtl_noarc.tcl -- the tile's RTL check cannot run without the clock-to-out
# it reads from the macros' Liberty: a copy of channel B's slow Liberty (views/rf32x8m2/
# rf32x8m2_slow_1p08V_125C.lib) with the timing group of its CLK->DOUT arc (timing_type
# rising_edge) taken out, written to build/tile/rtl_noarc/, is given to tile/rtl_check.tcl
# (-libs) beside channel A's committed one. The check must fail with
# "tile-rtl FAIL liberty: rf32x8m2: ... no CLK->DOUT arc ..." before any bench runs.
#   tclsh tests/cases/tile/rtl_noarc.tcl
# Prints the check's output and exits with its exit status (the gate line expects a failure).
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
set d [file join $root build tile rtl_noarc]
file delete -force $d
file mkdir $d
set src [file join $root views rf32x8m2 rf32x8m2_slow_1p08V_125C.lib]
set f [open $src]; set t [read $f]; close $f
# the timing group that holds "timing_type : rising_edge": from its 'timing ()' to its brace
set k [string first "timing_type : rising_edge" $t]
if {$k < 0} { puts "rtl_noarc: $src has no rising_edge arc to take out"; exit 2 }
set a [string last "timing ()" $t $k]
set depth 0; set e -1
for {set i [string first "\{" $t $a]} {$i < [string length $t]} {incr i} {
    set c [string index $t $i]
    if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} { set e $i; break } }
}
if {$a < 0 || $e < 0} { puts "rtl_noarc: the rising_edge arc of $src is not in a closed timing group"; exit 2 }
set t [string replace $t $a $e "/* the CLK->DOUT timing group taken out (tests/cases/tile/rtl_noarc.tcl) */"]
if {[string first "rising_edge" $t] >= 0} { puts "rtl_noarc: a rising_edge arc is left in the copy"; exit 2 }
set lib [file join $d rf32x8m2_slow_noarc.lib]
set f [open $lib w]; puts -nonewline $f $t; close $f
set rc [catch {exec tclsh [file join $root tile rtl_check.tcl] -name "rf16x16 rf32x8m2" \
    -libs [list [file join $root views rf16x16 rf16x16_slow_1p08V_125C.lib] $lib] 2>@1} out]
regsub {\n?child process exited abnormally$} $out {} out
puts $out
if {$rc} { exit 1 }
exit 0
