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
set table [file join $here designs.tsv]
if {![file exists $table]} { stop "design table $table does not exist" }
set rows {}
foreach l [split [readf $table] \n] {
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    set r [split $l \t]
    if {[llength $r] != 5} { stop "$table: row needs 5 tab-separated columns: '$l'" }
    if {[lindex $r 0] eq "design"} continue
    dict set rows [lindex $r 0] [dict create top [lindex $r 2] gds [lindex $r 3] after [lindex $r 4]]
}
set tried [dict keys [dict filter $rows script {k v} { expr {[dict get $v gds] ne "-"} }]]
set design [dict get $o -design]
if {$design eq ""} { stop "-design is required (allowed: [join $tried {, }])" }
if {![dict exists $rows $design]} { stop "unknown design '$design' (allowed: [join $tried {, }])" }
if {$design ni $tried} { stop "design '$design' has no GDS in $table (gds '-'): its DRC is not tried here (allowed: [join $tried {, }])" }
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
set deck [file join $kit libs.tech klayout tech drc run_drc.py]
set t0 [clock milliseconds]
set rc [so::status $py $deck --path=$copy --topcell=$top --run_dir=$rundir --antenna --no_density >& $rundir.log]
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {[catch {so::klayout_count $rundir $rc} cnt]} { stop "$cnt (see $rundir.log)" }
puts "drc-cuts $design: kit deck on $copy: exit $rc, [expr {[dict size $cnt] ? $cnt : "no item"}] ($secs s)"

# the items: category, cell, bounding box of the first value's points (um)
set db [lindex [glob -directory $rundir *_full.lyrdb] 0]
set t [readf $db]
set items {}
foreach it [regexp -all -inline {<item>.*?</item>} [string range $t [string first <items $t] end]] {
    regexp {<category>'?([^<']+)'?</category>} $it -> cat
    set cell ""
    regexp {<cell>([^<]*)</cell>} $it -> cell
    set val ""
    regexp {<value>([^<]*)</value>} $it -> val
    set xs {}; set ys {}
    foreach {- x y} [regexp -all -inline {(-?[0-9.]+(?:e-?[0-9]+)?),(-?[0-9.]+(?:e-?[0-9]+)?)} $val] {
        lappend xs $x; lappend ys $y
    }
    set bb [expr {[llength $xs] ? [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] : {}}]
    lappend items [dict create cat $cat cell $cell val $val bb $bb]
}
# marker box b inside box a (um, 1 nm slack); boxes that overlap
proc inside {b a} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$bx1 >= $ax1 - 0.001 && $by1 >= $ay1 - 0.001 && $bx2 <= $ax2 + 0.001 && $by2 <= $ay2 + 0.001}
}
proc overlap {b a} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$bx1 <= $ax2 + 0.001 && $bx2 >= $ax1 - 0.001 && $by1 <= $ay2 + 0.001 && $by2 >= $ay1 - 0.001}
}
# the centre of a marker box, "(x, y)" in um
proc um {v} { string trimright [string trimright [format %.4f $v] 0] . }
proc at {bb} { format "(%s, %s)" [um [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]] [um [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]] }

set why {}
set used {}
set rows {}
foreach p $pairs {
    dict with p {}
    set hits {}
    set i 0
    foreach it $items {
        if {[dict get $it cat] eq $rule && [dict get $it cell] eq $top && [llength [dict get $it bb]]} {
            set box [expr {$want eq "fail" ? $cuts : $pad}]
            if {[expr {$want eq "fail" ? [inside [dict get $it bb] $box] : [overlap [dict get $it bb] $box]}]} {
                lappend hits $it; lappend used $i
            }
        }
        incr i
    }
    set got [expr {[llength $hits] ? "fail" : "pass"}]
    set marker [join [lmap h $hits { dict get $h val }] "; "]
    set s [format %.3f $spacing]
    set head "drc-cuts $design $layer at $s um ($rule $value)"
    set n [llength $hits]
    set where [join [lmap h $hits { at [dict get $h bb] }] {, }]
    if {$want eq "fail" && $n == 1} {
        puts "$head: FAIL as wanted, 1 $rule marker at $where"
    } elseif {$want eq "fail" && $n > 1} {
        puts "$head: FAIL, but $n $rule markers (want 1) at $where"
        lappend why "$layer at $s um: $n $rule items, want 1"
    } elseif {$want eq "fail"} {
        puts "$head: pass, but FAIL wanted (no $rule marker inside the cuts box [join $cuts { }])"
        lappend why "$layer at $s um not flagged by $rule"
    } elseif {$n == 0} {
        puts "$head: pass as wanted"
    } else {
        puts "$head: FAIL, but pass wanted ($n $rule marker[expr {$n > 1 ? "s" : ""}] at $where)"
        lappend why "$layer at $s um flagged by $rule"
    }
    lappend rows [list $layer $spacing $rule $value $want $got $marker]
}
# every other item: another rule, or a planted rule's item away from its pairs
set i 0
set other {}
foreach it $items {
    if {$i ni $used} {
        set k "[dict get $it cat][expr {[dict get $it cell] ne $top ? " in cell [dict get $it cell]" : ""}]"
        dict lappend other $k [expr {[llength [dict get $it bb]] ? [at [dict get $it bb]] : [dict get $it val]}]
    }
    incr i
}
dict for {k v} $other {
    puts "drc-cuts $design: unexpected [llength $v] $k item[expr {[llength $v] > 1 ? "s" : ""}] at [join [lrange $v 0 4] {, }][expr {[llength $v] > 5 ? ", ..." : ""}]"
    lappend why "[llength $v] unexpected $k"
}
set f [open [file join $dir cuts.tsv] w]
puts $f "layer\tspacing\trule\tvalue\twant\tgot\tmarker"
foreach r $rows { puts $f [join $r \t] }
close $f
if {[llength $why]} { puts "drc-cuts $design: FAIL ([join $why {; }])"; exit 1 }
puts "drc-cuts $design: pass"
