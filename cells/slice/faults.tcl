# cells/slice/faults.tcl -- planted faults of issue 6 for the slice.
#   tclsh cells/slice/faults.tcl FAULT
# The generator makes a copy with the fault (parameter fault=FAULT) in
# build/slice/fault_FAULT/; the check the fault is meant for is run on it and
# must catch it, with the expected signature. Exit 0 (and "caught by ...") only
# then. The sources are never edited.
#
#   short_l   one H current-source unit drawn shorter  -> current-mismatch spec row S2 FAIL
#   no_guard  guard ring left out                       -> layout rule check (ring)
#   no_dummy  first dummy of the current-source row out -> layout rule check (dummy)
#   lvs_size  switch msp_H 25 % narrower, layout only   -> netgen property error
#   lvs_short OUTP_H and OUTN_H shorted in the layout   -> netgen mismatch
#   cut_space two via1 cuts 0.1 um apart                -> kit KLayout deck (V1.b)
# For the layout faults the other sign-off steps are run too and reported, so
# that it is visible which checks see the fault (only the intended one counts).
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tools common.tcl]

proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    return [list $rc $out]
}

proc flowstep {step dir fault} {
    return [run tclsh [file join $::here flow.tcl] $step -dir $dir -params [list fault $fault] -strict 0]
}

proc caught {fault by detail} {
    puts "fault-slice $fault: CAUGHT by $by"
    puts "  $detail"
    exit 0
}
proc missed {fault msg} {
    puts "fault-slice $fault: NOT caught by the intended check: $msg"
    exit 1
}

set fault [lindex $argv 0]
set faults {short_l no_guard no_dummy lvs_size lvs_short cut_space}
if {$fault ni $faults} {
    puts "faults.tcl: fault '$fault' not allowed (one of: [join $faults {, }])"
    exit 2
}
set dir [file join $::cetaf_root build slice fault_$fault]
file delete -force $dir
file mkdir $dir

lassign [flowstep netlist $dir $fault] rc out
if {$rc} { missed $fault "generator failed: $out" }

if {$fault eq "short_l"} {
    # the mismatch bench (short form, tt) on the faulted schematic, then the spec report
    set meas [file join $dir meas]
    lassign [run tclsh [file join $::cetaf_root benches slice mismatch.tcl] -netlist [file join $dir slice.spice] \
        -meas $meas -corners tt -tag .fault] rc out
    puts $out
    if {$rc} { missed $fault "mismatch bench did not run: $out" }
    lassign [run tclsh [file join $::cetaf_root tools spec_report.tcl] -blocks slice -meas $meas \
        -out [file join $dir report.tsv]] rc out
    foreach line [split $out \n] {
        if {[regexp {^S2\s.*\sschematic\s+tt\s+(\S+)\s.*\s(PASS|FAIL)$} $line -> v st]} {
            if {$st eq "FAIL" && $v ne "missing"} {
                caught $fault "current-mismatch spec row S2 (schematic, tt)" "S2 current_mismatch_sigma = $v % > 1.0 %: $line"
            }
            missed $fault "S2 at tt is $st ($v)"
        }
    }
    missed $fault "no S2 tt row in the spec report"
}

lassign [flowstep layout $dir $fault] rc out
puts $out
if {$rc} { missed $fault "layout generation failed" }
set res {}
foreach step {rulecheck lvs drc} {
    if {$step eq "drc" && $fault ni {cut_space}} continue  ;# the slow deck only where it is the intended check
    lassign [flowstep $step $dir $fault] rc out
    dict set res $step [list $rc $out]
    puts "  $step: [expr {$rc ? "FAIL" : "pass"}]: [lindex [split $out \n] 0]"
}
proc res {step} { return [dict get $::res $step] }
switch -- $fault {
    no_guard {
        lassign [res rulecheck] rc out
        if {$rc && [regexp -line {RULECHECK FAIL ring:.*$} $out m]} { caught $fault "the layout rule check (guard ring)" $m }
        missed $fault "rule check: $out"
    }
    no_dummy {
        lassign [res rulecheck] rc out
        if {$rc && [regexp -line {RULECHECK FAIL dummy:.*$} $out m]} { caught $fault "the layout rule check (dummy)" $m }
        missed $fault "rule check: $out"
    }
    lvs_size {
        lassign [res lvs] rc out
        if {$rc && [regexp {property errors} $out]} { caught $fault "netgen LVS property error" [lindex [split $out \n] 0] }
        missed $fault "LVS: $out"
    }
    lvs_short {
        lassign [res lvs] rc out
        if {$rc && [regexp {do not match} $out]} { caught $fault "netgen LVS (netlists do not match)" [lindex [split $out \n] 0] }
        missed $fault "LVS: $out"
    }
    cut_space {
        lassign [res drc] rc out
        if {$rc && [regexp {V1\.b} $out]} { caught $fault "the kit's KLayout DRC deck (V1.b via1 spacing)" [lindex [split $out \n] 0] }
        missed $fault "DRC: $out"
    }
}
