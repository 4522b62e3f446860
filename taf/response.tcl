# response.tcl -- frequency responses of the target FIR, the binary TAF and
# the tri-level TAF (paper Fig. 9 and Fig. 11), stopband attenuation, and the
# intrinsic gain mismatch against equations (5) and (6).
#
# Frequencies are in units of the tap rate F_tap = 1/T_tap. Every response is
# that of the piecewise-constant waveform on the grid: the DFT (direct sum,
# zero-padded) of the grid sequence times the grid hold sinc(f/F_clk), with
# F_clk = G*F_tap. The FIR is its taps held over their tap period (the ZOH
# the paper's H_FIR(f) includes). Stopband attenuation = -20log10 of the
# largest |H(f)/H(0)| over fstop <= f <= fmax.
#
# response::seqs pd            grid sequences fir, bin, tri of a pattern dict
# response::eval pd fstop fmax -> dict of figures (attenuations, mismatch table)
# response::curves pd flist    -> dict name -> dB list (normalised to H(0) of the FIR)
source [file join [file dirname [file normalize [info script]]] pattern.tcl]
source [file join [file dirname [file normalize [info script]]] dft.tcl]
namespace eval response {}

proc response::db {x} { return [expr {20*log10(max($x, 1e-12))}] }

proc response::seqs {pd} {
    set g [dict get $pd G]
    set fir {}
    foreach h [dict get $pd fir h] { for {set j 0} {$j < $g} {incr j} { lappend fir $h } }
    set tri {}
    foreach a [dict get $pd bits H] b [dict get $pd bits L] { lappend tri [expr {0.5*($a+$b)}] }
    return [dict create fir $fir bin [dict get $pd bits B] tri $tri]
}

# pulses of the unsnapped PWM (infinite time resolution) and of the FIR
proc response::pulses {pd} {
    set g [dict get $pd G]
    set k 0
    set out [dict create fir {} bin {} tri {}]
    foreach h [dict get $pd fir h] eb [dict get $pd edges B] el [dict get $pd edges L] eh [dict get $pd edges H] {
        set t0 [expr {$k*$g}]
        dict lappend out fir [list $t0 [expr {$t0+$g}] $h]
        dict lappend out bin [list $t0 [expr {$t0+$eb}] 1.0]
        dict lappend out tri [list $t0 [expr {$t0+$el}] 0.5] [list $t0 [expr {$t0+$eh}] 0.5]
        incr k
    }
    return $out
}

# pulses of snapped grid sequences (for the DFT cross-check)
proc response::seq_pulses {seq} {
    set out {}
    set j 0
    foreach s $seq { if {$s != 0} { lappend out [list $j [expr {$j+1}] $s] }; incr j }
    return $out
}

proc response::flist {fmax step} {
    set l {}
    for {set i 0} {$i*$step <= $fmax + 1e-12} {incr i} { lappend l [expr {$i*$step}] }
    return $l
}

proc response::curves {pd ft} {
    set g [dict get $pd G]
    set fl [lmap f $ft { expr {$f/$g} }]
    set s [response::seqs $pd]
    set ref [lindex [dft::zoh [dict get $s fir] 0] 0]
    set out {}
    foreach nm {fir bin tri} {
        dict set out $nm [lmap m [dft::zoh [dict get $s $nm] $fl] { response::db [expr {$m/$ref}] }]
    }
    return $out
}

# The worst values below are tested in tests/cases/worst/flow_worst.tcl.
# The stopband attenuation is set by the LARGEST |H(f)/H(0)| in the band
# (H(0) the first point).
proc response::atten {mags ft fstop fmax} {
    set m0 [lindex $mags 0]
    set worst -1e9
    foreach m $mags f $ft {
        if {$f >= $fstop - 1e-12 && $f <= $fmax + 1e-12} { set worst [expr {max($worst, [response::db [expr {$m/$m0}]])}] }
    }
    return [expr {-$worst}]
}

