# tests/cases/sim/supply_check.tcl -- the supply rows' measure (tools/sim.tcl
# sim::supply_ctl, sim::supply_range), the figure of spec rows S1, B1 and R1.
#  1. crafted logs: the least and the greatest value over several logs, in both
#     orders (min and max must not change places); a log without the measure, a
#     value that is not a finite number, a least without its greatest, and no log
#     at all each fail;
#  2. one small ngspice run (one thread): a 1 V source feeding a node through
#     100 ohm, loaded by a 0 / 1 mA current pulse, measured after a DC operating
#     point (no window) and after a transient (from a start time): the node's
#     least value must be 0.9 V (the drop) and its greatest 1.0 V, and a transient
#     measured only before the pulse must give 1.0 V for both.
# Writes build/test/sim_supply/. Prints ok/FAIL per case; exit 1 on any FAIL.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source [file join $root tools sim.tcl]
set dir [file join $root build test sim_supply]
file delete -force $dir; file mkdir $dir
set nfail 0
proc ok {what cond msg} {
    global nfail
    if {$cond} { puts "ok   $what" } else { puts "FAIL $what: $msg"; incr nfail }
}
proc mustfail {what logs} {
    global nfail
    if {[catch {sim::supply_range $logs} err]} { puts "ok   $what: refused ($err)" } else { puts "FAIL $what: gave $err"; incr nfail }
}
set a "x\nsupply_min = 1.19\nsupply_max = 1.20\n"
set b "supply_min = 1.2\nsupply_max = 1.215\n"
foreach {what logs} [list "two logs, the lower least first" [list $a $b] "two logs, the lower least last" [list $b $a]] {
    set r [sim::supply_range $logs]
    ok $what [expr {[lindex $r 0] == 1.19 && [lindex $r 1] == 1.215}] "got $r, want {1.19 1.215}"
}
set r [sim::supply_range [list "supply_min = 1.2\nsupply_max = 1.3\nsupply_min = 1.1\nsupply_max = 1.25\n"]]
ok "one log, two analyses" [expr {[lindex $r 0] == 1.1 && [lindex $r 1] == 1.3}] "got $r, want {1.1 1.3}"
mustfail "a log without the measure" [list $a "bit_errors = 0\n"]
mustfail "no log" {}
mustfail "a value that is not a number" [list "supply_min = garbled\nsupply_max = 1.2\n"]
mustfail "nan" [list "supply_min = nan\nsupply_max = 1.2\n"]
mustfail "inf" [list "supply_min = 1.2\nsupply_max = inf\n"]
mustfail "a least without its greatest" [list "supply_min = 1.2\n"]

# 2. ngspice
file copy -force [sim::spiceinit] [file join $dir .spiceinit]
set deck [file join $dir supply.cir]
set f [open $deck w]
puts $f "* supply measure: 1 V through 100 ohm, a 1 mA pulse from 2 ns to 6 ns
V1 src 0 1.0
R1 src vdd 100
I1 vdd 0 PULSE(0 1m 2n 10p 10p 4n 20n)
.control
op
[join [sim::supply_ctl vdd] \n]
tran 10p 8n
[join [sim::supply_ctl vdd 1e-9] \n]
.endc
.end"
close $f
set log [sim::run $deck]
set r [sim::supply_range [list $log]]
ok "ngspice: a dc point and a transient with a 100 mV drop" \
    [expr {abs([lindex $r 0] - 0.9) < 1e-6 && abs([lindex $r 1] - 1.0) < 1e-6}] "got $r, want {0.9 1.0}"
set f [open $deck w]
puts $f "* supply measure before the pulse only
V1 src 0 1.0
R1 src vdd 100
I1 vdd 0 PULSE(0 1m 2n 10p 10p 4n 20n)
.control
tran 10p 1.9n
[join [sim::supply_ctl vdd 0.5e-9] \n]
.endc
.end"
close $f
set r [sim::supply_range [list [sim::run $deck]]]
ok "ngspice: no drop before the pulse" [expr {abs([lindex $r 0] - 1.0) < 1e-6 && abs([lindex $r 1] - 1.0) < 1e-6}] "got $r, want {1.0 1.0}"
puts "sim supply: $nfail failure(s)"
exit [expr {$nfail > 0}]
