# benches/slice/current.tcl -- S4 half-cell current (tt ss ff sf fs) and S5
# output compliance (tt ss ff). Each half cell's two outputs are tied to one
# source, so the figure is the half cell's whole current whatever its data bit;
# the latch state is set (static points, sb::static in lib.tcl). Compliance: the
# outputs stepped over the allowed range VOUT_MIN .. VDD (a static point each);
# the figure is (max - min) / I(VDD) in %. Step 0.02 V short form, 0.005 V full.
#   tclsh benches/slice/current.tcl ?-view V? ?-netlist F? ?-meas DIR? ?-corners "..."?
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval current { variable vout_min 0.7 }

# Compliance error of one half cell in %: the spread of its current over the
# output sweep, (largest - smallest) / the current at VDD (the sweep's first point).
proc current::compliance {is} {
    return [expr {100.0 * ([tcl::mathfunc::max {*}$is] - [tcl::mathfunc::min {*}$is]) / [lindex $is 0]}]
}

proc current::main {argv} {
    variable vout_min
    set o [sb::opts current {tt ss ff sf fs} $argv]
    set p [dict get $o -p]
    set view [dict get $o -view]
    set step [expr {[sb::form] eq "full" ? 0.005 : 0.02}]
    set recs {}
    set rep [list "# slice half-cell current and output compliance ($view, FORM=[sb::form])" "" \
        "netlist: [dict get $o -netlist]; IREF [dict get $p i_half] uA, ICAS [dict get $p i_cas] uA; TAF_H 1, TAF_L 0; outputs at VDD; compliance range $vout_min V .. VDD, step $step V" "" \
        "| corner | VDD V | I_H uA | I_L uA | compliance H % | compliance L % |" "|---|---|---|---|---|---|"]
    foreach c [dict get $o -corners] {
        set vdd [sim::vdd $c]
        set n [expr {int(round(($vdd - $vout_min) / $step))}]
        set x [sb::xline [dict get $o -netlist] {OUTP_H OH OUTN_H OH OUTP_L OL OUTN_L OL LO 0 TAF_H VDD TAF_L 0}]
        set deck [sb::deck [dict get $o -dir] cur_$c.sp [join [concat [list \
            "* slice half-cell current, corner $c" [sim::header $c] \
            ".include [dict get $o -netlist]" $x "VDD VDD 0 {vdd}" [sb::bias $p] [sb::ic $vdd] \
            "VOH OH 0 {vdd}" "VOL OL 0 {vdd}" ".control" \
            "let k = 0" "while k <= $n" \
            "  let vo = $vdd - k * $step" "  alter VOH dc = vo" "  alter VOL dc = vo"] \
            [lmap l [sb::static {ih VOH il VOL}] { string cat "  " $l }] \
            [list "  echo r_vo = \$&vo" "  let k = k + 1" "end" ".endc" ".end"]] \n]]
        set log [sim::run $deck]
        sb::statecheck $log $vdd
        set ihs [lmap v [sb::values $log r_ih] { expr {-$v * 1e6} }]
        set ils [lmap v [sb::values $log r_il] { expr {-$v * 1e6} }]
        if {[llength $ihs] != $n + 1} { error "current: $c: expected [expr {$n+1}] points, got [llength $ihs]" }
        set ih [lindex $ihs 0]; set il [lindex $ils 0]
        set ch [current::compliance $ihs]
        set cl [current::compliance $ils]
        lappend recs [sb::rec half_cell_current $view $c [format %.3f [expr {($ih+$il)/2}]] uA "current.tcl H=[format %.3f $ih] L=[format %.3f $il]"]
        if {$c in {tt ss ff}} {
            lappend recs [sb::rec compliance_error $view $c [format %.4f [sb::worst_err $ch $cl]] % "current.tcl range $vout_min..$vdd V"]
        }
        lappend recs {*}[sb::supply_recs $view $c $log current.tcl]
        lappend rep [format "| %s | %.2f | %.3f | %.3f | %.4f | %.4f |" $c $vdd $ih $il $ch $cl]
    }
    sb::finish $o current $recs [join $rep \n]
}

if {[info script] eq $::argv0} {
    if {[catch {current::main $::argv} err]} { puts stderr "current: $err"; exit 1 }
}
