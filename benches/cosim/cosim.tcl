# benches/cosim/cosim.tcl -- Release 3 (issue 15): the TAF datapath
# co-simulated, stored patterns to tri-level current, bit for bit.
#
#   tclsh benches/cosim/cosim.tcl ?-variant rf16x16? ?-case default?
#        ?-corners "tt"? ?-ntf {mode bp order 2 A 10}? ?-dbit 0?
#        ?-fault none|flip:<H|L>:<slot>|selswap:<a>:<b>|latchswap? ?-reuse 0|1?
#        ?-slice_view rc|c?
#   FORM=short (default): corners tt, one wrap of the counter (64 steps), the
#     slices extracted with C only (view c: half the CPU time of R+C, within
#     the CI budget);
#   FORM=full: corners tt ss ff, two wraps (128 steps), slices with R and C.
#
# Per corner, two chained ngspice runs:
#   1. benches/cosim/rfread.tcl: the extracted register file written by the
#      bench, read by the digital side, DOUT captured at the datasheet's
#      sampling point -> pattern.hex (the captured bits, nothing else);
#   2. benches/cosim/datapath.tcl: pattern.hex -> pattern register, counter,
#      muxes, LO mixing, modulators, DAC mixing (d_cosim) -> two extracted
#      slices; one sample of each slice's differential current per LO cycle,
#      decided at +-I/2, against the prediction from the stored pattern and
#      the modulator model; the modulators' words against the model.
# Planted faults (each must be caught by the symbol check; exit 0 only then):
#   flip:H:21      TAF_H slot 21 written inverted into the register file (run 1);
#   selswap:a:b    select lines a and b of both 64-to-1 muxes exchanged (RTL);
#   latchswap      the I slice's TAF_H / TAF_L latch inputs exchanged (deck).
# -reuse 1: a fault of the second run takes the fault-free first run of the
# same form and corner (build/cosim/<variant>/<form>/<corner>/rfread) when it
# is there and clean, instead of simulating the register file again.
# Output: build/cosim/<variant>/<form>[_<fault>]/<corner>/{rfread,datapath}/,
# summary.tsv beside them. Exit 0: fault-free run clean, or fault caught.
source [file join [file dirname [file normalize [info script]]] rfread.tcl]
source [file join [file dirname [file normalize [info script]]] datapath.tcl]
namespace eval cm2 {}

