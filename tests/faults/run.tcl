# tests/faults/run.tcl -- runs one planted fault of tests/faults/faults.tsv, or one
# prepared faulty run of tests/faults/preps.tsv.
#
#   tclsh tests/faults/run.tcl NAME ?-list tests/faults/faults.tsv? ?-preps tests/faults/preps.tsv?
#   tclsh tests/faults/run.tcl -prep NAME ?-preps tests/faults/preps.tsv?
#
# A planted fault is a patch (a deliberate test bug), never a switch in the
# product. For a row whose 'patch' is a patch file, the runner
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
# One faulty run, every verdict: a row whose 'patch' is prep:P judges the faulty
# run P of tests/faults/preps.tsv (columns name design patch est after command),
# made once by 'run.tcl -prep P' (the gate's check faultprep-P) in
# build/faults/prep_P/: the tree copied, P's patch applied (steps 1-2), P's
# command run there (prep.log); it must complete (exit 0), else the run fails
# (exit 1, nothing can be judged). The row then starts from a copy of that
# folder in build/faults/NAME/ (never writing into P's folder) and goes on with
# steps 3-4. Several rows judge one run: e.g. R2 and the slow-Liberty re-measure
# read one faulty layout and one ss transient.
# 'after': "-" or the gate checks (comma-separated) the row or run starts after:
# a command may read what they built, from $GATE_BUILD (the tree's build/,
# read only), e.g. a view writer's fault run on the block the gate built.
# Exit 0: caught (or, -prep: the run completed); 1: not caught, the faulty copy
# passed its check (a listed miss of spec/unmet.tsv is this and nothing else);
# 3: not judged (the patch does not apply or changes nothing, a prepared run is
# missing or was made with another patch, the command failed without the
# check's verdict or crashed; -prep: the run did not complete); 2: the list or
# the name is wrong.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
namespace eval fr {
    variable columns {name design patch release est after command check verdict}
    variable pcolumns {name design patch est after command}
}

# the list: dict name -> row dict (columns above); every row complete
proc fr::read_list {path {columns ""}} {
    if {$columns eq ""} { set columns $fr::columns }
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
        if {[dict exists $r verdict] && [catch {regexp -line -- [dict get $r verdict] ""} err]} { error "$path line $n: verdict is not a regular expression: $err" }
        if {![regexp {^(-|[A-Za-z0-9_.*-]+(,[A-Za-z0-9_.*-]+)*)$} [dict get $r after]]} {
            error "$path line $n: after '[dict get $r after]' is not - or a comma-separated list of check names"
        }
        if {![regexp {^(prep:[a-z0-9_]+|[^:]+)$} [dict get $r patch]]} { error "$path line $n: patch '[dict get $r patch]' is not a file or prep:NAME" }
        dict set rows $nm $r
    }
    if {$hdr eq ""} { error "$path: no header line" }
    if {![dict size $rows]} { error "$path: no rows" }
    return $rows
}

# the prepared runs (tests/faults/preps.tsv)
proc fr::read_preps {path} {
    variable pcolumns
    set P [fr::read_list $path $pcolumns]
    dict for {k r} $P {
        if {[string match prep:* [dict get $r patch]]} { error "$path: run $k: its patch must be a patch file" }
    }
    return $P
}

# the patch file of a row: its own, or that of its prepared run
proc fr::patch_of {r preps} {
    set pt [dict get $r patch]
    if {![regexp {^prep:(.+)$} $pt -> pn]} { return $pt }
    if {![dict exists $preps $pn]} { error "[dict get $r name]: prepared run '$pn' is not in the list of runs" }
    return [dict get $preps $pn patch]
}

proc fr::say {name msg} { puts "fault $name: $msg" }
# exit 1: the faulty copy passed its check (the only outcome a listed miss may be);
# exit 3: it could not be judged (a patch that does not apply or changes nothing, a
# missing prepared run, a command that failed without the check's verdict, a crash)
proc fr::not_caught {name msg {code 3}} { fr::say $name "NOT caught: $msg"; exit $code }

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

# steps 1-2: the tree copied to dst with the patch applied; -> the patched files
proc fr::copy_patched {name patchrel dst} {
    global root
    set patch [file join $root $patchrel]
    if {![file readable $patch]} { fr::not_caught $name "patch $patchrel missing" }
    set f [open $patch]; set ptext [read $f]; close $f
    if {![regexp -line {^DELIBERATE TEST BUG} [lindex [split $ptext \n] 0]]} {
        fr::not_caught $name "$patchrel does not say on its first line that it is a deliberate test bug"
    }
    file delete -force $dst
    file mkdir $dst
    set n [fr::copy_tree $root $dst]
    fr::say $name "copied $n tracked files to [fr::rel $dst]"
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
}

proc fr::rel {p} {
    global root
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}

