# tests/cases/views/lib_judge_cases.tcl -- the judgement of benches/rf/lib_check.tcl
# on made-up inputs, no simulation: lk::judge_trials (a constraint figure
# against recorded trials: agrees, too small, too large, both, and trials that
# cannot decide a side), lk::judge on made-up measurement records against the
# committed rf16x16 typical Liberty (agrees, 6 % off, a record that lacks a
# figure, a CLK slew off the grid), and lk::check_record on a record that is
# not there. Prints ok/FAIL per case; exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root benches rf lib_check.tcl]
set nfail 0
proc expect {what cond} {
    global nfail
    if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr nfail }
}
proc has {bad pat} { return [expr {[llength [lsearch -all -glob $bad $pat]] > 0}] }
# lk::judge_trials v tol trials
set b [lk::judge_trials 0.06 0.02 {{0.0800 1} {0.0400 0}}]
expect "trials at v + tol pass, at v - tol fail: agrees ($b)" {[llength $b] == 0}
set b [lk::judge_trials 1.0 0.05 {{1.0500 1} {0.9500 0}}]
expect "the same at v = 1.0, tol 0.05 (four decimals): agrees ($b)" {[llength $b] == 0}
set b [lk::judge_trials 0.06 0.02 {{0.0800 0} {0.0400 0}}]
expect "the trial at v + tol fails: too small ($b)" {[llength $b] == 1 && [has $b "*fails: the figure is too small"]}
set b [lk::judge_trials 0.06 0.02 {{0.0800 1} {0.0400 1}}]
expect "the trial at v - tol passes: too large ($b)" {[llength $b] == 1 && [has $b "*passes: the figure is too large"]}
set b [lk::judge_trials 0.06 0.02 {{0.0800 0} {0.0400 1}}]
expect "both trials wrong way round: both reasons ($b)" {[has $b "*too small"] && [has $b "*too large"]}
set b [lk::judge_trials 0.14 0.02 {{0.0800 1} {0.0400 0}}]
expect "figure moved up by 4 tol: the passing trial lies below v - tol: too large ($b)" {[llength $b] == 1 && [has $b "*a trial at 0.0800 ns*too large"]}
set b [lk::judge_trials -0.02 0.02 {{0.0800 1} {0.0400 0}}]
expect "figure moved down by 4 tol: the failing trial lies above v + tol: too small ($b)" {[llength $b] == 1 && [has $b "*a trial at 0.0400 ns*too small"]}
set b [lk::judge_trials 0.07 0.02 {{0.0800 1} {0.0400 0}}]
expect "figure moved by 0.5 tol: no trial at or above v - tol failed: cannot judge ($b)" {[llength $b] == 1 && [has $b "*cannot judge*"]}
set b [lk::judge_trials 0.05 0.02 {{0.0800 1} {0.0400 0}}]
expect "figure moved by -0.5 tol: no trial at or below v + tol passed: cannot judge ($b)" {[llength $b] == 1 && [has $b "*cannot judge*"]}
set b [lk::judge_trials 0.06 0.02 {}]
expect "no trials: cannot judge either side ($b)" {[llength $b] == 2}
# lk::judge on made-up records against the committed typical Liberty of rf16x16
set lib [file join $root views rf16x16 rf16x16_typ_1p20V_27C.lib]
set w [lk::lib_point $lib rf16x16 none 1 2]
set M [dict create name rf16x16 corner tt cq readwrite test none slew 0.03 load 0.01 \
    cell_rise [dict get $w cell_rise] cell_fall [dict get $w cell_fall]]
set b [lk::judge $M $lib]
expect "a record equal to the Liberty: agrees ($b)" {[llength $b] == 0}
set b [lk::judge [dict replace $M cell_rise [expr {[dict get $w cell_rise] / 1.06}]] $lib]
expect "cell_rise 6 % below the Liberty: differs ($b)" {[llength $b] == 1 && [has $b "cell_rise: *differs from the measurement*"]}
set b [lk::judge [dict replace $M cell_fall [expr {[dict get $w cell_fall] / 0.96}]] $lib]
expect "cell_fall 4 % above the Liberty: agrees ($b)" {[llength $b] == 0}
expect "a record without cell_fall: an error" {[catch {lk::judge [dict remove $M cell_fall] $lib}]}
expect "a record whose CLK slew is no grid point: an error" {[catch {lk::judge [dict replace $M slew 0.031] $lib}]}
expect "a record of a test without its trials: an error" {[catch {lk::judge [dict replace $M test dh] $lib}]}
expect "a record against a Liberty that is not there: an error" {[catch {lk::judge $M [file join $root build nosuch.lib]}]}
expect "a record file that is not there: an error" {[catch {lk::check_record [file join $root build nosuch.tsv] $lib}]}
puts "lib judge cases: $nfail failure(s)"
exit [expr {$nfail > 0}]
