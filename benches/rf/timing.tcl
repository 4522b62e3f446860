# benches/rf/timing.tcl -- datasheet timing of the register file: minimum
# clock period, minimum CLK pulse widths, setup and hold of the write address,
# the write data, the write enable, the read address and the read enable to
# the rising clock edge. Same transient and bit-for-bit compare as
# benches/rf/readwrite.tcl (rw::simulate); each figure is a bisection over the
# quantity, a trial passing when every checked cycle of its list returns the
# expected word.
#
#   tclsh benches/rf/timing.tcl ?-view schematic|extracted? ?-corners "tt ss ff"?
#        ?-params {..}? ?-what "period ws wh ds dh rs rh"?
#
#   period  'worst' pattern (tests/cases/rf, pat::worst: every kind of cycle the
#           block allows, each DOUT sampled at the end of its cycle, as a register
#           at the next rising edge takes it), T bisected in [0.4, 1] x the
#           bench period of the corner (50 % duty)
#   mpwh    minimum CLK high time: 'worst' pattern, low time T_bench (the other
#           phase long), high time bisected (inputs change 0.45 T_bench before
#           each edge)
#   mpwl    minimum CLK low time: the same with the high time T_bench
#   ws/wh   write address setup / hold: word A is written while the address
#           comes from (setup) or goes to (hold) word B; the reads of A and B
#           tell whether the write landed in A only
#   ds/dh   write data setup / hold: DIN changes to (setup) or away from
#           (hold) the written word near the edge
#   rs/rh   read address setup / hold: the read of A must return A's word
#   wes/weh write enable setup / hold, both directions in one trial: WE rising
#           into a write (it must land) and falling into a cycle that presents
#           another word's address and data (nothing may be written)
#   res/reh read enable setup / hold, both directions: RE rising into a read
#           (DOUT must take the word) and falling into a cycle that presents
#           another address (DOUT must hold the last word)
# The address and data tests change every bit at once, half of them rising and
# half falling (words A/B and X/~X), so each figure covers both directions.
# Setup is the smallest time before the edge, hold the smallest time after
# it, at which the change still gives the right result (negative: the change
# may come after / before the edge). Resolution: FORM=full 20 ps, short 100 ps.
# Results: build/rf/<name>/timing_<view>/timing_<corner>.tsv (the datasheet reads them).
# tm::measure is the single bisection used here and by benches/rf/liberty.tcl.
source [file join [file dirname [file normalize [info script]]] readwrite.tcl]
namespace eval tm {
    # The minimum period and the CLK pulse widths (tm::trial_fn period, mpwh, mpwl):
    # a trial passes when every checked DOUT bit is right AND every CLK->DOUT arc of
    # the run stays within the Liberty's: the latest rising / falling clock-to-out and
    # the largest rising / falling DOUT transition at most arc_tol above the reference
    # (arc_ref: the Liberty's cell_rise, cell_fall, rise_transition, fall_transition at
    # the trial's CLK transition and DOUT load, and the slew thresholds lower_rise
    # upper_rise lower_fall upper_fall as fractions of VDD). A figure measured so is
    # one at which the block works AND the Liberty's CLK->DOUT tables still hold.
    variable arc_tol 0.05
    variable arc_ref {}
    # the arcs the term judges (all four unless a characterisation run names fewer, and
    # says why in its record: benches/rf/liberty.tcl -terms)
    variable arc_terms {cell_rise cell_fall rise_transition fall_transition}
    # the CLK transition (ns, 20-80 %) of those trials: the largest the Liberty allows
    # on CLK (its max_transition, written by cells/rf/liberty.tcl from the trials'
    # record); the other inputs keep the caller's edge
    variable clk_slew 0.12
    # the DOUT load of every trial (F); the transient's maximum step (s) of the
    # setup/hold trials and of the minimum-period and pulse-width trials (their DOUT
    # transitions are compared with the Liberty's, characterised at 10 ps: on the
    # extracted rf16x16 at ff, worst pattern at 5 ns, 40 ps gave a rise transition of
    # 0.0624 ns and 20 ps 0.0559 ns against the Liberty's 0.0541 ns; reports/views_clk.md)
    variable trial_load 10e-15
    variable trial_tmax 40e-12
    variable clk_tmax 20e-12
    # the arcs of the last trial (tm::arc_figures), "" when it had bit errors
    variable last_arcs ""
}

