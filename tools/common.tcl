# common.tcl -- small shared helpers for CETAF scripts (spec table, corners,
# measurement records, parameter checking). Source it; it defines namespaces
# spec, meas and param.

namespace eval spec {}
namespace eval meas {}
namespace eval param {}

set ::cetaf_root [file dirname [file dirname [file normalize [info script]]]]

# Read a tab-separated file, skipping blank and '#' lines: list of field lists.
proc spec::read_tsv {path} {
    if {![file readable $path]} { error "cannot read '$path'" }
    set f [open $path r]; fconfigure $f -encoding utf-8
    set rows {}
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lappend rows [split $line \t]
    }
    close $f
    return $rows
}

# corners.tsv -> dict corner -> {lib vdd temp note}
proc spec::read_corners {{path ""}} {
    if {$path eq ""} { set path [file join $::cetaf_root spec corners.tsv] }
    set d {}
    foreach r [spec::read_tsv $path] {
        lassign $r name lib vdd temp note
        dict set d $name [dict create lib $lib vdd $vdd temp $temp note $note]
    }
    return $d
}

# spec.tsv -> list of row dicts; checks every field.
proc spec::read_spec {path corners} {
    set rows {}
    set ids {}
    foreach r [spec::read_tsv $path] {
        if {[llength $r] != 10} {
            error "spec table: row '[lindex $r 0]' has [llength $r] fields, want 10"
        }
        lassign $r id block parameter brief op limit unit cs vs reason
        if {$id in $ids} { error "spec table: duplicate id $id" }
        lappend ids $id
        if {$op ni {<= >= == report vdd}} { error "spec table: row $id: bad op '$op'" }
        if {$op in {<= >= ==} && ![string is double -strict $limit]} {
            error "spec table: row $id: limit '$limit' is not a number"
        }
        if {$brief eq "" || $reason eq ""} {
            error "spec table: row $id: brief and reason columns must not be empty"
        }
        set cl [split $cs ,]
        foreach c $cl {
            if {$c ne "-" && ![dict exists $corners $c]} {
                error "spec table: row $id: unknown corner '$c'"
            }
        }
        set vl [split $vs ,]
        foreach v $vl {
            if {$v ni {schematic extracted}} { error "spec table: row $id: unknown view '$v'" }
        }
        set vc {}
        foreach v $vl { dict set vc $v $cl }
        set row [dict create id $id block $block parameter $parameter \
            brief $brief op $op limit $limit unit $unit corners_req $cl \
            views $vl vc $vc reason $reason]
        if {$block ne "rf"} { lappend rows $row; continue }
        # a register-file row holds for every variant of the family
        # (spec/variants.tsv); its schematic view at the variant's own
        # schematic corners, the extracted view at every corner of the row
        foreach var [spec::family] {
            lassign $var name sch
            set r $row
            dict set r block $name
            if {[dict exists $vc schematic]} {
                # (ffh, a leakage-only corner, comes with the ff transient)
                dict set r vc schematic [lmap c $cl {expr {$c in $sch || $c eq "-" || ($c eq "ffh" && "ff" in $sch) ? $c : [continue]}}]
            }
            lappend rows $r
        }
    }
    return $rows
}

# the register-file family: list of {name schematic-corners} from spec/variants.tsv
proc spec::family {} {
    set path [file join $::cetaf_root spec variants.tsv]
    set out {}
    foreach r [lrange [spec::read_tsv $path] 1 end] {
        lappend out [list [lindex $r 0] [split [lindex $r 5] ,]]
    }
    return $out
}

# All measurement files -> dict {block parameter view corner} -> list of values
proc spec::read_meas {dir} {
    set d {}
    foreach path [lsort [glob -nocomplain -directory $dir *.tsv]] {
        set f [open $path r]; set txt [read $f]; close $f
        # meas::write always writes its header line: an empty file is a cut one
        if {[string trim $txt] eq ""} { error "measurement file '$path' is empty (cut or garbled)" }
        set n 0
        foreach line [split $txt \n] {
            incr n
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            set r [split $line \t]
            lassign $r block parameter view corner value
            # a line that does not parse is never skipped: block,
            # parameter, view, corner, value and unit, the value not empty
            if {[llength $r] < 6 || [string trim $value] eq ""} {
                error "measurement file '$path' line $n does not parse (want block parameter view corner value unit): '$line'"
            }
            dict lappend d [list $block $parameter $view $corner] $value
        }
    }
    return $d
}

# Benches record a figure: meas::put file block parameter view corner value unit ?source?
# The file is rewritten whole by meas::write so a failed bench leaves no half file.
proc meas::write {path records} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]; fconfigure $f -encoding utf-8
    puts $f "# block\tparameter\tview\tcorner\tvalue\tunit\tsource"
    foreach r $records { puts $f [join $r \t] }
    close $f
    file rename -force $path.tmp $path
}

