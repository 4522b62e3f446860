# benches/bitcell/mc.tcl -- fixed-seed Monte Carlo (device mismatch, the kit's
# mos_<corner>_mismatch libraries) of hold SNM and write-trip margin, schematic view.
# Same decks as hold_snm.tcl and write_margin.tcl, looped with setseed + mc_source.
#
#   tclsh benches/bitcell/mc.tcl
# FORM=short: 60 runs per figure; FORM=full: 1000 runs.
# Hold SNM at ss (spec row B8) and at fs (the nominally worst hold corner);
# write margin at sf (row B9), ss and sf at -40 C (the coldest, worst write case,
# outside the corner table: reported, not recorded for make spec). Each write sample is
# the smaller of the two sides of the same cell (same seed, same netlist order).
# Records {hold_snm,write_margin}_mc_mu3s (mV) + supply -> bitcell.mc.schematic.tsv;
# samples and mu/sigma -> build/bitcell/mc/.
source [file join [file dirname [file normalize [info script]]] hold_snm.tcl]
source [file join [file dirname [file normalize [info script]]] write_margin.tcl]
namespace eval mc {
    variable seed_hold  4711
    variable seed_write 8191
    variable hold_corners  {ss fs}
    variable write_corners {sf ss sfc}
}

proc mc::runs {} { return [expr {[bc::form] eq "full" ? 1000 : 60}] }

# (each of mc::hold and mc::write also appends its ngspice logs to the caller's
# variable logvar)
proc mc::hold {dir open corner n step logvar} {
    upvar 1 $logvar logs
    file delete -force [file join $dir butterfly.dat]
    lappend logs [bc::deck $dir hold.$corner [hold_snm::deck $corner $open $step $n $mc::seed_hold]]
    set v [hold_snm::blocks [file join $dir butterfly.dat] [hold_snm::npts $corner $step]]
    if {[llength $v] != $n} { error "mc: hold $corner gave [llength $v] samples, want $n" }
    return $v
}

proc mc::write {dir net corner n step logvar} {
    upvar 1 $logvar logs
    set sides {}
    foreach side {q qb} {
        file delete -force [file join $dir trip.dat]
        lappend logs [bc::deck $dir write.$corner.$side [write_margin::deck $corner $net $side $step $n $mc::seed_write]]
        set t [write_margin::trips [file join $dir trip.dat] $side [write_margin::npts $corner $step]]
        if {[llength $t] != $n} { error "mc: write $corner $side gave [llength $t] samples, want $n" }
        lappend sides $t
    }
    set v {}
    foreach a [lindex $sides 0] b [lindex $sides 1] { lappend v [expr {1000.0 * [write_margin::worse $a $b]}] }
    return $v
}

proc mc::main {argv} {
    set o [param::merge {-view schematic} $argv]
    param::check $o {-view {oneof schematic}}
    set n [mc::runs]
    set step [expr {[bc::form] eq "full" ? 0.001 : 0.002}]
    set dir [bc::builddir mc]
    set net [file join $dir rf_bitcell.spice]
    file copy -force [bc::cellnet schematic] $net
    set open [bc::openloop $net [file join $dir rf_bitcell_open.spice]]
    set recs {}
    set sum [list [join {figure corner runs seed mu_mV sigma_mV mu3s_mV min_mV} \t]]
    foreach {fig corners} [list hold_snm $mc::hold_corners write_margin $mc::write_corners] {
        foreach c $corners {
            set logs {}
            if {$fig eq "hold_snm"} {
                set v [mc::hold $dir $open $c $n $step logs]; set seed $mc::seed_hold
            } else {
                set v [mc::write $dir $net $c $n $step logs]; set seed $mc::seed_write
            }
            lassign [bc::stats $v] mu sg
            set m3 [bc::mu3s $v]
            set mn [bc::least $v]
            puts [format "mc %-12s %-6s runs %4d seed %d: mu %.1f mV sigma %.2f mV mu-3sigma %.1f mV (min %.1f, limit 150)" \
                $fig $c $n $seed $mu $sg $m3 $mn]
            if {[bc::in_table $c]} {
                lappend recs [list bitcell ${fig}_mc_mu3s schematic $c [bc::fmt $m3] mV "benches/bitcell/mc.tcl seed $seed runs $n"]
                lappend recs {*}[bc::supply_recs schematic $c $logs benches/bitcell/mc.tcl]
            }
            lappend sum [join [list $fig $c $n $seed [bc::fmt $mu] [bc::fmt $sg] [bc::fmt $m3] [bc::fmt $mn]] \t]
            set f [open [file join $dir $fig.$c.samples] w]; puts $f [join $v \n]; close $f
        }
    }
    set f [open [file join $dir summary.tsv] w]; puts $f [join $sum \n]; close $f
    meas::write [bc::measfile mc schematic] $recs
}

if {[info script] eq $::argv0} {
    if {[catch {mc::main $::argv} err]} { puts stderr "mc: $err"; exit 1 }
}
