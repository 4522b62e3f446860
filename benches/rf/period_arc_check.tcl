# benches/rf/period_arc_check.tcl -- the clock-to-out and DOUT transitions of the
# extracted block at its Liberty's minimum period (default corner ss), against spec
# row R2 and against the Liberty's own CLK->DOUT tables. One whole transient of the
# 'worst' pattern (tm::trial_fn period, tm::pass: the characterisation's own trial,
# the deck of benches/rf/clk_check.tcl's trial at the figure) at the Liberty's
# minimum_period; from its waveforms, every read whose DOUT bit changes gives an
# edge: clock-to-out = the latest DOUT crossing of VDD/2 after CLK's 50 % point
# (rw::latest_edge), rising and falling apart; transition = the time between the
# crossings of the Liberty's slew_lower / slew_upper thresholds (the method of the
# characterisation, benches/rf/liberty.tcl lc::edges), the largest per direction.
# The verdict (pa::judge), each term on its own:
#   the worst pattern works at the minimum period (no bit error);
#   the latest clock-to-out (rise and fall) <= spec row R2's limit (read from spec/spec.tsv);
#   the latest rising / falling clock-to-out within 5 % of cell_rise / cell_fall,
#   the largest rising / falling transition within 5 % of rise_transition /
#   fall_transition, each table interpolated (lib::lookup) at the trial's CLK slew
#   (tm::clk_slew, 0.12 ns) and DOUT load (0.01 pF).
#
#   tclsh benches/rf/period_arc_check.tcl ?-params {..}? ?-corner ss? ?-lib F? ?-dir D?
#        ?-reuse "folder ..."?
#   tclsh benches/rf/period_arc_check.tcl -record R -lib F     (judge a record only, no simulation)
#   tclsh benches/rf/period_arc_check.tcl -names "n1 n2 .." ?-corner ss?
#        (the records of several variants against their committed views: one verdict)
# -judge 0: measure and write the record only (exit 0 once it is written; the
# gate's measuring checks, so that the planted cases that judge their record
# can run after them while the verdict itself is a listed miss).
#
# Writes D/<corner>.tsv (the measurement record; D default build/rf/<name>/period_arc)
# and the trial's run in D/<corner>/. Exit 1 when the block or the Liberty fails a
# term, 2 when it cannot judge: no DOUT edge of a direction, an edge without its
# threshold crossings, a Liberty without one of the figures (minimum_period, a
# CLK->DOUT table, a slew threshold), the bench's point outside a table's axes, a
# record of another minimum period or other thresholds than the Liberty's.
# -reuse: as benches/rf/clk_check.tcl (a trial folder whose key equals this deck's
# gives its results).
source [file join [file dirname [file normalize [info script]]] clk_check.tcl]
source [file join $::cetaf_root cells rf variants.tcl]
namespace eval pa {
    variable tol_rel 0.05
}

# spec row R2: {op limit_ns} from spec/spec.tsv (an error without it)
proc pa::r2 {} {
    foreach r [spec::read_tsv [file join $::cetaf_root spec spec.tsv]] {
        if {[lindex $r 0] eq "R2"} {
            set op [lindex $r 4]; set lim [lindex $r 5]
            if {$op ne "<=" || ![string is double -strict $lim] || [lindex $r 6] ne "ns"} { error "spec/spec.tsv row R2 is not a '<= x ns' limit: $r" }
            return [list $op $lim]
        }
    }
    error "spec/spec.tsv has no row R2"
}

# The Liberty's figures at a CLK slew and DOUT load: benches/rf/clk_check.tcl ck::lib_arcs
proc pa::lib_figures {path n slew load} { return [ck::lib_arcs $path $n $slew $load] }

# The worst of a list of figures: the LARGEST (timing.tcl tm::worst)
proc pa::worst {vals} { return [tm::worst $vals] }

# Every DOUT edge of the reads of a run (timing.tcl tm::edges, the minimum-period
# trials' own measurement)
# (partial 1: a bit that dips through VDD/2 and returns counts by its last crossing, as
# in the trials, and has no transition to compare)
proc pa::edges {W cycles times T vdd bits thr} { return [tm::edges $W $cycles $times $T $vdd $bits $thr 1] }

# The measurement record of a run: r (rw::simulate's result), E (pa::edges) ->
# dict of the figures (ns) the judgement compares
proc pa::figures {r E} {
    set M [dict create bit_errors [dict get $r bit_errors] reads [dict get $r reads] edges [llength $E]]
    # the trials' own figures (timing.tcl tm::arc_figures: the latest edge, the largest
    # transition of the edges that have one)
    set M [dict merge $M [tm::arc_figures $E]]
    # the same latest edges as rw::simulate's own (clk_to_out_rise_ns / _fall_ns)
    foreach d {rise fall} {
        set o [dict get $r clk_to_out_${d}_ns]
        if {![string is double -strict $o] || abs($o - [dict get $M cell_$d]) > 1e-4} {
            error "the latest $d edge [dict get $M cell_$d] ns is not rw::simulate's clk_to_out_${d}_ns '$o'"
        }
    }
    return $M
}

