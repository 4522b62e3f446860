# benches/rf/char_cost.tcl -- the cost of the characterisation's bisections by
# both methods, measured side by side: the same items at one corner run once
# with -method whole (every trial its own whole transient) and once with
# -method fast (benches/rf/fast.tcl), as two processes started together on
# this machine; CPU of each (bash 'times': the children's user + system time)
# and their ratio, and the figures of both side by side.
#
#   tclsh benches/rf/char_cost.tcl ?-params {..}? ?-corner ff? ?-what "ws wh ds dh wes weh rs rh res reh"?
#
# Writes build/rf/<name>/cost_<corner>.tsv and prints it; FORM=full (the
# Liberty's resolution and CLK slews).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval cc {}

proc cc::readfile {path} { set f [open $path]; set t [read $f]; close $f; return $t }

proc cc::cpu {path} {
    if {![file exists $path]} { error "$path missing: the run did not end" }
    set f [open $path]; set l [split [string trim [read $f]] \n]; close $f
    # second line of 'times': the children's user and system time, e.g. 1m2.5s 0m0.3s
    set s 0.0
    foreach x [lindex $l 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $x -> m sec]} { error "$path: cannot read '$x'" }
        set s [expr {$s + 60 * $m + $sec}]
    }
    return $s
}

proc cc::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corner ff -what {ws wh ds dh wes weh rs rh res reh}]]
    if {[rfb::form] ne "full"} { error "char_cost runs the full form only (FORM=full)" }
    set p [rf::params {*}[dict get $o -params]]
    set n [dict get $p name]; set c [dict get $o -corner]
    set out [file join [rfb::builddir $p] cost_$c]
    file delete -force $out; file mkdir $out
    set bench [file join $::cetaf_root benches rf liberty.tcl]
    set pids {}
    foreach m {whole fast} {
        set sh "tclsh '$bench' -params '[dict get $o -params]' -corners $c -what '[dict get $o -what]' -method $m -sub cost_$m > '$out/$m.log' 2>&1; echo \$? > '$out/$m.rc'; times > '$out/$m.cpu'"
        lappend pids [exec bash -c $sh &]
    }
    # both run at once; wait for both (their rc files)
    while {![file exists $out/whole.cpu] || ![file exists $out/fast.cpu]} { after 2000 }
    foreach m {whole fast} {
        set rc [string trim [cc::readfile $out/$m.rc]]
        if {$rc ne "0"} { error "the $m run failed (exit $rc): $out/$m.log" }
        dict set cpu $m [cc::cpu $out/$m.cpu]
    }
    set rows {}
    foreach w [dict get $o -what] {
        set kv {}
        foreach m {whole fast} {
            foreach r [spec::read_tsv [file join [rfb::builddir $p] cost_$m $c $w.tsv]] { dict set kv $m [lindex $r 0] [lindex $r 1] }
        }
        foreach k [lsort [dict keys [dict get $kv whole]]] {
            if {![string match value* $k]} continue
            lappend rows [list $w $k [dict get $kv whole $k] [dict get $kv fast $k]]
        }
    }
    set ratio [expr {[dict get $cpu whole] / max(1e-9, [dict get $cpu fast])}]
    set f [open $out.tsv w]
    puts $f "# $n at $c: the same bisections by both methods, run side by side (benches/rf/char_cost.tcl)"
    puts $f "cpu_whole_s\t[format %.0f [dict get $cpu whole]]"
    puts $f "cpu_fast_s\t[format %.0f [dict get $cpu fast]]"
    puts $f "ratio\t[format %.2f $ratio]"
    foreach r $rows { puts $f "figure\t[join $r \t]" }
    close $f
    puts [cc::readfile $out.tsv]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "char_cost.tcl"} {
    if {[catch {cc::main $::argv} err]} { puts stderr "char_cost: $err"; exit 2 }
}
