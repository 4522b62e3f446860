# benches/rf/lib_check.tcl -- the CI re-measure of a committed Liberty view
# (short form): one CLK->DOUT point and one setup/hold figure per corner,
# measured again on the extracted netlist by the same code as the full
# characterisation (benches/rf/liberty.tcl), against the Liberty file.
#
#   tclsh benches/rf/lib_check.tcl ?-params {..}? -corner tt|ss|ff ?-lib file.lib?
#        ?-cq ref|readwrite? ?-test ws|wh|..|none? ?-reuse 0|1?
#        ?-fault none|scale_cell_rise|shift_constraint?
#
#  -cq readwrite (the gate): CLK->DOUT is not simulated again: the gate's own
#    extracted pattern transient of that corner (benches/rf/readwrite.tcl,
#    build/rf/<name>/readwrite_extracted/<corner>/results.tsv) gives the worst
#    rising and the worst falling DOUT edge after CLK, at the bench's CLK edge
#    (0.03 ns, 20-80 %) and DOUT load (10 fF), both grid points of the
#    Liberty's tables: cell_rise and cell_fall there must agree within 5 %.
#    (The transient's step is 40 ps against the characterisation's 10 ps, and
#    its pattern is the pattern test's; on the rf16x16 at tt the two agree to
#    0.5 %.) -test none: no constraint trials (the gate runs them at one
#    corner per variant).
#  -cq ref: the characterisation's own 'ref' transient at the middle slew
#    and load (lc::ref), every figure including the transitions.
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

# The tolerance of a constraint figure v (ns) in the re-measure: the LARGER
# of 5 % of |v| and the full form's bisection resolution (20 ps). The full
# form places the figure only to its resolution, so a tolerance below that
# would fail a correct figure; above it, 5 % is the CLK->DOUT tolerance.
proc lk::tol {v} {
    variable tol_rel; variable res_full
    return [expr {max($tol_rel * abs($v), $res_full)}]
}

proc lk::pin_of {test} {
    return [lindex [dict get $lv::tests $test] 0]
}

# the figures to compare, from a Liberty file: the CLK->DOUT tables' entry
# at grid point (si, li) (default the middle slew and load) and the
# constraint of the test at the first CLK slew (test none: no constraint)
proc lk::lib_point {path n test {si ""} {li ""}} {
    if {$si eq ""} { set si $lc::mid_slew }
    if {$li eq ""} { set li $lc::mid_load }
    set L [lib::parse $path]
    set cell [lib::group $L cell $n]
    set t [lib::timing [lib::group $cell bus DOUT] CLK rising_edge]
    set d [dict create si $si li $li]
    foreach tb {cell_rise cell_fall rise_transition fall_transition} {
        lassign [lib::table [lib::group $t $tb]] i1 i2 rows
        dict set d $tb [lindex $rows $si $li]
        dict set d slew [lindex $i1 $si]; dict set d load [lindex $i2 $li]
    }
    if {$test eq "none"} { return $d }
    lassign [dict get $lv::tests $test] pin kind
    set g [lindex [concat [lib::groups $cell pin $pin] [lib::groups $cell bus $pin]] 0]
    lassign [lib::table [lib::group [lib::timing $g CLK ${kind}_rising] rise_constraint]] i1 - rows
    dict set d cons [lindex $rows 0 0]
    dict set d cons_slew [lindex $i1 0]
    return $d
}

# grid indices of the readwrite bench's CLK slew and DOUT load in the
# Liberty's axes (lc::slews, lc::loads): an error if they are not grid points
proc lk::rw_point {M} {
    set si [lsearch -real $lc::slews [dict get $M slew]]
    set li [lsearch -real $lc::loads [dict get $M load]]
    foreach {i k ax} [list $si slew $lc::slews $li load $lc::loads] {
        if {$i < 0} { error "the readwrite bench's $k [dict get $M $k] is not a point of the Liberty axis ($ax)" }
    }
    return [list $si $li]
}