proc cm2::main {argv} {
    set form [cs::form]
    set o [cs::opts $argv [dict create -variant rf16x16 -case default -corners "" -ntf {mode bp order 2 A 10} \
        -dbit 0 -fault none -reuse 0 -slice_view ""]]
    set corners [dict get $o -corners]
    if {$corners eq ""} { set corners [expr {$form eq "full" ? "tt ss ff" : "tt"}] }
    set steps [expr {$form eq "full" ? 128 : 64}]
    set view [dict get $o -slice_view]
    if {$view eq ""} { set view [expr {$form eq "full" ? "rc" : "c"}] }
    if {$view ni {rc c}} { error "parameter 'slice_view' = '$view' not allowed (one of: rc, c)" }
    set fault [dict get $o -fault]
    # every parameter is checked before anything is simulated or written
    set words [loader::case_words [dict get $o -case]]
    set nw [llength $words]
    lassign [cs::variant [dict get $o -variant] $nw] org
    foreach c $corners {
        if {$c ni {tt ss ff}} { error "parameter 'corners' = '$corners' not allowed (tt, ss, ff: the corners of the datasheet)" }
    }
    foreach c $corners { cs::rf_timing [dict get $org name] $c }
    set dsmp [dsm::params {*}[dict get $o -ntf]]
    set dbit [dict get $o -dbit]
    if {![string is integer -strict $dbit] || $dbit < 0 || $dbit >= [dict get $dsmp N]} {
        error "parameter 'dbit' = '$dbit' out of range (allowed 0 .. [expr {[dict get $dsmp N]-1}])"
    }
    if {[dict get $o -reuse] ni {0 1}} { error "parameter 'reuse' = '[dict get $o -reuse]' not allowed (one of: 0, 1)" }
    set f1 none; set f2 none
    if {[regexp {^flip:([HL]):([0-9]+)$} $fault -> - slot] && $slot <= 63} { set f1 $fault
    } elseif {[regexp {^selswap:([0-5]):([0-5])$} $fault -> a b] && $a != $b} { set f2 $fault
    } elseif {$fault eq "latchswap"} { set f2 $fault
    } elseif {$fault ne "none"} {
        error "parameter 'fault' = '$fault' not allowed (none, flip:<H|L>:<slot 0..63>, selswap:<a>:<b> with a != b in 0..5, latchswap)"
    }
    set name [dict get $org name]
    set base [file join $::cetaf_root build cosim $name]
    set fname [string map {: _} $fault]
    set top [file join $base [expr {$fault eq "none" ? $form : "${form}_$fname"}]]
    set c0 [cs::cpu]; set w0 [clock milliseconds]
    set rows {}; set verdicts {}
    foreach corner $corners {
        set cdir [file join $top $corner]
        # run 1
        set rdir [file join $cdir rfread]
        set clean [file join $base $form $corner rfread]
        set r1 ""
        if {$f1 eq "none" && [dict get $o -reuse] && $fault ne "none" && [cm2::clean $clean]} {
            puts "cosim $corner: run 1 reused from $clean (fault-free, 0 bit errors)"
            set rdir $clean
            set r1 [cm2::read_results [file join $clean results.tsv]]
            dict set r1 sim_s 0
        } else {
            set ca [cs::cpu]
            set r1 [rr::main [list -variant $name -case [dict get $o -case] -corner $corner -dir $rdir -fault $f1]]
            dict set r1 cpu_s [format %.1f [expr {[cs::cpu] - $ca}]]
        }
        # run 2
        set ca [cs::cpu]
        set r2 [cd::run [dict create dir [file join $cdir datapath] handoff [file join $rdir pattern.hex] \
            corner $corner case [dict get $o -case] nw $nw steps $steps ntf [dict get $o -ntf] \
            dbit [dict get $o -dbit] fault $f2 fault_words [cm2::fault_words $words $fault] view $view]]
        dict set r2 cpu_s [format %.1f [expr {[cs::cpu] - $ca}]]
        set sym_bad [expr {[dict get $r2 mismatch_I] + [dict get $r2 mismatch_Q]}]
        set half_bad [expr {[dict get $r2 half_mismatch_I] + [dict get $r2 half_mismatch_Q]}]
        puts [format "cosim %s %s: slice I: %d symbols compared, %d mismatched (half cells %d compared, %d mismatched); slice Q: %d symbols compared, %d mismatched (half cells %d compared, %d mismatched)" \
            $name $corner [dict get $r2 compared_I] [dict get $r2 mismatch_I] [dict get $r2 half_compared_I] [dict get $r2 half_mismatch_I] \
            [dict get $r2 compared_Q] [dict get $r2 mismatch_Q] [dict get $r2 half_compared_Q] [dict get $r2 half_mismatch_Q]]
        puts [format "cosim %s %s: modulator (%s, bit %d to the slices): %d output words compared with taf/dsm_model.tcl, %d mismatched (codes %s, overflows %d); datapath trace mismatches %d %s" \
            $name $corner [dict get $o -ntf] [dict get $o -dbit] [dict get $r2 dsm_words] [dict get $r2 dsm_mismatch] \
            [dict get $r2 dsm_codes] [dict get $r2 dsm_ovf] [dict get $r2 trace_mismatch] [dict get $r2 first_trace_mismatch]]
        foreach u {I Q} {
            puts [format "cosim %s %s: slice %s: I = %s uA, levels (in I) %s; closest sample to a threshold %s I %s" $name $corner $u \
                [dict get $r2 I_${u}_uA] [dict get $r2 levels_$u] [dict get $r2 margin_$u] [dict get $r2 first_mismatch_$u]]
        }
        puts [format "cosim %s %s: run 1 %.1f s wall (%s s cpu), run 2 %.1f s wall (%s s cpu)" $name $corner \
            [dict get $r1 sim_s] [expr {[dict exists $r1 cpu_s] ? [dict get $r1 cpu_s] : 0}] [dict get $r2 sim_s] [dict get $r2 cpu_s]]
        switch -glob $fault {
            none {
                set ok [expr {[dict get $r1 bit_errors] == 0 && $sym_bad == 0 && $half_bad == 0 \
                    && [dict get $r2 dsm_mismatch] == 0 && [dict get $r2 trace_mismatch] == 0 && [dict get $r2 dsm_ovf] == 0}]
                lappend verdicts [expr {$ok ? "pass" : "FAIL"}]
            }
            default {
                # caught: mismatches, and exactly at the steps (tri-level and
                # half cells) where the fault model says the fault shows. The
                # tri-level symbol is symmetric in the two halves: for
                # latchswap the fault model predicts no tri-level mismatch,
                # and only the half-cell comparison can see the exchange.
                set same 1
                foreach u {I Q} {
                    foreach k {bad fault badh faulth} { set sig($k) [dict get $r2 ${k}_steps_$u] }
                    puts "cosim $name $corner: slice $u mismatched steps {$sig(bad)}, fault model {$sig(fault)}; half cells {$sig(badh)}, fault model {$sig(faulth)}"
                    if {$sig(bad) ne $sig(fault) || $sig(badh) ne $sig(faulth)} { set same 0 }
                }
                set ok [expr {$sym_bad + $half_bad > 0 && $same}]
                lappend verdicts [expr {$ok ? "caught (tri-level symbols $sym_bad, half cells $half_bad mismatched, at the steps the fault model predicts)" : \
                    ($sym_bad + $half_bad > 0 ? "NOT caught as predicted (mismatches at other steps than the fault model's)" : "NOT caught")}]
            }
        }
        set row [dict create corner $corner fault $fault form $form steps $steps slice_view $view \
            rf_period_ns [dict get $r1 period_ns] rf_sample_ns [dict get $r1 sample_ns] rf_co_run_ns [dict get $r1 co_run_ns] \
            rf_bits [dict get $r1 bits_compared] rf_bit_errors [dict get $r1 bit_errors] rf_margin_pct [dict get $r1 margin_pct] \
            rf_sim_s [dict get $r1 sim_s] rf_cpu_s [expr {[dict exists $r1 cpu_s] ? [dict get $r1 cpu_s] : 0}]]
        foreach k {compared_I mismatch_I half_compared_I half_mismatch_I compared_Q mismatch_Q half_compared_Q half_mismatch_Q \
                   I_I_uA I_Q_uA margin_I margin_Q levels_I levels_Q dsm_words dsm_mismatch dsm_codes dsm_ovf trace_mismatch sim_s cpu_s} {
            dict set row dp_$k [dict get $r2 $k]
        }
        dict set row verdict [lindex $verdicts end]
        lappend rows $row
    }
    set cpu [expr {[cs::cpu] - $c0}]
    set wall [expr {([clock milliseconds] - $w0) / 1000.0}]
    foreach r $rows { dict set r cpu_total_s [format %.1f $cpu]; dict set r wall_total_s [format %.1f $wall]; lappend rr $r }
    cs::write_tsv [file join $top summary.tsv] [dict keys [lindex $rr 0]] [lmap r $rr { dict values $r }]
    puts [format "cosim %s FORM=%s fault %s: %s; %.1f s cpu (ngspice, Verilator and Tcl), %.1f s wall; %s" \
        $name $form $fault [join $verdicts ", "] $cpu $wall [file join $top summary.tsv]]
    foreach v $verdicts { if {![string match pass* $v] && ![string match caught* $v]} { return 1 } }
    return 0
}

