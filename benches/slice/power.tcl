# benches/slice/power.tcl -- S7 power from the 1.2 V supply at the design LO
# rate, worst-case data activity (TAF_H and TAF_L toggle every LO period, in
# opposite phase). Everything the slice draws counts: the VDD pin (latches, and
# the bench's IREF / ICAS which hang off VDD) and the output current (outputs
# at VDD, i.e. the output load returns to the same supply). Averaged over 4 LO
# periods after 2 periods of settling.
#   tclsh benches/slice/power.tcl ?-view V? ?-netlist F? ?-meas DIR? ?-corners "tt ss ff"?
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval power {}

proc power::main {argv} {
    set o [sb::opts power {tt ss ff} $argv]
    set p [dict get $o -p]
    set view [dict get $o -view]
    set f [dict get $p lo_rate_mhz]
    set T [expr {1e3 / $f}]
    set recs {}
    set rep [list "# slice power ($view, FORM=[sb::form])" "" \
        "netlist: [dict get $o -netlist]; design LO rate $f MHz (LO period $T ns), data toggling every period" "" \
        "| corner | VDD V | VDD pin uW | of which bias IREF+ICAS uW | outputs uW | total uW |" "|---|---|---|---|---|---|"]
    foreach c [dict get $o -corners] {
        set vdd [sim::vdd $c]
        set x [sb::xline [dict get $o -netlist] {OUTP_H OP OUTP_L OP OUTN_H ON OUTN_L ON TAF_H DH TAF_L DL}]
        set t0 [expr {2*$T}]; set t1 [expr {6*$T}]
        set deck [sb::deck [dict get $o -dir] pwr_$c.sp [join [list \
            "* slice power, corner $c" [sim::header $c] \
            ".include [dict get $o -netlist]" $x "VDD VDD 0 {vdd}" [sb::bias $p] \
            "VOP OP 0 {vdd}" "VON ON 0 {vdd}" \
            [format "VLO LO 0 PULSE(0 {vdd} %gn 20p 20p %gn %gn)" [expr {$T/4}] [expr {$T/2 - 0.02}] $T] \
            [format "VDH DH 0 PULSE(0 {vdd} %gn 20p 20p %gn %gn)" [expr {0.75*$T}] [expr {$T - 0.02}] [expr {2*$T}]] \
            [format "VDL DL 0 PULSE({vdd} 0 %gn 20p 20p %gn %gn)" [expr {0.75*$T}] [expr {$T - 0.02}] [expr {2*$T}]] \
            ".control" [format "tran 5p %gn 0 20p" $t1] \
            "meas tran ivdd avg i(VDD) from=${t0}n to=${t1}n" \
            "meas tran iop avg i(VOP) from=${t0}n to=${t1}n" \
            "meas tran ion avg i(VON) from=${t0}n to=${t1}n" \
            "echo r_ivdd = \$&ivdd" "echo r_iout = \$&iop \$&ion" {*}[sb::supply_ctl] \
            ".endc" ".end"] \n]]
        set log [sim::run $deck]
        set ivdd [expr {-[sim::value $log r_ivdd]}]
        regexp -line {^r_iout = (\S+) (\S+)} $log -> a b
        set iout [expr {-($a + $b)}]
        set pbias [expr {$vdd * ([dict get $p i_half] + [dict get $p i_cas])}]
        set pv [expr {$vdd * $ivdd * 1e6}]
        set po [expr {$vdd * $iout * 1e6}]
        set pt [expr {$pv + $po}]
        lappend recs [sb::rec power $view $c [format %.2f $pt] uW "power.tcl LO=${f}MHz"]
        lappend recs {*}[sb::supply_recs $view $c $log power.tcl]
        lappend rep [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f |" $c $vdd $pv $pbias $po $pt]
    }
    sb::finish $o power $recs [join $rep \n]
}

if {[info script] eq $::argv0} {
    if {[catch {power::main $::argv} err]} { puts stderr "power: $err"; exit 1 }
}
