# tests/cases/views/period_arc_cases.tcl -- the parts of benches/rf/period_arc_check.tcl
# that need no simulation, on made-up inputs: the worst-value rule (the LARGEST delay
# and transition, on unequal inputs in both orders: a rule that took the smallest
# fails), the judgement of a record against Liberty figures (each term on its own),
# the Liberty reader on copies without a figure, and the script on inputs that are
# not there (exit 2). Copies under build/views/period_arc_cases.
# Prints ok/FAIL per case; exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root benches rf period_arc_check.tcl]
set nfail 0
proc expect {what cond} {
    global nfail
    if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr nfail }
}
# the worst-value rule, both orders
foreach l {{1.2 2.5} {2.5 1.2}} {
    expect "pa::worst {$l} = 2.5 (the largest)" {[pa::worst $l] == 2.5}
    set E [lmap d $l {list [expr {$d * 1e-9}] 0 0 rise 1e-10}]
    expect "rw::latest_edge of edges at {$l} ns = 2.5 ns (the latest)" {abs([lindex [rw::latest_edge $E rise] 0] - 2.5e-9) < 1e-15}
}
expect "pa::worst of nothing is an error" {[catch {pa::worst {}}]}
expect "rw::latest_edge of another direction only: no figure" {[lindex [rw::latest_edge {{1e-9 0 0 fall 1e-10}} rise] 0] eq ""}
# pa::figures takes, per direction, the latest edge and the largest transition on their own
set E {{1.0e-9 0 1 rise 0.30e-9} {1.1e-9 1 1 rise 0.10e-9} {0.9e-9 2 2 fall 0.20e-9} {0.8e-9 3 2 fall 0.25e-9}}
set r [dict create bit_errors 0 reads 2 clk_to_out_rise_ns 1.1 clk_to_out_fall_ns 0.9]
set F [pa::figures $r $E]
expect "figures: cell_rise 1.1 (bit 1), rise_transition 0.30 (bit 0's)" {[dict get $F cell_rise] == 1.1 && [dict get $F rise_transition] == 0.3}
expect "figures: cell_fall 0.9, fall_transition 0.25" {[dict get $F cell_fall] == 0.9 && [dict get $F fall_transition] == 0.25}
expect "figures: no falling edge is an error" {[catch {pa::figures $r [lrange $E 0 1]}]}
expect "figures: rw::simulate's latest edge different is an error" {[catch {pa::figures [dict replace $r clk_to_out_rise_ns 1.0] $E}]}
# the judgement: a record and Liberty figures that agree, then one term off at a time
set want [dict create slew 0.03 load 0.01 lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8 period 3.0 \
    cell_rise 2.0 cell_fall 1.0 rise_transition 0.2 fall_transition 0.3]
set M [dict create corner ss period_ns 3.0 slew 0.03 load 0.01 lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8 \
    bit_errors 0 reads 40 edges 100 cell_rise 2.0 cell_rise_at "bit 0 word 1" cell_fall 1.0 cell_fall_at "bit 1 word 2" \
    rise_transition 0.2 fall_transition 0.3]
set r2 {<= 2.5}
expect "judge: agreeing record" {[llength [pa::judge $M $want $r2]] == 0}
expect "judge: bit errors at the period: 'too small'" {[string match "*fails at the Liberty's minimum period*too small*" [join [pa::judge [dict replace $M bit_errors 3] $want $r2]]]}
expect "judge: rising clock-to-out 2.51 > 2.5: R2" {[string match "R2: the latest rise*" [join [pa::judge [dict merge $M {cell_rise 2.51}] [dict merge $want {cell_rise 2.51}] $r2] ";"]]}
expect "judge: falling clock-to-out 2.51 > 2.5: R2" {[string match "R2: the latest fall*" [join [pa::judge [dict merge $M {cell_fall 2.51}] [dict merge $want {cell_fall 2.51}] $r2] ";"]]}
expect "judge: clock-to-out at 2.5 meets R2" {[llength [pa::judge [dict merge $M {cell_rise 2.5}] [dict merge $want {cell_rise 2.5}] $r2]] == 0}
foreach k {cell_rise cell_fall rise_transition fall_transition} {
    set m [dict get $M $k]
    foreach {f ok} {1.051 0 0.949 0 1.049 1 0.951 1} {
        set b [pa::judge $M [dict replace $want $k [expr {$f * $m}]] $r2]
        expect "judge: Liberty $k x $f: [expr {$ok ? "agrees" : "differs"}]" {$ok ? [llength $b] == 0 : [llength $b] == 1 && [string match "$k: *" [lindex $b 0]]}
    }
}
expect "judge: a record of another minimum period is an error" {[catch {pa::judge [dict replace $M period_ns 3.1] $want $r2}]}
expect "judge: a record of other slew thresholds is an error" {[catch {pa::judge [dict replace $M upper_rise 0.9] $want $r2}]}
# the Liberty reader: the committed rf16x16 ss view, then copies without a figure
set n rf16x16
set lib [file join $root views $n [lv::file_name $n ss]]
set F [pa::lib_figures $lib $n 0.03 0.01]
expect "lib_figures of the committed $n ss view: period [dict get $F period], cell_rise [dict get $F cell_rise]" {[dict get $F period] > 0 && [dict get $F cell_rise] > 0}
expect "lib_figures outside the CLK slew axis is an error" {[catch {pa::lib_figures $lib $n 0.6 0.01}]}
# between two grid points: the mean of the neighbours on the slew axis (0.03, 0.06 -> 0.045)
set L [lib::parse $lib]
set tab [lib::table [lib::group [lib::timing [lib::group [lib::group $L cell $n] bus DOUT] CLK rising_edge] cell_rise]]
set mid [expr {([lindex $tab 2 1 2] + [lindex $tab 2 2 2]) / 2.0}]
expect "lib_figures at CLK slew 0.045 (between grid points) interpolates: [dict get [pa::lib_figures $lib $n 0.045 0.01] cell_rise] = $mid" \
    {abs([dict get [pa::lib_figures $lib $n 0.045 0.01] cell_rise] - $mid) < 1e-9}
set d [file join $root build views period_arc_cases]; file mkdir $d
set f [open $lib]; set txt [read $f]; close $f
foreach {what from to} {
    "no slew_upper_threshold_pct_rise"  "slew_upper_threshold_pct_rise : 80;" ""
    "no minimum_period"                 "timing_type : minimum_period;" "timing_type : minimum_period_x;"
    "no fall_transition table"          "fall_transition (" "fall_transition_x ("
} {
    set c [file join $d copy.lib]
    set h [open $c w]; puts -nonewline $h [string map [list $from $to] $txt]; close $h
    expect "lib_figures on a copy with $what is an error ([catch {pa::lib_figures $c $n 0.03 0.01} e]: $e)" {[catch {pa::lib_figures $c $n 0.03 0.01}]}
}
# the script on inputs that are not there: exit 2
set sc [file join $root benches rf period_arc_check.tcl]
set rc [catch {exec tclsh $sc -params {words 8 bits 8 mux 1 drive 1} 2>@1} out]
expect "a variant without a Liberty: exit 2 ($out)" {$rc && [lindex $::errorCode 2] == 2}
set rc [catch {exec tclsh $sc -record [file join $d nosuch.tsv] -lib $lib 2>@1} out]
expect "a record that is not there: exit 2 ($out)" {$rc && [lindex $::errorCode 2] == 2}
puts "period_arc cases: $nfail failure(s)"
exit [expr {$nfail > 0}]
