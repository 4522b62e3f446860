# dft.tcl -- Fourier transforms in plain Tcl.
#   dft::dtft seq flist      direct DFT sum_j s_j exp(-j 2pi f j) at each f
#                            (cycles per sample): a zero-padded DFT, evaluated
#                            only where needed. Returns {re im} pairs.
#   dft::zoh seq flist       |dtft| times |sinc(f)|: the spectrum of the
#                            piecewise-constant waveform s held over each sample.
#   dft::pulses plist flist  exact Fourier transform of rectangular pulses
#                            {t0 t1 amp} (time in samples): magnitudes.
#   dft::fft re im           in-place radix-2 FFT (length a power of 2),
#                            returns {re im}.
namespace eval dft {}

proc dft::dtft {seq flist} {
    set pi2 [expr {2*acos(-1)}]
    set out {}
    foreach f $flist {
        set re 0.0; set im 0.0
        set w [expr {$pi2*$f}]
        set j 0
        foreach s $seq {
            if {$s != 0} {
                set re [expr {$re + $s*cos($w*$j)}]
                set im [expr {$im - $s*sin($w*$j)}]
            }
            incr j
        }
        lappend out [list $re $im]
    }
    return $out
}

proc dft::sinc {x} {
    if {abs($x) < 1e-12} { return 1.0 }
    set p [expr {acos(-1)*$x}]
    return [expr {sin($p)/$p}]
}

proc dft::zoh {seq flist} {
    set out {}
    foreach c [dft::dtft $seq $flist] f $flist {
        lassign $c re im
        lappend out [expr {hypot($re,$im)*abs([dft::sinc $f])}]
    }
    return $out
}

proc dft::pulses {plist flist} {
    set pi2 [expr {2*acos(-1)}]
    set out {}
    foreach f $flist {
        set re 0.0; set im 0.0
        if {$f == 0} {
            foreach p $plist { lassign $p t0 t1 a; set re [expr {$re + $a*($t1-$t0)}] }
        } else {
            set w [expr {$pi2*$f}]
            # integral of a*exp(-jwt) over [t0,t1] = a*(exp(-jw t0)-exp(-jw t1))/(jw)
            foreach p $plist {
                lassign $p t0 t1 a
                set dr [expr {cos($w*$t0) - cos($w*$t1)}]
                set di [expr {-sin($w*$t0) + sin($w*$t1)}]
                # (dr + j di)/(j w) = di/w - j dr/w
                set re [expr {$re + $a*$di/$w}]
                set im [expr {$im - $a*$dr/$w}]
            }
        }
        lappend out [expr {hypot($re,$im)}]
    }
    return $out
}

proc dft::fft {re im} {
    set n [llength $re]
    if {$n & ($n-1)} { error "dft::fft: length $n is not a power of 2" }
    # bit reversal
    set j 0
    for {set i 0} {$i < $n-1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} { set j [expr {$j - $k}]; set k [expr {$k >> 1}] }
        set j [expr {$j + $k}]
    }
    set pi [expr {acos(-1)}]
    for {set len 2} {$len <= $n} {set len [expr {$len*2}]} {
        set half [expr {$len/2}]
        set ang [expr {-2*$pi/$len}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($ang*$k)}]; set wi [expr {sin($ang*$k)}]
            for {set s $k} {$s < $n} {incr s $len} {
                set t [expr {$s + $half}]
                set xr [lindex $re $t]; set xi [lindex $im $t]
                set tr [expr {$wr*$xr - $wi*$xi}]
                set ti [expr {$wr*$xi + $wi*$xr}]
                set ur [lindex $re $s]; set ui [lindex $im $s]
                lset re $s [expr {$ur + $tr}]; lset im $s [expr {$ui + $ti}]
                lset re $t [expr {$ur - $tr}]; lset im $t [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}
