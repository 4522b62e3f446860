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
#   views-<name>-leak-<c>  cell_leakage_power against the standby DC point of the gate's extracted
#                          pattern run at corner c (benches/rf/leak_check.tcl, 10 %); -leak-edges: the
#                          comparison on copies 10.1 % / 9.9 % off on each side, and without its inputs
#   views-<name>-cap-<c>   rise/fall capacitance of DIN[0], WE, WADDR[0], RE, RADDR[0], CLK by a short
#                          bench of its own on the extracted netlist (benches/rf/cap_check.tcl, 5 %; CLK
#                          last, no latch clock moving in a data pin's window); -cap-edges: copies 5.1 % /
#                          4.9 % off on each side, one pin alone off, records missing or of another corner,
#                          a window with a moving latch clock
#   views-<name>-cons      one setup/hold figure per variant re-measured (two trials, fast corner)
#   views-<name>-clk       the minimum period or a CLK pulse width (in turn) re-measured at ff:
#                          the characterisation's trial (every bit right and every CLK->DOUT arc
#                          within 5 % of the Liberty's, CLK 0.12 ns) passes at the Liberty's
#                          figure, fails 5 % below
#   views-<name>-period-arc-run  one whole transient of the worst pattern of the extracted block at
#                          the ss Liberty's minimum period (benches/rf/period_arc_check.tcl -judge 0):
#                          its record (latest clock-to-out and largest DOUT transitions, rise and fall)
#   views-<name>-period-arc-cell-rise  that record against a copy whose cell_rise at the bench's point
#                          is 0.9 x the measured clock-to-out: must fail on cell_rise (-10.0 %)
#   views-period-arc       every such record against its Liberty: the worst pattern works, the latest
#                          clock-to-out <= spec R2 (2.5 ns), within 5 % of cell_rise / cell_fall, the
#                          largest transitions within 5 % of rise/fall_transition (one verdict)
#   views-<name>-clk-low   (rf16x16, rf8x32, rf32x8d2 and rf32x8m2, by name) the
#                          pattern clk_low at the Liberty's CLK low time at tt, CLK 0.06 ns and inputs
#                          0.03 ns (20-80 %): every read right (benches/rf/clk_low.tcl)
#   views-<name>-clk-low-old  (rf8x32, by name) the same run at the CLK low time of the Liberty
#                          before its re-derivation (0.8984 ns): it must lose writes
# A variant without its views gets one check, views-<name>-pending, that passes only while
# spec/unmet.tsv holds a row naming it (the views are a required check: never skipped silently).
# Every variant with views also gets the planted faults of these checks: a damaged copy of one
# of its views written under build/views/<name>/damage_<what>/ by tests/cases/views/damage.tcl,
# then the check on that copy, which must fail with its own verdict (expect_fail.sh):
#   fault-views-<name>-rows        the typical Liberty's cell_rise table one row short: OpenSTA
#   fault-views-<name>-specparam   the model's RADDR setup specparam 50 ps larger: views-<name>-specify
#   fault-views-<name>-wbit0       a model that writes bit 0 inverted: the model check on the tt records
#   fault-views-<name>-cell-rise   the typical Liberty's compared cell_rise entry 10 % above the
#                                  measurement: judged against the record of views-<name>-lib-tt
#   fault-views-<name>-constraint  the re-measured constraint of views-<name>-cons moved up by 4 x
#                                  its tolerance: judged against that line's record (its trials)
source [file join [file dirname [file normalize [info script]]] .. .. cells rf variants.tcl]
source [file join $::cetaf_root cells rf liberty.tcl]
puts "# release: 2"
# the setup/hold test and the CLK figure each variant's re-measure takes, fixed by name
# (together they cover every test and figure; not by a variant's position in the list). A
# listed variant missing here is an error: it must be given its pair.
set period_arc {}
# (rf32x8m2's CLK low time at ff was derived with three of the four arcs, spec/unmet.tsv U47:
# the CLK low time is re-tried on rf8x32, the CLK high time on rf32x8m2)
set remeasure {rf16x16 {dh period} rf8x32 {ws mpwl} rf32x8d2 {wh period} rf32x8m2 {rs mpwh}}
# the variants whose CLK low time at tt is tried with the pattern clk_low (views-<name>-clk-low)
set clk_low {rf16x16 rf8x32 rf32x8d2 rf32x8m2}
# the CLK low time at tt of the Liberty before the re-derivation with the arc term and the
# pattern clk_low (views of commit f4bee20): the case that the old figure fails
set clk_low_old {rf8x32 0.8984}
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
    puts "views-$n-sta\tout=build/views/$n/sta est=5\ttclsh tests/cases/views/sta_check.tcl -params \"$prm\""
    puts "views-$n-specify\tout=- est=2\ttclsh tests/cases/views/spec_consistency.tcl -params \"$prm\""
    puts "views-$n-model\tout=build/rf/$n/model_check after=$n-ext-tt,$n-ext-ss,$n-ext-ff est=60\ttclsh benches/rf/model_check.tcl -params \"$prm\""
    foreach c {tt ss ff} {
        puts "views-$n-lib-$c\tout=build/rf/$n/lib_check/$c.readwrite.none.tsv* after=$n-ext-$c est=2\ttclsh benches/rf/lib_check.tcl -params \"$prm\" -corner $c -cq readwrite -test none"
    }
    if {![dict exists $remeasure $n]} { error "tests/checks/views.gen.tcl: variant $n has no entry in 'remeasure' (its setup/hold test and CLK figure)" }
    lassign [dict get $remeasure $n] t k
    # cell_leakage_power against the standby DC point of the gate's own extracted pattern run, per
    # corner (benches/rf/leak_check.tcl, 10 %), and the comparison at its limits on copies
    foreach c {tt ss ff} {
        puts "views-$n-leak-$c\tout=- after=$n-ext-$c est=1\ttclsh benches/rf/leak_check.tcl -params \"$prm\" -corner $c"
    }
    puts "views-$n-leak-edges\tout=build/views/$n/leak_edges after=$n-ext-tt est=2\ttclsh tests/cases/views/leak_edges.tcl -params \"$prm\" -corner tt"
    # CLK->DOUT against the worst AND the best bit of the same extracted pattern run, per corner
    # (benches/rf/dout_check.tcl: cell_rise / cell_fall within 5 % of the worst bit and nearer the
    # worst bit than the best, so that a min written for a max fails; the transitions are not
    # recorded by the bench, U49), and the CLK internal_power entries against the run's write,
    # read and idle energies (benches/rf/power_check.tcl, 30 %; "WE & RE" not recorded, U50).
    # Simulate nothing. -dout-edges / -power-edges: planted copies of the Liberty just past and
    # just inside each term on each side, one corner alone off (ss), rise and fall exchanged,
    # the best bit's delay at every corner, a factor of 2, the records missing or garbled
    set ext3 $n-ext-tt,$n-ext-ss,$n-ext-ff
    foreach c {tt ss ff} {
        puts "views-$n-dout-$c\tout=- after=$n-ext-$c est=1\ttclsh benches/rf/dout_check.tcl -params \"$prm\" -corner $c"
        puts "views-$n-power-$c\tout=- after=$n-ext-$c est=1\ttclsh benches/rf/power_check.tcl -params \"$prm\" -corner $c"
    }
    puts "views-$n-dout-edges\tout=build/views/$n/dout_edges after=$ext3 est=10\ttclsh tests/cases/views/dout_edges.tcl -params \"$prm\" -corner tt -corners \"tt ss ff\" -single ss"
    puts "views-$n-power-edges\tout=build/views/$n/power_edges after=$ext3 est=2\ttclsh tests/cases/views/power_edges.tcl -params \"$prm\" -corner tt -corners \"tt ss ff\" -single ss"
    # pin capacitance by a short bench of its own (benches/rf/cap_check.tcl, 5 %), per corner, every
    # figure; the comparison at its limits on copies judged against the tt record
    foreach c {tt ss ff} {
        puts "views-$n-cap-$c\tout=build/rf/$n/cap_check/$c,build/rf/$n/cap_check/$c.tsv* after=$n-layout est=105\ttclsh benches/rf/cap_check.tcl -params \"$prm\" -corner $c"
    }
    puts "views-$n-cap-edges\tout=build/views/$n/cap_edges after=views-$n-cap-tt est=2\ttclsh tests/cases/views/cap_edges.tcl -params \"$prm\" -corner tt"
    puts "views-$n-cons\tout=build/rf/$n/lib_check/ff,build/rf/$n/lib_check/ff.readwrite.$t.tsv* after=$n-ext-ff est=120\ttclsh benches/rf/lib_check.tcl -params \"$prm\" -corner ff -cq readwrite -test $t"
    # the minimum period or one pulse width (in turn over the variants) at ff: the worst
    # pattern at the Liberty's figure passes, max(5 %, 0.02 ns) below it fails
    puts "views-$n-clk\tout=build/rf/$n/clk_check after=$n-ext-ff est=150\ttclsh benches/rf/clk_check.tcl -params \"$prm\" -corner ff -what $k"
    # at the ss Liberty's minimum period: one whole transient of the worst pattern (benches/rf/
    # period_arc_check.tcl -judge 0, the record only; its verdict is views-period-arc's, over every
    # variant), and the judgement of that record on a copy whose cell_rise at the bench's point is
    # 0.9 x the measured clock-to-out (it must fail on cell_rise, -10.0 %)
    puts "views-$n-period-arc-run\tout=build/rf/$n/period_arc after=$n-layout est=140\ttclsh benches/rf/period_arc_check.tcl -params \"$prm\" -corner ss -judge 0"
    lappend period_arc $n
    set d build/views/$n/period_arc_cell_rise; set lib $d/[lv::file_name $n ss]; set rec build/rf/$n/period_arc/ss.tsv
    puts "views-$n-period-arc-cell-rise\tout=$d after=views-$n-period-arc-run est=1\ttclsh tests/cases/views/period_arc_damage.tcl -what cell_rise -params \"$prm\" -record $rec -out $lib && tests/foundation/expect_fail.sh 'cell_rise: the Liberty.s \[0-9.\]* ns differs from the measurement \[0-9.\]* ns by -10.0 %' tclsh benches/rf/period_arc_check.tcl -record $rec -lib $lib"
    # the writes after a short CLK low phase (U19, U45, U46): the pattern clk_low at the Liberty's
    # CLK low time at tt, CLK 0.06 ns, inputs 0.03 ns (benches/rf/clk_low.tcl, one whole
    # transient); for the variants with views, by name
    if {$n in $clk_low} {
        puts "views-$n-clk-low\tout=build/rf/$n/clk_low after=$n-layout est=155\ttclsh benches/rf/clk_low.tcl -params \"$prm\" -corner tt"
    }
    # the CLK low time before its re-derivation (the worst pattern alone, CLK 0.03 ns, no arc
    # term): the same run at that figure must lose the writes (one variant, by name)
    if {[dict exists $clk_low_old $n]} {
        set tl [dict get $clk_low_old $n]
        puts "views-$n-clk-low-old\tout=build/rf/$n/clk_low_old after=$n-layout est=155\ttests/foundation/expect_fail.sh 'clk_low: FAIL (the block fails at a CLK low time of $tl ns' tclsh benches/rf/clk_low.tcl -params \"$prm\" -corner tt -tlow $tl -dir build/rf/$n/clk_low_old"
    }
    # planted: damaged copies of the views (tests/cases/views/damage.tcl), each judged by its check
    set dm "tclsh tests/cases/views/damage.tcl -params \"$prm\""
    set ef "tests/foundation/expect_fail.sh"
    set d build/views/$n/damage_rows; set lib $d/[lv::file_name $n tt]
    puts "fault-views-$n-rows\tout=$d est=2\t$dm -what rows -corner tt -out $lib && $ef 'rows but axis has' tclsh tests/cases/views/sta_check.tcl -params \"$prm\" -lib $lib -work $d/sta"
    set dc build/views/$n/damage_cut; set libc $dc/[lv::file_name $n tt]
    puts "fault-views-$n-cut\tout=$dc est=2\t$dm -what cut -corner tt -out $libc && $ef 'syntax error' tclsh tests/cases/views/sta_check.tcl -params \"$prm\" -lib $libc -work $dc/sta"
    set d build/views/$n/damage_specparam
    puts "fault-views-$n-specparam\tout=$d est=1\t$dm -what specparam -out $d/$n.v && $ef 'disagrees with its Liberty views: specparam tSU_RADDR' tclsh tests/cases/views/spec_consistency.tcl -params \"$prm\" -model $d/$n.v"
    set d build/views/$n/damage_wbit0
    puts "fault-views-$n-wbit0\tout=$d,build/rf/$n/model_check_wbit0 after=views-$n-model est=8\t$dm -what wbit0 -out $d/$n.v && $ef 'differs from the transistor-level run' tclsh benches/rf/model_check.tcl -params \"$prm\" -model $d/$n.v -records build/rf/$n/readwrite_extracted/tt/dout_rw_tt.txt -tag model_check_wbit0"
    set d build/views/$n/damage_cell_rise; set lib $d/[lv::file_name $n tt]; set rec build/rf/$n/lib_check/tt.readwrite.none.tsv
    puts "fault-views-$n-cell-rise\tout=$d after=views-$n-lib-tt est=1\t$dm -what cell_rise -record $rec -out $lib && $ef 'differs from the measurement: cell_rise: ' tclsh tests/cases/views/lib_judge.tcl -record $rec -lib $lib"
    set d build/views/$n/damage_constraint; set lib $d/[lv::file_name $n ff]; set rec build/rf/$n/lib_check/ff.readwrite.$t.tsv
    puts "fault-views-$n-constraint\tout=$d after=views-$n-cons est=1\t$dm -what constraint -record $rec -out $lib && $ef 'differs from the measurement: $t: a trial at .* passes: the figure is too large' tclsh tests/cases/views/lib_judge.tcl -record $rec -lib $lib"
}
# spec row R2 and the Liberty's CLK->DOUT at the ss minimum period, every variant with views:
# the worst pattern works there, its latest clock-to-out <= 2.5 ns and within 5 % of cell_rise /
# cell_fall, its largest DOUT transitions within 5 % of rise/fall_transition (one verdict over the
# records of views-<name>-period-arc-run); the judge on made-up inputs; and the bench on a copy of
# the rf16x16 ss Liberty whose minimum period is 5 % short (one more whole transient)
if {[llength $period_arc]} {
    puts "views-period-arc\tout=- after=[join [lmap n $period_arc {string cat views-$n-period-arc-run}] ,] est=1\ttclsh benches/rf/period_arc_check.tcl -names \"$period_arc\" -corner ss"
}
puts "views-period-arc-cases\tout=build/views/period_arc_cases est=1\ttclsh tests/cases/views/period_arc_cases.tcl"
set n rf16x16
if {$n in $period_arc} {
    set prm "\$(tclsh cells/rf/variants.tcl params -name $n)"
    set d build/views/$n/period_arc_short; set lib $d/[lv::file_name $n ss]
    puts "views-period-arc-short\tout=$d after=$n-layout est=140\ttclsh tests/cases/views/period_arc_damage.tcl -what period -params \"$prm\" -out $lib && tests/foundation/expect_fail.sh 'period_arc_check: FAIL: .*\\(the worst pattern fails at the Liberty.s minimum period\\|cell_rise: the Liberty\\|rise_transition: the Liberty\\)' tclsh benches/rf/period_arc_check.tcl -params \"$prm\" -corner ss -lib $lib -dir $d"
}
# the judges of the Liberty comparison and of the period / pulse-width re-measure, on
# made-up inputs (no simulation)
puts "views-lib-compare-cases\tout=build/views/lib_compare_check est=3\ttclsh tests/cases/views/lib_compare_check.tcl"
# the judgement of the CI re-measure (a measurement record against a Liberty) on made-up records
puts "views-lib-judge-cases\tout=- est=1\ttclsh tests/cases/views/lib_judge_cases.tcl"
puts "views-clk-cases\tout=- est=2\ttclsh tests/cases/views/clk_cases.tcl"
# the re-measure itself on copies of the rf16x16 fast Liberty with the minimum period, the
# CLK high or the CLK low time planted just past the check's limit on each side (two trials
# of the worst pattern at ff; one where the trial at the figure fails). The large case's
# trial below is the same deck as views-rf16x16-clk's trial at the committed figure when
# that check re-measures the same item: it runs after that check and takes its result.
set w16 [lindex [dict get $remeasure rf16x16] 1]
foreach w {period mpwh mpwl} {
    foreach c {small large} {
        set after rf16x16-ext-ff; set reuse ""
        if {$c eq "large" && $w eq $w16} {
            append after ,views-rf16x16-clk
            set reuse " -reuse build/rf/rf16x16/clk_check/ff.$w/at"
        }
        puts "views-clk-just-past-$w-$c\tout=build/views/clk_just_past/$w.$c after=$after est=[expr {$w eq "period" ? 100 : 250}]\ttclsh tests/cases/views/clk_just_past.tcl -what $w -case $c$reuse"
    }
}
# the model check with a corner whose record is never written (ffh: a leakage-only corner):
# a missing corner is an error, never skipped
puts "views-model-missing-corner\tout=- after=rf16x16-ext-tt est=1\ttests/foundation/expect_fail.sh 'no transistor-level record of corner ffh of rf16x16' tclsh benches/rf/model_check.tcl -params \"words 16 bits 16 mux 1 drive 1\" -corners \"tt ffh\""
# planted: a variant without views (rf32x8d2, by name, looked up in a views folder that does not
# exist) against a list of unmet figures that does not name it; and the check on a variant whose
# views are committed (rf16x16), which must be refused (its own checks apply)
set n rf32x8d2
if {$n ni [variants::names]} { error "tests/checks/views.gen.tcl: fault-views-pending's variant $n is not in spec/variants.tsv" }
puts "fault-views-pending\tout=- est=1\ttests/foundation/expect_fail.sh 'may not be skipped' tclsh tests/cases/views/pending.tcl -name $n -views tests/cases/views/no_such_folder -unmet tests/cases/release/empty.tsv"
puts "views-pending-committed\tout=- est=1\ttests/foundation/expect_fail.sh 'views of rf16x16: committed under' tclsh tests/cases/views/pending.tcl -name rf16x16"
