# runner_check.tcl -- the gate's runner (tools/run_checks.tcl) on small check lists
# it writes itself. Each case runs the runner with its own
# lists, unmet list and log folder under build/test/runner_check/<case>/ and
# holds its exit status and closing lines:
#   a plain list passes; a failing check fails the gate and is named again, with
#   the end of its log, after the unmet list; the unmet list missing,
#   without its header, or with a short row fails the gate; a list generator that
#   errors fails the gate; a listed miss that fails (exit 1) is printed and does not
#   fail the gate; a listed miss that passes fails it; a listed miss that cannot
#   judge (exit 2) fails it; a row naming a check that no list holds fails it; two
#   checks that declare the same output folder (out=), or one inside the other,
#   are refused; a check that declares no out= is refused.
# Prints ok/FAIL per case; exit 1 on any FAIL.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set root $::cetaf_root
set work [tl::workdir runner_check]
set H "id\twhat\tmeasured\tneeded\treason\tsince\tcheck\treach\tattempts"
proc put {path txt} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $txt; close $f }
# one case: lists (name -> text), unmet text (or "" for none) -> {rc output}
proc runner {case lists unmet {extra {}}} {
    global work root
    set d [file join $work $case]
    file mkdir $d
    set L {}
    dict for {n txt} $lists { put [file join $d $n] $txt; lappend L [file join $d $n] }
    set u [file join $d unmet.tsv]
    if {$unmet ne ""} { put $u $unmet }
    set rc [catch {exec tclsh [file join $root tools run_checks.tcl] -lists $L -unmet $u -logdir [file join $d log] -jobs 2 {*}$extra} out]
    put [file join $d output.txt] $out
    return [list $rc $out]
}
interp alias {} expect {} tl::expect
# the runner's closing line (exec adds its own line after it on a non-zero exit)
proc last {out} { return [lindex [lsearch -all -inline -regexp [split $out \n] {^\d+ passed, \d+ failed$}] end] }
set ok "a\tout=build/test/runner_check/o/a\ttrue\nb\tout=build/test/runner_check/o/b\ttrue\n"
set empty "$H\n"

lassign [runner plain [dict create ok.list $ok] $empty] rc out
expect "plain list: exit 0" {$rc == 0}
expect "plain list: '2 passed, 0 failed'" {[last $out] eq "2 passed, 0 failed"}

lassign [runner failing [dict create f.list "a\tout=-\ttrue\nb\tout=-\tfalse\n"] $empty] rc out
expect "a failing check: exit non-zero" {$rc != 0}
expect "a failing check: '1 passed, 1 failed'" {[last $out] eq "1 passed, 1 failed"}
lassign [runner failtail [dict create f.list "a\tout=-\techo fine\nb\tout=-\techo first line; echo the reason it broke; exit 3\nc\tout=- after=b\ttrue\n"] $empty] rc out
set tail [string range $out [string last "failed checks" $out] end]
expect "failed checks named again after the unmet list" {[string first "failed checks" $out] > [string first "listed misses" $out]}
expect "failed checks at the end: the failed one with its exit and its log's last line" {[string match "*\n  b: exit 3; the last lines of*\n    | the reason it broke\n*" $tail]}
expect "failed checks at the end: the one not run after it" {[string match "*\n  c: not run: b\n*" $tail]}
expect "failed checks at the end: the passing one is not named" {![string match "*\n  a:*" $tail]}

lassign [runner nounmet [dict create ok.list $ok] ""] rc out
expect "unmet list missing: exit non-zero" {$rc != 0}
expect "unmet list missing: said" {[string match "*unmet list: FAIL*missing*" $out]}
expect "unmet list missing: counted as a failure" {[last $out] eq "2 passed, 1 failed"}

lassign [runner noheader [dict create ok.list $ok] "U9\ta row\t1\t2\tplanted\t2026-12-17\t-\topen\t-\n"] rc out
expect "unmet list without its header: exit non-zero" {$rc != 0}
expect "unmet list without its header: said" {[string match "*unmet list: FAIL*header*" $out]}

lassign [runner shortrow [dict create ok.list $ok] "$H\nU9\ta row\t1\t2\tplanted\n"] rc out
expect "unmet list with a short row: exit non-zero" {$rc != 0}

lassign [runner badgen [dict create ok.list $ok bad.gen.tcl "error {the generator broke}\n"] $empty] rc out
expect "a list generator that errors: exit non-zero" {$rc != 0}
expect "a list generator that errors: '0 passed, 1 failed'" {[last $out] eq "0 passed, 1 failed"}
expect "a list generator that errors: said" {[string match "*list generator failed*the generator broke*" $out]}

set ml "a\tout=-\ttrue\nm\tout=-\techo measured 2.33 ns; exit 1\nz\tout=- after=*\ttrue\n"
lassign [runner miss [dict create m.list $ml] "$H\nU8\ta listed miss\t2.33\t2.5\tplanted\t2026-12-17\tm\topen\t-\n"] rc out
expect "a failing listed miss: exit 0" {$rc == 0}
expect "a failing listed miss: the whole-table check (after=*) still runs: '2 passed, 0 failed'" {[last $out] eq "2 passed, 0 failed"}
expect "a failing listed miss: printed with its log" {[string match "*listed miss (U8)*measured 2.33 ns*" $out]}
expect "a failing listed miss: in the closing list" {[string match "*listed misses*: 1\n  U8  m*" $out]}

