# benches/cosim/cosim.tcl -- Release 3: the TAF datapath
# co-simulated, stored patterns to tri-level current, bit for bit.
#
#   tclsh benches/cosim/cosim.tcl ?-variant rf16x16? ?-case default?
#        ?-corners "tt"? ?-ntf {mode bp order 2 A 10}? ?-dbit 0?
#        ?-slice_view rc|c? ?-steps N? ?-rfread_from "folder ..."?
#   FORM=short (default): corners tt, one wrap of the counter (64 steps), the
#     slices extracted with C only (view c: half the CPU time of R+C, within
#     the CI budget);
#   FORM=full: corners tt ss ff, two wraps (128 steps), slices with R and C.
#   -steps N: run 2 plays N steps (1 .. the form's count) instead of the
#     form's; a shorter run writes build/cosim/<variant>/<form>_steps<N>/, never
#     the form's folder (a planted fault's run stops once the fault must have
#     shown: tests/cases/cosim/signature.tcl -needed).
#   -rfread_from: folders of earlier runs 1 (read only, e.g. the gate's
#     build/cosim/rf16x16/short/tt/rfread) whose simulation run 1 takes when
#     its key is equal (benches/cosim/rfread.tcl -reuse_from; said in the
#     output and in summary.tsv, rf_sim_from); otherwise run 1 simulates.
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
# A failed run 1 (bit errors) still hands its captured words to run 2, so that
# both checks report; the verdict fails on either. Every mismatch is printed
# with where it is: run 1's bit errors (word:bit), each slice's mismatched
# steps (tri-level symbol; half cells as step:h|l), the trace's mismatched
# cycle:field (tests/cases/cosim/signature.tcl reads these lists from the
# results files).
# Output: build/cosim/<variant>/<form>/<corner>/{rfread,datapath}/ (results.tsv
# of each run), summary.tsv beside the corners (one row per corner, with the
# case, NTF and data bit of the run). Exit 0: every check clean; 1: a check
# failed; 2: a bad parameter or a run that did not complete.
source [file join [file dirname [file normalize [info script]]] rfread.tcl]
source [file join [file dirname [file normalize [info script]]] datapath.tcl]
namespace eval cm2 {}

proc cm2::main {argv} {
    set form [cs::form]
    set o [cs::opts $argv [dict create -variant rf16x16 -case default -corners "" -ntf {mode bp order 2 A 10} \
        -dbit 0 -slice_view "" -steps "" -rfread_from {}]]
    set corners [dict get $o -corners]
    if {$corners eq ""} { set corners [expr {$form eq "full" ? "tt ss ff" : "tt"}] }
    set fsteps [expr {$form eq "full" ? 128 : 64}]
    set steps [dict get $o -steps]
    if {$steps eq ""} { set steps $fsteps }
    if {![regexp {^[1-9][0-9]*$} $steps] || $steps > $fsteps} {
        error "parameter 'steps' = '$steps' out of range (allowed 1 .. $fsteps, FORM=$form)"
    }
    if {[catch {llength [dict get $o -rfread_from]}]} {
        error "parameter 'rfread_from' = '[dict get $o -rfread_from]' not allowed (a list of folders of earlier runs 1)"
    }
    set view [dict get $o -slice_view]
    if {$view eq ""} { set view [expr {$form eq "full" ? "rc" : "c"}] }
    if {$view ni {rc c}} { error "parameter 'slice_view' = '$view' not allowed (one of: rc, c)" }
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
    set name [dict get $org name]
    set base [file join $::cetaf_root build cosim $name]
    set top [file join $base [expr {$steps == $fsteps ? $form : "${form}_steps$steps"}]]
    # a run that does not complete leaves no summary of an earlier run behind
    file delete -force [file join $top summary.tsv]
    set c0 [cs::cpu]; set w0 [clock milliseconds]
    set rows {}; set verdicts {}
    foreach corner $corners {
        set cdir [file join $top $corner]
        # run 1
        set rdir [file join $cdir rfread]
        set ca [cs::cpu]
        set r1 [rr::main [list -variant $name -case [dict get $o -case] -corner $corner -dir $rdir -reuse_from [dict get $o -rfread_from]]]
        dict set r1 cpu_s [format %.1f [expr {[cs::cpu] - $ca}]]
        # run 2
        set ca [cs::cpu]
        set r2 [cd::run [dict create dir [file join $cdir datapath] handoff [file join $rdir pattern.hex] \
            corner $corner case [dict get $o -case] nw $nw steps $steps ntf [dict get $o -ntf] \
            dbit [dict get $o -dbit] view $view]]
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
        puts [format "cosim %s %s: run 1 %.1f s wall (%s s cpu; %s), run 2 %.1f s wall (%s s cpu; %d steps)" $name $corner \
            [dict get $r1 sim_s] [dict get $r1 cpu_s] [expr {[dict get $r1 sim_from] eq "simulated" ? "simulated" : "simulation reused from [dict get $r1 sim_from]"}] \
            [dict get $r2 sim_s] [dict get $r2 cpu_s] $steps]
        # where the mismatches are (empty lists in a clean run)
        puts "cosim $name $corner: run 1 bit errors at word:bit {[dict get $r1 bit_errors_at]}"
        foreach u {I Q} {
            puts "cosim $name $corner: slice $u mismatched steps {[dict get $r2 bad_steps_$u]}; half cells (step:h|l) {[dict get $r2 bad_half_$u]}"
        }
        puts "cosim $name $corner: trace mismatches at cycle:field {[dict get $r2 trace_bad]}"
        set why {}
        if {[dict get $r1 bit_errors]} { lappend why "run 1: [dict get $r1 bit_errors] bit errors" }
        if {$sym_bad} { lappend why "$sym_bad tri-level symbols mismatched" }
        if {$half_bad} { lappend why "$half_bad half cells mismatched" }
        if {[dict get $r2 dsm_mismatch]} { lappend why "[dict get $r2 dsm_mismatch] modulator words mismatched" }
        if {[dict get $r2 trace_mismatch]} { lappend why "[dict get $r2 trace_mismatch] trace mismatches" }
        if {[dict get $r2 dsm_ovf]} { lappend why "[dict get $r2 dsm_ovf] modulator overflows" }
        lappend verdicts [expr {[llength $why] ? "FAIL $corner ([join $why {, }])" : "pass $corner"}]
        set row [dict create corner $corner variant $name case [dict get $o -case] ntf [dict get $o -ntf] dbit [dict get $o -dbit] \
            form $form steps $steps slice_view $view \
            rf_period_ns [dict get $r1 period_ns] rf_sample_ns [dict get $r1 sample_ns] rf_co_run_ns [dict get $r1 co_run_ns] \
            rf_bits [dict get $r1 bits_compared] rf_bit_errors [dict get $r1 bit_errors] rf_margin_pct [dict get $r1 margin_pct] \
            rf_sim_s [dict get $r1 sim_s] rf_cpu_s [dict get $r1 cpu_s] rf_sim_from [dict get $r1 sim_from]]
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
    puts [format "cosim %s FORM=%s: %s; %.1f s cpu (ngspice, Verilator and Tcl), %.1f s wall; %s" \
        $name $form [join $verdicts ", "] $cpu $wall [file join $top summary.tsv]]
    foreach v $verdicts { if {![string match pass* $v]} { return 1 } }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cm2::main $::argv} rc]} {
        puts stderr "cosim: ERROR $rc"
        if {![string match "parameter *" $rc] && ![string match "unknown option*" $rc]} { puts stderr $::errorInfo }
        exit 2
    }
    exit $rc
}
