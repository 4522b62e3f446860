# benches/bitcell/write_margin.tcl -- write-trip margin of rf_bitcell.
#
# Definition (bitline-sweep write-trip voltage): the cell holds the opposite
# value, WWL = VDD, the other write bitline stays at VDD, and one write bitline
# is swept down from VDD to 0 (DC, the solution follows its branch). The write
# margin is the bitline voltage at which the cell flips (V(Q) = V(QB)): a higher
# trip voltage means the write driver has more room. Both sides are swept
# (write 0 into Q through WBL, write 0 into QB through WBLB); the smaller counts.
#
#   tclsh benches/bitcell/write_margin.tcl ?-view schematic|extracted? ?-corners "tt ss ..."?
# Records write_margin (mV) and supply -> build/spec/meas/bitcell.write_margin.<view>.tsv
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval write_margin {}

# side q : cell starts at Q=1, WBL swept.  side qb : starts at QB=1, WBLB swept.
# mc: number of Monte Carlo runs (0 = nominal; the deck then uses the corner's
# _mismatch library, reseeded with setseed).
proc write_margin::deck {corner net side step {mc 0} {seed 1}} {
    set vdd [bc::vdd $corner]
    # Both sides use the same netlist (same instance and device order), so a
    # Monte Carlo run with the same seed draws the same cells for both sides.
    if {$side eq "q"} {
        set ns ".nodeset v(x1.q)=$vdd v(x1.qb)=0"
        set src VA
    } else {
        set ns ".nodeset v(x1.q)=0 v(x1.qb)=$vdd"
        set src VB
    }
    set ctl "dc $src $vdd 0 -$step\nwrdata trip.dat v(x1.q) v(x1.qb)\n[bc::supply_ctl]"
    if {$mc > 0} {
        set ctl "set appendwrite\nsetseed $seed\nrepeat $mc\nmc_source\n${ctl}end\n"
    }
    return "* write trip, corner $corner, side $side
[bc::header $corner -mismatch [expr {$mc > 0}]]
.include [file tail $net]
VDD vdd 0 $vdd
VA bla 0 $vdd
VB blb 0 $vdd
[bc::inst 1 $net {WBL bla WBLB blb WWL vdd RWL 0 RBL vdd VDD vdd VSS 0}]
$ns
.control
$ctl.endc
.end
"
}

# Trip voltage (V) of each sweep block in trip.dat: the bitline voltage where
# V(Q) - V(QB) changes sign (interpolated). Error if the cell did not start in the
# intended state or never flipped.
proc write_margin::trips {path side npts} {
    set rows [bc::wrdata $path]
    if {[llength $rows] == 0 || [llength $rows] % $npts} {
        error "write_margin: $path has [llength $rows] rows, want a multiple of $npts"
    }
    set out {}
    for {set i 0} {$i < [llength $rows]} {incr i $npts} {
        set blk [lrange $rows $i [expr {$i + $npts - 1}]]
        set prev ""
        set trip ""
        foreach r $blk {
            lassign $r v q - qb
            set d [expr {$side eq "q" ? $q - $qb : $qb - $q}]
            if {$prev eq ""} {
                if {$d <= 0} { error "write_margin: cell did not start holding $side=1 (block [expr {$i/$npts}])" }
            } elseif {$d <= 0} {
                lassign $prev pv pd
                set trip [expr {$pv + ($v - $pv) * $pd / ($pd - $d)}]
                break
            }
            set prev [list $v $d]
        }
        if {$trip eq ""} { error "write_margin: cell never flipped (block [expr {$i/$npts}])" }
        lappend out $trip
    }
    return $out
}

proc write_margin::npts {corner step} {
    return [expr {int(round([bc::vdd $corner] / $step)) + 1}]
}

# The cell's write margin from the trip voltages of its two sides: a lower
# trip voltage leaves the write driver less room, so the smaller side counts.
proc write_margin::worse {mq mqb} { return [expr {min($mq, $mqb)}] }

# Nominal trip voltages (mV) at one corner, side q and side qb (the margin is
# write_margin::worse of the two); the two ngspice logs go to the variable
# logvar of the caller, if named.
proc write_margin::corner {dir corner net step {logvar ""}} {
    if {$logvar ne ""} { upvar 1 $logvar logs }
    set m {}; set logs {}
    foreach side {q qb} {
        file delete -force [file join $dir trip.dat]
        lappend logs [bc::deck $dir $corner.$side [write_margin::deck $corner $net $side $step]]
        set t [lindex [write_margin::trips [file join $dir trip.dat] $side [write_margin::npts $corner $step]] 0]
        lappend m [expr {1000.0 * $t}]
    }
    return $m
}

proc write_margin::main {argv} {
    # writing is hardest cold (the pull-up gains on the access device): the
    # table's sf is at 125 C, so sf and ss at -40 C are measured too
    set o [bc::args $argv {ss@-40}]
    set view [dict get $o -view]
    set step [expr {[bc::form] eq "full" ? 0.0005 : 0.002}]
    set dir [bc::builddir write_margin $view]
    set net [file join $dir rf_bitcell.spice]
    file copy -force [bc::cellnet $view] $net
    set recs {}
    set extra {}
    foreach c [concat [dict get $o -corners] [dict get $o -extra]] {
        lassign [write_margin::corner $dir $c $net $step logs] mq mqb
        set m [write_margin::worse $mq $mqb]
        puts [format "write_margin %-10s %-6s %7.1f mV (write Q: %.1f, write QB: %.1f)" $view $c $m $mq $mqb]
        if {[bc::in_table $c]} {
            lappend recs [list bitcell write_margin $view $c [bc::fmt $m] mV benches/bitcell/write_margin.tcl]
            lappend recs {*}[bc::supply_recs $view $c $logs benches/bitcell/write_margin.tcl]
        } else {
            lappend extra [list write_margin $c [bc::fmt $m] mV]
        }
    }
    bc::write_extra write_margin $view $extra
    meas::write [bc::measfile write_margin $view] $recs
}

if {[info script] eq $::argv0} {
    if {[catch {write_margin::main $::argv} err]} { puts stderr "write_margin: $err"; exit 1 }
}
