# tests/cases/views/clk_cases.tcl -- the verdict of benches/rf/clk_check.tcl
# (a Liberty minimum period / pulse width against a trial at it and one below)
# on made-up trial results, every combination of both terms; the arc term of the
# trials (benches/rf/timing.tcl tm::arc_judge, tm::arc_figures) at its limit; and the
# script on inputs that are not there (exit 2). No simulation.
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
# The arc term of the minimum-period and pulse-width trials (benches/rf/timing.tcl
# tm::arc_judge): each figure at most 5 % above the Liberty's. Each of the four alone
# just past the limit (+5.1 %) must fail, naming it; all four just inside (+4.9 %) and
# below the reference (-20 %: only the upper side counts in a trial) pass.
set ref [dict create cell_rise 2.0 cell_fall 1.2 rise_transition 0.13 fall_transition 0.2 \
    lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8]
proc arcs {ref f} {
    set M {}
    foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set M $k [expr {[dict get $ref $k] * $f}] }
    return $M
}
expect "arc term: every figure 4.9 % above the reference passes" {[llength [tm::arc_judge [arcs $ref 1.049] $ref]] == 0}
expect "arc term: every figure 20 % below the reference passes (upper side only)" {[llength [tm::arc_judge [arcs $ref 0.8] $ref]] == 0}
foreach k {cell_rise cell_fall rise_transition fall_transition} {
    set M [arcs $ref 1.0]; dict set M $k [expr {[dict get $ref $k] * 1.051}]
    set b [tm::arc_judge $M $ref]
    expect "arc term: $k alone 5.1 % above, the rest equal: fails naming $k ($b)" {[llength $b] == 1 && [string match "$k *" [lindex $b 0]]}
    set M [arcs $ref 1.051]; dict set M $k [expr {[dict get $ref $k] * 1.049}]
    set b [tm::arc_judge $M $ref]
    expect "arc term: $k alone 4.9 % above, the other three 5.1 %: three reasons, none $k" {[llength $b] == 3 && [lsearch -glob $b "$k *"] < 0}
    set r2 $ref; dict unset r2 $k
    expect "arc term: a reference without $k is an error" {[catch {tm::arc_judge [arcs $ref 1.0] $r2}]}
    set r2 $ref; dict set r2 $k 0
    expect "arc term: a reference $k of 0 is an error" {[catch {tm::arc_judge [arcs $ref 1.0] $r2}]}
}
# the arcs of a run (tm::arc_figures): the LATEST clock-to-out and the LARGEST transition
# per direction, on unequal edges in both orders; a direction without an edge is an error
foreach order {0 1} {
    set E [list {2.0e-9 0 5 rise 0.10e-9} {2.3e-9 1 6 rise 0.08e-9} {1.1e-9 0 6 fall 0.25e-9} {1.0e-9 1 5 fall 0.30e-9}]
    if {$order} { set E [lreverse $E] }
    set M [tm::arc_figures $E]
    expect "arc figures (order $order): latest rise 2.3 ns, largest rise transition 0.10 ns ($M)" \
        {abs([dict get $M cell_rise] - 2.3) < 1e-9 && abs([dict get $M rise_transition] - 0.10) < 1e-9 && [dict get $M cell_rise_at] eq "bit 1 word 6"}
    expect "arc figures (order $order): latest fall 1.1 ns, largest fall transition 0.30 ns" \
        {abs([dict get $M cell_fall] - 1.1) < 1e-9 && abs([dict get $M fall_transition] - 0.30) < 1e-9}
}
# a glitch (an edge without a transition, tm::edges partial): its delay counts, its
# transition does not
set M [tm::arc_figures [list {2.0e-9 0 5 rise 0.10e-9} {2.6e-9 1 6 rise {}} {1.0e-9 1 5 fall 0.30e-9}]]
expect "arc figures with a glitch: latest rise 2.6 ns (the glitch), largest rise transition 0.10 ns, 1 glitch ($M)" \
    {abs([dict get $M cell_rise] - 2.6) < 1e-9 && abs([dict get $M rise_transition] - 0.10) < 1e-9 && [dict get $M rise_glitches] == 1}
expect "arc figures without a falling edge: an error" {[catch {tm::arc_figures [list {2.0e-9 0 5 rise 0.1e-9}]}]}
# a trial without a reference cannot judge: an error, not a pass
set tm::arc_ref {}
expect "a minimum-period trial without the arc reference is an error" \
    {[catch {tm::clk_pass {name x bits 1} extracted ff . {} 1e-9 t} e] && [string match "*need the CLK->DOUT reference*" $e]}
# inputs that are not there, or an item it does not know: exit 2
set rc [catch {exec tclsh [file join $root benches rf clk_check.tcl] -params {words 16 bits 16 mux 1 drive 1} -corner ff -what nosuch 2>@1} out]
expect "clk_check with an unknown item: exit 2 ($out)" {$rc && [lindex $::errorCode 2] == 2}
set rc [catch {exec tclsh [file join $root benches rf clk_check.tcl] -params {words 8 bits 8 mux 1 drive 1} -corner ff -what period 2>@1} out]
expect "clk_check of a variant without a Liberty: exit 2 ($out)" {$rc && [lindex $::errorCode 2] == 2}
puts "clk cases: $nfail failure(s)"
exit [expr {$nfail > 0}]
