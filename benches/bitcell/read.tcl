# benches/bitcell/read.tcl -- read path of rf_bitcell.
#  1. read-stack current: RWL = VDD, RBL held at VDD, cell storing Q=1 (the
#     value that turns the storage-gated device on): I(RBL).
#  2. RBL discharge on a 16-row bitline: one selected cell storing Q=1 and 15
#     unselected cells storing Q=1 (their read stacks leak the most), RBL
#     precharged to VDD and left floating, RWL step (50 ps edge). Time from RWL
#     50 % to RBL 50 %. In the schematic view each row adds an estimated Metal2
#     wire capacitance (cwire below); the extracted cell carries its own.
#  3. read 0 on the same bitline: the selected cell stores Q=0, 15 unselected
#     store Q=1; the RBL droop after the read window (must stay well above VDD/2).
#
#   tclsh benches/bitcell/read.tcl ?-view schematic|extracted? ?-corners "tt ss ..."?
# Records read_current (uA) and supply -> build/spec/meas/bitcell.read.<view>.tsv;
# discharge time and droop go to build/bitcell/read/<view>/summary.tsv.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval read {
    variable rows 16
    variable cwire 0.6e-15   ;# F per row, schematic view only: Metal2 RBL of one cell, from the extracted cell (about 0.6 fF)
    variable window 3e-9     ;# read window after the RWL edge
}

proc read::current_deck {corner net} {
    set vdd [bc::vdd $corner]
    return "* read-stack current, corner $corner
[bc::header $corner]
.include [file tail $net]
VDD vdd 0 $vdd
VRBL rbl 0 $vdd
[bc::inst 1 $net {WBL vdd WBLB vdd WWL 0 RWL vdd RBL rbl VDD vdd VSS 0}]
.nodeset v(x1.q)=$vdd v(x1.qb)=0
.control
op
echo qcheck = \$&v(x1.q)
let iread = -i(VRBL)
echo iread = \$&iread
[bc::supply_ctl].endc
.end
"
}

# 16-row bitline; sel = value stored in the selected cell.
proc read::line_deck {corner net view sel step} {
    variable rows; variable cwire; variable window
    set vdd [bc::vdd $corner]
    set t "* RBL discharge, $rows rows, selected cell Q=$sel, corner $corner
[bc::header $corner]
.include [file tail $net]
VDD vdd 0 $vdd
VRWL rwl 0 pulse(0 $vdd 0.1n 50p 50p 10n 20n)
"
    set ic ""
    for {set r 0} {$r < $rows} {incr r} {
        set wl [expr {$r == 0 ? "rwl" : "0"}]
        append t [bc::inst $r $net [list WBL vdd WBLB vdd WWL 0 RWL $wl RBL rbl VDD vdd VSS 0]] \n
        set q [expr {$r == 0 ? $sel : 1}]
        append ic [format " v(x%d.q)=%s v(x%d.qb)=%s" $r [expr {$q ? $vdd : 0}] $r [expr {$q ? 0 : $vdd}]]
        if {$view eq "schematic"} { append t "CW$r rbl 0 $cwire\n" }
    }
    set stop [expr {0.1e-9 + $window}]
    set meas ""
    if {$sel} {
        set meas "meas tran tdis trig v(rwl) val=[expr {$vdd/2}] rise=1 targ v(rbl) val=[expr {$vdd/2}] fall=1\n"
    }
    append t ".ic v(rbl)=$vdd$ic
.control
tran $step $stop
${meas}meas tran vend find v(rbl) at=[expr {$stop - 20e-12}]
meas tran qsel find v(x0.q) at=[expr {$stop - 20e-12}]
[bc::supply_ctl].endc
.end
"
    return $t
}

proc read::main {argv} {
    set o [bc::args $argv]
    set view [dict get $o -view]
    set step [expr {[bc::form] eq "full" ? 2e-12 : 5e-12}]
    set dir [bc::builddir read $view]
    set net [file join $dir rf_bitcell.spice]
    file copy -force [bc::cellnet $view] $net
    set recs {}
    set sum [list [list corner iread_uA tdis_ps rbl_end_read0_V]]
    foreach c [dict get $o -corners] {
        set log [bc::deck $dir cur.$c [read::current_deck $c $net]]
        set logs [list $log]
        if {[sim::value $log qcheck] < 0.9 * [bc::vdd $c]} { error "read: cell lost Q=1 at $c" }
        set i [expr {1e6 * [sim::value $log iread]}]
        set log [bc::deck $dir line1.$c [read::line_deck $c $net $view 1 $step]]
        lappend logs $log
        set tdis [expr {1e12 * [sim::value $log tdis]}]
        set log [bc::deck $dir line0.$c [read::line_deck $c $net $view 0 $step]]
        lappend logs $log
        set vend [sim::value $log vend]
        if {[sim::value $log qsel] > 0.5 * [bc::vdd $c]} { error "read: selected cell flipped reading 0 at $c" }
        puts [format "read %-10s %-3s I_read %6.2f uA  RBL 16-row discharge %6.1f ps  RBL after read-0 %.3f V" \
            $view $c $i $tdis $vend]
        lappend recs [list bitcell read_current $view $c [bc::fmt $i] uA benches/bitcell/read.tcl]
        lappend recs {*}[bc::supply_recs $view $c $logs benches/bitcell/read.tcl]
        lappend sum [list $c [bc::fmt $i] [bc::fmt $tdis] [bc::fmt $vend]]
    }
    set f [open [file join $dir summary.tsv] w]
    foreach r $sum { puts $f [join $r \t] }
    close $f
    meas::write [bc::measfile read $view] $recs
}

if {[info script] eq $::argv0} {
    if {[catch {read::main $::argv} err]} { puts stderr "read: $err"; exit 1 }
}
