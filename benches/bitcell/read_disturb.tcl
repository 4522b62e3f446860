# benches/bitcell/read_disturb.tcl -- the decoupled read must not flip the cell.
# One cell on a 16-row read bitline (15 rows of load as capacitance: the
# extracted per-row RBL capacitance in the schematic view, the extracted cell's
# own plus the same estimate for the other 15 rows in the extracted view) with a
# kit pmos precharge device. Four read cycles of 1 ns (precharge 0.4 ns, RWL high
# 0.4 ns, 50 ps edges), the write port idle (WWL = 0, WBL = WBLB = VDD).
# For each stored value the cell counts as flipped if Q ever crosses VDD/2 (or
# QB does the other way) during the run. Also reports the worst excursion of
# the storage nodes.
#
#   tclsh benches/bitcell/read_disturb.tcl ?-view schematic|extracted? ?-corners "tt ss ..."?
# Records read_disturb_flips (count over both stored values) + supply
#   -> build/spec/meas/bitcell.read_disturb.<view>.tsv
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval read_disturb {
    variable cload 9e-15     ;# 15 other rows x 0.6 fF (extracted RBL per row)
    variable cycles 4
}

# The extremes ngspice takes over the run (the .control block of the deck):
#  dmin   the worst margin: the smallest d (stored side minus the other side;
#         the cell flipped if it ever reached 0);
#  exmax  the worst excursion of Q from its stored rail: the largest;
#  rblmin the lowest RBL in the first read window: it must go below VDD/2
#         when Q=1 (the read really happened).
proc read_disturb::meas {} {
    return "meas tran dmin min d
meas tran exmax max ex
meas tran rblmin min v(rbl) from=0.5n to=0.95n"
}

# The margin d of stored value q, positive while the cell holds q: the stored
# side minus the other side, so its smallest value over the run is the worst.
proc read_disturb::margin {q} { return [expr {$q ? "v(x1.q)-v(x1.qb)" : "v(x1.qb)-v(x1.q)"}] }

# Flips of one corner: the stored values whose worst margin dmin reached 0.
proc read_disturb::flips {dmins} {
    set n 0
    foreach d $dmins { if {$d <= 0} { incr n } }
    return $n
}

proc read_disturb::deck {corner net q step} {
    variable cload; variable cycles
    set vdd [bc::vdd $corner]
    set vq [expr {$q ? $vdd : 0}]; set vqb [expr {$q ? 0 : $vdd}]
    set stop [expr {$cycles * 1e-9}]
    # q stored = 1: watch min(Q - QB); q = 0: min(QB - Q) (read_disturb::margin)
    set d [read_disturb::margin $q]
    set ex [expr {$q ? "$vdd-v(x1.q)" : "v(x1.q)"}]
    return "* read disturb, corner $corner, Q=$q
[bc::header $corner]
.include [file tail $net]
VDD vdd 0 $vdd
VPREB preb 0 pulse($vdd 0 0 50p 50p 0.35n 1n)
VRWL rwl 0 pulse(0 $vdd 0.5n 50p 50p 0.35n 1n)
XPRE rbl preb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
CL rbl 0 $cload
[bc::inst 1 $net {WBL vdd WBLB vdd WWL 0 RWL rwl RBL rbl VDD vdd VSS 0}]
.ic v(x1.q)=$vq v(x1.qb)=$vqb v(rbl)=$vdd
.control
tran $step $stop
let d = $d
let ex = $ex
[read_disturb::meas]
[bc::supply_ctl].endc
.end
"
}

proc read_disturb::main {argv} {
    set o [bc::args $argv]
    set view [dict get $o -view]
    set step [expr {[bc::form] eq "full" ? 2e-12 : 10e-12}]
    set dir [bc::builddir read_disturb $view]
    set net [file join $dir rf_bitcell.spice]
    file copy -force [bc::cellnet $view] $net
    set recs {}
    foreach c [dict get $o -corners] {
        set dmins {}
        set txt ""; set logs {}
        foreach q {0 1} {
            set log [bc::deck $dir $c.q$q [read_disturb::deck $c $net $q $step]]
            lappend logs $log
            set dmin [sim::value $log dmin]
            set ex [expr {1000 * [sim::value $log exmax]}]
            set rbl [sim::value $log rblmin]
            # the read really happened: RBL discharged when Q=1, held when Q=0
            if {$q && $rbl > 0.5 * [bc::vdd $c]} { error "read_disturb: RBL did not discharge reading Q=1 at $c" }
            lappend dmins $dmin
            append txt [format "  Q=%d: min margin %.3f V, worst Q excursion %.1f mV, RBL min %.3f V" $q $dmin $ex $rbl]
        }
        set flips [read_disturb::flips $dmins]
        puts [format "read_disturb %-10s %-3s flips %d%s" $view $c $flips $txt]
        lappend recs [list bitcell read_disturb_flips $view $c $flips count benches/bitcell/read_disturb.tcl]
        lappend recs {*}[bc::supply_recs $view $c $logs benches/bitcell/read_disturb.tcl]
    }
    meas::write [bc::measfile read_disturb $view] $recs
}

if {[info script] eq $::argv0} {
    if {[catch {read_disturb::main $::argv} err]} { puts stderr "read_disturb: $err"; exit 1 }
}