# -match selects only what it matches: a listed miss it does not match is not run (only
# with -misses 1); one it matches runs as a miss
lassign [runner matchonly [dict create m.list $ml] "$H\nU8\ta listed miss\t2.33\t2.5\tplanted\t2026-12-17\tm\topen\t-\n" {-match a}] rc out
expect "-match a: exit 0, '1 passed, 0 failed'" {$rc == 0 && [last $out] eq "1 passed, 0 failed"}
expect "-match a: the listed miss it does not match is not run" {![string match "*== m *" $out]}
lassign [runner matchmisses [dict create m.list $ml] "$H\nU8\ta listed miss\t2.33\t2.5\tplanted\t2026-12-17\tm\topen\t-\n" {-match a -misses 1}] rc out
expect "-match a -misses 1: the listed miss runs too" {$rc == 0 && [string match "*listed miss (U8)*" $out]}
lassign [runner matchmiss [dict create m.list $ml] "$H\nU8\ta listed miss\t2.33\t2.5\tplanted\t2026-12-17\tm\topen\t-\n" {-match m}] rc out
expect "-match m: the listed miss it matches runs as a miss" {$rc == 0 && [string match "*listed miss (U8)*" $out] && [last $out] eq "0 passed, 0 failed"}
lassign [runner matchbad [dict create m.list $ml] "$H\n" {-misses 2}] rc out
expect "-misses 2: refused" {$rc != 0 && [string match "*option '-misses' = '2' not allowed*" $out]}

set ml "a\tout=-\ttrue\nm\tout=-\ttrue\n"
lassign [runner missdep [dict create m.list "a\tout=-\ttrue\nm\tout=-\texit 1\nd\tout=- after=m\ttrue\n"] "$H\nU8\ta listed miss\t2.33\t2.5\tplanted\t2026-12-17\tm\topen\t-\n"] rc out
expect "a check after a failing listed miss: not run, fails the gate" {$rc != 0 && [string match "*== d *FAIL (not run: m failed)*" $out]}
lassign [runner misspass [dict create m.list $ml] "$H\nU8\ta listed miss\t2.33\t2.5\tplanted\t2026-12-17\tm\topen\t-\n"] rc out
expect "a listed miss that passes: exit non-zero" {$rc != 0}
expect "a listed miss that passes: said" {[string match "*listed miss U8 PASSES*" $out]}

set ml "a\tout=-\ttrue\nm\tout=-\texit 2\n"
lassign [runner misscrash [dict create m.list $ml] "$H\nU8\ta listed miss\t2.33\t2.5\tplanted\t2026-12-17\tm\topen\t-\n"] rc out
expect "a listed miss that cannot judge (exit 2): exit non-zero" {$rc != 0}

lassign [runner missnone [dict create ok.list $ok] "$H\nU8\ta listed miss\t2.33\t2.5\tplanted\t2026-12-17\tnosuchcheck\topen\t-\n"] rc out
expect "a row naming a check no list holds: exit non-zero" {$rc != 0}
expect "a row naming a check no list holds: said" {[string match "*names check 'nosuchcheck'*" $out]}

lassign [runner sameout [dict create s.list "a\tout=build/x/y\ttrue\nb\tout=build/x/y\ttrue\n"] $empty] rc out
expect "two checks declaring one output folder: exit non-zero" {$rc != 0}
expect "two checks declaring one output folder: said" {[string match "*both write*build/x/y*" $out]}

lassign [runner nestedout [dict create s.list "a\tout=build/x\ttrue\nb\tout=build/x/y/z.tsv\ttrue\n"] $empty] rc out
expect "an output inside another check's folder: exit non-zero" {$rc != 0}

lassign [runner globout [dict create s.list "a\tout=build/spec/meas/blk.*\ttrue\nb\tout=build/spec/meas/blk.x.tsv\ttrue\n"] $empty] rc out
expect "a file under another check's name* entry: exit non-zero" {$rc != 0}

lassign [runner globsep [dict create s.list "a\tout=build/spec/report.tsv*\ttrue\nb\tout=build/spec/report-blk.tsv*,build/x/a.md*\ttrue\nc\tout=build/x/a.png\ttrue\n"] $empty] rc out
expect "name* entries that do not meet: exit 0" {$rc == 0}
expect "name* entries that do not meet: '3 passed, 0 failed'" {[last $out] eq "3 passed, 0 failed"}

lassign [runner noout [dict create s.list "a\tout=build/x\ttrue\nb\ttrue\n"] $empty] rc out
expect "a check that declares no out=: exit non-zero" {$rc != 0}
expect "a check that declares no out=: said" {[string match "*declares no out=*" $out]}

tl::done "runner check"
