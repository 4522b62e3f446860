# benches/rf/fast_check.tcl -- the fast characterisation (benches/rf/fast.tcl:
# shared prefix, one ngspice session, trials cut after their last sample)
# against whole transients, in the gate: the two setup/hold trials that the
# CI re-measure ran as whole transients (benches/rf/lib_check.tcl, check
# views-<name>-cons: the Liberty's figure +- max(5 %, 0.02 ns), their verdicts
# in build/rf/<name>/lib_check/<corner>.readwrite.<test>.tsv) run again as
# one fast bisection's session; each verdict must be the same.
#
#   tclsh benches/rf/fast_check.tcl ?-params {..}? ?-corner ff? ?-test ws?
#
# exit 1 when a verdict differs, 2 when it cannot judge (the whole trials'
# file missing, a session that fails).
source [file join [file dirname [file normalize [info script]]] lib_check.tcl]
source [file join [file dirname [file normalize [info script]]] fast.tcl]
namespace eval fk {}

# the verdict: M holds the whole transients' trials {time verdict} (trial_hi,
# trial_lo), got the fast session's verdicts in that order; each must be the
# same, and the two must differ (the figure lies between them)
proc fk::judge {M got} {
    set bad {}
    foreach k {hi lo} g $got {
        lassign [dict get $M trial_$k] t w
        if {$g != $w} { lappend bad "at $t ns the fast session says [expr {$g ? "pass" : "fail"}], the whole transient [expr {$w ? "pass" : "fail"}]" }
    }
    if {[lindex $got 0] == [lindex $got 1]} { lappend bad "the two trials do not bracket the figure (both [expr {[lindex $got 0] ? "pass" : "fail"}])" }
    return $bad
}

proc fk::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corner ff -test ""]]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]; set c [dict get $o -corner]
    set test [dict get $o -test]
    if {$test eq ""} { set test [dict get $lk::default_test $c] }
    set mfile [file join [rfb::builddir $p] lib_check $c.readwrite.$test.tsv]
    if {![file exists $mfile]} { error "$mfile missing: the whole trials (check views-$n-cons) have not run" }
    set M [lc::read_kv $mfile]
    if {[dict get $M test] ne $test} { error "$mfile holds test [dict get $M test], not $test" }
    set want [lk::lib_point [file join $::cetaf_root views $n [lv::file_name $n $c]] $n $test]
    set T [dict get $rw::period $c]
    set dir [file join [rfb::builddir $p] fast_check $c.$test]
    file delete -force $dir; file mkdir $dir
    set keep $rfb::deck_override
    set rfb::deck_override [dict create -trclk [lc::ramp [dict get $want cons_slew]] -tr $lc::data_tr]
    set rc [catch {
        set ts {}
        foreach k {hi lo} { lappend ts [expr {[lindex [dict get $M trial_$k] 0] * 1e-9}] }
        # the session of a bisection over exactly these two trials
        set dut [rfb::dut extracted $p $dir]
        set mk [list apply {{p dut c test T t} {
            lassign [tm::trial $test $p $t $T] cyc when
            return [list [tm::subst $cyc $p] [fc::deck $p $dut $c [tm::subst $cyc $p] $T $when]]
        }} $p $dut $c $test $T]
        set decks [lmap t $ts {lindex [{*}$mk $t] 1}]
        set S [fc::start $p $dut $c $dir $decks]
        set got {}
        foreach t $ts {
            lassign [{*}$mk $t] cyc d
            lappend got [expr {[fc::trial S [lindex $d 0] [lindex $d 1] $cyc $T [dict get $p bits] [sim::vdd $c]] == 0}]
        }
        fc::close_session $S
    } err]
    set rfb::deck_override $keep
    if {$rc} { error $err }
    foreach k {hi lo} g $got {
        lassign [dict get $M trial_$k] t w
        puts [format "%-3s %-4s trial at %.4f ns: whole transient %s, fast session %s" $c $test $t [expr {$w ? "pass" : "fail"}] [expr {$g ? "pass" : "fail"}]]
    }
    set bad [fk::judge $M $got]
    if {[llength $bad]} { puts "fast_check: FAIL ([join $bad {; }])"; return 1 }
    puts "fast_check: the fast session gives the whole transients' verdicts ($test at $c, $fc::stats)"
    return 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "fast_check.tcl"} {
    if {[catch {fk::main $::argv} rc]} { puts stderr "fast_check: $rc"; exit 2 }
    exit $rc
}
