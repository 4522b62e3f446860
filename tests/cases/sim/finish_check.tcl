# tests/cases/sim/finish_check.tcl -- tools/sim.tcl sim::_finish, the judge of every ngspice
# log, on crafted logs: a clean log passes; a log with any of the messages ngspice prints
# when a run did not do what the deck asks (an error, an abort, a model it could not find,
# a step too small, a missing vector, ...) fails, and so does a non-zero exit status. No
# simulation. Writes build/test/sim_finish/. Prints ok/FAIL per case; exit 1 on any FAIL.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source [file join $root tools sim.tcl]
set dir [file join $root build test sim_finish]
file delete -force $dir; file mkdir $dir
set nfail 0
proc case {what text rc want} {
    global dir nfail
    set log [file join $dir case.log]
    set f [open $log w]; puts $f $text; close $f
    set got [expr {[catch {sim::_finish $dir $log $rc ""} err] ? "fail" : "pass"}]
    if {$got eq $want} { puts "ok   $what: $got" } else { puts "FAIL $what: got $got, want $want ($err)"; incr nfail }
}
set clean "Circuit: * register-file bench\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nbit_errors = 0\nbits_compared = 256"
case "a clean log" $clean 0 pass
case "a clean log, exit status 1" $clean 1 fail
foreach {what line} {
    "ngspice's error line"                {Error: unknown subckt: xdut}
    "an upper-case ERROR:"                {ERROR: the transient could not start}
    "an error line of a device"           {Error on line 12 : m1 d g s b nmos}
    "a fatal error"                       {ERROR ** fatal}
    "an aborted run"                      {run simulation(s) aborted}
    "a model it could not find"           {Unable to find definition of model sg13_lv_nmos}
    "a subcircuit it could not find"      {Could not find include file sg13.lib}
    "a step too small"                    {Timestep too small; time = 1.2e-09, timestep = 1.25e-20: trouble with node "dout0"}
    "a missing vector"                    {Error: no such vector v(dout9)}
    "an interrupted run"                  {simulation interrupted}
    "a run stopped by its count bound"    {1 : condition met: stop  after 5001}
    "a d_cosim library not loaded"        {d_cosim failed to load simulation binary ./libtaf.so}
} {
    case $what "$clean\n$line" 0 fail
}
puts "sim finish: $nfail failure(s)"
exit [expr {$nfail > 0}]
