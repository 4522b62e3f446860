# tests/cases/sim/bound_check.tcl -- the count bound of every ngspice run (tools/sim.tcl:
# sim::run ?-steps N?, sim::steps, sim::_finish), at its edges, on two small decks (an RC
# transient with pulse edges, a DC sweep): the run with the bound sim::steps computes
# passes; with -steps P, P the points the analysis saved, it passes; with -steps P-1 it
# fails with the bound's message (never a pass). Also refused: a deck whose bound cannot
# be computed (tstart not 0, a value that is a variable, no analysis, no .control block)
# and a limit in seconds (-timeout). Writes build/test/sim_bound/. Prints ok/FAIL per
# case; exit 1 on any FAIL.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source [file join $root tools sim.tcl]
set dir [file join $root build test sim_bound]
file delete -force $dir; file mkdir $dir
set nfail 0
proc ok {what} { puts "ok   $what" }
proc bad {what} { global nfail; puts "FAIL $what"; incr nfail }
proc deck {name text} {
    set p [file join $::dir $name.cir]
    set f [open $p w]; puts $f $text; close $f
    return $p
}
# the points the run's analysis saved (ngspice's "No. of Data Rows")
proc rows {log} {
    set n [regexp -all -inline {No\. of Data Rows : (\d+)} $log]
    if {[llength $n] != 2} { error "no single 'No. of Data Rows' line in the log" }
    return [lindex $n 1]
}
# run deck with args; want pass or bound (stopped by the count bound)
proc expect {what want deck args} {
    set rc [catch {sim::run $deck {*}$args} out]
    if {$want eq "pass"} {
        if {$rc} { bad "$what: want a pass, got: $out" } else { ok "$what: passes" }
        return $out
    }
    if {!$rc} { bad "$what: want a failure at the count bound, got a pass"; return "" }
    if {![string match "*stopped by its count bound*" $out]} { bad "$what: failed, but not at the bound: $out"; return "" }
    ok "$what: fails: $out"
    return ""
}
proc refused {what pattern deck args} {
    if {![catch {sim::run $deck {*}$args} out]} { bad "$what: ran, want it refused"; return }
    if {![string match $pattern $out]} { bad "$what: refused, but not as '$pattern': $out"; return }
    ok "$what: refused: $out"
}
set rc_body "* RC with pulse edges\nV1 in 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)\nR1 in out 1k\nC1 out 0 1p\n"
# 1. a transient: the computed bound, then -steps at the points it saved
set tr [deck tran "$rc_body.control\ntran 10p 20n 0 100p\nmeas tran vo find v(out) at=15n\necho vo = \$&vo\nquit\n.endc\n.end"]
set n0 [sim::steps [read [set f [open $tr]]]]; close $f
set log [expect "transient, computed bound $n0" pass $tr]
if {$log ne ""} {
    set P [rows $log]
    set vo [sim::value $log vo]
    puts "     the transient saved $P points (fewest possible [expr {int(ceil(20e-9 / 100e-12)) + 1}]), v(out) at 15 ns = $vo"
    set log2 [expect "transient, -steps $P (the points it saved)" pass $tr -steps $P]
    if {$log2 ne "" && [sim::value $log2 vo] ne $vo} { bad "transient: v(out) [sim::value $log2 vo] with -steps $P, $vo with the computed bound" }
    expect "transient, -steps [expr {$P - 1}] (one point short)" bound $tr -steps [expr {$P - 1}]
}
# 2. a DC sweep: its bound is its points, exactly
set dc [deck dc "* divider\nV1 in 0 0\nR1 in out 1k\nR2 out 0 1k\n.control\ndc V1 0 1.2 0.002\nquit\n.endc\n.end"]
set f [open $dc]; set nd [sim::steps [read $f]]; close $f
if {$nd != 601} { bad "dc 0 to 1.2 by 0.002: sim::steps gives $nd, want 601" } else { ok "dc 0 to 1.2 by 0.002: sim::steps gives 601" }
set log [expect "dc sweep, computed bound $nd" pass $dc]
if {$log ne "" && [rows $log] != $nd} { bad "dc sweep saved [rows $log] points, its bound is $nd" }
expect "dc sweep, -steps [expr {$nd - 1}] (one point short)" bound $dc -steps [expr {$nd - 1}]
# 3. refused before ngspice runs
refused "a limit in seconds (-timeout 10)" "*unknown option '-timeout'*" $tr -timeout 10
refused "-steps 0" "*-steps '0' is not a count*" $tr -steps 0
set ts [deck tstart "$rc_body.control\ntran 10p 20n 5n 100p\nquit\n.endc\n.end"]
refused "tstart not 0" "*tstart is not 0*" $ts
refused "tstart not 0, with -steps" "*tstart '5n' (not 0)*" $ts -steps 1000
refused "a value that is a variable" "*cannot bound*not a number*" [deck var "$rc_body.control\nlet t = 20n\ntran 10p \$&t\nquit\n.endc\n.end"]
refused "no analysis" "*no analysis*" [deck none "$rc_body.control\necho nothing\nquit\n.endc\n.end"]
refused "an analysis with no bound (ac)" "*no count bound for a 'ac' analysis*" [deck ac "$rc_body.control\nac dec 10 1k 1g\nquit\n.endc\n.end"]
refused "no .control block" "*no .control block*" [deck noctl "$rc_body.tran 10p 20n\n.end"]
# 4. the judge: a log in which the bound was met at the last point (the analysis ended
#    complete, ngspice did not interrupt it) is still refused
set lg [file join $dir met.log]
set f [open $lg w]; puts $f "Circuit: * x\n1 : condition met: stop  after 238\nNo. of Data Rows : 238\nvo = 0.5"; close $f
if {[catch {sim::_finish $dir $lg 0 ""} err] && [string match "*stopped by its count bound*bound of 237 saved points*" $err]} {
    ok "a log whose last point met the bound: refused: $err"
} else { bad "a log whose last point met the bound: not refused as the bound ($err)" }
puts "sim bound: $nfail failure(s)"
exit [expr {$nfail > 0}]
