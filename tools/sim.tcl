# sim.tcl -- run ngspice decks the same way in every bench.
#
#   sim::header corner ?-mismatch 0|1? ?-view schematic|extracted?
#       -> ".lib cornerMOSlv.lib mos_xx[_mismatch]\n.temp T\n.param vdd=V"
#   sim::run deckpath ?-timeout s?
#       runs "ngspice -b" in the deck's folder with the build's .spiceinit
#       copied beside it, fails loudly on any ngspice error, returns the log.
#   sim::value log name  -> the number printed by "echo name = <x>" or
#       by a .meas "name = <x>" line; error if absent.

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
    # SIM_THREADS (set by the gate when it runs checks side by side): ngspice's
    # device-evaluation threads. Measured on the extracted 16x16 (tt, 21 ns):
    # 2 threads 86 s wall / 132 s CPU, 1 thread 115 s / 115 s, so with every
    # core busy one thread per simulation gives more work per second.
    if {[info exists ::env(SIM_THREADS)] && [string is integer -strict $::env(SIM_THREADS)]} {
        set f [open [file join $dir .spiceinit] a]; puts $f "set num_threads=$::env(SIM_THREADS)"; close $f
    }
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
    foreach pat {{Could not find} {[Ee]rror[: ]} {ERROR \*\*} {not read successfully} {d_cosim failed} {simulation interrupted} {Timestep too small} {no such vector} {not found}} {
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
