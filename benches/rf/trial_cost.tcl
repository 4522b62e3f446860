# benches/rf/trial_cost.tcl -- what one setup/hold trial of the Liberty
# characterisation costs, and how far shorter trials and a smaller netlist
# could take it (the bound behind unmet row U32). A measurement, not a
# characterisation method: its 'crit' netlist is the extracted netlist with
# the cells of all rows but two left out by this script, which no signed-off
# figure may use.
#
#   tclsh benches/rf/trial_cost.tcl ?-params {..}? ?-corner ff? ?-test ws? ?-t 0.1e-9?
#
# Five ngspice runs, started together (one thread each), of the trial of
# benches/rf/timing.tcl (tm::trial) at CLK slew 0.01 ns (lc::slews):
#   whole       the trial as the characterisation runs it (power-up, every cycle, tail)
#   short       power-up, the cycle before the test cycle and the test cycle, cut
#               0.98 T after the test edge (the shortest trial that still simulates
#               how the block got into its state; the earlier cycles replaced by
#               preset words, the read-back by judging at the cell)
#   crit        'short' on the extracted netlist without the cells of all but the
#               first two rows (a lower bound on a critical-path netlist: the real one
#               keeps the bit-line loads)
#   parse, parse_crit   the same decks stopped after 1 ps: reading and expanding the
#               netlist, the cost that one ngspice process per bisection pays once
# CPU of each (bash 'times': user + system of the ngspice child) -> the ratios,
# written to build/rf/<name>/trial_cost/<corner>.tsv and printed.
source [file join [file dirname [file normalize [info script]]] liberty.tcl]
namespace eval tcost {}

proc tcost::cpu {path} {
    if {![file exists $path]} { error "$path missing: the run did not end" }
    set f [open $path]; set l [split [string trim [read $f]] \n]; close $f
    set s 0.0
    foreach x [lindex $l 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $x -> m sec]} { error "$path: cannot read '$x'" }
        set s [expr {$s + 60 * $m + $sec}]
    }
    return $s
}