# the test words: A, B (all address bits differ), data X and ~X, Z
proc tm::words {p} {
    set ab [dict get $p abits]
    set m [expr {(1 << [dict get $p bits]) - 1}]
    set A 0
    for {set i 1} {$i < $ab} {incr i 2} { set A [expr {$A | (1 << $i)}] }
    set B [expr {~$A & ((1 << $ab) - 1)}]
    set X [expr {$m / 3}]
    return [list $A $B $X [expr {$m ^ $X}] [expr {($m / 17) & $m}]]
}

# cycle list and change times of one trial; t = the time under test (s)
proc tm::trial {what p t T} {
    lassign [tm::words $p] A B X NX Z
    switch -- $what {
        ws { return [list [list {1 A Z 0 - -} {1 B NX 0 - -} {1 A X 0 - -} {0 - - 1 A X} {0 - - 1 B NX}] [dict create wa [list 2 [expr {-$t}]]]] }
        wh { return [list [list {1 B NX 0 - -} {1 A Z 0 - -} {1 A X 0 - -} {0 B - 1 A X} {0 - - 1 B NX}] [dict create wa [list 3 [expr {$t - $T}]]]] }
        ds { return [list [list {1 A NX 0 - -} {1 B NX 0 - -} {1 A X 0 - -} {0 - - 1 A X} {0 - - 1 B NX}] [dict create din [list 2 [expr {-$t}]]]] }
        dh { return [list [list {1 B NX 0 - -} {1 A Z 0 - -} {1 A X 0 - -} {0 - NX 1 A X}] [dict create din [list 3 [expr {$t - $T}]]]] }
        rs { return [list [list {1 A X 0 - -} {1 B NX 0 - -} {0 - - 1 B NX} {0 - - 1 A X}] [dict create ra [list 3 [expr {-$t}]]]] }
        rh { return [list [list {1 A X 0 - -} {1 B NX 0 - -} {0 - - 1 A X} {0 - - 1 A X} {0 - - 0 B -}] [dict create ra [list 4 [expr {$t - $T}]]]] }
        wes { return [list [list {1 A Z 0 - -} {1 B Z 0 - -} {0 B NX 0 - -} {1 A X 0 - -} {0 B NX 1 A X} {0 - - 1 B Z}] \
                  [dict create we [list 3 [expr {-$t}] 4 [expr {-$t}]]]] }
        weh { return [list [list {1 A Z 0 - -} {1 B Z 0 - -} {1 A X 0 - -} {0 B NX 1 A X} {1 A Z 1 B Z}] \
                  [dict create we [list 3 [expr {$t - $T}] 4 [expr {$t - $T}]]]] }
        res { return [list [list {1 A X 0 - -} {1 B NX 0 - -} {0 - - 1 A X} {0 - - 0 B X} {0 - - 1 B NX}] \
                  [dict create re [list 3 [expr {-$t}] 4 [expr {-$t}]]]] }
        reh { return [list [list {1 A X 0 - -} {1 B NX 1 A X} {0 - - 1 B NX} {0 - - 0 A NX} {0 - - 1 A X}] \
                  [dict create re [list 3 [expr {$t - $T}] 4 [expr {$t - $T}]]]] }
    }
    error "timing: unknown test '$what' ([join [tm::tests] { }])"
}

proc tm::tests {} { return {period mpwh mpwl ws wh ds dh wes weh rs rh res reh} }

proc tm::subst {cycles p} {
    lassign [tm::words $p] A B X NX Z
    set out {}
    foreach c $cycles {
        lappend out [string map [list A $A B $B NX $NX X $X Z $Z] $c]
    }
    return $out
}

