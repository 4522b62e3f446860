# tests/cases/rf/r2_catches_frs.tcl ?-name rf16x16? : does spec row R2 (clock-to-out,
# extracted, ss) catch the drawn read-stack fault of the variant? Reads the spec
# report that the fault run (benches/rf/fault_read_stack.tcl, the gate's
# fault-rf-read-stack-<variant> check) wrote for the fault copy:
# build/rf/<name>/fault_read_stack/spec.tsv. Nothing is simulated here.
# Exit 0: R2 FAILs on the fault copy (caught). Exit 1: R2 passes it (not caught:
# on the 16x16 this is the listed miss U8 of spec/unmet.tsv). Exit 2: the report
# is missing or holds no such line (cannot judge: never a miss).
source [file join [file dirname [file normalize [info script]]] .. .. .. tools common.tcl]
set o [param::merge {-name rf16x16} $argv]
set n [dict get $o -name]
set path [file join $::cetaf_root build rf $n fault_read_stack spec.tsv]
if {![file exists $path]} { puts "r2: $path missing: run the fault check first"; exit 2 }
set hit {}
foreach r [spec::read_tsv $path] {
    lassign $r block parameter view corner value unit limit brief st id
    if {$parameter eq "clk_to_out" && $view eq "extracted" && $corner eq "ss"} { set hit $r }
}
if {![llength $hit]} { puts "r2: $path holds no clk_to_out extracted ss line"; exit 2 }
lassign $hit block parameter view corner value unit limit brief st id
if {![string is double -strict $value] || $st ni {PASS FAIL}} { puts "r2: cannot judge the line '[join $hit { | }]'"; exit 2 }
if {$st eq "FAIL"} {
    puts "r2: CAUGHT: $id clk_to_out of the read-stack fault copy of $n, extracted ss = $value $unit (limit $limit): FAIL"
    exit 0
}
puts "r2: NOT caught: $id clk_to_out of the read-stack fault copy of $n, extracted ss = $value $unit (limit $limit): PASS"
exit 1
