# tests/cases/limits/drc_cuts_inputs.tcl -- drc_cuts.tcl refuses what it cannot check
# (no deck run): a missing GDS, a garbled GDS (a copy cut to half its bytes), an
# unknown design and an unknown option must each exit 2 with a message naming
# what is wrong; the bad parameters leave no folder behind. Its judge (lib.tcl) on
# made-up report items: a marker missing, doubled, at a pass pair, of another rule,
# in another cell or beside its pair each FAIL; the marker box in both point orders. Works in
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
source [file join $here lib.tcl]
dict for {d r} [lim::table designs.tsv] {
    if {[dict get $r gds] eq "-"} continue
    set design $d; set top [dict get $r top]; set gds [dict get $r gds]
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

# ---- the judge (lib.tcl lim::judge_cuts) on made-up items --------------------------------
# two layers, a fail and a pass pair each (cuts box, pad box in um); the items as
# lim::items reads them. Each damaged item list must FAIL for its reason.
source [file join $here lib.tcl]
set ncase [expr {[llength $cases] / 4}]
proc pair {layer rule want x} {
    return [dict create layer $layer rule $rule value 0.22 want $want spacing [expr {$want eq "fail" ? 0.215 : 0.22}] \
        cuts [list $x 0 [expr {$x + 0.6}] 0.19] pad [list [expr {$x - 0.24}] -0.24 [expr {$x + 0.84}] 0.43]]
}
set pairs [list [pair Via1 V1.b fail 10] [pair Via1 V1.b pass 16] [pair Via2 V2.b fail 10.0001] [pair Via2 V2.b pass 26]]
# Via2's pairs sit 10 um above Via1's
lset pairs 2 [dict replace [lindex $pairs 2] cuts {10 10 10.6 10.19} pad {9.76 9.76 10.84 10.43}]
lset pairs 3 [dict replace [lindex $pairs 3] cuts {16 10 16.6 10.19} pad {15.76 9.76 16.84 10.43}]
proc item {cat cell val} { return [dict create cat $cat cell $cell val $val bb [lim::bbox $val]] }
set v1 [item V1.b top "edge-pair: (10.405,0;10.405,0.19)|(10.19,0.19;10.19,0)"]
set v2 [item V2.b top "edge-pair: (10.405,10;10.405,10.19)|(10.19,10.19;10.19,10)"]
set v1pass [item V1.b top "edge-pair: (16.41,0;16.41,0.19)|(16.19,0.19;16.19,0)"]
foreach {name items re} [list \
    good          [list $v1 $v2]                                     {^$} \
    "V1.b missing" [list $v2]                                        {Via1 at 0.215 um not flagged by V1.b} \
    "V1.b twice"  [list $v1 $v1 $v2]                                 {Via1 at 0.215 um: 2 V1.b items, want 1} \
    "V1.b at the pass pair" [list $v1 $v2 $v1pass]                   {Via1 at 0.220 um flagged by V1.b} \
    "another rule" [list $v1 $v2 [item M1.a top "polygon: (0,0;0,1;1,1;1,0)"]] {1 unexpected M1.a} \
    "V1.b in another cell" [list [dict replace $v1 cell sub] $v2]     {not flagged by V1.b.*unexpected V1.b in cell sub} \
    "V1.b marker beside its pair" [list [item V1.b top "edge-pair: (11.405,0;11.405,0.19)|(11.19,0.19;11.19,0)"] $v2] {not flagged by V1.b.*unexpected V1.b}] {
    incr ncase
    lassign [lim::judge_cuts $pairs $items top] lines rows why
    if {![regexp -- $re [join $why {; }]]} {
        puts "FAIL judge $name: reasons '[join $why {; }]' do not match '$re'"; incr nfail
    } else {
        puts "ok   judge $name: [expr {[llength $why] ? [join $why {; }] : "pass"}]"
    }
}
# the marker box: least and greatest x and y, whatever the order of the points
foreach {name val want} {
    "points in one order"   "edge-pair: (2,1;2,3)|(1,3;1,1)" {1 1 2 3}
    "points in the other"   "edge-pair: (1,3;1,1)|(2,1;2,3)" {1 1 2 3}
    "negative, exponent"    "edge-pair: (-2,1e-3;-1,-3)"     {-2 -3 -1 0.001}
    "no point"              "text: 'x'"                      {}} {
    incr ncase
    set got [lim::bbox $val]
    set same [expr {[llength $got] == [llength $want]}]
    foreach g $got w $want { if {$same && $g != $w} { set same 0 } }
    if {!$same} { puts "FAIL bbox $name: got '$got', want '$want'"; incr nfail } else { puts "ok   bbox $name: $got" }
}
# a box with its corners exchanged is never inside (a min/max mix-up fails)
incr ncase
if {[lim::inside {2 3 1 1} {0 0 5 5}] || ![lim::inside {1 1 2 3} {0 0 5 5}]} {
    puts "FAIL inside: a box with min and max exchanged counts as inside, or a good one does not"; incr nfail
} else { puts "ok   inside: {1 1 2 3} inside {0 0 5 5}, {2 3 1 1} not" }
# the design table: a short row is an error
incr ncase
set bad [file join $work short_row.tsv]
writef $bad "design\tflow\ttop\tgds\tafter\nslice\tslice\tslice\n"
set lim::here $work
if {![catch {lim::table short_row.tsv} err] || ![regexp {has 3 columns, not 5} $err]} {
    puts "FAIL table short row: [expr {[info exists err] ? $err : "no error"}]"; incr nfail
} else { puts "ok   table short row: $err" }
set lim::here $here

if {$nfail} { puts "drc-cuts-inputs: FAIL ($nfail of $ncase cases)"; exit 1 }
puts "drc-cuts-inputs: pass"
