# tests/cases/faults/listed_miss.tcl -- a listed miss (a planted fault named by a row of the
# unmet list) may fail the gate's run in one way only: the faulty copy passed its check
# (tests/faults/run.tcl exit 1). The runner (tools/run_checks.tcl) on crafted lists whose
# listed miss is a fault of tests/cases/faults/selftest.tsv: a patch that no longer applies,
# a command that crashes and a command that fails without the check's verdict (exit 3) must
# fail the gate; a faulty copy that passes its check is the miss (the gate passes).
# Writes build/test/listed_miss/ and build/faults/selftest_miss_*. Prints ok/FAIL per case.
source [file join [file dirname [file normalize [info script]]] .. .. foundation lib.tcl]
set root $::cetaf_root
set work [tl::workdir listed_miss]
interp alias {} expect {} tl::expect
set H "id\twhat\tmeasured\tneeded\treason\tsince\tcheck\treach\tattempts"
proc last {out} { return [lindex [lsearch -all -inline -regexp [split $out \n] {^\d+ passed, \d+ failed$}] end] }
foreach {fault want} {selftest_miss_stale FAIL selftest_miss_crash FAIL selftest_miss_noverdict FAIL selftest_miss_passes miss} {
    set d [file join $work $fault]
    file mkdir $d
    set f [open [file join $d m.list] w]
    puts $f "a\tout=-\ttrue\nm\tout=-\ttclsh tests/faults/run.tcl $fault -list tests/cases/faults/selftest.tsv"
    close $f
    set f [open [file join $d unmet.tsv] w]
    puts $f "$H\nU8\ta listed miss\t2.33\t2.5\tplanted\t2026-12-17\tm\topen\t-"
    close $f
    set rc [catch {exec tclsh [file join $root tools run_checks.tcl] -lists [file join $d m.list] \
        -unmet [file join $d unmet.tsv] -logdir [file join $d log] -jobs 1} out]
    set f [open [file join $d output.txt] w]; puts $f $out; close $f
    if {$want eq "FAIL"} {
        expect "listed miss $fault: fails the gate" {$rc != 0 && [last $out] eq "1 passed, 1 failed"}
        expect "listed miss $fault: said it could not judge" {[string match "*listed miss U8 could not judge (exit 3*" $out]}
    } else {
        expect "listed miss $fault: the miss, the gate passes" {$rc == 0 && [last $out] eq "1 passed, 0 failed" && [string match "*listed miss (U8)*" $out]}
    }
}
tl::done "listed miss"
