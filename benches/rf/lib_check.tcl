# benches/rf/lib_check.tcl -- the CI re-measure of a committed Liberty view
# (short form): one CLK->DOUT point and one setup/hold figure per corner,
# measured again on the extracted netlist by the same code as the full
# characterisation (benches/rf/liberty.tcl), against the Liberty file.
#
#   tclsh benches/rf/lib_check.tcl ?-params {..}? -corner tt|ss|ff ?-lib file.lib?
#        ?-cq ref|readwrite? ?-test ws|wh|..|none?
#
# Two parts, run one after the other:
#  the measurement (lk::measure) writes the measurement record
#    build/rf/<name>/lib_check/<corner>.<cq>.<test>.tsv: the variant, corner,
#    -cq and -test, the CLK slew and load, the CLK->DOUT figures, and, with a
#    test, the times of its two constraint trials and whether each passed;
#  the judgement (lk::judge) compares a record with a Liberty file (-lib,
#    default the committed view of the corner) and simulates nothing.
#    lk::check_record RECORD LIB judges a record alone: a copy of a Liberty
#    with one figure changed can be judged against the measurement the gate
#    has made (tests/cases/views/lib_judge.tcl).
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
#    Judged against another Liberty (figure v'), the recorded trials decide
#    when one passed at or below v' - tol' (too large) or one failed at or
#    above v' + tol' (too small); when they decide neither side, the judgement
#    fails (the trials cannot judge that figure: measure again).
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
    foreach {k e} {clk_to_out_rise_ns rising clk_to_out_fall_ns falling} {
        if {![string is double -strict [dict get $d $k]]} { error "$path: no $e DOUT edge in the run ($k '[dict get $d $k]'): nothing to compare" }
    }
    return [dict create slew [dict get $d clk_slew_ns] load [dict get $d dout_load_pF] \
        cell_rise [dict get $d clk_to_out_rise_ns] cell_fall [dict get $d clk_to_out_fall_ns] src $path]
}
proc lc::slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# The measurement: the figures of the variant p at corner c that the judgement
# compares, written whole to the measurement record mfile (lc::write_kv) and
# returned as a dict. CLK->DOUT from the gate's pattern transient (cq
# readwrite) or the 'ref' run (cq ref); the constraint of test (none: no
# trials) by two trials placed around the figure of the Liberty lib, at
# v + tol and v - tol (the record keeps the trial times and their results).
proc lk::measure {p c cqm test lib mfile} {
    set n [dict get $p name]
    set t0 [clock seconds]
    set M [dict create name $n corner $c cq $cqm test $test lib [file normalize $lib]]
    if {$cqm eq "readwrite"} {
        set M [dict merge $M [dict remove [lk::readwrite $p $c] src]]
    } else {
        set ref [lc::ref $p $c]
        dict set M slew [dict get $ref slew_ns]; dict set M load [dict get $ref load_pF]
        foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set M $k [dict get $ref $k] }
    }
    if {$test ne "none"} {
        # the two trials, as the full form's bisection runs them (lc::timing)
        set want [lk::lib_point $lib $n $test]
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
            dict set M trial_$k [list [format %.4f $t] [expr {$ok ? 1 : 0}]]
        }
        set rfb::deck_override $keep
        dict set M cons_slew [dict get $want cons_slew]
        dict set M cons_placed [dict get $want cons]
    }
    dict set M sim_s [expr {[clock seconds] - $t0}]
    lc::write_kv $mfile $M "corner $c: lib_check measurement (-cq $cqm)"
    return $M
}

# The verdict on a constraint figure v (ns) of a Liberty from trials, a list
# of {t pass} (t in ns, pass 1/0; a trial that passes at t passes at every
# later t): the figure is within tol of the circuit's when a trial at v + tol
# passes and one at v - tol fails. A trial that passed at or below v - tol
# makes the figure too large, one that failed at or above v + tol too small;
# when no trial decides a side, the trials cannot judge this figure (that
# fails too). -> the reasons against the figure (none: it agrees)
proc lk::judge_trials {v tol trials} {
    set eps 1e-4 ;# the record's trial times have four decimals
    set hi [expr {$v + $tol}]; set lo [expr {$v - $tol}]
    set hi_pass ""; set hi_fail ""; set lo_pass ""; set lo_fail ""
    foreach tr $trials {
        lassign $tr t ok
        if {$ok} {
            if {$t <= $hi + $eps} { set hi_pass $t }
            if {$t <= $lo + $eps} { set lo_pass $t }
        } else {
            if {$t >= $hi - $eps} { set hi_fail $t }
            if {$t >= $lo - $eps} { set lo_fail $t }
        }
    }
    set bad {}
    if {$hi_fail ne ""} {
        lappend bad "a trial at [format %.4f $hi_fail] ns, at or above the Liberty's figure + tol ([format %.4f $hi] ns), fails: the figure is too small"
    } elseif {$hi_pass eq ""} {
        lappend bad "no trial at or below the Liberty's figure + tol ([format %.4f $hi] ns) passed: the trials ([join $trials {, }]) cannot judge the figure"
    }
    if {$lo_pass ne ""} {
        lappend bad "a trial at [format %.4f $lo_pass] ns, at or below the Liberty's figure - tol ([format %.4f $lo] ns), passes: the figure is too large"
    } elseif {$lo_fail eq ""} {
        lappend bad "no trial at or above the Liberty's figure - tol ([format %.4f $lo] ns) failed: the trials ([join $trials {, }]) cannot judge the figure"
    }
    return $bad
}

