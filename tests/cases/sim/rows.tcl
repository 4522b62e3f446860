# tests/cases/sim/rows.tcl -- how close the runs of a build came to their count bound
# (tools/sim.tcl sim::steps): for every deck copy <x>.run.cir under the folders given
# (default build/) with its log <x>.log, the fewest points its analyses can save
# (tstop/hmax + 1 per transient, the points of a dc sweep, 1 for op; the largest),
# the most points one analysis saved (ngspice's "No. of Data Rows" lines of the log),
# the bound sim::steps gives now, and the ratios saved/least and bound/saved. A
# measurement, not a gate check: it prints a table and, over the decks with a
# transient, the largest saved/least (those of at least 100 points) and the smallest
# bound/saved; exit 1 if a log shows a run stopped by its bound, if a deck copy has
# no log, or if no deck was found.
#   tclsh tests/cases/sim/rows.tcl ?folder ...?
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source [file join $root tools sim.tcl]
set dirs [lmap d [expr {[llength $argv] ? $argv : [list [file join $root build]]}] { file normalize $d }]
proc walk {d} {
    set out [glob -nocomplain -types f -directory $d *.run.cir]
    # not the planted decks of sim-bound (tests/cases/sim/bound_check.tcl: runs stopped on purpose)
    foreach s [glob -nocomplain -types d -directory $d *] { if {[file tail $s] ne "sim_bound"} { lappend out {*}[walk $s] } }
    return $out
}
proc least {text} {
    # the fewest points: sim::steps with factor 1 and no extra
    set sim::step_factor 1; set sim::step_extra 1
    set n [sim::steps $text]
    set sim::step_factor $::F; set sim::step_extra $::E
    return $n
}
set F $sim::step_factor; set E $sim::step_extra
set rows {}; set bad 0; set worst 0; set worstd ""; set room ""; set roomd ""
foreach d $dirs {
    foreach run [lsort [walk $d]] {
        set log [string range $run 0 end-8].log
        set f [open $run]; set t [read $f]; close $f
        if {![file exists $log]} { puts "no log for [file tail $run]: $log"; incr bad; continue }
        set f [open $log]; set lg [read $f]; close $f
        if {[regexp {condition met: stop} $lg]} { puts "stopped by its bound: $log"; incr bad }
        set got 0
        foreach {- k} [regexp -all -inline {No\. of Data Rows : (\d+)} $lg] { set got [expr {max($got, $k)}] }
        set lo [least $t]
        set b [sim::steps $t]
        set r [expr {double($got) / $lo}]
        set h [expr {$got ? double($b) / $got : 0}]
        # the transients: the ratio where tstop/hmax is at least 100, the room everywhere
        if {[regexp -line -nocase {^\s*\.?tran\s} $t]} {
            if {$lo >= 100 && $r > $worst} { set worst $r; set worstd $run }
            if {$room eq "" || $h < $room} { set room $h; set roomd $run }
        }
        lappend rows [format "%8d %8d %8d %7.2f %7.1f  %s" $lo $got $b $r $h [string range $run [string length $root/] end]]
    }
}
if {![llength $rows]} { puts "rows: no deck copy (*.run.cir) under $dirs"; exit 1 }
puts "   least    saved    bound   saved/least  bound/saved  deck"
puts [join $rows \n]
puts [format "rows: %d decks; transients: the largest saved/least (least >= 100) %.2f (%s), the smallest bound/saved %.1f (%s); the bound's factor %s, extra %s" \
    [llength $rows] $worst [string range $worstd [string length $root/] end] $room [string range $roomd [string length $root/] end] $F $E]
exit [expr {$bad > 0}]
