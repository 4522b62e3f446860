# tests/cases/sim/threads_check.tcl -- one ngspice thread in every run (tools/sim.tcl sim::run):
# a tiny deck run with SIM_THREADS=4 in the environment (a variable that once raised the
# thread count) must still print num_threads = 1. Writes build/test/sim_threads/.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source [file join $root tools sim.tcl]
set dir [file join $root build test sim_threads]
file delete -force $dir; file mkdir $dir
set f [open [file join $dir t.cir] w]
puts $f "* one-thread check\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho threads = \$num_threads\nquit\n.endc\n.end"
close $f
set ::env(SIM_THREADS) 4
set log [sim::run [file join $dir t.cir]]
set n [sim::value $log threads]
if {$n != 1} { puts "sim threads: FAIL: the run had num_threads = $n with SIM_THREADS=4 (one thread per run)"; exit 1 }
puts "sim threads: one thread with SIM_THREADS=4 in the environment"
