# tests/cases/bitcell/snm_crosscheck.tcl -- independent check of the hold-SNM bench.
# The bench computes Seevinck's rotated-coordinate SNM from the butterfly. Here the
# SNM is found from its definition instead: two series DC noise sources (bench
# VCVS, equal and opposing) at the inverter inputs of the cut cell, closed back
# into a loop, swept up until the cell flips; once from Q=1 and once from Q=0
# (one lobe each), SNM = the smaller. Both must agree within 2 mV (schematic,
# tt and fs). Exit 1 otherwise.
source [file join [file dirname [file normalize [info script]]] .. .. .. benches bitcell hold_snm.tcl]

proc xdeck {corner open q} {
    set vdd [sim::vdd $corner]
    # from Q=1 the sources push Q's inverter input up and QB's down; from Q=0 the reverse
    set sgn [expr {$q ? 1 : -1}]
    set x [bc::inst 1 $open {WBL vdd WBLB vdd WWL 0 RWL 0 RBL vdd VDD vdd VSS 0 Q q QB qb QI qi QBI qbi} rf_bitcell_open]
    return "* SNM by series noise sources, corner $corner, start Q=$q
[sim::header $corner]
.include [file tail $open]
VDD vdd 0 $vdd
VN nn 0 0
EN1 qbi qb nn 0 $sgn
EN2 q qi nn 0 $sgn
$x
.nodeset v(q)=[expr {$q ? $vdd : 0}] v(qb)=[expr {$q ? 0 : $vdd}]
.control
dc VN 0 [expr {$vdd / 2}] 0.0005
let d = [expr {$q ? "v(q)-v(qb)" : "v(qb)-v(q)"}]
meas dc flip when d=0 fall=1
.endc
.end
"
}

set dir [bc::builddir snm_crosscheck]
set open [bc::openloop [bc::cellnet schematic $dir] [file join $dir rf_bitcell_open.spice]]
set bad 0
foreach c {tt fs} {
    set seev [hold_snm::corner $dir $c $open 0.0005]
    set lobes {}
    foreach q {1 0} {
        set log [bc::deck $dir x.$c.$q [xdeck $c $open $q]]
        lappend lobes [expr {1000 * [sim::value $log flip]}]
    }
    set ns [tcl::mathfunc::min {*}$lobes]
    set ok [expr {abs($ns - $seev) <= 2.0}]
    puts [format "%s: Seevinck %.1f mV, noise sources %.1f mV (lobes %.1f / %.1f) %s" \
        $c $seev $ns {*}$lobes [expr {$ok ? "agree" : "DISAGREE"}]]
    if {!$ok} { incr bad }
}
exit [expr {$bad > 0}]
