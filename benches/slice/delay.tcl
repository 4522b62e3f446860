# benches/slice/delay.tcl -- S3: fixed-seed Monte Carlo transient of the delay
# from the LO edge to the 50 % point of each half cell's output current step;
# the half cell's output current is its differential current I(OUTP) - I(OUTN).
# Both latches get the same data: low, high before the 2nd LO rising edge, low
# again before the 3rd. For each run and edge: dt = t50(H) - t50(L).
# The figure is the worse (rise or fall edge) RMS of dt over the runs, i.e.
# sigma plus any systematic skew. Short form 30 runs, full form 300 per corner.
#   tclsh benches/slice/delay.tcl ?-view V? ?-netlist F? ?-meas DIR? ?-corners "tt ss ff"?
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval delay { variable maxstep 10p }

# The transient deck around one DUT; mc = number of Monte Carlo runs (0: nominal).
proc delay::deck {o c mc seed} {
    set p [dict get $o -p]
    set T [expr {1e3 / [dict get $p lo_rate_mhz]}]   ;# LO period, ns
    set x [sb::xline [dict get $o -netlist] {OUTP_H OPH OUTN_H ONH OUTP_L OPL OUTN_L ONL TAF_H D TAF_L D}]
    set vh [sim::vdd $c]
    set e1 [expr {0.25*$T}]; set e2 [expr {1.25*$T}]; set e3 [expr {2.25*$T}]
    set lines [list "* slice delay mismatch, corner $c" [sim::header $c -mismatch [expr {$mc > 0}]] \
        ".include [dict get $o -netlist]" $x "VDD VDD 0 {vdd}" [sb::bias $p] \
        "VOPH OPH 0 {vdd}" "VONH ONH 0 {vdd}" "VOPL OPL 0 {vdd}" "VONL ONL 0 {vdd}" \
        [format "VLO LO 0 PULSE(0 {vdd} %gn 20p 20p %gn %gn)" $e1 [expr {$T/2-0.02}] $T] \
        [format "VD D 0 PWL(0 0 %gn 0 %gn {vdd} %gn {vdd} %gn 0)" \
            [expr {$e1+$T/2}] [expr {$e1+$T/2+0.02}] [expr {$e2+$T/2}] [expr {$e2+$T/2+0.02}]] \
        ".control"]
    set run [list \
        [format "tran 2p %gn 0 %s" [expr {$e3 + 0.75*$T}] $::delay::maxstep] \
        [format "meas tran tlor when v(LO)=%g rise=2" [expr {$vh/2}]] \
        [format "meas tran tlof when v(LO)=%g rise=3" [expr {$vh/2}]]]
    foreach h {H L} {
        # the half cell's output current: I(OUTP) - I(OUTN) (its two outputs
        # sit at VDD); during the switching the pair's common-mode current dips
        # (cascode drain node), the difference steps cleanly from -I to +I
        lappend run "let id$h = i(VOP$h) - i(VON$h)"
        foreach {edge e w0 w1} [list r $e2 [expr {$e2-0.1}] [expr {$e2+0.9*$T}] f $e3 [expr {$e3-0.1}] [expr {$e3+0.7*$T}]] {
            lappend run \
                "meas tran a$h$edge find id$h at=${w0}n" \
                "meas tran b$h$edge find id$h at=${w1}n" \
                "let m$h$edge = (a$h$edge + b$h$edge)/2" \
                "meas tran t$h$edge when id$h=\$&m$h$edge from=${e}n to=${w1}n cross=LAST"
        }
    }
    lappend run "echo r_dhr = \$&tHr" "echo r_dlr = \$&tLr" "echo r_dhf = \$&tHf" "echo r_dlf = \$&tLf" \
        "echo r_tlr = \$&tlor" "echo r_tlf = \$&tlof" {*}[sb::supply_ctl]
    if {$mc > 0} {
        lappend lines "setseed $seed" "let run = 0" "while run < $mc" "  mc_source" \
            {*}[lmap l $run {string cat "  " $l}] "  let run = run + 1" "end"
    } else {
        lappend lines {*}$run
    }
    lappend lines ".endc" ".end"
    return [sb::deck [dict get $o -dir] dly_$c.sp [join $lines \n]]
}

# The figure of one corner from the H - L delay differences (ps) of the rising
# and the falling edge over the runs: the worse (larger) RMS of the two edges.
proc delay::figure {dr df} { return [sb::worst_err [sb::rms $dr] [sb::rms $df]] }

proc delay::main {argv} {
    set o [sb::opts delay {tt ss ff} $argv]
    set view [dict get $o -view]
    set n [expr {[sb::form] eq "full" ? 300 : 30}]
    set recs {}
    set rep [list "# slice delay mismatch ($view, FORM=[sb::form], $n runs per corner)" "" \
        "netlist: [dict get $o -netlist]; LO [dict get $o -p lo_rate_mhz] MHz" "" \
        "| corner | seed | runs | mean delay H rise ps | mean delay H fall ps | mean dt rise ps | sigma dt rise ps | mean dt fall ps | sigma dt fall ps | figure (worse RMS) ps |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach c [dict get $o -corners] {
        set seed [sb::seed 30261 $c]
        set log [sim::run [delay::deck $o $c $n $seed]]
        foreach v {dhr dlr dhf dlf tlr tlf} { set $v [sb::values $log r_$v] }
        if {[llength $dhr] != $n || [llength $dlf] != $n} {
            error "delay: $c: expected $n runs, got [llength $dhr]"
        }
        set dr {}; set df {}; set thr {}; set thf {}
        foreach a $dhr b $dlr x $dhf y $dlf lr $tlr lf $tlf {
            lappend dr [expr {($a-$b)*1e12}]; lappend df [expr {($x-$y)*1e12}]
            lappend thr [expr {($a-$lr)*1e12}]; lappend thf [expr {($x-$lf)*1e12}]
        }
        set fig [delay::figure $dr $df]
        lappend recs [sb::rec delay_mismatch_sigma $view $c [format %.4f $fig] ps "delay.tcl seed=$seed runs=$n"]
        lappend recs {*}[sb::supply_recs $view $c $log delay.tcl]
        lappend rep [format "| %s | %d | %d | %.2f | %.2f | %+.3f | %.3f | %+.3f | %.3f | %.3f |" $c $seed $n \
            [sb::mean $thr] [sb::mean $thf] [sb::mean $dr] [sb::sigma $dr] [sb::mean $df] [sb::sigma $df] $fig]
    }
    sb::finish $o delay $recs [join $rep \n]
}

if {[info script] eq $::argv0} {
    if {[catch {delay::main $::argv} err]} { puts stderr "delay: $err"; exit 1 }
}
