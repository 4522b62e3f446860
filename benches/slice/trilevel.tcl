# benches/slice/trilevel.tcl -- S6 tri-level truth. The half cells' outputs are
# tied into OUTP / OUTN (sources at VDD). Transient at the design LO rate; the
# data (TAF_H, TAF_L) steps through 11, 10, 01, 00, three LO periods each,
# changing half a period before a sampling edge. Averaged over the third period:
#   I_tot = I_P + I_N,  diff = I_P - I_N, expected +I_tot, 0, 0, -I_tot
#   error = max(|diff - expected| / I_tot, and for 10/01 |I_P - I_tot/2| / (I_tot/2))
# with I_tot the mean over the four states. Figure in %.
#   tclsh benches/slice/trilevel.tcl ?-view V? ?-netlist F? ?-meas DIR? ?-corners "tt ss ff"?
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval trilevel { variable warmup 10 }

# Error of one state (fraction of I_tot): data bits h l, currents I_P = a and
# I_N = b, I_tot the mean over the four states. The difference against the
# expected +I_tot, 0, 0, -I_tot; for 10 and 01 also how far I_P is from
# I_tot/2. A state's error is the worse (larger) of the two.
proc trilevel::state_error {h l a b itot} {
    set exp [expr {($h + $l - 1) * $itot}]
    set e [expr {abs(($a - $b) - $exp) / $itot}]
    if {$h != $l} { set e [sb::worst_err $e [expr {abs($a - $itot/2) / ($itot/2)}]] }
    return $e
}

# The corner's figure: the worst (largest) error of the four states.
proc trilevel::figure {es} { return [sb::worst_err 0.0 {*}$es] }

proc trilevel::main {argv} {
    set o [sb::opts trilevel {tt ss ff} $argv]
    set p [dict get $o -p]
    set view [dict get $o -view]
    set T [expr {1e3 / [dict get $p lo_rate_mhz]}]
    set states {{1 1} {1 0} {0 1} {0 0}}
    set recs {}
    set rep [list "# slice tri-level truth ($view, FORM=[sb::form])" "" \
        "netlist: [dict get $o -netlist]; LO [dict get $p lo_rate_mhz] MHz; $::trilevel::warmup warm-up periods, then each state held 3 LO periods, currents averaged over the third" "" \
        "| corner | state H L | I_P uA | I_N uA | diff uA | expected | error % |" "|---|---|---|---|---|---|---|"]
    foreach c [dict get $o -corners] {
        set vdd [sim::vdd $c]
        set x [sb::xline [dict get $o -netlist] {OUTP_H OP OUTP_L OP OUTN_H ON OUTN_L ON TAF_H DH TAF_L DL}]
        # LO rising edges at n*T; after W warm-up periods in the first state
        # (the first LO edges set the latches and kick the cascode-bias node,
        # which recovers with ~8 ns), state k is applied from (W+3k+0.5)T,
        # sampled at (W+3k+1)T and held three periods; its figure is the
        # average over the whole third period (LO feed-through averages out)
        set W $::trilevel::warmup
        foreach b {0 1} nm {DH DL} {
            set pwl "0 [expr {[lindex $states 0 $b] * $vdd}]"
            for {set k 1} {$k < 4} {incr k} {
                set t [expr {($W + 3*$k + 0.5) * $T}]
                append pwl [format " %gn %g %gn %g" $t [expr {[lindex $states [expr {$k-1}] $b]*$vdd}] \
                    [expr {$t + 0.02}] [expr {[lindex $states $k $b]*$vdd}]]
            }
            set src($nm) "V$nm $nm 0 PWL($pwl)"
        }
        set ms {}
        for {set k 0} {$k < 4} {incr k} {
            set t0 [expr {($W + 3*$k + 2) * $T}]; set t1 [expr {($W + 3*$k + 3) * $T}]
            lappend ms "meas tran p$k avg i(VOP) from=${t0}n to=${t1}n" \
                       "meas tran n$k avg i(VON) from=${t0}n to=${t1}n" \
                       "echo r_p$k = \$&p$k" "echo r_n$k = \$&n$k"
        }
        set deck [sb::deck [dict get $o -dir] tri_$c.sp [join [concat [list \
            "* slice tri-level truth, corner $c" [sim::header $c] \
            ".include [dict get $o -netlist]" $x "VDD VDD 0 {vdd}" [sb::bias $p] \
            "VOP OP 0 {vdd}" "VON ON 0 {vdd}" \
            [format "VLO LO 0 PULSE(0 {vdd} %gn 20p 20p %gn %gn)" [expr {$T - 0.01}] [expr {$T/2 - 0.02}] $T] \
            $src(DH) $src(DL) ".control" [format "tran 5p %gn 0 20p" [expr {($W + 12)*$T}]]] $ms \
            [sb::supply_ctl] [list ".endc" ".end"]] \n]]
        set log [sim::run $deck]
        set ip {}; set in {}
        for {set k 0} {$k < 4} {incr k} {
            lappend ip [expr {-[sim::value $log r_p$k]*1e6}]
            lappend in [expr {-[sim::value $log r_n$k]*1e6}]
        }
        set itot 0.0
        foreach a $ip b $in { set itot [expr {$itot + ($a + $b)/4}] }
        set es {}
        foreach s $states a $ip b $in {
            lassign $s h l
            set exp [expr {($h + $l - 1) * $itot}]
            set e [trilevel::state_error $h $l $a $b $itot]
            lappend es $e
            lappend rep [format "| %s | %d %d | %.3f | %.3f | %+.3f | %+.3f | %.4f |" $c $h $l $a $b [expr {$a-$b}] $exp [expr {100*$e}]]
        }
        set err [trilevel::figure $es]
        lappend recs [sb::rec trilevel_error $view $c [format %.4f [expr {100*$err}]] % "trilevel.tcl I=[format %.2f $itot]uA"]
        lappend recs {*}[sb::supply_recs $view $c $log trilevel.tcl]
    }
    sb::finish $o trilevel $recs [join $rep \n]
}

if {[info script] eq $::argv0} {
    if {[catch {trilevel::main $::argv} err]} { puts stderr "trilevel: $err"; exit 1 }
}
