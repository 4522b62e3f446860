# benches/rf/period_check.tcl -- the minimum clock period and the minimum CLK
# pulse widths of the characterisation (benches/rf/liberty.tcl, items period,
# mpwh, mpwl) tried on each side, each trial its own whole transient of the
# extracted block (tm::trial_fn, tm::pass; no shared prefix, no session):
# the 'worst' pattern (tests/cases/rf, pat::worst) at the figure must pass and
# one resolution step below it must fail; DOUT of every read sampled at the
# end of its cycle (0.98 T after its rising edge), 0.8 / 0.2 VDD.
#
#   tclsh benches/rf/period_check.tcl ?-params {..}? ?-corners "tt ss ff"?
#
# Writes build/rf/<name>/liberty/<corner>/sides.tsv (what, figure, trial at
# the figure, trial one step below, verdict); exit 1 when a side is wrong.
source [file join [file dirname [file normalize [info script]]] timing.tcl]

namespace eval pc {}

proc pc::main {argv} {
    set o [rfb::opts $argv [dict create -params {} -corners {tt ss ff}]]
    set p [rf::params {*}[dict get $o -params]]
    set bad 0
    foreach c [dict get $o -corners] {
        set dir [file join [rfb::builddir $p] liberty $c]
        set T [dict get $rw::period $c]
        set rows {}
        foreach w {period mpwh mpwl} {
            set f [file join $dir $w.tsv]
            if {![file exists $f]} { error "$f missing: run benches/rf/liberty.tcl -what $w -corners $c first" }
            set kv {}
            foreach r [spec::read_tsv $f] { dict set kv [lindex $r 0] [lindex $r 1] }
            lassign [dict get $kv value] rel v
            if {$rel ne "="} { error "$f: $w is '$rel $v', not a figure inside its window" }
            set res [dict get $kv resolution_ns]
            set sdir [file join $dir sides_$w]; file mkdir $sdir
            set keep $rfb::deck_override
            set rfb::deck_override [dict create -tr 50e-12]
            lassign [tm::trial_fn $p extracted $c $sdir $w $T] fn
            set at [{*}$fn [expr {$v * 1e-9}]]
            set below [{*}$fn [expr {($v - $res) * 1e-9}]]
            set rfb::deck_override $keep
            set ok [expr {$at && !$below}]
            if {!$ok} { incr bad }
            lappend rows [list $w $v [expr {$at ? "pass" : "FAIL"}] [format %.4f [expr {$v - $res}]] [expr {$below ? "pass" : "fail"}] [expr {$ok ? "as expected" : "WRONG"}]]
            puts [format "%-3s %-6s %.4f ns: trial %s; %.4f ns: trial %s -> %s" $c $w $v [lindex $rows end 2] [expr {$v - $res}] [lindex $rows end 4] [lindex $rows end 5]]
        }
        set f [open [file join $dir sides.tsv] w]
        puts $f "# $c: minimum period and pulse widths tried on each side (benches/rf/period_check.tcl, whole transients)"
        puts $f "what\tfigure_ns\tat_figure\tbelow_ns\tbelow\tverdict"
        foreach r $rows { puts $f [join $r \t] }
        close $f
    }
    return $bad
}

if {[info exists ::argv0] && [file tail $::argv0] eq "period_check.tcl"} {
    if {[catch {pc::main $::argv} bad]} { puts stderr "period_check: $bad"; exit 2 }
    exit [expr {$bad > 0}]
}