# Parameter checking, in the style of the kit's device generators:
# defaults dict, then a check against a dict of {name {min max}} or
# {name {oneof a b c}}. Unknown names and out-of-range values raise an
# error naming the parameter and the allowed range.
proc param::merge {defaults given} {
    if {[llength $given] % 2} { error "parameters must be name value pairs: '$given'" }
    dict for {k v} $given {
        if {![dict exists $defaults $k]} {
            error "unknown parameter '$k' (allowed: [join [dict keys $defaults] {, }])"
        }
    }
    return [dict merge $defaults $given]
}

proc param::check {params ranges} {
    dict for {k rule} $ranges {
        set v [dict get $params $k]
        if {[lindex $rule 0] eq "oneof"} {
            if {$v ni [lrange $rule 1 end]} {
                error "parameter '$k' = '$v' not allowed (one of: [join [lrange $rule 1 end] {, }])"
            }
            continue
        }
        lassign $rule lo hi
        if {![string is double -strict $v] || $v < $lo || $v > $hi} {
            error "parameter '$k' = '$v' out of range (allowed $lo .. $hi)"
        }
    }
    return $params
}

# The list of unmet figures and checks (spec/unmet.tsv).
# Columns (tab separated), the first non-comment line is this header, exactly:
#   id what measured needed reason since check reach attempts
#   check     the gate check that shows the miss (a listed miss: it runs in every
#             gate, its failure is printed and does not fail CI; if it passes, CI
#             fails until the row leaves the list), or "-"
#   reach     open, or out-of-reach: analysis (in reason) and three recorded
#             attempts show the figure out of reach; measured is its best figure
#   attempts  "-", or the attempts separated by " ;; " (date, what was tried, figure)
# A missing or unreadable list, a list without its header, a short row or a bad
# field is an error: the list is never read as empty by accident.
namespace eval unmet {
    variable cols {id what measured needed reason since check reach attempts}
}
proc unmet::read {path} {
    variable cols
    if {![file exists $path]} { error "unmet list '$path' is missing (it must exist, empty or not)" }
    set rows [spec::read_tsv $path]
    if {![llength $rows] || [lindex $rows 0] ne $cols} {
        error "unmet list '$path': the first line is not the header '[join $cols { }]' (tab separated): '[join [lindex $rows 0] { | }]'"
    }
    set out {}; set ids {}
    foreach r [lrange $rows 1 end] {
        if {[llength $r] != [llength $cols]} {
            error "unmet list '$path': row '[lindex $r 0]' has [llength $r] fields, want [llength $cols]"
        }
        set d {}
        foreach k $cols v $r { dict set d $k [string trim $v] }
        dict with d {}
        if {$id eq "" || $what eq "" || $reason eq ""} { error "unmet list '$path': row '$id': id, what and reason must not be empty" }
        if {$id in $ids} { error "unmet list '$path': duplicate id '$id'" }
        lappend ids $id
        if {$check eq ""} { error "unmet list '$path': row $id: check is empty (a check name or -)" }
        if {$reach ni {open out-of-reach}} { error "unmet list '$path': row $id: reach '$reach' not allowed (one of: open, out-of-reach)" }
        if {$reach eq "out-of-reach"} {
            set n [llength [unmet::attempts $attempts]]
            if {$n < 3} { error "unmet list '$path': row $id is marked out-of-reach with $n recorded attempt(s): three are needed" }
            if {$measured eq "" || $measured eq "-"} { error "unmet list '$path': row $id is marked out-of-reach without its best figure (measured)" }
            # the best figure is a number; each attempt is dated, and the attempts differ
            if {![regexp {[-+]?[0-9]+(\.[0-9]+)?} $measured]} { error "unmet list '$path': row $id is marked out-of-reach, but its best figure (measured) '$measured' holds no number" }
            foreach a [unmet::attempts $attempts] {
                if {![regexp {^\d{4}-\d{2}-\d{2}\M} $a]} { error "unmet list '$path': row $id: attempt '$a' is not dated (YYYY-MM-DD first)" }
            }
            if {[llength [lsort -unique [unmet::attempts $attempts]]] < 3} { error "unmet list '$path': row $id is marked out-of-reach, but its attempts are not three different ones" }
        }
        lappend out $d
    }
    return $out
}
proc unmet::attempts {text} {
    if {[string trim $text] in {"" -}} { return {} }
    set l {}
    foreach a [split [string map [list " ;; " \x1f] $text] \x1f] { if {[string trim $a] ne ""} { lappend l [string trim $a] } }
    return $l
}
