# benches/cosim/model.tcl -- the Tcl prediction of the co-simulated datapath:
# from the STORED pattern (tests/cases/taf/<case>.tri.hex) and the bit-exact
# modulator model (taf/dsm_model.tcl), cycle by cycle, what rtl/taf_datapath.v
# must hold and which tri-level symbol each slice must put out.
#
#   cm::xseq n        -> {xi xq}: the modulators' inputs, a quadrature tone
#   cm::predict o     -> dict trace (per cycle c: the fields of the RTL trace)
#                        and sym (per step s: I and Q symbols and half-cell bits)
#   o: words (pattern words, hex) nw dsm (dsm::params) dbit ncyc xi xq
#
# Timing (header of rtl/taf_datapath.v): cycle c >= 4*NW is step s = c - 4*NW;
# the slice current of step s flows in cycle c + 3. Symbol of a slice:
#   h = TAF_H(s) XNOR LO(s) XNOR d(s)[DBIT],  l = TAF_L(s) XNOR LO(s) XNOR d(s)[DBIT]
#   symbol = h + l - 1 in units of I (+1, 0, -1); d(s) = D[c], the modulator's
#   output for x[c]; LO(s) = LOi or LOq, phase s mod 4 (1100 / 0110).
namespace eval cm {
    # the modulators' input: amplitude (fraction of half scale) and frequency
    # (cycles per clock) of the I/Q tone; P = 13-bit unsigned
    variable amp 0.6
    variable fx [expr {5.0 / 256}]
}

proc cm::xseq {n P} {
    variable amp; variable fx
    set mid [expr {1 << ($P - 1)}]
    set a [expr {$amp * ($mid - 1)}]
    set xi {}; set xq {}
    for {set c 0} {$c < $n} {incr c} {
        set ph [expr {2 * acos(-1) * $fx * $c}]
        lappend xi [expr {$mid + int(round($a * cos($ph)))}]
        lappend xq [expr {$mid + int(round($a * sin($ph)))}]
    }
    return [list $xi $xq]
}

proc cm::xnor {a b} { return [expr {1 - ($a ^ $b)}] }

proc cm::predict {o} {
    set words [dict get $o words]
    set nw [llength $words]
    set u [pattern::unpack $words]
    set H [dict get $u H]; set L [dict get $u L]
    set dbit [dict get $o dbit]
    set ncyc [dict get $o ncyc]
    set Di [dsm::run [dict get $o dsm] [dict get $o xi]]
    set Dq [dsm::run [dict get $o dsm] [dict get $o xq]]
    if {[llength $Di] < $ncyc} { error "model: [llength $Di] inputs for $ncyc cycles" }
    set tr {}
    # state entering cycle c
    set m {0 0 0 0}; set hl {0 0 0 0}
    set di 0; set oi 0; set dq 0; set oq 0
    for {set c 0} {$c < $ncyc} {incr c} {
        set run [expr {$c >= 4 * $nw}]
        set s [expr {$c - 4 * $nw}]
        if {$run} {
            set pos [expr {$s % 64}]; set word [expr {($s / 64) % $nw}]; set ph [expr {$s % 4}]
        } else { set pos 0; set word 0; set ph 0 }
        set th [lindex $H [expr {64 * $word + $pos}]]
        set tl [lindex $L [expr {64 * $word + $pos}]]
        # during the load the muxes read word 0 slot 0 of a store that fills
        # one 32-bit lane per cycle (lane 0: TAF_L slot 0, lane 2: TAF_H slot 0)
        if {!$run} {
            if {$c <= 2} { set th 0 }
            if {$c <= 0} { set tl 0 }
        }
        set loi [expr {$ph < 2}]; set loq [expr {$ph == 1 || $ph == 2}]
        set wrap [expr {$run && $pos == 63 && $word == $nw - 1}]
        dict set tr $c [dict create pos $pos word $word taf_h $th taf_l $tl loi $loi loq $loq \
            d_i $di ovf_i $oi d_q $dq ovf_q $oq h_i [lindex $hl 0] l_i [lindex $hl 1] \
            h_q [lindex $hl 2] l_q [lindex $hl 3] wrap $wrap run $run]
        # the edge at the end of cycle c
        set bi [expr {($di >> $dbit) & 1}]; set bq [expr {($dq >> $dbit) & 1}]
        set hl [list [cm::xnor [lindex $m 0] $bi] [cm::xnor [lindex $m 1] $bi] \
                     [cm::xnor [lindex $m 2] $bq] [cm::xnor [lindex $m 3] $bq]]
        set m [list [cm::xnor $th $loi] [cm::xnor $tl $loi] [cm::xnor $th $loq] [cm::xnor $tl $loq]]
        lassign [lindex $Di $c] di oi
        lassign [lindex $Dq $c] dq oq
    }
    # symbols: step s is in the DAC mixing register in cycle c+2
    set sym {}
    for {set c [expr {4 * $nw}]} {$c + 2 < $ncyc} {incr c} {
        set e [dict get $tr [expr {$c + 2}]]
        set s [expr {$c - 4 * $nw}]
        dict set sym $s [dict create c $c \
            I [expr {[dict get $e h_i] + [dict get $e l_i] - 1}] hI [dict get $e h_i] lI [dict get $e l_i] \
            Q [expr {[dict get $e h_q] + [dict get $e l_q] - 1}] hQ [dict get $e h_q] lQ [dict get $e l_q] \
            pos [dict get $tr $c pos] word [dict get $tr $c word] taf_h [dict get $tr $c taf_h] taf_l [dict get $tr $c taf_l]]
    }
    return [dict create trace $tr sym $sym]
}

# which exchanges of two select lines the pattern can show at all: a pair
# (a, b) is invisible when every slot reads the same bits with a and b exchanged
proc cm::exchange_visible {words} {
    set u [pattern::unpack $words]
    set out {}
    for {set a 0} {$a < 6} {incr a} {
        for {set b [expr {$a + 1}]} {$b < 6} {incr b} {
            set n 0
            for {set w 0} {$w < [llength $words]} {incr w} {
                for {set s 0} {$s < 64} {incr s} {
                    set x [expr {$s & ~((1 << $a) | (1 << $b)) | ((($s >> $a) & 1) << $b) | ((($s >> $b) & 1) << $a)}]
                    foreach h {H L} {
                        if {[lindex [dict get $u $h] [expr {64*$w+$s}]] != [lindex [dict get $u $h] [expr {64*$w+$x}]]} { incr n }
                    }
                }
            }
            lappend out [list $a $b $n]
        }
    }
    return $out
}
