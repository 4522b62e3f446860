# tests/cases/rf/bisect_check.tcl -- tm::bisect (benches/rf/timing.tcl) against
# a plain reference bisection that tries both ends first, on step functions
# pass(x) = x >= x0 for thresholds inside, at and outside the window: the same
# relation and figure always, and no more trials when the threshold lies inside
# the window (outside it a few more: the ends are tried last). -fault noend: a bisection that
# never tries the ends (it must be caught: a threshold outside the window
# would be reported as a figure).
source [file join [file dirname [file normalize [info script]]] .. .. .. benches rf timing.tcl]
set fault [expr {[lindex $argv 0] eq "-fault" ? [lindex $argv 1] : "none"}]
if {$fault eq "noend"} {
    proc tm::bisect {fn lo hi res} {
        while {$hi - $lo > $res} {
            set mid [expr {($lo + $hi) / 2.0}]
            if {[{*}$fn $mid]} { set hi $mid } else { set lo $mid }
        }
        return [list "=" $hi]
    }
}
proc ref_bisect {fn lo hi res} {
    if {![{*}$fn $hi]} { return [list ">" $hi] }
    if {[{*}$fn $lo]} { return [list "<=" $lo] }
    while {$hi - $lo > $res} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[{*}$fn $mid]} { set hi $mid } else { set lo $mid }
    }
    return [list "=" $hi]
}
set ::n 0
proc step {x0 x} { incr ::n; return [expr {$x >= $x0}] }
set bad 0; set saved 0; set cases 0
foreach {lo hi res} {-0.6e-9 0.68e-9 20e-12  1.0e-9 6.0e-9 20e-12  -0.16e-9 0.16e-9 20e-12} {
    for {set k -3} {$k <= 53} {incr k} {
        set x0 [expr {$lo - 0.1e-9 + $k * ($hi - $lo + 0.2e-9) / 50.0}]
        set ::n 0; set a [ref_bisect [list step $x0] $lo $hi $res]; set na $::n
        set ::n 0; set b [tm::bisect [list step $x0] $lo $hi $res]; set nb $::n
        incr cases
        set inside [expr {$x0 > $lo && $x0 <= $hi}]
        if {[lindex $a 0] ne [lindex $b 0] || abs([lindex $a 1] - [lindex $b 1]) > 1e-15 || ($inside && $nb > $na)} {
            incr bad
            if {$bad <= 5} { puts "bisect: threshold $x0 in \[$lo, $hi\]: reference $a ($na trials), tm::bisect $b ($nb trials)" }
        }
        if {$inside} { incr saved [expr {$na - $nb}] }
    }
}
if {$bad} { puts "bisect_check: FAIL, $bad of $cases cases differ from the reference bisection"; exit 1 }
puts "bisect_check: $cases thresholds, same figure as the reference bisection in every case, $saved trials fewer over the thresholds inside the window"