# (tm::last: the whole result of the last trial, rw::simulate; benches/rf/period_arc_check.tcl
# takes the clock-to-out of its trial from it)
proc tm::pass {p view corner dir cycles T when tag {tmax ""}} {
    if {$tmax eq ""} { set tmax $tm::trial_tmax }
    set r [rw::simulate $p $view $corner $dir $cycles $T $when $tag $tm::trial_load $tmax 0]
    set ::tm::last $r
    return [expr {[dict get $r bit_errors] == 0}]
}

# The largest of a list of figures (a later edge, a slower transition). An empty
# list is an error (no figure is never 0).
proc tm::worst {vals} {
    if {![llength $vals]} { error "no figure to take the worst of" }
    set w [lindex $vals 0]
    foreach v $vals { if {$v > $w} { set w $v } }
    return $w
}

# Every DOUT edge of the reads of a run: W the waveforms (rfb::waves), times the
# CLK 50 % points of the cycles, thr dict lower_rise upper_rise lower_fall
# upper_fall (fractions). -> list of {delay_s bit word rise|fall transition_s};
# a read bit whose DOUT crosses VDD/2 but not both thresholds: an error, or with
# partial 1 an edge whose transition is "" (a glitch of a bit that ends where it
# began: its last VDD/2 crossing still counts as a clock-to-out, DOUT is not settled
# before it; it has no transition to compare).
proc tm::edges {W cycles times T vdd bits thr {partial 0}} {
    set tl [dict get $W time]
    set E {}
    foreach c $cycles tk $times k [lsearch -all $cycles *] {
        lassign $c we wa wd re ra ex
        if {!$re || $ex eq "-"} continue
        set ia [rw::find $tl [expr {$tk - 0.01 * $T}]]
        set ib [rw::find $tl [expr {$tk + 0.98 * $T}]]
        set tt [lrange $tl $ia $ib]; set ta [lindex $tt 0]; set tb [lindex $tt end]
        for {set b 0} {$b < $bits} {incr b} {
            set vl [lrange [dict get $W dout$b] $ia $ib]
            set tc [rfb::last_cross $tt $vl [expr {$vdd / 2}] $ta $tb]
            if {$tc eq ""} continue
            set d [expr {[lindex $vl end] > $vdd / 2 ? "rise" : "fall"}]
            set tlo [rfb::last_cross $tt $vl [expr {[dict get $thr lower_$d] * $vdd}] $ta $tb]
            set thi [rfb::last_cross $tt $vl [expr {[dict get $thr upper_$d] * $vdd}] $ta $tb]
            if {$tlo eq "" || $thi eq ""} {
                if {$partial} { lappend E [list [expr {$tc - $tk}] $b $ra $d ""]; continue }
                error "cycle $k (word $ra) DOUT\[$b\] crosses VDD/2 ($d) but not both slew thresholds in its cycle: no transition"
            }
            lappend E [list [expr {$tc - $tk}] $b $ra $d [expr {abs($thi - $tlo)}]]
        }
    }
    return $E
}

# The arcs of a run from its edges E (tm::edges): dict cell_rise cell_fall (the
# latest clock-to-out, ns), cell_rise_at cell_fall_at, rise_transition
# fall_transition (the largest, ns), rise_edges fall_edges. A direction without an
# edge: an error (nothing to compare).
proc tm::arc_figures {E} {
    set M {}
    foreach d {rise fall} {
        set ed [lsearch -all -inline -index 3 $E $d]
        if {![llength $ed]} { error "no $d DOUT edge in the run: nothing to compare" }
        lassign [rw::latest_edge $ed $d] dl b w
        dict set M cell_$d [format %.5f [expr {$dl * 1e9}]]
        dict set M cell_${d}_at "bit $b word $w"
        # (edges without a transition, tm::edges partial: their delay counts above, not here)
        dict set M ${d}_transition [format %.5f [expr {[tm::worst [lsearch -all -inline -not [lmap e $ed {lindex $e 4}] {}]] * 1e9}]]
        dict set M ${d}_edges [llength $ed]
        dict set M ${d}_glitches [llength [lsearch -all -index 4 $ed {}]]
    }
    return $M
}