# The judgement: a record M against the Liberty figures want (pa::lib_figures)
# and R2 {op limit}. Prints one line per figure. -> the reasons against (none: agrees)
proc pa::judge {M want r2} {
    variable tol_rel
    set bad {}
    if {abs([dict get $M period_ns] - [dict get $want period]) > 1e-6} {
        error "the record was measured at [dict get $M period_ns] ns, the Liberty's minimum period is [dict get $want period] ns: measure again"
    }
    foreach k {slew load lower_rise upper_rise lower_fall upper_fall} {
        if {abs([dict get $M $k] - [dict get $want $k]) > 1e-9} { error "the record's $k [dict get $M $k] is not the Liberty's [dict get $want $k]: measure again" }
    }
    set c [dict get $M corner]
    puts [format "%-3s the worst pattern at the Liberty's minimum period %.4f ns: %d bit error(s), %d reads, %s DOUT edges" \
        $c [dict get $want period] [dict get $M bit_errors] [dict get $M reads] [dict get $M edges]]
    if {[dict get $M bit_errors] > 0} {
        lappend bad "the worst pattern fails at the Liberty's minimum period [format %.4f [dict get $want period]] ns ([dict get $M bit_errors] bit errors): the figure is too small"
        return $bad
    }
    lassign $r2 op lim
    foreach d {rise fall} {
        set m [dict get $M cell_$d]
        puts [format "%-3s clock-to-out %-4s %.4f ns (latest, %s): spec R2 %s %s ns: %s" $c $d $m [dict get $M cell_${d}_at] $op $lim \
            [expr {$m <= $lim ? "met" : "NOT MET"}]]
        if {$m > $lim} { lappend bad "R2: the latest $d clock-to-out [format %.4f $m] ns > $lim ns" }
    }
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set m [dict get $M $k]; set l [dict get $want $k]
        set dev [expr {($l - $m) / $m * 100}]
        puts [format "%-3s %-16s Liberty %.4f ns, measured %.4f ns (%+.2f %%) at CLK slew %s ns, load %s pF" $c $k $l $m $dev \
            [dict get $want slew] [dict get $want load]]
        if {abs($dev) > $tol_rel * 100} { lappend bad "$k: the Liberty's [format %.4f $l] ns differs from the measurement [format %.4f $m] ns by [format %+.1f $dev] %" }
    }
    return $bad
}

proc pa::verdict {lib bad} {
    if {[llength $bad]} { puts "period_arc_check: FAIL: [file tail $lib]: [join $bad {; }]"; return 1 }
    puts "period_arc_check: [file tail $lib]: the worst pattern works at its minimum period, clock-to-out meets R2, CLK->DOUT and transitions agree (5 %)"
    return 0
}

# one run at the Liberty's minimum period -> the record (written to D/<corner>.tsv)
proc pa::measure {p c lib dir reuse} {
    set n [dict get $p name]
    # the trials' CLK transition and DOUT load (benches/rf/timing.tcl tm::clk_slew, tm::trial_load)
    set slew $tm::clk_slew; set load [expr {$tm::trial_load * 1e12}]
    set want [pa::lib_figures $lib $n $slew $load]
    set tm::arc_ref $want
    set v [dict get $want period]
    set T [dict get $rw::period $c]
    set keep $rfb::deck_override
    set rfb::deck_override [dict create -tr $lc::data_tr]
    file delete -force [file join $dir $c]; file mkdir [file join $dir $c]
    lassign [tm::trial_fn $p extracted $c [file join $dir $c] period $T] fn
    set rw::keyed 1; set rw::reuse_from [lmap d $reuse {file normalize $d}]
    set t0 [clock seconds]
    set rc [catch {
        # the figure rounded to 1 fs as benches/rf/clk_check.tcl does (the same deck)
        set tp [expr {[format %.6f $v] * 1e-9}]
        {*}$fn $tp
        set r $::tm::last; set times $::rw::last_times
    } err]
    set rw::keyed 0; set rw::reuse_from {}
    set rfb::deck_override $keep
    if {$rc} { error $err }
    # the bench's CLK edge and DOUT load as the run has them
    if {abs([dict get $r clk_slew_ns] - $slew) > 1e-9 || abs([dict get $r dout_load_pF] - $load) > 1e-9} {
        error "the run's CLK slew [dict get $r clk_slew_ns] ns / DOUT load [dict get $r dout_load_pF] pF are not the bench's $slew / $load"
    }
    set vdd [sim::vdd $c]; set bits [dict get $p bits]
    set names {clk}
    for {set b 0} {$b < $bits} {incr b} { lappend names dout$b }
    lappend names ivdd
    set W [rfb::waves [file join $dir $c waves_trial_$c.txt] $names]
    set M [dict create name $n corner $c lib [file tail $lib] period_ns $v slew $slew load $load]
    foreach k {lower_rise upper_rise lower_fall upper_fall} { dict set M $k [dict get $want $k] }
    if {[dict get $r bit_errors] > 0} {
        dict set M bit_errors [dict get $r bit_errors]; dict set M reads [dict get $r reads]; dict set M edges -
    } else {
        set E [pa::edges $W [rw::patterns $p worst] $times $tp $vdd $bits $want]
        set M [dict merge $M [pa::figures $r $E]]
    }
    dict set M sim_s [expr {[clock seconds] - $t0}]
    lc::write_kv [file join $dir $c.tsv] $M "corner $c: period_arc_check at the Liberty's minimum period"
    return [list $M $want]
}

