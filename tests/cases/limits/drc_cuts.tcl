# tests/cases/limits/drc_cuts.tcl -- the kit DRC deck at the cut-spacing limit on a
# signed-off design (README.md here, "DRC at the cut-spacing limit").
#
#   tclsh tests/cases/limits/drc_cuts.tcl -design NAME ?-gds FILE? ?-dir DIR?
#
# -design  a row of tests/cases/limits/designs.tsv whose gds column is not '-'
# -gds     the GDS to copy (default: the row's gds column, relative to the root)
# -dir     the work folder (default build/limits/<design>/drc), deleted and made anew
#
# plant_cuts.py copies the GDS and plants, per cut layer used, a pair of cuts one
# grid step below the layer's spacing rule (fail) and one at the rule (pass). The
# kit deck runs once on the copy, as the flows run it (run_drc.py --antenna
# --no_density), and tools/signoff.tcl judges the report. Wanted: exactly one item
# of each planted layer's spacing rule, its marker inside the fail pair's cuts
# box, nothing at a pass pair, no item of any other rule.
# Prints one line per pair and 'drc-cuts <design>: pass' (exit 0) or
# 'drc-cuts <design>: FAIL (reasons)' (exit 1). Exit 2 when the check cannot run.
# Writes <dir>/cuts.tsv: layer, spacing, rule, value, want, got, marker.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root tools signoff.tcl]
source [file join $here lib.tcl]
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]

proc stop {msg} { puts stderr "drc-cuts: $msg"; exit 2 }
proc readf {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# ---- options and the design table --------------------------------------------
set o [dict create -design "" -gds "" -dir ""]
if {[llength $argv] % 2} { stop "options must be -name value pairs (allowed: [join [dict keys $o] {, }])" }
foreach {k v} $argv {
    if {![dict exists $o $k]} { stop "unknown option '$k' (allowed: [join [dict keys $o] {, }])" }
    dict set o $k $v
}
if {[catch {lim::table designs.tsv} rows]} { stop $rows }
set tried [dict keys [dict filter $rows script {k v} { expr {[dict get $v gds] ne "-"} }]]
set design [dict get $o -design]
if {$design eq ""} { stop "-design is required (allowed: [join $tried {, }])" }
if {![dict exists $rows $design]} { stop "unknown design '$design' (allowed: [join $tried {, }])" }
if {$design ni $tried} { stop "design '$design' has no GDS in designs.tsv (gds '-'): its DRC is not tried here (allowed: [join $tried {, }])" }
set top [dict get $rows $design top]
set gds [dict get $o -gds]
if {$gds eq ""} { set gds [dict get $rows $design gds] }
set gds [file normalize [file join $root $gds]]
if {![file isfile $gds]} {
    stop "GDS $gds of $design does not exist (built by the gate check '[dict get $rows $design after]')"
}
set dir [dict get $o -dir]
if {$dir eq ""} { set dir [file join build limits $design drc] }
set dir [file normalize [file join $root $dir]]

# ---- plant, run the deck once, judge ---------------------------------------
file delete -force $dir
file mkdir $dir
set copy [file join $dir ${design}_cuts.gds]
set planted [file join $dir planted.tsv]
if {[catch {exec $py [file join $here plant_cuts.py] --gds $gds --top $top --out $copy --tsv $planted 2>@1} out]} {
    stop "cannot plant the cut pairs in a copy of $gds: [string trim $out]"
}
puts $out
set pairs {}
foreach l [lrange [split [string trim [readf $planted]] \n] 1 end] {
    lassign [split $l \t] layer gl rule value grid want spacing cuts pad
    lappend pairs [dict create layer $layer rule $rule value $value want $want spacing $spacing cuts $cuts pad $pad]
}
if {![llength $pairs]} { stop "$planted lists no planted pair" }

# the kit deck as the flows run it (no time limit: a check is bounded by what it
# runs, never by seconds; a run that does not end stops the gate, which fails)
set rundir [file join $dir deck]
set t0 [clock milliseconds]
# (a crash of the deck, no complete report, is run again: so::kit_drc)
if {[catch {so::kit_drc $py $copy $top $rundir $rundir.log} cnt]} { stop $cnt }
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
puts "drc-cuts $design: kit deck on $copy: [expr {[dict size $cnt] ? $cnt : "no item"}] ($secs s)"

# the items, judged against the planted pairs (lib.tcl)
set db [lindex [glob -directory $rundir *_full.lyrdb] 0]
lassign [lim::judge_cuts $pairs [lim::items [readf $db]] $top] lines rows why
foreach l $lines { puts [expr {[string match unexpected* $l] ? "drc-cuts $design: $l" : "drc-cuts $design $l"}] }
set f [open [file join $dir cuts.tsv] w]
puts $f "layer\tspacing\trule\tvalue\twant\tgot\tmarker"
foreach r $rows { puts $f [join $r \t] }
close $f
if {[llength $why]} { puts "drc-cuts $design: FAIL ([join $why {; }])"; exit 1 }
puts "drc-cuts $design: pass"