# The arc term of the minimum-period and pulse-width trials: the arcs M
# (tm::arc_figures) against the reference ref (tm::arc_ref) -> the reasons against
# (none: within arc_tol above every reference figure). Only the upper side counts:
# the trial asks whether the arcs have grown past the Liberty's, not whether the
# Liberty is pessimistic (benches/rf/period_arc_check.tcl judges both sides).
proc tm::arc_judge {M ref} {
    variable arc_tol; variable arc_terms
    set bad {}
    if {![llength $arc_terms]} { error "the arc term judges no arc (tm::arc_terms is empty)" }
    foreach k $arc_terms {
        if {$k ni {cell_rise cell_fall rise_transition fall_transition}} { error "tm::arc_terms: unknown arc '$k'" }
        if {![dict exists $ref $k] || ![string is double -strict [dict get $ref $k]] || [dict get $ref $k] <= 0} {
            error "the arc reference has no $k (tm::arc_ref: '$ref')"
        }
        set m [dict get $M $k]; set l [dict get $ref $k]
        if {$m > $l * (1.0 + $arc_tol)} {
            lappend bad [format "%s %.4f ns > %.4f ns (the reference %.4f ns + %g %%)" $k $m [expr {$l * (1.0 + $arc_tol)}] $l [expr {$arc_tol * 100}]]
        }
    }
    return $bad
}

# One minimum-period or pulse-width trial: the cycles at period per (the caller set
# -thigh/-setup for a pulse width), CLK at tm::clk_slew, every DOUT loaded with
# trial_load; passes when no bit is wrong and tm::arc_judge finds nothing.
# tm::last_arcs: the arcs and their verdict (a run with bit errors: bits only).
proc tm::clk_pass {p view c dir cyc per tag} {
    variable arc_ref; variable clk_slew
    if {![llength $arc_ref]} {
        error "the minimum-period and pulse-width trials need the CLK->DOUT reference (tm::arc_ref: the Liberty's arcs at CLK $clk_slew ns, DOUT [expr {$tm::trial_load * 1e12}] pF)"
    }
    set keep $rfb::deck_override
    dict set rfb::deck_override -trclk [expr {$clk_slew * 1e-9 / 0.6}]
    set rc [catch {tm::pass $p $view $c $dir $cyc $per {} $tag $tm::clk_tmax} ok]
    set rfb::deck_override $keep
    if {$rc} { error $ok }
    set ::tm::last_arcs ""
    if {!$ok} { return 0 }
    set bits [dict get $p bits]
    set names {clk}
    for {set b 0} {$b < $bits} {incr b} { lappend names dout$b }
    lappend names ivdd
    set W [rfb::waves [file join $dir waves_$tag.txt] $names]
    # a DOUT bit that dips through VDD/2 and comes back (the output latch is transparent
    # while the read resolves): its last crossing counts as a clock-to-out (tm::edges partial)
    set E [tm::edges $W $cyc $::rw::last_times $per [sim::vdd $c] $bits $arc_ref 1]
    set M [tm::arc_figures $E]
    set bad [tm::arc_judge $M $arc_ref]
    dict set M arc_bad $bad
    set ::tm::last_arcs $M
    return [expr {[llength $bad] == 0}]
}

# the patterns of the CLK trials: the minimum period and the CLK high time the
# 'worst' pattern; the CLK low time the 'worst' pattern followed by 'clk_low'
# (write-only cycles, an idle cycle moving every address and DIN bit, then the
# first reads of words holding all ones: reports/rf_clk_low.md, the writes a short
# low phase loses)
proc tm::clk_patterns {what} {
    return [expr {$what eq "mpwl" ? {worst clk_low} : {worst}}]
}

