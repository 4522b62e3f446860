# tests/cases/views/clk_fast_cases.tcl -- the verdicts of benches/rf/clk_check.tcl
# (a Liberty minimum period / pulse width against a trial at it and one below)
# and benches/rf/fast_check.tcl (the fast session's verdicts against whole
# transients) on made-up trial results, every combination of each term; and
# both scripts on inputs that are not there (exit 2). No simulation.
# Prints ok/FAIL per case; exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root benches rf clk_check.tcl]
source [file join $root benches rf fast_check.tcl]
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
# fast_check: whole verdicts {hi pass, lo fail}; the fast ones in every combination
set M [dict create trial_hi {0.1200 1} trial_lo {0.0800 0}]
foreach {got nbad what} {{1 0} 0 "same verdicts, bracketing: agrees"
                         {0 0} 2 "hi differs (and no bracket)"
                         {1 1} 2 "lo differs (and no bracket)"
                         {0 1} 2 "both differ"} {
    set b [fk::judge $M $got]
    expect "fast_check $what" {[llength $b] == $nbad}
}
set M2 [dict create trial_hi {0.1200 1} trial_lo {0.0800 1}]
expect "fast_check: whole trials that do not bracket (both pass) fail even when the fast agrees" {[llength [fk::judge $M2 {1 1}]] == 1}
# inputs that are not there: exit 2
set rc [catch {exec tclsh [file join $root benches rf fast_check.tcl] -params {words 16 bits 16 mux 1 drive 1} -corner ff -test nosuch 2>@1} out]
expect "fast_check without the whole trials' file: exit 2 ($out)" {$rc && [lindex $::errorCode 2] == 2}
set rc [catch {exec tclsh [file join $root benches rf clk_check.tcl] -params {words 16 bits 16 mux 1 drive 1} -corner ff -what nosuch 2>@1} out]
expect "clk_check with an unknown item: exit 2 ($out)" {$rc && [lindex $::errorCode 2] == 2}
set rc [catch {exec tclsh [file join $root benches rf clk_check.tcl] -params {words 8 bits 8 mux 1 drive 1} -corner ff -what period 2>@1} out]
expect "clk_check of a variant without a Liberty: exit 2 ($out)" {$rc && [lindex $::errorCode 2] == 2}
puts "clk/fast cases: $nfail failure(s)"
exit [expr {$nfail > 0}]
