# ntf.tcl -- the noise transfer functions of equation (1) of the paper.
#
#   lp  (1 - z^-1)^n, n = 1..3        notch at dc
#   hp  (1 + z^-1)^n, n = 1..3        notch at Fs/2
#   bp  (1 + a z^-1 + z^-2)^m, m=1,2  notch where 2cos(w0) = -a
#   dblp (1 - z^-1)(1 + a z^-1 + z^-2)   dual band: dc and w0
#   dbhp (1 + z^-1)(1 + a z^-1 + z^-2)   dual band: Fs/2 and w0
# The paper writes a = 2cos(w_i); with its NTF the zero is at 2cos(w0) = -a
# (the sign only moves w0 to pi - w0; the gain of eq. (2) uses |cos|).
#
# The tunable coefficient is a = A / 2^F, A an integer in [-2^F, 2^F]
# (a in [-1, 1] as in the paper). a*x is realised by shift-and-add: the sum of
# x << i over the set bits i of |A|, negated when A < 0, in units of 2^-F.
# The modulator realises the NTF as a cascade of up to three sections, the
# a-sections first: "a" = 1 + a z^-1 + z^-2, "m" = 1 - z^-1, "p" = 1 + z^-1.
source [file join [file dirname [file normalize [info script]]] .. tools common.tcl]
namespace eval ntf {
    # RTL encoding of the mode input
    variable codes {lp 0 hp 1 bp 2 dblp 3 dbhp 4}
}

proc ntf::defaults {} { return [dict create mode lp order 1 A 0 F 5] }

proc ntf::check {p} {
    param::check $p {mode {oneof lp hp bp dblp dbhp} F {1 8}}
    set F [dict get $p F]
    set lim [expr {1 << int($F)}]
    param::check $p [dict create A [list -$lim $lim]]
    foreach k {A F order} {
        if {[dict get $p $k] != int([dict get $p $k])} { error "parameter '$k' = '[dict get $p $k]' must be an integer" }
    }
    switch [dict get $p mode] {
        lp - hp { param::check $p {order {1 3}} }
        bp      { param::check $p {order {1 2}} }
        default { param::check $p {order {1 1}} }
    }
    return $p
}

proc ntf::params {args} { return [ntf::check [param::merge [ntf::defaults] $args]] }

proc ntf::sections {p} {
    set n [dict get $p order]
    switch [dict get $p mode] {
        lp   { return [lrepeat $n m] }
        hp   { return [lrepeat $n p] }
        bp   { return [lrepeat $n a] }
        dblp { return {a m} }
        dbhp { return {a p} }
    }
}

# shift-and-add product of integer x by A, result in units of 2^-F
proc ntf::amul {x A} {
    set s 0
    set m [expr {abs($A)}]
    for {set i 0} {$m >> $i} {incr i} {
        if {($m >> $i) & 1} { set s [expr {$s + ($x << $i)}] }
    }
    return [expr {$A < 0 ? -$s : $s}]
}

# coefficients c0..cL of the NTF polynomial in z^-1 (floats), a = A/2^F
proc ntf::coeffs {p} {
    set a [expr {double([ntf::amul 1 [dict get $p A]]) / (1 << [dict get $p F])}]
    set c {1.0}
    foreach s [ntf::sections $p] {
        switch $s { m { set q {1.0 -1.0} } p { set q {1.0 1.0} } a { set q [list 1.0 $a 1.0] } }
        set r [lrepeat [expr {[llength $c]+[llength $q]-1}] 0.0]
        foreach ci $c i [ntf::seq [llength $c]] {
            foreach qj $q j [ntf::seq [llength $q]] {
                lset r [expr {$i+$j}] [expr {[lindex $r [expr {$i+$j}]] + $ci*$qj}]
            }
        }
        set c $r
    }
    return $c
}

proc ntf::seq {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# |NTF(e^{j 2 pi f})|, f in cycles per sample
proc ntf::mag {c f} {
    set w [expr {2*acos(-1)*$f}]
    set re 0.0; set im 0.0
    foreach ck $c k [ntf::seq [llength $c]] {
        set re [expr {$re + $ck*cos($w*$k)}]
        set im [expr {$im - $ck*sin($w*$k)}]
    }
    return [expr {hypot($re,$im)}]
}

# notch frequencies predicted by eq. (1), f/Fs
proc ntf::notches {p} {
    set a [expr {double([dict get $p A]) / (1 << [dict get $p F])}]
    set f0 [expr {acos(-$a/2.0)/(2*acos(-1))}]
    switch [dict get $p mode] {
        lp { return 0.0 } hp { return 0.5 } bp { return $f0 }
        dblp { return [list 0.0 $f0] } dbhp { return [list 0.5 $f0] }
    }
}

proc ntf::l1 {c} { set s 0.0; foreach x $c { set s [expr {$s + abs($x)}] }; return $s }

# infinity norm on a dense grid
proc ntf::hinf {c {n 4096}} {
    set m 0.0
    for {set i 0} {$i <= $n} {incr i} { set m [expr {max($m, [ntf::mag $c [expr {0.5*$i/$n}]])}] }
    return $m
}

# every mode/order of eq. (1), as parameter dicts (A given)
proc ntf::all_modes {A F} {
    set out {}
    foreach {m orders} {lp {1 2 3} hp {1 2 3} bp {1 2} dblp 1 dbhp 1} {
        foreach o $orders { lappend out [ntf::params mode $m order $o A $A F $F] }
    }
    return $out
}