# the DFT cross-check: the LARGEST |a - b| of two responses
proc response::max_diff {a b} {
    set dmax 0.0
    foreach x $a y $b { set dmax [expr {max($dmax, abs($x-$y))}] }
    return $dmax
}
# a_min of eq. (5)/(6): the SMALLEST tap (it sets the shortest pulse)
proc response::smallest_tap {h} { return [tcl::mathfunc::min {*}$h] }
# the shortest pulse of an L-level TAF in tap periods: the SMALLER of
# (L-1) a_min and 1 (a pulse cannot outlast its tap: eq. (6) clipped)
proc response::shortest_pulse {L amin} { return [expr {min(($L-1)*$amin,1.0)}] }

proc response::eval {pd fstop fmax {step 0.001953125}} {
    set g [dict get $pd G]
    set ft [response::flist $fmax $step]
    set fl [lmap f $ft { expr {$f/$g} }]
    set s [response::seqs $pd]
    set pu [response::pulses $pd]
    set r [dict create]
    set fails {}
    foreach nm {fir bin tri} {
        set m [dft::zoh [dict get $s $nm] $fl]
        dict set r atten_$nm [response::atten $m $ft $fstop $fmax]
        # the DFT of the grid sequence must equal the exact transform of its pulses
        set ex [dft::pulses [response::seq_pulses [dict get $s $nm]] $fl]
        set dmax [response::max_diff $m $ex]
        if {$dmax > 1e-9 * [lindex $ex 0]} { lappend fails "DFT of $nm differs from its pulse transform by $dmax" }
        # infinite time resolution (unsnapped) version
        set mu [dft::pulses [dict get $pu $nm] $fl]
        dict set r atten_${nm}_unsnapped [response::atten $mu $ft $fstop $fmax]
        dict set r dc_$nm [lindex $m 0]
        dict set r dcu_$nm [lindex $mu 0]
    }
    dict set r gain_tri_over_bin [expr {[dict get $r atten_tri] - [dict get $r atten_bin]}]
    foreach nm {bin tri} {
        if {abs([dict get $r dcu_$nm] / [dict get $r dcu_fir] - 1) > 1e-9} {
            lappend fails "unsnapped $nm DC gain differs from the FIR (area not preserved)"
        }
    }
    # intrinsic gain mismatch: computed (unsnapped and snapped) vs eq. (5)/(6)
    set amin [response::smallest_tap [dict get $pd fir h]]
    set fc [dict get $pd fir cutoff]
    set tab {}
    foreach fr {0.25 0.5 0.75 1.0 1.5} {
        set f [expr {$fr*$fc}]
        set fg [list [expr {$f/$g}]]
        set hf [lindex [dft::pulses [dict get $pu fir] $fg] 0]
        set row [list $f]
        foreach nm {bin tri} L {2 3} {
            set hu [lindex [dft::pulses [dict get $pu $nm] $fg] 0]
            set hs [lindex [dft::zoh [dict get $s $nm] $fg] 0]
            set eq [response::db [expr {[dft::sinc [expr {($L-1)*$amin*$f}]] / [dft::sinc $f]}]]
            # the shortest pulse is min((L-1) a_min, 1) T_tap long: eq. (6) as
            # printed holds only for a_min <= 1/(L-1); the bound uses the clipped form
            set eqc [response::db [expr {[dft::sinc [expr {[response::shortest_pulse $L $amin]*$f}]] / [dft::sinc $f]}]]
            lappend row [response::db [expr {$hu/$hf}]] [response::db [expr {$hs/$hf}]] $eq $eqc
            # eq. (5)/(6) bound the intrinsic (unsnapped) mismatch in the passband
            if {$fr <= 1.0 && [response::db [expr {$hu/$hf}]] > $eqc + 0.01} {
                lappend fails [format "intrinsic mismatch of %s at f=%.3f is %.3f dB, above eq. (%d) %.3f dB" $nm $f [response::db [expr {$hu/$hf}]] [expr {$L+3}] $eqc]
            }
        }
        lappend tab $row
    }
    dict set r amin $amin
    dict set r gmis $tab
    dict set r fails $fails
    return $r
}
