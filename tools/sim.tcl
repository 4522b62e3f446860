# sim.tcl -- run ngspice decks the same way in every bench.
#
#   sim::header corner ?-mismatch 0|1? ?-view schematic|extracted?
#       -> ".lib cornerMOSlv.lib mos_xx[_mismatch]\n.temp T\n.param vdd=V"
#   sim::run deckpath ?-timeout s?
#       runs "ngspice -b" in the deck's folder with the build's .spiceinit
#       copied beside it, fails loudly on any ngspice error, returns the log.
#   sim::value log name  -> the number printed by "echo name = <x>" or
#       by a .meas "name = <x>" line; error if absent.
#   sim::key deck ?files? ?texts?
#       -> the key of a run of deck, a text: one line "<md5> <label>" per thing
#       the run reads -- the deck's text, each file it .includes (beside it,
#       recursively), the build's .spiceinit and every file or folder (its
#       files) that .spiceinit names (the kit's models, the OSDI devices),
#       `ngspice --version` -- then what the caller adds, files {label path}
#       (e.g. a d_cosim library's sources) and texts {label text} (e.g. its
#       parameters), and last "<md5 of the lines above> key". Not in it: the
#       thread count (a deck that is to be reused sets num_threads itself).
#   sim::lookup key name dirs
#       -> {dir notes}: the first of dirs whose key file 'name' holds exactly
#       the text key (dir "" when none does), and one note per folder refused
#       (no key file, unreadable, or the labels whose md5 differ). The caller
#       writes its own key file beside its results after a run completes.

source [file join [file dirname [info script]] common.tcl]
namespace eval sim {}

proc sim::spiceinit {} {
    set p [file join $::cetaf_root build .spiceinit]
    if {![file exists $p]} { error "sim: $p missing: run 'make spiceinit' first" }
    return $p
}

proc sim::header {corner args} {
    set o [dict merge {-mismatch 0} $args]
    set cs [spec::read_corners]
    if {![dict exists $cs $corner]} {
        error "parameter 'corner' = '$corner' not allowed (one of: [join [dict keys $cs] {, }])"
    }
    set lib [dict get $cs $corner lib]
    if {[dict get $o -mismatch]} { append lib _mismatch }
    return [format ".lib cornerMOSlv.lib %s\n.temp %s\n.param vdd=%s\n" \
        $lib [dict get $cs $corner temp] [dict get $cs $corner vdd]]
}

proc sim::vdd {corner}  { return [dict get [spec::read_corners] $corner vdd] }
proc sim::temp {corner} { return [dict get [spec::read_corners] $corner temp] }

