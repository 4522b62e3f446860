# tests/faults/run.tcl -- runs one planted fault of tests/faults/faults.tsv.
#
#   tclsh tests/faults/run.tcl NAME ?-list tests/faults/faults.tsv?
#
# A planted fault is a patch (a deliberate test bug), never a switch in the
# product. The runner
#   1. copies the tracked files of the tree (git ls-files, as they are in the
#      working tree) into build/faults/NAME/ (one folder per fault);
#   2. applies the row's patch there (patch -p1); a patch that does not apply,
#      or a patched copy whose patched files all equal the tree's, is NOT caught;
#   3. runs the row's command under bash in the copy, which builds in the copy's
#      own build/ (output: build/faults/NAME/fault.log);
#   4. passes only if the command fails AND its output matches the row's verdict
#      (a Tcl regular expression, line mode; \n joins lines): the intended
#      check caught it. A command that passes, crashes, or fails by another
#      check is printed as "NOT caught" and fails.
# Exit 0: caught; 1: not caught; 2: the list or the name is wrong.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
namespace eval fr {
    variable columns {name design patch release est command check verdict}
}

# the list: dict name -> row dict (columns above); every row complete
proc fr::read_list {path} {
    variable columns
    if {![file readable $path]} { error "fault list $path missing" }
    set rows [dict create]
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set hdr ""
    set n 0
    foreach line $lines {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set cells [split $line \t]
        if {$hdr eq ""} {
            if {$cells ne $columns} { error "$path: header is '[join $cells { }]', want '[join $columns { }]'" }
            set hdr $cells
            continue
        }
        if {[llength $cells] != [llength $columns]} {
            error "$path line $n: [llength $cells] cells, want [llength $columns] ($columns)"
        }
        set r [dict create]
        foreach k $columns v $cells {
            if {[string trim $v] eq ""} { error "$path line $n: column '$k' is empty" }
            dict set r $k $v
        }
        set nm [dict get $r name]
        if {![regexp {^[a-z0-9_]+$} $nm]} { error "$path line $n: name '$nm' (a-z, 0-9, _ only)" }
        if {[dict exists $rows $nm]} { error "$path line $n: fault '$nm' listed twice" }
        if {[catch {regexp -line -- [dict get $r verdict] ""} err]} { error "$path line $n: verdict is not a regular expression: $err" }
        dict set rows $nm $r
    }
    if {$hdr eq ""} { error "$path: no header line" }
    if {![dict size $rows]} { error "$path: no fault rows" }
    return $rows
}

proc fr::say {name msg} { puts "fault $name: $msg" }
proc fr::not_caught {name msg} { fr::say $name "NOT caught: $msg"; exit 1 }

# the files a unified diff writes to (its +++ lines, prefix b/ stripped)
proc fr::patched_files {text} {
    set out {}
    foreach {- p} [regexp -all -line -inline {^\+\+\+ (\S+)} $text] {
        if {$p eq "/dev/null"} continue
        regsub {^b/} $p {} p
        lappend out $p
    }
    return [lsort -unique $out]
}

proc fr::same_file {a b} {
    if {![file exists $a] || ![file exists $b]} { return 0 }
    set fa [open $a rb]; set ta [read $fa]; close $fa
    set fb [open $b rb]; set tb [read $fb]; close $fb
    return [expr {$ta eq $tb}]
}

proc fr::copy_tree {root dst} {
    if {[catch {exec git -C $root ls-files -z} z]} { error "git ls-files failed in $root: $z" }
    set n 0
    foreach rel [split [string trimright $z \0] \0] {
        set src [file join $root $rel]
        if {![file exists $src]} continue   ;# deleted in the working tree, not yet committed
        file mkdir [file dirname [file join $dst $rel]]
        file copy -force $src [file join $dst $rel]
        incr n
    }
    if {$n == 0} { error "no tracked files in $root" }
    return $n
}

proc fr::main {argv} {
    global root
    set name [lindex $argv 0]
    set o [dict create -list [file join $root tests faults faults.tsv]]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $o $k]} { puts stderr "run.tcl: unknown option '$k' (-list)"; exit 2 }
        dict set o $k $v
    }
    if {[catch {fr::read_list [dict get $o -list]} rows]} { puts stderr "run.tcl: $rows"; exit 2 }
    if {$name eq "" || ![dict exists $rows $name]} {
        puts stderr "run.tcl: fault '$name' not in [dict get $o -list] (one of: [join [dict keys $rows] {, }])"
        exit 2
    }
    set r [dict get $rows $name]
    set patch [file join $root [dict get $r patch]]
    if {![file readable $patch]} { fr::not_caught $name "patch [dict get $r patch] missing" }
    set f [open $patch]; set ptext [read $f]; close $f
    if {![regexp -line {^DELIBERATE TEST BUG} [lindex [split $ptext \n] 0]]} {
        fr::not_caught $name "[dict get $r patch] does not say on its first line that it is a deliberate test bug"
    }
    set dst [file join $root build faults $name]
    file delete -force $dst
    file mkdir $dst
    set n [fr::copy_tree $root $dst]
    fr::say $name "copied $n tracked files to build/faults/$name"
    # apply: a dry run first, so that a half-applied patch never runs
    if {[catch {exec patch -d $dst -p1 --dry-run --batch --forward --fuzz=0 -i $patch 2>@1} err]} {
        fr::not_caught $name "the patch does not apply: [string trim $err]"
    }
    if {[catch {exec patch -d $dst -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -i $patch 2>@1} err]} {
        fr::not_caught $name "the patch does not apply: [string trim $err]"
    }
    set files [fr::patched_files $ptext]
    if {![llength $files]} { fr::not_caught $name "the patch names no file" }
    set changed {}
    foreach p $files {
        if {![fr::same_file [file join $root $p] [file join $dst $p]]} { lappend changed $p }
    }
    if {![llength $changed]} { fr::not_caught $name "the patched copy equals the tree ([join $files {, }])" }
    fr::say $name "patched: [join $changed {, }]"
    fr::say $name "running in build/faults/$name: [dict get $r command]"
    set log [file join $dst fault.log]
    set here [pwd]
    cd $dst
    set rc [catch {exec bash -c [dict get $r command] >& $log} err]
    cd $here
    set f [open $log]; set out [read $f]; close $f
    set tail [join [lrange [split [string trimright $out] \n] end-11 end] "\n  "]
    if {!$rc} { fr::not_caught $name "the command passed (the check '[dict get $r check]' did not catch it); last lines:\n  $tail" }
    if {![regexp -line -- [dict get $r verdict] $out m]} {
        fr::not_caught $name "the command failed, but without the verdict of '[dict get $r check]' ([dict get $r verdict]); last lines:\n  $tail"
    }
    fr::say $name "caught by [dict get $r check]: [string map [list \n " | "] $m]"
    exit 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "run.tcl"} { fr::main $::argv }
