# tests/checks/faults.gen.tcl -- the planted faults as check lines (tools/run_checks.tcl):
#   fault-<name>          every row of tests/faults/faults.tsv, run by tests/faults/run.tcl
#                         in its own copy build/faults/<name>/ (caught by the intended check),
#                         after the checks of its 'after' column and, for a row that judges a
#                         prepared faulty run (patch prep:<run>), after faultprep-<run>
#   faultprep-<run>       every faulty run of tests/faults/preps.tsv, made once in
#                         build/faults/prep_<run>/ (tests/faults/run.tcl -prep <run>)
#   faults-selftest-*     the runner's self-tests (tests/cases/faults/selftest.tsv): each must
#                         be reported as NOT caught for its reason, selftest_caught as caught
#   faults-list-*         a garbled and a missing fault list: the runner refuses them
#   faults-readme         the README's table of planted faults equals faults.tsv
#   faults-every-variant  faults.tsv holds the fixed list of register-file faults for every
#                         variant of spec/variants.tsv (tests/faults/variants_check.tcl); a
#                         copy of the list without one variant's row must fail, naming it
# Every row runs in every gate: nothing is chosen by commit, count or position.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
proc rows {path} {
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set hdr {}; set R {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set c [split $line \t]
        if {$hdr eq ""} { set hdr $c; continue }
        if {[llength $c] != [llength $hdr]} { error "$path: row '[lindex $c 0]' has [llength $c] cells, want [llength $hdr]" }
        set r {}
        foreach k $hdr v $c { dict set r $k $v }
        lappend R $r
    }
    return $R
}
proc after {r} {
    set a [expr {[dict get $r after] eq "-" ? {} : [split [dict get $r after] ,]}]
    if {[regexp {^prep:(.+)$} [dict get $r patch] -> pn]} { lappend a faultprep-$pn }
    return [expr {[llength $a] ? " after=[join $a ,]" : ""}]
}
foreach r [rows [file join $root tests faults preps.tsv]] {
    dict with r {}
    puts "faultprep-$name\tout=build/faults/prep_$name est=$est release=2[after $r]\ttclsh tests/faults/run.tcl -prep $name"
}
foreach r [rows [file join $root tests faults faults.tsv]] {
    dict with r {}
    puts "fault-$name\tout=build/faults/$name est=$est release=$release[after $r]\ttclsh tests/faults/run.tcl $name"
}
set L "-list tests/cases/faults/selftest.tsv"
foreach {n why} {
    selftest_stale          {NOT caught: the patch does not apply}
    selftest_nochange       {NOT caught: the patched copy equals the tree}
    selftest_noheader       {does not say on its first line that it is a deliberate test bug}
    selftest_missing        {NOT caught: patch tests/cases/faults/absent.patch missing}
    selftest_crash          {NOT caught: the command failed, but without the verdict}
    selftest_other          {NOT caught: the command failed, but without the verdict}
    selftest_passes         {NOT caught: the command passed}
    selftest_verdict_passes {NOT caught: the command passed}
} {
    puts "faults-$n\tout=build/faults/$n\ttests/foundation/expect_fail.sh '$why' tclsh tests/faults/run.tcl $n $L"
}
puts "faults-selftest_caught\tout=build/faults/selftest_caught\ttclsh tests/faults/run.tcl selftest_caught $L"
# prepared runs: one that completes and a row caught on a copy of it; the same row against a
# list naming another patch for it, a run that does not complete, a run never made
set P "-preps tests/cases/faults/selftest_preps.tsv"
puts "faults-selftest_prep\tout=build/faults/prep_selftest_prep\ttclsh tests/faults/run.tcl -prep selftest_prep $P"
puts "faults-selftest_prep_caught\tout=build/faults/selftest_prep_caught after=faults-selftest_prep\ttclsh tests/faults/run.tcl selftest_prep_caught $L $P"
puts "faults-selftest_prep_other\tout=build/faults/selftest_prep_other after=faults-selftest_prep\ttests/foundation/expect_fail.sh 'NOT caught: the prepared run selftest_prep in build/faults/prep_selftest_prep was made with another patch' tclsh tests/faults/run.tcl selftest_prep_other $L -preps tests/cases/faults/selftest_preps_other.tsv"
puts "faults-selftest_prep_fails\tout=build/faults/prep_selftest_prep_fails\ttests/foundation/expect_fail.sh 'FAIL: the faulty run did not complete' tclsh tests/faults/run.tcl -prep selftest_prep_fails $P"
puts "faults-selftest_prep_notrun\tout=build/faults/selftest_prep_notrun\ttests/foundation/expect_fail.sh 'NOT caught: the prepared faulty run selftest_notrun is not there' tclsh tests/faults/run.tcl selftest_prep_notrun $L $P"
puts "faults-list-garbled\tout=-\ttests/foundation/expect_fail.sh '8 cells, want 9' tclsh tests/faults/run.tcl selftest_caught -list tests/cases/faults/garbled.tsv"
puts "faults-list-missing\tout=-\ttests/foundation/expect_fail.sh 'fault list tests/cases/faults/absent.tsv missing' tclsh tests/faults/run.tcl selftest_caught -list tests/cases/faults/absent.tsv"
# a listed miss may only be a faulty copy that passes its check: the runner on crafted lists
# (tests/cases/faults/listed_miss.tcl) fails the gate for a stale patch, a crash and a failure
# without the verdict
puts "faults-listed-miss\tout=build/test/listed_miss,build/faults/selftest_miss_*\ttclsh tests/cases/faults/listed_miss.tcl"
puts "faults-readme\tout=-\ttclsh tests/faults/table.tcl -check README.md"
puts "faults-every-variant\tout=-\ttclsh tests/faults/variants_check.tcl"
puts "faults-every-variant-missing\tout=build/faults/variants_missing.tsv*\tmkdir -p build/faults && grep -v '^rf_rbl_open_rf8x32\[\[:space:\]\]' tests/faults/faults.tsv > build/faults/variants_missing.tsv && tests/foundation/expect_fail.sh 'rf_rbl_open_rf8x32 missing' tclsh tests/faults/variants_check.tcl -list build/faults/variants_missing.tsv"
puts "faults-readme-stale\tout=-\ttests/foundation/expect_fail.sh 'differs from tests/faults/faults.tsv' tclsh tests/faults/table.tcl -check tests/cases/faults/readme_stale.md"
puts "faults-readme-nomarkers\tout=-\ttests/foundation/expect_fail.sh 'the markers of the faults table are missing' tclsh tests/faults/table.tcl -check tests/cases/faults/readme_nomarkers.md"