proc sim::run {deck args} {
    set o [dict merge {-timeout 3000} $args]
    set dir [file dirname [file normalize $deck]]
    file copy -force [sim::spiceinit] [file join $dir .spiceinit]
    # one device-evaluation thread in every run: the build's .spiceinit says so
    # (mk/common.mk) and nothing raises it (runs go side by side instead; measured on
    # the extracted 16x16, tt, 21 ns: 2 threads 86 s wall / 132 s CPU, 1 thread 115 s /
    # 115 s). An environment variable SIM_THREADS, which once did, is ignored.
    set f [open [file join $dir .spiceinit] a]; puts $f "set num_threads=1"; close $f
    set log [file join $dir [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $dir
    set rc [catch {exec timeout [dict get $o -timeout] ngspice -b [file tail $deck] \
        >& $log} err]
    cd $here
    return [sim::_finish $dir $log $rc $err]
}

proc sim::_finish {dir log rc err} {
    set f [open $log]; set txt [read $f]; close $f
    # every message of ngspice that says a run did not do what its deck asks
    # (tests/cases/sim/finish_check.tcl holds one log of each)
    foreach pat {{Could not find} {[Ee]rror[: ]} {ERROR[: ]} {ERROR \*\*} {not read successfully} {d_cosim failed} {simulation interrupted}
                 {run simulation\(s\) aborted} {Unable to find definition of model} {Timestep too small} {no such vector} {not found}} {
        if {[regexp -line "^.*$pat.*\$" $txt line]} {
            error "ngspice failed ($log): $line"
        }
    }
    if {$rc} { error "ngspice exited with an error ($log): $err" }
    return $txt
}

proc sim::value {log name} {
    if {[regexp -line "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $log -> v]} { return $v }
    error "sim: no value '$name' in the ngspice log"
}

# md5 of each of a list of files (one md5sum call), in order
proc sim::_md5 {paths} {
    if {![llength $paths]} { return {} }
    set out [lmap l [split [string trim [exec md5sum -- {*}$paths]] \n] { string trimleft [lindex $l 0] \\ }]
    if {[llength $out] != [llength $paths]} { error "sim: md5sum gave [llength $out] sums for [llength $paths] files" }
    return $out
}

proc sim::key {deck {files {}} {texts {}}} {
    set dir [file dirname [file normalize $deck]]
    set fl [list [list "deck [file tail $deck]" $deck]]
    # .include files beside the deck, and theirs
    set todo [list $deck]; set seen {}
    while {[llength $todo]} {
        set todo [lassign $todo p]
        set f [open $p]; set t [read $f]; close $f
        foreach {- n} [regexp -all -inline -line -nocase {^\s*\.inc(?:lude)?\s+"?([^\s"]+)} $t] {
            set q [file join $dir $n]
            if {$n in $seen} continue
            if {![file isfile $q]} { error "sim::key: $deck includes $n, not found in $dir" }
            lappend seen $n; lappend fl [list "include $n" $q]; lappend todo $q
        }
    }
    set si [sim::spiceinit]
    lappend fl [list spiceinit $si]
    set f [open $si]; set t [read $f]; close $f
    foreach p [lsort -unique [regexp -all -inline {/[^\s'"()]+} $t]] {
        if {[file isfile $p]} { lappend fl [list "kit $p" $p] } elseif {[file isdirectory $p]} {
            foreach q [lsort [glob -nocomplain -types f -directory $p *]] { lappend fl [list "kit $q" $q] }
        }
    }
    foreach x $files { lappend fl $x }
    set lines [lmap x $fl s [sim::_md5 [lmap x $fl { lindex $x 1 }]] { string cat $s " " [lindex $x 0] }]
    lappend texts [list "ngspice --version" [exec ngspice --version]]
    foreach x $texts { lappend lines "[lindex [exec md5sum << [lindex $x 1]] 0] [lindex $x 0]" }
    set body [join $lines \n]
    return "$body\n[lindex [exec md5sum << $body] 0] key\n"
}

proc sim::lookup {key name dirs} {
    set mine {}
    foreach l [split [string trim $key] \n] { dict set mine [join [lrange [split $l " "] 1 end] " "] [lindex [split $l " "] 0] }
    set notes {}
    foreach d $dirs {
        set p [file join $d $name]
        if {![file isfile $p]} { lappend notes "$d: no key file $name"; continue }
        if {[catch {set f [open $p]; set t [read $f]; close $f} err]} { lappend notes "$d: key file $name unreadable: $err"; continue }
        if {$t eq $key} { return [list $d $notes] }
        set theirs {}
        foreach l [split [string trim $t] \n] {
            if {![regexp {^([0-9a-f]{32}) (.+)$} $l -> s lb]} { set theirs {}; break }
            dict set theirs $lb $s
        }
        if {![dict exists $theirs key]} { lappend notes "$d: key file $name unreadable (not a key)"; continue }
        set diff {}
        dict for {lb s} $mine { if {$lb ne "key" && (![dict exists $theirs $lb] || [dict get $theirs $lb] ne $s)} { lappend diff $lb } }
        dict for {lb s} $theirs { if {![dict exists $mine $lb]} { lappend diff "$lb (only there)" } }
        if {![llength $diff]} { set diff {the key line} }
        lappend notes "$d: key differs in: [join $diff {, }]"
    }
    return [list "" $notes]
}

# The supply rows of the specification (S1, B1, R1: op vdd) are measured in the
# deck: the voltage of the node that the block's VDD pin is on, its least and its
# greatest value over each analysis the bench runs (a deck that feeds the block
# through a resistance, or at a supply other than the corner's, shows it).
#   sim::supply_ctl node ?from?
#                          -> control lines (a list) to put right after an analysis
#                             (inside a loop, after every analysis of the loop); from:
#                             a transient's start of the measure in seconds (a deck
#                             whose supply ramps up from 0 measures from the ramp's end)
#   sim::supply_range logs -> {least greatest} over every such line of the logs;
#                             an error if a log holds none or one does not parse
proc sim::supply_ctl {node {from ""}} {
    if {$from eq ""} {
        set l [list "let supply_lo_ = vecmin(v($node))" "let supply_hi_ = vecmax(v($node))"]
    } else {
        set l [list "meas tran supply_lo_ min v($node) from=[format %g $from]" "meas tran supply_hi_ max v($node) from=[format %g $from]"]
    }
    return [concat $l [list "echo supply_min = \$&supply_lo_" "echo supply_max = \$&supply_hi_"]]
}
proc sim::supply_range {logs} {
    set lo {}; set hi {}
    if {![llength $logs]} { error "sim: supply: no log to read the supply from" }
    foreach log $logs {
        set n 0
        foreach {- k v} [regexp -all -inline -line {^supply_(min|max) = (.*)$} $log] {
            if {![string is double -strict $v] || !($v == $v) || abs($v) > 1e3} {
                error "sim: supply: the line 'supply_$k = $v' is not a finite voltage"
            }
            if {$k eq "min"} { lappend lo $v } else { lappend hi $v }
            incr n
        }
        if {!$n} { error "sim: supply: a log without the supply measure (sim::supply_ctl) of its block's VDD pin" }
    }
    if {[llength $lo] != [llength $hi]} { error "sim: supply: [llength $lo] least and [llength $hi] greatest values" }
    return [list [tcl::mathfunc::min {*}$lo] [tcl::mathfunc::max {*}$hi]]
}
