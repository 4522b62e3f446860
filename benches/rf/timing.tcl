# benches/rf/timing.tcl -- datasheet timing of the register file: minimum
# clock period, setup and hold of the write address, the write data and the
# read address to the rising clock edge. Same transient and bit-for-bit
# compare as benches/rf/readwrite.tcl (rw::simulate); each figure is a
# bisection over the quantity, a trial passing when every read of its cycle
# list returns the expected word.
#
#   tclsh benches/rf/timing.tcl ?-view schematic|extracted? ?-corners "tt ss ff"?
#        ?-params {..}? ?-what "period ws wh ds dh rs rh"?
#
#   period  'tight' pattern (tests/cases/rf), T bisected in [1, 6] ns
#   ws/wh   write address setup / hold: word A is written while the address
#           comes from (setup) or goes to (hold) word B; the reads of A and B
#           tell whether the write landed in A only
#   ds/dh   write data setup / hold: DIN changes to (setup) or away from
#           (hold) the written word near the edge
#   rs/rh   read address setup / hold: the read of A must return A's word
# Setup is the smallest time before the edge, hold the smallest time after
# it, at which the change still gives the right result (negative: the change
# may come after / before the edge). Resolution: FORM=full 20 ps, short 100 ps.
# Results: build/rf/<name>/timing_<view>/timing_<corner>.tsv (the datasheet reads them).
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
    }
    error "timing: unknown test '$what' (period ws wh ds dh rs rh)"
}

proc tm::subst {cycles p} {
    lassign [tm::words $p] A B X NX Z
    set out {}
    foreach c $cycles {
        lappend out [string map [list A $A B $B NX $NX X $X Z $Z] $c]
    }
    return $out
}

proc tm::pass {p view corner dir cycles T when tag} {
    set r [rw::simulate $p $view $corner $dir $cycles $T $when $tag 10e-15 40e-12 0]
    return [expr {[dict get $r bit_errors] == 0}]
}

# smallest x in [lo, hi] that passes (pass(x) assumed monotonic); the
# trial at hi must pass and the one at lo fail, or the range is reported
proc tm::bisect {fn lo hi res} {
    if {![{*}$fn $hi]} { return [list ">" $hi] }
    if {[{*}$fn $lo]} { return [list "<=" $lo] }
    while {$hi - $lo > $res} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[{*}$fn $mid]} { set hi $mid } else { set lo $mid }
    }
    return [list "=" $hi]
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
            set n 0
            if {$what eq "period"} {
                set cyc [rw::patterns $p tight]
                set fn [list apply {{p view c dir cyc t} {
                    tm::pass $p $view $c $dir $cyc $t {} trial_$c
                }} $p $view $c $sdir $cyc]
                lassign [tm::bisect $fn 1.0e-9 6.0e-9 $res] rel val
            } else {
                set fn [list apply {{p view c dir what T t} {
                    lassign [tm::trial $what $p $t $T] cyc when
                    tm::pass $p $view $c $dir [tm::subst $cyc $p] $T $when trial_$c
                }} $p $view $c $sdir $what $T]
                lassign [tm::bisect $fn -0.6e-9 1.0e-9 $res] rel val
            }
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
