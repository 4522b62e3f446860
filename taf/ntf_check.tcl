# ntf_check.tcl -- equation (1) as implemented in taf/ntf.tcl and the model:
#  1. shift-and-add: ntf::amul x A == x*A for every A in [-2^F, 2^F];
#  2. for every mode/order and every A: the coefficients equal the expansion
#     of eq. (1) written out here independently, c0 = 1, and |NTF| = 0 at
#     each predicted notch;
#  3. the worst-case shaped-error range L1 = sum|c_k| per mode over all A, and
#     the output width it needs, log2(L1 + 2^M) (eq. (3)-(4) with L1 for the
#     infinity norm; equal for bp2);
#  4. the bit-exact model at full-scale inputs (constant 0, constant max,
#     random) never flags ovf where L1 <= 2^N - 2^M, and the worst output codes.
# tclsh taf/ntf_check.tcl ?-F 5? ?-P 13 -K 10 -N 4? ?-out build/taf/ntf.tsv?
set here [file dirname [file normalize [info script]]]
source [file join $here dsm_model.tcl]
source [file join $here rng.tcl]
source [file join $here tsv.tcl]
namespace eval ntfc {}

proc ntfc::expected {mode order a} {
    switch $mode {
        lp { return [lindex {{} {1 -1} {1 -2 1} {1 -3 3 -1}} $order] }
        hp { return [lindex {{} {1 1} {1 2 1} {1 3 3 1}} $order] }
        bp { return [expr {$order == 1 ? [list 1 $a 1] : [list 1 [expr {2*$a}] [expr {$a*$a+2}] [expr {2*$a}] 1]}] }
        dblp { return [list 1 [expr {$a-1}] [expr {1-$a}] -1] }
        dbhp { return [list 1 [expr {$a+1}] [expr {$a+1}] 1] }
    }
}

# the worst-case shaped-error range of a mode: the LARGEST L1 over A, kept
# with its A (the first A of a tie) in the dict tag -> {l1 A}
proc ntfc::keep_worst {l1max tag l1 A} {
    if {![dict exists $l1max $tag] || $l1 > [lindex [dict get $l1max $tag] 0]} { dict set l1max $tag [list $l1 $A] }
    return $l1max
}
# the model's output codes {d ovf} -> {smallest largest n_ovf}: the range of
# the codes it reached without overflow (99 -1 when every sample overflowed)
proc ntfc::code_range {r} {
    set novf 0; set dmin 99; set dmax -1
    foreach v $r { lassign $v d ov; incr novf $ov; if {!$ov} { set dmin [expr {min($dmin,$d)}]; set dmax [expr {max($dmax,$d)}] } }
    return [list $dmin $dmax $novf]
}

proc ntfc::main {argv} {
    set o [param::merge {-F 5 -P 13 -K 10 -N 4 -seed 11 -out build/taf/ntf.tsv} $argv]
    set F [dict get $o -F]
    set base [dsm::params P [dict get $o -P] K [dict get $o -K] N [dict get $o -N] F $F]
    set M [expr {[dict get $base P] - [dict get $base K]}]
    set N [dict get $base N]
    set fails 0
    set rows {}
    # 1
    set bad 0
    for {set A [expr {-(1<<$F)}]} {$A <= (1<<$F)} {incr A} {
        foreach x {0 1 -1 7 -1000 12345 -524288 1048575} {
            if {[ntf::amul $x $A] != $x*$A} { incr bad }
        }
    }
    puts "ntf_check: shift-and-add a*x == A*x for all A in \[-2^$F, 2^$F\]: [expr {$bad ? "FAIL ($bad)" : "pass"}]"
    if {$bad} { incr fails }
    # 2 and 3
    set l1max {}
    for {set A [expr {-(1<<$F)}]} {$A <= (1<<$F)} {incr A} {
        set a [expr {double($A)/(1<<$F)}]
        foreach p [ntf::all_modes $A $F] {
            set tag [dict get $p mode][dict get $p order]
            set c [ntf::coeffs $p]
            set x [ntfc::expected [dict get $p mode] [dict get $p order] $a]
            set ok [expr {[llength $c] == [llength $x] && [lindex $c 0] == 1.0}]
            foreach ci $c xi $x { if {$xi eq "" || abs($ci - $xi) > 1e-12} { set ok 0 } }
            foreach f0 [ntf::notches $p] { if {[ntf::mag $c $f0] > 1e-9} { set ok 0 } }
            if {!$ok} { incr fails; puts "  FAIL $tag A=$A: coefficients {$c}, eq. (1) {$x}, notches [ntf::notches $p]" }
            set l1 [ntf::l1 $c]
            set l1max [ntfc::keep_worst $l1max $tag $l1 $A]
        }
    }
    puts "ntf_check: coefficients of all modes and all [expr {2*(1<<$F)+1}] values of A against eq. (1): [expr {$fails ? "FAIL" : "pass"}]"
    puts "  mode   worst L1 (at A)    bits needed log2(L1+2^M)"
    dict for {tag v} $l1max {
        lassign $v l1 A
        set nb [expr {log($l1 + 2**$M)/log(2)}]
        puts [format "  %-6s %8.4f (A=%+d)   %.3f%s" $tag $l1 $A $nb [expr {$nb > $N + 1e-9 ? "  > N=$N" : ""}]]
        lappend rows [list $tag l1_worst [format %.4f $l1] $A [format %.3f $nb]]
    }
    # 4: model at extreme inputs
    rng::seed [dict get $o -seed]
    set P [dict get $base P]
    set amax [expr {int(floor((sqrt(2.0**$N - 2.0**$M)/2 - 1)*2*(1<<$F)))}]
    set xs [concat [lrepeat 300 0] [lrepeat 300 [expr {(1<<$P)-1}]]]
    for {set i 0} {$i < 3000} {incr i} { lappend xs [rng::int 0 [expr {(1<<$P)-1}]] }
    # alternate extremes: the largest swing of the input itself
    for {set i 0} {$i < 600} {incr i} { lappend xs [expr {($i/[expr {1+$i%3}]) % 2 ? (1<<$P)-1 : 0}] }
    foreach A [list -$amax $amax [expr {-(1<<$F)}] [expr {1<<$F}]] {
        foreach p [ntf::all_modes $A $F] {
            set tag [dict get $p mode][dict get $p order]
            set q [dict merge $base [dict filter $p key mode order A]]
            set r [dsm::run $q $xs]
            lassign [ntfc::code_range $r] dmin dmax novf
            set l1 [ntf::l1 [ntf::coeffs $p]]
            set must [expr {$l1 <= 2**$N - 2**$M + 1e-12}]
            set st [expr {$must && $novf ? "FAIL" : "pass"}]
            if {$st eq "FAIL"} { incr fails }
            lappend rows [list $tag model_range $A $dmin $dmax $novf $st]
            if {$novf || $st eq "FAIL" || $A == $amax} {
                puts [format "  model %-6s A=%+3d L1=%.3f: codes %d..%d, ovf %d%s -> %s" $tag $A $l1 $dmin $dmax $novf \
                    [expr {$must ? "" : " (L1 > 2^N-2^M: ovf allowed)"}] $st]
            }
        }
    }
    tsv::write [dict get $o -out] {mode item values...} $rows
    puts "ntf_check: $fails failed check(s)"
    return $fails
}

if {[info script] eq $::argv0} {
    if {[catch {ntfc::main $::argv} n]} { puts stderr "ntf_check: ERROR $n"; exit 2 }
    exit [expr {$n > 0}]
}
