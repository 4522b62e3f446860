# tests/cases/slice/seed_check.tcl -- the slice's Monte Carlo seeds are fixed per corner by
# name (benches/slice/lib.tcl sb::seed): the same seed for a corner whatever the other
# corners of the run or their order, a different seed per corner, and a corner without a
# seed is an error naming it. No simulation.
source [file join [file dirname [file normalize [info script]]] .. .. .. benches slice lib.tcl]
set nbad 0
proc expect {what cond} { global nbad; if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr nbad } }
proc seeds {corners} { lmap c $corners { sb::seed 20261 $c } }
expect "ss alone has the seed of ss in 'tt ss ff'" {[seeds ss] eq [lindex [seeds {tt ss ff}] 1]}
expect "ff alone has the seed of ff in 'ff tt'" {[seeds ff] eq [lindex [seeds {ff tt}] 0]}
expect "'tt ss ff' and 'ff ss tt' give each corner one seed" {[seeds {tt ss ff}] eq [lreverse [seeds {ff ss tt}]]}
expect "every corner its own seed" {[llength [lsort -unique [seeds {tt ss ff sf fs ffh}]]] == 6}
expect "the seeds of the committed figures (tt 20262, ss 20263, ff 20264)" {[seeds {tt ss ff}] eq {20262 20263 20264}}
expect "a corner without a seed: an error naming it" {[catch {sb::seed 20261 xx} e] && [string match "*'xx' has no Monte Carlo seed*" $e]}
puts "slice seeds: $nbad failure(s)"
exit [expr {$nbad > 0}]
