# benches/slice/mismatch.tcl -- S2: fixed-seed Monte Carlo of the two half
# cells' currents on the kit's mos_<corner>_mismatch sections.
# Each run: a static point (lib.tcl, sb::static: latch state set) with both
# outputs of each half cell at VDD (the sum of a half cell's two output
# currents is its current, whatever its data bit);
# d = (I_H - I_L) / ((I_H + I_L)/2). The figure is the RMS of d over the runs,
# sqrt(mean^2 + sigma^2): sigma plus any systematic offset (a mis-drawn device
# must not hide in the mean). Short form 60 runs, full form 500, per corner.
#   tclsh benches/slice/mismatch.tcl ?-view V? ?-netlist F? ?-meas DIR? ?-corners "tt ss ff"?
source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval mismatch {}
proc mismatch::main {argv} {
    set o [sb::opts mismatch {tt ss ff} $argv]
    set p [dict get $o -p]
    set view [dict get $o -view]
    set n [expr {[sb::form] eq "full" ? 500 : 60}]
    set recs {}
    set rep [list "# slice current mismatch ($view, FORM=[sb::form], $n runs per corner)" "" \
        "netlist: [dict get $o -netlist]" "" \
        "| corner | seed | runs | mean I_H uA | mean I_L uA | mean d % | sigma d % | RMS d % (figure) |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach c [dict get $o -corners] {
        set seed [sb::seed 20261 $c]
        set x [sb::xline [dict get $o -netlist] {OUTP_H OH OUTN_H OH OUTP_L OL OUTN_L OL LO 0 TAF_H VDD TAF_L 0}]
        set deck [sb::deck [dict get $o -dir] mc_$c.sp [join [concat [list \
            "* slice current mismatch MC, corner $c" \
            [sim::header $c -mismatch 1] \
            ".include [dict get $o -netlist]" $x "VDD VDD 0 {vdd}" [sb::bias $p] [sb::ic [sim::vdd $c]] \
            "VOH OH 0 {vdd}" "VOL OL 0 {vdd}" \
            ".control" "setseed $seed" "let run = 0" \
            "while run < $n" "  mc_source"] \
            [lmap l [sb::static {ih VOH il VOL}] { string cat "  " $l }] \
            [list "  let run = run + 1" "end" ".endc" ".end"]] \n]]
        set log [sim::run $deck]
        sb::statecheck $log [sim::vdd $c]
        set ih [sb::values $log r_ih]; set il [sb::values $log r_il]
        if {[llength $ih] != $n || [llength $il] != $n} {
            error "mismatch: $c: expected $n runs, got [llength $ih]"
        }
        set ds {}; set ihs {}; set ils {}
        foreach a $ih b $il {
            set a [expr {-$a}]; set b [expr {-$b}]
            lappend ihs [expr {$a*1e6}]; lappend ils [expr {$b*1e6}]
            lappend ds [expr {200.0 * ($a - $b) / ($a + $b)}]
        }
        set fig [sb::rms $ds]
        lappend recs [sb::rec current_mismatch_sigma $view $c [format %.4f $fig] % "mismatch.tcl seed=$seed runs=$n"]
        lappend recs {*}[sb::supply_recs $view $c $log mismatch.tcl]
        lappend rep [format "| %s | %d | %d | %.3f | %.3f | %+.4f | %.4f | %.4f |" $c $seed $n \
            [sb::mean $ihs] [sb::mean $ils] [sb::mean $ds] [sb::sigma $ds] $fig]
    }
    sb::finish $o mismatch $recs [join $rep \n]
}

if {[info script] eq $::argv0} {
    if {[catch {mismatch::main $::argv} err]} { puts stderr "mismatch: $err"; exit 1 }
}
