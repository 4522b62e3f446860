# tests/cases/limits/lib.tcl -- shared by the LVS and DRC limit cases and their check list:
#   lim::table NAME             a table of this folder (designs.tsv, lvs_damage.tsv): a dict
#                               design -> {column value ...}; an error on a short row
#   lim::bbox VALUE             the bounding box {x1 y1 x2 y2} (um) of the points of a report
#                               database value ("edge-pair: (x,y;x,y)|(x,y;x,y)"), {} if none
#   lim::items LYRDB-TEXT       the items of a KLayout report database: dicts {cat cell val bb}
#   lim::judge_cuts PAIRS ITEMS TOP
#                               the cut-spacing verdict (drc_cuts.tcl): {lines rows why}
source [file join [file dirname [file normalize [info script]]] .. .. .. tools common.tcl]
namespace eval lim { variable here [file dirname [file normalize [info script]]] }

proc lim::table {name} {
    set path [file join $lim::here $name]
    set rows [spec::read_tsv $path]
    set hdr [lindex $rows 0]
    if {[lindex $hdr 0] ne "design"} { error "$path: the header must start with 'design'" }
    set out {}
    foreach r [lrange $rows 1 end] {
        if {[llength $r] != [llength $hdr]} { error "$path: row '[join $r { | }]' has [llength $r] columns, not [llength $hdr]" }
        set d {}
        foreach k $hdr v $r { dict set d $k $v }
        dict set out [dict get $d design] $d
    }
    return $out
}

proc lim::bbox {val} {
    set xs {}; set ys {}
    foreach {- x y} [regexp -all -inline {(-?[0-9.]+(?:e-?[0-9]+)?),(-?[0-9.]+(?:e-?[0-9]+)?)} $val] {
        lappend xs $x; lappend ys $y
    }
    if {![llength $xs]} { return {} }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc lim::items {t} {
    set items {}
    foreach it [regexp -all -inline {<item>.*?</item>} [string range $t [string first <items $t] end]] {
        set cat ""; set cell ""; set val ""
        regexp {<category>'?([^<']+)'?</category>} $it -> cat
        regexp {<cell>([^<]*)</cell>} $it -> cell
        regexp {<value>([^<]*)</value>} $it -> val
        lappend items [dict create cat $cat cell $cell val $val bb [lim::bbox $val]]
    }
    return $items
}

# marker box b inside box a (um, 1 nm slack; b must be a box, x1 <= x2, y1 <= y2);
# boxes that overlap
proc lim::inside {b a} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$bx1 <= $bx2 && $by1 <= $by2 &&
          $bx1 >= $ax1 - 0.001 && $by1 >= $ay1 - 0.001 && $bx2 <= $ax2 + 0.001 && $by2 <= $ay2 + 0.001}
}
proc lim::overlap {b a} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$bx1 <= $ax2 + 0.001 && $bx2 >= $ax1 - 0.001 && $by1 <= $ay2 + 0.001 && $by2 >= $ay1 - 0.001}
}
# the centre of a marker box, "(x, y)" in um
proc lim::um {v} { string trimright [string trimright [format %.4f $v] 0] . }
proc lim::at {bb} { format "(%s, %s)" [lim::um [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]] [lim::um [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]] }

# pairs: dicts {layer rule value want spacing cuts pad} (planted.tsv), the cuts and pad
# boxes {x1 y1 x2 y2} in um. Wanted: per fail pair exactly one item of its rule inside
# its cuts box, no item of its rule touching a pass pair's pad, no other item at all.
# Returns {lines rows why}: one printed line per pair and per kind of unexpected item,
# the cuts.tsv rows, and the reasons of a FAIL (empty: pass).
proc lim::judge_cuts {pairs items top} {
    set why {}; set used {}; set rows {}; set lines {}
    foreach p $pairs {
        dict with p {}
        set hits {}
        set i 0
        foreach it $items {
            if {[dict get $it cat] eq $rule && [dict get $it cell] eq $top && [llength [dict get $it bb]]} {
                set hit [expr {$want eq "fail" ? [lim::inside [dict get $it bb] $cuts] : [lim::overlap [dict get $it bb] $pad]}]
                if {$hit} { lappend hits $it; lappend used $i }
            }
            incr i
        }
        set got [expr {[llength $hits] ? "fail" : "pass"}]
        set s [format %.3f $spacing]
        set head "$layer at $s um ($rule $value)"
        set n [llength $hits]
        set where [join [lmap h $hits { lim::at [dict get $h bb] }] {, }]
        if {$want eq "fail" && $n == 1} {
            lappend lines "$head: FAIL as wanted, 1 $rule marker at $where"
        } elseif {$want eq "fail" && $n > 1} {
            lappend lines "$head: FAIL, but $n $rule markers (want 1) at $where"
            lappend why "$layer at $s um: $n $rule items, want 1"
        } elseif {$want eq "fail"} {
            lappend lines "$head: pass, but FAIL wanted (no $rule marker inside the cuts box [join $cuts { }])"
            lappend why "$layer at $s um not flagged by $rule"
        } elseif {$n == 0} {
            lappend lines "$head: pass as wanted"
        } else {
            lappend lines "$head: FAIL, but pass wanted ($n $rule marker[expr {$n > 1 ? "s" : ""}] at $where)"
            lappend why "$layer at $s um flagged by $rule"
        }
        lappend rows [list $layer $spacing $rule $value $want $got [join [lmap h $hits { dict get $h val }] "; "]]
    }
    # every other item: another rule, or a planted rule's item away from its pairs
    set i 0
    set other {}
    foreach it $items {
        if {$i ni $used} {
            set k "[dict get $it cat][expr {[dict get $it cell] ne $top ? " in cell [dict get $it cell]" : ""}]"
            dict lappend other $k [expr {[llength [dict get $it bb]] ? [lim::at [dict get $it bb]] : [dict get $it val]}]
        }
        incr i
    }
    dict for {k v} $other {
        lappend lines "unexpected [llength $v] $k item[expr {[llength $v] > 1 ? "s" : ""}] at [join [lrange $v 0 4] {, }][expr {[llength $v] > 5 ? ", ..." : ""}]"
        lappend why "[llength $v] unexpected $k"
    }
    return [list $lines $rows $why]
}
