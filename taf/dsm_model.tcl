# dsm_model.tcl -- bit-exact reference model of rtl/dsm_ef.v, the
# error-feedback delta-sigma modulator of the paper's Fig. 3 / Fig. 21.
#
# Input x: P-bit unsigned. K LSBs are removed by rounding, M = P-K.
# All feedback values are integers in units of 2^-2F of an input LSB.
# Per sample n (cascade of the sections of ntf::sections, inputs e_0..e_2):
#   t_i  = b1_i * e_{i-1}[n-1] + b2_i * e_{i-1}[n-2]   (past values only)
#   T    = t_1 + t_2 + t_3;  f = floor(-T / 2^2F)    (the only rounding)
#   u    = x + f;  y = floor((u + 2^(K-1)) / 2^K);  e_0 = u - y*2^K
#   e_i[n] = e_{i-1}[n] + t_i
# so that y*2^K = x - NTF(z) e_0 - eps, eps in [0,1) input LSB (unshaped),
# and |e_0| <= 2^(K-1): the shaped error is within +-L1(NTF)/2 output LSB.
# Output code D = y + 2^(N-1) - 2^(M-1) (mid-scale input -> mid-scale code);
# ovf = 1 when D falls outside 0..2^N-1 (d is then D mod 2^N).
source [file join [file dirname [file normalize [info script]]] ntf.tcl]
namespace eval dsm {}

proc dsm::defaults {} { return [dict create P 13 K 10 N 4] }
proc dsm::params {args} {
    set p [param::merge [dict merge [dsm::defaults] [ntf::defaults]] $args]
    param::check $p {P {2 32} K {1 24} N {1 16}}
    foreach k {P K N} {
        if {[dict get $p $k] != int([dict get $p $k])} { error "parameter '$k' = '[dict get $p $k]' must be an integer" }
    }
    if {[dict get $p K] >= [dict get $p P]} {
        error "parameter 'K' = '[dict get $p K]' out of range (allowed 1 .. P-1 = [expr {[dict get $p P]-1}])"
    }
    ntf::check [dict filter $p key mode order A F]
    return $p
}

# run the model over the list xs -> list of {d ovf}
proc dsm::run {p xs} {
    set P [dict get $p P]; set K [dict get $p K]; set N [dict get $p N]
    set F [dict get $p F]; set A [dict get $p A]
    set S [expr {2*$F}]
    set off [expr {(1 << ($N-1)) - (1 << ($P-$K-1))}]
    set half [expr {1 << ($K-1)}]
    set top [expr {(1 << $N) - 1}]
    set secs [ntf::sections $p]
    while {[llength $secs] < 3} { lappend secs - }
    set d1 {0 0 0}; set d2 {0 0 0}
    set out {}
    foreach x $xs {
        if {$x < 0 || $x >= (1 << $P)} { error "dsm::run: input $x outside 0 .. 2^$P-1" }
        set ts {}
        foreach s $secs i {0 1 2} {
            set a1 [lindex $d1 $i]; set a2 [lindex $d2 $i]
            switch $s {
                a { lappend ts [expr {([ntf::amul $a1 $A] >> $F) + $a2}] }
                m { lappend ts [expr {-$a1}] }
                p { lappend ts $a1 }
                - { lappend ts 0 }
            }
        }
        set T [expr {[lindex $ts 0] + [lindex $ts 1] + [lindex $ts 2]}]
        set f [expr {(-$T) >> $S}]
        set u [expr {$x + $f}]
        set y [expr {($u + $half) >> $K}]
        set e [expr {($u - ($y << $K)) << $S}]
        set d2 $d1
        set d1 {}
        foreach i {0 1 2} {
            lappend d1 $e
            set e [expr {$e + [lindex $ts $i]}]
        }
        set D [expr {$y + $off}]
        lappend out [list [expr {$D & $top}] [expr {$D < 0 || $D > $top}]]
    }
    return $out
}
