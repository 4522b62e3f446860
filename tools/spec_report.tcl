# spec_report.tcl -- hold measured figures against the specification table.
#
# tclsh tools/spec_report.tcl ?-spec FILE? ?-corners FILE? ?-meas DIR?
#                             ?-out FILE? ?-blocks "b1 b2"? ?-only "ID VIEW CORNER"?
# -only: the one row x view x corner to judge (e.g. "R2 extracted ss": a planted
# fault's judge of one figure); one that names nothing in the table is an error.
#
# Reads every *.tsv under the measurement folder (lines:
#   block parameter view corner value unit source
# written by the benches through tools/meas.tcl), joins them with the
# specification table and prints one line per row x corner x view:
# measured value, our limit and the brief's figure beside it, PASS/FAIL.
# A row with no measurement is FAIL. Exit 1 on any FAIL.

source [file join [file dirname [info script]] common.tcl]

proc spec::report {args} {
    set root $::cetaf_root
    set o [dict merge [dict create \
        -spec    [file join $root spec spec.tsv] \
        -corners [file join $root spec corners.tsv] \
        -meas    [file join $root build spec meas] \
        -out     [file join $root build spec report.tsv] \
        -blocks  {} \
        -only    {}] $args]
    set only [dict get $o -only]
    if {[llength $only] ni {0 3}} { error "option '-only' = '$only' not allowed (ID VIEW CORNER, e.g. \"R2 extracted ss\")" }
    set corners [spec::read_corners [dict get $o -corners]]
    set rows    [spec::read_spec [dict get $o -spec] $corners]
    set meas    [spec::read_meas [dict get $o -meas]]
    set blocks  [dict get $o -blocks]
    # A report of some blocks only goes to a file of its own: checks of several
    # blocks run side by side and must not write one file.
    if {[llength $blocks] && ![dict exists $args -out]} {
        dict set o -out [file join $root build spec report-[join $blocks -].tsv]
    }

    set out {}
    set nfail 0; set npass 0
    foreach row $rows {
        dict with row {}
        if {[llength $blocks] && $block ni $blocks} continue
        foreach v $views {
            foreach c [dict get $vc $v] {
                if {[llength $only] && [list $id $v $c] ne $only} continue
                set key [list $block $parameter $v $c]
                set cv [expr {$c eq "-" ? "" : [dict get $corners $c vdd]}]
                set samples [expr {[dict exists $meas $key] ? [dict get $meas $key] : {}}]
                lassign [spec::verdict $op $limit $samples $cv] val st
                if {$st eq "FAIL"} {incr nfail} else {incr npass}
                lappend out [list $block $parameter $v $c \
                    [expr {$val eq "" ? "missing" : $val}] $unit \
                    [spec::limit_text $op $limit] $brief $st $id]
            }
        }
    }
    if {[llength $only] && ![llength $out]} { error "option '-only' = '$only': no such row, view and corner[expr {[llength $blocks] ? " of [join $blocks {, }]" : ""}] in [dict get $o -spec]" }
    file mkdir [file dirname [dict get $o -out]]
    set tmp [dict get $o -out].tmp[pid]
    set f [open $tmp w]
    puts $f [join {block parameter view corner value unit limit brief status id} \t]
    foreach r $out { puts $f [join $r \t] }
    close $f
    file rename -force $tmp [dict get $o -out]

    set fmt "%-4s %-8s %-24s %-10s %-6s %12s %-6s %-14s %-24s %s"
    puts [format $fmt id block parameter view corner value unit "ours" "brief" status]
    foreach r $out {
        lassign $r b p v c val u lim br st id
        puts [format $fmt $id $b $p $v $c $val $u $lim $br $st]
    }
    puts "spec: $npass ok, $nfail FAIL ([dict get $o -out])"
    return $nfail
}

proc spec::limit_text {op limit} {
    switch -- $op {
        report  { return "reported" }
        vdd     { return "corner in [string map {: ..} $limit]" }
        default { return "$op $limit" }
    }
}

# Worst of several measurements of one key, in the sense of the row's test:
# <= the greatest, >= the least, == the one farthest from the limit. Ties keep the first sample.
proc spec::worst {op vals limit} {
    switch -- $op {
        <=      { return [tcl::mathfunc::max {*}$vals] }
        >=      { return [tcl::mathfunc::min {*}$vals] }
        ==      { set w [lindex $vals 0]
                  foreach x $vals { if {abs($x - $limit) > abs($w - $limit)} { set w $x } }
                  return $w }
    }
    error "spec::worst: no worst for op '$op'"
}

# The verdict of one key over all its samples: {value status}. value is the
# sample the verdict rests on ("" when there is none). Every sample must be a
# number. vdd judges every sample (the first failing one is shown; if all pass,
# the one farthest from the corner's supply). A reported figure measured more
# than once must agree with itself: two different values FAIL.
# a finite number (Tcl reads Inf and NaN as doubles: neither is a measurement)
proc spec::finite {x} {
    if {![string is double -strict $x]} { return 0 }
    if {[catch {expr {abs($x) < Inf}} ok]} { return 0 }
    return $ok
}

proc spec::verdict {op limit vals cornervdd} {
    if {![llength $vals]} { return [list "" FAIL] }
    # a value that is not a finite number fails its row, whatever the limit's side
    foreach x $vals { if {![spec::finite $x]} { return [list $x FAIL] } }
    switch -- $op {
        <= - >= - == {
            set w [spec::worst $op $vals $limit]
            return [list $w [spec::judge $op $limit $w $cornervdd]]
        }
        vdd {
            set ref [expr {$cornervdd ne "" ? $cornervdd : [tcl::mathfunc::double [lindex [split $limit :] 0]]}]
            set w [lindex $vals 0]
            foreach x $vals {
                if {[spec::judge vdd $limit $x $cornervdd] eq "FAIL"} { return [list $x FAIL] }
                if {abs($x - $ref) > abs($w - $ref)} { set w $x }
            }
            return [list $w PASS]
        }
        report {
            set u [lsort -unique -real $vals]
            if {[llength $u] > 1} { return [list [join $u /] FAIL] }
            return [list [lindex $vals 0] REPORT]
        }
    }
    error "spec: unknown op '$op'"
}

proc spec::judge {op limit val cornervdd} {
    if {$val eq "" || ![spec::finite $val]} { return FAIL }
    switch -- $op {
        <=     { return [expr {$val <= $limit ? "PASS" : "FAIL"}] }
        >=     { return [expr {$val >= $limit ? "PASS" : "FAIL"}] }
        ==     { return [expr {$val == $limit ? "PASS" : "FAIL"}] }
        report { return REPORT }
        vdd {
            lassign [split $limit :] lo hi
            if {$val < $lo - 1e-6 || $val > $hi + 1e-6} { return FAIL }
            # 1 mV, the supply's printed resolution; + 1 nV so that a value exactly 1 mV off
            # (1.201 against 1.20, not exact in binary) is judged at the limit, not past it
            if {$cornervdd ne "" && abs($val - $cornervdd) > 1e-3 + 1e-9} { return FAIL }
            return PASS
        }
    }
    error "spec: unknown op '$op'"
}

if {[info script] eq $::argv0} {
    if {[catch {set n [spec::report {*}$::argv]} err]} {
        puts stderr "spec_report: $err"
        exit 2
    }
    exit [expr {$n > 0}]
}
