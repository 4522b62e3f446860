# tests/checks/views.gen.tcl -- the gate's checks of the macro views of every register-file variant of spec/variants.tsv, printed as
# check lines (tools/run_checks.tcl). For a variant whose three Liberty files
# and Verilog model are committed (views/<name>/):
#   views-<name>-sta       OpenSTA reads each Liberty without a warning, arcs and checks reported
#   views-<name>-specify   every number of the model's specify block and core delays = the Liberty's
#   views-<name>-model     the model (Icarus and Verilator) against the extracted pattern runs of the
#                          gate (tt ss ff), DOUT of every read bit for bit
#   views-<name>-lib-<c>   the CI re-measure of CLK->DOUT at corner c: the gate's own extracted pattern
#                          transient gives the worst rising and falling DOUT edge at the bench's CLK
#                          edge and load (grid points of the tables): within 5 % of the Liberty
#   views-<name>-cons      one setup/hold figure per variant re-measured (two trials, fast corner)
#   views-<name>-clk       the minimum period or a CLK pulse width (in turn) re-measured at ff:
#                          the worst pattern passes at the Liberty's figure, fails 5 % below
# A variant without its views gets one check, views-<name>-pending, that passes only while
# spec/unmet.tsv holds a row naming it (the views are a required check: never skipped silently).
# The planted faults of these checks run once, on the first variant with views.
source [file join [file dirname [file normalize [info script]]] .. .. cells rf variants.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
puts "# release: 2"
set tests {dh ws rs wh}
set clks {period mpwh mpwl}
set i 0; set first ""
foreach v [variants::all] {
    set n [dict get $v name]
    set prm "\$(tclsh cells/rf/variants.tcl params -name $n)"
    set have 1
    foreach c {tt ss ff} { if {![file exists [file join $::cetaf_root views $n [lv::file_name $n $c]]]} { set have 0 } }
    if {![file exists [file join $::cetaf_root views $n $n.v]]} { set have 0 }
    if {!$have} {
        puts "views-$n-pending\tout=- est=1\ttclsh tests/cases/views/pending.tcl -name $n"
        continue
    }
    if {$first eq ""} { set first $n }
    puts "views-$n-sta\tout=build/views/$n/sta est=5\ttclsh tests/cases/views/sta_check.tcl -params \"$prm\""
    puts "views-$n-specify\tout=- est=2\ttclsh tests/cases/views/spec_consistency.tcl -params \"$prm\""
    puts "views-$n-model\tout=build/rf/$n/model_check after=$n-ext-tt,$n-ext-ss,$n-ext-ff est=60\ttclsh benches/rf/model_check.tcl -params \"$prm\""
    foreach c {tt ss ff} {
        puts "views-$n-lib-$c\tout=build/rf/$n/lib_check/$c.readwrite.none.tsv* after=$n-ext-$c est=2\ttclsh benches/rf/lib_check.tcl -params \"$prm\" -corner $c -cq readwrite -test none"
    }
    set t [lindex $tests [expr {$i % [llength $tests]}]]
    puts "views-$n-cons\tout=build/rf/$n/lib_check/ff,build/rf/$n/lib_check/ff.readwrite.$t.tsv* after=$n-ext-ff est=120\ttclsh benches/rf/lib_check.tcl -params \"$prm\" -corner ff -cq readwrite -test $t"
    # the minimum period or one pulse width (in turn over the variants) at ff: the worst
    # pattern at the Liberty's figure passes, max(5 %, 0.02 ns) below it fails
    set k [lindex $clks [expr {$i % [llength $clks]}]]
    puts "views-$n-clk\tout=build/rf/$n/clk_check after=$n-ext-ff est=150\ttclsh benches/rf/clk_check.tcl -params \"$prm\" -corner ff -what $k"
    incr i
}
if {$first ne ""} {
    set n $first
    set prm "\$(tclsh cells/rf/variants.tcl params -name $n)"
    # planted: a CLK->DOUT table loses a row; one specparam 50 ps off; a model that writes bit 0
    # inverted; the compared cell_rise entry x 1.1; the re-measured constraint moved by 4 tol
    puts "fault-views-sta-rows\tout=build/views/$n/sta_fault_rows est=5\ttests/foundation/expect_fail.sh 'rows but axis has' tclsh tests/cases/views/sta_check.tcl -params \"$prm\" -fault rows"
    puts "fault-views-specify\tout=build/views/$n/fault_specparam.v est=2\ttests/foundation/expect_fail.sh 'disagrees with its Liberty' tclsh tests/cases/views/spec_consistency.tcl -params \"$prm\" -fault specparam"
    puts "fault-views-model-wbit0\tout=build/views/$n/fault_wbit0.v*,build/rf/$n/model_check_fault after=views-$n-model est=40\ttclsh cells/rf/verilog.tcl -params \"$prm\" -fault wbit0 -out build/views/$n/fault_wbit0.v && tests/foundation/expect_fail.sh 'differs from the transistor-level run' tclsh benches/rf/model_check.tcl -params \"$prm\" -model build/views/$n/fault_wbit0.v -records build/rf/$n/readwrite_extracted/tt/dout_rw_tt.txt -tag model_check_fault"
    puts "fault-views-lib-scaled\tout=build/rf/$n/lib_check/fault_scale_cell_rise after=views-$n-lib-tt est=2\ttests/foundation/expect_fail.sh 'differs from the measurement' tclsh benches/rf/lib_check.tcl -params \"$prm\" -corner tt -cq readwrite -test none -reuse 1 -fault scale_cell_rise"
    puts "fault-views-cons-shift\tout=build/rf/$n/lib_check/fault_shift_constraint after=views-$n-cons est=2\ttests/foundation/expect_fail.sh 'differs from the measurement' tclsh benches/rf/lib_check.tcl -params \"$prm\" -corner ff -cq readwrite -test [lindex $tests 0] -reuse 1 -fault shift_constraint"
}
# the judges of the Liberty comparison and of the period / pulse-width re-measure, on
# made-up inputs (no simulation)
puts "views-lib-compare-cases\tout=build/views/lib_compare_check est=3\ttclsh tests/cases/views/lib_compare_check.tcl"
puts "views-clk-cases\tout=- est=2\ttclsh tests/cases/views/clk_cases.tcl"
# the re-measure itself on copies of the rf16x16 fast Liberty with the minimum period, the
# CLK high or the CLK low time planted just past the check's limit on each side (each: two
# trials of the worst pattern at ff)
foreach w {period mpwh mpwl} {
    foreach c {small large} {
        puts "views-clk-just-past-$w-$c\tout=build/views/clk_just_past/$w.$c after=rf16x16-ext-ff est=[expr {$w eq "period" ? 100 : 250}]\ttclsh tests/cases/views/clk_just_past.tcl -what $w -case $c"
    }
}
# planted: a variant without views against a list of unmet figures that does not name it
set n [dict get [lindex [variants::all] 0] name]
puts "fault-views-pending\tout=- est=1\ttests/foundation/expect_fail.sh 'may not be skipped' tclsh tests/cases/views/pending.tcl -name $n -unmet tests/cases/release/empty.tsv"
