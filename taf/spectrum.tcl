# spectrum.tcl -- Welch power spectral density in Tcl (Hann window, no overlap).
#   spectrum::welch xs L ?demean? -> list of L/2+1 values, bins k*1/L (cycles/sample),
#   normalised so that white noise of variance s2 gives s2 in every bin
#   (one-sided density per bin of the two-sided spectrum, i.e. |X|^2/sum(w^2)).
source [file join [file dirname [file normalize [info script]]] dft.tcl]
namespace eval spectrum {}

proc spectrum::welch {xs L {demean 0}} {
    set nseg [expr {[llength $xs] / $L}]
    if {$nseg < 1} { error "spectrum::welch: need at least $L samples, got [llength $xs]" }
    set pi [expr {acos(-1)}]
    set w {}; set sw 0.0
    for {set i 0} {$i < $L} {incr i} {
        set v [expr {0.5 - 0.5*cos(2*$pi*$i/$L)}]
        lappend w $v; set sw [expr {$sw + $v*$v}]
    }
    set acc [lrepeat [expr {$L/2+1}] 0.0]
    set zero [lrepeat $L 0.0]
    for {set s 0} {$s < $nseg} {incr s} {
        set seg [lrange $xs [expr {$s*$L}] [expr {$s*$L + $L - 1}]]
        set mean [expr {$demean ? [tcl::mathop::+ {*}$seg] / double($L) : 0.0}]
        set re {}
        foreach x $seg wv $w { lappend re [expr {($x - $mean)*$wv}] }
        lassign [dft::fft $re $zero] fr fi
        for {set k 0} {$k <= $L/2} {incr k} {
            lset acc $k [expr {[lindex $acc $k] + ([lindex $fr $k]**2 + [lindex $fi $k]**2)/$sw}]
        }
    }
    set out {}
    foreach a $acc { lappend out [expr {$a / $nseg}] }
    return $out
}