# smallest x in [lo, hi] that passes (pass(x) assumed monotonic); the
# trial at hi must pass and the one at lo fail, or the range is reported.
# The ends are tried only when the midpoints did not already show them: if
# some midpoint passed and some failed, the bracket is proven by those trials
# (the same figure as trying both ends first, two transients fewer).
# tm::bracket: after a bisection, {last failing, first passing} trial point
# (ends of the window included when they were tried), "" where none was seen.
proc tm::bisect {fn lo hi res} {
    variable bracket {"" ""}
    set lo0 $lo; set hi0 $hi
    set seen_pass 0; set seen_fail 0
    while {$hi - $lo > $res} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[{*}$fn $mid]} { set hi $mid; set seen_pass 1 } else { set lo $mid; set seen_fail 1 }
    }
    if {!$seen_pass} {
        if {![{*}$fn $hi0]} { set bracket [list $hi0 ""]; return [list ">" $hi0] }
        set seen_pass 1
    }
    if {!$seen_fail} {
        if {[{*}$fn $lo0]} { set bracket [list "" $lo0]; return [list "<=" $lo0] }
    }
    set bracket [list $lo $hi]
    return [list "=" $hi]
}

# The search windows of a figure (s), first to last (the next one is tried
# when the figure is outside the last): the minimum period between 0.5 T and
# 0.8 T of the corner's bench period T, then between 0.4 T and T (at which
# every pattern passes); a pulse width between 0.1 ns and T/2, then up to T;
# setup and hold between -0.6 and 1.0 ns.
proc tm::windows {what T} {
    switch -- $what {
        period { return [list [list [expr {0.5 * $T}] [expr {0.8 * $T}]] [list [expr {0.4 * $T}] $T]] }
        mpwh - mpwl { return [list [list 0.1e-9 [expr {$T / 2.0}]] [list 0.1e-9 $T]] }
        default { return {{-0.6e-9 1.0e-9}} }
    }
}
proc tm::window {what T} { return [lindex [tm::windows $what $T] end] }

# The trial of a figure as a command prefix: {*}$fn t -> 1 if the trial at t
# passes. T: the bench period of the corner; rfb::deck_override (CLK edge)
# stays as the caller set it. -> {fn window}
proc tm::trial_fn {p view c dir what T} {
    switch -- $what {
        period {
            set cyc [rw::patterns $p [tm::clk_patterns $what]]
            set fn [list apply {{p view c dir cyc t} {
                tm::clk_pass $p $view $c $dir $cyc $t trial_$c
            }} $p $view $c $dir $cyc]
        }
        mpwh - mpwl {
            # the other phase long: the whole bench period T (a read bitline
            # discharged for a whole period must still precharge in the low
            # phase under test); inputs change 0.45 T before every edge
            set cyc [rw::patterns $p [tm::clk_patterns $what]]
            set fn [list apply {{p view c dir cyc what T t} {
                set per [expr {$t + $T}]
                set keep $rfb::deck_override
                dict set rfb::deck_override -thigh [expr {$what eq "mpwh" ? $t : $T}]
                dict set rfb::deck_override -setup [expr {0.45 * $T / $per}]
                set rc [catch {tm::clk_pass $p $view $c $dir $cyc $per trial_$c} ok]
                set rfb::deck_override $keep
                if {$rc} { error $ok }
                return $ok
            }} $p $view $c $dir $cyc $what $T]
        }
        default {
            set fn [list apply {{p view c dir what T t} {
                lassign [tm::trial $what $p $t $T] cyc when
                tm::pass $p $view $c $dir [tm::subst $cyc $p] $T $when trial_$c
            }} $p $view $c $dir $what $T]
        }
    }
    return [list $fn [tm::window $what $T]]
}

