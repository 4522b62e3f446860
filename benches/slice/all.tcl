# benches/slice/all.tcl -- run every slice bench in one view.
#   tclsh benches/slice/all.tcl -view schematic|extracted ?(options of lib.tcl)?
# The benches are independent; a failing bench stops the run with its error.
set here [file dirname [file normalize [info script]]]
foreach b {current trilevel power mismatch delay} {
    set t0 [clock milliseconds]
    if {[catch {exec tclsh [file join $here $b.tcl] {*}$::argv >@ stdout 2>@ stderr} err]} {
        puts stderr "slice bench $b failed: $err"
        exit 1
    }
    puts [format "-- %s done in %.1f s" $b [expr {([clock milliseconds]-$t0)/1000.0}]]
}
