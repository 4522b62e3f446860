# tests/cases/lef/limits.tcl -- the LEF-vs-GDS check (cells/rf/lef_check.py) at
# its limits, on copies of a variant's committed LEF against the GDS the gate's
# layout check drew. Each case is one change to the copy:
#   exact          the committed LEF                                       passes
#   offtrack       DOUT[0]'s shapes 0.005 um (one grid step) to the right  fails: off the track grid
#   minarea_exact  DIN[0]'s edge stub 0.20 x 0.720 um = 0.144 um2 (the minimum) passes
#   minarea_under  DIN[0]'s edge stub 0.20 x 0.715 um = 0.143 um2          fails: area < minimum
#   size_over      SIZE one grid step (0.005 um) wider than the boundary    fails: SIZE
#   size_under     SIZE one grid step narrower                             fails: SIZE
#   obs_hole       the Metal1 OBS with a 1 um wide hole across the block    fails: metal not covered
#   cut_short      the LEF without 'END <macro>' and 'END LIBRARY'         fails: cannot read, cut short
#   no_libend      the LEF without 'END LIBRARY' only                      fails: cannot read, cut short
# A failing case passes only when the check exits 1 with that case's own line.
#
#   tclsh tests/cases/lef/limits.tcl -name rf16x16 ?-gds build/rf/rf16x16/layout/rf16x16.gds?
# Prints one line per case, then "lef limits <name>: pass" (exit 0) or FAIL (exit 1);
# a missing LEF or GDS, or a case that cannot be written: exit 2.
source [file join [file dirname [file normalize [info script]]] .. .. .. cells rf variants.tcl]
source [file join $::cetaf_root cells rf netlist.tcl]
namespace eval ll {
    variable py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
}

proc ll::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# the RECT lines of a pin's PORT -> {line-index {x0 y0 x1 y1}}
proc ll::pin_rects {lines pin} {
    set in 0; set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [string trim [lindex $lines $i]]
        if {$l eq "PIN $pin"} { set in 1; continue }
        if {$in && $l eq "END $pin"} break
        if {$in && [regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $l -> a b c d]} { lappend out [list $i [list $a $b $c $d]] }
    }
    if {![llength $out]} { error "no RECT of pin $pin in the LEF" }
    return $out
}

proc ll::fmt {x} { return [format %.3f $x] }

# the copy for one case -> its text
proc ll::make {txt case name} {
    set lines [split $txt \n]
    switch -- $case {
        exact {}
        offtrack {
            foreach r [ll::pin_rects $lines {DOUT[0]}] {
                lassign $r i xy; lassign $xy a b c d
                lset lines $i "        RECT [ll::fmt [expr {$a + 0.005}]] $b [ll::fmt [expr {$c + 0.005}]] $d ;"
            }
        }
        minarea_exact - minarea_under {
            # the stub (the rectangle at the bottom edge) shortened from its inner end;
            # DIN[0]'s other shapes stay and still cover the drawn metal above it
            set h [expr {$case eq "minarea_exact" ? 0.720 : 0.715}]
            set hit 0
            foreach r [ll::pin_rects $lines {DIN[0]}] {
                lassign $r i xy; lassign $xy a b c d
                if {abs($b) > 1e-6} continue
                if {abs(($c - $a) - 0.2) > 1e-6} { error "DIN\[0\]'s stub is [expr {$c - $a}] um wide, the case assumes 0.2" }
                lset lines $i "        RECT $a 0.000 $c [ll::fmt $h] ;"
                incr hit
            }
            if {$hit != 1} { error "DIN\[0\] has $hit shapes at the bottom edge, want 1" }
        }
        size_over - size_under {
            set i [lsearch -regexp $lines {^\s*SIZE\s}]
            if {$i < 0 || ![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} [lindex $lines $i] -> W H]} { error "no SIZE line" }
            set W [expr {$W + ($case eq "size_over" ? 0.005 : -0.005)}]
            lset lines $i "  SIZE [ll::fmt $W] BY $H ;"
        }
        obs_hole {
            set i [lsearch -exact $lines "  OBS"]
            if {$i < 0} { error "no OBS" }
            set j [lsearch -start $i -regexp $lines {^\s*LAYER Metal1\s*;}]
            set k [expr {$j + 1}]
            if {$j < 0 || ![regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} [lindex $lines $k] -> a b c d]} { error "no Metal1 OBS rectangle" }
            set m [expr {($a + $c) / 2.0}]
            set lines [lreplace $lines $k $k "      RECT $a $b [ll::fmt [expr {$m - 0.5}]] $d ;" "      RECT [ll::fmt [expr {$m + 0.5}]] $b $c $d ;"]
        }
        cut_short { set lines [lsearch -all -inline -not -regexp $lines "^END ($name|LIBRARY)\\s*$"] }
        no_libend { set lines [lsearch -all -inline -not -regexp $lines {^END LIBRARY\s*$}] }
        default { error "unknown case '$case'" }
    }
    set out [join $lines \n]
    if {$case ne "exact" && $out eq $txt} { error "case $case changed nothing" }
    return $out
}

