# run_checks.tcl -- the test gate. Runs every check listed in tests/checks/*.list
# (lines: name<TAB>shell command, run from the repository root), logs each to
# build/test/<name>.log, prints a per-step time summary and a last line
# "N passed, N failed". Exit 1 if any check failed.
# A line name<TAB>after=dep1,dep2<TAB>command runs after the selected checks
# dep1, dep2 (it reuses what they built); it fails without running when one
# of them failed. Checks run one at a time, in list order otherwise.
#
# tclsh tools/run_checks.tcl ?-lists "tests/checks/a.list ..."? ?-match GLOB?

source [file join [file dirname [info script]] common.tcl]
namespace eval checks {}

proc checks::load {lists} {
    set out {}
    foreach l $lists {
        foreach r [spec::read_tsv $l] {
            if {[llength $r] < 2} { error "$l: check line needs name<TAB>command: '$r'" }
            set deps {}
            if {[regexp {^after=(.*)$} [lindex $r 1] -> d]} {
                set deps [split $d ,]
                set r [lreplace $r 1 1]
                if {[llength $r] < 2} { error "$l: check line needs name<TAB>after=deps<TAB>command: '$r'" }
            }
            lappend out [list [lindex $r 0] [join [lrange $r 1 end] \t] $deps]
        }
    }
    return $out
}

# list order, except that a check waits for the selected checks it names in
# after= and then runs as soon as they are done (a dependency that is not
# selected is ignored)
proc checks::order {sel} {
    set names [lmap c $sel { lindex $c 0 }]
    set done {}; set out {}; set pending {}
    foreach c $sel {
        lappend pending $c
        set moved 1
        while {$moved} {
            set moved 0; set keep {}
            foreach p $pending {
                set ready 1
                foreach d [lindex $p 2] { if {$d in $names && $d ni $done} { set ready 0 } }
                if {$ready && !$moved} { lappend out $p; lappend done [lindex $p 0]; set moved 1 } else { lappend keep $p }
            }
            set pending $keep
        }
    }
    if {[llength $pending]} { error "after= dependencies missing or in a cycle: [join [lmap c $pending { lindex $c 0 }] {, }]" }
    return $out
}

proc checks::run {args} {
    set root $::cetaf_root
    # every block's list in name order, then gate.list (the whole-table gate) last
    set lists [lsort [glob -nocomplain [file join $root tests checks *.list]]]
    set gate [file join $root tests checks gate.list]
    if {$gate in $lists} { set lists [concat [lsearch -all -inline -not -exact $lists $gate] [list $gate]] }
    set o [dict merge [dict create -lists $lists -match *] $args]
    set logdir [file join $root build test]
    file mkdir $logdir
    set res {}
    set t00 [clock milliseconds]
    set sel {}
    foreach c [checks::load [dict get $o -lists]] {
        if {[string match [dict get $o -match] [lindex $c 0]]} { lappend sel $c }
    }
    foreach c [checks::order $sel] {
        lassign $c name cmd deps
        set bad {}
        foreach r $res { if {[lindex $r 0] in $deps && [lindex $r 1] ne "pass"} { lappend bad [lindex $r 0] } }
        if {[llength $bad]} {
            puts "== $name: not run, it needs [join $bad {, }], which failed"
            lappend res [list $name FAIL 0.0]
            continue
        }
        set log [file join $logdir $name.log]
        puts "== $name: $cmd"
        flush stdout
        set t0 [clock milliseconds]
        set rc [catch {exec bash -c "cd '$root' && ( $cmd ) >'$log' 2>&1"} err]
        set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
        set st [expr {$rc ? "FAIL" : "pass"}]
        if {$rc} {
            puts "   FAIL after ${dt}s, last lines of $log:"
            set f [open $log]; set lines [split [string trimright [read $f]] \n]; close $f
            foreach l [lrange $lines end-14 end] { puts "   | $l" }
        } else {
            puts "   pass (${dt}s)"
        }
        lappend res [list $name $st $dt]
    }
    set np 0; set nf 0
    puts "\nper-step time summary"
    foreach r $res {
        lassign $r name st dt
        puts [format "  %-36s %-5s %8.1f s" $name $st $dt]
        if {$st eq "pass"} {incr np} else {incr nf}
    }
    puts [format "  %-36s %-5s %8.1f s" total "" [expr {([clock milliseconds]-$t00)/1000.0}]]
    if {$np + $nf == 0} { puts "no checks ran: that is a failure"; incr nf }
    puts "$np passed, $nf failed"
    return $nf
}

if {[info script] eq $::argv0} {
    exit [expr {[checks::run {*}$::argv] > 0}]
}