# a record file against a Liberty file -> the reasons against (pa::judge)
proc pa::judge_record {rec lib r2} {
    if {![file exists $rec]} { error "record $rec missing (run benches/rf/period_arc_check.tcl first)" }
    set M [lc::read_kv $rec]
    foreach k {name corner period_ns slew load bit_errors lower_rise upper_rise lower_fall upper_fall} {
        if {![dict exists $M $k]} { error "the record $rec has no '$k'" }
    }
    puts "period_arc_check: the record [file tail $rec] of [dict get $M name] against [file tail $lib]"
    set want [pa::lib_figures $lib [dict get $M name] [dict get $M slew] [dict get $M load]]
    return [pa::judge $M $want $r2]
}

proc pa::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corner ss -lib "" -dir "" -reuse {} -record "" -judge 1 -names ""]]
    if {[catch {llength [dict get $o -reuse]}]} { error "option '-reuse' = '[dict get $o -reuse]' not allowed (a list of folders)" }
    if {[dict get $o -judge] ni {0 1}} { error "option '-judge' = '[dict get $o -judge]' not allowed (0 or 1)" }
    set r2 [pa::r2]
    if {[dict get $o -record] ne ""} {
        set lib [dict get $o -lib]
        if {$lib eq ""} { error "-record needs -lib" }
        return [pa::verdict $lib [pa::judge_record [dict get $o -record] $lib $r2]]
    }
    if {[dict get $o -names] ne ""} {
        # the records of several variants (build/rf/<name>/period_arc/<corner>.tsv, written by
        # runs with -judge 0) against their committed Liberty views: one verdict for all
        # (a record or view that cannot be judged: exit 2 after the others are judged)
        set c [dict get $o -corner]; set nbad 0; set refused {}
        foreach n [dict get $o -names] {
            set p [rf::params {*}[dict get [variants::get $n] params]]
            set lib [file join $::cetaf_root views $n [lv::file_name $n $c]]
            if {[catch {pa::judge_record [file join [rfb::builddir $p] period_arc $c.tsv] $lib $r2} bad]} {
                puts "period_arc_check: $n: cannot judge: $bad"; lappend refused $n; continue
            }
            if {[pa::verdict $lib $bad]} { incr nbad }
        }
        if {[llength $refused]} { error "cannot judge [join $refused {, }]" }
        puts "period_arc_check: [expr {[llength [dict get $o -names]] - $nbad}] of [llength [dict get $o -names]] variants pass ([join [dict get $o -names] {, }])"
        return [expr {$nbad > 0}]
    }
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]; set c [dict get $o -corner]
    if {![dict exists $rw::period $c]} { error "option '-corner' = '$c' not allowed" }
    set lib [dict get $o -lib]
    if {$lib eq ""} { set lib [file join $::cetaf_root views $n [lv::file_name $n $c]] }
    set dir [expr {[dict get $o -dir] eq "" ? [file join [rfb::builddir $p] period_arc] : [file normalize [dict get $o -dir]]}]
    lassign [pa::measure $p $c $lib $dir [dict get $o -reuse]] M want
    puts "period_arc_check: $n $c, record [string range [file join $dir $c.tsv] [string length [file normalize $::cetaf_root]/] end] (sim [dict get $M sim_s] s)"
    set bad [pa::judge $M $want $r2]
    if {![dict get $o -judge]} {
        puts "period_arc_check: measured only (-judge 0): the verdict is the record's judgement (-record, -names)[expr {[llength $bad] ? ", which will fail: [join $bad {; }]" : ""}]"
        return 0
    }
    return [pa::verdict $lib $bad]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "period_arc_check.tcl"} {
    if {[catch {pa::main $::argv} rc]} { puts stderr "period_arc_check: $rc"; exit 2 }
    exit $rc
}
