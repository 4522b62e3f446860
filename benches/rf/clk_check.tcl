# benches/rf/clk_check.tcl -- the CI re-measure of a Liberty's minimum_period or
# min_pulse_width (high or low) at one corner: two whole transients of the
# extracted block, the characterisation's own trial (tm::trial_fn, tm::clk_pass:
# the 'worst' pattern, for the CLK low time followed by 'clk_low'; every bit right
# and every CLK->DOUT arc within 5 % of this Liberty's at CLK 0.12 ns, 0.01 pF), one at
# the Liberty's figure, which must pass, and one at the figure minus
# max(5 %, 0.02 ns), which must fail (a figure too small or too large by
# more than that is caught). The trial below is run only when the one at the
# figure passes: a failure at the figure is the verdict already (FAIL, "too
# small"), and the record says the trial below was not tried.
#
#   tclsh benches/rf/clk_check.tcl ?-params {..}? ?-corner ff? ?-what period|mpwh|mpwl?
#        ?-lib F? ?-dir D? ?-reuse "folder ..."?
#
# -lib: the Liberty file to judge (default: the committed view of the corner;
# a test gives a damaged copy, tests/cases/views/clk_just_past.tcl). Writes
# D/<corner>.<what>.tsv (D default build/rf/<name>/clk_check); exit 1 when the
# Liberty and the trials disagree, 2 when it cannot judge.
# Each trial runs in its own folder (D/<corner>.<what>/at, .../below) and writes
# its key (benches/rf/readwrite.tcl rw::simulate, tools/sim.tcl sim::key) beside
# its results; -reuse names trial folders of another check (read only, a check
# this one runs after) whose result a trial takes when its deck and netlist are
# identical (tests/cases/views/clk_just_past.tcl: the large period case's trial
# below is the rf16x16 check's trial at the committed figure).
source [file join [file dirname [file normalize [info script]]] lib_check.tcl]
namespace eval ck {}

# the Liberty figure (ns) of what at corner c
proc ck::lib_figure {p c what {path ""}} {
    set n [dict get $p name]
    if {$path eq ""} { set path [file join $::cetaf_root views $n [lv::file_name $n $c]] }
    if {![file exists $path]} { error "$path missing (make views-$n FORM=full)" }
    set F [lib::clk_figures [lib::group [lib::group [lib::parse $path] cell $n] pin CLK]]
    if {[dict exists $F $what]} { return [dict get $F $what] }
    error "option '-what' = '$what' not allowed (period, mpwh or mpwl)"
}

# The Liberty's figures at a CLK slew and DOUT load (ns, pF): minimum
# period, the four CLK->DOUT tables interpolated there, and the slew thresholds
# (fractions of VDD). Any one missing, or the point outside a table: an error.
proc ck::lib_arcs {path n slew load} {
    if {![file exists $path]} { error "Liberty $path missing" }
    set L [lib::parse $path]
    set d [dict create slew $slew load $load]
    foreach dir {rise fall} {
        foreach e {lower upper} {
            set a slew_${e}_threshold_pct_$dir
            set v [lib::attr $L $a ""]
            if {![string is double -strict $v]} { error "the Liberty [file tail $path] has no $a" }
            dict set d ${e}_$dir [expr {$v / 100.0}]
        }
    }
    set cell [lib::group $L cell $n]
    if {[catch {lib::clk_figures [lib::group $cell pin CLK]} F] || ![string is double -strict [dict get $F period]]} {
        error "the Liberty [file tail $path] has no minimum_period of CLK ($F)"
    }
    dict set d period [dict get $F period]
    if {[catch {lib::timing [lib::group $cell bus DOUT] CLK rising_edge} t]} { error "the Liberty [file tail $path] has no CLK->DOUT timing group ($t)" }
    foreach tb {cell_rise cell_fall rise_transition fall_transition} {
        if {[catch {lib::table [lib::group $t $tb]} tab]} { error "the Liberty [file tail $path] has no $tb table of CLK->DOUT ($tab)" }
        lassign $tab i1 i2 rows
        foreach {x ax k} [list $slew $i1 "CLK slew" $load $i2 "DOUT load"] {
            if {![llength $ax] || $x < [lindex $ax 0] - 1e-12 || $x > [lindex $ax end] + 1e-12} {
                error "the bench's $k $x is outside the $tb table's axis ($ax)"
            }
        }
        dict set d $tb [lib::lookup $tab $slew $load]
    }
    return $d
}

