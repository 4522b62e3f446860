# benches/rf/clk_low.tcl -- writes and reads with a short CLK low phase (spec/unmet.tsv
# U19, U45, U46; reports/rf_clk_low.md: at the Liberty's figure the
# write-data latch does not take a rising bit, the writes of ones are lost and
# the reads return the cells' zeros): one whole transient of the extracted block with the
# pattern clk_low (tests/cases/rf/<words>x<bits>/clk_low.pat: write-only cycles,
# an idle cycle in which every address and DIN bit moves, then the first read
# of a word holding all ones), every CLK low phase at the Liberty's
# min_pulse_width fall_constraint of the corner (or -tlow), every high phase
# -thigh (default the bench period of the corner, benches/rf/readwrite.tcl
# rw::period: the long phase of the characterisation's pulse-width trial,
# benches/rf/timing.tcl tm::trial_fn). DOUT sampled 0.98 T after each rising
# edge and compared bit for bit (rw::simulate), 10 fF on every DOUT.
#
#   tclsh benches/rf/clk_low.tcl ?-params {..}? ?-corner tt? ?-tlow ns|lib?
#        ?-thigh ns? ?-clk_slew ns? ?-data_slew ns? ?-setup ns? ?-save "v(..) .."?
#        ?-pattern clk_low? ?-dir D? ?-lib F?
#
# -clk_slew / -data_slew: 20-80 % transition of CLK / of the other inputs (ns;
# the deck's ramps are 0-100 %, 1/0.6 of it). Default CLK 0.06 ns, inputs
# 0.03 ns (the failing runs of a separate characterisation, U19). -setup: the inputs of a cycle change
# this long before its rising edge (ns; default 0.45 x the bench period, as in
# the pulse-width trial). -save: internal nodes to keep (waves in the run
# the same run writes them to D/probes.txt, ngspice wrdata: time value pairs).
# Exit 0: every read right; 1: the block failed at the figure (a read bit
# wrong); 2: cannot judge (a missing file, a crash, a run that did not end).
source [file join [file dirname [file normalize [info script]]] clk_check.tcl]
namespace eval cl {}

proc cl::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corner tt -tlow lib -thigh "" \
        -clk_slew 0.06 -data_slew 0.03 -setup "" -save "" -pattern clk_low -dir "" -lib ""]]
    set p [rf::params {*}[dict get $o -params]]
    set c [dict get $o -corner]
    set Tb [dict get $rw::period $c]
    if {[dict get $o -tlow] eq "lib"} {
        set tlow [expr {[format %.6f [ck::lib_figure $p $c mpwl [dict get $o -lib]]] * 1e-9}]
        set from "the Liberty's min_pulse_width fall_constraint"
    } else {
        set tlow [expr {[dict get $o -tlow] * 1e-9}]
        set from "given"
    }
    set th [expr {[dict get $o -thigh] eq "" ? $Tb : [dict get $o -thigh] * 1e-9}]
    set per [expr {$th + $tlow}]
    set su [expr {[dict get $o -setup] eq "" ? 0.45 * $Tb : [dict get $o -setup] * 1e-9}]
    foreach k {-clk_slew -data_slew} {
        if {![string is double -strict [dict get $o $k]] || [dict get $o $k] <= 0} { error "option '$k' = '[dict get $o $k]' not allowed (ns > 0)" }
    }
    set dir [expr {[dict get $o -dir] eq "" ? [file join [rfb::builddir $p] clk_low] : [file normalize [dict get $o -dir]]}]
    file delete -force $dir; file mkdir $dir
    set cyc [rw::patterns $p [dict get $o -pattern]]
    rfb::check_expect $cyc [dict get $p words]
    set keep $rfb::deck_override
    set rfb::deck_override [dict create -thigh $th -setup [expr {$su / $per}] \
        -trclk [lc::ramp [dict get $o -clk_slew]] -tr [lc::ramp [dict get $o -data_slew]]]
    set sv [dict get $o -save]
    if {$sv ne ""} {
        # the probes are kept and written (wrdata) to D/probes.txt in the same run
        dict set rfb::deck_override -save $sv
        rename ::sim::run ::cl::sim_run
        proc ::sim::run {deck args} [string map [list @SV@ $sv] {
            set f [open $deck]; set t [read $f]; close $f
            set t [string map [list "\nquit\n.endc" "\nwrdata probes.txt @SV@\nquit\n.endc"] $t]
            set f [open $deck w]; puts -nonewline $f $t; close $f
            return [::cl::sim_run $deck {*}$args]
        }]
    }
    set rc [catch {rw::simulate $p extracted $c $dir $cyc $per {} clk_low_$c 10e-15 40e-12 0} r]
    set rfb::deck_override $keep
    if {$sv ne ""} { rename ::sim::run ""; rename ::cl::sim_run ::sim::run }
    if {$rc} { error $r }
    set head [format "%s %s %s: CLK low %.4f ns (%s), high %.4f ns, CLK %.3f ns, inputs %.3f ns (20-80 %%), inputs %.3f ns before each edge" \
        [dict get $p name] $c [dict get $o -pattern] [expr {$tlow * 1e9}] $from [expr {$th * 1e9}] \
        [dict get $o -clk_slew] [dict get $o -data_slew] [expr {$su * 1e9}]]
    puts $head
    foreach e [dict get $r errors] { puts "  $e" }
    set n [dict get $r bit_errors]
    puts [format "bit errors %d of %d, latest DOUT edge %s ns after CLK (sim %d s)" $n [dict get $r bits_compared] \
        [expr {[dict get $r clk_to_out_ns] eq "" ? "-" : [format %.3f [dict get $r clk_to_out_ns]]}] [dict get $r sim_s]]
    if {$n} {
        puts "clk_low: FAIL (the block fails at a CLK low time of [format %.4f [expr {$tlow * 1e9}]] ns: $n bits wrong)"
        return 1
    }
    puts "clk_low: every read right at a CLK low time of [format %.4f [expr {$tlow * 1e9}]] ns"
    return 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "clk_low.tcl"} {
    if {[catch {cl::main $::argv} rc]} { puts stderr "clk_low: $rc"; exit 2 }
    exit $rc
}