proc tcost::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corner ff -test ws -t 0.1e-9]]
    set p [rf::params {*}[dict get $o -params]]
    set c [dict get $o -corner]; set what [dict get $o -test]; set t [dict get $o -t]
    if {$what ni {ws wh ds dh rs rh}} { error "option '-test' = '$what' not allowed (one of: ws wh ds dh rs rh)" }
    if {![string is double -strict $t] || $t < -0.5e-9 || $t > 0.5e-9} { error "option '-t' = '$t' not allowed (-0.5e-9 .. 0.5e-9 s)" }
    set T [dict get $rw::period $c]
    set base [file join [rfb::builddir $p] trial_cost $c]
    file delete -force $base
    set rfb::deck_override [dict create -trclk [lc::ramp 0.01] -tr $lc::data_tr]
    set src [lindex [rfb::dut extracted $p $base] 0]
    set n [dict get $p name]
    set bits [dict get $p bits]
    set info {}
    foreach run {whole short crit parse parse_crit} {
        set dir [file join $base $run]; file mkdir $dir
        lassign [tm::trial $what $p $t $T] cyc when
        set cyc [tm::subst $cyc $p]
        set so [dict create -corner $c -period $T -setup 0.45 -tr $lc::data_tr -cl 10e-15 -tail 0.5e-9 \
            -step 20e-12 -tmax 40e-12 -when $when]
        if {$run ne "whole"} {
            # the test cycle: the first with a change of its own (-t before its edge) or the one
            # before the first change made after an edge (hold tests); the cycle before it kept
            set k [lindex [dict get $when [lindex [dict keys $when] 0]] 0]
            set kt [expr {$what in {wh dh rh} ? $k - 1 : $k}]
            set keep [lrange $cyc [expr {$kt - 1}] $k]
            set sg [lindex [dict keys $when] 0]
            set when [dict create $sg [list [expr {$k - $kt + 1}] [lindex [dict get $when $sg] 1]]]
            set cyc $keep
            dict set so -when $when
            # end 0.98 T after the test edge
            dict set so -tail [expr {-(([llength $cyc] - 2) * $T) - 0.02 * $T}]
        }
        set dut [list [file join $dir $n.spice] $n [lindex [rfb::dut extracted $p $base] 2]]
        lassign [rfb::deck $p $dut $cyc $so ""] deck
        if {[string match parse* $run]} { regsub {tran (\S+) (\S+) 0} $deck {tran \1 1e-12 0} deck }
        if {[string match *crit $run]} {
            # measurement only: the cells of every row but the first two left out; their
            # floating nets tied off by ngspice's rshunt
            regsub {\.options klu} $deck {.options klu rshunt=1e12} deck
            set f [open $src]; set txt [string map {"\n+" " "} [read $f]]; close $f
            set out {}; set drop 0
            foreach l [split $txt \n] {
                if {[regexp "^X[rf::cell_master [dict get $p name] 0]_(\\d+) " $l -> i] && $i >= 2 * [dict get $p cols]} { incr drop; continue }
                lappend out $l
            }
            set f [open [file join $dir $n.spice] w]; puts $f [join $out \n]; close $f
            dict set info cells_left_out $drop
        } else {
            file copy -force $src $dir
        }
        set f [open [file join $dir t.cir] w]; puts $f $deck; close $f
        # the copy ngspice runs: the build's .spiceinit, one thread, the count bound (tools/sim.tcl)
        sim::prepare [file join $dir t.cir]
        regexp {tran \S+ (\S+)} $deck -> tend
        dict set info $run [list [llength $cyc] $tend]
    }
    # all five at once, each timed by its own shell (bash 'times' in a subshell: the
    # ngspice child's CPU); one bash waits for all of them: no limit in seconds, each
    # run is limited by count (sim::prepare)
    set sh ""
    foreach run {whole short crit parse parse_crit} {
        set dir [file join $base $run]
        append sh "(cd '$dir' && ngspice -b t.run.cir > t.log 2>&1; echo \$? > t.rc; times > t.cpu) & "
    }
    exec bash -c "${sh}wait"
    set rows {}
    foreach run {whole short crit parse parse_crit} {
        set dir [file join $base $run]
        set f [open [file join $dir t.rc]]; set rc [string trim [read $f]]; close $f
        set f [open [file join $dir t.log]]; set lg [read $f]; close $f
        if {[regexp -nocase {singular matrix} $lg]} { error "$run: ngspice failed ([file join $dir t.log])" }
        if {[catch {sim::_finish $dir [file join $dir t.log] [expr {$rc ne "0"}] "exit $rc"} err]} { error "$run: $err" }
        dict set cpu $run [tcost::cpu [file join $dir t.cpu]]
    }
    set W [dict get $cpu whole]; set S [dict get $cpu short]; set C [dict get $cpu crit]
    set P [dict get $cpu parse]; set PC [dict get $cpu parse_crit]
    set f [open $base.tsv w]
    puts $f "# $n, corner $c, trial $what at [format %g $t] s, CLK slew 0.01 ns: CPU s of each run, side by side (benches/rf/trial_cost.tcl)"
    foreach run {whole short crit parse parse_crit} {
        lassign [dict get $info $run] nc tend
        puts $f "$run\t[format %.1f [dict get $cpu $run]]\tcycles $nc, transient to $tend s"
    }
    puts $f "cells_left_out\t[dict get $info cells_left_out]"
    puts $f "ratio_short\t[format %.2f [expr {$W / $S}]]"
    puts $f "ratio_crit\t[format %.2f [expr {$W / $C}]]"
    puts $f "ratio_short_parsed_once\t[format %.2f [expr {$W / max(1e-9, $S - $P)}]]"
    puts $f "ratio_crit_parsed_once\t[format %.2f [expr {$W / max(1e-9, $C - $PC)}]]"
    close $f
    set f [open $base.tsv]; puts [read $f]; close $f
}

if {[info exists ::argv0] && [file tail $::argv0] eq "trial_cost.tcl"} {
    if {[catch {tcost::main $::argv} err]} { puts stderr "trial_cost: $err"; exit 1 }
}
