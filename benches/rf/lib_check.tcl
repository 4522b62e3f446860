# benches/rf/lib_check.tcl -- the CI re-measure of a committed Liberty view
# (short form): one CLK->DOUT point and one setup/hold figure per corner,
# measured again on the extracted netlist by the same code as the full
# characterisation (benches/rf/liberty.tcl), against the Liberty file.
#
#   tclsh benches/rf/lib_check.tcl ?-params {..}? -corner tt|ss|ff ?-lib file.lib?
#        ?-test ws|wh|..? ?-reuse 0|1? ?-fault none|scale_cell_rise|shift_constraint?
#
#  CLK->DOUT: lc::ref (middle CLK slew, every DOUT at the middle load; the
#    full form's 'ref' run itself) -> worst-bit cell_rise, cell_fall,
#    rise_transition, fall_transition against the Liberty's table entry at
#    that slew and load: at most 5 % apart.
#  setup/hold: the figure v of the test (default per corner: tt wh, ss rs,
#    ff dh) at the first CLK slew of its table. The full form found it by
#    bisection (pass at v, fail at v - resolution); here one trial at v + tol
#    must pass and one at v - tol must fail, tol = max(5 % of |v|, the full
#    form's resolution 20 ps): the committed figure is within tol of the circuit.
#  -reuse 1: take the measurement of the last run (build/rf/<name>/lib_check/<corner>.tsv)
#    instead of simulating (the planted faults: a copy of the Liberty with
#    one figure changed must fail the same comparison).
#  -fault scale_cell_rise: the Liberty copy has its middle cell_rise entry x 1.1;
#         shift_constraint: the tested constraint + 4 x tol (the v - tol trial passes).
source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
source [file join $::cetaf_root tools liberty.tcl]
# the check's runs go to build/rf/<name>/lib_check/<corner>/, apart from the
# full characterisation's files (cells/rf/liberty.tcl takes only FORM=full ones)
proc lc::dir {p c} { return [file join [rfb::builddir $p] lib_check $c] }
namespace eval lk {
    variable default_test [dict create tt wh ss rs ff dh]
    variable tol_rel 0.05
    variable res_full 0.020
}

proc lk::pin_of {test} {
    return [lindex [dict get $lv::tests $test] 0]
}

# the figures to compare, from a Liberty file
proc lk::lib_point {path n test} {
    variable lc_dummy
    set L [lib::parse $path]
    set cell [lib::group $L cell $n]
    set t [lib::timing [lib::group $cell bus DOUT] CLK rising_edge]
    set d {}
    foreach tb {cell_rise cell_fall rise_transition fall_transition} {
        lassign [lib::table [lib::group $t $tb]] i1 i2 rows
        dict set d $tb [lindex $rows $lc::mid_slew $lc::mid_load]
        dict set d slew [lindex $i1 $lc::mid_slew]; dict set d load [lindex $i2 $lc::mid_load]
    }
    lassign [dict get $lv::tests $test] pin kind
    set g [lindex [concat [lib::groups $cell pin $pin] [lib::groups $cell bus $pin]] 0]
    lassign [lib::table [lib::group [lib::timing $g CLK ${kind}_rising] rise_constraint]] i1 - rows
    dict set d cons [lindex $rows 0 0]
    dict set d cons_slew [lindex $i1 0]
    return $d
}

