# figures.tcl -- plots and the design sweep for reports/taf.md.
#   taf_response.png  |H(f)| of the target FIR, binary TAF and tri-level TAF
#                     for the committed cases (Fig. 11 analogue)
#   taf_patterns.png  FIR staircase, TAF_L, TAF_H and the tri-level sum over
#                     the grid for the default case (Fig. 10 analogue)
#   sweep             tri-level gain over binary for a set of FIR designs
#                     (taps 8, every window, every valid cutoff 0.02..0.14):
#                     the spread shows how much one design says.
# tclsh taf/figures.tcl ?-png reports? ?-out build/taf/figures?
set here [file dirname [file normalize [info script]]]
source [file join $here patterns.tcl]
source [file join $here plot.tcl]

namespace eval fig {}

# the sweep's reported range of the tri-level gain: {SMALLEST LARGEST}
# (tests/cases/worst/flow_worst.tcl)
proc fig::span {gains} { return [list [tcl::mathfunc::min {*}$gains] [tcl::mathfunc::max {*}$gains]] }

proc fig::main {argv} {
    set o [param::merge {-png reports -out build/taf/figures} $argv]
    set out [dict get $o -out]
    file mkdir $out
    # responses
    set panels {}
    set ft [response::flist 1.0 [expr {1/256.0}]]
    foreach n [pats::names] {
        lassign [pats::case $n] p band
        set pd [pattern::make {*}$p]
        set c [response::curves $pd $ft]
        set a [expr {[format %.3f [response::smallest_tap [dict get $pd fir h]]]}]
        lappend panels [dict create title "$n: [dict get $p taps] taps [dict get $p window] fc=[dict get $p cutoff], a_min=$a" \
            xlabel "f / F_tap" ylabel "|H| (dB)" xr {0 1} yr {-80 5} xticks {0 0.2 0.4 0.6 0.8 1} \
            yticks {-80 -60 -40 -20 0} \
            series [list [list "target FIR" #000000 $ft [dict get $c fir]] \
                         [list "binary TAF" #d04040 $ft [dict get $c bin]] \
                         [list "tri-level TAF" #2050d0 $ft [dict get $c tri]]] \
            vlines [list [list [lindex $band 0] #20a020] [list [lindex $band 1] #20a020]]]
    }
    plot::png [file join [dict get $o -png] taf_response.png] -cols 1 -w 560 -h 250 -panels $panels
    # patterns of the default case
    set pd [pattern::make {*}[lindex [pats::case default] 0]]
    set g [dict get $pd G]
    set ts {}; set yf {}; set yl {}; set yh {}; set yt {}
    set j 0
    foreach b [dict get $pd bits L] h [dict get $pd bits H] {
        set tap [lindex [dict get $pd fir h] [expr {$j / $g}]]
        foreach t [list $j [expr {$j+1}]] {
            lappend ts $t; lappend yf $tap
            lappend yl [expr {0.5*$b + 2.4}]; lappend yh [expr {0.5*$h + 1.7}]
            lappend yt [expr {0.5*($b+$h)}]
        }
        incr j
    }
    set saw {}; set st {}
    for {set k 0} {$k < [dict get $pd n] / $g} {incr k} {
        lappend st [expr {$k*$g}] [expr {($k+1)*$g}]; lappend saw 0 1
    }
    plot::png [file join [dict get $o -png] taf_patterns.png] -w 560 -h 300 -panels [list [dict create \
        title "default case: FIR taps (ZOH), TAF_L, TAF_H (offset), tri-level = (TAF_H+TAF_L)/2" \
        xlabel "grid slot (64 per word)" ylabel "amplitude" xr [list 0 [dict get $pd n]] yr {-0.1 3.9} \
        xticks {0 8 16 24 32 40 48 56 64} yticks {0 0.5 1} \
        series [list [list "FIR" #000000 $ts $yf] [list "tri-level" #2050d0 $ts $yt] \
                     [list "TAF_H (+1.7)" #d04040 $ts $yh] [list "TAF_L (+2.4)" #20a020 $ts $yl]]]]
    # sweep
    set rows {}
    set gains {}
    foreach w {rect hann hamming blackman} {
        for {set fc 0.02} {$fc <= 0.1401} {set fc [expr {$fc + 0.01}]} {
            if {[catch {pattern::make taps 8 cutoff [format %.2f $fc] window $w} pd]} continue
            set r [response::eval $pd 0.3 0.5]
            lappend gains [dict get $r gain_tri_over_bin]
            lappend rows [list $w [format %.2f $fc] [format %.4f [dict get $r amin]] \
                [format %.2f [dict get $r atten_fir]] [format %.2f [dict get $r atten_bin]] \
                [format %.2f [dict get $r atten_tri]] [format %.2f [dict get $r gain_tri_over_bin]]]
        }
    }
    tsv::write [file join $out sweep.tsv] {window cutoff a_min atten_fir atten_bin atten_tri gain} $rows
    set m [expr {[tcl::mathop::+ {*}$gains] / [llength $gains]}]
    lassign [fig::span $gains] gmin gmax
    set neg [llength [lsearch -all -inline -not [lmap x $gains {expr {$x >= 0}}] 1]]
    puts [format "figures: sweep of %d designs (taps 8, stopband 0.3..0.5 F_tap): tri-level gain over binary mean %+.1f dB, min %+.1f, max %+.1f, %d designs with tri-level worse" \
        [llength $gains] $m $gmin $gmax $neg]
    tsv::write [file join $out sweep_summary.tsv] {designs mean min max worse} \
        [list [list [llength $gains] [format %.2f $m] [format %.2f $gmin] [format %.2f $gmax] $neg]]
    puts "figures: wrote [dict get $o -png]/taf_response.png, taf_patterns.png"
    return 0
}

if {[info script] eq $::argv0} {
    if {[catch {fig::main $::argv} n]} { puts stderr "figures: ERROR $n"; exit 2 }
    exit $n
}
