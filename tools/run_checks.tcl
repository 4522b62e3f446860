# run_checks.tcl -- the test gate. Runs the checks of tests/checks/*.list (and
# the lines that tests/checks/*.gen.tcl print), side by side on -jobs cores,
# logs each to build/test/<name>.log, prints a failing check's log whole when
# it ends (never interleaved), a per-step time summary, the list of unmet
# figures (spec/unmet.tsv) and a last line "N passed, N failed".
# Exit 1 if any check failed.
#
#   tclsh tools/run_checks.tcl ?-lists "a.list b.gen.tcl ..."? ?-match GLOB? ?-misses 0|1? ?-release N?
#                              ?-jobs N? ?-unmet spec/unmet.tsv? ?-logdir build/test?
#
# A check line is
#   name<TAB>command                      (no order needed)
#   name<TAB>opts<TAB>command             opts: space-separated key=value:
#       after=a,b   start only after checks a and b passed (they build what
#                   this one reads, or write the same folder); a name may be
#                   a glob (after=rf16x16-*); after=* waits for every other check
#       est=S       expected run time in seconds on one core (scheduling only:
#                   among the checks that may start, the longest chain first)
#       out=a,b     the folders or files the check writes (relative to the root),
#                   or out=- for none: required; no two checks may name the same
#                   path or one inside the other (one run folder per worker)
#       release=N   the release the check belongs to (default: the list's
#                   '# release: N' line, else 1); -release N runs the checks of
#                   releases 1..N only
# Listed misses: a check named in the 'check' column of a row of the
# unmet list (-unmet) runs in every whole gate (-match *, the default); a run of
# the checks that -match selects runs only those (and the checks they need),
# listed misses among them as misses, the others only with -misses 1. Exit 1 is the miss: printed with its
# log, it does not fail the gate; exit 0 fails the gate until the row leaves the
# list; any other exit status (could not judge, a crash) fails it. A list that
# cannot be read fails the gate.
# Commands run from the repository root under bash. A check whose 'after'
# check failed is not run and counts as failed. -match selects checks by
# name; the checks they need are run too.

source [file join [file dirname [info script]] common.tcl]
namespace eval checks {}

proc checks::nproc {} {
    if {[info exists ::env(CHECK_JOBS)] && [string is integer -strict $::env(CHECK_JOBS)]} { return $::env(CHECK_JOBS) }
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 2 }
    return $n
}