# The judgement: a measurement record M (the dict lk::measure writes) against
# the Liberty file lib; no simulation. Prints one line per figure. -> the
# reasons against the Liberty (none: it agrees). A record without a field
# the judgement needs is an error.
proc lk::judge {M lib} {
    variable tol_rel
    foreach k {name corner cq test slew load cell_rise cell_fall} {
        if {![dict exists $M $k]} { error "the measurement record has no '$k' (written by an older benches/rf/lib_check.tcl: measure again)" }
    }
    set n [dict get $M name]; set c [dict get $M corner]; set cqm [dict get $M cq]; set test [dict get $M test]
    if {$cqm ni {ref readwrite}} { error "the measurement record's cq '$cqm' is neither ref nor readwrite" }
    if {![file exists $lib]} { error "Liberty $lib missing" }
    set si ""; set li ""
    if {$cqm eq "readwrite"} { lassign [lk::rw_point $M] si li }
    set want [lk::lib_point $lib $n $test $si $li]
    set bad {}
    foreach k {slew load} {
        if {abs([dict get $M $k] - [dict get $want $k]) > 1e-9} { lappend bad "the Liberty's $k [dict get $want $k] is not the point measured ([dict get $M $k])" }
    }
    set figs [expr {$cqm eq "readwrite" ? {cell_rise cell_fall} : {cell_rise cell_fall rise_transition fall_transition}}]
    foreach k $figs {
        if {![dict exists $M $k]} { error "the measurement record has no '$k'" }
        set m [dict get $M $k]; set l [dict get $want $k]
        set dev [expr {($l - $m) / $m * 100}]
        puts [format "%-3s %-16s Liberty %.4f ns, measured %.4f ns (%+.2f %%) at CLK slew %s ns, load %s pF (%s)" $c $k $l $m $dev \
            [dict get $want slew] [dict get $want load] [expr {$cqm eq "readwrite" ? "the gate's pattern transient" : "ref run"}]]
        if {abs($dev) > $tol_rel * 100} { lappend bad "$k: the Liberty's [format %.4f $l] ns differs from the measurement [format %.4f $m] ns by [format %+.1f $dev] %" }
    }
    if {$test ne "none"} {
        foreach k {cons_slew trial_hi trial_lo} {
            if {![dict exists $M $k]} { error "the measurement record of test $test has no '$k'" }
        }
        set v [dict get $want cons]
        set tol [lk::tol $v]
        if {abs([dict get $M cons_slew] - [dict get $want cons_slew]) > 1e-9} {
            lappend bad "$test: the Liberty's constraint is at CLK slew [dict get $want cons_slew] ns, the trials ran at [dict get $M cons_slew] ns"
        }
        set trials [list [dict get $M trial_hi] [dict get $M trial_lo]]
        puts [format "%-3s %-16s Liberty %.4f ns at CLK slew %s ns (tol %.4f ns): %s" $c "$test ([lk::pin_of $test])" $v \
            [dict get $want cons_slew] $tol [join [lmap tr $trials { lassign $tr t ok; format "trial at %.4f ns %s" $t [expr {$ok ? "passes" : "fails"}] }] "; "]]
        foreach b [lk::judge_trials $v $tol $trials] { lappend bad "$test: $b" }
    }
    return $bad
}

# the verdict line: an error naming every disagreement, or the agreement
proc lk::verdict {M lib bad} {
    if {[llength $bad]} { error "[file tail $lib] differs from the measurement: [join $bad {; }]" }
    set test [dict get $M test]
    puts "lib_check: [file tail $lib] agrees with the measurement (5 %[expr {$test ne "none" ? ", constraint $test within [format %.3f [lk::tol [dict get [lk::lib_point $lib [dict get $M name] $test] cons]]] ns" : ""}])[expr {[dict exists $M sim_s] ? " (sim [dict get $M sim_s] s)" : ""}]"
}

# the judgement alone: a measurement record file (written by an earlier run)
# against a Liberty file (tests/cases/views/lib_judge.tcl)
proc lk::check_record {record lib} {
    if {![file exists $record]} { error "measurement record $record missing (run benches/rf/lib_check.tcl first)" }
    set M [lc::read_kv $record]
    puts "lib_check: the measurement record [file tail $record] against [file tail $lib]"
    lk::verdict $M $lib [lk::judge $M $lib]
}

proc lk::main {argv} {
    variable default_test
    set o [rfb::opts $argv [dict create -params {} -corner tt -lib "" -cq ref -test ""]]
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
    set mfile [file join [rfb::builddir $p] lib_check $c.$cqm.$test.tsv]
    file delete $mfile
    set M [lk::measure $p $c $cqm $test $lib $mfile]
    puts "lib_check: measurement record [string range $mfile [string length [file normalize $::cetaf_root]/] end]"
    lk::verdict $M $lib [lk::judge $M $lib]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "lib_check.tcl"} {
    if {[catch {lk::main $::argv} err]} { puts stderr "lib_check: $err"; exit 1 }
}
