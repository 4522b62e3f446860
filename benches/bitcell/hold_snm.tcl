# benches/bitcell/hold_snm.tcl -- hold static noise margin (Seevinck butterfly,
# rotated coordinates) of rf_bitcell, word lines off, bitlines at VDD.
# The storage loop is cut (bc::openloop) and one source drives both inverter
# inputs; the two transfer curves are the butterfly.
#
#   tclsh benches/bitcell/hold_snm.tcl ?-view schematic|extracted? ?-corners "tt ss ..."?
# Records: hold_snm (mV) and supply per corner -> build/spec/meas/bitcell.hold_snm.<view>.tsv
# Also keeps the butterfly curves in build/bitcell/hold_snm/<view>/<corner>.dat.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval hold_snm {}

proc hold_snm::deck {corner open step {mc 0} {seed 1}} {
    set vdd [bc::vdd $corner]
    set x [bc::inst 1 $open {WBL vdd WBLB vdd WWL 0 RWL 0 RBL vdd VDD vdd VSS 0 Q q QB qb QI in QBI in} rf_bitcell_open]
    set ctl "dc VIN 0 $vdd $step\nwrdata butterfly.dat v(q) v(qb)\n[bc::supply_ctl]"
    if {$mc > 0} {
        set ctl "set appendwrite\nsetseed $seed\nrepeat $mc\nmc_source\n${ctl}end\n"
    }
    return "* hold SNM butterfly, corner $corner
[bc::header $corner -mismatch [expr {$mc > 0}]]
.include [file tail $open]
VDD vdd 0 $vdd
VIN in 0 0
$x
.control
$ctl.endc
.end
"
}

# SNM (mV) of each sweep block of a wrdata file of npts points.
proc hold_snm::blocks {path npts} {
    set rows [bc::wrdata $path]
    if {[llength $rows] == 0 || [llength $rows] % $npts} {
        error "hold_snm: $path has [llength $rows] rows, want a multiple of $npts"
    }
    set out {}
    for {set i 0} {$i < [llength $rows]} {incr i $npts} {
        set xs {}; set qs {}; set qbs {}
        foreach r [lrange $rows $i [expr {$i + $npts - 1}]] {
            lassign $r x q - qb
            lappend xs $x; lappend qs $q; lappend qbs $qb
        }
        lappend out [expr {1000.0 * [bc::snm $xs $qs $qbs]}]
    }
    return $out
}

proc hold_snm::npts {corner step} {
    return [expr {int(round([bc::vdd $corner] / $step)) + 1}]
}

# One nominal corner: SNM in mV; the curves stay in dir/<corner>.dat; the
# ngspice log goes to the variable logvar of the caller, if named.
proc hold_snm::corner {dir corner open step {logvar ""}} {
    if {$logvar ne ""} { upvar 1 $logvar log }
    file delete -force [file join $dir butterfly.dat]
    set log [bc::deck $dir $corner [hold_snm::deck $corner $open $step]]
    file rename -force [file join $dir butterfly.dat] [file join $dir $corner.dat]
    return [lindex [hold_snm::blocks [file join $dir $corner.dat] [hold_snm::npts $corner $step]] 0]
}

proc hold_snm::main {argv} {
    set o [bc::args $argv]
    set view [dict get $o -view]
    set step [expr {[bc::form] eq "full" ? 0.0005 : 0.002}]
    set dir [bc::builddir hold_snm $view]
    set open [bc::openloop [bc::cellnet $view] [file join $dir rf_bitcell_open.spice]]
    set recs {}
    foreach c [dict get $o -corners] {
        set snm [hold_snm::corner $dir $c $open $step log]
        puts [format "hold_snm %-10s %-3s %7.1f mV" $view $c $snm]
        lappend recs [list bitcell hold_snm $view $c [bc::fmt $snm] mV benches/bitcell/hold_snm.tcl]
        lappend recs {*}[bc::supply_recs $view $c [list $log] benches/bitcell/hold_snm.tcl]
    }
    meas::write [bc::measfile hold_snm $view] $recs
}

if {[info script] eq $::argv0} {
    if {[catch {hold_snm::main $::argv} err]} { puts stderr "hold_snm: $err"; exit 1 }
}