# -> list of dicts {name cmd after est file}
proc checks::load {lists} {
    set res0 {}; set seen {}
    foreach l $lists {
        if {[string match *.gen.tcl $l]} {
            if {[catch {exec tclsh $l} txt]} { error "$l: list generator failed: $txt" }
        } else {
            set txt [checks::readfile $l]
        }
        set rel0 1
        if {[regexp -line {^#\s*release:\s*(\d+)\s*$} $txt -> r]} { set rel0 $r }
        set rows [lmap line [split $txt \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            split $line \t
        }]
        foreach r $rows {
            if {[llength $r] < 2} { error "$l: check line needs name<TAB>command: '$r'" }
            set name [lindex $r 0]
            set after {}; set est 0; set rel $rel0; set out {}; set cmd [join [lrange $r 1 end] \t]
            if {[llength $r] >= 3 && [regexp {^(\s*(after|est|release|out)=\S*)*\s*$} [lindex $r 1]]} {
                foreach kv [lindex $r 1] {
                    lassign [split $kv =] k v
                    switch -- $k {
                        after   { set after [split $v ,] }
                        out     { set out [expr {$v eq "-" ? "-" : [split $v ,]}] }
                        est     { if {![string is double -strict $v]} { error "$l: check $name: est '$v' is not a number" }; set est $v }
                        release { if {![string is integer -strict $v]} { error "$l: check $name: release '$v' is not an integer" }; set rel $v }
                    }
                }
                set cmd [join [lrange $r 2 end] \t]
            }
            if {[dict exists $seen $name]} { error "$l: check '$name' already defined in [dict get $seen $name]" }
            dict set seen $name $l
            if {![llength $out]} { error "$l: check $name declares no out= (the folders or files it writes, or out=-)" }
            lappend res0 [dict create name $name cmd $cmd after $after est $est release $rel file $l out $out]
        }
    }
    checks::outs $res0
    # resolve 'after' globs to names
    set names [lmap c $res0 {dict get $c name}]
    set res {}
    foreach c $res0 {
        set deps {}
        foreach a [dict get $c after] {
            set m [lsearch -all -inline -glob $names $a]
            set m [lsearch -all -inline -not -exact $m [dict get $c name]]
            if {![llength $m]} { error "[dict get $c file]: check [dict get $c name]: after '$a' names no check" }
            lappend deps {*}$m
        }
        dict set c deps [lsort -unique $deps]
        lappend res $c
    }
    # after=* means: after every check that is not itself after=*
    set star [lmap c $res {expr {"*" in [dict get $c after] ? [dict get $c name] : [continue]}}]
    set res [lmap c $res {
        if {[dict get $c name] in $star} { dict set c deps [lsearch -all -inline -not -regexp [dict get $c deps] "^([join $star |])\$"] }
        set c
    }]
    return $res
}

# one run folder per worker: no two checks may declare the
# same output (out=), nor one inside the other's folder. An entry is a folder or
# file (it covers itself and everything below it), or a name ending in '*' (it
# covers every path that starts with the rest, e.g. build/spec/meas/bitcell.*).
proc checks::covers {a b} {
    if {[string index $a end] eq "*"} { return [expr {[string first [string range $a 0 end-1] $b] == 0}] }
    return [expr {$b eq $a || [string first $a/ $b] == 0}]
}
proc checks::outs {C} {
    set all {}
    foreach c $C {
        if {[dict get $c out] eq "-"} continue
        foreach p [dict get $c out] {
            set p [string trimright $p /]
            if {$p eq "" || [string index $p 0] eq "/" || [string match *..* $p]} {
                error "check '[dict get $c name]': out entry '$p' is not a path inside the tree"
            }
            set ps [string trimright $p *]
            foreach {q m} $all {
                if {$m eq [dict get $c name]} continue
                set qs [string trimright $q *]
                if {[checks::covers $q $ps] || [checks::covers $p $qs]} {
                    error "checks '$m' and '[dict get $c name]' both write $q[expr {$p ne $q ? " ($p)" : ""}] (out=): give each check a folder of its own"
                }
            }
            lappend all $p [dict get $c name]
        }
    }
}

# longest chain of est below (and including) each check, for the scheduling order
proc checks::chain {C} {
    set below {}
    foreach c $C { dict set below [dict get $c name] {} }
    foreach c $C { foreach d [dict get $c deps] { dict lappend below $d [dict get $c name] } }
    set est {}
    foreach c $C { dict set est [dict get $c name] [dict get $c est] }
    set memo {}
    proc ::checks::_ch {n} {
        upvar 1 memo memo below below est est
        if {[dict exists $memo $n]} { return [dict get $memo $n] }
        set m 0
        foreach s [dict get $below $n] { set m [expr {max($m, [checks::_ch $s])}] }
        dict set memo $n [expr {$m + [dict get $est $n]}]
        return [dict get $memo $n]
    }
    foreach c $C { checks::_ch [dict get $c name] }
    return $memo
}

# CPU seconds from the output of bash's 'times' (second line: children's user and system)
proc checks::cpu {path} {
    set t [checks::readfile $path]
    set l [lindex [split [string trim $t] \n] 1]
    set s 0.0
    foreach f $l {
        if {[regexp {^(\d+)m([\d.]+)s$} $f -> m sec]} { set s [expr {$s + 60 * $m + $sec}] }
    }
    return $s
}

proc checks::readfile {path} {
    if {![file exists $path]} { return "" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# the list of unmet figures and checks, printed whole (tools/common.tcl unmet::read:
# a missing or garbled list is an error, never an empty list)
proc checks::unmet_text {rows path} {
    set t "unmet figures and checks ($path): [llength $rows] row[expr {[llength $rows] == 1 ? "" : "s"}]"
    foreach r $rows {
        dict with r {}
        append t "\n  $id  $what\n      measured: $measured\n      needed:   $needed\n      reason:   $reason\n      since:    $since"
        if {$check ne "-"} { append t "\n      listed miss: check $check" }
        if {$reach ne "open"} {
            append t "\n      $reach, best figure: $measured"
            foreach a [unmet::attempts $attempts] { append t "\n      attempt: $a" }
        }
    }
    return $t
}

proc checks::run {args} {
    set root $::cetaf_root
    set lists [lsort [concat [glob -nocomplain [file join $root tests checks *.list]] \
                             [glob -nocomplain [file join $root tests checks *.gen.tcl]]]]
    set o [dict merge [dict create -lists $lists -match * -misses 0 -release 99 -jobs [checks::nproc] \
                           -unmet [file join $root spec unmet.tsv] -logdir [file join $root build test]] $args]
    # the list of unmet figures is read first: a list that cannot be read fails the gate
    set unmet_err ""
    if {[catch {unmet::read [dict get $o -unmet]} U]} { set unmet_err $U; set U {} }
    dict for {k v} $args {
        if {$k ni {-lists -match -misses -release -jobs -unmet -logdir}} { error "unknown option '$k' (allowed: -lists -match -misses -release -jobs -unmet -logdir)" }
    }
    if {[dict get $o -misses] ni {0 1}} { error "option '-misses' = '[dict get $o -misses]' not allowed (0 or 1)" }
    set relmax [dict get $o -release]
    if {![string is integer -strict $relmax] || $relmax < 1} { error "option '-release' = '$relmax' not allowed (an integer >= 1)" }
    set jobs [dict get $o -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} { error "option '-jobs' = '$jobs' not allowed (an integer >= 1)" }
    set C [checks::load [dict get $o -lists]]
    # selection, closed over 'after'
    set byname {}
    foreach c $C { dict set byname [dict get $c name] $c }
    # listed misses: checks named by a row of the unmet list; each runs
    # in every gate. A row naming a check that the lists do not hold is an error.
    set miss {}
    foreach r $U {
        set k [dict get $r check]
        if {$k eq "-"} continue
        if {![dict exists $byname $k]} {
            # a run of some lists only (-lists, e.g. make cosim) leaves the misses of
            # the gate's other lists alone; a name that no list of the gate holds is an error
            if {[dict get $o -lists] ne $lists && $k in [lmap c [checks::load $lists] {dict get $c name}]} continue
            error "[dict get $o -unmet]: row [dict get $r id] names check '$k', which no check list holds"
        }
        dict set miss $k [dict get $r id]
    }
    # every listed miss in a whole gate (or with -misses 1); a -match run selects only what it matches
    set want [expr {[dict get $o -match] eq "*" || [dict get $o -misses] ? [dict keys $miss] : {}}]
    foreach c $C { if {[string match [dict get $o -match] [dict get $c name]] && [dict get $c release] <= $relmax} { lappend want [dict get $c name] } }
    set todo $want
    set sel {}
    while {[llength $todo]} {
        set todo [lassign $todo n]
        if {[dict exists $sel $n]} continue
        dict set sel $n 1
        foreach d [dict get $byname $n deps] { if {$d in [dict keys $sel] || "*" in [dict get $byname $n after]} continue; lappend todo $d }
    }
    set C [lmap c $C {expr {[dict exists $sel [dict get $c name]] ? $c : [continue]}}]
    set names [lmap c $C {dict get $c name}]
    # drop dependencies outside the selection (after=* within it)
    set C [lmap c $C { dict set c deps [lmap d [dict get $c deps] {expr {$d in $names ? $d : [continue]}}]; set c }]
    set chain [checks::chain $C]

    set logdir [dict get $o -logdir]
    file mkdir $logdir
    set rcdir [file join $logdir rc]
    file delete -force $rcdir
    file mkdir $rcdir
    # one ngspice thread per simulation, whatever the number of jobs (tools/sim.tcl)
    puts "checks: [llength $C] to run, $jobs at a time (CHECK_JOBS or nproc), one ngspice thread per run"
    flush stdout
    set state {}        ;# name -> pending|running|pass|FAIL|skip
    foreach c $C { dict set state [dict get $c name] pending }
    set t00 [clock milliseconds]
    set start {}; set dt {}; set why {}; set cpus {}
    set order {}
    while 1 {
        # finished?
        foreach n [dict keys $state] {
            if {[dict get $state $n] ne "running"} continue
            set rcf [file join $rcdir $n]
            if {![file exists $rcf]} continue
            set rc [string trim [checks::readfile $rcf]]
            set t [expr {([clock milliseconds] - [dict get $start $n]) / 1000.0}]
            dict set dt $n $t
            dict set cpus $n [checks::cpu [file join $rcdir $n.cpu]]
            lappend order $n
            set log [file join $logdir $n.log]
            if {[dict exists $miss $n]} {
                set txt [string trimright [checks::readfile $log]]
                if {$rc ne "0" && $rc ne "1"} {
                    # exit 1 is the miss; any other failure (2: could not judge, a crash) is not
                    dict set state $n FAIL
                    dict set why $n "listed miss [dict get $miss $n] could not judge (exit $rc)"
                    puts [format "== %-36s FAIL %8.1f s: listed miss %s could not judge (exit %s, only exit 1 is a miss). Its log, whole:" $n $t [dict get $miss $n] $rc]
                } elseif {$rc eq "0"} {
                    # a listed miss that passes: the list is wrong until its row leaves it
                    dict set state $n FAIL
                    dict set why $n "listed miss [dict get $miss $n] passes: take its row off the unmet list"
                    puts [format "== %-36s FAIL %8.1f s: listed miss %s PASSES; take row %s off the unmet list. Its log, whole:" $n $t [dict get $miss $n] [dict get $miss $n]]
                } else {
                    dict set state $n miss
                    puts [format "== %-36s listed miss (%s) %8.1f s (exit %s, does not fail the gate); its log, whole:" $n [dict get $miss $n] $t $rc]
                }
                puts "-------- $n: [dict get $byname $n cmd]"
                puts $txt
                puts "-------- end of $n"
            } elseif {$rc eq "0"} {
                dict set state $n pass
                puts [format "== %-36s pass %8.1f s" $n $t]
            } else {
                dict set state $n FAIL
                set txt [string trimright [checks::readfile $log]]
                puts [format "== %-36s FAIL %8.1f s (exit %s); its log %s, whole:" $n $t $rc $log]
                puts "-------- $n: [dict get $byname $n cmd]"
                puts $txt
                puts "-------- end of $n"
            }
            flush stdout
        }
        # skip checks whose dependencies failed
        set changed 1
        while {$changed} {
            set changed 0
            foreach c $C {
                set n [dict get $c name]
                if {[dict get $state $n] ne "pending"} continue
                # a listed miss is not a pass: a check after it is not run, except the
                # whole-table gate (after=*), which only waits for every other check
                set bad [expr {"*" in [dict get $c after] ? {FAIL skip} : {FAIL skip miss}}]
                foreach d [dict get $c deps] {
                    if {[dict get $state $d] in $bad} {
                        dict set state $n skip; dict set dt $n 0; lappend order $n
                        dict set why $n $d
                        puts [format "== %-36s FAIL (not run: %s failed)" $n $d]
                        set changed 1
                        break
                    }
                }
            }
        }
        set running [llength [lsearch -all [dict values $state] running]]
        set pending [llength [lsearch -all [dict values $state] pending]]
        if {!$running && !$pending} break
        # start what may start, longest chain first
        set ready {}
        foreach c $C {
            set n [dict get $c name]
            if {[dict get $state $n] ne "pending"} continue
            set ok 1
            set done [expr {"*" in [dict get $c after] ? {pass miss} : {pass}}]
            foreach d [dict get $c deps] { if {[dict get $state $d] ni $done} { set ok 0; break } }
            if {$ok} { lappend ready [list [dict get $chain $n] [lsearch $names $n] $n] }
        }
        set ready [lsort -command {apply {{a b} {
            if {[lindex $a 0] != [lindex $b 0]} { return [expr {[lindex $a 0] < [lindex $b 0] ? 1 : -1}] }
            return [expr {[lindex $a 1] - [lindex $b 1]}]
        }}} $ready]
        foreach r $ready {
            if {$running >= $jobs} break
            set n [lindex $r 2]
            set cmd [dict get $byname $n cmd]
            set log [file join $logdir $n.log]
            set rcf [file join $rcdir $n]
            # the check's CPU time (user + system of everything it ran) from
            # bash's 'times' after the command: the second line is the children's
            set sh "cd '$root' && { ( $cmd ) >'$log' 2>&1 </dev/null; r=\$?; times >'$rcf.cpu'; echo \$r >'$rcf.tmp'; mv '$rcf.tmp' '$rcf'; }"
            exec bash -c $sh &
            dict set state $n running
            dict set start $n [clock milliseconds]
            incr running
        }
        if {!$running} {
            # nothing runs and nothing may start: a dependency cycle
            foreach n [dict keys $state] { if {[dict get $state $n] eq "pending"} { dict set state $n skip; dict set dt $n 0; dict set why $n "dependency cycle"; lappend order $n } }
            puts "checks: dependency cycle among the remaining checks"
            continue
        }
        after 500
    }
    set np 0; set nf 0; set nmiss {}
    set wall [expr {([clock milliseconds] - $t00) / 1000.0}]
    set cpu 0.0; set sum 0.0
    puts "\nper-step time summary (in the order they ended; wall and CPU seconds, start = seconds after the gate started)"
    foreach n $order {
        set st [dict get $state $n]
        set s0 [expr {[dict exists $start $n] ? ([dict get $start $n] - $t00) / 1000.0 : 0}]
        set note [expr {$st eq "skip" ? "not run: [dict get $why $n]" : ($st eq "miss" ? "listed miss [dict get $miss $n]" : ([dict exists $why $n] ? [dict get $why $n] : ""))}]
        set c [expr {[dict exists $cpus $n] ? [dict get $cpus $n] : 0}]
        puts [format "  %-36s %-5s %8.1f s wall %8.1f s CPU  start %7.1f %s" $n [expr {$st eq "skip" ? "FAIL" : $st}] [dict get $dt $n] $c $s0 $note]
        set sum [expr {$sum + [dict get $dt $n]}]
        set cpu [expr {$cpu + $c}]
        if {$st eq "pass"} {incr np} elseif {$st eq "miss"} {lappend nmiss $n} else {incr nf}
    }
    puts [format "  %-36s %-5s %8.1f s wall, %.1f s summed over checks, %.1f s CPU, %d jobs" total "" $wall $sum $cpu $jobs]
    # CPU per release
    set byrel {}
    foreach n $order {
        set r [dict get $byname $n release]
        if {![dict exists $byrel $r]} { dict set byrel $r 0.0 }
        dict set byrel $r [expr {[dict get $byrel $r] + ([dict exists $cpus $n] ? [dict get $cpus $n] : 0)}]
    }
    set acc 0.0
    foreach r [lsort -integer [dict keys $byrel]] {
        set acc [expr {$acc + [dict get $byrel $r]}]
        puts [format "  release %d: %.0f s CPU (releases 1..%d: %.0f s CPU, at least %.1f min on 2 cores)" $r [dict get $byrel $r] $r $acc [expr {$acc / 2 / 60}]]
    }
    if {$np + $nf + [llength $nmiss] == 0} { puts "no checks ran: that is a failure"; incr nf }
    puts ""
    if {$unmet_err ne ""} {
        puts "unmet list: FAIL: $unmet_err"
        incr nf
    } else {
        set up [dict get $o -unmet]
        if {[string first $root/ $up] == 0} { set up [string range $up [string length $root/] end] }
        puts [checks::unmet_text $U $up]
    }
    puts ""
    puts "listed misses (failing checks named by the unmet list; they do not fail the gate): [llength $nmiss]"
    foreach n $nmiss { puts "  [dict get $miss $n]  $n" }
    # the failed checks again, last: a reader who sees only the end of the output
    # still learns which failed, why, and how each log ends
    set failed {}
    foreach n $order { if {[dict get $state $n] in {FAIL skip}} { lappend failed $n } }
    puts ""
    puts "failed checks (each log was printed whole above, as it ended): [llength $failed]"
    foreach n $failed {
        set w [expr {[dict exists $why $n] ? [dict get $why $n] : ""}]
        if {[dict get $state $n] eq "skip"} {
            puts "  $n: not run: $w"
            continue
        }
        puts "  $n: [expr {$w ne "" ? $w : "exit [string trim [checks::readfile [file join $rcdir $n]]]"}]; the last lines of [file join $logdir $n.log]:"
        set lines [split [string trimright [checks::readfile [file join $logdir $n.log]]] \n]
        foreach l [lrange $lines end-11 end] { puts "    | $l" }
    }
    puts ""
    puts "$np passed, $nf failed"
    return $nf
}

if {[info script] eq $::argv0} {
    if {[catch {checks::run {*}$::argv} nf]} { puts stderr "run_checks: $nf"; puts "0 passed, 1 failed"; exit 1 }
    exit [expr {$nf > 0}]
}
