# benches/bitcell/leakage.tcl -- standby leakage of one rf_bitcell.
# Idle: WWL = RWL = 0, WBL = WBLB = VDD, RBL precharged to VDD (held by a source).
# Leakage = total current out of VSS (everything the cell draws from VDD and the
# bitlines), for each stored value; the larger one is recorded (pA).
#
#   tclsh benches/bitcell/leakage.tcl ?-view schematic|extracted? ?-corners "tt ss ..."?
# Records leakage_per_bit (pA) + supply -> build/spec/meas/bitcell.leakage.<view>.tsv
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval leakage {}

proc leakage::deck {corner net q} {
    set vdd [bc::vdd $corner]
    set vq [expr {$q ? $vdd : 0}]; set vqb [expr {$q ? 0 : $vdd}]
    return "* leakage, corner $corner, Q=$q
[bc::header $corner]
.include [file tail $net]
VDD vdd 0 $vdd
VWBL wbl 0 $vdd
VWBLB wblb 0 $vdd
VRBL rbl 0 $vdd
VWWL wwl 0 0
VRWL rwl 0 0
VSS vss 0 0
[bc::inst 1 $net {WBL wbl WBLB wblb WWL wwl RWL rwl RBL rbl VDD vdd VSS vss}]
.nodeset v(x1.q)=$vq v(x1.qb)=$vqb
.control
op
echo qcheck = \$&v(x1.q)
let ileak = i(VSS)
let irbl = -i(VRBL)
echo ileak = \$&ileak
echo irbl = \$&irbl
[bc::supply_ctl].endc
.end
"
}

# The figure of one corner from the leakage with Q=0 and with Q=1 (pA): a
# stored word holds either value, so the larger one is the worst bit.
proc leakage::worst {l0 l1} { return [expr {max($l0, $l1)}] }

proc leakage::main {argv} {
    # ffh (ff at 125 C, in the corner table) is the leakiest corner
    set o [bc::args $argv]
    set view [dict get $o -view]
    set dir [bc::builddir leakage $view]
    set net [file join $dir rf_bitcell.spice]
    file copy -force [bc::cellnet $view] $net
    set recs {}
    set extra {}
    foreach c [concat [dict get $o -corners] [dict get $o -extra]] {
        set vals {}; set logs {}
        foreach q {0 1} {
            set log [bc::deck $dir $c.q$q [leakage::deck $c $net $q]]
            lappend logs $log
            set vq [sim::value $log qcheck]
            if {($q && $vq < 0.9 * [bc::vdd $c]) || (!$q && $vq > 0.1 * [bc::vdd $c])} {
                error "leakage: cell did not hold Q=$q at $c"
            }
            lappend vals [expr {1e12 * [sim::value $log ileak]}] [expr {1e12 * [sim::value $log irbl]}]
        }
        lassign $vals l0 r0 l1 r1
        set l [leakage::worst $l0 $l1]
        puts [format "leakage %-10s %-6s Q=0: %9.1f pA (RBL %8.1f)  Q=1: %9.1f pA (RBL %8.1f)  -> %.1f pA" \
            $view $c $l0 $r0 $l1 $r1 $l]
        if {[bc::in_table $c]} {
            lappend recs [list bitcell leakage_per_bit $view $c [bc::fmt $l] pA "benches/bitcell/leakage.tcl max of Q=0 [bc::fmt $l0], Q=1 [bc::fmt $l1]"]
            lappend recs {*}[bc::supply_recs $view $c $logs benches/bitcell/leakage.tcl]
        } else {
            lappend extra [list leakage_per_bit $c [bc::fmt $l] pA]
        }
    }
    bc::write_extra leakage $view $extra
    meas::write [bc::measfile leakage $view] $recs
}

if {[info script] eq $::argv0} {
    if {[catch {leakage::main $::argv} err]} { puts stderr "leakage: $err"; exit 1 }
}