# a command under bash in dir, output to log; GATE_BUILD: the tree's build/ (read only)
proc fr::run_in {dir cmd log} {
    global root
    set here [pwd]
    set ::env(GATE_BUILD) [file join $root build]
    cd $dir
    set rc [catch {exec bash -c $cmd >& $log} err]
    cd $here
    set f [open $log]; set out [read $f]; close $f
    return [list $rc $out]
}

proc fr::prep {name o} {
    global root
    if {[catch {fr::read_preps [dict get $o -preps]} P]} { puts stderr "run.tcl: $P"; exit 2 }
    if {$name eq "" || ![dict exists $P $name]} {
        puts stderr "run.tcl: run '$name' not in [dict get $o -preps] (one of: [join [dict keys $P] {, }])"
        exit 2
    }
    set r [dict get $P $name]
    set dst [file join $root build faults prep_$name]
    fr::copy_patched $name [dict get $r patch] $dst
    fr::say $name "running in [fr::rel $dst]: [dict get $r command]"
    lassign [fr::run_in $dst [dict get $r command] [file join $dst prep.log]] rc out
    set tail [join [lrange [split [string trimright $out] \n] end-11 end] "\n  "]
    if {$rc} { fr::say $name "FAIL: the faulty run did not complete, nothing can be judged on it; last lines:\n  $tail"; exit 3 }
    set f [open [file join $dst prep.ok] w]; puts $f [list patch [dict get $r patch] command [dict get $r command]]; close $f
    fr::say $name "the faulty run completed ([dict get $r patch]); its rows judge it"
    exit 0
}

proc fr::main {argv} {
    global root
    set o [dict create -list [file join $root tests faults faults.tsv] -preps [file join $root tests faults preps.tsv]]
    if {[lindex $argv 0] eq "-prep"} {
        set name [lindex $argv 1]
        set rest [lrange $argv 2 end]
    } else {
        set name [lindex $argv 0]
        set rest [lrange $argv 1 end]
    }
    foreach {k v} $rest {
        if {![dict exists $o $k]} { puts stderr "run.tcl: unknown option '$k' (-list, -preps)"; exit 2 }
        dict set o $k $v
    }
    if {[lindex $argv 0] eq "-prep"} { fr::prep $name $o }
    if {[catch {fr::read_list [dict get $o -list]} rows]} { puts stderr "run.tcl: $rows"; exit 2 }
    if {$name eq "" || ![dict exists $rows $name]} {
        puts stderr "run.tcl: fault '$name' not in [dict get $o -list] (one of: [join [dict keys $rows] {, }])"
        exit 2
    }
    set r [dict get $rows $name]
    set dst [file join $root build faults $name]
    if {[regexp {^prep:(.+)$} [dict get $r patch] -> pn]} {
        # a prepared faulty run: its folder copied, never written
        if {[catch {fr::read_preps [dict get $o -preps]} P]} { puts stderr "run.tcl: $P"; exit 2 }
        if {![dict exists $P $pn]} { puts stderr "run.tcl: $name: prepared run '$pn' not in [dict get $o -preps]"; exit 2 }
        set src [file join $root build faults prep_$pn]
        set ok [file join $src prep.ok]
        if {![file exists $ok]} { fr::not_caught $name "the prepared faulty run $pn is not there ([fr::rel $ok] missing: run tclsh tests/faults/run.tcl -prep $pn)" }
        set f [open $ok]; set okd [read $f]; close $f
        if {[catch {dict get $okd patch} pp] || $pp ne [dict get $P $pn patch]} {
            fr::not_caught $name "the prepared run $pn in [fr::rel $src] was made with another patch ('$pp', want [dict get $P $pn patch])"
        }
        file delete -force $dst
        if {[catch {exec cp -a $src $dst} err]} { error "copying [fr::rel $src] to [fr::rel $dst]: $err" }
        fr::say $name "copied the prepared faulty run $pn ([dict get $P $pn patch]) to [fr::rel $dst]"
    } else {
        fr::copy_patched $name [dict get $r patch] $dst
    }
    fr::say $name "running in [fr::rel $dst]: [dict get $r command]"
    lassign [fr::run_in $dst [dict get $r command] [file join $dst fault.log]] rc out
    set tail [join [lrange [split [string trimright $out] \n] end-11 end] "\n  "]
    if {!$rc} { fr::not_caught $name "the command passed (the check '[dict get $r check]' did not catch it); last lines:\n  $tail" 1 }
    if {![regexp -line -- [dict get $r verdict] $out m]} {
        fr::not_caught $name "the command failed, but without the verdict of '[dict get $r check]' ([dict get $r verdict]); last lines:\n  $tail"
    }
    fr::say $name "caught by [dict get $r check]: [string map [list \n " | "] $m]"
    exit 0
}

# an error of the runner itself (a copy that fails, ...) is "not judged" (exit 3), never
# the exit 1 that a listed miss is
if {[info exists ::argv0] && [file tail $::argv0] eq "run.tcl"} {
    if {[catch {fr::main $::argv} err]} { puts "run.tcl: NOT judged: $err"; exit 3 }
}
