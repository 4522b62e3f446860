# tests/cases/limits/drc_cuts_inputs.tcl -- drc_cuts.tcl refuses what it cannot check
# (no deck run): a missing GDS, a garbled GDS (a copy cut to half its bytes), an
# unknown design and an unknown option must each exit 2 with a message naming
# what is wrong; the bad parameters leave no folder behind. Works in
# build/limits/inputs/ only (drc_cuts.tcl -dir).
#   tclsh tests/cases/limits/drc_cuts_inputs.tcl     'ok ...' / 'FAIL ...' per case; exit 1 on any FAIL
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set work [file join $root build limits inputs]
file delete -force $work
file mkdir $work
set nfail 0

proc readf {path} { set f [open $path rb]; set t [read $f]; close $f; return $t }
proc writef {path t} { set f [open $path wb]; puts -nonewline $f $t; close $f }

# the first design of the table that has a GDS, and its top cell
foreach l [split [readf [file join $here designs.tsv]] \n] {
    set r [split $l \t]
    if {[string index $l 0] eq "#" || [llength $r] != 5 || [lindex $r 0] eq "design" || [lindex $r 3] eq "-"} continue
    lassign $r design - top gds
    break
}
if {![info exists design]} { puts "drc-cuts-inputs: FAIL (no design with a GDS in [file join $here designs.tsv])"; exit 2 }

# the garbled GDS: the design's signed-off GDS when it is built, else a small one
# drawn here with KLayout; either cut to half its bytes
set src [file join $root $gds]
if {![file isfile $src]} {
    set src [file join $work small.gds]
    exec $py -c "import klayout.db as db\nl = db.Layout()\nc = l.create_cell('$top')\nfor i in range(200): c.shapes(l.layer(8, 0)).insert(db.Box(i * 1000, 0, i * 1000 + 500, 2000))\nl.write('$src')"
}
set t [readf $src]
writef [file join $work half.gds] [string range $t 0 [expr {[string length $t] / 2 - 1}]]
puts "drc-cuts-inputs: design $design, garbled GDS = the first half of $src ([string length $t] bytes)"

# name, options, the message wanted (regexp), whether the run folder may be made
set cases [list \
    missing-gds [list -design $design -gds [file join $work nowhere.gds] -dir [file join $work missing]] \
        {GDS .*nowhere\.gds .*does not exist} 0 \
    garbled-gds [list -design $design -gds [file join $work half.gds] -dir [file join $work garbled]] \
        {half\.gds cannot be read} 1 \
    unknown-design [list -design no_such_design -dir [file join $work unknown]] \
        {unknown design 'no_such_design' \(allowed: \w} 0 \
    unknown-option [list -design $design -bogus 1 -dir [file join $work option]] \
        {unknown option '-bogus' \(allowed: -design, -gds, -dir\)} 0]
foreach {name opts re mkdir} $cases {
    set rc 0
    if {[catch {exec tclsh [file join $here drc_cuts.tcl] {*}$opts 2>@1} out opt]} {
        set ec [dict get $opt -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "?"}]
    }
    set msg [lindex [split [string trim [string map {"child process exited abnormally" ""} $out]] \n] end]
    set d [lindex $opts [expr {[lsearch $opts -dir] + 1}]]
    if {$rc != 2} {
        puts "FAIL $name: exit $rc, want 2 ($msg)"; incr nfail
    } elseif {![regexp -- $re $out]} {
        puts "FAIL $name: message '$msg' does not match '$re'"; incr nfail
    } elseif {!$mkdir && [file exists $d]} {
        puts "FAIL $name: $d was made"; incr nfail
    } else {
        puts "ok   $name: exit 2, $msg"
    }
}
if {$nfail} { puts "drc-cuts-inputs: FAIL ($nfail of [expr {[llength $cases] / 4}] cases)"; exit 1 }
puts "drc-cuts-inputs: pass"