# a copy of the Liberty with one figure changed (planted faults)
proc lk::fault_copy {path n test fault dir} {
    variable tol_rel; variable res_full
    set f [open $path]; set txt [read $f]; close $f
    set d [lk::lib_point $path $n $test]
    set lines [split $txt \n]
    set out {}
    set state ""; set seen 0
    if {$fault eq "scale_cell_rise"} {
        # the row of the middle slew in the cell_rise table: scale its middle-load entry
        set old [format %.4f [dict get $d cell_rise]]
        set new [format %.4f [expr {1.1 * [dict get $d cell_rise]}]]
        set inrise 0; set row -1
        foreach l $lines {
            if {[string match "*cell_rise (*" $l]} { set inrise 1; set row -1 }
            if {$inrise && [regexp {values \(|^\s*"} $l]} {
                if {[string match "*values (*" $l] || [regexp {^\s*"} $l]} { incr row }
                if {$row == $lc::mid_slew} {
                    regexp {"([^"]*)"} $l -> vals
                    set vl [split [string map {" " ""} $vals] ,]
                    lset vl $lc::mid_load $new
                    set l [string map [list $vals [join $vl ", "]] $l]
                    set inrise 0; incr seen
                }
            }
            lappend out $l
        }
    } elseif {$fault eq "shift_constraint"} {
        lassign [dict get $lv::tests $test] pin kind
        set v [dict get $d cons]
        set tol [expr {max($tol_rel * abs($v), $res_full)}]
        set new [format %.4f [expr {$v + 4 * $tol}]]
        set ingrp 0
        foreach l $lines {
            if {[regexp "^\\s*(pin|bus) \\($pin\\)" $l]} { set ingrp 1 }
            if {$ingrp && [string match "*timing_type : ${kind}_rising;*" $l]} { set ingrp 2 }
            if {$ingrp == 2 && [string match "*values (*" $l]} {
                regexp {"([^"]*)"} $l -> vals
                set vl [split [string map {" " ""} $vals] ,]
                lset vl 0 $new
                set l [string map [list $vals [join $vl ", "]] $l]
                incr seen
                if {$seen == 2} { set ingrp 0 }
            }
            lappend out $l
        }
    } else {
        error "option '-fault' = '$fault' not allowed (one of: none, scale_cell_rise, shift_constraint)"
    }
    if {!$seen} { error "lib_check: the planted fault '$fault' found nothing to change in $path" }
    file mkdir $dir
    set fp [file join $dir [file tail $path]]
    set f [open $fp w]; puts -nonewline $f [join $out \n]; close $f
    return $fp
}

proc lk::main {argv} {
    variable default_test; variable tol_rel; variable res_full
    set o [rfb::opts $argv [dict create -params {} -corner tt -lib "" -test "" -reuse 0 -fault none]]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]
    set c [dict get $o -corner]
    if {![dict exists $default_test $c]} { error "option '-corner' = '$c' not allowed (one of: [join [dict keys $default_test] {, }])" }
    set test [dict get $o -test]
    if {$test eq ""} { set test [dict get $default_test $c] }
    if {![dict exists $lv::tests $test]} { error "option '-test' = '$test' not allowed (one of: [join [dict keys $lv::tests] {, }])" }
    set lib [dict get $o -lib]
    if {$lib eq ""} { set lib [file join $::cetaf_root views $n [lv::file_name $n $c]] }
    if {![file exists $lib]} { error "Liberty $lib missing (make views-$n FORM=full)" }
    set dir [file join [rfb::builddir $p] lib_check]
    if {[dict get $o -fault] ne "none"} {
        set lib [lk::fault_copy $lib $n $test [dict get $o -fault] [file join $dir fault_[dict get $o -fault]]]
        puts "planted fault [dict get $o -fault]: $lib"
    }
    set want [lk::lib_point $lib $n $test]
    set v [dict get $want cons]
    set tol [expr {max($tol_rel * abs($v), $res_full)}]
    set mfile [file join $dir $c.tsv]
    if {[dict get $o -reuse]} {
        if {![file exists $mfile]} { error "-reuse 1: $mfile missing (run the check without -reuse first)" }
        set M [lc::read_kv $mfile]
    } else {
        set t0 [clock seconds]
        set ref [lc::ref $p $c]
        set M [dict create slew [dict get $ref slew_ns] load [dict get $ref load_pF]]
        foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set M $k [dict get $ref $k] }
        # the two trials, as the full form's bisection runs them (lc::timing)
        set T [dict get $rw::period $c]
        set keep $rfb::deck_override
        set rfb::deck_override [dict create -trclk [lc::ramp [dict get $want cons_slew]] -tr $lc::data_tr]
        set tdir [file join [lc::dir $p $c] check_$test]; file mkdir $tdir
        foreach {k t} [list hi [expr {$v + $tol}] lo [expr {$v - $tol}]] {
            lassign [tm::trial $test $p [expr {$t * 1e-9}] $T] cyc when
            set rc [catch {tm::pass $p extracted $c $tdir [tm::subst $cyc $p] $T $when trial_$c} ok]
            if {$rc} { set rfb::deck_override $keep; error $ok }
            dict set M trial_$k [list [format %.4f $t] $ok]
        }
        set rfb::deck_override $keep
        dict set M test $test
        dict set M sim_s [expr {[clock seconds] - $t0}]
        lc::write_kv $mfile $M "corner $c: lib_check measurement"
    }
    set bad {}
    foreach k {slew load} {
        if {abs([dict get $M $k] - [dict get $want $k]) > 1e-9} { lappend bad "the Liberty's middle $k [dict get $want $k] is not the point measured ([dict get $M $k])" }
    }
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set m [dict get $M $k]; set l [dict get $want $k]
        set dev [expr {($l - $m) / $m * 100}]
        puts [format "%-3s %-16s Liberty %.4f ns, measured %.4f ns (%+.2f %%)" $c $k $l $m $dev]
        if {abs($dev) > $tol_rel * 100} { lappend bad "$k: the Liberty's [format %.4f $l] ns differs from the measurement [format %.4f $m] ns by [format %+.1f $dev] %" }
    }
    if {[dict get $M test] ne $test} { error "-reuse: the stored measurement is of test [dict get $M test], not $test" }
    lassign [dict get $M trial_hi] thi phi
    lassign [dict get $M trial_lo] tlo plo
    if {abs($thi - ($v + $tol)) > 1e-4 || abs($tlo - ($v - $tol)) > 1e-4} {
        if {![dict get $o -reuse]} { error "internal: trial times" }
        # the stored trials were at other times: the Liberty figure moved (a planted fault)
        lappend bad "$test: the Liberty's figure [format %.4f $v] ns is not the one last measured around ([format %.4f [expr {($thi + $tlo) / 2}]] ns)"
    } else {
        puts [format "%-3s %-16s Liberty %.4f ns at CLK slew %s ns: trial at %.4f ns %s, at %.4f ns %s (tol %.4f ns)" $c "$test ([lk::pin_of $test])" $v \
            [dict get $want cons_slew] $thi [expr {$phi ? "passes" : "FAILS"}] $tlo [expr {$plo ? "PASSES" : "fails"}] $tol]
        if {!$phi} { lappend bad "$test: a trial at the Liberty's figure + tol ([format %.4f $thi] ns) fails: the figure is too small" }
        if {$plo} { lappend bad "$test: a trial at the Liberty's figure - tol ([format %.4f $tlo] ns) passes: the figure is too large" }
    }
    if {[llength $bad]} { error "[file tail $lib] differs from the measurement: [join $bad {; }]" }
    puts "lib_check: [file tail $lib] agrees with the measurement (5 %, constraint within [format %.3f $tol] ns)[expr {[dict exists $M sim_s] ? " (sim [dict get $M sim_s] s)" : ""}]"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "lib_check.tcl"} {
    if {[catch {lk::main $::argv} err]} { puts stderr "lib_check: $err"; exit 1 }
}