# the gate's extracted pattern transient of corner c -> dict slew load cell_rise cell_fall
proc lk::readwrite {p c} {
    set path [file join [rfb::builddir $p] readwrite_extracted $c results.tsv]
    if {![file exists $path]} { error "$path missing: run the extracted pattern bench first (make rf-bench VIEW=extracted CORNER=$c)" }
    set rows {}
    foreach l [split [string trim [lc::slurp $path]] \n] {
        if {[string index $l 0] ne "#"} { lappend rows [split $l \t] }
    }
    set d {}
    foreach k [lindex $rows 0] v [lindex $rows 1] { dict set d $k $v }
    foreach k {clk_to_out_rise_ns clk_to_out_fall_ns clk_slew_ns dout_load_pF} {
        if {![dict exists $d $k]} { error "$path has no $k (written by an older benches/rf/readwrite.tcl: run it again)" }
    }
    if {[dict get $d corner] ne $c} { error "$path is of corner [dict get $d corner], not $c" }
    return [dict create slew [dict get $d clk_slew_ns] load [dict get $d dout_load_pF] \
        cell_rise [dict get $d clk_to_out_rise_ns] cell_fall [dict get $d clk_to_out_fall_ns] src $path]
}
proc lc::slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# a copy of the Liberty with one figure changed (planted faults)
proc lk::fault_copy {path n test fault dir {si ""} {li ""}} {
    set f [open $path]; set txt [read $f]; close $f
    set d [lk::lib_point $path $n $test $si $li]
    set lines [split $txt \n]
    set out {}
    set state ""; set seen 0
    if {$fault eq "scale_cell_rise"} {
        # the row of the compared slew in the cell_rise table: scale its entry at the compared load
        set old [format %.4f [dict get $d cell_rise]]
        set new [format %.4f [expr {1.1 * [dict get $d cell_rise]}]]
        set inrise 0; set row -1
        foreach l $lines {
            if {[string match "*cell_rise (*" $l]} { set inrise 1; set row -1 }
            if {$inrise && [regexp {values \(|^\s*"} $l]} {
                if {[string match "*values (*" $l] || [regexp {^\s*"} $l]} { incr row }
                if {$row == [dict get $d si]} {
                    regexp {"([^"]*)"} $l -> vals
                    set vl [split [string map {" " ""} $vals] ,]
                    lset vl [dict get $d li] $new
                    set l [string map [list $vals [join $vl ", "]] $l]
                    set inrise 0; incr seen
                }
            }
            lappend out $l
        }
    } elseif {$fault eq "shift_constraint"} {
        if {$test eq "none"} { error "the planted fault shift_constraint needs a -test" }
        lassign [dict get $lv::tests $test] pin kind
        set v [dict get $d cons]
        set tol [lk::tol $v]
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
    variable default_test; variable tol_rel
    set o [rfb::opts $argv [dict create -params {} -corner tt -lib "" -cq ref -test "" -reuse 0 -fault none]]
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]
    set c [dict get $o -corner]
    if {![dict exists $default_test $c]} { error "option '-corner' = '$c' not allowed (one of: [join [dict keys $default_test] {, }])" }
    set cqm [dict get $o -cq]
    if {$cqm ni {ref readwrite}} { error "option '-cq' = '$cqm' not allowed (one of: ref, readwrite)" }
    set test [dict get $o -test]
    if {$test eq ""} { set test [dict get $default_test $c] }
    if {$test ne "none" && ![dict exists $lv::tests $test]} { error "option '-test' = '$test' not allowed (one of: none, [join [dict keys $lv::tests] {, }])" }
    set lib [dict get $o -lib]
    if {$lib eq ""} { set lib [file join $::cetaf_root views $n [lv::file_name $n $c]] }
    if {![file exists $lib]} { error "Liberty $lib missing (make views-$n FORM=full)" }
    set dir [file join [rfb::builddir $p] lib_check]
    # the CLK->DOUT point: the gate's pattern transient, or the 'ref' run
    set si ""; set li ""
    if {$cqm eq "readwrite"} {
        set RW [lk::readwrite $p $c]
        lassign [lk::rw_point $RW] si li
    }
    if {[dict get $o -fault] ne "none"} {
        set lib [lk::fault_copy $lib $n $test [dict get $o -fault] [file join $dir fault_[dict get $o -fault]] $si $li]
        puts "planted fault [dict get $o -fault]: $lib"
    }
    set want [lk::lib_point $lib $n $test $si $li]
    set mfile [file join $dir $c.$cqm.$test.tsv]
    if {[dict get $o -reuse]} {
        if {![file exists $mfile]} { error "-reuse 1: $mfile missing (run the check without -reuse first)" }
        set M [lc::read_kv $mfile]
    } else {
        set t0 [clock seconds]
        if {$cqm eq "readwrite"} {
            set M [dict remove $RW src]
        } else {
            set ref [lc::ref $p $c]
            set M [dict create slew [dict get $ref slew_ns] load [dict get $ref load_pF]]
            foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set M $k [dict get $ref $k] }
        }
        if {$test ne "none"} {
            # the two trials, as the full form's bisection runs them (lc::timing)
            set v [dict get $want cons]
            set tol [lk::tol $v]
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
        }
        dict set M test $test
        dict set M sim_s [expr {[clock seconds] - $t0}]
        lc::write_kv $mfile $M "corner $c: lib_check measurement (-cq $cqm)"
    }
    set bad {}
    foreach k {slew load} {
        if {abs([dict get $M $k] - [dict get $want $k]) > 1e-9} { lappend bad "the Liberty's $k [dict get $want $k] is not the point measured ([dict get $M $k])" }
    }
    set figs [expr {$cqm eq "readwrite" ? {cell_rise cell_fall} : {cell_rise cell_fall rise_transition fall_transition}}]
    foreach k $figs {
        set m [dict get $M $k]; set l [dict get $want $k]
        set dev [expr {($l - $m) / $m * 100}]
        puts [format "%-3s %-16s Liberty %.4f ns, measured %.4f ns (%+.2f %%) at CLK slew %s ns, load %s pF (%s)" $c $k $l $m $dev \
            [dict get $want slew] [dict get $want load] [expr {$cqm eq "readwrite" ? "the gate's pattern transient" : "ref run"}]]
        if {abs($dev) > $tol_rel * 100} { lappend bad "$k: the Liberty's [format %.4f $l] ns differs from the measurement [format %.4f $m] ns by [format %+.1f $dev] %" }
    }
    if {[dict get $M test] ne $test} { error "-reuse: the stored measurement is of test [dict get $M test], not $test" }
    if {$test ne "none"} {
        set v [dict get $want cons]
        set tol [lk::tol $v]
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
    }
    if {[llength $bad]} { error "[file tail $lib] differs from the measurement: [join $bad {; }]" }
    puts "lib_check: [file tail $lib] agrees with the measurement (5 %[expr {$test ne "none" ? ", constraint $test within [format %.3f $tol] ns" : ""}])[expr {[dict exists $M sim_s] ? " (sim [dict get $M sim_s] s)" : ""}]"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "lib_check.tcl"} {
    if {[catch {lk::main $::argv} err]} { puts stderr "lib_check: $err"; exit 1 }
}
