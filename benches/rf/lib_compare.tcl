# benches/rf/lib_compare.tcl -- two Liberty files of one block, entry by entry:
# the reference (the committed whole-block characterisation) against another
# characterisation of it. Every numeric entry is typed by what it is and judged
# by the tolerance of its type (the requirement's validation of a faster
# characterisation):
#   delay        cell_rise, cell_fall                         2 % of the reference
#   transition   rise_transition, fall_transition             2 %
#   constraint   setup_* / hold_* rise/fall_constraint        0.020 ns
#   capacitance  capacitance, rise_/fall_capacitance          5 %
#   leakage      cell_leakage_power, leakage_power values     5 %
#   energy       internal_power rise_power / fall_power       5 %
#   period, pulse width  minimum_period, min_pulse_width, CLK's max_transition  reported, not judged here
#                (their definition differs from the reference's: see the report)
#   setting      every other number (area, axes, widths)      must be equal
# An entry present in one file only, or a table of another length, fails.
#
#   tclsh benches/rf/lib_compare.tcl -ref A.lib -new B.lib ?-tsv out.tsv?
#     prints one line per entry type (count, worst difference, where, limit,
#     verdict) and ends "lib_compare: pass" (exit 0) or "lib_compare: FAIL" (1);
#     a file it cannot read or parse: exit 2.
namespace eval lbc {
    variable tol [dict create delay {rel 0.02} transition {rel 0.02} constraint {abs 0.020} \
        capacitance {rel 0.05} leakage {rel 0.05} energy {rel 0.05} period {info 0} pulse_width {info 0} setting {abs 0}]
}

source [file join [file dirname [file normalize [info script]]] .. .. tools liberty.tcl]

# the numbers of a complex attribute's arguments ("1, 2", "3, 4"): every item a
# number, else "" (the caller decides whether that is an error)
proc lbc::num_list {args} {
    set l {}
    foreach a $args {
        foreach x [split $a ,] {
            set x [string trim $x]
            if {$x eq ""} continue
            if {![string is double -strict $x]} { return "" }
            lappend l $x
        }
    }
    return $l
}

# a parsed Liberty tree (tools/liberty.tcl lib::parse) flattened: path -> list of
# numbers (numeric simple attributes, values(...) and index_*(...) tables).
# timing and internal_power groups are named by what tells them apart
# (related_pin, timing_type, when).
proc lbc::flatten {node path outv} {
    upvar 1 $outv out
    foreach a [lindex $node 2] {
        lassign $a kind n v
        set k [lbc::join_path $path $n]
        if {$kind eq "simple"} {
            if {[string is double -strict $v]} { lbc::put out $k [list $v] }
        } else {
            set l [lbc::num_list {*}$v]
            if {$l ne ""} {
                lbc::put out $k $l
            } elseif {$n eq "values" || [string match index_* $n]} {
                error "$k: not a list of numbers ([join $v ,])"
            }
        }
    }
    foreach g [lindex $node 3] {
        lassign $g type gargs
        switch -- $type {
            timing { set nm "timing\[[lib::attr $g related_pin -],[lib::attr $g timing_type combinational]\]" }
            internal_power - leakage_power { set nm "$type\[[lib::attr $g when -]\]" }
            default { set nm "$type\([join $gargs ,]\)" }
        }
        lbc::flatten $g [lbc::join_path $path $nm] out
    }
}
proc lbc::put {outv k v} {
    upvar 1 $outv out
    if {[dict exists $out $k]} { error "two entries at $k" }
    dict set out $k $v
}

proc lbc::join_path {a b} { return [expr {$a eq "" ? $b : "$a/$b"}] }

# the type of an entry from its path
proc lbc::kind {path} {
    set leaf [lindex [split $path /] end]
    if {[string match index_* $leaf]} { return setting }
    set tm ""
    regexp {timing\[[^,\]]*,([^\]]*)\]} $path -> tm
    if {$leaf eq "values"} { set leaf [lindex [split $path /] end-1]; regsub {\(.*$} $leaf "" leaf }
    # CLK's max_transition: the CLK transition at which the minimum period and the pulse
    # widths hold (cells/rf/liberty.tcl lv::clk_slew); it goes with them
    if {$leaf eq "max_transition" && [string match {*/pin(CLK)/max_transition} $path]} { return pulse_width }
    if {$leaf in {cell_rise cell_fall}} { return delay }
    if {$leaf in {rise_transition fall_transition}} { return transition }
    if {$leaf in {rise_constraint fall_constraint}} {
        if {[string match setup_* $tm] || [string match hold_* $tm]} { return constraint }
        if {$tm eq "minimum_period"} { return period }
        if {$tm eq "min_pulse_width"} { return pulse_width }
    }
    if {$leaf in {capacitance rise_capacitance fall_capacitance}} { return capacitance }
    if {$leaf eq "cell_leakage_power" || [string match *leakage_power* $path]} { return leakage }
    if {[string match *internal_power* $path] && $leaf in {rise_power fall_power}} { return energy }
    return setting
}

