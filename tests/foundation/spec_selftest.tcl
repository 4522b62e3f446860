# spec_selftest.tcl -- the spec report must PASS good figures, FAIL bad ones
# (each way a row can fail), FAIL missing ones, and exit non-zero on a FAIL.
# It also checks the real table: all eight brief rows present, each with the
# brief's figure beside ours.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set root $::cetaf_root
set cases [file join $root tests cases spec]
set out [tl::workdir spec_selftest]
interp alias {} expect {} tl::expect
proc run {meas} {
    global root cases out
    set rc [catch {exec tclsh [file join $root tools spec_report.tcl] \
        -spec [file join $cases mini_spec.tsv] -meas [file join $cases $meas] \
        -out [file join $out $meas.tsv]} txt]
    set st {}
    set f [open [file join $out $meas.tsv]]; gets $f
    while {[gets $f l] >= 0} {
        lassign [split $l \t] b p v c val u lim br s
        dict set st "$p/$v/$c" $s
    }
    close $f
    return [list $rc $st]
}
lassign [run pass] rc st
expect "all-good figures exit 0" {$rc == 0}
expect "all-good: no FAIL" {"FAIL" ni [dict values $st]}
expect "reported row shows REPORT" {[dict get $st area/extracted/-] eq "REPORT"}
lassign [run fail] rc st
expect "bad figures exit non-zero" {$rc != 0}
expect "<= row over the limit (worst of two samples) FAILs" {[dict get $st sigma/schematic/tt] eq "FAIL"}
expect ">= row under the limit FAILs" {[dict get $st snm/schematic/ss] eq "FAIL"}
expect "supply not at the corner's VDD FAILs" {[dict get $st supply/schematic/ss] eq "FAIL"}
expect "== row with errors FAILs" {[dict get $st errors/schematic/tt] eq "FAIL"}
expect "good rows still PASS beside bad ones" {[dict get $st sigma/extracted/ss] eq "PASS"}
lassign [run missing] rc st
expect "missing figures exit non-zero" {$rc != 0}
expect "missing view/corner FAILs" {[dict get $st sigma/extracted/ss] eq "FAIL"}
expect "missing reported row FAILs" {[dict get $st area/extracted/-] eq "FAIL"}

# the real table
set rows [spec::read_spec [file join $root spec spec.tsv] [spec::read_corners]]
set brief {supply current_mismatch_sigma delay_mismatch_sigma clk_to_out write_margin hold_snm leakage_per_bit area_per_bit}
foreach p $brief {
    set hit [lsearch -all -inline -index 1 [lmap r $rows {list [dict get $r brief] [dict get $r parameter]}] $p]
    expect "brief row '$p' is in the table" {[llength $hit] > 0}
    foreach h $hit { expect "brief row '$p' prints the brief's figure" {[lindex $h 0] ne "-"} }
}
foreach r $rows {
    if {[dict get $r parameter] in {clk_to_out}} {
        expect "clock-to-out is required at ss" {"ss" in [dict get $r corners_req]}
    }
    if {[dict get $r parameter] in {current_mismatch_sigma delay_mismatch_sigma hold_snm write_margin clk_to_out}} {
        foreach c {tt ss ff} {
            expect "[dict get $r id] [dict get $r parameter] required at $c" {$c in [dict get $r corners_req]}
        }
        foreach v {schematic extracted} {
            expect "[dict get $r id] [dict get $r parameter] required in view $v" {$v in [dict get $r views]}
        }
    }
}
# a broken table is refused
set bad [file join $out bad_spec.tsv]
set f [open $bad w]; puts $f "X1\tblk\tp\tb\t<=\tabc\t%\ttt\tschematic\tconfirmed"; close $f
expect "a non-numeric limit is refused" {[catch {spec::read_spec $bad [spec::read_corners]}]}
set f [open $bad w]; puts $f "X1\tblk\tp\tb\t<=\t1\t%\tzz\tschematic\tconfirmed"; close $f
expect "an unknown corner is refused" {[catch {spec::read_spec $bad [spec::read_corners]}]}
tl::done "spec self-test"
