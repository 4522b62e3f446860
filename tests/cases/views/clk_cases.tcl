# tests/cases/views/clk_cases.tcl -- the verdict of benches/rf/clk_check.tcl
# (a Liberty minimum period / pulse width against a trial at it and one below)
# on made-up trial results, every combination of both terms; and the script on
# inputs that are not there (exit 2). No simulation.
# Prints ok/FAIL per case; exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root benches rf clk_check.tcl]
set nfail 0
proc expect {what cond} {
    global nfail
    if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr nfail }
}
# clk_check: at the figure / one tolerance below
foreach {at below nbad what} {1 0 0 "passes at the figure, fails below: agrees"
                               0 0 1 "fails at the figure: too small"
                               1 1 1 "passes below: too large"
                               0 1 2 "fails at it, passes below: both reasons"} {
    set b [ck::judge period 1.500 0.075 $at $below]
    expect "clk_check $what" {[llength $b] == $nbad}
}
expect "clk_check: 'too small' named" {[string match "*too small*" [ck::judge mpwh 0.7 0.02 0 0]]}
expect "clk_check: 'too large' named" {[string match "*too large*" [ck::judge mpwl 0.9 0.045 1 1]]}
# inputs that are not there, or an item it does not know: exit 2
set rc [catch {exec tclsh [file join $root benches rf clk_check.tcl] -params {words 16 bits 16 mux 1 drive 1} -corner ff -what nosuch 2>@1} out]
expect "clk_check with an unknown item: exit 2 ($out)" {$rc && [lindex $::errorCode 2] == 2}
set rc [catch {exec tclsh [file join $root benches rf clk_check.tcl] -params {words 8 bits 8 mux 1 drive 1} -corner ff -what period 2>@1} out]
expect "clk_check of a variant without a Liberty: exit 2 ($out)" {$rc && [lindex $::errorCode 2] == 2}
puts "clk cases: $nfail failure(s)"
exit [expr {$nfail > 0}]