proc ll::main {argv} {
    variable py
    set o [param::merge {-name rf16x16 -gds ""} $argv]
    set v [variants::lookup [dict get $o -name]]
    set n [dict get $v name]
    set p [rf::params {*}[dict get $v params]]
    set lef [file join $::cetaf_root views $n $n.lef]
    set gds [dict get $o -gds]
    if {$gds eq ""} { set gds [file join $::cetaf_root build rf $n layout $n.gds] }
    foreach f [list $lef $gds] { if {![file exists $f]} { puts "lef limits $n: $f missing"; exit 2 } }
    set dir [file join $::cetaf_root build lef limits $n]
    file mkdir $dir
    set txt [ll::slurp $lef]
    set cases {
        exact         pass ""
        offtrack      fail {^lef-check: FAIL pin DOUT\[0\]: centre of its Metal4 bounding box x=\S+ is off the 0\.42 um track grid$}
        minarea_exact pass ""
        minarea_under fail {^lef-check: FAIL pin DIN\[0\]: Metal4 edge shape area 0\.1430 um2 < minimum 0\.144$}
        size_over     fail {^lef-check: FAIL SIZE \S+ x \S+ at the origin differs from the GDS boundary}
        size_under    fail {^lef-check: FAIL SIZE \S+ x \S+ at the origin differs from the GDS boundary}
        obs_hole      fail {^lef-check: FAIL Metal1: drawn metal not covered by OBS or pins}
        cut_short     fail {^lef-check: FAIL cannot read the LEF: .*: no 'END \S+': the LEF is cut short$}
        no_libend     fail {^lef-check: FAIL cannot read the LEF: .*: no 'END LIBRARY': the LEF is cut short$}
    }
    set bad 0
    foreach {case want re} $cases {
        if {[catch {ll::make $txt $case $n} t]} { puts "lef limits $n: case $case: $t"; exit 2 }
        set f [file join $dir $case.lef]
        set h [open $f w]; puts -nonewline $h $t; close $h
        set rc [catch {exec $py [file join $::cetaf_root cells rf lef_check.py] $f $gds [join [rf::pins $p] " "] 2>@1} out]
        set code [expr {!$rc ? 0 : ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "error")}]
        if {$want eq "pass"} {
            set ok [expr {$code == 0}]
            set why [expr {$ok ? "passes" : "FAILS (exit $code): [lindex [split $out \n] 0]"}]
        } else {
            set ok [expr {$code == 1 && [regexp -line -- $re $out m]}]
            set why [expr {$ok ? "fails with its own line: $m" : "exit $code, without its line ($re): [lindex [split $out \n] 0]"}]
        }
        if {!$ok} { set bad 1 }
        puts [format "%-4s %-14s %s" [expr {$ok ? "ok" : "BAD"}] $case $why]
    }
    if {$bad} { puts "lef limits $n: FAIL"; exit 1 }
    puts "lef limits $n: pass"
}
if {[catch {ll::main $::argv} err]} { puts "lef limits: $err"; exit 2 }
