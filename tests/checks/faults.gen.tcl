# tests/checks/faults.gen.tcl -- the planted faults as check lines (tools/run_checks.tcl):
#   fault-<name>          every row of tests/faults/faults.tsv, run by tests/faults/run.tcl
#                         in its own copy build/faults/<name>/ (caught by the intended check)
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
set f [open [file join $root tests faults faults.tsv]]; set lines [split [read $f] \n]; close $f
set hdr {}
foreach line $lines {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set c [split $line \t]
    if {$hdr eq ""} { set hdr $c; continue }
    if {[llength $c] != [llength $hdr]} { error "tests/faults/faults.tsv: row '[lindex $c 0]' has [llength $c] cells, want [llength $hdr]" }
    foreach k $hdr v $c { set R($k) $v }
    puts "fault-$R(name)\tout=build/faults/$R(name) est=$R(est) release=$R(release)\ttclsh tests/faults/run.tcl $R(name)"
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
puts "faults-list-garbled\tout=-\ttests/foundation/expect_fail.sh '7 cells, want 8' tclsh tests/faults/run.tcl selftest_caught -list tests/cases/faults/garbled.tsv"
puts "faults-list-missing\tout=-\ttests/foundation/expect_fail.sh 'fault list tests/cases/faults/absent.tsv missing' tclsh tests/faults/run.tcl selftest_caught -list tests/cases/faults/absent.tsv"
puts "faults-readme\tout=-\ttclsh tests/faults/table.tcl -check README.md"
puts "faults-every-variant\tout=-\ttclsh tests/faults/variants_check.tcl"
puts "faults-every-variant-missing\tout=build/faults/variants_missing.tsv*\tmkdir -p build/faults && grep -v '^rf_rbl_open_rf8x32\[\[:space:\]\]' tests/faults/faults.tsv > build/faults/variants_missing.tsv && tests/foundation/expect_fail.sh 'rf_rbl_open_rf8x32 missing' tclsh tests/faults/variants_check.tcl -list build/faults/variants_missing.tsv"
puts "faults-readme-stale\tout=-\ttests/foundation/expect_fail.sh 'differs from tests/faults/faults.tsv' tclsh tests/faults/table.tcl -check tests/cases/faults/readme_stale.md"
puts "faults-readme-nomarkers\tout=-\ttests/foundation/expect_fail.sh 'the markers of the faults table are missing' tclsh tests/faults/table.tcl -check tests/cases/faults/readme_nomarkers.md"
