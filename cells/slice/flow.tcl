# cells/slice/flow.tcl -- generate and sign off the slice.
#
#   tclsh cells/slice/flow.tcl STEP -dir DIR ?-params {name value ...}?
#   STEP:
#     netlist    DIR/slice.spice, the schematic netlist (cells/slice/netlist.tcl)
#     layout     Magic: DIR/slice.gds (+ .mag), extraction: DIR/slice_lvs.spice,
#                DIR/slice_ext.spice (with C), DIR/slice_ext_rc.spice (with R and C);
#                FAIL when Magic DRC is not 0 or an extraction did not finish (the
#                files written so far stay, so that the other steps can still be run)
#     drc        the kit's KLayout deck (--antenna --no_density): 0 items
#     lvs        netgen DIR/slice_lvs.spice against DIR/slice.spice: unique match,
#                pins matched, no property errors
#     rulecheck  cells/slice/rulecheck.py on DIR/slice.gds
# Each step prints "<STEP> PASS ..." or "<STEP> FAIL ..." and exits 1 on FAIL.
set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join $here .. .. tools signoff.tcl]
namespace eval flow {
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    variable magicrc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
}

proc flow::fail {step msg} { puts "$step FAIL $msg"; exit 1 }

proc flow::netlist {o} {
    set p [slice::params {*}[dict get $o -params]]
    slice::netlist $p [file join [dict get $o -dir] slice.spice]
    puts "netlist PASS [file join [dict get $o -dir] slice.spice]"
}

proc flow::magic {o script log} {
    variable magicrc
    set rc [catch {exec env SLICE_OUT=[dict get $o -dir] SLICE_DIR=[dict get $o -dir] \
        SLICE_PARAMS=[dict get $o -params] \
        magic -dnull -noconsole -rcfile $magicrc [file join $::here $script] >& $log} err]
    set f [open $log]; set txt [read $f]; close $f
    return $txt
}

proc flow::layout {o} {
    set dir [dict get $o -dir]
    slice::params {*}[dict get $o -params]     ;# bad parameters stop here, nothing written
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir slice.gds slice_lvs.spice slice_ext.spice slice_ext_rc.spice magic_drc.txt] { file delete $f }
    set txt [flow::magic $o layout.tcl [file join $dir layout.log]]
    if {![regexp {LAYOUT-OK} $txt]} {
        regexp -line {LAYOUT-ERROR.*$} $txt m
        flow::fail layout "Magic layout generator: [expr {[info exists m] ? $m : {no result, see layout.log}}]"
    }
    set txt [flow::magic $o signoff.tcl [file join $dir signoff.log]]
    if {![regexp {EXTRACT-OK} $txt]} {
        flow::fail layout "Magic DRC/extraction did not finish (see [file join $dir signoff.log])"
    }
    if {[catch {dict get [so::magic_count [file join $dir magic_drc.txt] slice] slice} n]} {
        flow::fail layout "$n (see [file join $dir signoff.log])"
    }
    # the R+C extraction (extresist) is needed by the benches
    if {![regexp {EXTRACT-RC-OK} $txt]} {
        flow::fail layout "Magic R+C extraction did not finish (see [file join $dir signoff.log])"
    }
    if {$n != 0} {
        set f [open [file join $dir magic_drc.txt]]; set t [read $f]; close $f
        flow::fail layout "Magic DRC: $n errors\n$t"
    }
    puts "layout PASS [file join $dir slice.gds], Magic DRC 0 errors, extracted slice_lvs.spice slice_ext.spice slice_ext_rc.spice"
}

proc flow::drc {o} {
    variable kit
    set dir [dict get $o -dir]
    set rd [file join $dir drc]
    file delete -force $rd
    file mkdir $rd
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    # a crash of the deck (no complete report) is run again, a report with violations is not
    if {[catch {so::kit_drc $py [file join $dir slice.gds] slice $rd [file join $dir drc.log]} cnt]} { flow::fail drc "KLayout deck: $cnt" }
    set n 0
    dict for {k v} $cnt { incr n $v }
    if {$n} { flow::fail drc "KLayout full deck (--antenna --no_density): $n violations: [join [lsort [dict keys $cnt]] {, }]" }
    puts "drc PASS KLayout full deck (--antenna --no_density): 0 violations"
}

proc flow::lvs {o} {
    variable kit
    set dir [dict get $o -dir]
    set out [file join $dir lvs.out]
    file delete -force $out [file join $dir lvs.log]
    foreach f {slice_lvs.spice slice.spice} {
        if {![file exists [file join $dir $f]]} { flow::fail lvs "netlist $f missing in $dir" }
    }
    catch {exec netgen -batch lvs "[file join $dir slice_lvs.spice] slice" "[file join $dir slice.spice] slice" \
        [file join $kit libs.tech netgen ihp-sg13g2_setup.tcl] $out -json >& [file join $dir lvs.log]}
    # netgen, and the pin order of the .subckt lines (netgen matches top pins by name)
    lassign [so::lvs_verdict $out [file join $dir lvs.log] slice [file join $dir slice_lvs.spice] [list [file join $dir slice.spice]]] ok why
    if {!$ok} { flow::fail lvs "netgen: $why (see $out)" }
    puts "lvs PASS netgen: circuits match uniquely, pins matched, no property errors; [regsub {^.*, } $why {}]"
}

proc flow::rulecheck {o} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set rc [catch {exec $py [file join $::here rulecheck.py] [file join [dict get $o -dir] slice.gds] slice} out]
    set f [open [file join [dict get $o -dir] rulecheck.txt] w]; puts $f $out; close $f
    if {$rc} { flow::fail rulecheck "layout rule check:\n$out" }
    puts "rulecheck PASS $out"
}

proc flow::main {argv} {
    set step [lindex $argv 0]
    set o [dict create -dir [file join $::cetaf_root build slice lay] -params {}]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $o $k]} { error "unknown option '$k' (allowed: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    dict set o -dir [file normalize [dict get $o -dir]]
    if {$step ni {netlist layout drc lvs rulecheck}} {
        error "step '$step' not allowed (one of: netlist, layout, drc, lvs, rulecheck)"
    }
    flow::$step $o
}

if {[catch {flow::main $::argv} err]} { puts "flow FAIL $err"; exit 1 }