# the pattern words the faulty datapath plays, for the fault's signature:
# flip:<H|L>:<slot> inverts that slot of word 0; selswap:a:b reads slot s
# from the slot whose index has bits a and b exchanged; otherwise the stored words
proc cm2::fault_words {words fault} {
    if {[regexp {^flip:([HL]):([0-9]+)$} $fault -> half slot]} {
        set v [expr {"0x[lindex $words 0]" ^ (1 << (($half eq "H" ? 64 : 0) + $slot))}]
        return [lreplace $words 0 0 [format %032llx $v]]
    }
    if {[regexp {^selswap:([0-5]):([0-5])$} $fault -> a b]} {
        set out {}
        foreach w $words {
            set v [expr {"0x$w"}]; set n 0
            for {set s 0} {$s < 64} {incr s} {
                set x [expr {($s & ~((1 << $a) | (1 << $b))) | ((($s >> $a) & 1) << $b) | ((($s >> $b) & 1) << $a)}]
                foreach off {0 64} { set n [expr {$n | ((($v >> ($off + $x)) & 1) << ($off + $s))}] }
            }
            lappend out [format %032llx $n]
        }
        return $out
    }
    return $words
}

proc cm2::read_results {path} {
    set f [open $path]; set l [split [string trim [read $f]] \n]; close $f
    set d {}
    foreach k [split [lindex $l 0] \t] v [split [lindex $l 1] \t] { dict set d $k $v }
    return $d
}

# a fault-free first run that can be reused
proc cm2::clean {dir} {
    if {![file exists [file join $dir results.tsv]] || ![file exists [file join $dir pattern.hex]]} { return 0 }
    set r [cm2::read_results [file join $dir results.tsv]]
    return [expr {[dict get $r fault] eq "none" && [dict get $r bit_errors] == 0 && [dict get $r pattern_slots_differ] == 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cm2::main $::argv} rc]} {
        puts stderr "cosim: ERROR $rc"
        if {![string match "parameter *" $rc] && ![string match "unknown option*" $rc]} { puts stderr $::errorInfo }
        exit 2
    }
    exit $rc
}