# One figure by bisection: {relation value_s}. T: the bench period of the
# corner; lo/hi: the search window (default: the whole range of the test);
# res: resolution (s). rfb::deck_override (CLK edge) stays as the caller set it.
proc tm::measure {p view c dir what T res {lo ""} {hi ""}} {
    lassign [tm::trial_fn $p $view $c $dir $what $T] fn win
    if {$lo eq ""} { set lo [lindex $win 0] }
    if {$hi eq ""} { set hi [lindex $win 1] }
    return [tm::bisect $fn $lo $hi $res]
}

# The reference of a view that has no Liberty (tm::main, the schematic): the arcs of
# the trial's own pattern at the bench period T, 50 % duty, CLK at tm::clk_slew,
# thresholds 20 / 80 % -> a dict for tm::arc_ref
proc tm::self_ref {p view c dir what T} {
    set cyc [rw::patterns $p [tm::clk_patterns $what]]
    set thr [dict create lower_rise 0.2 upper_rise 0.8 lower_fall 0.2 upper_fall 0.8]
    set keep $rfb::deck_override
    dict set rfb::deck_override -trclk [expr {$tm::clk_slew * 1e-9 / 0.6}]
    set rc [catch {tm::pass $p $view $c $dir $cyc $T {} ref_$c $tm::clk_tmax} ok]
    set rfb::deck_override $keep
    if {$rc} { error $ok }
    if {!$ok} { error "the [join [tm::clk_patterns $what] +] pattern fails at the bench period [expr {$T * 1e9}] ns ($c, $view): no reference arcs" }
    set bits [dict get $p bits]
    set names {clk}
    for {set b 0} {$b < $bits} {incr b} { lappend names dout$b }
    lappend names ivdd
    set W [rfb::waves [file join $dir waves_ref_$c.txt] $names]
    set M [tm::arc_figures [tm::edges $W $cyc $::rw::last_times $T [sim::vdd $c] $bits $thr]]
    return [dict merge $thr [dict filter $M key cell_rise cell_fall rise_transition fall_transition]]
}

proc tm::main {argv} {
    set form [rfb::form]
    set o [rfb::opts $argv [dict create -view schematic -corners {tt ss ff} -params {} \
        -what {period ws wh ds dh rs rh}]]
    set p [rf::params {*}[dict get $o -params]]
    set view [dict get $o -view]
    set dir [file join [rfb::builddir $p] timing_$view]
    file mkdir $dir
    set res [expr {$form eq "full" ? 20e-12 : 100e-12}]
    foreach c [dict get $o -corners] {
        set out [file join $dir timing_$c.tsv]
        set sdir [file join $dir $c]
        file mkdir $sdir
        set rows {}
        if {[file exists $out]} {
            foreach r [spec::read_tsv $out] { dict set rows [lrange $r 0 1] $r }
        }
        set T [dict get $rw::period $c]
        foreach what [dict get $o -what] {
            set t0 [clock seconds]
            if {$what in {period mpwh mpwl}} {
                # no Liberty for this view: the arcs of the same pattern at the bench period
                set tm::arc_ref [tm::self_ref $p $view $c $sdir $what $T]
            }
            lassign [tm::measure $p $view $c $sdir $what $T $res] rel val
            set ns [format %.3f [expr {$val * 1e9}]]
            puts [format "%-3s %-10s %-6s %s %s ns  (%d s)" $c $view $what $rel $ns [expr {[clock seconds] - $t0}]]
            dict set rows [list $c $what] [list $c $what $rel $ns [format %.3f [expr {$T * 1e9}]] [expr {$res * 1e9}]]
            set f [open $out.tmp w]
            puts $f "# corner\twhat\trelation\tvalue_ns\ttest_period_ns\tresolution_ns  (benches/rf/timing.tcl, FORM=$form)"
            foreach k [lsort [dict keys $rows]] { puts $f [join [dict get $rows $k] \t] }
            close $f
            file rename -force $out.tmp $out
        }
        puts "wrote $out"
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "timing.tcl"} {
    if {[catch {tm::main $::argv} err]} { puts stderr "timing: $err"; exit 1 }
}