# difference of one number under a tolerance kind: rel -> |b-a|/|a| (a = 0:
# 0 if b = 0, else infinite), abs/info -> |b-a|
proc lbc::diff {how a b} {
    if {$how eq "rel"} {
        if {$a == 0} { return [expr {$b == 0 ? 0.0 : Inf}] }
        return [expr {abs($b - $a) / abs($a)}]
    }
    return [expr {abs($b - $a)}]
}

# The worst (LARGEST) difference of a list of {diff where}: the entry that
# decides the verdict. {} -> {0 -}
proc lbc::worst {l} {
    set w {0 -}
    foreach x $l { if {[lindex $x 0] > [lindex $w 0]} { set w $x } }
    return $w
}

# compare two parsed dicts -> {rows missing}: rows = kind -> {count worst where limit verdict}
proc lbc::compare {R N} {
    variable tol
    set missing {}
    foreach k [dict keys $R] { if {![dict exists $N $k]} { lappend missing "$k (reference only)" } }
    foreach k [dict keys $N] { if {![dict exists $R $k]} { lappend missing "$k (new only)" } }
    set D {}
    dict for {k a} $R {
        if {![dict exists $N $k]} continue
        set b [dict get $N $k]
        set kind [lbc::kind $k]
        if {[llength $a] != [llength $b]} { lappend missing "$k (lengths [llength $a] / [llength $b])"; continue }
        set how [lindex [dict get $tol $kind] 0]
        set i 0
        foreach x $a y $b {
            dict lappend D $kind [list [lbc::diff $how $x $y] "$k\[$i\] $x -> $y"]
            incr i
        }
    }
    set rows {}
    foreach kind [dict keys $tol] {
        if {![dict exists $D $kind]} continue
        lassign [dict get $tol $kind] how lim
        lassign [lbc::worst [dict get $D $kind]] w where
        set verdict [expr {$how eq "info" ? "reported" : ($w <= $lim * (1 + 1e-9) ? "pass" : "FAIL")}]
        dict set rows $kind [list [llength [dict get $D $kind]] $w $where $how $lim $verdict]
    }
    return [list $rows $missing]
}

proc lbc::fmt_diff {how w} {
    if {$how eq "rel"} { return [format "%.2f %%" [expr {$w * 100}]] }
    return [format "%.4f ns" $w]
}

proc lbc::load {path} {
    if {![file exists $path]} { error "$path missing" }
    if {[catch {lib::parse $path} tree]} { error "$path: $tree" }
    set out {}
    if {[catch {lbc::flatten $tree "library([join [lindex $tree 1] ,])" out} err]} { error "$path: $err" }
    if {![dict size $out]} { error "$path: no numeric entry found" }
    return $out
}

proc lbc::main {argv} {
    set o [dict create -ref "" -new "" -tsv ""]
    if {[llength $argv] % 2} { puts "lib_compare: options are -name value pairs"; exit 2 }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { puts "lib_compare: unknown option '$k' (allowed: -ref, -new, -tsv)"; exit 2 }
        dict set o $k $v
    }
    foreach k {-ref -new} { if {[dict get $o $k] eq ""} { puts "lib_compare: option '$k' is required"; exit 2 } }
    if {[catch {lbc::load [dict get $o -ref]} R] || [catch {lbc::load [dict get $o -new]} N]} {
        puts "lib_compare: cannot read: [expr {[info exists N] ? $N : $R}]"; exit 2
    }
    lassign [lbc::compare $R $N] rows missing
    set ok [expr {![llength $missing]}]
    set lines {}
    dict for {kind r} $rows {
        lassign $r n w where how lim verdict
        if {$verdict eq "FAIL"} { set ok 0 }
        set limtxt [expr {$how eq "info" ? "-" : [lbc::fmt_diff $how $lim]}]
        puts [format "%-12s %4d entries  worst %-10s limit %-9s %-8s at %s" $kind $n [lbc::fmt_diff $how $w] $limtxt $verdict $where]
        lappend lines [join [list $kind $n [lbc::fmt_diff $how $w] $limtxt $verdict $where] \t]
    }
    foreach m $missing { puts "missing: $m" }
    if {[dict get $o -tsv] ne ""} {
        set f [open [dict get $o -tsv] w]
        puts $f "type\tentries\tworst\tlimit\tverdict\twhere"
        puts $f [join $lines \n]
        foreach m $missing { puts $f "missing\t-\t-\t-\tFAIL\t$m" }
        close $f
    }
    puts "lib_compare: [expr {$ok ? "pass" : "FAIL"}]"
    exit [expr {$ok ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {lbc::main $::argv} err]} { puts "lib_compare: $err"; exit 2 }
}
