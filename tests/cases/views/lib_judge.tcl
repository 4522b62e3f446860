# tests/cases/views/lib_judge.tcl -- the judgement of benches/rf/lib_check.tcl
# alone (lk::check_record): a measurement record the check wrote against a
# Liberty file, no simulation. The gate gives it a damaged copy of a view
# (tests/cases/views/damage.tcl -what cell_rise|constraint) and the record of
# its own measuring line; the judgement must fail with its verdict.
#
#   tclsh tests/cases/views/lib_judge.tcl -record FILE -lib FILE
source [file join [file dirname [file normalize [info script]]] .. .. .. benches rf lib_check.tcl]

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        set o [param::merge [dict create -record "" -lib ""] $::argv]
        foreach k {-record -lib} { if {[dict get $o $k] eq ""} { error "option '$k' is required" } }
        lk::check_record [dict get $o -record] [dict get $o -lib]
    } err]} { puts stderr "lib_check: $err"; exit 1 }
}
