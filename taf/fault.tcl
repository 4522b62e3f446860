# fault.tcl -- planted-fault checks of issue 7. Each fault is applied through
# a parameter into a copy under build/taf/fault/, never by editing sources;
# the check passes only if the normal checks FAIL on it, with the expected
# evidence in their output.
#
# tclsh taf/fault.tcl flipbit | wrong_a | wrong_a_notch | nolib | badparam
#   flipbit       one bit of TAF_H (slot 21, case default) flipped by the
#                 generator's fault parameter: taf/patterns.tcl (file
#                 properties and regeneration) and the RTL mux test must fail.
#   wrong_a       the RTL gets A+1 (one LSB of a): the bit-exact comparison
#                 must fail in every mode that uses a, and only there.
#   wrong_a_notch the RTL gets A+6: the spectrum check (notch position against
#                 eq. (1)) must fail too, not only the bit-exact one.
#   nolib         d_cosim given a missing library: the run must fail loudly.
#   badparam      bad generator parameters: a clear error naming the parameter
#                 and its range, and no file written.
set here [file dirname [file normalize [info script]]]
source [file join $here dsm_model.tcl]
source [file join $here patterns.tcl]
set root $::cetaf_root

# run a check script expecting failure; returns its output
proc expect_fail {what args} {
    set rc [catch {exec tclsh {*}$args 2>@1} out]
    puts "---- $what: tclsh [join $args { }]"
    puts [string trimright $out]
    if {!$rc} { puts "FAULT NOT CAUGHT: $what passed"; exit 1 }
    return $out
}
proc need {out re what} {
    if {![regexp -line -- $re $out]} { puts "FAULT CHECK: expected evidence missing ($what): /$re/"; exit 1 }
    puts "caught: $what"
}

set fault [lindex $argv 0]
set out [file join $root build taf fault $fault]
file delete -force $out
file mkdir $out
switch -- $fault {
    flipbit {
        set o [expect_fail "pattern check" [file join $here patterns.tcl] -case default -fault flip:H:21 -dir $out -out $out/res]
        need $o {tap 2, H: bits 11100100} "file properties (tap 2 of TAF_H is not a run from the tap start)"
        need $o {tri word 0: file .* generator} "regeneration differs"
        set o [expect_fail "RTL mux readback" [file join $here lomod_check.tcl] -case default -dir $out -out $out/lomod]
        need $o {default +tri .*FAIL cycle 21 } "RTL stream differs at slot 21"
    }
    wrong_a {
        set o [expect_fail "dsm check" [file join $here dsm_check.tcl] -fault rtl_a:+1 -out $out]
        foreach m {bp1 bp2 dblp1 dbhp1} { need $o "^ +$m +bit-exact .* FAIL" "bit-exact mismatch in $m" }
        foreach m {lp1 lp2 lp3 hp1 hp2 hp3} { need $o "^ +$m +bit-exact .* pass" "$m (no a) unaffected" }
    }
    wrong_a_notch {
        set o [expect_fail "dsm check" [file join $here dsm_check.tcl] -fault rtl_a:+6 -out $out]
        foreach m {bp1 bp2 dblp1 dbhp1} { need $o "^ +$m +NTF vs eq.*FAIL" "spectrum of $m off eq. (1)" }
    }
    nolib {
        set o [expect_fail "cosim without library" [file join $here cosim.tcl] -top taf_counter -fault nolib -out $out]
        need $o {d_cosim failed to load} "loud failure"
    }
    badparam {
        foreach {cmd re} {
            {pattern::make cutoff 0.3}        {parameter 'cutoff' = '0.3' gives a tap <= 0.*allowed cutoff < 0.1429}
            {pattern::make taps 65}           {parameter 'taps' = '65' out of range \(allowed 2 .. 64\)}
            {pattern::make taps 12 cutoff 0.05} {parameter 'taps' = '12' must divide words\*64}
            {pattern::make window kaiser}     {parameter 'window' = 'kaiser' not allowed}
            {pattern::make words 0}           {parameter 'words' = '0' out of range \(allowed 1 .. 16\)}
            {dsm::params A 40}                {parameter 'A' = '40' out of range \(allowed -32 .. 32\)}
            {dsm::params mode bp order 3}     {parameter 'order' = '3' out of range \(allowed 1 .. 2\)}
            {dsm::params K 13}                {parameter 'K' = '13' out of range \(allowed 1 .. P-1 = 12\)}
            {dsm::params mode xx}             {parameter 'mode' = 'xx' not allowed}
            {pats::write $out {default} flip:Q:1} {parameter 'fault' = 'flip:Q:1' not allowed}
        } {
            if {![catch $cmd msg]} { puts "FAULT NOT CAUGHT: '$cmd' was accepted"; exit 1 }
            if {![regexp -- $re $msg]} { puts "FAULT CHECK: '$cmd' gave '$msg', want /$re/"; exit 1 }
            puts "caught: $cmd -> $msg"
        }
        set left [glob -nocomplain -directory $out *]
        if {[llength $left]} { puts "FAULT CHECK: files left behind by a refused write: $left"; exit 1 }
        puts "caught: no file written by the refused write"
    }
    default { puts "fault.tcl: unknown fault '$fault' (flipbit, wrong_a, wrong_a_notch, nolib, badparam)"; exit 2 }
}
puts "fault $fault: caught"
exit 0