# the verdict: the trial at the figure v must pass, the one at v - tol fail
# -> the reasons against the Liberty (none: it agrees)
proc ck::judge {what v tol at below} {
    set bad {}
    if {!$at} { lappend bad "the block fails at the Liberty's $what [format %.4f $v] ns: the figure is too small" }
    if {$below} { lappend bad "the block still works at [format %.4f [expr {$v - $tol}]] ns: the Liberty's $what [format %.4f $v] ns is too large" }
    return $bad
}

proc ck::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corner ff -what period -lib "" -dir "" -reuse {}]]
    if {[catch {llength [dict get $o -reuse]}]} { error "option '-reuse' = '[dict get $o -reuse]' not allowed (a list of folders)" }
    set p [rf::params {*}[dict get $o -params]]
    set c [dict get $o -corner]; set what [dict get $o -what]
    set v [ck::lib_figure $p $c $what [dict get $o -lib]]
    set tol [lk::tol $v]
    set T [dict get $rw::period $c]
    set base [expr {[dict get $o -dir] eq "" ? [file join [rfb::builddir $p] clk_check] : [file normalize [dict get $o -dir]]}]
    set dir [file join $base $c.$what]
    file delete -force $dir; file mkdir $dir
    # the trials' arc term against this Liberty's CLK->DOUT at their CLK transition and load
    set path [dict get $o -lib]
    if {$path eq ""} { set path [file join $::cetaf_root views [dict get $p name] [lv::file_name [dict get $p name] $c]] }
    set tm::arc_ref [ck::lib_arcs $path [dict get $p name] $tm::clk_slew [expr {$tm::trial_load * 1e12}]]
    set keep $rfb::deck_override
    set rfb::deck_override [dict create -tr $lc::data_tr]
    file mkdir [file join $dir at] [file join $dir below]
    lassign [tm::trial_fn $p extracted $c [file join $dir at] $what $T] fn_at
    lassign [tm::trial_fn $p extracted $c [file join $dir below] $what $T] fn_below
    set rw::keyed 1; set rw::reuse_from [lmap d [dict get $o -reuse] {file normalize $d}]
    set rc [catch {
        # each trial's figure rounded to 1 fs (0.000001 ns, far below any tolerance), so
        # that one figure reached by two sums gives one deck (the sample times are written
        # with seven digits)
        set at [{*}$fn_at [expr {[format %.6f $v] * 1e-9}]]
        # (not tried: 0, it cannot change a verdict that is FAIL already)
        set below 0; set tried [expr {$at ? 1 : 0}]
        if {$at} { set below [{*}$fn_below [expr {[format %.6f [expr {$v - $tol}]] * 1e-9}]] }
    } err]
    set rw::keyed 0; set rw::reuse_from {}
    set rfb::deck_override $keep
    if {$rc} { error $err }
    set f [open $dir.tsv w]
    puts $f "# $c $what: the Liberty figure and a trial on each side (benches/rf/clk_check.tcl, whole transients)"
    puts $f "liberty_ns\t$v\nat_figure\t[expr {$at ? "pass" : "fail"}]\nbelow_ns\t[format %.4f [expr {$v - $tol}]]\nbelow\t[expr {!$tried ? "not tried" : ($below ? "pass" : "fail")}]"
    close $f
    puts [format "%-3s %-6s Liberty %.4f ns: the trial (%s, arcs within 5 %%) %s there, %s at %.4f ns (tol %.4f ns)" $c $what $v \
        [join [tm::clk_patterns $what] +] [expr {$at ? "passes" : "FAILS"}] [expr {!$tried ? "not tried (the verdict is FAIL already)" : ($below ? "PASSES" : "fails")}] [expr {$v - $tol}] $tol]
    set bad [ck::judge $what $v $tol $at $below]
    if {[llength $bad]} { puts "clk_check: FAIL ([join $bad {; }])"; return 1 }
    puts "clk_check: the Liberty's $what at $c agrees with the trials"
    return 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "clk_check.tcl"} {
    if {[catch {ck::main $::argv} rc]} { puts stderr "clk_check: $rc"; exit 2 }
    exit $rc
}
