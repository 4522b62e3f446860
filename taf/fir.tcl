# fir.tcl -- the target FIR of the TAF: a windowed-sinc lowpass.
#
# Method (documented in taf/README.md): taps h[k], k = 0..taps-1, centred on
# c = (taps-1)/2, h[k] = w[k] * sinc(2*cutoff*(k-c)), sinc(x) = sin(pi x)/(pi x),
# cutoff in units of the tap rate F_tap = 1/T_tap (0 < cutoff < 0.5). The
# window w has no zero end points (the TAF cannot use a zero tap usefully):
#   rect 1;  hann 0.5-0.5cos(2pi(k+1)/(taps+1));
#   hamming 0.54-0.46cos(2pi k/(taps-1));
#   blackman 0.42-0.5cos(2pi(k+1)/(taps+1))+0.08cos(4pi(k+1)/(taps+1)).
# The taps are scaled so that the largest is 1. A TAF is unipolar: every tap
# must be > 0, so the cutoff must keep the sinc main lobe over the whole length;
# otherwise fir::design fails naming the cutoff and its allowed maximum.
source [file join [file dirname [file normalize [info script]]] .. tools common.tcl]
namespace eval fir {}

proc fir::defaults {} { return [dict create taps 8 cutoff 0.1 window hann] }
proc fir::ranges {} {
    return [dict create taps {2 64} cutoff {0.001 0.49} window {oneof rect hann hamming blackman}]
}

proc fir::window {name k n} {
    set pi [expr {acos(-1)}]
    switch -- $name {
        rect     { return 1.0 }
        hann     { return [expr {0.5 - 0.5*cos(2*$pi*($k+1)/($n+1.0))}] }
        hamming  { if {$n == 1} { return 1.0 }
                   return [expr {0.54 - 0.46*cos(2*$pi*$k/($n-1.0))}] }
        blackman { set x [expr {2*$pi*($k+1)/($n+1.0)}]
                   return [expr {0.42 - 0.5*cos($x) + 0.08*cos(2*$x)}] }
    }
}

proc fir::sinc {x} {
    if {abs($x) < 1e-12} { return 1.0 }
    set p [expr {acos(-1)*$x}]
    return [expr {sin($p)/$p}]
}

# fir::design ?name value ...? -> dict {taps n cutoff f window w h {h0 h1 ...}}
proc fir::design {args} {
    set p [param::check [param::merge [fir::defaults] $args] [fir::ranges]]
    set n [dict get $p taps]
    if {$n != int($n)} { error "parameter 'taps' = '$n' must be an integer (allowed 2 .. 64)" }
    set n [expr {int($n)}]
    set fc [dict get $p cutoff]
    set c [expr {($n-1)/2.0}]
    set h {}
    foreach k [fir::range $n] {
        lappend h [expr {[fir::window [dict get $p window] $k $n] * [fir::sinc [expr {2*$fc*($k-$c)}]]}]
    }
    set mx [fir::largest $h]
    set out {}
    foreach v $h {
        if {$v <= 0} {
            # the sinc's first zero is at |k-c| = 1/(2 cutoff): must lie beyond the end taps
            set fmax [format %.4f [expr {1.0/(2*$c) }]]
            error "parameter 'cutoff' = '$fc' gives a tap <= 0 with taps=$n (a TAF needs positive taps: allowed cutoff < $fmax for this length)"
        }
        lappend out [expr {$v/$mx}]
    }
    dict set p taps $n
    dict set p h $out
    return $p
}

# the taps are scaled so that the LARGEST is 1 (tests/cases/worst/flow_worst.tcl)
proc fir::largest {h} { return [tcl::mathfunc::max {*}$h] }

proc fir::range {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }
