# eq4.tcl -- equation (4) of the paper with M = 3, before anything uses it:
#   N = log2([2(1 + |cos w_i|)]^2 + 2^M)
# the DSM output width needed for a second-order bandpass notch at w_i.
# Prints N against the notch frequency f_i = w_i/(2 pi) (units of Fs), the
# notch band where N <= 4 and the N needed for the whole Nyquist band, and
# compares both with the paper's figures (0.18-0.32 Fs; 4.6 bits).
# Cross-checks (each can fail): eq. (2) against the infinity norm of
# (1 + a z^-1 + z^-2)^2 computed on a dense grid, with the zero placed at w_i
# (a = -2cos w_i), and the band edges against a dense scan of N.
#
# tclsh taf/eq4.tcl ?-M 3? ?-N 4? ?-F 5? ?-out build/taf/eq4.tsv?
# Exit 1 if a cross-check fails; a disagreement with the paper is printed as
# "DISAGREE" and recorded, and does not by itself fail the run.
set here [file dirname [file normalize [info script]]]
source [file join $here ntf.tcl]
namespace eval eq4 {}

proc eq4::N {M c} { return [expr {log((2*(1+abs($c)))**2 + 2**$M)/log(2)}] }

# the cross-check of eq. (2): the WORST (largest) |difference| over the notch
# frequencies; 0.0 without a point (tests/cases/worst/flow_worst.tcl)
proc eq4::worst_dev {devs} { return [tcl::mathfunc::max 0.0 {*}$devs] }
# the notch band of a scan: the LOWEST and the HIGHEST frequency of the points
# with N <= Nt -> {lo hi}, {{} {}} without a point
proc eq4::band {fs} {
    if {![llength $fs]} { return {{} {}} }
    return [list [tcl::mathfunc::min {*}$fs] [tcl::mathfunc::max {*}$fs]]
}
# the band's limit on |cos w_i|: the SMALLER of eq. (4)'s bound and 1 (|cos|
# cannot exceed 1: a bound above 1 means the whole Nyquist band)
proc eq4::cos_limit {c} { return [expr {min($c, 1.0)}] }

proc eq4::main {argv} {
    set o [param::merge {-M 3 -N 4 -F 5 -out build/taf/eq4.tsv} $argv]
    param::check $o {-M {1 16} -N {1 24} -F {1 8}}
    set M [dict get $o -M]; set Nt [dict get $o -N]; set F [dict get $o -F]
    set pi [expr {acos(-1)}]
    set fails 0
    set rows {}
    # table of N against notch frequency
    set tab {}
    foreach f {0 0.05 0.10 0.15 0.18 0.20 0.25 0.30 0.32 0.35 0.40 0.45 0.50} {
        set c [expr {cos(2*$pi*$f)}]
        lappend tab [list $f [format %.3f [eq4::N $M $c]] [format %.3f [expr {(2*(1+abs($c)))**2}]]]
    }
    puts "eq4: M = $M"
    puts "  f_i/Fs   N      ||NTF||inf (eq. 2)"
    foreach r $tab { puts [format "  %-7s  %-6s %s" {*}$r] }
    # cross-check eq. (2) with the computed infinity norm of the bp2 NTF
    set devs {}
    for {set i 0} {$i <= 50} {incr i} {
        set f [expr {0.5*$i/50}]
        set a [expr {-2*cos(2*$pi*$f)}]
        set c [list 1.0 [expr {2*$a}] [expr {$a*$a+2}] [expr {2*$a}] 1.0]
        set num [ntf::hinf $c 2000]
        set eq2 [expr {(2*(1+abs(cos(2*$pi*$f))))**2}]
        lappend devs [expr {abs($num - $eq2)}]
        if {[ntf::mag $c $f] > 1e-9} { puts "  FAIL: bp2 with a=-2cos(w_i) has no zero at f=$f"; incr fails }
    }
    set worst [eq4::worst_dev $devs]
    set ok [expr {$worst < 1e-3}]
    if {!$ok} { incr fails }
    puts [format "  eq.(2) vs computed infinity norm of (1+az^-1+z^-2)^2: max difference %.2e -> %s" $worst [expr {$ok ? "pass" : "FAIL"}]]
    # N <= Nt band: |cos w| <= sqrt(2^Nt - 2^M)/2 - 1
    set cmax [expr {sqrt(2.0**$Nt - 2.0**$M)/2 - 1}]
    if {$cmax < 0} {
        puts "  no notch frequency gives N <= $Nt"
        set lo -1; set hi -1
    } else {
        set cmax [eq4::cos_limit $cmax]
        set lo [expr {acos($cmax)/(2*$pi)}]; set hi [expr {0.5 - $lo}]
    }
    # dense scan of the same band
    set in {}
    for {set i 0} {$i <= 100000} {incr i} {
        set f [expr {0.5*$i/100000}]
        if {[eq4::N $M [expr {cos(2*$pi*$f)}]] <= $Nt} { lappend in $f }
    }
    lassign [eq4::band $in] slo shi
    if {$slo ne "" && (abs($slo-$lo) > 1e-5 || abs($shi-$hi) > 1e-5)} {
        puts "  FAIL: band edges from the closed form ($lo, $hi) differ from the scan ($slo, $shi)"; incr fails
    }
    set nmax [eq4::N $M 1.0]
    puts [format "  notch band with N <= %d: %.4f .. %.4f Fs  (|cos w_i| <= %.4f, |a| <= %.4f)" $Nt $lo $hi $cmax [expr {2*$cmax}]]
    puts [format "  N for the whole Nyquist band (worst at w_i = 0 or pi): %.4f bits -> %d bits" $nmax [expr {int(ceil($nmax))}]]
    # comparison with the paper (stated to two and one decimals)
    set cmp {}
    foreach {what ours paper dig} [list band_lo $lo 0.18 2 band_hi $hi 0.32 2 n_nyquist $nmax 4.6 1] {
        set agree [expr {[format %.${dig}f $ours] == $paper}]
        set verdict [expr {$agree ? "agrees" : "DISAGREE"}]
        puts [format "  paper %-9s %-5s ours %.4f -> %s" $what $paper $ours $verdict]
        lappend rows [list $what [format %.4f $ours] $paper $verdict]
    }
    # things in the paper's text that the numbers contradict
    set n_cos0 [eq4::N $M 0.0]
    puts [format "  note: the text says N_min for the Nyquist band is 'obtained when cos w_i = 0 or pi';\n        cos w_i = 0 gives N = %.3f (the minimum). The worst case, 4.585, is at w_i = 0 or pi\n        (cos w_i = +-1): read 'w_i = 0 or pi'." $n_cos0]
    set amax [expr {2*$cmax}]
    set na1 [expr {log((2+1.0)**2 + 2**$M)/log(2)}]
    puts [format "  note: the paper's coefficient range a in \[-1, 1\] reaches N = %.3f at |a| = 1 (bp2);\n        N <= %d needs |a| <= %.4f. With a = A/2^%d, |A| <= %d." $na1 $Nt $amax $F [expr {int(floor($amax*2**$F))}]]
    puts "  note: with NTF = (1 + a z^-1 + z^-2) the zero is at 2cos(w_0) = -a, not a = 2cos(w_i);\n        the sign moves w_0 to pi - w_0 and does not change eq. (2)-(4)."
    lappend rows [list n_at_cos0 [format %.4f $n_cos0] - note]
    lappend rows [list n_at_a1 [format %.4f $na1] - note]
    lappend rows [list a_max_for_N [format %.4f $amax] - note]
    lappend rows [list eq2_check [format %.2e $worst] - [expr {$ok ? "pass" : "FAIL"}]]
    set out [dict get $o -out]
    file mkdir [file dirname $out]
    set f [open $out.tmp w]
    puts $f "# item\tours\tpaper\tverdict"
    foreach r $tab { puts $f "N_at_f\t[lindex $r 0]\t[lindex $r 1]\t-" }
    foreach r $rows { puts $f [join $r \t] }
    close $f
    file rename -force $out.tmp $out
    puts "eq4: $fails failed check(s)"
    return $fails
}

if {[info script] eq $::argv0} {
    if {[catch {eq4::main $::argv} n]} { puts stderr "eq4: ERROR $n"; exit 2 }
    exit [expr {$n > 0}]
}
