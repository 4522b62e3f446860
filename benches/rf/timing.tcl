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
namespace eval tm {}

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
proc tm::pass {p view corner dir cycles T when tag} {
    set r [rw::simulate $p $view $corner $dir $cycles $T $when $tag 10e-15 40e-12 0]
    set ::tm::last $r
    return [expr {[dict get $r bit_errors] == 0}]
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
            set cyc [rw::patterns $p worst]
            set fn [list apply {{p view c dir cyc t} {
                tm::pass $p $view $c $dir $cyc $t {} trial_$c
            }} $p $view $c $dir $cyc]
        }
        mpwh - mpwl {
            # the other phase long: the whole bench period T (a read bitline
            # discharged for a whole period must still precharge in the low
            # phase under test); inputs change 0.45 T before every edge
            set cyc [rw::patterns $p worst]
            set fn [list apply {{p view c dir cyc what T t} {
                set per [expr {$t + $T}]
                set keep $rfb::deck_override
                dict set rfb::deck_override -thigh [expr {$what eq "mpwh" ? $t : $T}]
                dict set rfb::deck_override -setup [expr {0.45 * $T / $per}]
                set rc [catch {tm::pass $p $view $c $dir $cyc $per {} trial_$c} ok]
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
